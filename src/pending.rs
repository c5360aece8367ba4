// Listed misses in the list of unmet figures

use anyhow::{Result, bail};

const PREFIX: &str = "kiln:miss:";

#[derive(Debug, Clone, PartialEq)]
pub struct ListedMiss {
    pub cell: String,
    pub corner: String,
    /// the arc's label, with " when " in place of the key's "@"
    pub arc: String,
    pub reason: String,
}

/// Every `kiln:miss:CELL/CORNER/ARC  reason` row of a list; rows under other keys are passed over.
pub fn listed_misses(text: &str, source: &str) -> Result<Vec<ListedMiss>> {
    let mut misses = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let Some(name) = key.strip_prefix(PREFIX) else { continue };
        let number = index + 1;

        let parts: Vec<&str> = name.split('/').collect();
        let [cell, corner, arc] = parts.as_slice() else {
            bail!("{source}:{number}: the key {key} is not {PREFIX}CELL/CORNER/ARC");
        };
        if [cell, corner, arc].iter().any(|part| part.is_empty()) {
            bail!("{source}:{number}: the key {key} has an empty part");
        }
        let reason = reason.trim();
        if reason.is_empty() {
            bail!("{source}:{number}: the row of {key} gives no reason");
        }

        misses.push(ListedMiss {
            cell: cell.to_string(),
            corner: corner.to_string(),
            arc: arc.split('@').collect::<Vec<_>>().join(" when "),
            reason: reason.to_string(),
        });
    }
    Ok(misses)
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
}
