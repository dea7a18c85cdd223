//! Sigma tests

use super::report::{markdown, most_skewed, statistics_csv, STATISTICS_HEADER};
use super::*;
use statrs::distribution::{ContinuousCDF, Normal};

const PS: f64 = 1e-12;
const CELL: &str = "sky130_fd_sc_hd__dlxtn_1";

/// Normal scores about a centre, in seconds
fn scores(count: usize, centre: f64, spread: f64) -> Vec<f64> {
    let normal = Normal::standard();
    (1..=count).map(|i| centre + spread * normal.inverse_cdf((i as f64 - 0.5) / count as f64)).collect()
}

fn delay_lines(row: usize, column: usize, values: &[f64], nominal: f64) -> String {
    let mut text = String::new();
    for (index, value) in values.iter().enumerate() {
        text += &format!("delay,D-Q,,rise,{row},{column},1e-11,5e-16,delay,{},{:e},{:e},ok,complete,\n", index + 1, value, nominal);
    }
    text
}

fn pulse_lines(row: usize, values: &[Result<f64, &str>], nominal: f64) -> String {
    let failed = values.iter().any(|value| value.is_err());
    let mut text = String::new();
    for (index, value) in values.iter().enumerate() {
        let status = if failed { "failed" } else { "complete" };
        text += &match value {
            Ok(value) => format!("constraint,GATE_N/min_pulse_width/GATE_N,,fall,{row},,1e-11,,constraint,{},{:e},{:e},ok,{status},\n", index + 1, value, nominal),
            Err(reason) => format!("constraint,GATE_N/min_pulse_width/GATE_N,,fall,{row},,1e-11,,constraint,{},,{:e},failed,{status},{}\n", index + 1, nominal, quote(reason)),
        };
    }
    text
}

fn file(body: &str) -> String {
    format!("{}\n{}", SAMPLES_HEADER, body)
}

#[test]
fn samples_file_parses_and_merges() {
    println!("two points of a delay arc and a pulse width with a failed sample");
    let body = delay_lines(0, 0, &scores(10, 200.0 * PS, 5.0 * PS), 201.0 * PS)
        + &delay_lines(0, 1, &scores(10, 300.0 * PS, 7.0 * PS), 301.0 * PS)
        + &pulse_lines(2, &[Ok(150.0 * PS), Err("no \"edge\", found"), Ok(151.0 * PS)], 150.0 * PS);
    let points = parse_samples(CELL, &file(&body)).unwrap();
    assert_eq!(points.len(), 3);
    let pulse = points.iter().find(|point| point.key.column.is_none()).unwrap();
    assert_eq!(pulse.samples[&2], Err("no \"edge\", found".to_string()));
    assert_eq!(pulse.axes, (1e-11, None));

    println!("the same point in two files fails");
    let folder = std::env::temp_dir().join(format!("taildelay-sigma-merge-{}", std::process::id()));
    let (first, second) = (folder.join("one").join(format!("{CELL}.csv")), folder.join("two").join(format!("{CELL}.csv")));
    for path in [&first, &second] {
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, file(&delay_lines(0, 0, &scores(10, 200.0 * PS, 5.0 * PS), 201.0 * PS))).unwrap();
    }
    assert_eq!(read_samples(&[first.clone()]).unwrap().len(), 1);
    assert!(read_samples(&[first.clone(), second]).is_err());
    assert!(read_samples(&[folder.join("none.csv")]).is_err());
}

#[test]
fn garbled_samples_file_fails() {
    println!("each garbled file must fail");
    let good = delay_lines(0, 0, &scores(10, 200.0 * PS, 5.0 * PS), 201.0 * PS);
    let line = good.lines().next().unwrap().to_string();
    let cases: Vec<(&str, String)> = vec![
        ("empty", String::new()),
        ("header only", file("")),
        ("wrong header", format!("kind,table\n{}", good)),
        ("short line", file(&(good.clone() + "delay,D-Q,,rise,0,0\n"))),
        ("NaN value", file(&(good.clone() + &line.replace(",ok,", ",ok,").replacen(",1,", ",11,", 1).replace("e-10,2.01", "NaN,2.01")))),
        ("value not a number", file(&good.replacen("e-10,", "x,", 1))),
        ("bad edge", file(&good.replacen(",rise,", ",up,", 1))),
        ("bad kind", file(&good.replacen("delay,D-Q", "timing,D-Q", 1))),
        ("wrong quantity", file(&good.replacen(",delay,1,", ",constraint,1,", 1))),
        ("sample twice", file(&(good.clone() + &line))),
        ("sample zero", file(&good.replacen(",delay,1,", ",delay,0,", 1))),
        ("failed without reason", file(&good.replacen(",ok,complete,", ",failed,complete,", 1))),
        ("ok with a reason", file(&good.replacen(",ok,complete,", ",ok,complete,\"why\"", 1))),
        ("point marked failed", file(&good.replace(",ok,complete,", ",ok,failed,"))),
        ("other nominal", file(&good.replacen("e-10,ok", "1e-10,ok", 1).replacen("2.01e-10,ok", "2.02e-10,ok", 1))),
        ("unquoted reason", file(&pulse_lines(0, &[Ok(1.0 * PS), Err("x")], PS).replace("\"x\"", "x"))),
    ];
    for (name, text) in cases {
        println!("  {}", name);
        assert!(parse_samples(CELL, &text).is_err(), "{} parsed", name);
    }
}

fn raw(row: usize, column: Option<usize>, values: Vec<f64>, nominal: f64) -> RawPoint {
    RawPoint {
        key: PointKey {
            arc: ArcKey { cell: CELL.into(), kind: if column.is_some() { "delay" } else { "constraint" }.into(), table: "T".into(), when: None, rising: true, quantity: if column.is_some() { "delay" } else { "constraint" }.into() },
            row,
            column,
        },
        axes: (10.0 * PS * (row + 1) as f64, column.map(|column| 1e-15 * (column + 1) as f64)),
        nominal,
        samples: values.into_iter().enumerate().map(|(index, value)| (index + 1, Ok(value))).collect(),
    }
}

#[test]
fn failed_sample_or_count_fails_the_point() {
    println!("a failed sample, a missing sample and a zero spread each fail their point");
    let mut failed = raw(0, Some(0), scores(100, 200.0 * PS, 5.0 * PS), 200.0 * PS);
    failed.samples.insert(7, Err("did not settle".into()));
    let short = raw(0, Some(1), scores(99, 200.0 * PS, 5.0 * PS), 200.0 * PS);
    let flat = raw(1, Some(0), vec![200.0 * PS; 100], 200.0 * PS);
    let good = raw(1, Some(1), scores(100, 200.0 * PS, 5.0 * PS), 200.0 * PS);
    let found = statistics(&[failed, short, flat, good], 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
    for point in &found {
        println!("  row {} column {:?}: {} {:?}", point.key.row, point.key.column, point.status.name(), point.reasons);
    }
    assert_eq!(found.iter().map(|point| point.status).collect::<Vec<_>>(), [Status::Failed, Status::Failed, Status::Failed, Status::Ok]);
    assert!(found[0].reasons[0].contains("1 of 100 samples failed: did not settle"));
    assert!(found[1].reasons[0].contains("99 samples"));
    let rows: Vec<SigmaRow> = found.iter().map(|point| SigmaRow::of(point, "test")).collect();
    let set = SigmaSet::new(rows);
    let arc = found[0].key.arc.clone();
    let error = set.table(&arc, &[10.0 * PS, 20.0 * PS], &[1e-15, 2e-15]).unwrap_err();
    println!("  table: {}", error);
    assert!(error.starts_with("3 of 4 points"));
}

#[test]
fn floor_within_and_past_its_margin() {
    println!("pulse widths with their lowest sample just inside and just past 0.2 ps above the floor");
    let floor = 150.0 * PS;
    let spread = scores(100, 170.0 * PS, 4.0 * PS);
    let lowest = spread.iter().copied().fold(f64::INFINITY, f64::min);
    let lift = |margin: f64| spread.iter().map(|value| value - lowest + floor + margin).collect::<Vec<_>>();
    let inside = raw(0, None, lift(0.19 * PS), 170.0 * PS);
    let past = raw(1, None, lift(0.21 * PS), 170.0 * PS);
    let found = statistics(&[inside, past], 100, |_| Ok(Some(floor)), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
    println!("  inside: {} with {:?} above; past: {} with {:?} above", found[0].status.name(), found[0].floor_count, found[1].status.name(), found[1].floor_count);
    assert_eq!((found[0].status, found[0].floor_count), (Status::Floor, Some(99)));
    assert_eq!((found[1].status, found[1].floor_count), (Status::Ok, Some(100)));
    let plain = found[0].moments.as_ref().unwrap().sigma;
    assert_eq!((found[0].early_sigma, found[0].late_sigma), (Some(plain), Some(plain)));

    println!("every sample at the floor gives a zero sigma, not a failure");
    let flat = raw(2, None, vec![floor; 100], 170.0 * PS);
    let found = statistics(&[flat], 100, |_| Ok(Some(floor)), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
    assert_eq!((found[0].status, found[0].late_sigma, found[0].floor_count), (Status::Floor, Some(0.0), Some(0)), "{:?}", found[0].late_sigma);
}

#[test]
fn given_shapes_replace_the_pooled_ones() {
    println!("a recomputed point keeps the release's shapes");
    let points = [raw(0, Some(0), scores(100, 200.0 * PS, 5.0 * PS), 200.0 * PS), raw(0, Some(1), scores(100, 300.0 * PS, 9.0 * PS), 300.0 * PS)];
    let pooled = statistics(&points, 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
    let mut shapes = shapes_of(&pooled.iter().map(|point| SigmaRow::of(point, "release")).collect::<Vec<_>>()).unwrap();
    let again = statistics(&points[1..], 100, |_| Ok(None), Some(&shapes), &BTreeSet::new(), &TailSamples::new()).unwrap();
    let fitted = |point: &PointStats| point.fit.as_ref().map(|fit| (fit.early_sigma, fit.late_sigma)).unwrap();
    assert_eq!(fitted(&again[0]), fitted(&pooled[1]));
    let shape = shapes.values_mut().next().unwrap();
    shape.late_shape = 1.0;
    let moved = statistics(&points[1..], 100, |_| Ok(None), Some(&shapes), &BTreeSet::new(), &TailSamples::new()).unwrap();
    println!("  fitted late sigma {:.4} ps with the pooled shape, {:.4} ps with shape 1", fitted(&pooled[1]).1 / PS, fitted(&moved[0]).1 / PS);
    assert!(fitted(&moved[0]).1 != fitted(&pooled[1]).1);
    assert!(statistics(&points, 100, |_| Ok(None), Some(&Shapes::new()), &BTreeSet::new(), &TailSamples::new()).unwrap().iter().all(|point| point.status == Status::Failed));
}

#[test]
fn sigma_file_round_trip_and_garbled_rows() {
    println!("write, read back and merge the per-point file");
    let points = [raw(0, Some(0), scores(100, 200.0 * PS, 5.0 * PS), 200.0 * PS), raw(1, Some(0), scores(100, 300.0 * PS, 9.0 * PS), 300.0 * PS)];
    let found = statistics(&points, 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
    let rows: Vec<SigmaRow> = found.iter().map(|point| SigmaRow::of(point, "release")).collect();
    let text = sigma_csv(&rows);
    let back = parse_sigma(&text).unwrap();
    assert_eq!(back.len(), 2);
    for (a, b) in rows.iter().zip(&back) {
        assert_eq!(a.key, b.key);
        assert!((a.late_sigma.unwrap() / b.late_sigma.unwrap() - 1.0).abs() < 1e-14);
    }
    let mut fresh = back[1].clone();
    fresh.late_sigma = Some(1.0 * PS);
    fresh.source = "ci".into();
    let merged = merge(back.clone(), vec![fresh.clone()]).unwrap();
    assert_eq!((merged[1].late_sigma, merged[1].source.as_str(), merged[0].source.as_str()), (Some(1.0 * PS), "ci", "release"));
    let mut stranger = fresh.clone();
    stranger.key.row = 7;
    assert!(merge(back.clone(), vec![stranger]).is_err());
    let mut moved = fresh;
    moved.axes.0 *= 1.01;
    assert!(merge(back.clone(), vec![moved]).is_err());

    println!("garbled rows fail");
    let line = text.lines().nth(1).unwrap();
    let header = SIGMA_HEADER;
    let cases = [
        ("no rows", format!("{header}\n")),
        ("wrong header", format!("cell\n{line}\n")),
        ("ok without late sigma", format!("{header}\n{}\n", replace_field(line, 14, ""))),
        ("negative early sigma", format!("{header}\n{}\n", replace_field(line, 13, "-1e-12"))),
        ("failed without reason", format!("{header}\n{}\n", replace_field(line, 10, "failed"))),
        ("unknown status", format!("{header}\n{}\n", replace_field(line, 10, "good"))),
        ("no source", format!("{header}\n{}\n", replace_field(line, 21, ""))),
        ("ok without shape", format!("{header}\n{}\n", replace_field(line, 19, ""))),
        ("NaN nominal", format!("{header}\n{}\n", replace_field(line, 11, "NaN"))),
        ("twice", format!("{header}\n{line}\n{line}\n")),
        ("short", format!("{header}\n{}\n", line.rsplit_once(',').unwrap().0.rsplit_once(',').unwrap().0)),
    ];
    for (name, text) in cases {
        println!("  {}", name);
        assert!(parse_sigma(&text).is_err(), "{} parsed", name);
    }
}

fn replace_field(line: &str, at: usize, value: &str) -> String {
    let mut fields: Vec<&str> = line.split(',').collect();
    fields[at] = value;
    fields.join(",")
}

#[test]
fn sigma_table_on_and_off_the_grid() {
    println!("the writer's table takes early and late on the nominal grid and refuses another grid");
    let points = [raw(0, Some(0), scores(100, 200.0 * PS, 5.0 * PS), 200.0 * PS), raw(0, Some(1), scores(100, 300.0 * PS, 9.0 * PS), 300.0 * PS)];
    let found = statistics(&points, 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
    let set = SigmaSet::new(found.iter().map(|point| SigmaRow::of(point, "release")).collect());
    let arc = found[0].key.arc.clone();
    let (early, late) = set.table(&arc, &[10.0 * PS], &[1e-15, 2e-15]).unwrap();
    assert_eq!(early, vec![vec![found[0].early_sigma.unwrap(), found[1].early_sigma.unwrap()]]);
    assert_eq!(late, vec![vec![found[0].late_sigma.unwrap(), found[1].late_sigma.unwrap()]]);
    assert!(set.table(&arc, &[11.0 * PS], &[1e-15, 2e-15]).is_err());
    assert!(set.table(&arc, &[10.0 * PS], &[1e-15, 2e-15, 3e-15]).is_err());
    assert!(set.table(&arc, &[10.0 * PS], &[]).is_err());
}

#[test]
fn most_skewed_in_either_order() {
    println!("the most skewed point, with the larger skew first and last, and a floor point ignored");
    let normal = scores(100, 200.0 * PS, 5.0 * PS);
    let skewed: Vec<f64> = normal.iter().map(|value| 200.0 * PS + (value - 200.0 * PS) + 0.05 * (value - 200.0 * PS).powi(2) / PS).collect();
    let mut left = raw(0, Some(0), normal.clone(), 200.0 * PS);
    left.key.arc.table = "A".into();
    let mut right = raw(0, Some(0), skewed, 200.0 * PS);
    right.key.arc.table = "B".into();
    for order in [vec![left.clone(), right.clone()], vec![right.clone(), left.clone()]] {
        let found = statistics(&order, 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
        let top = most_skewed(&found).unwrap();
        println!("  most skewed: {} at skew {:.3}", top.key.arc.table, top.moments.as_ref().unwrap().skew);
        assert_eq!(top.key.arc.table, "B");
        let rows: Vec<SigmaRow> = found.iter().map(|point| SigmaRow::of(point, "release")).collect();
        let text = markdown(&found, &rows, 100, "test run");
        assert!(text.find("T B").unwrap_or(usize::MAX) > 0);
        assert!(text.contains("Pearson"));
    }
}

#[test]
fn statistics_file_against_a_hand_calculation() {
    println!("the statistics file's row of a small set of 1, 2, 3, 4 and 10 ps");
    let values: Vec<f64> = [1.0, 2.0, 3.0, 10.0, 4.0].iter().map(|value| value * PS).collect();
    let point = raw(0, Some(0), values, 3.0 * PS);
    let found = statistics(&[point], 5, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
    let text = statistics_csv(&found);
    let mut lines = text.lines();
    assert_eq!(lines.next().unwrap(), STATISTICS_HEADER);
    let names: Vec<&str> = STATISTICS_HEADER.split(',').collect();
    let fields: Vec<&str> = lines.next().unwrap().split(',').collect();
    let field = |name: &str| fields[names.iter().position(|n| *n == name).unwrap()];
    println!("  mean {}, sigma {}, skew {}, kurtosis {}", field("mean"), field("sigma"), field("skew"), field("kurtosis"));
    let close = |name: &str, expected: f64| assert!((field(name).parse::<f64>().unwrap() / expected - 1.0).abs() < 1e-9, "{} {}", name, field(name));
    close("mean", 4.0 * PS);
    close("winsorized_mean", 3.0 * PS);
    close("sigma", 12.5_f64.sqrt() * PS);
    close("skew", 36.0 / 10.0_f64.powf(1.5));
    close("kurtosis", 2.788);
    close("excess_kurtosis", -0.212);
    close("jarque_bera", 1.0893633333333);
}

#[test]
fn choice_just_inside_and_past_the_normal_point() {
    println!("Jarque-Bera on each side of 5.991, with and without a departure");
    let kept = crate::stats::Departure { skew: 0.0, kurtosis: 3.0, skew_range: [-1.0, 1.0], kurtosis_range: [2.0, 5.0] };
    let gone = crate::stats::Departure { skew: 2.0, ..kept.clone() };
    assert_eq!(choose(5.990, &kept, false), Choice::Normal);
    assert_eq!(choose(5.990, &gone, false), Choice::Normal);
    assert_eq!(choose(5.992, &kept, false), Choice::Arc);
    assert_eq!(choose(5.992, &gone, false), Choice::Departs);
    assert_eq!(choose(f64::NAN, &kept, false), Choice::Arc);

    println!("the same in a sigma table that holds a departing point");
    assert_eq!(choose(5.990, &kept, true), Choice::TableDeparts);
    assert_eq!(choose(5.990, &gone, true), Choice::TableDeparts);
    assert_eq!(choose(5.992, &kept, true), Choice::TableDeparts);
    assert_eq!(choose(5.992, &gone, true), Choice::Departs);
    assert_eq!(Choice::TableDeparts.name(), Choice::Departs.name());
}

/// A point of 100 samples whose first `far` samples sit 12 sigmas early
fn with_far_mode(row: usize, far: usize) -> RawPoint {
    let mut values = scores(100, 45.0 * PS, 1.9 * PS);
    values.swap(0, 50);
    for value in values.iter_mut().take(far) {
        *value -= 22.0 * PS;
    }
    raw(row, Some(0), values, 45.0 * PS)
}

#[test]
fn normal_points_ship_the_normal_fit_and_departing_points_need_their_tails() {
    println!("an arc of near-normal points and one with a far early mode");
    let mut points: Vec<RawPoint> = (0..6).map(|row| raw(row, Some(0), scores(100, (45.0 + row as f64) * PS, (1.9 + 0.1 * row as f64) * PS), (45.0 + row as f64) * PS)).collect();

    // the near-normal points on their own
    let found = statistics(&points, 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
    for point in &found[..6] {
        println!("  row {}: {:?} early {:e} late {:e}", point.key.row, point.status, point.early_sigma.unwrap(), point.late_sigma.unwrap());
        assert_eq!(point.status, Status::Ok);
        let mean = point.moments.as_ref().unwrap().mean;
        let sigma = point.sigma.unwrap();
        assert!((point.early_sigma.unwrap() - (sigma + (point.nominal - mean) / 3.0)).abs() < 1e-24);
        assert!((point.late_sigma.unwrap() - (sigma + (mean - point.nominal) / 3.0)).abs() < 1e-24);
    }

    // a mean 3 ps above nominal parts the two by 2 ps, late above early
    let mut shifted = points.clone();
    shifted[0].nominal -= 3.0 * PS;
    let found = statistics(&shifted, 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
    let part = found[0].late_sigma.unwrap() - found[0].early_sigma.unwrap();
    assert!((part - 2.0 * PS).abs() < 1e-6 * PS, "{:e}", part);
    let mut below = points.clone();
    below[0].nominal += 3.0 * PS;
    let found_below = statistics(&below, 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
    assert!((found_below[0].early_sigma.unwrap() - found_below[0].late_sigma.unwrap() - 2.0 * PS).abs() < 1e-6 * PS);

    // a nominal past the mean plus three sigma fails the point
    let mut outside = points.clone();
    outside[0].nominal += 6.0 * PS;
    let found_outside = statistics(&outside, 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
    assert_eq!(found_outside[0].status, Status::Failed);

    // with the far point beside them and no tails, it fails
    points.push(with_far_mode(6, 3));
    let found = statistics(&points, 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
    let far = &found[6];
    println!("  far point: {:?} {}", far.status, far.reasons.join("; "));
    assert_eq!(far.status, Status::Failed);
    assert!(far.reasons[0].starts_with(DEPARTS));

    // its tail: 1,000 samples with 3 % of them 22 ps early
    let mut tail = scores(1000, 45.0 * PS, 1.9 * PS);
    for (index, value) in tail.iter_mut().enumerate() {
        if index % 33 == 0 {
            *value -= 22.0 * PS;
        }
    }
    let mut tails = TailSamples::new();
    for point in &points[..6] {
        tails.insert(point.key.clone(), scores(1000, point.nominal, 1.9 * PS));
    }
    tails.insert(points[6].key.clone(), tail.clone());
    let found = statistics(&points, 100, |_| Ok(None), None, &BTreeSet::new(), &tails).unwrap();
    let far = &found[6];
    let own = crate::stats::empirical(&tail, 45.0 * PS).unwrap();
    println!("  far point with tails: early {:e} late {:e}", far.early_sigma.unwrap(), far.late_sigma.unwrap());
    assert_eq!(far.status, Status::Ok);
    assert_eq!((far.early_sigma, far.late_sigma), (Some(own.early), Some(own.late)));
    assert!(far.early_sigma.unwrap() > 5.0 * PS);
    assert_eq!(SigmaRow::of(far, "release").tail_samples, Some(1000));

    // a short or failed tail does not serve
    tails.insert(points[6].key.clone(), tail[..999].to_vec());
    let found = statistics(&points, 100, |_| Ok(None), None, &BTreeSet::new(), &tails).unwrap();
    assert_eq!(found[6].status, Status::Failed);
}

/// A point of 100 samples with a mild early tail: its Jarque-Bera passes 5.991 and its skew stays inside
/// what the arc's shape gives
fn with_mild_tail(row: usize) -> RawPoint {
    let mut values = scores(100, 50.0 * PS, 2.0 * PS);
    for value in values.iter_mut().take(4) {
        *value -= 2.5 * PS;
    }
    raw(row, Some(0), values, 50.0 * PS)
}

#[test]
fn a_departing_point_sends_its_whole_sigma_table_to_own_tails() {
    println!("an arc of normal points, a mildly skewed point and a point with a far early mode, in both orders");
    let normal: Vec<RawPoint> = (0..5).map(|row| raw(row, Some(0), scores(100, (45.0 + row as f64) * PS, 1.9 * PS), (45.0 + row as f64) * PS)).collect();
    let mild = with_mild_tail(5);
    let far = with_far_mode(6, 3);
    let alone: Vec<RawPoint> = normal.iter().cloned().chain(std::iter::once(mild.clone())).collect();
    let found = statistics(&alone, 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
    let kept = found.iter().find(|point| point.key.row == 5).unwrap();
    println!("  mild point alone: Jarque-Bera {:.2}, {:?}", kept.moments.as_ref().unwrap().jarque_bera, kept.choice);
    assert!(kept.moments.as_ref().unwrap().jarque_bera >= JARQUE_BERA_NORMAL);
    assert_eq!(kept.choice, Some(Choice::Arc));
    assert_eq!(kept.status, Status::Ok);

    for order in [[5usize, 6], [6, 5]] {
        let mut points = normal.clone();
        for row in order {
            points.push(if row == 5 { mild.clone() } else { far.clone() });
        }
        let found = statistics(&points, 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
        let at = |row: usize| found.iter().find(|point| point.key.row == row).unwrap();
        println!("  order {:?}: mild {:?} {}, far {:?}", order, at(5).choice, at(5).reasons.join("; "), at(6).choice);
        assert_eq!(at(5).choice, Some(Choice::TableDeparts));
        assert_eq!(at(5).status, Status::Failed);
        assert!(at(5).reasons[0].starts_with(TABLE_DEPARTS));
        assert_eq!(at(6).choice, Some(Choice::Departs));
        for row in 0..5 {
            assert!(at(row).moments.as_ref().unwrap().jarque_bera < JARQUE_BERA_NORMAL);
            assert_eq!(at(row).choice, Some(Choice::TableDeparts));
            assert_eq!(at(row).status, Status::Failed);
        }

        // every point waits for its tail, and each takes its own
        let rows: Vec<SigmaRow> = found.iter().map(|point| SigmaRow::of(point, "release")).collect();
        let mut asked: Vec<usize> = departing(&rows, CELL).unwrap().iter().map(|request| request.row).collect();
        asked.sort();
        assert_eq!(asked, (0..7).collect::<Vec<_>>());
        assert_eq!(departed_of(&rows).len(), 1);
        let mut tails = TailSamples::new();
        for point in &points {
            tails.insert(point.key.clone(), scores(1000, point.nominal, (2.0 + 0.1 * point.key.row as f64) * PS));
        }
        let found = statistics(&points, 100, |_| Ok(None), None, &BTreeSet::new(), &tails).unwrap();
        for point in &found {
            let own = crate::stats::empirical(&tails[&point.key], point.nominal).unwrap();
            assert_eq!(point.status, Status::Ok);
            assert_eq!((point.early_sigma, point.late_sigma), (Some(own.early), Some(own.late)));
        }
    }

    println!("a release that lists the table as departed sends the mild point to its tail without the far point");
    let mut departed = BTreeSet::new();
    departed.insert(mild.key.arc.clone());
    let found = statistics(&alone, 100, |_| Ok(None), None, &departed, &TailSamples::new()).unwrap();
    assert!(found.iter().all(|point| point.choice == Some(Choice::TableDeparts) && point.status == Status::Failed));
    let mut other = mild.key.arc.clone();
    other.rising = !other.rising;
    let found = statistics(&alone, 100, |_| Ok(None), None, &BTreeSet::from([other]), &TailSamples::new()).unwrap();
    assert_eq!(found.iter().find(|point| point.key.row == 5).unwrap().choice, Some(Choice::Arc));
    assert_eq!(found.iter().find(|point| point.key.row == 0).unwrap().choice, Some(Choice::Normal));
}

#[test]
fn departing_rows_become_tail_requests() {
    println!("failed departing rows of one cell, and nothing else");
    let mut points: Vec<RawPoint> = (0..6).map(|row| raw(row, Some(0), scores(100, (45.0 + row as f64) * PS, 1.9 * PS), (45.0 + row as f64) * PS)).collect();
    points.push(with_far_mode(6, 3));
    let found = statistics(&points, 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
    let rows: Vec<SigmaRow> = found.iter().map(|point| SigmaRow::of(point, "release")).collect();
    let requests = departing(&rows, CELL).unwrap();
    assert_eq!(requests.len(), 7);
    assert!(requests.iter().all(|request| request.column == Some(0)));
    assert!(departing(&rows, "sky130_fd_sc_hd__nokit_1").unwrap().is_empty());
    assert!(departing(&rows[..6], CELL).unwrap().len() == 6);

    println!("the tail count survives the per-point file, and a short or garbled count fails");
    let mut tails = TailSamples::new();
    for point in &points[..6] {
        tails.insert(point.key.clone(), scores(1000, point.nominal, 1.9 * PS));
    }
    tails.insert(points[6].key.clone(), scores(1000, 45.0 * PS, 1.9 * PS).into_iter().enumerate().map(|(index, value)| if index % 33 == 0 { value - 22.0 * PS } else { value }).collect());
    let found = statistics(&points, 100, |_| Ok(None), None, &BTreeSet::new(), &tails).unwrap();
    let rows: Vec<SigmaRow> = found.iter().map(|point| SigmaRow::of(point, "release")).collect();
    let text = sigma_csv(&rows);
    assert_eq!(parse_sigma(&text).unwrap(), rows);
    let line = text.lines().find(|line| line.contains(",1000,")).unwrap();
    for bad in [",999,", ",x,"] {
        let garbled = format!("{}\n{}\n", SIGMA_HEADER, line.replace(",1000,", bad));
        assert!(parse_sigma(&garbled).is_err(), "{}", bad);
    }
}

#[test]
fn merge_keeps_release_tails_of_departing_points() {
    println!("a departing recomputed row keeps the release's tail row");
    let points: Vec<RawPoint> = (0..6).map(|row| raw(row, Some(0), scores(100, (45.0 + row as f64) * PS, 1.9 * PS), (45.0 + row as f64) * PS)).chain(std::iter::once(with_far_mode(6, 3))).collect();
    let mut tails = TailSamples::new();
    tails.insert(points[6].key.clone(), scores(1000, 45.0 * PS, 1.9 * PS).into_iter().enumerate().map(|(index, value)| if index % 33 == 0 { value - 22.0 * PS } else { value }).collect());
    let release: Vec<SigmaRow> = statistics(&points, 100, |_| Ok(None), None, &BTreeSet::new(), &tails).unwrap().iter().map(|point| SigmaRow::of(point, "release")).collect();

    // recomputed without tails, the departing point keeps the release's tail row
    let fresh: Vec<SigmaRow> = statistics(&points, 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap().iter().map(|point| SigmaRow::of(point, "recomputed")).collect();
    assert_eq!(fresh[6].status, Status::Failed);
    let merged = merge(release.clone(), fresh.clone()).unwrap();
    assert_eq!(merged[6], release[6]);
    assert_eq!(merged[0].source, "recomputed");

    // a release row without tails does not stand in
    let mut bare = release.clone();
    bare[6].tail_samples = None;
    let merged = merge(bare, fresh).unwrap();
    assert_eq!(merged[6].status, Status::Failed);

    println!("a recomputed row that waits for a tail because its table departs keeps the release's tail row too");
    let points: Vec<RawPoint> = points[..5].iter().cloned().chain([with_mild_tail(5), with_far_mode(6, 3)]).collect();
    let mut tails = TailSamples::new();
    for point in &points {
        tails.insert(point.key.clone(), scores(1000, point.nominal, 2.0 * PS));
    }
    let release: Vec<SigmaRow> = statistics(&points, 100, |_| Ok(None), None, &BTreeSet::new(), &tails).unwrap().iter().map(|point| SigmaRow::of(point, "release")).collect();
    let fresh: Vec<SigmaRow> = statistics(&points[..6], 100, |_| Ok(None), None, &departed_of(&release), &TailSamples::new()).unwrap().iter().map(|point| SigmaRow::of(point, "recomputed")).collect();
    assert!(fresh[5].reason.starts_with(TABLE_DEPARTS), "{}", fresh[5].reason);
    let merged = merge(release.clone(), fresh).unwrap();
    assert_eq!(merged[5], release[5]);
    assert_eq!(merged[5].tail_samples, Some(1000));
}

#[test]
fn normal_branch_misses_a_skewed_delay_that_jarque_bera_lets_through() {
    println!("400 sets of 100 delays 100 ps / (1 - 0.08 z), each its own arc: the sets under 5.991 and their late error");
    let normal = Normal::standard();
    let mut state: u64 = 0x5eed_0008;
    let mut uniform = || {
        state = state.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut mixed = state;
        mixed = (mixed ^ (mixed >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        mixed = (mixed ^ (mixed >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        (((mixed ^ (mixed >> 31)) >> 11) as f64 + 0.5) / (1u64 << 53) as f64
    };
    let z3 = normal.inverse_cdf(1.0 - crate::stats::TAIL);
    let true_late = (100.0 / (1.0 - 0.08 * z3) - 100.0) / 3.0 * PS;
    let mut errors = Vec::new();
    for set in 0..400 {
        let values: Vec<f64> = (0..100).map(|_| 100.0 * PS / (1.0 - 0.08 * normal.inverse_cdf(uniform()))).collect();
        let point = raw(set, Some(0), values, 100.0 * PS);
        let found = statistics(&[point], 100, |_| Ok(None), None, &BTreeSet::new(), &TailSamples::new()).unwrap();
        let stats = &found[0];
        if stats.moments.as_ref().unwrap().jarque_bera < JARQUE_BERA_NORMAL {
            errors.push(stats.late_sigma.unwrap() / true_late - 1.0);
        }
    }
    errors.sort_by(f64::total_cmp);
    let share = errors.len() as f64 / 400.0;
    let median = errors[errors.len() / 2];
    let past = errors.iter().filter(|error| error.abs() > 0.2).count() as f64 / errors.len() as f64;
    println!("  {:.1} % of sets under 5.991; their late sigma a median {:+.1} % off, {:.1} % of them past 20 %", 100.0 * share, 100.0 * median, 100.0 * past);

    // the miss that signoff/pending lists as own:statistics:normal-branch-skew
    assert!(share > 0.4 && median < -0.1, "share {} median {}", share, median);
}
