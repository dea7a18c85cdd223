//! ngspice runner

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};
use std::process::Command;

/// Where the kit lives, from $PDK_ROOT
pub fn pdk_root() -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
    let path = PathBuf::from(root).join("sky130A");
    if !path.is_dir() {
        bail!("{} is not a folder", path.display());
    }
    Ok(path)
}

/// The combined model library of the kit
pub fn model_library() -> Result<PathBuf> {
    let path = pdk_root()?.join("libs.tech/combined/sky130.lib.spice");
    if !path.is_file() {
        bail!("model library {} is missing", path.display());
    }
    Ok(path)
}

/// The first line of `ngspice -v` that names the version
pub fn version_line() -> Result<String> {
    let output = Command::new("ngspice")
        .arg("-v")
        .output()
        .context("ngspice is not on PATH")?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .find(|line| line.contains("ngspice-"))
        .map(|line| line.trim_matches(|c: char| c == '*' || c.is_whitespace()).to_string())
        .context("ngspice -v printed no version line")
}

/// ngspice sets its own OpenMP thread count, two unless told, whatever OMP_NUM_THREADS says; a
/// .spiceinit in the run folder, read before the deck, holds every run to one thread
pub const ONE_THREAD: &str = "* one thread for every analysis of this folder\nset num_threads=1\n";

/// Make a run folder with its .spiceinit
pub fn run_folder(folder: &Path) -> Result<()> {
    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), ONE_THREAD).with_context(|| format!("writing .spiceinit in {}", folder.display()))
}

/// Run one deck in its own folder with one thread; the log is kept beside it
pub fn run(deck: &str, folder: &Path, stem: &str) -> Result<String> {
    run_folder(folder)?;
    let deck_path = folder.join(format!("{}.sp", stem));
    let log_path = folder.join(format!("{}.log", stem));
    std::fs::write(&deck_path, deck)?;

    // run in batch mode, one thread
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(format!("{}.sp", stem))
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("ngspice is not on PATH")?;
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(&log_path, &log)?;

    // fail on exit status and on error lines
    if !output.status.success() {
        bail!("ngspice failed ({}) on {}; see {}", output.status, deck_path.display(), log_path.display());
    }
    if let Some(line) = log.lines().find(|line| is_error_line(line)) {
        bail!("ngspice reported '{}' on {}; see {}", line.trim(), deck_path.display(), log_path.display());
    }
    Ok(log)
}

/// ngspice's error words, in a batch log or in a pipe session's answer
pub fn is_error_line(line: &str) -> bool {
    let lower = line.trim().to_ascii_lowercase();
    lower.starts_with("error")
        || lower.contains("fatal error")
        || lower.contains("timestep too small")
        || lower.contains("simulation(s) aborted")
        || lower.contains("no such vector")
        || lower.contains("no such device or model name")
        || lower.contains("cannot convert")
        || lower.contains("could not find")
        || lower.contains("unknown parameter")
        || lower.contains("no such command")
        || lower.contains("can't find")
        || lower.contains("is not available")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn flags_error_lines() {
        assert!(is_error_line("Error: no such device"));
        assert!(is_error_line("doAnalyses: TRAN:  Timestep too small; time = 1e-9"));
        assert!(!is_error_line("Note: Simulation executed from .control section"));
        // ngspice's progress line can run into the error on one line
        assert!(is_error_line(" Reference value :  0.00000e+00Error: no such device or model name x0:nokit"));
        // ngspice skips a seed of zero with this warning and seeds from the clock
        assert!(is_error_line("Warning: Cannot convert 'option seed=0' to seed value, skipped!"));
    }

    #[test]
    fn failing_deck_is_an_error() {
        let folder = std::env::temp_dir().join(format!("taildelay-runner-{}", std::process::id()));
        let deck = "* broken deck\nv1 a 0 1\nr1 a 0 nokit_value\n.control\nop\nprint v(b)\n.endc\n.end\n";
        let result = run(deck, &folder, "broken");
        std::fs::remove_dir_all(&folder).ok();
        assert!(result.is_err());
    }
}
