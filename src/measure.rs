// From the measures of one arc instance to Liberty figures

use crate::kit::Thresholds;
use crate::spice::Measures;
use anyhow::{Result, bail};

/// Liberty figures of one arc at one grid point, in ns and pF.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ArcPoint {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
    /// charge over swing of the related pin's source, rising and falling input
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

/// Settled output must lie this close to its rail, as a share of the supply, at the end of the window.
pub const SETTLED: f64 = 0.01;

pub fn arc_point(measures: &Measures, positive: bool, voltage: f64, thresholds: &Thresholds) -> Result<ArcPoint> {
    let get = |name: &str| -> Result<f64> {
        match measures.get(name) {
            Some(value) => Ok(*value),
            None => bail!("measure {name} is missing"),
        }
    };
    let (d1, t1, d2, t2) = (get("d1")?, get("t1")?, get("d2")?, get("t2")?);
    let (s1, s2, q1, q2) = (get("s1")?, get("s2")?, get("q1")?, get("q2")?);

    // each instance's output must reach its rail within the window
    let (rail1, rail2) = if positive { (voltage, 0.0) } else { (0.0, voltage) };
    if (s1 - rail1).abs() > SETTLED * voltage {
        bail!("output after the rising input is at {s1:.4} V, not settled to {rail1} V, at the end");
    }
    if (s2 - rail2).abs() > SETTLED * voltage {
        bail!("output after the falling input is at {s2:.4} V, not settled to {rail2} V, at the end");
    }
    if t1 <= 0.0 || t2 <= 0.0 {
        bail!("a transition is not positive ({t1:e} s, {t2:e} s)");
    }

    let ns = 1e9;
    let derate = thresholds.slew_derate;
    let (rise, fall) = if positive { ((d1, t1), (d2, t2)) } else { ((d2, t2), (d1, t1)) };
    Ok(ArcPoint {
        cell_rise: rise.0 * ns,
        cell_fall: fall.0 * ns,
        rise_transition: rise.1 * ns / derate,
        fall_transition: fall.1 * ns / derate,
        rise_capacitance: q1.abs() / voltage * 1e12,
        fall_capacitance: q2.abs() / voltage * 1e12,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measures(pairs: &[(&str, f64)]) -> Measures {
        pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    #[test]
    fn negative_arc_swaps_edges_and_derates() {
        let m = measures(&[("d1", 30e-12), ("t1", 45e-12), ("d2", 60e-12), ("t2", 75e-12), ("s1", 0.001), ("s2", 1.799), ("q1", -9e-15), ("q2", 7.2e-15)]);
        let point = arc_point(&m, false, 1.8, &Thresholds::common(0.75)).unwrap();
        assert!((point.cell_fall - 0.030).abs() < 1e-12);
        assert!((point.cell_rise - 0.060).abs() < 1e-12);
        // 75 ps between 20 and 80% at derate 0.75 is a written transition of 0.1 ns
        assert!((point.rise_transition - 0.1).abs() < 1e-12);
        assert!((point.fall_transition - 0.06).abs() < 1e-12);
        assert!((point.rise_capacitance - 0.005).abs() < 1e-12);
        assert!((point.fall_capacitance - 0.004).abs() < 1e-12);
    }

    #[test]
    fn unsettled_or_missing_is_an_error() {
        let good = [("d1", 30e-12), ("t1", 45e-12), ("d2", 60e-12), ("t2", 75e-12), ("s1", 0.001), ("s2", 1.799), ("q1", -9e-15), ("q2", 7.2e-15)];
        assert!(arc_point(&measures(&good), false, 1.8, &Thresholds::common(0.75)).is_ok());
        // 1% of 1.8 V is 18 mV: just inside and just past
        let mut edge = good;
        edge[4] = ("s1", 0.0179);
        assert!(arc_point(&measures(&edge), false, 1.8, &Thresholds::common(0.75)).is_ok());
        edge[4] = ("s1", 0.0181);
        assert!(arc_point(&measures(&edge), false, 1.8, &Thresholds::common(0.75)).is_err());
        assert!(arc_point(&measures(&good[1..]), false, 1.8, &Thresholds::common(0.75)).is_err());
        // a positive arc expects the other rails
        assert!(arc_point(&measures(&good), true, 1.8, &Thresholds::common(0.75)).is_err());
    }
}
