# Release library, tt

`liberty/taildelay_tt.lib` is the release library of the five cells at tt, 1.8 V and 25 C. Its nominal tables are those of the release characterisation of 2026-12-20, and its sigma tables come from 100 mismatch samples of the solver at every point of every arc that the release run reached, on the kit's own draws. `liberty/taildelay_tt_sigma.csv` holds the per-point statistics that the sigma tables are written from. Both were made on 2026-12-21 from the raw samples of the runs below, merged by

    taildelay statistics --files SHARDS
    taildelay liberty --sigma liberty/taildelay_tt_sigma.csv

where SHARDS names every samples file of the table, on the build of this landing. The statistics took 11.8 s for 5,353 points, of which 26 are pulse widths at the driver waveform's floor and none failed.

## Runs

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

`doc/verify_sigma.md` holds the 100-sample reference run of dlxtn_1 and dlclkp_1 and the read-back of this library's sigma at their reference points, all within 20 % or 1 ps (worst 0.176 of the bound). CI recomputes the sigma of dlxtn_1 at the first, middle and last index of each axis of every table, 111 points, from the same 100 draws with the release's arc shapes. In a run of that recomputation on this machine the recomputed early, late and plain sigmas agreed with the release's within 4.4e-7 of themselves.

The most skewed arc of the release is sdfrtp_2's RESET_B to Q fall slew when CLK is high, with a skew of -2.911 at 863.1 ps and 1.36 fF (`doc/statistics.md`).

## Tail-truth run

The tail-truth run draws the most skewed point many more times than a release run, with draws of its own, to see how far the 100-sample fit lies from the point's own tail. `taildelay tail --cell sdfrtp_2 --table RESET_B-Q --when CLK --edge fall --row 8 --column 1 --quantity slew --instances 50 --shapes 0.025659,1.3085,1.3843` was run on the build of commit b41bc4c, four workers for the first attempt and six for the second. The first attempt, with 2,000 samples, started at 02:28 UTC and stopped at 03:31 at sample 500, whose delvto draw of an nfet_01v8 instance of W 0.65 um lay at -5.24 sigma, past the +-5 sigma that the solver's response tables span. The specification's 10,000 samples hold about 300,000 delvto draws, so they need wider response tables, and `signoff/pending` keeps the run open. The run of the first 450 samples made from 03:31 to 03:36 UTC gave:

| figure | 0.135 % point from nominal (ps) | ratio | 99.865 % point from nominal (ps) | ratio |
|---|---|---|---|---|
| empirical, 450 samples | -19.366 | 1.000 | +3.483 | 1.000 |
| generalized Gaussian, samples 1 to 100 | -9.423 | 0.487 | +2.831 | 0.813 |
| normal mean -/+ 3 sigma, samples 1 to 100 | -8.148 | 0.421 | +7.169 | 2.058 |

The nominal slew is 45.259 ps. A ratio is a fit's distance from nominal over the empirical one. With 450 samples the 0.135 % tail holds less than one sample, so the empirical points are the most extreme samples and only bound the tail loosely. Even so, the fast-side tail of this point reaches about twice as far as the 100-sample generalized-Gaussian fit puts it, and the normal fit misplaces both sides. The 9 draw decks took 98 to 145 s each, and the solver 43 ms a sample.
