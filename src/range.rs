// Slew ranges of the written tables, at shipped and fitted corners

use crate::table::insert_sorted;
use anyhow::{Result, bail};

/// Slews past the kit's grids on the extended header grid, ns
pub const EXTRA_SLEWS: [f64; 2] = [2.5, 3.5];

/// No range ends above this slew, ns
pub const RANGE_CAP: f64 = 5.0;

const RELATIVE: f64 = 1e-9;
const CAP_TOLERANCE: f64 = 1e-6;

/// The header corner's slews: the kit's own grid, the slew corner's slews past its end, and the extra slews.
pub fn extended_slews(kit: &[f64], slew_corner: &[f64]) -> Vec<f64> {
    let mut slews = Vec::new();
    for &slew in kit {
        insert_sorted(&mut slews, slew);
    }

    let last = kit.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    for &slew in slew_corner.iter().filter(|&&slew| slew > last * (1.0 + RELATIVE)) {
        insert_sorted(&mut slews, slew);
    }

    for slew in EXTRA_SLEWS {
        insert_sorted(&mut slews, slew);
    }
    slews
}

/// The largest ratio of fitted to header transition over (label, fitted, header) entries.
pub fn slowdown(ratios: &[(String, f64, f64)]) -> Result<f64> {
    if ratios.is_empty() {
        bail!("no transitions to take the slowdown from");
    }
    let mut largest = f64::NEG_INFINITY;
    for (label, fitted, header) in ratios {
        for (which, value) in [("fitted", fitted), ("header", header)] {
            if !(value.is_finite() && *value > 0.0) {
                bail!("{label}: the {which} transition {value} ns is not a positive number");
            }
        }
        largest = largest.max(fitted / header);
    }
    Ok(largest)
}

/// The end of a fitted corner's range: the header range times the slowdown, taken up to the next
/// slew of the extended grid and capped at 5 ns.
pub fn fitted_range(header_end: f64, slowdown: f64, extended: &[f64]) -> Result<f64> {
    for (name, value) in [("header range", header_end), ("slowdown", slowdown)] {
        if !(value.is_finite() && value > 0.0) {
            bail!("the {name} {value} is not a positive number");
        }
    }
    if let Some(bad) = extended.iter().find(|slew| !(slew.is_finite() && **slew > 0.0)) {
        bail!("the extended grid holds the slew {bad}, which is not a positive number");
    }

    // A grid can end a hair under 5 ns (some hdll tables end at 4.9999998), so the cap is the last slew at or below 5 ns and not 5 itself.
    let Some(cap) = extended.iter().copied().filter(|&slew| slew <= RANGE_CAP + CAP_TOLERANCE).reduce(f64::max) else {
        bail!("the extended grid has no slew at or below {RANGE_CAP} ns");
    };

    let wanted = header_end * slowdown;
    let next = extended.iter().copied().filter(|&slew| slew >= wanted * (1.0 - RELATIVE)).reduce(f64::min);
    Ok(match next {
        Some(slew) if slew <= RANGE_CAP + CAP_TOLERANCE => slew,
        _ => cap,
    })
}

/// Whether a slew lies inside a range that ends at `range_end`.
pub fn holds(range_end: f64, slew: f64) -> bool {
    slew <= range_end * (1.0 + RELATIVE)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Kit, KitCorner};

    /// The slews of a cell's delay grid at a corner of the hd kit.
    fn slews(corner: &KitCorner, cell: &str, pin: &str) -> Vec<f64> {
        corner.cells[cell].grids[pin].0.clone()
    }

    fn hd_corners(cell: &str) -> (KitCorner, KitCorner) {
        let kit = Kit::new("sky130_fd_sc_hd").unwrap();
        let cells = [cell.to_string()];
        (kit.corner("tt_025C_1v80", &cells).unwrap(), kit.corner("ss_n40C_1v44", &cells).unwrap())
    }

    #[test]
    fn hd_inv_1_at_tt_and_a_fitted_corner() {
        let cell = "sky130_fd_sc_hd__inv_1";
        let (tt, ss) = hd_corners(cell);
        let (kit, slew_corner) = (slews(&tt, cell, "Y"), slews(&ss, cell, "Y"));

        // at the header corner the range is the end of the kit's grid, which the header gives too
        let header_end = *kit.last().unwrap();
        assert_eq!(header_end, 1.5);
        assert_eq!(tt.default_max_transition, header_end);

        let extended = extended_slews(&kit, &slew_corner);
        let mut wanted = kit.clone();
        wanted.extend([1.77477, 2.5, 3.5, 5.0]);
        assert_eq!(extended, wanted);

        // tt_100C_1v80: a slowdown just under and just over the step to the next grid slew
        let step = 1.77477 / header_end;
        assert_eq!(fitted_range(header_end, step * (1.0 - 1e-6), &extended).unwrap(), 1.77477);
        assert_eq!(fitted_range(header_end, step * (1.0 + 1e-6), &extended).unwrap(), 2.5);

        // a product on a grid slew to within a part in a billion stays on it
        assert_eq!(fitted_range(header_end, step * (1.0 + 1e-10), &extended).unwrap(), 1.77477);

        // past 5 ns the range stays at 5
        assert_eq!(fitted_range(header_end, 3.0, &extended).unwrap(), 5.0);
        assert_eq!(fitted_range(header_end, 4.0, &extended).unwrap(), 5.0);
    }

    #[test]
    fn hd_buf_8_at_tt_and_a_fitted_corner() {
        let cell = "sky130_fd_sc_hd__buf_8";
        let (tt, ss) = hd_corners(cell);
        let (kit, slew_corner) = (slews(&tt, cell, "X"), slews(&ss, cell, "X"));

        // the kit's tt grid of buf_8 runs past the header's default_max_transition of 1.5 ns
        let header_end = *kit.last().unwrap();
        assert_eq!(header_end, 5.0);
        assert_eq!(tt.default_max_transition, 1.5);

        // 2.5 and 3.5 fall inside the kit's grid, and the ss grid adds nothing past 5 ns
        let extended = extended_slews(&kit, &slew_corner);
        assert_eq!(extended.len(), kit.len() + 2);
        assert_eq!(&extended[extended.len() - 4..], [1.77477, 2.5, 3.5, 5.0]);

        for slowdown in [1.0, 1.0 + 1e-9, 1.3] {
            assert_eq!(fitted_range(header_end, slowdown, &extended).unwrap(), 5.0, "{slowdown}");
        }
        assert_eq!(fitted_range(header_end, 0.7 * (1.0 - 1e-6), &extended).unwrap(), 3.5);
        assert_eq!(fitted_range(header_end, 0.7 * (1.0 + 1e-6), &extended).unwrap(), 5.0);
    }

    #[test]
    fn extended_slews_in_order_without_repeats() {
        // the slew corner's grid below the kit's last slew is not taken
        let extended = extended_slews(&[0.01, 0.1, 1.5], &[0.01, 0.2, 1.5 * (1.0 + 1e-10), 1.8, 2.5 * (1.0 + 1e-12), 4.0]);
        assert_eq!(extended, [0.01, 0.1, 1.5, 1.8, 2.5 * (1.0 + 1e-12), 3.5, 4.0]);
    }

    #[test]
    fn cap_is_the_last_slew_at_or_below_5_ns() {
        let hdll = [0.01, 0.5, 1.5, 1.7747698, 2.5, 3.5, 4.9999998];
        assert_eq!(fitted_range(1.5, 2.0, &hdll).unwrap(), 3.5);
        assert_eq!(fitted_range(1.5, 2.5, &hdll).unwrap(), 4.9999998);
        assert_eq!(fitted_range(1.5, 4.0, &hdll).unwrap(), 4.9999998);

        // a grid slew just over the cap's tolerance is not taken, one inside it is
        let over = [1.5, 3.5, 5.0 + 2e-6];
        assert_eq!(fitted_range(1.5, 3.0, &over).unwrap(), 3.5);
        let inside = [1.5, 3.5, 5.0 + 5e-7];
        assert_eq!(fitted_range(1.5, 3.0, &inside).unwrap(), 5.0 + 5e-7);

        // on an unsorted grid the nearest slew above is still found
        assert_eq!(fitted_range(1.0, 1.2, &[5.0, 1.5, 1.25, 2.5]).unwrap(), 1.25);
    }

    #[test]
    fn bad_range_inputs_fail() {
        let grid = [0.01, 1.5, 2.5];
        for (end, slowdown) in [(0.0, 1.1), (-1.5, 1.1), (f64::NAN, 1.1), (1.5, 0.0), (1.5, f64::INFINITY)] {
            assert!(fitted_range(end, slowdown, &grid).is_err(), "{end} {slowdown}");
        }
        assert!(fitted_range(1.5, 1.1, &[]).is_err());
        assert!(fitted_range(1.5, 1.1, &[0.01, f64::NAN, 2.5]).is_err());
        assert!(fitted_range(1.5, 1.1, &[5.5, 6.0]).is_err());
    }

    fn entry(label: &str, fitted: f64, header: f64) -> (String, f64, f64) {
        (label.to_string(), fitted, header)
    }

    #[test]
    fn slowdown_is_the_largest_ratio() {
        let slow = entry("A->Y cell_rise", 0.36, 0.30);
        let fast = entry("A->Y cell_fall", 0.26, 0.25);
        assert!((slowdown(&[slow.clone(), fast.clone()]).unwrap() - 1.2).abs() < 1e-12);
        assert!((slowdown(&[fast, slow]).unwrap() - 1.2).abs() < 1e-12);

        // a ratio below 1 is kept where every arc speeds up
        assert!((slowdown(&[entry("a", 0.2, 0.4), entry("b", 0.3, 0.4)]).unwrap() - 0.75).abs() < 1e-12);
    }

    #[test]
    fn missing_or_bad_transition_fails() {
        assert!(slowdown(&[]).is_err());
        let good = entry("A->Y cell_rise", 0.36, 0.30);
        for bad in [entry("B->Y@A rise_transition", 0.0, 0.3), entry("B->Y@A rise_transition", 0.3, -0.1), entry("B->Y@A rise_transition", f64::NAN, 0.3), entry("B->Y@A rise_transition", 0.3, f64::INFINITY)] {
            let message = slowdown(&[good.clone(), bad]).unwrap_err().to_string();
            assert!(message.contains("B->Y@A rise_transition"), "{message}");
        }
    }

    #[test]
    fn holds_to_a_part_in_a_billion() {
        assert!(holds(1.5, 1.5));
        assert!(holds(1.5, 1.5 * (1.0 + 5e-10)));
        assert!(!holds(1.5, 1.5 * (1.0 + 2e-9)));
        assert!(holds(1.5, 0.01));
    }
}
