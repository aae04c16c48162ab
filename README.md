# GOSTRIM

GOSTRIM is a resistorless, MOS-only voltage reference hard macro on SKY130 for the always-on domain of a
wearable ECG patch. It is a constant-inversion-level (CIL) reference: a diode-connected load of series
nfet_01v8 units, biased at a fixed inversion coefficient by a self-cascoded CIL current source built
from the same unit, gives VREF near the threshold voltage with a temperature coefficient that is linear
in F(iF). A 6-bit binary group of bypass switches trims the load's unit count, and so iF and the TC,
in production. It runs from 1.4 to 1.95 V, -20 to 80 C, on ~42 nA. The technique is that of "Sub-1 V,
4 nA CMOS Voltage References with Digitally-Trimmable Temperature Coefficient" (sections II-IV).

The core array (every NMOS unit of the CIL source and the trim load) is drawn as one common-centroid
unit array from a gdstk script, clean in Magic's and KLayout's DRC, matched by netgen, and every row
runs on its extracted netlist; the mirror, output branch, start-up and filter stay schematics with
estimated wire loads. The Verilog-A model, the trim register and its flow come next; what is not
built yet is listed in `signoff/pending`.

## Block diagram

    vdd ──┬───────────────┬─────────────────────────┬────────────
          │               │                         │
    ┌─────┴──────┐ pg,pc ┌┴────────────────┐ pg,pc ┌─┴────────────┐
    │ startup    ├──────►│ cil_mirror      ├──────►│ out_branch   │
    │ copies of  │ pulls │ cascoded pfet   │       │ cascoded,    │
    │ the loop   │ down  │ mirror, MIM pg  │       │ gain a = 2   │
    └─────┬──────┘       └┬───┬───┬───┬────┘       └──────┬───────┘
          │ vref       ng │ d2│ ns│ db│(=pc)              │ vref
    ┌─────┴───────────────┴───┴───┴───┴───────────────────┴──────┐
    │ core_array: N1/N2 pair + NMOS cascodes (gate ns), N3/N4     │◄── byp[5:0]
    │ self-cascode, pc sink, load string N0 = 38 + groups 1..32   │    (byp = NOT code)
    │ with six bypass switches, dummies                           │
    └─────┬────────────────────────────────────────────┬─────────┘
          │                                     ┌──────┴──────┐
          │                                     │ out_filter  │ ──► vref
          │                                     │ MIM 1.3 pF  │
    vss ──┴─────────────────────────────────────┴─────────────┴──

One block a file in `cells/` (hand-written SPICE, the reason for every size beside it): `core_array`,
`cil_mirror`, `out_branch`, `startup`, `out_filter`, and the top `gostrim` (ports vdd vss vref
byp0..byp5). `trim/map.json` is the one code -> byp -> group map.

## Results

The table gives each row of the specification and the project's main own rows, from the CI run
(`.ci/run` on a fresh clone, 2026-12-24, its build/signoff/gostrim/spec/table.md) on the extracted
core, beside the same trim bench on the schematic core (`signoff sim signoff/gostrim.toml trim
--corner C --samples 0 --schematic`, same day). Corners are tt (1.8 V, 27 C), ss_cold (1.4 V, -20 C)
and ff_hot (1.95 V, 80 C).

| row | limit | extracted core | schematic core | where |
|---|---|---|---|---|
| TC at the procedure's code, worse pick under +/-0.8 mV read error | <= 60 ppm/C | 22.0 to 25.7 ppm/C | 22.0 to 25.7 ppm/C | tt, ss_cold, ff_hot |
| coverage: TC in 30 mismatch samples | <= 80 ppm/C | 20.2 to 26.7 ppm/C | | tt |
| step near the optimum | <= 25 ppm/C | 10.8 ppm/C | 10.8 ppm/C | tt |
| line, 1.4 to 1.95 V | <= 5 mV | 0.17 to 0.28 mV | 0.17 to 0.28 mV | all three |
| start-up, 100 us ramp, 5 pF on vref | <= 2 ms | 0.64 to 0.80 ms | | all three, 1.4/1.95 V, -20/80 C |
| start-up, bare vref (own row) | <= 2 ms | 0.59 to 0.75 ms | | as above, 1 fF |
| start-up, 30 mismatch samples (own row) | <= 2 ms | 0.61 to 0.83 ms | | tt, 1.4 V, -20 C, 1 fF and 5 pF |
| supply current | <= 160 nA (stretch 60) | 40.1 nA | 40.1 nA | tt |
| supply current at every corner (own row) | <= 160 nA | 32.1 to 49.1 nA | | all three, -20/80 C, codes 0/63 |
| switch off-current at 80 C | < 1 % | 0.018 % | | ff_hot (worst) |
| VREF/VDD at 1 kHz (own row) | <= -40 dB | -45.1 to -46.6 dB | | all three, 1 fF and 5 pF |
| rail step 1.95 to 1.4 V in 1 us (own row) | <= 5 mV | 2.2 to 3.5 mV | | all three, 1 fF and 5 pF |
| loop return ratio (own row) | <= 0.8 | 0.632 to 0.655 | | all three, -20/27/80 C |
| zero-TC code (own row) | 8 to 55 | 28.2 to 30.9 | | all three |
| model agreement | <= 2 mV | not built yet | | pending |
| stretch: TC at typical | <= 30 ppm/C | 25.7 ppm/C | 25.7 ppm/C | tt |

signoff prints these rows as "met on the schematic": it says so for every row whose bench holds any
block without a layout, and the mirror, output branch, start-up and filter stay schematics by the
specification. Only the core array is drawn, and its extracted netlist is what the rows simulate.
The core array's own configuration, `signoff run signoff/core_array.toml`, ends in SIGNOFF PASS:
DRC clean in Magic and KLayout, LVS matched (270 devices), 6251.9 um2, its row (VREF of the load
string at the map's current, 0.647 to 0.827 V at codes 0 and 63) met on the extracted layout, and
the planted wrong-tap fault caught by LVS.

The datasheet (doc/datasheet.md) has the rest: supply rejection before and after the repair, the
supply current at every corner, and the start-up at 0 and 5 pF. The crossings of the corners and the
equality of the trim bench with and without the kit's hsa mode are in doc/design.md.

## Commands

    make          the typical characterisation: the emulated production test at tt (VREF, the picked
                  code, TC, step, line, current) and VREF against temperature at every code
    make test     all the tests: the trim procedure's unit tests, the freshness of generated files,
                  then the whole sign-off run of both configurations (core_array, then gostrim)

Other targets: `make layout` (build/gds/core_array.gds from layout/core_array.py), `make layout-png`
(doc/core_array.png), `make gmid` (unit tables, build/gmid/gmid.md; `make gmid-doc` renews
doc/gmid.md), `make map` (trim/map.json from a typical simulation), `make spread` (Monte Carlo of the
zero-TC code), `make crossings` (each block's benches at the crossings of the corners) and `make hsa`
(the trim bench with and without the kit's compatibility mode); the last three are records in
doc/design.md, not run in CI.

The production trim procedure is also the tester's command:
`python3 trim/gostrim_trim.py READINGS.csv` reads `code,temp_c,vref_v` rows at two temperatures and
prints `code = N` and `tc_ppm = X`, or one `error: ...` line and a non-zero exit.

## Tools this project needs

ngspice, Python 3 with numpy, pytest and gdstk (matplotlib for `make plots`, KLayout's Python module
in `$PYTHON_EXE` for `make layout-png`), the SKY130 kit (sky130A under `$PDK_ROOT`), Magic, netgen and
KLayout (which signoff drives), and `signoff`, the machine's sign-off command. `signoff run
signoff/core_array.toml` judges the drawn array (DRC, LVS, extraction, its row, its fault) and
`signoff run signoff/gostrim.toml` every row of the specification, whose limits are locked in
`signoff/gostrim.limits.toml` and `signoff/core_array.limits.toml`. Only `SIGNOFF PASS` on the last
line of a run is signed off. Today core_array ends in SIGNOFF PASS and gostrim in SIGNOFF OPEN: every
row that fails is one of `signoff/pending` (the model, logic and flow rows, not built yet), so the
macro is not signed off.

## Where things are

`cells/` blocks · `layout/` the array's gdstk script, its picture and make fragment · `benches/`
decks and command benches (`trim_bench.py`, `leak_bench.py`, `gmid/`, `spread.py`,
`crossings.toml`) · `trim/` procedure, map and its generator · `signoff/` configurations, locked
limits, `pending` · `tests/` unit tests, `cases/`, `faults/` · `doc/` datasheet, design, notes,
review table (design_review.rst), gm/ID tables · `.ci/run`.
