//! GDS of a drawn cell, on the kit's layer numbers.

use crate::geom::{CellLayout, Layer, Nm};
use crate::template::{GdsLayer, Template};
use anyhow::Result;
use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

fn gds_layer(template: &Template, layer: Layer) -> GdsLayer {
    let layers = &template.layers;
    match layer {
        Layer::Activ => layers.activ,
        Layer::GatPoly => layers.gatpoly,
        Layer::Cont => layers.cont,
        Layer::PSd => layers.psd,
        Layer::NWell => layers.nwell,
        Layer::Metal1 => layers.metal1,
        Layer::Metal1Pin => layers.metal1_pin,
        Layer::Boundary => layers.boundary,
    }
}

/// gds21 stamps the build time into every library and struct. A fixed date (1970-01-01,
/// stored as year 70 from GDSII's 1900 base) makes two builds of a cell byte-identical.
fn fixed_dates() -> GdsDateTimes {
    let epoch = GdsDateTime { year: 70, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: epoch.clone(), accessed: epoch }
}

pub fn library(template: &Template, cell: &CellLayout) -> Result<GdsLibrary> {
    let point = |x: Nm, y: Nm| -> Result<GdsPoint> { Ok(GdsPoint::new(i32::try_from(x)?, i32::try_from(y)?)) };
    let mut top = GdsStruct::new(&cell.name);
    top.dates = fixed_dates();
    for shape in &cell.shapes {
        let layer = gds_layer(template, shape.layer);
        let rect = shape.rect;
        let xy = vec![point(rect.x0, rect.y0)?, point(rect.x1, rect.y0)?, point(rect.x1, rect.y1)?, point(rect.x0, rect.y1)?, point(rect.x0, rect.y0)?];
        top.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: layer.layer, datatype: layer.datatype, xy, ..Default::default() }));
    }
    for label in &cell.labels {
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: template.layers.metal1_text.layer,
            texttype: template.layers.metal1_text.datatype,
            xy: point(label.x, label.y)?,
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(&cell.name);
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(top);
    Ok(library)
}

pub fn write(template: &Template, cell: &CellLayout, path: &Path) -> Result<()> {
    let library = library(template, cell)?;
    super::write_atomically(path, |temporary| library.save(temporary).map_err(|error| crate::formats::gds_error(temporary, &error)))
}
