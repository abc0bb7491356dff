use hfo::cdl::{parse, Subckt};
use hfo::decode::{Placement, StageSpans};
use hfo::geom::{CellLayout, Layer, Rect};
use hfo::measure::antenna;
use hfo::model::emit;
use hfo::tech::Template;
use std::path::Path;

fn template() -> Template {
    Template::load(Path::new("tech/sg13g2_template.toml")).unwrap()
}

fn inv_3() -> Subckt {
    let text = ".SUBCKT hfo_inv_3 Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=2.22u l=130.00n ng=3\nMP0 Y A VDD VDD sg13_lv_pmos m=1 w=3.36u l=130.00n ng=3\n.ENDS\n";
    parse(text).unwrap().remove(0)
}

/// hfo_inv_3 placed by hand: drains in the shared gap between fingers 0 and 1, and right of finger 2.
fn hand_placed(template: &Template) -> (CellLayout, hfo::model::ModelMeta) {
    let emitted = emit(template, &inv_3()).unwrap();
    let placement = Placement {
        width_sites: 5,
        width_bound: 5,
        gate_x: vec![450, 960, 1470],
        pmos_present: vec![true; 3],
        nmos_present: vec![true; 3],
        pmos_drain_left: vec![false, true, false],
        nmos_drain_left: vec![false, true, false],
        pmos_shared: vec![true, true],
        nmos_shared: vec![true, true],
        nmos_top: 1440,
        pmos_bottom: 2060,
        lower_bar_y: 1200,
        stages: vec![StageSpans { lower: (630, 2300), upper: (630, 2300), gate: (90, 1800), spine: (450, 1600), join_x: 2000 }],
    };
    (hfo::draw::layout(template, &emitted.meta, &placement).unwrap(), emitted.meta)
}

#[test]
fn inv_3_areas_match_a_hand_calculation() {
    let (cell, meta) = hand_placed(&template());
    let areas = antenna(&cell);

    // three fingers of 1.12 and 0.74 um under a 0.13 um gate
    assert_eq!(areas.gate_area("A"), 3 * (1120 + 740) * 130);
    assert_eq!(areas.gate_area("A"), 725_400);

    // the drain is the shared gap (Gat_a + 2 Cnt_f + Cnt_a less the gate, 0.38 um) and the
    // right end (Cnt_f + Cnt_a + Cnt_c, 0.34 um), in both rows
    assert_eq!(meta.frame.contacted_pitch - meta.frame.gate_length, 380);
    assert_eq!(meta.frame.diffusion_end, 340);
    assert_eq!(areas.diffusion_area("Y"), (1120 + 740) * (380 + 340));

    // the input has no diffusion and the output no gate
    assert_eq!(areas.diffusion_area("A"), 0);
    assert_eq!(areas.gate_area("Y"), 0);
}

#[test]
fn lef_gives_the_areas_as_the_kit_does() {
    let t = template();
    let (cell, meta) = hand_placed(&t);
    let ports: Vec<String> = ["Y", "A", "VDD", "VSS"].iter().map(|p| p.to_string()).collect();
    let library = hfo::writer::lef::abstract_of(&t, &cell, &ports, &meta.input, &antenna(&cell));
    let text = library.to_string().unwrap();
    assert!(text.contains("ANTENNAMODEL OXIDE1"), "{text}");
    assert!(text.contains("ANTENNAGATEAREA 0.7254 LAYER Metal1"), "{text}");
    assert!(text.contains("ANTENNADIFFAREA 1.3392 LAYER Metal1"), "{text}");
    let supply = &text[text.find("PIN VDD").unwrap()..];
    assert!(!supply[..supply.find("END VDD").unwrap()].contains("ANTENNA"));
}

#[test]
fn touching_poly_counts_once_and_unreached_poly_not_at_all() {
    let mut cell = CellLayout::default();
    // two overlapping Activ rectangles under one stripe, and a stripe no contact reaches
    cell.add(Layer::Activ, Rect::new(0, 0, 1000, 500));
    cell.add(Layer::Activ, Rect::new(400, 200, 1000, 700));
    cell.add(Layer::GatPoly, Rect::new(500, -200, 600, 900));
    cell.add(Layer::GatPoly, Rect::new(450, 900, 700, 1100));
    cell.add(Layer::GatPoly, Rect::new(800, -200, 900, 900));
    cell.add(Layer::Cont, Rect::new(500, 950, 660, 1110));
    cell.add_net(Layer::Metal1, Rect::new(450, 900, 700, 1200), "A");
    cell.add(Layer::Cont, Rect::new(100, 100, 260, 260));
    cell.add_net(Layer::Metal1, Rect::new(50, 50, 310, 310), "Y");
    let areas = antenna(&cell);
    assert_eq!(areas.gate_area("A"), 100 * 700);
    // diffusion left of the first stripe only
    assert_eq!(areas.diffusion_area("Y"), 500 * 500 + 100 * 200);
}
