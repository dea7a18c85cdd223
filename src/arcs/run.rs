//! One transient per table point

use super::{CellSpec, EdgePlan};
use crate::variation::Tables;
use crate::liberty::header::Header;
use crate::measure::{edge_timing, Thresholds, Trace};
use crate::netlist::Cell;
use crate::solver::{operating_point, transient, Checkpoint, Circuit, Control, Options, Variation, Waveform};
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, HashMap, VecDeque};
use std::sync::{Arc, Mutex};

/// Slew of every edge that only leads up to the measured one
pub const PRESET_SLEW: f64 = 50e-12;
/// Threshold time of the first preset edge
pub const FIRST_PRESET: f64 = 1e-9;
/// Spacing of preset edges
pub const PRESET_SPACING: f64 = 3e-9;
/// Quiet time from the end of the last preset edge to the start of the measured edge
pub const SETTLE: f64 = 5e-9;
/// Stop time allowed after the measured edge ends
pub const TAIL: f64 = 20e-9;
/// Outputs and storage nodes must sit this close to a rail when the measured edge starts
pub const HELD_VOLTS: f64 = 1e-3;
/// Window before the measured edge over which the other nodes' drift is reported
pub const DRIFT_WINDOW: f64 = 1e-9;
/// Two times closer than this differ only by rounding
pub const ROUNDING: f64 = 1e-18;

/// Everything a run of one cell needs
pub struct Setup<'a> {
    pub spec: &'a CellSpec,
    pub cell: &'a Cell,
    pub tables: &'a Tables,
    pub header: &'a Header,
    pub thresholds: Thresholds,
    pub supply: f64,
    pub options: Options,
    /// settled states shared by runs whose inputs agree up to their first edge
    pub prefixes: Prefixes,
    /// the earlier event's run on its own, shared by the trials whose later event starts after it
    pub stretches: Stretches,
}

/// The node voltages one drift window before the first edge and at its start
#[derive(Clone, Debug)]
pub struct Prefix {
    pub before: Vec<f64>,
    pub at_start: Vec<f64>,
}

/// Prefixes by a key of everything that sets them: cell, loads, shifts and the inputs up to the edge
#[derive(Debug, Default)]
pub struct Prefixes {
    found: Mutex<HashMap<String, Arc<Prefix>>>,
}

impl Prefixes {
    /// Forget every settled state, so the next run settles again
    pub fn clear(&self) {
        self.found.lock().unwrap().clear();
    }
}

/// Stretches kept at once, and checkpoints kept of one stretch
pub const MOST_STRETCHES: usize = 16;
pub const MOST_CHECKPOINTS: usize = 1024;

/// The checkpoints of a run of the earlier event alone, by a key of everything that sets them: cell, loads,
/// shifts and every input without the later event. An empty list marks a run that failed, whose trials run
/// in full. The oldest stretch goes first once `most` are kept.
#[derive(Debug)]
pub struct Stretches {
    most: usize,
    found: Mutex<(HashMap<String, Arc<Vec<Checkpoint>>>, VecDeque<String>)>,
}

impl Default for Stretches {
    fn default() -> Stretches {
        Stretches::with_limit(MOST_STRETCHES)
    }
}

impl Stretches {
    /// A cache of at most `most` stretches; none keeps no stretch, so that every trial runs in full
    pub fn with_limit(most: usize) -> Stretches {
        Stretches { most, found: Mutex::new((HashMap::new(), VecDeque::new())) }
    }

    pub fn get(&self, key: &str) -> Option<Arc<Vec<Checkpoint>>> {
        self.found.lock().unwrap().0.get(key).cloned()
    }

    /// Keep a stretch, dropping the oldest past the limit
    pub fn insert(&self, key: String, checkpoints: Arc<Vec<Checkpoint>>) {
        if self.most == 0 {
            return;
        }
        let mut found = self.found.lock().unwrap();
        let (map, order) = &mut *found;
        if map.insert(key.clone(), checkpoints).is_none() {
            order.push_back(key);
        }
        while order.len() > self.most {
            if let Some(oldest) = order.pop_front() {
                map.remove(&oldest);
            }
        }
    }

    pub fn len(&self) -> usize {
        self.found.lock().unwrap().0.len()
    }

    pub fn is_empty(&self) -> bool {
        self.len() == 0
    }

    pub fn clear(&self) {
        let mut found = self.found.lock().unwrap();
        found.0.clear();
        found.1.clear();
    }
}

impl<'a> Setup<'a> {
    pub fn new(spec: &'a CellSpec, cell: &'a Cell, tables: &'a Tables, header: &'a Header) -> Setup<'a> {
        Setup {
            spec,
            cell,
            tables,
            header,
            thresholds: thresholds(header),
            supply: header.nom_voltage,
            options: Options::default(),
            prefixes: Prefixes::default(),
            stretches: Stretches::default(),
        }
    }

    /// Run from the operating point up to `start`, a breakpoint of every input, once for each distinct
    /// circuit and input history; a run that starts there from the saved state takes the same steps as one
    /// that ran through, since the solver restarts its integration at every breakpoint
    pub fn prefix(&self, circuit: &Circuit, waves: &BTreeMap<String, Waveform>, loads: &BTreeMap<String, f64>, variation: &Variation, start: f64) -> Result<Arc<Prefix>> {
        // the key holds each input up to `start`, so no input may be moving across it
        if let Some((pin, _)) = waves.iter().find(|(_, wave)| wave.points.windows(2).any(|pair| pair[0].0 < start && pair[1].0 > start && pair[0].1 != pair[1].1)) {
            bail!("input {} is moving at {:.4} ns, where the settled prefix ends", pin, start * 1e9);
        }
        let history: Vec<(&String, Vec<(f64, f64)>)> =
            waves.iter().map(|(pin, wave)| (pin, wave.points.iter().copied().filter(|point| point.0 <= start).collect())).collect();
        let key = format!("{}|{:?}|{}|{:?}|{:e}", self.cell.name, loads, variation.key(), history, start);
        if let Some(found) = self.prefixes.found.lock().unwrap().get(&key) {
            return Ok(found.clone());
        }
        let initial = operating_point(circuit, 0.0, &self.options, None)?;
        let window = start - DRIFT_WINDOW;
        let mut before = None;
        let mut at_start = None;
        transient(circuit, &initial, 0.0, start, &self.options, &mut |time, volts| {
            if (time - window).abs() < 1e-16 {
                before = Some(volts.to_vec());
            }
            if (time - start).abs() < 1e-16 {
                at_start = Some(volts.to_vec());
            }
            Control::Continue
        })?;
        let (Some(before), Some(at_start)) = (before, at_start) else {
            bail!("the settle did not land on the drift window and the first edge");
        };
        let prefix = Arc::new(Prefix { before, at_start });
        self.prefixes.found.lock().unwrap().insert(key, prefix.clone());
        Ok(prefix)
    }
}

/// Input waveforms of one run, with the times that the measurement needs
#[derive(Clone, Debug)]
pub struct Stimulus {
    pub waves: BTreeMap<String, Waveform>,
    /// threshold crossing of the measured edge
    pub edge_time: f64,
    pub edge_start: f64,
    pub edge_end: f64,
    pub input_rising: bool,
}

/// Start levels and preset toggles of a plan, before its measured events
pub struct Presets {
    /// each input's level once the presets are done
    pub levels: BTreeMap<String, u8>,
    pub points: BTreeMap<String, Vec<(f64, f64)>>,
    /// the end of the last preset toggle
    pub quiet_from: f64,
}

/// What a run gives at one point
#[derive(Clone, Debug, serde::Serialize, serde::Deserialize)]
pub struct EdgeResult {
    pub delay: f64,
    pub slew: f64,
    /// largest move of a node other than outputs and storage over the last nanosecond before the edge
    pub drift: f64,
    pub drift_node: String,
    pub steps: usize,
}

pub fn thresholds(header: &Header) -> Thresholds {
    let t = &header.thresholds;
    Thresholds {
        input_rise: t.input_rise / 100.0,
        input_fall: t.input_fall / 100.0,
        output_rise: t.output_rise / 100.0,
        output_fall: t.output_fall / 100.0,
        slew_lower_rise: t.slew_lower_rise / 100.0,
        slew_upper_rise: t.slew_upper_rise / 100.0,
        slew_lower_fall: t.slew_lower_fall / 100.0,
        slew_upper_fall: t.slew_upper_fall / 100.0,
        slew_derate: header.slew_derate_from_library,
    }
}

impl<'a> Setup<'a> {
    /// One edge of the driver waveform: PWL points from `low` to `high` (or back) whose threshold
    /// crossing lies at `at`
    pub fn edge_points(&self, slew: f64, rising: bool, at: f64) -> Vec<(f64, f64)> {
        let shape = self.header.ramp(slew);
        let threshold = if rising { self.thresholds.input_rise } else { 1.0 - self.thresholds.input_fall };
        let crossing = shape
            .windows(2)
            .find(|pair| pair[0].1 <= threshold && pair[1].1 >= threshold)
            .map(|pair| pair[0].0 + (threshold - pair[0].1) / (pair[1].1 - pair[0].1) * (pair[1].0 - pair[0].0))
            .expect("a driver waveform spans the whole swing");
        shape
            .iter()
            .map(|&(time, share)| {
                let level = if rising { share } else { 1.0 - share };
                (at + time - crossing, level * self.supply)
            })
            .collect()
    }

    /// Every input at its start level from time 0, then each pin of `preset` toggling in turn; the same for
    /// every edge and trial of a plan, so that they share one settled prefix
    pub fn presets(&self, start: &BTreeMap<String, u8>, preset: &[String]) -> Presets {
        let mut levels = start.clone();
        let mut points: BTreeMap<String, Vec<(f64, f64)>> =
            levels.iter().map(|(pin, &level)| (pin.clone(), vec![(0.0, level as f64 * self.supply)])).collect();
        let mut quiet_from = 0.0;
        for (index, pin) in preset.iter().enumerate() {
            let rising = levels[pin] == 0;
            let edge = self.edge_points(PRESET_SLEW, rising, FIRST_PRESET + PRESET_SPACING * index as f64);
            quiet_from = edge.last().unwrap().0;
            points.get_mut(pin).expect("a preset pin has a start level").extend(edge);
            levels.insert(pin.clone(), 1 - levels[pin]);
        }
        Presets { levels, points, quiet_from }
    }

    /// Input waveforms for a plan: start levels, preset toggles, then the measured edge
    pub fn stimulus(&self, plan: &EdgePlan, slew: f64) -> Stimulus {
        let Presets { levels, mut points, quiet_from } = self.presets(&plan.start, &plan.preset);

        // measured edge after the settle, with a corner one window earlier so the solver lands there
        let rising = levels[&plan.edge] == 0;
        let probe = self.edge_points(slew, rising, 0.0);
        let start = quiet_from + SETTLE;
        let edge_time = start - probe[0].0;
        let mut edge = self.edge_points(slew, rising, edge_time);
        // the edge starts exactly at the end of the settled prefix, not a rounding step away
        assert!((edge[0].0 - start).abs() < ROUNDING, "the edge starts {:e} s from the end of the settle", edge[0].0 - start);
        edge[0].0 = start;
        let held = levels[&plan.edge] as f64 * self.supply;
        let wave = points.get_mut(&plan.edge).unwrap();
        if start - DRIFT_WINDOW > wave.last().unwrap().0 {
            wave.push((start - DRIFT_WINDOW, held));
        }
        wave.extend(edge.iter().copied());
        let edge_end = edge.last().unwrap().0;

        let waves = points.into_iter().map(|(pin, points)| (pin, Waveform { points })).collect();
        Stimulus { waves, edge_time, edge_start: start, edge_end, input_rising: rising }
    }

    /// Supplies and inputs, ready for the circuit
    pub fn drives(&self, waves: &BTreeMap<String, Waveform>) -> BTreeMap<String, Waveform> {
        let mut drives = waves.clone();
        for port in ["VPWR", "VPB"] {
            drives.insert(port.to_string(), Waveform::constant(self.supply));
        }
        for port in ["VGND", "VNB"] {
            drives.insert(port.to_string(), Waveform::constant(0.0));
        }
        drives
    }

    /// The outputs and storage nodes, which must sit at a rail when the measured events start
    pub fn held_nodes(&self, circuit: &Circuit) -> Result<Vec<usize>> {
        self.spec
            .outputs()
            .iter()
            .map(|pin| circuit.node(pin))
            .chain(self.spec.storage_nodes.iter().map(|node| circuit.node(node)))
            .collect()
    }

    /// Every held node within HELD_VOLTS of a rail at `moment`
    pub fn check_held(&self, circuit: &Circuit, held: &[usize], volts: &[f64], moment: &str) -> Result<()> {
        for &node in held {
            let value = volts[node];
            let off = value.abs().min((value - self.supply).abs());
            if off > HELD_VOLTS {
                bail!("{} is {:.4} V at {}, {:.2} mV from a rail", circuit.names[node], value, moment, off * 1e3);
            }
        }
        Ok(())
    }

    /// Simulate one output edge of an arc at one slew and load
    pub fn run_edge(
        &self,
        arc_name: &str,
        output: &str,
        output_rising: bool,
        plan: &EdgePlan,
        slew: f64,
        load: f64,
        variation: &Variation,
    ) -> Result<EdgeResult> {
        let point = format!(
            "{} {} {} at slew {:.4} ps, load {:.4} fF",
            self.spec.name,
            arc_name,
            if output_rising { "rise" } else { "fall" },
            slew * 1e12,
            load * 1e15
        );
        self.run_edge_inner(output, output_rising, plan, slew, load, variation).with_context(|| point)
    }

    fn run_edge_inner(
        &self,
        output: &str,
        output_rising: bool,
        plan: &EdgePlan,
        slew: f64,
        load: f64,
        variation: &Variation,
    ) -> Result<EdgeResult> {
        let stimulus = self.stimulus(plan, slew);
        let mut loads = BTreeMap::new();
        for pin in self.spec.outputs() {
            loads.insert(pin.to_string(), if pin == output { load } else { 0.5e-15 });
        }
        let circuit = Circuit::build(self.cell, self.tables, &self.drives(&stimulus.waves), &loads, variation)?;
        let out_node = circuit.node(output)?;
        let held = self.held_nodes(&circuit)?;

        // settle once for every slew, then run the measured edge from the saved state
        let drives = self.drives(&stimulus.waves);
        let prefix = self.prefix(&circuit, &drives, &loads, variation, stimulus.edge_start)?;
        let (before, at_edge) = (&prefix.before, &prefix.at_start);
        let mut trace = Trace::default();
        trace.push(stimulus.edge_start - DRIFT_WINDOW, before[out_node]);
        let final_level = if output_rising { self.supply } else { 0.0 };
        let last_threshold = if output_rising { self.thresholds.slew_upper_rise } else { self.thresholds.slew_lower_fall } * self.supply;
        let mut passed_threshold = false;
        let statistics = transient(&circuit, &at_edge[..circuit.free], stimulus.edge_start, stimulus.edge_end + TAIL, &self.options, &mut |time, volts| {
            trace.push(time, volts[out_node]);
            let value = volts[out_node];
            if time > stimulus.edge_end {
                passed_threshold |= if output_rising { value >= last_threshold } else { value <= last_threshold };
                if passed_threshold && (value - final_level).abs() < 0.02 * self.supply {
                    return Control::Stop;
                }
            }
            Control::Continue
        })?;

        // held levels and drift at the measured edge
        self.check_held(&circuit, &held, at_edge, "the measured edge")?;
        let start_level = if output_rising { 0.0 } else { self.supply };
        if (at_edge[out_node] - start_level).abs() > HELD_VOLTS {
            bail!("{} starts at {:.4} V, not at {:.1} V", output, at_edge[out_node], start_level);
        }
        let mut drift = 0.0;
        let mut drift_node = String::new();
        for node in 0..circuit.free {
            if held.contains(&node) {
                continue;
            }
            let moved = (at_edge[node] - before[node]).abs();
            if moved > drift {
                drift = moved;
                drift_node = circuit.names[node].clone();
            }
        }

        // measure
        let Some(timing) = edge_timing(&trace, output_rising, stimulus.edge_time, 0.0, self.supply, &self.thresholds) else {
            bail!("{} never finished its edge by {:.3} ns", output, (stimulus.edge_end + TAIL) * 1e9);
        };
        Ok(EdgeResult { delay: timing.delay, slew: timing.slew, drift, drift_node, steps: statistics.steps })
    }

    /// Charge over swing of an input, rising and falling, with the lightest load on the outputs
    pub fn input_capacitance(&self, pin: &str, levels: &BTreeMap<String, u8>) -> Result<(f64, f64)> {
        let mut out = [0.0; 2];
        for (slot, rising) in [true, false].into_iter().enumerate() {
            let plan = EdgePlan {
                start: levels.clone(),
                preset: if rising { vec![] } else { vec![pin.to_string()] },
                edge: pin.to_string(),
            };
            let stimulus = self.stimulus(&plan, PRESET_SLEW);
            let loads = self.spec.outputs().iter().map(|output| (output.to_string(), 0.5e-15)).collect();
            let circuit = Circuit::build(self.cell, self.tables, &self.drives(&stimulus.waves), &loads, &Variation::nominal())?;
            let node = circuit.node(pin)?;
            let initial = operating_point(&circuit, 0.0, &self.options, None)?;
            let mut start_charge = None;
            let mut last = Vec::new();
            let stop = stimulus.edge_end + 2e-9;
            transient(&circuit, &initial, 0.0, stop, &self.options, &mut |time, volts| {
                if (time - stimulus.edge_start).abs() < 1e-16 {
                    start_charge = Some(circuit.node_charge(node, volts));
                }
                last = volts.to_vec();
                Control::Continue
            })
            .with_context(|| format!("{} capacitance of {}", self.spec.name, pin))?;
            let Some(Ok(before)) = start_charge else {
                bail!("{} capacitance of {}: no charge at the edge", self.spec.name, pin);
            };
            let after = circuit.node_charge(node, &last).map_err(|off| anyhow::anyhow!("{}", off))?;
            out[slot] = (after - before).abs() / self.supply;
        }
        Ok((out[0], out[1]))
    }
}
