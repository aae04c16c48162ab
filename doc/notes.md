# Design notes: failures met, their causes and fixes

Each entry is a design failure met while building GOSTRIM, with its cause and its fix. The runs named
are the project's benches (`signoff sim signoff/gostrim.toml BENCH --corner C`) or the make targets.

## 1. The kit's zero-TC inversion level is not the plan's
- Seen: the plan expected KVT ~ -0.31 V (from kt1) and a zero-TC iF of 70-80 with VREF ~ 0.83 V. The
  gm/ID extraction of the NMOS unit (`make gmid`, doc/gmid.md) gives KVT = -77 mV at every corner,
  a zero-TC iF of ~9 by eq. (9) of "Sub-1 V, 4 nA CMOS Voltage References with
  Digitally-Trimmable Temperature Coefficient", and the whole circuit crosses zero TC at VREF ~ 0.75 V.
- Cause: kt1 is not the whole temperature dependence of the threshold that the ACM sees; the kit's
  model also moves ISQ (mobility, ute) with temperature, and the CIL current follows ISQ.
- Fix: sizes set from the simulated circuit, not from kt1: a load unit of W/L = 1/4, ~13 nA into the
  load, N0 = 38 (doc/design.md). The step per code is then ~6-10 ppm/C, inside the 25 ppm/C limit.

## 2. The PMOS mirror devices had 94 mV of VSD
- Seen: operating point at tt: the cascode bias gave VSG(pc diode) - VSG(cascode) = 94 mV, below the
  mirror devices' VDSsat plus margin.
- Cause: 9 series units at 3.5 nA in the pc diode, too little current density to lift its VSG.
- Fix: 16 series units at ~7 nA (the sink doubled to two NMOS units) and cascodes of 4 parallel units
  (lower VSG): the mirrors now sit at VSD ~ 0.17-0.20 V at tt, ss_cold and ff_hot.

## 3. pfet_01v8's threshold leaves little headroom at 1.4 V
- Seen: the gm/ID tables give |VT| of the PMOS unit ~1.19 V at -20 C (1.20 V at ss); a mirror device
  in moderate inversion at 7 nA needs VSG ~ 1.1 V, which leaves pg ~ 0.3 V for N2's branch (nx, N2,
  NC2) at 1.4 V.
- Fix: mirror devices at the weak edge of moderate inversion (4 series x 2 parallel, S = 0.125,
  128 um2), NMOS cascodes biased from ns (no extra branch). At ss, -20 C, 1.4 V the tightest device
  (NC2) keeps 0.17 V of VDS.

## 4. Start-up, cut 1: never started in a transient
- Seen: trim bench at tt: the transient from a 100 us ramp ended at VREF = 0.02 V.
- Cause: the sense node of a PMOS start device (into ng) floated up with vdd during the ramp
  (leakage and coupling onto ~0.1 pF), and its five-diode stack discharged it only over milliseconds.
  Also, current into ng alone cannot start the loop: N2's cascode (gate ns = 0) and the PMOS cascodes
  (gate pc ~ vdd) stay off.
- Fix: see cut 5.

## 5. Start-up, cuts 2 and 3: injection into ng and ns
- Seen: with a capacitor holding the sense node low and a second injector into ns, the loop started
  at tt in ~1 ms, but at ss, -20 C, 1.4 V VREF stayed at 0.007 V.
- Cause: the strong ns injection flowed through N3 into nx and starved N2; at 1.4 V the PMOS start
  devices' ~1 pF of gate pulled their gate node up with vdd, and pfet_01v8 needs VSG > 1.1 V cold.
- Fix: see cut 5.

## 6. Start-up, cut 4: NMOS start devices, release sensed on ns and ng
- Seen: NMOS devices pulling pg and pc down, driven by an inverter (PMOS pull-up gated by ns, NMOS
  release gated by ng): 1.77 ms at ss, -20 C, 1.4 V, and at ff, 80 C, 1.95 V never released (VREF
  0.844 V instead of 0.733 V).
- Cause: in the zero state ns and ng float to 0.1-0.6 V, too close to their on-state values; at the
  fast hot corner the pull-up's current exceeded the release device's.
- Fix (cut 5, the design): the inverter senses vref, the one node held firmly at 0 V with the loop off:
  PU (32 series PMOS units, gate vref) and MK (one NMOS unit, gate vref, hundreds of nA once VREF is
  up). Start-up within 0.36-0.46 ms at tt, ss_cold and ff_hot, 1.4 and 1.95 V, -20 and 80 C, with
  5 pF on vref (startup bench, CI run `.ci/run` on a fresh clone, 2026-12-24).

## 7. DC solutions of the whole macro converged slowly
- Seen: a temperature sweep over the 64 codes took minutes, with gmin stepping at most points and
  some failing to source stepping.
- Cause: PU's 32 series PMOS units in one n-well at vdd: the lower units sit at up to 1.8 V of reverse
  body bias and their nodes are nearly floating.
- Fix: each PU unit in its own n-well with its bulk at its source (cells/startup.spice): the same
  sweep went from 41 s to 13 s in a direct ngspice run.

## 8. ngspice's ngbehavior=hsa and DC sweeps
- Seen: in the kit's compatibility mode hsa (signoff's setting for sky130), every DC sweep point of
  this circuit restarted with gmin stepping: a 56-point supply sweep took 50 s against 4 s without it;
  raising itl2 made it slower. The operating points were the same to 1e-7 V at tt.
- Fix: the trim command bench and `make spread` run their own ngspice sessions without hsa (same
  device models, same netlist, same seeds); the plain decks keep signoff's settings. The tempsweep
  deck sweeps the code as one source decoded into the six byp levels, so each code starts from the
  previous one's solution (3.5 min a corner under hsa instead of more than 10).

## 9. The trim procedure rejected the first typical part
- Seen: trim bench at tt: "fitted slope A = 1.84e-4 V/K is outside +/-40 % of the nominal".
- Cause: trim/map.json still held placeholder inversion levels, not the design's.
- Fix: `make map` (trim/make_map.py) writes if_nominal from the simulated load current and the unit's
  ISQ; `make fresh` (in `make test`) fails when the committed map differs from what it makes.

## 10. The trim bench read an ideal node (second review, case 1)
- Seen: the trim bench handed the procedure the simulated vref itself; a read error at 80 C that
  leaves slope, residual, window and code order normal trips none of the procedure's rejections.
- Cause: no read path was defined for the tester; vref can drive gates only.
- Fix: the datasheet defines the read path (a chip-level gate-input buffer, error between -20 and
  80 C within 0.75 mV), and the trim bench applies 0.8 mV to every 80 C reading, low and high,
  and judges the worse code picked. At tt the procedure picks 32 and 28 with the error low and high
  (CI run, `.ci/run` on a fresh clone of 45815f8, 2026-12-24) and 30 from the mean of those two
  reading files, i.e. with no read error (a separate run of trim/gostrim_trim.py outside CI):
  0.8 mV is ~11 ppm/C against ~6 ppm/C a code near the optimum, so +/-2 codes. TC at tt became
  20.8 ppm/C (14.0 in the previous CI run, with the error low only), within the limit of 60 and the
  stretch of 30. With the junction areas of note 11 the picks are 31 and 28, and 29 from the mean
  (CI run on a fresh clone of the commit after it, 2026-12-24).
  The datasheet's buffer rule is 0.75 mV, the 10 ppm/C share at VREF = 0.75 V; the bench's 0.8 mV
  is the larger.

## 11. Junction areas of string ends and parallel units were understated
- Seen: on reading the cells again, every NMOS and PMOS unit carried the shared, uncontacted
  diffusion (0.15 um2 NMOS, 0.30 um2 PMOS, perimeter 0.30 um) on both sides, also where a unit is
  used in parallel (N1, N2, the NMOS and PMOS cascodes, the sink) or ends a string at a contact (the
  load's top at vref, N3/N4, the mirror strings); the string taps' diffusion was said to be counted
  on the bypass switches, but their ad/as held only the switch's own 0.42 um wide contact.
- Cause: one unit subcircuit a block served every position; the contacted forms were never written.
- Fix: four forms of each unit that differ only in areas (shared, drain contacted, source
  contacted, both contacted; 0.29 um2 / 2.58 um NMOS, 0.58 um2 / 4.58 um PMOS contacted), placed by
  position; each switch's drain carries the string's tap above it (0.4118 um2, 2.0 um). Device
  counts are unchanged (211 nfet_01v8, 108 pfet_01v8). The added junction leakage at 80 C moves the
  signed TC up by ~4-5 ppm/C at every code and the zero-TC code from 30.78 to 29.99 at tt (`make
  spread`, 2026-12-24, doc/design.md); the typical operating point is unchanged (41.9 nA, direct
  ngspice operating point at tt, 27 C, 1.8 V, code 32).

## 12. The start-up needed the load on vref (review R12)
- Seen: with 1 fF in place of the 5 pF external load, the startup bench at tt, 1.4 V, -20 C never
  started: VREF parked at ~0.45 V with the loop off (design review, first cut as built, R12).
- Cause: PU's 32 PMOS gates sat on vref and coupled the ramp onto it (~4 pF, R15); at 0.45 V the
  release device MK held the start signal low. The bench had passed only because its 5 pF held vref
  down.
- Fix: see note 13, the start-up that replaced it.

## 13. New start-up, cut 1: the sense node latched released during the ramp
- Seen: a PMOS copy of the loop current (gate pg) against a four-unit sink at gate ng on node sn,
  and an inverter from sn to the start devices: at tt with 1 fF and 5 pF, 1.4 and 1.95 V, -20 and
  80 C, VREF stayed below 0.06 V in every run (`signoff sim signoff/gostrim.toml startup --corner tt
  --at cext=1f,5p`, 2026-12-24). sn rose with the ramp to 0.9 V and the start devices never fired.
- Cause: the inverter's PMOS gate (16 um2, channel at vdd) and the copy's drain junction coupled sn
  to vdd, and the ng-gated sink carries no current while the loop is off, so a released sn is a
  state of the zero loop too.
- Fix: the sense node turned round. sp is pulled up by a 1/64 PMOS copy (gate pg) and pulled down
  by a 4x NMOS copy of N3's branch (gate ns), and drives the start devices directly; two PMOS
  units couple it to vdd on purpose, so the ramp lifts it while nothing sinks it, and the start
  devices fire. Once the loop runs the NMOS copy wins and sp sits at a few mV. The start-up holds at
  1 fF and 5 pF, both ramps and both temperature ends at tt, ss_cold and ff_hot (same command at
  each corner, 2026-12-24: 0.24 to 0.39 ms), draws 2.3 % of the supply and leaves at most 2.7 pA in
  pg and pc at ff_hot (leak bench, schematic core). Figures on the extracted core are in the
  datasheet.

## 14. The command benches never read their .spiceinit
- Seen: the model bench's first run stopped with "Unable to find definition of model gostrim_m":
  the osdi line written into the run folder's .spiceinit had not been read.
- Cause: benches/ngpipe.py started ngspice with -n (no .spiceinit at all). The trim bench had run
  without signoff's settings since it was written, and `make hsa`, which wrote ngbehavior=hsa into
  the run's .spiceinit, compared the same mode twice: its record of equal figures in both modes
  (doc/design.md, 11, as first written) was void.
- Fix: -n dropped. Run again with the mode really set, hsa and the plain mode differ: at tt by
  3 uV, at ss by 0.7 mV in VREF at -20 C and 1.5 mV at 80 C (direct ngspice operating points of the
  schematic macro at code 32, 1.8 V, 2026-12-24), enough to move the ss_cold pick by two codes.
  signoff runs every deck in hsa, so the trim, model and leak benches now take signoff's own
  .spiceinit (hsa, and the model's osdi through [spice] osdi), and `make spread` writes hsa too;
  the make hsa target is gone. hsa's slower DC points are met by coarser sweeps: the trim bench's
  temperature sweep in 10 C steps (box TC at tt 25.697 against 25.698 ppm/C in 5 C steps) and its
  supply sweep in 50 mV steps; the model bench compares at six temperatures.

## 15. The budget's residual limit rejected a part at the slow crossing
- Seen: with the residual limit set to the per-reading budget alone (9.57 uV/K), the trim bench at
  the crossing ss, 1.4 V (`make crossings-trim`, 2026-12-24) rejected the part in one of its eight
  read cases and printed tc_ppm = 999.
- Cause: the limit assumed a part that follows alpha = A F + B exactly. The transistors leave up
  to 2.0 uV/K of their own in error-free readings (n and the curvature move with iF), and the
  budget's worst pattern added to that passes the limit.
- Fix: the procedure allows 4.0 uV/K for the law on top of the budget's 9.57 uV/K; the trim bench
  prints the law's own residual (law_resid_uvk, 1.92 to 2.03 uV/K at the six crossings) and the
  own rows law_residual and law_residual_mismatch hold it to the allowance. The crossing's case is
  kept as the own row tc_low_supply (ss_cold at 1.4 V); the same run then picked 29 with 27.6 ppm/C.

## 16. The register's reset fault went uncaught in the start-up run
- Seen: in the CI run of commit 17f5376 the planted fault register_reset_code_startup passed
  through: every start-up run still read code 32 from the byp nets, and gostrim ended in SIGNOFF
  FAIL on that one item.
- Cause: signoff's copy of the project carries what was built, so the start-up deck ran the
  register compiled for d_cosim before the patch; the patched RTL was never compiled.
- Fix: the fault's entry runs `make cosim` in the copy (build key), which recompiles the newer RTL.
  In `signoff run signoff/gostrim.toml --release` on the same clone the start-up run then read
  code 31 in all twelve runs and the fault was caught.

## 17. The wake-up did not fire at ss, -20 C, 1.4 V through PMOS gate capacitors
- Seen: with the start-up's two PMOS gate capacitors moved from vdd to pdn (their n-well on vdd),
  the wake-up at ss, -20 C, 1.4 V never started: sp peaked at 0.28 V after pd fell and VREF stayed
  at 2 mV (probe of the schematic blocks with the extracted core, 1 fF, 2026-12-25). The same
  circuit started from the supply ramp, and at tt and ff_hot it woke.
- Cause: at wake-up the well sits at vdd while the channel side starts at 0 V, so the devices stay
  depleted, with the body effect on top, until pdn - sp exceeds |VT| (about 1.2 V cold); pdn comes
  from a unit inverter and rises over microseconds, not the 10 ns of the review's probe. During a
  ramp the well and the channel rise together, which is why power-up still worked.
- Fix: a MIM from pdn to sp, linear at every corner and temperature (review R22 kept as its run).

## 18. VREF overshot by up to 156 % at wake-up; three attempts at the start-up's release
- Seen: with the first cut's start-up and the MIM kick, VREF peaked 37 to 55 % above its final value
  at start-up with 1 fF on vref and 66 to 156 % at wake-up (probe runs at ss, tt and ff, 1.4 and
  1.95 V, -20 and 80 C, 2026-12-25); the first cut itself overshot 8 to 14 % with 5 pF and 37 to
  53 % with 1 fF (startup bench at tt, 2026-12-24).
- Cause: the start devices pull pg at microamps (sp near vdd), and the release only came through the
  NMOS copy of N3, which waits until ns, about 3 pF, has charged: by then pg sat 0.4 to 0.5 V past
  its operating point, every mirror ran at tens of times its current, and pg's 5 pF MIM let the
  loop come back only over tens of microseconds while vref integrated the excess. The PMOS copy
  held sp up while the mirrors ran hard, which made it worse.
- Attempt 1: weaker start devices (2 to 4 series units) and a stronger NMOS copy: overshoot still
  40 to 140 % at 1 fF (the series units add gate charge on sp as fast as they cut the current).
- Attempt 2: a release from pg itself: a PMOS copy at pg into an NMOS diode, mirrored onto sp
  (8 to 32 units), the PMOS copy of the loop removed. Ramps fell to 1 to 6 %, but wake-ups stayed
  at 5 to 150 % and the copy drew 6.5 nA for good, 16 % of the supply (startup_share, 5 %).
- Attempt 3, kept: the same release latched. The diode conducts only while sp is high, so once sp
  falls r rises to vdd through the copy and holds sp at vss with no steady current; pd resets r.
  Two series start units and an 8.5 um MIM kick. Overshoot 0 to 8.6 % at every corner, supply,
  temperature and load (probe and pdown bench), start-up 0.6 to 1.4 ms (was 0.6 to 0.8 ms), the
  start-up's steady share 0.02 % (was 2.3 %).
- Still missed: the wake-up at 1.4 V takes 0.7 to 1.07 ms against the 1 ms bound. Once the start-up
  lets go the loop climbs to its operating point at the pace of pg's MIM, (1 - T) of the loop
  current into 5 pF, and the last 1 % takes 0.1 to 0.3 ms. A larger kick overshoots at 1.95 V, a
  smaller one wakes later at 1.4 V (MIM 6 to 12 um, start strings of 1 to 4 units, release copies
  of 1 to 4 units); a MOS varactor on sp to flatten the kick against vdd moved nothing (probe runs,
  2026-12-25). The worst figure moved between 0.69 and 1.07 ms at tt, 1.4 V, -20 C, 1 fF with only
  the order of the deck's lines changed, a sign of how flat the last approach is. The rows wake and
  wake_mismatch stand in signoff/pending with their figures.

## 19. The latched release does not start the macro from slow supply ramps
- Seen: `make ramps` (10 ms and 100 ms ramps at tt, ss_cold and ff_hot, 1 fF and 5 pF,
  2026-12-25): no run starts; VREF ends between 0.03 and 0.52 V. The first cut started from the same
  ramps.
- Cause: in a 10 ms ramp the MIM kick lifts sp to the start devices' threshold at about 0.7 V of
  supply; the mirrors conduct, the copy at pg charges r and the release latches at once. The loop is
  too weak to hold at that supply, and as the supply rises pc follows it down a weak bias branch:
  the cascodes starve and the loop settles in a low state (ns 0.41 V, pg 0.69 V below vdd at 1.8 V,
  probe of the schematic blocks with the extracted core). Once r is latched nothing can lift sp
  again. In a 100 ms ramp the kick (C dV/dt of about 3 pA) never lifts sp at all, and the loop
  creeps up from leakage into the same low state. Removing MR (probe) makes the 10 ms ramp start at
  tt and ss_cold, as the first cut did, which puts the fault on the latch.
- Fix: not found in this session. A release that re-arms while the loop is not healthy (ns well
  below its operating point) is the direction; it must not bring back a steady current or the late
  release of note 18. The item stands in signoff/pending (startup_slow_ramp).

## 20. The OTP-backed register missed timing on a half-period bus budget
- Seen: the first flow run of the new register (`signoff sim signoff/gostrim.toml flow`,
  2026-12-25) routed clean but missed slack by 2.11 ns at ss_100C_1v40 and 0.69 ns at ff_n40C_1v95,
  on the path from addr to rdata.
- Cause: rdata is now a combinational read of addr. The old register's rdata came from its flops,
  so half the period each way for the bus master was right; with addr in and rdata out each given
  10 ns of the 20 ns period, the read had less than nothing before its first gate.
- Fix: the master gets 8 ns to present addr and 8 ns to take rdata; the register's read mux has the
  remaining 4 ns less the uncertainty (flow/constraint.sdc). The clock, its uncertainty and the
  derate are unchanged.

## 21. The start-up deck's .if broke the kit's parameters
- Seen: the first start-up deck for the OTP chose its d_cosim file and a second, statically driven
  macro with `.if (otp == 1)` blocks; every run then died on undefined parameters of the kit's
  capacitor models (crdlm1 and others).
- Cause: not traced into ngspice. The same deck with the .if lines taken out (one branch kept)
  parses and runs, so the conditional handling is what loses the kit's parameters here.
- Fix: no .if. One cosim file holds three OTP models and a select pin driven from the otp
  parameter; the static drive has a deck of its own (benches/startup_otp.sp), the common part is
  benches/startup_core.spice.

## 22. A static sense built from loop copies alone has no decided zero state
- Seen: the first cut of the new sense (sn pulled down by a mirror of the sub-linear copy PS,
  up by a PMOS mirror of N1's copy NB, the zero state left to a gate-grounded NMOS of W 4 um)
  sat at sn = 0.45 V in the zero state at tt, -20 C, 1.4 V: the first inverter drew 1.3 nA of
  shoot-through and en was undecided; at 80 C, 1.95 V the supply reached 3.3 uA (probe runs of the
  zero-state deck, 2026-12-25).
- Cause: in the zero state every term of the sense is a leakage, femtoamperes at -20 C, and the
  simulator's 1 pS across each junction (gmin) is as large; a PMOS mirror also copies the NMOS
  side's junction leakage onto sn. Leakage ratios cannot decide the zero state.
- Fix: a dead-loop detector that carries microamperes exactly when the loop is dead: PZ, a PMOS
  unit with its source at pg and its gate at ns, on while pg - ns > |VTp| (pg at vdd, ns at vss),
  off with at least 0.5 V to spare at the operating point. The zero state is then no DC solution
  with sn low, at any corner (row zero_start, 0.30 to 1.29 ms).

## 23. PZ with its gate at ng leaked 51 pA into pg at ff, 80 C
- Seen: leak bench at ff_hot, 80 C: startup_residual 57 pA against 8 pA, 51 pA of it through PZ
  (pg 1.106 V, ng 0.368 V: VSG 0.74 V at the operating point).
- Cause: ng is N1's weak-inversion VGS, ~0.37 V; at 1.95 V pg sits only 0.85 V below vdd.
- Fix: PZ's gate at ns (~0.75 V at the operating point): VSG under 0.4 V, ~1 pA. The floor's
  sinks MSP and MSC also became two series units each (one unit left 3 pA each). Residual 5.1 pA.

## 24. The power-down hold injected charge into the sense node; the kick went
- Seen: with a PMOS unit holding sn in power-down (gate pdn), the wake-up never started: sn rose
  by 0.1 V when pd fell instead of being kicked low, and the MIM kick from pd arrived while the
  hold was still on (probe of the pdown bench, case 2, tt, 2026-12-25).
- Cause: the hold unit's 134 fF channel charge is dumped into sn as pdn rises; and pd falls at the
  pin before pdn rises inside pdown, so a kick from pd is undone by the hold.
- Fix: with PZ (note 22) the wake-up needs no kick at all: after power-down pg is at vdd and ns at
  vss, which is PZ's dead state. The hold became one NMOS unit on sn (gate pd) and PZ's path opens
  in power-down through PZS (gate pd). The MIM kick and the fault wake_kick_removed are gone
  (doc/design_review.rst, R22).

## 25. A floor from the supply overshoots at 1.95 V
- Seen: with a bounded floor (a 16-unit NMOS string at VGS = vdd, mirrored down 1:24 to 1:32) and
  release by the static sense alone, VREF overshot 11 to 16 % at 1.95 V with 1 fF (wake-up and
  brown-outs) while the 1.4 V cases were slow (to 1.2 ms); probe sweeps of 24 wake-up and 24
  brown-out runs a variant, 2026-12-25.
- Cause: the floor's reference runs in strong inversion at VGS = vdd: about 3x from 1.4 to 1.95 V.
  The loop snaps once pg nears its operating point, and the floor keeps pulling pg past it until
  the slow static sense lets go.
- Attempts: a pg-sensed limiter on the floor (the sub-linear copy against a linear one, scaled
  up, en-gated): it cut at a tenth of the operating point because the floor's pull on pc moved the
  cascode bias it relies on, and the loop then crept up for 3 ms; a pc sink proportional to the
  mirror current in place of the floor's: 24 to 30 % overshoot; a two-diode clamp on the
  reference's gate: 21 %, and slower; a stronger or weaker pc pull: no change.
- Fix kept: NBX, three NMOS units at ng switched in by en, lets the sense go as soon as the NMOS
  side of the loop rises, before the floor drives pg past its operating point. Overshoot at most
  5.2 % (zero_start) and 3.0 % (brown-outs that returned). Its cost: the start-mode threshold is
  lower than the static one, so between about 10 pA and the threshold the start pulses (the DC
  answer sits at the first inverter's switching point, benches/su_threshold.sp).

## 26. After a brown-out at -20 C the loop is stranded and the sense reads it as running
- Seen: rows brownout_06 and brownout_0 in a run at every corner (signoff sim supply, tt, ss_cold,
  ff_hot, 2026-12-25): at -20 C no return within 3 ms at any corner (but ff_hot, 1.95 V, 0 V:
  2.91 ms); at 80 C 0.28 to 2.84 ms, and none at ss_cold, 1.4 V, 0.6 V; ramp_10ms also fails at
  tt and ss_cold, 80 C, 1.4 V. Zero state, 100 ms ramps and every other 10 ms ramp are met.
- Cause: through the dip ng and ns keep their charge (N1's and N3's diodes discharge them only
  slowly, at -20 C for milliseconds), while pg jumps back with vdd through its 5 pF MIM. The mirror
  is then nearly off (pg 1.03 to 1.15 V at 1.8 V), the loop climbs from there at its own slow pace,
  and the sense, whose linear term NB (and NBX) sits at ng, reads the charged NMOS side as a
  running loop and lets go at once (en low 25 us after the supply's return); PZ, gated at the
  charged ns, stays off.
- Attempts: (1) PZ gated at ng (note 23): returns at 80 C but leaks 51 pA into pg; (2) NB's string
  through NP, a mirror of a PMOS copy at pg (the smaller of the two sides): no change, NBX still
  released; (3) NB and NBX both through NP: the -20 C brown-outs returned at 1.4 V but overshot
  28 to 53 % at 1.95 V and the ss_cold, -20 C runs still did not. Reverted to the design of note
  25. The rows stand in signoff/pending with their best figures; the direction is a linear term
  that takes the smaller of the pg and ng sides without slowing the start-mode release, or
  discharging ng and ns when the supply falls below the loop's headroom.
- Later: note 27 (a redesign that meets the supply events, not merged).

## 27. The sense read the charged NMOS side, and the floor's drive followed the supply
- Seen: with NB and NBX behind cascodes at ns the brown-outs at -20 C returned, but VREF overshot
  9 to 20 % at 1.95 V and the 0.6 V brown-out at 80 C, 1.4 V did not return (probe runs of the
  zero and supply benches, schematic blocks with the extracted core, 2026-12-25).
- Cause: NB copies the NMOS side while VREF follows the PMOS side, and PS (source ma) dies when a
  charged ng pulls pc down through the bias sink SK; a start mode that lets go by a decision of sn
  reacts microseconds late while the floor moves pg at 6 to 26 mV/us (4x more at 1.95 V).
- A redesign read the P side behind a cascode at ns, cut the floor in current at pg (NSUB on a
  fast start-mode copy, with a regenerative copy PSX switched in by en) and met every supply event
  in its signoff run (schematic blocks with the extracted core, 2026-12-25; its commits are not in
  the repository, R33), but its DC benches did not solve: 23 of 270 operating points missed in a
  probe without signoff's ngbehavior=hsa, more with it (at tt, 1.4 V, 0 C, code 31 eight of twelve
  gminfactors missed), and ngspice's transient-op fallback returned points that are no state (pg
  at -0.46 V). A retry of each missed point from a reset with up to 15 gminfactors left the trim
  bench at ss_cold, the model bench and 54 of 64 TC-sweep points at -20 C unsolved, at 1.7 s an
  op. Its structure, for the record (written from this note's earlier description; its netlist
  is not in the repository, so nodes and sizes here are indicative):

      XPL   pl    pg    vdd   vdd   su_pc     * P-side copy into ND, mirrored by NM onto sn
      XNMC  sn    ns    nm    vss   su_nc     * NM behind a cascode at ns
      XPSX  sx    pg    vdd   vdd   su_pc     * start-mode copy, switched in by en (regenerative)
      XNSUB fd    ndx   vss   vss   su_nc     * floor cut by the fast copy

- What it taught (kept in note 29): the start mode must not decide by a regenerative switch; the
  cut must be in current; every node needs a DC path in both states; a probe of the 270 DC points
  in hsa comes before any transient (an op that starts near an earlier answer can stop at a point
  that is not a solution: 41.26 nA where a fresh op and a transient from it gave 39.98 nA).

## 28. CI's CPU time is over the bound of R29
- Seen: the CI run of 5f3f53c (fresh clone, no HOME, 2026-12-25) took 1701 s of wall time on 8 cores,
  within the 30 minutes, and 12330 s of CPU time, 205 minutes against the 180 that a 2-core machine
  allows. The previous CPU figure printed 0 s (times in a subshell; fixed in 5f3f53c).
- Cause, from the run folders' times (each run is one thread): the trim bench 62 min (35 runs, 30 of
  them the coverage row's mismatch samples at about 1.8 min each), startup 31 min (85 runs), pdown
  26 min (114 runs), supply events 25 min (48 runs), the TC sweep 19 min (3 runs, one of 8 min),
  startup_otp 15 min, the faults group about 3 min of wall time on 8 cores, the rest under 4 min each.
- Not fixed in this session: no gate may be eased, so the samples and corners stay; the way left is
  faster runs of the same benches (the trim bench's DC points and the long transients' step
  control), to be measured by a CI run. Stands in signoff/pending as ci_cpu_time.
- Fix (commit cee7c57): a mismatch sample of the trim bench is read by two rows only, coverage
  (tc_ppm) and law_residual_mismatch (law_resid_uvk). It now sweeps only the procedure's picks over
  temperature and prints those figures and the pick; the neighbours' sweeps (the step row), the
  reset code, the supply sweep (line) and the idle transient (supply) run at the corners, where
  their rows read them. One sample run alone fell from 40 s to 19 s; the 30 samples of `signoff sim
  signoff/gostrim.toml trim --corner tt --samples 30` gave the same tc_ppm and law_resid_uvk, digit
  for digit, as the CI run of 5f3f53c. The CI run of cee7c57 (fresh clone, no HOME) then took 1400 s
  of wall time and 9834 s of CPU time (163 minutes): within both bounds. The CI run of d80a90e, with
  the same benches and cells (documents changed), took 1561 s and 10828 s (180.5 minutes): 28 s
  over. The same work varies by about 10 % between runs on this machine, so the bound is not held
  with margin and ci_cpu_time is back in signoff/pending. Next: the runs that the rows do not read
  at a corner (the trim bench's neighbour sweeps outside tt), and the long transients' lengths,
  measured against their rows.
- Seen again (CI run of 5bfa9a7, fresh clone, no HOME, 2026-12-26): 3915 s of wall time on 8 cores
  and 26975 s of CPU time, 2.8 times the CI run of fc80839 (1427 s, 9477 s), over both bounds. The
  work was the same: since fc80839 only documents changed, the six leaves' GDS are byte-identical to
  those of 255ab3e (rebuilt and compared), and every row's figure equals that run's. Cause: this
  machine runs the same ngspice jobs about 2.8 times slower (its cores read as a 2.0 GHz Xeon; the
  earlier machine's were not recorded). Not fixed: the bound needs faster benches, as above.
- Seen again (CI runs of 56d9fb3 and 3bbf644, fresh clones, no HOME, 2026-12-27, 8 cores read as an
  AMD EPYC): in 56d9fb3's, zero_tc_code gave no value at ss_cold, since the TC sweep there had not
  finished in signoff's default 30 minutes (tt 28 minutes, ff_hot 23, while the other benches shared
  the cores): SIGNOFF FAIL. Alone (`signoff sim`, ss_cold) it took 14 minutes and gave 27.67, met.
  Fix (3bbf644): that bench's time-out is 60 minutes; its row, limits and deck are unchanged. The
  CI run of 3bbf644 exited 0; its ss_cold sweep took 32 minutes, and the whole run 4505 s of wall
  time and 31845 s of CPU time, over both bounds. Not fixed: the sweep's 384 DC points each go
  through gmin stepping, as above.
- Tried and dropped: a breakpoint comb (a pulse source with 2 us corners over the first 3 ms) to
  cap the step only where a start-up moves: ngspice cuts its step to a tenth of the spacing after
  each breakpoint, so a 6 ms RC test deck took 6956 points, more
  than the 3000 that a 2 us cap alone allows.
  itl2 = 200 for the TC sweep: every one of its 384 points still went through gmin stepping (ngspice
  does not continue from the last code), 5.0 min against 3.8 min at tt.

## 29. The start-up of the latest review: P-side cut, cascoded sense, and what stays open
- Seen, first cut (probe runs of the zero and supply benches, schematic blocks with the extracted
  core, tt, ss_cold and ff_hot, 1.4 and 1.95 V, -20 and 80 C, 1 fF, 2026-12-25): with the sink SK
  and the sense copies NB and NBX behind cascodes at ns, every brown-out at -20 C returned (0.3 to
  0.65 ms), but VREF overshot 10 to 21 % at 1.95 V (zero state too), and the 0.6 V brown-out at
  80 C, 1.4 V stayed stranded at ss_cold and ff_hot with sn at 0.5 V, undecided.
- Cause: NBX behind its cascode lets go only when ns rises, and ns lags pg; the floor moved pg
  60 mV past its operating point first. At 80 C the pulse of en was too short to move the loop.
- Fix kept (cells/startup.spice, cil_mirror.spice): NBX gone; the floor is cut in current at pg
  (PX, a copy of the mirror steered in by en, NSU takes 4 I_p from it) and at ns (NNS), so pg
  stops where the mirror takes over, at any supply, with no decision; the floor's reference gate
  is clamped (PU into two 8-unit diodes) and PO is 1/12; the sink cascode KC (four units at ns)
  sits in cil_mirror. DC probe (`make dc-probe` on the cells of c9840a3): 0 misses of 270, and 0 in 30 mismatch samples
  at tt, 1.4 V.
- Failures on the way, each fixed: the clamp's gate g and fd kept their charge for milliseconds
  after en fell, so the floor went on pulling (added GD and FD, pull-downs at snb); NB of 24 units
  put the threshold at 1.21 times the operating point at -20 C (back to 12: 1.8 to 2.6 nA against
  4.6 to 6.8 nA); NNS of two units left the pdown bench's operating point of mismatch sample 27
  to ngspice's transient fallback (ns 0.44 V, wake-up void); one unit solves it, as do two KC
  units, and 30 samples then pass.
- Seen in the sign-off run after that: the 100 ms ramp at ff_hot, 80 C, 1.4 V ended with the loop
  nearly off and sn at 0.36 to 0.53 V, undecided (99 ms). Cause: near a dead loop at 80 C the hold
  HS's off-leakage (one unit, gate pd low) matched PS, and PZ was off (pg - ns 0.49 V). Whether the
  ramp ended there changed with unrelated sizes (NNS of two units passed, two KC units failed).
  Fix: HS as four series units (a quarter of the leakage; in power-down it still holds sn, rows
  pd_current and pd_vref); the ramp then settles by its end.
- Dropped: a vref charger PV and an ns charger PN, copies at PX's gate while en is high (R36):
  PV left 39 to 42 of the 270 DC points unsolved and did not move the wake-up (vref is charged
  after en falls); PN overshot 31 % (one unit) and, as a four-unit string, left the string's
  inside floating in DC (75 misses).
- Open, three attempts recorded: VREF overshoots 10.6 to 12.2 % after both brown-outs at -20 C,
  1.95 V at every corner (rows brownout_06_overshoot, brownout_0_overshoot). The floor still moves
  2x from 1.4 to 1.95 V and 1.9x from 80 to -20 C, so no one cut ratio k serves both ends:
  (1) k = 5 and 6 (probes with a 24-unit NB): 10.9 and 9.1 %, but the wake-up at ss_cold, 80 C, 1.4 V, 5 pF took 1.09 and
  1.18 ms; (2) a cut by a copy at ng (NNG, two to eight units or a 2- or 4-unit string): 2.1 to 8.6 %,
  wake-up 1.14 to 1.31 ms; (3) a cut by a copy at vref (NVF): 3.5 to 6.5 % at -20 C, but the
  0.6 V brown-out at 80 C stayed stranded (vref keeps its charge through the dip, and at 80 C the
  copy cuts the floor off); a flatter clamp (PU as 8 series units, 16-unit diodes) left the floor
  at 1.9x across supply. Next: a floor reference that follows the loop's own current over
  temperature and supply.
- Open: the wake-up at ss_cold, 80 C, 1.4 V, 5 pF is 1.04 to 1.06 ms (row wake, 1 ms): the loop is
  at its operating point after 0.3 ms and vref's 10 pF then charges from out_branch's 2 I alone.
  Attempts: PV (above), k = 2 and 3 (0.82 and 0.94 ms, but 10 to 16 % overshoot at 1.95 V), a
  weaker NB to release later (threshold above the operating point, above).
- Open (review R35): a record of the stranded band (`make strand`, doc/design.md, section 17:
  ng set by .ic at 0.32 to 0.48 V, ns at 0.25 V, pg at vdd - 0.78 V, 1.4 V, -20 C) returned in 0.08
  to 1.44 ms at every corner but ff_hot with ng at 0.48 V, where the loop stayed nearly off and the
  sense read it as running. The brown-out rows are met at ff_hot; the band's top is not closed.

## 30. Drawing the leaves: what the extraction showed
Runs: `signoff run signoff/LEAF.toml` for each leaf, `signoff sim signoff/gostrim.toml psrr` on the
drawn leaves at tt, ss_cold and ff_hot (1 fF and 5 pF), and Magic's extraction of the leaves alone,
2026-12-26; all on the extracted layout, the wires between leaves still estimated.
- Seen: with the leaves first drawn (shared strips and routing as in core_array), VREF/VDD at 1 kHz
  was -36.5 dB at tt (row psrr_1khz, -40 dB) and the rail step 8.0 mV (row psrr_step, 5 mV); with
  the mirror, the output branch and the start-up as schematics, -47.2 dB and 2.2 mV.
- Cause, found by adding each extracted coupling to the schematic leaves one at a time: the loop's
  high-impedance nodes took capacitance from nets that follow vdd. In cil_mirror the interleaved
  cascode row ran ng's, d2's and ns's tracks side by side over its whole length, under the MIM's
  vdd plane: ng 20.5 fF to vdd and 13.8 fF to d2 (pg in the macro), ns 12.8 fF to d2 (-42.7, -41.1
  and -42.5 dB alone). pg took capacitance to vss and the floor's nodes, which keeps it from
  following vdd through its MIM: 21 fF in the start-up (SPG and MSP at the far ends of their rows),
  4.2 fF in out_branch (its lowest track 0.9 um from the well's edge), and 8 to 12 fF from the MIM
  itself. Each fF from pg to vss costs about 0.17 dB at 1 kHz and 0.08 mV of the step; an fF from
  ng to vdd 0.1 dB; an fF from vref to vdd 0.03 dB.
- Fix (layout only; no device changed): units.draw_rows gives a listed net an empty track on each
  side ("quiet"); cil_mirror's cascodes grouped by branch (their mismatch moves a branch only
  through the mirror's VSD), ng, d2, ns and pg quiet, ns out on the NMOS row, and the MIM moved
  above the cascode row, wholly over a well raised past the bias row; out_branch's vref quiet and
  its cascode row at the bottom; the start-up's SPG and MSP at the left end of row 2 under PS and
  PZ, pg quiet. Result: ng 5.1 fF to vdd, pg 8.4 fF to vss in cil_mirror, 1.1 fF in the start-up,
  2.3 fF in out_branch; psrr_1khz -42.6 to -41.4 dB and psrr_step 3.2 to 4.5 mV over the three
  corners, and -43.1 to -41.1 dB, 3.1 to 4.6 mV at the six crossings of benches/crossings.toml.
  The schematic's 5 dB of margin is 1.4 dB now; the wires between leaves (Cw_pg 6 fF to vss in
  cells/gostrim.spice, about 1 dB) are the assembly's to keep short and over vdd.
- Not fixed: Magic gives the MIM's top plate about 0.6 to 1.3 fF to the substrate for each 10 x 10
  um unit even over an n-well and with a 10 um metal3 margin (a probe of one unit), so pg keeps
  ~7.5 fF to vss in the mirror. pg on the bottom plate instead gave 12.5 fF (the metal3 plate's
  own share), so the top plate stays pg.
- Other failures on the way, each fixed: units.via3's metal3 pad enclosed the via by 0.065 um
  (via3.5 wants 0.09 on two sides; now 0.09); at L 0.5 the start-up's inverters had 0.135 um of
  met1 between gate and contact stubs (met1.2: their contacted ends are 0.30 um, local to
  layout/startup.py); the start-up's sense node sn took 29.5 fF of wiring with the hold at the far
  end of NB (14 fF with HS beside NBC); the schematics' shared strips (0.30 um2, 0.30 um) were not
  what is drawn (0.425 W um2 and 0.85 + W um a side) and were corrected; and with the kit's
  netlist in [spice] include beside the kit's inverter as a listed cell, ngspice kept the
  netlist's copy ("redefinition ... ignored"), so the include is gone from gostrim.toml and the
  command benches list the inverter in their cells.
- Seen, not a failure of a row: with the start-up drawn, the planted fault release_latched is
  caught by brownout_aim at 2.34 ms against 2 ms (the row reads 0.53 ms without it; CI run of
  7a85622): the latched sense still lets the loop return after 2.3 ms at ff_hot, 80 C, 1.95 V, so
  the fault is caught with little margin. Not changed here.
- Seen, open: with the start-up drawn, `make strand` (R35's band after a dip, a record) returned
  in 5 of 12 runs, against 11 of 12 with the schematic start-up. Cause: the sense node sn's
  extracted wiring (about 13 fF, 2 fF estimated); with sn's extracted capacitances removed the
  runs return as before. sn quiet (11 fF) did not help. The static sense still reads the band's
  charged ng as running; a drawn sn only reaches the band more often. Not fixed: the band is the
  next issue's repair (doc/design.md, section 17).
