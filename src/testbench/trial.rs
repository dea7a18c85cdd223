//! Constraint trials in ngspice

use super::arc::{check_wave, measure_edge, netlist_values, trace};
use crate::arcs::constraint::{TrialStimulus, OBSERVE};
use crate::arcs::run::{Setup, HELD_VOLTS};
use crate::arcs::CellSpec;
use crate::arcs::grid::LOAD_FIRST;
use crate::measure::{EdgeTiming, Trace};
use crate::netlist::Cell;
use crate::spice::deck::{number, render, CONSTRAINT_TRIAL, STEP};
use crate::spice::pipe::Session;
use crate::spice::wrdata::{parse_wrdata, read_wrdata, Waves};
use anyhow::{bail, Context, Result};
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

/// Commands of one trial: every input's PWL replaced, the transient, its output written, the plot freed
pub fn trial_commands(setup: &Setup, stimulus: &TrialStimulus) -> Result<String> {
    let inputs = setup.spec.inputs();
    if let Some(stranger) = stimulus.waves.keys().find(|pin| !inputs.contains(&pin.as_str())) {
        bail!("{} is not an input of {}", stranger, setup.spec.name);
    }
    let mut text = String::new();
    for pin in inputs {
        let wave = stimulus.waves.get(pin).with_context(|| format!("the trial gives no waveform for {}", pin))?;
        check_wave(pin, wave)?;
        let points: Vec<String> = wave.points.iter().map(|(time, volts)| format!("{:e} {:e}", time, volts)).collect();
        let _ = writeln!(text, "alter @vin_{}[pwl] = [ {} ]", pin.to_lowercase(), points.join(" "));
    }
    let saves: Vec<String> = saved_nodes(setup.spec).iter().map(|node| format!("v({})", node)).collect();
    let _ = writeln!(text, "set wr_singlescale\nset wr_vecnames");
    let _ = writeln!(text, "tran {} {} 0 {}", number(STEP), number(stop_time(stimulus)), number(MAX_STEP));
    let _ = writeln!(text, "wrdata {} {}", TRIAL_FILE, saves.join(" "));
    let _ = writeln!(text, "destroy all");
    Ok(text)
}

/// The output from the first event on, after checking that the run covers the trial, that every input
/// followed its PWL and that the held nodes sit at a rail when the first event starts
pub fn read_trial(waves: &Waves, stimulus: &TrialStimulus, output: &str, held: &[String], supply: f64) -> Result<Trace> {
    let stop = stop_time(stimulus);
    let last = *waves.time.last().context("the trial wrote no rows")?;
    if last < stop - STEP {
        bail!("the trial ends at {:.4} ns, before its stop at {:.4} ns", last * 1e9, stop * 1e9);
    }

    // every input followed its PWL
    for (pin, wave) in &stimulus.waves {
        let input = trace(waves, &pin.to_lowercase(), 0.0)?;
        for &(time, volts) in &wave.points {
            let seen = input.at(time);
            if (seen - volts).abs() > INPUT_VOLTS {
                bail!("input {} is {:.4} V at {:.4} ns, where its PWL gives {:.4} V", pin, seen, time * 1e9, volts);
            }
        }
    }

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

/// One trial in a session whose deck is `trial_deck` of the same cell
pub fn ngspice_trial(session: &mut Session, setup: &Setup, stimulus: &TrialStimulus, output: &str) -> Result<Trace> {
    let path = run_trial(session, setup, stimulus)?;
    read_trial_file(&path, stimulus, output, &held_nodes(setup.spec), setup.supply)
}

/// Run one trial's commands in a session and return the path of its wrdata output
pub fn run_trial(session: &mut Session, setup: &Setup, stimulus: &TrialStimulus) -> Result<PathBuf> {
    let path = session.folder().join(TRIAL_FILE);

    // remove the last trial's output, so a run that writes nothing cannot pass for this one
    match std::fs::remove_file(&path) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => {
            return Err(error).with_context(|| format!("removing {}", path.display()));
        }
        _ => {}
    }
    session.command(&trial_commands(setup, stimulus)?)?;
    Ok(path)
}

/// `read_trial` on a wrdata file
pub fn read_trial_file(path: &Path, stimulus: &TrialStimulus, output: &str, held: &[String], supply: f64) -> Result<Trace> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let waves = parse_wrdata(&text).with_context(|| format!("parsing {}", path.display()))?;
    read_trial(&waves, stimulus, output, held, supply).with_context(|| format!("in {}", path.display()))
}

/// Delay and slew of one arc edge in an ngspice session whose deck is the trial deck of the same cell, with
/// the measured output loaded by `load` for this run and the other outputs left at the trial load
pub fn ngspice_edge(session: &Mutex<Session>, setup: &Setup, related: &str, rising: bool, slew: f64, load: f64) -> Result<EdgeTiming> {
    let arc = setup
        .spec
        .arcs
        .iter()
        .find(|arc| arc.related == related)
        .with_context(|| format!("{} has no arc from {}", setup.spec.name, related))?;
    let plan = arc.plan(rising);
    let stimulus = setup.stimulus(plan, slew);
    let trial = TrialStimulus {
        waves: stimulus.waves.clone(),
        times: [stimulus.edge_time, stimulus.edge_time],
        first_start: stimulus.edge_start,
        last_end: stimulus.edge_end,
    };
    let output = arc.pin.to_lowercase();
    let mut session = lock(session)?;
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
}

impl Workers {
    pub fn new(root: &Path, count: usize) -> Workers {
        let slots = (0..count.max(1)).map(|_| Mutex::new(None)).collect();
        Workers { root: root.to_path_buf(), slots, loads: AtomicUsize::new(0) }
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
        work(session)
    }

    /// Drop this worker's session, so that the next trial starts afresh
    pub fn reset(&self) {
        let (_, slot) = self.slot();
        *slot.lock().unwrap_or_else(PoisonError::into_inner) = None;
    }

    pub fn model_loads(&self) -> usize {
        self.loads.load(Ordering::Relaxed)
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
        let trace = read_trial(&parse_wrdata(&good).unwrap(), &stimulus, "Y", &held, 1.8).unwrap();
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
        assert!(read_trial(&waves, &stimulus, "nokit_pin", &held, 1.8).is_err());
        assert!(read_trial(&waves, &stimulus, "Y", &["xdut.nokit".to_string()], 1.8).is_err());
        let mut moved = stimulus.clone();
        moved.waves.get_mut("A").unwrap().points[1].0 = 1.01e-9;
        assert!(read_trial(&waves, &moved, "Y", &held, 1.8).is_err());
        let near: Vec<usize> = (0..waves.time.len()).filter(|&k| (waves.time[k] - stimulus.first_start).abs() < 6e-12).collect();
        for (level, passes) in [(1.01e-3, false), (0.99e-3, true), (1.8 - 1.01e-3, false), (1.8 - 0.99e-3, true)] {
            let mut off_rail = waves.clone();
            near.iter().for_each(|&k| off_rail.columns[1][k] = level);
            assert_eq!(read_trial(&off_rail, &stimulus, "Y", &held, 1.8).is_ok(), passes, "{} V", level);
        }
        let mut early = waves.clone();
        let keep = early.time.len() - 2;
        early.time.truncate(keep);
        early.columns.iter_mut().for_each(|column| column.truncate(keep));
        assert!(read_trial(&early, &stimulus, "Y", &held, 1.8).is_err());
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
