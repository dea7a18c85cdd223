//! taildelay command

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};
use taildelay::arcs::run::Setup;
use taildelay::arcs::{default_cells, CellSpec};
use taildelay::characterise::{characterise_cell, characterise_cell_with, liberty_cell, load, store, CellResult};
use taildelay::liberty::header::ConstraintLookup;
use taildelay::variation::build;
use taildelay::variation::Tables;
use taildelay::liberty::header::{read_header, Header};
use taildelay::mismatch::draws::{cell_samples, read_draws, report as draw_report, run_draws, spreads, write_draws};
use taildelay::mismatch::tail::{check_counts, parse_shapes, run_tail, Edge, PointRequest, Quantity, TailRequest};
use taildelay::netlist::{read_library, unique_devices, Cell, DeviceKey};
use taildelay::pending::Pending;
use taildelay::samples::{characterise_samples, check_nominal, report, CellSamples, Kind, Points};
use taildelay::sigma::{read_sigma, SigmaRow, SigmaSet};

/// The release's per-point statistics, committed beside its library
const RELEASE_SIGMA: &str = "liberty/taildelay_tt_sigma.csv";

#[derive(Parser)]
#[command(name = "taildelay", about = "Mismatch characterisation of sky130 latches, clock gates and scan flops")]
struct Command {
    /// build folder
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    /// worker threads (default: all cores)
    #[arg(long, global = true)]
    jobs: Option<usize>,
    #[command(subcommand)]
    action: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Tabulate every device of the selected cells in ngspice
    Tables {
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
    },
    /// Nominal delay and slew tables and pin capacitances, then mismatch samples where asked for
    Characterise {
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// mismatch samples per table point, the first ones of the draws file
        #[arg(long)]
        samples: Option<usize>,
        /// table points the samples run at: all, or ci for the first, middle and last index of each axis
        #[arg(long, default_value = "all", requires = "samples")]
        points: Points,
        /// draws file (default: BUILD/mc/draws.csv)
        #[arg(long, requires = "samples")]
        draws: Option<PathBuf>,
        /// only these tables: delay for every delay arc, or a name such as D-Q or D/setup_rising/GATE_N
        #[arg(long, value_delimiter = ',', requires = "samples")]
        tables: Vec<String>,
    },
    /// Statistics of the raw samples: every figure per arc and point, and the per-point file that the sigma
    /// tables are written from
    Statistics {
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// samples every point must hold
        #[arg(long, default_value_t = 100)]
        samples: usize,
        /// raw samples files named CELL.csv, merged (default: BUILD/mc/samples/CELL.csv of each cell)
        #[arg(long, value_delimiter = ',')]
        files: Vec<PathBuf>,
        /// the release's per-point file: its arc shapes are kept, and the points computed here replace its own
        #[arg(long)]
        release: Option<PathBuf>,
        /// raw samples files of tail runs, whose points take early and late sigma from them where their release
        /// samples or another point of their sigma table depart from the arc's shape
        #[arg(long, value_delimiter = ',')]
        tails: Vec<PathBuf>,
    },
    /// Write the Liberty file from the stored results and the per-point sigma file
    Liberty {
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        #[arg(long, default_value = RELEASE_SIGMA)]
        sigma: PathBuf,
    },
    /// Tables, characterisation and Liberty for the default cells
    Run {
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// a committed release library: constraint points off the first, middle and last starting value of each
        /// axis are taken from it, except in the cells that --fresh names
        #[arg(long)]
        committed: Option<PathBuf>,
        /// cells characterised at every point even with --committed
        #[arg(long, value_delimiter = ',', requires = "committed")]
        fresh: Vec<String>,
        /// the per-point sigma file that the library's sigma tables are written from
        #[arg(long, default_value = RELEASE_SIGMA)]
        sigma: PathBuf,
        /// draw every cell, run this many samples at every point and write the sigma tables from them
        #[arg(long, conflicts_with = "committed")]
        samples: Option<usize>,
    },
    /// Refine the constraint grids from their starting grid with the solver's bisections; with --write, commit
    /// the grown axes to the cell descriptions under cells/
    Refine {
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// only these tables, each as pin/timing_type/related/edge (D/setup_rising/CLK/rise)
        #[arg(long, value_delimiter = ',')]
        tables: Vec<String>,
        #[arg(long)]
        write: bool,
    },
    /// Time the solver against ngspice on dlxtn_1 D to Q, output rising, at the middle of the grid
    Bench {
        #[arg(long, default_value_t = 5)]
        repeats: usize,
    },
    /// Mismatch shifts of every device, drawn by the kit's Monte Carlo in ngspice
    Draws {
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// samples per cell, 1 to 999
        #[arg(long)]
        samples: usize,
    },
    /// Samples of one table point drawn in many-instance decks: the empirical 0.135 % and 99.865 % points of
    /// all of them against the fits of the first 100
    Tail {
        /// one default cell, for example dlclkp_1
        #[arg(long)]
        cell: String,
        /// arc or constraint name, for example CLK-GCLK or GATE/setup_rising/CLK
        #[arg(long)]
        table: String,
        /// side state, where the table is stored in several
        #[arg(long)]
        when: Option<String>,
        /// rise or fall
        #[arg(long)]
        edge: Edge,
        /// row index from 0, as in the samples file
        #[arg(long)]
        row: usize,
        /// column index from 0; none for a pulse width
        #[arg(long)]
        column: Option<usize>,
        /// delay, slew or constraint
        #[arg(long)]
        quantity: Quantity,
        /// samples, 100 or more
        #[arg(long)]
        samples: usize,
        /// cell instances in each draw deck
        #[arg(long)]
        instances: usize,
        /// the arc's mode offset and late and early shapes from the release's per-point file, as
        /// MODE,LATE,EARLY (default: fitted on the first 100 samples of the point)
        #[arg(long)]
        shapes: Option<String>,
    },
    /// Tail samples at the points that the per-point file lists as waiting for tail samples of their own, on one
    /// set of draws in many-instance decks, into BUILD/mc/tail/CELL.csv for `statistics --tails`
    Tails {
        /// one default cell, for example sdfrtp_2
        #[arg(long)]
        cell: String,
        /// the per-point file whose waiting points are run
        #[arg(long)]
        sigma: PathBuf,
        /// samples, 1000 or more
        #[arg(long)]
        samples: usize,
        /// cell instances in each draw deck
        #[arg(long)]
        instances: usize,
    },
    /// The project's own comparisons against ngspice
    Verify {
        #[command(subcommand)]
        what: Verify,
    },
}

#[derive(Subcommand)]
enum Verify {
    /// Device tables, junctions and threshold shift against ngspice operating points
    Tables {
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
    },
    /// Setup, hold and pulse width against ngspice bisection at slews the tables never saw
    Constraints {
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// both midpoints of every interval of each axis, not CI's one point a table
        #[arg(long)]
        all: bool,
        /// only the tables named PIN/TIMING_TYPE/RELATED/EDGE, for example GATE/setup_rising/CLK/rise
        #[arg(long, value_delimiter = ',')]
        tables: Vec<String>,
        /// these points of each named table in place of its own, each RELATED:CONSTRAINED in ps (1150.9:11.7)
        #[arg(long, value_delimiter = ',', requires = "tables", conflicts_with = "all")]
        at: Vec<String>,
    },
    /// The solver against the kit's own Monte Carlo, sample by sample on the same draws, at the reference
    /// points of dlxtn_1 and dlclkp_1
    Sigma {
        /// reference cells (default: both)
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// samples, the first ones of the draws file; with 0, every named cell is read back against the
        /// committed reference only
        #[arg(long)]
        samples: usize,
        /// draws file that the decks' printed draws must match (default: BUILD/mc/draws.csv)
        #[arg(long)]
        draws: Option<PathBuf>,
        /// the written Liberty whose sigma tables are read back
        #[arg(long, default_value = "build/lib/tt/taildelay_tt.lib")]
        liberty: PathBuf,
        /// the per-point file that the Liberty was written from
        #[arg(long, default_value = "build/mc/sigma_tt.csv")]
        sigma: PathBuf,
        /// committed ngspice samples of a 100-sample run, for a run of fewer samples; the fresh samples must
        /// reproduce its values of the same draws
        #[arg(long, value_delimiter = ',')]
        reference: Vec<PathBuf>,
        /// reference cells read back against the committed reference alone, with no fresh run of their own
        #[arg(long, value_delimiter = ',')]
        read_back: Vec<String>,
    },
    /// Early and late sigma of the written Liberty against the kit's Monte Carlo at named delay and slew points,
    /// whose 0.135 % points come from the samples themselves
    MonteCarlo {
        /// one default cell, for example sdfrtp_2 (default: the cell of the committed file)
        #[arg(long)]
        cell: Option<String>,
        /// points as TABLE,WHEN,EDGE,ROW,COLUMN,QUANTITY, for example 'RESET_B-Q,CLK,fall,8,1,slew' (default: every
        /// point of the committed file)
        #[arg(long = "point")]
        points: Vec<String>,
        /// samples to run, 1 to N; with a committed file they must reproduce its values, and with 0 the file is
        /// only read back
        #[arg(long)]
        samples: usize,
        /// committed samples of an earlier run
        #[arg(long)]
        reference: Option<PathBuf>,
        /// write this run's samples here
        #[arg(long)]
        write: Option<PathBuf>,
        /// the written Liberty whose sigma tables are read back
        #[arg(long, default_value = "build/lib/tt/taildelay_tt.lib")]
        liberty: PathBuf,
    },
}

/// Tail samples of a point that waits for its own tail in a release run, and the instances of a draw deck
const TAIL_SAMPLES: usize = 1000;
const TAIL_INSTANCES: usize = 50;

struct Context_ {
    specs: Vec<CellSpec>,
    cells: Vec<Cell>,
    header: Header,
    /// every device of every default cell, so that a subset of cells shares the table cache
    devices: Vec<DeviceKey>,
}

fn prepare(names: &[String]) -> Result<Context_> {
    let specs = default_cells(&[])?;
    let library = read_library(&taildelay::kit::cell_spice()?)?;
    let cells = specs.iter().map(|spec| library.cell(&spec.name)).collect::<Result<Vec<_>>>()?;
    let devices = unique_devices(&cells);
    let wanted: Vec<String> = default_cells(names)?.into_iter().map(|spec| spec.name).collect();
    let (specs, cells): (Vec<CellSpec>, Vec<Cell>) = specs.into_iter().zip(cells).filter(|(spec, _)| wanted.contains(&spec.name)).unzip();
    let header = read_header(&taildelay::kit::typical_liberty()?)?;
    Ok(Context_ { specs, cells, header, devices })
}

fn tables(build_folder: &Path, context: &Context_) -> Result<Tables> {
    build(&context.devices, &build_folder.join("runs"), true)
}

fn characterise(build_folder: &Path, context: &Context_, tables: &Tables) -> Result<Vec<CellResult>> {
    characterise_with(build_folder, context, tables, None)
}

/// Characterise the selected cells, with constraint points taken from a committed library where one is given
/// (its tables, the cells bisected at every point all the same, and its path)
fn characterise_with(build_folder: &Path, context: &Context_, tables: &Tables, committed: Option<&(Vec<ConstraintLookup>, Vec<String>, PathBuf)>) -> Result<Vec<CellResult>> {
    let results_folder = build_folder.join("results/tt");
    let mut results = Vec::new();
    for (spec, cell) in context.specs.iter().zip(&context.cells) {
        eprintln!("characterise: {} ({} devices)", spec.name, cell.devices.len());
        let setup = Setup::new(spec, cell, tables, &context.header);
        let kept = committed.filter(|(_, fresh, _)| !fresh.iter().any(|name| spec.name.ends_with(&format!("__{}", name))));
        if let Some((_, _, path)) = kept {
            eprintln!("characterise: {} constraint points off the first, middle and last starting slews from {}", spec.name, path.display());
        }
        let result = characterise_cell_with(&setup, kept.map(|(tables, _, _)| tables.as_slice()), true)?;
        eprintln!("characterise: {} done in {:.1} s", spec.name, result.seconds);
        store(&result, &results_folder)?;
        results.push(result);
    }
    write_report(build_folder, &results)?;
    Ok(results)
}

fn write_report(build_folder: &Path, results: &[CellResult]) -> Result<()> {
    let mut text = String::from("# Characterisation, tt\n\n| cell | arc | grid | runs | worst between-point error (share of bound) | where | largest drift (mV) | seconds |\n|---|---|---|---|---|---|---|---|\n");
    for result in results {
        for arc in &result.arcs {
            let t = &arc.tables;
            let drift = t.edges.iter().flat_map(|edge| edge.results.iter().flatten()).map(|r| r.drift).fold(0.0, f64::max);
            text += &format!(
                "| {} | {}-{} | {}x{} | {} | {:.3} | {} | {:.3} | {:.1} |\n",
                result.name,
                arc.related,
                arc.pin,
                t.slews.len(),
                t.loads.len(),
                t.runs,
                t.worst_between,
                t.worst_between_at,
                drift * 1e3,
                result.seconds
            );
        }
    }
    text += "\n| cell | pin | rise capacitance (fF) | fall capacitance (fF) |\n|---|---|---|---|\n";
    for result in results {
        for (pin, (rise, fall)) in &result.capacitance {
            text += &format!("| {} | {} | {:.4} | {:.4} |\n", result.name, pin, rise * 1e15, fall * 1e15);
        }
    }
    text += "\n| cell | constraint | edge | related slews (ps) | constrained slews (ps) | values (ps) | trials per point | seconds |\n|---|---|---|---|---|---|---|---|\n";
    for result in results {
        for constraint in &result.constraints {
            for table in &constraint.tables {
                let points: Vec<_> = table.points.iter().flatten().collect();
                let values: Vec<String> = table
                    .points
                    .iter()
                    .map(|row| row.iter().map(|point| format!("{:.1}", point.value * 1e12)).collect::<Vec<_>>().join(" "))
                    .collect();
                let trials = points.iter().map(|point| point.bisection.trials).sum::<usize>() as f64 / points.len().max(1) as f64;
                let list = |slews: &[f64]| slews.iter().map(|slew| format!("{:.1}", slew * 1e12)).collect::<Vec<_>>().join(" ");
                text += &format!(
                    "| {} | {} {} {} | {} | {} | {} | {} | {:.1} | {:.1} |\n",
                    result.name,
                    constraint.pin,
                    constraint.timing_type,
                    constraint.related,
                    if table.rising { "rise" } else { "fall" },
                    list(&table.related_slews),
                    list(&table.constrained_slews),
                    values.join(" / "),
                    trials,
                    table.seconds
                );
            }
        }
    }
    let folder = build_folder.join("reports");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join("characterise_tt.md"), text)?;
    Ok(())
}

/// Mismatch samples of the selected cells about their nominal results, stored or run first
fn sample(build_folder: &Path, context: &Context_, count: usize, points: Points, only: &[String], draws_path: &Path, jobs: Option<usize>) -> Result<()> {
    // read every cell's samples before any run
    let draws = read_draws(draws_path)?;
    let samples = context.cells.iter().map(|cell| cell_samples(&draws, cell, count)).collect::<Result<Vec<_>>>()?;
    eprintln!("samples: {} samples of {} cells from {}", count, context.cells.len(), draws_path.display());

    let set = tables(build_folder, context)?;
    let results_folder = build_folder.join("results/tt");
    let samples_folder = build_folder.join("mc/samples");
    let mut done: Vec<CellSamples> = Vec::new();
    for ((spec, cell), cell_samples) in context.specs.iter().zip(&context.cells).zip(&samples) {
        let setup = Setup::new(spec, cell, &set, &context.header);

        // take the stored nominal results where they match, else run them first
        let stored = load(&results_folder, &spec.name).and_then(|stored| check_nominal(&setup, &stored).map(|_| stored));
        let nominal = match stored {
            Ok(stored) => {
                eprintln!("samples: {} nominal from {}", spec.name, results_folder.display());
                stored
            }
            Err(reason) => {
                eprintln!("samples: {} nominal runs first ({:#})", spec.name, reason);
                let result = characterise_cell(&setup, true)?;
                store(&result, &results_folder)?;
                result
            }
        };

        eprintln!("samples: {} {} samples at {} points", spec.name, cell_samples.len(), points.name());
        let result = characterise_samples(&setup, &nominal, cell_samples, points, only, &build_folder.join("runs"), true)?;
        let path = report::write_csv(&result, &samples_folder)?;
        eprintln!("samples: {} raw samples in {}", spec.name, path.display());
        done.push(result);
    }

    // report the counts and the time per sample of a point
    let cells: Vec<&CellSamples> = done.iter().collect();
    let folder = build_folder.join("reports");
    std::fs::create_dir_all(&folder)?;
    let path = folder.join("samples_tt.md");
    std::fs::write(&path, report::markdown(&cells, jobs))?;
    for kind in [Kind::Delay, Kind::Constraint] {
        match report::run_times(&cells, kind) {
            Some(times) => eprintln!(
                "samples: {} point, per sample: wall {:.2} ms mean, {:.2} ms median; CPU {:.2} ms mean, {:.2} ms median ({} runs)",
                kind.name(),
                times.wall_mean * 1e3,
                times.wall_median * 1e3,
                times.cpu_mean * 1e3,
                times.cpu_median * 1e3,
                times.runs - times.failed
            ),
            None => eprintln!("samples: {} point: no run finished", kind.name()),
        }
    }
    eprintln!("samples: report in {}", path.display());
    let failed: usize = done.iter().map(CellSamples::failed_runs).sum();
    if failed > 0 {
        let points: usize = done.iter().map(CellSamples::failed_points).sum();
        bail!("{} sample runs failed, failing {} points; see {}", failed, points, path.display());
    }
    Ok(())
}

fn liberty(build_folder: &Path, context: &Context_, sigma_path: &Path) -> Result<PathBuf> {
    // every table left out of the library must stand in the list of open items
    let pending = Pending::read(Path::new("signoff/pending"))?;
    for spec in &context.specs {
        for constraint in &spec.constraints {
            for rising in [true, false] {
                if let Some(reason) = constraint.left_out(rising) {
                    let key = constraint.table_key(&spec.name, rising);
                    if pending.listed("liberty", &key).is_none() {
                        bail!("{} is left out of the library ({}), but signoff/pending has no row own:liberty:{}", key, reason, key);
                    }
                    eprintln!("liberty: {} left out, listed: {}", key, reason);
                }
            }
        }
    }
    let sigma = SigmaSet::new(read_sigma(sigma_path)?);
    let results_folder = build_folder.join("results/tt");
    let mut cells = Vec::new();
    let mut unlisted = Vec::new();
    for spec in &context.specs {
        let result = load(&results_folder, &spec.name)?;
        let (cell, left_out) = liberty_cell(spec, &result, &sigma)?;
        for arc in left_out {
            match pending.listed("liberty", &arc.key) {
                Some(_) => eprintln!("liberty: {} left out without sigma, listed: {}", arc.key, arc.reason),
                None => unlisted.push(format!("{} ({})", arc.key, arc.reason)),
            }
        }
        cells.push(cell);
    }
    if !unlisted.is_empty() {
        bail!("{} arcs have no sigma tables and no row own:liberty:CELL/ARC in signoff/pending:\n  {}", unlisted.len(), unlisted.join("\n  "));
    }
    let text = taildelay::liberty::writer::write_library(&context.header, "taildelay_tt", &cells)?;
    let path = build_folder.join("lib/tt/taildelay_tt.lib");
    taildelay::spice::cache::write_atomic(&path, text.as_bytes())?;
    eprintln!("liberty: {} cells written to {} with the sigma of {}", cells.len(), path.display(), sigma_path.display());
    Ok(path)
}

/// Statistics of the raw samples, and the per-point file; with a release file its shapes are kept and the
/// points computed here replace its own
fn statistics(build_folder: &Path, context: &Context_, set: &Tables, samples: usize, files: &[PathBuf], release: Option<&Path>, tails: &[PathBuf]) -> Result<PathBuf> {
    let files: Vec<PathBuf> = if files.is_empty() { context.specs.iter().map(|spec| build_folder.join("mc/samples").join(format!("{}.csv", spec.name))).collect() } else { files.to_vec() };
    let points = taildelay::sigma::read_samples(&files)?;
    let setups: Vec<Setup> = context.specs.iter().zip(&context.cells).map(|(spec, cell)| Setup::new(spec, cell, set, &context.header)).collect();

    // the driver waveform's shortest pulse at each pulse-width point
    let floor = |point: &taildelay::sigma::RawPoint| -> Result<Option<f64>> {
        if point.key.arc.kind != "constraint" || point.key.column.is_some() {
            return Ok(None);
        }
        let setup = setups.iter().find(|setup| setup.spec.name == point.key.arc.cell).with_context(|| format!("{} is not among the selected cells", point.key.arc.cell))?;
        let spec = setup.spec.constraints.iter().find(|spec| spec.name() == point.key.arc.table).with_context(|| format!("{} has no constraint {}", point.key.arc.cell, point.key.arc.table))?;
        let events = spec.events(point.key.arc.rising)?;
        Ok(Some(setup.shortest_pulse(&events, setup.event_slews(spec, &events, point.axes.0, point.axes.0))))
    };
    let release_rows = release.map(read_sigma).transpose()?;
    let shapes = release_rows.as_ref().map(|rows| taildelay::sigma::shapes_of(rows)).transpose()?;
    let departed = release_rows.as_deref().map(taildelay::sigma::departed_of).unwrap_or_default();
    let tail_samples = taildelay::sigma::tail_samples(&taildelay::sigma::read_samples(tails)?)?;
    let found = taildelay::sigma::statistics(&points, samples, floor, shapes.as_ref(), &departed, &tail_samples)?;
    let source = if release.is_some() { "recomputed" } else { "release" };
    let fresh: Vec<SigmaRow> = found.iter().map(|point| SigmaRow::of(point, source)).collect();
    let names = files.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(", ");
    let (rows, provenance) = match (release_rows, release) {
        (Some(rows), Some(path)) => {
            let count = fresh.len();
            let merged = taildelay::sigma::merge(rows, fresh)?;
            let text = format!(
                "This run recomputed {} of the {} points of the per-point file from {}, with the arc shapes of the release's file {}. Every other point is the release run's, named in the release note under doc/. Recomputed rows carry the source `recomputed` in `build/mc/sigma_tt.csv`.",
                count,
                merged.len(),
                names,
                path.display()
            );
            (merged, text)
        }
        _ => (fresh, format!("Every point was computed in this run from {}, with shapes pooled over each arc's points.", names)),
    };

    // reports and the per-point file
    let reports = build_folder.join("reports");
    taildelay::spice::cache::write_atomic(&reports.join("statistics_tt.csv"), taildelay::sigma::report::statistics_csv(&found).as_bytes())?;
    taildelay::spice::cache::write_atomic(&reports.join("statistics_tt.md"), taildelay::sigma::report::markdown(&found, &rows, samples, &provenance).as_bytes())?;
    let path = build_folder.join("mc/sigma_tt.csv");
    taildelay::spice::cache::write_atomic(&path, taildelay::sigma::sigma_csv(&rows).as_bytes())?;
    let failed = rows.iter().filter(|row| row.status == taildelay::sigma::Status::Failed).count();
    let floors = rows.iter().filter(|row| row.status == taildelay::sigma::Status::Floor).count();
    eprintln!("statistics: {} points from {} files, {} at the floor, {} failed; per-point file {}, reports in {}", found.len(), files.len(), floors, failed, path.display(), reports.display());
    if let Some(top) = taildelay::sigma::report::most_skewed(&found) {
        let m = top.moments.as_ref().unwrap();
        eprintln!(
            "statistics: most skewed {} row {} column {:?}: skew {:.3}, kurtosis {:.3}, Jarque-Bera {:.2}, early {:.3} ps, late {:.3} ps",
            top.key.arc.label(),
            top.key.row,
            top.key.column,
            m.skew,
            m.kurtosis,
            m.jarque_bera,
            top.early_sigma.unwrap_or(f64::NAN) * 1e12,
            top.late_sigma.unwrap_or(f64::NAN) * 1e12
        );
    }
    Ok(path)
}

fn draws(build_folder: &Path, context: &Context_, samples: usize) -> Result<()> {
    let selected: Vec<(&CellSpec, &Cell)> = context.specs.iter().zip(&context.cells).collect();
    let run = run_draws(&selected, context.header.nom_voltage, samples, &build_folder.join("runs/draws"), true)?;

    // write the shifts and the report
    let path = build_folder.join("mc/draws.csv");
    write_draws(&path, &run.draws, &context.cells)?;
    let report_path = build_folder.join("reports/draws_tt.md");
    taildelay::spice::cache::write_atomic(&report_path, draw_report(&run.draws, &context.cells, &run.times)?.as_bytes())?;

    let seconds: Vec<f64> = run.times.iter().map(|time| time.seconds).collect();
    let least = seconds.iter().copied().fold(f64::INFINITY, f64::min);
    let most = seconds.iter().copied().fold(0.0, f64::max);
    let mean = seconds.iter().sum::<f64>() / seconds.len().max(1) as f64;
    eprintln!("draws: {} decks, {:.1} to {:.1} s a deck, {:.1} s on average", seconds.len(), least, most, mean);
    eprintln!("draws: {} samples written to {}, report in {}", run.draws.len(), path.display(), report_path.display());

    // hold every size's sigma to the spread of its draws
    let missed: Vec<String> = spreads(&run.draws, &context.cells)?
        .iter()
        .filter(|spread| !spread.held())
        .map(|spread| format!("{} {}: {} draws spread {:.3} of the sigma, range {:.3} to {:.3}", spread.key.label(), spread.parameter.name(), spread.count, spread.ratio(), spread.bounds.0, spread.bounds.1))
        .collect();
    if !missed.is_empty() {
        bail!("draws: {} sizes spread outside the range of their sigma:\n  {}", missed.len(), missed.join("\n  "));
    }
    eprintln!("draws: every size's spread within the range of its sigma");
    Ok(())
}

/// Samples of one point in many-instance decks, their raw file and the tail report
/// Tail samples of every point of one cell that the per-point rows list as waiting for them, into
/// BUILD/mc/tail/CELL.csv, or none where no point waits
fn departing_tails(build_folder: &Path, setup: &Setup, rows: &[SigmaRow], samples: usize, instances: usize) -> Result<Option<PathBuf>> {
    let name = &setup.spec.name;
    let requests = taildelay::sigma::departing(rows, name)?;
    if requests.is_empty() {
        return Ok(None);
    }
    let results_folder = build_folder.join("results/tt");
    let nominal = load(&results_folder, name)?;
    check_nominal(setup, &nominal).with_context(|| format!("the nominal results of {} in {} do not match; run characterise first", name, results_folder.display()))?;
    eprintln!("tails: {} points of {} wait for tail samples of their own, {} samples", requests.len(), name, samples);
    let short = name.trim_start_matches("sky130_fd_sc_hd__");
    let run = taildelay::mismatch::tail::run_tails(setup, &nominal, &requests, samples, instances, &build_folder.join("runs/tail").join(short), true)?;
    let path = report::write_csv(&run, &build_folder.join("mc/tail"))?;
    let failed = run.failed_runs();
    if failed > 0 {
        bail!("{} tail runs of {} failed and the run stopped; raw samples in {}", failed, name, path.display());
    }
    eprintln!("tails: {} samples at {} points in {}", run.samples.len(), run.table_points.len(), path.display());
    Ok(Some(path))
}

fn verify_monte_carlo(build_folder: &Path, cell: Option<&str>, points: &[String], samples: usize, reference: Option<&Path>, write: Option<&Path>, liberty: &Path) -> Result<()> {
    use taildelay::verify::monte_carlo::{check, compare, markdown, parse_point, run, MonteCarlo};
    let committed = match reference {
        Some(path) => Some(MonteCarlo::parse(&std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?).with_context(|| format!("in {}", path.display()))?),
        None => None,
    };
    let cells: std::collections::BTreeSet<String> = committed.iter().flat_map(|file| file.series.iter().map(|series| series.cell.clone())).collect();
    let cell = match (cell, cells.len()) {
        (Some(cell), _) => cell.to_string(),
        (None, 1) => cells.first().cloned().unwrap_or_default().trim_start_matches("sky130_fd_sc_hd__").to_string(),
        (None, _) => bail!("give --cell, or a committed file of one cell"),
    };
    let context = prepare(&[cell])?;
    let (Some(spec), Some(netlist), 1) = (context.specs.first(), context.cells.first(), context.specs.len()) else {
        bail!("verify monte-carlo takes one cell");
    };
    let mut requests = points.iter().map(|text| parse_point(text)).collect::<Result<Vec<_>>>()?;
    if requests.is_empty() {
        let committed = committed.as_ref().context("give --point or a committed --reference")?;
        requests = committed.series.iter().filter(|series| series.cell == spec.name).map(|series| series.point.clone()).collect();
    }

    // run, and hold the run to the committed samples
    let (used, source) = if samples > 0 {
        let set = tables(build_folder, &context)?;
        let setup = Setup::new(spec, netlist, &set, &context.header);
        let results_folder = build_folder.join("results/tt");
        let nominal = load(&results_folder, &spec.name)?;
        check_nominal(&setup, &nominal).with_context(|| format!("the nominal results of {} in {} do not match; run characterise first", spec.name, results_folder.display()))?;
        let short = spec.name.trim_start_matches("sky130_fd_sc_hd__");
        let fresh = run(&setup, &nominal, &requests, 1, samples, &build_folder.join("runs/monte-carlo").join(short), true)?;
        if let Some(path) = write {
            taildelay::spice::cache::write_atomic(path, fresh.csv()?.as_bytes())?;
            eprintln!("verify monte-carlo: samples written to {}", path.display());
        }
        match (&committed, reference) {
            (Some(committed), Some(path)) => {
                let misses = compare(&fresh, committed);
                if !misses.is_empty() {
                    bail!("{} values of the first {} samples differ from {}:\n  {}", misses.len(), samples, path.display(), misses.join("\n  "));
                }
                eprintln!("verify monte-carlo: nominal and samples 1 to {} of every point reproduce {}", samples, path.display());
                (committed.clone(), format!("committed samples {}, whose nominal runs and first {} samples this run reproduced", path.display(), samples))
            }
            _ => (fresh, "this run".to_string()),
        }
    } else {
        let path = reference.context("a read-back with no samples needs --reference")?;
        (committed.clone().context("no committed samples")?, format!("committed samples {}, not run again here", path.display()))
    };

    // read back the written sigma
    let set = tables(build_folder, &context)?;
    let setup = Setup::new(spec, netlist, &set, &context.header);
    let lookups = taildelay::liberty::header::read_timing_tables(liberty)?;
    let pending = Pending::read(Path::new("signoff/pending"))?;
    let checks = check(&setup, &lookups, &used, |key| pending.listed("liberty", key).map(|row| row.reason.clone()));
    let text = markdown(&checks, &source);
    println!("{}", text);
    let folder = build_folder.join("reports");
    std::fs::create_dir_all(&folder)?;
    let stem = reference.or(write).and_then(|path| path.file_stem()).map(|stem| stem.to_string_lossy().to_string()).unwrap_or_else(|| spec.name.trim_start_matches("sky130_fd_sc_hd__").to_string());
    let report = folder.join(format!("verify_monte_carlo_{}.md", stem));
    std::fs::write(&report, &text)?;
    let problems: Vec<String> = checks.iter().flat_map(|check| check.problems()).collect();
    if !problems.is_empty() {
        bail!("verify monte-carlo failed; see {}:\n  {}", report.display(), problems.join("\n  "));
    }
    eprintln!("verify monte-carlo: {} points of {}, every written early and late sigma within 20 % or 1 ps of the Monte Carlo", checks.len(), spec.name);
    Ok(())
}

fn tail(build_folder: &Path, context: &Context_, request: &TailRequest, jobs: Option<usize>) -> Result<()> {
    let (Some(spec), Some(cell), 1) = (context.specs.first(), context.cells.first(), context.specs.len()) else {
        bail!("tail takes one cell");
    };
    let set = tables(build_folder, context)?;
    let setup = Setup::new(spec, cell, &set, &context.header);

    // the stored nominal results, which the point must be in
    let results_folder = build_folder.join("results/tt");
    let nominal = load(&results_folder, &spec.name)?;
    check_nominal(&setup, &nominal).with_context(|| format!("the nominal results of {} in {} do not match; run characterise first", spec.name, results_folder.display()))?;
    eprintln!("tail: {} {}, nominal from {}", spec.name, request.point.label(), results_folder.display());

    let short = spec.name.trim_start_matches("sky130_fd_sc_hd__");
    let run = run_tail(&setup, &nominal, request, &build_folder.join("runs/tail").join(short), true)?;
    let path = report::write_csv(&run.samples, &build_folder.join("mc/tail"))?;
    eprintln!("tail: raw samples in {}", path.display());
    let failed = run.samples.failed_runs();
    if failed > 0 {
        let reason = run.samples.table_points.iter().flat_map(|point| &point.runs).find_map(|run| run.values.as_ref().err()).cloned().unwrap_or_default();
        bail!("{} of {} samples run failed, and the run stopped; the first: {}", failed, run.samples.samples.len(), reason);
    }

    // compare the tail points and write the report
    let figures = taildelay::mismatch::tail::report::figures(&run, request.shapes.as_ref())?;
    let text = taildelay::mismatch::tail::report::markdown(&run, &figures, jobs)?;
    let report_path = build_folder.join("reports/tail_tt.md");
    taildelay::spice::cache::write_atomic(&report_path, text.as_bytes())?;
    for row in figures.rows() {
        eprintln!(
            "tail: {}: {:.3} ps ({:+.3} ps, ratio {:.3}) and {:.3} ps ({:+.3} ps, ratio {:.3})",
            row.name,
            row.points.early * 1e12,
            row.distances.early * 1e12,
            row.ratios.early,
            row.points.late * 1e12,
            row.distances.late * 1e12,
            row.ratios.late
        );
    }
    let decks = run.deck_seconds.len();
    let deck_mean = run.deck_seconds.iter().sum::<f64>() / decks as f64;
    eprintln!(
        "tail: {} decks of {} instances, {:.1} s a deck on average; draws {:.1} s, joint sweeps {:.1} s, solver {:.1} s; wall {:.1} s, CPU {:.1} s own and {:.1} s ngspice",
        decks,
        run.instances,
        deck_mean,
        run.draw_seconds,
        run.joint_seconds,
        run.solver_seconds,
        run.wall,
        run.cpu_own,
        run.cpu_ngspice
    );
    eprintln!("tail: report in {}", report_path.display());
    Ok(())
}

fn verify_tables(build_folder: &Path, set: &Tables) -> Result<()> {
    let report = taildelay::verify::tables::verify_tables(set, &build_folder.join("runs"), true)?;
    let folder = build_folder.join("reports");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join("verify_tables.md"), report.markdown())?;
    let pending = Pending::read(Path::new("signoff/pending"))?;
    let judged = report.judge(&pending);
    eprintln!("verify tables: {} comparisons, report in {}", report.rows.len(), folder.join("verify_tables.md").display());
    for note in judged? {
        eprintln!("verify tables: {}", note);
    }
    eprintln!("verify tables: every comparison within its bound or listed");
    Ok(())
}

fn main() -> Result<()> {
    let command = Command::parse();
    if let Some(jobs) = command.jobs {
        rayon::ThreadPoolBuilder::new().num_threads(jobs).build_global().context("setting the worker count")?;
    }
    let started = std::time::Instant::now();
    match &command.action {
        Action::Tables { cells } => {
            let context = prepare(cells)?;
            let set = tables(&command.build, &context)?;
            eprintln!("tables: {} devices, key {}", set.tables.len(), set.key);
        }
        Action::Characterise { cells, samples: None, .. } => {
            let context = prepare(cells)?;
            let set = tables(&command.build, &context)?;
            characterise(&command.build, &context, &set)?;
        }
        Action::Characterise { cells, samples: Some(count), points, draws, tables } => {
            let context = prepare(cells)?;
            let draws = draws.clone().unwrap_or_else(|| command.build.join("mc/draws.csv"));
            sample(&command.build, &context, *count, *points, tables, &draws, command.jobs)?;
        }
        Action::Statistics { cells, samples, files, release, tails } => {
            let context = prepare(cells)?;
            let set = tables(&command.build, &context)?;
            statistics(&command.build, &context, &set, *samples, files, release.as_deref(), tails)?;
        }
        Action::Liberty { cells, sigma } => {
            let context = prepare(cells)?;
            liberty(&command.build, &context, sigma)?;
        }
        Action::Run { cells, committed, fresh, sigma, samples } => {
            let context = prepare(cells)?;
            let set = tables(&command.build, &context)?;
            let kept = match committed {
                Some(path) => Some((taildelay::liberty::header::read_constraint_tables(path)?, fresh.clone(), path.clone())),
                None => None,
            };
            characterise_with(&command.build, &context, &set, kept.as_ref())?;
            match samples {
                Some(count) => {
                    draws(&command.build, &context, *count)?;
                    sample(&command.build, &context, *count, Points::All, &[], &command.build.join("mc/draws.csv"), command.jobs)?;
                    let mut path = statistics(&command.build, &context, &set, *count, &[], None, &[])?;

                    // tail samples of every waiting point, then the statistics again
                    let rows = read_sigma(&path)?;
                    let mut tails = Vec::new();
                    for (spec, netlist) in context.specs.iter().zip(&context.cells) {
                        let setup = Setup::new(spec, netlist, &set, &context.header);
                        tails.extend(departing_tails(&command.build, &setup, &rows, TAIL_SAMPLES, TAIL_INSTANCES)?);
                    }
                    if !tails.is_empty() {
                        path = statistics(&command.build, &context, &set, *count, &[], None, &tails)?;
                    }
                    liberty(&command.build, &context, &path)?;
                }
                None => {
                    liberty(&command.build, &context, sigma)?;
                }
            }
        }
        Action::Bench { repeats } => {
            let context = prepare(&[])?;
            let set = tables(&command.build, &context)?;
            let (spec, cell) = context
                .specs
                .iter()
                .zip(&context.cells)
                .find(|(spec, _)| spec.name == "sky130_fd_sc_hd__dlxtn_1")
                .context("the benchmark cell is not among the default cells")?;
            let setup = Setup::new(spec, cell, &set, &context.header);
            let arc = spec.arcs.iter().find(|arc| arc.related == "D").context("dlxtn_1 has no D to Q arc")?;
            let (slew, load) = taildelay::bench::middle_point(spec);
            let report = taildelay::bench::benchmark(&setup, arc, true, slew, load, &command.build.join("runs"), *repeats)?;
            println!("{}", report.markdown());
        }
        Action::Refine { cells, tables: only, write } => {
            let context = prepare(cells)?;
            let set = tables(&command.build, &context)?;
            let mut text = String::from("# Constraint grid refinement\n\nEach table starts from five transitions on each axis, geometric from 10 ps to 1.5 ns. It first gains a value wherever its side states' own tables cross, or the rule that binds its largest state changes, and the kink there would miss by more than 0.4 of the 5 % or 2 ps bound, at most two in each starting interval of each axis. It then gains the geometric midpoint of an interval wherever its bilinear value a quarter or three quarters of the way through the interval, on a log scale, misses the solver's own bisection by more than 0.4 of the bound: two values in each starting interval of each axis, and two more while every split there has at least halved the miss of the cell that it split. A table still missing the bound at that cap is marked with its cause, and is left out of the written library.\n\n| cell | table | edge | related (ps) | constrained (ps) | placed at crossings or rule changes (ps) | worst between points / bound | at (ps) | bisections | time (s) |\n|---|---|---|---|---|---|---|---|---|---|\n");
            let mut missing = Vec::new();
            for (spec, cell) in context.specs.iter().zip(&context.cells) {
                let setup = Setup::new(spec, cell, &set, &context.header);
                let refined = taildelay::characterise::refine_cell(&setup, only, true)?;
                if refined.is_empty() {
                    continue;
                }
                let ps = |axis: &[f64]| axis.iter().map(|value| format!("{:.1}", value * 1e12)).collect::<Vec<_>>().join(", ");
                let placed = |values: &[(usize, f64, taildelay::arcs::grid::Placed)]| {
                    if values.is_empty() {
                        return "-".to_string();
                    }
                    values
                        .iter()
                        .map(|(axis, value, kind)| {
                            format!(
                                "{} {:.1} ({})",
                                if *axis == 0 { "related" } else { "constrained" },
                                value * 1e12,
                                if *kind == taildelay::arcs::grid::Placed::Crossing { "crossing" } else { "rule change" }
                            )
                        })
                        .collect::<Vec<_>>()
                        .join("; ")
                };
                for table in &refined {
                    text += &format!(
                        "| {} | {} | {} | {} | {} | {} | {:.2}{} | {:.1}, {:.1} | {} | {:.1} |\n",
                        spec.name.trim_start_matches("sky130_fd_sc_hd__"),
                        table.constraint,
                        if table.rising { "rise" } else { "fall" },
                        ps(&table.grid.related),
                        if table.grid.constrained.is_empty() { "-".to_string() } else { ps(&table.grid.constrained) },
                        placed(&table.grid.placed),
                        table.grid.worst,
                        match table.grid.cause {
                            Some(cause) if table.grid.missing => format!(", missing at the cap, {}", cause.describe()),
                            _ => String::new(),
                        },
                        table.grid.worst_at.0 * 1e12,
                        table.grid.worst_at.1 * 1e12,
                        table.grid.runs,
                        table.seconds
                    );
                    if table.grid.missing {
                        missing.push(format!("{} {} {} ({})", spec.name, table.constraint, if table.rising { "rise" } else { "fall" }, table.grid.cause.map_or("cause not found", |cause| cause.describe())));
                    }
                }
                for table in &refined {
                    let mut rows = String::from("related_ps,constrained_ps,state,value_ps,binding,largest\n");
                    for (related, constrained, states) in &table.grid.points {
                        let largest = taildelay::arcs::grid::binding_state(states);
                        for (index, state) in states.iter().enumerate() {
                            rows += &format!(
                                "{:.4},{:.4},{},{:.4},{},{}\n",
                                related * 1e12,
                                constrained * 1e12,
                                index + 1,
                                state.value * 1e12,
                                state.binding.map_or("-".to_string(), |binding| format!("{:?}", binding).to_lowercase()),
                                if index == largest { "yes" } else { "no" }
                            );
                        }
                    }
                    let folder = command.build.join("reports");
                    std::fs::create_dir_all(&folder)?;
                    let name = format!("refine_{}_{}_{}.csv", spec.name.trim_start_matches("sky130_fd_sc_hd__"), table.constraint.replace('/', "_"), if table.rising { "rise" } else { "fall" });
                    std::fs::write(folder.join(&name), rows)?;
                }
                if *write {
                    let path = PathBuf::from("cells").join(format!("{}.toml", spec.name.trim_start_matches("sky130_fd_sc_hd__")));
                    let old = std::fs::read_to_string(&path).with_context(|| format!("reading {}; run refine from the crate root", path.display()))?;
                    std::fs::write(&path, taildelay::characterise::with_grid_lines(&old, &refined)?)?;
                    eprintln!("refine: grids of {} written to {}", spec.name, path.display());
                }
            }
            let folder = command.build.join("reports");
            std::fs::create_dir_all(&folder)?;
            std::fs::write(folder.join("refine_tt.md"), &text)?;
            eprintln!("refine: report in {}", folder.join("refine_tt.md").display());
            if !missing.is_empty() {
                eprintln!("refine: {} tables miss the bound at the cap: {}", missing.len(), missing.join("; "));
            }
        }
        Action::Draws { cells, samples } => {
            let context = prepare(cells)?;
            draws(&command.build, &context, *samples)?;
        }
        Action::Tails { cell, sigma, samples, instances } => {
            if *samples < taildelay::stats::LEAST_SAMPLES {
                bail!("{} tail samples, fewer than the {} whose 0.135 % point lies inside them", samples, taildelay::stats::LEAST_SAMPLES);
            }
            let context = prepare(std::slice::from_ref(cell))?;
            let (Some(spec), Some(netlist)) = (context.specs.first(), context.cells.first()) else { bail!("tails takes one cell") };
            let rows = read_sigma(sigma)?;
            let set = tables(&command.build, &context)?;
            let setup = Setup::new(spec, netlist, &set, &context.header);
            if departing_tails(&command.build, &setup, &rows, *samples, *instances)?.is_none() {
                bail!("{} lists no point of {} that waits for tail samples of its own", sigma.display(), spec.name);
            }
        }
        Action::Tail { cell, table, when, edge, row, column, quantity, samples, instances, shapes } => {
            check_counts(*samples, *instances)?;
            let request = TailRequest {
                point: PointRequest { table: table.clone(), when: when.clone(), edge: *edge, row: *row, column: *column, quantity: *quantity },
                samples: *samples,
                instances: *instances,
                shapes: shapes.as_deref().map(parse_shapes).transpose()?,
            };
            let context = prepare(std::slice::from_ref(cell))?;
            tail(&command.build, &context, &request, command.jobs)?;
        }
        Action::Verify { what } => match what {
            Verify::Tables { cells } => {
                let context = prepare(cells)?;
                let set = tables(&command.build, &context)?;
                verify_tables(&command.build, &set)?;
            }
            Verify::Constraints { cells, all, tables: only, at } => {
                let at = taildelay::verify::constraints::parse_points(at)?;
                let context = prepare(cells)?;
                let set = tables(&command.build, &context)?;
                let setups: Vec<Setup> = context
                    .specs
                    .iter()
                    .zip(&context.cells)
                    .map(|(spec, cell)| Setup::new(spec, cell, &set, &context.header))
                    .collect();
                let library = command.build.join("lib/tt/taildelay_tt.lib");
                let pending = Pending::read(Path::new("signoff/pending"))?;
                let listed: std::collections::BTreeMap<String, String> = setups
                    .iter()
                    .flat_map(|setup| setup.spec.constraints.iter().map(move |spec| format!("{}/{}", setup.spec.name, spec.name())))
                    .filter_map(|key| pending.listed("liberty", &key).map(|row| (key, row.reason.clone())))
                    .collect();
                let report = taildelay::verify::constraints::verify_constraints(&setups, &library, &command.build.join("runs"), *all, only, &at, &listed, true)?;
                let folder = command.build.join("reports");
                std::fs::create_dir_all(&folder)?;
                std::fs::write(folder.join("verify_constraints.md"), report.markdown())?;
                println!("{}", report.markdown());

                if let Some(line) = report.outside_line() {
                    eprintln!("{}", line);
                }
                if !report.passed() {
                    bail!("verify constraints failed; see {}", folder.join("verify_constraints.md").display());
                }
                eprintln!("verify constraints: the written tables and the solver within 5 % or 2 ps of ngspice at every compared point");
            }
            Verify::Sigma { cells, samples, draws, liberty, sigma, reference, read_back } => {
                let names = if cells.is_empty() { vec!["dlxtn_1".to_string(), "dlclkp_1".to_string()] } else { cells.clone() };
                let context = prepare(&names)?;
                let draws_path = draws.clone().unwrap_or_else(|| command.build.join("mc/draws.csv"));
                let stored = read_draws(&draws_path)?;
                let set = tables(&command.build, &context)?;
                let folder = command.build.join("reports");
                std::fs::create_dir_all(&folder)?;

                // the committed reference and what the read-back reads
                let mut committed = taildelay::verify::readback::Reference::default();
                for path in reference {
                    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
                    let part = taildelay::verify::readback::Reference::parse(&text).with_context(|| format!("in {}", path.display()))?;
                    committed.figures.extend(part.figures);
                }
                let lookups = taildelay::liberty::header::read_timing_tables(liberty)?;
                let rows = read_sigma(sigma)?;
                let pending = Pending::read(Path::new("signoff/pending"))?;

                let mut failed = Vec::new();
                let mut text = String::new();
                let mut all_checks = Vec::new();
                // with no samples every named cell is read back only
                let fresh_specs: &[CellSpec] = if *samples == 0 { &[] } else { &context.specs };
                let mut read_back_names = read_back.clone();
                if *samples == 0 {
                    read_back_names.extend(names.iter().cloned());
                }
                for (spec, cell) in fresh_specs.iter().zip(&context.cells) {
                    let setup = Setup::new(spec, cell, &set, &context.header);
                    let report = taildelay::verify::sigma::verify_sigma(&setup, *samples, &stored, &command.build.join("runs"), true)?;
                    text.push_str(&report.markdown());
                    text.push('\n');
                    println!("{}", report.markdown());
                    let problems = report.problems();
                    eprintln!("verify sigma: {} in {:.0} s, {} problems", spec.name, report.seconds, problems.len());
                    failed.extend(problems);

                    // this run's ngspice samples, and the reference of the read-back
                    let fresh = taildelay::verify::readback::Reference::of(&report);
                    let (used, source) = match (&fresh, committed.figures.keys().any(|key| key.0 == spec.name)) {
                        (_, true) => {
                            let misses = taildelay::verify::readback::compare_reference(&report, &committed);
                            eprintln!("verify sigma: {} samples of {} compared with the committed reference, {} differ", samples, spec.name, misses.len());
                            failed.extend(misses);
                            (committed.clone(), format!("committed reference {}, whose first {} samples this run reproduced", reference.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(", "), samples))
                        }
                        (Ok(fresh), false) if *samples >= taildelay::verify::sigma::PAIRED_FULL_COUNT => (fresh.clone(), "this run".to_string()),
                        (Ok(_), false) => bail!("the read-back of {} needs {} ngspice samples; give --reference", spec.name, taildelay::verify::sigma::PAIRED_FULL_COUNT),
                        (Err(error), false) => bail!("the read-back of {} has no reference: {:#}", spec.name, error),
                    };
                    if let Ok(fresh) = &fresh {
                        let path = command.build.join("mc").join(format!("reference_tt_{}.csv", spec.name.trim_start_matches("sky130_fd_sc_hd__")));
                        taildelay::spice::cache::write_atomic(&path, fresh.csv().as_bytes())?;
                    }
                    let count = used.figures.iter().find(|(key, _)| key.0 == spec.name).map(|(_, values)| values.len() - 1).unwrap_or(0);
                    let checks = taildelay::verify::readback::read_back(spec, &taildelay::verify::sigma::points_of(&spec.name)?, &lookups, &rows, &used, |key| pending.listed("liberty", key).is_some());
                    let back = taildelay::verify::readback::markdown(&checks, count, &source);
                    println!("{}", back);
                    text.push_str(&back);
                    text.push('\n');
                    for check in &checks {
                        failed.extend(check.problems());
                    }
                    all_checks.extend(checks);
                }
                // cells read back against the committed reference only
                for spec in default_cells(&read_back_names)? {
                    if !committed.figures.keys().any(|key| key.0 == spec.name) {
                        bail!("the committed reference holds no samples of {}, which --read-back names", spec.name);
                    }
                    let count = committed.figures.iter().find(|(key, _)| key.0 == spec.name).map(|(_, values)| values.len() - 1).unwrap_or(0);
                    let checks = taildelay::verify::readback::read_back(&spec, &taildelay::verify::sigma::points_of(&spec.name)?, &lookups, &rows, &committed, |key| pending.listed("liberty", key).is_some());
                    let source = format!("committed reference {}, not run again here", reference.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(", "));
                    let back = taildelay::verify::readback::markdown(&checks, count, &source);
                    println!("{}", back);
                    text.push_str(&format!("# {}, read back only\n\n", spec.name));
                    text.push_str(&back);
                    text.push('\n');
                    for check in &checks {
                        failed.extend(check.problems());
                    }
                    all_checks.extend(checks);
                }
                std::fs::write(folder.join("verify_sigma_tt.md"), text)?;
                let worst = all_checks.iter().flat_map(|check| check.ratios()).fold(0.0_f64, f64::max);
                eprintln!("verify sigma: {} figures read back from {}, worst {:.3} of the bound", all_checks.len(), liberty.display(), worst);
                if !failed.is_empty() {
                    bail!("verify sigma failed; see {}:\n  {}", folder.join("verify_sigma_tt.md").display(), failed.join("\n  "));
                }
                eprintln!("verify sigma: every sample within 5 % or 2 ps and every sigma within 20 % or 1 ps of ngspice, every paired correlation at its bound where ngspice's sigma reaches 0.5 ps, and every read-back sigma within 20 % or 1 ps with the order of early and late kept");
            }
            Verify::MonteCarlo { cell, points, samples, reference, write, liberty } => {
                verify_monte_carlo(&command.build, cell.as_deref(), points, *samples, reference.as_deref(), write.as_deref(), liberty)?;
            }
        },
    }
    eprintln!("taildelay: done in {:.1} s", started.elapsed().as_secs_f64());
    Ok(())
}
