// Temperature slope of a delay against supply: sweep analysis, bisection and confirmation

use anyhow::Result;
use serde::Serialize;

pub const COLD: f64 = -40.0;
pub const HOT: f64 = 125.0;
/// width at which a bracket stops, V
pub const RESOLUTION: f64 = 0.010;
/// distance of each confirmation run from the estimate, V
pub const OFFSET: f64 = 0.020;

/// 0.90 to 1.90 V in 0.10 V steps, then 1.95 V
pub fn sweep_supplies() -> Vec<f64> {
    let mut supplies: Vec<f64> = (0..11).map(|step| (90 + 10 * step) as f64 / 100.0).collect();
    supplies.push(1.95);
    supplies
}

/// Delays of one edge at one supply, in ns.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Run {
    pub voltage: f64,
    pub cold: f64,
    pub hot: f64,
}

impl Run {
    /// ps per C
    pub fn slope(&self) -> f64 {
        1000.0 * (self.hot - self.cold) / (HOT - COLD)
    }

    pub fn sign(&self) -> i8 {
        let difference = self.hot - self.cold;
        if difference > 0.0 {
            1
        } else if difference < 0.0 {
            -1
        } else {
            0
        }
    }
}

/// Two runs whose slopes have opposite signs, `below` on the low side and `above` on the high side.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Bracket {
    pub low: Run,
    pub high: Run,
    pub below: i8,
    pub above: i8,
}

impl Bracket {
    pub fn width(&self) -> f64 {
        self.high.voltage - self.low.voltage
    }

    pub fn done(&self) -> bool {
        self.width() <= RESOLUTION + 1e-9
    }

    pub fn middle(&self) -> f64 {
        0.5 * (self.low.voltage + self.high.voltage)
    }

    pub fn narrow(&self, run: Run) -> Result<Bracket> {
        let _ = run;
        unimplemented!("slope: narrow")
    }

    pub fn estimate(&self) -> f64 {
        unimplemented!("slope: estimate")
    }
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Sweep {
    pub first: Option<Bracket>,
    pub second: Option<(f64, f64)>,
    pub touches: Vec<f64>,
}

pub fn analyse(runs: &[Run]) -> Result<Sweep> {
    let _ = runs;
    unimplemented!("slope: analyse")
}

/// every bracket bisected to RESOLUTION; the runs made, in order, with the index of their bracket
pub fn bisect_all(brackets: &[Bracket], simulate: impl FnMut(&[(usize, f64)]) -> Result<Vec<Run>>) -> Result<(Vec<Bracket>, Vec<(usize, Run)>)> {
    let _ = (brackets, simulate);
    unimplemented!("slope: bisect_all")
}

pub fn confirmed(bracket: &Bracket, lower: &Run, upper: &Run) -> bool {
    let _ = (bracket, lower, upper);
    unimplemented!("slope: confirmed")
}

pub fn first_zero(low: f64, high: f64, slope: impl Fn(f64) -> Result<f64>) -> Result<Option<f64>> {
    let _ = (low, high, slope);
    unimplemented!("slope: first_zero")
}
