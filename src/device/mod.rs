//! Device tables

pub mod grid;
pub mod interp;
pub mod table;

pub use grid::{Axis, GRID};
pub use table::{Channel, DeviceTable, Evaluation, OffGrid, TableSet};
