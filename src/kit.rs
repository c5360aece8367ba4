// The shipped kit: Liberty headers, grids, functions, LEF areas and netlists

use crate::logic::{self, Expr};
use anyhow::{Context, Result, bail};
use liberty_db::timing::{ArcCombinational, TimingType};
use liberty_reader::Library;
use std::cmp::Ordering;
use std::collections::{BTreeMap, BTreeSet};
use std::io::Read;
use std::path::PathBuf;

#[derive(Debug, Clone, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

#[cfg(test)]
impl Thresholds {
    /// 50% delay thresholds and 20 to 80% slew thresholds, as both kit libraries have them
    pub fn common(derate: f64) -> Thresholds {
        Thresholds {
            input_rise: 50.0,
            input_fall: 50.0,
            output_rise: 50.0,
            output_fall: 50.0,
            slew_lower_rise: 20.0,
            slew_upper_rise: 80.0,
            slew_lower_fall: 20.0,
            slew_upper_fall: 80.0,
            slew_derate: derate,
        }
    }
}

#[derive(Debug, Clone)]
pub struct KitPin {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub three_state: Option<String>,
}

#[derive(Debug, Clone)]
pub struct KitCell {
    pub pins: Vec<KitPin>,
    /// (index_1, index_2) of each output's delay tables
    pub grids: BTreeMap<String, (Vec<f64>, Vec<f64>)>,
    /// (related pin, pin) of combinational arcs that the kit gives no `when` although the input has several sensitising states
    pub unconditioned: BTreeSet<(String, String)>,
}

#[derive(Debug, Clone)]
pub struct KitCorner {
    pub thresholds: Thresholds,
    /// the header's default_max_transition, ns
    pub default_max_transition: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub cells: BTreeMap<String, KitCell>,
}

#[derive(Debug, Clone)]
pub struct Kit {
    pub library: String,
    pub pdk_root: PathBuf,
}

impl Kit {
    pub fn new(library: &str) -> Result<Kit> {
        if !["sky130_fd_sc_hd", "sky130_fd_sc_hdll"].contains(&library) {
            bail!("kit library \"{library}\" is not known; Kiln reads sky130_fd_sc_hd and sky130_fd_sc_hdll");
        }
        let pdk_root = std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set, so the kit cannot be found")?;
        Ok(Kit { library: library.to_string(), pdk_root: PathBuf::from(pdk_root) })
    }

    pub fn liberty_path(&self, corner: &str) -> PathBuf {
        if self.library == "sky130_fd_sc_hd" {
            self.pdk_root.join(format!("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"))
        } else {
            self.pdk_root.join(format!("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz"))
        }
    }

    pub fn netlist_path(&self) -> PathBuf {
        if self.library == "sky130_fd_sc_hd" {
            self.pdk_root.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
        } else {
            self.pdk_root.join("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl")
        }
    }

    pub fn lef_path(&self) -> PathBuf {
        if self.library == "sky130_fd_sc_hd" {
            self.pdk_root.join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
        } else {
            self.pdk_root.join("sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef")
        }
    }

    pub fn models_path(&self) -> PathBuf {
        self.pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice")
    }

    pub fn ships(&self, corner: &str) -> bool {
        self.liberty_path(corner).exists()
    }

    pub fn corner(&self, corner: &str, cells: &[String]) -> Result<KitCorner> {
        let path = self.liberty_path(corner);
        let text = read_text(&path)?;
        read_corner(&text, corner, cells).with_context(|| format!("in {}", path.display()))
    }

    /// Every cell name in the kit's Liberty of a corner.
    pub fn cell_names(&self, corner: &str) -> Result<Vec<String>> {
        let path = self.liberty_path(corner);
        let library = parse(&read_text(&path)?).with_context(|| format!("in {}", path.display()))?;
        Ok(library.cell.iter().map(|cell| cell.name.clone()).collect())
    }

    /// The other library of the pair, whose cells have the same names after the library prefix.
    pub fn twin(&self) -> Kit {
        let library = if self.library == "sky130_fd_sc_hd" { "sky130_fd_sc_hdll" } else { "sky130_fd_sc_hd" };
        Kit { library: library.to_string(), pdk_root: self.pdk_root.clone() }
    }

    /// The sibling that stands in for a cell which this library lacks, and a note that says so.
    pub fn stand_in(&self, corner: &str, cell: &str, listed: &[String]) -> Result<(String, String)> {
        let prefix = format!("{}__", self.library);
        let Some(short) = cell.strip_prefix(&prefix) else {
            bail!("cell {cell} is not a {} cell", self.library);
        };
        let family = short.rsplit_once('_').map_or(short, |(family, _)| family);
        let Some(sibling) = nearest_sibling(cell, listed) else {
            bail!("cell {cell} is not in the kit's Liberty of {corner}, and no other drive strength of {family} is");
        };

        // the twin library's own cell of that name, where it has one, fixes the function
        let twin = self.twin();
        let twin_cell = format!("{}__{short}", twin.library);
        if !twin.ships(corner) {
            bail!("cell {cell}: {sibling} cannot be checked against {twin_cell}, because {} does not ship {corner}", twin.library);
        }
        if twin.cell_names(corner)?.contains(&twin_cell) {
            let wanted = twin.corner(corner, std::slice::from_ref(&twin_cell))?;
            let found = self.corner(corner, std::slice::from_ref(&sibling))?;
            same_outputs(&wanted.cells[&twin_cell].pins, &found.cells[&sibling].pins)
                .with_context(|| format!("cell {cell}: {sibling} cannot stand in for it, as its function differs from {twin_cell}"))?;
        }
        let note = format!("{sibling} stands in for {cell}, which the kit lacks (nearest drive strength of {family})");
        Ok((sibling, note))
    }

    pub fn area(&self, cell: &str) -> Result<f64> {
        let path = self.lef_path();
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        lef_area(&text, cell).with_context(|| format!("in {}", path.display()))
    }
}

pub fn read_text(path: &std::path::Path) -> Result<String> {
    let file = std::fs::File::open(path).with_context(|| format!("cannot open {}", path.display()))?;
    let mut text = String::new();
    if path.extension().is_some_and(|ext| ext == "gz") {
        flate2::read::GzDecoder::new(file).read_to_string(&mut text)
    } else {
        std::io::BufReader::new(file).read_to_string(&mut text)
    }
    .with_context(|| format!("cannot read {}", path.display()))?;
    Ok(text)
}

pub fn parse(text: &str) -> Result<Library> {
    liberty_reader::parse(text).map_err(|error| anyhow::anyhow!("Liberty does not parse: {error}"))
}

pub fn read_corner(text: &str, corner: &str, cells: &[String]) -> Result<KitCorner> {
    let library = parse(text)?;
    let time = library.time_unit.to_string();
    if !time.contains("1ns") {
        bail!("time_unit is {time}, where Kiln expects 1ns");
    }
    if let Some(unit) = &library.capacitive_load_unit {
        if !matches!(unit, liberty_db::units::CapacitiveLoadUnit::PF(value) if (*value - 1.0).abs() < 1e-12) {
            bail!("capacitive_load_unit is {unit}, where Kiln expects 1 pf");
        }
    }
    let thresholds = Thresholds {
        input_rise: library.input_threshold_pct_rise,
        input_fall: library.input_threshold_pct_fall,
        output_rise: library.output_threshold_pct_rise,
        output_fall: library.output_threshold_pct_fall,
        slew_lower_rise: library.slew_lower_threshold_pct_rise,
        slew_upper_rise: library.slew_upper_threshold_pct_rise,
        slew_lower_fall: library.slew_lower_threshold_pct_fall,
        slew_upper_fall: library.slew_upper_threshold_pct_fall,
        slew_derate: library.slew_derate_from_library,
    };
    // liberty-db leaves a field at its default where the number does not parse, so each is read again from the text
    for (name, value) in [
        ("input_threshold_pct_rise", thresholds.input_rise),
        ("input_threshold_pct_fall", thresholds.input_fall),
        ("output_threshold_pct_rise", thresholds.output_rise),
        ("output_threshold_pct_fall", thresholds.output_fall),
        ("slew_lower_threshold_pct_rise", thresholds.slew_lower_rise),
        ("slew_upper_threshold_pct_rise", thresholds.slew_upper_rise),
        ("slew_lower_threshold_pct_fall", thresholds.slew_lower_fall),
        ("slew_upper_threshold_pct_fall", thresholds.slew_upper_fall),
        ("slew_derate_from_library", thresholds.slew_derate),
    ] {
        let written = header_number(text, name)?;
        if (written - value).abs() > 1e-9 * written.abs().max(1.0) {
            bail!("{name} is {written} in the text and {value} as parsed");
        }
    }
    let default_max_transition = header_number(text, "default_max_transition")?;
    let condition = library
        .operating_conditions
        .iter()
        .next()
        .context("the library has no operating_conditions")?;
    let mut found = BTreeMap::new();
    for name in cells {
        let cell = library
            .cell
            .iter()
            .find(|cell| &cell.name == name)
            .with_context(|| format!("cell {name} is not in the kit's Liberty of {corner}"))?;
        let inputs: Vec<String> = cell
            .pin
            .iter()
            .filter(|pin| pin.direction.as_ref().is_some_and(|d| d.to_string() == "input"))
            .map(|pin| pin.name.clone())
            .collect();
        let mut pins = Vec::new();
        let mut grids = BTreeMap::new();
        let mut unconditioned = BTreeSet::new();
        for pin in cell.pin.iter() {
            let direction = pin.direction.as_ref().map(|d| d.to_string()).unwrap_or_default();
            let function = pin.function.as_ref().map(|f| f.to_string());
            let expr = match &function {
                Some(text) => Some(Expr::parse(text).with_context(|| format!("cell {name} pin {}", pin.name))?),
                None => None,
            };
            pins.push(KitPin {
                name: pin.name.clone(),
                direction: direction.clone(),
                function,
                three_state: pin.three_state.as_ref().map(|f| f.to_string()),
            });
            for timing in pin.timing.iter() {
                if let Some(table) = timing.cell_rise.as_ref().or(timing.cell_fall.as_ref()) {
                    if !table.index_1.is_empty() && !table.index_2.is_empty() {
                        grids.entry(pin.name.clone()).or_insert((table.index_1.clone(), table.index_2.clone()));
                    }
                }

                // no timing_type means combinational in Liberty
                let combinational = matches!(timing.timing_type, None | Some(TimingType::Combinational(ArcCombinational::Combinational(_))));
                let Some(expr) = expr.as_ref().filter(|_| combinational && timing.when.is_none()) else { continue };
                let off = match &pin.three_state {
                    Some(text) => Some(Expr::parse(&text.to_string()).with_context(|| format!("cell {name} pin {} three_state", pin.name))?),
                    None => None,
                };
                for related in timing.related_pin.inner.iter().filter(|related| inputs.contains(related)) {
                    if logic::discover(&inputs, &pin.name, expr, off.as_ref(), related)?.len() > 1 {
                        unconditioned.insert((related.clone(), pin.name.clone()));
                    }
                }
            }
        }
        found.insert(name.clone(), KitCell { pins, grids, unconditioned });
    }
    Ok(KitCorner {
        thresholds,
        default_max_transition,
        voltage: condition.voltage,
        temperature: condition.temperature,
        cells: found,
    })
}

/// A library-level number attribute as written, `name : value ;`; a missing or unreadable one is an error.
fn header_number(text: &str, name: &str) -> Result<f64> {
    for line in text.lines() {
        let Some((key, value)) = line.split_once(':') else { continue };
        if key.trim() != name {
            continue;
        }
        let value = value.trim().trim_end_matches(';').trim();
        return value.parse().with_context(|| format!("{name} : \"{value}\" is not a number"));
    }
    bail!("the library has no {name}")
}

/// The cell of the same family (the name up to its last `_`) whose drive strength is nearest to
/// that of `cell`, judged as |ln(drive / requested drive)|.
pub fn nearest_sibling(cell: &str, cells: &[String]) -> Option<String> {
    let (family, requested) = split_drive(cell)?;
    let mut best: Option<(&String, u64)> = None;
    for name in cells {
        let Some((other_family, drive)) = split_drive(name) else { continue };
        if other_family != family {
            continue;
        }
        let nearer = match best {
            None => true,
            // equally near: the lower drive strength
            Some((_, held)) => match distance_order(requested, drive, held) {
                Ordering::Less => true,
                Ordering::Equal => drive < held,
                Ordering::Greater => false,
            },
        };
        if nearer {
            best = Some((name, drive));
        }
    }
    best.map(|(name, _)| name.clone())
}

fn split_drive(cell: &str) -> Option<(&str, u64)> {
    let (family, drive) = cell.rsplit_once('_')?;
    let drive: u32 = drive.parse().ok().filter(|drive| *drive > 0)?;
    Some((family, drive as u64))
}

/// |ln(first / requested)| against |ln(second / requested)|, compared as whole-number ratios so that ties are exact.
fn distance_order(requested: u64, first: u64, second: u64) -> Ordering {
    let ratio = |drive: u64| (drive.max(requested), drive.min(requested));
    let (first_high, first_low) = ratio(first);
    let (second_high, second_low) = ratio(second);
    (first_high * second_low).cmp(&(second_high * first_low))
}

/// Checks that a stand-in has the outputs and output functions of the cell that it replaces.
pub fn same_outputs(wanted: &[KitPin], found: &[KitPin]) -> Result<()> {
    let outputs = |pins: &[KitPin]| -> BTreeMap<String, Option<String>> {
        pins.iter().filter(|pin| pin.direction == "output").map(|pin| (pin.name.clone(), pin.function.clone())).collect()
    };
    let (wanted, found) = (outputs(wanted), outputs(found));
    let names = |pins: &BTreeMap<String, Option<String>>| pins.keys().cloned().collect::<Vec<_>>().join(" ");
    if wanted.keys().ne(found.keys()) {
        bail!("outputs {} where {} are wanted", names(&found), names(&wanted));
    }
    for (pin, function) in &wanted {
        match (function, &found[pin]) {
            (Some(first), Some(second)) => {
                if !logic::equivalent(&Expr::parse(first)?, &Expr::parse(second)?)? {
                    bail!("output {pin} is \"{second}\" where \"{first}\" is wanted");
                }
            }
            (None, None) => {}
            _ => bail!("output {pin} has a function in only one of the two cells"),
        }
    }
    Ok(())
}

pub fn lef_area(text: &str, cell: &str) -> Result<f64> {
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["SIZE", width, "BY", height, ..] if inside => {
                let width: f64 = width.parse().with_context(|| format!("bad SIZE line \"{line}\""))?;
                let height: f64 = height.parse().with_context(|| format!("bad SIZE line \"{line}\""))?;
                return Ok(width * height);
            }
            _ => {}
        }
    }
    bail!("MACRO {cell} with a SIZE is not in the LEF")
}

#[cfg(test)]
mod tests {
    use super::*;

    const TWO_AXES: &str = include_str!("../tests/cases/kit/two_axes.lib");

    fn two_axes(text: &str) -> Result<KitCorner> {
        read_corner(text, "tt_025C_1v80", &["test_inv".to_string()])
    }

    #[test]
    fn grid_takes_each_index_from_its_own_axis() {
        let corner = two_axes(TWO_AXES).unwrap();
        let (slews, loads) = &corner.cells["test_inv"].grids["Y"];
        assert_eq!(slews, &[0.01, 0.2, 1.5]);
        assert_eq!(loads, &[0.0005, 0.003, 0.02, 0.13]);
    }

    #[test]
    fn garbled_table_number_is_an_error() {
        for (number, garbled) in [("0.003,", "0.0o3,"), ("0.2,", "0.2x,"), ("0.035,", "0.0.35,")] {
            let text = TWO_AXES.replace(number, garbled);
            assert_ne!(text, TWO_AXES, "{number} is not in the case");
            assert!(two_axes(&text).is_err(), "{garbled} was read");
        }
    }

    #[test]
    fn garbled_or_missing_header_number_is_an_error() {
        let text = TWO_AXES.replace("slew_derate_from_library : 0.75;", "slew_derate_from_library : 0.7.5;");
        assert_ne!(text, TWO_AXES);
        assert!(two_axes(&text).is_err(), "a garbled slew_derate_from_library was read");
        let text = TWO_AXES.replace("slew_derate_from_library : 0.75;", "");
        assert_ne!(text, TWO_AXES);
        assert!(two_axes(&text).is_err(), "a missing slew_derate_from_library was read as its default");
    }

    #[test]
    fn default_max_transition_of_the_header() {
        // the case gives 1.25 ns, short of the 1.5 ns where its grid ends, so the header is what is read
        assert_eq!(two_axes(TWO_AXES).unwrap().default_max_transition, 1.25);
        for (replacement, what) in [("", "missing"), ("default_max_transition : 1.2.5;", "garbled")] {
            let text = TWO_AXES.replace("default_max_transition : 1.25;", replacement);
            assert_ne!(text, TWO_AXES);
            let message = format!("{:#}", two_axes(&text).unwrap_err());
            assert!(message.contains("default_max_transition"), "{what}: {message}");
        }
    }

    #[test]
    fn default_max_transition_of_the_hd_kit() {
        let kit = Kit::new("sky130_fd_sc_hd").unwrap();
        let cells = ["sky130_fd_sc_hd__inv_1".to_string()];
        assert_eq!(kit.corner("tt_025C_1v80", &cells).unwrap().default_max_transition, 1.5);
        assert_eq!(kit.corner("ss_n40C_1v44", &cells).unwrap().default_max_transition, 5.0);
    }

    #[test]
    fn truncated_or_empty_library_is_an_error() {
        let message = parse(&TWO_AXES[..TWO_AXES.len() / 2]).err().expect("half a library was read").to_string();
        assert!(message.contains("does not parse"), "{message}");
        assert!(parse("").is_err(), "an empty text was read");
    }

    #[test]
    fn unknown_kit_is_an_error() {
        let message = Kit::new("nokit").unwrap_err().to_string();
        assert!(message.contains("nokit"));
    }

    fn hd(drives: &[u32]) -> Vec<String> {
        drives.iter().map(|drive| format!("sky130_fd_sc_hd__nand2_{drive}")).collect()
    }

    #[test]
    fn nearest_drive_strength() {
        let cells = hd(&[1, 2, 4, 8]);
        assert_eq!(nearest_sibling("sky130_fd_sc_hd__nand2_6", &cells).unwrap(), "sky130_fd_sc_hd__nand2_8");
        assert_eq!(nearest_sibling("sky130_fd_sc_hd__nand2_3", &cells).unwrap(), "sky130_fd_sc_hd__nand2_4");
        assert_eq!(nearest_sibling("sky130_fd_sc_hd__nand2_16", &cells).unwrap(), "sky130_fd_sc_hd__nand2_8");
    }

    #[test]
    fn nearer_wins_in_both_orders() {
        // 8 is 1.33 times 6 where 4 is 1.5 times smaller, and 4 and 2 stand to 3 alike, so a linear distance would tie
        for (requested, near, far) in [(6, 8, 4), (3, 4, 2)] {
            let wanted = format!("sky130_fd_sc_hd__nand2_{near}");
            let cell = format!("sky130_fd_sc_hd__nand2_{requested}");
            assert_eq!(nearest_sibling(&cell, &hd(&[near, far])).unwrap(), wanted);
            assert_eq!(nearest_sibling(&cell, &hd(&[far, near])).unwrap(), wanted);
        }
    }

    #[test]
    fn tie_takes_the_lower_drive() {
        for (requested, low, high) in [(4, 2, 8), (6, 3, 12)] {
            let wanted = format!("sky130_fd_sc_hd__nand2_{low}");
            let cell = format!("sky130_fd_sc_hd__nand2_{requested}");
            assert_eq!(nearest_sibling(&cell, &hd(&[low, high])).unwrap(), wanted);
            assert_eq!(nearest_sibling(&cell, &hd(&[high, low])).unwrap(), wanted);
        }
    }

    #[test]
    fn no_sibling() {
        let others: Vec<String> =
            ["sky130_fd_sc_hd__nand2b_4", "sky130_fd_sc_hd__nand3_4", "sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__nand2_x"]
                .iter()
                .map(|name| name.to_string())
                .collect();
        assert!(nearest_sibling("sky130_fd_sc_hd__nand2_6", &others).is_none());
        assert!(nearest_sibling("sky130_fd_sc_hd__nand2", &hd(&[1, 2])).is_none());
    }

    #[test]
    fn empty_list() {
        assert!(nearest_sibling("sky130_fd_sc_hd__nand2_6", &[]).is_none());
    }

    fn pins(list: &[(&str, &str, Option<&str>)]) -> Vec<KitPin> {
        list.iter()
            .map(|(name, direction, function)| KitPin {
                name: name.to_string(),
                direction: direction.to_string(),
                function: function.map(str::to_string),
                three_state: None,
            })
            .collect()
    }

    #[test]
    fn stand_in_outputs() {
        let nand = pins(&[("A", "input", None), ("B", "input", None), ("Y", "output", Some("(!A) | (!B)"))]);
        let written_otherwise = pins(&[("A", "input", None), ("B", "input", None), ("Y", "output", Some("!(A&B)"))]);
        let nor = pins(&[("A", "input", None), ("B", "input", None), ("Y", "output", Some("(!A&!B)"))]);
        let other_output = pins(&[("A", "input", None), ("B", "input", None), ("X", "output", Some("(!A) | (!B)"))]);
        assert!(same_outputs(&nand, &written_otherwise).is_ok());
        assert!(same_outputs(&nand, &nor).is_err());
        assert!(same_outputs(&nor, &nand).is_err());
        assert!(same_outputs(&nand, &other_output).is_err());
        assert!(same_outputs(&nand, &pins(&[("A", "input", None)])).is_err());
    }

    #[test]
    fn kit_unconditioned_pairs() {
        // a made-up library: B1 has three states and no when, A1 one state and no when, and A2 has its when
        let text = r#"library (test) {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_max_transition : 1.5;
    operating_conditions ("tt") { voltage : 1.8; temperature : 25; process : 1; }
    cell ("test__a21oi_1") {
        pin ("A1") { direction : "input"; }
        pin ("A2") { direction : "input"; }
        pin ("B1") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
            timing () { related_pin : "A1"; timing_sense : "negative_unate"; timing_type : "combinational"; }
            timing () { related_pin : "A2"; timing_sense : "negative_unate"; timing_type : "combinational"; when : "(A1&!B1)"; }
            timing () { related_pin : "B1"; timing_sense : "negative_unate"; timing_type : "combinational"; }
        }
    }
}
"#;
        let corner = read_corner(text, "tt", &["test__a21oi_1".to_string()]).unwrap();
        let pairs: Vec<(String, String)> = corner.cells["test__a21oi_1"].unconditioned.iter().cloned().collect();
        assert_eq!(pairs, [("B1".to_string(), "Y".to_string())]);

        let conditioned = text.replace(r#"related_pin : "B1"; timing_sense : "negative_unate"; timing_type : "combinational";"#, r#"related_pin : "B1"; timing_sense : "negative_unate"; timing_type : "combinational"; when : "(!A1&!A2)";"#);
        assert!(read_corner(&conditioned, "tt", &["test__a21oi_1".to_string()]).unwrap().cells["test__a21oi_1"].unconditioned.is_empty());
    }

    #[test]
    fn lef_area_of_a_macro() {
        let text = "MACRO other\n  SIZE 1.0 BY 2.72 ;\nEND other\nMACRO cell_a\n  CLASS CORE ;\n  SIZE 3.680 BY 2.720 ;\nEND cell_a\n";
        assert!((lef_area(text, "cell_a").unwrap() - 10.0096).abs() < 1e-9);
        assert!(lef_area(text, "cell_b").is_err());
        assert!(lef_area("MACRO cell_a\n SIZE 3.6x BY 2.72 ;\n", "cell_a").is_err());
    }
}
