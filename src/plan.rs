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
    /// only clock and skewed cells state one, a plain drive takes its kit neighbours'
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

    /// The kit neighbours by rising drive. Each must have a finite, positive max_capacitance, and a
    /// larger drive the larger figure, or a minimum or maximum over them would drop the odd one.
    pub fn neighbour_drives<'a>(&self, template: &'a Template) -> Result<Vec<&'a KitDrive>> {
        if self.neighbours.is_empty() {
            bail!("{} names no kit neighbour", self.name);
        }
        let mut drives = Vec::new();
        for name in &self.neighbours {
            let drive = template.kit_drive(name).with_context(|| format!("neighbour of {}", self.name))?;
            if drive.drive == 0 || !(drive.max_capacitance_pf.is_finite() && drive.max_capacitance_pf > 0.0) {
                bail!(
                    "{}: {}, the neighbour of {}, has drive {} and max_capacitance {} pF",
                    template.origin(),
                    drive.name,
                    self.name,
                    drive.drive,
                    drive.max_capacitance_pf
                );
            }
            drives.push(drive);
        }
        drives.sort_by_key(|drive| drive.drive);
        for pair in drives.windows(2) {
            let (smaller, larger) = (pair[0], pair[1]);
            if smaller.drive == larger.drive || smaller.max_capacitance_pf >= larger.max_capacitance_pf {
                bail!(
                    "{}: the neighbours of {} do not grow with the drive: {} of drive {} has {} pF, {} of drive {} has {} pF",
                    template.origin(),
                    self.name,
                    smaller.name,
                    smaller.drive,
                    smaller.max_capacitance_pf,
                    larger.name,
                    larger.drive,
                    larger.max_capacitance_pf
                );
            }
        }
        Ok(drives)
    }

    /// A plain drive's footprint is that of its kit neighbours in the platform's Liberty, which must agree.
    pub fn footprint(&self, template: &Template) -> Result<String> {
        if let Some(footprint) = &self.footprint {
            return Ok(footprint.clone());
        }
        template.check_platform_liberty().with_context(|| format!("the footprint of {}", self.name))?;
        let neighbours = self.neighbour_drives(template)?;
        let first = &neighbours[0].footprint;
        if let Some(other) = neighbours.iter().find(|drive| &drive.footprint != first) {
            bail!(
                "{}: the neighbours of {} disagree on the footprint: {} has \"{first}\", {} has \"{}\"",
                template.origin(),
                self.name,
                neighbours[0].name,
                other.name,
                other.footprint
            );
        }
        if let Some(other) = neighbours.iter().find(|drive| drive.family != self.family) {
            bail!("{}: {} is of the {} family, but its neighbour {} is of the {} family", template.origin(), self.name, self.family, other.name, other.family);
        }
        if first.is_empty() {
            bail!("{}: the neighbours of {} have an empty footprint", template.origin(), self.name);
        }
        Ok(first.clone())
    }

    /// Our drive times the kit's max_capacitance per unit of drive, the least of the template's
    /// bound and the neighbours' figures.
    pub fn drive_max_capacitance(&self, template: &Template) -> Result<f64> {
        let neighbours = self.neighbour_drives(template)?;
        let bound = template.max_capacitance_per_drive_pf;
        if !(bound.is_finite() && bound > 0.0) {
            bail!("{} gives max_capacitance_per_drive_pf {bound}", template.origin());
        }
        let per_drive = neighbours.iter().map(|drive| drive.max_capacitance_pf / drive.drive as f64).fold(bound, f64::min);
        Ok(per_drive * self.drive as f64)
    }
}
