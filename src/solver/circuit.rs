//! Circuit assembly

use crate::device::{DeviceTable, Evaluation, OffGrid, TableSet};
use crate::netlist::{Cell, DeviceKey};
use crate::variation::response::{joint, joint_ratios};
use crate::variation::{ShiftedDevice, Shifts, Tables};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;
use std::sync::Arc;

/// A piecewise-linear source, constant before its first point and after its last
#[derive(Clone, Debug, PartialEq)]
pub struct Waveform {
    pub points: Vec<(f64, f64)>,
}

impl Waveform {
    pub fn constant(volts: f64) -> Waveform {
        Waveform { points: vec![(0.0, volts)] }
    }

    pub fn at(&self, time: f64) -> f64 {
        let points = &self.points;
        if time <= points[0].0 {
            return points[0].1;
        }
        for pair in points.windows(2) {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            if time <= t1 {
                return if t1 > t0 { v0 + (v1 - v0) * (time - t0) / (t1 - t0) } else { v1 };
            }
        }
        points[points.len() - 1].1
    }
}

/// One transistor placed in the circuit
#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub table: Arc<DeviceTable>,
    /// node of drain, gate, source, bulk
    pub terminals: [usize; 4],
    /// the instance's drawn shifts, None at nominal
    pub shift: Option<Arc<ShiftedDevice>>,
}

/// Currents and charges of one device under its instance's shifts: the main table at the gate moved by the
/// threshold shift, with the current multiplied by the exponential of the response tables' log ratio at the
/// unshifted bias
pub fn evaluate(table: &DeviceTable, volts: [f64; 4], shifted: Option<&ShiftedDevice>) -> Result<Evaluation, OffGrid> {
    let mut channel = table.channel(volts, shifted.map_or(0.0, |device| device.shift.delvto))?;
    if let Some(device) = shifted.filter(|device| device.ratio.is_some()) {
        let (log_ratio, slope) = device.log_ratio(channel.unshifted()).ok_or_else(|| table.off_grid(channel.x))?;
        channel.scale_current(log_ratio.exp(), slope);
    }
    table.terminals(volts, &channel)
}

/// Joint log ratios of one sample's devices on the response grid, by device name
pub type Joints = BTreeMap<String, Vec<f32>>;

/// The shifts of one mismatch sample, prepared for every device of one cell; the empty one is nominal
#[derive(Clone, Debug, Default)]
pub struct Variation {
    pub devices: BTreeMap<String, Arc<ShiftedDevice>>,
}

impl Variation {
    /// No shift anywhere
    pub fn nominal() -> Variation {
        Variation::default()
    }

    /// Prepare a sample's shifts: each named device must be in the cell, and each nonzero shift needs its
    /// response tables, or its joint response where the kit draws several parameters of the device
    pub fn prepare(cell: &Cell, tables: &Tables, shifts: &Shifts, joints: &Joints) -> Result<Variation> {
        let mut devices = BTreeMap::new();
        for (name, shift) in shifts {
            let Some(device) = cell.devices.iter().find(|device| &device.name == name) else {
                bail!("{} has no device {} to shift", cell.name, name);
            };
            if shift.is_zero() {
                continue;
            }
            let key = DeviceKey::of(device);
            tables.get(&key)?;
            let shifted = if joint(&device.model) {
                let ratio = joints.get(name).with_context(|| format!("{} {} has no joint response for its shifts", cell.name, name))?;
                tables.shifted_joint(&key, *shift, ratio.clone())?
            } else {
                tables.shifted(&key, *shift)?
            };
            devices.insert(name.clone(), Arc::new(shifted));
        }
        Ok(Variation { devices })
    }

    /// The joint responses of every sample's devices that need one, from one ngspice deck in `folder`
    pub fn joints(cell: &Cell, tables: &TableSet, samples: &[(usize, Shifts)], folder: &Path) -> Result<Vec<Joints>> {
        let mut requests = Vec::new();
        let mut owners = Vec::new();
        for (index, (_, shifts)) in samples.iter().enumerate() {
            for (name, shift) in shifts {
                let device = cell.devices.iter().find(|device| &device.name == name).with_context(|| format!("{} has no device {}", cell.name, name))?;
                if joint(&device.model) && !shift.is_zero() {
                    requests.push((DeviceKey::of(device), *shift));
                    owners.push((index, name.clone()));
                }
            }
        }
        let ratios = joint_ratios(&requests, tables, folder)?;
        let mut out = vec![Joints::new(); samples.len()];
        for ((index, name), ratio) in owners.into_iter().zip(ratios) {
            out[index].insert(name, ratio);
        }
        Ok(out)
    }

    /// A key that tells samples apart, for caches of settled states
    pub fn key(&self) -> String {
        self.devices.iter().map(|(name, device)| format!("{}:{:?}", name, device.shift)).collect::<Vec<_>>().join(",")
    }
}

/// Free nets in minimum-degree order, so that the LU of the circuit matrix fills in little: each step takes
/// the net with the fewest neighbours left, ties to the earlier net, and joins its neighbours to each other
pub fn elimination_order(cell: &Cell, free: Vec<String>) -> Vec<String> {
    let count = free.len();
    let position = |net: &String| free.iter().position(|name| name == net);
    let mut neighbours = vec![std::collections::BTreeSet::new(); count];
    for device in &cell.devices {
        let at: Vec<usize> = [&device.drain, &device.gate, &device.source, &device.bulk].into_iter().filter_map(position).collect();
        for &one in &at {
            for &other in &at {
                if one != other {
                    neighbours[one].insert(other);
                }
            }
        }
    }
    let mut left: Vec<bool> = vec![true; count];
    let mut order = Vec::with_capacity(count);
    for _ in 0..count {
        let next = (0..count).filter(|&node| left[node]).min_by_key(|&node| (neighbours[node].len(), node)).unwrap();
        left[next] = false;
        order.push(next);
        let joined: Vec<usize> = neighbours[next].iter().copied().collect();
        for &one in &joined {
            neighbours[one].remove(&next);
            for &other in &joined {
                if one != other {
                    neighbours[one].insert(other);
                }
            }
        }
    }
    order.into_iter().map(|node| free[node].clone()).collect()
}

/// Nodes below `free` are unknowns; each node from `free` up is driven by its source
#[derive(Clone, Debug)]
pub struct Circuit {
    pub names: Vec<String>,
    pub free: usize,
    pub instances: Vec<Instance>,
    pub capacitors: Vec<(usize, f64)>,
    pub sources: Vec<Waveform>,
    pub gmin: f64,
}

/// A bypassed device's predicted current change may be this share of its current, plus BYPASS_FLOOR
pub const BYPASS_SHARE: f64 = 0.01;
pub const BYPASS_FLOOR: f64 = 1e-11;

/// The current change that a device's last evaluation predicts for a move of its terminals, where the move may
/// be carried on that linearisation: every terminal within `window` volts, and the change no more than
/// BYPASS_SHARE of the current plus BYPASS_FLOOR. The share keeps an exponential subthreshold current, which
/// the window alone would leave a second-order error of a few tenths of a percent, within about 5e-5, and the
/// floor lets a device that is off, at picoamperes, be carried with an error under a picoampere.
pub fn bypass_change(step: &[f64; 4], kept: &Evaluation, window: f64) -> Option<f64> {
    if !step.iter().all(|volts| volts.abs() < window) {
        return None;
    }
    let change = (0..4).map(|k| kept.dcurrent[k] * step[k]).sum::<f64>();
    (change.abs() <= BYPASS_SHARE * kept.current.abs() + BYPASS_FLOOR).then_some(change)
}

/// What one evaluation of every device gives at the free nodes; the matrices are row-major, free by free
pub struct Assembly {
    pub size: usize,
    pub current: Vec<f64>,
    pub charge: Vec<f64>,
    pub conductance: Vec<f64>,
    pub capacitance: Vec<f64>,
    /// last evaluation of each instance, reused while its terminals move less than `bypass` volts
    pub(super) cache: Vec<Option<([f64; 4], Evaluation)>>,
    pub bypass: f64,
    pub bypassed: usize,
}

impl Assembly {
    pub fn new(size: usize, bypass: f64) -> Assembly {
        Assembly {
            size,
            bypass,
            current: vec![0.0; size],
            charge: vec![0.0; size],
            conductance: vec![0.0; size * size],
            capacitance: vec![0.0; size * size],
            cache: Vec::new(),
            bypassed: 0,
        }
    }

    /// One entry of the capacitance matrix
    pub fn capacitance_at(&self, row: usize, column: usize) -> f64 {
        self.capacitance[row * self.size + column]
    }
}

impl Circuit {
    /// Place a flat cell: driven ports get their sources, loads are grounded capacitors
    pub fn build(
        cell: &Cell,
        tables: &TableSet,
        drives: &BTreeMap<String, Waveform>,
        loads: &BTreeMap<String, f64>,
        variation: &Variation,
    ) -> Result<Circuit> {
        // collect node names, free nodes first
        let mut nets: Vec<String> = Vec::new();
        for device in &cell.devices {
            for net in [&device.drain, &device.gate, &device.source, &device.bulk] {
                if !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        for port in drives.keys().chain(loads.keys()) {
            if !nets.iter().any(|net| net == port) {
                bail!("{} has no net {}", cell.name, port);
            }
        }
        for name in variation.devices.keys() {
            if !cell.devices.iter().any(|device| &device.name == name) {
                bail!("{} has no device {} to shift", cell.name, name);
            }
        }
        let (fixed, free): (Vec<String>, Vec<String>) = nets.into_iter().partition(|net| drives.contains_key(net) || net == "0");
        let free = elimination_order(cell, free);
        let mut names = free.clone();
        names.extend(fixed.iter().cloned());
        let index = |net: &str| names.iter().position(|name| name == net).unwrap();
        let sources = fixed
            .iter()
            .map(|net| drives.get(net).cloned().unwrap_or_else(|| Waveform::constant(0.0)))
            .collect();

        // place devices
        let mut instances = Vec::new();
        for device in &cell.devices {
            let table = tables.get(&DeviceKey::of(device))?;
            instances.push(Instance {
                name: device.name.clone(),
                table,
                terminals: [index(&device.drain), index(&device.gate), index(&device.source), index(&device.bulk)],
                shift: variation.devices.get(&device.name).cloned(),
            });
        }
        let capacitors = loads.iter().map(|(net, farads)| (index(net), *farads)).collect();
        Ok(Circuit { names, free: free.len(), instances, capacitors, sources, gmin: 1e-12 })
    }

    pub fn node(&self, name: &str) -> Result<usize> {
        match self.names.iter().position(|found| found == name) {
            Some(at) => Ok(at),
            None => bail!("circuit has no node {}", name),
        }
    }

    /// Every node voltage at a time, from the free voltages and the sources
    pub fn voltages(&self, free: &[f64], time: f64, out: &mut Vec<f64>) {
        out.clear();
        out.extend_from_slice(free);
        out.extend(self.sources.iter().map(|source| source.at(time)));
    }

    /// Times at which a source changes slope
    pub fn breakpoints(&self) -> Vec<f64> {
        let mut times: Vec<f64> = self.sources.iter().flat_map(|source| source.points.iter().map(|point| point.0)).collect();
        times.sort_by(|a, b| a.partial_cmp(b).unwrap());
        times.dedup_by(|a, b| (*a - *b).abs() < 1e-18);
        times
    }

    /// Evaluate every device at these node voltages and add up currents, charges and their derivatives
    pub fn assemble(&self, volts: &[f64], out: &mut Assembly) -> Result<(), OffGrid> {
        let n = self.free;
        debug_assert_eq!(out.size, n);
        out.current.fill(0.0);
        out.charge.fill(0.0);
        out.conductance.fill(0.0);
        out.capacitance.fill(0.0);
        if out.cache.len() != self.instances.len() {
            out.cache = vec![None; self.instances.len()];
        }
        for (slot, instance) in self.instances.iter().enumerate() {
            let t = instance.terminals;
            let terminal = [volts[t[0]], volts[t[1]], volts[t[2]], volts[t[3]]];

            // carry a device whose terminals hardly moved on its last linearisation
            let cached = &mut out.cache[slot];
            let mut linear = Evaluation::default();
            let mut reuse = false;
            if let Some((last, kept)) = cached.as_ref() {
                let step = [terminal[0] - last[0], terminal[1] - last[1], terminal[2] - last[2], terminal[3] - last[3]];
                if let Some(change) = bypass_change(&step, kept, out.bypass) {
                    reuse = true;
                    linear.current = kept.current + change;
                    linear.dcurrent = kept.dcurrent;
                    linear.dcharge = kept.dcharge;
                    for row in 0..4 {
                        linear.charge[row] = kept.charge[row] + (0..4).map(|k| kept.dcharge[row][k] * step[k]).sum::<f64>();
                    }
                }
            }
            let evaluation = if reuse {
                out.bypassed += 1;
                &linear
            } else {
                *cached = Some((terminal, evaluate(&instance.table, terminal, instance.shift.as_deref())?));
                &cached.as_ref().unwrap().1
            };

            // stamp into the free rows and columns
            for (row, &node) in t.iter().enumerate() {
                if node >= n {
                    continue;
                }
                let into = match row {
                    0 => 1.0,
                    2 => -1.0,
                    _ => 0.0,
                };
                out.current[node] += into * evaluation.current;
                out.charge[node] += evaluation.charge[row];
                let base = node * n;
                for (column, &other) in t.iter().enumerate() {
                    if other >= n {
                        continue;
                    }
                    if into != 0.0 {
                        out.conductance[base + other] += into * evaluation.dcurrent[column];
                    }
                    out.capacitance[base + other] += evaluation.dcharge[row][column];
                }
            }
        }
        for &(node, farads) in &self.capacitors {
            if node < n {
                out.charge[node] += farads * volts[node];
                out.capacitance[node * n + node] += farads;
            }
        }
        // gmin across each drain and source junction, where ngspice puts it, so floating nodes settle as there
        for instance in &self.instances {
            let bulk = instance.terminals[3];
            for terminal in [instance.terminals[0], instance.terminals[2]] {
                let current = self.gmin * (volts[terminal] - volts[bulk]);
                for (node, sign) in [(terminal, 1.0), (bulk, -1.0)] {
                    if node >= n {
                        continue;
                    }
                    out.current[node] += sign * current;
                    for (other, other_sign) in [(terminal, 1.0), (bulk, -1.0)] {
                        if other < n {
                            out.conductance[node * n + other] += sign * other_sign * self.gmin;
                        }
                    }
                }
            }
        }
        Ok(())
    }

    /// The first device whose lookups leave the table at these voltages
    pub fn outside(&self, volts: &[f64]) -> Option<OffGrid> {
        self.instances.iter().find_map(|instance| {
            let t = instance.terminals;
            instance.table.inside([volts[t[0]], volts[t[1]], volts[t[2]], volts[t[3]]], instance.shift.as_ref().map_or(0.0, |device| device.shift.delvto)).err()
        })
    }

    /// Charge that a driven node holds on its devices, for input capacitance
    pub fn node_charge(&self, node: usize, volts: &[f64]) -> Result<f64, OffGrid> {
        let mut total = 0.0;
        for instance in &self.instances {
            let t = instance.terminals;
            if !t.contains(&node) {
                continue;
            }
            let evaluation = evaluate(&instance.table, [volts[t[0]], volts[t[1]], volts[t[2]], volts[t[3]]], instance.shift.as_deref())?;
            for (row, &at) in t.iter().enumerate() {
                if at == node {
                    total += evaluation.charge[row];
                }
            }
        }
        for &(at, farads) in &self.capacitors {
            if at == node {
                total += farads * volts[node];
            }
        }
        Ok(total)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::DeviceKey;
    use crate::testing::fixture;

    fn kept(current: f64, gate: f64) -> Evaluation {
        Evaluation { current, dcurrent: [0.0, gate, -gate, 0.0], ..Default::default() }
    }

    #[test]
    fn bypass_window_and_share_just_inside_and_past() {
        let window = 2e-3;
        let strong = kept(100e-6, 300e-6);
        println!("strong inversion, 100 uA at 300 uS: 1 mV on the gate is 0.3 % and is carried, 1.5 mV on the source too");
        assert!(bypass_change(&[0.0, 1e-3, 0.0, 0.0], &strong, window).is_some());
        assert!(bypass_change(&[0.0, 0.0, -1.5e-3, 0.0], &strong, window).is_some());
        let strong = kept(100e-6, 1e-3);
        println!("a terminal just past the window is evaluated, one just inside is carried");
        assert!(bypass_change(&[0.0, 0.0, 0.0, 2.001e-3], &strong, window).is_none());
        assert!(bypass_change(&[0.0, 0.0, 0.0, 1.999e-3], &strong, window).is_some());
        println!("a change just past the share and floor is evaluated, just inside is carried");
        let limit = (BYPASS_SHARE * 100e-6 + BYPASS_FLOOR) / 1e-3;
        assert!(bypass_change(&[0.0, limit * 1.0001, 0.0, 0.0], &strong, window).is_none());
        assert!(bypass_change(&[0.0, limit * 0.9999, 0.0, 0.0], &strong, window).is_some());
        println!("the same with the move on the source, whose sign is opposite");
        assert!(bypass_change(&[0.0, 0.0, -limit * 1.0001, 0.0], &strong, window).is_none());
        assert!(bypass_change(&[0.0, 0.0, -limit * 0.9999, 0.0], &strong, window).is_some());
        println!("a zero window evaluates every device");
        assert!(bypass_change(&[0.0; 4], &strong, 0.0).is_none());
    }

    /// A shifted device whose log ratio differs along every axis of the response grid
    fn with_ratio(delvto: f64) -> ShiftedDevice {
        use crate::variation::ratio::{BULK, DRAIN, GATE};
        let mut ratio = Vec::new();
        for b in BULK.values {
            for d in DRAIN.values {
                for g in GATE.values() {
                    ratio.push((0.3 * (1.3 * g).sin() + 0.1 * d - 0.05 * b * d) as f32);
                }
            }
        }
        ShiftedDevice { shift: crate::variation::Shift { delvto, voff: 0.01, toxe: 0.0 }, ratio: Some(ratio) }
    }

    fn numeric_check(table: &DeviceTable, volts: [f64; 4], shifted: &ShiftedDevice) {
        let base = evaluate(table, volts, Some(shifted)).unwrap();
        let step = 1e-5;
        for u in 0..4 {
            let mut plus = volts;
            let mut minus = volts;
            plus[u] += step;
            minus[u] -= step;
            let (a, b) = (evaluate(table, plus, Some(shifted)).unwrap(), evaluate(table, minus, Some(shifted)).unwrap());
            let di = (a.current - b.current) / (2.0 * step);
            assert!((di - base.dcurrent[u]).abs() <= 1e-3 * di.abs().max(1e-7), "dI/dV{}: {} vs {}", u, base.dcurrent[u], di);
            for t in 0..4 {
                let dq = (a.charge[t] - b.charge[t]) / (2.0 * step);
                assert!((dq - base.dcharge[t][u]).abs() <= 1e-3 * dq.abs().max(1e-17), "dQ{}/dV{}: {} vs {}", t, u, base.dcharge[t][u], dq);
            }
        }
    }

    #[test]
    fn chain_rule_with_a_response_ratio() {
        use crate::device::table::tests::small_table;
        let n = small_table("sky130_fd_pr__nfet_01v8");
        numeric_check(&n, [1.2, 1.5, 0.1, 0.0], &with_ratio(0.02));
        numeric_check(&n, [0.1, 1.5, 1.2, 0.0], &with_ratio(-0.02));
        let p = small_table("sky130_fd_pr__pfet_01v8_hvt");
        numeric_check(&p, [0.3, 0.2, 1.6, 1.8], &with_ratio(0.01));

        // the current is the plain shifted current times e to the ratio at the unshifted bias
        let volts = [1.23, 1.37, 0.0, 0.0];
        let plain = n.evaluate(volts, 0.02).unwrap().current;
        let scaled = evaluate(&n, volts, Some(&with_ratio(0.02))).unwrap().current;
        let expected = 0.3 * (1.3f64 * 1.37).sin() + 0.1 * 1.23;
        assert!((scaled / plain - expected.exp()).abs() < 2e-3 * expected.exp(), "{} against {}", scaled / plain, expected.exp());
        let unshifted = ShiftedDevice { shift: crate::variation::Shift { delvto: 0.02, voff: 0.0, toxe: 0.0 }, ratio: None };
        assert_eq!(evaluate(&n, volts, Some(&unshifted)).unwrap().current, plain, "no ratio leaves the gate shift alone");
    }

    #[test]
    fn bypassed_subthreshold_current_stays_near_the_table() {
        // nfet_01v8 at V_DS 0.9 V from deep subthreshold to threshold, then the gate up and the source down
        let fixture = fixture();
        let key = DeviceKey { model: "sky130_fd_pr__nfet_01v8".to_string(), w_nm: 420, l_nm: 150 };
        let table = fixture.tables.get(&key).unwrap();
        let mut refused = 0;
        for (gate, volts) in [0.3, 0.45, 0.55].into_iter().flat_map(|gate| [0.5e-3, 1e-3, 1.9e-3].map(|volts| (gate, volts))) {
            let kept = table.evaluate([0.9, gate, 0.0, 0.0], 0.0).unwrap();
            let moved = [0.9, gate + volts, -volts, 0.0];
            let step = [0.0, volts, -volts, 0.0];
            let exact = table.evaluate(moved, 0.0).unwrap().current;
            let linear = kept.current + (0..4).map(|k| kept.dcurrent[k] * step[k]).sum::<f64>();
            let error = (linear / exact - 1.0).abs();
            let carried = bypass_change(&step, &kept, 2e-3).is_some();
            refused += usize::from(!carried);
            println!("{:.1} mV each way from {:.3e} A: linear error {:.2e} ({:.2e} A), carried {}", volts * 1e3, kept.current, error, (linear - exact).abs(), carried);
            assert!(!carried || (linear - exact).abs() <= 1e-4 * exact.abs() + 1e-12, "a carried current must stay near the table");
        }
        assert!(refused > 0, "the window alone would carry every one of these moves");
    }

    #[test]
    fn elimination_takes_the_fewest_neighbours_first() {
        let fixture = fixture();
        for (spec, cell) in fixture.specs.iter().zip(&fixture.cells) {
            let mut free: Vec<String> = Vec::new();
            for device in &cell.devices {
                for net in [&device.drain, &device.gate, &device.source, &device.bulk] {
                    if !free.contains(net) && !["VPWR", "VGND", "VPB", "VNB"].contains(&net.as_str()) {
                        free.push(net.clone());
                    }
                }
            }
            let order = elimination_order(cell, free.clone());
            let mut sorted = order.clone();
            sorted.sort();
            let mut want = free.clone();
            want.sort();
            assert_eq!(sorted, want, "{}: the order holds every net once", spec.name);

            // the first net has no more neighbours than any other
            let degree = |net: &String| {
                let mut seen = std::collections::BTreeSet::new();
                for device in cell.devices.iter().filter(|device| [&device.drain, &device.gate, &device.source, &device.bulk].contains(&net)) {
                    for other in [&device.drain, &device.gate, &device.source, &device.bulk] {
                        if other != net && free.contains(other) {
                            seen.insert(other.clone());
                        }
                    }
                }
                seen.len()
            };
            let least = free.iter().map(degree).min().unwrap();
            println!("{}: {} free nets, first {} with {} neighbours", spec.name, order.len(), order[0], degree(&order[0]));
            assert_eq!(degree(&order[0]), least);
        }
    }
}
