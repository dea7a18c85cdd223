//! The kit's Monte Carlo at named table points

use super::readback::{sigma_at, TimingGroup};
use super::sigma::{bound, SIGMA_FLOOR, SIGMA_SHARE};
use crate::arcs::run::Setup;
use crate::characterise::CellResult;
use crate::liberty::header::TableLookup;
use crate::mismatch::tail::{select, PointRequest, Quantity};
use crate::samples::Job;
use crate::spice::pipe::Session;
use crate::stats::{empirical, Empirical, RESAMPLES};
use crate::testbench::draw::{cell_number, draw_deck, unseeded_draw_deck};
use crate::testbench::trial::{ngspice_plan_edge, restart_deck};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Mutex, PoisonError};
use std::time::Instant;

/// First field of a point line and of the samples header of a Monte Carlo file; sample 0 is the nominal run of
/// section tt
pub const POINT_TAG: &str = "point";
pub const SAMPLES_TAG: &str = "sample,seed";

/// Seed of sample N of a cell: this times the cell's number in the committed list, plus N. The tail decks of
/// the fifth cell end below 6,000,000, so no seed of this run repeats a draw deck or a tail deck.
pub const SEED_BASE: u64 = 10_000_000;
pub const MAX_SAMPLES: usize = 9_999_999;

/// A fresh sample must give the committed value of the same seed this closely: the same deck on the same
/// draws, so only the rounding of the written value (1e-6 ps) may differ
pub const REPRODUCE: f64 = 0.01e-12;

pub fn seed(cell: &str, sample: usize) -> Result<u64> {
    if !(1..=MAX_SAMPLES).contains(&sample) {
        bail!("sample {} is outside 1 to {}", sample, MAX_SAMPLES);
    }
    Ok(SEED_BASE * cell_number(cell)? as u64 + sample as u64)
}

/// A point written TABLE,WHEN,EDGE,ROW,COLUMN,QUANTITY, with WHEN empty for a table of one state
pub fn parse_point(text: &str) -> Result<PointRequest> {
    let fields: Vec<&str> = text.split(',').map(str::trim).collect();
    let [table, when, edge, row, column, quantity] = fields.as_slice() else {
        bail!("point '{}' is not TABLE,WHEN,EDGE,ROW,COLUMN,QUANTITY", text);
    };
    if table.is_empty() {
        bail!("point '{}' names no table", text);
    }
    Ok(PointRequest {
        table: table.to_string(),
        when: Some(when.to_string()).filter(|when| !when.is_empty()),
        edge: edge.parse()?,
        row: row.parse().with_context(|| format!("row '{}' of point '{}'", row, text))?,
        column: if column.is_empty() { None } else { Some(column.parse().with_context(|| format!("column '{}' of point '{}'", column, text))?) },
        quantity: quantity.parse()?,
    })
}

/// Every sample of one point
#[derive(Clone, Debug, PartialEq)]
pub struct Series {
    pub cell: String,
    pub point: PointRequest,
    pub axes: (f64, Option<f64>),
    /// sample number to seed and value; sample 0 is nominal and has seed 0
    pub values: BTreeMap<usize, (u64, f64)>,
}

impl Series {
    pub fn label(&self) -> String {
        format!("{} {}", self.cell.trim_start_matches("sky130_fd_sc_hd__"), self.point.label())
    }

    pub fn nominal(&self) -> Result<f64> {
        self.values.get(&0).map(|(_, value)| *value).with_context(|| format!("{} has no nominal run", self.label()))
    }

    /// The drawn samples in order; a gap in their numbers fails
    pub fn samples(&self) -> Result<Vec<f64>> {
        let drawn: Vec<(&usize, &(u64, f64))> = self.values.iter().filter(|(sample, _)| **sample > 0).collect();
        if let Some((at, _)) = drawn.iter().enumerate().find(|(index, (sample, _))| **sample != index + 1) {
            bail!("{} has samples 1 to {} with sample {} missing", self.label(), drawn.len(), at + 1);
        }
        Ok(drawn.iter().map(|(_, (_, value))| *value).collect())
    }
}

/// Every point's samples of a run or of a committed file
#[derive(Clone, Debug, Default, PartialEq)]
pub struct MonteCarlo {
    pub series: Vec<Series>,
}

impl MonteCarlo {
    /// A point line per series, then one line per sample with the value of every series in picoseconds. Every
    /// series holds the same samples, so the file is a table of samples by point.
    pub fn csv(&self) -> Result<String> {
        let first = self.series.first().context("no series to write")?;
        if self.series.iter().any(|series| series.values.keys().ne(first.values.keys()) || series.values.values().zip(first.values.values()).any(|(a, b)| a.0 != b.0)) {
            bail!("the series hold different samples");
        }
        let mut out = String::new();
        for series in &self.series {
            let point = &series.point;
            let _ = writeln!(
                out,
                "{},{},{},{},{},{},{},{:e},{},{}",
                POINT_TAG,
                series.cell,
                point.table,
                point.when.clone().unwrap_or_default(),
                point.edge.name(),
                point.row,
                point.column.map(|column| column.to_string()).unwrap_or_default(),
                series.axes.0,
                series.axes.1.map(|axis| format!("{:e}", axis)).unwrap_or_default(),
                point.quantity.name()
            );
        }
        out.push_str(SAMPLES_TAG);
        for index in 1..=self.series.len() {
            let _ = write!(out, ",point_{}", index);
        }
        out.push('\n');
        for (sample, (seed_value, _)) in &first.values {
            let _ = write!(out, "{},{}", sample, seed_value);
            for series in &self.series {
                let _ = write!(out, ",{:.6}", series.values[sample].1 * 1e12);
            }
            out.push('\n');
        }
        Ok(out)
    }

    pub fn parse(text: &str) -> Result<MonteCarlo> {
        let mut series: Vec<Series> = Vec::new();
        let mut lines = text.lines().enumerate();
        let number = |text: &str, what: &str| -> Result<f64> {
            let value: f64 = text.parse().with_context(|| format!("{} '{}' is not a number", what, text))?;
            if !value.is_finite() {
                bail!("{} {} is not finite", what, text);
            }
            Ok(value)
        };

        // point lines, then the samples header
        loop {
            let Some((index, line)) = lines.next() else { bail!("the Monte Carlo file ends before its samples") };
            let fields: Vec<&str> = line.split(',').collect();
            if line.starts_with(&format!("{},", SAMPLES_TAG)) {
                let expected: Vec<String> = (1..=series.len()).map(|index| format!("point_{}", index)).collect();
                if series.is_empty() || fields[2..] != expected.iter().map(String::as_str).collect::<Vec<_>>()[..] {
                    bail!("line {}: the samples header does not name points 1 to {}", index + 1, series.len());
                }
                break;
            }
            let parsed = (|| -> Result<Series> {
                if fields[0] != POINT_TAG || fields.len() != 10 {
                    bail!("not a point line of 10 fields");
                }
                let point = parse_point(&[fields[2], fields[3], fields[4], fields[5], fields[6], fields[9]].join(","))?;
                let axes = (number(fields[7], "axis 1")?, if fields[8].is_empty() { None } else { Some(number(fields[8], "axis 2")?) });
                cell_number(fields[1])?;
                Ok(Series { cell: fields[1].to_string(), point, axes, values: BTreeMap::new() })
            })()
            .with_context(|| format!("line {} of the Monte Carlo file", index + 1))?;
            if series.iter().any(|known| known.cell == parsed.cell && known.point == parsed.point) {
                bail!("line {}: {} is named twice", index + 1, parsed.label());
            }
            series.push(parsed);
        }

        // one line per sample
        let mut count = 0;
        for (index, line) in lines {
            let fields: Vec<&str> = line.split(',').collect();
            let parsed = (|| -> Result<()> {
                if fields.len() != series.len() + 2 {
                    bail!("{} fields, not {}", fields.len(), series.len() + 2);
                }
                let sample: usize = fields[0].parse().with_context(|| format!("sample '{}'", fields[0]))?;
                let seed_value: u64 = fields[1].parse().with_context(|| format!("seed '{}'", fields[1]))?;
                for (at, item) in series.iter_mut().enumerate() {
                    let expected = if sample == 0 { 0 } else { seed(&item.cell, sample)? };
                    if seed_value != expected {
                        bail!("sample {} has seed {}, not {}", sample, seed_value, expected);
                    }
                    let value = number(fields[at + 2], "value")? * 1e-12;
                    if item.values.insert(sample, (seed_value, value)).is_some() {
                        bail!("sample {} is given twice", sample);
                    }
                }
                Ok(())
            })();
            parsed.with_context(|| format!("line {} of the Monte Carlo file", index + 1))?;
            count += 1;
        }
        if count == 0 {
            bail!("the Monte Carlo file holds no samples");
        }
        Ok(MonteCarlo { series })
    }
}

/// The delay-arc run of a requested point
struct Planned<'s> {
    series: Series,
    job: Job<'s>,
}

fn measure(session: &Mutex<Session>, setup: &Setup, planned: &Planned) -> Result<f64> {
    let Job::Delay { arc, plan, rising, slew, load, .. } = &planned.job else {
        bail!("{} is a constraint point, which the Monte Carlo run does not take", planned.series.label());
    };
    let edge = ngspice_plan_edge(session, setup, arc, plan, *rising, *slew, *load)?;
    Ok(match planned.series.point.quantity {
        Quantity::Delay => edge.delay,
        Quantity::Slew => edge.slew,
        Quantity::Constraint => bail!("a delay point has no constraint"),
    })
}

/// The nominal run of section tt and samples `first` to `last` of section tt_mm at every point, each sample
/// in a worker's session rebuilt under the sample's seed
pub fn run(setup: &Setup, nominal: &CellResult, points: &[PointRequest], first: usize, last: usize, runs: &Path, progress: bool) -> Result<MonteCarlo> {
    let name = &setup.spec.name;
    if points.is_empty() {
        bail!("no points to run");
    }
    if !(1..=last).contains(&first) || last > MAX_SAMPLES {
        bail!("samples {} to {} are not a range inside 1 to {}", first, last, MAX_SAMPLES);
    }
    let mut planned = Vec::new();
    for point in points {
        let selected = select(setup, nominal, point)?;
        if !matches!(selected.job, Job::Delay { .. }) {
            bail!("{} {} is a constraint point, which the Monte Carlo run does not take", name, point.label());
        }
        planned.push(Planned { series: Series { cell: name.clone(), point: point.clone(), axes: selected.point.axes, values: BTreeMap::new() }, job: selected.job });
    }
    if runs.exists() {
        std::fs::remove_dir_all(runs).with_context(|| format!("clearing {}", runs.display()))?;
    }

    // nominal
    let started = Instant::now();
    let deck = restart_deck(&draw_deck(setup.spec, setup.cell, setup.supply, None)?, setup.spec, setup.cell)?;
    let session = Mutex::new(Session::start(&deck, &runs.join("nominal"))?);
    for item in planned.iter_mut() {
        let value = measure(&session, setup, item).with_context(|| format!("{} nominal", item.series.label()))?;
        item.series.values.insert(0, (0, value));
    }
    drop(session);

    // samples, one session a worker
    let deck = restart_deck(&unseeded_draw_deck(setup.spec, setup.cell, setup.supply)?, setup.spec, setup.cell)?;
    let slots: Vec<Mutex<Option<Session>>> = (0..rayon::current_num_threads().max(1)).map(|_| Mutex::new(None)).collect();
    let loads = AtomicUsize::new(0);
    let done = AtomicUsize::new(0);
    let count = last - first + 1;
    let results: Vec<(usize, Result<Vec<f64>>)> = (first..=last)
        .into_par_iter()
        .map(|sample| {
            let slot = &slots[rayon::current_thread_index().unwrap_or(0) % slots.len()];
            let kept = slot.lock().unwrap_or_else(PoisonError::into_inner).take();
            let session = match kept {
                Some(session) => Ok(session),
                None => Session::start(&deck, &runs.join(format!("session-{}", loads.fetch_add(1, Ordering::Relaxed) + 1))),
            };
            let result = session.and_then(|mut session| {
                session.seed = Some(seed(name, sample)?);
                session.settled = None;
                session.rebuild()?;
                let session = Mutex::new(session);
                let values: Result<Vec<f64>> = planned.iter().map(|item| measure(&session, setup, item)).collect();
                if values.is_ok() {
                    if let Ok(session) = session.into_inner() {
                        slot.lock().unwrap_or_else(PoisonError::into_inner).get_or_insert(session);
                    }
                }
                values
            });
            let finished = done.fetch_add(1, Ordering::Relaxed) + 1;
            if progress && (finished % 50 == 0 || finished == count) {
                eprintln!("monte carlo: {} {} of {} samples in {:.0} s", name, finished, count, started.elapsed().as_secs_f64());
            }
            (sample, result)
        })
        .collect();

    let mut failures = Vec::new();
    for (sample, result) in results {
        match result {
            Ok(values) => {
                for (item, value) in planned.iter_mut().zip(values) {
                    item.series.values.insert(sample, (seed(name, sample)?, value));
                }
            }
            Err(error) => failures.push(format!("sample {}: {:#}", sample, error)),
        }
    }
    if !failures.is_empty() {
        bail!("{} of {} samples of {} failed; the first: {}", failures.len(), count, name, failures[0]);
    }
    Ok(MonteCarlo { series: planned.into_iter().map(|item| item.series).collect() })
}

/// Every value of the fresh run that the committed file gives differently, or does not give
pub fn compare(fresh: &MonteCarlo, committed: &MonteCarlo) -> Vec<String> {
    let mut out = Vec::new();
    for series in &fresh.series {
        let Some(kept) = committed.series.iter().find(|kept| kept.cell == series.cell && kept.point == series.point) else {
            out.push(format!("the committed file has no samples of {}", series.label()));
            continue;
        };
        if kept.axes != series.axes {
            out.push(format!("{} sits at {:?} in the committed file and at {:?} here", series.label(), kept.axes, series.axes));
        }
        for (sample, (seed_value, value)) in &series.values {
            match kept.values.get(sample) {
                Some((kept_seed, kept_value)) if kept_seed == seed_value && (kept_value - value).abs() <= REPRODUCE => {}
                Some((_, kept_value)) => out.push(format!("{} sample {}: {:.4} ps here against {:.4} ps committed", series.label(), sample, value * 1e12, kept_value * 1e12)),
                None => out.push(format!("{} sample {} is not in the committed file", series.label(), sample)),
            }
        }
    }
    out
}

/// One point's written early and late sigma against the Monte Carlo's own
#[derive(Clone, Debug, PartialEq)]
pub struct TailCheck {
    pub label: String,
    pub reference: Option<Empirical>,
    /// early and late read from the written Liberty
    pub liberty: Option<(f64, f64)>,
    /// the arc is left out of the written library and listed
    pub left_out: Option<String>,
    pub failures: Vec<String>,
}

impl TailCheck {
    /// Error over the 20 % or 1 ps bound, early and late
    pub fn ratios(&self) -> Option<[f64; 2]> {
        let (reference, (early, late)) = (self.reference?, self.liberty?);
        let ratio = |liberty: f64, truth: f64| (liberty - truth).abs() / bound(truth, SIGMA_SHARE, SIGMA_FLOOR);
        Some([ratio(early, reference.early), ratio(late, reference.late)])
    }

    pub fn problems(&self) -> Vec<String> {
        let mut out = self.failures.clone();
        if self.left_out.is_some() {
            return out;
        }
        match self.ratios() {
            Some(ratios) => {
                for (side, ratio) in ["early", "late"].iter().zip(ratios) {
                    if !(ratio <= 1.0) {
                        out.push(format!("{}: the written {} sigma misses the Monte Carlo's by {:.2} of the 20 % or 1 ps bound", self.label, side, ratio));
                    }
                }
            }
            None if out.is_empty() => out.push(format!("{}: nothing was compared", self.label)),
            None => {}
        }
        out
    }
}

/// The Liberty's sigma table of one point and sigma type
fn written(setup: &Setup, tables: &[TableLookup], series: &Series, sigma_type: &str) -> Result<f64> {
    let point = &series.point;
    let arc = setup.spec.arcs.iter().find(|arc| arc.name() == point.table).with_context(|| format!("{} has no delay arc {}", setup.spec.name, point.table))?;
    let edge = point.edge.name();
    let kind = match point.quantity {
        Quantity::Delay => format!("ocv_sigma_cell_{}", edge),
        Quantity::Slew => format!("ocv_sigma_{}_transition", edge),
        Quantity::Constraint => bail!("a constraint point is not read back here"),
    };
    let group = TimingGroup { cell: &setup.spec.name, pin: &arc.pin, related: &arc.related, timing_type: &arc.timing_type, when: point.when.as_deref() };
    sigma_at(tables, &group, &kind, sigma_type, series.axes)
}

/// Hold every point of the cell's Monte Carlo to the written Liberty. An arc that is left out of the library
/// is not read back where `listed` finds its key, and fails where it does not.
pub fn check(setup: &Setup, tables: &[TableLookup], monte_carlo: &MonteCarlo, listed: impl Fn(&str) -> Option<String>) -> Vec<TailCheck> {
    let mut out = Vec::new();
    for series in monte_carlo.series.iter().filter(|series| series.cell == setup.spec.name) {
        let mut row = TailCheck { label: series.label(), reference: None, liberty: None, left_out: None, failures: Vec::new() };
        let result = (|| -> Result<()> {
            row.reference = Some(empirical(&series.samples()?, series.nominal()?).with_context(|| format!("{}", series.label()))?);
            // a delay arc without sigma tables is left out with its side states and listed as CELL/ARC
            let key = format!("{}/{}", setup.spec.name, series.point.table);
            let (early, late) = (written(setup, tables, series, "early"), written(setup, tables, series, "late"));
            match (early, late, listed(&key)) {
                (Ok(early), Ok(late), _) => row.liberty = Some((early, late)),
                (_, _, Some(reason)) => row.left_out = Some(format!("{} is left out of the library and listed: {}", key, reason)),
                (Err(error), _, None) | (_, Err(error), None) => return Err(error),
            }
            Ok(())
        })();
        if let Err(error) = result {
            row.failures.push(format!("{}: {:#}", series.label(), error));
        }
        out.push(row);
    }
    out
}

/// The table of a check
pub fn markdown(checks: &[TailCheck], source: &str) -> String {
    let mut text = String::from("## Early and late sigma against the kit's Monte Carlo at named points\n\n");
    let _ = writeln!(
        text,
        "Each point's samples come from the kit's section tt_mm, one rebuild of an ngspice session per sample under a seed of its own ({}). Early and late sigma are (nominal - 0.135 % point) / 3 and (99.865 % point - nominal) / 3, with type 7 quantiles of the samples and ngspice's own nominal value of section tt, and the standard error is a bootstrap of {} resamples. The Liberty's early and late are interpolated in its ocv_sigma tables of the point's side state. The bound is 20 % of the Monte Carlo's figure or 1 ps.\n",
        source, RESAMPLES
    );
    text.push_str("| point | samples | nominal (ps) | skew | kurtosis | early Liberty / Monte Carlo (ps) | late Liberty / Monte Carlo (ps) | early error / bound | late error / bound | result |\n|---|---|---|---|---|---|---|---|---|---|\n");
    for check in checks {
        let problems = check.problems();
        let result = if let Some(note) = &check.left_out {
            note.clone()
        } else if problems.is_empty() {
            "pass".to_string()
        } else {
            "fail".to_string()
        };
        let ps = |value: f64| format!("{:.3}", value * 1e12);
        match (check.reference, check.liberty, check.ratios()) {
            (Some(reference), liberty, ratios) => {
                let pair = |written: Option<f64>, truth: f64, error: f64| match written {
                    Some(value) => format!("{} / {} ± {}", ps(value), ps(truth), ps(error)),
                    None => format!("- / {} ± {}", ps(truth), ps(error)),
                };
                let ratio = |index: usize| ratios.map(|ratios| format!("{:.2}", ratios[index])).unwrap_or_else(|| "-".into());
                let _ = writeln!(
                    text,
                    "| {} | {} | {} | {:.2} | {:.2} | {} | {} | {} | {} | {} |",
                    check.label,
                    reference.count,
                    ps(reference.nominal),
                    reference.skew,
                    reference.kurtosis,
                    pair(liberty.map(|pair| pair.0), reference.early, reference.early_error),
                    pair(liberty.map(|pair| pair.1), reference.late, reference.late_error),
                    ratio(0),
                    ratio(1),
                    result
                );
            }
            _ => {
                let _ = writeln!(text, "| {} | - | - | - | - | - | - | - | - | {} |", check.label, result);
            }
        }
    }
    for check in checks {
        for problem in check.problems() {
            let _ = writeln!(text, "\n- {}", problem);
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mismatch::tail::Edge;

    fn point() -> PointRequest {
        PointRequest { table: "RESET_B-Q".into(), when: Some("CLK".into()), edge: Edge::Fall, row: 8, column: Some(1), quantity: Quantity::Slew }
    }

    /// Evenly spread normal scores, so that the quantiles are known
    fn normal_scores(count: usize, centre: f64, sigma: f64) -> Vec<f64> {
        let normal = statrs::distribution::Normal::standard();
        use statrs::distribution::ContinuousCDF;
        (1..=count).map(|k| centre + sigma * normal.inverse_cdf((k as f64 - 0.5) / count as f64)).collect()
    }

    fn series(values: &[f64], nominal: f64) -> Series {
        let cell = "sky130_fd_sc_hd__sdfrtp_2".to_string();
        let mut map = BTreeMap::new();
        map.insert(0, (0, nominal));
        for (index, value) in values.iter().enumerate() {
            map.insert(index + 1, (seed(&cell, index + 1).unwrap(), *value));
        }
        Series { cell, point: point(), axes: (863.1e-12, Some(1.357e-15)), values: map }
    }

    #[test]
    fn seeds_stay_clear_of_the_tail_and_draw_seeds() {
        let first = seed("sky130_fd_sc_hd__dlxtn_1", 1).unwrap();
        assert!(first > crate::mismatch::tail::TAIL_SEED_BASE * 6);
        assert!(seed("sky130_fd_sc_hd__dlxtn_1", 0).is_err());
        assert!(seed("sky130_fd_sc_hd__dlxtn_1", MAX_SAMPLES + 1).is_err());
        assert!(seed("sky130_fd_sc_hd__nokit_1", 1).is_err());
    }

    #[test]
    fn bound_just_inside_and_past() {
        let reference = empirical(&normal_scores(1000, 45e-12, 6e-12), 45e-12).unwrap();
        let check = |early: f64, late: f64| TailCheck { label: "p".into(), reference: Some(reference), liberty: Some((early, late)), left_out: None, failures: Vec::new() };
        let bound_early = 0.2 * reference.early;
        assert!(check(reference.early + 0.999 * bound_early, reference.late).problems().is_empty());
        assert_eq!(check(reference.early + 1.001 * bound_early, reference.late).problems().len(), 1);
        assert_eq!(check(reference.early - 1.001 * bound_early, reference.late).problems().len(), 1);
        assert_eq!(check(reference.early, reference.late * 0.799).problems().len(), 1);

        // a small sigma takes the 1 ps floor
        let small = empirical(&normal_scores(1000, 45e-12, 1e-12), 45e-12).unwrap();
        let check = |early: f64| TailCheck { label: "p".into(), reference: Some(small), liberty: Some((early, small.late)), left_out: None, failures: Vec::new() };
        assert!(check(small.early + 0.999e-12).problems().is_empty());
        assert_eq!(check(small.early + 1.001e-12).problems().len(), 1);

        // a swapped pair fails where the two sides differ by more than the bound
        let values: Vec<f64> = normal_scores(2000, 0.0, 1e-12).into_iter().map(|value| if value < 0.0 { 3.0 * value } else { value }).collect();
        let skewed = empirical(&values, 0.0).unwrap();
        let swapped = TailCheck { label: "p".into(), reference: Some(skewed), liberty: Some((skewed.late, skewed.early)), left_out: None, failures: Vec::new() };
        assert_eq!(swapped.problems().len(), 2);
    }

    #[test]
    fn a_listed_arc_left_out_is_not_judged_but_its_failures_stand() {
        let reference = empirical(&normal_scores(1000, 45e-12, 6e-12), 45e-12).unwrap();
        let listed = TailCheck { label: "p".into(), reference: Some(reference), liberty: None, left_out: Some("left out and listed".into()), failures: Vec::new() };
        assert!(listed.problems().is_empty());
        let broken = TailCheck { failures: vec!["p: no samples".into()], ..listed };
        assert_eq!(broken.problems().len(), 1);
    }

    #[test]
    fn nothing_compared_fails() {
        let check = TailCheck { label: "p".into(), reference: None, liberty: None, left_out: None, failures: Vec::new() };
        assert_eq!(check.problems().len(), 1);
    }

    #[test]
    fn file_round_trip_and_garbled_files_fail() {
        let mut second = series(&normal_scores(5, 240e-12, 10e-12), 240.382e-12);
        second.point = parse_point("CLK-Q,!SCE,rise,4,1,delay").unwrap();
        let monte_carlo = MonteCarlo { series: vec![series(&normal_scores(5, 45e-12, 2e-12), 45.259e-12), second] };
        let text = monte_carlo.csv().unwrap();
        println!("{}", text);
        let again = MonteCarlo::parse(&text).unwrap();
        assert_eq!(again.csv().unwrap(), text);
        for (read, written) in again.series.iter().zip(&monte_carlo.series) {
            assert_eq!((&read.point, read.axes), (&written.point, written.axes));
            for ((sample, (seed_read, value)), (_, (seed_written, kept))) in read.values.iter().zip(&written.values) {
                assert_eq!(seed_read, seed_written, "sample {}", sample);
                assert!((value - kept).abs() < 1e-18);
            }
        }
        assert_eq!(again.series[0].samples().unwrap().len(), 5);

        // garbled files fail
        let lines: Vec<&str> = text.lines().collect();
        let with = |at: usize, line: String| {
            let mut copy: Vec<String> = lines.iter().map(|line| line.to_string()).collect();
            copy[at] = line;
            copy.join("\n")
        };
        let seed_one = seed("sky130_fd_sc_hd__sdfrtp_2", 1).unwrap().to_string();
        let cases = vec![
            ("empty", String::new()),
            ("no samples header", lines[..2].join("\n")),
            ("no samples", lines[..3].join("\n")),
            ("bad edge", with(0, lines[0].replacen(",fall,", ",falls,", 1))),
            ("bad quantity", with(0, lines[0].replacen(",slew", ",charge", 1))),
            ("bad column", with(0, lines[0].replacen(",8,1,", ",8,x,", 1))),
            ("unknown cell", with(0, lines[0].replacen("sdfrtp_2", "nokit_1", 1))),
            ("point named twice", with(1, lines[0].to_string())),
            ("header of one point", with(2, "sample,seed,point_1".to_string())),
            ("wrong seed", with(4, lines[4].replacen(&seed_one, "5", 1))),
            ("sample twice", with(5, lines[4].to_string())),
            ("short row", with(4, lines[4].rsplit_once(',').unwrap().0.to_string())),
            ("not finite", with(4, format!("{},inf", lines[4].rsplit_once(',').unwrap().0))),
            ("not a number", with(4, format!("{},x", lines[4].rsplit_once(',').unwrap().0))),
        ];
        for (name, garbled) in cases {
            println!("  {}", name);
            assert!(MonteCarlo::parse(&garbled).is_err(), "{}", name);
        }

        // a gap in the sample numbers fails, and series of other samples are not written
        let mut gap = monte_carlo.clone();
        gap.series[0].values.remove(&3);
        assert!(gap.series[0].samples().is_err());
        assert!(gap.csv().is_err());
    }

    #[test]
    fn fresh_samples_must_reproduce_the_committed_ones() {
        let committed = MonteCarlo { series: vec![series(&normal_scores(5, 45e-12, 2e-12), 45.259e-12)] };
        let mut fresh = committed.clone();
        fresh.series[0].values.retain(|sample, _| *sample <= 2);
        assert!(compare(&fresh, &committed).is_empty());
        fresh.series[0].values.get_mut(&2).unwrap().1 += 1.01 * REPRODUCE;
        assert_eq!(compare(&fresh, &committed).len(), 1);
        fresh.series[0].values.get_mut(&2).unwrap().1 -= 2.02 * REPRODUCE;
        assert_eq!(compare(&fresh, &committed).len(), 1);
        let mut other = committed.clone();
        other.series[0].point.row = 7;
        assert_eq!(compare(&other, &committed).len(), 1);
    }

    #[test]
    fn points_parse_and_garbled_points_fail() {
        assert_eq!(parse_point("RESET_B-Q,CLK,fall,8,1,slew").unwrap(), point());
        let plain = parse_point("CLK-Q,,rise,4,,delay").unwrap();
        assert_eq!((plain.when, plain.column), (None, None));
        for text in ["RESET_B-Q,CLK,fall,8,1", ",CLK,fall,8,1,slew", "RESET_B-Q,CLK,down,8,1,slew", "RESET_B-Q,CLK,fall,-1,1,slew", "RESET_B-Q,CLK,fall,8,1,charge"] {
            assert!(parse_point(text).is_err(), "{}", text);
        }
    }
}
