// Temperature slope of a delay against supply: sweep analysis, bisection and confirmation

use anyhow::{Context, Result, bail};
use serde::Serialize;

/// C
pub const COLD: f64 = -40.0;
/// C
pub const HOT: f64 = 125.0;
/// width at which a bracket stops, V
pub const RESOLUTION: f64 = 0.010;
/// distance of each confirmation run from the estimate, V
pub const OFFSET: f64 = 0.020;

/// slack on supplies that should match, V
const TOLERANCE: f64 = 1e-9;
const MAX_ROUNDS: usize = 20;
/// step of the fit's scan, V
const SCAN_STEP: f64 = 0.001;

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

    /// -1, 0 or +1, the sign of hot less cold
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

    fn check(&self) -> Result<()> {
        if !(self.voltage.is_finite() && self.voltage > 0.0) {
            bail!("the supply {} V is not a positive number", self.voltage);
        }
        for (temperature, delay) in [(COLD, self.cold), (HOT, self.hot)] {
            if !(delay.is_finite() && delay > 0.0) {
                bail!("the delay at {temperature} C of the run at {} V is {delay} ns, not a positive number", self.voltage);
            }
        }
        Ok(())
    }
}

/// Two runs whose slopes have opposite signs, `below` on the low side and `above` on the high side.
/// Where a run's slope is exactly zero, both ends are that run.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Bracket {
    pub low: Run,
    pub high: Run,
    pub below: i8,
    pub above: i8,
}

impl Bracket {
    /// V
    pub fn width(&self) -> f64 {
        self.high.voltage - self.low.voltage
    }

    /// at most RESOLUTION wide
    pub fn done(&self) -> bool {
        self.width() <= RESOLUTION + 1e-9
    }

    /// the next supply to simulate, V
    pub fn middle(&self) -> f64 {
        0.5 * (self.low.voltage + self.high.voltage)
    }

    /// The bracket with a run strictly inside it taken as the end of the run's sign, or as both
    /// ends where its slope is exactly zero.
    pub fn narrow(&self, run: Run) -> Result<Bracket> {
        run.check()?;
        if !(run.voltage > self.low.voltage && run.voltage < self.high.voltage) {
            bail!("the run at {} V lies outside the bracket from {} to {} V", run.voltage, self.low.voltage, self.high.voltage);
        }
        Ok(match run.sign() {
            0 => Bracket { low: run, high: run, ..*self },
            sign if sign == self.below => Bracket { low: run, ..*self },
            sign if sign == self.above => Bracket { high: run, ..*self },
            sign => bail!("a run of sign {sign} fits neither side of a bracket of signs {} and {}", self.below, self.above),
        })
    }

    /// The supply of zero slope, interpolated linearly between the ends, V
    pub fn estimate(&self) -> f64 {
        if !(self.width() > 0.0) {
            return self.low.voltage;
        }
        let (low, high) = (self.low.slope(), self.high.slope());
        let fraction = low / (low - high);
        let fraction = if fraction.is_finite() { fraction.clamp(0.0, 1.0) } else { 0.5 };
        (self.low.voltage + fraction * self.width()).clamp(self.low.voltage, self.high.voltage)
    }
}

/// The first flip of a sweep, the supplies of the second, and the supplies where the slope only touches zero.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Sweep {
    pub first: Option<Bracket>,
    pub second: Option<(f64, f64)>,
    pub touches: Vec<f64>,
}

/// Flips and touches of the slope's sign over runs in rising supply.
pub fn analyse(runs: &[Run]) -> Result<Sweep> {
    if runs.len() < 2 {
        bail!("a sweep needs at least two runs, not {}", runs.len());
    }
    for run in runs {
        run.check()?;
    }
    for pair in runs.windows(2) {
        if !(pair[1].voltage > pair[0].voltage) {
            bail!("the sweep's supplies do not rise strictly, {} V follows {} V", pair[1].voltage, pair[0].voltage);
        }
    }

    // walk the non-zero signs
    let mut flips: Vec<Bracket> = Vec::new();
    let mut touches = Vec::new();
    let mut previous: Option<Run> = None;
    let mut zeros: Vec<Run> = Vec::new();
    for &run in runs {
        let sign = run.sign();
        if sign == 0 {
            zeros.push(run);
            continue;
        }
        match previous {
            // Where several runs of zero slope lie between opposite signs, the flip is placed at
            // the first of them and the others are not listed.
            Some(last) if last.sign() != sign => {
                let (low, high) = match zeros.first() {
                    Some(&zero) => (zero, zero),
                    None => (last, run),
                };
                flips.push(Bracket { low, high, below: last.sign(), above: sign });
            }
            _ => touches.extend(zeros.iter().map(|zero| zero.voltage)),
        }
        zeros.clear();
        previous = Some(run);
    }
    touches.extend(zeros.iter().map(|zero| zero.voltage));

    Ok(Sweep {
        first: flips.first().copied(),
        second: flips.get(1).map(|bracket| (bracket.low.voltage, bracket.high.voltage)),
        touches,
    })
}

/// every bracket bisected to RESOLUTION; the runs made, in order, with the index of their bracket
pub fn bisect_all(brackets: &[Bracket], mut simulate: impl FnMut(&[(usize, f64)]) -> Result<Vec<Run>>) -> Result<(Vec<Bracket>, Vec<(usize, Run)>)> {
    for (index, bracket) in brackets.iter().enumerate() {
        let signs = matches!((bracket.below, bracket.above), (-1, 1) | (1, -1));
        if !(signs && bracket.width() >= 0.0) {
            bail!(
                "bracket {index} from {} to {} V with signs {} and {} is not a bracket",
                bracket.low.voltage,
                bracket.high.voltage,
                bracket.below,
                bracket.above
            );
        }
    }

    let mut current = brackets.to_vec();
    let mut runs = Vec::new();
    let mut rounds = 0;
    loop {
        let requests: Vec<(usize, f64)> = current.iter().enumerate().filter(|(_, bracket)| !bracket.done()).map(|(index, bracket)| (index, bracket.middle())).collect();
        if requests.is_empty() {
            return Ok((current, runs));
        }
        if rounds == MAX_ROUNDS {
            bail!("{} brackets are still wider than {} V after {MAX_ROUNDS} bisection rounds", requests.len(), RESOLUTION);
        }
        rounds += 1;

        // simulate and narrow
        let answers = simulate(&requests).with_context(|| format!("bisection round {rounds}"))?;
        if answers.len() != requests.len() {
            bail!("bisection round {rounds} asked for {} runs and got {}", requests.len(), answers.len());
        }
        for (&(index, supply), run) in requests.iter().zip(answers) {
            if !((run.voltage - supply).abs() <= TOLERANCE) {
                bail!("bisection round {rounds} asked for bracket {index} at {supply} V and got a run at {} V", run.voltage);
            }
            current[index] = current[index].narrow(run).with_context(|| format!("bisection round {rounds}, bracket {index}"))?;
            runs.push((index, run));
        }
    }
}

/// Whether the runs below and above the estimate carry the bracket's `below` and `above` signs.
/// A zero slope or a garbled run does not pass.
pub fn confirmed(bracket: &Bracket, lower: &Run, upper: &Run) -> bool {
    let readable = lower.check().is_ok() && upper.check().is_ok() && lower.voltage < upper.voltage;
    let (below, above) = (lower.sign(), upper.sign());
    readable && below != 0 && above != 0 && below == bracket.below && above == bracket.above
}

/// The first supply from `low` to `high` where the slope changes sign, scanned in 1 mV steps and
/// interpolated linearly between two scanned supplies, or None where the sign holds.
pub fn first_zero(low: f64, high: f64, slope: impl Fn(f64) -> Result<f64>) -> Result<Option<f64>> {
    if !(low.is_finite() && high.is_finite() && low <= high) {
        bail!("cannot scan the fit's slope from {low} to {high} V");
    }

    // Supplies are counted in whole steps from `low` to keep rounding from building up over the
    // scan. The last step ends on `high` and can be shorter.
    let steps = ((high - low - TOLERANCE) / SCAN_STEP).ceil().max(0.0) as usize;
    let mut previous: Option<(f64, f64)> = None;
    for step in 0..=steps {
        let supply = if step == steps { high } else { low + step as f64 * SCAN_STEP };
        let value = slope(supply).with_context(|| format!("the fit's slope at {supply} V"))?;
        if !value.is_finite() {
            bail!("the fit's slope at {supply} V is {value}");
        }
        if value == 0.0 {
            return Ok(Some(supply));
        }
        if let Some((last_supply, last_value)) = previous {
            if last_value.signum() != value.signum() {
                return Ok(Some(last_supply + last_value * (supply - last_supply) / (last_value - value)));
            }
        }
        previous = Some((supply, value));
    }
    Ok(None)
}

#[cfg(test)]
mod tests {
    use super::*;
    use anyhow::anyhow;
    use std::cell::Cell;

    /// A run whose slope has the given sign. The delays grow with supply, so no two runs share them.
    fn signed(voltage: f64, sign: i8) -> Run {
        let cold = 0.1 + 0.01 * voltage;
        Run { voltage, cold, hot: cold + 0.001 * f64::from(sign) }
    }

    fn sweep(signs: [i8; 12]) -> Vec<Run> {
        sweep_supplies().into_iter().zip(signs).map(|(voltage, sign)| signed(voltage, sign)).collect()
    }

    /// An edge whose slope takes the sign `early` below `flip` V and the other sign above it.
    fn edge(flip: f64, early: i8) -> impl Fn(f64) -> Run {
        move |voltage| {
            let cold = 0.08 + 0.12 / voltage;
            let hot = cold * (1.0 + 0.3 * f64::from(early) * (flip - voltage));
            Run { voltage, cold, hot }
        }
    }

    fn no_simulation(_: &[(usize, f64)]) -> Result<Vec<Run>> {
        panic!("no bisection round was expected")
    }

    #[test]
    fn sweep_supplies_are_exact_decimals() {
        let supplies = sweep_supplies();
        assert_eq!(supplies.len(), 12);
        assert_eq!(supplies[0], 0.90);
        assert_eq!(supplies[10], 1.90);
        assert_eq!(supplies[11], 1.95);
        assert_eq!(supplies, [0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 1.95]);
    }

    #[test]
    fn slope_in_ps_per_c() {
        let run = Run { voltage: 1.8, cold: 0.5, hot: 0.665 };
        assert!((run.slope() - 1.0).abs() < 1e-12);
        assert_eq!(run.sign(), 1);
        assert_eq!(Run { hot: 0.335, ..run }.sign(), -1);
        assert_eq!(Run { hot: 0.5, ..run }.sign(), 0);
    }

    #[test]
    fn bisection_finds_the_flip_both_ways() {
        let edges = [edge(1.234, -1), edge(1.234, 1), edge(1.93, 1)];
        let brackets: Vec<Bracket> = edges.iter().map(|edge| analyse(&sweep_supplies().into_iter().map(edge).collect::<Vec<_>>()).unwrap().first.unwrap()).collect();
        assert_eq!((brackets[0].low.voltage, brackets[0].high.voltage, brackets[0].below, brackets[0].above), (1.2, 1.3, -1, 1));
        assert_eq!((brackets[1].low.voltage, brackets[1].high.voltage, brackets[1].below, brackets[1].above), (1.2, 1.3, 1, -1));
        assert_eq!((brackets[2].low.voltage, brackets[2].high.voltage), (1.9, 1.95));

        let mut rounds = Vec::new();
        let (done, runs) = bisect_all(&brackets, |requests| {
            rounds.push(requests.len());
            Ok(requests.iter().map(|&(index, supply)| edges[index](supply)).collect())
        })
        .unwrap();

        // 0.10 V takes four rounds and 1.90 to 1.95 V three
        assert_eq!(rounds, [3, 3, 3, 2]);
        assert_eq!(runs.len(), 11);
        assert_eq!(runs.iter().filter(|(index, _)| *index == 2).count(), 3);
        for (bracket, flip) in done.iter().zip([1.234, 1.234, 1.93]) {
            assert!(bracket.done(), "{bracket:?}");
            assert!(bracket.low.voltage < flip && flip < bracket.high.voltage, "{bracket:?}");
            assert!((bracket.estimate() - flip).abs() < RESOLUTION, "{} for {flip}", bracket.estimate());
        }
        assert!((done[0].width() - 0.00625).abs() < 1e-12);
    }

    #[test]
    fn bracket_of_10_mv_stops_and_10_1_mv_takes_a_step() {
        let exact = Bracket { low: signed(1.29, -1), high: signed(1.30, 1), below: -1, above: 1 };
        // 1.30 - 1.29 is a hair over 10 mV in floating point
        assert!(exact.width() > RESOLUTION);
        assert!(exact.done());
        let over = Bracket { high: signed(1.3001, 1), ..exact };
        assert!(!over.done());

        let mut asked = Vec::new();
        let (done, runs) = bisect_all(&[exact, over], |requests| {
            asked.push(requests.to_vec());
            Ok(requests.iter().map(|&(_, supply)| signed(supply, -1)).collect())
        })
        .unwrap();
        assert_eq!(asked.len(), 1);
        assert_eq!(asked[0].len(), 1);
        assert_eq!(asked[0][0].0, 1);
        assert!((asked[0][0].1 - 1.29505).abs() < 1e-12);
        assert_eq!(done[0], exact);
        assert!(done[1].done());
        assert_eq!(runs, [(1, signed(asked[0][0].1, -1))]);
    }

    #[test]
    fn bisection_gives_up_after_20_rounds() {
        let bracket = |high: f64| Bracket { low: signed(1.0, -1), high: signed(high, 1), below: -1, above: 1 };
        let linear = |requests: &[(usize, f64)]| Ok(requests.iter().map(|&(_, supply)| signed(supply, if supply < 3.3 { -1 } else { 1 })).collect());

        // 10 kV halves to under 10 mV in exactly 20 rounds, 20 kV needs 21
        let mut rounds = 0;
        let (done, _) = bisect_all(&[bracket(10001.0)], |requests| {
            rounds += 1;
            linear(requests)
        })
        .unwrap();
        assert_eq!(rounds, 20);
        assert!(done[0].done());
        let message = bisect_all(&[bracket(20001.0)], linear).unwrap_err().to_string();
        assert!(message.contains("after 20 bisection rounds"), "{message}");
    }

    #[test]
    fn zero_between_opposite_signs_is_a_flip_at_that_run() {
        for (below, above) in [(-1, 1), (1, -1)] {
            let runs = sweep([below, below, below, 0, above, above, above, above, above, above, above, above]);
            let found = analyse(&runs).unwrap();
            assert_eq!(found.first, Some(Bracket { low: runs[3], high: runs[3], below, above }));
            assert_eq!(found.second, None);
            assert!(found.touches.is_empty());

            let bracket = found.first.unwrap();
            assert_eq!(bracket.width(), 0.0);
            assert_eq!(bracket.estimate(), 1.2);
            let (done, made) = bisect_all(&[bracket], no_simulation).unwrap();
            assert_eq!(done, [bracket]);
            assert!(made.is_empty());
        }
    }

    #[test]
    fn zero_between_equal_signs_is_a_touch() {
        let found = analyse(&sweep([-1, -1, 0, -1, -1, -1, -1, -1, -1, -1, -1, -1])).unwrap();
        assert_eq!(found, Sweep { first: None, second: None, touches: vec![1.1] });

        // a zero with no sign on one side is a touch too
        let found = analyse(&sweep([0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0])).unwrap();
        assert_eq!(found, Sweep { first: None, second: None, touches: vec![0.9, 1.95] });
        let found = analyse(&sweep([0; 12])).unwrap();
        assert_eq!((found.first, found.touches.len()), (None, 12));
    }

    #[test]
    fn several_zeros_between_opposite_signs_flip_at_the_first() {
        let runs = sweep([-1, -1, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1]);
        let found = analyse(&runs).unwrap();
        assert_eq!(found.first, Some(Bracket { low: runs[2], high: runs[2], below: -1, above: 1 }));
        assert_eq!((found.second, found.touches.len()), (None, 0));
    }

    #[test]
    fn sweep_without_a_flip() {
        for sign in [-1, 1] {
            assert_eq!(analyse(&sweep([sign; 12])).unwrap(), Sweep { first: None, second: None, touches: Vec::new() });
        }
    }

    #[test]
    fn the_first_of_two_flips_is_taken() {
        for (early, late) in [(-1, 1), (1, -1)] {
            let runs = sweep([early, early, early, late, late, late, late, late, early, early, early, early]);
            let found = analyse(&runs).unwrap();
            assert_eq!(found.first, Some(Bracket { low: runs[2], high: runs[3], below: early, above: late }));
            assert_eq!(found.second, Some((1.6, 1.7)));
            assert!(found.touches.is_empty());
        }

        // a third flip is not listed, and a second at a zero run is given as (v, v)
        let found = analyse(&sweep([-1, 1, 1, 0, -1, -1, 1, 1, 1, 0, 1, 1])).unwrap();
        assert_eq!(found.first.map(|bracket| (bracket.low.voltage, bracket.high.voltage)), Some((0.9, 1.0)));
        assert_eq!(found.second, Some((1.2, 1.2)));
        assert_eq!(found.touches, [1.8]);
    }

    #[test]
    fn narrowing_takes_the_side_of_the_sign() {
        for (below, above) in [(-1, 1), (1, -1)] {
            let bracket = Bracket { low: signed(1.2, below), high: signed(1.3, above), below, above };

            let low_side = bracket.narrow(signed(1.25, below)).unwrap();
            assert_eq!(low_side, Bracket { low: signed(1.25, below), ..bracket });
            let high_side = bracket.narrow(signed(1.25, above)).unwrap();
            assert_eq!(high_side, Bracket { high: signed(1.25, above), ..bracket });

            let zero = bracket.narrow(signed(1.25, 0)).unwrap();
            assert_eq!(zero, Bracket { low: signed(1.25, 0), high: signed(1.25, 0), ..bracket });
            assert!(zero.done());
            assert_eq!(zero.estimate(), 1.25);
        }
    }

    #[test]
    fn middle_run_outside_the_bracket_fails() {
        let bracket = Bracket { low: signed(1.2, -1), high: signed(1.3, 1), below: -1, above: 1 };
        for supply in [1.1, 1.2, 1.3, 1.4, f64::NAN] {
            assert!(bracket.narrow(signed(supply, 1)).is_err(), "{supply}");
        }
        assert!(bracket.narrow(Run { voltage: 1.25, cold: f64::NAN, hot: 0.2 }).is_err());
    }

    #[test]
    fn estimate_interpolates_inside_the_bracket() {
        // -1 and +3 ps/C put the zero a quarter of the way up
        let low = Run { voltage: 1.2, cold: 0.5, hot: 0.335 };
        let high = Run { voltage: 1.21, cold: 0.5, hot: 0.995 };
        let bracket = Bracket { low, high, below: -1, above: 1 };
        assert!((bracket.estimate() - 1.2025).abs() < 1e-12);

        let falling = Bracket { low: Run { hot: 0.995, ..low }, high: Run { hot: 0.335, ..high }, below: 1, above: -1 };
        assert!((falling.estimate() - 1.2075).abs() < 1e-12);
    }

    #[test]
    fn wrong_answers_from_the_simulation_fail() {
        let bracket = Bracket { low: signed(1.2, -1), high: signed(1.3, 1), below: -1, above: 1 };
        let short = bisect_all(&[bracket, bracket], |requests| Ok(vec![signed(requests[0].1, 1)]));
        assert!(short.unwrap_err().to_string().contains("asked for 2 runs and got 1"));
        let long = bisect_all(&[bracket], |requests| Ok(vec![signed(requests[0].1, 1); 2]));
        assert!(long.is_err());
        let elsewhere = bisect_all(&[bracket], |requests| Ok(vec![signed(requests[0].1 + 0.001, 1)]));
        assert!(elsewhere.unwrap_err().to_string().contains("got a run at"));
        let broken = bisect_all(&[bracket], |_| Err(anyhow!("ngspice exited with status 1")));
        assert!(format!("{:#}", broken.unwrap_err()).contains("ngspice exited"));

        // a bracket without opposite signs is refused before any round
        for (below, above) in [(1, 1), (0, 1), (-1, -1)] {
            assert!(bisect_all(&[Bracket { below, above, ..bracket }], no_simulation).is_err());
        }
        assert!(bisect_all(&[Bracket { low: bracket.high, high: bracket.low, ..bracket }], no_simulation).is_err());
    }

    #[test]
    fn garbled_sweep_fails() {
        let good = sweep([-1, -1, -1, 1, 1, 1, 1, 1, 1, 1, 1, 1]);
        let broken = |change: &dyn Fn(&mut Run)| {
            let mut runs = good.clone();
            change(&mut runs[4]);
            analyse(&runs).unwrap_err().to_string()
        };
        for message in [
            broken(&|run| run.cold = f64::NAN),
            broken(&|run| run.hot = f64::INFINITY),
            broken(&|run| run.hot = 0.0),
            broken(&|run| run.cold = -0.1),
        ] {
            assert!(message.contains("not a positive number"), "{message}");
        }

        for message in [broken(&|run| run.voltage = 1.2), broken(&|run| run.voltage = 1.1)] {
            assert!(message.contains("do not rise strictly"), "{message}");
        }
        assert!(analyse(&good[..1]).unwrap_err().to_string().contains("at least two runs"));
        assert!(analyse(&[]).is_err());
    }

    #[test]
    fn confirmation_needs_the_brackets_signs() {
        for (below, above) in [(-1, 1), (1, -1)] {
            let bracket = Bracket { low: signed(1.23, below), high: signed(1.24, above), below, above };
            let (lower, upper) = (signed(1.215, below), signed(1.255, above));
            assert!(confirmed(&bracket, &lower, &upper));

            assert!(!confirmed(&bracket, &signed(1.215, above), &upper));
            assert!(!confirmed(&bracket, &lower, &signed(1.255, below)));
            assert!(!confirmed(&bracket, &signed(1.215, above), &signed(1.255, below)));
            assert!(!confirmed(&bracket, &signed(1.215, 0), &upper));
            assert!(!confirmed(&bracket, &lower, &signed(1.255, 0)));
            assert!(!confirmed(&bracket, &Run { cold: f64::NAN, ..lower }, &upper));

            // garbled runs that carry the right signs
            let negative = Run { cold: -lower.cold, hot: -lower.cold + lower.hot - lower.cold, ..lower };
            assert_eq!(negative.sign(), below);
            assert!(!confirmed(&bracket, &negative, &upper));
            assert!(!confirmed(&bracket, &Run { voltage: 1.265, ..lower }, &upper));
        }

        // a bracket without opposite signs confirms nothing
        let flat = Bracket { low: signed(1.23, 0), high: signed(1.23, 0), below: 0, above: 0 };
        assert!(!confirmed(&flat, &signed(1.21, 0), &signed(1.25, 0)));
    }

    #[test]
    fn first_zero_off_the_grid() {
        let rising = first_zero(1.2, 1.3, |supply| Ok(supply - 1.2345)).unwrap().unwrap();
        assert!((rising - 1.2345).abs() < 1e-9, "{rising}");
        let falling = first_zero(1.2, 1.3, |supply| Ok(0.4 * (1.2345 - supply))).unwrap().unwrap();
        assert!((falling - 1.2345).abs() < 1e-9, "{falling}");

        // a flip inside the last, shorter step of a bisected bracket
        let late = first_zero(1.23125, 1.2375, |supply| Ok(supply - 1.2374)).unwrap().unwrap();
        assert!((late - 1.2374).abs() < 1e-9, "{late}");

        // the first of two changes
        let first = first_zero(1.0, 1.9, |supply| Ok((supply - 1.3052) * (supply - 1.6031))).unwrap().unwrap();
        assert!((first - 1.3052).abs() < 1e-6, "{first}");
    }

    #[test]
    fn first_zero_scans_both_ends() {
        let calls = Cell::new(0);
        let found = first_zero(1.2, 1.3, |supply| {
            calls.set(calls.get() + 1);
            Ok(supply + 1.0)
        });
        assert_eq!(found.unwrap(), None);
        assert_eq!(calls.get(), 101);

        // an exact zero at either end is returned as it is
        assert_eq!(first_zero(1.2, 1.3, |supply| Ok(if supply >= 1.3 { 0.0 } else { -1.0 })).unwrap(), Some(1.3));
        assert_eq!(first_zero(1.2, 1.3, |supply| Ok(if supply <= 1.2 { 0.0 } else { 1.0 })).unwrap(), Some(1.2));
    }

    #[test]
    fn first_zero_fails_on_a_bad_slope() {
        assert!(first_zero(1.2, 1.3, |supply| if supply > 1.25 { Err(anyhow!("no fit past 1.25 V")) } else { Ok(1.0) }).is_err());
        assert!(first_zero(1.2, 1.3, |supply| Ok(if supply > 1.25 { f64::NAN } else { 1.0 })).is_err());
        assert!(first_zero(1.3, 1.2, |_| Ok(1.0)).is_err());
        assert!(first_zero(1.2, f64::INFINITY, |_| Ok(1.0)).is_err());
    }
}
