// Cell netlists: the kit's SPICE as it is, and its CDL in the form ngspice runs

use anyhow::{Result, bail};

/// Netlist of one cell, ready to include in a deck.
#[derive(Debug, Clone, PartialEq)]
pub struct CellNetlist {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
}

/// Joins continuation lines and returns (line number, logical line).
fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim_end();
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
                continue;
            }
        }
        lines.push((index + 1, line.to_string()));
    }
    lines
}

/// The subcircuit `cell` from a kit netlist file, converting CDL devices when `cdl` is set.
pub fn extract(text: &str, cell: &str, cdl: bool, source: &str) -> Result<CellNetlist> {
    let mut body = Vec::new();
    let mut ports = None;
    for (number, line) in logical_lines(text) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let keyword = first.to_lowercase();
        if ports.is_none() {
            if keyword == ".subckt" && words.get(1) == Some(&cell) {
                ports = Some(words[2..].iter().map(|w| w.to_string()).collect::<Vec<_>>());
                body.push(format!(".subckt {} {}", cell, words[2..].join(" ")));
            }
            continue;
        }
        if keyword == ".ends" {
            body.push(format!(".ends {cell}"));
            let ports = ports.unwrap_or_default();
            return Ok(CellNetlist { name: cell.to_string(), ports, text: body.join("\n") + "\n" });
        }
        if first.starts_with('*') {
            continue;
        }
        if keyword.starts_with('.') {
            bail!("{source}:{number}: {first} inside .subckt {cell} is not supported");
        }
        if cdl && keyword.starts_with('m') {
            body.push(convert_device(&words, source, number)?);
        } else if keyword.starts_with('x') {
            if words.len() < 3 || words.iter().skip(1).all(|w| w.contains('=')) {
                bail!("{source}:{number}: device line \"{line}\" has no nodes and model");
            }
            body.push(words.join(" "));
        } else {
            bail!("{source}:{number}: device line \"{line}\" is not a transistor that Kiln knows");
        }
    }
    if ports.is_some() {
        bail!("{source}: .subckt {cell} has no .ends");
    }
    bail!("{source}: .subckt {cell} is not there")
}

/// One CDL MOSFET as an instance of the sky130_fd_pr subcircuit model.
fn convert_device(words: &[&str], source: &str, number: usize) -> Result<String> {
    let nodes: Vec<&str> = words[1..].iter().take_while(|w| !w.contains('=')).copied().collect();
    if nodes.len() != 5 {
        bail!("{source}:{number}: CDL device {} needs drain, gate, source, bulk and model, found \"{}\"", words[0], nodes.join(" "));
    }
    let model = nodes[4];
    if !(model.starts_with("nfet_") || model.starts_with("pfet_") || model.starts_with("special_")) {
        bail!("{source}:{number}: CDL device {} has the model \"{model}\", which is not a sky130 FET", words[0]);
    }
    let mut line = format!("X{} {} {} {} {} sky130_fd_pr__{}", words[0], nodes[0], nodes[1], nodes[2], nodes[3], model);
    for word in &words[1 + nodes.len()..] {
        let Some((key, value)) = word.split_once('=') else {
            bail!("{source}:{number}: \"{word}\" in CDL device {} is not a key=value pair", words[0]);
        };
        if value.is_empty() || key.is_empty() {
            bail!("{source}:{number}: \"{word}\" in CDL device {} has no value", words[0]);
        }
        match key.to_lowercase().as_str() {
            "m" | "w" | "l" | "mult" | "sa" | "sb" | "sd" | "nf" => {
                if value.parse::<f64>().is_err() {
                    bail!("{source}:{number}: {key}={value} in CDL device {} is not a number", words[0]);
                }
                line.push_str(&format!(" {key}={value}"));
            }
            // CDL-only parameters that the models do not take
            "topography" | "area" | "perim" => {}
            _ => bail!("{source}:{number}: parameter {key} in CDL device {} is not known", words[0]),
        }
    }
    Ok(line)
}

#[cfg(test)]
mod tests {
    use super::*;

    // the first two devices of the hdll a21oi_2 CDL, as the kit ships them
    const CDL: &str = "\
.SUBCKT sky130_fd_sc_hdll__a21oi_2 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMPA0 pndA A1 VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMNA0 Y A1 sndA1 VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS sky130_fd_sc_hdll__a21oi_2
";

    #[test]
    fn cdl_conversion() {
        let netlist = extract(CDL, "sky130_fd_sc_hdll__a21oi_2", true, "test.cdl").unwrap();
        let expected = "\
.subckt sky130_fd_sc_hdll__a21oi_2 A1 A2 B1 VGND VNB VPB VPWR Y
XMMPA0 pndA A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
XMMNA0 Y A1 sndA1 VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
.ends sky130_fd_sc_hdll__a21oi_2
";
        assert_eq!(netlist.text, expected);
        assert_eq!(netlist.ports, ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    }

    #[test]
    fn garbled_cdl_lines_fail() {
        let missing_node = CDL.replace("MMPA0 pndA A1 VPWR VPB", "MMPA0 pndA A1 VPB");
        assert!(extract(&missing_node, "sky130_fd_sc_hdll__a21oi_2", true, "t").is_err());
        let bad_number = CDL.replace("w=0.65", "w=0.6.5");
        let message = extract(&bad_number, "sky130_fd_sc_hdll__a21oi_2", true, "t.cdl").unwrap_err().to_string();
        assert!(message.contains("t.cdl:5"), "{message}");
        let no_end = CDL.replace(".ENDS sky130_fd_sc_hdll__a21oi_2", "");
        assert!(extract(&no_end, "sky130_fd_sc_hdll__a21oi_2", true, "t").is_err());
        assert!(extract(CDL, "sky130_fd_sc_hdll__a21oi_4", true, "t").is_err());
        let resistor = CDL.replace("MMNA0", "RMNA0");
        assert!(extract(&resistor, "sky130_fd_sc_hdll__a21oi_2", true, "t").is_err());
    }
}
