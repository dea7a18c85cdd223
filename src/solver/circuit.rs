//! Circuit assembly

use crate::device::response::{joint, joint_ratios};
use crate::device::{DeviceTable, Evaluation, OffGrid, ShiftedDevice, TableSet};
use crate::mismatch::Shifts;
use crate::netlist::{Cell, DeviceKey};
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
    pub fn prepare(cell: &Cell, tables: &TableSet, shifts: &Shifts, joints: &Joints) -> Result<Variation> {
        let mut devices = BTreeMap::new();
        for (name, shift) in shifts {
            let Some(device) = cell.devices.iter().find(|device| &device.name == name) else {
                bail!("{} has no device {} to shift", cell.name, name);
            };
            if shift.is_zero() {
                continue;
            }
            let table = tables.get(&DeviceKey::of(device))?;
            let shifted = if joint(&device.model) {
                let ratio = joints.get(name).with_context(|| format!("{} {} has no joint response for its shifts", cell.name, name))?;
                table.shifted_joint(*shift, ratio.clone())?
            } else {
                table.shifted(*shift)?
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

/// What one evaluation of every device gives at the free nodes; the matrices are row-major, free by free
pub struct Assembly {
    pub size: usize,
    pub current: Vec<f64>,
    pub charge: Vec<f64>,
    pub conductance: Vec<f64>,
    pub capacitance: Vec<f64>,
    /// last evaluation of each instance, reused while its terminals move less than BYPASS_VOLTS
    cache: Vec<Option<([f64; 4], Evaluation)>>,
    pub bypassed: usize,
}

/// Terminal movement below which a device is not evaluated again but carried on its own linearisation
pub const BYPASS_VOLTS: f64 = 2e-3;

impl Assembly {
    pub fn new(size: usize) -> Assembly {
        Assembly {
            size,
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
            let reuse = matches!(cached, Some((last, _)) if (0..4).all(|k| (last[k] - terminal[k]).abs() < BYPASS_VOLTS));
            let mut linear = Evaluation::default();
            let evaluation = if reuse {
                out.bypassed += 1;
                let (last, kept) = cached.as_ref().unwrap();
                let step = [terminal[0] - last[0], terminal[1] - last[1], terminal[2] - last[2], terminal[3] - last[3]];
                linear.current = kept.current + (0..4).map(|k| kept.dcurrent[k] * step[k]).sum::<f64>();
                linear.dcurrent = kept.dcurrent;
                linear.dcharge = kept.dcharge;
                for row in 0..4 {
                    linear.charge[row] = kept.charge[row] + (0..4).map(|k| kept.dcharge[row][k] * step[k]).sum::<f64>();
                }
                &linear
            } else {
                *cached = Some((terminal, instance.table.evaluate(terminal, instance.shift.as_deref())?));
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
            instance.table.inside([volts[t[0]], volts[t[1]], volts[t[2]], volts[t[3]]], instance.shift.as_deref()).err()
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
            let evaluation = instance.table.evaluate([volts[t[0]], volts[t[1]], volts[t[2]], volts[t[3]]], instance.shift.as_deref())?;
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
