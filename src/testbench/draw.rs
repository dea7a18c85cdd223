//! Draw decks in ngspice

use super::trial::{trial_deck_at, LOAD, TRIAL_SECTION};
use crate::arcs::{CellSpec, DEFAULT_CELLS};
use crate::variation::response::special_bin;
use crate::variation::{drawn, Parameter};
use crate::netlist::{Cell, DeviceKey};
use crate::spice::deck::{render, DRAW_PRINT};
use crate::spice::pipe::Session;
use crate::spice::runner;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// Section of the model library whose parse draws the mismatch
pub const DRAW_SECTION: &str = "tt_mm";
/// Seed of a sample: this times the cell's number in the committed list, plus the sample
pub const SEED_STRIDE: u64 = 1000;
/// More samples than this would reach the next cell's seeds
pub const MAX_SAMPLES: usize = 999;
/// Significant digits of the printout
pub const DIGITS: usize = 12;

/// One drawn parameter of one device, with the vector that ngspice prints it as
#[derive(Clone, Debug, PartialEq)]
pub struct Query {
    pub device: String,
    pub key: DeviceKey,
    pub parameter: Parameter,
    pub vector: String,
}

/// Printed values by device and parameter
pub type Printout = BTreeMap<String, BTreeMap<Parameter, f64>>;


/// Place of a cell in the committed cell list, counting from 1
pub fn cell_number(cell: &str) -> Result<usize> {
    DEFAULT_CELLS
        .iter()
        .position(|(short, _)| cell == *short || cell.ends_with(&format!("__{}", short)))
        .map(|index| index + 1)
        .with_context(|| format!("{} is not in the committed cell list", cell))
}

pub fn seed(cell: &str, sample: usize) -> Result<u64> {
    if !(1..=MAX_SAMPLES).contains(&sample) {
        bail!("sample {} is outside 1 to {}, where the seeds of one cell end", sample, MAX_SAMPLES);
    }
    Ok(SEED_STRIDE * cell_number(cell)? as u64 + sample as u64)
}

/// The constraint trial deck of the cell, drawn at section tt_mm for a sample, or nominal at tt without one
pub fn draw_deck(spec: &CellSpec, cell: &Cell, supply: f64, sample: Option<usize>) -> Result<String> {
    // Set the seed with .options in the deck: `set rndseed` in a control block comes after the parse,
    // which is when the kit draws.
    match sample {
        Some(sample) => trial_deck_at(spec, cell, supply, LOAD, DRAW_SECTION, Some(seed(&cell.name, sample)?)),
        None => trial_deck_at(spec, cell, supply, LOAD, TRIAL_SECTION, None),
    }
}

/// The constraint trial deck at section tt_mm with no seed, for a session that sets each sample's seed before
/// it rebuilds the circuit
pub fn unseeded_draw_deck(spec: &CellSpec, cell: &Cell, supply: f64) -> Result<String> {
    trial_deck_at(spec, cell, supply, LOAD, DRAW_SECTION, None)
}

/// Every drawn parameter of every device of the cell, in device order
pub fn queries(cell: &Cell) -> Result<Vec<Query>> {
    let mut bins: BTreeMap<DeviceKey, String> = BTreeMap::new();
    let mut out = Vec::new();
    for device in &cell.devices {
        // Refuse nested devices: their ngspice path was never tried, and the five default cells are flat.
        if device.name.contains('/') {
            bail!("device {} of {} sits in a nested subcircuit", device.name, cell.name);
        }
        let key = DeviceKey::of(device);
        let instance = device.name.to_lowercase();
        let model = device.model.to_lowercase();
        for &parameter in drawn(&device.model).with_context(|| format!("device {} of {}", device.name, cell.name))? {
            let vector = match parameter {
                Parameter::Delvto => format!("@m.xdut.{}.m{}[delvto]", instance, model),
                _ => {
                    if !bins.contains_key(&key) {
                        bins.insert(key.clone(), special_bin(&key)?);
                    }
                    format!("@xdut.{}:{}__{}[{}]", instance, model, bins[&key], parameter.name())
                }
            };
            out.push(Query { device: device.name.clone(), key: key.clone(), parameter, vector });
        }
    }
    Ok(out)
}

/// Commands that print the draws, one vector a line
pub fn print_commands(queries: &[Query]) -> String {
    let mut text = format!("set numdgt={}\n", DIGITS);
    for query in queries {
        let _ = writeln!(text, "print {}", query.vector);
    }
    text
}

/// The deck with a control block that prints the draws, for a batch run
pub fn batch_deck(deck: &str, queries: &[Query]) -> Result<String> {
    let body = deck.trim_end();
    let Some(head) = body.strip_suffix(".end").filter(|head| head.is_empty() || head.ends_with('\n')) else {
        bail!("the deck does not end with .end");
    };
    let mut values = BTreeMap::new();
    values.insert("commands", print_commands(queries).trim_end().to_string());
    Ok(format!("{}{}.end\n", head, render(DRAW_PRINT, &values)?))
}

/// ngspice repeats each command after its prompt, 'ngspice N -> command'
fn is_prompt(line: &str) -> bool {
    let line = line.trim_start();
    line.starts_with("ngspice ") && line.contains(" -> ")
}

/// Values of every query from ngspice's printout. The vector may follow ngspice's progress text on the
/// same line.
pub fn parse_printout(text: &str, queries: &[Query]) -> Result<Printout> {
    let mut wanted: BTreeMap<String, &Query> = BTreeMap::new();
    for query in queries {
        if wanted.insert(query.vector.to_lowercase(), query).is_some() {
            bail!("{} is asked for twice", query.vector);
        }
    }

    // read every printed vector
    let mut found: BTreeMap<String, f64> = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        if is_prompt(line) {
            continue;
        }
        let Some(at) = line.find('@') else { continue };
        let Some((name, value)) = line[at..].split_once(" = ") else { continue };
        let name = name.trim().to_lowercase();
        if !wanted.contains_key(&name) {
            bail!("line {}: {} is not a drawn parameter of the cell", index + 1, name);
        }
        let number: f64 = value
            .trim()
            .parse()
            .ok()
            .filter(|number: &f64| number.is_finite())
            .with_context(|| format!("line {}: {} reads '{}'", index + 1, name, value.trim()))?;
        if found.insert(name.clone(), number).is_some() {
            bail!("line {}: {} is printed twice", index + 1, name);
        }
    }

    // sort them by device
    let mut printout = Printout::new();
    for (name, query) in &wanted {
        let value = found.get(name).with_context(|| format!("the printout lacks {} of {} ({})", query.parameter.name(), query.device, query.vector))?;
        printout.entry(query.device.clone()).or_default().insert(query.parameter, *value);
    }
    Ok(printout)
}

/// Print the draws in a session whose deck is a draw deck of the cell
pub fn print_in_session(session: &mut Session, queries: &[Query]) -> Result<Printout> {
    let answer = session.command(&print_commands(queries))?;
    parse_printout(&answer, queries).with_context(|| format!("in the printout of the session in {}", session.folder().display()))
}

/// Print the draws in a batch run of the deck in `folder`
pub fn print_in_batch(deck: &str, queries: &[Query], folder: &Path) -> Result<Printout> {
    let log = runner::run(&batch_deck(deck, queries)?, folder, "draws")?;
    parse_printout(&log, queries).with_context(|| format!("in {}", folder.join("draws.log").display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testing::kit_cell;
    use sha2::Digest;

    const SUPPLY: f64 = 1.8;


    /// A printout as a session answers, with prompts, and progress text in front of one value
    fn printout_of(queries: &[Query]) -> String {
        let mut text = String::from("ngspice 1 -> set numdgt=12\n");
        for (index, query) in queries.iter().enumerate() {
            let lead = if index == 3 { " Reference value :  0.00000e+00" } else { "" };
            let _ = write!(text, "ngspice {} -> print {}\n{}{} = {:.11e}\n", index + 2, query.vector, lead, query.vector, -1e-3 * (index as f64 + 1.0));
        }
        text
    }

    #[test]
    fn seeds_follow_the_committed_list() {
        assert_eq!(seed("sky130_fd_sc_hd__dlxtn_1", 1).unwrap(), 1001);
        assert_eq!(seed("dlclkp_1", 3).unwrap(), 2003);
        assert_eq!(seed("sky130_fd_sc_hd__sedfxtp_1", MAX_SAMPLES).unwrap(), 5999);
        assert!(seed("dlxtn_1", 0).is_err());
        assert!(seed("dlxtn_1", MAX_SAMPLES + 1).is_err());
        assert!(seed("nokit_cell", 1).is_err());
    }

    #[test]
    fn queries_name_instances_and_model_cards() {
        let (_, latch) = kit_cell("dlxtn_1");
        let queries = queries(&latch).unwrap();
        for query in queries.iter().filter(|query| query.device == "X2" || query.device == "X16") {
            println!("{} {}: {}", query.device, query.parameter.name(), query.vector);
        }
        assert!(queries.iter().any(|query| query.vector == "@m.xdut.x2.msky130_fd_pr__nfet_01v8[delvto]"));
        assert!(queries.iter().any(|query| query.vector == "@xdut.x16:sky130_fd_pr__special_nfet_01v8__model.1[voff]"));
        assert_eq!(queries.len(), 16 + 2 * 3);
    }

    #[test]
    fn draw_decks_render_as_before() {
        // Name the two paths before hashing, so that the digest holds wherever the kit and the cache sit.
        let (spec, latch) = kit_cell("dlxtn_1");
        let models = runner::model_library().unwrap().display().to_string();
        let netlist = crate::testbench::arc::cell_netlist(&latch.name).unwrap().display().to_string();
        for (sample, expected) in [(Some(1), "eebd54a2d5219932b2d9cea2978a91997cf036c7dbf27c4dceffc4958f2ce038"), (None, "f035f787037069f3ca61a87a168c6f04510864e3fef18ab53f4316a2337ea561")] {
            let deck = draw_deck(&spec, &latch, SUPPLY, sample).unwrap().replace(&models, "MODELS").replace(&netlist, "NETLIST");
            let digest = crate::spice::cache::hex(&sha2::Sha256::digest(deck.as_bytes()));
            println!("dlxtn_1 {:?}: {}", sample, digest);
            assert_eq!(digest, expected, "{}", deck);
        }
    }

    #[test]
    fn decks_refuse_a_malformed_section() {
        let (spec, latch) = kit_cell("dlxtn_1");
        let deck = trial_deck_at(&spec, &latch, SUPPLY, LOAD, DRAW_SECTION, Some(1001)).unwrap();
        assert!(deck.contains(" seed=1001\n"));
        for section in ["", "tt mm", "tt\n.lib x"] {
            println!("section {:?}", section);
            assert!(trial_deck_at(&spec, &latch, SUPPLY, LOAD, section, None).is_err());
        }
    }

    #[test]
    fn printout_faults_fail() {
        let (_, latch) = kit_cell("dlxtn_1");
        let queries = queries(&latch).unwrap();
        let good = printout_of(&queries);
        let printout = parse_printout(&good, &queries).unwrap();
        assert_eq!(printout.len(), latch.devices.len());
        assert_eq!(printout["X16"].len(), 3);

        // drop a device, garble a value, repeat a line, name a stranger
        let missing: String = good.lines().filter(|line| !line.starts_with("@m.xdut.x2.")).map(|line| format!("{}\n", line)).collect();
        let garbled = good.replacen("= -1.00000000000e-3", "= -1.0000000000oe-3", 1);
        let repeated = format!("{}{} = 1e-3\n", good, queries[5].vector);
        let stranger = format!("{}@m.xdut.x99.msky130_fd_pr__nfet_01v8[delvto] = 1e-3\n", good);
        for (what, text) in [("missing device", &missing), ("garbled value", &garbled), ("repeated line", &repeated), ("unknown vector", &stranger)] {
            assert_ne!(text, &good, "{} left the printout unchanged", what);
            let result = parse_printout(text, &queries);
            println!("{}: {:#}", what, result.as_ref().err().unwrap());
            assert!(result.is_err());
        }
    }

}
