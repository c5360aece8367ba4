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

/// The driver's current into the half-supply source must fall this far below its enabled value
/// by the end of the window.
pub const OFF: f64 = 0.01;

/// A disable edge from its measures: the delay from the enable pin's threshold to the last time the
/// driver's current into the source that holds the output at half the supply falls through 10% of
/// its enabled value (`e`), of either sign, so that the driver gives less than 10% from then on.
/// The charge of the node behind the off transistor keeps a tail near 10% that rises again where
/// the input ramp ends, so the figure can step between neighbouring slews whichever crossing is
/// taken; the refinement then lists the arc as a miss. The current's 90 to 10% time (`t`) sizes
/// the settle window and is not written.
pub fn disable_point(measures: &Measures, voltage: f64) -> Result<EdgePoint> {
    let get = |name: &str| -> Result<f64> {
        match measures.get(name) {
            Some(value) => Ok(*value),
            None => bail!("measure {name} is missing"),
        }
    };
    let enabled = get("e")?;
    if enabled.abs() < 1e-9 {
        bail!("the enabled driver sends {enabled:e} A into the output, so there is no current to fall");
    }
    let last = get("s")?;
    if last.abs() > OFF * enabled.abs() {
        bail!("the driver's current is still {last:e} A of {enabled:e} A at the end of the window");
    }
    let (delay, fall, charge) = (get("d")?, get("t")?, get("q")?);
    if fall <= 0.0 {
        bail!("the current's fall time is not positive ({fall:e} s)");
    }
    Ok(EdgePoint { delay: delay * 1e9, transition: fall * 1e9, capacitance: charge.abs() / voltage * 1e12 })
}

/// Capacitance of a disabled output, rise and fall in pF, from the charge that ramps of its source
/// put into it (`r` rising, `f` falling): charge over swing.
pub fn disabled_capacitance(measures: &Measures, voltage: f64) -> Result<(f64, f64)> {
    let get = |name: &str| -> Result<f64> {
        match measures.get(name) {
            Some(value) => Ok(*value),
            None => bail!("measure {name} is missing"),
        }
    };
    // the source's current runs out of its positive node into the cell while the output rises
    let (rise, fall) = (-get("r")? / voltage * 1e12, get("f")? / voltage * 1e12);
    if rise <= 0.0 || fall <= 0.0 {
        bail!("the disabled output takes {rise} pF rising and {fall} pF falling, not both positive");
    }
    Ok((rise, fall))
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

    #[test]
    fn disable_from_either_sign() {
        // 200 uA falling to 0, or -150 uA, both crossing 10% 38 ps after the input threshold
        for enabled in [2e-4, -1.5e-4] {
            let m = measures(&[("d", 38e-12), ("t", 20e-12), ("s", enabled * 0.005), ("q", 3e-15), ("e", enabled)]);
            let point = disable_point(&m, 1.8).unwrap();
            assert!((point.delay - 0.038).abs() < 1e-12);
            assert!((point.capacitance - 3e-15 / 1.8 * 1e12).abs() < 1e-12);
        }
    }

    #[test]
    fn a_current_that_does_not_fall_is_an_error() {
        let good = [("d", 38e-12), ("t", 20e-12), ("s", 1.9e-6), ("q", 3e-15), ("e", 2e-4)];
        assert!(disable_point(&measures(&good), 1.8).is_ok());
        // 1% of the enabled current is the limit at the end of the window, on either side of zero
        let mut still = good;
        still[2] = ("s", 2.1e-6);
        assert!(disable_point(&measures(&still), 1.8).is_err());
        still[2] = ("s", -2.1e-6);
        assert!(disable_point(&measures(&still), 1.8).is_err());
        still[2] = ("s", -1.9e-6);
        assert!(disable_point(&measures(&still), 1.8).is_ok());
        // no enabled current, no crossing, or a missing measure
        let mut none = good;
        none[4] = ("e", 1e-12);
        assert!(disable_point(&measures(&none), 1.8).is_err());
        assert!(disable_point(&measures(&good[1..]), 1.8).is_err());
        assert!(disable_point(&measures(&good[..4]), 1.8).is_err());
    }

    #[test]
    fn disabled_capacitance_is_charge_over_swing() {
        // 4.5 fC in while rising and 4.32 fC out while falling, over 1.8 V
        let (rise, fall) = disabled_capacitance(&measures(&[("r", -4.5e-15), ("f", 4.32e-15)]), 1.8).unwrap();
        assert!((rise - 0.0025).abs() < 1e-12 && (fall - 0.0024).abs() < 1e-12);
        // a swapped sign, or a missing ramp, is an error
        assert!(disabled_capacitance(&measures(&[("r", 4.5e-15), ("f", 4.32e-15)]), 1.8).is_err());
        assert!(disabled_capacitance(&measures(&[("r", -4.5e-15)]), 1.8).is_err());
    }
}
