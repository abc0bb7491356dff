//! The slew limit fitted on kit cells

use hfo::char::fit::{check_limit, check_stated, fit, kit_run, transition_at, KitRun, STATED_TOLERANCE_NS};

/// A kit cell whose slower edge grows on a straight line from 0.1 ns at no load by `ns_per_pf`.
fn run(cell: &str, kit_pf: f64, drive: f64, ns_per_pf: f64) -> KitRun {
    let loads: Vec<f64> = [0.01, 0.02, 0.03, 0.045, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3, 0.4, 0.5, 0.65, 0.8].iter().map(|per| per * drive).collect();
    let slower = loads.iter().map(|load| 0.1 + ns_per_pf * load).collect();
    KitRun { cell: cell.to_string(), kit_max_capacitance_pf: kit_pf, loads_pf: loads, slower_transition_ns: slower }
}

/// Two cells whose edges at the kit's figures are 1.9 and 2.1 ns.
fn pair() -> Vec<KitRun> {
    vec![run("sg13g2_inv_2", 0.6, 2.0, 3.0), run("sg13g2_inv_4", 1.2, 4.0, 1.0 / 0.6)]
}

#[test]
fn the_edge_at_a_load_is_read_between_the_limit_loads() {
    let cell = run("sg13g2_inv_2", 0.6, 2.0, 3.0);
    assert!((transition_at(&cell.loads_pf, &cell.slower_transition_ns, 0.6).unwrap() - 1.9).abs() < 1e-12);
    assert!((transition_at(&cell.loads_pf, &cell.slower_transition_ns, 0.55).unwrap() - 1.75).abs() < 1e-12);
    assert!(transition_at(&cell.loads_pf, &cell.slower_transition_ns, 1.6001).is_err());
    assert!(transition_at(&cell.loads_pf, &cell.slower_transition_ns, 0.0199).is_err());
    assert!(transition_at(&cell.loads_pf, &cell.slower_transition_ns, f64::NAN).is_err());
}

#[test]
fn the_fit_is_the_slowest_edge_at_the_kits_figures() {
    let result = fit(&pair()).unwrap();
    assert_eq!(result.slew_limit_ns, 2.1, "{result:?}");
    assert!((result.cells[0].transition_at_kit_ns - 1.9).abs() < 1e-12);
    assert!((result.cells[1].transition_at_kit_ns - 2.1).abs() < 1e-9);
    // inv_2's figure at 2.1 ns: (2.1 - 0.1) / 3, floored to 0.1 fF
    assert_eq!(result.cells[0].fitted_max_capacitance_pf, 0.6666);
    assert!((result.cells[1].fitted_max_capacitance_pf - 1.2).abs() < 1e-4, "{result:?}");
    for cell in &result.cells {
        assert_eq!(cell.fitted_max_capacitance_pf.min(cell.kit_max_capacitance_pf), cell.kit_max_capacitance_pf, "{cell:?}");
    }
}

#[test]
fn the_fit_rounds_up_to_a_whole_picosecond() {
    // inv_2's edge at 0.6 pF is 0.1 + 0.6 * 3.0001 = 1.90006 ns
    let result = fit(&[run("sg13g2_inv_2", 0.6, 2.0, 3.0001)]).unwrap();
    assert_eq!(result.slew_limit_ns, 1.901);
    assert_eq!(result.cells[0].fitted_max_capacitance_pf.min(0.6), 0.6);
}

#[test]
fn a_limit_just_past_the_slowest_edge_takes_a_kit_cell_below_its_figure() {
    for cells in [pair(), pair().into_iter().rev().collect()] {
        assert!(check_limit(&cells, 2.1).is_ok());
        assert!(check_limit(&cells, 2.2).is_ok());
        let message = check_limit(&cells, 2.099).unwrap_err().to_string();
        assert!(message.contains("sg13g2_inv_4") && message.contains("below the kit's 1.2 pF"), "{message}");
    }
}

#[test]
fn the_fit_does_not_depend_on_the_cells_order() {
    let mut reversed = pair();
    reversed.reverse();
    assert_eq!(fit(&pair()).unwrap().slew_limit_ns, fit(&reversed).unwrap().slew_limit_ns);
    let mut four = pair();
    four.push(run("sg13g2_buf_4", 1.2, 4.0, 1.5));
    four.push(run("sg13g2_buf_8", 2.4, 8.0, 0.8));
    let forward = fit(&four).unwrap().slew_limit_ns;
    assert_eq!(forward, 2.1);
    four.reverse();
    assert_eq!(forward, fit(&four).unwrap().slew_limit_ns);
}

#[test]
fn one_cell_fits_its_own_edge() {
    let result = fit(&[run("sg13g2_inv_2", 0.6, 2.0, 3.0)]).unwrap();
    assert_eq!(result.slew_limit_ns, 1.9, "{result:?}");
}

#[test]
fn the_stated_limit_is_held_to_the_fit_within_its_rounding() {
    let result = fit(&pair()).unwrap();
    let fitted = result.slew_limit_ns;
    assert!(check_stated(&result, fitted).is_ok());
    assert!(check_stated(&result, fitted + 0.9 * STATED_TOLERANCE_NS).is_ok());
    assert!(check_stated(&result, fitted - 0.9 * STATED_TOLERANCE_NS).is_ok());
    let message = check_stated(&result, fitted + 1.1 * STATED_TOLERANCE_NS).unwrap_err().to_string();
    assert!(message.contains("but the characterisation states"), "{message}");
    assert!(check_stated(&result, fitted - 1.1 * STATED_TOLERANCE_NS).is_err());
    assert!(check_stated(&result, f64::NAN).is_err());
}

#[test]
fn bad_runs_are_refused() {
    let mut cases = Vec::new();
    let mut cell = run("sg13g2_inv_2", f64::NAN, 2.0, 3.0);
    cases.push(cell.clone());
    cell.kit_max_capacitance_pf = 0.0;
    cases.push(cell.clone());
    cell.kit_max_capacitance_pf = 2.0;
    cases.push(cell.clone());
    let mut swapped = run("sg13g2_inv_2", 0.6, 2.0, 3.0);
    swapped.loads_pf.swap(3, 4);
    cases.push(swapped);
    let mut falling = run("sg13g2_inv_2", 0.6, 2.0, 3.0);
    falling.slower_transition_ns[5] = falling.slower_transition_ns[4] - 0.001;
    cases.push(falling);
    let mut short = run("sg13g2_inv_2", 0.6, 2.0, 3.0);
    short.slower_transition_ns.pop();
    cases.push(short);
    let mut negative = run("sg13g2_inv_2", 0.6, 2.0, 3.0);
    negative.loads_pf[0] = -0.02;
    cases.push(negative);
    for case in cases {
        assert!(fit(&[case.clone()]).is_err(), "{case:?}");
        assert!(fit(&[pair()[1].clone(), case.clone()]).is_err(), "{case:?}");
    }
    assert!(fit(&[]).is_err());
}

#[test]
fn a_limit_result_of_another_cell_or_none_is_refused() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("limit.json");
    let message = kit_run(&path, "sg13g2_inv_2", 0.6).unwrap_err().to_string();
    assert!(message.contains("limit.json"), "{message}");
    let result = serde_json::json!({"cell": "sg13g2_inv_4", "corner": "slow_1p08V_25C", "max_transition_ns": 2.5074, "slew_limit_ns": hfo::char::SLEW_LIMIT_NS,
        "max_capacitance_pf": 1.2, "slew_max_capacitance_pf": 1.3, "drive_max_capacitance_pf": 1.2, "loads_pf": [0.04, 0.08], "slower_transition_ns": [0.1, 0.2]});
    std::fs::write(&path, result.to_string()).unwrap();
    let message = format!("{:#}", kit_run(&path, "sg13g2_inv_2", 0.6).unwrap_err());
    assert!(message.contains("names sg13g2_inv_4, not sg13g2_inv_2"), "{message}");
    std::fs::write(&path, "{\"cell\": ").unwrap();
    assert!(kit_run(&path, "sg13g2_inv_4", 1.2).is_err());
}
