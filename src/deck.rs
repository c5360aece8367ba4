// SPICE decks: every arc edge its own instance, its jobs packed into transient slots

use crate::kit::Thresholds;
use crate::logic::{Arc, Kind};
use anyhow::{Context, Result, bail};
use serde::Serialize;

const CIRCUIT_TEMPLATE: &str = include_str!("../templates/cell.sp");
const SLOTS_TEMPLATE: &str = include_str!("../templates/slots.sp");

/// A supply and temperature at which a deck runs its points.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Condition {
    pub voltage: f64,
    pub temperature: f64,
}

/// One grid point of one condition.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub condition: Condition,
    /// index_1, ns
    pub slew: f64,
    /// index_2, pF
    pub load: f64,
    /// settle windows are this many times the first estimate
    pub stretch: f64,
}

/// One cell instance of a deck: an arc of one of the deck's cells, driven by one input edge from
/// its own DC state.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Instance {
    pub cell: usize,
    pub arc: usize,
    pub input_rises: bool,
}

impl Instance {
    pub(crate) fn tag(&self) -> String {
        format!("{}_{}{}", self.cell, self.arc, if self.input_rises { "r" } else { "f" })
    }
}

/// One instance at one point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Job {
    pub instance: Instance,
    pub point: Point,
    /// end of the settle window where simulated neighbours give one, in seconds
    pub end: Option<f64>,
}

/// Stimulus timing of one point, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timing {
    /// start of the input ramps
    pub first: f64,
    /// end of the settle window, where the outputs are checked
    pub end: f64,
    pub stop: f64,
    pub ramp: f64,
    pub max_step: f64,
}

/// One cell of a deck, with what its instances need.
#[derive(Clone)]
pub struct DeckCell<'a> {
    pub name: String,
    pub netlist: &'a crate::netlist::CellNetlist,
    pub arcs: &'a [Arc],
    /// last load of the cell's grid, which sizes the settle window
    pub load_scale: f64,
    /// written capacitance of each three-state output at each condition, in pF, which the load
    /// index counts and the external capacitor does not
    pub output_capacitance: &'a [(String, Condition, f64)],
}

#[derive(Clone)]
pub struct DeckInput<'a> {
    pub title: String,
    pub models: String,
    pub section: String,
    pub thresholds: &'a Thresholds,
    pub max_step_ps: f64,
    pub corner: String,
    pub cells: Vec<DeckCell<'a>>,
}

impl DeckInput<'_> {
    fn cell(&self, instance: &Instance) -> Result<&DeckCell<'_>> {
        self.cells.get(instance.cell).with_context(|| format!("deck {} names cell {}, which it lacks", self.title, instance.cell))
    }

    fn arc(&self, instance: &Instance) -> Result<&Arc> {
        let cell = self.cell(instance)?;
        cell.arcs.get(instance.arc).with_context(|| format!("deck {} names arc {} of {}, which the cell lacks", self.title, instance.arc, cell.name))
    }
}

/// A rendered deck: the circuit, which an ngspice process loads once, and the control commands of
/// its transient slots, with which job each instance runs in each slot.
pub struct Deck {
    pub circuit: String,
    pub control: String,
    pub instances: Vec<Instance>,
    /// slot, then instance: the index of the job, or None where the instance idles
    pub slots: Vec<Vec<Option<usize>>>,
}

impl Deck {
    /// The deck as one batch file, which is also what the cache keys.
    #[cfg(test)]
    pub fn text(&self) -> String {
        standalone(&self.circuit, &self.control)
    }
}

/// A circuit and its control commands as one batch deck.
pub fn standalone(circuit: &str, control: &str) -> String {
    format!("{circuit}.control\nset noaskquit\n{control}{}quit\n.endc\n.end\n", crate::spice::BATCH_END)
}

#[derive(Serialize)]
struct InstanceContext {
    tag: String,
    /// the instance's own supply source, where each instance has one
    own_supply: bool,
    label: String,
    cell: String,
    ports: String,
    floating: Vec<String>,
    rest: String,
    kind: &'static str,
    hold: String,
    half: String,
}

/// One instance's settings in one transient slot, as the slot templates read them.
#[derive(Serialize)]
pub(crate) struct JobContext {
    instance: usize,
    tag: String,
    active: bool,
    voltage: String,
    load: String,
    pwl: String,
    input: String,
    input_edge: &'static str,
    output: String,
    output_edge: &'static str,
    from: String,
    to: String,
    first: String,
    swung: String,
    end: String,
    disable: bool,
    half: String,
    /// the slew thresholds, lower first
    band_low: String,
    band_high: String,
}

impl JobContext {
    /// An instance that idles in a slot at `voltage`, its input held at its starting rail.
    pub(crate) fn idle(position: usize, instance: &Instance, voltage: f64, disable: bool) -> JobContext {
        let rest = if instance.input_rises { 0.0 } else { voltage };
        JobContext {
            instance: position,
            tag: instance.tag(),
            active: false,
            voltage: format!("{voltage}"),
            load: number(1e-15),
            pwl: format!("0 {} 1 {}", number(rest), number(rest)),
            input: String::new(),
            input_edge: "rise",
            output: String::new(),
            output_edge: "rise",
            from: String::new(),
            to: String::new(),
            first: String::new(),
            swung: String::new(),
            end: String::new(),
            disable,
            half: format!("{}", 0.5 * voltage),
            band_low: String::new(),
            band_high: String::new(),
        }
    }

    /// An instance that runs one job at `voltage` into an external load of `load` pF.
    pub(crate) fn active(position: usize, instance: &Instance, arc: &Arc, voltage: f64, load: f64, timing: &Timing, t: &Thresholds) -> Result<JobContext> {
        let output_rises = arc.output_rises(instance.input_rises).context("an input edge that does not exercise its arc")?;
        let v = |pct: f64| number(voltage * pct / 100.0);
        let rest = if instance.input_rises { 0.0 } else { voltage };
        let swung = timing.first + timing.ramp;
        let (output, from, to) = if output_rises {
            (v(t.output_rise), v(t.slew_lower_rise), v(t.slew_upper_rise))
        } else {
            (v(t.output_fall), v(t.slew_upper_fall), v(t.slew_lower_fall))
        };
        Ok(JobContext {
            instance: position,
            tag: instance.tag(),
            active: true,
            voltage: format!("{voltage}"),
            load: number(load * 1e-12),
            pwl: format!("0 {} {} {} {} {}", number(rest), number(timing.first), number(rest), number(swung), number(voltage - rest)),
            input: if instance.input_rises { v(t.input_rise) } else { v(t.input_fall) },
            input_edge: if instance.input_rises { "rise" } else { "fall" },
            output,
            output_edge: if output_rises { "rise" } else { "fall" },
            from,
            to,
            first: number(timing.first),
            swung: number(swung),
            end: number(timing.end),
            disable: matches!(arc.kind, Kind::Disable { .. }),
            half: format!("{}", 0.5 * voltage),
            band_low: if output_rises { v(t.slew_lower_rise) } else { v(t.slew_lower_fall) },
            band_high: if output_rises { v(t.slew_upper_rise) } else { v(t.slew_upper_fall) },
        })
    }
}

#[derive(Serialize)]
struct SlotContext {
    id: usize,
    first_of_condition: bool,
    voltage: String,
    temperature: String,
    step: String,
    max_step: String,
    stop: String,
    half: String,
    jobs: Vec<JobContext>,
}

/// Start of the input ramps, in seconds.
pub const FIRST: f64 = 0.05e-9;

/// The external capacitor of an output whose load index counts the pin's own capacitance, in pF.
pub fn external_load(index: f64, pin_capacitance: f64, cell: &str, pin: &str, corner: &str) -> Result<f64> {
    if index <= pin_capacitance {
        bail!(
            "cell {cell} at {corner}: load index {index} pF of {pin} is not above the pin's own capacitance {pin_capacitance} pF, so no external load is left"
        );
    }
    Ok(index - pin_capacitance)
}

/// The items in the order they first come, each once.
pub fn distinct<T: PartialEq>(items: impl IntoIterator<Item = T>) -> Vec<T> {
    let mut found = Vec::new();
    for item in items {
        if !found.contains(&item) {
            found.push(item);
        }
    }
    found
}

fn number(value: f64) -> String {
    format!("{value:.9e}")
}

/// The full input ramp whose slew-threshold time is the index value times the derate.
pub fn full_ramp(slew_ns: f64, thresholds: &Thresholds) -> f64 {
    let span = (thresholds.slew_upper_rise - thresholds.slew_lower_rise) / 100.0;
    slew_ns * 1e-9 * thresholds.slew_derate / span
}

/// Timing of a point of a cell whose grid ends at `load_scale`.
pub fn timing(point: &Point, load_scale: f64, input: &DeckInput) -> Timing {
    let ramp = full_ramp(point.slew, input.thresholds);
    let supply = (1.8 / point.condition.voltage).powi(3);
    let settle = (0.3e-9 + 6e-9 * point.load / load_scale) * supply * point.stretch;
    let first = FIRST;
    let end = first + ramp + settle + ramp;
    let (max_step, stop) = step_and_stop(end, input);
    Timing { first, end, stop, ramp, max_step }
}

/// ngspice's truncation-error control sets the time step (gear, trtol 0.15, chgtol 1e-17 in the
/// deck), so the largest step only keeps it from striding over a whole edge. A find at the very last
/// time point is out of the interval, so we run a little past the end; a stop time that is a whole
/// number of maximum steps once ended a run with "timestep too small".
fn step_and_stop(end: f64, input: &DeckInput) -> (f64, f64) {
    let max_step = (end / 20.0).min(input.max_step_ps * 1e-12);
    (max_step, end + 0.437 * max_step)
}

/// Timing of one job: the point's, with the settle window ended where the job's estimate puts it.
pub fn job_timing(job: &Job, input: &DeckInput) -> Result<Timing> {
    let mut timing = timing(&job.point, input.cell(&job.instance)?.load_scale, input);
    if let Some(end) = job.end {
        timing.end = end.max(timing.first + timing.ramp + 0.02e-9);
        (timing.max_step, timing.stop) = step_and_stop(timing.end, input);
    }
    Ok(timing)
}

/// The same job with its settle window twice as long, for an output that had not settled.
pub fn retry(job: &Job) -> Job {
    Job { point: Point { stretch: job.point.stretch * 2.0, ..job.point }, end: job.end.map(|end| FIRST + 2.0 * (end - FIRST)), ..*job }
}

/// Node of each cell port for one instance; held pins go to the rails, the upper one `supply`.
fn ports(netlist: &crate::netlist::CellNetlist, arc: &Arc, tag: &str, supply: &str) -> (String, Vec<String>) {
    let mut nodes = Vec::new();
    let mut floating = Vec::new();
    for port in &netlist.ports {
        let node = match port.as_str() {
            "VPWR" | "VPB" => supply.to_string(),
            "VGND" | "VNB" => "vgnd".to_string(),
            name if name == arc.related_pin => format!("in{tag}"),
            name if name == arc.pin => format!("out{tag}"),
            name => match arc.side.iter().find(|(pin, _)| pin == name) {
                Some((_, true)) => supply.to_string(),
                Some((_, false)) => "vgnd".to_string(),
                None => {
                    let node = format!("float{tag}_{}", name.to_lowercase());
                    floating.push(node.clone());
                    node
                }
            },
        };
        nodes.push(node);
    }
    (nodes.join(" "), floating)
}

/// Packs jobs into transient slots, at most one job an instance a slot. The slots of each condition
/// come together, in the order the conditions first come. Within a condition the instance with the
/// most jobs sets the slots, its jobs in order of window, and every other instance's jobs, in the
/// same order, go to the first slot whose window already holds theirs, as long as the rest still
/// fit, so that a slot's window and time step follow its longest job. An instance with fewer jobs
/// than slots idles in the others.
fn pack(jobs: &[Job], instances: &[Instance], timings: &[Timing]) -> Vec<Vec<Option<usize>>> {
    let conditions = distinct(jobs.iter().map(|job| job.point.condition));
    let mut slots: Vec<Vec<Option<usize>>> = Vec::new();
    for condition in conditions {
        let mut lists: Vec<Vec<usize>> = instances
            .iter()
            .map(|instance| (0..jobs.len()).filter(|&j| jobs[j].instance == *instance && jobs[j].point.condition == condition).collect())
            .collect();
        for list in &mut lists {
            list.sort_by(|&a, &b| timings[a].stop.total_cmp(&timings[b].stop).then(timings[a].max_step.total_cmp(&timings[b].max_step)).then(a.cmp(&b)));
        }
        let count = lists.iter().map(Vec::len).max().unwrap_or(0);
        if count == 0 {
            continue;
        }
        let lead = lists.iter().position(|list| list.len() == count).expect("a longest list");
        let mut stops: Vec<f64> = lists[lead].iter().map(|&j| timings[j].stop).collect();
        let mut here = vec![vec![None; instances.len()]; count];
        for (slot, &job) in lists[lead].iter().enumerate() {
            here[slot][lead] = Some(job);
        }
        for (position, list) in lists.iter().enumerate() {
            if position == lead {
                continue;
            }
            let mut next = 0;
            for (rank, &job) in list.iter().enumerate() {
                let latest = count - (list.len() - rank);
                let mut slot = next;
                while slot < latest && stops[slot] < timings[job].stop {
                    slot += 1;
                }
                here[slot][position] = Some(job);
                stops[slot] = stops[slot].max(timings[job].stop);
                next = slot + 1;
            }
        }
        slots.extend(here);
    }
    slots
}

/// Splits jobs into groups, each for a circuit of its own. Every instance in a transient steps at
/// the time points of all the others, so the work of a circuit grows with the square of its
/// instances where their edges fall at different times (the ten instances of hdll a21oi_2 at five fit
/// nodes took 115 s of transient analysis together and 47 s in decks of one instance each). An
/// instance whose own work (its jobs times its devices, in device-slots) reaches a model load
/// (`load_cost`) therefore gets a circuit of its own, and the rest share one.
pub fn groups(jobs: &[Job], devices: &dyn Fn(&Instance) -> usize, load_cost: usize) -> Vec<Vec<Job>> {
    let mut counts: Vec<(Instance, usize)> = Vec::new();
    for job in jobs {
        match counts.iter_mut().find(|(instance, _)| *instance == job.instance) {
            Some((_, count)) => *count += 1,
            None => counts.push((job.instance, 1)),
        }
    }
    counts.sort_by(|a, b| (b.1 * devices(&b.0)).cmp(&(a.1 * devices(&a.0))).then(a.0.cmp(&b.0)));
    let mut found: Vec<Vec<Instance>> = Vec::new();
    let mut rest = Vec::new();
    for (instance, count) in counts {
        if count * devices(&instance) >= load_cost {
            found.push(vec![instance]);
        } else {
            rest.push(instance);
        }
    }
    if !rest.is_empty() {
        found.push(rest);
    }
    found.iter().map(|members| jobs.iter().filter(|job| members.contains(&job.instance)).copied().collect()).collect()
}

/// The circuit of a deck: the cells' netlists and every instance, with the supply at `voltage`.
pub fn circuit(input: &DeckInput, instances: &[Instance], voltage: f64) -> Result<String> {
    circuit_of(input, instances, voltage, false)
}

/// A circuit whose instances each have a supply source of their own (vvpwrTAG on node vpwrTAG),
/// so that one transient can run every instance at its own supply.
pub fn own_supplies(input: &DeckInput, instances: &[Instance], voltage: f64) -> Result<String> {
    circuit_of(input, instances, voltage, true)
}

fn circuit_of(input: &DeckInput, instances: &[Instance], voltage: f64, own_supply: bool) -> Result<String> {
    if instances.is_empty() {
        bail!("deck {} has no instance", input.title);
    }
    let mut contexts = Vec::new();
    let mut release = String::new();
    for instance in instances {
        let cell = input.cell(instance)?;
        let arc = input.arc(instance)?;
        let tag = instance.tag();
        let supply = if own_supply { format!("vpwr{tag}") } else { "vpwr".to_string() };
        let (ports, floating) = ports(cell.netlist, arc, &tag, &supply);
        let Some(output_rises) = arc.output_rises(instance.input_rises) else {
            bail!("deck {}: the {} input does not exercise {} to {}", input.title, if instance.input_rises { "rising" } else { "falling" }, arc.related_pin, arc.pin);
        };
        let label = format!(
            "{} {} to {} when {}, input {}",
            cell.name,
            arc.related_pin,
            arc.pin,
            arc.when.as_deref().unwrap_or("always"),
            if instance.input_rises { "rising" } else { "falling" }
        );
        let rest = if instance.input_rises { "0".to_string() } else { format!("{voltage}") };
        let kind = match arc.kind {
            Kind::Combinational => "combinational",
            Kind::Enable { .. } => {
                release = format!("0 1 {} 1 {} 0", number(0.4 * FIRST), number(0.5 * FIRST));
                "enable"
            }
            Kind::Disable { .. } => "disable",
        };
        let hold = if output_rises { "vgnd".to_string() } else { supply };
        let half = format!("{}", 0.5 * voltage);
        contexts.push(InstanceContext { tag, own_supply, label, cell: cell.name.clone(), ports, floating, rest, kind, hold, half });
    }
    let cells = distinct(instances.iter().map(|instance| instance.cell));
    let netlists: Vec<String> = cells.iter().map(|&c| input.cells[c].netlist.text.clone()).collect();
    fill(
        CIRCUIT_TEMPLATE,
        minijinja::context! {
            title => input.title.clone(),
            models => input.models.clone(),
            section => input.section.clone(),
            netlists => netlists,
            voltage => format!("{voltage}"),
            instances => minijinja::Value::from(minijinja::value::Serde(&contexts)),
            release => release,
            own_supplies => own_supply,
        },
    )
    .with_context(|| format!("deck {} does not render", input.title))
}

/// Renders jobs for a circuit of `instances` loaded at `voltage`: the circuit, and the control
/// commands of the slots, in which every instance of the circuit has its input set, busy or idle.
pub fn render(input: &DeckInput, instances: &[Instance], voltage: f64, jobs: &[Job]) -> Result<Deck> {
    if jobs.is_empty() {
        bail!("deck {} has no jobs", input.title);
    }
    if let Some(job) = jobs.iter().find(|job| !instances.contains(&job.instance)) {
        bail!("deck {}: a job of instance {} is not in the circuit", input.title, job.instance.tag());
    }
    let t = input.thresholds;
    let timings = jobs.iter().map(|job| job_timing(job, input)).collect::<Result<Vec<Timing>>>()?;
    let slots = pack(jobs, instances, &timings);
    let circuit = circuit(input, instances, voltage)?;
    let halves: Vec<String> = instances.iter().filter(|i| input.arc(i).is_ok_and(|arc| matches!(arc.kind, Kind::Disable { .. }))).map(Instance::tag).collect();

    let mut slot_contexts = Vec::new();
    let mut last_condition = None;
    for (id, slot) in slots.iter().enumerate() {
        let condition = slot.iter().flatten().map(|&j| jobs[j].point.condition).next().context("a slot with no job")?;
        let voltage = condition.voltage;
        let step = slot.iter().flatten().map(|&j| timings[j].max_step).fold(f64::INFINITY, f64::min);
        let stop = slot.iter().flatten().map(|&j| timings[j].stop).fold(0.0, f64::max);
        let mut contexts = Vec::new();
        for (position, (instance, job)) in instances.iter().zip(slot).enumerate() {
            let Some(&index) = job.as_ref() else {
                contexts.push(JobContext::idle(position, instance, voltage, false));
                continue;
            };
            let point = &jobs[index].point;
            let cell = input.cell(instance)?;
            let arc = input.arc(instance)?;
            let mut load = point.load;
            if let Some((_, _, capacitance)) = cell.output_capacitance.iter().find(|(pin, at, _)| *pin == arc.pin && *at == condition) {
                load = external_load(point.load, *capacitance, &cell.name, &arc.pin, &input.corner)?;
            } else if cell.output_capacitance.iter().any(|(pin, _, _)| *pin == arc.pin) {
                bail!("deck {}: {} of {} has no written capacitance at {} V and {} C", input.title, arc.pin, cell.name, condition.voltage, condition.temperature);
            }
            contexts.push(JobContext::active(position, instance, arc, voltage, load, &timings[index], t)?);
        }
        slot_contexts.push(SlotContext {
            id,
            first_of_condition: last_condition != Some(condition),
            voltage: format!("{voltage}"),
            temperature: format!("{}", condition.temperature),
            step: number(step / 10.0),
            max_step: number(step),
            stop: number(stop),
            half: format!("{}", 0.5 * voltage),
            jobs: contexts,
        });
        last_condition = Some(condition);
    }

    let control = fill(
        SLOTS_TEMPLATE,
        minijinja::context! {
            slots => minijinja::Value::from(minijinja::value::Serde(&slot_contexts)),
            halves => halves,
        },
    )
    .with_context(|| format!("deck {} does not render", input.title))?;
    Ok(Deck { circuit, control, instances: instances.to_vec(), slots })
}

const DISABLED_TEMPLATE: &str = include_str!("../templates/disabled.sp");

/// Time that a disabled output is given to take its charge after each ramp, in seconds. The
/// charge of the nodes behind the off driver comes in slowly, and was 5% of the whole in hd
/// ebufn_2 at tt_025C_1v80 after a 200 ps ramp.
pub const DISABLED_SETTLE: f64 = 2e-9;

/// A deck that ramps each disabled output of `states` (every input held) up and back down at
/// each condition, one transient slot a condition.
pub fn render_disabled(input: &DeckInput, states: &[Arc], conditions: &[Condition], slew: f64) -> Result<String> {
    if states.is_empty() || conditions.is_empty() {
        bail!("deck {} has no disabled state or no condition", input.title);
    }
    let [cell] = input.cells.as_slice() else {
        bail!("deck {} of disabled outputs wants one cell", input.title);
    };
    let mut instance_contexts = Vec::new();
    for (index, state) in states.iter().enumerate() {
        let tag = format!("{index}z");
        let (ports, floating) = ports(cell.netlist, state, &tag, "vpwr");
        let label = format!("{} off when {}", state.pin, state.when.as_deref().unwrap_or("always"));
        instance_contexts.push(InstanceContext { tag, own_supply: false, label, cell: cell.name.clone(), ports, floating, rest: String::new(), kind: "disabled", hold: String::new(), half: String::new() });
    }
    let ramp = full_ramp(slew, input.thresholds);
    let turn = FIRST + ramp + DISABLED_SETTLE;
    let end = turn + ramp + DISABLED_SETTLE;
    let (max_step, stop) = step_and_stop(end, input);
    let slots: Vec<minijinja::Value> = conditions
        .iter()
        .enumerate()
        .map(|(id, condition)| {
            let voltage = condition.voltage;
            let pwl = [(0.0, 0.0), (FIRST, 0.0), (FIRST + ramp, voltage), (turn, voltage), (turn + ramp, 0.0)]
                .iter()
                .map(|(time, level)| format!("{} {}", number(*time), number(*level)))
                .collect::<Vec<_>>()
                .join(" ");
            minijinja::context! {
                id => id,
                voltage => format!("{voltage}"),
                temperature => format!("{}", condition.temperature),
                pwl => pwl,
                step => number(max_step / 10.0),
                max_step => number(max_step),
                stop => number(stop),
                first => number(FIRST),
                turn => number(turn),
                end => number(end),
            }
        })
        .collect();

    let text = fill(
        DISABLED_TEMPLATE,
        minijinja::context! {
            title => input.title.clone(),
            models => input.models.clone(),
            section => input.section.clone(),
            netlist => cell.netlist.text.clone(),
            cell => cell.name.clone(),
            voltage => format!("{}", conditions[0].voltage),
            instances => minijinja::Value::from(minijinja::value::Serde(&instance_contexts)),
            slots => slots,
        },
    )
    .with_context(|| format!("deck {} does not render", input.title))?;
    Ok(text)
}

/// A deck template filled in, with block tags trimmed as the templates are written.
pub(crate) fn fill(template: &str, context: minijinja::Value) -> Result<String> {
    let mut environment = minijinja::Environment::new();
    environment.set_syntax(minijinja::syntax::SyntaxConfig::builder().trim_blocks(true).build()?);
    environment.add_template("deck", template).context("deck template does not parse")?;
    Ok(environment.get_template("deck")?.render(context)?)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn netlist() -> crate::netlist::CellNetlist {
        crate::netlist::CellNetlist {
            name: "cell".into(),
            ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(),
            text: ".subckt cell A VGND VNB VPB VPWR Y\n.ends cell\n".into(),
        }
    }

    fn input<'a>(netlist: &'a crate::netlist::CellNetlist, arcs: &'a [Arc], thresholds: &'a Thresholds) -> DeckInput<'a> {
        DeckInput {
            title: "t".into(),
            models: "models".into(),
            section: "tt".into(),
            thresholds,
            max_step_ps: 10.0,
            corner: "tt_025C_1v80".into(),
            cells: vec![DeckCell { name: "cell".into(), netlist, arcs, load_scale: 0.01, output_capacitance: &[] }],
        }
    }

    fn point(slew: f64, load: f64) -> Point {
        Point { condition: Condition { voltage: 1.8, temperature: 25.0 }, slew, load, stretch: 1.0 }
    }

    fn instance(arc: usize, input_rises: bool) -> Instance {
        Instance { cell: 0, arc, input_rises }
    }

    fn combinational(positive: bool) -> Arc {
        Arc { related_pin: "A".into(), pin: "Y".into(), side: Vec::new(), positive, when: None, user: false, kind: Kind::Combinational }
    }

    fn instances_of(jobs: &[Job]) -> Vec<Instance> {
        let mut found = distinct(jobs.iter().map(|job| job.instance));
        found.sort();
        found
    }

    #[test]
    fn each_edge_starts_from_its_own_dc_state() {
        // the output must not carry charge from an earlier edge, so one instance rises from 0 V
        // and the other falls from the supply, each switching once
        let netlist = netlist();
        let arcs = [combinational(false)];
        let thresholds = Thresholds::common(0.75);
        let input = input(&netlist, &arcs, &thresholds);
        let jobs = [true, false].map(|input_rises| Job { instance: instance(0, input_rises), point: point(0.1, 0.001), end: None });
        let deck = render(&input, &instances_of(&jobs), 1.8, &jobs).unwrap();
        let text = deck.text();
        let rise = text.lines().find(|l| l.starts_with("alter @v0_0r[pwl]")).unwrap();
        let fall = text.lines().find(|l| l.starts_with("alter @v0_0f[pwl]")).unwrap();
        assert!(rise.starts_with("alter @v0_0r[pwl] = [ 0 0.000000000e0 5.000000000e-11 0.000000000e0 1.750000000e-10 1.800000000e0 ]"), "{rise}");
        assert!(fall.starts_with("alter @v0_0f[pwl] = [ 0 1.800000000e0 5.000000000e-11 1.800000000e0 1.750000000e-10 0.000000000e0 ]"), "{fall}");
        assert!(deck.circuit.contains("x0_0r in0_0r vgnd vgnd vpwr vpwr out0_0r cell"));
        assert!(deck.circuit.contains("x0_0f in0_0f vgnd vgnd vpwr vpwr out0_0f cell"));
        // a negative arc: the rising input's output falls, measured from the upper to the lower slew threshold
        assert!(deck.control.contains("meas tran t_0_0r trig v(out0_0r) val=1.440000000e0 fall=1 targ v(out0_0r) val=3.600000000e-1 fall=1"), "{}", deck.control);
        // the batch deck is the circuit, then the control commands
        assert!(text.starts_with(&deck.circuit) && text.contains(&format!(".control\nset noaskquit\n{}", deck.control)) && text.ends_with(".endc\n.end\n"));
    }

    #[test]
    fn jobs_of_unequal_counts_share_slots() {
        // instance 0r has three points and 1f one: three slots, and 1f runs in the first whose window holds its own
        let netlist = netlist();
        let arcs = [combinational(true), combinational(true)];
        let thresholds = Thresholds::common(1.0);
        let input = input(&netlist, &arcs, &thresholds);
        let rising = instance(0, true);
        let falling = instance(1, false);
        let jobs = [
            Job { instance: rising, point: point(1.0, 0.01), end: None },
            Job { instance: falling, point: point(0.5, 0.002), end: None },
            Job { instance: rising, point: point(0.01, 0.001), end: None },
            Job { instance: rising, point: point(0.5, 0.002), end: None },
        ];
        let deck = render(&input, &instances_of(&jobs), 1.8, &jobs).unwrap();
        assert_eq!(deck.instances, [rising, falling]);
        assert_eq!(deck.slots, [vec![Some(2), None], vec![Some(3), Some(1)], vec![Some(0), None]]);
        assert_eq!(deck.control.matches("alter @v0_1f[pwl] = [ 0 1.800000000e0 1 1.800000000e0 ]").count(), 2);
        assert_eq!(deck.control.matches("meas tran d_0_1f").count(), 1);
        assert_eq!(deck.control.matches("meas tran d_0_0r").count(), 3);

        // a job of another point fills a slot beside the busiest instance's rather than idle: the
        // falling job at 0.3 ns runs in the second slot, whose window (1 ns ramp) holds its own
        let other = [jobs[0], jobs[2], jobs[3], Job { instance: falling, point: point(0.3, 0.001), end: None }];
        let deck = render(&input, &instances_of(&other), 1.8, &other).unwrap();
        assert_eq!(deck.slots, [vec![Some(1), None], vec![Some(2), Some(3)], vec![Some(0), None]]);

        // with as many jobs as slots, each instance takes every slot in order of window
        let even = [jobs[0], jobs[2], jobs[3], Job { instance: falling, point: point(0.01, 0.001), end: None }, Job { instance: falling, point: point(1.0, 0.01), end: None }, jobs[1]];
        let deck = render(&input, &instances_of(&even), 1.8, &even).unwrap();
        assert_eq!(deck.slots, [vec![Some(1), Some(3)], vec![Some(2), Some(5)], vec![Some(0), Some(4)]]);

        // a second condition gets slots of its own, after the first, with its supply and temperature set once
        let cold = Condition { voltage: 1.2, temperature: -40.0 };
        let mixed = [jobs[0], Job { point: Point { condition: cold, ..jobs[1].point }, ..jobs[1] }, Job { point: Point { condition: cold, ..jobs[0].point }, ..jobs[0] }];
        let deck = render(&input, &instances_of(&mixed), 1.8, &mixed).unwrap();
        assert_eq!(deck.slots, [vec![Some(0), None], vec![Some(2), Some(1)]]);
        assert_eq!(deck.control.matches("alter vvpwr dc=").count(), 2);
        assert!(deck.control.contains("option temp=-40\nalter vvpwr dc=1.2"));
        assert!(deck.control.contains("alter @v0_1f[pwl] = [ 0 1.800000000e0 1 1.800000000e0 ]"));

        // an estimated window ends the slot early, and the largest step follows the window
        let short = Job { end: Some(0.4e-9), ..jobs[2] };
        let deck = render(&input, &[rising], 1.8, &[short]).unwrap();
        let tran = deck.control.lines().find(|l| l.starts_with("tran ")).unwrap();
        assert_eq!(tran, format!("tran {} {} 0 {}", number(1e-12), number(0.4e-9 + 0.437 * 1e-11), number(1e-11)));
        let wide = DeckInput { max_step_ps: 100.0, ..input.clone() };
        let deck = render(&wide, &[rising], 1.8, &[short]).unwrap();
        let tran = deck.control.lines().find(|l| l.starts_with("tran ")).unwrap();
        assert_eq!(tran, format!("tran {} {} 0 {}", number(2e-12), number(0.4e-9 + 0.437 * 2e-11), number(2e-11)));
        assert!(deck.control.contains("find v(out0_0r) at=4.000000000e-10"), "{}", deck.control);

        // no job, or a job of an instance that the circuit lacks, does not render
        assert!(render(&input, &[rising], 1.8, &[]).is_err());
        assert!(render(&input, &[falling], 1.8, &[short]).is_err());
    }

    #[test]
    fn the_circuit_does_not_follow_the_jobs() {
        // two batches of one circuit differ only in their control commands
        let netlist = netlist();
        let arcs = [combinational(true)];
        let thresholds = Thresholds::common(1.0);
        let input = input(&netlist, &arcs, &thresholds);
        let both = [instance(0, true), instance(0, false)];
        let first = render(&input, &both, 1.8, &[Job { instance: both[0], point: point(0.1, 0.001), end: None }]).unwrap();
        let second = render(&input, &both, 1.8, &[Job { instance: both[1], point: point(0.5, 0.004), end: None }]).unwrap();
        assert_eq!(first.circuit, second.circuit);
        assert_ne!(first.control, second.control);
        // an idle instance is held at its starting rail
        assert!(first.control.contains("alter @v0_0f[pwl] = [ 0 1.800000000e0 1 1.800000000e0 ]"));
    }

    #[test]
    fn instances_with_much_work_get_circuits_of_their_own() {
        // instance 0 has 100 jobs of 4 devices, 1 has 90 and 2 has 10: 400, 360 and 40 device-slots
        let job = |arc: usize, k: usize| Job { instance: instance(arc, true), point: point(0.1, 0.001 * (k + 1) as f64), end: None };
        let mut jobs = Vec::new();
        for (arc, count) in [(0, 100), (1, 90), (2, 10)] {
            jobs.extend((0..count).map(|k| job(arc, k)));
        }
        let devices = |_: &Instance| 4;
        let members = |groups: &Vec<Vec<Job>>| -> Vec<Vec<usize>> {
            groups
                .iter()
                .map(|g| {
                    let mut arcs = distinct(g.iter().map(|j| j.instance.arc));
                    arcs.sort();
                    arcs
                })
                .collect()
        };
        // a load of 360 device-slots: 0 and 1 reach it and run alone, 2 is the rest
        assert_eq!(members(&groups(&jobs, &devices, 360)), [vec![0], vec![1], vec![2]]);
        assert_eq!(members(&groups(&jobs, &devices, 361)), [vec![0], vec![1, 2]]);
        assert_eq!(members(&groups(&jobs, &devices, 401)), [vec![0, 1, 2]]);
        assert_eq!(members(&groups(&jobs, &devices, 40)), [vec![0], vec![1], vec![2]]);
        assert_eq!(groups(&jobs, &devices, 361).iter().map(Vec::len).sum::<usize>(), jobs.len());
        // the work counts the devices: 2 with 40 devices has 400 device-slots, the most of all
        let heavy = |i: &Instance| if i.arc == 2 { 40 } else { 4 };
        assert_eq!(members(&groups(&jobs, &heavy, 400)), [vec![0], vec![2], vec![1]]);
        // the same split whatever order the jobs come in
        let mut reversed = jobs.clone();
        reversed.reverse();
        assert_eq!(members(&groups(&reversed, &devices, 361)), [vec![0], vec![1, 2]]);
    }

    #[test]
    fn a_retry_doubles_the_window() {
        let netlist = netlist();
        let arcs = [combinational(true)];
        let thresholds = Thresholds::common(1.0);
        let input = input(&netlist, &arcs, &thresholds);
        let job = Job { instance: instance(0, true), point: point(0.01, 0.002), end: None };
        // the formula's settle window doubles: 0.3 ns + 1.2 ns at a fifth of the last load, twice
        let (once, twice) = (timing(&job.point, 0.01, &input), timing(&retry(&job).point, 0.01, &input));
        assert!(((twice.end - twice.first - 2.0 * twice.ramp) - 2.0 * (once.end - once.first - 2.0 * once.ramp)).abs() < 1e-18);
        assert!((once.end - once.first - 2.0 * once.ramp - 1.5e-9).abs() < 1e-18);
        // an estimated window doubles from the start of the ramps
        let estimated = Job { end: Some(0.45e-9), ..job };
        let end = retry(&estimated).end.unwrap();
        assert!((end - (0.05e-9 + 0.8e-9)).abs() < 1e-18, "{end:e}");
        assert_eq!(retry(&estimated).point.stretch, 2.0);
    }

    #[test]
    fn load_less_the_pin_capacitance() {
        // hd ebufn_2 at tt_025C_1v80: first index 3.2537 fF, Z written at 2.8267 fF
        let load = external_load(0.0032537, 0.0028267, "sky130_fd_sc_hd__ebufn_2", "Z", "tt_025C_1v80").unwrap();
        assert!((load - 0.000427).abs() < 1e-12, "{load}");
        // just above the pin's own capacitance leaves a small positive load, at or below it none
        let small = external_load(0.0028268, 0.0028267, "sky130_fd_sc_hd__ebufn_2", "Z", "tt_025C_1v80").unwrap();
        assert!(small > 0.0 && small < 2e-7, "{small}");
        for index in [0.0028267, 0.0028266] {
            let error = external_load(index, 0.0028267, "sky130_fd_sc_hd__ebufn_2", "Z", "ss_n40C_1v44").unwrap_err().to_string();
            assert!(error.contains("sky130_fd_sc_hd__ebufn_2") && error.contains("ss_n40C_1v44"), "{error}");
        }
    }

    #[test]
    fn three_state_loads_in_the_deck() {
        // a three-state output's capacitor is the index less the pin's capacitance at that condition
        let netlist = netlist();
        let arcs = [combinational(true)];
        let thresholds = Thresholds::common(1.0);
        let warm = Condition { voltage: 1.8, temperature: 25.0 };
        let pins = [("Y".to_string(), warm, 0.0028)];
        let mut input = input(&netlist, &arcs, &thresholds);
        input.cells[0].output_capacitance = &pins;
        let job = Job { instance: instance(0, true), point: point(0.1, 0.0033), end: None };
        let deck = render(&input, &[job.instance], 1.8, &[job]).unwrap();
        assert!(deck.control.contains(&format!("alter c0_0r = {}", number(0.0005e-12))), "{}", deck.control);
        // an index below it, or a condition with no written capacitance, stops the deck
        assert!(render(&input, &[job.instance], 1.8, &[Job { point: point(0.1, 0.0027), ..job }]).is_err());
        let cold = Condition { voltage: 1.2, temperature: -40.0 };
        assert!(render(&input, &[job.instance], 1.8, &[Job { point: Point { condition: cold, ..job.point }, ..job }]).is_err());
    }

    #[test]
    fn ramp_follows_the_derate() {
        // index 0.1 ns at derate 0.75: 75 ps between 20 and 80%, so 125 ps from rail to rail
        let ramp = full_ramp(0.1, &Thresholds::common(0.75));
        assert!((ramp - 125e-12).abs() < 1e-18);
        assert!((full_ramp(0.1, &Thresholds::common(1.0)) - 166.6666667e-12).abs() < 1e-18);
    }
}
