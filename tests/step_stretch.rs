//! ngspice's largest step off the decimal grid of the edges' breakpoints

use hfo::char::deck::{largest_step_s, write, Point, STEP_STRETCH};
use hfo::char::waveform::{Waveform, TABLE};
use hfo::char::{corner, parse_function};
use std::path::Path;
use std::process::Command;

#[test]
fn the_deck_gives_ngspice_the_stretched_step() {
    assert_eq!(largest_step_s(0.001), "1.000618034000e-12");
    assert_eq!(largest_step_s(0.0012), "1.200741640800e-12");
    let stretched: f64 = largest_step_s(0.02).parse().unwrap();
    assert!((stretched / 0.02e-9 - STEP_STRETCH).abs() < 1e-12);
    assert!(STEP_STRETCH > 1.0 && STEP_STRETCH < 1.001, "the stretch must not coarsen the step by more than 0.1 %");
}

/// Runs one point of `cell` at `corner_name` and returns ngspice's output.
fn run_point(cell: &str, corner_name: &str, point: Point) -> String {
    let netlist = Path::new("build/extracted").join(format!("{cell}.spice"));
    assert!(netlist.is_file(), "{} is missing; run make first", netlist.display());
    let folder = tempfile::tempdir().unwrap();
    let waveform = Waveform::load(Path::new(TABLE)).unwrap();
    let function = parse_function("Y = !A").unwrap();
    let include = std::fs::canonicalize(&netlist).unwrap();
    let step = point.step_ns;
    let deck = write(cell, &function, corner(corner_name).unwrap(), &netlist, &include.display().to_string(), &waveform, &[point]).unwrap();
    assert!(deck.lines().any(|line| line.starts_with("tran ") && line.ends_with(&largest_step_s(step))), "{deck}");
    std::fs::write(folder.path().join("char.sp"), deck).unwrap();
    let kit = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit");
    std::fs::copy(format!("{kit}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder.path().join(".spiceinit")).unwrap();
    let output = Command::new("ngspice").args(["-b", "char.sp"]).current_dir(folder.path()).env("PDK", "ihp-sg13g2").env("OMP_NUM_THREADS", "1").output().unwrap();
    assert!(output.status.success(), "ngspice failed on {cell}");
    String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr)
}

/// The two points whose runs stopped with "Timestep too small" at unstretched steps of 1 and
/// 1.2 ps now run whole.
#[test]
fn the_points_that_stopped_ngspice_now_run() {
    let cases = [
        ("sg13g2_inv_2", "typ_1p20V_25C", Point { slew_ns: 0.4851, load_pf: 0.005999, settle_ns: 1.9285, step_ns: 0.001 }),
        ("hfo_inv_3", "slow_1p08V_25C", Point { slew_ns: 2.0, load_pf: 0.070153, settle_ns: 5.2707, step_ns: 0.0012 }),
    ];
    for (cell, corner_name, point) in cases {
        let text = run_point(cell, corner_name, point);
        assert!(!text.contains("Timestep too small"), "{cell}: {text}");
        let raw = text.lines().find(|line| line.starts_with("raw 0 ")).unwrap_or_else(|| panic!("{cell}: no raw line in {text}"));
        assert_eq!(raw.split_whitespace().count(), 14, "{cell}: {raw}");
    }
}
