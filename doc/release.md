# Release library, tt

`liberty/taildelay_tt.lib` is the release library of the five cells at tt, 1.8 V and 25 C. Its nominal tables are those of the release characterisation of 2026-12-20, and its sigma tables come from 100 mismatch samples of the solver at every point of every arc that the release run reached, on the kit's own draws. `liberty/taildelay_tt_sigma.csv` holds the per-point statistics that the sigma tables are written from, with the branch that gave each point its early and late sigma (`doc/statistics.md`). The per-point file was made on 2026-12-21 by a rerun of every point of the release run on the same draws, and its rows of sdfrtp_2's RESET_B to Q tables were made again on 2026-12-22 from the same draws, with every point of the two fall slew tables (when CLK and when !CLK) on 1,000 tail samples of its own, since points of both depart from their pooled shape:

    taildelay statistics --files SAMPLES --release RELEASE --tails build/mc/tail/sky130_fd_sc_hd__sdfrtp_2.csv
    taildelay liberty --sigma liberty/taildelay_tt_sigma.csv

where SAMPLES names the samples files of the runs below and RELEASE is the per-point file that they replace rows of (whose arc shapes are kept). Of the 5,353 points, 4,610 take the normal fit, 429 the fit with their arc's shapes and 288 their own tails, and 26 are pulse widths at the driver waveform's floor. No point failed. Against the per-point file of the release shards, every point's sigma moved by at most 0.18 % and its skew by at most 0.008, so the reruns drew the same samples within the changes of the solver since then.

## Rerun of 2026-12-21

The draws of sdfrtp_2 came from `taildelay draws --cells sdfrtp_2 --samples 100` (19:26 to 19:33 UTC, two workers), those of dlclkp_1, sdlclkp_4 and sedfxtp_1 from `taildelay draws --cells dlclkp_1,sdlclkp_4,sedfxtp_1 --samples 100` (19:34 to 20:01 UTC, two workers), and those of dlxtn_1 from the committed `liberty/taildelay_tt_draws_dlxtn_1.csv`. Each part below ran `characterise --samples 100 --tables ...` in a build folder of its own with two workers (one for the pulse widths of dlxtn_1 and sdlclkp_4), up to ten parts at a time on this machine's eight cores.

| cell | tables | end (UTC) | wall time (s) |
|---|---|---|---|
| sdfrtp_2 | every delay | 19:42 | 567 |
| sdfrtp_2 | D and SCE setup | 20:38 | 3,233 |
| dlxtn_1 | every delay, D setup and hold | 20:21 | 1,387 |
| dlclkp_1 | every delay | 20:23 | 96 |
| sdlclkp_4 | every delay, GATE and SCE setup and hold | 20:55 | 3,225 |
| dlxtn_1 | GATE_N pulse width | 20:57 | 93 |
| dlclkp_1 | GATE setup and hold, CLK pulse width | 21:00 | 932 |
| sdlclkp_4 | CLK pulse width | 21:00 | 243 |
| sdfrtp_2 | CLK and RESET_B pulse widths, RESET_B removal | 21:02 | 1,023 |
| sedfxtp_1 | every delay, D setup | 21:16 | 1,864 |
| sedfxtp_1 | D hold, CLK pulse width | 21:18 | 1,966 |

## RESET_B to Q of sdfrtp_2, 2026-12-22

The draws came from `taildelay draws --cells sdfrtp_2 --samples 100` (197 s on two workers), and `characterise --cells sdfrtp_2 --samples 100 --tables RESET_B-Q` ran its 576 points on them in 202 s on three workers, both on the build of commit 73b323b. Every nominal value, sigma, skew, kurtosis and arc shape of these points equals that of the rerun of 2026-12-21, and no row of another table changed. The statistics and the tail run below used the build of this landing. A first statistics run without tails listed the 288 slew points of the two fall slew tables as waiting for their own tails (16 that depart and 272 that share a table with them). `taildelay tails --cell sdfrtp_2 --sigma SIGMA --samples 1000 --instances 50` on that file drew sdfrtp_2 again in 20 decks of 50 instances under seeds of their own and ran all 288 points on every draw, in 827 s with seven workers on five cores (00:36 to 00:50 UTC). No run failed. The 16 departing points reproduce the early and late sigma of the tail run of 2026-12-21, which drew the same decks, to every digit.

## Runs of the release shards

Every sample run below used the build of commit b71e53b (`characterise --samples 100 --points all --tables ...`), each shard in a folder of its own with two workers (one for the two pulse-width shards), on draws of `taildelay draws --samples 100`. The draws of dlxtn_1 and dlclkp_1 were made on 2026-12-20 and those of the other three cells on 2026-12-21 (303 decks in 702 s on five workers). dlxtn_1's and dlclkp_1's samples come from a run of every point of both cells on 2026-12-20 from 19:33 to 20:37 UTC on four workers, which a two-sample rerun on the build of b71e53b reproduced within 6e-18 s at every point.

| cell | tables | start and end (UTC) | wall time | constraint sample, CPU mean |
|---|---|---|---|---|
| dlxtn_1, dlclkp_1 | every table | 2026-12-20 19:33 to 20:37 | 64 min | about 0.14 s |
| sdfrtp_2 | every delay, SCE setup | 00:28 to 02:23 | 1:54:38 | 0.606 s |
| sedfxtp_1 | every delay, D setup | 00:28 to 01:25 | 57:16 | 0.344 s |
| sdlclkp_4 | every delay, GATE setup and hold, CLK pulse width | 00:28 to 01:40 | 1:12:12 | 0.177 s |
| sedfxtp_1 | D hold | 01:25 to 02:19 | 54:03 | 0.318 s |
| sdlclkp_4 | SCE setup and hold | 01:40 to 02:41 | 1:01:14 | 0.167 s |
| sdfrtp_2 | D setup | 02:19 to 03:06 | 46:25 | 0.272 s |
| sdfrtp_2 | CLK and RESET_B pulse widths | 02:29 to 02:57 | 27:27 | 0.452 s |
| sedfxtp_1 | CLK pulse width | 02:29 to 02:57 | 27:22 | 0.651 s |
| sdfrtp_2 | RESET_B removal | 02:54 to 03:18 | 23:31 | 0.242 s |

The shards of 2026-12-21 ran side by side on six cores, with other work on the same machine, and took 11.1 CPU-hours. No sample run failed.

## What the release leaves out

Ten constraint groups were not run: sdfrtp_2's D hold, SCD setup and hold and SCE hold, and sedfxtp_1's DE, SCD and SCE setup and hold. They hold 1,693 points, about 17.6 CPU-hours at the shards' rates. A group without sigma tables is left out of the written library with its side states, and each stands in `signoff/pending` with its point count and cost. The seven tables that miss their nominal bound are left out as before. CI reads the nominal constraint points of every arc, these included, from `liberty/taildelay_tt_nominal.lib`.

## Checks of the release

`verify monte-carlo` holds the written early and late sigma to the kit's own Monte Carlo at 16 delay and slew points of the five cells, each sample one rebuild of an ngspice session at section `tt_mm` under a seed of its own. Early and late are (nominal - 0.135 % point) / 3 and (99.865 % point - nominal) / 3 with type 7 quantiles of the samples and ngspice's own nominal value. The bound is 20 % or 1 ps. Every file was written by `verify monte-carlo --write`: those of dlxtn_1, dlclkp_1, sdlclkp_4, sedfxtp_1 and sdfrtp_2's CLK to Q fall on 2026-12-21 (374 to 1,331 s each on two workers), that of sdfrtp_2's four other points on 2026-12-21 on the build before the file took its present layout, and then laid out afresh with every value the same to 1e-6 ps, and the two files of sdfrtp_2's RESET_B to Q on 2026-12-22 (6,000 samples at one point in 1,455 s and 2,000 samples at five points in 2,334 s, three workers each).

| point | samples | Monte Carlo early / late (ps) | library early / late (ps) | error / bound | branch |
|---|---|---|---|---|---|
| sdfrtp_2 RESET_B to Q fall slew when CLK, 863.1 ps, 1.357 fF | 2,000 | 5.895 / 0.978 | 6.459 / 1.204 | 0.48 | own tail |
| the same at 2.521 fF | 2,000 | 6.982 / 0.753 | 7.369 / 1.016 | 0.28 | own tail |
| the same at 3.684 fF | 6,000 | 7.718 / 0.745 | 7.875 / 0.863 | 0.12 | own tail |
| the same at 6.842 fF | 2,000 | 7.576 / 1.597 | 7.665 / 1.591 | 0.06 | own tail |
| the same at 1075.4 ps, 1.357 fF | 2,000 | 9.049 / 0.919 | 9.164 / 1.129 | 0.21 | own tail |
| the same at 1500 ps, 38.78 fF | 2,000 | 2.378 / 9.530 | 2.603 / 9.899 | 0.23 | own tail |
| sdfrtp_2 RESET_B to Q fall slew when !CLK, 650.7 ps, 10 fF | 2,000 | 3.661 / 0.884 | 3.299 / 1.130 | 0.36 | own tail |
| the same at 374.4 ps, 3.684 fF | 2,000 | 0.493 / 0.854 | 0.490 / 0.706 | 0.15 | own tail |
| sdfrtp_2 CLK to Q rise when !SCE, 282.3 ps, 1.357 fF | 2,000 | 9.736 / 11.045 | 10.118 / 11.363 | 0.20 | normal |
| the same at 10 fF | 2,000 | 9.761 / 11.386 | 10.390 / 11.732 | 0.32 | normal |
| sdfrtp_2 CLK to Q fall when !SCE, row 4, column 6 | 2,000 | 14.255 / 14.957 | 12.879 / 12.560 | 0.80 | normal |
| dlclkp_1 CLK to GCLK fall, row 0, column 6 | 2,000 | 13.085 / 15.498 | 15.109 / 18.070 | 0.83 | normal |
| sdlclkp_4 CLK to GCLK rise when !GATE&SCE, row 3, column 8 | 2,000 | 9.953 / 10.190 | 9.705 / 10.572 | 0.19 | normal |
| dlxtn_1 GATE_N to Q rise, row 6, column 1 | 2,000 | 25.047 / 31.013 | 28.817 / 28.977 | 0.75 | normal |
| dlxtn_1 D to Q rise, row 3, column 0 | 2,000 | 7.340 / 9.096 | 7.510 / 10.571 | 0.81 | arc shape |
| sedfxtp_1 CLK to Q rise when SCE, row 1, column 5 | 2,000 | 4.706 / 5.157 | 5.009 / 5.676 | 0.50 | normal |

The points of RESET_B to Q fall slew are the CLK table's point of largest skew (863.1 ps, 1.357 fF) and the next three loads at 863.1 ps, and in each side state the points of most negative and most positive skew among those that took the arc's shape before their tables went to own tails. Every other cell has, among its points whose sigma exceeds 5 ps, its delay point of largest skew, most of them under the normal 5 % point of Jarque-Bera, so that the normal branch is judged where it is weakest. Their 2,000-sample skews, -0.06 to 0.23, lie well under the 0.32 to 0.53 that their 100 samples showed. CI reruns the nominal runs and the first 4 samples of every file and requires them within 0.01 ps of the file, then reads the built Liberty back against all of its samples.

`doc/verify_sigma.md` holds the 100-sample reference run of dlxtn_1 and dlclkp_1 and the read-back of this library's sigma at their reference points, all within 20 % or 1 ps (worst 0.510 of the bound). CI recomputes the sigma of dlxtn_1 at the first, middle and last index of each axis of every table, 111 points, from the same 100 draws with the release's arc shapes and the same branches, and signoff's `[[rebuilt]]` holds the library written from them to this one within 1 %.

The most skewed arc of the release is sdfrtp_2's RESET_B to Q fall slew when CLK is high, with a skew of -2.911 at 863.1 ps and 1.36 fF (`doc/statistics.md`).

## Tail-truth run

The tail-truth run draws the most skewed point many more times than a release run, with draws of its own, to see how far the 100-sample fit lies from the point's own tail. `taildelay tail --cell sdfrtp_2 --table RESET_B-Q --when CLK --edge fall --row 8 --column 1 --quantity slew --instances 50 --shapes 0.025659,1.3085,1.3843` was run on the build of commit b41bc4c, four workers for the first attempt and six for the second. The first attempt, with 2,000 samples, started at 02:28 UTC and stopped at 03:31 at sample 500, whose delvto draw of an nfet_01v8 instance of W 0.65 um lay at -5.24 sigma, past the +-5 sigma that the solver's response tables span. The specification's 10,000 samples hold about 300,000 delvto draws, for which the response tables were widened to +-6 sigma, but that run has not been made, and `signoff/pending` keeps it open. The run of the first 450 samples made from 03:31 to 03:36 UTC gave:

| figure | 0.135 % point from nominal (ps) | ratio | 99.865 % point from nominal (ps) | ratio |
|---|---|---|---|---|
| empirical, 450 samples | -19.366 | 1.000 | +3.483 | 1.000 |
| generalized Gaussian, samples 1 to 100 | -9.423 | 0.487 | +2.831 | 0.813 |
| normal mean -/+ 3 sigma, samples 1 to 100 | -8.148 | 0.421 | +7.169 | 2.058 |

The nominal slew is 45.259 ps. A ratio is a fit's distance from nominal over the empirical one. With 450 samples the 0.135 % tail holds less than one sample, so the empirical points are the most extreme samples and only bound the tail loosely. Even so, the fast-side tail of this point reaches about twice as far as the 100-sample generalized-Gaussian fit puts it, and the normal fit misplaces both sides. The 9 draw decks took 98 to 145 s each, and the solver 43 ms a sample.

The 1,000 tail samples of the rerun above, on draws of their own, put this point's 0.135 % point 19.378 ps under nominal and its 99.865 % point 3.612 ps above it, and those give the early and late sigma that the library ships there.
