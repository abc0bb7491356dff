//! Turning a decoded placement into shapes on the kit's layers, and writing GDS.

use crate::decode::Placement;
use crate::geom::{CellLayout, Label, Layer, Rect};
use crate::model::ModelMeta;
use crate::tech::{GdsLayer, Nm, Template};
use anyhow::{bail, Context, Result};
use std::path::Path;

/// Contact rows that fit between two heights, stacked on the Cont pitch from the bottom.
fn contact_rows(bottom: Nm, top: Nm, size: Nm, space: Nm) -> Vec<Nm> {
    let mut rows = Vec::new();
    let mut y = bottom;
    while y + size <= top {
        rows.push(y);
        y += size + space;
    }
    rows
}

/// Contact columns centred in a span, on the Cont pitch and the drawing grid.
fn contact_columns(left: Nm, right: Nm, size: Nm, space: Nm, grid: Nm) -> Vec<Nm> {
    let room = right - left;
    if room < size {
        return Vec::new();
    }
    let count = (room - size) / (size + space) + 1;
    let used = count * size + (count - 1) * space;
    let start = left + (room - used) / (2 * grid) * grid;
    (0..count).map(|i| start + i * (size + space)).collect()
}

/// A contacted diffusion region: x of its contact column, its net and its Activ heights.
struct Region {
    x: Nm,
    net: String,
    supply: bool,
    bottom: Nm,
    top: Nm,
}

pub fn layout(t: &Template, meta: &ModelMeta, p: &Placement) -> Result<CellLayout> {
    let f = &meta.frame;
    let r = &meta.rules;
    let row = &t.row;
    let width = p.width_sites * row.site_width;
    let height = row.row_height;
    let n = f.columns;
    let mut cell = CellLayout { name: meta.cell.clone(), width, height, ..Default::default() };
    let stage_of: Vec<usize> = (0..n).map(|c| f.stage_of(c)).collect();
    let nmos_bottom = |c: usize| p.nmos_top - f.stages[stage_of[c]].nmos_finger;
    let pmos_top = |c: usize| p.pmos_bottom + f.stages[stage_of[c]].pmos_finger;

    // boundary, wells and implants, as the kit draws them past the sides
    cell.add(Layer::Boundary, Rect::new(0, 0, width, height));
    cell.add(Layer::NWell, Rect::new(-row.nwell_side, row.nwell_bottom, width + row.nwell_side, row.nwell_top));
    cell.add(Layer::PSd, Rect::new(-row.psd_side, row.psd_device_bottom, width + row.psd_side, row.psd_device_top));
    cell.add(Layer::PSd, Rect::new(-row.psd_side, row.psd_tie_bottom, width + row.psd_side, row.psd_tie_top));

    // ties and rails edge to edge
    for (bottom, top) in [(row.well_tie_bottom, row.well_tie_top), (row.substrate_tie_bottom, row.substrate_tie_top)] {
        cell.add(Layer::Activ, Rect::new(0, bottom, width, top));
        let y = (bottom + top - r.cnt_a) / 2;
        let mut x = row.tie_contact_offset;
        while x + r.cnt_a <= width {
            cell.add(Layer::Cont, Rect::new(x, y, x + r.cnt_a, y + r.cnt_a));
            x += row.site_width;
        }
    }
    let half_rail = row.rail_width / 2;
    cell.add_net(Layer::Metal1, Rect::new(0, -half_rail, width, half_rail), "VSS");
    cell.add_net(Layer::Metal1, Rect::new(0, height - half_rail, width, height + half_rail), "VDD");

    // track heights
    let lower = (p.lower_bar_y, p.lower_bar_y + f.bar_height);
    let middle = (p.lower_bar_y + f.a_bar_offset, p.lower_bar_y + f.a_bar_offset + f.bar_height);
    let upper = (p.lower_bar_y + f.upper_bar_offset, p.lower_bar_y + f.upper_bar_top_offset);
    let gate_contact_y = p.lower_bar_y + f.gate_contact_offset;
    let spine_y = (gate_contact_y - r.cnt_d, gate_contact_y + r.cnt_a + r.cnt_d);

    // device diffusion, one rectangle a finger; shared neighbours overlap. Where a finger is taller
    // than the neighbour it shares with, its extra height keeps Gat_d from the neighbour's poly.
    let height_of = |c: usize, pmos: bool| if pmos { f.stages[stage_of[c]].pmos_finger } else { f.stages[stage_of[c]].nmos_finger };
    for pmos in [false, true] {
        let (present, shared) = if pmos { (&p.pmos_present, &p.pmos_shared) } else { (&p.nmos_present, &p.nmos_shared) };
        for c in (0..n).filter(|&c| present[c]) {
            let mut left = p.gate_x[c] - f.diffusion_end;
            let mut right = p.gate_x[c] + f.gate_length + f.diffusion_end;
            if c > 0 && shared[c - 1] && height_of(c - 1, pmos) < height_of(c, pmos) {
                left = left.max(p.gate_x[c - 1] + f.gate_length + r.gat_d);
            }
            if c + 1 < n && shared[c] && height_of(c + 1, pmos) < height_of(c, pmos) {
                right = right.min(p.gate_x[c + 1] - r.gat_d);
            }
            if pmos {
                cell.add(Layer::Activ, Rect::new(left, p.pmos_bottom, right, pmos_top(c)));
            } else {
                cell.add(Layer::Activ, Rect::new(left, nmos_bottom(c), right, p.nmos_top));
            }
        }
    }

    // gate stripes, each reaching the spine from the rows it serves
    for c in 0..n {
        let x = p.gate_x[c];
        let bottom = if p.nmos_present[c] { nmos_bottom(c) - r.gat_c } else { spine_y.0 };
        let top = if p.pmos_present[c] { pmos_top(c) + r.gat_c } else { spine_y.1 };
        cell.add(Layer::GatPoly, Rect::new(x, bottom, x + f.gate_length, top));
    }

    // contacted regions of each row; a region shared by two fingers takes the heights they share
    let regions = |pmos: bool| -> Vec<Region> {
        let (present, shared, drain_left) = if pmos { (&p.pmos_present, &p.pmos_shared, &p.pmos_drain_left) } else { (&p.nmos_present, &p.nmos_shared, &p.nmos_drain_left) };
        let heights = |c: usize| if pmos { (p.pmos_bottom, pmos_top(c)) } else { (nmos_bottom(c), p.nmos_top) };
        let supply = if pmos { "VDD" } else { "VSS" };
        let mut list = Vec::new();
        for c in (0..n).filter(|&c| present[c]) {
            let stage = &f.stages[stage_of[c]];
            let net = |drain: bool| if drain { stage.output.clone() } else { supply.to_string() };
            if c == 0 || !shared[c - 1] {
                let (bottom, top) = heights(c);
                list.push(Region { x: p.gate_x[c] - r.cnt_f - r.cnt_a, net: net(drain_left[c]), supply: !drain_left[c], bottom, top });
            }
            let (mut bottom, mut top) = heights(c);
            if c + 1 < n && shared[c] {
                let (b, t) = heights(c + 1);
                bottom = bottom.max(b);
                top = top.min(t);
            }
            list.push(Region { x: p.gate_x[c] + f.gate_length + r.cnt_f, net: net(!drain_left[c]), supply: drain_left[c], bottom, top });
        }
        list
    };
    let near = |strap: (Nm, Nm), bar: (Nm, Nm)| strap.0 < bar.1 + r.m1_b && bar.0 < strap.1 + r.m1_b;
    let near_any = |strap: (Nm, Nm), bars: Vec<(Nm, Nm)>| bars.into_iter().any(|bar| near(strap, bar));

    for region in regions(false) {
        let x = region.x;
        let strap = (x - r.m1_c1, x + r.cnt_a + r.m1_c1);
        let mut top = region.top - r.cnt_c;
        if region.supply && near_any(strap, p.stages.iter().map(|s| s.lower).collect()) {
            top = top.min(lower.0 - r.m1_b - r.m1_c1);
        }
        let rows = contact_rows(region.bottom + r.cnt_c, top, r.cnt_a, r.cnt_b);
        if rows.is_empty() {
            bail!("{}: no room for an NMOS contact at x = {x} nm", meta.cell);
        }
        for &y in &rows {
            cell.add(Layer::Cont, Rect::new(x, y, x + r.cnt_a, y + r.cnt_a));
        }
        let contact_top = rows.last().unwrap() + r.cnt_a + r.m1_c1;
        if region.supply {
            cell.add_net(Layer::Metal1, Rect::new(strap.0, 0, strap.1, contact_top), &region.net);
        } else {
            cell.add_net(Layer::Metal1, Rect::new(strap.0, rows[0] - r.m1_c1, strap.1, lower.1.max(contact_top)), &region.net);
        }
    }

    for region in regions(true) {
        let x = region.x;
        let strap = (x - r.m1_c1, x + r.cnt_a + r.m1_c1);
        let mut bottom = region.bottom + r.cnt_c;
        if region.supply && near_any(strap, p.stages.iter().map(|s| s.upper).collect()) {
            bottom = bottom.max(upper.1 + r.m1_b + r.m1_c1);
        }
        let rows: Vec<Nm> = contact_rows(bottom, region.top - r.cnt_c, r.cnt_a, r.cnt_b);
        if rows.is_empty() {
            bail!("{}: no room for a PMOS contact at x = {x} nm", meta.cell);
        }
        for &y in &rows {
            cell.add(Layer::Cont, Rect::new(x, y, x + r.cnt_a, y + r.cnt_a));
        }
        let contact_bottom = rows[0] - r.m1_c1;
        let contact_top = rows.last().unwrap() + r.cnt_a + r.m1_c1;
        if region.supply {
            cell.add_net(Layer::Metal1, Rect::new(strap.0, contact_bottom, strap.1, height), &region.net);
        } else {
            cell.add_net(Layer::Metal1, Rect::new(strap.0, upper.0.min(contact_bottom), strap.1, contact_top), &region.net);
        }
    }

    // each stage's output tracks and join, its gate bar with contacts, and its poly spine
    for (s, stage) in f.stages.iter().enumerate() {
        let spans = &p.stages[s];
        cell.add_net(Layer::Metal1, Rect::new(spans.lower.0, lower.0, spans.lower.1, lower.1), &stage.output);
        cell.add_net(Layer::Metal1, Rect::new(spans.upper.0, upper.0, spans.upper.1, upper.1), &stage.output);
        cell.add_net(Layer::Metal1, Rect::new(spans.join_x, lower.0, spans.join_x + f.strap_width, upper.1), &stage.output);
        cell.add_net(Layer::Metal1, Rect::new(spans.gate.0, middle.0, spans.gate.1, middle.1), &stage.input);

        let left = (spans.gate.0 + r.m1_c1).max(spans.spine.0 + r.cnt_d);
        let right = (spans.gate.1 - r.m1_c1).min(spans.spine.1 - r.cnt_d);
        let columns = contact_columns(left, right, r.cnt_a, r.cnt_b, r.grid);
        if columns.is_empty() {
            bail!("{}: no room for a gate contact of stage {s}", meta.cell);
        }
        for &x in &columns {
            cell.add(Layer::Cont, Rect::new(x, gate_contact_y, x + r.cnt_a, gate_contact_y + r.cnt_a));
        }
        let first = p.gate_x[stage.first_column];
        let last = p.gate_x[stage.first_column + stage.columns - 1] + f.gate_length;
        let spine_left = first.min(columns[0] - r.cnt_d);
        let spine_right = last.max(columns.last().unwrap() + r.cnt_a + r.cnt_d);
        cell.add(Layer::GatPoly, Rect::new(spine_left, spine_y.0, spine_right, spine_y.1));
    }

    // pins on the ports' metal, and labels
    let ports = [meta.input.as_str(), meta.output.as_str(), "VDD", "VSS"];
    let pins: Vec<Rect> = cell.on(Layer::Metal1).filter(|s| s.net.as_deref().is_some_and(|net| ports.contains(&net))).map(|s| s.rect).collect();
    for rect in pins {
        cell.add(Layer::Metal1Pin, rect);
    }
    let mid = |a: (Nm, Nm)| (a.0 + a.1) / 2;
    let out = &p.stages[f.stages.len() - 1];
    cell.labels.push(Label { text: meta.input.clone(), x: mid(p.stages[0].gate), y: mid(middle) });
    cell.labels.push(Label { text: meta.output.clone(), x: mid(out.lower), y: mid(lower) });
    cell.labels.push(Label { text: "VDD".into(), x: width / 2, y: height });
    cell.labels.push(Label { text: "VSS".into(), x: width / 2, y: 0 });
    Ok(cell)
}

fn gds_layer(t: &Template, layer: Layer) -> GdsLayer {
    let l = &t.layers;
    match layer {
        Layer::Activ => l.activ,
        Layer::GatPoly => l.gatpoly,
        Layer::Cont => l.cont,
        Layer::PSd => l.psd,
        Layer::NWell => l.nwell,
        Layer::Metal1 => l.metal1,
        Layer::Metal1Pin => l.metal1_pin,
        Layer::Boundary => l.boundary,
    }
}

pub fn write_gds(t: &Template, cell: &CellLayout, path: &Path) -> Result<()> {
    use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

    let point = |x: Nm, y: Nm| -> Result<GdsPoint> { Ok(GdsPoint::new(i32::try_from(x)?, i32::try_from(y)?)) };
    let mut top = GdsStruct::new(&cell.name);
    for shape in &cell.shapes {
        let layer = gds_layer(t, shape.layer);
        let b = shape.rect;
        let xy = vec![point(b.x0, b.y0)?, point(b.x1, b.y0)?, point(b.x1, b.y1)?, point(b.x0, b.y1)?, point(b.x0, b.y0)?];
        top.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: layer.layer, datatype: layer.datatype, xy, ..Default::default() }));
    }
    for label in &cell.labels {
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: t.layers.metal1_text.layer,
            texttype: t.layers.metal1_text.datatype,
            xy: point(label.x, label.y)?,
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(&cell.name);
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(top);
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    library.save(path).map_err(|e| anyhow::anyhow!("{e:?}")).with_context(|| format!("cannot write {}", path.display()))
}

/// The smallest space between two poly rectangles that do not touch, and the rule that sets it.
pub fn poly_gap(cell: &CellLayout, meta: &ModelMeta) -> (i64, String) {
    let poly: Vec<_> = cell.on(Layer::GatPoly).map(|s| s.rect).collect();
    let mut smallest = i64::MAX;
    for (i, a) in poly.iter().enumerate() {
        for b in &poly[i + 1..] {
            let gap = a.gap(b);
            if gap > 0 {
                smallest = smallest.min(gap);
            }
        }
    }
    let r = &meta.rules;
    let contacted = meta.frame.contacted_pitch - meta.frame.gate_length;
    let rule = if smallest == i64::MAX {
        "no two poly shapes face each other".to_string()
    } else if smallest < r.gat_b {
        format!("nothing: it is below Gat_b = {} nm", r.gat_b)
    } else if smallest == r.gat_b {
        "Gat_b".to_string()
    } else if smallest == contacted {
        format!("the contacted pitch (Gat_a + 2 Cnt_f + Cnt_a), above Gat_b = {} nm", r.gat_b)
    } else {
        format!("no rule: above Gat_b = {} nm and off the contacted pitch", r.gat_b)
    };
    (smallest, rule)
}

