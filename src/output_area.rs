//! Output drain and Metal1 area of a cell, read from its GDS, for our cells and the kit's alike.

use crate::formats::gds_problem;
use crate::geom::{Nm, Rect};
use crate::measure::Grid;
use crate::template::{GdsLayer, Layers};
use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsPoint};
use std::path::Path;

/// A closed polygon in nm, as GDS gives it.
#[derive(Debug, Clone)]
pub struct Polygon {
    pub points: Vec<(Nm, Nm)>,
}

impl Polygon {
    pub fn rect(rect: Rect) -> Polygon {
        Polygon { points: vec![(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1)] }
    }

    fn bounds(&self) -> Rect {
        let xs = self.points.iter().map(|point| point.0);
        let ys = self.points.iter().map(|point| point.1);
        Rect::new(xs.clone().min().unwrap_or(0), ys.clone().min().unwrap_or(0), xs.max().unwrap_or(0), ys.max().unwrap_or(0))
    }

    /// Even-odd test of a point that lies on no edge (a grid cell's centre).
    fn contains(&self, x: f64, y: f64) -> bool {
        let mut inside = false;
        let count = self.points.len();
        for i in 0..count {
            let (x0, y0) = (self.points[i].0 as f64, self.points[i].1 as f64);
            let (x1, y1) = (self.points[(i + 1) % count].0 as f64, self.points[(i + 1) % count].1 as f64);
            if (y0 > y) != (y1 > y) && x < x0 + (y - y0) * (x1 - x0) / (y1 - y0) {
                inside = !inside;
            }
        }
        inside
    }
}

/// The shapes of one cell on the layers the output's connectivity needs.
#[derive(Debug, Clone, Default)]
pub struct CellShapes {
    pub name: String,
    pub activ: Vec<Polygon>,
    pub poly: Vec<Polygon>,
    pub cont: Vec<Polygon>,
    pub metal1: Vec<Polygon>,
    /// Metal1 labels: text, x, y
    pub labels: Vec<(String, Nm, Nm)>,
}

pub fn read_library(path: &Path) -> Result<GdsLibrary> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read the GDS {}", path.display()))?;
    let library = GdsLibrary::from_bytes(&bytes).map_err(|error| anyhow!("{} is not GDS that gds21 reads: {}", path.display(), gds_problem(&error)))?;
    let database_unit = library.units.db_unit();
    if (database_unit / 1e-9 - 1.0).abs() > 1e-9 {
        bail!("the GDS {} has a database unit of {database_unit} m; hfo works in 1 nm units", path.display());
    }
    Ok(library)
}

pub fn cell_shapes(library: &GdsLibrary, name: &str, layers: &Layers) -> Result<CellShapes> {
    let cell = library.structs.iter().find(|cell| cell.name == name).with_context(|| format!("the GDS holds no cell {name}"))?;
    let mut shapes = CellShapes { name: name.to_string(), ..Default::default() };
    let points = |xy: &[GdsPoint]| -> Vec<(Nm, Nm)> {
        let mut list: Vec<(Nm, Nm)> = xy.iter().map(|point| (point.x as Nm, point.y as Nm)).collect();
        if list.len() > 1 && list.first() == list.last() {
            list.pop();
        }
        list
    };
    for element in &cell.elems {
        let (layer, xy) = match element {
            GdsElement::GdsBoundary(boundary) => (GdsLayer { layer: boundary.layer, datatype: boundary.datatype }, points(&boundary.xy)),
            GdsElement::GdsBox(gds_box) => (GdsLayer { layer: gds_box.layer, datatype: gds_box.boxtype }, points(&gds_box.xy)),
            GdsElement::GdsTextElem(text) => {
                if (GdsLayer { layer: text.layer, datatype: text.texttype }) == layers.metal1_text {
                    shapes.labels.push((text.string.clone(), text.xy.x as Nm, text.xy.y as Nm));
                }
                continue;
            }
            GdsElement::GdsPath(path) => {
                let layer = GdsLayer { layer: path.layer, datatype: path.datatype };
                if [layers.activ, layers.gatpoly, layers.cont, layers.metal1].contains(&layer) {
                    bail!("{name} draws a path on {}/{}, which hfo outputs does not read", layer.layer, layer.datatype);
                }
                continue;
            }
            GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => bail!("{name} places another cell, which hfo outputs does not flatten"),
            GdsElement::GdsNode(_) => continue,
        };
        if xy.len() < 3 {
            bail!("{name} holds a shape on {}/{} with fewer than three points", layer.layer, layer.datatype);
        }
        let polygon = Polygon { points: xy };
        if layer == layers.activ {
            shapes.activ.push(polygon);
        } else if layer == layers.gatpoly {
            shapes.poly.push(polygon);
        } else if layer == layers.cont {
            shapes.cont.push(polygon);
        } else if layer == layers.metal1 {
            shapes.metal1.push(polygon);
        }
    }
    Ok(shapes)
}

/// Areas of one net in nm2: the Metal1 connected to its label, and the Activ outside GatPoly
/// that the contacts under that Metal1 reach.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct NetArea {
    pub drain: i64,
    pub metal1: i64,
}

pub fn net_area(cell: &CellShapes, net: &str) -> Result<NetArea> {
    let name = &cell.name;
    let labels: Vec<(Nm, Nm)> = cell.labels.iter().filter(|label| label.0 == net).map(|label| (label.1, label.2)).collect();
    if labels.is_empty() {
        bail!("{name} has no Metal1 label {net}");
    }
    let everything = [&cell.activ, &cell.poly, &cell.cont, &cell.metal1];
    let xs: Vec<Nm> = everything.iter().flat_map(|layer| layer.iter()).flat_map(|polygon| polygon.points.iter().map(|point| point.0)).collect();
    let ys: Vec<Nm> = everything.iter().flat_map(|layer| layer.iter()).flat_map(|polygon| polygon.points.iter().map(|point| point.1)).collect();
    let grid = Grid::on_lines(xs, ys);
    let cells = grid.columns() * grid.rows();
    let cover = |polygons: &[Polygon]| -> Vec<bool> {
        let mut covered = vec![false; cells];
        for polygon in polygons {
            let bounds = polygon.bounds();
            let first_column = grid.xs.partition_point(|&x| x < bounds.x0);
            let last_column = grid.xs.partition_point(|&x| x < bounds.x1);
            let first_row = grid.ys.partition_point(|&y| y < bounds.y0);
            let last_row = grid.ys.partition_point(|&y| y < bounds.y1);
            for j in first_row..last_row {
                for i in first_column..last_column {
                    let x = (grid.xs[i] + grid.xs[i + 1]) as f64 / 2.0;
                    let y = (grid.ys[j] + grid.ys[j + 1]) as f64 / 2.0;
                    if polygon.contains(x, y) {
                        covered[j * grid.columns() + i] = true;
                    }
                }
            }
        }
        covered
    };
    let (activ, poly, metal1) = (cover(&cell.activ), cover(&cell.poly), cover(&cell.metal1));

    // Metal1 groups under the net's labels; a label on an edge takes the Metal1 on either side
    let metal_groups = grid.groups(&metal1);
    let mut net_groups = Vec::new();
    for &(x, y) in &labels {
        let under: Vec<usize> = (0..cells)
            .filter(|&index| {
                let rect = grid.rect(index);
                metal1[index] && rect.x0 <= x && x <= rect.x1 && rect.y0 <= y && y <= rect.y1
            })
            .filter_map(|index| metal_groups[index])
            .collect();
        if under.is_empty() {
            bail!("{name}: the label {net} at ({x}, {y}) is on no Metal1");
        }
        net_groups.extend(under);
    }
    let on_net: Vec<bool> = metal_groups.iter().map(|group| group.is_some_and(|group| net_groups.contains(&group))).collect();
    let metal1_area: i64 = (0..cells).filter(|&index| on_net[index]).map(|index| grid.rect(index).area()).sum();

    // contacts under the net's Metal1, and the diffusion they reach
    let net_contacts: Vec<Vec<bool>> = cell
        .cont
        .iter()
        .map(|contact| cover(std::slice::from_ref(contact)))
        .filter(|contact| contact.iter().zip(&on_net).any(|(&inside, &net)| inside && net))
        .collect();
    let diffusion: Vec<bool> = activ.iter().zip(&poly).map(|(&activ, &poly)| activ && !poly).collect();
    let diffusion_groups = grid.groups(&diffusion);
    let mut reached = Vec::new();
    for contact in &net_contacts {
        for (index, _) in contact.iter().enumerate().filter(|(_, &inside)| inside) {
            if let Some(group) = diffusion_groups[index] {
                if !reached.contains(&group) {
                    reached.push(group);
                }
            }
        }
    }
    let drain: i64 = (0..cells).filter(|&index| diffusion_groups[index].is_some_and(|group| reached.contains(&group))).map(|index| grid.rect(index).area()).sum();
    Ok(NetArea { drain, metal1: metal1_area })
}

/// One subcircuit cut out of a CDL file, so that a library with statements our reader does
/// not know elsewhere can still give the cells we compare with.
pub fn subcircuit(text: &str, name: &str) -> Result<crate::cdl::Subckt> {
    let mut block = Vec::new();
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !inside && words.len() > 1 && words[0].eq_ignore_ascii_case(".SUBCKT") && words[1] == name {
            inside = true;
        }
        if inside {
            block.push(line);
            if words.first().is_some_and(|word| word.eq_ignore_ascii_case(".ENDS")) {
                break;
            }
        }
    }
    if block.is_empty() {
        bail!("the CDL has no subcircuit {name}");
    }
    crate::cdl::parse(&block.join("\n")).with_context(|| format!("{name} is not readable CDL"))?.pop().with_context(|| format!("the CDL has no whole subcircuit {name}"))
}

/// A kit cell's drive is the number its name ends in (sg13g2_buf_8 is 8).
pub fn kit_drive(name: &str) -> Result<u32> {
    name.rsplit('_').next().and_then(|tail| tail.parse().ok()).filter(|&drive| drive > 0).with_context(|| format!("{name} does not end in its drive"))
}

/// A row of the comparison: cell, drive, output net and its areas.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub cell: String,
    pub drive: u32,
    pub output: String,
    pub area: NetArea,
}

pub fn row(shapes: &CellShapes, schematic: &crate::cdl::Subckt, drive: u32) -> Result<Row> {
    let chain = crate::model::stages(schematic)?;
    let output = chain.last().with_context(|| format!("{} has no stages", schematic.name))?.output.clone();
    let area = net_area(shapes, &output)?;
    Ok(Row { cell: shapes.name.clone(), drive, output, area })
}

pub fn table(rows: &[Row]) -> Vec<String> {
    let mut lines = vec![format!(
        "{:<14} {:>5} {:>6} {:>10} {:>10} {:>11} {:>10}",
        "cell", "drive", "output", "drain um2", "per drive", "Metal1 um2", "per drive"
    )];
    for row in rows {
        let (drain, metal1) = (row.area.drain as f64 / 1e6, row.area.metal1 as f64 / 1e6);
        let drive = f64::from(row.drive);
        lines.push(format!(
            "{:<14} {:>5} {:>6} {:>10.4} {:>10.4} {:>11.4} {:>10.4}",
            row.cell,
            row.drive,
            row.output,
            drain,
            drain / drive,
            metal1,
            metal1 / drive
        ));
    }
    lines
}

/// Every drawn cell from its own GDS and CDL, then the kit cells the plan names as their
/// neighbours, from the kit's GDS and CDL.
pub fn compare(plan: &crate::plan::Plan, template: &crate::template::Template, build: &Path, kit_gds: &Path, kit_cdl: &Path) -> Result<Vec<String>> {
    let mut rows = Vec::new();
    let mut neighbours: Vec<String> = Vec::new();
    for cell in plan.drawn() {
        let gds = crate::paths::gds(build, &cell.name);
        let shapes = cell_shapes(&read_library(&gds)?, &cell.name, &template.layers)?;
        let schematic = crate::cdl::load_cell(&crate::paths::schematic(&cell.name), &cell.name)?;
        rows.push(row(&shapes, &schematic, cell.drive)?);
        for neighbour in &cell.neighbours {
            if !neighbours.contains(neighbour) {
                neighbours.push(neighbour.clone());
            }
        }
    }
    let library = read_library(kit_gds)?;
    let text = std::fs::read_to_string(kit_cdl).with_context(|| format!("cannot read the kit's CDL {}", kit_cdl.display()))?;
    for name in &neighbours {
        let shapes = cell_shapes(&library, name, &template.layers)?;
        rows.push(row(&shapes, &subcircuit(&text, name)?, kit_drive(name)?)?);
    }
    Ok(table(&rows))
}
