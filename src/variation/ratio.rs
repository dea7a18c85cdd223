//! Response grid and log ratios of shifted devices

use super::{Response, Shift};
use crate::device::interp::evaluate3;
use crate::device::Axis;
use crate::netlist::DeviceKey;
use anyhow::{bail, Result};

/// The bias axes of every response table, own polarity: V_GS, V_DS, V_BS. Every node is a node of the
/// main grid, and the ends are the main grid's.
pub const GATE: Axis = Axis::new(-2.7, 0.05, 109);
pub const DRAIN: Axis = Axis::new(0.0, 0.1, 28);
pub const BULK: Axis = Axis::new(-3.0, 0.1, 40);

/// The swept shifts, in sigmas of the device's parameter; the table is zero at no shift. Five values 2.5
/// sigma apart missed ngspice's change of special_nfet_01v8's current under voff near threshold by up to 18 %
/// at one sigma, so the axis has nine.
pub const STEPS: [f64; 8] = [-5.0, -3.75, -2.5, -1.25, 1.25, 2.5, 3.75, 5.0];
/// The shift axis in steps of 1.25 sigma, -4 to +4, for the interpolation along it
const SHIFT_AXIS: Axis = Axis::new(-4.0, 1.0, 9);
const STEP_SIGMAS: f64 = 1.25;
/// Index of no shift on the shift axis
const ZERO: usize = 4;

/// One device's response to one kind of shift: ln of ngspice's shifted current over the main table's
/// current, taken at the gate voltage moved by the same threshold shift for delvto and at the same bias for
/// voff and toxe; zero at no shift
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
    GATE.count * DRAIN.count * BULK.count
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

    /// The log ratio at every bias node for one shift, from the polynomial through the nine shifts; a shift
    /// beyond five sigma is an error
    pub fn at(&self, value: f64) -> Result<Vec<f32>> {
        let t = value / (STEP_SIGMAS * self.sigma);
        if !SHIFT_AXIS.contains(t) {
            bail!(
                "{} shift {:.4e} of {} is {:.2} sigma, beyond the response table's 5",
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
fn lagrange(t: f64) -> [f64; 9] {
    let mut out = [1.0; 9];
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
            Some(ratio) => {
                let (value, grad) = evaluate3::<1>(ratio, [&GATE, &DRAIN, &BULK], x)?;
                Some((value[0], [grad[0][0], grad[1][0], grad[2][0]]))
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(values: [f32; 8]) -> ResponseTable {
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
        for sigmas in [-4.1, -3.0, -1.0, 0.0, 1.0, 3.0, 4.9] {
            let got = t.at(sigmas * sigma).unwrap()[123] as f64;
            assert!((got - slope * sigmas * sigma).abs() < 1e-5, "{} sigma: {}", sigmas, got);
        }
        assert!(t.at(0.0).unwrap().iter().all(|value| *value == 0.0));
        assert!(t.at(5.2 * sigma).is_err());
        assert!(t.at(-5.2 * sigma).is_err());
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
