// Reports: Kiln's tables against the kit's, from signoff's reference CSV and both Liberty files

use crate::characterise::Miss;
use crate::kit;
use crate::table::Table;
use anyhow::{Context, Result, bail};
use liberty_db::timing::{ArcCombinational, TimingType};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

/// One row of signoff's reference.CORNER.csv.
#[derive(Debug, Clone, PartialEq)]
pub struct Reference {
    pub cell: String,
    pub arc: String,
    pub timing_type: String,
    pub table: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

const HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps";

pub fn read_reference(text: &str, source: &str) -> Result<Vec<Reference>> {
    let mut lines = text.lines();
    let header = lines.next().with_context(|| format!("{source} is empty"))?;
    if header.trim() != HEADER {
        bail!("{source}: header \"{header}\" is not \"{HEADER}\"");
    }
    let mut rows = Vec::new();
    for (number, line) in lines.enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 7 {
            bail!("{source}:{}: {} fields where 7 are expected", number + 2, fields.len());
        }
        if fields[2].trim().is_empty() {
            bail!("{source}:{}: the timing_type is empty", number + 2);
        }
        let parse = |text: &str| -> Result<f64> {
            let value: f64 = text.trim().parse().with_context(|| format!("{source}:{}: \"{text}\" is not a number", number + 2))?;
            if !value.is_finite() {
                bail!("{source}:{}: \"{text}\" is not finite", number + 2);
            }
            Ok(value)
        };
        rows.push(Reference {
            cell: fields[0].to_string(),
            arc: fields[1].to_string(),
            timing_type: fields[2].to_string(),
            table: fields[3].to_string(),
            own_ps: parse(fields[5])?,
            kit_ps: parse(fields[6])?,
        });
    }
    if rows.is_empty() {
        bail!("{source} holds no table entry");
    }
    Ok(rows)
}

/// Signed relative error of Kiln against the kit, in percent.
pub fn error_percent(row: &Reference) -> Result<f64> {
    if row.kit_ps == 0.0 {
        bail!("{} {} {}: the kit's entry is 0 ps, so no relative error exists", row.cell, row.arc, row.table);
    }
    Ok(100.0 * (row.own_ps - row.kit_ps) / row.kit_ps.abs())
}

pub fn median(values: &mut [f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("median of no values");
    }
    values.sort_by(|a, b| a.total_cmp(b));
    let middle = values.len() / 2;
    Ok(if values.len() % 2 == 0 { 0.5 * (values[middle - 1] + values[middle]) } else { values[middle] })
}

/// Counts in 10% bins from -50% to +50%, with the two ends open.
pub fn histogram(errors: &[f64]) -> Vec<(String, usize)> {
    let mut bins = vec![("below -50%".to_string(), 0)];
    for low in (-50..50).step_by(10) {
        bins.push((format!("{low}% to {}%", low + 10), 0));
    }
    bins.push(("above +50%".to_string(), 0));
    for &error in errors {
        let index = if error < -50.0 { 0 } else if error >= 50.0 { bins.len() - 1 } else { 1 + ((error + 50.0) / 10.0).floor() as usize };
        bins[index].1 += 1;
    }
    bins
}

#[derive(Debug)]
pub struct Summary {
    pub table: String,
    pub count: usize,
    pub median_abs: f64,
    pub worst: f64,
    /// largest difference in ps, with its sign
    pub worst_ps: f64,
    pub bias: f64,
    pub histogram: Vec<(String, usize)>,
}

pub fn summarise(rows: &[Reference]) -> Result<Vec<Summary>> {
    let mut by_table: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    let mut by_table_ps: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    for row in rows {
        by_table.entry(&row.table).or_default().push(error_percent(row)?);
        by_table_ps.entry(&row.table).or_default().push(row.own_ps - row.kit_ps);
    }
    let all_ps: Vec<f64> = rows.iter().map(|row| row.own_ps - row.kit_ps).collect();
    let signed_worst = |values: &[f64]| values.iter().cloned().fold(0.0_f64, |worst, e| if e.abs() > worst.abs() { e } else { worst });
    let mut all = Vec::new();
    for (table, errors) in by_table.iter().chain(std::iter::once((&"all", &rows.iter().map(error_percent).collect::<Result<Vec<_>>>()?))) {
        let mut absolute: Vec<f64> = errors.iter().map(|e| e.abs()).collect();
        let differences = by_table_ps.get(table).unwrap_or(&all_ps);
        all.push(Summary {
            table: table.to_string(),
            count: errors.len(),
            median_abs: median(&mut absolute)?,
            worst: signed_worst(errors),
            worst_ps: signed_worst(differences),
            bias: median(&mut errors.clone())?,
            histogram: histogram(errors),
        });
    }
    Ok(all)
}

fn summary_cells(summary: &Summary) -> String {
    format!(
        "{} | {:.1}% | {:+.1}% | {:+.1}% | {:+.1} ps",
        summary.count, summary.median_abs, summary.bias, summary.worst, summary.worst_ps
    )
}

/// The timing types of some rows, each once and sorted.
fn timing_types(rows: &[Reference]) -> Vec<&str> {
    let types: BTreeSet<&str> = rows.iter().map(|row| row.timing_type.as_str()).collect();
    types.into_iter().collect()
}

/// By-cell rows of one cell: each timing type apart, and every type together where there are several.
fn cell_rows(cell: &str, own: &[Reference]) -> Result<Vec<String>> {
    let types = timing_types(own);
    let mut lines = Vec::new();
    for timing_type in &types {
        let rows: Vec<Reference> = own.iter().filter(|row| row.timing_type == *timing_type).cloned().collect();
        for summary in summarise(&rows)? {
            lines.push(format!("| {cell} | {timing_type} | {} | {} |", summary.table, summary_cells(&summary)));
        }
    }
    if types.len() > 1 {
        let every = summarise(own)?.pop().context("no summary")?;
        lines.push(format!("| {cell} | every | all | {} |", summary_cells(&every)));
    }
    Ok(lines)
}

/// Median of the error's size of every entry, and of the entries left after the three-state cells.
fn medians_without(rows: &[Reference], three_state: &[String]) -> Result<Vec<(String, usize, Option<f64>)>> {
    let size = |rows: Vec<&Reference>| -> Result<(usize, Option<f64>)> {
        let mut sizes = rows.iter().map(|row| error_percent(row).map(f64::abs)).collect::<Result<Vec<_>>>()?;
        let median = if sizes.is_empty() { None } else { Some(median(&mut sizes)?) };
        Ok((sizes.len(), median))
    };
    let (count, all) = size(rows.iter().collect())?;
    let (left, without) = size(rows.iter().filter(|row| !three_state.contains(&row.cell)).collect())?;
    Ok(vec![("every cell".to_string(), count, all), (format!("without {}", three_state.join(", ")), left, without)])
}

/// Where signoff's rows of a three-state cell hold no enable arc, or nothing at all.
fn enable_notes(corner: &str, rows: &[Reference], three_state: &[String]) -> Vec<String> {
    let mut notes = Vec::new();
    for cell in three_state {
        let own: Vec<Reference> = rows.iter().filter(|row| row.cell == *cell).cloned().collect();
        if own.is_empty() {
            notes.push(format!("signoff's reference tables of {corner} hold no entry of {cell}."));
        } else if !own.iter().any(|row| row.timing_type.starts_with("three_state_enable")) {
            notes.push(format!(
                "signoff's reference tables of {corner} hold no enable rows of {cell} (only {}), so its enable tables are not compared with the kit's here.",
                timing_types(&own).join(", ")
            ));
        }
    }
    notes
}

/// The kit report of one library: every corner that signoff wrote a reference CSV for.
#[allow(clippy::too_many_arguments)]
pub fn kit_report(
    config: &Path,
    library: &str,
    signoff: &Path,
    corners: &[String],
    run: &str,
    notes: &[String],
    times: &[Time],
    three_state: &[String],
    disable: &[Disable],
) -> Result<String> {
    let mut out = String::new();
    let _ = writeln!(out, "# {library} against the kit's tables\n");
    let _ = writeln!(out, "Made by `kiln compare {}` from signoff's reference tables in `{}` ({run}).", config.display(), signoff.display());
    let _ = writeln!(out, "The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.\n");
    if !notes.is_empty() {
        let _ = writeln!(out, "## Notes\n");
        for note in notes {
            let _ = writeln!(out, "- {note}");
        }
        let _ = writeln!(out);
    }
    for corner in corners {
        let path = signoff.join("models").join(format!("reference.{corner}.csv"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("signoff wrote no {}; run signoff first", path.display()))?;
        let rows = read_reference(&text, &path.display().to_string())?;
        let summaries = summarise(&rows)?;
        let _ = writeln!(out, "## {corner}\n");
        let _ = writeln!(out, "| table | entries | median of the error's size | median error | worst error | worst difference |");
        let _ = writeln!(out, "|---|---|---|---|---|---|");
        for summary in &summaries {
            let _ = writeln!(out, "| {} | {} |", summary.table, summary_cells(summary));
        }

        // the kit median with and without the three-state cells
        if !three_state.is_empty() {
            let _ = writeln!(out, "\nMedian of the error's size with and without the three-state cells:\n");
            let _ = writeln!(out, "| cells | entries | median of the error's size |");
            let _ = writeln!(out, "|---|---|---|");
            for (cells, count, median) in medians_without(&rows, three_state)? {
                let median = median.map_or("none".to_string(), |m| format!("{m:.1}%"));
                let _ = writeln!(out, "| {cells} | {count} | {median} |");
            }
        }

        let _ = writeln!(out, "\nHistogram of the error, all tables:\n");
        let _ = writeln!(out, "| error | entries |");
        let _ = writeln!(out, "|---|---|");
        for (bin, count) in &summaries.last().unwrap().histogram {
            let _ = writeln!(out, "| {bin} | {count} |");
        }
        let _ = writeln!(out);

        // each cell apart, with the arcs that signoff compared
        let mut cells: Vec<&str> = rows.iter().map(|row| row.cell.as_str()).collect();
        cells.sort();
        cells.dedup();
        let _ = writeln!(out, "By cell, each timing type apart:\n");
        let _ = writeln!(out, "| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|");
        let mut compared = Vec::new();
        for cell in &cells {
            let own: Vec<Reference> = rows.iter().filter(|row| row.cell == *cell).cloned().collect();
            for line in cell_rows(cell, &own)? {
                let _ = writeln!(out, "{line}");
            }
            let mut arcs: Vec<String> = Vec::new();
            for row in &own {
                let states = own.iter().any(|other| other.arc.starts_with(&format!("{}@", row.arc)));
                let mut arc = match (row.arc.contains('@'), states) {
                    (false, true) => format!("{} (no when: the slowest state of each sense)", row.arc),
                    _ => row.arc.clone(),
                };
                if row.timing_type != "combinational" {
                    arc = format!("{arc} ({})", row.timing_type);
                }
                if !arcs.contains(&arc) {
                    arcs.push(arc);
                }
            }
            compared.push(format!("- {cell}: {}", arcs.join(", ")));
        }
        let enable = enable_notes(corner, &rows, three_state);
        if !enable.is_empty() {
            let _ = writeln!(out);
            for note in enable {
                let _ = writeln!(out, "{note}");
            }
        }
        let _ = writeln!(out, "\nArcs compared with the kit's tables:\n");
        for line in compared {
            let _ = writeln!(out, "{line}");
        }
        let _ = writeln!(out);
    }

    if !three_state.is_empty() {
        out.push_str(&disable_section(disable));
    }

    let _ = writeln!(out, "## ngspice seconds\n");
    let _ = writeln!(out, "Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`. The held-out runs and fit nodes of a cell run in the sessions of its header corner, so their model loads are those of the sessions they started.\n");
    let _ = writeln!(out, "| cell | corner | decks | jobs | ngspice | transient analysis | model loading |");
    let _ = writeln!(out, "|---|---|---|---|---|---|---|");
    let share = |part: f64, whole: f64| if whole > 0.0 { 100.0 * part / whole } else { 0.0 };
    for time in times {
        let _ = writeln!(out, "| {} | {} | {} | {} | {:.0} s | {:.0}% | {:.0}% |", time.cell, time.corner, time.decks, time.jobs, time.ngspice, share(time.transient, time.ngspice), share(time.load, time.ngspice));
    }
    let total: f64 = times.iter().map(|t| t.ngspice).sum();
    let transient: f64 = times.iter().map(|t| t.transient).sum();
    let load: f64 = times.iter().map(|t| t.load).sum();
    let _ = writeln!(
        out,
        "| all | | {} | {} | {total:.0} s | {:.0}% | {:.0}% |",
        times.iter().map(|t| t.decks).sum::<usize>(),
        times.iter().map(|t| t.jobs).sum::<usize>(),
        share(transient, total),
        share(load, total)
    );
    Ok(out)
}

fn disable_section(disable: &[Disable]) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "## Three-state disable against the kit\n");
    let _ = writeln!(
        out,
        "signoff does not compare `three_state_disable` tables, so Kiln compares its own with the kit's here. Kiln's table, which holds two loads and is flat across load, is looked up at each slew of the kit's index and at the kit's first load, and compared with the kit's entry there.\n"
    );
    let compared: Vec<&Disable> = disable.iter().filter(|d| matches!(d.outcome, Outcome::Compared { .. })).collect();
    if compared.is_empty() {
        let _ = writeln!(out, "No disable table was compared.\n");
    } else {
        let _ = writeln!(out, "| cell | corner | arc | edge | entries | median of the error's size | median error | worst error | worst difference |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|");
        for item in compared {
            if let Outcome::Compared { arc, summaries, .. } = &item.outcome {
                for summary in summaries {
                    let _ = writeln!(out, "| {} | {} | {arc} | {} | {} |", item.cell, item.corner, summary.table, summary_cells(summary));
                }
            }
        }
        let _ = writeln!(out);
    }
    for item in disable {
        if let Outcome::Compared { left_out, .. } = &item.outcome {
            for (table, reasons) in left_out {
                let _ = writeln!(
                    out,
                    "Kiln left the disable {table} of {} out of its {} file, so it is not compared. It stands on the miss list: {}.\n",
                    item.cell,
                    item.corner,
                    reasons.join("; ")
                );
            }
        }
    }
    for item in disable {
        if let Outcome::LeftOut(reasons) = &item.outcome {
            let _ = writeln!(
                out,
                "Kiln left the disable arc of {} out of its {} file, so it is not compared. The arc stands on the miss list: {}.\n",
                item.cell,
                item.corner,
                reasons.join("; ")
            );
        }
    }
    out
}

/// cell_rise and cell_fall of the three_state_disable groups of one output, in ns.
#[derive(Debug, Clone)]
pub struct DisableTables {
    pub related_pin: String,
    /// 0 to off, and 1 to off; Kiln leaves out an edge that misses
    pub rise: Option<Table>,
    pub fall: Option<Table>,
}

fn liberty_table(table: Option<&liberty_db::timing::TimingTableLookUp<liberty_db::DefaultCtx>>, name: &str, group: &str) -> Result<Table> {
    let table = table.with_context(|| format!("the {group} group has no {name}"))?;
    if table.index_1.is_empty() || table.index_2.is_empty() {
        bail!("the {name} of the {group} group is not a table of slew and load");
    }
    if let Some(bad) = table.values.iter().find(|value| !value.is_finite()) {
        bail!("the {name} of the {group} group holds {bad}");
    }
    Table::new(table.index_1.clone(), table.index_2.clone(), table.values.clone()).with_context(|| format!("the {name} of the {group} group"))
}

/// The disable tables of one output of a cell in a Liberty text, none where it has no disable group.
/// Both the kit's forms are read: one group with both edges, or one group an edge.
pub fn disable_tables(text: &str, cell: &str, pin: &str) -> Result<Option<DisableTables>> {
    let library = crate::kit::parse(text)?;
    let time = library.time_unit.to_string();
    if !time.contains("1ns") {
        bail!("time_unit is {time}, where 1ns is expected");
    }
    let found = library.cell.iter().find(|c| c.name == cell).with_context(|| format!("cell {cell} is not in the library"))?;
    let output = found.pin.iter().find(|p| p.name == pin).with_context(|| format!("cell {cell} has no pin {pin}"))?;

    let mut rise = Vec::new();
    let mut fall = Vec::new();
    let mut related = BTreeSet::new();
    for timing in output.timing.iter() {
        let Some(TimingType::Combinational(arc @ ArcCombinational::ThreeStateDisable(_))) = &timing.timing_type else { continue };
        let group = arc.to_string();
        related.extend(timing.related_pin.inner.iter().cloned());
        if group != "three_state_disable_fall" {
            rise.push(liberty_table(timing.cell_rise.as_ref(), "cell_rise", &group)?);
        }
        if group != "three_state_disable_rise" {
            fall.push(liberty_table(timing.cell_fall.as_ref(), "cell_fall", &group)?);
        }
    }
    if rise.is_empty() && fall.is_empty() {
        return Ok(None);
    }
    let context = format!("cell {cell} pin {pin}");
    let one = |mut tables: Vec<Table>, name: &str| -> Result<Option<Table>> {
        if tables.len() > 1 {
            bail!("{context}: {} {name} tables of three_state_disable, where at most one is expected", tables.len());
        }
        Ok(tables.pop())
    };
    let (rise, fall) = (one(rise, "cell_rise")?, one(fall, "cell_fall")?);
    if related.len() != 1 {
        bail!("{context}: three_state_disable related to {} pins, where one is expected", related.len());
    }
    Ok(Some(DisableTables { related_pin: related.into_iter().next().unwrap(), rise, fall }))
}

/// Kiln's table at each slew of the kit's index and at the kit's first load, against the kit's entry there.
pub fn disable_entries(cell: &str, arc: &str, table: &str, own: &Table, kit: &Table) -> Vec<Reference> {
    let load = kit.index_2[0];
    kit.index_1
        .iter()
        .enumerate()
        .map(|(row, &slew)| Reference {
            cell: cell.to_string(),
            arc: arc.to_string(),
            timing_type: "three_state_disable".to_string(),
            table: table.to_string(),
            own_ps: 1000.0 * own.lookup(slew, load),
            kit_ps: 1000.0 * kit.at(row, 0),
        })
        .collect()
}

/// Kiln's disable tables of one cell and corner against the kit's, or why Kiln wrote none.
#[derive(Debug)]
pub struct Disable {
    pub cell: String,
    pub corner: String,
    pub outcome: Outcome,
}

#[derive(Debug)]
pub enum Outcome {
    /// the edges compared, and the misses that kept the other edge out of Kiln's file
    Compared { arc: String, summaries: Vec<Summary>, left_out: Vec<(String, Vec<String>)> },
    /// the misses that kept both edges out of Kiln's file
    LeftOut(Vec<String>),
}

/// The misses of one edge of a cell's disable arc at a corner (`rise` or `fall`), from the miss list
/// (cell, arc, corner and what, two spaces apart): those of its own group, or of one group for both.
fn disable_misses(misses: &str, cell: &str, pin: &str, corner: &str, edge: &str) -> Result<Vec<String>> {
    let (own, both) = (format!("->{pin}:three_state_disable_{edge}"), format!("->{pin}:three_state_disable"));
    Ok(Miss::parse_list(misses, "the miss list")?
        .into_iter()
        .filter(|miss| miss.cell == cell && miss.corner == corner && (miss.arc.ends_with(&own) || miss.arc.ends_with(&both)))
        .map(|miss| miss.what)
        .collect())
}

pub fn compare_disable(cell: &str, pin: &str, corner: &str, own_text: &str, kit_text: &str, misses: &str) -> Result<Disable> {
    let kit = disable_tables(kit_text, cell, pin)
        .context("in the kit's Liberty")?
        .with_context(|| format!("the kit's Liberty has no three_state_disable on {cell} pin {pin}"))?;
    let (Some(kit_rise), Some(kit_fall)) = (&kit.rise, &kit.fall) else {
        bail!("in the kit's Liberty: {cell} pin {pin} has no three_state_disable of one edge");
    };
    let own = disable_tables(own_text, cell, pin).context("in Kiln's Liberty")?;
    if let Some(own) = &own {
        if own.related_pin != kit.related_pin {
            bail!("{cell}: Kiln's disable arc is related to {} and the kit's to {}", own.related_pin, kit.related_pin);
        }
    }

    let arc = format!("{}-{pin}", kit.related_pin);
    let mut summaries = Vec::new();
    let mut left_out = Vec::new();
    let (own_rise, own_fall) = own.map(|own| (own.rise, own.fall)).unwrap_or((None, None));
    for (name, edge, own_table, kit_table) in [("cell_rise", "rise", own_rise, kit_rise), ("cell_fall", "fall", own_fall, kit_fall)] {
        match own_table {
            Some(own_table) => {
                let rows = disable_entries(cell, &arc, name, &own_table, kit_table);
                summaries.push(summarise(&rows).with_context(|| format!("{cell} {name} at {corner}"))?.remove(0));
            }
            None => {
                let reasons = disable_misses(misses, cell, pin, corner, edge)?;
                if reasons.is_empty() {
                    bail!("Kiln's Liberty of {corner} has no three_state_disable {name} on {cell} pin {pin}, and the miss list gives no reason");
                }
                left_out.push((name.to_string(), reasons));
            }
        }
    }
    let outcome = if summaries.is_empty() {
        let mut reasons: Vec<String> = left_out.into_iter().flat_map(|(_, reasons)| reasons).collect();
        reasons.dedup();
        Outcome::LeftOut(reasons)
    } else {
        Outcome::Compared { arc, summaries, left_out }
    };
    Ok(Disable { cell: cell.to_string(), corner: corner.to_string(), outcome })
}

/// As compare_disable, from Kiln's written Liberty and the kit's shipped one.
pub fn compare_disable_files(cell: &str, pin: &str, corner: &str, own: &Path, kit_file: &Path, misses: &str) -> Result<Disable> {
    let own_text = kit::read_text(own)?;
    let kit_text = kit::read_text(kit_file)?;
    compare_disable(cell, pin, corner, &own_text, &kit_text, misses)
        .with_context(|| format!("comparing {} with {}", own.display(), kit_file.display()))
}

/// ngspice cost of one cell at one corner, one row of the times table that `kiln run` writes.
#[derive(Debug, Clone, PartialEq)]
pub struct Time {
    pub cell: String,
    pub corner: String,
    pub decks: usize,
    pub jobs: usize,
    pub ngspice: f64,
    pub transient: f64,
    pub load: f64,
}

pub const TIMES_HEADER: &str = "cell\tcorner\tdecks\tjobs\tngspice_s\ttransient_s\tload_s";

pub fn read_times(text: &str, source: &str) -> Result<Vec<Time>> {
    let mut lines = text.lines();
    if lines.next().map(str::trim) != Some(TIMES_HEADER) {
        bail!("{source}: the first line is not \"{TIMES_HEADER}\"");
    }
    let mut times = Vec::new();
    for (number, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split('\t').collect();
        let context = || format!("{source}:{}: \"{line}\"", number + 2);
        if fields.len() != 7 {
            bail!("{} has {} fields where 7 are expected", context(), fields.len());
        }
        times.push(Time {
            cell: fields[0].to_string(),
            corner: fields[1].to_string(),
            decks: fields[2].parse().with_context(context)?,
            jobs: fields[3].parse().with_context(context)?,
            ngspice: fields[4].parse().with_context(context)?,
            transient: fields[5].parse().with_context(context)?,
            load: fields[6].parse().with_context(context)?,
        });
    }
    if times.is_empty() {
        bail!("{source} holds no cell");
    }
    Ok(times)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CSV: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps
sky130_fd_sc_hdll__a21oi_2,A1-Y@A2&!B1,combinational,cell_fall,0 0,33.49,41.9052
sky130_fd_sc_hdll__a21oi_2,A1-Y@A2&!B1,combinational,cell_fall,0 1,50,40
sky130_fd_sc_hdll__a21oi_2,A1-Y@A2&!B1,combinational,cell_rise,0 0,90,100
";

    #[test]
    fn errors_by_hand() {
        let rows = read_reference(CSV, "t.csv").unwrap();
        // (33.49 - 41.9052) / 41.9052 = -20.08%, (50 - 40) / 40 = +25%
        assert!((error_percent(&rows[0]).unwrap() + 20.0817).abs() < 1e-3);
        assert!((error_percent(&rows[1]).unwrap() - 25.0).abs() < 1e-12);
        let summaries = summarise(&rows).unwrap();
        let fall = summaries.iter().find(|s| s.table == "cell_fall").unwrap();
        assert!((fall.median_abs - 22.5408).abs() < 1e-3);
        assert!((fall.worst - 25.0).abs() < 1e-12);
        assert!((fall.worst_ps - 10.0).abs() < 1e-12);
        let all = summaries.iter().find(|s| s.table == "all").unwrap();
        assert_eq!(all.count, 3);
        assert!((all.median_abs - 20.0817).abs() < 1e-3);
    }

    #[test]
    fn worst_keeps_its_sign_in_both_orders() {
        let a = Reference { cell: "c".into(), arc: "a".into(), timing_type: "combinational".into(), table: "t".into(), own_ps: 70.0, kit_ps: 100.0 };
        let b = Reference { own_ps: 120.0, ..a.clone() };
        for rows in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let summaries = summarise(&rows).unwrap();
            assert!((summaries[0].worst + 30.0).abs() < 1e-12);
            assert!((summaries[0].worst_ps + 30.0).abs() < 1e-12);
        }
    }

    #[test]
    fn histogram_edges() {
        let bins = histogram(&[-50.1, -50.0, 49.9, 50.0, 0.0]);
        assert_eq!(bins.first().unwrap().1, 1);
        assert_eq!(bins[1].1, 1);
        assert_eq!(bins[6].1, 1);
        assert_eq!(bins[10].1, 1);
        assert_eq!(bins.last().unwrap().1, 1);
    }

    #[test]
    fn notes_near_the_top() {
        let signoff = std::env::temp_dir().join(format!("kiln-report-{}", std::process::id()));
        std::fs::create_dir_all(signoff.join("models")).unwrap();
        std::fs::write(signoff.join("models/reference.tt_025C_1v80.csv"), CSV).unwrap();
        let corners = ["tt_025C_1v80".to_string()];
        let note = "sky130_fd_sc_hd__nand2_8 stands in for sky130_fd_sc_hd__nand2_6, which the kit lacks (nearest drive strength of nand2)";
        let times = read_times(TIMES, "times").unwrap();
        let report = |notes: &[String]| kit_report(Path::new("hd.toml"), "kiln_hd", &signoff, &corners, "run", notes, &times, &[], &[]).unwrap();
        let with_note = report(&[note.to_string()]);
        let without = report(&[]);
        std::fs::remove_dir_all(&signoff).unwrap();

        let notes_at = with_note.find("## Notes\n\n").expect("no Notes section");
        assert!(notes_at < with_note.find("## tt_025C_1v80").unwrap());
        assert!(with_note.contains(&format!("- {note}\n")));
        assert!(!without.contains("## Notes"));
    }

    const TIMES: &str = "cell\tcorner\tdecks\tjobs\tngspice_s\ttransient_s\tload_s\nsky130_fd_sc_hd__a21oi_2\ttt_025C_1v80\t7\t8568\t233.0\t175.0\t21.4\n";

    #[test]
    fn cells_arcs_and_seconds() {
        let signoff = std::env::temp_dir().join(format!("kiln-report-cells-{}", std::process::id()));
        std::fs::create_dir_all(signoff.join("models")).unwrap();
        let unconditioned = CSV.lines().nth(1).unwrap().replacen("A1-Y@A2&!B1", "A1-Y", 1);
        std::fs::write(signoff.join("models/reference.tt_025C_1v80.csv"), format!("{CSV}{unconditioned}\n")).unwrap();
        let times = read_times(TIMES, "times").unwrap();
        let text = kit_report(Path::new("hd.toml"), "kiln_hd", &signoff, &["tt_025C_1v80".to_string()], "run", &[], &times, &[], &[]).unwrap();
        std::fs::remove_dir_all(&signoff).unwrap();
        assert!(text.contains("By cell, each timing type apart:"), "{text}");
        assert!(text.contains("- sky130_fd_sc_hdll__a21oi_2: A1-Y@A2&!B1, A1-Y (no when: the slowest state of each sense)\n"), "{text}");
        // 233 s at 75% in transient analysis
        assert!(text.contains("| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 7 | 8568 | 233 s | 75% |"), "{text}");
    }

    #[test]
    fn garbled_times_fail() {
        assert!(read_times("", "t").is_err());
        assert!(read_times(TIMES_HEADER, "t").is_err());
        assert!(read_times(&TIMES.replace("233.0", "23x"), "t").is_err());
        assert!(read_times(&TIMES.replace("\t175.0", ""), "t").is_err());
        assert_eq!(read_times(TIMES, "t").unwrap()[0].jobs, 8568);
    }

    #[test]
    fn garbled_reference_fails() {
        assert!(read_reference("", "t").is_err());
        assert!(read_reference("cell,arc\n", "t").is_err());
        assert!(read_reference(&CSV.replace("33.49", "3x.49"), "t").is_err());
        assert!(read_reference(&CSV.replace(",41.9052", ""), "t").is_err());
        assert!(read_reference(CSV.lines().next().unwrap(), "t").is_err());
        assert!(read_reference(&CSV.replacen(",combinational,", ",,", 1), "t").is_err());
        let zero = read_reference(&CSV.replace("41.9052", "0"), "t").unwrap();
        assert!(summarise(&zero).is_err());
    }

    // every entry of the three-state cell differs, so that a row put under the wrong timing type shows
    const THREE_STATE_CSV: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps
test_ebufn,A-Z@!TE_B,combinational,cell_rise,0 0,90,100
test_ebufn,A-Z@!TE_B,combinational,cell_rise,0 1,180,200
test_ebufn,TE_B-Z,three_state_enable,cell_rise,0 0,60,100
test_ebufn,TE_B-Z,three_state_enable,cell_fall,0 0,130,100
test_inv,A-Y,combinational,cell_fall,0 0,98,100
test_inv,A-Y,combinational,cell_fall,0 1,103,100
test_inv,A-Y,combinational,cell_fall,1 0,104,100
";

    fn report_of(csv: &str, three_state: &[String], disable: &[Disable]) -> String {
        static CALLS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let call = CALLS.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let signoff = std::env::temp_dir().join(format!("kiln-report-types-{}-{call}", std::process::id()));
        std::fs::create_dir_all(signoff.join("models")).unwrap();
        std::fs::write(signoff.join("models/reference.tt_025C_1v80.csv"), csv).unwrap();
        let times = read_times(TIMES, "times").unwrap();
        let text = kit_report(Path::new("t.toml"), "kiln_t", &signoff, &["tt_025C_1v80".to_string()], "run", &[], &times, three_state, disable);
        std::fs::remove_dir_all(&signoff).unwrap();
        text.unwrap()
    }

    #[test]
    fn timing_types_apart() {
        let text = report_of(THREE_STATE_CSV, &["test_ebufn".to_string()], &[]);
        // combinational: -10% and -10%; enable: -40% and +30%; every type: 10, 10, 30, 40
        assert!(text.contains("| test_ebufn | combinational | cell_rise | 2 | 10.0% | -10.0% | -10.0% | -20.0 ps |\n"), "{text}");
        assert!(text.contains("| test_ebufn | three_state_enable | cell_rise | 1 | 40.0% | -40.0% | -40.0% | -40.0 ps |\n"), "{text}");
        assert!(text.contains("| test_ebufn | three_state_enable | cell_fall | 1 | 30.0% | +30.0% | +30.0% | +30.0 ps |\n"), "{text}");
        assert!(text.contains("| test_ebufn | three_state_enable | all | 2 | 35.0% | -5.0% | -40.0% | -40.0 ps |\n"), "{text}");
        assert!(text.contains("| test_ebufn | every | all | 4 | 20.0% | -10.0% | -40.0% | -40.0 ps |\n"), "{text}");
        assert!(text.contains("| test_inv | combinational | all | 3 | 3.0% | +3.0% | +4.0% | +4.0 ps |\n"), "{text}");
        assert!(!text.contains("| test_inv | every |"), "{text}");
        assert!(text.contains("- test_ebufn: A-Z@!TE_B, TE_B-Z (three_state_enable)\n"), "{text}");
        assert!(!text.contains("hold no enable rows"), "{text}");

        // sizes 10 10 40 30 2 3 4: median 10; without test_ebufn 2 3 4: median 3
        assert!(text.contains("| every cell | 7 | 10.0% |\n"), "{text}");
        assert!(text.contains("| without test_ebufn | 3 | 3.0% |\n"), "{text}");
        assert!(text.contains("## Three-state disable against the kit"), "{text}");
    }

    #[test]
    fn no_enable_rows_is_said() {
        let csv: String = THREE_STATE_CSV.lines().filter(|line| !line.contains("three_state_enable")).map(|line| format!("{line}\n")).collect();
        let text = report_of(&csv, &["test_ebufn".to_string(), "test_missing".to_string()], &[]);
        assert!(text.contains("hold no enable rows of test_ebufn (only combinational)"), "{text}");
        assert!(text.contains("hold no entry of test_missing."), "{text}");
        assert!(!text.contains("| test_ebufn | every |"), "{text}");

        // without any three-state cell the library is reported as before
        let plain = report_of(&csv, &[], &[]);
        assert!(!plain.contains("without"), "{plain}");
        assert!(!plain.contains("Three-state disable"), "{plain}");
    }

    const DISABLE_KIT: &str = include_str!("../tests/cases/report/disable_kit.lib");
    const DISABLE_OWN: &str = include_str!("../tests/cases/report/disable_own.lib");

    fn compared(disable: &Disable) -> (&str, &[Summary]) {
        match &disable.outcome {
            Outcome::Compared { arc, summaries, .. } => (arc, summaries),
            Outcome::LeftOut(reasons) => panic!("left out: {reasons:?}"),
        }
    }

    #[test]
    fn disable_lookup_off_the_grid() {
        // Kiln's grid: slews 0.02 0.2 0.8, loads 0.004 0.104. The kit's first load 0.009 is 0.05 of the
        // load interval; slew 0.11 is halfway through the first interval and 0.65 three quarters of the last.
        let own = disable_tables(DISABLE_OWN, "test_ebufn", "Z").unwrap().unwrap();
        let kit = disable_tables(DISABLE_KIT, "test_ebufn", "Z").unwrap().unwrap();
        let rise = disable_entries("test_ebufn", "TE_B-Z", "cell_rise", own.rise.as_ref().unwrap(), kit.rise.as_ref().unwrap());
        // 0.5 (30 0.95 + 31 0.05) + 0.5 (50 0.95 + 53 0.05) = 40.10; 0.25 (50.15) + 0.75 (90 0.95 + 96 0.05) = 80.2625
        assert!((rise[0].own_ps - 40.10).abs() < 1e-9, "{rise:?}");
        assert!((rise[1].own_ps - 80.2625).abs() < 1e-9, "{rise:?}");
        // the kit's entries at its first load, not at its second
        assert_eq!((rise[0].kit_ps, rise[1].kit_ps), (50.0, 80.0));
        let fall = disable_entries("test_ebufn", "TE_B-Z", "cell_fall", own.fall.as_ref().unwrap(), kit.fall.as_ref().unwrap());
        // 0.5 (40.1 + 35.95) = 38.025; 0.25 (35.95) + 0.75 (20 0.95 + 17 0.05) = 23.875
        assert!((fall[0].own_ps - 38.025).abs() < 1e-9, "{fall:?}");
        assert!((fall[1].own_ps - 23.875).abs() < 1e-9, "{fall:?}");
        assert_eq!((fall[0].kit_ps, fall[1].kit_ps), (38.0, 25.0));
    }

    #[test]
    fn disable_worst_in_both_orders() {
        // rise: -19.8% then +0.33%, so the worst comes first; fall: +0.07% then -4.5%, so it comes last
        let result = compare_disable("test_ebufn", "Z", "tt_025C_1v80", DISABLE_OWN, DISABLE_KIT, "").unwrap();
        let (arc, summaries) = compared(&result);
        assert_eq!(arc, "TE_B-Z");
        let [rise, fall] = summaries else { panic!("{summaries:?}") };
        assert_eq!((rise.table.as_str(), rise.count, fall.table.as_str(), fall.count), ("cell_rise", 2, "cell_fall", 2));
        assert!((rise.worst + 19.8).abs() < 1e-9 && (rise.worst_ps + 9.9).abs() < 1e-9, "{rise:?}");
        assert!((fall.worst + 4.5).abs() < 1e-9 && (fall.worst_ps + 1.125).abs() < 1e-9, "{fall:?}");

        // the kit's rise entries changed to put a positive worst last: +0.25% then +25.4%
        let kit = DISABLE_KIT.replacen("\"0.050, 0.0505\", \"0.080, 0.0812\"", "\"0.040, 0.0505\", \"0.064, 0.0812\"", 1);
        assert_ne!(kit, DISABLE_KIT);
        let result = compare_disable("test_ebufn", "Z", "tt_025C_1v80", DISABLE_OWN, &kit, "").unwrap();
        let rise = &compared(&result).1[0];
        assert!((rise.worst - 100.0 * (80.2625 - 64.0) / 64.0).abs() < 1e-9, "{rise:?}");
        assert!((rise.worst_ps - 16.2625).abs() < 1e-9, "{rise:?}");
    }

    #[test]
    fn disable_groups_of_each_edge() {
        let own = DISABLE_OWN.replace("cell (\"test_ebufn\")", "cell (\"test_ebufn_split\")");
        let one = compare_disable("test_ebufn", "Z", "tt_025C_1v80", DISABLE_OWN, DISABLE_KIT, "").unwrap();
        let split = compare_disable("test_ebufn_split", "Z", "tt_025C_1v80", &own, DISABLE_KIT, "").unwrap();
        for (a, b) in compared(&one).1.iter().zip(compared(&split).1) {
            assert_eq!((a.count, a.worst, a.worst_ps, a.median_abs), (b.count, b.worst, b.worst_ps, b.median_abs));
        }
    }

    #[test]
    fn disable_left_out_stands_on_the_miss_list() {
        let own = DISABLE_OWN.replace("timing_type : \"three_state_disable\";", "timing_type : \"combinational\";");
        assert_ne!(own, DISABLE_OWN);
        let miss = "test_ebufn  TE_B->Z:three_state_disable  tt_025C_1v80  cell_fall between grid points: interpolation off by 7.1% and 2.19 ps\n";
        let result = compare_disable("test_ebufn", "Z", "tt_025C_1v80", &own, DISABLE_KIT, miss).unwrap();
        let Outcome::LeftOut(reasons) = &result.outcome else { panic!("{result:?}") };
        assert_eq!(reasons, &["cell_fall between grid points: interpolation off by 7.1% and 2.19 ps"]);
        let text = report_of(THREE_STATE_CSV, &["test_ebufn".to_string()], &[result]);
        assert!(text.contains("No disable table was compared."), "{text}");
        assert!(text.contains("Kiln left the disable arc of test_ebufn out of its tt_025C_1v80 file"), "{text}");

        // no miss, or a miss at another corner or of another arc, leaves it unexplained
        for misses in ["", &miss.replace("tt_025C_1v80", "ss_n40C_1v44"), &miss.replace("three_state_disable", "three_state_enable")] {
            assert!(compare_disable("test_ebufn", "Z", "tt_025C_1v80", &own, DISABLE_KIT, misses).is_err(), "{misses}");
        }
    }

    #[test]
    fn one_edge_left_out() {
        // Kiln's form: a three_state_disable_rise group alone, its 1 to off edge on the miss list
        let start = DISABLE_OWN.find("cell_fall (").unwrap();
        let end = start + DISABLE_OWN[start..].find("}").unwrap() + 1;
        let own = format!("{}{}", &DISABLE_OWN[..start], &DISABLE_OWN[end..]).replace("\"three_state_disable\"", "\"three_state_disable_rise\"");
        assert!(!own.contains("cell_fall (") && own.contains("three_state_disable_rise"), "{own}");
        let miss = "test_ebufn  TE_B->Z:three_state_disable_fall  tt_025C_1v80  cell_fall between grid points: interpolation off by 13.8% and 7.70 ps\n";
        let result = compare_disable("test_ebufn", "Z", "tt_025C_1v80", &own, DISABLE_KIT, miss).unwrap();
        let Outcome::Compared { summaries, left_out, .. } = &result.outcome else { panic!("{result:?}") };
        assert_eq!(summaries.len(), 1);
        assert_eq!(summaries[0].table, "cell_rise");
        assert_eq!(left_out, &[("cell_fall".to_string(), vec!["cell_fall between grid points: interpolation off by 13.8% and 7.70 ps".to_string()])]);
        let text = report_of(THREE_STATE_CSV, &["test_ebufn".to_string()], &[result]);
        assert!(text.contains("Kiln left the disable cell_fall of test_ebufn out of its tt_025C_1v80 file"), "{text}");
        // a miss of the rise edge does not explain the fall
        let other = miss.replace("disable_fall", "disable_rise");
        assert!(compare_disable("test_ebufn", "Z", "tt_025C_1v80", &own, DISABLE_KIT, &other).is_err());
    }

    #[test]
    fn disable_missing_or_garbled_fails() {
        let run = |own: &str, kit: &str| compare_disable("test_ebufn", "Z", "tt_025C_1v80", own, kit, "");
        assert!(run(DISABLE_OWN, DISABLE_KIT).is_ok());

        // a table left out of either file
        let no_fall = |text: &str, values: &str| {
            let start = text.find("cell_fall (").unwrap();
            let end = start + text[start..].find(values).unwrap() + values.len();
            let cut = format!("{}{}", &text[..start], &text[end..]);
            assert_eq!(cut.matches("cell_fall (").count() + 1, text.matches("cell_fall (").count(), "{cut}");
            cut
        };
        assert!(run(DISABLE_OWN, &no_fall(DISABLE_KIT, "0.025, 0.0247\");\n                }")).is_err());
        assert!(run(&no_fall(DISABLE_OWN, "0.020, 0.017\");\n                }"), DISABLE_KIT).is_err());
        let split_own = DISABLE_OWN.replace("\"test_ebufn\"", "\"test_ebufn_split\"");
        let split_kit = DISABLE_KIT.replacen("timing_type : \"three_state_disable_fall\";", "timing_type : \"combinational\";", 1);
        assert!(compare_disable("test_ebufn_split", "Z", "tt_025C_1v80", &split_own, &split_kit, "").is_err());

        // a kit with no disable group, a cell or pin not there
        let kit = DISABLE_KIT.replacen("timing_type : \"three_state_disable\";", "timing_type : \"combinational\";", 1);
        assert!(run(DISABLE_OWN, &kit).is_err());
        assert!(compare_disable("test_ebufn_2", "Z", "tt_025C_1v80", DISABLE_OWN, DISABLE_KIT, "").is_err());
        assert!(compare_disable("test_ebufn", "Y", "tt_025C_1v80", DISABLE_OWN, DISABLE_KIT, "").is_err());

        // garbled entries
        for (text, number, garbled) in [(DISABLE_KIT, "0.038, 0.0383", "0.03x8, 0.0383"), (DISABLE_OWN, "0.036, 0.035", "0.036, 0.0.35")] {
            let bad = text.replacen(number, garbled, 1);
            assert_ne!(bad, text);
            let result = if text == DISABLE_KIT { run(DISABLE_OWN, &bad) } else { run(&bad, DISABLE_KIT) };
            assert!(result.is_err(), "{garbled} was read");
        }
        let short = DISABLE_KIT.replacen("\"0.038, 0.0383\", \"0.025, 0.0247\"", "\"0.038, 0.0383\", \"0.025\"", 1);
        assert!(run(DISABLE_OWN, &short).is_err());
    }

    #[test]
    fn disable_files_must_exist() {
        let folder = std::env::temp_dir().join(format!("kiln-report-disable-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let (own, kit) = (folder.join("own.lib"), folder.join("kit.lib"));
        std::fs::write(&own, DISABLE_OWN).unwrap();
        std::fs::write(&kit, DISABLE_KIT).unwrap();
        let run = |own: &Path, kit: &Path| compare_disable_files("test_ebufn", "Z", "tt_025C_1v80", own, kit, "");
        let found = run(&own, &kit);
        let no_kit = run(&own, &folder.join("nokit.lib"));
        let no_own = run(&folder.join("none.lib"), &kit);
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(found.is_ok(), "{found:?}");
        assert!(no_kit.is_err());
        assert!(no_own.is_err());
    }
}
