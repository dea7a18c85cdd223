//! Histogram script on the committed case

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

const CASE: &str = "tests/cases/histograms";
const SAMPLES: &str = "sky130_fd_sc_hd__dlxtn_1.csv";
const STATISTICS: &str = "statistics_tt.csv";
const POINTS: [&str; 2] = ["D-Q/rise/delay/3,3", "D-Q/rise/delay/4,0"];
const PNG_SIGNATURE: &[u8] = b"\x89PNG\r\n\x1a\n";

/// The first interpreter that can import matplotlib
fn python() -> &'static str {
    static FOUND: OnceLock<Option<&'static str>> = OnceLock::new();
    let found = FOUND.get_or_init(|| {
        ["python3", "/usr/bin/python3"]
            .into_iter()
            .find(|candidate| {
                let probe = Command::new(candidate)
                    .args(["-c", "import matplotlib"])
                    .output();
                matches!(probe, Ok(output) if output.status.success())
            })
    });
    found.expect("matplotlib is missing: neither python3 nor /usr/bin/python3 can import it")
}

fn case(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(CASE).join(path)
}

/// An empty output folder of the test's own
fn out_folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!(
        "taildelay-histograms-{}-{}",
        name,
        std::process::id()
    ));
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    folder
}

fn run(samples: &Path, statistics: &Path, points: &[&str], out: &Path) -> Output {
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("scripts/plot_histograms.py");
    let mut command = Command::new(python());
    command
        .arg(script)
        .arg("--samples")
        .arg(samples)
        .arg("--statistics")
        .arg(statistics)
        .arg("--out")
        .arg(out);
    for point in points {
        command.arg("--point").arg(point);
    }
    command.output().expect("start the histogram script")
}

fn pngs(folder: &Path) -> Vec<PathBuf> {
    match fs::read_dir(folder) {
        Ok(entries) => entries
            .map(|entry| entry.unwrap().path())
            .filter(|path| path.extension().is_some_and(|extension| extension == "png"))
            .collect(),
        Err(_) => Vec::new(),
    }
}

fn assert_png(path: &Path) {
    let bytes = fs::read(path).unwrap_or_else(|error| panic!("{}: {}", path.display(), error));
    assert!(
        bytes.len() > PNG_SIGNATURE.len(),
        "{} is empty",
        path.display()
    );
    assert!(
        bytes.starts_with(PNG_SIGNATURE),
        "{} is not a PNG file",
        path.display()
    );
}

/// Run the script on a faulty input and hold it to a non-zero exit with a message naming the fault
fn assert_fails(name: &str, samples: &Path, statistics: &Path, points: &[&str], expected: &[&str]) {
    let out = out_folder(name);
    let output = run(samples, statistics, points, &out);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(
        !output.status.success(),
        "{}: the script passed\n{}",
        name,
        String::from_utf8_lossy(&output.stdout)
    );
    assert!(
        !stderr.contains("Traceback"),
        "{}: the script crashed\n{}",
        name,
        stderr
    );
    for fragment in expected {
        assert!(
            stderr.contains(fragment),
            "{}: no {:?} in the message\n{}",
            name,
            fragment,
            stderr
        );
    }
    assert!(pngs(&out).is_empty(), "{}: a PNG was written", name);
    println!("{}: failed as it must ({})", name, stderr.trim());
}

#[test]
fn case_gives_both_figures() {
    let out = out_folder("case");
    let output = run(&case(SAMPLES), &case(STATISTICS), &POINTS, &out);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "{}\n{}",
        stdout,
        String::from_utf8_lossy(&output.stderr)
    );

    // Check each figure
    for name in [
        "sky130_fd_sc_hd__dlxtn_1_D-Q_rise_delay_3_3.png",
        "sky130_fd_sc_hd__dlxtn_1_D-Q_rise_delay_4_0.png",
    ] {
        let path = out.join(name);
        assert_png(&path);
        assert!(stdout.contains(name), "no line for {} in\n{}", name, stdout);
        println!(
            "case: {} written, {} bytes",
            name,
            fs::metadata(&path).unwrap().len()
        );
    }
    assert_eq!(pngs(&out).len(), 2, "{}", stdout);
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn floor_point_gives_its_figure() {
    let out = out_folder("floor");
    let point = ["CLK/min_pulse_width/CLK/fall/constraint/4,"];
    let output = run(
        &case("floor/sky130_fd_sc_hd__dlclkp_1.csv"),
        &case("floor/statistics_tt.csv"),
        &point,
        &out,
    );
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let path = out.join("sky130_fd_sc_hd__dlclkp_1_CLK-min_pulse_width-CLK_fall_constraint_4.png");
    assert_png(&path);
    println!("floor: {} written", path.display());
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn missing_samples_file_fails() {
    let samples = case("absent/sky130_fd_sc_hd__dlxtn_1.csv");
    assert_fails(
        "missing-samples",
        &samples,
        &case(STATISTICS),
        &POINTS,
        &["absent/sky130_fd_sc_hd__dlxtn_1.csv", "cannot read"],
    );
}

#[test]
fn missing_statistics_file_fails() {
    assert_fails(
        "missing-statistics",
        &case(SAMPLES),
        &case("absent/statistics_tt.csv"),
        &POINTS,
        &["absent/statistics_tt.csv", "cannot read"],
    );
}

#[test]
fn garbled_sample_value_fails() {
    let samples = case("bad_number/sky130_fd_sc_hd__dlxtn_1.csv");
    assert_fails(
        "bad-number",
        &samples,
        &case(STATISTICS),
        &POINTS,
        &[
            "bad_number/sky130_fd_sc_hd__dlxtn_1.csv line 58",
            "not a number",
        ],
    );
}

#[test]
fn non_finite_sample_value_fails() {
    let samples = case("not_finite/sky130_fd_sc_hd__dlxtn_1.csv");
    assert_fails(
        "not-finite",
        &samples,
        &case(STATISTICS),
        &POINTS,
        &[
            "not_finite/sky130_fd_sc_hd__dlxtn_1.csv line 150",
            "not finite",
        ],
    );
}

#[test]
fn statistics_without_a_column_fails() {
    let statistics = case("missing_column/statistics_tt.csv");
    assert_fails(
        "missing-column",
        &case(SAMPLES),
        &statistics,
        &POINTS,
        &[
            "missing_column/statistics_tt.csv line 1",
            "missing column late_scale",
        ],
    );
}

#[test]
fn point_absent_from_samples_fails() {
    let points = [POINTS[0], "D-Q/rise/delay/5,5"];
    assert_fails(
        "absent-point",
        &case(SAMPLES),
        &case(STATISTICS),
        &points,
        &["point D-Q/rise/delay/5,5", "absent from"],
    );
}

#[test]
fn point_absent_from_statistics_fails() {
    let statistics = case("floor/statistics_tt.csv");
    assert_fails(
        "absent-row",
        &case(SAMPLES),
        &statistics,
        &POINTS[..1],
        &["point D-Q/rise/delay/3,3", "floor/statistics_tt.csv"],
    );
}

#[test]
fn count_unlike_the_samples_fails() {
    let samples = case("short_point/sky130_fd_sc_hd__dlxtn_1.csv");
    assert_fails(
        "short-point",
        &samples,
        &case(STATISTICS),
        &POINTS,
        &["point D-Q/rise/delay/3,3 has count 100", "99 samples"],
    );
}

#[test]
fn failed_sample_fails() {
    let samples = case("failed_sample/sky130_fd_sc_hd__dlxtn_1.csv");
    assert_fails(
        "failed-sample",
        &samples,
        &case(STATISTICS),
        &POINTS,
        &[
            "failed_sample/sky130_fd_sc_hd__dlxtn_1.csv line 170",
            "status 'failed'",
        ],
    );
}

#[test]
fn failed_statistics_row_fails() {
    let statistics = case("failed_row/statistics_tt.csv");
    assert_fails(
        "failed-row",
        &case(SAMPLES),
        &statistics,
        &POINTS,
        &["failed_row/statistics_tt.csv line 3", "fewer than 10"],
    );
}

#[test]
fn point_without_its_quantity_fails() {
    assert_fails(
        "short-spec",
        &case(SAMPLES),
        &case(STATISTICS),
        &["D-Q/rise/3,3"],
        &["point 'D-Q/rise/3,3'"],
    );
}
