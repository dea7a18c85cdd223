//! Comparisons against ngspice

pub mod constraints;
pub mod monte_carlo;
pub mod readback;
pub mod sigma;
pub mod tables;
