// stub until the ranges branch lands
use anyhow::{Result, bail};

pub struct ListedMiss {
    pub cell: String,
    pub corner: String,
    pub arc: String,
    pub reason: String,
}

pub fn listed_misses(text: &str, source: &str) -> Result<Vec<ListedMiss>> {
    let mut found = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let Some(rest) = line.strip_prefix("kiln:miss:") else { continue };
        let (key, reason) = rest.split_once(char::is_whitespace).unwrap_or((rest, ""));
        let parts: Vec<&str> = key.splitn(3, '/').collect();
        let [cell, corner, arc] = parts.as_slice() else { bail!("{source}:{}: garbled", number + 1) };
        found.push(ListedMiss { cell: cell.to_string(), corner: corner.to_string(), arc: arc.replace('@', " when "), reason: reason.trim().to_string() });
    }
    Ok(found)
}
