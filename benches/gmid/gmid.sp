GOSTRIM gm/ID bench: NMOS and PMOS units, diode-connected and at |VDS| = 0.9 V
*----------------------------------------------------------------------------------------------
* gmid.sp   unit sweeps for the gm/ID tables
*----------------------------------------------------------------------------------------------
* One corner per run, temperatures -20, 27 and 80 C looped in .control.
* The .lib section below is tt; the gmid make target copies this deck into
* one run folder per corner and rewrites that section name (tt ss ff sf fs).
* Sizes in um (the kit sets scale 1e-6). Junction geometry: 0.29 um
* diffusion length each side, ad = as = W*0.29, pd = ps = 2*(W+0.29).
* All four devices hang on one swept source, so one DC sweep gives every table.
* |VGS| is swept 0 .. 1.8 V in 1 mV steps; each PMOS sees -VGS via Epg.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

Vg   vg 0 dc 0
Epg  pg 0 vg 0 -1            $ PMOS gate at -VGS (source and bulk at 0)
Vdn  dn9 0 dc 0.9            $ NMOS saturation drain, VDS = 0.9 V
Vdp  dp9 0 dc -0.9           $ PMOS saturation drain, VSD = 0.9 V

* NMOS unit, W=1 L=4, bulk at vss (= source). Ammeters give terminal currents.
Vmnd vg ndd dc 0
XND  ndd vg 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode, VDS = VGS
Vmns dn9 nsd dc 0
XNS  nsd vg 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ VDS = 0.9 V

* PMOS unit, W=2 L=8, bulk at its source (vdd in the design, 0 here).
Vmpd pdd pg dc 0
XPD  pdd pg 0 0 sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ diode, VSD = VSG
Vmps pdd9 dp9 dc 0
XPS  pdd9 pg 0 0 sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ VSD = 0.9 V

* NMOS unit diode-connected at 10 nA (the reference-core bias level).
Iref 0 dref dc 10n
XNR  dref dref 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vg) v(dref) i(vmnd) i(vmns) i(vmpd) i(vmps)
save @m.xnd.msky130_fd_pr__nfet_01v8[id] @m.xnd.msky130_fd_pr__nfet_01v8[gm] @m.xnd.msky130_fd_pr__nfet_01v8[gds]
save @m.xns.msky130_fd_pr__nfet_01v8[id] @m.xns.msky130_fd_pr__nfet_01v8[gm] @m.xns.msky130_fd_pr__nfet_01v8[gds]
save @m.xpd.msky130_fd_pr__pfet_01v8[id] @m.xpd.msky130_fd_pr__pfet_01v8[gm] @m.xpd.msky130_fd_pr__pfet_01v8[gds]
save @m.xps.msky130_fd_pr__pfet_01v8[id] @m.xps.msky130_fd_pr__pfet_01v8[gm] @m.xps.msky130_fd_pr__pfet_01v8[gds]
foreach t -20 27 80
  option temp=$t
  dc Vg 0 1.8 1m
  * column order is fixed; the extractor checks the header
  wrdata dc_$t v(dref) i(vmnd) @m.xnd.msky130_fd_pr__nfet_01v8[id] @m.xnd.msky130_fd_pr__nfet_01v8[gm] @m.xnd.msky130_fd_pr__nfet_01v8[gds] i(vmns) @m.xns.msky130_fd_pr__nfet_01v8[id] @m.xns.msky130_fd_pr__nfet_01v8[gm] @m.xns.msky130_fd_pr__nfet_01v8[gds] i(vmpd) @m.xpd.msky130_fd_pr__pfet_01v8[id] @m.xpd.msky130_fd_pr__pfet_01v8[gm] @m.xpd.msky130_fd_pr__pfet_01v8[gds] i(vmps) @m.xps.msky130_fd_pr__pfet_01v8[id] @m.xps.msky130_fd_pr__pfet_01v8[gm] @m.xps.msky130_fd_pr__pfet_01v8[gds]
  destroy all
end
echo "gmid run complete"
.endc
.end
