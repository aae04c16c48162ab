*-------------------------------------------------------------------------------
* startup.spice   start-up and wake-up, released by a pg copy
*-------------------------------------------------------------------------------
* Sense node sp, lifted through Ccp by the vdd ramp or pdn's wake-up edge, fires
* the start devices. A PMOS copy at pg, the mirrors' own gate, charges r as soon
* as the mirrors conduct; MR empties sp within microseconds, before pg passes its
* operating point (VREF overshoot, R23). Released, r latches at vdd through the
* copy: sp stays at vss, no steady current. pd resets r and holds sp low.
* Nothing on vref (reviews R12, R14, R15). doc/design.md, start-up and wake-up.
* Units: PMOS pfet_01v8 W=2 L=8, NMOS nfet_01v8 W=1 L=4, each its own instance.
.subckt startup vdd vss pg pc ns pd pdn

*--- release: pg copy into r ---------------------------------------------------
* 3 parallel units, S 0.75 against a mirror device's 0.125: ~40 nA into r when
* pg reaches its operating point; off (VSD 0) once r latches at vdd
XQ1    r     pg  vdd   vdd   su_pc
XQ2    r     pg  vdd   vdd   su_pc
XQ3    r     pg  vdd   vdd   su_pc
* diode while sp is high; RS opens once sp falls, so r rises to vdd (latch)
XRD    r     r   rs    vss   su_nd
XRS    rs    sp  vss   vss   su_ns
* r to vss in power-down: the next wake-up starts unlatched
XRR    r     pd  vss   vss   su_nc

*--- release: MR, 8 units at r -------------------------------------------------
* 8x the diode's current out of sp; latched, VGS = vdd holds sp at vss
XMR1   sp    r   vss   vss   su_nc
XMR2   sp    r   vss   vss   su_nc
XMR3   sp    r   vss   vss   su_nc
XMR4   sp    r   vss   vss   su_nc
XMR5   sp    r   vss   vss   su_nc
XMR6   sp    r   vss   vss   su_nc
XMR7   sp    r   vss   vss   su_nc
XMR8   sp    r   vss   vss   su_nc

*--- loop check: NMOS copy of N3, 10 series units at gate ns --------------------
* S 1/40 against N3's 1/160: pulls sp down with the loop on, whatever r holds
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

*--- coupling: sp follows pdn while nothing sinks it ---------------------------
* MIM 8.5 x 8.5 um, ~0.15 pF: sp peaks at ~0.5 vdd. More kick overshoots at
* 1.95 V, less wakes slowly at 1.4 V (doc/notes.md). Not a PMOS gate: with its
* well on vdd and its channel on pdn it stays depleted until pdn - sp > |VT|
* (sp 0.28 V at ss, -20 C, 1.4 V)
XCC    pdn   sp  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1

*--- hold: sp at vss in power-down ---------------------------------------------
* one unit: releases on pd's fall, before pdn rises
XHS    sp    pd  vss   vss   su_nc

*--- start devices: pull pg and pc to vss while sp is high ---------------------
* two series units each (S 1/8): ~0.1 uA at ss, -20 C, 1.4 V (sp ~0.75 V),
* a few uA at ff, 1.95 V; released, VGS = 0 and leakage only (R1)
XMSP1  pg    sp  msp   vss   su_nd
XMSP2  msp   sp  vss   vss   su_ns
XMSC1  pc    sp  msc   vss   su_nd
XMSC2  msc   sp  vss   vss   su_ns

*--- wire loads (estimates, floorplan 30 x 25 um beside the mirror) ------------
* met1 ~0.08 fF/um with fringe over field
Cw_sp  sp    vss  2.5f  $ ~30 um met1, sense to start gates and MR
Cw_r   r     vss  2f    $ ~25 um met1, copy to MR gates
Cw_cn  cn5   vss  0.2f  $ string middle, diffusion only
.ends startup

*--- units by junction position ------------------------------------------------
* PMOS contacted both sides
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
