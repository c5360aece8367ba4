// Supply and temperature fit of one table entry from the tt fit nodes

use anyhow::{Result, bail};

const TEMPERATURE_LOW: f64 = -40.0;
const TEMPERATURE_HIGH: f64 = 125.0;
const THRESHOLD_MARGIN: f64 = 0.02;
const SCAN_STEPS: usize = 100;
const GOLDEN_STEPS: usize = 200;
const SAME_NODE: f64 = 1e-9;

pub struct Nodes {
    pub voltages: Vec<f64>,
    pub temperatures: Vec<f64>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Form {
    Log,
    Linear,
}

/// The form across supply of an entry fitted in ln y.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Supply {
    /// ln y = a + ln V - alpha ln(V - Vt), by least squares
    AlphaPower,
    /// a cubic spline in ln y through the supply nodes, not-a-knot at the lowest
    Spline,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Fitted {
    pub value: f64,
    pub form: Form,
    /// largest |residual| of the alpha-power fit at the supply nodes, in ln y, whichever form is
    /// written (Log); 0 for Linear
    pub residual: f64,
}

/// ln y = a + ln V - alpha ln(V - Vt)
#[derive(Debug, Clone, Copy)]
struct AlphaPower {
    a: f64,
    alpha: f64,
    threshold: f64,
}

impl AlphaPower {
    fn at(&self, voltage: f64) -> f64 {
        self.a + voltage.ln() - self.alpha * (voltage - self.threshold).ln()
    }

    /// The least-squares (a, alpha) at a fixed threshold, and the sum of squares.
    fn regress(voltages: &[f64], logs: &[f64], threshold: f64) -> (AlphaPower, f64) {
        let count = voltages.len() as f64;
        let x: Vec<f64> = voltages.iter().map(|v| (v - threshold).ln()).collect();
        let z: Vec<f64> = voltages.iter().zip(logs).map(|(v, y)| y - v.ln()).collect();
        let mean_x = x.iter().sum::<f64>() / count;
        let mean_z = z.iter().sum::<f64>() / count;
        let sxx: f64 = x.iter().map(|xi| (xi - mean_x).powi(2)).sum();
        let sxz: f64 = x.iter().zip(&z).map(|(xi, zi)| (xi - mean_x) * (zi - mean_z)).sum();
        let slope = sxz / sxx;
        let fit = AlphaPower { a: mean_z - slope * mean_x, alpha: -slope, threshold };
        let squares = voltages.iter().zip(logs).map(|(&v, y)| (y - fit.at(v)).powi(2)).sum();
        (fit, squares)
    }

    /// Scans Vt over 0 <= Vt < lowest supply - 20 mV, then refines around the best scan point
    /// by golden section. Returns the fit and its largest |residual| at the nodes.
    fn fit(voltages: &[f64], logs: &[f64]) -> Result<(AlphaPower, f64)> {
        let lowest = voltages.iter().copied().fold(f64::INFINITY, f64::min);
        let high = lowest - THRESHOLD_MARGIN;
        if high <= 0.0 {
            bail!("the lowest supply node {lowest} V leaves no room for a threshold in the alpha-power fit");
        }

        // coarse scan
        let step = high / SCAN_STEPS as f64;
        let mut best = AlphaPower::regress(voltages, logs, 0.0);
        let mut best_index = 0;
        for index in 1..SCAN_STEPS {
            let candidate = AlphaPower::regress(voltages, logs, index as f64 * step);
            if candidate.1 < best.1 {
                best = candidate;
                best_index = index;
            }
        }

        // golden section
        let ratio = (5f64.sqrt() - 1.0) / 2.0;
        let mut left = best_index.saturating_sub(1) as f64 * step;
        let mut right = ((best_index + 1) as f64 * step).min(high);
        let mut inner_left = right - ratio * (right - left);
        let mut inner_right = left + ratio * (right - left);
        let mut at_left = AlphaPower::regress(voltages, logs, inner_left);
        let mut at_right = AlphaPower::regress(voltages, logs, inner_right);
        for _ in 0..GOLDEN_STEPS {
            for candidate in [at_left, at_right] {
                if candidate.1 < best.1 {
                    best = candidate;
                }
            }
            if right - left < 1e-13 {
                break;
            }
            if at_left.1 <= at_right.1 {
                right = inner_right;
                inner_right = inner_left;
                at_right = at_left;
                inner_left = right - ratio * (right - left);
                at_left = AlphaPower::regress(voltages, logs, inner_left);
            } else {
                left = inner_left;
                inner_left = inner_right;
                at_left = at_right;
                inner_right = left + ratio * (right - left);
                at_right = AlphaPower::regress(voltages, logs, inner_right);
            }
        }

        let fit = best.0;
        if !fit.a.is_finite() || !fit.alpha.is_finite() {
            bail!("the alpha-power fit across supply did not converge");
        }
        let residual = voltages.iter().zip(logs).map(|(&v, y)| (y - fit.at(v)).abs()).fold(0.0, f64::max);
        Ok((fit, residual))
    }
}

/// Natural cubic spline through (x, y), x ascending, carried on linearly past the end nodes.
pub fn spline(x: &[f64], y: &[f64], at: f64) -> f64 {
    let n = x.len() - 1;
    let h: Vec<f64> = x.windows(2).map(|pair| pair[1] - pair[0]).collect();

    // second derivatives, zero at both ends
    let mut second = vec![0.0; n + 1];
    let mut diagonal = vec![0.0; n + 1];
    let mut right = vec![0.0; n + 1];
    for i in 1..n {
        diagonal[i] = 2.0 * (h[i - 1] + h[i]);
        right[i] = 6.0 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1]);
        if i > 1 {
            let factor = h[i - 1] / diagonal[i - 1];
            diagonal[i] -= factor * h[i - 1];
            right[i] -= factor * right[i - 1];
        }
    }
    for i in (1..n).rev() {
        second[i] = (right[i] - h[i] * second[i + 1]) / diagonal[i];
    }
    evaluate(x, y, &h, &second, at)
}

/// A cubic spline from its second derivatives at the nodes, carried on straight past the end nodes.
fn evaluate(x: &[f64], y: &[f64], h: &[f64], second: &[f64], at: f64) -> f64 {
    let n = x.len() - 1;
    if at < x[0] {
        let slope = (y[1] - y[0]) / h[0] - h[0] * (2.0 * second[0] + second[1]) / 6.0;
        return y[0] + slope * (at - x[0]);
    }
    if at > x[n] {
        let slope = (y[n] - y[n - 1]) / h[n - 1] + h[n - 1] * (second[n - 1] + 2.0 * second[n]) / 6.0;
        return y[n] + slope * (at - x[n]);
    }
    let i = (0..n).find(|&i| at <= x[i + 1]).unwrap_or(n - 1);
    let (left, right) = ((x[i + 1] - at) / h[i], (at - x[i]) / h[i]);
    left * y[i] + right * y[i + 1] + h[i] * h[i] / 6.0 * ((left.powi(3) - left) * second[i] + (right.powi(3) - right) * second[i + 1])
}

/// Cubic spline through (x, y), x ascending, not-a-knot at the first node and natural at the last,
/// carried on linearly past the end nodes. Near the lowest supply the delay bends most, and a natural
/// end there flattens the first interval (hdll inv_1 rise_transition at 1.30 V).
pub fn supply_spline(x: &[f64], y: &[f64], at: f64) -> Result<f64> {
    let n = x.len() - 1;
    if n < 2 {
        return Ok(spline(x, y, at));
    }
    let h: Vec<f64> = x.windows(2).map(|pair| pair[1] - pair[0]).collect();

    // second derivatives: the third derivative continuous at x[1], zero curvature at x[n]
    let mut matrix = vec![vec![0.0; n + 1]; n + 1];
    let mut right = vec![0.0; n + 1];
    matrix[0][0] = -1.0 / h[0];
    matrix[0][1] = 1.0 / h[0] + 1.0 / h[1];
    matrix[0][2] = -1.0 / h[1];
    for i in 1..n {
        matrix[i][i - 1] = h[i - 1];
        matrix[i][i] = 2.0 * (h[i - 1] + h[i]);
        matrix[i][i + 1] = h[i];
        right[i] = 6.0 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1]);
    }
    matrix[n][n] = 1.0;
    let second = eliminate(matrix, right)?;
    Ok(evaluate(x, y, &h, &second, at))
}

/// Gaussian elimination with partial pivoting of a small system; error where it is singular, as the
/// spline's system is for nodes out of order.
fn eliminate(mut matrix: Vec<Vec<f64>>, mut right: Vec<f64>) -> Result<Vec<f64>> {
    let size = right.len();
    for column in 0..size {
        let pivot = (column..size).max_by(|&a, &b| matrix[a][column].abs().total_cmp(&matrix[b][column].abs())).unwrap_or(column);
        if !(matrix[pivot][column].abs() > 1e-12) {
            bail!("the supply spline's system is singular");
        }
        matrix.swap(column, pivot);
        right.swap(column, pivot);
        for row in column + 1..size {
            let factor = matrix[row][column] / matrix[column][column];
            for k in column..size {
                matrix[row][k] -= factor * matrix[column][k];
            }
            right[row] -= factor * right[column];
        }
    }
    let mut result = vec![0.0; size];
    for row in (0..size).rev() {
        let known: f64 = (row + 1..size).map(|k| matrix[row][k] * result[k]).sum();
        result[row] = (right[row] - known) / matrix[row][row];
    }
    Ok(result)
}

fn check_axis(name: &str, unit: &str, axis: &[f64], least: usize) -> Result<()> {
    if axis.len() < least {
        bail!("{} {name} nodes given, the fit needs at least {least}", axis.len());
    }
    if let Some(bad) = axis.iter().find(|x| !x.is_finite()) {
        bail!("{name} node {bad} is not finite");
    }
    let mut sorted = axis.to_vec();
    sorted.sort_by(f64::total_cmp);
    if let Some(pair) = sorted.windows(2).find(|pair| pair[1] - pair[0] < SAME_NODE) {
        bail!("{name} node {} {unit} is repeated", pair[0]);
    }
    Ok(())
}

fn check(nodes: &Nodes, values: &[Vec<f64>], voltage: f64, temperature: f64) -> Result<()> {
    check_axis("temperature", "C", &nodes.temperatures, 3)?;
    check_axis("supply", "V", &nodes.voltages, 4)?;
    if values.len() != nodes.voltages.len() {
        bail!("{} rows of values for {} supply nodes", values.len(), nodes.voltages.len());
    }
    for (row, v) in values.iter().zip(&nodes.voltages) {
        if row.len() != nodes.temperatures.len() {
            bail!("{} values at {v} V for {} temperature nodes", row.len(), nodes.temperatures.len());
        }
        for (y, t) in row.iter().zip(&nodes.temperatures) {
            if !y.is_finite() {
                bail!("value {y} at {v} V and {t} C is not finite");
            }
        }
    }
    if !voltage.is_finite() || !temperature.is_finite() {
        bail!("target {voltage} V, {temperature} C is not finite");
    }
    Ok(())
}

/// Each supply node's natural cubic spline across temperature evaluated at the target temperature.
fn at_temperature(nodes: &Nodes, values: &[Vec<f64>], temperature: f64, transform: fn(f64) -> f64) -> Result<Vec<f64>> {
    let mut order: Vec<usize> = (0..nodes.temperatures.len()).collect();
    order.sort_by(|&a, &b| nodes.temperatures[a].total_cmp(&nodes.temperatures[b]));
    let x: Vec<f64> = order.iter().map(|&i| nodes.temperatures[i]).collect();
    Ok(values
        .iter()
        .map(|row| {
            let y: Vec<f64> = order.iter().map(|&i| transform(row[i])).collect();
            spline(&x, &y, temperature)
        })
        .collect())
}

fn fit_log(nodes: &Nodes, values: &[Vec<f64>], voltage: f64, temperature: f64, supply: Supply) -> Result<Fitted> {
    let logs = at_temperature(nodes, values, temperature, f64::ln)?;
    let (alpha_power, residual) = AlphaPower::fit(&nodes.voltages, &logs)?;
    let log = match supply {
        Supply::AlphaPower => {
            if voltage <= alpha_power.threshold {
                bail!("target supply {voltage} V is at or below the fitted threshold {:.4} V", alpha_power.threshold);
            }
            alpha_power.at(voltage)
        }
        Supply::Spline => spline_across(&nodes.voltages, &logs, voltage)?,
    };
    let value = log.exp();
    if !value.is_finite() {
        bail!("the supply fit gives {value} at {voltage} V");
    }
    Ok(Fitted { value, form: Form::Log, residual })
}

/// The supply spline through values at supply nodes given in any order.
fn spline_across(voltages: &[f64], at_nodes: &[f64], voltage: f64) -> Result<f64> {
    let mut order: Vec<usize> = (0..at_nodes.len()).collect();
    order.sort_by(|&a, &b| voltages[a].total_cmp(&voltages[b]));
    let x: Vec<f64> = order.iter().map(|&i| voltages[i]).collect();
    let y: Vec<f64> = order.iter().map(|&i| at_nodes[i]).collect();
    supply_spline(&x, &y, voltage)
}

fn fit_linear(nodes: &Nodes, values: &[Vec<f64>], voltage: f64, temperature: f64) -> Result<Fitted> {
    let at_nodes = at_temperature(nodes, values, temperature, |y| y)?;
    Ok(Fitted { value: spline_across(&nodes.voltages, &at_nodes, voltage)?, form: Form::Linear, residual: 0.0 })
}

/// Fits one entry. An entry that is not positive at every node is Linear. With the spline across
/// supply, a positive entry is Linear where a spline in y predicts each inner supply node from the
/// others better than one in ln y, and Log otherwise; with the alpha-power form it is Log.
pub fn entry(nodes: &Nodes, values: &[Vec<f64>], voltage: f64, temperature: f64, supply: Supply) -> Result<Fitted> {
    check(nodes, values, voltage, temperature)?;
    if !values.iter().flatten().all(|&y| y > 0.0) {
        return fit_linear(nodes, values, voltage, temperature);
    }
    // A delay at a long ramp can be positive at every node yet only a few ps at the highest
    // supply, where ln y bends far more than y does; the spline is then drawn in y.
    if supply == Supply::Spline && linear_predicts_better(nodes, values, temperature)? {
        let residual = fit_log(nodes, values, voltage, temperature, Supply::AlphaPower).map(|fitted| fitted.residual).unwrap_or(0.0);
        return Ok(Fitted { residual, ..fit_linear(nodes, values, voltage, temperature)? });
    }
    fit_log(nodes, values, voltage, temperature, supply)
}

/// Whether a supply spline in y predicts each inner supply node from the other nodes better than one
/// in ln y does, summed over the inner nodes, at the target temperature.
fn linear_predicts_better(nodes: &Nodes, values: &[Vec<f64>], temperature: f64) -> Result<bool> {
    let logs = at_temperature(nodes, values, temperature, f64::ln)?;
    let linear = at_temperature(nodes, values, temperature, |y| y)?;
    let mut order: Vec<usize> = (0..nodes.voltages.len()).collect();
    order.sort_by(|&a, &b| nodes.voltages[a].total_cmp(&nodes.voltages[b]));
    let (mut log_error, mut linear_error) = (0.0, 0.0);
    for &left_out in &order[1..order.len() - 1] {
        let kept: Vec<usize> = order.iter().copied().filter(|&i| i != left_out).collect();
        let supplies: Vec<f64> = kept.iter().map(|&i| nodes.voltages[i]).collect();
        let at = nodes.voltages[left_out];
        let truth = linear[left_out];
        log_error += (supply_spline(&supplies, &kept.iter().map(|&i| logs[i]).collect::<Vec<_>>(), at)?.exp() - truth).abs();
        linear_error += (supply_spline(&supplies, &kept.iter().map(|&i| linear[i]).collect::<Vec<_>>(), at)? - truth).abs();
    }
    Ok(linear_error < log_error)
}

/// Fits one entry in y whatever its sign (pin capacitance).
pub fn entry_in_y(nodes: &Nodes, values: &[Vec<f64>], voltage: f64, temperature: f64) -> Result<Fitted> {
    check(nodes, values, voltage, temperature)?;
    fit_linear(nodes, values, voltage, temperature)
}

/// Under this span of ln(node/header) at the middle point, a 1% error of the fitted transition
/// there would move the weight by more than a tenth.
const WEIGHT_SPAN: f64 = 0.1;

/// Weight of the slowest node's interpolation error at a target, from an always-positive quantity
/// given at the same points at the target, the header corner and the slowest node (the arc's
/// transition at every point of the node grid). It is ln(target/header) / ln(node/header) at the
/// middle point, and where that span is under 0.1 the least-squares w of ln(target/header) =
/// w ln(node/header) over every point, clamped to 0..1 either way. The middle point alone can hardly
/// move between the anchors (hdll inv_1 fall_transition at 0.65 ns and 7.9 fF is 158.5 ps at the
/// header corner and 162.8 ps at the slowest node). 0 where node and header agree to 1e-9 in ln at
/// every point. Error where the lists are empty or differ in length, where the middle is not one of
/// the points, or where any value is not positive or not finite.
pub fn weight(target: &[f64], header: &[f64], node: &[f64], middle: usize) -> Result<f64> {
    if target.is_empty() || target.len() != header.len() || target.len() != node.len() {
        bail!("{} target, {} header and {} node values for the error weight", target.len(), header.len(), node.len());
    }
    if middle >= target.len() {
        bail!("middle point {middle} of {} for the error weight", target.len());
    }
    let mut logs = Vec::with_capacity(target.len());
    for ((&target, &header), &node) in target.iter().zip(header).zip(node) {
        for (name, value) in [("target", target), ("header", header), ("node", node)] {
            if !value.is_finite() || value <= 0.0 {
                bail!("{name} {value} for the error weight is not a positive finite number");
            }
        }
        logs.push(((target / header).ln(), (node / header).ln()));
    }

    // the middle point, where it is well conditioned
    let (moved, span) = logs[middle];
    if span.abs() >= WEIGHT_SPAN {
        return Ok((moved / span).clamp(0.0, 1.0));
    }

    // least squares over every point
    if logs.iter().all(|(_, span)| span.abs() < 1e-9) {
        return Ok(0.0);
    }
    let product: f64 = logs.iter().map(|(moved, span)| moved * span).sum();
    let square: f64 = logs.iter().map(|(_, span)| span * span).sum();
    Ok((product / square).clamp(0.0, 1.0))
}

/// The written entry: the fitted value plus the blend of the two anchors' known interpolation
/// errors, (1 - w) * header_error + w * node_error, with w clamped to 0..1. Never divides.
pub fn blend(fitted: f64, header_error: f64, node_error: f64, weight: f64) -> f64 {
    let w = weight.clamp(0.0, 1.0);
    fitted + (1.0 - w) * header_error + w * node_error
}

/// Some(reason) where the target is model extrapolation: a temperature outside -40 to 125 C, or a
/// supply outside the nodes' supply range (inclusive ends are inside). None inside.
pub fn extrapolation(nodes: &Nodes, voltage: f64, temperature: f64) -> Option<String> {
    let lowest = nodes.voltages.iter().copied().fold(f64::INFINITY, f64::min);
    let highest = nodes.voltages.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let mut reasons = Vec::new();
    if !(TEMPERATURE_LOW..=TEMPERATURE_HIGH).contains(&temperature) {
        reasons.push(format!("temperature {temperature} C is outside {TEMPERATURE_LOW} to {TEMPERATURE_HIGH} C"));
    }
    if !(lowest..=highest).contains(&voltage) {
        reasons.push(format!("supply {voltage} V is outside the fit nodes' {lowest} to {highest} V"));
    }
    if reasons.is_empty() { None } else { Some(format!("model extrapolation: {}", reasons.join(" and "))) }
}

/// The names of the corners with the largest and the smallest value, in that order (largest
/// first); error on an empty list or a value that is not finite. Ties keep the first.
pub fn extremes<'a>(values: &[(&'a str, f64)]) -> Result<(&'a str, &'a str)> {
    let Some(&first) = values.first() else {
        bail!("no corners to compare");
    };
    if let Some((name, value)) = values.iter().find(|(_, value)| !value.is_finite()) {
        bail!("value {value} at corner {name} is not finite");
    }
    let (mut largest, mut smallest) = (first, first);
    for &(name, value) in &values[1..] {
        if value > largest.1 {
            largest = (name, value);
        }
        if value < smallest.1 {
            smallest = (name, value);
        }
    }
    Ok((largest.0, smallest.0))
}

#[cfg(test)]
mod tests {
    use super::*;

    const CORNERS: [(&str, f64, f64); 4] =
        [("tt_100C_1v80", 1.80, 100.0), ("tt_085C_1v60", 1.60, 85.0), ("tt_n20C_1v30", 1.30, -20.0), ("tt_150C_1v80", 1.80, 150.0)];

    fn nodes() -> Nodes {
        Nodes { voltages: vec![1.20, 1.35, 1.50, 1.70, 1.95], temperatures: vec![-40.0, 25.0, 75.0, 125.0] }
    }

    fn table(nodes: &Nodes, entry: impl Fn(f64, f64) -> f64) -> Vec<Vec<f64>> {
        nodes.voltages.iter().map(|&v| nodes.temperatures.iter().map(|&t| entry(v, t)).collect()).collect()
    }

    fn alpha_power(v: f64, t: f64) -> f64 {
        let d = t - 25.0;
        0.03 * v * (v - 0.42f64).powf(-1.35) * (0.0021 * d + 3e-6 * d * d).exp()
    }

    fn message(result: Result<Fitted>) -> String {
        result.unwrap_err().to_string()
    }

    #[test]
    fn alpha_power_recovered_off_node() {
        let n = nodes();
        let values = table(&n, alpha_power);
        for (v, t) in [(1.30, -20.0), (1.60, 85.0)] {
            let fitted = entry(&n, &values, v, t, Supply::AlphaPower).unwrap();
            let expected = alpha_power(v, t);
            assert_eq!(fitted.form, Form::Log);
            // the spline across temperature leaves part of the entry's (T - 25)^2 term
            assert!((fitted.value / expected - 1.0).abs() < 2e-3, "{} against {expected}", fitted.value);
            assert!(fitted.residual < 1e-6, "residual {}", fitted.residual);
        }
    }

    #[test]
    fn spline_across_supply_off_node() {
        // the written form passes through every node, and between them stays within 0.5% of an
        // alpha-power entry, whose residual it still reports; past 125 C it goes on straight, where
        // the entry's (T - 25)^2 term bends, so 1% there
        let n = nodes();
        let values = table(&n, alpha_power);
        for (v, t) in [(1.35, 25.0), (1.30, -20.0), (1.60, 85.0), (1.80, 100.0), (1.80, 150.0)] {
            let fitted = entry(&n, &values, v, t, Supply::Spline).unwrap();
            let tolerance = if n.voltages.contains(&v) && n.temperatures.contains(&t) { 1e-9 } else if t > 125.0 { 1e-2 } else { 5e-3 };
            assert!((fitted.value / alpha_power(v, t) - 1.0).abs() < tolerance, "{v} V {t} C: {} against {}", fitted.value, alpha_power(v, t));
            assert!(fitted.residual < 1e-6);
        }
    }

    #[test]
    fn temperature_spline_against_direct_runs() {
        // hdll inv_1 cell_fall at 2.5 ns and 0.5 fF, 1.70 V, from ngspice runs of the kit netlist at
        // -40, 25, 75 and 125 C; the run at 85 C gave 18.75 ps, where a quadratic through -40, 25
        // and 125 C alone gives 14.67 ps
        let n = Nodes { voltages: vec![1.20, 1.35, 1.50, 1.70, 1.95], temperatures: vec![-40.0, 25.0, 75.0, 125.0] };
        let row = [0.044455, 0.0146722, 0.0168928, 0.0293258];
        let values: Vec<Vec<f64>> = n.voltages.iter().map(|&v| row.iter().map(|y| y * (1.0 + (1.70 - v))).collect()).collect();
        let at_85 = entry_in_y(&n, &values, 1.70, 85.0).unwrap().value;
        assert!((at_85 - 0.0187533).abs() < 0.5e-3, "{at_85}");
        // between the two lowest nodes and past the highest one
        assert!((entry_in_y(&n, &values, 1.70, -40.0).unwrap().value - 0.044455).abs() < 1e-12);
        let cold = entry_in_y(&n, &values, 1.70, -20.0).unwrap().value;
        assert!(cold < 0.044455 && cold > 0.0146722, "{cold}");
        let hot = entry_in_y(&n, &values, 1.70, 150.0).unwrap().value;
        let slope = (entry_in_y(&n, &values, 1.70, 140.0).unwrap().value - entry_in_y(&n, &values, 1.70, 130.0).unwrap().value) / 10.0;
        assert!((hot - (entry_in_y(&n, &values, 1.70, 140.0).unwrap().value + 10.0 * slope)).abs() < 1e-12, "linear past 125 C");
    }

    #[test]
    fn supply_spline_by_hand() {
        // y = x^2 at 0, 1, 2: not-a-knot at 0 and natural at 2 give second derivatives 4, 2 and 0
        let (x, y) = ([0.0, 1.0, 2.0], [0.0, 1.0, 4.0]);
        for (at, expected) in [(0.0, 0.0), (0.5, 0.125), (1.0, 1.0), (2.0, 4.0), (-1.0, 2.0 / 3.0), (3.0, 22.0 / 3.0)] {
            let found = supply_spline(&x, &y, at).unwrap();
            assert!((found - expected).abs() < 1e-12, "{at}: {found}");
        }
        // the natural spline gives 0.3125 at 0.5
        assert!((spline(&x, &y, 0.5) - 0.3125).abs() < 1e-12);
        // nodes out of order make the system singular, which fails
        assert!(supply_spline(&[0.0, 1.0, 0.5], &[0.0, 1.0, 0.25], 0.3).is_err());
    }

    #[test]
    fn supply_spline_bends_at_the_lowest_node() {
        // an alpha-power entry bends most near the lowest supply, where the natural end flattens it
        let n = nodes();
        let logs: Vec<f64> = n.voltages.iter().map(|&v| alpha_power(v, 25.0).ln()).collect();
        let truth = alpha_power(1.27, 25.0).ln();
        let ours = (supply_spline(&n.voltages, &logs, 1.27).unwrap() - truth).abs();
        let natural = (spline(&n.voltages, &logs, 1.27) - truth).abs();
        assert!(ours < 0.5 * natural, "{ours} against {natural}");
        for (&v, &y) in n.voltages.iter().zip(&logs) {
            assert!((supply_spline(&n.voltages, &logs, v).unwrap() - y).abs() < 1e-12);
        }
    }

    #[test]
    fn alpha_power_residual_reported() {
        // a 1% bump on the 1.50 V node is left partly in the residual
        let n = nodes();
        let mut values = table(&n, alpha_power);
        for value in &mut values[2] {
            *value *= 1.01;
        }
        let fitted = entry(&n, &values, 1.60, 85.0, Supply::AlphaPower).unwrap();
        assert!(fitted.residual > 3e-3, "residual {}", fitted.residual);
        assert!(fitted.residual < 1e-2, "residual {}", fitted.residual);
    }

    #[test]
    fn four_supplies_are_enough() {
        let n = Nodes { voltages: vec![1.20, 1.50, 1.70, 1.95], temperatures: vec![-40.0, 25.0, 125.0] };
        let values = table(&n, alpha_power);
        let fitted = entry(&n, &values, 1.30, -20.0, Supply::AlphaPower).unwrap();
        assert!((fitted.value / alpha_power(1.30, -20.0) - 1.0).abs() < 1e-3);
    }

    #[test]
    fn target_below_threshold_fails() {
        let n = nodes();
        let values = table(&n, alpha_power);
        assert!(message(entry(&n, &values, 0.30, 25.0, Supply::AlphaPower)).contains("threshold"));
    }

    #[test]
    fn sign_change_is_linear() {
        let n = nodes();
        let line = |v: f64, t: f64| 0.02 * (v - 1.5) + 0.0001 * (t - 25.0);
        let values = table(&n, line);
        for (v, t) in [(1.30, -20.0), (1.60, 85.0), (1.80, 150.0), (1.10, 0.0)] {
            let fitted = entry(&n, &values, v, t, Supply::AlphaPower).unwrap();
            assert_eq!(fitted.form, Form::Linear);
            assert_eq!(fitted.residual, 0.0);
            assert!((fitted.value - line(v, t)).abs() < 1e-9, "{} against {}", fitted.value, line(v, t));
        }
    }

    #[test]
    fn spline_follows_a_curve_through_the_nodes() {
        // unsorted supplies, curved in V, so the spline itself is exercised
        let n = Nodes { voltages: vec![1.70, 1.20, 1.95, 1.35, 1.50], temperatures: vec![125.0, -40.0, 25.0] };
        let curve = |v: f64, t: f64| 0.5 * (v - 1.6) * (v - 1.6) - 0.01 + 1e-5 * t;
        let values = table(&n, curve);
        for &v in &n.voltages {
            assert!((entry(&n, &values, v, 60.0, Supply::AlphaPower).unwrap().value - curve(v, 60.0)).abs() < 1e-12);
        }
        let between = entry(&n, &values, 1.60, 60.0, Supply::AlphaPower).unwrap().value;
        assert!((between - curve(1.60, 60.0)).abs() < 2e-3, "{between}");
    }

    #[test]
    fn spline_extends_linearly() {
        let n = nodes();
        let values = table(&n, |v, _| (v - 1.5).powi(3));
        let at = |v| entry_in_y(&n, &values, v, 25.0).unwrap().value;
        let (low, high) = ((at(1.10) - at(1.00)) / 0.1, (at(2.20) - at(2.10)) / 0.1);
        assert!(((at(1.20) - at(1.10)) / 0.1 - low).abs() < 1e-9);
        assert!(((at(2.10) - at(2.00)) / 0.1 - high).abs() < 1e-9);
    }

    #[test]
    fn positive_entry_is_log_and_in_y_is_linear() {
        let n = nodes();
        let values = table(&n, alpha_power);
        assert_eq!(entry(&n, &values, 1.60, 85.0, Supply::AlphaPower).unwrap().form, Form::Log);
        let fitted = entry_in_y(&n, &values, 1.60, 85.0).unwrap();
        assert_eq!(fitted.form, Form::Linear);
        assert_eq!(fitted.residual, 0.0);
    }

    #[test]
    fn spline_form_chosen_by_the_inner_nodes() {
        // an alpha-power entry is predicted better in ln y, one linear in supply better in y,
        // though it is positive at every node
        let n = nodes();
        let curved = table(&n, alpha_power);
        assert_eq!(entry(&n, &curved, 1.60, 85.0, Supply::Spline).unwrap().form, Form::Log);
        let straight = table(&n, |v, t| 0.2 - 0.1 * v + 1e-5 * (t - 25.0));
        let fitted = entry(&n, &straight, 1.80, 100.0, Supply::Spline).unwrap();
        assert_eq!(fitted.form, Form::Linear);
        assert!((fitted.value - (0.2 - 0.18 + 75e-5)).abs() < 1e-12, "{}", fitted.value);
        // the alpha-power form keeps ln y
        assert_eq!(entry(&n, &straight, 1.80, 100.0, Supply::AlphaPower).unwrap().form, Form::Log);

        // a delay at a long ramp falling from 80 ps at 1.70 V to 4 ps at 1.95 V, positive at every
        // node, is within 2 ps at 1.80 V
        let falling = table(&n, |v, _| 0.080 - 0.304 * (v - 1.70));
        let fitted = entry(&n, &falling, 1.80, 25.0, Supply::Spline).unwrap();
        assert!((fitted.value - 0.0496).abs() < 0.002, "{}", fitted.value);
    }

    #[test]
    fn temperature_slope_picks_the_slowest_corner() {
        // a weak supply dependence, so the temperature slope decides the order
        let n = nodes();
        for (slope, slowest, fastest) in [(0.005, "tt_150C_1v80", "tt_n20C_1v30"), (-0.005, "tt_n20C_1v30", "tt_150C_1v80")] {
            for (scale, threshold) in [(0.02, 0.1), (0.05, 0.15), (0.3, 0.05)] {
                let delay = |v: f64, t: f64| scale * v * (v - threshold).powf(-1.05) * (slope * (t - 25.0) + 1e-6 * (t - 25.0).powi(2)).exp();
                let values = table(&n, delay);
                let fitted: Vec<(&str, f64)> =
                    CORNERS.iter().map(|&(name, v, t)| (name, entry(&n, &values, v, t, Supply::AlphaPower).unwrap().value)).collect();
                assert_eq!(extremes(&fitted).unwrap(), (slowest, fastest), "slope {slope}: {fitted:?}");
            }
        }
    }

    #[test]
    fn extremes_in_both_orders() {
        assert_eq!(extremes(&[("a", 1.0), ("b", 2.0), ("c", 0.5)]).unwrap(), ("b", "c"));
        assert_eq!(extremes(&[("c", 0.5), ("b", 2.0), ("a", 1.0)]).unwrap(), ("b", "c"));
        assert_eq!(extremes(&[("a", 3.0), ("b", 3.0), ("c", -1.0), ("d", -1.0)]).unwrap(), ("a", "c"));
        assert_eq!(extremes(&[("only", 4.0)]).unwrap(), ("only", "only"));
    }

    #[test]
    fn extremes_errors() {
        assert!(extremes(&[]).unwrap_err().to_string().contains("no corners"));
        assert!(extremes(&[("a", 1.0), ("b", f64::NAN)]).unwrap_err().to_string().contains("corner b"));
        assert!(extremes(&[("a", f64::INFINITY)]).is_err());
    }

    #[test]
    fn blend_of_opposite_errors() {
        assert!((blend(0.5, 0.003, -0.004, 0.25) - 0.50125).abs() < 1e-15);
        assert!((blend(0.5, 0.003, -0.004, -0.5) - 0.503).abs() < 1e-15);
        assert!((blend(0.5, 0.003, -0.004, 1.5) - 0.496).abs() < 1e-15);
    }

    #[test]
    fn weight_between_and_past_the_anchors() {
        let e = std::f64::consts::E;
        assert!((weight(&[e], &[1.0], &[e * e], 0).unwrap() - 0.5).abs() < 1e-12);
        assert!((weight(&[1.5], &[2.0], &[1.0], 0).unwrap() - (0.75f64).ln() / (0.5f64).ln()).abs() < 1e-12);
        // just past each end of 0..1, and a node that agrees with the header at every point
        assert_eq!(weight(&[0.999], &[1.0], &[e], 0).unwrap(), 0.0);
        assert_eq!(weight(&[e * 1.001], &[1.0], &[e], 0).unwrap(), 1.0);
        assert_eq!(weight(&[3.0], &[2.0], &[1.0], 0).unwrap(), 0.0);
        assert_eq!(weight(&[0.5], &[2.0], &[1.0], 0).unwrap(), 1.0);
        assert_eq!(weight(&[1.5, 2.0], &[1.0, 1.0], &[1.0, 1.0 + 1e-10], 1).unwrap(), 0.0);
        assert_eq!(weight(&[1.5, 2.0], &[1.0, 1.0], &[1.0, 1.0 + 2e-9], 1).unwrap(), 1.0);
    }

    #[test]
    fn weight_by_least_squares_where_the_middle_hardly_moves() {
        // ln(node/header) is 1 at the first point and s at the middle, ln(target/header) 0.3 and
        // 0.05: the middle alone gives 0.05 / s, and the least squares (0.3 + 0.05 s) / (1 + s^2)
        let at = |span: f64| {
            let (header, node, target) = ([1.0, 1.0], [1f64.exp(), span.exp()], [0.3f64.exp(), 0.05f64.exp()]);
            (weight(&target, &header, &node, 1).unwrap(), weight(&[target[1], target[0]], &header, &[node[1], node[0]], 0).unwrap())
        };
        for span in [0.1 * (1.0 + 1e-6), 0.2, 0.5] {
            let (first, swapped) = at(span);
            assert!((first - 0.05 / span).abs() < 1e-9, "{span}: {first}");
            assert_eq!(first, swapped);
        }
        for span in [0.1 * (1.0 - 1e-6), 0.02, -0.05] {
            let (first, swapped) = at(span);
            let expected = (0.3 + 0.05 * span) / (1.0 + span * span);
            assert!((first - expected).abs() < 1e-9, "{span}: {first} against {expected}");
            assert!((first - swapped).abs() < 1e-15);
        }
        // hdll inv_1 fall_transition at tt_100C_1v80 at the middle of the node grid, ns: alone it
        // gives ln(166.3/158.5) / ln(162.8/158.5) > 1, clamped to 1, and falls to the least squares
        assert_eq!(weight(&[0.16630], &[0.15850], &[0.16276], 0).unwrap(), 1.0);
        let steep = weight(&[0.16630, 0.1200], &[0.15850, 0.1100], &[0.16276, 0.5000], 0).unwrap();
        assert!(steep > 0.0 && steep < 0.1, "{steep}");
    }

    #[test]
    fn weight_rejects_bad_inputs() {
        for (target, header, node) in [(0.0, 1.0, 2.0), (1.0, -1.0, 2.0), (1.0, 1.0, f64::NAN), (f64::INFINITY, 1.0, 2.0)] {
            assert!(weight(&[1.0, target], &[1.0, header], &[2.0, node], 0).is_err(), "{target} {header} {node}");
        }
        assert!(weight(&[], &[], &[], 0).unwrap_err().to_string().contains("0 target"));
        assert!(weight(&[1.0, 1.0], &[1.0], &[2.0, 2.0], 0).is_err());
        assert!(weight(&[1.0, 1.0], &[1.0, 1.0], &[2.0], 0).is_err());
        assert!(weight(&[1.0, 1.0], &[1.0, 1.0], &[2.0, 2.0], 2).unwrap_err().to_string().contains("middle point 2"));
    }

    #[test]
    fn extrapolation_limits() {
        let n = nodes();
        assert_eq!(extrapolation(&n, 1.80, 125.0), None);
        assert_eq!(extrapolation(&n, 1.80, -40.0), None);
        assert_eq!(extrapolation(&n, 1.20, 25.0), None);
        assert_eq!(extrapolation(&n, 1.95, 25.0), None);
        assert!(extrapolation(&n, 1.80, 125.1).unwrap().contains("temperature"));
        assert!(extrapolation(&n, 1.80, -40.1).unwrap().contains("temperature"));
        assert!(extrapolation(&n, 1.19, 25.0).unwrap().contains("supply"));
        assert!(extrapolation(&n, 1.96, 25.0).unwrap().contains("supply"));
        assert!(extrapolation(&n, 1.80, 150.0).is_some());
    }

    #[test]
    fn bad_shapes_fail() {
        let n = nodes();
        let values = table(&n, alpha_power);
        assert!(message(entry(&n, &values[..4], 1.6, 85.0, Supply::AlphaPower)).contains("rows"));
        let mut short = values.clone();
        short[1].pop();
        assert!(message(entry(&n, &short, 1.6, 85.0, Supply::AlphaPower)).contains("values at 1.35 V"));
    }

    #[test]
    fn non_finite_values_fail() {
        let n = nodes();
        for bad in [f64::NAN, f64::INFINITY] {
            let mut values = table(&n, alpha_power);
            values[3][3] = bad;
            assert!(message(entry(&n, &values, 1.6, 85.0, Supply::AlphaPower)).contains("at 1.7 V and 125 C"));
            assert!(message(entry_in_y(&n, &values, 1.6, 85.0)).contains("not finite"));
        }
        assert!(message(entry(&n, &table(&n, alpha_power), f64::NAN, 85.0, Supply::AlphaPower)).contains("target"));
    }

    #[test]
    fn too_few_nodes_fail() {
        let two = Nodes { voltages: vec![1.20, 1.35, 1.50, 1.70, 1.95], temperatures: vec![-40.0, 125.0] };
        assert!(message(entry(&two, &table(&two, alpha_power), 1.6, 85.0, Supply::AlphaPower)).contains("2 temperature nodes"));
        let three = Nodes { voltages: vec![1.20, 1.50, 1.95], temperatures: vec![-40.0, 25.0, 125.0] };
        assert!(message(entry(&three, &table(&three, alpha_power), 1.6, 85.0, Supply::AlphaPower)).contains("3 supply nodes"));
    }

    #[test]
    fn repeated_nodes_fail() {
        let supply = Nodes { voltages: vec![1.20, 1.35, 1.50, 1.50, 1.95], temperatures: vec![-40.0, 25.0, 125.0] };
        assert!(message(entry(&supply, &table(&supply, alpha_power), 1.6, 85.0, Supply::AlphaPower)).contains("supply node 1.5 V is repeated"));
        let temperature = Nodes { voltages: vec![1.20, 1.35, 1.50, 1.70, 1.95], temperatures: vec![-40.0, 25.0, 25.0, 125.0] };
        assert!(message(entry(&temperature, &table(&temperature, alpha_power), 1.6, 85.0, Supply::AlphaPower)).contains("temperature node 25 C is repeated"));
    }
}
