*-------------------------------------------------------------------------------
* startup.spice   start-up armed by the loop's state: sensed, bounded, never latched
*-------------------------------------------------------------------------------
* sn high = the loop is low: en drives a bounded floor current out of pg and pc.
* sn low = the loop carries more than the threshold: every start device is off.
* The sense is static (reviews R26, R27): at any supply, in DC too, sn is set by
*   up:   PS, a copy at pg whose source is ma (out_branch's mirror drain, about
*         0.1-0.2 V below vdd): its share of the mirror current falls as the
*         cascode bias leaves weak inversion, so it is sub-linear in the loop
*         current; PZ, on only while pg - ns > |VTp| (a dead loop: pg at vdd,
*         ns at vss), so the zero state is never a DC solution with sn low
*   down: NB, a linear copy of N1 at ng; NBX as well while en is high
* The threshold is the current where NB overtakes PS: a ratio of two copies at
* inversion levels the loop itself sets: 1.5 to 2.2 nA in N1's branch against
* 4.6 to 6.8 nA at the operating point, tt, ss_cold, ff_hot at -20, 27, 80 C
* (make threshold, doc/design.md). No latch: pd clears sn, nothing else holds.
* The floor (NR into the PR diode, PO, DF) flows only while en is high; PO/PR =
* 1/24 gives 30-130 nA out of pg (the reference draws 0.7-3.1 uA at the zero
* state's start, zero bench, CI run of 68bb2b5): pg's 5 pF moves in ~0.1 ms.
* Units: PMOS pfet_01v8 W=2 L=8, NMOS nfet_01v8 W=1 L=4, each its own instance;
* the sense inverters are small devices (reason at I1).
.subckt startup vdd vss pg pc ng ns ma pd

*--- sense, up: PS, sub-linear copy at pg from ma -------------------------------
* one unit, S 0.25 against out_branch's 0.25: 2 I x (1/17 weak .. 1/100 at the
* operating point); ~0.1 nA for good, from ma (0.7 % of the load: make map)
XPS    sn    pg    ma    vdd   su_pc
*--- sense, up: PZ, dead-loop detector, source pg, gate ns ----------------------
* pg - ns is vdd in the zero state and under 0.4 V at the operating point at
* every corner (|VTp| ~0.9-1.25 V): microamps when dead, leakage when running
* (with MSP and MSC 5.1 pA at ff_hot, 80 C, row startup_residual; the gate at
* ng left 0.74 V and 51 pA, doc/notes.md 23);
* pulls sn high through PZS, which pd opens
XPZ    pz    ns    pg    vdd   su_pc
XPZS   sn    pd    pz    vdd   su_pc
*--- sense, down: NB, 12 series units at ng (S 1/48 against N1's 1/2) ---------
* 0.042 I: overtakes PS where PS's share falls to 1/48 (g_p = 0.021)
XNB1   sn    ng    nb1   vss   su_nd
XNB2   nb1   ng    nb2   vss   su_nu
XNB3   nb2   ng    nb3   vss   su_nu
XNB4   nb3   ng    nb4   vss   su_nu
XNB5   nb4   ng    nb5   vss   su_nu
XNB6   nb5   ng    nb6   vss   su_nu
XNB7   nb6   ng    nb7   vss   su_nu
XNB8   nb7   ng    nb8   vss   su_nu
XNB9   nb8   ng    nb9   vss   su_nu
XNB10  nb9   ng    nb10  vss   su_nu
XNB11  nb10  ng    nb11  vss   su_nu
XNB12  nb11  ng    vss   vss   su_ns
*--- sense, down while starting: NBX, 3 parallel units at ng through SWX -------
* 1.5 I on top of NB while en is high: the start lets go as soon as the NMOS side
* of the loop rises, before the floor has driven pg past its operating point
* (VREF overshoot at 1.95 V, doc/notes.md); off in steady state, no current
XSWX   sn    en    nbx   vss   su_nc
XNBX1  nbx   ng    vss   vss   su_nc
XNBX2  nbx   ng    vss   vss   su_nc
XNBX3  nbx   ng    vss   vss   su_nc
*--- hold: sn at vss in power-down ----------------------------------------------
* one unit, microamps against PS and NB; PZS is open in power-down
XHS    sn    pd    vss   vss   su_nc

*--- en = sn through two inverters ----------------------------------------------
* small devices, W 0.42 L 0.5: sn's own capacitance stays ~5 fF, so the sense's
* sub-nanoampere currents move it in microseconds; off-state leakage ~1 pA at 80 C
XI1P   snb   sn    vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XI1N   snb   sn    vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XI2P   en    snb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XI2N   en    snb   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

*--- floor reference: NR, 16 series units at en, into PR ------------------------
* strong inversion at VGS = vdd: 0.7-3.1 uA while en is high (about 3x from
* 1.4 to 1.95 V, doc/notes.md 25), none when low
XNR1   rr    en    nr1   vss   su_nd
XNR2   nr1   en    nr2   vss   su_nu
XNR3   nr2   en    nr3   vss   su_nu
XNR4   nr3   en    nr4   vss   su_nu
XNR5   nr4   en    nr5   vss   su_nu
XNR6   nr5   en    nr6   vss   su_nu
XNR7   nr6   en    nr7   vss   su_nu
XNR8   nr7   en    nr8   vss   su_nu
XNR9   nr8   en    nr9   vss   su_nu
XNR10  nr9   en    nr10  vss   su_nu
XNR11  nr10  en    nr11  vss   su_nu
XNR12  nr11  en    nr12  vss   su_nu
XNR13  nr12  en    nr13  vss   su_nu
XNR14  nr13  en    nr14  vss   su_nu
XNR15  nr14  en    nr15  vss   su_nu
XNR16  nr15  en    vss   vss   su_ns
*--- PR: the reference's diode, 24 parallel units; PO: one unit, 1/24 ----------
XPR1   rr    rr    vdd   vdd   su_pc
XPR2   rr    rr    vdd   vdd   su_pc
XPR3   rr    rr    vdd   vdd   su_pc
XPR4   rr    rr    vdd   vdd   su_pc
XPR5   rr    rr    vdd   vdd   su_pc
XPR6   rr    rr    vdd   vdd   su_pc
XPR7   rr    rr    vdd   vdd   su_pc
XPR8   rr    rr    vdd   vdd   su_pc
XPR9   rr    rr    vdd   vdd   su_pc
XPR10  rr    rr    vdd   vdd   su_pc
XPR11  rr    rr    vdd   vdd   su_pc
XPR12  rr    rr    vdd   vdd   su_pc
XPR13  rr    rr    vdd   vdd   su_pc
XPR14  rr    rr    vdd   vdd   su_pc
XPR15  rr    rr    vdd   vdd   su_pc
XPR16  rr    rr    vdd   vdd   su_pc
XPR17  rr    rr    vdd   vdd   su_pc
XPR18  rr    rr    vdd   vdd   su_pc
XPR19  rr    rr    vdd   vdd   su_pc
XPR20  rr    rr    vdd   vdd   su_pc
XPR21  rr    rr    vdd   vdd   su_pc
XPR22  rr    rr    vdd   vdd   su_pc
XPR23  rr    rr    vdd   vdd   su_pc
XPR24  rr    rr    vdd   vdd   su_pc
XPO    fd    rr    vdd   vdd   su_pc
*--- floor: DF diode, MSP out of pg, MSC out of pc, 1:1 --------------------------
* pg and pc are diode nodes of the mirror: a sink of I_f there sets the mirror
* near I_f + N2's current, never runs it away; released, VGS ~0, leakage only (R1)
* two series units each: one unit left 3 pA each into pg and pc at ff, 80 C
XDF1   fd    fd    df1   vss   su_nd
XDF2   df1   fd    vss   vss   su_ns
XMSP1  pg    fd    msp1  vss   su_nd
XMSP2  msp1  fd    vss   vss   su_ns
XMSC1  pc    fd    msc1  vss   su_nd
XMSC2  msc1  fd    vss   vss   su_ns

*--- wire loads (estimates, floorplan 60 x 30 um beside the mirror) ------------
* met1 ~0.08 fF/um with fringe over field
Cw_sn  sn    vss  2f    $ ~25 um: PS, PZS, NB, NBX, hold and I1
Cw_en  en    vss  4f    $ ~50 um: NR gates, SWX
Cw_rr  rr    vss  3f    $ ~40 um: PR row, PO
Cw_fd  fd    vss  3f    $ ~40 um: DF to MSP and MSC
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
