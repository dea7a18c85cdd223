//! taildelay library

pub mod arcs;
pub mod bench;
pub mod characterise;
pub mod device;
pub mod kit;
pub mod liberty;
pub mod measure;
pub mod mismatch;
pub mod netlist;
pub mod pending;
pub mod samples;
pub mod solver;
pub mod sigma;
pub mod spice;
pub mod stats;
pub mod testbench;
pub mod variation;
pub mod verify;

#[cfg(test)]
pub(crate) mod testing;
