//! ngspice session in pipe mode

use anyhow::{bail, Context, Result};
use std::fs::File;
use std::io::{BufRead, BufReader, Read, Seek, SeekFrom, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, Command, Stdio};
use std::sync::mpsc::{channel, Receiver};
use super::runner::is_error_line;

/// Name of the deck inside a session's folder
pub const DECK_FILE: &str = "session.sp";
/// Name of the log that collects ngspice's error stream
pub const LOG_FILE: &str = "session.log";

/// One ngspice process that keeps its circuit loaded between commands
pub struct Session {
    child: Child,
    input: ChildStdin,
    lines: Receiver<String>,
    folder: PathBuf,
    log_offset: u64,
    markers: usize,
    /// the settled state that the deck's initial conditions hold, if any
    pub settled: Option<Settled>,
    /// seed that every rebuild of the circuit draws the kit's mismatch from
    pub seed: Option<u64>,
    /// trials restarted from a settled state, and trials run whole
    pub trials: TrialCounts,
}

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct TrialCounts {
    pub restarted: usize,
    pub whole: usize,
}

/// A settled prefix loaded into a session's initial conditions
#[derive(Clone, Debug)]
pub struct Settled {
    /// everything that sets the state: the inputs up to the first event
    pub key: String,
    /// where a restart starts, or None where the conditions hold the free operating point and each trial
    /// runs whole
    pub start: Option<f64>,
    /// the whole run's time points that a restart must retrace, from where it joins them to the first event
    pub grid: Vec<f64>,
}

impl Session {
    /// Write the deck into `folder`, start ngspice there with one thread and load the deck
    pub fn start(deck: &str, folder: &Path) -> Result<Session> {
        super::runner::run_folder(folder)?;
        std::fs::write(folder.join(DECK_FILE), deck).with_context(|| format!("writing the deck into {}", folder.display()))?;
        let log = File::create(folder.join(LOG_FILE)).with_context(|| format!("creating the log in {}", folder.display()))?;

        // start ngspice with its error stream in the log
        let mut child = Command::new("ngspice")
            .arg("-p")
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::from(log))
            .spawn()
            .context("ngspice is not on PATH")?;
        let input = child.stdin.take().context("ngspice has no input pipe")?;
        let output = child.stdout.take().context("ngspice has no output pipe")?;

        // read the output on its own thread so that a long answer never blocks a long command
        let (sender, lines) = channel();
        std::thread::spawn(move || {
            for line in BufReader::new(output).lines() {
                let Ok(line) = line else { break };
                if sender.send(line).is_err() {
                    break;
                }
            }
        });

        let mut session = Session { child, input, lines, folder: folder.to_path_buf(), log_offset: 0, markers: 0, settled: None, seed: None, trials: TrialCounts::default() };
        session.command(&format!("source {}", DECK_FILE)).with_context(|| format!("loading {}", folder.join(DECK_FILE).display()))?;
        Ok(session)
    }

    pub fn folder(&self) -> &Path {
        &self.folder
    }

    /// Rebuild the circuit from the loaded deck, which applies altered parameters and drops every alter. The
    /// kit draws its mismatch again in the rebuild, so the session's seed is set first, and the draws are the
    /// same as those of a deck loaded with `.options seed=N`.
    pub fn rebuild(&mut self) -> Result<String> {
        let text = match self.seed {
            Some(seed) => format!("setseed {}\nreset", seed),
            None => "reset".to_string(),
        };
        self.command(&text)
    }

    /// Send commands, then an echo of a fresh marker, and return what ngspice printed before the marker
    pub fn command(&mut self, text: &str) -> Result<String> {
        self.markers += 1;
        let marker = format!("taildelay-marker-{}", self.markers);
        let sent = writeln!(self.input, "{}\necho {}", text.trim_end(), marker).and_then(|_| self.input.flush());
        if let Err(error) = sent {
            bail!("ngspice no longer takes commands ({}); {}", error, self.exit_note());
        }

        // collect the answer up to the marker
        let mut answer = String::new();
        loop {
            let Ok(line) = self.lines.recv() else {
                bail!("ngspice closed its output before answering '{}'; {}", first_line(text), self.exit_note());
            };
            let last = line.rsplit('\r').next().unwrap_or("").trim();
            if last == marker {
                break;
            }
            answer.push_str(&line);
            answer.push('\n');
        }

        // fail on error lines in either stream
        let errors = self.new_log_text()?;
        let found = answer.lines().filter(|line| !is_prompt(line)).chain(errors.lines()).find(|line| is_error_line(line));
        if let Some(line) = found {
            bail!("ngspice reported '{}' on '{}'; see {}", line.trim(), first_line(text), self.folder.join(LOG_FILE).display());
        }
        Ok(answer)
    }

    /// The part of the error log written since the last command
    fn new_log_text(&mut self) -> Result<String> {
        let path = self.folder.join(LOG_FILE);
        let mut file = File::open(&path).with_context(|| format!("opening {}", path.display()))?;
        file.seek(SeekFrom::Start(self.log_offset))?;
        let mut bytes = Vec::new();
        file.read_to_end(&mut bytes).with_context(|| format!("reading {}", path.display()))?;
        self.log_offset += bytes.len() as u64;
        Ok(String::from_utf8_lossy(&bytes).into_owned())
    }

    fn exit_note(&mut self) -> String {
        match self.child.try_wait() {
            Ok(Some(status)) => format!("it exited with {}; see {}", status, self.folder.join(LOG_FILE).display()),
            _ => format!("see {}", self.folder.join(LOG_FILE).display()),
        }
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}

fn first_line(text: &str) -> &str {
    text.lines().next().unwrap_or("").trim()
}

/// ngspice repeats each command after its prompt, 'ngspice N -> command'
fn is_prompt(line: &str) -> bool {
    let line = line.trim_start();
    line.starts_with("ngspice ") && line.contains(" -> ")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::wrdata::read_wrdata;

    const RC_DECK: &str = "* rc step\nvin in 0 pwl(0 0 1n 0)\nr1 in out 1k\nc1 out 0 1p\n.end\n";

    fn folder(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("taildelay-pipe-{}-{}", name, std::process::id()))
    }

    fn half_crossing(session: &mut Session, points: &str) -> f64 {
        session.command(&format!("alter @vin[pwl] = [ {} ]\ntran 1p 6n 0 1p\nwrdata step.txt v(out)\ndestroy all", points)).unwrap();
        let waves = read_wrdata(&session.folder().join("step.txt")).unwrap();
        let out = waves.column("out").unwrap();

        // interpolate the last upward crossing of 0.5 V
        let k = (1..out.len()).rev().find(|&k| out[k - 1] < 0.5 && out[k] >= 0.5).expect("the output crosses 0.5 V");
        let share = (0.5 - out[k - 1]) / (out[k] - out[k - 1]);
        waves.time[k - 1] + share * (waves.time[k] - waves.time[k - 1])
    }

    #[test]
    fn two_transients_follow_their_sources() {
        let folder = folder("rc");
        let mut session = Session::start(RC_DECK, &folder).unwrap();
        session.command("set wr_singlescale\nset wr_vecnames").unwrap();

        // the step moves from 1 ns to 2 ns, with more points than the deck's stub and then fewer
        let early = half_crossing(&mut session, "0 0 1n 0 1.001n 1 6n 1");
        let late = half_crossing(&mut session, "0 0 2n 0 2.001n 1");
        println!("RC of 1 ns crosses half the step at {:.4} ns, then at {:.4} ns", early * 1e9, late * 1e9);
        let delay = 1e-9 * 2f64.ln();
        assert!((early - 1.0005e-9 - delay).abs() < 5e-12, "{}", early);
        assert!((late - early - 1e-9).abs() < 2e-12, "{} {}", early, late);
        drop(session);
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn deck_with_an_error_fails_to_start() {
        let folder = folder("broken-deck");
        let deck = "* broken deck\nvin in 0 1\nr1 in out 1k\nxone out nokit_cell\n.end\n";
        let result = Session::start(deck, &folder);
        println!("{:#}", result.as_ref().err().unwrap());
        assert!(result.is_err());
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn command_with_an_error_fails() {
        let folder = folder("broken-command");
        let mut session = Session::start(RC_DECK, &folder).unwrap();
        println!("an unknown source, an unknown command, an unknown vector, then a good command");
        assert!(session.command("alter @nokit[pwl] = [ 0 1 ]").is_err());
        assert!(session.command("nokit_command").is_err());
        assert!(session.command("op\nprint v(nokit)").is_err());
        let answer = session.command("op\nprint v(out)").unwrap();
        assert!(answer.contains("v(out)"), "{}", answer);
        drop(session);
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn ended_session_is_an_error() {
        let folder = folder("ended");
        let mut session = Session::start(RC_DECK, &folder).unwrap();
        let result = session.command("quit");
        println!("{:#}", result.as_ref().err().unwrap());
        assert!(result.is_err());
        assert!(session.command("op").is_err());
        drop(session);
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn flags_session_errors() {
        assert!(is_error_line("foo: no such command available in ngspice"));
        assert!(is_error_line("Error: no such device or model name vin_nokit"));
        assert!(is_error_line("Warning from checkvalid: vector nokit is not available or has zero length."));
        assert!(!is_error_line("No. of Data Rows : 8016"));
        assert!(!is_prompt("Error: ngspice -> nothing") && is_prompt("ngspice 12 -> tran 1p 8n"));
    }
}
