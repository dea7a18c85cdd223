//! Delay grids and their refinement

use super::run::{EdgeResult, Setup};
use super::{ArcSpec, CellSpec};
use anyhow::Result;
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

/// Most values that refinement may add to one interval of a constraint table's starting grid, on each axis
pub const MOST_ADDED_PER_INTERVAL: usize = 2;

/// A constraint table's grid after refinement
#[derive(Clone, Debug, PartialEq)]
pub struct RefinedGrid {
    pub related: Vec<f64>,
    /// empty for a table of one axis
    pub constrained: Vec<f64>,
    /// worst between-point error of the final grid, as a share of the bound, and where
    pub worst: f64,
    pub worst_at: (f64, f64),
    /// values added on each axis
    pub added: [usize; 2],
    /// some interval still misses the bound, and refinement is at its cap there
    pub missing: bool,
    /// solver bisections run
    pub runs: usize,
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

/// Add points to a constraint table's grid wherever its bilinear value at a quarter point of an interval misses
/// a fresh bisection there by more than BETWEEN_SHARE of the 5 % or 2 ps bound. A failing grid cell is split at
/// its geometric midpoint along the axis that interpolates worse there, or along both where each misses by half
/// the share, or along the other axis where the wanted one is at its cap.
/// Each interval of the starting grid takes at most MOST_ADDED_PER_INTERVAL values on each axis, so a table
/// that jumps where pass and fail are not monotone cannot halve one interval forever. `value` gives the
/// bisection at a pair of slews; a table of one axis has an empty constrained axis and takes (x, x).
pub fn refine_constraint_grid(related: &[f64], constrained: &[f64], value: impl Fn(f64, f64) -> Result<f64> + Sync) -> Result<RefinedGrid> {
    let pulse = constrained.is_empty();
    let starts = [related.to_vec(), constrained.to_vec()];
    let mut axes = starts.clone();
    let mut done: BTreeMap<(u64, u64), f64> = BTreeMap::new();
    let key = |x: f64, y: f64| (x.to_bits(), if pulse { x.to_bits() } else { y.to_bits() });
    let run_all = |wanted: Vec<(f64, f64)>, done: &mut BTreeMap<(u64, u64), f64>| -> Result<()> {
        let mut fresh: Vec<(f64, f64)> = wanted.into_iter().filter(|&(x, y)| !done.contains_key(&key(x, y))).collect();
        fresh.sort_by(|a, b| a.partial_cmp(b).unwrap());
        fresh.dedup();
        let results: Vec<Result<f64>> = fresh.par_iter().map(|&(x, y)| value(x, if pulse { x } else { y })).collect();
        for ((x, y), result) in fresh.into_iter().zip(results) {
            done.insert(key(x, y), result?);
        }
        Ok(())
    };
    // the starting interval that holds a value, on one axis
    let home = |axis: usize, v: f64| starts[axis].windows(2).position(|pair| v > pair[0] && v < pair[1]);
    let mut added_in = [vec![0usize; related.len().saturating_sub(1)], vec![0usize; constrained.len().saturating_sub(1)]];

    loop {
        let (rows, columns) = (&axes[0], &axes[1]);
        let grid: Vec<(f64, f64)> = if pulse {
            rows.iter().map(|&x| (x, x)).collect()
        } else {
            rows.iter().flat_map(|&x| columns.iter().map(move |&y| (x, y))).collect()
        };
        let between = between_points(rows, columns);
        run_all(grid.into_iter().chain(between.iter().map(|&(x, y, _, _)| (x, y))).collect(), &mut done)?;
        let at = |x: f64, y: f64| done[&key(x, y)];
        let values: Vec<Vec<f64>> = if pulse {
            rows.iter().map(|&x| vec![at(x, x)]).collect()
        } else {
            rows.iter().map(|&x| columns.iter().map(|&y| at(x, y)).collect()).collect()
        };

        // judge every midpoint, keeping the worst of each failing cell
        let mut worst = 0.0f64;
        let mut worst_at = (rows[0], rows[0]);
        let mut failing: Vec<(usize, usize, f64, f64, f64)> = Vec::new();
        for &(x, y, i, j) in &between {
            let fresh = at(x, y);
            let share = (lookup(rows, columns, &values, x, y) - fresh).abs() / allowed(fresh);
            if share > worst || share.is_nan() {
                worst = share;
                worst_at = (x, y);
            }
            if share > BETWEEN_SHARE || share.is_nan() {
                match failing.iter_mut().find(|cell| cell.0 == i && cell.1 == j) {
                    Some(cell) if share > cell.4 => *cell = (i, j, x, y, share),
                    Some(_) => {}
                    None => failing.push((i, j, x, y, share)),
                }
            }
        }
        let runs = done.len();
        let finish = |axes: [Vec<f64>; 2], missing: bool| RefinedGrid {
            added: [axes[0].len() - starts[0].len(), axes[1].len() - starts[1].len()],
            related: axes[0].clone(),
            constrained: axes[1].clone(),
            worst,
            worst_at,
            missing,
            runs,
        };
        if failing.is_empty() {
            return Ok(finish(axes, false));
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
        let at = |x: f64, y: f64| done[&key(x, y)];
        let mut new = [Vec::new(), Vec::new()];
        for &(i, j, _, _, _) in &failing {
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

            // split along the wanted axes, or along the other where those are at their cap
            let mut split = false;
            for pass in [true, false] {
                for axis in 0..if pulse { 1 } else { 2 } {
                    if split && !pass || wanted[axis] != pass {
                        continue;
                    }
                    let place = places[axis];
                    let Some(interval) = home(axis, place) else { continue };
                    if added_in[axis][interval] < MOST_ADDED_PER_INTERVAL && !new[axis].contains(&place) && !axes[axis].contains(&place) {
                        new[axis].push(place);
                        added_in[axis][interval] += 1;
                        split = true;
                    }
                }
                if split {
                    break;
                }
            }
        }
        if new[0].is_empty() && new[1].is_empty() {
            return Ok(finish(axes, worst > 1.0 || worst.is_nan()));
        }
        for axis in 0..2 {
            axes[axis].extend(new[axis].drain(..));
            axes[axis].sort_by(|a, b| a.partial_cmp(b).unwrap());
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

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

    #[test]
    fn refinement_leaves_a_bilinear_table_alone() {
        // corners all differ and the table is exact between them
        let f = |x: f64, y: f64| 20e-12 + 0.05 * x + 0.1 * y + 1e8 * x * y;
        let grid = refine_constraint_grid(&START, &START, |x, y| Ok(f(x, y))).unwrap();
        println!("worst {:.2e}, runs {}", grid.worst, grid.runs);
        assert_eq!(grid.added, [0, 0]);
        assert!(grid.worst < 1e-6 && !grid.missing);
        assert_eq!(grid.runs, 9 + 16);
    }

    #[test]
    fn refinement_follows_a_curve_until_it_fits() {
        // 90 ps less a dip of 6 ps centred at 70 ps on both pins, as dlclkp_1's GATE setup dips
        let f = |x: f64, y: f64| 90e-12 - 6e-12 * (-((x / 70e-12).ln().powi(2) + (y / 70e-12).ln().powi(2))).exp();
        let grid = refine_constraint_grid(&START, &START, |x, y| Ok(f(x, y))).unwrap();
        println!(
            "related {:?} ps, constrained {:?} ps, worst {:.2} of the bound, {} runs",
            grid.related.iter().map(|x| (x * 1e12 * 10.0).round() / 10.0).collect::<Vec<_>>(),
            grid.constrained.iter().map(|x| (x * 1e12 * 10.0).round() / 10.0).collect::<Vec<_>>(),
            grid.worst,
            grid.runs
        );
        assert!(grid.added[0] + grid.added[1] > 0 && grid.worst <= BETWEEN_SHARE && !grid.missing);
        for value in START {
            assert!(grid.related.contains(&value) && grid.constrained.contains(&value), "the starting grid stays");
        }
    }

    #[test]
    fn refinement_of_a_jump_stops_at_its_cap() {
        // pass and fail not monotone: the value jumps by 10 ps at 61 ps on the related pin, so bilinear lookup
        // misses by about half the jump at any interval width
        let jump = |x: f64, _: f64| if x < 61e-12 { 50e-12 } else { 60e-12 };
        let grid = refine_constraint_grid(&START, &START, |x, y| Ok(jump(x, y))).unwrap();
        println!("related {:?}, worst {:.2} of the bound, missing {}", grid.related, grid.worst, grid.missing);
        assert!(grid.missing && grid.worst > 1.0);
        let inside = grid.related.iter().filter(|&&x| x > START[0] && x < START[1]).count();
        assert_eq!(inside, MOST_ADDED_PER_INTERVAL, "two values in the first interval, no more");
        assert!(grid.related.len() <= START.len() + 2 * MOST_ADDED_PER_INTERVAL);
        assert!(grid.constrained.len() <= START.len() + 2 * MOST_ADDED_PER_INTERVAL);
        println!("a pulse width of one axis stops at its cap too");
        let pulse = refine_constraint_grid(&START, &[], |x, y| Ok(jump(x, y))).unwrap();
        assert!(pulse.missing && pulse.constrained.is_empty() && pulse.added == [MOST_ADDED_PER_INTERVAL, 0]);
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
            let grid = refine_constraint_grid(&START, &[], |x, _| Ok(tent(x))).unwrap();
            println!("a miss of {:.2} of the bound: added {:?}, worst {:.3}", share, grid.added, grid.worst);
            assert_eq!(grid.added[0] > 0, grows);
        }
    }

    #[test]
    fn failed_bisection_fails_refinement() {
        let result = refine_constraint_grid(&START, &START, |x, _| if x > 1e-9 { anyhow::bail!("the bracket never passed") } else { Ok(1e-12) });
        assert!(result.unwrap_err().to_string().contains("never passed"));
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
