//! LEF abstract of a drawn cell.

use crate::geom::{CellLayout, Layer, Nm};
use crate::measure::Antenna;
use crate::template::Template;
use anyhow::{Context, Result};
use lef21::{
    LefAntennaModel, LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinShape, LefPinUse,
    LefPinAntennaAttr, LefPoint, LefPort, LefShape, LefSymmetry,
};
use std::path::Path;

fn um(nm: Nm) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn square_um(square_nm: i64) -> LefDecimal {
    LefDecimal::new(square_nm, 6).normalize()
}

pub struct PinRole {
    pub name: String,
    pub direction: LefPinDirection,
    pub use_: LefPinUse,
}

pub fn pin_role(name: &str, input: &str) -> PinRole {
    let (direction, use_) = match name {
        "VDD" => (LefPinDirection::Inout, LefPinUse::Power),
        "VSS" => (LefPinDirection::Inout, LefPinUse::Ground),
        n if n == input => (LefPinDirection::Input, LefPinUse::Signal),
        _ => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
    };
    PinRole { name: name.to_string(), direction, use_ }
}

pub fn abstract_of(template: &Template, cell: &CellLayout, ports: &[String], input: &str, antenna: &Antenna) -> LefLibrary {
    let mut lef_macro = LefMacro::new(&cell.name);
    lef_macro.class = Some(LefMacroClass::Core { tp: None });
    lef_macro.origin = Some(LefPoint::new(0, 0));
    lef_macro.size = Some((um(cell.width), um(cell.height)));
    lef_macro.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    lef_macro.site = Some(template.row.site_name.clone());
    lef_macro.foreign = Some(lef21::LefForeign { cell_name: cell.name.clone(), pt: Some(LefPoint::new(0, 0)), orient: None });

    let rects = |keep: &dyn Fn(Option<&str>) -> bool| -> Vec<LefGeometry> {
        cell.on(Layer::Metal1)
            .filter(|shape| keep(shape.net.as_deref()))
            .map(|shape| {
                let rect = shape.rect;
                LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(rect.x0), um(rect.y0)), LefPoint::new(um(rect.x1), um(rect.y1))))
            })
            .collect()
    };
    for port in ports {
        let role = pin_role(port, input);
        let supply = matches!(role.use_, LefPinUse::Power | LefPinUse::Ground);

        // antenna areas as the kit gives them, on Metal1
        let attribute = |key: &str, square_nm: i64| LefPinAntennaAttr { key: key.into(), val: square_um(square_nm), layer: Some("Metal1".into()) };
        let (antenna_model, antenna_attrs) = match role.direction {
            _ if supply => (None, Vec::new()),
            LefPinDirection::Input => (Some(LefAntennaModel::Oxide1), vec![attribute("ANTENNAGATEAREA", antenna.gate_area(port))]),
            _ => (None, vec![attribute("ANTENNADIFFAREA", antenna.diffusion_area(port))]),
        };
        lef_macro.pins.push(LefPin {
            name: role.name,
            direction: Some(role.direction),
            use_: Some(role.use_),
            shape: if supply { Some(LefPinShape::Abutment) } else { None },
            antenna_model,
            antenna_attrs,
            ports: vec![LefPort {
                class: None,
                layers: vec![LefLayerGeometries { layer_name: "Metal1".into(), geometries: rects(&|net| net == Some(port.as_str())), ..Default::default() }],
            }],
            ..Default::default()
        });
    }
    // inner nets and unnamed metal are obstructions
    let loose = rects(&|net| net.map_or(true, |net| !ports.iter().any(|port| port == net)));
    if !loose.is_empty() {
        lef_macro.obs.push(LefLayerGeometries { layer_name: "Metal1".into(), geometries: loose, ..Default::default() });
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.macros.push(lef_macro);
    library
}

pub fn write(library: &LefLibrary, path: &Path) -> Result<()> {
    let text = library.to_string().map_err(|error| crate::formats::lef_error(path, &error)).context("lef21 could not write the abstract")?;
    super::write_text(path, &mend_macro_lines(&text))
}

/// lef21 3.0.0-pre.2 ends the MACRO statement with a semicolon, which LEF does not allow and
/// lef21's own reader rejects, so the semicolon is taken off.
pub fn mend_macro_lines(text: &str) -> String {
    text.lines()
        .map(|line| match line.trim_end().strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(" ;")) {
            Some(name) if !name.contains(' ') => format!("MACRO {name}"),
            _ => line.to_string(),
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n"
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn macro_line_loses_its_semicolon() {
        let text = "VERSION 5.8 ; \nMACRO hfo_inv_3 ; \n    CLASS CORE  ;\nEND hfo_inv_3 \n";
        let mended = mend_macro_lines(text);
        assert!(mended.contains("MACRO hfo_inv_3\n"));
        assert!(mended.contains("VERSION 5.8 ;"));
        assert!(mended.contains("CLASS CORE  ;"));
    }
}
