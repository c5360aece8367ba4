// Inversion report: a table a cell and one plot of slope against supply a library

use crate::inversion::{CellStudy, EdgeStudy, FitEstimate, Study};
use crate::slope::{self, Bracket, Run};
use anyhow::{Context, Result, anyhow, bail};
use plotters::coord::Shift;
use plotters::prelude::*;
use plotters::style::FontStyle;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

/// DejaVu Sans from Debian's fonts-dejavu-core
pub const FONT: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";

const WIDTH: u32 = 1200;
const HEIGHT: u32 = 800;
const TITLE_HEIGHT: u32 = 30;
const CAPTION_HEIGHT: u32 = 24;
const LEGEND_FONT: u32 = 11;
const LEGEND_ROW: u32 = 13;
/// panels a row or column at most
const GRID_SIDE: usize = 4;

const PALETTE: [RGBColor; 10] = [
    RGBColor(31, 119, 180),
    RGBColor(255, 127, 14),
    RGBColor(44, 160, 44),
    RGBColor(214, 39, 40),
    RGBColor(148, 103, 189),
    RGBColor(140, 86, 75),
    RGBColor(227, 119, 194),
    RGBColor(127, 127, 127),
    RGBColor(188, 189, 34),
    RGBColor(23, 190, 207),
];

/// What the study found at one edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Finding {
    /// confirmed, V
    Inversion(f64),
    NoFlip,
    ConfirmationFailed,
}

pub fn finding(edge: &EdgeStudy) -> Result<Finding> {
    let name = format!("{} {}", edge.arc, edge.edge);
    if edge.sweep.len() < 2 {
        bail!("{name}: {} sweep runs, where at least two are expected", edge.sweep.len());
    }
    match (&edge.found.first, &edge.bracket, &edge.confirmation) {
        (None, None, None) => Ok(Finding::NoFlip),
        (Some(_), Some(bracket), Some(_)) => match edge.confirmed() {
            Some(true) => {
                let voltage = edge.inversion().with_context(|| format!("{name}: confirmed, but no inversion voltage"))?;
                Ok(Finding::Inversion(inside(bracket, voltage).context(name)?))
            }
            _ => Ok(Finding::ConfirmationFailed),
        },
        (Some(_), None, _) => bail!("{name}: the sweep flips but no bracket was bisected"),
        (Some(_), Some(_), None) => bail!("{name}: the bracket has no confirmation runs"),
        (None, Some(_), _) => bail!("{name}: a bracket is given where the sweep does not flip"),
        (None, None, Some(_)) => bail!("{name}: confirmation runs are given where the sweep does not flip"),
    }
}

/// An inversion voltage, which must lie in its bracket.
pub fn inside(bracket: &Bracket, voltage: f64) -> Result<f64> {
    if !voltage.is_finite() || voltage < bracket.low.voltage - 1e-9 || voltage > bracket.high.voltage + 1e-9 {
        bail!("the inversion voltage {voltage} lies outside its bracket of {} to {} V", bracket.low.voltage, bracket.high.voltage);
    }
    Ok(voltage)
}

pub fn findings(study: &Study) -> Result<Vec<Vec<Finding>>> {
    study.cells.iter().map(|cell| cell.edges.iter().map(finding).collect::<Result<Vec<_>>>().with_context(|| format!("cell {}", cell.cell))).collect()
}

/// The cell's name without its library, for example a21oi_2.
pub fn short_name(cell: &str) -> &str {
    cell.rsplit_once("__").map_or(cell, |(_, name)| name)
}

fn edge_name(cell: &str, edge: &EdgeStudy) -> String {
    format!("{} {} {}", short_name(cell), edge.arc, edge.edge)
}

/// Findings must come one an edge, in the study's order.
fn check_shape(study: &Study, findings: &[Vec<Finding>]) -> Result<()> {
    if study.cells.is_empty() {
        bail!("the study of {} holds no cell", study.library);
    }
    if findings.len() != study.cells.len() {
        bail!("{} cells of findings for {} cells", findings.len(), study.cells.len());
    }
    for (cell, found) in study.cells.iter().zip(findings) {
        if cell.edges.is_empty() {
            bail!("cell {} has no arc edge in the study", cell.cell);
        }
        if found.len() != cell.edges.len() {
            bail!("cell {}: {} findings for {} edges", cell.cell, found.len(), cell.edges.len());
        }
        for (index, edge) in cell.edges.iter().enumerate() {
            if cell.edges[..index].iter().any(|other| other.arc == edge.arc && other.edge == edge.edge) {
                bail!("cell {}: {} {} is given twice", cell.cell, edge.arc, edge.edge);
            }
        }
    }
    Ok(())
}

#[derive(Debug, Clone, PartialEq)]
pub struct Summary {
    pub cells: usize,
    pub edges: usize,
    pub inversions: usize,
    /// V and the edge
    pub least: Option<(f64, String)>,
    pub greatest: Option<(f64, String)>,
    pub no_flip: usize,
    pub failed_listed: usize,
    pub failed_unlisted: usize,
}

pub fn summarise(study: &Study, findings: &[Vec<Finding>]) -> Result<Summary> {
    check_shape(study, findings)?;
    let mut summary =
        Summary { cells: study.cells.len(), edges: 0, inversions: 0, least: None, greatest: None, no_flip: 0, failed_listed: 0, failed_unlisted: 0 };
    for (cell, found) in study.cells.iter().zip(findings) {
        for (edge, finding) in cell.edges.iter().zip(found) {
            summary.edges += 1;
            match *finding {
                Finding::Inversion(voltage) => {
                    summary.inversions += 1;
                    if summary.least.as_ref().is_none_or(|(least, _)| voltage < *least) {
                        summary.least = Some((voltage, edge_name(&cell.cell, edge)));
                    }
                    if summary.greatest.as_ref().is_none_or(|(greatest, _)| voltage > *greatest) {
                        summary.greatest = Some((voltage, edge_name(&cell.cell, edge)));
                    }
                }
                Finding::NoFlip => summary.no_flip += 1,
                Finding::ConfirmationFailed if edge.listed.is_some() => summary.failed_listed += 1,
                Finding::ConfirmationFailed => summary.failed_unlisted += 1,
            }
        }
    }
    Ok(summary)
}

/// A `|` in a when condition would end the table cell.
fn escape(text: &str) -> String {
    text.replace('|', "\\|")
}

fn run_cells(run: &Run) -> String {
    format!("{:.3} | {:.3} | {:.3} | {:+.5}", run.voltage, 1000.0 * run.cold, 1000.0 * run.hot, run.slope())
}

pub const ROW_HEADER: &str = "| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|";

/// One table row of an edge. An edge with no flip shows the first and last sweep runs in place of a bracket.
pub fn edge_row(edge: &EdgeStudy, finding: Finding) -> Result<String> {
    let bracket = || edge.bracket.as_ref().with_context(|| format!("{} {}: no bracket", edge.arc, edge.edge));
    let (inversion, low, high) = match finding {
        Finding::Inversion(voltage) => (format!("{voltage:.3}"), bracket()?.low, bracket()?.high),
        Finding::ConfirmationFailed => ("confirmation failed".to_string(), bracket()?.low, bracket()?.high),
        Finding::NoFlip => {
            let (Some(first), Some(last)) = (edge.sweep.first(), edge.sweep.last()) else { bail!("{} {}: no sweep runs", edge.arc, edge.edge) };
            ("no flip".to_string(), *first, *last)
        }
    };
    let confirmation = match &edge.confirmation {
        Some([lower, upper]) => format!("{:+.5} | {:+.5}", lower.slope(), upper.slope()),
        None => " | ".to_string(),
    };
    let fit = match (edge.fit, finding) {
        (None, _) => "not estimated | ".to_string(),
        (Some(FitEstimate::OutsideNodes), _) => "outside the fit's nodes | ".to_string(),
        (Some(FitEstimate::NoFlip), _) => "no flip in the fit | ".to_string(),
        (Some(FitEstimate::At(fitted)), Finding::Inversion(direct)) => format!("{fitted:.3} | {:+.1}", 1000.0 * (fitted - direct)),
        (Some(FitEstimate::At(fitted)), _) => format!("{fitted:.3} | "),
    };
    Ok(format!(
        "| {} | {} | {:.4} | {:.5} | {inversion} | {} | {} | {confirmation} | {fit} |",
        escape(&edge.arc),
        edge.edge,
        edge.slew,
        edge.load,
        run_cells(&low),
        run_cells(&high)
    ))
}

fn sign_words(sign: i8) -> &'static str {
    match sign {
        1 => "a positive slope",
        -1 => "a negative slope",
        _ => "a zero slope",
    }
}

fn voltages(list: &[f64]) -> String {
    let words: Vec<String> = list.iter().map(|v| format!("{v:.2}")).collect();
    match words.as_slice() {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

/// Notes under a cell's table: a second flip, touches of zero, a failed confirmation and a stale pending row.
pub fn edge_notes(edge: &EdgeStudy, finding: Finding) -> Vec<String> {
    let name = format!("{} {}", edge.arc, edge.edge);
    let mut notes = Vec::new();
    if let Some((low, high)) = edge.found.second {
        if low == high {
            notes.push(format!("The slope of {name} flips a second time at {low:.2} V, which is not bisected."));
        } else {
            notes.push(format!("The slope of {name} flips a second time between {low:.2} and {high:.2} V, which is not bisected."));
        }
    }
    if !edge.found.touches.is_empty() {
        notes.push(format!("The slope of {name} touches zero without changing sign at {} V.", voltages(&edge.found.touches)));
    }
    if finding == Finding::ConfirmationFailed {
        let mut note = format!("The confirmation of {name} failed.");
        if let (Some(bracket), Some([lower, upper])) = (&edge.bracket, &edge.confirmation) {
            note = format!(
                "The confirmation of {name} failed, with {:+.5} ps/C at {:.3} V and {:+.5} ps/C at {:.3} V, where the bracket has {} below and {} above.",
                lower.slope(),
                lower.voltage,
                upper.slope(),
                upper.voltage,
                sign_words(bracket.below),
                sign_words(bracket.above)
            );
        }
        match &edge.listed {
            Some(reason) => note.push_str(&format!(" It stands in the pending list ({reason}).")),
            None => note.push_str(" It is not in the pending list."),
        }
        notes.push(note);
    } else if let Some(reason) = &edge.listed {
        notes.push(format!("A pending row still names {name} ({reason}), though its confirmation did not fail."));
    }
    notes
}

fn supply_span(supplies: &[f64]) -> Option<(f64, f64)> {
    let low = supplies.iter().copied().reduce(f64::min)?;
    let high = supplies.iter().copied().reduce(f64::max)?;
    Some((low, high))
}

pub fn markdown(study: &Study, findings: &[Vec<Finding>]) -> Result<String> {
    let summary = summarise(study, findings)?;
    let sweep = slope::sweep_supplies();
    let (first, last) = supply_span(&sweep).context("the sweep has no supply")?;
    let library = &study.library;

    let mut out = String::new();
    let _ = writeln!(out, "# Temperature inversion of {library}\n");
    let _ = writeln!(out, "Made by `kiln inversion` ({}).\n", study.run);
    let _ = writeln!(
        out,
        "We look for the supply at which the delay of each arc edge (cell_rise and cell_fall) stops growing with temperature and starts to shrink, or the other way round. The edge is taken at the middle entry of the header corner's kit grid, and its supply is swept from {first:.2} to {last:.2} V with direct runs at {} and {} C. The slope is the delay at {} C less the delay at {} C over {} C. Where its sign flips between two sweep supplies, the bracket is bisected to {:.0} mV and the inversion voltage is interpolated inside it. Two runs from a deck of their own, {:.0} mV below and above that voltage, must show the bracket's signs, else the confirmation fails.",
        slope::COLD,
        slope::HOT,
        slope::HOT,
        slope::COLD,
        slope::HOT - slope::COLD,
        1000.0 * slope::RESOLUTION,
        1000.0 * slope::OFFSET
    );
    match supply_span(&study.fit_supplies) {
        Some((low, high)) => {
            let _ = writeln!(
                out,
                "The fit's own estimate, where the slope of the fitted delays flips, is given beside it where the fit's supply nodes ({low:.2} to {high:.2} V) hold the inversion.\n"
            );
        }
        None => {
            let _ = writeln!(out, "The study gives no supply node of a fit, so no fit estimate is compared.\n");
        }
    }
    let analysis: f64 = study.cells.iter().map(|cell| cell.analysis_seconds).sum();
    let elapsed: f64 = study.cells.iter().map(|cell| cell.elapsed_seconds).sum();
    let load: f64 = study.cells.iter().map(|cell| cell.load_seconds).sum();
    let processes: usize = study.cells.iter().map(|cell| cell.processes).sum();
    let transients: usize = study.cells.iter().map(|cell| cell.transients).sum();
    let _ = writeln!(
        out,
        "The study's ngspice runs took {analysis:.0} s of analysis and {elapsed:.0} s elapsed, {load:.0} s of it loading models, in {processes} processes (each a model load) and {transients} transients, as the runs recorded them.\n"
    );

    // summary
    let _ = writeln!(out, "## Summary\n");
    let extreme = |value: &Option<(f64, String)>| value.as_ref().map_or("none".to_string(), |(voltage, name)| format!("{voltage:.3} V ({})", escape(name)));
    let _ = writeln!(out, "| figure | value |");
    let _ = writeln!(out, "|---|---|");
    let _ = writeln!(out, "| cells | {} |", summary.cells);
    let _ = writeln!(out, "| arc edges | {} |", summary.edges);
    let _ = writeln!(out, "| confirmed inversions | {} |", summary.inversions);
    let _ = writeln!(out, "| least inversion voltage | {} |", extreme(&summary.least));
    let _ = writeln!(out, "| greatest inversion voltage | {} |", extreme(&summary.greatest));
    let _ = writeln!(out, "| no flip from {first:.2} to {last:.2} V | {} |", summary.no_flip);
    let _ = writeln!(out, "| confirmation failed, in the pending list | {} |", summary.failed_listed);
    let _ = writeln!(out, "| confirmation failed, not in the pending list | {} |", summary.failed_unlisted);
    let _ = writeln!(out, "\n![Slope against supply of every arc edge](inversion_{library}.png)\n");
    let _ = writeln!(out, "Solid lines are cell_rise and dashed lines cell_fall, and a dot marks each confirmed inversion.\n");

    // one table a cell
    for (cell, found) in study.cells.iter().zip(findings) {
        let _ = writeln!(out, "## {}\n", cell.cell);
        let _ = writeln!(out, "{ROW_HEADER}");
        let mut notes = Vec::new();
        for (edge, finding) in cell.edges.iter().zip(found) {
            let _ = writeln!(out, "{}", edge_row(edge, *finding).with_context(|| format!("cell {}", cell.cell))?);
            notes.extend(edge_notes(edge, *finding));
        }
        if found.contains(&Finding::NoFlip) {
            notes.insert(0, format!("An edge with no flip gives its runs at {first:.2} and {last:.2} V in place of a bracket."));
        }
        let _ = writeln!(out);
        for note in notes {
            let _ = writeln!(out, "{}\n", escape(&note));
        }
    }
    Ok(out)
}

/// One edge's line in the plot.
#[derive(Debug, Clone, PartialEq)]
pub struct Line {
    pub label: String,
    /// V and ps/C
    pub points: Vec<(f64, f64)>,
    pub inversion: Option<f64>,
    pub colour: usize,
    pub dashed: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Panel {
    pub title: String,
    pub lines: Vec<Line>,
}

/// Rows and columns of a grid of panels.
pub fn grid(panels: usize) -> (usize, usize) {
    let columns = (1..=panels.max(1)).find(|columns| columns * columns >= panels).unwrap_or(1);
    (panels.max(1).div_ceil(columns), columns)
}

/// Legend entries that fit beside the chart in a panel of a grid with this many rows.
pub fn legend_capacity(rows: usize) -> usize {
    let height = (HEIGHT - TITLE_HEIGHT) as usize / rows.max(1);
    height.saturating_sub(CAPTION_HEIGHT as usize + 10) / LEGEND_ROW as usize
}

fn short_edge(edge: &str) -> &str {
    edge.strip_prefix("cell_").unwrap_or(edge)
}

/// The arc's label with its timing sense or type cut short, for example A1->Y neg or TE_B->Z enable.
pub fn short_arc(arc: &str) -> String {
    let Some((pins, kind)) = arc.split_once(':') else { return arc.to_string() };
    let kind = match kind {
        "positive_unate" => "pos",
        "negative_unate" => "neg",
        "non_unate" => "non",
        other => other.strip_prefix("three_state_").unwrap_or(other),
    };
    format!("{pins} {kind}")
}

/// Each edge's line, and the index of its arc among the cell's arcs.
fn cell_lines(cell: &CellStudy, found: &[Finding], with_cell: bool) -> Vec<(usize, Line)> {
    let mut arcs: Vec<&str> = Vec::new();
    let mut lines = Vec::new();
    for (edge, finding) in cell.edges.iter().zip(found) {
        let arc = match arcs.iter().position(|arc| *arc == edge.arc) {
            Some(index) => index,
            None => {
                arcs.push(&edge.arc);
                arcs.len() - 1
            }
        };
        let label = match with_cell {
            true => format!("{} {} {}", short_name(&cell.cell), short_arc(&edge.arc), short_edge(edge.edge)),
            false => format!("{} {}", short_arc(&edge.arc), short_edge(edge.edge)),
        };
        let inversion = match finding {
            Finding::Inversion(voltage) => Some(*voltage),
            _ => None,
        };
        let points = edge.runs().iter().map(|run| (run.voltage, run.slope())).collect();
        lines.push((arc, Line { label, points, inversion, colour: 0, dashed: edge.edge == "cell_fall" }));
    }
    lines
}

/// Every edge in one chart where its arcs fit the palette, else a grid of panels of at most 4 by 4.
pub fn panels(study: &Study, findings: &[Vec<Finding>]) -> Result<Vec<Panel>> {
    check_shape(study, findings)?;
    let arcs: usize = study.cells.iter().map(|cell| cell.edges.iter().map(|edge| &edge.arc).collect::<std::collections::BTreeSet<_>>().len()).sum();
    let edges: usize = study.cells.iter().map(|cell| cell.edges.len()).sum();
    if arcs <= PALETTE.len() && edges <= legend_capacity(1) {
        let mut lines = Vec::new();
        let mut offset = 0;
        for (cell, found) in study.cells.iter().zip(findings) {
            let own = cell_lines(cell, found, true);
            let count = own.iter().map(|(arc, _)| arc + 1).max().unwrap_or(0);
            lines.extend(own.into_iter().map(|(arc, line)| Line { colour: offset + arc, ..line }));
            offset += count;
        }
        return Ok(vec![Panel { title: String::new(), lines }]);
    }

    // the grid's rows set the legend's room, which sets the panels, so the fewest rows that hold them are taken
    for rows in 1..=GRID_SIDE {
        let panels = cut(study, findings, legend_capacity(rows));
        if panels.len() <= GRID_SIDE * GRID_SIDE && grid(panels.len()).0 <= rows {
            return Ok(panels);
        }
    }
    bail!(
        "{edges} arc edges in {} cells need more than {} panels, which do not fit legibly in one {WIDTH}x{HEIGHT} image",
        study.cells.len(),
        GRID_SIDE * GRID_SIDE
    )
}

/// A panel a cell, cut where its arcs outrun the palette or its edges the legend.
fn cut(study: &Study, findings: &[Vec<Finding>], capacity: usize) -> Vec<Panel> {
    let mut panels = Vec::new();
    for (cell, found) in study.cells.iter().zip(findings) {
        let mut arcs: Vec<Vec<Line>> = Vec::new();
        for (arc, line) in cell_lines(cell, found, false) {
            if arc == arcs.len() {
                arcs.push(Vec::new());
            }
            arcs[arc].push(line);
        }
        let mut parts: Vec<Vec<Line>> = Vec::new();
        let mut colour = 0;
        for lines in arcs {
            if parts.last().is_none_or(|part| part.len() + lines.len() > capacity || colour == PALETTE.len()) {
                parts.push(Vec::new());
                colour = 0;
            }
            parts.last_mut().unwrap().extend(lines.into_iter().map(|line| Line { colour, ..line }));
            colour += 1;
        }
        let count = parts.len();
        for (index, lines) in parts.into_iter().enumerate() {
            let title = match count {
                1 => short_name(&cell.cell).to_string(),
                _ => format!("{} ({} of {count})", short_name(&cell.cell), index + 1),
            };
            panels.push(Panel { title, lines });
        }
    }
    panels
}

/// Font bytes kept for the process, because plotters holds a registered font for good.
static FONTS: Mutex<Vec<(PathBuf, &'static [u8])>> = Mutex::new(Vec::new());

fn load_font(path: &Path) -> Result<()> {
    let mut fonts = FONTS.lock().map_err(|_| anyhow!("the font table is poisoned"))?;
    let bytes = match fonts.iter().find(|(loaded, _)| loaded == path) {
        Some((_, bytes)) => *bytes,
        None => {
            let data = std::fs::read(path).with_context(|| format!("cannot read the font {} (Debian's fonts-dejavu-core installs it)", path.display()))?;
            let bytes: &'static [u8] = Box::leak(data.into_boxed_slice());
            fonts.push((path.to_path_buf(), bytes));
            bytes
        }
    };
    plotters::style::register_font("sans-serif", FontStyle::Normal, bytes).map_err(|_| anyhow!("{} is not a font that ab_glyph can read", path.display()))
}

/// Slope within which the plot's scale is linear, ps/C. The slopes run from about -250 ps/C at
/// 0.90 V to a few hundredths near a flip, so a linear scale shows no flip at all.
const LINEAR_SLOPE: f64 = 0.01;

fn squash(slope: f64) -> f64 {
    (slope / LINEAR_SLOPE).asinh()
}

fn unsquash(squashed: f64) -> f64 {
    LINEAR_SLOPE * squashed.sinh()
}

/// A tick label of two significant digits.
fn slope_text(slope: f64) -> String {
    if slope.abs() < 0.1 * LINEAR_SLOPE {
        return "0".to_string();
    }
    let digits = (1 - slope.abs().log10().floor() as i32).max(0) as usize;
    format!("{slope:.digits$}")
}

fn drawing<T, E: std::fmt::Display>(result: std::result::Result<T, E>) -> Result<T> {
    result.map_err(|error| anyhow!("drawing the inversion plot: {error}"))
}

fn draw_panel(area: &DrawingArea<BitMapBackend, Shift>, panel: &Panel, supplies: (f64, f64)) -> Result<()> {
    let legend_font: TextStyle = ("sans-serif", LEGEND_FONT).into_font().into();
    let mut widest = 0;
    for line in &panel.lines {
        widest = widest.max(drawing(area.estimate_text_size(&line.label, &legend_font))?.0);
    }
    let (width, _) = area.dim_in_pixel();
    let legend_width = (widest + 36).min(width / 2);
    let (chart_area, legend_area) = area.split_horizontally(width - legend_width);

    // axes, the slope on an asinh scale
    let slopes = panel.lines.iter().flat_map(|line| line.points.iter().map(|point| squash(point.1)));
    let (low, high) = slopes.fold((0.0_f64, 0.0_f64), |(low, high), slope| (low.min(slope), high.max(slope)));
    let pad = if high > low { 0.05 * (high - low) } else { 1e-3 };
    let mut builder = ChartBuilder::on(&chart_area);
    builder.margin(6).margin_right(14).x_label_area_size(34).y_label_area_size(54);
    if !panel.title.is_empty() {
        builder.caption(&panel.title, ("sans-serif", 15));
    }
    let mut chart = drawing(builder.build_cartesian_2d(supplies.0 - 0.05..supplies.1 + 0.05, low - pad..high + pad))?;
    let slope_label = |squashed: &f64| slope_text(unsquash(*squashed));
    let supply_label = |supply: &f64| format!("{supply:.1}");
    let supply_labels = (chart_area.dim_in_pixel().0 as usize / 55).clamp(2, 8);
    drawing(
        chart
            .configure_mesh()
            .x_desc("supply, V")
            .y_desc("slope, ps/C (asinh scale)")
            .label_style(("sans-serif", 11))
            .axis_desc_style(("sans-serif", 12))
            .x_labels(supply_labels)
            .y_labels(9)
            .x_label_formatter(&supply_label)
            .y_label_formatter(&slope_label)
            .light_line_style(TRANSPARENT)
            .draw(),
    )?;
    drawing(chart.draw_series(std::iter::once(PathElement::new(vec![(supplies.0 - 0.05, 0.0), (supplies.1 + 0.05, 0.0)], BLACK.stroke_width(1)))))?;

    // lines and confirmed inversions
    for line in &panel.lines {
        let style = PALETTE[line.colour % PALETTE.len()].stroke_width(2);
        let points: Vec<(f64, f64)> = line.points.iter().map(|&(supply, slope)| (supply, squash(slope))).collect();
        match line.dashed {
            true => drawing(chart.draw_series(std::iter::once(plotters::element::DashedPathElement::new(points, 6, 4, style))))?,
            false => drawing(chart.draw_series(std::iter::once(PathElement::new(points, style))))?,
        };
    }
    for line in &panel.lines {
        if let Some(voltage) = line.inversion {
            drawing(chart.draw_series([
                Circle::new((voltage, 0.0), 5, PALETTE[line.colour % PALETTE.len()].filled()),
                Circle::new((voltage, 0.0), 5, BLACK.stroke_width(1)),
            ]))?;
        }
    }

    // legend
    for (index, line) in panel.lines.iter().enumerate() {
        let y = (CAPTION_HEIGHT + 8 + LEGEND_ROW * index as u32) as i32;
        let style = PALETTE[line.colour % PALETTE.len()].stroke_width(2);
        let swatch = vec![(4, y), (28, y)];
        match line.dashed {
            true => drawing(legend_area.draw(&plotters::element::DashedPathElement::new(swatch, 5, 3, style)))?,
            false => drawing(legend_area.draw(&PathElement::new(swatch, style)))?,
        };
        drawing(legend_area.draw(&Text::new(line.label.clone(), (32, y - LEGEND_FONT as i32 / 2), legend_font.clone())))?;
    }
    Ok(())
}

/// The PNG of a library's slopes against supply.
pub fn plot(study: &Study, findings: &[Vec<Finding>], font: &Path) -> Result<Vec<u8>> {
    load_font(font)?;
    let panels = panels(study, findings)?;
    let supplies: Vec<f64> = panels.iter().flat_map(|panel| panel.lines.iter().flat_map(|line| line.points.iter().map(|point| point.0))).collect();
    let supplies = supply_span(&supplies).context("no run to plot")?;

    let mut buffer = vec![0u8; (WIDTH * HEIGHT * 3) as usize];
    {
        let root = BitMapBackend::with_buffer(&mut buffer, (WIDTH, HEIGHT)).into_drawing_area();
        drawing(root.fill(&WHITE))?;
        let (title, body) = root.split_vertically(TITLE_HEIGHT);
        let heading = format!("{}: delay slope against supply, cell_rise solid, cell_fall dashed, confirmed inversions dotted", study.library);
        drawing(title.draw(&Text::new(heading, (10, 7), ("sans-serif", 16).into_font())))?;
        let (rows, columns) = grid(panels.len());
        for (panel, area) in panels.iter().zip(body.split_evenly((rows, columns))) {
            draw_panel(&area, panel, supplies)?;
        }
        drawing(root.present())?;
    }

    encode(&buffer)
}

/// White, eight greys for the text and mesh, and each line colour blended into white in four steps.
fn indexed_palette() -> Vec<[u8; 3]> {
    let mut colours = vec![[255, 255, 255]];
    colours.extend((0..8).map(|level| [(level * 32) as u8; 3]));
    for RGBColor(red, green, blue) in PALETTE {
        for share in [0.25, 0.5, 0.75, 1.0] {
            let blend = |channel: u8| (255.0 - share * (255.0 - channel as f64)).round() as u8;
            colours.push([blend(red), blend(green), blend(blue)]);
        }
    }
    colours
}

/// The RGB bitmap as an indexed PNG. Snapping the antialiased pixels to the nearest palette colour
/// keeps the file small (the test plot of 144 edges fell from 199 kB as RGB to 75 kB).
fn encode(buffer: &[u8]) -> Result<Vec<u8>> {
    let palette = indexed_palette();
    let mut nearest = std::collections::HashMap::new();
    let pixels: Vec<u8> = buffer
        .chunks_exact(3)
        .map(|pixel| {
            *nearest.entry([pixel[0], pixel[1], pixel[2]]).or_insert_with(|| {
                let distance = |colour: &[u8; 3]| (0..3).map(|i| (colour[i] as i32 - pixel[i] as i32).pow(2)).sum::<i32>();
                (0..palette.len()).min_by_key(|&index| distance(&palette[index])).unwrap_or(0) as u8
            })
        })
        .collect();

    let mut bytes = Vec::new();
    let mut encoder = png::Encoder::new(&mut bytes, WIDTH, HEIGHT);
    encoder.set_color(png::ColorType::Indexed);
    encoder.set_depth(png::BitDepth::Eight);
    encoder.set_palette(palette.concat());
    encoder.set_compression(png::Compression::High);
    let mut writer = encoder.write_header().context("encoding the inversion plot")?;
    writer.write_image_data(&pixels).context("encoding the inversion plot")?;
    writer.finish().context("encoding the inversion plot")?;
    Ok(bytes)
}

/// Writes FOLDER/inversion_LIBRARY.md and its PNG, and returns both paths.
pub fn write(study: &Study, folder: &Path) -> Result<Vec<PathBuf>> {
    let findings = findings(study)?;
    write_with(study, &findings, folder, Path::new(FONT))
}

/// Both files are made in memory first, so that a missing font leaves nothing half written.
pub fn write_with(study: &Study, findings: &[Vec<Finding>], folder: &Path, font: &Path) -> Result<Vec<PathBuf>> {
    let text = markdown(study, findings)?;
    let image = plot(study, findings, font)?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let mut paths = Vec::new();
    for (extension, bytes) in [("md", text.into_bytes()), ("png", image)] {
        let path = folder.join(format!("inversion_{}.{extension}", study.library));
        std::fs::write(&path, bytes).with_context(|| format!("cannot write {}", path.display()))?;
        paths.push(path);
    }
    Ok(paths)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::slope::Sweep;

    fn run(voltage: f64, cold_ps: f64, hot_ps: f64) -> Run {
        Run { voltage, cold: cold_ps / 1000.0, hot: hot_ps / 1000.0 }
    }

    /// a delay that falls with supply and a slope of 0.2 ps/C a volt through zero at `zero`
    fn made_up_run(voltage: f64, zero: f64, rising: bool) -> Run {
        let cold = 0.05 / (voltage - 0.5);
        let slope = if rising { 0.2 } else { -0.2 } * (voltage - zero);
        Run { voltage, cold, hot: cold + slope * (slope::HOT - slope::COLD) / 1000.0 }
    }

    fn flipping_edge(arc: &str, edge: &'static str, zero: f64, rising: bool) -> EdgeStudy {
        let sweep: Vec<Run> = slope::sweep_supplies().into_iter().map(|v| made_up_run(v, zero, rising)).collect();
        let index = sweep.windows(2).position(|pair| pair[0].sign() != pair[1].sign()).unwrap();
        let first = Bracket { low: sweep[index], high: sweep[index + 1], below: sweep[index].sign(), above: sweep[index + 1].sign() };
        let low = made_up_run((zero * 100.0).floor() / 100.0, zero, rising);
        let high = made_up_run(low.voltage + 0.01, zero, rising);
        EdgeStudy {
            arc: arc.to_string(),
            edge,
            slew: 0.075,
            load: 0.0052,
            sweep,
            found: Sweep { first: Some(first), second: None, touches: Vec::new() },
            bracket: Some(Bracket { low, high, below: low.sign(), above: high.sign() }),
            bisection: vec![made_up_run(first.middle(), zero, rising), low, high],
            confirmation: Some([made_up_run(zero - slope::OFFSET, zero, rising), made_up_run(zero + slope::OFFSET, zero, rising)]),
            fit: Some(FitEstimate::At(zero + 0.003)),
            listed: None,
        }
    }

    fn flat_edge(arc: &str, edge: &'static str) -> EdgeStudy {
        let sweep: Vec<Run> = slope::sweep_supplies().into_iter().map(|v| made_up_run(v, 0.5, true)).collect();
        EdgeStudy {
            arc: arc.to_string(),
            edge,
            slew: 0.075,
            load: 0.0052,
            sweep,
            found: Sweep { first: None, second: None, touches: Vec::new() },
            bracket: None,
            bisection: Vec::new(),
            confirmation: None,
            fit: Some(FitEstimate::NoFlip),
            listed: None,
        }
    }

    /// the confirmation runs keep the low side's sign on both sides
    fn failed_edge(arc: &str, edge: &'static str, listed: Option<&str>) -> EdgeStudy {
        let mut edge = flipping_edge(arc, edge, 1.505, true);
        edge.confirmation = Some([made_up_run(1.4851, 1.505, true), made_up_run(1.5251, 1.6, true)]);
        edge.listed = listed.map(str::to_string);
        edge
    }

    fn cell(name: &str, edges: Vec<EdgeStudy>) -> CellStudy {
        CellStudy { cell: name.to_string(), edges, analysis_seconds: 100.0, elapsed_seconds: 150.0, load_seconds: 10.0, processes: 4, transients: 40 }
    }

    fn study_of(cells: Vec<CellStudy>) -> Study {
        Study { library: "sky130_fd_sc_hdll".to_string(), run: "configs/hdll.toml".to_string(), fit_supplies: vec![1.2, 1.35, 1.5, 1.65, 1.8, 1.95], cells }
    }

    /// two flipping edges at 1.452 and 1.234 V in the order given, then a no flip and a failed confirmation
    fn two_cells(high_first: bool) -> (Study, Vec<Vec<Finding>>) {
        let mut edges = vec![(flipping_edge("A1->Y", "cell_rise", 1.452, true), 1.452), (flipping_edge("B1->Y", "cell_fall", 1.234, false), 1.234)];
        if !high_first {
            edges.reverse();
        }
        let findings = vec![edges.iter().map(|(_, v)| Finding::Inversion(*v)).collect(), vec![Finding::NoFlip, Finding::ConfirmationFailed]];
        let first = cell("sky130_fd_sc_hdll__a21oi_2", edges.into_iter().map(|(edge, _)| edge).collect());
        let second =
            cell("sky130_fd_sc_hdll__inv_1", vec![flat_edge("A->Y", "cell_rise"), failed_edge("A->Y", "cell_fall", Some("the confirmation runs disagree"))]);
        (study_of(vec![first, second]), findings)
    }

    #[test]
    fn summary_of_two_cells() {
        assert_eq!([slope_text(-12.3), slope_text(0.0374), slope_text(0.0004), slope_text(-0.27)], ["-12", "0.037", "0", "-0.27"]);
        assert!((unsquash(squash(-0.2)) + 0.2).abs() < 1e-12 && squash(0.0) == 0.0 && squash(1.0) > squash(0.01));
        for high_first in [true, false] {
            let (study, findings) = two_cells(high_first);
            let summary = summarise(&study, &findings).unwrap();
            assert_eq!(
                (summary.cells, summary.edges, summary.inversions, summary.no_flip, summary.failed_listed, summary.failed_unlisted),
                (2, 4, 2, 1, 1, 0),
                "{summary:?}"
            );
            assert_eq!(summary.least, Some((1.234, "a21oi_2 B1->Y cell_fall".to_string())));
            assert_eq!(summary.greatest, Some((1.452, "a21oi_2 A1->Y cell_rise".to_string())));

            let text = markdown(&study, &findings).unwrap();
            assert!(text.contains("| least inversion voltage | 1.234 V (a21oi_2 B1->Y cell_fall) |\n"), "{text}");
            assert!(text.contains("| greatest inversion voltage | 1.452 V (a21oi_2 A1->Y cell_rise) |\n"), "{text}");
            assert!(text.contains("took 200 s of analysis and 300 s elapsed, 20 s of it loading models, in 8 processes (each a model load) and 80 transients"), "{text}");
            assert!(text.contains("It stands in the pending list (the confirmation runs disagree)."), "{text}");
        }

        // the same failure left off the pending list
        let (mut study, findings) = two_cells(true);
        study.cells[1].edges[1].listed = None;
        let summary = summarise(&study, &findings).unwrap();
        assert_eq!((summary.failed_listed, summary.failed_unlisted), (0, 1));
        assert!(markdown(&study, &findings).unwrap().contains("It is not in the pending list."));
    }

    #[test]
    fn row_of_one_flipping_edge() {
        let mut edge = flipping_edge("A1->Y", "cell_rise", 1.2367, false);
        edge.bracket = Some(Bracket { low: run(1.23, 100.0, 100.33), high: run(1.24, 98.0, 97.835), below: 1, above: -1 });
        edge.confirmation = Some([run(1.2167, 101.0, 101.33), run(1.2567, 97.0, 96.67)]);

        // 1000 (0.10033 - 0.1) / 165 = +0.00200 ps/C; 1000 (0.097835 - 0.098) / 165 = -0.00100 ps/C
        edge.fit = Some(FitEstimate::At(1.2409));
        let row = edge_row(&edge, Finding::Inversion(1.2367)).unwrap();
        assert_eq!(
            row,
            "| A1->Y | cell_rise | 0.0750 | 0.00520 | 1.237 | 1.230 | 100.000 | 100.330 | +0.00200 | 1.240 | 98.000 | 97.835 | -0.00100 | +0.00200 | -0.00200 | 1.241 | +4.2 |"
        );
        assert_eq!(row.matches('|').count(), ROW_HEADER.lines().next().unwrap().matches('|').count());

        // a fit below the direct voltage, one outside its nodes and one with no flip
        edge.fit = Some(FitEstimate::At(1.2311));
        assert!(edge_row(&edge, Finding::Inversion(1.2367)).unwrap().ends_with("| 1.231 | -5.6 |"));
        edge.fit = Some(FitEstimate::OutsideNodes);
        assert!(edge_row(&edge, Finding::Inversion(1.2367)).unwrap().ends_with("| outside the fit's nodes |  |"));
        edge.fit = Some(FitEstimate::NoFlip);
        assert!(edge_row(&edge, Finding::Inversion(1.2367)).unwrap().ends_with("| no flip in the fit |  |"));

        // no flip: the runs at 0.90 and 1.95 V
        let flat = flat_edge("A->Y", "cell_fall");
        let row = edge_row(&flat, Finding::NoFlip).unwrap();
        assert!(row.starts_with("| A->Y | cell_fall | 0.0750 | 0.00520 | no flip | 0.900 | 125.000 |"), "{row}");
        assert!(row.contains(&format!("| 1.950 | {:.3} |", 0.05e3 / 1.45)), "{row}");
    }

    #[test]
    fn notes_and_escaped_conditions() {
        let mut edge = flipping_edge("A1->Y when A2|B1", "cell_rise", 1.3, true);
        edge.found.second = Some((1.7, 1.8));
        edge.found.touches = vec![1.1, 1.9];
        let notes = edge_notes(&edge, Finding::Inversion(1.3));
        assert_eq!(notes.len(), 2, "{notes:?}");
        assert!(notes[0].contains("flips a second time between 1.70 and 1.80 V"), "{notes:?}");
        assert!(notes[1].contains("touches zero without changing sign at 1.10 and 1.90 V"), "{notes:?}");
        assert!(edge_row(&edge, Finding::Inversion(1.3)).unwrap().starts_with("| A1->Y when A2\\|B1 | cell_rise |"));

        // a failed confirmation names both slopes and the bracket's signs
        let failed = failed_edge("A->Y", "cell_fall", None);
        let [lower, upper] = failed.confirmation.unwrap();
        let notes = edge_notes(&failed, Finding::ConfirmationFailed);
        let expected = format!(
            "with {:+.5} ps/C at 1.485 V and {:+.5} ps/C at 1.525 V, where the bracket has a negative slope below and a positive slope above",
            lower.slope(),
            upper.slope()
        );
        assert!(notes[0].contains(&expected), "{notes:?}");
    }

    #[test]
    fn inconsistent_edges_fail() {
        assert_eq!(finding(&flat_edge("A->Y", "cell_rise")).unwrap(), Finding::NoFlip);
        let garbled: [fn(&mut EdgeStudy); 4] =
            [|edge| edge.bracket = None, |edge| edge.confirmation = None, |edge| edge.found.first = None, |edge| edge.sweep.truncate(1)];
        for garble in garbled {
            let mut edge = flipping_edge("A->Y", "cell_rise", 1.3, true);
            garble(&mut edge);
            assert!(finding(&edge).is_err(), "{edge:?}");
        }
        let mut edge = flat_edge("A->Y", "cell_rise");
        edge.confirmation = Some([edge.sweep[0], edge.sweep[1]]);
        assert!(finding(&edge).is_err());

        // an inversion voltage just outside its bracket of 1.23 to 1.24 V, or not a number
        let bracket = Bracket { low: run(1.23, 100.0, 100.33), high: run(1.24, 98.0, 97.835), below: 1, above: -1 };
        assert_eq!(inside(&bracket, 1.23).unwrap(), 1.23);
        assert_eq!(inside(&bracket, 1.24).unwrap(), 1.24);
        for voltage in [1.23 - 1e-6, 1.24 + 1e-6, f64::NAN] {
            assert!(inside(&bracket, voltage).is_err(), "{voltage}");
        }

        // findings that do not match the study, an edge given twice, no cell
        let (study_of_two, findings) = two_cells(true);
        assert!(summarise(&study_of_two, &findings[..1]).is_err());
        assert!(summarise(&study_of_two, &[findings[0].clone(), vec![Finding::NoFlip]]).is_err());
        let twice = study_of(vec![cell("sky130_fd_sc_hdll__inv_1", vec![flat_edge("A->Y", "cell_rise"), flat_edge("A->Y", "cell_rise")])]);
        assert!(summarise(&twice, &[vec![Finding::NoFlip, Finding::NoFlip]]).is_err());
        assert!(markdown(&study_of(Vec::new()), &[]).is_err());
    }

    /// nine cells of eight arcs, 144 edges, more than a release library holds
    fn large_study() -> (Study, Vec<Vec<Finding>>) {
        let cells: Vec<CellStudy> = (0..9)
            .map(|c| {
                let edges = (0..16)
                    .map(|e| {
                        flipping_edge(
                            &format!("A{}->Y", e / 2),
                            if e % 2 == 0 { "cell_rise" } else { "cell_fall" },
                            1.0 + 0.05 * e as f64 + 0.01 * c as f64,
                            e % 3 == 0,
                        )
                    })
                    .collect();
                cell(&format!("sky130_fd_sc_hd__cell{c}_1"), edges)
            })
            .collect();
        let findings = cells.iter().map(|cell| cell.edges.iter().map(|edge| Finding::Inversion(edge.bracket.unwrap().middle())).collect()).collect();
        (study_of(cells), findings)
    }

    #[test]
    fn panels_hold_their_legends() {
        let (study, findings) = two_cells(true);
        let one = panels(&study, &findings).unwrap();
        assert_eq!(one.len(), 1);
        assert_eq!(
            one[0].lines.iter().map(|line| line.label.as_str()).collect::<Vec<_>>(),
            ["a21oi_2 A1->Y rise", "a21oi_2 B1->Y fall", "inv_1 A->Y rise", "inv_1 A->Y fall"]
        );
        assert_eq!(one[0].lines.iter().map(|line| line.colour).collect::<Vec<_>>(), [0, 1, 2, 2]);
        assert_eq!(
            [short_arc("A0->X:positive_unate"), short_arc("TE_B->Z:three_state_enable"), short_arc("A1->Y when A2&!B1")],
            ["A0->X pos", "TE_B->Z enable", "A1->Y when A2&!B1"]
        );

        let (study, findings) = large_study();
        let many = panels(&study, &findings).unwrap();
        let (rows, _) = grid(many.len());
        assert!(many.len() >= 9, "{}", many.len());
        assert!(many.iter().all(|panel| !panel.lines.is_empty() && panel.lines.len() <= legend_capacity(rows)));
        assert_eq!(many.iter().map(|panel| panel.lines.len()).sum::<usize>(), 144);
        // a rise and fall of one arc share a colour and no two arcs of a panel do
        for panel in &many {
            for pair in panel.lines.chunks(2) {
                assert_eq!(pair[0].colour, pair[1].colour, "{}", panel.title);
            }
            let colours: std::collections::BTreeSet<usize> = panel.lines.iter().map(|line| line.colour).collect();
            assert_eq!(colours.len() * 2, panel.lines.len(), "{}", panel.title);
        }
        assert_eq!((grid(9), grid(10), grid(1), grid(16)), ((3, 3), (3, 4), (1, 1), (4, 4)));

        // sixteen cells of one arc fill the grid, and a seventeenth is past it
        let cells = |count: usize| {
            study_of(
                (0..count)
                    .map(|c| cell(&format!("sky130_fd_sc_hd__cell{c}_1"), vec![flat_edge("A->Y", "cell_rise"), flat_edge("A->Y", "cell_fall")]))
                    .collect(),
            )
        };
        let no_flips = |count: usize| vec![vec![Finding::NoFlip; 2]; count];
        assert_eq!(panels(&cells(16), &no_flips(16)).unwrap().len(), 16);
        assert!(panels(&cells(17), &no_flips(17)).is_err());
    }

    fn folder(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("kiln-inversion-{name}-{}", std::process::id()))
    }

    #[test]
    fn png_is_written() {
        for (name, (study, findings)) in [("two", two_cells(false)), ("large", large_study())] {
            let folder = folder(name);
            let paths = write_with(&study, &findings, &folder, Path::new(FONT));
            let image = paths.as_ref().ok().map(|paths| std::fs::read(&paths[1]).unwrap());
            let _ = std::fs::remove_dir_all(&folder);
            let paths = paths.unwrap();
            assert_eq!(paths, [folder.join("inversion_sky130_fd_sc_hdll.md"), folder.join("inversion_sky130_fd_sc_hdll.png")]);
            let image = image.unwrap();
            assert_eq!(image[..8], [0x89, b'P', b'N', b'G', 0x0d, 0x0a, 0x1a, 0x0a]);
            let bound = if name == "two" { 30_000 } else { 100_000 };
            assert!(image.len() < bound, "{} bytes", image.len());
        }

        // the public entry, on a study with no flip, which needs no bisection
        let flat = study_of(vec![cell("sky130_fd_sc_hdll__inv_1", vec![flat_edge("A->Y", "cell_rise"), flat_edge("A->Y", "cell_fall")])]);
        let folder = folder("flat");
        let paths = write(&flat, &folder);
        let text = std::fs::read_to_string(folder.join("inversion_sky130_fd_sc_hdll.md"));
        let _ = std::fs::remove_dir_all(&folder);
        assert_eq!(paths.unwrap().len(), 2);
        assert!(text.unwrap().contains("| no flip from 0.90 to 1.95 V | 2 |"));
    }

    #[test]
    fn missing_font_or_folder_fails() {
        let (study, findings) = two_cells(true);
        let folder = folder("fail");
        std::fs::create_dir_all(&folder).unwrap();
        let garbled = folder.join("garbled.ttf");
        std::fs::write(&garbled, "not a font").unwrap();
        let blocker = folder.join("file");
        std::fs::write(&blocker, "").unwrap();
        let out = folder.join("out");

        let missing = write_with(&study, &findings, &out, Path::new("/nokit/fonts/DejaVuSans.ttf"));
        let unreadable = write_with(&study, &findings, &out, &garbled);
        let nothing_written = !out.exists();
        let unwritable = write_with(&study, &findings, &blocker.join("reports"), Path::new(FONT));
        std::fs::remove_dir_all(&folder).unwrap();

        assert!(format!("{:#}", missing.unwrap_err()).contains("/nokit/fonts/DejaVuSans.ttf"));
        assert!(format!("{:#}", unreadable.unwrap_err()).contains(&garbled.display().to_string()));
        assert!(nothing_written);
        assert!(format!("{:#}", unwritable.unwrap_err()).contains(&blocker.join("reports").display().to_string()));
    }
}
