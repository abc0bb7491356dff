//! The kit's inverters and buffers in the ORFS platform's Liberty.

use crate::formats::{liberty_number, liberty_text, read_liberty};
use super::KitDrive;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Footprint and output max_capacitance of every inverter and buffer drive the kit's LEF ships.
pub(super) fn read_kit_drives(path: &Path, inverters: &BTreeMap<u32, String>, buffers: &BTreeMap<u32, String>) -> Result<Vec<KitDrive>> {
    let library = read_liberty(path)?;
    let mut drives = Vec::new();
    for (family, shipped) in [("inv", inverters), ("buf", buffers)] {
        for (drive, name) in shipped {
            let cell = library.get_cell(name).with_context(|| format!("{} has no cell {name}", path.display()))?;
            let footprint = liberty_text(cell, "cell_footprint").with_context(|| format!("{name} in {} has no cell_footprint", path.display()))?;
            let outputs: Vec<_> = cell.iter_pins().filter(|pin| liberty_text(pin, "direction").as_deref() == Some("output")).collect();
            let [output] = outputs.as_slice() else {
                bail!("{name} in {} has {} outputs, not one", path.display(), outputs.len());
            };
            let max_capacitance_pf = liberty_number(output, "max_capacitance")
                .with_context(|| format!("output {} of {name} in {} has no max_capacitance", output.name, path.display()))?;
            if !(max_capacitance_pf.is_finite() && max_capacitance_pf > 0.0) {
                bail!("output {} of {name} in {} has max_capacitance {max_capacitance_pf}", output.name, path.display());
            }
            drives.push(KitDrive { name: name.clone(), family: family.to_string(), drive: *drive, footprint, max_capacitance_pf });
        }
    }
    Ok(drives)
}
