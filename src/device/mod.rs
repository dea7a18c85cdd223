//! Device tables

pub mod grid;
pub mod interp;
pub mod response;
pub mod table;

pub use grid::{Axis, GRID};
pub use response::{ResponseTable, ShiftedDevice};
pub use table::{DeviceTable, Evaluation, OffGrid, TableSet};
