//! Response tables of the drain current to drawn parameters

use super::ratio::{nodes, ResponseTable, ShiftedDevice, BULK, DRAIN, GATE, STEPS};
use super::{Parameter, Response, Shift, Tables};
use crate::device::table::{device_lines, saved, DeviceTable, TableSet};
use crate::netlist::{DeviceKey, Polarity};
use crate::spice::{deck, raw, runner};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::Path;
use std::sync::Arc;

/// Currents under this, or of opposite signs, give no log ratio; such a node takes its neighbour's
pub const RATIO_FLOOR: f64 = 1e-14;

const MAGIC: &str = "TAILDELAY-RESPONSE-5";

/// Whether the kit draws several parameters of the model at once, so that a device's shifts are taken
/// together from a joint sweep instead of from one response table each
pub fn joint(model: &str) -> bool {
    super::drawn(model).map(|drawn| drawn.len() > 1).unwrap_or(false)
}

impl Tables {
    /// Prepare one instance's shifts from its response tables; a model whose shifts are joint needs
    /// `shifted_joint` for any shift
    pub fn shifted(&self, key: &DeviceKey, shift: Shift) -> Result<ShiftedDevice> {
        if joint(&key.model) && !shift.is_zero() {
            bail!("{} moves several drawn parameters at once and needs a joint response for {:?}", key.label(), shift);
        }
        let mut sum: Option<Vec<f32>> = None;
        for response in Response::ALL {
            let value = shift.get(response);
            if value == 0.0 {
                continue;
            }
            let table = self
                .responses
                .get(&(key.clone(), response))
                .with_context(|| format!("{} has no {} response table", key.label(), response.name()))?;
            let ratio = table.at(value)?;
            match sum.as_mut() {
                None => sum = Some(ratio),
                Some(total) => total.iter_mut().zip(&ratio).for_each(|(a, b)| *a += *b),
            }
        }
        Ok(ShiftedDevice { shift, ratio: sum })
    }

    /// Prepare one instance's shifts with the log ratio of its joint sweep
    pub fn shifted_joint(&self, key: &DeviceKey, shift: Shift, ratio: Vec<f32>) -> Result<ShiftedDevice> {
        if ratio.len() != nodes() {
            bail!("joint response of {} has {} values of {}", key.label(), ratio.len(), nodes());
        }
        if ratio.iter().any(|value| !value.is_finite()) {
            bail!("joint response of {} holds a value that is not finite", key.label());
        }
        Ok(ShiftedDevice { shift, ratio: Some(ratio) })
    }
}

/// The devices whose nominal current a joint deck sweeps beside its requests, each once
fn nominal_copies(requests: &[(DeviceKey, Shift)]) -> Vec<DeviceKey> {
    let mut out: Vec<DeviceKey> = Vec::new();
    for (key, _) in requests {
        if !out.contains(key) {
            out.push(key.clone());
        }
    }
    out
}

/// The deck that sweeps each request once over the response grid, every drawn parameter of the device
/// moved on its own model card by the request's shift, as the kit draws it, and after the requests an
/// unshifted copy of each device among them
pub fn joint_deck(requests: &[(DeviceKey, Shift)]) -> Result<String> {
    let models = runner::model_library()?;
    let mut keys: Vec<DeviceKey> = requests.iter().map(|(key, _)| key.clone()).collect();
    keys.extend(nominal_copies(requests));
    let mut lines = vec![current_saves(&keys)];
    for (index, (key, shift)) in requests.iter().enumerate() {
        for (slot, parameter) in super::drawn(&key.model)?.iter().enumerate() {
            let handle = parameter_handle(&format!("x{}", index), key, *parameter)?;
            let value = shift.get(parameter.response());
            let nominal = format!("nominal{}_{}", index, slot);
            lines.push(format!("let {} = {}", nominal, handle.name));
            lines.push(handle.set(&nominal, value));
        }
    }
    bulk_sweeps(&mut lines, "joint");
    let mut values = BTreeMap::new();
    values.insert("models", models.display().to_string());
    values.insert("devices", device_lines(&keys));
    values.insert("sweeps", lines.join("\n"));
    deck::render(deck::RESPONSE_SWEEP, &values)
}

/// The log ratio of each request on the response grid, from one ngspice deck in `folder`: ngspice's current
/// with every drawn parameter shifted over the main table's current at the gate moved by the threshold
/// shift (`vth0` for special_nfet_01v8), taken as `node_ratio` does, so that a sample's parameters act
/// together as in the kit's Monte Carlo
pub fn joint_ratios(requests: &[(DeviceKey, Shift)], tables: &TableSet, folder: &Path) -> Result<Vec<Vec<f32>>> {
    use crate::spice::cache;
    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("clearing {}", folder.display()))?;
    }

    // cache each request under its own deck, the main tables it is taken against and the models
    let models = cache::model_files(&runner::model_library()?, "tt")?;
    let base = cache::key(&format!("{}\n{}", JOINT_MAGIC, tables.key), &runner::version_line()?, &models)?;
    let paths: Vec<std::path::PathBuf> = requests
        .iter()
        .map(|request| {
            let deck_text = joint_deck(std::slice::from_ref(request))?;
            Ok(cache::folder().join(format!("joint-{}.bin", cache::key(&format!("{}\n{}", base, deck_text), "", &[])?)))
        })
        .collect::<Result<_>>()?;
    let missing: Vec<usize> = (0..requests.len()).filter(|&index| !paths[index].exists()).collect();

    // sweep the missing ones, split over the workers, one deck and folder each
    let wanted: Vec<(DeviceKey, Shift)> = missing.iter().map(|&index| requests[index].clone()).collect();
    let parts: Vec<Vec<Vec<f32>>> = wanted
        .par_chunks(JOINT_CHUNK)
        .enumerate()
        .map(|(part, chunk)| joint_part(chunk, &tables.tables, &folder.join(format!("part{}", part))))
        .collect::<Result<_>>()?;
    for (&index, ratio) in missing.iter().zip(parts.into_iter().flatten()) {
        let bytes: Vec<u8> = ratio.iter().flat_map(|value| value.to_le_bytes()).collect();
        cache::write_atomic(&paths[index], &cache::frame(JOINT_MAGIC, &bytes))?;
    }
    std::fs::remove_dir_all(folder).ok();

    // read every request back; a damaged file is an error
    paths
        .iter()
        .map(|path| {
            let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
            let payload = cache::unframe(JOINT_MAGIC, &bytes, path)?;
            if payload.len() != 4 * nodes() {
                bail!("cache file {} holds {} bytes, not a joint response", path.display(), payload.len());
            }
            let ratio: Vec<f32> = payload.chunks_exact(4).map(|chunk| f32::from_le_bytes(chunk.try_into().unwrap())).collect();
            if ratio.iter().any(|value| !value.is_finite()) {
                bail!("cache file {} holds a value that is not finite", path.display());
            }
            Ok(ratio)
        })
        .collect()
}

const JOINT_MAGIC: &str = "TAILDELAY-JOINT-2";

/// Requests in one joint deck; each deck pays a model load, and its sweep time grows with its devices
const JOINT_CHUNK: usize = 16;

fn joint_part(requests: &[(DeviceKey, Shift)], tables: &BTreeMap<DeviceKey, Arc<DeviceTable>>, folder: &Path) -> Result<Vec<Vec<f32>>> {
    runner::run(&joint_deck(requests)?, folder, "joint")?;
    let per_slice = GATE.count * DRAIN.count();
    let copies = nominal_copies(requests);
    let mut out: Vec<Vec<f32>> = requests.iter().map(|_| vec![0.0; nodes()]).collect();
    for b in 0..BULK.count() {
        let plots = read_bulk(folder, "joint", b)?;
        for (index, (key, shift)) in requests.iter().enumerate() {
            let table = tables.get(key).with_context(|| format!("no main table for {}", key.label()))?;
            let p = key.polarity().sign();
            let column = currents(&plots, &saved(index, key, "id"))?;
            let copy = requests.len() + copies.iter().position(|copy| copy == key).expect("every request has its copy");
            let nominal = currents(&plots, &saved(copy, key, "id"))?;
            let mut slice = vec![f64::NAN; per_slice];
            for d in 0..DRAIN.count() {
                for g in 0..GATE.count {
                    let point = d * GATE.count + g;
                    let node = [GATE.value(g), DRAIN.value(d), BULK.value(b)];
                    let at = [node[0] - p * shift.delvto, node[1], node[2]];
                    slice[point] = node_ratio(table, p * column[point], p * nominal[point], node, at);
                }
            }
            fill(&mut slice);
            for (target, value) in out[index][b * per_slice..(b + 1) * per_slice].iter_mut().zip(&slice) {
                *target = *value as f32;
            }
        }
    }
    Ok(out)
}

/// The bin of a special_nfet_01v8 instance's model card, as ngspice picks it: lmin <= L < lmax and
/// wmin <= W < wmax in metres, from the kit's typical model file
pub fn special_bin(key: &DeviceKey) -> Result<String> {
    let path = runner::pdk_root()?.join("libs.ref/sky130_fd_pr/spice").join(format!("{}__tt.pm3.spice", key.model));
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    pick_bin(&text, key).with_context(|| format!("in {}", path.display()))
}

fn pick_bin(text: &str, key: &DeviceKey) -> Result<String> {
    let (w, l) = (key.w_um() * 1e-6, key.l_um() * 1e-6);
    let prefix = format!("{}__model.", key.model);
    let mut found = Vec::new();
    let mut lines = text.lines().peekable();
    while let Some(line) = lines.next() {
        let mut words = line.split_whitespace();
        if words.next() != Some(".model") {
            continue;
        }
        let Some(name) = words.next().filter(|name| name.starts_with(&prefix)) else { continue };
        let mut limits = BTreeMap::new();
        while let Some(next) = lines.peek() {
            // comment lines may sit between a card's continuation lines
            let trimmed = next.trim_start();
            if trimmed.starts_with('*') || trimmed.is_empty() {
                lines.next();
                continue;
            }
            if !trimmed.starts_with('+') {
                break;
            }
            let body = next.trim_start().trim_start_matches('+').replace('=', " = ");
            let words: Vec<&str> = body.split_whitespace().collect();
            for triple in words.windows(3) {
                if triple[1] == "=" && ["lmin", "lmax", "wmin", "wmax"].contains(&triple[0]) {
                    let value: f64 = triple[2].parse().with_context(|| format!("{} of {} reads {}", triple[0], name, triple[2]))?;
                    limits.insert(triple[0].to_string(), value);
                }
            }
            lines.next();
        }
        if limits.len() != 4 {
            bail!("model {} gives {} of its four size limits", name, limits.len());
        }
        if l >= limits["lmin"] && l < limits["lmax"] && w >= limits["wmin"] && w < limits["wmax"] {
            found.push(name.trim_start_matches(&format!("{}__", key.model)).to_string());
        }
    }
    match found.as_slice() {
        [one] => Ok(one.clone()),
        [] => bail!("no model bin of {} holds W {} um, L {} um", key.model, key.w_um(), key.l_um()),
        _ => bail!("{} model bins of {} hold W {} um, L {} um", found.len(), key.model, key.w_um(), key.l_um()),
    }
}

/// How a deck names and moves one drawn parameter of the device under test number `index`
pub struct Handle {
    /// the ngspice expression of the parameter
    pub name: String,
    /// the command that moves it: `alter` for an instance parameter, `altermod` for a model card's
    pub command: &'static str,
    /// the shift multiplies the nominal value instead of adding to it
    pub relative: bool,
}

impl Handle {
    /// The parameter's value at a shift from the nominal held in the vector `nominal`
    pub fn moved(&self, nominal: &str, value: f64) -> String {
        if value == 0.0 {
            nominal.to_string()
        } else if self.relative {
            format!("{} * {}", nominal, deck::number(1.0 + value))
        } else {
            format!("{} + {}", nominal, deck::number(value))
        }
    }

    /// The command that sets the parameter to its nominal moved by a shift
    pub fn set(&self, nominal: &str, value: f64) -> String {
        format!("{} {} = {}", self.command, self.name, self.moved(nominal, value))
    }
}

/// The save command of every device's drain current
fn current_saves(keys: &[DeviceKey]) -> String {
    let saves: Vec<String> = keys
        .iter()
        .enumerate()
        .map(|(index, key)| saved(index, key, "id").trim_start_matches("i(").trim_end_matches(')').to_string())
        .collect();
    format!("save {}", saves.join(" "))
}

/// Nested V_GS, V_DS sweeps of the response grid at each V_BS, one for each segment of the drain nodes,
/// written to STEM_bulkN_segmentK.raw
fn bulk_sweeps(lines: &mut Vec<String>, stem: &str) {
    for b in 0..BULK.count() {
        lines.push(format!("alter vb {}", deck::number(BULK.value(b))));
        for (k, segment) in DRAIN.segments.iter().enumerate() {
            lines.push(format!(
                "dc vg {} {} {} vd {} {} {}",
                deck::number(GATE.start),
                deck::number(GATE.end()),
                deck::number(GATE.step),
                deck::number(segment.start),
                deck::number(segment.end()),
                deck::number(segment.step)
            ));
            lines.push(format!("write {}_bulk{}_segment{}.raw", stem, b, k));
            lines.push("destroy all".to_string());
        }
    }
}

/// The plots of one V_BS node, one per drain segment, each checked for its point count
fn read_bulk(folder: &Path, stem: &str, b: usize) -> Result<Vec<raw::Plot>> {
    let mut out = Vec::new();
    for (k, segment) in DRAIN.segments.iter().enumerate() {
        let path = folder.join(format!("{}_bulk{}_segment{}.raw", stem, b, k));
        let plot = raw::read(&path)?.pop().with_context(|| format!("{} is empty", path.display()))?;
        if plot.points != GATE.count * segment.count {
            bail!("{} has {} points of {}", path.display(), plot.points, GATE.count * segment.count);
        }
        out.push(plot);
    }
    Ok(out)
}

/// One saved current over a V_BS node's [drain][gate] slice, the segments in drain order
fn currents(plots: &[raw::Plot], name: &str) -> Result<Vec<f64>> {
    let mut out = Vec::with_capacity(GATE.count * DRAIN.count());
    for plot in plots {
        out.extend_from_slice(plot.vector(name)?);
    }
    Ok(out)
}

/// The ngspice handle of a drawn parameter, applied through `response`: delvto on the instance, voff and
/// toxe on the instance's own model card
pub fn handle(prefix: &str, key: &DeviceKey, response: Response) -> Result<Handle> {
    Ok(match response {
        Response::Delvto => Handle { name: format!("@m.{}.m{}[delvto]", prefix, key.model), command: "alter", relative: false },
        Response::Voff | Response::Toxe => {
            let bin = special_bin(key)?;
            Handle {
                name: format!("@{}:{}__{}[{}]", prefix, key.model, bin, response.name()),
                command: "altermod",
                relative: response == Response::Toxe,
            }
        }
    })
}

/// The ngspice handle of a drawn parameter as the kit draws it: delvto on the instance, vth0, voff and toxe
/// on the instance's own model card
pub fn parameter_handle(prefix: &str, key: &DeviceKey, parameter: Parameter) -> Result<Handle> {
    Ok(match parameter {
        Parameter::Delvto => handle(prefix, key, Response::Delvto)?,
        Parameter::Vth0 | Parameter::Voff | Parameter::Toxe => Handle {
            name: format!("@{}:{}__{}[{}]", prefix, key.model, special_bin(key)?, parameter.name()),
            command: "altermod",
            relative: parameter == Parameter::Toxe,
        },
    })
}

/// The deck that sweeps one response of a set of devices at every step
pub fn response_deck(keys: &[DeviceKey], response: Response) -> Result<String> {
    let models = runner::model_library()?;
    let mut lines = vec![current_saves(&keys)];
    let mut handles = Vec::new();
    for (index, key) in keys.iter().enumerate() {
        let parameter = range_parameter(key, response)?;
        let sigma = super::sigma(key, parameter)?;
        let handle = handle(&format!("x{}", index), key, response)?;
        lines.push(format!("let nominal{} = {}", index, handle.name));
        handles.push((handle, sigma));
    }
    bulk_sweeps(&mut lines, "nominal");
    for (k, step) in STEPS.iter().enumerate() {
        for (index, (handle, sigma)) in handles.iter().enumerate() {
            lines.push(handle.set(&format!("nominal{}", index), step * sigma));
        }
        bulk_sweeps(&mut lines, &format!("step{}", k));
    }
    let mut values = BTreeMap::new();
    values.insert("models", models.display().to_string());
    values.insert("devices", device_lines(keys));
    values.insert("sweeps", lines.join("\n"));
    deck::render(deck::RESPONSE_SWEEP, &values)
}

/// The drawn parameter whose sigma sets the range of a response table of this device
pub fn range_parameter(key: &DeviceKey, response: Response) -> Result<Parameter> {
    super::responses(&key.model)?
        .into_iter()
        .find(|(found, _)| *found == response)
        .map(|(_, parameter)| parameter)
        .with_context(|| format!("the kit draws nothing of {} that moves {}", key.label(), response.name()))
}

/// Read one swept response deck's output into tables, one per device
pub fn assemble(keys: &[DeviceKey], tables: &BTreeMap<DeviceKey, Arc<DeviceTable>>, response: Response, folder: &Path) -> Result<Vec<ResponseTable>> {
    let per_slice = GATE.count * DRAIN.count();
    let n = nodes();
    let mut ratios: Vec<Vec<f32>> = keys.iter().map(|_| vec![0.0; STEPS.len() * n]).collect();
    let mut sigmas = Vec::new();
    for key in keys {
        sigmas.push(super::sigma(key, range_parameter(key, response)?)?);
    }

    // read the unshifted sweep of every device at every V_BS node once
    let mut nominals = Vec::new();
    for b in 0..BULK.count() {
        let plots = read_bulk(folder, "nominal", b)?;
        nominals.push(keys.iter().enumerate().map(|(index, key)| currents(&plots, &saved(index, key, "id"))).collect::<Result<Vec<_>>>()?);
    }
    for (k, step) in STEPS.iter().enumerate() {
        for b in 0..BULK.count() {
            let plots = read_bulk(folder, &format!("step{}", k), b)?;
            for (index, key) in keys.iter().enumerate() {
                let table = tables.get(key).with_context(|| format!("no main table for {}", key.label()))?;
                let p = key.polarity().sign();
                let column = currents(&plots, &saved(index, key, "id"))?;
                let nominal = &nominals[b][index];
                let value = step * sigmas[index];
                let mut slice = vec![f64::NAN; per_slice];
                for d in 0..DRAIN.count() {
                    for g in 0..GATE.count {
                        // the nested sweep runs the gate fastest
                        let point = d * GATE.count + g;
                        let node = [GATE.value(g), DRAIN.value(d), BULK.value(b)];
                        let at = match response {
                            Response::Delvto => [node[0] - p * value, node[1], node[2]],
                            Response::Voff | Response::Toxe => node,
                        };
                        slice[point] = node_ratio(table, p * column[point], p * nominal[point], node, at);
                    }
                }
                fill(&mut slice);
                let base = k * n + b * per_slice;
                for (target, value) in ratios[index][base..base + per_slice].iter_mut().zip(&slice) {
                    *target = *value as f32;
                }
            }
        }
    }
    keys.iter()
        .zip(ratios)
        .zip(sigmas)
        .map(|((key, ratio), sigma)| ResponseTable::new(key.clone(), response, sigma, ratio))
        .collect()
}

/// The log ratio at one node: ngspice's shifted current over its unshifted current, moved onto the main table
/// by the main table's own ratio between the node and the lookup that the solver makes under the shift (the
/// gate moved by the threshold shift). At a node of the main grid this is the shifted current over the main
/// table at that lookup. Off the main grid the main table's own error at the node stays out of the ratio,
/// which would otherwise carry it, whole, into the change of current under every shift.
pub fn node_ratio(table: &DeviceTable, shifted: f64, nominal: f64, node: [f64; 3], at: [f64; 3]) -> f64 {
    match (table.lookup(node), table.lookup(at)) {
        (Some((main, _)), Some((moved, _))) => log_ratio(shifted, nominal) + log_ratio(main[0], moved[0]),
        _ => f64::NAN,
    }
}

/// ln(shifted / reference), or NaN where either is under the floor or the two differ in sign
pub fn log_ratio(shifted: f64, reference: f64) -> f64 {
    if shifted.abs() < RATIO_FLOOR || reference.abs() < RATIO_FLOOR || shifted.signum() != reference.signum() {
        return f64::NAN;
    }
    (shifted / reference).ln()
}

/// Fill the nodes without a ratio on one [drain][gate] slice: V_DS = 0 takes the next drain node, then each
/// gap on a gate line takes its nearest node with a ratio, and a line with none is zero
pub fn fill(slice: &mut [f64]) {
    let (ng, nd) = (GATE.count, DRAIN.count());
    for g in 0..ng {
        if slice[g].is_nan() {
            slice[g] = slice[ng + g];
        }
    }
    for d in 0..nd {
        let line = &mut slice[d * ng..(d + 1) * ng];
        let known: Vec<usize> = (0..ng).filter(|&g| !line[g].is_nan()).collect();
        if known.is_empty() {
            line.iter_mut().for_each(|value| *value = 0.0);
            continue;
        }
        for g in 0..ng {
            if line[g].is_nan() {
                let nearest = *known.iter().min_by_key(|&&k| (k as isize - g as isize).unsigned_abs()).unwrap();
                line[g] = line[nearest];
            }
        }
    }
}

/// Cache key of one device's response table: its deck, the models and the main table's own cache name. The
/// main table's folder stays out of it, so a cache folder moved elsewhere keeps its responses.
fn response_key(main: &Path, deck_text: &str, version: &str, models: &[std::path::PathBuf]) -> Result<String> {
    let name = main.file_name().and_then(|name| name.to_str()).with_context(|| format!("{} has no file name", main.display()))?;
    crate::spice::cache::key(&format!("{}\n{}\n{}", MAGIC, name, deck_text), version, models)
}

/// Build or load the response tables of these devices; each (device, response) is cached under the key of
/// the deck that would sweep it alone, and the missing ones are swept together, one deck per response
pub fn build(
    keys: &[DeviceKey],
    tables: &BTreeMap<DeviceKey, Arc<DeviceTable>>,
    main_paths: &BTreeMap<DeviceKey, std::path::PathBuf>,
    runs: &Path,
    version: &str,
    progress: bool,
) -> Result<BTreeMap<(DeviceKey, Response), Arc<ResponseTable>>> {
    use crate::spice::cache;
    let models = cache::model_files(&runner::model_library()?, "tt")?;
    let mut out = BTreeMap::new();
    for response in Response::ALL {
        let wanted: Vec<DeviceKey> = keys.iter().filter(|key| !joint(&key.model) && range_parameter(key, response).is_ok()).cloned().collect();
        if wanted.is_empty() {
            continue;
        }
        let mut paths = BTreeMap::new();
        for key in &wanted {
            // the main table's cache key is part of this one, since the ratio is taken against it
            let deck_text = response_deck(std::slice::from_ref(key), response)?;
            let main = main_paths.get(key).with_context(|| format!("no main table path for {}", key.label()))?;
            paths.insert(key.clone(), cache::folder().join(format!("response-{}.bin", response_key(main, &deck_text, version, &models)?)));
        }
        let missing: Vec<DeviceKey> = wanted.iter().filter(|key| !paths[*key].exists()).cloned().collect();
        if !missing.is_empty() {
            if progress {
                eprintln!("tables: sweeping the {} response of {} devices at {} shifts in ngspice", response.name(), missing.len(), STEPS.len());
            }
            let started = std::time::Instant::now();
            // one deck a device, as for the main tables
            missing.par_iter().enumerate().try_for_each(|(number, key)| -> Result<()> {
                let set = std::slice::from_ref(key);
                let folder = runs.join(format!("response-{}-{}", response.name(), number));
                if folder.exists() {
                    std::fs::remove_dir_all(&folder)?;
                }
                runner::run(&response_deck(set, response)?, &folder, "response")?;
                for table in assemble(set, tables, response, &folder)? {
                    cache::write_atomic(&paths[&table.key], &cache::frame(MAGIC, &encode(&table)))?;
                }
                std::fs::remove_dir_all(&folder).ok();
                Ok(())
            })?;
            if progress {
                eprintln!("tables: {} response swept in {:.1} s", response.name(), started.elapsed().as_secs_f64());
            }
        }
        for key in &wanted {
            let path = &paths[key];
            let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
            let table = decode(cache::unframe(MAGIC, &bytes, path)?, path)?;
            if table.key != *key || table.response != response {
                bail!("cache file {} holds another response than its deck", path.display());
            }
            out.insert((key.clone(), response), Arc::new(table));
        }
    }
    Ok(out)
}

fn encode(table: &ResponseTable) -> Vec<u8> {
    let mut out = Vec::new();
    let name = table.key.model.as_bytes();
    out.extend_from_slice(&(name.len() as u64).to_le_bytes());
    out.extend_from_slice(name);
    out.extend_from_slice(&table.key.w_nm.to_le_bytes());
    out.extend_from_slice(&table.key.l_nm.to_le_bytes());
    let kind = Response::ALL.iter().position(|r| *r == table.response).unwrap() as u64;
    out.extend_from_slice(&kind.to_le_bytes());
    out.extend_from_slice(&table.sigma.to_le_bytes());
    out.extend_from_slice(&(table.ratio.len() as u64).to_le_bytes());
    for value in &table.ratio {
        out.extend_from_slice(&value.to_le_bytes());
    }
    out
}

fn decode(bytes: &[u8], path: &Path) -> Result<ResponseTable> {
    let mut at = 0usize;
    let mut take = |count: usize| -> Result<&[u8]> {
        if at + count > bytes.len() {
            bail!("cache file {} ends early", path.display());
        }
        at += count;
        Ok(&bytes[at - count..at])
    };
    let length = u64::from_le_bytes(take(8)?.try_into().unwrap()) as usize;
    let model = String::from_utf8(take(length)?.to_vec()).context("model name")?;
    let w_nm = u32::from_le_bytes(take(4)?.try_into().unwrap());
    let l_nm = u32::from_le_bytes(take(4)?.try_into().unwrap());
    let kind = u64::from_le_bytes(take(8)?.try_into().unwrap()) as usize;
    let response = *Response::ALL.get(kind).with_context(|| format!("cache file {} names response {}", path.display(), kind))?;
    let sigma = f64::from_le_bytes(take(8)?.try_into().unwrap());
    let count = u64::from_le_bytes(take(8)?.try_into().unwrap()) as usize;
    let mut ratio = Vec::with_capacity(count);
    for _ in 0..count {
        ratio.push(f32::from_le_bytes(take(4)?.try_into().unwrap()));
    }
    if at != bytes.len() {
        bail!("cache file {} has {} bytes past its table", path.display(), bytes.len() - at);
    }
    ResponseTable::new(DeviceKey { model, w_nm, l_nm }, response, sigma, ratio)
}

/// Which polarity a response moves a device towards at a positive shift: delvto weakens an n device and
/// strengthens a p device; voff and toxe of special_nfet_01v8 weaken it
pub fn weakens(polarity: Polarity, response: Response) -> bool {
    match response {
        Response::Delvto => polarity == Polarity::N,
        Response::Voff | Response::Toxe => true,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn response_key_follows_the_main_table_not_its_folder() {
        let deck = "* response deck\n";
        println!("the same main table in two cache folders, and another main table");
        let here = response_key(Path::new("/cache/one/table-abc.bin"), deck, "ngspice-45", &[]).unwrap();
        let moved = response_key(Path::new("relative/two/table-abc.bin"), deck, "ngspice-45", &[]).unwrap();
        let other = response_key(Path::new("/cache/one/table-abd.bin"), deck, "ngspice-45", &[]).unwrap();
        assert_eq!(here, moved);
        assert_ne!(here, other);
        assert_ne!(here, response_key(Path::new("/cache/one/table-abc.bin"), "* another deck\n", "ngspice-45", &[]).unwrap());
        println!("a main table path with no file name fails");
        assert!(response_key(Path::new("/"), deck, "ngspice-45", &[]).is_err());
    }

    const BINS: &str = "\
.model sky130_fd_pr__special_nfet_01v8__model.0 nmos
* Model Flag Parameters
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.9e-07 wmax = 4.2e-7
+ vth0 = 0.5
.model sky130_fd_pr__special_nfet_01v8__model.1 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.6e-07 wmax = 3.9e-7
";

    fn special(w_nm: u32) -> DeviceKey {
        DeviceKey { model: "sky130_fd_pr__special_nfet_01v8".to_string(), w_nm, l_nm: 150 }
    }

    #[test]
    fn bins_as_ngspice_picks_them() {
        assert_eq!(pick_bin(BINS, &special(360)).unwrap(), "model.1");
        // 0.39e-6 is 3.8999999999999997e-07 in floating point, under model.1's wmax, as ngspice found
        assert_eq!(pick_bin(BINS, &special(390)).unwrap(), "model.1");
        assert_eq!(pick_bin(BINS, &special(400)).unwrap(), "model.0");
        assert!(pick_bin(BINS, &special(500)).is_err());
        assert!(pick_bin(&BINS.replace("+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.6e-07", "+ lmin = 1.5e-07"), &special(360)).is_err());
    }

    fn table(values: [f32; 10]) -> ResponseTable {
        let n = nodes();
        let mut ratio = Vec::new();
        for value in values {
            ratio.extend(std::iter::repeat(value).take(n));
        }
        ResponseTable::new(special(360), Response::Voff, 0.03, ratio).unwrap()
    }

    #[test]
    fn ratios_and_fill() {
        assert!((log_ratio(2e-6, 1e-6) - 2f64.ln()).abs() < 1e-12);
        assert!(log_ratio(1e-15, 1e-6).is_nan());
        assert!(log_ratio(-1e-6, 1e-6).is_nan());
        let (ng, nd) = (GATE.count, DRAIN.count());
        let mut slice = vec![f64::NAN; ng * nd];
        // drain node 1 knows two gate nodes; drain node 3 knows one; the rest know none
        slice[ng + 10] = 0.5;
        slice[ng + 20] = -0.5;
        slice[3 * ng + 40] = 0.25;
        fill(&mut slice);
        assert_eq!(slice[10], 0.5, "V_DS = 0 takes the next drain node");
        assert_eq!(slice[ng], 0.5);
        assert_eq!(slice[ng + 16], -0.5);
        assert_eq!(slice[ng + ng - 1], -0.5);
        assert_eq!(slice[3 * ng], 0.25);
        assert_eq!(slice[2 * ng + 5], 0.0);
        assert!(slice.iter().all(|value| value.is_finite()));
    }

    #[test]
    fn garbled_tables_fail() {
        assert!(ResponseTable::new(special(360), Response::Voff, 0.03, vec![0.0; 7]).is_err());
        let mut bad = vec![0.0; STEPS.len() * nodes()];
        bad[5] = f32::NAN;
        assert!(ResponseTable::new(special(360), Response::Voff, 0.03, bad).is_err());
        let encoded = encode(&table([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]));
        let path = Path::new("x.bin");
        assert!(decode(&encoded, path).is_ok());
        assert!(decode(&encoded[..encoded.len() - 2], path).is_err());
    }

    #[test]
    fn special_shifts_need_a_joint_sweep() {
        let grid = crate::device::GRID;
        let data = vec![1e-6f32; grid.gate.count * grid.drain.count * grid.bulk.count * crate::device::table::QUANTITIES];
        let table = DeviceTable::new(special(360), grid, data, vec![1e-16; grid.junction.count], vec![1e-16; grid.junction.count], vec![0.0; grid.overlap.count]).unwrap();
        let key = table.key.clone();
        let mut tables = BTreeMap::new();
        tables.insert(key.clone(), Arc::new(table));
        let set = Tables { main: TableSet { tables, key: String::new(), from_cache: true, sweep_seconds: 0.0 }, responses: BTreeMap::new() };
        assert!(joint(&key.model));
        assert!(set.shifted(&key, Shift::default()).is_ok(), "no shift needs nothing");
        let shift = Shift { delvto: 0.01, voff: 0.02, toxe: 0.0 };
        let error = set.shifted(&key, shift).unwrap_err();
        println!("{}", error);
        assert!(set.shifted_joint(&key, shift, vec![0.1; nodes()]).is_ok());
        assert!(set.shifted_joint(&key, shift, vec![0.1; nodes() - 1]).is_err());
        let mut bad = vec![0.1; nodes()];
        bad[3] = f32::INFINITY;
        assert!(set.shifted_joint(&key, shift, bad).is_err());
        let nfet = DeviceKey { model: "sky130_fd_pr__nfet_01v8".to_string(), w_nm: 420, l_nm: 150 };
        assert!(!joint(&nfet.model));
    }

    #[test]
    fn responses_per_model() {
        assert!(range_parameter(&special(360), Response::Voff).is_ok());
        let nfet = DeviceKey { model: "sky130_fd_pr__nfet_01v8".to_string(), w_nm: 420, l_nm: 150 };
        assert_eq!(range_parameter(&nfet, Response::Delvto).unwrap(), Parameter::Delvto);
        assert!(range_parameter(&nfet, Response::Voff).is_err());
        assert_eq!(range_parameter(&special(360), Response::Delvto).unwrap(), Parameter::Vth0);
    }
}
