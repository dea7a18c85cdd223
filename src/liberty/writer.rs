//! Liberty writer

use anyhow::{bail, Context, Result};
use std::collections::BTreeSet;

use super::header::Header;
use super::{Cell, Direction, Pin, Storage, Table, TestCell, Timing};

/// Numeric library defaults repeated from the kit header when it has them
const REPEATED_DEFAULTS: [&str; 6] = [
    "default_cell_leakage_power",
    "default_fanout_load",
    "default_inout_pin_cap",
    "default_input_pin_cap",
    "default_leakage_power_density",
    "default_output_pin_cap",
];

/// Print a number with ten significant digits and no trailing zeros.
/// Panics on a value that is not finite, because no Liberty reader accepts one.
pub fn format_number(x: f64) -> String {
    assert!(
        x.is_finite(),
        "cannot write the non-finite value {x} to Liberty"
    );
    if x == 0.0 {
        return "0".to_string();
    }
    let magnitude = x.abs();
    if (1e-4..1e6).contains(&magnitude) {
        let exponent = magnitude.log10().floor() as i32;
        let decimals = (9 - exponent).max(0) as usize;
        trim_fraction(&format!("{x:.decimals$}")).to_string()
    } else {
        let text = format!("{x:.9e}");
        let (mantissa, exponent) = text.split_once('e').expect("exponent format has an e");
        format!("{}e{}", trim_fraction(mantissa), exponent)
    }
}

fn trim_fraction(text: &str) -> &str {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.')
    } else {
        text
    }
}

fn number_list(values: impl IntoIterator<Item = f64>) -> String {
    values
        .into_iter()
        .map(format_number)
        .collect::<Vec<_>>()
        .join(", ")
}

fn placeholder_index(size: usize) -> String {
    (1..=size)
        .map(|i| i.to_string())
        .collect::<Vec<_>>()
        .join(", ")
}

/// Liberty text of an attribute value: numbers bare, everything else quoted
fn attribute_value(text: &str) -> String {
    let bare = text.trim_matches('"');
    if bare.parse::<f64>().is_ok() {
        bare.to_string()
    } else {
        format!("\"{bare}\"")
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Axes {
    Delay,
    Constraint,
}

impl Axes {
    fn of(table: &Table) -> Axes {
        if table.kind.contains("constraint") {
            Axes::Constraint
        } else {
            Axes::Delay
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct TemplateKey {
    axes: Axes,
    rows: usize,
    columns: usize,
}

impl TemplateKey {
    fn of(table: &Table) -> TemplateKey {
        TemplateKey {
            axes: Axes::of(table),
            rows: table.index_1.len(),
            columns: table.index_2.len(),
        }
    }

    fn name(&self) -> String {
        let prefix = match self.axes {
            Axes::Delay => "delay_template",
            Axes::Constraint => "constraint_template",
        };
        if self.columns == 0 {
            format!("{prefix}_{}", self.rows)
        } else {
            format!("{prefix}_{}x{}", self.rows, self.columns)
        }
    }

    fn variables(&self) -> (&'static str, &'static str) {
        match self.axes {
            Axes::Delay => ("input_net_transition", "total_output_net_capacitance"),
            Axes::Constraint => ("related_pin_transition", "constrained_pin_transition"),
        }
    }
}

struct Out {
    text: String,
    depth: usize,
}

impl Out {
    fn line(&mut self, line: &str) {
        for _ in 0..self.depth {
            self.text.push_str("  ");
        }
        self.text.push_str(line);
        self.text.push('\n');
    }

    fn open(&mut self, head: &str) {
        self.line(&format!("{head} {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }

    fn number(&mut self, name: &str, value: f64) {
        self.line(&format!("{name} : {};", format_number(value)));
    }

    fn string(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : \"{value}\";"));
    }

    fn blank(&mut self) {
        self.text.push('\n');
    }

    /// Write a values attribute, one quoted row per line
    fn rows(&mut self, rows: &[String]) {
        let indent = "  ".repeat(self.depth);
        let continuation = format!(", \\\n{indent}        ");
        let quoted: Vec<String> = rows.iter().map(|row| format!("\"{row}\"")).collect();
        self.line(&format!("values ({});", quoted.join(&continuation)));
    }
}

/// The sigma table kind of a nominal table kind
pub fn sigma_kind(kind: &str) -> Option<&'static str> {
    Some(match kind {
        "cell_rise" => "ocv_sigma_cell_rise",
        "cell_fall" => "ocv_sigma_cell_fall",
        "rise_transition" => "ocv_sigma_rise_transition",
        "fall_transition" => "ocv_sigma_fall_transition",
        "rise_constraint" => "ocv_sigma_rise_constraint",
        "fall_constraint" => "ocv_sigma_fall_constraint",
        _ => return None,
    })
}

/// Every nominal table of a timing group needs an early and a late sigma table on its own grid, because
/// OpenSTA takes a missing sigma table as no spread at all
pub fn check_sigma(cell: &Cell) -> Result<()> {
    for pin in &cell.pins {
        for timing in &pin.timing {
            let group = || format!("{} pin {} {} {}{}", cell.name, pin.name, timing.timing_type, timing.related_pin, timing.when.as_ref().map(|when| format!(" when {}", when)).unwrap_or_default());
            for table in timing.tables.iter().filter(|table| table.sigma_type.is_none()) {
                let kind = sigma_kind(&table.kind).with_context(|| format!("{}: {} has no sigma kind", group(), table.kind))?;
                for sigma_type in ["early", "late"] {
                    let found: Vec<&Table> = timing.tables.iter().filter(|other| other.kind == kind && other.sigma_type.as_deref() == Some(sigma_type)).collect();
                    match found.as_slice() {
                        [one] if one.index_1 == table.index_1 && one.index_2 == table.index_2 => {}
                        [_] => bail!("{}: the {} {} table is not on the grid of {}", group(), sigma_type, kind, table.kind),
                        [] => bail!("{}: {} has no {} {} table", group(), table.kind, sigma_type, kind),
                        _ => bail!("{}: {} has {} {} {} tables", group(), table.kind, found.len(), sigma_type, kind),
                    }
                }
            }
            for table in timing.tables.iter().filter(|table| table.sigma_type.is_some()) {
                let nominal = timing.tables.iter().any(|other| other.sigma_type.is_none() && sigma_kind(&other.kind) == Some(table.kind.as_str()));
                if !nominal || !matches!(table.sigma_type.as_deref(), Some("early" | "late")) {
                    bail!("{}: {} with sigma_type {:?} has no nominal table or a sigma type other than early or late", group(), table.kind, table.sigma_type);
                }
            }
        }
    }
    Ok(())
}

/// Write a whole library: the kit header's attributes, the project's own templates and the cells
pub fn write_library(header: &Header, library_name: &str, cells: &[Cell]) -> Result<String> {
    for cell in cells {
        check_sigma(cell)?;
    }
    let mut out = Out {
        text: String::from(
            "/* Written by taildelay from its own ngspice device tables and solver runs; do not edit. \
             This library is timing only and carries no power or leakage data until power is characterised. */\n",
        ),
        depth: 0,
    };
    out.open(&format!("library (\"{library_name}\")"));
    write_header(&mut out, header);

    // Collect one template per table shape
    let keys: BTreeSet<TemplateKey> = cells
        .iter()
        .flat_map(|cell| &cell.pins)
        .flat_map(|pin| &pin.timing)
        .flat_map(|timing| &timing.tables)
        .map(TemplateKey::of)
        .collect();
    for key in &keys {
        let (variable_1, variable_2) = key.variables();
        out.open(&format!("lu_table_template (\"{}\")", key.name()));
        out.line(&format!("variable_1 : {variable_1};"));
        if key.columns > 0 {
            out.line(&format!("variable_2 : {variable_2};"));
        }
        out.line(&format!("index_1 (\"{}\");", placeholder_index(key.rows)));
        if key.columns > 0 {
            out.line(&format!(
                "index_2 (\"{}\");",
                placeholder_index(key.columns)
            ));
        }
        out.close();
    }

    for cell in cells {
        out.blank();
        write_cell(&mut out, header, cell);
    }
    out.close();
    Ok(out.text)
}

fn write_header(out: &mut Out, header: &Header) {
    // Write units
    out.line("technology (\"cmos\");");
    out.string("delay_model", &header.delay_model);
    for (name, unit) in [
        ("time_unit", &header.time_unit),
        ("voltage_unit", &header.voltage_unit),
        ("current_unit", &header.current_unit),
        ("leakage_power_unit", &header.leakage_power_unit),
        ("pulling_resistance_unit", &header.pulling_resistance_unit),
    ] {
        out.string(
            name,
            &format!("{}{}", format_number(unit.value), unit.symbol),
        );
    }
    out.line(&format!(
        "capacitive_load_unit ({}, \"{}\");",
        format_number(header.capacitive_load_unit.value),
        header.capacitive_load_unit.symbol
    ));
    out.blank();

    // Write nominal and operating conditions
    out.number("nom_process", header.nom_process);
    out.number("nom_temperature", header.nom_temperature);
    out.number("nom_voltage", header.nom_voltage);
    for conditions in &header.operating_conditions {
        out.open(&format!("operating_conditions (\"{}\")", conditions.name));
        out.number("voltage", conditions.voltage);
        out.number("process", conditions.process);
        out.number("temperature", conditions.temperature);
        out.string("tree_type", &conditions.tree_type);
        out.close();
    }
    out.string(
        "default_operating_conditions",
        &header.default_operating_conditions,
    );
    out.blank();

    // Write thresholds and derate
    let thresholds = &header.thresholds;
    out.number("input_threshold_pct_rise", thresholds.input_rise);
    out.number("input_threshold_pct_fall", thresholds.input_fall);
    out.number("output_threshold_pct_rise", thresholds.output_rise);
    out.number("output_threshold_pct_fall", thresholds.output_fall);
    out.number("slew_lower_threshold_pct_rise", thresholds.slew_lower_rise);
    out.number("slew_lower_threshold_pct_fall", thresholds.slew_lower_fall);
    out.number("slew_upper_threshold_pct_rise", thresholds.slew_upper_rise);
    out.number("slew_upper_threshold_pct_fall", thresholds.slew_upper_fall);
    out.number("slew_derate_from_library", header.slew_derate_from_library);
    out.blank();

    // Write defaults and voltage maps
    out.number("default_max_transition", header.default_max_transition);
    for (name, text) in &header.defaults {
        if let (true, Ok(value)) = (
            REPEATED_DEFAULTS.contains(&name.as_str()),
            text.parse::<f64>(),
        ) {
            out.number(name, value);
        }
    }
    for (name, voltage) in &header.voltage_maps {
        out.line(&format!(
            "voltage_map (\"{name}\", {});",
            format_number(*voltage)
        ));
    }
    out.blank();

    // Write the driver waveform and its template
    let waveform = &header.driver_waveform;
    out.open(&format!("lu_table_template (\"{}\")", waveform.template));
    out.line("variable_1 : input_net_transition;");
    out.line("variable_2 : normalized_voltage;");
    out.line(&format!(
        "index_1 (\"{}\");",
        placeholder_index(waveform.slews.len())
    ));
    out.line(&format!(
        "index_2 (\"{}\");",
        placeholder_index(waveform.voltages.len())
    ));
    out.close();
    out.open(&format!(
        "normalized_driver_waveform (\"{}\")",
        waveform.template
    ));
    if let Some(name) = &waveform.name {
        out.string("driver_waveform_name", name);
    }
    out.line(&format!(
        "index_1 (\"{}\");",
        number_list(waveform.slews.iter().copied())
    ));
    out.line(&format!(
        "index_2 (\"{}\");",
        number_list(waveform.voltages.iter().copied())
    ));
    let rows: Vec<String> = waveform
        .times
        .iter()
        .map(|row| number_list(row.iter().copied()))
        .collect();
    out.rows(&rows);
    out.close();
    out.blank();
}

fn write_cell(out: &mut Out, header: &Header, cell: &Cell) {
    out.open(&format!("cell (\"{}\")", cell.name));
    out.number("area", cell.area);

    // Write the storage group
    if let Some(storage) = &cell.storage {
        if let Storage::Latch {
            clock_gating: Some(style),
            ..
        } = storage
        {
            out.string("clock_gating_integrated_cell", style);
        }
        write_storage(out, storage);
    }

    // Write supply pins
    for (name, pg_type, bias) in [
        ("VPWR", "primary_power", Some("VPB")),
        ("VGND", "primary_ground", Some("VNB")),
        ("VPB", "nwell", None),
        ("VNB", "pwell", None),
    ] {
        out.open(&format!("pg_pin (\"{name}\")"));
        out.string("pg_type", pg_type);
        out.string("voltage_name", name);
        match bias {
            Some(bias) => out.string("related_bias_pin", bias),
            None => out.string("physical_connection", "device_layer"),
        }
        out.close();
    }

    for pin in &cell.pins {
        write_pin(out, header, cell, pin);
    }
    if let Some(test_cell) = &cell.test_cell {
        write_test_cell(out, test_cell);
    }
    out.close();
}

fn direction_name(direction: Direction) -> &'static str {
    match direction {
        Direction::Input => "input",
        Direction::Output => "output",
    }
}

fn write_storage(out: &mut Out, storage: &Storage) {
    match storage {
        Storage::Latch {
            data_in, enable, ..
        } => {
            out.open("latch (\"IQ\",\"IQ_N\")");
            out.string("enable", enable);
            out.string("data_in", data_in);
            out.close();
        }
        Storage::Flop {
            clocked_on,
            next_state,
            clear,
            preset,
        } => {
            out.open("ff (\"IQ\",\"IQ_N\")");
            out.string("clocked_on", clocked_on);
            out.string("next_state", next_state);
            if let Some(clear) = clear {
                out.string("clear", clear);
            }
            if let Some(preset) = preset {
                out.string("preset", preset);
            }
            out.close();
        }
    }
}

fn write_test_cell(out: &mut Out, test_cell: &TestCell) {
    out.open("test_cell ()");
    write_storage(out, &test_cell.storage);
    for pin in &test_cell.pins {
        out.open(&format!("pin (\"{}\")", pin.name));
        out.string("direction", direction_name(pin.direction));
        if let Some(function) = &pin.function {
            out.string("function", function);
        }
        if let Some(signal_type) = &pin.signal_type {
            out.string("signal_type", signal_type);
        }
        out.close();
    }
    out.close();
}

fn write_pin(out: &mut Out, header: &Header, cell: &Cell, pin: &Pin) {
    out.open(&format!("pin (\"{}\")", pin.name));
    out.string("direction", direction_name(pin.direction));
    out.string("related_power_pin", "VPWR");
    out.string("related_ground_pin", "VGND");

    // Convert capacitance
    if let Some((rise, fall)) = pin.capacitance {
        let scale = header.cap_scale();
        out.number("capacitance", (rise + fall) / 2.0 / scale);
        out.number("rise_capacitance", rise / scale);
        out.number("fall_capacitance", fall / scale);
    }
    if pin.clock {
        out.string("clock", "true");
    }
    for (name, value) in &pin.attributes {
        out.line(&format!("{name} : {};", attribute_value(value)));
    }

    // Write function and output limits
    if let Some(function) = &pin.function {
        out.string("function", function);
    }
    if pin.direction == Direction::Output {
        if let Some(load) = pin.max_capacitance {
            out.number("max_capacitance", load / header.cap_scale());
        }
        out.number("max_transition", header.default_max_transition);
    }

    for timing in &pin.timing {
        write_timing(out, header, cell, pin, timing);
    }
    out.close();
}

fn write_timing(out: &mut Out, header: &Header, cell: &Cell, pin: &Pin, timing: &Timing) {
    out.open("timing ()");
    out.string("related_pin", &timing.related_pin);
    out.string("timing_type", &timing.timing_type);
    if let Some(sense) = &timing.timing_sense {
        out.string("timing_sense", sense);
    }
    if let Some(when) = &timing.when {
        out.string("when", when);
    }
    if let Some(sdf_cond) = &timing.sdf_cond {
        out.string("sdf_cond", sdf_cond);
    }
    for table in &timing.tables {
        write_table(out, header, cell, pin, table);
    }
    out.close();
}

fn write_table(out: &mut Out, header: &Header, cell: &Cell, pin: &Pin, table: &Table) {
    // Check the shape, because a reader would take a short row as zeros
    let columns = table.index_2.len().max(1);
    assert!(
        !table.index_1.is_empty()
            && table.values.len() == table.index_1.len()
            && table.values.iter().all(|row| row.len() == columns),
        "{} pin {} {}: values are not {} rows of {}",
        cell.name,
        pin.name,
        table.kind,
        table.index_1.len(),
        columns
    );

    let key = TemplateKey::of(table);
    let time = header.time_scale();
    out.open(&format!("{} (\"{}\")", table.kind, key.name()));
    if let Some(sigma_type) = &table.sigma_type {
        out.string("sigma_type", sigma_type);
    }
    out.line(&format!(
        "index_1 (\"{}\");",
        number_list(table.index_1.iter().map(|x| x / time))
    ));
    if !table.index_2.is_empty() {
        let scale = match key.axes {
            Axes::Delay => header.cap_scale(),
            Axes::Constraint => time,
        };
        out.line(&format!(
            "index_2 (\"{}\");",
            number_list(table.index_2.iter().map(|x| x / scale))
        ));
    }

    // Write a one-axis table as a single row
    let rows: Vec<String> = if table.index_2.is_empty() {
        vec![number_list(table.values.iter().map(|row| row[0] / time))]
    } else {
        table
            .values
            .iter()
            .map(|row| number_list(row.iter().map(|x| x / time)))
            .collect()
    };
    out.rows(&rows);
    out.close();
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::header::read_header;
    use crate::liberty::TestPin;
    use std::path::{Path, PathBuf};
    use std::process::Command;

    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    fn kit_header() -> Header {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit installation");
        let path = Path::new(&root)
            .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        read_header(&path).unwrap()
    }

    fn scratch(name: &str) -> PathBuf {
        let folder =
            std::env::temp_dir().join(format!("taildelay-writer-{}-{name}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    /// Table whose entries all differ, from a base value in seconds
    fn table(kind: &str, index_1: &[f64], index_2: &[f64], base: f64) -> Table {
        let columns = index_2.len().max(1);
        let values = (0..index_1.len())
            .map(|i| {
                (0..columns)
                    .map(|j| {
                        base * (1.0 + 0.37 * i as f64 + 0.11 * j as f64 + 0.05 * (i * j) as f64)
                    })
                    .collect()
            })
            .collect();
        Table {
            kind: kind.to_string(),
            index_1: index_1.to_vec(),
            index_2: index_2.to_vec(),
            values,
            sigma_type: None,
        }
    }

    fn delay_tables(base: f64) -> Vec<Table> {
        let slews = [10.0 * PS, 500.0 * PS];
        let loads = [0.5 * FF, 4.0 * FF, 30.0 * FF];
        vec![
            table("cell_rise", &slews, &loads, base),
            table("cell_fall", &slews, &loads, base * 1.13),
            table("rise_transition", &slews, &loads, base * 0.61),
            table("fall_transition", &slews, &loads, base * 0.47),
        ]
    }

    fn constraint(related_pin: &str, timing_type: &str, base: f64) -> Timing {
        let slews = [10.0 * PS, 200.0 * PS, 1500.0 * PS];
        Timing {
            related_pin: related_pin.to_string(),
            timing_type: timing_type.to_string(),
            timing_sense: None,
            when: None,
            sdf_cond: None,
            tables: vec![
                table("rise_constraint", &slews, &slews, base),
                table("fall_constraint", &slews, &slews, base * 1.21),
            ],
        }
    }

    fn pulse_width(related_pin: &str, base: f64) -> Timing {
        let slews = [10.0 * PS, 200.0 * PS, 1500.0 * PS];
        Timing {
            related_pin: related_pin.to_string(),
            timing_type: "min_pulse_width".to_string(),
            timing_sense: None,
            when: None,
            sdf_cond: None,
            tables: vec![
                table("rise_constraint", &slews, &[], base),
                table("fall_constraint", &slews, &[], base * 0.93),
            ],
        }
    }

    fn arc(related_pin: &str, timing_type: &str, sense: &str, tables: Vec<Table>) -> Timing {
        Timing {
            related_pin: related_pin.to_string(),
            timing_type: timing_type.to_string(),
            timing_sense: Some(sense.to_string()),
            when: None,
            sdf_cond: None,
            tables,
        }
    }

    fn input(
        name: &str,
        capacitance: (f64, f64),
        clock: bool,
        attributes: &[(&str, &str)],
        timing: Vec<Timing>,
    ) -> Pin {
        Pin {
            name: name.to_string(),
            direction: Direction::Input,
            capacitance: Some(capacitance),
            function: None,
            clock,
            attributes: attributes
                .iter()
                .map(|(n, v)| (n.to_string(), v.to_string()))
                .collect(),
            max_capacitance: None,
            timing,
        }
    }

    fn output(name: &str, function: &str, attributes: &[(&str, &str)], timing: Vec<Timing>) -> Pin {
        Pin {
            name: name.to_string(),
            direction: Direction::Output,
            capacitance: None,
            function: Some(function.to_string()),
            clock: false,
            attributes: attributes
                .iter()
                .map(|(n, v)| (n.to_string(), v.to_string()))
                .collect(),
            max_capacitance: Some(130.0 * FF),
            timing,
        }
    }

    fn sample_cells() -> Vec<Cell> {
        // Build the latch, opened by GATE_N falling
        let slews = [10.0 * PS, 500.0 * PS];
        let loads = [0.5 * FF, 4.0 * FF, 30.0 * FF];
        let mut data_tables = vec![Table {
            kind: "cell_rise".to_string(),
            index_1: slews.to_vec(),
            index_2: loads.to_vec(),
            values: vec![
                vec![61.0 * PS, 95.5 * PS, 310.25 * PS],
                vec![122.0 * PS, 171.5 * PS, 402.75 * PS],
            ],
            sigma_type: None,
        }];
        data_tables.extend(delay_tables(70.0 * PS).into_iter().skip(1));
        for (sigma_type, base) in [("early", 2.1 * PS), ("late", 3.4 * PS)] {
            let mut sigma = table("ocv_sigma_cell_rise", &slews, &loads, base);
            sigma.sigma_type = Some(sigma_type.to_string());
            data_tables.push(sigma);
        }
        let latch = Cell {
            name: "sky130_fd_sc_hd__dlxtn_1".to_string(),
            area: 14.9,
            storage: Some(Storage::Latch {
                data_in: "D".to_string(),
                enable: "!GATE_N".to_string(),
                clock_gating: None,
            }),
            pins: vec![
                input(
                    "D",
                    (1.72 * FF, 1.65 * FF),
                    false,
                    &[],
                    vec![
                        constraint("GATE_N", "setup_rising", 95.0 * PS),
                        constraint("GATE_N", "hold_rising", -41.0 * PS),
                    ],
                ),
                input(
                    "GATE_N",
                    (1.81 * FF, 1.77 * FF),
                    true,
                    &[],
                    vec![pulse_width("GATE_N", 180.0 * PS)],
                ),
                output(
                    "Q",
                    "IQ",
                    &[],
                    vec![
                        arc("D", "combinational", "positive_unate", data_tables),
                        arc(
                            "GATE_N",
                            "falling_edge",
                            "non_unate",
                            delay_tables(240.0 * PS),
                        ),
                    ],
                ),
            ],
            test_cell: None,
        };

        // Build the clock gate, latching GATE while CLK is low
        let gate = Cell {
            name: "sky130_fd_sc_hd__dlclkp_1".to_string(),
            area: 17.2,
            storage: Some(Storage::Latch {
                data_in: "GATE".to_string(),
                enable: "!CLK".to_string(),
                clock_gating: Some("latch_posedge".to_string()),
            }),
            pins: vec![
                input(
                    "CLK",
                    (4.2 * FF, 3.9 * FF),
                    true,
                    &[("clock_gate_clock_pin", "true")],
                    vec![pulse_width("CLK", 150.0 * PS)],
                ),
                input(
                    "GATE",
                    (1.76 * FF, 1.83 * FF),
                    false,
                    &[("clock_gate_enable_pin", "true")],
                    vec![
                        constraint("CLK", "setup_rising", 120.0 * PS),
                        constraint("CLK", "hold_rising", -55.0 * PS),
                    ],
                ),
                output(
                    "GCLK",
                    "(CLK&IQ)",
                    &[("clock_gate_out_pin", "true")],
                    vec![arc(
                        "CLK",
                        "combinational",
                        "positive_unate",
                        delay_tables(150.0 * PS),
                    )],
                ),
            ],
            test_cell: None,
        };

        // Build the scan flop, cleared by RESET_B low and taking SCD while SCE is high
        let clear_tables = delay_tables(280.0 * PS)
            .into_iter()
            .filter(|table| table.kind.contains("fall"))
            .collect();
        let mut flop = Cell {
            name: "sky130_fd_sc_hd__sdfrtp_2".to_string(),
            area: 31.3,
            storage: Some(Storage::Flop {
                clocked_on: "CLK".to_string(),
                next_state: "(D&!SCE) | (SCD&SCE)".to_string(),
                clear: Some("!RESET_B".to_string()),
                preset: None,
            }),
            pins: vec![
                input(
                    "CLK",
                    (1.78 * FF, 1.69 * FF),
                    true,
                    &[],
                    vec![pulse_width("CLK", 210.0 * PS)],
                ),
                input(
                    "D",
                    (1.74 * FF, 1.66 * FF),
                    false,
                    &[],
                    vec![
                        constraint("CLK", "setup_rising", 160.0 * PS),
                        constraint("CLK", "hold_rising", -62.0 * PS),
                    ],
                ),
                input("RESET_B", (3.4 * FF, 3.3 * FF), false, &[], vec![]),
                input(
                    "SCD",
                    (1.75 * FF, 1.7 * FF),
                    false,
                    &[],
                    vec![
                        constraint("CLK", "setup_rising", 170.0 * PS),
                        constraint("CLK", "hold_rising", -66.0 * PS),
                    ],
                ),
                input(
                    "SCE",
                    (3.5 * FF, 3.2 * FF),
                    false,
                    &[],
                    vec![
                        constraint("CLK", "setup_rising", 230.0 * PS),
                        constraint("CLK", "hold_rising", -85.0 * PS),
                    ],
                ),
                output(
                    "Q",
                    "IQ",
                    &[],
                    vec![
                        arc("CLK", "rising_edge", "non_unate", delay_tables(350.0 * PS)),
                        arc("RESET_B", "clear", "positive_unate", clear_tables),
                    ],
                ),
            ],
            test_cell: None,
        };
        let scan = [
            ("SCD", "test_scan_in"),
            ("SCE", "test_scan_enable"),
            ("Q", "test_scan_out"),
        ];
        flop.test_cell = Some(TestCell {
            storage: Storage::Flop {
                clocked_on: "CLK".to_string(),
                next_state: "D".to_string(),
                clear: Some("!RESET_B".to_string()),
                preset: None,
            },
            pins: flop
                .pins
                .iter()
                .map(|pin| TestPin {
                    name: pin.name.clone(),
                    direction: pin.direction,
                    function: pin.function.clone(),
                    signal_type: scan
                        .iter()
                        .find(|(name, _)| *name == pin.name)
                        .map(|(_, signal_type)| signal_type.to_string()),
                })
                .collect(),
        });
        let mut cells = vec![latch, gate, flop];
        for cell in &mut cells {
            with_sigma(cell);
        }
        cells
    }

    /// Early and late tables for every nominal table that lacks them, each value its own
    fn with_sigma(cell: &mut Cell) {
        for pin in &mut cell.pins {
            for timing in &mut pin.timing {
                let mut added = Vec::new();
                for table in timing.tables.iter().filter(|table| table.sigma_type.is_none()) {
                    let kind = sigma_kind(&table.kind).unwrap();
                    for (sigma_type, share) in [("early", 0.021), ("late", 0.034)] {
                        if timing.tables.iter().any(|other| other.kind == kind && other.sigma_type.as_deref() == Some(sigma_type)) {
                            continue;
                        }
                        let values = table.values.iter().map(|row| row.iter().map(|value| share * value.abs() + 0.7 * PS).collect()).collect();
                        added.push(Table { kind: kind.to_string(), values, sigma_type: Some(sigma_type.to_string()), ..table.clone() });
                    }
                }
                timing.tables.extend(added);
            }
        }
    }

    #[test]
    fn liberty_writer_refuses_an_arc_without_early_or_late() {
        println!("each sigma table taken out in turn, and one moved off its grid");
        let cells = sample_cells();
        let sigma_tables: Vec<(usize, usize, usize, usize)> = cells
            .iter()
            .enumerate()
            .flat_map(|(c, cell)| cell.pins.iter().enumerate().flat_map(move |(p, pin)| pin.timing.iter().enumerate().flat_map(move |(t, timing)| timing.tables.iter().enumerate().filter(|(_, table)| table.sigma_type.is_some()).map(move |(k, _)| (c, p, t, k)))))
            .collect();
        println!("  {} sigma tables", sigma_tables.len());
        assert!(sigma_tables.len() >= 30);
        for &(c, p, t, k) in &sigma_tables {
            let mut cut = cells.clone();
            let table = cut[c].pins[p].timing[t].tables.remove(k);
            let error = write_library(&kit_header(), "taildelay_sample", &cut).unwrap_err();
            assert!(format!("{error}").contains(table.sigma_type.as_deref().unwrap()), "{error}");
        }
        let (c, p, t, k) = sigma_tables[0];
        let mut moved = cells.clone();
        moved[c].pins[p].timing[t].tables[k].index_1[0] *= 1.5;
        let error = write_library(&kit_header(), "taildelay_sample", &moved).unwrap_err();
        println!("  moved: {error}");
        assert!(format!("{error}").contains("not on the grid"));
        let mut doubled = cells.clone();
        let copy = doubled[c].pins[p].timing[t].tables[k].clone();
        doubled[c].pins[p].timing[t].tables.push(copy);
        assert!(write_library(&kit_header(), "taildelay_sample", &doubled).is_err());
        let mut plain = cells;
        plain[c].pins[p].timing[t].tables[k].sigma_type = Some("early_and_late".into());
        assert!(write_library(&kit_header(), "taildelay_sample", &plain).is_err());
    }

    /// Run a tool, failing when it is missing, exits badly or prints a warning or an error
    fn run_tool(program: &str, arguments: &[&str], folder: &Path) -> String {
        eprintln!("running {program} {}", arguments.join(" "));
        let result = Command::new(program)
            .args(arguments)
            .current_dir(folder)
            .output()
            .unwrap_or_else(|error| panic!("{program} cannot be run: {error}"));
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&result.stdout),
            String::from_utf8_lossy(&result.stderr)
        );
        for line in text.lines() {
            eprintln!("  {program}: {line}");
        }
        assert!(
            result.status.success(),
            "{program} exited with {}",
            result.status
        );
        let complaints: Vec<&str> = text
            .lines()
            .filter(|line| {
                let lower = line.to_ascii_lowercase();
                lower.contains("warning") || lower.contains("error")
            })
            .collect();
        assert!(
            complaints.is_empty(),
            "{program} complained: {complaints:#?}"
        );
        text
    }

    #[test]
    fn liberty_format_number() {
        for (value, text) in [
            (0.0, "0"),
            (-0.0, "0"),
            (1.0, "1"),
            (1.5, "1.5"),
            (-25.0, "-25"),
            (0.0955, "0.0955"),
            (0.1234567891234, "0.1234567891"),
            (123456.789012345, "123456.789"),
            (1.5e-5, "1.5e-5"),
            (-2.25e7, "-2.25e7"),
            (1e-4, "0.0001"),
            (999999.0, "999999"),
            (1e6, "1e6"),
        ] {
            assert_eq!(format_number(value), text, "{value}");
        }

        // Check round trips to ten significant digits
        for value in [
            1.0 / 3.0,
            -7.0e-13 / 3.0,
            2.0e9 / 7.0,
            0.4142135624,
            99999.99999,
        ] {
            let back: f64 = format_number(value).parse().unwrap();
            assert!(
                ((back - value) / value).abs() < 1e-9,
                "{value} printed as {}",
                format_number(value)
            );
        }
    }

    #[test]
    #[should_panic(expected = "non-finite")]
    fn liberty_format_number_refuses_nan() {
        format_number(f64::NAN);
    }

    #[test]
    #[should_panic(expected = "values are not 2 rows of 3")]
    fn liberty_writer_refuses_short_row() {
        let mut cells = sample_cells();
        cells[0].pins[2].timing[0].tables[0].values[1].pop();
        write_library(&kit_header(), "taildelay_sample", &cells).unwrap();
    }

    #[test]
    fn liberty_writer_text() {
        let header = kit_header();
        let text = write_library(&header, "taildelay_sample", &sample_cells()).unwrap();
        eprintln!("written {} lines", text.lines().count());

        // Check that the title is one comment that warns of the missing power data
        let title = text.lines().next().unwrap();
        eprintln!("title: {title}");
        assert!(
            title.starts_with("/* ") && title.ends_with(" */"),
            "title is not one comment: {title}"
        );
        assert_eq!(title.matches("/*").count(), 1);
        assert_eq!(title.matches("*/").count(), 1);
        assert!(
            title.contains(
                "timing only and carries no power or leakage data until power is characterised"
            ),
            "title does not say the library has no power data: {title}"
        );

        // Check the header part, own templates and no kit tables
        for expected in [
            "library (\"taildelay_sample\") {",
            "time_unit : \"1ns\";",
            "capacitive_load_unit (1, \"pf\");",
            "slew_derate_from_library : 1;",
            "default_max_transition : 1.5;",
            "voltage_map (\"VPB\", 1.8);",
            "normalized_driver_waveform (\"driver_waveform_template\") {",
            "lu_table_template (\"delay_template_2x3\") {",
            "lu_table_template (\"constraint_template_3x3\") {",
            "lu_table_template (\"constraint_template_3\") {",
            "variable_1 : related_pin_transition;",
            "variable_2 : constrained_pin_transition;",
            "variable_2 : total_output_net_capacitance;",
        ] {
            assert!(
                text.lines().any(|line| line.trim() == expected),
                "missing {expected}"
            );
        }
        for absent in [
            "wire_load",
            "power_lut_template",
            "del_1_7_7",
            "vio_3_3_1",
            "in_place_swap_mode",
        ] {
            assert!(!text.contains(absent), "{absent} must not be written");
        }
        assert_eq!(
            text.matches("clock_gating_integrated_cell : \"latch_posedge\";")
                .count(),
            1
        );
        assert_eq!(text.matches("pg_pin (").count(), 12);
        assert_eq!(text.matches("related_power_pin : \"VPWR\";").count(), 12);

        // Check unit conversion of capacitance and of one delay table
        for expected in [
            "capacitance : 0.001685;",
            "rise_capacitance : 0.00172;",
            "fall_capacitance : 0.00165;",
            "max_capacitance : 0.13;",
            "max_transition : 1.5;",
            "index_1 (\"0.01, 0.5\");",
            "index_2 (\"0.0005, 0.004, 0.03\");",
            "values (\"0.061, 0.0955, 0.31025\", \\",
            "\"0.122, 0.1715, 0.40275\");",
            "sigma_type : \"late\";",
            "clock_gate_enable_pin : \"true\";",
            "function : \"(CLK&IQ)\";",
        ] {
            assert!(
                text.lines().any(|line| line.trim() == expected),
                "missing {expected}"
            );
        }

        // Read the written header back and compare with the kit's
        let folder = scratch("text");
        let path = folder.join("taildelay_sample.lib");
        std::fs::write(&path, &text).unwrap();
        let back = read_header(&path).unwrap();
        assert_eq!(back.library, "taildelay_sample");
        assert_eq!(back.thresholds, header.thresholds);
        assert_eq!(back.time_unit, header.time_unit);
        assert_eq!(back.capacitive_load_unit, header.capacitive_load_unit);
        assert_eq!(back.voltage_unit, header.voltage_unit);
        assert_eq!(back.current_unit, header.current_unit);
        assert_eq!(back.leakage_power_unit, header.leakage_power_unit);
        assert_eq!(back.pulling_resistance_unit, header.pulling_resistance_unit);
        assert_eq!(
            back.slew_derate_from_library,
            header.slew_derate_from_library
        );
        assert_eq!(
            (back.nom_process, back.nom_temperature, back.nom_voltage),
            (
                header.nom_process,
                header.nom_temperature,
                header.nom_voltage
            )
        );
        assert_eq!(back.operating_conditions, header.operating_conditions);
        assert_eq!(back.voltage_maps, header.voltage_maps);
        assert_eq!(back.default_max_transition, header.default_max_transition);
        assert_eq!(back.driver_waveform, header.driver_waveform);
    }

    #[test]
    fn liberty_writer_test_cell_text() {
        let text = write_library(&kit_header(), "taildelay_sample", &sample_cells()).unwrap();

        // Check that only the scan flop has a test cell, written last in its cell
        assert_eq!(text.matches("test_cell").count(), 1);
        let flop = text
            .find("  cell (\"sky130_fd_sc_hd__sdfrtp_2\") {")
            .expect("no scan flop written");
        let start = text.find("    test_cell () {").expect("no test_cell group");
        assert!(start > flop, "test_cell group lies outside the scan flop");
        let end = start + text[start..].find("\n    }\n").unwrap() + 7;
        let group = &text[start..end];
        eprintln!("test cell group:\n{group}");
        assert!(
            text[end..].starts_with("  }\n"),
            "the test_cell group is not the last of its cell"
        );

        // Compare the group line by line
        let expected = [
            "test_cell () {",
            "  ff (\"IQ\",\"IQ_N\") {",
            "    clocked_on : \"CLK\";",
            "    next_state : \"D\";",
            "    clear : \"!RESET_B\";",
            "  }",
            "  pin (\"CLK\") {",
            "    direction : \"input\";",
            "  }",
            "  pin (\"D\") {",
            "    direction : \"input\";",
            "  }",
            "  pin (\"RESET_B\") {",
            "    direction : \"input\";",
            "  }",
            "  pin (\"SCD\") {",
            "    direction : \"input\";",
            "    signal_type : \"test_scan_in\";",
            "  }",
            "  pin (\"SCE\") {",
            "    direction : \"input\";",
            "    signal_type : \"test_scan_enable\";",
            "  }",
            "  pin (\"Q\") {",
            "    direction : \"output\";",
            "    function : \"IQ\";",
            "    signal_type : \"test_scan_out\";",
            "  }",
            "}",
        ];
        let written: Vec<&str> = group.lines().map(|line| &line[4..]).collect();
        assert_eq!(written, expected);
    }

    /// OpenSTA script lines that print each cell's test cell and the scan role of its ports
    const SCAN_PORTS: &str = "\
        foreach cell [get_lib_cells taildelay_sample/*] {
          set test [$cell test_cell]
          if {$test == \"NULL\"} {
            puts \"test cell [$cell name] NULL\"
            continue
          }
          set ports [$test liberty_port_iterator]
          while {[$ports has_next]} {
            set port [$ports next]
            puts \"scan port [$cell name] [$port name] [$port scan_signal_type]\"
          }
          $ports finish
        }
";

    /// Read a library with OpenSTA and return what it printed about the cells
    fn check_opensta(library: &Path, folder: &Path) -> String {
        let script = folder.join("read.tcl");
        std::fs::write(
            &script,
            format!(
                "read_liberty {{{}}}\n\
                 puts \"lib cells: [llength [get_lib_cells taildelay_sample/*]]\"\n\
                 report_lib_cell taildelay_sample/sky130_fd_sc_hd__dlxtn_1\n\
                 report_lib_cell taildelay_sample/sky130_fd_sc_hd__dlclkp_1\n\
                 report_lib_cell taildelay_sample/sky130_fd_sc_hd__sdfrtp_2\n\
                 {SCAN_PORTS}",
                library.display()
            ),
        )
        .unwrap();
        run_tool(
            "sta",
            &["-no_init", "-no_splash", "-exit", script.to_str().unwrap()],
            folder,
        )
    }

    /// Read a library with Yosys and return the modules it made
    fn check_yosys(library: &Path, folder: &Path) -> String {
        let listing = folder.join("yosys_modules.txt");
        let _ = std::fs::remove_file(&listing);
        let command = format!(
            "read_liberty -lib {}; tee -q -o {} select -list =*",
            library.display(),
            listing.display()
        );
        run_tool("yosys", &["-q", "-p", &command], folder);
        let modules = std::fs::read_to_string(&listing).expect("Yosys wrote no module listing");
        eprintln!(
            "  yosys modules: {}",
            modules.split_whitespace().collect::<Vec<_>>().join(" ")
        );
        modules
    }

    fn write_sample(folder: &Path) -> (PathBuf, String) {
        let text = write_library(&kit_header(), "taildelay_sample", &sample_cells()).unwrap();
        let library = folder.join("taildelay_sample.lib");
        std::fs::write(&library, &text).unwrap();
        eprintln!("wrote {}", library.display());
        (library, text)
    }

    #[test]
    fn liberty_writer_read_by_opensta_and_yosys() {
        let folder = scratch("tools");
        let (library, _) = write_sample(&folder);

        // Check that OpenSTA sees the three cells and every arc kind
        let printed = check_opensta(&library, &folder);
        assert!(
            printed.contains("lib cells: 3"),
            "OpenSTA did not read the three cells"
        );
        for arc in [
            "Latch D to Q",
            "Latch En to Q",
            "setup",
            "hold",
            "width",
            "combinational",
        ] {
            assert!(
                printed.lines().any(|line| line.trim() == arc),
                "OpenSTA shows no {arc} arc"
            );
        }
        assert!(
            printed.contains("function=CLK*IQ"),
            "OpenSTA lost the GCLK function"
        );

        // Check that Yosys makes the three cells
        let modules = check_yosys(&library, &folder);
        for name in [
            "sky130_fd_sc_hd__dlxtn_1",
            "sky130_fd_sc_hd__dlclkp_1",
            "sky130_fd_sc_hd__sdfrtp_2",
        ] {
            assert!(
                modules.lines().any(|line| line.trim() == name),
                "Yosys did not read {name}"
            );
        }
    }

    #[test]
    fn liberty_opensta_reads_scan_signal_types() {
        let folder = scratch("scan");
        let (library, _) = write_sample(&folder);
        let printed = check_opensta(&library, &folder);

        // Check the scan role of every port of the test cell
        let scan_ports: Vec<&str> = printed
            .lines()
            .filter(|line| line.starts_with("scan port "))
            .collect();
        eprintln!("scan ports: {scan_ports:#?}");
        for (port, role) in [
            ("CLK", "none"),
            ("D", "none"),
            ("RESET_B", "none"),
            ("SCD", "input"),
            ("SCE", "enable"),
            ("Q", "output"),
        ] {
            let expected = format!("scan port sky130_fd_sc_hd__sdfrtp_2 {port} {role}");
            assert!(
                scan_ports.contains(&expected.as_str()),
                "OpenSTA does not print {expected}"
            );
        }

        // Check that no other port has a scan role, such as the IQ and IQ_N that OpenSTA adds
        let roles: Vec<&str> = scan_ports
            .iter()
            .filter(|line| !line.ends_with(" none"))
            .copied()
            .collect();
        assert_eq!(roles.len(), 3, "OpenSTA sees other scan roles: {roles:#?}");

        // Check that the cells without the group have no test cell
        for name in ["sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__dlclkp_1"] {
            let expected = format!("test cell {name} NULL");
            assert!(
                printed.lines().any(|line| line == expected),
                "OpenSTA finds a test cell in {name}"
            );
        }
        assert!(!printed.contains("test cell sky130_fd_sc_hd__sdfrtp_2 NULL"));
    }

    #[test]
    #[should_panic(expected = "sta complained")]
    fn liberty_opensta_check_fails_on_missing_template() {
        let folder = scratch("no_template");
        let (library, text) = write_sample(&folder);
        let start = text
            .find("  lu_table_template (\"delay_template_2x3\")")
            .unwrap();
        let end = start + text[start..].find("  }\n").unwrap() + 4;
        std::fs::write(&library, format!("{}{}", &text[..start], &text[end..])).unwrap();
        check_opensta(&library, &folder);
    }

    #[test]
    #[should_panic(expected = "yosys exited")]
    fn liberty_yosys_check_fails_on_cut_file() {
        let folder = scratch("cut");
        let (library, text) = write_sample(&folder);
        std::fs::write(&library, &text[..text.len() / 2]).unwrap();
        check_yosys(&library, &folder);
    }

    #[test]
    #[should_panic(expected = "cannot be run")]
    fn liberty_tool_check_fails_on_missing_tool() {
        run_tool("nokit-sta", &["-version"], &std::env::temp_dir());
    }
}
