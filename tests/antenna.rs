mod common;

use common::{hand_placed_inv_3 as hand_placed, template};
use hfo::geom::{CellLayout, Layer, Rect};
use hfo::measure::antenna;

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
