//! Constraint check against ngspice

use crate::arcs::constraint::{bisect, bisect_with, larger, Bisection, Bracket, ConstraintSpec, JudgeSetup, Kind, TrialStimulus, BRACKET_HALF};
use crate::arcs::grid::geometric;
use crate::arcs::run::Setup;
use crate::characterise::{CONSTRAINT_POINTS, SLEW_FIRST, SLEW_LAST};
use crate::measure::Trace;
use crate::testbench::trial::{ngspice_trial, trial_deck, Workers, LOAD, MAX_STEP};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::fmt::Write as _;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

// bound, as a share of the ngspice value or a floor, whichever is larger
pub const SHARE: f64 = 0.05;
pub const FLOOR: f64 = 2e-12;

/// First half-width of the ngspice bracket about the solver's value
pub const NEAR_HALF: f64 = 2e-12;
/// A pulse bisection whose failing end lies this close above the shortest pulse failed only on the waveform
pub const FLOOR_SLACK: f64 = 1e-15;

/// The larger of the share of the ngspice value and the floor
pub fn bound(ngspice: f64) -> f64 {
    (SHARE * ngspice.abs()).max(FLOOR)
}

pub fn within(solver: f64, ngspice: f64) -> bool {
    (solver - ngspice).abs() <= bound(ngspice)
}

/// Geometric midpoints between neighbouring slews of the constraint grid
pub fn off_grid_slews() -> Vec<f64> {
    geometric(SLEW_FIRST, SLEW_LAST, CONSTRAINT_POINTS).windows(2).map(|pair| (pair[0] * pair[1]).sqrt()).collect()
}

/// (related, constrained) slews that the tables never saw; a pulse width has one axis, so both are the same
pub fn check_slews(kind: Kind) -> Vec<(f64, f64)> {
    let slews = off_grid_slews();
    if kind == Kind::Pulse {
        return slews.iter().map(|&slew| (slew, slew)).collect();
    }
    slews.iter().flat_map(|&related| slews.iter().map(move |&constrained| (related, constrained))).collect()
}

/// The first, middle and last of `count` intervals, each once
pub fn spread_intervals(count: usize) -> Vec<usize> {
    let mut picks = vec![0, count / 2, count.saturating_sub(1)];
    picks.dedup();
    picks.retain(|&pick| pick < count);
    picks
}

/// The point of the `number`th table. A two-axis table takes pair `number` of a sequence in blocks of as many
/// pairs as there are picked intervals, each block covering every interval of both axes, and a pulse width
/// steps through the intervals of its one axis.
pub fn spread_point(kind: Kind, number: usize) -> (f64, f64) {
    let slews = off_grid_slews();
    let picks = spread_intervals(slews.len());
    let count = picks.len();
    if kind == Kind::Pulse {
        let slew = slews[picks[number % count]];
        return (slew, slew);
    }
    let pair = number % (count * count);
    (slews[picks[pair % count]], slews[picks[(pair + pair / count) % count]])
}

/// Where a cell's count of tables starts: its place in the committed cell list, so that a cell gets the same
/// points whichever cells are checked with it
pub fn first_table_number(cell: &str) -> usize {
    crate::arcs::DEFAULT_CELLS.iter().position(|(short, _)| cell.ends_with(&format!("__{}", short))).unwrap_or(0)
}

/// The table numbers of a cell's constraint tables, in description order. Each edge of the constrained pin
/// counts its own two-axis tables from the start of a block of pairs, the two edges from different blocks, so
/// that an edge with as many tables as there are picked intervals sees every interval of both axes. Pulse
/// widths count apart.
pub fn table_numbers(cell: &str, tables: &[(Kind, bool)]) -> Vec<usize> {
    let first = first_table_number(cell);
    let count = spread_intervals(off_grid_slews().len()).len();
    let (mut rising, mut falling, mut pulse) = ((first % count) * count, ((first + 1) % count) * count, first);
    tables
        .iter()
        .map(|&(kind, edge_rising)| {
            let counter = match (kind, edge_rising) {
                (Kind::Pulse, _) => &mut pulse,
                (_, true) => &mut rising,
                (_, false) => &mut falling,
            };
            *counter += 1;
            *counter - 1
        })
        .collect()
}


/// One constraint point, by the solver and by ngspice
#[derive(Clone, Debug)]
pub struct PointCheck {
    pub cell: String,
    pub constraint: String,
    pub rising: bool,
    pub related_slew: f64,
    /// None for a pulse width
    pub constrained_slew: Option<f64>,
    /// the narrowest pulse that the driver waveform can make, for a pulse width
    pub shortest: Option<f64>,
    pub solver: Option<Bisection>,
    pub ngspice: Option<Bisection>,
    pub failure: Option<String>,
}

impl PointCheck {
    pub fn error(&self) -> Option<f64> {
        Some((self.solver.as_ref()?.value - self.ngspice.as_ref()?.value).abs())
    }

    pub fn bound(&self) -> Option<f64> {
        Some(bound(self.ngspice.as_ref()?.value))
    }

    /// Error as a share of the bound
    pub fn ratio(&self) -> Option<f64> {
        Some(self.error()? / self.bound()?)
    }

    /// A pulse width that both simulators put at the driver waveform's shortest pulse, where they agree by
    /// construction: no trial above the floor failed in either
    pub fn at_floor(&self) -> bool {
        match (&self.failure, self.shortest, &self.solver, &self.ngspice) {
            (None, Some(shortest), Some(solver), Some(ngspice)) => {
                solver.failing <= shortest + FLOOR_SLACK && ngspice.failing <= shortest + FLOOR_SLACK
            }
            _ => false,
        }
    }

    /// Both values found, and not both at the floor
    pub fn compared(&self) -> bool {
        self.failure.is_none() && self.error().is_some() && !self.at_floor()
    }

    pub fn passed(&self) -> bool {
        self.compared() && within(self.solver.as_ref().unwrap().value, self.ngspice.as_ref().unwrap().value)
    }

    /// Compared, and outside its bound
    pub fn outside(&self) -> bool {
        self.compared() && !self.passed()
    }

    /// The table the point belongs to
    pub fn table(&self) -> String {
        format!("{} {} {}", self.cell, self.constraint, if self.rising { "rise" } else { "fall" })
    }

    pub fn place(&self) -> String {
        let constrained = self.constrained_slew.map(|slew| format!(", constrained slew {:.1} ps", slew * 1e12)).unwrap_or_default();
        format!(
            "{} {} {} at related slew {:.1} ps{}",
            self.cell,
            self.constraint,
            if self.rising { "rise" } else { "fall" },
            self.related_slew * 1e12,
            constrained
        )
    }
}

#[derive(Clone, Debug)]
pub struct ConstraintsReport {
    pub points: Vec<PointCheck>,
    pub all: bool,
    pub seconds: f64,
    pub model_loads: usize,
}

impl ConstraintsReport {
    /// Every point within its bound or at the pulse floor, and every table with a compared point; a report
    /// without points fails
    pub fn passed(&self) -> bool {
        !self.points.is_empty() && self.points.iter().all(|point| point.passed() || point.at_floor()) && self.uncompared_tables().is_empty()
    }

    /// Tables with no compared point, each once
    pub fn uncompared_tables(&self) -> Vec<String> {
        let mut tables: Vec<String> = Vec::new();
        for point in &self.points {
            let table = point.table();
            if !tables.contains(&table) && !self.points.iter().any(|other| other.table() == table && other.compared()) {
                tables.push(table);
            }
        }
        tables
    }

    /// The compared point with the largest share of its bound
    pub fn worst(&self) -> Option<&PointCheck> {
        let mut worst: Option<(&PointCheck, f64)> = None;
        for point in self.points.iter().filter(|point| point.compared()) {
            let Some(ratio) = point.ratio() else { continue };
            if worst.map_or(true, |(_, largest)| ratio > largest || ratio.is_nan()) {
                worst = Some((point, ratio));
            }
        }
        worst.map(|(point, _)| point)
    }

    pub fn outside(&self) -> usize {
        self.points.iter().filter(|point| point.outside()).count()
    }

    /// A line of its own for values outside their bounds, which a run that failed never prints
    pub fn outside_line(&self) -> Option<String> {
        let outside = self.outside();
        let compared = self.points.iter().filter(|point| point.compared()).count();
        (outside > 0).then(|| format!("verify constraints: values outside their bounds at {} of {} compared points", outside, compared))
    }

    pub fn markdown(&self) -> String {
        let mut out = String::new();
        let count = |test: fn(&PointCheck) -> bool| self.points.iter().filter(|point| test(point)).count();
        let failed = count(|point| point.failure.is_some());
        let floor = count(PointCheck::at_floor);
        let _ = writeln!(out, "# Constraint check\n");
        let _ = writeln!(
            out,
            "{} constraint points off the characterisation grid ({}), solver against ngspice bisection with the same rules. The check {}. Run time {:.1} s, {} ngspice model loads.\n",
            self.points.len(),
            if self.all { "every midpoint" } else { "one point per table, spread over the intervals of each axis" },
            if self.passed() { "passed" } else { "FAILED" },
            self.seconds,
            self.model_loads
        );
        let _ = writeln!(out, "| points | count |\n|---|---|");
        let _ = writeln!(out, "| compared, within the bound | {} |", count(PointCheck::passed));
        let _ = writeln!(out, "| compared, outside the bound | {} |", self.outside());
        let _ = writeln!(out, "| pulse widths at the driver waveform's shortest pulse in both simulators, not compared | {} |", floor);
        let _ = writeln!(out, "| could not run | {} |", failed);
        let _ = writeln!(out, "| tables with no compared point | {} |\n", self.uncompared_tables().len());
        let _ = writeln!(
            out,
            "Bound: |solver - ngspice| within {:.0} % of |ngspice| or {:.0} ps, whichever is larger. Outputs carry {:.1} fF; ngspice runs with a {:.0} ps largest step. Trial counts are those of the bisection; each point also runs one reference trial in each simulator.\n",
            SHARE * 100.0,
            FLOOR * 1e12,
            LOAD * 1e15,
            MAX_STEP * 1e12
        );
        match self.worst() {
            Some(worst) => {
                let _ = writeln!(
                    out,
                    "Worst error: {:.3} ps against a bound of {:.3} ps ({:.2} of it), {}.\n",
                    worst.error().unwrap() * 1e12,
                    worst.bound().unwrap() * 1e12,
                    worst.ratio().unwrap(),
                    worst.place()
                );
            }
            None => {
                let _ = writeln!(out, "Worst error: none, no point was compared.\n");
            }
        }

        // every point
        let _ = writeln!(out, "| cell | constraint | edge | related slew (ps) | constrained slew (ps) | solver (ps) | ngspice (ps) | error (ps) | bound (ps) | result | solver trials | ngspice trials |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|");
        let ps = |value: Option<f64>| value.map(|value| format!("{:.3}", value * 1e12)).unwrap_or_else(|| "-".to_string());
        let trials = |bisection: &Option<Bisection>| bisection.as_ref().map(|b| b.trials.to_string()).unwrap_or_else(|| "-".to_string());
        for point in &self.points {
            let result = if point.passed() {
                "within"
            } else if point.outside() {
                "OUTSIDE"
            } else if point.at_floor() {
                "floor, not compared"
            } else {
                "could not run"
            };
            let _ = writeln!(
                out,
                "| {} | {} | {} | {:.1} | {} | {} | {} | {} | {} | {} | {} | {} |",
                point.cell,
                point.constraint,
                if point.rising { "rise" } else { "fall" },
                point.related_slew * 1e12,
                point.constrained_slew.map(|slew| format!("{:.1}", slew * 1e12)).unwrap_or_else(|| "-".to_string()),
                ps(point.solver.as_ref().map(|b| b.value)),
                ps(point.ngspice.as_ref().map(|b| b.value)),
                ps(point.error()),
                ps(point.bound()),
                result,
                trials(&point.solver),
                trials(&point.ngspice)
            );
        }

        // pulse widths at the waveform's floor
        if floor > 0 {
            let _ = writeln!(out, "\n## Not compared: at the shortest pulse\n");
            for point in self.points.iter().filter(|point| point.at_floor()) {
                let _ = writeln!(out, "- {}: shortest pulse {:.3} ps", point.place(), point.shortest.unwrap() * 1e12);
            }
        }

        // tables left without a compared point
        let uncompared = self.uncompared_tables();
        if !uncompared.is_empty() {
            let _ = writeln!(out, "\n## Tables with no compared point\n");
            for table in uncompared {
                let _ = writeln!(out, "- {}", table);
            }
        }

        // points that could not be run
        if failed > 0 {
            let _ = writeln!(out, "\n## Could not run\n");
            for point in self.points.iter().filter(|point| point.failure.is_some()) {
                let _ = writeln!(out, "- {}: {}", point.place(), point.failure.as_ref().unwrap());
            }
        }
        out
    }
}

/// Solve one constraint point and bisect it in ngspice from the solver's value
pub fn check_point(setup: &Setup, spec: &ConstraintSpec, rising: bool, related: f64, constrained: f64, workers: &Workers) -> PointCheck {
    let pulse = spec.kind().map(|kind| kind == Kind::Pulse).unwrap_or(false);
    let mut check = PointCheck {
        cell: setup.spec.name.clone(),
        constraint: spec.name(),
        rising,
        related_slew: related,
        constrained_slew: if pulse { None } else { Some(constrained) },
        shortest: None,
        solver: None,
        ngspice: None,
        failure: None,
    };
    let mut reasons = Vec::new();
    if pulse {
        match spec.events(rising) {
            Ok(events) => check.shortest = Some(setup.shortest_pulse(&events, setup.event_slews(spec, &events, related, constrained))),
            Err(error) => reasons.push(format!("{:#}", error)),
        }
    }

    // solver
    let mut starts = Vec::new();
    match setup.constraint_point(spec, rising, related, constrained, LOAD) {
        Ok(point) => {
            starts = point.states.clone();
            check.solver = Some(point.bisection);
        }
        Err(error) => reasons.push(format!("solver: {:#}", error)),
    }

    // ngspice, each side state bracketed about the solver's value of that state
    match ngspice_point(setup, spec, rising, related, constrained, &starts, workers) {
        Ok(bisection) => check.ngspice = Some(bisection),
        Err(error) => {
            workers.reset();
            reasons.push(format!("ngspice: {:#}", error));
        }
    }
    if !reasons.is_empty() {
        check.failure = Some(reasons.join("; "));
    }
    check
}

fn ngspice_point(
    setup: &Setup,
    spec: &ConstraintSpec,
    rising: bool,
    related: f64,
    constrained: f64,
    starts: &[f64],
    workers: &Workers,
) -> Result<Bisection> {
    let deck = trial_deck(setup, LOAD)?;
    let trial = |stimulus: &TrialStimulus, output: &str| workers.with_session(&deck, |session| ngspice_trial(session, setup, stimulus, output));
    Ok(ngspice_bisection(setup, spec, rising, related, constrained, starts, &trial)?.0)
}

/// One trial of the cell in ngspice, returning the named output's trace
pub type NgspiceTrial<'t> = dyn Fn(&TrialStimulus, &str) -> Result<Trace> + Sync + 't;

/// One constraint point bisected in ngspice with the solver's rules, every side state (as the solver takes
/// the largest over them) bracketed closely about its start where one is given; the largest, and each
/// state's own value
#[allow(clippy::too_many_arguments)]
pub fn ngspice_bisection(
    setup: &Setup,
    spec: &ConstraintSpec,
    rising: bool,
    related: f64,
    constrained: f64,
    starts: &[f64],
    trial: &NgspiceTrial,
) -> Result<(Bisection, Vec<f64>)> {
    let events = spec.events(rising)?;
    let slews = setup.event_slews(spec, &events, related, constrained);
    let plans = spec.plans(rising);
    if plans.is_empty() {
        bail!("{} has no plan for that edge", spec.name());
    }
    let mut largest: Option<Bisection> = None;
    let mut states = Vec::new();
    for (state, plan) in plans.into_iter().enumerate() {
        let rule = spec.rule_of(plan)?;
        let runner = |stimulus: &TrialStimulus| trial(stimulus, &plan.output);
        let judge = JudgeSetup::new(setup, &runner, spec, plan, &events, rule, slews, LOAD)?;

        // bracket closely about the start; without one, start where the solver would
        let bisection = match starts.get(state) {
            Some(value) => bisect_with(*value, &Bracket::from_half(NEAR_HALF), |offset| judge.passes(offset))?,
            None if spec.kind()? == Kind::Pulse => bisect(judge.shortest + BRACKET_HALF, |offset| judge.passes(offset))?,
            None => bisect(0.0, |offset| judge.passes(offset))?,
        };
        states.push(bisection.value);
        largest = Some(larger(largest, bisection));
    }
    Ok((largest.expect("at least one plan"), states))
}

#[derive(Clone, Copy)]
struct Planned<'s> {
    setup: usize,
    spec: &'s ConstraintSpec,
    rising: bool,
    related: f64,
    constrained: f64,
    /// the table's number in the spread, and how many of its intervals have been tried
    number: usize,
    tried: usize,
}

/// Every constraint of every cell at the slews the tables never saw: one point a table, spread over the
/// intervals, or every midpoint with `all`
pub fn verify_constraints(setups: &[Setup], runs: &Path, all: bool, progress: bool) -> Result<ConstraintsReport> {
    let started = Instant::now();
    if setups.is_empty() {
        bail!("no cells to check");
    }

    // list the points
    let mut planned = Vec::new();
    for (index, setup) in setups.iter().enumerate() {
        let mut tables = Vec::new();
        for spec in &setup.spec.constraints {
            let kind = spec.kind().with_context(|| format!("{} {}", setup.spec.name, spec.name()))?;
            for rising in [true, false] {
                if spec.plan(rising).is_some() {
                    tables.push((spec, kind, rising));
                }
            }
        }
        let kinds: Vec<(Kind, bool)> = tables.iter().map(|&(_, kind, rising)| (kind, rising)).collect();
        for (&(spec, kind, rising), number) in tables.iter().zip(table_numbers(&setup.spec.name, &kinds)) {
            let slews = if all { check_slews(kind) } else { vec![spread_point(kind, number)] };
            for (related, constrained) in slews {
                planned.push(Planned { setup: index, spec, rising, related, constrained, number, tried: 1 });
            }
        }
    }
    if planned.is_empty() {
        bail!("the cells have no constraints to check");
    }
    // one ngspice session a worker, each held to one thread by its folder's .spiceinit
    let count = rayon::current_num_threads();
    if progress {
        eprintln!("verify constraints: {} points on {} workers", planned.len(), count);
    }

    // run them, one session per worker; a pulse width at the waveform's floor moves on to the table's next
    // interval until one is compared or every interval has been tried
    let workers = Workers::new(&runs.join("verify-constraints"), count);
    let pool = rayon::ThreadPoolBuilder::new().num_threads(count).build().context("starting the workers")?;
    let intervals = spread_intervals(off_grid_slews().len()).len();
    let mut points = Vec::new();
    while !planned.is_empty() {
        let done = AtomicUsize::new(0);
        let checked: Vec<PointCheck> = pool.install(|| {
            planned
                .par_iter()
                .map(|plan| {
                    let check = check_point(&setups[plan.setup], plan.spec, plan.rising, plan.related, plan.constrained, &workers);
                    let count = done.fetch_add(1, Ordering::Relaxed) + 1;
                    if progress {
                        eprintln!("verify constraints: {}/{} {}: {}", count, planned.len(), check.place(), summary(&check));
                    }
                    check
                })
                .collect()
        });
        let mut next = Vec::new();
        for (plan, check) in planned.iter().zip(&checked) {
            if !all && check.at_floor() && plan.tried < intervals {
                let (related, constrained) = spread_point(Kind::Pulse, plan.number + plan.tried);
                next.push(Planned { related, constrained, tried: plan.tried + 1, ..*plan });
            }
        }
        points.extend(checked);
        if progress && !next.is_empty() {
            eprintln!("verify constraints: {} pulse widths at the waveform's floor, trying their next interval", next.len());
        }
        planned = next;
    }
    Ok(ConstraintsReport { points, all, seconds: started.elapsed().as_secs_f64(), model_loads: workers.model_loads() })
}

fn summary(check: &PointCheck) -> String {
    match (&check.failure, check.error()) {
        (Some(reason), _) => format!("could not run, {}", reason),
        (None, Some(_)) if check.at_floor() => format!(
            "solver {:.3} ps, ngspice {:.3} ps, both at the shortest pulse {:.3} ps, not compared",
            check.solver.as_ref().unwrap().value * 1e12,
            check.ngspice.as_ref().unwrap().value * 1e12,
            check.shortest.unwrap() * 1e12
        ),
        (None, Some(error)) => format!(
            "solver {:.3} ps, ngspice {:.3} ps, error {:.3} ps, bound {:.3} ps, {}",
            check.solver.as_ref().unwrap().value * 1e12,
            check.ngspice.as_ref().unwrap().value * 1e12,
            error * 1e12,
            check.bound().unwrap() * 1e12,
            if check.passed() { "within" } else { "OUTSIDE" }
        ),
        (None, None) => "no values".to_string(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bisection(value: f64) -> Bisection {
        Bisection { value, failing: value - 0.05e-12, trials: 12, widenings: 0 }
    }

    fn point(solver: f64, ngspice: f64) -> PointCheck {
        PointCheck {
            cell: "nokit_cell".to_string(),
            constraint: "D/setup_rising/CLK".to_string(),
            rising: true,
            related_slew: 35e-12,
            constrained_slew: Some(35e-12),
            shortest: None,
            solver: Some(bisection(solver)),
            ngspice: Some(bisection(ngspice)),
            failure: None,
        }
    }

    #[test]
    fn share_and_floor_just_inside_and_past() {
        println!("100 ps: the 5 % share (5 ps) is the larger bound");
        assert!((bound(100e-12) - 5e-12).abs() < 1e-18 && (bound(-100e-12) - 5e-12).abs() < 1e-18);
        for (solver, inside) in [(104.99e-12, true), (105.01e-12, false), (95.01e-12, true), (94.99e-12, false)] {
            assert_eq!(within(solver, 100e-12), inside, "solver {:e} against 100 ps", solver);
            assert_eq!(point(solver, 100e-12).passed(), inside);
        }
        assert!(within(-104.99e-12, -100e-12) && !within(-105.01e-12, -100e-12));
        println!("20 ps: the 2 ps floor is the larger bound");
        assert!((bound(20e-12) - 2e-12).abs() < 1e-18 && (bound(-20e-12) - 2e-12).abs() < 1e-18);
        for (solver, inside) in [(21.99e-12, true), (22.01e-12, false), (18.01e-12, true), (17.99e-12, false)] {
            assert_eq!(within(solver, 20e-12), inside, "solver {:e} against 20 ps", solver);
        }
        assert!(!within(f64::NAN, 20e-12) && !within(20e-12, f64::NAN));
    }

    #[test]
    fn worst_and_verdict_of_a_report() {
        let small = point(20.5e-12, 20e-12);
        let large = point(103e-12, 100e-12);
        println!("errors of 0.5 ps and 3 ps, against 2 ps and 5 ps bounds, in both orders");
        for order in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let report = ConstraintsReport { points: order, all: false, seconds: 1.0, model_loads: 1 };
            let worst = report.worst().unwrap();
            assert!((worst.error().unwrap() - 3e-12).abs() < 1e-18 && (worst.ratio().unwrap() - 0.6).abs() < 1e-9);
            assert!(report.passed());
        }
        println!("a larger error can be the smaller share of its bound");
        let floor_heavy = point(21.9e-12, 20e-12);
        for order in [vec![floor_heavy.clone(), large.clone()], vec![large.clone(), floor_heavy.clone()]] {
            let report = ConstraintsReport { points: order, all: false, seconds: 1.0, model_loads: 1 };
            assert!((report.worst().unwrap().error().unwrap() - 1.9e-12).abs() < 1e-18);
        }

        println!("a failed point fails the report and is listed; no points fail too");
        let mut failed = point(20e-12, 20e-12);
        failed.ngspice = None;
        failed.failure = Some("ngspice: the reference trial fails".to_string());
        let report = ConstraintsReport { points: vec![small.clone(), failed], all: false, seconds: 1.0, model_loads: 1 };
        assert!(!report.passed() && report.worst().unwrap().error().is_some());
        assert!(report.markdown().contains("## Could not run") && report.markdown().contains("FAILED"));
        assert!(report.outside_line().is_none(), "a run that failed is not a value outside its bound");
        let empty = ConstraintsReport { points: vec![], all: false, seconds: 0.0, model_loads: 0 };
        assert!(!empty.passed() && empty.worst().is_none());
        let outside = ConstraintsReport { points: vec![point(22.01e-12, 20e-12), small.clone()], all: false, seconds: 1.0, model_loads: 1 };
        assert!(!outside.passed());
        let line = outside.outside_line().unwrap();
        println!("{}", line);
        assert!(line.contains("values outside their bounds at 1 of 2 compared points"));
        assert!(!outside.markdown().contains("values outside their bounds"), "only the separate line says it");
    }

    /// A pulse point with each bisection's failing end at an offset from the shortest pulse
    fn pulse(shortest: f64, solver_failing: f64, ngspice_failing: f64) -> PointCheck {
        let found = |failing: f64| Bisection { value: shortest + 0.09e-12, failing: shortest + failing, trials: 12, widenings: 0 };
        PointCheck {
            constraint: "CLK/min_pulse_width/CLK".to_string(),
            constrained_slew: None,
            shortest: Some(shortest),
            solver: Some(found(solver_failing)),
            ngspice: Some(found(ngspice_failing)),
            ..point(0.0, 0.0)
        }
    }

    #[test]
    fn pulse_at_the_floor_is_not_compared() {
        let shortest = 714.3e-12;
        println!("both at the floor: not compared, neither passed nor outside");
        let floor = pulse(shortest, 0.0, -1.9e-12);
        assert!(floor.at_floor() && !floor.compared() && !floor.passed() && !floor.outside());
        println!("just inside and just past the slack, in either simulator");
        assert!(pulse(shortest, 0.99e-15, 0.0).at_floor() && pulse(shortest, 0.0, 0.99e-15).at_floor());
        for (solver, ngspice) in [(1.01e-15, 0.0), (0.0, 1.01e-15), (0.05e-12, 0.0)] {
            let one = pulse(shortest, solver, ngspice);
            assert!(!one.at_floor() && one.compared() && one.passed(), "failing ends {:e} and {:e}", solver, ngspice);
        }
        println!("a setup point has no floor, and a point that could not run is not at it");
        assert!(!point(20e-12, 20e-12).at_floor());
        let mut broken = floor.clone();
        broken.failure = Some("ngspice: a trial did not run".to_string());
        assert!(!broken.at_floor());

        println!("a report of floor points alone fails, and the floor points are counted");
        let only = ConstraintsReport { points: vec![floor.clone()], all: false, seconds: 1.0, model_loads: 1 };
        assert!(!only.passed() && only.worst().is_none());
        let with = ConstraintsReport { points: vec![floor.clone(), point(20.5e-12, 20e-12)], all: false, seconds: 1.0, model_loads: 1 };
        let text = with.markdown();
        assert!(text.contains("| pulse widths at the driver waveform's shortest pulse in both simulators, not compared | 1 |"));
        assert!(text.contains("## Not compared: at the shortest pulse"));
        assert!(text.contains("floor, not compared"));
    }

    #[test]
    fn midpoints_of_the_grid() {
        let slews = off_grid_slews();
        println!("midpoints {:.2} ps and {:.2} ps", slews[0] * 1e12, slews[1] * 1e12);
        assert!((slews[0] - 35.0e-12).abs() < 0.05e-12 && (slews[1] - 428.6e-12).abs() < 0.05e-12);
        assert_eq!(check_slews(Kind::Setup).len(), 4);
        assert_eq!(check_slews(Kind::Setup)[0], (slews[0], slews[0]));
        assert_eq!(check_slews(Kind::Setup)[1], (slews[0], slews[1]));
        assert_eq!(check_slews(Kind::Pulse), vec![(slews[0], slews[0]), (slews[1], slews[1])]);
    }

    #[test]
    fn first_middle_and_last_intervals() {
        assert_eq!(spread_intervals(1), vec![0]);
        assert_eq!(spread_intervals(2), vec![0, 1]);
        assert_eq!(spread_intervals(3), vec![0, 1, 2]);
        assert_eq!(spread_intervals(6), vec![0, 3, 5]);
        let slews = off_grid_slews();
        let pairs: Vec<(f64, f64)> = (0..4).map(|number| spread_point(Kind::Hold, number)).collect();
        assert_eq!(pairs, vec![(slews[0], slews[0]), (slews[1], slews[1]), (slews[0], slews[1]), (slews[1], slews[0])]);
        assert_eq!(spread_point(Kind::Setup, 6), pairs[2]);
        assert_eq!(spread_point(Kind::Pulse, 3), (slews[1], slews[1]));
        println!("rising and falling tables count apart, the falling edge from the mixed pairs; pulses apart again");
        let tables = [(Kind::Setup, true), (Kind::Setup, false), (Kind::Hold, true), (Kind::Hold, false), (Kind::Pulse, false), (Kind::Pulse, true)];
        assert_eq!(table_numbers("sky130_fd_sc_hd__dlxtn_1", &tables), vec![0, 2, 1, 3, 0, 1]);
        assert_eq!(table_numbers("sky130_fd_sc_hd__dlclkp_1", &tables), vec![2, 0, 3, 1, 1, 2]);
    }

    #[test]
    fn fixed_points_spread_over_every_interval() {
        // one point a table; in each cell both edges see every interval of both axes, given two tables an edge
        let slews = off_grid_slews();
        let index = |slew: f64| slews.iter().position(|&mid| mid == slew).unwrap();
        let mut pulses = vec![0; slews.len()];
        let mut count = 0;
        for spec in crate::arcs::default_cells(&[]).unwrap() {
            let tables: Vec<(Kind, bool)> = spec
                .constraints
                .iter()
                .flat_map(|constraint| [true, false].into_iter().filter(|&rising| constraint.plan(rising).is_some()).map(|rising| (constraint.kind().unwrap(), rising)))
                .collect();
            let numbers = table_numbers(&spec.name, &tables);
            let mut seen = [[[false; 2]; 2]; 2];
            let mut line = Vec::new();
            for (&(kind, rising), &number) in tables.iter().zip(&numbers) {
                let (related, constrained) = spread_point(kind, number);
                line.push(format!("{}{:.0}/{:.0}", if rising { "r" } else { "f" }, related * 1e12, constrained * 1e12));
                if kind == Kind::Pulse {
                    pulses[index(related)] += 1;
                } else {
                    seen[usize::from(!rising)][0][index(related)] = true;
                    seen[usize::from(!rising)][1][index(constrained)] = true;
                }
                count += 1;
            }
            println!("{}: {}", spec.name, line.join(" "));
            for (edge, name) in [(0, "rising"), (1, "falling")] {
                let tables_of_edge = tables.iter().filter(|&&(kind, rising)| kind != Kind::Pulse && rising == (edge == 0)).count();
                if tables_of_edge >= 2 {
                    assert!(seen[edge].iter().flatten().all(|&used| used), "{} {} tables miss an interval", spec.name, name);
                }
            }
        }
        println!("{} tables; pulse widths per interval {:?}", count, pulses);
        assert_eq!(count, 54);
        assert!(pulses.iter().all(|&used| used > 0));
        assert_eq!(first_table_number("sky130_fd_sc_hd__sedfxtp_1"), 4);
        assert_eq!(first_table_number("sky130_fd_sc_hd__dlxtn_1"), 0);
    }

    #[test]
    fn table_needs_a_compared_point() {
        let floor = pulse(714.3e-12, 0.0, 0.0);
        let mut other = point(20.5e-12, 20e-12);
        other.constraint = "D/setup_rising/CLK".to_string();
        println!("a pulse table whose only point is at the floor fails the report, though another table passes");
        let alone = ConstraintsReport { points: vec![floor.clone(), other.clone()], all: false, seconds: 1.0, model_loads: 1 };
        assert_eq!(alone.uncompared_tables(), vec![floor.table()]);
        assert!(!alone.passed() && alone.markdown().contains("## Tables with no compared point"));
        println!("its next interval, compared, makes it pass");
        let mut next = pulse(58.3e-12, 0.05e-12, 0.05e-12);
        next.related_slew = 35e-12;
        let both = ConstraintsReport { points: vec![floor, next, other], all: false, seconds: 1.0, model_loads: 1 };
        assert!(both.uncompared_tables().is_empty() && both.passed());
    }

    #[test]
    fn clock_gate_setup_disable_against_ngspice() {
        let fixture = crate::testing::fixture();
        let index = fixture.specs.iter().position(|spec| spec.name.ends_with("dlclkp_1")).unwrap();
        let setup = fixture.setup(index);
        let spec = setup.spec.constraints.iter().find(|spec| spec.pin == "GATE" && spec.timing_type == "setup_rising").unwrap();
        let slew = off_grid_slews()[0];
        let folder = std::env::temp_dir().join(format!("taildelay-verify-point-{}", std::process::id()));
        let workers = Workers::new(&folder, 1);
        println!("dlclkp_1 {} fall at {:.1} ps, {:.1} ps", spec.name(), slew * 1e12, slew * 1e12);
        let check = check_point(&setup, spec, false, slew, slew, &workers);
        println!("{}", summary(&check));
        if let (Some(solver), Some(ngspice)) = (&check.solver, &check.ngspice) {
            println!("trials: solver {}, ngspice {}; model loads {}", solver.trials, ngspice.trials, workers.model_loads());
        }
        drop(workers);
        std::fs::remove_dir_all(&folder).ok();
        assert!(check.passed(), "{}", check.failure.clone().unwrap_or_else(|| "outside the bound".to_string()));
    }
}
