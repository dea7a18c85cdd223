# Sigma against the kit's Monte Carlo, 100 samples

This is the reference run of both reference cells at 100 samples, which CI does not afford. It was made on 2026-12-21 from 01:09 to 02:27 UTC with `taildelay --jobs 2 verify sigma --cells dlxtn_1,dlclkp_1 --samples 100` on two workers, the build of commit 40d8236, while the release shards ran on the other cores, against the draws of `taildelay draws --cells dlxtn_1,dlclkp_1 --samples 100` of 2026-12-20. The draws of dlxtn_1 are committed as `liberty/taildelay_tt_draws_dlxtn_1.csv`, and the run's ngspice samples of both cells as `liberty/taildelay_tt_reference_dlxtn_1.csv` and `liberty/taildelay_tt_reference_dlclkp_1.csv`, which CI's read-back uses. The solver and ngspice bisect each sample of a constraint from one bracket about the solver's nominal value of the point, and each takes its pushout allowance from its own nominal reference.

Every figure of the sample-by-sample check passed, the paired-response rule included, with the same figures to the third decimal as the run of 2026-12-20 on the build of commit 1854f9c. The worst sample of any figure lies at 0.168 of its bound (dlxtn_1 D to output fall slew), the solver's sigma lies within 0.977 to 1.014 of ngspice's, and the correlation of the paired samples is 0.998 or more. dlxtn_1 took 2096 s and dlclkp_1 2609 s on two workers. A sample took 40.3 s (dlxtn_1) and 49.1 s (dlclkp_1) of ngspice here under the load of the shards, against 27.5 s and 26.7 s in the run of 2026-12-20.

## Read-back of the release library

The read-back below was made from the committed references of that run against the committed release library and its per-point file, with `taildelay verify sigma --cells dlxtn_1,dlclkp_1 --samples 0 --draws liberty/taildelay_tt_draws_dlxtn_1.csv --reference liberty/taildelay_tt_reference_dlxtn_1.csv,liberty/taildelay_tt_reference_dlclkp_1.csv --liberty build/lib/tt/taildelay_tt.lib --sigma liberty/taildelay_tt_sigma.csv` on the build of this landing, where the library was written from the committed per-point file. Every figure passed. The worst is dlxtn_1's D to output rise delay at 0.510 of the 20 % or 1 ps bound: ngspice's 100 samples there reach a Jarque-Bera of 7.55 and take the fit with the arc's shapes (late sigma 8.331 ps), while the written late sigma, 7.482 ps, is interpolated between grid points of the normal fit. dlclkp_1's GATE hold table for the falling edge is left out of the library for its nominal miss, so it has nothing to read back.

The order threshold, 0.39 ps, is three times the largest paired difference between the Liberty's late minus early sigma and ngspice's in the read-back of the release before its sigma rule changed, 0.130 ps at dlxtn_1's D to output rise delay. The release's most skewed arc, sdfrtp_2's RESET_B to Q fall slew when CLK, has no reference point here, and `verify monte-carlo` holds it to the kit's Monte Carlo instead (`doc/release.md`).

Early and late sigma are interpolated in the written Liberty's ocv_sigma tables at each reference point, linearly in each axis as OpenSTA does, and the plain sigma the same way in the per-point file that the Liberty was written from. ngspice's figures come from 100 samples of the kit's own Monte Carlo on the same draws (the committed references, not run again here): plain sigma (n - 1), and early and late by the library's own rule on ngspice's samples and ngspice's nominal value (the normal fit where Jarque-Bera lies under 5.991, else the fit with the arc's mode and shapes and the scale fitted to ngspice's samples). The bound is 20 % of ngspice's figure or 1 ps. Wherever ngspice's late and early differ by more than 0.4 ps, the Liberty's must differ the same way.

| cell | point | figure | early Liberty / ngspice (ps) | late Liberty / ngspice (ps) | plain Liberty / ngspice (ps) | worst ratio | late - early Liberty / ngspice (ps) | order | result |
|---|---|---|---|---|---|---|---|---|---|
| dlxtn_1 | D to output rise | delay | 6.569 / 6.149 | 7.482 / 8.331 | 6.847 / 6.744 | 0.510 | +0.913 / +2.182 | holds | pass |
| dlxtn_1 | D to output rise | slew | 1.119 / 1.124 | 1.140 / 1.133 | 1.129 / 1.129 | 0.007 | +0.021 / +0.009 | not judged | pass |
| dlxtn_1 | D to output fall | delay | 3.853 / 3.769 | 4.161 / 4.071 | 4.007 / 3.920 | 0.091 | +0.308 / +0.301 | not judged | pass |
| dlxtn_1 | D to output fall | slew | 0.788 / 0.784 | 0.814 / 0.802 | 0.801 / 0.793 | 0.013 | +0.026 / +0.017 | not judged | pass |
| dlxtn_1 | GATE_N to output rise | delay | 5.230 / 5.207 | 5.290 / 5.294 | 5.260 / 5.251 | 0.022 | +0.060 / +0.087 | not judged | pass |
| dlxtn_1 | GATE_N to output rise | slew | 1.114 / 1.096 | 1.140 / 1.151 | 1.127 / 1.124 | 0.018 | +0.025 / +0.055 | not judged | pass |
| dlxtn_1 | GATE_N to output fall | delay | 3.385 / 3.306 | 3.357 / 3.279 | 3.371 / 3.293 | 0.079 | -0.028 / -0.027 | not judged | pass |
| dlxtn_1 | GATE_N to output fall | slew | 0.775 / 0.778 | 0.804 / 0.805 | 0.789 / 0.791 | 0.003 | +0.029 / +0.027 | not judged | pass |
| dlxtn_1 | D setup_rising rise | constraint | 6.097 / 6.122 | 5.783 / 5.810 | 5.940 / 5.966 | 0.024 | -0.315 / -0.312 | not judged | pass |
| dlxtn_1 | D hold_rising fall | constraint | 3.329 / 3.328 | 3.142 / 3.113 | 3.236 / 3.220 | 0.029 | -0.187 / -0.215 | not judged | pass |
| dlxtn_1 | GATE_N min_pulse_width fall | constraint | 5.904 / 5.928 | 5.774 / 5.811 | 5.839 / 5.870 | 0.032 | -0.130 / -0.117 | not judged | pass |

| cell | point | figure | early Liberty / ngspice (ps) | late Liberty / ngspice (ps) | plain Liberty / ngspice (ps) | worst ratio | late - early Liberty / ngspice (ps) | order | result |
|---|---|---|---|---|---|---|---|---|---|
| dlclkp_1 | CLK to output rise | delay | 5.055 / 4.921 | 5.552 / 5.414 | 5.303 / 5.167 | 0.134 | +0.497 / +0.493 | holds | pass |
| dlclkp_1 | CLK to output rise | slew | 1.076 / 1.065 | 1.104 / 1.095 | 1.090 / 1.080 | 0.010 | +0.028 / +0.030 | not judged | pass |
| dlclkp_1 | CLK to output fall | delay | 2.584 / 2.568 | 3.107 / 3.089 | 2.846 / 2.829 | 0.018 | +0.523 / +0.521 | holds | pass |
| dlclkp_1 | CLK to output fall | slew | 0.807 / 0.827 | 0.988 / 1.010 | 0.897 / 0.919 | 0.022 | +0.182 / +0.183 | not judged | pass |
| dlclkp_1 | GATE setup_rising rise | constraint | 4.427 / 4.415 | 4.228 / 4.225 | 4.327 / 4.320 | 0.011 | -0.199 / -0.190 | not judged | pass |
| dlclkp_1 | GATE hold_rising fall | constraint | - | - | - | - | - | not judged | sky130_fd_sc_hd__dlclkp_1/GATE/hold_rising/CLK/fall is left out of the library and listed: misses the solver's bisection by 1.42 of the 5 % or 2 ps bound at 1282.6 ps and 12.6 ps at the refinement cap |
| dlclkp_1 | CLK min_pulse_width fall | constraint | 6.224 / 6.242 | 6.167 / 6.114 | 6.196 / 6.178 | 0.043 | -0.058 / -0.128 | not judged | pass |

## Sample by sample, dlxtn_1

Each sample's ngspice deck loads section `tt_mm` with its own seed, prints every drawn parameter and runs the reference points on exactly those draws; the solver runs the same points with the printed shifts. 100 samples, 101 ngspice model loads, 2096 s. 2200 printed draws were compared with the stored draws. The check passed.

Bounds: the nominal run and every sample within 5 % of ngspice or 2 ps, and the sigma (n - 1) of the solver's samples within 20 % of ngspice's or 1 ps. Delay points at 77 ps and 4.3 fF, constraint points at 35 ps on both pins.

Paired rule: wherever ngspice's sigma is at least 0.5 ps, the Pearson correlation of the paired samples (solver against ngspice on the same draws) must be at least 0.9 at 100 samples or more and 0.8 under that. The sigma bound alone passes a solver that ignores mismatch wherever ngspice's sigma is under 1 ps, and the correlation does not. The floor of 0.5 ps keeps the bisection's rounding of about 0.03 ps a side under a tenth of the sigma it judges. The bound is lower under 100 samples because a correlation of 30 pairs scatters more than one of 100. A missing sample, a value that is not finite or a side that does not vary fails the rule where it applies. The slope is the least-squares fit of the solver's samples on ngspice's (solver = a + slope * ngspice) and is reported, not judged. Figures under the floor are marked not judged and keep their other checks.

A sample took 40.3 s of ngspice (model load, draws and every point) and 0.90 s of solver runs on average, each on one thread.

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

## Sample by sample, dlclkp_1

Each sample's ngspice deck loads section `tt_mm` with its own seed, prints every drawn parameter and runs the reference points on exactly those draws; the solver runs the same points with the printed shifts. 100 samples, 101 ngspice model loads, 2609 s. 2200 printed draws were compared with the stored draws. The check passed.

Bounds: the nominal run and every sample within 5 % of ngspice or 2 ps, and the sigma (n - 1) of the solver's samples within 20 % of ngspice's or 1 ps. Delay points at 77 ps and 4.3 fF, constraint points at 35 ps on both pins.

Paired rule: wherever ngspice's sigma is at least 0.5 ps, the Pearson correlation of the paired samples (solver against ngspice on the same draws) must be at least 0.9 at 100 samples or more and 0.8 under that. The sigma bound alone passes a solver that ignores mismatch wherever ngspice's sigma is under 1 ps, and the correlation does not. The floor of 0.5 ps keeps the bisection's rounding of about 0.03 ps a side under a tenth of the sigma it judges. The bound is lower under 100 samples because a correlation of 30 pairs scatters more than one of 100. A missing sample, a value that is not finite or a side that does not vary fails the rule where it applies. The slope is the least-squares fit of the solver's samples on ngspice's (solver = a + slope * ngspice) and is reported, not judged. Figures under the floor are marked not judged and keep their other checks.

A sample took 49.1 s of ngspice (model load, draws and every point) and 1.10 s of solver runs on average, each on one thread.

| cell | point | figure | nominal solver (ps) | nominal ngspice (ps) | worst sample | solver (ps) | ngspice (ps) | error / bound | sigma solver (ps) | sigma ngspice (ps) | ratio | correlation | slope | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dlclkp_1 | CLK to output rise | delay | 112.511 | 112.791 | 64 | 101.640 | 101.933 | 0.057 | 5.151 | 5.167 | 0.997 | 1.000 | 0.997 | pass |
| dlclkp_1 | CLK to output rise | slew | 54.525 | 54.597 | 87 | 54.041 | 54.151 | 0.041 | 1.085 | 1.080 | 1.004 | 0.999 | 1.004 | pass |
| dlclkp_1 | CLK to output fall | delay | 114.846 | 115.059 | 67 | 108.473 | 108.695 | 0.041 | 2.828 | 2.829 | 1.000 | 1.000 | 1.000 | pass |
| dlclkp_1 | CLK to output fall | slew | 27.902 | 28.083 | 56 | 28.554 | 28.813 | 0.130 | 0.897 | 0.919 | 0.977 | 0.999 | 0.976 | pass |
| dlclkp_1 | GATE setup_rising rise | constraint | 90.723 | 90.820 | 91 | 80.945 | 81.141 | 0.049 | 4.328 | 4.320 | 1.002 | 1.000 | 1.002 | pass |
| dlclkp_1 | GATE hold_rising fall | constraint | -107.422 | -107.715 | 52 | -97.841 | -98.169 | 0.067 | 5.330 | 5.309 | 1.004 | 1.000 | 1.004 | pass |
| dlclkp_1 | CLK min_pulse_width fall | constraint | 160.482 | 160.775 | 28 | 153.591 | 154.444 | 0.110 | 6.195 | 6.178 | 1.003 | 0.999 | 1.002 | pass |
