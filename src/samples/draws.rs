//! Draws file reader

use crate::mismatch::{drawn, Parameter, Shift, Shifts};
use crate::netlist::Cell;
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

pub const HEADER: &str = "cell,sample,device,parameter,shift";

/// One drawn value and the line it came from
#[derive(Clone, Copy, Debug)]
struct Drawn {
    value: f64,
    line: usize,
}

/// One sample's values by device and parameter
type Sample = BTreeMap<(String, Parameter), Drawn>;

/// The rows of a draws file, by cell as written there and sample
#[derive(Debug)]
pub struct Draws {
    path: PathBuf,
    rows: BTreeMap<String, BTreeMap<usize, Sample>>,
}

pub fn read_draws(path: &Path) -> Result<Draws> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}; run taildelay draws first", path.display()))?;
    parse_draws(&text, path).with_context(|| format!("in {}", path.display()))
}

fn parse_draws(text: &str, path: &Path) -> Result<Draws> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim_end_matches('\r') == HEADER => {}
        Some((_, header)) => bail!("line 1: header '{}' is not '{}'", header, HEADER),
        None => bail!("the file is empty"),
    }
    let mut rows: BTreeMap<String, BTreeMap<usize, Sample>> = BTreeMap::new();
    for (index, line) in lines {
        let number = index + 1;
        let fields: Vec<&str> = line.trim_end_matches('\r').split(',').collect();
        let [cell, sample, device, parameter, shift] = fields[..] else {
            bail!("line {}: '{}' has {} fields, not 5", number, line, fields.len());
        };
        if cell.is_empty() || device.is_empty() {
            bail!("line {}: '{}' has an empty cell or device", number, line);
        }
        let sample: usize = sample.parse().with_context(|| format!("line {}: sample '{}'", number, sample))?;
        let parameter = Parameter::from_name(parameter).with_context(|| format!("line {}", number))?;
        let value: f64 = shift.parse().with_context(|| format!("line {}: shift '{}'", number, shift))?;
        if !value.is_finite() {
            bail!("line {}: shift {} is not finite", number, shift);
        }
        let samples = rows.entry(cell.to_string()).or_default();
        let values = samples.entry(sample).or_default();
        if let Some(earlier) = values.insert((device.to_string(), parameter), Drawn { value, line: number }) {
            bail!("line {}: {} of {} in sample {} of {} is already on line {}", number, parameter.name(), device, sample, cell, earlier.line);
        }
    }
    Ok(Draws { path: path.to_path_buf(), rows })
}

impl Draws {
    /// The first `count` samples of a cell. A cell's samples are numbered from 1 with no gap, and each holds
    /// every drawn parameter of every device of the cell and nothing else.
    pub fn samples(&self, cell: &Cell, count: usize) -> Result<Vec<(usize, Shifts)>> {
        let short = cell.name.rsplit("__").next().unwrap_or(&cell.name);
        let place = format!("draws of {} in {}", cell.name, self.path.display());

        // merge the rows written under the cell's full or short name
        let mut samples: BTreeMap<usize, Sample> = BTreeMap::new();
        for (name, rows) in self.rows.iter().filter(|(name, _)| name.as_str() == cell.name || name.as_str() == short) {
            for (sample, values) in rows {
                let merged = samples.entry(*sample).or_default();
                for (key, value) in values {
                    if let Some(earlier) = merged.insert(key.clone(), *value) {
                        bail!("{}: {} of {} in sample {} is on lines {} and {} ({})", place, key.1.name(), key.0, sample, earlier.line, value.line, name);
                    }
                }
            }
        }
        if samples.is_empty() {
            bail!("{}: no samples", place);
        }

        // numbered from 1 with no gap
        let numbers: BTreeSet<usize> = samples.keys().copied().collect();
        let last = *numbers.iter().next_back().unwrap();
        if let Some(missing) = (1..=last).find(|number| !numbers.contains(number)) {
            bail!("{}: sample {} is missing (samples run up to {})", place, missing, last);
        }
        if numbers.contains(&0) {
            bail!("{}: samples are numbered from 1, and sample 0 is there", place);
        }
        if count == 0 || count > last {
            bail!("{}: {} samples asked for, {} drawn", place, count, last);
        }

        // every drawn parameter of every device, and none of another
        let mut out = Vec::with_capacity(count);
        for (&sample, rows) in samples.iter().take(count) {
            for ((device, parameter), value) in rows {
                let Some(found) = cell.devices.iter().find(|candidate| &candidate.name == device) else {
                    bail!("{}: line {}: {} has no device {}", place, value.line, cell.name, device);
                };
                if !drawn(&found.model)?.contains(parameter) {
                    bail!("{}: line {}: the kit draws no {} for {} ({})", place, value.line, parameter.name(), device, found.model);
                }
            }
            let mut shifts = Shifts::new();
            for device in &cell.devices {
                let mut shift = Shift::default();
                for &parameter in drawn(&device.model)? {
                    let Some(value) = rows.get(&(device.name.clone(), parameter)) else {
                        bail!("{}: sample {} has no {} of {}", place, sample, parameter.name(), device.name);
                    };
                    shift.set(parameter, value.value);
                }
                shifts.insert(device.name.clone(), shift);
            }
            out.push((sample, shifts));
        }
        Ok(out)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::{Device, Polarity};

    fn device(name: &str, model: &str) -> Device {
        Device {
            name: name.to_string(),
            model: format!("sky130_fd_pr__{}", model),
            polarity: if model.starts_with('p') { Polarity::P } else { Polarity::N },
            w_um: 0.42,
            l_um: 0.15,
            drain: "a".to_string(),
            gate: "b".to_string(),
            source: "c".to_string(),
            bulk: "d".to_string(),
        }
    }

    fn cell() -> Cell {
        Cell {
            name: "sky130_fd_sc_hd__dlxtn_1".to_string(),
            ports: vec![],
            devices: vec![device("X0", "pfet_01v8_hvt"), device("X2", "nfet_01v8"), device("X11", "special_nfet_01v8")],
            file: PathBuf::new(),
        }
    }

    fn sample_rows(cell: &str, sample: usize) -> String {
        format!(
            "{cell},{sample},X0,delvto,0.011\n{cell},{sample},X2,delvto,-0.05\n{cell},{sample},X11,vth0,0.01\n{cell},{sample},X11,voff,-0.02\n{cell},{sample},X11,toxe,0.012\n"
        )
    }

    fn good() -> String {
        format!("{}\n{}{}", HEADER, sample_rows("sky130_fd_sc_hd__dlxtn_1", 1), sample_rows("dlxtn_1", 2))
    }

    fn read(text: &str, count: usize) -> Result<Vec<(usize, Shifts)>> {
        parse_draws(text, Path::new("draws.csv"))?.samples(&cell(), count)
    }

    #[test]
    fn complete_file_reads() {
        let samples = read(&good(), 2).unwrap();
        assert_eq!(samples.iter().map(|(sample, _)| *sample).collect::<Vec<_>>(), [1, 2]);
        let special = samples[1].1["X11"];
        assert_eq!(special, Shift { delvto: 0.01, voff: -0.02, toxe: 0.012 });
        assert_eq!(samples[0].1["X2"].delvto, -0.05);
        println!("the first of two samples alone");
        assert_eq!(read(&good(), 1).unwrap().len(), 1);
    }

    #[test]
    fn garbled_or_incomplete_files_fail() {
        let good = good();
        let cases: Vec<(&str, String, usize)> = vec![
            ("garbled line", good.replacen(",X2,delvto,-0.05", ",X2 delvto -0.05", 1), 2),
            ("shift that is no number", good.replacen("-0.05", "-0.05x", 1), 2),
            ("sample that is no number", good.replacen(",1,X0", ",one,X0", 1), 2),
            ("empty line", good.replacen("\n", "\n\n", 2), 2),
            ("wrong header", good.replacen("shift", "value", 1), 2),
            ("unknown parameter", good.replacen("X11,voff", "X11,vth", 1), 2),
            ("parameter the model does not draw", good.replacen("X2,delvto", "X2,voff", 1), 2),
            ("duplicate row", format!("{}dlxtn_1,2,X0,delvto,0.02\n", good), 2),
            ("duplicate under the full and short names", format!("{}sky130_fd_sc_hd__dlxtn_1,2,X0,delvto,0.02\n", good), 2),
            ("missing row", good.replacen("dlxtn_1,2,X11,toxe,0.012\n", "", 1), 2),
            ("unknown device", good.replacen(",2,X2,", ",2,X99,", 1), 2),
            ("missing sample", format!("{}\n{}{}", HEADER, sample_rows("dlxtn_1", 1), sample_rows("dlxtn_1", 3)), 2),
            ("more samples asked for than drawn", good.clone(), 3),
            ("sample 0", format!("{}{}", good, sample_rows("dlxtn_1", 0)), 2),
            ("no samples of the cell", format!("{}\n{}", HEADER, sample_rows("dlclkp_1", 1)), 1),
            ("empty file", String::new(), 1),
        ];
        for (what, text, count) in cases {
            let result = read(&text, count);
            match &result {
                Ok(_) => println!("{}: read", what),
                Err(error) => println!("{}: {:#}", what, error),
            }
            assert!(result.is_err(), "{} must fail", what);
        }
    }
}
