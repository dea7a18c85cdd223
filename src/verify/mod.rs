//! Comparisons against ngspice

pub mod tables;
