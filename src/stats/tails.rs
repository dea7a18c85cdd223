//! Generalized Gaussian tails

use super::{check, checked_median, golden_max, mean, sigma, Draw, Peak, LEAST_COUNT, LEAST_SIDE, SHAPE_LIMITS, TAIL};
use anyhow::{bail, Context, Result};
use statrs::distribution::{ContinuousCDF, Gamma};
use statrs::function::gamma::{gamma_ur, ln_gamma};

/// Kernel density grid step, in bandwidths
const DENSITY_STEP: f64 = 0.25;
/// Kernel density search tolerance, in bandwidths
const DENSITY_TOLERANCE: f64 = 1e-9;
/// Shape grid points over the limits, evenly spaced in log shape
const SHAPE_GRID: usize = 25;
/// Shape search tolerance, in log shape
const SHAPE_TOLERANCE: f64 = 1e-9;
/// Relative error allowed in the tail share of a gamma quantile
const QUANTILE_SLACK: f64 = 1e-6;

/// Mode and tail shapes of one arc, pooled over its points
#[derive(Clone, Debug, PartialEq)]
pub struct ArcShape {
    /// offset of the mode from each point's median, in that point's sigmas
    pub mode: f64,
    pub late_shape: f64,
    pub early_shape: f64,
    /// the likelihood still rose at the shape limit where the search stopped
    pub late_at_limit: bool,
    pub early_at_limit: bool,
    /// count of pooled samples
    pub pooled: usize,
    /// kernel bandwidth, in standardised units
    pub bandwidth: f64,
}

/// Pool an arc's points, standardised by their own median and sigma, and fit the mode and both shapes
pub fn arc_shape(points: &[&[f64]]) -> Result<ArcShape> {
    if points.is_empty() {
        bail!("an arc with no points has no shape");
    }

    // standardise and pool
    let mut pooled = Vec::new();
    for (index, samples) in points.iter().enumerate() {
        let center = checked_median(samples).with_context(|| format!("point {} of the arc", index + 1))?;
        let spread = sigma(samples).with_context(|| format!("point {} of the arc", index + 1))?;
        pooled.extend(samples.iter().map(|value| (value - center) / spread));
    }

    // mode and the two sides
    let (mode, bandwidth) = density_mode(&pooled)?;
    let late: Vec<f64> = pooled.iter().filter(|&&value| value >= mode).map(|value| value - mode).collect();
    let early: Vec<f64> = pooled.iter().filter(|&&value| value <= mode).map(|value| mode - value).collect();
    let late_fit = fit_shape(&late, "late").context("pooled arc")?;
    let early_fit = fit_shape(&early, "early").context("pooled arc")?;

    Ok(ArcShape {
        mode,
        late_shape: late_fit.value,
        early_shape: early_fit.value,
        late_at_limit: late_fit.at_limit,
        early_at_limit: early_fit.at_limit,
        pooled: pooled.len(),
        bandwidth,
    })
}

/// Highest point of the Gaussian kernel density, and the bandwidth
pub(super) fn density_mode(pooled: &[f64]) -> Result<(f64, f64)> {
    let spread = sigma(pooled).context("pooled samples")?;
    let bandwidth = 1.06 * spread * (pooled.len() as f64).powf(-0.2);
    let density = |at: f64| pooled.iter().map(|value| (-0.5 * ((at - value) / bandwidth).powi(2)).exp()).sum::<f64>();

    // grid over the pooled range
    let (low, high) = pooled.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), &value| (low.min(value), high.max(value)));
    let step = DENSITY_STEP * bandwidth;
    let count = ((high - low) / step).ceil() as usize + 1;
    let grid: Vec<f64> = (0..count).map(|k| (low + k as f64 * step).min(high)).collect();
    let values: Vec<f64> = grid.iter().map(|&at| density(at)).collect();

    // Refine every peak of the grid and keep the highest. Two near-equal peaks are then ordered by their
    // refined heights, not by where the grid points fall.
    let mut best: Option<Peak> = None;
    for k in 0..count {
        let rises = k == 0 || values[k] >= values[k - 1];
        let falls = k + 1 == count || values[k] > values[k + 1];
        if !(rises && falls) {
            continue;
        }
        let bracket = (grid[k.saturating_sub(1)], grid[(k + 1).min(count - 1)]);
        let peak = golden_max(density, bracket.0, bracket.1, DENSITY_TOLERANCE * bandwidth, "kernel density")?;
        if best.map_or(true, |best| peak.value > best.value) {
            best = Some(peak);
        }
    }
    match best {
        Some(peak) => Ok((peak.at, bandwidth)),
        None => bail!("the kernel density of {} pooled samples has no peak on its grid", pooled.len()),
    }
}

/// Fitted shape of one side
#[derive(Clone, Copy, Debug)]
pub(super) struct Shape {
    pub value: f64,
    pub at_limit: bool,
}

/// Fail on a short or flat side, else give its largest distance from the mode
fn side_check(distances: &[f64], side: &str) -> Result<f64> {
    if distances.len() < LEAST_SIDE {
        bail!("the {} side has {} samples, fewer than {}", side, distances.len(), LEAST_SIDE);
    }
    check(distances, 1)?;
    let largest = distances.iter().fold(0.0_f64, |largest, &value| largest.max(value));
    if !(largest > 0.0) {
        bail!("the {} side has no spread", side);
    }
    Ok(largest)
}

/// Log of the maximum-likelihood scale for a given shape, with distances taken over the largest to avoid overflow
fn log_scale(distances: &[f64], largest: f64, shape: f64) -> f64 {
    let sum: f64 = distances.iter().map(|value| (value / largest).powf(shape)).sum();
    largest.ln() + (shape * sum / distances.len() as f64).ln() / shape
}

/// Log likelihood per sample of the half generalized Gaussian, with the scale at its optimum
fn profile(distances: &[f64], largest: f64, shape: f64) -> f64 {
    shape.ln() - log_scale(distances, largest, shape) - ln_gamma(1.0 / shape) - 1.0 / shape
}

/// Maximum-likelihood shape of one side, searched in log shape between the limits
pub(super) fn fit_shape(distances: &[f64], side: &str) -> Result<Shape> {
    let largest = side_check(distances, side)?;
    let likelihood = |log_shape: f64| profile(distances, largest, log_shape.exp());

    // grid over the limits
    let (low, high) = (SHAPE_LIMITS[0].ln(), SHAPE_LIMITS[1].ln());
    let last = SHAPE_GRID - 1;
    let grid: Vec<f64> = (0..SHAPE_GRID).map(|k| if k == last { high } else { low + (high - low) * k as f64 / last as f64 }).collect();
    let mut best = 0;
    let mut best_value = f64::NEG_INFINITY;
    for (k, &at) in grid.iter().enumerate() {
        let value = likelihood(at);
        if !value.is_finite() {
            bail!("the {} shape likelihood is {} at shape {:.4}", side, value, at.exp());
        }
        if value > best_value {
            best = k;
            best_value = value;
        }
    }

    // refine between the neighbours
    let bracket = (grid[best.saturating_sub(1)], grid[(best + 1).min(last)]);
    let peak = golden_max(likelihood, bracket.0, bracket.1, SHAPE_TOLERANCE, &format!("{} shape likelihood", side))?;
    Ok(if best == 0 && peak.on_low {
        Shape { value: SHAPE_LIMITS[0], at_limit: true }
    } else if best == last && peak.on_high {
        Shape { value: SHAPE_LIMITS[1], at_limit: true }
    } else {
        Shape { value: peak.at.exp(), at_limit: false }
    })
}

/// Maximum-likelihood scale of one side with the shape fixed
fn fit_scale(distances: &[f64], shape: f64, side: &str) -> Result<f64> {
    let largest = side_check(distances, side)?;
    Ok(log_scale(distances, largest, shape).exp())
}

/// Distance from the mode past which a side of this scale, shape and share leaves TAIL
pub(super) fn tail_distance(scale: f64, shape: f64, share: f64) -> Result<f64> {
    let tail = TAIL / share;
    if !(tail < 1.0) {
        bail!("a side holding {:.5} of the samples cannot leave {}", share, TAIL);
    }
    let gamma = Gamma::new(1.0 / shape, 1.0)?;
    let point = gamma.inverse_cdf(1.0 - tail);

    // Check the quantile against the tail, because the inverse returns its last iterate silently
    // where it does not converge.
    let left = gamma_ur(1.0 / shape, point);
    if !(point > 0.0 && point.is_finite() && ((left - tail) / tail).abs() < QUANTILE_SLACK) {
        bail!("the gamma quantile of shape {:.4} at tail {:.6} did not converge ({:e} leaves {:e})", 1.0 / shape, tail, point, left);
    }
    Ok(scale * point.powf(1.0 / shape))
}

/// Samples beyond the late 3-sigma point
#[derive(Clone, Debug, PartialEq)]
pub struct ZeroFail {
    pub beyond: usize,
    /// share of samples beyond, or the 95 % upper bound 3 / n where none is
    pub share: f64,
    /// the share is the bound
    pub bound: bool,
}

/// Count and share of the samples above nominal plus 3 late sigma
pub fn zero_fail(samples: &[f64], nominal: f64, late_sigma: f64) -> Result<ZeroFail> {
    sigma(samples)?;
    if !nominal.is_finite() || !late_sigma.is_finite() || !(late_sigma > 0.0) {
        bail!("no zero-fail count about nominal {:e} with late sigma {:e}", nominal, late_sigma);
    }
    let limit = nominal + 3.0 * late_sigma;
    let beyond = samples.iter().filter(|&&value| value > limit).count();
    let count = samples.len() as f64;
    Ok(if beyond == 0 {
        ZeroFail { beyond, share: 3.0 / count, bound: true }
    } else {
        ZeroFail { beyond, share: beyond as f64 / count, bound: false }
    })
}

/// Sample sets drawn from a point's fitted model to judge its own skew and kurtosis
pub const DEPARTURE_SETS: usize = 1000;
/// Central share of those sets' skews and kurtoses that a point must lie in to keep its arc's shape
pub const DEPARTURE_SHARE: f64 = 0.99;
const DEPARTURE_SEED: u64 = 0x2545_f491_4f6c_dd1d;

/// A point's own skew and kurtosis beside the range that its fitted model gives a set of its size
#[derive(Clone, Debug, PartialEq)]
pub struct Departure {
    pub skew: f64,
    pub kurtosis: f64,
    pub skew_range: [f64; 2],
    pub kurtosis_range: [f64; 2],
}

impl Departure {
    /// The point's samples lie outside what its arc's shape gives them, in skew or in kurtosis
    pub fn departs(&self) -> bool {
        !(self.skew_range[0]..=self.skew_range[1]).contains(&self.skew) || !(self.kurtosis_range[0]..=self.kurtosis_range[1]).contains(&self.kurtosis)
    }

    pub fn describe(&self) -> String {
        format!(
            "skew {:.3} against {:.3} to {:.3} and kurtosis {:.3} against {:.3} to {:.3} of the fitted shape",
            self.skew, self.skew_range[0], self.skew_range[1], self.kurtosis, self.kurtosis_range[0], self.kurtosis_range[1]
        )
    }
}

/// Skew g1 and Pearson kurtosis b2
fn skew_kurtosis(values: &[f64]) -> (f64, f64) {
    let n = values.len() as f64;
    let center = values.iter().sum::<f64>() / n;
    let central = |power: i32| values.iter().map(|value| (value - center).powi(power)).sum::<f64>() / n;
    let (second, third, fourth) = (central(2), central(3), central(4));
    (third / second.powf(1.5), fourth / second.powi(2))
}

/// Judge a point's own skew and kurtosis against sets of its size drawn from its fitted model: the mode, each
/// side's scale and share from the point, and the arc's shapes
pub fn departure(samples: &[f64], fit: &TailFit, shape: &ArcShape) -> Result<Departure> {
    check(samples, LEAST_COUNT)?;
    let late = fit.late_share / (fit.late_share + fit.early_share);
    if !(late > 0.0 && late < 1.0) || !(fit.late_scale > 0.0) || !(fit.early_scale > 0.0) {
        bail!("the fit has no two sides to draw from (late share {}, scales {:e} and {:e})", late, fit.late_scale, fit.early_scale);
    }
    let mut draw = Draw(DEPARTURE_SEED);
    let mut set = vec![0.0; samples.len()];
    let mut skews = Vec::with_capacity(DEPARTURE_SETS);
    let mut kurtoses = Vec::with_capacity(DEPARTURE_SETS);
    for _ in 0..DEPARTURE_SETS {
        for slot in set.iter_mut() {
            *slot = if draw.uniform() < late {
                fit.mode + fit.late_scale * draw.gamma(1.0 / shape.late_shape).powf(1.0 / shape.late_shape)
            } else {
                fit.mode - fit.early_scale * draw.gamma(1.0 / shape.early_shape).powf(1.0 / shape.early_shape)
            };
        }
        let (skew, kurtosis) = skew_kurtosis(&set);
        skews.push(skew);
        kurtoses.push(kurtosis);
    }
    let range = |values: &mut Vec<f64>| {
        values.sort_by(f64::total_cmp);
        let tail = 0.5 * (1.0 - DEPARTURE_SHARE);
        [super::type7(values, tail), super::type7(values, 1.0 - tail)]
    };
    let (skew, kurtosis) = skew_kurtosis(samples);
    Ok(Departure { skew, kurtosis, skew_range: range(&mut skews), kurtosis_range: range(&mut kurtoses) })
}

/// Tail fit of one table point
#[derive(Clone, Debug, PartialEq)]
pub struct TailFit {
    pub mode: f64,
    pub late_scale: f64,
    pub early_scale: f64,
    /// samples at or above, and at or below, the mode
    pub late_count: usize,
    pub early_count: usize,
    pub late_share: f64,
    pub early_share: f64,
    /// points beyond which each side leaves TAIL
    pub late_point: f64,
    pub early_point: f64,
    pub late_sigma: f64,
    pub early_sigma: f64,
    /// mean plus and minus 3 sigma
    pub normal_late_point: f64,
    pub normal_early_point: f64,
    pub zero_fail: ZeroFail,
}

/// Fit the scale of each side of one point with the arc's shapes, and place its 3-sigma points
pub fn fit_point(samples: &[f64], nominal: f64, shape: &ArcShape) -> Result<TailFit> {
    let shapes = [shape.late_shape, shape.early_shape];
    if !shape.mode.is_finite() || shapes.iter().any(|value| !(SHAPE_LIMITS[0]..=SHAPE_LIMITS[1]).contains(value)) {
        bail!("arc shape out of range (mode {}, shapes {} and {})", shape.mode, shape.late_shape, shape.early_shape);
    }
    if !nominal.is_finite() {
        bail!("nominal is {}", nominal);
    }

    // point mode
    let spread = sigma(samples)?;
    let center = checked_median(samples)?;
    let mode = center + shape.mode * spread;

    // scales and shares
    let late: Vec<f64> = samples.iter().filter(|&&value| value >= mode).map(|value| value - mode).collect();
    let early: Vec<f64> = samples.iter().filter(|&&value| value <= mode).map(|value| mode - value).collect();
    let late_scale = fit_scale(&late, shape.late_shape, "late")?;
    let early_scale = fit_scale(&early, shape.early_shape, "early")?;
    let count = samples.len() as f64;
    let (late_share, early_share) = (late.len() as f64 / count, early.len() as f64 / count);

    // 3-sigma points
    let late_point = mode + tail_distance(late_scale, shape.late_shape, late_share).context("late side")?;
    let early_point = mode - tail_distance(early_scale, shape.early_shape, early_share).context("early side")?;
    let late_sigma = (late_point - nominal) / 3.0;
    let early_sigma = (nominal - early_point) / 3.0;
    if !(late_sigma > 0.0) || !(early_sigma > 0.0) {
        bail!("nominal {:e} lies outside the fitted 3-sigma points {:e} and {:e}", nominal, early_point, late_point);
    }

    let center = mean(samples);
    Ok(TailFit {
        mode,
        late_scale,
        early_scale,
        late_count: late.len(),
        early_count: early.len(),
        late_share,
        early_share,
        late_point,
        early_point,
        late_sigma,
        early_sigma,
        normal_late_point: center + 3.0 * spread,
        normal_early_point: center - 3.0 * spread,
        zero_fail: zero_fail(samples, nominal, late_sigma)?,
    })
}
