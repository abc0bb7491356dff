//! The kit template as later steps read it back.

use crate::geom::Nm;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

pub fn um_to_nm(um: f64) -> Nm {
    (um * 1000.0).round() as Nm
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub struct GdsLayer {
    pub layer: i16,
    pub datatype: i16,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Layers {
    pub activ: GdsLayer,
    pub gatpoly: GdsLayer,
    pub cont: GdsLayer,
    pub psd: GdsLayer,
    pub nwell: GdsLayer,
    pub metal1: GdsLayer,
    pub metal1_pin: GdsLayer,
    pub metal1_text: GdsLayer,
    pub boundary: GdsLayer,
}

/// Row geometry shared by every kit cell, in nm.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Row {
    pub site_name: String,
    pub site_width: Nm,
    pub row_height: Nm,
    pub rail_width: Nm,
    pub nwell_bottom: Nm,
    pub nwell_top: Nm,
    pub nwell_side: Nm,
    pub psd_device_bottom: Nm,
    pub psd_device_top: Nm,
    pub psd_tie_bottom: Nm,
    pub psd_tie_top: Nm,
    /// the smallest pSD overhang past the cell side among the sampled kit cells
    pub psd_side: Nm,
    pub well_tie_bottom: Nm,
    pub well_tie_top: Nm,
    pub substrate_tie_bottom: Nm,
    pub substrate_tie_top: Nm,
    /// x of the first tie contact's left edge; later ones repeat on the site pitch
    pub tie_contact_offset: Nm,
}

/// Metal2 router tracks from the ORFS platform.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Tracks {
    pub metal2_x_offset: Nm,
    pub metal2_x_pitch: Nm,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct KitCell {
    pub name: String,
    pub width: Nm,
    pub psd_side_left: Nm,
    pub psd_side_right: Nm,
}

/// A kit inverter or buffer as the ORFS platform's Liberty gives it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct KitDrive {
    pub name: String,
    /// inv or buf
    pub family: String,
    pub drive: u32,
    pub footprint: String,
    pub max_capacitance_pf: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Template {
    pub generator: String,
    pub kit: String,
    pub layers: Layers,
    pub row: Row,
    pub tracks: Tracks,
    /// rule values in um, as named in the kit's DRC deck (Gat_b, Cnt_f, ...)
    pub rules: BTreeMap<String, f64>,
    pub kit_cells: Vec<KitCell>,
    pub inv_drives: Vec<u32>,
    pub buf_drives: Vec<u32>,
    /// the platform's Liberty, which the flow loads and our footprints follow
    pub kit_drives: Vec<KitDrive>,
    /// planned cells dropped in favour of a kit cell of the same function and drive
    #[serde(default)]
    pub replaced: Vec<Replaced>,
}

impl Template {
    pub fn load(path: &Path) -> Result<Template> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the template {}", path.display()))?;
        let template: Template = toml::from_str(&text)
            .with_context(|| format!("{} is not a template", path.display()))?;
        Ok(template)
    }

    pub fn kit_drive(&self, name: &str) -> Result<&KitDrive> {
        match self.kit_drives.iter().find(|drive| drive.name == name) {
            Some(drive) => Ok(drive),
            None => bail!("the template has no kit inverter or buffer {name}"),
        }
    }

    /// A rule value in nm; a rule the template lacks is an error, never a default.
    pub fn rule(&self, name: &str) -> Result<Nm> {
        match self.rules.get(name) {
            Some(v) => Ok(um_to_nm(*v)),
            None => bail!("the template has no rule {name}"),
        }
    }
}

/// Rule names the model, the enumerator and the writer use.
pub const RULES_USED: &[&str] = &[
    "Act_a", "Act_b", "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d",
    "Cnt_e", "Cnt_f", "M1_a", "M1_b", "M1_c1", "NW_c", "NW_d", "pSD_c", "pSD_d", "pSD_i", "pSD_j", "V1_a", "V1_c",
    "V1_c1", "grid",
];

/// A planned cell whose drive the kit already ships, and the kit cell that takes its place.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Replaced {
    pub planned: String,
    pub kit: String,
}
