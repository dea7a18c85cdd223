//! Cell netlists

use std::path::PathBuf;

/// Channel type of a device model
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    /// +1 for n-channel, -1 for p-channel
    pub fn sign(self) -> f64 {
        match self {
            Polarity::N => 1.0,
            Polarity::P => -1.0,
        }
    }
}

/// One flat transistor of a cell, with its nets as named in the cell
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub polarity: Polarity,
    pub w_um: f64,
    pub l_um: f64,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
}

/// A flattened cell
#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub file: PathBuf,
}

/// A unique device geometry, the unit that gets a table
#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct DeviceKey {
    pub model: String,
    pub w_nm: u32,
    pub l_nm: u32,
}

impl DeviceKey {
    pub fn of(device: &Device) -> DeviceKey {
        DeviceKey {
            model: device.model.clone(),
            w_nm: (device.w_um * 1000.0).round() as u32,
            l_nm: (device.l_um * 1000.0).round() as u32,
        }
    }

    pub fn w_um(&self) -> f64 {
        self.w_nm as f64 / 1000.0
    }

    pub fn l_um(&self) -> f64 {
        self.l_nm as f64 / 1000.0
    }

    pub fn polarity(&self) -> Polarity {
        polarity_of(&self.model).expect("device keys are made from known models")
    }

    /// Short name used in decks and file names, e.g. nfet_01v8_w420_l150
    pub fn label(&self) -> String {
        let short = self.model.trim_start_matches("sky130_fd_pr__");
        format!("{}_w{}_l{}", short, self.w_nm, self.l_nm)
    }
}

/// The device models that the tables serve, with their channel type
pub const KNOWN_MODELS: &[(&str, Polarity)] = &[
    ("sky130_fd_pr__nfet_01v8", Polarity::N),
    ("sky130_fd_pr__nfet_01v8_lvt", Polarity::N),
    ("sky130_fd_pr__special_nfet_01v8", Polarity::N),
    ("sky130_fd_pr__pfet_01v8", Polarity::P),
    ("sky130_fd_pr__pfet_01v8_hvt", Polarity::P),
    ("sky130_fd_pr__pfet_01v8_lvt", Polarity::P),
    ("sky130_fd_pr__special_pfet_01v8_hvt", Polarity::P),
];

pub fn polarity_of(model: &str) -> Option<Polarity> {
    KNOWN_MODELS
        .iter()
        .find(|(name, _)| name.eq_ignore_ascii_case(model))
        .map(|(_, polarity)| *polarity)
}

pub mod flatten;
pub mod parse;

pub use flatten::unique_devices;
pub use parse::{parse_library, parse_number, read_library, Instance, Library, Subcircuit};
