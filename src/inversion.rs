// Temperature inversion study: the supply at which each arc edge's delay-temperature slope flips

use crate::characterise::{self, CellPlan, NodeSet, RunContext};
use crate::deck::{Condition, DeckInput, Instance, JobContext, Point};
use crate::fit;
use crate::logic::Kind;
use crate::measure::{disable_point, edge_point};
use crate::pending::ListedInversion;
use crate::slope::{self, Bracket, COLD, HOT, OFFSET, Run, Sweep};
use crate::spice::{DeckResult, Session};
use anyhow::{Context, Result, bail};
use serde::Serialize;

/// The fit's own inversion voltage of an edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum FitEstimate {
    /// the direct inversion voltage lies outside the fit's supply nodes
    OutsideNodes,
    /// the fitted slope keeps its sign over the fit's supply nodes
    NoFlip,
    /// V
    At(f64),
}

/// One output edge of one written arc, at the middle entry of the header corner's kit grid.
#[derive(Debug, Clone)]
pub struct EdgeStudy {
    /// the written arc's label, as in the miss list
    pub arc: String,
    /// cell_rise or cell_fall
    pub edge: &'static str,
    /// ns
    pub slew: f64,
    /// pF
    pub load: f64,
    /// every sweep supply, rising
    pub sweep: Vec<Run>,
    pub found: Sweep,
    /// the first flip after bisection
    pub bracket: Option<Bracket>,
    /// the bisection's runs, in order
    pub bisection: Vec<Run>,
    /// the two runs of the confirmation deck, 20 mV below and above the estimate
    pub confirmation: Option<[Run; 2]>,
    pub fit: Option<FitEstimate>,
    /// the reason of the pending row where a failed confirmation of this edge is listed
    pub listed: Option<String>,
}

impl EdgeStudy {
    /// whether the confirmation runs agree with the bracket, where there is a flip
    pub fn confirmed(&self) -> Option<bool> {
        let bracket = self.bracket.as_ref()?;
        let [lower, upper] = self.confirmation.as_ref()?;
        Some(crate::slope::confirmed(bracket, lower, upper))
    }

    /// the inversion voltage, where it is confirmed
    pub fn inversion(&self) -> Option<f64> {
        match self.confirmed() {
            Some(true) => self.bracket.as_ref().map(Bracket::estimate),
            _ => None,
        }
    }

    /// every run of the edge, rising in supply
    pub fn runs(&self) -> Vec<Run> {
        let mut runs: Vec<Run> = self.sweep.iter().chain(&self.bisection).copied().collect();
        runs.sort_by(|a, b| a.voltage.total_cmp(&b.voltage));
        runs
    }
}

/// The study of one cell, with what its ngspice runs cost.
#[derive(Debug, Clone)]
pub struct CellStudy {
    pub cell: String,
    pub edges: Vec<EdgeStudy>,
    pub analysis_seconds: f64,
    pub elapsed_seconds: f64,
    pub load_seconds: f64,
    /// ngspice processes started, each a model load
    pub processes: usize,
    pub transients: usize,
}

/// The study of one library.
#[derive(Debug, Clone)]
pub struct Study {
    /// the kit's library, for example sky130_fd_sc_hdll
    pub library: String,
    /// the configuration, commit and date of the run
    pub run: String,
    /// the fit's supply nodes, V
    pub fit_supplies: Vec<f64>,
    pub cells: Vec<CellStudy>,
}

const TEMPLATE: &str = include_str!("../templates/inversion.sp");

/// Supply of an instance that idles in a transient, V.
const IDLE_SUPPLY: f64 = 1.8;

/// The confirmation decks' largest time step against the sweep's at the same supply, and against
/// the least mean step that the bracket's runs took while their outputs crossed between the slew
/// thresholds. ngspice's truncation-error control, not the largest step, sets the step across an
/// edge, so a quarter of the sweep's largest step alone left hdll a21oi_2 with 38 to 47 time points
/// across each output edge in its confirmation deck, as many as in its bisection.
const CONFIRMATION_STEP: f64 = 0.25;

/// Times the settle window of a job may double. Near the threshold the delay grows far faster
/// than the characterisation's window rule, which scales with the cube of 1.8 V over the supply:
/// hd inv_1 at 0.90 V and -40 C took 29 ns to rise into 10 fF, against 0.63 ns at 125 C.
const RETRIES: usize = 6;

/// One instance at one supply and temperature.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Job {
    instance: usize,
    voltage: f64,
    temperature: f64,
    stretch: f64,
    /// largest time step, s
    cap: f64,
}

/// One arc edge: its label, its instances (the written arc's states) and its unit in the fit nodes.
struct Edge {
    arc: String,
    output_rises: bool,
    instances: Vec<usize>,
    node_unit: usize,
}

/// A cell's circuit with its instances and the point at which they run.
struct Bench<'a> {
    input: DeckInput<'a>,
    instances: Vec<Instance>,
    /// external load of each instance, pF
    loads: Vec<f64>,
    slew: f64,
    /// the load index, pF, which sizes the settle window
    load: f64,
    load_scale: f64,
}

#[derive(Serialize)]
struct SlotContext {
    id: usize,
    temperature: String,
    step: String,
    max_step: String,
    stop: String,
    jobs: Vec<JobContext>,
}

fn number(value: f64) -> String {
    format!("{value:.9e}")
}

/// Puts jobs in transient slots: a slot a temperature, each instance at most once, in the order given.
fn pack(jobs: &[Job]) -> Vec<(f64, Vec<Option<usize>>)> {
    let mut slots: Vec<(f64, Vec<Option<usize>>)> = Vec::new();
    let count = jobs.iter().map(|job| job.instance + 1).max().unwrap_or(0);
    for (index, job) in jobs.iter().enumerate() {
        let free = slots.iter().position(|(temperature, members)| *temperature == job.temperature && members[job.instance].is_none());
        match free {
            Some(slot) => slots[slot].1[job.instance] = Some(index),
            None => {
                let mut members = vec![None; count];
                members[job.instance] = Some(index);
                slots.push((job.temperature, members));
            }
        }
    }
    slots
}

impl Bench<'_> {
    fn timing(&self, job: &Job) -> crate::deck::Timing {
        let point = Point { condition: Condition { voltage: job.voltage, temperature: job.temperature }, slew: self.slew, load: self.load, stretch: job.stretch };
        crate::deck::timing(&point, self.load_scale, &self.input)
    }

    /// The control commands of jobs packed in slots, every instance of the circuit set in each.
    fn control(&self, jobs: &[Job], slots: &[(f64, Vec<Option<usize>>)], step_scale: f64) -> Result<String> {
        let mut contexts = Vec::new();
        for (id, (temperature, members)) in slots.iter().enumerate() {
            let timings: Vec<crate::deck::Timing> = members.iter().flatten().map(|&j| self.timing(&jobs[j])).collect();
            let cap = members.iter().flatten().map(|&j| jobs[j].cap).fold(f64::INFINITY, f64::min);
            let step = (timings.iter().map(|timing| timing.max_step).fold(f64::INFINITY, f64::min) * step_scale).min(cap);
            let stop = timings.iter().map(|timing| timing.stop).fold(0.0, f64::max);
            let mut job_contexts = Vec::new();
            for (position, instance) in self.instances.iter().enumerate() {
                let arc = &self.input.cells[instance.cell].arcs[instance.arc];
                job_contexts.push(match members.get(position).copied().flatten() {
                    Some(index) => JobContext::active(position, instance, arc, jobs[index].voltage, self.loads[position], &self.timing(&jobs[index]), self.input.thresholds)?,
                    None => JobContext::idle(position, instance, IDLE_SUPPLY, matches!(arc.kind, Kind::Disable { .. })),
                });
            }
            contexts.push(SlotContext {
                id,
                temperature: format!("{temperature}"),
                step: number(step / 10.0),
                max_step: number(step),
                stop: number(stop),
                jobs: job_contexts,
            });
        }
        crate::deck::fill(TEMPLATE, minijinja::context! { slots => minijinja::Value::from(minijinja::value::Serde(&contexts)) })
            .with_context(|| format!("deck {} does not render", self.input.title))
    }

    /// One job's delay from its measures, ns, with the mean time step that ngspice took while the
    /// output crossed from one slew threshold to the other, s (infinite for a disable arc, whose
    /// output is held).
    fn delay(&self, job: &Job, measures: &crate::spice::Measures) -> Result<(f64, f64)> {
        let instance = self.instances[job.instance];
        let arc = &self.input.cells[instance.cell].arcs[instance.arc];
        let output_rises = arc.output_rises(instance.input_rises).context("an input edge that does not exercise its arc")?;
        if let Kind::Disable { .. } = arc.kind {
            return Ok((disable_point(measures, job.voltage)?.delay, f64::INFINITY));
        }
        let point = edge_point(measures, output_rises, job.voltage, self.input.thresholds)?;
        let points = *measures.get("w").context("measure w is missing")?;
        if points < 1.0 {
            bail!("no time point lies between the slew thresholds of the output");
        }
        Ok((point.delay, measures["t"] / points))
    }

    fn describe(&self, job: &Job) -> String {
        let instance = self.instances[job.instance];
        let cell = &self.input.cells[instance.cell];
        format!(
            "{} {} input {} at {} V and {} C",
            cell.name,
            crate::characterise::arc_label(&cell.arcs[instance.arc]),
            if instance.input_rises { "rising" } else { "falling" },
            job.voltage,
            job.temperature
        )
    }
}

/// Where a cell's transients run: the sweep's session, or decks of their own.
enum Place<'a> {
    Session(&'a mut Session),
    Decks { circuit: &'a str },
}

/// What a cell's runs cost.
#[derive(Default)]
struct Cost {
    analysis_seconds: f64,
    elapsed_seconds: f64,
    load_seconds: f64,
    processes: usize,
    transients: usize,
}

impl Cost {
    fn count(&mut self, result: &DeckResult) {
        self.analysis_seconds += result.analysis_seconds;
        self.elapsed_seconds += result.elapsed_seconds;
        self.load_seconds += result.load_seconds;
        if result.load_seconds > 0.0 {
            self.processes += 1;
        }
        self.transients += result.points.len();
    }
}

/// Runs jobs and returns each one's delay in ns and its time step across the output edge, in the order given. A job whose measure is missing
/// or whose output has not settled runs again with its window doubled, up to RETRIES times; after
/// that the study fails with the deck's name.
fn simulate(context: &RunContext, bench: &Bench, place: &mut Place, name: &str, jobs: &[Job], step_scale: f64, cost: &mut Cost) -> Result<Vec<(f64, f64)>> {
    let worker = rayon::current_thread_index().unwrap_or(0);
    let mut delays = vec![(f64::NAN, f64::NAN); jobs.len()];
    let mut pending: Vec<(usize, Job)> = jobs.iter().copied().enumerate().collect();
    let mut attempt = 0;
    while !pending.is_empty() {
        let deck_name = if attempt == 0 { name.to_string() } else { format!("{name}_retry{attempt}") };
        let batch: Vec<Job> = pending.iter().map(|(_, job)| *job).collect();
        let slots = pack(&batch);
        let control = bench.control(&batch, &slots, step_scale)?;
        let (count, instances) = (slots.len(), bench.instances.len());
        let result = match place {
            Place::Session(session) => {
                if context.cache_only {
                    context.runner.cached_batch(session, &deck_name, &control, count, instances)?
                } else {
                    context.runner.run_batch(session, &deck_name, &control, count, instances, worker)?.0
                }
            }
            Place::Decks { circuit } => {
                let text = crate::deck::standalone(circuit, &control);
                if context.cache_only {
                    let key = context.runner.key(&text)?;
                    context.runner.cached(&key)?.with_context(|| format!("deck {deck_name} is not in the cache; run kiln inversion first"))?
                } else {
                    context.runner.run(&deck_name, &text, count, instances, worker)?.0
                }
            }
        };
        cost.count(&result);
        if result.points.len() != count || result.points.iter().any(|slot| slot.len() != instances) {
            bail!("deck {deck_name}: the result does not have the deck's slots and instances");
        }
        let mut failed = Vec::new();
        for ((_, members), measures) in slots.iter().zip(&result.points) {
            for (member, measures) in members.iter().zip(measures) {
                let Some(index) = member else { continue };
                let (position, job) = pending[*index];
                match bench.delay(&job, measures) {
                    Ok(found) => delays[position] = found,
                    Err(_) if attempt < RETRIES => {
                        failed.push((position, Job { stretch: job.stretch * 2.0, ..job }));
                    }
                    Err(error) => bail!("deck {deck_name}: {}: {error:#}", bench.describe(&job)),
                }
            }
        }
        pending = failed;
        attempt += 1;
    }
    Ok(delays)
}

/// The Run of every (edge, supply, largest step) asked, from one set of transients at both
/// temperatures, the slowest of an edge's instances at each, with the least time step that any of
/// them took across its output edge.
fn runs_at(context: &RunContext, bench: &Bench, place: &mut Place, name: &str, edges: &[Edge], asked: &[(usize, f64, f64)], step_scale: f64, cost: &mut Cost) -> Result<Vec<(Run, f64)>> {
    let mut jobs = Vec::new();
    for temperature in [COLD, HOT] {
        for &(edge, voltage, cap) in asked {
            for &instance in &edges[edge].instances {
                let job = Job { instance, voltage, temperature, stretch: 1.0, cap };
                if !jobs.contains(&job) {
                    jobs.push(job);
                }
            }
        }
    }
    let found = simulate(context, bench, place, name, &jobs, step_scale, cost)?;
    let of = |edge: usize, voltage: f64, temperature: Option<f64>| {
        jobs.iter().zip(&found).filter(move |(job, _)| edges[edge].instances.contains(&job.instance) && job.voltage == voltage && temperature.is_none_or(|t| job.temperature == t)).map(|(_, found)| *found)
    };
    let slowest = |edge: usize, voltage: f64, temperature: f64| of(edge, voltage, Some(temperature)).map(|(delay, _)| delay).fold(f64::NEG_INFINITY, f64::max);
    Ok(asked
        .iter()
        .map(|&(edge, voltage, _)| {
            let step = of(edge, voltage, None).map(|(_, step)| step).fold(f64::INFINITY, f64::min);
            (Run { voltage, cold: slowest(edge, voltage, COLD), hot: slowest(edge, voltage, HOT) }, step)
        })
        .collect())
}

/// The fit's inversion voltage of one entry, from its delays at every node (supply, then
/// temperature), where the fit's supply nodes hold the direct one.
fn fit_estimate(grid: &fit::Nodes, series: &[Vec<f64>], inversion: f64) -> Result<FitEstimate> {
    let low = grid.voltages.iter().copied().fold(f64::INFINITY, f64::min);
    let high = grid.voltages.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if !(low..=high).contains(&inversion) {
        return Ok(FitEstimate::OutsideNodes);
    }
    let slope = |voltage: f64| -> Result<f64> {
        let hot = fit::entry(grid, series, voltage, HOT, fit::Supply::Spline)?.value;
        let cold = fit::entry(grid, series, voltage, COLD, fit::Supply::Spline)?.value;
        Ok(1000.0 * (hot - cold) / (HOT - COLD))
    };
    Ok(match slope::first_zero(low, high, slope)? {
        Some(voltage) => FitEstimate::At(voltage),
        None => FitEstimate::NoFlip,
    })
}

/// One unit's delay at the study's point at every node (supply, then temperature). The node tables
/// of a three-state output take each node's own capacitance of the pin off the load index, so there
/// the entry is looked up at the study's external load plus that node's capacitance, which is the
/// load that the direct runs see. Looked up at the fixed index instead, the fit put hdll ebufn_2 A to
/// Z rise 65 mV above the direct runs, because the pin's capacitance moves by 0.38 fF from -40 to 125 C.
fn node_delays(nodes: &NodeSet, unit: usize, slew: f64, load: f64, three_state: Option<(&str, f64)>) -> Result<Vec<Vec<f64>>> {
    let count = nodes.fit.temperature.len();
    let tables = nodes.tables.get(unit).context("the fit nodes lack an arc edge of the study")?;
    let mut series = Vec::new();
    for v in 0..nodes.fit.voltage.len() {
        let mut row = Vec::new();
        for t in 0..count {
            let index = v * count + t;
            let at = match three_state {
                Some((pin, external)) => {
                    let (capacitance, _) = nodes.capacitance.get(index).and_then(|pins| pins.get(pin)).with_context(|| format!("the fit nodes have no capacitance of {pin}"))?;
                    external + capacitance
                }
                None => load,
            };
            row.push(tables.get(index).context("the fit nodes lack a node of the study")?[0].lookup(slew, at));
        }
        series.push(row);
    }
    Ok(series)
}

/// A pin's capacitance at a supply and temperature, fitted in y over the nodes, pF.
fn capacitance_at(nodes: &NodeSet, pin: &str, condition: Condition) -> Result<f64> {
    let grid = fit::Nodes { voltages: nodes.fit.voltage.clone(), temperatures: nodes.fit.temperature.clone() };
    let count = grid.temperatures.len();
    let value = |index: usize| nodes.capacitance.get(index).and_then(|pins| pins.get(pin)).map(|(rise, _)| *rise).with_context(|| format!("the fit nodes have no capacitance of {pin}"));
    let series = (0..grid.voltages.len()).map(|v| (0..count).map(|t| value(v * count + t)).collect::<Result<Vec<f64>>>()).collect::<Result<Vec<_>>>()?;
    Ok(fit::entry_in_y(&grid, &series, condition.voltage, condition.temperature)?.value)
}

/// The position of an item in a list, added at the end where it is not there yet.
fn place_in<T: PartialEq>(list: &mut Vec<T>, item: T) -> usize {
    match list.iter().position(|found| *found == item) {
        Some(position) => position,
        None => {
            list.push(item);
            list.len() - 1
        }
    }
}

/// The study of one cell: the sweep and its bisection in one ngspice session, then the
/// confirmation runs in a deck of their own.
pub fn study_cell(context: &RunContext, plan: &CellPlan, nodes: &NodeSet, listed: &[ListedInversion]) -> Result<CellStudy> {
    let (header, _) = characterise::fit_header(context.config).context("the configuration has no fit of its header corner's process")?;
    let (slews, loads) = characterise::direct_grid(context.config, context.kit, &plan.config, header)?;
    if slews.is_empty() || loads.is_empty() {
        bail!("cell {}: the kit's grid at {} is empty", plan.config.name, header.name);
    }
    let (slew, load) = (slews[slews.len() / 2], loads[loads.len() / 2]);
    let load_scale = loads[loads.len() - 1];

    // arc edges and their instances, each instance once
    let written = characterise::written_arcs(plan);
    let mut instances: Vec<Instance> = Vec::new();
    let mut edges = Vec::new();
    for (node_unit, (index, output_rises, members)) in characterise::unit_instances(plan, &written)?.into_iter().enumerate() {
        let positions = members.into_iter().map(|member| place_in(&mut instances, member)).collect();
        edges.push(Edge { arc: written[index].label(), output_rises, instances: positions, node_unit });
    }
    if edges.is_empty() {
        bail!("cell {} has no arc edge", plan.config.name);
    }

    // external loads: a three-state output's own capacitance is part of the index
    let at_header = characterise::condition_of(header);
    let mut external = Vec::new();
    for instance in &instances {
        let pin = &plan.arcs[instance.arc].pin;
        external.push(if plan.three_state.contains_key(pin) {
            crate::deck::external_load(load, capacitance_at(nodes, pin, at_header)?, &plan.config.name, pin, &header.name)?
        } else {
            load
        });
    }

    // sweep and bisection
    let stem = format!("{}__inversion", plan.config.name);
    let input = DeckInput { title: stem.clone(), ..characterise::cell_input(context, plan, header, load_scale, &[]) };
    let bench = Bench { input, instances, loads: external, slew, load, load_scale };
    let circuit = crate::deck::own_supplies(&bench.input, &bench.instances, IDLE_SUPPLY)?;
    let mut session = Session::new(&stem, circuit, IDLE_SUPPLY);
    let mut cost = Cost::default();
    let swept = sweep_and_bisect(context, &bench, &mut session, &stem, &edges, &mut cost);
    session.close()?;
    let Swept { sweeps, founds, brackets, bisections, steps } = swept?;

    // confirmation, in a deck of only the edges that flip
    let flipping: Vec<usize> = (0..edges.len()).filter(|&e| brackets[e].is_some()).collect();
    let mut confirmations: Vec<Option<[Run; 2]>> = vec![None; edges.len()];
    if !flipping.is_empty() {
        let mut kept: Vec<usize> = Vec::new();
        let mut subset = Vec::new();
        for &e in &flipping {
            let positions = edges[e].instances.iter().map(|&member| place_in(&mut kept, member)).collect();
            subset.push(Edge { arc: edges[e].arc.clone(), output_rises: edges[e].output_rises, instances: positions, node_unit: edges[e].node_unit });
        }
        let name = format!("{stem}_confirm");
        let apart = Bench {
            input: DeckInput { title: name.clone(), ..bench.input.clone() },
            instances: kept.iter().map(|&k| bench.instances[k]).collect(),
            loads: kept.iter().map(|&k| bench.loads[k]).collect(),
            ..bench
        };
        let circuit = crate::deck::own_supplies(&apart.input, &apart.instances, IDLE_SUPPLY)?;
        let mut asked = Vec::new();
        for (position, &e) in flipping.iter().enumerate() {
            let estimate = brackets[e].as_ref().map(Bracket::estimate).context("a flipping edge with no bracket")?;
            let cap = CONFIRMATION_STEP * steps[e];
            asked.push((position, estimate - OFFSET, cap));
            asked.push((position, estimate + OFFSET, cap));
        }
        let runs = runs_at(context, &apart, &mut Place::Decks { circuit: &circuit }, &name, &subset, &asked, CONFIRMATION_STEP, &mut cost)?;
        for (position, &e) in flipping.iter().enumerate() {
            confirmations[e] = Some([runs[2 * position].0, runs[2 * position + 1].0]);
        }
    }

    let grid = fit::Nodes { voltages: nodes.fit.voltage.clone(), temperatures: nodes.fit.temperature.clone() };
    let mut studies = Vec::new();
    for (e, edge) in edges.iter().enumerate() {
        let label = if edge.output_rises { "cell_rise" } else { "cell_fall" };
        let fit = match &brackets[e] {
            Some(bracket) => {
                let instance = bench.instances[edge.instances[0]];
                let pin = &plan.arcs[instance.arc].pin;
                let three_state = plan.three_state.contains_key(pin).then(|| (pin.as_str(), bench.loads[edge.instances[0]]));
                Some(fit_estimate(&grid, &node_delays(nodes, edge.node_unit, slew, load, three_state)?, bracket.estimate())?)
            }
            None => None,
        };
        let listed = listed.iter().find(|row| row.cell == plan.config.name && row.arc == edge.arc && row.edge == label).map(|row| row.reason.clone());
        studies.push(EdgeStudy {
            arc: edge.arc.clone(),
            edge: label,
            slew,
            load,
            sweep: sweeps[e].clone(),
            found: founds[e].clone(),
            bracket: brackets[e],
            bisection: bisections[e].clone(),
            confirmation: confirmations[e],
            fit,
            listed,
        });
    }
    Ok(CellStudy {
        cell: plan.config.name.clone(),
        edges: studies,
        analysis_seconds: cost.analysis_seconds,
        elapsed_seconds: cost.elapsed_seconds,
        load_seconds: cost.load_seconds,
        processes: cost.processes,
        transients: cost.transients,
    })
}

/// What the sweep and the bisection give each edge.
struct Swept {
    sweeps: Vec<Vec<Run>>,
    founds: Vec<Sweep>,
    brackets: Vec<Option<Bracket>>,
    bisections: Vec<Vec<Run>>,
    /// the least time step across the output edge at the final bracket's two runs, s
    steps: Vec<f64>,
}

/// Every edge at every sweep supply, then every first flip bisected, all in one session.
fn sweep_and_bisect(context: &RunContext, bench: &Bench, session: &mut Session, stem: &str, edges: &[Edge], cost: &mut Cost) -> Result<Swept> {
    let supplies = slope::sweep_supplies();
    let asked: Vec<(usize, f64, f64)> = (0..edges.len()).flat_map(|e| supplies.iter().map(move |&voltage| (e, voltage, f64::INFINITY))).collect();
    let mut place = Place::Session(session);
    let found = runs_at(context, bench, &mut place, &format!("{stem}_sweep"), edges, &asked, 1.0, cost)?;
    let mut steps: Vec<Vec<(f64, f64)>> = vec![Vec::new(); edges.len()];
    for (&(edge, voltage, _), (_, step)) in asked.iter().zip(&found) {
        steps[edge].push((voltage, *step));
    }
    let runs: Vec<Run> = found.iter().map(|(run, _)| *run).collect();
    let sweeps: Vec<Vec<Run>> = runs.chunks(supplies.len()).map(<[Run]>::to_vec).collect();
    let mut founds = Vec::new();
    for (edge, sweep) in edges.iter().zip(&sweeps) {
        founds.push(slope::analyse(sweep).with_context(|| format!("{} {}", edge.arc, if edge.output_rises { "cell_rise" } else { "cell_fall" }))?);
    }

    let flipping: Vec<usize> = (0..edges.len()).filter(|&e| founds[e].first.is_some()).collect();
    let first: Vec<Bracket> = flipping.iter().filter_map(|&e| founds[e].first).collect();
    let mut round = 0;
    let (narrowed, made) = slope::bisect_all(&first, |pairs| {
        round += 1;
        let asked: Vec<(usize, f64, f64)> = pairs.iter().map(|&(index, voltage)| (flipping[index], voltage, f64::INFINITY)).collect();
        let found = runs_at(context, bench, &mut place, &format!("{stem}_bisect{round}"), edges, &asked, 1.0, cost)?;
        for (&(edge, voltage, _), (_, step)) in asked.iter().zip(&found) {
            steps[edge].push((voltage, *step));
        }
        Ok(found.into_iter().map(|(run, _)| run).collect())
    })?;
    let mut brackets = vec![None; edges.len()];
    for (index, bracket) in narrowed.into_iter().enumerate() {
        brackets[flipping[index]] = Some(bracket);
    }
    let mut bisections = vec![Vec::new(); edges.len()];
    for (index, run) in made {
        bisections[flipping[index]].push(run);
    }
    let least = (0..edges.len())
        .map(|e| match &brackets[e] {
            Some(bracket) => steps[e].iter().filter(|(voltage, _)| *voltage == bracket.low.voltage || *voltage == bracket.high.voltage).map(|(_, step)| *step).fold(f64::INFINITY, f64::min),
            None => f64::INFINITY,
        })
        .collect();
    Ok(Swept { sweeps, founds, brackets, bisections, steps: least })
}

/// Fails where a confirmation fails on an edge that has no row in the list, where a row names an
/// edge of a studied cell under which nothing fails, and where a row names a cell of this kit
/// library that the kit lacks. Rows of the library's other cells (the release set's, in a run of
/// the CI sample) and of the other library are passed over.
pub fn check_listed(study: &Study, listed: &[ListedInversion], kit_cells: &[String]) -> Result<()> {
    let mut problems = Vec::new();
    for cell in &study.cells {
        for edge in &cell.edges {
            let is_listed = listed.iter().any(|row| row.cell == cell.cell && row.arc == edge.arc && row.edge == edge.edge);
            if edge.confirmed() == Some(false) && !is_listed {
                problems.push(format!("confirmation failed with no row: {}", crate::pending::inversion_key(&cell.cell, &edge.arc, edge.edge)));
            }
        }
    }
    let prefix = format!("{}__", study.library);
    for row in listed {
        let key = crate::pending::inversion_key(&row.cell, &row.arc, &row.edge);
        match study.cells.iter().find(|cell| cell.cell == row.cell) {
            Some(cell) => {
                if !cell.edges.iter().any(|edge| edge.arc == row.arc && edge.edge == row.edge && edge.confirmed() == Some(false)) {
                    problems.push(format!("nothing fails under the row {key}"));
                }
            }
            None if row.cell.starts_with(&prefix) && !kit_cells.contains(&row.cell) => problems.push(format!("the row {key} names a cell that {} lacks", study.library)),
            None => {}
        }
    }
    if !problems.is_empty() {
        for problem in &problems {
            eprintln!("kiln: {problem}");
        }
        bail!("{} rows of the list or confirmations do not agree, each named above; the first: {}", problems.len(), problems[0]);
    }
    Ok(())
}

/// One line of an edge's outcome for the terminal.
pub fn summary_line(cell: &str, edge: &EdgeStudy) -> String {
    let name = format!("{cell} {} {}", edge.arc, edge.edge);
    let Some(bracket) = &edge.bracket else {
        let (first, last) = (edge.sweep.first(), edge.sweep.last());
        return match (first, last) {
            (Some(first), Some(last)) => format!("{name}: no flip, {:+.4} ps/C at {:.2} V and {:+.4} ps/C at {:.2} V", first.slope(), first.voltage, last.slope(), last.voltage),
            _ => format!("{name}: no sweep"),
        };
    };
    let fit = match edge.fit {
        Some(FitEstimate::At(voltage)) => format!(", fit {voltage:.3} V ({:+.0} mV)", 1000.0 * (voltage - bracket.estimate())),
        Some(FitEstimate::NoFlip) => ", no flip in the fit".to_string(),
        Some(FitEstimate::OutsideNodes) | None => String::new(),
    };
    let confirmation = match (edge.confirmed(), &edge.confirmation) {
        (Some(true), _) => "confirmed".to_string(),
        (_, Some([lower, upper])) => format!("confirmation failed ({:+.4} and {:+.4} ps/C){}", lower.slope(), upper.slope(), if edge.listed.is_some() { ", listed" } else { "" }),
        _ => "not confirmed".to_string(),
    };
    format!("{name}: flips at {:.3} V between {:.4} and {:.4} V, {confirmation}{fit}", bracket.estimate(), bracket.low.voltage, bracket.high.voltage)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::deck::DeckCell;
    use crate::kit::Thresholds;
    use crate::logic::{Arc, Kind};
    use crate::netlist::CellNetlist;
    use crate::ngspice_tests::{empty_models, scratch};
    use crate::spice::Runner;
    use std::path::Path;

    fn inverter() -> Arc {
        Arc { related_pin: "A".into(), pin: "Y".into(), side: Vec::new(), positive: false, when: None, user: false, kind: Kind::Combinational }
    }

    fn made_up(name: &str, body: &str) -> CellNetlist {
        CellNetlist { name: name.into(), ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(), text: format!(".subckt {name} A VGND VNB VPB VPWR Y\n{body}\n.ends {name}\n") }
    }

    fn bench<'a>(netlist: &'a CellNetlist, arcs: &'a [Arc], thresholds: &'a Thresholds, models: String) -> Bench<'a> {
        let input = DeckInput {
            title: format!("{}_study", netlist.name),
            models,
            section: "tt".into(),
            thresholds,
            max_step_ps: 50.0,
            corner: "tt_025C_1v80".into(),
            cells: vec![DeckCell { name: netlist.name.clone(), netlist, arcs, load_scale: 0.05, output_capacitance: &[] }],
        };
        let instances = vec![Instance { cell: 0, arc: 0, input_rises: true }, Instance { cell: 0, arc: 0, input_rises: false }];
        Bench { input, instances, loads: vec![0.004, 0.005], slew: 0.1, load: 0.005, load_scale: 0.05 }
    }

    fn made_up_context<'a>(config: &'a crate::config::Config, kit: &'a crate::kit::Kit, thresholds: &'a Thresholds, runner: &'a Runner) -> RunContext<'a> {
        RunContext { config, kit, thresholds, runner, cache_only: false }
    }

    fn made_up_config() -> crate::config::Config {
        crate::config::Config::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sessions/made_up.toml")).unwrap()
    }

    #[test]
    fn each_instance_at_its_own_supply() {
        let netlist = made_up("made_up_inverter", "E1 Y 0 A 0 -1");
        let arcs = [inverter()];
        let thresholds = Thresholds::common(1.0);
        let bench = bench(&netlist, &arcs, &thresholds, "empty.lib".into());
        let circuit = crate::deck::own_supplies(&bench.input, &bench.instances, IDLE_SUPPLY).unwrap();
        assert!(circuit.contains("vvpwr0_0r vpwr0_0r 0 1.8\n") && circuit.contains("vvpwr0_0f vpwr0_0f 0 1.8\n"), "{circuit}");
        assert!(circuit.contains("x0_0r in0_0r vgnd vgnd vpwr0_0r vpwr0_0r out0_0r made_up_inverter"), "{circuit}");
        assert!(!circuit.contains("vvpwr vpwr"), "{circuit}");

        // the rising input at 1.2 V and the falling one at 1.5 V share the cold transient; the
        // falling one idles in the hot one
        let jobs = [
            Job { instance: 0, voltage: 1.2, temperature: COLD, stretch: 1.0, cap: f64::INFINITY },
            Job { instance: 1, voltage: 1.5, temperature: COLD, stretch: 1.0, cap: f64::INFINITY },
            Job { instance: 0, voltage: 1.2, temperature: HOT, stretch: 1.0, cap: f64::INFINITY },
        ];
        let slots = pack(&jobs);
        assert_eq!(slots, [(COLD, vec![Some(0), Some(1)]), (HOT, vec![Some(2), None])]);
        let control = bench.control(&jobs, &slots, 1.0).unwrap();
        for line in [
            "option temp=-40",
            "alter vvpwr0_0r dc=1.2",
            "alter vvpwr0_0f dc=1.5",
            "alter vvpwr0_0f dc=1.8",
            "option temp=125",
            "trig v(in0_0r) val=6.000000000e-1 rise=1 targ v(out0_0r) val=6.000000000e-1 fall=1",
            "trig v(in0_0f) val=7.500000000e-1 fall=1 targ v(out0_0f) val=7.500000000e-1 rise=1",
            "alter c0_0r = 4.000000000e-15",
        ] {
            assert!(control.contains(line), "{line} is not in\n{control}");
        }
        assert_eq!(control.matches("meas tran d_0_0f").count(), 1, "{control}");
        assert_eq!(control.matches("meas tran d_0_0r").count(), 2, "{control}");

        // a quarter of the time step, the same stop
        let finer = bench.control(&jobs, &slots, CONFIRMATION_STEP).unwrap();
        let tran = |text: &str| text.lines().find(|line| line.starts_with("tran ")).unwrap().split_whitespace().map(|word| word.parse::<f64>().unwrap_or(0.0)).collect::<Vec<_>>();
        let (coarse, fine) = (tran(&control), tran(&finer));
        assert!((fine[4] - 0.25 * coarse[4]).abs() <= 1e-6 * coarse[4] && fine[2] == coarse[2], "{coarse:?} {fine:?}");
    }

    #[test]
    fn fit_estimate_of_a_made_up_entry() {
        let grid = fit::Nodes { voltages: vec![1.20, 1.35, 1.50, 1.70, 1.95], temperatures: vec![-40.0, 25.0, 125.0] };
        let series = |flip: f64| -> Vec<Vec<f64>> {
            grid.voltages.iter().map(|&v| grid.temperatures.iter().map(|&t| 0.1 / (v - 0.4) * (1.0 + 0.002 * (v - flip) * (t - 25.0))).collect()).collect()
        };

        // the slope crosses zero at 1.6 V, between two nodes
        let Ok(FitEstimate::At(voltage)) = fit_estimate(&grid, &series(1.6), 1.55) else { panic!("no estimate") };
        assert!((voltage - 1.6).abs() < 0.005, "{voltage}");
        assert_eq!(fit_estimate(&grid, &series(1.6), 1.1).unwrap(), FitEstimate::OutsideNodes);
        assert_eq!(fit_estimate(&grid, &series(2.5), 1.5).unwrap(), FitEstimate::NoFlip);
        let mut garbled = series(1.6);
        garbled[2][1] = f64::NAN;
        assert!(fit_estimate(&grid, &garbled, 1.5).is_err());
    }

    #[test]
    fn a_measure_missing_after_every_retry_or_a_failed_run_fails_with_the_deck_name() {
        let folder = scratch("fails");
        let models = empty_models(&folder);
        let config = made_up_config();
        let kit = crate::kit::Kit::new(&config.library.kit).unwrap();
        let thresholds = Thresholds::common(1.0);
        let runner = Runner::new(&folder.join("build"), "fails", models);
        let context = made_up_context(&config, &kit, &thresholds, &runner);
        let edges = [Edge { arc: "A->Y".into(), output_rises: false, instances: vec![0], node_unit: 0 }];

        // an output held at ground never crosses half the supply
        let netlist = made_up("stuck_inverter", "R1 Y 0 1k\nR2 A 0 1meg");
        let arcs = [inverter()];
        let stuck = bench(&netlist, &arcs, &thresholds, crate::spice::section_file("tt"));
        let mut session = Session::new("stuck_study", crate::deck::own_supplies(&stuck.input, &stuck.instances, IDLE_SUPPLY).unwrap(), IDLE_SUPPLY);
        let mut cost = Cost::default();
        let error = runs_at(&context, &stuck, &mut Place::Session(&mut session), "stuck_sweep", &edges, &[(0, 1.2, f64::INFINITY)], 1.0, &mut cost).unwrap_err();
        session.close().unwrap();
        let message = format!("{error:#}");
        assert!(message.contains(&format!("deck stuck_sweep_retry{RETRIES}")) && message.contains("measure d is missing"), "{message}");

        // a subcircuit that does not exist stops ngspice
        let netlist = made_up("broken_inverter", "X1 A Y nosuchcell");
        let broken = bench(&netlist, &arcs, &thresholds, crate::spice::section_file("tt"));
        let mut session = Session::new("broken_study", crate::deck::own_supplies(&broken.input, &broken.instances, IDLE_SUPPLY).unwrap(), IDLE_SUPPLY);
        let error = runs_at(&context, &broken, &mut Place::Session(&mut session), "broken_sweep", &edges, &[(0, 1.2, f64::INFINITY)], 1.0, &mut cost).unwrap_err();
        drop(session);
        let message = format!("{error:#}");
        assert!(message.contains("broken_study"), "{message}");
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn the_sweep_session_against_a_fresh_deck_and_the_confirmation_deck() {
        // hdll inv_1 at 0.9 and 1.0 V, cold then hot, in one session; then a deck of its own at
        // 1.0 V and 125 C with the temperature and supply in the netlist, which must agree within
        // 0.1%; then the confirmation deck at a quarter of the time step, within 0.5%
        let kit = crate::kit::Kit::new("sky130_fd_sc_hdll").unwrap();
        let cdl_path = kit.netlist_path();
        let cdl = std::fs::read_to_string(&cdl_path).unwrap();
        let netlist = crate::netlist::extract(&cdl, "sky130_fd_sc_hdll__inv_1", true, &cdl_path.display().to_string()).unwrap();
        let arcs = [inverter()];
        let thresholds = Thresholds::common(1.0);
        let bench = bench(&netlist, &arcs, &thresholds, crate::spice::section_file("tt"));
        let folder = scratch("agree");
        let config = made_up_config();
        let runner = Runner::new(&folder.join("build"), "agree", kit.models_path());
        let context = made_up_context(&config, &kit, &thresholds, &runner);
        let edges = [
            Edge { arc: "A->Y".into(), output_rises: false, instances: vec![0], node_unit: 0 },
            Edge { arc: "A->Y".into(), output_rises: true, instances: vec![1], node_unit: 1 },
        ];
        let asked = [(0, 0.9, f64::INFINITY), (0, 1.0, f64::INFINITY), (1, 0.9, f64::INFINITY), (1, 1.0, f64::INFINITY)];
        let circuit = crate::deck::own_supplies(&bench.input, &bench.instances, IDLE_SUPPLY).unwrap();
        let mut session = Session::new("agree_sweep", circuit.clone(), IDLE_SUPPLY);
        let mut cost = Cost::default();
        let swept = runs_at(&context, &bench, &mut Place::Session(&mut session), "agree_sweep", &edges, &asked, 1.0, &mut cost);
        session.close().unwrap();
        let (swept, sweep_steps): (Vec<Run>, Vec<f64>) = swept.unwrap().into_iter().unzip();

        // a fresh deck at 1.0 V and 125 C
        let jobs = [Job { instance: 0, voltage: 1.0, temperature: HOT, stretch: 1.0, cap: f64::INFINITY }, Job { instance: 1, voltage: 1.0, temperature: HOT, stretch: 1.0, cap: f64::INFINITY }];
        let slots = pack(&jobs);
        let control: String = bench.control(&jobs, &slots, 1.0).unwrap().lines().filter(|line| !line.starts_with("option temp")).map(|line| format!("{line}\n")).collect();
        let fresh_circuit = format!("{}.temp 125\n", crate::deck::own_supplies(&bench.input, &bench.instances, 1.0).unwrap());
        let (result, _) = runner.run("agree_fresh", &crate::deck::standalone(&fresh_circuit, &control), 1, 2, 0).unwrap();
        for (job, (edge, run)) in jobs.iter().zip([(0, swept[1]), (1, swept[3])]) {
            let (fresh, _) = bench.delay(job, &result.points[0][job.instance]).unwrap();
            println!("edge {edge} at 1.0 V and 125 C: {} ns in the session, {fresh} ns fresh", run.hot);
            assert!((run.hot - fresh).abs() <= 0.001 * fresh, "edge {edge}: {} ns in the session, {fresh} ns fresh", run.hot);
        }

        // the confirmation deck at the same points
        let caps = [CONFIRMATION_STEP * sweep_steps[1], CONFIRMATION_STEP * sweep_steps[3]];
        let confirmed = runs_at(&context, &bench, &mut Place::Decks { circuit: &circuit }, "agree_confirm", &edges, &[(0, 1.0, caps[0]), (1, 1.0, caps[1])], CONFIRMATION_STEP, &mut cost).unwrap();
        let (confirmed, confirmed_steps): (Vec<Run>, Vec<f64>) = confirmed.into_iter().unzip();

        // the time points across each output edge: a quarter of the sweep's step or less
        for (edge, (sweep, confirmation)) in [(sweep_steps[1], confirmed_steps[0]), (sweep_steps[3], confirmed_steps[1])].iter().enumerate() {
            println!("edge {edge} at 1.0 V: {:.3} ps a step across the output edge swept, {:.3} ps confirmed", sweep * 1e12, confirmation * 1e12);
            assert!(*confirmation <= 0.25 * sweep, "edge {edge}: {confirmation:e} s a step confirmed, {sweep:e} s swept");
        }
        for (edge, (sweep, confirmation)) in [(swept[1], confirmed[0]), (swept[3], confirmed[1])].iter().enumerate() {
            for (which, a, b) in [("cold", sweep.cold, confirmation.cold), ("hot", sweep.hot, confirmation.hot)] {
                println!("edge {edge} {which} at 1.0 V: {a} ns swept, {b} ns confirmed");
                assert!((a - b).abs() <= 0.005 * a, "edge {edge} {which}: {a} ns swept, {b} ns confirmed");
            }
        }
        let _ = std::fs::remove_dir_all(&folder);
    }

    fn edge_of(arc: &str, edge: &'static str, upper_hot: f64) -> EdgeStudy {
        let run = |voltage: f64, cold: f64, hot: f64| Run { voltage, cold, hot };
        let bracket = Bracket { low: run(1.10, 0.30, 0.29), high: run(1.11, 0.29, 0.30), below: -1, above: 1 };
        EdgeStudy {
            arc: arc.into(),
            edge,
            slew: 0.1,
            load: 0.005,
            sweep: Vec::new(),
            found: Sweep { first: Some(bracket), second: None, touches: Vec::new() },
            bracket: Some(bracket),
            bisection: Vec::new(),
            confirmation: Some([run(1.085, 0.31, 0.30), run(1.125, 0.28, upper_hot)]),
            fit: None,
            listed: None,
        }
    }

    #[test]
    fn confirmations_against_the_list() {
        // inv_1 cell_fall confirms (its upper run is slower hot), cell_rise does not (faster hot)
        let study = Study {
            library: "sky130_fd_sc_hd".into(),
            run: "made up".into(),
            fit_supplies: Vec::new(),
            cells: vec![CellStudy {
                cell: "sky130_fd_sc_hd__inv_1".into(),
                edges: vec![edge_of("A->Y:negative_unate", "cell_fall", 0.29), edge_of("A->Y:negative_unate", "cell_rise", 0.27)],
                analysis_seconds: 0.0,
                elapsed_seconds: 0.0,
                load_seconds: 0.0,
                processes: 0,
                transients: 0,
            }],
        };
        assert_eq!(study.cells[0].edges[0].confirmed(), Some(true));
        assert_eq!(study.cells[0].edges[1].confirmed(), Some(false));
        let kit_cells: Vec<String> = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__mux2_1"].map(String::from).to_vec();
        let row = |cell: &str, edge: &str| ListedInversion { cell: cell.into(), arc: "A->Y:negative_unate".into(), edge: edge.into(), reason: "made up".into() };
        let failed = row("sky130_fd_sc_hd__inv_1", "cell_rise");

        let message = |rows: &[ListedInversion]| check_listed(&study, rows, &kit_cells).map(|()| String::new()).unwrap_or_else(|error| error.to_string());
        assert!(message(&[]).contains("confirmation failed with no row: kiln:inversion:sky130_fd_sc_hd__inv_1/A->Y:negative_unate/cell_rise"));
        assert_eq!(message(std::slice::from_ref(&failed)), "");
        assert!(message(&[failed.clone(), row("sky130_fd_sc_hd__inv_1", "cell_fall")]).contains("nothing fails under the row"));
        assert!(message(&[failed.clone(), row("sky130_fd_sc_hd__inv_l", "cell_fall")]).contains("names a cell that sky130_fd_sc_hd lacks"));
        assert_eq!(message(&[failed.clone(), row("sky130_fd_sc_hd__mux2_1", "cell_fall"), row("sky130_fd_sc_hdll__inv_1", "cell_fall")]), "");
    }
}
