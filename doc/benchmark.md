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

The runs below were made on 2026-12-20 between 02:49 and 02:51 UTC with `taildelay bench --repeats 7`, on this machine (8 cores, otherwise idle, one of them used by each simulator at a time), with ngspice-45 and the build that spreads the `verify constraints` points. Five runs followed one another as the command is given, and five more ran pinned to one core with `taskset -c 3`. Delay, slew and the 162 time steps after the settle were the same in every run.

| runs | solver time per transient, median of 7 (ms) | measured edge alone, settle shared (ms) | ngspice transient (ms) | ngspice over solver | ngspice model load and setup (s) |
|---|---|---|---|---|---|
| five, as given (02:49:31 to 02:50:14) | 8.35 to 16.36 | 6.11 to 12.44 | 65.4 to 75.0 | 4.1 to 7.8 | 6.07 to 7.80 |
| five, pinned to one core (02:50:26 to 02:51:03) | 9.22 to 12.23 | 6.27 to 7.60 | 57.8 to 74.1 | 5.8 to 7.7 | 5.54 to 6.58 |

The run at 02:50:14 in full:

| figure | taildelay solver | ngspice |
|---|---|---|
| time per transient, median of 7 (ms) | 8.349 | 65.404 |
| measured edge alone, settle shared, median of 7 (ms) | 6.170 | |
| delay (ps) | 288.742 | 289.248 |
| slew (ps) | 81.439 | 81.599 |
| time steps after the settle | 162 | |
| stop time (ns) | at the settled output | 5.635 |
| model load and setup (s) | | 6.748 |

| comparison | value |
|---|---|
| ngspice transient time over solver time | 7.8 |
| solver delay against ngspice | -0.175 % |
| solver slew against ngspice | -0.196 % |

| goal | limit | measured over the ten runs | result |
|---|---|---|---|
| solver time per transient | at most 5 ms | 8.35 to 16.36 ms | not met |
| solver speed against ngspice | at least 200 times | 4.1 to 7.8 times | not met |

Neither goal is met, and both stand in `signoff/pending`. The build that landed before this one (commit 36d9185), run alternately with this one and pinned to the same core, gave 8.3 to 11.1 ms against this build's 8.4 to 10.9 ms, so the spread is the machine's and not a change of the solver. The earlier record of 7.634 ms and 9.6 times (2026-12-19, 21:56 UTC) lies at the fast end of it. Of a run's time, the settle takes about a quarter; most of the rest goes to device evaluations around the edge. Note that ngspice's model load, about 6 to 8 s, is paid once per session, so what decides the mismatch budget is the time per transient of each.

## Monte Carlo

The mismatch stages are counted in runs and multiplied by measured times. A sample of a delay point is one solver transient that gives the delay and the slew of one edge. A sample of a constraint point is the bisection of every side state of that point with its reference trial, each state started in a bracket about its nominal value.

### Time per sample

The figures below come from `taildelay draws --samples 2` and `taildelay characterise --samples 2 --points all` in a build folder of their own, run on 2026-12-20 from 05:15 to 05:23 UTC with the build of commit e1698dc and the joint sweeps split into parallel decks, as committed after it. The run covered every point of all five cells, with six workers on six cores while CI ran on the other two. No run failed. The times are each run's own thread CPU time, which the report gives beside its wall time.

| kind | runs | CPU mean (ms) | CPU median (ms) |
|---|---|---|---|
| delay point | 3260 | 28.4 | 20.3 |
| constraint point | 876 | 981 | 784 |

| cell | delay points | constraint points | stage wall time of 2 samples on 6 workers (s) |
|---|---|---|---|
| dlxtn_1 | 196 | 39 | 5.5 |
| dlclkp_1 | 126 | 39 | 5.9 |
| sdlclkp_4 | 540 | 75 | 15.7 |
| sdfrtp_2 | 512 | 135 | 59.0 |
| sedfxtp_1 | 256 | 150 | 89.9 |

A draw deck took 8.6 to 10.5 s, nearly all of it the model load of section `tt_mm`. The joint sweep of one special_nfet_01v8 instance over the response grid takes about 1.2 s once the models are loaded.

### Release library

The release library runs every point of the five cells for 100 samples:

| part | count | CPU |
|---|---|---|
| delay points | 1630 points x 100 samples x 28.4 ms | 4,630 s |
| constraint points | 438 points x 100 samples x 981 ms | 42,970 s |
| draw decks | 5 cells x 101 decks x 9.8 s | 4,950 s |
| joint sweeps | 13 special_nfet_01v8 instances x 100 samples x 1.2 s, plus a model load per 16 | 1,900 s |
| total | | 54,450 s, about 15 CPU hours |

On 8 cores that is about 1.9 hours. The measured stage times give the same figure: 176 s for two samples of every point on six workers is 8,800 s for 100 samples, or 6,600 s on eight. Constraint points are 80 % of it, and sdfrtp_2 and sedfxtp_1 alone are 60 %, since each of their constraint points bisects several side states with trials of 50 to 100 ms.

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

