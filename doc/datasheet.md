# GOSTRIM datasheet

Resistorless MOS-only trimmable voltage reference, SKY130, for an always-on domain, with its 6-bit
trim register. Every leaf is drawn and the benches simulate their extracted netlists, with the wires
between the leaves estimated until the macro is assembled (section 14). Every figure names its run
and says whether it comes from the extracted leaves, the extracted core with schematic blocks (the
runs before the leaves were drawn), the schematic, the model or the layout. Sections 3 and 14 quote
the CI run of commit 255ab3e (`.ci/run` on a fresh clone, 2026-12-26, `signoff run` of the six leaf
configurations and of signoff/gostrim.toml), the first with every leaf drawn; the README's table
gives every row's figure from that run. The GDS drawn now differ from 255ab3e's only in the n+
implant at the ends of the n+ bars of cil_mirror, out_branch, pdown and startup (0.125 um longer,
nsd.5a), and Magic's extraction of each of those four (`signoff extract`) is byte-identical to that
of 255ab3e's GDS. Sections 8 and 9 quote the CI run of commit c9840a3
(2026-12-26), the same start-up with schematic blocks; the run of 255ab3e moved those rows' extremes
by up to 0.1 ms and 0.7 % of overshoot (the README's table against the run of c9840a3's). "CI run" elsewhere is `.ci/run` on a fresh clone of commit
d99dc08, 2026-12-25, the first commit with the power-down pin; the CI run of commit ec1ff4c, with the
OTP-backed register, gave the same figures but for the start-up's, which the register's clock burst
moved by up to 0.04 ms, and the register's own, and those are named where they appear. The other
sections quote the runs they name, with earlier start-ups.

## 1. Pins

The macro has ten pins, in the order of its subcircuit and of both models. The trim register is a
separate digital block (section 2) whose byp outputs drive the macro's byp pins.

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.4 to 1.95 V |
| vss | ground | |
| vref | output | the reference; high impedance (about 5 MOhm, the load string's 1/gm), gates only; held at vss in power-down |
| byp0..byp5 | input | bypass switch gates, byp[k] = NOT code[k]; full-swing logic levels from vdd |
| pd | input | power-down, active high, a full-swing logic level from vdd; its falling edge wakes the macro (section 9) |

## 2. Trim register with an OTP word

rtl/gostrim_trim.sv holds the trim code and CTRL.pd on a register bus clocked at up to 50 MHz and
backs the code with a 12-bit word of the chip's OTP, which it loads after every power-on reset and
programs once on the tester's command. The kit has no OTP device: the OTP array is the chip's, and
the register has a port to it. Its ports are listed in the table below.

| port | direction | description |
|---|---|---|
| clk | input | register bus clock, up to 50 MHz |
| por_n | input | power-on reset, active low, asynchronous; the only reset |
| addr[1:0] | input | register address |
| we | input | write enable, sampled on the rising edge of clk |
| wdata[7:0] | input | data to write |
| rdata[7:0] | output | the register at addr, a combinational read |
| byp[5:0] | output | NOT code, to the macro's byp pins |
| pd | output | CTRL.pd, to the macro's pd pin |
| otp_rd | output | OTP read request, held until otp_ack |
| otp_pgm | output | OTP program request, held until otp_ack |
| otp_wdata[11:0] | output | the word to program, {~code, code}, stable while otp_pgm |
| otp_rdata[11:0] | input | the OTP word, valid while otp_ack is high |
| otp_ack | input | one clk cycle from the OTP, ends the request |

The register map has four addresses, given in the next table.

| addr | name | bits | access |
|---|---|---|---|
| 0 | TRIM | [5:0] code | read and write; a write is ignored while LOCK or BUSY is set |
| 1 | CTRL | [0] pd, 0 after reset | read and write at any time |
| 2 | STATUS | [0] VALID, [1] BLANK, [2] CORRUPT, [3] LOCK, [4] BUSY, [5] PROG_FAIL | read |
| 3 | PROG | writing 0xA5 programs TRIM into the OTP | write; reads 0 |

The OTP word is {~code, code}. All zeros is a blank word. A word is valid only when its upper half
is the complement of its lower half, and anything else is corrupt: a programmed word has exactly six
ones, so a word torn by power lost while programming, which can only lack bits, is always caught.
Code c inserts 38 + c series units in the load; bit k inserts 2^k units, and VREF and the TC rise
with the code. byp = NOT code and pd = CTRL.pd.

After por_n rises the register holds the map's reset code, 32, with BUSY set, and reads the OTP
once. A valid word loads its code and sets VALID and LOCK. A blank word leaves code 32 and sets
BLANK, with LOCK clear. Anything else, or no otp_ack within 1024 clk cycles, leaves code 32 and sets
CORRUPT and LOCK. BUSY then clears, within 1024 clk cycles of the reset whatever the OTP does.
Writing 0xA5 to PROG while LOCK and BUSY are clear and BLANK is set programs {~code, code}, reads it
back and sets LOCK, with VALID where the word read back is the one written and PROG_FAIL otherwise.
No otp_ack within 4096 cycles of the program request, or within 1024 of the read-back, ends in
PROG_FAIL and LOCK. A wrong key, a locked register or a word not blank programs nothing. A program
ends within 5120 cycles of the PROG write whatever the OTP does. The next table says what each
STATUS bit tells the tester and the firmware.

| bit | set when | to the tester | to the firmware |
|---|---|---|---|
| VALID | the word loaded or programmed matches | the part is trimmed; nothing to do | TRIM holds the trimmed code |
| BLANK | the word read at power-up was all zeros | an untrimmed part: trim it and program it | untrimmed: VREF runs at code 32 |
| CORRUPT | the word was neither blank nor valid, or the OTP did not answer | reject the part | untrimmed and locked at code 32 |
| LOCK | after a load of a valid or corrupt word, and after any program | TRIM can no longer be written | TRIM can no longer be written |
| BUSY | the load or a program runs | wait before any TRIM or PROG write | wait |
| PROG_FAIL | the word read back was not the one written, or the OTP timed out | reject the part | untrimmed |

The tester programs a part with the sequence that `python3 trim/gostrim_trim.py READINGS.csv
--program` prints after the picked code: poll STATUS until BUSY clears (at most 1032 reads), expect
STATUS = 0x02 (BLANK), write TRIM, read it back, write 0xA5 to PROG, poll STATUS until BUSY clears
(at most 5128 reads), and expect 0x09 (VALID and LOCK). A rejected part gets no sequence (section
11).

Through the kit's stock OpenROAD flow (flow/run.sh, sky130hd, 90 um x 90 um die, 28 flops and 328
cells after repair, about 40 % utilisation) the register routes with no violation, and its worst
slack is 0.369 ns at ss_100C_1v40 and 0.257 ns at ff_n40C_1v95, each with a 5 % derate (flow bench,
routed layout with its extracted parasitics; CI run of commit ec1ff4c). Its Icarus bench passes
10846 checks with no failure, among them every code, a wrong key, a second program, a TRIM write
while locked, a programmed part after a new reset, a program torn after each of the twelve bits, an
OTP that never answers a read or a program, CTRL.pd and 10,000 seeded random bus writes after LOCK;
its reset test, with the OTP's data unknown outside otp_ack, finds no unknown output in 124 samples
(logic bench, CI run of commit ec1ff4c). The timing of the read is a budget: rdata is a
combinational read of addr, so the bus master has 8 ns to present addr and 8 ns to take rdata, and
the register the rest of the 20 ns (flow/constraint.sdc).

## 3. Operating conditions and main figures

The table gives the main figures at the three sign-off corners: tt (27 C), ss_cold (-20 C) and
ff_hot (80 C). The trim rows run at 1.8 V, the start-up and supply rows at the corner's ends of the
supply, and rows that sweep temperature or supply do so inside their bench.

| parameter | condition | min | typ (tt) | max | unit | netlist, run |
|---|---|---|---|---|---|---|
| supply | | 1.4 | 1.8 | 1.95 | V | |
| temperature | | -20 | | 80 | C | |
| VREF, trimmed | 1.8 V, mean over -20..80 C, first pick | 0.728 | 0.746 | 0.763 | V | extracted leaves, CI run of 255ab3e (trim) |
| TC after trim | box, -20..80 C, 1.8 V, worst of eight read cases | 25.2 | 26.9 | 28.5 | ppm/C | extracted leaves, CI run of 255ab3e |
| TC after trim, 30 mismatch samples | as above, tt (typ: median) | 20.7 | 24.7 | 27.8 | ppm/C | extracted leaves, CI run of 255ab3e |
| step near the pick | signed end-point TC, adjacent codes | 8.9 | 10.8 | 10.8 | ppm/C | extracted leaves, CI run of 255ab3e |
| line | 1.4 to 1.95 V, first pick | 0.23 | 0.23 | 0.27 | mV | extracted leaves, CI run of 255ab3e |
| supply current | 27 C, 1.8 V, first pick | | 38.8 | | nA | extracted leaves, CI run of 255ab3e (transient) |
| supply current, power-down | pd high, -20 and 80 C, every corner, macro alone | 0.052 | 0.068 to 0.091 | 0.103 | nA | extracted leaves, CI run of 255ab3e (pdown, transient) |
| start-up to 1 %, 5 pF | 100 us ramp to 1.4 or 1.95 V, -20 and 80 C | 0.47 | 0.50 to 1.02 | 1.09 | ms | extracted leaves, CI run of 255ab3e |
| start-up to 1 %, bare vref | as above, 1 fF | 0.28 | 0.28 to 0.93 | 1.00 | ms | extracted leaves, CI run of 255ab3e |
| start-up overshoot | as above, 1 fF and 5 pF | 0 | | 6.0 | % | extracted leaves, CI run of 255ab3e |
| wake-up to 1 % | pd falls after 2 ms, 1.4 or 1.95 V, -20 and 80 C, 1 fF and 5 pF | 0.21 | 0.21 to 1.00 | 1.04 | ms | extracted leaves, CI run of 255ab3e (pdown); over 1 ms: section 9 |
| wake-up overshoot | as above | 0 | | 7.0 | % | extracted leaves, CI run of 255ab3e (pdown) |
| start-up, 30 mismatch samples | tt, 1.4 V, -20 C, 1 fF and 5 pF | 0.35 | | 0.87 | ms | extracted leaves, CI run of 255ab3e |
| wake-up, 30 mismatch samples | tt, 1.4 V, -20 C, 1 fF and 5 pF | 0.25 | | 0.76 | ms | extracted leaves, CI run of 255ab3e (pdown) |
| switch off-current | 80 C, all open, with the vref clamp, share of the load | 0.010 | 0.014 | 0.023 | % | extracted leaves, CI run of 255ab3e |
| model against transistors | 64 codes, -20..80 C, 1.8 V | | 1.33 | | mV | model against the extracted leaves, CI run of 255ab3e (tt only) |
| noise, 0.5 to 150 Hz | reset code, 5 pF | 94.9 | 96.3 | 99.9 | uV rms | extracted leaves, CI run of 255ab3e, .noise estimate |
| VREF/VDD at 1 kHz; rail step 1.95 to 1.4 V | code 32, 1 fF and 5 pF | -42.6; 3.2 | | -41.4; 4.5 | dB; mV | extracted leaves, CI run of 255ab3e (psrr) |
| area | the six drawn leaves, before assembly | | 17,826 | | um2 | layout, signoff runs of the leaves (section 14) |

## 4. Supply current at every corner

The leak bench's operating points give the macro's current without the byp and pd inverters, at
codes 0 and 63 and both temperature ends (extracted core, CI run). The start-up draws leakage only,
0.015 to 0.022 % of it; the first cut's start-up drew 2.2 to 2.4 %. Section 9 gives the current in
power-down.

| corner | -20 C, code 0 / 63 (nA) | 80 C, code 0 / 63 (nA) |
|---|---|---|
| tt, 1.8 V | 33.5 / 33.5 | 45.3 / 45.3 |
| ss_cold, 1.4 V | 31.1 / 31.1 | 42.5 / 42.5 |
| ff_hot, 1.95 V | 35.6 / 35.6 | 47.8 / 47.8 |

## 5. VREF before and after trim

Before trim the register holds its reset code, 32; after trim it holds the procedure's code. The
trim bench emulates the production test: it reads five codes at -20 and 80 C, adds the read path's
error of +/-0.8 mV to the 80 C readings and four seeded patterns of +/-0.30 mV to every reading
(section 11), lets trim/gostrim_trim.py pick a code in each of the eight cases, and reports the box
TC of the worst pick from a temperature sweep of the whole macro. The table gives the three corners
at 1.8 V and the slow corner at 1.4 V (extracted core, CI run).

| corner | VREF before (V) | TC before (ppm/C) | first pick, worst pick | VREF after (V) | TC after, worst pick (ppm/C) |
|---|---|---|---|---|---|
| tt, 1.8 V | 0.7498 | 25.0 | 31, 27 | 0.7479 | 25.7 |
| ss_cold, 1.8 V | 0.7688 | 30.4 | 29, 26 | 0.7639 | 23.6 |
| ff_hot, 1.8 V | 0.7308 | 20.3 | 32, 28 | 0.7308 | 26.2 |
| ss_cold, 1.4 V | 0.7688 | 31.7 | 29, 25 | 0.7638 | 27.6 |

The reset code sits within three codes of every corner's optimum, so the untrimmed part is already
near its curvature limit; trim takes the worst case down and holds it there over the read errors.
Over the 30 fixed-seed mismatch samples at tt (extracted core, CI run) the next table gives the
spread, and the histograms below show it.

| figure, 30 samples, tt, 1.8 V | min | median | max |
|---|---|---|---|
| VREF before, code 32 (V) | 0.7314 | 0.7450 | 0.7610 |
| TC before, code 32 (ppm/C) | 18.3 | 25.8 | 33.1 |
| first pick | 29 | 30 | 33 |
| VREF after, first pick (V) | 0.7283 | 0.7417 | 0.7610 |
| TC after, worst pick (ppm/C) | 22.5 | 25.2 | 29.6 |
| distinct picks over the eight read cases | 2 | 4 | 6 |

![TC and VREF before and after trim, 30 mismatch samples](trim_hist.png)

The yield record (`make yield`, model/yield.py, 2026-12-24) draws 1000 parts from the model: the
fitted tt parameters moved by one process variable whose +/-3 sigma are the fitted ss_cold and
ff_hot parameters, plus a mismatch draw from the covariance of the fits of 30 fixed-seed samples
(`make model-spread`). Each part is read with a uniform +/-0.75 mV read-path error on the 80 C
readings and a per-reading error of 0.10 mV rms (the budget at three sigma), and trimmed by the
procedure. No part was rejected. The box TC at 1.8 V had a median of 23.8 ppm/C before trim (code
32, largest 35.0) and 16.5 ppm/C after (99th percentile 21.6, largest 22.5); no part exceeds
60 ppm/C. The model's figures are lower than the trim bench's, which judges the worst of eight
read cases rather than one random reading.

![TC before and after trim, 1000 parts of the model](yield_tc.png)

## 6. Noise

VREF noise is an estimate from ngspice's .noise at the operating point (devices are silent in a
transient), at the reset code with 5 pF on vref (noise bench, extracted core, CI run). Flicker
noise of the load string and mirrors dominates below 100 Hz.

| corner | 0.1 Hz (uV/rtHz) | 1 Hz (uV/rtHz) | 10 Hz (uV/rtHz) | 1 kHz (uV/rtHz) | 0.5 to 150 Hz (uV rms) | 0.1 to 10 Hz (uV rms) | 0.1 to 25 Hz (uV rms) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 85.2 | 31.9 | 12.3 | 1.79 | 95.9 | 69.5 | 78.4 |
| ss_cold, 1.4 V | 84.1 | 31.5 | 12.1 | 1.48 | 94.4 | 68.6 | 77.4 |
| ff_hot, 1.95 V | 88.0 | 33.0 | 12.7 | 2.14 | 99.5 | 71.8 | 81.1 |

![VREF noise density](noise.png)

## 7. Supply rejection and line

The table gives VREF/VDD from .ac at code 32, and the peak deviation of VREF while the rail steps
from 1.95 to 1.4 V in 1 us and back 1 ms later. Before the repair the old start-up coupled vdd into
vref; after it, a 5 pF MIM holds the mirror gate pg to vdd (doc/design.md, section 6). The first
four rows are the first cut's schematic (`signoff sim signoff/gostrim.toml psrr`, run on a copy of
the first cut with the psrr bench added, 2026-12-24); the "after" rows are the six extracted leaves,
the wires between them estimated, from the psrr bench of the CI run of 5bfa9a7 (2026-12-26, the
circuit of 255ab3e; its 1 kHz and step figures are those of section 3).

| circuit, corner, load on vref | 100 Hz (dB) | 1 kHz (dB) | 10 kHz (dB) | step (mV) |
|---|---|---|---|---|
| before, tt, 5 pF | -38.7 | -19.9 | -15.8 | 57.1 |
| before, tt, 1 fF | -38.7 | -19.2 | -10.4 | 99.8 |
| before, ss_cold, 5 pF | -60.9 | -49.3 | -47.2 | 32.3 |
| before, ff_hot, 5 pF | -38.5 | -19.5 | -13.1 | 79.7 |
| after, tt, 1 fF / 5 pF | -56.6 / -56.6 | -42.0 / -42.6 | -45.1 / -51.9 | 4.21 / 3.32 |
| after, ss_cold, 1 fF / 5 pF | -55.0 / -55.0 | -41.7 / -42.4 | -45.6 / -52.3 | 4.16 / 3.20 |
| after, ff_hot, 1 fF / 5 pF | -57.1 / -57.1 | -41.4 / -41.9 | -44.0 / -50.8 | 4.46 / 3.56 |

From 1.4 to 1.95 V VREF moves by 0.23 to 0.27 mV at the picked code (trim bench, extracted leaves,
CI run of 255ab3e), against the 5 mV limit.

![VREF against supply](vref_vs_vdd.png)

## 8. Start-up

The start-up acts on the loop's present state, with no latch and no kick: while the loop carries
less than 1.8 to 2.6 nA a branch (the operating point is 4.6 to 6.8 nA; doc/design.md, section 5)
it sinks a floor current out of the mirror's gates, cut as the mirror conducts and as the NMOS
side nears its operating point, and above the threshold every start device is off. All figures
below are from the CI run of commit c9840a3 (`.ci/run` on a fresh clone, 2026-12-26): schematic
blocks with the extracted core array.

From a 100 us ramp to 1.4 or 1.95 V at -20 and 80 C, VREF stays within 1 % of its final value after
0.49 to 1.09 ms with 5 pF on vref and 0.29 to 1.00 ms with 1 fF, and peaks at most 0.79 % (5 pF)
and 5.5 % (1 fF) above its final value (startup bench, with the OTP-backed register in d_cosim
reading code 32 back in every run). Over 30 mismatch samples at tt, 1.4 V, -20 C the start-up
takes 0.36 to 0.88 ms, bare and with 5 pF, with at most 0.94 % overshoot. With the OTP programmed
with code 20 VREF settles in 0.46 to 1.06 ms (startup_otp bench). The bench also prints the
release's timing against pg (release_after_pg_ms, review R27).

Supply events, 1 fF on vref, the supply through 10 ohm, byp and pd through the kit's inverters,
every corner (zero and supply benches; time after the event until VREF stays within 1 %, and the
largest overshoot; each cell gives 1.4 V / 1.95 V):

| event | tt corner | ss_cold corner | ff_hot corner |
|---|---|---|---|
| zero state, steady supply, -20 C | 0.31 / 0.52 ms, 5.6 % | 0.34 / 0.60 ms, 6.0 % | 0.33 / 0.45 ms, 5.0 % |
| zero state, 80 C | 0.90 / 0.21 ms, 0.09 % | 0.96 / 0.22 ms, 0.64 % | 0.84 / 0.21 ms, 0 % |
| brown-out to 0.6 V for 1 ms, pd low, -20 C | 0.30 / 0.50 ms, 2.8 / **11.7** % | 0.39 / 0.57 ms, 3.1 / **12.2** % | 0.18 / 0.44 ms, 2.1 / **10.9** % |
| brown-out to 0.6 V, 80 C | 0.95 / 0.44 ms, 0 % | 1.02 / 0.38 ms, 0 % | 0.89 / 0.47 ms, 0 % |
| brown-out to 0 V for 1 ms, pd low, -20 C | 0.41 / 0.54 ms, 2.7 / **11.7** % | 0.49 / 0.60 ms, 2.7 / **10.9** % | 0.31 / 0.47 ms, 2.4 / **11.0** % |
| brown-out to 0 V, 80 C | 0.74 / 0.18 ms, 0.56 % | 0.79 / 0.32 ms, 1.1 % | 0.70 / 0.18 ms, 0.07 % |
| 10 ms ramp (after its end), -20 and 80 C | 0 ms, 0.04 % | 0 ms, 0.04 % | 0 ms, 0.04 % |
| 100 ms ramp (after its end), -20 and 80 C | 0 ms, 0.004 % | 0 ms, 0.004 % | 0 ms, 0.004 % |

Every event settles within the 2 ms bound at every corner, supply and temperature. The overshoot
after the brown-outs at -20 C, 1.95 V (bold) passes the 10 % bound: the start-up's floor is about
twice as strong there as at 1.4 V, 80 C, and after the dip the NMOS side of the loop is still
half charged, so the loop follows the floor faster than the cut takes it away. The two rows stand in
signoff/pending with these figures and three recorded attempts (doc/notes.md, 29). The start-up
before this one did not return from the brown-outs at -20 C within 3 ms, nor from two 10 ms ramps
at 80 C, 1.4 V.

![supply events](supply.png)

(doc/supply.png: `python3 doc/plots.py --supply` on the spec folder of the CI run of commit c9840a3.)

Records outside CI (`make supply-events` on commit c9840a3, doc/design.md, section 17; each corner
at its own supply and temperature, so these runs do not cover the cases that miss in CI): a 5 ms
dwell at 0.9 V before the supply's rise settles 0.24 to 1.28 ms after the rise; the 1 s ramp, with
1 fF and 5 pF, settles by its end at tt, ss_cold and ff_hot; the 10 ms and 100 ms ramps with 5 pF
and the 10 ms ramp in 10 mismatch samples at tt settle by their end; the zero-state start at the
six crossings of `make crossings` takes 0.28 to 0.91 ms with at most 5.1 % overshoot. Schematic
blocks with the extracted core.

![start-up](startup.png)

## 9. Power-down and wake-up

Every figure in this section is from the CI run of commit c9840a3 (`.ci/run` on a fresh clone,
2026-12-26), pdown and pdown_ctrl benches, schematic blocks with the extracted core array, with
the start-up of section 8.

pd high turns every branch off and holds vref at vss through a long nfet_01v8; pd low runs the
macro. pd is a logic level from vdd, driven in the benches from a source with 5 ns edges through
two of the kit's sky130_fd_sc_hd__inv_1 powered from vdd, the register's output stage. After pd
falls the loop is in the dead state that the start-up's detector reads, so the start-up fires at a
steady supply with no kick; a supply ramp with pd low still starts the macro (section 8). The first
table gives the macro's own current in power-down, averaged over 1 ms of a transient after 1 ms of
settling with pd held high through power-up, and apart from it the current of the cells that drive
pd and byp, which belong to the always-on logic and stay powered.

| corner | macro, -20 C (pA) | macro, 80 C (pA) | pd and byp drivers, -20 C (pA) | pd and byp drivers, 80 C (pA) | vref, largest (uV) |
|---|---|---|---|---|---|
| tt, 1.8 V | 67.9 | 89.4 | 17.5 | 39.0 | 12.8 |
| ss_cold, 1.4 V | 51.8 | 70.8 | 11.4 | 16.5 | 18.3 |
| ff_hot, 1.95 V | 75.6 | 101.0 | 25.5 | 207.7 | 10.7 |

The wake-up is the time from pd's falling edge at the pin until VREF stays within 1 % of its final
value, after 2 ms in power-down. The next table gives it at every corner, at both ends of the
supply and temperature ranges, with 1 fF and 5 pF on vref. At ss_cold, 1.4 V, 80 C with 5 pF it
takes 1.04 ms, over the 1 ms bound: the loop is at its operating point after about 0.3 ms, and the
10 pF on vref (the filter, the load's gates and the 5 pF) then charges from the output branch
alone. The row stands in signoff/pending with its figure and three recorded attempts
(doc/notes.md, 29).

| corner | 1.4 V, -20 C (ms) | 1.4 V, 80 C (ms) | 1.95 V, -20 C (ms) | 1.95 V, 80 C (ms) | overshoot, largest (%) |
|---|---|---|---|---|---|
| tt, 1 fF / 5 pF | 0.29 / 0.72 | 0.91 / 0.99 | 0.53 / 0.41 | 0.21 / 0.56 | 6.1 |
| ss_cold, 1 fF / 5 pF | 0.33 / 0.79 | 0.98 / 1.04 | 0.61 / 0.43 | 0.22 / 0.59 | 6.5 |
| ff_hot, 1 fF / 5 pF | 0.28 / 0.66 | 0.86 / 0.92 | 0.46 / 0.39 | 0.23 / 0.54 | 5.6 |

Over 30 fixed-seed mismatch samples at tt, 1.4 V and -20 C the wake-up takes 0.25 to 0.76 ms, bare
and with 5 pF, with at most 1.4 % of overshoot. The mode cases of the pdown bench give the figures
below at the three corners, each at its own supply and temperature.

| case | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| power-up with pd held high | macro current (pA), largest vref (uV) | 67.9 to 89.4, 12.8 | 51.8 to 70.8, 18.3 | 75.6 to 101.0, 10.7 |
| 10 us pd pulse while running, 1 fF / 5 pF | back within 1 % (ms) | 0.47 / 0.48 | 0.46 / 0.72 | 0.20 / 0.53 |
| 10 us pd pulse while running, 1 fF / 5 pF | overshoot (%) | 3.1 / 0.4 | 1.2 / 0.1 | 0 / 0 |
| rail 1.95 to 1.4 V and back in 1 us, in power-down | largest vref (mV), current after (pA) | 0.95, 76.4 | 0.84, 76.4 | 1.14, 100.9 |
| pd released at 50 us of the 100 us ramp, 1 fF / 5 pF | settled from the ramp's start (ms) | 0.45 / 0.61 | 0.45 / 0.90 | 0.30 / 0.62 |

Driven through the register, with CTRL.pd written to 1 and then back to 0 over the bus (one
write in a burst of four cycles each), pd follows CTRL, the macro draws 55 to 102 pA while it is
set and wakes in 0.23 to 0.78 ms at the three corners at their own supply and temperature, 1 fF and
5 pF (pdown_ctrl bench).

With the macro running, the power-down clamps leak at most 2.6 pA into pg, pc, ng and ns together
at 80 C, and the vref clamp 0.86 pA, counted in the switch off-current of 0.023 % at ff_hot (leak
bench, extracted core, CI run).

![wake-up](wakeup.png)

## 10. Loop stability

The CIL loop's return ratio, broken at N2's drain, stays between 0.633 and 0.656 at every corner and
at -20, 27 and 80 C, flat down to 0.01 Hz (loop bench, extracted core, CI run). Below 1 at every
frequency the loop cannot oscillate; doc/design.md, section 7, gives the analysis.

## 11. Trim procedure and reading VREF in test

The production tester reads VREF at codes 0, 16, 32, 48 and 63 at -20 and 80 C and runs
`python3 trim/gostrim_trim.py READINGS.csv` (rows `code,temp_c,vref_v`), which prints the code and
its predicted TC or rejects the part with one `error:` line. vref cannot drive a pad or an
instrument: 0.5 nA of pad leakage at 80 C reads about 5 mV low, about 67 ppm/C, and would move the
picked code by about ten codes (second review, case 1; estimate, not simulated). The read path is a
chip-level unity-gain buffer with a gate input in the chip's analog test mux, not part of this
macro, whose error differs by at most 0.75 mV between -20 and 80 C. The trim bench applies 0.8 mV
to every 80 C reading, once low and once high.

Each reading may also carry up to +/-0.30 mV of its own: 50 uV of tester repeatability plus three
times VREF's 81 uV rms from 0.1 to 25 Hz (a 20 ms integration, readings within 10 s; section 6,
worst corner). The procedure's fit residual limit is the largest residual that such errors can
give, 9.57 uV/K for the five codes, plus 4.0 uV/K for the first-order law's own curvature (1.8 to
2.0 uV/K in the trim bench's error-free readings over every corner and sample, CI run). A part
whose readings stay within the budget is never rejected; a single reading off by more than 1.7 to
4.1 mV, depending on the code, always is (doc/design.md, section 13).

## 12. Model

model/gostrim.va (compiled with OpenVAF by `make model`) gives VREF against temperature, supply and
code from the constant-inversion-level equations, and the supply current; its last pin, pd, pulls
vref to vss and sets the supply to IPD, the macro's power-down current. model/gostrim_params.spice
holds its parameters at the three corners (`make model-params`, 2026-12-25, commit d99dc08 with the
model bench split over parallel sessions). The model bench fits them from the load string alone and
from the CIL source without out_branch at the corner of the run, IPD from a power-down transient of
the whole macro, then compares the model with the whole macro over the 64 codes at six temperatures
from -20 to 80 C. The largest difference is 0.67 mV at tt (CI run), 0.89 mV at ss_cold and 0.58 mV
at ff_hot (`make model-params`); in the CI run of c9840a3 it is 1.33 mV at tt (review R31: the
sense's tap on ma, which the model leaves out). The table gives the fitted parameters.

| parameter | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| VT0 | 0.7385 | 0.7573 | 0.7198 | V |
| KVT | -0.1390 | -0.1407 | -0.1369 | V |
| KCV | 0.0499 | 0.0497 | 0.0500 | V |
| NS | 1.398 | 1.377 | 1.422 | |
| NT | 0.039 | 0.033 | 0.042 | |
| ISQ at 300 K | 163.7 | 148.4 | 180.8 | nA |
| XISQ | 1.021 | 1.017 | 1.023 | |
| ICIL at 300 K, 1.8 V | 6.452 | 6.097 | 6.810 | nA |
| XCIL | 0.911 | 0.928 | 0.895 | |
| KCIL | -0.113 | -0.110 | -0.115 | |
| KIDD | 4.053 | 4.052 | 4.055 | |
| IPD | 48.0 | 36.4 | 71.0 | pA |
| LCIL | 0.0041 | 0.0043 | 0.0040 | 1/V |

## 13. Loading vref

vref takes gates only, with at most 10 pA of leakage in total at 80 C; the power-down clamp on vref
adds 0.86 pA at ff_hot, 80 C (leak bench, extracted core, CI run). The external capacitance on vref
may be anything from none to 5 pF (second review, case 2); the start-up, wake-up and mode rows hold
at 1 fF and at 5 pF.

## 14. Layout and area

Every leaf is drawn by a short gdstk script (layout/LEAF.py, on layout/units.py: rows of identical
units, taps, rings and the MIM unit), clean in Magic's and the kit's KLayout DRC and matched by
netgen in its own configuration (signoff/LEAF.toml), which also holds one row on the block alone.
The n+ and p+ implants enclose every diffusion and tap by 0.125 um (nsd.5a, psd.5a), kit rules that
neither of those decks reports; tests/test_layout.py checks them with KLayout's module on each leaf
as its script draws it. Sizes from
the GDS, areas signoff's LEAF.area_um2 and rows from `signoff run signoff/LEAF.toml` in the CI run
of 255ab3e (extracted layout):

| leaf | size | area | matching | row on the block alone | reached | limit |
|---|---|---|---|---|---|---|
| core_array | 113.3 x 55.2 um | 6252 um2 | common centroid, point symmetry | VREF of the load string, codes 0 and 63 | 0.647 to 0.827 V | 0.55 to 0.95 V |
| cil_mirror | 167.4 x 31.9 um | 5348 um2 | mirror strings A B C / C B A, one centroid; cascodes grouped | N1's and N3's branch over the diode's, 30 samples at each corner | 0.961 to 1.028 | 0.90 to 1.10 |
| out_branch | 96.6 x 13.2 um | 1278 um2 | one device a row, dummies | gain a against the mirror's diode; 30 samples at tt | 1.9995 to 2.0005; 1.974 to 2.040 | 1.94 to 2.06 |
| out_filter | 26.3 x 25.3 um | 664 um2 | | capacitance at vref | 1.18 to 1.48 pF | 1 to 2 pF |
| pdown | 34.7 x 14.6 um | 506 um2 | | slowest clamp's pull time after pd rises | 1.10 to 4.48 us | at most 50 us |
| startup | 124.5 x 30.3 um | 3777 um2 | PO on PR's centroid; clamp, cut and sinks on one centroid | sense threshold over the operating point's current | 0.22 to 0.49 | 0.1 to 0.6 |

The six leaves come to 17,826 um2 before the assembly places and joins them (the next issue); the
trim register's die in the flow is 90 um by 90 um. The mirror's five MIM units (pg to vdd) lie over
its mirror and bias rows, wholly over its n-well, and above the cascode row, so that the loop's
high-impedance drains ng and d2 run under no plate (doc/notes.md 30). In every bench of
signoff/gostrim.toml the leaves are their extracted netlists; the wires between them are still the
estimates in cells/gostrim.spice (Cw_ lines) until the assembly's extraction replaces them. The
picture (`make layout-png`, doc/leaves.png) shows, top row, core_array and cil_mirror; bottom row,
out_branch, out_filter, pdown and startup, each as drawn, not as placed.

![the six drawn leaves](leaves.png)

## 15. Curves

`make plots RUN=...` (doc/plots.py) draws them from a sign-off run's folder and the yield record.
The curves of VREF against temperature, against supply, the signed TC, the noise and the histograms
of section 5 come from `signoff run signoff/gostrim.toml --release` on the CI clone of commit
17f5376 with the start-up fault's build line added, 2026-12-24: the circuit before the power-down
pin, with the first cut's start-up and the pg MIM as one device (its box TC lies within 1.3 ppm/C
of the CI run's in every corner and sample), and from `make yield`. The start-up curve (section 8)
is the CI run's, and the wake-up curve (section 9) comes from `signoff sim signoff/gostrim.toml pdown --samples 0 --at case=2 --at
cext=5p` on commit d99dc08 with the deck's wave output, 2026-12-25, whose wake-up times equal the CI
run's; both are drawn by `python3 doc/plots.py --modes`. The layout picture is `make layout-png`.

![VREF against temperature before and after trim](vref_trim.png)
![signed TC against code](tc_vs_code.png)
![core array, 113.3 um by 55.2 um](core_array.png)
