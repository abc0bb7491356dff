//! Turning a decoded placement into shapes on the kit's layers.

use crate::decode::Placement;
use crate::geom::{CellLayout, Label, Layer, Nm, Rect};
use crate::model::ModelMeta;
use crate::template::Template;
use anyhow::{bail, Result};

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

pub fn layout(template: &Template, meta: &ModelMeta, placement: &Placement) -> Result<CellLayout> {
    let frame = &meta.frame;
    let rules = &meta.rules;
    let row = &template.row;
    let width = placement.width_sites * row.site_width;
    let height = row.row_height;
    let columns = frame.columns;
    let mut cell = CellLayout { name: meta.cell.clone(), width, height, ..Default::default() };
    let stage_of: Vec<usize> = (0..columns).map(|c| frame.stage_of(c)).collect();
    let nmos_bottom = |c: usize| placement.nmos_top - frame.stages[stage_of[c]].nmos_finger;
    let pmos_top = |c: usize| placement.pmos_bottom + frame.stages[stage_of[c]].pmos_finger;

    // boundary, wells and implants, as the kit draws them past the sides
    cell.add(Layer::Boundary, Rect::new(0, 0, width, height));
    cell.add(Layer::NWell, Rect::new(-row.nwell_side, row.nwell_bottom, width + row.nwell_side, row.nwell_top));
    cell.add(Layer::PSd, Rect::new(-row.psd_side, row.psd_device_bottom, width + row.psd_side, row.psd_device_top));
    cell.add(Layer::PSd, Rect::new(-row.psd_side, row.psd_tie_bottom, width + row.psd_side, row.psd_tie_top));

    // ties and rails edge to edge
    for (bottom, top) in [(row.well_tie_bottom, row.well_tie_top), (row.substrate_tie_bottom, row.substrate_tie_top)] {
        cell.add(Layer::Activ, Rect::new(0, bottom, width, top));
        let y = (bottom + top - rules.cnt_a) / 2;
        let mut x = row.tie_contact_offset;
        while x + rules.cnt_a <= width {
            cell.add(Layer::Cont, Rect::new(x, y, x + rules.cnt_a, y + rules.cnt_a));
            x += row.site_width;
        }
    }
    let half_rail = row.rail_width / 2;
    cell.add_net(Layer::Metal1, Rect::new(0, -half_rail, width, half_rail), "VSS");
    cell.add_net(Layer::Metal1, Rect::new(0, height - half_rail, width, height + half_rail), "VDD");

    // track heights
    let lower = (placement.lower_bar_y, placement.lower_bar_y + frame.bar_height);
    let middle = (placement.lower_bar_y + frame.a_bar_offset, placement.lower_bar_y + frame.a_bar_offset + frame.bar_height);
    let upper = (placement.lower_bar_y + frame.upper_bar_offset, placement.lower_bar_y + frame.upper_bar_top_offset);
    let gate_contact_y = placement.lower_bar_y + frame.gate_contact_offset;
    let spine_y = (gate_contact_y - rules.cnt_d, gate_contact_y + rules.cnt_a + rules.cnt_d);

    // device diffusion, one rectangle a finger; shared neighbours overlap. Where a finger is taller
    // than the neighbour it shares with, its extra height keeps Gat_d from the neighbour's poly.
    let height_of = |c: usize, pmos: bool| if pmos { frame.stages[stage_of[c]].pmos_finger } else { frame.stages[stage_of[c]].nmos_finger };
    for pmos in [false, true] {
        let (present, shared) = if pmos { (&placement.pmos_present, &placement.pmos_shared) } else { (&placement.nmos_present, &placement.nmos_shared) };
        for c in (0..columns).filter(|&c| present[c]) {
            let mut left = placement.gate_x[c] - frame.diffusion_end;
            let mut right = placement.gate_x[c] + frame.gate_length + frame.diffusion_end;
            if c > 0 && shared[c - 1] && height_of(c - 1, pmos) < height_of(c, pmos) {
                left = left.max(placement.gate_x[c - 1] + frame.gate_length + rules.gat_d);
            }
            if c + 1 < columns && shared[c] && height_of(c + 1, pmos) < height_of(c, pmos) {
                right = right.min(placement.gate_x[c + 1] - rules.gat_d);
            }
            if pmos {
                cell.add(Layer::Activ, Rect::new(left, placement.pmos_bottom, right, pmos_top(c)));
            } else {
                cell.add(Layer::Activ, Rect::new(left, nmos_bottom(c), right, placement.nmos_top));
            }
        }
    }

    // gate stripes, each reaching the spine from the rows it serves
    for c in 0..columns {
        let x = placement.gate_x[c];
        let bottom = if placement.nmos_present[c] { nmos_bottom(c) - rules.gat_c } else { spine_y.0 };
        let top = if placement.pmos_present[c] { pmos_top(c) + rules.gat_c } else { spine_y.1 };
        cell.add(Layer::GatPoly, Rect::new(x, bottom, x + frame.gate_length, top));
    }

    // contacted regions of each row; a region shared by two fingers takes the heights they share
    let regions = |pmos: bool| -> Vec<Region> {
        let (present, shared, drain_left) = if pmos { (&placement.pmos_present, &placement.pmos_shared, &placement.pmos_drain_left) } else { (&placement.nmos_present, &placement.nmos_shared, &placement.nmos_drain_left) };
        let heights = |c: usize| if pmos { (placement.pmos_bottom, pmos_top(c)) } else { (nmos_bottom(c), placement.nmos_top) };
        let supply = if pmos { "VDD" } else { "VSS" };
        let mut list = Vec::new();
        for c in (0..columns).filter(|&c| present[c]) {
            let stage = &frame.stages[stage_of[c]];
            let net = |drain: bool| if drain { stage.output.clone() } else { supply.to_string() };
            if c == 0 || !shared[c - 1] {
                let (bottom, top) = heights(c);
                list.push(Region { x: placement.gate_x[c] - rules.cnt_f - rules.cnt_a, net: net(drain_left[c]), supply: !drain_left[c], bottom, top });
            }
            let (mut bottom, mut top) = heights(c);
            if c + 1 < columns && shared[c] {
                let (next_bottom, next_top) = heights(c + 1);
                bottom = bottom.max(next_bottom);
                top = top.min(next_top);
            }
            list.push(Region { x: placement.gate_x[c] + frame.gate_length + rules.cnt_f, net: net(!drain_left[c]), supply: drain_left[c], bottom, top });
        }
        list
    };
    let near = |strap: (Nm, Nm), bar: (Nm, Nm)| strap.0 < bar.1 + rules.m1_b && bar.0 < strap.1 + rules.m1_b;
    let near_any = |strap: (Nm, Nm), bars: Vec<(Nm, Nm)>| bars.into_iter().any(|bar| near(strap, bar));

    for region in regions(false) {
        let x = region.x;
        let strap = (x - rules.m1_c1, x + rules.cnt_a + rules.m1_c1);
        let mut top = region.top - rules.cnt_c;
        if region.supply && near_any(strap, placement.stages.iter().map(|spans| spans.lower).collect()) {
            top = top.min(lower.0 - rules.m1_b - rules.m1_c1);
        }
        let rows = contact_rows(region.bottom + rules.cnt_c, top, rules.cnt_a, rules.cnt_b);
        if rows.is_empty() {
            bail!("{}: no room for an NMOS contact at x = {x} nm", meta.cell);
        }
        for &y in &rows {
            cell.add(Layer::Cont, Rect::new(x, y, x + rules.cnt_a, y + rules.cnt_a));
        }
        let contact_top = rows.last().unwrap() + rules.cnt_a + rules.m1_c1;
        if region.supply {
            cell.add_net(Layer::Metal1, Rect::new(strap.0, 0, strap.1, contact_top), &region.net);
        } else {
            cell.add_net(Layer::Metal1, Rect::new(strap.0, rows[0] - rules.m1_c1, strap.1, lower.1.max(contact_top)), &region.net);
        }
    }

    for region in regions(true) {
        let x = region.x;
        let strap = (x - rules.m1_c1, x + rules.cnt_a + rules.m1_c1);
        let mut bottom = region.bottom + rules.cnt_c;
        if region.supply && near_any(strap, placement.stages.iter().map(|spans| spans.upper).collect()) {
            bottom = bottom.max(upper.1 + rules.m1_b + rules.m1_c1);
        }
        let rows: Vec<Nm> = contact_rows(bottom, region.top - rules.cnt_c, rules.cnt_a, rules.cnt_b);
        if rows.is_empty() {
            bail!("{}: no room for a PMOS contact at x = {x} nm", meta.cell);
        }
        for &y in &rows {
            cell.add(Layer::Cont, Rect::new(x, y, x + rules.cnt_a, y + rules.cnt_a));
        }
        let contact_bottom = rows[0] - rules.m1_c1;
        let contact_top = rows.last().unwrap() + rules.cnt_a + rules.m1_c1;
        if region.supply {
            cell.add_net(Layer::Metal1, Rect::new(strap.0, contact_bottom, strap.1, height), &region.net);
        } else {
            cell.add_net(Layer::Metal1, Rect::new(strap.0, upper.0.min(contact_bottom), strap.1, contact_top), &region.net);
        }
    }

    // each stage's output tracks and join, its gate bar with contacts, and its poly spine
    for (s, stage) in frame.stages.iter().enumerate() {
        let spans = &placement.stages[s];
        cell.add_net(Layer::Metal1, Rect::new(spans.lower.0, lower.0, spans.lower.1, lower.1), &stage.output);
        cell.add_net(Layer::Metal1, Rect::new(spans.upper.0, upper.0, spans.upper.1, upper.1), &stage.output);
        cell.add_net(Layer::Metal1, Rect::new(spans.join_x, lower.0, spans.join_x + frame.strap_width, upper.1), &stage.output);
        cell.add_net(Layer::Metal1, Rect::new(spans.gate.0, middle.0, spans.gate.1, middle.1), &stage.input);

        let left = (spans.gate.0 + rules.m1_c1).max(spans.spine.0 + rules.cnt_d);
        let right = (spans.gate.1 - rules.m1_c1).min(spans.spine.1 - rules.cnt_d);
        let columns = contact_columns(left, right, rules.cnt_a, rules.cnt_b, rules.grid);
        if columns.is_empty() {
            bail!("{}: no room for a gate contact of stage {s}", meta.cell);
        }
        for &x in &columns {
            cell.add(Layer::Cont, Rect::new(x, gate_contact_y, x + rules.cnt_a, gate_contact_y + rules.cnt_a));
        }
        let first = placement.gate_x[stage.first_column];
        let last = placement.gate_x[stage.first_column + stage.columns - 1] + frame.gate_length;
        let spine_left = first.min(columns[0] - rules.cnt_d);
        let spine_right = last.max(columns.last().unwrap() + rules.cnt_a + rules.cnt_d);
        cell.add(Layer::GatPoly, Rect::new(spine_left, spine_y.0, spine_right, spine_y.1));
    }

    // pins on the ports' metal, and labels
    let ports = [meta.input.as_str(), meta.output.as_str(), "VDD", "VSS"];
    let pins: Vec<Rect> = cell.on(Layer::Metal1).filter(|shape| shape.net.as_deref().is_some_and(|net| ports.contains(&net))).map(|shape| shape.rect).collect();
    for rect in pins {
        cell.add(Layer::Metal1Pin, rect);
    }
    let middle_of = |span: (Nm, Nm)| (span.0 + span.1) / 2;
    let last = &placement.stages[frame.stages.len() - 1];
    cell.labels.push(Label { text: meta.input.clone(), x: middle_of(placement.stages[0].gate), y: middle_of(middle) });
    cell.labels.push(Label { text: meta.output.clone(), x: middle_of(last.lower), y: middle_of(lower) });
    cell.labels.push(Label { text: "VDD".into(), x: width / 2, y: height });
    cell.labels.push(Label { text: "VSS".into(), x: width / 2, y: 0 });
    Ok(cell)
}
