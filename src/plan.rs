//! The library plan in cells/plan.toml.

use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PlannedCell {
    pub name: String,
    /// inv, buf, clkbuf, clkinv, invhs or invls
    pub family: String,
    pub drive: u32,
    pub function: String,
    pub footprint: String,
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
        toml::from_str(&text).with_context(|| format!("{} is not a cell plan", path.display()))
    }

    pub fn drawn(&self) -> impl Iterator<Item = &PlannedCell> {
        self.cell.iter().filter(|c| c.drawn)
    }
}
