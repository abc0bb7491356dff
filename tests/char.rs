use hfo::char::deck::Point;
use hfo::char::reduce::{figures, max_capacitance, parse_log, slower_transition, Figures, Raw, Tables};
use hfo::char::{parse_function, MAX_TRANSITION_NS};

fn point() -> Point {
    // input rises at 0.1 ns, falls at 0.1 + 0.1 + 1.9 = 2.1 ns, run ends at 4.1 ns
    Point { slew_ns: 0.06, load_pf: 0.05, settle_ns: 1.9, step_ns: 0.001 }
}

/// An inverter's point with round figures: in seconds and coulombs as ngspice prints them.
fn raw() -> Raw {
    Raw {
        in_rise: 0.15e-9,
        in_fall: 2.15e-9,
        first_mid: 0.19e-9,
        first_low: 0.23e-9,
        first_high: 0.17e-9,
        second_mid: 2.20e-9,
        second_low: 2.16e-9,
        second_high: 2.26e-9,
        vdd_first: -2.0e-15,
        vdd_second: -70.0e-15,
        in_first: -8.0e-15,
        in_second: 7.5e-15,
    }
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1e-6)
}

#[test]
fn inverter_point_by_hand() {
    let inverter = parse_function("Y = !A").unwrap();
    let f = figures(&raw(), &point(), &inverter, 1.2, 0.1e-9, 0.2e-9).unwrap();

    // input rise makes the output fall: 0.19 - 0.15 ns, and 0.23 - 0.17 ns from 80 % to 20 %
    assert!(close(f.cell_fall, 0.04) && close(f.fall_transition, 0.06), "{f:?}");
    assert!(close(f.cell_rise, 0.05) && close(f.rise_transition, 0.10), "{f:?}");

    // fall: 2 fC x 1.2 V, less 0.2 nA x 1.2 V over 2 ns; rise: 70 fC x 1.2 V, less 0.1 nA x 1.2 V
    // over 2 ns, less 50 fF x 1.44 V2
    assert!(close(f.fall_energy, 2.0e-3 * 1.2 - 0.2e-9 * 1.2 * 2.0e-9 * 1e12), "{f:?}");
    assert!(close(f.rise_energy, 70.0e-3 * 1.2 - 0.1e-9 * 1.2 * 2.0e-9 * 1e12 - 0.05 * 1.44), "{f:?}");

    // input charge over the swing
    assert!(close(f.input_rise_capacitance, 8.0e-3 / 1.2) && close(f.input_fall_capacitance, 7.5e-3 / 1.2), "{f:?}");
}

#[test]
fn buffer_takes_the_first_window_as_its_rise() {
    let buffer = parse_function("X = A").unwrap();
    let mut buffered = raw();
    (buffered.first_low, buffered.first_high) = (0.17e-9, 0.23e-9);
    (buffered.second_low, buffered.second_high) = (2.26e-9, 2.16e-9);
    let f = figures(&buffered, &point(), &buffer, 1.2, 0.0, 0.0).unwrap();
    assert!(close(f.cell_rise, 0.04) && close(f.rise_transition, 0.06), "{f:?}");
    assert!(close(f.cell_fall, 0.05) && close(f.fall_transition, 0.10), "{f:?}");
    assert!(close(f.rise_energy, 2.0e-3 * 1.2 - 0.05 * 1.44), "{f:?}");
    assert!(close(f.fall_energy, 70.0e-3 * 1.2), "{f:?}");
}

#[test]
fn edge_in_the_wrong_direction_fails() {
    // the buffer's crossings read as an inverter's: 20 % before 80 % on a falling edge
    let inverter = parse_function("Y = !A").unwrap();
    let mut wrong = raw();
    (wrong.first_low, wrong.first_high) = (0.17e-9, 0.23e-9);
    assert!(figures(&wrong, &point(), &inverter, 1.2, 0.0, 0.0).is_err());
}

#[test]
fn slower_edge_is_picked_in_both_orders() {
    let base = figures(&raw(), &point(), &parse_function("Y = !A").unwrap(), 1.2, 0.0, 0.0).unwrap();
    let rise_slower = Figures { rise_transition: 0.3, fall_transition: 0.2, ..base };
    let fall_slower = Figures { rise_transition: 0.2, fall_transition: 0.3, ..base };
    assert_eq!(slower_transition(&rise_slower), 0.3);
    assert_eq!(slower_transition(&fall_slower), 0.3);
}

#[test]
fn max_capacitance_at_the_crossing() {
    let loads = [0.1, 0.2, 0.3, 0.4];
    // crosses 2.5074 ns halfway between 0.2 and 0.3 pF
    let transitions = [0.8, 2.0074, 3.0074, 4.0];
    assert_eq!(max_capacitance(&loads, &transitions, MAX_TRANSITION_NS).unwrap(), 0.25);

    // just past the limit at the first load, and never reaching it
    assert!(max_capacitance(&loads, &[2.5075, 3.0, 3.5, 4.0], MAX_TRANSITION_NS).is_err());
    assert!(max_capacitance(&loads, &[2.5074, 3.0, 3.5, 4.0], MAX_TRANSITION_NS).is_ok());
    assert!(max_capacitance(&loads, &[0.5, 1.0, 1.5, 2.5074], MAX_TRANSITION_NS).is_err());
    assert!(max_capacitance(&loads[..1], &transitions[..1], MAX_TRANSITION_NS).is_err());
}

fn log(points: usize) -> String {
    let mut text = String::from("Circuit: hfo char\nleakage low 1.0E-10 0\nleakage high 2.0E-10 3.0E-12\n");
    for index in 0..points {
        text += &format!("raw {index} 1.5E-10 2.15E-09 1.9E-10 2.3E-10 1.7E-10 2.2E-09 2.16E-09 2.26E-09 -2E-15 -7E-14 -8E-15 7.5E-15\n");
    }
    text
}

#[test]
fn whole_log_reads() {
    let read = parse_log(&log(3), 3).unwrap();
    assert_eq!(read.points.len(), 3);
    assert_eq!(read.leakage_high, 2.0e-10);
    assert_eq!(read.input_leakage_high, 3.0e-12);
}

#[test]
fn short_garbled_or_failed_log_fails() {
    assert!(parse_log(&log(2), 3).is_err());
    assert!(parse_log(&log(3).replace("raw 1 ", "raw 0 "), 3).is_err());
    assert!(parse_log(&log(3).replace("7.5E-15\n", "nan\n"), 3).is_err());
    assert!(parse_log(&log(3).replace("-8E-15 ", ""), 3).is_err());
    assert!(parse_log(&log(3).replace("leakage high 2.0E-10 3.0E-12\n", ""), 3).is_err());
    assert!(parse_log(&log(3).replace("leakage high 2.0E-10 3.0E-12\n", "leakage high 2.0E-10\n"), 3).is_err());
    assert!(parse_log(&(log(3) + "Error: measure first_mid : out of interval\n"), 3).is_err());
    assert!(parse_log("", 3).is_err());
}

/// max_capacitance worked out again from the slow corner's own table. At the largest slew, the
/// slower edge reaches max_transition at the last load where the slew rule binds (hfo_invhs_4),
/// and stays below it where the kit's figure per unit of drive binds (hfo_inv_3, 0.3 pF x 3).
#[test]
fn max_capacitance_agrees_with_the_slow_tables() {
    for (cell, slew_bound) in [("hfo_inv_3", false), ("hfo_invhs_4", true)] {
        let path = format!("build/char/slow_1p08V_25C/{cell}/tables.json");
        let tables: Tables = serde_json::from_str(&std::fs::read_to_string(&path).expect("run make char first")).unwrap();
        let last = tables.slew_index_ns.len() - 1;
        assert_eq!(tables.slew_index_ns[last], MAX_TRANSITION_NS);
        assert_eq!(*tables.load_index_pf.last().unwrap(), tables.max_capacitance_pf);
        let slower: Vec<f64> = (0..tables.load_index_pf.len())
            .map(|j| tables.rise_transition_ns[last][j].max(tables.fall_transition_ns[last][j]))
            .collect();
        let at_limit = *slower.last().unwrap();
        if slew_bound {
            assert!((at_limit - MAX_TRANSITION_NS).abs() <= 0.02 * MAX_TRANSITION_NS, "{cell}: slower edge {at_limit} ns at max_capacitance");
        } else {
            assert_eq!(tables.max_capacitance_pf, 0.9, "{cell}");
            assert!(at_limit < 0.95 * MAX_TRANSITION_NS, "{cell}: slower edge {at_limit} ns at max_capacitance");
        }
        assert!(slower[slower.len() - 2] < MAX_TRANSITION_NS, "{cell}");
    }
}

#[test]
fn max_capacitance_is_the_smaller_bound() {
    use hfo::char::bounded_max_capacitance;
    assert_eq!(bounded_max_capacitance(1.2228, 0.9).unwrap(), 0.9);
    assert_eq!(bounded_max_capacitance(0.9, 1.2228).unwrap(), 0.9);
    assert_eq!(bounded_max_capacitance(0.8999, 0.9).unwrap(), 0.8999);
    assert_eq!(bounded_max_capacitance(0.9001, 0.9).unwrap(), 0.9);
    for bad in [0.0, -0.9, f64::NAN, f64::INFINITY] {
        assert!(bounded_max_capacitance(bad, 0.9).is_err(), "{bad}");
        assert!(bounded_max_capacitance(0.9, bad).is_err(), "{bad}");
    }
}

/// A limit result whose max_capacitance is not the smaller bound, or that lacks a bound, is refused.
#[test]
fn a_garbled_limit_result_fails() {
    let build = tempfile::tempdir().unwrap();
    let plan = hfo::plan::Plan::load(std::path::Path::new("cells/plan.toml")).unwrap();
    let folder = hfo::char::limit_folder(build.path(), "hfo_inv_3");
    std::fs::create_dir_all(&folder).unwrap();
    let limit = |max: f64, slew: f64, drive: f64| {
        serde_json::json!({"cell": "hfo_inv_3", "corner": "slow_1p08V_25C", "max_transition_ns": 2.5074, "max_capacitance_pf": max,
            "slew_max_capacitance_pf": slew, "drive_max_capacitance_pf": drive, "loads_pf": [0.03, 0.06], "slower_transition_ns": [0.1, 0.2]})
    };
    for (value, words) in [
        (limit(1.2228, 1.2228, 0.9), "not the smaller of 1.2228 and 0.9 pF"),
        (limit(0.9, 0.9, 0.0), "the drive gives max_capacitance 0"),
    ] {
        std::fs::write(folder.join("limit.json"), value.to_string()).unwrap();
        let error = format!("{:#}", hfo::char::grid_deck(build.path(), &plan, "hfo_inv_3", "typ_1p20V_25C").unwrap_err());
        assert!(error.contains(words), "{error}");
    }
    let mut old = limit(0.9, 1.2228, 0.9);
    old.as_object_mut().unwrap().remove("drive_max_capacitance_pf");
    std::fs::write(folder.join("limit.json"), old.to_string()).unwrap();
    let error = format!("{:#}", hfo::char::grid_deck(build.path(), &plan, "hfo_inv_3", "typ_1p20V_25C").unwrap_err());
    assert!(error.contains("is not a limit result"), "{error}");
}

// Corners from the limits file

use hfo::char::{corner, load_corners, LIMITS};
use std::path::{Path, PathBuf};

fn limits_with(folder: &Path, old: &str, new: &str) -> PathBuf {
    let text = std::fs::read_to_string(LIMITS).unwrap();
    assert!(text.contains(old), "{old}");
    let path = folder.join("hfo.limits.toml");
    std::fs::write(&path, text.replacen(old, new, 1)).unwrap();
    path
}

#[test]
fn the_corners_are_those_of_the_limits_file() {
    let corners = load_corners(Path::new(LIMITS)).unwrap();
    let read: Vec<(&str, &str, f64, f64)> = corners.iter().map(|c| (c.name.as_str(), c.section.as_str(), c.vdd, c.temperature)).collect();
    assert_eq!(read, [("typ_1p20V_25C", "mos_tt", 1.2, 25.0), ("slow_1p08V_25C", "mos_ss", 1.08, 25.0)]);
    assert_eq!(corner("slow_1p08V_25C").unwrap(), &corners[1]);
    let error = format!("{:#}", corner("nokit_1p20V_25C").unwrap_err());
    assert!(error.contains("unknown corner nokit_1p20V_25C") && error.contains(LIMITS), "{error}");
}

#[test]
fn a_missing_or_garbled_limits_file_fails() {
    let folder = tempfile::tempdir().unwrap();
    let missing = folder.path().join("nokit.limits.toml");
    let error = format!("{:#}", load_corners(&missing).unwrap_err());
    assert!(error.contains("cannot read the limits file") && error.contains("nokit.limits.toml"), "{error}");

    for (old, new, words) in [
        ("vdd = 1.08", "vdd = 1.08\nvdd = 1.2", "is not a limits file"),
        ("vdd = 1.08", "vdd = \"1.08\"", "is not a limits file"),
        ("process = \"ss\"", "process = \"ss\"\nmodel = \"mos\"", "is not a limits file"),
        ("[[corner]]", "[corner]", "is not a limits file"),
        ("process = \"ss\"", "process = \"SS\"", "process 'SS', not a kit process"),
        ("process = \"ss\"", "process = \"\"", "process '', not a kit process"),
        ("vdd = 1.08", "vdd = -1.08", "vdd -1.08, which must be positive"),
        ("vdd = 1.08", "vdd = 0", "vdd 0, which must be positive"),
        ("vdd = 1.08", "vdd = nan", "vdd NaN, which must be positive"),
        ("temp = 25\n\n# skewed", "temp = inf\n\n# skewed", "temp inf, which is not a temperature"),
        ("name = \"slow_1p08V_25C\"", "name = \"TYP_1p20V_25C\"", "differs only in case"),
        ("name = \"slow_1p08V_25C\"", "name = \"slow 1p08V\"", "is not a word"),
    ] {
        let path = limits_with(folder.path(), old, new);
        let error = format!("{:#}", load_corners(&path).unwrap_err());
        assert!(error.contains(&path.display().to_string()) && error.contains(words), "{new}: {error}");
    }

    let text = std::fs::read_to_string(LIMITS).unwrap();
    let path = folder.path().join("hfo.limits.toml");
    std::fs::write(&path, format!("kind = \"cells\"\n{}", &text[text.find("# skewed").unwrap()..])).unwrap();
    assert!(format!("{:#}", load_corners(&path).unwrap_err()).contains("names no [[corner]]"));

    // the smallest positive vdd passes
    let path = limits_with(folder.path(), "vdd = 1.08", "vdd = 0.001");
    assert_eq!(load_corners(&path).unwrap()[1].vdd, 0.001);
}

fn hfo(args: &[&str], folder: &Path) -> std::process::Output {
    std::process::Command::new(env!("CARGO_BIN_EXE_hfo")).args(args).current_dir(folder).output().unwrap()
}

#[test]
fn hfo_corners_prints_one_name_a_line() {
    let output = hfo(&["corners"], Path::new("."));
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), "typ_1p20V_25C\nslow_1p08V_25C\n");

    // elsewhere the limits file is missing; a garbled one named by --limits fails too
    let folder = tempfile::tempdir().unwrap();
    let output = hfo(&["corners"], folder.path());
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("cannot read the limits file signoff/hfo.limits.toml"));
    let plan = std::fs::canonicalize("cells/plan.toml").unwrap();
    for args in [["liberty", "typ_1p20V_25C"].as_slice(), &["verilog", "--plan", plan.to_str().unwrap()], &["char", "reduce", "hfo_inv_3", "typ_1p20V_25C", "--plan", plan.to_str().unwrap()]] {
        let output = hfo(&[args, &["--build", "."]].concat(), folder.path());
        assert!(!output.status.success());
        assert!(String::from_utf8_lossy(&output.stderr).contains("cannot read the limits file signoff/hfo.limits.toml"), "{args:?}: {}", String::from_utf8_lossy(&output.stderr));
    }
    let path = limits_with(folder.path(), "vdd = 1.2", "vdd = ");
    let output = hfo(&["corners", "--limits", path.to_str().unwrap()], Path::new("."));
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains(&format!("{} is not a limits file", path.display())));
    assert!(!hfo(&["corners", "--nokit"], Path::new(".")).status.success());
}

#[test]
fn the_deck_takes_its_corner_from_the_limits_file() {
    let folder = tempfile::tempdir().unwrap();
    let netlist = folder.path().join("hfo_inv_3.spice");
    std::fs::write(&netlist, ".subckt hfo_inv_3 Y A VDD VSS\n.ends\n").unwrap();
    let text = hfo::char::deck::write("hfo_inv_3", &parse_function("Y = !A").unwrap(), corner("slow_1p08V_25C").unwrap(), &netlist, "cell.spice", &[point()]).unwrap();
    assert!(text.starts_with("hfo char: hfo_inv_3 at slow_1p08V_25C\n.lib cornerMOSlv.lib mos_ss\n.temp 25\n"), "{text}");
    assert!(text.contains("\nvdd vdd_cell 0 1.08\n"), "{text}");
}
