//! Tail points and their report

use super::{TailRun, FIT_SAMPLES, TAIL_SEED_BASE};
use crate::samples::report::run_times;
use crate::samples::Kind;
use crate::stats::{arc_shape, fit_point, quantiles, ArcShape, TailFit};
use anyhow::{bail, Context, Result};
use std::fmt::Write as _;

/// A 0.135 % and a 99.865 % point
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tails {
    pub early: f64,
    pub late: f64,
}

/// The empirical tail points of every sample beside the two fits of the first ones
#[derive(Clone, Debug, PartialEq)]
pub struct TailFigures {
    pub count: usize,
    pub nominal: f64,
    pub empirical: Tails,
    /// the tail share is under one sample, so the empirical points rest on the extreme samples
    pub beyond: bool,
    pub shape: ArcShape,
    pub shape_given: bool,
    pub fit: TailFit,
}

/// One row of the comparison: the points, their distances from nominal and their ratios to the empirical ones
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub name: String,
    pub points: Tails,
    pub distances: Tails,
    pub ratios: Tails,
}

impl TailFigures {
    pub fn gaussian(&self) -> Tails {
        Tails { early: self.fit.early_point, late: self.fit.late_point }
    }

    pub fn normal(&self) -> Tails {
        Tails { early: self.fit.normal_early_point, late: self.fit.normal_late_point }
    }

    /// Empirical, generalized Gaussian and normal, in that order
    pub fn rows(&self) -> Vec<Row> {
        let distance = |points: Tails| Tails { early: points.early - self.nominal, late: points.late - self.nominal };
        let reference = distance(self.empirical);
        [
            (format!("empirical, {} samples", self.count), self.empirical),
            (format!("generalized Gaussian, samples 1 to {}", FIT_SAMPLES), self.gaussian()),
            (format!("normal mean -/+ 3 sigma, samples 1 to {}", FIT_SAMPLES), self.normal()),
        ]
        .into_iter()
        .map(|(name, points)| {
            let distances = distance(points);
            let ratios = Tails { early: distances.early / reference.early, late: distances.late / reference.late };
            Row { name, points, distances, ratios }
        })
        .collect()
    }
}

/// The empirical points of every sample, and the fits of the first FIT_SAMPLES with the given shapes or
/// with a single-point shape of those samples. The empirical points must lie on either side of nominal, or
/// the ratios mean nothing.
pub fn figures(run: &TailRun, shape: Option<&ArcShape>) -> Result<TailFigures> {
    let values = run.values()?;
    let nominal = run.nominal()?;
    if values.len() < FIT_SAMPLES {
        bail!("{} samples, fewer than the {} that the fits take", values.len(), FIT_SAMPLES);
    }

    // take the empirical points of every sample
    let found = quantiles(&values).context("every sample")?;
    let at = |sigmas: i32| found.iter().find(|quantile| quantile.sigmas == sigmas).with_context(|| format!("no quantile at {} sigma", sigmas));
    let (early, late) = (at(-3)?, at(3)?);
    let empirical = Tails { early: early.value, late: late.value };
    if !(empirical.early < nominal && empirical.late > nominal) {
        bail!("nominal {:.4} ps lies outside the empirical points {:.4} ps and {:.4} ps", nominal * 1e12, empirical.early * 1e12, empirical.late * 1e12);
    }

    // fit the first samples
    let first = &values[..FIT_SAMPLES];
    let (shape, shape_given) = match shape {
        Some(shape) => (shape.clone(), true),
        None => (arc_shape(&[first]).with_context(|| format!("shape of samples 1 to {}", FIT_SAMPLES))?, false),
    };
    let fit = fit_point(first, nominal, &shape).with_context(|| format!("fit of samples 1 to {}", FIT_SAMPLES))?;
    Ok(TailFigures { count: values.len(), nominal, empirical, beyond: early.beyond || late.beyond, shape, shape_given, fit })
}

fn axes(run: &TailRun) -> Result<String> {
    let point = run.point()?;
    let ps = |value: f64| format!("{:.2} ps", value * 1e12);
    Ok(match (point.kind, point.axes) {
        (Kind::Delay, (slew, Some(load))) => format!("input slew {}, load {:.3} fF", ps(slew), load * 1e15),
        (Kind::Constraint, (related, Some(constrained))) => format!("related slew {}, constrained slew {}", ps(related), ps(constrained)),
        (Kind::Constraint, (related, None)) => format!("transition {}", ps(related)),
        (Kind::Delay, (_, None)) => bail!("a delay point has no load"),
    })
}

/// The report of one tail run
pub fn markdown(run: &TailRun, figures: &TailFigures, jobs: Option<usize>) -> Result<String> {
    let point = run.point()?;
    let count = figures.count;
    let decks = run.deck_seconds.len();
    let last = count - (decks - 1) * run.instances;
    let mut text = String::from("# Tail of one table point, tt\n\n");
    let remainder = if last == run.instances { String::new() } else { format!(", and the last deck {}", last) };
    let _ = writeln!(
        text,
        "ngspice drew {} mismatch samples of {} in {} decks, each placing the cell {} times at section tt_mm of the kit's model library{}. The seed of a deck is {} times the cell's place in the committed cell list plus the deck number, so these draws never repeat those of `taildelay draws`. Each shift is the drawn value less the value at section tt, as in the draws file. The solver then ran every sample at the one point below.\n",
        count, run.samples.cell, decks, run.instances, remainder, TAIL_SEED_BASE
    );
    let shape_source = if figures.shape_given { "the arc's shapes as given" } else { "a shape fitted on those samples alone" };
    let _ = writeln!(
        text,
        "The empirical points are type 7 quantiles of all {} samples at the normal probabilities of -3 and +3 sigma (0.135 % and 99.865 %). The generalized-Gaussian and normal points come from samples 1 to {} alone, the count of a release run, and the generalized-Gaussian fit uses {}. A distance is taken from the nominal value, and a ratio is a fit's distance over the empirical one.\n",
        count, FIT_SAMPLES, shape_source
    );

    // describe the run
    let workers = match jobs {
        Some(jobs) => format!("{}", jobs),
        None => "one per core".to_string(),
    };
    text += "## Run\n\n| item | value |\n|---|---|\n";
    let _ = writeln!(text, "| cell | {} |", run.samples.cell);
    let _ = writeln!(text, "| point | {} |", run.request.label());
    let _ = writeln!(text, "| axes | {} |", axes(run)?);
    let _ = writeln!(text, "| nominal | {:.4} ps |", figures.nominal * 1e12);
    let _ = writeln!(text, "| samples | {} |", count);
    let _ = writeln!(text, "| instances per deck | {} |", run.instances);
    let _ = writeln!(text, "| decks | {} |", decks);
    let _ = writeln!(text, "| worker threads | {} |", workers);
    let _ = writeln!(text, "| wall time | {:.1} s |", run.wall);
    let _ = writeln!(text, "| CPU time | {:.1} s in taildelay, {:.1} s in ngspice |", run.cpu_own, run.cpu_ngspice);

    // add the stage times
    let seconds = &run.deck_seconds;
    let least = seconds.iter().copied().fold(f64::INFINITY, f64::min);
    let largest = seconds.iter().copied().fold(0.0, f64::max);
    let summed: f64 = seconds.iter().sum();
    let kind = point.kind;
    let times = run_times(&[&run.samples], kind).context("no solver run finished")?;
    let per_sample = |seconds: f64| seconds / count as f64 * 1e3;
    text += "\n## Time\n\nThe stages run one after another, each on every worker. A wall time per sample is the stage's wall time over the sample count at this worker count.\n\n| stage | wall (s) | wall per sample (ms) | notes |\n|---|---|---|---|\n";
    let _ = writeln!(
        text,
        "| draw decks | {:.1} | {:.1} | {:.1} to {:.1} s a deck, {:.1} s on average, and {:.1} ms of deck time per sample |",
        run.draw_seconds,
        per_sample(run.draw_seconds),
        least,
        largest,
        summed / decks as f64,
        per_sample(summed)
    );
    let _ = writeln!(text, "| nominal deck | {:.1} | | run beside the draw decks |", run.nominal_seconds);
    let _ = writeln!(text, "| joint response sweeps | {:.1} | {:.1} | special_nfet_01v8 devices, one sweep per device and sample, and none where the table cache holds it |", run.joint_seconds, per_sample(run.joint_seconds));
    let _ = writeln!(
        text,
        "| solver runs | {:.1} | {:.1} | wall {:.2} ms mean and {:.2} ms median per run, CPU {:.2} ms mean and {:.2} ms median |",
        run.solver_seconds,
        per_sample(run.solver_seconds),
        times.wall_mean * 1e3,
        times.wall_median * 1e3,
        times.cpu_mean * 1e3,
        times.cpu_median * 1e3
    );

    // compare the tail points
    text += "\n## Tail points\n\n| figure | 0.135 % (ps) | from nominal (ps) | ratio | 99.865 % (ps) | from nominal (ps) | ratio |\n|---|---|---|---|---|---|---|\n";
    for row in figures.rows() {
        let _ = writeln!(
            text,
            "| {} | {:.3} | {:+.3} | {:.3} | {:.3} | {:+.3} | {:.3} |",
            row.name,
            row.points.early * 1e12,
            row.distances.early * 1e12,
            row.ratios.early,
            row.points.late * 1e12,
            row.distances.late * 1e12,
            row.ratios.late
        );
    }
    let shape = &figures.shape;
    let limit = |at: bool| if at { " (at the search limit)" } else { "" };
    let _ = writeln!(
        text,
        "\nThe generalized-Gaussian shape is a mode {:+.3} sigma from the median, a late shape of {:.3}{} and an early shape of {:.3}{}.",
        shape.mode,
        shape.late_shape,
        limit(shape.late_at_limit),
        shape.early_shape,
        limit(shape.early_at_limit)
    );
    if figures.beyond {
        let _ = writeln!(text, "\nWith {} samples the tail share of 0.135 % holds less than one sample, so the empirical points rest on the extreme samples and are not a tail figure.", count);
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mismatch::tail::{Edge, PointRequest, Quantity};
    use crate::samples::{CellSamples, Points, SamplePoint, SampleRun};
    use statrs::distribution::{ContinuousCDF, Normal};

    const PS: f64 = 1e-12;

    /// A slew point whose samples are normal scores about 50 ps with a 2 ps sigma, nominal at `nominal`
    fn run_of(count: usize, nominal: f64) -> TailRun {
        let normal = Normal::standard();
        let runs = (1..=count)
            .map(|sample| {
                // interleave the scores, so the first samples spread over the whole range
                let rank = (sample * 7919) % count;
                let value = 50.0 * PS + 2.0 * PS * normal.inverse_cdf((rank as f64 + 0.5) / count as f64);
                SampleRun { sample, values: Ok(vec![80.0 * PS, value]), wall: 0.01, cpu: 0.009, trials: 0, states: 0 }
            })
            .collect();
        let point = SamplePoint {
            kind: Kind::Delay,
            table: "CLK-GCLK".to_string(),
            when: None,
            rising: false,
            row: 4,
            column: Some(2),
            axes: (282.3e-12, Some(2.924e-15)),
            nominal: vec![80.0 * PS, nominal],
            runs,
        };
        TailRun {
            samples: CellSamples { cell: "sky130_fd_sc_hd__dlclkp_1".to_string(), samples: (1..=count).collect(), points: Points::All, table_points: vec![point], stage_seconds: [1.0, 0.0] },
            slot: 1,
            request: PointRequest { table: "CLK-GCLK".to_string(), when: None, edge: Edge::Fall, row: 4, column: Some(2), quantity: Quantity::Slew },
            instances: 50,
            deck_seconds: vec![30.0; count.div_ceil(50)],
            nominal_seconds: 9.0,
            draw_seconds: 70.0,
            joint_seconds: 5.0,
            solver_seconds: 1.0,
            wall: 80.0,
            cpu_own: 3.0,
            cpu_ngspice: 150.0,
        }
    }

    #[test]
    fn tail_points_of_normal_samples() {
        let run = run_of(2000, 50.0 * PS);
        let figures = figures(&run, None).unwrap();
        let text = markdown(&run, &figures, Some(2)).unwrap();
        println!("{}", text);

        println!("the empirical points of normal scores sit near -/+ 3 sigma, and so do the fits");
        assert!((figures.empirical.early - 44.0 * PS).abs() < 0.1 * PS && (figures.empirical.late - 56.0 * PS).abs() < 0.1 * PS, "{:?}", figures.empirical);
        let rows = figures.rows();
        assert_eq!(rows[0].ratios, Tails { early: 1.0, late: 1.0 });
        for row in &rows[1..] {
            assert!((0.8..1.2).contains(&row.ratios.early) && (0.8..1.2).contains(&row.ratios.late), "{:?}", row);
        }
        assert!(!figures.beyond && !figures.shape_given);
        assert!(text.contains("| decks | 40 |") && text.contains("| empirical, 2000 samples |"));

        println!("given shapes are used as given");
        let given = crate::mismatch::tail::parse_shapes("0,2,2").unwrap();
        let with = super::figures(&run, Some(&given)).unwrap();
        assert!(with.shape_given && with.shape == given);
    }

    #[test]
    fn tail_faults_fail() {
        println!("100 samples reach the fit, 99 do not");
        assert!(figures(&run_of(100, 50.0 * PS), None).unwrap().beyond);
        let mut short = run_of(100, 50.0 * PS);
        short.samples.table_points[0].runs.pop();
        assert!(figures(&short, None).is_err());

        println!("nominal on or past an empirical point fails, either side");
        let run = run_of(2000, 50.0 * PS);
        let found = figures(&run, None).unwrap();
        for nominal in [found.empirical.early, found.empirical.late, found.empirical.early - PS, found.empirical.late + PS] {
            let result = figures(&run_of(2000, nominal), None);
            println!("nominal {:.3} ps: {:#}", nominal / PS, result.as_ref().err().unwrap());
            assert!(result.is_err());
        }

        println!("a failed sample or a value that is not finite fails");
        let mut failed = run_of(200, 50.0 * PS);
        failed.samples.table_points[0].runs[150].values = Err("step limit of 5 reached".to_string());
        println!("{:#}", figures(&failed, None).unwrap_err());
        assert!(figures(&failed, None).is_err());
        let mut infinite = run_of(200, 50.0 * PS);
        infinite.samples.table_points[0].runs[7].values = Ok(vec![80.0 * PS, f64::NAN]);
        assert!(figures(&infinite, None).is_err());
    }
}
