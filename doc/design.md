# GOSTRIM design: sizing data and choices

The first cut of the whole reference on transistors, sized from the gm/ID tables of its two unit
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
| startup | PU 32 series PMOS units (own wells) gate vref, MK one NMOS unit gate vref, MSP/MSC one NMOS unit each pulling pg, pc | 2.73 nA |
| out_filter | cap_mim_m3_1 25 um x 25 um, ~1.3 pF | - |
| total | | 41.9 nA (operating point; 42.0 nA from the trim bench's transient at code 31, signoff run, tt) |

Branch currents: operating point of the whole macro at tt, 27 C, 1.8 V, code 32, device current
probes (direct ngspice run of the schematic).

Headroom at ss, -20 C, 1.4 V (direct ngspice sweep of the whole macro at codes 0, 32, 63): mirror
devices' VSD >= 0.170 V, N2's VDS (n2d - nx) >= 0.143 V, NC2's VDS >= 0.166 V.

## 3. Trim range and step

iF(code) = I_load (N0 + code) / (ISQ S_u) = 5.79 .. 15.38 over codes 0..63 (trim/map.json, `make
map`). The TC rises with the code; its step per code ~ (n UTR / (TR VREF)) (sqrt(1 + iF) + 1) / 2 /
N_load. The tempsweep bench at tt gives a signed end-point TC of -247 ppm/C at code 0 and +186 ppm/C at
code 63, zero at code 30.0; the trim bench at tt gives a largest step of 10.1 ppm/C near the pick
(limit 25).

The zero-TC code's spread (`make spread`, benches/spread.py; seeds 1..30 of the kit's tt_mm
mismatch section, and tt ss ff sf fs at nominal, 1.8 V):

Run: `make spread` on 2026-12-24, with the junction areas of doc/notes.md, 11 (benches/spread.py;
35 ngspice runs, seeds 1..30 of tt_mm).

| case | zero-TC code | TC at code 0 (ppm/C) | TC at code 63 (ppm/C) |
|---|---|---|---|
| tt | 29.99 | -247 | 186 |
| ss | 30.43 | -243 | 180 |
| ff | 29.62 | -252 | 193 |
| sf | 29.78 | -258 | 196 |
| fs | 30.14 | -237 | 178 |

- N0 = 38; process corners: tt 29.99, ss 30.43, ff 29.62, sf 29.78, fs 30.14
- mismatch at tt, 30 samples, seeds 1..30: mean 30.11, sigma 0.90 codes (sigma of ln iF delivered: 1.3 %), min 27.57, max 31.87
- required window (worst corner + 3 sigma, widened 25 % about tt's 29.99): 26.1 .. 33.9; inside 0..63: yes; typical optimum in 16..47: yes

So the kit's corners and mismatch move the zero-TC code by about +/-2 codes only: the kit's corners
do not move KVT (doc/gmid.md), and with 128 um2 mirror devices and 2 + 16 pair units the delivered
iF moves 1.3 % (1 sigma). The window that the criterion needs, 26.1 .. 33.9, is an eighth of the range.
The range is kept at N0 = 38 on purpose: the dispersion of KVT between wafers is what the technique
trims ("Sub-1 V, 4 nA ...", section IV.A: the paper sized its range from measured dispersion plus a
safety margin, since the models do not carry it), and this kit's models do not carry it either. With
N0 = 38 the range spans iF x 2.66 (ln +/-0.49 about the typical optimum) and the step stays at
~6-10 ppm/C, under half the 25 ppm/C limit. A later cut with measured KVT dispersion can raise N0 for
finer steps.

## 4. What is not done in this cut

Layout, extraction, the sf/fs corners of every row, the Verilog-A model, the trim register and its
flow are later issues; their rows stand in signoff/pending.
