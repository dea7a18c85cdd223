//! Sigma against the kit's own Monte Carlo

use super::constraints::ngspice_bisection;
use crate::arcs::constraint::{Bisection, ConstraintSpec, StateResult, TrialStimulus};
use crate::arcs::run::Setup;
use crate::mismatch::draws::{cell_samples, shifts, Draws};
use crate::variation::Shifts;
use crate::solver::{Joints, Variation};
use crate::spice::pipe::{Session, TrialCounts};
use crate::testbench::draw::{draw_deck, print_in_session, queries, seed, unseeded_draw_deck, Printout, Query};
use crate::testbench::trial::{lock, ngspice_edge, ngspice_trial, restart_deck, LOAD};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::fmt::Write as _;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Mutex, PoisonError};
use std::time::Instant;

/// Per-sample bound: a share of ngspice's value or a floor, whichever is larger
pub const SAMPLE_SHARE: f64 = 0.05;
pub const SAMPLE_FLOOR: f64 = 2e-12;
/// Sigma bound: a share of ngspice's sigma or a floor, whichever is larger
pub const SIGMA_SHARE: f64 = 0.20;
pub const SIGMA_FLOOR: f64 = 1e-12;
/// Paired rule: the least correlation of the paired samples, judged where ngspice's sigma reaches the floor
pub const PAIRED_SIGMA_FLOOR: f64 = 0.5e-12;
pub const PAIRED_LEAST_100: f64 = 0.9;
pub const PAIRED_LEAST_30: f64 = 0.8;
pub const PAIRED_FULL_COUNT: usize = 100;

/// A draw printed again must match the stored one this closely (volts, or a share for toxe)
pub const DRAW_SLACK: f64 = 1e-6;

/// The check's name in the list of open items
pub const PENDING_CHECK: &str = "verify-sigma";

/// Delay reference points sit between the table's transitions and loads
pub const DELAY_SLEW: f64 = 77e-12;
pub const DELAY_LOAD: f64 = 4.3e-15;
/// Constraint reference points sit at the first midpoint of the constraint grid
pub const RELATED_SLEW: f64 = 35.0e-12;
pub const CONSTRAINED_SLEW: f64 = 35.0e-12;

/// Where a reference point sits in its cell
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Place {
    /// an output edge of the arc from `related`, at DELAY_SLEW and DELAY_LOAD
    Delay { related: &'static str, rising: bool },
    /// one edge of a constraint of the pin, at RELATED_SLEW and CONSTRAINED_SLEW
    Constraint { pin: &'static str, timing_type: &'static str, rising: bool },
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ReferencePoint {
    pub cell: &'static str,
    pub place: Place,
}

impl ReferencePoint {
    pub fn label(&self) -> String {
        let edge = |rising: bool| if rising { "rise" } else { "fall" };
        match self.place {
            Place::Delay { related, rising } => format!("{} to output {}", related, edge(rising)),
            Place::Constraint { pin, timing_type, rising } => format!("{} {} {}", pin, timing_type, edge(rising)),
        }
    }

    /// The figures that the point gives, in order
    pub fn figures(&self) -> &'static [Figure] {
        match self.place {
            Place::Delay { .. } => &[Figure::Delay, Figure::Slew],
            Place::Constraint { .. } => &[Figure::Constraint],
        }
    }
}

const fn delay(cell: &'static str, related: &'static str, rising: bool) -> ReferencePoint {
    ReferencePoint { cell, place: Place::Delay { related, rising } }
}

const fn constraint(cell: &'static str, pin: &'static str, timing_type: &'static str, rising: bool) -> ReferencePoint {
    ReferencePoint { cell, place: Place::Constraint { pin, timing_type, rising } }
}

/// Every delay arc and edge of the two reference cells, and one point of each of their constraint kinds
pub const REFERENCE: [ReferencePoint; 12] = [
    delay("sky130_fd_sc_hd__dlxtn_1", "D", true),
    delay("sky130_fd_sc_hd__dlxtn_1", "D", false),
    delay("sky130_fd_sc_hd__dlxtn_1", "GATE_N", true),
    delay("sky130_fd_sc_hd__dlxtn_1", "GATE_N", false),
    constraint("sky130_fd_sc_hd__dlxtn_1", "D", "setup_rising", true),
    constraint("sky130_fd_sc_hd__dlxtn_1", "D", "hold_rising", false),
    constraint("sky130_fd_sc_hd__dlxtn_1", "GATE_N", "min_pulse_width", false),
    delay("sky130_fd_sc_hd__dlclkp_1", "CLK", true),
    delay("sky130_fd_sc_hd__dlclkp_1", "CLK", false),
    constraint("sky130_fd_sc_hd__dlclkp_1", "GATE", "setup_rising", true),
    constraint("sky130_fd_sc_hd__dlclkp_1", "GATE", "hold_rising", false),
    constraint("sky130_fd_sc_hd__dlclkp_1", "CLK", "min_pulse_width", false),
];

/// A measured quantity of a reference point
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Figure {
    Delay,
    Slew,
    Constraint,
}

impl Figure {
    pub fn name(self) -> &'static str {
        match self {
            Figure::Delay => "delay",
            Figure::Slew => "slew",
            Figure::Constraint => "constraint",
        }
    }
}

/// The larger of a share of the reference and a floor
pub fn bound(reference: f64, share: f64, floor: f64) -> f64 {
    (share * reference.abs()).max(floor)
}

/// Sample standard deviation (n - 1); None under two values or with one that is not finite
pub fn sigma(values: &[f64]) -> Option<f64> {
    if values.len() < 2 || values.iter().any(|value| !value.is_finite()) {
        return None;
    }
    let n = values.len() as f64;
    let mean = values.iter().sum::<f64>() / n;
    let squares: f64 = values.iter().map(|value| (value - mean).powi(2)).sum();
    Some((squares / (n - 1.0)).sqrt())
}

/// One side's value of one figure, or why there is none
pub type Value = std::result::Result<f64, String>;

/// Each value less the mean; Err under two values or with one that is not finite
fn centred(values: &[f64], side: &str) -> std::result::Result<Vec<f64>, String> {
    if values.len() < 2 {
        return Err(format!("{} pairs are too few", values.len()));
    }
    if values.iter().any(|value| !value.is_finite()) {
        return Err(format!("one of the {} values is not finite", side));
    }

    // subtract the first value before the mean, so that equal values centre to exact zeros
    let shifted: Vec<f64> = values.iter().map(|value| value - values[0]).collect();
    let mean = shifted.iter().sum::<f64>() / shifted.len() as f64;
    Ok(shifted.iter().map(|value| value - mean).collect())
}

/// Sums of products of the deviations, Sxy, Sxx and Syy, with ngspice as x
fn paired_sums(solver: &[f64], ngspice: &[f64]) -> std::result::Result<(f64, f64, f64), String> {
    if solver.len() != ngspice.len() {
        return Err(format!("{} solver values against {} of ngspice", solver.len(), ngspice.len()));
    }
    let x = centred(ngspice, "ngspice")?;
    let y = centred(solver, "solver")?;
    let sum = |a: &[f64], b: &[f64]| a.iter().zip(b).map(|(a, b)| a * b).sum::<f64>();
    let sums = (sum(&x, &y), sum(&x, &x), sum(&y, &y));
    if sums.1 == 0.0 {
        return Err("the ngspice samples do not vary".to_string());
    }
    Ok(sums)
}

/// Pearson correlation of the paired samples
pub fn correlation(solver: &[f64], ngspice: &[f64]) -> Value {
    let (sxy, sxx, syy) = paired_sums(solver, ngspice)?;
    if syy == 0.0 {
        return Err("the solver samples do not vary".to_string());
    }
    Ok(sxy / (sxx.sqrt() * syy.sqrt()))
}

/// Least-squares slope of the solver's samples on ngspice's, solver = a + slope * ngspice
pub fn slope(solver: &[f64], ngspice: &[f64]) -> Value {
    let (sxy, sxx, _) = paired_sums(solver, ngspice)?;
    Ok(sxy / sxx)
}

/// The least correlation of the paired rule at a sample count
pub fn paired_least(count: usize) -> f64 {
    if count >= PAIRED_FULL_COUNT {
        PAIRED_LEAST_100
    } else {
        PAIRED_LEAST_30
    }
}

/// One sample of one figure, from both sides
#[derive(Clone, Debug, PartialEq)]
pub struct SampleValue {
    pub sample: usize,
    pub solver: Value,
    pub ngspice: Value,
}

impl SampleValue {
    /// Error over bound; None where a side has no value
    pub fn ratio(&self) -> Option<f64> {
        match (&self.solver, &self.ngspice) {
            (Ok(solver), Ok(ngspice)) => {
                let ratio = (solver - ngspice).abs() / bound(*ngspice, SAMPLE_SHARE, SAMPLE_FLOOR);
                Some(if ratio.is_nan() { f64::INFINITY } else { ratio })
            }
            _ => None,
        }
    }
}

/// One figure of one reference point: the nominal run and every sample from both sides
#[derive(Clone, Debug, PartialEq)]
pub struct FigureCheck {
    pub cell: String,
    pub point: String,
    pub figure: Figure,
    pub nominal: SampleValue,
    pub samples: Vec<SampleValue>,
}

impl FigureCheck {
    /// The sample of greatest error over bound; the first of equal ones
    pub fn worst(&self) -> Option<&SampleValue> {
        let mut worst: Option<&SampleValue> = None;
        for sample in &self.samples {
            let Some(ratio) = sample.ratio() else { continue };
            if worst.and_then(SampleValue::ratio).is_none_or(|kept| ratio > kept) {
                worst = Some(sample);
            }
        }
        worst
    }

    fn side(&self, pick: impl Fn(&SampleValue) -> &Value) -> Option<Vec<f64>> {
        self.samples.iter().map(|sample| pick(sample).as_ref().ok().copied()).collect()
    }

    /// Sigma of each side over every sample; None where any sample is missing
    pub fn sigmas(&self) -> (Option<f64>, Option<f64>) {
        (self.side(|sample| &sample.solver).and_then(|values| sigma(&values)), self.side(|sample| &sample.ngspice).and_then(|values| sigma(&values)))
    }

    /// Solver sigma over ngspice's
    pub fn sigma_ratio(&self) -> Option<f64> {
        match self.sigmas() {
            (Some(solver), Some(ngspice)) if ngspice > 0.0 => Some(solver / ngspice),
            _ => None,
        }
    }

    /// Sigma error over its bound
    pub fn sigma_error(&self) -> Option<f64> {
        match self.sigmas() {
            (Some(solver), Some(ngspice)) => Some((solver - ngspice).abs() / bound(ngspice, SIGMA_SHARE, SIGMA_FLOOR)),
            _ => None,
        }
    }

    /// The samples where both sides have a value, solver first
    fn pairs(&self) -> (Vec<f64>, Vec<f64>) {
        self.samples
            .iter()
            .filter_map(|sample| match (&sample.solver, &sample.ngspice) {
                (Ok(solver), Ok(ngspice)) => Some((*solver, *ngspice)),
                _ => None,
            })
            .unzip()
    }

    pub fn paired_correlation(&self) -> Value {
        let (solver, ngspice) = self.pairs();
        correlation(&solver, &ngspice)
    }

    pub fn paired_slope(&self) -> Value {
        let (solver, ngspice) = self.pairs();
        slope(&solver, &ngspice)
    }

    /// Judge every figure but one whose ngspice sigma is known and under the floor, so that a missing
    /// ngspice sample cannot excuse a figure from the rule
    pub fn paired_judged(&self) -> bool {
        !matches!(self.sigmas().1, Some(sigma) if sigma < PAIRED_SIGMA_FLOOR)
    }

    pub fn paired_note(&self) -> Option<String> {
        (!self.paired_judged()).then(|| format!("not judged, ngspice sigma under {:.1} ps", PAIRED_SIGMA_FLOOR * 1e12))
    }

    /// Every reason the figure fails: a missing or failed run, a sample count short of `expected`, a
    /// nominal or a sample outside its bound, sigmas apart by more than theirs, or a paired correlation
    /// under its bound or not computed where the paired rule judges the figure
    pub fn failures(&self, expected: usize) -> Vec<String> {
        let mut out = Vec::new();
        let place = format!("{} {} {}", self.cell, self.point, self.figure.name());
        for (what, value) in [("solver", &self.nominal.solver), ("ngspice", &self.nominal.ngspice)] {
            if let Err(reason) = value {
                out.push(format!("{} nominal: {} failed: {}", place, what, reason));
            }
        }
        if let Some(ratio) = self.nominal.ratio() {
            if ratio > 1.0 {
                out.push(format!("{} nominal: {:.2} of its bound", place, ratio));
            }
        }
        if self.samples.len() != expected {
            out.push(format!("{}: {} samples of {}", place, self.samples.len(), expected));
        }
        let mut numbers: Vec<usize> = self.samples.iter().map(|sample| sample.sample).collect();
        numbers.sort_unstable();
        numbers.dedup();
        if numbers.len() != self.samples.len() {
            out.push(format!("{}: a sample appears twice", place));
        }
        for sample in &self.samples {
            for (what, value) in [("solver", &sample.solver), ("ngspice", &sample.ngspice)] {
                if let Err(reason) = value {
                    out.push(format!("{} sample {}: {} failed: {}", place, sample.sample, what, reason));
                }
            }
            if let Some(ratio) = sample.ratio() {
                if ratio > 1.0 {
                    out.push(format!("{} sample {}: {:.2} of its bound", place, sample.sample, ratio));
                }
            }
        }
        match self.sigma_error() {
            Some(error) if error > 1.0 => out.push(format!("{}: sigmas apart by {:.2} of their bound", place, error)),
            Some(_) => {}
            None => out.push(format!("{}: no sigma on both sides", place)),
        }

        // judge the paired rule
        if self.paired_judged() {
            let least = paired_least(expected);
            let missing = self.samples.iter().find(|sample| sample.solver.is_err() || sample.ngspice.is_err());
            if let Some(sample) = missing {
                out.push(format!("{}: no paired correlation, sample {} lacks a value", place, sample.sample));
            } else if self.samples.len() < expected {
                out.push(format!("{}: no paired correlation over {} samples of {}", place, self.samples.len(), expected));
            } else {
                match self.paired_correlation() {
                    Ok(found) if found >= least => {}
                    Ok(found) => out.push(format!("{}: paired correlation {:.4} under {} at {} samples", place, found, least, expected)),
                    Err(reason) => out.push(format!("{}: no paired correlation, {}", place, reason)),
                }
            }
        }
        out
    }
}

/// Every figure of every reference point of the run
#[derive(Clone, Debug, Default)]
pub struct SigmaReport {
    pub figures: Vec<FigureCheck>,
    pub samples: usize,
    /// draws that the reference decks printed against those stored, and what differed
    pub draws_compared: usize,
    pub draw_failures: Vec<String>,
    /// anything that could not run
    pub failures: Vec<String>,
    pub model_loads: usize,
    pub trials: TrialCounts,
    pub seconds: f64,
    /// wall time of each sample's ngspice deck (load, draws and every point) and of its solver runs
    pub ngspice_seconds: Vec<f64>,
    pub solver_seconds: Vec<f64>,
}

impl SigmaReport {
    pub fn problems(&self) -> Vec<String> {
        let mut out = self.failures.clone();
        out.extend(self.draw_failures.iter().cloned());
        if self.figures.is_empty() {
            out.push("the report has no figures".to_string());
        }
        if self.samples < 2 {
            out.push(format!("{} samples are too few for a sigma", self.samples));
        }
        for figure in &self.figures {
            out.extend(figure.failures(self.samples));
        }
        out
    }

    pub fn passed(&self) -> bool {
        self.problems().is_empty()
    }

    pub fn markdown(&self) -> String {
        let mut out = String::new();
        let _ = writeln!(out, "# Sigma against the kit's Monte Carlo\n");
        let _ = writeln!(
            out,
            "Each worker's ngspice session loads section `tt_mm` once and rebuilds the circuit with each sample's seed, which draws the same values as a deck loaded with that seed. It prints every drawn parameter, runs the reference points on exactly those draws and prints the draws again after them; the solver runs the same points with the printed shifts. {} samples, {} ngspice model loads, {} ngspice constraint trials restarted from their settled state and {} run whole, {:.0} s. {} printed draws were compared with the stored draws. The check {}.\n",
            self.samples,
            self.model_loads,
            self.trials.restarted,
            self.trials.whole,
            self.seconds,
            self.draws_compared,
            if self.passed() { "passed" } else { "FAILED" }
        );
        let _ = writeln!(
            out,
            "Bounds: the nominal run and every sample within {:.0} % of ngspice or {:.0} ps, and the sigma (n - 1) of the solver's samples within {:.0} % of ngspice's or {:.0} ps. Delay points at {:.0} ps and {:.1} fF, constraint points at {:.0} ps on both pins.\n",
            SAMPLE_SHARE * 100.0,
            SAMPLE_FLOOR * 1e12,
            SIGMA_SHARE * 100.0,
            SIGMA_FLOOR * 1e12,
            DELAY_SLEW * 1e12,
            DELAY_LOAD * 1e15,
            RELATED_SLEW * 1e12
        );
        let _ = writeln!(
            out,
            "Paired rule: wherever ngspice's sigma is at least {:.1} ps, the Pearson correlation of the paired samples (solver against ngspice on the same draws) must be at least {:.1} at {} samples or more and {:.1} under that. The sigma bound alone passes a solver that ignores mismatch wherever ngspice's sigma is under {:.0} ps, and the correlation does not. The floor of {:.1} ps keeps the bisection's rounding of about 0.03 ps a side under a tenth of the sigma it judges. The bound is lower under {} samples because a correlation of 30 pairs scatters more than one of 100. A missing sample, a value that is not finite or a side that does not vary fails the rule where it applies. The slope is the least-squares fit of the solver's samples on ngspice's (solver = a + slope * ngspice) and is reported, not judged. Figures under the floor are marked not judged and keep their other checks.\n",
            PAIRED_SIGMA_FLOOR * 1e12,
            PAIRED_LEAST_100,
            PAIRED_FULL_COUNT,
            PAIRED_LEAST_30,
            SIGMA_FLOOR * 1e12,
            PAIRED_SIGMA_FLOOR * 1e12,
            PAIRED_FULL_COUNT
        );
        let mean = |values: &[f64]| if values.is_empty() { f64::NAN } else { values.iter().sum::<f64>() / values.len() as f64 };
        let _ = writeln!(
            out,
            "A sample took {:.1} s of ngspice (its rebuilds, draws and every point) and {:.2} s of solver runs on average, each on one thread.\n",
            mean(&self.ngspice_seconds),
            mean(&self.solver_seconds)
        );
        let _ = writeln!(out, "| cell | point | figure | nominal solver (ps) | nominal ngspice (ps) | worst sample | solver (ps) | ngspice (ps) | error / bound | sigma solver (ps) | sigma ngspice (ps) | ratio | correlation | slope | result |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|");
        let ps = |value: &Value| value.as_ref().map(|v| format!("{:.3}", v * 1e12)).unwrap_or_else(|_| "failed".to_string());
        let opt = |value: Option<f64>, scale: f64| value.map(|v| format!("{:.3}", v * scale)).unwrap_or_else(|| "-".to_string());
        for figure in &self.figures {
            let worst = figure.worst();
            let (solver_sigma, ngspice_sigma) = figure.sigmas();
            let mut correlation = opt(figure.paired_correlation().ok(), 1.0);
            if !figure.paired_judged() {
                correlation.push_str(" (not judged)");
            }
            let _ = writeln!(
                out,
                "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
                figure.cell.trim_start_matches("sky130_fd_sc_hd__"),
                figure.point,
                figure.figure.name(),
                ps(&figure.nominal.solver),
                ps(&figure.nominal.ngspice),
                worst.map(|sample| sample.sample.to_string()).unwrap_or_else(|| "-".to_string()),
                worst.map(|sample| ps(&sample.solver)).unwrap_or_else(|| "-".to_string()),
                worst.map(|sample| ps(&sample.ngspice)).unwrap_or_else(|| "-".to_string()),
                opt(worst.and_then(SampleValue::ratio), 1.0),
                opt(solver_sigma, 1e12),
                opt(ngspice_sigma, 1e12),
                opt(figure.sigma_ratio(), 1.0),
                correlation,
                opt(figure.paired_slope().ok(), 1.0),
                if figure.failures(self.samples).is_empty() { "pass" } else { "FAIL" }
            );
        }
        let notes: Vec<String> = self
            .figures
            .iter()
            .filter_map(|figure| figure.paired_note().map(|note| format!("{} {} {}: {}", figure.cell.trim_start_matches("sky130_fd_sc_hd__"), figure.point, figure.figure.name(), note)))
            .collect();
        if !notes.is_empty() {
            let _ = writeln!(out, "\n## Not judged by the paired rule\n");
            for note in notes {
                let _ = writeln!(out, "- {}", note);
            }
        }
        let problems = self.problems();
        if !problems.is_empty() {
            let _ = writeln!(out, "\n## Failures\n");
            for problem in problems {
                let _ = writeln!(out, "- {}", problem);
            }
        }
        out
    }
}

/// The shifts of ngspice's printed draws against the stored ones: every device and parameter within
/// `slack`, and no device missing on either side
pub fn compare_draws(cell: &str, sample: usize, printed: &Shifts, stored: &Shifts, slack: f64) -> Vec<String> {
    let mut out = Vec::new();
    for (device, shift) in printed {
        let Some(kept) = stored.get(device) else {
            out.push(format!("{} sample {}: {} is printed but not stored", cell, sample, device));
            continue;
        };
        for (name, a, b) in [("delvto", shift.delvto, kept.delvto), ("voff", shift.voff, kept.voff), ("toxe", shift.toxe, kept.toxe)] {
            if !((a - b).abs() <= slack) {
                out.push(format!("{} sample {}: {} {} printed {:.9e}, stored {:.9e}", cell, sample, device, name, a, b));
            }
        }
    }
    for device in stored.keys().filter(|device| !printed.contains_key(*device)) {
        out.push(format!("{} sample {}: {} is stored but not printed", cell, sample, device));
    }
    out
}

/// One constraint point bisected in an ngspice session whose deck is the trial deck of the same cell, from the
/// characterisation's own bracket, or with `nominal` from each side state's sample bracket about its given
/// value; the largest over the side states, and each state's value and reference
pub fn ngspice_constraint(
    session: &Mutex<Session>,
    setup: &Setup,
    spec: &ConstraintSpec,
    rising: bool,
    related: f64,
    constrained: f64,
    nominal: Option<&[StateResult]>,
) -> Result<(Bisection, Vec<StateResult>)> {
    let trial = |stimulus: &TrialStimulus, output: &str| {
        ngspice_trial(&mut *lock(session)?, setup, stimulus, output)
    };
    ngspice_bisection(setup, spec, rising, related, constrained, nominal, &trial)
}

/// The reference points of one cell, or an error naming a cell with none
pub fn points_of(cell: &str) -> Result<Vec<ReferencePoint>> {
    let points: Vec<ReferencePoint> = REFERENCE.iter().copied().filter(|point| point.cell == cell).collect();
    if points.is_empty() {
        bail!("{} is not a reference cell of verify sigma", cell);
    }
    Ok(points)
}

/// Both sides' nominal values of one point, and each side state's nominal constraint and reference per side
struct Nominal {
    values: Vec<SampleValue>,
    solver_states: Vec<Option<Vec<StateResult>>>,
    ngspice_states: Vec<Option<Vec<StateResult>>>,
}

/// The ngspice side of a sample's bisection: each side state's bracket about the solver's nominal value, the
/// same as the solver's own, and the pushout allowance of ngspice's own nominal reference
fn ngspice_bracket(solver: Option<&[StateResult]>, ngspice: Option<&[StateResult]>) -> Result<Vec<StateResult>> {
    let (Some(solver), Some(ngspice)) = (solver, ngspice) else {
        bail!("no nominal side states to bracket about");
    };
    if solver.len() != ngspice.len() {
        bail!("the solver has {} nominal side states and ngspice {}", solver.len(), ngspice.len());
    }
    Ok(solver.iter().zip(ngspice).map(|(solver, ngspice)| StateResult { value: solver.value, reference: ngspice.reference, binding: None }).collect())
}

/// One side's figures of every point, in the order of the points and their figures
fn figures_of(points: &[ReferencePoint], mut measure: impl FnMut(usize, &ReferencePoint) -> Result<Vec<f64>>) -> Vec<Value> {
    let mut out = Vec::new();
    for (index, point) in points.iter().enumerate() {
        match measure(index, point) {
            Ok(values) => out.extend(values.into_iter().map(Ok)),
            Err(error) => out.extend(point.figures().iter().map(|_| Err(format!("{:#}", error)))),
        }
    }
    out
}

fn constraint_spec<'s>(setup: &'s Setup, pin: &str, timing_type: &str) -> Result<&'s ConstraintSpec> {
    setup
        .spec
        .constraints
        .iter()
        .find(|spec| spec.pin == pin && spec.timing_type == timing_type)
        .with_context(|| format!("{} has no {} of {}", setup.spec.name, timing_type, pin))
}

fn solver_point(setup: &Setup, point: &ReferencePoint, variation: &Variation, nominal: Option<&[StateResult]>) -> Result<(Vec<f64>, Option<Vec<StateResult>>)> {
    match point.place {
        Place::Delay { related, rising } => {
            let arc = setup.spec.arcs.iter().find(|arc| arc.related == related).with_context(|| format!("no arc from {}", related))?;
            let edge = setup.run_edge(&arc.name(), &arc.pin, rising, arc.plan(rising), DELAY_SLEW, DELAY_LOAD, variation)?;
            Ok((vec![edge.delay, edge.slew], None))
        }
        Place::Constraint { pin, timing_type, rising } => {
            let spec = constraint_spec(setup, pin, timing_type)?;
            let found = setup.constraint_sample(spec, rising, RELATED_SLEW, CONSTRAINED_SLEW, LOAD, variation, nominal)?;
            Ok((vec![found.value], Some(found.states)))
        }
    }
}

fn ngspice_point(session: &Mutex<Session>, setup: &Setup, point: &ReferencePoint, nominal: Option<&[StateResult]>) -> Result<(Vec<f64>, Option<Vec<StateResult>>)> {
    match point.place {
        Place::Delay { related, rising } => {
            let edge = ngspice_edge(session, setup, related, rising, DELAY_SLEW, DELAY_LOAD)?;
            Ok((vec![edge.delay, edge.slew], None))
        }
        Place::Constraint { pin, timing_type, rising } => {
            let spec = constraint_spec(setup, pin, timing_type)?;
            let (found, states) = ngspice_constraint(session, setup, spec, rising, RELATED_SLEW, CONSTRAINED_SLEW, nominal)?;
            Ok((vec![found.value], Some(states)))
        }
    }
}

/// Print the draws again after the runs, whose restarts rebuild the circuit, and name every value that moved
fn draws_kept(session: &Mutex<Session>, queries: &[Query], printed: &Printout, cell: &str, sample: usize) -> Result<Vec<String>> {
    let after = print_in_session(&mut *lock(session)?, queries)?;
    Ok(moved_draws(printed, &after, cell, sample))
}

/// Every printed draw that differs after the runs, or is missing from the second printout
fn moved_draws(printed: &Printout, after: &Printout, cell: &str, sample: usize) -> Vec<String> {
    let mut out = Vec::new();
    for (device, parameters) in printed {
        for (parameter, value) in parameters {
            match after.get(device).and_then(|values| values.get(parameter)) {
                Some(again) if again == value => {}
                again => out.push(format!("{} sample {}: {} {} was {:e} before the runs and {:?} after", cell, sample, device, parameter.name(), value, again)),
            }
        }
    }
    out
}

/// The nominal run of every point on both sides, and the nominal printout of the draws
fn nominal(setup: &Setup, points: &[ReferencePoint], queries: &[Query], folder: &Path) -> Result<(Nominal, Printout, TrialCounts)> {
    let nominal = Variation::nominal();
    let mut solver_states = vec![None; points.len()];
    let solver = figures_of(points, |index, point| {
        let (values, states) = solver_point(setup, point, &nominal, None)?;
        solver_states[index] = states;
        Ok(values)
    });
    let deck = restart_deck(&draw_deck(setup.spec, setup.cell, setup.supply, None)?, setup.spec, setup.cell)?;
    let session = Mutex::new(Session::start(&deck, folder)?);
    let printout = print_in_session(&mut *lock(&session)?, queries)?;
    let mut ngspice_states = vec![None; points.len()];
    let ngspice = figures_of(points, |index, point| {
        let (values, states) = ngspice_point(&session, setup, point, None)?;
        ngspice_states[index] = states;
        Ok(values)
    });
    let kept = draws_kept(&session, queries, &printout, &setup.spec.name, 0)?;
    if let Some(change) = kept.first() {
        bail!("{}", change);
    }
    let values = solver.into_iter().zip(ngspice).map(|(solver, ngspice)| SampleValue { sample: 0, solver, ngspice }).collect();
    let trials = lock(&session)?.trials;
    Ok((Nominal { values, solver_states, ngspice_states }, printout, trials))
}

/// One sample in a worker's session: the circuit rebuilt with the sample's seed and its draws printed, the
/// solver's run of every point with the printed shifts, then ngspice's run of the same points on those draws
#[allow(clippy::too_many_arguments)]
fn one_sample(
    setup: &Setup,
    points: &[ReferencePoint],
    queries: &[Query],
    base: &Printout,
    nominal: &Nominal,
    sample: usize,
    stored: &Shifts,
    joints: &Joints,
    session: &Mutex<Session>,
) -> Result<(Vec<SampleValue>, Vec<String>, [f64; 2])> {
    let started = Instant::now();
    {
        let mut session = lock(session)?;
        session.seed = Some(seed(&setup.cell.name, sample)?);
        session.settled = None;
        session.rebuild()?;
    }
    let printout = print_in_session(&mut *lock(session)?, queries)?;
    let printed = shifts(queries, &printout, base)?;
    let mut draw_failures = compare_draws(&setup.spec.name, sample, &printed, stored, DRAW_SLACK);

    // run the solver while the deck waits
    let solving = Instant::now();
    let variation = Variation::prepare(setup.cell, setup.tables, stored, joints)?;
    let solver = figures_of(points, |index, point| Ok(solver_point(setup, point, &variation, nominal.solver_states[index].as_deref())?.0));
    let solver_seconds = solving.elapsed().as_secs_f64();
    let ngspice = figures_of(points, |index, point| {
        let bracket = match point.place {
            Place::Constraint { .. } => Some(ngspice_bracket(nominal.solver_states[index].as_deref(), nominal.ngspice_states[index].as_deref())?),
            Place::Delay { .. } => None,
        };
        Ok(ngspice_point(session, setup, point, bracket.as_deref())?.0)
    });
    draw_failures.extend(draws_kept(session, queries, &printout, &setup.spec.name, sample)?);
    let ngspice_seconds = started.elapsed().as_secs_f64() - solver_seconds;
    let values = solver.into_iter().zip(ngspice).map(|(solver, ngspice)| SampleValue { sample, solver, ngspice }).collect();
    Ok((values, draw_failures, [ngspice_seconds, solver_seconds]))
}

/// Every reference point of one cell, nominal and on each sample's draws, from both sides
pub fn verify_sigma(setup: &Setup, samples: usize, stored: &Draws, runs: &Path, progress: bool) -> Result<SigmaReport> {
    let started = Instant::now();
    let points = points_of(&setup.spec.name)?;
    let queries = queries(setup.cell)?;
    let folder = runs.join("verify-sigma").join(setup.spec.name.trim_start_matches("sky130_fd_sc_hd__"));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("clearing {}", folder.display()))?;
    }
    if progress {
        eprintln!("verify sigma: {} nominal, {} points on {} samples", setup.spec.name, points.len(), samples);
    }
    let stored = cell_samples(stored, setup.cell, samples)?;
    let joints = Variation::joints(setup.cell, setup.tables, &stored, &folder.join("joint"))?;
    let (nominal, base, nominal_trials) = nominal(setup, &points, &queries, &folder.join("nominal"))?;
    let restarted = AtomicUsize::new(nominal_trials.restarted);
    let whole = AtomicUsize::new(nominal_trials.whole);

    // Keep one tt_mm session a worker and rebuild it with each sample's seed. A session whose sample failed
    // is dropped, and a worker that finds none loads one in a folder of its own.
    let deck = restart_deck(&unseeded_draw_deck(setup.spec, setup.cell, setup.supply)?, setup.spec, setup.cell)?;
    let slots: Vec<Mutex<Option<Session>>> = (0..rayon::current_num_threads().max(1)).map(|_| Mutex::new(None)).collect();
    let loads = AtomicUsize::new(1);
    let done = AtomicUsize::new(0);
    let results: Vec<(usize, Result<(Vec<SampleValue>, Vec<String>, [f64; 2])>)> = stored
        .par_iter()
        .zip(&joints)
        .map(|((sample, shifts), joints)| {
            let sample = *sample;
            let slot = &slots[rayon::current_thread_index().unwrap_or(0) % slots.len()];
            let kept = slot.lock().unwrap_or_else(PoisonError::into_inner).take();
            let session = match kept {
                Some(session) => Ok(session),
                None => Session::start(&deck, &folder.join(format!("session-{}", loads.fetch_add(1, Ordering::Relaxed)))),
            };
            let result = session.and_then(|session| {
                let before = session.trials;
                let session = Mutex::new(session);
                let result = one_sample(setup, &points, &queries, &base, &nominal, sample, shifts, joints, &session);
                if let Ok(session) = lock(&session) {
                    restarted.fetch_add(session.trials.restarted - before.restarted, Ordering::Relaxed);
                    whole.fetch_add(session.trials.whole - before.whole, Ordering::Relaxed);
                }
                if result.is_ok() {
                    if let Ok(session) = session.into_inner() {
                        slot.lock().unwrap_or_else(PoisonError::into_inner).get_or_insert(session);
                    }
                }
                result
            });
            let count = done.fetch_add(1, Ordering::Relaxed) + 1;
            if progress {
                eprintln!("verify sigma: {}/{} samples", count, samples);
            }
            (sample, result)
        })
        .collect();

    // gather each figure across the samples
    drop(slots);
    let trials = TrialCounts { restarted: restarted.load(Ordering::Relaxed), whole: whole.load(Ordering::Relaxed) };
    let mut report = SigmaReport { samples, model_loads: loads.load(Ordering::Relaxed), trials, ..Default::default() };
    let mut index = 0;
    for point in &points {
        for figure in point.figures() {
            report.figures.push(FigureCheck {
                cell: setup.spec.name.clone(),
                point: point.label(),
                figure: *figure,
                nominal: nominal.values[index].clone(),
                samples: Vec::new(),
            });
            index += 1;
        }
    }
    for (sample, result) in results {
        match result {
            Ok((values, draw_failures, seconds)) => {
                report.ngspice_seconds.push(seconds[0]);
                report.solver_seconds.push(seconds[1]);
                report.draws_compared += queries.len();
                report.draw_failures.extend(draw_failures);
                for (figure, value) in report.figures.iter_mut().zip(values) {
                    figure.samples.push(value);
                }
            }
            Err(error) => report.failures.push(format!("{} sample {}: {:#}", setup.spec.name, sample, error)),
        }
    }
    report.seconds = started.elapsed().as_secs_f64();
    Ok(report)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn value(solver: f64, ngspice: f64, sample: usize) -> SampleValue {
        SampleValue { sample, solver: Ok(solver), ngspice: Ok(ngspice) }
    }

    /// A figure whose solver samples are ngspice's scaled about their mean
    fn figure(ngspice: &[f64], scale: f64, offset: f64) -> FigureCheck {
        let mean = ngspice.iter().sum::<f64>() / ngspice.len() as f64;
        FigureCheck {
            cell: "sky130_fd_sc_hd__dlxtn_1".to_string(),
            point: "D to output rise".to_string(),
            figure: Figure::Delay,
            nominal: value(mean + offset, mean, 0),
            samples: ngspice.iter().enumerate().map(|(k, v)| value(mean + scale * (v - mean) + offset, *v, k + 1)).collect(),
        }
    }

    fn spread(count: usize, centre: f64, step: f64) -> Vec<f64> {
        (0..count).map(|k| centre + step * (k as f64 - (count as f64 - 1.0) / 2.0)).collect()
    }

    #[test]
    fn sigma_against_a_hand_calculation() {
        // 1, 2, 3, 4 ps: mean 2.5, squares 5, over 3, root 1.2910 ps
        let got = sigma(&[1e-12, 2e-12, 3e-12, 4e-12]).unwrap();
        assert!((got - 1.290994449e-12).abs() < 1e-21, "{}", got);
        assert!(sigma(&[1e-12]).is_none());
        assert!(sigma(&[1e-12, f64::NAN]).is_none());
    }

    #[test]
    fn sample_bound_just_inside_and_past() {
        println!("share of ngspice's value above 40 ps, floor of 2 ps under it");
        for (ngspice, limit) in [(200e-12, 10e-12), (20e-12, 2e-12), (-150e-12, 7.5e-12)] {
            for sign in [1.0, -1.0] {
                assert!(value(ngspice + sign * 0.999 * limit, ngspice, 1).ratio().unwrap() <= 1.0);
                assert!(value(ngspice + sign * 1.001 * limit, ngspice, 1).ratio().unwrap() > 1.0);
            }
        }
    }

    #[test]
    fn sigma_bound_just_inside_and_past() {
        // ngspice sigma 10 ps: bound 2 ps, so solver sigma 11.99 ps passes and 12.01 ps fails
        let ngspice = spread(100, 200e-12, 10e-12 / 29.011491975882016);
        let base = sigma(&ngspice).unwrap();
        println!("ngspice sigma {:.4} ps", base * 1e12);
        for (scale, passes) in [(1.1999, true), (1.2001, false), (0.8001, true), (0.7999, false)] {
            let check = figure(&ngspice, scale, 0.0);
            let error = check.sigma_error().unwrap();
            println!("  solver at {} times: {:.4} of the sigma bound", scale, error);
            assert_eq!(error <= 1.0, passes);
        }
        println!("under 5 ps of sigma the 1 ps floor holds");
        let narrow = spread(100, 200e-12, 2e-12 / 29.011491975882016);
        assert!(figure(&narrow, 1.49, 0.0).sigma_error().unwrap() <= 1.0);
        assert!(figure(&narrow, 1.51, 0.0).sigma_error().unwrap() > 1.0);
    }

    #[test]
    fn worst_sample_in_either_order() {
        let small = value(101e-12, 100e-12, 1);
        let large = value(104e-12, 100e-12, 2);
        let other = value(99.5e-12, 100e-12, 3);

        // put the worst first, in the middle and last, with the two lesser samples in both orders
        for at in 0..3 {
            for lesser in [[small.clone(), other.clone()], [other.clone(), small.clone()]] {
                let mut samples = lesser.to_vec();
                samples.insert(at, large.clone());
                let order: Vec<usize> = samples.iter().map(|sample| sample.sample).collect();
                let check = FigureCheck { samples, ..figure(&[1e-12, 2e-12], 1.0, 0.0) };
                println!("samples in order {:?}: worst {}", order, check.worst().unwrap().sample);
                assert_eq!(check.worst().unwrap().sample, 2);
            }
        }
        println!("a failed sample is no worst, and fails the figure");
        let broken = SampleValue { sample: 4, solver: Err("Newton failed".to_string()), ngspice: Ok(1e-12) };
        let check = FigureCheck { samples: vec![small.clone(), broken], ..figure(&[1e-12, 2e-12], 1.0, 0.0) };
        assert_eq!(check.worst().unwrap().sample, 1);
        assert!(check.failures(2).iter().any(|reason| reason.contains("Newton failed")));
    }

    #[test]
    fn missing_samples_and_offsets_fail() {
        let ngspice = spread(10, 200e-12, 1e-12);
        let clean = figure(&ngspice, 1.0, 0.0);
        assert!(clean.failures(10).is_empty(), "{:?}", clean.failures(10));
        println!("one sample short fails");
        let mut short = clean.clone();
        short.samples.pop();
        assert!(!short.failures(10).is_empty());
        println!("a sample twice fails");
        let mut twice = clean.clone();
        twice.samples[1].sample = 1;
        assert!(!twice.failures(10).is_empty());
        println!("bounds run from 9.775 ps to 10.225 ps: 10.3 ps fails every sample and the nominal, 9.7 ps none");
        let past = figure(&ngspice, 1.0, 10.3e-12);
        assert!(past.failures(10).len() >= 11);
        let inside = figure(&ngspice, 1.0, 9.7e-12);
        assert!(inside.failures(10).is_empty(), "{:?}", inside.failures(10));
        println!("a report with no figures or too few samples fails");
        assert!(!SigmaReport::default().passed());
        let report = SigmaReport { figures: vec![clean.clone()], samples: 10, ..Default::default() };
        assert!(report.passed());
        let markdown = report.markdown();
        assert!(markdown.contains("| dlxtn_1 | D to output rise | delay |"), "{}", markdown);
    }

    /// The inverse normal by bisection of the error function's complement, enough for test scores
    fn normal_score(p: f64) -> f64 {
        let cdf = |x: f64| 0.5 * (1.0 + erf(x / std::f64::consts::SQRT_2));
        let (mut low, mut high) = (-10.0, 10.0);
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            if cdf(middle) < p {
                low = middle;
            } else {
                high = middle;
            }
        }
        0.5 * (low + high)
    }

    /// Abramowitz and Stegun 7.1.26, within 1.5e-7
    fn erf(x: f64) -> f64 {
        let t = 1.0 / (1.0 + 0.3275911 * x.abs());
        let poly = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 + t * 1.061405429))));
        let value = 1.0 - poly * (-x * x).exp();
        if x < 0.0 { -value } else { value }
    }

    #[test]
    fn a_linearised_tail_fails_sample_by_sample() {
        // ngspice's delay 200 ps / (1 - 0.15 z) against a solver that linearises it to 200 ps (1 + 0.15 z), on
        // the 100 normal scores: the plain sigmas lie within 20 %, the outer samples do not lie within 5 %
        let scores: Vec<f64> = (1..=100).map(|i| normal_score((i as f64 - 0.5) / 100.0)).collect();
        let check = FigureCheck {
            cell: "sky130_fd_sc_hd__dlxtn_1".to_string(),
            point: "D to output rise".to_string(),
            figure: Figure::Delay,
            nominal: value(200e-12, 200e-12, 0),
            samples: scores.iter().enumerate().map(|(k, z)| value(200e-12 * (1.0 + 0.15 * z), 200e-12 / (1.0 - 0.15 * z), k + 1)).collect(),
        };
        let ratio = check.sigma_ratio().unwrap();
        let worst = check.worst().unwrap();
        println!("sigma ratio {:.3}, worst sample {} at {:.2} of its bound", ratio, worst.sample, worst.ratio().unwrap());
        assert!(check.sigma_error().unwrap() <= 1.0, "the plain sigma alone would pass");
        assert!([1, 100].contains(&worst.sample) && worst.ratio().unwrap() > 2.5, "the outermost samples are the worst");
        let failures = check.failures(100);
        println!("{} of 100 samples outside their bound", failures.len());
        assert!(failures.iter().any(|reason| reason.contains("sample 100:")));
    }

    /// Evenly spread samples about a centre, scaled to a sigma (n - 1)
    fn spread_to(count: usize, centre: f64, target: f64) -> Vec<f64> {
        let base = spread(count, 0.0, 1.0);
        let scale = target / sigma(&base).unwrap();
        base.iter().map(|x| centre + scale * x).collect()
    }

    /// A figure of the given paired samples, nominal at ngspice's mean on both sides
    fn paired_figure(solver: &[f64], ngspice: &[f64]) -> FigureCheck {
        let mean = ngspice.iter().sum::<f64>() / ngspice.len() as f64;
        FigureCheck {
            cell: "sky130_fd_sc_hd__dlxtn_1".to_string(),
            point: "D to output fall".to_string(),
            figure: Figure::Slew,
            nominal: value(mean, mean, 0),
            samples: solver.iter().zip(ngspice).enumerate().map(|(k, (a, b))| value(*a, *b, k + 1)).collect(),
        }
    }

    /// Solver samples of a known correlation with ngspice's and the same sigma: ngspice's deviations times
    /// the correlation plus a component orthogonal to them and to the mean, of the same length
    fn correlated(ngspice: &[f64], target: f64) -> Vec<f64> {
        let n = ngspice.len() as f64;
        let mean = ngspice.iter().sum::<f64>() / n;
        let deviations: Vec<f64> = ngspice.iter().map(|v| v - mean).collect();
        let dot = |a: &[f64], b: &[f64]| a.iter().zip(b).map(|(a, b)| a * b).sum::<f64>();

        // remove the mean and the deviations from a sign pattern
        let pattern: Vec<f64> = (0..ngspice.len()).map(|k| [1.0, -1.0, -1.0, 1.0, 1.0][k % 5]).collect();
        let pattern_mean = pattern.iter().sum::<f64>() / n;
        let centred: Vec<f64> = pattern.iter().map(|p| p - pattern_mean).collect();
        let along = dot(&centred, &deviations) / dot(&deviations, &deviations);
        let orthogonal: Vec<f64> = centred.iter().zip(&deviations).map(|(p, d)| p - along * d).collect();

        // scale it to the deviations' length
        let scale = (dot(&deviations, &deviations) / dot(&orthogonal, &orthogonal)).sqrt();
        let across = (1.0 - target * target).sqrt();
        deviations.iter().zip(&orthogonal).map(|(d, e)| mean + target * d + across * scale * e).collect()
    }

    fn paired_reasons(check: &FigureCheck, expected: usize) -> Vec<String> {
        check.failures(expected).into_iter().filter(|reason| reason.contains("paired correlation")).collect()
    }

    #[test]
    fn correlation_and_slope_against_a_hand_calculation() {
        // ngspice 1, 2, 3, 4 ps and solver 2, 1, 4, 5 ps: means 2.5 and 3, deviations -1.5, -0.5, 0.5, 1.5 and
        // -1, -2, 1, 2, so Sxy = 1.5 + 1 + 0.5 + 3 = 6, Sxx = 5 and Syy = 10. The correlation is 6 / sqrt(50) =
        // 0.848528137423857, the slope of solver on ngspice 6 / 5 = 1.2, and that of ngspice on solver 0.6
        let ngspice = [1e-12, 2e-12, 3e-12, 4e-12];
        let solver = [2e-12, 1e-12, 4e-12, 5e-12];
        let found = correlation(&solver, &ngspice).unwrap();
        let fitted = slope(&solver, &ngspice).unwrap();
        println!("correlation {:.15}, slope {:.15}", found, fitted);
        assert!((found - 6.0 / 50f64.sqrt()).abs() < 1e-12, "{}", found);
        assert!((found - 0.848528137423857).abs() < 1e-12, "{}", found);
        assert!((fitted - 1.2).abs() < 1e-12, "{}", fitted);

        println!("the correlation is symmetric and the reverse slope is 0.6");
        assert!((correlation(&ngspice, &solver).unwrap() - found).abs() < 1e-12);
        assert!((slope(&ngspice, &solver).unwrap() - 0.6).abs() < 1e-12);

        println!("the figure gives the same over its samples");
        let check = paired_figure(&solver, &ngspice);
        assert!((check.paired_correlation().unwrap() - found).abs() < 1e-12);
        assert!((check.paired_slope().unwrap() - 1.2).abs() < 1e-12);
    }

    #[test]
    fn a_constant_solver_fails_the_paired_rule() {
        for count in [100, 30] {
            let ngspice = spread_to(count, 30e-12, 0.793e-12);
            let mean = ngspice.iter().sum::<f64>() / count as f64;
            let check = paired_figure(&vec![mean; count], &ngspice);
            let worst = check.worst().unwrap().ratio().unwrap();
            let error = check.sigma_error().unwrap();
            println!(
                "{} samples, ngspice sigma {:.3} ps, solver constant: worst sample {:.3} of its bound, sigma error {:.3} of its bound, slope {:.3}",
                count,
                check.sigmas().1.unwrap() * 1e12,
                worst,
                error,
                check.paired_slope().unwrap()
            );
            assert!(worst <= 1.0 && error <= 1.0, "the sample and sigma bounds alone would pass");
            assert_eq!(check.paired_slope().unwrap(), 0.0);
            assert!(check.paired_judged());
            let failures = check.failures(count);
            println!("  {:?}", failures);
            assert_eq!(failures.len(), 1, "{:?}", failures);
            assert!(failures[0].contains("no paired correlation, the solver samples do not vary"), "{:?}", failures);
        }
    }

    #[test]
    fn paired_bound_just_inside_and_past() {
        assert_eq!(paired_least(PAIRED_FULL_COUNT), PAIRED_LEAST_100);
        assert_eq!(paired_least(PAIRED_FULL_COUNT - 1), PAIRED_LEAST_30);
        assert_eq!(paired_least(30), PAIRED_LEAST_30);
        for (count, least) in [(100, PAIRED_LEAST_100), (30, PAIRED_LEAST_30)] {
            let ngspice = spread_to(count, 200e-12, 3e-12);
            for (target, passes) in [(least + 1e-6, true), (least - 1e-6, false)] {
                let check = paired_figure(&correlated(&ngspice, target), &ngspice);
                let found = check.paired_correlation().unwrap();
                println!(
                    "{} samples, built correlation {:.9}: computed {:.12}, slope {:.9}, sigma ratio {:.9}",
                    count,
                    target,
                    found,
                    check.paired_slope().unwrap(),
                    check.sigma_ratio().unwrap()
                );
                assert!((found - target).abs() < 1e-12, "{} against {}", found, target);
                let failures = check.failures(count);
                if passes {
                    assert!(failures.is_empty(), "{:?}", failures);
                } else {
                    assert_eq!(failures.len(), 1, "{:?}", failures);
                    assert!(failures[0].contains("paired correlation") && failures[0].contains(&format!("under {}", least)), "{:?}", failures);
                }
            }
        }
    }

    #[test]
    fn paired_floor_just_under_and_past() {
        for (target, judged) in [(0.499e-12, false), (0.501e-12, true)] {
            let ngspice = spread_to(100, 30e-12, target);
            let check = paired_figure(&correlated(&ngspice, 0.0), &ngspice);
            let found = check.paired_correlation().unwrap();
            let failures = check.failures(100);
            println!("ngspice sigma {:.4} ps, uncorrelated solver at {:.2e}: judged {}, {:?}", check.sigmas().1.unwrap() * 1e12, found, check.paired_judged(), failures);
            assert!(found.abs() < 1e-12);
            assert_eq!(check.paired_judged(), judged);
            if judged {
                assert_eq!(failures.len(), 1, "{:?}", failures);
                assert!(failures[0].contains("paired correlation"), "{:?}", failures);
                assert!(check.paired_note().is_none());
            } else {
                assert!(failures.is_empty(), "{:?}", failures);
                assert_eq!(check.paired_note().unwrap(), "not judged, ngspice sigma under 0.5 ps");
                let report = SigmaReport { figures: vec![check.clone()], samples: 100, ..Default::default() };
                let markdown = report.markdown();
                for line in markdown.lines().filter(|line| line.starts_with("| dlxtn_1") || line.starts_with("- dlxtn_1")) {
                    println!("  {}", line);
                }
                assert!(report.passed());
                assert!(markdown.contains("(not judged)"), "{}", markdown);
                assert!(markdown.contains("dlxtn_1 D to output fall slew: not judged, ngspice sigma under 0.5 ps"), "{}", markdown);
            }
        }
    }

    #[test]
    fn a_missing_sample_or_a_nan_fails_the_paired_rule() {
        let ngspice = spread_to(100, 200e-12, 3e-12);
        let clean = paired_figure(&correlated(&ngspice, 0.95), &ngspice);
        assert!(clean.failures(100).is_empty(), "{:?}", clean.failures(100));

        println!("a failed solver sample");
        let mut failed = clean.clone();
        failed.samples[4].solver = Err("Newton failed".to_string());
        let reasons = paired_reasons(&failed, 100);
        println!("  {:?}", reasons);
        assert!(reasons.iter().any(|reason| reason.contains("no paired correlation, sample 5 lacks a value")));

        println!("a failed ngspice sample leaves ngspice's sigma unknown, and the rule still judges");
        let mut failed = clean.clone();
        failed.samples[7].ngspice = Err("no crossing".to_string());
        assert!(failed.paired_judged());
        let reasons = paired_reasons(&failed, 100);
        println!("  {:?}", reasons);
        assert!(reasons.iter().any(|reason| reason.contains("no paired correlation, sample 8 lacks a value")));

        println!("a sample short");
        let mut short = clean.clone();
        short.samples.pop();
        let reasons = paired_reasons(&short, 100);
        println!("  {:?}", reasons);
        assert!(reasons.iter().any(|reason| reason.contains("no paired correlation over 99 samples of 100")));

        for side in ["solver", "ngspice"] {
            println!("a NaN on the {} side", side);
            let mut nan = clean.clone();
            if side == "solver" {
                nan.samples[10].solver = Ok(f64::NAN);
            } else {
                nan.samples[10].ngspice = Ok(f64::NAN);
            }
            assert!(nan.paired_judged());
            let reasons = paired_reasons(&nan, 100);
            println!("  {:?}", reasons);
            assert!(reasons.iter().any(|reason| reason.contains(&format!("no paired correlation, one of the {} values is not finite", side))));
        }

        println!("ngspice samples that do not vary");
        let flat = paired_figure(&ngspice, &vec![200e-12; 100]);
        let reasons = paired_reasons(&flat, 100);
        println!("  {:?}", reasons);
        assert!(reasons.is_empty(), "ngspice sigma 0 is under the floor");
        assert!(correlation(&ngspice, &vec![200e-12; 100]).unwrap_err().contains("ngspice samples do not vary"));
    }

    #[test]
    fn printed_draws_must_match_the_stored() {
        use crate::variation::{Shift, Shifts};
        let stored: Shifts = [("X0".to_string(), Shift { delvto: 0.01, voff: 0.0, toxe: 0.0 }), ("X16".to_string(), Shift { delvto: 0.002, voff: -0.03, toxe: 0.01 })].into_iter().collect();
        assert!(compare_draws("c", 1, &stored, &stored, 1e-6).is_empty());
        let mut moved = stored.clone();
        moved.get_mut("X16").unwrap().voff += 1.1e-6;
        assert_eq!(compare_draws("c", 1, &moved, &stored, 1e-6).len(), 1);
        let mut fewer = stored.clone();
        fewer.remove("X0");
        assert_eq!(compare_draws("c", 1, &fewer, &stored, 1e-6).len(), 1);
        assert_eq!(compare_draws("c", 1, &stored, &fewer, 1e-6).len(), 1);
    }

    #[test]
    fn draws_that_move_over_the_runs_fail() {
        use crate::variation::Parameter;
        let printed: Printout = [("X2".to_string(), [(Parameter::Delvto, -9.77022223008e-3)].into_iter().collect()), ("X16".to_string(), [(Parameter::Voff, 2.5e-3)].into_iter().collect())].into_iter().collect();
        assert!(moved_draws(&printed, &printed, "c", 1).is_empty());
        println!("a draw moved in its last digit, in either printout, and a device missing after the runs");
        let mut moved = printed.clone();
        *moved.get_mut("X2").unwrap().get_mut(&Parameter::Delvto).unwrap() = -9.77022223009e-3;
        assert_eq!(moved_draws(&printed, &moved, "c", 1).len(), 1);
        assert_eq!(moved_draws(&moved, &printed, "c", 1).len(), 1);
        let mut fewer = printed.clone();
        fewer.remove("X16");
        let missing = moved_draws(&printed, &fewer, "c", 1);
        println!("{}", missing[0]);
        assert_eq!(missing.len(), 1);
    }

    #[test]
    fn reference_points_name_real_arcs_and_constraints() {
        for cell in ["dlxtn_1", "dlclkp_1"] {
            let spec = crate::arcs::default_cells(&[cell.to_string()]).unwrap().remove(0);
            let points = points_of(&spec.name).unwrap();
            println!("{}: {} reference points", spec.name, points.len());
            let mut kinds = std::collections::BTreeSet::new();
            for point in points {
                match point.place {
                    Place::Delay { related, rising } => {
                        let arc = spec.arcs.iter().find(|arc| arc.related == related).unwrap();
                        let _ = arc.plan(rising);
                    }
                    Place::Constraint { pin, timing_type, rising } => {
                        let found = spec.constraints.iter().find(|c| c.pin == pin && c.timing_type == timing_type).unwrap();
                        assert!(found.plan(rising).is_some());
                        kinds.insert(timing_type);
                    }
                }
            }
            assert_eq!(kinds.len(), 3, "setup, hold and pulse width");
            let edges = spec.arcs.iter().map(|arc| arc.rise.is_some() as usize + arc.fall.is_some() as usize).sum::<usize>();
            let delays = REFERENCE.iter().filter(|point| point.cell == spec.name && matches!(point.place, Place::Delay { .. })).count();
            assert_eq!(delays, edges, "every delay arc and edge");
        }
        assert!(points_of("sky130_fd_sc_hd__nokit_1").is_err());
    }
}
