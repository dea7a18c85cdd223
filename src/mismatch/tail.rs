//! Tail run at one table point

pub mod report;

use super::draws::shifts;
use crate::variation::Shifts;
use crate::arcs::run::Setup;
use crate::arcs::CellSpec;
use crate::characterise::CellResult;
use crate::netlist::Cell;
use crate::samples::{plan_points, run_job, thread_cpu_seconds, CellSamples, Job, Kind, Points, SamplePoint, SampleRun};
use crate::solver::Variation;
use crate::spice::deck::{number, render};
use crate::stats::{ArcShape, SHAPE_LIMITS};
use crate::testbench::arc::netlist_values;
use crate::testbench::draw::{cell_number, draw_deck, print_in_batch, queries, Printout, Query, DRAW_SECTION};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeSet;
use std::path::Path;
use std::str::FromStr;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

const TAIL_DRAW: &str = include_str!("../../decks/tail_draw.sp");

/// Seed of a tail deck: this times the cell's number in the committed list, plus the deck number. The
/// reference draws end at 1000 times the cell count plus 999, so no tail deck repeats a reference sample.
pub const TAIL_SEED_BASE: u64 = 1_000_000;
/// More decks than this would reach the next cell's seeds
pub const MAX_DECKS: usize = 999_999;
/// The fits take the first samples, as many as a release run has
pub const FIT_SAMPLES: usize = 100;
/// Samples swept and run together. Their joint responses are held in memory at about 0.5 MB for each
/// special_nfet_01v8 device, so the count is bounded.
const CHUNK: usize = 256;

const SUPPLIES: [&str; 4] = ["VPWR", "VPB", "VGND", "VNB"];

pub fn tail_seed(cell: &str, deck: usize) -> Result<u64> {
    if !(1..=MAX_DECKS).contains(&deck) {
        bail!("deck {} is outside 1 to {}, where the tail seeds of one cell end", deck, MAX_DECKS);
    }
    Ok(TAIL_SEED_BASE * cell_number(cell)? as u64 + deck as u64)
}

fn instance_name(instance: usize) -> String {
    format!("xdut{}", instance)
}

/// The cell placed `instances` times at section tt_mm under the deck's seed. The instances share the
/// supplies and each has its own signal nets.
pub fn tail_deck(cell: &Cell, supply: f64, deck: usize, instances: usize) -> Result<String> {
    if instances == 0 {
        bail!("a tail deck needs at least one instance");
    }
    let mut values = netlist_values(cell)?;
    values.remove("ports");
    values.remove("cell");

    // place one line per instance
    let lines: Vec<String> = (1..=instances)
        .map(|instance| {
            let nets: Vec<String> = cell
                .ports
                .iter()
                .map(|port| if SUPPLIES.contains(&port.as_str()) { port.to_lowercase() } else { format!("{}_{}", port.to_lowercase(), instance) })
                .collect();
            format!("{} {} {}", instance_name(instance), nets.join(" "), cell.name)
        })
        .collect();

    values.insert("section", DRAW_SECTION.to_string());
    values.insert("seed", tail_seed(&cell.name, deck)?.to_string());
    values.insert("supply", number(supply));
    values.insert("instances", lines.join("\n"));
    render(TAIL_DRAW, &values)
}

/// Every drawn parameter of every instance. A device is named INSTANCE/DEVICE so that one printout keeps
/// the instances apart.
pub fn instance_queries(cell: &Cell, instances: usize) -> Result<Vec<Query>> {
    let single = queries(cell)?;
    let mut out = Vec::with_capacity(single.len() * instances);
    for instance in 1..=instances {
        for query in &single {
            if query.vector.matches("xdut.").count() != 1 {
                bail!("vector {} does not name the instance xdut exactly once", query.vector);
            }
            out.push(Query {
                device: format!("{}/{}", instance, query.device),
                key: query.key.clone(),
                parameter: query.parameter,
                vector: query.vector.replacen("xdut.", &format!("{}.", instance_name(instance)), 1),
            });
        }
    }
    Ok(out)
}

/// One printout per instance, with the plain device names
pub fn split_printout(printout: Printout, instances: usize) -> Result<Vec<Printout>> {
    let mut out = vec![Printout::new(); instances];
    for (tagged, values) in printout {
        let (instance, device) = tagged.split_once('/').with_context(|| format!("printed device {} names no instance", tagged))?;
        let instance: usize = instance.parse().ok().filter(|instance| (1..=instances).contains(instance)).with_context(|| format!("printed device {} names no instance of 1 to {}", tagged, instances))?;
        out[instance - 1].insert(device.to_string(), values);
    }
    Ok(out)
}

/// One deck of a tail run and the samples it draws
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct DeckPlan {
    pub deck: usize,
    pub first_sample: usize,
    pub instances: usize,
}

/// Check the sample and instance counts, and give the deck count
pub fn check_counts(samples: usize, instances: usize) -> Result<usize> {
    if samples < FIT_SAMPLES {
        bail!("{} samples, fewer than the {} that the fits take", samples, FIT_SAMPLES);
    }
    if instances == 0 {
        bail!("a deck of no instances draws nothing");
    }
    let decks = samples.div_ceil(instances);
    if decks > MAX_DECKS {
        bail!("{} samples of {} instances need {} decks, more than the {} seeds of a cell", samples, instances, decks, MAX_DECKS);
    }
    Ok(decks)
}

/// Full decks of `instances`, the last one holding what remains
pub fn deck_plan(samples: usize, instances: usize) -> Result<Vec<DeckPlan>> {
    let decks = check_counts(samples, instances)?;
    Ok((1..=decks)
        .map(|deck| {
            let first_sample = (deck - 1) * instances + 1;
            DeckPlan { deck, first_sample, instances: instances.min(samples + 1 - first_sample) }
        })
        .collect())
}

/// Shifts of every sample, with the wall time of each deck
#[derive(Clone, Debug)]
pub struct TailDraws {
    pub samples: Vec<(usize, Shifts)>,
    pub deck_seconds: Vec<f64>,
    pub nominal_seconds: f64,
    pub stage_seconds: f64,
}

/// Draw the samples in many-instance decks, each on its own worker and folder under `runs`, and take the
/// nominal values from one deck at section tt
pub fn draw_tail(spec: &CellSpec, cell: &Cell, supply: f64, samples: usize, instances: usize, runs: &Path, progress: bool) -> Result<TailDraws> {
    let started = Instant::now();
    let plan = deck_plan(samples, instances)?;
    let single = queries(cell)?;
    let nominal_deck = draw_deck(spec, cell, supply, None)?;
    let total = plan.len();
    if progress {
        eprintln!("tail: {} samples of {} in {} decks of up to {} instances, and a nominal deck", samples, cell.name, total, instances);
    }

    // print the nominal values and the draws of every deck
    let done = AtomicUsize::new(0);
    let (nominal, printed) = rayon::join(
        || -> Result<(Printout, f64)> {
            let started = Instant::now();
            let printout = print_in_batch(&nominal_deck, &single, &runs.join("nominal")).context("nominal deck")?;
            Ok((printout, started.elapsed().as_secs_f64()))
        },
        || {
            plan.par_iter()
                .map(|deck| -> Result<(Vec<Printout>, f64)> {
                    let started = Instant::now();
                    let text = tail_deck(cell, supply, deck.deck, deck.instances)?;
                    let asked = instance_queries(cell, deck.instances)?;
                    let folder = runs.join(format!("deck_{:06}", deck.deck));
                    let printout = print_in_batch(&text, &asked, &folder).with_context(|| format!("tail deck {}", deck.deck))?;
                    let seconds = started.elapsed().as_secs_f64();
                    let count = done.fetch_add(1, Ordering::Relaxed) + 1;
                    if progress {
                        eprintln!("tail: {}/{} decks done, deck {} of {} instances in {:.1} s", count, total, deck.deck, deck.instances, seconds);
                    }
                    Ok((split_printout(printout, deck.instances)?, seconds))
                })
                .collect::<Result<Vec<_>>>()
        },
    );
    let (nominal, nominal_seconds) = nominal?;
    let printed = printed?;

    // subtract the nominal values
    let mut drawn = Vec::with_capacity(samples);
    for (deck, (printouts, _)) in plan.iter().zip(&printed) {
        for (index, printout) in printouts.iter().enumerate() {
            let sample = deck.first_sample + index;
            let shift = shifts(&single, printout, &nominal).with_context(|| format!("tail deck {} instance {}", deck.deck, index + 1))?;
            drawn.push((sample, shift));
        }
    }
    Ok(TailDraws {
        samples: drawn,
        deck_seconds: printed.iter().map(|(_, seconds)| *seconds).collect(),
        nominal_seconds,
        stage_seconds: started.elapsed().as_secs_f64(),
    })
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn rising(self) -> bool {
        self == Edge::Rise
    }

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

impl FromStr for Edge {
    type Err = anyhow::Error;

    fn from_str(text: &str) -> Result<Edge> {
        match text {
            "rise" => Ok(Edge::Rise),
            "fall" => Ok(Edge::Fall),
            other => bail!("edge '{}' is neither 'rise' nor 'fall'", other),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Quantity {
    Delay,
    Slew,
    Constraint,
}

impl Quantity {
    pub fn name(self) -> &'static str {
        match self {
            Quantity::Delay => "delay",
            Quantity::Slew => "slew",
            Quantity::Constraint => "constraint",
        }
    }

    /// Place of the quantity among the values of one run of this kind
    pub fn slot(self, kind: Kind) -> Result<usize> {
        kind.quantities().iter().position(|name| *name == self.name()).with_context(|| format!("a {} point gives no {}", kind.name(), self.name()))
    }
}

impl FromStr for Quantity {
    type Err = anyhow::Error;

    fn from_str(text: &str) -> Result<Quantity> {
        match text {
            "delay" => Ok(Quantity::Delay),
            "slew" => Ok(Quantity::Slew),
            "constraint" => Ok(Quantity::Constraint),
            other => bail!("quantity '{}' is not delay, slew or constraint", other),
        }
    }
}

/// The mode offset and the late and early shapes of an arc, given as MODE,LATE,EARLY
pub fn parse_shapes(text: &str) -> Result<ArcShape> {
    let fields: Vec<&str> = text.split(',').map(str::trim).collect();
    let [mode, late, early] = fields.as_slice() else {
        bail!("shapes '{}' are not MODE,LATE,EARLY", text);
    };
    let value = |field: &str, what: &str| -> Result<f64> {
        field.parse::<f64>().ok().filter(|value| value.is_finite()).with_context(|| format!("{} '{}' in shapes '{}'", what, field, text))
    };
    let (mode, late, early) = (value(mode, "mode offset")?, value(late, "late shape")?, value(early, "early shape")?);
    for (shape, side) in [(late, "late"), (early, "early")] {
        if !(SHAPE_LIMITS[0]..=SHAPE_LIMITS[1]).contains(&shape) {
            bail!("the {} shape {} is outside {} to {}", side, shape, SHAPE_LIMITS[0], SHAPE_LIMITS[1]);
        }
    }
    let at_limit = |shape: f64| shape <= SHAPE_LIMITS[0] || shape >= SHAPE_LIMITS[1];
    Ok(ArcShape { mode, late_shape: late, early_shape: early, late_at_limit: at_limit(late), early_at_limit: at_limit(early), pooled: 0, bandwidth: 0.0 })
}

/// One table point by its table, side state, edge and indices from 0, and the quantity taken there
#[derive(Clone, Debug, PartialEq)]
pub struct PointRequest {
    pub table: String,
    pub when: Option<String>,
    pub edge: Edge,
    pub row: usize,
    pub column: Option<usize>,
    pub quantity: Quantity,
}

impl PointRequest {
    pub fn label(&self) -> String {
        let when = self.when.as_ref().map(|when| format!(" when {}", when)).unwrap_or_default();
        let column = self.column.map(|column| format!(" column {}", column)).unwrap_or_default();
        format!("{}{} {} row {}{} {}", self.table, when, self.edge.name(), self.row, column, self.quantity.name())
    }
}

#[derive(Clone, Debug)]
pub struct TailRequest {
    pub point: PointRequest,
    pub samples: usize,
    pub instances: usize,
    /// shapes given by the user, else fitted on the first samples
    pub shapes: Option<ArcShape>,
}

/// The requested point of the nominal results, with its run and the place of its quantity
pub(crate) struct Selected<'s> {
    pub point: SamplePoint,
    pub job: Job<'s>,
    pub slot: usize,
}

pub(crate) fn select<'s>(setup: &'s Setup, nominal: &'s CellResult, request: &PointRequest) -> Result<Selected<'s>> {
    let name = &setup.spec.name;
    let mut planned = plan_points(setup, nominal, Points::All, std::slice::from_ref(&request.table))?;
    planned.retain(|(point, _)| point.table == request.table);
    if planned.is_empty() {
        let tables: Vec<String> = setup.spec.arcs.iter().map(|arc| arc.name()).chain(setup.spec.constraints.iter().map(|spec| spec.name())).collect();
        bail!("the nominal results of {} hold no table {} (described: {})", name, request.table, tables.join(", "));
    }

    // keep the edge and side state
    planned.retain(|(point, _)| point.rising == request.edge.rising() && request.when.as_ref().is_none_or(|when| point.when.as_ref() == Some(when)));
    let whens: BTreeSet<Option<String>> = planned.iter().map(|(point, _)| point.when.clone()).collect();
    if planned.is_empty() {
        bail!("{} {} has no {} edge{} in its nominal results", name, request.table, request.edge.name(), request.when.as_ref().map(|when| format!(" when {}", when)).unwrap_or_default());
    }
    if whens.len() > 1 {
        let list: Vec<String> = whens.iter().map(|when| when.clone().unwrap_or_else(|| "none".to_string())).collect();
        bail!("{} {} {} is stored in several side states; give one of {}", name, request.table, request.edge.name(), list.join(", "));
    }

    // find the row and column
    let rows = planned.iter().map(|(point, _)| point.row).max().unwrap_or(0) + 1;
    let columns = planned.iter().filter_map(|(point, _)| point.column).max().map(|last| last + 1);
    let Some(at) = planned.iter().position(|(point, _)| point.row == request.row && point.column == request.column) else {
        let axes = match columns {
            Some(columns) => format!("rows 0 to {} and columns 0 to {}", rows - 1, columns - 1),
            None => format!("rows 0 to {} and no column", rows - 1),
        };
        bail!("{} has no point {}; its table holds {}", name, request.label(), axes);
    };
    let (point, job) = planned.swap_remove(at);
    let slot = request.quantity.slot(point.kind).with_context(|| format!("{} {}", name, request.label()))?;
    Ok(Selected { point, job, slot })
}

/// Every sample of the point with the time of each stage
#[derive(Clone, Debug)]
pub struct TailRun {
    /// the one point with every sample's run
    pub samples: CellSamples,
    pub slot: usize,
    pub request: PointRequest,
    pub instances: usize,
    pub deck_seconds: Vec<f64>,
    pub nominal_seconds: f64,
    pub draw_seconds: f64,
    pub joint_seconds: f64,
    pub solver_seconds: f64,
    pub wall: f64,
    /// CPU time of this process and of its ngspice runs over the run
    pub cpu_own: f64,
    pub cpu_ngspice: f64,
}

impl TailRun {
    pub fn point(&self) -> Result<&SamplePoint> {
        self.samples.table_points.first().context("the tail run holds no point")
    }

    /// The quantity of every sample in sample order; a failed run fails
    pub fn values(&self) -> Result<Vec<f64>> {
        let point = self.point()?;
        point
            .runs
            .iter()
            .map(|run| match &run.values {
                Ok(values) => values.get(self.slot).copied().with_context(|| format!("sample {} has no value {}", run.sample, self.slot)),
                Err(reason) => bail!("sample {} failed: {}", run.sample, reason),
            })
            .collect()
    }

    pub fn nominal(&self) -> Result<f64> {
        let point = self.point()?;
        point.nominal.get(self.slot).copied().context("the point has no nominal value of its quantity")
    }
}

/// Draw the samples, then sweep the joint responses and run the solver at the point, a chunk of samples at a
/// time. The run stops after the first chunk with a failed sample.
pub fn run_tail(setup: &Setup, nominal: &CellResult, request: &TailRequest, runs: &Path, progress: bool) -> Result<TailRun> {
    let started = Instant::now();
    let (own_start, ngspice_start) = process_cpu_seconds()?;
    thread_cpu_seconds().context("the CPU clock of a run")?;
    check_counts(request.samples, request.instances)?;
    let selected = select(setup, nominal, &request.point)?;
    let name = &setup.spec.name;

    let draws = draw_tail(setup.spec, setup.cell, setup.supply, request.samples, request.instances, runs, progress)?;

    let mut points = vec![selected.point];
    let (joint_seconds, solver_seconds) = run_chunks(setup, &draws, &[&selected.job], &mut points, request.samples, runs, progress)?;
    let point = points.pop().context("the tail run lost its point")?;

    let (own_end, ngspice_end) = process_cpu_seconds()?;
    let kind = point.kind;
    let samples = CellSamples {
        cell: name.clone(),
        samples: point.runs.iter().map(|run| run.sample).collect(),
        points: Points::All,
        table_points: vec![point],
        stage_seconds: if kind == Kind::Delay { [solver_seconds, 0.0] } else { [0.0, solver_seconds] },
    };
    Ok(TailRun {
        samples,
        slot: selected.slot,
        request: request.point.clone(),
        instances: request.instances,
        deck_seconds: draws.deck_seconds,
        nominal_seconds: draws.nominal_seconds,
        draw_seconds: draws.stage_seconds,
        joint_seconds,
        solver_seconds,
        wall: started.elapsed().as_secs_f64(),
        cpu_own: own_end - own_start,
        cpu_ngspice: ngspice_end - ngspice_start,
    })
}

/// Sweep the joint responses of each chunk of samples, run every job on each sample into its point, and stop after
/// the first chunk with a failed run. Gives the seconds of the sweeps and of the runs.
fn run_chunks(setup: &Setup, draws: &TailDraws, jobs: &[&Job], points: &mut [SamplePoint], samples: usize, runs: &Path, progress: bool) -> Result<(f64, f64)> {
    let name = &setup.spec.name;
    let (mut joint_seconds, mut solver_seconds) = (0.0, 0.0);
    for chunk in draws.samples.chunks(CHUNK) {
        let swept = Instant::now();
        let joints = Variation::joints(setup.cell, setup.tables, chunk, &runs.join("joint")).with_context(|| format!("{}: joint responses", name))?;
        joint_seconds += swept.elapsed().as_secs_f64();

        let solved = Instant::now();
        let chunk_runs: Vec<Vec<SampleRun>> = chunk
            .par_iter()
            .zip(joints.into_par_iter())
            .map(|((sample, shifts), joints)| -> Result<Vec<SampleRun>> {
                let variation = Variation::prepare(setup.cell, setup.tables, shifts, &joints).with_context(|| format!("{} sample {}", name, sample))?;
                jobs.iter()
                    .map(|job| {
                        let wall = Instant::now();
                        let cpu = thread_cpu_seconds()?;
                        let values = run_job(setup, job, &variation).map_err(|error| format!("{:#}", error));
                        Ok(SampleRun { sample: *sample, values, wall: wall.elapsed().as_secs_f64(), cpu: thread_cpu_seconds()? - cpu, trials: 0, states: 0 })
                    })
                    .collect()
            })
            .collect::<Result<_>>()?;
        solver_seconds += solved.elapsed().as_secs_f64();

        let mut failed = 0;
        for sample_runs in chunk_runs {
            for (point, run) in points.iter_mut().zip(sample_runs) {
                failed += usize::from(run.values.is_err());
                point.runs.push(run);
            }
        }
        if progress {
            eprintln!("tail: {} of {} samples run at {} points, {} runs failed", points.first().map_or(0, |point| point.runs.len()), samples, points.len(), failed);
        }
        if failed > 0 {
            break;
        }
    }
    Ok((joint_seconds, solver_seconds))
}

/// Run several points of one cell on one set of tail draws, each point once for every sample, and stop after
/// the first chunk with a failed sample. A run of one table kind runs both its delay and slew at once, so two
/// requests of the same run share it.
pub fn run_tails(setup: &Setup, nominal: &CellResult, requests: &[PointRequest], samples: usize, instances: usize, runs: &Path, progress: bool) -> Result<CellSamples> {
    check_counts(samples, instances)?;
    if requests.is_empty() {
        bail!("no points to run");
    }
    let name = &setup.spec.name;

    // one run per distinct point, whatever quantity each request takes of it
    let mut selected: Vec<Selected> = Vec::new();
    for request in requests {
        let found = select(setup, nominal, request)?;
        let same = |other: &Selected| other.point.table == found.point.table && other.point.when == found.point.when && other.point.rising == found.point.rising && other.point.row == found.point.row && other.point.column == found.point.column;
        if !selected.iter().any(same) {
            selected.push(found);
        }
    }

    let draws = draw_tail(setup.spec, setup.cell, setup.supply, samples, instances, runs, progress)?;
    let mut points: Vec<SamplePoint> = selected.iter().map(|found| found.point.clone()).collect();
    let jobs: Vec<&Job> = selected.iter().map(|found| &found.job).collect();
    let (_, solver_seconds) = run_chunks(setup, &draws, &jobs, &mut points, samples, runs, progress)?;
    let delay = points.iter().any(|point| point.kind == Kind::Delay);
    Ok(CellSamples {
        cell: name.clone(),
        samples: points[0].runs.iter().map(|run| run.sample).collect(),
        points: Points::All,
        table_points: points,
        stage_seconds: if delay { [solver_seconds, 0.0] } else { [0.0, solver_seconds] },
    })
}

/// CPU time of this process and of the child processes it has waited for, in seconds
#[cfg(target_os = "linux")]
pub fn process_cpu_seconds() -> Result<(f64, f64)> {
    use std::os::raw::{c_int, c_long};

    #[repr(C)]
    struct Timeval {
        seconds: c_long,
        microseconds: c_long,
    }
    #[repr(C)]
    struct Usage {
        user: Timeval,
        system: Timeval,
        counters: [c_long; 14],
    }
    extern "C" {
        fn getrusage(who: c_int, usage: *mut Usage) -> c_int;
    }
    const RUSAGE_SELF: c_int = 0;
    const RUSAGE_CHILDREN: c_int = -1;

    let read = |who: c_int| -> Result<f64> {
        let mut usage = Usage { user: Timeval { seconds: 0, microseconds: 0 }, system: Timeval { seconds: 0, microseconds: 0 }, counters: [0; 14] };
        // SAFETY: getrusage writes one rusage to the pointer it gets and keeps nothing
        let status = unsafe { getrusage(who, &mut usage) };
        if status != 0 {
            bail!("getrusage failed: {}", std::io::Error::last_os_error());
        }
        let seconds = |time: &Timeval| time.seconds as f64 + time.microseconds as f64 * 1e-6;
        Ok(seconds(&usage.user) + seconds(&usage.system))
    };
    Ok((read(RUSAGE_SELF)?, read(RUSAGE_CHILDREN)?))
}

#[cfg(not(target_os = "linux"))]
pub fn process_cpu_seconds() -> Result<(f64, f64)> {
    bail!("the CPU time of a process and its children is read on Linux only")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::grid::{ArcTables, EdgeTable};
    use crate::arcs::run::EdgeResult;
    use crate::arcs::DEFAULT_CELLS;
    use crate::characterise::ArcResult;
    use crate::variation::{drawn, sigma, Parameter};
    use crate::netlist::DeviceKey;
    use crate::testbench::draw::{seed, MAX_SAMPLES};
    use crate::testing::{fixture, kit_cell};
    use std::collections::BTreeMap;

    const SUPPLY: f64 = 1.8;

    fn folder(name: &str) -> std::path::PathBuf {
        std::env::temp_dir().join(format!("taildelay-tail-{}-{}", name, std::process::id()))
    }

    /// Run a few decks on two workers, as the shared machine allows
    fn two_workers<T: Send>(work: impl FnOnce() -> T + Send) -> T {
        rayon::ThreadPoolBuilder::new().num_threads(2).build().unwrap().install(work)
    }

    #[test]
    fn tail_seeds_never_meet_the_reference_seeds() {
        let last = DEFAULT_CELLS.last().unwrap().0;
        let reference_top = seed(last, MAX_SAMPLES).unwrap();
        let first = tail_seed("dlxtn_1", 1).unwrap();
        println!("reference seeds end at {}, tail seeds start at {}", reference_top, first);
        assert!(first > reference_top);
        assert_eq!(first, 1_000_001);
        assert_eq!(tail_seed("sky130_fd_sc_hd__dlclkp_1", 7).unwrap(), 2_000_007);

        println!("the last deck of one cell stays under the next cell's first");
        assert!(tail_seed("dlxtn_1", MAX_DECKS).unwrap() < tail_seed("dlclkp_1", 1).unwrap());
        assert!(tail_seed("dlxtn_1", 0).is_err());
        assert!(tail_seed("dlxtn_1", MAX_DECKS + 1).is_err());
        assert!(tail_seed("nokit_cell", 1).is_err());
    }

    #[test]
    fn tail_deck_places_every_instance_under_its_seed() {
        let (_, latch) = kit_cell("dlxtn_1");
        let deck = tail_deck(&latch, SUPPLY, 3, 4).unwrap();
        println!("{}", deck);
        assert!(deck.starts_with("* taildelay tail draws\n"));
        assert!(deck.contains("\" tt_mm\n") && deck.contains(".options seed=1000003\n"));
        let placed: Vec<&str> = deck.lines().filter(|line| line.starts_with("xdut")).collect();
        assert_eq!(placed.len(), 4);
        for (index, line) in placed.iter().enumerate() {
            let instance = index + 1;
            assert!(line.starts_with(&format!("xdut{} ", instance)) && line.ends_with(" sky130_fd_sc_hd__dlxtn_1"), "{}", line);
            assert!(line.contains(&format!(" d_{} ", instance)) && line.contains(" vpwr "), "{}", line);
        }
        assert!(tail_deck(&latch, SUPPLY, 1, 0).is_err());
        assert!(tail_deck(&latch, SUPPLY, 0, 4).is_err());

        println!("the printout asks for every drawn parameter of every instance once");
        let single = queries(&latch).unwrap();
        let asked = instance_queries(&latch, 4).unwrap();
        assert_eq!(asked.len(), 4 * single.len());
        let batch = crate::testbench::draw::batch_deck(&deck, &asked).unwrap();
        let prints: Vec<&str> = batch.lines().filter(|line| line.starts_with("print ")).collect();
        assert_eq!(prints.len(), 4 * single.len());
        let distinct: BTreeSet<&str> = prints.iter().copied().collect();
        assert_eq!(distinct.len(), prints.len());
        for instance in 1..=4 {
            for query in &single {
                let vector = query.vector.replacen("xdut.", &format!("xdut{}.", instance), 1);
                assert!(distinct.contains(format!("print {}", vector).as_str()), "instance {} lacks {}", instance, vector);
            }
        }
        assert!(prints.iter().all(|line| !line.contains("xdut.")));
    }

    #[test]
    fn printout_splits_by_instance() {
        let mut printout = Printout::new();
        for tagged in ["1/X2", "2/X2", "2/X16"] {
            printout.insert(tagged.to_string(), BTreeMap::from([(Parameter::Delvto, 1e-3)]));
        }
        let split = split_printout(printout.clone(), 2).unwrap();
        assert_eq!(split[0].keys().collect::<Vec<_>>(), ["X2"]);
        assert_eq!(split[1].keys().collect::<Vec<_>>(), ["X16", "X2"]);
        for (what, tagged) in [("no instance", "X2"), ("instance 0", "0/X2"), ("instance past the deck", "3/X2"), ("garbled instance", "a/X2")] {
            let mut bad = printout.clone();
            bad.insert(tagged.to_string(), BTreeMap::new());
            let result = split_printout(bad, 2);
            println!("{}: {:#}", what, result.as_ref().err().unwrap());
            assert!(result.is_err());
        }
    }

    #[test]
    fn counts_and_decks() {
        println!("100 samples is the least, 0 samples or instances fail");
        assert_eq!(check_counts(100, 50).unwrap(), 2);
        assert!(check_counts(99, 50).is_err());
        assert!(check_counts(0, 50).is_err());
        assert!(check_counts(200, 0).is_err());
        println!("decks up to the seed range");
        assert_eq!(check_counts(MAX_DECKS, 1).unwrap(), MAX_DECKS);
        assert!(check_counts(MAX_DECKS + 1, 1).is_err());

        println!("the last deck holds what remains");
        let plan = deck_plan(230, 100).unwrap();
        assert_eq!(
            plan,
            [
                DeckPlan { deck: 1, first_sample: 1, instances: 100 },
                DeckPlan { deck: 2, first_sample: 101, instances: 100 },
                DeckPlan { deck: 3, first_sample: 201, instances: 30 }
            ]
        );
        assert_eq!(deck_plan(150, 500).unwrap(), [DeckPlan { deck: 1, first_sample: 1, instances: 150 }]);
    }

    #[test]
    fn garbled_arguments_fail() {
        assert_eq!("fall".parse::<Edge>().unwrap(), Edge::Fall);
        assert_eq!("slew".parse::<Quantity>().unwrap(), Quantity::Slew);
        for text in ["falling", "", "Rise"] {
            println!("edge {:?}: {:#}", text, text.parse::<Edge>().unwrap_err());
        }
        assert!(["falling", "", "Rise"].iter().all(|text| text.parse::<Edge>().is_err()));
        assert!(["delays", "", "hold"].iter().all(|text| text.parse::<Quantity>().is_err()));

        println!("shapes at the limits pass, just past them fail");
        let shape = parse_shapes("0.12, 2.5, 1.8").unwrap();
        assert_eq!((shape.mode, shape.late_shape, shape.early_shape), (0.12, 2.5, 1.8));
        assert!(!shape.late_at_limit && !shape.early_at_limit);
        let edges = parse_shapes("-0.1,0.5,10").unwrap();
        assert!(edges.late_at_limit && edges.early_at_limit);
        for text in ["0.1,0.49,2", "0.1,2,10.01", "0.1,2", "0.1,2,2,2", "a,2,2", "0.1,nan,2", "0.1,inf,2", ""] {
            let result = parse_shapes(text);
            println!("shapes {:?}: {:#}", text, result.as_ref().err().unwrap());
            assert!(result.is_err());
        }
    }

    /// A nominal result of dlxtn_1 D to Q rise alone, on two slews and three loads
    fn nominal_of(setup: &Setup) -> CellResult {
        let result = |row: usize, column: usize| {
            let delay = 100e-12 + 10e-12 * row as f64 + 1e-12 * column as f64;
            EdgeResult { delay, slew: delay / 2.0, drift: 0.0, drift_node: String::new(), steps: 0 }
        };
        let results = (0..2).map(|row| (0..3).map(|column| result(row, column)).collect()).collect();
        let tables = ArcTables {
            slews: vec![20e-12, 120e-12],
            loads: vec![1e-15, 3e-15, 9e-15],
            edges: vec![EdgeTable { when: None, rising: true, results }],
            worst_between: 0.0,
            worst_between_at: String::new(),
            runs: 6,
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

    #[test]
    fn points_outside_the_nominal_results_fail() {
        let fixture = fixture();
        let index = fixture.specs.iter().position(|spec| spec.name.ends_with("dlxtn_1")).unwrap();
        let setup = fixture.setup(index);
        let nominal = nominal_of(&setup);
        let good = PointRequest { table: "D-Q".to_string(), when: None, edge: Edge::Rise, row: 1, column: Some(2), quantity: Quantity::Slew };

        println!("the last row and column pass");
        let selected = select(&setup, &nominal, &good).unwrap();
        assert_eq!((selected.point.row, selected.point.column, selected.slot), (1, Some(2), 1));
        let stored = &nominal.arcs[0].tables.edges[0].results[1][2];
        assert_eq!(selected.point.nominal, [stored.delay, stored.slew]);
        assert!((stored.delay - 112e-12).abs() < 1e-18);
        assert_eq!(selected.point.axes, (120e-12, Some(9e-15)));
        let delay = select(&setup, &nominal, &PointRequest { quantity: Quantity::Delay, row: 0, column: Some(0), ..good.clone() }).unwrap();
        assert_eq!((delay.slot, delay.point.nominal[0]), (0, 100e-12));

        let cases = [
            ("row just past the table", PointRequest { row: 2, ..good.clone() }),
            ("column just past the table", PointRequest { column: Some(3), ..good.clone() }),
            ("no column on a two-axis table", PointRequest { column: None, ..good.clone() }),
            ("an edge not stored", PointRequest { edge: Edge::Fall, ..good.clone() }),
            ("a side state not stored", PointRequest { when: Some("GATE_N".to_string()), ..good.clone() }),
            ("a table not stored", PointRequest { table: "GATE_N-Q".to_string(), ..good.clone() }),
            ("a table not described", PointRequest { table: "D-QN".to_string(), ..good.clone() }),
            ("the kind's name for a table", PointRequest { table: "delay".to_string(), ..good.clone() }),
            ("a constraint quantity at a delay point", PointRequest { quantity: Quantity::Constraint, ..good.clone() }),
        ];
        for (what, request) in &cases {
            let result = select(&setup, &nominal, request);
            println!("{}: {:#}", what, result.as_ref().err().unwrap());
            assert!(result.is_err());
        }
    }

    /// The draws of one deck run, with the nominal printout subtracted
    fn deck_shifts(cell: &Cell, deck: usize, instances: usize, nominal: &Printout, folder: &Path) -> Vec<Shifts> {
        let text = tail_deck(cell, SUPPLY, deck, instances).unwrap();
        let printout = print_in_batch(&text, &instance_queries(cell, instances).unwrap(), folder).unwrap();
        let single = queries(cell).unwrap();
        split_printout(printout, instances).unwrap().iter().map(|printout| shifts(&single, printout, nominal).unwrap()).collect()
    }

    fn nominal_printout(spec: &CellSpec, cell: &Cell, folder: &Path) -> Printout {
        print_in_batch(&draw_deck(spec, cell, SUPPLY, None).unwrap(), &queries(cell).unwrap(), folder).unwrap()
    }

    #[test]
    fn three_instances_repeat_and_differ() {
        let (spec, latch) = kit_cell("dlxtn_1");
        let root = folder("three");
        let (nominal, (first, second)) = two_workers(|| {
            rayon::join(
                || {
                    println!("dlxtn_1 nominal deck");
                    nominal_printout(&spec, &latch, &root.join("nominal"))
                },
                || {
                    println!("dlxtn_1 deck 1 of 3 instances, twice");
                    let text = tail_deck(&latch, SUPPLY, 1, 3).unwrap();
                    let asked = instance_queries(&latch, 3).unwrap();
                    rayon::join(|| print_in_batch(&text, &asked, &root.join("first")).unwrap(), || print_in_batch(&text, &asked, &root.join("second")).unwrap())
                },
            )
        });
        std::fs::remove_dir_all(&root).ok();
        assert_eq!(first, second, "the same seed prints the same draws");

        // subtract the nominal values
        let single = queries(&latch).unwrap();
        let instances: Vec<Shifts> = split_printout(first, 3).unwrap().iter().map(|printout| shifts(&single, printout, &nominal).unwrap()).collect();
        for (index, shifts) in instances.iter().enumerate() {
            let x16 = shifts["X16"];
            println!("instance {}: X2 delvto {:.4} mV, X16 vth0 {:.4} mV voff {:.4} mV toxe {:.4} %", index + 1, shifts["X2"].delvto * 1e3, x16.delvto * 1e3, x16.voff * 1e3, x16.toxe * 1e2);
            assert_eq!(shifts.len(), latch.devices.len());
        }
        for device in &latch.devices {
            for parameter in drawn(&device.model).unwrap() {
                let values: Vec<f64> = instances.iter().map(|shifts| shifts[&device.name].get(parameter.response())).collect();
                assert!(values.iter().all(|value| value.is_finite() && *value != 0.0), "{} {}: {:?}", device.name, parameter.name(), values);
                for j in 0..3 {
                    for k in j + 1..3 {
                        assert_ne!(values[j], values[k], "instances {} and {} share {} of {}", j + 1, k + 1, parameter.name(), device.name);
                    }
                }
            }
        }
    }

    #[test]
    fn spread_within_decks_follows_the_kit_sigma() {
        const DECKS: usize = 3;
        const INSTANCES: usize = 20;
        let (spec, latch) = kit_cell("dlxtn_1");
        let root = folder("spread");
        println!("dlxtn_1: nominal deck and {} decks of {} instances on two workers", DECKS, INSTANCES);
        let (nominal, decks) = two_workers(|| {
            let nominal = nominal_printout(&spec, &latch, &root.join("nominal"));
            let decks: Vec<Vec<Shifts>> = (1..=DECKS).into_par_iter().map(|deck| deck_shifts(&latch, deck, INSTANCES, &nominal, &root.join(format!("deck{}", deck)))).collect();
            (nominal, decks)
        });
        std::fs::remove_dir_all(&root).ok();
        assert!(!nominal.is_empty());

        // Pool each device's deviations from its own deck mean, so a deck whose instances share one draw
        // shows no spread.
        let mut groups: BTreeMap<(DeviceKey, Parameter), (f64, usize)> = BTreeMap::new();
        for device in &latch.devices {
            for parameter in drawn(&device.model).unwrap() {
                let entry = groups.entry((DeviceKey::of(device), *parameter)).or_insert((0.0, 0));
                for deck in &decks {
                    let values: Vec<f64> = deck.iter().map(|shifts| shifts[&device.name].get(parameter.response())).collect();
                    let mean = values.iter().sum::<f64>() / values.len() as f64;
                    entry.0 += values.iter().map(|value| (value - mean).powi(2)).sum::<f64>();
                    entry.1 += values.len() - 1;
                }
            }
        }
        for ((key, parameter), (squares, freedom)) in &groups {
            let spread = (squares / *freedom as f64).sqrt();
            let kit = sigma(key, *parameter).unwrap();
            let (unit, scale) = parameter.unit();
            println!("{} {}: {} degrees of freedom, spread {:.3} {}, kit {:.3} {}, ratio {:.2}", key.label(), parameter.name(), freedom, spread * scale, unit, kit * scale, unit, spread / kit);
            assert!((0.5..=2.0).contains(&(spread / kit)), "{} {}", key.label(), parameter.name());
        }
    }
}
