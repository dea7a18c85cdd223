//! Statistics of mismatch samples

mod empirical;
mod moments;
mod tails;
#[cfg(test)]
mod tests;

pub use empirical::{empirical, Empirical, LEAST_SAMPLES, RESAMPLES};
pub use moments::{jarque_bera, moments, quantiles, winsorized_mean, Moments, Quantile};
pub use tails::{arc_shape, departure, fit_point, zero_fail, ArcShape, Departure, TailFit, ZeroFail, DEPARTURE_SETS, DEPARTURE_SHARE};

use anyhow::{bail, Result};

/// Share of a normal beyond its 3-sigma point
pub const TAIL: f64 = 0.00135;
/// A tail side with fewer samples fails
pub const LEAST_SIDE: usize = 10;
/// Search range of the generalized Gaussian shape
pub const SHAPE_LIMITS: [f64; 2] = [0.5, 10.0];
/// A sample set with fewer values fails
pub const LEAST_COUNT: usize = 4;

/// A sigma under this share of the largest magnitude is rounding, not spread. Equal samples leave a sigma of a
/// few ulps, because their mean is rounded, so an exact zero test would pass them.
const SPREAD_FLOOR: f64 = 1e-12;

/// Iteration count of every golden-section search
const GOLDEN_ITERATIONS: usize = 200;

/// Seeded xorshift64* generator
pub(super) struct Draw(pub(super) u64);

impl Draw {
    /// An index below `count`
    pub(super) fn below(&mut self, count: usize) -> usize {
        ((self.uniform() * count as f64) as usize).min(count - 1)
    }

    pub(super) fn uniform(&mut self) -> f64 {
        self.0 ^= self.0 >> 12;
        self.0 ^= self.0 << 25;
        self.0 ^= self.0 >> 27;
        let bits = self.0.wrapping_mul(0x2545_f491_4f6c_dd1d) >> 11;
        (bits as f64 + 0.5) / (1u64 << 53) as f64
    }

    pub(super) fn normal(&mut self) -> f64 {
        let (first, second) = (self.uniform(), self.uniform());
        (-2.0 * first.ln()).sqrt() * (2.0 * std::f64::consts::PI * second).cos()
    }

    /// Gamma of unit scale, Marsaglia and Tsang, with the boost for a shape under one
    pub(super) fn gamma(&mut self, shape: f64) -> f64 {
        if shape < 1.0 {
            return self.gamma(shape + 1.0) * self.uniform().powf(1.0 / shape);
        }
        let d = shape - 1.0 / 3.0;
        let c = 1.0 / (9.0 * d).sqrt();
        loop {
            let x = self.normal();
            let v = (1.0 + c * x).powi(3);
            if v <= 0.0 {
                continue;
            }
            let u = self.uniform();
            if u.ln() < 0.5 * x * x + d - d * v + d * v.ln() {
                return d * v;
            }
        }
    }
}

/// Fail on too few samples or on one that is not finite
fn check(samples: &[f64], least: usize) -> Result<()> {
    if samples.len() < least {
        bail!("{} samples, fewer than the {} that the statistics need", samples.len(), least);
    }
    if let Some(index) = samples.iter().position(|value| !value.is_finite()) {
        bail!("sample {} of {} is {}", index + 1, samples.len(), samples[index]);
    }
    Ok(())
}

fn mean(samples: &[f64]) -> f64 {
    samples.iter().sum::<f64>() / samples.len() as f64
}

/// Sample sigma with n - 1, failing on a zero spread
fn sigma(samples: &[f64]) -> Result<f64> {
    check(samples, LEAST_COUNT)?;
    let center = mean(samples);
    let squares: f64 = samples.iter().map(|value| (value - center).powi(2)).sum();
    let spread = (squares / (samples.len() - 1) as f64).sqrt();
    let largest = samples.iter().fold(0.0_f64, |largest, value| largest.max(value.abs()));
    if !(spread > SPREAD_FLOOR * largest) {
        bail!("the {} samples have no spread (sigma {:e} about {:e})", samples.len(), spread, center);
    }
    Ok(spread)
}

fn sorted(samples: &[f64]) -> Vec<f64> {
    let mut order = samples.to_vec();
    order.sort_by(f64::total_cmp);
    order
}

/// Hyndman and Fan type 7 quantile of sorted values
fn type7(order: &[f64], probability: f64) -> f64 {
    let position = (order.len() - 1) as f64 * probability;
    let below = (position.floor() as usize).min(order.len() - 1);
    let above = (below + 1).min(order.len() - 1);
    order[below] + (position - below as f64) * (order[above] - order[below])
}

/// Median of any number of finite values, the mean of the middle two for an even count
pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("no values to take the median of");
    }
    if values.iter().any(|value| !value.is_finite()) {
        bail!("a value to take the median of is not finite");
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 {
        sorted[middle]
    } else {
        0.5 * (sorted[middle - 1] + sorted[middle])
    })
}

fn checked_median(samples: &[f64]) -> Result<f64> {
    check(samples, LEAST_COUNT)?;
    Ok(type7(&sorted(samples), 0.5))
}

/// Result of a golden-section search
#[derive(Clone, Copy, Debug)]
struct Peak {
    at: f64,
    value: f64,
    /// the optimum stayed on the bracket's end
    on_low: bool,
    on_high: bool,
}

/// Golden-section search for a maximum of `function` between `low` and `high`
fn golden_max(function: impl Fn(f64) -> f64, low: f64, high: f64, tolerance: f64, what: &str) -> Result<Peak> {
    let ratio = (5.0_f64.sqrt() - 1.0) / 2.0;
    let evaluate = |at: f64| {
        let value = function(at);
        if value.is_finite() {
            Ok(value)
        } else {
            bail!("the {} is {} at {:e}", what, value, at)
        }
    };
    let (mut left, mut right) = (low, high);
    let mut inner_left = right - ratio * (right - left);
    let mut inner_right = left + ratio * (right - left);
    let (mut value_left, mut value_right) = (evaluate(inner_left)?, evaluate(inner_right)?);

    // shrink until the bracket is under the tolerance
    for _ in 0..GOLDEN_ITERATIONS {
        if right - left <= tolerance {
            let (on_low, on_high) = (left == low, right == high);
            let at = if on_low {
                low
            } else if on_high {
                high
            } else {
                0.5 * (left + right)
            };
            return Ok(Peak { at, value: evaluate(at)?, on_low, on_high });
        }
        if value_left >= value_right {
            right = inner_right;
            inner_right = inner_left;
            value_right = value_left;
            inner_left = right - ratio * (right - left);
            value_left = evaluate(inner_left)?;
        } else {
            left = inner_left;
            inner_left = inner_right;
            value_left = value_right;
            inner_right = left + ratio * (right - left);
            value_right = evaluate(inner_right)?;
        }
    }
    bail!("the search for the {} did not converge in {} iterations", what, GOLDEN_ITERATIONS)
}
