// SPICE decks for one cell: every arc its own instance, both edges in one transient

use crate::kit::Thresholds;
use crate::logic::Arc;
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
}

#[derive(Serialize)]
struct ArcContext {
    id: usize,
    label: String,
    ports: String,
    floating: Vec<String>,
}

#[derive(Serialize)]
struct MeasureContext {
    in1: String,
    out1: String,
    out1_edge: &'static str,
    out1_from: String,
    out1_to: String,
    in2: String,
    out2: String,
    out2_edge: &'static str,
    out2_from: String,
    out2_to: String,
}

#[derive(Serialize)]
struct PointContext {
    id: usize,
    first_of_condition: bool,
    voltage: String,
    temperature: String,
    load: String,
    rise: String,
    fall: String,
    step: String,
    stop: String,
    max_step: String,
    first: String,
    swung: String,
    end: String,
    measures: Vec<MeasureContext>,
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
    let first = 0.05e-9;
    let end = first + ramp + settle + ramp;
    // A tenth of the ramp is needed while the input moves. Over a long settle window a thousandth of
    // the window is as exact (0.02% on hd a21oi_2 at 1.20 V) and takes far fewer steps.
    let max_step = (ramp / 10.0).max(settle / 1000.0).min(input.max_step_ps * 1e-12);
    // A find at the very last time point is out of the interval, so we run a little past it. A stop
    // time that is a whole number of maximum steps once ended a run with "timestep too small".
    let stop = end + 4.37 * max_step;
    Timing { first, end, stop, ramp, max_step }
}

/// Node of each cell port for one arc, with @ where the template puts r or f for its two
/// instances; held pins go to the rails.
fn ports(input: &DeckInput, arc: &Arc, id: usize) -> Result<(String, Vec<String>)> {
    let mut nodes = Vec::new();
    let mut floating = Vec::new();
    for port in &input.netlist.ports {
        let node = match port.as_str() {
            "VPWR" | "VPB" => "vpwr".to_string(),
            "VGND" | "VNB" => "vgnd".to_string(),
            name if name == arc.related_pin => format!("in{id}@"),
            name if name == arc.pin => format!("out{id}@"),
            name => match arc.side.iter().find(|(pin, _)| pin == name) {
                Some((_, true)) => "vpwr".to_string(),
                Some((_, false)) => "vgnd".to_string(),
                None => {
                    let node = format!("float{id}@_{}", name.to_lowercase());
                    floating.push(node.clone());
                    node
                }
            },
        };
        nodes.push(node);
    }
    Ok((nodes.join(" "), floating))
}

fn measures(arc: &Arc, voltage: f64, t: &Thresholds) -> MeasureContext {
    let v = |pct: f64| number(voltage * pct / 100.0);
    // the r instance's input rises and the f instance's falls; a positive arc's output follows
    let (out1_edge, out2_edge) = if arc.positive { ("rise", "fall") } else { ("fall", "rise") };
    let rise = (v(t.output_rise), v(t.slew_lower_rise), v(t.slew_upper_rise));
    let fall = (v(t.output_fall), v(t.slew_upper_fall), v(t.slew_lower_fall));
    let (first, second) = if arc.positive { (rise, fall) } else { (fall, rise) };
    MeasureContext {
        in1: v(t.input_rise),
        out1: first.0,
        out1_edge,
        out1_from: first.1,
        out1_to: first.2,
        in2: v(t.input_fall),
        out2: second.0,
        out2_edge,
        out2_from: second.1,
        out2_to: second.2,
    }
}

pub fn render(input: &DeckInput, points: &[Point]) -> Result<String> {
    if points.is_empty() {
        bail!("deck {} has no points", input.title);
    }
    let mut arcs = Vec::new();
    for (id, arc) in input.arcs.iter().enumerate() {
        let (ports, floating) = ports(input, arc, id)?;
        let label = format!("{} to {} when {}", arc.related_pin, arc.pin, arc.when.as_deref().unwrap_or("always"));
        arcs.push(ArcContext { id, label, ports, floating });
    }
    let mut contexts = Vec::new();
    let mut last_condition = None;
    for (id, point) in points.iter().enumerate() {
        let t = timing(point, input);
        let voltage = point.condition.voltage;
        let swung = t.first + t.ramp;
        let rise = format!("0 0 {} 0 {} {}", number(t.first), number(swung), number(voltage));
        let fall = format!("0 {} {} {} {} 0", number(voltage), number(t.first), number(voltage), number(swung));
        contexts.push(PointContext {
            id,
            first_of_condition: last_condition != Some(point.condition),
            voltage: format!("{voltage}"),
            temperature: format!("{}", point.condition.temperature),
            load: number(point.load * 1e-12),
            rise,
            fall,
            step: number(t.max_step),
            stop: number(t.stop),
            max_step: number(t.max_step),
            first: number(t.first),
            swung: number(swung),
            end: number(t.end),
            measures: input.arcs.iter().map(|arc| measures(arc, voltage, input.thresholds)).collect(),
        });
        last_condition = Some(point.condition);
    }
    let mut environment = minijinja::Environment::new();
    environment.set_syntax(minijinja::syntax::SyntaxConfig::builder().trim_blocks(true).build()?);
    environment.add_template("cell", TEMPLATE).context("deck template does not parse")?;
    let conditions: Vec<Condition> = points.iter().map(|p| p.condition).collect();
    let text = environment
        .get_template("cell")?
        .render(minijinja::context! {
            title => input.title.clone(),
            models => input.models.clone(),
            section => input.section.clone(),
            netlist => input.netlist.text.clone(),
            cell => input.cell.clone(),
            arcs => minijinja::Value::from(minijinja::value::Serde(&arcs)),
            conditions => minijinja::Value::from(minijinja::value::Serde(&conditions)),
            points => minijinja::Value::from(minijinja::value::Serde(&contexts)),
        })
        .with_context(|| format!("deck {} does not render", input.title))?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn each_edge_starts_from_its_own_dc_state() {
        // the output must not carry charge from an earlier edge, so one instance rises from 0 V
        // and the other falls from the supply, each switching once
        let netlist = crate::netlist::CellNetlist {
            name: "cell".into(),
            ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(),
            text: ".subckt cell A VGND VNB VPB VPWR Y\n.ends cell\n".into(),
        };
        let arcs = [Arc { related_pin: "A".into(), pin: "Y".into(), side: Vec::new(), positive: false, when: None, user: false }];
        let thresholds = Thresholds::common(0.75);
        let input = DeckInput {
            title: "t".into(),
            models: "models".into(),
            section: "tt".into(),
            cell: "cell".into(),
            netlist: &netlist,
            arcs: &arcs,
            thresholds: &thresholds,
            load_scale: 0.01,
            max_step_ps: 10.0,
        };
        let point = Point { condition: Condition { voltage: 1.8, temperature: 25.0 }, slew: 0.1, load: 0.001, stretch: 1.0 };
        let deck = render(&input, &[point]).unwrap();
        let rise = deck.lines().find(|l| l.starts_with("alter @v0r[pwl]")).unwrap();
        let fall = deck.lines().find(|l| l.starts_with("alter @v0f[pwl]")).unwrap();
        assert!(rise.starts_with("alter @v0r[pwl] = [ 0 0 5.000000000e-11 0 1.750000000e-10 1.800000000e0 ]"), "{rise}");
        assert!(fall.starts_with("alter @v0f[pwl] = [ 0 1.800000000e0 5.000000000e-11 1.800000000e0 1.750000000e-10 0 ]"), "{fall}");
        assert!(deck.contains("x0r in0r vgnd vgnd vpwr vpwr out0r cell"));
        assert!(deck.contains("x0f in0f vgnd vgnd vpwr vpwr out0f cell"));
    }

    #[test]
    fn ramp_follows_the_derate() {
        // index 0.1 ns at derate 0.75: 75 ps between 20 and 80%, so 125 ps from rail to rail
        let ramp = full_ramp(0.1, &Thresholds::common(0.75));
        assert!((ramp - 125e-12).abs() < 1e-18);
        assert!((full_ramp(0.1, &Thresholds::common(1.0)) - 166.6666667e-12).abs() < 1e-18);
    }
}
