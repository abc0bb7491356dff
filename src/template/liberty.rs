//! The kit's inverters and buffers in the ORFS platform's Liberty.

use super::{check_kit_drives, KitDrive};
use crate::formats::{liberty_number, liberty_text, read_liberty};
use anyhow::{anyhow, bail, Context, Result};
use liberty_parser::Value;
use std::collections::BTreeMap;
use std::path::Path;

/// Footprint and output max_capacitance of every inverter and buffer drive the kit's LEF ships.
pub(super) fn read_kit_drives(path: &Path, inverters: &BTreeMap<u32, String>, buffers: &BTreeMap<u32, String>) -> Result<Vec<KitDrive>> {
    let library = read_liberty(path)?;
    let (multiplier, per_picofarad) = capacitance_unit(library.complex_attribute("capacitive_load_unit"))
        .with_context(|| format!("{} gives no capacitive_load_unit that hfo reads", path.display()))?;
    let mut drives = Vec::new();
    for (family, shipped) in [("inv", inverters), ("buf", buffers)] {
        for (drive, name) in shipped {
            let cell = library.get_cell(name).with_context(|| format!("{} has no cell {name}", path.display()))?;
            // liberty-parser reads "" as an empty list of numbers
            let footprint = match cell.simple_attribute("cell_footprint") {
                None => bail!("{name} in {} has no cell_footprint", path.display()),
                Some(Value::String(text) | Value::Expression(text)) => text.clone(),
                Some(Value::FloatGroup(values)) if values.is_empty() => String::new(),
                Some(other) => bail!("{name} in {} gives the cell_footprint {other}, not a name", path.display()),
            };
            let outputs: Vec<_> = cell.iter_pins().filter(|pin| liberty_text(pin, "direction").as_deref() == Some("output")).collect();
            let [output] = outputs.as_slice() else {
                bail!("{name} in {} has {} outputs, not one", path.display(), outputs.len());
            };
            let max_capacitance = liberty_number(output, "max_capacitance")
                .with_context(|| format!("output {} of {name} in {} has no max_capacitance", output.name, path.display()))?;
            if !(max_capacitance.is_finite() && max_capacitance > 0.0) {
                bail!("output {} of {name} in {} has max_capacitance {max_capacitance}", output.name, path.display());
            }
            let max_capacitance_pf = max_capacitance * multiplier / per_picofarad;
            drives.push(KitDrive { name: name.clone(), family: family.to_string(), drive: *drive, footprint, max_capacitance_pf });
        }
    }
    check_kit_drives(&drives).with_context(|| format!("the kit drives of {}", path.display()))?;
    Ok(drives)
}

/// The multiplier and the units to a pF of `capacitive_load_unit (1,ff);` and the like.
fn capacitance_unit(attribute: Option<&Vec<Value>>) -> Result<(f64, f64)> {
    let values = attribute.ok_or_else(|| anyhow!("the library states no capacitive_load_unit"))?;
    let (multiplier, unit) = match values.as_slice() {
        [Value::Float(multiplier), Value::Expression(unit) | Value::String(unit)] => (*multiplier, unit),
        _ => bail!("capacitive_load_unit ({}) is not a number and a unit", values.iter().map(Value::to_string).collect::<Vec<_>>().join(", ")),
    };
    if !(multiplier.is_finite() && multiplier > 0.0) {
        bail!("capacitive_load_unit has the multiplier {multiplier}");
    }
    match unit.to_ascii_lowercase().as_str() {
        "pf" => Ok((multiplier, 1.0)),
        "ff" => Ok((multiplier, 1000.0)),
        _ => bail!("capacitive_load_unit is in {unit}, which is neither pf nor ff"),
    }
}
