//! Table check against ngspice

use crate::device::grid::{Axis, GRID};
use crate::device::table::{saved, DeviceTable};
use crate::netlist::{DeviceKey, Polarity};
use crate::pending::Pending;
use crate::solver::circuit::evaluate;
use crate::spice::{deck, raw, runner};
use crate::variation::ratio::{Nodes, BULK as RESPONSE_BULK, DRAIN as RESPONSE_DRAIN, GATE as RESPONSE_GATE};
use crate::variation::response::{joint, joint_ratios, parameter_handle, Handle};
use crate::variation::{self, Parameter, Shift, Tables};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;
use std::sync::Arc;
use std::time::Instant;

const SUPPLY: f64 = 1.8;

// bounds, as a share of a reference or a floor, whichever is larger
const CURRENT_SHARE: f64 = 0.01;
const CURRENT_FLOOR: f64 = 1e-9;
const CHARGE_SHARE: f64 = 0.02;
const CHARGE_FLOOR: f64 = 0.05e-15;
const JUNCTION_SHARE: f64 = 0.02;
const JUNCTION_FLOOR: f64 = 0.05e-15;
const CHANGE_SHARE: f64 = 0.05;
const CHANGE_FLOOR: f64 = 10e-9;

/// The check's name in the list of open items
pub const PENDING_CHECK: &str = "verify-tables";

// distance of each bias from its nearest grid line, own polarity
const GATE_OFFSET: f64 = 0.0123;
const DRAIN_OFFSET: f64 = 0.0071;
const BULK_OFFSET: f64 = -0.0123;

// place of each shift bias past its response line, own polarity: a distance on the uniform gate axis, and a
// share of the interval on the drain and bulk axes, whose nodes are finer in the first 100 mV of V_DS and in
// the forward-biased bulk. Sit near the middle of the response intervals, where a cubic's error is largest,
// and 5 mV clear of the main table's 25 mV lines.
const SHIFT_GATE_OFFSET: f64 = 0.020;
const SHIFT_DRAIN_SHARE: f64 = 0.45;
const SHIFT_BULK_SHARE: f64 = 0.55;

// constant-current threshold, per square at V_DS 0.1 V
const THRESHOLD_CURRENT: f64 = 100e-9;
const THRESHOLD_DRAIN: f64 = 0.1;

/// How far a read-back delvto may sit from nominal plus the shift
const DELVTO_SLACK: f64 = 1e-9;

/// The drawn shifts checked at every shift point, in sigmas of the device's own parameter; 4.5 sigma lies
/// in the last interval of the response tables' shift axis
pub const SIGMAS: [f64; 6] = [-4.5, -3.0, -1.0, 1.0, 3.0, 4.5];
/// Shifts of every drawn parameter at once, in sigmas of each in slot order, for a device that draws several
pub const JOINTS: [[f64; 3]; 5] = [[1.0, 1.0, 1.0], [-1.0, -1.0, -1.0], [2.0, 2.0, 2.0], [-2.0, -2.0, -2.0], [2.0, -2.0, 0.0]];
/// Slots of drawn parameters per device; a device with fewer stays nominal in the others
const SLOTS: usize = 3;

#[derive(Clone, Copy, Debug)]
enum Gate {
    Fixed(f64),
    AboveThreshold(f64),
}

/// Bias points before placement: name, V_GS, V_DS, V_BS in own polarity
const POINTS: [(&str, Gate, f64, f64); 8] = [
    ("strong inversion, high V_DS", Gate::Fixed(1.75), 1.75, 0.0),
    ("strong inversion, low V_DS", Gate::Fixed(1.75), 0.3, 0.0),
    ("V_DS under 0.1 V", Gate::Fixed(1.2), 0.05, 0.0),
    ("threshold + 0.15 V", Gate::AboveThreshold(0.15), 0.9, 0.0),
    ("subthreshold", Gate::AboveThreshold(-0.15), 1.2, 0.0),
    ("reverse-biased bulk", Gate::Fixed(1.4), 0.8, -1.2),
    ("forward-biased bulk", Gate::Fixed(0.9), 0.45, 0.3),
    ("negative V_GS", Gate::Fixed(-0.5), 0.65, 0.0),
];

/// Shift points before placement, each moved to the nearest bias that lies the shift offsets past a line
/// of the response tables
const SHIFT_POINTS: [(&str, Gate, f64, f64); 10] = [
    ("subthreshold, saturation", Gate::AboveThreshold(-0.1), 1.2, 0.0),
    ("subthreshold, linear", Gate::AboveThreshold(-0.1), 0.05, 0.0),
    ("near threshold, saturation", Gate::AboveThreshold(0.05), 1.2, 0.0),
    ("near threshold, linear", Gate::AboveThreshold(0.05), 0.05, 0.0),
    // the interval next to V_DS = 0, whose slope there is one-sided
    ("first interval of V_DS", Gate::AboveThreshold(0.05), 0.011, 0.0),
    ("strong inversion, saturation", Gate::Fixed(1.75), 1.6, 0.0),
    ("strong inversion, linear", Gate::Fixed(1.75), 0.2, -0.3),
    ("last interval of V_DS", Gate::Fixed(1.2), 2.65, -0.15),
    ("last interval of V_BS", Gate::Fixed(1.2), 0.9, 0.9),
    ("forward-biased bulk", Gate::Fixed(1.2), 0.9, 0.75),
];

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Quantity {
    Current,
    GateCharge,
    DrainCharge,
    SourceCharge,
    DrainJunction,
    SourceJunction,
    /// change of I_D from its nominal value under one drawn shift
    CurrentChange,
}

impl Quantity {
    pub fn name(self) -> &'static str {
        match self {
            Quantity::Current => "I_D",
            Quantity::GateCharge => "Q_G",
            Quantity::DrainCharge => "Q_D",
            Quantity::SourceCharge => "Q_S",
            Quantity::DrainJunction => "C_BD",
            Quantity::SourceJunction => "C_BS",
            Quantity::CurrentChange => "change of I_D",
        }
    }

    /// Report unit and the factor from SI
    pub fn unit(self) -> (&'static str, f64) {
        match self {
            Quantity::Current | Quantity::CurrentChange => ("µA", 1e6),
            Quantity::GateCharge | Quantity::DrainCharge | Quantity::SourceCharge => ("fC", 1e15),
            Quantity::DrainJunction | Quantity::SourceJunction => ("fF", 1e15),
        }
    }
}

/// The larger of a share of the reference and a floor
pub fn bound(reference: f64, share: f64, floor: f64) -> f64 {
    (share * reference.abs()).max(floor)
}

/// The bound of one quantity at one point, from ngspice's value there
pub fn bound_for(quantity: Quantity, ngspice: f64) -> f64 {
    match quantity {
        Quantity::Current => bound(ngspice, CURRENT_SHARE, CURRENT_FLOOR),
        Quantity::CurrentChange => bound(ngspice, CHANGE_SHARE, CHANGE_FLOOR),
        Quantity::GateCharge | Quantity::DrainCharge | Quantity::SourceCharge => bound(ngspice, CHARGE_SHARE, CHARGE_FLOOR),
        Quantity::DrainJunction | Quantity::SourceJunction => bound(ngspice, JUNCTION_SHARE, JUNCTION_FLOOR),
    }
}

/// A bias in the device's own polarity: V_GS, V_DS, V_BS (V_SG, V_SD, V_SB for a p device)
#[derive(Clone, Debug, PartialEq)]
pub struct Bias {
    pub name: &'static str,
    pub own: [f64; 3],
}

impl Bias {
    /// Terminal voltages [d, g, s, b] with the source at ground
    pub fn terminals(&self, polarity: Polarity) -> [f64; 4] {
        let p = polarity.sign();
        [p * self.own[1], p * self.own[0], 0.0, p * self.own[2]]
    }
}

/// One table value against ngspice
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub device: String,
    pub point: &'static str,
    pub bias: [f64; 3],
    /// the drawn shift, for a change of I_D
    pub shift: Option<RowShift>,
    pub quantity: Quantity,
    pub table: f64,
    pub ngspice: f64,
    pub bound: f64,
}

impl Comparison {
    pub fn error(&self) -> f64 {
        self.table - self.ngspice
    }

    /// Error over bound; a value that is not a number counts as the worst
    pub fn ratio(&self) -> f64 {
        let ratio = self.error().abs() / self.bound;
        if ratio.is_nan() {
            f64::INFINITY
        } else {
            ratio
        }
    }

    pub fn passed(&self) -> bool {
        self.error().abs() <= self.bound
    }

    /// The comparison's item name in the list of open items
    pub fn item(&self) -> String {
        let point = self.point.replace(' ', "-").replace('+', "plus");
        match self.quantity {
            Quantity::CurrentChange => {
                let (kind, sigmas) = self.shift.as_ref().map_or(("none".to_string(), String::new()), |shift| (shift.kind(), shift.sigmas()));
                format!("shift/{}/{}/{}/{}sigma", self.device, kind, point.replace(',', ""), sigmas)
            }
            other => format!("{}/{}/{}", other.name().replace(' ', "-"), self.device, point),
        }
    }
}

/// The drawn shift of one row, in sigmas of each parameter it moves
#[derive(Clone, Debug, PartialEq)]
pub struct RowShift {
    pub parameters: Vec<(Parameter, f64)>,
}

impl RowShift {
    /// The parameter that the row moves, or joint for several
    pub fn kind(&self) -> String {
        match self.parameters.as_slice() {
            [(parameter, _)] => parameter.name().to_string(),
            _ => "joint".to_string(),
        }
    }

    /// The sigmas in slot order, e.g. +1 or +2-2+0
    pub fn sigmas(&self) -> String {
        self.parameters.iter().map(|(_, sigmas)| format!("{:+}", sigmas)).collect()
    }

    pub fn label(&self) -> String {
        let parts: Vec<String> = self.parameters.iter().map(|(parameter, sigmas)| format!("{} {:+}", parameter.name(), sigmas)).collect();
        format!("{} sigma", parts.join(", "))
    }

    /// A key of the row's shift, the same at every point
    pub fn item_key(&self) -> String {
        format!("{}/{}", self.kind(), self.sigmas())
    }

    /// The shift in each parameter's own unit
    pub fn shift(&self, plan_sigmas: &[(Parameter, f64)]) -> Shift {
        let mut shift = Shift::default();
        for (parameter, sigmas) in &self.parameters {
            let sigma = plan_sigmas.iter().find(|(found, _)| found == parameter).map_or(f64::NAN, |(_, sigma)| *sigma);
            let mut part = Shift::default();
            part.set(*parameter, sigmas * sigma);
            shift.delvto += part.delvto;
            shift.voff += part.voff;
            shift.toxe += part.toxe;
        }
        shift
    }
}

/// Change of the intrinsic gate charge under one drawn shift, where the table moves the charges as a
/// gate-voltage shift and ngspice moves the parameter itself; reported, not bounded
#[derive(Clone, Debug, PartialEq)]
pub struct ChargeChange {
    pub device: String,
    pub point: &'static str,
    pub shift: String,
    pub table: f64,
    pub ngspice: f64,
}

/// Per-device figures. The threshold places the points, and the on current is reported but sets no bound
#[derive(Clone, Debug, PartialEq)]
pub struct DeviceSummary {
    pub device: String,
    pub threshold: f64,
    pub on_current: f64,
    pub delvto: f64,
}

#[derive(Clone, Debug, Default)]
pub struct TablesReport {
    pub devices: Vec<DeviceSummary>,
    pub rows: Vec<Comparison>,
    pub charges: Vec<ChargeChange>,
    /// one sigma of each drawn parameter of each device
    pub sigmas: BTreeMap<(String, Parameter), f64>,
    /// anything that could not be checked
    pub failures: Vec<String>,
    pub operating_points: usize,
    pub seconds: f64,
}

impl TablesReport {
    pub fn passed(&self) -> bool {
        self.failures.is_empty()
            && !self.devices.is_empty()
            && !self.rows.is_empty()
            && self.rows.iter().any(|row| row.quantity == Quantity::CurrentChange)
            && self.rows.iter().all(Comparison::passed)
    }

    /// The check with the misses that rows of `verify-tables` in the list of open items name set aside: a
    /// note for each listed miss, or an error that names every unlisted miss, anything that could not be
    /// checked, an empty report, a report without shift rows and a row that lists nothing
    pub fn judge(&self, pending: &Pending) -> Result<Vec<String>> {
        let mut listed = Vec::new();
        let mut unlisted = Vec::new();
        for row in self.rows.iter().filter(|row| !row.passed()) {
            let item = row.item();
            match pending.listed(PENDING_CHECK, &item) {
                Some(found) => match found.ceiling() {
                    Some(ceiling) if row.ratio() <= ceiling => listed.push(format!("listed miss {} ({:.2} of its bound): {}", item, row.ratio(), found.reason)),
                    Some(ceiling) => unlisted.push(format!("{} ({:.2} of its bound) is past its row's ceiling of {:.2}", item, row.ratio(), ceiling)),
                    None => unlisted.push(format!("{} ({:.2} of its bound) is listed by a row that gives no ceiling ('at most R of its bound')", item, row.ratio())),
                },
                None => unlisted.push(format!("{} ({:.2} of its bound)", item, row.ratio())),
            }
        }
        unlisted.extend(self.failures.iter().cloned());
        let changes = self.rows.iter().filter(|row| row.quantity == Quantity::CurrentChange).count();
        for (what, count) in [("devices", self.devices.len()), ("comparisons", self.rows.len()), ("shift rows", changes)] {
            if count == 0 {
                unlisted.push(format!("the report has no {}", what));
            }
        }
        for row in pending.unused(PENDING_CHECK) {
            unlisted.push(format!("own:{}:{} lists nothing that misses; remove the row", PENDING_CHECK, row.item));
        }
        if !unlisted.is_empty() {
            bail!("verify tables failed:\n  {}", unlisted.join("\n  "));
        }
        Ok(listed)
    }

    /// The shift row of greatest error over bound, per device and parameter, joint shifts apart
    pub fn worst_shifts(&self) -> Vec<&Comparison> {
        let mut worst: BTreeMap<(&str, String), &Comparison> = BTreeMap::new();
        for row in self.rows.iter().filter(|row| row.quantity == Quantity::CurrentChange) {
            let Some(shift) = &row.shift else { continue };
            let entry = worst.entry((row.device.as_str(), shift.kind())).or_insert(row);
            if row.ratio() > entry.ratio() {
                *entry = row;
            }
        }
        worst.into_values().collect()
    }

    /// The row of greatest error over bound, per device and quantity
    pub fn worst(&self) -> Vec<&Comparison> {
        let mut worst: BTreeMap<(&str, Quantity), &Comparison> = BTreeMap::new();
        for row in &self.rows {
            let entry = worst.entry((row.device.as_str(), row.quantity)).or_insert(row);
            if row.ratio() > entry.ratio() {
                *entry = row;
            }
        }
        worst.into_values().collect()
    }

    pub fn markdown(&self) -> String {
        let mut out = String::new();
        let verdict = if self.passed() { "passed" } else { "FAILED" };
        let _ = writeln!(out, "# Device table check\n");
        let _ = writeln!(
            out,
            "ngspice ran {} operating points on {} devices in {:.1} s. {} of {} comparisons are within their bounds, and the check {}.\n",
            self.operating_points,
            self.devices.len(),
            self.seconds,
            self.rows.iter().filter(|row| row.passed()).count(),
            self.rows.len(),
            verdict
        );
        let _ = writeln!(
            out,
            "Bounds: I_D within {:.0} % of ngspice's current at the same point or {:.0} nA, charges within {:.0} % or {:.2} fC, junction capacitances within {:.0} % or {:.2} fF, and the change of I_D under a drawn shift of -3, -1, +1 and +3 sigma within {:.0} % of ngspice's change or {:.0} nA. The on current in the device list is a figure of the device and sets no bound.\n",
            CURRENT_SHARE * 100.0,
            CURRENT_FLOOR * 1e9,
            CHARGE_SHARE * 100.0,
            CHARGE_FLOOR * 1e15,
            JUNCTION_SHARE * 100.0,
            JUNCTION_FLOOR * 1e15,
            CHANGE_SHARE * 100.0,
            CHANGE_FLOOR * 1e9
        );

        // list what was not checked
        if !self.failures.is_empty() {
            let _ = writeln!(out, "## Not checked\n");
            for failure in &self.failures {
                let _ = writeln!(out, "- {}", failure);
            }
            let _ = writeln!(out);
        }

        // list devices
        let _ = writeln!(out, "## Devices\n");
        let _ = writeln!(out, "| device | threshold from table (V) | on current (µA) | nominal delvto (mV) | sigma of each drawn parameter |");
        let _ = writeln!(out, "|---|---|---|---|---|");
        for device in &self.devices {
            let sigmas: Vec<String> = self
                .sigmas
                .iter()
                .filter(|((name, _), _)| *name == device.device)
                .map(|((_, parameter), sigma)| {
                    let (unit, scale) = parameter.unit();
                    format!("{} {:.3} {}", parameter.name(), sigma * scale, unit)
                })
                .collect();
            let _ = writeln!(
                out,
                "| {} | {:.4} | {:.2} | {:.3} | {} |",
                device.device,
                device.threshold,
                device.on_current * 1e6,
                device.delvto * 1e3,
                sigmas.join(", ")
            );
        }

        // show worst rows
        let _ = writeln!(out, "\n## Worst error per device and quantity\n");
        let _ = writeln!(
            out,
            "| device | quantity | point | table | ngspice | error | bound | error / bound | result |"
        );
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|");
        for row in self.worst() {
            let (unit, scale) = row.quantity.unit();
            let _ = writeln!(
                out,
                "| {} | {} ({}) | {} | {} | {} | {} | {} | {:.3} | {} |",
                row.device,
                row.quantity.name(),
                unit,
                row.point,
                figure(row.table * scale),
                figure(row.ngspice * scale),
                figure(row.error() * scale),
                figure(row.bound * scale),
                row.ratio(),
                if row.passed() { "pass" } else { "FAIL" }
            );
        }

        // show worst shift rows
        let _ = writeln!(out, "\n## Drawn shifts\n");
        let _ = writeln!(
            out,
            "The change of I_D from nominal under each drawn parameter, and under every parameter of special_nfet_01v8 at once, from ngspice (delvto on the instance, vth0, voff and toxe on the instance's model card) and from the main table with its response tables, or with its joint sweep for special_nfet_01v8. One row per device and kind of shift, at the point and shift of greatest error over bound. The sigmas of each device are in the device list.\n"
        );
        let _ = writeln!(out, "| device | shift | point | table change (µA) | ngspice change (µA) | error / bound | result |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|");
        for row in self.worst_shifts() {
            let _ = writeln!(
                out,
                "| {} | {} | {} | {} | {} | {:.3} | {} |",
                row.device,
                row.shift.as_ref().map(RowShift::label).unwrap_or_default(),
                row.point,
                figure(row.table * 1e6),
                figure(row.ngspice * 1e6),
                row.ratio(),
                if row.passed() { "pass" } else { "FAIL" }
            );
        }

        // show charges under shift
        let _ = writeln!(out, "\n## Gate charge under drawn shifts\n");
        let _ = writeln!(
            out,
            "The tables move the charges as a gate-voltage shift of delvto (and vth0) and leave them alone under voff and toxe. The change of Q_G in fC at plus and minus three sigma, against ngspice. This sets no bound.\n"
        );
        let _ = writeln!(out, "| device | point | shift | table change (fC) | ngspice change (fC) |");
        let _ = writeln!(out, "|---|---|---|---|---|");
        for change in &self.charges {
            let _ = writeln!(
                out,
                "| {} | {} | {} | {} | {} |",
                change.device,
                change.point,
                change.shift,
                figure(change.table * 1e15),
                figure(change.ngspice * 1e15)
            );
        }

        // show every row
        let _ = writeln!(out, "\n## Every point\n");
        let _ = writeln!(
            out,
            "Biases in volts in the device's own polarity (V_SG, V_SD, V_SB for p devices).\n"
        );
        let _ = writeln!(
            out,
            "| device | point | V_GS | V_DS | V_BS | shift | quantity | table | ngspice | error | bound | result |"
        );
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|");
        for row in &self.rows {
            let (unit, scale) = row.quantity.unit();
            let _ = writeln!(
                out,
                "| {} | {} | {:.4} | {:.4} | {:.4} | {} | {} ({}) | {} | {} | {} | {} | {} |",
                row.device,
                row.point,
                row.bias[0],
                row.bias[1],
                row.bias[2],
                row.shift.as_ref().map_or("none".to_string(), RowShift::label),
                row.quantity.name(),
                unit,
                figure(row.table * scale),
                figure(row.ngspice * scale),
                figure(row.error() * scale),
                figure(row.bound * scale),
                if row.passed() { "pass" } else { "FAIL" }
            );
        }
        out
    }
}

/// A figure with four significant digits
fn figure(value: f64) -> String {
    if value == 0.0 || (value.abs() >= 0.01 && value.abs() < 1e5) {
        format!("{:.4}", value)
    } else {
        format!("{:.3e}", value)
    }
}

/// The nearest grid line of an axis, moved by an offset
fn place(axis: &Axis, value: f64, offset: f64) -> f64 {
    axis.start + ((value - axis.start) / axis.step).round() * axis.step + offset
}

/// The nearest value that lies an offset past a grid line of an axis
fn place_past(axis: &Axis, value: f64, offset: f64) -> f64 {
    axis.start + ((value - offset - axis.start) / axis.step).round() * axis.step + offset
}

/// The nearest value that lies a share of the way through an interval of a response axis
fn place_within(nodes: &Nodes, value: f64, share: f64) -> f64 {
    (0..nodes.count() - 1)
        .map(|i| nodes.value(i) + share * (nodes.value(i + 1) - nodes.value(i)))
        .min_by(|a, b| (a - value).abs().total_cmp(&(b - value).abs()))
        .expect("a response axis has intervals")
}

/// Gate voltage at which |I_D| reaches the threshold current per square at V_DS 0.1 V and V_BS 0
pub fn threshold(table: &DeviceTable) -> Result<f64> {
    let target = THRESHOLD_CURRENT * table.key.w_um() / table.key.l_um();
    let current = |gate: f64| -> Result<f64> {
        let (values, _) = table
            .lookup([gate, THRESHOLD_DRAIN, 0.0])
            .with_context(|| format!("V_GS {:.3} V is off the table", gate))?;
        Ok(values[0].abs())
    };
    let (mut low, mut high) = (-0.5, SUPPLY);
    let (at_low, at_high) = (current(low)?, current(high)?);
    if !(at_low < target && at_high > target) {
        bail!(
            "no threshold: |I_D| is {:.3e} A at V_GS {} V and {:.3e} A at {} V, against {:.3e} A",
            at_low,
            low,
            at_high,
            high,
            target
        );
    }

    // bisect to well under a millivolt
    for _ in 0..40 {
        let middle = 0.5 * (low + high);
        if current(middle)? < target {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

impl Gate {
    fn volts(self, threshold: f64) -> f64 {
        match self {
            Gate::Fixed(volts) => volts,
            Gate::AboveThreshold(above) => threshold + above,
        }
    }
}

fn place_points(list: &[(&'static str, Gate, f64, f64)], threshold: f64) -> Vec<Bias> {
    list.iter()
        .map(|&(name, gate, drain, bulk)| Bias {
            name,
            own: [
                place(&GRID.gate, gate.volts(threshold), GATE_OFFSET),
                place(&GRID.drain, drain, DRAIN_OFFSET),
                place(&GRID.bulk, bulk, BULK_OFFSET),
            ],
        })
        .collect()
}

/// Shift points inside the response intervals on every axis. A gate placed from the threshold moves up
/// to 25 mV to its spot, since at a response line the shift rows would not see the cubic's error
fn place_shift_points(list: &[(&'static str, Gate, f64, f64)], threshold: f64) -> Vec<Bias> {
    list.iter()
        .map(|&(name, gate, drain, bulk)| Bias {
            name,
            own: [
                place_past(&RESPONSE_GATE, gate.volts(threshold), SHIFT_GATE_OFFSET),
                place_within(&RESPONSE_DRAIN, drain, SHIFT_DRAIN_SHARE),
                place_within(&RESPONSE_BULK, bulk, SHIFT_BULK_SHARE),
            ],
        })
        .collect()
}

struct Plan {
    table: Arc<DeviceTable>,
    threshold: f64,
    points: Vec<Bias>,
    shifted: Vec<Bias>,
    /// the device's drawn parameters by slot, each with one sigma
    drawn: Vec<(Parameter, f64)>,
}

fn plan(table: &Arc<DeviceTable>) -> Result<Plan> {
    let threshold = threshold(table)?;
    let drawn = variation::drawn(&table.key.model)?
        .iter()
        .map(|parameter| Ok((*parameter, variation::sigma(&table.key, *parameter)?)))
        .collect::<Result<Vec<_>>>()?;
    if drawn.len() > SLOTS {
        bail!("{} draws {} parameters, more than the check's {} slots", table.key.label(), drawn.len(), SLOTS);
    }
    Ok(Plan {
        table: table.clone(),
        threshold,
        points: place_points(&POINTS, threshold),
        shifted: place_shift_points(&SHIFT_POINTS, threshold),
        drawn,
    })
}

/// One ngspice operating point, the same kind for every device
#[derive(Clone, Copy, Debug, PartialEq)]
enum Step {
    On,
    Point(usize),
    /// shift point at no shift
    Nominal(usize),
    /// shift point, parameter slot and index into SIGMAS
    Shift(usize, usize, usize),
    /// shift point and index into JOINTS
    Joint(usize, usize),
}

impl Step {
    fn file(self) -> String {
        match self {
            Step::On => "on.raw".to_string(),
            Step::Point(k) => format!("point{}.raw", k),
            Step::Nominal(k) => format!("shift{}_nominal.raw", k),
            Step::Shift(k, slot, j) => format!("shift{}_slot{}_{}.raw", k, slot, j),
            Step::Joint(k, j) => format!("shift{}_joint{}.raw", k, j),
        }
    }
}

fn steps() -> Vec<Step> {
    let mut out = vec![Step::On];
    out.extend((0..POINTS.len()).map(Step::Point));
    for k in 0..SHIFT_POINTS.len() {
        out.push(Step::Nominal(k));
        for slot in 0..SLOTS {
            out.extend((0..SIGMAS.len()).map(|j| Step::Shift(k, slot, j)));
        }
        out.extend((0..JOINTS.len()).map(|j| Step::Joint(k, j)));
    }
    out
}

/// Every shift row of a device, with the step that runs it at shift point k
fn row_shifts(plan: &Plan, k: usize) -> Vec<(Step, RowShift)> {
    let mut out = Vec::new();
    for (slot, (parameter, _)) in plan.drawn.iter().enumerate() {
        for (j, sigmas) in SIGMAS.iter().enumerate() {
            out.push((Step::Shift(k, slot, j), RowShift { parameters: vec![(*parameter, *sigmas)] }));
        }
    }
    if plan.drawn.len() > 1 {
        for (j, sigmas) in JOINTS.iter().enumerate() {
            let parameters = plan.drawn.iter().zip(sigmas).map(|((parameter, _), sigmas)| (*parameter, *sigmas)).collect();
            out.push((Step::Joint(k, j), RowShift { parameters }));
        }
    }
    out
}

/// The sigmas of each of the device's slots at a step; zero where it stays nominal
fn step_sigmas(plan: &Plan, step: Step) -> Vec<f64> {
    let mut out = vec![0.0; plan.drawn.len()];
    match step {
        Step::Shift(_, slot, j) if slot < out.len() => out[slot] = SIGMAS[j],
        Step::Joint(_, j) if out.len() > 1 => {
            for (slot, value) in out.iter_mut().enumerate() {
                *value = JOINTS[j][slot];
            }
        }
        _ => {}
    }
    out
}

fn delvto_name(index: usize, key: &DeviceKey) -> String {
    format!("@m.x{}.m{}[delvto]", index, key.model)
}

/// ngspice files an instance parameter as a voltage vector
fn delvto_vector(index: usize, key: &DeviceKey) -> String {
    format!("v({})", delvto_name(index, key))
}

/// The ngspice handle of each drawn parameter of device `index`, by slot, moved as the kit draws it
fn handles(index: usize, plan: &Plan) -> Result<Vec<Handle>> {
    plan.drawn.iter().map(|(parameter, _)| parameter_handle(&format!("x{}", index), &plan.table.key, *parameter)).collect()
}

fn check_deck(plans: &[Plan]) -> Result<String> {
    let models = runner::model_library()?;
    let mut devices = Vec::new();
    let mut saves = Vec::new();
    for (index, plan) in plans.iter().enumerate() {
        let key = &plan.table.key;
        devices.push(format!("* {}", key.label()));
        for terminal in ["d", "g", "b"] {
            devices.push(format!("v{0}{1} {0}{1} 0 0", terminal, index));
        }
        devices.push(format!(
            "x{0} d{0} g{0} 0 b{0} {1} w={2} l={3}",
            index,
            key.model,
            key.w_um(),
            key.l_um()
        ));
        saves.push(format!("i(vd{})", index));
        for quantity in ["qg", "qd", "qs", "capbd", "capbs"] {
            saves.push(saved(index, key, quantity));
        }
        saves.push(delvto_name(index, key));
    }

    // Keep each nominal value, since the kit's subcircuits set delvto from geometry and alter sets it outright.
    let mut lines = Vec::new();
    let mut all_handles = Vec::new();
    for (index, plan) in plans.iter().enumerate() {
        let handles = handles(index, plan)?;
        for (slot, handle) in handles.iter().enumerate() {
            lines.push(format!("let nominal{}_{} = {}", index, slot, handle.name));
        }
        all_handles.push(handles);
    }
    lines.push(format!("save {}", saves.join(" ")));

    // run one operating point per step, every device at its own bias and shift
    for step in steps() {
        for (index, plan) in plans.iter().enumerate() {
            let bias = match step {
                Step::On => Bias { name: "on", own: [SUPPLY, SUPPLY, 0.0] },
                Step::Point(k) => plan.points[k].clone(),
                Step::Nominal(k) | Step::Shift(k, _, _) | Step::Joint(k, _) => plan.shifted[k].clone(),
            };
            let sigmas = step_sigmas(plan, step);
            let volts = bias.terminals(plan.table.polarity);
            lines.push(format!("alter vd{} = {}", index, deck::number(volts[0])));
            lines.push(format!("alter vg{} = {}", index, deck::number(volts[1])));
            lines.push(format!("alter vb{} = {}", index, deck::number(volts[3])));
            for (slot, handle) in all_handles[index].iter().enumerate() {
                let value = sigmas[slot] * plan.drawn[slot].1;
                lines.push(handle.set(&format!("nominal{}_{}", index, slot), value));
            }
        }
        lines.push("op".to_string());
        lines.push(format!("write {}", step.file()));
        lines.push("destroy all".to_string());
    }

    let mut values = BTreeMap::new();
    values.insert("models", models.display().to_string());
    values.insert("devices", devices.join("\n"));
    values.insert("points", lines.join("\n"));
    deck::render(deck::OP_CHECK, &values)
}

/// ngspice's figures for one device at one operating point, in terminal signs
#[derive(Clone, Copy, Debug, Default, PartialEq)]
struct Sample {
    /// current into the drain, from the drain source
    current: f64,
    /// intrinsic Q_G, Q_D, Q_S
    charge: [f64; 3],
    capbd: f64,
    capbs: f64,
    delvto: f64,
}

fn read_plot(plot: &raw::Plot, keys: &[DeviceKey]) -> Result<Vec<Sample>> {
    if plot.points != 1 {
        bail!("plot {} has {} points, not one operating point", plot.name, plot.points);
    }
    let value = |name: &str| -> Result<f64> { Ok(plot.vector(name)?[0]) };
    keys.iter()
        .enumerate()
        .map(|(index, key)| {
            // ngspice gives a p device's charges in n-device sign
            let p = key.polarity().sign();
            Ok(Sample {
                current: -value(&format!("i(vd{})", index))?,
                charge: [
                    p * value(&saved(index, key, "qg"))?,
                    p * value(&saved(index, key, "qd"))?,
                    p * value(&saved(index, key, "qs"))?,
                ],
                capbd: value(&saved(index, key, "capbd"))?,
                capbs: value(&saved(index, key, "capbs"))?,
                delvto: value(&delvto_vector(index, key))?,
            })
        })
        .collect()
}

fn read_step(folder: &Path, step: Step, keys: &[DeviceKey]) -> Result<Vec<Sample>> {
    let path = folder.join(step.file());
    let plots = raw::read(&path)?;
    if plots.len() != 1 {
        bail!("{} holds {} plots, not one", path.display(), plots.len());
    }
    read_plot(&plots[0], keys).with_context(|| format!("reading {}", path.display()))
}

/// The joint sweep of each shift row of each device that draws several parameters, by device index and row
type JointRows = BTreeMap<(usize, String), Vec<f32>>;

/// Sweep every joint shift row in one ngspice deck
fn joint_rows(plans: &[Plan], tables: &Tables, folder: &Path) -> Result<JointRows> {
    let mut requests = Vec::new();
    let mut owners = Vec::new();
    for (index, plan) in plans.iter().enumerate().filter(|(_, plan)| joint(&plan.table.key.model)) {
        for (_, row) in row_shifts(plan, 0) {
            requests.push((plan.table.key.clone(), row.shift(&plan.drawn)));
            owners.push((index, row.item_key()));
        }
    }
    let ratios = joint_ratios(&requests, tables, folder)?;
    Ok(owners.into_iter().zip(ratios).collect())
}

/// Compare every planned point; results are indexed like steps()
fn compare(plans: &[Plan], tables: &Tables, results: &[Vec<Sample>], joints: &JointRows, report: &mut TablesReport) {
    let list = steps();
    let at = |step: Step| list.iter().position(|&s| s == step).expect("every step is in the list");
    for (index, plan) in plans.iter().enumerate() {
        let table = &plan.table;
        let device = table.key.label();
        let on = results[at(Step::On)][index];
        let on_current = on.current.abs();
        report.devices.push(DeviceSummary {
            device: device.clone(),
            threshold: plan.threshold,
            on_current,
            delvto: on.delvto,
        });
        for (parameter, sigma) in &plan.drawn {
            report.sigmas.insert((device.clone(), *parameter), *sigma);
        }
        let mut push = |bias: &Bias, shift: Option<RowShift>, quantity: Quantity, table: f64, ngspice: f64| {
            report.rows.push(Comparison {
                device: device.clone(),
                point: bias.name,
                bias: bias.own,
                shift,
                quantity,
                table,
                ngspice,
                bound: bound_for(quantity, ngspice),
            });
        };
        let mut failures = Vec::new();

        // compare current, intrinsic charges and junctions off the grid
        for (k, bias) in plan.points.iter().enumerate() {
            let sample = results[at(Step::Point(k))][index];
            match table.evaluate(bias.terminals(table.polarity), 0.0) {
                Ok(value) => push(bias, None, Quantity::Current, value.current, sample.current),
                Err(off) => failures.push(format!("{}: {}", bias.name, off)),
            }
            match table.lookup(bias.own) {
                Some((values, _)) => {
                    push(bias, None, Quantity::GateCharge, values[1], sample.charge[0]);
                    push(bias, None, Quantity::DrainCharge, values[2], sample.charge[1]);
                    push(bias, None, Quantity::SourceCharge, values[3], sample.charge[2]);
                }
                None => failures.push(format!("{}: charges are off the table", bias.name)),
            }
            for (drain_side, volts, quantity, ngspice) in [
                (true, bias.own[2] - bias.own[1], Quantity::DrainJunction, sample.capbd),
                (false, bias.own[2], Quantity::SourceJunction, sample.capbs),
            ] {
                match table.junction(drain_side, volts) {
                    Some((_, cap)) => push(bias, None, quantity, cap, ngspice),
                    None => failures.push(format!("{}: junction at {:.4} V is off the table", bias.name, volts)),
                }
            }
        }

        // compare the change of current under each drawn shift
        for (k, bias) in plan.shifted.iter().enumerate() {
            let terminals = bias.terminals(table.polarity);
            let nominal = results[at(Step::Nominal(k))][index];
            if (nominal.delvto - on.delvto).abs() > DELVTO_SLACK {
                failures.push(format!("{}: nominal delvto reads {:.6} V, not {:.6} V", bias.name, nominal.delvto, on.delvto));
            }
            let (table_nominal, table_charge) = match table.evaluate(terminals, 0.0) {
                Ok(value) => (value.current, value.charge[1]),
                Err(off) => {
                    failures.push(format!("{}: {}", bias.name, off));
                    continue;
                }
            };
            push(bias, None, Quantity::Current, table_nominal, nominal.current);
            for (step, row) in row_shifts(plan, k) {
                let sample = results[at(step)][index];
                let shift = row.shift(&plan.drawn);
                let label = row.label();

                // ngspice must hold delvto where it was put; vth0 moves the model card instead
                let moved: f64 = row.parameters.iter().filter(|(parameter, _)| *parameter == Parameter::Delvto).map(|_| shift.delvto).sum();
                let expected = on.delvto + moved;
                if (sample.delvto - expected).abs() > DELVTO_SLACK {
                    failures.push(format!("{} with {}: delvto reads {:.6} V, not {:.6} V", bias.name, label, sample.delvto, expected));
                }
                let shifted = if joint(&table.key.model) {
                    match joints.get(&(index, row.item_key())) {
                        Some(ratio) => tables.shifted_joint(&table.key, shift, ratio.clone()),
                        None => Err(anyhow::anyhow!("no joint sweep for {}", label)),
                    }
                } else {
                    tables.shifted(&table.key, shift)
                };
                let shifted = match shifted {
                    Ok(shifted) => shifted,
                    Err(error) => {
                        failures.push(format!("{} with {}: {:#}", bias.name, label, error));
                        continue;
                    }
                };
                match evaluate(table, terminals, Some(&shifted)) {
                    Ok(value) => {
                        let extreme = row.parameters.iter().all(|(_, sigmas)| sigmas.abs() == 3.0) || row.kind() == "joint" && row.parameters.iter().all(|(_, sigmas)| sigmas.abs() == 2.0);
                        if extreme && bias.name.ends_with("saturation") && !bias.name.starts_with("subthreshold") {
                            report.charges.push(ChargeChange {
                                device: device.clone(),
                                point: bias.name,
                                shift: label.clone(),
                                table: value.charge[1] - table_charge,
                                ngspice: sample.charge[0] - nominal.charge[0],
                            });
                        }
                        push(bias, Some(row), Quantity::CurrentChange, value.current - table_nominal, sample.current - nominal.current);
                    }
                    Err(off) => failures.push(format!("{} with {}: {}", bias.name, label, off)),
                }
            }
        }
        report
            .failures
            .extend(failures.into_iter().map(|failure| format!("{} {}", device, failure)));
    }
}

/// Check every table of the set against ngspice operating points off the grid and with delvto shifts
pub fn verify_tables(tables: &Tables, runs: &Path, progress: bool) -> Result<TablesReport> {
    let mut report = TablesReport::default();
    if tables.tables.is_empty() {
        report.failures.push("the table set holds no device".to_string());
        return Ok(report);
    }

    // place the points of every device
    let mut plans = Vec::new();
    for table in tables.tables.values() {
        match plan(table) {
            Ok(plan) => plans.push(plan),
            Err(error) => report.failures.push(format!("{}: {:#}", table.key.label(), error)),
        }
    }
    if plans.is_empty() {
        return Ok(report);
    }

    // run one deck for every device
    let deck_text = check_deck(&plans)?;
    let folder = runs.join("verify-tables");
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("clearing {}", folder.display()))?;
    }
    report.operating_points = steps().len();
    if progress {
        eprintln!(
            "verify tables: {} devices x {} operating points in ngspice",
            plans.len(),
            report.operating_points
        );
    }
    let started = Instant::now();
    runner::run(&deck_text, &folder, "op_check")?;
    report.seconds = started.elapsed().as_secs_f64();
    if progress {
        eprintln!("verify tables: ngspice ran in {:.1} s", report.seconds);
    }

    // read and compare
    let keys: Vec<DeviceKey> = plans.iter().map(|plan| plan.table.key.clone()).collect();
    let results = steps()
        .into_iter()
        .map(|step| read_step(&folder, step, &keys))
        .collect::<Result<Vec<_>>>()?;
    let joints = joint_rows(&plans, tables, &runs.join("verify-tables-joint"))?;
    compare(&plans, tables, &results, &joints, &mut report);
    if progress {
        eprintln!(
            "verify tables: {} of {} comparisons within bounds, {} not checked",
            report.rows.iter().filter(|row| row.passed()).count(),
            report.rows.len(),
            report.failures.len()
        );
    }
    Ok(report)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::table::{TableSet, QUANTITIES};
    use crate::variation::build;

    fn row(device: &str, quantity: Quantity, table: f64, ngspice: f64) -> Comparison {
        Comparison {
            device: device.to_string(),
            point: "test",
            bias: [1.0, 1.0, 0.0],
            shift: if quantity == Quantity::CurrentChange { Some(RowShift { parameters: vec![(Parameter::Delvto, 1.0)] }) } else { None },
            quantity,
            table,
            ngspice,
            bound: bound_for(quantity, ngspice),
        }
    }

    fn inside_and_past(quantity: Quantity, ngspice: f64, expected: f64) {
        let limit = bound_for(quantity, ngspice);
        assert!(
            (limit - expected).abs() <= 1e-9 * expected,
            "{} bound {} of {}",
            quantity.name(),
            limit,
            expected
        );
        for sign in [1.0, -1.0] {
            assert!(row("d", quantity, ngspice + sign * 0.999 * limit, ngspice).passed());
            assert!(!row("d", quantity, ngspice + sign * 1.001 * limit, ngspice).passed());
        }
    }

    #[test]
    fn bounds_take_the_larger_and_fail_just_past() {
        println!("current: share of its own value, then the floor, in both signs");
        for sign in [1.0, -1.0] {
            inside_and_past(Quantity::Current, sign * 185e-6, 1.85e-6);
            inside_and_past(Quantity::Current, sign * 150e-9, 1.5e-9);
            inside_and_past(Quantity::Current, sign * 100e-9, 1e-9);
            inside_and_past(Quantity::Current, sign * 63e-9, 1e-9);
            inside_and_past(Quantity::Current, sign * 2e-12, 1e-9);
        }
        println!("change of current under a shift: share of ngspice's change, then the floor");
        inside_and_past(Quantity::CurrentChange, -50e-6, 2.5e-6);
        inside_and_past(Quantity::CurrentChange, 0.2e-6, 10e-9);
        inside_and_past(Quantity::CurrentChange, 0.1e-6, 10e-9);
        println!("charges: share of their own value, then the floor");
        inside_and_past(Quantity::GateCharge, 5e-15, 0.1e-15);
        inside_and_past(Quantity::DrainCharge, -0.5e-15, 0.05e-15);
        inside_and_past(Quantity::SourceCharge, -4e-15, 0.08e-15);
        println!("junctions: share of their own value, then the floor");
        inside_and_past(Quantity::DrainJunction, 3e-15, 0.06e-15);
        inside_and_past(Quantity::SourceJunction, 0.1e-15, 0.05e-15);
        println!("a value that is not a number fails");
        assert!(!row("d", Quantity::GateCharge, f64::NAN, 1e-15).passed());
        assert!(!row("d", Quantity::GateCharge, 1e-15, f64::NAN).passed());
        assert!(!row("d", Quantity::Current, 63e-9, f64::NAN).passed());
        assert!(!row("d", Quantity::Current, f64::NAN, 63e-9).passed());
    }

    #[test]
    fn subthreshold_current_far_off_fails() {
        let (ngspice, on_current) = (63e-9, 185e-6);
        for sign in [1.0, -1.0] {
            println!("ngspice {:+.0} nA: a table 29 times too high or 29 times too low fails", sign * ngspice * 1e9);
            let high = row("nfet", Quantity::Current, sign * 29.0 * ngspice, sign * ngspice);
            let low = row("nfet", Quantity::Current, sign * ngspice / 29.0, sign * ngspice);
            assert!(!high.passed() && !low.passed());
            assert!(high.error().abs() < CURRENT_SHARE * on_current, "a share of the on current would have passed it");
            println!("  too high {:.0} times its bound, too low {:.0} times", high.ratio(), low.ratio());
        }
    }

    /// ngspice's answer at every step, from a table and a response of the shift in volts of delvto
    fn answers(plans: &[Plan], respond: impl Fn(&DeviceTable, &Bias, f64) -> f64) -> Vec<Vec<Sample>> {
        steps()
            .into_iter()
            .map(|step| {
                let own = match step {
                    Step::On => [SUPPLY, SUPPLY, 0.0],
                    Step::Point(k) => plans[0].points[k].own,
                    Step::Nominal(k) | Step::Shift(k, _, _) | Step::Joint(k, _) => plans[0].shifted[k].own,
                };
                let bias = Bias { name: "step", own };
                let shift: f64 = step_sigmas(&plans[0], step).iter().zip(&plans[0].drawn).map(|(sigmas, (_, sigma))| sigmas * sigma).sum();
                vec![Sample { current: respond(&plans[0].table, &bias, shift), delvto: shift, ..Default::default() }]
            })
            .collect()
    }

    fn gate_current(table: &DeviceTable, bias: &Bias, delvto: f64) -> f64 {
        let shifted = crate::variation::ShiftedDevice { shift: Shift::of(Parameter::Delvto, delvto), ratio: None };
        evaluate(table, bias.terminals(table.polarity), Some(&shifted)).unwrap().current
    }

    #[test]
    fn shift_rows_bound_the_change_and_catch_a_wrong_response() {
        // a made-up table whose response tables are empty answers delvto as a gate shift
        let table = made_up_table("sky130_fd_pr__nfet_01v8");
        let zero = crate::variation::ResponseTable::new(
            table.key.clone(),
            crate::variation::Response::Delvto,
            variation::sigma(&table.key, Parameter::Delvto).unwrap(),
            vec![0.0; crate::variation::ratio::STEPS.len() * crate::variation::ratio::nodes()],
        )
        .unwrap();
        let mut main = BTreeMap::new();
        main.insert(table.key.clone(), table.clone());
        let mut responses = BTreeMap::new();
        responses.insert((table.key.clone(), crate::variation::Response::Delvto), Arc::new(zero));
        let tables = Tables { main: TableSet { tables: main, key: String::new(), from_cache: true, sweep_seconds: 0.0 }, responses };
        let plans = vec![plan(&table).unwrap()];

        println!("ngspice answering as the table does: every shift row passes");
        let mut report = TablesReport::default();
        compare(&plans, &tables, &answers(&plans, gate_current), &JointRows::new(), &mut report);
        assert!(report.failures.is_empty(), "{:?}", report.failures);
        let changes: Vec<&Comparison> = report.rows.iter().filter(|row| row.quantity == Quantity::CurrentChange).collect();
        assert_eq!(changes.len(), SHIFT_POINTS.len() * SIGMAS.len());
        assert!(changes.iter().all(|row| row.passed()));
        for row in &changes {
            assert_eq!(row.bound, bound(row.ngspice, CHANGE_SHARE, CHANGE_FLOOR));
        }

        // ngspice's change scaled against the table's: flipped, 0.57 of it, twice it, and 1.06 times it
        for factor in [-1.0, 0.57, 2.0, 1.06] {
            let nominal = |table: &DeviceTable, bias: &Bias| gate_current(table, bias, 0.0);
            let scaled = |table: &DeviceTable, bias: &Bias, shift: f64| {
                let base = nominal(table, bias);
                base + (gate_current(table, bias, shift) - base) / factor
            };
            let mut report = TablesReport::default();
            compare(&plans, &tables, &answers(&plans, scaled), &JointRows::new(), &mut report);
            let missed = report.rows.iter().filter(|row| row.quantity == Quantity::CurrentChange && !row.passed()).count();
            let strong = report.rows.iter().filter(|row| row.quantity == Quantity::CurrentChange && row.ngspice.abs() > 1e-6).count();
            println!("  table change {} times ngspice's: {} shift rows miss, {} rows move over 1 µA", factor, missed, strong);
            assert!(missed >= strong && strong > 0, "every row with a change over 1 µA must miss");
        }

        println!("a delvto that ngspice did not hold is a failure");
        let mut results = answers(&plans, gate_current);
        let first_shift = steps().iter().position(|step| *step == Step::Shift(0, 0, 0)).unwrap();
        results[first_shift][0].delvto += 1e-6;
        let mut report = TablesReport::default();
        compare(&plans, &tables, &results, &JointRows::new(), &mut report);
        assert!(!report.failures.is_empty());
    }

    #[test]
    fn worst_is_picked_in_either_order() {
        let small = row("a", Quantity::GateCharge, 1.01e-15, 1e-15);
        let middle = row("a", Quantity::GateCharge, 1.02e-15, 1e-15);
        let large = row("a", Quantity::GateCharge, 1.04e-15, 1e-15);
        let other = row("b", Quantity::GateCharge, 1.0e-15, 1e-15);

        // put the worst first, in the middle and last, with the two lesser rows in both orders
        let lesser = [small.clone(), middle.clone()];
        for at in 0..3 {
            for swap in [false, true] {
                let mut rows = if swap { vec![lesser[1].clone(), lesser[0].clone()] } else { lesser.to_vec() };
                rows.insert(at, large.clone());
                rows.push(other.clone());
                let report = TablesReport {
                    rows,
                    ..Default::default()
                };
                let worst = report.worst();
                println!("worst at {} of {} rows, lesser rows swapped {}: {} entries", at, report.rows.len(), swap, worst.len());
                assert_eq!(worst.len(), 2);
                assert_eq!(worst[0], &large);
                assert_eq!(worst[1], &other);
            }
        }
        let broken = row("a", Quantity::GateCharge, f64::NAN, 1e-15);
        let report = TablesReport {
            rows: vec![large.clone(), broken.clone()],
            ..Default::default()
        };
        assert!(report.worst()[0].table.is_nan(), "a missing value is the worst");
    }

    #[test]
    fn misses_stand_only_where_the_list_names_them() {
        let shifted = row("pfet_a", Quantity::CurrentChange, 1.06e-6, 1e-6);
        assert!(!shifted.passed(), "the shift row misses its bound");
        assert_eq!(shifted.item(), "shift/pfet_a/delvto/test/+1sigma");
        let report = TablesReport {
            devices: vec![DeviceSummary { device: "pfet_a".to_string(), threshold: -0.4, on_current: 1e-4, delvto: 0.0 }],
            rows: vec![row("pfet_a", Quantity::GateCharge, 1e-15, 1e-15), shifted],
            ..Default::default()
        };
        let list = |text: &str| Pending::parse(text).unwrap();

        println!("a listed miss is a note");
        let notes = report.judge(&list("own:verify-tables:shift/pfet_*  misses by the mobility term (at most 1.21 of its bound)\n")).unwrap();
        assert_eq!(notes.len(), 1);
        assert!(notes[0].contains("shift/pfet_a/delvto/test/+1sigma"), "{}", notes[0]);

        println!("a listed miss past its row's ceiling fails, as does one listed with no ceiling");
        println!("  the miss is {:.4} of its bound", report.rows[1].ratio());
        let past = report.judge(&list("own:verify-tables:shift/pfet_*  misses by the mobility term (at most 1.19 of its bound)\n")).unwrap_err();
        assert!(format!("{:#}", past).contains("past its row's ceiling of 1.19"), "{:#}", past);
        let bare = report.judge(&list("own:verify-tables:shift/pfet_*  misses by the mobility term\n")).unwrap_err();
        assert!(format!("{:#}", bare).contains("gives no ceiling"), "{:#}", bare);

        println!("an unlisted miss fails, as does a row listed for another check");
        let error = report.judge(&list("own:verify-constraints:shift/pfet_*  listed under another check\n")).unwrap_err();
        assert!(format!("{:#}", error).contains("shift/pfet_a/delvto/test/+1sigma"));

        println!("a row that lists nothing that misses fails");
        let text = "own:verify-tables:shift/pfet_*  misses by the mobility term (at most 1.21 of its bound)\nown:verify-tables:Q_G/*  lists nothing at all\n";
        assert!(format!("{:#}", report.judge(&list(text)).unwrap_err()).contains("Q_G/*"));

        println!("a report with no devices, no comparisons, no shift rows or a failure fails");
        let text = "own:verify-tables:shift/pfet_*  misses by the mobility term (at most 1.21 of its bound)\n";
        for broken in 0..4 {
            let mut report = report.clone();
            match broken {
                0 => report.devices.clear(),
                1 => report.rows.clear(),
                2 => report.rows.retain(|row| row.quantity != Quantity::CurrentChange),
                _ => report.failures.push("ngspice wrote no operating point".to_string()),
            }
            let error = report.judge(&list(text)).unwrap_err();
            println!("  {:#}", error);
        }
    }

    /// A report of one device whose every row passes, with a shift row
    fn passing_report() -> TablesReport {
        TablesReport {
            devices: vec![DeviceSummary { device: "d".to_string(), threshold: 0.5, on_current: 1e-4, delvto: 0.0 }],
            rows: vec![row("d", Quantity::Current, 1e-6, 1e-6), row("d", Quantity::CurrentChange, 1e-6, 1e-6)],
            ..Default::default()
        }
    }

    #[test]
    fn judge_fails_a_report_without_comparisons() {
        let empty = Pending::parse("").unwrap();
        assert!(passing_report().judge(&empty).unwrap().is_empty(), "the whole report passes");

        let mut report = passing_report();
        report.rows.clear();
        let error = format!("{:#}", report.judge(&empty).unwrap_err());
        println!("no comparisons: {}", error);
        assert!(error.contains("the report has no comparisons"), "{}", error);
    }

    #[test]
    fn judge_fails_a_report_without_shift_rows() {
        let empty = Pending::parse("").unwrap();
        let mut report = passing_report();
        report.rows.retain(|row| row.quantity != Quantity::CurrentChange);
        assert!(!report.rows.is_empty(), "comparisons remain");
        let error = format!("{:#}", report.judge(&empty).unwrap_err());
        println!("comparisons but no shift rows: {}", error);
        assert!(error.contains("the report has no shift rows"), "{}", error);
        assert!(!error.contains("no comparisons"), "{}", error);
    }

    #[test]
    fn shift_points_of_every_default_device_sit_inside_the_response_intervals() {
        let fixture = crate::testing::fixture();
        assert!(!fixture.tables.tables.is_empty(), "the default cells have devices");
        let mut least = [f64::INFINITY; 3];
        for table in fixture.tables.tables.values() {
            let plan = plan(table).unwrap();
            println!("{}: threshold {:.4} V", table.key.label(), plan.threshold);
            for bias in &plan.shifted {
                let [gate, drain, bulk] = bias.own;
                let distances = [distance_to_line(&RESPONSE_GATE, gate), distance_to_node(&RESPONSE_DRAIN, drain), distance_to_node(&RESPONSE_BULK, bulk)];
                println!(
                    "  {:28} {:8.4} {:8.4} {:8.4}  from a response line {:.4} {:.4} {:.4} V",
                    bias.name, gate, drain, bulk, distances[0], distances[1], distances[2]
                );
                assert!(distances[0] >= 0.0125, "{} of {} is within 12.5 mV of a V_GS line", bias.name, table.key.label());
                let width = |nodes: &Nodes, value: f64| {
                    let i = nodes.interval(value);
                    nodes.value(i + 1) - nodes.value(i)
                };
                assert!(distances[1] >= 0.4 * width(&RESPONSE_DRAIN, drain), "{} of {} is within 0.4 of its interval of a V_DS line", bias.name, table.key.label());
                assert!(distances[2] >= 0.4 * width(&RESPONSE_BULK, bulk), "{} of {} is within 0.4 of its interval of a V_BS line", bias.name, table.key.label());
                assert!(RESPONSE_GATE.contains(gate) && RESPONSE_DRAIN.contains(drain) && RESPONSE_BULK.contains(bulk));
                for (axis, distance) in distances.iter().enumerate() {
                    least[axis] = least[axis].min(*distance);
                }
            }
        }
        println!(
            "{} devices; least distance from a response line: V_GS {:.1} mV, V_DS {:.1} mV, V_BS {:.1} mV",
            fixture.tables.tables.len(),
            least[0] * 1e3,
            least[1] * 1e3,
            least[2] * 1e3
        );
    }

    #[test]
    fn shift_points_keep_their_meaning() {
        let plan = plan(&made_up_table("sky130_fd_pr__nfet_01v8")).unwrap();
        let find = |name: &str| plan.shifted.iter().find(|bias| bias.name == name).unwrap().own;
        for bias in &plan.shifted {
            println!("  {:28} {:8.4} {:8.4} {:8.4}", bias.name, bias.own[0], bias.own[1], bias.own[2]);
        }

        // check gate against threshold, drain against the last interval
        for name in ["subthreshold, saturation", "subthreshold, linear"] {
            assert!(find(name)[0] < plan.threshold - 0.05, "{} lies under threshold", name);
        }
        for name in ["near threshold, saturation", "near threshold, linear"] {
            let above = find(name)[0] - plan.threshold;
            assert!(above > 0.0 && above < 0.1, "{} lies just above threshold", name);
        }
        for name in ["subthreshold, linear", "near threshold, linear", "strong inversion, linear"] {
            assert!(find(name)[1] < 0.3, "{} has a low V_DS", name);
        }
        for name in ["subthreshold, saturation", "near threshold, saturation", "strong inversion, saturation"] {
            assert!(find(name)[1] > 1.0, "{} has a high V_DS", name);
        }
        let last = |nodes: &Nodes| nodes.value(nodes.count() - 2);
        assert!(find("last interval of V_DS")[1] > last(&RESPONSE_DRAIN));
        assert!(find("last interval of V_BS")[2] > last(&RESPONSE_BULK));
        let forward = find("forward-biased bulk")[2];
        assert!(forward > 0.6 && forward < last(&RESPONSE_BULK), "forward-biased bulk below the last interval");
    }

    #[test]
    fn report_without_rows_or_with_failures_fails() {
        let mut report = TablesReport::default();
        assert!(!report.passed(), "an empty report fails");
        report.devices.push(DeviceSummary {
            device: "d".to_string(),
            threshold: 0.5,
            on_current: 1e-4,
            delvto: 0.0,
        });
        report.rows.push(row("d", Quantity::Current, 1e-6, 1e-6));
        assert!(!report.passed(), "a report without shift rows fails");
        report.rows.push(row("d", Quantity::CurrentChange, 1e-6, 1e-6));
        assert!(report.passed());
        report.failures.push("d: off the table".to_string());
        assert!(!report.passed(), "a point that could not be checked fails");
        assert!(report.markdown().contains("Not checked"));
    }

    /// A made-up square-law device on the real axes
    fn made_up_table(model: &str) -> Arc<DeviceTable> {
        let grid = GRID;
        let mut data = Vec::with_capacity(grid.gate.count * grid.drain.count * grid.bulk.count * QUANTITIES);
        let sign = crate::netlist::polarity_of(model).unwrap().sign() as f32;
        for k in 0..grid.bulk.count {
            for j in 0..grid.drain.count {
                for i in 0..grid.gate.count {
                    let (vgs, vds, vbs) = (grid.gate.value(i), grid.drain.value(j), grid.bulk.value(k));
                    let drive = (vgs - 0.45 + 0.1 * vbs).max(0.0) + 1e-3 * (vgs - 0.45).min(0.0).exp();
                    let current = 1e-4 * drive * drive * (1.0 + 0.1 * vds) * (vds / (vds + 0.1));
                    data.extend_from_slice(&[
                        sign * current as f32,
                        1e-15 * vgs as f32,
                        -0.3e-15 * vgs as f32,
                        -0.4e-15 * vgs as f32,
                    ]);
                }
            }
        }
        let cap: Vec<f64> = grid
            .junction
            .values()
            .iter()
            .map(|v| 1e-16 / (1.0 - v / 0.8).max(0.2).sqrt())
            .collect();
        let overlap: Vec<f64> = grid.overlap.values().iter().map(|v| 1e-16 * v).collect();
        let key = DeviceKey {
            model: model.to_string(),
            w_nm: 420,
            l_nm: 150,
        };
        Arc::new(DeviceTable::new(key, grid, data, cap.clone(), cap, overlap).unwrap())
    }

    fn distance_to_line(axis: &Axis, value: f64) -> f64 {
        let position = (value - axis.start) / axis.step;
        (position - position.round()).abs() * axis.step
    }

    fn distance_to_node(nodes: &Nodes, value: f64) -> f64 {
        nodes.values.iter().map(|node| (node - value).abs()).fold(f64::INFINITY, f64::min)
    }

    #[test]
    fn points_stay_off_every_grid_line() {
        for model in ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"] {
            let plan = plan(&made_up_table(model)).unwrap();
            println!("{}: threshold {:.4} V", model, plan.threshold);
            assert!(plan.threshold > 0.3 && plan.threshold < 0.7);
            for bias in plan.points.iter().chain(&plan.shifted) {
                let [gate, drain, bulk] = bias.own;
                let mut distances = vec![
                    distance_to_line(&GRID.gate, gate),
                    distance_to_line(&GRID.drain, drain),
                    distance_to_line(&GRID.bulk, bulk),
                    distance_to_line(&GRID.junction, bulk),
                    distance_to_line(&GRID.junction, bulk - drain),
                ];
                // the response tables' coarser lines too
                distances.push(distance_to_line(&RESPONSE_GATE, gate));
                distances.push(distance_to_node(&RESPONSE_DRAIN, drain));
                distances.push(distance_to_node(&RESPONSE_BULK, bulk));
                let least = distances.iter().cloned().fold(f64::INFINITY, f64::min);
                println!(
                    "  {:28} {:8.4} {:8.4} {:8.4}  nearest line {:.4} V",
                    bias.name, gate, drain, bulk, least
                );
                assert!(least >= 0.002, "{} is within 2 mV of a grid line", bias.name);
                assert!(drain > 0.0 && GRID.bulk.contains(bulk) && GRID.gate.contains(gate));
            }
            let names: Vec<&str> = plan.points.iter().map(|bias| bias.name).collect();
            assert!(plan.points.iter().any(|bias| bias.own[0] < 0.0), "{:?} has a negative V_GS", names);
            assert!(plan.points.iter().any(|bias| bias.own[1] < 0.1), "{:?} has V_DS under 0.1 V", names);
            assert!(
                plan.points.iter().any(|bias| bias.own[2] < -1.0),
                "{:?} has a reverse-biased bulk",
                names
            );
        }
    }

    #[test]
    fn threshold_outside_the_range_fails() {
        let grid = GRID;
        let data = vec![0.0f32; grid.gate.count * grid.drain.count * grid.bulk.count * QUANTITIES];
        let cap = vec![1e-16; grid.junction.count];
        let key = DeviceKey {
            model: "sky130_fd_pr__nfet_01v8".to_string(),
            w_nm: 420,
            l_nm: 150,
        };
        let dead = DeviceTable::new(key, grid, data, cap.clone(), cap, vec![0.0; grid.overlap.count]).unwrap();
        let error = threshold(&dead).unwrap_err();
        println!("a device that never conducts: {}", error);
        assert!(error.to_string().contains("no threshold"));
    }

    #[test]
    fn terminals_mirror_p_devices() {
        let bias = Bias {
            name: "test",
            own: [1.2, 0.4, -0.3],
        };
        assert_eq!(bias.terminals(Polarity::N), [0.4, 1.2, 0.0, -0.3]);
        assert_eq!(bias.terminals(Polarity::P), [-0.4, -1.2, 0.0, 0.3]);
    }

    /// A binary raw plot as ngspice writes it
    fn raw_bytes(names: &[String], values: &[f64], points: usize) -> Vec<u8> {
        let mut text = format!(
            "Title: test\nDate: now\nPlotname: Operating Point\nFlags: real\nNo. Variables: {}\nNo. Points: {}\nVariables:\n",
            names.len(),
            points
        );
        for (index, name) in names.iter().enumerate() {
            text += &format!("\t{}\t{}\tvoltage\n", index, name);
        }
        text += "Binary:\n";
        let mut bytes = text.into_bytes();
        for _ in 0..points {
            for value in values {
                bytes.extend_from_slice(&value.to_le_bytes());
            }
        }
        bytes
    }

    fn vector_names(keys: &[DeviceKey]) -> Vec<String> {
        let mut names = Vec::new();
        for (index, key) in keys.iter().enumerate() {
            names.push(format!("i(vd{})", index));
            for quantity in ["qg", "qd", "qs", "capbd", "capbs"] {
                names.push(saved(index, key, quantity));
            }
            names.push(delvto_vector(index, key));
        }
        names
    }

    /// One n and one p device of the same size
    fn two_keys() -> Vec<DeviceKey> {
        ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
            .iter()
            .map(|model| DeviceKey { model: model.to_string(), w_nm: 420, l_nm: 150 })
            .collect()
    }

    #[test]
    fn missing_vector_or_garbled_output_fails() {
        let keys = two_keys();
        let names = vector_names(&keys);
        let values: Vec<f64> = (0..names.len()).map(|k| 1e-16 * (k + 1) as f64).collect();

        println!("a whole plot reads, with p charges flipped and the drain current from the source");
        let plots = raw::parse(&raw_bytes(&names, &values, 1)).unwrap();
        let samples = read_plot(&plots[0], &keys).unwrap();
        assert_eq!(samples[0].current, -values[0]);
        assert_eq!(samples[0].charge[0], values[1]);
        assert_eq!(samples[1].charge[0], -values[8]);
        assert_eq!(samples[1].capbd, values[11]);
        assert_eq!(samples[1].delvto, values[13]);

        println!("a missing vector fails");
        for missing in [0, 3, 13] {
            let mut fewer_names = names.clone();
            let mut fewer_values = values.clone();
            fewer_names.remove(missing);
            fewer_values.remove(missing);
            let plots = raw::parse(&raw_bytes(&fewer_names, &fewer_values, 1)).unwrap();
            let error = read_plot(&plots[0], &keys).unwrap_err();
            println!("  without {}: {}", names[missing], error);
        }

        println!("garbled or short output fails");
        let mut short = raw_bytes(&names, &values, 1);
        short.truncate(short.len() - 5);
        assert!(raw::parse(&short).is_err());
        let garbled = b"Title: test\nNo. Variables: two\n".to_vec();
        assert!(raw::parse(&garbled).is_err());
        let plots = raw::parse(&raw_bytes(&names, &values, 2)).unwrap();
        assert!(read_plot(&plots[0], &keys).is_err(), "a sweep is not an operating point");

        println!("a missing file fails");
        let folder = std::env::temp_dir().join(format!("taildelay-verify-missing-{}", std::process::id()));
        assert!(read_step(&folder, Step::On, &keys).is_err());
    }

    #[test]
    fn deck_has_one_operating_point_per_step() {
        let tables = [
            made_up_table("sky130_fd_pr__nfet_01v8"),
            made_up_table("sky130_fd_pr__pfet_01v8_hvt"),
            made_up_table("sky130_fd_pr__special_nfet_01v8"),
        ];
        let plans: Vec<Plan> = tables.iter().map(|table| plan(table).unwrap()).collect();
        let text = check_deck(&plans).expect("the kit's model library is needed for this test");
        let count = |needle: &str| text.lines().filter(|line| line.trim() == needle).count();
        println!("deck of {} lines for {} steps", text.lines().count(), steps().len());
        assert_eq!(count("op"), steps().len());
        assert_eq!(steps().len(), 1 + POINTS.len() + SHIFT_POINTS.len() * (1 + SLOTS * SIGMAS.len() + JOINTS.len()));
        let joint = format!("altermod @x2:sky130_fd_pr__special_nfet_01v8__model.0[voff] = nominal2_1 + {}", deck::number(-2.0 * variation::sigma(&tables[2].key, Parameter::Voff).unwrap()));
        assert!(text.contains(&joint), "the joint rows move every parameter of special_nfet_01v8");
        assert!(text.contains("let nominal1_0 = @m.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]"));
        assert!(text.contains("let nominal2_1 = @x2:sky130_fd_pr__special_nfet_01v8__model.0[voff]"), "the W 0.42 bin");
        let sigma = variation::sigma(&tables[0].key, Parameter::Delvto).unwrap();
        assert!(text.contains(&format!("alter @m.x0.msky130_fd_pr__nfet_01v8[delvto] = nominal0_0 + {}", deck::number(3.0 * sigma))));
        assert!(text.contains(&format!("alter @m.x0.msky130_fd_pr__nfet_01v8[delvto] = nominal0_0 + {}", deck::number(-sigma))));
        let toxe = variation::sigma(&tables[2].key, Parameter::Toxe).unwrap();
        assert!(text.contains(&format!("altermod @x2:sky130_fd_pr__special_nfet_01v8__model.0[toxe] = nominal2_2 * {}", deck::number(1.0 - 3.0 * toxe))));
        assert!(text.contains("altermod @x2:sky130_fd_pr__special_nfet_01v8__model.0[vth0] = nominal2_0\n"), "vth0 moves on the model card and returns");
        assert!(text.contains("x1 d1 g1 0 b1 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15"));
        assert!(text.contains("alter vg1 = -1.800000000e0"), "the p gate is driven below its source");
        assert!(!text.contains("{{"));
    }

    #[test]
    fn three_devices_against_ngspice() {
        let keys: Vec<DeviceKey> = [("sky130_fd_pr__nfet_01v8", 420), ("sky130_fd_pr__pfet_01v8_hvt", 420), ("sky130_fd_pr__special_nfet_01v8", 360)]
            .iter()
            .map(|(model, w_nm)| DeviceKey { model: model.to_string(), w_nm: *w_nm, l_nm: 150 })
            .collect();
        let runs = std::env::temp_dir().join(format!("taildelay-verify-tables-{}", std::process::id()));
        println!("building tables of {} devices", keys.len());
        let tables = build(&keys, &runs, true).unwrap();
        let report = verify_tables(&tables, &runs, true).unwrap();
        println!("{}", report.markdown());
        assert!(report.failures.is_empty(), "{:?}", report.failures);
        assert_eq!(report.devices.len(), 3);
        let shift_rows = (1 + 1 + 3) * SHIFT_POINTS.len() * SIGMAS.len() + SHIFT_POINTS.len() * JOINTS.len();
        assert_eq!(report.rows.len(), 3 * (POINTS.len() * 6 + SHIFT_POINTS.len()) + shift_rows);

        // hold each miss to its row in the list of open items, as verify tables does
        let pending = Pending::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).unwrap();
        for row in report.rows.iter().filter(|row| !row.passed()) {
            let item = row.item();
            let ceiling = pending.listed(PENDING_CHECK, &item).and_then(|found| found.ceiling());
            println!("  listed miss {} at {:.2} of its bound, ceiling {:?}", item, row.ratio(), ceiling);
            assert!(
                ceiling.is_some_and(|ceiling| row.ratio() <= ceiling),
                "{} {} {} misses ngspice by {:.2} of its bound, past any row of the list",
                row.device,
                row.point,
                row.quantity.name(),
                row.ratio()
            );
        }

        println!("the plain gate shift, without the response tables, misses ngspice's delvto change somewhere");
        let mut missed = 0;
        for row in report.rows.iter().filter(|row| row.quantity == Quantity::CurrentChange) {
            let shift = row.shift.clone().unwrap();
            let [(parameter, sigmas)] = shift.parameters[..] else { continue };
            if parameter != Parameter::Delvto {
                continue;
            }
            let table = tables.tables.values().find(|table| table.key.label() == row.device).unwrap();
            let bias = Bias { name: row.point, own: row.bias };
            let sigma = variation::sigma(&table.key, parameter).unwrap();
            let change = gate_current(table, &bias, sigmas * sigma) - gate_current(table, &bias, 0.0);
            if (change - row.ngspice).abs() > row.bound {
                missed += 1;
            }
        }
        println!("  {} delvto rows miss", missed);
        assert!(missed > 0);
        std::fs::remove_dir_all(&runs).ok();
    }
}
