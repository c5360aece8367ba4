// Characterise: plan the decks of each cell and corner, run them, refine the grid, build tables

use crate::config::{CellConfig, Config, Index, Method, OperatingCondition};
use crate::deck::{Condition, DeckInput, Point};
use crate::kit::{Kit, KitCell, Thresholds};
use crate::logic::{self, Arc, Expr};
use crate::measure::{ArcPoint, arc_point};
use crate::netlist::CellNetlist;
use crate::spice::Runner;
use crate::table::{self, Table};
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;

/// One cell ready to simulate: its netlist, pins and arcs.
#[derive(Debug, Clone)]
pub struct CellPlan {
    pub config: CellConfig,
    pub netlist: CellNetlist,
    pub function: BTreeMap<String, String>,
    pub three_state: BTreeMap<String, String>,
    pub arcs: Vec<Arc>,
    pub area: f64,
    pub notes: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct ArcTables {
    pub arc: Arc,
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

#[derive(Debug, Clone)]
pub struct CellCorner {
    pub cell: String,
    pub corner: OperatingCondition,
    pub arcs: Vec<ArcTables>,
    /// pin, (rise, fall) capacitance in pF
    pub capacitance: BTreeMap<String, (f64, f64)>,
    pub misses: Vec<Miss>,
    pub decks: Vec<String>,
    pub analysis_seconds: f64,
    pub elapsed_seconds: f64,
    pub kit_grid: (Vec<f64>, Vec<f64>),
    /// one line a pass of grid refinement
    pub refinement: Vec<String>,
}

pub struct Context_<'a> {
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
    let source_cell = cell.stand_in.clone().unwrap_or_else(|| cell.name.clone());
    if let Some(stand_in) = &cell.stand_in {
        notes.push(format!("{} is simulated with the netlist of {stand_in}", cell.name));
    }
    let path = kit.netlist_path();
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let cdl = path.extension().is_some_and(|ext| ext == "cdl");
    let mut netlist = crate::netlist::extract(&text, &source_cell, cdl, &path.display().to_string())?;
    if cell.stand_in.is_some() {
        netlist.text = netlist.text.replace(&source_cell, &cell.name);
        netlist.name = cell.name.clone();
    }
    for pin in cell.inputs.iter().chain(&cell.outputs) {
        if !netlist.ports.contains(pin) {
            bail!("cell {}: pin {pin} is not a port of its netlist ({})", cell.name, netlist.ports.join(" "));
        }
        if !kit_cell.pins.iter().any(|p| &p.name == pin) {
            bail!("cell {}: pin {pin} is not in the kit's Liberty", cell.name);
        }
    }

    let mut function = BTreeMap::new();
    let mut three_state = BTreeMap::new();
    let mut arcs = Vec::new();
    for output in &cell.outputs {
        let pin = kit_cell.pins.iter().find(|p| &p.name == output).unwrap();
        let text = pin.function.clone().with_context(|| format!("cell {}: output {output} has no function in the kit", cell.name))?;
        let expr = Expr::parse(&text).with_context(|| format!("cell {} pin {output}", cell.name))?;
        function.insert(output.clone(), text);
        if let Some(enable) = &pin.three_state {
            three_state.insert(output.clone(), enable.clone());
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
    let area = kit.area(&cell.name)?;
    Ok(CellPlan { config: cell.clone(), netlist, function, three_state, arcs, area, notes })
}

/// The grid of a direct corner: the kit's grid of that cell at that corner, or the template's values.
pub fn direct_grid(config: &Config, kit: &Kit, cell: &CellConfig, corner: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let template = config.template.iter().find(|t| t.name == cell.delay).unwrap();
    let needs_kit = matches!(template.index_1, Index::Kit(_)) || matches!(template.index_2, Index::Kit(_));
    let kit_grid = if needs_kit {
        if !kit.ships(corner) {
            bail!("template {} takes its grid from the kit, which does not ship {corner}", template.name);
        }
        let kit_corner = kit.corner(corner, std::slice::from_ref(&cell.name))?;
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

/// Runs the points in decks, doubling the settle window of the points that fail, a limited number of times.
fn simulate(
    context: &Context_,
    plan: &CellPlan,
    section: &str,
    name: &str,
    points: &[Point],
    load_scale: f64,
    worker: usize,
    known: &mut Known,
    record: &mut CellCorner,
) -> Result<()> {
    let models = context.kit.models_path();
    let input = DeckInput {
        title: name.to_string(),
        models: models.display().to_string(),
        section: section.to_string(),
        cell: plan.config.name.clone(),
        netlist: &plan.netlist,
        arcs: &plan.arcs,
        thresholds: context.thresholds,
        load_scale,
        max_step_ps: context.config.simulation.max_step_ps,
    };
    let mut pending: Vec<Point> = points.to_vec();
    let mut attempt = 0;
    while !pending.is_empty() {
        let deck_name = if attempt == 0 { name.to_string() } else { format!("{name}_retry{attempt}") };
        let text = crate::deck::render(&DeckInput { title: deck_name.clone(), ..input_clone(&input) }, &pending)?;
        let result = if context.cache_only {
            let key = context.runner.key(&text)?;
            context
                .runner
                .cached(&key)?
                .with_context(|| format!("deck {deck_name} is not in the cache; run kiln char first"))?
        } else {
            context.runner.run(&deck_name, &text, pending.len(), plan.arcs.len(), worker)?
        };
        record.decks.push(deck_name.clone());
        record.analysis_seconds += result.analysis_seconds;
        record.elapsed_seconds += result.elapsed_seconds;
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
                    known.insert(key(point.condition, point.slew, point.load), values);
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
    Ok(())
}

fn input_clone<'a>(input: &DeckInput<'a>) -> DeckInput<'a> {
    DeckInput {
        title: input.title.clone(),
        models: input.models.clone(),
        section: input.section.clone(),
        cell: input.cell.clone(),
        netlist: input.netlist,
        arcs: input.arcs,
        thresholds: input.thresholds,
        load_scale: input.load_scale,
        max_step_ps: input.max_step_ps,
    }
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
pub fn direct(context: &Context_, plan: &CellPlan, corner: &OperatingCondition, worker: usize) -> Result<CellCorner> {
    if corner.method != Method::Direct {
        bail!("corner {} is fitted, and the fit is not built yet", corner.name);
    }
    let (mut slews, mut loads) = direct_grid(context.config, context.kit, &plan.config, &corner.name)?;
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
        if !wanted.is_empty() {
            let name = format!("{}__{}__pass{pass}", plan.config.name, corner.name);
            simulate(context, plan, &corner.process, &name, &wanted, load_scale, worker, &mut known, &mut record)?;
        }

        // centres against bilinear interpolation of their four corners
        let last = pass == refine.passes;
        let mut new_slews = Vec::new();
        let mut new_loads = Vec::new();
        let mut outside_count = 0;
        let centre_count = centres.len();
        for (condition, row, column) in centres {
            let slew = table::midpoint(&slews, row);
            let load = table::midpoint(&loads, column);
            let corners = [
                &known[&key(condition, slews[row], loads[column])],
                &known[&key(condition, slews[row], loads[column + 1])],
                &known[&key(condition, slews[row + 1], loads[column])],
                &known[&key(condition, slews[row + 1], loads[column + 1])],
            ];
            let centre = &known[&key(condition, slew, load)];
            for (index, arc) in plan.arcs.iter().enumerate() {
                for figure in 0..4 {
                    let simulated = figures(&centre[index])[figure].1;
                    let interpolated = corners.iter().map(|c| figures(&c[index])[figure].1).sum::<f64>() / 4.0;
                    let (percent, picoseconds) = if last { (refine.miss_percent, refine.miss_picoseconds) } else { (refine.percent, refine.picoseconds) };
                    if table::outside(simulated, interpolated, percent, picoseconds) {
                        outside_count += 1;
                        if last {
                            let (relative, absolute) = table::error(simulated, interpolated);
                            record.misses.push(Miss {
                                cell: plan.config.name.clone(),
                                arc: arc_label(arc),
                                corner: corner.name.clone(),
                                what: format!(
                                    "{} between grid points at slew {slew:.4} ns, load {load:.5} pF ({} V, {} C): interpolation off by {:.1}% and {:.2} ps",
                                    figures(&centre[index])[figure].0,
                                    condition.voltage,
                                    condition.temperature,
                                    relative * 100.0,
                                    absolute
                                ),
                            });
                        } else {
                            // split the axis that bends most here, or both where they bend alike
                            let along = |slew_axis: bool, fixed: f64| -> f64 {
                                let (axis, values): (&Vec<f64>, Vec<f64>) = if slew_axis {
                                    (&slews, slews.iter().map(|s| figures(&known[&key(condition, *s, fixed)][index])[figure].1).collect())
                                } else {
                                    (&loads, loads.iter().map(|l| figures(&known[&key(condition, fixed, *l)][index])[figure].1).collect())
                                };
                                table::curvature_error(axis, &values, if slew_axis { row } else { column })
                            };
                            let slew_error = along(true, loads[column]).max(along(true, loads[column + 1]));
                            let load_error = along(false, slews[row]).max(along(false, slews[row + 1]));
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
    for (index, arc) in plan.arcs.iter().enumerate() {
        let mut columns: [Vec<f64>; 4] = Default::default();
        for &slew in &slews {
            for &load in &loads {
                let point = known[&key(own, slew, load)][index];
                for (figure, (_, value)) in figures(&point).iter().enumerate() {
                    columns[figure].push(*value);
                }
            }
        }
        let [cell_rise, cell_fall, rise_transition, fall_transition] = columns.map(|values| Table::new(slews.clone(), loads.clone(), values).unwrap());
        let missed = record.misses.iter().any(|miss| miss.arc == arc_label(arc));
        if !missed {
            record.arcs.push(ArcTables { arc: arc.clone(), cell_rise, cell_fall, rise_transition, fall_transition });
        }
    }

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
