* cil_mirror: the cascoded pfet_01v8 mirror that feeds the three CIL branches, and its cascode bias.
*
* Ports
*   vdd  supply (1.4 to 1.95 V) and n-well (bulk of every PMOS)
*   pg   mirror gate; the diode of the mirror is N2's branch: pg is tied to d2 at the top level
*   pc   PMOS cascode gate, made here by a diode-connected string returned through the NMOS sink in
*        core_array (port db there, gate ng), never through ng, d2 or ns (review R5)
*   ng   output into N1's branch (1x)
*   d2   N2's branch: the cascoded diode (1x)
*   ns   output into N3's branch (1x)
* No vss: the bias branch returns through core_array's sink, so this block holds PMOS only.
*
* Units: every PMOS is the PMOS unit, sky130_fd_pr__pfet_01v8 W = 2 um, L = 8 um (S_u = 0.25,
* 16 um2), each its own instance. Junction areas: series units share an uncontacted diffusion
* (0.15 um x 2 um = 0.30 um2 a side, 0.30 um); a contacted diffusion (0.29 um x 2 um = 0.58 um2,
* 4.58 um) sits at each end of a string (mir_pd, mir_ps) and on both sides of a unit used in
* parallel (mir_pc).
* Mirror devices: 4 series x 2 parallel units = S 0.125, 128 um2 (review R3: >= ~100 um2 a mirror
* device). At 6.5 nA that is ~52 nA/sq, the weak edge of moderate inversion: pfet_01v8's |VT| is
* ~1.19 V at -20 C (gm/ID tables, doc/gmid.md), and a mirror deeper in inversion would leave too little of a 1.4 V
* supply for N2's branch (pg = vdd - VSG must stay above nx + two VDSsat, ~0.3 V).
* Cascodes: 4 parallel units (S 1.0): deep weak inversion, their VSG sits ~0.1 V below the mirror's
* so that the mirror keeps VSD = VSG(pc diode) - VSG(cascode) ~ 0.2 V.

.subckt cil_mirror vdd pg pc ng d2 ns
* N2's branch: cascoded diode; pg and d2 are joined at the top level
XPM2 m2 pg vdd vdd mir_dev
XPC2 d2 pc m2 vdd mir_p4
* N1's branch
XPM1 m1 pg vdd vdd mir_dev
XPC1 ng pc m1 vdd mir_p4
* N3's branch
XPM3 m3 pg vdd vdd mir_dev
XPC3 ns pc m3 vdd mir_p4
* cascode bias: 16 series units, diode-connected, at ~7 nA from the sink (gate ng, 2 units) in
* core_array: ~0.45 uA/sq, so VSG(pc diode) exceeds the cascodes' VSG by ~0.2 V, which is the
* mirror devices' VSD (VDSsat ~0.1 V in weak-moderate inversion, plus margin), whatever vdd is
XPB1 pc pc pb1 vdd mir_s4d
XPB2 pb1 pc pb2 vdd mir_s4
XPB3 pb2 pc pb3 vdd mir_s4
XPB4 pb3 pc vdd vdd mir_s4s
.ends cil_mirror

* the PMOS unit: pfet_01v8 W = 2 um, L = 8 um, in four forms that differ only in junction areas:
* shared (uncontacted) diffusion on both sides, inside a string
.subckt mir_pu d g s vdd
XM d g s vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.3 as=0.3 pd=0.3 ps=0.3
.ends mir_pu
* contacted drain, shared source: the drain end of a string
.subckt mir_pd d g s vdd
XM d g s vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.3 pd=4.58 ps=0.3
.ends mir_pd
* shared drain, contacted source: the source end of a string
.subckt mir_ps d g s vdd
XM d g s vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.3 as=0.58 pd=0.3 ps=4.58
.ends mir_ps
* contacted both sides: a unit used in parallel
.subckt mir_pc d g s vdd
XM d g s vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mir_pc
* a mirror device: two strings of four series units, contacted at d and s
.subckt mir_dev d g s vdd
XA1 d g a1 vdd mir_pd
XA2 a1 g a2 vdd mir_pu
XA3 a2 g a3 vdd mir_pu
XA4 a3 g s vdd mir_ps
XB1 d g b1 vdd mir_pd
XB2 b1 g b2 vdd mir_pu
XB3 b2 g b3 vdd mir_pu
XB4 b3 g s vdd mir_ps
.ends mir_dev
* four units in parallel (a cascode)
.subckt mir_p4 d g s vdd
XU1 d g s vdd mir_pc
XU2 d g s vdd mir_pc
XU3 d g s vdd mir_pc
XU4 d g s vdd mir_pc
.ends mir_p4
* four series units inside the cascode-bias string (contacted only at pc and vdd, below)
.subckt mir_s4 d g s vdd
XU1 d g a1 vdd mir_pu
XU2 a1 g a2 vdd mir_pu
XU3 a2 g a3 vdd mir_pu
XU4 a3 g s vdd mir_pu
.ends mir_s4
* the string's top four, contacted at the drain (pc)
.subckt mir_s4d d g s vdd
XU1 d g a1 vdd mir_pd
XU2 a1 g a2 vdd mir_pu
XU3 a2 g a3 vdd mir_pu
XU4 a3 g s vdd mir_pu
.ends mir_s4d
* the string's bottom four, contacted at the source (vdd)
.subckt mir_s4s d g s vdd
XU1 d g a1 vdd mir_pu
XU2 a1 g a2 vdd mir_pu
XU3 a2 g a3 vdd mir_pu
XU4 a3 g s vdd mir_ps
.ends mir_s4s
