*-------------------------------------------------------------------------------
* startup.spice   static start-up, released by a loop-current copy
*-------------------------------------------------------------------------------
* Sense node sp: a 1/8 PMOS copy of the loop current up against a 4x NMOS copy
* of N3's down. Loop off: nothing sinks sp, the ramp lifts it through Ccp, the
* start devices fire. Loop on: the NMOS copy wins, sp sits at a few mV.
* Nothing on vref (reviews R12, R14, R15).
* Units: PMOS pfet_01v8 W=2 L=8, NMOS nfet_01v8 W=1 L=4, each its own instance.
.subckt startup vdd vss pg pc ns

*--- pull-up: PMOS copy, 16 series units --------------------------------------
* S 1/64 against a mirror device's 1/8: ~0.8 nA, the only steady current
XCP1   sp    pg  cp1   vdd   su_pd
XCP2   cp1   pg  cp2   vdd   su_pu
XCP3   cp2   pg  cp3   vdd   su_pu
XCP4   cp3   pg  cp4   vdd   su_pu
XCP5   cp4   pg  cp5   vdd   su_pu
XCP6   cp5   pg  cp6   vdd   su_pu
XCP7   cp6   pg  cp7   vdd   su_pu
XCP8   cp7   pg  cp8   vdd   su_pu
XCP9   cp8   pg  cp9   vdd   su_pu
XCP10  cp9   pg  cp10  vdd   su_pu
XCP11  cp10  pg  cp11  vdd   su_pu
XCP12  cp11  pg  cp12  vdd   su_pu
XCP13  cp12  pg  cp13  vdd   su_pu
XCP14  cp13  pg  cp14  vdd   su_pu
XCP15  cp14  pg  cp15  vdd   su_pu
XCP16  cp15  pg  vdd   vdd   su_ps

*--- pull-down: NMOS copy of N3, 10 series units at gate ns --------------------
* S 1/40 against N3's 1/160: ~4x I3 available, in triode once the loop runs
XCN1   sp    ns  cn1   vss   su_nd
XCN2   cn1   ns  cn2   vss   su_nu
XCN3   cn2   ns  cn3   vss   su_nu
XCN4   cn3   ns  cn4   vss   su_nu
XCN5   cn4   ns  cn5   vss   su_nu
XCN6   cn5   ns  cn6   vss   su_nu
XCN7   cn6   ns  cn7   vss   su_nu
XCN8   cn7   ns  cn8   vss   su_nu
XCN9   cn8   ns  cn9   vss   su_nu
XCN10  cn9   ns  vss   vss   su_ns

*--- ramp coupling: sp follows vdd while nothing sinks it ----------------------
* two PMOS units as gate capacitors to vdd, ~0.27 pF inverted, 4x the start gates
XCC1   vdd   sp  vdd   vdd   su_pc
XCC2   vdd   sp  vdd   vdd   su_pc

*--- start devices: pull pg and pc to vss while sp is high ---------------------
* one unit each: ~uA at VGS = vdd, pulls pg's 5 pF MIM down within the ramp;
* released at VGS of a few mV, leakage only (R1)
XMSP   pg    sp  vss   vss   su_nc
XMSC   pc    sp  vss   vss   su_nc

*--- wire loads (estimates, floorplan 30 x 25 um beside the mirror) ------------
* met1 ~0.08 fF/um with fringe over field
Cw_sp  sp    vss  2.5f  $ ~30 um met1, sense to start gates
Cw_cp  cp8   vss  0.2f  $ string middle, diffusion only
Cw_cn  cn5   vss  0.2f  $ string middle, diffusion only
.ends startup

*--- units by junction position ------------------------------------------------
* PMOS string: drain end, inside, source end; contacted both sides
.subckt su_pd d g s b
XM  d g s b sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.3 pd=4.58 ps=0.3
.ends su_pd
.subckt su_pu d g s b
XM  d g s b sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.3 as=0.3 pd=0.3 ps=0.3
.ends su_pu
.subckt su_ps d g s b
XM  d g s b sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.3 as=0.58 pd=0.3 ps=4.58
.ends su_ps
.subckt su_pc d g s b
XM  d g s b sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends su_pc
* NMOS contacted both sides
.subckt su_nc d g s b
XM  d g s b sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends su_nc
* NMOS string: drain end, inside, source end
.subckt su_nd d g s b
XM  d g s b sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.15 pd=2.58 ps=0.3
.ends su_nd
.subckt su_nu d g s b
XM  d g s b sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.15 as=0.15 pd=0.3 ps=0.3
.ends su_nu
.subckt su_ns d g s b
XM  d g s b sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.15 as=0.29 pd=0.3 ps=2.58
.ends su_ns
