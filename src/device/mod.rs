//! Device tables

pub mod grid;
pub mod interp;
pub mod ratio;
pub mod response;
pub mod table;

pub use grid::{Axis, GRID};
pub use ratio::{ResponseTable, ShiftedDevice};
pub use table::{DeviceTable, Evaluation, OffGrid, TableSet};

use crate::netlist::DeviceKey;
use crate::spice::runner;
use anyhow::Result;
use std::path::Path;
use std::sync::Arc;

/// Build or load the main tables of these devices and the current's response of each to every drawn
/// parameter
pub fn build(keys: &[DeviceKey], runs: &Path, progress: bool) -> Result<TableSet> {
    let version = runner::version_line()?;
    let (mut set, paths) = table::build_main(keys, &version, runs, progress)?;

    // attach the responses, each taken against its main table
    let responses = response::build(keys, &set.tables, &paths, runs, &version, progress)?;
    for ((key, response), table) in responses {
        let main = set.tables.get_mut(&key).expect("every response is of a swept device");
        Arc::make_mut(main).responses.insert(response, table);
    }
    Ok(set)
}
