//! Response grid and log ratios of shifted devices

use super::{Response, Shift};
use crate::device::interp::{weights, Weights};
use crate::device::Axis;
use crate::netlist::DeviceKey;
use anyhow::{bail, Result};

/// The gate axis of every response table, own polarity; every node is a node of the main grid
pub const GATE: Axis = Axis::new(-2.7, 0.05, 109);

/// V_DS nodes: 25 mV over the first 100 mV, where the linear region's response curves most, then 100 mV.
/// Every node is a node of the main grid, so the main table is exact wherever a ratio is taken.
pub const DRAIN: Nodes = Nodes { segments: &DRAIN_SEGMENTS, values: &joined::<31>(&DRAIN_SEGMENTS) };
const DRAIN_SEGMENTS: [Axis; 2] = [Axis::new(0.0, 0.025, 4), Axis::new(0.1, 0.1, 27)];

/// V_BS nodes: 100 mV up to +0.7 V, then 25 mV through the forward-biased bulk, where the response curves
/// most. The nodes above +0.7 V are not nodes of the main grid.
pub const BULK: Nodes = Nodes { segments: &BULK_SEGMENTS, values: &joined::<46>(&BULK_SEGMENTS) };
const BULK_SEGMENTS: [Axis; 2] = [Axis::new(-3.0, 0.1, 38), Axis::new(0.725, 0.025, 8)];

/// The swept shifts, in sigmas of the device's parameter; the table is zero at no shift. The ends hold the
/// draws of a 10,000-sample tail run, about 300,000 delvto draws, which pass 6 sigma with a chance of 0.06 %.
pub const STEPS: [f64; 10] = [-6.0, -4.8, -3.6, -2.4, -1.2, 1.2, 2.4, 3.6, 4.8, 6.0];
/// The shift axis in steps of 1.2 sigma, -5 to +5, for the interpolation along it
const SHIFT_AXIS: Axis = Axis::new(-5.0, 1.0, 11);
const STEP_SIGMAS: f64 = 1.2;
/// Index of no shift on the shift axis
const ZERO: usize = 5;

/// An axis of nodes in uniform segments, each segment swept by one ngspice command
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Nodes {
    pub segments: &'static [Axis],
    pub values: &'static [f64],
}

/// The nodes of consecutive segments, in order
const fn joined<const N: usize>(segments: &[Axis]) -> [f64; N] {
    let mut out = [0.0; N];
    let mut at = 0;
    let mut k = 0;
    while k < segments.len() {
        let mut index = 0;
        while index < segments[k].count {
            out[at] = segments[k].start + segments[k].step * index as f64;
            at += 1;
            index += 1;
        }
        k += 1;
    }
    assert!(at == N, "the segments hold another node count");
    out
}

impl Nodes {
    pub fn count(&self) -> usize {
        self.values.len()
    }

    pub fn value(&self, index: usize) -> f64 {
        self.values[index]
    }

    pub fn start(&self) -> f64 {
        self.values[0]
    }

    pub fn end(&self) -> f64 {
        self.values[self.values.len() - 1]
    }

    /// Whether x lies on the axis, allowing for rounding at the ends
    pub fn contains(&self, x: f64) -> bool {
        let slack = 1e-9 * (self.values[1] - self.values[0]).min(self.end() - self.values[self.count() - 2]);
        x >= self.start() - slack && x <= self.end() + slack
    }

    /// The interval that holds x, as the index of its lower node
    pub fn interval(&self, x: f64) -> usize {
        let above = self.values.partition_point(|node| *node <= x);
        above.clamp(1, self.count() - 1) - 1
    }

    /// Cubic Hermite weights with slopes from the parabola through each node and its neighbours (one-sided at
    /// the ends), the same rule as the main tables' uniform axes, so the interpolant is C1 and reproduces
    /// quadratics away from the ends. None when x is off the axis.
    pub fn weights(&self, x: f64) -> Option<Weights> {
        let n = self.count();
        if !self.contains(x) || n < 4 {
            return None;
        }
        let v = self.values;
        let i = self.interval(x);
        let h = v[i + 1] - v[i];
        let t = ((x - v[i]) / h).clamp(0.0, 1.0);

        // basis and its derivative in x
        let (t2, t3) = (t * t, t * t * t);
        let basis = [2.0 * t3 - 3.0 * t2 + 1.0, (t3 - 2.0 * t2 + t) * h, -2.0 * t3 + 3.0 * t2, (t3 - t2) * h];
        let derivative = [(6.0 * t2 - 6.0 * t) / h, 3.0 * t2 - 4.0 * t + 1.0, (-6.0 * t2 + 6.0 * t) / h, 3.0 * t2 - 2.0 * t];

        // slope of each end node of the interval on nodes i-1 to i+2
        let slope = |node: usize| -> [f64; 4] {
            let mut c = [0.0; 4];
            let at = |k: usize| k + 1 - i;
            if node == 0 {
                let step = v[1] - v[0];
                c[at(0)] -= 1.0 / step;
                c[at(1)] += 1.0 / step;
            } else if node == n - 1 {
                let step = v[n - 1] - v[n - 2];
                c[at(n - 2)] -= 1.0 / step;
                c[at(n - 1)] += 1.0 / step;
            } else {
                let (left, right) = (v[node] - v[node - 1], v[node + 1] - v[node]);
                c[at(node - 1)] -= right / (left * (left + right));
                c[at(node)] += (right - left) / (left * right);
                c[at(node + 1)] += left / (right * (left + right));
            }
            c
        };
        let (low, high) = (slope(i), slope(i + 1));
        let combine = |b: [f64; 4]| {
            let mut c = [0.0; 4];
            c[1] += b[0];
            c[2] += b[2];
            for k in 0..4 {
                c[k] += b[1] * low[k] + b[3] * high[k];
            }
            c
        };
        Some(Weights::inside(n, i, combine(basis), combine(derivative)))
    }
}

/// The log ratio and its gradient on a response grid stored as [bulk][drain][gate]
pub fn evaluate(data: &[f32], x: [f64; 3]) -> Option<(f64, [f64; 3])> {
    let wx = weights(&GATE, x[0])?;
    let wy = DRAIN.weights(x[1])?;
    let wz = BULK.weights(x[2])?;
    let (nx, ny) = (GATE.count, DRAIN.count());
    let mut value = 0.0;
    let mut grad = [0.0; 3];
    for c in 0..4 {
        let z = wz.first + c;
        let (mut plane, mut plane_dx, mut plane_dy) = (0.0, 0.0, 0.0);
        for b in 0..4 {
            let y = wy.first + b;
            let base = (z * ny + y) * nx + wx.first;
            let f = [data[base] as f64, data[base + 1] as f64, data[base + 2] as f64, data[base + 3] as f64];
            let row = wx.value[0] * f[0] + wx.value[1] * f[1] + wx.value[2] * f[2] + wx.value[3] * f[3];
            let row_dx = wx.slope[0] * f[0] + wx.slope[1] * f[1] + wx.slope[2] * f[2] + wx.slope[3] * f[3];
            plane += wy.value[b] * row;
            plane_dx += wy.value[b] * row_dx;
            plane_dy += wy.slope[b] * row;
        }
        value += wz.value[c] * plane;
        grad[0] += wz.value[c] * plane_dx;
        grad[1] += wz.value[c] * plane_dy;
        grad[2] += wz.slope[c] * plane;
    }
    Some((value, grad))
}

/// One device's response to one kind of shift: ln of ngspice's shifted current over the main table's
/// current, taken at the gate voltage moved by the same threshold shift for delvto and at the same bias for
/// voff and toxe (`response::node_ratio`); zero at no shift
#[derive(Clone, Debug)]
pub struct ResponseTable {
    pub key: DeviceKey,
    pub response: Response,
    /// one sigma of the parameter that sets the range, in its own unit
    pub sigma: f64,
    /// log ratio per swept step, [step][bulk][drain][gate]
    pub ratio: Vec<f32>,
}

/// Nodes of the response grid
pub fn nodes() -> usize {
    GATE.count * DRAIN.count() * BULK.count()
}

impl ResponseTable {
    pub fn new(key: DeviceKey, response: Response, sigma: f64, ratio: Vec<f32>) -> Result<ResponseTable> {
        if ratio.len() != STEPS.len() * nodes() {
            bail!("{} response of {} has {} values of {}", response.name(), key.label(), ratio.len(), STEPS.len() * nodes());
        }
        if ratio.iter().any(|value| !value.is_finite()) {
            bail!("{} response of {} holds a value that is not finite", response.name(), key.label());
        }
        if !(sigma > 0.0) {
            bail!("{} response of {} has no sigma", response.name(), key.label());
        }
        Ok(ResponseTable { key, response, sigma, ratio })
    }

    /// The log ratio at every bias node for one shift, from the polynomial through the eleven shifts; a
    /// shift beyond six sigma is an error
    pub fn at(&self, value: f64) -> Result<Vec<f32>> {
        let t = value / (STEP_SIGMAS * self.sigma);
        if !SHIFT_AXIS.contains(t) {
            bail!(
                "{} shift {:.4e} of {} is {:.2} sigma, beyond the response table's 6",
                self.response.name(),
                value,
                self.key.label(),
                value / self.sigma
            );
        }
        let weights = lagrange(t);
        let n = nodes();
        let mut out = vec![0.0f32; n];
        let swept = weights.iter().enumerate().filter(|(index, _)| *index != ZERO).map(|(_, weight)| weight);
        for (step, weight) in swept.enumerate() {
            let slice = &self.ratio[step * n..(step + 1) * n];
            for (sum, value) in out.iter_mut().zip(slice) {
                *sum += (*weight * *value as f64) as f32;
            }
        }
        Ok(out)
    }
}

/// Lagrange weights of the nodes of the shift axis at t
fn lagrange(t: f64) -> [f64; 11] {
    let mut out = [1.0; 11];
    for (k, weight) in out.iter_mut().enumerate() {
        let xk = SHIFT_AXIS.value(k);
        for j in 0..SHIFT_AXIS.count {
            let xj = SHIFT_AXIS.value(j);
            if j != k {
                *weight *= (t - xj) / (xk - xj);
            }
        }
    }
    out
}

/// One device instance of one sample: its shifts, with the summed log ratio of its response tables
#[derive(Clone, Debug, Default)]
pub struct ShiftedDevice {
    pub shift: Shift,
    /// summed log ratio on the response grid, [bulk][drain][gate]; None when only delvto is zero too
    pub ratio: Option<Vec<f32>>,
}

impl ShiftedDevice {
    /// The log ratio and its gradient at unshifted table coordinates
    pub fn log_ratio(&self, x: [f64; 3]) -> Option<(f64, [f64; 3])> {
        match &self.ratio {
            None => Some((0.0, [0.0; 3])),
            Some(ratio) => evaluate(ratio, x),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(values: [f32; 10]) -> ResponseTable {
        let n = nodes();
        let mut ratio = Vec::new();
        for value in values {
            ratio.extend(std::iter::repeat(value).take(n));
        }
        let key = DeviceKey { model: "sky130_fd_pr__special_nfet_01v8".to_string(), w_nm: 360, l_nm: 150 };
        ResponseTable::new(key, Response::Voff, 0.03, ratio).unwrap()
    }

    #[test]
    fn linear_log_ratio_is_exact_between_steps_and_zero_at_no_shift() {
        // ln ratio -v / 36 mV, the subthreshold answer to voff
        let slope = -1.0 / 0.036;
        let sigma = 0.03;
        let t = table(STEPS.map(|s| (slope * s * sigma) as f32));
        for sigmas in [-5.99, -4.1, -3.0, -1.0, 0.0, 1.0, 3.0, 4.9, 5.99] {
            let got = t.at(sigmas * sigma).unwrap()[123] as f64;
            assert!((got - slope * sigmas * sigma).abs() < 1e-5, "{} sigma: {}", sigmas, got);
        }
        assert!(t.at(0.0).unwrap().iter().all(|value| *value == 0.0));

        println!("a draw just past 6 sigma either way is an error, never a clamp");
        for sigmas in [6.01, -6.01] {
            let error = t.at(sigmas * sigma).unwrap_err().to_string();
            println!("  {}", error);
            assert!(error.contains("beyond the response table's 6"));
        }
    }

    #[test]
    fn nodes_join_their_segments() {
        assert_eq!(DRAIN.count(), 31);
        for (value, want) in DRAIN.values.iter().zip([0.0, 0.025, 0.05, 0.075, 0.1, 0.2]) {
            assert!((value - want).abs() < 1e-12, "V_DS node {} against {}", value, want);
        }
        assert!((DRAIN.end() - 2.7).abs() < 1e-12);
        assert_eq!(BULK.count(), 46);
        assert!((BULK.value(37) - 0.7).abs() < 1e-12 && (BULK.value(38) - 0.725).abs() < 1e-12);
        assert!((BULK.start() + 3.0).abs() < 1e-12 && (BULK.end() - 0.9).abs() < 1e-12);
        assert!(DRAIN.values.windows(2).chain(BULK.values.windows(2)).all(|pair| pair[1] > pair[0]));

        println!("every node of the refined axes is a node of the main grid's drain axis or of its bulk axis below +0.7 V");
        let main = crate::device::GRID;
        for value in DRAIN.values {
            let position = (value - main.drain.start) / main.drain.step;
            assert!((position - position.round()).abs() < 1e-9, "V_DS node {} is off the main grid", value);
        }
        for value in BULK.values.iter().filter(|value| **value <= 0.7 + 1e-9) {
            let position = (value - main.bulk.start) / main.bulk.step;
            assert!((position - position.round()).abs() < 1e-9, "V_BS node {} is off the main grid", value);
        }

        println!("the ends and just past them");
        assert!(DRAIN.contains(0.0) && DRAIN.contains(2.7) && !DRAIN.contains(-0.001) && !DRAIN.contains(2.701));
        assert!(BULK.weights(0.901).is_none() && BULK.weights(-3.001).is_none());
        assert_eq!(BULK.interval(BULK.value(37)), 37);
        assert_eq!(BULK.interval(0.699), 36);
        assert_eq!(BULK.interval(0.9), 44);
        assert_eq!(DRAIN.interval(0.0), 0);
    }

    #[test]
    fn uneven_nodes_reproduce_a_quadratic_inside_and_follow_the_uniform_rule_at_the_ends() {
        let f = |x: f64| 0.3 - 1.7 * x + 2.9 * x * x;
        let df = |x: f64| -1.7 + 5.8 * x;
        let values: Vec<f64> = BULK.values.iter().map(|x| f(*x)).collect();
        for x in [-2.85, -0.31, 0.655, 0.7, 0.712, 0.74, 0.8125, 0.855] {
            let w = BULK.weights(x).unwrap();
            let value: f64 = (0..4).map(|k| w.value[k] * values[w.first + k]).sum();
            let slope: f64 = (0..4).map(|k| w.slope[k] * values[w.first + k]).sum();
            println!("  V_BS {:7.4}: {:.9} against {:.9}, slope {:.7} against {:.7}", x, value, f(x), slope, df(x));
            assert!((value - f(x)).abs() < 1e-9 && (slope - df(x)).abs() < 1e-7);
        }

        println!("on uniform nodes the weights are those of the main tables' axes");
        let axis = Axis::new(0.1, 0.1, 27);
        for x in [0.22, 0.52, 1.37, 2.61, 2.7] {
            let (ours, theirs) = (DRAIN.weights(x).unwrap(), weights(&axis, x).unwrap());
            assert_eq!(ours.first, theirs.first + 4, "V_DS {}", x);
            for k in 0..4 {
                assert!((ours.value[k] - theirs.value[k]).abs() < 1e-9 && (ours.slope[k] - theirs.slope[k]).abs() < 1e-6, "V_DS {}", x);
            }
        }
    }

    #[test]
    fn log_ratio_and_gradient_on_the_grid() {
        // a field quadratic along every axis, whose corners all differ
        let field = |g: f64, d: f64, b: f64| 0.02 * g - 0.3 * d + 0.05 * b + 0.01 * g * d - 0.2 * d * d + 0.03 * b * b + 0.004 * g * b;
        let mut data = Vec::with_capacity(nodes());
        for b in BULK.values {
            for d in DRAIN.values {
                for g in GATE.values() {
                    data.push(field(g, *d, *b) as f32);
                }
            }
        }
        for x in [[0.61, 0.035, 0.755], [1.22, 0.945, 0.855], [-0.4, 1.37, -1.15]] {
            let (value, grad) = evaluate(&data, x).unwrap();
            let step = 1e-5;
            let numeric: Vec<f64> = (0..3)
                .map(|axis| {
                    let (mut plus, mut minus) = (x, x);
                    plus[axis] += step;
                    minus[axis] -= step;
                    (evaluate(&data, plus).unwrap().0 - evaluate(&data, minus).unwrap().0) / (2.0 * step)
                })
                .collect();
            println!("  {:?}: {:.7} against {:.7}, gradient {:?} against {:?}", x, value, field(x[0], x[1], x[2]), grad, numeric);
            assert!((value - field(x[0], x[1], x[2])).abs() < 1e-6);
            for axis in 0..3 {
                assert!((grad[axis] - numeric[axis]).abs() < 1e-4, "axis {}", axis);
            }
        }
        assert!(evaluate(&data, [0.5, 2.71, 0.0]).is_none());
        assert!(evaluate(&data, [0.5, 0.5, 0.91]).is_none());
    }

    #[test]
    fn curved_log_ratio_between_steps() {
        // a curved response, unequal at every step, is met off the steps
        let sigma = 0.03;
        let f = |s: f64| 0.2 * s + 0.05 * s * s - 0.002 * s * s * s + (0.3 * s).sin() * 0.01;
        let t = table(STEPS.map(|s| f(s) as f32));
        for sigmas in [-3.0, -1.0, 1.0, 3.0, 4.5] {
            let got = t.at(sigmas * sigma).unwrap()[7] as f64;
            assert!((got - f(sigmas)).abs() < 1e-5, "{} sigma: {} against {}", sigmas, got, f(sigmas));
        }
    }
}
