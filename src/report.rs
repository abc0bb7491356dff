//! Drawing reports of the cells
//!
//! A report gives a cell's width and area, and tells whether it is drawn more than a site above
//! its bound.

use crate::geom::Nm;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellReport {
    pub cell: String,
    pub width_sites: i64,
    pub width_bound: i64,
    pub area_um2: f64,
    pub smallest_poly_gap_nm: i64,
    pub poly_gap_rule: String,
    pub gate_area_um2: f64,
    pub diffusion_area_um2: f64,
}

/// A cell may be drawn one site above its proven bound; more than that is a listed miss.
pub fn above_target(report: &CellReport) -> bool {
    report.width_sites > report.width_bound + 1
}

pub fn load(path: &Path, cell: &str) -> Result<CellReport> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{cell} has no drawing report {}", path.display()))?;
    let report: CellReport = toml::from_str(&text).with_context(|| format!("{} is not a drawing report", path.display()))?;
    if report.cell != cell {
        bail!("{} reports {}, not {cell}", path.display(), report.cell);
    }
    if report.width_bound <= 0 || report.width_sites < report.width_bound {
        bail!("{}: width {} sites against bound {} cannot both hold", path.display(), report.width_sites, report.width_bound);
    }
    Ok(report)
}

/// The report's area, which the Liberty states, must be the drawn sites times the template's
/// site, to the float's own rounding.
pub fn check_area(report: &CellReport, path: &Path, site_width: Nm, row_height: Nm) -> Result<()> {
    let file = path.display();
    let area = report.area_um2;
    if !(area.is_finite() && area > 0.0) {
        bail!("{file}: area_um2 is {area}, but an area must be finite and positive");
    }
    let expected = (report.width_sites * site_width * row_height) as f64 / 1e6;
    if !crate::char::reduce::same(area, expected) {
        bail!(
            "{file}: area_um2 is {area}, but {} sites of {site_width} x {row_height} nm make {expected} um2",
            report.width_sites
        );
    }
    Ok(())
}
