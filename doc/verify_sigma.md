# Sigma against the kit's Monte Carlo, 100 samples

This is the reference run of both reference cells at 100 samples, which CI does not afford. It was made on 2026-12-20 from 21:10 to 21:27 UTC with `taildelay verify sigma --cells dlxtn_1,dlclkp_1 --samples 100 --jobs 6` on six cores, the build of commit 1854f9c (the code of this landing), while CI ran pinned to the other two, against the draws of `taildelay draws --cells dlxtn_1,dlclkp_1 --samples 100`. The solver and ngspice bisect each sample of a constraint from one bracket about the solver's nominal value of the point, and each takes its pushout allowance from its own nominal reference. The sections below are the command's report, `build/reports/verify_sigma_tt.md`, as it wrote them.

Every figure passed, the paired-response rule included. The worst sample of any figure lies at 0.168 of its bound (dlxtn_1 D to output fall slew), the solver's sigma lies within 0.977 to 1.014 of ngspice's, and the correlation of the paired samples is 0.998 or more. dlxtn_1 took 512 s and dlclkp_1 499 s. A sample took 27.5 s and 26.7 s of ngspice here, against 22.9 s and 26.4 s in the run of commit e1698dc, which ran at another load of the machine. The comparison under one load is in `doc/benchmark.md`.

## dlxtn_1

Each sample's ngspice deck loads section `tt_mm` with its own seed, prints every drawn parameter and runs the reference points on exactly those draws; the solver runs the same points with the printed shifts. 100 samples, 101 ngspice model loads, 512 s. 2200 printed draws were compared with the stored draws. The check passed.

Bounds: the nominal run and every sample within 5 % of ngspice or 2 ps, and the sigma (n - 1) of the solver's samples within 20 % of ngspice's or 1 ps. Delay points at 77 ps and 4.3 fF, constraint points at 35 ps on both pins.

Paired rule: wherever ngspice's sigma is at least 0.5 ps, the Pearson correlation of the paired samples (solver against ngspice on the same draws) must be at least 0.9 at 100 samples or more and 0.8 under that. The sigma bound alone passes a solver that ignores mismatch wherever ngspice's sigma is under 1 ps, and the correlation does not. The floor of 0.5 ps keeps the bisection's rounding of about 0.03 ps a side under a tenth of the sigma it judges. The bound is lower under 100 samples because a correlation of 30 pairs scatters more than one of 100. A missing sample, a value that is not finite or a side that does not vary fails the rule where it applies. The slope is the least-squares fit of the solver's samples on ngspice's (solver = a + slope * ngspice) and is reported, not judged. Figures under the floor are marked not judged and keep their other checks.

A sample took 27.5 s of ngspice (model load, draws and every point) and 0.60 s of solver runs on average, each on one thread.

| cell | point | figure | nominal solver (ps) | nominal ngspice (ps) | worst sample | solver (ps) | ngspice (ps) | error / bound | sigma solver (ps) | sigma ngspice (ps) | ratio | correlation | slope | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dlxtn_1 | D to output rise | delay | 260.443 | 261.080 | 14 | 264.157 | 265.422 | 0.095 | 6.727 | 6.744 | 0.998 | 0.999 | 0.997 | pass |
| dlxtn_1 | D to output rise | slew | 52.696 | 52.765 | 54 | 50.790 | 50.898 | 0.042 | 1.133 | 1.129 | 1.004 | 1.000 | 1.004 | pass |
| dlxtn_1 | D to output fall | delay | 188.599 | 189.158 | 14 | 183.329 | 184.105 | 0.084 | 3.932 | 3.920 | 1.003 | 1.000 | 1.003 | pass |
| dlxtn_1 | D to output fall | slew | 26.707 | 26.990 | 5 | 27.097 | 27.433 | 0.168 | 0.796 | 0.793 | 1.004 | 1.000 | 1.004 | pass |
| dlxtn_1 | GATE_N to output rise | delay | 293.648 | 294.321 | 73 | 299.649 | 301.479 | 0.121 | 5.205 | 5.251 | 0.991 | 0.998 | 0.990 | pass |
| dlxtn_1 | GATE_N to output rise | slew | 52.723 | 52.749 | 15 | 49.466 | 49.570 | 0.042 | 1.133 | 1.124 | 1.008 | 1.000 | 1.008 | pass |
| dlxtn_1 | GATE_N to output fall | delay | 196.855 | 197.118 | 64 | 197.571 | 198.184 | 0.062 | 3.339 | 3.293 | 1.014 | 0.999 | 1.013 | pass |
| dlxtn_1 | GATE_N to output fall | slew | 26.845 | 27.101 | 66 | 27.087 | 27.400 | 0.157 | 0.784 | 0.791 | 0.991 | 1.000 | 0.991 | pass |
| dlxtn_1 | D setup_rising rise | constraint | 135.449 | 135.449 | 64 | 130.921 | 131.643 | 0.110 | 5.940 | 5.966 | 0.996 | 0.999 | 0.994 | pass |
| dlxtn_1 | D hold_rising fall | constraint | -77.832 | -78.027 | 73 | -71.663 | -72.057 | 0.109 | 3.235 | 3.220 | 1.005 | 1.000 | 1.004 | pass |
| dlxtn_1 | GATE_N min_pulse_width fall | constraint | 160.677 | 160.775 | 73 | 162.055 | 163.040 | 0.121 | 5.840 | 5.870 | 0.995 | 0.999 | 0.994 | pass |

## dlclkp_1

Each sample's ngspice deck loads section `tt_mm` with its own seed, prints every drawn parameter and runs the reference points on exactly those draws; the solver runs the same points with the printed shifts. 100 samples, 101 ngspice model loads, 499 s. 2200 printed draws were compared with the stored draws. The check passed.

Bounds: the nominal run and every sample within 5 % of ngspice or 2 ps, and the sigma (n - 1) of the solver's samples within 20 % of ngspice's or 1 ps. Delay points at 77 ps and 4.3 fF, constraint points at 35 ps on both pins.

Paired rule: wherever ngspice's sigma is at least 0.5 ps, the Pearson correlation of the paired samples (solver against ngspice on the same draws) must be at least 0.9 at 100 samples or more and 0.8 under that. The sigma bound alone passes a solver that ignores mismatch wherever ngspice's sigma is under 1 ps, and the correlation does not. The floor of 0.5 ps keeps the bisection's rounding of about 0.03 ps a side under a tenth of the sigma it judges. The bound is lower under 100 samples because a correlation of 30 pairs scatters more than one of 100. A missing sample, a value that is not finite or a side that does not vary fails the rule where it applies. The slope is the least-squares fit of the solver's samples on ngspice's (solver = a + slope * ngspice) and is reported, not judged. Figures under the floor are marked not judged and keep their other checks.

A sample took 26.7 s of ngspice (model load, draws and every point) and 0.57 s of solver runs on average, each on one thread.

| cell | point | figure | nominal solver (ps) | nominal ngspice (ps) | worst sample | solver (ps) | ngspice (ps) | error / bound | sigma solver (ps) | sigma ngspice (ps) | ratio | correlation | slope | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dlclkp_1 | CLK to output rise | delay | 112.511 | 112.791 | 64 | 101.640 | 101.933 | 0.057 | 5.151 | 5.167 | 0.997 | 1.000 | 0.997 | pass |
| dlclkp_1 | CLK to output rise | slew | 54.525 | 54.597 | 87 | 54.041 | 54.151 | 0.041 | 1.085 | 1.080 | 1.004 | 0.999 | 1.004 | pass |
| dlclkp_1 | CLK to output fall | delay | 114.846 | 115.059 | 67 | 108.473 | 108.695 | 0.041 | 2.828 | 2.829 | 1.000 | 1.000 | 1.000 | pass |
| dlclkp_1 | CLK to output fall | slew | 27.902 | 28.083 | 56 | 28.554 | 28.813 | 0.130 | 0.897 | 0.919 | 0.977 | 0.999 | 0.976 | pass |
| dlclkp_1 | GATE setup_rising rise | constraint | 90.723 | 90.820 | 91 | 80.945 | 81.141 | 0.049 | 4.328 | 4.320 | 1.002 | 1.000 | 1.002 | pass |
| dlclkp_1 | GATE hold_rising fall | constraint | -107.422 | -107.715 | 52 | -97.841 | -98.169 | 0.067 | 5.330 | 5.309 | 1.004 | 1.000 | 1.004 | pass |
| dlclkp_1 | CLK min_pulse_width fall | constraint | 160.482 | 160.775 | 28 | 153.591 | 154.444 | 0.110 | 6.195 | 6.178 | 1.003 | 0.999 | 1.002 | pass |
