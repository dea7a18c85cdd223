# Sigma against the kit's Monte Carlo, 100 samples

This is the reference run of both reference cells at 100 samples, which CI does not afford. It was made on 2026-12-20 from 04:52 to 05:14 UTC with `taildelay --jobs 6 verify sigma --samples 100` at commit e1698dc, on six cores of this machine while CI ran on the other two, against the draws of `taildelay draws --cells dlxtn_1,dlclkp_1 --samples 100`. The sections below are the command's report, `build/reports/verify_sigma_tt.md`, as it wrote them.

Every figure passed. The worst sample of any figure lies at 0.168 of its bound (dlxtn_1 D to Q fall slew, 0.34 ps against 2 ps), and the solver's sigma lies within 0.977 to 1.014 of ngspice's. dlxtn_1 took 711 s and dlclkp_1 594 s, with the joint sweep of dlxtn_1's 200 special_nfet_01v8 instances in one deck.

## dlxtn_1

Each sample's ngspice deck loads section `tt_mm` with its own seed, prints every drawn parameter and runs the reference points on exactly those draws; the solver runs the same points with the printed shifts. 100 samples, 101 ngspice model loads, 711 s. 2200 printed draws were compared with `build/mc/draws.csv`. The check passed.

Bounds: the nominal run and every sample within 5 % of ngspice or 2 ps, and the sigma (n - 1) of the solver's samples within 20 % of ngspice's or 1 ps. Delay points at 77 ps and 4.3 fF, constraint points at 35 ps on both pins.

A sample took 22.9 s of ngspice (model load, draws and every point) and 1.14 s of solver runs on average, each on one thread.

| cell | point | figure | nominal solver (ps) | nominal ngspice (ps) | worst sample | solver (ps) | ngspice (ps) | error / bound | sigma solver (ps) | sigma ngspice (ps) | ratio | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dlxtn_1 | D to output rise | delay | 260.443 | 261.080 | 14 | 264.157 | 265.422 | 0.095 | 6.728 | 6.744 | 0.998 | pass |
| dlxtn_1 | D to output rise | slew | 52.696 | 52.765 | 54 | 50.790 | 50.898 | 0.042 | 1.133 | 1.129 | 1.004 | pass |
| dlxtn_1 | D to output fall | delay | 188.599 | 189.158 | 14 | 183.329 | 184.105 | 0.084 | 3.932 | 3.920 | 1.003 | pass |
| dlxtn_1 | D to output fall | slew | 26.708 | 26.990 | 5 | 27.097 | 27.433 | 0.168 | 0.796 | 0.793 | 1.004 | pass |
| dlxtn_1 | GATE_N to output rise | delay | 293.648 | 294.321 | 73 | 299.649 | 301.479 | 0.121 | 5.205 | 5.251 | 0.991 | pass |
| dlxtn_1 | GATE_N to output rise | slew | 52.723 | 52.749 | 15 | 49.466 | 49.570 | 0.042 | 1.133 | 1.124 | 1.008 | pass |
| dlxtn_1 | GATE_N to output fall | delay | 196.856 | 197.118 | 64 | 197.571 | 198.184 | 0.062 | 3.339 | 3.293 | 1.014 | pass |
| dlxtn_1 | GATE_N to output fall | slew | 26.845 | 27.101 | 66 | 27.087 | 27.400 | 0.157 | 0.784 | 0.791 | 0.991 | pass |
| dlxtn_1 | D setup_rising rise | constraint | 135.449 | 135.387 | 64 | 131.055 | 131.742 | 0.104 | 5.806 | 5.830 | 0.996 | pass |
| dlxtn_1 | D hold_rising fall | constraint | -77.832 | -78.082 | 73 | -71.680 | -72.055 | 0.104 | 3.235 | 3.226 | 1.003 | pass |
| dlxtn_1 | GATE_N min_pulse_width fall | constraint | 160.677 | 160.802 | 73 | 161.849 | 162.786 | 0.115 | 5.726 | 5.766 | 0.993 | pass |

## dlclkp_1

Each sample's ngspice deck loads section `tt_mm` with its own seed, prints every drawn parameter and runs the reference points on exactly those draws; the solver runs the same points with the printed shifts. 100 samples, 101 ngspice model loads, 594 s. 2200 printed draws were compared with `build/mc/draws.csv`. The check passed.

Bounds: the nominal run and every sample within 5 % of ngspice or 2 ps, and the sigma (n - 1) of the solver's samples within 20 % of ngspice's or 1 ps. Delay points at 77 ps and 4.3 fF, constraint points at 35 ps on both pins.

A sample took 26.4 s of ngspice (model load, draws and every point) and 1.36 s of solver runs on average, each on one thread.

| cell | point | figure | nominal solver (ps) | nominal ngspice (ps) | worst sample | solver (ps) | ngspice (ps) | error / bound | sigma solver (ps) | sigma ngspice (ps) | ratio | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dlclkp_1 | CLK to output rise | delay | 112.511 | 112.791 | 64 | 101.640 | 101.933 | 0.057 | 5.151 | 5.167 | 0.997 | pass |
| dlclkp_1 | CLK to output rise | slew | 54.525 | 54.597 | 87 | 54.041 | 54.151 | 0.041 | 1.085 | 1.080 | 1.005 | pass |
| dlclkp_1 | CLK to output fall | delay | 114.846 | 115.059 | 67 | 108.473 | 108.695 | 0.041 | 2.828 | 2.829 | 1.000 | pass |
| dlclkp_1 | CLK to output fall | slew | 27.902 | 28.083 | 56 | 28.554 | 28.813 | 0.130 | 0.897 | 0.919 | 0.977 | pass |
| dlclkp_1 | GATE setup_rising rise | constraint | 90.723 | 90.785 | 56 | 92.871 | 93.121 | 0.054 | 4.466 | 4.468 | 1.000 | pass |
| dlclkp_1 | GATE hold_rising fall | constraint | -107.422 | -107.734 | 52 | -98.242 | -98.617 | 0.076 | 5.223 | 5.206 | 1.003 | pass |
| dlclkp_1 | CLK min_pulse_width fall | constraint | 160.482 | 160.732 | 87 | 161.654 | 162.466 | 0.100 | 6.195 | 6.179 | 1.003 | pass |
