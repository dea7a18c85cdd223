//! Dense LU in place

/// A square matrix in row-major order with its LU factors and row pivots, reused from step to step
#[derive(Clone, Debug)]
pub struct Dense {
    pub size: usize,
    pub values: Vec<f64>,
    pivots: Vec<usize>,
    /// columns right of the pivot where the pivot row is not zero
    columns: Vec<usize>,
}

impl Dense {
    pub fn new(size: usize) -> Dense {
        Dense { size, values: vec![0.0; size * size], pivots: vec![0; size], columns: Vec::with_capacity(size) }
    }

    /// Factor in place with partial pivoting; false where a pivot is exactly zero or not finite
    pub fn factor(&mut self) -> bool {
        let n = self.size;
        let a = &mut self.values;
        for column in 0..n {
            // pick the largest magnitude on or below the diagonal
            let mut best = column;
            let mut largest = a[column * n + column].abs();
            for row in column + 1..n {
                let magnitude = a[row * n + column].abs();
                if magnitude > largest {
                    largest = magnitude;
                    best = row;
                }
            }
            self.pivots[column] = best;
            if largest == 0.0 || !largest.is_finite() {
                return false;
            }
            if best != column {
                for k in 0..n {
                    a.swap(column * n + k, best * n + k);
                }
            }

            // eliminate below the pivot, touching only the rows below it and the columns of the pivot row that
            // are not zero, since a cell's matrix is mostly zero
            let pivot = a[column * n + column];
            self.columns.clear();
            self.columns.extend((column + 1..n).filter(|&k| a[column * n + k] != 0.0));
            for row in column + 1..n {
                let below = a[row * n + column];
                if below == 0.0 {
                    continue;
                }
                let factor = below / pivot;
                a[row * n + column] = factor;
                for &k in &self.columns {
                    a[row * n + k] -= factor * a[column * n + k];
                }
            }
        }
        true
    }

    /// Solve with the factors in place of the right-hand side
    pub fn solve(&self, rhs: &mut [f64]) {
        let n = self.size;
        let a = &self.values;
        for column in 0..n {
            rhs.swap(column, self.pivots[column]);
        }
        for row in 1..n {
            let mut sum = rhs[row];
            for k in 0..row {
                sum -= a[row * n + k] * rhs[k];
            }
            rhs[row] = sum;
        }
        for row in (0..n).rev() {
            let mut sum = rhs[row];
            for k in row + 1..n {
                sum -= a[row * n + k] * rhs[k];
            }
            rhs[row] = sum / a[row * n + row];
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn solved(rows: &[[f64; 3]; 3], rhs: [f64; 3]) -> Option<[f64; 3]> {
        let mut matrix = Dense::new(3);
        for (row, values) in rows.iter().enumerate() {
            matrix.values[row * 3..row * 3 + 3].copy_from_slice(values);
        }
        if !matrix.factor() {
            return None;
        }
        let mut x = rhs;
        matrix.solve(&mut x);
        Some(x)
    }

    #[test]
    fn solves_a_system_that_needs_pivoting() {
        println!("zero on the first diagonal, answer (1, -2, 3)");
        let rows = [[0.0, 2.0, 1.0], [4.0, 1.0, -1.0], [2.0, -3.0, 5.0]];
        let x = solved(&rows, [-1.0, -1.0, 23.0]).unwrap();
        for (found, want) in x.iter().zip([1.0, -2.0, 3.0]) {
            assert!((found - want).abs() < 1e-12, "{:?}", x);
        }
    }

    #[test]
    fn agrees_with_nalgebra() {
        println!("a 6 x 6 system whose entries all differ, against nalgebra's LU");
        let n = 6;
        let mut matrix = Dense::new(n);
        let reference = nalgebra::DMatrix::from_fn(n, n, |row, column| ((row * 7 + column * 3) % 11) as f64 - 4.5 + if row == column { 9.0 } else { 0.0 });
        for row in 0..n {
            for column in 0..n {
                matrix.values[row * n + column] = reference[(row, column)];
            }
        }
        let rhs: Vec<f64> = (0..n).map(|k| 1.0 + k as f64 * 0.37).collect();
        let want = reference.lu().solve(&nalgebra::DVector::from_vec(rhs.clone())).unwrap();
        assert!(matrix.factor());
        let mut x = rhs;
        matrix.solve(&mut x);
        for k in 0..n {
            assert!((x[k] - want[k]).abs() < 1e-12 * want[k].abs().max(1.0), "{} vs {}", x[k], want[k]);
        }
    }

    #[test]
    fn singular_matrix_is_refused() {
        println!("two equal rows and a column of NaN");
        assert!(solved(&[[1.0, 2.0, 3.0], [1.0, 2.0, 3.0], [0.0, 1.0, 1.0]], [1.0, 1.0, 1.0]).is_none());
        assert!(solved(&[[f64::NAN, 2.0, 3.0], [f64::NAN, 1.0, 0.0], [f64::NAN, 1.0, 1.0]], [1.0, 1.0, 1.0]).is_none());
    }
}
