// The shipped kit: Liberty headers, grids, functions, LEF areas and netlists

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::io::Read;
use std::path::PathBuf;

type Library = liberty_db::Library<liberty_db::DefaultCtx>;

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
}

#[derive(Debug, Clone)]
pub struct KitCorner {
    pub thresholds: Thresholds,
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

pub fn read_corner(text: &str, corner: &str, cells: &[String]) -> Result<KitCorner> {
    let library = Library::parse_lib(text, None).map_err(|error| anyhow::anyhow!("Liberty does not parse: {error:?}"))?;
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
        let mut pins = Vec::new();
        let mut grids = BTreeMap::new();
        for pin in cell.pin.iter() {
            let direction = pin.direction.as_ref().map(|d| d.to_string()).unwrap_or_default();
            pins.push(KitPin {
                name: pin.name.clone(),
                direction: direction.clone(),
                function: pin.function.as_ref().map(|f| f.to_string()),
                three_state: pin.three_state.as_ref().map(|f| f.to_string()),
            });
            for timing in pin.timing.iter() {
                if let Some(table) = timing.cell_rise.as_ref().or(timing.cell_fall.as_ref()) {
                    if !table.index_1.is_empty() && !table.index_2.is_empty() {
                        grids.entry(pin.name.clone()).or_insert((table.index_1.clone(), table.index_2.clone()));
                    }
                }
            }
        }
        found.insert(name.clone(), KitCell { pins, grids });
    }
    Ok(KitCorner {
        thresholds,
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
    fn unknown_kit_is_an_error() {
        let message = Kit::new("nokit").unwrap_err().to_string();
        assert!(message.contains("nokit"));
    }

    #[test]
    fn lef_area_of_a_macro() {
        let text = "MACRO other\n  SIZE 1.0 BY 2.72 ;\nEND other\nMACRO cell_a\n  CLASS CORE ;\n  SIZE 3.680 BY 2.720 ;\nEND cell_a\n";
        assert!((lef_area(text, "cell_a").unwrap() - 10.0096).abs() < 1e-9);
        assert!(lef_area(text, "cell_b").is_err());
        assert!(lef_area("MACRO cell_a\n SIZE 3.6x BY 2.72 ;\n", "cell_a").is_err());
    }
}
