//! The list of open items

use anyhow::{bail, Context, Result};
use std::cell::RefCell;
use std::path::Path;

/// Rows under this name are the project's own; signoff reads only rows under the configuration's name
pub const OWN: &str = "own";

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub check: String,
    pub item: String,
    pub reason: String,
}

/// The project's own rows of signoff/pending, with a note of which ones covered a miss
#[derive(Debug, Default)]
pub struct Pending {
    pub rows: Vec<Row>,
    used: RefCell<Vec<bool>>,
}

impl Row {
    /// The largest share of its bound that a listed miss may reach, written in the reason as
    /// "at most R of its bound"; a miss past it is a new fault, not the listed one
    pub fn ceiling(&self) -> Option<f64> {
        let (_, rest) = self.reason.split_once("at most ")?;
        let (number, tail) = rest.split_once(' ')?;
        if !tail.starts_with("of its bound") {
            return None;
        }
        number.parse::<f64>().ok().filter(|value| value.is_finite() && *value > 0.0)
    }
}

/// Only * is special, as in signoff's own rows
pub fn matches(pattern: &str, name: &str) -> bool {
    let parts: Vec<&str> = pattern.split('*').collect();
    if parts.len() == 1 {
        return pattern == name;
    }
    let mut rest = name;
    for (index, part) in parts.iter().enumerate() {
        if index == 0 {
            let Some(stripped) = rest.strip_prefix(part) else { return false };
            rest = stripped;
        } else if index == parts.len() - 1 {
            return rest.ends_with(part);
        } else {
            let Some(at) = rest.find(part) else { return false };
            rest = &rest[at + part.len()..];
        }
    }
    true
}

impl Pending {
    pub fn read(path: &Path) -> Result<Pending> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        Pending::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Pending> {
        let mut rows = Vec::new();
        for (number, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
            let reason = reason.trim();
            let parts: Vec<&str> = key.splitn(3, ':').collect();
            if parts.len() < 2 || parts.iter().any(|part| part.is_empty()) {
                bail!("line {}: {} is not NAME:CHECK or NAME:CHECK:ITEM", number + 1, key);
            }
            if reason.split_whitespace().count() < 3 {
                bail!("line {}: {} needs its reason, in three words or more", number + 1, key);
            }
            if parts[0] != OWN {
                continue;
            }
            rows.push(Row {
                check: parts[1].to_string(),
                item: parts.get(2).unwrap_or(&"*").to_string(),
                reason: reason.to_string(),
            });
        }
        let used = RefCell::new(vec![false; rows.len()]);
        Ok(Pending { rows, used })
    }

    /// The row that lists a miss, if any
    pub fn listed(&self, check: &str, item: &str) -> Option<&Row> {
        let found = self.rows.iter().position(|row| row.check == check && matches(&row.item, item))?;
        self.used.borrow_mut()[found] = true;
        Some(&self.rows[found])
    }

    /// Rows of a check that listed nothing in this run; each must be removed
    pub fn unused(&self, check: &str) -> Vec<&Row> {
        let used = self.used.borrow();
        self.rows.iter().zip(used.iter()).filter(|(row, used)| row.check == check && !**used).map(|(row, _)| row).collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_own_rows_only() {
        let text = "# comment\ntaildelay:arcs:x  a signoff row here\nown:verify-tables:shift/p*  the shift model misses here\nown:cell:nokit_cell  not built yet at all\n";
        let pending = Pending::parse(text).unwrap();
        assert_eq!(pending.rows.len(), 2);
        assert!(pending.listed("verify-tables", "shift/pfet/a").is_some());
        assert!(pending.listed("verify-tables", "shift/nfet/a").is_none());
        assert!(pending.unused("verify-tables").is_empty());
        assert_eq!(pending.unused("cell").len(), 1);
    }

    #[test]
    fn ceiling_of_a_listed_miss() {
        let row = |reason: &str| Row { check: "verify-tables".to_string(), item: "*".to_string(), reason: reason.to_string() };
        assert_eq!(row("misses by the mobility term (at most 1.21 of its bound)").ceiling(), Some(1.21));
        println!("no ceiling, a garbled one, a ceiling of something else");
        assert_eq!(row("misses by the mobility term").ceiling(), None);
        assert_eq!(row("misses, at most 1.2x of its bound").ceiling(), None);
        assert_eq!(row("misses, at most NaN of its bound").ceiling(), None);
        assert_eq!(row("misses, at most 3 points of 36").ceiling(), None);
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(Pending::parse("own:x  too short\n").is_err(), "reason of two words");
        assert!(Pending::parse("ownonly  a reason of words\n").is_err(), "no check");
        assert!(Pending::parse("own::item  a reason of words\n").is_err(), "empty check");
    }

    #[test]
    fn star_patterns() {
        assert!(matches("a*", "abc"));
        assert!(matches("*c", "abc"));
        assert!(matches("a*c", "abc"));
        assert!(!matches("a*d", "abc"));
        assert!(matches("shift/*/x", "shift/p/q/x"));
        assert!(!matches("abc", "abcd"));
    }
}
