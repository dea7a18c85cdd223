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
| late and early sigma | `late_sigma`, `early_sigma` | the sigmas that the point ships, by the rule below |
| zero-fail | `zero_fail_count`, `zero_fail_share`, `zero_fail_bound` | samples beyond nominal plus 3 fitted late sigma; where none is, the share is the 95 % upper bound 3 / n |
| choice | `choice` | which branch of the rule below gave the shipped sigmas: `normal`, `arc shape` or `own tail` |
| departure range | `skew_low`, `skew_high`, `kurtosis_low`, `kurtosis_high` | the central 99 % of the skews and kurtoses of 1,000 sets of the point's size drawn from its fitted model |
| own tail | `tail_samples`, `tail_early_point`, `tail_late_point` | the count of the point's own tail samples and their type 7 0.135 % and 99.865 % points, where it takes them |

A shape b of 2 is a normal side, under 2 a longer tail and over 2 a shorter one. A shape that stopped at 0.5 or 10, the ends of its search, is marked as at its limit in the report.

The shape and the mode offset of the fit belong to the arc, not the point. Each point's samples are standardised by their own median and sigma and pooled over the arc (one table, side state, edge and quantity), and the mode is the peak of a Gaussian kernel density of the pooled set. Every point of a cell runs on the same 100 draws, so the pooled set holds about 100 independent values however many points it has, and neighbouring points share their sampling error. A skew of 0.6 over a whole row can belong to the draw set rather than to the arc. Read the skew and the kurtosis beside their standard errors.

## Early and late sigma

The early and late sigma that a point ships come from one of three branches.

| branch | when | early and late sigma |
|---|---|---|
| normal | the point's Jarque-Bera lies under 5.991, the 5 % point of a normal sample, and no point of its sigma table departs | the normal fit, (nominal - (mean - 3 sigma)) / 3 and (mean + 3 sigma - nominal) / 3 |
| arc shape | Jarque-Bera reaches 5.991 and no point of the sigma table departs from the arc's shape | the generalized-Gaussian fit with the arc's shapes, (nominal - early point) / 3 and (late point - nominal) / 3 |
| own tail | the point, or another point of its sigma table, departs from the arc's shape | (nominal - 0.135 % point) / 3 and (99.865 % point - nominal) / 3 of at least 1,000 tail samples of the point's own, type 7 |

A point departs from its arc's shape when its own skew or kurtosis lies outside the central 99 % of those of 1,000 sets of its size drawn from its fitted model (its mode, each side's scale and share, and the arc's two shapes, on a fixed seed). Only a point whose Jarque-Bera reaches 5.991 is judged. One departing point shows that neither the pooled shape nor a normal fit of 100 samples describes its table, so every fitted point of that table takes its own tail, whatever its own Jarque-Bera and departure test say. A sigma table is one table, side state, edge and quantity, and the two side states of an arc are judged apart. The tail samples come from `taildelay tails`, which draws the cell again in decks of 50 instances under seeds of their own and runs the solver at every point of the cell that waits for them, on those draws. A point that needs them and has none fails. With `--release`, a table that the release file holds with own-tail points is judged as departing even where the recomputed points do not show it.

The pooled fit ships only where the samples call for it. On normal data laid out as a release arc (40 points sharing 100 normal draws, each point on its own centre and scale), the point of the arc whose fitted early or late sigma lies furthest from its plain sigma is 15.6 % off in the median draw set, 31.6 % at the 90th percentile and 40.2 % at worst of 40 sets (test `pooled_normal_points_spread_their_fitted_tails`), against the specification's bound of 20 %. A point whose samples look normal therefore ships the normal fit, and a point whose samples do not keep to its arc's shape measures its own tail.

The normal branch understates a tail that 100 samples cannot show beyond its mean shift. Delays of the form 100 ps / (1 - 0.08 z) have a skew of 0.51. In 400 sets of 100 of them, 70.2 % stayed under 5.991, and their late sigma shipped a median 22.5 % low, 62.3 % of them past the 20 % bound (test `normal_branch_misses_a_skewed_delay_that_jarque_bera_lets_through`). `signoff/pending` keeps that miss.

## Pulse widths at the floor

A pulse width cannot be narrower than the shortest pulse that the driver waveform's two edges make (204 ps at a 122.5 ps transition, 2.5 ns at 1.5 ns). A point with a sample within 0.2 ps of that floor has status `floor`. It has no fit, its early and late tables hold the plain sigma of its samples, and it is left out of its arc's pooled shape. The report lists every floor point with the count of samples above the floor, and a point whose samples all sit on it has a sigma of 0.

## Failed points

A point fails when a sample failed, when it holds another count than the run asked for, when its samples do not spread, when a side of the mode holds fewer than 10 samples, when a fit does not converge, or when it needs its own tail and has no run of 1,000 tail samples. Its row has status `failed` and the reasons. A failed point fails its arc's whole sigma table, and OpenSTA would read a missing sigma table as no spread at all, so the arc is left out of the written library with its side states and stands in `signoff/pending` by name.

## Reading the early and late tables

Each nominal table of the library (`cell_rise`, `rise_transition`, `rise_constraint` and the fall ones) has two `ocv_sigma_*` tables on the same grid, `sigma_type : early` and `sigma_type : late`, in the library's time unit. With variation on, OpenSTA takes the late sigma on the side that makes a path later and the early sigma on the side that makes it earlier, and adds them over a path as a root sum of squares times the quantile that you set:

    set sta_pocv_mode normal
    set sta_pocv_quantile 3

Set both before the first timing update. OpenSTA 3.1.0 reads the constraint sigma tables and does not apply them, so its setup and hold checks carry no constraint spread (`doc/pocv_constraint_sigma.md`).

Late above early means a longer tail on the slow side. Both are distances from the nominal value, so a shift of the mean away from nominal moves them apart as well. At a point of the normal branch that shift is all that parts them: a delay whose mean lies 3 ps above its nominal value has a late sigma 2 ps above its early sigma. Elsewhere, compare them with the normal 3-sigma points in the same row before you read a difference as tail shape.

## The most skewed arc of the release

In the statistics of the release (`doc/release.md`), the point of largest skew is sdfrtp_2's RESET_B to Q fall slew when CLK is high, at a RESET_B transition of 863.1 ps and a load of 1.36 fF:

| figure | value |
|---|---|
| nominal | 45.259 ps |
| sigma | 1.888 ps |
| skew | -2.911 (standard error 0.238) |
| kurtosis | 15.04 (excess 12.04, standard error 0.45) |
| Jarque-Bera | 744.9 |
| normal 3-sigma points from nominal | 5.378 ps late, 5.948 ps early |
| fitted 3-sigma points from nominal, arc shapes 1.31 late and 1.38 early | 3.638 ps late, 7.246 ps early |
| skew and kurtosis that the fitted shape gives 100 samples (central 99 %) | -2.143 to 0.069, 2.49 to 12.11 |
| own tail, 1,000 samples: 0.135 % and 99.865 % points from nominal | 19.378 ps early, 3.612 ps late |
| early and late sigma shipped | 6.459 ps and 1.204 ps |

The slew has a long tail on the fast side. With RESET_B falling slowly, a few samples in a hundred switch the output inverter late and fast, and their slew lies about 20 ps under the rest, so the point's skew and kurtosis lie outside what its arc's shape gives 100 samples and it ships its own tail. Its early sigma is 5.4 times its late sigma, and the fit of the 100 samples would have put the early 3-sigma point at 7.2 ps from nominal where the tail samples put it at 19.4 ps. The kit's own Monte Carlo of 2,000 samples at this point gives 5.895 ps early and 0.978 ps late (`verify monte-carlo`).
