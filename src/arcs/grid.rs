//! Delay grids and their refinement

use super::constraint::Binding;
use super::run::{EdgeResult, Setup};
use super::{ArcSpec, CellSpec};
use anyhow::{bail, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;

/// Share of the between-point bound that the written table may use up against the solver
pub const BETWEEN_SHARE: f64 = 0.4;
/// Most points that refinement may add to one axis
pub const MOST_ADDED: usize = 8;

pub const SLEW_FIRST: f64 = 10e-12;
pub const SLEW_LAST: f64 = 1.5e-9;
pub const LOAD_FIRST: f64 = 0.5e-15;
pub const GRID_POINTS: usize = 7;

/// The slews and loads every delay arc of a cell starts from, before points are added
pub fn first_grid(spec: &CellSpec) -> (Vec<f64>, Vec<f64>) {
    (geometric(SLEW_FIRST, SLEW_LAST, GRID_POINTS), geometric(LOAD_FIRST, spec.largest_load_ff * 1e-15, GRID_POINTS))
}

pub fn geometric(first: f64, last: f64, count: usize) -> Vec<f64> {
    let ratio = (last / first).powf(1.0 / (count - 1) as f64);
    (0..count).map(|k| if k == count - 1 { last } else { first * ratio.powi(k as i32) }).collect()
}

/// Liberty's lookup: linear along each axis between the bracketing entries, extrapolated past the ends
pub fn bilinear(index_1: &[f64], index_2: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> f64 {
    let bracket = |index: &[f64], v: f64| {
        let upper = index.partition_point(|&entry| entry < v).clamp(1, index.len() - 1);
        let lower = upper - 1;
        (lower, (v - index[lower]) / (index[upper] - index[lower]))
    };
    let (i, s) = bracket(index_1, x);
    let (j, t) = bracket(index_2, y);
    let along = |row: &Vec<f64>| row[j] + t * (row[j + 1] - row[j]);
    along(&values[i]) + s * (along(&values[i + 1]) - along(&values[i]))
}

/// The allowed error of a delay or slew: 5 % or 2 ps, whichever is larger
pub fn allowed(value: f64) -> f64 {
    (0.05 * value.abs()).max(2e-12)
}

/// One output edge of one side state on the arc's grid
#[derive(Clone, Debug, serde::Serialize, serde::Deserialize)]
pub struct EdgeTable {
    pub when: Option<String>,
    pub rising: bool,
    /// [slew][load]
    pub results: Vec<Vec<EdgeResult>>,
}

/// Every state and edge of one arc on its final grid
#[derive(Clone, Debug, serde::Serialize, serde::Deserialize)]
pub struct ArcTables {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub edges: Vec<EdgeTable>,
    /// worst between-point error on the final grid, as a share of the bound, and where
    pub worst_between: f64,
    pub worst_between_at: String,
    pub runs: usize,
    pub added_slews: usize,
    pub added_loads: usize,
}

impl ArcTables {
    /// The slowest state of an edge at every point: the largest delay and the largest slew
    pub fn slowest(&self, rising: bool) -> Option<Vec<Vec<(f64, f64)>>> {
        slowest(&self.edges.iter().filter(|edge| edge.rising == rising).map(|edge| &edge.results).collect::<Vec<_>>())
    }
}

/// Largest delay and largest slew over the states, point by point
pub fn slowest(states: &[&Vec<Vec<EdgeResult>>]) -> Option<Vec<Vec<(f64, f64)>>> {
    let first = states.first()?;
    Some(
        (0..first.len())
            .map(|i| {
                (0..first[i].len())
                    .map(|j| {
                        let delay = states.iter().map(|state| state[i][j].delay).fold(f64::NEG_INFINITY, f64::max);
                        let slew = states.iter().map(|state| state[i][j].slew).fold(f64::NEG_INFINITY, f64::max);
                        (delay, slew)
                    })
                    .collect()
            })
            .collect(),
    )
}

type Key = (usize, bool, u64, u64);

/// The delay or the slew of a result
fn quantity(result: &EdgeResult, delay: bool) -> f64 {
    if delay {
        result.delay
    } else {
        result.slew
    }
}

fn key(state: usize, rising: bool, slew: f64, load: f64) -> Key {
    (state, rising, slew.to_bits(), load.to_bits())
}

/// Characterise every state of an arc on a common grid, adding points where the between-point error of any
/// state, or of the slowest state, needs them
pub fn characterise_arc(setup: &Setup, arc: &ArcSpec, slews: Vec<f64>, loads: Vec<f64>, progress: bool) -> Result<ArcTables> {
    let mut slews = slews;
    let mut loads = loads;
    let mut done: BTreeMap<Key, EdgeResult> = BTreeMap::new();
    let shifts = crate::solver::Variation::nominal();
    let (mut added_slews, mut added_loads) = (0, 0);
    let name = arc.name();
    let states = arc.states();
    let edges: Vec<(usize, bool)> = states
        .iter()
        .enumerate()
        .flat_map(|(index, state)| [true, false].into_iter().filter(move |&rising| state.plan(rising).is_some()).map(move |rising| (index, rising)))
        .collect();

    let run_all = |wanted: Vec<(usize, bool, f64, f64)>, done: &mut BTreeMap<Key, EdgeResult>| -> Result<()> {
        let fresh: Vec<(usize, bool, f64, f64)> = wanted.into_iter().filter(|&(k, r, s, l)| !done.contains_key(&key(k, r, s, l))).collect();
        let results: Vec<Result<EdgeResult>> = fresh
            .par_iter()
            .map(|&(state, rising, slew, load)| {
                let plan = states[state].plan(rising).expect("only planned edges are run");
                let label = match states[state].when {
                    Some(when) => format!("{} when {}", name, when),
                    None => name.clone(),
                };
                setup.run_edge(&label, &arc.pin, rising, plan, slew, load, &shifts)
            })
            .collect();
        for ((state, rising, slew, load), result) in fresh.into_iter().zip(results) {
            done.insert(key(state, rising, slew, load), result?);
        }
        Ok(())
    };

    loop {
        // every grid point and every between point of every state
        let mut wanted = Vec::new();
        for &(state, rising) in &edges {
            for &slew in &slews {
                for &load in &loads {
                    wanted.push((state, rising, slew, load));
                }
            }
            for i in 0..slews.len() - 1 {
                for j in 0..loads.len() - 1 {
                    wanted.push((state, rising, (slews[i] + slews[i + 1]) / 2.0, (loads[j] + loads[j + 1]) / 2.0));
                }
            }
        }
        run_all(wanted, &mut done)?;

        // tables to judge: each state's edge, and the slowest of the states where there are several
        let value = |state: usize, rising: bool, s: f64, l: f64, delay: bool| quantity(&done[&key(state, rising, s, l)], delay);
        let mut judged: Vec<(String, Vec<usize>, bool)> = Vec::new();
        for &(state, rising) in &edges {
            judged.push((states[state].when.unwrap_or("").to_string(), vec![state], rising));
        }
        if states.len() > 1 {
            for rising in [true, false] {
                let all: Vec<usize> = edges.iter().filter(|edge| edge.1 == rising).map(|edge| edge.0).collect();
                if !all.is_empty() {
                    judged.push(("slowest state".to_string(), all, rising));
                }
            }
        }
        let mut worst = 0.0f64;
        let mut worst_at = String::new();
        let mut failing: Vec<(usize, usize)> = Vec::new();
        for (label, members, rising) in &judged {
            for delay in [true, false] {
                let pick = |s: f64, l: f64| members.iter().map(|&state| value(state, *rising, s, l, delay)).fold(f64::NEG_INFINITY, f64::max);
                let values: Vec<Vec<f64>> = slews.iter().map(|&s| loads.iter().map(|&l| pick(s, l)).collect()).collect();
                for i in 0..slews.len() - 1 {
                    for j in 0..loads.len() - 1 {
                        let (s, l) = ((slews[i] + slews[i + 1]) / 2.0, (loads[j] + loads[j + 1]) / 2.0);
                        let simulated = pick(s, l);
                        let share = (bilinear(&slews, &loads, &values, s, l) - simulated).abs() / allowed(simulated);
                        if share > worst {
                            worst = share;
                            worst_at = format!(
                                "{}{} {} at slew {:.1} ps, load {:.2} fF",
                                if label.is_empty() { String::new() } else { format!("{}: ", label) },
                                if *rising { "rise" } else { "fall" },
                                if delay { "delay" } else { "slew" },
                                s * 1e12,
                                l * 1e15
                            );
                        }
                        if share > BETWEEN_SHARE && !failing.contains(&(i, j)) {
                            failing.push((i, j));
                        }
                    }
                }
            }
        }
        if progress {
            eprintln!(
                "characterise: {} {}: {} x {} grid, worst between-point error {:.2} of the bound ({})",
                setup.spec.name,
                name,
                slews.len(),
                loads.len(),
                worst,
                worst_at
            );
        }
        if failing.is_empty() || (added_slews >= MOST_ADDED && added_loads >= MOST_ADDED) {
            let tables = edges
                .iter()
                .map(|&(state, rising)| EdgeTable {
                    when: states[state].when.map(str::to_string),
                    rising,
                    results: slews.iter().map(|&s| loads.iter().map(|&l| done[&key(state, rising, s, l)].clone()).collect()).collect(),
                })
                .collect();
            return Ok(ArcTables {
                slews,
                loads,
                edges: tables,
                worst_between: worst,
                worst_between_at: worst_at,
                runs: done.len(),
                added_slews,
                added_loads,
            });
        }

        // split each failing cell along the axis whose own midpoints interpolate worse, over every state
        let mut probes = Vec::new();
        for &(i, j) in &failing {
            let (s, l) = ((slews[i] + slews[i + 1]) / 2.0, (loads[j] + loads[j + 1]) / 2.0);
            for &(state, rising) in &edges {
                probes.push((state, rising, s, loads[j]));
                probes.push((state, rising, slews[i], l));
            }
        }
        run_all(probes, &mut done)?;
        let value = |state: usize, rising: bool, s: f64, l: f64, delay: bool| quantity(&done[&key(state, rising, s, l)], delay);
        let mut new_slews = Vec::new();
        let mut new_loads = Vec::new();
        for &(i, j) in &failing {
            let (s, l) = ((slews[i] + slews[i + 1]) / 2.0, (loads[j] + loads[j + 1]) / 2.0);
            let mut along_slew = 0.0f64;
            let mut along_load = 0.0f64;
            for &(state, rising) in &edges {
                for delay in [true, false] {
                    let at = |s: f64, l: f64| value(state, rising, s, l, delay);
                    let (a, b, c) = (at(slews[i], loads[j]), at(slews[i + 1], loads[j]), at(slews[i], loads[j + 1]));
                    let (m_slew, m_load) = (at(s, loads[j]), at(slews[i], l));
                    along_slew = along_slew.max(((a + b) / 2.0 - m_slew).abs() / allowed(m_slew));
                    along_load = along_load.max(((a + c) / 2.0 - m_load).abs() / allowed(m_load));
                }
            }
            if (along_slew >= along_load || along_slew > BETWEEN_SHARE / 2.0) && added_slews < MOST_ADDED && !new_slews.contains(&s) {
                new_slews.push(s);
            }
            if (along_load > along_slew || along_load > BETWEEN_SHARE / 2.0) && added_loads < MOST_ADDED && !new_loads.contains(&l) {
                new_loads.push(l);
            }
        }
        if new_slews.is_empty() && new_loads.is_empty() {
            // both axes are at their limit of added points; keep the grid and report the error
            added_slews = MOST_ADDED;
            added_loads = MOST_ADDED;
            continue;
        }
        added_slews += new_slews.len();
        added_loads += new_loads.len();
        slews.extend(new_slews);
        loads.extend(new_loads);
        slews.sort_by(|a, b| a.partial_cmp(b).unwrap());
        loads.sort_by(|a, b| a.partial_cmp(b).unwrap());
    }
}

/// Most values that the halving may add to one interval of a constraint table's starting grid, on each axis
pub const MOST_ADDED_PER_INTERVAL: usize = 2;
/// More values that the halving may add to such an interval while every split in it so far has at least halved
/// the miss of the interval that it split
pub const MOST_EXTRA_PER_INTERVAL: usize = 2;
/// Most values placed at side-state crossings and rule changes in one interval of the starting grid, on each axis
pub const MOST_CROSSINGS_PER_INTERVAL: usize = 2;
/// Solver bisection steps that place a value where the binding rule of one side state changes
pub const RULE_STEPS: usize = 8;
/// The last interval about a table's worst miss holds a jump where its end values still differ by this share of
/// those of the interval that it was split from
pub const JUMP_SHARE: f64 = 0.9;

/// One side state's value at a point of a constraint table, and the rule that its failing end broke
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SideValue {
    pub value: f64,
    pub binding: Option<Binding>,
}

impl SideValue {
    pub fn plain(value: f64) -> SideValue {
        SideValue { value, binding: None }
    }
}

/// The side state that sets a table point: the largest, and the first of equal ones
pub fn binding_state(states: &[SideValue]) -> usize {
    let mut best = 0;
    for (index, state) in states.iter().enumerate() {
        if state.value > states[best].value {
            best = index;
        }
    }
    best
}

/// Why a table still misses its bound at the cap
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Cause {
    /// the last split about the worst miss left the end values of its interval as far apart as before
    Jump,
    /// the miss fell with the splits, or not fast enough to earn the extra values
    Curve,
}

impl Cause {
    pub fn describe(&self) -> &'static str {
        match self {
            Cause::Jump => "a jump where pass and fail are not monotone",
            Cause::Curve => "a curve at the cap",
        }
    }
}

/// Why a value was placed before the halving
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Placed {
    /// two side states' own tables cross there, so the table of the largest kinks
    Crossing,
    /// the binding rule of the largest side state changes there
    RuleChange,
}

/// A constraint table's grid after refinement
#[derive(Clone, Debug, PartialEq)]
pub struct RefinedGrid {
    pub related: Vec<f64>,
    /// empty for a table of one axis
    pub constrained: Vec<f64>,
    /// worst between-point error of the final grid, as a share of the bound, and where
    pub worst: f64,
    pub worst_at: (f64, f64),
    /// values added on each axis, those placed at crossings and rule changes among them
    pub added: [usize; 2],
    /// values placed before the halving, by axis (0 related, 1 constrained)
    pub placed: Vec<(usize, f64, Placed)>,
    /// some interval still misses the bound, and refinement is at its cap there
    pub missing: bool,
    pub cause: Option<Cause>,
    /// solver bisections run
    pub runs: usize,
    /// every point bisected, with each side state's value and rule, in slew order
    pub points: Vec<(f64, f64, Vec<SideValue>)>,
}

/// The points that refinement judges: a quarter and three quarters of the way through every interval of each
/// axis on a log scale, paired over both axes, each with the indices of its interval. They are never the
/// geometric or the arithmetic midpoints, where the between-point check of the release run looks.
fn between_points(related: &[f64], constrained: &[f64]) -> Vec<(f64, f64, usize, usize)> {
    let middles = |axis: &[f64]| -> Vec<(f64, usize)> {
        axis.windows(2).enumerate().flat_map(|(k, pair)| [0.25, 0.75].map(|share| (pair[0] * (pair[1] / pair[0]).powf(share), k))).collect()
    };
    if constrained.is_empty() {
        return middles(related).into_iter().map(|(x, i)| (x, x, i, 0)).collect();
    }
    middles(related).into_iter().flat_map(|(x, i)| middles(constrained).into_iter().map(move |(y, j)| (x, y, i, j))).collect()
}

/// Linear lookup along one axis of a table of one axis, or bilinear over two
fn lookup(related: &[f64], constrained: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> f64 {
    if constrained.is_empty() {
        let column: Vec<Vec<f64>> = values.iter().map(|row| vec![row[0], row[0]]).collect();
        return bilinear(related, &[0.0, 1.0], &column, x, 0.0);
    }
    bilinear(related, constrained, values, x, y)
}

/// One split of the halving: the grid cell it cut, the cell's miss before, and whether the next judgement found
/// that miss at least halved there
struct Split {
    axis: usize,
    interval: usize,
    region: [(f64, f64); 2],
    before: f64,
    halved: Option<bool>,
}

/// The halving test of one split: the cell's miss after it is at most half the miss before, or under the share
fn halved(before: f64, after: f64) -> bool {
    after <= before / 2.0 || after <= BETWEEN_SHARE
}

/// A value to place before the halving, as found on one interval of one axis
enum Candidate {
    Crossing { place: f64 },
    RuleChange { line: f64, low: f64, high: f64, rule: Binding },
}

/// Refine a constraint table's grid from its starting grid. `value` gives every side state's bisection at a
/// pair of slews, and the table holds the largest; a table of one axis has an empty constrained axis and takes
/// (x, x).
///
/// First, wherever the largest side state changes between two neighbouring grid values and the two states'
/// crossing would kink the table by more than BETWEEN_SHARE of the 5 % or 2 ps bound, a value goes where their
/// difference, interpolated linearly in the slew, changes sign. Where the largest state stays but the rule that
/// its failing end breaks changes, and the grid cells beside that line miss by more than the share, a value
/// goes where RULE_STEPS solver bisections along the line narrow the change to. Each interval of the starting
/// grid takes at most MOST_CROSSINGS_PER_INTERVAL such values on each axis.
///
/// Then the halving: wherever the bilinear value at a quarter point misses a fresh bisection there by more than
/// the share, the failing grid cell is split at its geometric midpoint along the axis that interpolates worse,
/// or along both where each misses by half the share, or along the other axis where the wanted one is at its
/// cap. Each interval of the starting grid takes MOST_ADDED_PER_INTERVAL values on each axis, and
/// MOST_EXTRA_PER_INTERVAL more while every split in it so far has at least halved the miss of the cell that it
/// split, or brought it under the share. A table that jumps where pass and fail are not monotone misses by
/// about half its jump at any width, so it never earns the extra values.
pub fn refine_constraint_grid(related: &[f64], constrained: &[f64], value: impl Fn(f64, f64) -> Result<Vec<SideValue>> + Sync) -> Result<RefinedGrid> {
    let pulse = constrained.is_empty();
    let dims = if pulse { 1 } else { 2 };
    let starts = [related.to_vec(), constrained.to_vec()];
    let mut axes = starts.clone();
    let mut done: BTreeMap<(u64, u64), Vec<SideValue>> = BTreeMap::new();
    let key = |x: f64, y: f64| (x.to_bits(), if pulse { x.to_bits() } else { y.to_bits() });
    let run_all = |wanted: Vec<(f64, f64)>, done: &mut BTreeMap<(u64, u64), Vec<SideValue>>| -> Result<()> {
        let mut fresh: Vec<(f64, f64)> = wanted.into_iter().filter(|&(x, y)| !done.contains_key(&key(x, y))).collect();
        fresh.sort_by(|a, b| a.partial_cmp(b).unwrap());
        fresh.dedup();
        let results: Vec<Result<Vec<SideValue>>> = fresh.par_iter().map(|&(x, y)| value(x, if pulse { x } else { y })).collect();
        for ((x, y), result) in fresh.into_iter().zip(results) {
            let states = result?;
            if states.is_empty() {
                bail!("no side state at {:.4} ps and {:.4} ps", x * 1e12, y * 1e12);
            }
            done.insert(key(x, y), states);
        }
        Ok(())
    };
    // a point on a line of the other axis, and the starting interval that holds a value on one axis
    let point = |axis: usize, along: f64, line: f64| if pulse { (along, along) } else if axis == 0 { (along, line) } else { (line, along) };
    let home = |axis: usize, v: f64| starts[axis].windows(2).position(|pair| v > pair[0] && v < pair[1]);
    let intervals = |axis: usize| starts[axis].len().saturating_sub(1);
    let mut added_in = [vec![0usize; intervals(0)], vec![0usize; intervals(1)]];
    let mut crossed_in = added_in.clone();
    let mut born: [BTreeMap<u64, usize>; 2] = [BTreeMap::new(), BTreeMap::new()];
    for axis in 0..2 {
        for value in &starts[axis] {
            born[axis].insert(value.to_bits(), 0);
        }
    }
    let mut splits: Vec<Split> = Vec::new();
    let mut placed: Vec<(usize, f64, Placed)> = Vec::new();
    let mut placing = true;
    let mut round = 0;

    loop {
        round += 1;
        let (rows, columns) = (&axes[0], &axes[1]);
        let grid: Vec<(f64, f64)> = if pulse {
            rows.iter().map(|&x| (x, x)).collect()
        } else {
            rows.iter().flat_map(|&x| columns.iter().map(move |&y| (x, y))).collect()
        };
        let between = between_points(rows, columns);
        run_all(grid.into_iter().chain(between.iter().map(|&(x, y, _, _)| (x, y))).collect(), &mut done)?;
        let table = |done: &BTreeMap<(u64, u64), Vec<SideValue>>, x: f64, y: f64| {
            let states = &done[&key(x, y)];
            states[binding_state(states)].value
        };
        let values: Vec<Vec<f64>> = if pulse {
            rows.iter().map(|&x| vec![table(&done, x, x)]).collect()
        } else {
            rows.iter().map(|&x| columns.iter().map(|&y| table(&done, x, y)).collect()).collect()
        };

        // judge every quarter point, keeping the worst of each failing cell
        let mut worst = 0.0f64;
        let mut worst_at = (rows[0], rows[0]);
        let mut judged: Vec<(f64, f64, f64)> = Vec::new();
        let mut failing: Vec<(usize, usize, f64, f64, f64)> = Vec::new();
        for &(x, y, i, j) in &between {
            let fresh = table(&done, x, y);
            let share = (lookup(rows, columns, &values, x, y) - fresh).abs() / allowed(fresh);
            let share = if share.is_nan() { f64::INFINITY } else { share };
            judged.push((x, y, share));
            if share > worst {
                worst = share;
                worst_at = (x, y);
            }
            if share > BETWEEN_SHARE {
                match failing.iter_mut().find(|cell| cell.0 == i && cell.1 == j) {
                    Some(cell) if share > cell.4 => *cell = (i, j, x, y, share),
                    Some(_) => {}
                    None => failing.push((i, j, x, y, share)),
                }
            }
        }
        let inside = |region: &[(f64, f64); 2], x: f64, y: f64| x > region[0].0 && x < region[0].1 && (pulse || y > region[1].0 && y < region[1].1);
        let miss_in = |region: &[(f64, f64); 2]| judged.iter().filter(|p| inside(region, p.0, p.1)).map(|p| p.2).fold(0.0, f64::max);

        // the halving test of the splits of the last round
        for split in splits.iter_mut().filter(|split| split.halved.is_none()) {
            let after = miss_in(&split.region);
            split.halved = Some(halved(split.before, after));
        }

        // values at crossings and rule changes, before any halving
        if placing {
            let mut found: Vec<(usize, usize, f64, Candidate)> = Vec::new();
            for axis in 0..dims {
                let lines: Vec<f64> = if pulse { vec![0.0] } else { axes[1 - axis].clone() };
                for pair in axes[axis].windows(2) {
                    let (low, high) = (pair[0], pair[1]);
                    let Some(interval) = home(axis, 0.5 * (low + high)) else { continue };
                    if crossed_in[axis][interval] >= MOST_CROSSINGS_PER_INTERVAL {
                        continue;
                    }
                    let mut best: Option<(f64, Candidate)> = None;
                    for (l, &line) in lines.iter().enumerate() {
                        let (lx, ly) = point(axis, low, line);
                        let (hx, hy) = point(axis, high, line);
                        let (below, above) = (&done[&key(lx, ly)], &done[&key(hx, hy)]);
                        if below.len() != above.len() {
                            bail!("{} side states at {:.4} ps and {} at {:.4} ps", below.len(), low * 1e12, above.len(), high * 1e12);
                        }
                        let (first, second) = (binding_state(below), binding_state(above));
                        // a crossing of two states, each taken as linear across the interval, kinks the table by pq / (p + q)
                        let crossing = if first != second {
                            let p = below[first].value - below[second].value;
                            let q = above[second].value - above[first].value;
                            (p + q > 0.0).then(|| {
                                let place = low + (high - low) * p / (p + q);
                                let at_place = below[first].value + (above[first].value - below[first].value) * (place - low) / (high - low);
                                (p * q / (p + q) / allowed(at_place), Candidate::Crossing { place })
                            })
                        } else {
                            None
                        };

                        // a change of the rule that binds the table, judged by the misses of the cells beside the line
                        let rule_change = match (below[first].binding, above[second].binding) {
                            (Some(rule), Some(other)) if rule != other => {
                                let beside = |v: f64| pulse || (l > 0 && v > lines[l - 1] && v < line) || (l + 1 < lines.len() && v > line && v < lines[l + 1]);
                                let miss = judged
                                    .iter()
                                    .filter(|p| {
                                        let (along, across) = if axis == 0 { (p.0, p.1) } else { (p.1, p.0) };
                                        along > low && along < high && beside(across)
                                    })
                                    .map(|p| p.2)
                                    .fold(0.0, f64::max);
                                Some((miss, Candidate::RuleChange { line, low, high, rule }))
                            }
                            _ => None,
                        };
                        let candidate = match crossing {
                            Some(found) if found.0 > BETWEEN_SHARE => found,
                            _ => match rule_change {
                                Some(found) => found,
                                None => continue,
                            },
                        };
                        if candidate.0 > BETWEEN_SHARE && best.as_ref().map_or(true, |kept| candidate.0 > kept.0) {
                            best = Some(candidate);
                        }
                    }
                    if let Some((weight, candidate)) = best {
                        found.push((axis, interval, weight, candidate));
                    }
                }
            }

            // narrow each rule change by bisection along its line
            for _ in 0..RULE_STEPS {
                let probes: Vec<(f64, f64)> = found
                    .iter()
                    .filter_map(|(axis, _, _, candidate)| match candidate {
                        Candidate::RuleChange { line, low, high, .. } => Some(point(*axis, (low * high).sqrt(), *line)),
                        Candidate::Crossing { .. } => None,
                    })
                    .collect();
                run_all(probes, &mut done)?;
                for (axis, _, _, candidate) in &mut found {
                    if let Candidate::RuleChange { line, low, high, rule } = candidate {
                        let middle = (*low * *high).sqrt();
                        let (x, y) = point(*axis, middle, *line);
                        let states = &done[&key(x, y)];
                        if states[binding_state(states)].binding == Some(*rule) {
                            *low = middle;
                        } else {
                            *high = middle;
                        }
                    }
                }
            }

            let mut new = [Vec::new(), Vec::new()];
            for (axis, interval, _, candidate) in found {
                let (place, kind) = match candidate {
                    Candidate::Crossing { place } => (place, Placed::Crossing),
                    Candidate::RuleChange { low, high, .. } => ((low * high).sqrt(), Placed::RuleChange),
                };
                if crossed_in[axis][interval] < MOST_CROSSINGS_PER_INTERVAL && !axes[axis].contains(&place) && !new[axis].contains(&place) {
                    new[axis].push(place);
                    crossed_in[axis][interval] += 1;
                    placed.push((axis, place, kind));
                }
            }
            if new[0].is_empty() && new[1].is_empty() {
                placing = false;
            } else {
                for axis in 0..2 {
                    for value in &new[axis] {
                        born[axis].insert(value.to_bits(), round);
                    }
                    axes[axis].extend(new[axis].drain(..));
                    axes[axis].sort_by(|a, b| a.partial_cmp(b).unwrap());
                }
                continue;
            }
        }
        let runs = done.len();
        let finish = |axes: &[Vec<f64>; 2], done: &BTreeMap<(u64, u64), Vec<SideValue>>, missing: bool, cause: Option<Cause>| RefinedGrid {
            added: [axes[0].len() - starts[0].len(), axes[1].len() - starts[1].len()],
            related: axes[0].clone(),
            constrained: axes[1].clone(),
            worst,
            worst_at,
            placed: placed.clone(),
            missing,
            cause,
            runs,
            points: done.iter().map(|(&(x, y), states)| (f64::from_bits(x), f64::from_bits(y), states.clone())).collect(),
        };

        if failing.is_empty() {
            return Ok(finish(&axes, &done, false, None));
        }

        // probe each failing cell along each axis on its own
        let mut probes = Vec::new();
        let split_at = |axis: &[f64], k: usize| (axis[k] * axis[k + 1]).sqrt();
        for &(i, j, _, _, _) in &failing {
            let x = split_at(rows, i);
            probes.push((x, if pulse { x } else { columns[j] }));
            if !pulse {
                probes.push((rows[i], split_at(columns, j)));
            }
        }
        run_all(probes, &mut done)?;
        let at = |x: f64, y: f64| table(&done, x, y);
        let may_split = |axis: usize, interval: usize, added_in: &[Vec<usize>; 2], made: &[Split]| {
            let count = added_in[axis][interval];
            count < MOST_ADDED_PER_INTERVAL
                || count < MOST_ADDED_PER_INTERVAL + MOST_EXTRA_PER_INTERVAL
                    && splits.iter().chain(made).filter(|split| split.axis == axis && split.interval == interval).all(|split| split.halved == Some(true))
        };
        let mut new = [Vec::new(), Vec::new()];
        let mut made = Vec::new();
        for &(i, j, _, _, share) in &failing {
            let x = split_at(rows, i);
            let y = if pulse { x } else { split_at(columns, j) };
            let (along_related, along_constrained) = if pulse {
                (f64::INFINITY, 0.0)
            } else {
                let (low, high, left, right) = (rows[i], rows[i + 1], columns[j], columns[j + 1]);
                let related_line = at(low, left) + (at(high, left) - at(low, left)) * (x - low) / (high - low);
                let constrained_line = at(low, left) + (at(low, right) - at(low, left)) * (y - left) / (right - left);
                ((related_line - at(x, left)).abs() / allowed(at(x, left)), (constrained_line - at(low, y)).abs() / allowed(at(low, y)))
            };
            let wanted = [along_related >= along_constrained || along_related > BETWEEN_SHARE / 2.0, !pulse && (along_constrained > along_related || along_constrained > BETWEEN_SHARE / 2.0)];
            let places = [x, y];
            let region = [(rows[i], rows[i + 1]), if pulse { (rows[i], rows[i + 1]) } else { (columns[j], columns[j + 1]) }];

            // split along the wanted axes, or along the other where those are at their cap
            let mut split = false;
            for pass in [true, false] {
                for axis in 0..dims {
                    if split && !pass || wanted[axis] != pass {
                        continue;
                    }
                    let place = places[axis];
                    let Some(interval) = home(axis, place) else { continue };
                    if may_split(axis, interval, &added_in, &made) && !new[axis].contains(&place) && !axes[axis].contains(&place) {
                        new[axis].push(place);
                        added_in[axis][interval] += 1;
                        made.push(Split { axis, interval, region, before: share, halved: None });
                        split = true;
                    }
                }
                if split {
                    break;
                }
            }
        }
        if new[0].is_empty() && new[1].is_empty() {
            let missing = worst > 1.0;
            let cause = missing.then(|| cause_of(&axes, &born, worst_at, pulse, |x, y| table(&done, x, y)));
            return Ok(finish(&axes, &done, missing, cause));
        }
        for axis in 0..2 {
            for value in &new[axis] {
                born[axis].insert(value.to_bits(), round);
            }
            axes[axis].extend(new[axis].drain(..));
            axes[axis].sort_by(|a, b| a.partial_cmp(b).unwrap());
        }
        splits.extend(made);
    }
}

/// Whether the worst miss of a table at its cap sits on a jump or on a curve. On each axis, the last interval
/// about the worst point is compared with the interval that its later end split: a curve's end values close up
/// as the interval narrows, and a jump's stay as far apart.
fn cause_of(axes: &[Vec<f64>; 2], born: &[BTreeMap<u64, usize>; 2], worst_at: (f64, f64), pulse: bool, table: impl Fn(f64, f64) -> f64) -> Cause {
    let dims = if pulse { 1 } else { 2 };
    for axis in 0..dims {
        let values = &axes[axis];
        let coordinate = if axis == 0 { worst_at.0 } else { worst_at.1 };
        let upper = values.partition_point(|&value| value < coordinate).clamp(1, values.len() - 1);
        let lower = upper - 1;
        let age = |index: usize| born[axis][&values[index].to_bits()];
        if age(lower) == 0 && age(upper) == 0 {
            continue;
        }

        // the later end is the split; the interval before it ran on to the next older value
        let (kept, split, step) = if age(upper) >= age(lower) { (lower, upper, 1isize) } else { (upper, lower, -1isize) };
        let mut far = split as isize;
        while far + step >= 0 && ((far + step) as usize) < values.len() {
            far += step;
            if age(far as usize) < age(split) {
                break;
            }
        }
        let far = far as usize;

        // the lines of the other axis on either side of the worst point
        let lines: Vec<f64> = if pulse {
            vec![0.0]
        } else {
            let other = &axes[1 - axis];
            let across = if axis == 0 { worst_at.1 } else { worst_at.0 };
            let upper = other.partition_point(|&value| value < across).clamp(1, other.len() - 1);
            vec![other[upper - 1], other[upper]]
        };
        for line in lines {
            let at = |along: f64| if pulse { table(along, along) } else if axis == 0 { table(along, line) } else { table(line, along) };
            let base = at(values[kept]);
            let child = (at(values[split]) - base).abs();
            let parent = (at(values[far]) - base).abs();
            if child >= JUMP_SHARE * parent && child > allowed(base) {
                return Cause::Jump;
            }
        }
    }
    Cause::Curve
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::constraint::starting_axis;

    #[test]
    fn bilinear_off_grid_and_in_last_interval() {
        // corners all differ: f = 1 + 2x + 3y + 0.5xy is reproduced exactly by bilinear lookup
        let x = [1.0, 2.0, 4.0];
        let y = [10.0, 20.0, 50.0, 60.0];
        let f = |a: f64, b: f64| 1.0 + 2.0 * a + 3.0 * b + 0.5 * a * b;
        let values: Vec<Vec<f64>> = x.iter().map(|&a| y.iter().map(|&b| f(a, b)).collect()).collect();
        println!("off the grid in both axes, then in the last interval of each");
        for (a, b) in [(1.5, 13.0), (3.1, 55.5), (3.9, 12.0), (1.2, 59.0)] {
            assert!((bilinear(&x, &y, &values, a, b) - f(a, b)).abs() < 1e-9, "at ({}, {})", a, b);
        }
        println!("past the ends it extrapolates from the end intervals");
        assert!((bilinear(&x, &y, &values, 5.0, 70.0) - f(5.0, 70.0)).abs() < 1e-9);
        assert!((bilinear(&x, &y, &values, 0.5, 5.0) - f(0.5, 5.0)).abs() < 1e-9);
    }

    #[test]
    fn bilinear_misses_a_curve_between_points() {
        let x = [0.0, 2.0];
        let y = [0.0, 1.0];
        let values = vec![vec![0.0, 0.0], vec![4.0, 4.0]];
        // x^2 at the middle is 1, the lookup gives 2
        assert!((bilinear(&x, &y, &values, 1.0, 0.5) - 2.0).abs() < 1e-12);
    }

    #[test]
    fn bound_takes_the_larger_term() {
        assert!((allowed(100e-12) - 5e-12).abs() < 1e-18, "5 % of 100 ps");
        assert!((allowed(10e-12) - 2e-12).abs() < 1e-18, "2 ps floor");
        assert!((allowed(40e-12) - 2e-12).abs() < 1e-18, "equal at 40 ps");
        assert!((allowed(-100e-12) - 5e-12).abs() < 1e-18);
    }

    fn result(delay: f64, slew: f64) -> EdgeResult {
        EdgeResult { delay, slew, drift: 0.0, drift_node: String::new(), steps: 0 }
    }

    #[test]
    fn slowest_state_in_either_order() {
        let first = vec![vec![result(10.0, 5.0), result(30.0, 1.0)]];
        let second = vec![vec![result(12.0, 4.0), result(20.0, 2.0)]];
        for states in [vec![&first, &second], vec![&second, &first]] {
            let picked = slowest(&states).unwrap();
            assert_eq!(picked[0][0], (12.0, 5.0));
            assert_eq!(picked[0][1], (30.0, 2.0));
        }
        assert!(slowest(&[]).is_none());
    }

    const START: [f64; 3] = [10e-12, 122.47e-12, 1.5e-9];

    fn one(value: f64) -> Result<Vec<SideValue>> {
        Ok(vec![SideValue::plain(value)])
    }

    fn ps(axis: &[f64]) -> Vec<f64> {
        axis.iter().map(|x| (x * 1e12 * 10.0).round() / 10.0).collect()
    }

    /// Values added inside each starting interval of an axis
    fn per_interval(axis: &[f64], start: &[f64]) -> Vec<usize> {
        start.windows(2).map(|pair| axis.iter().filter(|&&x| x > pair[0] && x < pair[1]).count()).collect()
    }

    #[test]
    fn refinement_leaves_a_bilinear_table_alone() {
        // corners all differ and the table is exact between them
        let f = |x: f64, y: f64| 20e-12 + 0.05 * x + 0.1 * y + 1e8 * x * y;
        let grid = refine_constraint_grid(&START, &START, |x, y| one(f(x, y))).unwrap();
        println!("worst {:.2e}, runs {}", grid.worst, grid.runs);
        assert_eq!(grid.added, [0, 0]);
        assert!(grid.worst < 1e-6 && !grid.missing && grid.placed.is_empty());
        assert_eq!(grid.runs, 9 + 16);
    }

    #[test]
    fn refinement_follows_a_curve_until_it_fits() {
        // 90 ps less a dip of 6 ps centred at 70 ps on both pins, as dlclkp_1's GATE setup dips
        let f = |x: f64, y: f64| 90e-12 - 6e-12 * (-((x / 70e-12).ln().powi(2) + (y / 70e-12).ln().powi(2))).exp();
        let grid = refine_constraint_grid(&START, &START, |x, y| one(f(x, y))).unwrap();
        println!("related {:?} ps, constrained {:?} ps, worst {:.2} of the bound, {} runs", ps(&grid.related), ps(&grid.constrained), grid.worst, grid.runs);
        assert!(grid.added[0] + grid.added[1] > 0 && grid.worst <= BETWEEN_SHARE && !grid.missing);
        for value in START {
            assert!(grid.related.contains(&value) && grid.constrained.contains(&value), "the starting grid stays");
        }
    }

    #[test]
    fn smooth_curve_earns_its_extra_values_and_stops_past_them() {
        // a parabola in the slew over the last interval: each split quarters the miss, so the extra values come,
        // and a steeper one still misses after all four
        let start = starting_axis();
        let (low, high) = (start[3], start[4]);
        let parabola = |height: f64| move |x: f64| 60e-12 + height * ((x - low).max(0.0) / (high - low)).powi(2);
        for (height, passes) in [(150e-12, true), (600e-12, false)] {
            let f = parabola(height);
            let grid = refine_constraint_grid(&start, &[], |x, _| one(f(x))).unwrap();
            let counts = per_interval(&grid.related, &start);
            println!("height {:.0} ps: related {:?} ps, added per interval {:?}, worst {:.2}, cause {:?}", height * 1e12, ps(&grid.related), counts, grid.worst, grid.cause);
            assert!(counts[3] > MOST_ADDED_PER_INTERVAL, "the extra values are taken");
            assert!(counts[3] <= MOST_ADDED_PER_INTERVAL + MOST_EXTRA_PER_INTERVAL);
            assert!(grid.placed.is_empty(), "one side state has no crossing");
            assert_eq!(grid.missing, !passes);
            assert_eq!(grid.cause, (!passes).then_some(Cause::Curve));
        }
    }

    /// Design review G4: two side states cross 40 ps into the last clock interval, with slopes 0.4 ps/ps apart
    fn crossing_states(x: f64, y: f64) -> [f64; 2] {
        let crossing = starting_axis()[3] + 40e-12;
        let flat = 150e-12 + 0.02 * y;
        [flat, flat + 0.4 * (x - crossing)]
    }

    #[test]
    fn kinked_slowest_state_passes_with_its_crossing_value() {
        let start = starting_axis();
        let crossing = start[3] + 40e-12;
        let slowest = |x: f64, y: f64| crossing_states(x, y).into_iter().fold(f64::NEG_INFINITY, f64::max);
        println!("the slowest-state table alone, its states unseen, is left out at the cap");
        let blind = refine_constraint_grid(&start, &start, |x, y| one(slowest(x, y))).unwrap();
        println!("  related {:?} ps, worst {:.2} at {:?} ps, cause {:?}", ps(&blind.related), blind.worst, ps(&[blind.worst_at.0, blind.worst_at.1]), blind.cause);
        assert!(blind.missing && blind.worst > 1.0 && blind.cause == Some(Cause::Curve));
        assert!(blind.placed.is_empty());

        println!("with both states seen, in either order, a value goes where they cross and the table passes");
        let mut grids = Vec::new();
        for order in [[0, 1], [1, 0]] {
            let grid = refine_constraint_grid(&start, &start, |x, y| {
                let states = crossing_states(x, y);
                Ok(order.iter().map(|&k| SideValue::plain(states[k])).collect())
            })
            .unwrap();
            println!("  related {:?} ps, placed {:?}, worst {:.2}", ps(&grid.related), grid.placed, grid.worst);
            assert!(!grid.missing && grid.worst <= 1.0);
            assert_eq!(grid.placed.len(), 1);
            let (axis, place, kind) = grid.placed[0];
            assert_eq!((axis, kind), (0, Placed::Crossing));
            assert!((place - crossing).abs() < 1e-15, "linear states cross where their difference does: {:.4} ps", place * 1e12);
            grids.push(grid);
        }
        assert_eq!((&grids[0].related, &grids[0].constrained, &grids[0].placed), (&grids[1].related, &grids[1].constrained, &grids[1].placed));
    }

    #[test]
    fn crossing_value_only_past_the_share() {
        // two linear states that cross in the last interval, the kink sized to miss by just under and just over
        // BETWEEN_SHARE of the 5 % bound at 100 ps
        let start = starting_axis();
        let (low, high) = (start[3], start[4]);
        let crossing = low + 0.3 * (high - low);
        for (share, placed) in [(0.39, false), (0.41, true)] {
            // p q / (p + q) = slope (c - low) (high - c) / (high - low)
            let slope = share * 5e-12 * (high - low) / ((crossing - low) * (high - crossing));
            let states = move |x: f64| vec![SideValue::plain(100e-12), SideValue::plain(100e-12 + slope * (x - crossing))];
            let grid = refine_constraint_grid(&start, &[], |x, _| Ok(states(x))).unwrap();
            println!("a kink of {:.2} of the bound: placed {:?}", share, grid.placed);
            assert_eq!(!grid.placed.is_empty(), placed);
        }
    }

    #[test]
    fn rule_change_is_narrowed_by_bisection() {
        // one side state on the driver's floor below 700 ps and above it set by the pushout rule
        let start = starting_axis();
        let change = 700e-12;
        let state = |x: f64, known: bool| {
            let binding = known.then_some(if x < change { Binding::Floor } else { Binding::Pushout });
            vec![SideValue { value: 60e-12 + 0.3 * (x - change).max(0.0), binding }]
        };
        let grid = refine_constraint_grid(&start, &[], |x, _| Ok(state(x, true))).unwrap();
        println!("related {:?} ps, placed {:?}, worst {:.2}", ps(&grid.related), grid.placed, grid.worst);
        assert!(!grid.missing);
        let (axis, place, kind) = grid.placed[0];
        assert_eq!((axis, kind), (0, Placed::RuleChange));
        let width = (start[4] / start[3]).ln();
        assert!((place / change).ln().abs() <= width / 2f64.powi(RULE_STEPS as i32 + 1), "within the last bracket: {:.1} ps", place * 1e12);
        println!("without the rule, the same table gets no placed value");
        let plain = refine_constraint_grid(&start, &[], |x, _| Ok(state(x, false))).unwrap();
        assert!(plain.placed.is_empty());
    }

    #[test]
    fn pulse_width_rising_off_its_floor() {
        // sedfxtp_1's CLK pulse: the second state's glitch rule holds 191 ps until the driver's floor (5/3 of the
        // slew) passes it, and there both states sit on the floor, equal, so the largest changes with no crossing
        let start = [10e-12, 35e-12, 65.5e-12, 89.5e-12, 122.5e-12, 428.6e-12, 1500e-12];
        let floor = |x: f64| 5.0 / 3.0 * x;
        let states = |x: f64| {
            let side = |own: f64, binding: Binding| if own >= floor(x) { SideValue { value: own, binding: Some(binding) } } else { SideValue { value: floor(x), binding: Some(Binding::Floor) } };
            vec![side(65e-12, Binding::Glitch), side(191e-12 - 0.05 * x, Binding::Glitch)]
        };
        let meeting = 191e-12 / (5.0 / 3.0 + 0.05);
        let grid = refine_constraint_grid(&start, &[], |x, _| Ok(states(x))).unwrap();
        println!("related {:?} ps, placed {:?}, worst {:.2}, the rule changes at {:.2} ps", ps(&grid.related), grid.placed, grid.worst, meeting * 1e12);
        assert!(!grid.missing && grid.worst <= 1.0);
        let (axis, place, kind) = grid.placed[0];
        assert_eq!((axis, kind), (0, Placed::RuleChange));
        assert!((place / meeting).ln().abs() <= (start[4] / start[3]).ln() / 2f64.powi(RULE_STEPS as i32 + 1));
    }

    #[test]
    fn refinement_of_a_jump_stops_at_its_cap() {
        // pass and fail not monotone: the value jumps by 10 ps at 61 ps on the related pin, so bilinear lookup
        // misses by about half the jump at any interval width
        let jump = |x: f64, _: f64| if x < 61e-12 { 50e-12 } else { 60e-12 };
        let grid = refine_constraint_grid(&START, &START, |x, y| one(jump(x, y))).unwrap();
        println!("related {:?} ps, worst {:.2} of the bound, missing {}, cause {:?}", ps(&grid.related), grid.worst, grid.missing, grid.cause);
        assert!(grid.missing && grid.worst > 1.0);
        assert_eq!(grid.cause, Some(Cause::Jump));
        assert_eq!(per_interval(&grid.related, &START)[0], MOST_ADDED_PER_INTERVAL, "two values in the first interval, no extra ones");
        assert!(grid.related.len() <= START.len() + 2 * MOST_ADDED_PER_INTERVAL);
        assert!(grid.constrained.len() <= START.len() + 2 * MOST_ADDED_PER_INTERVAL);
        println!("a pulse width of one axis stops at its cap too");
        let pulse = refine_constraint_grid(&START, &[], |x, y| one(jump(x, y))).unwrap();
        assert!(pulse.missing && pulse.constrained.is_empty() && pulse.added == [MOST_ADDED_PER_INTERVAL, 0]);
        assert_eq!(pulse.cause, Some(Cause::Jump));
        println!("a jump of 0.6 ps stays inside the share and passes untouched");
        let small = refine_constraint_grid(&START, &[], |x, _| one(if x < 61e-12 { 50e-12 } else { 50.6e-12 })).unwrap();
        assert!(!small.missing && small.added == [0, 0] && small.cause.is_none());
    }

    #[test]
    fn cause_just_past_the_jump_share() {
        // the worst point lies between 10 ps and a split at 20 ps, whose older neighbour is 40 ps
        let axes = [vec![10e-12, 20e-12, 40e-12], vec![]];
        let mut born = [BTreeMap::new(), BTreeMap::new()];
        for (value, age) in [(10e-12f64, 0), (20e-12, 1), (40e-12, 0)] {
            born[0].insert(value.to_bits(), age);
        }
        for (share, cause) in [(0.91, Cause::Jump), (0.89, Cause::Curve)] {
            let table = move |x: f64, _: f64| if x < 15e-12 { 50e-12 } else if x < 30e-12 { 50e-12 + share * 10e-12 } else { 60e-12 };
            assert_eq!(cause_of(&axes, &born, (14e-12, 14e-12), true, table), cause, "at {:.2} of the parent's step", share);
        }
        println!("a step under the bound is no jump, however it splits");
        let flat = |x: f64, _: f64| if x < 15e-12 { 50e-12 } else { 51e-12 };
        assert_eq!(cause_of(&axes, &born, (14e-12, 14e-12), true, flat), Cause::Curve);
        println!("an interval of the starting grid has no parent: a curve");
        let mut young = born.clone();
        young[0].insert(20e-12f64.to_bits(), 0);
        assert_eq!(cause_of(&axes, &young, (14e-12, 14e-12), true, |x, _| if x < 15e-12 { 50e-12 } else { 60e-12 }), Cause::Curve);
    }

    #[test]
    fn halving_test_just_past_half() {
        assert!(halved(2.0, 1.0), "exactly half");
        assert!(!halved(2.0, 1.0 + 1e-9));
        assert!(halved(0.7, 0.4), "under the share though not half");
        assert!(!halved(0.7, 0.4 + 1e-9));
    }

    #[test]
    fn binding_state_in_either_order() {
        let plain = |values: &[f64]| values.iter().map(|&v| SideValue::plain(v)).collect::<Vec<_>>();
        assert_eq!(binding_state(&plain(&[30e-12, 45e-12])), 1);
        assert_eq!(binding_state(&plain(&[45e-12, 30e-12])), 0);
        assert_eq!(binding_state(&plain(&[-20e-12, -5e-12])), 1, "the less negative hold is the larger");
        assert_eq!(binding_state(&plain(&[4e-12, 4e-12])), 0, "the first of equal ones");
    }

    #[test]
    fn refinement_judges_quarter_points_not_midpoints() {
        let points = between_points(&START, &START);
        assert_eq!(points.len(), 16);
        for (x, y, i, j) in points {
            for (value, k) in [(x, i), (y, j)] {
                let (low, high) = (START[k], START[k + 1]);
                assert!(value > low && value < high);
                assert!((value - (low * high).sqrt()).abs() > 1e-15 && (value - 0.5 * (low + high)).abs() > 1e-15, "a midpoint is the release check's");
            }
        }
    }

    #[test]
    fn refinement_just_inside_and_past_its_share() {
        // a kink at the first quarter point of the first interval, sized to miss by just under and just over
        // BETWEEN_SHARE of the 2 ps floor there
        let middle = START[0] * (START[1] / START[0]).powf(0.25);
        for (share, grows) in [(0.39, false), (0.41, true)] {
            let height = share * 2e-12;
            let tent = move |x: f64| 30e-12 + height * (1.0 - ((x - middle).abs() / (middle - START[0])).min(1.0));
            let grid = refine_constraint_grid(&START, &[], |x, _| one(tent(x))).unwrap();
            println!("a miss of {:.2} of the bound: added {:?}, worst {:.3}", share, grid.added, grid.worst);
            assert_eq!(grid.added[0] > 0, grows);
        }
    }

    #[test]
    fn failed_or_garbled_points_fail_refinement() {
        let result = refine_constraint_grid(&START, &START, |x, _| if x > 1e-9 { anyhow::bail!("the bracket never passed") } else { one(1e-12) });
        assert!(result.unwrap_err().to_string().contains("never passed"));
        println!("a point without side states fails");
        let empty = refine_constraint_grid(&START, &START, |x, _| if x > 1e-9 { Ok(vec![]) } else { one(1e-12) });
        assert!(empty.unwrap_err().to_string().contains("no side state"));
        println!("points with different counts of side states fail");
        let uneven = refine_constraint_grid(&START, &[], |x, _| Ok(vec![SideValue::plain(1e-12); if x > 1e-9 { 2 } else { 1 }]));
        assert!(uneven.unwrap_err().to_string().contains("side states at"));
    }

    #[test]
    fn geometric_grid_ends_exactly() {
        let grid = geometric(10e-12, 1.5e-9, 7);
        assert_eq!(grid.len(), 7);
        assert_eq!(grid[0], 10e-12);
        assert_eq!(grid[6], 1.5e-9);
        assert!((grid[1] / grid[0] - grid[6] / grid[5]).abs() < 1e-9);
    }
}
