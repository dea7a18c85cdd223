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

It runs sky130_fd_sc_hd__dlxtn_1, arc D to Q with the output rising, at the fourth of seven geometric slews from 10 ps to 1.5 ns (122.47 ps) and the fourth of seven geometric loads from 0.5 fF to 100 fF (7.071 fF). It needs the device tables of the default cells, and builds them in ngspice when the cache does not hold them. You should run it on an otherwise idle machine, because both figures are times. On this machine the absolute times of both simulators moved by up to 40 % between sessions, while their ratio stayed between 6.7 and 7.8, so the ratio is the steadier figure.

## Results

The run below was made with `taildelay bench --repeats 7` on 2026-12-19 at 21:56 UTC, on this machine (8 cores, one of them used by each simulator), with ngspice-45. Each solver run settles afresh from the operating point; a second set of runs times the measured edge alone from the settled state that characterisation shares between the slews of one plan and load.

| figure | taildelay solver | ngspice |
|---|---|---|
| time per transient, median of 7 (ms) | 7.634 | 73.381 |
| measured edge alone, settle shared, median of 7 (ms) | 5.604 | |
| delay (ps) | 288.742 | 289.248 |
| slew (ps) | 81.439 | 81.599 |
| time steps after the settle | 162 | |
| stop time (ns) | at the settled output | 5.635 |
| model load and setup (s) | | 7.347 |

| comparison | value |
|---|---|
| ngspice transient time over solver time | 9.6 |
| solver delay against ngspice | -0.175 % |
| solver slew against ngspice | -0.196 % |

| goal | limit | measured | result |
|---|---|---|---|
| solver time per transient | at most 5 ms | 7.634 ms | not met |
| solver speed against ngspice | at least 200 times | 9.6 times | not met |

Neither goal is met, and both stand in `signoff/pending`. Earlier runs of the same point (19:55 and 20:07 UTC, before gmin was placed across the junctions as ngspice places it) gave ratios of 6.7 and 7.8, and their absolute times moved by up to 40 % between sessions. Of a run's time, the settle takes about a quarter; most of the rest goes to device evaluations around the edge. Note that ngspice's model load, about 7 to 10 s, is paid once per session, so what decides the mismatch budget is the time per transient of each.
