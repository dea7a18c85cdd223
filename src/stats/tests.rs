//! Statistics tests

use super::tails::{density_mode, fit_shape, tail_distance};
use super::*;
use statrs::distribution::{ContinuousCDF, Gamma, Normal};

const PS: f64 = 1e-12;

/// Splitmix64, so every draw is fixed by its seed
struct Draw(u64);

impl Draw {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut mixed = self.0;
        mixed = (mixed ^ (mixed >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        mixed = (mixed ^ (mixed >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        mixed ^ (mixed >> 31)
    }

    /// Uniform strictly inside 0 to 1
    fn uniform(&mut self) -> f64 {
        ((self.next() >> 11) as f64 + 0.5) / (1u64 << 53) as f64
    }

    fn normal(&mut self) -> f64 {
        Normal::standard().inverse_cdf(self.uniform())
    }

    fn sign(&mut self) -> f64 {
        if self.next() >> 63 == 0 {
            1.0
        } else {
            -1.0
        }
    }
}

/// The 100 normal scores, in picoseconds
fn normal_scores(count: usize) -> Vec<f64> {
    let normal = Normal::standard();
    (1..=count).map(|i| normal.inverse_cdf((i as f64 - 0.5) / count as f64) * PS).collect()
}

/// Distances from the mode of a half generalized Gaussian of unit scale, at evenly spaced probabilities
fn half_shape_scores(shape: f64, count: usize) -> Vec<f64> {
    let gamma = Gamma::new(1.0 / shape, 1.0).unwrap();
    (1..=count).map(|i| gamma.inverse_cdf((i as f64 - 0.5) / count as f64).powf(1.0 / shape)).collect()
}

fn close(value: f64, expected: f64, tolerance: f64) -> bool {
    (value - expected).abs() <= tolerance
}

#[test]
fn jarque_bera_worked_example() {
    println!("Jarque-Bera of the spreadsheet example");
    let value = jarque_bera(100, 0.130741339, 3.0 - 0.123452811).unwrap();
    println!("  JB {:.9}", value);
    assert!(close(value, 0.348390781, 1e-9), "JB {}", value);
}

#[test]
fn zero_fail_bound_and_count() {
    println!("zero-fail share with none and with one sample beyond");
    let (nominal, late_sigma) = (10.0 * PS, 1.0 * PS);
    let limit = nominal + 3.0 * late_sigma;
    let mut samples: Vec<f64> = normal_scores(98).iter().map(|value| nominal + 0.5 * value).collect();
    samples.push(limit * (1.0 - 1e-9));

    // just below only, then just above first and last
    samples.push(limit * (1.0 - 2e-9));
    let none = zero_fail(&samples, nominal, late_sigma).unwrap();
    println!("  none beyond: {:?}", none);
    assert_eq!(none, ZeroFail { beyond: 0, share: 3.0 / 100.0, bound: true });
    samples.pop();
    samples.push(limit * (1.0 + 1e-9));
    let last = zero_fail(&samples, nominal, late_sigma).unwrap();
    samples.rotate_right(1);
    let first = zero_fail(&samples, nominal, late_sigma).unwrap();
    println!("  one beyond: {:?}", last);
    assert_eq!(last, ZeroFail { beyond: 1, share: 0.01, bound: false });
    assert_eq!(first, last);
}

#[test]
fn normal_scores_agree() {
    println!("plain, early and late sigma of the 100 normal scores");
    let samples = normal_scores(100);
    let shape = arc_shape(&[&samples]).unwrap();
    let fit = fit_point(&samples, 0.0, &shape).unwrap();
    let plain = moments(&samples).unwrap().sigma;
    println!(
        "  mode {:.4}, shapes {:.3} late and {:.3} early; sigma {:.4} plain, {:.4} early, {:.4} late (ps)",
        shape.mode,
        shape.late_shape,
        shape.early_shape,
        plain / PS,
        fit.early_sigma / PS,
        fit.late_sigma / PS
    );
    for (name, value) in [("early", fit.early_sigma), ("late", fit.late_sigma)] {
        assert!((value / plain - 1.0).abs() < 0.05, "{} sigma {:e} against plain {:e}", name, value, plain);
    }
    assert!((fit.late_sigma / fit.early_sigma - 1.0).abs() < 0.05);
}

/// How the samples of a set are moved
#[derive(Clone, Copy, Debug)]
enum Move {
    /// each sample by 0.2 % up or down at random
    Paired,
    /// every sample 0.2 % up
    AllUp,
}

/// Share of sets at which a point's early or late sigma moves by over 10 %, and the spread of late sigma
fn moved_share(points: &[f64], change: Move) -> (f64, f64) {
    const SETS: u64 = 200;
    const COUNT: usize = 100;
    let mut moved = 0;
    let mut late = Vec::new();
    for set in 0..SETS {
        // shared draws, each point on its own scale
        let mut draw = Draw(0x7a11_de1a_0000_0000 + set);
        let z: Vec<f64> = (0..COUNT).map(|_| draw.normal()).collect();
        let base: Vec<Vec<f64>> = points.iter().map(|scale| z.iter().map(|z| scale / (1.0 - 0.08 * z)).collect()).collect();
        let mut signs = Draw(0x5e7_0000_0000 + set);
        let shifted: Vec<Vec<f64>> = base
            .iter()
            .map(|point| {
                point
                    .iter()
                    .map(|value| match change {
                        Move::Paired => value * (1.0 + 0.002 * signs.sign()),
                        Move::AllUp => value * 1.002,
                    })
                    .collect()
            })
            .collect();

        // fit both and compare point by point
        let fits = |sets: &[Vec<f64>]| {
            let slices: Vec<&[f64]> = sets.iter().map(|point| point.as_slice()).collect();
            let shape = arc_shape(&slices).unwrap();
            sets.iter().zip(points).map(|(point, nominal)| fit_point(point, *nominal, &shape).unwrap()).collect::<Vec<_>>()
        };
        let (before, after) = (fits(&base), fits(&shifted));
        let jumped = before.iter().zip(&after).any(|(before, after)| {
            (after.late_sigma / before.late_sigma - 1.0).abs() > 0.10 || (after.early_sigma / before.early_sigma - 1.0).abs() > 0.10
        });
        if jumped {
            moved += 1;
        }
        late.push(before[0].late_sigma / points[0]);
    }
    let average = late.iter().sum::<f64>() / late.len() as f64;
    let spread = (late.iter().map(|value| (value - average).powi(2)).sum::<f64>() / (late.len() - 1) as f64).sqrt();
    (moved as f64 / SETS as f64, spread / average)
}

#[test]
fn stability_under_small_moves() {
    println!("200 fixed-seed sets of d0 / (1 - 0.08 z), moved by 0.2 %");
    let arc = [18.0 * PS, 31.0 * PS, 47.0 * PS, 76.0 * PS, 120.0 * PS];
    let single = [47.0 * PS];
    let (all_up, _) = moved_share(&arc, Move::AllUp);
    println!("  five-point arc, every sample up: {:.1} % of sets move over 10 %", 100.0 * all_up);
    let (lone, lone_spread) = moved_share(&single, Move::Paired);
    println!("  single-point arc, random signs: {:.1} % of sets move over 10 %, late sigma spreads {:.1} %", 100.0 * lone, 100.0 * lone_spread);
    let (paired, spread) = moved_share(&arc, Move::Paired);
    println!("  five-point arc, random signs: {:.1} % of sets move over 10 %, late sigma spreads {:.1} %", 100.0 * paired, 100.0 * spread);
    assert!(paired <= 0.03, "{:.1} % of sets moved by over 10 %", 100.0 * paired);
    assert!(all_up <= 0.03, "{:.1} % of sets moved by over 10 %", 100.0 * all_up);
}

#[test]
fn limits_of_shape_and_side() {
    println!("shape just inside and just past each limit");
    for (shape, flagged) in [(0.475, true), (0.525, false), (9.5, false), (10.5, true)] {
        let fit = fit_shape(&half_shape_scores(shape, 4000), "late").unwrap();
        println!("  data of shape {} fit {:.4}, flagged {}", shape, fit.value, fit.at_limit);
        assert_eq!(fit.at_limit, flagged, "shape {}", shape);
        if flagged {
            assert!(fit.value == SHAPE_LIMITS[0] || fit.value == SHAPE_LIMITS[1]);
        } else {
            assert!((fit.value / shape - 1.0).abs() < 0.03, "shape {} fit {}", shape, fit.value);
        }
    }

    println!("flags through the arc: uniform samples are short-tailed on both sides");
    let uniform: Vec<f64> = (0..200).map(|i| (i as f64 + 0.5) / 200.0 * PS).collect();
    let shape = arc_shape(&[&uniform]).unwrap();
    println!("  shapes {} and {}, flagged {} and {}", shape.late_shape, shape.early_shape, shape.late_at_limit, shape.early_at_limit);
    assert!(shape.late_at_limit && shape.early_at_limit);
    assert_eq!((shape.late_shape, shape.early_shape), (SHAPE_LIMITS[1], SHAPE_LIMITS[1]));

    println!("a side of 9 samples fails and one of 10 passes");
    let distances = half_shape_scores(2.0, 10);
    assert!(fit_shape(&distances[..9], "late").is_err());
    assert!(fit_shape(&distances, "late").is_ok());
    let samples: Vec<f64> = (0..30).map(f64::from).collect();
    let sigma = moments(&samples).unwrap().sigma;
    let shape_at = |mode: f64| ArcShape {
        mode: (mode - 14.5) / sigma,
        late_shape: 2.0,
        early_shape: 2.0,
        late_at_limit: false,
        early_at_limit: false,
        pooled: 30,
        bandwidth: 1.0,
    };
    for (mode, late, early) in [(20.5, 9, 21), (19.5, 10, 20), (8.5, 21, 9), (9.5, 20, 10)] {
        let fit = fit_point(&samples, 14.5, &shape_at(mode));
        println!("  mode {}: {} late and {} early, {}", mode, late, early, if fit.is_ok() { "passes" } else { "fails" });
        match fit {
            Ok(fit) => {
                assert_eq!((fit.late_count, fit.early_count), (late, early));
                assert!(late >= LEAST_SIDE && early >= LEAST_SIDE);
            }
            Err(error) => {
                println!("    {:#}", error);
                assert!(late < LEAST_SIDE || early < LEAST_SIDE);
            }
        }
    }
}

#[test]
fn greatest_and_least_in_both_orders() {
    println!("kernel density mode with a taller and a shorter bump, each way round");
    let bump = |center: f64, count: usize| (0..count).map(move |i| center - 0.5 + (i as f64 + 0.5) / count as f64);
    for (tall, short) in [(0.0, 5.0), (5.0, 0.0)] {
        let tall_first: Vec<f64> = bump(tall, 30).chain(bump(short, 20)).collect();
        let tall_last: Vec<f64> = bump(short, 20).chain(bump(tall, 30)).collect();
        for pooled in [tall_first, tall_last] {
            let (mode, _) = density_mode(&pooled).unwrap();
            println!("  tall bump at {}, first sample {:.3}: mode {:.4}", tall, pooled[0], mode);
            assert!((mode - tall).abs() < 0.3, "mode {} away from the tall bump at {}", mode, tall);
        }
    }

    println!("winsorized mean with the extreme first and last");
    for samples in [[10.0, 1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0, 10.0], [4.0, 3.0, 2.0, 1.0, -10.0], [-10.0, 4.0, 3.0, 2.0, 1.0]] {
        let value = winsorized_mean(&samples).unwrap();
        println!("  {:?}: {}", samples, value);
        let expected = if samples.contains(&10.0) { 3.0 } else { 2.0 };
        assert!(close(value, expected, 1e-12));
    }

    println!("quantiles and moments independent of order");
    let forward = normal_scores(100);
    let mut backward = forward.clone();
    backward.reverse();
    assert_eq!(quantiles(&forward).unwrap(), quantiles(&backward).unwrap());
    let (ahead, behind) = (moments(&forward).unwrap(), moments(&backward).unwrap());
    assert!(close(ahead.skew, behind.skew, 1e-12) && close(ahead.winsorized_mean, behind.winsorized_mean, 1e-24));
}

#[test]
fn garbled_input_fails() {
    println!("NaN, infinity, too few samples and zero spread");
    let good = normal_scores(100);
    let mut garbled = Vec::new();
    for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
        let mut samples = good.clone();
        samples[37] = bad;
        garbled.push((format!("a sample of {}", bad), samples));
    }
    garbled.push(("three samples".to_string(), good[..3].to_vec()));
    garbled.push(("no samples".to_string(), Vec::new()));
    garbled.push(("equal samples".to_string(), vec![41.3 * PS; 100]));

    let shape = arc_shape(&[&good]).unwrap();
    for (name, samples) in &garbled {
        println!("  {}", name);
        assert!(moments(samples).is_err(), "moments of {}", name);
        assert!(winsorized_mean(samples).is_err(), "winsorized mean of {}", name);
        assert!(quantiles(samples).is_err(), "quantiles of {}", name);
        assert!(arc_shape(&[&good, samples]).is_err(), "arc shape with {}", name);
        assert!(fit_point(samples, 0.0, &shape).is_err(), "point fit of {}", name);
        assert!(zero_fail(samples, 0.0, PS).is_err(), "zero-fail of {}", name);
    }

    println!("  a bad nominal, sigma, shape or statistic");
    assert!(arc_shape(&[]).is_err());
    assert!(fit_point(&good, f64::NAN, &shape).is_err());
    assert!(fit_point(&good, 10.0 * PS, &shape).is_err());
    assert!(fit_point(&good, 0.0, &ArcShape { late_shape: 0.4, ..shape.clone() }).is_err());
    assert!(fit_point(&good, 0.0, &ArcShape { mode: f64::NAN, ..shape.clone() }).is_err());
    assert!(zero_fail(&good, 0.0, 0.0).is_err());
    assert!(zero_fail(&good, 0.0, f64::NAN).is_err());
    assert!(zero_fail(&good, f64::INFINITY, PS).is_err());
    assert!(jarque_bera(0, 0.1, 3.0).is_err());
    assert!(jarque_bera(100, f64::NAN, 3.0).is_err());
    assert!(jarque_bera(100, 0.1, f64::INFINITY).is_err());
}

#[test]
fn small_sets_by_hand() {
    println!("moments of 1, 2, 3, 4 and 10");
    let samples = [1.0, 2.0, 3.0, 10.0, 4.0];
    let figures = moments(&samples).unwrap();
    println!("  {:?}", figures);
    assert_eq!(figures.count, 5);
    assert!(close(figures.mean, 4.0, 1e-12));
    assert!(close(figures.winsorized_mean, 3.0, 1e-12));
    assert!(close(figures.sigma, 12.5_f64.sqrt(), 1e-12));
    assert!(close(figures.skew, 36.0 / 10.0_f64.powf(1.5), 1e-12));
    assert!(close(figures.kurtosis, 2.788, 1e-12));
    assert!(close(figures.excess, -0.212, 1e-12));
    assert!(close(figures.jarque_bera, 1.0893633333333, 1e-10));
    assert!(close(figures.skew_error, 0.375_f64.sqrt(), 1e-12));
    assert!(close(figures.kurtosis_error, 0.5, 1e-12));

    println!("type 7 quantiles of the same set");
    let found = quantiles(&samples).unwrap();
    for quantile in &found {
        println!("  {:+} sigma at {:.6}: {:.6}{}", quantile.sigmas, quantile.probability, quantile.value, if quantile.beyond { ", beyond" } else { "" });
    }
    assert_eq!(found.iter().map(|quantile| quantile.sigmas).collect::<Vec<_>>(), (-3..=3).collect::<Vec<_>>());
    assert!(close(found[4].value, 6.19227390564503, 1e-9));
    assert!(close(found[2].value, 1.6346210157258283, 1e-9));
    assert!(close(found[3].value, 3.0, 1e-12));
    assert!(close(found[0].probability, 0.0013498980316301, 1e-12));
    assert_eq!(found.iter().map(|quantile| quantile.beyond).collect::<Vec<_>>(), [true, true, true, false, true, true, true]);
    let hundred = quantiles(&normal_scores(100)).unwrap();
    assert_eq!(hundred.iter().map(|quantile| quantile.beyond).collect::<Vec<_>>(), [true, false, false, false, false, false, true]);

    println!("kernel density mode of 1, 2, 2.5, 3 and 4");
    let (mode, bandwidth) = density_mode(&[4.0, 1.0, 2.5, 3.0, 2.0]).unwrap();
    println!("  mode {:.9}, bandwidth {:.9}", mode, bandwidth);
    assert!(close(mode, 2.5, 1e-6));
    assert!(close(bandwidth, 0.8589479962471642, 1e-9));

    println!("scales with the shape fixed, 1 late and 2 early, then mirrored");
    let set: Vec<f64> = (-10..=-1).chain(std::iter::once(0)).chain((1..=10).map(|k| 2 * k)).map(f64::from).collect();
    let fixed = ArcShape { mode: 0.0, late_shape: 1.0, early_shape: 2.0, late_at_limit: false, early_at_limit: false, pooled: 21, bandwidth: 1.0 };
    let fit = fit_point(&set, 0.0, &fixed).unwrap();
    println!("  scales {:.6} late and {:.6} early, late point {:.6}", fit.late_scale, fit.early_scale, fit.late_point);
    assert_eq!((fit.late_count, fit.early_count), (11, 11));
    assert!(close(fit.late_scale, 10.0, 1e-9));
    assert!(close(fit.early_scale, 70.0_f64.sqrt(), 1e-9));
    assert!(close(fit.late_share, 11.0 / 21.0, 1e-15));
    assert!(close(fit.late_point, 59.610235216067466, 1e-6));
    assert!(close(fit.late_sigma, 59.610235216067466 / 3.0, 1e-6));
    let mirror: Vec<f64> = set.iter().map(|value| -value).collect();
    let swapped = ArcShape { late_shape: 2.0, early_shape: 1.0, ..fixed.clone() };
    let fit = fit_point(&mirror, 0.0, &swapped).unwrap();
    assert!(close(fit.early_scale, 10.0, 1e-9));
    assert!(close(fit.late_scale, 70.0_f64.sqrt(), 1e-9));
    assert!(close(fit.early_point, -59.610235216067466, 1e-6));
    assert!(close(fit.early_sigma, 59.610235216067466 / 3.0, 1e-6));
    let offset = fit_point(&set, 0.0, &ArcShape { mode: 0.1, ..fixed }).unwrap();
    assert!(close(offset.mode, 0.1 * 9.436504599035548, 1e-9));
    assert!(close(offset.normal_late_point, 55.0 / 21.0 + 3.0 * 9.436504599035548, 1e-9));

    println!("3-sigma distances of known cases");
    let normal = tail_distance(2.0_f64.sqrt(), 2.0, 0.5).unwrap();
    let exponential = tail_distance(1.7, 1.0, 0.5).unwrap();
    println!("  shape 2: {:.6}, shape 1: {:.6}", normal, exponential);
    assert!(close(normal, 3.0, 1e-3));
    assert!(close(exponential, 1.7 * (0.5_f64 / 0.00135).ln(), 1e-6));
}

#[test]
fn pooled_shapes_recover_each_side() {
    println!("five points of a split generalized Gaussian, late shape 1.3 and early 2.0, then the sides exchanged");
    let (late, early) = (1.3, 2.0);
    let side = |shape: f64, count: usize| half_shape_scores(shape, count);
    let point = |scale: f64, flip: bool| -> Vec<f64> {
        let (upper, lower) = if flip { (early, late) } else { (late, early) };
        let mut values: Vec<f64> = side(upper, 100).iter().map(|value| scale * value).collect();
        values.extend(side(lower, 100).iter().map(|value| -scale * value));
        values.iter().map(|value| 100.0 * PS + value * PS).collect()
    };
    for flip in [false, true] {
        let points: Vec<Vec<f64>> = [1.0, 2.0, 3.5, 5.0, 8.0].iter().map(|scale| point(*scale, flip)).collect();
        let slices: Vec<&[f64]> = points.iter().map(Vec::as_slice).collect();
        let shape = arc_shape(&slices).unwrap();
        println!("  exchanged {}: late {:.3}, early {:.3}, mode offset {:.3}", flip, shape.late_shape, shape.early_shape, shape.mode);
        let (want_late, want_early) = if flip { (early, late) } else { (late, early) };
        assert!((shape.late_shape / want_late - 1.0).abs() < 0.2, "late {} against {}", shape.late_shape, want_late);
        assert!((shape.early_shape / want_early - 1.0).abs() < 0.2, "early {} against {}", shape.early_shape, want_early);
    }
}

#[test]
fn median_of_any_order() {
    println!("odd and even counts, ascending and descending");
    assert_eq!(median(&[1.0, 3.0, 2.0]).unwrap(), 2.0);
    assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
    assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
    assert_eq!(median(&[1.0, 2.0, 3.0, 4.0]).unwrap(), 2.5);
    assert_eq!(median(&[5.0]).unwrap(), 5.0);
    assert!(median(&[]).is_err());
    assert!(median(&[1.0, f64::NAN]).is_err());
}

#[test]
fn departure_in_either_direction() {
    println!("a normal set against its own shape, a set with a far second mode, and a normal set under a skewed shape");
    let normal: Vec<f64> = {
        let mut draw = Draw(0x0de9_a47e);
        (0..100).map(|_| 45.0 * PS + 1.9 * PS * draw.normal()).collect()
    };
    let own = arc_shape(&[&normal]).unwrap();
    let fit = fit_point(&normal, 45.0 * PS, &own).unwrap();
    let kept = departure(&normal, &fit, &own).unwrap();
    println!("  normal: {}", kept.describe());
    assert!(!kept.departs());

    // three samples of a mode 20 ps early, as a slow reset edge gives
    let mut bimodal = normal.clone();
    for slot in bimodal.iter_mut().take(3) {
        *slot -= 20.0 * PS;
    }
    let fit = fit_point(&bimodal, 45.0 * PS, &own).unwrap();
    let far = departure(&bimodal, &fit, &own).unwrap();
    println!("  second mode: {}", far.describe());
    assert!(far.departs());
    assert!(far.kurtosis > far.kurtosis_range[1]);

    // A near-normal set under a shape with a long late and a short early side stays inside: 100 samples of that
    // model reach its skew, so the Jarque-Bera branch, not this test, gives such a point the normal fit.
    let skewed = ArcShape { mode: 0.24, late_shape: 0.9, early_shape: 4.0, late_at_limit: false, early_at_limit: false, pooled: 0, bandwidth: 0.0 };
    let fit = fit_point(&normal, 45.0 * PS, &skewed).unwrap();
    let inside = departure(&normal, &fit, &skewed).unwrap();
    println!("  skewed shape: {}", inside.describe());
    assert!(!inside.departs());

    // an evenly spread set under long tails on both sides departs on the light side
    let even: Vec<f64> = (0..100).map(|i| 40.0 * PS + 10.0 * PS * (i as f64 + 0.5) / 100.0).collect();
    let heavy = ArcShape { mode: 0.0, late_shape: 0.8, early_shape: 0.8, late_at_limit: false, early_at_limit: false, pooled: 0, bandwidth: 0.0 };
    let fit = fit_point(&even, 45.0 * PS, &heavy).unwrap();
    let lighter = departure(&even, &fit, &heavy).unwrap();
    println!("  even set under long tails: {}", lighter.describe());
    assert!(lighter.departs());
    assert!(lighter.kurtosis < lighter.kurtosis_range[0]);
}

#[test]
fn departure_just_inside_and_past_its_range() {
    println!("skew and kurtosis on each side of each end");
    let base = Departure { skew: 0.0, kurtosis: 3.0, skew_range: [-0.6, 0.6], kurtosis_range: [2.2, 4.5] };
    for (skew, kurtosis, departs) in [(0.599, 3.0, false), (0.601, 3.0, true), (-0.599, 3.0, false), (-0.601, 3.0, true), (0.0, 4.499, false), (0.0, 4.501, true), (0.0, 2.201, false), (0.0, 2.199, true)] {
        let found = Departure { skew, kurtosis, ..base.clone() };
        assert_eq!(found.departs(), departs, "skew {} kurtosis {}", skew, kurtosis);
    }
    assert!(Departure { skew: f64::NAN, ..base.clone() }.departs());
}

#[test]
fn departure_refuses_garbled_input() {
    println!("too few samples, a NaN and a one-sided fit");
    let good = normal_scores(100);
    let shape = arc_shape(&[&good]).unwrap();
    let fit = fit_point(&good, 0.0, &shape).unwrap();
    assert!(departure(&good[..3], &fit, &shape).is_err());
    let mut garbled = good.clone();
    garbled[10] = f64::NAN;
    assert!(departure(&garbled, &fit, &shape).is_err());
    assert!(departure(&good, &TailFit { late_share: 0.0, ..fit.clone() }, &shape).is_err());
    assert!(departure(&good, &TailFit { early_scale: 0.0, ..fit }, &shape).is_err());
}

#[test]
fn pooled_normal_points_spread_their_fitted_tails() {
    println!("40 sets of 40 points sharing 100 normal draws: the fit's early and late sigma against the plain sigma");
    let mut worst = Vec::new();
    for set in 0..40u64 {
        let mut draw = Draw(0x51de_0000 + set);
        let z: Vec<f64> = (0..100).map(|_| draw.normal()).collect();
        let centre = |k: usize| (200.0 + 5.0 * k as f64) * PS;
        let points: Vec<Vec<f64>> = (0..40).map(|k| z.iter().map(|z| centre(k) + (7.0 + 0.3 * k as f64) * PS * z).collect()).collect();
        let slices: Vec<&[f64]> = points.iter().map(Vec::as_slice).collect();
        let shape = arc_shape(&slices).unwrap();
        let mut largest: f64 = 0.0;
        for (k, point) in points.iter().enumerate() {
            let fit = fit_point(point, centre(k), &shape).unwrap();
            let plain = moments(point).unwrap().sigma;
            largest = largest.max((fit.late_sigma / plain - 1.0).abs()).max((fit.early_sigma / plain - 1.0).abs());
        }
        worst.push(largest);
    }
    worst.sort_by(f64::total_cmp);
    let (median, ninetieth, last) = (worst[20], worst[36], worst[39]);
    println!("  largest departure of a set: median {:.1} %, 90th percentile {:.1} %, worst {:.1} %", 100.0 * median, 100.0 * ninetieth, 100.0 * last);
    assert!(median > 0.10 && median < 0.30, "{}", median);
}
