mod common;

use hfo::char::waveform::{Edge, Waveform, SPAN_TOLERANCE, TABLE};
use hfo::formats::parse_liberty;
use hfo::liberty::{check_driver_waveforms, DRIVER_TIME_TOLERANCE};
use std::path::{Path, PathBuf};

fn committed() -> String {
    std::fs::read_to_string(TABLE).expect("the committed driver waveform")
}

fn written(folder: &tempfile::TempDir, text: &str) -> PathBuf {
    let path = folder.path().join("driver_waveform.toml");
    std::fs::write(&path, text).unwrap();
    path
}

fn refused(text: &str) -> String {
    let folder = tempfile::tempdir().unwrap();
    let path = written(&folder, text);
    let error = Waveform::load(&path).err().unwrap_or_else(|| panic!("a bad table was read: {text}"));
    let message = format!("{error:#}");
    assert!(message.contains(&path.display().to_string()), "{message}");
    message
}

fn edge(points: &[[f64; 2]]) -> Edge {
    Edge { slew_ps: 100.0, capture_spread: 0.0, points: points.to_vec() }
}

/// An edge whose 80 % crossing lies a given span after its 20 % crossing.
fn spanning(span: f64) -> Edge {
    edge(&[[-0.4, 0.0], [0.0, 0.2], [0.5, 0.5], [span, 0.8], [span + 1.5, 1.0]])
}

#[test]
fn the_committed_table_reads_and_spans_one_unit() {
    let waveform = Waveform::load(Path::new(TABLE)).unwrap();
    assert_eq!(waveform.corner, "typ_1p20V_25C");
    assert_eq!(waveform.driver, "sg13g2_inv_1");
    assert!(committed().starts_with("# written by make waveform (benches/driver_waveform.py)\n"));
    for rising in [true, false] {
        let edge = waveform.edge(rising);
        assert_eq!(edge.crossing(0.2), 0.0);
        assert_eq!(edge.crossing(0.8), 1.0);
        assert!(edge.points.len() >= 20);
    }
    assert_ne!(waveform.rise, waveform.fall);
}

#[test]
fn the_edge_is_scaled_to_a_slew_from_its_start() {
    let waveform = Waveform::load(Path::new(TABLE)).unwrap();
    let points = waveform.rise.scaled(0.25).unwrap();
    assert_eq!(points.len(), waveform.rise.points.len());
    assert_eq!(points[0], (0.0, 0.0));
    assert_eq!(points.last().unwrap().1, 1.0);
    let at = |share: f64| points.iter().find(|point| point.1 == share).unwrap().0;
    assert!((at(0.8) - at(0.2) - 0.25).abs() < 1e-12);
    assert!(points.windows(2).all(|pair| pair[1].0 > pair[0].0));

    // within the tolerance the span is divided out
    let points = spanning(1.0 + 0.5 * SPAN_TOLERANCE).scaled(2.0).unwrap();
    assert!((points[3].0 - points[1].0 - 2.0).abs() < 1e-12);
}

#[test]
fn a_slew_that_is_no_positive_time_is_refused() {
    let waveform = Waveform::load(Path::new(TABLE)).unwrap();
    for slew in [0.0, -0.1, f64::NAN, f64::INFINITY] {
        assert!(waveform.fall.scaled(slew).is_err(), "slew {slew}");
    }
}

#[test]
fn the_span_is_held_to_its_tolerance() {
    assert!(spanning(1.0).check().is_ok());
    assert!(spanning(1.0 + 0.9 * SPAN_TOLERANCE).check().is_ok());
    assert!(spanning(1.0 - 0.9 * SPAN_TOLERANCE).check().is_ok());
    let wide = format!("{:#}", spanning(1.0 + 1.1 * SPAN_TOLERANCE).check().unwrap_err());
    assert!(wide.contains("20 and 80 % crossings lie 1.001100 apart"), "{wide}");
    assert!(spanning(1.0 - 1.1 * SPAN_TOLERANCE).check().is_err());
}

#[test]
fn a_table_that_does_not_rise_from_zero_to_one_is_refused() {
    let good = [[-0.4, 0.0], [0.0, 0.2], [1.0, 0.8], [2.0, 1.0]];
    assert!(edge(&good).check().is_ok());
    let cases: [(&[[f64; 2]], &str); 7] = [
        (&[[-0.4, 0.001], [0.0, 0.2], [1.0, 0.8], [2.0, 1.0]], "from 0.001 to 1"),
        (&[[-0.4, 0.0], [0.0, 0.2], [1.0, 0.8], [2.0, 0.999]], "from 0 to 0.999"),
        (&[[-0.4, 0.0], [0.0, 0.2], [1.0, 0.8], [0.9, 0.9], [2.0, 1.0]], "[0.9, 0.9] does not rise"),
        (&[[-0.4, 0.0], [0.0, 0.2], [1.0, 0.8], [1.0, 0.9], [2.0, 1.0]], "[1, 0.9] does not rise"),
        (&[[-0.4, 0.0], [0.0, 0.2], [0.5, 0.6], [0.7, 0.5], [1.0, 0.8], [2.0, 1.0]], "[0.7, 0.5] does not rise"),
        (&[[-0.4, 0.0], [2.0, 1.0]], "2 points"),
        (&[[-0.4, 0.0], [0.0, 0.2], [f64::NAN, 0.8], [2.0, 1.0]], "not two finite numbers"),
    ];
    for (points, says) in cases {
        let message = format!("{:#}", edge(points).check().unwrap_err());
        assert!(message.contains(says), "{message}");
    }
}

#[test]
fn a_missing_table_is_refused() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("nokit_waveform.toml");
    let message = format!("{:#}", Waveform::load(&path).unwrap_err());
    assert!(message.contains("cannot read the driver waveform") && message.contains("nokit_waveform.toml"), "{message}");
}

#[test]
fn a_garbled_table_is_refused() {
    let text = committed();
    for (old, new) in [
        ("[rise]", "[rise]\nrise = 1"),
        ("[fall]", "[falling]"),
        ("slew_ps = ", "slew = "),
        ("capture_spread = ", "capture_spread = -"),
        ("  [0.0000, 0.2],", "  [0.0000, \"0.2\"],"),
        ("  [0.0000, 0.2],", "  [0.0000, 0.2, 0.3],"),
        ("  [0.0000, 0.2],", "  [0.0000 0.2],"),
    ] {
        assert!(text.contains(old), "{old}");
        refused(&text.replacen(old, new, 1));
    }
    refused("");
    refused(&text[..text.len() / 2]);
}

#[test]
fn each_edge_of_the_file_is_checked() {
    let text = committed();
    let fall = text.find("[fall]").unwrap();
    let rise = text.find("[rise]").unwrap();
    let in_rise = text[rise..fall].replacen("  [1.0000, 0.8],", "  [1.0100, 0.8],", 1);
    let message = refused(&format!("{}{}{}", &text[..rise], in_rise, &text[fall..]));
    assert!(message.contains("[rise]") && message.contains("1.010000 apart"), "{message}");
    let in_fall = text[fall..].replacen("  [1.0000, 0.8],", "  [0.9900, 0.8],", 1);
    let message = refused(&format!("{}{}", &text[..fall], in_fall));
    assert!(message.contains("[fall]") && message.contains("0.990000 apart"), "{message}");
}

#[test]
fn the_committed_table_rises_from_zero_to_one() {
    let waveform = Waveform::load(Path::new(TABLE)).unwrap();
    for rising in [true, false] {
        let points = &waveform.edge(rising).points;
        assert_eq!((points[0][1], points[points.len() - 1][1]), (0.0, 1.0));
        assert!(points.windows(2).all(|pair| pair[1][0] > pair[0][0] && pair[1][1] > pair[0][1]), "{points:?}");
        assert!(points[0][0] < 0.0 && points[points.len() - 1][0] > 1.0);
    }
}

#[test]
fn times_from_the_edges_start_scale_with_the_slew() {
    // 20 % at 0.8 ns, half-way at 1.8 ns, 80 % at 2.8 ns and the end at 5.8 ns after the start
    let edge = edge(&[[-0.4, 0.0], [0.0, 0.2], [0.5, 0.5], [1.0, 0.8], [2.5, 1.0]]);
    for (share, time) in [(0.0, 0.0), (0.2, 0.8), (0.5, 1.8), (0.8, 2.8), (0.9, 4.3), (1.0, 5.8)] {
        assert!((edge.time_to(share, 2.0) - time).abs() < 1e-12, "{share}: {}", edge.time_to(share, 2.0));
    }
    assert!((edge.length(2.0) - 5.8).abs() < 1e-12);
    assert_eq!(edge.scaled(2.0).unwrap().last().unwrap().0, edge.length(2.0));
}

/// signoff configurations of our Liberty and the kit cells'
const SIGNOFF: [&str; 3] = ["signoff/hfo.toml", "signoff/hfo_models.toml", "signoff/kitcells.toml"];

/// Every Liberty that hfo liberty writes, committed or built.
const LIBERTIES: [&str; 3] = ["lib/hfo_stdcell_typ_1p20V_25C.lib", "lib/hfo_stdcell_slow_1p08V_25C.lib", "build/kitcells/lib/hfo_stdcell_typ_1p20V_25C.lib"];

fn committed_waveform() -> Waveform {
    Waveform::load(Path::new(TABLE)).unwrap()
}

/// A Liberty of the cases' tables, as hfo liberty writes it.
fn written_liberty() -> String {
    let build = common::liberty_build();
    let corner = hfo::liberty::corner("typ_1p20V_25C").unwrap();
    let (path, _) = hfo::liberty::run(build.path(), Path::new("tests/cases/liberty/plan.toml"), Path::new(common::TEMPLATE), corner).unwrap();
    std::fs::read_to_string(path).unwrap()
}

/// The same, with one cell's slew index moved at one entry.
fn written_liberty_with_another_index() -> String {
    let build = common::liberty_build();
    let tables = hfo::paths::tables(build.path(), "typ_1p20V_25C", "hfo_buf_6");
    let text = std::fs::read_to_string(&tables).unwrap();
    assert!(text.contains("1.8852"));
    std::fs::write(&tables, text.replacen("1.8852", "1.9", 1)).unwrap();
    let corner = hfo::liberty::corner("typ_1p20V_25C").unwrap();
    let (path, _) = hfo::liberty::run(build.path(), Path::new("tests/cases/liberty/plan.toml"), Path::new(common::TEMPLATE), corner).unwrap();
    std::fs::read_to_string(path).unwrap()
}

fn judged(text: &str) -> anyhow::Result<()> {
    let library = parse_liberty(text, "case.lib")?;
    check_driver_waveforms(&library, &committed_waveform(), "case.lib")
}

fn rejected(text: &str) -> String {
    format!("{:#}", judged(text).expect_err("a Liberty with a wrong driver waveform passed"))
}

/// The line range of one normalized_driver_waveform group.
fn group_lines(text: &str, name: &str) -> std::ops::Range<usize> {
    let lines: Vec<&str> = text.lines().collect();
    let named = lines.iter().position(|line| line.trim() == format!("driver_waveform_name : \"{name}\";")).unwrap();
    let end = named + lines[named..].iter().position(|line| *line == "  }").unwrap();
    named - 1..end + 1
}

/// Rewrites one row of times of a driver waveform.
fn with_row(text: &str, name: &str, row: usize, change: impl Fn(&mut Vec<f64>)) -> String {
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let group = group_lines(text, name);
    let values = group.start + lines[group.clone()].iter().position(|line| line.trim() == "values ( \\").unwrap();
    let line = &lines[values + 1 + row];
    let quoted = &line[line.find('"').unwrap() + 1..line.rfind('"').unwrap()];
    let mut times: Vec<f64> = quoted.split(", ").map(|time| time.parse().unwrap()).collect();
    change(&mut times);
    let joined = times.iter().map(|time| hfo::liberty::figure(*time)).collect::<Vec<_>>().join(", ");
    lines[values + 1 + row] = line.replacen(quoted, &joined, 1);
    lines.join("\n") + "\n"
}

#[test]
fn every_liberty_carries_both_edges_at_every_slew_index() {
    let waveform = committed_waveform();
    for file in LIBERTIES {
        let library = hfo::formats::read_liberty(Path::new(file)).unwrap_or_else(|error| panic!("{error:#}"));
        check_driver_waveforms(&library, &waveform, file).unwrap_or_else(|error| panic!("{error:#}"));
        let names: Vec<String> = library
            .iter_subgroups_of_type("normalized_driver_waveform")
            .map(|group| hfo::formats::liberty_text(group, "driver_waveform_name").unwrap())
            .collect();
        assert_eq!(names, ["driver_rise", "driver_fall"], "{file}");
    }
    judged(&written_liberty()).unwrap();
}

#[test]
fn cells_of_other_slew_indexes_each_find_their_rows() {
    let text = written_liberty_with_another_index();
    judged(&text).unwrap();
    let library = parse_liberty(&text, "case.lib").unwrap();
    for group in library.iter_subgroups_of_type("normalized_driver_waveform") {
        assert!(matches!(group.complex_attribute("index_1").map(Vec::as_slice), Some([liberty_parser::Value::FloatGroup(slews)]) if slews.len() == 9 && slews[6] == 1.8852 && slews[7] == 1.9));
    }
}

#[test]
fn signoff_takes_both_edges_from_the_liberty() {
    for file in SIGNOFF {
        let table: toml::Table = toml::from_str(&std::fs::read_to_string(file).unwrap()).unwrap();
        assert!(table.get("models").and_then(|models| models.get("waveform")).is_none(), "{file} sets [models] waveform, which mirrors one edge");
    }
}

#[test]
fn a_row_off_by_just_past_the_tolerance_fails() {
    let text = written_liberty();
    let waveform = committed_waveform();
    let middle = waveform.rise.points.iter().position(|[_, share]| *share == 0.5).unwrap();
    let slew = 2.5074;
    for (name, row) in [("driver_rise", 7), ("driver_fall", 0)] {
        let slew = if row == 0 { 0.0186 } else { slew };
        let inside = with_row(&text, name, row, |times| times[middle] += 0.9 * DRIVER_TIME_TOLERANCE * slew);
        judged(&inside).unwrap();
        for sign in [1.0, -1.0] {
            let past = with_row(&text, name, row, |times| times[middle] += sign * 1.1 * DRIVER_TIME_TOLERANCE * slew);
            let message = rejected(&past);
            assert!(message.contains(&format!("{name} at {slew} ns reaches 50 % of its swing")), "{message}");
        }
    }
}

#[test]
fn swapped_or_mirrored_edges_fail() {
    let text = written_liberty();
    let swapped = text.replace("driver_waveform_name : \"driver_rise\"", "driver_waveform_name : \"edge\"").replace("driver_waveform_name : \"driver_fall\"", "driver_waveform_name : \"driver_rise\"").replace("driver_waveform_name : \"edge\"", "driver_waveform_name : \"driver_fall\"");
    assert!(rejected(&swapped).contains("driver_rise at 0.0186 ns reaches"));

    // the fall group carries the rise's rows, as a mirrored rise would
    let (rise, fall) = (group_lines(&text, "driver_rise"), group_lines(&text, "driver_fall"));
    let lines: Vec<&str> = text.lines().collect();
    let mut mirrored: Vec<&str> = lines[..fall.start].to_vec();
    mirrored.extend(lines[rise.clone()].iter().map(|line| if line.contains("driver_rise") { "    driver_waveform_name : \"driver_fall\";" } else { line }));
    mirrored.extend(&lines[fall.end..]);
    assert!(rejected(&(mirrored.join("\n") + "\n")).contains("driver_fall at 0.0186 ns reaches"));
}

#[test]
fn a_missing_group_pin_attribute_or_row_fails() {
    let text = written_liberty();
    let lines: Vec<&str> = text.lines().collect();
    let fall = group_lines(&text, "driver_fall");
    let without: Vec<&str> = lines[..fall.start].iter().chain(&lines[fall.end..]).copied().collect();
    assert!(rejected(&(without.join("\n") + "\n")).contains("names \"driver_fall\", which 0 normalized_driver_waveform groups of the library carry"));

    let doubled: Vec<&str> = lines[..fall.end].iter().chain(&lines[fall.clone()]).chain(&lines[fall.end..]).copied().collect();
    assert!(rejected(&(doubled.join("\n") + "\n")).contains("which 2 normalized_driver_waveform groups"));

    let unnamed = text.replacen("      driver_waveform_rise : \"driver_rise\";\n", "", 1);
    assert!(rejected(&unnamed).contains("names no driver_waveform_rise"));

    let renamed = text.replacen("      driver_waveform_fall : \"driver_fall\";\n", "      driver_waveform_fall : \"driver_rise\";\n", 1);
    assert!(rejected(&renamed).contains("names \"driver_rise\" for its falling edges"));

    // the first slew left out of the rise group
    let rise = group_lines(&text, "driver_rise");
    let mut short: Vec<String> = lines.iter().map(|line| line.to_string()).collect();
    let index = rise.start + lines[rise.clone()].iter().position(|line| line.trim_start().starts_with("index_1")).unwrap();
    short[index] = short[index].replacen("0.0186, ", "", 1);
    let values = rise.start + lines[rise.clone()].iter().position(|line| line.trim() == "values ( \\").unwrap();
    short.remove(values + 1);
    assert!(rejected(&(short.join("\n") + "\n")).contains("driver_rise has no row at 0.0186 ns"));
}

#[test]
fn a_garbled_group_fails() {
    let text = written_liberty();
    let rise = group_lines(&text, "driver_rise");
    let garble = |old: &str, new: &str| -> String {
        let lines: Vec<&str> = text.lines().collect();
        let at = rise.start + lines[rise.clone()].iter().position(|line| line.contains(old)).unwrap();
        let mut changed: Vec<String> = lines.iter().map(|line| line.to_string()).collect();
        changed[at] = changed[at].replacen(old, new, 1);
        changed.join("\n") + "\n"
    };
    for (old, new, says) in [
        ("index_2 (\"0, ", "index_2 (\"0.01, ", "do not rise from 0 to 1"),
        ("index_2 (\"0, 0.005, ", "index_2 (\"0, ", "not a table of 8 slews by 30 shares"),
        ("index_1 (\"", "index_1 (\"nokit, ", "is not a list of numbers"),
        ("      \"0, ", "      \"0.001, 0, ", "not a table of 8 slews by 31 shares"),
        ("      \"0, ", "      \"1, ", "at 0.0186 ns do not rise"),
    ] {
        let message = rejected(&garble(old, new));
        assert!(message.contains(says), "{old} -> {new}: {message}");
    }
    let message = rejected(&text.replacen("    variable_2 : normalized_voltage;", "    variable_2 : total_output_net_capacitance;", 1));
    assert!(message.contains("not input_net_transition and normalized_voltage"), "{message}");
    assert!(rejected(&text.replacen("lu_table_template (driver_waveform)", "lu_table_template (nokit)", 1)).contains("which the library lacks"));
}
