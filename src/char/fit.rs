//! The slew rule's limit, fitted on the kit's own cells
//!
//! The kit gives each inverter and buffer 0.3 pF per unit of drive. The slew rule takes the
//! largest load at which the slower edge, at the limit corner and the largest input slew, stays
//! within a limit, and the drive rule caps it at the kit's figure per unit of drive. The fitted
//! limit is the least at which every kit cell keeps its own figure under the smaller of the two:
//! the slowest edge any of them gives at its kit max_capacitance, rounded up to 1 ps.

use super::reduce::{load_json, max_capacitance, Limit};
use anyhow::{bail, Context, Result};
use std::path::Path;

/// The stated limit may differ from the fit by its rounding to 1 ps, and no more.
pub const STATED_TOLERANCE_NS: f64 = 0.0005;

/// A kit cell's limit run and the kit's max_capacitance for it.
#[derive(Debug, Clone, PartialEq)]
pub struct KitRun {
    pub cell: String,
    pub kit_max_capacitance_pf: f64,
    pub loads_pf: Vec<f64>,
    pub slower_transition_ns: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct FittedCell {
    pub cell: String,
    pub kit_max_capacitance_pf: f64,
    /// the slower edge at the kit's max_capacitance
    pub transition_at_kit_ns: f64,
    /// the slew rule's figure at the fitted limit
    pub fitted_max_capacitance_pf: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Fit {
    pub slew_limit_ns: f64,
    pub cells: Vec<FittedCell>,
}

/// The slower edge at `load_pf`, on a straight line between the two limit loads around it.
pub fn transition_at(loads_pf: &[f64], slower_transition_ns: &[f64], load_pf: f64) -> Result<f64> {
    if loads_pf.len() != slower_transition_ns.len() || loads_pf.len() < 2 {
        bail!("the limit run needs two or more loads with a transition each");
    }
    if !(load_pf.is_finite() && load_pf >= loads_pf[0] && load_pf <= *loads_pf.last().unwrap()) {
        bail!("{load_pf} pF lies outside the limit loads {} to {} pF", loads_pf[0], loads_pf.last().unwrap());
    }
    let k = (1..loads_pf.len()).find(|&k| loads_pf[k] >= load_pf).unwrap();
    let (l0, l1, t0, t1) = (loads_pf[k - 1], loads_pf[k], slower_transition_ns[k - 1], slower_transition_ns[k]);
    Ok(t0 + (load_pf - l0) * (t1 - t0) / (l1 - l0))
}

fn check_run(run: &KitRun) -> Result<()> {
    let loads_rise = run.loads_pf.windows(2).all(|pair| pair[0] < pair[1]);
    let transitions_rise = run.slower_transition_ns.windows(2).all(|pair| pair[0] <= pair[1]);
    let positive = |values: &[f64]| values.iter().all(|value| value.is_finite() && *value > 0.0);
    if !(loads_rise && transitions_rise && positive(&run.loads_pf) && positive(&run.slower_transition_ns)) {
        bail!("{}: the limit run's loads must be positive and rising, and its slower edge positive and never falling with load", run.cell);
    }
    Ok(())
}

/// The slowest edge of the kit cells at their own max_capacitance, rounded up to 1 ps, so that the
/// slew rule leaves each at least its kit figure. Each figure under the fitted limit, capped by the
/// kit's, must then be the kit's.
pub fn fit(runs: &[KitRun]) -> Result<Fit> {
    if runs.is_empty() {
        bail!("no kit cell to fit the slew limit on");
    }
    let mut at_kit = Vec::new();
    for run in runs {
        if !(run.kit_max_capacitance_pf.is_finite() && run.kit_max_capacitance_pf > 0.0) {
            bail!("{}: the kit's max_capacitance {} pF is not a positive figure", run.cell, run.kit_max_capacitance_pf);
        }
        check_run(run)?;
        let transition = transition_at(&run.loads_pf, &run.slower_transition_ns, run.kit_max_capacitance_pf).with_context(|| format!("{}", run.cell))?;
        at_kit.push(transition);
    }
    let slowest = at_kit.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let slew_limit_ns = (slowest * 1e3).ceil() / 1e3;
    let mut cells = Vec::new();
    for (run, transition) in runs.iter().zip(at_kit) {
        let figure = max_capacitance(&run.loads_pf, &run.slower_transition_ns, slew_limit_ns).with_context(|| format!("{} at the fitted limit {slew_limit_ns} ns", run.cell))?;
        if figure.min(run.kit_max_capacitance_pf) != run.kit_max_capacitance_pf {
            bail!("{}: at the fitted limit {slew_limit_ns} ns the slew rule gives {figure} pF, below the kit's {} pF", run.cell, run.kit_max_capacitance_pf);
        }
        cells.push(FittedCell {
            cell: run.cell.clone(),
            kit_max_capacitance_pf: run.kit_max_capacitance_pf,
            transition_at_kit_ns: transition,
            fitted_max_capacitance_pf: figure,
        });
    }
    Ok(Fit { slew_limit_ns, cells })
}

/// Each kit cell's figure under `limit_ns`, capped by the kit's, must be the kit's.
pub fn check_limit(runs: &[KitRun], limit_ns: f64) -> Result<()> {
    for run in runs {
        let figure = max_capacitance(&run.loads_pf, &run.slower_transition_ns, limit_ns).with_context(|| format!("{} at a limit of {limit_ns} ns", run.cell))?;
        if figure < run.kit_max_capacitance_pf {
            bail!("{}: a slew limit of {limit_ns} ns gives {figure} pF, below the kit's {} pF", run.cell, run.kit_max_capacitance_pf);
        }
    }
    Ok(())
}

/// The stated limit must be the fit's, within its rounding.
pub fn check_stated(fit: &Fit, stated_ns: f64) -> Result<()> {
    if !((fit.slew_limit_ns - stated_ns).abs() <= STATED_TOLERANCE_NS) {
        bail!("the kit cells fit a slew limit of {} ns, but the characterisation states {stated_ns} ns", fit.slew_limit_ns);
    }
    Ok(())
}

/// A kit cell's limit run from its limit.json, with the kit's figure from the template.
pub fn kit_run(path: &Path, cell: &str, kit_max_capacitance_pf: f64) -> Result<KitRun> {
    let limit: Limit = load_json(path, "a limit result")?;
    if limit.cell != cell {
        bail!("{}: the limit result names {}, not {cell}", path.display(), limit.cell);
    }
    Ok(KitRun { cell: cell.to_string(), kit_max_capacitance_pf, loads_pf: limit.loads_pf, slower_transition_ns: limit.slower_transition_ns })
}
