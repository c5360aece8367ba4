// SPICE decks for one cell: every arc edge its own instance, packed into transient slots

use crate::kit::Thresholds;
use crate::logic::{Arc, Kind};
use anyhow::{Context, Result, bail};
use serde::Serialize;

const TEMPLATE: &str = include_str!("../templates/cell.sp");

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

/// One cell instance of a deck: an arc driven by one input edge from its own DC state.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Instance {
    pub arc: usize,
    pub input_rises: bool,
}

impl Instance {
    fn tag(&self) -> String {
        format!("{}{}", self.arc, if self.input_rises { "r" } else { "f" })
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

pub struct DeckInput<'a> {
    pub title: String,
    pub models: String,
    pub section: String,
    pub cell: String,
    pub netlist: &'a crate::netlist::CellNetlist,
    pub arcs: &'a [Arc],
    pub thresholds: &'a Thresholds,
    /// last load of the cell's grid, which sizes the settle window
    pub load_scale: f64,
    pub max_step_ps: f64,
    pub corner: String,
    /// written capacitance of each three-state output at each condition, in pF, which the load
    /// index counts and the external capacitor does not
    pub output_capacitance: &'a [(String, Condition, f64)],
}

/// A rendered deck, and which job each instance runs in each transient slot.
pub struct Deck {
    pub text: String,
    pub instances: Vec<Instance>,
    /// slot, then instance: the index of the job, or None where the instance idles
    pub slots: Vec<Vec<Option<usize>>>,
}

#[derive(Serialize)]
struct InstanceContext {
    tag: String,
    label: String,
    ports: String,
    floating: Vec<String>,
    rest: String,
    kind: &'static str,
    hold: String,
    half: String,
}

#[derive(Serialize)]
struct JobContext {
    instance: usize,
    tag: String,
    active: bool,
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
fn distinct<T: PartialEq>(items: impl IntoIterator<Item = T>) -> Vec<T> {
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

pub fn timing(point: &Point, input: &DeckInput) -> Timing {
    let ramp = full_ramp(point.slew, input.thresholds);
    let supply = (1.8 / point.condition.voltage).powi(3);
    let settle = (0.3e-9 + 6e-9 * point.load / input.load_scale) * supply * point.stretch;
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
pub fn job_timing(job: &Job, input: &DeckInput) -> Timing {
    let mut timing = timing(&job.point, input);
    if let Some(end) = job.end {
        timing.end = end.max(timing.first + timing.ramp + 0.02e-9);
        (timing.max_step, timing.stop) = step_and_stop(timing.end, input);
    }
    timing
}

/// The same job with its settle window twice as long, for an output that had not settled.
pub fn retry(job: &Job) -> Job {
    Job { point: Point { stretch: job.point.stretch * 2.0, ..job.point }, end: job.end.map(|end| FIRST + 2.0 * (end - FIRST)), ..*job }
}

/// Node of each cell port for one instance; held pins go to the rails.
fn ports(input: &DeckInput, arc: &Arc, tag: &str) -> (String, Vec<String>) {
    let mut nodes = Vec::new();
    let mut floating = Vec::new();
    for port in &input.netlist.ports {
        let node = match port.as_str() {
            "VPWR" | "VPB" => "vpwr".to_string(),
            "VGND" | "VNB" => "vgnd".to_string(),
            name if name == arc.related_pin => format!("in{tag}"),
            name if name == arc.pin => format!("out{tag}"),
            name => match arc.side.iter().find(|(pin, _)| pin == name) {
                Some((_, true)) => "vpwr".to_string(),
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

/// Packs jobs into transient slots, one point a slot, in order of time step and window; an instance
/// that does not need a slot's point idles there.
fn pack(input: &DeckInput, jobs: &[Job]) -> (Vec<Instance>, Vec<Vec<Option<usize>>>) {
    let mut instances = distinct(jobs.iter().map(|job| job.instance));
    instances.sort();
    let mut points = distinct(jobs.iter().map(|job| job.point));
    // conditions in the order they come, each set once
    let conditions = distinct(points.iter().map(|point| point.condition));
    let order = |point: &Point| conditions.iter().position(|c| *c == point.condition).unwrap_or(0);
    points.sort_by(|a, b| {
        let (ta, tb) = (timing(a, input), timing(b, input));
        order(a).cmp(&order(b)).then(ta.max_step.total_cmp(&tb.max_step)).then(ta.stop.total_cmp(&tb.stop))
    });
    let slots = points
        .iter()
        .map(|point| instances.iter().map(|instance| jobs.iter().position(|j| j.instance == *instance && j.point == *point)).collect())
        .collect();
    (instances, slots)
}

/// Splits jobs into decks. Every instance of a deck runs in every slot, needed or
/// not, so instances whose points differ go to decks of their own where that saves more transient
/// work than loading the models again costs. `load_cost` is the model load in instance-slots.
pub fn groups(jobs: &[Job], load_cost: usize) -> Vec<Vec<Job>> {
    let mut instances: Vec<(Instance, Vec<Point>)> = Vec::new();
    for job in jobs {
        match instances.iter_mut().find(|(instance, _)| *instance == job.instance) {
            Some((_, points)) => points.push(job.point),
            None => instances.push((job.instance, vec![job.point])),
        }
    }
    instances.sort_by(|a, b| b.1.len().cmp(&a.1.len()).then(a.0.cmp(&b.0)));
    let union = |members: &[usize], extra: Option<usize>| -> usize {
        distinct(members.iter().chain(extra.iter()).flat_map(|&m| instances[m].1.iter())).len()
    };
    let mut decks: Vec<Vec<usize>> = Vec::new();
    for index in 0..instances.len() {
        let alone = load_cost + instances[index].1.len();
        let best = decks
            .iter()
            .enumerate()
            .map(|(d, members)| (d, union(members, Some(index)) * (members.len() + 1) - union(members, None) * members.len()))
            .min_by_key(|&(_, added)| added);
        match best {
            Some((d, added)) if added <= alone => decks[d].push(index),
            _ => decks.push(vec![index]),
        }
    }
    decks
        .iter()
        .map(|members| jobs.iter().filter(|job| members.iter().any(|&m| instances[m].0 == job.instance)).copied().collect())
        .collect()
}

/// Transient work of a deck: its slots times its instances.
fn work(jobs: &[Job]) -> usize {
    distinct(jobs.iter().map(|job| job.point)).len() * distinct(jobs.iter().map(|job| job.instance)).len()
}

/// Decks of one pass: each condition's jobs grouped apart, so that conditions run side by side, and
/// the decks whose work is less than a model load put together into one.
pub fn decks(jobs: &[Job], load_cost: usize) -> Vec<Vec<Job>> {
    let conditions = distinct(jobs.iter().map(|job| job.point.condition));
    let mut large = Vec::new();
    let mut small: Vec<Job> = Vec::new();
    for condition in conditions {
        let here: Vec<Job> = jobs.iter().filter(|j| j.point.condition == condition).copied().collect();
        for group in groups(&here, load_cost) {
            if work(&group) < load_cost {
                small.extend(group);
            } else {
                large.push(group);
            }
        }
    }
    if !small.is_empty() {
        large.push(small);
    }
    large
}

pub fn render(input: &DeckInput, jobs: &[Job]) -> Result<Deck> {
    let Some(first_job) = jobs.first() else {
        bail!("deck {} has no jobs", input.title);
    };
    let t = input.thresholds;
    let (instances, slots) = pack(input, jobs);
    let start_voltage = first_job.point.condition.voltage;

    let mut instance_contexts = Vec::new();
    let mut halves = Vec::new();
    let mut release = String::new();
    for instance in &instances {
        let arc = input.arcs.get(instance.arc).with_context(|| format!("deck {} names arc {}, which the cell lacks", input.title, instance.arc))?;
        let tag = instance.tag();
        let (ports, floating) = ports(input, arc, &tag);
        let Some(output_rises) = arc.output_rises(instance.input_rises) else {
            bail!("deck {}: the {} input does not exercise {} to {}", input.title, if instance.input_rises { "rising" } else { "falling" }, arc.related_pin, arc.pin);
        };
        let label = format!(
            "{} to {} when {}, input {}",
            arc.related_pin,
            arc.pin,
            arc.when.as_deref().unwrap_or("always"),
            if instance.input_rises { "rising" } else { "falling" }
        );
        let rest = if instance.input_rises { "0".to_string() } else { format!("{start_voltage}") };
        let kind = match arc.kind {
            Kind::Combinational => "combinational",
            Kind::Enable { .. } => {
                release = format!("0 1 {} 1 {} 0", number(0.4 * FIRST), number(0.5 * FIRST));
                "enable"
            }
            Kind::Disable { .. } => {
                halves.push(tag.clone());
                "disable"
            }
        };
        let hold = if output_rises { "vgnd" } else { "vpwr" }.to_string();
        let half = format!("{}", 0.5 * start_voltage);
        instance_contexts.push(InstanceContext { tag, label, ports, floating, rest, kind, hold, half });
    }

    let mut slot_contexts = Vec::new();
    let mut last_condition = None;
    for (id, slot) in slots.iter().enumerate() {
        let condition = slot.iter().flatten().map(|&j| jobs[j].point.condition).next().context("a slot with no job")?;
        let voltage = condition.voltage;
        let v = |pct: f64| number(voltage * pct / 100.0);
        let timings: Vec<Timing> = slot.iter().flatten().map(|&j| job_timing(&jobs[j], input)).collect();
        let step = timings.iter().map(|t| t.max_step).fold(f64::INFINITY, f64::min);
        let stop = timings.iter().map(|t| t.stop).fold(0.0, f64::max);
        let mut contexts = Vec::new();
        for (position, (instance, job)) in instances.iter().zip(slot).enumerate() {
            let tag = instance.tag();
            let rest = if instance.input_rises { 0.0 } else { voltage };
            let Some(&index) = job.as_ref() else {
                // an idle instance holds its input at its starting rail
                contexts.push(JobContext {
                    instance: position,
                    tag,
                    active: false,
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
                    disable: false,
                });
                continue;
            };
            let point = &jobs[index].point;
            let timing = job_timing(&jobs[index], input);
            let swung = timing.first + timing.ramp;
            let other = voltage - rest;
            let arc = &input.arcs[instance.arc];
            let output_rises = arc.output_rises(instance.input_rises).context("an input edge that does not exercise its arc")?;
            let mut load = point.load;
            if let Some((_, _, capacitance)) = input.output_capacitance.iter().find(|(pin, at, _)| *pin == arc.pin && *at == condition) {
                load = external_load(point.load, *capacitance, &input.cell, &arc.pin, &input.corner)?;
            } else if input.output_capacitance.iter().any(|(pin, _, _)| *pin == arc.pin) {
                bail!("deck {}: {} has no written capacitance at {} V and {} C", input.title, arc.pin, condition.voltage, condition.temperature);
            }
            let (output, from, to) = if output_rises {
                (v(t.output_rise), v(t.slew_lower_rise), v(t.slew_upper_rise))
            } else {
                (v(t.output_fall), v(t.slew_upper_fall), v(t.slew_lower_fall))
            };
            contexts.push(JobContext {
                instance: position,
                tag,
                active: true,
                load: number(load * 1e-12),
                pwl: format!("0 {} {} {} {} {}", number(rest), number(timing.first), number(rest), number(swung), number(other)),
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
            });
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

    let text = fill(
        TEMPLATE,
        minijinja::context! {
            title => input.title.clone(),
            models => input.models.clone(),
            section => input.section.clone(),
            netlist => input.netlist.text.clone(),
            cell => input.cell.clone(),
            voltage => format!("{start_voltage}"),
            instances => minijinja::Value::from(minijinja::value::Serde(&instance_contexts)),
            slots => minijinja::Value::from(minijinja::value::Serde(&slot_contexts)),
            halves => halves,
            release => release,
        },
    )
    .with_context(|| format!("deck {} does not render", input.title))?;
    Ok(Deck { text, instances, slots })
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
    let mut instance_contexts = Vec::new();
    for (index, state) in states.iter().enumerate() {
        let tag = format!("{index}z");
        let (ports, floating) = ports(input, state, &tag);
        let label = format!("{} off when {}", state.pin, state.when.as_deref().unwrap_or("always"));
        instance_contexts.push(InstanceContext { tag, label, ports, floating, rest: String::new(), kind: "disabled", hold: String::new(), half: String::new() });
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
            netlist => input.netlist.text.clone(),
            cell => input.cell.clone(),
            voltage => format!("{}", conditions[0].voltage),
            instances => minijinja::Value::from(minijinja::value::Serde(&instance_contexts)),
            slots => slots,
        },
    )
    .with_context(|| format!("deck {} does not render", input.title))?;
    Ok(text)
}

/// A deck template filled in, with block tags trimmed as the templates are written.
fn fill(template: &str, context: minijinja::Value) -> Result<String> {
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
            cell: "cell".into(),
            netlist,
            arcs,
            thresholds,
            load_scale: 0.01,
            max_step_ps: 10.0,
            corner: "tt_025C_1v80".into(),
            output_capacitance: &[],
        }
    }

    fn point(slew: f64, load: f64) -> Point {
        Point { condition: Condition { voltage: 1.8, temperature: 25.0 }, slew, load, stretch: 1.0 }
    }

    #[test]
    fn each_edge_starts_from_its_own_dc_state() {
        // the output must not carry charge from an earlier edge, so one instance rises from 0 V
        // and the other falls from the supply, each switching once
        let netlist = netlist();
        let arcs = [Arc { related_pin: "A".into(), pin: "Y".into(), side: Vec::new(), positive: false, when: None, user: false, kind: crate::logic::Kind::Combinational }];
        let thresholds = Thresholds::common(0.75);
        let input = input(&netlist, &arcs, &thresholds);
        let jobs = [true, false].map(|input_rises| Job { instance: Instance { arc: 0, input_rises }, point: point(0.1, 0.001), end: None });
        let deck = render(&input, &jobs).unwrap();
        let rise = deck.text.lines().find(|l| l.starts_with("alter @v0r[pwl]")).unwrap();
        let fall = deck.text.lines().find(|l| l.starts_with("alter @v0f[pwl]")).unwrap();
        assert!(rise.starts_with("alter @v0r[pwl] = [ 0 0.000000000e0 5.000000000e-11 0.000000000e0 1.750000000e-10 1.800000000e0 ]"), "{rise}");
        assert!(fall.starts_with("alter @v0f[pwl] = [ 0 1.800000000e0 5.000000000e-11 1.800000000e0 1.750000000e-10 0.000000000e0 ]"), "{fall}");
        assert!(deck.text.contains("x0r in0r vgnd vgnd vpwr vpwr out0r cell"));
        assert!(deck.text.contains("x0f in0f vgnd vgnd vpwr vpwr out0f cell"));
        // a negative arc: the rising input's output falls, measured from the upper to the lower slew threshold
        assert!(deck.text.contains("meas tran t_0r trig v(out0r) val=1.440000000e0 fall=1 targ v(out0r) val=3.600000000e-1 fall=1"), "{}", deck.text);
    }

    #[test]
    fn jobs_of_unequal_counts_share_slots() {
        // instance 0r has three points and 1f one: three slots, 1f idles in two of them with its input held high
        let netlist = netlist();
        let arc = Arc { related_pin: "A".into(), pin: "Y".into(), side: Vec::new(), positive: true, when: None, user: false, kind: crate::logic::Kind::Combinational };
        let arcs = [arc.clone(), arc];
        let thresholds = Thresholds::common(1.0);
        let input = input(&netlist, &arcs, &thresholds);
        let rising = Instance { arc: 0, input_rises: true };
        let falling = Instance { arc: 1, input_rises: false };
        let jobs = [
            Job { instance: rising, point: point(1.0, 0.01), end: None },
            Job { instance: falling, point: point(0.5, 0.002), end: None },
            Job { instance: rising, point: point(0.01, 0.001), end: None },
            Job { instance: rising, point: point(0.5, 0.002), end: None },
        ];
        let deck = render(&input, &jobs).unwrap();
        assert_eq!(deck.instances, [rising, falling]);
        assert_eq!(deck.slots.len(), 3);
        // one point a slot, the shortest step first
        assert_eq!(deck.slots[0], [Some(2), None]);
        assert_eq!(deck.slots[1], [Some(3), Some(1)]);
        assert_eq!(deck.slots[2], [Some(0), None]);
        assert_eq!(deck.text.matches("alter @v1f[pwl] = [ 0 1.800000000e0 1 1.800000000e0 ]").count(), 2);
        assert_eq!(deck.text.matches("meas tran d_1f").count(), 1);
        assert_eq!(deck.text.matches("meas tran d_0r").count(), 3);
        // a second condition gets slots of its own, after the first, with its supply and temperature set once
        let cold = Condition { voltage: 1.2, temperature: -40.0 };
        let mixed = [jobs[0], Job { point: Point { condition: cold, ..jobs[1].point }, ..jobs[1] }, Job { point: Point { condition: cold, ..jobs[0].point }, ..jobs[0] }];
        let deck = render(&input, &mixed).unwrap();
        assert_eq!(deck.slots, [vec![Some(0), None], vec![None, Some(1)], vec![Some(2), None]]);
        assert_eq!(deck.text.matches("alter vvpwr dc=").count(), 2);
        assert!(deck.text.contains("option temp=-40\nalter vvpwr dc=1.2"));
        assert!(deck.text.contains("alter @v1f[pwl] = [ 0 1.800000000e0 1 1.800000000e0 ]"));

        // an estimated window ends the slot early, and the largest step follows the window
        let short = Job { end: Some(0.4e-9), ..jobs[2] };
        let deck = render(&input, &[short]).unwrap();
        let tran = deck.text.lines().find(|l| l.starts_with("tran ")).unwrap();
        assert_eq!(tran, format!("tran {} {} 0 {}", number(1e-12), number(0.4e-9 + 0.437 * 1e-11), number(1e-11)));
        let wide = DeckInput { max_step_ps: 100.0, title: input.title.clone(), models: input.models.clone(), section: input.section.clone(), cell: input.cell.clone(), corner: input.corner.clone(), ..input };
        let deck = render(&wide, &[short]).unwrap();
        let tran = deck.text.lines().find(|l| l.starts_with("tran ")).unwrap();
        assert_eq!(tran, format!("tran {} {} 0 {}", number(2e-12), number(0.4e-9 + 0.437 * 2e-11), number(2e-11)));
        assert!(deck.text.contains("find v(out0r) at=4.000000000e-10"), "{}", deck.text);
        assert!(render(&input, &[]).is_err());
    }

    #[test]
    fn instances_with_other_points_get_decks_of_their_own() {
        let instance = |arc: usize| Instance { arc, input_rises: true };
        let job = |arc: usize, load: f64| Job { instance: instance(arc), point: point(0.1, load), end: None };
        // 0 and 1 share their ten points; 2 has ten others
        let mut jobs = Vec::new();
        for k in 0..10 {
            let load = 0.001 * (k + 1) as f64;
            jobs.push(job(0, load));
            jobs.push(job(1, load));
            jobs.push(job(2, load + 0.0005));
        }
        let decks = groups(&jobs, 5);
        assert_eq!(decks.len(), 2);
        let members = |deck: &Vec<Job>| {
            let mut arcs: Vec<usize> = deck.iter().map(|j| j.instance.arc).collect();
            arcs.dedup();
            arcs.sort();
            arcs.dedup();
            arcs
        };
        assert_eq!(members(&decks[0]), [0, 1]);
        assert_eq!(members(&decks[1]), [2]);
        // where loading the models costs more than idling, one deck takes all: adding instance 2 to the
        // deck of 0 and 1 adds 20 slots times 3 instances less 10 times 2, 40, against 10 slots and a load
        assert_eq!(groups(&jobs, 50).len(), 1);
        assert_eq!(groups(&jobs, 30).len(), 1);
        assert_eq!(groups(&jobs, 29).len(), 2);
        assert_eq!(groups(&jobs, 5).iter().map(Vec::len).sum::<usize>(), jobs.len());
    }

    #[test]
    fn a_retry_doubles_the_window() {
        let netlist = netlist();
        let arcs = [Arc { related_pin: "A".into(), pin: "Y".into(), side: Vec::new(), positive: true, when: None, user: false, kind: crate::logic::Kind::Combinational }];
        let thresholds = Thresholds::common(1.0);
        let input = input(&netlist, &arcs, &thresholds);
        let job = Job { instance: Instance { arc: 0, input_rises: true }, point: point(0.01, 0.002), end: None };
        // the formula's settle window doubles: 0.3 ns + 1.2 ns at a fifth of the last load, twice
        let (once, twice) = (timing(&job.point, &input), timing(&retry(&job).point, &input));
        assert!(((twice.end - twice.first - 2.0 * twice.ramp) - 2.0 * (once.end - once.first - 2.0 * once.ramp)).abs() < 1e-18);
        assert!((once.end - once.first - 2.0 * once.ramp - 1.5e-9).abs() < 1e-18);
        // an estimated window doubles from the start of the ramps
        let estimated = Job { end: Some(0.45e-9), ..job };
        let end = retry(&estimated).end.unwrap();
        assert!((end - (0.05e-9 + 0.8e-9)).abs() < 1e-18, "{end:e}");
        assert_eq!(retry(&estimated).point.stretch, 2.0);
    }

    #[test]
    fn conditions_apart_unless_small() {
        let cold = Condition { voltage: 1.2, temperature: -40.0 };
        let jobs_at = |condition: Condition, count: usize| -> Vec<Job> {
            (0..count)
                .map(|k| Job { instance: Instance { arc: 0, input_rises: true }, point: Point { condition, ..point(0.1, 0.001 * (k + 1) as f64) }, end: None })
                .collect()
        };
        let warm = Condition { voltage: 1.8, temperature: 25.0 };
        let large: Vec<Job> = jobs_at(warm, 40).into_iter().chain(jobs_at(cold, 40)).collect();
        let split = decks(&large, 30);
        assert_eq!(split.len(), 2);
        assert!(split.iter().all(|deck| deck.iter().all(|j| j.point.condition == deck[0].point.condition)));
        // 10 slots each, below a load of 30: one deck for both
        let small: Vec<Job> = jobs_at(warm, 10).into_iter().chain(jobs_at(cold, 10)).collect();
        assert_eq!(decks(&small, 30).len(), 1);
        assert_eq!(decks(&small, 30)[0].len(), 20);
        // one large and one small: each its own
        let mixed: Vec<Job> = jobs_at(warm, 40).into_iter().chain(jobs_at(cold, 10)).collect();
        assert_eq!(decks(&mixed, 30).len(), 2);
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
        let arcs = [Arc { related_pin: "A".into(), pin: "Y".into(), side: Vec::new(), positive: true, when: None, user: false, kind: Kind::Combinational }];
        let thresholds = Thresholds::common(1.0);
        let warm = Condition { voltage: 1.8, temperature: 25.0 };
        let pins = [("Y".to_string(), warm, 0.0028)];
        let input = DeckInput { output_capacitance: &pins, ..input(&netlist, &arcs, &thresholds) };
        let job = Job { instance: Instance { arc: 0, input_rises: true }, point: point(0.1, 0.0033), end: None };
        let deck = render(&input, &[job]).unwrap();
        assert!(deck.text.contains(&format!("alter c0r = {}", number(0.0005e-12))), "{}", deck.text);
        // an index below it, or a condition with no written capacitance, stops the deck
        assert!(render(&input, &[Job { point: point(0.1, 0.0027), ..job }]).is_err());
        let cold = Condition { voltage: 1.2, temperature: -40.0 };
        assert!(render(&input, &[Job { point: Point { condition: cold, ..job.point }, ..job }]).is_err());
    }

    #[test]
    fn ramp_follows_the_derate() {
        // index 0.1 ns at derate 0.75: 75 ps between 20 and 80%, so 125 ps from rail to rail
        let ramp = full_ramp(0.1, &Thresholds::common(0.75));
        assert!((ramp - 125e-12).abs() < 1e-18);
        assert!((full_ramp(0.1, &Thresholds::common(1.0)) - 166.6666667e-12).abs() < 1e-18);
    }
}
