//! Constraint check against ngspice

use crate::arcs::constraint::{bisect_state, larger, Bisection, ConstraintSpec, JudgeSetup, Kind, StateResult, TrialStimulus};
use crate::arcs::grid::bilinear;
use crate::arcs::run::Setup;
use crate::characterise::find_table;
use crate::liberty::header::{read_constraint_tables, ConstraintLookup};
use crate::measure::Trace;
use crate::spice::pipe::TrialCounts;
use crate::testbench::trial::{ngspice_trial, restart_deck, trial_deck, Workers, LOAD, MAX_STEP};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::fmt::Write as _;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

// bound, as a share of the ngspice value or a floor, whichever is larger
pub const SHARE: f64 = 0.05;
pub const FLOOR: f64 = 2e-12;

/// A pulse bisection whose failing end lies this close above the shortest pulse failed only on the waveform
pub const FLOOR_SLACK: f64 = 1e-15;

/// The larger of the share of the ngspice value and the floor
pub fn bound(ngspice: f64) -> f64 {
    (SHARE * ngspice.abs()).max(FLOOR)
}

pub fn within(solver: f64, ngspice: f64) -> bool {
    (solver - ngspice).abs() <= bound(ngspice)
}

/// The geometric and the arithmetic midpoint of one interval
pub fn midpoints(low: f64, high: f64) -> [f64; 2] {
    [(low * high).sqrt(), 0.5 * (low + high)]
}

/// Off-grid values of one axis: both midpoints of every interval with `all`, else both midpoints of the
/// first and of the last interval
pub fn axis_points(axis: &[f64], all: bool) -> Vec<f64> {
    let count = axis.len().saturating_sub(1);
    let mut intervals: Vec<usize> = if all { (0..count).collect() } else { vec![0, count.saturating_sub(1)] };
    intervals.dedup();
    intervals.retain(|&interval| interval < count);
    intervals.iter().flat_map(|&interval| midpoints(axis[interval], axis[interval + 1])).collect()
}

/// The (related, constrained) points of one table that its grid never saw. With `all`, every pair of
/// midpoints of the two axes. Otherwise CI's one point, the `number`th table's of its cell and edge: an even
/// number pairs the geometric midpoint of the related pin's first interval with the arithmetic midpoint of the
/// constrained pin's last, an odd number the reverse, so that two tables of an edge see the first and the last
/// interval of both axes and both kinds of midpoint. A pulse width has one axis, so both slews are the same, and
/// it gets both points in CI, since at slow slews both simulators put it at the driver waveform's shortest
/// pulse, where the solver figure is not compared.
pub fn check_points(related: &[f64], constrained: &[f64], all: bool, number: usize) -> Vec<(f64, f64)> {
    if all {
        let along = |axis: &[f64]| axis_points(axis, true);
        if constrained.is_empty() {
            return along(related).into_iter().map(|slew| (slew, slew)).collect();
        }
        return along(related).into_iter().flat_map(|x| along(constrained).into_iter().map(move |y| (x, y))).collect();
    }
    let first = |axis: &[f64]| midpoints(axis[0], axis[1])[0];
    let last = |axis: &[f64]| midpoints(axis[axis.len() - 2], axis[axis.len() - 1])[1];
    let even = number % 2 == 0;
    if constrained.is_empty() {
        return [first(related), last(related)].into_iter().map(|slew| (slew, slew)).collect();
    }
    if even {
        vec![(first(related), last(constrained))]
    } else {
        vec![(last(related), first(constrained))]
    }
}

/// Points given as RELATED:CONSTRAINED in picoseconds, in seconds
pub fn parse_points(pairs: &[String]) -> Result<Vec<(f64, f64)>> {
    pairs
        .iter()
        .map(|pair| {
            let (related, constrained) = pair.split_once(':').with_context(|| format!("the point {} is not RELATED:CONSTRAINED", pair))?;
            let slew = |text: &str| -> Result<f64> {
                let value: f64 = text.trim().parse().with_context(|| format!("the point {}: {} is not a number of ps", pair, text))?;
                if !(value > 0.0 && value.is_finite()) {
                    bail!("the point {}: a transition must be positive", pair);
                }
                Ok(value * 1e-12)
            };
            Ok((slew(related)?, slew(constrained)?))
        })
        .collect()
}

/// The written table's value at a point as OpenSTA interpolates it: bilinear in the index values, or linear
/// along a table of one axis
pub fn table_value(table: &ConstraintLookup, related: f64, constrained: f64) -> Result<f64> {
    if table.index_1.len() < 2 || (!table.index_2.is_empty() && table.index_2.len() < 2) {
        bail!("the table has fewer than two index values on an axis");
    }
    if table.index_2.is_empty() {
        let column: Vec<Vec<f64>> = table.values.iter().map(|row| vec![row[0], row[0]]).collect();
        return Ok(bilinear(&table.index_1, &[0.0, 1.0], &column, related, 0.0));
    }
    Ok(bilinear(&table.index_1, &table.index_2, &table.values, related, constrained))
}

/// One constraint point off the grid: the written table, the solver's own bisection and ngspice's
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
    /// the written table's value at the point, interpolated as OpenSTA does
    pub table: Option<f64>,
    /// why the table is left out of the written library, where it is; it stands in the list of open items
    pub left_out: Option<String>,
    pub solver: Option<Bisection>,
    pub ngspice: Option<Bisection>,
    pub failure: Option<String>,
}

impl PointCheck {
    /// The solver's error against ngspice
    pub fn error(&self) -> Option<f64> {
        Some((self.solver.as_ref()?.value - self.ngspice.as_ref()?.value).abs())
    }

    /// The written table's error against ngspice
    pub fn table_error(&self) -> Option<f64> {
        Some((self.table? - self.ngspice.as_ref()?.value).abs())
    }

    pub fn bound(&self) -> Option<f64> {
        Some(bound(self.ngspice.as_ref()?.value))
    }

    /// Solver error as a share of the bound
    pub fn ratio(&self) -> Option<f64> {
        Some(self.error()? / self.bound()?)
    }

    /// Table error as a share of the bound
    pub fn table_ratio(&self) -> Option<f64> {
        Some(self.table_error()? / self.bound()?)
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

    /// The solver's figure found on both sides, and not both at the floor
    pub fn compared(&self) -> bool {
        self.failure.is_none() && self.error().is_some() && !self.at_floor()
    }

    /// The table's figure found on both sides; a table at the floor is compared too, since OpenSTA reads it
    pub fn table_compared(&self) -> bool {
        self.failure.is_none() && self.left_out.is_none() && self.table_error().is_some()
    }

    fn solver_within(&self) -> bool {
        self.compared() && within(self.solver.as_ref().unwrap().value, self.ngspice.as_ref().unwrap().value)
    }

    fn table_within(&self) -> bool {
        self.table_compared() && within(self.table.unwrap(), self.ngspice.as_ref().unwrap().value)
    }

    /// Every figure that could be compared within its bound, and the table's figure compared unless the table
    /// is left out of the library and listed
    pub fn passed(&self) -> bool {
        (self.left_out.is_some() || self.table_within()) && (self.solver_within() || self.at_floor())
    }

    /// A figure compared and outside its bound
    pub fn outside(&self) -> bool {
        (self.compared() && !self.solver_within()) || (self.table_compared() && !self.table_within())
    }

    /// The table the point belongs to
    pub fn table_name(&self) -> String {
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
    pub trials: TrialCounts,
}

impl ConstraintsReport {
    /// Every point passed, and every table with a point whose solver figure was compared; a report without
    /// points fails
    pub fn passed(&self) -> bool {
        !self.points.is_empty() && self.points.iter().all(PointCheck::passed) && self.uncompared_tables().is_empty()
    }

    /// Tables with no point whose solver figure was compared, each once
    pub fn uncompared_tables(&self) -> Vec<String> {
        let mut tables: Vec<String> = Vec::new();
        for point in &self.points {
            let table = point.table_name();
            if !tables.contains(&table) && !self.points.iter().any(|other| other.table_name() == table && other.compared()) {
                tables.push(table);
            }
        }
        tables
    }

    /// The point with the largest share of its bound by `ratio`; the first of equal ones
    fn worst_by(&self, ratio: impl Fn(&PointCheck) -> Option<f64>) -> Option<&PointCheck> {
        let mut worst: Option<(&PointCheck, f64)> = None;
        for point in &self.points {
            let Some(share) = ratio(point) else { continue };
            if worst.is_none_or(|(_, largest)| share > largest || share.is_nan()) {
                worst = Some((point, share));
            }
        }
        worst.map(|(point, _)| point)
    }

    /// The compared point whose solver figure has the largest share of its bound
    pub fn worst(&self) -> Option<&PointCheck> {
        self.worst_by(|point| point.compared().then(|| point.ratio()).flatten())
    }

    /// The point whose table figure has the largest share of its bound
    pub fn worst_table(&self) -> Option<&PointCheck> {
        self.worst_by(|point| point.table_compared().then(|| point.table_ratio()).flatten())
    }

    /// Worst table figure of each table, in the order the tables first appear
    pub fn table_worsts(&self) -> Vec<(String, f64, usize)> {
        let mut out: Vec<(String, f64, usize)> = Vec::new();
        for point in &self.points {
            let name = point.table_name();
            let share = point.table_compared().then(|| point.table_ratio()).flatten();
            match out.iter_mut().find(|(table, _, _)| *table == name) {
                Some(entry) => {
                    entry.2 += 1;
                    if let Some(share) = share {
                        entry.1 = entry.1.max(share);
                    }
                }
                None => out.push((name, share.unwrap_or(f64::NAN), 1)),
            }
        }
        out
    }

    pub fn outside(&self) -> usize {
        self.points.iter().filter(|point| point.outside()).count()
    }

    /// A line of its own for values outside their bounds, which a run that failed never prints
    pub fn outside_line(&self) -> Option<String> {
        let outside = self.outside();
        let compared = self.points.iter().filter(|point| point.compared() || point.table_compared()).count();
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
            "{} constraint points off the characterisation grid ({}). At each point ngspice bisects with the solver's rules, and both the written table's value, interpolated as OpenSTA does, and the solver's own bisection are held to it. The check {}. Run time {:.1} s, {} ngspice model loads, {} ngspice trials restarted from their settled state and {} run whole.\n",
            self.points.len(),
            if self.all {
                "the geometric and the arithmetic midpoint of every interval of each axis"
            } else {
                "one point a two-axis table, the first interval of one axis with the last of the other, alternating, and the first and the last interval of a pulse width"
            },
            if self.passed() { "passed" } else { "FAILED" },
            self.seconds,
            self.model_loads,
            self.trials.restarted,
            self.trials.whole
        );
        let _ = writeln!(out, "| points | count |\n|---|---|");
        let _ = writeln!(out, "| passed | {} |", count(PointCheck::passed));
        let _ = writeln!(out, "| a figure outside the bound | {} |", self.outside());
        let _ = writeln!(out, "| pulse widths at the driver waveform's shortest pulse in both simulators, solver figure not compared | {} |", floor);
        let _ = writeln!(out, "| could not run | {} |", failed);
        let _ = writeln!(out, "| tables with no compared solver figure | {} |\n", self.uncompared_tables().len());
        let _ = writeln!(
            out,
            "Bound: |value - ngspice| within {:.0} % of |ngspice| or {:.0} ps, whichever is larger, for the table and for the solver. Outputs carry {:.1} fF; ngspice runs with a {:.0} ps largest step. Both simulators bisect from the same start and bracket. Trial counts are those of the bisection; each point also runs one reference trial in each simulator.\n",
            SHARE * 100.0,
            FLOOR * 1e12,
            LOAD * 1e15,
            MAX_STEP * 1e12
        );
        for (label, worst, error, ratio) in [
            ("table", self.worst_table(), PointCheck::table_error as fn(&PointCheck) -> Option<f64>, PointCheck::table_ratio as fn(&PointCheck) -> Option<f64>),
            ("solver", self.worst(), PointCheck::error, PointCheck::ratio),
        ] {
            match worst {
                Some(worst) => {
                    let _ = writeln!(
                        out,
                        "Worst {} error: {:.3} ps against a bound of {:.3} ps ({:.2} of it), {}.\n",
                        label,
                        error(worst).unwrap() * 1e12,
                        worst.bound().unwrap() * 1e12,
                        ratio(worst).unwrap(),
                        worst.place()
                    );
                }
                None => {
                    let _ = writeln!(out, "Worst {} error: none, no point was compared.\n", label);
                }
            }
        }

        // worst between-point error of each table
        let _ = writeln!(out, "| table | points | worst table error / bound |\n|---|---|---|");
        for (table, share, points) in self.table_worsts() {
            let _ = writeln!(out, "| {} | {} | {} |", table, points, if share.is_nan() { "-".to_string() } else { format!("{:.2}", share) });
        }
        let _ = writeln!(out);

        // every point
        let _ = writeln!(out, "| cell | constraint | edge | related slew (ps) | constrained slew (ps) | table (ps) | solver (ps) | ngspice (ps) | table error (ps) | solver error (ps) | bound (ps) | result | solver trials | ngspice trials |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|");
        let ps = |value: Option<f64>| value.map(|value| format!("{:.3}", value * 1e12)).unwrap_or_else(|| "-".to_string());
        let trials = |bisection: &Option<Bisection>| bisection.as_ref().map(|b| b.trials.to_string()).unwrap_or_else(|| "-".to_string());
        for point in &self.points {
            let result = if point.failure.is_some() {
                "could not run"
            } else if point.left_out.is_some() && point.passed() {
                "table left out, solver within"
            } else if point.outside() {
                "OUTSIDE"
            } else if point.passed() && point.at_floor() {
                "within, solver at the floor"
            } else if point.passed() {
                "within"
            } else {
                "not compared"
            };
            let _ = writeln!(
                out,
                "| {} | {} | {} | {:.1} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
                point.cell,
                point.constraint,
                if point.rising { "rise" } else { "fall" },
                point.related_slew * 1e12,
                point.constrained_slew.map(|slew| format!("{:.1}", slew * 1e12)).unwrap_or_else(|| "-".to_string()),
                ps(point.table),
                ps(point.solver.as_ref().map(|b| b.value)),
                ps(point.ngspice.as_ref().map(|b| b.value)),
                ps(point.table_error()),
                ps(point.error()),
                ps(point.bound()),
                result,
                trials(&point.solver),
                trials(&point.ngspice)
            );
        }

        // tables left out of the library
        let left: Vec<&PointCheck> = self.points.iter().filter(|point| point.left_out.is_some()).collect();
        if !left.is_empty() {
            let _ = writeln!(out, "\n## Tables left out of the written library, listed in signoff/pending\n");
            let mut seen = Vec::new();
            for point in left {
                if !seen.contains(&point.table_name()) {
                    seen.push(point.table_name());
                    let _ = writeln!(out, "- {}: {}", point.table_name(), point.left_out.as_ref().unwrap());
                }
            }
        }

        // pulse widths at the waveform's floor
        if floor > 0 {
            let _ = writeln!(out, "\n## Solver figure not compared: at the shortest pulse\n");
            for point in self.points.iter().filter(|point| point.at_floor()) {
                let _ = writeln!(out, "- {}: shortest pulse {:.3} ps", point.place(), point.shortest.unwrap() * 1e12);
            }
        }

        // tables left without a compared point
        let uncompared = self.uncompared_tables();
        if !uncompared.is_empty() {
            let _ = writeln!(out, "\n## Tables with no compared solver figure\n");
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

/// One constraint point: the written table's value, and a bisection in the solver and in ngspice from the same
/// start and bracket
pub fn check_point(
    setup: &Setup,
    spec: &ConstraintSpec,
    rising: bool,
    related: f64,
    constrained: f64,
    table: std::result::Result<&ConstraintLookup, String>,
    listed: Option<&str>,
    workers: &Workers,
) -> PointCheck {
    let pulse = spec.kind().map(|kind| kind == Kind::Pulse).unwrap_or(false);
    let mut check = PointCheck {
        cell: setup.spec.name.clone(),
        constraint: spec.name(),
        rising,
        related_slew: related,
        constrained_slew: if pulse { None } else { Some(constrained) },
        shortest: None,
        table: None,
        left_out: None,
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

    // written table, unless it is left out and listed; a group left out for want of sigma tables is listed
    // under its own name and must be absent from the library
    match (spec.left_out(rising), table, listed) {
        (Some(reason), _, _) => check.left_out = Some(reason.to_string()),
        (None, Err(_), Some(reason)) => check.left_out = Some(reason.to_string()),
        (None, table, _) => match table.and_then(|table| table_value(table, related, constrained).map_err(|error| format!("{:#}", error))) {
            Ok(value) => check.table = Some(value),
            Err(reason) => reasons.push(format!("table: {}", reason)),
        },
    }

    // solver
    match setup.constraint_point(spec, rising, related, constrained, LOAD) {
        Ok(point) => check.solver = Some(point.bisection),
        Err(error) => reasons.push(format!("solver: {:#}", error)),
    }

    // ngspice, from the characterisation's own start and bracket
    match ngspice_point(setup, spec, rising, related, constrained, workers) {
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

fn ngspice_point(setup: &Setup, spec: &ConstraintSpec, rising: bool, related: f64, constrained: f64, workers: &Workers) -> Result<Bisection> {
    let deck = restart_deck(&trial_deck(setup, LOAD)?, setup.spec, setup.cell)?;
    let trial = |stimulus: &TrialStimulus, output: &str| workers.with_session(&deck, |session| ngspice_trial(session, setup, stimulus, output));
    Ok(ngspice_bisection(setup, spec, rising, related, constrained, None, &trial)?.0)
}

/// One trial of the cell in ngspice, returning the named output's trace
pub type NgspiceTrial<'t> = dyn Fn(&TrialStimulus, &str) -> Result<Trace> + Sync + 't;

/// One constraint point bisected in ngspice with the solver's rules and from the solver's bracket: the
/// characterisation's own at a nominal point, or with `nominal` each side state's sample bracket about its
/// given value, with the pushout allowance of its given reference. The largest over the side states, and each
/// state's own value and reference.
#[allow(clippy::too_many_arguments)]
pub fn ngspice_bisection(
    setup: &Setup,
    spec: &ConstraintSpec,
    rising: bool,
    related: f64,
    constrained: f64,
    nominal: Option<&[StateResult]>,
    trial: &NgspiceTrial,
) -> Result<(Bisection, Vec<StateResult>)> {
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
        let own = match nominal {
            Some(values) => Some(*values.get(state).with_context(|| format!("{}: no nominal value of side state {}", spec.name(), state + 1))?),
            None => None,
        };
        let runner = |stimulus: &TrialStimulus| trial(stimulus, &plan.output);
        let judge = JudgeSetup::new(setup, &runner, spec, plan, &events, rule, slews, LOAD, own.as_ref())?;
        let bisection = bisect_state(&judge, own.as_ref(), related, constrained)?;
        states.push(StateResult { value: bisection.value, reference: judge.reference, binding: judge.binding_at(bisection.failing) });
        largest = Some(larger(largest, bisection));
    }
    Ok((largest.expect("at least one plan"), states))
}

#[derive(Clone)]
struct Planned<'s> {
    setup: usize,
    spec: &'s ConstraintSpec,
    rising: bool,
    related: f64,
    constrained: f64,
    table: std::result::Result<&'s ConstraintLookup, String>,
}

/// Every constraint table of every cell, at the points off its grid: CI's fixed list, or every midpoint with
/// `all`. The tables are read from the written library at `library`; a table that cannot be read fails its
/// points, and the bisections still run.
/// `listed` gives the reason of each constraint group that signoff/pending lists as left out of the library
/// (CELL/PIN/TIMING_TYPE/RELATED), such as one whose sigma tables were not made. `at`, where it is not empty,
/// gives the (related, constrained) points of every checked table in place of its own.
#[allow(clippy::too_many_arguments)]
pub fn verify_constraints(
    setups: &[Setup],
    library: &Path,
    runs: &Path,
    all: bool,
    only: &[String],
    at: &[(f64, f64)],
    listed: &std::collections::BTreeMap<String, String>,
    progress: bool,
) -> Result<ConstraintsReport> {
    let started = Instant::now();
    if setups.is_empty() {
        bail!("no cells to check");
    }
    let written = read_constraint_tables(library).map_err(|error| format!("reading {}: {:#}", library.display(), error));

    // list the points from each table's committed grid
    let mut planned = Vec::new();
    for (index, setup) in setups.iter().enumerate() {
        // count each cell's tables by edge, pulse widths apart, the falling edge from an odd number
        let (mut rising_count, mut falling_count, mut pulse_count) = (0usize, 1usize, 0usize);
        for spec in &setup.spec.constraints {
            for rising in [true, false] {
                if spec.plan(rising).is_none() {
                    continue;
                }
                let counter = match (spec.kind()? == Kind::Pulse, rising) {
                    (true, _) => &mut pulse_count,
                    (false, true) => &mut rising_count,
                    (false, false) => &mut falling_count,
                };
                let number = *counter;
                *counter += 1;
                let name = format!("{}/{}", spec.name(), if rising { "rise" } else { "fall" });
                if !only.is_empty() && !only.contains(&name) {
                    continue;
                }
                let (related_axis, constrained_axis) = spec.grid(rising).with_context(|| setup.spec.name.clone())?;
                let table = match &written {
                    Ok(tables) => find_table(tables, &setup.spec.name, spec, rising).map_err(|error| format!("{:#}", error)).and_then(|table| {
                        let same = |written: &[f64], described: &[f64]| {
                            written.len() == described.len() && written.iter().zip(described).all(|(a, b)| (a - b).abs() <= 1e-6 * b.abs())
                        };
                        if same(&table.index_1, &related_axis) && same(&table.index_2, &constrained_axis) {
                            Ok(table)
                        } else {
                            Err("the written table's index values differ from the description's grid".to_string())
                        }
                    }),
                    Err(reason) => Err(reason.clone()),
                };
                let points = if at.is_empty() {
                    check_points(&related_axis, &constrained_axis, all, number)
                } else {
                    at.iter().map(|&(related, constrained)| (related, if constrained_axis.is_empty() { related } else { constrained })).collect()
                };
                for (related, constrained) in points {
                    planned.push(Planned { setup: index, spec, rising, related, constrained, table: table.clone() });
                }
            }
        }
    }
    if planned.is_empty() {
        bail!("the cells have no constraints to check{}", if only.is_empty() { String::new() } else { format!(" named {}", only.join(", ")) });
    }

    // one ngspice session a worker, each held to one thread by its folder's .spiceinit
    let count = rayon::current_num_threads();
    if progress {
        eprintln!("verify constraints: {} points on {} workers", planned.len(), count);
    }
    let workers = Workers::new(&runs.join("verify-constraints"), count);
    let pool = rayon::ThreadPoolBuilder::new().num_threads(count).build().context("starting the workers")?;
    let done = AtomicUsize::new(0);
    let points: Vec<PointCheck> = pool.install(|| {
        planned
            .par_iter()
            .map(|plan| {
                let group = listed.get(&format!("{}/{}", setups[plan.setup].spec.name, plan.spec.name()));
                let check = check_point(&setups[plan.setup], plan.spec, plan.rising, plan.related, plan.constrained, plan.table.clone(), group.map(String::as_str), &workers);
                let count = done.fetch_add(1, Ordering::Relaxed) + 1;
                if progress {
                    eprintln!("verify constraints: {}/{} {}: {}", count, planned.len(), check.place(), summary(&check));
                }
                check
            })
            .collect()
    });
    Ok(ConstraintsReport { points, all, seconds: started.elapsed().as_secs_f64(), model_loads: workers.model_loads(), trials: workers.trials() })
}

fn summary(check: &PointCheck) -> String {
    if let Some(reason) = &check.failure {
        return format!("could not run, {}", reason);
    }
    let ps = |value: Option<f64>| value.map(|value| format!("{:.3} ps", value * 1e12)).unwrap_or_else(|| "-".to_string());
    format!(
        "table {}, solver {}, ngspice {}, bound {}{}, {}",
        ps(check.table),
        ps(check.solver.as_ref().map(|b| b.value)),
        ps(check.ngspice.as_ref().map(|b| b.value)),
        ps(check.bound()),
        if check.at_floor() { ", solver and ngspice at the shortest pulse" } else { "" },
        if check.outside() { "OUTSIDE" } else if check.passed() { "within" } else { "not compared" }
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::constraint::{bisect, bisect_outward, bisect_with, Bracket};

    fn bisection(value: f64) -> Bisection {
        Bisection { value, failing: value - 0.05e-12, trials: 12, widenings: 0 }
    }

    /// A point whose table and solver figures are given against ngspice
    fn point(solver: f64, ngspice: f64) -> PointCheck {
        PointCheck {
            cell: "nokit_cell".to_string(),
            constraint: "D/setup_rising/CLK".to_string(),
            rising: true,
            related_slew: 35e-12,
            constrained_slew: Some(35e-12),
            shortest: None,
            table: Some(ngspice),
            left_out: None,
            solver: Some(bisection(solver)),
            ngspice: Some(bisection(ngspice)),
            failure: None,
        }
    }

    fn with_table(mut check: PointCheck, table: f64) -> PointCheck {
        check.table = Some(table);
        check
    }

    fn report(points: Vec<PointCheck>) -> ConstraintsReport {
        ConstraintsReport { points, all: false, seconds: 1.0, model_loads: 1, trials: TrialCounts::default() }
    }

    #[test]
    fn share_and_floor_just_inside_and_past() {
        println!("100 ps: the 5 % share (5 ps) is the larger bound");
        assert!((bound(100e-12) - 5e-12).abs() < 1e-18 && (bound(-100e-12) - 5e-12).abs() < 1e-18);
        for (value, inside) in [(104.99e-12, true), (105.01e-12, false), (95.01e-12, true), (94.99e-12, false)] {
            assert_eq!(within(value, 100e-12), inside, "{:e} against 100 ps", value);
            println!("  solver at {:e}, then the table there", value);
            assert_eq!(point(value, 100e-12).passed(), inside);
            assert_eq!(with_table(point(100e-12, 100e-12), value).passed(), inside);
            assert_eq!(with_table(point(100e-12, 100e-12), value).outside(), !inside);
        }
        assert!(within(-104.99e-12, -100e-12) && !within(-105.01e-12, -100e-12));
        println!("20 ps: the 2 ps floor is the larger bound");
        assert!((bound(20e-12) - 2e-12).abs() < 1e-18 && (bound(-20e-12) - 2e-12).abs() < 1e-18);
        for (value, inside) in [(21.99e-12, true), (22.01e-12, false), (18.01e-12, true), (17.99e-12, false)] {
            assert_eq!(within(value, 20e-12), inside, "{:e} against 20 ps", value);
            assert_eq!(with_table(point(20e-12, 20e-12), value).passed(), inside);
        }
        assert!(!within(f64::NAN, 20e-12) && !within(20e-12, f64::NAN));
    }

    #[test]
    fn worst_and_verdict_of_a_report() {
        let small = point(20.5e-12, 20e-12);
        let large = point(103e-12, 100e-12);
        let middle = point(50e-12, 50e-12);
        println!("solver errors of 0.5 ps and 3 ps, against 2 ps and 5 ps bounds, first, last and between");
        for order in [vec![large.clone(), small.clone(), middle.clone()], vec![small.clone(), middle.clone(), large.clone()], vec![small.clone(), large.clone(), middle.clone()]] {
            let report = report(order);
            let worst = report.worst().unwrap();
            assert!((worst.error().unwrap() - 3e-12).abs() < 1e-18 && (worst.ratio().unwrap() - 0.6).abs() < 1e-9);
            assert!(report.passed());
        }
        println!("a larger error can be the smaller share of its bound");
        let floor_heavy = point(21.9e-12, 20e-12);
        for order in [vec![floor_heavy.clone(), large.clone()], vec![large.clone(), floor_heavy.clone()]] {
            assert!((report(order).worst().unwrap().error().unwrap() - 1.9e-12).abs() < 1e-18);
        }
        println!("table errors of 1 ps and 4 ps, first and last, each worse than the solver's figure");
        let table_small = with_table(point(20e-12, 20e-12), 21e-12);
        let table_large = with_table(point(100e-12, 100e-12), 104e-12);
        for order in [vec![table_large.clone(), table_small.clone(), middle.clone()], vec![middle.clone(), table_small.clone(), table_large.clone()]] {
            let report = report(order);
            assert!((report.worst_table().unwrap().table_error().unwrap() - 4e-12).abs() < 1e-18);
            assert!((report.worst_table().unwrap().table_ratio().unwrap() - 0.8).abs() < 1e-9);
            assert!(report.passed());
        }

        println!("a failed point fails the report and is listed; no points fail too");
        let mut failed = point(20e-12, 20e-12);
        failed.ngspice = None;
        failed.failure = Some("ngspice: the reference trial fails".to_string());
        let with_failure = report(vec![small.clone(), failed]);
        assert!(!with_failure.passed() && with_failure.worst().unwrap().error().is_some());
        assert!(with_failure.markdown().contains("## Could not run") && with_failure.markdown().contains("FAILED"));
        assert!(with_failure.outside_line().is_none(), "a run that failed is not a value outside its bound");
        let empty = report(vec![]);
        assert!(!empty.passed() && empty.worst().is_none() && empty.worst_table().is_none());
        let outside = report(vec![point(22.01e-12, 20e-12), small.clone()]);
        assert!(!outside.passed());
        let line = outside.outside_line().unwrap();
        println!("{}", line);
        assert!(line.contains("values outside their bounds at 1 of 2 compared points"));
        assert!(!outside.markdown().contains("values outside their bounds"), "only the separate line says it");
        println!("a table outside its bound with the solver inside fails too, and counts on the line");
        let table_out = report(vec![with_table(point(20e-12, 20e-12), 22.01e-12), small.clone()]);
        assert!(!table_out.passed() && table_out.outside_line().unwrap().contains("at 1 of 2"));
        println!("a point without a table value fails, since the written table is the figure OpenSTA reads");
        let mut no_table = point(20e-12, 20e-12);
        no_table.table = None;
        no_table.failure = Some("table: the written library has no rise_constraint table".to_string());
        assert!(!report(vec![no_table, small]).passed());
    }

    /// A pulse point with each bisection's failing end at an offset from the shortest pulse
    fn pulse(shortest: f64, solver_failing: f64, ngspice_failing: f64) -> PointCheck {
        let found = |failing: f64| Bisection { value: shortest + 0.09e-12, failing: shortest + failing, trials: 12, widenings: 0 };
        PointCheck {
            constraint: "CLK/min_pulse_width/CLK".to_string(),
            constrained_slew: None,
            shortest: Some(shortest),
            table: Some(shortest),
            solver: Some(found(solver_failing)),
            ngspice: Some(found(ngspice_failing)),
            ..point(0.0, 0.0)
        }
    }

    #[test]
    fn pulse_at_the_floor_compares_only_the_table() {
        let shortest = 714.3e-12;
        println!("both at the floor: the solver figure is not compared, the table's is");
        let floor = pulse(shortest, 0.0, -1.9e-12);
        assert!(floor.at_floor() && !floor.compared() && floor.table_compared() && floor.passed() && !floor.outside());
        let mut high = floor.clone();
        let ngspice = shortest + 0.09e-12;
        high.table = Some(ngspice + 1.001 * bound(ngspice));
        assert!(!high.passed() && high.outside(), "a table above the floor by more than the bound");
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
        assert!(!broken.at_floor() && !broken.passed());

        println!("a report of floor points alone fails, and the floor points are counted");
        let only = report(vec![floor.clone()]);
        assert!(!only.passed() && only.worst().is_none() && only.worst_table().is_some());
        let text = report(vec![floor.clone(), point(20.5e-12, 20e-12)]).markdown();
        assert!(text.contains("| pulse widths at the driver waveform's shortest pulse in both simulators, solver figure not compared | 1 |"));
        assert!(text.contains("## Solver figure not compared: at the shortest pulse"));
        assert!(text.contains("within, solver at the floor"));
    }

    #[test]
    fn table_needs_a_compared_solver_figure() {
        let floor = pulse(714.3e-12, 0.0, 0.0);
        let other = point(20.5e-12, 20e-12);
        println!("a pulse table whose only point is at the floor fails the report, though another table passes");
        let alone = report(vec![floor.clone(), other.clone()]);
        assert_eq!(alone.uncompared_tables(), vec![floor.table_name()]);
        assert!(!alone.passed() && alone.markdown().contains("## Tables with no compared solver figure"));
        println!("another point of it, compared, makes it pass");
        let mut next = pulse(58.3e-12, 0.05e-12, 0.05e-12);
        next.related_slew = 35e-12;
        let both = report(vec![floor, next, other]);
        assert!(both.uncompared_tables().is_empty() && both.passed());
    }

    #[test]
    fn named_points_read_and_garbled_ones_fail() {
        let points = parse_points(&["1150.9:11.7".to_string(), " 10 : 1500 ".to_string()]).unwrap();
        for (got, wanted) in points.iter().zip([(1150.9e-12, 11.7e-12), (10e-12, 1500e-12)]) {
            assert!((got.0 - wanted.0).abs() < 1e-21 && (got.1 - wanted.1).abs() < 1e-21, "{:?}", got);
        }
        assert_eq!(points.len(), 2);
        println!("a missing colon, a word, a zero and a negative transition fail");
        for garbled in ["1150.9", "1150.9:fast", "0:11.7", "1150.9:-11.7", ":11.7"] {
            assert!(parse_points(&[garbled.to_string()]).is_err(), "{}", garbled);
        }
    }

    #[test]
    fn ci_points_cover_the_first_and_last_intervals() {
        let axis = [10e-12, 35e-12, 122.47e-12, 428.6e-12, 1.5e-9];
        let geometric_first = (10e-12f64 * 35e-12).sqrt();
        let arithmetic_last = 0.5 * (428.6e-12 + 1.5e-9);
        let even = check_points(&axis, &axis, false, 0);
        let odd = check_points(&axis, &axis, false, 1);
        println!("even {:?}, odd {:?}", even, odd);
        assert_eq!(even, vec![(geometric_first, arithmetic_last)]);
        assert_eq!(odd, vec![(arithmetic_last, geometric_first)]);
        assert_eq!(check_points(&axis, &axis, false, 2), even);
        println!("every point lies off the grid in both axes, inside the first or the last interval");
        for (x, y) in even.iter().chain(&odd) {
            for value in [x, y] {
                assert!(!axis.contains(value));
                assert!((*value > axis[0] && *value < axis[1]) || (*value > axis[3] && *value < axis[4]));
            }
        }
        println!("a pulse width has one axis: the first interval and the last, whatever its number");
        let both = vec![(geometric_first, geometric_first), (arithmetic_last, arithmetic_last)];
        assert_eq!(check_points(&axis, &[], false, 0), both);
        assert_eq!(check_points(&axis, &[], false, 1), both);
        println!("with all, both midpoints of every interval on both axes");
        assert_eq!(check_points(&axis, &axis, true, 0).len(), 64);
        assert_eq!(check_points(&axis, &[], true, 0).len(), 8);
        assert!(check_points(&axis, &[], true, 0).iter().all(|(x, y)| x == y));
        let three = [10e-12, 122.47e-12, 1.5e-9];
        assert_eq!(check_points(&three, &three, true, 0).len(), 16);
    }

    #[test]
    fn left_out_table_is_listed_not_judged_on_its_table() {
        let mut left = point(20.5e-12, 20e-12);
        left.table = None;
        left.left_out = Some("misses the solver's bisection by 1.09 of the 5 % or 2 ps bound at the refinement cap".to_string());
        let other = point(100e-12, 100e-12);
        let report = report(vec![left.clone(), other.clone()]);
        assert!(left.passed() && !left.table_compared() && report.passed());
        assert!(report.markdown().contains("## Tables left out of the written library, listed in signoff/pending"));
        println!("its solver figure is still judged");
        let mut far = left.clone();
        far.solver = Some(bisection(22.01e-12));
        assert!(!far.passed() && !report_of(far).passed());
    }

    /// Pass where the offset lies at or above `edge` or inside the pocket, in picoseconds
    fn pocket(edge: f64, low: f64, high: f64) -> impl Fn(f64) -> Result<bool> {
        move |offset: f64| Ok(offset * 1e12 >= edge || (offset * 1e12 >= low && offset * 1e12 <= high))
    }

    #[test]
    fn two_starts_find_two_edges_one_bracket_finds_one() {
        // both simulators agree on every trial: an edge at 110 ps and a passing pocket from 99 to 103 ps
        let passes = pocket(110.0, 99.0, 103.0);
        let bracket = Bracket::sample(35e-12, 35e-12);
        let from_low = bisect_outward(100.5e-12, &bracket, &passes).unwrap().value;
        let from_high = bisect_outward(106.5e-12, &bracket, &passes).unwrap().value;
        println!("bracket about 100.5 ps ends at {:.2} ps, about 106.5 ps at {:.2} ps", from_low * 1e12, from_high * 1e12);
        assert!(!within(from_low, from_high), "starts of their own set the simulators apart");
        println!("one bracket for both, fixed before either runs, finds one edge");
        let shared = 106.5e-12;
        let solver = bisect_outward(shared, &bracket, &passes).unwrap().value;
        let ngspice = bisect_outward(shared, &bracket, &passes).unwrap().value;
        assert_eq!(solver, ngspice);
    }

    #[test]
    fn a_bracket_at_the_solver_answer_confirms_its_pocket() {
        // the solver passes from 3 ps up and in a pocket from -40 to 1 ps; ngspice's pocket ends at -10 ps
        let solver_passes = pocket(3.0, -40.0, 1.0);
        let ngspice_passes = pocket(3.03, -40.0, -10.0);
        let solver = bisect(0.0, &solver_passes).unwrap().value;
        println!("the solver by the characterisation's rule: {:.2} ps", solver * 1e12);
        assert!((solver + 40e-12).abs() < 0.1e-12);
        println!("ngspice started at the solver's answer, 2 ps either side, confirms it");
        let near = bisect_with(solver, &Bracket::from_half(2e-12), &ngspice_passes).unwrap().value;
        assert!(within(solver, near));
        println!("ngspice from the same start as the solver finds {:.2} ps", bisect(0.0, &ngspice_passes).unwrap().value * 1e12);
        let shared = bisect(0.0, &ngspice_passes).unwrap().value;
        assert!((shared - 3.03e-12).abs() < 0.1e-12 && !within(solver, shared), "one bracket exposes the disagreement");
    }

    fn report_of(point: PointCheck) -> ConstraintsReport {
        report(vec![point])
    }

    fn lookup(index_2: &[f64], values: Vec<Vec<f64>>) -> ConstraintLookup {
        ConstraintLookup {
            cell: "sky130_fd_sc_hd__dlclkp_1".to_string(),
            pin: "GATE".to_string(),
            related_pin: "CLK".to_string(),
            timing_type: "setup_rising".to_string(),
            when: None,
            rising: true,
            index_1: vec![10e-12, 122e-12, 1.5e-9],
            index_2: index_2.to_vec(),
            values,
        }
    }

    #[test]
    fn table_value_off_the_grid_and_in_the_last_interval() {
        // corners all differ: f = 1 + 2x + 3y + 0.5xy, in picoseconds, is reproduced exactly by bilinear lookup
        let f = |x: f64, y: f64| (1.0 + 2.0 * x * 1e12 + 3.0 * y * 1e12 + 0.5 * x * 1e12 * y * 1e12) * 1e-12;
        let axis = [10e-12, 122e-12, 1.5e-9];
        let values: Vec<Vec<f64>> = axis.iter().map(|&x| axis.iter().map(|&y| f(x, y)).collect()).collect();
        let table = lookup(&axis, values);
        for (x, y) in [(35e-12, 35e-12), (700e-12, 40e-12), (30e-12, 1.2e-9), (1.4e-9, 1.3e-9)] {
            let got = table_value(&table, x, y).unwrap();
            println!("at {:.0} ps, {:.0} ps: {:.6e} against {:.6e}", x * 1e12, y * 1e12, got, f(x, y));
            assert!((got - f(x, y)).abs() < 1e-9 * f(x, y).abs());
        }
        println!("the dip of dlclkp_1 GATE setup: 92.6 ps and 94.7 ps at the ends give 93.65 ps halfway");
        let dip = lookup(&[10e-12, 1.5e-9], vec![vec![92.6e-12, 92.6e-12], vec![94.7e-12, 94.7e-12], vec![94.7e-12, 94.7e-12]]);
        let dip = ConstraintLookup { index_1: vec![10e-12, 122e-12, 134e-12], ..dip };
        assert!((table_value(&dip, 66e-12, 500e-12).unwrap() - 93.65e-12).abs() < 1e-15);
        println!("one axis: linear along index_1, in the last interval too");
        let pulse = ConstraintLookup { index_2: vec![], values: vec![vec![159.4e-12], vec![204.2e-12], vec![2.5e-9]], ..lookup(&[], vec![]) };
        let expected = 204.2e-12 + (2.5e-9 - 204.2e-12) * (761e-12 - 122e-12) / (1.5e-9 - 122e-12);
        assert!((table_value(&pulse, 761e-12, 761e-12).unwrap() - expected).abs() < 1e-18);
        let short = ConstraintLookup { index_1: vec![10e-12], values: vec![vec![1e-12]], ..pulse.clone() };
        assert!(table_value(&short, 20e-12, 20e-12).is_err());
    }

    #[test]
    fn written_table_found_once_by_its_group() {
        let spec: ConstraintSpec = toml::from_str(
            "pin = \"GATE\"\nrelated = \"CLK\"\ntiming_type = \"setup_rising\"\nrise = { start = { CLK = 0, GATE = 0 }, preset = [], rule = \"switch\", from = 2, output = \"GCLK\" }\n",
        )
        .unwrap();
        let table = lookup(&[10e-12, 122e-12, 1.5e-9], vec![vec![1e-12; 3]; 3]);
        let cell = "sky130_fd_sc_hd__dlclkp_1";
        assert!(find_table(std::slice::from_ref(&table), cell, &spec, true).is_ok());
        println!("the other edge, another when, another cell, or the table twice is refused");
        assert!(find_table(std::slice::from_ref(&table), cell, &spec, false).is_err());
        let conditioned = ConstraintLookup { when: Some("!SCE".to_string()), ..table.clone() };
        assert!(find_table(std::slice::from_ref(&conditioned), cell, &spec, true).is_err());
        assert!(find_table(std::slice::from_ref(&table), "sky130_fd_sc_hd__nokit_1", &spec, true).is_err());
        assert!(find_table(&[table.clone(), table.clone()], cell, &spec, true).is_err());
        println!("a hold written where the setup belongs is not found");
        let hold = ConstraintLookup { timing_type: "hold_rising".to_string(), ..table };
        assert!(find_table(&[hold], cell, &spec, true).is_err());
    }

    #[test]
    fn reads_the_written_tables_and_refuses_garbled_ones() {
        let folder = std::env::temp_dir().join(format!("taildelay-written-tables-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("small.lib");
        let good = "library (nokit) {\n  time_unit : \"1ns\";\n  cell (\"c\") {\n    pin (\"GATE\") {\n      timing () {\n        related_pin : \"CLK\";\n        timing_type : \"setup_rising\";\n        when : \"!SCE\";\n        rise_constraint (\"t\") {\n          index_1 (\"0.01, 0.5\");\n          index_2 (\"0.01, 0.5\");\n          values (\"0.1, 0.2\", \\\n            \"0.3, 0.4\");\n        }\n      }\n      timing () {\n        related_pin : \"GATE\";\n        timing_type : \"min_pulse_width\";\n        fall_constraint (\"p\") {\n          index_1 (\"0.01, 0.5, 1.5\");\n          values (\"0.1, 0.2, 0.3\");\n        }\n      }\n    }\n  }\n}\n";
        std::fs::write(&path, good).unwrap();
        let tables = read_constraint_tables(&path).unwrap();
        println!("{:?}", tables);
        assert_eq!(tables.len(), 2);
        assert_eq!(tables[0].when.as_deref(), Some("!SCE"));
        assert!((tables[0].values[1][0] - 0.3e-9).abs() < 1e-21 && (tables[0].index_2[1] - 0.5e-9).abs() < 1e-21);
        let column: Vec<f64> = tables[1].values.iter().map(|row| row[0]).collect();
        assert!(tables[1].values.iter().all(|row| row.len() == 1) && column.iter().zip([0.1e-9, 0.2e-9, 0.3e-9]).all(|(got, want)| (got - want).abs() < 1e-21));
        println!("a short row, a garbled number, an unclosed group and a missing file fail");
        for bad in [good.replace("\"0.3, 0.4\"", "\"0.3\""), good.replace("0.2, 0.3", "0.2, zero"), good.trim_end().trim_end_matches('}').to_string()] {
            std::fs::write(&path, &bad).unwrap();
            assert!(read_constraint_tables(&path).is_err());
        }
        std::fs::remove_dir_all(&folder).ok();
        assert!(read_constraint_tables(&path).is_err());
    }

    #[test]
    fn clock_gate_setup_disable_against_ngspice() {
        let fixture = crate::testing::fixture();
        let index = fixture.specs.iter().position(|spec| spec.name.ends_with("dlclkp_1")).unwrap();
        let setup = fixture.setup(index);
        let spec = setup.spec.constraints.iter().find(|spec| spec.pin == "GATE" && spec.timing_type == "setup_rising").unwrap();
        let slew = midpoints(10e-12, 122.47e-12)[0];
        let folder = std::env::temp_dir().join(format!("taildelay-verify-point-{}", std::process::id()));
        let workers = Workers::new(&folder, 1);
        println!("dlclkp_1 {} fall at {:.1} ps, {:.1} ps, with no written table", spec.name(), slew * 1e12, slew * 1e12);
        let check = check_point(&setup, spec, false, slew, slew, Err("no table in this test".to_string()), None, &workers);
        println!("{}", summary(&check));
        println!("the same point with its group listed as left out for want of sigma tables");
        let listed = check_point(&setup, spec, false, slew, slew, Err("no table in this test".to_string()), Some("listed in this test"), &workers);
        assert_eq!(listed.left_out.as_deref(), if check.left_out.is_some() { check.left_out.as_deref() } else { Some("listed in this test") });
        assert!(listed.table.is_none() && listed.failure.is_none(), "{}", summary(&listed));
        if let (Some(solver), Some(ngspice)) = (&check.solver, &check.ngspice) {
            println!("trials: solver {}, ngspice {}; model loads {}", solver.trials, ngspice.trials, workers.model_loads());
        }
        drop(workers);
        std::fs::remove_dir_all(&folder).ok();
        let (solver, ngspice) = (check.solver.as_ref().expect("the solver bisected"), check.ngspice.as_ref().expect("ngspice bisected"));
        assert!(within(solver.value, ngspice.value), "{}", summary(&check));
        println!("the table is {}", if check.left_out.is_some() { "left out of the library, so only the solver is judged" } else { "missing, which fails the point" });
        match &check.left_out {
            Some(_) => assert!(check.passed() && check.failure.is_none()),
            None => assert!(!check.passed() && check.failure.as_deref().is_some_and(|reason| reason.contains("no table in this test"))),
        }
    }
}
