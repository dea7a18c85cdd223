//! Early and late sigma from a point's own samples

use super::{moments, quantiles, Draw};
use anyhow::{bail, Context, Result};

/// The empirical 0.135 % point of fewer samples would lie on the lowest sample or beyond it
pub const LEAST_SAMPLES: usize = 1000;

/// Bootstrap resamples of the standard errors, with a fixed seed
pub const RESAMPLES: usize = 400;
const RESAMPLE_SEED: u64 = 0x9e37_79b9_7f4a_7c15;

/// Early and late sigma of a point taken from its own samples
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Empirical {
    pub count: usize,
    pub nominal: f64,
    pub early_point: f64,
    pub late_point: f64,
    pub early: f64,
    pub late: f64,
    pub plain: f64,
    pub skew: f64,
    pub kurtosis: f64,
    /// bootstrap standard errors of early and late
    pub early_error: f64,
    pub late_error: f64,
}

fn tail_points(values: &[f64]) -> Result<(f64, f64)> {
    let found = quantiles(values)?;
    let at = |sigmas: i32| found.iter().find(|quantile| quantile.sigmas == sigmas).map(|quantile| quantile.value).with_context(|| format!("no quantile at {} sigma", sigmas));
    Ok((at(-3)?, at(3)?))
}

/// (nominal - 0.135 % point) / 3 and (99.865 % point - nominal) / 3 of the samples, type 7
pub fn empirical(values: &[f64], nominal: f64) -> Result<Empirical> {
    if values.len() < LEAST_SAMPLES {
        bail!("{} samples, fewer than the {} whose 0.135 % point lies inside them", values.len(), LEAST_SAMPLES);
    }
    if !nominal.is_finite() {
        bail!("nominal is {}", nominal);
    }
    let (early_point, late_point) = tail_points(values)?;
    if !(early_point < nominal && late_point > nominal) {
        bail!("nominal {:.4} ps lies outside the 0.135 % and 99.865 % points {:.4} ps and {:.4} ps", nominal * 1e12, early_point * 1e12, late_point * 1e12);
    }
    let figures = moments(values)?;

    // bootstrap the two sigmas
    let mut draw = Draw(RESAMPLE_SEED);
    let mut early_draws = Vec::with_capacity(RESAMPLES);
    let mut late_draws = Vec::with_capacity(RESAMPLES);
    let mut resample = vec![0.0; values.len()];
    for _ in 0..RESAMPLES {
        for slot in resample.iter_mut() {
            *slot = values[draw.below(values.len())];
        }
        let (early, late) = tail_points(&resample)?;
        early_draws.push((nominal - early) / 3.0);
        late_draws.push((late - nominal) / 3.0);
    }
    let spread = |draws: &[f64]| {
        let mean = draws.iter().sum::<f64>() / draws.len() as f64;
        (draws.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (draws.len() - 1) as f64).sqrt()
    };
    Ok(Empirical {
        count: values.len(),
        nominal,
        early_point,
        late_point,
        early: (nominal - early_point) / 3.0,
        late: (late_point - nominal) / 3.0,
        plain: figures.sigma,
        skew: figures.skew,
        kurtosis: figures.kurtosis,
        early_error: spread(&early_draws),
        late_error: spread(&late_draws),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use statrs::distribution::{ContinuousCDF, Normal};

    /// Evenly spread normal scores, so that the quantiles are known
    fn normal_scores(count: usize, centre: f64, sigma: f64) -> Vec<f64> {
        let normal = Normal::standard();
        (1..=count).map(|k| centre + sigma * normal.inverse_cdf((k as f64 - 0.5) / count as f64)).collect()
    }

    #[test]
    fn empirical_sigmas_by_hand() {
        // 1,000 evenly spread normal scores: the type 7 point at 0.135 % lies 1.35 of the way from the second
        // lowest value to the third, about 3 sigma out
        let values = normal_scores(1000, 45e-12, 2e-12);
        let found = empirical(&values, 45e-12).unwrap();
        let mut order = values.clone();
        order.sort_by(f64::total_cmp);
        let position = 999.0 * 0.0013498980316301035;
        let low = order[1] + (position - 1.0) * (order[2] - order[1]);
        assert!((found.early - (45e-12 - low) / 3.0).abs() < 1e-18);
        assert!((found.early - 2e-12).abs() < 0.06e-12, "{:e}", found.early);
        assert!((found.late - found.early).abs() < 1e-18);
        assert!(found.early_error > 0.0 && found.early_error < 0.3e-12);
    }

    #[test]
    fn early_and_late_follow_their_own_side() {
        // stretch the low side twice: early doubles, late stays
        let values: Vec<f64> = normal_scores(2000, 0.0, 1e-12).into_iter().map(|value| if value < 0.0 { 2.0 * value } else { value }).collect();
        let found = empirical(&values, 0.0).unwrap();
        assert!((found.early / found.late - 2.0).abs() < 1e-9, "{} {}", found.early, found.late);
        let mirrored: Vec<f64> = values.iter().map(|value| -value).collect();
        let flipped = empirical(&mirrored, 0.0).unwrap();
        assert!((flipped.late / flipped.early - 2.0).abs() < 1e-9);
    }

    #[test]
    fn too_few_samples_or_nominal_outside_fail() {
        assert!(empirical(&normal_scores(999, 0.0, 1e-12), 0.0).is_err());
        assert!(empirical(&normal_scores(1000, 0.0, 1e-12), 5e-12).is_err());
        assert!(empirical(&normal_scores(1000, 0.0, 1e-12), f64::NAN).is_err());
        let mut values = normal_scores(1000, 0.0, 1e-12);
        values[3] = f64::NAN;
        assert!(empirical(&values, 0.0).is_err());
    }

}
