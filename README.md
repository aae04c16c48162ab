# GOSTRIM

GOSTRIM is a resistorless, MOS-only voltage reference hard macro on SKY130 for the always-on domain of a
wearable ECG patch. It is a constant-inversion-level (CIL) reference: a diode-connected load of series
nfet_01v8 units, biased at a fixed inversion coefficient by a self-cascoded CIL current source built
from the same unit, gives VREF near the threshold voltage with a temperature coefficient that is linear
in F(iF). A 6-bit binary group of bypass switches trims the load's unit count, and so iF and the TC,
in production. It runs from 1.4 to 1.95 V, -20 to 80 C, on ~40 nA, and a pd pin turns it off to
about 50 pA with vref held at vss. The technique is that of "Sub-1 V,
4 nA CMOS Voltage References with Digitally-Trimmable Temperature Coefficient" (sections II-IV).

The core array (every NMOS unit of the CIL source and the trim load) is drawn as one common-centroid
unit array from a gdstk script, clean in Magic's and KLayout's DRC, matched by netgen, and every row
runs on its extracted netlist; the mirror, output branch, start-up, power-down clamps and filter stay
schematics with estimated wire loads. A Verilog-A model (model/gostrim.va, OpenVAF) is fitted at each corner from
block simulations and compared with the transistors. The trim register (rtl/gostrim_trim.sv) is
backed by a 12-bit word of the chip's OTP, {~code, code}: it loads the word after the power-on reset,
programs it once on the tester's key and then locks, and it drives pd from CTRL.pd. It has a
self-checking Icarus bench around a behavioural OTP model and a reset test, goes through the kit's
stock OpenROAD flow, and runs with the OTP model in ngspice through d_cosim in the start-up benches.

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
`cil_mirror`, `out_branch`, `startup`, `pdown`, `out_filter`, and the top `gostrim` (ports vdd vss
vref byp0..byp5 pd). `pdown` holds the power-down clamps (pg and pc to vdd, ng, ns and vref to vss)
and the pd inverter whose output pdn kicks the start-up at wake-up; the start-up lets go through a
latched PMOS copy at pg. `trim/map.json` is the one code -> byp -> group map.

## Results

The table gives each row of the specification and the project's own rows, from the CI run of commit
ec1ff4c (`.ci/run` on a fresh clone, 2026-12-25, its build/signoff/gostrim/spec/table.md), on the
extracted core with the schematic blocks unless it says otherwise. Corners are tt (27 C), ss_cold
(-20 C) and ff_hot (80 C); the trim rows run at 1.8 V. doc/datasheet.md has the rest.

| row | limit | reached | where |
|---|---|---|---|
| TC at the procedure's code, worst of eight read cases | <= 60 ppm/C | 23.6 to 26.2 ppm/C | tt, ss_cold, ff_hot |
| coverage: TC in 30 mismatch samples | <= 80 ppm/C | 22.5 to 29.6 ppm/C | tt |
| step near the optimum | <= 25 ppm/C | 10.8 ppm/C | tt |
| line, 1.4 to 1.95 V | <= 5 mV | 0.14 to 0.24 mV | all three |
| start-up, 100 us ramp, 5 pF on vref | <= 2 ms | 0.84 to 1.40 ms | all three, 1.4/1.95 V, -20/80 C |
| supply current | <= 160 nA (stretch 60) | 39.2 nA | tt |
| switch off-current at 80 C, with the vref clamp | < 1 % | 0.023 % | ff_hot (worst) |
| model agreement, 64 codes, -20 to 80 C | <= 2 mV | 0.67 mV (model against transistors) | tt |
| trim register bench, failures | 0 | 0 of 10846 checks | Icarus, with the OTP model |
| reset test, unknown outputs | 0 | 0 of 124 samples, OTP data X outside otp_ack | Icarus |
| flow: routing violations | 0 | 0 | stock OpenROAD flow, sky130hd |
| flow: worst slack, 5 % derate, 50 MHz | >= 0 ns | 0.369 ns slow, 0.257 ns fast | ss_100C_1v40, ff_n40C_1v95, routed |
| stretch: TC at typical | <= 30 ppm/C | 25.7 ppm/C | tt |
| start-up, bare vref and 30 mismatch samples (own rows) | <= 2 ms | 0.66 to 1.34 ms; 0.91 to 1.14 ms | as above; tt, 1.4 V, -20 C |
| start-up overshoot, 1 fF and 5 pF, and 30 samples (own rows) | <= 10 % | 0 % | as above |
| supply current in power-down, macro alone (own row) | <= 1 nA | 0.037 to 0.071 nA | all three, -20/80 C |
| vref in power-down (own rows) | <= 50 mV | 0.019 mV; 1.16 mV during a rail step (1 fF) | all three, 1 fF and 5 pF (9b48fdf) |
| wake-up, pd falling to 1 % (own row) | <= 1 ms | 0.10 to 1.07 ms: **unmet** at tt, 1.4 V, -20 C, 1 fF (pending) | all three, 1.4/1.95 V, -20/80 C, 1 fF and 5 pF |
| wake-up in 30 mismatch samples (own row) | <= 1 ms | 0.57 to 1.01 ms: **unmet** in one sample (pending) | tt, 1.4 V, -20 C, 1 fF and 5 pF |
| wake-up at the weakest kick (own row, the fault's aim) | <= 1 ms | 0.58 ms | ss_cold, 1.4 V, -20 C, 1 fF |
| wake-up overshoot, and in 30 samples (own rows) | <= 10 % | 0 to 9.0 %; at most 0.014 % | as the wake-up rows |
| 10 us pd pulse while running, back to 1 % and overshoot (own rows) | <= 1 ms, <= 10 % | 0.32 to 0.57 ms, 0.2 to 6.4 % | all three, 1 fF and 5 pF |
| rail step 1.95 to 1.4 V in power-down: current (own row) | <= 1 nA | 0.054 to 0.071 nA | all three |
| pd released during the ramp, settling and overshoot (own rows) | <= 2 ms, <= 10 % | 0.75 to 1.13 ms, 0 % | all three, 1 fF and 5 pF |
| power-down clamps' leakage into the loop at 80 C (own row) | <= 8 pA | 1.0 to 2.6 pA | all three |
| reset code on the byp nets after start-up, blank OTP (own row) | 32 | 32 in every run | all three |
| OTP programmed with code 20: code loaded, VREF against a static drive, settling (own rows) | 20, <= 0.1 mV, <= 2 ms | 20, 0 mV, 0.81 to 1.35 ms | all three, 1.4/1.95 V, -20/80 C |
| OTP that never answers: code and settling (own rows) | 32, <= 2 ms | 32, 1.07 ms | tt, 1.4 V, -20 C |
| wake-up through CTRL.pd written over the bus, and the current while set (own rows) | <= 1 ms, <= 1 nA | 0.34 to 0.75 ms, 0.040 to 0.071 nA | all three |
| supply current at every corner (own row) | <= 160 nA | 31.1 to 47.8 nA | all three, -20/80 C |
| VREF/VDD at 1 kHz (own row) | <= -40 dB | -44.7 to -46.1 dB | all three, 1 fF and 5 pF |
| rail step 1.95 to 1.4 V in 1 us (own row) | <= 5 mV | 2.3 to 3.3 mV | all three |
| loop return ratio (own row) | <= 0.8 | 0.633 to 0.656 | all three, -20/27/80 C |
| noise from 0.1 to 25 Hz, .noise estimate (own row) | <= 83 uV rms | 77.4 to 81.1 uV rms | all three |
| law's own fit residual (own rows) | <= 4.0 uV/K | 1.72 to 2.03 uV/K | all three, 30 samples |

signoff prints the macro's rows as "met on the schematic": it says so for every row whose bench
holds any block without a layout, and the mirror, output branch, start-up, power-down clamps and
filter stay schematics. Only the core array is drawn, and its extracted netlist is what the rows
simulate. The core array's own configuration, `signoff run signoff/core_array.toml`, ends in SIGNOFF
PASS: DRC clean in Magic and KLayout, LVS matched (270 devices), 6251.9 um2, its row met on the
extracted layout, and the planted wrong-tap fault caught by LVS. The eight planted faults of
signoff/gostrim.toml are all caught: the start-up left out (spec:startup), a fifth string in
out_branch (spec:model), the register's byp in reversed bit order, a hand-typed reset code, the OTP
word's complement check removed and a TRIM write honoured while locked (spec:logic_failures), the
same reset code seen by the start-up run (spec:startup_reset_code), and the wake-up kick returned
to vdd (spec:wake_kick).

The last CI run, `.ci/run` on a fresh clone of commit 9b48fdf beside the shared folder with an
empty HOME (2026-12-25), took 1598 s (27 minutes) and exited 0: pytest 108 passed; core_array
ended in SIGNOFF PASS; gostrim in SIGNOFF OPEN, 53 of 55 spec items met, the two open ones the
wake-up rows of signoff/pending, and 8 of 8 planted faults caught. Its figures equal those of the
CI run of ec1ff4c (1684 s, the same verdicts), which the table quotes, but for the power-down rows
that 9b48fdf also runs at 1 fF; the later commits change documents only. The CI runs of commits d99dc08 (1980 s, exit 2: the same wake-up rows and two
microvolt figures that signoff took for a missing unit prefix, since declared as printed) and
faa60f0 (2008 s, exit 0, SIGNOFF OPEN) were over the 30 minutes that CI may take; the model bench
now runs its sweep in parallel sessions and the longest runs' rows come first.

signoff/pending holds the two wake-up rows, unmet at 1.4 V by up to 0.07 ms with three recorded
attempts (doc/notes.md, 18); the start-up from 10 ms and 100 ms supply ramps, which fails at every
corner since the start-up's release is latched (a record outside CI, doc/notes.md, 19; the supply
must rise within about 100 us, or pd be held high until it is up); and the chip-level read buffer,
which is not part of this macro.

## Commands

    make          the typical characterisation: the emulated production test at tt (VREF, the picked
                  code, TC, step, line, current) and VREF against temperature at every code
    make test     all the tests: the trim procedure's unit tests, the freshness of generated files,
                  then the whole sign-off run of both configurations (core_array, then gostrim)

Other targets: `make layout` (build/gds/core_array.gds from layout/core_array.py), `make layout-png`
(doc/core_array.png), `make model` (build/model/gostrim.osdi), `make cosim` (the register for
d_cosim), `make logic` (the register's Icarus benches), `make flow` (the register through the stock
OpenROAD flow), `make gmid` (unit tables; `make gmid-doc` renews doc/gmid.md), `make map`
(trim/map.json and its generated files). Records, not run in CI and kept in doc/design.md and
doc/datasheet.md: `make model-params` (the model's parameters at the three corners, written to
model/gostrim_params.spice and model/gostrim_params_tt.svh), `make model-spread` and `make yield`
(1000 parts through the procedure on the model), `make spread` (Monte Carlo of the zero-TC code),
`make crossings`, `make crossings-trim` and `make crossings-pd` (the benches at the crossings of the
corners), `make ramps` (start-up from 10 ms and 100 ms supply ramps, benches/records.toml) and
`make plots RUN=FOLDER` (the datasheet's curves from a sign-off run's folder).

The production trim procedure is also the tester's command:
`python3 trim/gostrim_trim.py READINGS.csv` reads `code,temp_c,vref_v` rows at two temperatures and
prints `code = N` and `tc_ppm = X`, or one `error: ...` line and a non-zero exit. With `--program`
it then prints the bus sequence that programs the picked code into the OTP, one operation a line
(`write A 0xDD`, `expect A 0xDD`, `poll A bit B clear max K`; doc/datasheet.md, section 2).

## Tools this project needs

ngspice (with d_cosim and Icarus's libvvp), OpenVAF, Icarus Verilog, Yosys and OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with numpy, pytest and gdstk (matplotlib for `make
plots`, KLayout's Python module in `$PYTHON_EXE` for `make layout-png`), the SKY130 kit (sky130A under
`$PDK_ROOT`), Magic, netgen and KLayout (which signoff drives), GNU time (the stock flow's steps), and
`signoff`, the machine's sign-off command. `signoff run signoff/core_array.toml` judges the drawn
array (DRC, LVS, extraction, its row, its fault) and `signoff run signoff/gostrim.toml` every row of
the specification, whose limits are locked in `signoff/gostrim.limits.toml` and
`signoff/core_array.limits.toml`. Only `SIGNOFF PASS` on the last line of a run is signed off.

## Where things are

`cells/` blocks · `layout/` the array's gdstk script, its picture and make fragment · `benches/`
decks and command benches (`trim_bench.py`, `leak_bench.py`, `model_bench.py`, `noise.sp`,
`pdown.sp`, `ramp.sp`, `cosim/`, `gmid/`, `spread.py`, `crossings.toml`, `records.toml`) · `model/` Verilog-A model, its Python twin,
fitted parameters and yield record · `rtl/` trim register · `tb/` its Icarus benches · `flow/` the
stock OpenROAD flow script · `trim/` procedure, map and its generator · `signoff/` configurations,
locked limits, `pending` · `tests/` unit tests, `cases/`, `faults/` · `doc/` datasheet, design,
notes, review table (design_review.rst), gm/ID tables · `.ci/run`.
