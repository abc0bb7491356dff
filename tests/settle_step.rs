//! The falling edge's first breakpoint kept a quarter step off ngspice's steps

use hfo::char::deck::{settle_off_the_step, write, Point};
use hfo::char::waveform::{Waveform, TABLE};
use hfo::char::{corner, grid_points, limit_points, parse_function};
use std::path::Path;
use std::process::Command;

fn quarter_past(point: &Point) -> f64 {
    let steps = point.settle_ns / point.step_ns;
    steps - steps.floor()
}

#[test]
fn the_settle_is_a_quarter_step_past_whole_steps_and_never_shorter() {
    assert_eq!(settle_off_the_step(1.92848, 0.001), 1.92925);
    assert_eq!(settle_off_the_step(1.92901, 0.001), 1.93025);
    assert_eq!(settle_off_the_step(4.99, 0.02), 5.005);
    for max_capacitance in [0.3639, 0.9, 1.8] {
        let (slews, loads, points) = grid_points(max_capacitance);
        for point in &points {
            let share = point.load_pf / max_capacitance;
            let asked = 1.0 + point.slew_ns / 0.6 + 12.0 * share;
            assert!(point.settle_ns >= asked && point.settle_ns < asked + 1.25 * point.step_ns, "{point:?}");
            // the settle is written to 1 fs
            assert!((quarter_past(point) - 0.25).abs() <= 1e-6 / point.step_ns, "{point:?}");
        }
        assert_eq!(points.len(), slews.len() * loads.len());
    }
    for drive in [2, 3, 4, 6] {
        for point in limit_points(drive) {
            assert!((quarter_past(&point) - 0.25).abs() <= 1e-6 / point.step_ns, "{point:?}");
        }
    }
}

/// The point of sg13g2_inv_2 whose run stopped with "Timestep too small" when its settle was
/// 1.9285 ns, half a 1 ps step past whole steps.
#[test]
fn the_point_that_stopped_ngspice_now_runs() {
    let netlist = Path::new("build/extracted/sg13g2_inv_2.spice");
    assert!(netlist.is_file(), "{} is missing; run make first", netlist.display());
    let folder = tempfile::tempdir().unwrap();
    let waveform = Waveform::load(Path::new(TABLE)).unwrap();
    let function = parse_function("Y = !A").unwrap();
    let point = Point { slew_ns: 0.4851, load_pf: 0.005999, settle_ns: settle_off_the_step(1.92848, 0.001), step_ns: 0.001 };
    let include = std::fs::canonicalize(netlist).unwrap();
    let deck = write("sg13g2_inv_2", &function, corner("typ_1p20V_25C").unwrap(), netlist, &include.display().to_string(), &waveform, &[point]).unwrap();
    std::fs::write(folder.path().join("char.sp"), deck).unwrap();
    let kit = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit");
    std::fs::copy(format!("{kit}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder.path().join(".spiceinit")).unwrap();
    let output = Command::new("ngspice").args(["-b", "char.sp"]).current_dir(folder.path()).env("PDK", "ihp-sg13g2").env("OMP_NUM_THREADS", "1").output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{text}");
    assert!(!text.contains("Timestep too small"), "{text}");
    let raw = text.lines().find(|line| line.starts_with("raw 0 ")).unwrap_or_else(|| panic!("no raw line in {text}"));
    assert_eq!(raw.split_whitespace().count(), 14, "{raw}");
}
