//! Sigma tables from mismatch samples

pub mod report;
#[cfg(test)]
mod tests;

use crate::arcs::constraint::RESOLUTION;
use crate::stats::{arc_shape, departure, empirical, fit_point, moments, quantiles, ArcShape, Departure, Empirical, Moments, Quantile, TailFit, LEAST_SAMPLES, SHAPE_LIMITS};
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// A pulse-width sample this close to the driver waveform's shortest pulse is set by the floor
pub const FLOOR_MARGIN: f64 = 2.0 * RESOLUTION;

/// Header of the raw samples file, one row per table point, quantity and sample
pub const SAMPLES_HEADER: &str = "kind,table,when,edge,row,column,axis_1,axis_2,quantity,sample,value,nominal,status,point,reason";

/// Header of the compact per-point file that the sigma tables are written from
pub const SIGMA_HEADER: &str = "cell,kind,table,when,edge,row,column,axis_1,axis_2,quantity,status,nominal,sigma,early_sigma,late_sigma,skew,kurtosis,jarque_bera,mode_offset,late_shape,early_shape,source,tail_samples,reason";

/// One sigma table: a cell's arc or constraint, side state, edge and quantity
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct ArcKey {
    pub cell: String,
    /// delay or constraint
    pub kind: String,
    /// D-Q, or D/setup_rising/CLK
    pub table: String,
    pub when: Option<String>,
    pub rising: bool,
    /// delay, slew or constraint
    pub quantity: String,
}

impl ArcKey {
    pub fn edge(&self) -> &'static str {
        if self.rising {
            "rise"
        } else {
            "fall"
        }
    }

    pub fn label(&self) -> String {
        let when = self.when.as_ref().map(|when| format!(" when {}", when)).unwrap_or_default();
        format!("{} {}{} {} {}", short(&self.cell), self.table, when, self.edge(), self.quantity)
    }
}

/// The cell name without the library's prefix
pub fn short(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct PointKey {
    pub arc: ArcKey,
    pub row: usize,
    /// none on a pulse width's one-axis table
    pub column: Option<usize>,
}

/// Every sample of one table point and quantity
#[derive(Clone, Debug, PartialEq)]
pub struct RawPoint {
    pub key: PointKey,
    pub axes: (f64, Option<f64>),
    pub nominal: f64,
    /// by sample number: the value, or why the run failed
    pub samples: BTreeMap<usize, std::result::Result<f64, String>>,
}

fn number(text: &str, what: &str) -> Result<f64> {
    let value: f64 = text.trim().parse().with_context(|| format!("{} '{}' is not a number", what, text))?;
    if !value.is_finite() {
        bail!("{} is {}", what, value);
    }
    Ok(value)
}

fn optional<T>(text: &str, parse: impl Fn(&str) -> Result<T>) -> Result<Option<T>> {
    if text.is_empty() {
        Ok(None)
    } else {
        parse(text).map(Some)
    }
}

/// A reason in double quotes with its own quotes doubled, or an empty field
fn unquote(text: &str) -> Result<String> {
    if text.is_empty() {
        return Ok(String::new());
    }
    let Some(inner) = text.strip_prefix('"').and_then(|rest| rest.strip_suffix('"')) else {
        bail!("reason {} is not quoted", text);
    };
    if inner.replace("\"\"", "").contains('"') {
        bail!("reason {} holds a lone quote", text);
    }
    Ok(inner.replace("\"\"", "\""))
}

fn quote(text: &str) -> String {
    if text.is_empty() {
        String::new()
    } else {
        format!("\"{}\"", text.replace('"', "\"\"").replace(['\n', '\r'], " "))
    }
}

fn edge(text: &str) -> Result<bool> {
    match text {
        "rise" => Ok(true),
        "fall" => Ok(false),
        other => bail!("edge '{}' is neither rise nor fall", other),
    }
}

fn kind_quantities(kind: &str) -> Result<&'static [&'static str]> {
    match kind {
        "delay" => Ok(&["delay", "slew"]),
        "constraint" => Ok(&["constraint"]),
        other => bail!("kind '{}' is neither delay nor constraint", other),
    }
}

/// Parse one cell's raw samples file; every line must parse and agree with the others of its point
pub fn parse_samples(cell: &str, text: &str) -> Result<Vec<RawPoint>> {
    let mut lines = text.lines();
    match lines.next() {
        Some(header) if header.trim_end() == SAMPLES_HEADER => {}
        Some(header) => bail!("header '{}' is not '{}'", header, SAMPLES_HEADER),
        None => bail!("the samples file is empty"),
    }
    let mut points: BTreeMap<PointKey, RawPoint> = BTreeMap::new();
    let mut point_status: BTreeMap<PointKey, String> = BTreeMap::new();
    for (index, line) in lines.enumerate() {
        let number_of_line = index + 2;
        let mut parse = || -> Result<()> {
            let fields: Vec<&str> = line.splitn(15, ',').collect();
            if fields.len() != 15 {
                bail!("{} fields, not 15", fields.len());
            }
            let quantities = kind_quantities(fields[0])?;
            if !quantities.contains(&fields[8]) {
                bail!("quantity '{}' does not belong to a {} point", fields[8], fields[0]);
            }
            if fields[1].is_empty() {
                bail!("no table name");
            }
            let key = PointKey {
                arc: ArcKey {
                    cell: cell.to_string(),
                    kind: fields[0].to_string(),
                    table: fields[1].to_string(),
                    when: optional(fields[2], |text| Ok(text.to_string()))?,
                    rising: edge(fields[3])?,
                    quantity: fields[8].to_string(),
                },
                row: fields[4].parse().with_context(|| format!("row '{}'", fields[4]))?,
                column: optional(fields[5], |text| text.parse::<usize>().with_context(|| format!("column '{}'", text)))?,
            };
            let axes = (number(fields[6], "axis_1")?, optional(fields[7], |text| number(text, "axis_2"))?);
            if key.column.is_some() != axes.1.is_some() {
                bail!("a column needs a second axis and a one-axis point has neither");
            }
            let sample: usize = fields[9].parse().with_context(|| format!("sample '{}'", fields[9]))?;
            if sample == 0 {
                bail!("sample numbers start at 1");
            }
            let nominal = number(fields[11], "nominal")?;
            let reason = unquote(fields[14])?;
            let value = match fields[12] {
                "ok" if !fields[10].is_empty() && reason.is_empty() => Ok(number(fields[10], "value")?),
                "failed" if fields[10].is_empty() && !reason.is_empty() => Err(reason),
                status => bail!("status '{}' with value '{}' and reason '{}'", status, fields[10], fields[14]),
            };
            if fields[13] != "complete" && fields[13] != "failed" {
                bail!("point status '{}' is neither complete nor failed", fields[13]);
            }
            match point_status.get(&key) {
                Some(status) if status != fields[13] => bail!("point status {} where an earlier line of the point says {}", fields[13], status),
                _ => point_status.insert(key.clone(), fields[13].to_string()),
            };
            let point = points.entry(key.clone()).or_insert_with(|| RawPoint { key, axes, nominal, samples: BTreeMap::new() });
            if point.axes != axes || point.nominal != nominal {
                bail!("axes or nominal differ from an earlier line of the same point");
            }
            if point.samples.insert(sample, value).is_some() {
                bail!("sample {} is given twice", sample);
            }
            Ok(())
        };
        parse().with_context(|| format!("line {}", number_of_line))?;
    }
    if points.is_empty() {
        bail!("the samples file holds no point");
    }

    // a point marked failed must hold a failed sample, and the other way round
    for (key, point) in &points {
        let failed = point.samples.values().any(|value| value.is_err());
        if failed != (point_status[key] == "failed") {
            bail!("{} row {} is marked {} against its samples", key.arc.label(), key.row, point_status[key]);
        }
    }
    Ok(points.into_values().collect())
}

/// Read and merge raw samples files named CELL.csv; a point given in two files fails
pub fn read_samples(paths: &[PathBuf]) -> Result<Vec<RawPoint>> {
    let mut merged: BTreeMap<PointKey, RawPoint> = BTreeMap::new();
    for path in paths {
        let cell = path.file_stem().and_then(|stem| stem.to_str()).with_context(|| format!("{} names no cell", path.display()))?;
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        for point in parse_samples(cell, &text).with_context(|| format!("in {}", path.display()))? {
            if merged.contains_key(&point.key) {
                bail!("{} row {} is given twice, again in {}", point.key.arc.label(), point.key.row, path.display());
            }
            merged.insert(point.key.clone(), point);
        }
    }
    Ok(merged.into_values().collect())
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Status {
    Ok,
    /// a pulse width set by the driver waveform's shortest pulse
    Floor,
    Failed,
}

impl Status {
    pub fn name(self) -> &'static str {
        match self {
            Status::Ok => "ok",
            Status::Floor => "floor",
            Status::Failed => "failed",
        }
    }

    fn parse(text: &str) -> Result<Status> {
        match text {
            "ok" => Ok(Status::Ok),
            "floor" => Ok(Status::Floor),
            "failed" => Ok(Status::Failed),
            other => bail!("status '{}' is not ok, floor or failed", other),
        }
    }
}

/// Every figure of one table point
#[derive(Clone, Debug)]
pub struct PointStats {
    pub key: PointKey,
    pub axes: (f64, Option<f64>),
    pub nominal: f64,
    pub status: Status,
    pub count: usize,
    pub moments: Option<Moments>,
    pub quantiles: Option<Vec<Quantile>>,
    pub shape: Option<ArcShape>,
    pub fit: Option<TailFit>,
    /// plain sample sigma, kept for a floor point whose spread the moments refuse
    pub sigma: Option<f64>,
    pub early_sigma: Option<f64>,
    pub late_sigma: Option<f64>,
    pub floor: Option<f64>,
    /// samples above the floor by more than its margin
    pub floor_count: Option<usize>,
    /// the point's own skew and kurtosis against its fitted shape
    pub departure: Option<Departure>,
    /// early and late from the point's own tail samples, where it or its sigma table departs from the arc's shape
    pub tail: Option<Empirical>,
    /// the branch of the early and late sigma, where the point was fitted
    pub choice: Option<Choice>,
    pub reasons: Vec<String>,
}

/// Arc shapes by sigma table, from the release's per-point file
pub type Shapes = BTreeMap<ArcKey, ArcShape>;

/// Sample sigma, exactly zero where every value is equal, because a rounded mean leaves a few ulps
fn plain_sigma(values: &[f64]) -> f64 {
    if values.iter().all(|value| *value == values[0]) {
        return 0.0;
    }
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    (values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (values.len() - 1) as f64).sqrt()
}

/// The first figures of a point: its count, failures, floor and moments
fn first_figures(point: &RawPoint, expected: usize, floor: Option<f64>) -> PointStats {
    let mut reasons = Vec::new();
    let failed: Vec<&String> = point.samples.values().filter_map(|value| value.as_ref().err()).collect();
    if !failed.is_empty() {
        let distinct: BTreeSet<&String> = failed.iter().copied().collect();
        reasons.push(format!("{} of {} samples failed: {}", failed.len(), point.samples.len(), distinct.into_iter().cloned().collect::<Vec<_>>().join("; ")));
    }
    let numbers: Vec<usize> = point.samples.keys().copied().collect();
    if numbers != (1..=expected).collect::<Vec<_>>() {
        reasons.push(format!("{} samples numbered {} to {}, not 1 to {}", numbers.len(), numbers.first().unwrap_or(&0), numbers.last().unwrap_or(&0), expected));
    }
    let values: Vec<f64> = point.samples.values().filter_map(|value| value.as_ref().ok().copied()).collect();
    let mut stats = PointStats {
        key: point.key.clone(),
        axes: point.axes,
        nominal: point.nominal,
        status: Status::Ok,
        count: values.len(),
        moments: None,
        quantiles: None,
        shape: None,
        fit: None,
        sigma: None,
        early_sigma: None,
        late_sigma: None,
        floor,
        floor_count: None,
        departure: None,
        tail: None,
        choice: None,
        reasons,
    };
    if !stats.reasons.is_empty() {
        stats.status = Status::Failed;
        return stats;
    }

    // floor of a pulse width
    if let Some(floor) = floor {
        let above = values.iter().filter(|&&value| value > floor + FLOOR_MARGIN).count();
        stats.floor_count = Some(above);
        if above < values.len() {
            stats.status = Status::Floor;
            let spread = plain_sigma(&values);
            stats.sigma = Some(spread);
            stats.early_sigma = Some(spread);
            stats.late_sigma = Some(spread);
            stats.moments = moments(&values).ok();
            stats.quantiles = quantiles(&values).ok();
            return stats;
        }
    }
    match moments(&values).and_then(|figures| Ok((figures, quantiles(&values)?))) {
        Ok((figures, found)) => {
            stats.sigma = Some(figures.sigma);
            stats.moments = Some(figures);
            stats.quantiles = Some(found);
        }
        Err(error) => {
            stats.status = Status::Failed;
            stats.reasons.push(format!("{:#}", error));
        }
    }
    stats
}

/// 5 % point of the Jarque-Bera statistic of a normal sample (chi-square with two degrees of freedom). A point
/// under it keeps the normal fit, because a tail shape fitted to 100 samples that share their draws with every
/// other point of the cell spreads more than the 20 % that the sigma is held to.
pub const JARQUE_BERA_NORMAL: f64 = 5.991;

/// Early and late sigma of the normal fit: a third of the distance from nominal to the mean minus and plus
/// three sigma, so that the mean's shift from nominal parts them
pub fn normal_sigmas(fit: &TailFit, nominal: f64) -> (f64, f64) {
    ((nominal - fit.normal_early_point) / 3.0, (fit.normal_late_point - nominal) / 3.0)
}

/// The early and late sigma that a point ships
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Choice {
    /// the normal fit, mean minus and plus three sigma
    Normal,
    /// the fit with the arc's shapes
    Arc,
    /// the point's own tail samples, which it must have, because it departs from the arc's shape
    Departs,
    /// the point's own tail samples, because another point of its sigma table departs
    TableDeparts,
}

impl Choice {
    pub fn name(self) -> &'static str {
        match self {
            Choice::Normal => "normal",
            Choice::Arc => "arc shape",
            Choice::Departs | Choice::TableDeparts => "own tail",
        }
    }
}

/// A point above the normal 5 % point of Jarque-Bera that departs from its arc's shape takes its own tail, and
/// so does every other point of its sigma table, since neither the pooled shape nor a normal fit then stands for
/// the table. Elsewhere a point under that Jarque-Bera keeps the normal fit and a point above it the arc's shape.
/// A statistic that is not a number is not under the point.
pub fn choose(jarque_bera: f64, departure: &Departure, table_departs: bool) -> Choice {
    let below = jarque_bera < JARQUE_BERA_NORMAL;
    if !below && departure.departs() {
        Choice::Departs
    } else if table_departs {
        Choice::TableDeparts
    } else if below {
        Choice::Normal
    } else {
        Choice::Arc
    }
}

/// Tail samples of a point, drawn apart from its release samples
pub type TailSamples = BTreeMap<PointKey, Vec<f64>>;

/// The tail samples of every point in raw samples files; a failed sample fails
pub fn tail_samples(points: &[RawPoint]) -> Result<TailSamples> {
    let mut out = TailSamples::new();
    for point in points {
        let values = point
            .samples
            .iter()
            .map(|(sample, value)| value.clone().map_err(|reason| anyhow::anyhow!("{} row {} tail sample {} failed: {}", point.key.arc.label(), point.key.row, sample, reason)))
            .collect::<Result<Vec<f64>>>()?;
        if out.insert(point.key.clone(), values).is_some() {
            bail!("{} row {} has two tail runs", point.key.arc.label(), point.key.row);
        }
    }
    Ok(out)
}

/// Opening of the reason of a point that departs from its arc's shape
pub const DEPARTS: &str = "departs from its arc's shape";
/// Opening of the reason of a point whose sigma table holds a departing point
pub const TABLE_DEPARTS: &str = "shares its sigma table with a point that departs from the arc's shape";

/// A failed point that waits for tail samples of its own
fn wants_tail(row: &SigmaRow) -> bool {
    row.status == Status::Failed && row.tail_samples.is_none() && (row.reason.starts_with(DEPARTS) || row.reason.starts_with(TABLE_DEPARTS))
}

/// The points of a cell that the per-point file lists as waiting for tail samples, as tail requests of their
/// quantity
pub fn departing(rows: &[SigmaRow], cell: &str) -> Result<Vec<crate::mismatch::tail::PointRequest>> {
    use crate::mismatch::tail::{Edge, PointRequest, Quantity};
    rows.iter()
        .filter(|row| row.key.arc.cell == cell && wants_tail(row))
        .map(|row| {
            Ok(PointRequest {
                table: row.key.arc.table.clone(),
                when: row.key.arc.when.clone(),
                edge: if row.key.arc.rising { Edge::Rise } else { Edge::Fall },
                row: row.key.row,
                column: row.key.column,
                quantity: row.key.arc.quantity.parse::<Quantity>()?,
            })
        })
        .collect()
}

/// The sigma tables of a per-point file that hold a point taking its own tail, or waiting for one
pub fn departed_of(rows: &[SigmaRow]) -> BTreeSet<ArcKey> {
    rows.iter().filter(|row| row.tail_samples.is_some() || wants_tail(row)).map(|row| row.key.arc.clone()).collect()
}

/// Statistics of every point, arc by arc. The shapes are pooled over each arc's points unless `shapes` gives
/// them, which CI does so that its fixed list of points keeps the release's shapes. `floor` gives the shortest
/// pulse of a pulse-width point and none elsewhere. A point whose own skew or kurtosis lies outside what its
/// fitted shape gives its samples takes early and late sigma from its tail samples in `tails`, and so does
/// every fitted point of a sigma table that holds such a point or that `departed` names; each fails without them.
pub fn statistics(points: &[RawPoint], expected: usize, floor: impl Fn(&RawPoint) -> Result<Option<f64>>, shapes: Option<&Shapes>, departed: &BTreeSet<ArcKey>, tails: &TailSamples) -> Result<Vec<PointStats>> {
    let mut arcs: BTreeMap<&ArcKey, Vec<&RawPoint>> = BTreeMap::new();
    for point in points {
        arcs.entry(&point.key.arc).or_default().push(point);
    }
    let mut out = Vec::new();
    for (arc, members) in arcs {
        let mut figures = Vec::new();
        for point in &members {
            let shortest = floor(point).with_context(|| format!("floor of {} row {}", arc.label(), point.key.row))?;
            figures.push(first_figures(point, expected, shortest));
        }

        // the arc's shape
        let fitted: Vec<Vec<f64>> = members
            .iter()
            .zip(&figures)
            .filter(|(_, stats)| stats.status == Status::Ok)
            .map(|(point, _)| point.samples.values().filter_map(|value| value.as_ref().ok().copied()).collect())
            .collect();
        let shape = if fitted.is_empty() {
            None
        } else {
            Some(match shapes {
                Some(shapes) => shapes.get(arc).cloned().with_context(|| format!("the release gives no shape of {}", arc.label())),
                None => arc_shape(&fitted.iter().map(Vec::as_slice).collect::<Vec<_>>()),
            })
        };

        // each point's scales and departure
        for (point, stats) in members.iter().zip(figures.iter_mut()) {
            if stats.status != Status::Ok {
                continue;
            }
            let values: Vec<f64> = point.samples.values().filter_map(|value| value.as_ref().ok().copied()).collect();
            match &shape {
                Some(Ok(shape)) => {
                    stats.shape = Some(shape.clone());
                    match fit_point(&values, point.nominal, shape).and_then(|fit| Ok((departure(&values, &fit, shape)?, fit))) {
                        Ok((found, fit)) => {
                            stats.early_sigma = Some(fit.early_sigma);
                            stats.late_sigma = Some(fit.late_sigma);
                            stats.fit = Some(fit);
                            stats.departure = Some(found);
                        }
                        Err(error) => {
                            stats.status = Status::Failed;
                            stats.reasons.push(format!("fit: {:#}", error));
                        }
                    }
                }
                Some(Err(error)) => {
                    stats.status = Status::Failed;
                    stats.reasons.push(format!("arc shape: {:#}", error));
                }
                None => unreachable!("an ok point makes a shape"),
            }
        }

        // the branch of each fitted point, once the table's departures are known
        let jarque_bera = |stats: &PointStats| stats.moments.as_ref().map_or(f64::NAN, |figures| figures.jarque_bera);
        let table_departs = departed.contains(arc) || figures.iter().any(|stats| stats.departure.as_ref().is_some_and(|found| choose(jarque_bera(stats), found, false) == Choice::Departs));
        for (point, stats) in members.iter().zip(figures.iter_mut()) {
            let (Some(found), Some(fit)) = (stats.departure.clone(), stats.fit.clone()) else { continue };
            if stats.status != Status::Ok {
                continue;
            }
            let choice = choose(jarque_bera(stats), &found, table_departs);
            stats.choice = Some(choice);
            let why = match choice {
                Choice::Normal => {
                    let (early, late) = normal_sigmas(&fit, point.nominal);
                    if early > 0.0 && late > 0.0 {
                        stats.early_sigma = Some(early);
                        stats.late_sigma = Some(late);
                    } else {
                        stats.status = Status::Failed;
                        stats.reasons.push(format!("nominal {:e} lies outside the normal 3-sigma points {:e} and {:e}", point.nominal, fit.normal_early_point, fit.normal_late_point));
                    }
                    continue;
                }
                Choice::Arc => continue,
                Choice::Departs => format!("{} ({})", DEPARTS, found.describe()),
                Choice::TableDeparts => TABLE_DEPARTS.to_string(),
            };
            match tails.get(&point.key).map(|tail| empirical(tail, point.nominal)) {
                Some(Ok(own)) => {
                    stats.early_sigma = Some(own.early);
                    stats.late_sigma = Some(own.late);
                    stats.tail = Some(own);
                }
                Some(Err(error)) => {
                    stats.status = Status::Failed;
                    stats.reasons.push(format!("{}, and its tail samples give no sigma: {:#}", why, error));
                }
                None => {
                    stats.status = Status::Failed;
                    stats.reasons.push(format!("{}, and has no run of {} tail samples of its own", why, LEAST_SAMPLES));
                }
            }
        }
        out.extend(figures);
    }
    Ok(out)
}

/// One point of the per-point file that the sigma tables are written from
#[derive(Clone, Debug, PartialEq)]
pub struct SigmaRow {
    pub key: PointKey,
    pub axes: (f64, Option<f64>),
    pub status: Status,
    pub nominal: f64,
    pub sigma: Option<f64>,
    pub early_sigma: Option<f64>,
    pub late_sigma: Option<f64>,
    pub skew: Option<f64>,
    pub kurtosis: Option<f64>,
    pub jarque_bera: Option<f64>,
    pub mode_offset: Option<f64>,
    pub late_shape: Option<f64>,
    pub early_shape: Option<f64>,
    /// the run that made the row: release, or recomputed in this run
    pub source: String,
    /// count of the point's own tail samples that early and late come from; none where they come from the fit
    pub tail_samples: Option<usize>,
    pub reason: String,
}

impl SigmaRow {
    pub fn of(stats: &PointStats, source: &str) -> SigmaRow {
        SigmaRow {
            key: stats.key.clone(),
            axes: stats.axes,
            status: stats.status,
            nominal: stats.nominal,
            sigma: stats.sigma,
            early_sigma: stats.early_sigma,
            late_sigma: stats.late_sigma,
            skew: stats.moments.as_ref().map(|figures| figures.skew),
            kurtosis: stats.moments.as_ref().map(|figures| figures.kurtosis),
            jarque_bera: stats.moments.as_ref().map(|figures| figures.jarque_bera),
            mode_offset: stats.shape.as_ref().map(|shape| shape.mode),
            late_shape: stats.shape.as_ref().map(|shape| shape.late_shape),
            early_shape: stats.shape.as_ref().map(|shape| shape.early_shape),
            source: source.to_string(),
            tail_samples: stats.tail.map(|tail| tail.count),
            reason: stats.reasons.join("; "),
        }
    }

    /// Early and late sigma, where the point has both
    pub fn early_late(&self) -> Option<(f64, f64)> {
        match (self.status, self.early_sigma, self.late_sigma) {
            (Status::Ok | Status::Floor, Some(early), Some(late)) => Some((early, late)),
            _ => None,
        }
    }
}

pub(crate) fn figure(value: Option<f64>) -> String {
    value.map(|value| format!("{:e}", value)).unwrap_or_default()
}

/// The key columns that the per-point and the statistics files share, through the quantity
pub(crate) fn key_fields(key: &PointKey, axes: (f64, Option<f64>)) -> Vec<String> {
    vec![
        key.arc.cell.clone(),
        key.arc.kind.clone(),
        key.arc.table.clone(),
        key.arc.when.clone().unwrap_or_default(),
        key.arc.edge().to_string(),
        key.row.to_string(),
        key.column.map(|column| column.to_string()).unwrap_or_default(),
        format!("{:e}", axes.0),
        figure(axes.1),
        key.arc.quantity.clone(),
    ]
}

/// The per-point file that the sigma tables are written from
pub fn sigma_csv(rows: &[SigmaRow]) -> String {
    let mut out = String::from(SIGMA_HEADER);
    out.push('\n');
    for row in rows {
        let mut fields = key_fields(&row.key, row.axes);
        fields.extend([
            row.status.name().to_string(),
            format!("{:e}", row.nominal),
            figure(row.sigma),
            figure(row.early_sigma),
            figure(row.late_sigma),
            figure(row.skew),
            figure(row.kurtosis),
            figure(row.jarque_bera),
            figure(row.mode_offset),
            figure(row.late_shape),
            figure(row.early_shape),
            row.source.clone(),
            row.tail_samples.map(|count| count.to_string()).unwrap_or_default(),
            quote(&row.reason),
        ]);
        out += &fields.join(",");
        out.push('\n');
    }
    out
}

/// Parse the per-point file; an ok or floor row must carry its sigmas and a failed one its reason
pub fn parse_sigma(text: &str) -> Result<Vec<SigmaRow>> {
    let mut lines = text.lines();
    match lines.next() {
        Some(header) if header.trim_end() == SIGMA_HEADER => {}
        Some(header) => bail!("header '{}' is not '{}'", header, SIGMA_HEADER),
        None => bail!("the sigma file is empty"),
    }
    let mut rows = Vec::new();
    let mut seen = BTreeSet::new();
    for (index, line) in lines.enumerate() {
        let mut parse = || -> Result<SigmaRow> {
            let fields: Vec<&str> = line.splitn(24, ',').collect();
            if fields.len() != 24 {
                bail!("{} fields, not 24", fields.len());
            }
            let quantities = kind_quantities(fields[1])?;
            if !quantities.contains(&fields[9]) || fields[0].is_empty() || fields[2].is_empty() {
                bail!("cell '{}', table '{}' or quantity '{}' does not fit a {} point", fields[0], fields[2], fields[9], fields[1]);
            }
            let value = |at: usize, what: &str| optional(fields[at], |text| number(text, what));
            let row = SigmaRow {
                key: PointKey {
                    arc: ArcKey {
                        cell: fields[0].to_string(),
                        kind: fields[1].to_string(),
                        table: fields[2].to_string(),
                        when: optional(fields[3], |text| Ok(text.to_string()))?,
                        rising: edge(fields[4])?,
                        quantity: fields[9].to_string(),
                    },
                    row: fields[5].parse().with_context(|| format!("row '{}'", fields[5]))?,
                    column: optional(fields[6], |text| text.parse::<usize>().with_context(|| format!("column '{}'", text)))?,
                },
                axes: (number(fields[7], "axis_1")?, value(8, "axis_2")?),
                status: Status::parse(fields[10])?,
                nominal: number(fields[11], "nominal")?,
                sigma: value(12, "sigma")?,
                early_sigma: value(13, "early_sigma")?,
                late_sigma: value(14, "late_sigma")?,
                skew: value(15, "skew")?,
                kurtosis: value(16, "kurtosis")?,
                jarque_bera: value(17, "jarque_bera")?,
                mode_offset: value(18, "mode_offset")?,
                late_shape: value(19, "late_shape")?,
                early_shape: value(20, "early_shape")?,
                source: fields[21].to_string(),
                tail_samples: optional(fields[22], |text| text.parse::<usize>().with_context(|| format!("tail_samples '{}'", text)))?,
                reason: unquote(fields[23])?,
            };
            if row.key.column.is_some() != row.axes.1.is_some() {
                bail!("a column needs a second axis and a one-axis point has neither");
            }
            if row.source.is_empty() {
                bail!("no source run");
            }
            if row.tail_samples.is_some_and(|count| count < LEAST_SAMPLES) {
                bail!("early and late from {} tail samples, fewer than {}", row.tail_samples.unwrap_or(0), LEAST_SAMPLES);
            }
            match row.status {
                Status::Failed if row.reason.is_empty() => bail!("a failed point without its reason"),
                Status::Ok | Status::Floor => {
                    let (Some(early), Some(late)) = (row.early_sigma, row.late_sigma) else { bail!("an {} point without early and late sigma", row.status.name()) };
                    if !(early >= 0.0 && late >= 0.0) {
                        bail!("early sigma {:e} or late sigma {:e} is negative", early, late);
                    }
                    if row.status == Status::Ok && (row.mode_offset.is_none() || row.late_shape.is_none() || row.early_shape.is_none()) {
                        bail!("an ok point without its arc's mode and shapes");
                    }
                }
                Status::Failed => {}
            }
            if !seen.insert(row.key.clone()) {
                bail!("the point is given twice");
            }
            Ok(row)
        };
        rows.push(parse().with_context(|| format!("line {}", index + 2))?);
    }
    if rows.is_empty() {
        bail!("the sigma file holds no point");
    }
    Ok(rows)
}

pub fn read_sigma(path: &Path) -> Result<Vec<SigmaRow>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_sigma(&text).with_context(|| format!("in {}", path.display()))
}

/// The arc shapes that a per-point file carries; every ok row of an arc must give the same ones
pub fn shapes_of(rows: &[SigmaRow]) -> Result<Shapes> {
    let mut shapes = Shapes::new();
    for row in rows.iter().filter(|row| row.status == Status::Ok) {
        let (Some(mode), Some(late), Some(early)) = (row.mode_offset, row.late_shape, row.early_shape) else { bail!("{} row {} has no shape", row.key.arc.label(), row.key.row) };
        let at_limit = |shape: f64| shape <= SHAPE_LIMITS[0] || shape >= SHAPE_LIMITS[1];
        let shape = ArcShape { mode, late_shape: late, early_shape: early, late_at_limit: at_limit(late), early_at_limit: at_limit(early), pooled: 0, bandwidth: 0.0 };
        match shapes.get(&row.key.arc) {
            Some(known) if (known.mode, known.late_shape, known.early_shape) != (mode, late, early) => bail!("{} has two shapes", row.key.arc.label()),
            Some(_) => {}
            None => {
                shapes.insert(row.key.arc.clone(), shape);
            }
        }
    }
    Ok(shapes)
}

/// The release's rows with the recomputed ones in their place; a recomputed point must exist in the release
/// on the same axes. A recomputed point that waits for tail samples of its own keeps the release's row where
/// that row took its sigma from tail samples, since a run that recomputes a few points cannot afford the tail
/// draws.
pub fn merge(release: Vec<SigmaRow>, recomputed: Vec<SigmaRow>) -> Result<Vec<SigmaRow>> {
    let mut by_key: BTreeMap<PointKey, SigmaRow> = release.into_iter().map(|row| (row.key.clone(), row)).collect();
    for row in recomputed {
        let Some(old) = by_key.get(&row.key) else { bail!("{} row {} is not in the release's sigma file", row.key.arc.label(), row.key.row) };
        if !same_axes(old.axes, row.axes) {
            bail!("{} row {} sits at other axes than the release's point", row.key.arc.label(), row.key.row);
        }
        if wants_tail(&row) && old.tail_samples.is_some() {
            continue;
        }
        by_key.insert(row.key.clone(), row);
    }
    Ok(by_key.into_values().collect())
}

fn same_axes(first: (f64, Option<f64>), second: (f64, Option<f64>)) -> bool {
    let close = |a: f64, b: f64| (a - b).abs() <= 1e-6 * a.abs().max(b.abs());
    close(first.0, second.0)
        && match (first.1, second.1) {
            (Some(a), Some(b)) => close(a, b),
            (None, None) => true,
            _ => false,
        }
}

/// Sigma rows by point, for the writer
#[derive(Clone, Debug, Default)]
pub struct SigmaSet {
    pub rows: BTreeMap<PointKey, SigmaRow>,
}

/// Early and late values of one table, row by row
pub type EarlyLate = (Vec<Vec<f64>>, Vec<Vec<f64>>);

impl SigmaSet {
    pub fn new(rows: Vec<SigmaRow>) -> SigmaSet {
        SigmaSet { rows: rows.into_iter().map(|row| (row.key.clone(), row)).collect() }
    }

    /// Early and late sigma of a whole table on the nominal table's axes, or why it has none
    pub fn table(&self, arc: &ArcKey, index_1: &[f64], index_2: &[f64]) -> std::result::Result<EarlyLate, String> {
        let columns: Vec<Option<usize>> = if index_2.is_empty() { vec![None] } else { (0..index_2.len()).map(Some).collect() };
        let mut early = Vec::new();
        let mut late = Vec::new();
        let mut problems = Vec::new();
        for (row, &axis_1) in index_1.iter().enumerate() {
            let (mut early_row, mut late_row) = (Vec::new(), Vec::new());
            for &column in &columns {
                let key = PointKey { arc: arc.clone(), row, column };
                match self.rows.get(&key) {
                    None => problems.push(format!("row {}{} has no sigma", row, column.map(|column| format!(" column {}", column)).unwrap_or_default())),
                    Some(found) => {
                        if !same_axes(found.axes, (axis_1, column.map(|column| index_2[column]))) {
                            problems.push(format!("row {} of the sigma file sits off the nominal table's grid", row));
                            continue;
                        }
                        match found.early_late() {
                            Some((e, l)) => {
                                early_row.push(e);
                                late_row.push(l);
                            }
                            None => problems.push(format!("row {}{} failed: {}", row, column.map(|column| format!(" column {}", column)).unwrap_or_default(), found.reason)),
                        }
                    }
                }
            }
            early.push(early_row);
            late.push(late_row);
        }
        if problems.is_empty() {
            Ok((early, late))
        } else {
            let count = problems.len();
            problems.truncate(3);
            Err(format!("{} of {} points without sigma ({}{})", count, index_1.len() * columns.len(), problems.join("; "), if count > 3 { "; ..." } else { "" }))
        }
    }
}
