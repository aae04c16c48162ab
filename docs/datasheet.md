# GOSTRIM datasheet (first cut, schematic)

Resistorless MOS-only trimmable voltage reference, SKY130, for an always-on domain. Every figure is a
schematic simulation and names its run; the core array is not drawn or extracted yet. Figures over
mismatch, the sf/fs corners, noise and area come in later issues (signoff/pending).

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.4 to 1.95 V |
| vss | ground | |
| vref | output | the reference; high impedance (r_out ~ 1/gm of the load string, ~5 MOhm): gates only |
| byp0..byp5 | input | bypass switch gates, byp[k] = NOT code[k]; full-swing logic levels from vdd |

## Operating conditions and figures

| parameter | condition | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| supply | | 1.4 | 1.8 | 1.95 | V | |
| temperature | | -20 | | 80 | C | |
| VREF, trimmed | tt, 1.8 V, mean over -20..80 C, code 32 | | 0.750 | | V | trim bench, tt |
| VREF, untrimmed, codes 0 / 63 | tt, 1.8 V, 27 C | | 0.693 / 0.790 | | V | direct sweep of the schematic (docs/design.md) |
| TC before trim, codes 0 / 63 | tt, 1.8 V, signed end-point | | -251 / +181 | | ppm/C | tempsweep, tt |
| TC after trim | box method, -20..80 C, 1.8 V | | 18.5 (tt) | 18.5 | ppm/C | signoff run, tt ss_cold ff_hot |
| line | 1.4 to 1.95 V, trimmed code | | 0.27 | 0.31 | mV | signoff run |
| supply current | tt, 27 C, 1.8 V, trimmed code | | 41.9 | | nA | signoff run (trim bench transient) |
| start-up to 1 % | 100 us ramp, 5 pF external on vref | | 0.42 | 0.46 | ms | signoff run (startup bench) |

## Loading vref

- DC: gates only, at most 10 pA of leakage in total at 80 C.
- Capacitance: at most 5 pF external on vref (second review, case 2). The start-up time above is with
  that 5 pF; more capacitance slows the settling by ~8.5 C n UT (sqrt(1 + iF) + 1) / 2 / I_load,
  ~0.1 ms a 5 pF at ~13 nA.

## Reading VREF in test (trim)

The production tester reads VREF at a few codes at -20 and 80 C (trim/gostrim_trim.py). vref cannot
drive a pad or an instrument: 0.5 nA of pad leakage at 80 C reads ~5 mV low and moves the picked code
by about six steps (second review, case 1). The read path is a chip-level unity-gain buffer with a
gate input in the chip's analog test mux (not part of this macro), whose error, leakage into vref and
offset drift together, differs by at most 0.8 mV between -20 and 80 C: about one code step, within
the procedure's 10 ppm/C budget. The trim bench applies that whole 0.8 mV to every 80 C reading.

## Trim

Code 0..63 inserts N0 + code = 38..101 series units (bit k: 2^k units); the TC rises with the code.
The reset code is 32. Procedure: `python3 trim/gostrim_trim.py READINGS.csv` (rows
`code,temp_c,vref_v` at two temperatures, three or more codes) prints the code and its predicted TC,
or rejects the part with one `error:` line.
