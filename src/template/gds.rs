//! The kit's stdcell GDS: the shapes and labels of the sampled cells.

use super::{read_source, GdsLayer};
use crate::formats::gds_problem;
use crate::geom::Nm;
use anyhow::{anyhow, bail, Result};
use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStruct};
use std::path::Path;

pub(super) fn read_gds(path: &Path) -> Result<GdsLibrary> {
    let bytes = read_source(path, "the kit's GDS")?;
    let library = GdsLibrary::from_bytes(&bytes).map_err(|error| {
        anyhow!(
            "the kit's GDS {} is not GDS that gds21 reads: {}",
            path.display(),
            gds_problem(&error)
        )
    })?;
    let database_unit = library.units.db_unit();
    if (database_unit / 1e-9 - 1.0).abs() > 1e-9 {
        bail!(
            "the GDS {} has a database unit of {database_unit} m; hfo works in 1 nm units",
            path.display()
        );
    }
    Ok(library)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub(super) struct Bounds {
    pub(super) x0: Nm,
    pub(super) y0: Nm,
    pub(super) x1: Nm,
    pub(super) y1: Nm,
}

impl Bounds {
    fn of(points: &[GdsPoint]) -> Option<Bounds> {
        let xs = points.iter().map(|point| point.x as Nm);
        let ys = points.iter().map(|point| point.y as Nm);
        Some(Bounds {
            x0: xs.clone().min()?,
            y0: ys.clone().min()?,
            x1: xs.max()?,
            y1: ys.max()?,
        })
    }

    pub(super) fn inside(&self, other: &Bounds) -> bool {
        self.x0 >= other.x0 && self.x1 <= other.x1 && self.y0 >= other.y0 && self.y1 <= other.y1
    }
}

impl std::fmt::Display for Bounds {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(
            formatter,
            "({}, {})..({}, {})",
            self.x0, self.y0, self.x1, self.y1
        )
    }
}

pub(super) struct Shape {
    pub(super) layer: GdsLayer,
    pub(super) bounds: Bounds,
    pub(super) rectangle: bool,
}

pub(super) struct CellShapes {
    pub(super) name: String,
    pub(super) shapes: Vec<Shape>,
    pub(super) texts: Vec<(GdsLayer, String)>,
}

impl CellShapes {
    pub(super) fn from_gds(cell: &GdsStruct) -> Result<CellShapes> {
        let mut shapes = Vec::new();
        let mut texts = Vec::new();
        for element in &cell.elems {
            let (layer, datatype, points) = match element {
                GdsElement::GdsBoundary(boundary) => {
                    (boundary.layer, boundary.datatype, &boundary.xy[..])
                }
                GdsElement::GdsBox(gds_box) => (gds_box.layer, gds_box.boxtype, &gds_box.xy[..]),
                GdsElement::GdsTextElem(text) => {
                    let layer = GdsLayer {
                        layer: text.layer,
                        datatype: text.texttype,
                    };
                    texts.push((layer, text.string.clone()));
                    continue;
                }
                other => bail!(
                    "the kit cell {} holds a {}, which hfo template does not read",
                    cell.name,
                    element_kind(other)
                ),
            };
            let bounds = Bounds::of(points).ok_or_else(|| {
                anyhow!(
                    "the kit cell {} holds a shape on {layer}/{datatype} without points",
                    cell.name
                )
            })?;
            shapes.push(Shape {
                layer: GdsLayer { layer, datatype },
                bounds,
                rectangle: is_rectangle(points),
            });
        }
        Ok(CellShapes {
            name: cell.name.clone(),
            shapes,
            texts,
        })
    }

    pub(super) fn on(&self, layer: GdsLayer) -> Vec<&Shape> {
        self.shapes
            .iter()
            .filter(|shape| shape.layer == layer)
            .collect()
    }

    pub(super) fn rectangles(&self, layer: GdsLayer, what: &str) -> Result<Vec<Bounds>> {
        let shapes = self.on(layer);
        if let Some(shape) = shapes.iter().find(|shape| !shape.rectangle) {
            bail!("the {what} shape {} is not a rectangle", shape.bounds);
        }
        Ok(shapes.iter().map(|shape| shape.bounds).collect())
    }
}

fn element_kind(element: &GdsElement) -> &'static str {
    match element {
        GdsElement::GdsBoundary(_) => "boundary",
        GdsElement::GdsPath(_) => "path",
        GdsElement::GdsStructRef(_) => "cell reference",
        GdsElement::GdsArrayRef(_) => "array reference",
        GdsElement::GdsTextElem(_) => "text",
        GdsElement::GdsNode(_) => "node",
        GdsElement::GdsBox(_) => "box",
    }
}

fn is_rectangle(points: &[GdsPoint]) -> bool {
    let Some(bounds) = Bounds::of(points) else {
        return false;
    };
    if points.len() != 5 || points[0] != points[4] {
        return false;
    }
    let on_corners = points.iter().all(|point| {
        let x = point.x as Nm;
        let y = point.y as Nm;
        (x == bounds.x0 || x == bounds.x1) && (y == bounds.y0 || y == bounds.y1)
    });
    let axis_parallel = points
        .windows(2)
        .all(|edge| (edge[0].x == edge[1].x) != (edge[0].y == edge[1].y));
    on_corners && axis_parallel && bounds.x0 < bounds.x1 && bounds.y0 < bounds.y1
}
