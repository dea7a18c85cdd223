//! Solver against ngspice on one point

use crate::arcs::grid::first_grid;
use crate::arcs::run::Setup;
use crate::arcs::{ArcSpec, CellSpec};
use crate::spice::wrdata::transient_times;
use crate::spice::runner;
use crate::stats::median;
use crate::testbench::arc::{arc_deck, read_edge};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;
use std::time::Instant;

/// ngspice as the sign-off tool runs it
pub const NGSPICE_OPTIONS: &str = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15";
/// Most time per solver transient
pub const SOLVER_GOAL: f64 = 5e-3;
/// Least ratio of ngspice's transient time to the solver's
pub const SPEED_GOAL: f64 = 200.0;
/// ngspice stops this many output slews after the output's threshold crossing
pub const TAIL_SLEWS: f64 = 3.0;
/// Load on every output other than the measured one, as in characterisation
const OTHER_LOAD: f64 = 0.5e-15;

/// The middle slew and load of a cell's first 7 x 7 delay grid
pub fn middle_point(spec: &CellSpec) -> (f64, f64) {
    let (slews, loads) = first_grid(spec);
    (slews[slews.len() / 2], loads[loads.len() / 2])
}

#[derive(Clone, Debug)]
pub struct BenchReport {
    pub cell: String,
    pub arc: String,
    pub output_rising: bool,
    pub slew: f64,
    pub load: f64,
    pub repeats: usize,
    pub ngspice_version: String,
    /// wall time of each solver run, operating point included
    pub solver_seconds: Vec<f64>,
    /// wall time of each run of the measured edge alone, from the shared settled state
    pub point_seconds: Vec<f64>,
    pub solver_steps: usize,
    pub solver_delay: f64,
    pub solver_slew: f64,
    /// ngspice's own transient time of each run, from its cumulative count
    pub ngspice_seconds: Vec<f64>,
    /// wall time of the whole ngspice session
    pub session_seconds: f64,
    pub ngspice_stop: f64,
    pub ngspice_delay: f64,
    pub ngspice_slew: f64,
}

fn percent(value: f64, reference: f64) -> f64 {
    100.0 * (value - reference) / reference
}

impl BenchReport {
    pub fn solver_median(&self) -> f64 {
        median(&self.solver_seconds).expect("a report holds every run's time")
    }

    pub fn ngspice_median(&self) -> f64 {
        median(&self.ngspice_seconds).expect("a report holds every run's time")
    }

    /// ngspice's transient time over the solver's
    pub fn ratio(&self) -> f64 {
        self.ngspice_median() / self.solver_median()
    }

    /// Session time outside the transients: model load, parsing and setup
    pub fn load_seconds(&self) -> f64 {
        self.session_seconds - self.ngspice_seconds.iter().sum::<f64>()
    }

    pub fn delay_difference(&self) -> f64 {
        percent(self.solver_delay, self.ngspice_delay)
    }

    pub fn slew_difference(&self) -> f64 {
        percent(self.solver_slew, self.ngspice_slew)
    }

    pub fn solver_goal_met(&self) -> bool {
        self.solver_median() <= SOLVER_GOAL
    }

    pub fn speed_goal_met(&self) -> bool {
        self.ratio() >= SPEED_GOAL
    }

    pub fn markdown(&self) -> String {
        let met = |yes: bool| if yes { "met" } else { "not met" };
        let list = |values: &[f64]| {
            values
                .iter()
                .map(|value| format!("{:.3}", value * 1e3))
                .collect::<Vec<_>>()
                .join(", ")
        };
        let version = self.ngspice_version.split(" : ").next().unwrap_or(&self.ngspice_version);
        let mut text = format!(
            "{} {} {}, input slew {:.2} ps, load {:.3} fF, {} {} of each simulator ({}).\n\n",
            self.cell,
            self.arc,
            if self.output_rising { "output rising" } else { "output falling" },
            self.slew * 1e12,
            self.load * 1e15,
            self.repeats,
            if self.repeats == 1 { "run" } else { "runs" },
            version
        );
        text += "| figure | taildelay solver | ngspice |\n|---|---|---|\n";
        text += &format!(
            "| time per transient, median (ms) | {:.3} | {:.3} |\n",
            self.solver_median() * 1e3,
            self.ngspice_median() * 1e3
        );
        text += &format!(
            "| time of each run (ms) | {} | {} |\n",
            list(&self.solver_seconds),
            list(&self.ngspice_seconds)
        );
        text += &format!(
            "| delay (ps) | {:.3} | {:.3} |\n",
            self.solver_delay * 1e12,
            self.ngspice_delay * 1e12
        );
        text += &format!("| slew (ps) | {:.3} | {:.3} |\n", self.solver_slew * 1e12, self.ngspice_slew * 1e12);
        text += &format!(
            "| measured edge alone, settle shared, median (ms) | {:.3} | |\n",
            median(&self.point_seconds).unwrap_or(f64::NAN) * 1e3
        );
        text += &format!("| time steps after the settle | {} | |\n", self.solver_steps);
        text += &format!("| stop time (ns) | at the settled output | {:.3} |\n", self.ngspice_stop * 1e9);
        text += &format!("| session wall time (s) | | {:.3} |\n", self.session_seconds);
        text += &format!("| model load and setup (s) | | {:.3} |\n\n", self.load_seconds());
        text += "| comparison | value |\n|---|---|\n";
        text += &format!("| ngspice transient time over solver time | {:.1} |\n", self.ratio());
        text += &format!("| solver delay against ngspice (%) | {:+.3} |\n", self.delay_difference());
        text += &format!("| solver slew against ngspice (%) | {:+.3} |\n\n", self.slew_difference());
        text += "| goal | limit | measured | result |\n|---|---|---|---|\n";
        text += &format!(
            "| solver time per transient | at most {:.0} ms | {:.3} ms | {} |\n",
            SOLVER_GOAL * 1e3,
            self.solver_median() * 1e3,
            met(self.solver_goal_met())
        );
        text += &format!(
            "| solver speed against ngspice | at least {:.0} times | {:.1} times | {} |\n",
            SPEED_GOAL,
            self.ratio(),
            met(self.speed_goal_met())
        );
        text
    }
}

/// Time one arc point in the solver and in ngspice, `repeats` runs each
pub fn benchmark(
    setup: &Setup,
    arc: &ArcSpec,
    output_rising: bool,
    slew: f64,
    load: f64,
    runs: &Path,
    repeats: usize,
) -> Result<BenchReport> {
    if repeats == 0 {
        bail!("a benchmark needs at least one run");
    }
    let plan = arc.plan(output_rising);
    let edge = if output_rising { "rise" } else { "fall" };
    let shifts = crate::solver::Variation::nominal();

    // time the solver in this thread
    let mut solver_seconds = Vec::with_capacity(repeats);
    let mut result = None;
    for run in 0..repeats {
        // settle afresh each time, so every run is a whole transient from the operating point
        setup.prefixes.clear();
        let started = Instant::now();
        let found = setup.run_edge(&arc.name(), &arc.pin, output_rising, plan, slew, load, &shifts)?;
        solver_seconds.push(started.elapsed().as_secs_f64());
        eprintln!(
            "bench: solver run {} of {}: {:.3} ms, {} steps",
            run + 1,
            repeats,
            solver_seconds[run] * 1e3,
            found.steps
        );
        result = Some(found);
    }
    let result = result.expect("at least one run");

    // time a table point as characterisation runs it, with the settle of its plan and load shared
    let mut point_seconds = Vec::with_capacity(repeats);
    for _ in 0..repeats {
        let started = Instant::now();
        setup.run_edge(&arc.name(), &arc.pin, output_rising, plan, slew, load, &shifts)?;
        point_seconds.push(started.elapsed().as_secs_f64());
    }

    // render the same point for ngspice
    let stimulus = setup.stimulus(plan, slew);
    let loads: BTreeMap<String, f64> = setup
        .spec
        .outputs()
        .iter()
        .map(|pin| (pin.to_string(), if *pin == arc.pin { load } else { OTHER_LOAD }))
        .collect();
    let stop = (stimulus.edge_time + result.delay + TAIL_SLEWS * result.slew).max(stimulus.edge_end + result.slew);
    let short = setup.spec.name.rsplit("__").next().unwrap_or(&setup.spec.name);
    let stem = format!("{}_{}_{}", short, arc.name(), edge);
    let output_file = format!("{}.txt", stem);
    let deck = arc_deck(setup, &stimulus, &loads, stop, NGSPICE_OPTIONS, repeats, &output_file, &[])?;

    // time one ngspice session
    let folder = runs.join("bench");
    let output_path = folder.join(&output_file);
    if output_path.exists() {
        std::fs::remove_file(&output_path).with_context(|| format!("removing {}", output_path.display()))?;
    }
    eprintln!("bench: ngspice, {} runs in one session", repeats);
    let started = Instant::now();
    let log = runner::run(&deck, &folder, &stem)?;
    let session_seconds = started.elapsed().as_secs_f64();
    let ngspice_seconds = transient_times(&log, repeats).with_context(|| format!("reading the log of {}", stem))?;
    for (run, seconds) in ngspice_seconds.iter().enumerate() {
        eprintln!("bench: ngspice run {} of {}: {:.3} ms", run + 1, repeats, seconds * 1e3);
    }
    let timing = read_edge(&output_path, setup, &stimulus, &plan.edge, &arc.pin, output_rising)?;

    let report = BenchReport {
        cell: setup.spec.name.clone(),
        arc: arc.name(),
        output_rising,
        slew,
        load,
        repeats,
        ngspice_version: runner::version_line()?,
        solver_seconds,
        point_seconds,
        solver_steps: result.steps,
        solver_delay: result.delay,
        solver_slew: result.slew,
        ngspice_seconds,
        session_seconds,
        ngspice_stop: stop,
        ngspice_delay: timing.delay,
        ngspice_slew: timing.slew,
    };
    eprintln!(
        "bench: solver {:.3} ms, ngspice {:.3} ms, ratio {:.1}, delay {:+.3} %",
        report.solver_median() * 1e3,
        report.ngspice_median() * 1e3,
        report.ratio(),
        report.delay_difference()
    );
    Ok(report)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testing::fixture;

    fn report(solver: f64, ngspice: f64) -> BenchReport {
        BenchReport {
            cell: "sky130_fd_sc_hd__dlxtn_1".to_string(),
            arc: "D-Q".to_string(),
            output_rising: true,
            slew: 122.47e-12,
            load: 7.07e-15,
            repeats: 3,
            ngspice_version: "ngspice-45".to_string(),
            solver_seconds: vec![solver, solver * 1.1, solver * 0.9],
            point_seconds: vec![solver / 2.0],
            solver_steps: 300,
            solver_delay: 101e-12,
            solver_slew: 49e-12,
            ngspice_seconds: vec![ngspice * 0.9, ngspice, ngspice * 1.2],
            session_seconds: 3.0,
            ngspice_stop: 7e-9,
            ngspice_delay: 100e-12,
            ngspice_slew: 50e-12,
        }
    }


    #[test]
    fn goals_at_their_limits() {
        println!("solver 5.000 ms passes, 5.001 ms fails; ratio 200 passes, 199.9 fails");
        assert!(report(5.000e-3, 1.0).solver_goal_met());
        assert!(!report(5.001e-3, 1.0).solver_goal_met());
        assert!(report(1e-3, 0.2).speed_goal_met());
        assert!(!report(1e-3, 0.1999).speed_goal_met());
        let figures = report(1e-3, 0.1);
        assert!((figures.ratio() - 100.0).abs() < 1e-9);
        assert!((figures.delay_difference() - 1.0).abs() < 1e-9);
        assert!((figures.slew_difference() + 2.0).abs() < 1e-9);
        assert!((figures.load_seconds() - 2.69).abs() < 1e-9);
        let text = figures.markdown();
        assert!(
            text.contains("| 100.0 |") && text.contains("not met") && text.contains("| met |"),
            "{}",
            text
        );
    }

    #[test]
    fn solver_agrees_with_ngspice_at_one_point() {
        let fixture = fixture();
        let setup = fixture.setup(0);
        let arc = &setup.spec.arcs[0];
        let (slew, load) = middle_point(setup.spec);
        let runs = std::env::temp_dir().join(format!("taildelay-bench-{}", std::process::id()));
        println!(
            "{} {} rise at slew {:.2} ps, load {:.3} fF, one run each",
            setup.spec.name,
            arc.name(),
            slew * 1e12,
            load * 1e15
        );
        let report = benchmark(&setup, arc, true, slew, load, &runs, 1).unwrap();
        std::fs::remove_dir_all(&runs).ok();
        println!("{}", report.markdown());
        assert!(
            report.delay_difference().abs() <= 2.0,
            "delay differs by {:.3} %",
            report.delay_difference()
        );
    }
}
