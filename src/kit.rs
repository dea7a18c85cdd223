//! Kit files

use crate::spice::runner::pdk_root;
use anyhow::{bail, Context, Result};
use std::path::PathBuf;

pub fn cell_spice() -> Result<PathBuf> {
    Ok(pdk_root()?.join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
}

pub fn typical_liberty() -> Result<PathBuf> {
    Ok(pdk_root()?.join("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"))
}

pub fn cell_lef() -> Result<PathBuf> {
    Ok(pdk_root()?.join("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"))
}

/// Area of a cell in square micrometres, from the SIZE of its LEF macro
pub fn cell_area(name: &str) -> Result<f64> {
    let path = cell_lef()?;
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    area_in(&text, name).with_context(|| format!("in {}", path.display()))
}

fn area_in(text: &str, name: &str) -> Result<f64> {
    let mut inside = false;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", macro_name] => inside = *macro_name == name,
            ["SIZE", width, "BY", height, ";"] if inside => {
                let width: f64 = width.parse().with_context(|| format!("line {}: width {}", number + 1, width))?;
                let height: f64 = height.parse().with_context(|| format!("line {}: height {}", number + 1, height))?;
                return Ok(width * height);
            }
            ["END", macro_name] if inside && *macro_name == name => bail!("macro {} has no SIZE", name),
            _ => {}
        }
    }
    bail!("no macro {}", name)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn size_of_a_macro() {
        let text = "MACRO other\n  SIZE 1.0 BY 2.0 ;\nEND other\nMACRO cell_a\n  CLASS CORE ;\n  SIZE 5.520 BY 2.720 ;\nEND cell_a\n";
        assert!((area_in(text, "cell_a").unwrap() - 15.0144).abs() < 1e-9);
        assert!(area_in(text, "nokit_cell").is_err());
        assert!(area_in("MACRO cell_a\nEND cell_a\n", "cell_a").is_err());
        assert!(area_in("MACRO cell_a\n SIZE x BY 2 ;\n", "cell_a").is_err());
    }

    #[test]
    fn kit_areas() {
        assert!((cell_area("sky130_fd_sc_hd__dlxtn_1").unwrap() - 15.0144).abs() < 1e-6);
        println!("dlclkp_1 area {:.4} um2", cell_area("sky130_fd_sc_hd__dlclkp_1").unwrap());
    }
}
