# GOSTRIM design: sizing data and choices

The whole reference on transistors, with its six leaves drawn and extracted, sized from the gm/ID tables of its two unit
transistors and from the spread of its zero-TC code. Every number below names the run that made it.
The technique is that of "Sub-1 V, 4 nA CMOS Voltage References with Digitally-Trimmable Temperature
Coefficient" (sections II-IV); equation numbers are that paper's.

## 1. Units (make gmid, doc/gmid.md)

| unit | device | W / L | S | why |
|---|---|---|---|---|
| NMOS | sky130_fd_pr__nfet_01v8 | 1 um / 4 um | 0.25 | ~101 load units keep ~3.5 pF of gate on vref (review R10); ISQ*S_u ~ 85 nA puts a ~13 nA load at its zero-TC iF with N_load ~ 69 |
| PMOS | sky130_fd_pr__pfet_01v8 | 2 um / 8 um | 0.25 | 16 um2 a unit: mirror devices of 8 units reach 128 um2 (review R3) |

ACM extraction of the NMOS unit at tt (gm/ID 2/3 point, `make gmid`): n = 1.55, ISQ = 339.5 nA at
27 C; VT = 0.650 / 0.637 / 0.624 V at -20 / 27 / 80 C; KVT = -77 mV (-76.9 to -77.7 mV over the five corners), which the
process corners do not move (doc/gmid.md). The PMOS unit's |VT| is ~1.19 V at -20 C: the mirrors are
sized for headroom at 1.4 V (doc/notes.md, 3). The kit's pfet_01v8 gm/ID curve has a shoulder in
weak inversion, so the PMOS ACM numbers are not physical; only its tables are used.

## 2. Blocks and currents

| block | sizes | current, tt 27 C 1.8 V |
|---|---|---|
| core_array: CIL pair | N1 = 2 parallel units (diode via NC1), N2 = 16 parallel units (8x N1), cascodes NC1/NC2 2 units each, gate ns | 2 x 6.46 nA |
| core_array: self-cascode | N3 = 40 series units (diode), N4 = 35 series units; iF3 ~ 3 (the plan's ~10 would need ~130 units in N3) | 6.46 nA (N4 carries I3 + I2 = 12.9 nA) |
| core_array: load | N0 = 38 units + groups 32, 16, 8, 4, 2, 1 (bit 0 at vss), 6 bypass nfet_01v8 W 0.42 L 0.5 | 12.9 nA (`make map`) |
| core_array: sink | 2 units at gate ng, returns the pc diode (review R5) | 6.89 nA |
| cil_mirror | mirror devices 4 series x 2 parallel PMOS units (128 um2), cascodes 4 parallel units, pc diode 16 series units | (the branches above) |
| out_branch | mirror 4 series x 4 parallel (gain a = 2), cascode 8 parallel units | = load |
| startup | sense: PS (PMOS unit at pg, source at out_branch's ma), NB (12 series units at ng) behind NBC (one unit at ns), PZ (PMOS unit, source pg, gate ns) and PZS, hold (four series units, gate pd), two small inverters; floor: PU into a two-level 8-unit clamp, NR (16 series units at the clamp), PR (24 PMOS units), PO (two units), DF, MSP and MSC (two series units each); cut: SPG and SPU steer PX (one unit) into NXD (two units), NSU (four units) and NNS (one unit at ns) (section 5) | PS's ~0.1 nA and leakage (row startup_share; README) |
| pdown | inverter pd to pdn (one PMOS and one NMOS unit); PMOS units pulling pg and pc to vdd (gate pdn); NMOS units pulling ng and ns to vss (gate pd); nfet_01v8 W 1 L 8 pulling vref to vss (section 15) | leakage only; power-down 37 to 71 pA (pdown bench) |
| out_filter | cap_mim_m3_1 25 um x 25 um, ~1.3 pF | - |
| cil_mirror: supply tracking | five cap_mim_m3_1 of 26 um x 20 um, ~5 pF, pg to vdd (section 6); one MIM is at most 30 um a side in the kit | - |
| total | | see the datasheet (supply at every corner, leak bench) |

Branch currents: operating point of the whole macro at tt, 27 C, 1.8 V, code 32, device current
probes (direct ngspice run of the schematic).

Headroom at ss, -20 C, 1.4 V (direct ngspice sweep of the whole macro at codes 0, 32, 63): mirror
devices' VSD >= 0.170 V, N2's VDS (n2d - nx) >= 0.143 V, NC2's VDS >= 0.166 V.

## 3. Trim range and step

iF(code) = I_load (N0 + code) / (ISQ S_u) = 5.79 .. 15.38 over codes 0..63 (trim/map.json, `make
map`). The TC rises with the code; its step per code ~ (n UTR / (TR VREF)) (sqrt(1 + iF) + 1) / 2 /
N_load. The tempsweep bench at tt on the schematic core gives a signed end-point TC of -244 ppm/C at code 0
and +188 ppm/C at code 63 (`signoff sim signoff/gostrim.toml tempsweep --corner tt`, 2026-12-24);
the CI run on the extracted core gives the zero-TC code at 29.7 (tt), 28.2 (ss_cold) and 30.9
(ff_hot), and a largest step of 10.8 ppm/C near the pick at tt (limit 25).

The zero-TC code's spread (`make spread`, benches/spread.py; seeds 1..30 of the kit's tt_mm
mismatch section, and tt ss ff sf fs at nominal, 1.8 V):

Run: `make spread` on 2026-12-24 in the kit's hsa mode, as signoff runs (benches/spread.py; 35
ngspice runs, seeds 1..30 of tt_mm, schematic core). The first record, in the plain mode, gave 29.99
at tt and 30.43 at ss (doc/notes.md, 14).

| case | zero-TC code | TC at code 0 (ppm/C) | TC at code 63 (ppm/C) |
|---|---|---|---|
| tt | 29.68 | -244 | 188 |
| ss | 28.38 | -229 | 191 |
| ff | 30.87 | -259 | 185 |
| sf | 29.48 | -255 | 198 |
| fs | 29.83 | -234 | 180 |

- N0 = 38; process corners: tt 29.68, ss 28.38, ff 30.87, sf 29.48, fs 29.83
- mismatch at tt, 30 samples, seeds 1..30: mean 29.54, sigma 0.94 codes (sigma of ln iF delivered: 1.4 %), min 27.08, max 31.07
- required window (worst corner + 3 sigma, widened 25 % about tt's 29.68): 24.5 .. 34.7; inside 0..63: yes; typical optimum in 16..47: yes

So the kit's corners and mismatch move the zero-TC code by about +/-2 codes only: the kit's corners
do not move KVT (doc/gmid.md), and with 128 um2 mirror devices and 2 + 16 pair units the delivered
iF moves 1.4 % (1 sigma). The window that the criterion needs, 24.5 .. 34.7, is a sixth of the range.
The range is kept at N0 = 38 on purpose: the dispersion of KVT between wafers is what the technique
trims ("Sub-1 V, 4 nA ...", section IV.A: the paper sized its range from measured dispersion plus a
safety margin, since the models do not carry it), and this kit's models do not carry it either. With
N0 = 38 the range spans iF x 2.66 (ln +/-0.49 about the typical optimum) and the step stays at
~6-10 ppm/C, under half the 25 ppm/C limit. A later cut with measured KVT dispersion can raise N0 for
finer steps.

## 4. Topology of the core

The CIL source follows "Sub-1 V, 4 nA CMOS Voltage References with Digitally-Trimmable
Temperature Coefficient", section III and its Fig. 3. N1 (2 units in parallel) and N2 (16 units,
8x N1) share the gate ng and run in weak inversion at equal currents, so N2's source sits UT ln 8
above ground, at nx. That voltage lies across N4 (35 series units), the lower device of the
self-cascode N3/N4 (N3 is 40 series units and diode-connected), which carries I3 + I2. The
self-cascode solves F(iF4) - F(iF3) = F(iF1) - F(iF2) and so fixes iF3 near 3, about 6.5 nA in 40
series units: every branch current is ISQ S times a constant, a constant inversion level. The plan's
iF3 of about 10 would need about 130 series units for N3 at this current.

N1 and N2 are cascoded on the NMOS side (NC1, NC2) so that N2's drain does not follow vdd (review
R4). The cascode gate is ns, about 0.75 V, one moderate-inversion VGS above ground, which places N2's
drain about 0.2 V above nx with no extra branch; the architecture's separate node nc is therefore ns.
The load is a string of N0 + code series units, all gates at vref and the top drain at vref, so that
iF_load = I_load (N0 + code) / (ISQ S_u): trimming the unit count trims iF and so the TC, the
variable-load form of that paper's Fig. 2b. Every group of the string sits where the string's
channel potential is below about 0.1 V, so a closed switch has VGS of at least 1.3 V at 1.4 V and an
open one leaks little at 80 C.

The PMOS mirror devices are 4 series by 2 parallel units (S = 0.125, 128 um2, review R3). At 6.5 nA
that is about 52 nA a square, the weak edge of moderate inversion: pfet_01v8's |VT| is about 1.19 V
at -20 C, and a mirror deeper in inversion would leave too little of 1.4 V for N2's branch. The
cascodes are 4 parallel units in deep weak inversion; the cascode bias is a 16-unit diode string at
about 7 nA from core_array's sink (gate ng), so that its VSG exceeds the cascodes' by about 0.2 V,
the mirrors' VSD, at any supply. out_branch is twice a CIL branch (gain a = 2), so the load runs at
about 13 nA.

## 5. Start-up

The start-up (cells/startup.spice) acts on the loop's present state, never on an edge or a memory of
one (reviews R26, R27, R30): at any supply, in DC too, its sense node sn is high while the loop
carries less than a threshold current, and then en drives a floor current out of pg and pc; above
the threshold sn is low and every start device is off. Nothing but pd holds a state.

Sense. Two copies of the loop with their master's gate and source keep one ratio at every current
(R26), so the sense sets terms with different shapes against each other:
- PS, one PMOS unit at pg whose source is out_branch's mirror drain ma, 0.08 to 0.2 V below vdd.
  Its share of the mirror current, exp(-VSD(ma)/UT) in weak inversion, falls as the cascode bias
  string leaves weak inversion: 1/17 at 1 pA, 1/42 at 1 nA and 1/106 at the operating point at tt
  (broken-loop sweep, 2026-12-25). PS is sub-linear in the loop current and pulls sn up; it draws
  about 0.1 nA from ma for good (R31: the tap stays, open).
- NB, 12 series units at ng behind NBC, one unit at ns: a copy of N1's branch (0.042 I) that pulls
  sn down. NBC reads N1's branch as NC1 lets it conduct, so a loop stranded with ng charged and ns
  low after a brown-out at -20 C reads as low (R30; doc/notes.md, 26 and 29).
- PZ, a PMOS unit with its source at pg and its gate at ns: on while pg - ns > |VTp|, that is in the
  dead loop, with microamperes; off with at least 0.5 V to spare at the operating point.
- The sink of the cascode bias, SK in the core array, reaches pc through KC, four NMOS units at ns
  in cil_mirror: a charged ng no longer pulls pc, the cascodes and ma down, so PS keeps its
  source after a brown-out. At the operating point KC sits in triode with about 40 mV across it
  (pc 0.253 V, db 0.213 V: tt, -20 C, 1.4 V, an op of the pdown deck in mismatch sample 27).

The threshold is the loop current from which sn stays low up to 1 uA, from a broken-loop sweep of
the loop with the start-up reading copies of its nodes (benches/su_threshold.sp, ``make
threshold`` on the cells of commit c9840a3, schematic blocks with the extracted core, 2026-12-26;
N1's branch current, 12 points a
decade):

| corner | -20 C: threshold / operating point (nA) | 27 C | 80 C |
|---|---|---|---|
| tt, 1.8 V | 2.61 / 4.64 | 2.15 / 5.62 | 1.78 / 6.81 |
| ss_cold, 1.4 V | 2.61 / 4.64 | 1.78 / 5.62 | 1.78 / 6.81 |
| ff_hot, 1.95 V | 2.61 / 5.62 | 2.15 / 5.62 | 1.78 / 6.81 |

So the threshold lies between 1.8 and 2.6 nA, 0.26 to 0.56 of the operating point, at every corner
and temperature. NB of 24 units put it at 1.21 of the operating point at -20 C (doc/notes.md, 29).
Mismatch of the threshold was not run.

Drive. While en is high, PU (one PMOS unit from en) feeds two stacked 8-unit NMOS diodes that clamp
NR's gate g at 1.2 to 1.6 V; NR (16 series units) sinks 0.6 to 1.8 uA into the PMOS diode PR (24
units); PO (two units) mirrors 1/12 of it into the diode DF, and MSP and MSC (two series units
each) sink that floor out of pg and pc: 47 to 67 nA at 1.4 V and 86 to 151 nA at 1.95 V at the zero
state, -20 and 80 C (floor probe, the start-up alone with pg and pc at vdd, 2026-12-26). With its
gate at en the reference moved 3x from 1.4 to 1.95 V; clamped it moves 2x. GD and FD pull g and fd
to vss when en falls: without them g decayed for milliseconds and the floor kept pulling pg below
its operating point.

Cut. The floor is cut in current, with no decision in it (R27, R36). While en is high SPG passes pg
to PX's gate pxg (SPU holds pxg at vdd when en is low): PX, one unit, copies 2 I_p into NXD (two
units), and NSU (four units) takes 4 I_p out of fd. NNS, one unit at ns, takes the floor away as ns
nears its operating point. So the floor fades as the mirror conducts and as the NMOS side catches
up, and the release by the sense, which used to decide the overshoot (NBX, note 25), only ends a
floor that is already cut. The ratio k = 4 is a compromise (doc/notes.md, 29): k = 3 let VREF
overshoot 16 % after the brown-outs at -20 C, 1.95 V, k = 5 slowed the wake-up at ss_cold, 80 C,
1.4 V, 5 pF to 1.09 ms. With k = 4 the brown-outs at -20 C, 1.95 V still overshoot 10.6 to 12.2 %
(pending), since the floor is 2x stronger at 1.95 V and 1.9x at -20 C than at 1.4 V, 80 C.

DC (R37). Every node has a DC path in both states: pxg is steered to pg or vdd, nxd is a diode, g and
fd are pulled down, and no copy is switched into the sense. ``make dc-probe`` (benches/dc_probe.py)
solves 45 operating points a corner and supply, op after op as the trim bench does (nine
temperatures from -20 to 80 C, codes 0, 16, 32, 48 and 63) at tt, ss_cold and ff_hot, 1.4 and
1.95 V: 0 of 270 missed, and 0 of 1350 in 30 mismatch samples at tt, 1.4 V (cells of commit
c9840a3, 2026-12-26, schematic
blocks with the extracted core). Every candidate of doc/notes.md, 29 ran it before its transients.
The TC sweep (tempsweep bench, 384 fresh operating points a corner) solved every point in the CI
run of c9840a3: at ss_cold 115 of them needed ngspice's true gmin stepping after dynamic gmin
stepping failed (tt 36, ff_hot 9), none its source stepping or the transient fallback, and the
ss_cold sweep took about 9.5 minutes of wall time there (the previous start-up's CI run: about
8 minutes; note 28). The pdown bench's first operating point is another homotopy: with NNS of two units, mismatch
sample 27 fell to ngspice's transient fallback there although the probe passed; with one unit
the 30 samples pass.

With every leaf drawn (cells and GDS of commit 7a85622, 2026-12-26, extracted leaves), `make
dc-probe` again missed 0 of 270 points, and 0 of 1350 in 30 mismatch samples at tt, 1.4 V; in its
CI run the TC sweep solved every point, at ss_cold 102 of them through true gmin stepping (tt 67,
ff_hot 12), none through source stepping or the transient fallback, in about 9.1 minutes of wall
time at ss_cold.

Released, the start-up draws PS's 0.1 nA and leakage (row startup_share) and leaks into pg and pc
through MSP, MSC, PZ and SPG (row startup_residual at 80 C); the figures of the last CI run are in
the README.

## 6. Supply rejection

In the first cut the dominant path from vdd to vref was the old start-up's pull-up: 32 PMOS gates on
vref, inverted with the loop on, coupled about 3 pF from vdd into vref's 5 MOhm. With that start-up
removed, what remains is pg lagging vdd. pg's capacitance to ground (d2 and its routing in the drawn
array, and the top-level wire) draws a current through the mirror diode's 1/gm, about 5 MOhm at
6.5 nA, so vdd - VSG moves in every mirror output. A MIM of 130 um by 20 um (about 5 pF) from pg to
vdd puts pg's pole near 6 kHz and divides the ground capacitance down above it. It fits over
cil_mirror's own footprint of about 140 um by 22 um. A MIM on pc moved nothing (30 and 60 um square,
tried at tt on the extracted core).

The sweep below was made at tt on the extracted core with `signoff sim signoff/gostrim.toml psrr
--corner tt --at cext=1f,5p`, code 32, 2026-12-24. It gives VREF/VDD at 1 kHz and the peak deviation
of a 1.95 to 1.4 V rail step in 1 us, with 1 fF and with 5 pF on vref.

| MIM from pg to vdd | 1 kHz, 1 fF / 5 pF (dB) | step, 1 fF / 5 pF (mV) |
|---|---|---|
| none | -41.8 / -42.4 | 5.50 / 3.91 |
| 30 um x 30 um | -43.1 / -43.7 | 4.13 / 3.11 |
| 60 um x 60 um | -46.8 / -47.4 | 3.35 / 1.96 |
| 130 um x 20 um (chosen) | -45.5 / -46.1 | 3.35 / 2.27 |

The MIM slows the start-up, since the start devices discharge it: the worst start-up went from
0.44 ms to 0.91 ms (ss_cold, mismatch sample 19), inside the 2 ms limit.

Drawn, the leaves gave pg capacitance to vss and the floor's nodes, and the loop's high-impedance
drains ng and d2 capacitance to nets that follow vdd; VREF/VDD at 1 kHz fell to -36.5 dB at tt.
Each fF from pg to vss costs about 0.17 dB and an fF from ng to vdd about 0.1 dB (one coupling at a
time added to the schematic leaves, psrr bench at tt and ff_hot). The leaves' layouts keep those
nets short and apart (doc/notes.md 30): with every leaf extracted the rows read -42.6 to -41.4 dB
and 3.2 to 4.5 mV over the three corners (`signoff sim signoff/gostrim.toml psrr`, 2026-12-26), and
-43.1 to -41.1 dB and 3.1 to 4.6 mV at the six crossings of benches/crossings.toml. What remains is
mostly Magic's ~7.5 fF from the MIM's top plate (pg) to the substrate and the 6 fF estimate of pg's
wire between the leaves, which the assembly should run beside vdd.

## 7. Loop stability

The loop bench breaks the CIL loop at N2's drain, the only device that returns the loop's current
into the mirror's diode. Every loop that sets the current passes it (through ng: PM1, N1, N2;
through ns: PM3, N3/N4, nx, N2; through pc: the sink and the cascodes). What stays closed are the
diode connections that set node impedances, local loads rather than part of the positive loop. A
1e12 H inductor closes the DC loop, so the operating point is the circuit's own; at AC a 1 F
capacitor ties the core's d2 to a replica of pg, and the current returned per unit of test current
is the return ratio T. The cascoded N2 is far stiffer than the diode, so the break loads nothing.

The opened loop has no right-half-plane pole and the self-biased loop closes with positive feedback
as 1/(1 - T). By Nyquist's criterion it is stable unless T(jw) encircles +1, and |T(jw)| < 1 at every
frequency rules that out. The row loop_rr bounds the largest |T| at 0.8, which keeps |1 - T| at 0.2
or more, at most a fivefold gain on any disturbance of the loop current. The same break with the DC
loop open and a forced current gives 0.639 at 6.5 nA, against 0.641 from the bench at tt, and 1.33
at 1 nA and 1.78 at 100 pA: a loop that slid towards its zero state reads above 1.

## 8. Wire loads

Every leaf is drawn, and its extraction carries its wiring (core_array 698.7 fF, cil_mirror 1101 fF,
out_branch 257 fF, out_filter 70 fF, pdown 58 fF, startup 632 fF; signoff's LEAF.wiring_fF). The
wires between the leaves are still estimates in cells/gostrim.spice, named Cw_ and the net, with
their length beside them: met1 about 0.09 fF/um for a minimum line, met2 about 0.08 fF/um (the
kit's Magic extraction values), to vss. The assembly replaces them with its extraction.

## 9. The drawn leaves

layout/core_array.py (gdstk) draws every NMOS unit of core_array on one pitch, 20 by 10 unit slots
inside a ring of dummy units and a substrate tap ring, with a tap strip above every row (Magic's
LU.2 rule wanted a p-tap within 15 um of every n-diffusion). The placement is point-symmetric about
the centre. N1 sits at the centre inside N2's 16 units, with the sink and cascodes at the ends of the
two centre rows. N3 (four segments of 10) and N4 (9, 9, 8 and 9) form a checkerboard on four rows.
The load string takes the outer rows and the sides. N4 (35 units) and the load (101) cannot be
exactly symmetric: computed from the placement, N4's centroid is 0.07 um and 0.19 um off centre and
the load's 0.02 um and 0.07 um. The six switches stand in a column at the right edge, each in the row
where its tap ends. The array is 113.30 um by 55.18 um, 6251.9 um2 (signoff's core_array.area_um2),
larger than the plan's 5000 um2 because the busiest rows need ten met2 tracks. The schematic takes
the drawn segmentation and Magic's split of shared diffusion: a shared strip of 0.85 um gives
0.425 um2 and 1.85 um a side (with the gate edge), a contacted end 0.29 um2 and 2.58 um.

![core array](core_array.png)

The five other leaves are drawn on the same units by layout/units.py (rows of units with met2
tracks under them and met1 stubs, p+ tap strips and ring, n+ tap strips and bars in one n-well, the
MIM unit), each by a short script with its placement typed in (layout/LEAF.py), and the schematics
take the drawn junctions (PMOS W 2: 0.85 um2 and 2.85 um a side for a shared strip, 0.58 um2 and
4.58 um for a contacted end). cil_mirror's mirror strings are interleaved A B C over C B A (A N1's
branch, B the diode, C N3's), so the three centroids coincide; its cascodes are grouped by branch so
that ng's and d2's tracks stay short (notes 30). out_branch is one n-well of its own with dummies,
the start-up matches its copies inside the block (PO on PR's centroid; the clamp's two diodes, the
cut's NSU and NXD, and MSP, DF and MSC on one centroid each); copies of devices in other leaves
(PS, NB, PX, NNS) rest on their units' sizing alone. Each leaf's size, area and row are in the
datasheet, section 14.

## 10. Crossings

Each block's shortest benches ran once, outside CI, at the crossings of the specification's ranges,
with the passives at the opposite corner to the transistors (capacitance low with slow transistors,
high with fast). The command was `make crossings` (benches/crossings.toml, `signoff sim` of the
startup, leak, loop and psrr benches at each corner), on the schematic blocks with the extracted core
array, code 32 except where a bench sweeps the code, 2026-12-24. Every block kept working at every
crossing and no own or locked bound was missed, so no crossing became a row.

| crossing | start-up, 1 fF / 5 pF (ms) | supply (nA) | start-up share (%) | residual (pA) | off-current (%) | return ratio | 1 kHz, 1 fF (dB) | step, 1 fF (mV) |
|---|---|---|---|---|---|---|---|---|
| ss, 80 C, 1.4 V | 0.66 / 0.71 | 43.4 | 2.27 | 1.04 | 0.0070 | 0.633 | -45.0 | 3.66 |
| ff, -20 C, 1.4 V | 0.69 / 0.73 | 35.6 | 2.33 | 0.004 | 0.00003 | 0.655 | -46.3 | 3.06 |
| ff, 80 C, 1.4 V | 0.68 / 0.73 | 48.5 | 2.27 | 2.58 | 0.018 | 0.633 | -46.3 | 3.13 |
| ss, -20 C, 1.95 V | 0.64 / 0.69 | 32.6 | 2.31 | 0.001 | 0.00001 | 0.654 | -45.0 | 3.56 |
| fs, -20 C, 1.4 V | 0.70 / 0.75 | 33.8 | 2.33 | 0.0007 | 0.000003 | 0.655 | -46.3 | 3.04 |
| sf, 80 C, 1.95 V | 0.62 / 0.67 | 46.7 | 2.25 | 3.68 | 0.037 | 0.632 | -44.9 | 3.67 |

The start-up times are at the corner's supply and temperature, with the 100 us ramp. Supply current
is the worse of codes 0 and 63 and the off-current is at code 63, all switches open.

`make crossings-trim` (2026-12-24) ran the emulated production test and the leak bench at the same
six crossings, at each crossing's own supply, in the kit's hsa mode. The leak bench's figures agree
with the table above to within 0.2 nA. The trim bench's first run at ss, 1.4 V rejected the part
under the first residual limit (doc/notes.md, 15); the line below is its run after the fix, and
that case is now the own row tc_low_supply. The ff rows at 1.4 V ran before the law's residual was
printed, under the tighter first limit, and were accepted.

| crossing | first and worst pick | TC at the worst pick (ppm/C) | law residual (uV/K) | line (mV) | TC at reset code 32 (ppm/C) | VREF trimmed (V) |
|---|---|---|---|---|---|---|
| ss, 80 C, 1.4 V | 29, 25 (of four codes) | 27.6 | 2.03 | 0.16 | 32.4 | 0.764 |
| ff, -20 C, 1.4 V | 32, 28 | 25.5 | | 0.16 | 22.4 | 0.731 |
| ff, 80 C, 1.4 V | 32, 28 | 25.5 | | 0.14 | 22.4 | 0.731 |
| ss, -20 C, 1.95 V | 29, 26 | 23.9 | 1.97 | 0.24 | 30.8 | 0.764 |
| fs, -20 C, 1.4 V | 30, 27 | 24.5 | 1.99 | 0.23 | 25.3 | 0.780 |
| sf, 80 C, 1.95 V | 30, 27 | 26.4 | 1.92 | 0.19 | 27.9 | 0.713 |

## 11. The kit's compatibility mode

signoff runs every deck with ngbehavior=hsa, and the command benches now take the same .spiceinit
(doc/notes.md, 14). The plain mode gives the same operating points at tt to 3 uV but not at ss,
where VREF differs by 0.7 to 1.5 mV between -20 and 80 C (direct ngspice operating points,
schematic macro, code 32, 2026-12-24). The first record of this section, which found every figure
equal, compared the plain mode with itself and is withdrawn.

## 12. The model (model/gostrim.va)

The model is the paper's eq. (8) with the terms that the fit needs, in the same names in
model/gostrim.va, model/gostrim_model.py (its Python twin) and tb/gostrim_vref.sv (the register
bench's real-valued copy). With x = T/TR and TR = 300 K,

    VT    = VT0 + KVT x + KCV (x - 1)^2
    n     = NS + NT (x - 1)
    ISQ   = ISQ_R x^XISQ
    ICIL  = ICIL_R x^XCIL exp(KCIL (x - 1)^2 + LCIL (VDD - VDDR))
    iF    = AGAIN ICIL (N0 + code) / (SU ISQ)
    VREF  = VT + n UT F(iF)

KCV and NT carry the curvature, LCIL the line; AGAIN = 2, N0 = 38 and SU = 0.25 are declared
(trim/map.json and out_branch's unit counts), never fitted. The code is read from the byp pins
(bit k set where byp_k is below vdd/2, through a 20 mV tanh), vref is a Norton source with the
diode load's resistance n UT iF F'(iF)/I and 5.3 pF, and the supply draws (KIDD + AGAIN) ICIL.
pd, the last pin, is read through the same kind of tanh: high, the model pulls vref to vss through
1 MOhm (RPD, declared, for pdown's clamp) and draws IPD, the macro's power-down current; low, it is
the model above, unchanged.

The model bench (benches/model_bench.py, review R9) fits its parameters at the run's corner from
block simulations and never reads a fitted number back. The load string alone, the array's CIL
devices off, under a forced current of 7 to 19 nA at every seventh code from -20 to 80 C, gives
VT0, KVT, KCV, NS, NT, ISQ and XISQ by Levenberg-Marquardt (largest residual 0.68 mV at tt, CI run
of commit d99dc08). The core, mirror, start-up and power-down clamps without out_branch, an ammeter
in N2's branch, at 1.4 to 1.95 V and -20 to 80 C, give the CIL terms by least squares on ln ICIL
(0.17 % at tt, same run). IPD comes from a third run: the whole macro with pd high through two kit
inverters, on its own ammeter, averaged over the last 2 ms of a 10 ms transient (Gear integration:
the trapezoidal rule rang by tenths of a microampere around a 40 pA current); the same session runs
the model with pd high and checks its current and vref against the equations. The bench then
sweeps the whole macro over the 64 codes at six temperatures from -20 to 80 C with the compiled
model on the same byp and pd nets, checks that the compiled model and its Python twin agree to
10 uV, and prints the largest difference, err_mv. At tt it is 0.67 mV (limit 2 mV; CI run of commit
d99dc08, 2026-12-25, extracted core); `make model-params` (2026-12-25) gives 0.89 mV at ss_cold and
0.58 mV at ff_hot, and writes the three corners' parameters, IPD among them, to
model/gostrim_params.spice and model/gostrim_params_tt.svh. The whole sweep runs in eight
single-threaded sessions side by side, the -20 and 0 C sweeps in two halves of the codes each, whose
DC points converge slowly in hsa: about 2 minutes in place of 5.5, which set the tail of CI when the
bench ran again for its fault.

The planted fault tests/faults/out_branch_unit_slip.patch adds a fifth mirror string to out_branch.
The model does not follow it, since its iF comes from the declared gain: err_mv reached 33.7 mV at
tt (the fault's run in `signoff run signoff/gostrim.toml --release` on the CI clone, 2026-12-24).

## 13. The per-reading read budget (review R17)

A tester reading carries its own repeatability and VREF's noise over the read. The budget is
+/-0.30 mV a reading: 50 uV of tester repeatability plus three times the 81 uV rms of VREF noise
from 0.1 to 25 Hz (a 20 ms integration, readings within 10 s; noise bench, ff_hot, the worst
corner, .noise estimate). A code's two-point slope then carries at most 2 x 0.30 mV / 100 K. The
least-squares residual of the fit alpha = A F + B is (I - H) times those slope errors, so its worst
case is the largest row sum of |I - H| times 6 uV/K, 9.57 uV/K for the codes 0, 16, 32, 48 and 63
(trim/gostrim_trim.py, fit_limit). The law itself is linear in F only to first order: the
error-free readings of the trim bench leave up to 2.03 uV/K (`make crossings-trim`, ss at 1.4 V;
1.80 to 2.03 uV/K over the three corners and 30 samples of the CI run, extracted core),
and the procedure allows 4.0 uV/K for it (own rows law_residual and law_residual_mismatch hold the
bench to it). The residual limit is the sum, 13.6 uV/K, against half a code's step (2.1 uV/K)
before. Readings within the budget are never rejected, by construction; one reading off by more
than 1.7 to 4.1 mV (the threshold depends on the code, largest at the end codes) always is.
Between the two a single bad reading may pass and move the pick; the trim bench shows what the
budget itself does, with four seeded patterns of +/-0.30 mV on every reading beside the common
+/-0.8 mV read-path error, judging the worst of the eight picks.

## 14. The trim register with its OTP word (rtl/gostrim_trim.sv)

The register holds the 6-bit code, CTRL.pd and six STATUS flags on a bus of up to 50 MHz (addr,
we, wdata, rdata), cleared only by the power-on reset por_n, to the map's reset code 32
(rtl/gen/gostrim_map.svh, generated by trim/make_map.py). A four-state machine (LOAD, IDLE,
PROGRAM, VERIFY) with a 12-bit cycle count reads the OTP word after the reset, programs it on the
key and reads it back; the word is {~code, code}, so its check is a comparison of two halves, and
otp_wdata is the live {~code, code}, which cannot move while BUSY holds TRIM. otp_rdata is looked
at only in a cycle with otp_ack. 28 flops in all (the flow's synthesis).

tb/otp_model.sv stands in for the chip's OTP in the benches: a fixed read latency, programming that
sets one bit a step and can only set bits, a switch that stops it after k steps and then never
answers until por_n (power lost mid-program), one that never answers, a bit that will not set, and
junk or X outside otp_ack. The self-checking bench (tb/gostrim_trim_tb.sv) runs 34 such parts
through the register and checks every case of the datasheet's section 2 with a protocol monitor on
the request lines; the reset test (tb/gostrim_trim_reset_tb.sv) holds otp_rdata at X outside
otp_ack and counts X or Z on every output. The same model, three of it side by side, answers the
register in the start-up benches through d_cosim (benches/cosim/gostrim_trim_cosim.sv).

The stock OpenROAD flow (flow/run.sh, sky130hd) reads the register through its slang front end
(Yosys's own reader rejects the function's return statement), places it on a 90 um by 90 um die at
about 40 % utilisation and times it at ss_100C_1v40 and ff_n40C_1v95 with a 5 % derate. rdata is a
combinational read of addr, as the port list asks, so the read path crosses the block inside one
cycle of the bus master: the constraints give the master 8 ns to present addr and 8 ns to take
rdata. The first constraints gave each side half the period, which leaves the read nothing and
missed by 2.1 ns at the slow corner (doc/notes.md, 20). por_n is released without a synchroniser;
the register is safe if the OTP macro does not ack in the first cycle after its own reset.

## 15. Power-down and wake-up

pd, the macro's tenth pin, drives pdown (cells/pdown.spice): an inverter of one PMOS and one NMOS
unit gives pdn; PMOS units pull pg and pc to vdd (gate pdn), so every mirror, cascode and
out_branch is off; NMOS units pull ng and ns to vss (gate pd), so the CIL pair, the self-cascode
and the sink are off; a nfet_01v8 of W 1 L 8 pulls vref to vss. The clamps sit in a block of their
own rather than in core_array and cil_mirror as the plan had them: the array is drawn and matched,
and none of the clamps is a matched device. In the start-up, pd holds sn at vss and opens the
dead-loop detector's path (section 5; the records below are of the earlier, latched start-up). The units are the off devices: a kit inverter leaks nanoamperes at
80 C (review R25), a unit picoamperes.

The pdown bench (benches/pdown.sp) drives pd from a source with 5 ns edges through two kit
inverters on their own ammeter, and reads the macro's current on an ammeter of its own. Its five
mode cases and their rows are in the datasheet, section 9. In the CI run the macro draws 37 to
71 pA in power-down and the driving cells 11 to 208 pA; the clamps leak 2.6 pA at most into the
loop when running (extracted core, CI run of commit d99dc08). The review's figure for the kit
inverter, 7.5 nA with its input high in the ff_100C_1v95 Liberty, is far above what the kit's SPICE
cells draw in the bench (0.21 nA for all seven at ff_hot, 80 C, same run); the Liberty's table is
at 100 C and was not compared further here. The bench prints what the cells draw in the run.

Records outside CI, as the review asked (R22, R23), with failures too:

Records of the latched start-up, kept as they were run (the start-up of section 5 replaced it; its
supply events are in section 17). The supply ramps ran with `make ramps` (benches/ramp.sp through benches/records.toml, byp at code
32, pd low, 3 ms after the ramp's end, 2026-12-25). The 100 us ramp is the CI run's startup bench
(section 5, datasheet section 8). From 10 ms and 100 ms ramps the macro does not start, at any of
the three corners, with 1 fF or 5 pF: VREF ends between 0.03 and 0.52 V with ns at 0.08 to 0.55 V
(settling printed as 99 ms). The first cut started from the same ramps (review run before the
modes). The cause is the latched release (doc/notes.md, 19): in a slow ramp the kick fires at about
0.7 V of supply, the copy at pg latches the release at once, and as the supply goes on rising the
loop is left in a starved state, pc following vdd down a weak bias branch with the cascodes nearly
off, which no part of the start-up can leave once r is latched. It stands in signoff/pending
(startup_slow_ramp); the fix is a release that re-arms while the loop is not healthy.

| corner | 10 ms, 1 fF / 5 pF: VREF at the end (V) | 100 ms, 1 fF / 5 pF: VREF at the end (V) | sp's peak, 10 ms / 100 ms (V) |
|---|---|---|---|
| tt, 1.8 V | 0.44 / 0.17 | 0.30 / 0.12 | 0.51 / 0.03 |
| ss_cold, 1.4 V | 0.52 / 0.19 | 0.25 / 0.09 | 0.59 / 0.07 |
| ff_hot, 1.95 V | 0.08 / 0.03 | 0.26 / 0.16 | 0.22 / 0.02 |

The wake-up at ss_cold, 1.4 V, -20 C, 1 fF (review R22) woke in 0.58 ms; sp peaked at 0.88 V after
the pd edge against 0.85 V during the power-up of the startup bench at the same corner, supply,
temperature and load (CI run of commit d99dc08). The MIM kick lifts sp as far at a steady supply as
the ramp does; the PMOS gate capacitors first tried did not (doc/notes.md, 17).

The pdown bench ran at the six crossings of section 10 (`make crossings-pd`, every mode case at the
crossing's own supply and temperature, 5 pF, and the wake-up again at 1 fF, 2026-12-25). Every
macro stayed off in power-down and woke; the slow process at 80 C and 1.4 V misses the 1 ms bound.

| crossing | power-down, macro / drivers (pA) | wake-up, 1 fF / 5 pF (ms) | overshoot, largest (%) | pulse (ms) | step: vref (mV), current (pA) | released in the ramp (ms) |
|---|---|---|---|---|---|---|
| ss, 80 C, 1.4 V | 50.0 / 16.5 | 1.17 / 1.21 | 0.0 | 1.12 | 1.09, 67.2 | 1.49 |
| ff, -20 C, 1.4 V | 36.7 / 11.5 | 0.25 / 0.78 | 0.1 | 0.52 | 0.65, 53.5 | 0.78 |
| ff, 80 C, 1.4 V | 53.8 / 109.3 | 0.56 / 0.60 | 0.0 | 0.56 | 0.94, 70.8 | 1.29 |
| ss, -20 C, 1.95 V | 53.8 / 21.1 | 0.39 / 0.46 | 3.1 | 0.33 | 0.76, 53.7 | 1.05 |
| fs, -20 C, 1.4 V | 36.6 / 11.4 | 0.66 / 0.78 | 0.0 | 0.77 | 0.70, 53.6 | 0.99 |
| sf, 80 C, 1.95 V | 73.0 / 151.4 | 0.37 / 0.38 | 3.5 | 0.45 | 1.02, 73.0 | 1.00 |

## 16. What is not done

The read buffer of the chip's test mux (second review, case 1) is outside this macro and stands in
signoff/pending. The start-up meets every supply event at every corner but two overshoot rows: after
the brown-outs at -20 C, 1.95 V VREF overshoots by 11.5 to 12.3 % (CI run of 255ab3e; rows
brownout_06_overshoot and brownout_0_overshoot), and the wake-up at ss_cold, 80 C, 1.4 V, 5 pF takes 1.04 ms (row wake);
section 5 and doc/notes.md, 29 give the three attempts at each. PS's tap on out_branch (R31) is
unchanged. CI's CPU time is in signoff/pending while it is not held under R29's 180 minutes with
margin (doc/notes.md, 28; the README names the last CI run's figure). Every leaf is drawn and
every row runs on their extractions, but the wires between the leaves are estimates until the
macro is assembled (its placement, straps, pins, LEF and configuration gostrim_macro.toml are the
next issue and stand in signoff/pending as not built). The sf and fs corners run as
crossings (section 10, `make crossings` and `make crossings-trim`), not as rows.

## 17. Supply events

Rows in CI (benches/zero.sp, benches/supply.sp; every corner, 1.4 and 1.95 V, -20 and 80 C, 1 fF,
the supply through 10 ohm, byp and pd through the kit's inverters): the datasheet, section 8, gives
the figures of the last CI run. A 100 ms ramp at a 200 us step cap takes about a minute a run; a
10 ms ramp 10 s.

Records outside CI (`make supply-events` on commit c9840a3, 2026-12-26, beside no other run;
schematic blocks with the extracted core, each corner at its own supply and temperature: tt 1.8 V,
27 C; ss_cold 1.4 V, -20 C; ff_hot 1.95 V, 80 C; exit 0):
- The 5 ms dwell at 0.9 V before the rise (event 7): settled 1.23 ms (1 fF) and 1.28 ms (5 pF) after
  the rise at tt, 0.24 and 0.70 ms at ss_cold, 0.43 and 0.47 ms at ff_hot; overshoot under 0.001 %.
  The start-up of the previous design took 2.58 and 2.63 ms at tt.
- The 1 s ramp (event 6), 1 fF and 5 pF: settled by the ramp's end at all three corners, overshoot
  at most 0.0004 %. The run of the previous design at ss_cold, 1 fF had not finished.
- The 10 ms and 100 ms ramps with 5 pF: settled by the ramp's end at all three, overshoot at most
  0.034 %. The 10 ms ramp in 10 fixed-seed mismatch samples at tt, 1 fF: settled by the ramp's end
  in every sample, overshoot 0.028 to 0.040 %.
- The zero-state start (zero bench, 1 fF) at the six crossings of `make crossings`: ss_hot (1.4 V,
  80 C) 0.91 ms, ff_cold (1.4 V, -20 C) 0.29 ms, ff_hot_low (1.4 V, 80 C) 0.88 ms, ss_cold_high
  (1.95 V, -20 C) 0.49 ms with 5.1 % overshoot, fs_cold (1.4 V, -20 C) 0.28 ms, sf_hot (1.95 V,
  80 C) 0.39 ms; every other overshoot under 0.4 %.

The stranded band of review R35 (benches/strand.sp, `make strand`, a record and not a row: pg at
vdd - 0.78 V, ns at 0.25 V, vref at 0.52 V and ng at 0.32, 0.40, 0.45 and 0.48 V set by .ic, the
state after a 0.6 V dip at -20 C; 1.4 V, -20 C, 1 fF; run on commit c9840a3's cells, 2026-12-26,
schematic blocks with the extracted core): VREF was within 1 % after 0.08 to 1.44 ms at tt, 0.09 to 0.23 ms at
ss_cold and 0.76 to 1.30 ms at ff_hot for ng up to 0.45 V, but at ff_hot with ng at 0.48 V the
loop stayed nearly off (0.27 nA, ns 0.38 V) with the sense reading it as running: the band is not
closed at its top at ff_hot, although the brown-out rows, whose dips leave ng lower, are met there.

With every leaf drawn (cells and GDS of commit fc80839, `make strand`, 2026-12-26, extracted
leaves) the band is wider: VREF returned in 5 of 12 runs (tt with ng at 0.32 V, 0.11 ms; ss_cold at
all four, 0.09 to 0.13 ms); at tt with ng from 0.40 V and at ff_hot at all four the loop stayed
nearly off (0.2 to 1.5 nA) with en low. The cause is the sense node's own capacitance: sn has
about 13 fF of extracted wiring against the 2 fF estimate, and with the extraction's
capacitances on sn alone removed (every other extracted capacitance kept) the runs return as the
schematic's did, 11 of 12 (tt 0.08 to 1.41 ms, ff_hot 0.82 to 1.36 ms up to 0.45 V). A slower sn
lets the released start-up stay released while the loop slides into the band where the static
sense reads a charged ng as running (R35). sn with an empty track each side (11 fF) changed
nothing. The CI rows of the brown-outs, whose dips leave ng lower, hold at every corner; the band
is the next issue's (its row of R34 and R35).
