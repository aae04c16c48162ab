*-------------------------------------------------------------------------------
* startup.spice   start-up armed by the loop's state: sensed, bounded, never latched
*-------------------------------------------------------------------------------
* sn high = the loop is low: en drives a bounded floor current out of pg and pc.
* sn low = the loop carries more than the threshold: every start device is off.
* The sense is static (reviews R26, R27, R30): at any supply, in DC too, sn is set by
*   up:   PS, a copy at pg whose source is ma (out_branch's mirror drain, about
*         0.1-0.2 V below vdd): its share of the mirror current falls as the
*         cascode bias leaves weak inversion, so it is sub-linear in the loop
*         current; PZ, on only while pg - ns > |VTp| (a dead loop: pg at vdd,
*         ns at vss), so the zero state is never a DC solution with sn low
*   down: NB, a copy of N1 at ng behind NBC, a cascode at ns as N1 has NC1: it
*         reads the current that N1's branch carries, not the charge left on ng
*         after a brown-out (R30, R35)
* The threshold is the current where NB overtakes PS: 1.8 to 2.6 nA in N1's branch
* against 4.6 to 6.8 nA at the operating point, tt, ss_cold, ff_hot at -20, 27,
* 80 C (make threshold, doc/design.md). No latch: pd clears sn, nothing else holds.
* The floor flows only while en is high. Its reference (NR at a clamped gate g)
* gives 47-151 nA out of pg and pc at the zero state (1.4 to 1.95 V, -20 to 80 C,
* benches of doc/design.md): pg's 5 pF moves in tens of microseconds. It is cut in
* current, with no decision in it (R27, R36): NSU takes 4 I_p from it as the
* mirror conducts (PX, a copy at pg steered in by en), and NNS takes it away as
* ns nears its operating point, so pg stops where the mirror takes over.
* Every node has a DC path in both states (R37): PX's gate is steered to pg or
* to vdd, never left open; g and fd are pulled to vss when en is low.
* Units: PMOS pfet_01v8 W=2 L=8, NMOS nfet_01v8 W=1 L=4, each its own instance;
* the sense inverters are small devices (reason at I1).
* Drawn by layout/startup.py (signoff/startup.toml). Matched there on one centroid: PO
* among PR, DCA with DCB, NSU with NXD; MSP, DF and MSC side by side. PS, NB, PX and NNS
* copy devices of other blocks (out_branch, N1 and N3 of core_array, the mirror of
* cil_mirror): no common centroid across blocks, their ratios rest on the unit sizes.
* Junctions as drawn (string ends contacted 0.29 um, shared strips 0.85 um, inverter
* ends 0.30 um), equal to the extraction of layout/startup.py.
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
*--- sense, down: NB, 12 series units at ng (S 1/48 against N1's 1/2), NBC -------
* 0.042 I: overtakes PS where PS's share falls to 1/48 (g_p = 0.021). NBC, one
* unit at ns: NB passes what N1 passes through NC1, so a loop stranded with ng
* charged and ns low (a brown-out at -20 C, R30) reads as low
XNBC   sn    ns    nbc   vss   su_nc
XNB1   nbc   ng    nb1   vss   su_nd
XNB2    nb1    ng    nb2    vss   su_nu
XNB3    nb2    ng    nb3    vss   su_nu
XNB4    nb3    ng    nb4    vss   su_nu
XNB5    nb4    ng    nb5    vss   su_nu
XNB6    nb5    ng    nb6    vss   su_nu
XNB7    nb6    ng    nb7    vss   su_nu
XNB8    nb7    ng    nb8    vss   su_nu
XNB9    nb8    ng    nb9    vss   su_nu
XNB10   nb9    ng    nb10   vss   su_nu
XNB11   nb10   ng    nb11   vss   su_nu
XNB12  nb11  ng    vss   vss   su_ns
*--- hold: sn at vss in power-down ----------------------------------------------
* four series units, still ~0.3 uA against the sense's nanoamperes; PZS is open in
* power-down. One unit's off-leakage at ff, 80 C matched PS near a dead loop and
* left sn undecided at 0.5 V after a 100 ms ramp to 1.4 V (doc/notes.md 29)
XHS1   sn    pd    hs1   vss   su_nd
XHS2   hs1   pd    hs2   vss   su_nu
XHS3   hs2   pd    hs3   vss   su_nu
XHS4   hs3   pd    vss   vss   su_ns

*--- en = sn through two inverters ----------------------------------------------
* small devices, W 0.42 L 0.5: sn's own capacitance stays small (drawn: 14 fF of
* wiring extracted), so the sense's sub-nanoampere currents move it in tens of
* microseconds; off-state leakage ~1 pA at 80 C
XI1P   snb   sn    vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.126 as=0.126 pd=1.44 ps=1.44
XI1N   snb   sn    vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.126 as=0.126 pd=1.44 ps=1.44
XI2P   en    snb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.126 as=0.126 pd=1.44 ps=1.44
XI2N   en    snb   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.126 as=0.126 pd=1.44 ps=1.44

*--- floor reference gate g: PU from en into two stacked 8-unit NMOS diodes -----
* PU, one unit at VSG = vdd: 1-6 uA while en is high; the clamp (W/L 2 a level)
* holds g at 1.2-1.6 V, so NR's current moves 2x from 1.4 to 1.95 V where a gate
* at en moved it 3x (doc/notes.md 25, 29). GD empties g when en falls: without
* it g decays for milliseconds and the floor keeps pulling pg (probe, note 29)
XPU    g     vss   en    vdd   su_pc
XGD    g     snb   vss   vss   su_nc
XDCA1  g     g     c1    vss   su_nc
XDCA2  g     g     c1    vss   su_nc
XDCA3  g     g     c1    vss   su_nc
XDCA4  g     g     c1    vss   su_nc
XDCA5  g     g     c1    vss   su_nc
XDCA6  g     g     c1    vss   su_nc
XDCA7  g     g     c1    vss   su_nc
XDCA8  g     g     c1    vss   su_nc
XDCB1  c1    c1    vss   vss   su_nc
XDCB2  c1    c1    vss   vss   su_nc
XDCB3  c1    c1    vss   vss   su_nc
XDCB4  c1    c1    vss   vss   su_nc
XDCB5  c1    c1    vss   vss   su_nc
XDCB6  c1    c1    vss   vss   su_nc
XDCB7  c1    c1    vss   vss   su_nc
XDCB8  c1    c1    vss   vss   su_nc
*--- floor reference: NR, 16 series units at g, into PR -------------------------
* strong inversion: 0.6-1.8 uA while en is high, none when low
XNR1   rr    g     nr1   vss   su_nd
XNR2    nr1    g     nr2    vss   su_nu
XNR3    nr2    g     nr3    vss   su_nu
XNR4    nr3    g     nr4    vss   su_nu
XNR5    nr4    g     nr5    vss   su_nu
XNR6    nr5    g     nr6    vss   su_nu
XNR7    nr6    g     nr7    vss   su_nu
XNR8    nr7    g     nr8    vss   su_nu
XNR9    nr8    g     nr9    vss   su_nu
XNR10   nr9    g     nr10   vss   su_nu
XNR11   nr10   g     nr11   vss   su_nu
XNR12   nr11   g     nr12   vss   su_nu
XNR13   nr12   g     nr13   vss   su_nu
XNR14   nr13   g     nr14   vss   su_nu
XNR15   nr14   g     nr15   vss   su_nu
XNR16  nr15  g     vss   vss   su_ns
*--- PR: the reference's diode, 24 parallel units; PO: two units, 1/12 ---------
XPR1    rr    rr    vdd   vdd   su_pc
XPR2    rr    rr    vdd   vdd   su_pc
XPR3    rr    rr    vdd   vdd   su_pc
XPR4    rr    rr    vdd   vdd   su_pc
XPR5    rr    rr    vdd   vdd   su_pc
XPR6    rr    rr    vdd   vdd   su_pc
XPR7    rr    rr    vdd   vdd   su_pc
XPR8    rr    rr    vdd   vdd   su_pc
XPR9    rr    rr    vdd   vdd   su_pc
XPR10   rr    rr    vdd   vdd   su_pc
XPR11   rr    rr    vdd   vdd   su_pc
XPR12   rr    rr    vdd   vdd   su_pc
XPR13   rr    rr    vdd   vdd   su_pc
XPR14   rr    rr    vdd   vdd   su_pc
XPR15   rr    rr    vdd   vdd   su_pc
XPR16   rr    rr    vdd   vdd   su_pc
XPR17   rr    rr    vdd   vdd   su_pc
XPR18   rr    rr    vdd   vdd   su_pc
XPR19   rr    rr    vdd   vdd   su_pc
XPR20   rr    rr    vdd   vdd   su_pc
XPR21   rr    rr    vdd   vdd   su_pc
XPR22   rr    rr    vdd   vdd   su_pc
XPR23   rr    rr    vdd   vdd   su_pc
XPR24   rr    rr    vdd   vdd   su_pc
XPO1   fd    rr    vdd   vdd   su_pc
XPO2   fd    rr    vdd   vdd   su_pc
* FD empties fd when en falls, as GD does g
XFD    fd    snb   vss   vss   su_nc

*--- floor cut at pg: PX, a copy of the mirror steered in by en -----------------
* SPG passes pg to PX's gate pxg while en is high; SPU holds pxg at vdd while en
* is low, so PX, NXD and NSU sit at zero current with every node defined (R37).
* PX, one unit (S 1/4 against the mirror device's 1/8): 2 I_p into NXD (two
* units); NSU, four units: 4 I_p out of fd. The floor fades as 4 I_p nears what
* PO gives, so while en is high the mirror is held under a quarter of the floor,
* 12 to 38 nA a branch, until NNS and the sense let go (k = 3 left 16 % overshoot
* after a brown-out at 1.95 V, k = 5 a wake-up of 1.09 ms at 80 C, 1.4 V, 5 pF:
* doc/notes.md 29)
XSPG   pg    en    pxg   vss   su_nc
XSPU   pxg   en    vdd   vdd   su_pc
XPX    nxd   pxg   vdd   vdd   su_pc
XNXD1  nxd   nxd   vss   vss   su_nc
XNXD2  nxd   nxd   vss   vss   su_nc
XNSU1  fd    nxd   vss   vss   su_nc
XNSU2  fd    nxd   vss   vss   su_nc
XNSU3  fd    nxd   vss   vss   su_nc
XNSU4  fd    nxd   vss   vss   su_nc
*--- floor cut at ns: NNS, one unit at ns ----------------------------------------
* a copy of N3's 75-unit diode string at 75 times its W/L: nothing while ns is
* low, hundreds of nA out of fd as ns nears its operating point (0.70-0.75 V), so
* the floor lets go of pg as the NMOS side catches up (without it a brown-out at
* 80 C, 1.95 V overshot 26 %, with it under 2 %); drain at vss (fd) when en is low.
* Two units left one mismatch sample's operating point to ngspice's transient
* fallback in the pdown bench (doc/notes.md 29)
XNNS   fd    ns    vss   vss   su_nc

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

*--- wire loads: extracted from layout/startup.py (signoff/startup.toml), none estimated here -
.ends startup

*--- units by junction position ------------------------------------------------
* contacted end 0.29 W um2, 0.58 + 2 W um; shared strip 0.425 W um2, 0.85 + W um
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
XM  d g s b sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.425 pd=2.58 ps=1.85
.ends su_nd
.subckt su_nu d g s b
XM  d g s b sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.425 as=0.425 pd=1.85 ps=1.85
.ends su_nu
.subckt su_ns d g s b
XM  d g s b sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.425 as=0.29 pd=1.85 ps=2.58
.ends su_ns
