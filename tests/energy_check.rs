use hfo::char::reduce::Tables;
use hfo::energy_check::{check, compare, figure, judge, read_bench, read_liberty, read_tables, report, BenchPoint, Bench, Library, Outcome};
use hfo::formats::LookupTable;
use std::path::{Path, PathBuf};
use std::process::Command;

const CASES: &str = "tests/cases/energy";

fn case(name: &str) -> PathBuf {
    Path::new(CASES).join(name)
}

fn cells() -> Vec<String> {
    hfo::plan::Plan::load(Path::new("cells/plan.toml")).unwrap().drawn().map(|cell| cell.name.clone()).collect()
}

fn bench() -> Bench {
    read_bench(&case("bench.out"), &cells()).unwrap()
}

/// The check's verdict on a Liberty case, with the list of misses when it fails.
fn verdict(bench: &Bench, liberty: &str) -> Result<(), String> {
    let library = read_liberty(&case(liberty), &cells()).unwrap();
    let outcomes = check(bench, &library).unwrap();
    println!("{liberty}:\n{}", report(&outcomes));
    judge(&outcomes).map_err(|error| error.to_string())
}

fn missed_edges(message: &str) -> Vec<String> {
    message.lines().skip(1).map(|line| line.trim().split(':').next().unwrap().to_string()).collect()
}

fn flat(value_fj: f64) -> LookupTable {
    LookupTable::new("flat", vec![0.01, 0.1], vec![0.1, 1.0], vec![vec![value_fj / 1000.0; 2]; 2]).unwrap()
}

fn point(rise_fj: f64, fall_fj: f64) -> BenchPoint {
    BenchPoint { cell: "hfo_inv_3".into(), rise_energy_fj: rise_fj, fall_energy_fj: fall_fj, rise_slew_ns: 0.03, fall_slew_ns: 0.04, load_pf: 0.45 }
}

fn passes(bench: &BenchPoint, rise_fj: f64, fall_fj: f64) -> bool {
    let outcome: Outcome = compare(bench, &flat(rise_fj), &flat(fall_fj)).unwrap();
    outcome.rise.agrees() && outcome.fall.agrees() && outcome.separated()
}

#[test]
fn ramp_tables_and_liberty_agree_with_the_bench() {
    let bench = bench();
    assert_eq!(bench.points.len(), 4);
    let from_tables = check(&bench, &read_tables(&case("char/typ_1p20V_25C"), &cells()).unwrap()).unwrap();
    let from_liberty = check(&bench, &read_liberty(&case("ramp.lib"), &cells()).unwrap()).unwrap();
    println!("{}", report(&from_liberty));
    let load_first = check(&bench, &read_liberty(&case("load_first.lib"), &cells()).unwrap()).unwrap();
    for outcomes in [&from_tables, &from_liberty, &load_first] {
        judge(outcomes).unwrap();
    }
    for ((table, liberty), turned) in from_tables.iter().zip(&from_liberty).zip(&load_first) {
        for (one, other) in [(table, liberty), (turned, liberty)] {
            assert!((one.rise.library_fj - other.rise.library_fj).abs() < 1e-6);
            assert!((one.fall.library_fj - other.fall.library_fj).abs() < 1e-6);
        }
    }
}

#[test]
fn just_inside_passes_and_just_past_fails() {
    let bench = bench();
    verdict(&bench, "inside.lib").unwrap();
    let rise = verdict(&bench, "past_rise.lib").unwrap_err();
    assert_eq!(missed_edges(&rise), ["hfo_buf_6 rise"], "{rise}");
    let fall = verdict(&bench, "past_fall.lib").unwrap_err();
    assert_eq!(missed_edges(&fall), ["hfo_inv_3 fall"], "{fall}");
}

#[test]
fn every_edge_is_held_to_its_own_energy_both_ways() {
    // an inverter's small negative falling edge, and a buffer's two positive edges
    for (rise, fall) in [(12.256, -0.9004), (24.1886, 32.3343)] {
        let bench = point(rise, fall);
        for share in [0.099, -0.099] {
            assert!(passes(&bench, rise + share * rise.abs(), fall), "rise {share}");
            assert!(passes(&bench, rise, fall + share * fall.abs()), "fall {share}");
        }
        for share in [0.101, -0.101] {
            assert!(!passes(&bench, rise + share * rise.abs(), fall), "rise {share}");
            assert!(!passes(&bench, rise, fall + share * fall.abs()), "fall {share}");
        }
    }
}

#[test]
fn swapped_edges_fail_in_both_orders() {
    let library = verdict(&bench(), "swapped.lib").unwrap_err();
    assert_eq!(missed_edges(&library).len(), 8, "{library}");

    let swapped = read_bench(&case("bench_swapped.out"), &cells()).unwrap();
    let bench = verdict(&swapped, "ramp.lib").unwrap_err();
    assert_eq!(missed_edges(&bench).len(), 8, "{bench}");
}

#[test]
fn a_factor_of_two_on_either_edge_fails() {
    let bench = bench();
    for (liberty, edge) in [("rise_doubled.lib", "rise"), ("fall_doubled.lib", "fall")] {
        let message = verdict(&bench, liberty).unwrap_err();
        let missed = missed_edges(&message);
        assert_eq!(missed.len(), 4, "{message}");
        assert!(missed.iter().all(|name| name.ends_with(edge)), "{message}");
    }
    for bench in [point(12.256, -0.9004), point(24.1886, 32.3343)] {
        let (rise, fall) = (bench.rise_energy_fj, bench.fall_energy_fj);
        assert!(!passes(&bench, 0.5 * rise, fall));
        assert!(!passes(&bench, rise, 0.5 * fall));
    }
}

#[test]
fn edges_too_alike_fail_whichever_is_larger() {
    // two tolerances of the larger edge make 6 fJ for 30 fJ
    assert!(passes(&point(30.0, 23.9), 30.0, 23.9));
    assert!(passes(&point(23.9, 30.0), 23.9, 30.0));
    assert!(!passes(&point(30.0, 24.1), 30.0, 24.1));
    assert!(!passes(&point(24.1, 30.0), 24.1, 30.0));
    let message = judge(&[compare(&point(30.0, 24.1), &flat(30.0), &flat(24.1)).unwrap()]).unwrap_err().to_string();
    assert!(message.contains("so a swap could pass"), "{message}");
}

#[test]
fn missing_or_garbled_bench_fails() {
    assert!(read_bench(&case("no_such.out"), &cells()).is_err());
    let missing = read_bench(&case("bench_missing.out"), &cells()).unwrap_err();
    assert!(format!("{missing:#}").contains("hfo_buf_6_fall_energy_fj is not printed"), "{missing:#}");
    let garbled = read_bench(&case("bench_garbled.out"), &cells()).unwrap_err();
    assert!(format!("{garbled:#}").contains("hfo_inv_3_load_pf is printed without a finite number"), "{garbled:#}");
    // a cell the bench does not hold
    assert!(read_bench(&case("bench.out"), &["nokit_inv_1".to_string()]).is_err());

    assert_eq!(figure("x\n  hfo_inv_3_load_pf =  4.5e-01 \n", "hfo_inv_3_load_pf").unwrap(), 0.45);
    assert_eq!(figure("a = 1.0\na = 1.0\n", "a").unwrap(), 1.0);
    for log in ["a = nan\n", "a = inf\n", "a =\n", "a = 1.0\na = 1.5\n", "a = 1.5\na = 1.0\n", "ab = 1.0\n"] {
        assert!(figure(log, "a").is_err(), "{log:?}");
    }
}

#[test]
fn missing_or_garbled_liberty_fails() {
    let cases = [
        ("no_such.lib", "cannot read the Liberty"),
        ("truncated.lib", "is not a Liberty file"),
        ("garbled_values.lib", "rise_power of hfo_invhs_4 holds \"0.O113681, 0.0113698\", not a row of numbers"),
        ("missing_cell.lib", "holds 0 cells hfo_buf_6, not one"),
        ("femtofarad.lib", "the units must be 1ns, 1V and (1,pf)"),
    ];
    for (liberty, words) in cases {
        let error = format!("{:#}", read_liberty(&case(liberty), &cells()).unwrap_err());
        assert!(error.contains(words) && error.contains(liberty), "{liberty}: {error}");
    }
}

#[test]
fn missing_or_garbled_tables_fail() {
    assert!(read_tables(&case("char/nokit"), &cells()).is_err());

    let folder = tempfile::tempdir().unwrap();
    for cell in cells() {
        std::fs::create_dir_all(folder.path().join(&cell)).unwrap();
        std::fs::copy(case("char/typ_1p20V_25C").join(&cell).join("tables.json"), folder.path().join(&cell).join("tables.json")).unwrap();
    }
    read_tables(folder.path(), &cells()).unwrap();

    let garbled = folder.path().join("hfo_inv_3/tables.json");
    let good = std::fs::read(&garbled).unwrap();
    std::fs::copy(case("garbled_tables.json"), &garbled).unwrap();
    assert!(read_tables(folder.path(), &cells()).is_err());

    // another cell's table under this cell's name
    std::fs::copy(case("char/typ_1p20V_25C/hfo_buf_6/tables.json"), &garbled).unwrap();
    assert!(read_tables(folder.path(), &cells()).is_err());

    std::fs::write(&garbled, good).unwrap();
    std::fs::remove_dir_all(folder.path().join("hfo_buf_6")).unwrap();
    assert!(read_tables(folder.path(), &cells()).is_err());
}

#[test]
fn the_table_cases_are_whole_characteriser_tables() {
    let plan = hfo::plan::Plan::load(Path::new("cells/plan.toml")).unwrap();
    let corner = hfo::char::corner("typ_1p20V_25C").unwrap();
    for cell in plan.drawn() {
        let path = case("char/typ_1p20V_25C").join(&cell.name).join("tables.json");
        let tables: Tables = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
        tables.check(&path, &cell.name, corner, &hfo::char::parse_function(&cell.function).unwrap()).unwrap();
    }
}

#[test]
fn tables_short_of_a_field_fail() {
    let folder = tempfile::tempdir().unwrap();
    for cell in cells() {
        let text = std::fs::read_to_string(case("char/typ_1p20V_25C").join(&cell).join("tables.json")).unwrap();
        let mut tables: serde_json::Value = serde_json::from_str(&text).unwrap();
        if cell == "hfo_buf_6" {
            tables.as_object_mut().unwrap().remove("cell_rise_ns");
        }
        std::fs::create_dir_all(folder.path().join(&cell)).unwrap();
        std::fs::write(folder.path().join(&cell).join("tables.json"), tables.to_string()).unwrap();
    }
    let error = format!("{:#}", read_tables(folder.path(), &cells()).unwrap_err());
    assert!(error.contains("hfo_buf_6/tables.json is not a characteriser's tables file") && error.contains("cell_rise_ns"), "{error}");
}

/// A copy of the ramp Liberty with one change, read for the drawn cells.
fn changed_liberty(from: &str, to: &str) -> anyhow::Result<Library> {
    let text = std::fs::read_to_string(case("ramp.lib")).unwrap();
    assert!(text.contains(from), "{from}");
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("changed.lib");
    std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
    read_liberty(&path, &cells())
}

#[test]
fn liberty_tables_of_the_wrong_shape_fail() {
    let cases = [
        ("power_lut_template (energy_2x2)", "power_lut_template (energy_3x3)", "names the template \"energy_2x2\", which the library lacks"),
        ("variable_2 : total_output_net_capacitance;", "variable_2 : input_transition_time;", "not input slew and load"),
        ("index_2 (\"0.4, 0.5\");\n          values", "index_2 (\"0.4\");\n          values", "is not a table of 2 by 1 values"),
        ("index_1 (\"0.0186, 0.0966\");\n          index_2", "index_1 (\"0.0966, 0.0186\");\n          index_2", "the slew index of rise_power of hfo_inv_3 is not increasing"),
        ("related_pin : \"A\";", "related_pin : \"B\";", "hfo_inv_3 has 0 internal_power groups from A to Y, not one"),
        ("direction : \"input\";", "direction : \"output\";", "hfo_inv_3 has 0 inputs and 2 outputs, not one of each"),
        ("cell (hfo_buf_6)", "cell (hfo_inv_3)", "holds 2 cells hfo_inv_3, not one"),
        ("nom_voltage : 1.2;", "nom_voltage : \"1.2 V\";", "gives no nom_voltage as a number"),
        ("time_unit : \"1ns\";", "time_unit : \"1ps\";", "the units must be 1ns, 1V and (1,pf)"),
    ];
    for (from, to, words) in cases {
        let error = format!("{:#}", changed_liberty(from, to).unwrap_err());
        assert!(error.contains(words) && error.contains("changed.lib"), "{to}: {error}");
    }

    // a table may leave its index to its template
    let library = changed_liberty("          index_1 (\"0.0186, 0.0966\");\n", "").unwrap();
    assert_eq!(library.rise["hfo_inv_3"].slews_ns, [1.0, 2.0]);
}

#[test]
fn interpolation_is_bilinear_and_never_extrapolates() {
    let table = LookupTable::new("ramp", vec![1.0, 2.0, 4.0], vec![10.0, 20.0], vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![7.0, 8.0]]).unwrap();
    assert_eq!(table.at(1.0, 10.0).unwrap(), 1.0);
    assert_eq!(table.at(4.0, 20.0).unwrap(), 8.0);
    assert!((table.at(1.5, 15.0).unwrap() - 2.5).abs() < 1e-12);
    assert!((table.at(3.0, 12.5).unwrap() - 5.25).abs() < 1e-12);
    for (slew, load) in [(0.99, 15.0), (4.01, 15.0), (1.5, 9.9), (1.5, 20.1)] {
        assert!(table.at(slew, load).is_err(), "{slew} {load}");
    }

    assert!(LookupTable::new("short", vec![1.0], vec![10.0, 20.0], vec![vec![1.0, 2.0]]).is_err());
    assert!(LookupTable::new("falling", vec![2.0, 1.0], vec![10.0, 20.0], vec![vec![1.0, 2.0]; 2]).is_err());
    assert!(LookupTable::new("ragged", vec![1.0, 2.0], vec![10.0, 20.0], vec![vec![1.0, 2.0], vec![3.0]]).is_err());
    assert!(LookupTable::new("nan", vec![1.0, 2.0], vec![10.0, 20.0], vec![vec![1.0, f64::NAN]; 2]).is_err());
}

#[test]
fn another_supply_voltage_fails() {
    let library = Library { source: "slow.lib".into(), vdd: 1.08, rise: Default::default(), fall: Default::default() };
    let message = check(&bench(), &library).unwrap_err().to_string();
    assert!(message.contains("1.08 V"), "{message}");
}

#[test]
fn the_kit_liberty_reads() {
    let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the directory holding the kits");
    let path = Path::new(&root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    let library = read_liberty(&path, &["sg13g2_inv_1".to_string(), "sg13g2_buf_1".to_string()]).unwrap();
    assert_eq!(library.vdd, 1.2);
    let inverter = &library.rise["sg13g2_inv_1"];
    assert_eq!(inverter.slews_ns.len(), 7);
    assert_eq!(inverter.loads_pf, [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]);
    assert_eq!(inverter.values[0][0], 0.00151837);
    assert_eq!(library.fall["sg13g2_inv_1"].values[6][6], 0.00298854);
}

fn hfo(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_hfo")).arg("energy-check").args(args).output().unwrap()
}

#[test]
fn command_passes_the_ramp_liberty_and_fails_a_swap() {
    let bench = case("bench.out");
    let bench = bench.to_str().unwrap();
    let good = hfo(&["--bench", bench, "--liberty", &format!("{CASES}/ramp.lib")]);
    assert!(good.status.success(), "{}", String::from_utf8_lossy(&good.stderr));
    assert!(String::from_utf8_lossy(&good.stdout).contains("energy check: 4 cells"));

    let swapped = hfo(&["--bench", bench, "--liberty", &format!("{CASES}/swapped.lib")]);
    assert!(!swapped.status.success());
    assert!(String::from_utf8_lossy(&swapped.stderr).contains("energy check fails"));

    let tables = format!("{CASES}/char/typ_1p20V_25C");
    assert!(hfo(&["--bench", bench, "--tables", &tables]).status.success());
    assert!(!hfo(&["--bench", bench, "--tables", &tables, "--liberty", &format!("{CASES}/ramp.lib")]).status.success());
    assert!(!hfo(&["--bench", bench, "--liberty"]).status.success());
    assert!(!hfo(&["--bench", bench, "--nokit", "x"]).status.success());

    // the short name of the Liberty option is gone
    let short = hfo(&["--bench", bench, "--lib", &format!("{CASES}/ramp.lib")]);
    assert!(!short.status.success());
    assert!(String::from_utf8_lossy(&short.stderr).contains("unknown option --lib"), "{}", String::from_utf8_lossy(&short.stderr));
}
