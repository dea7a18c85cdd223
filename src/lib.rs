//! taildelay library

pub mod arcs;
pub mod device;
pub mod liberty;
pub mod measure;
pub mod netlist;
pub mod solver;
pub mod spice;
