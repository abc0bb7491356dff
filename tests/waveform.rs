use hfo::char::waveform::{Edge, Waveform, SPAN_TOLERANCE, TABLE};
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

/// The `[models] waveform` of a signoff configuration.
fn signoff_waveform(text: &str) -> Result<Vec<[f64; 2]>, String> {
    let table: toml::Table = toml::from_str(text).map_err(|error| error.to_string())?;
    let points = table.get("models").and_then(|models| models.get("waveform")).ok_or("no [models] waveform")?;
    let pairs = points.as_array().ok_or("the waveform is not a list")?;
    pairs
        .iter()
        .map(|pair| match pair.as_array().map(|pair| pair.iter().map(toml::Value::as_float).collect::<Vec<_>>()).as_deref() {
            Some([Some(time), Some(share)]) => Ok([*time, *share]),
            _ => Err(format!("{pair} is not a pair of time and share")),
        })
        .collect()
}

const SIGNOFF: &str = "signoff/hfo.toml";

#[test]
fn signoff_re_simulates_with_the_rise_table() {
    let waveform = Waveform::load(Path::new(TABLE)).unwrap();
    let text = std::fs::read_to_string(SIGNOFF).unwrap();
    assert_eq!(signoff_waveform(&text).unwrap(), waveform.rise.points, "{SIGNOFF} [models] waveform is not the rise table of {TABLE}");
}

#[test]
fn a_missing_or_garbled_signoff_waveform_is_refused() {
    let text = std::fs::read_to_string(SIGNOFF).unwrap();
    let start = text.find("[models]").unwrap();
    let end = start + text[start..].find("\n\n").unwrap();
    let points = signoff_waveform(&text).unwrap();
    assert!(signoff_waveform(&format!("{}{}", &text[..start], &text[end..])).unwrap_err().contains("no [models] waveform"));
    assert!(signoff_waveform(&text.replacen("[0.0000, 0.2]", "[0.0000, \"0.2\"]", 1)).unwrap_err().contains("not a pair"));
    assert!(signoff_waveform(&text.replacen("[0.0000, 0.2]", "[0.0000, 0.2, 0.3]", 1)).unwrap_err().contains("not a pair"));
    assert!(signoff_waveform(&text.replacen("[0.0000, 0.2]", "[0.0000 0.2]", 1)).is_err());
    assert_ne!(signoff_waveform(&text.replacen("[1.0000, 0.8]", "[1.0001, 0.8]", 1)).unwrap(), points);
}
