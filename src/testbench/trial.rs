//! Constraint trials in ngspice

use super::arc::{check_wave, measure_edge, netlist_values, trace};
use crate::arcs::constraint::{TrialStimulus, OBSERVE};
use crate::arcs::run::{Setup, DRIFT_WINDOW, HELD_VOLTS};
use crate::arcs::{ArcSpec, CellSpec, EdgePlan};
use crate::arcs::grid::LOAD_FIRST;
use crate::measure::{EdgeTiming, Trace};
use crate::netlist::Cell;
use crate::solver::Waveform;
use crate::spice::deck::{number, render, CONSTRAINT_TRIAL, STEP};
use crate::spice::pipe::{Session, Settled, TrialCounts};
use crate::spice::wrdata::{parse_wrdata, read_wrdata, Waves};
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Mutex, PoisonError};

/// Load on every output, the lightest of the characterisation grid
pub const LOAD: f64 = LOAD_FIRST;
/// Largest time step of an ngspice trial
pub const MAX_STEP: f64 = 5e-12;
/// Each corner of an input's PWL must show in ngspice's trace within this
pub const INPUT_VOLTS: f64 = 1e-3;
/// Name of the wrdata file of a trial inside its worker's folder
pub const TRIAL_FILE: &str = "trial.txt";
/// Name of the wrdata file of a settled prefix
pub const SETTLE_FILE: &str = "settle.txt";
/// Steps at the largest step that a restart takes on the whole run's own time points before the first event
pub const JOINED_STEPS: usize = 4;
/// A restart retraces the whole run's time points within this
pub const GRID_SECONDS: f64 = 1e-18;
/// A restart must hold every state node at its saved voltage within this
pub const START_VOLTS: f64 = 1e-6;
/// Significant digits less one of the voltages that a settle reads back
const DIGITS: usize = 15;

/// The held nodes, then the inputs
fn saved_nodes(spec: &CellSpec) -> Vec<String> {
    let mut nodes = held_nodes(spec);
    nodes.extend(spec.inputs().iter().map(|pin| pin.to_lowercase()));
    nodes
}

/// Outputs and storage nodes, which must sit at a rail when the first event starts
fn held_nodes(spec: &CellSpec) -> Vec<String> {
    spec.outputs()
        .iter()
        .map(|pin| pin.to_lowercase())
        .chain(spec.storage_nodes.iter().map(|node| format!("xdut.{}", node.to_lowercase())))
        .collect()
}

/// Nets inside the cell, as ngspice names them, in name order
fn inner_nodes(cell: &Cell) -> Vec<String> {
    let ports: Vec<String> = cell.ports.iter().map(|port| port.to_lowercase()).collect();
    let nets: BTreeSet<String> = cell
        .devices
        .iter()
        .flat_map(|device| [&device.drain, &device.gate, &device.source, &device.bulk])
        .map(|net| net.to_lowercase())
        .filter(|net| !ports.contains(net))
        .collect();
    nets.into_iter().map(|net| format!("xdut.{}", net)).collect()
}

/// Nodes whose voltages a restart sets: the outputs and every net inside the cell. The inputs and supplies
/// follow their sources, and the devices' own body nodes are solved in the operating point of the restart.
fn state_nodes(spec: &CellSpec, cell: &Cell) -> Vec<String> {
    spec.outputs().iter().map(|pin| pin.to_lowercase()).chain(inner_nodes(cell)).collect()
}

fn start_parameter(index: usize) -> String {
    format!("start_{}", index)
}

/// A trial or draw deck that can restart from a saved state: a parameter for the start voltage of every state
/// node, `.ic` on each node from its parameter, and every state node saved. Every transient in this deck
/// starts from an operating point with those nodes held, so a run sets them first.
pub fn restart_deck(deck: &str, spec: &CellSpec, cell: &Cell) -> Result<String> {
    let body = deck.trim_end();
    let Some(head) = body.strip_suffix(".end").filter(|head| head.ends_with('\n')) else {
        bail!("the deck does not end with .end");
    };
    let nodes = state_nodes(spec, cell);
    let saved = saved_nodes(spec);
    let mut text = format!("{}\n* start voltages of a restart, loaded by alterparam and reset\n", head.trim_end());
    for (index, node) in nodes.iter().enumerate() {
        let _ = writeln!(text, ".param {}=0\n.ic v({})={{{}}}", start_parameter(index), node, start_parameter(index));
    }
    let extra: Vec<String> = nodes.iter().filter(|node| !saved.contains(node)).map(|node| format!("v({})", node)).collect();
    if !extra.is_empty() {
        let _ = writeln!(text, ".save {}", extra.join(" "));
    }
    text.push_str(".end\n");
    Ok(text)
}

/// Section of the model library that the trials load
pub const TRIAL_SECTION: &str = "tt";

/// The cell with every input on a PWL stub and `load` on every output
pub fn trial_deck(setup: &Setup, load: f64) -> Result<String> {
    trial_deck_at(setup.spec, setup.cell, setup.supply, load, TRIAL_SECTION, None)
}

/// The trial deck on another section of the model library, with the seed of the kit's Monte Carlo if given.
/// With section `tt` and no seed it is `trial_deck`, word for word.
pub fn trial_deck_at(spec: &CellSpec, cell: &Cell, supply: f64, load: f64, section: &str, seed: Option<u64>) -> Result<String> {
    let ports = &cell.ports;
    if !(load > 0.0) {
        bail!("load {:e} F is not a capacitance", load);
    }
    if section.is_empty() || !section.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("'{}' is not a section name", section);
    }

    // check the ports against the description
    let pins: Vec<&str> = spec.inputs().into_iter().chain(spec.outputs()).collect();
    for port in ports {
        if !["VPWR", "VPB", "VGND", "VNB"].contains(&port.as_str()) && !pins.contains(&port.as_str()) {
            bail!("port {} of {} is neither a supply nor a described pin", port, cell.name);
        }
    }
    for pin in pins.iter().copied().chain(["VPWR", "VPB", "VGND", "VNB"]) {
        if !ports.iter().any(|port| port == pin) {
            bail!("{} is not a port of {}", pin, cell.name);
        }
    }

    let sources: Vec<String> = spec.inputs().iter().map(|pin| format!("vin_{0} {0} 0 pwl(0 0)", pin.to_lowercase())).collect();
    let loads: Vec<String> = spec.outputs().iter().map(|pin| format!("cload_{0} {0} 0 {1}", pin.to_lowercase(), number(load))).collect();
    let saves: Vec<String> = saved_nodes(spec).iter().map(|node| format!("v({})", node)).collect();
    let mut values = netlist_values(cell)?;
    values.insert("section", section.to_string());
    values.insert("seed", seed.map(|seed| format!(" seed={}", seed)).unwrap_or_default());
    values.insert("supply", number(supply));
    values.insert("sources", sources.join("\n"));
    values.insert("loads", loads.join("\n"));
    values.insert("saves", saves.join(" "));
    render(CONSTRAINT_TRIAL, &values)
}

pub fn stop_time(stimulus: &TrialStimulus) -> f64 {
    stimulus.last_end + OBSERVE
}

/// The alter lines that replace every input's PWL
fn alter_inputs(setup: &Setup, waves: &BTreeMap<String, Waveform>) -> Result<String> {
    let inputs = setup.spec.inputs();
    if let Some(stranger) = waves.keys().find(|pin| !inputs.contains(&pin.as_str())) {
        bail!("{} is not an input of {}", stranger, setup.spec.name);
    }
    let mut text = String::new();
    for pin in inputs {
        let wave = waves.get(pin).with_context(|| format!("the trial gives no waveform for {}", pin))?;
        check_wave(pin, wave)?;
        let points: Vec<String> = wave.points.iter().map(|(time, volts)| format!("{:e} {:e}", time, volts)).collect();
        let _ = writeln!(text, "alter @vin_{}[pwl] = [ {} ]", pin.to_lowercase(), points.join(" "));
    }
    Ok(text)
}

/// Commands of one run from time 0 to `stop`: every input's PWL replaced, the transient, its output written,
/// the plot freed
fn run_commands(setup: &Setup, waves: &BTreeMap<String, Waveform>, stop: f64) -> Result<String> {
    let mut text = alter_inputs(setup, waves)?;
    let saves: Vec<String> = saved_nodes(setup.spec).iter().map(|node| format!("v({})", node)).collect();
    let _ = writeln!(text, "set wr_singlescale\nset wr_vecnames");
    let _ = writeln!(text, "tran {} {} 0 {}", number(STEP), number(stop), number(MAX_STEP));
    let _ = writeln!(text, "wrdata {} {}", TRIAL_FILE, saves.join(" "));
    let _ = writeln!(text, "destroy all");
    Ok(text)
}

/// Commands of one whole trial, from the operating point through the presets and the settle
pub fn trial_commands(setup: &Setup, stimulus: &TrialStimulus) -> Result<String> {
    run_commands(setup, &stimulus.waves, stop_time(stimulus))
}

/// Every input from `start` on, moved back by `start`, with its level at `start` at time 0
fn shifted_waves(stimulus: &TrialStimulus, start: f64) -> Result<BTreeMap<String, Waveform>> {
    let mut out = BTreeMap::new();
    for (pin, wave) in &stimulus.waves {
        let before = wave.points.iter().filter(|point| point.0 <= start).last().with_context(|| format!("input {} has no level at {:.4} ns", pin, start * 1e9))?;
        let mut points = vec![(0.0, before.1)];
        points.extend(wave.points.iter().filter(|point| point.0 > start).map(|&(time, volts)| (time - start, volts)));
        out.insert(pin.clone(), Waveform { points });
    }
    Ok(out)
}

/// Key of the settled state of a trial: every input up to the first event, which no input may be crossing
fn settled_key(stimulus: &TrialStimulus) -> Result<String> {
    let start = stimulus.first_start;
    if !(start > 0.0) {
        bail!("the first event at {:.4} ns leaves no prefix to settle", start * 1e9);
    }
    if let Some((pin, _)) = stimulus.waves.iter().find(|(_, wave)| wave.points.windows(2).any(|pair| pair[0].0 < start && pair[1].0 > start && pair[0].1 != pair[1].1)) {
        bail!("input {} is moving at {:.4} ns, where the settled prefix ends", pin, start * 1e9);
    }
    let history: Vec<(&String, Vec<(f64, f64)>)> =
        stimulus.waves.iter().map(|(pin, wave)| (pin, wave.points.iter().copied().filter(|point| point.0 <= start).collect())).collect();
    Ok(format!("{:?}|{:e}", history, start))
}

/// Where a restart starts so that it retraces the whole run's time points up to the first event, from the time
/// points of the settle and the index of the first event among them. A fresh transient climbs from its first
/// step to the largest step as the settle's own first quiet steps do, so a restart that starts that climb
/// before one of the settle's points at the largest step lands on it, and from there takes the same steps.
/// None where the settle takes fewer than `JOINED_STEPS` steps at the largest step after the drift window's
/// corner.
fn restart_point(time: &[f64], event: usize, window: f64) -> Option<(f64, usize)> {
    let full = |k: usize| (time[k + 1] - time[k] - MAX_STEP).abs() < GRID_SECONDS;
    let climb = time[(0..event).find(|&k| full(k))?];
    let joined = event.checked_sub(JOINED_STEPS + 1)?;
    if !(joined..event - 1).all(full) {
        return None;
    }
    let start = time[joined] - climb;
    (start > window).then_some((start, joined))
}

/// Each named column of the waves at `time`, linear between the two rows about it
fn state_at(waves: &Waves, nodes: &[String], time: f64) -> Result<Vec<f64>> {
    let k = waves.time.partition_point(|&t| t <= time).clamp(1, waves.time.len() - 1);
    let share = (time - waves.time[k - 1]) / (waves.time[k] - waves.time[k - 1]);
    nodes.iter().map(|node| waves.column(node).map(|column| column[k - 1] + share * (column[k] - column[k - 1]))).collect()
}

/// Values of `name = value` lines in a session's answer, one for each name
fn printed_values(answer: &str, names: &[String]) -> Result<Vec<f64>> {
    let mut found: BTreeMap<String, f64> = BTreeMap::new();
    for line in answer.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.rsplit("-> ").next().unwrap_or(name).trim().to_lowercase();
        if !names.iter().any(|wanted| wanted.eq_ignore_ascii_case(&name)) {
            continue;
        }
        let number: f64 = value.trim().parse().ok().filter(|number: &f64| number.is_finite()).with_context(|| format!("{} reads '{}'", name, value.trim()))?;
        if found.insert(name.clone(), number).is_some() {
            bail!("{} is printed twice", name);
        }
    }
    names.iter().map(|name| found.get(&name.to_lowercase()).copied().with_context(|| format!("ngspice printed no value of {}", name))).collect()
}

/// Load start voltages into the deck's initial conditions and check that a transient starts from them. The
/// reset that applies them also drops every alter.
fn load_start(session: &mut Session, nodes: &[String], values: &[f64]) -> Result<()> {
    session.settled = None;
    let mut text = String::new();
    for (index, value) in values.iter().enumerate() {
        let _ = writeln!(text, "alterparam {}={:.15e}", start_parameter(index), value);
    }
    session.command(&text)?;
    session.rebuild()?;

    // check the start of a one-step transient
    let firsts: Vec<String> = nodes.iter().map(|node| format!("v({})[0]", node)).collect();
    let answer = session.command(&format!("tran {0} {0} 0 {1}\nset numdgt={2}\nprint {3}\nunset numdgt\ndestroy all", number(STEP), number(MAX_STEP), DIGITS, firsts.join(" ")))?;
    check_start(nodes, values, &printed_values(&answer, &firsts)?)
}

/// Every state node must start within `START_VOLTS` of its saved voltage
fn check_start(nodes: &[String], values: &[f64], seen: &[f64]) -> Result<()> {
    if nodes.len() != values.len() || values.len() != seen.len() {
        bail!("{} state nodes, {} saved voltages and {} seen", nodes.len(), values.len(), seen.len());
    }
    for ((node, value), seen) in nodes.iter().zip(values).zip(seen) {
        if !((seen - value).abs() <= START_VOLTS) {
            bail!("a restart starts {} at {:.9} V, not at its saved {:.9} V", node, seen, value);
        }
    }
    Ok(())
}

/// Whether a restart's time points hold the settle's `grid` in a row, each within `GRID_SECONDS`
fn retraces(time: &[f64], grid: &[f64]) -> bool {
    let Some(&first) = grid.first() else { return false };
    let joined = time.partition_point(|&t| t < first - GRID_SECONDS);
    time.len() >= joined + grid.len() && time[joined..joined + grid.len()].iter().zip(grid).all(|(a, b)| (a - b).abs() < GRID_SECONDS)
}

/// Hold the state nodes at the free operating point of the inputs' start levels, so that the next transient
/// starts as it would in a deck without initial conditions
fn free_start(session: &mut Session, setup: &Setup, waves: &BTreeMap<String, Waveform>) -> Result<()> {
    session.settled = None;
    let nodes = state_nodes(setup.spec, setup.cell);
    let names: Vec<String> = nodes.iter().map(|node| format!("v({})", node)).collect();
    let mut text = alter_inputs(setup, waves)?;
    let _ = write!(text, "op\nset numdgt={}\nprint {}\nunset numdgt\ndestroy all", DIGITS, names.join(" "));
    let answer = session.command(&text)?;
    let values = printed_values(&answer, &names).context("reading the operating point")?;
    load_start(session, &nodes, &values)
}

/// Run a trial's presets and settle once, up to its first event, and load the state where a restart starts
/// into the deck's initial conditions. Where no restart can retrace the settle, the free operating point stays
/// held and each trial runs whole.
fn settle(session: &mut Session, setup: &Setup, stimulus: &TrialStimulus, key: String) -> Result<()> {
    free_start(session, setup, &stimulus.waves)?;

    // run the presets and the settle
    let nodes = state_nodes(setup.spec, setup.cell);
    let path = session.folder().join(SETTLE_FILE);
    remove_stale(&path)?;
    let mut text = alter_inputs(setup, &stimulus.waves)?;
    let mut saves: Vec<String> = nodes.iter().map(|node| format!("v({})", node)).collect();
    saves.extend(setup.spec.inputs().iter().map(|pin| format!("v({})", pin.to_lowercase())));
    let _ = writeln!(text, "set wr_singlescale\nset wr_vecnames\nset numdgt={}", DIGITS);
    // Write the stop time in full: one rounded off the first event's PWL corner leaves a step of a few
    // yoctoseconds between the two, which ngspice refuses as too small.
    let _ = writeln!(text, "tran {} {:e} 0 {}", number(STEP), stimulus.first_start, number(MAX_STEP));
    let _ = writeln!(text, "wrdata {} {}", SETTLE_FILE, saves.join(" "));
    let _ = writeln!(text, "unset numdgt\ndestroy all");
    session.command(&text)?;
    let waves = read_wrdata(&path)?;

    // check its end and its inputs
    let event = waves.time.len() - 1;
    if (waves.time[event] - stimulus.first_start).abs() > GRID_SECONDS {
        bail!("the settle ends at {:.6} ns, not at the first event {:.6} ns", waves.time[event] * 1e9, stimulus.first_start * 1e9);
    }
    check_inputs(&waves, &stimulus.waves, 0.0, stimulus.first_start).with_context(|| format!("in the settle, {}", path.display()))?;

    let Some((start, joined)) = restart_point(&waves.time, event, stimulus.first_start - DRIFT_WINDOW) else {
        session.settled = Some(Settled { key, start: None, grid: Vec::new() });
        return Ok(());
    };
    let values = state_at(&waves, &nodes, start)?;
    load_start(session, &nodes, &values)?;
    session.settled = Some(Settled { key, start: Some(start), grid: waves.time[joined..].to_vec() });
    Ok(())
}

/// Every corner of each input's PWL from `from` to `until` must show in ngspice's trace
fn check_inputs(waves: &Waves, inputs: &BTreeMap<String, Waveform>, from: f64, until: f64) -> Result<()> {
    for (pin, wave) in inputs {
        let input = trace(waves, &pin.to_lowercase(), 0.0)?;
        for &(time, volts) in wave.points.iter().filter(|point| point.0 >= from && point.0 <= until) {
            let seen = input.at(time);
            if (seen - volts).abs() > INPUT_VOLTS {
                bail!("input {} is {:.4} V at {:.4} ns, where its PWL gives {:.4} V", pin, seen, time * 1e9, volts);
            }
        }
    }
    Ok(())
}

/// The output from the first event on, after checking that the run covers the trial, that every input
/// followed its PWL from `from` on and that the held nodes sit at a rail when the first event starts
pub fn read_trial(waves: &Waves, stimulus: &TrialStimulus, from: f64, output: &str, held: &[String], supply: f64) -> Result<Trace> {
    let stop = stop_time(stimulus);
    let last = *waves.time.last().context("the trial wrote no rows")?;
    if last < stop - STEP {
        bail!("the trial ends at {:.4} ns, before its stop at {:.4} ns", last * 1e9, stop * 1e9);
    }
    check_inputs(waves, &stimulus.waves, from, f64::INFINITY)?;

    // held levels at the first event
    for node in held {
        let value = trace(waves, node, 0.0)?.at(stimulus.first_start);
        let off = value.abs().min((value - supply).abs());
        if off > HELD_VOLTS {
            bail!("{} is {:.4} V at the first event in ngspice, {:.2} mV from a rail", node, value, off * 1e3);
        }
    }
    trace(waves, &output.to_lowercase(), stimulus.first_start)
}

/// One trial in a session whose deck is a `restart_deck` of the same cell. The prefix is settled once for
/// every trial that shares the inputs up to the first event, and each trial restarts shortly before that event
/// from the settled state. A restart that does not retrace the settle's time points is run again whole.
pub fn ngspice_trial(session: &mut Session, setup: &Setup, stimulus: &TrialStimulus, output: &str) -> Result<Trace> {
    let path = session.folder().join(TRIAL_FILE);
    remove_stale(&path)?;
    let key = settled_key(stimulus)?;
    if session.settled.as_ref().map(|settled| settled.key.as_str()) != Some(key.as_str()) {
        settle(session, setup, stimulus, key.clone())?;
    }
    let settled = session.settled.clone().context("the session holds no settled state")?;
    let held = held_nodes(setup.spec);
    if let Some(start) = settled.start {
        session.command(&run_commands(setup, &shifted_waves(stimulus, start)?, stop_time(stimulus) - start)?)?;
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        let mut waves = parse_wrdata(&text).with_context(|| format!("parsing {}", path.display()))?;
        waves.time.iter_mut().for_each(|time| *time += start);

        // check that it retraced the settle's time points
        if retraces(&waves.time, &settled.grid) {
            session.trials.restarted += 1;
            return read_trial(&waves, stimulus, start, output, &held, setup.supply).with_context(|| format!("in {}", path.display()));
        }
        free_start(session, setup, &stimulus.waves)?;
        session.settled = Some(Settled { key, start: None, grid: Vec::new() });
    }
    session.trials.whole += 1;
    let path = run_trial(session, setup, stimulus)?;
    read_trial_file(&path, stimulus, output, &held, setup.supply)
}

/// Remove the last run's output, so that a run that writes nothing cannot pass for this one
fn remove_stale(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => Err(error).with_context(|| format!("removing {}", path.display())),
        _ => Ok(()),
    }
}

/// Run one whole trial's commands in a session and return the path of its wrdata output
pub fn run_trial(session: &mut Session, setup: &Setup, stimulus: &TrialStimulus) -> Result<PathBuf> {
    let path = session.folder().join(TRIAL_FILE);
    remove_stale(&path)?;
    session.command(&trial_commands(setup, stimulus)?)?;
    Ok(path)
}

/// `read_trial` of a whole trial on a wrdata file
pub fn read_trial_file(path: &Path, stimulus: &TrialStimulus, output: &str, held: &[String], supply: f64) -> Result<Trace> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let waves = parse_wrdata(&text).with_context(|| format!("parsing {}", path.display()))?;
    read_trial(&waves, stimulus, 0.0, output, held, supply).with_context(|| format!("in {}", path.display()))
}

/// Delay and slew of one arc edge in an ngspice session whose deck is a `restart_deck` of the same cell, run
/// whole from the free operating point, with the measured output loaded by `load` for this run and the other
/// outputs left at the trial load
pub fn ngspice_edge(session: &Mutex<Session>, setup: &Setup, related: &str, rising: bool, slew: f64, load: f64) -> Result<EdgeTiming> {
    let arc = setup
        .spec
        .arcs
        .iter()
        .find(|arc| arc.related == related)
        .with_context(|| format!("{} has no arc from {}", setup.spec.name, related))?;
    ngspice_plan_edge(session, setup, arc, arc.plan(rising), rising, slew, load)
}

/// `ngspice_edge` of one side state's plan of an arc
pub fn ngspice_plan_edge(session: &Mutex<Session>, setup: &Setup, arc: &ArcSpec, plan: &EdgePlan, rising: bool, slew: f64, load: f64) -> Result<EdgeTiming> {
    let stimulus = setup.stimulus(plan, slew);
    let trial = TrialStimulus {
        waves: stimulus.waves.clone(),
        times: [stimulus.edge_time, stimulus.edge_time],
        first_start: stimulus.edge_start,
        last_end: stimulus.edge_end,
    };
    let output = arc.pin.to_lowercase();
    let mut session = lock(session)?;
    free_start(&mut session, setup, &trial.waves)?;
    session.command(&format!("alter cload_{} = {}", output, number(load)))?;
    let ran = run_trial(&mut session, setup, &trial);
    session.command(&format!("alter cload_{} = {}", output, number(LOAD)))?;
    let path = ran?;
    let waves = read_wrdata(&path)?;
    measure_edge(&waves, &stimulus, &plan.edge.to_lowercase(), &output, rising, &setup.thresholds, setup.supply)
        .with_context(|| format!("measuring {} {} in {}", setup.spec.name, arc.name(), path.display()))
}

/// Lock a session shared between the steps of one deck
pub fn lock(session: &Mutex<Session>) -> Result<std::sync::MutexGuard<'_, Session>> {
    session.lock().map_err(|_| anyhow::anyhow!("an ngspice session was poisoned"))
}

/// One ngspice session per rayon worker, each in its own folder, started on first use and again when the
/// worker turns to another deck
pub struct Workers {
    root: PathBuf,
    slots: Vec<Mutex<Option<(String, Session)>>>,
    loads: AtomicUsize,
    restarted: AtomicUsize,
    whole: AtomicUsize,
}

impl Workers {
    pub fn new(root: &Path, count: usize) -> Workers {
        let slots = (0..count.max(1)).map(|_| Mutex::new(None)).collect();
        Workers { root: root.to_path_buf(), slots, loads: AtomicUsize::new(0), restarted: AtomicUsize::new(0), whole: AtomicUsize::new(0) }
    }

    fn slot(&self) -> (usize, &Mutex<Option<(String, Session)>>) {
        let index = rayon::current_thread_index().unwrap_or(0) % self.slots.len();
        (index, &self.slots[index])
    }

    /// Run `work` in this worker's session for `deck`
    pub fn with_session<T>(&self, deck: &str, work: impl FnOnce(&mut Session) -> Result<T>) -> Result<T> {
        let (index, slot) = self.slot();
        let mut guard = slot.lock().unwrap_or_else(PoisonError::into_inner);
        if guard.as_ref().map(|(loaded, _)| loaded.as_str()) != Some(deck) {
            // stop the old session before the new one takes the folder
            *guard = None;
            let session = Session::start(deck, &self.root.join(format!("worker-{}", index)))?;
            self.loads.fetch_add(1, Ordering::Relaxed);
            *guard = Some((deck.to_string(), session));
        }
        let (_, session) = guard.as_mut().expect("a session was just started");
        let before = session.trials;
        let result = work(session);
        self.restarted.fetch_add(session.trials.restarted - before.restarted, Ordering::Relaxed);
        self.whole.fetch_add(session.trials.whole - before.whole, Ordering::Relaxed);
        result
    }

    /// Drop this worker's session, so that the next trial starts afresh
    pub fn reset(&self) {
        let (_, slot) = self.slot();
        *slot.lock().unwrap_or_else(PoisonError::into_inner) = None;
    }

    pub fn model_loads(&self) -> usize {
        self.loads.load(Ordering::Relaxed)
    }

    /// Trials of every session so far, restarted and whole
    pub fn trials(&self) -> TrialCounts {
        TrialCounts { restarted: self.restarted.load(Ordering::Relaxed), whole: self.whole.load(Ordering::Relaxed) }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::solver::Waveform;
    use std::collections::BTreeMap;

    /// A trial of two inputs: A steps at 1 ns, B stays low; the output Y falls at 1.2 ns
    fn synthetic() -> (TrialStimulus, String) {
        let mut waves = BTreeMap::new();
        waves.insert("A".to_string(), Waveform { points: vec![(0.0, 0.0), (1e-9, 0.0), (1.05e-9, 1.8)] });
        waves.insert("B".to_string(), Waveform { points: vec![(0.0, 0.0)] });
        let stimulus = TrialStimulus { waves, times: [1.025e-9, 1.1e-9], first_start: 1e-9, last_end: 1.05e-9 };
        let stop = stop_time(&stimulus);
        let mut text = String::from(" time v(y) v(xdut.n1) v(a) v(b)\n");
        let mut k = 0;
        loop {
            let time = (k as f64 * 5e-12).min(stop);
            let a = ((time - 1e-9) / 50e-12).clamp(0.0, 1.0) * 1.8;
            let y = 1.8 - ((time - 1.15e-9) / 100e-12).clamp(0.0, 1.0) * 1.8;
            text += &format!(" {:e} {:e} {:e} {:e} 0\n", time, y, 1.8 - y, a);
            if time >= stop {
                break;
            }
            k += 1;
        }
        (stimulus, text)
    }

    #[test]
    fn reads_a_trial_and_refuses_bad_ones() {
        let (stimulus, good) = synthetic();
        let held = vec!["y".to_string(), "xdut.n1".to_string()];
        let trace = read_trial(&parse_wrdata(&good).unwrap(), &stimulus, 0.0, "Y", &held, 1.8).unwrap();
        assert!(trace.time[0] >= stimulus.first_start && trace.last_crossing(0.9, false).is_some());
        println!("the trial reads from {:.3} ns, {} points", trace.time[0] * 1e9, trace.time.len());

        // garbled files
        println!("garbled number, short row, empty file, missing file");
        let folder = std::env::temp_dir().join(format!("taildelay-garbled-trial-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(TRIAL_FILE);
        std::fs::write(&path, &good).unwrap();
        assert!(read_trial_file(&path, &stimulus, "Y", &held, 1.8).is_ok());
        for bad in [good.replacen("0\n", "zero\n", 3), format!("{} 5e-9 1.8\n", good), String::new()] {
            std::fs::write(&path, &bad).unwrap();
            assert!(read_trial_file(&path, &stimulus, "Y", &held, 1.8).is_err());
        }
        std::fs::remove_file(&path).unwrap();
        assert!(read_trial_file(&path, &stimulus, "Y", &held, 1.8).is_err());
        std::fs::remove_dir_all(&folder).ok();

        println!("a missing column, an input off its PWL, a held node off its rail, a run that stops early");
        let waves = parse_wrdata(&good).unwrap();
        assert!(read_trial(&waves, &stimulus, 0.0, "nokit_pin", &held, 1.8).is_err());
        assert!(read_trial(&waves, &stimulus, 0.0, "Y", &["xdut.nokit".to_string()], 1.8).is_err());
        let mut moved = stimulus.clone();
        moved.waves.get_mut("A").unwrap().points[1].0 = 1.01e-9;
        assert!(read_trial(&waves, &moved, 0.0, "Y", &held, 1.8).is_err());
        let near: Vec<usize> = (0..waves.time.len()).filter(|&k| (waves.time[k] - stimulus.first_start).abs() < 6e-12).collect();
        for (level, passes) in [(1.01e-3, false), (0.99e-3, true), (1.8 - 1.01e-3, false), (1.8 - 0.99e-3, true)] {
            let mut off_rail = waves.clone();
            near.iter().for_each(|&k| off_rail.columns[1][k] = level);
            assert_eq!(read_trial(&off_rail, &stimulus, 0.0, "Y", &held, 1.8).is_ok(), passes, "{} V", level);
        }
        let mut early = waves.clone();
        let keep = early.time.len() - 2;
        early.time.truncate(keep);
        early.columns.iter_mut().for_each(|column| column.truncate(keep));
        assert!(read_trial(&early, &stimulus, 0.0, "Y", &held, 1.8).is_err());
    }

    #[test]
    fn failed_command_fails_the_runner() {
        // a deck without the cell's sources refuses the alter, and the last trial's file is gone
        let fixture = crate::testing::fixture();
        let setup = fixture.setup(0);
        let folder = std::env::temp_dir().join(format!("taildelay-no-trial-{}", std::process::id()));
        let mut session = Session::start("* empty deck\nr1 a 0 1k\n.end\n", &folder).unwrap();
        std::fs::write(folder.join(TRIAL_FILE), "stale").unwrap();
        let spec = &setup.spec.constraints[0];
        let stimulus = setup.trial_stimulus(spec.plan(true).unwrap(), &spec.events(true).unwrap(), [35e-12; 2], 0.0).unwrap();
        let result = ngspice_trial(&mut session, &setup, &stimulus, "Q");
        println!("{:#}", result.as_ref().err().unwrap());
        assert!(result.is_err());
        assert!(!folder.join(TRIAL_FILE).exists(), "the stale file was removed before the trial");
        drop(session);
        std::fs::remove_dir_all(&folder).ok();
    }

    /// Largest difference between the output's threshold crossings of two traces, and whether they cross alike
    fn crossing_gap(whole: &Trace, restarted: &Trace, supply: f64) -> Option<f64> {
        let mut gap = 0.0f64;
        for share in [0.1, 0.5, 0.9] {
            for rising in [true, false] {
                let (a, b) = (whole.crossings(share * supply, rising), restarted.crossings(share * supply, rising));
                if a.len() != b.len() {
                    return None;
                }
                gap = a.iter().zip(&b).map(|(a, b)| (a - b).abs()).fold(gap, f64::max);
            }
        }
        Some(gap)
    }

    #[test]
    fn restarted_trials_match_whole_ones() {
        // dlxtn_1's D setup settles from the operating point alone, its GATE_N pulse through two presets
        let fixture = crate::testing::fixture();
        let setup = fixture.setup(0);
        let root = std::env::temp_dir().join(format!("taildelay-restart-{}", std::process::id()));
        let plain = trial_deck(&setup, LOAD).unwrap();
        let mut whole_session = Session::start(&plain, &root.join("whole")).unwrap();
        let mut restart_session = Session::start(&restart_deck(&plain, setup.spec, setup.cell).unwrap(), &root.join("restart")).unwrap();
        let mut worst = 0.0f64;
        let (mut whole_seconds, mut restart_seconds, mut trials) = (0.0, 0.0, 0);
        for (pin, timing_type, rising) in [("D", "setup_rising", true), ("GATE_N", "min_pulse_width", false)] {
            let spec = setup.spec.constraints.iter().find(|spec| spec.pin == pin && spec.timing_type == timing_type).unwrap();
            let events = spec.events(rising).unwrap();
            let slews = setup.event_slews(spec, &events, 35e-12, 35e-12);
            let found = setup.constraint_point(spec, rising, 35e-12, 35e-12, LOAD).unwrap();
            for (plan, state) in spec.plans(rising).into_iter().zip(&found.states) {
                for step in [-3e-12, -0.05e-12, 0.0, 0.05e-12, 3e-12] {
                    let offset = state.value + step;
                    let Some(stimulus) = setup.trial_stimulus(plan, &events, slews, offset) else { continue };
                    let started = std::time::Instant::now();
                    let path = run_trial(&mut whole_session, &setup, &stimulus).unwrap();
                    let whole = read_trial_file(&path, &stimulus, &plan.output, &held_nodes(setup.spec), setup.supply).unwrap();
                    whole_seconds += started.elapsed().as_secs_f64();
                    let started = std::time::Instant::now();
                    let restarted = ngspice_trial(&mut restart_session, &setup, &stimulus, &plan.output).unwrap();
                    restart_seconds += started.elapsed().as_secs_f64();
                    assert!(restart_session.settled.as_ref().is_some_and(|settled| settled.start.is_some()), "the trial ran whole");
                    trials += 1;
                    let gap = crossing_gap(&whole, &restarted, setup.supply);
                    println!("{} {} at {:.3} ps: crossings {:?} ps apart, {} and {} points", spec.name(), if rising { "rise" } else { "fall" }, offset * 1e12, gap.map(|gap| gap * 1e12), whole.time.len(), restarted.time.len());
                    worst = worst.max(gap.expect("both trials cross the same thresholds as often"));
                }
            }
        }
        println!("{} trials: whole {:.2} s, restarted {:.2} s with the settles of three plans; crossings at most {:.5} ps apart", trials, whole_seconds, restart_seconds, worst * 1e12);
        drop(whole_session);
        drop(restart_session);
        std::fs::remove_dir_all(&root).ok();
        assert!(trials >= 10 && worst <= 0.01e-12, "{} trials, {:e} s", trials, worst);
    }

    #[test]
    fn a_later_first_event_settles_afresh() {
        // design review H1: a trial whose first edge starts 100 ps later must not restart from this prefix
        let (stimulus, _) = synthetic();
        let mut later = stimulus.clone();
        later.waves.get_mut("A").unwrap().points = vec![(0.0, 0.0), (1.1e-9, 0.0), (1.15e-9, 1.8)];
        later.first_start = 1.1e-9;
        println!("the same inputs with the first edge at 1.0 ns and at 1.1 ns");
        assert_ne!(settled_key(&stimulus).unwrap(), settled_key(&later).unwrap());
        println!("and the same prefix with another later edge shares it");
        let mut other_end = stimulus.clone();
        other_end.waves.get_mut("B").unwrap().points = vec![(0.0, 0.0), (1.3e-9, 0.0), (1.35e-9, 1.8)];
        assert_eq!(settled_key(&stimulus).unwrap(), settled_key(&other_end).unwrap());
    }

    #[test]
    fn restart_refuses_a_moving_input_and_a_deck_without_end() {
        let (stimulus, _) = synthetic();
        assert!(settled_key(&stimulus).is_ok());
        println!("a first event while A ramps, a first event at time 0, and a deck that does not end");
        let mut moving = stimulus.clone();
        moving.first_start = 1.02e-9;
        assert!(settled_key(&moving).is_err());
        moving.first_start = 0.0;
        assert!(settled_key(&moving).is_err());
        let shifted = shifted_waves(&stimulus, 0.5e-9).unwrap();
        assert_eq!(shifted["A"].points[0], (0.0, 0.0));
        assert!((shifted["A"].points[1].0 - 0.5e-9).abs() < 1e-21 && shifted["B"].points.len() == 1);
        let fixture = crate::testing::fixture();
        let setup = fixture.setup(0);
        let deck = trial_deck(&setup, LOAD).unwrap();
        let restart = restart_deck(&deck, setup.spec, setup.cell).unwrap();
        assert!(restart.contains(".ic v(q)={start_0}") && restart.contains("v(xdut.a_560_47#)") && restart.ends_with(".end\n"));
        assert!(restart_deck(deck.trim_end().trim_end_matches(".end"), setup.spec, setup.cell).is_err());
    }

    /// A settle's time points: a climb from 0.01 ps to the largest step, quiet steps, a landing on the window
    /// corner at 4 ns, a climb from 0.5 ps and quiet steps to the first event at 5 ns
    fn settle_grid(quiet_after_window: bool) -> (Vec<f64>, usize) {
        let mut time = vec![0.0];
        let mut step = 0.01e-12;
        let push = |time: &mut Vec<f64>, step: f64| {
            let next = time.last().unwrap() + step;
            time.push(next);
        };
        push(&mut time, step);
        push(&mut time, step);
        while time.last().unwrap() + MAX_STEP < 4e-9 {
            step = (2.0 * step).min(MAX_STEP);
            push(&mut time, step);
        }
        time.push(4e-9);
        step = 0.5e-12;
        while time.last().unwrap() + step < 5e-9 {
            push(&mut time, step);
            step = if quiet_after_window { (2.0 * step).min(MAX_STEP) } else { 3e-12 };
        }
        time.push(5e-9);
        let event = time.len() - 1;
        (time, event)
    }

    #[test]
    fn restart_joins_the_settle_at_the_largest_step() {
        let (time, event) = settle_grid(true);
        let (start, joined) = restart_point(&time, event, 4e-9).unwrap();
        println!("restart at {:.4} ps, joining the settle {:.4} ps before the first event", start * 1e12, (5e-9 - time[joined]) * 1e12);
        assert_eq!(joined, event - JOINED_STEPS - 1);
        assert!((time[joined] - start - 5.12e-12).abs() < 1e-18);
        assert!((time[event - 1] - time[joined] - JOINED_STEPS as f64 * MAX_STEP).abs() < 1e-18);

        println!("steps under the largest step before the first event, and a settle too short to climb");
        let (slow, event) = settle_grid(false);
        assert!(restart_point(&slow, event, 4e-9).is_none());
        let short: Vec<f64> = (0..5).map(|k| k as f64 * 0.01e-12).collect();
        assert!(restart_point(&short, 4, 0.0).is_none());
    }

    #[test]
    fn start_and_time_points_just_inside_and_past() {
        let nodes = vec!["q".to_string(), "xdut.a_1#".to_string()];
        let saved = [1.8, 3.5e-9];
        println!("a start {:e} V off, then just past, a missing value and a NaN", START_VOLTS);
        assert!(check_start(&nodes, &saved, &[1.8 - 0.99 * START_VOLTS, 3.5e-9]).is_ok());
        assert!(check_start(&nodes, &saved, &[1.8, 3.5e-9 + 1.01 * START_VOLTS]).is_err());
        assert!(check_start(&nodes, &saved, &[1.8]).is_err());
        assert!(check_start(&nodes, &saved, &[f64::NAN, 3.5e-9]).is_err());

        let grid: Vec<f64> = (0..6).map(|k| 4.9775e-9 + k as f64 * MAX_STEP).collect();
        let mut time: Vec<f64> = vec![4.95e-9, 4.97e-9];
        time.extend(&grid);
        time.push(5.1e-9);
        println!("time points {:e} s off the settle's, then just past, one short, and an empty grid", GRID_SECONDS);
        assert!(retraces(&time, &grid));
        let mut near = time.clone();
        near[4] += 0.9 * GRID_SECONDS;
        assert!(retraces(&near, &grid));
        near[4] += 0.2 * GRID_SECONDS;
        assert!(!retraces(&near, &grid));
        assert!(!retraces(&time[..time.len() - 2], &grid));
        assert!(!retraces(&time, &[]));
    }

    #[test]
    fn printed_values_refuse_a_missing_twice_or_garbled_value() {
        let names = vec!["v(q)".to_string(), "v(xdut.a_1#)".to_string()];
        let good = "ngspice 4 -> print v(q) v(xdut.a_1#)\nv(q) = 1.8e+00\nv(xdut.a_1#) = 3.5e-09\n";
        assert_eq!(printed_values(good, &names).unwrap(), vec![1.8, 3.5e-9]);
        for bad in [good.replace("v(q) = 1.8e+00\n", ""), format!("{}v(q) = 1.7e+00\n", good), good.replace("3.5e-09", "3.5e-O9"), good.replace("3.5e-09", "nan")] {
            println!("{:?}", bad.lines().skip(1).collect::<Vec<_>>());
            assert!(printed_values(&bad, &names).is_err());
        }
    }

    #[test]
    fn deck_follows_the_subcircuit() {
        let fixture = crate::testing::fixture();
        let setup = fixture.setup(1);
        let deck = trial_deck(&setup, LOAD).unwrap();
        println!("{}", deck.lines().filter(|line| line.starts_with("xdut") || line.starts_with("vin") || line.starts_with(".save")).collect::<Vec<_>>().join("\n"));
        assert!(deck.starts_with("* taildelay constraint trial\n") && !deck.contains("{{"));
        assert!(deck.contains("xdut clk gate vgnd vnb vpb vpwr gclk sky130_fd_sc_hd__dlclkp_1"));
        assert!(deck.contains("vin_clk clk 0 pwl(0 0)") && deck.contains("vin_gate gate 0 pwl(0 0)"));
        assert!(deck.contains("cload_gclk gclk 0 5.0") && deck.contains("vsupply_vpwr vpwr 0 1.8"));
        assert!(deck.contains("v(xdut.a_476_413#)"));
        assert!(trial_deck(&setup, 0.0).is_err());
    }

}
