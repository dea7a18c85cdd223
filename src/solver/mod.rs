//! Transient solver

pub mod circuit;
mod dense;
pub mod transient;

pub use circuit::{Joints, Variation, Circuit, Instance, Waveform};
pub use transient::{operating_point, transient, Control, Options, Statistics};
