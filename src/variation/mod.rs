//! Drawn parameters, shifts and response tables

pub mod ratio;
pub mod response;

pub use ratio::{ResponseTable, ShiftedDevice};

use crate::device::{table, TableSet};
use crate::netlist::DeviceKey;
use crate::spice::runner;
use anyhow::{bail, Result};
use std::collections::BTreeMap;
use std::path::Path;
use std::sync::Arc;

/// A parameter that the kit's mismatch section (`tt_mm`) draws per device instance
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Parameter {
    /// instance `delvto` of nfet_01v8 and pfet_01v8_hvt, in volts
    Delvto,
    /// `vth0` of special_nfet_01v8's own model card, in volts; BSIM4 adds delvto to vth0, so it is applied
    /// as a delvto
    Vth0,
    /// `voff` of special_nfet_01v8's own model card, in volts
    Voff,
    /// `toxe` of special_nfet_01v8's own model card, as a share of the nominal toxe
    Toxe,
}

impl Parameter {
    /// The kit's name of the parameter
    pub fn name(self) -> &'static str {
        match self {
            Parameter::Delvto => "delvto",
            Parameter::Vth0 => "vth0",
            Parameter::Voff => "voff",
            Parameter::Toxe => "toxe",
        }
    }

    pub fn from_name(name: &str) -> Result<Parameter> {
        Ok(match name {
            "delvto" => Parameter::Delvto,
            "vth0" => Parameter::Vth0,
            "voff" => Parameter::Voff,
            "toxe" => Parameter::Toxe,
            other => bail!("{} is not a drawn parameter", other),
        })
    }

    /// Unit of the shift and the factor from it to the unit of reports
    pub fn unit(self) -> (&'static str, f64) {
        match self {
            Parameter::Delvto | Parameter::Vth0 | Parameter::Voff => ("mV", 1e3),
            Parameter::Toxe => ("%", 1e2),
        }
    }

    /// The response table that carries this parameter's effect on the current
    pub fn response(self) -> Response {
        match self {
            Parameter::Delvto | Parameter::Vth0 => Response::Delvto,
            Parameter::Voff => Response::Voff,
            Parameter::Toxe => Response::Toxe,
        }
    }
}

/// A response table kind: how a device's current answers one way of shifting it
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Response {
    Delvto,
    Voff,
    Toxe,
}

impl Response {
    pub const ALL: [Response; 3] = [Response::Delvto, Response::Voff, Response::Toxe];

    pub fn name(self) -> &'static str {
        match self {
            Response::Delvto => "delvto",
            Response::Voff => "voff",
            Response::Toxe => "toxe",
        }
    }
}

const NFET: &str = "sky130_fd_pr__nfet_01v8";
const PFET_HVT: &str = "sky130_fd_pr__pfet_01v8_hvt";
const SPECIAL_NFET: &str = "sky130_fd_pr__special_nfet_01v8";

/// The parameters that the kit draws for a model, in the order of its printout
pub fn drawn(model: &str) -> Result<&'static [Parameter]> {
    Ok(match model {
        NFET | PFET_HVT => &[Parameter::Delvto],
        SPECIAL_NFET => &[Parameter::Vth0, Parameter::Voff, Parameter::Toxe],
        other => bail!("no mismatch model for {}", other),
    })
}

/// The response tables a model needs, each with the parameter whose sigma sets its range
pub fn responses(model: &str) -> Result<Vec<(Response, Parameter)>> {
    Ok(drawn(model)?.iter().map(|parameter| (parameter.response(), *parameter)).collect())
}

/// One sigma of a drawn parameter for a device of this size, from the kit's mismatch expressions with
/// mult = 1 (W and L in microns):
/// - nfet_01v8, `delvto` of the subcircuit in libs.tech/combined/continuous/models_fet.spice: the
///   mismatch term 3.356e-3 / sqrt(W L) of `swx_vth` (sw_mm_vth0_sky130_fd_pr__nfet_01v8 in
///   models_global.spice), times the geometry factors (0.008 * 8 / L + 0.992) (0.035 * 7 / W + 0.965)
///   (0.001 * 56 / (W L) + 0.999) that multiply `swx_vth`;
/// - pfet_01v8_hvt, `delvto`: 5.5e-3 / sqrt(W L) (sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt), a term outside
///   the geometry factors;
/// - special_nfet_01v8, the model card in libs.ref/sky130_fd_pr/spice with the slopes of its
///   mismatch.corner file: `vth0` 3.356e-3 / sqrt(W L), `voff` 0.007 / sqrt(W L), and `toxe` a share
///   3.443e-3 / sqrt(W L) of the nominal.
///
/// `taildelay draws` reports the spread of the drawn shifts beside these figures.
pub fn sigma(key: &DeviceKey, parameter: Parameter) -> Result<f64> {
    let (w, l) = (key.w_um(), key.l_um());
    if !(w > 0.0 && l > 0.0) {
        bail!("{} has no area", key.label());
    }
    let root = (w * l).sqrt();
    Ok(match (key.model.as_str(), parameter) {
        (NFET, Parameter::Delvto) => {
            3.356e-3 / root * (0.008 * 8.0 / l + 0.992) * (0.035 * 7.0 / w + 0.965) * (0.001 * 56.0 / (w * l) + 0.999)
        }
        (PFET_HVT, Parameter::Delvto) => 5.5e-3 / root,
        (SPECIAL_NFET, Parameter::Vth0) => 3.356e-3 / root,
        (SPECIAL_NFET, Parameter::Voff) => 0.007 / root,
        (SPECIAL_NFET, Parameter::Toxe) => 3.443e-3 / root,
        (model, parameter) => bail!("the kit draws no {} for {}", parameter.name(), model),
    })
}

/// The drawn shifts of one device instance, each from its nominal value
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Shift {
    /// threshold shift in volts, as ngspice's delvto: `delvto`, or special_nfet_01v8's `vth0`
    pub delvto: f64,
    /// `voff` shift in volts
    pub voff: f64,
    /// `toxe` shift as a share of the nominal toxe
    pub toxe: f64,
}

impl Shift {
    pub fn is_zero(&self) -> bool {
        self.delvto == 0.0 && self.voff == 0.0 && self.toxe == 0.0
    }

    /// The shift of one parameter alone
    pub fn of(parameter: Parameter, value: f64) -> Shift {
        let mut shift = Shift::default();
        shift.set(parameter, value);
        shift
    }

    pub fn set(&mut self, parameter: Parameter, value: f64) {
        match parameter.response() {
            Response::Delvto => self.delvto = value,
            Response::Voff => self.voff = value,
            Response::Toxe => self.toxe = value,
        }
    }

    pub fn get(&self, response: Response) -> f64 {
        match response {
            Response::Delvto => self.delvto,
            Response::Voff => self.voff,
            Response::Toxe => self.toxe,
        }
    }
}

/// The shifts of one sample of one cell, by the flat device name of the cell's netlist
pub type Shifts = BTreeMap<String, Shift>;

/// The main tables of a set of devices, with the response tables of the parameters the kit draws for them
#[derive(Clone, Debug)]
pub struct Tables {
    pub main: TableSet,
    pub responses: BTreeMap<(DeviceKey, Response), Arc<ResponseTable>>,
}

impl std::ops::Deref for Tables {
    type Target = TableSet;

    fn deref(&self) -> &TableSet {
        &self.main
    }
}

/// Build or load the main tables of these devices and the current's response of each to every drawn
/// parameter
pub fn build(keys: &[DeviceKey], runs: &Path, progress: bool) -> Result<Tables> {
    let version = runner::version_line()?;
    let (main, paths) = table::build_main(keys, &version, runs, progress)?;

    // take each response against its main table
    let responses = response::build(keys, &main.tables, &paths, runs, &version, progress)?;
    Ok(Tables { main, responses })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn key(model: &str, w_nm: u32, l_nm: u32) -> DeviceKey {
        DeviceKey { model: model.to_string(), w_nm, l_nm }
    }

    #[test]
    fn sigmas_of_the_sizes_in_the_architecture() {
        // the architecture's table: 56 mV, 22 mV, and 14 mV, 30 mV and 1.5 % at these sizes
        let nfet = sigma(&key(NFET, 420, 150), Parameter::Delvto).unwrap();
        assert!((nfet - 0.0555).abs() < 0.0005, "{}", nfet);
        let pfet = sigma(&key(PFET_HVT, 420, 150), Parameter::Delvto).unwrap();
        assert!((pfet - 0.0219).abs() < 0.0002, "{}", pfet);
        let special = key(SPECIAL_NFET, 360, 150);
        assert!((sigma(&special, Parameter::Vth0).unwrap() - 0.01444).abs() < 0.0001);
        assert!((sigma(&special, Parameter::Voff).unwrap() - 0.03012).abs() < 0.0001);
        assert!((sigma(&special, Parameter::Toxe).unwrap() - 0.01481).abs() < 0.0001);
    }

    #[test]
    fn unknown_models_and_parameters_fail() {
        assert!(sigma(&key(NFET, 420, 150), Parameter::Voff).is_err());
        assert!(sigma(&key("sky130_fd_pr__nokit_fet", 420, 150), Parameter::Delvto).is_err());
        assert!(drawn("sky130_fd_pr__nokit_fet").is_err());
        assert!(Parameter::from_name("vth").is_err());
        assert_eq!(Parameter::from_name("voff").unwrap(), Parameter::Voff);
    }

    #[test]
    fn vth0_rides_on_delvto() {
        let shift = Shift::of(Parameter::Vth0, 0.01);
        assert_eq!(shift, Shift { delvto: 0.01, voff: 0.0, toxe: 0.0 });
        assert!(!shift.is_zero() && Shift::default().is_zero());
    }
}
