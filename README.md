# GOSTRIM

GOSTRIM is a resistorless, MOS-only voltage reference hard macro on SKY130 for the always-on domain of a
wearable ECG patch. It is a constant-inversion-level (CIL) reference: a diode-connected load of series
nfet_01v8 units, biased at a fixed inversion coefficient by a self-cascoded CIL current source built
from the same unit, gives VREF near the threshold voltage with a temperature coefficient that is linear
in F(iF). A 6-bit binary group of bypass switches trims the load's unit count, and so iF and the TC,
in production. It runs from 1.4 to 1.95 V, -20 to 80 C, on ~40 nA, and a pd pin turns it off to
about 50 pA with vref held at vss. The technique is that of "Sub-1 V,
4 nA CMOS Voltage References with Digitally-Trimmable Temperature Coefficient" (sections II-IV).

All six leaves are drawn, each by a short gdstk script (layout/LEAF.py on layout/units.py): the core
array (every NMOS unit of the CIL source and the trim load) as one common-centroid unit array, the
cascoded mirror with its pg MIM, the output branch, the filter MIM, the power-down clamps and the
start-up. Each is clean in Magic's and the kit's KLayout DRC, matched by netgen and judged alone
with one row of its own (signoff/LEAF.toml); its implants enclose every diffusion and tap by
0.125 um (kit rules nsd.5a and psd.5a, which neither deck that signoff runs reports; own check,
tests/test_layout.py), and every row of the macro runs on their extracted netlists;
the wires between the leaves are estimates until the macro is assembled. A Verilog-A model (model/gostrim.va, OpenVAF) is fitted at each corner from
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
and the pd inverter. The start-up senses the loop's present state with no latch and no kick: a
copy at pg sourced from out_branch's mirror drain against a copy of N1 behind a cascode at ns, and
a detector of the dead loop; while the loop is low it sinks a floor current out of pg and pc, cut
in current as the mirror conducts (a copy at pg) and as ns nears its operating point. The mirror
block holds the sink cascode of the cascode bias (four NMOS units at ns), so a charged ng after a
brown-out no longer pulls the cascode bias down. `trim/map.json` is the one code -> byp -> group
map.

## Results

The table gives each row of the specification and the project's own rows, from the CI run of commit
255ab3e (`.ci/run` on a fresh clone, 2026-12-26, its build/signoff/gostrim/spec/table.md). Every
row ran on the extracted layout of all six leaves and of the kit's inverter that drives byp and pd
in the benches (signoff prints each as "met", not "met on the schematic"); the wires between the
leaves are the estimates of cells/gostrim.spice. Corners are tt (27 C), ss_cold (-20 C) and ff_hot
(80 C); the trim rows run at 1.8 V. doc/datasheet.md has the rest.

| row | limit | reached, extracted | where |
|---|---|---|---|
| TC at the procedure's code, worst of eight read cases | <= 60 ppm/C | 25.2 to 28.5 ppm/C | tt, ss_cold, ff_hot |
| coverage: TC in 30 mismatch samples | <= 80 ppm/C | 20.7 to 27.8 ppm/C | tt |
| step near the optimum | <= 25 ppm/C | 10.8 ppm/C | tt |
| line, 1.4 to 1.95 V | <= 5 mV | 0.23 to 0.27 mV | all three |
| start-up, 100 us ramp, 5 pF on vref | <= 2 ms | 0.47 to 1.09 ms | all three, 1.4/1.95 V, -20/80 C |
| supply current | <= 160 nA (stretch 60) | 38.8 nA | tt |
| switch off-current at 80 C, with the vref clamp | < 1 % | 0.023 % | ff_hot (worst) |
| model agreement, 64 codes, -20 to 80 C | <= 2 mV | 1.33 mV (model against transistors) | tt |
| trim register bench, failures; reset test, unknowns | 0; 0 | 0; 0 | Icarus, with the OTP model |
| flow: routing violations; worst slack, 5 % derate, 50 MHz | 0; >= 0 ns | 0; 0.369 ns slow, 0.257 ns fast | stock OpenROAD flow, sky130hd |
| stretch: TC at typical | <= 30 ppm/C | 26.9 ppm/C | tt |
| start-up, bare vref and 30 mismatch samples (own rows) | <= 2 ms | 0.28 to 1.00 ms; 0.35 to 0.87 ms | as above; tt, 1.4 V, -20 C |
| start-up overshoot: 5 pF, 1 fF, 30 samples (own rows) | <= 10 % | 0.94 %; 6.0 %; 1.2 % | as above |
| start from the zero state, and its overshoot (own rows) | <= 2 ms, <= 10 % | 0.20 to 0.94 ms, 6.5 % | all three, 1.4/1.95 V, -20/80 C, 1 fF |
| brown-out to 0.6 V for 1 ms, pd low, and its overshoot (own rows) | <= 2 ms, <= 10 % | 0.28 to 1.09 ms; overshoot up to 3.6 %, but **unmet** at -20 C, 1.95 V: 11.5 to 12.3 % (pending) | as zero-state |
| brown-out to 0 V for 1 ms, pd low, and its overshoot (own rows) | <= 2 ms, <= 10 % | 0.18 to 0.81 ms; overshoot up to 3.4 %, but **unmet** at -20 C, 1.95 V: 11.6 to 12.0 % (pending) | as zero-state |
| 10 ms ramp, after its end, and its overshoot (own rows) | <= 2 ms, <= 10 % | 0 ms (settled by the ramp's end), 0.063 % | as zero-state |
| 100 ms ramp, after its end, and its overshoot (own rows) | <= 2 ms, <= 10 % | 0 ms, 0.006 % | as zero-state |
| brown-out at ff_hot, 1.95 V, 80 C (own row, the latch fault's aim) | <= 2 ms | 0.53 ms | ff_hot |
| operating points besides the zero state, loop cut at ng and at ns (own rows) | 1 | 1 and 1 | all three |
| start-up's steady share and its residual into pg and pc at 80 C (own rows) | <= 5 %, <= 8 pA | 0.25 to 0.44 %, 0.70 to 1.66 pA | all three |
| supply current in power-down, macro alone (own row) | <= 1 nA | up to 0.103 nA | all three, -20/80 C |
| vref in power-down (own rows) | <= 50 mV | 0.021 mV; 1.28 mV during a rail step | all three, 1 fF and 5 pF |
| wake-up, pd falling to 1 % (own row) | <= 1 ms | 0.21 to 1.04 ms: **unmet** at ss_cold, 1.4 V, 80 C, 5 pF (pending; every other run at most 1.00 ms) | all three, 1.4/1.95 V, -20/80 C, 1 fF and 5 pF |
| wake-up in 30 mismatch samples, and overshoot (own rows) | <= 1 ms, <= 10 % | 0.25 to 0.76 ms; up to 7.0 % and 1.7 % | tt, 1.4 V, -20 C; as wake-up |
| 10 us pd pulse while running, back to 1 % and overshoot (own rows) | <= 1 ms, <= 10 % | 0.19 to 0.72 ms, up to 3.6 % | all three, 1 fF and 5 pF |
| pd released during the ramp, settling and overshoot (own rows) | <= 2 ms, <= 10 % | 0.29 to 0.89 ms, up to 1.9 % | all three, 1 fF and 5 pF |
| power-down clamps' leakage into the loop at 80 C (own row) | <= 8 pA | 1.0 to 2.6 pA | all three |
| reset code after start-up, blank OTP; OTP with code 20: code, VREF, settling (own rows) | 32; 20, <= 0.1 mV, <= 2 ms | 32; 20, 0 mV, 0.45 to 1.06 ms | all three |
| OTP that never answers: code and settling (own rows) | 32, <= 2 ms | 32, 0.82 ms | tt, 1.4 V, -20 C |
| wake-up through CTRL.pd over the bus (own row) | <= 1 ms | 0.21 to 0.77 ms | all three |
| supply current at every corner (own row) | <= 160 nA | 31.1 to 47.3 nA | all three, -20/80 C |
| VREF/VDD at 1 kHz; rail step 1.95 to 1.4 V in 1 us (own rows) | <= -40 dB; <= 5 mV | -42.6 to -41.4 dB; 3.2 to 4.5 mV | all three, 1 fF and 5 pF |
| loop return ratio (own row) | <= 0.8 | up to 0.66 | all three, -20/27/80 C |
| noise from 0.1 to 25 Hz, .noise estimate (own row) | <= 83 uV rms | 78.0 to 81.5 uV rms | all three |
| law's own fit residual (own rows) | <= 4.0 uV/K | up to 2.11 uV/K | all three, 30 samples |

Each drawn leaf is judged alone in its own configuration, with its corners locked; in the same CI
run each ended in SIGNOFF PASS, with DRC clean in Magic and KLayout, LVS matched and its row on its
extracted layout:

| leaf | area (signoff) | its row | limit | reached, extracted |
|---|---|---|---|---|
| core_array | 6251.9 um2 | VREF of the load string, codes 0 and 63; the wrong-tap fault caught by LVS | 0.55 to 0.95 V | 0.647 to 0.827 V |
| cil_mirror | 5347.7 um2 | N1's and N3's branch over the diode's, 30 samples at each corner; the wrong-cascode fault caught by LVS | 0.90 to 1.10 | 0.961 to 1.028 |
| out_branch | 1278.4 um2 | gain against the mirror's diode, corners; 30 samples at tt | 1.94 to 2.06 | 1.9995 to 2.0005; 1.974 to 2.040 |
| out_filter | 664.4 um2 | capacitance at vref | 1 to 2 pF | 1.18 to 1.48 pF |
| pdown | 506.0 um2 | slowest clamp's pull time after pd rises, macro's loads | <= 50 us | 1.10 to 4.48 us |
| startup | 3777.3 um2 | sense threshold over the operating point's current | 0.1 to 0.6 | 0.22 to 0.49 |

The leaves' own benches hold that leaf alone from its extraction; cil_mirror's schematic stands in
out_branch's bench as the diode, and the other leaves' schematics in the start-up's (doc/notes.md
30 and the configurations' comments). Drawn, the leaves cost supply rejection: VREF/VDD at 1 kHz was
-45.2 dB at worst with the schematic leaves and is -41.4 dB now, after the layouts were arranged for
it (doc/notes.md 30); the wires between the leaves, still estimated, are the assembly's to keep off
pg.

The last CI run, `.ci/run` on a fresh clone of commit 3bbf644 beside the shared folder with no HOME
(2026-12-27, an 8-core AMD EPYC machine), exited 0: pytest 115 passed (among them
tests/test_layout.py's implant enclosure on the six leaves); core_array, cil_mirror, out_branch,
out_filter, pdown and startup SIGNOFF PASS; gostrim SIGNOFF OPEN, 63 of 66 spec items met (3605 s),
the three open ones all on signoff/pending, and 8 of 8 planted faults caught (623 s), among them the
two in the layout scripts of out_branch and startup. Every figure of the table above is also this
run's: the four leaves whose GDS changed since 255ab3e (the n+ implant at the n+ bars' ends) extract
to byte-identical netlists. The TC sweep at ss_cold took 32 minutes there, over signoff's default
time-out of 30, so that bench's time-out is 60 minutes (signoff/gostrim.toml; 14 minutes alone). The
run took 4505 s of wall time on 8 cores (75 minutes) and 31845 s of CPU time (530 minutes), over both
bounds of review R29 (30 and 180 minutes), where the same work took 1427 s and 9477 s in the CI run
of fc80839 on an earlier machine and 3915 s and 26975 s in that of 5bfa9a7 (doc/notes.md 28;
signoff/pending, ci_cpu_time). The commits after 3bbf644 change documents and signoff/pending's
text.

signoff/pending holds: VREF's overshoot after the brown-outs at -20 C, 1.95 V, 11.5 to 12.3 %
against 10 % at every corner, and the wake-up at ss_cold, 80 C, 1.4 V, 5 pF, 1.04 ms against 1 ms,
each with three recorded attempts (doc/notes.md, 29); CI's CPU time (R29); the chip-level read
buffer, which is not part of this macro; and the assembled macro (gostrim_macro), which comes with
the next issue. PS's tap on out_branch's mirror drain (review R31) is unchanged. With the start-up
drawn, the record of R35's stranded band (`make strand`) returns in 5 of 12 runs, against 11 of 12
with its schematic: the sense node's extracted capacitance reaches the band more often
(doc/design.md, section 17); the band is the next issue's.

## Commands

    make          the typical characterisation: the emulated production test at tt (VREF, the picked
                  code, TC, step, line, current) and VREF against temperature at every code
    make test     all the tests: the trim procedure's unit tests, the freshness of generated files,
                  then the whole sign-off run: each drawn leaf alone (core_array, cil_mirror,
                  out_branch, out_filter, pdown, startup), then gostrim

Other targets: `make layout` (build/gds/LEAF.gds from layout/LEAF.py, the six leaves), `make
layout-png` (doc/core_array.png and doc/leaves.png), `make model` (build/model/gostrim.osdi), `make cosim` (the register for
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

`make dc-probe` runs the start-up's DC gate (review R37: 270 operating points, op after op as the
trim bench solves them; doc/design.md, section 5), `make strand` the brown-out's stranded band of
review R35 (section 17). `make supply-events` runs the supply events kept out of CI (the 1 s ramp, the dwell at 0.9 V, the 5 pF
ramps, the 10 ms ramp in 10 mismatch samples, the zero-state start at the crossings) and `make
threshold` the start-up's threshold sweep; doc/design.md, sections 5 and 17, records what they
printed and what did not finish.

## Tools this project needs

ngspice (with d_cosim and Icarus's libvvp), OpenVAF, Icarus Verilog, Yosys and OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with numpy, pytest, gdstk and KLayout's module
(klayout; matplotlib for `make plots`, KLayout's module in `$PYTHON_EXE` for `make layout-png`), the SKY130 kit (sky130A under
`$PDK_ROOT`), Magic, netgen and KLayout (which signoff drives), GNU time (the stock flow's steps), and
`signoff`, the machine's sign-off command. `signoff run signoff/LEAF.toml` judges a drawn leaf (DRC,
LVS, extraction, its row, its fault where it has one) and `signoff run signoff/gostrim.toml` every row
of the specification on the leaves' extractions; the limits and corners are locked in
`signoff/gostrim.limits.toml` and `signoff/LEAF.limits.toml`. Only `SIGNOFF PASS` on the last line
of a run is signed off.

## Where things are

`cells/` blocks · `layout/` the leaves' gdstk scripts (`units.py` shared), the picture script and
make fragment · `benches/`
decks and command benches (`trim_bench.py`, `leak_bench.py`, `model_bench.py`, `noise.sp`,
`pdown.sp`, `ramp.sp`, `cosim/`, `gmid/`, `spread.py`, `crossings.toml`, `records.toml`) · `model/` Verilog-A model, its Python twin,
fitted parameters and yield record · `rtl/` trim register · `tb/` its Icarus benches · `flow/` the
stock OpenROAD flow script · `trim/` procedure, map and its generator · `signoff/` configurations,
locked limits, `pending` · `tests/` unit tests, `cases/`, `faults/` · `doc/` datasheet, design,
notes, review table (design_review.rst), gm/ID tables · `.ci/run`.
