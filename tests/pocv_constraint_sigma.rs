//! Constraint sigma in OpenSTA with variation on

use std::path::Path;
use std::process::Command;

/// Setup and hold slack in ns of one library of the case
fn slacks(library: &str) -> (f64, f64) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    println!("timing {library} with variation on");
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "tcl/pocv_constraint_sigma.tcl"])
        .env("POCV_LIBERTY", root.join("tests/cases/pocv").join(library))
        .current_dir(root)
        .output()
        .expect("sta must be on PATH");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "sta failed on {library}:\n{text}");
    let slack = |check: &str| -> f64 {
        let line = text.lines().find(|line| line.starts_with(&format!("{check} slack "))).unwrap_or_else(|| panic!("no {check} slack line:\n{text}"));
        line.split_whitespace().nth(2).unwrap().parse().unwrap_or_else(|_| panic!("garbled line {line}"))
    };
    let found = (slack("setup"), slack("hold"));
    println!("  setup {:.6} ns, hold {:.6} ns", found.0, found.1);
    found
}

#[test]
fn delay_sigma_moves_slack_by_hand_calculation() {
    // The setup path holds late sigmas 12 ps (flop) and 6 ps (buffer) in the base case and 12 ps and 30 ps
    // in the delay-sigma case, so the slack falls by 3 (sqrt(12^2 + 30^2) - sqrt(12^2 + 6^2)) ps. The hold
    // path does the same with the early sigmas 8 and 4 ps against 8 and 20 ps.
    let base = slacks("pocv_base.lib");
    let delay = slacks("pocv_delay_sigma.lib");
    let setup = 3.0 * ((144.0_f64 + 900.0).sqrt() - (144.0_f64 + 36.0).sqrt()) * 1e-3;
    let hold = 3.0 * ((64.0_f64 + 400.0).sqrt() - (64.0_f64 + 16.0).sqrt()) * 1e-3;
    println!("setup falls {:.6} ns (hand {:.6}), hold falls {:.6} ns (hand {:.6})", base.0 - delay.0, setup, base.1 - delay.1, hold);
    assert!((base.0 - delay.0 - setup).abs() < 2e-6);
    assert!((base.1 - delay.1 - hold).abs() < 2e-6);
}

#[test]
fn constraint_sigma_is_ignored_by_this_opensta() {
    // OpenSTA 3.1.0 looks constraint sigma up as ocv_sigma_{rise,fall}_constraiint, so tables under Liberty's
    // names change no slack. The list of open items holds the tool row while this holds.
    let base = slacks("pocv_base.lib");
    let constraint = slacks("pocv_constraint_sigma.lib");
    assert_eq!(base, constraint, "a constraint sigma moved a slack, so the tool row in signoff/pending no longer holds");
}
