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

Until the benchmark has its own subcommand, you run it as an ignored test from the crate root:

```
cargo test --release bench::tests::benchmark_middle_of_grid -- --ignored --nocapture --test-threads=1
```

The test runs sky130_fd_sc_hd__dlxtn_1, arc D to Q with the output rising, at the fourth of seven geometric slews from 10 ps to 1.5 ns (122.47 ps) and the fourth of seven geometric loads from 0.5 fF to 100 fF (7.071 fF), five runs in each simulator. It needs the device tables of the default cells, and it builds them in ngspice when the cache does not hold them. You should run it on an otherwise idle machine, because both figures are times.

## Results

The run below was made on 2026-12-19 at 19:55 UTC (`date`), on this machine (8 cores, one of them used), with ngspice-45. The test was run in a copy of the working tree that declares the `bench` module, with `TAILDELAY_CACHE` set to the main tree's table cache. The machine was idle for the 15 s before the run, and 81.4 % of its 8 cores stayed idle during it, of which the benchmark itself takes 12.5 %.

| figure | taildelay solver | ngspice |
|---|---|---|
| time per transient, median of 5 (ms) | 8.917 | 59.460 |
| time of each run (ms) | 14.434, 8.799, 8.740, 9.025, 8.917 | 58.608, 59.863, 59.460, 58.811, 60.380 |
| delay (ps) | 290.310 | 289.248 |
| slew (ps) | 81.467 | 81.599 |
| time steps of one run | 459 | |
| stop time (ns) | at the settled output | 5.637 |
| session wall time (s) | | 8.719 |
| model load and setup (s) | | 8.421 |

| comparison | value |
|---|---|
| ngspice transient time over solver time | 6.7 |
| solver delay against ngspice | +0.367 % |
| solver slew against ngspice | -0.161 % |

| goal | limit | measured | result |
|---|---|---|---|
| solver time per transient | at most 5 ms | 8.917 ms | not met |
| solver speed against ngspice | at least 200 times | 6.7 times | not met |

Neither goal is met. The solver is 1.8 times over its time goal, and ngspice's transient after model load is only 6.7 times slower than the solver at this point, far from the 200 times of the goal. The two simulators agree on the delay within 0.4 % and on the slew within 0.2 %. The first solver run took 14.4 ms, which the median leaves out.
