# Solver benchmark

The benchmark times one table point in the taildelay solver and in ngspice, and compares the delay and slew that each one measures. Both simulators see the same stimulus. The ngspice deck drives every input with a PWL source that holds exactly the points of the solver's waveform, so the operating point at t = 0, the preset toggles and the 5 ns settle are the same in both. Delay and slew are measured by the same code for both, from the input's 50 % crossing to the output's 50 % crossing and between the 20 % and 80 % crossings.

## How each simulator is timed

| | taildelay solver | ngspice |
|---|---|---|
| runs | the given count, one after another in one thread | the same count of `tran` commands in one session |
| time of a run | wall time of one run, operating point included | difference between successive cumulative `rusage trantime` counts |
| reported time | median over the runs | median over the runs |
| options | solver defaults (step from 0.05 ps to 20 ps) | `klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`, `tran` step 1 ps, largest step 20 ps |
| stop | when the output has passed 80 % and lies within 2 % of its final rail | the solver's output 50 % crossing plus three of its output slews, and at least one output slew after the input edge ends |

The ngspice transient time excludes the model load, which is paid once per session. The model load figure is the wall time of the whole session less the sum of the transient times, so it also holds the parsing of the deck and the writing of the output.

The goals are at most 5 ms per solver transient and a solver at least 200 times faster than ngspice's transient.

## Running it

You run the benchmark from the crate root with:

```
cargo run --release --locked -- bench --repeats 7
```

It runs sky130_fd_sc_hd__dlxtn_1, arc D to Q with the output rising, at the fourth of seven geometric slews from 10 ps to 1.5 ns (122.47 ps) and the fourth of seven geometric loads from 0.5 fF to 100 fF (7.071 fF). It needs the device tables of the default cells, and builds them in ngspice when the cache does not hold them. You should run it on an otherwise idle machine, because both figures are times. Neither figure is steady on this machine, so a single run says little and you should quote the range of several. Within one run the seven solver times lie within about 10 % of each other, but the median moves by up to a factor of two between runs that follow one another, and the ratio moves with it.

## Results

The runs below were made on 2026-12-20 between 14:40 and 14:43 UTC with `taildelay bench --repeats 7`, on this machine (8 cores, otherwise idle), with ngspice-45 and the build of commit 1438691. Five runs followed one another as the command is given, and five more ran pinned to one core with `taskset -c 3`. Delay and slew were the same in every run.

| runs | solver time per transient, median of 7 (ms) | ngspice transient (ms) | ngspice over solver |
|---|---|---|---|
| five, as given (14:40:53 to 14:41:35) | 4.47 to 7.27 | 62.4 to 77.6 | 10.7 to 13.9 |
| five, pinned to one core (14:41:45 to 14:42:22) | 4.28 to 5.29 | 62.4 to 89.3 | 12.3 to 20.4 |

| comparison | value |
|---|---|
| solver delay against ngspice | -0.175 % |
| solver slew against ngspice | -0.196 % |

| goal | limit | measured over the ten runs | result |
|---|---|---|---|
| solver time per transient | at most 5 ms | 4.28 to 7.27 ms, median 4.72 ms, three runs above 5 ms | not met in every run |
| solver speed against ngspice | at least 200 times | 10.7 to 20.4 times | not met |

The build of commit ce3332d, before this work, run alternately with the build of commit 0475445 on one core (13:57 to 13:59 UTC, with other runs on the remaining cores), gave 12.6 to 14.2 ms against 4.9 to 8.2 ms. On the same arc and point the measured edge now takes about 3,300 device evaluations in 440 Newton iterations, against about 5,000 before.

## What changed the speed

Each change below was measured on its own where the table gives a figure. The machine's own spread is large, so figures of one pair of runs say little on their own, and the whole-run comparisons further down are the ones to quote.

| change | before | after | run |
|---|---|---|---|
| Newton and LU without allocation in the step loop, and an LU of its own in place of nalgebra's | 13.4 to 16.5 ms a transient | 9.3 to 10.7 ms | `taildelay bench`, solver only, three alternating pairs, 13:01 UTC, together with the next row |
| Hermite weights computed directly inside an axis, and the tricubic lookup of four quantities in AVX2 lanes where the processor has them | 420 to 460 ns a lookup | 320 to 340 ns | a loop over 400 points of a table of the main grid's size, outside the project |
| device bypass raised from 50 uV to 2 mV | about 5,000 device evaluations in the benchmark's edge | about 2,200 | `taildelay bench`, one run each |
| bypass only where the predicted current change is at most 1 % of the current plus 10 pA (design review P1) | about 2,200 evaluations; 453 to 458 ms per sedfxtp_1 constraint sample | about 3,300; 539 to 566 ms | `taildelay bench`; `characterise --cells sedfxtp_1 --samples 2`, two alternating pairs, 13:50 to 13:54 UTC |
| failing constraint trials stopped once the failure is settled | 266 to 271 ms per dlxtn_1 constraint sample | 192 to 210 ms | `characterise --cells dlxtn_1 --samples 2`, two runs each on three cores |
| sample brackets of 3 % of the slews, widened on one side | 12 trials at a point inside 50 ps | 8 to 13 | counted, not timed on its own |
| minimum-degree node order and sparse rows in the LU | sedfxtp_1 nominal in 24.3 s | 22.3 and 26.4 s | `characterise --cells sedfxtp_1`, six workers; no change beyond the spread |
| the cell's own subcircuit in each deck instead of the whole cell library | 9.3 s a draw deck | 9.0 s | `taildelay draws`, four decks at a time |

A constraint trial of sdfrtp_2 (the nominal characterisation of the cell on one core, 2,559 trials, 14:43 to 14:46 UTC, both builds side by side on two cores) took 41.4 ms with the build of commit ce3332d and 21.6 ms with the build of commit 1438691.

## Constraint grids

Constraint tables start from five transitions on each axis, geometric from 10 ps to 1.5 ns, and `taildelay refine` grows them in two stages against the solver's own bisections. Each bisection of a point gives every side state's value and the rule that its failing end broke: the pushout rule (late, or never switching), the glitch rule (a move where the output should stand, or a switch that leaves or never reaches its level), or the floor (the two edges cannot be placed, as below a pulse's shortest width). The table holds the largest state, so it kinks wherever the largest state or its rule changes.

The first stage places values at those kinks before any halving. Where the largest state changes between two neighbouring grid values, its crossing with the other state is placed where their difference, interpolated linearly in the slew, changes sign. Both states' values at the two ends are already known, so this costs no bisection, and for states that are straight across the interval it is exact. A value goes there only if the kink would miss by more than 0.4 of the 5 % or 2 ps bound. With states straight across the interval the kink misses by pq / (p + q), where p and q are the margins by which the state that loses at each end trails the larger one. Where the rule of the largest state changes instead, there is no second function to interpolate, so eight solver bisections along that grid line narrow the change to 1/256 of the interval on a log scale, and a value goes in the middle of what is left. A rule change takes a value only where the grid cells beside the line miss by more than 0.4 of the bound. Each interval of the starting grid takes at most two such values on each axis.

The second stage is the halving. Wherever the bilinear value a quarter or three quarters of the way through an interval, on a log scale, misses the solver's own bisection by more than 0.4 of the bound, the failing grid cell is split at its geometric midpoint. Each interval of the starting grid takes two such values on each axis, and two more while every split in it so far has at least halved the miss of the cell that it split, or brought it under 0.4 of the bound. A smooth curve passes that test, since a bilinear miss falls as the square of the width, and a jump where pass and fail are not monotone misses by about half the jump at any width, so it never earns the extra values. A table that still misses the bound at the cap is left out of the written library, with its cause in its cell description and in `signoff/pending`. The cause is a jump where the last split about the worst point left the end values of its interval at least 0.9 of those of the interval that it split, and a curve at the cap otherwise.

From the old three by three grids, refinement at the first rule (two added values in each starting interval, no placed values, no extra ones) left 9 of the first 14 tables outside the bound, by up to 1.77 of it, since the intervals from 10 ps to 122 ps and from 122 ps to 1.5 ns are too wide for two added values each.

The refine run of 2026-12-20 (19:22 to 19:58 UTC, seven workers, with other runs on the machine), under the first rule, ran 22,543 solver bisections in 2,157 s of table time. The 54 tables now hold 4,039 points against 438 on the three by three grids. Six tables missed at the cap and were left out of the written library until the run below. The worst figure is the largest miss over the judged quarter points, as a share of the bound, at the related and constrained transitions given.

| cell | table | edge | grid | worst between points / bound | at (ps) |
|---|---|---|---|---|---|
| dlxtn_1 | D/setup_rising/GATE_N | rise | 9 x 12 | 0.94 | 1282.6, 10.8 |
| dlxtn_1 | D/setup_rising/GATE_N | fall | 8 x 9 | 0.22 | 25.6, 16.0 |
| dlxtn_1 | D/hold_rising/GATE_N | rise | 9 x 12 | 1.05 (left out) | 1282.6, 10.8 |
| dlxtn_1 | D/hold_rising/GATE_N | fall | 8 x 9 | 0.22 | 25.6, 11.7 |
| dlxtn_1 | GATE_N/min_pulse_width/GATE_N | fall | 7 | 0.77 | 96.8, 96.8 |
| dlclkp_1 | GATE/setup_rising/CLK | rise | 8 x 8 | 0.33 | 195.9, 13.7 |
| dlclkp_1 | GATE/setup_rising/CLK | fall | 9 x 11 | 0.80 | 1282.6, 12.6 |
| dlclkp_1 | GATE/hold_rising/CLK | rise | 8 x 9 | 0.37 | 25.6, 16.0 |
| dlclkp_1 | GATE/hold_rising/CLK | fall | 10 x 12 | 1.42 (left out) | 1282.6, 12.6 |
| dlclkp_1 | CLK/min_pulse_width/CLK | fall | 7 | 0.78 | 113.3, 113.3 |
| sdlclkp_4 | GATE/setup_rising/CLK | rise | 10 x 11 | 0.50 | 366.5, 11.7 |
| sdlclkp_4 | GATE/setup_rising/CLK | fall | 9 x 11 | 0.49 | 1282.6, 12.6 |
| sdlclkp_4 | GATE/hold_rising/CLK | rise | 8 x 8 | 0.37 | 13.7, 1282.6 |
| sdlclkp_4 | GATE/hold_rising/CLK | fall | 9 x 10 | 0.32 | 685.6, 11.7 |
| sdlclkp_4 | SCE/setup_rising/CLK | rise | 10 x 10 | 0.50 | 366.5, 11.7 |
| sdlclkp_4 | SCE/setup_rising/CLK | fall | 9 x 9 | 0.33 | 685.6, 16.0 |
| sdlclkp_4 | SCE/hold_rising/CLK | rise | 8 x 9 | 0.34 | 13.7, 1282.6 |
| sdlclkp_4 | SCE/hold_rising/CLK | fall | 8 x 9 | 0.39 | 1282.6, 11.7 |
| sdlclkp_4 | CLK/min_pulse_width/CLK | fall | 6 | 0.27 | 25.6, 25.6 |
| sdfrtp_2 | D/setup_rising/CLK | rise | 8 x 8 | 0.33 | 937.7, 13.7 |
| sdfrtp_2 | D/setup_rising/CLK | fall | 8 x 9 | 0.38 | 1282.6, 11.7 |
| sdfrtp_2 | D/hold_rising/CLK | rise | 8 x 9 | 0.39 | 104.7, 1282.6 |
| sdfrtp_2 | D/hold_rising/CLK | fall | 9 x 11 | 0.55 | 1282.6, 21.9 |
| sdfrtp_2 | SCD/setup_rising/CLK | rise | 8 x 7 | 0.24 | 13.7, 313.4 |
| sdfrtp_2 | SCD/setup_rising/CLK | fall | 7 x 8 | 0.27 | 89.5, 13.7 |
| sdfrtp_2 | SCD/hold_rising/CLK | rise | 8 x 7 | 0.35 | 76.6, 313.4 |
| sdfrtp_2 | SCD/hold_rising/CLK | fall | 8 x 8 | 0.20 | 1282.6, 13.7 |
| sdfrtp_2 | SCE/setup_rising/CLK | rise | 11 x 9 | 0.65 | 1282.6, 143.2 |
| sdfrtp_2 | SCE/setup_rising/CLK | fall | 8 x 8 | 0.29 | 1282.6, 76.6 |
| sdfrtp_2 | SCE/hold_rising/CLK | rise | 11 x 11 | 0.42 | 463.5, 104.7 |
| sdfrtp_2 | SCE/hold_rising/CLK | fall | 9 x 11 | 0.37 | 542.1, 366.5 |
| sdfrtp_2 | RESET_B/recovery_rising/CLK | rise | 11 x 10 | 1.76 (left out) | 1282.6, 542.1 |
| sdfrtp_2 | RESET_B/removal_rising/CLK | rise | 8 x 8 | 0.19 | 1282.6, 501.3 |
| sdfrtp_2 | CLK/min_pulse_width/CLK | rise | 7 | 1.09 (left out) | 51.8, 51.8 |
| sdfrtp_2 | CLK/min_pulse_width/CLK | fall | 7 | 0.66 | 96.8, 96.8 |
| sdfrtp_2 | RESET_B/min_pulse_width/RESET_B | fall | 7 | 0.43 | 181.2, 181.2 |
| sedfxtp_1 | D/setup_rising/CLK | rise | 8 x 9 | 0.26 | 13.7, 1282.6 |
| sedfxtp_1 | D/setup_rising/CLK | fall | 8 x 8 | 0.33 | 1282.6, 25.6 |
| sedfxtp_1 | D/hold_rising/CLK | rise | 8 x 9 | 0.27 | 268.0, 1282.6 |
| sedfxtp_1 | D/hold_rising/CLK | fall | 8 x 8 | 0.34 | 1282.6, 13.7 |
| sedfxtp_1 | DE/setup_rising/CLK | rise | 11 x 9 | 0.76 | 1282.6, 685.6 |
| sedfxtp_1 | DE/setup_rising/CLK | fall | 9 x 10 | 0.39 | 1387.0, 13.7 |
| sedfxtp_1 | DE/hold_rising/CLK | rise | 13 x 9 | 0.87 | 741.4, 685.6 |
| sedfxtp_1 | DE/hold_rising/CLK | fall | 7 x 7 | 0.39 | 867.1, 1096.7 |
| sedfxtp_1 | SCD/setup_rising/CLK | rise | 8 x 8 | 0.30 | 13.7, 1282.6 |
| sedfxtp_1 | SCD/setup_rising/CLK | fall | 9 x 11 | 0.34 | 685.6, 11.7 |
| sedfxtp_1 | SCD/hold_rising/CLK | rise | 8 x 9 | 0.40 | 937.7, 11.7 |
| sedfxtp_1 | SCD/hold_rising/CLK | fall | 9 x 11 | 0.70 | 1282.6, 10.8 |
| sedfxtp_1 | SCE/setup_rising/CLK | rise | 11 x 13 | 0.94 | 1282.6, 289.8 |
| sedfxtp_1 | SCE/setup_rising/CLK | fall | 9 x 12 | 0.57 | 741.4, 11.7 |
| sedfxtp_1 | SCE/hold_rising/CLK | rise | 11 x 13 | 1.21 (left out) | 1282.6, 12.6 |
| sedfxtp_1 | SCE/hold_rising/CLK | fall | 10 x 13 | 0.80 | 1282.6, 16.0 |
| sedfxtp_1 | CLK/min_pulse_width/CLK | rise | 7 | 1.04 (left out) | 113.3, 113.3 |
| sedfxtp_1 | CLK/min_pulse_width/CLK | fall | 7 | 0.37 | 113.3, 113.3 |

### The seven left-out tables under the current rule

The seven tables that were left out of the written library after 2026-12-20 (six that missed the solver at the first rule's cap, and dlclkp_1's GATE setup for the falling edge, which missed ngspice) were refined afresh from the starting grid, one table a process, with `taildelay --jobs 1 --build build/refine_NAME refine --cells CELL --tables TABLE --write`. The runs used the build of commit d64046e and one worker on one core of this 8-core machine, from 09:52 to 10:15 UTC on 2026-12-21, and builds of this project shared the core during the dlxtn_1 and dlclkp_1 hold tables. Together they ran 4,806 bisections in 1,110 CPU-seconds. Every one of the seven meets the solver within 0.60 of the bound on its new grid. The new grids are not in the cell descriptions yet, because CI takes the constraint points of sdfrtp_2 and sedfxtp_1 from the committed nominal library and the sigma tables of every cell from the release's per-point file, and neither holds the new points, so the seven tables stay left out of the written library until the release run characterises them on these grids. The grids are those that `refine --write` wrote in commits e93ca1e and 2b17790. The grid columns give the counts of related by constrained values, before (the committed grid of 2026-12-20) and now.

| cell | table | edge | grid before | grid now | placed before the halving (ps) | worst between points / bound | at (ps) | bisections | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| dlxtn_1 | D/hold_rising/GATE_N | rise | 9 x 12, 1.05 (left out) | 10 x 13 | none | 0.37 | 366.5, 16.0 | 823 | 92 |
| dlclkp_1 | GATE/setup_rising/CLK | fall | 9 x 11, 0.80 | 10 x 11 | none | 0.27 | 366.5, 16.0 | 673 | 72 |
| dlclkp_1 | GATE/hold_rising/CLK | fall | 10 x 12, 1.42 (left out) | 12 x 14 | none | 0.31 | 1014.1, 16.0 | 1,105 | 146 |
| sdfrtp_2 | RESET_B/recovery_rising/CLK | rise | 11 x 10, 1.76 (left out) | 16 x 11 | none | 0.55 | 1387.0, 542.1 | 1,183 | 223 |
| sdfrtp_2 | CLK/min_pulse_width/CLK | rise | 7, 1.09 (left out) | 6 | related 51.6 (rule change) | 0.07 | 46.9 | 26 | 14 |
| sedfxtp_1 | SCE/hold_rising/CLK | rise | 11 x 13, 1.21 (left out) | 12 x 13 | related 1238.8 and 1028.7, constrained 915.4 and 819.3 (crossings) | 0.60 | 782.5, 195.9 | 970 | 548 |
| sedfxtp_1 | CLK/min_pulse_width/CLK | rise | 7, 1.04 (left out) | 6 | related 114.6 (rule change) | 0.01 | 25.6 | 26 | 16 |

Three of the two-axis tables have one side state and no rule change on their starting grid, so they passed on the extra values of the halving alone, mostly in the last related interval (428.6 ps to 1.5 ns). sedfxtp_1's SCE hold for the rising edge is the design review's kinked slowest-state table: its two side states cross in the last clock interval (at a 10 ps SCE transition, state 1 falls from -28.0 ps to -66.8 ps and state 2 rises from -66.8 ps to -54.3 ps between 428.6 ps and 1.5 ns), a kink of 4.73 of the bound by pq / (p + q), and four crossing values bring the table to 0.60. Both pulse widths kink where the least pulse leaves the driver waveform's shortest pulse, and one value at that rule change brings each under 0.1 of the bound. In sdfrtp_2 the pushout rule binds up to 51.5 ps and the floor from 51.6 ps, and in sedfxtp_1 the second state's glitch rule binds up to 114.4 ps and the floor from 114.6 ps.

A first run, on a build without the fix that follows, sought a rule change only where the same side state was the largest at both ends of an interval. sedfxtp_1's CLK pulse changes its largest state at 122.5 ps only because both states sit on the floor there, equal, so that run placed no value and left the table out at 1.04 of the bound as a jump. The rule change is now judged on the largest state at each end, and the test `pulse_width_rising_off_its_floor` holds that case. That run gave the same grids as the table above for the other four tables that it finished.

dlclkp_1's GATE setup for the falling edge met the solver at 0.80 of the bound on its old grid and still missed ngspice, so its new grid was held to ngspice about that miss, in the last related interval and the first constrained one of the new grid and of the old. `taildelay --jobs 1 --build build/verify_dlclkp_1_setup verify constraints --cells dlclkp_1 --tables GATE/setup_rising/CLK/fall`, on the build of commit e93ca1e, bisected CI's point of the new grid in ngspice (10:23 UTC, 16 s), and the same command with `--at` bisected the other six points below on the build that added that option (10:27 UTC, 38 s). Commit a36e808 holds that option, with the reading of the points moved into `verify constraints` and tested after the run. The table is left out of every written library, so its values were interpolated bilinearly from the grid points of the refine run, which bisects at the same load and with the same rules as the characterisation, and on the old grid from the nominal values of the release's per-point file. The old grid gives back the recorded miss of 1.16 of the bound at 1150.9 ps and 11.7 ps.

| related (ps) | constrained (ps) | ngspice (ps) | solver (ps) | old grid (ps) | old grid / bound | new grid (ps) | new grid / bound |
|---|---|---|---|---|---|---|---|
| 1150.9 | 11.7 | 52.734 | 53.125 | 55.804 | 1.16 | 53.519 | 0.30 |
| 1298.3 | 13.7 | 54.688 | 55.078 | 57.158 | 0.90 | 55.901 | 0.44 |
| 1282.6 | 13.7 | 54.492 | 54.980 | 57.099 | 0.96 | 55.736 | 0.46 |
| 1298.3 | 14.35 | 54.980 | 55.371 | 57.441 | 0.90 | 56.175 | 0.43 |
| 1150.9 | 14.35 | 53.906 | 54.199 | 56.879 | 1.10 | 54.622 | 0.27 |
| 949.3 | 13.7 | 53.613 | 53.906 | 55.840 | 0.83 | 54.542 | 0.35 |
| 949.3 | 11.7 | 52.734 | 53.125 | 55.043 | 0.88 | 53.723 | 0.38 |

The new grid meets ngspice within 0.46 of the bound at all seven points, so the table can come back with the other six once the release run holds its points. The solver lies 0.29 to 0.49 ps above ngspice there (at most 0.18 of the bound). CI's points of the other six tables (one for a two-axis table, two for a pulse width) were then run with `verify constraints --cells CELL --tables TABLES` on the build of commit 2b17790 (10:33 to 10:37 UTC). Those of five tables could not run, since the written library holds no table of theirs and `signoff/pending` lists none of their groups, and a check that cannot run fails. sedfxtp_1's SCE hold is listed there as left out for want of sigma tables, so its point was bisected in both simulators. At 1369.4 ps and 13.7 ps ngspice gives -54.590 ps and the solver -54.004 ps, and the new grid, interpolated from the refine run's points, gives -54.299 ps, 0.11 of the bound. No other point of the seven tables was run against ngspice, and the other 47 tables were not refined under the current rule.

### Between grid points against ngspice

`taildelay verify constraints` ran in CI's mode on the refined library (one point a table, 54 points, four workers, 20:13 to 20:24 UTC, with two other runs on the machine) and found one table outside its bound: dlclkp_1 GATE setup_rising fall, whose bilinear value at a CLK transition of 1150.9 ps and a GATE transition of 11.7 ps misses the ngspice bisection by 3.07 ps against 2.64 ps (1.16 of the bound), where refinement had judged it at 0.80 against the solver at its quarter points. It was left out of the written library and listed until its new grid above. Of the other 53 points, the worst table figure was 0.56 of its bound (sdlclkp_4 GATE setup_rising fall), and the worst solver figure over all 54 was 0.15. The first clean-clone CI run then found two pulse-width tables whose one point sat at the driver waveform's shortest pulse, with no compared solver figure, so a pulse width now gets the first and the last interval. With that table left out and the pulse widths at two points, the run of 62 points (four workers on four cores, 21:42 to 21:50 UTC, while CI ran on two others) passed every point, the worst table figure at 0.56 of its bound and the worst solver figure at 0.15.

`taildelay verify constraints --all` was run on one table only, dlclkp_1 GATE setup_rising rise, the clock-gate enable whose dip at 70 ps on both pins the three by three grid missed. Its 8 by 8 grid gave 196 points (three workers, 20:26 to 20:37 UTC, with two other runs on the machine), and every one passed: the worst table figure was 3.66 ps against 10.39 ps (0.35 of the bound) at 22.5 ps and 1096.7 ps, and the worst solver figure 0.11 of its bound. The other 53 tables were not run with `--all`. A point cost 6.9 CPU-seconds on average over dlclkp_1's midpoints of the three by three grids (36 points, 248 CPU-seconds, 19:03 UTC) and 26.9 over CI's 62 points, half of them in the last interval of an axis (1,666 CPU-seconds, 21:42 to 21:50 UTC). Both midpoints of every interval of every table, 12,810 points on these grids, would take 25 to 96 CPU-hours.

## Monte Carlo

The mismatch stages are counted in runs and multiplied by measured times. A sample of a delay point is one solver transient that gives the delay and the slew of one edge. A sample of a constraint point is the bisection of every side state of that point with its reference trial, each state started in a bracket about its nominal value.

### Time per sample

The figures below come from `taildelay characterise --samples 2 --points all` over every point of all five cells, with six workers on an otherwise idle machine, from the first two samples of one draws file. The build of commit 1438691 ran from 14:45 to 14:47 UTC and the build of commit ce3332d, before this work, from 14:47 to 14:51 UTC. No run failed. The times are each run's own thread CPU time.

| kind | runs | CPU mean, ce3332d (ms) | CPU mean, 1438691 (ms) | CPU median, 1438691 (ms) |
|---|---|---|---|---|
| delay point | 3260 | 21.1 | 13.3 | 9.8 |
| constraint point | 876 | 647 | 312 | 255 |

| cell | delay points | constraint points | stage wall time of 2 samples on 6 workers, ce3332d (s) | the same, 1438691 (s) |
|---|---|---|---|---|
| dlxtn_1 | 196 | 39 | 3.3 | 2.1 |
| dlclkp_1 | 126 | 39 | 4.7 | 2.1 |
| sdlclkp_4 | 540 | 75 | 11.0 | 6.4 |
| sdfrtp_2 | 512 | 135 | 34.2 | 18.9 |
| sedfxtp_1 | 256 | 150 | 55.1 | 24.0 |

An earlier run of the build of commit e1698dc (05:15 to 05:23 UTC, with CI on two of the cores) gave 28.4 ms and 981 ms, so the load of the machine moves these figures by a third to a half.

A draw deck took 8.2 to 9.6 s in `taildelay draws --cells dlxtn_1 --samples 7` at 14:22 UTC, nearly all of it the model load of section `tt_mm`. The joint sweep of one special_nfet_01v8 instance over the response grid takes about 1.2 s once the models are loaded, as measured in the run of commit e1698dc.

### A whole cell at 100 samples

dlxtn_1 ran at every point for 100 samples with the build of commit 0475445, whose solver is that of commit 1438691. `taildelay draws --cells dlxtn_1 --samples 100` on four workers took 239 s (101 decks, 6.4 to 14.7 s each), and `taildelay characterise --cells dlxtn_1 --samples 100 --points all` on six workers took 215 s from 13:44 to 13:47 UTC, with a largest resident set of 1.2 GB. No run failed.

| stage | runs | stage wall time (s) | CPU mean (ms) | CPU median (ms) |
|---|---|---|---|---|
| delay points | 19,600 | 31.4 | 9.5 | 8.1 |
| constraint points | 3,900 | 96.7 | 144 | 142 |

The rest of the 215 s is the nominal characterisation (5 s) and the joint sweeps of the cell's special_nfet_01v8 instances for 100 samples.

### Two cells at 100 samples on the refined grids

`taildelay characterise --cells dlxtn_1,dlclkp_1 --samples 100 --points all`, on four workers from 19:33 to 20:37 UTC with other runs on the machine, ran every point of the refined grids with the pushout allowance of the nominal reference. No run failed: 32,200 delay runs and 72,900 constraint runs. On the three by three grids and the old rule of 1.1 times a sample's own reference, the same command had failed 14 runs at 7 points of dlclkp_1 at a 1.5 ns CLK transition. At GATE setup_rising rise with CLK at 1.5 ns, samples 64 and 73, whose CLK to GCLK reference lies below zero, now give 332.6 ps and 317.5 ps at a 10 ps GATE transition, against 207.7 ps nominal.

| cell | kind | points | runs | stage wall time (s) |
|---|---|---|---|---|
| dlxtn_1 | delay | 196 | 19,600 | 66.0 |
| dlxtn_1 | constraint | 367 | 36,700 | 1,805.8 |
| dlclkp_1 | delay | 126 | 12,600 | 33.5 |
| dlclkp_1 | constraint | 362 | 36,200 | 1,657.2 |

A constraint run took 132.7 ms of CPU on average (median 129.5 ms), and a delay run 9.16 ms.

### ngspice time of a verify sigma sample with one bracket

`verify sigma` now bisects each ngspice sample from the sample bracket about the solver's nominal value, the same bracket as the solver's, instead of 2 ps either side of the solver's answer for that sample. The build of commit 00982d3 and the build of this work ran `taildelay verify sigma --cells dlxtn_1,dlclkp_1 --samples 4 --jobs 2` side by side on the same draws (20:47 to 20:51 UTC, nothing else running). A sample took 26.6 s and 27.4 s of ngspice before (dlxtn_1, dlclkp_1) and 25.2 s and 29.2 s after, so the shared bracket costs no more than the machine's own spread. The 100-sample figures are in `doc/verify_sigma.md`.

### Cost of the refined grids per sample

The refined grids hold 4,039 constraint points against 438 on the three by three grids, 9.2 times as many. At the mean of 312 ms per constraint point of the five cells (the two-sample run of commit 1438691 above), one sample of every constraint point costs about 1,260 CPU-seconds against 137, and 100 samples about 126,000 CPU-seconds (35 CPU-hours) against 13,650. For dlxtn_1 and dlclkp_1 alone, measured above, a sample of their 729 constraint points costs about 97 CPU-seconds against 10 for their 78 points before.

### Release library

The release library runs every point of the five cells for 100 samples. Counted from the per-point means of the run of commit 1438691 above:

| part | count | CPU |
|---|---|---|
| delay points | 1630 points x 100 samples x 13.3 ms | 2,160 s |
| constraint points | 438 points x 100 samples x 312 ms | 13,650 s |
| draw decks | 5 cells x 101 decks x 9.0 s | 4,550 s |
| joint sweeps | 13 special_nfet_01v8 instances x 100 samples x 1.2 s, plus a model load per 16 | 1,900 s |
| total | | 22,260 s, about 6.2 CPU hours |

These counts are those of the three by three grids. On the refined grids the constraint points cost about 126,000 CPU-seconds instead of 13,650, so the whole is about 134,600 CPU-seconds, 37 CPU-hours or about 4.7 hours on 8 cores, and the `--all` check against ngspice 25 to 96 CPU-hours more. On the old grids the whole was about 46 minutes on 8 cores. Scaled instead from the whole-cell run, whose solver CPU was 749 s (19,600 x 9.5 ms and 3,900 x 144 ms), by the share of dlxtn_1 in the two-sample stage times (2.1 s of 53.5 s), the solver part is 19,100 s and the whole about 25,500 s, or 53 minutes on 8 cores. The same count with the figures of commit ce3332d gives 38,400 s, or 80 minutes. The goal of 30 minutes is not met. Constraint points are 60 % of the total, and those of sdfrtp_2 and sedfxtp_1 alone are half of it. The ngspice part (draw decks and joint sweeps) is 29 %, about 13 minutes on 8 cores by itself.

### CI sample

CI must end within 60 minutes on 2 cores. The clean-clone CI run of 2026-12-20 (04:52 to 05:51 UTC, commit e1698dc, pinned to two cores with `taskset -c 0,1` while other runs used the remaining six) drew dlxtn_1 for 50 samples and took 58.9 minutes:

| stage | time (s) |
|---|---|
| build | 153 |
| cargo test | 535 |
| characterise tt | 214 |
| verify tables | 68 |
| verify constraints | 497 |
| draws dlxtn_1, 50 samples | 309 |
| samples dlxtn_1, 50 samples at the CI points | 522 |
| verify sigma dlxtn_1, 50 samples | 939 |
| signoff run | 298 |

The stages other than the Monte Carlo ones take 1,765 s. On two cores a sample of dlxtn_1 then costs about 6 s of draw deck, 7 s of the solver's samples at its 75 CI points (36 delay and 39 constraint points) and 12 s of `verify sigma` (23 s of ngspice and 1 s of solver per sample, on each of two cores), 25 s in all. The joint sweeps of that run ran in one deck per stage and took about 2.5 minutes each. They now run in parallel decks of 16 instances and are cached by deck, so `verify sigma` reuses the sweeps of the sample stage. Keeping 15 minutes of the hour in hand for a slower machine leaves about 2,700 - 1,765 - 120 = 815 s for the samples, or 32 samples at 25 s, so CI runs 30. The 100-sample figures of both reference cells are in `doc/verify_sigma.md`.

The clean-clone CI run at 30 samples (2026-12-20, 05:56 to 06:39 UTC, commit 136a10a, pinned to two cores with the other six nearly idle) took 43.0 minutes and ended green with SIGNOFF PASS:

| stage | time (s) |
|---|---|
| build | 185 |
| cargo test | 535 |
| characterise tt | 279 |
| verify tables | 69 |
| verify constraints | 530 |
| draws dlxtn_1, 30 samples | 118 |
| samples dlxtn_1, 30 samples at the CI points | 230 |
| verify sigma dlxtn_1, 30 samples | 391 |
| signoff run | 244 |

In that run every `verify sigma` figure of dlxtn_1 passed, the worst sample at 0.168 of its bound and the solver's sigma within 0.986 to 1.013 of ngspice's.

The clean-clone CI run of commit 0475445 (2026-12-20, 13:56 to 14:34 UTC, pinned to two cores while other runs used the remaining six), whose solver is that of commit 1438691, took 38.1 minutes and ended green with SIGNOFF PASS. Against the run of commit 136a10a, characterise took 126 s instead of 279 s and the samples 140 s instead of 230 s, while the stages that ngspice dominates took about as long:

| stage | time (s) |
|---|---|
| build | 167 |
| cargo test | 562 |
| characterise tt | 126 |
| verify tables | 62 |
| verify constraints | 523 |
| draws dlxtn_1, 30 samples | 145 |
| samples dlxtn_1, 30 samples at the CI points | 140 |
| verify sigma dlxtn_1, 30 samples | 315 |
| signoff run | 247 |

In that run every value of `verify constraints` was the same as with the build of commit ce3332d (58 of 58, worst 0.16 of its bound in both), every `verify sigma` figure of dlxtn_1 passed with its worst sample at 0.168 of its bound and the solver's sigma within 0.986 to 1.013 of ngspice's, and signoff's arcs passed 187 of 187.

The clean-clone CI run of commit ecad7db (2026-12-20, 21:49 to 22:39 UTC, empty HOME, pinned to two cores with `taskset -c 0,1` while other runs used up to four of the remaining six) took 49.4 minutes and ended green with SIGNOFF PASS. It builds the device tables in a stage of their own before the tests, one ngspice deck a device, and the tests read them. It characterises on the refined constraint grids with `--committed` and checks 62 points between grid points against ngspice.

| stage | time (s) | before (commit 0475445) |
|---|---|---|
| build | 160 | 167 |
| tables | 372 | in cargo test |
| cargo test | 151 | 562 |
| characterise tt | 228 | 126 |
| verify tables | 55 | 62 |
| verify constraints | 1,043 | 523 |
| draws dlxtn_1, 30 samples | 146 | 145 |
| samples dlxtn_1, 30 samples at the CI points | 143 | 140 |
| verify sigma dlxtn_1, 30 samples | 382 | 315 |
| signoff run | 286 | 247 |

The tables and the tests together took 523 s against 562 s before, and `cargo test` of commit 00982d3 in an empty cache took 590 s on two cores (18:57 to 19:07 UTC). The table sweep did not get cheaper: one deck a device costs 24 model loads and the per-point overhead of 24 decks, where two decks of several devices took 230 s in the clean-clone CI run of commit b590999, but then the tables depended on the worker count. `verify constraints` doubled, because its points now start from the characterisation's own bracket in both simulators and half of them lie in the last interval of an axis. In this run `verify constraints` passed all 62 points (worst table figure 0.56 of its bound, worst solver figure 0.15), and every `verify sigma` figure of dlxtn_1 passed, the worst sample at 0.168 of its bound, the solver's sigma within 0.986 to 1.013 of ngspice's and every paired correlation at 0.999 or more. About 10 minutes of the hour are left for the statistics and the timed paths.

## ngspice trials

An ngspice constraint trial used to run the operating point, the presets, the 5 ns settle and only then its two events, so every trial of a side state repeated the same prefix: about 1,000 time points at 5 ps from the operating point alone and up to 3,000 behind four presets, against some 700 points of its own. Now the first trial of a side state runs that prefix once, loads the state shortly before the first event into the `.ic` parameters of the session's deck and rebuilds the circuit with `alterparam` and `reset`, which took 0.08 s at section `tt` and 0.19 s at `tt_mm` on this machine. Every trial of that side state restarts there and retraces the whole run's time points (README, Checks against ngspice). It has to retrace them: a first version that restarted 100 ps before the event on its own steps moved the output's threshold crossings of the same 15 trials by up to 0.206 ps, and the retracing restart moves them by at most 0.0017 ps (`cargo test`, `restarted_trials_match_whole_ones`, dlxtn_1's D setup and GATE_N pulse at 35 ps).

`verify sigma` no longer loads a draw deck for each sample. One session a worker loads section `tt_mm` without a seed, and each sample sets its seed with `setseed` before every rebuild of the circuit. That draws exactly the values of a deck loaded with `.options seed=N`: in the run below the 660 printed draws of the 30 samples matched the committed draws, and each sample's draws printed after its runs matched those printed before them.

### Runs

Both stages ran with the commands of `.ci/run`, with `--jobs 2` and under `taskset -c 2,3`, on this machine (8 cores, the other six busy with other runs) on 2026-12-21. They read the library that `taildelay run --committed liberty/taildelay_tt_nominal.lib --fresh dlxtn_1,dlclkp_1 --jobs 2` built with the build of commit 63787fe (244 s, 09:06 to 09:10 UTC), and `verify sigma` the samples, statistics and Liberty that `.ci/run` makes before it (233 s, 3.4 s and 0.3 s). The runs before used the build of commit 63787fe (09:10 to 09:35 UTC), and for part of them single-thread ngspice probes ran on the same two cores at nice 10 to 19. The runs after used the build of commit e0ec750 (10:31 to 10:39 UTC). The same trial code in the builds of commits 32989de and 5e0cd56 took 421.1 s and 350.8 s for `verify constraints` and 172.9 s and 173.3 s for `verify sigma` (09:56 to 10:26 UTC), so both stages vary by up to a fifth with the load of the other cores.

| stage or figure | before | after |
|---|---|---|
| verify constraints | 849.6 s | 355.1 s |
| verify sigma dlxtn_1, 30 samples | 355.3 s | 147.4 s |
| ngspice model loads of verify constraints | 7 | 7 |
| ngspice model loads of verify sigma | 31 | 3 |
| ngspice trials of verify constraints, restarted and whole | 0 and 1,693 | 1,693 and 0 |
| ngspice constraint trials of verify sigma, restarted and whole | 0 and 1,229 | 1,229 and 0 |
| ngspice time of a verify sigma sample | 21.1 s | 7.6 s |

The report of `verify constraints` after was the one before, line for line, apart from its line of run time and counts: every table, solver and ngspice figure of the 62 points at its resolution of 0.001 ps, and every trial count. Of the 341 ngspice values that `verify sigma` writes to `build/mc/reference_tt_dlxtn_1.csv` in full precision (the nominal run and 30 samples of every figure), the 93 constraint values were the same to the last bit and the delays and slews moved by at most 2e-8 ps. The solver's values did not move, and the run reproduced the committed reference (no sample of 30 differs).

No clean-clone CI run was made with these builds. Scaled by the ratios above, the two stages would take about 450 s and 200 s of the 1,086 s and 485 s that they took in the CI run of 2026-12-21, about 15 minutes less. `cargo test --release --locked` passed on two cores in 95 s with the build already made (10:15 UTC), and the comparison of restarted with whole trials takes about 25 s of it, two model loads and 30 trials on one thread.

## CI stages on two cores

The stages below were timed one by one on 2026-12-21 between 09:02 and 10:20 UTC on this machine (8 cores), pinned to cores 4 and 5 with `taskset -c 4,5` and `--jobs 2` while other runs used the other six cores. Before is the build of commit 63787fe, after is the code of commit 9a7dd99. Each stage ran in a copy of the worktree in the order of `.ci/run`, on the results of the stages before it. A clean-clone CI run of commit ff9d03e followed, and its stage times are at the end of this section.

| stage | before (s) | after (s) | change |
|---|---|---|---|
| build, empty `target/` | 185 | 220 | the build stage also compiles the tests |
| compile of the tests in `cargo test` | 86 | 0 | moved into the build stage |
| `cargo test`, running the tests | 82 to 95 | 107 | none |
| `taildelay tables` on a warm cache, one process | 3.3 to 3.8 | 1.3 to 1.6 | BLAKE3 frame of each cache file |
| `taildelay tables` on an empty cache | not run | 361 | none |
| `signoff run signoff/taildelay.toml --only faults -v`, wall | 419 | 232 | three fault builds at opt-level 0 |

### Build and tests

A clean `cargo build --release --locked` took 185 s: 87 s for the dependencies, then 84 s for the crate and 14 s for the command. `cargo test` then compiled the crate's test harness in 86 s and ran the tests in 82 to 95 s. The five slowest tests run ngspice: `mismatch::tail::tests::spread_within_decks_follows_the_kit_sigma` (35.8 s), `mismatch::draws::tests::draws_repeat_in_batch_and_session_whatever_the_selection` (35.4 s), `verify::constraints::tests::clock_gate_setup_disable_against_ngspice` (18.1 s), `mismatch::tail::tests::three_instances_repeat_and_differ` (15.2 s) and `testbench::arc::tests::drift_before_the_edge_against_ngspice` (13.7 s). They fill both cores for about 70 s, so the test run gets shorter only if these tests do, and none was shortened. The test run after took 107 s in a cache folder of its own, with the same tests.

The build stage now runs `cargo test --release --locked --no-run` before `cargo build --release --locked`, so that the crate, the command and the test harness compile in one cargo run. From an empty `target/` the stage took 220 s, against 185 s for the build and 86 s for the test compile before, 271 s in all. Once the dependencies were built, the one run took 152 s, against 83 s for the crate and the command plus 95 s for the test harness in two runs. The debug info level makes no difference worth having: the crate took 64 s at `debug = 1`, 68 s at `line-tables-only` and 59 s at `debug = 0`. At opt-level 0 it took 16 s, and at opt-level 1 58 s.

### Cache checksums

A warm `taildelay tables` spent 79 % of its 4.6 s in SHA-256: 64 % in checking the 240 MB of cached main and response tables, and 19 % in the cache keys, which hash the model files of section `tt` once per device. On one core SHA-256 reads the cached files at about 0.1 GB/s and BLAKE3 at about 2.4 GB/s (2.30 s against 0.10 s for all of them). Each cache file is now framed with a BLAKE3 digest, so every taildelay process that loads the tables starts about 2 s sooner, and CI starts about a dozen. The cache keys are still SHA-256 and unchanged, so the cached tables stay valid. A file framed with SHA-256 by an earlier build is still read and checked with SHA-256.

### Device tables

On an empty cache `taildelay tables` took 361 s on two cores: 206.6 s for the 13 main tables and 152.3 s for the delvto responses of 11 devices. The main tables are identical byte for byte to those of the shared cache. A main-table deck of one device (nfet_01v8 at W = 0.42 um, L = 0.15 um) took 29.3 s on one core, of which the model load took 5.8 to 7.5 s and the sweeps 23.1 s, so the loads are about a fifth of the main tables.

Two fixed decks, one of the seven n devices and one of the six p devices of the default cells, took 121 s together on the two cores, one deck a core, against 206.6 s for one deck a device. One deck of all 13 devices took 244 s of CPU on a core that it shared, against about 380 s for 13 decks at the 29.3 s of one. A fixed set of devices per deck would keep the tables the same whatever the worker count, but it moves the values against today's tables: I_D by up to 2.6e-5 of itself (where it exceeds 1 nA) and 2.2e-7 of the table's largest current, and the intrinsic gate charge of nfet_01v8 at L = 0.18 um by 0.8 % at one isolated point (V_GS -2.65 V, V_DS 0.85 V, V_BS +0.8 V). The decks still load the models once per device, and the tables have not been made in fixed decks, since that would need new release references and a whole CI run to show that every check still holds. Sourcing a second circuit into one ngspice session does not reuse the parsed models either: the second load took 17 s after a first of 6 s.

### Planted faults

signoff copies the whole project, `target/` included, into a folder of its own for each fault while the project stays under 3 GB (the copy here was 533 MB), so a fault's build compiles only the crate and never the dependencies. The two writer faults and the kurtosis fault now build the crate at opt-level 0 with `--config profile.release.package.taildelay.opt-level=0`, since none of them runs the solver. The libraries that a build at opt-level 0 writes with `taildelay liberty` and `taildelay liberty --sigma build/mc/sigma_tt.csv` are the same byte for byte as those of an optimised build, and each fault was caught by the same item with the same figures. Two faults run at a time, so the steps below overlap.

| step | before (s) | after (s) |
|---|---|---|
| the enable latch command on a clean copy | 72 | 63 |
| swapped_sigma build (crate and `taildelay liberty --sigma`) | 133 | 42 |
| scan_enable_setup_as_hold build (crate and `taildelay liberty`) | 139 | 34 |
| enable_latch_length build (the command alone, `src/main.rs` changed) | 22 | 18 |
| enable_latch_length command, sweeping the lengthened device and its delvto response | 168 | 104 |
| kurtosis_offset test on a clean copy | 0.2 | 21 |
| kurtosis_offset test with the fault | 148 | 22 |
| arcs of sdfrtp_2 on a clean copy | 100 | 74 |
| the faults check | 418 | 231 |

The enable latch fault keeps the optimised build because its command runs the solver, and it sweeps a new device table in every run because the fault lengthens X10.

### Clean-clone CI run

The clean-clone CI run of commit ff9d03e (2026-12-21, 10:23 to 11:04 UTC, `bash .ci/run` in a fresh clone with an empty HOME, pinned to cores 4 and 5 with `taskset -c 4,5` while other runs used up to six of the remaining cores) took 2,454 s (40.9 minutes) and ended with SIGNOFF PASS. `verify constraints` passed every compared point, and `verify sigma` read back 18 figures with the worst at 0.176 of its bound.

| stage | time (s) | run of commit 9d693e6 (s) |
|---|---|---|
| build, with the test compile | 233 | 218 |
| tables | 341 | 486 |
| cargo test | 97 | 264 |
| characterise tt | 169 | 259 |
| verify tables | 40 | not listed |
| verify constraints | 696 | 1,086 |
| samples dlxtn_1 | 344 | 469 |
| sigma tables | 2 | not listed |
| verify sigma dlxtn_1 | 318 | 485 |
| signoff run | 214 | 562 |

The stages that these changes leave alone (tables, characterise, verify constraints, the samples and verify sigma) ran 27 to 36 % faster than in the run of commit 9d693e6, so that machine was busier, and the whole-run figures of the two runs do not compare stage by stage. The faults check took 177 s of the 214 s of `signoff run`. The build and the tests together took 330 s against 482 s, and the same-day figures above give the share of each change.

The clean-clone CI run of commit 7939400, which holds every change of this work (the restarted ngspice trials, the solver trials that end at rest and resume from their earlier event, the response tables from -6 to +6 sigma on the finer grid, the BLAKE3 frame and the fault builds), ran on 2026-12-21 from 11:24 to 12:00 UTC with `bash .ci/run` in a fresh clone with an empty HOME, pinned to cores 0 and 1 with `taskset -c 0,1`. Other runs used some of the remaining six cores in its first minutes (ten `taildelay bench` runs on cores 6 and 7). It took 2,127 s (35.5 minutes) and ended with SIGNOFF PASS (lock 2 of 2, rebuilt, liberty 19 of 19, reference, arcs 161 of 161, faults 4 of 4). `verify constraints` passed all 62 points with 1,693 ngspice trials restarted and none run whole, and `verify sigma` reproduced the committed reference on its 30 samples and read back 18 figures with the worst at 0.176 of its bound.

| stage | run of commit 7939400 (s) | run of commit 9d693e6 (s) |
|---|---|---|
| build, with the test compile | 281 | 218 |
| tables | 452 | 486 |
| cargo test | 107 | 264 |
| characterise tt | 114 | 259 |
| verify tables | 53 | not listed |
| verify constraints | 366 | 1,086 |
| samples dlxtn_1 | 361 | 469 |
| sigma tables | 2 | not listed |
| verify sigma dlxtn_1 | 175 | 485 |
| signoff run | 216 | 562 |
| whole run | 2,127 | 3,911 |

The tables stage grew from the 341 s of the run of commit ff9d03e because the response tables now hold eleven shifts on a finer grid and sweep the unshifted device beside the shifted ones. In the samples of dlxtn_1, the 3,900 constraint runs bisected 4,200 side states in 47,052 solver trials, 11.2 trials per side state at 6.62 ms of CPU per trial, and the rest of the stage is the delay runs and the ngspice joint sweeps of special_nfet_01v8.

## Constraint trials side by side

A constraint trial in the solver ends as soon as the cell is at rest after the later edge, instead of always running 3 ns past it. The cell is at rest at an accepted point when every input is still and every output, storage node and node that drives a gate lies within 1 mV of a rail and moved no faster than 1 mV/ns over the last step. A latch whose nodes all sit at a rail cannot flip while its inputs are still, so the rest of the window can neither move the output nor change the verdict. The stack nodes between two devices that are off drive no gate and drift by leakage at up to 60 mV/ns a nanosecond after the later edge, so they are not watched. Where every input is flat up to its next corner and no node moved more than 1 mV over the last step, as between the two events of a reference trial, the trial steps up to 200 ps instead of 20 ps. Delay runs and the settled prefix keep the 20 ps ceiling. The ngspice trials of `verify constraints` and `verify sigma` keep the full 3 ns window and their own step settings, and only the solver ends a trial at rest.

Every trial of one bisection of one side state and sample places its earlier event right after the settle, and only the later event moves with the offset. Up to the first corner of the later event, every trial of the same event order has the same inputs, so the solver runs that stretch once. The earlier event runs on its own, with the later event's pin held at its level, until the cell is at rest after it (or 3 ns after its last corner, or 1,024 accepted points). The run keeps a checkpoint of the integrator at its start and at every accepted point: the node voltages, the previous point and step for the predictor, the next step, the breakpoint flag, the last node change, the currents and charges, the charge history of the truncation error, the step counts, and the last evaluation of every device on which the bypass carries it. Each checkpoint also keeps the breakpoint that its next step aims at and the plan of that step (its length, whether it lands on the breakpoint, whether every source is flat up to there). A trial walks the checkpoints and takes over from the first one whose plan differs in its own circuit, or from the last where every plan holds. Every step before that checkpoint is then the same in both runs, so the trial's points and verdicts are bit for bit those of a run from the settle. The trial's observer sees every point of the stretch first, so the early stop of a failing trial and the rest test work as before. The checkpoints are kept by a key of the cell, the loads, the mismatch shifts and every input without the later event, 16 stretches at a time, the oldest dropped first. A stretch that fails keeps no checkpoints, and its trials run from the settle.

The table lookups are cheaper for the same values. A lookup skips the planes and rows whose weights are zero, as at V_BS = 0 for every device with its source on a rail, where one plane has no weight and two others only feed the slope along V_BS. It fuses each product into its sum (both the AVX2 path and the plain path use `mul_add`, so the two still give the same bits), and it asks for its sixteen rows before it reads the first. The axes keep their inverse step, so the one-axis junction and overlap lookups multiply instead of dividing. The LU skips the rows below a pivot whose entry is already zero.

The clean-clone CI run of commit 887e94f, which adds the stage `verify monte-carlo` (the kit's Monte Carlo files of all five cells, the nominal runs and the first 4 samples of each run again), ran on 2026-12-21 from 21:28 to 21:49 UTC with `bash .ci/run` in a fresh clone with an empty HOME, pinned to cores 0 and 1 with `taskset -c 0,1`, on the machine of that session, while tests of the project used some of the other six cores. It took 1,236 s (20.6 minutes) and ended with SIGNOFF PASS (lock 2 of 2, rebuilt, liberty 19 of 19, reference, logic 5 of 5, arcs 161 of 161, faults 4 of 4). That machine ran every stage faster than the one of the runs above, so the two columns compare stages, not builds.

| stage | run of commit 887e94f (s) | run of commit 7939400 (s) |
|---|---|---|
| build, with the test compile | 157 | 281 |
| tables | 253 | 452 |
| cargo test | 67 | 107 |
| characterise tt | 55 | 114 |
| verify tables | 35 | 53 |
| verify constraints | 207 | 366 |
| samples dlxtn_1 | 181 | 361 |
| sigma tables | 2 | 2 |
| verify sigma dlxtn_1 | 89 | 175 |
| verify monte-carlo | 68 | not listed |
| signoff run | 122 | 216 |
| whole run | 1,236 | 2,127 |

### How the runs were made

Both builds ran on this machine (8 cores) on 2026-12-21, with other runs on the six cores that these did not use (a load average of about 4 to 6). The build of commit 6d66537 ran from its own worktree, and the build of commit d791f5a from a copy of its binary. One draws file served both, that of `taildelay draws --samples 4` of the five cells with the build of commit 6d66537 (09:06 to 09:08 UTC). The nominal results came from `taildelay run --committed liberty/taildelay_tt_nominal.lib` on the five cells, those of the build of commit 6d66537 for that build and those of the build of commit 6619fad for the new one, each copied into a fresh build folder. Their constraint values are the same. Each table then ran as

```
taildelay characterise --build FOLDER --cells CELL --samples 4 --points ci --tables TABLE --draws DRAWS --jobs 1
```

with the two builds side by side, pinned to one core each (`taskset -c 0` for the build of commit 6d66537 and `taskset -c 1` for the new one), cell after cell from 11:04:40 to 11:06:28 UTC. A second pass followed with the cores swapped, from 11:06:41 to 11:08:32 UTC. The CPU time is each run's own thread time from `samples_tt.md`, and the figures below are the mean of the two passes. The trial counts come from the report of the new build. The build of commit 6d66537 ran the same trials, because every value of the two builds was the same, and a bisection's path follows from its verdicts alone. The CPU per trial of the new build holds the runs of the earlier event on their own, which the trial count does not count.

### Results

| cell | table | side states per sample | trials per side state | CPU per trial, 6d66537 (ms) | CPU per trial, d791f5a (ms) | CPU per sample, 6d66537 (ms) | CPU per sample, d791f5a (ms) | d791f5a over 6d66537 |
|---|---|---|---|---|---|---|---|---|
| dlxtn_1 | D/setup_rising/GATE_N | 1 | 11.97 | 7.82 | 5.16 | 93.6 | 61.8 | 0.66 |
| dlclkp_1 | GATE/setup_rising/CLK | 1 | 12.19 | 8.21 | 5.72 | 100.1 | 69.7 | 0.70 |
| sdlclkp_4 | GATE/setup_rising/CLK | 1 | 11.81 | 10.40 | 7.99 | 122.8 | 94.3 | 0.77 |
| sdfrtp_2 | SCE/setup_rising/CLK | 2 | 12.28 | 18.52 | 12.79 | 454.7 | 314.0 | 0.69 |
| sedfxtp_1 | DE/setup_rising/CLK | 2 | 12.31 | 20.72 | 14.74 | 509.9 | 362.7 | 0.71 |

Each table has 18 CI points (9 a edge), so each cell ran 72 constraint runs a pass and none failed. The ratio of a single pass lay between 0.64 and 0.82, so the machine's load moves a pass by about a tenth. Two earlier passes of the same kind (10:54 to 10:58 UTC), with a build of the same trials from before commit d791f5a changed the return type of one function, gave 0.59 to 0.75 per cell. The goal of half the CPU of a constraint sample at commit 6d66537 is not met: the new build takes 0.66 to 0.77 of it. The earlier run of the build of commit 6619fad, which ended trials at rest but ran every trial from the settle, took 0.78 to 0.83 (10:27 to 10:31 UTC).

| values compared | count | that differ | largest difference |
|---|---|---|---|
| sample values of the five tables, both passes | 720 | 0 | 0 ps |
| the same, the two earlier passes | 720 | 0 | 0 ps |

The test `resumed_trials_match_full_runs_bit_for_bit` (`cargo test --release`, 10:51 UTC) runs nominal trials of dlxtn_1 D/setup_rising/GATE_N both ways. A trial at 10 ps slews and an offset of 136.5 ps, near its setup value, has 261 accepted points, of which it takes 98 from the stretch. At offsets of 400 ps and 2 ns it takes 176 and 197, and at 122.47 ps slews and 136.5 ps it takes 34 of 233. The later event and the switching of the output that it causes are left to every trial, and they hold most of a trial's steps, so the stretch can take little more than a third of a trial near the constraint value.

### Where the time goes

A profile of the sdfrtp_2 run on one core (`perf record -e cpu-clock -F 999`, both builds side by side, 10:32 UTC) splits the CPU of each process, less the 2.4 to 2.6 s of reading and checksumming the table cache, as follows. Each sample is 1 ms of CPU.

| part | 6d66537 (samples) | share | 6619fad (samples) | share |
|---|---|---|---|---|
| table lookups (`evaluate3_wide`, `hermite_exact`) | 20,766 | 54.5 % | 16,384 | 54.2 % |
| circuit matrix (`Circuit::assemble`, `Dense::factor`, `Dense::solve`) | 9,533 | 25.0 % | 6,762 | 22.4 % |
| device terminals (`DeviceTable::evaluate`, `inside`) | 2,834 | 7.4 % | 2,555 | 8.5 % |
| step loop (`transient`) | 1,774 | 4.7 % | 1,502 | 5.0 % |
| other | 3,185 | 8.4 % | 3,033 | 10.0 % |
| total | 38,092 | | 30,236 | |

An instrumented build of the trial branch, not committed, counted one sample of the same table at the CI points: a trial took 321 accepted steps, 66 of them at the 20 ps ceiling, 42 between 5 ps and 20 ps and 213 below 5 ps, with 827 Newton iterations. Of its 31,400 device evaluations, 63 % were carried by the bypass, which left about 11,600 table lookups a trial. The small steps follow the output and the internal nodes through their switching, where the step is held to a 50 mV change of any node, and those steps carry nearly all the lookups. The cell came to rest 0.58 to 0.83 ns after the later edge, which cut about a quarter of a trial's steps, but those steps were cheap because the bypass carried almost every device. In `perf annotate`, most of a lookup's samples fall on the first read of each row, so the lookups wait on the cache more than on arithmetic. Of the lookup changes, asking for the rows ahead made the one step that stood clear of the machine's spread, from 0.93 to 0.84 of the CPU of the build of commit 6d66537 in single pairs on sdfrtp_2 (09:27 and 09:36 UTC). Building the circuit for every trial, with the allocations of a trial, took under half a percent of the profile of the build of commit 6d66537 (`Circuit::build` 0.12 %, `malloc` and `free` 0.4 %), so it was left as it is.

### Changes measured on their own

The pairs below ran `taildelay characterise --cells sky130_fd_sc_hd__sdfrtp_2 --samples 2 --points ci --tables SCE/setup_rising/CLK --jobs 1` (or `--samples 4` where given) with two builds of the trial branch side by side, one with the change and one without, pinned to one core each and then with the cores swapped, from 09:40 to 10:25 UTC. The first row ran one pass only. The build without the change was that of commit 61d5bc9 for the first and last rows, and the same code before that commit for the two rows that ask for table rows ahead. The values were compared with those of the build of commit 6d66537.

| change | CPU per sample, kept build (ms) | CPU per sample, with the change (ms) | values | kept |
|---|---|---|---|---|
| a step held to a 100 mV change of any node instead of 50 mV (`--samples 4`) | 404 | 320 | 33 of 72 moved, by up to 0.124 ps | no |
| the rows of every device that will be looked up asked for before the first lookup of an iteration | 555, 449 | 639, 537 | the same | no |
| the rows of the next device asked for while one device is evaluated, with the stored inverse step | 547, 483 | 607, 616 | the same | no |
| the quiet ceiling of 200 ps (`--samples 4`) | 412, 410 | 400, 384 | the same | yes |

The stored inverse step alone ran at 459 and 534 ms against 461 and 620 ms, so the slower build of the third row owes it to the rows asked for ahead. A larger step per node change is the only change measured here that would take a fifth of the cost, and it moves values by up to one step of the bisection.

### What was not run

Only the one table of each cell above ran its samples with the build of commit d791f5a. The other constraint tables, the delay samples, the release grids, `verify constraints` and `verify sigma` were not run with it, and its nominal results were not made afresh. The memory that the stretches take was not measured; it is bounded by the counts above.
