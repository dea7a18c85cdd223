//! Cell characterisation

use crate::arcs::constraint::{starting_axis, ConstraintSpec, ConstraintTable, Kind};
use crate::arcs::grid::{characterise_arc, first_grid, refine_constraint_grid, ArcTables, RefinedGrid, SideValue, LOAD_FIRST};
use crate::arcs::run::Setup;
use crate::arcs::{CellSpec, StorageSpec};
use crate::liberty::header::ConstraintLookup;
use crate::liberty::{self, Direction, Storage, Table, TestCell, TestPin, Timing};
use crate::sigma::{ArcKey, EarlyLate, SigmaSet};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// Everything measured on one cell
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellResult {
    pub name: String,
    pub area: f64,
    pub arcs: Vec<ArcResult>,
    /// pin: (rise, fall) in farads
    pub capacitance: BTreeMap<String, (f64, f64)>,
    pub constraints: Vec<ConstraintResult>,
    pub seconds: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ConstraintResult {
    pub pin: String,
    pub related: String,
    pub timing_type: String,
    pub tables: Vec<ConstraintTable>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcResult {
    pub related: String,
    pub pin: String,
    pub tables: ArcTables,
}

/// The written table of one edge of a described constraint; exactly one must match
pub fn find_table<'t>(tables: &'t [ConstraintLookup], cell: &str, spec: &ConstraintSpec, rising: bool) -> Result<&'t ConstraintLookup> {
    let found: Vec<&ConstraintLookup> = tables
        .iter()
        .filter(|table| {
            table.cell == cell
                && table.pin == spec.pin
                && table.related_pin == spec.related
                && table.timing_type == spec.timing_type
                && table.when == spec.when
                && table.rising == rising
        })
        .collect();
    match found.as_slice() {
        [table] => Ok(table),
        [] => bail!("the written library has no {} table of {} {}", if rising { "rise_constraint" } else { "fall_constraint" }, cell, spec.name()),
        _ => bail!("the written library has {} {} tables of {} {}", found.len(), if rising { "rise_constraint" } else { "fall_constraint" }, cell, spec.name()),
    }
}

/// The first, middle and last value of the starting axis, which CI bisects afresh in every table
pub fn fresh_axis() -> Vec<f64> {
    let start = starting_axis();
    vec![start[0], start[start.len() / 2], start[start.len() - 1]]
}

/// The position of a value on an axis, within the rounding of a written library
pub fn on_axis(axis: &[f64], value: f64) -> Option<usize> {
    axis.iter().position(|kept| (kept - value).abs() <= 1e-6 * value.abs())
}

/// The value of a point in a committed table on the same axes; None for a point with both slews on the first,
/// middle or last value of the starting axis, which is bisected afresh
pub fn committed_value(table: &ConstraintLookup, related: f64, constrained: f64, pulse: bool) -> Result<Option<f64>> {
    let on = on_axis;
    let fresh = fresh_axis();
    if on(&fresh, related).is_some() && (pulse || on(&fresh, constrained).is_some()) {
        return Ok(None);
    }
    let row = on(&table.index_1, related).with_context(|| format!("the committed table lacks the related slew {:.4} ps", related * 1e12))?;
    let column = if pulse {
        0
    } else {
        on(&table.index_2, constrained).with_context(|| format!("the committed table lacks the constrained slew {:.4} ps", constrained * 1e12))?
    };
    Ok(Some(table.values[row][column]))
}

pub fn characterise_cell(setup: &Setup, progress: bool) -> Result<CellResult> {
    characterise_cell_with(setup, None, progress)
}

/// Characterise a cell; with `committed`, the tables of the committed release library, every constraint point
/// off the first, middle and last value of the starting axis is taken from them
pub fn characterise_cell_with(setup: &Setup, committed: Option<&[ConstraintLookup]>, progress: bool) -> Result<CellResult> {
    let started = std::time::Instant::now();
    let spec = setup.spec;

    // input capacitance, charge over swing
    let mut capacitance = BTreeMap::new();
    for pin in &spec.pins {
        if let Some(levels) = &pin.capacitance {
            capacitance.insert(pin.name.clone(), setup.input_capacitance(&pin.name, levels)?);
        }
    }

    // delay and slew tables
    let mut arcs = Vec::new();
    for arc in &spec.arcs {
        let (slews, loads) = first_grid(spec);
        let tables = characterise_arc(setup, arc, slews, loads, progress)?;
        arcs.push(ArcResult { related: arc.related.clone(), pin: arc.pin.clone(), tables });
    }
    // constraints at the lightest load
    let mut constraints = Vec::new();
    for constraint in &spec.constraints {
        let mut tables = Vec::new();
        for rising in [true, false] {
            if constraint.plan(rising).is_none() {
                continue;
            }
            let (related, constrained) = constraint.grid(rising).with_context(|| spec.name.clone())?;
            let pulse = constrained.is_empty();
            // a table left out of the library has no committed values, so it is characterised at every point
            let kept = match committed {
                Some(tables) if constraint.left_out(rising).is_none() => Some(find_table(tables, &spec.name, constraint, rising).context("the committed release library")?),
                _ => None,
            };
            let take = |x: f64, y: f64| match kept {
                Some(table) => committed_value(table, x, y, pulse),
                None => Ok(None),
            };
            let table = setup
                .constraint_table(constraint, rising, &related, &constrained, LOAD_FIRST, Some(&take))
                .with_context(|| format!("{} {} {}", spec.name, constraint.name(), if rising { "rise" } else { "fall" }))?;
            if progress {
                let trials: usize = table.points.iter().flatten().map(|point| point.bisection.trials).sum();
                eprintln!(
                    "characterise: {} {} {}: {} points, {} from the committed library, {} trials, {:.1} s",
                    spec.name,
                    constraint.name(),
                    if rising { "rise" } else { "fall" },
                    table.points.iter().map(Vec::len).sum::<usize>(),
                    table.points.iter().flatten().filter(|point| point.committed).count(),
                    trials,
                    table.seconds
                );
            }
            tables.push(table);
        }
        constraints.push(ConstraintResult {
            pin: constraint.pin.clone(),
            related: constraint.related.clone(),
            timing_type: constraint.timing_type.clone(),
            tables,
        });
    }

    let area = crate::kit::cell_area(&spec.name)?;
    Ok(CellResult { name: spec.name.clone(), area, arcs, capacitance, constraints, seconds: started.elapsed().as_secs_f64() })
}

/// Store a cell's results as TOML, through a temporary name
pub fn store(result: &CellResult, folder: &Path) -> Result<()> {
    let text = toml::to_string(result).context("writing results")?;
    crate::spice::cache::write_atomic(&folder.join(format!("{}.toml", result.name)), text.as_bytes())
}

pub fn load(folder: &Path, name: &str) -> Result<CellResult> {
    let path = folder.join(format!("{}.toml", name));
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}; run characterise first", path.display()))?;
    toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}

/// An arc or constraint left out of the written Liberty, with why
#[derive(Clone, Debug, PartialEq)]
pub struct LeftOut {
    /// CELL/D-Q or CELL/D/setup_rising/CLK, as the list of open items names it
    pub key: String,
    pub reason: String,
}

/// Early and late tables of one nominal table
fn sigma_pair(kind: &str, index_1: &[f64], index_2: &[f64], (early, late): EarlyLate) -> Vec<Table> {
    let kind = crate::liberty::writer::sigma_kind(kind).expect("a nominal table kind");
    [("early", early), ("late", late)]
        .into_iter()
        .map(|(sigma_type, values)| Table { kind: kind.to_string(), index_1: index_1.to_vec(), index_2: index_2.to_vec(), values, sigma_type: Some(sigma_type.to_string()) })
        .collect()
}

/// The Liberty cell of a description, its results and the sigma of every point. An arc or constraint whose
/// sigma is missing or failed at any point is left out with its side states and returned with the reason.
pub fn liberty_cell(spec: &CellSpec, result: &CellResult, sigma: &SigmaSet) -> Result<(liberty::Cell, Vec<LeftOut>)> {
    let storage = Some(storage_group(&spec.storage).with_context(|| format!("storage of {}", spec.name))?);
    let test_cell = match &spec.test_cell {
        Some(test) => Some(TestCell {
            storage: storage_group(&test.storage).with_context(|| format!("test cell of {}", spec.name))?,
            pins: spec
                .pins
                .iter()
                .map(|pin| TestPin {
                    name: pin.name.clone(),
                    direction: direction(&pin.direction),
                    function: pin.function.clone(),
                    signal_type: test.signal_type.get(&pin.name).cloned(),
                })
                .collect(),
        }),
        None => None,
    };
    let mut left_out = Vec::new();
    let mut pins = Vec::new();
    for pin in &spec.pins {
        let mut timing = Vec::new();
        let mut max_capacitance = None;
        for (arc, measured) in spec.arcs.iter().zip(&result.arcs) {
            if arc.pin != pin.name {
                continue;
            }
            if measured.related != arc.related || measured.pin != arc.pin {
                bail!("results of {} do not follow its description; characterise again", spec.name);
            }
            let t = &measured.tables;
            max_capacitance = Some(t.loads.last().copied().unwrap_or(0.0).max(max_capacitance.unwrap_or(0.0)));
            let key = |when: &Option<String>, rising: bool, quantity: &str| ArcKey {
                cell: spec.name.clone(),
                kind: "delay".to_string(),
                table: arc.name(),
                when: when.clone(),
                rising,
                quantity: quantity.to_string(),
            };
            let kinds = |rising: bool| if rising { ["cell_rise", "rise_transition"] } else { ["cell_fall", "fall_transition"] };

            // nominal and sigma tables of one stored edge
            let edge_tables = |edge: &crate::arcs::grid::EdgeTable| -> std::result::Result<Vec<Table>, String> {
                let mut tables = Vec::new();
                for (slot, (kind, quantity)) in kinds(edge.rising).into_iter().zip(["delay", "slew"]).enumerate() {
                    let values: Vec<Vec<f64>> = edge.results.iter().map(|row| row.iter().map(|r| if slot == 0 { r.delay } else { r.slew }).collect()).collect();
                    let pair = sigma.table(&key(&edge.when, edge.rising, quantity), &t.slews, &t.loads).map_err(|reason| format!("{} {}: {}", edge.when.as_deref().unwrap_or("any state"), kind, reason))?;
                    tables.push(Table { kind: kind.to_string(), index_1: t.slews.clone(), index_2: t.loads.clone(), values, sigma_type: None });
                    tables.extend(sigma_pair(kind, &t.slews, &t.loads, pair));
                }
                Ok(tables)
            };
            let timing_group = |when: Option<String>, tables: Vec<Table>| Timing {
                related_pin: arc.related.clone(),
                timing_type: arc.timing_type.clone(),
                timing_sense: arc.timing_sense.clone(),
                sdf_cond: when.clone(),
                when,
                tables,
            };

            // one group for each side state, then one without when that holds the slowest state
            let groups = || -> std::result::Result<Vec<Timing>, String> {
                if arc.states.is_empty() {
                    let mut tables = Vec::new();
                    for edge in &t.edges {
                        tables.extend(edge_tables(edge)?);
                    }
                    return Ok(vec![timing_group(arc.when.clone(), tables)]);
                }
                let mut groups = Vec::new();
                for state in &arc.states {
                    let mut tables = Vec::new();
                    for edge in t.edges.iter().filter(|edge| edge.when.as_deref() == Some(state.when.as_str())) {
                        tables.extend(edge_tables(edge)?);
                    }
                    groups.push(timing_group(Some(state.when.clone()), tables));
                }
                let mut tables = Vec::new();
                for rising in [true, false] {
                    let edges: Vec<&crate::arcs::grid::EdgeTable> = t.edges.iter().filter(|edge| edge.rising == rising).collect();
                    if edges.is_empty() {
                        continue;
                    }
                    for (slot, (kind, quantity)) in kinds(rising).into_iter().zip(["delay", "slew"]).enumerate() {
                        let pairs: Vec<EarlyLate> = edges
                            .iter()
                            .map(|edge| sigma.table(&key(&edge.when, rising, quantity), &t.slews, &t.loads).map_err(|reason| format!("{} {}: {}", edge.when.as_deref().unwrap_or("any state"), kind, reason)))
                            .collect::<std::result::Result<_, _>>()?;
                        let nominal = |edge: &crate::arcs::grid::EdgeTable, i: usize, j: usize| if slot == 0 { edge.results[i][j].delay } else { edge.results[i][j].slew };
                        let mut values = Vec::new();
                        let (mut early, mut late) = (Vec::new(), Vec::new());
                        for i in 0..t.slews.len() {
                            let (mut row, mut early_row, mut late_row) = (Vec::new(), Vec::new(), Vec::new());
                            for j in 0..t.loads.len() {
                                let slowest = slowest_state(&edges.iter().map(|edge| nominal(edge, i, j)).collect::<Vec<_>>());
                                row.push(nominal(edges[slowest], i, j));
                                early_row.push(pairs[slowest].0[i][j]);
                                late_row.push(pairs[slowest].1[i][j]);
                            }
                            values.push(row);
                            early.push(early_row);
                            late.push(late_row);
                        }
                        tables.push(Table { kind: kind.to_string(), index_1: t.slews.clone(), index_2: t.loads.clone(), values, sigma_type: None });
                        tables.extend(sigma_pair(kind, &t.slews, &t.loads, (early, late)));
                    }
                }
                groups.push(timing_group(None, tables));
                Ok(groups)
            };
            match groups() {
                Ok(groups) => timing.extend(groups),
                Err(reason) => left_out.push(LeftOut { key: format!("{}/{}", spec.name, arc.name()), reason }),
            }
        }
        for (constraint, measured) in spec.constraints.iter().zip(&result.constraints) {
            if constraint.pin != pin.name {
                continue;
            }
            if measured.pin != constraint.pin || measured.related != constraint.related || measured.timing_type != constraint.timing_type {
                bail!("constraint results of {} do not follow its description; characterise again", spec.name);
            }
            let pulse = constraint.kind()? == Kind::Pulse;
            let mut tables = Vec::new();
            let mut missing = Vec::new();
            for table in measured.tables.iter().filter(|table| constraint.left_out(table.rising).is_none()) {
                let kind = if table.rising { "rise_constraint" } else { "fall_constraint" };
                let index_2 = if pulse { vec![] } else { table.constrained_slews.clone() };
                let key = ArcKey { cell: spec.name.clone(), kind: "constraint".to_string(), table: constraint.name(), when: constraint.when.clone(), rising: table.rising, quantity: "constraint".to_string() };
                match sigma.table(&key, &table.related_slews, &index_2) {
                    Ok(pair) => {
                        tables.push(Table {
                            kind: kind.to_string(),
                            index_1: table.related_slews.clone(),
                            index_2: index_2.clone(),
                            values: table.points.iter().map(|row| row.iter().map(|point| point.value).collect()).collect(),
                            sigma_type: None,
                        });
                        tables.extend(sigma_pair(kind, &table.related_slews, &index_2, pair));
                    }
                    Err(reason) => missing.push(format!("{}: {}", kind, reason)),
                }
            }
            if !missing.is_empty() {
                left_out.push(LeftOut { key: format!("{}/{}", spec.name, constraint.name()), reason: missing.join("; ") });
                continue;
            }
            if tables.is_empty() {
                continue;
            }
            timing.push(Timing {
                related_pin: constraint.related.clone(),
                timing_type: constraint.timing_type.clone(),
                timing_sense: None,
                when: constraint.when.clone(),
                sdf_cond: constraint.when.clone(),
                tables,
            });
        }
        pins.push(liberty::Pin {
            name: pin.name.clone(),
            direction: direction(&pin.direction),
            capacitance: result.capacitance.get(&pin.name).copied(),
            function: pin.function.clone(),
            clock: pin.clock,
            attributes: pin.attributes.iter().map(|(key, value)| (key.clone(), value.clone())).collect(),
            max_capacitance,
            timing,
        });
    }
    Ok((liberty::Cell { name: spec.name.clone(), area: result.area, storage, pins, test_cell }, left_out))
}

/// The side state with the largest nominal value; the first of equal ones
pub fn slowest_state(values: &[f64]) -> usize {
    let mut best = 0;
    for (index, value) in values.iter().enumerate() {
        if *value > values[best] {
            best = index;
        }
    }
    best
}

fn direction(text: &str) -> Direction {
    if text == "input" {
        Direction::Input
    } else {
        Direction::Output
    }
}

/// The Liberty storage group of a described latch or flop
fn storage_group(spec: &StorageSpec) -> Result<Storage> {
    Ok(match spec.kind.as_str() {
        "latch" => Storage::Latch {
            data_in: spec.data_in.clone().context("latch without data_in")?,
            enable: spec.enable.clone().context("latch without enable")?,
            clock_gating: spec.clock_gating.clone(),
        },
        "ff" => Storage::Flop {
            clocked_on: spec.clocked_on.clone().context("ff without clocked_on")?,
            next_state: spec.next_state.clone().context("ff without next_state")?,
            clear: spec.clear.clone(),
            preset: spec.preset.clone(),
        },
        other => bail!("unknown storage kind {}", other),
    })
}

/// One constraint table's refined grid
#[derive(Clone, Debug)]
pub struct TableRefinement {
    pub constraint: String,
    pub pin: String,
    pub timing_type: String,
    pub rising: bool,
    pub grid: RefinedGrid,
    pub seconds: f64,
}

/// Refine the constraint tables of a cell from their starting grid with the solver's own bisections: every
/// table, or those whose key (pin/timing_type/related/edge) is in `only`
pub fn refine_cell(setup: &Setup, only: &[String], progress: bool) -> Result<Vec<TableRefinement>> {
    let mut out = Vec::new();
    for constraint in &setup.spec.constraints {
        let pulse = constraint.kind()? == Kind::Pulse;
        for rising in [true, false] {
            if constraint.plan(rising).is_none() {
                continue;
            }
            let key = format!("{}/{}", constraint.name(), if rising { "rise" } else { "fall" });
            if !only.is_empty() && !only.contains(&key) {
                continue;
            }
            let started = std::time::Instant::now();
            let start = starting_axis();
            let constrained = if pulse { vec![] } else { start.clone() };
            let grid = refine_constraint_grid(&start, &constrained, |related, constrained| {
                let point = setup.constraint_point(constraint, rising, related, constrained, LOAD_FIRST)?;
                Ok(point.states.iter().map(|state| SideValue { value: state.value, binding: state.binding }).collect())
            })
            .with_context(|| format!("refining {} {} {}", setup.spec.name, constraint.name(), if rising { "rise" } else { "fall" }))?;
            if progress {
                eprintln!(
                    "refine: {} {} {}: {} x {} grid, {} values at crossings or rule changes, worst between-point error {:.2} of the bound{}, {} bisections",
                    setup.spec.name,
                    constraint.name(),
                    if rising { "rise" } else { "fall" },
                    grid.related.len(),
                    grid.constrained.len().max(1),
                    grid.placed.len(),
                    grid.worst,
                    match grid.cause {
                        Some(cause) if grid.missing => format!(", MISSING at the cap, {}", cause.describe()),
                        _ => String::new(),
                    },
                    grid.runs
                );
            }
            out.push(TableRefinement {
                constraint: constraint.name(),
                pin: constraint.pin.clone(),
                timing_type: constraint.timing_type.clone(),
                rising,
                grid,
                seconds: started.elapsed().as_secs_f64(),
            });
        }
    }
    Ok(out)
}

/// The description line that commits one refined grid, in picoseconds
pub fn grid_line(table: &TableRefinement) -> String {
    let list = |axis: &[f64]| axis.iter().map(|value| format!("{}", (value * 1e12 * 1e6).round() / 1e6)).collect::<Vec<_>>().join(", ");
    let key = if table.rising { "rise_grid" } else { "fall_grid" };
    let left_out = if table.grid.missing {
        format!(
            ", left_out = \"misses the solver's bisection by {:.2} of the 5 % or 2 ps bound at {:.1} ps and {:.1} ps at the refinement cap, {}\"",
            table.grid.worst,
            table.grid.worst_at.0 * 1e12,
            table.grid.worst_at.1 * 1e12,
            table.grid.cause.map_or("cause not found", |cause| cause.describe())
        )
    } else {
        String::new()
    };
    if table.grid.constrained.is_empty() {
        format!("{} = {{ related_ps = [{}]{} }}", key, list(&table.grid.related), left_out)
    } else {
        format!("{} = {{ related_ps = [{}], constrained_ps = [{}]{} }}", key, list(&table.grid.related), list(&table.grid.constrained), left_out)
    }
}

/// A cell description with the grid lines of its refined tables in place of their older ones. A refined table
/// whose grid kept its starting points gets no line, and a table that was not refined keeps its line.
pub fn with_grid_lines(text: &str, tables: &[TableRefinement]) -> Result<String> {
    let quoted = |line: &str, key: &str| -> Option<String> {
        let rest = line.trim().strip_prefix(key)?.trim_start().strip_prefix('=')?.trim();
        Some(rest.trim_matches('"').to_string())
    };

    // split the text into blocks at each table header
    let mut blocks: Vec<Vec<String>> = vec![Vec::new()];
    for line in text.lines() {
        if line.trim_start().starts_with("[[") || line.trim_start().starts_with("# ") && blocks.last().is_some_and(|block| block.iter().any(|kept| kept.trim_start().starts_with("[["))) {
            blocks.push(Vec::new());
        }
        blocks.last_mut().unwrap().push(line.to_string());
    }

    // replace each refined table's line in its constraint's block
    let mut found = 0;
    for block in &mut blocks {
        if block.first().map(|line| line.trim()) != Some("[[constraint]]") {
            continue;
        }
        let pin = block.iter().find_map(|line| quoted(line, "pin"));
        let timing_type = block.iter().find_map(|line| quoted(line, "timing_type"));
        let own: Vec<&TableRefinement> =
            tables.iter().filter(|table| pin.as_deref() == Some(table.pin.as_str()) && timing_type.as_deref() == Some(table.timing_type.as_str())).collect();
        for table in &own {
            let key = if table.rising { "rise_grid" } else { "fall_grid" };
            block.retain(|line| !line.trim_start().starts_with(key));
        }
        let mut end = block.len();
        while end > 0 && block[end - 1].trim().is_empty() {
            end -= 1;
        }
        for table in own {
            found += 1;
            if table.grid.added != [0, 0] || table.grid.missing {
                block.insert(end, grid_line(table));
                end += 1;
            }
        }
    }
    if found != tables.len() {
        bail!("{} of {} refined grids found their constraint in the description", found, tables.len());
    }
    let mut out = blocks.into_iter().flatten().collect::<Vec<_>>().join("\n");
    out.push('\n');
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slowest_state_in_either_order_agrees_with_the_grid() {
        use crate::arcs::grid::slowest;
        use crate::arcs::run::EdgeResult;
        println!("the state of larger delay and of larger slew, each order, and the first of equal ones");
        assert_eq!(slowest_state(&[3.0, 5.0]), 1);
        assert_eq!(slowest_state(&[5.0, 3.0]), 0);
        assert_eq!(slowest_state(&[4.0, 4.0]), 0);
        let result = |delay: f64, slew: f64| EdgeResult { delay, slew, drift: 0.0, drift_node: String::new(), steps: 0 };
        let first = vec![vec![result(10.0, 5.0), result(30.0, 1.0)]];
        let second = vec![vec![result(12.0, 4.0), result(20.0, 2.0)]];
        for states in [vec![&first, &second], vec![&second, &first]] {
            let picked = slowest(&states).unwrap();
            for j in 0..2 {
                let delays: Vec<f64> = states.iter().map(|state| state[0][j].delay).collect();
                let slews: Vec<f64> = states.iter().map(|state| state[0][j].slew).collect();
                assert_eq!(states[slowest_state(&delays)][0][j].delay, picked[0][j].0);
                assert_eq!(states[slowest_state(&slews)][0][j].slew, picked[0][j].1);
            }
        }
    }
    use crate::arcs::default_cells;

    fn committed(index_2: Vec<f64>, values: Vec<Vec<f64>>) -> ConstraintLookup {
        ConstraintLookup {
            cell: "sky130_fd_sc_hd__sdfrtp_2".to_string(),
            pin: "SCE".to_string(),
            related_pin: "CLK".to_string(),
            timing_type: "setup_rising".to_string(),
            when: None,
            rising: true,
            index_1: vec![10e-12, 20e-12, 122.4744871e-12, 1.5e-9],
            index_2,
            values,
        }
    }

    #[test]
    fn committed_values_off_the_fresh_slews_only() {
        let fresh = fresh_axis();
        println!("fresh slews {:?} ps", fresh.iter().map(|x| x * 1e12).collect::<Vec<_>>());
        assert_eq!(fresh, vec![10e-12, starting_axis()[2], 1.5e-9]);
        let table = committed(vec![10e-12, 50e-12, 1.5e-9], vec![vec![1e-12, 2e-12, 3e-12], vec![4e-12, 5e-12, 6e-12], vec![7e-12, 8e-12, 9e-12], vec![10e-12, 11e-12, 12e-12]]);
        println!("both slews fresh: bisected afresh, in both orders of a fresh and an added slew: taken");
        assert_eq!(committed_value(&table, 10e-12, 1.5e-9, false).unwrap(), None);
        assert_eq!(committed_value(&table, starting_axis()[2], 10e-12, false).unwrap(), None);
        assert_eq!(committed_value(&table, 20e-12, 1.5e-9, false).unwrap(), Some(6e-12));
        assert_eq!(committed_value(&table, 1.5e-9, 50e-12, false).unwrap(), Some(11e-12));
        println!("the written index is read within its rounding");
        assert_eq!(committed_value(&table, 20.00001e-12, 50e-12, false).unwrap(), Some(5e-12));
        println!("a slew the committed table lacks fails");
        assert!(committed_value(&table, 30e-12, 50e-12, false).is_err());
        assert!(committed_value(&table, 20e-12, 60e-12, false).is_err());
        println!("a pulse width: one axis");
        let pulse = committed(vec![], vec![vec![1e-12], vec![2e-12], vec![3e-12], vec![4e-12]]);
        assert_eq!(committed_value(&pulse, 1.5e-9, 1.5e-9, true).unwrap(), None);
        assert_eq!(committed_value(&pulse, 20e-12, 20e-12, true).unwrap(), Some(2e-12));
    }

    use crate::arcs::grid::Cause;

    fn refined(pin: &str, timing_type: &str, rising: bool, added: [usize; 2], missing: bool) -> TableRefinement {
        TableRefinement {
            constraint: format!("{}/{}/CLK", pin, timing_type),
            pin: pin.to_string(),
            timing_type: timing_type.to_string(),
            rising,
            grid: RefinedGrid {
                related: vec![10e-12, 20e-12, 1.5e-9],
                constrained: vec![10e-12, 1.5e-9],
                worst: if missing { 1.2 } else { 0.3 },
                worst_at: (15e-12, 12e-12),
                added,
                placed: vec![],
                missing,
                cause: missing.then_some(Cause::Jump),
                runs: 9,
                points: vec![],
            },
            seconds: 1.0,
        }
    }

    #[test]
    fn grid_lines_go_to_their_constraint_block() {
        let text = "# cell\n\n[[constraint]]\npin = \"D\"\ntiming_type = \"setup_rising\"\nrise_grid = { related_ps = [1] }\nfall_grid = { related_ps = [2] }\n\n# hold\n[[constraint]]\npin = \"D\"\ntiming_type = \"hold_rising\"\nfall = [\n    { rule = \"stand\" },\n]\n";
        let tables = [refined("D", "hold_rising", false, [1, 0], false), refined("D", "setup_rising", true, [0, 0], false), refined("D", "hold_rising", true, [0, 0], true)];
        let out = with_grid_lines(text, &tables).unwrap();
        println!("{}", out);
        assert!(!out.contains("related_ps = [1]"), "a refined table's old line is replaced");
        assert!(out.contains("fall_grid = { related_ps = [2] }"), "a table that was not refined keeps its line");
        let hold = &out[out.find("timing_type = \"hold_rising\"").unwrap()..];
        assert!(hold.contains("fall_grid = { related_ps = [10, 20, 1500], constrained_ps = [10, 1500] }"));
        assert!(hold.contains("rise_grid") && hold.contains("left_out = \"misses the solver's bisection by 1.20"));
        assert!(hold.contains("at the refinement cap, a jump where pass and fail are not monotone\""), "the cause is written");
        assert!(hold.find("]\nfall_grid").is_some() || hold.find("]\nrise_grid").is_some(), "after the plans of its block");
        let setup = &out[..out.find("# hold").unwrap()];
        assert!(!setup.contains("rise_grid"), "a grid that kept its starting points gets no line");
        println!("a refined table whose constraint is not described fails, grown or not");
        assert!(with_grid_lines(text, &[refined("SCE", "hold_rising", true, [1, 0], false)]).is_err());
        assert!(with_grid_lines(text, &[refined("SCE", "hold_rising", true, [0, 0], false)]).is_err());
    }

    #[test]
    fn liberty_cell_carries_test_cell() {
        for spec in default_cells(&[]).unwrap() {
            // Convert a description without measured arcs, which is enough for its groups
            let result = CellResult {
                name: spec.name.clone(),
                area: 1.0,
                arcs: vec![],
                capacitance: BTreeMap::new(),
                constraints: vec![],
                seconds: 0.0,
            };
            let (cell, _) = liberty_cell(&spec, &result, &SigmaSet::default()).unwrap();
            eprintln!("{}: test cell {:?}", cell.name, cell.test_cell);
            let Some(test_cell) = cell.test_cell else {
                assert!(spec.test_cell.is_none(), "{} lost its test cell", spec.name);
                continue;
            };
            let names: Vec<&str> = test_cell.pins.iter().map(|pin| pin.name.as_str()).collect();
            let cell_names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
            assert_eq!(names, cell_names);
            for pin in &test_cell.pins {
                let expected = match pin.name.as_str() {
                    "SCD" => Some("test_scan_in"),
                    "SCE" => Some("test_scan_enable"),
                    "Q" => Some("test_scan_out"),
                    _ => None,
                };
                assert_eq!(pin.signal_type.as_deref(), expected, "{} {}", cell.name, pin.name);
                assert_eq!(pin.function.as_deref(), if pin.name == "Q" { Some("IQ") } else { None });
            }
            let Storage::Flop { clocked_on, next_state, clear, .. } = &test_cell.storage else {
                panic!("{}: the test cell is no flop", cell.name);
            };
            assert_eq!(clocked_on, "CLK");
            if cell.name.ends_with("sdfrtp_2") {
                assert_eq!((next_state.as_str(), clear.as_deref()), ("D", Some("!RESET_B")));
            } else {
                assert_eq!((next_state.as_str(), clear.as_deref()), ("(D&DE) | (IQ&!DE)", None));
            }
        }
    }
}
