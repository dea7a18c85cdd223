//! Threshold crossings, delay and slew

/// A sampled waveform of one node
#[derive(Clone, Debug, Default)]
pub struct Trace {
    pub time: Vec<f64>,
    pub volts: Vec<f64>,
}

impl Trace {
    pub fn push(&mut self, time: f64, volts: f64) {
        self.time.push(time);
        self.volts.push(volts);
    }

    /// Times at which the trace crosses a level in the given direction, by linear interpolation
    pub fn crossings(&self, level: f64, rising: bool) -> Vec<f64> {
        let sign = if rising { 1.0 } else { -1.0 };
        let mut found = Vec::new();
        for k in 1..self.time.len() {
            let before = sign * (self.volts[k - 1] - level);
            let after = sign * (self.volts[k] - level);
            if before < 0.0 && after >= 0.0 {
                let fraction = before / (before - after);
                found.push(self.time[k - 1] + fraction * (self.time[k] - self.time[k - 1]));
            }
        }
        found
    }

    /// The last crossing in the direction, or None where the trace never makes it
    pub fn last_crossing(&self, level: f64, rising: bool) -> Option<f64> {
        self.crossings(level, rising).last().copied()
    }

    /// Value at a time, by linear interpolation, held at the ends
    pub fn at(&self, time: f64) -> f64 {
        let k = self.time.partition_point(|&t| t < time);
        if k == 0 {
            return self.volts[0];
        }
        if k >= self.time.len() {
            return *self.volts.last().unwrap();
        }
        let (t0, t1) = (self.time[k - 1], self.time[k]);
        let (v0, v1) = (self.volts[k - 1], self.volts[k]);
        if t1 > t0 {
            v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        } else {
            v1
        }
    }
}

/// Thresholds as fractions of the swing, from the library header
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

#[cfg(test)]
impl Thresholds {
    /// 50 % delay thresholds and 20 % to 80 % slews, no derating
    pub fn plain() -> Thresholds {
        Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.2,
            slew_upper_rise: 0.8,
            slew_lower_fall: 0.2,
            slew_upper_fall: 0.8,
            slew_derate: 1.0,
        }
    }
}

/// Delay and slew of one output edge
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EdgeTiming {
    pub delay: f64,
    pub slew: f64,
}

/// Measure an output edge against the input's threshold time; an edge that does not finish is None
pub fn edge_timing(output: &Trace, rising: bool, input_time: f64, low: f64, high: f64, thresholds: &Thresholds) -> Option<EdgeTiming> {
    let swing = high - low;
    let (middle, lower, upper) = if rising {
        (thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise)
    } else {
        (thresholds.output_fall, thresholds.slew_lower_fall, thresholds.slew_upper_fall)
    };
    let crossing = output.last_crossing(low + middle * swing, rising)?;
    let first = output.last_crossing(low + if rising { lower } else { upper } * swing, rising)?;
    let second = output.last_crossing(low + if rising { upper } else { lower } * swing, rising)?;
    if second < first {
        return None;
    }
    Some(EdgeTiming { delay: crossing - input_time, slew: (second - first) / thresholds.slew_derate })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp(start: f64, length: f64, rising: bool) -> Trace {
        let mut trace = Trace::default();
        for k in 0..=100 {
            let time = start - length + k as f64 * length * 3.0 / 100.0;
            let share = ((time - start) / length).clamp(0.0, 1.0);
            trace.push(time, 1.8 * if rising { share } else { 1.0 - share });
        }
        trace
    }

    #[test]
    fn hand_worked_ramp() {
        println!("a 100 ps straight ramp from 1 ns: 50 % at 1.05 ns, 20-80 % in 60 ps");
        let trace = ramp(1e-9, 100e-12, true);
        let timing = edge_timing(&trace, true, 0.9e-9, 0.0, 1.8, &Thresholds::plain()).unwrap();
        assert!((timing.delay - 150e-12).abs() < 1e-15, "{}", timing.delay);
        assert!((timing.slew - 60e-12).abs() < 1e-15, "{}", timing.slew);
        let fall = ramp(1e-9, 100e-12, false);
        let timing = edge_timing(&fall, false, 1.0e-9, 0.0, 1.8, &Thresholds::plain()).unwrap();
        assert!((timing.delay - 50e-12).abs() < 1e-15);
        assert!((timing.slew - 60e-12).abs() < 1e-15);
    }

    #[test]
    fn wrong_sense_or_unfinished_edge_is_none() {
        let trace = ramp(1e-9, 100e-12, true);
        assert!(edge_timing(&trace, false, 0.0, 0.0, 1.8, &Thresholds::plain()).is_none());
        let mut short = Trace::default();
        short.push(0.0, 0.0);
        short.push(1e-9, 1.0);
        assert!(edge_timing(&short, true, 0.0, 0.0, 1.8, &Thresholds::plain()).is_none(), "never reaches 80 %");
    }

    #[test]
    fn derate_scales_slew() {
        let mut limits = Thresholds::plain();
        limits.slew_derate = 0.5;
        let trace = ramp(1e-9, 100e-12, true);
        let timing = edge_timing(&trace, true, 0.0, 0.0, 1.8, &limits).unwrap();
        assert!((timing.slew - 120e-12).abs() < 1e-15);
    }

    #[test]
    fn last_of_several_crossings() {
        let mut trace = Trace::default();
        for (time, volts) in [(0.0, 0.0), (1.0, 1.0), (2.0, 0.0), (3.0, 1.8)] {
            trace.push(time, volts);
        }
        let found = trace.crossings(0.9, true);
        assert_eq!(found.len(), 2);
        assert!((trace.last_crossing(0.9, true).unwrap() - 2.5).abs() < 1e-12);
        assert!((trace.at(0.5) - 0.5).abs() < 1e-12 && trace.at(-1.0) == 0.0 && trace.at(9.0) == 1.8);
    }
}
