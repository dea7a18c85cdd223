//! Mismatch draws from the kit

use super::{drawn, sigma, Parameter, Shift, Shifts};
use crate::arcs::{CellSpec, DEFAULT_CELLS};
use crate::device::response::special_bin;
use crate::netlist::{read_library, Cell, DeviceKey};
use crate::spice::cache::write_atomic;
use crate::spice::deck::{render, DRAW_PRINT};
use crate::spice::pipe::Session;
use crate::spice::runner;
use crate::verify::constraints::{trial_deck_at, LOAD, TRIAL_SECTION};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

/// Section of the model library whose parse draws the mismatch
pub const DRAW_SECTION: &str = "tt_mm";
/// Seed of a sample: this times the cell's number in the committed list, plus the sample
pub const SEED_STRIDE: u64 = 1000;
/// More samples than this would reach the next cell's seeds
pub const MAX_SAMPLES: usize = 999;
/// Significant digits of the printout
pub const DIGITS: usize = 12;
/// Header of the draws file
pub const CSV_HEADER: &str = "cell,sample,device,parameter,shift";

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

/// Shifts by cell and sample
pub type Draws = BTreeMap<(String, usize), Shifts>;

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

/// Drawn minus nominal, in volts, and drawn over nominal minus one for toxe
pub fn shifts(queries: &[Query], drawn: &Printout, nominal: &Printout) -> Result<Shifts> {
    let mut shifts = Shifts::new();
    for query in queries {
        let value = |printout: &Printout, what: &str| {
            printout
                .get(&query.device)
                .and_then(|values| values.get(&query.parameter))
                .copied()
                .with_context(|| format!("the {} printout lacks {} of {}", what, query.parameter.name(), query.device))
        };
        let (sample, base) = (value(drawn, "drawn")?, value(nominal, "nominal")?);
        let shift = match query.parameter {
            Parameter::Toxe => {
                if !(base > 0.0) {
                    bail!("nominal toxe of {} is {:e} m", query.device, base);
                }
                sample / base - 1.0
            }
            _ => sample - base,
        };
        shifts.entry(query.device.clone()).or_insert_with(Shift::default).set(query.parameter, shift);
    }
    Ok(shifts)
}

/// The short name of a kit cell, as the committed list spells it
fn short_name(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

/// One deck of a draw run
#[derive(Clone, Debug)]
pub struct DrawDeck {
    pub cell: String,
    /// None for the nominal deck
    pub sample: Option<usize>,
    /// run folder under the draws folder
    pub folder: String,
    pub text: String,
}

impl DrawDeck {
    pub fn name(&self) -> String {
        match self.sample {
            Some(sample) => format!("{} sample {}", short_name(&self.cell), sample),
            None => format!("{} nominal", short_name(&self.cell)),
        }
    }
}

/// Each cell's nominal deck and one deck per sample. A deck depends only on its cell and sample, so a cell
/// draws the same whichever cells are selected with it.
pub fn plan(cells: &[(&CellSpec, &Cell)], supply: f64, samples: usize) -> Result<Vec<DrawDeck>> {
    if !(1..=MAX_SAMPLES).contains(&samples) {
        bail!("{} samples is outside 1 to {}", samples, MAX_SAMPLES);
    }
    let mut decks = Vec::new();
    for (spec, cell) in cells {
        let short = short_name(&cell.name);
        for sample in std::iter::once(None).chain((1..=samples).map(Some)) {
            let folder = match sample {
                Some(sample) => format!("{}/sample_{:03}", short, sample),
                None => format!("{}/nominal", short),
            };
            let text = draw_deck(spec, cell, supply, sample).with_context(|| format!("draw deck of {}", cell.name))?;
            decks.push(DrawDeck { cell: cell.name.clone(), sample, folder, text });
        }
    }
    Ok(decks)
}

/// Wall time of one deck
#[derive(Clone, Debug)]
pub struct DeckTime {
    pub deck: String,
    pub seconds: f64,
}

#[derive(Clone, Debug)]
pub struct DrawRun {
    pub draws: Draws,
    pub times: Vec<DeckTime>,
}

/// Run every deck of the plan in parallel, one ngspice each in its own folder under `runs`
pub fn run_draws(cells: &[(&CellSpec, &Cell)], supply: f64, samples: usize, runs: &Path, progress: bool) -> Result<DrawRun> {
    let decks = plan(cells, supply, samples)?;
    let mut asked: BTreeMap<String, Vec<Query>> = BTreeMap::new();
    for (_, cell) in cells {
        asked.insert(cell.name.clone(), queries(cell)?);
    }
    let total = decks.len();
    if progress {
        let noun = if cells.len() == 1 { "cell" } else { "cells" };
        eprintln!("draws: {} decks, {} {} with {} samples each and a nominal deck", total, cells.len(), noun, samples);
    }

    // print the draws of every deck
    let done = AtomicUsize::new(0);
    let printed = decks
        .par_iter()
        .map(|deck| {
            let started = Instant::now();
            let printout = print_in_batch(&deck.text, &asked[&deck.cell], &runs.join(&deck.folder)).with_context(|| format!("draw deck {}", deck.name()))?;
            let seconds = started.elapsed().as_secs_f64();
            let count = done.fetch_add(1, Ordering::Relaxed) + 1;
            if progress {
                eprintln!("draws: {}/{} decks done, {} in {:.1} s", count, total, deck.name(), seconds);
            }
            Ok((printout, seconds))
        })
        .collect::<Result<Vec<(Printout, f64)>>>()?;

    // subtract each cell's nominal values
    let nominal: BTreeMap<&str, &Printout> =
        decks.iter().zip(&printed).filter(|(deck, _)| deck.sample.is_none()).map(|(deck, (printout, _))| (deck.cell.as_str(), printout)).collect();
    let mut draws = Draws::new();
    for (deck, (printout, _)) in decks.iter().zip(&printed) {
        let Some(sample) = deck.sample else { continue };
        let base = nominal.get(deck.cell.as_str()).with_context(|| format!("{} has no nominal deck", deck.cell))?;
        let shift = shifts(&asked[&deck.cell], printout, base).with_context(|| format!("draw deck {}", deck.name()))?;
        draws.insert((deck.cell.clone(), sample), shift);
    }
    let times = decks.iter().zip(&printed).map(|(deck, (_, seconds))| DeckTime { deck: deck.name(), seconds: *seconds }).collect();
    Ok(DrawRun { draws, times })
}

fn find_cell<'a>(cells: &'a [Cell], name: &str) -> Result<&'a Cell> {
    cells.iter().find(|cell| cell.name == name).with_context(|| format!("cell {} is not among the cells given", name))
}

/// The draws file, one row per device and drawn parameter, sorted
pub fn draws_csv(draws: &Draws, cells: &[Cell]) -> Result<String> {
    let mut rows = Vec::new();
    for ((cell_name, sample), shifts) in draws {
        let cell = find_cell(cells, cell_name)?;
        for device in &cell.devices {
            let shift = shifts.get(&device.name).with_context(|| format!("sample {} of {} has no shift of {}", sample, cell_name, device.name))?;
            for parameter in drawn(&device.model)? {
                rows.push((cell_name.as_str(), *sample, device.name.as_str(), parameter.name(), shift.get(parameter.response())));
            }
        }
    }
    rows.sort_by(|a, b| (a.0, a.1, a.2, a.3).cmp(&(b.0, b.1, b.2, b.3)));

    let mut text = format!("{}\n", CSV_HEADER);
    for (cell, sample, device, parameter, value) in rows {
        let _ = writeln!(text, "{},{},{},{},{:e}", cell, sample, device, parameter, value);
    }
    Ok(text)
}

pub fn write_draws(path: &Path, draws: &Draws, cells: &[Cell]) -> Result<()> {
    write_atomic(path, draws_csv(draws, cells)?.as_bytes())
}

/// The draws file, checked against the cells: every row well formed and once, every device of a sample
/// present with every parameter its model draws
pub fn parse_draws(text: &str, cells: &[Cell]) -> Result<Draws> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim() == CSV_HEADER => {}
        _ => bail!("line 1 is not the header {}", CSV_HEADER),
    }

    // read the rows
    let mut draws = Draws::new();
    let mut seen = BTreeSet::new();
    for (index, line) in lines {
        let at = format!("line {}", index + 1);
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        let [cell_name, sample, device_name, parameter, value] = fields.as_slice() else {
            bail!("{}: '{}' does not have the five fields of {}", at, line, CSV_HEADER);
        };
        let cell = find_cell(cells, cell_name).context(at.clone())?;
        let sample: usize = sample.parse().ok().filter(|&sample| sample >= 1).with_context(|| format!("{}: sample '{}'", at, sample))?;
        let device = cell.devices.iter().find(|device| device.name == *device_name).with_context(|| format!("{}: {} has no device {}", at, cell.name, device_name))?;
        let parameter = Parameter::from_name(parameter).context(at.clone())?;
        if !drawn(&device.model)?.contains(&parameter) {
            bail!("{}: the kit draws no {} for {} ({})", at, parameter.name(), device.name, device.model);
        }
        let value: f64 = value.parse().ok().filter(|value: &f64| value.is_finite()).with_context(|| format!("{}: shift '{}'", at, value))?;
        if !seen.insert((cell.name.clone(), sample, device.name.clone(), parameter)) {
            bail!("{}: {} sample {} {} {} is given twice", at, cell.name, sample, device.name, parameter.name());
        }
        draws.entry((cell.name.clone(), sample)).or_default().entry(device.name.clone()).or_insert_with(Shift::default).set(parameter, value);
    }
    if draws.is_empty() {
        bail!("the file holds no draws");
    }

    // check every sample is whole
    for (cell_name, sample) in draws.keys() {
        let cell = find_cell(cells, cell_name)?;
        for device in &cell.devices {
            for parameter in drawn(&device.model)? {
                if !seen.contains(&(cell.name.clone(), *sample, device.name.clone(), *parameter)) {
                    bail!("sample {} of {} lacks {} of {}", sample, cell.name, parameter.name(), device.name);
                }
            }
        }
    }
    Ok(draws)
}

/// The draws file with its cells taken from the kit's netlist
pub fn read_draws(path: &Path) -> Result<Draws> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let names: BTreeSet<&str> = text.lines().skip(1).filter_map(|line| line.split(',').next()).map(str::trim).collect();
    let library = read_library(&crate::kit::cell_spice()?)?;
    let cells = names.iter().map(|name| library.cell(name)).collect::<Result<Vec<_>>>().with_context(|| format!("in {}", path.display()))?;
    parse_draws(&text, &cells).with_context(|| format!("in {}", path.display()))
}

/// The shifts of samples 1 to `count` of one cell; a missing sample is an error
pub fn cell_samples(draws: &Draws, cell: &Cell, count: usize) -> Result<Vec<(usize, Shifts)>> {
    (1..=count)
        .map(|sample| {
            draws
                .get(&(cell.name.clone(), sample))
                .map(|shifts| (sample, shifts.clone()))
                .with_context(|| format!("the draws hold no sample {} of {}; run taildelay draws with --samples {} first", sample, cell.name, count))
        })
        .collect()
}

/// Count, mean and sample sigma of the shifts per model, size and parameter, beside the kit's sigma
pub fn report(draws: &Draws, cells: &[Cell], times: &[DeckTime]) -> Result<String> {
    let mut groups: BTreeMap<(DeviceKey, Parameter), Vec<f64>> = BTreeMap::new();
    for ((cell_name, _), shifts) in draws {
        let cell = find_cell(cells, cell_name)?;
        for device in &cell.devices {
            let shift = shifts.get(&device.name).with_context(|| format!("{} has no shift of {}", cell_name, device.name))?;
            for parameter in drawn(&device.model)? {
                groups.entry((DeviceKey::of(device), *parameter)).or_default().push(shift.get(parameter.response()));
            }
        }
    }
    let samples: BTreeSet<usize> = draws.keys().map(|(_, sample)| *sample).collect();
    let names: BTreeSet<&str> = draws.keys().map(|(cell, _)| short_name(cell)).collect();

    let mut text = String::from("# Mismatch draws, tt\n\n");
    let _ = writeln!(
        text,
        "ngspice drew {} samples of {} at section {} of the kit's model library, each sample in a deck of its own with seed {} times the cell's place in the committed cell list plus the sample number. Each shift is the drawn value less the value of the same device at section {}, and toxe is a share of its nominal value.\n",
        samples.len(),
        names.iter().copied().collect::<Vec<_>>().join(", "),
        DRAW_SECTION,
        SEED_STRIDE,
        TRIAL_SECTION
    );
    text.push_str("The kit sigma is `taildelay::mismatch::sigma`, from the kit's mismatch expressions. The ratio is the sample sigma over the kit sigma. It is a report figure and not a check, and with a few draws per size it scatters widely.\n\n");
    text.push_str("| model | W (um) | L (um) | parameter | draws | mean | sample sigma | kit sigma | ratio |\n|---|---|---|---|---|---|---|---|---|\n");
    for ((key, parameter), values) in &groups {
        let (unit, scale) = parameter.unit();
        let count = values.len();
        let mean = values.iter().sum::<f64>() / count as f64;
        let spread = (count > 1).then(|| (values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (count - 1) as f64).sqrt());
        let kit = sigma(key, *parameter)?;
        let _ = writeln!(
            text,
            "| {} | {:.2} | {:.2} | {} ({}) | {} | {:.3} | {} | {:.3} | {} |",
            key.model.trim_start_matches("sky130_fd_pr__"),
            key.w_um(),
            key.l_um(),
            parameter.name(),
            unit,
            count,
            mean * scale,
            spread.map(|spread| format!("{:.3}", spread * scale)).unwrap_or_else(|| "none".to_string()),
            kit * scale,
            spread.map(|spread| format!("{:.2}", spread / kit)).unwrap_or_else(|| "none".to_string())
        );
    }

    // add the time per deck
    if !times.is_empty() {
        let seconds: Vec<f64> = times.iter().map(|time| time.seconds).collect();
        let least = seconds.iter().copied().fold(f64::INFINITY, f64::min);
        let most = seconds.iter().copied().fold(0.0, f64::max);
        let mean = seconds.iter().sum::<f64>() / seconds.len() as f64;
        let _ = writeln!(text, "\n## Time\n\nThe {} decks took {:.1} to {:.1} s each, {:.1} s on average.", times.len(), least, most, mean);
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::default_cells;

    const SUPPLY: f64 = 1.8;

    fn kit_cell(short: &str) -> (CellSpec, Cell) {
        let spec = default_cells(&[short.to_string()]).unwrap().remove(0);
        let library = read_library(&crate::kit::cell_spice().unwrap()).unwrap();
        let cell = library.cell(&spec.name).unwrap();
        (spec, cell)
    }

    fn folder(name: &str) -> std::path::PathBuf {
        std::env::temp_dir().join(format!("taildelay-draws-{}-{}", name, std::process::id()))
    }

    /// A printout as a session answers, with prompts, and progress text in front of one value
    fn printout_of(queries: &[Query]) -> String {
        let mut text = String::from("ngspice 1 -> set numdgt=12\n");
        for (index, query) in queries.iter().enumerate() {
            let lead = if index == 3 { " Reference value :  0.00000e+00" } else { "" };
            let _ = write!(text, "ngspice {} -> print {}\n{}{} = {:.11e}\n", index + 2, query.vector, lead, query.vector, -1e-3 * (index as f64 + 1.0));
        }
        text
    }

    fn sample_draws(cell: &Cell) -> Draws {
        let mut draws = Draws::new();
        for sample in 1..=2 {
            let mut shifts = Shifts::new();
            for (index, device) in cell.devices.iter().enumerate() {
                let mut shift = Shift::default();
                for parameter in drawn(&device.model).unwrap() {
                    shift.set(*parameter, 1e-3 * (index as f64 + 0.1) / sample as f64 - 2.5e-3);
                }
                shifts.insert(device.name.clone(), shift);
            }
            draws.insert((cell.name.clone(), sample), shifts);
        }
        draws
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

    #[test]
    fn cell_samples_need_every_sample() {
        let cell = Cell { name: "sky130_fd_sc_hd__dlxtn_1".to_string(), ports: Vec::new(), devices: Vec::new(), file: std::path::PathBuf::new() };
        let mut draws = Draws::new();
        for sample in [1, 2, 4] {
            draws.insert((cell.name.clone(), sample), Shifts::new());
        }
        assert_eq!(cell_samples(&draws, &cell, 2).unwrap().len(), 2);
        let error = cell_samples(&draws, &cell, 4).unwrap_err();
        println!("{}", error);
        assert!(error.to_string().contains("no sample 3"));
    }

    #[test]
    fn draws_file_faults_fail() {
        let (_, latch) = kit_cell("dlxtn_1");
        let cells = vec![latch.clone()];
        let draws = sample_draws(&latch);
        let good = draws_csv(&draws, &cells).unwrap();
        assert_eq!(parse_draws(&good, &cells).unwrap(), draws);
        println!("round trip of {} rows", good.lines().count() - 1);

        // read the file through the kit's netlist
        let root = folder("file");
        let path = root.join("draws.csv");
        write_draws(&path, &draws, &cells).unwrap();
        assert_eq!(read_draws(&path).unwrap(), draws);
        std::fs::write(&path, format!("{}{}", good, good.lines().nth(1).unwrap())).unwrap();
        let repeated = read_draws(&path);
        println!("read_draws on a repeated row: {:#}", repeated.as_ref().err().unwrap());
        assert!(repeated.is_err());
        std::fs::remove_dir_all(&root).ok();

        // break one row at a time
        let row = |device: &str, parameter: &str| good.lines().find(|line| line.contains(&format!(",1,{},{},", device, parameter))).unwrap().to_string();
        let nfet = row("X2", "delvto");
        let (head, value) = nfet.rsplit_once(',').unwrap();
        let without = |line: &str| good.lines().filter(|other| *other != line).map(|other| format!("{}\n", other)).collect::<String>();
        let cases = [
            ("garbled shift", good.replacen(&nfet, &format!("{},{}", head, value.replace('e', "x")), 1)),
            ("short line", good.replacen(&nfet, "sky130_fd_sc_hd__dlxtn_1,1,X2", 1)),
            ("duplicate row", format!("{}{}\n", good, nfet)),
            ("missing device", without(&nfet)),
            ("missing parameter", without(&row("X16", "toxe"))),
            ("unknown parameter", good.replacen(&nfet, &nfet.replace(",delvto,", ",vth,"), 1)),
            ("parameter the model does not draw", good.replacen(&nfet, &nfet.replace(",delvto,", ",voff,"), 1)),
            ("unknown device", good.replacen(&nfet, &nfet.replace(",X2,", ",X99,"), 1)),
            ("unknown cell", good.replacen(&nfet, &nfet.replace("dlxtn_1", "nokit_1"), 1)),
            ("no header", good.lines().skip(1).map(|line| format!("{}\n", line)).collect()),
            ("no rows", format!("{}\n", CSV_HEADER)),
        ];
        for (what, text) in &cases {
            assert_ne!(text, &good, "{} left the file unchanged", what);
            let result = parse_draws(text, &cells);
            println!("{}: {:#}", what, result.as_ref().err().unwrap());
            assert!(result.is_err());
        }
    }

    #[test]
    fn draws_repeat_in_batch_and_session_whatever_the_selection() {
        let (latch_spec, latch) = kit_cell("dlxtn_1");
        let (gate_spec, gate) = kit_cell("dlclkp_1");

        // plan the latch alone and after the clock gate
        let alone = plan(&[(&latch_spec, &latch)], SUPPLY, 1).unwrap();
        let after = plan(&[(&gate_spec, &gate), (&latch_spec, &latch)], SUPPLY, 1).unwrap();
        let text = |decks: &[DrawDeck], sample: Option<usize>| decks.iter().find(|deck| deck.cell == latch.name && deck.sample == sample).unwrap().text.clone();
        let (drawn_alone, drawn_after, nominal) = (text(&alone, Some(1)), text(&after, Some(1)), text(&alone, None));
        assert_eq!(drawn_alone, drawn_after);
        assert!(drawn_alone.contains("\" tt_mm\n") && drawn_alone.contains(" seed=1001\n"));
        assert!(nominal.contains("\" tt\n") && !nominal.contains("seed="));

        // print the sample twice and the nominal once
        let queries = queries(&latch).unwrap();
        let root = folder("repeat");
        println!("dlxtn_1 sample 1 in batch, planned alone");
        let batch = print_in_batch(&drawn_alone, &queries, &root.join("batch")).unwrap();
        println!("dlxtn_1 sample 1 in a session, planned after dlclkp_1");
        let mut session = Session::start(&drawn_after, &root.join("session")).unwrap();
        let piped = print_in_session(&mut session, &queries).unwrap();
        drop(session);
        println!("dlxtn_1 nominal in batch");
        let base = print_in_batch(&nominal, &queries, &root.join("nominal")).unwrap();
        println!("dlxtn_1 sample 1 with the whole kit library in place of the cell's own subcircuit");
        let own = crate::verify::direct::cell_netlist(&latch.name).unwrap();
        let kit = crate::kit::cell_spice().unwrap();
        assert!(drawn_alone.contains(&own.display().to_string()));
        let whole = drawn_alone.replace(&own.display().to_string(), &kit.display().to_string());
        let library = print_in_batch(&whole, &queries, &root.join("library")).unwrap();
        std::fs::remove_dir_all(&root).ok();

        // compare the shifts
        let first = shifts(&queries, &batch, &base).unwrap();
        let second = shifts(&queries, &piped, &base).unwrap();
        for device in ["X2", "X0", "X16"] {
            let shift = first[device];
            println!("{}: delvto {:.4} mV, voff {:.4} mV, toxe {:.4} %", device, shift.delvto * 1e3, shift.voff * 1e3, shift.toxe * 1e2);
        }
        assert_eq!(first, second);
        assert_eq!(first, shifts(&queries, &library, &base).unwrap(), "the same draws with the whole library");
        assert_eq!(first.len(), latch.devices.len());
        assert!(first.values().all(|shift| !shift.is_zero()), "a device was not drawn");
        assert!(first["X16"].voff != 0.0 && first["X16"].toxe != 0.0);
    }
}
