// Grid refinement of one table pair: centres against bilinear lookup, and where to split

use crate::table::{self, Table};

/// The centre of grid cell (row, column), with the simulated value of each table there.
#[derive(Debug, Clone)]
pub struct Centre {
    pub row: usize,
    pub column: usize,
    pub simulated: Vec<f64>,
}

/// One table at one centre outside the bound.
#[derive(Debug, Clone, PartialEq)]
pub struct Outside {
    pub centre: usize,
    pub table: usize,
    pub simulated: f64,
    pub interpolated: f64,
}

#[derive(Debug, Default, PartialEq)]
pub struct Split {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub outside: Vec<Outside>,
}

/// Judges the centres of tables that share one grid. Where a centre is outside `percent` and
/// `picoseconds`, the midpoint is added to the axis that bends most there, judged from the second
/// differences of the neighbouring entries, or to both axes where they bend alike.
pub fn split(tables: &[Table], centres: &[Centre], percent: f64, picoseconds: f64) -> Split {
    let mut result = Split::default();
    for (index, centre) in centres.iter().enumerate() {
        for (number, table) in tables.iter().enumerate() {
            let (slews, loads) = (&table.index_1, &table.index_2);
            let slew = table::midpoint(slews, centre.row);
            let load = table::midpoint(loads, centre.column);
            let simulated = centre.simulated[number];
            let interpolated = table.lookup(slew, load);
            if !table::outside(simulated, interpolated, percent, picoseconds) {
                continue;
            }
            result.outside.push(Outside { centre: index, table: number, simulated, interpolated });

            let width = loads.len();
            let row_values = |r: usize| table.values[r * width..(r + 1) * width].to_vec();
            let column_values = |c: usize| table.values.iter().skip(c).step_by(width).copied().collect::<Vec<f64>>();
            let slew_error = table::curvature_error(slews, &column_values(centre.column), centre.row)
                .max(table::curvature_error(slews, &column_values(centre.column + 1), centre.row));
            let load_error = table::curvature_error(loads, &row_values(centre.row), centre.column)
                .max(table::curvature_error(loads, &row_values(centre.row + 1), centre.column));
            let larger = slew_error.max(load_error);
            if slew_error >= 0.5 * larger && !result.slews.contains(&slew) {
                result.slews.push(slew);
            }
            if load_error >= 0.5 * larger && !result.loads.contains(&load) {
                result.loads.push(load);
            }
        }
    }
    result
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 5] = [0.01, 0.05, 0.2, 0.6, 1.5];
    const LOADS: [f64; 5] = [0.0005, 0.002, 0.008, 0.03, 0.1];

    /// A delay in ns that is bilinear everywhere but for a bend in load between 0.002 and 0.03 pF at
    /// slews from 0.2 ns up; no two grid corners are equal.
    fn delay(slew: f64, load: f64) -> f64 {
        let plane = 0.02 + 0.1 * slew + 3.0 * load + 0.5 * slew * load;
        let bend = if slew >= 0.2 && load > 0.002 && load < 0.03 { 0.004 * ((load - 0.002) * (0.03 - load) / 0.000196) } else { 0.0 };
        plane + bend
    }

    fn grid_table(f: impl Fn(f64, f64) -> f64) -> Table {
        let values = SLEWS.iter().flat_map(|&s| LOADS.iter().map(move |&l| (s, l))).map(|(s, l)| f(s, l)).collect();
        Table::new(SLEWS.to_vec(), LOADS.to_vec(), values).unwrap()
    }

    fn centres(f: impl Fn(f64, f64) -> f64) -> Vec<Centre> {
        let mut list = Vec::new();
        for row in 0..SLEWS.len() - 1 {
            for column in 0..LOADS.len() - 1 {
                let value = f(table::midpoint(&SLEWS, row), table::midpoint(&LOADS, column));
                list.push(Centre { row, column, simulated: vec![value] });
            }
        }
        list
    }

    #[test]
    fn points_go_where_the_table_bends() {
        let result = split(&[grid_table(delay)], &centres(delay), 1.5, 0.7);
        assert!(!result.outside.is_empty());
        // only centres inside the bent region miss, and only loads inside it are added
        for outside in &result.outside {
            let centre = &centres(delay)[outside.centre];
            assert!(centre.row >= 2 && (1..=2).contains(&centre.column), "centre {centre:?} is outside the bent region");
        }
        assert!(!result.loads.is_empty());
        for load in &result.loads {
            assert!(*load > 0.002 && *load < 0.03, "load {load} added outside the bend");
        }
        for slew in &result.slews {
            assert!(*slew > 0.2, "slew {slew} added outside the bend");
        }
    }

    #[test]
    fn a_bilinear_table_needs_no_points() {
        let plane = |s: f64, l: f64| 0.02 + 0.1 * s + 3.0 * l + 0.5 * s * l;
        let result = split(&[grid_table(plane)], &centres(plane), 1.5, 0.7);
        assert_eq!(result, Split::default());
    }

    #[test]
    fn the_second_table_of_a_pair_is_judged_too() {
        let plane = |s: f64, l: f64| 0.02 + 0.1 * s + 3.0 * l + 0.5 * s * l;
        let tables = [grid_table(plane), grid_table(delay)];
        let mut list = centres(plane);
        for (centre, bent) in list.iter_mut().zip(centres(delay)) {
            centre.simulated.push(bent.simulated[0]);
        }
        let result = split(&tables, &list, 1.5, 0.7);
        assert!(!result.outside.is_empty());
        assert!(result.outside.iter().all(|o| o.table == 1));
    }
}
