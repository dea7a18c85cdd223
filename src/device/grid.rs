//! Table axes

/// A uniform axis from start in count steps of step
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Axis {
    pub start: f64,
    pub step: f64,
    pub count: usize,
    /// one over the step, so that a lookup multiplies instead of dividing
    pub inverse: f64,
}

impl Axis {
    pub const fn new(start: f64, step: f64, count: usize) -> Axis {
        Axis { start, step, count, inverse: 1.0 / step }
    }

    pub fn end(&self) -> f64 {
        self.start + self.step * (self.count - 1) as f64
    }

    pub fn value(&self, index: usize) -> f64 {
        self.start + self.step * index as f64
    }

    pub fn values(&self) -> Vec<f64> {
        (0..self.count).map(|index| self.value(index)).collect()
    }

    /// Whether x lies on the axis, allowing for rounding at the ends
    pub fn contains(&self, x: f64) -> bool {
        let slack = 1e-9 * self.step;
        x >= self.start - slack && x <= self.end() + slack
    }
}

/// The axes of every device table, in the device's own polarity (V_SG, V_SD, V_SB for p devices)
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Grid {
    pub gate: Axis,
    pub drain: Axis,
    pub bulk: Axis,
    pub junction: Axis,
    pub overlap: Axis,
}

/// V_GS -2.7 to 2.7 V, V_DS 0 to 2.7 V, V_BS -3.0 to 0.9 V, junction -3.0 to 0.9 V, gate overlap -3 to 3 V.
/// A floating node of dlclkp_1 overshoots VPWR by 0.63 V when GATE rises in 10 ps with CLK high, and the
/// scan mux of sdfrtp_2 undershoots ground by more than 0.6 V when SCE falls in 10 ps just after CLK rises,
/// which set the V_DS and V_BS ends.
pub const GRID: Grid = Grid {
    gate: Axis::new(-2.7, 0.025, 217),
    drain: Axis::new(0.0, 0.025, 109),
    bulk: Axis::new(-3.0, 0.1, 40),
    junction: Axis::new(-3.0, 0.025, 157),
    overlap: Axis::new(-3.0, 0.025, 241),
};

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn axes_end_where_planned() {
        assert!((GRID.gate.end() - 2.7).abs() < 1e-12);
        assert!((GRID.drain.end() - 2.7).abs() < 1e-12);
        assert!((GRID.bulk.end() - 0.9).abs() < 1e-12);
        assert!((GRID.junction.end() - 0.9).abs() < 1e-12);
        assert!(GRID.drain.contains(0.0) && !GRID.drain.contains(-0.001) && !GRID.drain.contains(2.701));
    }
}
