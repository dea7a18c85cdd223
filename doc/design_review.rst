Design review
=============

The architecture was reviewed before any design work by reviewers who had only the specification and the plan, and the plan was fixed for each fault they could show. This table keeps the result for the project: each finding's failing case, its severity, the fix or the reason for none, and the test or run that covers it. Findings R12 and R13 were found while the first two cells were built, and R14 while the shift model was built; no separate review has read them. S1 to S4 come from a second review of the plan, which worked cases by reading only. V1 to V6 come from a review of the changed verification plan (the spread of ``verify constraints`` points, pulse widths at the driver waveform's floor, the fault's failure line, the per-point I_D bound of ``verify tables`` and the bisection limits) by a reviewer who had only the specification and that plan, and who worked its cases by arithmetic. M6 to M10 continue the architecture review's second round (M1 to M5): a reviewer who had only the specification and the changed plan of the shift model, ``verify sigma`` and the CI Monte Carlo sample worked them with ngspice runs and numpy. P1 to P6 come from a review of the solver speed plan (device bypass, early stop of failing constraint trials, the bracket of a mismatch sample and the four-lane table lookup) by a reviewer who had only the specification and that plan, and who worked its cases by arithmetic. C1 to C5 are the architecture review's third round (constraint tables between points, the pushout rule at any sign, the reference bisection), entered here with the tests and runs that cover them. D1 to D8 come from a review of the changed plan for constraint grids, their between-point check and CI's rebuild, written after the first refinement runs, by a reviewer who had only the specification and that plan, and who worked its cases by arithmetic. E1 to E12 come from a review of the changed plan for the statistics, the sigma tables and the release library (CI's recomputation on the release's own draws with the release's arc shapes, the committed 100-sample ngspice reference of the read-back, the order rule, floor points and release shards) by a reviewer who had only the specification and that plan, and who worked its cases by reading. G1 to G5 are the architecture review's fourth round (the constraint search, the release of every arc, the response tables and the variation layer), entered here with the tests and runs that cover them. H1 to H8 come from a review of the changed plan for the constraint trials in the solver and in ngspice, the reference decks of ``verify sigma``, the refinement rule as built, the cache frame and CI's fault builds, by a reviewer who had only the specification and that plan, and who worked its cases by arithmetic, small scripts and ngspice runs. J1 is the miss of early and late sigma against the kit's Monte Carlo that started the change of the sigma rule, and J2 to J10 come from a review of that changed rule (normal, arc shape or own tail) and of ``verify monte-carlo`` by a reviewer who had only the specification and the plan, and who worked its cases with numpy simulations of 100-sample sets. K1 is the miss that sent whole sigma tables to their own tails, and K2 to K7 come from a review of that change by a reviewer who had only the specification and the changed plan, and who worked its cases with numpy simulations.

A finding whose part is not built yet names the part it waits for, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Table axes too narrow: sdlclkp_4 X12 holds V_SG = -1.8 V, floating stack nodes overshoot the rails.
     - high
     - V_GS -2.7 V to 2.7 V. The bounds test then found dlclkp_1 node a_381_369# at 2.431 V when GATE rises in 10 ps with CLK high, 0.63 V above VPWR, and a setup trial of sdfrtp_2 (SCE falling in 10 ps 50 ps after CLK rises) drove a scan-mux node more than 0.6 V below ground, so V_DS now ends at 2.7 V and V_BS and the junction axis run from -3.0 V to 0.9 V. An off-grid Newton iterate is a rejected step, and a converged solution off the grid is an error.
     - ``tests/grid_bounds.rs`` on the extremes that ``scripts/bounds_fixture.py`` reduced from ngspice transients of each cell at 10 ps and 1.5 ns and at the smallest and largest load.
   * - R2
     - Junction charge left out: 0.29 fF of ``capbd`` and ``capbs`` on dlclkp_1 GCLK against a 0.5 fF load.
     - high
     - Junction tables from ``capbd`` and ``capbs``, integrated to charges.
     - ``taildelay verify tables`` (C_BD, C_BS); signoff's arcs at 0.5 fF (dlxtn_1 GATE_N to Q fall passed at 0.5 fF).
   * - R3
     - A 1 mV settling rule on every node never holds, since floating stack nodes drift for microseconds.
     - high
     - A fixed 5 ns settle after the last preset edge, the same in the solver and in every ngspice deck. The 1 mV rule applies to outputs and storage nodes only, and the largest load of each cell is set by it (100 fF; at 130 fF GCLK was 1.27 mV short). Other nodes' drift is reported.
     - ``Setup::run_edge`` fails a run whose output or storage node is off its rail; the drift column of ``build/reports/characterise_tt.md``.
   * - R4
     - No clock-to-output edge at a latch's closing edge; a runt on a disabled clock gate passes.
     - high
     - Constraint rules per storage kind: the pushout rule on D to Q for the latch's setup and on CLK to GCLK for the clock gate's enable, the glitch rule on every output that should stand, setup included. With edges that run rail to rail in 50 ps (a 30 ps transition) and a 2 fF load, GATE falling 111 ps before CLK leaves a 0.956 V runt on GCLK in the solver (0.972 V in ngspice) and fails; at 116 ps the runt is 0.137 V (0.150 V) and passes.
     - ``disabled_clock_gate_runt_fails_setup`` and ``latch_setup_brackets_both_ends`` in ``src/arcs/constraint.rs``; signoff's arcs (setup, hold and pulse width items of both cells).
   * - R5
     - Late sigma misworded; the sigma check could not see a fault in the statistics or the writer.
     - high
     - Reworded sigma; ``verify sigma`` reads the written Liberty. Not built yet: mismatch and statistics.
     - Pending (``own:statistics``, ``own:verify-sigma``, ``own:fault:swapped-sigma``).
   * - R6
     - special_nfet_01v8 mismatch comes from its own model card, not from ``delvto``.
     - medium to high
     - ``taildelay draws`` prints ``vth0``, ``voff`` and ``toxe`` of each special_nfet_01v8 instance's own model card in its draw deck. Each sample's three shifts are swept together in ngspice (M6), and ``verify tables`` moves them on the model card. In 100 draws of dlxtn_1 and dlclkp_1 their spread lies within 0.95 to 1.04 of the kit's sigma (``build/reports/draws_tt.md``, 2026-12-20).
     - ``draws_repeat_in_batch_and_session_whatever_the_selection`` in ``src/mismatch/draws.rs`` and ``queries_name_instances_and_model_cards`` in ``src/testbench/draw.rs``; ``taildelay verify sigma``.
   * - R7
     - ``set rndseed`` in ``.control`` does not fix the draws.
     - high
     - ``.options seed=N``, N = 1000 times the cell's place in the committed list plus the sample, one draw deck per cell and sample. The deck does not change with the cells selected beside it, and ``verify sigma`` holds every draw that its reference deck prints again to the stored one within 1 µV (or 1e-6 of toxe's share).
     - ``draws_repeat_in_batch_and_session_whatever_the_selection`` in ``src/mismatch/draws.rs`` and ``seeds_follow_the_committed_list`` in ``src/testbench/draw.rs``; ``taildelay verify sigma``.
   * - R8
     - The half-sample mode jumps between near-equal sample sets.
     - medium
     - Kernel-density mode. Not built yet: statistics.
     - Pending (``own:statistics:tails``).
   * - R9
     - A failed sample or fit has no defined effect.
     - medium to high
     - A failure is stored with its reason and fails the point. In the solver a run that hits a limit or fails to converge returns an error naming the cell, arc, edge, slew, load and time, and records nothing. A failed sample run is kept in the raw samples with its reason and no value, marks its point failed, and makes ``characterise --samples`` end with an error that counts the failed runs. The statistics side is not built yet.
     - ``characterise`` stops on the first failed point; ``failed_run_is_kept_with_its_reason`` in ``src/samples/mod.rs``; pending (``own:statistics``).
   * - R10
     - Mismatch budget 12 times too small.
     - medium
     - Budgets are counted in runs and multiplied by measured times. The solver's time per transient is measured in ``doc/benchmark.md``, and the sample stage reports the wall and CPU time of each run in ``build/reports/samples_tt.md``.
     - ``doc/benchmark.md``; ``build/reports/samples_tt.md``; pending (``own:mismatch:samples``).
   * - R11
     - CI runs past 60 minutes on 2 cores.
     - medium
     - Each CI stage is timed and printed by ``.ci/run``. ``verify constraints`` runs one point per table in CI, with one ngspice model load per worker and a 5 ps largest step (a 1 ps step cost 2.4 times the CPU and moved no result by more than 0.1 ps). The planted fault runs it on dlclkp_1 alone, since the tables are keyed by every default cell's devices and serve any subset. Monte Carlo decks come later.
     - The stage times that ``.ci/run`` prints.
   * - R12
     - The solver applies a threshold shift as a shift of the gate voltage. ngspice's ``delvto`` also moves BSIM4's mobility field term, so for pfet_01v8_hvt near threshold (V_SG = 0.9 V and threshold + 0.15 V) the gate shift moves the current 1.01 to 1.20 times the 3 % bound away from ngspice at ±30 mV (19 of 36 shifted points over the six widths). In strong inversion it moves nfet_01v8's current only 0.57 times as much as ``delvto`` does, which is inside the bound at 30 mV but would understate a mismatch sigma.
     - high for mismatch
     - Each nfet_01v8 and pfet_01v8_hvt table carries a ``delvto`` response table: the log of the ratio between ngspice's current at a shifted ``delvto`` and the main table's current at the gate voltage moved by the same shift, on a 50 mV by 100 mV by 100 mV bias grid at nine shifts over plus and minus five sigma (R14). special_nfet_01v8's three drawn parameters are swept together per sample (M6). The solver multiplies the shifted main-table current by the exponential of the ratio. ``verify tables`` holds the change of I_D at -4.5, -3, -1, +1, +3 and +4.5 sigma of each drawn parameter, and at five joint shifts of special_nfet_01v8, within 5 % of ngspice's change or 10 nA, at nine points (subthreshold, near threshold and strong inversion in saturation and in the linear region, and in the last intervals of V_DS and V_BS), with ngspice moving ``vth0``, ``voff`` and ``toxe`` on the model card. In the run of 2026-12-20, 1006 of the 1008 shift rows pass; the worst per kind is 0.175 of the bound for nfet_01v8 ``delvto``, 0.062 for pfet_01v8_hvt ``delvto``, and 0.137, 0.128 and 0.135 for special_nfet_01v8 ``vth0``, ``toxe`` and the joint rows. ``voff`` passes everywhere but at V_BS +0.79 V, where W 0.39 misses by 1.03 and 1.06 of the bound, a listed miss.
     - ``taildelay verify tables``; tests ``shift_rows_bound_the_change_and_catch_a_wrong_response`` (a change flipped, 0.57 times, twice or 1.06 times ngspice's misses) and ``three_devices_against_ngspice`` (the plain gate shift misses ngspice's ``delvto`` change).
   * - R14
     - A response table at five shifts 2.5 sigma apart, as the architecture's Mismatch section plans it, misses ngspice's change of special_nfet_01v8's current under ``voff`` near threshold. At V_GS 0.7 to 0.9 V and V_DS 1.2 V the polynomial through the five shifts was 12 to 28 % off the change at one sigma, and ``verify tables`` failed 11 ``voff`` rows at up to 2.85 of the bound.
     - high for mismatch
     - Nine shifts 1.25 sigma apart, with the polynomial through all nine. The same study gave 0.1 to 0.3 % off. The ``delvto`` tables keep the nine shifts, and special_nfet_01v8 has since moved to joint sweeps (M6).
     - ``taildelay verify tables``; test ``curved_log_ratio_between_steps``.
   * - R13
     - ngspice's intrinsic charges ``[qg]``, ``[qd]``, ``[qs]`` leave out the gate overlap charge. Without it dlxtn_1 D to Q rise at 50 ps and 5 fF came out at 193.5 ps against ngspice's 260.4 ps.
     - high
     - The table deck ramps the gate of a copy of each device, integrates its gate current and subtracts the intrinsic charge, giving the overlap charge of one side against V_GD and V_GS. With it the same point gives 261.4 ps.
     - signoff's arcs (every delay and slew within 1.4 % of ngspice); ``doc/benchmark.md``.
   * - S1
     - One failed sample or fit at one point of an arc leaves the arc without sigma tables, which OpenSTA reads as no spread, and the list of open items is out of the timing user's sight.
     - high
     - Not built yet (statistics). The rule for that part: an arc with any failed sigma table is left out of the written Liberty and listed by name with its reasons, and the writer refuses an arc that lacks its early or late sigma tables.
     - Pending (``own:statistics:failed-points``).
   * - S2
     - The CI sample cannot fill every sigma table, so the committed Liberty would lack most of them, and the full release Liberty would never be judged.
     - high
     - Not built yet (mismatch). The release Liberty is to be committed and judged by signoff and ``verify sigma``, with CI recomputing a fixed sample of its sigma points against it.
     - Pending (``own:release:full-liberty``).
   * - S3
     - A clock-gate enable judged on GATE to GCLK fails a sound setup (GATE 300 ps early gives 400 ps against 1.1 times 100 ps), and an enabled hold with GCLK rising 30 % late passes the glitch rule.
     - high
     - Enable setup and hold with the gate enabled are judged on CLK to GCLK at most 1.1 times its settled value, beside the glitch and stored-value rules. At 50 ps transitions and 2 fF, GATE rising 300 ps before CLK passes (CLK to GCLK 85.95 ps against 86.2 ps), and GATE falling 107.62 ps before CLK with the gate enabled fails at 1.103 times the reference while GCLK still ends high.
     - ``enable_setup_is_judged_on_clock_to_gclk`` and ``enabled_hold_fails_on_a_late_gclk`` in ``src/arcs/constraint.rs``.
   * - S4
     - Constraint sigmas would be written but never compared with ngspice Monte Carlo, and the reference deck has no time for bisections.
     - high
     - Not built yet (mismatch). ngspice Monte Carlo bisection on the same draws, bracketed about the solver's value, for at least one point of each constraint kind, compared with the written sigma tables within its own time budget.
     - Pending (``own:verify-sigma``).
   * - V1
     - With the tables of a cell numbered one after another, rising and falling tables alternate, so every rising table of a cell got the same constrained-pin interval and a fault in the other interval of that edge was never checked.
     - medium
     - Each edge counts its own two-axis tables from the start of a block of interval pairs, the two edges from different blocks, and every block covers each interval of both axes. An edge with two or more tables now sees both intervals of both axes in every cell.
     - ``fixed_points_spread_over_every_interval`` and ``first_middle_and_last_intervals`` in ``src/verify/constraints.rs``.
   * - V2
     - Spread over the intervals, about half the pulse-width tables land on 428.6 ps, where the pulse sits at the waveform's floor of 714 ps in both simulators, so they are not compared and CI checks fewer pulse tables than before.
     - medium
     - A pulse width at the floor moves on to its table's next interval until one is compared, and a table left with no compared point fails the check.
     - ``table_needs_a_compared_point`` and ``pulse_at_the_floor_is_not_compared``; the CI run of ``verify constraints``.
   * - V3
     - A miss listed by name hides any later growth of the same miss: a listed 2 % error at a point could become a table 29 times too high and still pass.
     - medium
     - A ``verify-tables`` row must state its ceiling as "at most R of its bound", and a listed miss past it, or listed by a row with no ceiling, fails. The pfet_01v8_hvt shift row states 1.21, against a worst of 1.20 in the run of 2026-12-20.
     - ``ceiling_of_a_listed_miss`` in ``src/pending.rs``; ``misses_stand_only_where_the_list_names_them`` in ``src/verify/tables.rs``.
   * - V4
     - Linear interpolation of an exponential subthreshold current between grid lines 50 mV apart would miss the 1 % or 1 nA bound by about 20 times, so a sound table could fail.
     - low
     - None needed. The tables are cubic Hermite on a 25 mV V_GS grid, and in the ``verify tables`` run of 2026-12-20 the worst I_D point is nfet_01v8 W = 0.65 um at its subthreshold point, 0.46 of its 1 nA bound (0.65 % of its own current). A coarser grid would fail the same check in CI.
     - ``taildelay verify tables`` in CI.
   * - V5
     - The shifted-current floor of 10 nA keeps, for a 30 mV shift at a subthreshold point, the weakness that the per-point I_D bound removes.
     - low
     - The 30 mV check is gone. Its replacement bounds the change of I_D at plus and minus one and three sigma, and its subthreshold points sit 0.1 V under the threshold, where the changes are 0.08 to 0.25 µA (``taildelay verify tables``, 2026-12-20), so the 10 nA floor is at most an eighth of the change and the 5 % share sets the bound at the larger ones.
     - ``taildelay verify tables``; test ``bounds_take_the_larger_and_fail_just_past``.
   * - V6
     - The changed plan did not say what a bisection does when five doublings find no passing and failing pair.
     - low
     - Already handled: such a bracket fails the run with both ends and their verdicts in the message.
     - ``bracket_that_never_passes_and_fails_is_an_error`` in ``src/arcs/constraint.rs``.
   * - M6
     - special_nfet_01v8's three drawn parameters do not act separately, and the plan moved only one at a time in ``verify tables``. With W 0.36 and V_DS 1.8 V, all three at +1 sigma, the sum of the three separate log ratios put the current 9.5 % off ngspice at V_GS 0.685 V, and 41 % off at +2 sigma and V_GS 0.725 V. Over 150 draws of ``tt_mm`` the worst error of the sum was +31 % at V_GS 0.7 V.
     - high
     - Each sample's special_nfet_01v8 instances are swept in ngspice with all three drawn parameters on the model card, once over the response grid, in decks of 16 instances run in parallel and cached by deck (about 1.2 s per instance once the models are loaded). ``characterise --samples`` and ``verify sigma`` sweep them before the runs, and the separate ``voff`` and ``toxe`` tables are gone. ``verify tables`` adds joint rows at (+1, +1, +1), (-1, -1, -1), (+2, +2, +2), (-2, -2, -2) and (+2, -2, 0) sigma of (``vth0``, ``voff``, ``toxe``). All 90 joint rows pass, the worst at 0.135 of the bound.
     - ``taildelay verify tables``; ``special_shifts_need_a_joint_sweep`` in ``src/variation/response.rs``; ``deck_has_one_operating_point_per_step`` in ``src/verify/tables.rs``.
   * - M7
     - ``verify sigma`` judges the plain sigma only, which can pass a lost tail. A solver that gives 200 ps (1 + 0.15 z) against ngspice's 200 ps / (1 - 0.15 z) on the same draws has a sigma ratio of 0.91, while its 2-sigma late quantile is 29 % short.
     - medium
     - The per-sample gate already catches it. On the 100 normal scores the outermost samples lie 3.0 times the 5 % or 2 ps bound off, so the check fails. Early and late sigma, read back from the Liberty, come with the statistics.
     - ``a_linearised_tail_fails_sample_by_sample`` in ``src/verify/sigma.rs``; pending (``own:verify-sigma``).
   * - M8
     - A seed of 0 is skipped by ngspice 45 with only a warning ("Cannot convert 'option seed=0' to seed value, skipped!"), and the deck then draws from the clock.
     - medium
     - Seeds start at 1001, since cells count from 1 and samples from 1, and a sample of 0 is refused. The warning is now an error line, so such a deck fails.
     - ``seeds_follow_the_committed_list`` in ``src/testbench/draw.rs``; ``flags_error_lines`` in ``src/spice/runner.rs``.
   * - M9
     - The plan sized CI's sample as if on one core, and loads each draw deck twice (once to draw, once for the reference).
     - medium
     - The sample is sized from the stage times of a clean-clone CI run pinned to two cores, with the arithmetic in ``doc/benchmark.md``. The second load stays: it is the rerun that must print the same draws within 1 µV. dlclkp_1's reference runs outside CI, with its figures in ``doc/verify_sigma.md``.
     - CI's printed stage times; ``doc/benchmark.md``.
   * - M10
     - ``verify tables`` never reached the last interval of the shift axis (3.75 to 5 sigma) or of the bias axes. At -4.5 sigma the ``voff`` error was 0.63 of the bound against 0.12 at -3 sigma.
     - low
     - Rows at -4.5 and +4.5 sigma, and points in the last intervals of V_DS (2.66 V) and V_BS (+0.89 V). The response grid's bulk step went from 300 mV to 100 mV, since at 300 mV the ``voff`` rows in the last bulk interval missed by up to 4.6 times the bound. A point at V_BS +0.79 V, kept from that study, misses by 1.03 and 1.06 for W 0.39 ``voff`` and is a listed miss. The last interval of V_GS (2.65 to 2.7 V) is not reached: a -4.5 sigma ``delvto`` would move the lookup off the main grid.
     - ``taildelay verify tables``; pending (``own:verify-tables:shift/special_nfet_01v8_w390_l150/voff/forward-biased-bulk``).
   * - P1
     - The plan's bypass bounded only the voltage (2 mV per terminal). An exponential subthreshold current then takes a second-order error of e^x - 1 - x, 0.64 % at 4 mV of V_GS (gate up 2 mV, source down 2 mV) against 4e-6 at the old 50 uV, and Newton converges onto that linear model without seeing it.
     - high
     - A device is carried only where the current change that its last evaluation predicts is at most 1 % of its current plus 10 pA, as well as within the 2 mV window. At nfet_01v8 W 0.42 V_DS 0.9 V, moves of 0.5 to 1.9 mV each way at V_GS 0.45 and 0.55 V are now evaluated, and the moves that are still carried (V_GS 0.30 V, 46 pA) stay within 0.14 pA of the table. The bypass is a solver option, so a run with every device evaluated is product code.
     - ``bypass_window_and_share_just_inside_and_past`` and ``bypassed_subthreshold_current_stays_near_the_table`` in ``src/solver/circuit.rs``; ``bypass_keeps_delay_and_slew`` in ``src/samples/mod.rs``.
   * - P2
     - The plan's acceptance figures could not see a constraint shift: one transient's delay at 0.05 %, and a Liberty comparison with a 1 ps floor, which passes a 10 ps setup that moves by 0.9 ps.
     - medium
     - Constraint samples are compared with and without the bypass on the same shifts, within the bisection's 0.1 ps, at the slowest slews for dlxtn_1 setup (pushout rule) and hold (glitch rule). The reviewer's 20 paired samples per point were not run; the comparison covers one sample at two points.
     - ``bypass_keeps_constraint_samples_at_slow_slews`` in ``src/samples/mod.rs``; ``verify constraints`` and ``verify sigma`` in CI against ngspice.
   * - P3
     - An early stop is right only if the standing level, the threshold and the reference are fixed before the trial, and if the stop test sees accepted points only. The planned bisection test covered the pushout rule only, in the reviewer's reading.
     - low
     - The levels and the reference delay come from the reference trial, which always runs in full before any trial may stop. The transient calls its observer only after a step is accepted, which is read from ``src/solver/transient.rs`` and not tested on its own. The real bisection test covers dlxtn_1 setup (pushout rule) and hold (glitch rule), with the same value and trial count with and without the stop. dlclkp_1 and sdfrtp_2 removal are not in that test.
     - ``early_stop_keeps_latch_setup_and_hold``, ``glitch_stops_only_past_the_share`` and ``pushout_stops_only_past_the_limit_on_the_start_side`` in ``src/arcs/constraint.rs``.
   * - P4
     - A sample's bracket widens on one side only, so where the pass region is not a half-line it can return a far edge: passing from 3 ps up and in a pocket from -40 ps to 1 ps, with the nominal value at 2 ps, the outward rule returns -40 ps and the symmetric 50 ps bracket returns 3 ps.
     - medium
     - None yet. No cell has shown a pocket, but nothing looks for one either: the reviewer's scan of each nominal point over its measured spread is not built. The case is kept as a test that pins both answers, so a change of either rule is seen.
     - ``outward_bracket_takes_the_far_edge_of_a_pocket`` in ``src/arcs/constraint.rs``.
   * - P5
     - Nothing tested that the AVX2 and scalar lookups give the same bits, and CI on an AVX2 machine never runs the scalar path.
     - medium
     - Both kernels are called on 9,063 points of a table whose corners all differ, at grid nodes, in the first and last intervals and between, and compared bit for bit. The reviewer's non-uniform axis does not apply, since every axis is uniform by type (start, step and count).
     - ``wide_and_plain_lookups_give_the_same_bits`` in ``src/device/interp.rs``.
   * - P6
     - The plan gave evaluation counts but no time per transient and no count of points, so the 30-minute budget could not be checked from it.
     - low
     - The times per transient, per constraint trial and per sample, and the release projection from a measured whole-cell run, are in ``doc/benchmark.md``.
     - ``doc/benchmark.md``.
   * - C1
     - The between-point check of the constraint tables had no place in CI's budget: 15 ngspice trials of 60 to 90 ms per midpoint over every interval of 46 tables would take CI on 2 cores to 49 to 73 minutes.
     - high
     - The plan's fix was a fixed list of 8 points a table in CI and every interval in the release run. Measured, a point costs about 8 CPU-seconds, not about 1 (finding D2), so CI checks one point a two-axis table and two a pulse width, and ``--all`` checks every interval.
     - ``ci_points_cover_the_first_and_last_intervals`` in ``src/verify/constraints.rs``; CI's printed stage times.
   * - C2
     - Grid refinement need not end, and in CI it could move the grid: a table that jumps by J misses by J/2 at any width, and a 0.1 ps change of one bisection could add a point.
     - high
     - At most two added values per interval of the starting grid on each axis, then a table that still misses is left out and listed. Refinement runs in ``taildelay refine`` outside CI, and its axes are committed in the cell descriptions, which every run reads and checks (rising, finite, holding the starting grid).
     - ``refinement_of_a_jump_stops_at_its_cap`` and ``refinement_just_inside_and_past_its_share`` in ``src/arcs/grid.rs``; ``ConstraintSpec::grid``.
   * - C3
     - An allowance of 10 % of a sample's own reference vanishes near zero. dlclkp_1 at a 1.5 ns CLK transition failed 14 runs at 7 points in 100 samples ("the reference trial fails: delay -7.42 ps is 1.000 times the reference -7.42 ps").
     - high
     - The limit is the trial's own reference plus 10 % of the magnitude of the nominal reference at that point, the same for every sample, in the solver and in every ngspice bisection. An allowance under 1 ps fails the point.
     - ``pushout_at_a_negative_reference`` and ``allowance_just_past_the_floor`` in ``src/arcs/constraint.rs``; the 100-sample run of dlxtn_1 and dlclkp_1 in ``doc/benchmark.md``.
   * - C4
     - A correlation bound of 0.9 fails correct runs near its floor, while the plain sigma bound of 1 ps passes a solver that ignores mismatch on the slews.
     - medium to high
     - Wherever ngspice's sigma is at least 0.5 ps, the paired samples' correlation must be at least 0.9 at 100 samples and 0.8 below that. The report gives the correlation and the slope beside each sigma ratio.
     - ``a_constant_solver_fails_the_paired_rule``, ``paired_bound_just_inside_and_past``, ``paired_floor_just_under_and_past`` and ``correlation_and_slope_against_a_hand_calculation`` in ``src/verify/sigma.rs``.
   * - C5
     - Different bracket starts find different edges where every trial agrees, and a start at the solver's answer confirms a far pocket edge.
     - medium
     - Both simulators bisect from one bracket fixed before either runs: a sample's bracket about the solver's nominal value of the state, a nominal point's from the characterisation's own start (``bisect_state``).
     - ``two_starts_find_two_edges_one_bracket_finds_one`` and ``a_bracket_at_the_solver_answer_confirms_its_pocket`` in ``src/verify/constraints.rs``.
   * - D1
     - CI would copy three quarters of the refined constraint points from the committed library and hold them to themselves, so an added row one index off would never be seen, and a recomputed corner can carry a bilinear weight of only 0.29 at a check point.
     - high
     - CI characterises every point of a fixed sample of cells afresh (dlxtn_1, which it draws, and dlclkp_1, which carries the enable-latch fault), and in the other cells every delay and slew point and the constraint points at the first, middle and last starting slew. The rest of those cells' constraint points come from the committed release library on the same axes, and the README says so. A missing table or axis value fails the run.
     - ``committed_value`` in ``src/characterise.rs``; CI's ``characterise tt`` stage; signoff's ``[[rebuilt]]``.
   * - D2
     - The CI budget was understated: the only 2-core measurement gives 9 s of wall time a point, so 108 points take at least 974 s, and CI would reach 43 to 50 minutes before the statistics and the timed paths.
     - medium
     - One point a two-axis table in CI, the first interval of one axis with the last of the other, alternating over a cell's tables of each edge, and the first and the last interval of a pulse width, whose last interval sits at the driver waveform's shortest pulse (the first clean-clone CI run found two pulse tables with no compared solver figure when they had one point). The release run checks every interval.
     - CI's printed stage times in ``doc/benchmark.md``.
   * - D3
     - Refinement and the release check judged the same midpoints, so the check saw no unseen points. With a step inside an interval, the true worst error is 1.4 times the worst checked one.
     - high
     - Refinement judges the points a quarter and three quarters of the way through each interval on a log scale, and splits a failing cell at its geometric midpoint. The check uses the geometric and the arithmetic midpoints of the final grid.
     - ``refinement_judges_quarter_points_not_midpoints`` in ``src/arcs/grid.rs``.
   * - D4
     - Refinement and leaving out are judged against the solver, while the gate is against ngspice, so a kept table at 0.69 of the bound fails the gate with a solver error of 1.55 %.
     - medium
     - Refinement keeps splitting down to 0.4 of the bound, which leaves 0.6 for the solver. A table that the release run's ``--all`` check finds outside its bound is left out and listed like one that misses at the cap. Not done in full: the ``--all`` run of this landing covers dlclkp_1 only.
     - ``taildelay verify constraints --all`` (``doc/benchmark.md``).
   * - D5
     - A pulse width at the driver waveform's floor was said to have no defined result.
     - medium
     - No change. A trial narrower than the shortest pulse fails by construction, so the bracket's lower end fails and the bisection ends on the floor. Such a point's solver figure is not compared, its table figure is.
     - ``pulse_at_the_floor_compares_only_the_table`` in ``src/verify/constraints.rs``.
   * - D6
     - A left-out table would either break CI's lookup or go stale.
     - medium
     - The table keeps its axes in the cell description with ``left_out`` and its miss. CI characterises it and checks its solver figure against ngspice at its point, and ``taildelay liberty`` fails unless ``signoff/pending`` lists it.
     - ``left_out_table_is_listed_not_judged_on_its_table`` in ``src/verify/constraints.rs``.
   * - D7
     - The release run's cost left out the ``--all`` check (16.6 to 33 CPU-hours at 8 CPU-seconds a point) and the side states of the scan flops.
     - low
     - Counted in ``doc/benchmark.md`` from measured costs of 6.9 to 26.9 CPU-seconds a point: 25 to 96 CPU-hours for the ``--all`` check of every table.
     - ``doc/benchmark.md``.
   * - D8
     - The changed plan did not say where CI gets its constraint sigma tables on the refined grids.
     - low
     - CI's sample points of a constraint table are the first, middle and last starting slew of each axis, which refinement never moves (``select_constraint``). The sigma tables come with the statistics.
     - Pending (``own:liberty:ocv_sigma``).
   * - E1
     - ngspice's early and late sigma in the read-back use the arc's committed mode and shapes, so a fault in the shape pooling moves both sides alike and cancels (for example a late shape of 2 where the samples call for 1.3).
     - medium
     - Kept: a free shape fitted to one reference point's 100 samples spreads about 19 % on normal data (M1) and would make the 20 % bound a draw. The pooling is held instead by tests that recover known shapes per side and fail with the sides exchanged. The read-back does not catch a shape fault, and the closing note of the landing says so.
     - ``pooled_shapes_recover_each_side``, ``normal_scores_agree``, ``limits_of_shape_and_side`` in ``src/stats/tests.rs``.
   * - E2
     - CI reads the shapes from the committed file, so a planted patch to the pooling is inert in CI.
     - medium
     - The same tests as E1 run in CI's ``cargo test``.
     - ``pooled_shapes_recover_each_side`` in ``src/stats/tests.rs``.
   * - E3
     - A threshold of three times the clean run's worst paired difference cannot fail on that run, and one poor point raises it for every arc, so a swap with a 0.4 ps gap can pass.
     - medium
     - Kept as the specification's order rule (a threshold from the measured spread of the paired difference). The swap fault is caught or listed with its skew, both sigmas and the threshold. A per-point threshold from ngspice's own sampling spread is not built.
     - ``bound_and_order_just_inside_and_past`` in ``src/verify/readback.rs``; the ``swapped_sigma`` fault or its row in ``signoff/pending``.
   * - E4
     - Sigma is judged at dlxtn_1's reference points only, so a swap on another cell's arc is unseen.
     - medium
     - CI also reads back dlclkp_1's sigma against its committed 100-sample reference without a fresh run. Arcs of the other three cells have no reference points; a swap there stands in ``signoff/pending`` as a miss.
     - CI's ``verify sigma`` stage (``--read-back dlclkp_1``).
   * - E5
     - CI reruns 30 of the 100 committed draws, so the other 70 are never compared with the kit in CI.
     - low
     - The 30 are samples 1 to 30. Samples 31 to 100 were compared with the kit's decks in the release's 100-sample reference run only, and the README says so.
     - ``doc/verify_sigma.md``; CI's ``verify sigma`` stage.
   * - E6
     - The CI budget has almost no headroom.
     - medium
     - The clean-clone run on two cores is timed stage by stage and kept in ``doc/benchmark.md``.
     - ``doc/benchmark.md``.
   * - E7
     - The read-back's reference points might all lie on the grid.
     - low
     - The delay points lie at 77 ps and 4.3 fF and the constraint points at 35 ps on both pins, off the grid in both axes. None lies in a last interval, which the interpolation's own test covers.
     - ``interpolation_off_the_grid_and_in_the_last_interval`` in ``src/verify/readback.rs``.
   * - E8
     - The read-back interpolates with the project's own code, so a transposed template would pass it while OpenSTA reads the table transposed.
     - medium
     - Not built: no run compares the read-back with a sigma that OpenSTA reports through the written library. The writer's templates name input_net_transition as variable_1, which a writer test holds.
     - Pending (``own:readback:opensta-lookup``).
   * - E9
     - One sample near the floor replaces the late fit with the plain sigma, which can lie 17 % under the late fit.
     - low
     - Kept as the design says: a floor point's tables hold the plain sigma, and the statistics report lists every floor point with its count of samples above the floor.
     - ``floor_within_and_past_its_margin`` in ``src/sigma/tests.rs``; ``build/reports/statistics_tt.md``.
   * - E10
     - Floor status is not defined for ngspice's reference samples.
     - low
     - The reference pulse widths lie at 35 ps, where the shortest pulse is about 58 ps against widths of about 160 ps, so no reference sample reaches the floor. A reference point at the floor is not handled and would be judged as a fitted point.
     - ``doc/verify_sigma.md``.
   * - E11
     - An arc whose release samples were not run is listed as an open item instead of failing.
     - medium
     - Every arc without sigma tables is left out of the written library, and ``taildelay liberty`` fails unless ``signoff/pending`` names it, with the reason that its release samples were not run and their cost. A list of expected shards is not built.
     - ``liberty`` in ``src/main.rs``; ``signoff/pending``.
   * - E12
     - Shards are merged without checking that they come from the same build.
     - low
     - Not built in the merge. Every shard of the release ran from one build, whose commit the release note names.
     - ``doc/release.md``.
   * - G1
     - The triangle rule of the release check passes a point that misses ngspice: dlclkp_1 GATE setup at GATE 122 ps and CLK 987 ps (last interval), table 151.5 ps, solver 153.0 ps, ngspice 160.0 ps, while the four ngspice points chosen by the table's distance from the solver lie at faster clocks, where the solver is within 0.5 ps of ngspice, so the rule adds 1.5 and 0.5 ps against an 8.0 ps bound.
     - high
     - ngspice runs at the farthest point of every interval strip, and each solver-only point adds the larger solver-to-ngspice distance of its own two strips.
     - Not built yet. It waits for the release check of the release library, which stands in ``signoff/pending`` as ``own:release:between-points-all``.
   * - G2
     - Two margin-stepped searches from one bracket end at different pocket edges: runt edge at 115.6 ps in the solver and 115.9 ps in ngspice, a failing pocket from 124.5 to 125.0 ps, and margins of -0.68 and -0.75 V at 111.5 ps send the solver to 127.6 and 124.2 ps and ngspice to 127.9 and 124.7 ps, so they end at 115.6 and 125.0 ps with every verdict agreeing.
     - high
     - The search stays plain halving from the shared bracket. A cheaper trial (ending at rest, a quiet step ceiling, faster lookups) changes no probe.
     - ``shared_halving_parts_only_at_a_disagreeing_trial`` in the constraint search (G2's case over 320 shared brackets: the probes agree up to the trial between the two edges, and the ends lie at most 0.3 ps plus the resolution apart); ``outward_bracket_takes_the_far_edge_of_a_pocket``; ``two_starts_find_two_edges_one_bracket_finds_one`` and ``a_bracket_at_the_solver_answer_confirms_its_pocket`` in ``verify constraints``.
   * - G3
     - The margin-stepped search saves almost no trials (10.4 and 12.9 trials against 12.0 for halving over 2,000 bracket centres), so CI stays near the hour on 2 cores.
     - high
     - The search is budgeted at today's trial count, and the cost falls through the trial: solver trials end once the cell is at rest and step up to 200 ps where every input is flat and no node moved, the lookups skip zero weights and fuse their products, ngspice trials restart from the settled state, and the CI stages are cut on their own figures with no check shortened.
     - ``trials_keep_the_values_of_the_full_window_build`` and ``restarted_trials_match_whole_ones`` in ``cargo test``; the Solver benchmark's sections Constraint trials side by side, ngspice trials and CI stages on two cores; CI's printed stage times on 2 cores.
   * - G4
     - The halving test refused the extra grid values to a kinked table: a slowest-state table whose two side states cross 40 ps into the last clock interval, with slopes 0.4 ps/ps apart, misses by 8 ps at widths of 850, 425, 212 and 106 ps, so the first split does not halve the miss and the table is left out at 1.07 of the bound.
     - medium
     - Before the halving, a table gains a value where its largest side state changes and the two states' crossing, placed where their difference interpolated linearly in the slew changes sign, would kink it by more than 0.4 of the bound (p q / (p + q)), and where the rule that binds the largest state changes (pushout, glitch or the driver waveform's floor), placed by eight solver bisections along the grid line, at most two such values per starting interval and axis. The halving then adds two values per starting interval and two more while every split has at least halved its cell's miss, and a table left out at the cap carries its cause, a jump or a curve at the cap. sedfxtp_1's SCE hold for the rising edge, whose side states cross in the last clock interval, went from 1.21 of the bound to 0.60 with four crossing values.
     - ``kinked_slowest_state_passes_with_its_crossing_value``, ``crossing_value_only_past_the_share``, ``rule_change_is_narrowed_by_bisection``, ``pulse_width_rising_off_its_floor``, ``smooth_curve_earns_its_extra_values_and_stops_past_them``, ``refinement_of_a_jump_stops_at_its_cap``, ``cause_just_past_the_jump_share`` and ``halving_test_just_past_half`` in the constraint grids; ``failing_trials_name_the_rule_they_break`` in the constraint search; the refine run of the seven left-out tables in the Solver benchmark's Constraint grids section.
   * - G5
     - ``variation/`` and ``device/`` would import each other, since a response table divides ngspice's current by the main table's current at the shifted gate.
     - low
     - The drawn parameters, the shifts and the response tables are in ``src/variation/``, above ``device/``, which imports nothing from it, and the solver multiplies the two lookups.
     - The module layout: no ``use crate::variation`` or ``use crate::mismatch`` in ``src/device/``, read at review.
   * - H1
     - An ngspice restart takes its ``.ic`` values four largest steps before the first event, so a trial whose first event lay later than the settle's would restart from a state in which its own first edge had already begun, and the time-point check could not see it: dlxtn_1 at 2 fF with D at 6.100 ns restarted from the values at 6082.50 ps of a settle whose D rose at 6.000 ns crossed Q's 50 % point 4.35 ps early.
     - high, for the plan as written
     - The settled state is keyed by every input's waveform up to the first event and by that event's time, and the earlier event of every trial starts exactly where the settled prefix ends, so a trial whose first event lies elsewhere settles afresh and no trial restarts from another prefix. The check of node voltages at the landing point that the review proposed is not built.
     - ``a_later_first_event_settles_afresh`` and ``restarted_trials_match_whole_ones`` in the ngspice constraint trials; the verify constraints report identical at 0.001 ps over CI's 62 points with restarts (Solver benchmark, ngspice trials).
   * - H2
     - Every circuit rebuild of a loaded tt_mm session draws the mismatch again, and the draws are compared only before and after a sample's runs: a bare ``reset`` moved X15's ``delvto`` from -45.7 mV to +73.4 mV, and a later seeded rebuild restored it bit for bit, so trials between the two would run on other draws unseen.
     - medium
     - Every rebuild of a session goes through one call that sends ``setseed N`` before ``reset`` whenever the session carries a seed, and no other ``reset`` is sent. The draws are not compared after each rebuild.
     - ``Session::rebuild``; the test of draws that move over a sample's runs in ``verify sigma``.
   * - H3
     - The refinement judges a side-state crossing by its kink on the grid lines, so states that cross diagonally across a cell (along x + y = 1.02, slope change 20 ps) show 0.196 of the bound on the edges while the cell misses by 2.55 of it, and a split along one axis leaves the same kink (0.98 of the miss), so the table is left out at 1.28 of the bound.
     - medium
     - Not fixed. No table of the refine run of 2026-12-21 was seen to do this, and the refined grids are not committed. It stands in ``signoff/pending`` as ``own:refine:diagonal-crossing``.
     - None yet.
   * - H4
     - The cause recorded for a table left out at the cap (a jump where the split left at least 0.9 of its parent's end values) is wrong both ways: H3's continuous kink gives 1.0 and is called a jump, and a 3 ps step on a 1 ps background gives 0.875 and is called a curve.
     - low
     - Not fixed, with H3.
     - None yet; ``own:refine:diagonal-crossing``.
   * - H5
     - The fused products of the table lookups were called an exact rewrite, but a fused multiply-add rounds differently (0.1 x 10 - 1 gives 0 unfused and 5.55e-17 fused), and one flipped verdict in a pocket moves a constraint by the pocket's width.
     - low
     - It is described as a change of rounding. Over the side-by-side runs all 720 sample values and 1,273 nominal side-state values were the same, and delays and slews moved by at most 1.0e-9 ps.
     - ``trials_keep_the_values_of_the_full_window_build``; the Solver benchmark's Constraint trials side by side; signoff's ``[[rebuilt]]`` on CI's library.
   * - H6
     - A tolerance of 1 uV cannot catch a wrong ``toxe``, whose sigma is 6.2e-11 m.
     - low
     - No fault: ``toxe`` is drawn, stored and compared as a share of its nominal value, within 1e-6 of that share, not in metres.
     - The draws comparison of ``verify sigma``.
   * - H7
     - The CI budget of the change was not added up on one basis, and the stage figures leave a margin of 2 to 5 minutes under 45.
     - low
     - One clean-clone run on 2 cores gives the figure.
     - CI's printed stage times; ``doc/benchmark.md``, Clean-clone CI run.
   * - H8
     - The counts of left-out tables differ between the plan (six) and the change (seven), and four crossing values stand in one table where the cap allows two per interval and axis.
     - low
     - Seven tables were left out: six at the first rule's cap and dlclkp_1's GATE setup for the falling edge against ngspice. sedfxtp_1's SCE hold has two crossing values on each axis (related 1028.7 and 1238.8 ps, constrained 819.3 and 915.4 ps).
     - ``signoff/pending``; the Solver benchmark's Constraint grids.
   * - J1
     - sdfrtp_2 shipped early sigma 2.415 ps at RESET_B to Q fall slew when CLK (863.1 ps, 1.357 fF) against 5.895 ps from 2,000 samples of the kit's Monte Carlo, and late 14.49 ps at CLK to Q rise when !SCE against 11.05 ps.
     - high
     - Early and late sigma come from the normal fit, the arc's fit or the point's own 1,000 tail samples (``doc/statistics.md``, Early and late sigma).
     - ``verify monte-carlo`` on ``liberty/taildelay_tt_monte_carlo_sdfrtp_2.csv`` in CI.
   * - J2
     - The normal branch ships the normal fit wherever Jarque-Bera does not reject at n = 100. Delays 1 / (1 - 0.08 z) (skew 0.51) slip under it in 66 % of sets, and their late sigma then ships a median 24 % low.
     - high
     - Not fixed; it stands in ``signoff/pending`` as ``own:statistics:normal-branch-skew``. The normal fit is taken about the mean, so the mean's shift from nominal parts early and late; with it, 70.2 % of 400 such sets slip under 5.991 and ship a late sigma a median 22.5 % low. At the seven points of the normal branch that ``verify monte-carlo`` holds, in all five cells, whose 100 samples showed skews of 0.01 to 0.53, 2,000 samples of the kit's Monte Carlo gave skews of -0.06 to 0.23, and the written sigma lay within 0.83 of the bound.
     - ``normal_branch_misses_a_skewed_delay_that_jarque_bera_lets_through``; ``verify monte-carlo`` on the files of all five cells.
   * - J3
     - The arc-shape branch keeps the pooled fit that spreads on normal data, and the Jarque-Bera gate hands it the sets that spread most: on normal data the 3.6 % of sets that reject ship a median error of 33 %.
     - high
     - Not fixed; it stands in ``signoff/pending`` as ``own:statistics:arc-shape-spread``. The branch serves 429 of the release's 5,327 fitted points.
     - ``verify monte-carlo`` at dlxtn_1 D to Q rise, row 3 (Jarque-Bera 16.6): early and late within 0.12 and 0.81 of the bound.
   * - J4
     - The departure test has little power, because the fitted model it tests against was fitted to the same draws: a 3 % second mode on every point of an arc is judged against a shape that already holds it.
     - high
     - Not fixed in general; it stands in ``signoff/pending`` as ``own:statistics:departure-power``. In the release 16 points of sdfrtp_2 RESET_B to Q fall slew depart, and every point of their two tables takes its own tail (K1).
     - ``verify monte-carlo`` at RESET_B to Q fall slew when CLK, rows 8, columns 1 and 2.
   * - J5
     - The own tail rests on the solver's samples, which only the nominal runs hold to ngspice, and its type 7 point of 1,000 samples has a bias of -3.4 % and a spread of 7.2 % on normal data.
     - medium
     - The solver's tail is held to the kit's Monte Carlo at eight of the 288 own-tail points. 1,000 samples are kept, since 5,000 would take about five times the draws and joint sweeps of the tail run (doc/release.md).
     - ``verify monte-carlo`` at RESET_B to Q fall slew when CLK.
   * - J6
     - CI checks the rule against itself: ``[[rebuilt]]`` and the read-back of ``verify sigma`` apply the same branches to the same draws, and ``verify monte-carlo`` covered sdfrtp_2 alone.
     - high
     - ``verify monte-carlo`` now holds 16 points in all five cells to the kit's Monte Carlo of 2,000 samples or more each, and CI reruns the nominal runs and the first 4 samples of every file. Constraint points are not covered; ``own:verify-monte-carlo:constraints`` stands as not built.
     - CI's stage ``verify monte-carlo``.
   * - J7
     - The read-back can take another branch for ngspice's samples than the library took for the solver's, and 95 % of such flips in a simulation differed by more than 20 %.
     - medium
     - Not fixed. In this release's read-back ngspice's samples at dlxtn_1's D to output rise delay reach a Jarque-Bera of 7.55 and take the arc shape (late 8.331 ps), while the Liberty there interpolates normal-fit grid points (late 7.482 ps); the figure passed at 0.510 of the bound. A flip past the bound fails the figure.
     - ``verify sigma`` read-back of dlxtn_1 and dlclkp_1.
   * - J8
     - The planted swap of early and late would change no value on an arc of the normal branch with the mean on nominal.
     - medium
     - The swap is planted on sdfrtp_2 RESET_B to Q fall slew when CLK, whose points all take their own tails, so early and late differ there.
     - signoff's ``swapped_sigma`` fault, caught by ``[[rebuilt]]``.
   * - J9
     - The tail samples are not kept, and the report covers only the 100 samples.
     - medium
     - The raw tail samples are kept as the 100-sample ones are, in ``build/mc/tail/CELL.csv`` of the run, and neither is committed. The statistics report lists every departing point with its tail count and shipped sigma.
     - ``build/reports/statistics_tt.md`` of the run.
   * - J10
     - Figures of the plan were wrong: a set of 100 holds 4 or more samples of a 3 % mode with a chance of 0.353, not 0 to 3; 40 % was the worst of 40 sets, and 3,000 sets reach 107 %.
     - low
     - The guide gives the median, 90th percentile and worst of the 40 sets of its own test, and no count of second-mode samples.
     - ``pooled_normal_points_spread_their_fitted_tails``.
   * - K1
     - sdfrtp_2 RESET_B to Q fall slew kept the pooled arc shape at 121 points of two tables that held departing points, and the kit's Monte Carlo put three of them 1.38 to 1.60 of the bound off.
     - high
     - Every point of a sigma table that holds a departing point takes its own 1,000 tail samples (``doc/statistics.md``, Early and late sigma).
     - ``verify monte-carlo`` on ``liberty/taildelay_tt_monte_carlo_sdfrtp_2_reset*.csv`` in CI.
   * - K2
     - The pooled shape rests on the 100 shared draws, so every arc-shape point of a table carries the same error, which the departure test cannot see. With the case's shapes and the mode held true, one side of a point missed 20 % in 59.9 % of 2,000 simulated sets.
     - high
     - Not fixed; it stands in ``signoff/pending`` as ``own:statistics:arc-shape-spread``. 429 points of 24 sigma tables still take the branch.
     - ``verify monte-carlo`` at dlxtn_1 D to Q rise, row 3.
   * - K3
     - The departure test has no power against a short late side. Points with a true late shape of 3 or 4 judged against the pooled 1.31 departed in 1.7 % and 2.2 % of sets, against 2.4 % for points drawn from their own model, and shipped a late sigma a median 49 % and 65 % high.
     - high
     - Not fixed; it stands in ``signoff/pending`` as ``own:statistics:departure-power``. In the release the test fired in 2 of the 77 sigma tables, both of sdfrtp_2 RESET_B to Q fall slew.
     - ``verify monte-carlo`` at eight points of those two tables.
   * - K4
     - A point under 5.991 in a departing table kept the normal fit. Where 1.4 % of samples lie 20 ps early, 22.9 % of 100-sample sets fall under 5.991 and ship an early sigma a median 76 % low.
     - high
     - Fixed: every fitted point of a departing table takes its own tail, whatever its Jarque-Bera, so 151 normal-branch points of the two tables moved to own tails.
     - ``a_departing_point_sends_its_whole_sigma_table_to_own_tails``.
   * - K5
     - 1,000 tail samples put the type 7 0.135 % point at rank 2.35. A point with the pooled shapes missed the 20 % bound on one side in 9.35 % of 20,000 simulated sets, and a normal point in 1.28 %. 3,000 samples bring the first to 0.39 %.
     - high
     - Not fixed; it stands in ``signoff/pending`` as ``own:statistics:tail-count``, since 3,000 samples at 288 points would take three times the tail run's draws and joint sweeps.
     - ``verify monte-carlo`` at eight own-tail points.
   * - K6
     - The reference of ``verify monte-carlo`` is loose near the bound: at 2,000 samples a written late sigma 25 % low passed in 31.6 % of simulated sets and one 25 % high in 18.7 %.
     - medium
     - Not fixed. The reviewer also held that no normal or arc-shape point is held to the kit's Monte Carlo, which is not so: the committed files hold seven normal-branch points and one arc-shape point besides the eight own-tail points.
     - ``doc/release.md``, Checks of the release.
   * - K7
     - CI recomputes no tail sample, so a fault in the tail path (every deck on one seed) would pass CI while the committed library holds its sigma. The reviewer also held that a subset can draw other departure bands than the full run.
     - medium
     - Not fixed for the tail path. No fault for the bands: every point's band is drawn from one fixed seed, so a point's verdict does not depend on which other points are computed.
     - ``verify monte-carlo`` against the kit's Monte Carlo; signoff's ``[[rebuilt]]``.
