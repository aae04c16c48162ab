* core_array: every NMOS unit of GOSTRIM, the one block that will be drawn as a common-centroid array.
*
* Ports
*   vss   ground and p-substrate (bulk of every NMOS)
*   ng    gate of the CIL pair N1/N2 (N1 is diode-connected through its cascode); driven by the
*         N1 mirror output and by the start-up
*   d2    drain of N2's cascode: the PMOS mirror's diode node pg at the top level
*   ns    gate of the self-cascode N3/N4 (N3 diode); it is also the gate of the NMOS cascodes NC1/NC2
*   db    drain of the sink that returns the PMOS cascode-bias branch (review R5)
*   vref  the reference: top of the diode-connected load string
*   byp0..byp5  bypass switch gates: high shorts group k (2^k units); byp[k] = NOT code[k]
*
* Topology (constant-inversion-level source after "Sub-1 V, 4 nA CMOS Voltage References with
* Digitally-Trimmable Temperature Coefficient", section III and its Fig. 3):
*   N1 (2 units in parallel) and N2 (16 units in parallel, 8x N1) share the gate ng and run in weak
*   inversion at equal currents, so the source of N2 sits UT*ln(8) above ground, at nx. That PTAT
*   voltage lies across N4 (35 series units), the lower device of the self-cascode N3/N4 (N3: 40
*   series units, diode), which carries I3 + I2. The self-cascode solves
*   F(iF4) - F(iF3) = F(iF1) - F(iF2) and so fixes iF3 in moderate inversion (about 3 here, 6.5 nA
*   in 40 series units): the branch currents are ISQ * S * constant, constant inversion level.
*   The plan's iF3 ~ 10 would need ~130 series units for N3 at this current; at iF3 ~ 3 the spread
*   of the delivered iF is still 1.3 % (1 sigma, make spread, doc/design.md).
*   N1 and N2 are cascoded on the NMOS side (NC1, NC2) so that N2's drain does not follow vdd
*   (review R4). The cascode gate is ns (~0.75 V): it already sits one moderate-inversion VGS above
*   ground, which places N2's drain ~0.2 V above nx with no extra bias branch or current; so the
*   architecture's separate node nc is ns here.
*   The load is a string of N0 + code series units, diode-connected (all gates at vref, top drain at
*   vref). Its inversion level iF_load = (I_load / (ISQ * S_u)) * (N0 + code): trimming the unit count
*   trims iF and so the TC, the variable-load form of that paper's Fig. 2b.
*
* Units: every NMOS here is the NMOS unit, sky130_fd_pr__nfet_01v8 W = 1 um, L = 4 um (S_u = 0.25),
* each its own instance (never m=, which would share one mismatch draw). L = 4 um keeps the load's
* gate capacitance on vref near 4 pF for ~100 units (review R10: C_vref <= ~6 pF) and gives
* I_load ~ 13 nA at the zero-TC inversion level with N_load ~ 69 (gm/ID tables, doc/design.md).
* Junction areas (review R11): series units share an uncontacted diffusion 0.30 um long, half to
* each side (0.15 um2, 0.30 um). A contacted diffusion (0.29 um from the gate: 0.29 um2, 2.58 um)
* sits at each end of a string (core_nd at the drain end, core_ns at the source end) and on both
* sides of a unit used in parallel (core_nc). The load string's taps t1..t6 are contacted too; each
* tap's 0.29 um2 is counted once, on the drain of the bypass switch above it.
*
* Load string order, from vref down to vss (also in trim/map.json):
*   N0 = 38 units (drain end, takes the large VDS of the top unit), then group 5 (32 units),
*   group 4 (16), group 3 (8), group 2 (4), group 1 (2), group 0 (1) at vss.
*   Every group sits where the channel potential of the string is below ~0.1 V: a closed switch has
*   VGS >= 1.3 V at vdd = 1.4 V, and an open one has VGS <= 0 and VDS of tens of mV only, so it leaks
*   least at 80 C.

.subckt core_array vss ng d2 ns db vref byp0 byp1 byp2 byp3 byp4 byp5
* CIL pair: units in parallel, contacted both sides
XN1a n1d ng vss vss core_nc
XN1b n1d ng vss vss core_nc
XNC1a ng ns n1d vss core_nc
XNC1b ng ns n1d vss core_nc
XN2a n2d ng nx vss core_p4
XN2b n2d ng nx vss core_p4
XN2c n2d ng nx vss core_p4
XN2d n2d ng nx vss core_p4
XNC2a d2 ns n2d vss core_nc
XNC2b d2 ns n2d vss core_nc
* self-cascode: N3 = 1 + 32 + 4 + 2 + 1 = 40 series units (diode), N4 = 1 + 32 + 1 + 1 = 35;
* contacted at ns, nx and vss only
XN3a ns ns n3a vss core_nd
XN3b n3a ns n3b vss core_s32
XN3c n3b ns n3c vss core_s4
XN3d n3c ns n3d vss core_s2
XN3e n3d ns nx vss core_ns
XN4a nx ns n4a vss core_nd
XN4b n4a ns n4b vss core_s32
XN4c n4b ns n4c vss core_nu
XN4d n4c ns vss vss core_ns
* sink of the cascode-bias branch: two units at gate ng, N1's current (review R5)
XSKa db ng vss vss core_nc
XSKb db ng vss vss core_nc
* load string: N0 = 1 + 32 + 4 + 1 = 38 units, contacted at vref (its tap t6 is counted on XS5)
XL0a vref vref t6a vss core_nd
XL0b t6a vref t6b vss core_s32
XL0c t6b vref t6c vss core_s4
XL0d t6c vref t6 vss core_nu
* trim groups, MSB on top; switch k shorts group k when byp[k] is high
XG5 t6 vref t5 vss core_s32
XG4 t5 vref t4 vss core_s16
XG3 t4 vref t3 vss core_s8
XG2 t3 vref t2 vss core_s4
XG1 t2 vref t1 vss core_s2
XG0 t1 vref vss vss core_nu
* bypass switches: nfet_01v8, W = 0.42 um L = 0.5 um, not units: L = 0.5 um keeps the open switch's
* leakage low at 80 C (VGS <= 0, VDS tens of mV); on at VGS >= 1.3 V it is a few kohm, a drop of
* ~0.1 mV at 13 nA. Own contacted diffusion 0.29 um x 0.42 um (0.1218 um2, 1.42 um) each side; the
* drain also carries the string's tap above it, 0.29 um x 1 um (0.29 um2; its two 0.29 um ends,
* 0.58 um, as the 1 um edges face gates): ad = 0.4118 um2, pd = 2.0 um.
XS5 t6 byp5 t5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.4118 as=0.1218 pd=2.0 ps=1.42
XS4 t5 byp4 t4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.4118 as=0.1218 pd=2.0 ps=1.42
XS3 t4 byp3 t3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.4118 as=0.1218 pd=2.0 ps=1.42
XS2 t3 byp2 t2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.4118 as=0.1218 pd=2.0 ps=1.42
XS1 t2 byp1 t1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.4118 as=0.1218 pd=2.0 ps=1.42
XS0 t1 byp0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.4118 as=0.1218 pd=2.0 ps=1.42
* dummies at the array's edge (all terminals at vss): drawn for matching, inert here
XD0 vss vss vss vss core_nc
XD1 vss vss vss vss core_nc
.ends core_array

* the NMOS unit: nfet_01v8 W = 1 um, L = 4 um, in four forms that differ only in junction areas:
* shared (uncontacted) diffusion on both sides, inside a string
.subckt core_nu d g s vss
XM d g s vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.15 as=0.15 pd=0.3 ps=0.3
.ends core_nu
* contacted drain, shared source: the drain end of a string
.subckt core_nd d g s vss
XM d g s vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.15 pd=2.58 ps=0.3
.ends core_nd
* shared drain, contacted source: the source end of a string
.subckt core_ns d g s vss
XM d g s vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.15 as=0.29 pd=0.3 ps=2.58
.ends core_ns
* contacted both sides: a unit used in parallel
.subckt core_nc d g s vss
XM d g s vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends core_nc
* four units in parallel (N2 is built from these; each unit its own instance)
.subckt core_p4 d g s vss
XU1 d g s vss core_nc
XU2 d g s vss core_nc
XU3 d g s vss core_nc
XU4 d g s vss core_nc
.ends core_p4
* series strings of units on shared diffusion, common gate
.subckt core_s2 d g s vss
XU1 d g m vss core_nu
XU2 m g s vss core_nu
.ends core_s2
.subckt core_s4 d g s vss
XA d g m vss core_s2
XB m g s vss core_s2
.ends core_s4
.subckt core_s8 d g s vss
XA d g m vss core_s4
XB m g s vss core_s4
.ends core_s8
.subckt core_s16 d g s vss
XA d g m vss core_s8
XB m g s vss core_s8
.ends core_s16
.subckt core_s32 d g s vss
XA d g m vss core_s16
XB m g s vss core_s16
.ends core_s32
