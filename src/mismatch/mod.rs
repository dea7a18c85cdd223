//! Mismatch draws and tail runs

pub mod draws;
pub mod tail;
