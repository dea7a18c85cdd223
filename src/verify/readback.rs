//! Early, late and plain sigma read back from the written Liberty

use super::sigma::{Figure, Place, ReferencePoint, SigmaReport, CONSTRAINED_SLEW, DELAY_LOAD, DELAY_SLEW, RELATED_SLEW, SIGMA_FLOOR, SIGMA_SHARE};
use crate::arcs::CellSpec;
use crate::liberty::header::TableLookup;
use crate::sigma::{choose, ArcKey, Choice, SigmaRow, Status};
use crate::stats::{departure, fit_point, moments, ArcShape, TailFit, SHAPE_LIMITS};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;

/// Header of the file of ngspice's reference samples
pub const REFERENCE_HEADER: &str = "cell,point,figure,sample,ngspice,solver";

/// A fresh ngspice sample must give the committed reference's value of the same draw this closely: the same
/// deck on the same draws, so only a bisection's rounding may differ
pub const REPRODUCE: f64 = 0.1e-12;

/// Order rule: three times the largest paired difference between the Liberty's late minus early and ngspice's,
/// over the reference points of dlxtn_1 and dlclkp_1 in the clean 100-sample run of 2026-12-21 (doc/verify_sigma.md)
pub const ORDER_THRESHOLD: f64 = 0.39e-12;

/// ngspice's and the solver's samples of every reference figure, sample 0 being the nominal run
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Reference {
    pub figures: BTreeMap<(String, String, String), BTreeMap<usize, (f64, f64)>>,
}

impl Reference {
    /// The samples of a fresh run; every figure needs every value
    pub fn of(report: &SigmaReport) -> Result<Reference> {
        let mut reference = Reference::default();
        for figure in &report.figures {
            let mut values = BTreeMap::new();
            for sample in std::iter::once(&figure.nominal).chain(&figure.samples) {
                let (Ok(ngspice), Ok(solver)) = (&sample.ngspice, &sample.solver) else {
                    bail!("{} {} {} sample {} has no value on both sides", figure.cell, figure.point, figure.figure.name(), sample.sample);
                };
                values.insert(sample.sample, (*ngspice, *solver));
            }
            reference.figures.insert((figure.cell.clone(), figure.point.clone(), figure.figure.name().to_string()), values);
        }
        Ok(reference)
    }

    pub fn csv(&self) -> String {
        let mut out = String::from(REFERENCE_HEADER);
        out.push('\n');
        for ((cell, point, figure), values) in &self.figures {
            for (sample, (ngspice, solver)) in values {
                let _ = writeln!(out, "{},{},{},{},{:e},{:e}", cell, point, figure, sample, ngspice, solver);
            }
        }
        out
    }

    pub fn parse(text: &str) -> Result<Reference> {
        let mut lines = text.lines();
        if lines.next().map(str::trim_end) != Some(REFERENCE_HEADER) {
            bail!("the reference file does not start with {}", REFERENCE_HEADER);
        }
        let mut reference = Reference::default();
        for (index, line) in lines.enumerate() {
            let mut parse = || -> Result<()> {
                let fields: Vec<&str> = line.split(',').collect();
                if fields.len() != 6 || fields[..3].iter().any(|field| field.is_empty()) {
                    bail!("{} fields, not 6 with a cell, point and figure", fields.len());
                }
                if !["delay", "slew", "constraint"].contains(&fields[2]) {
                    bail!("figure '{}'", fields[2]);
                }
                let sample: usize = fields[3].parse().with_context(|| format!("sample '{}'", fields[3]))?;
                let value = |text: &str| -> Result<f64> {
                    let value: f64 = text.parse().with_context(|| format!("'{}' is not a number", text))?;
                    if !value.is_finite() {
                        bail!("{} is not finite", text);
                    }
                    Ok(value)
                };
                let pair = (value(fields[4])?, value(fields[5])?);
                let entry = reference.figures.entry((fields[0].to_string(), fields[1].to_string(), fields[2].to_string())).or_default();
                if entry.insert(sample, pair).is_some() {
                    bail!("sample {} is given twice", sample);
                }
                Ok(())
            };
            parse().with_context(|| format!("line {}", index + 2))?;
        }
        if reference.figures.is_empty() {
            bail!("the reference file holds no figure");
        }
        for ((cell, point, figure), values) in &reference.figures {
            let numbers: Vec<usize> = values.keys().copied().collect();
            if numbers != (0..numbers.len()).collect::<Vec<_>>() {
                bail!("{} {} {} lacks a sample between 0 and {}", cell, point, figure, numbers.len() - 1);
            }
        }
        Ok(reference)
    }

    /// ngspice's samples 1 to n and its nominal value of one figure
    fn ngspice(&self, cell: &str, point: &str, figure: &str) -> Option<(f64, Vec<f64>)> {
        let values = self.figures.get(&(cell.to_string(), point.to_string(), figure.to_string()))?;
        Some((values.get(&0)?.0, values.iter().filter(|(sample, _)| **sample > 0).map(|(_, pair)| pair.0).collect()))
    }
}

/// Where a fresh run's ngspice values differ from the committed reference's on the same draws
pub fn compare_reference(report: &SigmaReport, reference: &Reference) -> Vec<String> {
    let mut out = Vec::new();
    for figure in &report.figures {
        let name = format!("{} {} {}", figure.cell, figure.point, figure.figure.name());
        let Some(values) = reference.figures.get(&(figure.cell.clone(), figure.point.clone(), figure.figure.name().to_string())) else {
            out.push(format!("{}: the committed reference has no such figure", name));
            continue;
        };
        for sample in std::iter::once(&figure.nominal).chain(&figure.samples) {
            match (&sample.ngspice, values.get(&sample.sample)) {
                (Ok(fresh), Some((committed, _))) if (fresh - committed).abs() <= REPRODUCE => {}
                (Ok(fresh), Some((committed, _))) => out.push(format!("{} sample {}: ngspice gives {:.4} ps against the committed {:.4} ps, beyond {:.1} ps", name, sample.sample, fresh * 1e12, committed * 1e12, REPRODUCE * 1e12)),
                (Err(error), _) => out.push(format!("{} sample {}: ngspice has no value ({})", name, sample.sample, error)),
                (_, None) => out.push(format!("{} sample {}: the committed reference lacks it", name, sample.sample)),
            }
        }
    }
    out
}

/// The interval of an axis that a value falls in, the first or last one beyond its ends, as OpenSTA takes it
fn interval(axis: &[f64], value: f64) -> usize {
    if axis.len() < 2 {
        return 0;
    }
    let mut index = 0;
    while index + 2 < axis.len() && value >= axis[index + 1] {
        index += 1;
    }
    index
}

fn linear(axis: &[f64], at: usize, value: f64, low: f64, high: f64) -> f64 {
    if axis.len() < 2 {
        return low;
    }
    let share = (value - axis[at]) / (axis[at + 1] - axis[at]);
    low + share * (high - low)
}

/// A table's value at a point, linear in each axis inside and extrapolated from the end intervals outside
pub fn interpolate(index_1: &[f64], index_2: &[f64], values: &[Vec<f64>], x: f64, y: Option<f64>) -> Result<f64> {
    let columns = index_2.len().max(1);
    if index_1.is_empty() || values.len() != index_1.len() || values.iter().any(|row| row.len() != columns) {
        bail!("the table does not fill its {} by {} index", index_1.len(), columns);
    }
    if index_1.windows(2).any(|pair| !(pair[1] > pair[0])) || index_2.windows(2).any(|pair| !(pair[1] > pair[0])) {
        bail!("an index does not rise");
    }
    let i = interval(index_1, x);
    let i_next = (i + 1).min(index_1.len() - 1);
    let value = match (index_2.is_empty(), y) {
        (true, None) => linear(index_1, i, x, values[i][0], values[i_next][0]),
        (false, Some(y)) => {
            let j = interval(index_2, y);
            let j_next = (j + 1).min(index_2.len() - 1);
            let low = linear(index_2, j, y, values[i][j], values[i][j_next]);
            let high = linear(index_2, j, y, values[i_next][j], values[i_next][j_next]);
            linear(index_1, i, x, low, high)
        }
        _ => bail!("the point has {} axes where the table has {}", if y.is_some() { 2 } else { 1 }, if index_2.is_empty() { 1 } else { 2 }),
    };
    if !value.is_finite() {
        bail!("the table gives {}", value);
    }
    Ok(value)
}

/// The timing group of a written cell that a sigma table belongs to
pub struct TimingGroup<'a> {
    pub cell: &'a str,
    pub pin: &'a str,
    pub related: &'a str,
    pub timing_type: &'a str,
    pub when: Option<&'a str>,
}

/// A written sigma table of one kind and sigma type in one timing group, interpolated as OpenSTA does; a table
/// that is missing or written twice fails
pub fn sigma_at(tables: &[TableLookup], group: &TimingGroup, kind: &str, sigma_type: &str, at: (f64, Option<f64>)) -> Result<f64> {
    let found: Vec<&TableLookup> = tables
        .iter()
        .filter(|table| {
            table.cell == group.cell
                && table.pin == group.pin
                && table.related_pin == group.related
                && table.timing_type == group.timing_type
                && table.when.as_deref() == group.when
                && table.kind == kind
                && table.sigma_type.as_deref() == Some(sigma_type)
        })
        .collect();
    let when = group.when.map(|when| format!(" when {}", when)).unwrap_or_default();
    match found.as_slice() {
        [one] => interpolate(&one.index_1, &one.index_2, &one.values, at.0, at.1),
        [] => bail!("the Liberty has no {} {} table of {} to {}{}", sigma_type, kind, group.related, group.pin, when),
        _ => bail!("the Liberty has {} {} {} tables of {} to {}{}", found.len(), sigma_type, kind, group.related, group.pin, when),
    }
}

/// Early, late and plain sigma of one side at one reference point
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sigmas {
    pub early: f64,
    pub late: f64,
    pub plain: f64,
}

/// One figure of one reference point, read back and from ngspice
#[derive(Clone, Debug, PartialEq)]
pub struct ReadBack {
    pub cell: String,
    pub point: String,
    pub figure: Figure,
    pub liberty: Sigmas,
    pub ngspice: Sigmas,
    pub failures: Vec<String>,
    /// the table is left out of the written library and listed, so nothing is read back
    pub left_out: Option<String>,
}

impl ReadBack {
    /// Error over the 20 % or 1 ps bound of early, late and plain
    pub fn ratios(&self) -> [f64; 3] {
        let ratio = |liberty: f64, ngspice: f64| (liberty - ngspice).abs() / super::sigma::bound(ngspice, SIGMA_SHARE, SIGMA_FLOOR);
        [ratio(self.liberty.early, self.ngspice.early), ratio(self.liberty.late, self.ngspice.late), ratio(self.liberty.plain, self.ngspice.plain)]
    }

    /// Where ngspice's late and early differ by more than the threshold, the Liberty's must differ the same way
    pub fn order_applies(&self) -> bool {
        (self.ngspice.late - self.ngspice.early).abs() > ORDER_THRESHOLD
    }

    pub fn order_holds(&self) -> bool {
        !self.order_applies() || (self.liberty.late - self.liberty.early) * (self.ngspice.late - self.ngspice.early) > 0.0
    }

    pub fn problems(&self) -> Vec<String> {
        let mut out = self.failures.clone();
        if self.left_out.is_some() {
            return out;
        }
        let name = format!("{} {} {}", self.cell, self.point, self.figure.name());
        for (side, ratio) in ["early", "late", "plain"].iter().zip(self.ratios()) {
            if !(ratio <= 1.0) {
                out.push(format!("{}: {} sigma read back misses ngspice's by {:.2} of the 20 % or 1 ps bound", name, side, ratio));
            }
        }
        if !self.order_holds() {
            out.push(format!(
                "{}: ngspice's late minus early sigma is {:+.3} ps, past the order threshold of {:.1} ps, and the Liberty's is {:+.3} ps",
                name,
                (self.ngspice.late - self.ngspice.early) * 1e12,
                ORDER_THRESHOLD * 1e12,
                (self.liberty.late - self.liberty.early) * 1e12
            ));
        }
        out
    }
}

/// The Liberty tables and the per-point rows of one reference figure
struct Source {
    kind: String,
    pin: String,
    related: String,
    timing_type: Option<String>,
    when: Option<String>,
    arc: ArcKey,
    at: (f64, Option<f64>),
    /// the pending key and the reason of a table left out of the library
    left_out: Option<(String, String)>,
}

fn source(spec: &CellSpec, point: &ReferencePoint, figure: Figure) -> Result<Source> {
    let edge = |rising: bool| if rising { "rise" } else { "fall" };
    match point.place {
        Place::Delay { related, rising } => {
            let arc = spec.arcs.iter().find(|arc| arc.related == related).with_context(|| format!("{} has no arc from {}", spec.name, related))?;
            if !arc.states.is_empty() {
                bail!("{} {} has side states, which the read-back does not take", spec.name, arc.name());
            }
            let (kind, quantity) = match figure {
                Figure::Delay => (format!("cell_{}", edge(rising)), "delay"),
                Figure::Slew => (format!("{}_transition", edge(rising)), "slew"),
                Figure::Constraint => bail!("a delay point has no constraint figure"),
            };
            Ok(Source {
                kind,
                pin: arc.pin.clone(),
                related: arc.related.clone(),
                timing_type: Some(arc.timing_type.clone()),
                when: arc.when.clone(),
                arc: ArcKey { cell: spec.name.clone(), kind: "delay".into(), table: arc.name(), when: arc.when.clone(), rising, quantity: quantity.into() },
                at: (DELAY_SLEW, Some(DELAY_LOAD)),
                left_out: None,
            })
        }
        Place::Constraint { pin, timing_type, rising } => {
            let constraint = spec
                .constraints
                .iter()
                .find(|constraint| constraint.pin == pin && constraint.timing_type == timing_type)
                .with_context(|| format!("{} has no {} of {}", spec.name, timing_type, pin))?;
            let pulse = constraint.kind()? == crate::arcs::constraint::Kind::Pulse;
            Ok(Source {
                kind: format!("{}_constraint", edge(rising)),
                pin: constraint.pin.clone(),
                related: constraint.related.clone(),
                timing_type: Some(constraint.timing_type.clone()),
                when: constraint.when.clone(),
                arc: ArcKey { cell: spec.name.clone(), kind: "constraint".into(), table: constraint.name(), when: constraint.when.clone(), rising, quantity: "constraint".into() },
                at: (RELATED_SLEW, if pulse { None } else { Some(CONSTRAINED_SLEW) }),
                left_out: constraint.left_out(rising).map(|reason| (constraint.table_key(&spec.name, rising), reason.to_string())),
            })
        }
    }
}

/// The plain sigma and the arc shape of one sigma table from its per-point rows
fn table_rows(rows: &[SigmaRow], arc: &ArcKey) -> Result<(Vec<f64>, Vec<f64>, Vec<Vec<f64>>, Option<ArcShape>)> {
    let mine: Vec<&SigmaRow> = rows.iter().filter(|row| row.key.arc == *arc).collect();
    if mine.is_empty() {
        bail!("the per-point file has no rows of {}", arc.label());
    }
    let rows_count = mine.iter().map(|row| row.key.row).max().unwrap() + 1;
    let columns_count = mine.iter().map(|row| row.key.column.map_or(1, |column| column + 1)).max().unwrap();
    let one_axis = mine.iter().all(|row| row.key.column.is_none());
    let mut index_1 = vec![f64::NAN; rows_count];
    let mut index_2 = vec![f64::NAN; if one_axis { 0 } else { columns_count }];
    let mut values = vec![vec![f64::NAN; columns_count]; rows_count];
    let mut shape = None;
    for row in &mine {
        let column = row.key.column.unwrap_or(0);
        index_1[row.key.row] = row.axes.0;
        if let Some(axis) = row.axes.1 {
            index_2[column] = axis;
        }
        if row.status == Status::Failed {
            bail!("{} row {} failed: {}", arc.label(), row.key.row, row.reason);
        }
        values[row.key.row][column] = row.sigma.with_context(|| format!("{} row {} has no sigma", arc.label(), row.key.row))?;
        if let (Status::Ok, Some(mode), Some(late), Some(early)) = (row.status, row.mode_offset, row.late_shape, row.early_shape) {
            let at_limit = |shape: f64| shape <= SHAPE_LIMITS[0] || shape >= SHAPE_LIMITS[1];
            shape = Some(ArcShape { mode, late_shape: late, early_shape: early, late_at_limit: at_limit(late), early_at_limit: at_limit(early), pooled: 0, bandwidth: 0.0 });
        }
    }
    if index_1.iter().chain(&index_2).any(|value| value.is_nan()) || values.iter().flatten().any(|value| value.is_nan()) || mine.len() != rows_count * columns_count {
        bail!("the per-point file does not fill the grid of {}", arc.label());
    }
    Ok((index_1, index_2, values, shape))
}

/// Read back every reference figure of one cell and hold it to ngspice's statistics on the same draws. A table
/// left out of the library is not read back where `listed` finds its key, and fails where it does not.
pub fn read_back(spec: &CellSpec, points: &[ReferencePoint], tables: &[TableLookup], rows: &[SigmaRow], reference: &Reference, listed: impl Fn(&str) -> bool) -> Vec<ReadBack> {
    let mut out = Vec::new();
    let departed = crate::sigma::departed_of(rows);
    for point in points.iter().filter(|point| point.cell == spec.name) {
        for &figure in point.figures() {
            let mut check = ReadBack {
                cell: spec.name.clone(),
                point: point.label(),
                figure,
                liberty: Sigmas { early: f64::NAN, late: f64::NAN, plain: f64::NAN },
                ngspice: Sigmas { early: f64::NAN, late: f64::NAN, plain: f64::NAN },
                failures: Vec::new(),
                left_out: None,
            };
            let result = (|| -> Result<()> {
                let source = source(spec, point, figure)?;
                if let Some((key, reason)) = &source.left_out {
                    if !listed(key) {
                        bail!("{} is left out of the library ({}) and signoff/pending does not list it", key, reason);
                    }
                    check.left_out = Some(format!("{} is left out of the library and listed: {}", key, reason));
                    return Ok(());
                }
                let sigma_kind = crate::liberty::writer::sigma_kind(&source.kind).context("no sigma kind")?;

                // the Liberty's early and late at the point
                let table = |sigma_type: &str| -> Result<f64> {
                    let timing_type = source.timing_type.as_deref().context("the reference point has no timing type")?;
                    let group = TimingGroup { cell: &spec.name, pin: &source.pin, related: &source.related, timing_type, when: source.when.as_deref() };
                    sigma_at(tables, &group, sigma_kind, sigma_type, source.at)
                };
                let (index_1, index_2, plain, shape) = table_rows(rows, &source.arc)?;
                check.liberty = Sigmas { early: table("early")?, late: table("late")?, plain: interpolate(&index_1, &index_2, &plain, source.at.0, source.at.1)? };

                // ngspice's figures with the arc's shape
                let (nominal, samples) = reference.ngspice(&spec.name, &check.point, figure.name()).with_context(|| format!("the reference has no ngspice samples of {} {}", check.point, figure.name()))?;
                let shape = shape.with_context(|| format!("the per-point file gives no shape of {}", source.arc.label()))?;
                let fit = fit_point(&samples, nominal, &shape).context("ngspice's samples")?;
                let figures = moments(&samples)?;
                let (early, late) = branch_sigmas(choose(figures.jarque_bera, &departure(&samples, &fit, &shape)?, departed.contains(&source.arc)), &fit, nominal)?;
                check.ngspice = Sigmas { early, late, plain: figures.sigma };
                Ok(())
            })();
            if let Err(error) = result {
                check.failures.push(format!("{} {} {}: {:#}", spec.name, check.point, figure.name(), error));
            }
            out.push(check);
        }
    }
    out
}

/// Early and late of ngspice's samples on the library's branch. A branch that needs tail samples fails,
/// because the reference holds none.
fn branch_sigmas(choice: Choice, fit: &TailFit, nominal: f64) -> Result<(f64, f64)> {
    match choice {
        Choice::Normal => Ok(crate::sigma::normal_sigmas(fit, nominal)),
        Choice::Arc => Ok((fit.early_sigma, fit.late_sigma)),
        Choice::Departs => bail!("ngspice's samples depart from the arc's shape, and the reference holds no tail samples of its own"),
        Choice::TableDeparts => bail!("the per-point file's table of this point holds a departing point, and the reference holds no tail samples of its own"),
    }
}

/// The read-back table of a run
pub fn markdown(checks: &[ReadBack], samples: usize, source: &str) -> String {
    let mut text = String::from("## Sigma read back from the written Liberty\n\n");
    let _ = writeln!(
        text,
        "Early and late sigma are interpolated in the written Liberty's ocv_sigma tables at each reference point, linearly in each axis as OpenSTA does, and the plain sigma the same way in the per-point file that the Liberty was written from. ngspice's figures come from {} samples of the kit's own Monte Carlo on the same draws ({}): plain sigma (n - 1), and early and late by the library's own rule on ngspice's samples and ngspice's nominal value (the normal fit, mean minus and plus three sigma, where Jarque-Bera lies under 5.991, else the fit with the arc's mode and shapes and the scale fitted to ngspice's samples). The bound is 20 % of ngspice's figure or 1 ps. Wherever ngspice's late and early differ by more than {:.1} ps, the Liberty's must differ the same way.\n",
        samples,
        source,
        ORDER_THRESHOLD * 1e12
    );
    text += "| cell | point | figure | early Liberty / ngspice (ps) | late Liberty / ngspice (ps) | plain Liberty / ngspice (ps) | worst ratio | late - early Liberty / ngspice (ps) | order | result |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for check in checks {
        if let Some(note) = &check.left_out {
            let _ = writeln!(text, "| {} | {} | {} | - | - | - | - | - | not judged | {} |", crate::sigma::short(&check.cell), check.point, check.figure.name(), note);
            continue;
        }
        let ratios = check.ratios();
        let worst = ratios.iter().copied().fold(0.0_f64, |a, b| if b.is_nan() || a.is_nan() { f64::NAN } else { a.max(b) });
        let _ = writeln!(
            text,
            "| {} | {} | {} | {:.3} / {:.3} | {:.3} / {:.3} | {:.3} / {:.3} | {:.3} | {:+.3} / {:+.3} | {} | {} |",
            crate::sigma::short(&check.cell),
            check.point,
            check.figure.name(),
            check.liberty.early * 1e12,
            check.ngspice.early * 1e12,
            check.liberty.late * 1e12,
            check.ngspice.late * 1e12,
            check.liberty.plain * 1e12,
            check.ngspice.plain * 1e12,
            worst,
            (check.liberty.late - check.liberty.early) * 1e12,
            (check.ngspice.late - check.ngspice.early) * 1e12,
            if !check.order_applies() { "not judged" } else if check.order_holds() { "holds" } else { "flipped" },
            if check.problems().is_empty() { "pass" } else { "FAIL" }
        );
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sigma_table(when: Option<&str>, sigma_type: &str, scale: f64) -> TableLookup {
        TableLookup {
            cell: "sky130_fd_sc_hd__sdfrtp_2".into(),
            pin: "Q".into(),
            related_pin: "CLK".into(),
            timing_type: "rising_edge".into(),
            when: when.map(str::to_string),
            kind: "ocv_sigma_cell_rise".into(),
            sigma_type: Some(sigma_type.into()),
            index_1: vec![1e-11, 1e-10],
            index_2: vec![1e-15, 1e-14],
            values: vec![vec![1e-12 * scale, 2e-12 * scale], vec![3e-12 * scale, 5e-12 * scale]],
        }
    }

    #[test]
    fn sigma_table_found_once_by_group_and_type() {
        let group = TimingGroup { cell: "sky130_fd_sc_hd__sdfrtp_2", pin: "Q", related: "CLK", timing_type: "rising_edge", when: Some("!SCE") };
        let tables = vec![sigma_table(Some("!SCE"), "early", 1.0), sigma_table(Some("!SCE"), "late", 2.0), sigma_table(Some("SCE"), "early", 4.0)];

        // the corner values and the midpoint of the cell
        assert!((sigma_at(&tables, &group, "ocv_sigma_cell_rise", "late", (1e-10, Some(1e-14))).unwrap() - 10e-12).abs() < 1e-24);
        assert!((sigma_at(&tables, &group, "ocv_sigma_cell_rise", "early", (5.5e-11, Some(5.5e-15))).unwrap() - 2.75e-12).abs() < 1e-24);

        // a missing side state, kind or sigma type fails, and so does a table written twice
        let other = TimingGroup { when: Some("SCE&!D"), ..group };
        assert!(sigma_at(&tables, &other, "ocv_sigma_cell_rise", "early", (1e-11, Some(1e-15))).is_err());
        let group = TimingGroup { cell: "sky130_fd_sc_hd__sdfrtp_2", pin: "Q", related: "CLK", timing_type: "rising_edge", when: Some("!SCE") };
        assert!(sigma_at(&tables, &group, "ocv_sigma_cell_fall", "early", (1e-11, Some(1e-15))).is_err());
        let twice = vec![sigma_table(Some("!SCE"), "early", 1.0), sigma_table(Some("!SCE"), "early", 1.0)];
        assert!(sigma_at(&twice, &group, "ocv_sigma_cell_rise", "early", (1e-11, Some(1e-15))).is_err());
    }
    use crate::verify::sigma::{FigureCheck, SampleValue};

    const PS: f64 = 1e-12;

    /// A 3 by 3 table whose entries all differ: 1 + 2x + 5y + 0.5xy on x 1, 2, 4 and y 10, 20, 40
    fn table() -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        let (xs, ys) = (vec![1.0, 2.0, 4.0], vec![10.0, 20.0, 40.0]);
        let values = xs.iter().map(|x| ys.iter().map(|y| 1.0 + 2.0 * x + 5.0 * y + 0.5 * x * y).collect()).collect();
        (xs, ys, values)
    }

    #[test]
    fn interpolation_off_the_grid_and_in_the_last_interval() {
        println!("bilinear at points off the grid in both axes, by hand");
        let (xs, ys, values) = table();
        let exact = |x: f64, y: f64| 1.0 + 2.0 * x + 5.0 * y + 0.5 * x * y;
        for (x, y) in [(1.5, 15.0), (3.0, 30.0), (1.25, 35.0), (3.5, 12.0), (2.0, 20.0)] {
            let value = interpolate(&xs, &ys, &values, x, Some(y)).unwrap();
            println!("  ({}, {}): {} against {}", x, y, value, exact(x, y));
            assert!((value - exact(x, y)).abs() < 1e-12, "({}, {})", x, y);
        }
        println!("extrapolated from the end intervals");
        assert!((interpolate(&xs, &ys, &values, 5.0, Some(50.0)).unwrap() - exact(5.0, 50.0)).abs() < 1e-12);
        assert!((interpolate(&xs, &ys, &values, 0.5, Some(5.0)).unwrap() - exact(0.5, 5.0)).abs() < 1e-12);

        println!("one axis, in its first and last interval");
        let column: Vec<Vec<f64>> = vec![vec![3.0], vec![7.0], vec![19.0]];
        assert!((interpolate(&xs, &[], &column, 1.5, None).unwrap() - 5.0).abs() < 1e-12);
        assert!((interpolate(&xs, &[], &column, 3.0, None).unwrap() - 13.0).abs() < 1e-12);

        println!("a short row, an axis that falls and a wrong axis count fail");
        let mut short = values.clone();
        short[2].pop();
        assert!(interpolate(&xs, &ys, &short, 1.5, Some(15.0)).is_err());
        assert!(interpolate(&[1.0, 4.0, 2.0], &ys, &values, 1.5, Some(15.0)).is_err());
        assert!(interpolate(&xs, &ys, &values, 1.5, None).is_err());
        assert!(interpolate(&xs, &[], &column, 1.5, Some(1.0)).is_err());
        let mut nan = values;
        nan[1][1] = f64::NAN;
        assert!(interpolate(&xs, &ys, &nan, 1.5, Some(15.0)).is_err());
    }

    fn check(liberty: (f64, f64, f64), ngspice: (f64, f64, f64)) -> ReadBack {
        ReadBack {
            cell: "c".into(),
            point: "p".into(),
            figure: Figure::Delay,
            liberty: Sigmas { early: liberty.0, late: liberty.1, plain: liberty.2 },
            ngspice: Sigmas { early: ngspice.0, late: ngspice.1, plain: ngspice.2 },
            failures: vec![],
            left_out: None,
        }
    }

    #[test]
    fn branches_that_need_tails_fail_the_read_back() {
        println!("ngspice's early and late on each branch of the rule: normal scores about 50 ps against a nominal of 49 ps");
        let normal = statrs::distribution::Normal::standard();
        let samples: Vec<f64> = (1..=100).map(|i| 50e-12 + 2e-12 * statrs::distribution::ContinuousCDF::inverse_cdf(&normal, (i as f64 - 0.5) / 100.0)).collect();
        let shape = crate::mismatch::tail::parse_shapes("0,2,2").unwrap();
        let fit = fit_point(&samples, 49e-12, &shape).unwrap();
        let (early, late) = branch_sigmas(Choice::Normal, &fit, 49e-12).unwrap();
        assert!((early - (49e-12 - fit.normal_early_point) / 3.0).abs() < 1e-24 && (late - (fit.normal_late_point - 49e-12) / 3.0).abs() < 1e-24);
        assert!((late - early - 2.0 / 3.0 * 1e-12).abs() < 1e-18, "{:e}", late - early);
        assert_eq!(branch_sigmas(Choice::Arc, &fit, 49e-12).unwrap(), (fit.early_sigma, fit.late_sigma));
        for choice in [Choice::Departs, Choice::TableDeparts] {
            let error = branch_sigmas(choice, &fit, 49e-12).unwrap_err();
            println!("  {:?}: {}", choice, error);
            assert!(error.to_string().contains("no tail samples"));
        }
    }

    #[test]
    fn bound_and_order_just_inside_and_past() {
        println!("20 % or 1 ps: 10 ps against 12.0 and 12.6 ps, 0.5 ps against 1.49 and 1.52 ps");
        assert!(check((10.0 * PS, 10.0 * PS, 10.0 * PS), (12.0 * PS, 12.0 * PS, 10.0 * PS)).problems().is_empty());
        let past = check((10.0 * PS, 10.01 * PS, 10.0 * PS), (12.0 * PS, 12.6 * PS, 10.0 * PS)).problems();
        assert!(past.len() == 1 && past[0].contains("late sigma"), "{:?}", past);
        assert!(check((0.5 * PS, 0.5 * PS, 0.5 * PS), (0.5 * PS, 0.5 * PS, 1.49 * PS)).problems().is_empty());
        let past = check((0.5 * PS, 0.5 * PS, 0.5 * PS), (0.5 * PS, 0.5 * PS, 1.52 * PS)).problems();
        assert!(past.len() == 1 && past[0].contains("plain sigma"), "{:?}", past);

        println!("order: ngspice apart by just under and just over the threshold, the Liberty flipped");
        let t = ORDER_THRESHOLD;
        let under = check((10.0 * PS + 0.4 * t, 10.0 * PS, 10.0 * PS), (10.0 * PS, 10.0 * PS + 0.99 * t, 10.0 * PS));
        assert!(!under.order_applies() && under.problems().is_empty());
        for (early, late) in [(10.0 * PS, 10.0 * PS + 1.01 * t), (10.0 * PS + 1.01 * t, 10.0 * PS)] {
            let kept = check((early, late, 10.0 * PS), (early, late, 10.0 * PS));
            let flipped = check((late, early, 10.0 * PS), (early, late, 10.0 * PS));
            assert!(kept.order_applies() && kept.problems().is_empty());
            println!("  {:?}", flipped.problems());
            assert!(flipped.problems().iter().any(|problem| problem.contains("order threshold")));
        }
        println!("a Liberty whose late equals its early where ngspice's differ fails the order");
        assert!(!check((10.0 * PS, 10.0 * PS, 10.0 * PS), (10.0 * PS, 10.0 * PS + 1.01 * t, 10.0 * PS)).order_holds());
        println!("a NaN figure fails");
        assert!(!check((f64::NAN, PS, PS), (PS, PS, PS)).problems().is_empty());
    }

    fn report(values: &[(f64, f64)]) -> SigmaReport {
        let sample = |index: usize, (ngspice, solver): (f64, f64)| SampleValue { sample: index, solver: Ok(solver), ngspice: Ok(ngspice) };
        SigmaReport {
            figures: vec![FigureCheck {
                cell: "c".into(),
                point: "D to output rise".into(),
                figure: Figure::Delay,
                nominal: sample(0, values[0]),
                samples: values[1..].iter().enumerate().map(|(index, pair)| sample(index + 1, *pair)).collect(),
            }],
            samples: values.len() - 1,
            ..Default::default()
        }
    }

    #[test]
    fn reference_round_trip_and_reproduction() {
        println!("the reference file written and read back, and fresh values just inside and past 0.1 ps");
        let values: Vec<(f64, f64)> = (0..5).map(|index| ((100.0 + index as f64) * PS, (100.5 + index as f64) * PS)).collect();
        let reference = Reference::of(&report(&values)).unwrap();
        let back = Reference::parse(&reference.csv()).unwrap();
        assert_eq!(back, reference);
        let mut near = values.clone();
        near[3].0 += 0.099 * PS;
        assert!(compare_reference(&report(&near[..3]), &back).is_empty());
        assert!(compare_reference(&report(&near), &back).is_empty());
        let mut far = values.clone();
        far[3].0 -= 0.101 * PS;
        assert_eq!(compare_reference(&report(&far), &back).len(), 1);
        let mut more = values.clone();
        more.push((1.0, 1.0));
        assert_eq!(compare_reference(&report(&more), &back).len(), 1);

        println!("garbled reference files fail");
        let text = reference.csv();
        let line = text.lines().nth(2).unwrap();
        for (name, garbled) in [
            ("empty", String::new()),
            ("header only", format!("{}\n", REFERENCE_HEADER)),
            ("short", text.replacen(line, &line[..line.rfind(',').unwrap()], 1)),
            ("not a number", text.replacen(line, &line.replace("e-10", "x"), 1)),
            ("twice", format!("{}{}\n", text, line)),
            ("a gap", text.replacen(&format!("{}\n", line), "", 1)),
            ("bad figure", text.replace(",delay,", ",cap,")),
        ] {
            println!("  {}", name);
            assert!(Reference::parse(&garbled).is_err(), "{} parsed", name);
        }
    }
}
