//! NLDM tables: the slew/load index grid chosen from a cell's drive, and bilinear lookup.
//!
//! The kit's x1 cells use 7 geometric steps of input slew from 0.01 to 1.5 ns and of output
//! load from 0.0005 to 0.181284 pF; stronger cells keep the first load and stretch the last
//! one with their drive. We do the same, with 3 steps for quick test runs.
use serde::{Deserialize, Serialize};

/// Input slew range of the kit's tables, ns (20-80 %).
pub const SLEW_RANGE_NS: (f64, f64) = (0.01, 1.5);
/// Output load range of the kit's x1 tables, pF.
pub const X1_LOAD_RANGE_PF: (f64, f64) = (0.0005, 0.181284);

/// How many index points per table axis.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum TableSize {
    /// 3x3, for tests.
    Reduced3x3,
    /// 7x7, like the kit; for production libraries.
    Production7x7,
}

impl TableSize {
    pub fn points(self) -> usize {
        match self {
            TableSize::Reduced3x3 => 3,
            TableSize::Production7x7 => 7,
        }
    }
}

/// The two table axes: input slew (ns) and output load (pF).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct TableGrid {
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
}

impl TableGrid {
    /// The grid for a cell of `drive` x1-inverter units.
    pub fn for_drive(size: TableSize, drive: f64) -> TableGrid {
        let n = size.points();
        TableGrid {
            slews_ns: geometric(SLEW_RANGE_NS.0, SLEW_RANGE_NS.1, n),
            loads_pf: geometric(X1_LOAD_RANGE_PF.0, X1_LOAD_RANGE_PF.1 * drive, n),
        }
    }
}

fn geometric(first: f64, last: f64, n: usize) -> Vec<f64> {
    let ratio = (last / first).powf(1.0 / (n - 1) as f64);
    (0..n)
        .map(|i| round_sig(first * ratio.powi(i as i32), 6))
        .collect()
}

fn round_sig(v: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits - 1 - v.abs().log10().floor() as i32);
    (v * scale).round() / scale
}

/// A 2-D table: `values[slew_index][load_index]`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// A table on `grid` with every entry `fill`.
    pub fn filled(grid: &TableGrid, fill: f64) -> Table {
        Table {
            index_1: grid.slews_ns.clone(),
            index_2: grid.loads_pf.clone(),
            values: vec![vec![fill; grid.loads_pf.len()]; grid.slews_ns.len()],
        }
    }

    /// Bilinear interpolation (linear extrapolation outside the index range), as STA tools do.
    pub fn interpolate(&self, x1: f64, x2: f64) -> f64 {
        let (i, t) = segment(&self.index_1, x1);
        let (j, u) = segment(&self.index_2, x2);
        let v = |a: usize, b: usize| self.values[a][b];
        let low = v(i, j) * (1.0 - u) + v(i, j + 1) * u;
        let high = v(i + 1, j) * (1.0 - u) + v(i + 1, j + 1) * u;
        low * (1.0 - t) + high * t
    }
}

impl Table {
    /// The largest load, within the load index, at which the interpolated table stays at or
    /// below `limit` for every input slew up to `max_slew`. Interpolation is linear between
    /// index points, so each index row up to `max_slew`, and the row at `max_slew`, is checked
    /// up to its first crossing.
    pub fn load_limit(&self, limit: f64, max_slew: f64) -> f64 {
        let loads = &self.index_2;
        let at_max_slew: Vec<f64> = loads.iter().map(|&l| self.interpolate(max_slew, l)).collect();
        let rows = self
            .index_1
            .iter()
            .zip(&self.values)
            .filter(|(s, _)| **s <= max_slew)
            .map(|(_, row)| row.as_slice())
            .chain([at_max_slew.as_slice()]);
        let mut best = *loads.last().expect("tables have loads");
        for row in rows {
            if row[0] > limit {
                return loads[0];
            }
            if let Some(k) = (0..row.len() - 1).find(|&k| row[k + 1] > limit) {
                let at = loads[k] + (limit - row[k]) / (row[k + 1] - row[k]) * (loads[k + 1] - loads[k]);
                best = best.min(at);
            }
        }
        best
    }

    /// The largest slew at which the table at `load` stays within `limit` (bisection on the
    /// slew axis; the first index slew if even that exceeds it, the last if none does).
    pub fn slew_limit_at(&self, limit: f64, load: f64) -> f64 {
        let (first, last) = (self.index_1[0], *self.index_1.last().expect("tables have slews"));
        if self.interpolate(last, load) <= limit {
            return last;
        }
        if self.interpolate(first, load) > limit {
            return first;
        }
        let (mut low, mut high) = (first, last);
        for _ in 0..50 {
            let mid = (low + high) / 2.0;
            if self.interpolate(mid, load) > limit {
                high = mid;
            } else {
                low = mid;
            }
        }
        low
    }

    /// The largest slew at which the table stays within `limit` at every load up to the
    /// diagonal's ([`Table::diagonal_limit`]): the diagonal's slew, or the smallest slew at which
    /// one of those loads reaches the limit ([`Table::slew_limit_at`]), whichever is smaller.
    pub fn pass_slew_limit(&self, limit: f64) -> f64 {
        let (slew, load) = self.diagonal_limit(limit);
        self.index_2
            .iter()
            .copied()
            .filter(|l| *l < load)
            .chain([load])
            .map(|l| self.slew_limit_at(limit, l))
            .fold(slew, f64::min)
    }

    /// The point (slew, load) where the table first exceeds `limit` walking the table's
    /// diagonal (slew and load each at the same fraction of their geometric index), or the
    /// last index point if it never does: an even split of the limit between the two axes.
    pub fn diagonal_limit(&self, limit: f64) -> (f64, f64) {
        let (n1, n2) = (self.index_1.len() - 1, self.index_2.len() - 1);
        let along = |index: &[f64], n: usize, t: f64| {
            let x = t * n as f64;
            let k = (x.floor() as usize).min(n - 1);
            index[k] * (index[k + 1] / index[k]).powf(x - k as f64)
        };
        let point = |t: f64| (along(&self.index_1, n1, t), along(&self.index_2, n2, t));
        let over = |t: f64| {
            let (s, l) = point(t);
            self.interpolate(s, l) > limit
        };
        if !over(1.0) {
            return point(1.0);
        }
        let (mut low, mut high) = (0.0, 1.0);
        for _ in 0..50 {
            let mid = (low + high) / 2.0;
            if over(mid) {
                high = mid;
            } else {
                low = mid;
            }
        }
        point(low)
    }
}

/// The index segment holding `x` and the fraction of the way along it.
fn segment(index: &[f64], x: f64) -> (usize, f64) {
    let last = index.len() - 2;
    let i = index
        .windows(2)
        .position(|w| x <= w[1])
        .unwrap_or(last)
        .min(last);
    (i, (x - index[i]) / (index[i + 1] - index[i]))
}

#[cfg(test)]
mod tests {
    use super::Table;

    /// A pass-through output: transition follows the input slew and falls with load, as
    /// ha_1's COUT (passed from A) does.
    fn pass_through() -> Table {
        Table {
            index_1: vec![0.01, 0.5, 1.5],
            index_2: vec![0.0005, 0.01, 0.18],
            values: vec![vec![0.02, 0.1, 0.8], vec![0.5, 0.5, 0.8], vec![1.6, 1.5, 1.3]],
        }
    }

    #[test]
    fn a_table_falling_with_load_never_crosses_its_diagonal_but_its_smallest_load_does() {
        let t = pass_through();
        assert_eq!(t.diagonal_limit(1.5).0, 1.5, "the diagonal ends at 1.3, under the limit");
        let slew = t.slew_limit_at(1.5, t.index_2[0]);
        assert!((slew - (0.5 + (1.5 - 0.5) / (1.6 - 0.5) * 1.0)).abs() < 1e-9, "{slew}");
        assert!(t.interpolate(slew, t.index_2[0]) <= 1.5 + 1e-12);
    }

    /// ha_1's COUT at tt: at the largest slew the second load's transition is above the
    /// smallest's, so capping the slew where the smallest load reaches the limit left the second
    /// past it.
    fn second_load_crosses_first() -> Table {
        Table {
            index_1: vec![0.01, 0.5, 1.5],
            index_2: vec![0.0005, 0.01, 0.18],
            values: vec![vec![0.02, 0.1, 0.8], vec![0.5, 0.5, 0.8], vec![1.6, 1.7, 1.3]],
        }
    }

    #[test]
    fn a_pass_outputs_slew_limit_is_the_first_of_its_loads_to_reach_the_limit() {
        // Either load may be the first to reach the limit: the smaller slew is kept both ways.
        for (t, first) in [(pass_through(), 0), (second_load_crosses_first(), 1)] {
            let slew = t.pass_slew_limit(1.5);
            let expected = t.slew_limit_at(1.5, t.index_2[first]);
            assert!((slew - expected).abs() < 1e-12, "{slew} against the load {first}'s {expected}");
            for &load in &t.index_2 {
                assert!(t.interpolate(slew, load) <= 1.5 + 1e-9, "load {load} at slew {slew}: {}", t.interpolate(slew, load));
            }
            // At that slew every load of the table stays within the limit.
            assert_eq!(t.load_limit(1.5, slew), 0.18);
        }
        // A table rising with load (an ordinary output): the diagonal's slew is kept.
        let ordinary = Table {
            index_1: vec![0.01, 0.5, 1.5],
            index_2: vec![0.0005, 0.01, 0.18],
            values: vec![vec![0.02, 0.2, 2.0], vec![0.3, 0.5, 2.2], vec![1.2, 1.4, 2.6]],
        };
        let (diagonal, _) = ordinary.diagonal_limit(1.5);
        assert_eq!(ordinary.pass_slew_limit(1.5), diagonal);
    }
}
