//! Comparisons against ngspice

pub mod constraints;
pub mod tables;
