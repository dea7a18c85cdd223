//! Mismatch samples at table points

pub mod report;

use crate::arcs::constraint::{solver_trials, ConstraintSpec, Kind as ConstraintKind, StateResult};
use crate::arcs::grid::{first_grid, LOAD_FIRST};
use crate::arcs::run::Setup;
use crate::arcs::{ArcSpec, EdgePlan};
use crate::characterise::CellResult;
use crate::solver::Variation;
use crate::variation::Shifts;
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeSet;
use std::path::Path;
use std::str::FromStr;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

/// A stored nominal delay or slew must agree this closely with a fresh run of the same point
pub const NOMINAL_AGREEMENT: f64 = 0.01e-12;

/// Which table points the samples run at
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Points {
    All,
    /// the first, middle and last index of each axis
    Ci,
}

impl Points {
    pub fn name(self) -> &'static str {
        match self {
            Points::All => "all",
            Points::Ci => "ci",
        }
    }
}

impl FromStr for Points {
    type Err = anyhow::Error;

    fn from_str(text: &str) -> Result<Points> {
        match text {
            "all" => Ok(Points::All),
            "ci" => Ok(Points::Ci),
            other => bail!("points '{}' is neither 'all' nor 'ci'", other),
        }
    }
}

/// First, middle and last index of an axis; an even count takes the lower of its two middles
pub fn ci_indices(count: usize) -> Vec<usize> {
    let mut indices: Vec<usize> = [0, count.saturating_sub(1) / 2, count.saturating_sub(1)].into_iter().filter(|&index| index < count).collect();
    indices.dedup();
    indices
}

/// The (row, column) indices that a table of `rows` by `columns` points samples at
pub fn select(points: Points, rows: usize, columns: usize) -> Vec<(usize, usize)> {
    let axis = |count: usize| match points {
        Points::All => (0..count).collect::<Vec<_>>(),
        Points::Ci => ci_indices(count),
    };
    let columns = axis(columns);
    axis(rows).into_iter().flat_map(|row| columns.iter().map(move |&column| (row, column))).collect()
}

/// The (row, column) indices that a constraint table samples at. CI's points are the first, middle and last
/// value of the starting axis, which every refined grid keeps, so refinement never moves them.
pub fn select_constraint(points: Points, related: &[f64], constrained: &[f64]) -> Result<Vec<(usize, usize)>> {
    let columns = constrained.len().max(1);
    if points == Points::All {
        return Ok(select(points, related.len(), columns));
    }
    let fresh = crate::characterise::fresh_axis();
    let find = |axis: &[f64]| -> Result<Vec<usize>> {
        fresh.iter().map(|&value| crate::characterise::on_axis(axis, value).with_context(|| format!("the axis lacks the starting slew {:.4} ps", value * 1e12))).collect()
    };
    let rows = find(related)?;
    let columns = if constrained.is_empty() { vec![0] } else { find(constrained)? };
    Ok(rows.into_iter().flat_map(|row| columns.iter().map(move |&column| (row, column))).collect())
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Delay,
    Constraint,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Delay => "delay",
            Kind::Constraint => "constraint",
        }
    }

    /// What one run gives, in this order
    pub fn quantities(self) -> &'static [&'static str] {
        match self {
            Kind::Delay => &["delay", "slew"],
            Kind::Constraint => &["constraint"],
        }
    }
}

/// One sample's run at one point: its values or why it failed, and its own wall and CPU time
#[derive(Clone, Debug)]
pub struct SampleRun {
    pub sample: usize,
    pub values: Result<Vec<f64>, String>,
    pub wall: f64,
    pub cpu: f64,
    /// solver trials of a constraint run, reference trials included, and its side states; zero for a delay run
    pub trials: usize,
    pub states: usize,
}

/// One table point with its nominal values and every sample's run
#[derive(Clone, Debug)]
pub struct SamplePoint {
    pub kind: Kind,
    /// arc name such as D-Q, or constraint name such as D/setup_rising/GATE_N
    pub table: String,
    pub when: Option<String>,
    pub rising: bool,
    pub row: usize,
    /// none for a pulse width, whose table has one axis
    pub column: Option<usize>,
    /// input slew and load, or related and constrained slew
    pub axes: (f64, Option<f64>),
    pub nominal: Vec<f64>,
    pub runs: Vec<SampleRun>,
}

impl SamplePoint {
    /// A point fails with any of its runs
    pub fn failed(&self) -> bool {
        self.runs.iter().any(|run| run.values.is_err())
    }
}

/// Every sampled point of one cell
#[derive(Clone, Debug)]
pub struct CellSamples {
    pub cell: String,
    pub samples: Vec<usize>,
    pub points: Points,
    pub table_points: Vec<SamplePoint>,
    /// wall time of the delay stage and of the constraint stage
    pub stage_seconds: [f64; 2],
}

impl CellSamples {
    pub fn failed_runs(&self) -> usize {
        self.table_points.iter().flat_map(|point| &point.runs).filter(|run| run.values.is_err()).count()
    }

    pub fn failed_points(&self) -> usize {
        self.table_points.iter().filter(|point| point.failed()).count()
    }

    pub fn runs(&self, kind: Kind) -> impl Iterator<Item = &SampleRun> {
        self.table_points.iter().filter(move |point| point.kind == kind).flat_map(|point| &point.runs)
    }
}

/// What a point's run does
pub(crate) enum Job<'s> {
    Delay { arc: &'s ArcSpec, label: String, plan: &'s EdgePlan, rising: bool, slew: f64, load: f64 },
    Constraint { spec: &'s ConstraintSpec, rising: bool, related: f64, constrained: f64, states: &'s [StateResult] },
}

/// The points to sample from a nominal result, each with its run; a table that is not asked for is passed
/// over unread, so its stored points need not be this run's own
pub(crate) fn plan_points<'s>(setup: &'s Setup, nominal: &'s CellResult, points: Points, only: &[String]) -> Result<Vec<(SamplePoint, Job<'s>)>> {
    let spec = setup.spec;
    let mut planned = Vec::new();

    // delay and slew of every side state and edge
    for measured in &nominal.arcs {
        let arc = spec
            .arcs
            .iter()
            .find(|arc| arc.related == measured.related && arc.pin == measured.pin)
            .with_context(|| format!("{} has no arc {}-{}", spec.name, measured.related, measured.pin))?;
        if !wanted_table(only, Kind::Delay, &arc.name()) {
            continue;
        }
        let tables = &measured.tables;
        let states = arc.states();
        for edge in &tables.edges {
            let Some(plan) = states.iter().find(|state| state.when == edge.when.as_deref()).and_then(|state| state.plan(edge.rising)) else {
                bail!("{} {} has no plan for the stored {} edge when {:?}", spec.name, arc.name(), if edge.rising { "rise" } else { "fall" }, edge.when);
            };
            if edge.results.len() != tables.slews.len() || edge.results.iter().any(|row| row.len() != tables.loads.len()) {
                bail!("{} {}: the stored results do not fill the {} x {} grid", spec.name, arc.name(), tables.slews.len(), tables.loads.len());
            }
            let label = match &edge.when {
                Some(when) => format!("{} when {}", arc.name(), when),
                None => arc.name(),
            };
            for (row, column) in select(points, tables.slews.len(), tables.loads.len()) {
                let result = &edge.results[row][column];
                let (slew, load) = (tables.slews[row], tables.loads[column]);
                let point = SamplePoint {
                    kind: Kind::Delay,
                    table: arc.name(),
                    when: edge.when.clone(),
                    rising: edge.rising,
                    row,
                    column: Some(column),
                    axes: (slew, Some(load)),
                    nominal: vec![result.delay, result.slew],
                    runs: Vec::new(),
                };
                planned.push((point, Job::Delay { arc, label: label.clone(), plan, rising: edge.rising, slew, load }));
            }
        }
    }

    // constraint tables, each point bracketed about its nominal side states
    for measured in &nominal.constraints {
        let constraint = spec
            .constraints
            .iter()
            .find(|constraint| constraint.pin == measured.pin && constraint.related == measured.related && constraint.timing_type == measured.timing_type)
            .with_context(|| format!("{} has no constraint {}/{}/{}", spec.name, measured.pin, measured.timing_type, measured.related))?;
        if !wanted_table(only, Kind::Constraint, &constraint.name()) {
            continue;
        }
        let pulse = constraint.kind()? == ConstraintKind::Pulse;
        for table in &measured.tables {
            let plans = constraint.plans(table.rising).len();
            if plans == 0 {
                bail!("{} {} has no plan for its stored {} edge", spec.name, constraint.name(), if table.rising { "rise" } else { "fall" });
            }
            let columns = if pulse { 1 } else { table.constrained_slews.len() };
            if table.points.len() != table.related_slews.len() || table.points.iter().any(|row| row.len() != columns) {
                bail!("{} {}: the stored points do not fill the table", spec.name, constraint.name());
            }
            for (row, column) in select_constraint(points, &table.related_slews, &table.constrained_slews)? {
                let stored = &table.points[row][column];
                if stored.committed {
                    bail!("{} {}: the point at {:.4} ps was taken from the committed library, so it has no nominal side states; characterise the cell at every point first", spec.name, constraint.name(), table.related_slews[row] * 1e12);
                }
                if stored.states.len() != plans {
                    bail!("{} {}: a stored point holds {} side state values, not {}", spec.name, constraint.name(), stored.states.len(), plans);
                }
                let related = table.related_slews[row];
                let constrained = if pulse { related } else { table.constrained_slews[column] };
                let point = SamplePoint {
                    kind: Kind::Constraint,
                    table: constraint.name(),
                    when: constraint.when.clone(),
                    rising: table.rising,
                    row,
                    column: if pulse { None } else { Some(column) },
                    axes: (related, if pulse { None } else { Some(constrained) }),
                    nominal: vec![stored.value],
                    runs: Vec::new(),
                };
                let job = Job::Constraint { spec: constraint, rising: table.rising, related, constrained, states: &stored.states };
                planned.push((point, job));
            }
        }
    }
    planned.retain(|(point, _)| wanted(only, point));
    Ok(planned)
}

/// Whether a point belongs to the tables asked for: every point when none is named, every delay point for
/// "delay", and a table by its name (D-Q, D/setup_rising/GATE_N)
pub fn wanted(only: &[String], point: &SamplePoint) -> bool {
    wanted_table(only, point.kind, &point.table)
}

fn wanted_table(only: &[String], kind: Kind, table: &str) -> bool {
    only.is_empty() || only.iter().any(|name| name == table || (name == "delay" && kind == Kind::Delay))
}

pub(crate) fn run_job(setup: &Setup, job: &Job, variation: &Variation) -> Result<Vec<f64>> {
    match job {
        Job::Delay { arc, label, plan, rising, slew, load } => {
            let result = setup.run_edge(label, &arc.pin, *rising, plan, *slew, *load, variation)?;
            Ok(vec![result.delay, result.slew])
        }
        Job::Constraint { spec, rising, related, constrained, states } => {
            let point = setup.constraint_sample(spec, *rising, *related, *constrained, LOAD_FIRST, variation, Some(states))?;
            Ok(vec![point.value])
        }
    }
}

/// Run every sample at every selected delay and constraint point of a cell's nominal result. A run that
/// fails is kept with its reason and fails its point. The function itself fails only on what stops the whole
/// cell, such as a sample that cannot be prepared or a nominal result that does not follow the description.
pub fn characterise_samples(setup: &Setup, nominal: &CellResult, samples: &[(usize, Shifts)], points: Points, only: &[String], runs: &Path, progress: bool) -> Result<CellSamples> {
    let name = &setup.spec.name;
    if samples.is_empty() {
        bail!("{}: no samples to run", name);
    }
    let numbers: BTreeSet<usize> = samples.iter().map(|(sample, _)| *sample).collect();
    if numbers.len() != samples.len() {
        bail!("{}: a sample number is given twice", name);
    }
    thread_cpu_seconds().context("the CPU clock of a run")?;

    // sweep the joint responses of every sample in one deck, then prepare each sample once for every run
    let folder = runs.join("joint").join(name.trim_start_matches("sky130_fd_sc_hd__"));
    let joints = Variation::joints(setup.cell, setup.tables, samples, &folder).with_context(|| format!("{}: joint responses", name))?;
    if progress {
        eprintln!("samples: {} joint responses of {} samples swept", name, samples.len());
    }
    let variations: Vec<Variation> = samples
        .par_iter()
        .zip(&joints)
        .map(|((sample, shifts), joints)| Variation::prepare(setup.cell, setup.tables, shifts, joints).with_context(|| format!("{} sample {}", name, sample)))
        .collect::<Result<_>>()?;
    if progress {
        eprintln!("samples: {} prepare: {} of {} samples", name, variations.len(), samples.len());
    }

    let mut planned = plan_points(setup, nominal, points, only)?;
    if planned.is_empty() {
        bail!("{}: no table point matches {}", name, only.join(", "));
    }
    let mut stage_seconds = [0.0; 2];
    for (stage, kind) in [Kind::Delay, Kind::Constraint].into_iter().enumerate() {
        let started = Instant::now();
        let work: Vec<(usize, usize)> = (0..planned.len())
            .filter(|&at| planned[at].0.kind == kind)
            .flat_map(|at| (0..samples.len()).map(move |sample| (at, sample)))
            .collect();
        let total = work.len();
        let done = AtomicUsize::new(0);
        let stride = (total / 20).max(1);
        let runs: Vec<Result<SampleRun>> = work
            .par_iter()
            .map(|&(at, sample)| {
                let wall = Instant::now();
                let cpu = thread_cpu_seconds()?;
                let trials = solver_trials();
                let values = run_job(setup, &planned[at].1, &variations[sample]).map_err(|error| format!("{:#}", error));
                let states = match &planned[at].1 {
                    Job::Constraint { states, .. } => states.len(),
                    Job::Delay { .. } => 0,
                };
                let run = SampleRun {
                    sample: samples[sample].0,
                    values,
                    wall: wall.elapsed().as_secs_f64(),
                    cpu: thread_cpu_seconds()? - cpu,
                    trials: solver_trials() - trials,
                    states,
                };
                let count = done.fetch_add(1, Ordering::Relaxed) + 1;
                if progress && (count.is_multiple_of(stride) || count == total) {
                    eprintln!("samples: {} {}: {} of {} runs", name, kind.name(), count, total);
                }
                Ok(run)
            })
            .collect();
        for (&(at, _), run) in work.iter().zip(runs) {
            planned[at].0.runs.push(run?);
        }
        stage_seconds[stage] = started.elapsed().as_secs_f64();
    }

    let table_points = planned.into_iter().map(|(point, _)| point).collect();
    Ok(CellSamples { cell: name.clone(), samples: samples.iter().map(|(sample, _)| *sample).collect(), points, table_points, stage_seconds })
}

/// Whether stored nominal results belong to this description, grid and solver: every arc, side state, edge
/// and constraint of the description is there on its grid, and one delay point run afresh agrees
pub fn check_nominal(setup: &Setup, stored: &CellResult) -> Result<()> {
    let spec = setup.spec;
    if stored.name != spec.name {
        bail!("the results are of {}", stored.name);
    }

    // arcs, side states and edges on grids that hold the first grid
    if stored.arcs.len() != spec.arcs.len() {
        bail!("{} arcs stored, {} described", stored.arcs.len(), spec.arcs.len());
    }
    let (first_slews, first_loads) = first_grid(spec);
    for (arc, measured) in spec.arcs.iter().zip(&stored.arcs) {
        if arc.related != measured.related || arc.pin != measured.pin {
            bail!("arc {}-{} stored where {} is described", measured.related, measured.pin, arc.name());
        }
        let tables = &measured.tables;
        if !first_slews.iter().all(|slew| tables.slews.contains(slew)) || !first_loads.iter().all(|load| tables.loads.contains(load)) {
            bail!("the grid of {} does not hold the first grid", arc.name());
        }
        let wanted: Vec<(Option<&str>, bool)> =
            arc.states().iter().flat_map(|state| [true, false].into_iter().filter(|&rising| state.plan(rising).is_some()).map(move |rising| (state.when, rising))).collect();
        let found: Vec<(Option<&str>, bool)> = tables.edges.iter().map(|edge| (edge.when.as_deref(), edge.rising)).collect();
        if wanted != found {
            bail!("{} stores the edges {:?}, and {:?} are described", arc.name(), found, wanted);
        }
    }

    // constraints on the constraint grid with every side state's value
    if stored.constraints.len() != spec.constraints.len() {
        bail!("{} constraints stored, {} described", stored.constraints.len(), spec.constraints.len());
    }
    for (constraint, measured) in spec.constraints.iter().zip(&stored.constraints) {
        if constraint.pin != measured.pin || constraint.related != measured.related || constraint.timing_type != measured.timing_type {
            bail!("constraint {}/{}/{} stored where {} is described", measured.pin, measured.timing_type, measured.related, constraint.name());
        }
        let wanted: Vec<bool> = [true, false].into_iter().filter(|&rising| constraint.plan(rising).is_some()).collect();
        let found: Vec<bool> = measured.tables.iter().map(|table| table.rising).collect();
        if wanted != found {
            bail!("{} stores the edges {:?} (rising), and {:?} are described", constraint.name(), found, wanted);
        }
        for table in &measured.tables {
            let (related, constrained) = constraint.grid(table.rising)?;
            if table.related_slews != related || table.constrained_slews != constrained {
                bail!("{} is stored on other slews than its description's grid", constraint.name());
            }
            let plans = constraint.plans(table.rising).len();
            if table.points.iter().flatten().any(|point| !point.committed && point.states.len() != plans) {
                bail!("{} lacks side state values", constraint.name());
            }
        }
    }

    // one delay point afresh
    let (arc, measured) = spec.arcs.iter().zip(&stored.arcs).next().context("no arcs")?;
    let edge = measured.tables.edges.first().context("no edges")?;
    let states = arc.states();
    let plan = states.iter().find(|state| state.when == edge.when.as_deref()).and_then(|state| state.plan(edge.rising)).context("no plan")?;
    let (slew, load) = (measured.tables.slews[0], measured.tables.loads[0]);
    let fresh = setup.run_edge(&arc.name(), &arc.pin, edge.rising, plan, slew, load, &Variation::nominal())?;
    let kept = &edge.results[0][0];
    if (fresh.delay - kept.delay).abs() > NOMINAL_AGREEMENT || (fresh.slew - kept.slew).abs() > NOMINAL_AGREEMENT {
        bail!(
            "{} at slew {:.2} ps, load {:.3} fF runs to delay {:.4} ps and slew {:.4} ps, stored as {:.4} ps and {:.4} ps",
            arc.name(),
            slew * 1e12,
            load * 1e15,
            fresh.delay * 1e12,
            fresh.slew * 1e12,
            kept.delay * 1e12,
            kept.slew * 1e12
        );
    }
    Ok(())
}

/// CPU time of the calling thread, in seconds
#[cfg(target_os = "linux")]
pub fn thread_cpu_seconds() -> Result<f64> {
    use std::os::raw::{c_int, c_long};

    #[repr(C)]
    struct Timespec {
        seconds: c_long,
        nanoseconds: c_long,
    }
    extern "C" {
        fn clock_gettime(clock: c_int, time: *mut Timespec) -> c_int;
    }
    const CLOCK_THREAD_CPUTIME_ID: c_int = 3;

    let mut time = Timespec { seconds: 0, nanoseconds: 0 };
    // SAFETY: clock_gettime writes one timespec to the pointer it gets and keeps nothing
    let status = unsafe { clock_gettime(CLOCK_THREAD_CPUTIME_ID, &mut time) };
    if status != 0 {
        bail!("clock_gettime of the thread's CPU clock failed: {}", std::io::Error::last_os_error());
    }
    Ok(time.seconds as f64 + time.nanoseconds as f64 * 1e-9)
}

#[cfg(not(target_os = "linux"))]
pub fn thread_cpu_seconds() -> Result<f64> {
    bail!("a thread's CPU time is read on Linux only")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ci_picks_first_middle_and_last() {
        println!("odd and even counts, and the short axes");
        assert_eq!(ci_indices(7), [0, 3, 6]);
        assert_eq!(ci_indices(8), [0, 3, 7]);
        assert_eq!(ci_indices(3), [0, 1, 2]);
        assert_eq!(ci_indices(2), [0, 1]);
        assert_eq!(ci_indices(1), [0]);
        assert!(ci_indices(0).is_empty());

        println!("a 9 by 8 grid gives 3 by 3 points, and all gives every one");
        let picked = select(Points::Ci, 9, 8);
        let expected: Vec<(usize, usize)> = [0, 4, 8].into_iter().flat_map(|row| [0, 3, 7].into_iter().map(move |column| (row, column))).collect();
        assert_eq!(picked, expected);
        assert_eq!(select(Points::Ci, 3, 1), [(0, 0), (1, 0), (2, 0)], "a pulse width table");
        assert_eq!(select(Points::All, 9, 8).len(), 72);
        assert_eq!("ci".parse::<Points>().unwrap(), Points::Ci);
        assert!("some".parse::<Points>().is_err());
    }

    #[test]
    fn ci_picks_the_starting_slews_of_a_refined_constraint_table() {
        let start = crate::arcs::constraint::starting_axis();
        let related = vec![start[0], 20e-12, start[1], start[2], 300e-12, start[3], start[4]];
        let constrained = vec![start[0], start[1], 90e-12, start[2], start[3], start[4]];
        let picked = select_constraint(Points::Ci, &related, &constrained).unwrap();
        println!("refined 7 by 6 table: {:?}", picked);
        let expected: Vec<(usize, usize)> = [0, 3, 6].into_iter().flat_map(|row| [0, 3, 5].into_iter().map(move |column| (row, column))).collect();
        assert_eq!(picked, expected);
        assert_eq!(select_constraint(Points::Ci, &related, &[]).unwrap(), [(0, 0), (3, 0), (6, 0)], "a pulse width table");
        assert_eq!(select_constraint(Points::All, &related, &constrained).unwrap().len(), 42);
        println!("an axis without a starting slew is refused");
        assert!(select_constraint(Points::Ci, &related[1..], &constrained).is_err());
        assert!(select_constraint(Points::Ci, &related, &constrained[..5]).is_err());
    }

    #[test]
    fn table_filter_by_name_and_kind() {
        let point = |kind: Kind, table: &str| SamplePoint {
            kind,
            table: table.to_string(),
            when: None,
            rising: true,
            row: 0,
            column: Some(0),
            axes: (10e-12, Some(0.5e-15)),
            nominal: vec![1e-10],
            runs: Vec::new(),
        };
        let names = |list: &[&str]| list.iter().map(|name| name.to_string()).collect::<Vec<_>>();
        let delay = point(Kind::Delay, "D-Q");
        let setup = point(Kind::Constraint, "D/setup_rising/GATE_N");
        println!("no names take every point");
        assert!(wanted(&[], &delay) && wanted(&[], &setup));
        println!("delay takes the delay points only, a name its own table only");
        assert!(wanted(&names(&["delay"]), &delay) && !wanted(&names(&["delay"]), &setup));
        assert!(wanted(&names(&["D/setup_rising/GATE_N"]), &setup) && !wanted(&names(&["D/setup_rising/GATE_N"]), &delay));
        assert!(!wanted(&names(&["D/hold_rising/GATE_N"]), &setup) && !wanted(&names(&["D-Q/rise"]), &delay));
    }

    #[test]
    fn thread_clock_counts_work() {
        let before = thread_cpu_seconds().unwrap();
        let mut sum = 0.0f64;
        for k in 0..2_000_000 {
            sum += (k as f64).sqrt();
        }
        let used = thread_cpu_seconds().unwrap() - before;
        println!("{:.6} s of CPU for a sum of {:.1}", used, sum);
        assert!(used > 0.0);
    }
}

#[cfg(test)]
mod runs {
    use super::*;
    use crate::arcs::constraint::{Bisection, ConstraintTable, PointResult, RESOLUTION};
    use crate::arcs::grid::{ArcTables, EdgeTable, SLEW_LAST};
    use crate::arcs::run::EdgeResult;
    use crate::characterise::{load, store, ArcResult, ConstraintResult};
    use crate::solver::Options;
    use crate::testing::fixture;
    use crate::variation::Shift;

    const SLEW: f64 = 122.47e-12;
    const LOAD: f64 = 7.07e-15;

    fn dlxtn(fixture: &crate::testing::Fixture) -> Setup<'_> {
        let index = fixture.specs.iter().position(|spec| spec.name.ends_with("dlxtn_1")).unwrap();
        fixture.setup(index)
    }

    /// A nominal result of D to Q alone, on one point
    fn one_point(setup: &Setup, delay: f64) -> CellResult {
        let result = EdgeResult { delay, slew: delay / 2.0, drift: 0.0, drift_node: String::new(), steps: 0 };
        let edges = [true, false].map(|rising| EdgeTable { when: None, rising, results: vec![vec![result.clone()]] }).to_vec();
        let tables = ArcTables {
            slews: vec![SLEW],
            loads: vec![LOAD],
            edges,
            worst_between: 0.0,
            worst_between_at: String::new(),
            runs: 2,
            added_slews: 0,
            added_loads: 0,
        };
        CellResult {
            name: setup.spec.name.clone(),
            area: 0.0,
            arcs: vec![ArcResult { related: "D".to_string(), pin: "Q".to_string(), tables }],
            capacitance: Default::default(),
            constraints: vec![],
            seconds: 0.0,
        }
    }

    fn test_runs(name: &str) -> std::path::PathBuf {
        std::env::temp_dir().join(format!("taildelay-samples-{}-{}", name, std::process::id()))
    }

    #[test]
    fn failed_run_is_kept_with_its_reason() {
        let fixture = fixture();
        let mut setup = dlxtn(fixture);
        // a step limit that no run can meet fails every run inside the solver
        setup.options.max_steps = 5;
        let nominal = one_point(&setup, 100e-12);
        let samples = vec![(1, Shifts::new())];
        let result = characterise_samples(&setup, &nominal, &samples, Points::All, &[], &test_runs("failed"), true).unwrap();
        assert_eq!(result.table_points.len(), 2);
        assert_eq!(result.failed_runs(), 2);
        assert_eq!(result.failed_points(), 2);
        let text = report::csv(&result);
        println!("{}", text);
        let rows: Vec<&str> = text.lines().skip(1).collect();
        assert_eq!(rows.len(), 4, "delay and slew of each edge");
        for row in rows {
            let fields: Vec<&str> = row.splitn(15, ',').collect();
            assert_eq!((fields[10], fields[12], fields[13]), ("", "failed", "failed"), "{}", row);
            assert!(fields[14].contains("step limit of 5 reached"), "{}", row);
        }
    }

    #[test]
    fn named_tables_pass_over_committed_points_of_other_tables() {
        let fixture = fixture();
        let setup = dlxtn(fixture);

        // a build folder whose D setup table holds a point taken from the committed library
        let mut nominal = one_point(&setup, 100e-12);
        let spec = setup.spec.constraints.iter().find(|spec| spec.timing_type == "setup_rising").unwrap();
        let bisection = Bisection { value: 50e-12, failing: 49.9e-12, trials: 0, widenings: 0 };
        let point = PointResult { related_slew: SLEW, constrained_slew: SLEW, value: 50e-12, bisection, reference_delay: None, state: 0, states: vec![], committed: true };
        let table = ConstraintTable { rising: true, related_slews: vec![SLEW], constrained_slews: vec![SLEW], points: vec![vec![point]], seconds: 0.0 };
        nominal.constraints.push(ConstraintResult { pin: spec.pin.clone(), related: spec.related.clone(), timing_type: spec.timing_type.clone(), tables: vec![table] });
        let folder = test_runs("committed");
        store(&nominal, &folder.join("results")).unwrap();
        let stored = load(&folder.join("results"), &setup.spec.name).unwrap();
        let samples = vec![(1, Shifts::new())];

        println!("D-Q alone runs its points");
        let result = characterise_samples(&setup, &stored, &samples, Points::All, &["D-Q".to_string()], &folder, true).unwrap();
        assert_eq!(result.table_points.len(), 2);
        assert!(result.table_points.iter().all(|point| point.table == "D-Q"));
        assert_eq!(result.failed_runs(), 0);

        println!("the committed table itself, named or taken with every table, still fails");
        for only in [vec![spec.name()], vec![]] {
            let error = characterise_samples(&setup, &stored, &samples, Points::All, &only, &folder, true).unwrap_err();
            println!("  {:?}: {:#}", only, error);
            assert!(format!("{:#}", error).contains("taken from the committed library"));
        }
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn shifted_delay_differs_from_nominal_and_repeats() {
        let fixture = fixture();
        let setup = dlxtn(fixture);
        let arc = &setup.spec.arcs[0];
        let plan = arc.plan(true);
        let mut shifts = Shifts::new();
        shifts.insert("X4".to_string(), Shift { delvto: -0.03, voff: 0.0, toxe: 0.0 });
        shifts.insert("X17".to_string(), Shift { delvto: 0.05, voff: 0.0, toxe: 0.0 });
        let variation = Variation::prepare(setup.cell, setup.tables, &shifts, &Default::default()).unwrap();
        let nominal = setup.run_edge(&arc.name(), &arc.pin, true, plan, SLEW, LOAD, &Variation::nominal()).unwrap();

        // twice, each from its own settle
        let delays: Vec<f64> = (0..2)
            .map(|_| {
                let fresh = dlxtn(fixture);
                fresh.run_edge(&arc.name(), &arc.pin, true, plan, SLEW, LOAD, &variation).unwrap().delay
            })
            .collect();
        println!("D to Q rise: nominal {:.4} ps, shifted {:.4} ps and {:.4} ps", nominal.delay * 1e12, delays[0] * 1e12, delays[1] * 1e12);
        assert_eq!(delays[0], delays[1]);
        assert!((delays[0] - nominal.delay).abs() > 0.1e-12, "a 30 mV shift of the output pull-up moves the delay");

        println!("the same through the sample stage");
        let samples = vec![(1, shifts)];
        let result = characterise_samples(&setup, &one_point(&setup, nominal.delay), &samples, Points::Ci, &[], &test_runs("shifted"), true).unwrap();
        let rise = result.table_points.iter().find(|point| point.rising).unwrap();
        assert_eq!(rise.runs[0].values.as_ref().unwrap()[0], delays[0]);
        assert!(rise.runs[0].wall > 0.0 && rise.runs[0].cpu > 0.0);
    }

    #[test]
    fn unshifted_constraint_sample_keeps_the_nominal_value() {
        let fixture = fixture();
        let setup = dlxtn(fixture);
        let spec = setup.spec.constraints.iter().find(|spec| spec.timing_type == "setup_rising").unwrap();
        let nominal = setup.constraint_point(spec, false, SLEW, SLEW, LOAD_FIRST).unwrap();
        let zero: Shifts = setup.cell.devices.iter().map(|device| (device.name.clone(), Shift::default())).collect();
        let variation = Variation::prepare(setup.cell, setup.tables, &zero, &Default::default()).unwrap();
        let sample = setup.constraint_sample(spec, false, SLEW, SLEW, LOAD_FIRST, &variation, Some(&nominal.states)).unwrap();
        println!(
            "D fall setup: nominal {:.3} ps in {} trials, unshifted sample {:.3} ps in {} trials",
            nominal.value * 1e12,
            nominal.bisection.trials,
            sample.value * 1e12,
            sample.bisection.trials
        );
        assert!((sample.value - nominal.value).abs() <= RESOLUTION);
        assert_eq!(sample.bisection.widenings, 0, "the bracket about the nominal value holds the edge");
    }

    #[test]
    fn bypass_keeps_delay_and_slew() {
        let fixture = fixture();
        let arc = &dlxtn(fixture).spec.arcs[0];
        let plan = arc.plan(true);
        let bypassed = dlxtn(fixture).run_edge(&arc.name(), &arc.pin, true, plan, SLEW, LOAD, &Variation::nominal()).unwrap();
        let mut every = dlxtn(fixture);
        every.options.bypass_volts = 0.0;
        let full = every.run_edge(&arc.name(), &arc.pin, true, plan, SLEW, LOAD, &Variation::nominal()).unwrap();
        let delay = (bypassed.delay / full.delay - 1.0) * 100.0;
        let slew = (bypassed.slew / full.slew - 1.0) * 100.0;
        println!(
            "D to Q rise: bypass within {:.0} mV {:.4} ps and {:.4} ps, every device evaluated {:.4} ps and {:.4} ps ({:+.4} % and {:+.4} %)",
            Options::default().bypass_volts * 1e3,
            bypassed.delay * 1e12,
            bypassed.slew * 1e12,
            full.delay * 1e12,
            full.slew * 1e12,
            delay,
            slew
        );
        assert!(delay.abs() < 0.05 && slew.abs() < 0.05);
    }

    #[test]
    fn two_samples_in_either_order_match_their_own_runs() {
        let fixture = fixture();
        let spec_of = |setup: &Setup| setup.spec.constraints.iter().position(|spec| spec.timing_type == "setup_rising").unwrap();
        let mut first = Shifts::new();
        first.insert("X4".to_string(), Shift { delvto: -0.03, voff: 0.0, toxe: 0.0 });
        let mut second = Shifts::new();
        second.insert("X4".to_string(), Shift { delvto: 0.04, voff: 0.0, toxe: 0.0 });
        second.insert("X17".to_string(), Shift { delvto: -0.05, voff: 0.0, toxe: 0.0 });
        let base = dlxtn(fixture);
        let variations: Vec<Variation> =
            [&first, &second].iter().map(|shifts| Variation::prepare(base.cell, base.tables, shifts, &Default::default()).unwrap()).collect();
        let nominal = base.constraint_point(&base.spec.constraints[spec_of(&base)], true, SLEW, SLEW, LOAD_FIRST).unwrap();

        // delay and setup of one sample in a setup that may already hold the other sample's runs
        let run = |setup: &Setup, sample: usize| -> (f64, f64) {
            let arc = &setup.spec.arcs[0];
            let edge = setup.run_edge(&arc.name(), &arc.pin, true, arc.plan(true), SLEW, LOAD, &variations[sample]).unwrap();
            let spec = &setup.spec.constraints[spec_of(setup)];
            let setup_time = setup.constraint_sample(spec, true, SLEW, SLEW, LOAD_FIRST, &variations[sample], Some(&nominal.states)).unwrap();
            (edge.delay, setup_time.value)
        };
        let alone: Vec<(f64, f64)> = (0..2).map(|sample| run(&dlxtn(fixture), sample)).collect();
        println!(
            "alone: sample 1 delay {:.4} ps setup {:.4} ps, sample 2 delay {:.4} ps setup {:.4} ps",
            alone[0].0 * 1e12,
            alone[0].1 * 1e12,
            alone[1].0 * 1e12,
            alone[1].1 * 1e12
        );
        assert!(alone[0].0 != alone[1].0 && alone[0].1 != alone[1].1, "the two samples differ");
        for order in [[0, 1], [1, 0]] {
            let shared = dlxtn(fixture);
            for sample in order {
                let found = run(&shared, sample);
                println!("order {:?}: sample {} delay {:.4} ps setup {:.4} ps", order.map(|k| k + 1), sample + 1, found.0 * 1e12, found.1 * 1e12);
                assert!((found.0 - alone[sample].0).abs() < 0.01e-12 && (found.1 - alone[sample].1).abs() < 0.01e-12);
            }
        }
    }

    #[test]
    fn bypass_keeps_constraint_samples_at_slow_slews() {
        // setup and hold (the glitch rule) at the slowest slews, where the spread is widest
        let fixture = fixture();
        let base = dlxtn(fixture);
        let mut shifts = Shifts::new();
        shifts.insert("X4".to_string(), Shift { delvto: -0.03, voff: 0.0, toxe: 0.0 });
        shifts.insert("X17".to_string(), Shift { delvto: 0.05, voff: 0.0, toxe: 0.0 });
        let variation = Variation::prepare(base.cell, base.tables, &shifts, &Default::default()).unwrap();
        for kind in ["setup_rising", "hold_rising"] {
            let spec = base.spec.constraints.iter().find(|spec| spec.timing_type == kind).unwrap();
            let nominal = base.constraint_point(spec, true, SLEW_LAST, SLEW_LAST, LOAD_FIRST).unwrap();
            let bypassed = dlxtn(fixture).constraint_sample(spec, true, SLEW_LAST, SLEW_LAST, LOAD_FIRST, &variation, Some(&nominal.states)).unwrap();
            let mut every = dlxtn(fixture);
            every.options.bypass_volts = 0.0;
            let full = every.constraint_sample(spec, true, SLEW_LAST, SLEW_LAST, LOAD_FIRST, &variation, Some(&nominal.states)).unwrap();
            println!(
                "{} rise at {:.0} ps: nominal {:.3} ps, sample with bypass {:.3} ps, every device evaluated {:.3} ps",
                kind,
                SLEW_LAST * 1e12,
                nominal.value * 1e12,
                bypassed.value * 1e12,
                full.value * 1e12
            );
            assert!((bypassed.value - full.value).abs() <= RESOLUTION + 1e-15);
        }
    }
}
