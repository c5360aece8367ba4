// Listed misses in the list of unmet figures

use anyhow::{Result, bail};

const PREFIX: &str = "kiln:miss:";
const INVERSION: &str = "kiln:inversion:";

#[derive(Debug, Clone, PartialEq)]
pub struct ListedMiss {
    pub cell: String,
    pub corner: String,
    /// the arc's label, with " when " in place of the key's "@"
    pub arc: String,
    pub reason: String,
}

/// An arc edge whose inversion is not confirmed, listed by `kiln:inversion:CELL/ARC/EDGE`.
#[derive(Debug, Clone, PartialEq)]
pub struct ListedInversion {
    pub cell: String,
    /// the arc's label, with " when " in place of the key's "@"
    pub arc: String,
    /// cell_rise or cell_fall
    pub edge: String,
    pub reason: String,
}

/// Every row under `prefix` whose key has three parts after it, each with its reason.
fn rows(text: &str, source: &str, prefix: &str, shape: &str) -> Result<Vec<([String; 3], String)>> {
    let mut found = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let Some(name) = key.strip_prefix(prefix) else { continue };
        let number = index + 1;

        let parts: Vec<&str> = name.split('/').collect();
        let [first, second, third] = parts.as_slice() else {
            bail!("{source}:{number}: the key {key} is not {prefix}{shape}");
        };
        if [first, second, third].iter().any(|part| part.is_empty()) {
            bail!("{source}:{number}: the key {key} has an empty part");
        }
        let reason = reason.trim();
        if reason.is_empty() {
            bail!("{source}:{number}: the row of {key} gives no reason");
        }
        found.push(([first.to_string(), second.to_string(), third.to_string()], reason.to_string()));
    }
    Ok(found)
}

fn label(key_part: &str) -> String {
    key_part.split('@').collect::<Vec<_>>().join(" when ")
}

/// Every `kiln:miss:CELL/CORNER/ARC  reason` row of a list; rows under other keys are passed over.
pub fn listed_misses(text: &str, source: &str) -> Result<Vec<ListedMiss>> {
    Ok(rows(text, source, PREFIX, "CELL/CORNER/ARC")?
        .into_iter()
        .map(|([cell, corner, arc], reason)| ListedMiss { cell, corner, arc: label(&arc), reason })
        .collect())
}

/// Every `kiln:inversion:CELL/ARC/EDGE  reason` row of a list.
pub fn listed_inversions(text: &str, source: &str) -> Result<Vec<ListedInversion>> {
    let mut found = Vec::new();
    for ([cell, arc, edge], reason) in rows(text, source, INVERSION, "CELL/ARC/EDGE")? {
        if edge != "cell_rise" && edge != "cell_fall" {
            bail!("{source}: the inversion row of {cell} {arc} names the edge {edge}, which is not cell_rise or cell_fall");
        }
        found.push(ListedInversion { cell, arc: label(&arc), edge, reason });
    }
    Ok(found)
}

/// The key of an arc edge's inversion row.
pub fn inversion_key(cell: &str, arc: &str, edge: &str) -> String {
    format!("{INVERSION}{cell}/{}/{edge}", arc.replace(" when ", "@"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn miss(cell: &str, corner: &str, arc: &str, reason: &str) -> ListedMiss {
        ListedMiss { cell: cell.into(), corner: corner.into(), arc: arc.into(), reason: reason.into() }
    }

    #[test]
    fn rows_of_both_key_shapes() {
        let text = "\
kiln:paths                          the timed-path check is not built yet
kiln:miss:sky130_fd_sc_hd__nand2_1/tt_n20C_1v30/A->Y@B  left out of the fitted corner: rise_transition off by 5.0%
hd-full:arcs:sky130_fd_sc_hd__ebufn_2/*  tool: not a miss row

  kiln:miss:sky130_fd_sc_hd__inv_1/tt_100C_1v80/A->Y:negative_unate\tleft out, two words
kiln:miss:sky130_fd_sc_hdll__a21oi_2/ss_n40C_1v44/B1->Y@!A1&A2 one space
";
        let misses = listed_misses(text, "pending").unwrap();
        assert_eq!(
            misses,
            [
                miss("sky130_fd_sc_hd__nand2_1", "tt_n20C_1v30", "A->Y when B", "left out of the fitted corner: rise_transition off by 5.0%"),
                miss("sky130_fd_sc_hd__inv_1", "tt_100C_1v80", "A->Y:negative_unate", "left out, two words"),
                miss("sky130_fd_sc_hdll__a21oi_2", "ss_n40C_1v44", "B1->Y when !A1&A2", "one space"),
            ]
        );
        assert!(listed_misses("", "pending").unwrap().is_empty());
    }

    #[test]
    fn garbled_key_names_source_and_line() {
        for key in [
            "kiln:miss:sky130_fd_sc_hd__inv_1/tt_100C_1v80",
            "kiln:miss:sky130_fd_sc_hd__inv_1/tt_100C_1v80/A->Y/extra",
            "kiln:miss:sky130_fd_sc_hd__inv_1//A->Y",
            "kiln:miss:/tt_100C_1v80/A->Y",
            "kiln:miss:sky130_fd_sc_hd__inv_1/tt_100C_1v80/",
        ] {
            let text = format!("kiln:paths  not built yet\n{key}  a reason\n");
            let message = listed_misses(&text, "signoff/pending").unwrap_err().to_string();
            assert!(message.starts_with("signoff/pending:2:"), "{message}");
            assert!(message.contains(key), "{message}");
        }
    }

    #[test]
    fn row_without_reason_fails() {
        for row in ["kiln:miss:sky130_fd_sc_hd__inv_1/tt_100C_1v80/A->Y:negative_unate", "kiln:miss:sky130_fd_sc_hd__inv_1/tt_100C_1v80/A->Y:negative_unate   \t"] {
            let text = format!("kiln:miss:sky130_fd_sc_hd__nand2_1/tt_n20C_1v30/A->Y@B  reason\n{row}\n");
            let message = listed_misses(&text, "pending").unwrap_err().to_string();
            assert!(message.starts_with("pending:2:") && message.contains("no reason"), "{message}");
        }
    }

    #[test]
    fn project_list_reads() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
        let text = std::fs::read_to_string(&path).unwrap();
        let misses = listed_misses(&text, "signoff/pending").unwrap();
        let rows = text.lines().filter(|line| line.starts_with("kiln:miss:")).count();
        assert_eq!(misses.len(), rows);
        assert!(misses.iter().all(|miss| !miss.arc.contains('@') && miss.cell.starts_with("sky130_fd_sc_")));
    }

    #[test]
    fn inversion_rows() {
        let text = "\
kiln:inversion                      the study is not built yet
kiln:inversion:sky130_fd_sc_hd__nand2_1/A->Y@B/cell_fall  confirmation failed: slopes -0.012 and -0.003 ps/C
kiln:miss:sky130_fd_sc_hd__nand2_1/tt_n20C_1v30/A->Y@B  not an inversion row
";
        let rows = listed_inversions(text, "list").unwrap();
        assert_eq!(rows.len(), 1);
        assert_eq!((rows[0].arc.as_str(), rows[0].edge.as_str()), ("A->Y when B", "cell_fall"));
        assert_eq!(inversion_key("sky130_fd_sc_hd__nand2_1", "A->Y when B", "cell_fall"), "kiln:inversion:sky130_fd_sc_hd__nand2_1/A->Y@B/cell_fall");
        assert!(listed_inversions("kiln:inversion:c/A->Y/cell_slew  reason\n", "list").unwrap_err().to_string().contains("cell_slew"));
        assert!(listed_inversions("kiln:inversion:c/A->Y  reason\n", "list").unwrap_err().to_string().contains("CELL/ARC/EDGE"));
        assert!(listed_inversions("kiln:inversion:c/A->Y/cell_rise\n", "list").unwrap_err().to_string().contains("no reason"));
    }
}
