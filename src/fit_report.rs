// The fit report: each fitted corner against its held-out runs, the supply-fit residual and the cost

use crate::characterise::{FitSummary, HeldOutPoint, Split, HELD_OUT_CAPACITANCE, HELD_OUT_PERCENT, HELD_OUT_PICOSECONDS};
use crate::fit;
use crate::table;
use anyhow::{Result, bail};
use std::fmt::Write;

pub struct FitCell<'a> {
    pub cell: &'a str,
    pub summary: &'a FitSummary,
    pub held_out: Option<&'a [HeldOutPoint]>,
    /// the held-out figures of the alpha-power form across supply, which is not written
    pub alpha_power: Option<&'a [HeldOutPoint]>,
    /// delay at the middle of the first written delay table, ns
    pub middle_delay: Option<f64>,
    /// the last written slew, ns
    pub range: f64,
    /// figures at the direct runs past the range, which are not judged
    pub beyond: Option<&'a [HeldOutPoint]>,
    pub splits: &'a [Split],
    pub split_error: Option<&'a str>,
}

pub struct FitCorner<'a> {
    pub corner: &'a str,
    pub extrapolation: Option<String>,
    /// the largest ratio over the library's arcs of the fitted transition to the header corner's
    pub slowdown: f64,
    pub cells: Vec<FitCell<'a>>,
    pub watched: Vec<Watched<'a>>,
}

/// A figure of one arc that the configuration names at this corner, with its held-out figures at
/// the edge points of the written tables.
pub struct Watched<'a> {
    pub cell: &'a str,
    pub arc: &'a str,
    pub figure: &'a str,
    pub points: Vec<&'a HeldOutPoint>,
    /// whether the corner's file holds the arc
    pub in_file: bool,
}

/// ngspice seconds of one cell's fit nodes or held-out runs.
pub struct Cost {
    pub cell: String,
    pub what: String,
    pub jobs: usize,
    pub seconds: f64,
}

/// Counts of the signed relative error in 1% bins from -5% to +5%, with the two ends open.
pub fn histogram(points: &[&HeldOutPoint]) -> Vec<(String, usize)> {
    let mut bins = vec![("below -5%".to_string(), 0)];
    for low in -5..5 {
        bins.push((format!("{low}% to {}%", low + 1), 0));
    }
    bins.push(("above +5%".to_string(), 0));
    for point in points {
        let error = 100.0 * (point.written - point.simulated) / point.simulated.abs();
        let index = if error < -5.0 { 0 } else if error >= 5.0 { bins.len() - 1 } else { 1 + (error + 5.0).floor() as usize };
        let last = bins.len() - 1;
        bins[index.min(last)].1 += 1;
    }
    bins
}

/// The worst figure of a list by the share of its bound.
pub fn worst<'a>(points: &[&'a HeldOutPoint]) -> Option<&'a HeldOutPoint> {
    crate::characterise::worst_point(points.iter().copied())
}

pub fn fit_report(run: &str, library: &str, corners: &[FitCorner], costs: &[Cost]) -> Result<String> {
    if corners.is_empty() {
        bail!("the configuration has no fitted corner");
    }
    let mut out = String::new();
    let _ = writeln!(out, "# {library} at its fitted corners\n");
    let _ = writeln!(out, "Made by `kiln fit-check` ({run}). Each fitted corner is written from the fit nodes and the header corner with no simulation. Each cell's tables end at its range, the header corner's last kit slew times the corner's slowdown, rounded up to the next slew of the extended grid and capped at 5 ns. A held-out corner is simulated directly at the refinement centres of the header corner's grid inside that range, which are off the node grid, at the edge points of the written tables (every load at the last slew inside the range, and every slew at the loads up to the kit grid's second), and at the capacitance point. Every delay and transition is held to {HELD_OUT_PERCENT}% or {HELD_OUT_PICOSECONDS} ps, whichever is larger, and pin capacitance to {:.1} fF. Runs at the node grid's slews past the range are compared too and given apart, as information: they are never judged.\n", HELD_OUT_CAPACITANCE * 1e3);
    let _ = writeln!(out, "Every entry is fitted in ln y (in y where it is not positive at every node, or where y predicts the inner supply nodes better) by a natural cubic spline across the temperature nodes at each supply node, then a cubic spline through the supply nodes, not-a-knot at the lowest and natural at the highest. The alpha-power form across supply is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.\n");

    for corner in corners {
        let _ = writeln!(out, "## {}\n", corner.corner);
        if let Some(line) = &corner.extrapolation {
            let _ = writeln!(out, "{line}.\n");
        }
        let _ = writeln!(out, "Slowdown {:.3}.\n", corner.slowdown);
        let _ = writeln!(out, "| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | of them on grid points: figures, outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|");
        let mut all = Vec::new();
        for cell in &corner.cells {
            let residual = format!("{:.2}%", 100.0 * (cell.summary.residual.exp() - 1.0));
            let alternative = match cell.alpha_power {
                None => String::new(),
                Some(points) => {
                    let all: Vec<&HeldOutPoint> = points.iter().collect();
                    format!("{}, {:.0}%", points.iter().filter(|p| p.outside).count(), 100.0 * worst(&all).map(HeldOutPoint::share_of_bound).unwrap_or(0.0))
                }
            };
            let held = match cell.held_out {
                None => "not held out | | | | | ".to_string(),
                Some(points) => {
                    let timing: Vec<&HeldOutPoint> = points.iter().filter(|p| !p.figure.ends_with("capacitance")).collect();
                    let capacitance: Vec<&HeldOutPoint> = points.iter().filter(|p| p.figure.ends_with("capacitance")).collect();
                    all.extend(timing.iter().copied());
                    let outside = points.iter().filter(|p| p.outside).count();
                    let figure = match worst(&timing) {
                        Some(p) => {
                            let (relative, absolute) = table::error(p.simulated, p.written);
                            format!("{} {} at {:.4} ns, {:.5} pF | {:+.2}% and {:.2} ps", p.label, p.figure, p.slew, p.load, 100.0 * relative * (p.written - p.simulated).signum(), absolute)
                        }
                        None => "none | ".to_string(),
                    };
                    let capacitance = match worst(&capacitance) {
                        Some(p) => format!("{} {:+.3} fF", p.label, (p.written - p.simulated) * 1e3),
                        None => "none".to_string(),
                    };
                    let grid: Vec<&HeldOutPoint> = timing.iter().copied().filter(|p| p.on_grid).collect();
                    format!("{} | {outside} | {}, {} | {figure} | {capacitance}", timing.len(), grid.len(), grid.iter().filter(|p| p.outside).count())
                }
            };
            let _ = writeln!(out, "| {} | {} | {} | {} | {residual} | {held} | {alternative} |", cell.cell, cell.range, cell.summary.entries, cell.summary.linear);
        }
        if !corner.watched.is_empty() {
            let _ = writeln!(out, "\nFigures named in the configuration, at the edge points of the written tables (every load at the last slew inside the range, and every slew at the loads up to the kit grid's second):\n");
            let _ = writeln!(out, "| cell | arc | figure | edge points | outside | worst point | its error | share of the bound | in the file |");
            let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|");
            for watched in &corner.watched {
                let Some(p) = worst(&watched.points) else {
                    bail!("{} {} {} at {}: no held-out figure at an edge point of the written tables", watched.cell, watched.arc, watched.figure, corner.corner);
                };
                let (relative, absolute) = table::error(p.simulated, p.written);
                let outside = watched.points.iter().filter(|p| p.outside).count();
                let _ = writeln!(
                    out,
                    "| {} | {} | {} | {} | {outside} | {:.4} ns, {:.5} pF | {:+.2}% and {absolute:.2} ps | {:.0}% | {} |",
                    watched.cell,
                    watched.arc,
                    watched.figure,
                    watched.points.len(),
                    p.slew,
                    p.load,
                    100.0 * relative * (p.written - p.simulated).signum(),
                    100.0 * p.share_of_bound(),
                    if watched.in_file { "yes" } else { "no" }
                );
            }
        }
        if !all.is_empty() {
            let _ = writeln!(out, "\nHistogram of the error of every held-out delay and transition (fitted less direct, over direct):\n");
            let _ = writeln!(out, "| error | figures |");
            let _ = writeln!(out, "|---|---|");
            for (bin, count) in histogram(&all) {
                let _ = writeln!(out, "| {bin} | {count} |");
            }
        }
        let past: Vec<&FitCell> = corner.cells.iter().filter(|cell| cell.beyond.is_some()).collect();
        if !past.is_empty() {
            let _ = writeln!(out, "\nPast the range, as information (direct runs at the node grid's slews above each cell's range, every arc):\n");
            let _ = writeln!(out, "| cell | figures | outside {HELD_OUT_PERCENT}% or {HELD_OUT_PICOSECONDS} ps | worst figure | its error |");
            let _ = writeln!(out, "|---|---|---|---|---|");
            for cell in past {
                let points: Vec<&HeldOutPoint> = cell.beyond.unwrap_or_default().iter().collect();
                let figure = match worst(&points) {
                    Some(p) => {
                        let (relative, absolute) = table::error(p.simulated, p.written);
                        format!("{} {} at {:.4} ns, {:.5} pF | {:+.1}% and {:.2} ps", p.label, p.figure, p.slew, p.load, 100.0 * relative * (p.written - p.simulated).signum(), absolute)
                    }
                    None => "none (the range ends at the last slew) | ".to_string(),
                };
                let _ = writeln!(out, "| {} | {} | {} | {figure} |", cell.cell, points.len(), points.iter().filter(|p| p.outside).count());
            }
        }
        let splits: Vec<(&str, &Split)> = corner.cells.iter().flat_map(|cell| cell.splits.iter().map(move |split| (cell.cell, split))).collect();
        if !splits.is_empty() {
            let _ = writeln!(out, "\nEach arc's worst miss inside the range, split by three direct runs at its point (fitted less direct, over direct). At the nearest supply node and this temperature the supply fit sits on a node, so the temperature fit errs, and at this supply and the nearest temperature node the supply fit does. Both also hold the refined grid's own error off the node grid, which the run at the nearest node gives alone, so the parts do not add up to the miss.\n");
            let _ = writeln!(out, "| cell | arc | figure | slew, ns | load, pF | temperature part | at | supply part | at | refined grid alone | at |");
            let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|");
            for (cell, split) in splits {
                let part = |(condition, fitted, direct): (crate::deck::Condition, f64, f64)| {
                    let (_, absolute) = table::error(direct, fitted);
                    format!("{:+.1}% and {absolute:.2} ps | {} V, {} C", 100.0 * (fitted - direct) / direct.abs(), condition.voltage, condition.temperature)
                };
                let _ = writeln!(out, "| {cell} | {} | {} | {:.4} | {:.5} | {} | {} | {} |", split.label, split.figure, split.slew, split.load, part(split.temperature), part(split.supply), part(split.grid));
            }
        }
        for cell in &corner.cells {
            if let Some(error) = cell.split_error {
                let _ = writeln!(out, "\nThe split of the misses of {} did not run: {error}", cell.cell);
            }
        }
        let _ = writeln!(out);
    }

    // the slowest and fastest fitted corner of each cell
    let _ = writeln!(out, "## Slowest and fastest fitted corner\n");
    let _ = writeln!(out, "By the delay at the middle of each cell's first written delay table.\n");
    let _ = writeln!(out, "| cell | largest delay | smallest delay |");
    let _ = writeln!(out, "|---|---|---|");
    for cell in corners[0].cells.iter().map(|c| c.cell) {
        let delays: Vec<(&str, f64)> = corners
            .iter()
            .filter_map(|corner| corner.cells.iter().find(|c| c.cell == cell).and_then(|c| c.middle_delay).map(|delay| (corner.corner, delay)))
            .collect();
        if delays.is_empty() {
            continue;
        }
        let (largest, smallest) = fit::extremes(&delays)?;
        let _ = writeln!(out, "| {cell} | {largest} | {smallest} |");
    }

    let _ = writeln!(out, "\n## Cost\n");
    let _ = writeln!(out, "ngspice seconds as recorded when each deck ran (a deck taken from the cache counts the run that made it).\n");
    let _ = writeln!(out, "| cell | runs | jobs | ngspice seconds |");
    let _ = writeln!(out, "|---|---|---|---|");
    for cost in costs {
        let _ = writeln!(out, "| {} | {} | {} | {:.0} |", cost.cell, cost.what, cost.jobs, cost.seconds);
    }
    let total: f64 = costs.iter().map(|c| c.seconds).sum();
    let _ = writeln!(out, "| all | | {} | {total:.0} |", costs.iter().map(|c| c.jobs).sum::<usize>());
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(figure: &'static str, simulated: f64, written: f64) -> HeldOutPoint {
        HeldOutPoint { label: "A->Y".into(), figure, slew: 0.1, load: 0.002, simulated, written, outside: false, on_grid: false }
    }

    #[test]
    fn share_of_each_bound() {
        // 5% of 100 ps is 5 ps; at 10 ps the 2 ps floor holds
        assert!((point("cell_rise", 0.100, 0.105).share_of_bound() - 1.0).abs() < 1e-9);
        assert!((point("cell_rise", 0.010, 0.011).share_of_bound() - 0.5).abs() < 1e-9);
        assert!((point("fall_capacitance", 0.002, 0.0021).share_of_bound() - 0.5).abs() < 1e-9);
    }

    #[test]
    fn worst_in_both_orders() {
        let small = point("cell_rise", 0.100, 0.101);
        let large = point("cell_rise", 0.100, 0.097);
        assert_eq!(worst(&[&small, &large]).unwrap().written, 0.097);
        assert_eq!(worst(&[&large, &small]).unwrap().written, 0.097);
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn histogram_bins_and_open_ends() {
        let points = [point("cell_rise", 0.1, 0.1049), point("cell_rise", 0.1, 0.0949), point("cell_rise", 0.1, 0.1051), point("cell_rise", 0.1, 0.1)];
        let refs: Vec<&HeldOutPoint> = points.iter().collect();
        let bins = histogram(&refs);
        assert_eq!(bins.len(), 12);
        assert_eq!(bins[0].1, 1);
        assert_eq!(bins[10].1, 1);
        assert_eq!(bins[11].1, 1);
        assert_eq!(bins[6].1, 1);
    }

    #[test]
    fn grid_points_counted_apart() {
        let summary = FitSummary::default();
        let mut on_grid = point("cell_fall", 0.060, 0.0565);
        on_grid.on_grid = true;
        on_grid.outside = true;
        let centre = point("cell_fall", 0.060, 0.0595);
        let held = [on_grid, centre];
        let cell = FitCell { cell: "inv_1", summary: &summary, held_out: Some(&held), alpha_power: None, middle_delay: None, range: 2.5, beyond: None, splits: &[], split_error: None };
        let corner = FitCorner { corner: "tt_085C_1v60", extrapolation: None, slowdown: 1.27, cells: vec![cell], watched: Vec::new() };
        let text = fit_report("run", "library", &[corner], &[]).unwrap();
        let row = text.lines().find(|line| line.starts_with("| inv_1 |")).unwrap();
        assert!(row.contains("| 2 | 1 | 1, 1 |"), "{row}");
        assert!(row.contains("-5.83% and 3.50 ps"), "{row}");
    }

    #[test]
    fn watched_figure_row() {
        // 25.28 ps fitted against 23.09 ps direct is +9.48% and 2.19 ps, 110% of the 2 ps floor; the
        // worst of two points is found in either order
        let summary = FitSummary::default();
        let mut far = point("cell_fall", 0.02309, 0.02528);
        (far.slew, far.load, far.outside) = (1.7748, 0.00088, true);
        let near = point("cell_fall", 0.00690, 0.00700);
        for points in [vec![&far, &near], vec![&near, &far]] {
            let cell = FitCell { cell: "inv_1", summary: &summary, held_out: None, alpha_power: None, middle_delay: None, range: 1.77, beyond: None, splits: &[], split_error: None };
            let watched = Watched { cell: "inv_1", arc: "A->Y", figure: "cell_fall", points, in_file: false };
            let corner = FitCorner { corner: "tt_100C_1v80", extrapolation: None, slowdown: 1.12, cells: vec![cell], watched: vec![watched] };
            let text = fit_report("run", "library", &[corner], &[]).unwrap();
            let row = text.lines().find(|line| line.starts_with("| inv_1 | A->Y |")).unwrap();
            assert_eq!(row, "| inv_1 | A->Y | cell_fall | 2 | 1 | 1.7748 ns, 0.00088 pF | +9.48% and 2.19 ps | 110% | no |");
        }
        // a watched figure with no point at an edge fails
        let cell = FitCell { cell: "inv_1", summary: &summary, held_out: None, alpha_power: None, middle_delay: None, range: 1.77, beyond: None, splits: &[], split_error: None };
        let watched = Watched { cell: "inv_1", arc: "A->Y", figure: "cell_fall", points: Vec::new(), in_file: true };
        let corner = FitCorner { corner: "tt_100C_1v80", extrapolation: None, slowdown: 1.12, cells: vec![cell], watched: vec![watched] };
        assert!(fit_report("run", "library", &[corner], &[]).unwrap_err().to_string().contains("no held-out figure at an edge point"));
    }

    #[test]
    fn no_fitted_corner_fails() {
        assert!(fit_report("run", "library", &[], &[]).is_err());
    }
}
