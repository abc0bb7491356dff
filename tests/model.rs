use hfo::cdl::{parse, Subckt};
use hfo::decode::Placement;
use hfo::geom::Layer;
use hfo::model::{emit, track_phases, Frame, Rules};
use hfo::tech::Template;
use std::path::Path;

fn template() -> Template {
    Template::load(Path::new("tech/sg13g2_template.toml")).unwrap()
}

fn inverter(name: &str, pmos_w: &str, nmos_w: &str, ng: u32) -> Subckt {
    let text = format!(
        ".SUBCKT {name} Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w={nmos_w} l=130.00n ng={ng}\nMP0 Y A VDD VDD sg13_lv_pmos m=1 w={pmos_w} l=130.00n ng={ng}\n.ENDS\n"
    );
    parse(&text).unwrap().remove(0)
}

#[test]
fn inv_3_model_has_every_rule_group() {
    let emitted = emit(&template(), &inverter("hfo_inv_3", "3.36u", "2.22u", 3)).unwrap();
    assert_eq!(emitted.meta.frame.columns, 3);
    assert_eq!(emitted.meta.frame.pmos_finger, 1120);
    assert_eq!(emitted.meta.frame.nmos_finger, 740);
    for label in ["Gat_b: poly stripes 0 and 1", "contacted pitch", "diffusion break", "Cnt_e", "Gat_d", "A holds two tracks at phase 6", "Y holds two tracks at phase 0", "M1_b: A bar left of the join"] {
        assert!(emitted.text.contains(label), "the model has no constraint '{label}'");
    }
    assert!(emitted.text.contains("objective {"));
}

#[test]
fn rule_values_are_read_not_typed() {
    let mut t = template();
    *t.rules.get_mut("Gat_b").unwrap() = 0.25;
    let emitted = emit(&t, &inverter("hfo_inv_3", "3.36u", "2.22u", 3)).unwrap();
    let line = emitted.text.lines().find(|l| l.contains("Gat_b: poly stripes 0 and 1")).unwrap();
    assert!(line.contains("domain: [380, "), "Gat_b = 0.25 um does not reach the model: {line}");

    t.rules.remove("Gat_b");
    let error = emit(&t, &inverter("hfo_inv_3", "3.36u", "2.22u", 3)).err().unwrap();
    assert!(format!("{error:#}").contains("Gat_b"));
}

#[test]
fn wide_devices_fold_into_more_fingers() {
    let t = template();
    let rules = Rules::from_template(&t).unwrap();
    let cell = inverter("hfo_inv_12", "13.44u", "8.88u", 1);
    let stage = hfo::model::single_stage(&cell).unwrap();
    let frame = Frame::new(&t, &rules, &stage).unwrap();
    assert!(frame.pmos_floor + frame.pmos_finger + rules.gat_c <= t.row.well_tie_bottom - rules.gat_d);
    assert!(frame.nmos_ceiling - frame.nmos_finger - rules.gat_c >= t.row.substrate_tie_top + rules.gat_d);
    assert_eq!(frame.pmos_finger * frame.pmos_fingers as i64, 13440);
    assert_eq!(frame.nmos_finger * frame.nmos_fingers as i64, 8880);
    assert!(frame.pmos_finger <= frame.pmos_ceiling - frame.pmos_floor);
    assert!(frame.nmos_finger <= frame.nmos_ceiling - frame.nmos_floor);
    assert_eq!(frame.columns, frame.pmos_fingers.max(frame.nmos_fingers));
}

#[test]
fn not_an_inverter_fails() {
    let text = ".SUBCKT x Y A B VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nMP0 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n";
    let cell = parse(text).unwrap().remove(0);
    assert!(emit(&template(), &cell).is_err());
}

#[test]
fn seven_track_phases_cover_every_residue() {
    let t = template();
    let phases = track_phases(&t, 2400);
    assert_eq!(phases.len(), 7);
    let mut firsts: Vec<i64> = phases.iter().map(|p| p[0]).collect();
    firsts.sort();
    assert_eq!(firsts, [0, 60, 120, 180, 240, 300, 360]);
}

#[test]
fn hand_placed_inv_3_draws_clean_spacing() {
    let t = template();
    let emitted = emit(&t, &inverter("hfo_inv_3", "3.36u", "2.22u", 3)).unwrap();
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
        lower_bar: (630, 2300),
        upper_bar: (630, 2300),
        a_bar: (90, 1800),
        spine: (450, 1600),
        join_x: 2000,
    };
    let cell = hfo::draw::layout(&t, &emitted.meta, &placement).unwrap();
    let (gap, rule) = hfo::draw::poly_gap(&cell, &emitted.meta);
    assert_eq!(gap, 380);
    assert!(rule.contains("contacted pitch"));
    assert_eq!(cell.on(Layer::Activ).count(), 4);
    assert!(cell.labels.iter().any(|l| l.text == "A"));
}
