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

/// Contact columns centred in a span, on the Cont pitch.
fn contact_columns(left: Nm, right: Nm, size: Nm, space: Nm) -> Vec<Nm> {
    let room = right - left;
    if room < size {
        return Vec::new();
    }
    let count = (room - size) / (size + space) + 1;
    let used = count * size + (count - 1) * space;
    let start = left + (room - used) / 10 * 5;
    (0..count).map(|i| start + i * (size + space)).collect()
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Side {
    Drain,
    Supply,
}

pub fn layout(t: &Template, meta: &ModelMeta, p: &Placement) -> Result<CellLayout> {
    let f = &meta.frame;
    let r = &meta.rules;
    let row = &t.row;
    let width = p.width_sites * row.site_width;
    let height = row.row_height;
    let n = f.columns;
    let mut cell = CellLayout { name: meta.cell.clone(), width, height, ..Default::default() };
    let (nmos_bottom, nmos_top) = (p.nmos_top - f.nmos_finger, p.nmos_top);
    let (pmos_bottom, pmos_top) = (p.pmos_bottom, p.pmos_bottom + f.pmos_finger);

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

    // middle channel heights
    let lower = (p.lower_bar_y, p.lower_bar_y + f.bar_height);
    let a_y = (p.lower_bar_y + f.a_bar_offset, p.lower_bar_y + f.a_bar_offset + f.bar_height);
    let upper = (p.lower_bar_y + f.upper_bar_offset, p.lower_bar_y + f.upper_bar_top_offset);
    let gate_contact_y = p.lower_bar_y + f.gate_contact_offset;
    let spine_y = (gate_contact_y - r.cnt_d, gate_contact_y + r.cnt_a + r.cnt_d);

    // device diffusion of each row, split where it breaks or a column carries no finger of it
    for (present, shared, bottom, top) in [(&p.nmos_present, &p.nmos_shared, nmos_bottom, nmos_top), (&p.pmos_present, &p.pmos_shared, pmos_bottom, pmos_top)] {
        let mut run_start = None;
        for c in 0..n {
            if !present[c] {
                continue;
            }
            let start = *run_start.get_or_insert(c);
            if c + 1 == n || !shared[c] {
                let left = p.gate_x[start] - f.diffusion_end;
                let right = p.gate_x[c] + f.gate_length + f.diffusion_end;
                cell.add(Layer::Activ, Rect::new(left, bottom, right, top));
                run_start = None;
            }
        }
    }

    // gate stripes, each reaching the spine from the rows it serves
    for c in 0..n {
        let x = p.gate_x[c];
        let bottom = if p.nmos_present[c] { nmos_bottom - r.gat_c } else { spine_y.0 };
        let top = if p.pmos_present[c] { pmos_top + r.gat_c } else { spine_y.1 };
        cell.add(Layer::GatPoly, Rect::new(x, bottom, x + f.gate_length, top));
    }

    // diffusion regions of each row: x of the contact column and what it connects to
    let regions = |present: &Vec<bool>, shared: &Vec<bool>, drain_left: &Vec<bool>| -> Vec<(Nm, Side)> {
        let side = |drain: bool| if drain { Side::Drain } else { Side::Supply };
        let mut list = Vec::new();
        for c in (0..n).filter(|&c| present[c]) {
            if c == 0 || !shared[c - 1] {
                list.push((p.gate_x[c] - r.cnt_f - r.cnt_a, side(drain_left[c])));
            }
            list.push((p.gate_x[c] + f.gate_length + r.cnt_f, side(!drain_left[c])));
        }
        list
    };
    let near_bar = |strap: (Nm, Nm), bar: (Nm, Nm)| strap.0 < bar.1 + r.m1_b && bar.0 < strap.1 + r.m1_b;

    for (x, side) in regions(&p.nmos_present, &p.nmos_shared, &p.nmos_drain_left) {
        let strap = (x - r.m1_c1, x + r.cnt_a + r.m1_c1);
        let mut top = nmos_top - r.cnt_c;
        if side == Side::Supply && near_bar(strap, p.lower_bar) {
            top = top.min(lower.0 - r.m1_b - r.m1_c1);
        }
        let rows = contact_rows(nmos_bottom + r.cnt_c, top, r.cnt_a, r.cnt_b);
        if rows.is_empty() {
            bail!("{}: no room for an NMOS contact at x = {x} nm", meta.cell);
        }
        for &y in &rows {
            cell.add(Layer::Cont, Rect::new(x, y, x + r.cnt_a, y + r.cnt_a));
        }
        let contact_top = rows.last().unwrap() + r.cnt_a + r.m1_c1;
        match side {
            Side::Supply => cell.add_net(Layer::Metal1, Rect::new(strap.0, 0, strap.1, contact_top), "VSS"),
            Side::Drain => cell.add_net(Layer::Metal1, Rect::new(strap.0, rows[0] - r.m1_c1, strap.1, lower.1.max(contact_top)), &meta.output),
        }
    }

    for (x, side) in regions(&p.pmos_present, &p.pmos_shared, &p.pmos_drain_left) {
        let strap = (x - r.m1_c1, x + r.cnt_a + r.m1_c1);
        let mut bottom = pmos_bottom + r.cnt_c;
        if side == Side::Supply && near_bar(strap, p.upper_bar) {
            bottom = bottom.max(upper.1 + r.m1_b + r.m1_c1);
        }
        let rows: Vec<Nm> = contact_rows(bottom, pmos_top - r.cnt_c, r.cnt_a, r.cnt_b);
        if rows.is_empty() {
            bail!("{}: no room for a PMOS contact at x = {x} nm", meta.cell);
        }
        for &y in &rows {
            cell.add(Layer::Cont, Rect::new(x, y, x + r.cnt_a, y + r.cnt_a));
        }
        let contact_bottom = rows[0] - r.m1_c1;
        match side {
            Side::Supply => cell.add_net(Layer::Metal1, Rect::new(strap.0, contact_bottom, strap.1, height), "VDD"),
            Side::Drain => cell.add_net(Layer::Metal1, Rect::new(strap.0, upper.0.min(contact_bottom), strap.1, rows.last().unwrap() + r.cnt_a + r.m1_c1), &meta.output),
        }
    }

    // output bars and their join
    cell.add_net(Layer::Metal1, Rect::new(p.lower_bar.0, lower.0, p.lower_bar.1, lower.1), &meta.output);
    cell.add_net(Layer::Metal1, Rect::new(p.upper_bar.0, upper.0, p.upper_bar.1, upper.1), &meta.output);
    cell.add_net(Layer::Metal1, Rect::new(p.join_x, lower.0, p.join_x + f.strap_width, upper.1), &meta.output);

    // input bar, gate contacts and the poly spine under them
    cell.add_net(Layer::Metal1, Rect::new(p.a_bar.0, a_y.0, p.a_bar.1, a_y.1), &meta.input);
    let left = (p.a_bar.0 + r.m1_c1).max(p.spine.0 + r.cnt_d);
    let right = (p.a_bar.1 - r.m1_c1).min(p.spine.1 - r.cnt_d);
    let columns = contact_columns(left, right, r.cnt_a, r.cnt_b);
    if columns.is_empty() {
        bail!("{}: no room for a gate contact under the A bar", meta.cell);
    }
    for &x in &columns {
        cell.add(Layer::Cont, Rect::new(x, gate_contact_y, x + r.cnt_a, gate_contact_y + r.cnt_a));
    }
    let spine_left = p.gate_x[0].min(columns[0] - r.cnt_d);
    let spine_right = (p.gate_x[n - 1] + f.gate_length).max(columns.last().unwrap() + r.cnt_a + r.cnt_d);
    cell.add(Layer::GatPoly, Rect::new(spine_left, spine_y.0, spine_right, spine_y.1));

    // pins and labels
    let pins: Vec<Rect> = cell.on(Layer::Metal1).filter(|s| s.net.is_some()).map(|s| s.rect).collect();
    for rect in pins {
        cell.add(Layer::Metal1Pin, rect);
    }
    let mid = |a: (Nm, Nm)| (a.0 + a.1) / 2;
    cell.labels.push(Label { text: meta.input.clone(), x: mid(p.a_bar), y: mid(a_y) });
    cell.labels.push(Label { text: meta.output.clone(), x: mid(p.lower_bar), y: mid(lower) });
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
    } else if smallest == r.gat_b {
        "Gat_b".to_string()
    } else if smallest == contacted {
        format!("the contacted pitch (Gat_a + 2 Cnt_f + Cnt_a), above Gat_b = {} nm", r.gat_b)
    } else {
        format!("no rule: above Gat_b = {} nm and off the contacted pitch", r.gat_b)
    };
    (smallest, rule)
}

