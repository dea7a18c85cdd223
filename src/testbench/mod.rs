//! Testbenches of one cell in ngspice

pub mod arc;
pub mod draw;
pub mod trial;
