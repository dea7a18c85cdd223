# Reading the statistics and the sigma tables

Every table point of the library is run for 100 mismatch samples, each on one draw of the kit's own Monte Carlo (`tt_mm`), and `taildelay statistics` summarises them per arc and point. This guide says what each figure means and how the early and late tables of the Liberty come from them. The figures of the release are in `build/reports/statistics_tt.csv` and `statistics_tt.md` of the release run that `doc/release.md` names, and the per-point file that the Liberty is written from is committed as `liberty/taildelay_tt_sigma.csv`.

## Figures of a point

| figure | column | meaning |
|---|---|---|
| nominal | `nominal` | the value with no mismatch shift, which the nominal tables hold |
| mean | `mean` | plain mean of the 100 samples |
| winsorized mean | `winsorized_mean` | the mean with the lowest and the highest sample replaced by their neighbours; the raw samples stay in `build/mc/samples/CELL.csv` |
| sigma | `sigma` | sample standard deviation with n - 1 |
| skew | `skew`, `skew_error` | g1 = m3 / m2^1.5, with the standard error that a normal sample of this size gives (0.24 at n = 100) |
| kurtosis | `kurtosis`, `excess_kurtosis`, `kurtosis_error` | Pearson's b2 = m4 / m2^2, which is 3 for a normal, with the excess b2 - 3 beside it and its standard error (0.45 at n = 100) |
| Jarque-Bera | `jarque_bera` | n / 6 (s^2 + (k - 3)^2 / 4), with the skew and the Pearson kurtosis above; about 6 is the 5 % point of a normal sample |
| quantiles | `q_minus3` to `q_plus3`, `beyond` | type 7 sample quantiles at the normal probabilities of -3 to +3 sigma; `beyond` lists the levels whose tail probability is under 1/n, which 100 samples cannot reach (plus and minus 3) |
| mode | `mode` | the point's median plus the arc's mode offset times the point's sigma |
| shapes and scales | `late_shape`, `early_shape`, `late_scale`, `early_scale`, `late_share`, `early_share` | each side of the mode is a generalized Gaussian exp(-(abs(x - mode) / a)^b), weighted by the share of samples on that side; b is the arc's, a is the point's |
| fitted 3-sigma points | `late_point`, `early_point` | where each side leaves 0.135 % |
| normal 3-sigma points | `normal_late_point`, `normal_early_point` | mean plus and minus 3 sigma, for comparison |
| late and early sigma | `late_sigma`, `early_sigma` | (late point - nominal) / 3 and (nominal - early point) / 3 |
| zero-fail | `zero_fail_count`, `zero_fail_share`, `zero_fail_bound` | samples beyond nominal plus 3 late sigma; where none is, the share is the 95 % upper bound 3 / n |

A shape b of 2 is a normal side, under 2 a longer tail and over 2 a shorter one. A shape that stopped at 0.5 or 10, the ends of its search, is marked as at its limit in the report.

The shape and the mode offset belong to the arc, not the point. Each point's samples are standardised by their own median and sigma and pooled over the arc (one table, side state, edge and quantity), and the mode is the peak of a Gaussian kernel density of the pooled set. A tail fitted to one point's 100 samples alone spreads about 19 % on normal data, so only the scale is fitted per point. Every point of a cell runs on the same 100 draws, so neighbouring points share their sampling error, and a skew of 0.6 over a whole row can belong to the draw set rather than to the arc. Read the skew and the kurtosis beside their standard errors.

## Pulse widths at the floor

A pulse width cannot be narrower than the shortest pulse that the driver waveform's two edges make (204 ps at a 122.5 ps transition, 2.5 ns at 1.5 ns). A point with a sample within 0.2 ps of that floor has status `floor`. It has no fit, its early and late tables hold the plain sigma of its samples, and it is left out of its arc's pooled shape. The report lists every floor point with the count of samples above the floor, and a point whose samples all sit on it has a sigma of 0.

## Failed points

A point fails when a sample failed, when it holds another count than the run asked for, when its samples do not spread, when a side of the mode holds fewer than 10 samples, or when a fit does not converge. Its row has status `failed` and the reasons. A failed point fails its arc's whole sigma table, and OpenSTA would read a missing sigma table as no spread at all, so the arc is left out of the written library with its side states and stands in `signoff/pending` by name.

## Reading the early and late tables

Each nominal table of the library (`cell_rise`, `rise_transition`, `rise_constraint` and the fall ones) has two `ocv_sigma_*` tables on the same grid, `sigma_type : early` and `sigma_type : late`, in the library's time unit. With variation on, OpenSTA takes the late sigma on the side that makes a path later and the early sigma on the side that makes it earlier, and adds them over a path as a root sum of squares times the quantile that you set:

    set sta_pocv_mode normal
    set sta_pocv_quantile 3

Set both before the first timing update. OpenSTA 3.1.0 reads the constraint sigma tables and does not apply them, so its setup and hold checks carry no constraint spread (`doc/pocv_constraint_sigma.md`).

Late above early means a longer tail on the slow side. Because both come from the fitted 0.135 % points about the nominal value, a shift of the mean away from nominal moves them apart as well, so compare them with the normal 3-sigma points in the same row before you read a difference as tail shape.

## The most skewed arc of the release

In the statistics of the release run (`doc/release.md`), the point of largest skew is sdfrtp_2's RESET_B to Q fall slew when CLK is high, at a RESET_B transition of 863.1 ps and a load of 1.36 fF:

| figure | value |
|---|---|
| nominal | 45.259 ps |
| sigma | 1.888 ps |
| skew | -2.911 (standard error 0.238) |
| kurtosis | 15.04 (excess 12.04, standard error 0.45) |
| Jarque-Bera | 745.4 |
| early and late sigma | 2.415 ps and 1.212 ps |
| normal 3-sigma points from nominal | 5.378 ps late, 5.948 ps early |
| fitted 3-sigma points from nominal | 3.637 ps late, 7.245 ps early |
| arc shapes | 1.31 late, 1.38 early |

The slew has a long tail on the fast side, so its early sigma is twice its late sigma, and the normal fit puts the early 3-sigma point 1.3 ps closer to nominal than the fitted one. Its lowest sample, 33.99 ps, lies 11.3 ps under the median of 45.28 ps, six of its sigmas, which gives the kurtosis of 15. Its pooled shapes are longer-tailed than a normal on both sides. The tail-truth run of `doc/release.md` draws this point many more times to show how far the 100-sample fit is from the arc's own tail.
