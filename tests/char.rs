use hfo::char::deck::Point;
use hfo::char::reduce::{figures, max_capacitance, parse_log, slower_transition, Figures, Raw, Tables};
use hfo::char::waveform::Waveform;
use hfo::char::{parse_function, MAX_TRANSITION_NS, SLEW_LIMIT_NS};

/// A driver waveform of two straight ramps, whose edges run rail to rail in slew / 0.6
const RAMP: &str = "tests/cases/char/ramp_waveform.toml";

fn ramp() -> Waveform {
    Waveform::load(Path::new(RAMP)).unwrap()
}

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
    let f = figures(&raw(), &point(), &ramp(), &inverter, 1.2, 0.1e-9, 0.2e-9).unwrap();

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
    let f = figures(&buffered, &point(), &ramp(), &buffer, 1.2, 0.0, 0.0).unwrap();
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
    assert!(figures(&wrong, &point(), &ramp(), &inverter, 1.2, 0.0, 0.0).is_err());
}

#[test]
fn slower_edge_is_picked_in_both_orders() {
    let base = figures(&raw(), &point(), &ramp(), &parse_function("Y = !A").unwrap(), 1.2, 0.0, 0.0).unwrap();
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
        text += &format!("load {index} 5E-14\n");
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
/// slower edge reaches the fitted slew limit at the last load where the slew rule binds
/// (hfo_invhs_4, and hfo_inv_3 by 0.3 fF), and stays below it where the kit's figure per unit of
/// drive binds (hfo_buf_6, 0.3 pF x 6).
#[test]
fn max_capacitance_agrees_with_the_slow_tables() {
    for (cell, drive_bound) in [("hfo_inv_3", None), ("hfo_invhs_4", None), ("hfo_buf_6", Some(1.8))] {
        let path = format!("build/char/slow_1p08V_25C/{cell}/tables.json");
        let tables: Tables = serde_json::from_str(&std::fs::read_to_string(&path).expect("run make char first")).unwrap();
        let last = tables.slew_index_ns.len() - 1;
        assert_eq!(tables.slew_index_ns[last], MAX_TRANSITION_NS);
        assert_eq!(*tables.load_index_pf.last().unwrap(), tables.max_capacitance_pf);
        let slower: Vec<f64> = (0..tables.load_index_pf.len())
            .map(|j| tables.rise_transition_ns[last][j].max(tables.fall_transition_ns[last][j]))
            .collect();
        let at_limit = *slower.last().unwrap();
        match drive_bound {
            None => assert!((at_limit - SLEW_LIMIT_NS).abs() <= 0.02 * SLEW_LIMIT_NS, "{cell}: slower edge {at_limit} ns at max_capacitance"),
            Some(figure) => {
                assert_eq!(tables.max_capacitance_pf, figure, "{cell}");
                assert!(at_limit < SLEW_LIMIT_NS, "{cell}: slower edge {at_limit} ns at max_capacitance");
            }
        }
        assert!(slower[slower.len() - 2] < SLEW_LIMIT_NS, "{cell}");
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
    let folder = hfo::paths::limit_folder(build.path(), "hfo_inv_3");
    std::fs::create_dir_all(&folder).unwrap();
    let limit = |max: f64, slew: f64, drive: f64| {
        serde_json::json!({"cell": "hfo_inv_3", "corner": "slow_1p08V_25C", "max_transition_ns": 2.5074, "slew_limit_ns": hfo::char::SLEW_LIMIT_NS, "max_capacitance_pf": max,
            "slew_max_capacitance_pf": slew, "drive_max_capacitance_pf": drive, "loads_pf": [0.03, 0.06], "slower_transition_ns": [0.1, 0.2]})
    };
    for (value, words) in [
        (limit(1.2228, 1.2228, 0.9), "not the smaller of 1.2228 and 0.9 pF"),
        (limit(0.9, 0.9, 0.0), "the drive gives max_capacitance 0"),
    ] {
        std::fs::write(folder.join("limit.json"), value.to_string()).unwrap();
        let error = format!("{:#}", hfo::char::grid_deck(build.path(), &plan, "hfo_inv_3", "typ_1p20V_25C", Path::new(RAMP)).unwrap_err());
        assert!(error.contains(words), "{error}");
    }
    let mut old = limit(0.9, 1.2228, 0.9);
    old.as_object_mut().unwrap().remove("drive_max_capacitance_pf");
    std::fs::write(folder.join("limit.json"), old.to_string()).unwrap();
    let error = format!("{:#}", hfo::char::grid_deck(build.path(), &plan, "hfo_inv_3", "typ_1p20V_25C", Path::new(RAMP)).unwrap_err());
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
    let text = hfo::char::deck::write("hfo_inv_3", &parse_function("Y = !A").unwrap(), corner("slow_1p08V_25C").unwrap(), &netlist, "cell.spice", &ramp(), &[point()]).unwrap();
    assert!(text.starts_with("hfo char: hfo_inv_3 at slow_1p08V_25C\n.lib cornerMOSlv.lib mos_ss\n.temp 25\n"), "{text}");
    assert!(text.contains("\nvdd vdd_cell 0 1.08\n"), "{text}");
}

// Title, labels and sign checks of the logs

use hfo::char::reduce::{check_labels, check_title, input_crossings, CROSSING_TOLERANCE};

#[test]
fn the_title_names_cell_and_corner() {
    let text = "Note: No compatibility mode selected!\n\nCircuit: hfo char: hfo_inv_3 at typ_1p20v_25c\n\nleakage low 1E-10 0\n";
    check_title(text, "hfo_inv_3", "typ_1p20V_25C").unwrap();
    let error = format!("{:#}", check_title(text, "hfo_invhs_4", "typ_1p20V_25C").unwrap_err());
    assert!(error.contains("\"hfo char: hfo_inv_3 at typ_1p20v_25c\", so it is not the run of hfo_invhs_4 at typ_1p20V_25C"), "{error}");
    assert!(check_title(text, "hfo_inv_3", "slow_1p08V_25C").is_err());
    assert!(check_title(&text.replace("hfo_inv_3 ", "hfo_inv_33 "), "hfo_inv_3", "typ_1p20V_25C").is_err());
    assert!(check_title(&text.replace("Circuit: ", ""), "hfo_inv_3", "typ_1p20V_25C").unwrap_err().to_string().contains("0 title lines"));
    assert!(check_title(&format!("{text}{text}"), "hfo_inv_3", "typ_1p20V_25C").unwrap_err().to_string().contains("2 title lines"));
}

/// The raw line of an inverter at `point`: input crossings where the deck puts them, and delay,
/// slew and energy of a plain RC sketch, printed to six digits as ngspice prints them.
fn stand_in_raw(index: usize, point: &Point, waveform: &Waveform, vdd: f64) -> String {
    let (in_rise, in_fall) = input_crossings(point, waveform);
    let (rise, fall, stop) = point.times(waveform);
    let (slew, load) = (point.slew_ns, point.load_pf);
    let (fall_delay, fall_slew) = (0.012 + 0.2 * slew + 0.8 * load, 0.008 + 0.1 * slew + 1.0 * load);
    let (rise_delay, rise_slew) = (0.015 + 0.25 * slew + 1.0 * load, 0.009 + 0.12 * slew + 1.3 * load);
    let (first_mid, second_mid) = (in_rise + fall_delay * 1e-9, in_fall + rise_delay * 1e-9);
    let (fall_energy, rise_energy) = (0.011 + 0.001 * slew, 0.010 + 0.006 * slew + 0.001 * load);
    let values = [
        in_rise,
        in_fall,
        first_mid,
        first_mid + fall_slew * 0.5e-9,
        first_mid - fall_slew * 0.5e-9,
        second_mid,
        second_mid - rise_slew * 0.5e-9,
        second_mid + rise_slew * 0.5e-9,
        -(fall_energy * 1e-12 + 1.5e-10 * vdd * (fall - rise) * 1e-9) / vdd,
        -((rise_energy + load * vdd * vdd) * 1e-12 + 1.0e-10 * vdd * (stop - fall) * 1e-9) / vdd,
        -0.009e-12 * vdd,
        0.009e-12 * vdd,
    ];
    let words: Vec<String> = values.iter().map(|value| format!("{value:.5E}")).collect();
    format!("raw {index} {}\n", words.join(" "))
}

fn stand_in_log(cell: &str, corner_name: &str, points: &[Point]) -> String {
    stand_in_log_of(cell, corner_name, points, &ramp())
}

fn stand_in_log_of(cell: &str, corner_name: &str, points: &[Point], waveform: &Waveform) -> String {
    let vdd = corner(corner_name).unwrap().vdd;
    let mut text = format!("\nCircuit: hfo char: {cell} at {}\n\nleakage low 1.0E-10 -4.0E-11\nleakage high 1.5E-10 6.0E-11\n", corner_name.to_lowercase());
    for (index, point) in points.iter().enumerate() {
        text += &stand_in_raw(index, point, waveform, vdd);
        text += &format!("load {index} {:.5E}\n", point.load_pf * 1e-12);
    }
    text
}

fn raw_line(text: &str, index: usize) -> String {
    text.lines().find(|line| line.starts_with(&format!("raw {index} "))).unwrap().to_string()
}

fn swap_labels(text: &str, a: usize, b: usize) -> String {
    let (line_a, line_b) = (raw_line(text, a), raw_line(text, b));
    let relabelled_a = line_a.replacen(&format!("raw {a} "), &format!("raw {b} "), 1);
    let relabelled_b = line_b.replacen(&format!("raw {b} "), &format!("raw {a} "), 1);
    text.replace(&line_a, &relabelled_a).replace(&line_b, &relabelled_b)
}

#[test]
fn swapped_labels_fail() {
    let (_, _, points) = hfo::char::grid_points(0.9);
    let text = stand_in_log("hfo_inv_3", "typ_1p20V_25C", &points);
    check_labels(&points, &ramp(), &parse_log(&text, points.len()).unwrap()).unwrap();

    // neighbours in load, in slew, and the grid's two ends
    let loads = hfo::char::LOAD_SHARES.len() + 1;
    for (a, b) in [(3, 4), (3, 3 + loads), (0, points.len() - 1)] {
        let swapped = swap_labels(&text, a, b);
        let error = format!("{:#}", check_labels(&points, &ramp(), &parse_log(&swapped, points.len()).unwrap()).unwrap_err());
        assert!(error.contains(&format!("the line of point {a} has")) && error.contains("mislabelled"), "{error}");
    }

    // the limit run, whose points share a slew
    let points = hfo::char::limit_points(3);
    let text = stand_in_log("hfo_inv_3", "slow_1p08V_25C", &points);
    check_labels(&points, &ramp(), &parse_log(&text, points.len()).unwrap()).unwrap();
    assert!(check_labels(&points, &ramp(), &parse_log(&swap_labels(&text, 14, 15), points.len()).unwrap()).is_err());
}

#[test]
fn an_input_crossing_just_past_the_tolerance_fails() {
    let points = vec![point(), Point { slew_ns: 0.05, ..point() }];
    let log = parse_log(&log(2), 2).unwrap();
    let (rise, fall) = input_crossings(&points[0], &ramp());
    assert!(close(rise, 0.15e-9) && close(fall, 2.15e-9), "{rise} {fall}");
    let shifted = |rise_by: f64, fall_by: f64| {
        let mut log = log.clone();
        log.points[0].in_rise = rise * (1.0 + rise_by);
        log.points[0].in_fall = fall * (1.0 + fall_by);
        log.points[1].in_rise = input_crossings(&points[1], &ramp()).0;
        log.points[1].in_fall = input_crossings(&points[1], &ramp()).1;
        check_labels(&points, &ramp(), &log)
    };
    let inside = 0.99 * CROSSING_TOLERANCE;
    let past = 1.01 * CROSSING_TOLERANCE;
    shifted(inside, -inside).unwrap();
    for (rise_by, fall_by) in [(past, 0.0), (-past, 0.0), (0.0, past), (0.0, -past)] {
        assert!(shifted(rise_by, fall_by).is_err(), "{rise_by} {fall_by}");
    }

    // two points the log could not tell apart, and two just far enough apart
    let near = |apart_by: f64| {
        let twins = vec![point(), Point { settle_ns: point().settle_ns + apart_by * 2.15, ..point() }];
        let mut log = log.clone();
        for (raw, point) in log.points.iter_mut().zip(&twins) {
            (raw.in_rise, raw.in_fall) = input_crossings(point, &ramp());
        }
        check_labels(&twins, &ramp(), &log)
    };
    near(2.1 * CROSSING_TOLERANCE).unwrap();
    let error = format!("{:#}", near(1.9 * CROSSING_TOLERANCE).unwrap_err());
    assert!(error.contains("points 0 and 1 have the same input crossings"), "{error}");
    assert!(check_labels(&points[..1], &ramp(), &log).is_err());
}

#[test]
fn an_input_charge_of_the_wrong_sign_fails() {
    let inverter = parse_function("Y = !A").unwrap();
    for (first, second) in [(8.0e-15, 7.5e-15), (-8.0e-15, -7.5e-15), (0.0, 7.5e-15), (-8.0e-15, 0.0)] {
        let flipped = Raw { in_first: first, in_second: second, ..raw() };
        let error = format!("{:#}", figures(&flipped, &point(), &ramp(), &inverter, 1.2, 0.0, 0.0).unwrap_err());
        assert!(error.contains("the input source's charge is"), "{error}");
    }
}

#[test]
fn a_slower_edge_that_falls_with_load_fails() {
    let loads = [0.1, 0.2, 0.3, 0.4];
    assert_eq!(max_capacitance(&loads, &[0.8, 2.0074, 2.0074, 4.0], MAX_TRANSITION_NS).unwrap(), 0.325);
    let error = format!("{:#}", max_capacitance(&loads, &[0.8, 2.0074, 2.0073, 4.0], MAX_TRANSITION_NS).unwrap_err());
    assert!(error.contains("falls from 2.0074 ns at 0.2 pF to 2.0073 ns at 0.3 pF"), "{error}");
}

// Whole runs through hfo char limit and hfo char reduce

const TYPICAL: &str = "typ_1p20V_25C";
const SLOW: &str = "slow_1p08V_25C";

fn real_plan() -> hfo::plan::Plan {
    hfo::plan::Plan::load(Path::new("cells/plan.toml")).unwrap()
}

/// A build folder with hfo_inv_3's limit result at 0.9 pF and a stand-in grid run at `corner_name`.
fn grid_build(corner_name: &str) -> (tempfile::TempDir, PathBuf) {
    let build = tempfile::tempdir().unwrap();
    let limit = hfo::paths::limit_folder(build.path(), "hfo_inv_3");
    std::fs::create_dir_all(&limit).unwrap();
    let result = serde_json::json!({"cell": "hfo_inv_3", "corner": SLOW, "max_transition_ns": 2.5074, "slew_limit_ns": hfo::char::SLEW_LIMIT_NS, "max_capacitance_pf": 0.9,
        "slew_max_capacitance_pf": 1.2228, "drive_max_capacitance_pf": 0.9, "loads_pf": [0.03, 0.06], "slower_transition_ns": [0.1, 0.2]});
    std::fs::write(limit.join("limit.json"), result.to_string()).unwrap();
    let folder = hfo::paths::char_folder(build.path(), corner_name, "hfo_inv_3");
    std::fs::create_dir_all(&folder).unwrap();
    let (_, _, points) = hfo::char::grid_points(0.9);
    std::fs::write(folder.join("points.json"), serde_json::to_string_pretty(&points).unwrap()).unwrap();
    std::fs::write(folder.join("run.log"), stand_in_log("hfo_inv_3", corner_name, &points)).unwrap();
    (build, folder.join("run.log"))
}

fn edit_log(path: &Path, change: impl FnOnce(String) -> String) {
    let text = std::fs::read_to_string(path).unwrap();
    std::fs::write(path, change(text)).unwrap();
}

/// Replaces value `position` (0 for in_rise) of the raw line of `index`.
fn set_raw(text: String, index: usize, position: usize, value: f64) -> String {
    let line = raw_line(&text, index);
    let mut words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
    words[2 + position] = format!("{value:.5E}");
    text.replace(&line, &words.join(" "))
}

fn raw_value(text: &str, index: usize, position: usize) -> f64 {
    raw_line(text, index).split_whitespace().nth(2 + position).unwrap().parse().unwrap()
}

/// The number of the stand-in grid's point at `slew_ns` and `load_pf`.
fn point_at(slew_ns: f64, load_pf: f64) -> usize {
    let (_, _, points) = hfo::char::grid_points(0.9);
    points.iter().position(|point| point.slew_ns == slew_ns && point.load_pf == load_pf).unwrap()
}

fn reduce_error(build: &Path, corner_name: &str, log: &Path) -> String {
    let error = format!("{:#}", hfo::char::reduce_grid(build, &real_plan(), "hfo_inv_3", corner_name, Path::new(RAMP)).unwrap_err());
    assert!(error.contains(&log.display().to_string()), "{error}");
    error
}

#[test]
fn a_stand_in_run_reduces() {
    for corner_name in [TYPICAL, SLOW] {
        let (build, _) = grid_build(corner_name);
        let tables = hfo::char::reduce_grid(build.path(), &real_plan(), "hfo_inv_3", corner_name, Path::new(RAMP)).unwrap();
        let i = tables.slew_index_ns.iter().position(|&slew| slew == 0.174).unwrap();
        let j = tables.load_index_pf.iter().position(|&load| load == 0.117).unwrap();
        assert!((tables.cell_fall_ns[i][j] - (0.012 + 0.2 * 0.174 + 0.8 * 0.117)).abs() < 1e-6, "{:?}", tables.cell_fall_ns[i]);
        assert!((tables.fall_energy_pj[i][j] - (0.011 + 0.001 * 0.174)).abs() < 1e-5, "{:?}", tables.fall_energy_pj[i]);
        assert!((tables.input_capacitance_pf.rise - 0.009).abs() < 1e-8);
    }
}

#[test]
fn max_capacitance_must_leave_the_first_share_above_the_first_load() {
    // 1 fF over the first share of 0.004 is 0.25 pF
    for (max_capacitance, refused) in [(0.25, true), (0.2501, false)] {
        let (build, _) = grid_build(TYPICAL);
        let limit = hfo::paths::limit_folder(build.path(), "hfo_inv_3").join("limit.json");
        let result = serde_json::json!({"cell": "hfo_inv_3", "corner": SLOW, "max_transition_ns": 2.5074, "slew_limit_ns": hfo::char::SLEW_LIMIT_NS, "max_capacitance_pf": max_capacitance,
            "slew_max_capacitance_pf": max_capacitance, "drive_max_capacitance_pf": 0.9, "loads_pf": [0.03, 0.06], "slower_transition_ns": [0.1, 0.2]});
        std::fs::write(&limit, result.to_string()).unwrap();
        let error = format!("{:#}", hfo::char::reduce_grid(build.path(), &real_plan(), "hfo_inv_3", TYPICAL, Path::new(RAMP)).unwrap_err());
        let named = error.contains(&format!("the limit result names hfo_inv_3 with max_capacitance {max_capacitance} pF"));
        assert_eq!(named, refused, "{error}");
        if !refused {
            assert!(error.contains("the deck's points are not the grid of max_capacitance 0.2501 pF"), "{error}");
        }
    }
}

#[test]
fn a_log_of_another_cell_or_corner_fails() {
    let (build, log) = grid_build(TYPICAL);
    edit_log(&log, |text| text.replace("hfo char: hfo_inv_3 at", "hfo char: hfo_invhs_4 at"));
    let error = reduce_error(build.path(), TYPICAL, &log);
    assert!(error.contains("\"hfo char: hfo_invhs_4 at typ_1p20v_25c\", so it is not the run of hfo_inv_3 at typ_1p20V_25C"), "{error}");

    // the typical run filed as the slow one: same grid and labels, other models and vdd
    let (build, log) = grid_build(SLOW);
    std::fs::copy(grid_build(TYPICAL).1, &log).unwrap();
    let error = reduce_error(build.path(), SLOW, &log);
    assert!(error.contains("\"hfo char: hfo_inv_3 at typ_1p20v_25c\", so it is not the run of hfo_inv_3 at slow_1p08V_25C"), "{error}");
}

#[test]
fn swapped_labels_in_a_run_fail() {
    let (build, log) = grid_build(TYPICAL);
    let point = point_at(0.174, 0.117);
    edit_log(&log, |text| swap_labels(&text, point, point_at(0.174, 0.1944)));
    let error = reduce_error(build.path(), TYPICAL, &log);
    assert!(error.contains(&format!("the line of point {point} has the input half-way at 0.245000 and 4.417000 ns")), "{error}");
    assert!(error.contains(&format!("point {point} (slew 0.174 ns, load 0.117 pF) has it at 0.245000 and 3.385000 ns")), "{error}");
}

#[test]
fn a_grid_run_must_simulate_the_points_loads() {
    let (build, log) = grid_build(TYPICAL);
    let point = point_at(0.174, 0.117);
    edit_log(&log, |text| text.replace(&format!("load {point} 1.17000E-13"), &format!("load {point} 1.94400E-13")));
    let error = reduce_error(build.path(), TYPICAL, &log);
    assert!(error.contains(&format!("point {point} has load 0.117 pF, but the run simulated it at 0.1944 pF")), "{error}");

    let (build, log) = grid_build(TYPICAL);
    edit_log(&log, |text| text.lines().filter(|line| !line.starts_with("load ")).map(|line| format!("{line}\n")).collect());
    let error = reduce_error(build.path(), TYPICAL, &log);
    let count = hfo::char::SLEW_INDEX_NS.len() * (hfo::char::LOAD_SHARES.len() + 1);
    assert!(error.contains(&format!("the log holds the loads of 0 of the {count} points")), "{error}");
}

#[test]
fn a_negative_or_falling_delay_fails() {
    // slew 0.174 ns (a 0.29 ns ramp) and load 0.117 pF
    let point = point_at(0.174, 0.117);
    let (_build, log) = grid_build(TYPICAL);
    let text = std::fs::read_to_string(&log).unwrap();
    let in_rise = raw_value(&text, point, 0);
    for (delay, words) in [
        (-0.05, "cell_fall_ns falls from 0.10296 to -0.05 ns between loads 0.0702 and 0.117 pF at slew 0.174 ns"),
        (0.1404 * 100.0, "cell_fall_ns falls from 14.04 to 0.20232 ns between loads 0.117 and 0.1944 pF at slew 0.174 ns"),
        (0.1404 / 100.0, "cell_fall_ns falls from 0.10296 to 0.001404 ns"),
    ] {
        let (build, log) = grid_build(TYPICAL);
        edit_log(&log, |text| set_raw(text, point, 2, in_rise + delay * 1e-9));
        let error = reduce_error(build.path(), TYPICAL, &log);
        assert!(error.contains(words), "{delay}: {error}");
    }

    // at the first load a delay may be negative, down to half the input ramp
    let earliest = -0.174 / 0.6 / 2.0;
    let first = point_at(0.174, 0.001);
    let in_rise = raw_value(&text, first, 0);
    let (build, log) = grid_build(TYPICAL);
    edit_log(&log, |text| set_raw(text, first, 2, in_rise + (earliest + 0.0005) * 1e-9));
    hfo::char::reduce_grid(build.path(), &real_plan(), "hfo_inv_3", TYPICAL, Path::new(RAMP)).unwrap();
    let (build, log) = grid_build(TYPICAL);
    edit_log(&log, |text| set_raw(text, first, 2, in_rise + (earliest - 0.0005) * 1e-9));
    let error = reduce_error(build.path(), TYPICAL, &log);
    assert!(error.contains("row 3 of cell_fall_ns holds -0.1455") && error.contains("a delay must be above -0.145000 ns"), "{error}");
}

#[test]
fn an_energy_far_from_its_neighbours_fails() {
    // a positive VDD charge on the falling edge: -0.47 pJ among 0.011 pJ (0.011174 pJ at this point)
    let point = point_at(0.174, 0.117);
    let (build, log) = grid_build(TYPICAL);
    edit_log(&log, |text| {
        let charge = raw_value(&text, point, 8);
        set_raw(text, point, 8, (0.47e-12 + 0.011174e-12) / 1.2 + charge)
    });
    let error = reduce_error(build.path(), TYPICAL, &log);
    assert!(error.contains("fall_energy_pj holds -0.47 at slew 0.174 ns and load 0.117 pF"), "{error}");

    // a x100 slip of the rise energy
    let (build, log) = grid_build(TYPICAL);
    edit_log(&log, |text| {
        let charge = raw_value(&text, point, 9);
        let load_charge = 0.117e-12 * 1.2;
        set_raw(text, point, 9, (charge + load_charge) * 100.0 - load_charge)
    });
    let error = reduce_error(build.path(), TYPICAL, &log);
    assert!(error.contains("rise_energy_pj holds 1.") && error.contains("beyond its neighbours'"), "{error}");
}

#[test]
fn a_flipped_input_charge_in_a_run_fails() {
    let (build, log) = grid_build(TYPICAL);
    edit_log(&log, |text| {
        let charge = raw_value(&text, 40, 10);
        set_raw(text, 40, 10, -charge)
    });
    let error = reduce_error(build.path(), TYPICAL, &log);
    assert!(error.contains("the input source's charge is 1.08e-14 C over the rise"), "{error}");
}

/// hfo_inv_3's limit run over the loads of drive 3, crossing max_transition near 1.7 pF.
fn limit_build(cell_in_title: &str) -> (tempfile::TempDir, PathBuf) {
    let build = tempfile::tempdir().unwrap();
    let folder = hfo::paths::limit_folder(build.path(), "hfo_inv_3");
    std::fs::create_dir_all(&folder).unwrap();
    let points = hfo::char::limit_points(3);
    std::fs::write(folder.join("points.json"), serde_json::to_string_pretty(&points).unwrap()).unwrap();
    std::fs::write(folder.join("run.log"), stand_in_log(cell_in_title, SLOW, &points)).unwrap();
    (build, folder.join("run.log"))
}

#[test]
fn the_limit_run_reads_only_its_own_cells_log() {
    let template = hfo::template::Template::load(Path::new("tech/sg13g2_template.toml")).unwrap();
    let (build, _) = limit_build("hfo_inv_3");
    assert_eq!(hfo::char::limit(build.path(), &template, &real_plan(), "hfo_inv_3", Path::new(RAMP)).unwrap(), 0.9);

    // hfo_invhs_4's limit points have the same settling times per unit of drive, so only the title tells
    let (build, log) = limit_build("hfo_invhs_4");
    let error = format!("{:#}", hfo::char::limit(build.path(), &template, &real_plan(), "hfo_inv_3", Path::new(RAMP)).unwrap_err());
    assert!(error.contains(&log.display().to_string()) && error.contains("so it is not the run of hfo_inv_3 at slow_1p08V_25C"), "{error}");

    let (build, log) = limit_build("hfo_inv_3");
    edit_log(&log, |text| swap_labels(&text, 5, 6));
    let error = format!("{:#}", hfo::char::limit(build.path(), &template, &real_plan(), "hfo_inv_3", Path::new(RAMP)).unwrap_err());
    assert!(error.contains(&log.display().to_string()) && error.contains("mislabelled"), "{error}");
}

fn limit_error(build: &Path) -> String {
    let template = hfo::template::Template::load(Path::new("tech/sg13g2_template.toml")).unwrap();
    format!("{:#}", hfo::char::limit(build, &template, &real_plan(), "hfo_inv_3", Path::new(RAMP)).unwrap_err())
}

fn write_points(path: &Path, points: &[Point]) {
    std::fs::write(path, serde_json::to_string_pretty(points).unwrap()).unwrap();
}

#[test]
fn a_points_file_not_of_the_run_fails() {
    // another drive's, swapped, negative and repeated loads
    let mut swapped = hfo::char::limit_points(3);
    let load = swapped[5].load_pf;
    (swapped[5].load_pf, swapped[6].load_pf) = (swapped[6].load_pf, load);
    let mut negative = hfo::char::limit_points(3);
    negative[0].load_pf = -0.03;
    let mut equal = hfo::char::limit_points(3);
    equal[6].load_pf = equal[5].load_pf;
    for points in [hfo::char::limit_points(6), swapped, negative, equal] {
        let (build, log) = limit_build("hfo_inv_3");
        let path = log.with_file_name("points.json");
        write_points(&path, &points);
        let error = limit_error(build.path());
        assert!(error.contains(&format!("{}: the points are not the limit run of hfo_inv_3 at drive 3", path.display())), "{error}");
    }

    // garbled points file
    let (build, log) = limit_build("hfo_inv_3");
    let path = log.with_file_name("points.json");
    std::fs::write(&path, "[{\"slew_ns\": 2.5074}]").unwrap();
    let error = limit_error(build.path());
    assert!(error.contains(&format!("{} is not a list of characterisation points", path.display())), "{error}");
}

#[test]
fn the_log_must_simulate_the_points_loads() {
    // another drive's loads, then two swapped
    let buffer_loads = |text: String| {
        hfo::char::limit_points(6).iter().enumerate().fold(text, |text, (index, point)| {
            let line = text.lines().find(|line| line.starts_with(&format!("load {index} "))).unwrap().to_string();
            text.replace(&format!("{line}\n"), &format!("load {index} {:.5E}\n", point.load_pf * 1e-12))
        })
    };
    let swap_loads = |text: String| text.replace("load 5 2.40000E-13", "load 5 x").replace("load 6 3.00000E-13", "load 6 2.40000E-13").replace("load 5 x", "load 5 3.00000E-13");
    for (change, words) in [
        (&buffer_loads as &dyn Fn(String) -> String, "point 0 has load 0.03 pF, but the run simulated it at 0.06 pF"),
        (&swap_loads, "point 5 has load 0.24 pF, but the run simulated it at 0.3 pF"),
    ] {
        let (build, log) = limit_build("hfo_inv_3");
        edit_log(&log, change);
        let error = limit_error(build.path());
        assert!(error.contains(&log.display().to_string()) && error.contains(words), "{error}");
    }

    // load lines missing, repeated or garbled
    let (build, log) = limit_build("hfo_inv_3");
    edit_log(&log, |text| text.lines().filter(|line| !line.starts_with("load ")).map(|line| format!("{line}\n")).collect());
    let error = limit_error(build.path());
    assert!(error.contains(&log.display().to_string()) && error.contains("the log holds the loads of 0 of the 16 points"), "{error}");
    for (old, new, words) in [
        ("load 15 2.40000E-12\n", "", "the log holds the loads of 15 of the 16 points"),
        ("load 15 2.40000E-12\n", "load 14 1.95000E-12\n", "the load of point 14 printed twice"),
        ("load 7 3.90000E-13", "load 7", "is not a load line"),
        ("load 7 3.90000E-13", "load seven 3.90000E-13", "bad point index"),
        ("load 7 3.90000E-13", "load 7 3.9pF", "'3.9pF' is not a number"),
        ("load 7 3.90000E-13", "load 7 nan", "nan is not finite"),
    ] {
        let (build, log) = limit_build("hfo_inv_3");
        edit_log(&log, |text| {
            assert!(text.contains(old), "{old}");
            text.replace(old, new)
        });
        let error = limit_error(build.path());
        assert!(error.contains(&log.display().to_string()) && error.contains(words), "{error}");
    }
}

#[test]
fn a_load_just_past_the_tolerance_fails() {
    use hfo::char::reduce::{check_loads, LOAD_TOLERANCE};
    let points = hfo::char::limit_points(3);
    let log = parse_log(&stand_in_log("hfo_inv_3", SLOW, &points), points.len()).unwrap();
    check_loads(&points, &log).unwrap();
    let shifted = |by: f64| {
        let mut log = log.clone();
        log.loads_pf[9] = points[9].load_pf * (1.0 + by);
        check_loads(&points, &log)
    };
    shifted(0.99 * LOAD_TOLERANCE).unwrap();
    shifted(-0.99 * LOAD_TOLERANCE).unwrap();
    for by in [1.01 * LOAD_TOLERANCE, -1.01 * LOAD_TOLERANCE] {
        let error = format!("{:#}", shifted(by).unwrap_err());
        assert!(error.contains("point 9 has load 0.6 pF, but the run simulated it at"), "{error}");
    }
    assert!(check_loads(&points[..15], &log).is_err());
}

#[test]
fn max_capacitance_needs_positive_increasing_loads() {
    let transitions = [0.8, 2.0074, 3.0074, 4.0];
    for (loads, words) in [
        ([0.1, 0.2, 0.2, 0.4], "is not increasing at entries 1 and 2 (0.2 then 0.2)"),
        ([0.1, 0.3, 0.2, 0.4], "is not increasing at entries 1 and 2 (0.3 then 0.2)"),
        ([-0.1, 0.2, 0.3, 0.4], "holds -0.1, every entry must be positive"),
        ([0.0, 0.2, 0.3, 0.4], "holds 0, every entry must be positive"),
        ([0.1, 0.2, f64::NAN, 0.4], "holds NaN"),
    ] {
        let error = format!("{:#}", max_capacitance(&loads, &transitions, MAX_TRANSITION_NS).unwrap_err());
        assert!(error.contains(&format!("the limit run's loads {words}")), "{error}");
    }
    assert_eq!(max_capacitance(&[0.1, 0.2, 0.2001, 0.4], &[0.8, 2.0074, 3.0074, 4.0], MAX_TRANSITION_NS).unwrap(), 0.2);
    for bad in [f64::NAN, 0.0, -0.8] {
        let error = format!("{:#}", max_capacitance(&[0.1, 0.2, 0.3, 0.4], &[bad, 2.0074, 3.0074, 4.0], MAX_TRANSITION_NS).unwrap_err());
        assert!(error.contains("a transition must be positive"), "{bad}: {error}");
    }
}

/// Swaps the first edge's three output crossings of two raw lines, which share the input's rise
/// in the limit run, so the labels still hold.
fn swap_first_edge(mut text: String, a: usize, b: usize) -> String {
    for position in 2..5 {
        let (value_a, value_b) = (raw_value(&text, a, position), raw_value(&text, b, position));
        text = set_raw(set_raw(text, a, position, value_b), b, position, value_a);
    }
    text
}

#[test]
fn a_transition_falling_with_load_in_the_limit_run_fails() {
    // The falling edge is the faster one, so the slower edge alone would hide this swap.
    let (build, log) = limit_build("hfo_inv_3");
    edit_log(&log, |text| swap_first_edge(text, 5, 6));
    let error = limit_error(build.path());
    assert!(error.contains(&log.display().to_string()), "{error}");
    assert!(error.contains("fall_transition_ns falls from 0.55874 to 0.49874 ns between loads 0.24 and 0.3 pF at slew 2.5074 ns"), "{error}");

    // slower edge shrunk
    let (build, log) = limit_build("hfo_inv_3");
    edit_log(&log, |text| {
        let (mid, low) = (raw_value(&text, 6, 5), raw_value(&text, 6, 6));
        set_raw(text, 6, 7, mid + (mid - low) * 0.5)
    });
    let error = limit_error(build.path());
    assert!(error.contains(&log.display().to_string()) && error.contains("rise_transition_ns falls from"), "{error}");
}

#[test]
fn the_commands_refuse_a_bad_log() {
    let (build, log) = grid_build(SLOW);
    std::fs::copy(grid_build(TYPICAL).1, &log).unwrap();
    let folder = build.path().to_str().unwrap();
    let output = hfo(&["char", "reduce", "hfo_inv_3", SLOW, "--build", folder], Path::new("."));
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains(&log.display().to_string()) && stderr.contains("typ_1p20v_25c"), "{stderr}");
    assert!(!hfo::paths::char_folder(build.path(), SLOW, "hfo_inv_3").join("tables.json").exists());

    let (build, log) = limit_build("hfo_invhs_4");
    let folder = build.path().to_str().unwrap();
    let output = hfo(&["char", "limit", "hfo_inv_3", "--build", folder, "--template", "tech/sg13g2_template.toml"], Path::new("."));
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains(&log.display().to_string()) && stderr.contains("hfo_invhs_4"), "{stderr}");
}

// Table rules

use hfo::char::reduce::{check_neighbours, check_table, typical_size, TableKind, NEIGHBOUR_FACTOR};

const SLEWS: [f64; 3] = [0.06, 0.6, 1.2];
const LOADS: [f64; 3] = [0.01, 0.1, 0.2];

fn table_with(centre: f64, above: f64) -> Vec<Vec<f64>> {
    vec![vec![1.0, above, 1.0], vec![1.0, centre, 1.0], vec![1.0, 1.0, 1.0]]
}

#[test]
fn an_entry_may_stand_off_its_neighbours_by_the_factor() {
    assert_eq!(NEIGHBOUR_FACTOR, 3.0);
    let check = |table: &[Vec<f64>], typical: f64| check_neighbours("rise_energy_pj", &SLEWS, &LOADS, table, typical);

    // the largest neighbour's magnitude sets the scale, then the typical size where that is larger
    for (typical, scale) in [(0.5, 1.0), (2.0, 2.0)] {
        check(&table_with(1.0 + 3.0 * scale, 1.0), typical).unwrap();
        check(&table_with(1.0 - 3.0 * scale, 1.0), typical).unwrap();
        let error = format!("{:#}", check(&table_with(1.001 + 3.0 * scale, 1.0), typical).unwrap_err());
        assert!(error.contains(&format!("rise_energy_pj holds {} at slew 0.6 ns and load 0.1 pF", 1.001 + 3.0 * scale)), "{error}");
        assert!(check(&table_with(0.999 - 3.0 * scale, 1.0), typical).is_err());
    }

    // a negative neighbour of the larger magnitude, here the lowest, sets both scale and span
    check(&table_with(1.0 + 3.0 * 1.5, -1.5), 0.5).unwrap();
    assert!(check(&table_with(1.001 + 3.0 * 1.5, -1.5), 0.5).is_err());
    check(&table_with(-1.5 - 3.0 * 1.5, -1.5), 0.5).unwrap();
    assert!(check(&table_with(-1.501 - 3.0 * 1.5, -1.5), 0.5).is_err());
}

#[test]
fn the_typical_size_is_the_median_magnitude() {
    let rise = vec![vec![0.1, -0.3], vec![0.2, 9.0]];
    let fall = vec![vec![-0.4, 0.5, 0.05]];
    assert!((typical_size(&[&rise, &fall]) - 0.3).abs() < 1e-12);
    assert!((typical_size(&[&rise]) - 0.25).abs() < 1e-12);
    assert!((typical_size(&[&fall, &rise]) - 0.3).abs() < 1e-12);
    assert_eq!(typical_size(&[]), 0.0);
}

#[test]
fn delays_and_transitions_keep_their_rules() {
    let rows = |first: f64, second: f64| vec![vec![0.1, 0.2, 0.3], vec![first, second, 0.4], vec![0.3, 0.4, 0.5]];
    let check = |kind, table: &[Vec<f64>]| check_table("cell_rise_ns", kind, &SLEWS, &LOADS, table);

    // equal along the load is the limit; just below fails, for both delays and transitions
    for kind in [TableKind::Delay, TableKind::Transition] {
        check(kind, &rows(0.2, 0.2)).unwrap();
        let error = format!("{:#}", check(kind, &rows(0.2, 0.19999)).unwrap_err());
        assert!(error.contains("cell_rise_ns falls from 0.2 to 0.19999 ns between loads 0.01 and 0.1 pF at slew 0.6 ns"), "{error}");
    }
    check(TableKind::Energy, &rows(0.2, 0.19999)).unwrap();

    // a delay stays above minus half the ramp, 0.5 ns at a slew of 0.6 ns; a transition above 0
    check(TableKind::Delay, &rows(-0.4999, 0.2)).unwrap();
    let error = format!("{:#}", check(TableKind::Delay, &rows(-0.5, 0.2)).unwrap_err());
    assert!(error.contains("row 1 of cell_rise_ns holds -0.5, but at slew 0.6 ns a delay must be above -0.500000 ns"), "{error}");
    check(TableKind::Transition, &rows(1e-9, 0.2)).unwrap();
    assert!(check(TableKind::Transition, &rows(0.0, 0.2)).unwrap_err().to_string().contains("a transition must be positive"));
    check(TableKind::Energy, &rows(-0.5, 0.2)).unwrap();

    for kind in [TableKind::Delay, TableKind::Transition, TableKind::Energy] {
        for bad in [f64::NAN, f64::INFINITY] {
            assert!(check(kind, &rows(0.1, bad)).unwrap_err().to_string().contains("row 1 of cell_rise_ns holds"), "{kind:?} {bad}");
        }
        assert!(check(kind, &rows(0.1, 0.2)[..2]).unwrap_err().to_string().contains("has 2 rows"));
    }
}

#[test]
fn the_limit_run_refuses_a_broken_drive_rule() {
    let (build, _) = limit_build("hfo_inv_3");
    let mut template = hfo::template::Template::load(Path::new("tech/sg13g2_template.toml")).unwrap();
    template.kit_drives.iter_mut().find(|drive| drive.name == "sg13g2_inv_4").unwrap().max_capacitance_pf = f64::NAN;
    let error = format!("{:#}", hfo::char::limit(build.path(), &template, &real_plan(), "hfo_inv_3", Path::new(RAMP)).unwrap_err());
    assert!(error.contains("tech/sg13g2_template.toml: sg13g2_inv_4, the neighbour of hfo_inv_3, has drive 4 and max_capacitance NaN pF"), "{error}");
    assert!(!hfo::paths::limit_folder(build.path(), "hfo_inv_3").join("limit.json").exists());
}

#[test]
fn the_limit_command_refuses_a_template_of_no_known_kit() {
    let (build, _) = limit_build("hfo_inv_3");
    let text = std::fs::read_to_string("tech/sg13g2_template.toml").unwrap();
    let template = build.path().join("nokit.toml");
    std::fs::write(&template, text.replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\"")).unwrap();
    let output = hfo(&["char", "limit", "hfo_inv_3", "--build", build.path().to_str().unwrap(), "--template", template.to_str().unwrap()], Path::new("."));
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains(&template.display().to_string()) && stderr.contains("unknown kit nokit"), "{stderr}");
    assert!(!hfo::paths::limit_folder(build.path(), "hfo_inv_3").join("limit.json").exists());
}

// The input follows the driver waveform

use hfo::char::waveform::TABLE;

fn committed_waveform() -> Waveform {
    Waveform::load(Path::new(TABLE)).unwrap()
}

/// The input source's levels of the deck's last point, as (ns, V).
fn input_levels_of(deck: &str) -> Vec<(f64, f64)> {
    let line = deck.lines().filter(|line| line.starts_with("alter @vin[pwl] = [")).last().unwrap();
    let inside = line.trim_start_matches("alter @vin[pwl] = [").trim_end_matches(']');
    let values: Vec<f64> = inside.split_whitespace().map(|word| word.parse().unwrap()).collect();
    assert_eq!(values.len() % 2, 0, "{line}");
    values.chunks(2).map(|pair| (pair[0] * 1e9, pair[1])).collect()
}

/// Where the levels first pass `level` after `from` ns, going up or down, in ns.
fn passes(levels: &[(f64, f64)], level: f64, rising: bool, from: f64) -> f64 {
    for pair in levels.windows(2) {
        let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
        let through = if rising { v0 < level && v1 >= level } else { v0 > level && v1 <= level };
        if t0 >= from && through {
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0);
        }
    }
    panic!("the input never passes {level} V after {from} ns");
}

/// The from and to times of a charge integral of the deck, in ns.
fn window_of(deck: &str, name: &str) -> (f64, f64) {
    let line = deck.lines().filter(|line| line.starts_with(&format!("meas tran {name} integ "))).last().unwrap();
    let time = |key: &str| -> f64 { line.split_whitespace().find_map(|word| word.strip_prefix(key)).unwrap().parse::<f64>().unwrap() * 1e9 };
    (time("from="), time("to="))
}

fn slow_deck(waveform: &Waveform, point: &Point) -> String {
    let folder = tempfile::tempdir().unwrap();
    let netlist = folder.path().join("hfo_inv_3.spice");
    std::fs::write(&netlist, ".subckt hfo_inv_3 Y A VDD VSS\n.ends\n").unwrap();
    hfo::char::deck::write("hfo_inv_3", &parse_function("Y = !A").unwrap(), corner(SLOW).unwrap(), &netlist, "cell.spice", waveform, std::slice::from_ref(point)).unwrap()
}

#[test]
fn the_deck_drives_the_input_with_the_driver_waveform() {
    let waveform = committed_waveform();
    let vdd = corner(SLOW).unwrap().vdd;
    let near = |a: f64, b: f64| (a - b).abs() <= 1e-5 * b.abs().max(1.0);
    for slew in [hfo::char::SLEW_INDEX_NS[0], 0.174, MAX_TRANSITION_NS] {
        let point = Point { slew_ns: slew, load_pf: 0.05, settle_ns: 1.9, step_ns: 0.001 };
        let deck = slow_deck(&waveform, &point);
        let levels = input_levels_of(&deck);
        let (rise, fall, stop) = point.times(&waveform);
        let (half_rise, half_fall) = input_crossings(&point, &waveform);

        // the rise: 20 to 80 % in one slew, each crossing where the rise table puts it
        let rising = [0.2, 0.5, 0.8].map(|share| passes(&levels, share * vdd, true, 0.0));
        assert!(near(rising[2] - rising[0], slew), "slew {slew}: {rising:?}");
        assert!(near(rising[0], rise + waveform.rise.time_to(0.2, slew)), "slew {slew}: {rising:?}");
        assert!(near(rising[1], half_rise * 1e9) && near(rising[1], rise + waveform.rise.time_to(0.5, slew)), "slew {slew}: {rising:?}");

        // the fall mirrors the fall table: it passes 80 % of vdd at the table's 20 % share
        let falling = [0.2, 0.5, 0.8].map(|share| passes(&levels, (1.0 - share) * vdd, false, fall));
        assert!(near(falling[2] - falling[0], slew), "slew {slew}: {falling:?}");
        assert!(near(falling[0], fall + waveform.fall.time_to(0.2, slew)), "slew {slew}: {falling:?}");
        assert!(near(falling[1], half_fall * 1e9) && near(falling[1], fall + waveform.fall.time_to(0.5, slew)), "slew {slew}: {falling:?}");

        // the two tables differ, so a swapped edge would show
        let (rise_half, fall_half) = (waveform.rise.time_to(0.5, slew), waveform.fall.time_to(0.5, slew));
        assert!((rise_half - fall_half).abs() > 0.1 * slew, "slew {slew}");

        // each edge lies whole in its window, which starts where the input leaves its rail
        assert_eq!(levels[0], (0.0, 0.0));
        assert!(near(levels[1].0, rise) && levels[1].1 == 0.0, "{:?}", levels[1]);
        let rise_end = levels.iter().position(|level| level.1 == vdd).unwrap();
        assert!(near(levels[rise_end].0, rise + waveform.rise.length(slew)) && levels[rise_end].0 < fall);
        assert!(near(levels[rise_end + 1].0, fall) && levels[rise_end + 1].1 == vdd);
        let last = levels.last().unwrap();
        assert!(near(last.0, fall + waveform.fall.length(slew)) && last.1 == 0.0 && last.0 < stop, "{last:?}");
        assert_eq!(levels.len(), 1 + waveform.rise.points.len() + waveform.fall.points.len());
        for (name, (from, to)) in [("vdd_first", (rise, fall)), ("in_first", (rise, fall)), ("vdd_second", (fall, stop)), ("in_second", (fall, stop))] {
            let window = window_of(&deck, name);
            assert!(near(window.0, from) && near(window.1, to), "{name}: {window:?} against {from} to {to}");
        }
        assert!(levels.windows(2).all(|pair| pair[1].0 > pair[0].0));
    }
}

#[test]
fn the_labels_are_checked_at_the_waveforms_crossings() {
    let (_, _, points) = hfo::char::grid_points(0.9);
    let waveform = committed_waveform();
    let text = stand_in_log_of("hfo_inv_3", TYPICAL, &points, &waveform);
    let log = parse_log(&text, points.len()).unwrap();
    check_labels(&points, &waveform, &log).unwrap();

    // the same run read as if a straight ramp had driven it
    let error = format!("{:#}", check_labels(&points, &ramp(), &log).unwrap_err());
    assert!(error.contains("the line of point 0 has the input half-way at") && error.contains("mislabelled"), "{error}");
}

/// A copy of the committed table with one change, in `folder`.
fn waveform_with(folder: &Path, name: &str, old: &str, new: &str) -> PathBuf {
    let text = std::fs::read_to_string(TABLE).unwrap();
    assert!(text.contains(old), "{old}");
    let path = folder.join(name);
    std::fs::write(&path, text.replacen(old, new, 1)).unwrap();
    path
}

#[test]
fn a_missing_garbled_or_falling_table_fails_the_deck_writer() {
    let (build, _) = grid_build(TYPICAL);
    let folder = tempfile::tempdir().unwrap();
    let cases = [
        (folder.path().join("nokit_waveform.toml"), "cannot read the driver waveform"),
        (waveform_with(folder.path(), "garbled.toml", "[fall]", "[falling]"), "is not a driver waveform"),
        (waveform_with(folder.path(), "earlier.toml", "  [0.4160, 0.5],", "  [0.3000, 0.5],"), "does not rise in time and share"),
        (waveform_with(folder.path(), "lower.toml", "  [0.4461, 0.5],", "  [0.4461, 0.44],"), "does not rise in time and share"),
    ];
    for (path, words) in cases {
        let file = path.display().to_string();
        for error in [
            hfo::char::grid_deck(build.path(), &real_plan(), "hfo_inv_3", TYPICAL, &path).unwrap_err(),
            hfo::char::limit_deck(build.path(), &real_plan(), "hfo_inv_3", &path).unwrap_err(),
            hfo::char::reduce_grid(build.path(), &real_plan(), "hfo_inv_3", TYPICAL, &path).unwrap_err(),
        ] {
            let error = format!("{error:#}");
            assert!(error.contains(&file) && error.contains(words), "{error}");
        }
        assert!(!hfo::paths::char_folder(build.path(), TYPICAL, "hfo_inv_3").join("char.sp").exists());
    }
}
