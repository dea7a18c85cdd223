//! Liberty header reader and writer

pub mod header;
pub mod writer;

/// Storage group of a cell
#[derive(Clone, Debug, PartialEq)]
pub enum Storage {
    /// latch ("IQ","IQ_N") with data_in and enable, plus the clock-gating style where the cell is one
    Latch {
        data_in: String,
        enable: String,
        clock_gating: Option<String>,
    },
    /// ff ("IQ","IQ_N")
    Flop {
        clocked_on: String,
        next_state: String,
        clear: Option<String>,
        preset: Option<String>,
    },
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

/// One table of a timing group, in seconds and farads; the writer converts to the header's units
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    /// cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint, fall_constraint
    pub kind: String,
    /// first index: input transition (s) or related-pin transition (s)
    pub index_1: Vec<f64>,
    /// second index: output load (F) or constrained-pin transition (s); empty for a one-axis table
    pub index_2: Vec<f64>,
    /// values[i][j] at index_1[i], index_2[j], in seconds; a one-axis table has one value per row
    pub values: Vec<Vec<f64>>,
    /// "early" or "late" for an ocv_sigma_* table
    pub sigma_type: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub tables: Vec<Table>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    /// (rise, fall) input capacitance in farads
    pub capacitance: Option<(f64, f64)>,
    pub function: Option<String>,
    pub clock: bool,
    /// further simple attributes, e.g. ("clock_gate_enable_pin", "true"); the writer quotes values that are not numbers
    pub attributes: Vec<(String, String)>,
    /// largest load in farads, for outputs
    pub max_capacitance: Option<f64>,
    pub timing: Vec<Timing>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    /// square micrometres
    pub area: f64,
    pub storage: Option<Storage>,
    pub pins: Vec<Pin>,
    pub test_cell: Option<TestCell>,
}

/// Non-scan view of a scan cell, with the scan role of each pin that has one
#[derive(Clone, Debug, PartialEq)]
pub struct TestCell {
    pub storage: Storage,
    pub pins: Vec<TestPin>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct TestPin {
    pub name: String,
    pub direction: Direction,
    pub function: Option<String>,
    /// test_scan_in, test_scan_enable, test_scan_out and the like
    pub signal_type: Option<String>,
}
