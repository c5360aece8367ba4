// stub until the ranges branch lands
use anyhow::{Result, bail};

pub const EXTRA_SLEWS: [f64; 2] = [2.5, 3.5];
pub const RANGE_CAP: f64 = 5.0;

pub fn extended_slews(kit: &[f64], slew_corner: &[f64]) -> Vec<f64> {
    let mut slews = kit.to_vec();
    let last = *kit.last().unwrap_or(&0.0);
    for &slew in slew_corner.iter().filter(|&&s| s > last * (1.0 + 1e-9)) {
        crate::table::insert_sorted(&mut slews, slew);
    }
    for slew in EXTRA_SLEWS {
        crate::table::insert_sorted(&mut slews, slew);
    }
    slews
}

pub fn slowdown(ratios: &[(String, f64, f64)]) -> Result<f64> {
    let mut best: Option<f64> = None;
    for (label, fitted, header) in ratios {
        if !(fitted.is_finite() && header.is_finite() && *fitted > 0.0 && *header > 0.0) {
            bail!("{label}: transition {fitted} fitted, {header} at the header corner");
        }
        best = Some(best.map_or(fitted / header, |b: f64| b.max(fitted / header)));
    }
    match best {
        Some(value) => Ok(value),
        None => bail!("no transition to compare"),
    }
}

pub fn fitted_range(header_end: f64, slowdown: f64, extended: &[f64]) -> Result<f64> {
    let product = header_end * slowdown;
    let capped = extended.iter().copied().filter(|&s| s <= RANGE_CAP * (1.0 + 1e-6)).fold(f64::NAN, f64::max);
    match extended.iter().copied().find(|&s| s >= product * (1.0 - 1e-9)) {
        Some(s) if s <= RANGE_CAP * (1.0 + 1e-6) => Ok(s),
        _ => Ok(capped),
    }
}

pub fn holds(range_end: f64, slew: f64) -> bool {
    slew <= range_end * (1.0 + 1e-9)
}
