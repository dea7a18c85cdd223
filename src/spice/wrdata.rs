//! ngspice wrdata output and transient log

use anyhow::{bail, Context, Result};
use std::path::Path;

/// Columns of a wrdata file written with wr_singlescale and wr_vecnames
#[derive(Clone, Debug)]
pub struct Waves {
    pub names: Vec<String>,
    pub time: Vec<f64>,
    /// columns[vector][point], without the time
    pub columns: Vec<Vec<f64>>,
}

impl Waves {
    /// The column of a node voltage
    pub fn column(&self, node: &str) -> Result<&[f64]> {
        let wanted = format!("v({})", node);
        let Some(column) = self.names[1..].iter().position(|name| name.eq_ignore_ascii_case(&wanted)) else {
            bail!("wrdata output has no vector {}", wanted);
        };
        Ok(&self.columns[column])
    }
}

pub fn parse_wrdata(text: &str) -> Result<Waves> {
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
    let Some((_, header)) = lines.next() else {
        bail!("wrdata output is empty");
    };
    let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
    if names.len() < 2 || names[0] != "time" {
        bail!("wrdata header '{}' does not start with time and a vector", header.trim());
    }
    let mut time = Vec::new();
    let mut columns = vec![Vec::new(); names.len() - 1];
    for (number, line) in lines {
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|word| word.parse::<f64>().ok().filter(|value| value.is_finite()))
            .collect::<Option<_>>()
            .with_context(|| format!("line {}: '{}' is not a row of numbers", number + 1, line.trim()))?;
        if values.len() != names.len() {
            bail!("line {}: {} values for {} vectors", number + 1, values.len(), names.len());
        }
        if let Some(&last) = time.last() {
            if values[0] < last {
                bail!("line {}: time goes back from {:e} to {:e}", number + 1, last, values[0]);
            }
        }
        time.push(values[0]);
        for (column, value) in columns.iter_mut().zip(&values[1..]) {
            column.push(*value);
        }
    }
    if time.len() < 2 {
        bail!("wrdata output holds {} rows", time.len());
    }
    Ok(Waves { names, time, columns })
}

pub fn read_wrdata(path: &Path) -> Result<Waves> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_wrdata(&text).with_context(|| format!("parsing {}", path.display()))
}


/// Per-run transient times from the cumulative 'Transient analysis time' lines of an ngspice log
pub fn transient_times(log: &str, repeats: usize) -> Result<Vec<f64>> {
    let mut totals = Vec::new();
    for line in log.lines() {
        let Some(rest) = line.trim().strip_prefix("Transient analysis time") else {
            continue;
        };
        let value = rest.trim_start_matches([' ', '=']).trim();
        let seconds: f64 = value
            .parse()
            .with_context(|| format!("transient time '{}' is not a number", line.trim()))?;
        if !(seconds.is_finite() && seconds >= 0.0) {
            bail!("transient time '{}' is not a time", line.trim());
        }
        totals.push(seconds);
    }
    if totals.len() != repeats {
        bail!("ngspice log holds {} transient times for {} runs", totals.len(), repeats);
    }
    let mut times = Vec::with_capacity(repeats);
    let mut previous = 0.0;
    for total in totals {
        if total < previous {
            bail!("cumulative transient time falls from {} s to {} s", previous, total);
        }
        times.push(total - previous);
        previous = total;
    }
    Ok(times)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Q ramps from 0 to 1.8 V while D steps, 10 ps a row
    fn sample() -> String {
        let mut text = String::from(" time            v(q)            v(d)           \n");
        for k in 0..=100 {
            let time = k as f64 * 10e-12;
            let output = ((time - 0.4e-9) / 0.2e-9).clamp(0.0, 1.0) * 1.8;
            let input = if time < 0.3e-9 { 0.0 } else { 1.8 };
            text += &format!(" {:.8e}  {:.8e}  {:.8e} \n", time, output, input);
        }
        text
    }

    #[test]
    fn columns_by_node() {
        let waves = parse_wrdata(&sample()).unwrap();
        assert_eq!(waves.time.len(), 101);
        let q = waves.column("Q").unwrap();
        println!("v(q) at 0.5 ns is {:.3} V", q[50]);
        assert!((q[50] - 0.9).abs() < 1e-6 && waves.column("d").unwrap()[50] == 1.8);
        assert!(waves.column("nokit_pin").is_err());
    }

    #[test]
    fn garbled_or_missing_output_fails() {
        let good = sample();
        assert!(parse_wrdata(&good).is_ok());
        println!("bad number, short row, NaN, time going back, no header, one row, empty, missing file");
        let mut bad_number = good.clone();
        bad_number.push_str(" 7.1e-09 0.0 zero\n");
        assert!(parse_wrdata(&bad_number).is_err());
        let mut short_row = good.clone();
        short_row.push_str(" 7.1e-09 1.8\n");
        assert!(parse_wrdata(&short_row).is_err());
        let mut not_a_number = good.clone();
        not_a_number.push_str(" 7.2e-09 NaN 1.8\n");
        assert!(parse_wrdata(&not_a_number).is_err());
        let mut back = good.clone();
        back.push_str(" 0.5e-09 1.8 1.8\n");
        assert!(parse_wrdata(&back).is_err());
        assert!(parse_wrdata(good.split_once('\n').unwrap().1).is_err());
        assert!(parse_wrdata(" time v(q)\n 0 0\n").is_err());
        assert!(parse_wrdata("").is_err());
        let missing = std::env::temp_dir().join("taildelay-nokit-missing.txt");
        assert!(read_wrdata(&missing).is_err());
    }

    #[test]
    fn transient_times_from_a_log() {
        let log = "Transient analysis time = 0.105818\nNo. of Data Rows : 663\nTransient analysis time = 0.212349\nTransient analysis time = 0.315407\n";
        let times = transient_times(log, 3).unwrap();
        assert!((times[0] - 0.105818).abs() < 1e-12 && (times[1] - 0.106531).abs() < 1e-12 && (times[2] - 0.103058).abs() < 1e-12);
        println!("wrong count, garbled time, falling total");
        assert!(transient_times(log, 2).is_err());
        assert!(transient_times(log, 4).is_err());
        assert!(transient_times("Transient analysis time = fast\n", 1).is_err());
        assert!(transient_times("Transient analysis time = 0.3\nTransient analysis time = 0.2\n", 2).is_err());
        assert!(transient_times("", 1).is_err());
    }
}
