// Characterise: plan the decks of each cell and corner, run them, refine the grid, build tables

use crate::config::{CellConfig, Config, Index, Method, Netlist, OperatingCondition};
use crate::deck::{Condition, DeckInput, Point};
use crate::kit::{Kit, KitCell, Thresholds};
use crate::logic::{self, Arc, Expr};
use crate::measure::{ArcPoint, arc_point};
use crate::netlist::CellNetlist;
use crate::spice::Runner;
use crate::table::{self, Table};
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::collections::BTreeMap;

/// One cell ready to simulate: its netlist, pins and arcs.
#[derive(Debug, Clone)]
pub struct CellPlan {
    pub config: CellConfig,
    pub netlist: CellNetlist,
    pub function: BTreeMap<String, String>,
    pub arcs: Vec<Arc>,
    pub area: f64,
    pub notes: Vec<String>,
    /// (related pin, pin) with several discovered arcs, which the kit writes as one arc with no `when`
    pub kit_unconditioned: Vec<(String, String)>,
}

#[derive(Debug, Clone)]
pub struct ArcTables {
    pub arc: Arc,
    pub sense: logic::Sense,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub cell: String,
    pub arc: String,
    pub corner: String,
    pub what: String,
}

impl Miss {
    /// One line of the miss list, fields two spaces apart.
    pub fn line(&self) -> String {
        format!("{}  {}  {}  {}", self.cell, self.arc, self.corner, self.what)
    }
}

#[derive(Debug, Clone)]
pub struct CellCorner {
    pub cell: String,
    pub corner: OperatingCondition,
    pub arcs: Vec<ArcTables>,
    /// pin, (rise, fall) capacitance in pF
    pub capacitance: BTreeMap<String, (f64, f64)>,
    pub misses: Vec<Miss>,
    /// decks that ran, and the number taken from the cache
    pub decks: Vec<String>,
    pub cached_decks: usize,
    pub analysis_seconds: f64,
    pub elapsed_seconds: f64,
    pub kit_grid: (Vec<f64>, Vec<f64>),
    /// one line a pass of grid refinement
    pub refinement: Vec<String>,
}

pub struct RunContext<'a> {
    pub config: &'a Config,
    pub kit: &'a Kit,
    pub thresholds: &'a Thresholds,
    pub runner: &'a Runner,
    pub cache_only: bool,
}

pub fn arc_label(arc: &Arc) -> String {
    format!("{}->{}{}", arc.related_pin, arc.pin, arc.when.as_ref().map(|w| format!(" when {w}")).unwrap_or_default())
}

pub fn plan_cell(config: &Config, kit: &Kit, cell: &CellConfig, kit_cell: &KitCell) -> Result<CellPlan> {
    let mut notes = Vec::new();
    if cell.netlist == Netlist::Extracted {
        bail!("cell {}: extracted netlists are not built yet", cell.name);
    }
    let path = kit.netlist_path();
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let cdl = path.extension().is_some_and(|ext| ext == "cdl");
    let netlist = crate::netlist::extract(&text, &cell.name, cdl, &path.display().to_string())?;
    for (pins, direction) in [(&cell.inputs, "input"), (&cell.outputs, "output")] {
        for pin in pins {
            if !netlist.ports.contains(pin) {
                bail!("cell {}: pin {pin} is not a port of its netlist ({})", cell.name, netlist.ports.join(" "));
            }
            match kit_cell.pins.iter().find(|p| &p.name == pin) {
                None => bail!("cell {}: pin {pin} is not in the kit's Liberty", cell.name),
                Some(kit_pin) if kit_pin.direction != direction => {
                    bail!("cell {}: pin {pin} is an {direction} here and an {} in the kit's Liberty", cell.name, kit_pin.direction)
                }
                Some(_) => {}
            }
        }
    }
    for pin in &kit_cell.pins {
        let listed = match pin.direction.as_str() {
            "input" => &cell.inputs,
            "output" => &cell.outputs,
            _ => continue,
        };
        if !listed.contains(&pin.name) {
            bail!("cell {}: the kit's {} {} is not in the configuration", cell.name, pin.direction, pin.name);
        }
    }

    let mut function = BTreeMap::new();
    let mut arcs = Vec::new();
    for output in &cell.outputs {
        let pin = kit_cell.pins.iter().find(|p| &p.name == output).unwrap();
        let text = pin.function.clone().with_context(|| format!("cell {}: output {output} has no function in the kit", cell.name))?;
        let expr = Expr::parse(&text).with_context(|| format!("cell {} pin {output}", cell.name))?;
        function.insert(output.clone(), text);
        if pin.three_state.is_some() {
            bail!("cell {}: three-state output {output} needs the enable and disable arcs, which are not built yet", cell.name);
        }
        for related in &cell.inputs {
            let users: Vec<_> = config.arc.iter().filter(|a| a.cell == cell.name && &a.related_pin == related && &a.pin == output).collect();
            if users.is_empty() {
                arcs.extend(logic::discover(&cell.inputs, output, &expr, related)?);
            } else {
                let mut pins = netlist.ports.clone();
                pins.retain(|p| cell.inputs.contains(p) || cell.outputs.contains(p));
                for user in users {
                    arcs.push(logic::arc_from_vector(&pins, &user.vector, related, output, user.when.as_deref())?);
                }
                notes.push(format!("{}: user arcs replace the discovered arcs from {related} to {output}", cell.name));
            }
        }
    }

    let kit_unconditioned = kit_cell
        .unconditioned
        .iter()
        .filter(|(related, pin)| arcs.iter().filter(|arc| !arc.user && &arc.related_pin == related && &arc.pin == pin).count() > 1)
        .cloned()
        .collect();
    let area = kit.area(&cell.name)?;
    Ok(CellPlan { config: cell.clone(), netlist, function, arcs, area, notes, kit_unconditioned })
}

/// The grid of a direct corner: the kit's grid of that cell at that corner, or the template's values.
pub fn direct_grid(config: &Config, kit: &Kit, cell: &CellConfig, corner: &OperatingCondition) -> Result<(Vec<f64>, Vec<f64>)> {
    let template = config.template.iter().find(|t| t.name == cell.delay).unwrap();
    let needs_kit = matches!(template.index_1, Index::Kit(_)) || matches!(template.index_2, Index::Kit(_));
    let kit_grid = if needs_kit {
        if !kit.ships(&corner.name) {
            bail!("template {} takes its grid from the kit, which does not ship {}", template.name, corner.name);
        }
        let kit_corner = kit.corner(&corner.name, std::slice::from_ref(&cell.name))?;
        if (kit_corner.voltage - corner.voltage).abs() > 1e-6 || (kit_corner.temperature - corner.temperature).abs() > 1e-6 {
            bail!(
                "corner {} is {} V and {} C here, and {} V and {} C in the kit",
                corner.name,
                corner.voltage,
                corner.temperature,
                kit_corner.voltage,
                kit_corner.temperature
            );
        }
        let output = &cell.outputs[0];
        Some(kit_corner.cells[&cell.name].grids.get(output).cloned().with_context(|| format!("kit has no delay table on {} {output}", cell.name))?)
    } else {
        None
    };
    let pick = |index: &Index, kit: Option<&Vec<f64>>| match index {
        Index::Values(values) => values.clone(),
        Index::Kit(_) => kit.cloned().unwrap_or_default(),
    };
    Ok((
        pick(&template.index_1, kit_grid.as_ref().map(|g| &g.0)),
        pick(&template.index_2, kit_grid.as_ref().map(|g| &g.1)),
    ))
}

fn key(condition: Condition, slew: f64, load: f64) -> (u64, u64, u64, u64) {
    (condition.voltage.to_bits(), condition.temperature.to_bits(), slew.to_bits(), load.to_bits())
}

type Known = BTreeMap<(u64, u64, u64, u64), Vec<ArcPoint>>;

/// What one group of points gave: the figures, and the decks that ran or came from the cache.
#[derive(Default)]
struct Simulated {
    known: Known,
    decks: Vec<String>,
    cached_decks: usize,
    analysis_seconds: f64,
    elapsed_seconds: f64,
}

/// Runs the points in decks, doubling the settle window of the points that fail, a limited number of times.
fn simulate(context: &RunContext, plan: &CellPlan, section: &str, name: &str, points: &[Point], load_scale: f64) -> Result<Simulated> {
    let worker = rayon::current_thread_index().unwrap_or(0);
    let mut record = Simulated::default();
    let models = context.kit.models_path().display().to_string();
    let mut pending: Vec<Point> = points.to_vec();
    let mut attempt = 0;
    while !pending.is_empty() {
        let deck_name = if attempt == 0 { name.to_string() } else { format!("{name}_retry{attempt}") };
        let input = DeckInput {
            title: deck_name.clone(),
            models: models.clone(),
            section: section.to_string(),
            cell: plan.config.name.clone(),
            netlist: &plan.netlist,
            arcs: &plan.arcs,
            thresholds: context.thresholds,
            load_scale,
            max_step_ps: context.config.simulation.max_step_ps,
        };
        let text = crate::deck::render(&input, &pending)?;
        let (result, cached) = if context.cache_only {
            let key = context.runner.key(&text)?;
            let result = context
                .runner
                .cached(&key)?
                .with_context(|| format!("deck {deck_name} is not in the cache; run kiln char first"))?;
            (result, true)
        } else {
            context.runner.run(&deck_name, &text, pending.len(), plan.arcs.len(), worker)?
        };
        if cached {
            record.cached_decks += 1;
        } else {
            record.decks.push(deck_name.clone());
            record.analysis_seconds += result.analysis_seconds;
            record.elapsed_seconds += result.elapsed_seconds;
        }
        let mut failed = Vec::new();
        let mut reasons = Vec::new();
        for (point, measures) in pending.iter().zip(&result.points) {
            let values: Result<Vec<ArcPoint>> = plan
                .arcs
                .iter()
                .zip(measures)
                .map(|(arc, m)| {
                    arc_point(m, arc.positive, point.condition.voltage, context.thresholds).with_context(|| arc_label(arc))
                })
                .collect();
            match values {
                Ok(values) => {
                    record.known.insert(key(point.condition, point.slew, point.load), values);
                }
                Err(error) => {
                    reasons.push(format!("slew {} ns, load {} pF: {error:#}", point.slew, point.load));
                    failed.push(Point { stretch: point.stretch * 2.0, ..*point });
                }
            }
        }
        if !failed.is_empty() && attempt >= context.config.simulation.retries {
            bail!("deck {deck_name}: {} points still fail after {attempt} retries, first {}", failed.len(), reasons[0]);
        }
        pending = failed;
        attempt += 1;
    }
    Ok(record)
}

/// A fit node named as the kit names its corners, for example tt_n40C_1v20.
pub fn node_name(process: &str, condition: Condition) -> String {
    let temperature = if condition.temperature < 0.0 {
        format!("n{:02}C", -condition.temperature.round() as i64)
    } else {
        format!("{:03}C", condition.temperature.round() as i64)
    };
    format!("{process}_{temperature}_{}", format!("{:.2}", condition.voltage).replace('.', "v"))
}

/// One figure of one arc on the whole grid at one condition.
fn grid_table(known: &Known, condition: Condition, slews: &[f64], loads: &[f64], index: usize, figure: usize) -> Table {
    let mut values = Vec::with_capacity(slews.len() * loads.len());
    for &slew in slews {
        for &load in loads {
            values.push(figures(&known[&key(condition, slew, load)][index])[figure].1);
        }
    }
    Table::new(slews.to_vec(), loads.to_vec(), values).expect("one value an entry")
}

/// One unconditioned arc a related pin and output: the slowest side state at every entry.
pub fn slowest_states(arcs: &[ArcTables]) -> Result<Vec<ArcTables>> {
    let mut merged: Vec<ArcTables> = Vec::new();
    for arc in arcs {
        if merged.iter().any(|m| m.arc.related_pin == arc.arc.related_pin && m.arc.pin == arc.arc.pin) {
            continue;
        }
        let group: Vec<&ArcTables> = arcs.iter().filter(|a| a.arc.related_pin == arc.arc.related_pin && a.arc.pin == arc.arc.pin).collect();
        let (cell_rise, rise_transition) = table::slowest(
            &group.iter().map(|a| &a.cell_rise).collect::<Vec<_>>(),
            &group.iter().map(|a| &a.rise_transition).collect::<Vec<_>>(),
        )?;
        let (cell_fall, fall_transition) = table::slowest(
            &group.iter().map(|a| &a.cell_fall).collect::<Vec<_>>(),
            &group.iter().map(|a| &a.fall_transition).collect::<Vec<_>>(),
        )?;
        let states: Vec<&Arc> = group.iter().map(|a| &a.arc).collect();
        merged.push(ArcTables {
            arc: Arc { when: None, side: Vec::new(), ..arc.arc.clone() },
            sense: logic::combined_sense(&states),
            cell_rise,
            cell_fall,
            rise_transition,
            fall_transition,
        });
    }
    Ok(merged)
}

/// Figures of an arc point, in a fixed order, with their names.
fn figures(point: &ArcPoint) -> [(&'static str, f64); 4] {
    [
        ("cell_rise", point.cell_rise),
        ("cell_fall", point.cell_fall),
        ("rise_transition", point.rise_transition),
        ("fall_transition", point.fall_transition),
    ]
}

/// Characterises one cell at one direct corner, refining the grid between points.
pub fn direct(context: &RunContext, plan: &CellPlan, corner: &OperatingCondition) -> Result<CellCorner> {
    if corner.method != Method::Direct {
        bail!("corner {} is fitted, and the fit is not built yet", corner.name);
    }
    let (mut slews, mut loads) = direct_grid(context.config, context.kit, &plan.config, corner)?;
    let kit_grid = (slews.clone(), loads.clone());
    let load_scale = *loads.last().context("empty load index")?;
    let own = Condition { voltage: corner.voltage, temperature: corner.temperature };
    let mut conditions = vec![own];
    // refine the tt grid at the slowest fit node as well, so fitted corners keep the same margin
    if let Some(fit) = context.config.fit.get(&corner.process) {
        let voltage = fit.voltage.iter().cloned().fold(f64::INFINITY, f64::min);
        let temperature = fit.temperature.iter().cloned().fold(f64::INFINITY, f64::min);
        if voltage.is_finite() && temperature.is_finite() {
            conditions.push(Condition { voltage, temperature });
        }
    }

    let mut record = CellCorner {
        cell: plan.config.name.clone(),
        corner: corner.clone(),
        arcs: Vec::new(),
        capacitance: BTreeMap::new(),
        misses: Vec::new(),
        decks: Vec::new(),
        cached_decks: 0,
        analysis_seconds: 0.0,
        elapsed_seconds: 0.0,
        kit_grid: kit_grid.clone(),
        refinement: Vec::new(),
    };
    let refine = &context.config.refine;
    let mut known = Known::new();
    let mut checked: Vec<(u64, u64, u64, u64)> = Vec::new();
    for pass in 0..=refine.passes {
        // grid points and new centres, at every condition
        let mut wanted = Vec::new();
        let mut centres = Vec::new();
        for condition in &conditions {
            for &slew in &slews {
                for &load in &loads {
                    if !known.contains_key(&key(*condition, slew, load)) {
                        wanted.push(Point { condition: *condition, slew, load, stretch: 1.0 });
                    }
                }
            }
            for row in 0..slews.len() - 1 {
                for column in 0..loads.len() - 1 {
                    let (slew, load) = (table::midpoint(&slews, row), table::midpoint(&loads, column));
                    let k = key(*condition, slew, load);
                    if !checked.contains(&k) {
                        centres.push((*condition, row, column));
                        checked.push(k);
                        if !known.contains_key(&k) {
                            wanted.push(Point { condition: *condition, slew, load, stretch: 1.0 });
                        }
                    }
                }
            }
        }
        // one deck a condition, run side by side, so the fit node does not lengthen the chain of passes
        let groups: Vec<(usize, Vec<Point>)> = conditions
            .iter()
            .enumerate()
            .map(|(index, condition)| (index, wanted.iter().filter(|p| p.condition == *condition).copied().collect::<Vec<_>>()))
            .filter(|(_, points)| !points.is_empty())
            .collect();
        let results: Vec<Result<Simulated>> = groups
            .par_iter()
            .map(|(index, points)| {
                let name = if *index == 0 {
                    format!("{}__{}__pass{pass}", plan.config.name, corner.name)
                } else {
                    format!("{}__{}__pass{pass}__{}", plan.config.name, corner.name, node_name(&corner.process, conditions[*index]))
                };
                simulate(context, plan, &corner.process, &name, points, load_scale)
            })
            .collect();
        for result in results {
            let result = result?;
            known.extend(result.known);
            record.decks.extend(result.decks);
            record.cached_decks += result.cached_decks;
            record.analysis_seconds += result.analysis_seconds;
            record.elapsed_seconds += result.elapsed_seconds;
        }

        // centres against bilinear interpolation of their four corners
        let last = pass == refine.passes;
        let mut new_slews = Vec::new();
        let mut new_loads = Vec::new();
        let mut outside_count = 0;
        let centre_count = centres.len();
        let mut tables: BTreeMap<(u64, u64, usize, usize), Table> = BTreeMap::new();
        for (condition, row, column) in centres {
            let slew = table::midpoint(&slews, row);
            let load = table::midpoint(&loads, column);
            let centre = &known[&key(condition, slew, load)];
            for (index, arc) in plan.arcs.iter().enumerate() {
                for figure in 0..4 {
                    let table = tables
                        .entry((condition.voltage.to_bits(), condition.temperature.to_bits(), index, figure))
                        .or_insert_with(|| grid_table(&known, condition, &slews, &loads, index, figure));
                    let simulated = figures(&centre[index])[figure].1;
                    let interpolated = table.lookup(slew, load);
                    let (percent, picoseconds) = if last { (refine.miss_percent, refine.miss_picoseconds) } else { (refine.percent, refine.picoseconds) };
                    if !table::outside(simulated, interpolated, percent, picoseconds) {
                        continue;
                    }
                    outside_count += 1;
                    if last {
                        let (relative, absolute) = table::error(simulated, interpolated);
                        // a miss at the fit node belongs to the fitted corners, not to this file
                        let place = if condition == own { corner.name.clone() } else { node_name(&corner.process, condition) };
                        record.misses.push(Miss {
                            cell: plan.config.name.clone(),
                            arc: arc_label(arc),
                            corner: place,
                            what: format!(
                                "{} between grid points at slew {slew:.4} ns, load {load:.5} pF ({} V, {} C): interpolation off by {:.1}% and {:.2} ps",
                                figures(&centre[index])[figure].0,
                                condition.voltage,
                                condition.temperature,
                                relative * 100.0,
                                absolute
                            ),
                        });
                        continue;
                    }

                    // split the axis that bends most here, or both where they bend alike
                    let width = loads.len();
                    let row_values = |r: usize| table.values[r * width..(r + 1) * width].to_vec();
                    let column_values = |c: usize| table.values.iter().skip(c).step_by(width).copied().collect::<Vec<f64>>();
                    let slew_error = table::curvature_error(&slews, &column_values(column), row)
                        .max(table::curvature_error(&slews, &column_values(column + 1), row));
                    let load_error = table::curvature_error(&loads, &row_values(row), column)
                        .max(table::curvature_error(&loads, &row_values(row + 1), column));
                    let larger = slew_error.max(load_error);
                    if slew_error >= 0.5 * larger {
                        new_slews.push(slew);
                    }
                    if load_error >= 0.5 * larger {
                        new_loads.push(load);
                    }
                }
            }
        }
        let (size_slews, size_loads) = (slews.len(), loads.len());
        for slew in new_slews {
            table::insert_sorted(&mut slews, slew);
        }
        for load in new_loads {
            table::insert_sorted(&mut loads, load);
        }
        let bound = if last { (refine.miss_percent, refine.miss_picoseconds) } else { (refine.percent, refine.picoseconds) };
        record.refinement.push(format!(
            "pass {pass}: {size_slews} by {size_loads} grid, {centre_count} centres, {outside_count} figures outside {}% and {} ps{}",
            bound.0,
            bound.1,
            if last { String::new() } else { format!(", {} slews and {} loads added", slews.len() - size_slews, loads.len() - size_loads) }
        ));
        if last || (slews.len() == size_slews && loads.len() == size_loads) {
            break;
        }
    }

    // tables on the final grid at the corner itself
    let mut written = Vec::new();
    for (index, arc) in plan.arcs.iter().enumerate() {
        if record.misses.iter().any(|miss| miss.arc == arc_label(arc) && miss.corner == corner.name) {
            continue;
        }
        let [cell_rise, cell_fall, rise_transition, fall_transition] = [0, 1, 2, 3].map(|figure| grid_table(&known, own, &slews, &loads, index, figure));
        written.push(ArcTables { arc: arc.clone(), sense: arc.sense(), cell_rise, cell_fall, rise_transition, fall_transition });
    }
    record.arcs = if plan.config.unconditioned { slowest_states(&written)? } else { written };

    // pin capacitance at the middle of the kit grid, averaged over the sensitising states
    let middle = (kit_grid.0[kit_grid.0.len() / 2], kit_grid.1[kit_grid.1.len() / 2]);
    let values = &known[&key(own, middle.0, middle.1)];
    for input in &plan.config.inputs {
        let states: Vec<&ArcPoint> = plan.arcs.iter().zip(values).filter(|(arc, _)| &arc.related_pin == input).map(|(_, v)| v).collect();
        if states.is_empty() {
            bail!("cell {}: input {input} has no arc, so its capacitance is not measured", plan.config.name);
        }
        let count = states.len() as f64;
        let rise = states.iter().map(|v| v.rise_capacitance).sum::<f64>() / count;
        let fall = states.iter().map(|v| v.fall_capacitance).sum::<f64>() / count;
        record.capacitance.insert(input.clone(), (rise, fall));
    }
    Ok(record)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tables(arc: Arc, rise: [f64; 2], fall: [f64; 2]) -> ArcTables {
        let table = |values: [f64; 2]| Table::new(vec![0.1], vec![0.001, 0.002], values.to_vec()).unwrap();
        ArcTables {
            sense: arc.sense(),
            arc,
            cell_rise: table(rise),
            cell_fall: table(fall),
            rise_transition: table([rise[0] * 2.0, rise[1] * 2.0]),
            fall_transition: table([fall[0] * 2.0, fall[1] * 2.0]),
        }
    }

    fn arc(positive: bool, level: bool) -> Arc {
        let side = vec![("S".to_string(), level)];
        Arc { related_pin: "A".into(), pin: "Y".into(), when: logic::when_text(&side), side, positive, user: false }
    }

    #[test]
    fn fit_node_names() {
        assert_eq!(node_name("tt", Condition { voltage: 1.2, temperature: -40.0 }), "tt_n40C_1v20");
        assert_eq!(node_name("tt", Condition { voltage: 1.8, temperature: 25.0 }), "tt_025C_1v80");
    }

    #[test]
    fn slowest_state_in_both_orders() {
        let first = tables(arc(true, false), [1.0, 5.0], [3.0, 2.0]);
        let second = tables(arc(false, true), [2.0, 4.0], [1.0, 6.0]);
        for order in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
            let merged = slowest_states(&order).unwrap();
            assert_eq!(merged.len(), 1);
            assert_eq!(merged[0].cell_rise.values, [2.0, 5.0]);
            assert_eq!(merged[0].rise_transition.values, [4.0, 10.0]);
            assert_eq!(merged[0].cell_fall.values, [3.0, 6.0]);
            assert_eq!(merged[0].sense, logic::Sense::NonUnate);
            assert!(merged[0].arc.when.is_none());
        }
    }
}
