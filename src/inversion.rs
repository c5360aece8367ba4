// Temperature inversion study: the supply at which each arc edge's delay-temperature slope flips

use crate::slope::{Bracket, Run, Sweep};

/// The fit's own inversion voltage of an edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum FitEstimate {
    /// the direct inversion voltage lies outside the fit's supply nodes
    OutsideNodes,
    /// the fitted slope keeps its sign over the fit's supply nodes
    NoFlip,
    /// V
    At(f64),
}

/// One output edge of one written arc, at the middle entry of the header corner's kit grid.
#[derive(Debug, Clone)]
pub struct EdgeStudy {
    /// the written arc's label, as in the miss list
    pub arc: String,
    /// cell_rise or cell_fall
    pub edge: &'static str,
    /// ns
    pub slew: f64,
    /// pF
    pub load: f64,
    /// every sweep supply, rising
    pub sweep: Vec<Run>,
    pub found: Sweep,
    /// the first flip after bisection
    pub bracket: Option<Bracket>,
    /// the bisection's runs, in order
    pub bisection: Vec<Run>,
    /// the two runs of the confirmation deck, 20 mV below and above the estimate
    pub confirmation: Option<[Run; 2]>,
    pub fit: Option<FitEstimate>,
    /// the reason of the pending row where a failed confirmation of this edge is listed
    pub listed: Option<String>,
}

impl EdgeStudy {
    /// whether the confirmation runs agree with the bracket, where there is a flip
    pub fn confirmed(&self) -> Option<bool> {
        let bracket = self.bracket.as_ref()?;
        let [lower, upper] = self.confirmation.as_ref()?;
        Some(crate::slope::confirmed(bracket, lower, upper))
    }

    /// the inversion voltage, where it is confirmed
    pub fn inversion(&self) -> Option<f64> {
        match self.confirmed() {
            Some(true) => self.bracket.as_ref().map(Bracket::estimate),
            _ => None,
        }
    }

    /// every run of the edge, rising in supply
    pub fn runs(&self) -> Vec<Run> {
        let mut runs: Vec<Run> = self.sweep.iter().chain(&self.bisection).copied().collect();
        runs.sort_by(|a, b| a.voltage.total_cmp(&b.voltage));
        runs
    }
}

/// The study of one cell, with what its ngspice runs cost.
#[derive(Debug, Clone)]
pub struct CellStudy {
    pub cell: String,
    pub edges: Vec<EdgeStudy>,
    pub analysis_seconds: f64,
    pub elapsed_seconds: f64,
    pub load_seconds: f64,
    /// ngspice processes started, each a model load
    pub processes: usize,
    pub transients: usize,
}

/// The study of one library.
#[derive(Debug, Clone)]
pub struct Study {
    /// the kit's library, for example sky130_fd_sc_hdll
    pub library: String,
    /// the configuration, commit and date of the run
    pub run: String,
    /// the fit's supply nodes, V
    pub fit_supplies: Vec<f64>,
    pub cells: Vec<CellStudy>,
}
