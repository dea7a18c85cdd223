//! Comparisons against ngspice

pub mod constraints;
pub mod readback;
pub mod sigma;
pub mod tables;
