//! Deck templates

use anyhow::{bail, Result};
use std::collections::BTreeMap;

pub const DC_SWEEP: &str = include_str!("../../decks/dc_sweep.sp");
pub const OP_CHECK: &str = include_str!("../../decks/op_check.sp");
pub const ARC_TRAN: &str = include_str!("../../decks/arc_tran.sp");
pub const CONSTRAINT_TRIAL: &str = include_str!("../../decks/constraint_trial.sp");
pub const RESPONSE_SWEEP: &str = include_str!("../../decks/response_sweep.sp");
pub const DRAW_PRINT: &str = include_str!("../../decks/draw_print.sp");

/// Step argument of every ngspice `tran`
pub const STEP: f64 = 1e-12;

/// Fill every {{name}} of a template; a missing or unused value is an error
pub fn render(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut rest = template;
    let mut used = std::collections::BTreeSet::new();
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let Some(end) = after.find("}}") else {
            bail!("template has an unclosed {{{{");
        };
        let key = after[..end].trim();
        match values.get(key) {
            Some(value) => out.push_str(value),
            None => bail!("template needs {{{{{}}}}}, which was not given", key),
        }
        used.insert(key.to_string());
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    if let Some(unused) = values.keys().find(|key| !used.contains(**key)) {
        bail!("value {} is not used by the template", unused);
    }
    Ok(out)
}

/// A number as ngspice reads it, exact enough for femtofarads and picoseconds
pub fn number(value: f64) -> String {
    format!("{:.9e}", value)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_and_checks_placeholders() {
        let mut values = BTreeMap::new();
        values.insert("a", "1".to_string());
        assert_eq!(render("x {{a}} y", &values).unwrap(), "x 1 y");
        assert!(render("x {{b}}", &values).is_err());
        assert!(render("x", &values).is_err());
        assert!(render("x {{a", &values).is_err());
    }
}
