//! Cubic Hermite interpolation

use super::grid::Axis;

/// Weights of four consecutive samples from `first`, for the value and for d/dx
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Weights {
    pub first: usize,
    pub value: [f64; 4],
    pub slope: [f64; 4],
}

/// Cubic Hermite weights with finite-difference slopes (central inside, one-sided at the ends), so the
/// interpolant is C1 and reproduces quadratics away from the ends. None when x is off the axis.
#[inline(always)]
pub fn weights(axis: &Axis, x: f64) -> Option<Weights> {
    if !axis.contains(x) || axis.count < 3 {
        return None;
    }
    let n = axis.count;
    let inverse = axis.inverse;
    let position = ((x - axis.start) * inverse).clamp(0.0, (n - 1) as f64);
    let i = (position as usize).min(n - 2);
    let t = position - i as f64;

    // basis and its derivative in t
    let (t2, t3) = (t * t, t * t * t);
    let h00 = 2.0 * t3 - 3.0 * t2 + 1.0;
    let h10 = t3 - 2.0 * t2 + t;
    let h01 = -2.0 * t3 + 3.0 * t2;
    let h11 = t3 - t2;
    let d00 = 6.0 * t2 - 6.0 * t;
    let d10 = 3.0 * t2 - 4.0 * t + 1.0;
    let d01 = -6.0 * t2 + 6.0 * t;
    let d11 = 3.0 * t2 - 2.0 * t;

    // central slopes on both sides inside the axis
    if i >= 1 && i + 2 < n {
        return Some(Weights {
            first: i - 1,
            value: [-0.5 * h10, h00 - 0.5 * h11, h01 + 0.5 * h10, 0.5 * h11],
            slope: [-0.5 * d10 * inverse, (d00 - 0.5 * d11) * inverse, (d01 + 0.5 * d10) * inverse, 0.5 * d11 * inverse],
        });
    }
    Some(end_weights(n, i, [h00, h10, h01, h11], [d00, d10, d01, d11], inverse))
}

/// The first or last interval, where one slope is one-sided and the window of four is shifted inward
#[cold]
fn end_weights(n: usize, i: usize, basis: [f64; 4], derivative: [f64; 4], inverse: f64) -> Weights {
    // coefficients on samples i-1, i, i+1, i+2
    let combine = |[b00, b10, b01, b11]: [f64; 4]| {
        let mut c = [0.0; 4];
        c[1] += b00;
        c[2] += b01;
        if i >= 1 {
            c[0] -= b10 / 2.0;
            c[2] += b10 / 2.0;
        } else {
            c[1] -= b10;
            c[2] += b10;
        }
        if i + 2 <= n - 1 {
            c[1] -= b11 / 2.0;
            c[3] += b11 / 2.0;
        } else {
            c[1] -= b11;
            c[2] += b11;
        }
        c
    };
    let value = combine(basis);
    let slope = combine(derivative).map(|weight| weight * inverse);

    // the dropped sample, f(i-1) at the first interval or f(i+2) at the last, has zero weight there
    Weights::inside(n, i, value, slope)
}

impl Weights {
    /// Weights on samples i-1 to i+2 of an axis of n samples, shifted into a window of four that lies inside
    /// the axis; a sample that falls outside must carry zero weight
    pub fn inside(n: usize, i: usize, value: [f64; 4], slope: [f64; 4]) -> Weights {
        let first = (i as isize - 1).clamp(0, n as isize - 4) as usize;
        let offset = first as isize - (i as isize - 1);
        let mut out = Weights { first, value: [0.0; 4], slope: [0.0; 4] };
        for k in 0..4 {
            let source = k as isize + offset;
            if (0..4).contains(&source) {
                out.value[k] = value[source as usize];
                out.slope[k] = slope[source as usize];
            }
        }
        out
    }
}

/// Hint that `length` values of `data` from `base` on will be read soon; nothing outside the table is asked for
#[inline(always)]
fn prefetch_row(data: &[f32], base: usize, length: usize) {
    #[cfg(target_arch = "x86_64")]
    if let Some(row) = data.get(base..base + length) {
        use std::arch::x86_64::{_mm_prefetch, _MM_HINT_T0};
        // SAFETY: both addresses lie inside the row, and a prefetch reads nothing that the program sees
        unsafe {
            _mm_prefetch::<_MM_HINT_T0>(row.as_ptr() as *const i8);
            _mm_prefetch::<_MM_HINT_T0>(row.as_ptr().add(length - 1) as *const i8);
        }
    }
    #[cfg(not(target_arch = "x86_64"))]
    let _ = (data, base, length);
}

/// Value and gradient of Q interleaved quantities on a 3-axis table stored as [z][y][x][q]
pub fn evaluate3<const Q: usize>(data: &[f32], axes: [&Axis; 3], x: [f64; 3]) -> Option<([f64; Q], [[f64; Q]; 3])> {
    // four lanes of quantity per instruction where the processor has them; the sums are taken in the same
    // order either way, and every product is fused into its sum by mul_add on both paths (in software where the
    // processor has no FMA), so both give the same bits
    #[cfg(target_arch = "x86_64")]
    {
        if wide() {
            // SAFETY: wide() has found AVX2 and FMA on this processor
            return unsafe { evaluate3_wide::<Q>(data, axes, x) };
        }
    }
    evaluate3_plain::<Q>(data, axes, x)
}

#[cfg(target_arch = "x86_64")]
fn wide() -> bool {
    use std::sync::OnceLock;
    static FOUND: OnceLock<bool> = OnceLock::new();
    *FOUND.get_or_init(|| std::is_x86_feature_detected!("avx2") && std::is_x86_feature_detected!("fma"))
}

#[cfg(target_arch = "x86_64")]
#[target_feature(enable = "avx2,fma")]
unsafe fn evaluate3_wide<const Q: usize>(data: &[f32], axes: [&Axis; 3], x: [f64; 3]) -> Option<([f64; Q], [[f64; Q]; 3])> {
    evaluate3_body::<Q>(data, axes, x)
}

#[inline]
fn evaluate3_plain<const Q: usize>(data: &[f32], axes: [&Axis; 3], x: [f64; 3]) -> Option<([f64; Q], [[f64; Q]; 3])> {
    evaluate3_body::<Q>(data, axes, x)
}

#[inline(always)]
fn evaluate3_body<const Q: usize>(
    data: &[f32],
    axes: [&Axis; 3],
    x: [f64; 3],
) -> Option<([f64; Q], [[f64; Q]; 3])> {
    let wx = weights(axes[0], x[0])?;
    let wy = weights(axes[1], x[1])?;
    let wz = weights(axes[2], x[2])?;
    let (nx, ny) = (axes[0].count, axes[1].count);

    // ask for every row that the sums below read before the first is needed, so that their cache misses overlap
    // instead of following one another
    for c in 0..4 {
        if wz.value[c] != 0.0 || wz.slope[c] != 0.0 {
            for b in 0..4 {
                let base = (((wz.first + c) * ny + wy.first + b) * nx + wx.first) * Q;
                prefetch_row(data, base, 4 * Q);
            }
        }
    }

    let mut value = [0.0; Q];
    let mut grad = [[0.0; Q]; 3];
    for c in 0..4 {
        // skip what a zero weight would add, since a product with zero adds exactly nothing; at a bias on a grid
        // node, as V_BS = 0 of every device with its source on a rail, one plane has no weight at all and two
        // only feed the slope along z
        let (depth, depth_slope) = (wz.value[c], wz.slope[c]);
        if depth == 0.0 && depth_slope == 0.0 {
            continue;
        }
        let full = depth != 0.0;
        let z = wz.first + c;
        let mut plane = [0.0; Q];
        let mut plane_dx = [0.0; Q];
        let mut plane_dy = [0.0; Q];
        for b in 0..4 {
            let (across, across_slope) = (wy.value[b], wy.slope[b]);
            if across == 0.0 && (across_slope == 0.0 || !full) {
                continue;
            }
            let y = wy.first + b;
            let base = ((z * ny + y) * nx + wx.first) * Q;
            let samples = &data[base..base + 4 * Q];
            let mut row = [0.0; Q];
            for q in 0..Q {
                let f = [samples[q] as f64, samples[Q + q] as f64, samples[2 * Q + q] as f64, samples[3 * Q + q] as f64];
                row[q] = wx.value[3].mul_add(f[3], wx.value[2].mul_add(f[2], wx.value[1].mul_add(f[1], wx.value[0] * f[0])));
            }
            if across != 0.0 {
                for q in 0..Q {
                    plane[q] = across.mul_add(row[q], plane[q]);
                }
            }
            if full {
                if across != 0.0 {
                    for q in 0..Q {
                        let f = [samples[q] as f64, samples[Q + q] as f64, samples[2 * Q + q] as f64, samples[3 * Q + q] as f64];
                        let row_dx = wx.slope[3].mul_add(f[3], wx.slope[2].mul_add(f[2], wx.slope[1].mul_add(f[1], wx.slope[0] * f[0])));
                        plane_dx[q] = across.mul_add(row_dx, plane_dx[q]);
                    }
                }
                if across_slope != 0.0 {
                    for q in 0..Q {
                        plane_dy[q] = across_slope.mul_add(row[q], plane_dy[q]);
                    }
                }
            }
        }
        if full {
            for q in 0..Q {
                value[q] = depth.mul_add(plane[q], value[q]);
                grad[0][q] = depth.mul_add(plane_dx[q], grad[0][q]);
                grad[1][q] = depth.mul_add(plane_dy[q], grad[1][q]);
            }
        }
        if depth_slope != 0.0 {
            for q in 0..Q {
                grad[2][q] = depth_slope.mul_add(plane[q], grad[2][q]);
            }
        }
    }
    Some((value, grad))
}

/// Value and slope on one axis where the slope at each sample is known exactly
#[inline]
pub fn hermite_exact(axis: &Axis, values: &[f64], slopes: &[f64], x: f64) -> Option<(f64, f64)> {
    if !axis.contains(x) {
        return None;
    }
    let n = axis.count;
    let position = ((x - axis.start) * axis.inverse).clamp(0.0, (n - 1) as f64);
    let i = (position as usize).min(n - 2);
    let t = position - i as f64;
    let h = axis.step;
    let (t2, t3) = (t * t, t * t * t);
    let value = (2.0 * t3 - 3.0 * t2 + 1.0) * values[i]
        + (t3 - 2.0 * t2 + t) * h * slopes[i]
        + (-2.0 * t3 + 3.0 * t2) * values[i + 1]
        + (t3 - t2) * h * slopes[i + 1];
    // the two value weights of the slope are exact negatives of each other
    let edge = (6.0 * t2 - 6.0 * t) * axis.inverse;
    let slope = edge * values[i] + (3.0 * t2 - 4.0 * t + 1.0) * slopes[i] + -edge * values[i + 1] + (3.0 * t2 - 2.0 * t) * slopes[i + 1];
    Some((value, slope))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn axes() -> [Axis; 3] {
        [Axis::new(-1.0, 0.5, 6), Axis::new(0.0, 0.25, 5), Axis::new(2.0, 1.0, 4)]
    }

    // a quadratic whose corners all differ, which central differences reproduce exactly
    fn field(x: f64, y: f64, z: f64) -> [f64; 2] {
        [
            1.0 + 2.0 * x - 3.0 * y + 0.5 * z + 0.7 * x * y - 0.2 * y * z + 0.3 * x * z + 0.4 * x * x,
            -2.0 + x + 5.0 * y * y - z,
        ]
    }

    fn table(axes: &[Axis; 3]) -> Vec<f32> {
        let mut data = Vec::new();
        for k in 0..axes[2].count {
            for j in 0..axes[1].count {
                for i in 0..axes[0].count {
                    let f = field(axes[0].value(i), axes[1].value(j), axes[2].value(k));
                    data.extend(f.iter().map(|&v| v as f32));
                }
            }
        }
        data
    }

    fn check(x: f64, y: f64, z: f64, interior: bool) {
        let axes = axes();
        let data = table(&axes);
        let (value, grad) = evaluate3::<2>(&data, [&axes[0], &axes[1], &axes[2]], [x, y, z]).unwrap();
        let want = field(x, y, z);
        let tolerance = if interior { 1e-5 } else { 0.05 };
        for q in 0..2 {
            assert!((value[q] - want[q]).abs() < tolerance, "q{} at ({},{},{}): {} vs {}", q, x, y, z, value[q], want[q]);
        }
        // gradient by central difference of the exact field
        let step = 1e-6;
        for (axis, delta) in [[step, 0.0, 0.0], [0.0, step, 0.0], [0.0, 0.0, step]].iter().enumerate() {
            let plus = field(x + delta[0], y + delta[1], z + delta[2]);
            let minus = field(x - delta[0], y - delta[1], z - delta[2]);
            let want = (plus[0] - minus[0]) / (2.0 * step);
            assert!((grad[axis][0] - want).abs() < if interior { 1e-4 } else { 0.3 }, "axis {}: {} vs {}", axis, grad[axis][0], want);
        }
    }

    // four quantities of a smooth field that no cubic reproduces, so every weight shows in the last bits
    fn lanes(x: f64, y: f64, z: f64) -> [f64; 4] {
        [
            (1.3 * x - 0.7 * y).sin() + 0.1 * z * z,
            (0.4 * x + y - 0.2 * z).exp() * 1e-6,
            -0.3e-15 * (x * y + z).cos(),
            1e-16 / (1.5 + x * x + y * z * 0.1),
        ]
    }

    fn lane_table<const Q: usize>(axes: &[Axis; 3]) -> Vec<f32> {
        let mut data = Vec::new();
        for k in 0..axes[2].count {
            for j in 0..axes[1].count {
                for i in 0..axes[0].count {
                    let f = lanes(axes[0].value(i), axes[1].value(j), axes[2].value(k));
                    data.extend(f[..Q].iter().map(|&v| v as f32));
                }
            }
        }
        data
    }

    /// Values of both paths that differ in any bit, and the largest difference in units of the last place
    #[cfg(target_arch = "x86_64")]
    fn differences<const Q: usize>(points: &[[f64; 3]]) -> (usize, u64) {
        let axes = axes();
        let data = lane_table::<Q>(&axes);
        let [x, y, z] = [&axes[0], &axes[1], &axes[2]];
        let (mut count, mut most) = (0, 0);
        for point in points {
            let plain = evaluate3_plain::<Q>(&data, [x, y, z], *point).unwrap();
            // SAFETY: the caller has found AVX2 and FMA
            let avx2 = unsafe { evaluate3_wide::<Q>(&data, [x, y, z], *point) }.unwrap();
            let pairs = (0..Q).map(|q| (plain.0[q], avx2.0[q])).chain((0..3).flat_map(|axis| (0..Q).map(move |q| (plain.1[axis][q], avx2.1[axis][q]))));
            for (a, b) in pairs {
                if a.to_bits() != b.to_bits() {
                    if count == 0 {
                        println!("  first difference at {:?}: plain {:e}, AVX2 {:e}", point, a, b);
                    }
                    count += 1;
                    most = most.max((a.to_bits() as i64).abs_diff(b.to_bits() as i64));
                }
            }
        }
        (count, most)
    }

    #[test]
    fn wide_and_plain_lookups_give_the_same_bits() {
        // Fail rather than skip without AVX2, since the machines that run this suite all have it.
        #[cfg(not(target_arch = "x86_64"))]
        panic!("the AVX2 lookup path exists only on x86_64");
        #[cfg(target_arch = "x86_64")]
        {
            let found = std::is_x86_feature_detected!("avx2") && std::is_x86_feature_detected!("fma");
            println!("AVX2 and FMA found: {}", found);
            assert!(found, "this processor lacks AVX2 or FMA, so the AVX2 path cannot be checked");
            assert!(wide(), "the dispatcher takes the AVX2 path here");

            // grid nodes, the first and last intervals and points between, in every axis
            let axes = axes();
            let [x, y, z] = [&axes[0], &axes[1], &axes[2]];
            let mut points = Vec::new();
            for i in 0..=40 {
                for j in 0..=16 {
                    for k in 0..=12 {
                        points.push([x.start + (x.end() - x.start) * i as f64 / 40.0, y.start + (y.end() - y.start) * j as f64 / 16.0, z.start + (z.end() - z.start) * k as f64 / 12.0]);
                    }
                }
            }
            points.push([x.end(), y.end(), z.end()]);
            points.push([x.start, y.start, z.start]);

            // compare one, two and four quantities, as the response tables and device tables hold
            let results = [(1, differences::<1>(&points)), (2, differences::<2>(&points)), (4, differences::<4>(&points))];
            for (quantities, (count, most)) in results {
                println!("{} quantities at {} points: {} values differ, by up to {} units of the last place", quantities, points.len(), count, most);
            }
            for (quantities, (count, _)) in results {
                assert_eq!(count, 0, "the AVX2 and plain lookups differ in {} values of {} quantities", count, quantities);
            }
        }
    }

    #[test]
    fn off_grid_in_every_axis() {
        println!("interior point off the grid in all three axes");
        check(0.13, 0.61, 3.3, true);
    }

    #[test]
    fn last_interval() {
        println!("last interval of every axis, quadratic terms use the one-sided end slope");
        check(1.37, 0.93, 4.6, false);
        println!("first interval of every axis");
        check(-0.87, 0.11, 2.4, false);
    }

    #[test]
    fn linear_field_exact_in_last_interval() {
        let axes = axes();
        let mut data = Vec::new();
        let linear = |x: f64, y: f64, z: f64| 0.5 + 1.5 * x - 2.0 * y + 0.25 * z;
        for k in 0..4 {
            for j in 0..5 {
                for i in 0..6 {
                    data.push(linear(axes[0].value(i), axes[1].value(j), axes[2].value(k)) as f32);
                }
            }
        }
        let (value, grad) = evaluate3::<1>(&data, [&axes[0], &axes[1], &axes[2]], [1.41, 0.97, 4.8]).unwrap();
        assert!((value[0] - linear(1.41, 0.97, 4.8)).abs() < 1e-5);
        assert!((grad[0][0] - 1.5).abs() < 1e-4 && (grad[1][0] + 2.0).abs() < 1e-4 && (grad[2][0] - 0.25).abs() < 1e-4);
    }

    #[test]
    fn off_axis_is_none() {
        let axes = axes();
        let data = table(&axes);
        assert!(evaluate3::<2>(&data, [&axes[0], &axes[1], &axes[2]], [1.51, 0.5, 3.0]).is_none());
        assert!(evaluate3::<2>(&data, [&axes[0], &axes[1], &axes[2]], [0.0, -0.01, 3.0]).is_none());
        assert!(evaluate3::<2>(&data, [&axes[0], &axes[1], &axes[2]], [0.0, 0.5, 5.2]).is_none());
    }

    /// Every weight of the three axes applied to all 64 samples, none skipped
    fn every_sample<const Q: usize>(data: &[f32], axes: &[Axis; 3], x: [f64; 3]) -> ([f64; Q], [[f64; Q]; 3]) {
        let w = [weights(&axes[0], x[0]).unwrap(), weights(&axes[1], x[1]).unwrap(), weights(&axes[2], x[2]).unwrap()];
        let (mut value, mut grad) = ([0.0; Q], [[0.0; Q]; 3]);
        for c in 0..4 {
            for b in 0..4 {
                for a in 0..4 {
                    let base = (((w[2].first + c) * axes[1].count + w[1].first + b) * axes[0].count + w[0].first + a) * Q;
                    for q in 0..Q {
                        let f = data[base + q] as f64;
                        value[q] += w[0].value[a] * w[1].value[b] * w[2].value[c] * f;
                        grad[0][q] += w[0].slope[a] * w[1].value[b] * w[2].value[c] * f;
                        grad[1][q] += w[0].value[a] * w[1].slope[b] * w[2].value[c] * f;
                        grad[2][q] += w[0].value[a] * w[1].value[b] * w[2].slope[c] * f;
                    }
                }
            }
        }
        (value, grad)
    }

    #[test]
    fn zero_weights_skip_nothing_that_counts() {
        let axes = axes();
        let data = lane_table::<4>(&axes);
        let [x, y, z] = [&axes[0], &axes[1], &axes[2]];
        // on a node of no axis, of one axis, and of all three, inside and at the ends
        let points = [[0.13, 0.61, 3.3], [0.5, 0.61, 3.3], [0.13, 0.75, 3.3], [0.13, 0.61, 3.0], [0.5, 0.75, 3.0], [x.start, y.end(), z.start], [x.end(), y.start, z.end()]];
        for point in points {
            let (value, grad) = evaluate3::<4>(&data, [x, y, z], point).unwrap();
            let (want, want_grad) = every_sample::<4>(&data, &axes, point);
            println!("at {:?}: second quantity {:e} against {:e} with every sample", point, value[1], want[1]);
            for q in 0..4 {
                let scale = (0..4).map(|k| want[k].abs()).fold(0.0, f64::max).max(1e-30);
                assert!((value[q] - want[q]).abs() <= 1e-12 * want[q].abs().max(1e-3 * scale), "value {} at {:?}: {:e} against {:e}", q, point, value[q], want[q]);
                for axis in 0..3 {
                    let (found, wanted) = (grad[axis][q], want_grad[axis][q]);
                    let size = (0..3).map(|k| want_grad[k][q].abs()).fold(want[q].abs(), f64::max).max(1e-30);
                    assert!((found - wanted).abs() <= 1e-12 * size, "slope {} of {} at {:?}: {:e} against {:e}", axis, q, point, found, wanted);
                }
            }
        }
    }

    #[test]
    fn continuous_slope_at_a_sample() {
        let axis = Axis::new(0.0, 1.0, 6);
        let samples = [0.0, 1.0, 0.5, 2.0, -1.0, 3.0];
        let slope_at = |x: f64| {
            let w = weights(&axis, x).unwrap();
            (0..4).map(|k| w.slope[k] * samples[w.first + k]).sum::<f64>()
        };
        assert!((slope_at(2.0 - 1e-9) - slope_at(2.0 + 1e-9)).abs() < 1e-6);
        assert!((slope_at(4.0 - 1e-9) - slope_at(4.0 + 1e-9)).abs() < 1e-6);
    }

    #[test]
    fn exact_slope_hermite() {
        let axis = Axis::new(-1.0, 0.5, 5);
        let f = |x: f64| x * x * x - x;
        let values: Vec<f64> = axis.values().iter().map(|&x| f(x)).collect();
        let slopes: Vec<f64> = axis.values().iter().map(|&x| 3.0 * x * x - 1.0).collect();
        for x in [-0.83, 0.12, 0.97] {
            let (value, slope) = hermite_exact(&axis, &values, &slopes, x).unwrap();
            assert!((value - f(x)).abs() < 1e-12, "cubic reproduced at {}", x);
            assert!((slope - (3.0 * x * x - 1.0)).abs() < 1e-9);
        }
        assert!(hermite_exact(&axis, &values, &slopes, 1.2).is_none());
    }
}
