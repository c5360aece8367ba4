// Reports: Kiln's tables against the kit's, from signoff's reference CSV

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// One row of signoff's reference.CORNER.csv.
#[derive(Debug, Clone, PartialEq)]
pub struct Reference {
    pub cell: String,
    pub arc: String,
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

/// The kit report of one library: every corner that signoff wrote a reference CSV for.
pub fn kit_report(config: &Path, library: &str, signoff: &Path, corners: &[String], run: &str, notes: &[String], times: &[Time]) -> Result<String> {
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
            let _ = writeln!(
                out,
                "| {} | {} | {:.1}% | {:+.1}% | {:+.1}% | {:+.1} ps |",
                summary.table, summary.count, summary.median_abs, summary.bias, summary.worst, summary.worst_ps
            );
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
        cells.dedup();
        cells.sort();
        cells.dedup();
        let _ = writeln!(out, "By cell:\n");
        let _ = writeln!(out, "| cell | table | entries | median of the error's size | median error | worst error | worst difference |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|");
        let mut compared = Vec::new();
        for cell in &cells {
            let own: Vec<Reference> = rows.iter().filter(|row| row.cell == *cell).cloned().collect();
            for summary in summarise(&own)? {
                let _ = writeln!(
                    out,
                    "| {cell} | {} | {} | {:.1}% | {:+.1}% | {:+.1}% | {:+.1} ps |",
                    summary.table, summary.count, summary.median_abs, summary.bias, summary.worst, summary.worst_ps
                );
            }
            let mut arcs: Vec<String> = Vec::new();
            for row in &own {
                let states = own.iter().any(|other| other.arc.starts_with(&format!("{}@", row.arc)));
                let arc = match (row.arc.contains('@'), states) {
                    (true, _) => row.arc.clone(),
                    (false, true) => format!("{} (no when: the slowest state of each sense)", row.arc),
                    (false, false) => row.arc.clone(),
                };
                if !arcs.contains(&arc) {
                    arcs.push(arc);
                }
            }
            compared.push(format!("- {cell}: {}", arcs.join(", ")));
        }
        let _ = writeln!(out, "\nArcs compared with the kit's tables:\n");
        for line in compared {
            let _ = writeln!(out, "{line}");
        }
        let _ = writeln!(out);
    }

    let _ = writeln!(out, "## ngspice seconds\n");
    let _ = writeln!(out, "Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`.\n");
    let _ = writeln!(out, "| cell | corner | decks | jobs | ngspice | transient analysis |");
    let _ = writeln!(out, "|---|---|---|---|---|---|");
    for time in times {
        let share = if time.ngspice > 0.0 { 100.0 * time.transient / time.ngspice } else { 0.0 };
        let _ = writeln!(out, "| {} | {} | {} | {} | {:.0} s | {share:.0}% |", time.cell, time.corner, time.decks, time.jobs, time.ngspice);
    }
    let total: f64 = times.iter().map(|t| t.ngspice).sum();
    let _ = writeln!(out, "| all | | {} | {} | {total:.0} s | |", times.iter().map(|t| t.decks).sum::<usize>(), times.iter().map(|t| t.jobs).sum::<usize>());
    Ok(out)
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
}

pub const TIMES_HEADER: &str = "cell\tcorner\tdecks\tjobs\tngspice_s\ttransient_s";

pub fn read_times(text: &str, source: &str) -> Result<Vec<Time>> {
    let mut lines = text.lines();
    if lines.next().map(str::trim) != Some(TIMES_HEADER) {
        bail!("{source}: the first line is not \"{TIMES_HEADER}\"");
    }
    let mut times = Vec::new();
    for (number, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split('\t').collect();
        let context = || format!("{source}:{}: \"{line}\"", number + 2);
        if fields.len() != 6 {
            bail!("{} has {} fields where 6 are expected", context(), fields.len());
        }
        times.push(Time {
            cell: fields[0].to_string(),
            corner: fields[1].to_string(),
            decks: fields[2].parse().with_context(context)?,
            jobs: fields[3].parse().with_context(context)?,
            ngspice: fields[4].parse().with_context(context)?,
            transient: fields[5].parse().with_context(context)?,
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
        let a = Reference { cell: "c".into(), arc: "a".into(), table: "t".into(), own_ps: 70.0, kit_ps: 100.0 };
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
        let report = |notes: &[String]| kit_report(Path::new("hd.toml"), "kiln_hd", &signoff, &corners, "run", notes, &times).unwrap();
        let with_note = report(&[note.to_string()]);
        let without = report(&[]);
        std::fs::remove_dir_all(&signoff).unwrap();

        let notes_at = with_note.find("## Notes\n\n").expect("no Notes section");
        assert!(notes_at < with_note.find("## tt_025C_1v80").unwrap());
        assert!(with_note.contains(&format!("- {note}\n")));
        assert!(!without.contains("## Notes"));
    }

    const TIMES: &str = "cell\tcorner\tdecks\tjobs\tngspice_s\ttransient_s\nsky130_fd_sc_hd__a21oi_2\ttt_025C_1v80\t7\t8568\t233.0\t175.0\n";

    #[test]
    fn cells_arcs_and_seconds() {
        let signoff = std::env::temp_dir().join(format!("kiln-report-cells-{}", std::process::id()));
        std::fs::create_dir_all(signoff.join("models")).unwrap();
        let unconditioned = CSV.lines().nth(1).unwrap().replacen("A1-Y@A2&!B1", "A1-Y", 1);
        std::fs::write(signoff.join("models/reference.tt_025C_1v80.csv"), format!("{CSV}{unconditioned}\n")).unwrap();
        let times = read_times(TIMES, "times").unwrap();
        let text = kit_report(Path::new("hd.toml"), "kiln_hd", &signoff, &["tt_025C_1v80".to_string()], "run", &[], &times).unwrap();
        std::fs::remove_dir_all(&signoff).unwrap();
        assert!(text.contains("By cell:"), "{text}");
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
        let zero = read_reference(&CSV.replace("41.9052", "0"), "t").unwrap();
        assert!(summarise(&zero).is_err());
    }
}
