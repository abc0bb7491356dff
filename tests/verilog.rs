mod common;

use hfo::liberty::{corner, run};
use hfo::paths;
use hfo::verilog::{check, chosen_position, read_models, write};
use std::path::{Path, PathBuf};
use std::process::Command;

const CASES: &str = "tests/cases/liberty";
const CELLS: [&str; 4] = ["hfo_inv_3", "hfo_buf_6", "hfo_clkbuf_6", "hfo_invhs_4"];


fn cells() -> Vec<String> {
    CELLS.iter().map(|cell| cell.to_string()).collect()
}

/// A build folder with the typical Liberty written from the stand-in tables, and the models written from it.
fn written() -> (tempfile::TempDir, PathBuf, PathBuf) {
    let build = common::liberty_build();
    let typical = corner("typ_1p20V_25C").unwrap();
    run(build.path(), &Path::new(CASES).join("plan.toml"), Path::new(common::TEMPLATE), typical).unwrap();
    let library = paths::liberty(build.path(), &typical.name);
    let folder = build.path().join("verilog");
    write(&library, &folder, &cells()).unwrap();
    (build, library, folder)
}

fn table_entry(build: &Path, cell: &str, key: &str, slew: usize, load: usize) -> f64 {
    let path = paths::tables(build, "typ_1p20V_25C", cell);
    let tables: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(path).unwrap()).unwrap();
    tables[key][slew][load].as_f64().unwrap()
}

fn specify_delays(path: &Path) -> (f64, f64) {
    let text = std::fs::read_to_string(path).unwrap();
    let line = text.lines().find(|line| line.contains("=>")).unwrap();
    let inner = line.split(") = (").nth(1).unwrap().trim_end_matches(");");
    let (rise, fall) = inner.split_once(", ").unwrap();
    (rise.parse().unwrap(), fall.parse().unwrap())
}

/// Rewrites the delays of a model's specify path.
fn set_delays(path: &Path, rise: f64, fall: f64) {
    let text = std::fs::read_to_string(path).unwrap();
    let changed: Vec<String> = text
        .lines()
        .map(|line| match line.split_once(" = (") {
            Some((path, _)) if line.contains("=>") => format!("{path} = ({rise}, {fall});"),
            _ => line.to_string(),
        })
        .collect();
    std::fs::write(path, changed.join("\n") + "\n").unwrap();
}

fn check_error(library: &Path, folder: &Path) -> String {
    format!("{:#}", check(library, folder, &cells()).unwrap_err())
}

#[test]
fn the_middle_entry_is_chosen_for_any_index() {
    assert_eq!(chosen_position(8), 3);
    assert_eq!(chosen_position(7), 3);
    assert_eq!(chosen_position(2), 0);
}

#[test]
fn each_delay_is_its_cell_rise_or_cell_fall_entry() {
    let (build, library, folder) = written();
    let lines = check(&library, &folder, &cells()).unwrap();
    assert_eq!(lines.len(), 4);
    for cell in CELLS {
        let path = paths::verilog(&folder, cell);
        let (rise, fall) = specify_delays(&path);
        assert_eq!(rise, table_entry(build.path(), cell, "cell_rise_ns", 3, 3), "{cell}");
        assert_eq!(fall, table_entry(build.path(), cell, "cell_fall_ns", 3, 3), "{cell}");
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("// written by hfo verilog from hfo_stdcell_typ_1p20V_25C.lib\n`timescale 1ns/1ps\n"));
        assert!(text.contains("at slew index 3 (0.3294 ns) and load index 3 ("), "{text}");
    }
    let inverter = std::fs::read_to_string(paths::verilog(&folder, "hfo_inv_3")).unwrap();
    assert!(inverter.contains("module hfo_inv_3 (Y, A);") && inverter.contains("\tnot (Y, A);") && inverter.contains("(A => Y) = ("));
    let buffer = std::fs::read_to_string(paths::verilog(&folder, "hfo_buf_6")).unwrap();
    assert!(buffer.contains("module hfo_buf_6 (X, A);") && buffer.contains("\tbuf (X, A);") && buffer.contains("(A => X) = ("));
}

#[test]
fn a_delay_from_the_transition_table_fails() {
    let (build, library, folder) = written();
    let path = paths::verilog(&folder, "hfo_clkbuf_6");
    let (_, fall) = specify_delays(&path);
    set_delays(&path, table_entry(build.path(), "hfo_clkbuf_6", "rise_transition_ns", 3, 3), fall);
    let error = check_error(&library, &folder);
    assert!(error.contains("hfo_clkbuf_6.v: rise delay") && error.contains("is not cell_rise"), "{error}");

    let (build, library, folder) = written();
    let path = paths::verilog(&folder, "hfo_inv_3");
    let (rise, _) = specify_delays(&path);
    set_delays(&path, rise, table_entry(build.path(), "hfo_inv_3", "fall_transition_ns", 3, 3));
    let error = check_error(&library, &folder);
    assert!(error.contains("hfo_inv_3.v: fall delay") && error.contains("is not cell_fall"), "{error}");
}

#[test]
fn swapped_rise_and_fall_fail() {
    for cell in ["hfo_inv_3", "hfo_buf_6"] {
        let (_build, library, folder) = written();
        let path = paths::verilog(&folder, cell);
        let (rise, fall) = specify_delays(&path);
        assert_ne!(rise, fall);
        set_delays(&path, fall, rise);
        let error = check_error(&library, &folder);
        assert!(error.contains(&format!("{cell}.v: rise delay {fall} ns is not cell_rise")), "{error}");
    }
}

#[test]
fn a_delay_just_past_the_tolerance_fails() {
    let (_build, library, folder) = written();
    let path = paths::verilog(&folder, "hfo_invhs_4");
    let (rise, fall) = specify_delays(&path);
    set_delays(&path, rise + 0.5e-6, fall - 0.5e-6);
    check(&library, &folder, &cells()).unwrap();
    set_delays(&path, rise, fall - 2e-6);
    assert!(check_error(&library, &folder).contains("hfo_invhs_4.v: fall delay"));
}

#[test]
fn ports_function_timescale_and_stated_entry_are_checked() {
    let cases: [(&str, &str, &str); 6] = [
        ("module hfo_inv_3 (Y, A);", "module hfo_inv_3 (A, Y);", "output first"),
        ("\tnot (Y, A);", "\tbuf (Y, A);", "the function of the Liberty"),
        ("`timescale 1ns/1ps", "`timescale 1ns/10ps", "does not set `timescale 1ns/1ps"),
        ("slew index 3 (0.3294 ns)", "slew index 2 (0.174 ns)", "does not state the table entry"),
        ("(A => Y)", "(Y => A)", "runs from Y to A, not from A to Y"),
        ("(A => Y) = (", "(A => Y) = #(", "cannot read the path"),
    ];
    for (from, to, words) in cases {
        let (_build, library, folder) = written();
        let path = paths::verilog(&folder, "hfo_inv_3");
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains(from), "{from}");
        std::fs::write(&path, text.replace(from, to)).unwrap();
        let error = check_error(&library, &folder);
        assert!(error.contains(words), "{to}: {error}");
    }

    let (_build, library, folder) = written();
    let path = paths::verilog(&folder, "hfo_buf_6");
    let text = std::fs::read_to_string(&path).unwrap();
    let line = text.lines().find(|line| line.contains("=>")).unwrap();
    std::fs::write(&path, text.replace(line, &format!("{line}\n{line}"))).unwrap();
    assert!(check_error(&library, &folder).contains("holds 2 lines, not one path"));

    std::fs::remove_file(&path).unwrap();
    assert!(check_error(&library, &folder).contains("cannot read the model"));
}

#[test]
fn a_missing_or_garbled_liberty_fails() {
    let (_build, library, folder) = written();
    let text = std::fs::read_to_string(&library).unwrap();

    std::fs::write(&library, &text[..text.len() / 2]).unwrap();
    let error = format!("{:#}", read_models(&library, &cells()).unwrap_err());
    assert!(error.contains("is not a Liberty file") && error.contains(&library.display().to_string()), "{error}");
    assert!(check(&library, &folder, &cells()).is_err());

    // the parser takes an empty simple attribute, which then hides the table's index
    std::fs::write(&library, text.replace("cell_rise (delay_hfo_inv_3) {", "cell_rise (delay_hfo_inv_3) { index_1 : ;")).unwrap();
    assert!(check_error(&library, &folder).contains("cell_rise of hfo_inv_3 lists no index_1"));

    // the slew index of hfo_inv_3's cell_rise, not that of its template
    let table = text.find("cell_rise (delay_hfo_inv_3)").unwrap();
    std::fs::write(&library, format!("{}{}", &text[..table], text[table..].replacen("0.0186, 0.0966", "0.0186; 0.0966", 1))).unwrap();
    assert!(check_error(&library, &folder).contains("index_1 of cell_rise of hfo_inv_3 is not a list of numbers"));

    std::fs::write(&library, text.replacen("area : 9.072;", "area : 9.072", 1)).unwrap();
    let error = check_error(&library, &folder);
    assert!(error.contains("is not a Liberty file"), "{error}");

    std::fs::write(&library, text.replace("cell (hfo_clkbuf_6)", "cell (hfo_clkbuf_8)")).unwrap();
    assert!(check_error(&library, &folder).contains("no cell hfo_clkbuf_6"));

    std::fs::write(&library, text.replace("time_unit : \"1ns\";", "time_unit : \"1ps\";")).unwrap();
    assert!(check_error(&library, &folder).contains("the time unit is not 1ns"));

    std::fs::write(&library, text.replace("function : \"!A\";", "function : \"A & B\";")).unwrap();
    assert!(check_error(&library, &folder).contains("is neither A nor !A"));

    std::fs::remove_file(&library).unwrap();
    let error = check_error(&library, &folder);
    assert!(error.contains("cannot read the Liberty") && error.contains(&library.display().to_string()), "{error}");
}

fn hfo(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_hfo")).args(args).output().unwrap()
}

#[test]
fn command_line_writes_and_checks_the_views() {
    let build = common::liberty_build();
    let folder = build.path().to_str().unwrap();
    let plan = format!("{CASES}/plan.toml");
    for corner_name in ["typ_1p20V_25C", "slow_1p08V_25C"] {
        let output = hfo(&["liberty", corner_name, "--build", folder, "--plan", &plan, "--template", common::TEMPLATE]);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    }
    let output = hfo(&["verilog", "--build", folder, "--plan", &plan]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let output = hfo(&["verilog", "--check", "--build", folder, "--plan", &plan]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout).lines().count(), 4);

    let model = paths::verilog(&build.path().join("verilog"), "hfo_buf_6");
    let text = std::fs::read_to_string(&model).unwrap();
    let (rise, fall) = specify_delays(&model);
    std::fs::write(&model, text.replace(&format!("({rise}, {fall})"), &format!("({fall}, {rise})"))).unwrap();
    let output = hfo(&["verilog", "--check", "--build", folder, "--plan", &plan]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("hfo_buf_6.v: rise delay"));

    let output = hfo(&["liberty", "nokit_1p20V_25C", "--build", folder, "--plan", &plan]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("unknown corner nokit_1p20V_25C"));
    assert!(!hfo(&["liberty", "--build", folder]).status.success());
    assert!(!hfo(&["verilog", "--nokit"]).status.success());
}

/// The Liberty with row `row` of `cell`'s `kind` table rewritten.
fn set_liberty_row(library: &Path, cell: &str, kind: &str, row: usize, change: impl Fn(usize, &str) -> String) {
    let text = std::fs::read_to_string(library).unwrap();
    let start = text.find(&format!("{kind} (delay_{cell})")).unwrap();
    let values = start + text[start..].find("values ( \\\n").unwrap();
    let line = text[values..].lines().nth(1 + row).unwrap();
    let (head, rest) = line.split_once('"').unwrap();
    let (numbers, tail) = rest.split_once('"').unwrap();
    let changed: Vec<String> = numbers.split(", ").enumerate().map(|(column, number)| change(column, number)).collect();
    let new_line = format!("{head}\"{}\"{tail}", changed.join(", "));
    let at = values + text[values..].find(line).unwrap();
    std::fs::write(library, format!("{}{new_line}{}", &text[..at], &text[at + line.len()..])).unwrap();
}

#[test]
fn a_nan_or_negative_delay_in_the_liberty_fails() {
    for (value, words) in [
        ("nan", "row 3 of cell_rise of hfo_inv_3 holds NaN"),
        ("-0.0452414", "cell_rise of hfo_inv_3 falls from"),
    ] {
        let (_build, library, folder) = written();
        set_liberty_row(&library, "hfo_inv_3", "cell_rise", 3, |column, number| if column == 3 { value.to_string() } else { number.to_string() });
        let error = check_error(&library, &folder);
        assert!(error.contains(&library.display().to_string()) && error.contains(words), "{value}: {error}");
        let error = format!("{:#}", write(&library, &folder, &cells()).unwrap_err());
        assert!(error.contains(words), "{value}: {error}");
    }

    // the first four loads of slew index 3 negative, rising with load and after the ramp starts
    let (_build, library, folder) = written();
    set_liberty_row(&library, "hfo_invhs_4", "cell_fall", 3, |column, number| if column < 4 { format!("-0.0{}", 4 - column) } else { number.to_string() });
    let error = check_error(&library, &folder);
    assert!(error.contains("cell_fall of hfo_invhs_4 holds -0.01 ns at slew index 3 and load index 3, but a specify delay must be positive"), "{error}");

    // and just at 0 is refused too
    let (_build, library, folder) = written();
    set_liberty_row(&library, "hfo_invhs_4", "cell_fall", 3, |column, number| if column < 4 { format!("-0.0{}", 3 - column) } else { number.to_string() });
    assert!(check_error(&library, &folder).contains("-0 ns at slew index 3"));
}

#[test]
fn the_command_refuses_a_negative_delay() {
    let build = common::liberty_build();
    let folder = build.path().to_str().unwrap();
    let plan = format!("{CASES}/plan.toml");
    let output = hfo(&["liberty", "typ_1p20V_25C", "--build", folder, "--plan", &plan, "--template", common::TEMPLATE]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(hfo(&["verilog", "--build", folder, "--plan", &plan]).status.success());
    let library = paths::liberty(build.path(), "typ_1p20V_25C");
    set_liberty_row(&library, "hfo_buf_6", "cell_fall", 0, |column, number| if column == 0 { "-0.5".to_string() } else { number.to_string() });
    for args in [vec!["verilog", "--check"], vec!["verilog"]] {
        let output = hfo(&[args, vec!["--build", folder, "--plan", &plan]].concat());
        assert!(!output.status.success());
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(stderr.contains(&library.display().to_string()) && stderr.contains("row 0 of cell_fall of hfo_buf_6 holds -0.5"), "{stderr}");
    }
}
