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

The run below was made with `taildelay bench --repeats 7` on 2026-12-19 at 20:07 UTC, on this machine (8 cores, one of them used by each simulator, nothing else running), with ngspice-45.

| figure | taildelay solver | ngspice |
|---|---|---|
| time per transient, median of 7 (ms) | 12.856 | 100.837 |
| delay (ps) | 290.310 | 289.248 |
| slew (ps) | 81.467 | 81.599 |
| time steps of one run | 459 | |
| stop time (ns) | at the settled output | 5.637 |
| model load and setup (s) | | 9.668 |

| comparison | value |
|---|---|
| ngspice transient time over solver time | 7.8 |
| solver delay against ngspice | +0.367 % |
| solver slew against ngspice | -0.161 % |

| goal | limit | measured | result |
|---|---|---|---|
| solver time per transient | at most 5 ms | 12.856 ms | not met |
| solver speed against ngspice | at least 200 times | 7.8 times | not met |

Neither goal is met, and both stand in `signoff/pending`. An earlier run of the same point (an ignored test, 19:55 UTC, 5 runs) gave 8.917 ms against ngspice's 59.460 ms, a ratio of 6.7. Of the solver's 459 steps, about 250 fall in the 5 ns settle, where the 20 ps largest step sets the count; raising that step to 500 ps in a trial cut the time by only a quarter, so most of the time goes to device evaluations around the edge. Note that ngspice's model load, about 9 s, is paid once per session, so what decides the mismatch budget is the time per transient of each.
