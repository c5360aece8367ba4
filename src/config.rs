// Kiln configuration, in the order of the characterisation flow

use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Highest supply of the core devices, V
pub const SUPPLY_RATING: f64 = 1.95;

const SUPPLY_TOLERANCE: f64 = 1e-9;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub library: LibraryConfig,
    pub operating_conditions: Vec<OperatingCondition>,
    #[serde(default)]
    pub fit: BTreeMap<String, FitGrid>,
    #[serde(default)]
    pub supply: Vec<Supply>,
    #[serde(default)]
    pub pin_supply: Vec<PinSupply>,
    #[serde(default)]
    pub template: Vec<Template>,
    pub cell: Vec<CellConfig>,
    #[serde(default)]
    pub arc: Vec<ArcConfig>,
    #[serde(default)]
    pub miss: Vec<MissConfig>,
    #[serde(default)]
    pub watch: Vec<WatchConfig>,
    #[serde(default)]
    pub refine: Refine,
    #[serde(default)]
    pub simulation: Simulation,
    #[serde(skip)]
    pub path: PathBuf,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LibraryConfig {
    pub name: String,
    pub kit: String,
    pub header_corner: String,
    /// folder for the written Liberty; the build folder's liberty/ when not given
    #[serde(default)]
    pub output: Option<PathBuf>,
    /// list of unmet figures whose `kiln:miss:` rows are applied
    #[serde(default)]
    pub pending: Option<PathBuf>,
}

#[derive(Debug, Deserialize, Clone, Copy, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Method {
    Direct,
    Fit,
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct OperatingCondition {
    pub name: String,
    pub process: String,
    pub voltage: f64,
    pub temperature: f64,
    pub method: Method,
    /// a fitted corner checked against direct runs at points the fit never used
    #[serde(default)]
    pub held_out: bool,
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct FitGrid {
    pub voltage: Vec<f64>,
    pub temperature: Vec<f64>,
    /// the shipped corner whose kit grid extends the node grid in slew
    pub slew_corner: String,
}

#[derive(Debug, Deserialize, Clone, Copy, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum SupplyType {
    PrimaryPower,
    PrimaryGround,
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct Supply {
    pub name: String,
    #[serde(rename = "type")]
    pub kind: SupplyType,
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct PinSupply {
    pub cell: String,
    pub pin: String,
    pub power: String,
    pub ground: String,
}

#[derive(Debug, Deserialize, Clone, PartialEq)]
#[serde(untagged)]
pub enum Index {
    Kit(String),
    Values(Vec<f64>),
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct Template {
    pub name: String,
    pub index_1: Index,
    pub index_2: Index,
}

#[derive(Debug, Deserialize, Clone, Copy, PartialEq, Eq, Default)]
#[serde(rename_all = "lowercase")]
pub enum Netlist {
    #[default]
    Schematic,
    Extracted,
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct CellConfig {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub delay: String,
    #[serde(default)]
    pub netlist: Netlist,
    /// write one arc a related pin, the slowest of its side states, in place of one arc a `when`
    #[serde(default)]
    pub unconditioned: bool,
    /// refine the header corner at the slowest fit node as well, which the fit needs as its anchor
    #[serde(default = "refined_at_the_slowest_node")]
    pub fit_anchor: bool,
}

fn refined_at_the_slowest_node() -> bool {
    true
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct ArcConfig {
    pub cell: String,
    pub vector: String,
    #[serde(default)]
    pub when: Option<String>,
    pub related_pin: String,
    pub pin: String,
}

/// An arc that signoff found outside its bound, left out of that corner's file.
#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct MissConfig {
    pub cell: String,
    pub corner: String,
    /// the arc's label, as the miss list writes it
    pub arc: String,
    /// signoff's figure
    pub what: String,
}

/// A figure of one arc at a held-out corner that the fit report gives at the edge points of the
/// written tables in a row of its own, whatever the cell's worst figure is.
#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct WatchConfig {
    pub cell: String,
    /// the arc's label, as the fit report writes it
    pub arc: String,
    /// cell_rise, cell_fall, rise_transition or fall_transition
    pub figure: String,
    pub corner: String,
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct Refine {
    pub percent: f64,
    pub picoseconds: f64,
    pub passes: usize,
    /// bound on a centre after the last pass, beyond which it is a miss
    pub miss_percent: f64,
    pub miss_picoseconds: f64,
}

impl Default for Refine {
    fn default() -> Self {
        Refine { percent: 1.5, picoseconds: 0.7, passes: 2, miss_percent: 5.0, miss_picoseconds: 2.0 }
    }
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct Simulation {
    pub max_step_ps: f64,
    /// number of times a missing measure doubles the window before the table fails
    pub retries: usize,
    pub workers: usize,
}

impl Default for Simulation {
    fn default() -> Self {
        Simulation { max_step_ps: 50.0, retries: 2, workers: 0 }
    }
}

impl Config {
    pub fn load(path: &Path) -> Result<Config> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read configuration {}", path.display()))?;
        let mut config: Config = toml::from_str(&text).map_err(|error| anyhow::anyhow!("{}: {}", path.display(), error))?;
        config.path = path.to_path_buf();
        config.check().map_err(|error| anyhow::anyhow!("{}: {}", path.display(), error))?;
        Ok(config)
    }

    fn check(&self) -> Result<()> {
        if self.operating_conditions.is_empty() {
            bail!("operating_conditions: at least one corner is needed");
        }
        for corner in &self.operating_conditions {
            if !(corner.voltage > 0.0 && corner.voltage < 5.0) {
                bail!("operating_conditions {}: voltage {} V is out of range", corner.name, corner.voltage);
            }
            if !["tt", "ss", "ff", "sf", "fs"].contains(&corner.process.as_str()) {
                bail!("operating_conditions {}: process \"{}\" is not one of tt ss ff sf fs", corner.name, corner.process);
            }
        }
        let header = self.operating_conditions.iter().find(|c| c.name == self.library.header_corner);
        for corner in &self.operating_conditions {
            if corner.held_out && corner.method != Method::Fit {
                bail!("operating_conditions {}: only a fitted corner can be held out", corner.name);
            }
            if corner.method == Method::Fit {
                if !self.fit.contains_key(&corner.process) {
                    bail!("operating_conditions {}: a fitted corner needs [fit.{}]", corner.name, corner.process);
                }
                if !header.is_some_and(|h| h.method == Method::Direct && h.process == corner.process) {
                    bail!("operating_conditions {}: a fitted corner needs the header corner {} as a direct corner of process {}", corner.name, self.library.header_corner, corner.process);
                }
            }
        }
        for (process, fit) in &self.fit {
            if fit.voltage.len() < 4 || fit.temperature.len() < 3 {
                bail!("fit.{process}: at least four supplies and three temperatures are needed");
            }
        }
        for corner in self.operating_conditions.iter().filter(|corner| corner.method == Method::Fit) {
            supply_margin(corner, &corner.process, &self.fit[&corner.process].voltage)?;
        }
        for cell in &self.cell {
            if !cell.fit_anchor && self.operating_conditions.iter().any(|corner| corner.method == Method::Fit) {
                bail!("cell {}: fit_anchor = false leaves the fit with no anchor at the slowest node, so the configuration may have no fitted corner", cell.name);
            }
            if !self.template.iter().any(|template| template.name == cell.delay) {
                bail!("cell {}: delay template \"{}\" is not defined", cell.name, cell.delay);
            }
        }
        for template in &self.template {
            for (key, index) in [("index_1", &template.index_1), ("index_2", &template.index_2)] {
                match index {
                    Index::Kit(word) if word != "kit" => {
                        bail!("template {}: {key} must be \"kit\" or a list of numbers, not \"{word}\"", template.name)
                    }
                    Index::Values(values) if values.is_empty() || values.windows(2).any(|pair| pair[1] <= pair[0]) || values[0] <= 0.0 => {
                        bail!("template {}: {key} must rise and be positive", template.name)
                    }
                    _ => {}
                }
            }
        }
        for arc in &self.arc {
            let Some(cell) = self.cell.iter().find(|cell| cell.name == arc.cell) else {
                bail!("arc on {}: the cell is not defined", arc.cell);
            };
            if !cell.inputs.contains(&arc.related_pin) || !cell.outputs.contains(&arc.pin) {
                bail!("arc on {}: related_pin {} and pin {} must be an input and an output", arc.cell, arc.related_pin, arc.pin);
            }
        }
        for watch in &self.watch {
            if !self.cell.iter().any(|cell| cell.name == watch.cell) {
                bail!("watch on {}: the cell is not defined", watch.cell);
            }
            if !["cell_rise", "cell_fall", "rise_transition", "fall_transition"].contains(&watch.figure.as_str()) {
                bail!("watch on {}: figure \"{}\" is not one of cell_rise cell_fall rise_transition fall_transition", watch.cell, watch.figure);
            }
            if !self.operating_conditions.iter().any(|corner| corner.name == watch.corner && corner.held_out) {
                bail!("watch on {}: {} is not a held-out fitted corner", watch.cell, watch.corner);
            }
        }
        if self.simulation.max_step_ps <= 0.0 {
            bail!("simulation: max_step_ps must be positive");
        }
        Ok(())
    }

    pub fn supplies_of(&self, cell: &str, pin: &str) -> (String, String) {
        for rule in self.pin_supply.iter().rev() {
            if glob(&rule.cell, cell) && glob(&rule.pin, pin) {
                return (rule.power.clone(), rule.ground.clone());
            }
        }
        ("VPWR".to_string(), "VGND".to_string())
    }

    pub fn workers(&self) -> usize {
        if self.simulation.workers > 0 {
            self.simulation.workers
        } else {
            std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
        }
    }
}

/// Refuses a fitted corner whose supply lies more than one node step below the fit's lowest supply
/// node, or above the rating of the core devices.
fn supply_margin(corner: &OperatingCondition, process: &str, nodes: &[f64]) -> Result<()> {
    let mut nodes = nodes.to_vec();
    nodes.sort_by(f64::total_cmp);
    let step = nodes[1] - nodes[0];
    if nodes.windows(2).any(|pair| pair[1] - pair[0] <= SUPPLY_TOLERANCE) {
        bail!("fit.{process}: a supply node is given twice");
    }
    let nearest = nodes.iter().copied().min_by(|a, b| (a - corner.voltage).abs().total_cmp(&(b - corner.voltage).abs())).expect("four nodes at least");
    let limit = if corner.voltage < nodes[0] - step - SUPPLY_TOLERANCE {
        format!("more than one node step ({step:.2} V) below the lowest supply node")
    } else if corner.voltage > SUPPLY_RATING + SUPPLY_TOLERANCE {
        format!("above the core devices' rating of {SUPPLY_RATING} V")
    } else {
        return Ok(());
    };
    bail!(
        "operating_conditions {}: supply {} V is {limit}, so the fit would extrapolate from {nearest} V, the nearest supply node of [fit.{process}]; add a supply node nearer to the corner",
        corner.name,
        corner.voltage
    )
}

pub fn glob(pattern: &str, text: &str) -> bool {
    match pattern.split_once('*') {
        None => pattern == text,
        Some((head, tail)) => {
            text.len() >= head.len() + tail.len() && text.starts_with(head) && {
                let rest = &text[head.len()..];
                (0..=rest.len()).any(|start| rest.is_char_boundary(start) && glob(tail, &rest[start..]))
                    || tail.is_empty()
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
[library]
name = "kiln_test"
kit = "sky130_fd_sc_hdll"
header_corner = "tt_025C_1v80"

[[operating_conditions]]
name = "tt_025C_1v80"
process = "tt"
voltage = 1.80
temperature = 25
method = "direct"

[[template]]
name = "delay"
index_1 = "kit"
index_2 = [0.0005, 0.002]

[[cell]]
name = "sky130_fd_sc_hdll__a21oi_2"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
delay = "delay"
"#;

    fn parse(text: &str) -> Result<Config> {
        // tests run in parallel, so every file gets its own number
        static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let number = COUNT.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let dir = std::env::temp_dir().join(format!("kiln-config-{}-{number}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("kiln.toml");
        std::fs::write(&path, text).unwrap();
        let config = Config::load(&path);
        std::fs::remove_dir_all(&dir).unwrap();
        config
    }

    #[test]
    fn reads_good_file() {
        let config = parse(GOOD).unwrap();
        assert_eq!(config.template[0].index_1, Index::Kit("kit".into()));
        assert_eq!(config.template[0].index_2, Index::Values(vec![0.0005, 0.002]));
    }

    #[test]
    fn unknown_key_names_file_line_and_key() {
        let text = GOOD.replace("method = \"direct\"", "method = \"direct\"\nvoltge = 1.7");
        let message = format!("{:#}", parse(&text).unwrap_err());
        assert!(message.contains(".toml"), "{message}");
        assert!(message.contains("voltge"), "{message}");
        assert!(message.contains("line 13"), "{message}");
    }

    #[test]
    fn bad_values_are_errors() {
        assert!(parse(&GOOD.replace("voltage = 1.80", "voltage = -1.8")).is_err());
        assert!(parse(&GOOD.replace("process = \"tt\"", "process = \"typ\"")).is_err());
        assert!(parse(&GOOD.replace("[0.0005, 0.002]", "[0.002, 0.0005]")).is_err());
        assert!(parse(&GOOD.replace("index_1 = \"kit\"", "index_1 = \"kat\"")).is_err());
        assert!(parse(&GOOD.replace("delay = \"delay\"\n", "delay = \"other\"\n")).is_err());
    }

    #[test]
    fn fitted_corner_needs_its_fit_and_header() {
        let fitted = "\n[[operating_conditions]]\nname = \"tt_085C_1v60\"\nprocess = \"tt\"\nvoltage = 1.60\ntemperature = 85\nmethod = \"fit\"\nheld_out = true\n";
        let fit = "\n[fit.tt]\nvoltage = [1.20, 1.35, 1.50, 1.70, 1.95]\ntemperature = [-40, 25, 125]\nslew_corner = \"ss_n40C_1v44\"\n";
        let with = |extra: &str| GOOD.replace("\n[[template]]", &format!("{extra}\n[[template]]"));
        let config = parse(&with(&format!("{fitted}{fit}"))).unwrap();
        assert!(config.operating_conditions[1].held_out);
        let message = format!("{:#}", parse(&with(fitted)).unwrap_err());
        assert!(message.contains("[fit.tt]"), "{message}");
        assert!(parse(&with(&format!("{}{fit}", fitted.replace("process = \"tt\"", "process = \"ss\"")))).is_err());
        assert!(parse(&with(&format!("{}{fit}", fitted.replace("method = \"fit\"", "method = \"direct\"")))).is_err());
        assert!(parse(&with(&format!("{fitted}{}", fit.replace("1.70, ", "")))).is_ok());
        assert!(parse(&with(&format!("{fitted}{}", fit.replace("1.50, 1.70, ", "")))).is_err());

        // a cell without its anchor at the slowest node is refused where a corner is fitted
        let no_anchor = |text: String| text.replace("delay = \"delay\"", "delay = \"delay\"\nfit_anchor = false");
        assert!(parse(&no_anchor(with(fit))).is_ok_and(|config| !config.cell[0].fit_anchor));
        let message = format!("{:#}", parse(&no_anchor(with(&format!("{fitted}{fit}")))).unwrap_err());
        assert!(message.contains("fit_anchor"), "{message}");
        assert!(parse(&with(fit)).unwrap().cell[0].fit_anchor);
    }

    #[test]
    fn pending_list_is_kept_as_written() {
        let with = |line: &str| GOOD.replace("header_corner = \"tt_025C_1v80\"\n", &format!("header_corner = \"tt_025C_1v80\"\n{line}\n"));
        let config = parse(&with("pending = \"signoff/pending\"")).unwrap();
        assert_eq!(config.library.pending, Some(PathBuf::from("signoff/pending")));
        assert_eq!(parse(GOOD).unwrap().library.pending, None);
        let message = format!("{:#}", parse(&with("pendng = \"signoff/pending\"")).unwrap_err());
        assert!(message.contains("pendng"), "{message}");
    }

    /// GOOD with one fitted tt corner at `voltage` and the given supply nodes.
    fn fitted_at(voltage: &str, nodes: &str) -> String {
        let extra = format!(
            "\n[[operating_conditions]]\nname = \"tt_025C_fitted\"\nprocess = \"tt\"\nvoltage = {voltage}\ntemperature = 25\nmethod = \"fit\"\n\n[fit.tt]\nvoltage = [{nodes}]\ntemperature = [-40, 25, 125]\nslew_corner = \"ss_n40C_1v44\"\n"
        );
        GOOD.replace("\n[[template]]", &format!("{extra}\n[[template]]"))
    }

    #[test]
    fn fitted_supply_within_the_margin() {
        let nodes = "1.20, 1.35, 1.50, 1.70, 1.95";
        for voltage in ["1.05", "1.20", "1.95"] {
            assert!(parse(&fitted_at(voltage, nodes)).is_ok(), "{voltage} V");
        }
        for (voltage, nearest) in [("1.049", "1.2 V"), ("1.951", "1.95 V"), ("0.90", "1.2 V")] {
            let message = format!("{:#}", parse(&fitted_at(voltage, nodes)).unwrap_err());
            assert!(message.contains("tt_025C_fitted"), "{message}");
            assert!(message.contains(&format!("from {nearest}, the nearest supply node")), "{message}");
            assert!(message.contains("add a supply node"), "{message}");
        }

        // the step is that of the two lowest nodes, in whatever order they are written
        let wide = "1.95, 1.70, 1.40, 1.10";
        assert!(parse(&fitted_at("0.80", wide)).is_ok());
        assert!(format!("{:#}", parse(&fitted_at("0.799", wide)).unwrap_err()).contains("from 1.1 V"));

        // the rating holds even where a node lies above it
        let high = "1.20, 1.35, 1.50, 1.95, 2.00";
        assert!(format!("{:#}", parse(&fitted_at("1.98", high)).unwrap_err()).contains("from 2 V"));

        // a repeated node would make the step zero
        assert!(format!("{:#}", parse(&fitted_at("1.20", "1.20, 1.20, 1.50, 1.70, 1.95")).unwrap_err()).contains("given twice"));
    }

    #[test]
    fn watched_figure_at_a_held_out_corner() {
        let fitted = "\n[[operating_conditions]]\nname = \"tt_085C_1v60\"\nprocess = \"tt\"\nvoltage = 1.60\ntemperature = 85\nmethod = \"fit\"\nheld_out = true\n";
        let fit = "\n[fit.tt]\nvoltage = [1.20, 1.35, 1.50, 1.70, 1.95]\ntemperature = [-40, 25, 125]\nslew_corner = \"ss_n40C_1v44\"\n";
        let watch = "\n[[watch]]\ncell = \"sky130_fd_sc_hdll__a21oi_2\"\narc = \"B1->Y when A1&!A2\"\nfigure = \"cell_fall\"\ncorner = \"tt_085C_1v60\"\n";
        let with = |watch: &str, fitted: &str| parse(&GOOD.replace("\n[[template]]", &format!("{fitted}{fit}{watch}\n[[template]]")));
        let config = with(watch, fitted).unwrap();
        assert_eq!((config.watch[0].figure.as_str(), config.watch[0].corner.as_str()), ("cell_fall", "tt_085C_1v60"));
        for (bad, word) in [
            (watch.replace("cell_fall", "cell_falls"), "cell_falls"),
            (watch.replace("a21oi_2\"", "a21oi_4\""), "not defined"),
            (watch.replace("tt_085C_1v60", "tt_025C_1v80"), "not a held-out fitted corner"),
            (watch.replace("corner =", "coroner ="), "coroner"),
        ] {
            let message = format!("{:#}", with(&bad, fitted).unwrap_err());
            assert!(message.contains(word), "{message}");
        }
        // a fitted corner that is not held out has no figure to give
        assert!(format!("{:#}", with(watch, &fitted.replace("held_out = true\n", "")).unwrap_err()).contains("not a held-out fitted corner"));
    }

    #[test]
    fn globs() {
        assert!(glob("*", "A1"));
        assert!(glob("sky130_*__a21oi_2", "sky130_fd_sc_hd__a21oi_2"));
        assert!(!glob("A*", "B1"));
        assert!(glob("*1", "B1"));
    }
}
