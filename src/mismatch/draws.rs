//! Mismatch draws from the kit

use crate::arcs::CellSpec;
use crate::netlist::{read_library, Cell, DeviceKey};
use crate::spice::cache::write_atomic;
use crate::testbench::draw::{draw_deck, print_in_batch, queries, Printout, Query, DRAW_SECTION, MAX_SAMPLES, SEED_STRIDE};
use crate::testbench::trial::TRIAL_SECTION;
use crate::variation::{drawn, sigma, Parameter, Shift, Shifts};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use statrs::distribution::{ChiSquared, ContinuousCDF};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

/// Header of the draws file
pub const CSV_HEADER: &str = "cell,sample,device,parameter,shift";

/// Shifts by cell and sample
pub type Draws = BTreeMap<(String, usize), Shifts>;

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

/// Share of a size's sample sigma that lies past each of its bounds when the sigma that scales its shifts is
/// right
pub const SPREAD_TAIL: f64 = 0.0005;

/// The spread of one size's draws of one parameter, beside the sigma that scales its shifts
#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    pub key: DeviceKey,
    pub parameter: Parameter,
    pub count: usize,
    pub mean: f64,
    /// sample sigma (n - 1)
    pub spread: f64,
    pub sigma: f64,
    /// least and largest ratio of the sample sigma to the sigma that normal draws of this count give, each
    /// with SPREAD_TAIL past it
    pub bounds: (f64, f64),
}

impl Spread {
    pub fn ratio(&self) -> f64 {
        self.spread / self.sigma
    }

    pub fn held(&self) -> bool {
        let ratio = self.ratio();
        ratio >= self.bounds.0 && ratio <= self.bounds.1
    }
}

/// The least and largest ratio of the sample sigma of `count` normal draws to their sigma, from the
/// chi-square distribution with SPREAD_TAIL past each
pub fn spread_bounds(count: usize) -> Result<(f64, f64)> {
    if count < 2 {
        bail!("{} draws have no spread", count);
    }
    let freedom = (count - 1) as f64;
    let chi = ChiSquared::new(freedom).map_err(|error| anyhow::anyhow!("chi-square of {} degrees: {}", freedom, error))?;
    Ok(((chi.inverse_cdf(SPREAD_TAIL) / freedom).sqrt(), (chi.inverse_cdf(1.0 - SPREAD_TAIL) / freedom).sqrt()))
}

/// Count, mean and sample sigma of the shifts per model, size and parameter, each beside the sigma that
/// scales its shifts
pub fn spreads(draws: &Draws, cells: &[Cell]) -> Result<Vec<Spread>> {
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
    if groups.is_empty() {
        bail!("no draws to hold to their sigmas");
    }
    groups
        .into_iter()
        .map(|((key, parameter), values)| {
            let count = values.len();
            if values.iter().any(|value| !value.is_finite()) {
                bail!("a {} draw of {} is not finite", parameter.name(), key.label());
            }
            let bounds = spread_bounds(count).with_context(|| format!("{} of {}", parameter.name(), key.label()))?;
            let mean = values.iter().sum::<f64>() / count as f64;
            let spread = (values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (count - 1) as f64).sqrt();
            let sigma = sigma(&key, parameter)?;
            Ok(Spread { key, parameter, count, mean, spread, sigma, bounds })
        })
        .collect()
}

/// Count, mean and sample sigma of the shifts per model, size and parameter, beside the kit's sigma
pub fn report(draws: &Draws, cells: &[Cell], times: &[DeckTime]) -> Result<String> {
    let spreads = spreads(draws, cells)?;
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
    let _ = writeln!(
        text,
        "The kit sigma is `taildelay::variation::sigma`, from the kit's mismatch expressions, and it scales each size's shifts in the response tables and in `verify tables`. The ratio is the sample sigma over the kit sigma. Each size's ratio is held to the range that normal draws of its count reach with {} % past each end (chi-square), and `taildelay draws` fails on a size outside it.\n",
        SPREAD_TAIL * 100.0
    );
    text.push_str("| model | W (um) | L (um) | parameter | draws | mean | sample sigma | kit sigma | ratio | range | held |\n|---|---|---|---|---|---|---|---|---|---|---|\n");
    for spread in &spreads {
        let (unit, scale) = spread.parameter.unit();
        let _ = writeln!(
            text,
            "| {} | {:.2} | {:.2} | {} ({}) | {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} to {:.3} | {} |",
            spread.key.model.trim_start_matches("sky130_fd_pr__"),
            spread.key.w_um(),
            spread.key.l_um(),
            spread.parameter.name(),
            unit,
            spread.count,
            spread.mean * scale,
            spread.spread * scale,
            spread.sigma * scale,
            spread.ratio(),
            spread.bounds.0,
            spread.bounds.1,
            if spread.held() { "yes" } else { "no" }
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
    use crate::testing::kit_cell;
    use crate::spice::pipe::Session;
    use crate::testbench::draw::print_in_session;

    const SUPPLY: f64 = 1.8;


    fn folder(name: &str) -> std::path::PathBuf {
        std::env::temp_dir().join(format!("taildelay-draws-{}-{}", name, std::process::id()))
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
    fn spread_range_against_the_wilson_hilferty_cube() {
        // the cube-root normal approximation of the chi-square quantiles, good to about 1e-3 at 100 degrees
        let approximate = |count: usize, z: f64| {
            let k = (count - 1) as f64;
            let c = 2.0 / (9.0 * k);
            (1.0 - c + z * c.sqrt()).powi(3).sqrt()
        };
        for count in [101, 400, 1600] {
            let (low, high) = spread_bounds(count).unwrap();
            println!("{} draws: {:.4} to {:.4}, approximately {:.4} to {:.4}", count, low, high, approximate(count, -3.2905), approximate(count, 3.2905));
            assert!((low - approximate(count, -3.2905)).abs() < 2e-3 && (high - approximate(count, 3.2905)).abs() < 2e-3);
        }
        assert!(spread_bounds(1).is_err() && spread_bounds(0).is_err());
    }

    #[test]
    fn spread_just_inside_and_past_each_end() {
        let key = DeviceKey { model: "sky130_fd_pr__nfet_01v8".to_string(), w_nm: 650, l_nm: 150 };
        let sigma = sigma(&key, Parameter::Delvto).unwrap();
        let bounds = spread_bounds(400).unwrap();
        let at = |ratio: f64| Spread { key: key.clone(), parameter: Parameter::Delvto, count: 400, mean: 0.0, spread: ratio * sigma, sigma, bounds };
        for (ratio, held) in [(bounds.0 * 1.0001, true), (bounds.0 * 0.9999, false), (bounds.1 * 0.9999, true), (bounds.1 * 1.0001, false)] {
            println!("ratio {:.5} of range {:.5} to {:.5}: held {}", ratio, bounds.0, bounds.1, at(ratio).held());
            assert_eq!(at(ratio).held(), held);
        }
    }

    #[test]
    fn spreads_of_the_sizes_and_too_few_draws() {
        let (_, latch) = kit_cell("dlxtn_1");
        let cells = vec![latch.clone()];
        let draws = sample_draws(&latch);
        let found = spreads(&draws, &cells).unwrap();
        for spread in &found {
            println!("{} {}: {} draws, spread {:.4e}, sigma {:.4e}", spread.key.label(), spread.parameter.name(), spread.count, spread.spread, spread.sigma);
            assert_eq!(spread.sigma, sigma(&spread.key, spread.parameter).unwrap());
        }
        let nfet = found.iter().find(|spread| spread.key.w_nm == 420 && spread.key.model.ends_with("nfet_01v8")).unwrap();
        assert_eq!(nfet.count, 2 * latch.devices.iter().filter(|device| DeviceKey::of(device) == nfet.key).count());

        println!("one sample of a cell of one device gives a single draw, which fails");
        let mut single = latch.clone();
        single.devices.truncate(1);
        let mut one = Draws::new();
        one.insert((latch.name.clone(), 1), draws[&(latch.name.clone(), 1)].clone());
        let error = spreads(&one, &[single]).unwrap_err();
        println!("  {:#}", error);
        assert!(format!("{:#}", error).contains("have no spread"));
        assert!(spreads(&Draws::new(), &cells).is_err());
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
        let own = crate::testbench::arc::cell_netlist(&latch.name).unwrap();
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
