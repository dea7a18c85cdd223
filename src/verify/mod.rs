//! Comparisons against ngspice

pub mod constraints;
pub mod sigma;
pub mod tables;
