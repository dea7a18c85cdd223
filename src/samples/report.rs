//! Raw samples and their report

use super::{CellSamples, Kind, SamplePoint, SampleRun};
use crate::sigma::SAMPLES_HEADER;
use crate::stats::median;
use anyhow::Result;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// One row for each point, quantity and sample, in SI units. The axes are input slew and load of a delay
/// point, and related and constrained slew of a constraint point; a pulse width has no column and no second
/// axis. A failed run has no value and carries its reason, and every row of a failed point says so.
pub fn csv(samples: &CellSamples) -> String {
    let mut out = String::from(SAMPLES_HEADER);
    out.push('\n');
    let optional = |value: Option<String>| value.unwrap_or_default();
    for point in &samples.table_points {
        let point_status = if point.failed() { "failed" } else { "complete" };
        for run in &point.runs {
            for (slot, quantity) in point.kind.quantities().iter().enumerate() {
                let (value, status, reason) = match &run.values {
                    Ok(values) => (format!("{:e}", values[slot]), "ok", String::new()),
                    Err(reason) => (String::new(), "failed", quoted(reason)),
                };
                let _ = writeln!(
                    out,
                    "{},{},{},{},{},{},{:e},{},{},{},{},{:e},{},{},{}",
                    point.kind.name(),
                    point.table,
                    optional(point.when.clone()),
                    if point.rising { "rise" } else { "fall" },
                    point.row,
                    optional(point.column.map(|column| column.to_string())),
                    point.axes.0,
                    optional(point.axes.1.map(|axis| format!("{:e}", axis))),
                    quantity,
                    run.sample,
                    value,
                    point.nominal[slot],
                    status,
                    point_status,
                    reason
                );
            }
        }
    }
    out
}

/// A reason in double quotes, its own quotes doubled and its lines joined
fn quoted(reason: &str) -> String {
    format!("\"{}\"", reason.replace('"', "\"\"").replace(['\n', '\r'], " "))
}

/// Write a cell's raw samples to FOLDER/CELL.csv
pub fn write_csv(samples: &CellSamples, folder: &Path) -> Result<PathBuf> {
    let path = folder.join(format!("{}.csv", samples.cell));
    crate::spice::cache::write_atomic(&path, csv(samples).as_bytes())?;
    Ok(path)
}

/// Wall and CPU time per run of one kind, over the runs that finished
#[derive(Clone, Debug, PartialEq)]
pub struct RunTimes {
    pub runs: usize,
    pub failed: usize,
    pub wall_mean: f64,
    pub wall_median: f64,
    pub cpu_mean: f64,
    pub cpu_median: f64,
}

pub fn run_times(cells: &[&CellSamples], kind: Kind) -> Option<RunTimes> {
    let runs: Vec<_> = cells.iter().flat_map(|cell| cell.runs(kind)).collect();
    let finished: Vec<_> = runs.iter().filter(|run| run.values.is_ok()).collect();
    let wall: Vec<f64> = finished.iter().map(|run| run.wall).collect();
    let cpu: Vec<f64> = finished.iter().map(|run| run.cpu).collect();
    let mean = |values: &[f64]| values.iter().sum::<f64>() / values.len() as f64;
    Some(RunTimes {
        runs: runs.len(),
        failed: runs.len() - finished.len(),
        wall_mean: mean(&wall),
        wall_median: median(&wall).ok()?,
        cpu_mean: mean(&cpu),
        cpu_median: median(&cpu).ok()?,
    })
}

/// Trials of the constraint runs that finished: side states, trials, and the CPU time of a trial
#[derive(Clone, Debug, PartialEq)]
pub struct TrialCounts {
    pub runs: usize,
    pub states: usize,
    pub trials: usize,
    pub cpu: f64,
}

impl TrialCounts {
    pub fn per_state(&self) -> f64 {
        self.trials as f64 / self.states as f64
    }

    pub fn cpu_per_trial(&self) -> f64 {
        self.cpu / self.trials as f64
    }
}

/// None where no constraint run finished or none ran a trial
pub fn trial_counts(cells: &[&CellSamples]) -> Option<TrialCounts> {
    let finished: Vec<&SampleRun> = cells.iter().flat_map(|cell| cell.runs(Kind::Constraint)).filter(|run| run.values.is_ok()).collect();
    let counts = TrialCounts {
        runs: finished.len(),
        states: finished.iter().map(|run| run.states).sum(),
        trials: finished.iter().map(|run| run.trials).sum(),
        cpu: finished.iter().map(|run| run.cpu).sum(),
    };
    (counts.states > 0 && counts.trials > 0).then_some(counts)
}

/// Least and largest difference of the samples from nominal over the points of one table and quantity
#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    pub values: usize,
    pub least: f64,
    pub largest: f64,
}

pub fn spreads(samples: &CellSamples) -> BTreeMap<(String, String, Option<String>, bool, &'static str), Spread> {
    let mut out: BTreeMap<_, Spread> = BTreeMap::new();
    for point in &samples.table_points {
        for run in &point.runs {
            let Ok(values) = &run.values else { continue };
            for (slot, quantity) in point.kind.quantities().iter().enumerate() {
                let difference = values[slot] - point.nominal[slot];
                let key = (point.kind.name().to_string(), point.table.clone(), point.when.clone(), point.rising, *quantity);
                let spread = out.entry(key).or_insert(Spread { values: 0, least: f64::INFINITY, largest: f64::NEG_INFINITY });
                spread.values += 1;
                spread.least = spread.least.min(difference);
                spread.largest = spread.largest.max(difference);
            }
        }
    }
    out
}

fn count_points(cell: &CellSamples, kind: Kind) -> (usize, usize) {
    let points: Vec<&SamplePoint> = cell.table_points.iter().filter(|point| point.kind == kind).collect();
    (points.len(), points.iter().filter(|point| point.failed()).count())
}

/// The report of one sample run: counts, time per run and the spread about nominal
pub fn markdown(cells: &[&CellSamples], jobs: Option<usize>) -> String {
    let mut text = String::from("# Mismatch samples, tt\n\n");
    let workers = match jobs {
        Some(jobs) => format!("{} worker threads", jobs),
        None => "one worker thread per core".to_string(),
    };
    let _ = writeln!(
        text,
        "Each run is one sample at one table point in one thread, and {} ran the runs side by side. A delay run is one transient that gives the delay and the slew of its point. A delay run settles its circuit first unless a run of the same sample, plan and load has already done so. A constraint run is the bisection of every side state of its point, started about the nominal value of that state, with its reference trial. The times are each run's own wall time and the CPU time of its thread, taken over the runs that finished.\n",
        workers
    );

    // counts
    text += "## Counts\n\n| cell | points | samples | kind | points run | runs | failed runs | failed points | stage wall time (s) |\n|---|---|---|---|---|---|---|---|---|\n";
    for cell in cells {
        for (stage, kind) in [Kind::Delay, Kind::Constraint].into_iter().enumerate() {
            let (points, failed_points) = count_points(cell, kind);
            let runs = cell.runs(kind).count();
            let failed = cell.runs(kind).filter(|run| run.values.is_err()).count();
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {} | {} | {:.1} |",
                cell.cell,
                cell.points.name(),
                cell.samples.len(),
                kind.name(),
                points,
                runs,
                failed,
                failed_points,
                cell.stage_seconds[stage]
            );
        }
    }

    // time per run
    text += "\n## Time per sample of a point\n\n| kind | runs | failed | wall mean (ms) | wall median (ms) | CPU mean (ms) | CPU median (ms) |\n|---|---|---|---|---|---|---|\n";
    for kind in [Kind::Delay, Kind::Constraint] {
        match run_times(cells, kind) {
            Some(times) => {
                let _ = writeln!(
                    text,
                    "| {} | {} | {} | {:.2} | {:.2} | {:.2} | {:.2} |",
                    kind.name(),
                    times.runs,
                    times.failed,
                    times.wall_mean * 1e3,
                    times.wall_median * 1e3,
                    times.cpu_mean * 1e3,
                    times.cpu_median * 1e3
                );
            }
            None => {
                let runs = cells.iter().map(|cell| cell.runs(kind).count()).sum::<usize>();
                let _ = writeln!(text, "| {} | {} | {} | none finished | | | |", kind.name(), runs, runs);
            }
        }
    }

    // trials of the constraint runs
    if let Some(counts) = trial_counts(cells) {
        let _ = writeln!(
            text,
            "\nThe {} constraint runs that finished bisected {} side states in {} solver trials, reference trials included: {:.2} trials per side state and {:.2} ms of CPU per trial.",
            counts.runs,
            counts.states,
            counts.trials,
            counts.per_state(),
            counts.cpu_per_trial() * 1e3
        );
    }

    // spread about nominal
    text += "\n## Spread about nominal\n\nThe least and the largest difference of a sample from the nominal value of its point, over the sampled points of each table.\n\n| cell | kind | table | when | edge | quantity | values | least (ps) | largest (ps) |\n|---|---|---|---|---|---|---|---|---|\n";
    for cell in cells {
        for ((kind, table, when, rising, quantity), spread) in spreads(cell) {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {} | {:+.2} | {:+.2} |",
                cell.cell,
                kind,
                table,
                when.unwrap_or_default(),
                if rising { "rise" } else { "fall" },
                quantity,
                spread.values,
                spread.least * 1e12,
                spread.largest * 1e12
            );
        }
    }

    // failed runs
    let failed: Vec<(&CellSamples, &SamplePoint)> =
        cells.iter().flat_map(|cell| cell.table_points.iter().filter(|point| point.failed()).map(move |point| (*cell, point))).collect();
    if !failed.is_empty() {
        text += "\n## Failed runs\n\n";
        for (cell, point) in failed {
            for run in &point.runs {
                if let Err(reason) = &run.values {
                    let _ = writeln!(
                        text,
                        "- {} {} {} row {} column {}, sample {}: {}",
                        cell.cell,
                        point.table,
                        if point.rising { "rise" } else { "fall" },
                        point.row,
                        point.column.map(|column| column.to_string()).unwrap_or_else(|| "-".to_string()),
                        run.sample,
                        reason
                    );
                }
            }
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::samples::Points;

    fn point(runs: Vec<SampleRun>) -> SamplePoint {
        SamplePoint {
            kind: Kind::Constraint,
            table: "GATE_N/min_pulse_width/GATE_N".to_string(),
            when: None,
            rising: false,
            row: 2,
            column: None,
            axes: (1.5e-9, None),
            nominal: vec![2.5e-9],
            runs,
        }
    }

    #[test]
    fn failed_run_fails_its_point_in_every_row() {
        let runs = vec![
            SampleRun { sample: 1, values: Ok(vec![2.51e-9]), wall: 0.02, cpu: 0.02, trials: 0, states: 0 },
            SampleRun { sample: 2, values: Err("trial at 2.40 ps: step limit of 5 reached, \"early\"".to_string()), wall: 0.01, cpu: 0.01, trials: 0, states: 0 },
        ];
        let cell = CellSamples {
            cell: "sky130_fd_sc_hd__dlxtn_1".to_string(),
            samples: vec![1, 2],
            points: Points::Ci,
            table_points: vec![point(runs)],
            stage_seconds: [0.0, 0.03],
        };
        let text = csv(&cell);
        println!("{}", text);
        let rows: Vec<&str> = text.lines().collect();
        assert_eq!(rows[0], SAMPLES_HEADER);
        assert_eq!(rows[1], "constraint,GATE_N/min_pulse_width/GATE_N,,fall,2,,1.5e-9,,constraint,1,2.51e-9,2.5e-9,ok,failed,");
        assert_eq!(
            rows[2],
            "constraint,GATE_N/min_pulse_width/GATE_N,,fall,2,,1.5e-9,,constraint,2,,2.5e-9,failed,failed,\"trial at 2.40 ps: step limit of 5 reached, \"\"early\"\"\""
        );
        let times = run_times(&[&cell], Kind::Constraint).unwrap();
        assert_eq!((times.runs, times.failed, times.wall_median), (2, 1, 0.02));
        let report = markdown(&[&cell], Some(3));
        assert!(report.contains("| sky130_fd_sc_hd__dlxtn_1 | ci | 2 | constraint | 1 | 2 | 1 | 1 | 0.0 |"), "{}", report);
        assert!(report.contains("## Failed runs") && report.contains("sample 2: trial at 2.40 ps"));
    }

    #[test]
    fn trials_count_the_finished_constraint_runs_only() {
        let run = |sample: usize, finished: bool, trials: usize, states: usize| SampleRun {
            sample,
            values: if finished { Ok(vec![1e-10]) } else { Err("the bracket never passed".to_string()) },
            wall: 0.5,
            cpu: 0.4,
            trials,
            states,
        };
        let cell = |runs: Vec<SampleRun>| CellSamples {
            cell: "sky130_fd_sc_hd__sdfrtp_2".to_string(),
            samples: vec![1, 2, 3],
            points: Points::Ci,
            table_points: vec![point(runs)],
            stage_seconds: [0.0, 1.2],
        };
        println!("two finished runs of two side states each, and a failed run that is left out");
        let counts = trial_counts(&[&cell(vec![run(1, true, 23, 2), run(2, true, 21, 2), run(3, false, 7, 2)])]).unwrap();
        assert_eq!((counts.runs, counts.states, counts.trials), (2, 4, 44));
        assert!((counts.per_state() - 11.0).abs() < 1e-12 && (counts.cpu_per_trial() - 0.8 / 44.0).abs() < 1e-15);
        let report = markdown(&[&cell(vec![run(1, true, 23, 2), run(2, true, 21, 2)])], Some(1));
        assert!(report.contains("11.00 trials per side state and 18.18 ms of CPU per trial"), "{}", report);
        println!("no finished run, or runs without trials, give no counts");
        assert!(trial_counts(&[&cell(vec![run(1, false, 7, 2)])]).is_none());
        assert!(trial_counts(&[&cell(vec![run(1, true, 0, 0)])]).is_none());
    }
}
