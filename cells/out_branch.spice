*-----------------------------------------------------------------------------------------------
* out_branch.spice   cascoded copy of the CIL current, gain 2
*-----------------------------------------------------------------------------------------------
* a = 2: load at ~13 nA, zero-TC iF near N_load = 69
* headroom at 1.4 V: vdd - VREF ~0.6 V, mirror ~0.2 V plus the cascode's VDSsat
* drawn by layout/out_branch.py: one n-well, two rows of two strings and a row of the eight
* cascodes, a dummy at each row end (signoff/out_branch.toml: DRC, LVS, gain on the extraction)

* ma, the mirror's drain, is a port: the start-up's sense copy (PS) takes its
* source there (cells/startup.spice); no other block draws from it
.subckt out_branch vdd pg pc vref ma
*-----------------------------------------------------------------------------------------------
* cascode: 8 parallel units, twice the CIL cascode
*-----------------------------------------------------------------------------------------------
XC1    vref  pc    ma    vdd   ob_pc
XC2    vref  pc    ma    vdd   ob_pc
XC3    vref  pc    ma    vdd   ob_pc
XC4    vref  pc    ma    vdd   ob_pc
XC5    vref  pc    ma    vdd   ob_pc
XC6    vref  pc    ma    vdd   ob_pc
XC7    vref  pc    ma    vdd   ob_pc
XC8    vref  pc    ma    vdd   ob_pc
*-----------------------------------------------------------------------------------------------
* mirror: 4 strings of 4 series units, twice cil_mirror's device
*-----------------------------------------------------------------------------------------------
XM1    ma    pg    vdd   vdd   ob_s4
XM2    ma    pg    vdd   vdd   ob_s4
XM3    ma    pg    vdd   vdd   ob_s4
XM4    ma    pg    vdd   vdd   ob_s4

*--- wire loads: extracted from layout/out_branch.py (signoff/out_branch.toml), none estimated here
.ends out_branch

*-----------------------------------------------------------------------------------------------
* PMOS unit: pfet_01v8 W 2 L 8, in its junction forms, as layout/out_branch.py draws them and
* Magic extracts them (build/extracted/out_branch.spice, signoff extract): a shared strip 0.85 um
* wide gives each side 0.425 W = 0.85 um2 and 0.85 + W = 2.85 um; a contacted end 0.29 um gives
* 0.29 W = 0.58 um2 and 0.58 + 2 W = 4.58 um
*-----------------------------------------------------------------------------------------------
* shared both sides
.subckt ob_pu d g s vdd
XM     d     g     s     vdd   sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.85 as=0.85 pd=2.85 ps=2.85
.ends ob_pu
* contacted drain
.subckt ob_pd d g s vdd
XM     d     g     s     vdd   sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.85 pd=4.58 ps=2.85
.ends ob_pd
* contacted source
.subckt ob_ps d g s vdd
XM     d     g     s     vdd   sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.85 as=0.58 pd=2.85 ps=4.58
.ends ob_ps
* contacted both sides: a parallel unit
.subckt ob_pc d g s vdd
XM     d     g     s     vdd   sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ob_pc
* four series units, contacted at d and s
.subckt ob_s4 d g s vdd
XU1    d     g     a1    vdd   ob_pd
XU2    a1    g     a2    vdd   ob_pu
XU3    a2    g     a3    vdd   ob_pu
XU4    a3    g     s     vdd   ob_ps
.ends ob_s4
