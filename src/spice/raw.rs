//! ngspice raw file reader

use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

/// One plot of a raw file: named vectors of equal length
#[derive(Debug, Clone)]
pub struct Plot {
    pub name: String,
    pub names: Vec<String>,
    pub points: usize,
    /// data[variable][point]
    pub data: Vec<Vec<f64>>,
}

impl Plot {
    pub fn vector(&self, name: &str) -> Result<&[f64]> {
        self.names
            .iter()
            .position(|found| found.eq_ignore_ascii_case(name))
            .map(|at| self.data[at].as_slice())
            .ok_or_else(|| anyhow!("plot {} has no vector {}", self.name, name))
    }
}

/// Read every plot of a raw file, binary or ASCII, real data only
pub fn read(path: &Path) -> Result<Vec<Plot>> {
    let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
    parse(&bytes).with_context(|| format!("parsing raw file {}", path.display()))
}

pub fn parse(bytes: &[u8]) -> Result<Vec<Plot>> {
    let mut plots = Vec::new();
    let mut at = 0;
    while at < bytes.len() {
        let (plot, next) = parse_plot(bytes, at)?;
        plots.push(plot);
        at = next;
        while at < bytes.len() && bytes[at].is_ascii_whitespace() {
            at += 1;
        }
    }
    if plots.is_empty() {
        bail!("no plot in raw file");
    }
    Ok(plots)
}

fn line_at(bytes: &[u8], at: usize) -> Result<(&str, usize)> {
    let end = bytes[at..]
        .iter()
        .position(|&byte| byte == b'\n')
        .map(|offset| at + offset)
        .ok_or_else(|| anyhow!("header ends without a newline"))?;
    let text = std::str::from_utf8(&bytes[at..end]).map_err(|_| anyhow!("header is not text"))?;
    Ok((text, end + 1))
}

fn parse_plot(bytes: &[u8], mut at: usize) -> Result<(Plot, usize)> {
    let mut name = String::new();
    let mut variables: Option<usize> = None;
    let mut points: Option<usize> = None;
    let mut complex = false;
    let mut names = Vec::new();

    // read header lines
    loop {
        let (line, next) = line_at(bytes, at)?;
        at = next;
        let (key, value) = line.split_once(':').unwrap_or((line, ""));
        match key.trim() {
            "Plotname" => name = value.trim().to_string(),
            "Flags" => complex = value.contains("complex"),
            "No. Variables" => variables = Some(value.trim().parse().context("No. Variables")?),
            "No. Points" => points = Some(value.trim().parse().context("No. Points")?),
            "Variables" => {
                let count = variables.ok_or_else(|| anyhow!("Variables before No. Variables"))?;
                for index in 0..count {
                    let (row, next) = line_at(bytes, at)?;
                    at = next;
                    let fields: Vec<&str> = row.split_whitespace().collect();
                    if fields.len() < 3 || fields[0].parse::<usize>().ok() != Some(index) {
                        bail!("variable line {:?} is not variable {}", row, index);
                    }
                    names.push(fields[1].to_string());
                }
            }
            "Binary" | "Values" => {
                let count = variables.ok_or_else(|| anyhow!("no variable count"))?;
                let rows = points.ok_or_else(|| anyhow!("no point count"))?;
                if complex {
                    bail!("complex plots are not read");
                }
                if names.len() != count {
                    bail!("{} variables listed of {}", names.len(), count);
                }
                let mut data = vec![Vec::with_capacity(rows); count];
                if key.trim() == "Binary" {
                    let size = rows * count * 8;
                    if bytes.len() < at + size {
                        bail!("binary data holds {} bytes of {}", bytes.len() - at, size);
                    }
                    for (index, chunk) in bytes[at..at + size].chunks_exact(8).enumerate() {
                        let value = f64::from_le_bytes(chunk.try_into().unwrap());
                        data[index % count].push(value);
                    }
                    at += size;
                } else {
                    let text = std::str::from_utf8(&bytes[at..]).map_err(|_| anyhow!("values are not text"))?;
                    let mut words = text.split_whitespace();
                    let mut used = 0;
                    for row in 0..rows {
                        let index = words.next().ok_or_else(|| anyhow!("values end at point {}", row))?;
                        used += 1;
                        if index.parse::<usize>().ok() != Some(row) {
                            bail!("point {} is numbered {}", row, index);
                        }
                        for column in data.iter_mut() {
                            let word = words.next().ok_or_else(|| anyhow!("values end in point {}", row))?;
                            used += 1;
                            column.push(word.parse().with_context(|| format!("value {:?}", word))?);
                        }
                    }
                    // skip the words used
                    let mut consumed = 0;
                    let mut seen = 0;
                    let text_bytes = text.as_bytes();
                    while seen < used {
                        while consumed < text_bytes.len() && text_bytes[consumed].is_ascii_whitespace() {
                            consumed += 1;
                        }
                        while consumed < text_bytes.len() && !text_bytes[consumed].is_ascii_whitespace() {
                            consumed += 1;
                        }
                        seen += 1;
                    }
                    at += consumed;
                }
                if data.iter().any(|column| column.iter().any(|value| !value.is_finite())) {
                    bail!("plot {} holds a value that is not finite", name);
                }
                return Ok((Plot { name, names, points: rows, data }, at));
            }
            _ => {}
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn binary(names: &[&str], rows: &[Vec<f64>], cut: usize) -> Vec<u8> {
        let mut text = format!(
            "Title: test\nDate: now\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: {}\nNo. Points: {}\nVariables:\n",
            names.len(),
            rows.len()
        );
        for (index, name) in names.iter().enumerate() {
            text += &format!("\t{}\t{}\tvoltage\n", index, name);
        }
        text += "Binary:\n";
        let mut bytes = text.into_bytes();
        for row in rows {
            for value in row {
                bytes.extend_from_slice(&value.to_le_bytes());
            }
        }
        bytes.truncate(bytes.len() - cut);
        bytes
    }

    #[test]
    fn reads_binary_plot() {
        let bytes = binary(&["v(v-sweep)", "i(vd)"], &[vec![0.0, 1e-6], vec![0.1, 2e-6], vec![0.2, 3e-6]], 0);
        let plots = parse(&bytes).unwrap();
        assert_eq!(plots.len(), 1);
        assert_eq!(plots[0].vector("i(vd)").unwrap(), &[1e-6, 2e-6, 3e-6]);
        assert_eq!(plots[0].vector("v(v-sweep)").unwrap()[2], 0.2);
    }

    #[test]
    fn rejects_short_data() {
        let bytes = binary(&["a", "b"], &[vec![0.0, 1.0], vec![1.0, 2.0]], 3);
        let error = parse(&bytes).unwrap_err();
        assert!(error.to_string().contains("binary data"), "{}", error);
    }

    #[test]
    fn rejects_missing_vector_and_empty_file() {
        let bytes = binary(&["a"], &[vec![1.0]], 0);
        let plots = parse(&bytes).unwrap();
        assert!(plots[0].vector("b").is_err());
        assert!(parse(b"").is_err());
        assert!(parse(b"Title: x\nNo. Variables: 1\n").is_err());
    }

    #[test]
    fn reads_ascii_plot() {
        let text = "Title: t\nPlotname: op\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ta\tvoltage\n\t1\tb\tcurrent\nValues:\n 0\t1.5\n\t-2e-3\n 1\t2.5\n\t4e-3\n";
        let plots = parse(text.as_bytes()).unwrap();
        assert_eq!(plots[0].vector("b").unwrap(), &[-2e-3, 4e-3]);
    }
}
