// From the measures of one instance (one arc, one input edge) to Liberty figures

use crate::kit::Thresholds;
use crate::spice::Measures;
use anyhow::{Result, bail};

/// Figures of one output edge of one arc at one grid point, in ns and pF.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgePoint {
    pub delay: f64,
    pub transition: f64,
    /// charge over swing of the related pin's source while it ramps
    pub capacitance: f64,
}

/// Settled output must lie this close to its rail, as a share of the supply, at the end of the window.
pub const SETTLED: f64 = 0.01;

pub fn edge_point(measures: &Measures, output_rises: bool, voltage: f64, thresholds: &Thresholds) -> Result<EdgePoint> {
    let get = |name: &str| -> Result<f64> {
        match measures.get(name) {
            Some(value) => Ok(*value),
            None => bail!("measure {name} is missing"),
        }
    };
    let (delay, transition, settled, charge) = (get("d")?, get("t")?, get("s")?, get("q")?);

    let rail = if output_rises { voltage } else { 0.0 };
    if (settled - rail).abs() > SETTLED * voltage {
        bail!("output is at {settled:.4} V, not settled to {rail} V, at the end of the window");
    }
    if transition <= 0.0 {
        bail!("the transition is not positive ({transition:e} s)");
    }
    Ok(EdgePoint {
        delay: delay * 1e9,
        transition: transition * 1e9 / thresholds.slew_derate,
        capacitance: charge.abs() / voltage * 1e12,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measures(pairs: &[(&str, f64)]) -> Measures {
        pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    #[test]
    fn figures_in_ns_and_pf_with_the_derate() {
        let m = measures(&[("d", 60e-12), ("t", 75e-12), ("s", 1.799), ("q", -9e-15)]);
        let point = edge_point(&m, true, 1.8, &Thresholds::common(0.75)).unwrap();
        assert!((point.delay - 0.060).abs() < 1e-12);
        // 75 ps between 20 and 80% at derate 0.75 is a written transition of 0.1 ns
        assert!((point.transition - 0.1).abs() < 1e-12);
        assert!((point.capacitance - 0.005).abs() < 1e-12);
        let point = edge_point(&m, true, 1.8, &Thresholds::common(1.0)).unwrap();
        assert!((point.transition - 0.075).abs() < 1e-12);
    }

    #[test]
    fn unsettled_or_missing_is_an_error() {
        let good = [("d", 30e-12), ("t", 45e-12), ("s", 0.001), ("q", 7.2e-15)];
        assert!(edge_point(&measures(&good), false, 1.8, &Thresholds::common(0.75)).is_ok());
        // 1% of 1.8 V is 18 mV: just inside and just past
        let mut edge = good;
        edge[2] = ("s", 0.0179);
        assert!(edge_point(&measures(&edge), false, 1.8, &Thresholds::common(0.75)).is_ok());
        edge[2] = ("s", 0.0181);
        assert!(edge_point(&measures(&edge), false, 1.8, &Thresholds::common(0.75)).is_err());
        assert!(edge_point(&measures(&good[1..]), false, 1.8, &Thresholds::common(0.75)).is_err());
        // a rising output expects the other rail
        assert!(edge_point(&measures(&good), true, 1.8, &Thresholds::common(0.75)).is_err());
        let mut negative = good;
        negative[1] = ("t", -1e-12);
        assert!(edge_point(&measures(&negative), false, 1.8, &Thresholds::common(0.75)).is_err());
    }
}
