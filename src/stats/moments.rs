//! Moments and quantiles

use super::{mean, sigma, sorted, type7};
use anyhow::{bail, Result};
use statrs::distribution::{ContinuousCDF, Normal};

/// Moment figures of one sample set
#[derive(Clone, Debug, PartialEq)]
pub struct Moments {
    pub count: usize,
    pub mean: f64,
    pub winsorized_mean: f64,
    /// sample standard deviation with n - 1
    pub sigma: f64,
    /// g1 = m3 / m2^1.5
    pub skew: f64,
    /// Pearson b2 = m4 / m2^2, 3 for a normal
    pub kurtosis: f64,
    pub excess: f64,
    pub jarque_bera: f64,
    /// standard errors of g1 and b2 for normal data of this count
    pub skew_error: f64,
    pub kurtosis_error: f64,
}

pub fn moments(samples: &[f64]) -> Result<Moments> {
    let spread = sigma(samples)?;
    let count = samples.len();
    let n = count as f64;

    // central moments
    let center = mean(samples);
    let central = |power: i32| samples.iter().map(|value| (value - center).powi(power)).sum::<f64>() / n;
    let (second, third, fourth) = (central(2), central(3), central(4));
    let skew = third / second.powf(1.5);
    let kurtosis = fourth / second.powi(2);

    // These are the exact normal-theory errors of g1 and b2, not those of the adjusted G1 and G2.
    let skew_error = (6.0 * (n - 2.0) / ((n + 1.0) * (n + 3.0))).sqrt();
    let kurtosis_error = (24.0 * n * (n - 2.0) * (n - 3.0) / ((n + 1.0).powi(2) * (n + 3.0) * (n + 5.0))).sqrt();

    Ok(Moments {
        count,
        mean: center,
        winsorized_mean: winsorized_mean(samples)?,
        sigma: spread,
        skew,
        kurtosis,
        excess: kurtosis - 3.0,
        jarque_bera: jarque_bera(count, skew, kurtosis)?,
        skew_error,
        kurtosis_error,
    })
}

/// Jarque-Bera statistic from the skew and the Pearson kurtosis
pub fn jarque_bera(count: usize, skew: f64, kurtosis: f64) -> Result<f64> {
    if count == 0 || !skew.is_finite() || !kurtosis.is_finite() {
        bail!("no Jarque-Bera figure from {} samples of skew {} and kurtosis {}", count, skew, kurtosis);
    }
    Ok(count as f64 / 6.0 * (skew.powi(2) + (kurtosis - 3.0).powi(2) / 4.0))
}

/// Mean with the lowest and the highest sample replaced by their neighbours
pub fn winsorized_mean(samples: &[f64]) -> Result<f64> {
    sigma(samples)?;
    let mut order = sorted(samples);
    let last = order.len() - 1;
    order[0] = order[1];
    order[last] = order[last - 1];
    Ok(mean(&order))
}

/// Sample quantile at the normal probability of a whole sigma
#[derive(Clone, Debug, PartialEq)]
pub struct Quantile {
    pub sigmas: i32,
    pub probability: f64,
    pub value: f64,
    /// the tail probability is under 1/n, so the value lies past the samples' reach
    pub beyond: bool,
}

/// Type 7 quantiles at -3 to +3 sigma
pub fn quantiles(samples: &[f64]) -> Result<Vec<Quantile>> {
    sigma(samples)?;
    let order = sorted(samples);
    let reach = 1.0 / samples.len() as f64;
    let normal = Normal::standard();
    Ok((-3..=3)
        .map(|sigmas| {
            let probability = normal.cdf(sigmas as f64);
            let tail = if sigmas < 0 { probability } else { 1.0 - probability };
            Quantile { sigmas, probability, value: type7(&order, probability), beyond: sigmas != 0 && tail < reach }
        })
        .collect())
}
