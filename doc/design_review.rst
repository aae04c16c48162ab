=====================
GOSTRIM design review
=====================

1. Scope
========

The table below holds every finding of the design reviews of GOSTRIM: R1 to R11 from the review
of the plan, S1 and S2 from the second review of the plan, R12 to R21 from the review of the
first cut as built, and R22 to R25 from the review of the modes plan (power-down and the OTP-backed
register). For each finding it gives the failing case in short, its severity, the fix or
the reason for none, and the test or run that covers it. "signoff run" means the CI run of
``signoff run signoff/core_array.toml`` and ``signoff run signoff/gostrim.toml`` in ``make test``.
A bench named alone is one of gostrim.toml's benches, and a row named alone is one of its rows.
The severities of R1 to R11 were given in this table; those of R12 to R25 are the review's own.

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
     - MIM from pg and pc to vdd so the mirror gates follow the supply.
     - psrr bench and its own rows.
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
     - Row wake and wake_kick (ss_cold, 1.4 V, -20 C, 1 fF); the fault wake_kick_removed; the run
       kept: sp's peak after the pd edge beside its power-up peak at ss_cold, 1.4 V, 1 fF, and the
       10 ms and 100 ms ramps (``make ramps``; doc/design.md, section 15). The ramps run found that
       the new release does not start from 10 ms and 100 ms ramps (doc/notes.md, 19): open, in
       signoff/pending as startup_slow_ramp.
   * - R23 the start-up overshoots
     - VREF peaks about 0.15 V (20 %) above its final value; a wake-up at full supply at least as
       much.
     - serious
     - Release from a PMOS copy at pg, latched, before pg passes its operating point; two series
       units a start device (doc/notes.md, 18). The wake-up at 1.4 V is slower than the 1 ms bound
       by up to 0.07 ms; it stands in signoff/pending.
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
