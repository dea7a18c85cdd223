//! Setup, hold and pulse width by bisection

use super::run::{Presets, Setup, DRIFT_WINDOW, HELD_VOLTS, MOST_CHECKPOINTS, ROUNDING, SETTLE};
use crate::measure::Trace;
use crate::solver::{resume_point, transient, transient_kept, transient_resumed, Checkpoint, Circuit, Control, Options, Variation, Waveform};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::sync::Arc;

/// A delay may exceed its trial's own reference by this share of the nominal reference's magnitude at the
/// point, the same allowance for every sample
pub const PUSHOUT_SHARE: f64 = 0.1;
/// An allowance under this, ten times the bisection's resolution, fails its point instead of bisecting on
/// step noise
pub const LEAST_ALLOWANCE: f64 = 1e-12;
/// An output that should stand may move by this share of the swing
pub const GLITCH_SHARE: f64 = 0.1;
/// Offset of the reference trial, on the passing side, beyond the edges' own length
pub const REFERENCE_OFFSET: f64 = 2e-9;
/// First half-width of a bracket about its start
pub const BRACKET_HALF: f64 = 50e-12;
/// Times a bracket may double before the run fails
pub const MOST_WIDENINGS: usize = 5;
/// Bisection stops below this width, and fails if this many halvings leave it wider
pub const RESOLUTION: f64 = 0.1e-12;
pub const MOST_HALVINGS: usize = 40;
/// A mismatch sample's first half-width about its nominal value: this share of the two slews' sum, and no
/// less than SAMPLE_HALF_LEAST, since a sample's spread grows with the slews
pub const SAMPLE_HALF_SHARE: f64 = 0.03;
pub const SAMPLE_HALF_LEAST: f64 = 2e-12;
/// Times a sample's bracket may double on one side before the run fails
pub const SAMPLE_WIDENINGS: usize = 10;
/// Observation after the later event ends
pub const OBSERVE: f64 = 3e-9;
/// A solver trial ends before its window closes at a point where the cell is at rest: every input is still, and
/// every output, storage node and free gate node lies within REST_VOLTS of a rail and moved no faster than
/// REST_RATE over the last step. A latch whose nodes all sit at a rail cannot flip with its inputs still, so the
/// rest of the window could neither move the output nor change the verdict. Stack nodes between two devices that
/// are off drive no gate and drift by leakage at tens of millivolts a nanosecond, so they are not watched.
pub const REST_VOLTS: f64 = HELD_VOLTS;
pub const REST_RATE: f64 = 1e6;
/// A solver trial's step ceiling where every input is flat up to its next corner and no node moved more than
/// the solver's quiet_volts over the last step, as between the two events of a reference trial
pub const QUIET_STEP: f64 = 200e-12;

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ConstraintSpec {
    /// the constrained pin
    pub pin: String,
    pub related: String,
    pub timing_type: String,
    /// the side state that makes the pin observable, written with the group
    pub when: Option<String>,
    pub rise: Option<Plans>,
    pub fall: Option<Plans>,
    /// each edge's table axes where refinement added points to the starting grid
    pub rise_grid: Option<ConstraintGrid>,
    pub fall_grid: Option<ConstraintGrid>,
}

/// A constraint table's axes, in picoseconds as the cell descriptions hold them
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ConstraintGrid {
    pub related_ps: Vec<f64>,
    /// empty for a pulse width
    #[serde(default)]
    pub constrained_ps: Vec<f64>,
    /// why the table is left out of the written library: it still missed its bound at the refinement cap
    pub left_out: Option<String>,
}

/// One plan, or one for each side state, of which the table takes the largest value
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(untagged)]
pub enum Plans {
    One(ConstraintPlan),
    Many(Vec<ConstraintPlan>),
}

impl Plans {
    pub fn all(&self) -> Vec<&ConstraintPlan> {
        match self {
            Plans::One(plan) => vec![plan],
            Plans::Many(plans) => plans.iter().collect(),
        }
    }
}

/// Start levels and preset toggles as for a delay arc, then two events and the rule that judges them
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ConstraintPlan {
    pub start: BTreeMap<String, u8>,
    pub preset: Vec<String>,
    /// "switch" or "stand"
    pub rule: String,
    /// for "switch": the event (1 or 2) that the output's delay counts from
    pub from: Option<usize>,
    pub output: String,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Setup,
    Hold,
    Pulse,
}

/// One toggle of a pin: which pin and whether it rises
#[derive(Clone, Debug, PartialEq)]
pub struct Event {
    pub pin: String,
    pub rising: bool,
}

impl ConstraintSpec {
    pub fn kind(&self) -> Result<Kind> {
        let kind = self.timing_type.as_str();
        if kind.starts_with("setup_") || kind.starts_with("recovery_") {
            Ok(Kind::Setup)
        } else if kind.starts_with("hold_") || kind.starts_with("removal_") {
            Ok(Kind::Hold)
        } else if kind == "min_pulse_width" {
            Ok(Kind::Pulse)
        } else {
            bail!("timing_type {} is not a setup, hold, recovery, removal or min_pulse_width", kind)
        }
    }

    pub fn name(&self) -> String {
        format!("{}/{}/{}", self.pin, self.timing_type, self.related)
    }

    /// The first side state's plan of an edge
    pub fn plan(&self, rising: bool) -> Option<&ConstraintPlan> {
        self.plans(rising).into_iter().next()
    }

    /// Every side state's plan of an edge
    pub fn plans(&self, rising: bool) -> Vec<&ConstraintPlan> {
        let plans = if rising { self.rise.as_ref() } else { self.fall.as_ref() };
        plans.map(Plans::all).unwrap_or_default()
    }

    /// The two events of a trial for the constrained pin's edge; the offset runs from the first to the second
    pub fn events(&self, rising: bool) -> Result<[Event; 2]> {
        let related_rising = self.timing_type.ends_with("_rising");
        let data = Event { pin: self.pin.clone(), rising };
        let clock = Event { pin: self.related.clone(), rising: related_rising };
        Ok(match self.kind()? {
            Kind::Setup => [data, clock],
            Kind::Hold => [clock, data],
            Kind::Pulse => [data, Event { pin: self.pin.clone(), rising: !rising }],
        })
    }

    /// The table axes of an edge in seconds: related-pin transitions, and constrained-pin transitions (empty
    /// for a pulse width). Without a committed grid they are the starting grid.
    pub fn grid(&self, rising: bool) -> Result<(Vec<f64>, Vec<f64>)> {
        let pulse = self.kind()? == Kind::Pulse;
        let start = starting_axis();
        let Some(grid) = (if rising { self.rise_grid.as_ref() } else { self.fall_grid.as_ref() }) else {
            return Ok((start.clone(), if pulse { vec![] } else { start }));
        };
        // take a written starting value as the exact one, since the description holds picoseconds to a few decimals
        let seconds = |values: &[f64]| {
            values
                .iter()
                .map(|value| {
                    let value = value * 1e-12;
                    start.iter().copied().find(|exact| (exact - value).abs() <= 1e-5 * exact).unwrap_or(value)
                })
                .collect::<Vec<f64>>()
        };
        let (related, constrained) = (seconds(&grid.related_ps), seconds(&grid.constrained_ps));
        for (name, axis, wanted) in [("related", &related, true), ("constrained", &constrained, !pulse)] {
            if !wanted {
                if !axis.is_empty() {
                    bail!("{}: a pulse width has no constrained axis", self.name());
                }
                continue;
            }
            if !axis.windows(2).all(|pair| pair[0] < pair[1]) || axis.iter().any(|value| !value.is_finite()) {
                bail!("{}: the {} axis of its {} grid does not rise", self.name(), name, if rising { "rise" } else { "fall" });
            }
            for value in &start {
                if !axis.contains(value) {
                    bail!("{}: the {} axis of its {} grid lacks the starting point {:.4} ps", self.name(), name, if rising { "rise" } else { "fall" }, value * 1e12);
                }
            }
        }
        Ok((related, constrained))
    }

    /// Why an edge's table is left out of the written library, where it is
    pub fn left_out(&self, rising: bool) -> Option<&str> {
        let grid = if rising { self.rise_grid.as_ref() } else { self.fall_grid.as_ref() };
        grid.and_then(|grid| grid.left_out.as_deref())
    }

    /// The key of an edge's table in the list of open items
    pub fn table_key(&self, cell: &str, rising: bool) -> String {
        format!("{}/{}/{}", cell, self.name(), if rising { "rise" } else { "fall" })
    }

    pub fn rule(&self, rising: bool) -> Result<Rule> {
        self.rule_of(self.plan(rising).context("no plan for that edge")?)
    }

    pub fn rule_of(&self, plan: &ConstraintPlan) -> Result<Rule> {
        match (plan.rule.as_str(), plan.from) {
            ("switch", Some(from @ (1 | 2))) => Ok(Rule::Switch { from }),
            ("stand", from @ (None | Some(1 | 2))) => Ok(Rule::Stand { from }),
            (rule, from) => bail!("{}: rule {} with from {:?} is not 'switch' from 1 or 2, or 'stand'", self.name(), rule, from),
        }
    }

    pub fn check(&self, inputs: &[&str], outputs: &[&str]) -> Result<()> {
        let kind = self.kind()?;
        if !inputs.contains(&self.pin.as_str()) || !inputs.contains(&self.related.as_str()) {
            bail!("{}: pin and related pin must be inputs", self.name());
        }
        if (kind == Kind::Pulse) != (self.pin == self.related) {
            bail!("{}: a pulse width relates a pin to itself, and nothing else does", self.name());
        }
        if self.rise.is_none() && self.fall.is_none() {
            bail!("{}: neither edge has a plan", self.name());
        }
        for (rising, plan) in [true, false].into_iter().flat_map(|rising| self.plans(rising).into_iter().map(move |plan| (rising, plan))) {
            self.rule_of(plan)?;
            if !outputs.contains(&plan.output.as_str()) {
                bail!("{}: {} is not an output", self.name(), plan.output);
            }

            // the events must find their pins at the level they leave
            let mut levels = plan.start.clone();
            for pin in &plan.preset {
                let Some(level) = levels.get_mut(pin) else {
                    bail!("{}: preset toggles {}, which has no level", self.name(), pin);
                };
                *level = 1 - *level;
            }
            for event in self.events(rising)? {
                let Some(level) = levels.get_mut(&event.pin) else {
                    bail!("{}: {} has no start level", self.name(), event.pin);
                };
                if (*level == 0) != event.rising {
                    bail!("{}: {} is at {} when it must {}", self.name(), event.pin, level, if event.rising { "rise" } else { "fall" });
                }
                *level = 1 - *level;
            }
        }
        Ok(())
    }
}

/// Transitions from 10 ps to 1.5 ns, geometric, on each axis of every constraint table before refinement
pub const STARTING_POINTS: usize = 5;
pub const STARTING_FIRST: f64 = 10e-12;
pub const STARTING_LAST: f64 = 1.5e-9;

pub fn starting_axis() -> Vec<f64> {
    super::grid::geometric(STARTING_FIRST, STARTING_LAST, STARTING_POINTS)
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Rule {
    /// the output reaches its new level, with its delay from event `from` at most its reference plus the allowance
    Switch { from: usize },
    /// the output stays within GLITCH_SHARE of its level, from the first event's start or from the threshold
    /// crossing of event `from`
    Stand { from: Option<usize> },
}

/// The rule that a failing trial breaks. A constraint table kinks where the rule at its failing edge changes,
/// as where the least pulse width rises off the driver waveform's shortest pulse.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Binding {
    /// late, or never switching: the pushout rule
    Pushout,
    /// an output that moves where it should stand, or leaves or never reaches its new level
    Glitch,
    /// the two edges cannot be placed at the offset, as below a pulse's shortest width
    Floor,
}

/// What a trial shows
#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub pass: bool,
    pub delay: Option<f64>,
    /// largest move, as a share of the swing, of an output that should stand
    pub glitch: f64,
    pub reason: String,
    pub binding: Binding,
}

/// The glitch rule: the output must stay within GLITCH_SHARE of `level` from `from` on
pub fn judge_stand(trace: &Trace, level: f64, swing: f64, from: f64) -> Verdict {
    let glitch = trace
        .time
        .iter()
        .zip(&trace.volts)
        .filter(|(time, _)| **time >= from)
        .map(|(_, volts)| (volts - level).abs() / swing)
        .fold(0.0, f64::max);
    let pass = glitch <= GLITCH_SHARE;
    let reason = if pass {
        format!("stands, moving {:.1} % of the swing", glitch * 100.0)
    } else {
        format!("moves {:.1} % of the swing where it should stand", glitch * 100.0)
    };
    Verdict { pass, delay: None, glitch, reason, binding: Binding::Glitch }
}

/// The pushout allowance of a point: PUSHOUT_SHARE of its nominal reference delay's magnitude. The delay between
/// 50 % crossings can lie near or below zero at slow clock edges, so the allowance is never taken from a
/// sample's own reference, and one under LEAST_ALLOWANCE fails the point.
pub fn pushout_allowance(nominal_reference: f64) -> Result<f64> {
    let allowance = PUSHOUT_SHARE * nominal_reference.abs();
    if !(allowance >= LEAST_ALLOWANCE) {
        bail!(
            "the pushout allowance {:.3} ps ({:.0} % of the nominal reference {:.3} ps) is under {:.1} ps",
            allowance * 1e12,
            PUSHOUT_SHARE * 100.0,
            nominal_reference * 1e12,
            LEAST_ALLOWANCE * 1e12
        );
    }
    Ok(allowance)
}

/// The pushout rule: the output crosses `threshold` towards `target` at most `reference` plus `allowance` after
/// `event`, reaches the band of GLITCH_SHARE about `target`, and stays there
pub fn judge_switch(trace: &Trace, target: f64, swing: f64, threshold: f64, event: f64, reference: f64, allowance: f64) -> Verdict {
    let rising = target > threshold;
    let fail = |reason: String, delay: Option<f64>, glitch: f64, binding: Binding| Verdict { pass: false, delay, glitch, reason, binding };
    let Some(crossing) = trace.last_crossing(threshold, rising) else {
        return fail("never switches".to_string(), None, 0.0, Binding::Pushout);
    };
    let delay = crossing - event;
    let band = GLITCH_SHARE * swing;
    let entry = trace.time.iter().zip(&trace.volts).position(|(time, volts)| *time >= crossing && (volts - target).abs() <= band);
    let Some(entry) = entry else {
        return fail("never reaches its new level".to_string(), Some(delay), 0.0, Binding::Glitch);
    };
    let away = trace.volts[entry..].iter().map(|volts| (volts - target).abs() / swing).fold(0.0, f64::max);
    if away > GLITCH_SHARE {
        return fail(format!("leaves its new level by {:.1} % of the swing", away * 100.0), Some(delay), away, Binding::Glitch);
    }
    if delay > reference + allowance {
        return fail(
            format!(
                "delay {:.2} ps exceeds the reference {:.2} ps by {:.2} ps, past the allowance {:.2} ps",
                delay * 1e12,
                reference * 1e12,
                (delay - reference) * 1e12,
                allowance * 1e12
            ),
            Some(delay),
            away,
            Binding::Pushout,
        );
    }
    Verdict { pass: true, delay: Some(delay), glitch: away, reason: format!("switches in {:.2} ps", delay * 1e12), binding: Binding::Pushout }
}

/// A failure that the rest of a trial cannot undo, tested on each point as the solver accepts it
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum EarlyStop {
    /// the glitch rule: from `from` on, a move from `level` of more than GLITCH_SHARE of the swing
    Glitch { level: f64, swing: f64, from: f64 },
    /// the pushout rule: more than `longest` after `event`, an output still strictly on the start side of
    /// `threshold`, which a crossing in the direction `rising` leaves
    Pushout { threshold: f64, rising: bool, event: f64, longest: f64 },
}

impl EarlyStop {
    /// The failing verdict that one output point settles, or None where the trial must go on
    pub fn verdict(&self, time: f64, volts: f64) -> Option<Verdict> {
        match *self {
            EarlyStop::Glitch { level, swing, from } => {
                let glitch = (volts - level).abs() / swing;
                (time >= from && glitch > GLITCH_SHARE).then(|| Verdict {
                    pass: false,
                    delay: None,
                    glitch,
                    reason: format!("stopped early at {:.4} ns, moving {:.1} % of the swing where it should stand", time * 1e9, glitch * 100.0),
                    binding: Binding::Glitch,
                })
            }
            EarlyStop::Pushout { threshold, rising, event, longest } => {
                // the same sense of start side as Trace::crossings, so a point at the threshold has crossed, and
                // the delay taken as judge_switch takes it, so any later crossing fails there too after rounding
                let sign = if rising { 1.0 } else { -1.0 };
                (time - event > longest && sign * (volts - threshold) < 0.0).then(|| Verdict {
                    pass: false,
                    delay: None,
                    glitch: 0.0,
                    reason: format!(
                        "stopped early at {:.4} ns, still at {:.3} V short of the threshold {:.3} V past the pushout limit {:.4} ns",
                        time * 1e9,
                        volts,
                        threshold,
                        (event + longest) * 1e9
                    ),
                    binding: Binding::Pushout,
                })
            }
        }
    }
}

/// Whether a trial's cell is at rest between two accepted points after its inputs' last corner: every watched
/// node within REST_VOLTS of a rail, and moving no faster than REST_RATE between the two
pub fn at_rest(watched: &[usize], supply: f64, before: (f64, &[f64]), now: (f64, &[f64])) -> bool {
    let step = now.0 - before.0;
    if !(step > 0.0) {
        return false;
    }
    watched.iter().all(|&node| {
        let volts = now.1[node];
        volts.abs().min((volts - supply).abs()) <= REST_VOLTS && (volts - before.1[node]).abs() <= REST_RATE * step
    })
}

thread_local! {
    static SOLVER_TRIALS: std::cell::Cell<usize> = const { std::cell::Cell::new(0) };
}

/// Solver trials run so far on this thread, for the trial counts of a report
pub fn solver_trials() -> usize {
    SOLVER_TRIALS.with(|count| count.get())
}

/// A trial's output trace, and the failing verdict that stopped it early where one did
#[derive(Clone, Debug, Default)]
pub struct TrialRun {
    pub trace: Trace,
    pub stopped: Option<Verdict>,
}

/// A bisection's result: the least passing offset found, the bracket and the trial count
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Bisection {
    pub value: f64,
    pub failing: f64,
    pub trials: usize,
    pub widenings: usize,
}

/// The first bracket, its growth and the end of its halving
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bracket {
    pub first_half: f64,
    pub most_widenings: usize,
    pub resolution: f64,
    pub most_halvings: usize,
}

impl Bracket {
    pub const CHARACTERISE: Bracket =
        Bracket { first_half: BRACKET_HALF, most_widenings: MOST_WIDENINGS, resolution: RESOLUTION, most_halvings: MOST_HALVINGS };

    /// The same limits from another first half-width
    pub fn from_half(first_half: f64) -> Bracket {
        Bracket { first_half, ..Bracket::CHARACTERISE }
    }

    /// A mismatch sample's bracket about its nominal value at a pair of slews
    pub fn sample(related: f64, constrained: f64) -> Bracket {
        Bracket {
            first_half: (SAMPLE_HALF_SHARE * (related + constrained)).max(SAMPLE_HALF_LEAST),
            most_widenings: SAMPLE_WIDENINGS,
            ..Bracket::CHARACTERISE
        }
    }
}

/// Bisection with the characterisation's bracket
pub fn bisect(start: f64, passes: impl FnMut(f64) -> Result<bool>) -> Result<Bisection> {
    bisect_with(start, &Bracket::CHARACTERISE, passes)
}

/// Bracket about `start` by the first half-width, double it up to its count until its upper end passes and
/// its lower end fails, then halve it to the resolution. Passing must lie above failing. A bracket that never
/// passes and fails, or is still wider than the resolution after the last halving, fails the run.
pub fn bisect_with(start: f64, bracket: &Bracket, mut passes: impl FnMut(f64) -> Result<bool>) -> Result<Bisection> {
    let mut trials = 0;
    let mut judge = |offset: f64| -> Result<bool> {
        trials += 1;
        passes(offset)
    };
    let mut half = bracket.first_half;
    let mut widenings = 0;
    let (mut low, mut high);
    loop {
        low = start - half;
        high = start + half;
        let high_passes = judge(high)?;
        let low_passes = judge(low)?;
        if high_passes && !low_passes {
            break;
        }
        if widenings == bracket.most_widenings {
            bail!(
                "the bracket {:.1} ps to {:.1} ps never passed at its upper end and failed at its lower end ({} at {:.1} ps, {} at {:.1} ps)",
                low * 1e12,
                high * 1e12,
                if high_passes { "passes" } else { "fails" },
                high * 1e12,
                if low_passes { "passes" } else { "fails" },
                low * 1e12
            );
        }
        half *= 2.0;
        widenings += 1;
    }

    let (failing, value) = halve(low, high, bracket, &mut judge)?;
    Ok(Bisection { value, failing, trials, widenings })
}

/// Bracket about `start` by the first half-width and widen it outward on one side only: where both ends pass,
/// the lower end becomes the passing end and a new lower end lies twice as far below `start`, and the same
/// upward where both fail. Then halve to the resolution as `bisect_with` does. An inverted bracket, whose
/// upper end fails and lower end passes, fails the run, and so does one that never passes and fails.
pub fn bisect_outward(start: f64, bracket: &Bracket, mut passes: impl FnMut(f64) -> Result<bool>) -> Result<Bisection> {
    let mut trials = 0;
    let mut judge = |offset: f64| -> Result<bool> {
        trials += 1;
        passes(offset)
    };
    let mut half = bracket.first_half;
    let (mut low, mut high) = (start - half, start + half);
    let mut high_passes = judge(high)?;
    let mut low_passes = judge(low)?;
    let mut widenings = 0;
    while !(high_passes && !low_passes) {
        if !high_passes && low_passes {
            bail!("the bracket {:.1} ps to {:.1} ps fails at its upper end and passes at its lower end", low * 1e12, high * 1e12);
        }
        if widenings == bracket.most_widenings {
            bail!(
                "the bracket {:.1} ps to {:.1} ps {} at both ends after {} widenings",
                low * 1e12,
                high * 1e12,
                if high_passes { "passes" } else { "fails" },
                widenings
            );
        }
        half *= 2.0;
        widenings += 1;
        if high_passes {
            high = low;
            low = start - half;
            low_passes = judge(low)?;
        } else {
            low = high;
            high = start + half;
            high_passes = judge(high)?;
        }
    }

    let (failing, value) = halve(low, high, bracket, &mut judge)?;
    Ok(Bisection { value, failing, trials, widenings })
}

/// Halve a bracket whose lower end fails and upper end passes until it is narrower than the resolution, and
/// give its two ends; one still wider after the last halving fails the run
fn halve(mut low: f64, mut high: f64, bracket: &Bracket, judge: &mut impl FnMut(f64) -> Result<bool>) -> Result<(f64, f64)> {
    let mut halvings = 0;
    while high - low > bracket.resolution {
        if halvings == bracket.most_halvings {
            bail!(
                "the bracket {:.4} ps to {:.4} ps is still {:.4} ps wide after {} halvings, against {:.4} ps",
                low * 1e12,
                high * 1e12,
                (high - low) * 1e12,
                halvings,
                bracket.resolution * 1e12
            );
        }
        let middle = 0.5 * (low + high);
        if judge(middle)? {
            high = middle;
        } else {
            low = middle;
        }
        halvings += 1;
    }
    Ok((low, high))
}

/// Input waveforms of one trial and the times the judgement needs
#[derive(Clone, Debug)]
pub struct TrialStimulus {
    pub waves: BTreeMap<String, Waveform>,
    /// threshold crossings of the two events
    pub times: [f64; 2],
    pub first_start: f64,
    pub last_end: f64,
}

impl TrialStimulus {
    /// The pin and first corner of the later event, from the stretches over which an input moves after the
    /// settle: None unless there are two of them and they start apart
    pub fn later_event(&self) -> Option<(String, f64)> {
        let mut moves = Vec::new();
        for (pin, wave) in &self.waves {
            let mut moving = false;
            for pair in wave.points.windows(2) {
                let rising_or_falling = pair[0].0 >= self.first_start && pair[1].1 != pair[0].1;
                if rising_or_falling && !moving {
                    moves.push((pin.clone(), pair[0].0));
                }
                moving = rising_or_falling;
            }
        }
        match moves[..] {
            [ref one, ref other] if one.1 != other.1 => Some(if one.1 > other.1 { one.clone() } else { other.clone() }),
            _ => None,
        }
    }
}

/// Result of one constraint point
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PointResult {
    pub related_slew: f64,
    pub constrained_slew: f64,
    pub value: f64,
    pub bisection: Bisection,
    pub reference_delay: Option<f64>,
    /// the side state that set the value, counted from 0
    pub state: usize,
    /// every side state's own value and reference, in plan order; empty for a committed value
    pub states: Vec<StateResult>,
    /// the value was taken from the committed release library, not bisected in this run
    #[serde(default)]
    pub committed: bool,
}

/// One side state's value at a point, and the reference delay of its pushout rule where it has one. A sample
/// starts its bracket about the nominal value, and takes its pushout allowance from the nominal reference.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct StateResult {
    pub value: f64,
    pub reference: Option<f64>,
    /// the rule that the failing end of the state's bisection broke, where the run kept it
    #[serde(default)]
    pub binding: Option<Binding>,
}

/// A constraint table, for one edge of the constrained pin
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ConstraintTable {
    pub rising: bool,
    pub related_slews: Vec<f64>,
    /// empty for a pulse width, whose table has one axis
    pub constrained_slews: Vec<f64>,
    /// [related][constrained], or [related][0] for a pulse width
    pub points: Vec<Vec<PointResult>>,
    pub seconds: f64,
}

impl<'a> Setup<'a> {
    /// The trial's waveforms at an offset from the first event's threshold crossing to the second's; None where
    /// a pin's two edges would overlap
    pub fn trial_stimulus(&self, plan: &ConstraintPlan, events: &[Event; 2], slews: [f64; 2], offset: f64) -> Option<TrialStimulus> {
        let Presets { mut points, quiet_from, .. } = self.presets(&plan.start, &plan.preset);

        // place the events so that the earlier one starts right after the settle
        let shapes: Vec<Vec<(f64, f64)>> = (0..2).map(|k| self.edge_points(slews[k], events[k].rising, 0.0)).collect();
        let relative = [0.0, offset];
        let earliest = (0..2).map(|k| relative[k] + shapes[k][0].0).fold(f64::INFINITY, f64::min);
        let first_start = quiet_from + SETTLE;
        let base = first_start - earliest;
        let mut times = [0.0; 2];
        let mut last_end = 0.0f64;
        for k in 0..2 {
            let at = base + relative[k];
            times[k] = at;
            let mut edge: Vec<(f64, f64)> = shapes[k].iter().map(|&(time, volts)| (time + at, volts)).collect();
            // the earlier edge starts exactly at the end of the settled prefix, not a rounding step away
            if (edge[0].0 - first_start).abs() < ROUNDING {
                edge[0].0 = first_start;
            }
            last_end = last_end.max(edge.last().unwrap().0);
            let wave = points.get_mut(&events[k].pin)?;
            if edge[0].0 <= wave.last().unwrap().0 {
                return None;
            }
            wave.extend(edge);
        }

        // a corner one window before the events on each event pin, so the solver lands there and every
        // trial of a point has the same count of points
        let window = first_start - DRIFT_WINDOW;
        for pin in [&events[0].pin, &events[1].pin] {
            let wave = points.get_mut(pin)?;
            let corner = wave.iter().position(|point| point.0 > window).unwrap_or(wave.len());
            if corner > 0 && wave[corner - 1].0 < window {
                let level = wave[corner - 1].1;
                wave.insert(corner, (window, level));
            }
        }
        let waves = points.into_iter().map(|(pin, points)| (pin, Waveform { points })).collect();
        Some(TrialStimulus { waves, times, first_start, last_end })
    }

    /// Run one trial in full and return the output's trace from the first event on
    pub fn trial(&self, stimulus: &TrialStimulus, output: &str, load: f64, variation: &Variation) -> Result<Trace> {
        Ok(self.trial_until(stimulus, output, load, variation, None)?.trace)
    }

    /// Run one trial, stopped at the first point where `stop` finds the failure settled
    pub fn trial_until(&self, stimulus: &TrialStimulus, output: &str, load: f64, variation: &Variation, stop: Option<&EarlyStop>) -> Result<TrialRun> {
        SOLVER_TRIALS.with(|count| count.set(count.get() + 1));
        let drives = self.drives(&stimulus.waves);
        let loads: BTreeMap<String, f64> = self.spec.outputs().iter().map(|pin| (pin.to_string(), load)).collect();
        let circuit = Circuit::build(self.cell, self.tables, &drives, &loads, variation)?;
        let out_node = circuit.node(output)?;
        let held = self.held_nodes(&circuit)?;
        // settle once for every trial of a plan and sample, then run the events from the saved state
        let prefix = self.prefix(&circuit, &drives, &loads, variation, stimulus.first_start)?;
        let at_start = &prefix.at_start;
        let mut watched = held.clone();
        watched.extend(circuit.instances.iter().map(|instance| instance.terminals[1]).filter(|&node| node < circuit.free));
        watched.sort_unstable();
        watched.dedup();
        let options = Options { quiet_step: QUIET_STEP, ..self.options.clone() };
        let stop_time = stimulus.last_end + OBSERVE;
        let stretch = match &stimulus.later_event() {
            Some(later) => Some(self.stretch(stimulus, later, &loads, variation, &at_start[..circuit.free], &watched, &options)?),
            None => None,
        };
        let mut run = TrialRun::default();
        let mut last: Option<(f64, Vec<f64>)> = None;
        let mut observer = |time: f64, volts: &[f64]| {
            run.trace.push(time, volts[out_node]);
            if let Some(verdict) = stop.and_then(|stop| stop.verdict(time, volts[out_node])) {
                run.stopped = Some(verdict);
                return Control::Stop;
            }

            // end at rest once the inputs are still
            if time >= stimulus.last_end {
                if let Some((before, previous)) = &last {
                    if at_rest(&watched, self.supply, (*before, previous), (time, volts)) {
                        return Control::Stop;
                    }
                }
                let kept = last.get_or_insert_with(|| (time, Vec::with_capacity(volts.len())));
                kept.0 = time;
                kept.1.clear();
                kept.1.extend_from_slice(volts);
            }
            Control::Continue
        };

        // take over from the earlier event's own run where one is kept, or run from the settle
        match stretch.filter(|checkpoints| !checkpoints.is_empty()) {
            Some(checkpoints) => {
                let at = resume_point(&checkpoints, &circuit, stop_time, &options);
                transient_resumed(&circuit, &checkpoints[..=at], stop_time, &options, &mut observer)?;
            }
            None => {
                transient(&circuit, &at_start[..circuit.free], stimulus.first_start, stop_time, &options, &mut observer)?;
            }
        }
        self.check_held(&circuit, &held, at_start, "the first event")?;
        Ok(run)
    }

    /// The checkpoints of the trial's earlier event run on its own from the settle, with the later event's pin
    /// held at its level before `later`, once for each circuit and earlier event. The run ends at rest after the earlier event, at MOST_CHECKPOINTS, or OBSERVE after its inputs'
    /// last corner, and a run that fails keeps an empty stretch so that its trials run in full.
    #[allow(clippy::too_many_arguments)]
    pub fn stretch(
        &self,
        stimulus: &TrialStimulus,
        later: &(String, f64),
        loads: &BTreeMap<String, f64>,
        variation: &Variation,
        at_start: &[f64],
        watched: &[usize],
        options: &Options,
    ) -> Result<Arc<Vec<Checkpoint>>> {
        let (pin, later_start) = later;
        let mut waves = stimulus.waves.clone();
        let Some(wave) = waves.get_mut(pin) else {
            bail!("the later event's pin {} has no waveform", pin);
        };
        wave.points.retain(|point| point.0 < *later_start);
        if wave.points.is_empty() {
            bail!("the later event's pin {} has no level before {:.4} ns", pin, later_start * 1e9);
        }
        let key = format!("{}|{:?}|{}|{:?}|{:e}", self.cell.name, loads, variation.key(), waves, stimulus.first_start);
        if let Some(found) = self.stretches.get(&key) {
            return Ok(found);
        }

        // run the earlier event alone
        let drives = self.drives(&waves);
        let circuit = Circuit::build(self.cell, self.tables, &drives, loads, variation)?;
        let quiet_from = waves.values().map(|wave| wave.points.last().unwrap().0).fold(stimulus.first_start, f64::max);
        let mut last: Option<(f64, Vec<f64>)> = None;
        let mut checkpoints = Vec::new();
        let outcome = transient_kept(
            &circuit,
            at_start,
            stimulus.first_start,
            quiet_from + OBSERVE,
            options,
            &mut |time, volts| {
                if time >= quiet_from {
                    if let Some((before, previous)) = &last {
                        if at_rest(watched, self.supply, (*before, previous), (time, volts)) {
                            return Control::Stop;
                        }
                    }
                    last = Some((time, volts.to_vec()));
                }
                Control::Continue
            },
            &mut checkpoints,
            MOST_CHECKPOINTS,
        );
        if outcome.is_err() {
            checkpoints.clear();
        }
        let checkpoints = Arc::new(checkpoints);
        self.stretches.insert(key, checkpoints.clone());
        Ok(checkpoints)
    }

    /// Characterise one edge of a constraint on its grid of slews. Where `committed` gives a value for a point,
    /// that value is kept and the point is not bisected.
    pub fn constraint_table(
        &self,
        spec: &ConstraintSpec,
        rising: bool,
        slews: &[f64],
        constrained: &[f64],
        load: f64,
        committed: Option<&(dyn Fn(f64, f64) -> Result<Option<f64>> + Sync)>,
    ) -> Result<ConstraintTable> {
        let started = std::time::Instant::now();
        let kind = spec.kind()?;
        if (kind == Kind::Pulse) != constrained.is_empty() {
            bail!("{}: a pulse width has one axis, every other constraint two", spec.name());
        }
        let constrained = constrained.to_vec();
        let mut grid = Vec::new();
        for (i, &related) in slews.iter().enumerate() {
            if constrained.is_empty() {
                grid.push((i, 0, related, related));
            } else {
                for (j, &data) in constrained.iter().enumerate() {
                    grid.push((i, j, related, data));
                }
            }
        }
        let results: Vec<Result<PointResult>> = grid
            .par_iter()
            .map(|&(_, _, related, data)| {
                if let Some(take) = committed {
                    if let Some(value) = take(related, data)? {
                        let bisection = Bisection { value, failing: value, trials: 0, widenings: 0 };
                        let constrained_slew = if constrained.is_empty() { related } else { data };
                        return Ok(PointResult { related_slew: related, constrained_slew, value, bisection, reference_delay: None, state: 0, states: vec![], committed: true });
                    }
                }
                self.constraint_point(spec, rising, related, data, load)
            })
            .collect();
        let mut points: Vec<Vec<PointResult>> = vec![Vec::new(); slews.len()];
        for ((i, _, _, _), result) in grid.iter().zip(results) {
            points[*i].push(result?);
        }
        Ok(ConstraintTable {
            rising,
            related_slews: slews.to_vec(),
            constrained_slews: constrained,
            points,
            seconds: started.elapsed().as_secs_f64(),
        })
    }

    /// Rail-to-rail length of each event's edge
    pub fn ramps(&self, events: &[Event; 2], slews: [f64; 2]) -> [f64; 2] {
        [0, 1].map(|k| {
            let points = self.edge_points(slews[k], events[k].rising, 0.0);
            points.last().unwrap().0 - points[0].0
        })
    }

    /// The narrowest pulse that two edges of the driver waveform can make, between threshold crossings
    pub fn shortest_pulse(&self, events: &[Event; 2], slews: [f64; 2]) -> f64 {
        let ramps = self.ramps(events, slews);
        0.5 * (ramps[0] + ramps[1])
    }

    /// Slews of the two events of a trial
    pub fn event_slews(&self, spec: &ConstraintSpec, events: &[Event; 2], related: f64, constrained: f64) -> [f64; 2] {
        [0, 1].map(|k| if events[k].pin == spec.related { related } else { constrained })
    }

    /// The least passing offset at one pair of slews, the largest over the side states
    pub fn constraint_point(&self, spec: &ConstraintSpec, rising: bool, related: f64, constrained: f64, load: f64) -> Result<PointResult> {
        self.constraint_sample(spec, rising, related, constrained, load, &Variation::nominal(), None)
    }

    /// The same point for one mismatch sample: every trial carries the sample's shifts, and with `nominal`,
    /// the nominal result of each side state at this point, each state's bracket starts about its own nominal
    /// value and its pushout allowance comes from its nominal reference
    #[allow(clippy::too_many_arguments)]
    pub fn constraint_sample(
        &self,
        spec: &ConstraintSpec,
        rising: bool,
        related: f64,
        constrained: f64,
        load: f64,
        variation: &Variation,
        nominal: Option<&[StateResult]>,
    ) -> Result<PointResult> {
        let events = spec.events(rising)?;
        let slews = self.event_slews(spec, &events, related, constrained);
        let mut worst: Option<PointResult> = None;
        let mut states = Vec::new();
        let plans = spec.plans(rising);
        if plans.is_empty() {
            bail!("{} has no plan for its {} edge", spec.name(), if rising { "rising" } else { "falling" });
        }
        for (state, plan) in plans.into_iter().enumerate() {
            let place = format!(
                "{} {} {} state {} at related slew {:.4} ps, constrained slew {:.4} ps",
                self.spec.name,
                spec.name(),
                if rising { "rise" } else { "fall" },
                state + 1,
                related * 1e12,
                constrained * 1e12
            );
            let rule = spec.rule_of(plan)?;
            let runner = |stimulus: &TrialStimulus| self.trial(stimulus, &plan.output, load, variation);
            let stopping = |stimulus: &TrialStimulus, stop: &EarlyStop| self.trial_until(stimulus, &plan.output, load, variation, Some(stop));
            let own = match nominal {
                Some(states) => Some(*states.get(state).with_context(|| format!("{}: no nominal value to start from", place))?),
                None => None,
            };
            let judge = JudgeSetup::new(self, &runner, spec, plan, &events, rule, slews, load, own.as_ref())
                .with_context(|| place.clone())?
                .stopping_early(&stopping);
            let bisection = bisect_state(&judge, own.as_ref(), related, constrained).with_context(|| place.clone())?;
            let found = PointResult {
                related_slew: related,
                constrained_slew: constrained,
                value: bisection.value,
                bisection,
                reference_delay: judge.reference,
                state,
                states: Vec::new(),
                committed: false,
            };
            states.push(StateResult { value: found.value, reference: found.reference_delay, binding: judge.binding_at(found.bisection.failing) });
            worst = Some(larger(worst, found));
        }
        let mut worst = worst.expect("at least one plan");
        worst.states = states;
        Ok(worst)
    }
}

/// Bisect one side state from the bracket that both simulators share, fixed before either runs: the
/// characterisation's own about its start at a nominal point, or a sample's bracket about the nominal value of
/// the state. A bracket about a simulator's own answer would confirm whichever edge of a pocket lies near it.
pub fn bisect_state(judge: &JudgeSetup, nominal: Option<&StateResult>, related: f64, constrained: f64) -> Result<Bisection> {
    match nominal {
        Some(state) => bisect_outward(state.value, &Bracket::sample(related, constrained), |offset| judge.passes(offset)),
        None => bisect(judge.first_start(), |offset| judge.passes(offset)),
    }
}

/// A side state's constraint value
pub trait Constrained {
    fn value(&self) -> f64;
}

impl Constrained for PointResult {
    fn value(&self) -> f64 {
        self.value
    }
}

impl Constrained for Bisection {
    fn value(&self) -> f64 {
        self.value
    }
}

/// The side state with the larger constraint; the first of equal ones
pub fn larger<T: Constrained>(kept: Option<T>, found: T) -> T {
    match kept {
        Some(kept) if kept.value() >= found.value() => kept,
        _ => found,
    }
}

/// Runs one trial and returns the output's trace from the first event on: the solver, or ngspice
pub type Runner<'r> = dyn Fn(&TrialStimulus) -> Result<Trace> + Sync + 'r;

/// Runs one trial as a Runner does, but stops it where the test finds its failure settled
pub type StoppingRunner<'r> = dyn Fn(&TrialStimulus, &EarlyStop) -> Result<TrialRun> + Sync + 'r;

/// Everything one point's trials share: plan, events, slews, the reference delay and the levels
pub struct JudgeSetup<'s, 'a> {
    pub setup: &'s Setup<'a>,
    pub runner: &'s Runner<'s>,
    pub plan: &'s ConstraintPlan,
    pub events: &'s [Event; 2],
    pub rule: Rule,
    pub slews: [f64; 2],
    pub load: f64,
    pub reference: Option<f64>,
    /// how far past the reference a delay may lie under the pushout rule
    pub allowance: Option<f64>,
    pub start_level: f64,
    pub target_level: f64,
    /// the least offset at which both edges of a pulse fit
    pub shortest: f64,
    /// the runner of trials that may stop early; without one every trial runs to its end
    pub stopping: Option<&'s StoppingRunner<'s>>,
    /// the rule that each failing offset broke, by the offset's bits
    failures: std::sync::Mutex<BTreeMap<u64, Binding>>,
}

impl<'s, 'a> JudgeSetup<'s, 'a> {
    #[allow(clippy::too_many_arguments)]
    pub fn new(
        setup: &'s Setup<'a>,
        runner: &'s Runner<'s>,
        spec: &ConstraintSpec,
        plan: &'s ConstraintPlan,
        events: &'s [Event; 2],
        rule: Rule,
        slews: [f64; 2],
        load: f64,
        nominal: Option<&StateResult>,
    ) -> Result<JudgeSetup<'s, 'a>> {
        let ramps = setup.ramps(events, slews);
        let shortest = if spec.kind()? == Kind::Pulse { setup.shortest_pulse(events, slews) } else { f64::NEG_INFINITY };
        let reference_offset = REFERENCE_OFFSET + ramps[0].max(ramps[1]);

        // the reference trial sets the output's levels and, for the pushout rule, its delay
        let stimulus = setup.trial_stimulus(plan, events, slews, reference_offset).context("reference trial cannot be placed")?;
        let trace = runner(&stimulus).context("reference trial")?;
        let rail = |volts: f64| if volts > 0.5 * setup.supply { setup.supply } else { 0.0 };
        let start_level = rail(trace.volts[0]);
        let target_level = rail(*trace.volts.last().unwrap());
        let mut judge = JudgeSetup { setup, runner, plan, events, rule, slews, load, reference: None, allowance: None, start_level, target_level, shortest, stopping: None, failures: Default::default() };
        match rule {
            Rule::Switch { from } => {
                if start_level == target_level {
                    bail!("the reference trial's {} does not switch", plan.output);
                }
                let threshold = judge.threshold();
                let crossing = trace.last_crossing(threshold, target_level > start_level).context("reference never crosses")?;
                let reference = crossing - stimulus.times[from - 1];
                judge.reference = Some(reference);

                // a sample takes the allowance of its point's nominal reference, the nominal run its own
                let basis = match nominal {
                    Some(state) => state.reference.context("the nominal result of this side state has no reference delay")?,
                    None => reference,
                };
                judge.allowance = Some(pushout_allowance(basis)?);
            }
            Rule::Stand { .. } => {
                judge.start_level = rail(trace.at(judge.observed_from(&stimulus)));
                if judge.start_level != target_level {
                    bail!("the reference trial's {} switches where it should stand", plan.output);
                }
            }
        }
        let verdict = judge.verdict(&stimulus, &trace);
        if !verdict.pass {
            bail!("the reference trial fails: {}", verdict.reason);
        }
        Ok(judge)
    }

    /// Run the trials after the reference with `stopping`, which ends a trial once its failure is settled.
    /// The reference trial has already run in full.
    pub fn stopping_early(mut self, stopping: &'s StoppingRunner<'s>) -> JudgeSetup<'s, 'a> {
        self.stopping = Some(stopping);
        self
    }

    /// The settled-failure test of a trial, or None where the rule has no reference to test against
    pub fn early_stop(&self, stimulus: &TrialStimulus) -> Option<EarlyStop> {
        match self.rule {
            Rule::Switch { from } => {
                let threshold = self.threshold();
                let longest = self.reference? + self.allowance?;
                Some(EarlyStop::Pushout { threshold, rising: self.target_level > threshold, event: stimulus.times[from - 1], longest })
            }
            Rule::Stand { .. } => Some(EarlyStop::Glitch { level: self.start_level, swing: self.setup.supply, from: self.observed_from(stimulus) }),
        }
    }

    fn threshold(&self) -> f64 {
        let t = &self.setup.thresholds;
        let share = if self.target_level > self.start_level { t.output_rise } else { t.output_fall };
        share * self.setup.supply
    }

    pub fn verdict(&self, stimulus: &TrialStimulus, trace: &Trace) -> Verdict {
        match self.rule {
            Rule::Switch { from } => judge_switch(
                trace,
                self.target_level,
                self.setup.supply,
                self.threshold(),
                stimulus.times[from - 1],
                self.reference.unwrap_or(f64::INFINITY),
                self.allowance.unwrap_or(f64::INFINITY),
            ),
            Rule::Stand { .. } => judge_stand(trace, self.start_level, self.setup.supply, self.observed_from(stimulus)),
        }
    }

    /// The verdict of a run, which a stop has already settled as a failure
    pub fn run_verdict(&self, stimulus: &TrialStimulus, run: &TrialRun) -> Verdict {
        match &run.stopped {
            Some(verdict) => Verdict { pass: false, ..verdict.clone() },
            None => self.verdict(stimulus, &run.trace),
        }
    }

    /// Where a nominal bisection starts: just above the shortest pulse for a pulse width, else at no offset
    pub fn first_start(&self) -> f64 {
        if self.shortest.is_finite() {
            self.shortest + BRACKET_HALF
        } else {
            0.0
        }
    }

    /// Where the glitch rule starts to watch the output
    pub fn observed_from(&self, stimulus: &TrialStimulus) -> f64 {
        match self.rule {
            Rule::Stand { from: Some(event) } => stimulus.times[event - 1],
            _ => stimulus.first_start,
        }
    }

    /// Whether the cell works at an offset; an offset at which a pulse's edges overlap fails
    pub fn passes(&self, offset: f64) -> Result<bool> {
        let stimulus = if offset < self.shortest { None } else { self.setup.trial_stimulus(self.plan, self.events, self.slews, offset) };
        let (pass, binding) = match stimulus {
            None => (false, Binding::Floor),
            Some(stimulus) => {
                let verdict = self.trial_verdict(&stimulus).with_context(|| format!("trial at {:.2} ps", offset * 1e12))?;
                (verdict.pass, verdict.binding)
            }
        };
        if !pass {
            self.failures.lock().expect("no trial panics while it holds the record").insert(offset.to_bits(), binding);
        }
        Ok(pass)
    }

    /// The rule that a failing trial at this offset broke, where one ran
    pub fn binding_at(&self, offset: f64) -> Option<Binding> {
        self.failures.lock().expect("no trial panics while it holds the record").get(&offset.to_bits()).copied()
    }

    /// Run one trial and judge it, stopping it early where a stopping runner is given
    pub fn trial_verdict(&self, stimulus: &TrialStimulus) -> Result<Verdict> {
        let run = match (self.stopping, self.early_stop(stimulus)) {
            (Some(stopping), Some(stop)) => stopping(stimulus, &stop)?,
            _ => TrialRun { trace: (self.runner)(stimulus)?, stopped: None },
        };
        Ok(self.run_verdict(stimulus, &run))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp(from: f64, to: f64, start: f64, length: f64) -> Trace {
        let mut trace = Trace::default();
        for k in 0..=400 {
            let time = k as f64 * 10e-12;
            let share = ((time - start) / length).clamp(0.0, 1.0);
            trace.push(time, from + (to - from) * share);
        }
        trace
    }

    #[test]
    fn pushout_just_inside_and_past_the_limit() {
        // output crosses 0.9 V at 1.05 ns; event at 1 ns, so the delay is 50 ps against a 45 ps reference
        let trace = ramp(0.0, 1.8, 1e-9, 100e-12);
        let inside = judge_switch(&trace, 1.8, 1.8, 0.9, 1e-9, 45e-12, 5e-12 + 0.01e-12);
        assert!(inside.pass, "{}", inside.reason);
        let past = judge_switch(&trace, 1.8, 1.8, 0.9, 1e-9, 45e-12, 5e-12 - 0.01e-12);
        println!("{}", past.reason);
        assert!(!past.pass && past.reason.contains("past the allowance"));
        println!("falling output in the other direction");
        let fall = ramp(1.8, 0.0, 1e-9, 100e-12);
        assert!(judge_switch(&fall, 0.0, 1.8, 0.9, 1e-9, 50e-12, 5e-12).pass);
        assert!(!judge_switch(&fall, 1.8, 1.8, 0.9, 1e-9, 50e-12, 5e-12).pass, "wrong target never switches");
    }

    #[test]
    fn pushout_at_a_negative_reference() {
        // dlclkp_1 at a 1.5 ns CLK transition: a sample whose CLK to GCLK delay is -7.42 ps, at a point whose
        // nominal reference is 152 ps, may reach 7.78 ps
        let allowance = pushout_allowance(152e-12).unwrap();
        assert!((allowance - 15.2e-12).abs() < 1e-18);
        let reference = -7.42e-12;
        let at = |delay: f64| ramp(0.0, 1.8, 1e-9 + delay - 50e-12, 100e-12);
        println!("the sample's own reference trial passes");
        assert!(judge_switch(&at(reference), 1.8, 1.8, 0.9, 1e-9, reference, allowance).pass);
        println!("7.77 ps passes, 7.79 ps fails");
        assert!(judge_switch(&at(7.77e-12), 1.8, 1.8, 0.9, 1e-9, reference, allowance).pass);
        let past = judge_switch(&at(7.79e-12), 1.8, 1.8, 0.9, 1e-9, reference, allowance);
        println!("  {}", past.reason);
        assert!(!past.pass);
        println!("a rule of 1.1 times the sample's own reference would fail its reference trial");
        assert!(reference > 1.1 * reference);
    }

    #[test]
    fn committed_grid_holds_the_starting_grid() {
        let spec = |grid: &str| -> ConstraintSpec {
            toml::from_str(&format!(
                "pin = \"D\"\nrelated = \"CLK\"\ntiming_type = \"setup_rising\"\nrise = {{ start = {{ D = 0, CLK = 0 }}, preset = [], rule = \"switch\", from = 2, output = \"Q\" }}\n{}",
                grid
            ))
            .unwrap()
        };
        let start = starting_axis();
        println!("no committed grid: the starting grid on both axes");
        assert_eq!(spec("").grid(true).unwrap(), (start.clone(), start.clone()));
        println!("starting values written to four decimals are taken as the exact ones");
        let (related, constrained) = spec("rise_grid = { related_ps = [10, 20, 34.9964, 122.4745, 428.6161, 1500], constrained_ps = [10, 34.9964, 122.4745, 428.6161, 1500] }").grid(true).unwrap();
        assert_eq!(constrained, start);
        assert!(related.len() == 6 && start.iter().all(|value| related.contains(value)) && (related[1] - 20e-12).abs() < 1e-24);
        println!("a missing starting value, a falling axis and a pulse width's second axis are refused");
        assert!(spec("rise_grid = { related_ps = [10, 122.4745, 428.6161, 1500], constrained_ps = [10, 34.9964, 122.4745, 428.6161, 1500] }").grid(true).is_err());
        assert!(spec("rise_grid = { related_ps = [10, 34.9964, 30, 122.4745, 428.6161, 1500], constrained_ps = [10, 34.9964, 122.4745, 428.6161, 1500] }").grid(true).is_err());
        let pulse: ConstraintSpec = toml::from_str("pin = \"CLK\"\nrelated = \"CLK\"\ntiming_type = \"min_pulse_width\"\nfall = { start = { CLK = 0 }, preset = [\"CLK\"], rule = \"switch\", from = 2, output = \"Q\" }\nfall_grid = { related_ps = [10, 34.9964, 122.4745, 428.6161, 1500], constrained_ps = [10, 1500] }\n").unwrap();
        assert!(pulse.grid(false).is_err());
    }

    #[test]
    fn allowance_just_past_the_floor() {
        for (nominal, passes) in [(10.01e-12, true), (9.99e-12, false), (-10.01e-12, true), (-9.99e-12, false), (0.0, false), (f64::NAN, false)] {
            let allowance = pushout_allowance(nominal);
            println!("nominal reference {:e}: {:?}", nominal, allowance.as_ref().map_err(|error| error.to_string()));
            assert_eq!(allowance.is_ok(), passes, "nominal reference {:e}", nominal);
        }
        assert!((pushout_allowance(-10.01e-12).unwrap() - 1.001e-12).abs() < 1e-18, "the magnitude counts");
    }

    #[test]
    fn glitch_just_inside_and_past_the_limit() {
        let mut trace = ramp(0.0, 0.0, 0.0, 1.0);
        trace.volts[200] = 0.1 * 1.8 - 1e-6;
        assert!(judge_stand(&trace, 0.0, 1.8, 0.0).pass);
        trace.volts[200] = 0.1 * 1.8 + 1e-6;
        let verdict = judge_stand(&trace, 0.0, 1.8, 0.0);
        assert!(!verdict.pass && (verdict.glitch - 0.1).abs() < 1e-5);
        println!("a glitch before the observation starts is not counted");
        assert!(judge_stand(&trace, 0.0, 1.8, 2.01e-9).pass);
    }

    #[test]
    fn switched_output_that_falls_back_fails() {
        let mut trace = ramp(0.0, 1.8, 1e-9, 100e-12);
        for k in 250..260 {
            trace.volts[k] = 1.8 - 0.1 * 1.8 - 1e-3;
        }
        let verdict = judge_switch(&trace, 1.8, 1.8, 0.9, 1e-9, 1e-9, 0.1e-9);
        assert!(!verdict.pass && verdict.reason.contains("leaves"), "{}", verdict.reason);
        let mut runt = ramp(0.0, 1.7, 1e-9, 100e-12);
        runt.volts.iter_mut().for_each(|volts| *volts = volts.min(1.5));
        assert!(!judge_switch(&runt, 1.8, 1.8, 0.9, 1e-9, 1e-9, 0.1e-9).pass, "never reaches its new level");
    }

    #[test]
    fn failing_trials_name_the_rule_they_break() {
        println!("a late or a missing switch breaks the pushout rule");
        let switching = ramp(0.0, 1.8, 1e-9, 100e-12);
        let late = judge_switch(&switching, 1.8, 1.8, 0.9, 1e-9, 0.0, 1e-12);
        assert!(!late.pass && late.binding == Binding::Pushout, "{}", late.reason);
        let flat = ramp(0.0, 0.0, 1e-9, 100e-12);
        let missing = judge_switch(&flat, 1.8, 1.8, 0.9, 1e-9, 1e-9, 0.1e-9);
        assert!(!missing.pass && missing.binding == Binding::Pushout, "{}", missing.reason);
        println!("a runt, a fall back and a move where the output should stand break the glitch rule");
        let mut runt = ramp(0.0, 1.7, 1e-9, 100e-12);
        runt.volts.iter_mut().for_each(|volts| *volts = volts.min(1.5));
        let short = judge_switch(&runt, 1.8, 1.8, 0.9, 1e-9, 1e-9, 0.1e-9);
        assert!(!short.pass && short.binding == Binding::Glitch, "{}", short.reason);
        let mut back = switching.clone();
        for k in 250..260 {
            back.volts[k] = 1.8 - 0.1 * 1.8 - 1e-3;
        }
        assert_eq!(judge_switch(&back, 1.8, 1.8, 0.9, 1e-9, 1e-9, 0.1e-9).binding, Binding::Glitch);
        assert_eq!(judge_stand(&switching, 0.0, 1.8, 0.5e-9).binding, Binding::Glitch);
        println!("an early stop names the same rule as the full judgement");
        let stop = EarlyStop::Pushout { threshold: 0.9, rising: true, event: 1e-9, longest: 1e-12 };
        assert_eq!(judged_early(&flat, &stop, |trace| judge_switch(trace, 1.8, 1.8, 0.9, 1e-9, 0.0, 1e-12)).binding, Binding::Pushout);
        let glitch = EarlyStop::Glitch { level: 0.0, swing: 1.8, from: 0.5e-9 };
        assert_eq!(judged_early(&switching, &glitch, |trace| judge_stand(trace, 0.0, 1.8, 0.5e-9)).binding, Binding::Glitch);
    }

    /// Feed a trace to a stop test point by point, as the solver's observer does, and judge what is left
    fn judged_early(trace: &Trace, stop: &EarlyStop, judge: impl Fn(&Trace) -> Verdict) -> Verdict {
        let mut run = Trace::default();
        for (&time, &volts) in trace.time.iter().zip(&trace.volts) {
            run.push(time, volts);
            if let Some(verdict) = stop.verdict(time, volts) {
                return verdict;
            }
        }
        judge(&run)
    }

    #[test]
    fn glitch_stops_only_past_the_share() {
        let stop = EarlyStop::Glitch { level: 0.0, swing: 1.8, from: 1e-9 };
        let at_share = GLITCH_SHARE * 1.8;
        assert_eq!(at_share / 1.8, GLITCH_SHARE, "the point lies exactly at the share");
        println!("a point exactly at the share goes on, one just past it stops");
        assert!(stop.verdict(2e-9, at_share).is_none());
        assert!(stop.verdict(2e-9, -at_share).is_none());
        let verdict = stop.verdict(2e-9, at_share + 1e-6).unwrap();
        println!("  {}", verdict.reason);
        assert!(!verdict.pass && verdict.reason.contains("stopped early"));
        println!("a point before the observation starts never stops");
        assert!(stop.verdict(1e-9 - 1e-15, 1.8).is_none());
        assert!(stop.verdict(1e-9, 1.8).is_some());
    }

    #[test]
    fn pushout_stops_only_past_the_limit_on_the_start_side() {
        // the longest delay as judge_switch would take it at the limit point, so the tie is exact
        let event = 1e-9;
        let limit = event + (50e-12 + 5e-12);
        let longest = limit - event;
        for rising in [true, false] {
            println!("{} output, limit {:.4} ns", if rising { "rising" } else { "falling" }, limit * 1e9);
            let stop = EarlyStop::Pushout { threshold: 0.9, rising, event, longest };
            let start_side = if rising { 0.5 } else { 1.3 };
            let verdict = stop.verdict(limit + 0.01e-12, start_side).unwrap();
            println!("  {}", verdict.reason);
            assert!(!verdict.pass && verdict.reason.contains("stopped early"));
            println!("  a point whose delay equals the limit goes on, since judge_switch passes that delay");
            assert!(stop.verdict(limit, start_side).is_none(), "at the limit itself");
            let next = f64::from_bits(limit.to_bits() + 1);
            assert!(stop.verdict(next, start_side).is_some(), "one step of rounding past the limit");
            assert!(stop.verdict(limit - 0.01e-12, start_side).is_none(), "just before the limit");
            assert!(stop.verdict(limit + 0.01e-12, 0.9).is_none(), "exactly at the threshold");
            assert!(stop.verdict(limit + 0.01e-12, 1.8 - start_side).is_none(), "past the threshold");
        }
    }

    #[test]
    fn early_pushout_verdict_matches_the_full_trace() {
        // event at 1 ns, a 50 ps reference and a 5 ps allowance, so the limit is at 1.055 ns
        let (event, reference, allowance) = (1e-9, 50e-12, 5e-12);
        let stop = EarlyStop::Pushout { threshold: 0.9, rising: true, event, longest: reference + allowance };
        let mut falls_back = ramp(0.0, 1.8, 1e-9, 100e-12);
        falls_back.volts[250..260].fill(0.3);
        let mut dips = ramp(0.0, 1.8, 1e-9, 100e-12);
        dips.volts[250..260].fill(1.4);
        let mut runt = ramp(0.0, 1.8, 1e-9, 100e-12);
        runt.volts.iter_mut().for_each(|volts| *volts = volts.min(1.5));
        let traces = [
            ("on time", ramp(0.0, 1.8, 1e-9, 100e-12)),
            ("late", ramp(0.0, 1.8, 1.02e-9, 100e-12)),
            ("never", ramp(0.0, 0.0, 0.0, 1.0)),
            ("falls back", falls_back),
            ("dips", dips),
            ("runt", runt),
        ];
        for (name, trace) in &traces {
            let judge = |trace: &Trace| judge_switch(trace, 1.8, 1.8, 0.9, event, reference, allowance);
            let (full, early) = (judge(trace), judged_early(trace, &stop, judge));
            println!("{}: full trace {}; early {}", name, full.reason, early.reason);
            assert_eq!(full.pass, early.pass, "{}", name);
        }
        println!("falling output");
        let stop = EarlyStop::Pushout { threshold: 0.9, rising: false, event, longest: reference + allowance };
        for start in [1e-9, 1.02e-9] {
            let trace = ramp(1.8, 0.0, start, 100e-12);
            let judge = |trace: &Trace| judge_switch(trace, 0.0, 1.8, 0.9, event, reference, allowance);
            assert_eq!(judge(&trace).pass, judged_early(&trace, &stop, judge).pass);
        }
    }

    #[test]
    fn early_glitch_verdict_matches_the_full_trace() {
        let stop = EarlyStop::Glitch { level: 0.0, swing: 1.8, from: 1e-9 };
        let glitch = |at: usize, volts: f64| {
            let mut trace = ramp(0.0, 0.0, 0.0, 1.0);
            trace.volts[at] = volts;
            trace
        };
        let traces = [
            ("quiet", ramp(0.0, 0.0, 0.0, 1.0)),
            ("inside the share", glitch(200, GLITCH_SHARE * 1.8 - 1e-6)),
            ("past the share", glitch(200, GLITCH_SHARE * 1.8 + 1e-6)),
            ("before the observation", glitch(50, 1.8)),
            ("switches", ramp(0.0, 1.8, 2e-9, 100e-12)),
        ];
        for (name, trace) in &traces {
            let judge = |trace: &Trace| judge_stand(trace, 0.0, 1.8, 1e-9);
            let (full, early) = (judge(trace), judged_early(trace, &stop, judge));
            println!("{}: full trace {}; early {}", name, full.reason, early.reason);
            assert_eq!(full.pass, early.pass, "{}", name);
        }
    }

    #[test]
    fn bisection_finds_the_edge_from_either_side() {
        for edge in [-180e-12, -20e-12, 0.0, 37.3e-12, 420e-12] {
            let result = bisect(0.0, |offset| Ok(offset >= edge)).unwrap();
            assert!(result.value >= edge && result.value - edge <= RESOLUTION, "edge {} gives {}", edge, result.value);
            assert!(result.failing < edge);
            println!("edge {:.1} ps: {} trials, {} widenings", edge * 1e12, result.trials, result.widenings);
        }
    }

    #[test]
    fn bracket_that_never_passes_and_fails_is_an_error() {
        let far = 50e-12 * 2f64.powi(MOST_WIDENINGS as i32) + 1e-12;
        assert!(bisect(0.0, |offset| Ok(offset >= far)).is_err(), "just past the widest bracket");
        assert!(bisect(0.0, |offset| Ok(offset >= far - 2e-12)).is_ok(), "just inside it");
        assert!(bisect(0.0, |_| Ok(true)).is_err(), "always passes");
        assert!(bisect(0.0, |_| Ok(false)).is_err(), "always fails");
        assert!(bisect(0.0, |offset| Ok(offset < 0.0)).is_err(), "passes only below");
        assert!(bisect(0.0, |_| -> Result<bool> { bail!("a trial that cannot run") }).is_err());
    }

    #[test]
    fn narrow_bracket_widens_to_the_edge() {
        let narrow = Bracket::from_half(2e-12);
        let result = bisect_with(10e-12, &narrow, |offset| Ok(offset >= 3e-12)).unwrap();
        assert!(result.value >= 3e-12 && result.value - 3e-12 <= RESOLUTION && result.widenings == 2);
        let far = 10e-12 - 2e-12 * 2f64.powi(MOST_WIDENINGS as i32) - 1e-12;
        assert!(bisect_with(10e-12, &narrow, |offset| Ok(offset >= far)).is_err(), "just past the widest narrow bracket");
    }

    #[test]
    fn outward_bracket_finds_the_edge_on_either_side() {
        let bracket = Bracket::sample(10e-12, 10e-12);
        assert_eq!(bracket.first_half, SAMPLE_HALF_LEAST, "the least half-width at the fastest slews");
        for edge in [-300e-12, -7.3e-12, -1.9e-12, 0.0, 1.9e-12, 2.1e-12, 41.7e-12, 900e-12] {
            let inward = bisect_outward(5e-12, &bracket, |offset| Ok(offset >= edge + 5e-12)).unwrap();
            assert!(inward.value >= edge + 5e-12 && inward.value - (edge + 5e-12) <= RESOLUTION, "edge {} gives {}", edge, inward.value);
            assert!(inward.failing < edge + 5e-12 && inward.value - inward.failing <= RESOLUTION);
            println!("edge {:+.1} ps from the start: {} trials, {} widenings", edge * 1e12, inward.trials, inward.widenings);
        }
        println!("an edge inside the first bracket takes two ends and the halvings only");
        let inside = bisect_outward(0.0, &bracket, |offset| Ok(offset >= 0.7e-12)).unwrap();
        assert_eq!((inside.trials, inside.widenings), (2 + 6, 0));
        println!("each widening takes one trial and leaves a bracket as wide as the last half-width");
        let once = bisect_outward(0.0, &bracket, |offset| Ok(offset >= 3e-12)).unwrap();
        assert_eq!((once.trials, once.widenings), (3 + 5, 1));
    }

    #[test]
    fn outward_bracket_fails_just_past_its_widest() {
        let bracket = Bracket::sample(10e-12, 10e-12);
        let widest = SAMPLE_HALF_LEAST * 2f64.powi(SAMPLE_WIDENINGS as i32);
        for sign in [1.0, -1.0] {
            let far = sign * (widest + 1e-12);
            let near = sign * (widest - 1e-12);
            println!("edge at {:+.1} ps fails, at {:+.1} ps passes", far * 1e12, near * 1e12);
            assert!(bisect_outward(0.0, &bracket, |offset| Ok(offset >= far)).is_err());
            assert!(bisect_outward(0.0, &bracket, |offset| Ok(offset >= near)).is_ok());
        }
        assert!(bisect_outward(0.0, &bracket, |offset| Ok(offset < 0.0)).is_err(), "passes only below");
        assert!(bisect_outward(0.0, &bracket, |_| -> Result<bool> { bail!("a trial that cannot run") }).is_err());
    }

    #[test]
    fn outward_bracket_takes_the_far_edge_of_a_pocket() {
        // passes from 3 ps up and in a pocket from -40 ps to 1 ps, with the nominal value at 2 ps
        let pocket = |offset: f64| Ok(offset >= 3e-12 || (-40e-12..=1e-12).contains(&offset));
        let outward = bisect_outward(2e-12, &Bracket::sample(10e-12, 10e-12), pocket).unwrap();
        let symmetric = bisect(2e-12, pocket).unwrap();
        println!("outward {:.2} ps, symmetric from 50 ps {:.2} ps", outward.value * 1e12, symmetric.value * 1e12);
        assert!((outward.value + 40e-12).abs() <= RESOLUTION, "the outward rule walks down through the pocket");
        assert!((symmetric.value - 3e-12).abs() <= RESOLUTION);
    }

    #[test]
    fn shared_halving_parts_only_at_a_disagreeing_trial() {
        // design review G2: runt edge at 115.6 ps in one simulator and 115.9 ps in the other, failing pocket from
        // 124.5 to 125.0 ps in both
        let judge = |edge: f64| move |offset: f64| Ok(offset >= edge && !(124.5e-12..=125.0e-12).contains(&offset));
        let (solver, ngspice) = (judge(115.6e-12), judge(115.9e-12));
        let (mut worst, mut searched, mut refused) = (0.0f64, 0, 0);
        for step in 0..160 {
            let start = 100e-12 + step as f64 * 0.37e-12;
            for bracket in [Bracket::sample(35e-12, 35e-12), Bracket::sample(122e-12, 428e-12)] {
                let mut probes = [Vec::new(), Vec::new()];
                let mut record = |side: usize, passes: &dyn Fn(f64) -> Result<bool>| {
                    let probes = &mut probes[side];
                    bisect_outward(start, &bracket, |offset| {
                        probes.push(offset);
                        passes(offset)
                    })
                    .ok()
                    .map(|found| found.value)
                };
                let ends = [record(0, &solver), record(1, &ngspice)];

                // the probes agree up to the first offset that the two judge differently; a bracket's two ends are
                // both probed before either verdict is used, so the disputed trial may be the one before last
                let disputed = |offset: f64| (115.6e-12..115.9e-12).contains(&offset);
                let first_disputed = probes[0].iter().position(|&offset| disputed(offset));
                match probes[0].iter().zip(&probes[1]).position(|(a, b)| a != b) {
                    Some(parted) => {
                        let found = first_disputed.filter(|&index| index < parted && index + 2 >= parted);
                        assert!(found.is_some(), "start {:.2} ps parted after agreeing trials", start * 1e12);
                    }
                    None => assert!(probes[0] == probes[1] && first_disputed.map_or(true, |index| index + 2 >= probes[0].len())),
                }
                // an inverted bracket, upper end in the pocket, fails both searches alike
                match ends {
                    [Some(solver), Some(ngspice)] => {
                        worst = worst.max((solver - ngspice).abs());
                        searched += 1;
                    }
                    [None, None] => refused += 1,
                    _ => panic!("start {:.2} ps: one search failed and the other did not", start * 1e12),
                }
            }
        }
        println!("{} shared brackets searched, {} refused by both, largest difference of the ends {:.3} ps", searched, refused, worst * 1e12);
        assert!(searched > 250 && worst <= 0.3e-12 + RESOLUTION);
    }

    #[test]
    fn sample_bracket_grows_with_the_slews() {
        let slow = Bracket::sample(1.5e-9, 1.5e-9);
        assert!((slow.first_half - 90e-12).abs() < 1e-18, "{}", slow.first_half);
        let mixed = Bracket::sample(10e-12, 1.5e-9);
        assert!((mixed.first_half - SAMPLE_HALF_SHARE * 1.51e-9).abs() < 1e-18);
        assert_eq!(Bracket::sample(1.5e-9, 10e-12).first_half, mixed.first_half, "the same in both orders");
        assert_eq!((slow.resolution, slow.most_halvings), (RESOLUTION, MOST_HALVINGS));
    }

    #[test]
    fn larger_state_in_either_order() {
        let point = |value: f64, state: usize| PointResult {
            related_slew: 1e-11,
            constrained_slew: 1e-11,
            value,
            bisection: Bisection { value, failing: value - 1e-13, trials: 1, widenings: 0 },
            reference_delay: None,
            state,
            states: vec![StateResult { value, reference: None, binding: None }],
            committed: false,
        };
        assert_eq!(larger(Some(point(30e-12, 0)), point(45e-12, 1)).state, 1);
        assert_eq!(larger(Some(point(45e-12, 0)), point(30e-12, 1)).state, 0);
        assert_eq!(larger(None, point(-5e-12, 2)).state, 2);
        assert_eq!(larger(Some(point(-20e-12, 0)), point(-5e-12, 1)).state, 1, "the less negative hold is the larger");
    }

    #[test]
    fn larger_bisection_in_either_order() {
        let state = |value: f64| Bisection { value, failing: value - 1e-13, trials: 1, widenings: 0 };
        assert_eq!(larger(Some(state(30e-12)), state(45e-12)).value, 45e-12);
        assert_eq!(larger(Some(state(45e-12)), state(30e-12)).value, 45e-12);
        assert_eq!(larger(Some(state(-20e-12)), state(-5e-12)).value, -5e-12);
        assert_eq!(larger(Some(state(-5e-12)), state(-20e-12)).value, -5e-12);
        let first = Bisection { trials: 7, ..state(12e-12) };
        assert_eq!(larger(Some(first), state(12e-12)).trials, 7, "the first of equal states is kept");
    }

    #[test]
    fn halving_stops_at_its_count() {
        // a 100 ps bracket falls under 0.1 ps after 10 halvings and under 1 ps after 7
        let edge = 13.7e-12;
        for (resolution, needed) in [(0.1e-12, 10), (1e-12, 7)] {
            for most_halvings in [needed, needed - 1] {
                let bracket = Bracket { first_half: 50e-12, most_widenings: 0, resolution, most_halvings };
                let result = bisect_with(0.0, &bracket, |offset| Ok(offset >= edge));
                match &result {
                    Ok(found) => println!("resolution {:.1} ps, at most {} halvings: {} trials", resolution * 1e12, most_halvings, found.trials),
                    Err(error) => println!("resolution {:.1} ps, at most {} halvings: {}", resolution * 1e12, most_halvings, error),
                }
                if most_halvings == needed {
                    let found = result.unwrap();
                    assert_eq!(found.trials, 2 + needed);
                    assert!(found.value >= edge && found.failing < edge && found.value - found.failing <= resolution);
                } else {
                    assert!(result.unwrap_err().to_string().contains("halvings"), "the count binds and fails the run");
                }
            }
        }
    }
}

#[cfg(test)]
mod design_review {
    use super::*;
    use crate::testing::fixture;

    fn cell<'f>(fixture: &'f crate::testing::Fixture, name: &str) -> Setup<'f> {
        let index = fixture.specs.iter().position(|spec| spec.name.ends_with(name)).unwrap();
        fixture.setup(index)
    }

    #[test]
    fn disabled_clock_gate_runt_fails_setup() {
        // GATE falls 111 ps before CLK rises: the latch stores 0, but GCLK carries a runt; at 116 ps it does not.
        // The edges run rail to rail in 50 ps, which is a 30 ps transition between the 20 % and 80 % thresholds.
        let edges = [0.6 * 50e-12; 2];
        let fixture = fixture();
        let setup = cell(fixture, "dlclkp_1");
        let spec = setup.spec.constraints.iter().find(|spec| spec.timing_type == "setup_rising").unwrap();
        let (plan, events, rule) = (spec.plan(false).unwrap(), spec.events(false).unwrap(), spec.rule(false).unwrap());
        let runner = |stimulus: &TrialStimulus| setup.trial(stimulus, "GCLK", 2e-15, &Variation::nominal());
        let judge = JudgeSetup::new(&setup, &runner, spec, plan, &events, rule, edges, 2e-15, None).unwrap();
        for (offset, wanted) in [(111e-12, false), (116e-12, true)] {
            let stimulus = setup.trial_stimulus(plan, &events, edges, offset).unwrap();
            let trace = setup.trial(&stimulus, "GCLK", 2e-15, &Variation::nominal()).unwrap();
            let verdict = judge.verdict(&stimulus, &trace);
            println!("GATE falls {:.0} ps before CLK: {} (GCLK ends at {:.3} V)", offset * 1e12, verdict.reason, trace.volts.last().unwrap());
            assert_eq!(verdict.pass, wanted);
            assert!(trace.volts.last().unwrap().abs() < 0.1, "the right value, 0, is captured either way");
        }
    }

    #[test]
    fn prefix_ends_only_where_every_input_is_still() {
        let fixture = fixture();
        let setup = cell(fixture, "dlxtn_1");
        let plan = setup.spec.arcs[0].plan(true);
        let stimulus = setup.stimulus(plan, 122.47e-12);
        let drives = setup.drives(&stimulus.waves);
        let loads: BTreeMap<String, f64> = setup.spec.outputs().iter().map(|pin| (pin.to_string(), 0.5e-15)).collect();
        let circuit = Circuit::build(setup.cell, setup.tables, &drives, &loads, &Variation::nominal()).unwrap();
        println!("at the start of the measured edge the prefix is settled and cached");
        let first = setup.prefix(&circuit, &drives, &loads, &Variation::nominal(), stimulus.edge_start).unwrap();
        let again = setup.prefix(&circuit, &drives, &loads, &Variation::nominal(), stimulus.edge_start).unwrap();
        assert!(std::sync::Arc::ptr_eq(&first, &again));
        println!("inside the edge, where an input moves, it fails");
        let error = setup.prefix(&circuit, &drives, &loads, &Variation::nominal(), stimulus.edge_start + 10e-12).unwrap_err();
        println!("  {}", error);
        assert!(error.to_string().contains("is moving"));
    }

    #[test]
    fn latch_setup_brackets_both_ends() {
        let fixture = fixture();
        let setup = cell(fixture, "dlxtn_1");
        let spec = setup.spec.constraints.iter().find(|spec| spec.timing_type == "setup_rising").unwrap();
        for rising in [true, false] {
            let point = setup.constraint_point(spec, rising, 122.47e-12, 122.47e-12, 0.5e-15).unwrap();
            let events = spec.events(rising).unwrap();
            let runner = |stimulus: &TrialStimulus| setup.trial(stimulus, "Q", 0.5e-15, &Variation::nominal());
            let judge = JudgeSetup::new(&setup, &runner, spec, spec.plan(rising).unwrap(), &events, spec.rule(rising).unwrap(), [122.47e-12; 2], 0.5e-15, None).unwrap();
            println!(
                "D {} setup {:.2} ps after {} trials, {} widenings; reference D to Q {:.2} ps",
                if rising { "rise" } else { "fall" },
                point.value * 1e12,
                point.bisection.trials,
                point.bisection.widenings,
                point.reference_delay.unwrap() * 1e12
            );
            assert!(judge.passes(point.bisection.value).unwrap() && !judge.passes(point.bisection.failing).unwrap());
            assert!(point.bisection.value - point.bisection.failing <= RESOLUTION);
        }
    }

    #[test]
    fn early_stop_keeps_latch_setup_and_hold() {
        use std::sync::atomic::{AtomicUsize, Ordering};
        let fixture = fixture();
        let setup = cell(fixture, "dlxtn_1");
        let (slews, load) = ([122.47e-12; 2], 0.5e-15);

        // count the points each run accepts
        let steps = AtomicUsize::new(0);
        let runner = |stimulus: &TrialStimulus| {
            let trace = setup.trial(stimulus, "Q", load, &Variation::nominal())?;
            steps.fetch_add(trace.time.len() - 1, Ordering::Relaxed);
            Ok(trace)
        };
        let stopping = |stimulus: &TrialStimulus, stop: &EarlyStop| {
            let run = setup.trial_until(stimulus, "Q", load, &Variation::nominal(), Some(stop))?;
            steps.fetch_add(run.trace.time.len() - 1, Ordering::Relaxed);
            Ok(run)
        };

        for (timing_type, rising) in [("setup_rising", true), ("hold_rising", false)] {
            let spec = setup.spec.constraints.iter().find(|spec| spec.timing_type == timing_type).unwrap();
            let (plan, events, rule) = (spec.plan(rising).unwrap(), spec.events(rising).unwrap(), spec.rule(rising).unwrap());
            let full = JudgeSetup::new(&setup, &runner, spec, plan, &events, rule, slews, load, None).unwrap();
            let early = JudgeSetup::new(&setup, &runner, spec, plan, &events, rule, slews, load, None).unwrap().stopping_early(&stopping);

            // bisect each way after the reference trials
            let measure = |judge: &JudgeSetup| {
                steps.store(0, Ordering::Relaxed);
                let started = std::time::Instant::now();
                let found = bisect(0.0, |offset| judge.passes(offset)).unwrap();
                (found, steps.load(Ordering::Relaxed), started.elapsed().as_secs_f64())
            };
            let (in_full, full_steps, full_seconds) = measure(&full);
            let (stopped, early_steps, early_seconds) = measure(&early);
            println!(
                "D {} {}: {:.4} ps in {} trials; {} steps in {:.3} s in full, {} steps in {:.3} s stopping early",
                if rising { "rise" } else { "fall" },
                timing_type,
                in_full.value * 1e12,
                in_full.trials,
                full_steps,
                full_seconds,
                early_steps,
                early_seconds
            );
            assert_eq!(stopped, in_full, "the same trials pass");
            assert!(early_steps < full_steps);
        }
    }

    #[test]
    fn enable_setup_is_judged_on_clock_to_gclk() {
        // GATE rises 300 ps before CLK and GCLK rises on time: a sound setup, which a GATE to GCLK pushout
        // rule would fail, since GATE to GCLK is about 400 ps against 1.1 times a 100 ps reference
        let fixture = fixture();
        let setup = cell(fixture, "dlclkp_1");
        let spec = setup.spec.constraints.iter().find(|spec| spec.timing_type == "setup_rising").unwrap();
        let (plan, events, rule) = (spec.plan(true).unwrap(), spec.events(true).unwrap(), spec.rule(true).unwrap());
        let runner = |stimulus: &TrialStimulus| setup.trial(stimulus, "GCLK", 2e-15, &Variation::nominal());
        let judge = JudgeSetup::new(&setup, &runner, spec, plan, &events, rule, [50e-12; 2], 2e-15, None).unwrap();
        let stimulus = setup.trial_stimulus(plan, &events, [50e-12; 2], 300e-12).unwrap();
        let trace = setup.trial(&stimulus, "GCLK", 2e-15, &Variation::nominal()).unwrap();
        let verdict = judge.verdict(&stimulus, &trace);
        println!("GATE 300 ps before CLK: {} (reference CLK to GCLK {:.1} ps)", verdict.reason, judge.reference.unwrap() * 1e12);
        assert!(verdict.pass);
        let from_gate = judge_switch(&trace, judge.target_level, setup.supply, 0.9, stimulus.times[0], judge.reference.unwrap(), judge.allowance.unwrap());
        assert!(!from_gate.pass, "the same trial judged from GATE fails: {}", from_gate.reason);
    }

    #[test]
    fn enabled_hold_fails_on_a_late_gclk() {
        // GATE falls close after CLK with the gate enabled: the latch node dips and recovers, GCLK rises once
        // but late, and the stored 1 is kept; the pushout rule must fail it where the glitch rule alone would not
        let fixture = fixture();
        let setup = cell(fixture, "dlclkp_1");
        let spec = setup.spec.constraints.iter().find(|spec| spec.timing_type == "hold_rising").unwrap();
        let (plan, events, rule) = (spec.plan(false).unwrap(), spec.events(false).unwrap(), spec.rule(false).unwrap());
        let runner = |stimulus: &TrialStimulus| setup.trial(stimulus, "GCLK", 2e-15, &Variation::nominal());
        let judge = JudgeSetup::new(&setup, &runner, spec, plan, &events, rule, [50e-12; 2], 2e-15, None).unwrap();
        let edge = bisect(0.0, |offset| judge.passes(offset)).unwrap();
        let mut found = None;
        for step in 0..40 {
            let offset = edge.failing - step as f64 * 0.5e-12;
            let stimulus = setup.trial_stimulus(plan, &events, [50e-12; 2], offset).unwrap();
            let trace = setup.trial(&stimulus, "GCLK", 2e-15, &Variation::nominal()).unwrap();
            let verdict = judge.verdict(&stimulus, &trace);
            let kept = (trace.volts.last().unwrap() - setup.supply).abs() < 0.1 * setup.supply;
            if !verdict.pass && kept && verdict.reason.contains("past the allowance") {
                found = Some((offset, verdict));
                break;
            }
        }
        let (offset, verdict) = found.expect("a late but kept GCLK near the hold value");
        println!("hold {:.2} ps; GATE falling {:.2} ps after CLK: {}", edge.value * 1e12, offset * 1e12, verdict.reason);
    }
}

#[cfg(test)]
mod trial_settings {
    use super::*;
    use crate::arcs::run::{Stretches, MOST_STRETCHES};
    use crate::arcs::grid::LOAD_FIRST;
    use crate::testing::fixture;
    use std::path::Path;

    const SUPPLY: f64 = 1.8;
    const STEP: f64 = 20e-12;

    fn rests(before: [f64; 3], now: [f64; 3], step: f64) -> bool {
        at_rest(&[0, 1], SUPPLY, (0.0, &before), (step, &now))
    }

    #[test]
    fn rest_needs_every_watched_node_railed_and_slow() {
        let moved = REST_RATE * STEP;
        println!("two railed nodes moving just under the rate, with an unwatched stack node at mid-rail, are at rest");
        assert!(rests([0.0, SUPPLY, 0.9], [0.99 * moved, SUPPLY - 0.99 * moved, 1.2], STEP));
        println!("a node just past the rate is not, rising or falling");
        assert!(!rests([0.0, SUPPLY, 0.9], [1.01 * moved, SUPPLY, 0.9], STEP));
        assert!(!rests([0.0, SUPPLY, 0.9], [0.0, SUPPLY - 1.01 * moved, 0.9], STEP));
        println!("a still node just inside and just past {:.1} mV of either rail", REST_VOLTS * 1e3);
        for (low, high) in [(0.99 * REST_VOLTS, SUPPLY), (0.0, SUPPLY - 0.99 * REST_VOLTS)] {
            assert!(rests([low, high, 0.9], [low, high, 0.9], STEP));
        }
        for (low, high) in [(1.01 * REST_VOLTS, SUPPLY), (0.0, SUPPLY - 1.01 * REST_VOLTS), (-1.01 * REST_VOLTS, SUPPLY), (0.0, SUPPLY + 1.01 * REST_VOLTS)] {
            assert!(!rests([low, high, 0.9], [low, high, 0.9], STEP));
        }
    }

    #[test]
    fn rest_refuses_a_garbled_point() {
        println!("no step, a step back in time and a voltage that is not a number never rest");
        assert!(!rests([0.0, SUPPLY, 0.9], [0.0, SUPPLY, 0.9], 0.0));
        assert!(!rests([0.0, SUPPLY, 0.9], [0.0, SUPPLY, 0.9], -STEP));
        assert!(!rests([0.0, SUPPLY, 0.9], [f64::NAN, SUPPLY, 0.9], STEP));
        assert!(!rests([f64::NAN, SUPPLY, 0.9], [0.0, SUPPLY, 0.9], STEP));
        assert!(!rests([0.0, SUPPLY, 0.9], [0.0, SUPPLY, 0.9], f64::NAN));
    }

    fn setup_trial(setup: &Setup, table: &str, slew: f64, offset: f64) -> TrialStimulus {
        let spec = setup.spec.constraints.iter().find(|spec| spec.name() == table).unwrap();
        let events = spec.events(true).unwrap();
        let slews = setup.event_slews(spec, &events, slew, slew);
        setup.trial_stimulus(spec.plans(true)[0], &events, slews, offset).unwrap()
    }

    fn same_run(full: &TrialRun, resumed: &TrialRun) -> bool {
        let bits = |values: &[f64]| values.iter().map(|value| value.to_bits()).collect::<Vec<u64>>();
        bits(&full.trace.time) == bits(&resumed.trace.time) && bits(&full.trace.volts) == bits(&resumed.trace.volts) && full.stopped == resumed.stopped
    }

    #[test]
    fn resumed_trials_match_full_runs_bit_for_bit() {
        let fixture = fixture();
        let index = fixture.specs.iter().position(|spec| spec.name.ends_with("dlxtn_1")).unwrap();
        let mut full = fixture.setup(index);
        full.stretches = Stretches::with_limit(0);
        let resumed = fixture.setup(index);
        let table = "D/setup_rising/GATE_N";
        let stops = [None, Some(EarlyStop::Glitch { level: 0.0, swing: SUPPLY, from: 0.0 })];
        let mut saved = 0;
        for slew in [10e-12, 122.47e-12] {
            for offset in [-300e-12, -20e-12, 0.5e-12, 20e-12, 80e-12, 136.5e-12, 137e-12, 400e-12, REFERENCE_OFFSET] {
                for stop in &stops {
                    let stimulus = setup_trial(&full, table, slew, offset);
                    let one = full.trial_until(&stimulus, "Q", LOAD_FIRST, &Variation::nominal(), stop.as_ref()).unwrap();
                    let other = resumed.trial_until(&stimulus, "Q", LOAD_FIRST, &Variation::nominal(), stop.as_ref()).unwrap();
                    let points = one.trace.time.len();
                    let skipped = match stimulus.later_event() {
                        Some(later) => {
                            let kept = resumed.stretch(&stimulus, &later, &resumed.spec.outputs().iter().map(|pin| (pin.to_string(), LOAD_FIRST)).collect(), &Variation::nominal(), &[], &[], &Options::default());
                            kept.unwrap().iter().filter(|checkpoint| checkpoint.time() < later.1).count()
                        }
                        None => 0,
                    };
                    println!(
                        "slew {:.2} ps, offset {:.2} ps, early stop {}: {} points, {} checkpoints before the later event, same {}",
                        slew * 1e12,
                        offset * 1e12,
                        stop.is_some(),
                        points,
                        skipped,
                        same_run(&one, &other)
                    );
                    assert!(same_run(&one, &other), "the resumed trial differs from the full one");
                    saved += skipped;
                }
            }
        }
        println!("{} stretches kept, {} checkpoints before a later event", resumed.stretches.len(), saved);
        assert!(saved > 0, "no trial took over from a kept stretch");
        assert!(full.stretches.is_empty(), "a cache of no stretches kept one");
    }

    #[test]
    fn stretch_cache_keeps_its_count_and_drops_the_oldest() {
        let stretches = Stretches::with_limit(MOST_STRETCHES);
        println!("{} stretches fill the cache, one more drops the first", MOST_STRETCHES);
        for key in 0..MOST_STRETCHES {
            stretches.insert(key.to_string(), Arc::new(Vec::new()));
        }
        assert_eq!(stretches.len(), MOST_STRETCHES);
        assert!(stretches.get("0").is_some());
        stretches.insert(MOST_STRETCHES.to_string(), Arc::new(Vec::new()));
        assert_eq!(stretches.len(), MOST_STRETCHES);
        assert!(stretches.get("0").is_none() && stretches.get("1").is_some());
        println!("a key kept again takes no second place, and a cache of none keeps nothing");
        stretches.insert("1".to_string(), Arc::new(Vec::new()));
        assert_eq!(stretches.len(), MOST_STRETCHES);
        let none = Stretches::with_limit(0);
        none.insert("0".to_string(), Arc::new(Vec::new()));
        assert!(none.is_empty());
    }

    #[test]
    fn checkpoints_stop_at_their_count_and_refuse_a_foreign_circuit() {
        let fixture = fixture();
        let index = fixture.specs.iter().position(|spec| spec.name.ends_with("dlxtn_1")).unwrap();
        let setup = fixture.setup(index);
        let stimulus = setup_trial(&setup, "D/setup_rising/GATE_N", 10e-12, 136.5e-12);
        let drives = setup.drives(&stimulus.waves);
        let loads: BTreeMap<String, f64> = setup.spec.outputs().iter().map(|pin| (pin.to_string(), LOAD_FIRST)).collect();
        let circuit = Circuit::build(setup.cell, setup.tables, &drives, &loads, &Variation::nominal()).unwrap();
        let prefix = setup.prefix(&circuit, &drives, &loads, &Variation::nominal(), stimulus.first_start).unwrap();
        let options = Options { quiet_step: QUIET_STEP, ..Options::default() };
        let stop_time = stimulus.last_end + OBSERVE;
        let start = &prefix.at_start[..circuit.free];

        println!("a limit of 5 keeps the start and 4 steps, and the run ends at the next; a limit of none ends at the start");
        for most in [5, 0] {
            let mut kept = Vec::new();
            let statistics = transient_kept(&circuit, start, stimulus.first_start, stop_time, &options, &mut |_, _| Control::Continue, &mut kept, most).unwrap();
            assert_eq!(kept.len(), most);
            assert_eq!(statistics.steps, most);
        }

        println!("a full list resumes at its last checkpoint, and the run from there matches the run from the start");
        let mut kept = Vec::new();
        transient_kept(&circuit, start, stimulus.first_start, stop_time, &options, &mut |_, _| Control::Continue, &mut kept, 40).unwrap();
        assert_eq!(resume_point(&kept, &circuit, stop_time, &options), 39);
        let mut full = Trace::default();
        transient(&circuit, start, stimulus.first_start, stop_time, &options, &mut |time, volts| {
            full.push(time, volts[0]);
            Control::Continue
        })
        .unwrap();
        let mut resumed = Trace::default();
        transient_resumed(&circuit, &kept, stop_time, &options, &mut |time, volts| {
            resumed.push(time, volts[0]);
            Control::Continue
        })
        .unwrap();
        assert_eq!(full.time, resumed.time);
        assert_eq!(full.volts, resumed.volts);

        println!("a stop just before the last checkpoint takes the one before, and no path, a stop at the checkpoint or another cell fail");
        let last = kept[39].time();
        assert_eq!(resume_point(&kept, &circuit, last, &options), 38);
        assert!(transient_resumed(&circuit, &[], stop_time, &options, &mut |_, _| Control::Continue).is_err());
        assert!(transient_resumed(&circuit, &kept, last, &options, &mut |_, _| Control::Continue).is_err());
        let other_index = fixture.specs.iter().position(|spec| spec.name.ends_with("sdfrtp_2")).unwrap();
        let other = fixture.setup(other_index);
        let other_stimulus = setup_trial(&other, "SCE/setup_rising/CLK", 10e-12, 200e-12);
        let other_loads: BTreeMap<String, f64> = other.spec.outputs().iter().map(|pin| (pin.to_string(), LOAD_FIRST)).collect();
        let other_circuit = Circuit::build(other.cell, other.tables, &other.drives(&other_stimulus.waves), &other_loads, &Variation::nominal()).unwrap();
        assert!(transient_resumed(&other_circuit, &kept, stop_time, &options, &mut |_, _| Control::Continue).is_err());
    }

    /// Nominal points of dlxtn_1 and dlclkp_1 under both rules, against the values of the build that ran every
    /// trial to the end of its window and looked up the tables without fused products
    #[test]
    fn trials_keep_the_values_of_the_full_window_build() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/trial/constraint_values.csv");
        let text = std::fs::read_to_string(&path).unwrap();
        let mut lines = text.lines().filter(|line| !line.starts_with('#'));
        assert_eq!(lines.next(), Some("cell,table,edge,related,constrained,value"), "the header of {}", path.display());
        let fixture = fixture();
        let mut worst = 0.0f64;
        let mut count = 0;
        for line in lines {
            let fields: Vec<&str> = line.split(',').collect();
            let [cell, table, edge, related, constrained, value] = fields[..] else {
                panic!("garbled row: {}", line);
            };
            let number = |text: &str| text.parse::<f64>().unwrap_or_else(|_| panic!("garbled number {} in {}", text, line));
            let (related, constrained, value) = (number(related), number(constrained), number(value));
            let rising = match edge {
                "rise" => true,
                "fall" => false,
                other => panic!("garbled edge {} in {}", other, line),
            };
            let index = fixture.specs.iter().position(|spec| spec.name == cell).unwrap_or_else(|| panic!("no cell {}", cell));
            let setup = fixture.setup(index);
            let spec = setup.spec.constraints.iter().find(|spec| spec.name() == table).unwrap_or_else(|| panic!("no table {} in {}", table, cell));
            let point = setup.constraint_point(spec, rising, related, constrained, LOAD_FIRST).unwrap();
            let moved = (point.value - value).abs();
            println!(
                "{} {} {} at {:.2} ps and {:.2} ps: {:.4} ps, before {:.4} ps, moved {:.4} ps",
                cell,
                table,
                edge,
                related * 1e12,
                constrained * 1e12,
                point.value * 1e12,
                value * 1e12,
                moved * 1e12
            );
            worst = worst.max(moved);
            count += 1;
        }
        println!("{} points, largest move {:.4} ps", count, worst * 1e12);
        assert!(count > 0, "no points in {}", path.display());
        assert!(worst <= 0.01e-12, "a value moved by {:.4} ps", worst * 1e12);
    }
}
