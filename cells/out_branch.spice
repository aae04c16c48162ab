*-----------------------------------------------------------------------------------------------
* out_branch.spice   cascoded copy of the CIL current, gain 2
*-----------------------------------------------------------------------------------------------
* a = 2: load at ~13 nA, zero-TC iF near N_load = 69
* headroom at 1.4 V: vdd - VREF ~0.6 V, mirror ~0.2 V plus the cascode's VDSsat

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

*-----------------------------------------------------------------------------------------------
* wire loads, estimated (block stays schematic)
*-----------------------------------------------------------------------------------------------
* floorplan: one n-well ~140 x 12 um, two rows: the 4 mirror strings end to end (34 um each),
* the 8 cascodes (~75 um)
* met1 0.09 fF/um as in cil_mirror; to vdd, the n-well under every wire (no vss port)
* none on vdd (the plate) or inside unit strings (shared diffusion, no wire)
* met1 ~160 um: 4 gate straps of 34 um, join 25 um
Cw_pg  pg    vdd   14f
* met1 ~85 um: cascode row 75 um, join 10 um
Cw_pc  pc    vdd   7.7f
* met1 ~95 um: 4 string drains, along 8 cascode sources
Cw_ma  ma    vdd   8.6f
* met1 ~95 um: 8 cascode drains, to the block's edge
Cw_vref vref vdd   8.6f
.ends out_branch

*-----------------------------------------------------------------------------------------------
* PMOS unit: as in cil_mirror, in its junction forms
*-----------------------------------------------------------------------------------------------
* shared both sides
.subckt ob_pu d g s vdd
XM     d     g     s     vdd   sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.3  as=0.3  pd=0.3  ps=0.3
.ends ob_pu
* contacted drain
.subckt ob_pd d g s vdd
XM     d     g     s     vdd   sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.3  pd=4.58 ps=0.3
.ends ob_pd
* contacted source
.subckt ob_ps d g s vdd
XM     d     g     s     vdd   sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.3  as=0.58 pd=0.3  ps=4.58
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
