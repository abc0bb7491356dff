mod common;

use hfo::cdl::{parse, Subckt};
use hfo::geom::Layer;
use hfo::model::{emit, stages, track_phases, Frame, Rules};
use hfo::template::Template;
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
    assert_eq!(emitted.meta.frame.stages[0].pmos_finger, 1120);
    assert_eq!(emitted.meta.frame.stages[0].nmos_finger, 740);
    for label in ["Gat_b: poly stripes 0 and 1", "contacted pitch", "diffusion break", "Cnt_e", "Gat_d", "input holds two tracks at phase 6", "output holds two tracks at phase 0", "M1_b: middle track, stage 0 gate bar before its join"] {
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
    let frame = Frame::new(&t, &rules, &stages(&cell).unwrap()).unwrap();
    let stage = &frame.stages[0];
    assert!(frame.pmos_floor + stage.pmos_finger + rules.gat_c <= t.row.well_tie_bottom - rules.gat_d);
    assert!(frame.nmos_ceiling - stage.nmos_finger - rules.gat_c >= t.row.substrate_tie_top + rules.gat_d);
    assert_eq!(stage.pmos_finger * stage.pmos_fingers as i64, 13440);
    assert_eq!(stage.nmos_finger * stage.nmos_fingers as i64, 8880);
    assert!(stage.pmos_finger <= frame.pmos_ceiling - frame.pmos_floor);
    assert!(stage.nmos_finger <= frame.nmos_ceiling - frame.nmos_floor);
    assert_eq!(frame.columns, stage.pmos_fingers.max(stage.nmos_fingers));
}

#[test]
fn not_an_inverter_fails() {
    let text = ".SUBCKT x Y A B VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nMP0 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n";
    let cell = parse(text).unwrap().remove(0);
    assert!(emit(&template(), &cell).is_err());
}

#[test]
fn buffer_is_a_chain_of_two_stages() {
    let text = ".SUBCKT b X A VDD VSS\nMN1 X n1 VSS VSS sg13_lv_nmos w=4.44u l=0.13u ng=6\nMP0 n1 A VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=2\nMN0 n1 A VSS VSS sg13_lv_nmos w=1.11u l=0.13u ng=2\nMP1 X n1 VDD VDD sg13_lv_pmos w=6.72u l=0.13u ng=6\n.ENDS\n";
    let chain = stages(&parse(text).unwrap().remove(0)).unwrap();
    assert_eq!(chain.len(), 2);
    assert_eq!((chain[0].input.as_str(), chain[0].output.as_str()), ("A", "n1"));
    assert_eq!((chain[1].input.as_str(), chain[1].output.as_str()), ("n1", "X"));

    let emitted = emit(&template(), &parse(text).unwrap().remove(0)).unwrap();
    assert_eq!(emitted.meta.frame.columns, 8);
    for label in ["Gat_b: spines of stages 0 and 1", "Gat_b: stage 0 spine and the first stripe of stage 1", "diffusion shared between stages is a supply on the left", "stage 1 gate bar starts at the join of stage 0"] {
        assert!(emitted.text.contains(label), "the model has no constraint '{label}'");
    }
}

#[test]
fn broken_chains_fail() {
    // an output that is no port, a stage without its NMOS, and a device off the chain
    let no_port = ".SUBCKT b X A VDD VSS\nMN0 n1 A VSS VSS sg13_lv_nmos w=1u l=0.13u\nMP0 n1 A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n";
    let half = ".SUBCKT b X A VDD VSS\nMN0 n1 A VSS VSS sg13_lv_nmos w=1u l=0.13u\nMP0 n1 A VDD VDD sg13_lv_pmos w=1u l=0.13u\nMP1 X n1 VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n";
    let stray = ".SUBCKT b X A VDD VSS\nMN0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\nMP0 X A VDD VDD sg13_lv_pmos w=1u l=0.13u\nMN1 n2 n3 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n";
    for text in [no_port, half, stray] {
        assert!(stages(&parse(text).unwrap().remove(0)).is_err(), "{text}");
    }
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
    let (cell, meta) = common::hand_placed_inv_3(&t);
    let (gap, rule) = hfo::measure::poly_gap(&cell, &meta);
    assert_eq!(gap, 380);
    assert!(rule.contains("contacted pitch"));
    // a rectangle per finger in each row, and the two ties
    assert_eq!(cell.on(Layer::Activ).count(), 8);
    assert!(cell.labels.iter().any(|l| l.text == "A"));
}

#[test]
fn poly_gap_names_its_rule() {
    use hfo::geom::{CellLayout, Rect};
    let emitted = emit(&template(), &inverter("hfo_inv_3", "3.36u", "2.22u", 3)).unwrap();
    let pair = |gap: i64| {
        let mut cell = CellLayout::default();
        cell.add(Layer::GatPoly, Rect::new(0, 0, 130, 1000));
        cell.add(Layer::GatPoly, Rect::new(130 + gap, 0, 260 + gap, 1000));
        hfo::measure::poly_gap(&cell, &emitted.meta)
    };
    assert!(pair(175).1.starts_with("nothing"));
    assert_eq!(pair(180).1, "Gat_b");
    assert!(pair(380).1.contains("contacted pitch"));
    assert!(pair(385).1.starts_with("no rule"));

    // the smallest of unequal gaps, whichever comes first
    let mut cell = CellLayout::default();
    cell.add(Layer::GatPoly, Rect::new(0, 0, 130, 1000));
    cell.add(Layer::GatPoly, Rect::new(510, 0, 640, 1000));
    cell.add(Layer::GatPoly, Rect::new(820, 0, 950, 1000));
    assert_eq!(hfo::measure::poly_gap(&cell, &emitted.meta).0, 180);
    let mut reversed = CellLayout::default();
    for shape in cell.shapes.iter().rev() {
        reversed.add(shape.layer, shape.rect);
    }
    assert_eq!(hfo::measure::poly_gap(&reversed, &emitted.meta).0, 180);
}

#[test]
fn folding_past_the_finger_limit_fails() {
    // 96 um of PMOS in fingers of at most 1.24 um needs 78 fingers
    let error = emit(&template(), &inverter("hfo_inv_3", "96u", "2.22u", 3)).err().unwrap().to_string();
    assert!(error.contains("above the 64"), "{error}");
    assert!(emit(&template(), &inverter("hfo_inv_3", "79.36u", "47.36u", 64)).is_ok());
}

/// Names of the model's variables with their domains, and the objective's terms, from the text.
fn objective_terms(text: &str) -> (Vec<(String, i64, i64)>, Vec<(usize, i64)>) {
    let numbers = |list: &str| -> Vec<i64> { list.split(',').filter(|word| !word.trim().is_empty()).map(|word| word.trim().parse().unwrap()).collect() };
    let between = |line: &str, open: &str| -> String {
        let start = line.find(open).unwrap() + open.len();
        line[start..start + line[start..].find(']').unwrap()].to_string()
    };
    let mut variables = Vec::new();
    let mut terms = Vec::new();
    for line in text.lines() {
        if line.starts_with("variables {") {
            let name = line.split('"').nth(1).unwrap().to_string();
            let domain = numbers(&between(line, "domain: ["));
            variables.push((name, domain[0], domain[1]));
        } else if line.starts_with("objective {") {
            let vars = numbers(&between(line, "vars: ["));
            let coeffs = numbers(&between(line, "coeffs: ["));
            terms = vars.into_iter().map(|var| var as usize).zip(coeffs).collect();
        }
    }
    (variables, terms)
}

#[test]
fn objective_counts_the_inner_node() {
    let text = ".SUBCKT b X A VDD VSS\nMN0 n1 A VSS VSS sg13_lv_nmos w=1.11u l=0.13u ng=2\nMP0 n1 A VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=2\nMN1 X n1 VSS VSS sg13_lv_nmos w=4.44u l=0.13u ng=6\nMP1 X n1 VDD VDD sg13_lv_pmos w=6.72u l=0.13u ng=6\n.ENDS\n";
    let emitted = emit(&template(), &parse(text).unwrap().remove(0)).unwrap();
    let (variables, terms) = objective_terms(&emitted.text);
    let in_objective: Vec<&str> = terms.iter().map(|&(var, _)| variables[var].0.as_str()).collect();

    // the inner node's bars, the gate bar it drives and its drains, beside the output's
    for name in ["stage_0_lower_hi", "stage_0_upper_lo", "stage_1_gate_lo", "stage_1_gate_hi", "nmos_drain_alone_left_0", "pmos_drain_shared_0", "stage_1_lower_hi", "pmos_drain_alone_right_7"] {
        assert!(in_objective.contains(&name), "{name} is not in the objective");
    }
    // the input's bar is the pin's, and the width is counted once
    assert!(!in_objective.contains(&"stage_0_gate_hi"));
    assert_eq!(in_objective.iter().filter(|&&name| name == "width_sites").count(), 1);
}

#[test]
fn width_weight_is_above_every_second_term() {
    let buffer = |pmos: &str, nmos: &str, ng: u32| {
        format!(".SUBCKT b X A VDD VSS\nMN0 n1 A VSS VSS sg13_lv_nmos w=1.11u l=0.13u ng=2\nMP0 n1 A VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=2\nMN1 X n1 VSS VSS sg13_lv_nmos w={nmos} l=0.13u ng={ng}\nMP1 X n1 VDD VDD sg13_lv_pmos w={pmos} l=0.13u ng={ng}\n.ENDS\n")
    };
    let cells = [
        inverter("hfo_inv_3", "3.36u", "2.22u", 3),
        inverter("hfo_inv_12", "13.44u", "8.88u", 1),
        parse(&buffer("6.72u", "4.44u", 6)).unwrap().remove(0),
        parse(&buffer("13.44u", "8.88u", 12)).unwrap().remove(0),
    ];
    for cell in cells {
        let emitted = emit(&template(), &cell).unwrap();
        let (variables, terms) = objective_terms(&emitted.text);
        let mut largest = 0;
        for &(var, coeff) in &terms {
            let (name, lo, hi) = &variables[var];
            if name == "width_sites" {
                assert_eq!(coeff, emitted.meta.width_weight);
            } else {
                largest += (coeff * lo).max(coeff * hi);
            }
        }
        // every term at its own worst, which no answer reaches, stays below the weight
        assert!(largest < emitted.meta.width_weight, "{}: second term up to {largest} against weight {}", cell.name, emitted.meta.width_weight);
    }
}
