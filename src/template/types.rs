//! The kit template as later steps read it back.

use super::kit::find_kit;
use crate::geom::Nm;
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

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
    /// the Liberty the kit drives were read from, under $FLOW_HOME when it is the platform's
    pub liberty: String,
    pub layers: Layers,
    pub row: Row,
    pub tracks: Tracks,
    /// rule values in um, as named in the kit's DRC deck (Gat_b, Cnt_f, ...)
    pub rules: BTreeMap<String, f64>,
    pub kit_cells: Vec<KitCell>,
    pub inv_drives: Vec<u32>,
    pub buf_drives: Vec<u32>,
    /// the least max_capacitance per unit of drive over the kit drives, which bounds every cell of ours
    pub max_capacitance_per_drive_pf: f64,
    /// the platform's Liberty, which the flow loads and our footprints follow
    pub kit_drives: Vec<KitDrive>,
    /// planned cells dropped in favour of a kit cell of the same function and drive
    #[serde(default)]
    pub replaced: Vec<Replaced>,
    /// where the template was loaded from, for messages
    #[serde(skip)]
    pub path: PathBuf,
}

impl Template {
    pub fn load(path: &Path) -> Result<Template> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the template {}", path.display()))?;
        let mut template: Template = toml::from_str(&text)
            .with_context(|| format!("{} is not a template", path.display()))?;
        template.path = path.to_path_buf();
        template.check().with_context(|| format!("{}", path.display()))?;
        Ok(template)
    }

    fn check(&self) -> Result<()> {
        find_kit(&self.kit)?;
        check_kit_drives(&self.kit_drives)?;
        let least = least_per_drive(&self.kit_drives)?;
        if self.max_capacitance_per_drive_pf != least {
            bail!(
                "max_capacitance_per_drive_pf is {} pF, but the least of the kit drives is {least} pF",
                self.max_capacitance_per_drive_pf
            );
        }
        Ok(())
    }

    /// The file the template was loaded from, or a plain description when it was read from the kit.
    pub fn origin(&self) -> String {
        if self.path.as_os_str().is_empty() {
            "the template".to_string()
        } else {
            format!("the template {}", self.path.display())
        }
    }

    /// The kit's Liberty for footprints, which must be the one the ORFS platform loads.
    pub fn check_platform_liberty(&self) -> Result<()> {
        let expected = platform_liberty(&self.kit)?;
        if self.liberty != expected {
            bail!(
                "{} took its kit drives from {}, not from the ORFS platform's {expected}, so its footprints may be none the flow knows; make the template again from the platform's Liberty",
                self.origin(),
                self.liberty
            );
        }
        Ok(())
    }

    pub fn kit_drive(&self, name: &str) -> Result<&KitDrive> {
        match self.kit_drives.iter().find(|drive| drive.name == name) {
            Some(drive) => Ok(drive),
            None => bail!("{} has no kit inverter or buffer {name}", self.origin()),
        }
    }

    /// A rule value in nm. A rule the template lacks is an error, never a default.
    pub fn rule(&self, name: &str) -> Result<Nm> {
        match self.rules.get(name) {
            Some(v) => Ok(um_to_nm(*v)),
            None => bail!("the template has no rule {name}"),
        }
    }
}

/// The platform's Liberty as a template records it, independent of where ORFS is installed.
pub fn platform_liberty(kit: &str) -> Result<String> {
    Ok(format!("$FLOW_HOME/{}", find_kit(kit)?.liberty))
}

/// Kit drives must have a footprint, a finite positive max_capacitance that grows with the drive,
/// and inverters and buffers footprints of their own.
pub fn check_kit_drives(drives: &[KitDrive]) -> Result<()> {
    for drive in drives {
        if drive.footprint.is_empty() {
            bail!("{} has an empty footprint", drive.name);
        }
        if drive.drive == 0 {
            bail!("{} has a drive of 0", drive.name);
        }
        if !(drive.max_capacitance_pf.is_finite() && drive.max_capacitance_pf > 0.0) {
            bail!("{} has max_capacitance {} pF", drive.name, drive.max_capacitance_pf);
        }
    }
    for inverter in drives.iter().filter(|drive| drive.family == "inv") {
        if let Some(buffer) = drives.iter().find(|drive| drive.family == "buf" && drive.footprint == inverter.footprint) {
            bail!(
                "the inverter {} and the buffer {} share the footprint \"{}\", so the resizer could swap one for the other",
                inverter.name,
                buffer.name,
                inverter.footprint
            );
        }
    }
    for smaller in drives {
        if let Some(larger) = drives.iter().find(|larger| {
            larger.family == smaller.family && larger.drive > smaller.drive && larger.max_capacitance_pf <= smaller.max_capacitance_pf
        }) {
            bail!(
                "{} of drive {} has max_capacitance {} pF, no more than {} pF of {} of drive {}",
                larger.name,
                larger.drive,
                larger.max_capacitance_pf,
                smaller.max_capacitance_pf,
                smaller.name,
                smaller.drive
            );
        }
    }
    Ok(())
}

/// The least max_capacitance per unit of drive over the kit drives.
pub fn least_per_drive(drives: &[KitDrive]) -> Result<f64> {
    drives
        .iter()
        .map(|drive| drive.max_capacitance_pf / drive.drive as f64)
        .reduce(f64::min)
        .ok_or_else(|| anyhow!("no kit inverter or buffer"))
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
