// Characterise: plan the decks of each cell and corner, run them, refine each table pair, build tables

use crate::config::{CellConfig, Config, FitGrid, Index, Method, Netlist, OperatingCondition};
use crate::fit;
use crate::deck::{Condition, DeckInput, Instance, Job, Point};
use crate::kit::{Kit, KitCell, Thresholds};
use crate::logic::{self, Arc, Expr, Kind};
use crate::measure::{EdgePoint, disable_point, edge_point};
use crate::netlist::CellNetlist;
use crate::spice::{Runner, Session};
use crate::range;
use crate::refine;
use crate::table::{self, SlewAxis, Table};
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::collections::{BTreeMap, BTreeSet};

/// One cell ready to simulate: its netlist, pins and arcs.
#[derive(Debug, Clone)]
pub struct CellPlan {
    pub config: CellConfig,
    pub netlist: CellNetlist,
    pub function: BTreeMap<String, String>,
    /// the kit's `three_state` of each three-state output (true where the driver is off)
    pub three_state: BTreeMap<String, String>,
    pub arcs: Vec<Arc>,
    pub area: f64,
    pub notes: Vec<String>,
    /// (related pin, pin) with several arcs, which the kit writes as one arc with no `when`
    pub kit_unconditioned: Vec<(String, String)>,
}

/// Liberty's `timing_type` of a written arc.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Timing {
    Combinational,
    ThreeStateEnable,
    /// from 0 to off
    ThreeStateDisableRise,
    /// from 1 to off
    ThreeStateDisableFall,
}

impl Timing {
    pub fn liberty(self) -> &'static str {
        match self {
            Timing::Combinational => "combinational",
            Timing::ThreeStateEnable => "three_state_enable",
            Timing::ThreeStateDisableRise => "three_state_disable_rise",
            Timing::ThreeStateDisableFall => "three_state_disable_fall",
        }
    }

    fn of(kind: Kind) -> Timing {
        match kind {
            Kind::Combinational => Timing::Combinational,
            Kind::Enable { .. } => Timing::ThreeStateEnable,
            Kind::Disable { output_rises: true } => Timing::ThreeStateDisableRise,
            Kind::Disable { output_rises: false } => Timing::ThreeStateDisableFall,
        }
    }

    pub fn disable(self) -> bool {
        matches!(self, Timing::ThreeStateDisableRise | Timing::ThreeStateDisableFall)
    }
}

/// The tables of one written arc. A disable arc has the delay of its one edge and no transition
/// table: its output is held by an ideal source in the bench, and the writer gives it a scalar zero.
#[derive(Debug, Clone)]
pub struct ArcTables {
    pub arc: Arc,
    pub sense: logic::Sense,
    pub timing: Timing,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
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

    /// A miss list as `line` writes it; a line without its four fields is an error.
    pub fn parse_list(text: &str, source: &str) -> Result<Vec<Miss>> {
        let mut misses = Vec::new();
        for (number, line) in text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty()) {
            let fields: Vec<&str> = line.splitn(4, "  ").collect();
            let [cell, arc, corner, what] = fields.as_slice() else {
                bail!("{source}:{}: \"{line}\" is not a miss (cell, arc, corner and what, two spaces apart)", number + 1);
            };
            misses.push(Miss { cell: cell.to_string(), arc: arc.to_string(), corner: corner.to_string(), what: what.to_string() });
        }
        Ok(misses)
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
    /// ngspice processes started, each a model load
    pub processes: usize,
    pub analysis_seconds: f64,
    pub elapsed_seconds: f64,
    /// the share of elapsed_seconds spent loading the netlist and models
    pub load_seconds: f64,
    pub kit_grid: (Vec<f64>, Vec<f64>),
    /// one line a pass of grid refinement, and the final grids
    pub refinement: Vec<String>,
    /// instance jobs simulated, one edge of one arc at one point each
    pub simulated_points: usize,
    /// the tables of every written arc's output edges, for the fit
    pub units: Vec<UnitRecord>,
    /// a fitted corner whose pin capacitance misses leaves the cell out of its file
    pub left_out: bool,
    /// the last slew of the written tables, the input pins' max_transition
    pub range: f64,
    /// every centre that missed after the last pass, at the corner and at the slowest node, with
    /// its slew, so that a fitted corner leaves the arc out only where its range holds the point
    pub anchor_misses: Vec<(Miss, f64)>,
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
    let mut three_state = BTreeMap::new();
    let mut arcs = Vec::new();
    for output in &cell.outputs {
        let pin = kit_cell.pins.iter().find(|p| &p.name == output).unwrap();
        let text = pin.function.clone().with_context(|| format!("cell {}: output {output} has no function in the kit", cell.name))?;
        let expr = Expr::parse(&text).with_context(|| format!("cell {} pin {output}", cell.name))?;
        function.insert(output.clone(), text);
        let off = match &pin.three_state {
            Some(text) => {
                three_state.insert(output.clone(), text.clone());
                Some(Expr::parse(text).with_context(|| format!("cell {} pin {output} three_state", cell.name))?)
            }
            None => None,
        };
        for related in &cell.inputs {
            let users: Vec<_> = config.arc.iter().filter(|a| a.cell == cell.name && &a.related_pin == related && &a.pin == output).collect();
            if !users.is_empty() && off.is_some() {
                bail!("cell {}: user arcs on the three-state output {output} are not supported", cell.name);
            }
            if users.is_empty() {
                arcs.extend(logic::discover(&cell.inputs, output, &expr, off.as_ref(), related)?);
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
        .filter(|(related, pin)| arcs.iter().filter(|arc| &arc.related_pin == related && &arc.pin == pin).count() > 1)
        .cloned()
        .collect();
    let area = kit.area(&cell.name)?;
    Ok(CellPlan { config: cell.clone(), netlist, function, three_state, arcs, area, notes, kit_unconditioned })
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

fn key(condition: Condition, slew: f64, load: f64) -> PointKey {
    (condition.voltage.to_bits(), condition.temperature.to_bits(), slew.to_bits(), load.to_bits())
}

/// Loading the models costs as much transient analysis as this many device-slots (one device line
/// of an instance in one transient slot of a circuit of that instance alone): 0.3 s of loading
/// against 2.5 ms a device and slot. The load is that of a deck of hdll a21oi_2 from the section
/// file of the kit's tt section (0.25 and 0.31 s, where the kit's whole library took 6.0 and 8.4 s);
/// the time a device and slot is from sixteen decks of one instance of hdll a21oi_2 and ebufn_2 at
/// five fit nodes run one after another on one core.
const LOAD_COST: usize = 120;

/// The first pass of a direct corner splits its instances at a third of a model load, because the
/// passes after it run more jobs again in the same sessions (hdll a21oi_2 at tt_025C_1v80 ran 2,220
/// of its 11,054 jobs in the first pass, and ebufn_2 at ss_n40C_1v44 about 500 of its 660).
const FIRST_PASS_COST: usize = LOAD_COST / 3;

/// A point of one condition, as exact bits: supply, temperature, slew and load.
pub(crate) type PointKey = (u64, u64, u64, u64);

pub(crate) type Known = BTreeMap<(Instance, PointKey), EdgePoint>;

/// Device lines of a cell's netlist, which set the cost of each of its instances in a slot.
pub fn devices(netlist: &CellNetlist) -> usize {
    netlist.text.lines().filter(|line| line.trim_start().starts_with(['X', 'x', 'M', 'm'])).count().max(1)
}

/// What one group of jobs gave: the figures, and the decks that ran or came from the cache.
#[derive(Default)]
struct Simulated {
    known: Known,
    /// jobs that still failed, with the reason of the first
    failed: Vec<Job>,
    reason: Option<String>,
    decks: Vec<String>,
    cached_decks: usize,
    /// ngspice processes started, each a model load
    processes: usize,
    analysis_seconds: f64,
    elapsed_seconds: f64,
    load_seconds: f64,
}

impl Simulated {
    fn count(&mut self, name: &str, result: &crate::spice::DeckResult, cached: bool) {
        if cached {
            self.cached_decks += 1;
        } else {
            self.decks.push(name.to_string());
        }
        if result.load_seconds > 0.0 {
            self.processes += 1;
        }
        self.analysis_seconds += result.analysis_seconds;
        self.elapsed_seconds += result.elapsed_seconds;
        self.load_seconds += result.load_seconds;
    }
}

/// Runs one deck in a process of its own, or takes it from the cache where the run may not
/// simulate, and counts it. The seconds are those of the run that made the entry, so a cell costs
/// the same from the cache.
fn run_deck(context: &RunContext, name: &str, text: &str, slots: usize, instances: usize, worker: usize, record: &mut Simulated) -> Result<crate::spice::DeckResult> {
    let (result, cached) = if context.cache_only {
        let key = context.runner.key(text)?;
        let result = context.runner.cached(&key)?.with_context(|| format!("deck {name} is not in the cache; run kiln char first"))?;
        (result, true)
    } else {
        context.runner.run(name, text, slots, instances, worker)?
    };
    record.count(name, &result, cached);
    Ok(result)
}

/// Runs one batch of a session, or takes it from the cache where the run may not simulate, and counts it.
fn run_batch(context: &RunContext, session: &mut Session, name: &str, deck: &crate::deck::Deck, worker: usize, record: &mut Simulated) -> Result<crate::spice::DeckResult> {
    let (slots, instances) = (deck.slots.len(), deck.instances.len());
    let (result, cached) = if context.cache_only {
        (context.runner.cached_batch(session, name, &deck.control, slots, instances)?, true)
    } else {
        context.runner.run_batch(session, name, &deck.control, slots, instances, worker)?
    };
    record.count(name, &result, cached);
    if result.points.len() != slots || result.points.iter().any(|slot| slot.len() != instances) {
        bail!("deck {name}: the result does not have the deck's slots and instances");
    }
    Ok(result)
}

/// The figures of one job from its measures.
fn measured(input: &DeckInput, job: &Job, measures: &crate::spice::Measures) -> Result<EdgePoint> {
    let cell = &input.cells[job.instance.cell];
    let arc = &cell.arcs[job.instance.arc];
    let output_rises = arc.output_rises(job.instance.input_rises).context("an input edge that does not exercise its arc")?;
    match arc.kind {
        Kind::Disable { .. } => disable_point(measures, job.point.condition.voltage),
        _ => edge_point(measures, output_rises, job.point.condition.voltage, input.thresholds),
    }
}

/// One failed job, as the error names it.
fn failed_job(input: &DeckInput, job: &Job, error: &anyhow::Error) -> String {
    let cell = &input.cells[job.instance.cell];
    let edge = if job.instance.input_rises { "rising" } else { "falling" };
    format!("{} {} input {edge}, slew {} ns, load {} pF: {error:#}", cell.name, arc_label(&cell.arcs[job.instance.arc]), job.point.slew, job.point.load)
}

/// Runs jobs as batches of one session, each job that fails again with its settle window doubled,
/// a limited number of times. The jobs that still fail are returned, not raised, so that the caller
/// can tell whose table stops.
fn simulate(context: &RunContext, input: &DeckInput, session: &mut Session, instances: &[Instance], voltage: f64, name: &str, jobs: &[Job], retries: usize) -> Result<Simulated> {
    let worker = rayon::current_thread_index().unwrap_or(0);
    let input = DeckInput { title: session.name.clone(), ..input.clone() };
    let mut record = Simulated::default();
    let mut pending: Vec<Job> = jobs.to_vec();
    let mut attempt = 0;
    while !pending.is_empty() {
        let deck_name = if attempt == 0 { name.to_string() } else { format!("{name}_retry{attempt}") };
        let deck = crate::deck::render(&input, instances, voltage, &pending)?;
        if deck.circuit != session.circuit() {
            bail!("deck {deck_name}: its circuit is not the one its session loaded");
        }
        let result = run_batch(context, session, &deck_name, &deck, worker, &mut record)?;
        let mut failed = Vec::new();
        let mut reasons = Vec::new();
        for (slot, measures) in deck.slots.iter().zip(&result.points) {
            for (index, measures) in slot.iter().zip(measures) {
                let Some(index) = index else { continue };
                let job = pending[*index];
                match measured(&input, &job, measures) {
                    Ok(value) => {
                        record.known.insert((job.instance, key(job.point.condition, job.point.slew, job.point.load)), value);
                    }
                    Err(error) => {
                        reasons.push(format!("deck {deck_name}: {}", failed_job(&input, &job, &error)));
                        failed.push(crate::deck::retry(&job));
                    }
                }
            }
        }
        if !failed.is_empty() && attempt >= retries {
            record.failed = failed;
            record.reason = reasons.into_iter().next();
            break;
        }
        pending = failed;
        attempt += 1;
    }
    Ok(record)
}

/// The jobs of one cell that failed after every retry stop its table.
fn fail_on(record: &Simulated) -> Result<()> {
    if !record.failed.is_empty() {
        bail!("{} jobs still fail after every retry, last {}", record.failed.len(), record.reason.as_deref().unwrap_or("with no reason"));
    }
    Ok(())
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

/// One timing group to write: a side state, or the slowest of several where no `when` is written.
#[derive(Debug, Clone)]
pub struct WrittenArc {
    pub arc: Arc,
    pub sense: logic::Sense,
    pub timing: Timing,
    pub states: Vec<usize>,
}

impl WrittenArc {
    /// The arc's label, with the sense or the timing type where no `when` tells two arcs of one
    /// pin pair apart.
    pub fn label(&self) -> String {
        match (self.timing, &self.arc.when) {
            (Timing::Combinational, Some(_)) => arc_label(&self.arc),
            (Timing::Combinational, None) => format!("{}->{}:{}", self.arc.related_pin, self.arc.pin, self.sense.liberty()),
            (timing, _) => format!("{}->{}:{}", self.arc.related_pin, self.arc.pin, timing.liberty()),
        }
    }
}

/// The timing groups of a cell: one a side state, and, where the configuration asks for unconditioned
/// arcs or the kit ships one for a pin pair, one with no `when` for each timing sense of that pair,
/// whose entries are those of its slowest state. Senses are kept apart, as the kit keeps them, because
/// the states of the two senses of xor2_1 cross in delay where their transitions differ by 76%, and a
/// table that jumps there cannot be interpolated.
///
/// The enable arcs of a three-state output are written as one `three_state_enable` group, whose
/// cell_rise comes from the state that drives 1 and cell_fall from the one that drives 0, as the hd
/// kit writes them. The disable arcs are written as a `three_state_disable_rise` group (0 to off)
/// and a `three_state_disable_fall` group (1 to off), as the hdll kit writes them, so that one edge
/// that misses leaves the other in the file. The 1 to off delay of ebufn_2 steps with slew where the
/// driver's current hovers near 10% as the input ramp ends, and is left out at every direct corner.
pub fn written_arcs(plan: &CellPlan) -> Vec<WrittenArc> {
    let mut written = Vec::new();
    let combinational = |index: &usize| plan.arcs[*index].kind == Kind::Combinational;
    if !plan.config.unconditioned {
        for (index, arc) in plan.arcs.iter().enumerate().filter(|(index, _)| combinational(index)) {
            written.push(WrittenArc { arc: arc.clone(), sense: arc.sense(), timing: Timing::Combinational, states: vec![index] });
        }
    }
    for (related, pin) in logic::pin_pairs(&plan.arcs) {
        let pair: Vec<usize> = (0..plan.arcs.len()).filter(|&i| plan.arcs[i].related_pin == related && plan.arcs[i].pin == pin).collect();
        for timing in [Timing::ThreeStateEnable, Timing::ThreeStateDisableRise, Timing::ThreeStateDisableFall] {
            let same: Vec<usize> = pair.iter().copied().filter(|&i| Timing::of(plan.arcs[i].kind) == timing).collect();
            let Some(&first) = same.first() else { continue };
            // a disable group of one state keeps that state's when, as the hdll kit writes it
            let arc = match (timing.disable(), same.len()) {
                (true, 1) => plan.arcs[first].clone(),
                _ => Arc { when: None, side: Vec::new(), ..plan.arcs[first].clone() },
            };
            written.push(WrittenArc { arc, sense: plan.arcs[first].sense(), timing, states: same });
        }
        let states: Vec<usize> = pair.into_iter().filter(combinational).collect();
        if states.is_empty() {
            continue;
        }
        let kit_ships = plan.kit_unconditioned.iter().any(|(r, p)| r == related && p == pin);
        if !(plan.config.unconditioned || (kit_ships && states.len() > 1)) {
            continue;
        }
        for positive in [true, false] {
            let same: Vec<usize> = states.iter().copied().filter(|&i| plan.arcs[i].positive == positive).collect();
            let Some(&first) = same.first() else { continue };
            let arc = Arc { when: None, side: Vec::new(), ..plan.arcs[first].clone() };
            written.push(WrittenArc { arc, sense: plan.arcs[first].sense(), timing: Timing::Combinational, states: same });
        }
    }
    written
}

/// The delay and transition tables of one output edge, refined on their own grid.
#[derive(Debug, Clone)]
struct Unit {
    written: usize,
    output_rises: bool,
    instances: Vec<Instance>,
    slews: Vec<f64>,
    loads: Vec<f64>,
    checked: BTreeSet<PointKey>,
    /// the grid as simulated in the pass before, whose cells hold every point added since
    previous: Option<(Vec<f64>, Vec<f64>)>,
}

/// The end of the settle window of a point inside a simulated grid cell, from its four corners: the
/// latest output crossing plus five of the slowest 20 to 80% times and 50 ps. An exponential edge is
/// within 1% of its rail 2.8 of its 20 to 80% times after the crossing.
fn settle_end(known: &Known, instance: Instance, condition: Condition, grid: &(Vec<f64>, Vec<f64>), slew: f64, load: f64, thresholds: &Thresholds) -> Option<f64> {
    let bracket = |axis: &[f64], x: f64| -> Option<(f64, f64)> {
        let upper = axis.iter().position(|&v| v >= x)?;
        let lower = axis.iter().rposition(|&v| v <= x)?;
        Some((axis[lower], axis[upper]))
    };
    let (slews, loads) = (bracket(&grid.0, slew)?, bracket(&grid.1, load)?);
    let mut latest: f64 = 0.0;
    let mut slowest: f64 = 0.0;
    for s in [slews.0, slews.1] {
        for l in [loads.0, loads.1] {
            let value = known.get(&(instance, key(condition, s, l)))?;
            latest = latest.max(value.delay);
            slowest = slowest.max(value.transition * thresholds.slew_derate);
        }
    }
    let ramp = crate::deck::full_ramp(slew, thresholds);
    Some(crate::deck::FIRST + 0.5 * ramp + (latest + 5.0 * slowest) * 1e-9 + 0.05e-9)
}

impl Unit {
    fn figures(&self) -> [&'static str; 2] {
        if self.output_rises { ["cell_rise", "rise_transition"] } else { ["cell_fall", "fall_transition"] }
    }

    /// Delay and transition on this unit's grid at one condition, the slowest state at every entry.
    fn tables(&self, known: &Known, condition: Condition) -> Result<[Table; 2]> {
        let mut delays = Vec::new();
        let mut transitions = Vec::new();
        for instance in &self.instances {
            let mut delay = Vec::with_capacity(self.slews.len() * self.loads.len());
            let mut transition = Vec::with_capacity(delay.capacity());
            for &slew in &self.slews {
                for &load in &self.loads {
                    let value = known.get(&(*instance, key(condition, slew, load))).context("a grid point was not simulated")?;
                    delay.push(value.delay);
                    transition.push(value.transition);
                }
            }
            delays.push(Table::new(self.slews.clone(), self.loads.clone(), delay)?);
            transitions.push(Table::new(self.slews.clone(), self.loads.clone(), transition)?);
        }
        let (delay, transition) = table::slowest(&delays.iter().collect::<Vec<_>>(), &transitions.iter().collect::<Vec<_>>())?;
        Ok([delay, transition])
    }

    fn at(&self, known: &Known, point: PointKey) -> Result<[f64; 2]> {
        slowest_at(&self.instances, known, point)
    }
}

/// The slowest state at one point: its delay and its transition.
fn slowest_at(instances: &[Instance], known: &Known, point: PointKey) -> Result<[f64; 2]> {
    let values = instances
        .iter()
        .map(|instance| known.get(&(*instance, point)).copied().context("a centre was not simulated"))
        .collect::<Result<Vec<EdgePoint>>>()?;
    let best = table::slowest_state(&values.iter().map(|v| v.delay).collect::<Vec<_>>()).context("a table with no state")?;
    Ok([values[best].delay, values[best].transition])
}

/// The refined tables of one output edge of a written arc, kept for the fit and its held-out check.
#[derive(Debug, Clone)]
pub struct UnitRecord {
    pub written: usize,
    pub label: String,
    pub output_rises: bool,
    pub disable: bool,
    pub instances: Vec<Instance>,
    /// delay and transition at the corner
    pub own: [Table; 2],
    /// the same at the slowest fit node, where the corner is the header corner of a fit
    pub node: Option<[Table; 2]>,
    /// the centres that refinement simulated at the corner, slew and load
    pub centres: Vec<(f64, f64)>,
}

pub fn condition_of(corner: &OperatingCondition) -> Condition {
    Condition { voltage: corner.voltage, temperature: corner.temperature }
}

/// The lowest supply and temperature of a fit, its slowest node.
pub fn slowest_node(fit: &FitGrid) -> Result<Condition> {
    let voltage = fit.voltage.iter().cloned().fold(f64::INFINITY, f64::min);
    let temperature = fit.temperature.iter().cloned().fold(f64::INFINITY, f64::min);
    if !voltage.is_finite() || !temperature.is_finite() {
        bail!("the fit has no supply or no temperature");
    }
    Ok(Condition { voltage, temperature })
}

/// The header corner, where it anchors a fit of its process.
pub fn fit_header<'a>(config: &'a Config) -> Option<(&'a OperatingCondition, &'a FitGrid)> {
    let header = config.operating_conditions.iter().find(|c| c.name == config.library.header_corner && c.method == Method::Direct)?;
    Some((header, config.fit.get(&header.process)?))
}

/// The node grid of a cell: the kit's grid at the header corner, extended in slew by the slews of
/// the kit's grid at the fit's slew corner above its last and by 2.5 and 3.5 ns, which the
/// low-supply nodes and the slower fitted corners need.
pub fn node_grid(config: &Config, kit: &Kit, cell: &CellConfig) -> Result<(Vec<f64>, Vec<f64>)> {
    let (header, fit) = fit_header(config).context("the header corner is not a direct corner with a fit of its process")?;
    let (slews, loads) = direct_grid(config, kit, cell, header)?;
    if slews.is_empty() {
        bail!("empty slew index");
    }
    let corner = kit.corner(&fit.slew_corner, std::slice::from_ref(&cell.name)).with_context(|| format!("fit.{}.slew_corner", header.process))?;
    let output = &cell.outputs[0];
    let (other, _) = corner.cells[&cell.name].grids.get(output).with_context(|| format!("kit has no delay table on {} {output} at {}", cell.name, fit.slew_corner))?;
    Ok((range::extended_slews(&slews, other), loads))
}

impl CellCorner {
    pub(crate) fn empty(plan: &CellPlan, corner: &OperatingCondition, kit_grid: (Vec<f64>, Vec<f64>)) -> CellCorner {
        let range = kit_grid.0.last().copied().unwrap_or(f64::NAN);
        CellCorner {
            cell: plan.config.name.clone(),
            corner: corner.clone(),
            arcs: Vec::new(),
            capacitance: BTreeMap::new(),
            misses: Vec::new(),
            decks: Vec::new(),
            cached_decks: 0,
            processes: 0,
            analysis_seconds: 0.0,
            elapsed_seconds: 0.0,
            load_seconds: 0.0,
            kit_grid,
            refinement: Vec::new(),
            simulated_points: 0,
            range,
            units: Vec::new(),
            left_out: false,
            anchor_misses: Vec::new(),
        }
    }
}

/// One unit a written arc and output edge, on a grid; a disable arc times one edge, at the first
/// and last load only, because its output is held by an ideal source and the load cannot enter.
fn build_units(plan: &CellPlan, written: &[WrittenArc], grid: &(Vec<f64>, Vec<f64>)) -> Result<Vec<Unit>> {
    let mut units = Vec::new();
    for (index, output_rises, instances) in unit_instances(plan, written)? {
        let loads = if written[index].timing.disable() { vec![grid.1[0], grid.1[grid.1.len() - 1]] } else { grid.1.clone() };
        units.push(Unit { written: index, output_rises, instances, slews: grid.0.clone(), loads, checked: BTreeSet::new(), previous: None });
    }
    Ok(units)
}

/// The instances of every output edge of the written arcs, in the order of the units: (written
/// arc, output rises, instances). A disable arc has its one edge only.
pub(crate) fn unit_instances(plan: &CellPlan, written: &[WrittenArc]) -> Result<Vec<(usize, bool, Vec<Instance>)>> {
    let mut units = Vec::new();
    for (index, arc) in written.iter().enumerate() {
        for output_rises in [true, false] {
            let mut instances = Vec::new();
            for &state in &arc.states {
                for input_rises in [true, false] {
                    if plan.arcs[state].output_rises(input_rises) == Some(output_rises) {
                        instances.push(Instance { cell: 0, arc: state, input_rises });
                    }
                }
            }
            if instances.is_empty() {
                if arc.timing.disable() {
                    continue;
                }
                bail!("cell {}: {} has no state that gives a {} output", plan.config.name, arc.label(), if output_rises { "rising" } else { "falling" });
            }
            units.push((index, output_rises, instances));
        }
    }
    Ok(units)
}

/// The live sessions of one cell and corner, with the instances of their circuits, each named by
/// the stem and a number.
pub(crate) struct Sessions {
    stem: String,
    live: Vec<(Vec<Instance>, Session)>,
    started: usize,
}

impl Sessions {
    pub(crate) fn new(plan: &CellPlan, corner: &OperatingCondition) -> Sessions {
        Sessions { stem: format!("{}__{}", plan.config.name, corner.name), live: Vec::new(), started: 0 }
    }

    pub(crate) fn close(self) -> Result<()> {
        for (_, session) in self.live {
            session.close()?;
        }
        Ok(())
    }
}

/// The deck input of one cell.
pub(crate) fn cell_input<'a>(context: &'a RunContext, plan: &'a CellPlan, corner: &OperatingCondition, load_scale: f64, output_capacitance: &'a [(String, Condition, f64)]) -> DeckInput<'a> {
    DeckInput {
        title: String::new(),
        models: crate::spice::section_file(&corner.process),
        section: corner.process.clone(),
        thresholds: context.thresholds,
        max_step_ps: context.config.simulation.max_step_ps,
        corner: corner.name.clone(),
        cells: vec![crate::deck::DeckCell { name: plan.config.name.clone(), netlist: &plan.netlist, arcs: &plan.arcs, load_scale, output_capacitance }],
    }
}

/// Adds what a group of jobs cost to a cell's record.
fn add_record(record: &mut CellCorner, simulated: &Simulated) {
    record.decks.extend(simulated.decks.iter().cloned());
    record.cached_decks += simulated.cached_decks;
    record.processes += simulated.processes;
    record.analysis_seconds += simulated.analysis_seconds;
    record.elapsed_seconds += simulated.elapsed_seconds;
    record.load_seconds += simulated.load_seconds;
}

/// Where each group of a pass runs: the jobs given to each live session (by the instances of its
/// circuit, in order), and the groups that need a new session. A group runs in the live session
/// whose circuit holds all its instances and idles least, where that idling costs no more than a
/// model load, or else each of its instances runs in the smallest live session that holds it, and
/// the instances that no live session holds go to a new session of their own. Splitting an instance
/// off into a new session where its old one idles more than a load did not pay: hd buf_1's fit
/// nodes took 111 s of ngspice in two new sessions against 42 s in the one of its header corner.
fn assign(groups: Vec<Vec<Job>>, live: &[Vec<Instance>], size: &dyn Fn(&Instance) -> usize) -> (Vec<Vec<Job>>, Vec<Vec<Job>>) {
    let weight = |held: &[Instance]| held.iter().map(size).sum::<usize>();
    let slots = |jobs: &[Job], members: &[Instance]| -> usize {
        crate::deck::distinct(jobs.iter().map(|job| job.point.condition))
            .iter()
            .map(|condition| members.iter().map(|m| jobs.iter().filter(|job| job.instance == *m && job.point.condition == *condition).count()).max().unwrap_or(0))
            .sum()
    };
    let mut given: Vec<Vec<Job>> = vec![Vec::new(); live.len()];
    let mut new = Vec::new();
    for group in groups {
        let members = crate::deck::distinct(group.iter().map(|job| job.instance));
        let idle = |held: &[Instance], members: &[Instance]| slots(&group, members) * (weight(held) - weight(members));
        let whole = live
            .iter()
            .enumerate()
            .filter(|(_, held)| members.iter().all(|m| held.contains(m)))
            .map(|(index, held)| (index, idle(held, &members)))
            .min_by_key(|&(_, idle)| idle);
        if let Some((index, cost)) = whole
            && cost <= LOAD_COST
        {
            given[index].extend(&group);
            continue;
        }
        let mut left = Vec::new();
        for member in &members {
            let place = live.iter().enumerate().filter(|(_, held)| held.contains(member)).min_by_key(|(_, held)| weight(held)).map(|(index, _)| index);
            match place {
                Some(index) => given[index].extend(group.iter().filter(|job| job.instance == *member)),
                None => left.extend(group.iter().filter(|job| job.instance == *member)),
            }
        }
        if !left.is_empty() {
            new.push(left);
        }
    }
    (given, new)
}

/// Runs the jobs of one pass of one cell: split into groups by `deck::groups`, with `split` as the
/// model load, and placed by `assign`. Sessions run side by side, one batch each, and are all kept
/// for the next pass of the cell.
pub(crate) fn run_pass(context: &RunContext, input: &DeckInput, sessions: &mut Sessions, name: &str, jobs: &[Job], split: usize, record: &mut CellCorner) -> Result<Known> {
    let sizes: Vec<usize> = input.cells.iter().map(|cell| devices(cell.netlist)).collect();
    let size = |instance: &Instance| sizes[instance.cell];
    let live: Vec<Vec<Instance>> = sessions.live.iter().map(|(held, _)| held.clone()).collect();
    let (given, new) = assign(crate::deck::groups(jobs, &size, split), &live, &size);
    let mut pool: Vec<(Vec<Instance>, Session, Vec<Job>)> = std::mem::take(&mut sessions.live).into_iter().zip(given).map(|((held, session), jobs)| (held, session, jobs)).collect();
    for group in new {
        let mut members = crate::deck::distinct(group.iter().map(|job| job.instance));
        members.sort();
        let title = format!("{}_s{}", sessions.stem, sessions.started);
        sessions.started += 1;
        let voltage = group[0].point.condition.voltage;
        let circuit = crate::deck::circuit(&DeckInput { title: title.clone(), ..input.clone() }, &members, voltage)?;
        pool.push((members, Session::new(&title, circuit, voltage), group));
    }

    let names: Vec<String> = (0..pool.len()).map(|index| format!("{name}_{}", pool[..index].iter().filter(|(_, _, jobs)| !jobs.is_empty()).count())).collect();
    let results: Vec<Option<Result<Simulated>>> = pool
        .par_iter_mut()
        .zip(names.par_iter())
        .map(|((held, session, group), name)| {
            if group.is_empty() {
                return None;
            }
            let voltage = session.voltage;
            Some(simulate(context, input, session, held, voltage, name, group, context.config.simulation.retries))
        })
        .collect();
    let mut known = Known::new();
    let mut first_error = None;
    for ((held, session, group), result) in pool.into_iter().zip(results) {
        sessions.live.push((held, session));
        let Some(result) = result else { continue };
        match result.and_then(|simulated| fail_on(&simulated).map(|()| simulated)) {
            Ok(simulated) => {
                add_record(record, &simulated);
                record.simulated_points += group.len();
                known.extend(simulated.known);
            }
            Err(error) => {
                first_error.get_or_insert(error);
            }
        }
    }
    match first_error {
        Some(error) => Err(error),
        None => Ok(known),
    }
}

/// The written arcs from the tables of their units, leaving out the labels given.
fn arc_tables(plan: &CellPlan, written: &[WrittenArc], units: &[(usize, bool, [Table; 2])], left_out: &[String]) -> Result<Vec<ArcTables>> {
    let mut arcs = Vec::new();
    for (index, arc) in written.iter().enumerate() {
        let label = arc.label();
        if left_out.contains(&label) {
            continue;
        }
        let edge = |rises: bool| units.iter().find(|(written, output_rises, _)| *written == index && *output_rises == rises).map(|(_, _, tables)| tables.clone());
        let (rise, fall) = (edge(true), edge(false));
        if rise.is_none() && fall.is_none() {
            bail!("cell {}: {} has no tables", plan.config.name, label);
        }
        let (cell_rise, rise_transition) = rise.map(|[delay, transition]| (delay, transition)).unzip();
        let (cell_fall, fall_transition) = fall.map(|[delay, transition]| (delay, transition)).unzip();
        let (rise_transition, fall_transition) = if arc.timing.disable() { (None, None) } else { (rise_transition, fall_transition) };
        arcs.push(ArcTables { arc: arc.arc.clone(), sense: arc.sense, timing: arc.timing, cell_rise, cell_fall, rise_transition, fall_transition });
    }
    Ok(arcs)
}

/// The point at which pin capacitance is measured: the middle slew and load of the kit grid; a
/// disable arc runs at its first load, which does not enter.
fn capacitance_point(kit_grid: &(Vec<f64>, Vec<f64>), arc: &Arc) -> (f64, f64) {
    let slew = kit_grid.0[kit_grid.0.len() / 2];
    match arc.kind {
        Kind::Disable { .. } => (slew, kit_grid.1[0]),
        _ => (slew, kit_grid.1[kit_grid.1.len() / 2]),
    }
}

/// Jobs at the capacitance point for every instance of the cell.
fn capacitance_jobs(plan: &CellPlan, kit_grid: &(Vec<f64>, Vec<f64>), condition: Condition) -> Vec<Job> {
    let mut jobs = Vec::new();
    for (state, arc) in plan.arcs.iter().enumerate() {
        for input_rises in [true, false] {
            if arc.output_rises(input_rises).is_some() {
                let (slew, load) = capacitance_point(kit_grid, arc);
                jobs.push(Job { instance: Instance { cell: 0, arc: state, input_rises }, point: Point { condition, slew, load, stretch: 1.0 }, end: None });
            }
        }
    }
    jobs
}

/// Pin capacitance at the capacitance point, averaged over the sensitising states of each edge.
fn pin_capacitance(plan: &CellPlan, known: &Known, condition: Condition, kit_grid: &(Vec<f64>, Vec<f64>)) -> Result<BTreeMap<String, (f64, f64)>> {
    let mut found = BTreeMap::new();
    for input in &plan.config.inputs {
        let mut means = [0.0, 0.0];
        for (mean, input_rises) in means.iter_mut().zip([true, false]) {
            let mut values = Vec::new();
            for (state, arc) in plan.arcs.iter().enumerate().filter(|(_, arc)| &arc.related_pin == input) {
                if arc.output_rises(input_rises).is_none() {
                    continue;
                }
                let (slew, load) = capacitance_point(kit_grid, arc);
                let point = known.get(&(Instance { cell: 0, arc: state, input_rises }, key(condition, slew, load))).context("the capacitance point was not simulated")?;
                values.push(point.capacitance);
            }
            if values.is_empty() {
                bail!("cell {}: input {input} has no arc for a {} edge, so its capacitance is not measured", plan.config.name, if input_rises { "rising" } else { "falling" });
            }
            *mean = values.iter().sum::<f64>() / values.len() as f64;
        }
        found.insert(input.clone(), (means[0], means[1]));
    }
    Ok(found)
}

/// Characterises one cell at one direct corner, refining each table pair on its own grid. The
/// header corner of a fit starts from the node grid, and is refined at the slowest node as well.
pub fn direct(context: &RunContext, plan: &CellPlan, corner: &OperatingCondition) -> Result<CellCorner> {
    let mut sessions = Sessions::new(plan, corner);
    let record = direct_in(context, plan, corner, None, &mut sessions);
    sessions.close()?;
    record
}

/// `direct`, with the sessions kept for the next step of the same cell. `refine_to` stops the
/// refinement of the header corner's extended grid at the longest range that a fitted corner of
/// the cell reaches: grid cells beyond it get no centre.
fn direct_in(context: &RunContext, plan: &CellPlan, corner: &OperatingCondition, refine_to: Option<f64>, sessions: &mut Sessions) -> Result<CellCorner> {
    if corner.method != Method::Direct {
        bail!("corner {} is fitted, not simulated", corner.name);
    }
    let kit_grid = direct_grid(context.config, context.kit, &plan.config, corner)?;
    let own = condition_of(corner);
    let mut conditions = vec![own];
    let grid = match fit_header(context.config) {
        Some((header, fit)) if header.name == corner.name => {
            if plan.config.fit_anchor {
                conditions.push(slowest_node(fit)?);
            }
            node_grid(context.config, context.kit, &plan.config)?
        }
        _ => kit_grid.clone(),
    };
    let load_scale = *grid.1.last().context("empty load index")?;

    let mut record = CellCorner::empty(plan, corner, kit_grid.clone());
    let written = written_arcs(plan);
    let output_capacitance = disabled_capacitance(context, plan, corner, &format!("{}__{}", plan.config.name, corner.name), &conditions, &kit_grid, &mut record)?;
    let mut units = build_units(plan, &written, &grid)?;
    let refine = &context.config.refine;
    let stem = format!("{}__{}", plan.config.name, corner.name);
    let input = cell_input(context, plan, corner, load_scale, &output_capacitance);
    let mut known = Known::new();
    for pass in 0..=refine.passes {
        // grid points and new centres of every table pair, at every condition
        let mut wanted: BTreeSet<(Instance, PointKey)> = BTreeSet::new();
        let mut jobs = Vec::new();
        let mut centres: Vec<Vec<(Condition, usize, usize)>> = vec![Vec::new(); units.len()];
        for (number, unit) in units.iter_mut().enumerate() {
            let mut points = Vec::new();
            for condition in &conditions {
                for &slew in &unit.slews {
                    for &load in &unit.loads {
                        points.push(Point { condition: *condition, slew, load, stretch: 1.0 });
                    }
                }
                for row in 0..unit.slews.len() - 1 {
                    if refine_to.is_some_and(|end| !range::holds(end, unit.slews[row + 1])) {
                        continue;
                    }
                    for column in 0..unit.loads.len() - 1 {
                        let (slew, load) = (table::midpoint(&unit.slews, row), table::midpoint(&unit.loads, column));
                        if unit.checked.insert(key(*condition, slew, load)) {
                            centres[number].push((*condition, row, column));
                            points.push(Point { condition: *condition, slew, load, stretch: 1.0 });
                        }
                    }
                }
            }
            for point in points {
                for instance in &unit.instances {
                    let entry = (*instance, key(point.condition, point.slew, point.load));
                    if !known.contains_key(&entry) && wanted.insert(entry) {
                        let end = unit
                            .previous
                            .as_ref()
                            .and_then(|grid| settle_end(&known, *instance, point.condition, grid, point.slew, point.load, context.thresholds));
                        jobs.push(Job { instance: *instance, point, end });
                    }
                }
            }
        }

        // every condition in sessions of its own, kept from pass to pass
        let name = format!("{stem}__pass{pass}");
        let split = if pass == 0 { FIRST_PASS_COST } else { LOAD_COST };
        let found = run_pass(context, &input, sessions, &name, &jobs, split, &mut record)?;
        known.extend(found);

        // centres against bilinear interpolation of their four corners
        let last = pass == refine.passes;
        let (percent, picoseconds) = if last { (refine.miss_percent, refine.miss_picoseconds) } else { (refine.percent, refine.picoseconds) };
        let mut outside_count = 0;
        let centre_count: usize = centres.iter().map(Vec::len).sum();
        let mut grown = 0;
        for (unit, centres) in units.iter_mut().zip(&centres) {
            let mut added: (Vec<f64>, Vec<f64>) = (Vec::new(), Vec::new());
            for condition in &conditions {
                let here = centres_of(centres, *condition);
                if here.is_empty() {
                    continue;
                }
                let mut tables = unit.tables(&known, *condition).with_context(|| format!("{} at {}", written[unit.written].label(), corner.name))?.to_vec();
                // a disable arc writes its delay only; the current's fall time just sizes the window
                let judged = if written[unit.written].timing.disable() { 1 } else { 2 };
                tables.truncate(judged);
                let mut list = Vec::new();
                for &&(_, row, column) in &here {
                    let point = key(*condition, table::midpoint(&unit.slews, row), table::midpoint(&unit.loads, column));
                    list.push(refine::Centre { row, column, simulated: unit.at(&known, point)?[..judged].to_vec() });
                }
                let split = refine::split(&tables, &list, percent, picoseconds);
                outside_count += split.outside.len();
                if last {
                    for outside in &split.outside {
                        let centre = &list[outside.centre];
                        let (slew, load) = (table::midpoint(&unit.slews, centre.row), table::midpoint(&unit.loads, centre.column));
                        let (relative, absolute) = table::error(outside.simulated, outside.interpolated);
                        // a miss at the fit node belongs to the fitted corners, not to this file, and
                        // one past this corner's own range only to the fitted corners whose range holds it
                        let place = if *condition == own { corner.name.clone() } else { node_name(&corner.process, *condition) };
                        let miss = Miss {
                            cell: plan.config.name.clone(),
                            arc: written[unit.written].label(),
                            corner: place,
                            what: format!(
                                "{} between grid points at slew {slew:.4} ns, load {load:.5} pF ({} V, {} C): interpolation off by {:.1}% and {:.2} ps",
                                unit.figures()[outside.table],
                                condition.voltage,
                                condition.temperature,
                                relative * 100.0,
                                absolute
                            ),
                        };
                        record.anchor_misses.push((miss.clone(), slew));
                        if *condition != own || range::holds(record.range, slew) {
                            record.misses.push(miss);
                        } else {
                            record.refinement.push(format!("{} {}, past the written range of {} ns", miss.arc, miss.what, record.range));
                        }
                    }
                } else {
                    added.0.extend(split.slews);
                    added.1.extend(split.loads);
                }
            }
            let size = unit.slews.len() * unit.loads.len();
            unit.previous = Some((unit.slews.clone(), unit.loads.clone()));
            for slew in added.0 {
                table::insert_sorted(&mut unit.slews, slew);
            }
            for load in added.1 {
                table::insert_sorted(&mut unit.loads, load);
            }
            if unit.slews.len() * unit.loads.len() != size {
                grown += 1;
            }
        }
        let entries: usize = units.iter().map(|u| u.slews.len() * u.loads.len()).sum();
        record.refinement.push(format!(
            "pass {pass}: {} jobs run, {centre_count} centres, {outside_count} figures outside {percent}% and {picoseconds} ps{}",
            jobs.len(),
            if last { String::new() } else { format!(", {grown} of {} tables grown, {entries} entries in all", units.len()) }
        ));
        if last || grown == 0 {
            break;
        }
    }
    let grids: Vec<String> = units
        .iter()
        .map(|u| format!("{} {}: {} by {}", written[u.written].label(), if u.output_rises { "rise" } else { "fall" }, u.slews.len(), u.loads.len()))
        .collect();
    record.refinement.push(format!("grids {}", grids.join(", ")));

    // tables on each pair's own grid, at the corner and at the slowest node
    for unit in &units {
        let centres = checked_at(&unit.checked, own);
        record.units.push(UnitRecord {
            written: unit.written,
            label: written[unit.written].label(),
            output_rises: unit.output_rises,
            disable: written[unit.written].timing.disable(),
            instances: unit.instances.clone(),
            own: unit.tables(&known, own)?,
            node: conditions.get(1).map(|node| unit.tables(&known, *node)).transpose()?,
            centres,
        });
    }
    let left_out: Vec<String> = record.misses.iter().filter(|miss| miss.corner == corner.name).map(|miss| miss.arc.clone()).collect();
    let tables = written_tables(&record.units, record.range)?;
    record.arcs = arc_tables(plan, &written, &tables, &left_out)?;

    record.capacitance = pin_capacitance(plan, &known, own, &kit_grid)?;
    for (pin, capacitance) in output_capacitance_at(&output_capacitance, own) {
        record.capacitance.insert(pin, (capacitance, capacitance));
    }
    Ok(record)
}

/// The tables of every unit cut at the written range, which is a slew of each unit's grid.
fn written_tables(units: &[UnitRecord], range: f64) -> Result<Vec<(usize, bool, [Table; 2])>> {
    units
        .iter()
        .map(|unit| {
            let cut = [unit.own[0].cut(range)?, unit.own[1].cut(range)?];
            Ok((unit.written, unit.output_rises, cut))
        })
        .collect::<Result<Vec<_>>>()
        .with_context(|| format!("the written range ends at {range} ns"))
}

/// The new centres of one pass that lie at one condition, as (condition, row, column).
fn centres_of(centres: &[(Condition, usize, usize)], condition: Condition) -> Vec<&(Condition, usize, usize)> {
    centres.iter().filter(|c| c.0 == condition).collect()
}

/// The slews and loads of the checked centres that lie at one condition.
fn checked_at(checked: &BTreeSet<PointKey>, condition: Condition) -> Vec<(f64, f64)> {
    checked
        .iter()
        .filter(|point| point.0 == condition.voltage.to_bits() && point.1 == condition.temperature.to_bits())
        .map(|point| (f64::from_bits(point.2), f64::from_bits(point.3)))
        .collect()
}

/// The disabled capacitance of each three-state output at one condition, of those measured at several.
fn output_capacitance_at(found: &[(String, Condition, f64)], condition: Condition) -> Vec<(String, f64)> {
    found.iter().filter(|(_, at, _)| *at == condition).map(|(pin, _, capacitance)| (pin.clone(), *capacitance)).collect()
}

/// The fit nodes of one cell, each on the node grid with no refinement, and the pin capacitance
/// at the header corner's capacitance point.
#[derive(Debug, Clone)]
pub struct NodeSet {
    pub fit: FitGrid,
    /// every supply in turn, with every temperature at each
    pub conditions: Vec<Condition>,
    /// delay and transition of each unit, in the order of the header corner's units, at each condition
    pub tables: Vec<Vec<[Table; 2]>>,
    /// pin, rise and fall capacitance, at each condition
    pub capacitance: Vec<BTreeMap<String, (f64, f64)>>,
    /// the transition of each unit at the middle of the node grid at the header corner itself,
    /// which sets the slowdown of every fitted corner; none for a disable unit
    pub middle: Vec<Option<Middle>>,
    pub cost: CellCorner,
}

/// One unit's point at the middle of the node grid.
#[derive(Debug, Clone)]
pub struct Middle {
    pub label: String,
    pub row: usize,
    pub column: usize,
    /// the header corner's transition there, ns
    pub header: f64,
}

/// The fit nodes of one cell in sessions of their own, with the middle of the node grid at the
/// header corner. They run ahead of the header corner, because its refinement stops at the
/// ranges that their slowdown gives.
pub fn nodes(context: &RunContext, plan: &CellPlan) -> Result<NodeSet> {
    let (header, _) = fit_header(context.config).context("the configuration has no fit of its header corner's process")?;
    let mut sessions = Sessions::new(plan, header);
    let found = nodes_in(context, plan, &mut sessions);
    sessions.close()?;
    found
}

fn nodes_in(context: &RunContext, plan: &CellPlan, sessions: &mut Sessions) -> Result<NodeSet> {
    let (header, fit) = fit_header(context.config).context("the configuration has no fit of its header corner's process")?;
    let mut conditions = Vec::new();
    for &voltage in &fit.voltage {
        for &temperature in &fit.temperature {
            conditions.push(Condition { voltage, temperature });
        }
    }
    let place = OperatingCondition { name: format!("{}_fit_nodes", header.process), ..header.clone() };
    let grid = node_grid(context.config, context.kit, &plan.config)?;
    let kit_grid = direct_grid(context.config, context.kit, &plan.config, header)?;
    let load_scale = *grid.1.last().context("empty load index")?;
    let mut record = CellCorner::empty(plan, &place, kit_grid.clone());
    let stem = format!("{}__{}", plan.config.name, place.name);
    let own = condition_of(header);
    let mut measured = conditions.clone();
    measured.push(own);
    let output_capacitance = disabled_capacitance(context, plan, header, &stem, &measured, &kit_grid, &mut record)?;
    let written = written_arcs(plan);
    let units = build_units(plan, &written, &grid)?;
    let mut jobs = Vec::new();
    let middle_of = |unit: &Unit| (unit.slews.len() / 2, unit.loads.len() / 2);
    for unit in units.iter().filter(|unit| !written[unit.written].timing.disable()) {
        let (row, column) = middle_of(unit);
        for instance in &unit.instances {
            jobs.push(Job { instance: *instance, point: Point { condition: own, slew: unit.slews[row], load: unit.loads[column], stretch: 1.0 }, end: None });
        }
    }
    for condition in &conditions {
        for unit in &units {
            for &slew in &unit.slews {
                for &load in &unit.loads {
                    for instance in &unit.instances {
                        jobs.push(Job { instance: *instance, point: Point { condition: *condition, slew, load, stretch: 1.0 }, end: None });
                    }
                }
            }
        }
        jobs.extend(capacitance_jobs(plan, &kit_grid, *condition));
    }
    let mut seen = BTreeSet::new();
    jobs.retain(|job| seen.insert((job.instance, key(job.point.condition, job.point.slew, job.point.load))));
    let input = cell_input(context, plan, header, load_scale, &output_capacitance);
    let known = run_pass(context, &input, sessions, &stem, &jobs, LOAD_COST, &mut record)?;

    let mut tables = Vec::new();
    for unit in &units {
        tables.push(conditions.iter().map(|condition| unit.tables(&known, *condition)).collect::<Result<Vec<_>>>()?);
    }
    let mut capacitance = Vec::new();
    for condition in &conditions {
        let mut pins = pin_capacitance(plan, &known, *condition, &kit_grid)?;
        for (pin, capacitance) in output_capacitance_at(&output_capacitance, *condition) {
            pins.insert(pin, (capacitance, capacitance));
        }
        capacitance.push(pins);
    }
    let mut middle = Vec::new();
    for unit in &units {
        if written[unit.written].timing.disable() {
            middle.push(None);
            continue;
        }
        let (row, column) = middle_of(unit);
        let [_, transition] = slowest_at(&unit.instances, &known, key(own, unit.slews[row], unit.loads[column]))?;
        let label = format!("{} {} {}", plan.config.name, written[unit.written].label(), if unit.output_rises { "rise" } else { "fall" });
        middle.push(Some(Middle { label, row, column, header: transition }));
    }
    Ok(NodeSet { fit: fit.clone(), conditions, tables, capacitance, middle, cost: record })
}

/// The fitted transition at the middle of the node grid at a target against the header corner's,
/// for every unit of a cell but the disable ones: (label, fitted, header).
pub fn middle_ratios(nodes: &NodeSet, target: &OperatingCondition) -> Result<Vec<(String, f64, f64)>> {
    let grid = fit::Nodes { voltages: nodes.fit.voltage.clone(), temperatures: nodes.fit.temperature.clone() };
    let count = grid.temperatures.len();
    let mut ratios = Vec::new();
    for (unit, middle) in nodes.middle.iter().enumerate() {
        let Some(middle) = middle else { continue };
        let series: Vec<Vec<f64>> = (0..grid.voltages.len())
            .map(|v| (0..count).map(|t| nodes.tables[unit][v * count + t][1].at(middle.row, middle.column)).collect())
            .collect();
        let fitted = fit::entry(&grid, &series, target.voltage, target.temperature, fit::Supply::Spline).with_context(|| format!("{} at {}", middle.label, target.name))?;
        ratios.push((middle.label.clone(), fitted.value, middle.header));
    }
    Ok(ratios)
}

/// What the header corner of one cell gave with the held-out runs, which run in its sessions.
pub struct Anchor {
    pub header: CellCorner,
    pub held_out: Option<(Vec<HeldOut>, CellCorner)>,
}

/// The header corner of one cell, refined up to `refine_to`, then its held-out runs at the corners
/// given, each inside its own range, in one set of sessions.
pub fn anchor(context: &RunContext, plan: &CellPlan, header: &OperatingCondition, targets: &[(&OperatingCondition, f64)], refine_to: f64) -> Result<Anchor> {
    let mut sessions = Sessions::new(plan, header);
    let outcome = (|| {
        let record = direct_in(context, plan, header, Some(refine_to), &mut sessions)?;
        let held_out = if targets.is_empty() { None } else { Some(held_out_in(context, plan, &record, targets, &mut sessions).context("held out")?) };
        Ok(Anchor { header: record, held_out })
    })();
    sessions.close()?;
    outcome
}

/// What the fit of one cell at one corner gave besides its tables.
#[derive(Debug, Clone, Default)]
pub struct FitSummary {
    /// largest |residual| of the supply fit over the entries fitted in ln y
    pub residual: f64,
    pub entries: usize,
    /// entries fitted in y, because they are not positive at every node
    pub linear: usize,
}

/// The index of a value on an axis, to a part in 1e9.
fn position_on(axis: &[f64], value: f64) -> Option<usize> {
    axis.iter().position(|&x| (x - value).abs() <= 1e-9 * value.abs().max(1e-12))
}

/// The values of a table that lie on a coarser grid, whose every point is one of its own.
fn on_grid(table: &Table, slews: &[f64], loads: &[f64]) -> Result<Table> {
    let find = |axis: &[f64], value: f64| position_on(axis, value).context("a node-grid point is not on the refined grid");
    let mut values = Vec::with_capacity(slews.len() * loads.len());
    for &slew in slews {
        let row = find(&table.index_1, slew)?;
        for &load in loads {
            values.push(table.at(row, find(&table.index_2, load)?));
        }
    }
    Table::new(slews.to_vec(), loads.to_vec(), values)
}

/// The table written at a fitted corner on the refined grid: the fitted node-grid table carried
/// there by a cubic spline along load and along slew in `axis`, plus the spline's own error, known
/// exactly at both anchors and blended between them. No entry is ever divided by another.
pub fn refined_table(fitted: &Table, header: &Table, node: &Table, weight: f64, axis: SlewAxis) -> Result<Table> {
    let header_coarse = on_grid(header, &fitted.index_1, &fitted.index_2)?;
    let node_coarse = on_grid(node, &fitted.index_1, &fitted.index_2)?;
    if header.index_1 != node.index_1 || header.index_2 != node.index_2 {
        bail!("the two anchors are not on one grid");
    }
    let mut values = Vec::with_capacity(header.values.len());
    for (row, &slew) in header.index_1.iter().enumerate() {
        for (column, &load) in header.index_2.iter().enumerate() {
            let header_error = header.at(row, column) - header_coarse.spline_lookup(slew, load, axis)?;
            let node_error = node.at(row, column) - node_coarse.spline_lookup(slew, load, axis)?;
            values.push(fit::blend(fitted.spline_lookup(slew, load, axis)?, header_error, node_error, weight));
        }
    }
    Table::new(header.index_1.clone(), header.index_2.clone(), values)
}

/// A fitted corner of one cell from its header corner and its fit nodes, with no simulation, written
/// up to `range`.
pub fn fitted(plan: &CellPlan, header: &CellCorner, nodes: &NodeSet, target: &OperatingCondition, supply: fit::Supply, range: f64) -> Result<(CellCorner, FitSummary)> {
    let grid = fit::Nodes { voltages: nodes.fit.voltage.clone(), temperatures: nodes.fit.temperature.clone() };
    let count = grid.temperatures.len();
    let series = |at: &dyn Fn(usize) -> f64| -> Vec<Vec<f64>> { (0..grid.voltages.len()).map(|v| (0..count).map(|t| at(v * count + t)).collect()).collect() };
    let mut summary = FitSummary::default();
    let mut record = CellCorner::empty(plan, target, header.kit_grid.clone());
    record.range = range;
    if nodes.conditions.len() != grid.voltages.len() * count || nodes.capacitance.len() != nodes.conditions.len() {
        bail!("cell {}: {} node conditions for {} supplies and {count} temperatures", plan.config.name, nodes.conditions.len(), grid.voltages.len());
    }
    if header.units.len() != nodes.tables.len() {
        bail!("cell {}: {} units at the header corner and {} at the nodes", plan.config.name, header.units.len(), nodes.tables.len());
    }

    // every entry of the node grid, then the refined grid of the header corner
    for (unit, at_nodes) in header.units.iter().zip(&nodes.tables) {
        let mut coarse = Vec::new();
        for figure in 0..2 {
            let first = &at_nodes[0][figure];
            let mut values = Vec::with_capacity(first.values.len());
            for entry in 0..first.values.len() {
                let fitted = fit::entry(&grid, &series(&|node| at_nodes[node][figure].values[entry]), target.voltage, target.temperature, supply)
                    .with_context(|| format!("{} {} entry {entry}", unit.label, if figure == 0 { "delay" } else { "transition" }))?;
                summary.entries += 1;
                match fitted.form {
                    fit::Form::Log => summary.residual = summary.residual.max(fitted.residual),
                    fit::Form::Linear => summary.linear += 1,
                }
                values.push(fitted.value);
            }
            coarse.push(Table::new(first.index_1.clone(), first.index_2.clone(), values)?);
        }
        let node = unit.node.as_ref().context("the header corner was not refined at the slowest node")?;

        // the weight of the slowest node's error, from the transitions on the node grid inside the range
        let inside = coarse[1].cut(range)?;
        let (row, column) = (coarse[1].index_1.len() / 2, inside.index_2.len() / 2);
        if row >= inside.index_1.len() {
            bail!("{} at {}: the middle of the node grid lies past the range of {range} ns", unit.label, target.name);
        }
        let at_header = on_grid(&unit.own[1], &inside.index_1, &inside.index_2)?;
        let at_node = on_grid(&node[1], &inside.index_1, &inside.index_2)?;
        let middle = row * inside.index_2.len() + column;
        let weight = fit::weight(&inside.values, &at_header.values, &at_node.values, middle).with_context(|| format!("{} at {}", unit.label, target.name))?;
        let own = [refined_table(&coarse[0], &unit.own[0], &node[0], weight, SlewAxis::Linear)?, refined_table(&coarse[1], &unit.own[1], &node[1], weight, SlewAxis::Log)?];
        record.units.push(UnitRecord { own, node: None, ..unit.clone() });
    }

    // an arc that misses at either anchor is left out here too, where this range holds the point
    let node_place = node_name(&target.process, slowest_node(&nodes.fit)?);
    let mut left_out: Vec<String> = Vec::new();
    for (miss, slew) in header.anchor_misses.iter().filter(|(miss, slew)| (miss.corner == header.corner.name || miss.corner == node_place) && range::holds(range, *slew)) {
        if left_out.contains(&miss.arc) {
            continue;
        }
        left_out.push(miss.arc.clone());
        record.misses.push(Miss {
            cell: plan.config.name.clone(),
            arc: miss.arc.clone(),
            corner: target.name.clone(),
            what: format!("left out of the fitted corner, because the arc misses at {} at slew {slew:.4} ns, inside this corner's range of {range} ns, and that condition anchors the fit", miss.corner),
        });
    }
    let written = written_arcs(plan);
    let tables = written_tables(&record.units, range)?;
    record.arcs = arc_tables(plan, &written, &tables, &left_out)?;

    // pin capacitance, fitted in y
    for pin in nodes.capacitance[0].keys() {
        let mut edges = [0.0, 0.0];
        for (edge, value) in edges.iter_mut().enumerate() {
            let at = |node: usize| {
                let pair = nodes.capacitance[node][pin];
                if edge == 0 { pair.0 } else { pair.1 }
            };
            *value = fit::entry_in_y(&grid, &series(&at), target.voltage, target.temperature).with_context(|| format!("capacitance of {pin}"))?.value;
        }
        record.capacitance.insert(pin.clone(), (edges[0], edges[1]));
    }
    Ok((record, summary))
}

/// Direct runs at a fitted corner at the refinement centres of the header corner inside the
/// corner's range, at the edge points of the written tables, and at the capacitance point; beside
/// them, runs at the node grid's points past the range, which are reported and never judged.
#[derive(Debug, Clone)]
pub struct HeldOut {
    pub corner: String,
    pub range: f64,
    /// slew and load of each unit's centres and edge points inside the range
    pub points: Vec<Vec<(f64, f64)>>,
    /// delay and transition of the slowest state, for each unit at each of those points
    pub values: Vec<Vec<[f64; 2]>>,
    /// each unit's node-grid points past the range, with their delay and transition
    pub beyond: Vec<Vec<((f64, f64), [f64; 2])>>,
    pub capacitance: BTreeMap<String, (f64, f64)>,
}

/// The held-out runs of one cell at every corner given with its range, in the header corner's
/// sessions, and their cost.
fn held_out_in(context: &RunContext, plan: &CellPlan, header: &CellCorner, targets: &[(&OperatingCondition, f64)], sessions: &mut Sessions) -> Result<(Vec<HeldOut>, CellCorner)> {
    let first = targets.first().context("no corner to hold out")?.0;
    let conditions: Vec<Condition> = targets.iter().map(|(target, _)| condition_of(target)).collect();
    let node_slews = node_grid(context.config, context.kit, &plan.config)?.0;
    let light = *header.kit_grid.1.get(1).or(header.kit_grid.1.first()).context("empty load index")?;
    let inside = |unit: &UnitRecord, range: f64| -> Vec<(f64, f64)> {
        let mut points: Vec<(f64, f64)> = unit.centres.iter().copied().filter(|&(slew, _)| range::holds(range, slew)).collect();
        for point in edge_points(&unit.own[0], range, light) {
            if !points.contains(&point) {
                points.push(point);
            }
        }
        points
    };
    let beyond = |unit: &UnitRecord, range: f64| -> Vec<(f64, f64)> {
        let all = &header.kit_grid.1;
        let loads = if unit.disable && all.len() > 1 { vec![all[0], all[all.len() - 1]] } else { all.clone() };
        node_slews.iter().filter(|&&slew| !range::holds(range, slew)).flat_map(|&slew| loads.iter().map(move |&load| (slew, load))).collect()
    };
    let place = OperatingCondition { name: format!("{}_held_out", first.process), ..(*first).clone() };
    let kit_grid = header.kit_grid.clone();
    let load_scale = *kit_grid.1.last().context("empty load index")?;
    let mut record = CellCorner::empty(plan, &place, kit_grid.clone());
    let stem = format!("{}__{}", plan.config.name, place.name);
    let output_capacitance = disabled_capacitance(context, plan, &place, &stem, &conditions, &kit_grid, &mut record)?;
    let mut jobs = Vec::new();
    for (&condition, &(_, range)) in conditions.iter().zip(targets) {
        for unit in &header.units {
            for (slew, load) in inside(unit, range).into_iter().chain(beyond(unit, range)) {
                for instance in &unit.instances {
                    jobs.push(Job { instance: *instance, point: Point { condition, slew, load, stretch: 1.0 }, end: None });
                }
            }
        }
        jobs.extend(capacitance_jobs(plan, &kit_grid, condition));
    }
    let mut seen = BTreeSet::new();
    jobs.retain(|job| seen.insert((job.instance, key(job.point.condition, job.point.slew, job.point.load))));
    let input = cell_input(context, plan, &place, load_scale, &output_capacitance);
    let known = run_pass(context, &input, sessions, &stem, &jobs, LOAD_COST, &mut record)?;

    let mut found = Vec::new();
    for (&(target, range), &condition) in targets.iter().zip(&conditions) {
        let (mut points, mut values, mut past) = (Vec::new(), Vec::new(), Vec::new());
        for unit in &header.units {
            let here = inside(unit, range);
            values.push(here.iter().map(|&(slew, load)| slowest_at(&unit.instances, &known, key(condition, slew, load))).collect::<Result<Vec<_>>>()?);
            points.push(here);
            past.push(beyond(unit, range).into_iter().map(|point| Ok((point, slowest_at(&unit.instances, &known, key(condition, point.0, point.1))?))).collect::<Result<Vec<_>>>()?);
        }
        let mut capacitance = pin_capacitance(plan, &known, condition, &kit_grid)?;
        for (pin, value) in output_capacitance_at(&output_capacitance, condition) {
            capacitance.insert(pin, (value, value));
        }
        found.push(HeldOut { corner: target.name.clone(), range, points, values, beyond: past, capacitance });
    }
    Ok((found, record))
}

/// The grid points of a written table where the fit errs most and the centres reach least: every
/// load at the last slew inside the range, and every slew inside the range at the loads up to `light`.
pub fn edge_points(table: &Table, range: f64, light: f64) -> Vec<(f64, f64)> {
    let slews: Vec<f64> = table.index_1.iter().copied().filter(|&slew| range::holds(range, slew)).collect();
    let Some(&last) = slews.last() else { return Vec::new() };
    let mut points: Vec<(f64, f64)> = table.index_2.iter().map(|&load| (last, load)).collect();
    for &slew in &slews[..slews.len() - 1] {
        for &load in table.index_2.iter().filter(|&&load| load <= light * (1.0 + 1e-9)) {
            points.push((slew, load));
        }
    }
    points
}

/// One figure of a fitted corner against its held-out run.
#[derive(Debug, Clone)]
pub struct HeldOutPoint {
    pub label: String,
    pub figure: &'static str,
    pub slew: f64,
    pub load: f64,
    /// ns, or pF for capacitance
    pub simulated: f64,
    pub written: f64,
    pub outside: bool,
    /// whether the point is a grid point of the written table, where the entry is written as it is
    pub on_grid: bool,
}

impl HeldOutPoint {
    /// The share of its bound that the figure's error takes: above 1 it is outside.
    pub fn share_of_bound(&self) -> f64 {
        let difference = (self.written - self.simulated).abs();
        if self.figure.ends_with("capacitance") {
            return difference / HELD_OUT_CAPACITANCE;
        }
        difference / (HELD_OUT_PERCENT / 100.0 * self.simulated.abs()).max(HELD_OUT_PICOSECONDS * 1e-3)
    }
}

/// The figure whose error takes the largest share of its bound; the first of equal ones.
pub fn worst_point<'a>(points: impl IntoIterator<Item = &'a HeldOutPoint>) -> Option<&'a HeldOutPoint> {
    let mut found: Option<&HeldOutPoint> = None;
    for point in points {
        if found.is_none_or(|best| point.share_of_bound() > best.share_of_bound()) {
            found = Some(point);
        }
    }
    found
}

/// The bounds of the held-out check: 5% or 2 ps, whichever is larger, and 0.2 fF.
pub const HELD_OUT_PERCENT: f64 = 5.0;
pub const HELD_OUT_PICOSECONDS: f64 = 2.0;
pub const HELD_OUT_CAPACITANCE: f64 = 0.2e-3;

/// Every written figure of a fitted corner against the held-out runs. Arcs already left out are
/// not compared.
pub fn compare_held_out(fitted: &CellCorner, held: &HeldOut) -> Result<Vec<HeldOutPoint>> {
    let left_out: Vec<&str> = fitted.misses.iter().map(|miss| miss.arc.as_str()).collect();
    if fitted.units.len() != held.values.len() || held.points.len() != held.values.len() {
        bail!("cell {}: {} fitted units and {} held out", fitted.cell, fitted.units.len(), held.values.len());
    }
    let mut points = Vec::new();
    for ((unit, values), at) in fitted.units.iter().zip(&held.values).zip(&held.points) {
        if left_out.contains(&unit.label.as_str()) {
            continue;
        }
        if at.len() != values.len() {
            bail!("cell {}: {} held-out points and {} values", fitted.cell, at.len(), values.len());
        }
        points.extend(unit_figures(unit, at.iter().copied().zip(values.iter().copied())));
    }
    for (pin, &(rise, fall)) in &held.capacitance {
        let &(fitted_rise, fitted_fall) = fitted.capacitance.get(pin).with_context(|| format!("cell {}: pin {pin} has no fitted capacitance", fitted.cell))?;
        for (figure, simulated, written) in [("rise_capacitance", rise, fitted_rise), ("fall_capacitance", fall, fitted_fall)] {
            let outside = !((written - simulated).abs() <= HELD_OUT_CAPACITANCE);
            points.push(HeldOutPoint { label: pin.clone(), figure, slew: 0.0, load: 0.0, simulated, written, outside, on_grid: false });
        }
    }
    Ok(points)
}

/// Every figure of a fitted corner against the runs past its range, whatever arcs were left out;
/// they are reported apart and never judged.
pub fn compare_beyond(fitted: &CellCorner, held: &HeldOut) -> Result<Vec<HeldOutPoint>> {
    if fitted.units.len() != held.beyond.len() {
        bail!("cell {}: {} fitted units and {} past the range", fitted.cell, fitted.units.len(), held.beyond.len());
    }
    Ok(fitted.units.iter().zip(&held.beyond).flat_map(|(unit, past)| unit_figures(unit, past.iter().copied())).collect())
}

/// The delay and transition of one fitted unit against direct runs at its points; a disable unit
/// is judged on its delay only.
fn unit_figures(unit: &UnitRecord, runs: impl Iterator<Item = ((f64, f64), [f64; 2])>) -> Vec<HeldOutPoint> {
    let figures = if unit.output_rises { ["cell_rise", "rise_transition"] } else { ["cell_fall", "fall_transition"] };
    let judged = if unit.disable { 1 } else { 2 };
    let mut points = Vec::new();
    for ((slew, load), simulated) in runs {
        for figure in 0..judged {
            let table = &unit.own[figure];
            let written = table.lookup(slew, load);
            let outside = table::outside(simulated[figure], written, HELD_OUT_PERCENT, HELD_OUT_PICOSECONDS);
            let on_grid = position_on(&table.index_1, slew).is_some() && position_on(&table.index_2, load).is_some();
            points.push(HeldOutPoint { label: unit.label.clone(), figure: figures[figure], slew, load, simulated: simulated[figure], written, outside, on_grid });
        }
    }
    points
}

/// A fitted corner's miss split into its parts, each by a direct run where an axis of the fit sits
/// on a node: at the nearest supply node and the target temperature only the temperature fit errs
/// besides the refined grid's own error, at the target supply and the nearest temperature node only
/// the supply fit does, and at the nearest node itself only the refined grid's error is left.
#[derive(Debug, Clone)]
pub struct Split {
    pub label: String,
    pub figure: &'static str,
    pub slew: f64,
    pub load: f64,
    /// (condition, fitted, direct) at the nearest supply node and the target temperature
    pub temperature: (Condition, f64, f64),
    /// (condition, fitted, direct) at the target supply and the nearest temperature node
    pub supply: (Condition, f64, f64),
    /// (condition, fitted, direct) at the nearest node
    pub grid: (Condition, f64, f64),
}

/// The node nearest a value; the lower of two equally near.
pub fn nearest(nodes: &[f64], value: f64) -> Result<f64> {
    let mut found: Option<f64> = None;
    for &node in nodes {
        if !node.is_finite() {
            bail!("node {node} is not finite");
        }
        if found.is_none_or(|best| (node - value).abs() < (best - value).abs() || ((node - value).abs() == (best - value).abs() && node < best)) {
            found = Some(node);
        }
    }
    found.context("no node to choose from")
}

/// The three direct runs of every missed point given, and the fit at each of their conditions.
pub fn split_misses(context: &RunContext, plan: &CellPlan, header: &CellCorner, nodes: &NodeSet, target: &OperatingCondition, range: f64, misses: &[HeldOutPoint]) -> Result<(Vec<Split>, CellCorner)> {
    let at_temperature = Condition { voltage: nearest(&nodes.fit.voltage, target.voltage)?, temperature: target.temperature };
    let at_supply = Condition { voltage: target.voltage, temperature: nearest(&nodes.fit.temperature, target.temperature)? };
    let at_node = Condition { voltage: at_temperature.voltage, temperature: at_supply.temperature };
    let place = OperatingCondition { name: format!("{}_split", target.process), ..header.corner.clone() };
    let stem = format!("{}__{}", plan.config.name, place.name);
    let mut record = CellCorner::empty(plan, &place, header.kit_grid.clone());
    let unit_of = |miss: &HeldOutPoint| {
        let rises = miss.figure.contains("rise");
        header.units.iter().position(|unit| unit.label == miss.label && unit.output_rises == rises).with_context(|| format!("{} {} is no unit of {}", miss.label, miss.figure, plan.config.name))
    };
    let mut jobs = Vec::new();
    for miss in misses {
        let unit = &header.units[unit_of(miss)?];
        for condition in [at_temperature, at_supply, at_node] {
            for instance in &unit.instances {
                jobs.push(Job { instance: *instance, point: Point { condition, slew: miss.slew, load: miss.load, stretch: 1.0 }, end: None });
            }
        }
    }
    let mut seen = BTreeSet::new();
    jobs.retain(|job| seen.insert((job.instance, key(job.point.condition, job.point.slew, job.point.load))));
    let load_scale = *header.kit_grid.1.last().context("empty load index")?;
    let output_capacitance = disabled_capacitance(context, plan, &place, &stem, &[at_temperature, at_supply, at_node], &header.kit_grid, &mut record)?;
    let input = cell_input(context, plan, &place, load_scale, &output_capacitance);
    let mut sessions = Sessions::new(plan, &place);
    let known = run_pass(context, &input, &mut sessions, &stem, &jobs, LOAD_COST, &mut record);
    sessions.close()?;
    let known = known?;

    let corner_at = |condition: Condition, name: &str| OperatingCondition { name: name.to_string(), voltage: condition.voltage, temperature: condition.temperature, ..target.clone() };
    let (by_temperature, _) = fitted(plan, header, nodes, &corner_at(at_temperature, "split_temperature"), fit::Supply::Spline, range)?;
    let (by_supply, _) = fitted(plan, header, nodes, &corner_at(at_supply, "split_supply"), fit::Supply::Spline, range)?;
    let (by_node, _) = fitted(plan, header, nodes, &corner_at(at_node, "split_node"), fit::Supply::Spline, range)?;
    let mut splits = Vec::new();
    for miss in misses {
        let index = unit_of(miss)?;
        let figure = if miss.figure.ends_with("transition") { 1 } else { 0 };
        let unit = &header.units[index];
        let part = |condition: Condition, fitted: &CellCorner| -> Result<(Condition, f64, f64)> {
            let direct = slowest_at(&unit.instances, &known, key(condition, miss.slew, miss.load))?[figure];
            Ok((condition, fitted.units[index].own[figure].lookup(miss.slew, miss.load), direct))
        };
        splits.push(Split { label: miss.label.clone(), figure: miss.figure, slew: miss.slew, load: miss.load, temperature: part(at_temperature, &by_temperature)?, supply: part(at_supply, &by_supply)?, grid: part(at_node, &by_node)? });
    }
    Ok((splits, record))
}

/// Whether a cell goes into its corner's file: only with an arc left, because STA finds no path
/// through a cell with no timing group, and with no pin capacitance left out.
pub fn written(record: &CellCorner) -> bool {
    !record.left_out && !record.arcs.is_empty()
}

/// Whether a corner's file holds an arc, by its label: the cell is written and the arc kept.
pub fn arc_in_file(record: &CellCorner, label: &str) -> bool {
    written(record) && record.arcs.iter().any(|arc| written_label(arc) == label)
}

/// The cells of one corner that go into its file, and the names of those left out with no arc
/// left. A corner with no cell to write is not written.
pub fn corner_cells<'a>(found: Vec<(&'a CellPlan, &'a CellCorner)>) -> (Vec<(&'a CellPlan, &'a CellCorner)>, Vec<&'a str>) {
    let arcless = found.iter().filter(|(_, record)| !record.left_out && !written(record)).map(|(_, record)| record.cell.as_str()).collect();
    (found.into_iter().filter(|(_, record)| written(record)).collect(), arcless)
}

/// Leaves out of a fitted corner every arc with a held-out figure outside its bound, and the whole
/// cell where a pin capacitance is, each with a miss that gives the worst figure.
pub fn apply_held_out(fitted: &mut CellCorner, points: &[HeldOutPoint]) {
    let mut labels: Vec<&str> = points.iter().filter(|p| p.outside).map(|p| p.label.as_str()).collect();
    labels.sort();
    labels.dedup();
    for label in labels {
        let Some(point) = worst_point(points.iter().filter(|p| p.outside && p.label == label)) else { continue };
        let (relative, absolute) = table::error(point.simulated, point.written);
        let what = if point.figure.ends_with("capacitance") {
            fitted.left_out = true;
            format!("cell left out: fitted {} {:.2} fF against {:.2} fF held out", point.figure, point.written * 1e3, point.simulated * 1e3)
        } else {
            format!(
                "{} at slew {:.4} ns, load {:.5} pF off the held-out run by {:.1}% and {:.2} ps",
                point.figure,
                point.slew,
                point.load,
                relative * 100.0,
                absolute
            )
        };
        fitted.arcs.retain(|arc| written_label(arc) != label);
        fitted.misses.push(Miss { cell: fitted.cell.clone(), arc: label.to_string(), corner: fitted.corner.name.clone(), what });
    }
}

/// Leaves out an arc that signoff found outside its bound, with a miss that gives signoff's figure.
/// An entry that names no written arc is an error, so that a stale one cannot linger.
pub fn apply_listed(record: &mut CellCorner, listed: &crate::config::MissConfig) -> Result<()> {
    if !leave_out(record, &listed.arc) {
        bail!("miss entry for {} {} at {}: no such written arc", listed.cell, listed.arc, listed.corner);
    }
    record.misses.push(Miss { cell: listed.cell.clone(), arc: listed.arc.clone(), corner: listed.corner.clone(), what: format!("signoff: {}", listed.what) });
    Ok(())
}

/// Leaves out every arc that the list of unmet figures names at this cell and corner, whichever
/// configuration found the miss. An arc that this run left out keeps its own miss. Where this run
/// measured the corner and nothing failed under the row, the miss says so, so that the row can go.
pub fn apply_pending(record: &mut CellCorner, listed: &[crate::pending::ListedMiss], source: &str, measured: bool) {
    let (cell, corner) = (record.cell.clone(), record.corner.name.clone());
    for row in listed.iter().filter(|row| row.cell == cell && row.corner == corner) {
        if record.misses.iter().any(|miss| miss.corner == row.corner && miss.arc == row.arc) {
            continue;
        }
        if !leave_out(record, &row.arc) {
            continue;
        }
        let note = if measured { ", and nothing in this run fails under it here" } else { "" };
        record.misses.push(Miss { cell: row.cell.clone(), arc: row.arc.clone(), corner: row.corner.clone(), what: format!("listed in {source}{note}: {}", row.reason) });
    }
}

/// Takes a written arc out of a record by its label; false where no written arc has it.
fn leave_out(record: &mut CellCorner, label: &str) -> bool {
    let before = record.arcs.len();
    record.arcs.retain(|arc| written_label(arc) != label);
    record.arcs.len() != before
}

/// The label of a written arc from its tables, as `WrittenArc::label` gives it.
fn written_label(arc: &ArcTables) -> String {
    WrittenArc { arc: arc.arc.clone(), sense: arc.sense, timing: arc.timing, states: Vec::new() }.label()
}

/// The states of a three-state output in which its driver is off: every level of the inputs that
/// the function or the enable reads, each as an arc with no related pin, whose side holds them.
fn disabled_states(plan: &CellPlan, output: &str) -> Result<Vec<Arc>> {
    let off = Expr::parse(&plan.three_state[output])?;
    let mut read = Vec::new();
    Expr::parse(&plan.function[output])?.variables(&mut read);
    off.variables(&mut read);
    let inputs: Vec<&String> = plan.config.inputs.iter().filter(|pin| read.contains(pin)).collect();
    let mut states = Vec::new();
    for code in 0..(1u32 << inputs.len()) {
        let side: Vec<(String, bool)> = inputs.iter().enumerate().map(|(index, pin)| ((*pin).clone(), code & (1 << (inputs.len() - 1 - index)) != 0)).collect();
        if off.eval(&side.iter().cloned().collect())? {
            states.push(Arc { related_pin: String::new(), pin: output.to_string(), when: logic::when_text(&side), side, positive: true, user: false, kind: Kind::Combinational });
        }
    }
    if states.is_empty() {
        bail!("cell {}: the driver of {output} is never off", plan.config.name);
    }
    Ok(states)
}

/// The capacitance of each three-state output with its driver off, at every condition: charge over
/// swing of a ramp at the middle slew of the kit grid, averaged over rise and fall and over the off
/// states. It is written as the pin's capacitance and taken off the load index in every deck.
fn disabled_capacitance(context: &RunContext, plan: &CellPlan, corner: &OperatingCondition, stem: &str, conditions: &[Condition], kit_grid: &(Vec<f64>, Vec<f64>), record: &mut CellCorner) -> Result<Vec<(String, Condition, f64)>> {
    let mut found = Vec::new();
    for output in plan.three_state.keys() {
        let states = disabled_states(plan, output)?;
        let name = format!("{stem}__{output}_off");
        let input = DeckInput {
            title: name.clone(),
            models: crate::spice::section_file(&corner.process),
            section: corner.process.clone(),
            thresholds: context.thresholds,
            max_step_ps: context.config.simulation.max_step_ps,
            corner: corner.name.clone(),
            cells: vec![crate::deck::DeckCell { name: plan.config.name.clone(), netlist: &plan.netlist, arcs: &states, load_scale: *kit_grid.1.last().context("empty load index")?, output_capacitance: &[] }],
        };
        let text = crate::deck::render_disabled(&input, &states, conditions, kit_grid.0[kit_grid.0.len() / 2])?;
        let worker = rayon::current_thread_index().unwrap_or(0);
        let mut simulated = Simulated::default();
        let result = run_deck(context, &name, &text, conditions.len(), states.len(), worker, &mut simulated)?;
        add_record(record, &simulated);
        if result.points.len() != conditions.len() {
            bail!("deck {name}: the result does not have one slot a condition");
        }
        for (condition, measures) in conditions.iter().zip(&result.points) {
            let mut sum = 0.0;
            for (state, measures) in states.iter().zip(measures) {
                let (rise, fall) = crate::measure::disabled_capacitance(measures, condition.voltage)
                    .with_context(|| format!("deck {name}: {output} off when {}", state.when.as_deref().unwrap_or("always")))?;
                sum += 0.5 * (rise + fall);
            }
            found.push((output.clone(), *condition, sum / states.len() as f64));
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn arc(positive: bool, level: bool) -> Arc {
        let side = vec![("S".to_string(), level)];
        Arc { related_pin: "A".into(), pin: "Y".into(), when: logic::when_text(&side), side, positive, user: false, kind: logic::Kind::Combinational }
    }

    fn plan(unconditioned: bool, kit_unconditioned: bool) -> CellPlan {
        CellPlan {
            config: CellConfig {
                name: "cell".into(),
                inputs: vec!["A".into(), "S".into()],
                outputs: vec!["Y".into()],
                delay: "delay".into(),
                netlist: Netlist::Schematic,
                unconditioned,
                fit_anchor: true,
            },
            netlist: CellNetlist { name: "cell".into(), ports: Vec::new(), text: String::new() },
            function: BTreeMap::new(),
            three_state: BTreeMap::new(),
            arcs: vec![arc(false, false), arc(true, true)],
            area: 1.0,
            notes: Vec::new(),
            kit_unconditioned: if kit_unconditioned { vec![("A".into(), "Y".into())] } else { Vec::new() },
        }
    }

    #[test]
    fn miss_list_read_back() {
        let miss = Miss { cell: "cell".into(), arc: "A->Y when !S".into(), corner: "tt_025C_1v80".into(), what: "cell_fall off by 7.1% and 2.19 ps".into() };
        let text = format!("{}\n\n{}\n", miss.line(), miss.line());
        assert_eq!(Miss::parse_list(&text, "list").unwrap(), [miss.clone(), miss.clone()]);
        assert!(Miss::parse_list("", "list").unwrap().is_empty());
        // a line with a field missing, or single spaces, is not a miss
        let error = Miss::parse_list(&format!("{}\ncell  A->Y  tt_025C_1v80\n", miss.line()), "list").unwrap_err().to_string();
        assert!(error.contains("list:2"), "{error}");
        assert!(Miss::parse_list("cell A->Y tt_025C_1v80 off", "list").is_err());
    }

    #[test]
    fn fit_node_names() {
        assert_eq!(node_name("tt", Condition { voltage: 1.2, temperature: -40.0 }), "tt_n40C_1v20");
        assert_eq!(node_name("tt", Condition { voltage: 1.8, temperature: 25.0 }), "tt_025C_1v80");
    }

    #[test]
    fn unconditioned_arc_where_the_kit_ships_one() {
        let written = written_arcs(&plan(false, false));
        assert_eq!(written.len(), 2);
        assert!(written.iter().all(|w| w.arc.when.is_some() && w.states.len() == 1));

        // one arc with no when for each sense: the S=1 state follows A, the S=0 state inverts it
        let written = written_arcs(&plan(false, true));
        assert_eq!(written.len(), 4);
        assert!(written[2..].iter().all(|w| w.arc.when.is_none()));
        assert_eq!((written[2].sense, written[2].states.clone()), (logic::Sense::PositiveUnate, vec![1]));
        assert_eq!((written[3].sense, written[3].states.clone()), (logic::Sense::NegativeUnate, vec![0]));

        let written = written_arcs(&plan(true, false));
        assert_eq!(written.len(), 2);
        assert_eq!(written[0].label(), "A->Y:positive_unate");
        assert_eq!(written[1].label(), "A->Y:negative_unate");
        assert_eq!(written_arcs(&plan(false, false))[0].label(), "A->Y when !S");

        // two states of one sense give one arc with both
        let mut same = plan(false, true);
        same.arcs[1].positive = false;
        let written = written_arcs(&same);
        assert_eq!(written.len(), 3);
        assert_eq!(written[2].states, [0, 1]);
        assert_eq!(written[2].sense, logic::Sense::NegativeUnate);
    }

    #[test]
    fn three_state_groups() {
        // the arcs of ebufn_2 from its function and three_state, on a plan of the made-up cell
        let function = Expr::parse("A").unwrap();
        let off = Expr::parse("TE_B").unwrap();
        let inputs = vec!["A".to_string(), "TE_B".to_string()];
        let mut three = plan(false, false);
        three.config.inputs = inputs.clone();
        three.arcs = Vec::new();
        for related in &inputs {
            three.arcs.extend(logic::discover(&inputs, "Y", &function, Some(&off), related).unwrap());
        }
        let written = written_arcs(&three);
        let found: Vec<(String, Timing, usize)> = written.iter().map(|w| (w.label(), w.timing, w.states.len())).collect();
        assert_eq!(
            found,
            [
                ("A->Y when !TE_B".to_string(), Timing::Combinational, 1),
                ("TE_B->Y:three_state_enable".to_string(), Timing::ThreeStateEnable, 2),
                ("TE_B->Y:three_state_disable_rise".to_string(), Timing::ThreeStateDisableRise, 1),
                ("TE_B->Y:three_state_disable_fall".to_string(), Timing::ThreeStateDisableFall, 1),
            ]
        );
        // the enable group has no when; each disable group keeps its state's
        assert_eq!(written[1].arc.when, None);
        assert_eq!(written[2].arc.when.as_deref(), Some("!A"));
        assert_eq!(written[3].arc.when.as_deref(), Some("A"));
        // even where the kit writes its pin pairs with no when, no combinational TE_B arc appears
        three.kit_unconditioned = vec![("TE_B".into(), "Y".into())];
        assert_eq!(written_arcs(&three).len(), 4);
    }

    #[test]
    fn slowest_state_in_both_orders() {
        // two states on a 1 by 2 grid: the first is slower at the first load, the second at the second
        let condition = Condition { voltage: 1.8, temperature: 25.0 };
        let (slews, loads) = (vec![0.1], vec![0.001, 0.002]);
        let first = Instance { cell: 0, arc: 0, input_rises: true };
        let second = Instance { cell: 0, arc: 1, input_rises: false };
        let mut known = Known::new();
        for (instance, delays) in [(first, [0.05, 0.07]), (second, [0.04, 0.09])] {
            for (load, delay) in loads.iter().zip(delays) {
                known.insert((instance, key(condition, 0.1, *load)), EdgePoint { delay, transition: 10.0 * delay, capacitance: 0.002 });
            }
        }
        for instances in [vec![first, second], vec![second, first]] {
            let unit = Unit { written: 0, output_rises: true, instances, slews: slews.clone(), loads: loads.clone(), checked: BTreeSet::new(), previous: None };
            let [delay, transition] = unit.tables(&known, condition).unwrap();
            assert_eq!(delay.values, [0.05, 0.09]);
            assert_eq!(transition.values, [10.0 * 0.05, 10.0 * 0.09]);
            assert_eq!(unit.at(&known, key(condition, 0.1, 0.002)).unwrap(), [0.09, 10.0 * 0.09]);
            assert_eq!(unit.at(&known, key(condition, 0.1, 0.001)).unwrap(), [0.05, 10.0 * 0.05]);
            assert!(unit.at(&known, key(condition, 0.2, 0.001)).is_err());
        }
    }

    #[test]
    fn settle_window_from_the_cell_around_a_point() {
        // corners of the cell 0.1..0.3 ns by 1..3 fF; the latest crossing is 60 ps, the slowest transition
        // 40 ps written at derate 0.75, so 30 ps between 20 and 80%
        let condition = Condition { voltage: 1.8, temperature: 25.0 };
        let instance = Instance { cell: 0, arc: 0, input_rises: true };
        let grid = (vec![0.1, 0.3], vec![0.001, 0.003]);
        let mut known = Known::new();
        for (slew, load, delay, transition) in [(0.1, 0.001, 0.02, 0.01), (0.1, 0.003, 0.06, 0.04), (0.3, 0.001, 0.03, 0.02), (0.3, 0.003, 0.05, 0.03)] {
            known.insert((instance, key(condition, slew, load)), EdgePoint { delay, transition, capacitance: 0.002 });
        }
        let thresholds = Thresholds::common(0.75);
        let end = settle_end(&known, instance, condition, &grid, 0.2, 0.002, &thresholds).unwrap();
        // 50 ps start, half of the 0.2 ns ramp (0.25 ns rail to rail), 60 ps, 5 times 30 ps, 50 ps
        let expected = 0.05e-9 + 0.125e-9 + 0.06e-9 + 0.15e-9 + 0.05e-9;
        assert!((end - expected).abs() < 1e-15, "{end:e} against {expected:e}");
        // a point on the grid's edge takes that edge's values, and one outside or next to a missing corner has none
        assert!(settle_end(&known, instance, condition, &grid, 0.3, 0.003, &thresholds).is_some());
        assert!(settle_end(&known, instance, condition, &grid, 0.31, 0.002, &thresholds).is_none());
        known.remove(&(instance, key(condition, 0.3, 0.003)));
        assert!(settle_end(&known, instance, condition, &grid, 0.2, 0.002, &thresholds).is_none());
        assert!(settle_end(&known, Instance { cell: 0, arc: 1, input_rises: true }, condition, &grid, 0.2, 0.002, &thresholds).is_none());
    }
    fn unit_record(own: [Table; 2], disable: bool) -> UnitRecord {
        UnitRecord {
            written: 0,
            label: "A->Y".into(),
            output_rises: true,
            disable,
            instances: vec![Instance { cell: 0, arc: 0, input_rises: false }],
            own,
            node: None,
            centres: vec![(0.2, 0.002)],
        }
    }

    #[test]
    fn refined_table_blends_the_anchor_errors() {
        // node grid 0.1, 0.3 by 1, 3 fF; the refined grid adds 0.2 ns and 2 fF, where the header
        // corner's entry lies 3 ps above its node-grid lookup and the slowest node's 4 ps below
        for axis in [SlewAxis::Linear, SlewAxis::Log] {
            let refined = |corners: [f64; 4], error: f64| {
                let coarse = Table::new(vec![0.1, 0.3], vec![0.001, 0.003], corners.to_vec()).unwrap();
                let mut values = Vec::new();
                for slew in [0.1, 0.2, 0.3] {
                    for load in [0.001, 0.002, 0.003] {
                        let on_node = (slew == 0.1 || slew == 0.3) && (load == 0.001 || load == 0.003);
                        values.push(coarse.spline_lookup(slew, load, axis).unwrap() + if on_node { 0.0 } else { error });
                    }
                }
                Table::new(vec![0.1, 0.2, 0.3], vec![0.001, 0.002, 0.003], values).unwrap()
            };
            let header = refined([0.02, 0.05, 0.04, 0.09], 0.003);
            let node = refined([0.06, 0.15, 0.11, 0.26], -0.004);
            let fitted = Table::new(vec![0.1, 0.3], vec![0.001, 0.003], vec![0.03, 0.07, 0.05, 0.12]).unwrap();
            let written = refined_table(&fitted, &header, &node, 0.25, axis).unwrap();
            // on the node grid the written entry is the fitted one
            assert!((written.at(0, 0) - 0.03).abs() < 1e-15);
            assert!((written.at(2, 2) - 0.12).abs() < 1e-15);
            // between, the fitted lookup plus 0.75 of +3 ps and 0.25 of -4 ps
            let carried = fitted.spline_lookup(0.2, 0.002, axis).unwrap();
            let expected = carried + 0.75 * 0.003 - 0.25 * 0.004;
            assert!((written.at(1, 1) - expected).abs() < 1e-15, "{} against {expected}", written.at(1, 1));
            // a weight past either end is clamped to that anchor's error
            assert!((refined_table(&fitted, &header, &node, 1.7, axis).unwrap().at(1, 1) - (carried - 0.004)).abs() < 1e-15);
            assert!((refined_table(&fitted, &header, &node, -0.3, axis).unwrap().at(1, 1) - (carried + 0.003)).abs() < 1e-15);
            // a node-grid point missing from the refined grid is an error
            let other = Table::new(vec![0.1, 0.35], vec![0.001, 0.003], vec![0.03, 0.07, 0.05, 0.12]).unwrap();
            assert!(refined_table(&other, &header, &node, 0.5, axis).is_err());
        }
    }

    #[test]
    fn reference_entry_just_above_zero_gives_no_blow_up() {
        // the header corner's entry at the refined point is 0.01 ps; an additive correction moves
        // the written entry by the errors only, where a ratio to it would multiply by thousands
        let slews = vec![0.5, 1.0, 1.5];
        let loads = vec![0.0005, 0.001, 0.0015];
        let header = Table::new(slews.clone(), loads.clone(), vec![0.004, 0.003, 0.006, 0.002, 0.00001, 0.004, 0.001, 0.002, 0.003]).unwrap();
        let node = Table::new(slews.clone(), loads.clone(), vec![0.30, 0.35, 0.40, 0.40, 0.46, 0.50, 0.50, 0.55, 0.60]).unwrap();
        let fitted = Table::new(vec![0.5, 1.5], vec![0.0005, 0.0015], vec![0.12, 0.16, 0.20, 0.24]).unwrap();
        let written = refined_table(&fitted, &header, &node, 0.6, SlewAxis::Linear).unwrap();
        let header_error = 0.00001 - 0.0035;
        let node_error = 0.46 - 0.45;
        let expected = 0.18 + 0.4 * header_error + 0.6 * node_error;
        assert!((written.at(1, 1) - expected).abs() < 1e-12, "{} against {expected}", written.at(1, 1));
        assert!(written.values.iter().all(|v| v.abs() < 0.3));
    }

    #[test]
    fn held_out_bounds_just_past_each_limit() {
        let table = |value: f64| Table::new(vec![0.1, 0.3], vec![0.001, 0.003], vec![value; 4]).unwrap();
        let mut fitted = CellCorner::empty(&plan(false, false), &OperatingCondition {
            name: "tt_n20C_1v30".into(), process: "tt".into(), voltage: 1.3, temperature: -20.0, method: Method::Fit, held_out: true,
        }, (vec![0.1], vec![0.001]));
        fitted.units.push(unit_record([table(0.100), table(0.050)], false));
        fitted.capacitance.insert("A".into(), (0.0020, 0.0021));
        let held = |delay: f64, transition: f64, rise: f64| HeldOut {
            corner: "tt_n20C_1v30".into(),
            range: 0.3,
            points: vec![vec![(0.2, 0.002)]],
            beyond: vec![Vec::new()],
            values: vec![vec![[delay, transition]]],
            capacitance: BTreeMap::from([("A".to_string(), (rise, 0.0021))]),
        };
        let outside = |fitted: &CellCorner, held: &HeldOut| -> Vec<&'static str> { compare_held_out(fitted, held).unwrap().into_iter().filter(|p| p.outside).map(|p| p.figure).collect() };
        // 100 ps against 95.2 ps is 5.04% off; 50 ps against 48.1 ps is 1.9 ps off, under the 2 ps floor
        assert!(outside(&fitted, &held(0.0953, 0.0481, 0.0020)).is_empty());
        assert_eq!(outside(&fitted, &held(0.0951, 0.0481, 0.0020)), ["cell_rise"]);
        assert_eq!(outside(&fitted, &held(0.1054, 0.0470, 0.0020)), ["cell_rise", "rise_transition"]);
        // capacitance: 0.19 fF inside, 0.21 fF outside, in both directions
        assert!(outside(&fitted, &held(0.1, 0.05, 0.00219)).is_empty());
        assert_eq!(outside(&fitted, &held(0.1, 0.05, 0.00221)), ["rise_capacitance"]);
        assert_eq!(outside(&fitted, &held(0.1, 0.05, 0.00179)), ["rise_capacitance"]);
        // a disable arc is judged on its delay only
        fitted.units[0].disable = true;
        assert!(outside(&fitted, &held(0.1, 0.01, 0.0020)).is_empty());
        // a held-out run whose units do not match fails
        let mut short = held(0.1, 0.05, 0.002);
        short.values.clear();
        assert!(compare_held_out(&fitted, &short).is_err());
        // a pin with no fitted capacitance fails
        let mut extra = held(0.1, 0.05, 0.002);
        extra.capacitance.insert("B".into(), (0.001, 0.001));
        assert!(compare_held_out(&fitted, &extra).is_err());
    }

    #[test]
    fn edge_points_of_a_written_table() {
        // slews 0.1 to 2.5 ns, loads up to 4 fF, of which the first two are light
        let table = Table::new(vec![0.1, 0.5, 1.5, 2.5], vec![0.0005, 0.0012, 0.002, 0.004], vec![0.0; 16]).unwrap();
        let sorted = |mut points: Vec<(f64, f64)>| {
            points.sort_by(|a, b| a.partial_cmp(b).unwrap());
            points
        };
        let expected = sorted(vec![(1.5, 0.0005), (1.5, 0.0012), (1.5, 0.002), (1.5, 0.004), (0.1, 0.0005), (0.1, 0.0012), (0.5, 0.0005), (0.5, 0.0012)]);
        assert_eq!(sorted(edge_points(&table, 1.5, 0.0012)), expected);

        // a range between grid slews ends at the slew below it, one a hair short of a grid slew
        // still holds it, and one past the last slew ends there
        assert_eq!(sorted(edge_points(&table, 2.0, 0.0012)), expected);
        assert_eq!(sorted(edge_points(&table, 1.5 * (1.0 - 1e-12), 0.0012)), expected);
        assert!(edge_points(&table, 5.0, 0.0012).contains(&(2.5, 0.004)));
        assert!(edge_points(&table, 0.05, 0.0012).is_empty());

        // a load just above the light limit is left out below the last slew
        assert!(!edge_points(&table, 1.5, 0.0012 * 0.999).contains(&(0.5, 0.0012)));
        assert!(edge_points(&table, 1.5, 0.0012 * 1.001).contains(&(0.5, 0.0012)));

        // a table of two loads, as a disable arc has: the lighter one at every slew
        let disable = Table::new(vec![0.1, 0.5, 1.5], vec![0.0035, 0.088], vec![0.0; 6]).unwrap();
        assert_eq!(sorted(edge_points(&disable, 1.5, 0.0041)), sorted(vec![(0.1, 0.0035), (0.5, 0.0035), (1.5, 0.0035), (1.5, 0.088)]));
    }

    #[test]
    fn held_out_miss_names_the_worst_figure_in_both_orders() {
        let point = |written: f64| HeldOutPoint { label: "A->Y when !S".into(), figure: "cell_fall", slew: 0.2, load: 0.002, simulated: 0.1, written, outside: true, on_grid: false };
        for points in [vec![point(0.107), point(0.112)], vec![point(0.112), point(0.107)]] {
            let mut fitted = CellCorner::empty(&plan(false, false), &OperatingCondition {
                name: "tt_150C_1v80".into(), process: "tt".into(), voltage: 1.8, temperature: 150.0, method: Method::Fit, held_out: true,
            }, (vec![0.1], vec![0.001]));
            apply_held_out(&mut fitted, &points);
            assert_eq!(fitted.misses.len(), 1);
            assert!(fitted.misses[0].what.contains("12.0%"), "{}", fitted.misses[0].what);
            assert!(!fitted.left_out);
        }
        // a capacitance miss leaves the whole cell out
        let mut fitted = CellCorner::empty(&plan(false, false), &OperatingCondition {
            name: "tt_150C_1v80".into(), process: "tt".into(), voltage: 1.8, temperature: 150.0, method: Method::Fit, held_out: true,
        }, (vec![0.1], vec![0.001]));
        apply_held_out(&mut fitted, &[HeldOutPoint { label: "A".into(), figure: "fall_capacitance", slew: 0.0, load: 0.0, simulated: 0.002, written: 0.0023, outside: true, on_grid: false }]);
        assert!(fitted.left_out);
    }

    /// A fitted record at tt_100C_1v80 with both arcs of the test cell written.
    fn two_arc_record(held_out: bool) -> CellCorner {
        let plan = plan(false, false);
        let corner = OperatingCondition { name: "tt_100C_1v80".into(), process: "tt".into(), voltage: 1.8, temperature: 100.0, method: Method::Fit, held_out };
        let mut record = CellCorner::empty(&plan, &corner, (vec![0.1], vec![0.001]));
        let table = Table::new(vec![0.1], vec![0.001], vec![0.05]).unwrap();
        let written = written_arcs(&plan);
        let units: Vec<(usize, bool, [Table; 2])> = (0..written.len()).flat_map(|w| [true, false].map(|rises| (w, rises, [table.clone(), table.clone()]))).collect();
        record.arcs = arc_tables(&plan, &written, &units, &[]).unwrap();
        record
    }

    #[test]
    fn arc_listed_from_signoff_is_left_out() {
        let mut record = two_arc_record(false);
        assert_eq!(record.arcs.len(), 2);
        let listed = crate::config::MissConfig { cell: "cell".into(), corner: "tt_100C_1v80".into(), arc: "A->Y when S".into(), what: "cell_fall 38.1% off".into() };
        apply_listed(&mut record, &listed).unwrap();
        assert_eq!(record.arcs.len(), 1);
        assert_eq!(written_label(&record.arcs[0]), "A->Y when !S");
        assert_eq!(record.misses[0].what, "signoff: cell_fall 38.1% off");
        // the same entry again names no written arc, and fails
        assert!(apply_listed(&mut record, &listed).is_err());
    }

    #[test]
    fn cell_with_no_arc_left_is_not_written() {
        let mut record = two_arc_record(true);
        assert!(written(&record));

        // the first arc out leaves one, and the second none
        let point = |label: &str| HeldOutPoint { label: label.into(), figure: "cell_fall", slew: 0.1, load: 0.001, simulated: 0.05, written: 0.06, outside: true, on_grid: true };
        apply_held_out(&mut record, &[point("A->Y when S")]);
        assert!(written(&record));
        apply_held_out(&mut record, &[point("A->Y when !S")]);
        assert!(record.arcs.is_empty() && !record.left_out);
        assert!(!written(&record));
        assert_eq!(record.misses.len(), 2);
    }

    #[test]
    fn corner_keeps_the_cells_with_an_arc_left() {
        let plan = plan(false, false);
        let named = |name: &str, arcs: bool, left_out: bool| {
            let mut record = two_arc_record(true);
            record.cell = name.to_string();
            if !arcs {
                record.arcs.clear();
            }
            record.left_out = left_out;
            record
        };
        let (timed, arcless, capacitance) = (named("lib__timed", true, false), named("lib__arcless", false, false), named("lib__capacitance", true, true));

        // in both orders, only the timed cell is kept and only the arcless one is named
        for found in [vec![(&plan, &timed), (&plan, &arcless), (&plan, &capacitance)], vec![(&plan, &capacitance), (&plan, &arcless), (&plan, &timed)]] {
            let (cells, names) = corner_cells(found);
            assert_eq!(cells.iter().map(|(_, record)| record.cell.as_str()).collect::<Vec<_>>(), ["lib__timed"]);
            assert_eq!(names, ["lib__arcless"]);
        }

        // a corner with no cell left keeps none
        let (cells, names) = corner_cells(vec![(&plan, &arcless), (&plan, &capacitance)]);
        assert!(cells.is_empty());
        assert_eq!(names, ["lib__arcless"]);
    }

    #[test]
    fn cost_of_every_deck_is_added() {
        let corner = OperatingCondition { name: "tt_025C_1v80".into(), process: "tt".into(), voltage: 1.8, temperature: 25.0, method: Method::Direct, held_out: false };
        let mut record = CellCorner::empty(&plan(false, false), &corner, (vec![0.1], vec![0.001]));
        let result = |analysis: f64, elapsed: f64, load: f64| crate::spice::DeckResult { deck: String::new(), points: Vec::new(), analysis_seconds: analysis, elapsed_seconds: elapsed, load_seconds: load };

        // two decks of one group, the first from the cache and the second starting a process
        let mut group = Simulated::default();
        group.count("first", &result(3.0, 4.5, 0.0), true);
        group.count("second", &result(5.0, 17.5, 10.0), false);
        assert_eq!(group.decks, ["second"]);
        assert_eq!((group.cached_decks, group.processes), (1, 1));
        assert_eq!((group.analysis_seconds, group.elapsed_seconds, group.load_seconds), (8.0, 22.0, 10.0));

        // two groups add up in the cell's record
        add_record(&mut record, &group);
        let mut other = Simulated::default();
        other.count("third", &result(1.0, 2.0, 0.0), false);
        add_record(&mut record, &other);
        assert_eq!(record.decks, ["second", "third"]);
        assert_eq!((record.cached_decks, record.processes), (1, 1));
        assert_eq!((record.analysis_seconds, record.elapsed_seconds, record.load_seconds), (9.0, 24.0, 10.0));
    }

    #[test]
    fn a_pass_runs_in_the_live_sessions_that_hold_its_instances() {
        let condition = Condition { voltage: 1.8, temperature: 25.0 };
        let instance = |arc: usize| Instance { cell: 0, arc, input_rises: true };
        let jobs = |arc: usize, count: usize| -> Vec<Job> {
            (0..count).map(|k| Job { instance: instance(arc), point: Point { condition, slew: 0.1, load: 0.001 * (k + 1) as f64, stretch: 1.0 }, end: None }).collect()
        };
        let size = |_: &Instance| 8;
        let counts = |given: &Vec<Vec<Job>>| -> Vec<usize> { given.iter().map(Vec::len).collect() };

        // one session an instance: a group of all three runs each instance in its own, with no new load
        let singles = vec![vec![instance(0)], vec![instance(1)], vec![instance(2)]];
        let group: Vec<Job> = [jobs(0, 30), jobs(1, 20), jobs(2, 10)].concat();
        let (given, new) = assign(vec![group.clone()], &singles, &size);
        assert_eq!((counts(&given), new.len()), (vec![30, 20, 10], 0));

        // a session holding all three takes the group whole, whichever order the sessions come in
        for live in [vec![vec![instance(0), instance(1), instance(2)], vec![instance(0)]], vec![vec![instance(0)], vec![instance(0), instance(1), instance(2)]]] {
            let (given, new) = assign(vec![group.clone()], &live, &size);
            assert_eq!(given.iter().map(Vec::len).sum::<usize>(), 60);
            assert!(given.iter().zip(&live).any(|(jobs, held)| jobs.len() == 60 && held.len() == 3) && new.is_empty());
        }

        // a group of two in a three-instance circuit idles the third: n slots of 8 devices is a model
        // load exactly, so it runs there; at n + 1 slots each instance runs in its own circuit
        let n = LOAD_COST / 8;
        assert_eq!(n * 8, LOAD_COST, "the case wants a load of whole slots");
        let live = vec![vec![instance(0), instance(1), instance(2)], vec![instance(0)], vec![instance(1)]];
        let (given, new) = assign(vec![[jobs(0, n), jobs(1, n - 5)].concat()], &live, &size);
        assert_eq!((counts(&given), new.len()), (vec![2 * n - 5, 0, 0], 0));
        let (given, new) = assign(vec![[jobs(0, n + 1), jobs(1, n - 5)].concat()], &live, &size);
        assert_eq!((counts(&given), new.len()), (vec![0, n + 1, n - 5], 0));
        // where no smaller circuit is live, the three-instance one takes them all the same
        let (given, new) = assign(vec![[jobs(0, n + 1), jobs(1, n - 5)].concat()], &live[..1], &size);
        assert_eq!((counts(&given), new.len()), (vec![2 * n - 4], 0));

        // an instance that no live session holds needs a new one, and the others keep their sessions
        let (given, new) = assign(vec![[jobs(0, 5), jobs(3, 7)].concat()], &singles, &size);
        assert_eq!((counts(&given), new.len(), new[0].len()), (vec![5, 0, 0], 1, 7));
        let (given, new) = assign(vec![jobs(1, 5)], &[], &size);
        assert!(given.is_empty() && new.len() == 1);
    }

    #[test]
    fn output_capacitance_of_the_corner_itself() {
        // Z measured at the header corner and at the slowest node; the corner writes its own figure
        let (own, node) = (Condition { voltage: 1.8, temperature: 25.0 }, Condition { voltage: 1.2, temperature: -40.0 });
        let found = vec![("Z".to_string(), own, 0.0028), ("Z".to_string(), node, 0.0031)];
        assert_eq!(output_capacitance_at(&found, own), [("Z".to_string(), 0.0028)]);
        assert_eq!(output_capacitance_at(&found, node), [("Z".to_string(), 0.0031)]);
        // a corner with no fit node measures at itself alone
        assert_eq!(output_capacitance_at(&found[..1], own), [("Z".to_string(), 0.0028)]);
        assert!(output_capacitance_at(&found, Condition { voltage: 1.8, temperature: -40.0 }).is_empty());
    }

    #[test]
    fn centres_of_one_condition() {
        let (own, node) = (Condition { voltage: 1.8, temperature: 25.0 }, Condition { voltage: 1.2, temperature: -40.0 });
        // the new centres of a pass, judged condition by condition
        let centres = vec![(own, 0, 0), (node, 0, 0), (own, 1, 2), (node, 2, 1)];
        assert_eq!(centres_of(&centres, own), [&(own, 0, 0), &(own, 1, 2)]);
        assert_eq!(centres_of(&centres, node), [&(node, 0, 0), &(node, 2, 1)]);
        // a corner with no fit node still judges its own centres
        assert_eq!(centres_of(&centres[..1], own), [&(own, 0, 0)]);
        // the centres kept for the held-out runs are the corner's own, matched on supply and temperature
        let same_supply = Condition { voltage: 1.8, temperature: -40.0 };
        let checked = BTreeSet::from([key(own, 0.25, 0.0035), key(node, 0.15, 0.0015), key(own, 0.15, 0.0015), key(same_supply, 0.35, 0.001), key(node, 0.3, 0.0025)]);
        assert_eq!(checked_at(&checked, own), [(0.15, 0.0015), (0.25, 0.0035)]);
        assert_eq!(checked_at(&checked, node), [(0.15, 0.0015), (0.3, 0.0025)]);
    }

    #[test]
    fn fit_node_name_at_zero_celsius() {
        assert_eq!(node_name("tt", Condition { voltage: 1.8, temperature: 0.0 }), "tt_000C_1v80");
        assert_eq!(node_name("tt", Condition { voltage: 1.8, temperature: 0.4 }), "tt_000C_1v80");
        // below zero the sign is kept, even where the temperature rounds to 0
        assert_eq!(node_name("tt", Condition { voltage: 1.8, temperature: -0.4 }), "tt_n00C_1v80");
    }

    /// The node grid 3 by 3 and the header corner's refined grid, which adds a slew of 0.15 ns and
    /// a load of 3 fF, with the transition `law` and the delay `delay` at every fit node. The
    /// anchors lie on the law on the node grid, and between its points the node-grid spline is off
    /// by +3 ps at the header corner and -4 ps at the slowest node. The target is the node 1.5 V, 25 C.
    fn blend_case(law: fn(Condition, f64, f64) -> f64, delay: fn(Condition, f64, f64) -> f64) -> (CellPlan, CellCorner, NodeSet, OperatingCondition) {
        let (slews, loads) = (vec![0.1, 0.2, 0.4], vec![0.001, 0.002, 0.004]);
        let (fine_slews, fine_loads) = (vec![0.1, 0.15, 0.2, 0.4], vec![0.001, 0.002, 0.003, 0.004]);
        let table = |slews: &[f64], loads: &[f64], value: &dyn Fn(f64, f64) -> f64| {
            let values = slews.iter().flat_map(|&s| loads.iter().map(move |&l| (s, l))).map(|(s, l)| value(s, l)).collect();
            Table::new(slews.to_vec(), loads.to_vec(), values).unwrap()
        };
        let figures = |c: Condition| [table(&slews, &loads, &|s, l| delay(c, s, l)), table(&slews, &loads, &|s, l| law(c, s, l))];
        let axes = [SlewAxis::Linear, SlewAxis::Log];
        let anchor = |c: Condition, error: f64| {
            let coarse = figures(c);
            [0, 1].map(|figure| {
                let carried = |s: f64, l: f64| coarse[figure].spline_lookup(s, l, axes[figure]).unwrap();
                table(&fine_slews, &fine_loads, &|s, l| if slews.contains(&s) && loads.contains(&l) { carried(s, l) } else { carried(s, l) + error })
            })
        };
        let (voltages, temperatures) = (vec![1.2, 1.35, 1.5, 1.7, 1.95], vec![-40.0, 25.0, 125.0]);
        let conditions: Vec<Condition> = voltages.iter().flat_map(|&voltage| temperatures.iter().map(move |&temperature| Condition { voltage, temperature })).collect();
        // capacitance linear in supply and temperature, rise and fall apart
        let capacitance = |c: Condition| {
            let (dv, dt) = (c.voltage - 1.5, c.temperature - 25.0);
            BTreeMap::from([("A".to_string(), (0.0020 + 0.001 * dv + 1e-6 * dt, 0.0017 + 0.0005 * dv - 2e-6 * dt))])
        };

        let mut cell = plan(false, false);
        cell.arcs.truncate(1);
        let header_corner = OperatingCondition { name: "tt_025C_1v80".into(), process: "tt".into(), voltage: 1.8, temperature: 25.0, method: Method::Direct, held_out: false };
        let mut header = CellCorner::empty(&cell, &header_corner, (slews.clone(), loads.clone()));
        let (own, slowest) = (condition_of(&header_corner), Condition { voltage: 1.2, temperature: -40.0 });
        header.units.push(UnitRecord { node: Some(anchor(slowest, -0.004)), ..unit_record(anchor(own, 0.003), false) });
        let nodes = NodeSet {
            fit: FitGrid { voltage: voltages.clone(), temperature: temperatures.clone(), slew_corner: "ss_n40C_1v44".into() },
            tables: vec![conditions.iter().map(|&c| figures(c)).collect()],
            capacitance: conditions.iter().map(|&c| capacitance(c)).collect(),
            conditions,
            middle: vec![None],
            cost: header.clone(),
        };
        let target = OperatingCondition { name: "tt_025C_1v50".into(), process: "tt".into(), voltage: 1.5, temperature: 25.0, method: Method::Fit, held_out: false };
        (cell, header, nodes, target)
    }

    /// The node-grid spline of a law of `blend_case` at the target, between its points.
    fn blend_expected(law: fn(Condition, f64, f64) -> f64, figure: usize, slew: f64, load: f64) -> f64 {
        let (slews, loads) = (vec![0.1, 0.2, 0.4], vec![0.001, 0.002, 0.004]);
        let at = Condition { voltage: 1.5, temperature: 25.0 };
        let values = slews.iter().flat_map(|&s| loads.iter().map(move |&l| (s, l))).map(|(s, l)| law(at, s, l)).collect();
        let axis = if figure == 0 { SlewAxis::Linear } else { SlewAxis::Log };
        Table::new(slews, loads, values).unwrap().spline_lookup(slew, load, axis).unwrap()
    }

    #[test]
    fn fitted_corner_weight_by_least_squares_where_the_middle_hardly_moves() {
        // transition = base exp(g (1.8 - V) + h (1.8 - V)^2), with g 0 at the middle of the node grid,
        // so that the middle point does not move, and h 1 on the 0.4 ns row and 0 below it; at the
        // target ln(target/header) = 0.3 g + 0.09 h and at the slowest node ln(node/header) =
        // 0.6 g + 0.36 h, so the least squares give 0.5 without the 0.4 ns row and less with it
        fn law(c: Condition, s: f64, l: f64) -> f64 {
            let g = ((s - 0.2) / 0.1).powi(2) + ((l - 0.002) / 0.001).powi(2);
            let h = if s > 0.3 { 1.0 } else { 0.0 };
            (0.02 + 0.1 * s + 20.0 * l) * (g * (1.8 - c.voltage) + h * (1.8 - c.voltage).powi(2)).exp()
        }
        // the delay moves with temperature as well, so a weight taken from it would differ
        fn delay(c: Condition, s: f64, l: f64) -> f64 {
            2.0 * law(c, s, l) * ((25.0 - c.temperature) / 65.0).exp()
        }
        let (cell, header, nodes, target) = blend_case(law, delay);
        let blended = |weight: f64| 0.003 * (1.0 - weight) - 0.004 * weight;

        // every row inside a range of 0.4 ns
        let points: Vec<(f64, f64)> = [0.1, 0.2, 0.4].iter().flat_map(|&s| [0.001, 0.002, 0.004].map(|l| (s, l))).collect();
        let spans = |s: f64, l: f64| {
            let (header, node) = (law(Condition { voltage: 1.8, temperature: 25.0 }, s, l), law(Condition { voltage: 1.2, temperature: -40.0 }, s, l));
            ((law(Condition { voltage: 1.5, temperature: 25.0 }, s, l) / header).ln(), (node / header).ln())
        };
        let product: f64 = points.iter().map(|&(s, l)| spans(s, l).0 * spans(s, l).1).sum();
        let square: f64 = points.iter().map(|&(s, l)| spans(s, l).1.powi(2)).sum();
        let whole = product / square;
        assert!(whole > 0.3 && whole < 0.49, "{whole}");
        let (record, _) = fitted(&cell, &header, &nodes, &target, fit::Supply::Spline, 0.4).unwrap();
        for (figure, figure_law) in [(0, delay as fn(Condition, f64, f64) -> f64), (1, law)] {
            let written = record.units[0].own[figure].at(1, 2);
            let expected = blend_expected(figure_law, figure, 0.15, 0.003) + blended(whole);
            assert!((written - expected).abs() < 1e-9, "{figure}: {written} against {expected}");
        }

        // a range that ends at 0.2 ns leaves the 0.4 ns row out of the weight
        let (short, _) = fitted(&cell, &header, &nodes, &target, fit::Supply::Spline, 0.2).unwrap();
        let written = short.units[0].own[1].at(1, 2);
        let expected = blend_expected(law, 1, 0.15, 0.003) + blended(0.5);
        assert!((written - expected).abs() < 1e-9, "{written} against {expected}");
    }

    #[test]
    fn fitted_corner_weight_from_the_middle_of_the_node_grid() {
        // transition = base exp((1.8 - V) + b (25 - T) / 65); b is 0 at the
        // middle of the node grid and 0.6 at its first point, so at the node 1.5 V, 25 C the weight
        // ln(target/header) / ln(node/header) = 0.3 / (0.6 + b) is 0.5 at the middle and 0.25 at the first
        fn law(c: Condition, s: f64, l: f64) -> f64 {
            let b = 0.3 * ((s - 0.2) / 0.1).powi(2) + 0.3 * ((l - 0.002) / 0.001).powi(2);
            (0.02 + 0.1 * s + 20.0 * l) * ((1.8 - c.voltage) + b * (25.0 - c.temperature) / 65.0).exp()
        }
        // the delay moves with temperature as well, so a weight taken from it would differ
        fn delay(c: Condition, s: f64, l: f64) -> f64 {
            2.0 * law(c, s, l) * ((25.0 - c.temperature) / 65.0).exp()
        }
        let slews = vec![0.1, 0.2, 0.4];
        let (fine_slews, fine_loads) = (vec![0.1, 0.15, 0.2, 0.4], vec![0.001, 0.002, 0.003, 0.004]);
        let (cell, header, nodes, target) = blend_case(law, delay);
        let (record, _) = fitted(&cell, &header, &nodes, &target, fit::Supply::Spline, *slews.last().unwrap()).unwrap();

        // the target is a node, so the fit gives its tables; between their points the weight 0.5
        // blends +3 and -4 ps to -0.5 ps (the first point's weight 0.25 would give +1.25 ps)
        for figure in 0..2 {
            let written = &record.units[0].own[figure];
            assert_eq!((written.index_1.clone(), written.index_2.clone()), (fine_slews.clone(), fine_loads.clone()));
            let on_node = written.at(2, 3);
            let figure_law = if figure == 0 { delay } else { law };
            let law_there = figure_law(condition_of(&target), 0.2, 0.004);
            assert!((on_node - law_there).abs() < 1e-12, "{figure}: {on_node} on the node grid");
            let expected = blend_expected(figure_law, figure, 0.15, 0.003) + 0.5 * 0.003 - 0.5 * 0.004;
            assert!((written.at(1, 2) - expected).abs() < 1e-9, "{figure}: {} against {expected}", written.at(1, 2));
        }
        let (rise, fall) = record.capacitance["A"];
        assert!((rise - 0.0020).abs() < 1e-12 && (fall - 0.0017).abs() < 1e-12, "rise {rise}, fall {fall}");

        // the written tables end at the range and keep its row exactly
        let (short, _) = fitted(&cell, &header, &nodes, &target, fit::Supply::Spline, 0.2).unwrap();
        let cut = short.arcs[0].cell_rise.as_ref().unwrap();
        assert_eq!(cut.index_1, [0.1, 0.15, 0.2]);
        let whole = &record.units[0].own[0];
        for column in 0..fine_loads.len() {
            assert_eq!(cut.at(2, column).to_bits(), whole.at(2, column).to_bits());
        }
        assert!(fitted(&cell, &header, &nodes, &target, fit::Supply::Spline, 0.3).is_err(), "a range off the grid");

        // an anchor miss past a corner's range leaves the arc in; one inside it leaves the arc out,
        // at either anchor, and a miss of another corner does not count
        let arc = written_arcs(&cell)[0].label();
        for place in ["tt_025C_1v80", "tt_n40C_1v20"] {
            let mut missed = header.clone();
            missed.anchor_misses.push((Miss { cell: cell.config.name.clone(), arc: arc.clone(), corner: place.into(), what: "cell_rise between grid points".into() }, 0.3));
            let (kept, _) = fitted(&cell, &missed, &nodes, &target, fit::Supply::Spline, 0.2).unwrap();
            assert_eq!((kept.arcs.len(), kept.misses.len()), (1, 0), "{place}");
            let (dropped, _) = fitted(&cell, &missed, &nodes, &target, fit::Supply::Spline, 0.4).unwrap();
            assert_eq!((dropped.arcs.len(), dropped.misses.len()), (0, 1), "{place}");
            assert!(dropped.misses[0].what.contains("slew 0.3000 ns"), "{}", dropped.misses[0].what);
        }
        let mut elsewhere = header.clone();
        elsewhere.anchor_misses.push((Miss { cell: cell.config.name.clone(), arc: arc.clone(), corner: "ss_n40C_1v44".into(), what: String::new() }, 0.1));
        assert_eq!(fitted(&cell, &elsewhere, &nodes, &target, fit::Supply::Spline, 0.4).unwrap().0.arcs.len(), 1);

        // a row of the list of unmet figures leaves the arc out, whichever configuration wrote it
        let listed = crate::pending::listed_misses(&format!("kiln:miss:{}/tt_025C_1v50/{}  found by the release set\n", cell.config.name, arc.replace(" when ", "@")), "pending").unwrap();
        let mut other = record.clone();
        apply_pending(&mut other, &listed, "pending", false);
        assert!(other.arcs.is_empty());
        assert_eq!(other.misses[0].what, "listed in pending: found by the release set");
        let mut measured = record.clone();
        apply_pending(&mut measured, &listed, "pending", true);
        assert!(measured.misses[0].what.contains("nothing in this run fails under it"));
        // an arc this run left out keeps its own miss, and a row of another corner leaves the arc in
        let mut own = dropped_at_anchor(&cell, &header, &nodes, &target, &arc);
        apply_pending(&mut own, &listed, "pending", true);
        assert_eq!(own.misses.len(), 1);
        assert!(own.misses[0].what.contains("anchors the fit"));
        let mut elsewhere = short.clone();
        elsewhere.corner.name = "tt_100C_1v80".into();
        apply_pending(&mut elsewhere, &listed, "pending", false);
        assert_eq!(elsewhere.arcs.len(), 1);
    }

    fn dropped_at_anchor(cell: &CellPlan, header: &CellCorner, nodes: &NodeSet, target: &OperatingCondition, arc: &str) -> CellCorner {
        let mut missed = header.clone();
        missed.anchor_misses.push((Miss { cell: cell.config.name.clone(), arc: arc.to_string(), corner: "tt_025C_1v80".into(), what: String::new() }, 0.15));
        fitted(cell, &missed, nodes, target, fit::Supply::Spline, 0.4).unwrap().0
    }

    #[test]
    fn nearest_node_in_both_orders() {
        assert_eq!(nearest(&[1.20, 1.35, 1.50], 1.30).unwrap(), 1.35);
        assert_eq!(nearest(&[1.50, 1.35, 1.20], 1.30).unwrap(), 1.35);
        assert_eq!(nearest(&[-40.0, 25.0, 125.0], -20.0).unwrap(), -40.0);
        assert_eq!(nearest(&[125.0, 25.0, -40.0], 90.0).unwrap(), 125.0);
        // halfway takes the lower node, in both orders
        assert_eq!(nearest(&[1.2, 1.4], 1.3).unwrap(), nearest(&[1.4, 1.2], 1.3).unwrap());
        assert!(nearest(&[], 1.3).is_err());
        assert!(nearest(&[1.2, f64::NAN], 1.3).is_err());
    }
}
