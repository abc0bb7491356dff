mod common;

use common::tool;

use hfo::char::parse_function;
use hfo::liberty::{check_between_neighbours, check_drive_bound, corner, figure, run};
use hfo::paths;
use liberty_parser::Value;
use std::path::{Path, PathBuf};

const CASES: &str = "tests/cases/liberty";
const TYPICAL: &str = "typ_1p20V_25C";
const SLOW: &str = "slow_1p08V_25C";


fn fixture_build() -> tempfile::TempDir {
    common::liberty_build()
}

fn plan() -> PathBuf {
    Path::new(CASES).join("plan.toml")
}

fn write(build: &Path, corner_name: &str) -> anyhow::Result<PathBuf> {
    run(build, &plan(), Path::new(common::TEMPLATE), corner(corner_name)?).map(|(path, _)| path)
}

fn tables_file(build: &Path, corner_name: &str, cell: &str) -> PathBuf {
    paths::tables(build, corner_name, cell)
}

fn edit_tables(build: &Path, corner_name: &str, cell: &str, change: impl FnOnce(&mut serde_json::Value)) -> PathBuf {
    let path = tables_file(build, corner_name, cell);
    let mut tables: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
    change(&mut tables);
    std::fs::write(&path, serde_json::to_string_pretty(&tables).unwrap()).unwrap();
    path
}

/// The writer must refuse, and say which file is at fault.
fn fails_naming(build: &Path, corner_name: &str, file: &Path, words: &str) {
    let error = format!("{:#}", write(build, corner_name).unwrap_err());
    assert!(error.contains(&file.display().to_string()), "{error}");
    assert!(error.contains(words), "{error}");
    assert!(!paths::liberty(build, corner_name).exists());
}

#[test]
fn figures_keep_six_significant_digits() {
    assert_eq!(figure(0.123456789), "0.123457");
    assert_eq!(figure(-0.00183456), "-0.00183456");
    assert_eq!(figure(9.072000000000001), "9.072");
    assert_eq!(figure(2.5074), "2.5074");
    assert_eq!(figure(1234567.0), "1234570");
    assert_eq!(figure(1e-7), "0.0000001");
    assert_eq!(figure(0.0), "0");
    assert_eq!(figure(-0.0), "0");
}

#[test]
fn plan_functions_read_as_liberty_functions() {
    let inverter = parse_function("Y = !A").unwrap();
    assert_eq!((inverter.output.as_str(), inverter.input.as_str(), inverter.inverting), ("Y", "A", true));
    assert_eq!(inverter.liberty(), "!A");
    assert_eq!(parse_function("X=A").unwrap().liberty(), "A");
    for bad in ["Y = A & B", "Y !A", "Y = !Y", "= A", "Y = !!A"] {
        assert!(parse_function(bad).is_err(), "{bad}");
    }
}

#[test]
fn both_corners_are_written_and_rebuild_byte_identical() {
    let build = fixture_build();
    for corner_name in [TYPICAL, SLOW] {
        let path = write(build.path(), corner_name).unwrap();
        let first = std::fs::read(&path).unwrap();
        std::thread::sleep(std::time::Duration::from_millis(1100));
        write(build.path(), corner_name).unwrap();
        assert_eq!(first, std::fs::read(&path).unwrap());
        let text = String::from_utf8(first).unwrap();
        assert!(text.starts_with(&format!("/* written by hfo liberty {corner_name} */\n")));
        assert_eq!(text.matches("default_max_transition").count(), 1);
    }
}

/// The header names the edges that drove the inputs, which the library carries as its driver waveforms.
#[test]
fn the_header_names_the_driver_waveform() {
    let waveform = hfo::char::waveform::Waveform::load(Path::new(hfo::char::waveform::TABLE)).unwrap();
    let stated = format!(
        "/* input edges: the output edges of an extracted {} at {} driving {} ({}), its rise on rising inputs and its fall on falling inputs, each scaled to the slew index */\n",
        waveform.driver,
        waveform.corner,
        waveform.load,
        hfo::char::waveform::TABLE
    );
    assert!(stated.contains("sg13g2_inv_1 at typ_1p20V_25C driving the input of one sg13g2_inv_1 and 37 fF (char/driver_waveform.toml)"), "{stated}");
    let build = fixture_build();
    for corner_name in [TYPICAL, SLOW] {
        let text = std::fs::read_to_string(write(build.path(), corner_name).unwrap()).unwrap();
        let header = &text[..text.find("library (").unwrap()];
        assert!(header.contains(&stated), "{header}");
        let committed = std::fs::read_to_string(format!("lib/hfo_stdcell_{corner_name}.lib")).unwrap();
        assert!(committed[..committed.find("library (").unwrap()].contains(&stated), "lib/hfo_stdcell_{corner_name}.lib");
        assert_eq!(text.matches("normalized_driver_waveform (driver_waveform)").count(), 2);
    }
}

fn number(value: &Value) -> f64 {
    match value {
        Value::Float(number) => *number,
        other => panic!("{other:?} is not a number"),
    }
}

fn text(value: &Value) -> String {
    match value {
        Value::String(text) | Value::Expression(text) => text.clone(),
        other => panic!("{other:?} is not text"),
    }
}

#[test]
fn written_library_reads_back_with_the_tables_figures() {
    let build = fixture_build();
    let path = write(build.path(), TYPICAL).unwrap();
    let libraries = liberty_parser::parse_lib(&std::fs::read_to_string(&path).unwrap()).unwrap();
    let library = &libraries[0];
    assert_eq!(library.name, "hfo_stdcell_typ_1p20V_25C");
    assert_eq!(number(library.simple_attribute("default_max_transition").unwrap()), 2.5074);
    assert_eq!(number(library.simple_attribute("nom_voltage").unwrap()), 1.2);
    assert_eq!(text(library.simple_attribute("time_unit").unwrap()), "1ns");
    let conditions = library.iter_subgroups_of_type("operating_conditions").next().unwrap();
    assert_eq!(number(conditions.simple_attribute("voltage").unwrap()), 1.2);
    assert_eq!(number(conditions.simple_attribute("temperature").unwrap()), 25.0);
    let names: Vec<&str> = library.iter_cells().map(|cell| cell.name.as_str()).collect();
    assert_eq!(names, ["hfo_inv_3", "hfo_buf_6", "hfo_clkbuf_6", "hfo_invhs_4"]);

    let tables: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(tables_file(build.path(), TYPICAL, "hfo_inv_3")).unwrap()).unwrap();
    let inverter = library.get_cell("hfo_inv_3").unwrap();
    assert_eq!(number(inverter.simple_attribute("area").unwrap()), 9.072);
    assert_eq!(text(inverter.simple_attribute("cell_footprint").unwrap()), "IN");
    let (low, high) = (tables["leakage_pw"]["low"].as_f64().unwrap(), tables["leakage_pw"]["high"].as_f64().unwrap());
    assert_eq!(number(inverter.simple_attribute("cell_leakage_power").unwrap()), figure((low + high) / 2.0).parse::<f64>().unwrap());
    let states: Vec<(String, f64)> = inverter
        .iter_subgroups_of_type("leakage_power")
        .map(|state| (text(state.simple_attribute("when").unwrap()), number(state.simple_attribute("value").unwrap())))
        .collect();
    assert_eq!(states, [("!A&Y".to_string(), low), ("A&!Y".to_string(), high)]);

    let input = inverter.get_pin("A").unwrap();
    let (rise, fall) = (tables["input_capacitance_pf"]["rise"].as_f64().unwrap(), tables["input_capacitance_pf"]["fall"].as_f64().unwrap());
    assert_eq!(number(input.simple_attribute("rise_capacitance").unwrap()), rise);
    assert_eq!(number(input.simple_attribute("fall_capacitance").unwrap()), fall);
    assert!((number(input.simple_attribute("capacitance").unwrap()) - (rise + fall) / 2.0).abs() < 1e-9);

    let output = inverter.get_pin("Y").unwrap();
    assert_eq!(text(output.simple_attribute("function").unwrap()), "!A");
    assert_eq!(number(output.simple_attribute("max_capacitance").unwrap()), tables["max_capacitance_pf"].as_f64().unwrap());
    let timing = output.iter_subgroups_of_type("timing").next().unwrap();
    assert_eq!(text(timing.simple_attribute("timing_sense").unwrap()), "negative_unate");
    assert_eq!(text(timing.simple_attribute("related_pin").unwrap()), "A");
    let power = output.iter_subgroups_of_type("internal_power").next().unwrap();
    for (group, kind, key) in [
        (timing, "cell_rise", "cell_rise_ns"),
        (timing, "cell_fall", "cell_fall_ns"),
        (timing, "rise_transition", "rise_transition_ns"),
        (timing, "fall_transition", "fall_transition_ns"),
        (power, "rise_power", "rise_energy_pj"),
        (power, "fall_power", "fall_energy_pj"),
    ] {
        let table = group.iter_subgroups_of_type(kind).next().unwrap();
        let rows: Vec<Vec<f64>> = table.complex_attribute("values").unwrap().iter().map(|row| row.float_group()).collect();
        let expected: Vec<Vec<f64>> = serde_json::from_value(tables[key].clone()).unwrap();
        assert_eq!(rows, expected, "{kind}");
        assert_eq!(table.complex_attribute("index_2").unwrap()[0].float_group(), serde_json::from_value::<Vec<f64>>(tables["load_index_pf"].clone()).unwrap());
    }
    // the stand-in fall energy goes negative at the largest load
    assert!(tables["fall_energy_pj"][0][7].as_f64().unwrap() < 0.0);

    let buffer = library.get_cell("hfo_buf_6").unwrap();
    let states: Vec<String> = buffer.iter_subgroups_of_type("leakage_power").map(|state| text(state.simple_attribute("when").unwrap())).collect();
    assert_eq!(states, ["!A&!X", "A&X"]);
    let output = buffer.get_pin("X").unwrap();
    assert_eq!(text(output.simple_attribute("function").unwrap()), "A");
    let timing = output.iter_subgroups_of_type("timing").next().unwrap();
    assert_eq!(text(timing.simple_attribute("timing_sense").unwrap()), "positive_unate");
}

fn complaints(text: &str) -> Vec<&str> {
    text.lines().filter(|line| line.to_lowercase().contains("warning") || line.to_lowercase().contains("error")).collect()
}

#[test]
fn opensta_yosys_and_abc_read_both_corners_without_warning() {
    let build = fixture_build();
    for corner_name in [TYPICAL, SLOW] {
        let path = write(build.path(), corner_name).unwrap();
        let name = path.file_name().unwrap().to_str().unwrap();
        let folder = path.parent().unwrap();
        let script = format!(
            "read_liberty {name}\nputs \"cells [llength [get_lib_cells hfo_stdcell_{corner_name}/*]]\"\nexit\n"
        );
        std::fs::write(folder.join("read.tcl"), script).unwrap();

        let (success, text) = tool("sta", &["-no_init", "-no_splash", "-exit", "read.tcl"], folder);
        println!("sta on {name}:\n{text}");
        assert!(success, "sta failed on {name}");
        assert!(complaints(&text).is_empty(), "sta complains about {name}: {:?}", complaints(&text));
        assert!(text.lines().any(|line| line == "cells 4"), "sta did not read 4 cells from {name}");

        let (success, text) = tool("yosys", &["-p", &format!("read_liberty -lib {name}")], folder);
        println!("yosys on {name}:\n{text}");
        assert!(success, "yosys failed on {name}");
        assert!(complaints(&text).is_empty(), "yosys complains about {name}: {:?}", complaints(&text));
        assert!(text.contains("Imported 4 cell types from liberty file."), "yosys did not import 4 cells from {name}");

        // ABC alone refuses a library of two cell classes, so it reads ours merged with the platform's
        let cells = hfo::plan::Plan::load(Path::new("cells/plan.toml")).unwrap().drawn().map(|cell| cell.name.clone()).collect();
        let expected = common::abc::expectation(corner_name, &path, cells);
        let (success, text) = common::abc::abc_library(&[common::abc::kit_liberty(corner_name), path.clone()]);
        println!("yosys-abc on the platform's Liberty and {name}:\n{text}");
        assert!(success, "yosys-abc failed on {name}");
        assert_eq!(expected.misfits(&text), Vec::<String>::new(), "yosys-abc on {name}");
    }
}

/// A template without its grid is what made ABC's read_lib crash; the check must see that.
#[test]
fn abc_fails_on_a_template_without_its_grid() {
    let build = fixture_build();
    let path = write(build.path(), TYPICAL).unwrap();
    let folder = path.parent().unwrap();
    let text = std::fs::read_to_string(&path).unwrap();
    let body = text.find("  cell (").unwrap();
    let header: String = text[..body].lines().filter(|line| !line.starts_with("    index_")).map(|line| format!("{line}\n")).collect();
    std::fs::write(folder.join("gridless.lib"), header + &text[body..]).unwrap();
    let (success, _) = tool("yosys-abc", &["-c", "read_lib gridless.lib"], folder);
    assert!(!success);
}

#[test]
fn the_warning_scan_catches_what_sta_says_of_a_broken_template() {
    let build = fixture_build();
    let path = write(build.path(), TYPICAL).unwrap();
    let folder = path.parent().unwrap();
    let broken = std::fs::read_to_string(&path).unwrap().replace("lu_table_template (delay_hfo_inv_3)", "lu_table_template (delay_hfo_inv_9)");
    std::fs::write(folder.join("broken.lib"), broken).unwrap();
    std::fs::write(folder.join("broken.tcl"), "read_liberty broken.lib\nexit\n").unwrap();
    let (_, text) = tool("sta", &["-no_init", "-no_splash", "-exit", "broken.tcl"], folder);
    assert!(!complaints(&text).is_empty(), "{text}");
}

#[test]
fn missing_or_garbled_tables_fail_naming_the_file() {
    let build = fixture_build();
    let path = tables_file(build.path(), TYPICAL, "hfo_buf_6");
    std::fs::remove_file(&path).unwrap();
    fails_naming(build.path(), TYPICAL, &path, "no characterisation tables");

    let build = fixture_build();
    let path = tables_file(build.path(), TYPICAL, "hfo_buf_6");
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, &text[..text.len() / 2]).unwrap();
    fails_naming(build.path(), TYPICAL, &path, "is not a table file");

    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_buf_6", |tables| {
        tables.as_object_mut().unwrap().remove("fall_energy_pj");
    });
    fails_naming(build.path(), TYPICAL, &path, "fall_energy_pj");

    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_buf_6", |tables| tables["cell_rise"] = tables["cell_rise_ns"].clone());
    fails_naming(build.path(), TYPICAL, &path, "cell_rise");
}

#[test]
fn tables_of_the_wrong_shape_fail() {
    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_inv_3", |tables| {
        tables["cell_fall_ns"].as_array_mut().unwrap().pop();
    });
    fails_naming(build.path(), TYPICAL, &path, "cell_fall_ns has 7 rows");

    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_inv_3", |tables| {
        tables["rise_energy_pj"][5].as_array_mut().unwrap().push(serde_json::json!(0.01));
    });
    fails_naming(build.path(), TYPICAL, &path, "row 5 of rise_energy_pj has 9 entries");

    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_inv_3", |tables| {
        tables["load_index_pf"].as_array_mut().unwrap().remove(0);
    });
    fails_naming(build.path(), TYPICAL, &path, "the load index has 7");

    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_inv_3", |tables| tables["fall_transition_ns"][2][2] = serde_json::json!(0.0));
    fails_naming(build.path(), TYPICAL, &path, "a transition must be positive");
}

#[test]
fn an_index_not_increasing_fails() {
    // equal neighbours are just past the limit
    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_clkbuf_6", |tables| tables["slew_index_ns"][4] = tables["slew_index_ns"][3].clone());
    fails_naming(build.path(), TYPICAL, &path, "slew_index_ns is not increasing at entries 3 and 4");

    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_clkbuf_6", |tables| {
        let loads = tables["load_index_pf"].as_array_mut().unwrap();
        loads.swap(1, 2);
    });
    fails_naming(build.path(), TYPICAL, &path, "load_index_pf is not increasing at entries 1 and 2");

    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_clkbuf_6", |tables| tables["load_index_pf"][0] = serde_json::json!(0.0));
    fails_naming(build.path(), TYPICAL, &path, "must be positive");
}

#[test]
fn a_corner_or_cell_mismatch_fails() {
    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_invhs_4", |tables| tables["corner"] = serde_json::json!(SLOW));
    fails_naming(build.path(), TYPICAL, &path, "holds corner slow_1p08V_25C, not typ_1p20V_25C");

    let build = fixture_build();
    let path = tables_file(build.path(), SLOW, "hfo_invhs_4");
    std::fs::copy(tables_file(build.path(), TYPICAL, "hfo_invhs_4"), &path).unwrap();
    fails_naming(build.path(), SLOW, &path, "holds corner typ_1p20V_25C");

    let build = fixture_build();
    let path = tables_file(build.path(), TYPICAL, "hfo_invhs_4");
    std::fs::copy(tables_file(build.path(), TYPICAL, "hfo_inv_3"), &path).unwrap();
    fails_naming(build.path(), TYPICAL, &path, "holds the tables of hfo_inv_3, not hfo_invhs_4");

    let build = fixture_build();
    let path = edit_tables(build.path(), SLOW, "hfo_invhs_4", |tables| tables["vdd"] = serde_json::json!(1.2));
    fails_naming(build.path(), SLOW, &path, "1.2 V and 25 C are not the 1.08 V and 25 C");

    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_invhs_4", |tables| tables["inverting"] = serde_json::json!(false));
    fails_naming(build.path(), TYPICAL, &path, "do not fit the planned function Y = !A");

    assert!(corner("nokit_1p20V_25C").is_err());
}

#[test]
fn max_transition_must_be_the_largest_slew_and_shared_by_every_cell() {
    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_buf_6", |tables| tables["max_transition_ns"] = serde_json::json!(2.6));
    fails_naming(build.path(), TYPICAL, &path, "max_transition_ns 2.6 is not the largest slew index 2.5074");

    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_buf_6", |tables| tables["max_capacitance_pf"] = serde_json::json!(1.5));
    fails_naming(build.path(), TYPICAL, &path, "max_capacitance_pf 1.5 is not the largest load index");

    // a different slew index in the first and then in the last cell of the plan
    for cell in ["hfo_inv_3", "hfo_invhs_4"] {
        let build = fixture_build();
        let path = edit_tables(build.path(), TYPICAL, cell, |tables| {
            tables["slew_index_ns"][7] = serde_json::json!(2.6);
            tables["max_transition_ns"] = serde_json::json!(2.6);
        });
        let error = format!("{:#}", write(build.path(), TYPICAL).unwrap_err());
        assert!(error.contains(&path.display().to_string()), "{error}");
        assert!(error.contains("the library states one"), "{error}");
    }
}

#[test]
fn a_missing_drawing_report_fails() {
    let build = fixture_build();
    let path = build.path().join("reports/hfo_clkbuf_6.toml");
    std::fs::remove_file(&path).unwrap();
    fails_naming(build.path(), SLOW, &path, "has no drawing report");
}

/// The area the library states comes from the drawing report and must fit the template's site.
#[test]
fn a_drawing_report_of_a_wrong_area_fails() {
    for (area, words) in [
        ("nan", "area_um2 is NaN, but an area must be finite and positive"),
        ("-10.8864", "area_um2 is -10.8864, but an area must be finite and positive"),
        ("12.7008", "area_um2 is 12.7008, but 6 sites of 480 x 3780 nm make 10.8864 um2"),
        ("9.072", "area_um2 is 9.072, but 6 sites of 480 x 3780 nm make 10.8864 um2"),
        ("10.886", "area_um2 is 10.886, but 6 sites"),
    ] {
        let build = fixture_build();
        let path = build.path().join("reports/hfo_invhs_4.toml");
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("area_um2 = 10.8864\n"));
        std::fs::write(&path, text.replace("area_um2 = 10.8864\n", &format!("area_um2 = {area}\n"))).unwrap();
        fails_naming(build.path(), TYPICAL, &path, words);
    }

    // width a site short
    let build = fixture_build();
    let path = build.path().join("reports/hfo_buf_6.toml");
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, text.replace("width_sites = 10\nwidth_bound = 10\n", "width_sites = 9\nwidth_bound = 9\n")).unwrap();
    fails_naming(build.path(), SLOW, &path, "area_um2 is 18.144, but 9 sites of 480 x 3780 nm make 16.3296 um2");
}

// Footprints and max_capacitance against the platform's Liberty

fn kit_drive(name: &str, drive: u32, max_capacitance_pf: f64) -> hfo::template::KitDrive {
    hfo::template::KitDrive { name: name.to_string(), family: "inv".to_string(), drive, footprint: "IN".to_string(), max_capacitance_pf }
}

fn in_between(neighbours: &[&str]) -> hfo::plan::PlannedCell {
    hfo::plan::PlannedCell {
        name: "hfo_inv_3".to_string(),
        family: "inv".to_string(),
        drive: 3,
        function: "Y = !A".to_string(),
        footprint: None,
        neighbours: neighbours.iter().map(|name| name.to_string()).collect(),
        purpose: "in-between drive".to_string(),
        drawn: true,
    }
}

#[test]
fn max_capacitance_lies_between_the_neighbours() {
    let mut template = common::template();
    template.kit_drives = vec![kit_drive("sg13g2_inv_2", 2, 0.6), kit_drive("sg13g2_inv_4", 4, 1.2)];
    for neighbours in [["sg13g2_inv_2", "sg13g2_inv_4"], ["sg13g2_inv_4", "sg13g2_inv_2"]] {
        let cell = in_between(&neighbours);
        for inside in [0.6, 0.9, 1.2] {
            check_between_neighbours(&cell, inside, &template).unwrap();
        }
        let error = format!("{:#}", check_between_neighbours(&cell, 1.2001, &template).unwrap_err());
        assert!(error.contains("above 1.2 pF of its larger neighbour sg13g2_inv_4"), "{error}");
        let error = format!("{:#}", check_between_neighbours(&cell, 0.5999, &template).unwrap_err());
        assert!(error.contains("below 0.6 pF of its smaller neighbour sg13g2_inv_2"), "{error}");
    }
    assert!(check_between_neighbours(&in_between(&["sg13g2_inv_3"]), 0.9, &template).is_err());
}

#[test]
fn the_writer_refuses_a_plain_drive_above_its_larger_neighbour() {
    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_inv_3", |tables| {
        let scale = 1.2001 / tables["max_capacitance_pf"].as_f64().unwrap();
        for load in tables["load_index_pf"].as_array_mut().unwrap().iter_mut().skip(1) {
            *load = serde_json::json!(load.as_f64().unwrap() * scale);
        }
        tables["max_capacitance_pf"] = tables["load_index_pf"][7].clone();
    });
    fails_naming(build.path(), TYPICAL, &path, "larger neighbour sg13g2_inv_4");
}

fn planned(name: &str, family: &str, drive: u32, neighbours: &[&str]) -> hfo::plan::PlannedCell {
    hfo::plan::PlannedCell {
        name: name.to_string(),
        family: family.to_string(),
        drive,
        footprint: (family != "inv" && family != "buf").then(|| family.to_string()),
        ..in_between(neighbours)
    }
}

#[test]
fn clock_and_skewed_cells_stay_below_their_larger_neighbour_only() {
    let template = common::template();
    for neighbours in [["sg13g2_buf_4", "sg13g2_buf_8"], ["sg13g2_buf_8", "sg13g2_buf_4"]] {
        let clock = planned("hfo_clkbuf_6", "clkbuf", 6, &neighbours);
        for inside in [0.5, 1.2, 2.4] {
            check_between_neighbours(&clock, inside, &template).unwrap();
        }
        let error = format!("{:#}", check_between_neighbours(&clock, 2.4001, &template).unwrap_err());
        assert!(error.contains("above 2.4 pF of its larger neighbour sg13g2_buf_8"), "{error}");
    }
    let skewed = planned("hfo_invhs_4", "invhs", 4, &["sg13g2_inv_4"]);
    for inside in [0.4258, 1.2] {
        check_between_neighbours(&skewed, inside, &template).unwrap();
    }
    let error = format!("{:#}", check_between_neighbours(&skewed, 1.2001, &template).unwrap_err());
    assert!(error.contains("hfo_invhs_4: max_capacitance 1.2001 pF is above 1.2 pF of its larger neighbour sg13g2_inv_4"), "{error}");
    assert!(check_between_neighbours(&skewed, f64::NAN, &template).is_err());
}

#[test]
fn a_neighbour_figure_that_is_not_finite_or_zero_fails() {
    // NaN on the larger neighbour, 0 on the smaller, each in both orders
    for (name, drive, figure) in [("sg13g2_inv_4", 4, f64::NAN), ("sg13g2_inv_2", 2, 0.0), ("sg13g2_inv_4", 4, f64::INFINITY)] {
        let mut template = common::template();
        template.kit_drives = vec![kit_drive("sg13g2_inv_2", 2, 0.6), kit_drive("sg13g2_inv_4", 4, 1.2)];
        template.kit_drives.iter_mut().find(|kit_drive| kit_drive.name == name).unwrap().max_capacitance_pf = figure;
        for neighbours in [["sg13g2_inv_2", "sg13g2_inv_4"], ["sg13g2_inv_4", "sg13g2_inv_2"]] {
            let error = format!("{:#}", check_between_neighbours(&in_between(&neighbours), 0.9, &template).unwrap_err());
            assert!(error.contains(&format!("{name}, the neighbour of hfo_inv_3, has drive {drive} and max_capacitance {figure} pF")), "{error}");
        }
    }
}

#[test]
fn every_cell_is_held_to_its_drive_times_the_bound_per_drive() {
    let template = common::template();
    assert_eq!(template.max_capacitance_per_drive_pf, 0.3);
    for (cell, bound) in [
        (in_between(&["sg13g2_inv_2", "sg13g2_inv_4"]), 0.9),
        (planned("hfo_buf_6", "buf", 6, &["sg13g2_buf_4", "sg13g2_buf_8"]), 1.8),
        (planned("hfo_clkbuf_6", "clkbuf", 6, &["sg13g2_buf_4", "sg13g2_buf_8"]), 1.8),
        (planned("hfo_invhs_4", "invhs", 4, &["sg13g2_inv_4"]), 1.2),
    ] {
        check_drive_bound(&cell, bound, &template).unwrap();
        check_drive_bound(&cell, bound - 0.000001, &template).unwrap();
        let error = format!("{:#}", check_drive_bound(&cell, bound + 0.000001, &template).unwrap_err());
        assert!(error.contains(&format!("{}: max_capacitance {} pF is above {bound} pF", cell.name, bound + 0.000001)), "{error}");
        assert!(error.contains("tech/sg13g2_template.toml"), "{error}");
        assert!(check_drive_bound(&cell, f64::NAN, &template).is_err());
    }
    let mut template = common::template();
    template.max_capacitance_per_drive_pf = f64::NAN;
    let error = format!("{:#}", check_drive_bound(&in_between(&[]), 0.3, &template).unwrap_err());
    assert!(error.contains("gives max_capacitance_per_drive_pf NaN"), "{error}");
}

/// Scales the load index of `cell`'s tables so that its max_capacitance becomes `value`.
fn tables_at(build: &Path, cell: &str, value: f64) -> PathBuf {
    edit_tables(build, TYPICAL, cell, |tables| {
        let scale = value / tables["max_capacitance_pf"].as_f64().unwrap();
        for load in tables["load_index_pf"].as_array_mut().unwrap().iter_mut().skip(1) {
            *load = serde_json::json!(load.as_f64().unwrap() * scale);
        }
        tables["load_index_pf"][7] = serde_json::json!(value);
        tables["max_capacitance_pf"] = serde_json::json!(value);
    })
}

#[test]
fn the_writer_holds_every_cell_to_its_bound_and_its_neighbours() {
    for (cell, value, words) in [
        ("hfo_clkbuf_6", 3.0, "above 2.4 pF of its larger neighbour sg13g2_buf_8"),
        ("hfo_clkbuf_6", 1.800001, "above 1.8 pF, its drive of 6 at 0.3 pF each"),
        ("hfo_invhs_4", 1.5, "above 1.2 pF of its larger neighbour sg13g2_inv_4"),
        ("hfo_inv_3", 1.2, "above 0.9 pF, its drive of 3 at 0.3 pF each"),
        ("hfo_inv_3", 0.900001, "above 0.9 pF"),
        ("hfo_inv_3", 0.599999, "below 0.6 pF of its smaller neighbour sg13g2_inv_2"),
        ("hfo_buf_6", 1.800001, "above 1.8 pF"),
    ] {
        let build = fixture_build();
        let path = tables_at(build.path(), cell, value);
        fails_naming(build.path(), TYPICAL, &path, words);
    }
    // each cell at its bound, and hfo_invhs_4 below its neighbour
    for (cell, value) in [("hfo_inv_3", 0.9), ("hfo_buf_6", 1.8), ("hfo_clkbuf_6", 1.8), ("hfo_invhs_4", 0.4258)] {
        let build = fixture_build();
        tables_at(build.path(), cell, value);
        write(build.path(), TYPICAL).unwrap();
    }
}

/// The committed template with `change` made to its text, written into `build`.
fn template_with(build: &Path, change: impl Fn(&str) -> String) -> PathBuf {
    let path = build.join("template.toml");
    std::fs::write(&path, change(&std::fs::read_to_string(common::TEMPLATE).unwrap())).unwrap();
    path
}

#[test]
fn the_writer_refuses_a_template_of_another_liberty_or_kit() {
    let build = fixture_build();
    let kits_own = format!("{}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib", std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit"));
    let template = template_with(build.path(), |text| text.replace("$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib", &kits_own));
    let error = format!("{:#}", run(build.path(), &plan(), &template, corner(TYPICAL).unwrap()).unwrap_err());
    for words in [template.display().to_string().as_str(), kits_own.as_str(), "the footprint of hfo_inv_3"] {
        assert!(error.contains(words), "{words:?} missing from: {error}");
    }
    assert!(!paths::liberty(build.path(), TYPICAL).exists());

    let template = template_with(build.path(), |text| text.replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\""));
    let error = format!("{:#}", run(build.path(), &plan(), &template, corner(TYPICAL).unwrap()).unwrap_err());
    assert!(error.contains(&template.display().to_string()) && error.contains("unknown kit nokit"), "{error}");
    assert!(!paths::liberty(build.path(), TYPICAL).exists());
}

/// The committed Liberty against the Liberty the ORFS platform loads, read directly.
#[test]
fn committed_plain_drives_share_the_platforms_footprints_within_its_max_capacitance() {
    let flow_home = std::env::var_os("FLOW_HOME").expect("FLOW_HOME must name the ORFS flow directory");
    let platform = hfo::formats::read_liberty(&Path::new(&flow_home).join("platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib")).unwrap();
    let plan = hfo::plan::Plan::load(Path::new("cells/plan.toml")).unwrap();
    for corner_name in [TYPICAL, SLOW] {
        let ours = hfo::formats::read_liberty(&Path::new("lib").join(format!("hfo_stdcell_{corner_name}.lib"))).unwrap();
        for planned in plan.drawn() {
            let cell = ours.get_cell(&planned.name).unwrap();
            let footprint = hfo::formats::liberty_text(cell, "cell_footprint").unwrap();
            let output = cell.iter_pins().find(|pin| hfo::formats::liberty_text(pin, "direction").as_deref() == Some("output")).unwrap();
            let max_capacitance = hfo::formats::liberty_number(output, "max_capacitance").unwrap();
            let mut figures = Vec::new();
            for name in &planned.neighbours {
                let neighbour = platform.get_cell(name).unwrap();
                let theirs = hfo::formats::liberty_text(neighbour, "cell_footprint").unwrap();
                if planned.is_plain() {
                    assert_eq!(footprint, theirs, "{} against {name} at {corner_name}", planned.name);
                } else {
                    assert_ne!(footprint, theirs, "{} against {name} at {corner_name}", planned.name);
                }
                let pin = neighbour.iter_pins().find(|pin| hfo::formats::liberty_text(pin, "direction").as_deref() == Some("output")).unwrap();
                let figure = hfo::formats::liberty_number(pin, "max_capacitance").unwrap();
                // never more per unit of drive than the kit gives its neighbours
                let drive: f64 = name.rsplit('_').next().unwrap().parse().unwrap();
                assert!(max_capacitance <= figure / drive * planned.drive as f64 + 1e-9, "{} against {name}", planned.name);
                figures.push(figure);
            }
            if planned.is_plain() {
                let (smallest, largest) = (figures.iter().cloned().fold(f64::INFINITY, f64::min), figures.iter().cloned().fold(0.0, f64::max));
                assert!(smallest <= max_capacitance && max_capacitance <= largest, "{}: {max_capacitance} pF", planned.name);
            }
        }
    }
}

// Figures the library must refuse

#[test]
fn a_delay_falling_with_load_fails() {
    // a negative delay, and a x100 slip either way, at the entry the Verilog models use
    for (value, words) in [
        (-0.05, "cell_rise_ns falls from 0.0507756 to -0.05 ns between loads 0.0064934 and 0.0165466 pF at slew 0.3294 ns"),
        (6.09035, "cell_rise_ns falls from 6.09035 to 0.0867113 ns between loads 0.0165466 and 0.0421642 pF at slew 0.3294 ns"),
        (0.000609035, "cell_rise_ns falls from 0.0507756 to 0.000609035 ns"),
    ] {
        let build = fixture_build();
        let path = edit_tables(build.path(), TYPICAL, "hfo_inv_3", |tables| tables["cell_rise_ns"][3][3] = serde_json::json!(value));
        fails_naming(build.path(), TYPICAL, &path, words);
    }

    let build = fixture_build();
    let path = edit_tables(build.path(), SLOW, "hfo_buf_6", |tables| {
        let next = tables["fall_transition_ns"][6][5].clone();
        tables["fall_transition_ns"][6][4] = serde_json::json!(next.as_f64().unwrap() * 1.00001);
    });
    fails_naming(build.path(), SLOW, &path, "fall_transition_ns falls from");

    // equal neighbours in load are the limit
    let build = fixture_build();
    edit_tables(build.path(), SLOW, "hfo_buf_6", |tables| tables["fall_transition_ns"][6][4] = tables["fall_transition_ns"][6][5].clone());
    write(build.path(), SLOW).unwrap();
}

#[test]
fn a_delay_before_the_input_ramp_starts_fails() {
    // the first slew, 0.0186 ns, is a ramp of 0.031 ns that starts 0.0155 ns before its half-way point
    let build = fixture_build();
    edit_tables(build.path(), TYPICAL, "hfo_invhs_4", |tables| tables["cell_rise_ns"][0][0] = serde_json::json!(-0.0154));
    write(build.path(), TYPICAL).unwrap();

    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_invhs_4", |tables| tables["cell_rise_ns"][0][0] = serde_json::json!(-0.0155));
    fails_naming(build.path(), TYPICAL, &path, "row 0 of cell_rise_ns holds -0.0155, but at slew 0.0186 ns a delay must be above -0.015500 ns");
}

#[test]
fn an_energy_far_from_its_neighbours_fails() {
    for (key, value) in [("fall_energy_pj", -0.47), ("rise_energy_pj", 0.976838), ("rise_energy_pj", -0.0976838)] {
        let build = fixture_build();
        let path = edit_tables(build.path(), TYPICAL, "hfo_inv_3", |tables| tables[key][3][3] = serde_json::json!(value));
        fails_naming(build.path(), TYPICAL, &path, &format!("{key} holds {value} at slew 0.3294 ns and load 0.0165466 pF"));
    }

    // a x100 slip at the largest load, which no load follows
    let build = fixture_build();
    let path = edit_tables(build.path(), TYPICAL, "hfo_clkbuf_6", |tables| {
        let entry = tables["cell_fall_ns"][3][7].as_f64().unwrap();
        tables["cell_fall_ns"][3][7] = serde_json::json!(entry * 100.0);
    });
    fails_naming(build.path(), TYPICAL, &path, "beyond its neighbours'");
}
