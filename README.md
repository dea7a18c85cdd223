# taildelay

taildelay characterises the latches, clock gates and scan flops of sky130_fd_sc_hd and writes Liberty that OpenSTA and Yosys read. The cells are simulated from the kit's SPICE netlists, which carry no wiring parasitics, so every delay, slew, constraint and pin capacitance of the library is that of the cells without their layout and is shorter or smaller than on a drawn cell. Netlists extracted from the layout are a later step (`signoff/pending`). Every transistor of a cell is evaluated from current and charge tables that ngspice tabulates with DC sweeps, and each cell's transient is solved by the project's own Newton and trapezoidal solver. A transient of dlxtn_1 D to Q takes 4.3 to 7.3 ms in the solver (median 4.7 ms) against 62 to 89 ms in ngspice after its model load, 10.7 to 20.4 times faster, in ten runs of `taildelay bench` on 2026-12-20 (14:40 to 14:43 UTC, `doc/benchmark.md`). The release library at 100 samples is mostly constraint bisections of the refined grids (4,039 points): a constraint sample took 0.18 s of CPU in sdlclkp_4, 0.32 to 0.34 s in sedfxtp_1 and 0.61 s in sdfrtp_2 in the release shards of 2026-12-21, so every point of the five cells is about 40 CPU-hours, and the release run reached only part of it (`doc/release.md`). The constraint sample now takes 0.66 to 0.77 of the CPU of the build of commit 6d66537 at the CI points of one table of each cell, with every value the same (`doc/benchmark.md`, Constraint trials side by side).

ngspice is the reference throughout: it makes the device tables, and the Liberty is judged against fresh ngspice runs by `signoff`.

## Getting started

On a fresh machine with the Rust toolchain, ngspice 45, OpenSTA (`sta`), Yosys and `signoff` on your PATH, and `PDK_ROOT` pointing at the process kits, the main job runs on the embedded default, sky130 tt at 1.8 V and 25 C:

    cargo run --release --locked -- run

It tabulates the devices of the default cells (452 s on two cores with the shift responses, in the clean-clone CI run of 2026-12-21 that `doc/benchmark.md` names, then from `build/cache/`), characterises every point of every table on the axes committed in `cells/` and writes `build/lib/tt/taildelay_tt.lib`, whose sigma tables come from the committed per-point file of the release run, `liberty/taildelay_tt_sigma.csv`. `taildelay run --samples 100` makes that file afresh from the kit's draws instead, with 1,000 tail samples of every point that departs from its arc's shape, which took about 33 CPU-hours at the rates of the release shards of 2026-12-21 and would take about 24 at the constraint trial's present cost (an estimate, `signoff/pending`).

CI cannot afford every constraint point of the refined grids (about 0.5 CPU-seconds a point). It runs `taildelay run --committed liberty/taildelay_tt_nominal.lib --fresh dlxtn_1,dlclkp_1`, which characterises every delay and slew point of every cell and every constraint point of dlxtn_1 and dlclkp_1 afresh, and in the other cells the constraint points whose slews are the first, middle and last starting slew (10 ps, 122.5 ps and 1.5 ns). The other constraint points of those three cells are taken from `liberty/taildelay_tt_nominal.lib`, on the same axes. That file holds the nominal tables of every arc, as the release characterisation of 2026-12-20 wrote them before the library carried sigma tables, so it keeps the arcs that the release library leaves out for want of sigma tables. It is CI's store of constraint points, not a library to time with, and its nominal tables equal those of `liberty/taildelay_tt.lib` wherever both hold an arc. signoff's `[[rebuilt]]` then holds what was recomputed to the committed library within 1 % or 0.5 ps, and `verify constraints` holds the written tables, copied points included, to fresh ngspice bisections between points.

The library is timing only. It carries no power groups and no leakage until power is characterised, and the `default_cell_leakage_power : 0` that it repeats from the kit header makes OpenSTA's `report_power` print zero internal and leakage power for these cells without a warning, so you must not read power from it. Its title comment says the same.

The tests pass with:

    cargo test --release --locked

Some tests run ngspice, OpenSTA and Yosys, so they need the same tools. A missing tool fails its test.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. CI runs `signoff run signoff/taildelay.toml` whole on what it has just built. The last line of its output is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of open items, which CI prints.

## Commands

| command | does |
|---|---|
| `taildelay tables` | tabulates every unique device of the selected cells in ngspice, one deck with its own model load per device |
| `taildelay characterise` | delay and slew tables and input capacitances, stored in `build/results/tt/`; with `--samples N`, mismatch samples at the table points as well, and with `--tables`, at the named tables only, which need only their own nominal points to be of this build folder's own runs |
| `taildelay statistics` | every figure of the statistics per arc and point from the raw samples, into `build/reports/statistics_tt.csv` and `.md`, and the per-point file `build/mc/sigma_tt.csv` that the sigma tables are written from; with `--release FILE`, the release's arc shapes are kept and the points computed here replace the release's own, and with `--tails FILES`, departing points take their early and late sigma from those tail samples |
| `taildelay liberty` | writes `build/lib/tt/taildelay_tt.lib` from the stored results and the per-point file that `--sigma` names (default: the committed `liberty/taildelay_tt_sigma.csv`) |
| `taildelay run` | all three for the default cells; with `--committed LIB --fresh CELLS`, CI's rebuild, which takes the constraint points off the first, middle and last starting slews from a committed library outside the fresh cells; with `--samples 100`, the draws, the samples at every point, the statistics and a library with sigma tables from them |
| `taildelay verify tables` | the device tables against ngspice operating points, and the change of drain current under each drawn mismatch parameter (`delvto`, and `vth0`, `voff` and `toxe` of special_nfet_01v8, alone and together) against ngspice |
| `taildelay verify constraints` | the written constraint tables, as OpenSTA interpolates them, and the solver's own bisection against ngspice bisection with the same rules, at transitions the tables never saw (one point a two-axis table and two a pulse width in CI; `--all` for both midpoints of every interval; `--tables` with `--at RELATED:CONSTRAINED` for named points of named tables) |
| `taildelay refine` | grows each constraint table's grid from its starting grid, first at side-state crossings and rule changes, then where its bilinear value misses the solver's bisection between points; `--tables` limits it to named tables, and `--write` commits their axes to `cells/` |
| `taildelay draws` | draws the kit's mismatch shifts of every device for `--samples N` samples, one ngspice deck per cell and sample, into `build/mc/draws.csv`, and sets their spread beside the kit's sigmas in `build/reports/draws_tt.md`; it fails on a size whose sample sigma lies outside the range that normal draws of its count reach about the sigma that scales its shifts (0.05 % past each end, chi-square) |
| `taildelay verify sigma` | the solver against the kit's own Monte Carlo at the reference points of dlxtn_1 and dlclkp_1, sample by sample on the same draws, with `--samples N`, and early, late and plain sigma read back from the written Liberty against ngspice's samples |
| `taildelay tail` | runs one table point of one cell (`--cell`, `--table`, `--edge`, `--row`, `--column`, `--quantity`) for `--samples N`, drawn in decks that each place the cell `--instances K` times under seeds of their own, and sets the empirical 0.135 % and 99.865 % points of all N beside the generalized-Gaussian and normal fits of the first 100 in `build/reports/tail_tt.md`, with the raw samples in `build/mc/tail/`. Each special_nfet_01v8 device of each sample leaves a 0.5 MB joint response in the table cache |
| `taildelay tails` | runs the points of one cell that a per-point file (`--sigma`) lists as waiting for tail samples of their own, for `--samples N` (1,000 or more) on one set of draws made in decks of `--instances K`, into `build/mc/tail/CELL.csv`, which `statistics --tails` reads |
| `taildelay verify monte-carlo` | the kit's own Monte Carlo in ngspice at named delay and slew points of one cell (`--point TABLE,WHEN,EDGE,ROW,COLUMN,QUANTITY`), one session rebuild a sample under seeds of its own, into the file that `--write` names; with `--reference FILE`, the nominal runs and the first `--samples N` samples must reproduce the file within 0.01 ps, and the written Liberty's early and late sigma are held within 20 % or 1 ps to the type 7 0.135 % and 99.865 % points of all its samples |
| `taildelay bench` | the solver's and ngspice's time per transient on one arc and point |

Each command takes `--cells` (for example `--cells dlxtn_1`), `--jobs N` and `--build FOLDER`. The table cache stays in `build/cache/` whatever `--build` says, or in `$TAILDELAY_CACHE` where that is set. The tables always hold every device of the five default cells, so a subset of the cells reads the same cache. Each ngspice deck of a cell includes that cell's own subcircuit, copied from the kit's cell netlist into `netlists/` of the cache folder under a name that carries its digest, since parsing the whole library costs about 1.5 s of each model load.

## Cells and arcs

| cell | storage | delay arcs | constraints | largest load |
|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtn_1 | latch, enable `!GATE_N`, data `D` | D to Q combinational positive_unate, measured while transparent; GATE_N to Q falling_edge | D setup_rising and hold_rising to GATE_N; GATE_N min_pulse_width (low pulse) | 100 fF |
| sky130_fd_sc_hd__dlclkp_1 | latch, enable `!CLK`, data `GATE`, `latch_posedge` clock gate | CLK to GCLK combinational positive_unate | GATE setup_rising and hold_rising to CLK; CLK min_pulse_width (low pulse) | 100 fF |
| sky130_fd_sc_hd__sdlclkp_4 | latch, enable `!CLK`, data `GATE \| SCE`, `latch_posedge_precontrol` clock gate, SCE the test pin | CLK to GCLK, when `GATE&!SCE`, `!GATE&SCE` and `GATE&SCE` | GATE (when `!SCE`) and SCE (when `!GATE`) setup_rising and hold_rising to CLK; CLK min_pulse_width | 400 fF |
| sky130_fd_sc_hd__sdfrtp_2 | ff, clocked_on `CLK`, next_state `(D&!SCE) \| (SCD&SCE)`, clear `!RESET_B` | CLK to Q rising_edge, when `!SCE` and `SCE`; RESET_B to Q clear, when `CLK` and `!CLK` | D (when `!SCE`), SCD (when `SCE`) and SCE setup_rising and hold_rising to CLK; RESET_B recovery_rising and removal_rising; CLK and RESET_B min_pulse_width | 200 fF |
| sky130_fd_sc_hd__sedfxtp_1 | ff, clocked_on `CLK`, next_state `(D&DE&!SCE) \| (IQ&!DE&!SCE) \| (SCD&SCE)` | CLK to Q rising_edge, when `DE&!SCE` and `SCE` | D (when `DE&!SCE`), DE (when `!SCE`), SCD (when `SCE`) and SCE setup_rising and hold_rising to CLK; CLK min_pulse_width | 100 fF |

Each cell is described in `cells/`, with its pins, storage group and, for every arc and output edge, the input levels at the operating point, the preset toggles and the measured edge. The flops start from a known state: sdfrtp_2 from the operating point with RESET_B low, and sedfxtp_1, which has no reset, from a first clock edge with DE high, since the operating point of a closed latch is not unique.

Where a side input changes an arc's value, the arc is characterised in each side state on a common grid and written once per state with `when` and `sdf_cond`, plus once without `when`, holding the slowest state at every point (the largest delay and the largest slew). A constraint whose pin can switch the stored value either way, such as a scan enable or a data enable, or a pulse that can pass either level, is characterised in each such state, and its table holds the largest value. Grids start at seven transitions from 10 ps to 1.5 ns and seven loads from 0.5 fF to the largest load, both geometric. The largest load is set so that the output settles to within 1 mV of its rail in the 5 ns between the last preset edge and the measured edge; at 130 fF dlclkp_1's GCLK was still 1.27 mV short. A grid gains the midpoint of an interval wherever bilinear lookup at the centre of a grid cell misses the solver by more than 0.4 of the 5 % or 2 ps bound.

## Measurement

Inputs follow the kit header's driver waveform, so an input with transition t swings rail to rail in t / 0.6. Delay runs from the input's 50 % crossing to the output's 50 % crossing, and slew between the 20 % and 80 % crossings divided by `slew_derate_from_library`, all read from the kit's typical-corner header. Input capacitance is the charge that the input's source delivers over an edge, divided by the swing, with the other inputs at the levels of the pin's `capacitance` entry in `cells/`. For SCE of sdfrtp_2 and sedfxtp_1 those levels hold D and SCD equal, and with D and SCD different the pin draws more charge than its written capacitance.

Each run starts from a DC operating point found by gmin stepping. Preset toggles (50 ps edges, 3 ns apart) write the stored state, and the measured edge starts 5 ns after the last preset edge ends. Outputs and storage nodes must then sit within 1 mV of a rail, or the run fails; the largest drift of any other node over the last nanosecond is reported in `build/reports/characterise_tt.md`.

Within a transient, a transistor whose terminals have all moved less than 2 mV since its last table lookup, and whose current that lookup predicts to change by at most 1 % plus 10 pA, is carried on that lookup's value and derivatives instead of being looked up again. The share keeps a subthreshold current, which is exponential in its gate voltage, within about 5e-5 of the table. The free nodes are numbered in minimum-degree order, so the LU of the circuit matrix fills in little. A table lookup skips the samples whose weight is zero, as at V_BS = 0 of a device whose source is on a rail, fuses each product into its sum on both the four-lane and the plain path, and asks for its sixteen rows before it reads the first, since the lookups wait on the cache more than on arithmetic. The fused products round differently from separate ones, which moved delays and slews by at most 1e-9 ps.

## Constraints

Setup, hold and pulse width are found by bisection on the offset between the threshold crossings of two input edges, with the output judged by one of two rules. The pushout rule requires the output to reach its new level with a delay at most that of a reference trial, whose offset lies 2 ns beyond the edges on the passing side, plus an allowance, and to stay within 10 % of the swing of that level afterwards. The glitch rule requires an output that should stand to move by no more than 10 % of the swing.

The allowance is 10 % of the magnitude of the nominal reference delay at that table point, and every mismatch sample of the point gets the same allowance on top of its own reference. The delay between 50 % crossings can be small or negative at slow clock edges: at a 1.5 ns CLK transition and 0.5 fF, dlclkp_1's CLK to GCLK rise is 152 ps nominal with a sigma of 71 ps over 100 samples, and two samples cross below zero. A limit of 1.1 times a sample's own reference fails the reference trial of such a sample, and an allowance taken from a reference near zero would leave the bisection to stop on the simulators' step noise (about 0.3 ps in ngspice). That spread is the spread of the input stage's switching point along a slow ramp, not of the capture margin, so the allowance belongs to the point. A point whose allowance is under 1 ps, ten times the bisection's resolution, fails instead of bisecting on noise. The rule is the same in the solver and in every ngspice bisection, each with its own nominal reference.

| constraint | edge of the constrained pin | rule |
|---|---|---|
| dlxtn_1 D setup to GATE_N rising (the closing edge) | rise, fall | pushout of D to Q, and Q keeps the new value |
| dlxtn_1 D hold to GATE_N rising | rise, fall | glitch: Q keeps the stored value |
| dlxtn_1 GATE_N low pulse | fall | pushout of GATE_N to Q, and Q keeps the new value |
| dlclkp_1 GATE setup to CLK rising | rise (enable) | pushout of CLK to GCLK, and GCLK stays high |
| | fall (disable) | glitch: GCLK stays low |
| dlclkp_1 GATE hold to CLK rising | rise (disabled gate) | glitch: GCLK stays low |
| | fall (enabled gate) | pushout of CLK to GCLK, and GCLK stays high |
| dlclkp_1 CLK low pulse | fall | pushout of the following CLK rise to GCLK |

A bracket starts 50 ps either side of its start value and doubles up to five times until its upper end passes and its lower end fails. It is then halved to under 0.1 ps, and the passing end is the value. A bracket that never passes and fails is a failed run, and so is one still wider than 0.1 ps after 40 halvings (the widest bracket, 3.2 ns, needs 15).

Constraint tables are related-pin transition by constrained-pin transition, at a 0.5 fF load. Each starts from five transitions on each axis, geometric from 10 ps to 1.5 ns (10, 35.0, 122.5, 428.6 and 1500 ps). A constraint is not a smooth function of the two slews, so `taildelay refine` grows each table in two stages against the solver's own bisections. First it places a value wherever the largest side state changes between two grid values and the kink of their crossing would miss by more than 0.4 of the 5 % or 2 ps bound, at the slew where the two states' difference, interpolated linearly, changes sign, and wherever the rule that binds the largest state changes (pushout, glitch or the driver waveform's floor), narrowed by eight bisections along the grid line. Then it adds the geometric midpoint of an interval wherever the table's bilinear value, a quarter or three quarters of the way through the interval on a log scale, misses the solver's own bisection there by more than 0.4 of the bound. Each interval of the starting grid takes at most two placed values and two added values on each axis, and two more added values while every split in it has at least halved the miss of the cell that it split, so a table that jumps where pass and fail are not monotone cannot split one interval forever. The quarter points are never the midpoints that `verify constraints` checks. Refinement runs outside CI, `--tables` limits it to named tables, and `--write` commits each grown table's axes to its cell description as `rise_grid` or `fall_grid`. A table still missing its bound at the cap carries `left_out` there with its miss and its cause (a jump, or a curve at the cap); it is characterised but left out of the written library, and `taildelay liberty` fails unless `signoff/pending` lists it as `own:liberty:CELL/PIN/TIMING_TYPE/RELATED/EDGE`. A table that `verify constraints` finds outside its bound against ngspice is left out the same way, and `refine --write` would overwrite that `left_out`, so a table left out by ngspice must be checked against ngspice again before its new grid is committed. In the runs of 2026-12-20 six of the 54 tables missed at the cap, and dlclkp_1's GATE setup table for the falling edge missed against ngspice, so seven tables are left out, most of them at a slow clock edge with a fast data edge. The refine run of 2026-12-21 under the two-stage rule brought all seven within 0.60 of the bound against the solver (Solver benchmark, Constraint grids), but their new grids wait for the release run, because the committed nominal library and the release's per-point file do not hold their new points. A pulse cannot be narrower than its own two edges, so at the slower transitions the pulse width is the shortest pulse that the driver waveform can make (204 ps at 122 ps, 2.5 ns at 1.5 ns).

A trial normally runs until 3 ns after the later edge ends, but the solver stops a failing trial at the first point that settles its failure. Under the glitch rule this is a point past 10 % of the swing from the standing level. Under the pushout rule it is a point more than the reference delay plus the allowance after the event that the delay counts from, with the delay taken as the rule takes it, at which the output has not yet reached its threshold, because any later crossing is then too late and an output that had switched and come back has left its new level. A stopped trial fails with a reason that begins with "stopped early". The solver also ends every trial, the reference trial included, once the cell is at rest after the later edge: every input still, and every output, storage node and node that drives a gate within 1 mV of a rail and moving slower than 1 mV/ns. A latch at rest cannot flip while its inputs are still, so the rest of the window cannot change the verdict. Stack nodes between two off devices drive no gate and drift by leakage for nanoseconds, so they are not watched. Where every input is flat and no node moved more than 1 mV over the last step, a solver trial steps up to 200 ps instead of 20 ps. Within one side state and sample, every trial places its earlier event at the same time, so the solver runs that event alone once, keeps its integrator's whole state at each accepted point (at most 1,024 points, and at most 16 such runs), and starts each trial from the last kept point whose next step its own stimulus plans the same way. A resumed trial is the same bit for bit as one run from the settle. Over the CI points of one table of each cell, every value of these trials was the same as with whole windows and whole runs (Solver benchmark, Constraint trials side by side). The ngspice trials of `verify constraints` and `verify sigma` keep the whole 3 ns window and are never stopped early.

## Mismatch

The kit's mismatch section `tt_mm` draws, per device instance, `delvto` of nfet_01v8 and pfet_01v8_hvt and `vth0`, `voff` and `toxe` of special_nfet_01v8's own model card. ngspice draws when it parses a deck, and the draws depend on every instance in it, so `taildelay draws --samples N` writes one deck per cell and sample. Each deck loads `tt_mm` with `.options seed=N`, where N is 1000 times the cell's place in the committed cell list plus the sample, instantiates the cell once, and prints every drawn parameter with 12 digits. A deck per cell at `tt` gives the nominal values. The shifts (drawn less nominal, and drawn over nominal less one for `toxe`) go to `build/mc/draws.csv` with the header `cell,sample,device,parameter,shift`, and `build/reports/draws_tt.md` sets their spread beside the kit's sigmas. In the 100 samples of dlxtn_1 and dlclkp_1 drawn on 2026-12-20 the spread lay within 0.95 to 1.04 of the kit's sigma for every model, size and parameter, and a deck took 9 to 21 s with eight running at once.

`taildelay characterise --samples N` runs the first N samples of each selected cell from `build/mc/draws.csv`, or from the file that `--draws` names, at the delay and constraint table points. The nominal results come from `build/results/tt/` when they follow the cell description and a fresh run of one delay point agrees with them within 0.01 ps. Otherwise the nominal characterisation runs first. The special_nfet_01v8 instances of every sample are swept first (see the shift model below), and each sample's shifts are then prepared once per cell and carried by every run of that sample. A delay run gives the delay and the slew of its point. A constraint run bisects every side state of its point with the rules above, in a bracket of its own about the nominal value of that state at that point. Its first half-width is 3 % of the sum of the two slews, and at least 2 ps, since the spread of a sample about nominal grows with the slews (0.3 to 4 ps at 10 ps, 3 to 11 ps at 122 ps and 30 to 92 ps where a slew is 1.5 ns, in two samples of dlxtn_1). Where both ends pass, the lower end becomes the passing end and a new lower end is tried twice as far below the nominal value, and the same upward where both fail, up to ten times. An upper end that fails with a lower end that passes fails the run. The halving is the same as above. `--points ci` takes the first, middle and last index of each axis of every delay table, the lower middle for an even count, and the first, middle and last starting slew (10 ps, 122.5 ps and 1.5 ns) of each axis of every constraint table, which refinement never moves. `--points all`, the default, takes every point. A garbled line, an unknown parameter, a repeated row, a missing sample or a missing row of the draws file stops the command before any run.

The raw samples go to `build/mc/samples/CELL.csv`, one row per table, point, quantity and sample, with the point's indices and axis values, the value, the nominal value and a status. A failed run keeps its reason there and gets no value, its point is marked failed, and the command ends with an error that counts the failed runs. `build/reports/samples_tt.md` gives the counts, the wall and CPU time of each kind of run, and the least and largest difference from nominal in each table.

`taildelay verify sigma --samples N` holds the solver to the kit's own Monte Carlo at fixed reference points of dlxtn_1 and dlclkp_1: every delay arc and edge at 77 ps and 4.3 fF, which no table holds, and one setup, one hold and one pulse width at 35 ps on both pins. Each worker loads the draw deck once, at section `tt_mm` without a seed, and rebuilds the circuit for each sample with `setseed N` and `reset`, which draws the same values as a deck loaded with `.options seed=N`. It prints its draws, which must match `build/mc/draws.csv` within 1 µV (or 1e-6 of the `toxe` share), and prints them again after the sample's runs, whose rebuilds set the same seed first, and no value may have moved. The solver runs every point with those shifts, and ngspice then runs the same points on exactly its printed draws, bisecting each constraint with the same rules. Both simulators bisect a sample's side state from one bracket, fixed before either runs: the sample bracket above, about the solver's nominal value of that state at that point. A bracket about either simulator's own answer would confirm whichever edge of a passing pocket lies near that answer. ngspice takes its pushout allowance from its own nominal reference. A deck at `tt` gives the nominal run of both, each from the characterisation's own start. The nominal run and every sample must lie within 5 % of ngspice or 2 ps, and the sigma (n - 1) of the solver's samples within 20 % of ngspice's or 1 ps. The sigma bound alone passes a solver that ignores mismatch wherever ngspice's sigma is under 1 ps, so wherever ngspice's sigma is at least 0.5 ps the correlation of the paired samples must also be at least 0.9 at 100 samples or more, and 0.8 below that (CI runs 30). A missing or failed sample fails its figure. `build/reports/verify_sigma_tt.md` gives each figure's nominal values, its worst sample, both sigmas and their ratio, and the correlation and slope of the paired samples, and `doc/verify_sigma.md` keeps the 100-sample run of both cells. Early and late sigma, read back from the Liberty, come with the statistics.

## Statistics and sigma tables

`taildelay statistics` turns the raw samples into the figures that `doc/statistics.md` explains: mean and winsorized mean, sigma (n - 1), skew, Pearson kurtosis (3 for a normal) with the excess beside it, Jarque-Bera, type 7 quantiles at -3 to +3 sigma, the generalized-Gaussian mode and shapes pooled over each arc with the scale fitted per point, and the zero-fail share with its 3/n bound. The early and late sigma that a point ships come from its plain sigma where its Jarque-Bera lies under 5.991, the normal 5 % point, from the generalized-Gaussian fit where it lies above, as long as no point of its sigma table departs from the arc's shape, and otherwise from the 0.135 % and 99.865 % points of at least 1,000 tail samples of the point's own, which `taildelay tails` runs (`doc/statistics.md`). A failed sample, a wrong sample count, a side of fewer than 10 samples, a fit that does not converge or a point without the tail samples it needs fails its point, and a failed point leaves its whole arc, with its side states, out of the written Liberty. `taildelay liberty` fails unless `signoff/pending` names each such arc as `own:liberty:CELL/ARC` (for example `sky130_fd_sc_hd__sedfxtp_1/DE/setup_rising/CLK`). A pulse width with a sample within 0.2 ps of the driver waveform's shortest pulse is set by that floor, and its sigma tables hold the plain sigma of its samples.

Every delay, slew and constraint table of the written library carries `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`, `ocv_sigma_rise_transition`, `ocv_sigma_fall_transition`, `ocv_sigma_rise_constraint` or `ocv_sigma_fall_constraint` with `sigma_type : early` and `sigma_type : late` on its own grid, and the writer refuses a timing group that lacks one. The group without `when` of an arc with side states takes at each point the sigma of the state whose nominal value is largest there. OpenSTA 3.1.0 on this machine reads the constraint sigma tables without a warning and never applies them (`doc/pocv_constraint_sigma.md`), which `signoff/pending` records. `scripts/plot_histograms.py` draws the histogram of chosen points with the normal and the generalized-Gaussian fits over it, and a normal quantile plot.

The release library, `liberty/taildelay_tt.lib`, was written from 100 samples at every point that the release run reached, in shards, and `liberty/taildelay_tt_sigma.csv` holds the per-point statistics that its sigma tables come from. `doc/release.md` names the run. CI cannot afford the release run. It runs the solver's samples of dlxtn_1 at the CI points on the release's own 100 draws, committed as `liberty/taildelay_tt_draws_dlxtn_1.csv`, recomputes their statistics with the release's arc shapes (`statistics --release`), and writes `build/lib/tt/taildelay_tt.lib` with every other sigma value from the committed file, so signoff's `[[rebuilt]]` holds the two libraries within 1 %. `build/reports/statistics_tt.md` says which values were recomputed.

`verify sigma` reads early and late sigma back from the written Liberty at each reference point, interpolated as OpenSTA does, and the plain sigma from the per-point file, and holds each to the same statistics of ngspice's samples on the same draws within 20 % or 1 ps. Wherever ngspice's late and early differ by more than the order threshold, the Liberty's must differ the same way. CI runs the kit's Monte Carlo of dlxtn_1 on draws 1 to 30 only. Those decks print their draws again, which must match the committed draws within 1 µV, and their ngspice values must reproduce the committed 100-sample reference (`liberty/taildelay_tt_reference_dlxtn_1.csv`) within 0.1 ps, and the read-back uses that reference's 100 samples. dlclkp_1 is read back against its own committed reference without a run. Draws 31 to 100 were compared with the kit in the reference run of `doc/verify_sigma.md` only.

That read-back applies the library's own rule to ngspice's samples on the same draws, so it cannot see an error of the rule itself. `verify monte-carlo` can: it holds the written early and late sigma at 16 delay and slew points of the five cells to the 0.135 % and 99.865 % points of 2,000 samples of the kit's own Monte Carlo (6,000 at one point), committed as `liberty/taildelay_tt_monte_carlo_*.csv`. CI reruns the nominal runs and the first 4 samples of each file in ngspice, which must reproduce it within 0.01 ps, then reads the built Liberty back against all of them (`doc/release.md`, Checks of the release).

## Device tables

Each device that misses the cache is swept in the deck that its cache key names, with a model load of its own, and the decks run in parallel. Swept in one deck together, a device's values move by up to 2e-6 of themselves with the devices beside it, through ngspice's convergence (all 13 devices compared between a one-deck and a two-deck sweep on 2026-12-20), so one deck a device keeps the tables the same whatever the worker count. Each deck sweeps V_GS from -2.7 V to 2.7 V and V_DS from 0 to 2.7 V in 25 mV steps at each V_BS from -3.0 V to 0.9 V in 100 mV steps, in each device's own polarity, and saves I_D and the intrinsic charges. The V_DS and V_BS ends come from ngspice transients of every cell, reduced to each device's extreme biases by `scripts/bounds_fixture.py` and held to the axes by `tests/grid_bounds.rs`. The junction capacitances `capbd` and `capbs` get a 25 mV sweep of their own and are integrated to charges. ngspice's intrinsic charges leave out the gate overlap charge (`cgdo`, `cgso` and, for pfet_01v8_hvt, the bias-dependent `cgdl`, `cgsl` part), which is about 0.1 fF per side on nfet_01v8 at W = 0.42 um. The deck therefore also ramps the gate of a second copy of each device, integrates its gate current and subtracts the intrinsic charge to tabulate the overlap charge against V_GD and V_GS.

Each device is cached on its own, under the SHA-256 of the deck that would sweep it alone, the ngspice version line and every model file that section `tt` of `libs.tech/combined/sky130.lib.spice` loads. A cache file starts with the name of its layout, its length and a BLAKE3 digest of its contents, and a file whose length or digest does not match is an error, not a miss. BLAKE3 reads the 240 MB of cached tables in 0.1 s on one core where SHA-256 took 2.3 s, and every taildelay process reads them (Solver benchmark, CI stages on two cores). Files that earlier builds framed with SHA-256 are still read and checked with SHA-256, but an earlier build stops on a BLAKE3 file, so a cache folder must not be shared between builds from before and after the change.

ngspice sets its own OpenMP thread count, two unless told, whatever `OMP_NUM_THREADS` says. Every run folder therefore gets a `.spiceinit` with `set num_threads=1`, so each ngspice run uses one thread.

## Checks against ngspice

`taildelay verify constraints` reads the written library (`build/lib/tt/taildelay_tt.lib`) and checks each constraint table at transitions that its grid never saw. At each point ngspice bisects with the solver's own rules, from the characterisation's own start and bracket, and two figures are held to it within 5 % or 2 ps: the table's value as OpenSTA interpolates it (bilinear in the index values, linear along a pulse width's one axis), and the solver's own bisection from the same start. With `--all` the points are the geometric and the arithmetic midpoint of every interval of each axis, paired over both axes. In CI each two-axis table gets one point: the geometric midpoint of the first interval of one axis with the arithmetic midpoint of the last interval of the other, the two pairings alternating between the tables of a cell's edge, so that across a cell both axes see their first and last intervals. A pulse width gets the geometric midpoint of its first interval and the arithmetic midpoint of its last, since at slow slews it sits at the driver waveform's shortest pulse. A point costs about 11 to 14 CPU-seconds at CI's points, half of which lie in the last interval of an axis, most of it ngspice trials. A pulse width that both simulators put at the shortest pulse of the driver waveform agrees by construction, so its solver figure is not compared, while its table figure is. A table left with no compared solver figure fails the check, and so does a table missing from the written library or written on other axes than its description. A table left out of the library and listed has its solver figure checked only. Values outside their bounds are printed on a line of their own (`values outside their bounds at N of M compared points`), apart from runs that could not be made.

An ngspice trial does not run the operating point, the presets and the settle each time. The session's deck carries `.ic` on the outputs and on every net inside the cell, each set from a parameter. The first trial of a side state runs the prefix once, from the free operating point up to the first event, and loads the state found shortly before the event into those parameters (`alterparam`, then `reset`). Every trial of that side state then restarts there, from an operating point with those nodes held and with its inputs moved back by the same time, and the devices' own body nodes are solved in that operating point. A restart on time points of its own moved the output's crossings by up to 0.2 ps, so it must take the whole run's steps. A fresh transient climbs from 0.01 ps to the largest step of 5 ps in its first 5.12 ps, as the settle's own first steps show, so the restart starts that much before the settle's time point that lies four largest steps and one shorter step before the event, lands on it and retraces the whole run's time points from there. Each restart is held to the settle's time points within 1e-18 s, and one that misses them runs again whole. Since `.ic` holds its nodes in every transient of the deck, a run from time 0 (the settle itself, and the delay runs of `verify sigma`) first loads the free operating point of its start levels in the same way. On dlxtn_1's D setup and GATE_N pulse at 35 ps, 15 restarted trials crossed every threshold within 0.002 ps of whole trials (`cargo test`), and the values of `verify constraints` and `verify sigma` are those of whole trials (Solver benchmark, ngspice trials).

`taildelay verify tables` holds I_D to 1 % of ngspice's current at the same bias or 1 nA, charges to 2 % or 0.05 fC, and junction capacitances to 2 % or 0.05 fF. It also holds the shift model on the change it makes. At nine points per device (subthreshold, near threshold and strong inversion, each in saturation and in the linear region, the last intervals of V_DS and of V_BS, and a forward-biased bulk) and at -4.5, -3, -1, +1, +3 and +4.5 sigma of each drawn parameter, the change of I_D from nominal must lie within 5 % of ngspice's change or 10 nA. special_nfet_01v8 gets five joint rows as well, with all three parameters moved at once. ngspice moves the parameter as the kit draws it (`delvto` on the instance, `vth0`, `voff` and `toxe` on special_nfet_01v8's own model card). A miss that stands in `signoff/pending` must state its ceiling there ("at most R of its bound"), and a miss past it fails.

## Shift model

A threshold shift is not a gate-voltage shift in BSIM4, whose mobility term also sees the threshold. The nfet_01v8 and pfet_01v8_hvt tables therefore carry a `delvto` response table each, built by `taildelay tables` in one ngspice deck a device. It holds the log of the ratio between ngspice's current at a shifted `delvto` and the main table's current at the gate voltage moved by the same shift, at eleven shifts from -6 to +6 of the device's own sigma, 1.2 sigma apart, read with the polynomial through the eleven. A draw outside the table is an error, never a clamp. The ends hold the draws of a 10,000-sample tail run, about 300,000 `delvto` draws, which pass 6 sigma with a chance of 0.06 %. Five shifts, 2.5 sigma apart, missed a curved response by up to 28 % of the change.

The response grid is 50 mV in V_GS. In V_DS it is 25 mV over the first 100 mV, where the linear region's response curves most, and 100 mV above, each stretch one ngspice `dc` sweep. In V_BS it is 100 mV up to +0.7 V and 25 mV from there to +0.9 V, through the forward-biased bulk. Every node up to +0.7 V is a node of the main grid, but the finer V_BS nodes are not, and between its own nodes the main table missed ngspice's current of special_nfet_01v8 W 0.36 by about 0.4 % at V_BS +0.739 V. Each deck therefore also sweeps the unshifted device, and a node's log ratio is that of ngspice's shifted current to its unshifted current plus that of the main table at the node to the main table at the shifted gate. At a node of the main grid this is the plain ratio to the main table. Off it, the main table's own error stays out of the change of current under a shift, which it would otherwise enter whole (0.445 µA at that bias, 44 times the bound of the change, in a run with the plain ratio).

special_nfet_01v8's three drawn parameters act together near threshold, where the sum of three separate responses missed ngspice by up to 31 % of the current (design review M6). Each special_nfet_01v8 instance of each sample is therefore swept in ngspice on the same bias grid with all three parameters on its model card, before the sample runs, beside one unshifted copy of each device in the deck. The decks hold 16 instances each, run in parallel and are cached by deck, so a later stage reuses the sweeps of the same samples.

In a sample, the solver moves every lookup's gate voltage by the instance's `delvto` (or drawn `vth0`) and multiplies the current by the exponential of the log ratio at the instance's shifts. Charges follow the gate-voltage shift, and `verify tables` reports the gate charge's change beside ngspice's. The device tables know nothing of the shifts: the main table gives the channel's lookup at the shifted gate, and the solver multiplies it by the response.

`verify tables` places each shift row at the same share of its response interval as before the refinement (0.45 of the way through a V_DS interval and 0.55 through a V_BS interval), so the rows of the first V_DS interval and of the forward-biased bulk moved into the finer intervals (V_DS 0.045 V to 0.061 V, V_BS +0.755 V to +0.739 V), and the row of the last V_BS interval from +0.855 V to +0.889 V. In the `taildelay verify tables` run of 2026-12-21 (10:29 to 10:47 UTC, build of this work, one core of this 8-core machine shared with other runs) all 1008 shift rows passed, the worst per kind at 0.121 of its bound for nfet_01v8 `delvto`, 0.129 for pfet_01v8_hvt `delvto`, and 0.131, 0.246, 0.167 and 0.129 for special_nfet_01v8 `vth0`, `voff`, `toxe` and the joint rows. The build of commit 63787fe had 0.143, 0.076, 0.131, 2.88, 2.54 and 1.63 in its run of 09:29 to 09:34 UTC, with 32 rows of special_nfet_01v8 in the first V_DS interval and the forward-biased bulk past their bounds. At the rows whose bias did not move, the worst figure of every kind is the same to three places with the eleven shifts as with the nine. The pfet_01v8_hvt figure grew at its forward-biased bulk row, which now lies in a finer V_BS interval (0.060 to 0.127 of the bound at 4.5 sigma). Since the first V_DS interval is now 0 to 25 mV, where the slope at V_DS 0 is one-sided, a tenth shift row sits 11.3 mV into it, 50 mV above threshold. There the main table itself misses ngspice's I_D on all 13 devices, by up to 8.0 % (7.95 of the 1 % or 1 nA bound, nfet_01v8 W 0.42 L 0.15, 0.1015 µA against 0.1103 µA), and the change under a shift carries that miss on five devices, up to 1.38 of its bound. Both stand in `signoff/pending` with their ceilings (verify tables, 2026-12-21, 11:21 UTC, on the build that merged this work).

The sigma that scales each size's shifts is `taildelay::variation::sigma`, from the kit's mismatch expressions, and `taildelay draws` holds it to the spread of each size's draws. In `taildelay draws --cells dlclkp_1,sdlclkp_4,sdfrtp_2,sedfxtp_1 --samples 50` of 2026-12-21 (09:41 to 10:39 UTC, build of commit 63787fe, one worker), taken together with the release draws of dlxtn_1 by a script outside the project, every one of the 17 sizes and parameters lay inside its range. nfet_01v8 at W 0.65 um, whose draw at -5.24 sigma stopped the tail run, spread 32.1 mV over 900 draws against a sigma of 32.2 mV (0.997, range 0.923 to 1.078), so that draw was a rare one and not a sigma set too small.

On the new tables, the 100-sample sigma of dlxtn_1 at CI's 111 points, from `characterise --samples 100 --points ci` on the release draws and `statistics --release`, moved from that of the build of commit 63787fe by at most 0.033 % (plain), 0.27 % (early) and 0.17 % (late), the largest at GATE_N to Q rise slew, row 6 (runs of 2026-12-21, 09:26 to 09:49 and 10:45 to 11:09 UTC).

## Crates

The crate uses nalgebra, rayon, clap and nom as named, all served by crates.io, with anyhow, serde, toml, sha2, statrs and blake3 beside them.

## Planted faults

Each fault of the specification that is built is a patch under `tests/faults/`, which signoff applies to a copy of the project as a `[[fault]]` entry of `signoff/taildelay.toml`. The figures below are from the signoff run of 2026-12-20 that ended at 20:38 UTC on this machine (`--only faults`, on the refined library).

| fault | patch | caught by |
|---|---|---|
| X10 of dlclkp_1's enable latch at twice its length, in the solver's netlist only | `enable_latch_length.patch` | `taildelay verify constraints --cells dlclkp_1`, on its line `values outside their bounds at 4 of 5 compared points`; the worst is GATE setup rising, falling edge, at 1150.9 ps and 11.7 ps, where the solver misses ngspice by 19.53 ps against a 2.64 ps bound |
| sdfrtp_2's SCE setup tables written under `hold_rising` | `scan_enable_setup_as_hold.patch` | signoff's arcs: the stated SCE hold (falling edge) of 311.8 ps at 65.47 ps and 428.6 ps is too much, since the cell works at 218.3 ps |

The swapped_sigma fault (early and late sigma exchanged in the writer on the most skewed arc of the release statistics) is caught by signoff's `[[rebuilt]]`, and the kurtosis_offset fault by the hand-worked moments test of `cargo test`. signoff copies the project with its `target/` folder, so a fault's build compiles only the crate. The two writer faults and the kurtosis fault compile it at opt-level 0 (`--config profile.release.package.taildelay.opt-level=0`), since none of them runs the solver: 18 s instead of 74 s on two cores, and 25 s instead of 86 s for the test harness. Rust keeps floating point the same at every opt-level, and a library written by such a build is the same byte for byte as one from the optimised build. The enable latch fault changes only `src/main.rs`, keeps the optimised build for its solver runs, and sweeps the lengthened device and its delvto response afresh in each run.

## Documents

| document | contents |
|---|---|
| `doc/design_review.rst` | the findings of the design review, their fixes and the tests that cover them |
| `doc/benchmark.md` | the solver against ngspice on one arc and point, the time per Monte Carlo sample, the release library's projected time and the sizing of CI's sample |
| `doc/verify_sigma.md` | the 100-sample `verify sigma` run of dlxtn_1 and dlclkp_1 |
| `signoff/pending` | every open item, including the parts of the specification not built yet |
