//! Comparisons against ngspice

pub mod constraints;
pub mod direct;
pub mod sigma;
pub mod tables;
