// NLDM tables, bilinear lookup and grid refinement

use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table {
    /// input_net_transition, ns
    pub index_1: Vec<f64>,
    /// total_output_net_capacitance, pF
    pub index_2: Vec<f64>,
    /// row-major, index_1 by index_2
    pub values: Vec<f64>,
}

/// Position of x between the two grid points that bracket it, or the last interval outside the grid.
fn interval(axis: &[f64], x: f64) -> (usize, f64) {
    if axis.len() == 1 {
        return (0, 0.0);
    }
    let mut low = 0;
    while low + 2 < axis.len() && x > axis[low + 1] {
        low += 1;
    }
    (low, (x - axis[low]) / (axis[low + 1] - axis[low]))
}

impl Table {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<f64>) -> Result<Table> {
        if values.len() != index_1.len() * index_2.len() {
            bail!("table has {} values for a {} by {} grid", values.len(), index_1.len(), index_2.len());
        }
        Ok(Table { index_1, index_2, values })
    }

    pub fn at(&self, row: usize, column: usize) -> f64 {
        self.values[row * self.index_2.len() + column]
    }

    /// Bilinear lookup, extrapolating from the last interval as OpenSTA does.
    pub fn lookup(&self, slew: f64, load: f64) -> f64 {
        let (row, x) = interval(&self.index_1, slew);
        let (column, y) = interval(&self.index_2, load);
        let next_row = (row + 1).min(self.index_1.len() - 1);
        let next_column = (column + 1).min(self.index_2.len() - 1);
        let low = self.at(row, column) * (1.0 - y) + self.at(row, next_column) * y;
        let high = self.at(next_row, column) * (1.0 - y) + self.at(next_row, next_column) * y;
        low * (1.0 - x) + high * x
    }

    /// The rows up to the slew `last_slew`, which must be a slew of the grid.
    pub fn cut(&self, last_slew: f64) -> Result<Table> {
        let on_grid = |slew: f64| (slew - last_slew).abs() <= 1e-9 * last_slew.abs();
        if !self.index_1.iter().any(|&slew| on_grid(slew)) {
            bail!("slew {last_slew} ns is not on the grid {:?}", self.index_1);
        }
        let mut index_1 = Vec::new();
        let mut values = Vec::new();
        for (row, &slew) in self.index_1.iter().enumerate() {
            if slew <= last_slew || on_grid(slew) {
                index_1.push(slew);
                values.extend_from_slice(&self.values[row * self.index_2.len()..(row + 1) * self.index_2.len()]);
            }
        }
        Table::new(index_1, self.index_2.clone(), values)
    }
}

impl Table {
    /// A natural cubic spline along load and then along slew, or along ln(slew), carried on straight
    /// past the end points. The fit uses it to carry a node-grid table to the refined grid, where
    /// bilinear lookup of the coarse grid errs by several percent.
    pub fn spline_lookup(&self, slew: f64, load: f64, axis: SlewAxis) -> Result<f64> {
        if axis == SlewAxis::Log
            && let Some(bad) = self.index_1.iter().chain([&slew]).find(|&&x| !(x > 0.0))
        {
            bail!("slew {bad} ns cannot be carried along ln(slew)");
        }

        // an index of one or two points (the loads of a disable table) is interpolated linearly
        let along = |axis: &[f64], values: &[f64], x: f64| -> f64 {
            if axis.len() >= 3 {
                return crate::fit::spline(axis, values, x);
            }
            let (low, t) = interval(axis, x);
            let high = (low + 1).min(axis.len() - 1);
            values[low] * (1.0 - t) + values[high] * t
        };
        let column: Vec<f64> = (0..self.index_1.len()).map(|row| along(&self.index_2, &self.values[row * self.index_2.len()..(row + 1) * self.index_2.len()], load)).collect();
        Ok(match axis {
            SlewAxis::Linear => along(&self.index_1, &column, slew),
            SlewAxis::Log => along(&self.index_1.iter().map(|x| x.ln()).collect::<Vec<_>>(), &column, slew.ln()),
        })
    }
}

/// The variable that a spline runs in along slew. A delay at a long ramp grows in step with the
/// slew, while a light-load transition turns up where the input ramp overtakes the output's own
/// edge, at a slew that moves with supply and temperature and that the kit's geometric slews
/// follow in ln(slew) (hdll a21oi_2 A1 fall_transition at 0.2 ns and 0.5 fF was 1.5 ps low at
/// tt_n20C_1v30 carried in slew).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum SlewAxis {
    Linear,
    Log,
}

/// The error of an interpolated value against a simulated one, as a share and in ps.
pub fn error(simulated: f64, interpolated: f64) -> (f64, f64) {
    let absolute = (interpolated - simulated).abs() * 1000.0;
    let relative = if simulated.abs() > 0.0 { (interpolated - simulated).abs() / simulated.abs() } else { f64::INFINITY };
    (relative, absolute)
}

/// True where an error is outside a bound of `percent` or `picoseconds`, whichever is larger.
pub fn outside(simulated: f64, interpolated: f64, percent: f64, picoseconds: f64) -> bool {
    let (relative, absolute) = error(simulated, interpolated);
    relative * 100.0 > percent && absolute > picoseconds
}

pub fn midpoint(axis: &[f64], low: usize) -> f64 {
    0.5 * (axis[low] + axis[low + 1])
}

/// Estimated error of linear interpolation at the middle of interval `low`, from the second
/// divided differences of the neighbouring points: h^2/8 times the curvature.
pub fn curvature_error(axis: &[f64], values: &[f64], low: usize) -> f64 {
    let second = |i: usize| -> Option<f64> {
        if i == 0 || i + 1 >= axis.len() {
            return None;
        }
        let left = (values[i] - values[i - 1]) / (axis[i] - axis[i - 1]);
        let right = (values[i + 1] - values[i]) / (axis[i + 1] - axis[i]);
        Some(2.0 * (right - left) / (axis[i + 1] - axis[i - 1]))
    };
    let estimates: Vec<f64> = [second(low), second(low + 1)].into_iter().flatten().collect();
    if estimates.is_empty() {
        return 0.0;
    }
    let curvature = estimates.iter().map(|c| c.abs()).fold(0.0, f64::max);
    let step = axis[low + 1] - axis[low];
    step * step / 8.0 * curvature
}

pub fn insert_sorted(axis: &mut Vec<f64>, value: f64) {
    if axis.iter().any(|x| (x - value).abs() <= 1e-9 * value.abs().max(1e-12)) {
        return;
    }
    let position = axis.iter().position(|x| *x > value).unwrap_or(axis.len());
    axis.insert(position, value);
}

/// The state with the largest delay, the first of equals; none where there is no state.
pub fn slowest_state(delays: &[f64]) -> Option<usize> {
    let mut best = None;
    for (state, &delay) in delays.iter().enumerate() {
        if best.is_none_or(|b: usize| delay > delays[b]) {
            best = Some(state);
        }
    }
    best
}

/// Entry-wise slowest of several side states: the delay of the state with the largest delay,
/// and the transition of that same state.
pub fn slowest(delays: &[&Table], transitions: &[&Table]) -> Result<(Table, Table)> {
    if delays.is_empty() || delays.len() != transitions.len() {
        bail!("slowest state needs one transition table for every delay table");
    }
    let grid = (&delays[0].index_1, &delays[0].index_2);
    for table in delays.iter().chain(transitions) {
        if (&table.index_1, &table.index_2) != grid {
            bail!("slowest state needs tables on one grid");
        }
    }
    let mut delay = delays[0].clone();
    let mut transition = transitions[0].clone();
    for entry in 0..delay.values.len() {
        let best = slowest_state(&delays.iter().map(|table| table.values[entry]).collect::<Vec<_>>()).expect("one state at least");
        delay.values[entry] = delays[best].values[entry];
        transition.values[entry] = transitions[best].values[entry];
    }
    Ok((delay, transition))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table() -> Table {
        // every corner differs: z = 1 + 2 x + 30 y + 5 x y on a 3 by 3 grid that is not evenly spaced
        let index_1 = vec![0.01, 0.1, 1.0];
        let index_2 = vec![0.001, 0.01, 0.05];
        let mut values = Vec::new();
        for x in &index_1 {
            for y in &index_2 {
                values.push(1.0 + 2.0 * x + 30.0 * y + 5.0 * x * y);
            }
        }
        Table::new(index_1, index_2, values).unwrap()
    }

    #[test]
    fn lookup_on_grid() {
        let t = table();
        assert!((t.lookup(0.1, 0.01) - t.at(1, 1)).abs() < 1e-12);
    }

    #[test]
    fn lookup_off_grid_in_both_axes() {
        // slew 0.055 is halfway from 0.01 to 0.1, load 0.0037 is 0.3 of 0.001 to 0.01
        let t = table();
        let corner = |x: f64, y: f64| 1.0 + 2.0 * x + 30.0 * y + 5.0 * x * y;
        let low = corner(0.01, 0.001) * 0.7 + corner(0.01, 0.01) * 0.3;
        let high = corner(0.1, 0.001) * 0.7 + corner(0.1, 0.01) * 0.3;
        let expected = 0.5 * low + 0.5 * high;
        assert!((t.lookup(0.055, 0.0037) - expected).abs() < 1e-12);
        // the surface is bilinear, so the lookup is exact: 1 + 0.11 + 0.111 + 0.0010175
        assert!((expected - 1.2220175).abs() < 1e-12);
    }

    #[test]
    fn lookup_in_last_interval_and_beyond() {
        let t = table();
        // slew 0.55 and load 0.03 lie in the last interval of both axes
        let z = |x: f64, y: f64| 1.0 + 2.0 * x + 30.0 * y + 5.0 * x * y;
        let (x, y) = (0.5, 0.5);
        let low = z(0.1, 0.01) * (1.0 - y) + z(0.1, 0.05) * y;
        let high = z(1.0, 0.01) * (1.0 - y) + z(1.0, 0.05) * y;
        assert!((t.lookup(0.55, 0.03) - (low * (1.0 - x) + high * x)).abs() < 1e-12);
        // beyond the grid the last interval is extended
        let beyond = t.lookup(1.9, 0.05);
        let slope = (t.at(2, 2) - t.at(1, 2)) / 0.9;
        assert!((beyond - (t.at(2, 2) + slope * 0.9)).abs() < 1e-12);
    }

    #[test]
    fn cut_keeps_the_rows_up_to_its_slew() {
        // every entry differs and none is a round number
        let (slews, loads) = (vec![0.01, 0.05, 0.2, 1.5, 2.5, 3.5], vec![0.0005, 0.002, 0.008, 0.03]);
        let values: Vec<f64> = (0..slews.len() * loads.len()).map(|entry| 0.013 + 0.0371 * entry as f64 + 1e-7 * (entry * entry) as f64).collect();
        let table = Table::new(slews, loads.clone(), values.clone()).unwrap();

        let cut = table.cut(1.5 * (1.0 + 5e-10)).unwrap();
        assert_eq!(cut.index_1, [0.01, 0.05, 0.2, 1.5]);
        assert_eq!(cut.index_2, loads);
        assert_eq!(cut.values.len(), 16);
        for (entry, value) in cut.values.iter().enumerate() {
            assert_eq!(value.to_bits(), values[entry].to_bits(), "entry {entry}");
        }
        assert_eq!(cut.at(3, 3).to_bits(), table.at(3, 3).to_bits());

        assert_eq!(table.cut(3.5).unwrap(), table);
        assert_eq!(table.cut(0.01).unwrap().values, values[..4]);
    }

    #[test]
    fn cut_off_the_grid_fails() {
        let table = Table::new(vec![0.01, 0.2, 1.5], vec![0.001, 0.01], vec![1.0, 2.0, 3.0, 4.0, 5.0, 6.0]).unwrap();
        for slew in [1.4, 1.5 * (1.0 + 2e-9), 1.6, 0.0, -1.5, f64::NAN] {
            let message = table.cut(slew).unwrap_err().to_string();
            assert!(message.contains("not on the grid"), "{slew}: {message}");
        }
    }

    #[test]
    fn spline_lookup_off_the_grid() {
        // a surface bilinear in its axis and load, whose four corners all differ, is reproduced
        // exactly, off the grid in both axes, in the last interval and past it
        let (slews, loads) = (vec![0.01, 0.05, 0.2, 0.8], vec![0.0005, 0.002, 0.008, 0.03]);
        let surfaces: [(SlewAxis, &dyn Fn(f64, f64) -> f64); 2] = [
            (SlewAxis::Linear, &|s: f64, l: f64| 0.02 + 0.3 * s + 4.0 * l + 25.0 * s * l),
            (SlewAxis::Log, &|s: f64, l: f64| 0.2 + 0.03 * s.ln() + 4.0 * l + 2.5 * s.ln() * l),
        ];
        for (axis, surface) in surfaces {
            let values = slews.iter().flat_map(|&s| loads.iter().map(move |&l| surface(s, l))).collect();
            let table = Table::new(slews.clone(), loads.clone(), values).unwrap();
            for (s, l) in [(0.03, 0.001), (0.5, 0.02), (0.9, 0.04), (0.005, 0.0004)] {
                assert!((table.spline_lookup(s, l, axis).unwrap() - surface(s, l)).abs() < 1e-12, "{axis:?} {s} {l}");
            }
        }

        // a slew that is not positive cannot be carried in ln(slew)
        let table = Table::new(vec![-0.01, 0.05, 0.2], vec![0.001], vec![0.1, 0.2, 0.3]).unwrap();
        assert!(table.spline_lookup(0.1, 0.001, SlewAxis::Log).is_err());
        assert!(table.spline_lookup(0.1, 0.001, SlewAxis::Linear).is_ok());
        let table = Table::new(vec![0.01, 0.05, 0.2], vec![0.001], vec![0.1, 0.2, 0.3]).unwrap();
        assert!(table.spline_lookup(0.0, 0.001, SlewAxis::Log).is_err());

        // where the surface bends, the spline lies nearer than bilinear lookup
        let bend = |s: f64, l: f64| (1.0 + 10.0 * s).sqrt() * (0.01 + l);
        let (slews, loads) = (vec![0.01, 0.05, 0.2, 0.5, 1.0], vec![0.0005, 0.002, 0.008, 0.03]);
        let values = slews.iter().flat_map(|&s| loads.iter().map(move |&l| bend(s, l))).collect();
        let table = Table::new(slews, loads, values).unwrap();
        let (s, l) = (0.12, 0.004);
        for axis in [SlewAxis::Linear, SlewAxis::Log] {
            assert!((table.spline_lookup(s, l, axis).unwrap() - bend(s, l)).abs() < 0.5 * (table.lookup(s, l) - bend(s, l)).abs());
        }

        // two loads, as a disable table has: a spline along slew, straight along load
        let values: Vec<f64> = [0.01, 0.05, 0.2, 0.5, 1.0].iter().flat_map(|&s| [0.0005, 0.03].map(move |l| bend(s, l))).collect();
        let table = Table::new(vec![0.01, 0.05, 0.2, 0.5, 1.0], vec![0.0005, 0.03], values).unwrap();
        let at = |s: f64, l: f64| table.spline_lookup(s, l, SlewAxis::Linear).unwrap();
        let straight = |s: f64| at(s, 0.0005) + (at(s, 0.03) - at(s, 0.0005)) * 0.5;
        assert!((at(0.12, 0.01525) - straight(0.12)).abs() < 1e-12);
        assert!((at(0.12, 0.0005) - bend(0.12, 0.0005)).abs() < 0.5 * (table.lookup(0.12, 0.0005) - bend(0.12, 0.0005)).abs());
    }

    #[test]
    fn bound_just_past_each_limit() {
        // 100 ps simulated: 1.5% is 1.5 ps, so 0.7 ps does not bind
        assert!(!outside(0.100, 0.10149, 1.5, 0.7));
        assert!(outside(0.100, 0.10151, 1.5, 0.7));
        assert!(!outside(0.100, 0.09851, 1.5, 0.7));
        assert!(outside(0.100, 0.09849, 1.5, 0.7));
        // 20 ps simulated: 1.5% is 0.3 ps, so the 0.7 ps floor binds
        assert!(!outside(0.020, 0.02069, 1.5, 0.7));
        assert!(outside(0.020, 0.02071, 1.5, 0.7));
    }

    #[test]
    fn slowest_state_is_the_first_largest() {
        assert_eq!(slowest_state(&[0.02, 0.05]), Some(1));
        assert_eq!(slowest_state(&[0.05, 0.02]), Some(0));
        assert_eq!(slowest_state(&[-0.03, -0.01, -0.01]), Some(1));
        assert_eq!(slowest_state(&[]), None);
    }

    #[test]
    fn slowest_picks_larger_in_both_orders() {
        let grid = (vec![0.1, 0.2], vec![0.001]);
        let a = Table::new(grid.0.clone(), grid.1.clone(), vec![1.0, 4.0]).unwrap();
        let b = Table::new(grid.0.clone(), grid.1.clone(), vec![2.0, 3.0]).unwrap();
        let ta = Table::new(grid.0.clone(), grid.1.clone(), vec![10.0, 40.0]).unwrap();
        let tb = Table::new(grid.0.clone(), grid.1.clone(), vec![20.0, 30.0]).unwrap();
        let (delay, transition) = slowest(&[&a, &b], &[&ta, &tb]).unwrap();
        assert_eq!(delay.values, [2.0, 4.0]);
        assert_eq!(transition.values, [20.0, 40.0]);
        let (delay, transition) = slowest(&[&b, &a], &[&tb, &ta]).unwrap();
        assert_eq!(delay.values, [2.0, 4.0]);
        assert_eq!(transition.values, [20.0, 40.0]);
        assert!(slowest(&[&a], &[]).is_err());
    }

    #[test]
    fn curvature_of_a_parabola() {
        // y = x^2 has curvature 2, so the error at the middle of a step of 0.5 is 0.25/8 * 2
        let axis = [0.0, 0.5, 1.0, 1.5];
        let values: Vec<f64> = axis.iter().map(|x| x * x).collect();
        assert!((curvature_error(&axis, &values, 1) - 0.0625).abs() < 1e-12);
        let line: Vec<f64> = axis.iter().map(|x| 3.0 * x + 1.0).collect();
        assert!(curvature_error(&axis, &line, 1).abs() < 1e-12);
    }

    #[test]
    fn insert_keeps_order_and_skips_repeats() {
        let mut axis = vec![0.01, 0.1];
        insert_sorted(&mut axis, midpoint(&[0.01, 0.1], 0));
        insert_sorted(&mut axis, 0.1);
        assert_eq!(axis.len(), 3);
        assert!((axis[1] - 0.055).abs() < 1e-12);
    }

    #[test]
    fn repeat_only_within_a_part_in_a_billion() {
        let mut axis = vec![0.01, 0.1];
        insert_sorted(&mut axis, 0.1 * (1.0 + 1e-12));
        assert_eq!(axis, [0.01, 0.1]);
        insert_sorted(&mut axis, 0.1 * (1.0 + 1e-6));
        insert_sorted(&mut axis, 0.1 * (1.0 - 1e-6));
        assert_eq!(axis, [0.01, 0.1 * (1.0 - 1e-6), 0.1, 0.1 * (1.0 + 1e-6)]);

        // loads of 1e-4 pF kept apart at 1e-9 pF
        let mut loads = vec![1e-4];
        insert_sorted(&mut loads, 1e-4 + 1e-9);
        insert_sorted(&mut loads, 1e-4 - 1e-9);
        assert_eq!(loads, [1e-4 - 1e-9, 1e-4, 1e-4 + 1e-9]);

        // just inside and just past the tolerance, at a slew and at a small load
        for value in [0.1, 1e-4] {
            let mut axis = vec![value];
            insert_sorted(&mut axis, value * (1.0 + 5e-10));
            assert_eq!(axis.len(), 1, "{value}");
            insert_sorted(&mut axis, value * (1.0 + 2e-9));
            assert_eq!(axis.len(), 2, "{value}");
        }
    }
}
