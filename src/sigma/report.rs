//! Statistics reports

use super::{figure, key_fields, ArcKey, PointStats, SigmaRow, Status};
use std::collections::BTreeMap;
use std::fmt::Write as _;

pub const STATISTICS_HEADER: &str = "cell,kind,table,when,edge,row,column,axis_1,axis_2,quantity,status,count,nominal,mean,winsorized_mean,sigma,skew,skew_error,kurtosis,excess_kurtosis,kurtosis_error,jarque_bera,q_minus3,q_minus2,q_minus1,q_0,q_plus1,q_plus2,q_plus3,beyond,mode,late_shape,early_shape,late_scale,early_scale,late_share,early_share,late_point,early_point,normal_late_point,normal_early_point,late_sigma,early_sigma,zero_fail_count,zero_fail_share,zero_fail_bound,floor,floor_count,choice,skew_low,skew_high,kurtosis_low,kurtosis_high,tail_samples,tail_early_point,tail_late_point,reason";


/// Every figure of every point, in SI units
pub fn statistics_csv(points: &[PointStats]) -> String {
    let mut out = String::from(STATISTICS_HEADER);
    out.push('\n');
    for point in points {
        let key = &point.key;
        let moments = point.moments.as_ref();
        let fit = point.fit.as_ref();
        let shape = point.shape.as_ref();
        let quantile = |at: usize| figure(point.quantiles.as_ref().map(|found| found[at].value));
        let beyond = point
            .quantiles
            .as_ref()
            .map(|found| found.iter().filter(|quantile| quantile.beyond).map(|quantile| quantile.sigmas.to_string()).collect::<Vec<_>>().join(";"))
            .unwrap_or_default();
        let mut fields = key_fields(key, point.axes);
        fields.extend([
            point.status.name().to_string(),
            point.count.to_string(),
            format!("{:e}", point.nominal),
            figure(moments.map(|m| m.mean)),
            figure(moments.map(|m| m.winsorized_mean)),
            figure(point.sigma),
            figure(moments.map(|m| m.skew)),
            figure(moments.map(|m| m.skew_error)),
            figure(moments.map(|m| m.kurtosis)),
            figure(moments.map(|m| m.excess)),
            figure(moments.map(|m| m.kurtosis_error)),
            figure(moments.map(|m| m.jarque_bera)),
        ]);
        fields.extend((0..7).map(quantile));
        fields.push(beyond);
        fields.extend([
            figure(fit.map(|f| f.mode)),
            figure(shape.filter(|_| fit.is_some()).map(|s| s.late_shape)),
            figure(shape.filter(|_| fit.is_some()).map(|s| s.early_shape)),
            figure(fit.map(|f| f.late_scale)),
            figure(fit.map(|f| f.early_scale)),
            figure(fit.map(|f| f.late_share)),
            figure(fit.map(|f| f.early_share)),
            figure(fit.map(|f| f.late_point)),
            figure(fit.map(|f| f.early_point)),
            figure(fit.map(|f| f.normal_late_point)),
            figure(fit.map(|f| f.normal_early_point)),
            figure(point.late_sigma),
            figure(point.early_sigma),
            fit.map(|f| f.zero_fail.beyond.to_string()).unwrap_or_default(),
            figure(fit.map(|f| f.zero_fail.share)),
            fit.map(|f| f.zero_fail.bound.to_string()).unwrap_or_default(),
            figure(point.floor),
            point.floor_count.map(|count| count.to_string()).unwrap_or_default(),
            choice_name(point),
            figure(point.departure.as_ref().map(|d| d.skew_range[0])),
            figure(point.departure.as_ref().map(|d| d.skew_range[1])),
            figure(point.departure.as_ref().map(|d| d.kurtosis_range[0])),
            figure(point.departure.as_ref().map(|d| d.kurtosis_range[1])),
            point.tail.map(|tail| tail.count.to_string()).unwrap_or_default(),
            figure(point.tail.map(|tail| tail.early_point)),
            figure(point.tail.map(|tail| tail.late_point)),
            super::quote(&point.reasons.join("; ")),
        ]);
        out += &fields.join(",");
        out.push('\n');
    }
    out
}

/// A failed point that waits for tail samples of its own
fn wants_tail(point: &PointStats) -> bool {
    point.status == Status::Failed && matches!(point.choice, Some(super::Choice::Departs | super::Choice::TableDeparts))
}

/// The branch that gave a point its early and late sigma, empty where it has none
fn choice_name(point: &PointStats) -> String {
    match point.choice {
        Some(choice) if point.status != Status::Failed || wants_tail(point) => choice.name().to_string(),
        _ => String::new(),
    }
}

/// The most skewed arc: the one holding the fitted point of largest skew magnitude. Floor points are left
/// out, because their skew is the floor's.
pub fn most_skewed(points: &[PointStats]) -> Option<&PointStats> {
    points
        .iter()
        .filter(|point| point.status == Status::Ok)
        .filter_map(|point| point.moments.as_ref().map(|m| (point, m.skew.abs())))
        .fold(None, |best: Option<(&PointStats, f64)>, (point, skew)| match best {
            Some((_, most)) if most >= skew => best,
            _ => Some((point, skew)),
        })
        .map(|(point, _)| point)
}

fn ps(value: Option<f64>) -> String {
    value.map(|value| format!("{:.3}", value * 1e12)).unwrap_or_else(|| "-".to_string())
}

/// Arcs ranked by skew, the most skewed arc, floor points and the arcs whose sigma table failed
pub fn markdown(points: &[PointStats], rows: &[SigmaRow], samples: usize, provenance: &str) -> String {
    let mut text = String::from("# Statistics of the mismatch samples, tt\n\n");
    let _ = writeln!(
        text,
        "Each point holds {samples} samples of the solver on the kit's own draws. Kurtosis is Pearson's b2 = m4 / m2^2, which is 3 for a normal, and the excess b2 - 3 is printed beside it. Skew is g1 = m3 / m2^1.5. At n = {samples} a normal sample gives standard errors of about {:.2} in skew and {:.2} in kurtosis, and every point of a cell shares the same draws, so neighbouring points share their sampling error. The generalized-Gaussian fit places each point's 0.135 % points with the mode and shapes pooled over its arc and the scale fitted per point, and the normal 3-sigma points are mean plus and minus 3 sigma. Which early and late sigma a point ships is set out below.\n",
        (6.0 * (samples as f64 - 2.0) / ((samples as f64 + 1.0) * (samples as f64 + 3.0))).sqrt(),
        (24.0 * samples as f64 * (samples as f64 - 2.0) * (samples as f64 - 3.0) / ((samples as f64 + 1.0).powi(2) * (samples as f64 + 3.0) * (samples as f64 + 5.0))).sqrt()
    );
    let _ = writeln!(text, "{}\n", provenance);

    // arcs ranked by their most skewed point
    let mut arcs: BTreeMap<&ArcKey, Vec<&PointStats>> = BTreeMap::new();
    for point in points {
        arcs.entry(&point.key.arc).or_default().push(point);
    }
    let mut ranked: Vec<(&ArcKey, Option<&PointStats>, usize, usize, usize)> = arcs
        .iter()
        .map(|(arc, members)| {
            let count = |status: Status| members.iter().filter(|point| point.status == status).count();
            let owned: Vec<PointStats> = members.iter().map(|point| (*point).clone()).collect();
            let top = most_skewed(&owned).map(|found| members.iter().find(|point| point.key == found.key).copied().unwrap());
            (*arc, top, count(Status::Ok), count(Status::Floor), count(Status::Failed))
        })
        .collect();
    ranked.sort_by(|a, b| {
        let skew = |entry: &(&ArcKey, Option<&PointStats>, usize, usize, usize)| entry.1.and_then(|point| point.moments.as_ref()).map(|m| m.skew.abs()).unwrap_or(-1.0);
        skew(b).total_cmp(&skew(a)).then(a.0.cmp(b.0))
    });

    text += "## Arcs ranked by skew\n\nEach row is one sigma table, at its most skewed fitted point. The 3-sigma columns give the distance from nominal to the late and early points of the normal fit and of the generalized-Gaussian fit.\n\n";
    text += "| arc | points ok / floor / failed | at (ps, fF or ps) | skew | kurtosis (excess) | Jarque-Bera | sigma (ps) | early (ps) | late (ps) | normal late / early 3-sigma (ps) | fitted late / early 3-sigma (ps) | shapes late / early | zero-fail |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (arc, top, ok, floor, failed) in &ranked {
        let Some(point) = top else {
            let _ = writeln!(text, "| {} | {} / {} / {} | - | - | - | - | - | - | - | - | - | - | - |", arc.label(), ok, floor, failed);
            continue;
        };
        let m = point.moments.as_ref().unwrap();
        let fit = point.fit.as_ref();
        let shape = point.shape.as_ref();
        let second = match (point.key.arc.kind.as_str(), point.axes.1) {
            ("delay", Some(load)) => format!(", {:.2}", load * 1e15),
            (_, Some(slew)) => format!(", {:.1}", slew * 1e12),
            _ => String::new(),
        };
        let _ = writeln!(
            text,
            "| {} | {} / {} / {} | {:.1}{} | {:.3} ± {:.3} | {:.3} ({:+.3}) | {:.2} | {} | {} | {} | {} / {} | {} / {} | {} | {} |",
            arc.label(),
            ok,
            floor,
            failed,
            point.axes.0 * 1e12,
            second,
            m.skew,
            m.skew_error,
            m.kurtosis,
            m.excess,
            m.jarque_bera,
            ps(point.sigma),
            ps(point.early_sigma),
            ps(point.late_sigma),
            ps(fit.map(|f| f.normal_late_point - point.nominal)),
            ps(fit.map(|f| point.nominal - f.normal_early_point)),
            ps(fit.map(|f| f.late_point - point.nominal)),
            ps(fit.map(|f| point.nominal - f.early_point)),
            shape.map(|s| format!("{:.2}{} / {:.2}{}", s.late_shape, if s.late_at_limit { " (limit)" } else { "" }, s.early_shape, if s.early_at_limit { " (limit)" } else { "" })).unwrap_or_else(|| "-".to_string()),
            fit.map(|f| if f.zero_fail.bound { format!("none, bound {:.3}", f.zero_fail.share) } else { format!("{} ({:.3})", f.zero_fail.beyond, f.zero_fail.share) }).unwrap_or_else(|| "-".to_string()),
        );
    }

    // which fit each point ships
    let mut counts: BTreeMap<String, usize> = BTreeMap::new();
    for point in points {
        *counts.entry(choice_name(point)).or_default() += 1;
    }
    let count = |name: &str| counts.get(name).copied().unwrap_or(0);
    let _ = writeln!(
        text,
        "\n## Early and late sigma shipped\n\nA point whose Jarque-Bera lies under {:.3} ships the normal fit, a third of the distance from nominal to the mean minus and plus three sigma, and a point above it ships the fit with its arc's shapes. A sigma table departs where a point above that Jarque-Bera has a skew or kurtosis outside the central {:.0} % of {} sets of its size drawn from its fit. Every fitted point of a departing table ships the 0.135 % and 99.865 % points of at least {} tail samples of its own, and fails without them. Normal: {}. Arc shape: {}. Own tail: {} (of which {} failed for want of tail samples).\n",
        super::JARQUE_BERA_NORMAL,
        100.0 * crate::stats::DEPARTURE_SHARE,
        crate::stats::DEPARTURE_SETS,
        crate::stats::LEAST_SAMPLES,
        count("normal"),
        count("arc shape"),
        count("own tail"),
        points.iter().filter(|point| wants_tail(point)).count()
    );
    let departing: Vec<&PointStats> = points.iter().filter(|point| choice_name(point) == "own tail").collect();
    if !departing.is_empty() {
        text += "| arc | row | column | departs | skew (range) | kurtosis (range) | tail samples | early / late (ps) |\n|---|---|---|---|---|---|---|---|\n";
        for point in departing {
            let departure = point.departure.as_ref().unwrap();
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {:.3} ({:.3} to {:.3}) | {:.3} ({:.3} to {:.3}) | {} | {} / {} |",
                point.key.arc.label(),
                point.key.row,
                point.key.column.map(|c| c.to_string()).unwrap_or_else(|| "-".to_string()),
                if point.choice == Some(super::Choice::Departs) { "itself" } else { "its table" },
                departure.skew,
                departure.skew_range[0],
                departure.skew_range[1],
                departure.kurtosis,
                departure.kurtosis_range[0],
                departure.kurtosis_range[1],
                point.tail.map(|tail| tail.count.to_string()).unwrap_or_else(|| "none".to_string()),
                ps(point.early_sigma.filter(|_| point.tail.is_some())),
                ps(point.late_sigma.filter(|_| point.tail.is_some())),
            );
        }
    }

    // floor points
    let floors: Vec<&PointStats> = points.iter().filter(|point| point.status == Status::Floor).collect();
    if !floors.is_empty() {
        text += "\n## Pulse widths at the floor\n\nThese points are set by the driver waveform's shortest pulse: at least one sample lies within 0.2 ps of it. Their sigma tables hold the plain sigma of their samples, and they are left out of their arc's shape.\n\n| arc | related slew (ps) | floor (ps) | samples above it | sigma (ps) |\n|---|---|---|---|---|\n";
        for point in floors {
            let _ = writeln!(text, "| {} | {:.1} | {} | {} of {} | {} |", point.key.arc.label(), point.axes.0 * 1e12, ps(point.floor), point.floor_count.unwrap_or(0), point.count, ps(point.sigma));
        }
    }

    // failed points
    let failed: Vec<&SigmaRow> = rows.iter().filter(|row| row.status == Status::Failed).collect();
    text += "\n## Failed points\n\n";
    if failed.is_empty() {
        text += "No point failed.\n";
    } else {
        text += "A failed point fails its arc's whole sigma table, and the arc is left out of the written Liberty with its side states.\n\n| arc | row | column | reason |\n|---|---|---|---|\n";
        for row in failed {
            let _ = writeln!(text, "| {} | {} | {} | {} |", row.key.arc.label(), row.key.row, row.key.column.map(|c| c.to_string()).unwrap_or_else(|| "-".to_string()), row.reason.replace('|', "/"));
        }
    }
    text
}
