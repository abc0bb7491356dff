//! Reading the solver's answer back by variable name.

use crate::geom::Nm;
use crate::model::ModelMeta;
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Deserialize)]
pub struct Solution {
    pub status: String,
    pub objective: i64,
    pub best_bound: i64,
    pub values: BTreeMap<String, i64>,
    /// sha256 of the model file the answer belongs to
    pub model_sha256: Option<String>,
}

impl Solution {
    pub fn load(path: &Path) -> Result<Solution> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the solution {}", path.display()))?;
        let solution: Solution = serde_json::from_str(&text).with_context(|| format!("{} is not a solver answer", path.display()))?;
        if solution.status != "OPTIMAL" {
            bail!("{}: status {}, only OPTIMAL is drawn", path.display(), solution.status);
        }
        Ok(solution)
    }

    pub fn value(&self, name: &str) -> Result<i64> {
        self.values.get(name).copied().with_context(|| format!("the solution has no variable {name}"))
    }

    pub fn flag(&self, name: &str) -> Result<bool> {
        match self.value(name)? {
            0 => Ok(false),
            1 => Ok(true),
            other => bail!("{name} is {other}, not a Boolean"),
        }
    }
}

/// The proven lower bound on width in sites. The second objective term is below the weight,
/// so rounding down is exact; rounding up would add a site to every cell.
pub fn width_bound(best_bound: i64, weight: i64) -> i64 {
    best_bound.div_euclid(weight)
}

/// The bound of an answer drawn at `width_sites`; a bound above the drawn width is a broken answer.
pub fn checked_bound(cell: &str, width_sites: i64, best_bound: i64, weight: i64) -> Result<i64> {
    let bound = width_bound(best_bound, weight);
    if bound <= 0 {
        bail!("{cell}: proven bound {bound} sites; a model without its width objective proves nothing");
    }
    if bound > width_sites {
        bail!("{cell}: proven bound {bound} exceeds the drawn width {width_sites}");
    }
    Ok(bound)
}

/// The Metal1 and poly spans of one stage, left and right ends in nm.
#[derive(Debug, Clone, PartialEq)]
pub struct StageSpans {
    pub lower: (Nm, Nm),
    pub upper: (Nm, Nm),
    pub gate: (Nm, Nm),
    pub spine: (Nm, Nm),
    pub join_x: Nm,
}

#[derive(Debug, Clone)]
pub struct Placement {
    pub width_sites: i64,
    pub width_bound: i64,
    pub gate_x: Vec<Nm>,
    pub pmos_present: Vec<bool>,
    pub nmos_present: Vec<bool>,
    pub pmos_drain_left: Vec<bool>,
    pub nmos_drain_left: Vec<bool>,
    pub pmos_shared: Vec<bool>,
    pub nmos_shared: Vec<bool>,
    pub nmos_top: Nm,
    pub pmos_bottom: Nm,
    pub lower_bar_y: Nm,
    pub stages: Vec<StageSpans>,
}

pub fn decode(meta: &ModelMeta, solution: &Solution) -> Result<Placement> {
    let f = &meta.frame;
    let n = f.columns;
    let grid = meta.rules.grid;
    let coord = |name: &str| -> Result<Nm> { Ok(solution.value(name)? * grid) };
    let span = |name: &str| -> Result<(Nm, Nm)> { Ok((coord(&format!("{name}_lo"))?, coord(&format!("{name}_hi"))?)) };
    let flags = |name: &dyn Fn(usize) -> String, count: usize| -> Result<Vec<bool>> { (0..count).map(|c| solution.flag(&name(c))).collect() };
    let device = |c: usize, pmos: bool| {
        let stage = &f.stages[f.stage_of(c)];
        if pmos { stage.pmos.to_lowercase() } else { stage.nmos.to_lowercase() }
    };
    let width_sites = solution.value("width_sites")?;
    let width_bound = checked_bound(&meta.cell, width_sites, solution.best_bound, meta.width_weight)?;
    let stages = (0..f.stages.len())
        .map(|s| {
            Ok(StageSpans {
                lower: span(&format!("stage_{s}_lower"))?,
                upper: span(&format!("stage_{s}_upper"))?,
                gate: span(&format!("stage_{s}_gate"))?,
                spine: span(&format!("stage_{s}_spine"))?,
                join_x: coord(&format!("stage_{s}_join_x"))?,
            })
        })
        .collect::<Result<Vec<_>>>()?;
    Ok(Placement {
        width_sites,
        width_bound,
        gate_x: (0..n).map(|c| coord(&format!("col_{c}_gate_x"))).collect::<Result<_>>()?,
        pmos_present: flags(&|c| format!("col_{c}_is_{}", device(c, true)), n)?,
        nmos_present: flags(&|c| format!("col_{c}_is_{}", device(c, false)), n)?,
        pmos_drain_left: flags(&|c| format!("col_{c}_pmos_drain_left"), n)?,
        nmos_drain_left: flags(&|c| format!("col_{c}_nmos_drain_left"), n)?,
        pmos_shared: flags(&|c| format!("gap_{c}_pmos_shared"), n.saturating_sub(1))?,
        nmos_shared: flags(&|c| format!("gap_{c}_nmos_shared"), n.saturating_sub(1))?,
        nmos_top: coord("nmos_top")?,
        pmos_bottom: coord("pmos_bottom")?,
        lower_bar_y: coord("lower_bar_y")?,
        stages,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bound_rounds_down() {
        let weight = 100_000_000;
        assert_eq!(width_bound(5 * weight + 37, weight), 5);
        assert_eq!(width_bound(5 * weight, weight), 5);
        assert_eq!(width_bound(5 * weight - 1, weight), 4);
    }

    #[test]
    fn bound_above_the_drawn_width_fails() {
        let weight = 100_000_000;
        assert_eq!(checked_bound("x", 5, 5 * weight + 37, weight).unwrap(), 5);
        assert_eq!(checked_bound("x", 6, 5 * weight + 37, weight).unwrap(), 5);
        assert!(checked_bound("x", 4, 5 * weight + 37, weight).is_err());
        assert!(checked_bound("x", 17, 0, weight).is_err());
        assert!(checked_bound("x", 17, weight - 1, weight).is_err());
        assert_eq!(checked_bound("x", 17, weight, weight).unwrap(), 1);
    }
}
