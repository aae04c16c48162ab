# GOSTRIM

GOSTRIM is a resistorless, MOS-only voltage reference hard macro on SKY130 for the always-on domain of a
wearable ECG patch. It is a constant-inversion-level (CIL) reference: a diode-connected load of series
nfet_01v8 units, biased at a fixed inversion coefficient by a self-cascoded CIL current source built
from the same unit, gives VREF near the threshold voltage with a temperature coefficient that is linear
in F(iF). A 6-bit binary group of bypass switches trims the load's unit count, and so iF and the TC,
in production. It runs from 1.4 to 1.95 V, -20 to 80 C, on ~42 nA. The technique is that of "Sub-1 V,
4 nA CMOS Voltage References with Digitally-Trimmable Temperature Coefficient" (sections II-IV).

This is the first cut: the whole reference on transistors (schematic), its benches, the production
trim procedure and the sign-off configuration. Layout, the Verilog-A model and the trim register
come next; what is not built yet is listed in `signoff/pending`.

## Block diagram

    vdd ──┬───────────────┬─────────────────────────┬────────────
          │               │                         │
    ┌─────┴──────┐ pg,pc ┌┴────────────────┐ pg,pc ┌─┴────────────┐
    │ startup    ├──────►│ cil_mirror      ├──────►│ out_branch   │
    │ inverter on│ pulls │ cascoded pfet   │       │ cascoded,    │
    │ vref       │ down  │ mirror, pc diode│       │ gain a = 2   │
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

Schematic, from the sign-off run `signoff run signoff/gostrim.toml` that `.ci/run` made on a fresh
clone (its `build/signoff/gostrim/spec/table.md`), 2026-12-24; corners tt (1.8 V, 27 C), ss_cold (1.4 V, -20 C),
ff_hot (1.95 V, 80 C); rows that sweep temperature or supply do so inside their bench.

| row | limit | result | where |
|---|---|---|---|
| TC at the procedure's code, -20 to 80 C, 1.8 V, worse of the codes picked with a +/-0.8 mV read error at 80 C | <= 60 ppm/C | 20.6 to 24.5 ppm/C | tt, ss_cold, ff_hot |
| coverage: TC at the procedure's code, 30 mismatch samples | <= 80 ppm/C | 19.6 to 25.3 ppm/C | tt |
| step near the optimum (signed end-point TC) | <= 25 ppm/C | 10.1 ppm/C | tt |
| line, 1.4 to 1.95 V | <= 5 mV | 0.25 to 0.30 mV | all three |
| start-up from a 100 us ramp, 5 pF on vref | <= 2 ms | 0.36 to 0.46 ms | all three, 1.4/1.95 V, -20/80 C |
| supply current | <= 160 nA (stretch 60) | 42.0 nA | tt |
| switch off-current at 80 C | < 1 % | 0.018 % | ff_hot (worst) |
| model agreement | <= 2 mV | not built yet | pending |
| stretch: TC at typical | <= 30 ppm/C | 20.6 ppm/C | tt |

The project's own rows from the second review hold in the same run: the trim bench applies the read
path's error, 0.8 mV, above the datasheet's 0.75 mV rule (read_budget), and the startup bench carries 5 pF on vref (startup_cext).

Benches that are not rows (`tests/bench_check.py` in `make test`, same day): the zero-TC code is
30.0 at tt, 28.6 at ss_cold and 31.1 at ff_hot (tempsweep); the broken CIL loop has one operating
point at every corner (ops); the released start-up leaves at most 2.8 pA in pg and pc at 80 C (leak).
The zero-TC code moves +/-2 codes over tt ss ff sf fs and 30 mismatch samples (`make spread`,
doc/design.md).

Typical characterisation (`make`, the trim and tempsweep benches at tt): the procedure picks code 31
(code 28 when the 80 C readings carry the read path's +0.8 mV instead of -0.8 mV; code 29 from
the mean of the two reading files, a separate run of trim/gostrim_trim.py outside CI);
VREF = 0.748 V (mean over -20..80 C); the zero-TC code is 30.0 and the signed TC runs from -247 ppm/C at
code 0 to +186 ppm/C at code 63. All on the schematic: the core is not drawn or extracted yet.

## Commands

    make          the typical characterisation: the emulated production test at tt (VREF, the picked
                  code, TC, step, line, current) and VREF against temperature at every code
    make test     all the tests: the trim procedure's unit tests, the freshness of generated files,
                  the benches that are not rows, then the whole sign-off run

Other targets: `make gmid` (unit tables, doc/gmid.md), `make map` (trim/map.json from a typical
simulation), `make spread` (Monte Carlo of the zero-TC code, doc/design.md).

The production trim procedure is also the tester's command:
`python3 trim/gostrim_trim.py READINGS.csv` reads `code,temp_c,vref_v` rows at two temperatures and
prints `code = N` and `tc_ppm = X`, or one `error: ...` line and a non-zero exit.

## Tools this project needs

ngspice, Python 3 with numpy and pytest (matplotlib for `make plots`), the SKY130 kit (sky130A under `$PDK_ROOT`), and `signoff`,
the machine's sign-off command: `signoff run signoff/gostrim.toml` judges every row of the
specification, whose limits are locked in `signoff/gostrim.limits.toml`. Only `SIGNOFF PASS` on the
last line of a run is signed off. Today the run ends in SIGNOFF OPEN: every row that fails is one
of `signoff/pending` (the model, logic and flow rows, not built yet), so this is not signed off.

## Where things are

`cells/` blocks · `benches/` decks and command benches (`trim_bench.py`, `gmid/`, `spread.py`) ·
`trim/` procedure, map and its generator · `signoff/` configuration, locked limits, `pending` ·
`tests/` unit tests, bench checks, `cases/`, `faults/` · `doc/` design, datasheet, notes, review
table, gm/ID tables · `.ci/run`.
