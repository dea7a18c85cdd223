//! Device current and charge tables

use super::grid::{Axis, Grid, GRID};
use super::interp::{evaluate3, hermite_exact};
use crate::netlist::{DeviceKey, Polarity};
use crate::spice::{cache, deck, raw, runner};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Arc;

/// Quantities per main-table sample: I_D, Q_G, Q_D, Q_S
pub const QUANTITIES: usize = 4;
const MAGIC: &str = "TAILDELAY-TABLES-3";
const OVERLAP_RAMP: f64 = 6.1e-9;

/// A lookup that left the table; which axis and where
#[derive(Clone, Debug, PartialEq)]
pub struct OffGrid {
    pub device: String,
    pub coordinates: [f64; 3],
    /// a one-axis table (junction or overlap) and its voltage, where that one left its axis
    pub side: Option<(&'static str, f64)>,
}

impl std::fmt::Display for OffGrid {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self.side {
            Some((what, volts)) => write!(f, "{} {} at {:.3} V is off the table", self.device, what, volts),
            None => write!(
                f,
                "{} at V_GS {:.3} V, V_DS {:.3} V, V_BS {:.3} V (own polarity) is off the table",
                self.device, self.coordinates[0], self.coordinates[1], self.coordinates[2]
            ),
        }
    }
}

/// Terminal currents and charges of one device, in the order drain, gate, source, bulk
#[derive(Clone, Debug, Default)]
pub struct Evaluation {
    /// current into the drain terminal; the source carries its negative
    pub current: f64,
    pub dcurrent: [f64; 4],
    pub charge: [f64; 4],
    /// dcharge[t][u] = dQ_t / dV_u
    pub dcharge: [[f64; 4]; 4],
}

#[derive(Clone, Debug)]
pub struct DeviceTable {
    pub key: DeviceKey,
    pub polarity: Polarity,
    pub grid: Grid,
    /// [bulk][drain][gate][quantity]
    pub data: Vec<f32>,
    pub capbd: Vec<f64>,
    pub capbs: Vec<f64>,
    /// gate charge of one side's overlap against V_GD (or V_GS), own polarity, zero at zero volts
    pub overlap: Vec<f64>,
    charge_bd: Vec<f64>,
    charge_bs: Vec<f64>,
    overlap_slope: Vec<f64>,
}

/// The channel's lookup at one bias, in table coordinates, before the chain rule to the terminals
#[derive(Clone, Debug)]
pub struct Channel {
    /// V_GS, V_DS, V_BS of the lookup in own polarity, the gate moved by the threshold shift
    pub x: [f64; 3],
    /// the threshold shift in own polarity
    gate_shift: f64,
    /// drain and source exchanged so that V_DS is not negative
    swapped: bool,
    pub value: [f64; QUANTITIES],
    pub grad: [[f64; QUANTITIES]; 3],
}

impl Channel {
    /// Table coordinates at the gate voltage before the threshold shift
    pub fn unshifted(&self) -> [f64; 3] {
        [self.x[0] + self.gate_shift, self.x[1], self.x[2]]
    }

    /// Multiply the current by a factor, given the gradient of the factor's log in table coordinates
    pub fn scale_current(&mut self, factor: f64, log_slope: [f64; 3]) {
        let current = self.value[0] * factor;
        for (axis, gradient) in self.grad.iter_mut().enumerate() {
            gradient[0] = factor * gradient[0] + current * log_slope[axis];
        }
        self.value[0] = current;
    }
}

impl DeviceTable {
    pub fn new(key: DeviceKey, grid: Grid, data: Vec<f32>, capbd: Vec<f64>, capbs: Vec<f64>, overlap: Vec<f64>) -> Result<DeviceTable> {
        let expected = grid.gate.count * grid.drain.count * grid.bulk.count * QUANTITIES;
        if data.len() != expected
            || capbd.len() != grid.junction.count
            || capbs.len() != grid.junction.count
            || overlap.len() != grid.overlap.count
        {
            bail!("table of {} has {} samples of {}", key.label(), data.len(), expected);
        }
        if data.iter().any(|value| !value.is_finite()) || capbd.iter().chain(&capbs).chain(&overlap).any(|value| !value.is_finite()) {
            bail!("table of {} holds a value that is not finite", key.label());
        }
        let charge_bd = integrate(&grid.junction, &capbd);
        let charge_bs = integrate(&grid.junction, &capbs);
        let overlap_slope = differentiate(&grid.overlap, &overlap);
        Ok(DeviceTable {
            polarity: key.polarity(),
            key,
            grid,
            data,
            capbd,
            capbs,
            overlap,
            charge_bd,
            charge_bs,
            overlap_slope,
        })
    }

    /// Overlap charge on the gate from one side and its slope, at V_GX in own polarity
    pub fn overlap(&self, volts: f64) -> Option<(f64, f64)> {
        hermite_exact(&self.grid.overlap, &self.overlap, &self.overlap_slope, volts)
    }

    /// I_D, Q_G, Q_D, Q_S and their gradients at table coordinates (own polarity, source at zero)
    pub fn lookup(&self, x: [f64; 3]) -> Option<([f64; QUANTITIES], [[f64; QUANTITIES]; 3])> {
        evaluate3::<QUANTITIES>(&self.data, [&self.grid.gate, &self.grid.drain, &self.grid.bulk], x)
    }

    /// Junction charge and capacitance at a bulk-to-terminal voltage in own polarity
    pub fn junction(&self, drain_side: bool, volts: f64) -> Option<(f64, f64)> {
        let (charge, cap) = if drain_side { (&self.charge_bd, &self.capbd) } else { (&self.charge_bs, &self.capbs) };
        hermite_exact(&self.grid.junction, charge, cap, volts)
    }

    /// Whether every lookup of `evaluate` at these voltages lies on the table
    pub fn inside(&self, volts: [f64; 4], shift: f64) -> Result<(), OffGrid> {
        let p = self.polarity.sign();
        let u = [p * volts[0], p * volts[1], p * volts[2], p * volts[3]];
        let low = if u[0] < u[2] { 0 } else { 2 };
        let high = 2 - low;
        let x = [u[1] - u[low] - p * shift, u[high] - u[low], u[3] - u[low]];
        let off = |side| OffGrid { device: self.key.label(), coordinates: x, side };
        if !(self.grid.gate.contains(x[0]) && self.grid.drain.contains(x[1]) && self.grid.bulk.contains(x[2])) {
            return Err(off(None));
        }
        for terminal in [0usize, 2usize] {
            let junction = p * (volts[3] - volts[terminal]);
            if !self.grid.junction.contains(junction) {
                return Err(off(Some(("junction", junction))));
            }
            let overlap = p * (volts[1] - volts[terminal]);
            if !self.grid.overlap.contains(overlap) {
                return Err(off(Some(("overlap", overlap))));
            }
        }
        Ok(())
    }

    /// Currents and charges at actual terminal voltages [d, g, s, b] under a threshold shift (ngspice's
    /// delvto: positive makes an n device weaker and a p device stronger), which moves every lookup's gate
    /// voltage
    pub fn evaluate(&self, volts: [f64; 4], shift: f64) -> Result<Evaluation, OffGrid> {
        let channel = self.channel(volts, shift)?;
        self.terminals(volts, &channel)
    }

    /// The main table's lookup of the channel at actual terminal voltages under a threshold shift
    pub fn channel(&self, volts: [f64; 4], shift: f64) -> Result<Channel, OffGrid> {
        let p = self.polarity.sign();
        let u = [p * volts[0], p * volts[1], p * volts[2], p * volts[3]];

        // exchange drain and source so that V_DS is not negative
        let swapped = u[0] < u[2];
        let (high, low) = if swapped { (2, 0) } else { (0, 2) };
        let gate_shift = p * shift;
        let x = [u[1] - u[low] - gate_shift, u[high] - u[low], u[3] - u[low]];
        let (value, grad) = self.lookup(x).ok_or_else(|| self.off_grid(x))?;
        Ok(Channel { x, gate_shift, swapped, value, grad })
    }

    /// A lookup that left the main grid at these table coordinates
    pub fn off_grid(&self, x: [f64; 3]) -> OffGrid {
        OffGrid { device: self.key.label(), coordinates: x, side: None }
    }

    /// Currents and charges at actual terminal voltages from the channel's lookup at the same voltages,
    /// with the junctions and overlaps added
    pub fn terminals(&self, volts: [f64; 4], channel: &Channel) -> Result<Evaluation, OffGrid> {
        let p = self.polarity.sign();
        let swapped = channel.swapped;
        let (high, low) = if swapped { (2, 0) } else { (0, 2) };
        let (x, value, grad) = (channel.x, channel.value, channel.grad);

        // chain rule to actual terminal voltages
        let mut out = Evaluation::default();
        let derivative = |q: usize| {
            let mut d = [0.0; 4];
            d[1] = p * grad[0][q];
            d[high] = p * grad[1][q];
            d[3] = p * grad[2][q];
            d[low] = -p * (grad[0][q] + grad[1][q] + grad[2][q]);
            d
        };
        let current = derivative(0);
        let sign = if swapped { -1.0 } else { 1.0 };
        out.current = sign * value[0];
        for t in 0..4 {
            out.dcurrent[t] = sign * current[t];
        }
        let gate = derivative(1);
        let at_high = derivative(2);
        let at_low = derivative(3);
        out.charge[1] = value[1];
        out.charge[high] = value[2];
        out.charge[low] = value[3];
        out.charge[3] = -(value[1] + value[2] + value[3]);
        for t in 0..4 {
            out.dcharge[1][t] = gate[t];
            out.dcharge[high][t] = at_high[t];
            out.dcharge[low][t] = at_low[t];
            out.dcharge[3][t] = -(gate[t] + at_high[t] + at_low[t]);
        }

        // junctions of the physical drain and source
        for (terminal, drain_side) in [(0usize, true), (2usize, false)] {
            let bias = p * (volts[3] - volts[terminal]);
            let (charge, cap) = self.junction(drain_side, bias).ok_or_else(|| OffGrid {
                device: self.key.label(),
                coordinates: x,
                side: Some(("junction", bias)),
            })?;
            out.charge[3] += p * charge;
            out.charge[terminal] -= p * charge;
            out.dcharge[3][3] += cap;
            out.dcharge[3][terminal] -= cap;
            out.dcharge[terminal][3] -= cap;
            out.dcharge[terminal][terminal] += cap;
        }

        // gate overlaps of the physical drain and source
        for terminal in [0usize, 2usize] {
            let bias = p * (volts[1] - volts[terminal]);
            let (charge, slope) = self.overlap(bias).ok_or_else(|| OffGrid {
                device: self.key.label(),
                coordinates: x,
                side: Some(("overlap", bias)),
            })?;
            let cap = p * slope;
            out.charge[1] += charge;
            out.charge[terminal] -= charge;
            out.dcharge[1][1] += cap;
            out.dcharge[1][terminal] -= cap;
            out.dcharge[terminal][1] -= cap;
            out.dcharge[terminal][terminal] += cap;
        }
        Ok(out)
    }
}

/// Cumulative integral from zero volts, trapezoidal with the end slopes corrected (exact for cubics)
fn integrate(axis: &Axis, cap: &[f64]) -> Vec<f64> {
    let h = axis.step;
    let mut charge = vec![0.0; cap.len()];
    for i in 1..cap.len() {
        // Hermite-corrected trapezoid: h/2 (c0 + c1) + h^2/12 (c0' - c1')
        let slope = |k: usize| {
            if k == 0 {
                (cap[1] - cap[0]) / h
            } else if k == cap.len() - 1 {
                (cap[k] - cap[k - 1]) / h
            } else {
                (cap[k + 1] - cap[k - 1]) / (2.0 * h)
            }
        };
        charge[i] = charge[i - 1] + h / 2.0 * (cap[i - 1] + cap[i]) + h * h / 12.0 * (slope(i - 1) - slope(i));
    }
    let zero = ((0.0 - axis.start) / h).round() as usize;
    let offset = charge[zero];
    charge.iter().map(|value| value - offset).collect()
}

/// Slopes by central differences, one-sided at the ends
fn differentiate(axis: &Axis, values: &[f64]) -> Vec<f64> {
    let n = values.len();
    (0..n)
        .map(|k| {
            if k == 0 {
                (values[1] - values[0]) / axis.step
            } else if k == n - 1 {
                (values[k] - values[k - 1]) / axis.step
            } else {
                (values[k + 1] - values[k - 1]) / (2.0 * axis.step)
            }
        })
        .collect()
}

/// Every device table of a run, with the cache key that made it
#[derive(Clone, Debug)]
pub struct TableSet {
    pub tables: BTreeMap<DeviceKey, Arc<DeviceTable>>,
    pub key: String,
    pub from_cache: bool,
    pub sweep_seconds: f64,
}

impl TableSet {
    pub fn get(&self, key: &DeviceKey) -> Result<Arc<DeviceTable>> {
        self.tables.get(key).cloned().with_context(|| format!("no table for {}", key.label()))
    }
}

/// Instance lines of the devices under test, n devices on g d b, p devices on the mirrored nodes
pub fn device_lines(keys: &[DeviceKey]) -> String {
    keys.iter()
        .enumerate()
        .map(|(index, key)| {
            let nodes = match key.polarity() {
                Polarity::N => "d g 0 b",
                Polarity::P => "dp gp 0 bp",
            };
            format!("x{} {} {} w={} l={}", index, nodes, key.model, key.w_um(), key.l_um())
        })
        .collect::<Vec<_>>()
        .join("\n")
}

/// ngspice's name for a saved device quantity
pub fn saved(index: usize, key: &DeviceKey, quantity: &str) -> String {
    let inner = format!("@m.x{}.m{}[{}]", index, key.model, quantity);
    if quantity == "id" {
        format!("i({})", inner)
    } else {
        inner
    }
}

/// Render the sweep deck for a set of devices
pub fn sweep_deck(keys: &[DeviceKey], grid: &Grid) -> Result<String> {
    let models = runner::model_library()?;
    let mut saves = Vec::new();
    for (index, key) in keys.iter().enumerate() {
        for quantity in ["id", "qg", "qd", "qs", "capbd", "capbs"] {
            let name = saved(index, key, quantity);
            saves.push(name.trim_start_matches("i(").trim_end_matches(')').to_string());
        }
    }
    let mut overlaps = Vec::new();
    let mut overlap_saves = Vec::new();
    let reach = grid.overlap.end() + 2.0 * grid.overlap.step;
    for (index, key) in keys.iter().enumerate() {
        let p = key.polarity().sign();
        overlaps.push(format!("vgo{} go{} 0 pwl(0 {} {} {})", index, index, deck::number(-p * reach), deck::number(OVERLAP_RAMP), deck::number(p * reach)));
        overlaps.push(format!("xo{} 0 go{} 0 0 {} w={} l={}", index, index, key.model, key.w_um(), key.l_um()));
        overlap_saves.push(format!("i(vgo{})", index));
        overlap_saves.push(format!("@m.xo{}.m{}[qg]", index, key.model));
    }
    let mut sweeps = Vec::new();

    // overlaps by a slow gate ramp: gate current less the intrinsic charge
    sweeps.push(format!("save {}", overlap_saves.join(" ")));
    sweeps.push(format!("tran {} {} 0 {}", deck::number(OVERLAP_RAMP / 6000.0), deck::number(OVERLAP_RAMP), deck::number(OVERLAP_RAMP / 6000.0)));
    sweeps.push("write overlap.raw".to_string());
    sweeps.push("destroy all".to_string());
    sweeps.push("delete all".to_string());
    sweeps.push(format!("save {}", saves.join(" ")));

    // junctions, with gate and drain at zero, with gate and drain at zero
    sweeps.push("alter vg 0".to_string());
    sweeps.push("alter vd 0".to_string());
    sweeps.push(format!(
        "dc vb {} {} {}",
        deck::number(grid.junction.start),
        deck::number(grid.junction.end()),
        deck::number(grid.junction.step)
    ));
    sweeps.push("write junction.raw".to_string());
    sweeps.push("destroy all".to_string());

    // one nested sweep per bulk bias
    for k in 0..grid.bulk.count {
        sweeps.push(format!("alter vb {}", deck::number(grid.bulk.value(k))));
        sweeps.push(format!(
            "dc vg {} {} {} vd {} {} {}",
            deck::number(grid.gate.start),
            deck::number(grid.gate.end()),
            deck::number(grid.gate.step),
            deck::number(grid.drain.start),
            deck::number(grid.drain.end()),
            deck::number(grid.drain.step)
        ));
        sweeps.push(format!("write bulk{}.raw", k));
        sweeps.push("destroy all".to_string());
    }
    let mut values = BTreeMap::new();
    values.insert("models", models.display().to_string());
    values.insert("devices", device_lines(keys));
    values.insert("overlaps", overlaps.join("\n"));
    values.insert("sweeps", sweeps.join("\n"));
    deck::render(deck::DC_SWEEP, &values)
}

/// Build or load the main tables of these devices, each with the path of its cache file. Each device is
/// cached under the key of the deck that would sweep it alone; the devices that miss are swept together, in
/// one deck with one model load.
pub fn build_main(keys: &[DeviceKey], version: &str, runs: &Path, progress: bool) -> Result<(TableSet, BTreeMap<DeviceKey, PathBuf>)> {
    let grid = GRID;
    let models = cache::model_files(&runner::model_library()?, "tt")?;

    // one cache key a device; the magic line names the stored layout, so a new layout is a new key
    let mut paths = BTreeMap::new();
    let mut device_keys = Vec::new();
    for key in keys {
        let deck_text = sweep_deck(std::slice::from_ref(key), &grid)?;
        let hash = cache::key(&format!("{}\n{}", MAGIC, deck_text), version, &models)?;
        paths.insert(key.clone(), cache::folder().join(format!("table-{}.bin", hash)));
        device_keys.push(hash);
    }
    let set_key = cache::key(&device_keys.join("\n"), version, &[])?;

    // sweep the missing devices in ngspice, one model load for all of them
    let missing: Vec<DeviceKey> = keys.iter().filter(|key| !paths[*key].exists()).cloned().collect();
    let mut sweep_seconds = 0.0;
    if !missing.is_empty() {
        if progress {
            eprintln!(
                "tables: sweeping {} of {} devices x {} points in ngspice",
                missing.len(),
                keys.len(),
                grid.gate.count * grid.drain.count * grid.bulk.count
            );
        }
        // Sweep each device in the deck that its cache key names, with a model load of its own, so that a table
        // never depends on the worker count. In one deck with other devices ngspice's convergence moves a value
        // by up to 2e-6 of itself.
        let started = std::time::Instant::now();
        missing.par_iter().enumerate().try_for_each(|(number, key)| -> Result<()> {
            let set = std::slice::from_ref(key);
            let folder = runs.join(format!("tables-{}", number));
            if folder.exists() {
                std::fs::remove_dir_all(&folder)?;
            }
            runner::run(&sweep_deck(set, &grid)?, &folder, "sweep")?;
            let swept = assemble(set, &grid, &folder)?;
            for (key, table) in &swept {
                let one = BTreeMap::from([(key.clone(), table.clone())]);
                cache::write_atomic(&paths[key], &cache::frame(MAGIC, &encode(&one)))?;
            }
            std::fs::remove_dir_all(&folder).ok();
            Ok(())
        })?;
        sweep_seconds = started.elapsed().as_secs_f64();
        if progress {
            eprintln!("tables: swept in {:.1} s, cached under {}", sweep_seconds, cache::folder().display());
        }
    } else if progress {
        eprintln!("tables: {} devices from cache {}", keys.len(), cache::folder().display());
    }

    // read every device back from its cache file; a damaged file is an error
    let mut tables = BTreeMap::new();
    for key in keys {
        let path = &paths[key];
        let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
        let found = decode(cache::unframe(MAGIC, &bytes, path)?, path)?;
        if found.len() != 1 || !found.contains_key(key) {
            bail!("cache file {} holds other devices than its deck", path.display());
        }
        tables.extend(found);
    }
    Ok((TableSet { tables, key: set_key, from_cache: missing.is_empty(), sweep_seconds }, paths))
}

fn assemble(keys: &[DeviceKey], grid: &Grid, folder: &Path) -> Result<BTreeMap<DeviceKey, Arc<DeviceTable>>> {
    let per_slice = grid.gate.count * grid.drain.count;
    let junction = raw::read(&folder.join("junction.raw"))?;
    let junction = junction.last().context("junction raw file is empty")?;
    if junction.points != grid.junction.count {
        bail!("junction sweep has {} points of {}", junction.points, grid.junction.count);
    }
    let mut data: Vec<Vec<f32>> = keys.iter().map(|_| vec![0.0; per_slice * grid.bulk.count * QUANTITIES]).collect();
    for k in 0..grid.bulk.count {
        let plots = raw::read(&folder.join(format!("bulk{}.raw", k)))?;
        let plot = plots.last().context("bulk raw file is empty")?;
        if plot.points != per_slice {
            bail!("bulk slice {} has {} points of {}", k, plot.points, per_slice);
        }
        for (index, key) in keys.iter().enumerate() {
            // ngspice gives a p device's current and charges in n-device sign; store terminal values
            let sign = key.polarity().sign();
            let columns: Vec<&[f64]> = ["id", "qg", "qd", "qs"]
                .iter()
                .map(|quantity| plot.vector(&saved(index, key, quantity)))
                .collect::<Result<_>>()?;
            let base = k * per_slice * QUANTITIES;
            for point in 0..per_slice {
                for (q, column) in columns.iter().enumerate() {
                    data[index][base + point * QUANTITIES + q] = (sign * column[point]) as f32;
                }
            }
        }
    }
    let overlaps = read_overlaps(keys, grid, &folder.join("overlap.raw"))?;
    let mut tables = BTreeMap::new();
    for (index, key) in keys.iter().enumerate() {
        let capbd = junction.vector(&saved(index, key, "capbd"))?.to_vec();
        let capbs = junction.vector(&saved(index, key, "capbs"))?.to_vec();
        let table = DeviceTable::new(key.clone(), *grid, std::mem::take(&mut data[index]), capbd, capbs, overlaps[index].clone())?;
        tables.insert(key.clone(), Arc::new(table));
    }
    Ok(tables)
}

/// One side's overlap charge on the overlap axis, from the gate ramp of each overlap device
fn read_overlaps(keys: &[DeviceKey], grid: &Grid, path: &Path) -> Result<Vec<Vec<f64>>> {
    let plots = raw::read(path)?;
    let plot = plots.last().context("overlap raw file is empty")?;
    let time = plot.vector("time")?;
    if plot.points < 1000 {
        bail!("overlap ramp has only {} points", plot.points);
    }
    let reach = grid.overlap.end() + 2.0 * grid.overlap.step;
    let mut out = Vec::new();
    for (index, key) in keys.iter().enumerate() {
        let p = key.polarity().sign();
        let source = plot.vector(&format!("i(vgo{})", index))?;
        let intrinsic = plot.vector(&format!("@m.xo{}.m{}[qg]", index, key.model))?;

        // integrate the gate current from the second point, since ngspice reports no charge at the first
        let mut total = vec![0.0; plot.points];
        for k in 2..plot.points {
            total[k] = total[k - 1] - 0.5 * (source[k] + source[k - 1]) * (time[k] - time[k - 1]);
        }
        let mut bias = Vec::with_capacity(plot.points - 1);
        let mut charge = Vec::with_capacity(plot.points - 1);
        for k in 1..plot.points {
            bias.push(-reach + 2.0 * reach * time[k] / OVERLAP_RAMP);
            charge.push(0.5 * (total[k] - p * (intrinsic[k] - intrinsic[1])));
        }

        // resample on the overlap axis, zero at zero volts
        let mut samples = Vec::with_capacity(grid.overlap.count);
        for v in grid.overlap.values() {
            let at = bias.partition_point(|&b| b < v);
            if at == 0 || at >= bias.len() {
                bail!("overlap ramp of {} does not reach {} V", key.label(), v);
            }
            let t = (v - bias[at - 1]) / (bias[at] - bias[at - 1]);
            samples.push(charge[at - 1] + t * (charge[at] - charge[at - 1]));
        }
        let zero = samples[((0.0 - grid.overlap.start) / grid.overlap.step).round() as usize];
        out.push(samples.iter().map(|value| value - zero).collect());
    }
    Ok(out)
}

fn encode(tables: &BTreeMap<DeviceKey, Arc<DeviceTable>>) -> Vec<u8> {
    let mut out = Vec::new();
    out.extend_from_slice(&(tables.len() as u64).to_le_bytes());
    for table in tables.values() {
        let name = table.key.model.as_bytes();
        out.extend_from_slice(&(name.len() as u64).to_le_bytes());
        out.extend_from_slice(name);
        out.extend_from_slice(&table.key.w_nm.to_le_bytes());
        out.extend_from_slice(&table.key.l_nm.to_le_bytes());
        for axis in [table.grid.gate, table.grid.drain, table.grid.bulk, table.grid.junction, table.grid.overlap] {
            out.extend_from_slice(&axis.start.to_le_bytes());
            out.extend_from_slice(&axis.step.to_le_bytes());
            out.extend_from_slice(&(axis.count as u64).to_le_bytes());
        }
        for value in &table.data {
            out.extend_from_slice(&value.to_le_bytes());
        }
        for value in table.capbd.iter().chain(&table.capbs).chain(&table.overlap) {
            out.extend_from_slice(&value.to_le_bytes());
        }
    }
    out
}

struct Reader<'a> {
    bytes: &'a [u8],
    at: usize,
    path: &'a Path,
}

impl<'a> Reader<'a> {
    fn take(&mut self, count: usize) -> Result<&'a [u8]> {
        if self.at + count > self.bytes.len() {
            bail!("cache file {} ends early", self.path.display());
        }
        let slice = &self.bytes[self.at..self.at + count];
        self.at += count;
        Ok(slice)
    }
    fn u64(&mut self) -> Result<u64> {
        Ok(u64::from_le_bytes(self.take(8)?.try_into().unwrap()))
    }
    fn u32(&mut self) -> Result<u32> {
        Ok(u32::from_le_bytes(self.take(4)?.try_into().unwrap()))
    }
    fn f64(&mut self) -> Result<f64> {
        Ok(f64::from_le_bytes(self.take(8)?.try_into().unwrap()))
    }
}

fn decode(bytes: &[u8], path: &Path) -> Result<BTreeMap<DeviceKey, Arc<DeviceTable>>> {
    let mut reader = Reader { bytes, at: 0, path };
    let count = reader.u64()? as usize;
    let mut tables = BTreeMap::new();
    for _ in 0..count {
        let length = reader.u64()? as usize;
        let model = String::from_utf8(reader.take(length)?.to_vec()).context("model name")?;
        let w_nm = reader.u32()?;
        let l_nm = reader.u32()?;
        let key = DeviceKey { model, w_nm, l_nm };
        if crate::netlist::polarity_of(&key.model).is_none() {
            bail!("cache file {} names an unknown model {}", path.display(), key.model);
        }
        let mut axes = [Axis::new(0.0, 0.0, 0); 5];
        for axis in axes.iter_mut() {
            *axis = Axis::new(reader.f64()?, reader.f64()?, reader.u64()? as usize);
        }
        let grid = Grid { gate: axes[0], drain: axes[1], bulk: axes[2], junction: axes[3], overlap: axes[4] };
        if grid != GRID {
            bail!("cache file {} was made on other axes", path.display());
        }
        let samples = grid.gate.count * grid.drain.count * grid.bulk.count * QUANTITIES;
        let data: Vec<f32> = reader.take(samples * 4)?.chunks_exact(4).map(|chunk| f32::from_le_bytes(chunk.try_into().unwrap())).collect();
        let junction: Vec<f64> = reader
            .take(grid.junction.count * 16)?
            .chunks_exact(8)
            .map(|chunk| f64::from_le_bytes(chunk.try_into().unwrap()))
            .collect();
        let (capbd, capbs) = junction.split_at(grid.junction.count);
        let overlap: Vec<f64> = reader
            .take(grid.overlap.count * 8)?
            .chunks_exact(8)
            .map(|chunk| f64::from_le_bytes(chunk.try_into().unwrap()))
            .collect();
        let table = DeviceTable::new(key.clone(), grid, data, capbd.to_vec(), capbs.to_vec(), overlap)?;
        tables.insert(key, Arc::new(table));
    }
    if reader.at != bytes.len() {
        bail!("cache file {} has {} bytes past its tables", path.display(), bytes.len() - reader.at);
    }
    Ok(tables)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn small_table(polarity_model: &str) -> DeviceTable {
        // a made-up square-law device on the real axes, enough to test the chain rule
        let grid = GRID;
        let mut data = Vec::with_capacity(grid.gate.count * grid.drain.count * grid.bulk.count * QUANTITIES);
        for k in 0..grid.bulk.count {
            for j in 0..grid.drain.count {
                for i in 0..grid.gate.count {
                    let (vgs, vds, vbs) = (grid.gate.value(i), grid.drain.value(j), grid.bulk.value(k));
                    let drive = (vgs - 0.4 + 0.1 * vbs).max(0.0);
                    let current = 1e-4 * drive * drive * (1.0 + 0.1 * vds) * (vds / (vds + 0.1));
                    data.extend_from_slice(&[
                        current as f32,
                        (1e-15 * (vgs - 0.2 * vds)) as f32,
                        (-0.3e-15 * vgs + 0.1e-15 * vds) as f32,
                        (-0.4e-15 * vgs - 0.05e-15 * vbs) as f32,
                    ]);
                }
            }
        }
        let cap: Vec<f64> = grid.junction.values().iter().map(|v| 1e-16 / (1.0 - v / 0.8).max(0.2).sqrt()).collect();
        let key = DeviceKey { model: polarity_model.to_string(), w_nm: 420, l_nm: 150 };
        let overlap: Vec<f64> = grid.overlap.values().iter().map(|v| 1e-16 * v + 2e-18 * v * v).collect();
        DeviceTable::new(key, grid, data, cap.clone(), cap, overlap).unwrap()
    }

    fn numeric_check(table: &DeviceTable, volts: [f64; 4], shift: f64) {
        let base = table.evaluate(volts, shift).unwrap();
        let step = 1e-5;
        for u in 0..4 {
            let mut plus = volts;
            let mut minus = volts;
            plus[u] += step;
            minus[u] -= step;
            let (a, b) = (table.evaluate(plus, shift).unwrap(), table.evaluate(minus, shift).unwrap());
            let di = (a.current - b.current) / (2.0 * step);
            assert!((di - base.dcurrent[u]).abs() <= 1e-3 * di.abs().max(1e-7), "dI/dV{}: {} vs {}", u, base.dcurrent[u], di);
            for t in 0..4 {
                let dq = (a.charge[t] - b.charge[t]) / (2.0 * step);
                assert!((dq - base.dcharge[t][u]).abs() <= 1e-3 * dq.abs().max(1e-17), "dQ{}/dV{}: {} vs {}", t, u, base.dcharge[t][u], dq);
            }
        }
        let total: f64 = base.charge.iter().sum();
        assert!(total.abs() < 1e-22, "charge is conserved");
    }

    #[test]
    fn chain_rule_in_both_polarities_and_both_directions() {
        println!("n device, forward and exchanged");
        let n = small_table("sky130_fd_pr__nfet_01v8");
        numeric_check(&n, [1.2, 1.5, 0.1, 0.0], 0.0);
        numeric_check(&n, [0.1, 1.5, 1.2, 0.0], 0.02);
        println!("p device, forward and exchanged");
        let p = small_table("sky130_fd_pr__pfet_01v8_hvt");
        numeric_check(&p, [0.3, 0.2, 1.8, 1.8], 0.0);
        numeric_check(&p, [1.8, 0.2, 0.3, 1.8], -0.02);
    }

    #[test]
    fn exchange_reverses_current() {
        let n = small_table("sky130_fd_pr__nfet_01v8");
        let forward = n.evaluate([1.0, 1.8, 0.0, 0.0], 0.0).unwrap();
        let reverse = n.evaluate([0.0, 1.8, 1.0, 0.0], 0.0).unwrap();
        assert!(forward.current > 0.0);
        assert!((forward.current + reverse.current).abs() < 1e-12);
        let p = small_table("sky130_fd_pr__pfet_01v8_hvt");
        let on = p.evaluate([0.0, 0.0, 1.8, 1.8], 0.0).unwrap();
        assert!(on.current > 0.0, "the table's own sign is kept for p devices");
    }

    #[test]
    fn shift_sign_per_polarity() {
        let n = small_table("sky130_fd_pr__nfet_01v8");
        let weak = n.evaluate([1.0, 1.0, 0.0, 0.0], 0.03).unwrap().current;
        let strong = n.evaluate([1.0, 1.0, 0.0, 0.0], -0.03).unwrap().current;
        assert!(weak < strong, "a positive shift weakens an n device");
        let p = small_table("sky130_fd_pr__pfet_01v8_hvt");
        let weak = p.evaluate([0.0, 0.8, 1.8, 1.8], -0.03).unwrap().current.abs();
        let strong = p.evaluate([0.0, 0.8, 1.8, 1.8], 0.03).unwrap().current.abs();
        assert!(weak < strong, "a positive shift strengthens a p device");
    }

    #[test]
    fn off_grid_is_reported() {
        let n = small_table("sky130_fd_pr__nfet_01v8");
        assert!(n.evaluate([2.7, 1.8, -0.1, 0.0], 0.0).is_err(), "V_DS 2.8 V");
        assert!(n.evaluate([1.0, 3.0, 0.0, 0.0], 0.0).is_err(), "V_GS 3.0 V");
        assert!(n.evaluate([1.0, 1.0, 0.0, 1.0], 0.0).is_err(), "V_BS 1.0 V");
        let error = n.evaluate([1.0, 1.0, 0.0, 1.0], 0.0).unwrap_err();
        assert!(error.to_string().contains("off the table"));
    }

    #[test]
    fn cache_round_trip_and_damage() {
        let n = small_table("sky130_fd_pr__nfet_01v8");
        let mut tables = BTreeMap::new();
        tables.insert(n.key.clone(), Arc::new(n));
        let framed = cache::frame(MAGIC, &encode(&tables));
        let path = Path::new("tables-test.bin");
        let back = decode(cache::unframe(MAGIC, &framed, path).unwrap(), path).unwrap();
        assert_eq!(back.len(), 1);
        let payload = encode(&tables);
        assert!(decode(&payload[..payload.len() - 8], path).is_err(), "a short payload fails");
        let mut longer = payload.clone();
        longer.push(0);
        assert!(decode(&longer, path).is_err(), "a long payload fails");
    }

    #[test]
    fn junction_charge_integrates_capacitance() {
        let axis = GRID.junction;
        let cap: Vec<f64> = axis.values().iter().map(|v| 1e-16 * (1.0 + 0.2 * v)).collect();
        let charge = integrate(&axis, &cap);
        // exact integral of 1e-16 (v + 0.1 v^2) from 0
        for (index, v) in axis.values().iter().enumerate() {
            let want = 1e-16 * (v + 0.1 * v * v);
            assert!((charge[index] - want).abs() < 1e-22, "at {} V", v);
        }
    }
}
