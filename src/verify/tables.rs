//! Table check against ngspice

use crate::device::grid::{Axis, GRID};
use crate::device::table::{saved, DeviceTable, TableSet};
use crate::netlist::{DeviceKey, Polarity};
use crate::pending::Pending;
use crate::spice::{deck, raw, runner};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;
use std::sync::Arc;
use std::time::Instant;

/// Threshold shift applied through delvto, in volts
pub const SHIFT: f64 = 0.03;
const SUPPLY: f64 = 1.8;

// bounds, as a share of a reference or a floor, whichever is larger
const CURRENT_SHARE: f64 = 0.01;
const CURRENT_FLOOR: f64 = 1e-9;
const CHARGE_SHARE: f64 = 0.02;
const CHARGE_FLOOR: f64 = 0.05e-15;
const JUNCTION_SHARE: f64 = 0.02;
const JUNCTION_FLOOR: f64 = 0.05e-15;
const SHIFTED_SHARE: f64 = 0.03;
const SHIFTED_FLOOR: f64 = 10e-9;

/// The check's name in the list of open items
pub const PENDING_CHECK: &str = "verify-tables";

// distance of each bias from its nearest grid line, own polarity
const GATE_OFFSET: f64 = 0.0123;
const DRAIN_OFFSET: f64 = 0.0071;
const BULK_OFFSET: f64 = -0.0123;

// constant-current threshold, per square at V_DS 0.1 V
const THRESHOLD_CURRENT: f64 = 100e-9;
const THRESHOLD_DRAIN: f64 = 0.1;

/// How far a read-back delvto may sit from nominal plus the shift
const DELVTO_SLACK: f64 = 1e-9;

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

const SHIFT_POINTS: [(&str, Gate, f64, f64); 3] = [
    ("strong inversion", Gate::Fixed(1.75), 0.3, 0.0),
    ("threshold + 0.15 V", Gate::AboveThreshold(0.15), 0.9, 0.0),
    ("saturation at half supply", Gate::Fixed(0.9), 0.9, 0.0),
];

/// The shifts of one shift point, in the order of its ngspice runs
const SIGNS: [f64; 3] = [-1.0, 0.0, 1.0];

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Quantity {
    Current,
    GateCharge,
    DrainCharge,
    SourceCharge,
    DrainJunction,
    SourceJunction,
    ShiftedCurrent,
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
            Quantity::ShiftedCurrent => "I_D shifted",
        }
    }

    /// Report unit and the factor from SI
    pub fn unit(self) -> (&'static str, f64) {
        match self {
            Quantity::Current | Quantity::ShiftedCurrent => ("µA", 1e6),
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
        Quantity::ShiftedCurrent => bound(ngspice, SHIFTED_SHARE, SHIFTED_FLOOR),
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
    pub shift: f64,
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
            Quantity::ShiftedCurrent => format!("shift/{}/{}/{}", self.device, point, if self.shift > 0.0 { "plus" } else { "minus" }),
            other => format!("{}/{}/{}", other.name().replace(' ', "-"), self.device, point),
        }
    }
}

/// Drain current at one shift point for -SHIFT, no shift and +SHIFT
#[derive(Clone, Debug, PartialEq)]
pub struct ShiftMove {
    pub device: String,
    pub polarity: Polarity,
    pub point: &'static str,
    pub ngspice: [f64; 3],
    pub table: [f64; 3],
}

impl ShiftMove {
    /// Whether ngspice's current moved the way delvto should move it: a positive shift weakens an n
    /// device and strengthens a p device
    pub fn ordered(&self) -> bool {
        let [minus, nominal, plus] = self.ngspice.map(f64::abs);
        match self.polarity {
            Polarity::N => minus > nominal && nominal > plus,
            Polarity::P => minus < nominal && nominal < plus,
        }
    }

    /// The table's move between the two signs over ngspice's
    pub fn move_ratio(&self) -> f64 {
        (self.table[2] - self.table[0]) / (self.ngspice[2] - self.ngspice[0])
    }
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
    pub moves: Vec<ShiftMove>,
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
            && !self.moves.is_empty()
            && self.rows.iter().all(Comparison::passed)
            && self.moves.iter().all(ShiftMove::ordered)
    }

    /// The check with the misses that rows of `verify-tables` in the list of open items name set aside: a
    /// note for each listed miss, or an error that names every unlisted miss, anything that could not be
    /// checked, a shift that moves the wrong way in ngspice, an empty report and a row that lists nothing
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
        unlisted.extend(self.moves.iter().filter(|moved| !moved.ordered()).map(|moved| format!("shift/{}/{} moves the wrong way in ngspice", moved.device, moved.point)));
        for (what, count) in [("devices", self.devices.len()), ("comparisons", self.rows.len()), ("shift moves", self.moves.len())] {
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
            "Bounds: I_D within {:.0} % of ngspice's current at the same point or {:.0} nA, charges within {:.0} % or {:.2} fC, junction capacitances within {:.0} % or {:.2} fF, and I_D with a {:.0} mV threshold shift within {:.0} % or {:.0} nA. The on current in the device list is a figure of the device and sets no bound.\n",
            CURRENT_SHARE * 100.0,
            CURRENT_FLOOR * 1e9,
            CHARGE_SHARE * 100.0,
            CHARGE_FLOOR * 1e15,
            JUNCTION_SHARE * 100.0,
            JUNCTION_FLOOR * 1e15,
            SHIFT * 1e3,
            SHIFTED_SHARE * 100.0,
            SHIFTED_FLOOR * 1e9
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
        let _ = writeln!(out, "| device | threshold from table (V) | on current (µA) | nominal delvto (mV) |");
        let _ = writeln!(out, "|---|---|---|---|");
        for device in &self.devices {
            let _ = writeln!(
                out,
                "| {} | {:.4} | {:.2} | {:.3} |",
                device.device,
                device.threshold,
                device.on_current * 1e6,
                device.delvto * 1e3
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

        // show threshold shift
        let _ = writeln!(out, "\n## Threshold shift by delvto\n");
        let _ = writeln!(
            out,
            "I_D in µA with delvto at nominal -{0} mV, nominal and +{0} mV, from ngspice and from the table with the same gate shift.\n",
            SHIFT * 1e3
        );
        let _ = writeln!(out, "| device | point | ngspice - | ngspice 0 | ngspice + | table - | table 0 | table + | table move / ngspice move | ngspice order |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|");
        for shift in &self.moves {
            let _ = writeln!(
                out,
                "| {} | {} | {} | {} | {} | {} | {} | {} | {:.3} | {} |",
                shift.device,
                shift.point,
                figure(shift.ngspice[0] * 1e6),
                figure(shift.ngspice[1] * 1e6),
                figure(shift.ngspice[2] * 1e6),
                figure(shift.table[0] * 1e6),
                figure(shift.table[1] * 1e6),
                figure(shift.table[2] * 1e6),
                shift.move_ratio(),
                if shift.ordered() { "pass" } else { "FAIL" }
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
            "| device | point | V_GS | V_DS | V_BS | shift (mV) | quantity | table | ngspice | error | bound | result |"
        );
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|");
        for row in &self.rows {
            let (unit, scale) = row.quantity.unit();
            let _ = writeln!(
                out,
                "| {} | {} | {:.4} | {:.4} | {:.4} | {:.0} | {} ({}) | {} | {} | {} | {} | {} |",
                row.device,
                row.point,
                row.bias[0],
                row.bias[1],
                row.bias[2],
                row.shift * 1e3,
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

fn place_points(list: &[(&'static str, Gate, f64, f64)], threshold: f64) -> Vec<Bias> {
    list.iter()
        .map(|&(name, gate, drain, bulk)| {
            let gate = match gate {
                Gate::Fixed(volts) => volts,
                Gate::AboveThreshold(above) => threshold + above,
            };
            Bias {
                name,
                own: [
                    place(&GRID.gate, gate, GATE_OFFSET),
                    place(&GRID.drain, drain, DRAIN_OFFSET),
                    place(&GRID.bulk, bulk, BULK_OFFSET),
                ],
            }
        })
        .collect()
}

struct Plan {
    table: Arc<DeviceTable>,
    threshold: f64,
    points: Vec<Bias>,
    shifted: Vec<Bias>,
}

fn plan(table: &Arc<DeviceTable>) -> Result<Plan> {
    let threshold = threshold(table)?;
    Ok(Plan {
        table: table.clone(),
        threshold,
        points: place_points(&POINTS, threshold),
        shifted: place_points(&SHIFT_POINTS, threshold),
    })
}

/// One ngspice operating point, the same kind for every device
#[derive(Clone, Copy, Debug, PartialEq)]
enum Step {
    On,
    Point(usize),
    /// shift point and index into SIGNS
    Shift(usize, usize),
}

impl Step {
    fn file(self) -> String {
        match self {
            Step::On => "on.raw".to_string(),
            Step::Point(k) => format!("point{}.raw", k),
            Step::Shift(k, j) => format!("shift{}_{}.raw", k, ["minus", "nominal", "plus"][j]),
        }
    }
}

fn steps() -> Vec<Step> {
    let mut out = vec![Step::On];
    out.extend((0..POINTS.len()).map(Step::Point));
    for k in 0..SHIFT_POINTS.len() {
        out.extend((0..SIGNS.len()).map(|j| Step::Shift(k, j)));
    }
    out
}

fn gate_shift(delvto: f64) -> crate::device::ShiftedDevice {
    crate::device::ShiftedDevice { shift: crate::mismatch::Shift { delvto, voff: 0.0, toxe: 0.0 }, ratio: None }
}

fn delvto_name(index: usize, key: &DeviceKey) -> String {
    format!("@m.x{}.m{}[delvto]", index, key.model)
}

/// ngspice files an instance parameter as a voltage vector
fn delvto_vector(index: usize, key: &DeviceKey) -> String {
    format!("v({})", delvto_name(index, key))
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

    // Keep each nominal delvto, since the kit's subcircuits set it from geometry and alter sets it outright.
    let mut lines = Vec::new();
    for (index, plan) in plans.iter().enumerate() {
        lines.push(format!("let delvto{} = {}", index, delvto_name(index, &plan.table.key)));
    }
    lines.push(format!("save {}", saves.join(" ")));

    // run one operating point per step, every device at its own bias
    for step in steps() {
        for (index, plan) in plans.iter().enumerate() {
            let (bias, sign) = match step {
                Step::On => (
                    Bias {
                        name: "on",
                        own: [SUPPLY, SUPPLY, 0.0],
                    },
                    0.0,
                ),
                Step::Point(k) => (plan.points[k].clone(), 0.0),
                Step::Shift(k, j) => (plan.shifted[k].clone(), SIGNS[j]),
            };
            let volts = bias.terminals(plan.table.polarity);
            lines.push(format!("alter vd{} = {}", index, deck::number(volts[0])));
            lines.push(format!("alter vg{} = {}", index, deck::number(volts[1])));
            lines.push(format!("alter vb{} = {}", index, deck::number(volts[3])));
            let change = if sign > 0.0 {
                format!(" + {}", deck::number(SHIFT))
            } else if sign < 0.0 {
                format!(" - {}", deck::number(SHIFT))
            } else {
                String::new()
            };
            lines.push(format!("alter {} = delvto{}{}", delvto_name(index, &plan.table.key), index, change));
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

/// Compare every planned point; results are indexed like steps()
fn compare(plans: &[Plan], results: &[Vec<Sample>], report: &mut TablesReport) {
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
        let mut push = |bias: &Bias, shift: f64, quantity: Quantity, table: f64, ngspice: f64| {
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
            match table.evaluate(bias.terminals(table.polarity), None) {
                Ok(value) => push(bias, 0.0, Quantity::Current, value.current, sample.current),
                Err(off) => failures.push(format!("{}: {}", bias.name, off)),
            }
            match table.lookup(bias.own) {
                Some((values, _)) => {
                    push(bias, 0.0, Quantity::GateCharge, values[1], sample.charge[0]);
                    push(bias, 0.0, Quantity::DrainCharge, values[2], sample.charge[1]);
                    push(bias, 0.0, Quantity::SourceCharge, values[3], sample.charge[2]);
                }
                None => failures.push(format!("{}: charges are off the table", bias.name)),
            }
            for (drain_side, volts, quantity, ngspice) in [
                (true, bias.own[2] - bias.own[1], Quantity::DrainJunction, sample.capbd),
                (false, bias.own[2], Quantity::SourceJunction, sample.capbs),
            ] {
                match table.junction(drain_side, volts) {
                    Some((_, cap)) => push(bias, 0.0, quantity, cap, ngspice),
                    None => failures.push(format!("{}: junction at {:.4} V is off the table", bias.name, volts)),
                }
            }
        }

        // compare current with the threshold shifted both ways
        for (k, bias) in plan.shifted.iter().enumerate() {
            let mut ngspice = [0.0; 3];
            let mut values = [f64::NAN; 3];
            for (j, sign) in SIGNS.iter().enumerate() {
                let sample = results[at(Step::Shift(k, j))][index];
                let shift = sign * SHIFT;
                ngspice[j] = sample.current;
                if (sample.delvto - on.delvto - shift).abs() > DELVTO_SLACK {
                    failures.push(format!(
                        "{}: delvto reads {:.6} V, not the nominal {:.6} V moved by {:+.3} V",
                        bias.name, sample.delvto, on.delvto, shift
                    ));
                }
                let quantity = if j == 1 { Quantity::Current } else { Quantity::ShiftedCurrent };
                match table.evaluate(bias.terminals(table.polarity), Some(&gate_shift(shift))) {
                    Ok(value) => {
                        values[j] = value.current;
                        push(bias, shift, quantity, value.current, sample.current);
                    }
                    Err(off) => failures.push(format!("{} with {:+.3} V shift: {}", bias.name, shift, off)),
                }
            }
            report.moves.push(ShiftMove {
                device: device.clone(),
                polarity: table.polarity,
                point: bias.name,
                ngspice,
                table: values,
            });
        }
        report
            .failures
            .extend(failures.into_iter().map(|failure| format!("{} {}", device, failure)));
    }
}

/// Check every table of the set against ngspice operating points off the grid and with delvto shifts
pub fn verify_tables(tables: &TableSet, runs: &Path, progress: bool) -> Result<TablesReport> {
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
    compare(&plans, &results, &mut report);
    if progress {
        eprintln!(
            "verify tables: {} of {} comparisons within bounds, {} shift orders right, {} not checked",
            report.rows.iter().filter(|row| row.passed()).count(),
            report.rows.len(),
            report.moves.iter().filter(|shift| shift.ordered()).count(),
            report.failures.len()
        );
    }
    Ok(report)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::table::{build, QUANTITIES};

    fn row(device: &str, quantity: Quantity, table: f64, ngspice: f64) -> Comparison {
        Comparison {
            device: device.to_string(),
            point: "test",
            bias: [1.0, 1.0, 0.0],
            shift: 0.0,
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
        println!("shifted current: share of its own value, then the floor");
        inside_and_past(Quantity::ShiftedCurrent, -50e-6, 1.5e-6);
        inside_and_past(Quantity::ShiftedCurrent, 0.2e-6, 10e-9);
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

    #[test]
    fn shift_point_nominal_current_takes_its_own_bound() {
        let plans = vec![plan(&made_up_table("sky130_fd_pr__nfet_01v8")).unwrap()];
        let table = &plans[0].table;

        // answer every step with the table's own current
        let results: Vec<Vec<Sample>> = steps()
            .into_iter()
            .map(|step| {
                let (own, shift) = match step {
                    Step::On => ([SUPPLY, SUPPLY, 0.0], 0.0),
                    Step::Point(k) => (plans[0].points[k].own, 0.0),
                    Step::Shift(k, j) => (plans[0].shifted[k].own, SIGNS[j] * SHIFT),
                };
                let bias = Bias { name: "step", own };
                let current = table.evaluate(bias.terminals(table.polarity), Some(&gate_shift(shift))).unwrap().current;
                vec![Sample { current, delvto: shift, ..Default::default() }]
            })
            .collect();
        let mut report = TablesReport::default();
        compare(&plans, &results, &mut report);
        assert!(report.failures.is_empty(), "{:?}", report.failures);
        let on_current = report.devices[0].on_current;

        println!("every nominal current row is bounded by its own ngspice value");
        let currents: Vec<&Comparison> = report.rows.iter().filter(|row| row.quantity == Quantity::Current).collect();
        assert_eq!(currents.len(), POINTS.len() + SHIFT_POINTS.len());
        for row in &currents {
            println!("  {:28} shift {:+.0} mV  ngspice {:.4e} A  bound {:.4e} A", row.point, row.shift * 1e3, row.ngspice, row.bound);
            assert_eq!(row.shift, 0.0);
            assert_eq!(row.bound, bound(row.ngspice, CURRENT_SHARE, CURRENT_FLOOR));
            assert!(row.bound <= CURRENT_SHARE * on_current, "no current bound is looser than the on-current share");
        }
        let nominal: Vec<&str> = currents[POINTS.len()..].iter().map(|row| row.point).collect();
        assert_eq!(nominal, SHIFT_POINTS.map(|point| point.0), "each shift point has its nominal row");

        println!("the shifted rows keep their own share and floor");
        for row in report.rows.iter().filter(|row| row.quantity == Quantity::ShiftedCurrent) {
            assert_eq!(row.bound, bound(row.ngspice, SHIFTED_SHARE, SHIFTED_FLOOR));
        }
    }

    #[test]
    fn worst_is_picked_in_either_order() {
        let small = row("a", Quantity::GateCharge, 1.01e-15, 1e-15);
        let large = row("a", Quantity::GateCharge, 1.04e-15, 1e-15);
        let other = row("b", Quantity::GateCharge, 1.0e-15, 1e-15);
        for rows in [
            vec![small.clone(), large.clone(), other.clone()],
            vec![other.clone(), large.clone(), small.clone()],
        ] {
            let report = TablesReport {
                rows,
                ..Default::default()
            };
            let worst = report.worst();
            println!("worst of {} rows: {} entries", report.rows.len(), worst.len());
            assert_eq!(worst.len(), 2);
            assert_eq!(worst[0], &large);
            assert_eq!(worst[1], &other);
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
        let mut shifted = row("pfet_a", Quantity::ShiftedCurrent, 1.05e-6, 1e-6);
        shifted.shift = SHIFT;
        assert!(!shifted.passed(), "the shifted row misses its bound");
        assert_eq!(shifted.item(), "shift/pfet_a/test/plus");
        let moved = |ngspice: [f64; 3]| ShiftMove { device: "pfet_a".to_string(), polarity: Polarity::P, point: "test", ngspice, table: ngspice };
        let report = TablesReport {
            devices: vec![DeviceSummary { device: "pfet_a".to_string(), threshold: -0.4, on_current: 1e-4, delvto: 0.0 }],
            rows: vec![row("pfet_a", Quantity::GateCharge, 1e-15, 1e-15), shifted],
            moves: vec![moved([8e-6, 10e-6, 12e-6])],
            ..Default::default()
        };
        let list = |text: &str| Pending::parse(text).unwrap();

        println!("a listed miss is a note");
        let notes = report.judge(&list("own:verify-tables:shift/pfet_*  misses by the mobility term here (at most 1.67 of its bound)\n")).unwrap();
        assert_eq!(notes.len(), 1);
        assert!(notes[0].contains("shift/pfet_a/test/plus"), "{}", notes[0]);

        println!("a listed miss past its row's ceiling fails, as does one listed with no ceiling");
        println!("  the miss is {:.4} of its bound", report.rows[1].ratio());
        let past = report.judge(&list("own:verify-tables:shift/pfet_*  misses by the mobility term here (at most 1.66 of its bound)\n")).unwrap_err();
        assert!(format!("{:#}", past).contains("past its row's ceiling of 1.66"), "{:#}", past);
        let bare = report.judge(&list("own:verify-tables:shift/pfet_*  misses by the mobility term here\n")).unwrap_err();
        assert!(format!("{:#}", bare).contains("gives no ceiling"), "{:#}", bare);

        println!("an unlisted miss fails, as does a row listed for another check");
        let error = report.judge(&list("own:verify-constraints:shift/pfet_*  listed under another check\n")).unwrap_err();
        assert!(format!("{:#}", error).contains("shift/pfet_a/test/plus"));

        println!("a row that lists nothing that misses fails");
        let text = "own:verify-tables:shift/pfet_*  misses by the mobility term here (at most 1.67 of its bound)\nown:verify-tables:Q_G/*  lists nothing at all\n";
        assert!(format!("{:#}", report.judge(&list(text)).unwrap_err()).contains("Q_G/*"));

        println!("a shift that moves the wrong way in ngspice fails, listed or not");
        let mut wrong = report.clone();
        wrong.moves = vec![moved([12e-6, 10e-6, 8e-6])];
        assert!(wrong.judge(&list("own:verify-tables:shift/pfet_*  misses by the mobility term here (at most 1.67 of its bound)\n")).is_err());

        println!("a report with no devices, no comparisons, no moves or a failure fails");
        let text = "own:verify-tables:shift/pfet_*  misses by the mobility term here (at most 1.67 of its bound)\n";
        for broken in 0..4 {
            let mut report = report.clone();
            match broken {
                0 => report.devices.clear(),
                1 => report.rows.clear(),
                2 => report.moves.clear(),
                _ => report.failures.push("ngspice wrote no operating point".to_string()),
            }
            let error = report.judge(&list(text)).unwrap_err();
            println!("  {:#}", error);
        }
    }

    #[test]
    fn shift_order_per_polarity() {
        let mut n = ShiftMove {
            device: "n".to_string(),
            polarity: Polarity::N,
            point: "test",
            ngspice: [12e-6, 10e-6, 8e-6],
            table: [12e-6, 10e-6, 8e-6],
        };
        assert!(n.ordered());
        n.ngspice = [8e-6, 10e-6, 12e-6];
        assert!(!n.ordered(), "an n device made stronger by a positive shift fails");
        n.ngspice = [10e-6, 10e-6, 10e-6];
        assert!(!n.ordered(), "a shift that does not move the current fails");
        let mut p = ShiftMove {
            polarity: Polarity::P,
            ngspice: [-8e-6, -10e-6, -12e-6],
            ..n.clone()
        };
        assert!(p.ordered());
        p.ngspice = [-12e-6, -10e-6, -8e-6];
        assert!(!p.ordered(), "a p device made weaker by a positive shift fails");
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
        report.moves.push(ShiftMove {
            device: "d".to_string(),
            polarity: Polarity::N,
            point: "test",
            ngspice: [3e-6, 2e-6, 1e-6],
            table: [3e-6, 2e-6, 1e-6],
        });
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
                for shift in [-SHIFT, SHIFT] {
                    distances.push(distance_to_line(&GRID.gate, gate - shift));
                }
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
        ];
        let plans: Vec<Plan> = tables.iter().map(|table| plan(table).unwrap()).collect();
        let text = check_deck(&plans).expect("the kit's model library is needed for this test");
        let count = |needle: &str| text.lines().filter(|line| line.trim() == needle).count();
        println!("deck of {} lines for {} steps", text.lines().count(), steps().len());
        assert_eq!(count("op"), steps().len());
        assert_eq!(steps().len(), 1 + POINTS.len() + 3 * SHIFT_POINTS.len());
        assert!(text.contains("let delvto1 = @m.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]"));
        assert!(text.contains("alter @m.x0.msky130_fd_pr__nfet_01v8[delvto] = delvto0 + 3.000000000e-2"));
        assert!(text.contains("alter @m.x1.msky130_fd_pr__pfet_01v8_hvt[delvto] = delvto1 - 3.000000000e-2"));
        assert!(text.contains("x1 d1 g1 0 b1 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15"));
        assert!(text.contains("alter vg1 = -1.800000000e0"), "the p gate is driven below its source");
        assert!(!text.contains("{{"));
    }

    #[test]
    fn two_devices_against_ngspice() {
        let keys = two_keys();
        let runs = std::env::temp_dir().join(format!("taildelay-verify-tables-{}", std::process::id()));
        println!("building tables of {} devices", keys.len());
        let tables = build(&keys, &runs, true).unwrap();
        let report = verify_tables(&tables, &runs, true).unwrap();
        println!("{}", report.markdown());
        assert!(report.failures.is_empty(), "{:?}", report.failures);
        assert_eq!(report.devices.len(), 2);
        assert_eq!(report.rows.len(), 2 * (POINTS.len() * 6 + SHIFT_POINTS.len() * 3));

        // require the tables themselves and the direction of delvto
        for row in report.rows.iter().filter(|row| row.quantity != Quantity::ShiftedCurrent) {
            assert!(row.passed(), "{} {} {} misses ngspice", row.device, row.point, row.quantity.name());
        }
        assert!(
            report.moves.iter().all(ShiftMove::ordered),
            "delvto did not move ngspice's current as expected"
        );

        // List a shifted point that misses instead of failing, since the gate shift is a model of delvto and
        // not delvto itself.
        let misses: Vec<&Comparison> = report.rows.iter().filter(|row| !row.passed()).collect();
        for miss in &misses {
            println!(
                "listed miss: {} {} at {:+.0} mV: table {:.4} µA, ngspice {:.4} µA, error {:.2} of its bound",
                miss.device,
                miss.point,
                miss.shift * 1e3,
                miss.table * 1e6,
                miss.ngspice * 1e6,
                miss.ratio()
            );
        }
        assert_eq!(report.passed(), misses.is_empty());

        println!("a flipped or doubled shift in the table misses ngspice");
        for factor in [-1.0, 2.0] {
            let missed = report
                .rows
                .iter()
                .filter(|row| row.quantity == Quantity::ShiftedCurrent)
                .filter(|row| {
                    let table = tables.tables.values().find(|table| table.key.label() == row.device).unwrap();
                    let bias = Bias {
                        name: row.point,
                        own: row.bias,
                    };
                    let wrong = table.evaluate(bias.terminals(table.polarity), Some(&gate_shift(factor * row.shift))).unwrap().current;
                    (wrong - row.ngspice).abs() > row.bound
                })
                .count();
            println!(
                "  shift times {}: {} of {} shifted points miss",
                factor,
                missed,
                4 * SHIFT_POINTS.len()
            );
            assert!(missed > 0);
        }
        std::fs::remove_dir_all(&runs).ok();
    }
}
