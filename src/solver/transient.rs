//! Newton and trapezoidal integration

use super::circuit::{Assembly, Circuit};
use crate::device::Evaluation;
use super::dense::Dense;
use anyhow::{bail, Result};

/// Every limit of a run; all are counts or sizes, none is a wall-clock time
#[derive(Clone, Debug)]
pub struct Options {
    pub min_step: f64,
    pub max_step: f64,
    pub max_steps: usize,
    pub newton_iterations: usize,
    /// largest change of any node in one Newton iteration
    pub newton_volts: f64,
    /// largest change of any node over one time step
    pub step_volts: f64,
    /// local truncation error allowed per step, in volts of the node
    pub error_volts: f64,
    pub converged_volts: f64,
    /// first step after a breakpoint
    pub breakpoint_step: f64,
    /// terminal movement from a device's last evaluation below which it is carried on that evaluation's
    /// linearisation instead of being looked up again; zero evaluates every device at every iteration
    pub bypass_volts: f64,
    /// step ceiling where every source stays flat up to the next breakpoint and no node moved more than
    /// quiet_volts over the last step; no higher than max_step unless a caller raises it
    pub quiet_step: f64,
    pub quiet_volts: f64,
}

impl Default for Options {
    fn default() -> Options {
        Options {
            min_step: 0.05e-12,
            max_step: 20e-12,
            max_steps: 200_000,
            newton_iterations: 50,
            newton_volts: 0.1,
            step_volts: 0.05,
            error_volts: 0.5e-3,
            converged_volts: 1e-6,
            breakpoint_step: 0.5e-12,
            bypass_volts: 2e-3,
            quiet_step: 20e-12,
            quiet_volts: 1e-3,
        }
    }
}

impl Options {
    /// The step ceiling after a step whose largest node change was `last_change`, with every source flat or not
    /// up to the next breakpoint
    pub fn ceiling(&self, still: bool, last_change: f64) -> f64 {
        if still && last_change <= self.quiet_volts {
            self.quiet_step.max(self.max_step)
        } else {
            self.max_step
        }
    }
}

/// What the observer wants after each accepted point
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Control {
    Continue,
    Stop,
}

#[derive(Clone, Debug, Default)]
pub struct Statistics {
    pub steps: usize,
    pub rejected: usize,
    pub iterations: usize,
    pub evaluations: usize,
    /// device evaluations carried on a device's own linearisation instead
    pub bypassed: usize,
}

struct Workspace {
    assembly: Assembly,
    volts: Vec<f64>,
    jacobian: Dense,
    residual: Vec<f64>,
    delta: Vec<f64>,
}

impl Workspace {
    fn new(size: usize, options: &Options) -> Workspace {
        Workspace { assembly: Assembly::new(size, options.bypass_volts), volts: Vec::new(), jacobian: Dense::new(size), residual: vec![0.0; size], delta: vec![0.0; size] }
    }

    /// Newton correction from the filled Jacobian and residual; false where the matrix is singular
    fn correction(&mut self) -> bool {
        if !self.jacobian.factor() {
            return false;
        }
        for (delta, residual) in self.delta.iter_mut().zip(&self.residual) {
            *delta = -residual;
        }
        self.jacobian.solve(&mut self.delta);
        true
    }

    /// Largest correction and its node; NaN wins so that it is caught
    fn largest(&self) -> (f64, usize) {
        let mut best = (0.0f64, 0usize);
        for (node, value) in self.delta.iter().enumerate() {
            let magnitude = value.abs();
            if magnitude.is_nan() {
                return (magnitude, node);
            }
            if magnitude > best.0 {
                best = (magnitude, node);
            }
        }
        best
    }
}

/// DC operating point with the sources at `time`: Newton with a residual line search, and gmin
/// stepping from 1e-3 S down to 1e-12 S in steps that shrink where a level does not converge
pub fn operating_point(circuit: &Circuit, time: f64, options: &Options, start: Option<&[f64]>) -> Result<Vec<f64>> {
    let n = circuit.free;
    let supply = circuit.sources.iter().map(|source| source.at(time)).fold(0.0, f64::max);
    let mut free: Vec<f64> = match start {
        Some(values) => values.to_vec(),
        None => vec![supply / 2.0; n],
    };
    let mut work = Workspace::new(n, options);
    let mut extra = 1e-3;
    if !newton_dc(circuit, &mut work, &mut free, time, extra, options)? {
        bail!("operating point did not converge at gmin {:.0e} S", extra);
    }
    let mut factor = 10.0f64;
    let mut levels = 0;
    while extra > 0.0 {
        levels += 1;
        if levels > 200 {
            bail!("gmin stepping took more than 200 levels");
        }
        let next = if extra / factor < 1e-12 { 0.0 } else { extra / factor };
        let mut trial = free.clone();
        if newton_dc(circuit, &mut work, &mut trial, time, next, options)? {
            free = trial;
            extra = next;
            factor = (factor * 2.0).min(10.0);
        } else {
            factor = factor.sqrt();
            if factor < 1.05 {
                bail!("gmin stepping stalled at {:.2e} S", extra);
            }
        }
    }
    Ok(free)
}

/// Newton on the DC currents with `extra` siemens from each node to ground; Ok(false) where it does not converge
fn newton_dc(circuit: &Circuit, work: &mut Workspace, free: &mut [f64], time: f64, extra: f64, options: &Options) -> Result<bool> {
    let n = circuit.free;
    let residual_at = |work: &mut Workspace, free: &[f64], into: &mut Vec<f64>| -> bool {
        circuit.voltages(free, time, &mut work.volts);
        if circuit.assemble(&work.volts, &mut work.assembly).is_err() {
            return false;
        }
        into.clear();
        into.extend((0..n).map(|node| work.assembly.current[node] + extra * free[node]));
        true
    };
    let norm = |residual: &[f64]| residual.iter().map(|value| value * value).sum::<f64>();
    let mut residual = Vec::with_capacity(n);
    let mut next = Vec::with_capacity(n);
    let mut trial = vec![0.0; n];
    if !residual_at(work, free, &mut residual) {
        return Ok(false);
    }
    for _ in 0..options.newton_iterations {
        work.jacobian.values.copy_from_slice(&work.assembly.conductance);
        for node in 0..n {
            work.jacobian.values[node * n + node] += extra;
        }
        work.residual.copy_from_slice(&residual);
        if !work.correction() {
            return Ok(false);
        }
        let (largest, _) = work.largest();
        if !largest.is_finite() {
            return Ok(false);
        }
        if largest < options.converged_volts * 0.1 {
            for node in 0..n {
                free[node] += work.delta[node];
            }
            return Ok(true);
        }

        // halve the step until the residual falls; an iterate off the table counts as a rise
        let cap = if largest > 0.5 { 0.5 / largest } else { 1.0 };
        let before = norm(&residual);
        let mut scale = cap;
        let mut accepted = false;
        for _ in 0..12 {
            for node in 0..n {
                trial[node] = free[node] + scale * work.delta[node];
            }
            if residual_at(work, &trial, &mut next) && (norm(&next) < before || scale * largest < options.converged_volts) {
                free.copy_from_slice(&trial);
                std::mem::swap(&mut residual, &mut next);
                accepted = true;
                break;
            }
            scale /= 2.0;
        }
        if !accepted {
            return Ok(false);
        }
    }
    Ok(false)
}

/// Integrate from `start` to `stop`; the observer sees every accepted point (time, every node voltage)
pub fn transient(
    circuit: &Circuit,
    initial: &[f64],
    start: f64,
    stop: f64,
    options: &Options,
    observer: &mut dyn FnMut(f64, &[f64]) -> Control,
) -> Result<Statistics> {
    integrate(circuit, Begin::At(initial, start), stop, options, observer, None)
}

/// The same run, saving a checkpoint at the start and after every accepted point until `most` are kept, where
/// the run ends
pub fn transient_kept(
    circuit: &Circuit,
    initial: &[f64],
    start: f64,
    stop: f64,
    options: &Options,
    observer: &mut dyn FnMut(f64, &[f64]) -> Control,
    kept: &mut Vec<Checkpoint>,
    most: usize,
) -> Result<Statistics> {
    integrate(circuit, Begin::At(initial, start), stop, options, observer, Some((kept, most)))
}

/// A run that takes over from the last of `path`, a run of checkpoints from its start whose steps all hold in
/// this circuit (see `resume_point`); the observer first sees each point of the path, as in a run from the start
pub fn transient_resumed(
    circuit: &Circuit,
    path: &[Checkpoint],
    stop: f64,
    options: &Options,
    observer: &mut dyn FnMut(f64, &[f64]) -> Control,
) -> Result<Statistics> {
    let Some(last) = path.last() else {
        bail!("a resumed run needs at least one checkpoint");
    };
    if path.iter().any(|checkpoint| checkpoint.state.free.len() != circuit.free || checkpoint.state.devices.len() != circuit.instances.len()) {
        bail!("a checkpoint does not fit the circuit of {} free nodes and {} devices", circuit.free, circuit.instances.len());
    }
    if !(last.state.time < stop) {
        bail!("the checkpoint at {:.4} ns is not before the stop at {:.4} ns", last.state.time * 1e9, stop * 1e9);
    }
    let mut volts = Vec::with_capacity(circuit.names.len());
    for checkpoint in path {
        circuit.voltages(&checkpoint.state.free, checkpoint.state.time, &mut volts);
        if observer(checkpoint.state.time, &volts) == Control::Stop {
            return Ok(checkpoint.state.statistics.clone());
        }
    }
    integrate(circuit, Begin::From(&last.state), stop, options, observer, None)
}

/// The index of the checkpoint to resume a run of `circuit` to `stop` from: the first whose next step would
/// not be planned as it was in the run that saved it, or the last where every plan holds. Every step before
/// that checkpoint is the same in both runs, so its state is the one a run from the start would reach.
pub fn resume_point(checkpoints: &[Checkpoint], circuit: &Circuit, stop: f64, options: &Options) -> usize {
    let breakpoints = circuit.breakpoints();
    for (index, checkpoint) in checkpoints.iter().enumerate() {
        let time = checkpoint.state.time;
        if !(time < stop) {
            return index.saturating_sub(1);
        }
        let target = breakpoints.iter().copied().find(|&corner| corner > time && corner < stop).unwrap_or(stop);
        let plan = Plan::of(circuit, time, checkpoint.state.step, checkpoint.state.last_change, target, options);
        if plan != checkpoint.plan || (plan.hits && target != checkpoint.target) {
            return index;
        }
    }
    checkpoints.len().saturating_sub(1)
}

/// The first try of the next step from an accepted point: its length, whether it lands on the breakpoint it
/// aims at, and whether every source is flat up to there
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Plan {
    pub step: f64,
    pub hits: bool,
    pub still: bool,
}

impl Plan {
    fn of(circuit: &Circuit, time: f64, step: f64, last_change: f64, target: f64, options: &Options) -> Plan {
        let still = circuit.sources.iter().all(|source| source.at(time) == source.at(target));
        let step = step.clamp(options.min_step, options.ceiling(still, last_change));
        if time + step >= target - 0.01 * options.min_step {
            Plan { step: target - time, hits: true, still }
        } else {
            Plan { step, hits: false, still }
        }
    }
}

/// Everything the integrator carries from one accepted point to the next
#[derive(Clone, Debug)]
struct State {
    time: f64,
    free: Vec<f64>,
    previous_free: Vec<f64>,
    previous_step: f64,
    step: f64,
    after_breakpoint: bool,
    last_change: f64,
    current: Vec<f64>,
    charge: Vec<f64>,
    history: History,
    statistics: Statistics,
    /// each device's last evaluation, on which the next step may carry it
    devices: Vec<Option<([f64; 4], Evaluation)>>,
}

/// The integrator's state at one accepted point, with the breakpoint and plan of its next step
#[derive(Clone, Debug)]
pub struct Checkpoint {
    state: State,
    target: f64,
    plan: Plan,
}

impl Checkpoint {
    pub fn time(&self) -> f64 {
        self.state.time
    }
}

enum Begin<'s> {
    At(&'s [f64], f64),
    From(&'s State),
}

fn integrate(
    circuit: &Circuit,
    begin: Begin,
    stop: f64,
    options: &Options,
    observer: &mut dyn FnMut(f64, &[f64]) -> Control,
    mut kept: Option<(&mut Vec<Checkpoint>, usize)>,
) -> Result<Statistics> {
    let n = circuit.free;
    let mut work = Workspace::new(n, options);

    // state at the start, or the saved one
    let mut state = match begin {
        Begin::At(initial, start) => {
            let free = initial.to_vec();
            circuit.voltages(&free, start, &mut work.volts);
            if let Err(off) = circuit.assemble(&work.volts, &mut work.assembly) {
                bail!("the start point is off the table at {:.4} ns: {}", start * 1e9, off);
            }
            let charge = work.assembly.charge.clone();
            let mut history = History::new(n);
            history.push(start, &charge);
            let state = State {
                time: start,
                previous_free: free.clone(),
                free,
                previous_step: 0.0,
                step: options.breakpoint_step,
                after_breakpoint: true,
                last_change: f64::INFINITY,
                current: work.assembly.current.clone(),
                charge,
                history,
                statistics: Statistics::default(),
                devices: Vec::new(),
            };
            if observer(start, &work.volts) == Control::Stop {
                return Ok(state.statistics);
            }
            state
        }
        Begin::From(saved) => {
            let state = saved.clone();
            work.assembly.cache = state.devices.clone();
            work.assembly.bypassed = state.statistics.bypassed;
            state
        }
    };
    let State { ref mut time, ref mut free, ref mut previous_free, ref mut previous_step, ref mut step, ref mut after_breakpoint, ref mut last_change, ref mut current, ref mut charge, ref mut history, ref mut statistics, .. } = state;
    let breakpoints: Vec<f64> = circuit.breakpoints().into_iter().filter(|&corner| corner > *time && corner < stop).chain([stop]).collect();
    let mut next_breakpoint = 0;
    let mut guess = free.clone();

    // save a checkpoint of the state and the next step's plan
    let save = |kept: &mut Option<(&mut Vec<Checkpoint>, usize)>, state: State, target: f64, work: &Workspace| -> bool {
        let Some((list, most)) = kept else {
            return true;
        };
        if list.len() >= *most {
            return false;
        }
        let plan = Plan::of(circuit, state.time, state.step, state.last_change, target, options);
        let mut state = state;
        state.devices = work.assembly.cache.clone();
        state.statistics.bypassed = work.assembly.bypassed;
        list.push(Checkpoint { state, target, plan });
        true
    };
    if kept.is_some() {
        let snapshot = State { time: *time, free: free.clone(), previous_free: previous_free.clone(), previous_step: *previous_step, step: *step, after_breakpoint: *after_breakpoint, last_change: *last_change, current: current.clone(), charge: charge.clone(), history: history.clone(), statistics: statistics.clone(), devices: Vec::new() };
        if !save(&mut kept, snapshot, breakpoints[0], &work) {
            statistics.bypassed = work.assembly.bypassed;
            return Ok(statistics.clone());
        }
    }

    while *time < stop {
        if statistics.steps + statistics.rejected >= options.max_steps {
            bail!("step limit of {} reached at {:.4} ns", options.max_steps, *time * 1e9);
        }

        // land exactly on the next breakpoint
        let target = breakpoints[next_breakpoint];
        let Plan { step: planned, hits: hits_breakpoint, .. } = Plan::of(circuit, *time, *step, *last_change, target, options);
        *step = planned;
        let euler = *after_breakpoint;
        let (a, b) = if euler { (*step, 0.0) } else { (*step / 2.0, *step / 2.0) };

        // predict, then Newton
        guess.copy_from_slice(free);
        if *previous_step > 0.0 && !euler {
            let ratio = *step / *previous_step;
            for node in 0..n {
                guess[node] += (free[node] - previous_free[node]) * ratio;
            }
        }
        let outcome = newton(circuit, &mut work, &mut guess, *time + *step, charge, current, a, b, options, statistics);
        if let Err(reason) = outcome {
            statistics.rejected += 1;
            *step /= 4.0;
            if *step < options.min_step {
                bail!("Newton did not converge at {:.4} ns with the least step: {}", (*time + *step) * 1e9, reason);
            }
            continue;
        }

        // local truncation error and voltage change
        let largest_change = (0..n).map(|node| (guess[node] - free[node]).abs()).fold(0.0, f64::max);
        let new_charge = &work.assembly.charge;
        let mut error = 0.0f64;
        if history.len() >= 3 && !euler {
            for node in 0..n {
                let third = history.third_difference(*time + *step, new_charge, node);
                let cap = work.assembly.capacitance_at(node, node).abs().max(0.2e-15);
                error = error.max(step.powi(3) / 12.0 * 6.0 * third.abs() / cap);
            }
        }
        let error_ratio = error / options.error_volts;
        let change_ratio = largest_change / options.step_volts;
        if (error_ratio > 1.5 || change_ratio > 2.0) && *step > options.min_step * 1.01 {
            statistics.rejected += 1;
            let shrink = if error_ratio > 1.5 { 0.9 * error_ratio.cbrt().recip() } else { 0.5 };
            *step = (*step * shrink.clamp(0.1, 0.7)).max(options.min_step);
            continue;
        }

        // accept, but never a solution off the table
        circuit.voltages(&guess, target_time(*time, *step, hits_breakpoint, target), &mut work.volts);
        if let Some(off) = circuit.outside(&work.volts) {
            bail!("the solution at {:.4} ns is off the table: {}", (*time + *step) * 1e9, off);
        }
        std::mem::swap(previous_free, free);
        free.copy_from_slice(&guess);
        *previous_step = *step;
        *last_change = largest_change;
        *time = if hits_breakpoint { target } else { *time + *step };
        current.copy_from_slice(&work.assembly.current);
        charge.copy_from_slice(&work.assembly.charge);
        history.push(*time, charge);
        statistics.steps += 1;
        circuit.voltages(free, *time, &mut work.volts);
        if observer(*time, &work.volts) == Control::Stop {
            break;
        }

        // next step
        let mut grow = 2.0f64;
        if error > 0.0 {
            grow = grow.min(0.9 * (options.error_volts / error).cbrt());
        }
        if largest_change > 0.0 {
            grow = grow.min(options.step_volts / largest_change);
        }
        *step *= grow.max(0.3);
        *after_breakpoint = hits_breakpoint;
        if hits_breakpoint {
            next_breakpoint += 1;
            *step = step.min(options.breakpoint_step);
            history.clear();
            history.push(*time, charge);
        }
        if kept.is_some() && *time < stop {
            let snapshot = State { time: *time, free: free.clone(), previous_free: previous_free.clone(), previous_step: *previous_step, step: *step, after_breakpoint: *after_breakpoint, last_change: *last_change, current: current.clone(), charge: charge.clone(), history: history.clone(), statistics: statistics.clone(), devices: Vec::new() };
            if !save(&mut kept, snapshot, breakpoints[next_breakpoint], &work) {
                break;
            }
        }
    }
    statistics.bypassed = work.assembly.bypassed;
    Ok(statistics.clone())
}

/// The last three accepted charges and their times, newest last, for the truncation error
#[derive(Clone, Debug)]
struct History {
    times: [f64; 3],
    charges: [Vec<f64>; 3],
    count: usize,
}

impl History {
    fn new(size: usize) -> History {
        History { times: [0.0; 3], charges: [vec![0.0; size], vec![0.0; size], vec![0.0; size]], count: 0 }
    }

    fn len(&self) -> usize {
        self.count
    }

    fn clear(&mut self) {
        self.count = 0;
    }

    fn push(&mut self, time: f64, charge: &[f64]) {
        if self.count == 3 {
            self.times.rotate_left(1);
            self.charges.rotate_left(1);
            self.count = 2;
        }
        self.times[self.count] = time;
        self.charges[self.count].copy_from_slice(charge);
        self.count += 1;
    }

    /// Third divided difference of one node's charge over the new point and the last three
    fn third_difference(&self, time: f64, charge: &[f64], node: usize) -> f64 {
        let t = [time, self.times[2], self.times[1], self.times[0]];
        let q = [charge[node], self.charges[2][node], self.charges[1][node], self.charges[0][node]];
        let d1 = [(q[0] - q[1]) / (t[0] - t[1]), (q[1] - q[2]) / (t[1] - t[2]), (q[2] - q[3]) / (t[2] - t[3])];
        let d2 = [(d1[0] - d1[1]) / (t[0] - t[2]), (d1[1] - d1[2]) / (t[1] - t[3])];
        (d2[0] - d2[1]) / (t[0] - t[3])
    }
}

fn target_time(time: f64, step: f64, hits_breakpoint: bool, target: f64) -> f64 {
    if hits_breakpoint {
        target
    } else {
        time + step
    }
}

#[allow(clippy::too_many_arguments)]
fn newton(
    circuit: &Circuit,
    work: &mut Workspace,
    free: &mut [f64],
    time: f64,
    charge: &[f64],
    current: &[f64],
    a: f64,
    b: f64,
    options: &Options,
    statistics: &mut Statistics,
) -> Result<(), String> {
    let n = circuit.free;
    let mut last = 0.0f64;
    let mut last_node = 0;
    for _ in 0..options.newton_iterations {
        statistics.iterations += 1;
        circuit.voltages(free, time, &mut work.volts);
        statistics.evaluations += 1;
        if let Err(off) = circuit.assemble(&work.volts, &mut work.assembly) {
            return Err(format!("an iterate left the table: {}", off));
        }

        // residual in charge: q - q_n + a f + b f_n
        let assembly = &work.assembly;
        for node in 0..n {
            work.residual[node] = assembly.charge[node] - charge[node] + a * assembly.current[node] + b * current[node];
        }
        for ((cell, capacitance), conductance) in work.jacobian.values.iter_mut().zip(&assembly.capacitance).zip(&assembly.conductance) {
            *cell = capacitance + a * conductance;
        }
        if !work.correction() {
            return Err("the matrix is singular".to_string());
        }
        let (largest, node) = work.largest();
        if !largest.is_finite() {
            return Err("a correction is not finite".to_string());
        }
        last = largest;
        last_node = node;

        // a correction this small is taken with the linearised currents and charges, saving an evaluation
        if largest < options.converged_volts {
            let assembly = &mut work.assembly;
            for node in 0..n {
                let row = &assembly.conductance[node * n..node * n + n];
                let current_change: f64 = row.iter().zip(&work.delta).map(|(g, d)| g * d).sum();
                let row = &assembly.capacitance[node * n..node * n + n];
                let charge_change: f64 = row.iter().zip(&work.delta).map(|(c, d)| c * d).sum();
                assembly.current[node] += current_change;
                assembly.charge[node] += charge_change;
            }
            for node in 0..n {
                free[node] += work.delta[node];
            }
            return Ok(());
        }
        for node in 0..n {
            free[node] += work.delta[node].clamp(-options.newton_volts, options.newton_volts);
        }
    }
    Err(format!(
        "no convergence in {} iterations, the last correction {:.3e} V at {}",
        options.newton_iterations, last, circuit.names[last_node]
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn quiet_ceiling_just_inside_and_past_its_limits() {
        let options = Options { quiet_step: 200e-12, ..Options::default() };
        let volts = options.quiet_volts;
        println!("still sources and a last change just inside {:.1} mV take the quiet ceiling", volts * 1e3);
        assert_eq!(options.ceiling(true, 0.99 * volts), 200e-12);
        assert_eq!(options.ceiling(true, 0.0), 200e-12);
        println!("a change just past it, a moving source, or no step yet keep the ordinary ceiling");
        assert_eq!(options.ceiling(true, 1.01 * volts), options.max_step);
        assert_eq!(options.ceiling(false, 0.0), options.max_step);
        assert_eq!(options.ceiling(true, f64::INFINITY), options.max_step);
        assert_eq!(options.ceiling(true, f64::NAN), options.max_step);
        println!("the default options never raise the ceiling, and a quiet step under max_step does not lower it");
        assert_eq!(Options::default().ceiling(true, 0.0), Options::default().max_step);
        assert_eq!(Options { quiet_step: 1e-12, ..Options::default() }.ceiling(true, 0.0), Options::default().max_step);
    }
}
