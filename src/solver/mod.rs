//! Transient solver

pub mod circuit;
mod dense;
pub mod transient;

pub use circuit::{Joints, Variation, Circuit, Instance, Waveform};
pub use transient::{operating_point, resume_point, transient, transient_kept, transient_resumed, Checkpoint, Control, Options, Plan, Statistics};
