// Own checks of ebufn_2 in a written Liberty against direct ngspice runs

use crate::characterise::Miss;
use crate::config::{Config, OperatingCondition};
use crate::kit::{Kit, Thresholds};
use crate::netlist::CellNetlist;
use crate::spice::{Measures, Runner};
use crate::table::{self, Table};
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use serde::Serialize;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

const TEMPLATE: &str = include_str!("../templates/gate.sp");

/// Bound of a table entry or lookup against a direct run: 5% or 2 ps, whichever is larger.
pub const TABLE_PERCENT: f64 = 5.0;
pub const TABLE_PICOSECONDS: f64 = 2.0;

/// Bound of the written disable delay against the 1 kohm pull, as a share of the pull's delay. At
/// the last slew and first load, probe decks put the current-based delay from 0 to off within 3.4%
/// of the pull in both libraries at both corners, and from 1 to off 12.4% (hd) and 16.7% (hdll)
/// from it at tt_025C_1v80 and within 1.6% at ss_n40C_1v44. 25% passes those and fails a factor
/// of 2 either way.
pub const DISABLE_SHARE: f64 = 0.25;

/// Bound of the written capacitance of Z against the AC figure, as a share of the AC figure. In
/// probe decks, charge over swing lay 1.1% to 1.7% below the AC figure when counted until 2.7 ns
/// after a 200 ps ramp, and 5.5% to 16.3% below it when counted only while the ramp lasts (the ss
/// corners lowest), so 25% passes either way of counting and fails a factor of 2 either way.
pub const CAPACITANCE_SHARE: f64 = 0.25;

/// Start of the input ramps, in seconds. The hold switches of the enable instances open before it.
const FIRST: f64 = 0.1e-9;
const RELEASE: f64 = 0.04e-9;
const RELEASED: f64 = 0.045e-9;

/// Settle window after the input ramp: a floor, and a time per pF of external load, at 1.8 V.
/// The windows are made from the grid alone, not from the tables under test, so that a table
/// with other values gives the same decks and its runs come from the cache.
const SETTLE: f64 = 0.2e-9;
const SETTLE_OFF: f64 = 0.3e-9;
const SETTLE_PER_PF: f64 = 50e-9;

/// One instance of each edge a deck, and each edge in decks of its own. Runs cost more a job with
/// more instances in a slot: the hd tt_025C_1v80 kit grid (368 jobs) took 13.5 s of transient
/// analysis so, 27 s with every edge in one deck, and 36 s with eight instances of each edge.
const PER_EDGE: usize = 1;
const SLOTS_PER_DECK: usize = 400;

const AC_BIASES: usize = 37;
const AC_FREQUENCY: f64 = 1e6;

// Liberty text

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

const MARKS: &str = "(){}:;,";

/// Words, quoted strings and marks with their line numbers. Comments and line continuations go.
fn tokens(text: &str, source: &str) -> Result<Vec<(Token, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut found = Vec::new();
    let mut line = 1;
    let mut at = 0;
    let continuation = |from: usize| -> Option<usize> {
        let mut next = from + 1;
        while next < chars.len() && chars[next] != '\n' && chars[next].is_whitespace() {
            next += 1;
        }
        (next < chars.len() && chars[next] == '\n').then_some(next)
    };
    while at < chars.len() {
        let c = chars[at];
        if c == '\n' {
            line += 1;
            at += 1;
        } else if c.is_whitespace() {
            at += 1;
        } else if c == '\\' {
            at = continuation(at).with_context(|| format!("{source}:{line}: a backslash that does not end its line"))?;
        } else if c == '/' && chars.get(at + 1) == Some(&'*') {
            let start = line;
            at += 2;
            while !(chars.get(at) == Some(&'*') && chars.get(at + 1) == Some(&'/')) {
                match chars.get(at) {
                    None => bail!("{source}:{start}: comment is not closed"),
                    Some('\n') => line += 1,
                    Some(_) => {}
                }
                at += 1;
            }
            at += 2;
        } else if c == '"' {
            let start = line;
            let mut value = String::new();
            at += 1;
            loop {
                match chars.get(at) {
                    None | Some('\n') => bail!("{source}:{start}: string is not closed on its line"),
                    Some('"') => break,
                    Some('\\') => {
                        at = continuation(at).with_context(|| format!("{source}:{line}: a backslash inside a string"))?;
                        line += 1;
                    }
                    Some(other) => value.push(*other),
                }
                at += 1;
            }
            found.push((Token::Text(value), start));
            at += 1;
        } else if MARKS.contains(c) {
            found.push((Token::Mark(c), line));
            at += 1;
        } else {
            let start = at;
            while at < chars.len() && !chars[at].is_whitespace() && !MARKS.contains(chars[at]) && chars[at] != '"' && chars[at] != '\\' {
                at += 1;
            }
            found.push((Token::Word(chars[start..at].iter().collect()), line));
        }
    }
    Ok(found)
}

/// A Liberty group with its attributes, simple and complex alike, and the groups inside it.
#[derive(Debug, Clone, Default)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
    pub line: usize,
}

#[derive(Debug, Clone)]
pub struct Attribute {
    pub name: String,
    pub values: Vec<String>,
    pub line: usize,
    /// line of each value
    pub lines: Vec<usize>,
}

struct Parser<'a> {
    tokens: Vec<(Token, usize)>,
    at: usize,
    source: &'a str,
}

impl Parser<'_> {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map_or(1, |(_, line)| *line)
    }

    fn next(&mut self) -> Result<Token> {
        let line = self.line();
        let token = self.tokens.get(self.at).map(|(token, _)| token.clone());
        self.at += 1;
        token.with_context(|| format!("{}:{line}: the file ends inside a statement", self.source))
    }

    /// Line of the token just taken.
    fn last(&self) -> usize {
        self.tokens.get(self.at.saturating_sub(1)).map_or(1, |(_, line)| *line)
    }

    /// Statements up to the closing brace of a group, or to the end of the file at the top.
    fn body(&mut self, group: &mut Group, top: bool) -> Result<()> {
        loop {
            let line = self.line();
            let name = match self.tokens.get(self.at) {
                None if top => return Ok(()),
                None => bail!("{}:{}: group {} is not closed", self.source, group.line, group.kind),
                Some((Token::Mark('}'), _)) if !top => {
                    self.at += 1;
                    return Ok(());
                }
                Some((Token::Word(word), _)) => word.clone(),
                Some((token, _)) => bail!("{}:{line}: {token:?} where a statement should start", self.source),
            };
            self.at += 1;
            match self.next()? {
                Token::Mark(':') => {
                    let mut values = Vec::new();
                    loop {
                        match self.next()? {
                            Token::Mark(';') => break,
                            Token::Word(value) | Token::Text(value) => values.push(value),
                            token => bail!("{}:{line}: {token:?} in the value of {name}", self.source),
                        }
                    }
                    if values.is_empty() {
                        bail!("{}:{line}: {name} has no value", self.source);
                    }
                    group.attributes.push(Attribute { name, values: vec![values.join(" ")], line, lines: vec![line] });
                }
                Token::Mark('(') => {
                    let mut args = Vec::new();
                    let mut lines = Vec::new();
                    let mut wants_value = true;
                    loop {
                        match self.next()? {
                            Token::Mark(')') if !wants_value || args.is_empty() => break,
                            Token::Mark(',') if !wants_value => wants_value = true,
                            Token::Word(value) | Token::Text(value) if wants_value => {
                                args.push(value);
                                lines.push(self.last());
                                wants_value = false;
                            }
                            token => bail!("{}:{line}: {token:?} in the arguments of {name}", self.source),
                        }
                    }
                    match self.next()? {
                        Token::Mark(';') => group.attributes.push(Attribute { name, values: args, line, lines }),
                        Token::Mark('{') => {
                            let mut inner = Group { kind: name, args, line, ..Group::default() };
                            self.body(&mut inner, false)?;
                            group.groups.push(inner);
                        }
                        token => bail!("{}:{line}: {token:?} after {name} (...), where ; or {{ should follow", self.source),
                    }
                }
                token => bail!("{}:{line}: {token:?} after {name}, where : or ( should follow", self.source),
            }
        }
    }
}

/// The library group of a Liberty file; anything that does not parse is an error naming its line.
pub fn parse_liberty(text: &str, source: &str) -> Result<Group> {
    let mut parser = Parser { tokens: tokens(text, source)?, at: 0, source };
    let mut top = Group::default();
    parser.body(&mut top, true)?;
    if !top.attributes.is_empty() || top.groups.len() != 1 || top.groups[0].kind != "library" {
        bail!("{source}: the file must hold one library group and nothing else");
    }
    Ok(top.groups.remove(0))
}

impl Group {
    /// The one attribute of that name, or none; a repeated one is an error.
    fn attribute(&self, name: &str, source: &str) -> Result<Option<&Attribute>> {
        let mut found = self.attributes.iter().filter(|attribute| attribute.name == name);
        let first = found.next();
        if let Some(again) = found.next() {
            bail!("{source}:{}: {name} is given again in {} ({})", again.line, self.kind, self.args.join(", "));
        }
        Ok(first)
    }

    fn value(&self, name: &str, source: &str) -> Result<&Attribute> {
        self.attribute(name, source)?.with_context(|| format!("{source}:{}: {} ({}) has no {name}", self.line, self.kind, self.args.join(", ")))
    }

    fn text(&self, name: &str, source: &str) -> Result<Option<String>> {
        match self.attribute(name, source)? {
            None => Ok(None),
            Some(attribute) if attribute.values.len() == 1 => Ok(Some(attribute.values[0].clone())),
            Some(attribute) => bail!("{source}:{}: {name} has {} values where one is wanted", attribute.line, attribute.values.len()),
        }
    }

    fn number(&self, name: &str, source: &str) -> Result<f64> {
        let attribute = self.value(name, source)?;
        match attribute.values.as_slice() {
            [value] => number(value, source, attribute.line, name),
            _ => bail!("{source}:{}: {name} has {} values where one is wanted", attribute.line, attribute.values.len()),
        }
    }

    fn named(&self, kind: &str, name: &str) -> Vec<&Group> {
        self.groups.iter().filter(|group| group.kind == kind && group.args.first().is_some_and(|arg| arg == name)).collect()
    }
}

fn number(text: &str, source: &str, line: usize, what: &str) -> Result<f64> {
    let value: f64 = text.trim().parse().map_err(|_| anyhow::anyhow!("{source}:{line}: {what} \"{text}\" is not a number"))?;
    if !value.is_finite() {
        bail!("{source}:{line}: {what} \"{text}\" is not finite");
    }
    Ok(value)
}

fn numbers(text: &str, source: &str, line: usize, what: &str) -> Result<Vec<f64>> {
    text.split(',').map(|item| number(item, source, line, what)).collect()
}

// What the checks read

/// The library header as written: thresholds, derate and the corner's supply and temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub thresholds: Thresholds,
    pub voltage: f64,
    pub temperature: f64,
}

pub fn header(library: &Group, source: &str) -> Result<Header> {
    let time = library.text("time_unit", source)?.with_context(|| format!("{source}: the library has no time_unit"))?;
    if time != "1ns" {
        bail!("{source}: time_unit is {time}, where 1ns is wanted");
    }
    let unit = library.value("capacitive_load_unit", source)?;
    let unit_value = unit.values.first().map(|value| number(value, source, unit.line, "capacitive_load_unit")).transpose()?;
    if unit.values.len() != 2 || unit_value != Some(1.0) || !unit.values[1].eq_ignore_ascii_case("pf") {
        bail!("{source}:{}: capacitive_load_unit is ({}), where (1, pf) is wanted", unit.line, unit.values.join(", "));
    }
    let get = |name: &str| library.number(name, source);
    Ok(Header {
        thresholds: Thresholds {
            input_rise: get("input_threshold_pct_rise")?,
            input_fall: get("input_threshold_pct_fall")?,
            output_rise: get("output_threshold_pct_rise")?,
            output_fall: get("output_threshold_pct_fall")?,
            slew_lower_rise: get("slew_lower_threshold_pct_rise")?,
            slew_upper_rise: get("slew_upper_threshold_pct_rise")?,
            slew_lower_fall: get("slew_lower_threshold_pct_fall")?,
            slew_upper_fall: get("slew_upper_threshold_pct_fall")?,
            slew_derate: get("slew_derate_from_library")?,
        },
        voltage: get("nom_voltage")?,
        temperature: get("nom_temperature")?,
    })
}

/// A timing group of Z. The disable arcs are read as two groups, 0 to off and 1 to off, which Kiln
/// writes as `three_state_disable_rise` and `three_state_disable_fall`; one `three_state_disable`
/// group with both tables is read as the two.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Arc {
    Data,
    Enable,
    DisableRise,
    DisableFall,
}

impl Arc {
    const ALL: [Arc; 4] = [Arc::Data, Arc::Enable, Arc::DisableRise, Arc::DisableFall];

    fn kinds(self) -> &'static [Kind] {
        match self {
            Arc::Data | Arc::Enable => &Kind::ALL,
            Arc::DisableRise => &[Kind::CellRise],
            Arc::DisableFall => &[Kind::CellFall],
        }
    }

    /// The arc as Kiln's miss list names it.
    fn miss_label(self) -> &'static str {
        match self {
            Arc::Data => "A->Z",
            Arc::Enable => "TE_B->Z:three_state_enable",
            Arc::DisableRise => "TE_B->Z:three_state_disable_rise",
            Arc::DisableFall => "TE_B->Z:three_state_disable_fall",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Kind {
    CellRise,
    RiseTransition,
    CellFall,
    FallTransition,
}

impl Kind {
    const ALL: [Kind; 4] = [Kind::CellRise, Kind::RiseTransition, Kind::CellFall, Kind::FallTransition];

    pub fn liberty(self) -> &'static str {
        match self {
            Kind::CellRise => "cell_rise",
            Kind::RiseTransition => "rise_transition",
            Kind::CellFall => "cell_fall",
            Kind::FallTransition => "fall_transition",
        }
    }

    fn rises(self) -> bool {
        matches!(self, Kind::CellRise | Kind::RiseTransition)
    }

    fn transition(self) -> bool {
        matches!(self, Kind::RiseTransition | Kind::FallTransition)
    }
}

/// One simulated edge. Disable and pull edges are named by the Liberty table they are
/// compared with: a rise leaves 0 for off (A low), a fall leaves 1 (A high).
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    DataRise,
    DataFall,
    EnableRise,
    EnableFall,
    DisableRise,
    DisableFall,
    PullRise,
    PullFall,
}

impl Edge {
    const ALL: [Edge; 8] =
        [Edge::DataRise, Edge::DataFall, Edge::EnableRise, Edge::EnableFall, Edge::DisableRise, Edge::DisableFall, Edge::PullRise, Edge::PullFall];

    fn short(self) -> &'static str {
        match self {
            Edge::DataRise => "dr",
            Edge::DataFall => "df",
            Edge::EnableRise => "er",
            Edge::EnableFall => "ef",
            Edge::DisableRise => "xr",
            Edge::DisableFall => "xf",
            Edge::PullRise => "pr",
            Edge::PullFall => "pf",
        }
    }

    fn output_rises(self) -> bool {
        matches!(self, Edge::DataRise | Edge::EnableRise | Edge::DisableRise | Edge::PullRise)
    }

    fn input_rises(self) -> bool {
        !matches!(self, Edge::DataFall | Edge::EnableRise | Edge::EnableFall)
    }

    fn data(self) -> bool {
        matches!(self, Edge::DataRise | Edge::DataFall)
    }

    /// Z is held at half the supply by a source, so the load does not enter.
    fn held(self) -> bool {
        matches!(self, Edge::DisableRise | Edge::DisableFall)
    }

    /// A's level where A is not the input: the level that Z leaves or goes to.
    fn a_high(self) -> bool {
        match self {
            Edge::EnableRise => true,
            Edge::EnableFall => false,
            _ => !self.output_rises(),
        }
    }

    fn of(arc: Arc, kind: Kind) -> Edge {
        match (arc, kind.rises()) {
            (Arc::Data, true) => Edge::DataRise,
            (Arc::Data, false) => Edge::DataFall,
            (Arc::Enable, true) => Edge::EnableRise,
            (Arc::Enable, false) => Edge::EnableFall,
            (Arc::DisableRise, _) => Edge::DisableRise,
            (Arc::DisableFall, _) => Edge::DisableFall,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub arc: Arc,
    pub kind: Kind,
    pub table: Table,
}

pub fn label(arc: Arc, kind: Kind) -> String {
    let arc = match arc {
        Arc::Data => "A->Z",
        Arc::Enable => "enable",
        Arc::DisableRise | Arc::DisableFall => "disable",
    };
    format!("{arc} {}", kind.liberty())
}

/// ebufn_2 as written: the capacitance of Z in pF, every delay and transition table of Z, and the
/// timing groups that are not written at all.
#[derive(Debug, Clone)]
pub struct ThreeState {
    pub cell: String,
    pub capacitance: f64,
    pub figures: Vec<Figure>,
    pub absent: Vec<Arc>,
}

impl ThreeState {
    pub fn figure(&self, arc: Arc, kind: Kind) -> Option<&Figure> {
        self.figures.iter().find(|figure| figure.arc == arc && figure.kind == kind)
    }
}

fn table_of(group: &Group, source: &str) -> Result<Table> {
    let axis = |name: &str| -> Result<Vec<f64>> {
        let attribute = group.value(name, source)?;
        let [text] = attribute.values.as_slice() else {
            bail!("{source}:{}: {name} must be one quoted list", attribute.line);
        };
        let values = numbers(text, source, attribute.line, name)?;
        if values.iter().any(|value| *value <= 0.0) || values.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("{source}:{}: {name} must be positive and rise", attribute.line);
        }
        Ok(values)
    };
    let (index_1, index_2) = (axis("index_1")?, axis("index_2")?);
    let rows = group.value("values", source)?;
    if rows.values.len() != index_1.len() {
        bail!("{source}:{}: {} rows of values for {} slews", rows.line, rows.values.len(), index_1.len());
    }
    let mut values = Vec::new();
    for (row, &line) in rows.values.iter().zip(&rows.lines) {
        let row = numbers(row, source, line, "values")?;
        if row.len() != index_2.len() {
            bail!("{source}:{line}: a row of {} values for {} loads", row.len(), index_2.len());
        }
        values.extend(row);
    }
    Table::new(index_1, index_2, values)
}

/// Reads ebufn_2 from a written library: Z's capacitance, the tables of its timing groups, and the
/// groups that are not written. A missing cell or pin, a missing table in a written group, or a
/// group or table that the check does not know is an error.
pub fn read_cell(library: &Group, source: &str, cell: &str) -> Result<ThreeState> {
    let found = library.named("cell", cell);
    let [cell_group] = found.as_slice() else {
        bail!("{source}: cell {cell} is written {} times, where once is wanted", found.len());
    };
    let pins = cell_group.named("pin", "Z");
    let [pin] = pins.as_slice() else {
        bail!("{source}:{}: {cell} has {} pins Z, where one is wanted", cell_group.line, pins.len());
    };
    if !pin.text("three_state", source)?.is_some_and(|text| text.contains("TE_B")) {
        bail!("{source}:{}: pin Z of {cell} has no three_state on TE_B", pin.line);
    }
    let capacitance = pin.number("capacitance", source)?;
    if capacitance <= 0.0 {
        bail!("{source}:{}: the capacitance of Z is not positive", pin.line);
    }

    let mut figures: Vec<Figure> = Vec::new();
    let mut written: Vec<Arc> = Vec::new();
    for timing in pin.groups.iter().filter(|group| group.kind == "timing") {
        let related = timing.text("related_pin", source)?.with_context(|| format!("{source}:{}: a timing group with no related_pin", timing.line))?;
        let kind = timing.text("timing_type", source)?.unwrap_or_else(|| "combinational".to_string());
        let arcs: &[Arc] = match (related.as_str(), kind.as_str()) {
            ("A", "combinational") => &[Arc::Data],
            ("TE_B", "three_state_enable") => &[Arc::Enable],
            ("TE_B", "three_state_disable") => &[Arc::DisableRise, Arc::DisableFall],
            ("TE_B", "three_state_disable_rise") => &[Arc::DisableRise],
            ("TE_B", "three_state_disable_fall") => &[Arc::DisableFall],
            _ => bail!("{source}:{}: timing group from {related} of type {kind} is not one that the check knows", timing.line),
        };
        for &arc in arcs {
            if written.contains(&arc) {
                bail!("{source}:{}: a second timing group for {}", timing.line, arc.miss_label());
            }
            written.push(arc);
        }
        for group in &timing.groups {
            let Some(&kind) = Kind::ALL.iter().find(|kind| kind.liberty() == group.kind) else {
                bail!("{source}:{}: group {} in a timing group is not one that the check knows", group.line, group.kind);
            };
            let Some(&arc) = arcs.iter().find(|arc| arc.kinds().contains(&kind)) else {
                // a disabled output does not move, so its transition may only be a scalar zero
                if kind.transition() && !matches!(arcs[0], Arc::Data | Arc::Enable) && scalar_zero(group, source)? {
                    continue;
                }
                bail!("{source}:{}: {} in the {} group is not one that the check knows", group.line, group.kind, group_name(arcs));
            };
            if figures.iter().any(|figure| figure.arc == arc && figure.kind == kind) {
                bail!("{source}:{}: a second {} in one timing group", group.line, group.kind);
            }
            figures.push(Figure { arc, kind, table: table_of(group, source)? });
        }
    }
    let mut absent = Vec::new();
    for arc in Arc::ALL {
        if !written.contains(&arc) {
            absent.push(arc);
            continue;
        }
        for &kind in arc.kinds() {
            if !figures.iter().any(|figure| figure.arc == arc && figure.kind == kind) {
                bail!("{source}: {cell} has no {} table", label(arc, kind));
            }
        }
    }
    Ok(ThreeState { cell: cell.to_string(), capacitance, figures, absent })
}

fn group_name(arcs: &[Arc]) -> &'static str {
    match arcs {
        [Arc::Data] => "A to Z",
        [Arc::Enable] => "enable",
        _ => "disable",
    }
}

/// A table with no index whose values are all zero, as written for the transition of a disable arc.
fn scalar_zero(group: &Group, source: &str) -> Result<bool> {
    if group.attribute("index_1", source)?.is_some() || group.attribute("index_2", source)?.is_some() {
        return Ok(false);
    }
    let values = group.value("values", source)?;
    for (text, &line) in values.values.iter().zip(&values.lines) {
        if numbers(text, source, line, "values")?.iter().any(|value| *value != 0.0) {
            return Ok(false);
        }
    }
    Ok(true)
}

/// Checks that every timing group that is not written stands in Kiln's miss list for this cell and
/// corner, whose lines are the cell, the arc, the corner and the error, two spaces apart.
pub fn left_out(absent: &[Arc], misses: Option<&str>, cell: &str, corner: &str) -> Result<()> {
    let misses = match misses {
        Some(text) => Miss::parse_list(text, "Kiln's miss list")?,
        None => Vec::new(),
    };
    for arc in absent {
        let listed = misses.iter().any(|miss| miss.cell == cell && miss.corner == corner && miss.arc.starts_with(arc.miss_label()));
        if !listed {
            bail!("{cell} at {corner}: no {} group is written, and Kiln's miss list does not name it", arc.miss_label());
        }
    }
    Ok(())
}

/// The header and ebufn_2 of one written library, which must be that of the corner.
pub fn read(liberty: &Path, cell: &str, corner: &OperatingCondition) -> Result<(Header, ThreeState)> {
    let source = liberty.display().to_string();
    let text = std::fs::read_to_string(liberty).with_context(|| format!("cannot read {source}"))?;
    let library = parse_liberty(&text, &source)?;
    let header = header(&library, &source)?;
    if (header.voltage - corner.voltage).abs() > 1e-9 || (header.temperature - corner.temperature).abs() > 1e-9 {
        bail!(
            "{source}: written for {} V and {} C, where {} is {} V and {} C",
            header.voltage,
            header.temperature,
            corner.name,
            corner.voltage,
            corner.temperature
        );
    }
    Ok((header, read_cell(&library, &source, cell)?))
}

/// The external load simulated for a load index: the index less the capacitance written for Z,
/// which OpenSTA adds to the net of a three-state driver (review row R2).
pub fn external_load(index: f64, capacitance: f64, cell: &str, corner: &str) -> Result<f64> {
    if index <= capacitance {
        bail!("{cell} at {corner}: load index {index} pF is not above the capacitance written for Z ({capacitance} pF)");
    }
    Ok(index - capacitance)
}

// Comparison

/// One point of a table: a grid point, or the centre of a grid cell.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Compared {
    pub slew: f64,
    /// load index, pF
    pub load: f64,
    pub centre: bool,
    pub written: f64,
    pub simulated: f64,
}

impl Compared {
    /// The error against the bound: above 1 where both the share and the picoseconds are exceeded.
    pub fn standing(&self) -> f64 {
        let (share, picoseconds) = table::error(self.simulated, self.written);
        (share * 100.0 / TABLE_PERCENT).min(picoseconds / TABLE_PICOSECONDS)
    }

    pub fn misses(&self) -> bool {
        table::outside(self.simulated, self.written, TABLE_PERCENT, TABLE_PICOSECONDS)
    }

    pub fn place(&self) -> String {
        let between = if self.centre { ", between points" } else { "" };
        format!("slew {:.5} ns, load {:.5} pF{between}", self.slew, self.load)
    }
}

/// The point farthest outside the bound, the first of equals.
pub fn worst(points: &[Compared]) -> Option<&Compared> {
    let mut found: Option<&Compared> = None;
    for point in points {
        if found.is_none_or(|held| point.standing() > held.standing()) {
            found = Some(point);
        }
    }
    found
}

/// The grid points of a table and the centres of its grid cells, as (slew, load, centre).
pub fn points(table: &Table) -> Vec<(f64, f64, bool)> {
    let mut found = Vec::new();
    for &slew in &table.index_1 {
        for &load in &table.index_2 {
            found.push((slew, load, false));
        }
    }
    for row in 0..table.index_1.len().saturating_sub(1) {
        for column in 0..table.index_2.len().saturating_sub(1) {
            found.push((table::midpoint(&table.index_1, row), table::midpoint(&table.index_2, column), true));
        }
    }
    found
}

pub fn disable_within(written: f64, pull: f64) -> bool {
    (written - pull).abs() <= DISABLE_SHARE * pull.abs()
}

pub fn capacitance_within(written: f64, ac: f64) -> bool {
    (written - ac).abs() <= CAPACITANCE_SHARE * ac
}

/// The mean over evenly spaced biases by the trapezoid rule.
pub fn trapezoid_mean(values: &[f64]) -> Result<f64> {
    if values.len() < 2 {
        bail!("a trapezoid mean needs two values at least");
    }
    let inner: f64 = values[1..values.len() - 1].iter().sum();
    Ok((inner + 0.5 * (values[0] + values[values.len() - 1])) / (values.len() - 1) as f64)
}

// Decks

#[derive(Debug, Clone, Copy, PartialEq)]
struct Job {
    edge: Edge,
    slew: f64,
    /// external load, pF, or zero where Z is held by a source
    load: f64,
    stretch: f64,
}

type JobKey = (Edge, u64, u64);

impl Job {
    fn key(&self) -> JobKey {
        (self.edge, self.slew.to_bits(), self.load.to_bits())
    }

    /// End of the settle window, in seconds.
    fn end(&self, voltage: f64, thresholds: &Thresholds) -> f64 {
        let settle = if self.edge.held() || matches!(self.edge, Edge::PullRise | Edge::PullFall) { SETTLE_OFF } else { SETTLE + SETTLE_PER_PF * self.load };
        FIRST + crate::deck::full_ramp(self.slew, thresholds) + settle * (1.8 / voltage).powi(3) * self.stretch
    }
}

/// What a direct run gave for one job, in ns: a transition only for the edges of an enabled output.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Measured {
    delay: f64,
    transition: Option<f64>,
}

fn measured(edge: Edge, measures: &Measures, voltage: f64, thresholds: &Thresholds) -> Result<Measured> {
    let get = |name: &str| measures.get(name).copied().with_context(|| format!("measure {name} is missing"));
    let delay = get("d")? * 1e9;
    match edge {
        Edge::DisableRise | Edge::DisableFall => {
            // a driver that leaves 0 sinks current from the source at half the supply
            let (before, after) = (get("q")?, get("s")?);
            if (before < 0.0) != edge.output_rises() || before.abs() < 1e-9 {
                bail!("the driver's current before the edge is {before:e} A, of the wrong sign or none");
            }
            if after.abs() > 0.1 * before.abs() {
                bail!("the current is {after:e} A at the end of the window, not yet below 10% of {before:e} A");
            }
            Ok(Measured { delay, transition: None })
        }
        Edge::PullRise | Edge::PullFall => {
            let level = get("q")?;
            let rail = if edge.output_rises() { voltage } else { 0.0 };
            if (level - rail).abs() < 0.01 * voltage {
                bail!("Z is at {level} V before the edge, within 1% of the rail it is pulled to");
            }
            Ok(Measured { delay, transition: None })
        }
        _ => {
            let transition = get("t")?;
            if transition <= 0.0 {
                bail!("the transition is not positive ({transition:e} s)");
            }
            Ok(Measured { delay, transition: Some(transition * 1e9 / thresholds.slew_derate) })
        }
    }
}

/// Slots of jobs: each edge's jobs in order of window, spread over the slots by rank, so that
/// one slot holds jobs of like windows and at most `per_edge` of each edge.
fn pack(jobs: &[Job], voltage: f64, thresholds: &Thresholds, per_edge: usize) -> Vec<Vec<Job>> {
    let mut by_edge: BTreeMap<Edge, Vec<Job>> = BTreeMap::new();
    for job in jobs {
        by_edge.entry(job.edge).or_default().push(*job);
    }
    let count = by_edge.values().map(|jobs| jobs.len().div_ceil(per_edge)).max().unwrap_or(0);
    let mut slots = vec![Vec::new(); count];
    for jobs in by_edge.values_mut() {
        jobs.sort_by(|a, b| a.end(voltage, thresholds).total_cmp(&b.end(voltage, thresholds)).then(a.slew.total_cmp(&b.slew)));
        for (rank, job) in jobs.iter().enumerate() {
            slots[rank * count / jobs.len()].push(*job);
        }
    }
    slots
}

/// One deck to run: its slots, and whether the AC sweep of Z follows them.
struct Plan {
    name: String,
    slots: Vec<Vec<Job>>,
    ac: bool,
}

/// The cell and corner that a deck is for.
struct Bench<'a> {
    cell: &'a str,
    netlist: &'a CellNetlist,
    models: String,
    section: &'a str,
    voltage: f64,
    temperature: f64,
    thresholds: &'a Thresholds,
    max_step_ps: f64,
}

struct Rendered {
    text: String,
    /// slot, then instance: the job there, or none where the instance idles
    placed: Vec<Vec<Option<Job>>>,
    instances: usize,
    /// instance of the sweep with A low and with A high
    ac: Option<[usize; 2]>,
}

#[derive(Serialize)]
struct InstanceContext {
    tag: String,
    label: String,
    ports: String,
    rest: String,
    ac: bool,
    load: bool,
    hold: Option<&'static str>,
    half: bool,
    pull: Option<&'static str>,
}

#[derive(Serialize)]
struct JobContext {
    instance: usize,
    tag: String,
    active: bool,
    measure: &'static str,
    load: Option<String>,
    pwl: String,
    input: String,
    input_edge: &'static str,
    output: String,
    output_edge: &'static str,
    from: String,
    to: String,
    first: String,
    end: String,
    rail: String,
}

#[derive(Serialize)]
struct SlotContext {
    id: usize,
    step: String,
    max_step: String,
    stop: String,
    jobs: Vec<JobContext>,
}

#[derive(Serialize)]
struct AcContext {
    tag: String,
    index: usize,
}

#[derive(Serialize)]
struct BiasContext {
    slot: usize,
    voltage: String,
}

fn spice(value: f64) -> String {
    format!("{value:.9e}")
}

/// Node of every port of ebufn_2 for one instance.
fn ports(netlist: &CellNetlist, tag: &str, input: Option<&str>, a_high: bool, te_b_high: bool) -> Result<String> {
    let rail = |high: bool| if high { "vpwr".to_string() } else { "vgnd".to_string() };
    let mut nodes = Vec::new();
    for port in &netlist.ports {
        let node = match port.as_str() {
            "VPWR" | "VPB" => rail(true),
            "VGND" | "VNB" => rail(false),
            "Z" => format!("z{tag}"),
            name if Some(name) == input => format!("in{tag}"),
            "A" => rail(a_high),
            "TE_B" => rail(te_b_high),
            other => bail!("{}: port {other} is not one of ebufn_2", netlist.name),
        };
        nodes.push(node);
    }
    Ok(nodes.join(" "))
}

fn render(plan: &Plan, bench: &Bench) -> Result<Rendered> {
    let voltage = bench.voltage;
    let t = bench.thresholds;
    let level = |percent: f64| spice(voltage * percent / 100.0);

    // instances: as many of each edge as its fullest slot needs
    let mut instances: Vec<(Edge, usize)> = Vec::new();
    for edge in Edge::ALL {
        let most = plan.slots.iter().map(|slot| slot.iter().filter(|job| job.edge == edge).count()).max().unwrap_or(0);
        instances.extend((0..most).map(|number| (edge, number)));
    }
    let tag = |edge: Edge, number: usize| format!("{}{number}", edge.short());
    let mut instance_contexts = Vec::new();
    for &(edge, number) in &instances {
        let input = if edge.data() { "A" } else { "TE_B" };
        let rest = if edge.input_rises() { 0.0 } else { voltage };
        let (hold, pull) = match edge {
            Edge::EnableRise => (Some("vgnd"), None),
            Edge::EnableFall => (Some("vpwr"), None),
            Edge::PullRise => (None, Some("vpwr")),
            Edge::PullFall => (None, Some("vgnd")),
            _ => (None, None),
        };
        let label = match edge {
            Edge::DataRise | Edge::DataFall => format!("A {}, TE_B low", if edge.input_rises() { "rising" } else { "falling" }),
            Edge::EnableRise | Edge::EnableFall => {
                format!("TE_B falling, A {}, Z held at the other rail until the release", if edge.a_high() { "high" } else { "low" })
            }
            Edge::DisableRise | Edge::DisableFall => format!("TE_B rising, A {}, Z held at half the supply", if edge.a_high() { "high" } else { "low" }),
            Edge::PullRise | Edge::PullFall => {
                format!("TE_B rising, A {}, Z pulled to the other rail through 1 kohm", if edge.a_high() { "high" } else { "low" })
            }
        };
        instance_contexts.push(InstanceContext {
            tag: tag(edge, number),
            label,
            ports: ports(bench.netlist, &tag(edge, number), Some(input), edge.a_high(), false)?,
            rest: spice(rest),
            ac: false,
            load: !edge.held(),
            hold,
            half: edge.held(),
            pull,
        });
    }
    let mut ac = None;
    if plan.ac {
        let first = instance_contexts.len();
        for (a_high, name) in [(false, "al"), (true, "ah")] {
            instance_contexts.push(InstanceContext {
                tag: name.to_string(),
                label: format!("Z driven for its admittance, A {}, TE_B high", if a_high { "high" } else { "low" }),
                ports: ports(bench.netlist, name, None, a_high, true)?,
                rest: String::new(),
                ac: true,
                load: false,
                hold: None,
                half: false,
                pull: None,
            });
        }
        ac = Some([first, first + 1]);
    }

    let mut placed = Vec::new();
    let mut slot_contexts = Vec::new();
    for (id, slot) in plan.slots.iter().enumerate() {
        let mut here: Vec<Option<Job>> = vec![None; instances.len()];
        for job in slot {
            let position = instances
                .iter()
                .enumerate()
                .position(|(index, (edge, _))| *edge == job.edge && here[index].is_none())
                .context("a slot holds more jobs of an edge than the deck has instances")?;
            here[position] = Some(*job);
        }
        let ends: Vec<f64> = slot.iter().map(|job| job.end(voltage, t)).collect();
        let shortest = ends.iter().copied().fold(f64::INFINITY, f64::min);
        let longest = ends.iter().copied().fold(0.0, f64::max);
        let max_step = (shortest / 20.0).min(bench.max_step_ps * 1e-12);

        let mut jobs = Vec::new();
        for (position, (&(edge, number), job)) in instances.iter().zip(&here).enumerate() {
            let rest = if edge.input_rises() { 0.0 } else { voltage };
            let load = (!edge.held()).then(|| spice(job.map_or(1e-15, |job| job.load * 1e-12)));
            let Some(job) = job else {
                jobs.push(JobContext {
                    instance: position,
                    tag: tag(edge, number),
                    active: false,
                    measure: "",
                    load,
                    pwl: format!("0 {} 1 {}", spice(rest), spice(rest)),
                    input: String::new(),
                    input_edge: "rise",
                    output: String::new(),
                    output_edge: "rise",
                    from: String::new(),
                    to: String::new(),
                    first: String::new(),
                    end: String::new(),
                    rail: String::new(),
                });
                continue;
            };
            let swung = FIRST + crate::deck::full_ramp(job.slew, t);
            let (output, from, to) = if edge.output_rises() {
                (level(t.output_rise), level(t.slew_lower_rise), level(t.slew_upper_rise))
            } else {
                (level(t.output_fall), level(t.slew_upper_fall), level(t.slew_lower_fall))
            };
            jobs.push(JobContext {
                instance: position,
                tag: tag(edge, number),
                active: true,
                measure: match edge {
                    Edge::DisableRise | Edge::DisableFall => "current",
                    Edge::PullRise | Edge::PullFall => "pull",
                    _ => "edge",
                },
                load,
                pwl: format!("0 {} {} {} {} {}", spice(rest), spice(FIRST), spice(rest), spice(swung), spice(voltage - rest)),
                input: if edge.input_rises() { level(t.input_rise) } else { level(t.input_fall) },
                input_edge: if edge.input_rises() { "rise" } else { "fall" },
                output,
                output_edge: if edge.output_rises() { "rise" } else { "fall" },
                from,
                to,
                first: spice(FIRST),
                end: spice(job.end(voltage, t)),
                rail: spice(if edge.output_rises() { voltage } else { 0.0 }),
            });
        }
        // A find at the very last time point is out of the interval, so the run goes a little past the end.
        slot_contexts.push(SlotContext { id, step: spice(max_step / 10.0), max_step: spice(max_step), stop: spice(longest + 0.437 * max_step), jobs });
        placed.push(here);
    }

    let ac_contexts: Vec<AcContext> =
        ac.iter().flat_map(|pair| pair.iter().map(|&index| AcContext { tag: instance_contexts[index].tag.clone(), index })).collect();
    let biases: Vec<BiasContext> = if plan.ac {
        (0..AC_BIASES).map(|k| BiasContext { slot: plan.slots.len() + k, voltage: spice(voltage * k as f64 / (AC_BIASES - 1) as f64) }).collect()
    } else {
        Vec::new()
    };

    let mut environment = minijinja::Environment::new();
    environment.set_syntax(minijinja::syntax::SyntaxConfig::builder().trim_blocks(true).build()?);
    environment.add_template("gate", TEMPLATE).context("gate template does not parse")?;
    let text = environment
        .get_template("gate")?
        .render(minijinja::context! {
            title => plan.name.clone(),
            models => bench.models.clone(),
            section => bench.section.to_string(),
            netlist => bench.netlist.text.clone(),
            cell => bench.cell.to_string(),
            voltage => format!("{voltage}"),
            half => spice(voltage / 2.0),
            temperature => format!("{}", bench.temperature),
            release => spice(RELEASE),
            released => spice(RELEASED),
            frequency => spice(AC_FREQUENCY),
            instances => minijinja::Value::from(minijinja::value::Serde(&instance_contexts)),
            slots => minijinja::Value::from(minijinja::value::Serde(&slot_contexts)),
            ac => minijinja::Value::from(minijinja::value::Serde(&ac_contexts)),
            biases => minijinja::Value::from(minijinja::value::Serde(&biases)),
        })
        .with_context(|| format!("deck {} does not render", plan.name))?;
    Ok(Rendered { text, placed, instances: instance_contexts.len(), ac })
}

// Runs

/// One written library at one corner, read and ready to simulate.
struct Case {
    liberty: PathBuf,
    corner: OperatingCondition,
    header: Header,
    cell: ThreeState,
    netlist: CellNetlist,
    models: String,
    runner: usize,
    max_step_ps: f64,
    retries: usize,
}

impl Case {
    fn bench(&self) -> Bench<'_> {
        Bench {
            cell: &self.cell.cell,
            netlist: &self.netlist,
            models: self.models.clone(),
            section: &self.corner.process,
            voltage: self.corner.voltage,
            temperature: self.corner.temperature,
            thresholds: &self.header.thresholds,
            max_step_ps: self.max_step_ps,
        }
    }

    fn name(&self) -> String {
        format!("{} at {}", self.cell.cell, self.corner.name)
    }

    /// The disable states that have a table, each with its pull edge and the point of the disable
    /// check: the last slew and first load of that table. At the last slew the two states lie far
    /// apart (hd tt_025C_1v80: 58.1 ps from 0 and -123.8 ps from 1), so a table written for the
    /// other state misses there. At the first slew they lie only 16% to 49% apart, and a swap
    /// could pass.
    fn disable_points(&self) -> Vec<(&'static str, &Figure, Edge, f64, f64)> {
        let mut found = Vec::new();
        for (label, arc, kind, edge) in
            [("0 to off", Arc::DisableRise, Kind::CellRise, Edge::PullRise), ("1 to off", Arc::DisableFall, Kind::CellFall, Edge::PullFall)]
        {
            if let Some(figure) = self.cell.figure(arc, kind) {
                if let (Some(&slew), Some(&load)) = (figure.table.index_1.last(), figure.table.index_2.first()) {
                    found.push((label, figure, edge, slew, load));
                }
            }
        }
        found
    }

    /// Every job of the three checks, each once.
    fn jobs(&self) -> Result<Vec<Job>> {
        let mut found: Vec<Job> = Vec::new();
        let mut seen = std::collections::BTreeSet::new();
        let mut add = |job: Job| {
            if seen.insert(job.key()) {
                found.push(job);
            }
        };
        let corner = &self.corner.name;
        for figure in &self.cell.figures {
            let edge = Edge::of(figure.arc, figure.kind);
            for (slew, index, _) in points(&figure.table) {
                let load = external_load(index, self.cell.capacitance, &self.cell.cell, corner)?;
                add(Job { edge, slew, load: if edge.held() { 0.0 } else { load }, stretch: 1.0 });
            }
        }
        for (_, _, edge, slew, index) in self.disable_points() {
            let load = external_load(index, self.cell.capacitance, &self.cell.cell, corner)?;
            add(Job { edge, slew, load, stretch: 1.0 });
        }
        Ok(found)
    }

    /// Decks by edge, the disable and pull edges together with the AC sweep.
    fn plans(&self) -> Result<Vec<Plan>> {
        let jobs = self.jobs()?;
        let groups = [
            vec![Edge::DataRise],
            vec![Edge::DataFall],
            vec![Edge::EnableRise],
            vec![Edge::EnableFall],
            vec![Edge::DisableRise, Edge::DisableFall, Edge::PullRise, Edge::PullFall],
        ];
        let mut plans = Vec::new();
        for group in groups {
            let here: Vec<Job> = jobs.iter().filter(|job| group.contains(&job.edge)).copied().collect();
            let slots = pack(&here, self.corner.voltage, &self.header.thresholds, PER_EDGE);
            let ac = group.contains(&Edge::DisableRise);
            for (number, chunk) in slots.chunks(SLOTS_PER_DECK).enumerate() {
                let name = format!("{}__{}__{}{number}", self.cell.cell, self.corner.name, group[0].short());
                plans.push(Plan { name, slots: chunk.to_vec(), ac: ac && number == 0 });
            }
        }
        Ok(plans)
    }
}

/// What one deck and its retries gave.
#[derive(Default)]
struct Simulated {
    values: BTreeMap<JobKey, Measured>,
    /// capacitance of Z at each bias, A low then A high, in F
    sweep: Option<[Vec<f64>; 2]>,
    decks: usize,
    cached: usize,
    seconds: f64,
}

fn simulate(case: &Case, runner: &Runner, plan: Plan) -> Result<Simulated> {
    let worker = rayon::current_thread_index().unwrap_or(0);
    let bench = case.bench();
    let mut record = Simulated::default();
    let mut plan = plan;
    let mut attempt = 0;
    loop {
        let rendered = render(&plan, &bench)?;
        let slots = plan.slots.len() + if plan.ac { AC_BIASES } else { 0 };
        let (result, cached) = runner.run(&plan.name, &rendered.text, slots, rendered.instances, worker)?;
        record.decks += 1;
        record.cached += usize::from(cached);
        record.seconds += result.elapsed_seconds;

        if let Some([low, high]) = rendered.ac {
            let mut sweep = [Vec::new(), Vec::new()];
            for (side, instance) in [low, high].into_iter().enumerate() {
                for bias in 0..AC_BIASES {
                    let value = result.points[plan.slots.len() + bias][instance].get("q").copied();
                    sweep[side].push(value.with_context(|| format!("deck {}: no AC admittance of Z at bias {bias}", plan.name))?);
                }
            }
            record.sweep = Some(sweep);
        }

        let mut failed = Vec::new();
        let mut reasons = Vec::new();
        for (slot, measures) in rendered.placed.iter().zip(&result.points) {
            for (job, measures) in slot.iter().zip(measures) {
                let Some(job) = job else { continue };
                match measured(job.edge, measures, bench.voltage, bench.thresholds) {
                    Ok(value) => {
                        record.values.insert(job.key(), value);
                    }
                    Err(error) => {
                        reasons.push(format!("{:?} at slew {} ns, load {} pF: {error:#}", job.edge, job.slew, job.load));
                        failed.push(Job { stretch: job.stretch * 2.0, ..*job });
                    }
                }
            }
        }
        if failed.is_empty() {
            return Ok(record);
        }
        if attempt >= case.retries {
            bail!("deck {}: {} jobs still fail after {attempt} retries, first {}", plan.name, failed.len(), reasons[0]);
        }
        attempt += 1;
        let name = format!("{}_retry{attempt}", plan.name.split("_retry").next().unwrap_or(&plan.name));
        plan = Plan { name, slots: pack(&failed, bench.voltage, bench.thresholds, PER_EDGE), ac: false };
    }
}

/// One disable state at the point of the disable check, delays in ns.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Disabled {
    pub label: &'static str,
    pub slew: f64,
    pub load: f64,
    pub written: f64,
    pub pull: f64,
}

/// The outcome of the three checks at one corner.
struct Outcome {
    figures: Vec<(String, Vec<Compared>)>,
    disable: Vec<Disabled>,
    /// mean AC capacitance of Z with A low and A high, pF
    sweep: [f64; 2],
    decks: usize,
    cached: usize,
    seconds: f64,
}

impl Outcome {
    fn ac(&self) -> f64 {
        0.5 * (self.sweep[0] + self.sweep[1])
    }

    /// Every reason for the checks to fail at one corner, one a line; none where they pass.
    fn problems(&self, name: &str, capacitance: f64) -> Vec<String> {
        let mut found = Vec::new();
        for (label, points) in &self.figures {
            let misses = points.iter().filter(|point| point.misses()).count();
            if misses > 0 {
                found.push(format!("kiln:ebufn2-tables {name}: {label} misses at {misses} of {} points", points.len()));
            }
        }
        if self.disable.is_empty() {
            found.push(format!("kiln:disable-check {name}: no disable table is written, so nothing was compared"));
        }
        for state in self.disable.iter().filter(|state| !disable_within(state.written, state.pull)) {
            found.push(format!("kiln:disable-check {name}: {} misses", state.label));
        }
        if !capacitance_within(capacitance, self.ac()) {
            found.push(format!("Z capacitance check {name}: the written capacitance misses"));
        }
        found
    }
}

fn outcome(case: &Case, simulated: Vec<Simulated>) -> Result<Outcome> {
    let mut values = BTreeMap::new();
    let mut sweep = None;
    let (mut decks, mut cached, mut seconds) = (0, 0, 0.0);
    for part in simulated {
        values.extend(part.values);
        sweep = sweep.or(part.sweep);
        decks += part.decks;
        cached += part.cached;
        seconds += part.seconds;
    }
    let capacitance = case.cell.capacitance;
    let value = |edge: Edge, slew: f64, load: f64| -> Result<Measured> {
        let load = if edge.held() { 0.0 } else { external_load(load, capacitance, &case.cell.cell, &case.corner.name)? };
        values.get(&(edge, slew.to_bits(), load.to_bits())).copied().with_context(|| format!("{:?} at slew {slew} ns was not simulated", edge))
    };

    let mut figures = Vec::new();
    for figure in &case.cell.figures {
        let edge = Edge::of(figure.arc, figure.kind);
        let mut compared = Vec::new();
        for (slew, load, centre) in points(&figure.table) {
            let run = value(edge, slew, load)?;
            let simulated = if figure.kind.transition() { run.transition.context("a transition was not measured")? } else { run.delay };
            let written = if centre {
                figure.table.lookup(slew, load)
            } else {
                let row = figure.table.index_1.iter().position(|s| *s == slew).context("a grid slew")?;
                let column = figure.table.index_2.iter().position(|l| *l == load).context("a grid load")?;
                figure.table.at(row, column)
            };
            compared.push(Compared { slew, load, centre, written, simulated });
        }
        figures.push((label(figure.arc, figure.kind), compared));
    }

    let mut disable = Vec::new();
    for (label, figure, edge, slew, index) in case.disable_points() {
        let written = figure.table.lookup(slew, index);
        let load = external_load(index, capacitance, &case.cell.cell, &case.corner.name)?;
        let pull = values.get(&(edge, slew.to_bits(), load.to_bits())).context("the pull was not simulated")?.delay;
        disable.push(Disabled { label, slew, load: index, written, pull });
    }

    let [low, high] = sweep.context("no AC sweep of Z")?;
    let sweep = [trapezoid_mean(&low)? * 1e12, trapezoid_mean(&high)? * 1e12];
    Ok(Outcome { figures, disable, sweep, decks, cached, seconds })
}

fn summary(case: &Case, outcome: &Outcome) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "{} ({})", case.name(), case.liberty.display());
    let _ = writeln!(out, "  {:<26} {:>6} {:>8} {:>9}  where", "figure", "points", "worst %", "worst ps");
    for (label, points) in &outcome.figures {
        let Some(point) = worst(points) else { continue };
        let (share, picoseconds) = table::error(point.simulated, point.written);
        let verdict = if points.iter().any(Compared::misses) { "  MISS" } else { "" };
        let _ = writeln!(out, "  {label:<26} {:>6} {:>8.2} {picoseconds:>9.2}  {}{verdict}", points.len(), share * 100.0, point.place());
    }
    for arc in &case.cell.absent {
        let _ = writeln!(out, "  {} is not written; Kiln's miss list names it", arc.miss_label());
    }
    for state in &outcome.disable {
        let verdict = if disable_within(state.written, state.pull) { "pass" } else { "MISS" };
        let _ = writeln!(
            out,
            "  disable check {}: table {:.2} ps, 1 kohm pull {:.2} ps, {:+.1}% of the pull at slew {} ns and load {} pF (bound {:.0}%)  {verdict}",
            state.label,
            state.written * 1e3,
            state.pull * 1e3,
            100.0 * (state.written - state.pull) / state.pull.abs(),
            state.slew,
            state.load,
            DISABLE_SHARE * 100.0
        );
    }
    let verdict = if capacitance_within(case.cell.capacitance, outcome.ac()) { "pass" } else { "MISS" };
    let _ = writeln!(
        out,
        "  Z capacitance: written {:.3} fF, AC {:.3} fF (A low {:.3}, A high {:.3}), {:+.1}% (bound {:.0}%)  {verdict}",
        case.cell.capacitance * 1e3,
        outcome.ac() * 1e3,
        outcome.sweep[0] * 1e3,
        outcome.sweep[1] * 1e3,
        100.0 * (case.cell.capacitance - outcome.ac()) / outcome.ac(),
        CAPACITANCE_SHARE * 100.0
    );
    let _ = writeln!(out, "  {} decks ({} from the cache), {:.0} s of ngspice", outcome.decks, outcome.cached, outcome.seconds);
    out
}

fn report(case: &Case, outcome: &Outcome) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "# Three-state checks of {} at {}\n", case.cell.cell, case.corner.name);
    let _ = writeln!(
        out,
        "Every table of Z in `{}` was compared with direct ngspice runs at every grid point and at the centre of every grid cell, with the external load equal to the load index less the written capacitance of Z ({:.3} fF). A point passes within {TABLE_PERCENT}% or {TABLE_PICOSECONDS} ps.\n",
        case.liberty.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default(),
        case.cell.capacitance * 1e3
    );
    let _ = writeln!(out, "| figure | points | misses | worst % | worst ps | where |");
    let _ = writeln!(out, "|---|---|---|---|---|---|");
    for (label, points) in &outcome.figures {
        let Some(point) = worst(points) else { continue };
        let (share, picoseconds) = table::error(point.simulated, point.written);
        let misses = points.iter().filter(|point| point.misses()).count();
        let _ = writeln!(out, "| {label} | {} | {misses} | {:.2} | {picoseconds:.2} | {} |", points.len(), share * 100.0, point.place());
    }
    for arc in &case.cell.absent {
        let _ = writeln!(out, "\nThe group {} is not written, and Kiln's miss list names it, so it has nothing to compare.", arc.miss_label());
    }
    let _ = writeln!(
        out,
        "\nThe disable arcs were simulated again with Z pulled to the other rail through 1 kohm, at the last slew and first load index of each disable table, and timed to the decay of Z to 10% of its enabled offset. The bound is {:.0}% of the pull's delay.\n",
        DISABLE_SHARE * 100.0
    );
    let _ = writeln!(out, "| output | slew, ns | load index, pF | table, ps | pull, ps | error | verdict |");
    let _ = writeln!(out, "|---|---|---|---|---|---|---|");
    for state in &outcome.disable {
        let verdict = if disable_within(state.written, state.pull) { "pass" } else { "miss" };
        let _ = writeln!(
            out,
            "| {} | {} | {} | {:.2} | {:.2} | {:+.1}% | {verdict} |",
            state.label,
            state.slew,
            state.load,
            state.written * 1e3,
            state.pull * 1e3,
            100.0 * (state.written - state.pull) / state.pull.abs()
        );
    }
    let verdict = if capacitance_within(case.cell.capacitance, outcome.ac()) { "passes" } else { "misses" };
    let _ = writeln!(
        out,
        "\nThe capacitance of Z with TE_B high, from its AC admittance at {} biases between 0 V and the supply, is {:.3} fF with A low and {:.3} fF with A high, {:.3} fF on average. The written {:.3} fF is {:+.1}% off and {verdict} the bound of {:.0}%.",
        AC_BIASES,
        outcome.sweep[0] * 1e3,
        outcome.sweep[1] * 1e3,
        outcome.ac() * 1e3,
        case.cell.capacitance * 1e3,
        100.0 * (case.cell.capacitance - outcome.ac()) / outcome.ac(),
        CAPACITANCE_SHARE * 100.0
    );
    out
}

/// Runs the three checks on ebufn_2 in every library and corner of the configurations, and fails
/// on any miss or on anything that cannot run.
pub fn run(configs: &[PathBuf], build: &Path, reports: &Path) -> Result<()> {
    // read every library first, so that a missing or garbled file stops the run before any simulation
    let mut runners = Vec::new();
    let mut cases = Vec::new();
    let mut workers = usize::MAX;
    for path in configs {
        let config = Config::load(path)?;
        let kit = Kit::new(&config.library.kit).with_context(|| format!("{}: library.kit", path.display()))?;
        let cell = format!("{}__ebufn_2", kit.library);
        let netlist_path = kit.netlist_path();
        let text = std::fs::read_to_string(&netlist_path).with_context(|| format!("cannot read {}", netlist_path.display()))?;
        let cdl = netlist_path.extension().is_some_and(|ext| ext == "cdl");
        let netlist = crate::netlist::extract(&text, &cell, cdl, &netlist_path.display().to_string())?;
        let folder = config.library.output.clone().unwrap_or_else(|| build.join("liberty"));
        let stem = path.file_stem().map(|stem| stem.to_string_lossy().to_string()).unwrap_or_default();
        workers = workers.min(config.workers());
        let misses_path = build.join("misses").join(format!("{stem}.txt"));
        let misses = std::fs::read_to_string(&misses_path).ok();
        // a fitted corner's tables are judged by the held-out check, at points off the node grid
        for corner in config.operating_conditions.iter().filter(|c| c.method == crate::config::Method::Direct) {
            let liberty = folder.join(crate::liberty::file_name(&kit.library, &corner.name));
            let (header, cell) = read(&liberty, &cell, corner)?;
            left_out(&cell.absent, misses.as_deref(), &cell.cell, &corner.name)
                .with_context(|| format!("{}, miss list {}", liberty.display(), misses_path.display()))?;
            cases.push(Case {
                liberty,
                corner: corner.clone(),
                header,
                cell,
                netlist: netlist.clone(),
                models: kit.models_path().display().to_string(),
                runner: runners.len(),
                max_step_ps: config.simulation.max_step_ps,
                retries: config.simulation.retries,
            });
        }
        runners.push(Runner::new(build, &format!("three_state_{stem}"), kit.models_path()));
    }
    if cases.is_empty() {
        bail!("no configuration given");
    }

    let mut decks = Vec::new();
    for (number, case) in cases.iter().enumerate() {
        for plan in case.plans()? {
            decks.push((number, plan));
        }
    }
    let jobs: usize = decks.iter().map(|(_, plan)| plan.slots.iter().map(Vec::len).sum::<usize>()).sum();
    println!("three-state checks: {} libraries and corners, {} decks, {jobs} jobs, {workers} at a time", cases.len(), decks.len());
    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
    let results: Vec<(usize, Result<Simulated>)> = pool.install(|| {
        decks
            .into_par_iter()
            .map(|(number, plan)| {
                let case = &cases[number];
                (number, simulate(case, &runners[case.runner], plan).with_context(|| case.name()))
            })
            .collect()
    });
    let mut by_case: Vec<Vec<Simulated>> = cases.iter().map(|_| Vec::new()).collect();
    for (number, result) in results {
        by_case[number].push(result?);
    }

    crate::spice::check_interrupt()?;
    std::fs::create_dir_all(reports).with_context(|| format!("cannot make {}", reports.display()))?;
    let mut misses = Vec::new();
    for (case, simulated) in cases.iter().zip(by_case) {
        let outcome = outcome(case, simulated).with_context(|| case.name())?;
        print!("{}", summary(case, &outcome));
        let stem = case.liberty.file_stem().map(|stem| stem.to_string_lossy().to_string()).unwrap_or_default();
        let path = reports.join(format!("{stem}.md"));
        std::fs::write(&path, report(case, &outcome)).with_context(|| format!("cannot write {}", path.display()))?;
        misses.extend(outcome.problems(&case.name(), case.cell.capacitance));
    }
    println!("reports in {}", reports.display());
    if !misses.is_empty() {
        for line in &misses {
            println!("miss: {line}");
        }
        bail!("{} checks of ebufn_2 miss:\n  {}", misses.len(), misses.join("\n  "));
    }
    println!("three-state checks pass");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const MADE_UP: &str = include_str!("../tests/cases/gate/made_up.lib");
    const CELL: &str = "made_up__ebufn_2";

    fn made_up(text: &str) -> Result<(Header, ThreeState)> {
        let library = parse_liberty(text, "made_up.lib")?;
        Ok((header(&library, "made_up.lib")?, read_cell(&library, "made_up.lib", CELL)?))
    }

    fn point(written: f64, simulated: f64) -> Compared {
        Compared { slew: 0.1, load: 0.004, centre: true, written, simulated }
    }

    #[test]
    fn reads_every_table_of_the_made_up_cell() {
        let (header, cell) = made_up(MADE_UP).unwrap();
        assert_eq!(header.thresholds, Thresholds::common(0.75));
        assert_eq!((header.voltage, header.temperature), (1.8, 25.0));
        assert_eq!(cell.capacitance, 0.0028);
        assert_eq!(cell.figures.len(), 10);
        let rise = &cell.figure(Arc::Data, Kind::CellRise).unwrap().table;
        assert_eq!(rise.index_1, [0.01, 0.1, 1.0]);
        assert_eq!(rise.index_2, [0.003, 0.006, 0.02]);
        assert_eq!(rise.at(2, 1), 1.002);
        let disable = &cell.figure(Arc::DisableFall, Kind::CellFall).unwrap().table;
        assert_eq!(disable.index_2, [0.003, 0.02]);
        assert!(cell.figure(Arc::DisableRise, Kind::RiseTransition).is_none());
        assert!(cell.absent.is_empty());
    }

    /// The made-up cell with its disable arcs in two groups, as Kiln writes them, each with a scalar
    /// zero transition.
    fn split(rise: bool, fall: bool) -> String {
        let start =
            MADE_UP.find("            timing () {\n                related_pin : \"TE_B\";\n                timing_sense : \"positive_unate\"").unwrap();
        let end = start + MADE_UP[start..].find("\n            }\n").unwrap() + "\n            }\n".len();
        let table = |kind: &str, values: &str| {
            format!(
                "                {kind} (\"made_up\") {{\n                    index_1 (\"0.01, 0.1, 1.0\");\n                    index_2 (\"0.003, 0.02\");\n                    values ({values});\n                }}\n"
            )
        };
        let group = |edge: &str, when: &str, kind: &str, transition: &str, values: &str| {
            format!(
                "            timing () {{\n                related_pin : \"TE_B\";\n                timing_sense : \"positive_unate\";\n                timing_type : \"three_state_disable_{edge}\";\n                when : \"{when}\";\n{}                {transition} (\"scalar\") {{\n                    values (\"0.0\");\n                }}\n            }}\n",
                table(kind, values)
            )
        };
        let mut groups = String::new();
        if rise {
            groups += &group("rise", "!A", "cell_rise", "rise_transition", "\"0.030, 0.030\", \"0.045, 0.045\", \"0.060, 0.060\"");
        }
        if fall {
            groups += &group("fall", "A", "cell_fall", "fall_transition", "\"0.034, 0.034\", \"-0.026, -0.026\", \"-0.086, -0.086\"");
        }
        format!("{}{groups}{}", &MADE_UP[..start], &MADE_UP[end..])
    }

    #[test]
    fn disable_groups_as_kiln_writes_them() {
        let (_, cell) = made_up(&split(true, true)).unwrap();
        assert_eq!(cell.figures.len(), 10);
        assert_eq!(cell.figure(Arc::DisableFall, Kind::CellFall).unwrap().table.at(2, 1), -0.086);
        assert!(cell.absent.is_empty());

        let (_, cell) = made_up(&split(true, false)).unwrap();
        assert_eq!(cell.figures.len(), 9);
        assert_eq!(cell.absent, [Arc::DisableFall]);

        // a transition that is not a scalar zero, or a table of the other edge, is not read
        assert!(made_up(&split(true, true).replacen("values (\"0.0\");", "values (\"0.01\");", 1)).is_err());
        assert!(
            made_up(&split(true, false).replace(
                "cell_rise (\"made_up\") {\n                    index_1 (\"0.01, 0.1, 1.0\");\n                    index_2 (\"0.003, 0.02\");",
                "cell_fall (\"made_up\") {\n                    index_1 (\"0.01, 0.1, 1.0\");\n                    index_2 (\"0.003, 0.02\");"
            ))
            .is_err()
        );
        // one arc in two groups
        let twice = split(true, true).replace("three_state_disable_fall", "three_state_disable_rise");
        assert!(made_up(&twice).is_err());
    }

    #[test]
    fn a_group_left_out_must_stand_in_the_miss_list() {
        let line = "made_up__ebufn_2  TE_B->Z:three_state_disable_fall  tt_025C_1v80  cell_fall between grid points: interpolation off by 7.1% and 2.19 ps\n";
        assert!(left_out(&[], None, CELL, "tt_025C_1v80").is_ok());
        assert!(left_out(&[Arc::DisableFall], Some(line), CELL, "tt_025C_1v80").is_ok());
        let message = left_out(&[Arc::DisableFall], None, CELL, "tt_025C_1v80").unwrap_err().to_string();
        assert!(message.contains("three_state_disable_fall") && message.contains("tt_025C_1v80"), "{message}");
        assert!(left_out(&[Arc::DisableFall], Some(line), CELL, "ss_n40C_1v44").is_err());
        assert!(left_out(&[Arc::DisableRise], Some(line), CELL, "tt_025C_1v80").is_err());
        assert!(left_out(&[Arc::DisableFall], Some(&line.replace(CELL, "made_up__ebufn_4")), CELL, "tt_025C_1v80").is_err());
        assert!(left_out(&[Arc::Data], Some("made_up__ebufn_2  A->Z when !TE_B  tt_025C_1v80  why\n"), CELL, "tt_025C_1v80").is_ok());
    }

    #[test]
    fn missing_table_cell_or_file_fails() {
        // the enable group's fall_transition is its fourth table
        let enable = MADE_UP.find("three_state_enable").unwrap();
        let start = enable + MADE_UP[enable..].find("fall_transition").unwrap();
        let end = start + MADE_UP[start..].find('}').unwrap() + 1;
        let message = made_up(&format!("{}{}", &MADE_UP[..start], &MADE_UP[end..])).unwrap_err().to_string();
        assert!(message.contains("enable fall_transition"), "{message}");

        let message = made_up(&MADE_UP.replace("three_state_enable", "three_state_enable_rise")).unwrap_err().to_string();
        assert!(message.contains("three_state_enable_rise"), "{message}");
        let message = made_up(&MADE_UP.replace(CELL, "made_up__ebufn_4")).unwrap_err().to_string();
        assert!(message.contains("made_up__ebufn_2"), "{message}");
        assert!(made_up(&MADE_UP.replace("capacitance : 0.0028;", "")).is_err());
        assert!(made_up(&MADE_UP.replace("three_state : \"(TE_B)\";", "")).is_err());

        let corner =
            OperatingCondition { name: "tt_025C_1v80".into(), process: "tt".into(), voltage: 1.8, temperature: 25.0, held_out: false, method: crate::config::Method::Direct };
        let message = read(Path::new("tests/cases/gate/absent.lib"), CELL, &corner).unwrap_err().to_string();
        assert!(message.contains("absent.lib"), "{message}");
    }

    #[test]
    fn garbled_lines_fail_with_their_line() {
        for (good, garbled) in [
            ("\"0.0800, 0.9810, 1.8820\"", "\"0.0800, 0.98l0, 1.8820\""),
            ("\"0.0800, 0.9810, 1.8820\"", "\"0.0800, 0.9810\""),
            ("capacitance : 0.0028;", "capacitance : 0.00.28;"),
            ("slew_derate_from_library : 0.75;", "slew_derate_from_library : 0.7.5;"),
            ("slew_derate_from_library : 0.75;", ""),
            ("timing_type : \"combinational\";", "timing_type : \"combinational\""),
            ("index_1 (\"0.01, 0.1, 1.0\");", "index_1 (\"0.01, 0.1, 1.0);"),
            ("index_1 (\"0.01, 0.1, 1.0\");", "index_1 (\"0.1, 0.01, 1.0\");"),
            ("/* Made-up", "/ * Made-up"),
            ("}\n}\n", "}\n"),
        ] {
            let text = MADE_UP.replacen(good, garbled, 1);
            assert_ne!(text, MADE_UP, "{good} is not in the case");
            assert!(made_up(&text).is_err(), "{garbled} was read");
        }
        let message = made_up(&MADE_UP.replacen("0.9810", "0.98l0", 1)).unwrap_err().to_string();
        let line = MADE_UP.lines().position(|line| line.contains("0.9810")).unwrap() + 1;
        assert!(message.contains(&format!("made_up.lib:{line}:")), "{message}");
    }

    #[test]
    fn the_kit_libraries_parse() {
        for (library, groups) in [("sky130_fd_sc_hd", 3), ("sky130_fd_sc_hdll", 5)] {
            let kit = Kit::new(library).unwrap();
            let path = kit.liberty_path("tt_025C_1v80");
            let text = crate::kit::read_text(&path).unwrap();
            let parsed = parse_liberty(&text, &path.display().to_string()).unwrap();
            let cell = format!("{library}__ebufn_2");
            let pin = &parsed.named("cell", &cell)[0].named("pin", "Z")[0];
            assert_eq!(pin.groups.iter().filter(|group| group.kind == "timing").count(), groups, "{library}");
            let read = read_cell(&parsed, "kit", &cell);
            if library == "sky130_fd_sc_hd" {
                // one three_state_disable group, whose transitions are scalar zeros
                let read = read.unwrap();
                assert_eq!(read.capacitance, 0.002754);
                assert_eq!(read.figures.len(), 10);
            } else {
                // the enable arc in two groups, which Kiln does not write
                assert!(read.unwrap_err().to_string().contains("three_state_enable_rise"));
            }
        }
    }

    #[test]
    fn load_correction() {
        let message = external_load(0.0027, 0.0028, "sky130_fd_sc_hd__ebufn_2", "tt_025C_1v80").unwrap_err().to_string();
        assert!(message.contains("sky130_fd_sc_hd__ebufn_2") && message.contains("tt_025C_1v80"), "{message}");
        assert!(external_load(0.0028, 0.0028, "cell", "corner").is_err());
        let load = external_load(0.0028001, 0.0028, "cell", "corner").unwrap();
        assert!(load > 0.0 && (load - 1e-7).abs() < 1e-12);
        assert!((external_load(0.0033, 0.0028, "cell", "corner").unwrap() - 0.0005).abs() < 1e-12);
    }

    #[test]
    fn table_bound_just_inside_and_past() {
        // at 100 ps, 5% is 5 ps and binds
        for (written, misses) in [(0.10499, false), (0.10501, true), (0.09501, false), (0.09499, true)] {
            assert_eq!(point(written, 0.100).misses(), misses, "{written}");
        }
        // at 20 ps, 5% is 1 ps, so 2 ps binds
        for (written, misses) in [(0.02199, false), (0.02201, true), (0.01801, false), (0.01799, true)] {
            assert_eq!(point(written, 0.020).misses(), misses, "{written}");
        }
        // a figure near zero is held to 2 ps however large its share
        assert!(!point(0.0015, -0.0004).misses());
        assert!(point(0.0017, -0.0004).misses());
    }

    #[test]
    fn worst_in_both_orders() {
        let small = point(0.1010, 0.100);
        let large = point(0.1080, 0.100);
        assert_eq!(worst(&[small, large]), Some(&large));
        assert_eq!(worst(&[large, small]), Some(&large));
        // 2.6 ps at 20 ps stands at 1.3 and 6% at 100 ps at 1.2, though 6 ps is more than 2.6
        let share = point(0.1060, 0.100);
        let picoseconds = point(0.0226, 0.020);
        assert_eq!(worst(&[share, picoseconds]), Some(&picoseconds));
        assert_eq!(worst(&[picoseconds, share]), Some(&picoseconds));
        let same = Compared { slew: 0.5, ..small };
        assert_eq!(worst(&[small, same]).unwrap().slew, 0.1);
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn points_on_and_between_the_grid() {
        let table = Table::new(vec![0.01, 0.1, 1.0], vec![0.003, 0.02], vec![1.0, 2.0, 3.0, 5.0, 7.0, 11.0]).unwrap();
        let found = points(&table);
        assert_eq!(found.len(), 6 + 2);
        assert_eq!(found.iter().filter(|(_, _, centre)| *centre).count(), 2);
        let (slew, load, _) = found[7];
        assert!((slew - 0.55).abs() < 1e-12 && (load - 0.0115).abs() < 1e-12);
        // the centre of the last cell is the mean of its four corners, which all differ
        assert!((table.lookup(slew, load) - 0.25 * (3.0 + 5.0 + 7.0 + 11.0)).abs() < 1e-12);
    }

    #[test]
    fn disable_bound_just_inside_and_past() {
        for (written, within) in [(-0.1249, true), (-0.1251, false), (-0.0751, true), (-0.0749, false), (0.1249, true), (0.1251, false)] {
            let pull = if written < 0.0 { -0.100 } else { 0.100 };
            assert_eq!(disable_within(written, pull), within, "{written}");
        }
        // a factor of 2 either way
        assert!(!disable_within(0.200, 0.100));
        assert!(!disable_within(0.050, 0.100));
        // hd ebufn_2 at tt_025C_1v80, slew 1.5 ns and 0.5 fF external: the current-based figures (0 to
        // off 56.12 ps, 1 to off -108.46 ps) pass against the pulls (58.08 ps, -123.79 ps), and fail swapped
        let (rise, fall, pull_rise, pull_fall) = (0.05612, -0.10846, 0.05808, -0.12379);
        assert!(disable_within(rise, pull_rise) && disable_within(fall, pull_fall));
        assert!(!disable_within(fall, pull_rise) && !disable_within(rise, pull_fall));
    }

    #[test]
    fn every_miss_is_named() {
        let outcome = |written: f64, disable: Vec<Disabled>, sweep: [f64; 2]| Outcome {
            figures: vec![("A->Z cell_rise".to_string(), vec![point(0.100, 0.100), point(written, 0.100)])],
            disable,
            sweep,
            decks: 1,
            cached: 0,
            seconds: 1.0,
        };
        let state = Disabled { label: "0 to off", slew: 1.5, load: 0.0033, written: 0.056, pull: 0.058 };
        assert!(outcome(0.104, vec![state], [0.0026, 0.0031]).problems("cell at tt", 0.0028).is_empty());

        let problems = outcome(0.106, Vec::new(), [0.0013, 0.0015]).problems("cell at tt", 0.0028);
        assert_eq!(problems.len(), 3, "{problems:?}");
        assert!(problems[0].contains("A->Z cell_rise misses at 1 of 2 points"));
        assert!(problems[1].contains("no disable table"));
        assert!(problems[2].contains("capacitance"));
        let far = Disabled { written: 0.112, ..state };
        assert_eq!(outcome(0.100, vec![state, far], [0.0026, 0.0031]).problems("cell at tt", 0.0028).len(), 1);
    }

    #[test]
    fn capacitance_bound_just_inside_and_past() {
        for (written, within) in [(0.0035749, true), (0.0035751, false), (0.0021451, true), (0.0021449, false)] {
            assert_eq!(capacitance_within(written, 0.00286), within, "{written}");
        }
        assert!(!capacitance_within(2.0 * 0.00286, 0.00286));
        assert!(!capacitance_within(0.5 * 0.00286, 0.00286));
    }

    #[test]
    fn trapezoid_mean_over_bias() {
        // a line's mean is the mean of its ends, and the end points count half
        assert!((trapezoid_mean(&[1.0, 2.0, 3.0, 4.0]).unwrap() - 2.5).abs() < 1e-12);
        assert!((trapezoid_mean(&[4.0, 1.0, 1.0]).unwrap() - 1.75).abs() < 1e-12);
        assert!((trapezoid_mean(&[1.0, 1.0, 4.0]).unwrap() - 1.75).abs() < 1e-12);
        assert!(trapezoid_mean(&[1.0]).is_err());
    }

    fn measures(pairs: &[(&str, f64)]) -> Measures {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn measures_that_cannot_be_used_fail() {
        let t = Thresholds::common(0.75);
        let edge = measured(Edge::DataRise, &measures(&[("d", 60e-12), ("t", 30e-12)]), 1.8, &t).unwrap();
        assert!((edge.delay - 0.060).abs() < 1e-12 && (edge.transition.unwrap() - 0.040).abs() < 1e-12);
        assert!(measured(Edge::DataRise, &measures(&[("d", 60e-12)]), 1.8, &t).is_err());
        assert!(measured(Edge::EnableFall, &measures(&[("d", 60e-12), ("t", -1e-12)]), 1.8, &t).is_err());

        // leaving 1 the driver sources current into the held node, leaving 0 it sinks it
        let good = [("d", 30e-12), ("q", 1e-4), ("s", 0.9e-5)];
        assert!(measured(Edge::DisableFall, &measures(&good), 1.8, &t).is_ok());
        assert!(measured(Edge::DisableRise, &measures(&good), 1.8, &t).is_err());
        assert!(measured(Edge::DisableFall, &measures(&[("d", 30e-12), ("q", 1e-4), ("s", 1.1e-5)]), 1.8, &t).is_err());
        assert!(measured(Edge::DisableRise, &measures(&[("d", 30e-12), ("q", -1e-4), ("s", -0.9e-5)]), 1.8, &t).is_ok());
        assert!(measured(Edge::DisableFall, &measures(&good[..2]), 1.8, &t).is_err());

        // pulled to ground, Z must start clear of it
        assert!(measured(Edge::PullFall, &measures(&[("d", 31e-12), ("q", 0.12)]), 1.8, &t).is_ok());
        assert!(measured(Edge::PullFall, &measures(&[("d", 31e-12), ("q", 0.017)]), 1.8, &t).is_err());
        assert!(measured(Edge::PullRise, &measures(&[("d", 33e-12), ("q", 1.46)]), 1.8, &t).is_ok());
        assert!(measured(Edge::PullRise, &measures(&[("d", 33e-12), ("q", 1.79)]), 1.8, &t).is_err());
    }

    fn job(edge: Edge, slew: f64, load: f64) -> Job {
        Job { edge, slew, load, stretch: 1.0 }
    }

    #[test]
    fn slots_hold_like_windows_and_every_job_once() {
        let t = Thresholds::common(1.0);
        let mut jobs = Vec::new();
        for slew in [1.5, 0.01, 0.2] {
            for load in [0.1, 0.0005, 0.01] {
                jobs.push(job(Edge::DataRise, slew, load));
            }
        }
        jobs.push(job(Edge::DisableFall, 0.01, 0.0));
        jobs.push(job(Edge::DisableFall, 1.5, 0.0));
        for per_edge in [1, 2, 4] {
            let slots = pack(&jobs, 1.8, &t, per_edge);
            assert_eq!(slots.len(), 9usize.div_ceil(per_edge));
            let placed: Vec<Job> = slots.iter().flatten().copied().collect();
            assert_eq!(placed.len(), jobs.len());
            assert!(jobs.iter().all(|job| placed.contains(job)));
            for slot in &slots {
                assert!(Edge::ALL.iter().all(|edge| slot.iter().filter(|job| job.edge == *edge).count() <= per_edge));
            }
            // windows of one edge never fall from one slot to the next
            let ends: Vec<f64> =
                slots.iter().map(|slot| slot.iter().filter(|j| j.edge == Edge::DataRise).map(|j| j.end(1.8, &t)).fold(0.0, f64::max)).collect();
            assert!(ends.windows(2).all(|pair| pair[0] <= pair[1]), "{ends:?}");
        }
        // the two disable jobs land in the first and the middle slot, by rank
        let slots = pack(&jobs, 1.8, &t, 1);
        assert_eq!(slots[0].iter().filter(|j| j.edge == Edge::DisableFall).count(), 1);
        assert_eq!(slots[4].iter().filter(|j| j.edge == Edge::DisableFall).map(|j| j.slew).next(), Some(1.5));
    }

    #[test]
    fn a_slot_runs_to_its_latest_end_with_the_step_of_its_earliest() {
        let netlist = stand_in();
        let thresholds = Thresholds::common(1.0);
        let bench = Bench {
            cell: "gate_test",
            netlist: &netlist,
            models: "models".into(),
            section: "tt",
            voltage: 1.8,
            temperature: 25.0,
            thresholds: &thresholds,
            max_step_ps: 50.0,
        };
        let (short, long) = (job(Edge::DisableRise, 0.01, 0.0), job(Edge::DisableFall, 1.5, 0.0));
        let step = spice(short.end(1.8, &thresholds) / 20.0);
        let stop = spice(long.end(1.8, &thresholds) + 0.437 * short.end(1.8, &thresholds) / 20.0);
        assert!(short.end(1.8, &thresholds) / 20.0 < 50e-12);
        for slot in [vec![short, long], vec![long, short]] {
            let plan = Plan { name: "window".into(), slots: vec![slot], ac: false };
            let text = render(&plan, &bench).unwrap().text;
            assert!(text.contains(&format!("tran {} {stop} 0 {step}", spice(short.end(1.8, &thresholds) / 200.0))), "{text}");
        }
    }

    fn stand_in() -> CellNetlist {
        // Z follows A through 10 kohm while TE_B is low, and carries 2 fF
        CellNetlist {
            name: "gate_test".into(),
            ports: ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"].map(String::from).to_vec(),
            text: "\
.subckt gate_test A TE_B VGND VNB VPB VPWR Z
Bon on 0 V = V(VPWR) - V(TE_B)
Ed d 0 A 0 1
Sd d m on 0 gate_test_on
Rd m Z 10k
Cz Z 0 2f
.model gate_test_on sw vt=0.9 vh=0.01 ron=1 roff=1e12
.ends gate_test
"
            .into(),
        }
    }

    #[test]
    fn unknown_port_is_an_error() {
        let mut netlist = stand_in();
        netlist.ports.push("SLEEP".into());
        assert!(ports(&netlist, "dr0", Some("A"), false, false).unwrap_err().to_string().contains("SLEEP"));
        assert_eq!(ports(&stand_in(), "xf0", Some("TE_B"), true, false).unwrap(), "vpwr inxf0 vgnd vgnd vpwr vpwr zxf0");
        assert_eq!(ports(&stand_in(), "al", None, false, true).unwrap(), "vgnd vpwr vgnd vgnd vpwr vpwr zal");
    }

    #[test]
    fn every_edge_and_the_sweep_on_a_stand_in_cell() {
        let folder = std::env::temp_dir().join(format!("kiln-gate-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);

        // The stand-in has no transistors, so its deck loads an empty tt section in place of the
        // sky130 models; the runner wants a start-up file beside it.
        let models = folder.join("models").join("empty.lib");
        std::fs::create_dir_all(models.parent().unwrap()).unwrap();
        std::fs::write(&models, ".lib tt\n.endl tt\n").unwrap();
        std::fs::write(folder.join("models/spinit"), "* empty\n").unwrap();

        let netlist = stand_in();
        let thresholds = Thresholds::common(1.0);
        let bench = Bench {
            cell: "gate_test",
            netlist: &netlist,
            models: models.display().to_string(),
            section: "tt",
            voltage: 1.8,
            temperature: 25.0,
            thresholds: &thresholds,
            max_step_ps: 10.0,
        };
        let jobs: Vec<Job> = Edge::ALL.iter().map(|&edge| job(edge, 0.02, if edge.held() { 0.0 } else { 0.001 })).collect();
        let plan = Plan { name: "gate_test".into(), slots: pack(&jobs, 1.8, &thresholds, 1), ac: true };
        let rendered = render(&plan, &bench).unwrap();
        assert_eq!(rendered.instances, 10);
        assert!(rendered.text.contains("ser0 zer0 vgnd release 0 gate_hold"));
        assert!(rendered.text.contains("sef0 zef0 vpwr release 0 gate_hold"));
        assert!(rendered.text.contains("vhxr0 zxr0 0 9.000000000e-1"));
        assert!(rendered.text.contains("rpf0 zpf0 vgnd 1k"));

        let runner = Runner::new(&folder.join("build"), "gate_test", models.clone());
        let (result, _) = runner.run("gate_test", &rendered.text, plan.slots.len() + AC_BIASES, rendered.instances, 0).unwrap();
        for (slot, measures) in rendered.placed.iter().zip(&result.points) {
            for (job, measures) in slot.iter().zip(measures) {
                let Some(job) = job else { continue };
                let value = measured(job.edge, measures, 1.8, &thresholds).unwrap_or_else(|error| panic!("{:?}: {error:#}", job.edge));
                // Expected delays in ps. A's 33.3 ps ramp into 10 kohm and 3 fF crosses half the supply
                // 22.33 ps after its own middle. The switch turns 0.19 ps after TE_B's middle, then
                // Z moves as a step into 30 ps (0.693 of it to 50%), or into 1 kohm and 3 fF when
                // pulled (2.303 of 3 ps to 10%), and the current into a held Z stops at once.
                let expected = match job.edge {
                    Edge::DataRise | Edge::DataFall => 22.33,
                    Edge::EnableRise | Edge::EnableFall => 0.19 + 0.693 * 30.0,
                    Edge::DisableRise | Edge::DisableFall => 0.19,
                    Edge::PullRise | Edge::PullFall => 0.19 + 2.303 * 3.0,
                };
                assert!((value.delay * 1e3 - expected).abs() < 0.3, "{:?}: {} ps where {expected} ps is expected", job.edge, value.delay * 1e3);
            }
        }
        let [low, high] = rendered.ac.unwrap();
        for instance in [low, high] {
            let sweep: Vec<f64> = (0..AC_BIASES).map(|bias| result.points[plan.slots.len() + bias][instance]["q"]).collect();
            assert!((trapezoid_mean(&sweep).unwrap() - 2e-15).abs() < 1e-18, "{sweep:?}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn pulled_rail_bound_at_one_percent() {
        let t = Thresholds::common(0.75);
        // 1.5625 V is 100/64 V, so 1% of it is 2^-6 V exactly, and so is 1.5625 - 1.546875
        let voltage = 1.5625;
        assert_eq!(0.01 * voltage, 0.015625);
        let pulled = |edge: Edge, level: f64| measured(edge, &measures(&[("d", 31e-12), ("q", level)]), voltage, &t).is_ok();
        // exactly 1% from the rail is clear of it; just inside is not, just outside is
        assert!(pulled(Edge::PullFall, 0.015625));
        assert!(!pulled(Edge::PullFall, 0.0156));
        assert!(pulled(Edge::PullFall, 0.0157));
        assert!(pulled(Edge::PullRise, 1.546875));
        assert!(!pulled(Edge::PullRise, 1.547));
        assert!(pulled(Edge::PullRise, 1.5468));
    }

    #[test]
    fn capacitance_bound_exactly_at_a_quarter() {
        // 2^-8 pF against 1.25 and 0.75 of it: the differences and the bound are 2^-10 pF exactly
        let ac = 0.00390625;
        assert!(capacitance_within(0.0048828125, ac));
        assert!(capacitance_within(0.0029296875, ac));
        assert!(capacitance_within(0.00488281, ac) && !capacitance_within(0.00488282, ac));
        assert!(capacitance_within(0.00292969, ac) && !capacitance_within(0.00292968, ac));
    }

    #[test]
    fn line_after_a_comment_over_several_lines() {
        let cell = "    cell (\"made_up__ebufn_2\") {";
        let text = MADE_UP.replacen(cell, &format!("    /* a comment\n       over three\n       lines */\n{cell}"), 1).replacen("0.9810", "0.98l0", 1);
        let line = text.lines().position(|line| line.contains("0.98l0")).unwrap() + 1;
        assert_eq!(line, MADE_UP.lines().position(|line| line.contains("0.9810")).unwrap() + 4);
        let message = made_up(&text).unwrap_err().to_string();
        assert!(message.contains(&format!("made_up.lib:{line}:")), "{message}, where line {line} is garbled");
    }
}
