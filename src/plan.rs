//! The library plan in cells/plan.toml.

use crate::template::{KitDrive, Template};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

/// Families whose cells share their kit neighbours' footprint, so that the resizer can swap them.
pub const PLAIN_FAMILIES: [&str; 2] = ["inv", "buf"];

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PlannedCell {
    pub name: String,
    /// inv, buf, clkbuf, clkinv, invhs or invls
    pub family: String,
    pub drive: u32,
    pub function: String,
    /// clock and skewed cells only; a plain drive takes its kit neighbours'
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub footprint: Option<String>,
    pub neighbours: Vec<String>,
    pub purpose: String,
    pub drawn: bool,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Plan {
    pub cell: Vec<PlannedCell>,
}

impl Plan {
    pub fn load(path: &Path) -> Result<Plan> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the plan {}", path.display()))?;
        let plan: Plan = toml::from_str(&text).with_context(|| format!("{} is not a cell plan", path.display()))?;
        for cell in &plan.cell {
            match (cell.is_plain(), &cell.footprint) {
                (true, Some(footprint)) => bail!(
                    "{}: {} states footprint \"{footprint}\", but a plain drive takes its kit neighbours' footprint from the platform's Liberty",
                    path.display(),
                    cell.name
                ),
                (false, None) => bail!("{}: {} is a {} cell and needs a footprint of its own", path.display(), cell.name, cell.family),
                _ => {}
            }
        }
        Ok(plan)
    }

    pub fn drawn(&self) -> impl Iterator<Item = &PlannedCell> {
        self.cell.iter().filter(|c| c.drawn)
    }
}

impl PlannedCell {
    pub fn is_plain(&self) -> bool {
        PLAIN_FAMILIES.contains(&self.family.as_str())
    }

    fn neighbour_drives<'a>(&self, template: &'a Template) -> Result<Vec<&'a KitDrive>> {
        if self.neighbours.is_empty() {
            bail!("{} names no kit neighbour", self.name);
        }
        self.neighbours.iter().map(|name| template.kit_drive(name).with_context(|| format!("neighbour of {}", self.name))).collect()
    }

    /// A plain drive's footprint is that of its kit neighbours, which must agree.
    pub fn footprint(&self, template: &Template) -> Result<String> {
        if let Some(footprint) = &self.footprint {
            return Ok(footprint.clone());
        }
        let neighbours = self.neighbour_drives(template)?;
        let first = &neighbours[0].footprint;
        if let Some(other) = neighbours.iter().find(|drive| &drive.footprint != first) {
            bail!("the neighbours of {} disagree on the footprint: {} has \"{first}\", {} has \"{}\"", self.name, neighbours[0].name, other.name, other.footprint);
        }
        Ok(first.clone())
    }

    /// The kit's max_capacitance per unit of drive, the smallest of the neighbours', times our drive.
    pub fn drive_max_capacitance(&self, template: &Template) -> Result<f64> {
        let neighbours = self.neighbour_drives(template)?;
        let per_drive = neighbours.iter().map(|drive| drive.max_capacitance_pf / drive.drive as f64).fold(f64::INFINITY, f64::min);
        Ok(per_drive * self.drive as f64)
    }
}
