//! Cell descriptions and arc plans

pub mod constraint;
pub mod grid;
pub mod run;

use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;

/// The cells of the first issue, embedded so that the main job needs no files of its own
pub const DEFAULT_CELLS: &[(&str, &str)] = &[
    ("dlxtn_1", include_str!("../../cells/dlxtn_1.toml")),
    ("dlclkp_1", include_str!("../../cells/dlclkp_1.toml")),
    ("sdlclkp_4", include_str!("../../cells/sdlclkp_4.toml")),
    ("sdfrtp_2", include_str!("../../cells/sdfrtp_2.toml")),
    ("sedfxtp_1", include_str!("../../cells/sedfxtp_1.toml")),
];

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellSpec {
    pub name: String,
    pub largest_load_ff: f64,
    pub storage_nodes: Vec<String>,
    pub storage: StorageSpec,
    #[serde(rename = "pin")]
    pub pins: Vec<PinSpec>,
    #[serde(rename = "arc")]
    pub arcs: Vec<ArcSpec>,
    #[serde(rename = "constraint", default)]
    pub constraints: Vec<constraint::ConstraintSpec>,
    pub test_cell: Option<TestCellSpec>,
}

/// The scan signal types of Liberty, which OpenSTA also reads
pub const SCAN_SIGNAL_TYPES: [&str; 9] = [
    "test_scan_in",
    "test_scan_in_inverted",
    "test_scan_out",
    "test_scan_out_inverted",
    "test_scan_enable",
    "test_scan_enable_inverted",
    "test_scan_clock",
    "test_scan_clock_a",
    "test_scan_clock_b",
];

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StorageSpec {
    pub kind: String,
    pub data_in: Option<String>,
    pub enable: Option<String>,
    pub clock_gating: Option<String>,
    pub clocked_on: Option<String>,
    pub next_state: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
}

/// Non-scan view of a scan cell, written as its Liberty test_cell for DFT tools
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TestCellSpec {
    pub storage: StorageSpec,
    /// Liberty signal_type of each scan pin
    pub signal_type: BTreeMap<String, String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinSpec {
    pub name: String,
    pub direction: String,
    #[serde(default)]
    pub clock: bool,
    pub function: Option<String>,
    #[serde(default)]
    pub attributes: BTreeMap<String, String>,
    /// levels of the inputs from which this pin is switched to measure its charge
    pub capacitance: Option<BTreeMap<String, u8>>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArcSpec {
    pub related: String,
    pub pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    /// plans of the output's rising and falling edge; an edge the arc never makes has none
    pub rise: Option<EdgePlan>,
    pub fall: Option<EdgePlan>,
    /// side states, each written with its `when`, in place of rise and fall
    #[serde(default, rename = "state")]
    pub states: Vec<StateSpec>,
}

/// One side state of an arc
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StateSpec {
    pub when: String,
    pub rise: Option<EdgePlan>,
    pub fall: Option<EdgePlan>,
}

/// One side state as characterised: its `when` (none for a plain arc) and its plans
#[derive(Clone, Debug)]
pub struct State<'s> {
    pub when: Option<&'s str>,
    pub rise: Option<&'s EdgePlan>,
    pub fall: Option<&'s EdgePlan>,
}

impl<'s> State<'s> {
    pub fn plan(&self, rising: bool) -> Option<&'s EdgePlan> {
        if rising {
            self.rise
        } else {
            self.fall
        }
    }
}

/// Inputs start at `start` from a DC operating point, each pin of `preset` toggles in turn, and
/// `edge` toggles last, as the measured edge
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct EdgePlan {
    pub start: BTreeMap<String, u8>,
    pub preset: Vec<String>,
    pub edge: String,
}

impl StorageSpec {
    /// Check the kind, its fields and that every name in an expression is a pin or the state
    fn check(&self, pins: &[&str], what: &str) -> Result<()> {
        let needed = match self.kind.as_str() {
            "latch" => [("data_in", &self.data_in), ("enable", &self.enable)],
            "ff" => [("clocked_on", &self.clocked_on), ("next_state", &self.next_state)],
            other => bail!("{}: unknown storage kind {}", what, other),
        };
        if let Some((field, _)) = needed.iter().find(|(_, value)| value.is_none()) {
            bail!("{}: {} without {}", what, self.kind, field);
        }
        let expressions = [&self.data_in, &self.enable, &self.clocked_on, &self.next_state, &self.clear, &self.preset];
        for expression in expressions.into_iter().flatten() {
            let names = expression.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).filter(|name| !name.is_empty());
            for name in names {
                let constant = name.starts_with(|c: char| c.is_ascii_digit());
                if !constant && name != "IQ" && name != "IQ_N" && !pins.contains(&name) {
                    bail!("{}: {} in \"{}\" is not a pin", what, name, expression);
                }
            }
        }
        Ok(())
    }
}

impl ArcSpec {
    pub fn name(&self) -> String {
        format!("{}-{}", self.related, self.pin)
    }

    /// The side states; an arc without states is one state of its own `when`
    pub fn states(&self) -> Vec<State<'_>> {
        if self.states.is_empty() {
            vec![State { when: self.when.as_deref(), rise: self.rise.as_ref(), fall: self.fall.as_ref() }]
        } else {
            self.states.iter().map(|state| State { when: Some(state.when.as_str()), rise: state.rise.as_ref(), fall: state.fall.as_ref() }).collect()
        }
    }

    /// The first state's plan of an edge
    pub fn plan(&self, rising: bool) -> &EdgePlan {
        self.states().into_iter().find_map(|state| state.plan(rising)).expect("checked: every arc has a plan of each edge it names")
    }
}

impl CellSpec {
    pub fn parse(text: &str, origin: &str) -> Result<CellSpec> {
        let spec: CellSpec = toml::from_str(text).with_context(|| format!("reading cell description {}", origin))?;
        spec.check().with_context(|| format!("checking cell description {}", origin))?;
        Ok(spec)
    }

    pub fn inputs(&self) -> Vec<&str> {
        self.pins.iter().filter(|pin| pin.direction == "input").map(|pin| pin.name.as_str()).collect()
    }

    pub fn outputs(&self) -> Vec<&str> {
        self.pins.iter().filter(|pin| pin.direction == "output").map(|pin| pin.name.as_str()).collect()
    }

    fn check(&self) -> Result<()> {
        let inputs = self.inputs();
        let outputs = self.outputs();
        if inputs.is_empty() || outputs.is_empty() {
            bail!("{} needs inputs and outputs", self.name);
        }
        if let Some(pin) = self.pins.iter().find(|pin| pin.direction != "input" && pin.direction != "output") {
            bail!("pin {} has direction {}", pin.name, pin.direction);
        }
        let pins: Vec<&str> = self.pins.iter().map(|pin| pin.name.as_str()).collect();
        self.storage.check(&pins, "storage")?;

        // Check the test cell's storage and scan pins
        if let Some(test_cell) = &self.test_cell {
            test_cell.storage.check(&pins, "test cell storage")?;
            for (pin, signal_type) in &test_cell.signal_type {
                if !pins.contains(&pin.as_str()) {
                    bail!("test cell: {} is not a pin", pin);
                }
                if !SCAN_SIGNAL_TYPES.contains(&signal_type.as_str()) {
                    bail!("test cell: {} is not a scan signal type of Liberty", signal_type);
                }
                let output = outputs.contains(&pin.as_str());
                if signal_type.starts_with("test_scan_out") != output {
                    bail!("test cell: {} cannot be {} as an {}", pin, signal_type, if output { "output" } else { "input" });
                }
            }
        }
        if !(self.largest_load_ff > 0.5) {
            bail!("largest load {} fF is not above the smallest, 0.5 fF", self.largest_load_ff);
        }
        let check_levels = |levels: &BTreeMap<String, u8>, what: &str| -> Result<()> {
            for input in &inputs {
                match levels.get(*input) {
                    Some(0) | Some(1) => {}
                    Some(other) => bail!("{}: {} is {}, not 0 or 1", what, input, other),
                    None => bail!("{}: no level for {}", what, input),
                }
            }
            if let Some(stranger) = levels.keys().find(|name| !inputs.contains(&name.as_str())) {
                bail!("{}: {} is not an input", what, stranger);
            }
            Ok(())
        };
        for arc in &self.arcs {
            if !inputs.contains(&arc.related.as_str()) || !outputs.contains(&arc.pin.as_str()) {
                bail!("arc {} joins no input to an output", arc.name());
            }
            if !arc.states.is_empty() && (arc.rise.is_some() || arc.fall.is_some() || arc.when.is_some()) {
                bail!("arc {} has side states and plans or a when of its own", arc.name());
            }
            let states = arc.states();
            let edges = |state: &State| [state.rise.is_some(), state.fall.is_some()];
            if edges(&states[0]) == [false, false] || states.iter().any(|state| edges(state) != edges(&states[0])) {
                bail!("arc {}: every state must plan the same edges, and at least one", arc.name());
            }
            for state in &states {
                for rising in [true, false] {
                    let Some(plan) = state.plan(rising) else { continue };
                    let what = format!("arc {} {} {}", arc.name(), state.when.unwrap_or(""), if rising { "rise" } else { "fall" });
                    check_levels(&plan.start, &what)?;
                    if plan.edge != arc.related {
                        bail!("{}: the measured edge is on {}, not on {}", what, plan.edge, arc.related);
                    }
                    if let Some(stranger) = plan.preset.iter().find(|pin| !inputs.contains(&pin.as_str())) {
                        bail!("{}: preset toggles {}, which is not an input", what, stranger);
                    }
                }
            }
        }
        for constraint in &self.constraints {
            constraint.check(&inputs, &outputs)?;
            for rising in [true, false] {
                for plan in constraint.plans(rising) {
                    check_levels(&plan.start, &format!("constraint {}", constraint.name()))?;
                }
            }
        }
        for pin in &self.pins {
            if let Some(levels) = &pin.capacitance {
                check_levels(levels, &format!("capacitance of {}", pin.name))?;
                if levels[&pin.name] != 0 {
                    bail!("capacitance of {} must start with the pin low", pin.name);
                }
            }
        }
        Ok(())
    }
}

/// The embedded cell descriptions, or those named
pub fn default_cells(names: &[String]) -> Result<Vec<CellSpec>> {
    let mut out = Vec::new();
    for (short, text) in DEFAULT_CELLS {
        if names.is_empty() || names.iter().any(|name| name == short || name.ends_with(&format!("__{}", short))) {
            out.push(CellSpec::parse(text, short)?);
        }
    }
    for name in names {
        if !out.iter().any(|spec| &spec.name == name || spec.name.ends_with(&format!("__{}", name))) {
            bail!("no cell description for {}", name);
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn embedded_cells_read() {
        let cells = default_cells(&[]).unwrap();
        assert_eq!(cells.len(), DEFAULT_CELLS.len());
        assert_eq!(cells[0].arcs.len(), 2);
        assert!(default_cells(&["nokit_cell".to_string()]).is_err());
    }

    #[test]
    fn bad_descriptions_fail() {
        let good = DEFAULT_CELLS[0].1;
        assert!(CellSpec::parse(good, "good").is_ok());
        let unknown_key = good.replace("largest_load_ff", "biggest_load_ff");
        assert!(CellSpec::parse(&unknown_key, "unknown key").is_err());
        let missing_level = good.replacen("start = { D = 0, GATE_N = 0 }", "start = { D = 0 }", 1);
        assert!(CellSpec::parse(&missing_level, "missing level").is_err());
        let bad_level = good.replacen("start = { D = 0, GATE_N = 0 }", "start = { D = 2, GATE_N = 0 }", 1);
        assert!(CellSpec::parse(&bad_level, "bad level").is_err());
        let wrong_edge = good.replacen("edge = \"D\"", "edge = \"GATE_N\"", 1);
        assert!(CellSpec::parse(&wrong_edge, "wrong edge").is_err());
        assert!(CellSpec::parse("name = ", "garbled").is_err());
    }

    #[test]
    fn scan_flops_have_test_cells() {
        for spec in default_cells(&[]).unwrap() {
            let scan = spec.name.ends_with("sdfrtp_2") || spec.name.ends_with("sedfxtp_1");
            eprintln!("{}: test cell {}", spec.name, spec.test_cell.is_some());
            assert_eq!(spec.test_cell.is_some(), scan, "{}", spec.name);
            if let Some(test_cell) = &spec.test_cell {
                let roles: Vec<(&str, &str)> = test_cell.signal_type.iter().map(|(pin, kind)| (pin.as_str(), kind.as_str())).collect();
                assert_eq!(roles, [("Q", "test_scan_out"), ("SCD", "test_scan_in"), ("SCE", "test_scan_enable")]);
                assert_eq!(test_cell.storage.kind, "ff");
                assert!(!test_cell.storage.next_state.as_ref().unwrap().contains("SC"), "{}: the test cell must not scan", spec.name);
            }
        }
    }

    #[test]
    fn bad_test_cells_fail() {
        let good = DEFAULT_CELLS.iter().find(|(name, _)| *name == "sdfrtp_2").unwrap().1;
        assert!(CellSpec::parse(good, "good").is_ok());

        // Break the test cell one way at a time
        for (what, from, to) in [
            ("unknown pin", "SCD = \"test_scan_in\"", "nokit = \"test_scan_in\""),
            ("unknown signal type", "SCE = \"test_scan_enable\"", "SCE = \"nokit\""),
            ("signal type that is no scan type", "SCE = \"test_scan_enable\"", "SCE = \"test_clock\""),
            ("scan out on an input", "SCD = \"test_scan_in\"", "SCD = \"test_scan_out\""),
            ("scan in on the output", "Q = \"test_scan_out\"", "Q = \"test_scan_in\""),
            ("unknown pin in the next state", "next_state = \"D\"", "next_state = \"nokit\""),
            ("unknown pin in the clear", "clear = \"!RESET_B\"\n\n[test_cell.signal_type]", "clear = \"!nokit\"\n\n[test_cell.signal_type]"),
            ("unknown key in the storage", "[test_cell.signal_type]", "nokit = \"CLK\"\n\n[test_cell.signal_type]"),
            ("unknown table", "[test_cell.signal_type]", "[test_cell.nokit]\nQ = \"IQ\"\n\n[test_cell.signal_type]"),
            ("unknown storage kind", "[test_cell.storage]\nkind = \"ff\"", "[test_cell.storage]\nkind = \"nokit\""),
            ("flop without a clock", "[test_cell.storage]\nkind = \"ff\"\nclocked_on = \"CLK\"", "[test_cell.storage]\nkind = \"ff\""),
        ] {
            assert_eq!(good.matches(from).count(), 1, "{what}: {from} must occur once");
            let result = CellSpec::parse(&good.replace(from, to), what);
            eprintln!("{what}: {:?}", result.as_ref().map(|_| ()).map_err(|error| format!("{error:#}")));
            assert!(result.is_err(), "a test cell with {what} was accepted");
        }
    }
}
