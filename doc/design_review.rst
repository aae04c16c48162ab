=====================
GOSTRIM design review
=====================

1. Scope
========

The table below holds every finding of the design reviews of GOSTRIM: R1 to R11 from the review
of the plan, S1 and S2 from the second review of the plan, R12 to R21 from the review of the
first cut as built, R22 to R25 from the review of the modes plan (power-down and the OTP-backed
register), R26 to R29 from the review of the start-up and drawing plan, and R30 to R38 from the
review of the start-up redesign. For each finding it gives the failing case in short, its severity, the fix or
the reason for none, and the test or run that covers it. "signoff run" means the CI run of
``signoff run signoff/core_array.toml`` and ``signoff run signoff/gostrim.toml`` in ``make test``.
A bench named alone is one of gostrim.toml's benches, and a row named alone is one of its rows.
The severities of R1 to R11 were given in this table; those of R12 to R38 are the review's own.

2. Findings
===========

The table is ordered by finding. Figures in it name their run in doc/design.md and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 start-up current left in the loop
     - 100 pA left in pg or ng at ff, 80 C bends the hot end by about 28 ppm/C after trim.
     - serious
     - Static start-up released by a copy of the loop current; its start devices sit at a few mV
       once released.
     - Row startup_residual (at most 8 pA at 80 C, every corner, codes 0 and 63).
   * - R2 dead references pass; DC points in the zero state
     - A reference that never starts settles "within 1 %" of a leakage level.
     - serious
     - The startup bench prints 99 ms unless VREF lies in the map's window with ns on; every DC
       bench voids a run in the zero state; the ops bench counts operating points.
     - Rows startup, startup_bare, startup_mismatch, ops_count; fault startup_disconnected.
   * - R3 trim range sized from a KVT spread the kit does not model
     - Mirror mismatch through the self-cascode moves delivered iF by 16 % (1 sigma).
     - serious
     - Range from a Monte Carlo of the zero-TC code; mirror devices of 128 um2.
     - ``make spread`` (doc/design.md); rows coverage and zero_tc_code.
   * - R4 N2's drain follows vdd
     - 0.55 V on N2's drain moves VREF about 5 mV from 1.4 to 1.95 V.
     - moderate
     - NMOS cascodes NC1 and NC2, gate ns.
     - Row line at every corner, on the extracted core.
   * - R5 cascode-bias branch with no sink
     - The bias current returns through ng, d2 or ns and doubles a CIL branch.
     - serious
     - A two-unit sink at gate ng on core_array's port db.
     - By construction; inside the supply rows.
   * - R6 box-method step blind at the optimum
     - Codes at -15 and +15 ppm/C signed both show a box TC of 23 ppm/C.
     - moderate
     - step_ppm from the signed end-point TC within two codes of the pick.
     - Row step.
   * - R7 code to byp map and reset never meet the transistors
     - An inverted or reversed byp passes every analog bench.
     - serious
     - One map, trim/map.json, feeds the procedure, every bench and the register's reset value
       (rtl/gen/gostrim_map.svh); byp through the kit's inverters. rtl/gostrim_trim.sv is cleared
       by the power-on reset only; its bench checks the reset code against the map, byp = NOT
       code and the bit order through the model's VREF steps. The startup bench runs the register
       in d_cosim with a power-on reset.
     - Rows logic_failures, logic_unknowns, startup_reset_code; faults register_bit_order,
       register_reset_code and register_reset_code_startup; ``make fresh``.
   * - R8 a bad but finite reading becomes a shipped code
     - A part dead at -20 C clamps to code 0 and ships.
     - serious
     - The procedure rejects out-of-window, not-rising, off-slope, high-residual and out-of-range
       readings.
     - tests/test_trim.py on tests/cases/trim.
   * - R9 model and its fault circular
     - A fitted model follows a unit slip in out_branch.
     - moderate
     - iF(code) from the map's unit counts and out_branch's declared gain; VT0, KVT, n and
       curvature from the load alone under a forced current; the CIL current from core, mirror
       and start-up without out_branch. A fifth out_branch string moves VREF 33.7 mV off the model.
     - Row model; fault out_branch_unit_slip.
   * - R10 start-up budget ignored the load's gate capacitance
     - 13 pF of load gates at L = 8 um miss 2 ms at ss_cold.
     - moderate
     - L = 4 um, about 3.5 pF of load gates, MIM 1.3 pF.
     - Rows startup and startup_bare.
   * - R11 hot-end junction leakage of the string
     - About 155 contacted nodes leak 0.15 nA at 80 C, about 7 ppm/C after trim.
     - moderate
     - Junction areas by position, taken from the drawn segmentation; series units on shared
       diffusion.
     - Rows tc and line on the extracted core; signoff/core_array.toml lvs.
   * - S1 no read path for the tester
     - A read error at 80 C moves the pick by two codes and trips no rejection.
     - moderate
     - The datasheet's read-path rule (0.75 mV); the trim bench applies 0.8 mV low and high and
       judges the worse pick.
     - Row read_budget; the chip-level buffer is pending (read_buffer).
   * - S2 no limit on the capacitance on vref
     - An unbounded external load stretches the start-up.
     - moderate
     - The datasheet limits it to 5 pF; the startup bench carries 5 pF by default.
     - Rows startup and startup_cext.
   * - R12 start-up fails with no external capacitance on vref
     - With 1 fF on vref at tt, 1.4 V, -20 C VREF parks at 0.445 V and never starts.
     - serious
     - New start-up: a 1/64 PMOS copy of the loop current against a 4x NMOS copy of N3's branch
       on a sense node that the ramp lifts; nothing on vref.
     - Rows startup_bare (1 fF) and startup_mismatch (30 samples, 1 fF and 5 pF); ``make
       crossings``.
   * - R13 poor supply rejection
     - VREF/VDD -19.2 dB at 1 kHz; a 1.95 to 1.4 V step dips VREF by 99.6 mV.
     - serious
     - MIM from pg and pc to vdd so the mirror gates follow the supply. Drawn, the leaves keep pg
       off vss and the loop's high-impedance nodes (ng, d2) off vdd: quiet, short tracks and the
       MIM over the well, above the cascode row (doc/notes.md 30).
     - psrr bench and its own rows, on the drawn leaves; its crossings (benches/crossings.toml).
   * - R14 start-up draws up to 44 % of the supply
     - 37 nA of 85 nA at ff, 80 C, 1.95 V.
     - moderate
     - The new start-up's only steady current was its 1/64 copy, about 2.3 % of the supply; since
       the latched release of R23 it draws leakage only, about 0.02 %.
     - Rows startup_share (at most 5 %) and supply_corners.
   * - R15 start-up gates on vref
     - 32 PMOS gates add about 4 pF on vref.
     - minor
     - The start-up no longer touches vref.
     - cells/startup.spice (ports vdd vss pg pc ns pd pdn).
   * - R16 no wire loads
     - Every schematic net carries device capacitance only.
     - moderate
     - Estimated wire capacitance on every net of the schematic blocks and between blocks; the
       drawn core takes its extraction instead.
     - The cells; every row runs with them.
   * - R17 the procedure rejects a good part for 0.3 mV on one reading
     - +0.3 mV on one 80 C reading lifts the residual over its limit.
     - moderate
     - Budget of +/-0.30 mV a reading (tester 50 uV plus 3 sigma of 81 uV rms VREF noise over
       0.1 to 25 Hz, noise bench); the residual limit is the worst residual that readings within
       it can give (9.6 uV/K). The trim bench adds four seeded patterns at the budget to every
       reading and judges the worst pick.
     - Row read_error; tests/cases/trim budget_* (accepted) and beyond_* (rejected);
       tests test_limit_is_the_worst_within_budget.
   * - R18 bench inputs do not follow the supply
     - byp held at 1.8 V while vdd sweeps, and driven before vdd exists.
     - minor
     - byp through the kit's sky130_fd_sc_hd__inv_1 powered from vdd in every bench.
     - benches/gen/map.spice, trim_bench.py, leak_bench.py, tempsweep.sp.
   * - R19 a home-made judge beside signoff
     - tests/bench_check.py judged zero-TC code, operating points and residual.
     - moderate
     - The script is gone; its checks are own rows.
     - Rows zero_tc_code, ops_count, startup_residual.
   * - R20 loop stability and crossings not shown
     - No return-ratio run; no crossing of the corners.
     - moderate
     - A broken-loop .ac return ratio at every corner; the crossings run once.
     - loop bench and its own row; ``make crossings`` (doc/design.md).
   * - R21 trim bench without the kit's compatibility mode
     - ngbehavior=hsa dropped with equality shown at tt only.
     - minor
     - Equality recorded at ss_cold, ff_hot and one mismatch sample.
     - ``make hsa`` (doc/design.md).
   * - R22 the wake-up may not fire at a steady supply
     - PMOS gate capacitors with their well on vdd and channel on pdn stay depleted until
       pdn - sp > abs(VT); sp near 0.14 V at ss, -20 C, 1.4 V. Not borne out by the review's probe
       (10 ns edge).
     - serious
     - Borne out here with the unit inverter's slower edge: sp peaked at 0.28 V and the macro did
       not wake at ss, -20 C, 1.4 V (doc/notes.md, 17). The kick is a MIM from pdn to sp.
     - Row wake; the run kept: sp's peak after the pd edge beside its power-up peak at ss_cold,
       1.4 V, 1 fF, and the 10 ms and 100 ms ramps (``make ramps``; doc/design.md, section 15).
       Since the start-up of R26 the kick is gone: after power-down pg is at vdd and ns at vss,
       which is the dead state that the detector PZ reads, so the wake-up needs no edge (doc/notes.md,
       24). The fault wake_kick_removed and its row wake_kick went with the kick; the wake-up is
       covered by rows wake, wake_mismatch and pd_ctrl_wake, and a start-up with no way to drive
       by the fault startup_disconnected.
   * - R23 the start-up overshoots
     - VREF peaks about 0.15 V (20 %) above its final value; a wake-up at full supply at least as
       much.
     - serious
     - First a release from a PMOS copy at pg, latched (doc/notes.md, 18); replaced by the start-up
       of R26: a bounded floor and an early release in start mode (NBX), doc/notes.md, 25.
     - Rows startup_overshoot(_bare, _mismatch), wake_overshoot(_mismatch), pd_pulse_overshoot,
       pd_ramp_overshoot; rows wake and wake_mismatch (pending).
   * - R24 the start-up run never clocks the OTP load
     - A blank OTP passes without a load and a programmed one reads 32; a free-running 50 MHz
       clock would multiply the run's time points by about 400.
     - moderate
     - The start-up benches clock the register with a burst of real 50 MHz edges after por_n: 16
       cycles where the OTP answers (its read latency is 8), 1100 for the OTP that never answers
       (the 1024-cycle time-out and margin). BUSY leaves the cosim through STATUS, and a run that
       ends busy prints no start. The bench's OTP model sits beside the register in the cosim.
     - Rows startup_reset_code (blank OTP, every corner), startup_otp_code, startup_otp_static and
       startup_otp_settle (code 20 programmed, every corner, against a second macro tied to
       code 20), startup_otp_silent and startup_otp_silent_settle (tt); pdown_ctrl bench (CTRL.pd
       over the bus); the logic bench's OTP cases and the faults otp_complement_removed and
       trim_write_when_locked.
   * - R25 the power-down figure leaves out the cells that drive pd and byp
     - The kit inverters leak about 13 nA at ff_hot against a 1 nA bound on the macro alone.
     - moderate
     - The macro has its own ammeter in the pdown bench; the driving cells' current is printed
       apart (ilog_pd_na), and the datasheet gives both.
     - Rows pd_current and pd_step_current (macro alone); the pdown bench's ilog_pd_na.
   * - R26 two copies of the loop cannot sense a low loop
     - A loop taken to leakage by a brown-out leaves both copies off; from 100 pA the loop's own
       climb takes 2.3 ms.
     - serious
     - The sense sets PS, a copy at pg whose source is out_branch's mirror drain ma (sub-linear:
       its share falls as the cascode bias leaves weak inversion), against NB, a copy of N1 behind
       a cascode at ns (R30); PZ (source pg, gate ns) detects the dead loop with microamperes.
       Threshold 1.8 to 2.6 nA against 4.6 to 6.8 nA at the operating point (tt, ss_cold, ff_hot,
       -20, 27 and 80 C, ``make threshold``, doc/design.md, section 5). No latch: pd alone holds a
       state.
     - Rows zero_start, brownout_06, brownout_0, ramp_10ms, ramp_100ms and their overshoot rows;
       ops_count and ops_count_ns (the loop cut at ng and at ns); the fault release_latched (row
       brownout_aim).
   * - R27 a bounded drive alone cannot bound the overshoot
     - VREF rises about 100 mV per e-fold of start current; no drive gives one current at ss_cold
       and ff_hot.
     - serious
     - The floor is cut in current, with no decision: NSU takes four times the mirror's current
       (PX, a copy at pg steered in by en) out of the floor, and NNS takes it away as ns nears its
       operating point, so pg stops where the mirror takes over; the early release NBX is gone
       (doc/notes.md, 29). The startup bench prints release_after_pg_ms. Open: 10.6 to 12.2 %
       after the brown-outs at -20 C, 1.95 V in the CI run of c9840a3 (R36's floor still moves
       2x with the supply).
     - Rows startup_overshoot(_bare, _mismatch), zero_overshoot, the supply events' overshoot
       rows (brownout_06_overshoot and brownout_0_overshoot pending), wake_overshoot(_mismatch),
       pd_pulse_overshoot, pd_ramp_overshoot; the startup bench's release_after_pg_ms.
   * - R28 listing the macro as the only cell breaks the benches and three faults
     - With gostrim.toml listing the drawn macro alone, the benches that wire leaves stop and the
       faults in leaf schematics change only the LVS reference.
     - serious
     - Met for the leaves: all six are drawn (layout/LEAF.py on layout/units.py), each with its
       configuration signoff/LEAF.toml (drc, lvs, one row on the block alone), and gostrim.toml
       keeps the six listed, each with its layout key, so every row simulates their extraction
       (the kit's inverter in the benches too, from the kit's GDS). The faults in drawn leaves are
       planted in their layout scripts (out_branch_unit_slip, release_latched, build = "make
       layout"), and mirror_wrong_cascode fails lvs of cil_mirror. The benches that probe devices
       find them by their nets (leak_bench.py). gostrim_macro.toml comes with the assembly and
       stands in signoff/pending.
     - signoff run of the six leaf configurations and of gostrim.toml (faults 8 of 8 on the drawn
       leaves); signoff/pending (gostrim_macro).
   * - R29 the supply-event table does not fit in CI
     - 31.9 min on 8 cores before the new rows; a later machine may have 2 cores.
     - moderate
     - CI keeps the zero-state start, the two brown-outs and the 10 ms and 100 ms ramps at every
       corner, both supply ends and temperature ends, 1 fF, with the step capped at a five-hundredth
       of a ramp (200 us for 100 ms: 58 s a run); the 1 s ramp, the dwell, the 5 pF variants, the
       10 ms ramp in 10 mismatch samples and the zero-state start at the crossings are
       ``make supply-events``, recorded in doc/design.md. .ci/run prints its wall and CPU time.
     - .ci/run's closing line (README, the CI paragraph). The CI run of 5f3f53c took 1701 s of
       wall time on 8 cores and 12330 s (205 min) of CPU time; after the trim bench's mismatch
       samples sweep only the picks (doc/notes.md, 28), the CI run of cee7c57 took 1400 s and
       9834 s (163 min), and the CI run of d80a90e, the same benches, 1561 s and 10828 s
       (180.5 min). With the start-up of doc/notes.md, 29 the CI run of c9840a3 took 1392 s and
       9826 s (164 min): within both bounds, but not yet with margin. The CI run of 5bfa9a7, the
       same work, took 3915 s and 26975 s (450 min) on a slower machine, and that of 3bbf644
       4505 s and 31845 s (530 min), with the TC sweep's time-out at 60 minutes (its ss_cold run
       took 32) (open, signoff/pending).
   * - R30 after a brown-out at -20 C the sense reads a stranded loop as running
     - pg returns at 0.62 V with the mirror at a few hundred pA while ng stays charged; NB at ng
       lets go, and VREF returns after 11 to 20 ms.
     - serious
     - NB reads N1's branch behind NBC, a cascode at ns; SK reaches pc through KC, four units at
       ns in cil_mirror, so a charged ng no longer pulls pc and PS down (doc/notes.md, 29).
     - Rows brownout_06 and brownout_0 (met at every corner, 1.4 and 1.95 V, -20 and 80 C) and
       ramp_10ms (met); the fault release_latched.
   * - R31 the sense's tap on the output branch moved the model and the line
     - PS takes about 0.1 nA from ma; the model's fit ties PS's source to pg.
     - moderate
     - Not changed in this issue: PS still takes its source at ma, and the model's blocks still
       leave the tap out. Open; the rows it moved hold (model 1.33 mV against 2 mV, line 0.23 to
       0.27 mV against 5 mV, CI run of commit c9840a3).
     - Rows model and line.
   * - R32 the wake-up at ss_cold regressed
     - Wake-up at ss_cold, 80 C, 1.4 V, 5 pF: 1.32 ms.
     - moderate
     - The floor's cut in current holds the mirror near a quarter of the floor until NNS and the
       sense let go; the loop is at its operating point after about 0.3 ms. Open at ss_cold, 80 C,
       1.4 V, 5 pF (1.04 ms in the CI run of c9840a3): vref's 10 pF then charges from out_branch
       alone (R36).
     - Rows wake (pending), wake_mismatch, pd_ctrl_wake (met).
   * - R33 records cite branches that the repository does not hold
     - README and doc/notes.md pointed at two branches that a clone of main does not have.
     - moderate
     - The README cites no branch; doc/notes.md, 27, is condensed and keeps the redesign as a short
       structure excerpt, marked as written from its description.
     - Reading README and doc/notes.md.
   * - R34 a detector of the disagreement lets go before the loop is in a state that starts
     - A detector that clears ng drops below its ratio after 15 mV of ng while pg has moved 4 mV.
     - serious
     - No detector of the disagreement is built: the sense itself reads the stranded band as low
       (R35), and the floor, not a clearing device, moves the loop.
     - Rows brownout_06 and brownout_0.
   * - R35 between the sense and a detector there is a band where nothing fires
     - For ng between 0.40 and 0.465 V the sides' ratio is 1.45 to 10 and NB reads a running loop.
     - serious
     - NB behind its cascode at ns reads what N1's branch carries, and PS no longer loses its
       source since KC holds pc (R30). ``make strand``, with ng set by .ic at 0.32, 0.40, 0.45 and 0.48 V
       (1.4 V, -20 C, tt, ss_cold, ff_hot) returned in 0.08 to 1.44 ms in 11 of 12 runs; at
       ff_hot with ng at 0.48 V the loop stayed nearly off: open at the band's top. With every leaf
       drawn (fc80839) it returned in 5 of 12: the extracted sense node sn (13 fF) reaches the band
       more often (doc/notes.md, 30). Open. The bench does not print pg at the release.
     - Rows brownout_06 and brownout_0; ``make strand`` (doc/design.md, section 17); doc/notes.md, 29.
   * - R36 a release at pg's operating point alone misses the wake-up at ss_cold
     - ss_cold, 1.4 V, 5 pF: the loop's own 9.3 nA charges about 10 pF on vref in 0.6 to 1 ms.
     - serious
     - The floor's reference gate is clamped (PU into two 8-unit NMOS diodes): the floor moves 2x
       from 1.4 to 1.95 V where it moved 3x. A vref charger while starting (PV, a copy at pg, cut
       with the floor) was tried: it left 39 to 42 of 270 DC points unsolved and did not move the
       wake-up, since en falls before vref is charged (doc/notes.md, 29). Open.
     - Rows wake (pending), the overshoot rows; ``make dc-probe``.
   * - R37 a start-up must pass the DC probe before any transient
     - A redesign missed 23 of 270 DC points; a retry of missed points broke CI's time.
     - serious
     - benches/dc_probe.py (``make dc-probe``): 45 operating points a corner and supply, op after
       op as the trim bench; every candidate ran it first. The start-up of c9840a3: 0 of 270, and 0 in
       30 mismatch samples at tt, 1.4 V; drawn and extracted (7a85622), the same. PX's gate is
       steered to pg or vdd, g and fd are pulled down when en is low, no copy is switched into the
       sense.
     - ``make dc-probe``; every DC bench of the sign-off run (trim, model, tempsweep, leak, ops).
   * - R38 three of the leaves planned to be drawn first depend on the start-up
     - out_branch's port ma exists for PS only; pdown.spice said pdn drives the start-up's coupling.
     - moderate
     - The start-up's ports are unchanged (ma stays, R31); cil_mirror gained vss and db for the sink
       cascode. pdown.spice's comment is corrected. The five leaves were drawn once the start-up had
       landed, with its ports and clamps settled.
     - signoff run of signoff/cil_mirror.toml, out_branch.toml, out_filter.toml, pdown.toml and
       startup.toml.
