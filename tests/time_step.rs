use hfo::char::deck::Point;
use hfo::char::reduce::{figures, load_json, Figures, Limit, Raw};
use hfo::char::step::{kept_run, largest_step_ns, worst_difference, Reading, STEP_TOLERANCE};
use hfo::char::waveform::{Waveform, TABLE};
use hfo::char::{corner, grid_points, parse_function, read_log, TYPICAL_CORNER};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::{Duration, Instant, SystemTime};

const CELL: &str = "hfo_inv_3";

fn raw(scale: f64) -> Raw {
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
        vdd_second: -70.0e-15 * scale,
        in_first: -8.0e-15,
        in_second: 7.5e-15,
    }
}

fn reading(raw: Raw, figures: Figures) -> Reading {
    Reading { raw, figures }
}

fn base() -> Figures {
    Figures {
        cell_rise: 0.05,
        cell_fall: 0.04,
        rise_transition: 0.10,
        fall_transition: 0.06,
        rise_energy: 0.010,
        fall_energy: -0.001,
        input_rise_capacitance: 0.0067,
        input_fall_capacitance: 0.0062,
    }
}

#[test]
fn a_delay_just_past_the_tolerance_fails() {
    let reference = vec![reading(raw(1.0), base())];
    // the inverter's rise comes from the second window: 2.20 and 2.15 ns, each printed to 1e-14 s
    let resolution = 2.0 * (0.5e-14 + 0.5e-14) * 1e9;
    for (factor, passes) in [(0.999, true), (1.001, false)] {
        let run = vec![reading(raw(1.0), Figures { cell_rise: 0.05 + factor * (STEP_TOLERANCE * 0.05 + resolution), ..base() })];
        let worst = worst_difference(&reference, &run, true, 1.2).unwrap();
        assert_eq!(worst.figure, "cell_rise");
        assert_eq!(worst.share_of_allowed <= 1.0, passes, "{worst:?}");
    }
}

#[test]
fn an_energy_is_held_to_the_energy_per_toggle() {
    let reference = vec![reading(raw(1.0), base())];
    let toggle = 0.011;
    // the inverter's fall comes from the first window, whose supply charge of 2 fC is printed to 1e-20 C
    let resolution = 2.0 * 0.5e-20 * 1.2 * 1e12;
    for (factor, passes) in [(0.999, true), (1.001, false)] {
        let run = vec![reading(raw(1.0), Figures { fall_energy: -0.001 + factor * (STEP_TOLERANCE * toggle + resolution), ..base() })];
        let worst = worst_difference(&reference, &run, true, 1.2).unwrap();
        assert_eq!(worst.figure, "fall_energy");
        assert_eq!(worst.share_of_allowed <= 1.0, passes, "{worst:?}");
    }
}

#[test]
fn the_worst_point_is_found_in_either_order() {
    let near = Figures { rise_transition: 0.10 * 1.0005, ..base() };
    let far = Figures { rise_transition: 0.10 * 1.002, ..base() };
    let reference = vec![reading(raw(1.0), base()), reading(raw(1.0), base())];
    for (run, point) in [(vec![reading(raw(1.0), near), reading(raw(1.0), far)], 1), (vec![reading(raw(1.0), far), reading(raw(1.0), near)], 0)] {
        let worst = worst_difference(&reference, &run, true, 1.2).unwrap();
        assert_eq!((worst.point, worst.figure), (point, "rise_transition"), "{worst:?}");
        assert!(worst.share_of_allowed > 1.0);
    }
}

#[test]
fn runs_of_other_points_or_no_numbers_fail() {
    let reference = vec![reading(raw(1.0), base())];
    assert!(worst_difference(&reference, &[], true, 1.2).is_err());
    assert!(worst_difference(&[], &[], true, 1.2).is_err());
    let broken = vec![reading(raw(1.0), Figures { cell_fall: f64::NAN, ..base() })];
    assert!(worst_difference(&reference, &broken, true, 1.2).is_err());
}

#[test]
fn the_step_never_falls_below_1_ps_nor_rises_with_a_faster_edge() {
    let (_, _, points) = grid_points(0.9);
    assert!(points.iter().all(|point| point.step_ns >= 0.001));
    assert!(largest_step_ns(1.263, 0.5) < largest_step_ns(1.263, 1.0));
    assert!(largest_step_ns(0.0966, 1.0) < largest_step_ns(0.174, 1.0));
    assert!(largest_step_ns(1.263, 0.001) < largest_step_ns(2.5074, 0.001));
}

fn ngspice(folder: &Path) -> Result<Duration, String> {
    std::fs::copy(format!("{}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set")?), folder.join(".spiceinit"))
        .map_err(|error| format!("cannot copy the kit's .spiceinit: {error}"))?;
    let log = std::fs::File::create(folder.join("run.log")).map_err(|error| error.to_string())?;
    let start = Instant::now();
    let status = Command::new("ngspice")
        .args(["-b", "char.sp"])
        .current_dir(folder)
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        .stdout(log.try_clone().map_err(|error| error.to_string())?)
        .stderr(log)
        .status()
        .map_err(|error| format!("cannot start ngspice: {error}"))?;
    if !status.success() {
        return Err(format!("ngspice ended with {status} in {}", folder.display()));
    }
    Ok(start.elapsed())
}

fn test_point() -> Point {
    Point { slew_ns: 0.0966, load_pf: 0.02, settle_ns: 1.4, step_ns: 0.002 }
}

/// A kept run of one point as make leaves it: deck, points, netlist copy and log, the log last.
fn kept_case(name: &str) -> (tempfile::TempDir, PathBuf, PathBuf, PathBuf) {
    let root = tempfile::Builder::new().prefix(name).tempdir_in(std::env::temp_dir()).unwrap();
    let folder = root.path().join("run");
    std::fs::create_dir_all(&folder).unwrap();
    let netlist = root.path().join("cell.spice");
    let copy = root.path().join("copy.spice");
    std::fs::write(&netlist, ".subckt cell A Y VDD VSS\n.ends\n").unwrap();
    std::fs::copy(&netlist, &copy).unwrap();
    std::fs::write(folder.join("char.sp"), "deck\n").unwrap();
    std::fs::write(folder.join("points.json"), serde_json::to_string(&vec![test_point()]).unwrap()).unwrap();
    std::fs::write(folder.join("run.log"), "log\n").unwrap();
    let earlier = SystemTime::now() - Duration::from_secs(60);
    for path in [folder.join("char.sp"), copy.clone()] {
        std::fs::File::options().append(true).open(&path).unwrap().set_modified(earlier).unwrap();
    }
    (root, folder, netlist, copy)
}

fn touch(path: &Path) {
    std::fs::File::options().append(true).open(path).unwrap().set_modified(SystemTime::now() + Duration::from_secs(60)).unwrap();
}

#[test]
fn a_kept_run_passes_only_with_its_own_deck_points_and_netlist() {
    let (_root, folder, netlist, copy) = kept_case("kept_run_good");
    kept_run(&folder, "deck\n", &[test_point()], &netlist, &copy).unwrap();

    // another deck or other points
    let error = kept_run(&folder, "deck at other steps\n", &[test_point()], &netlist, &copy).unwrap_err();
    assert!(format!("{error:#}").contains("char.sp is not the deck"), "{error:#}");
    let other = Point { step_ns: 0.001, ..test_point() };
    assert!(kept_run(&folder, "deck\n", &[other], &netlist, &copy).is_err());
    assert!(kept_run(&folder, "deck\n", &[], &netlist, &copy).is_err());

    // a netlist whose copy make has not made yet
    std::fs::write(&netlist, ".subckt cell A Y VDD VSS\nc1 Y VSS 1f\n.ends\n").unwrap();
    assert!(kept_run(&folder, "deck\n", &[test_point()], &netlist, &copy).is_err());
}

#[test]
fn a_log_older_than_its_deck_or_netlist_fails() {
    for newer in ["char.sp", "copy"] {
        let (_root, folder, netlist, copy) = kept_case("kept_run_stale");
        touch(&if newer == "copy" { copy.clone() } else { folder.join(newer) });
        let error = kept_run(&folder, "deck\n", &[test_point()], &netlist, &copy).unwrap_err();
        assert!(format!("{error:#}").contains("is older than"), "{newer}: {error:#}");
    }
}

#[test]
fn a_missing_or_garbled_kept_run_fails() {
    for (file, text) in [("run.log", None), ("char.sp", None), ("points.json", None), ("points.json", Some("[{\"slew_ns\": 0.0966}]"))] {
        let (_root, folder, netlist, copy) = kept_case("kept_run_broken");
        match text {
            None => std::fs::remove_file(folder.join(file)).unwrap(),
            Some(text) => std::fs::write(folder.join(file), text).unwrap(),
        }
        let error = kept_run(&folder, "deck\n", &[test_point()], &netlist, &copy).unwrap_err();
        assert!(format!("{error:#}").contains(file), "{file}: {error:#}");
    }
    let (_root, folder, netlist, copy) = kept_case("kept_run_no_copy");
    std::fs::remove_file(&copy).unwrap();
    assert!(kept_run(&folder, "deck\n", &[test_point()], &netlist, &copy).is_err());
}

fn readings(log: &Path, points: &[Point], waveform: &Waveform, function: &hfo::char::Function, vdd: f64) -> Vec<Reading> {
    let log = read_log(log, CELL, TYPICAL_CORNER, points, waveform).unwrap();
    points
        .iter()
        .zip(&log.points)
        .map(|(point, raw)| reading(*raw, figures(raw, point, waveform, function, vdd, log.leakage_low, log.leakage_high).unwrap()))
        .collect()
}

/// hfo_inv_3's whole typical grid as make ran it at the chosen steps against the same grid at
/// 1 ps, which takes about a minute on one core.
#[test]
fn the_chosen_steps_hold_a_whole_grid_to_a_1_ps_run() {
    let build = Path::new("build");
    let netlist = hfo::paths::extracted(build, CELL);
    let limit_path = hfo::paths::limit_folder(build, CELL).join("limit.json");
    assert!(netlist.is_file(), "{} is missing; run make first", netlist.display());
    let limit: Limit = load_json(&limit_path, "a limit result").unwrap();
    let corner = corner(TYPICAL_CORNER).unwrap();
    let plan = hfo::plan::Plan::load(Path::new("cells/plan.toml")).unwrap();
    let function = parse_function(&plan.cell.iter().find(|cell| cell.name == CELL).unwrap().function).unwrap();
    let waveform = Waveform::load(Path::new(TABLE)).unwrap();

    let (_, _, chosen) = grid_points(limit.max_capacitance_pf);
    let finest: Vec<Point> = chosen.iter().map(|point| Point { step_ns: 0.001, ..point.clone() }).collect();
    assert!(chosen.iter().any(|point| point.step_ns > 0.001), "the chosen steps are all 1 ps");

    // the chosen steps: make's own run
    let kept = hfo::paths::char_folder(build, TYPICAL_CORNER, CELL);
    let deck = hfo::char::deck::write(CELL, &function, corner, &netlist, &hfo::paths::deck_include(CELL), &waveform, &chosen).unwrap();
    let copy = build.join("char").join("netlists").join(format!("{CELL}.spice"));
    kept_run(&kept, &deck, &chosen, &netlist, &copy).unwrap();

    // 1 ps
    let run = build.join("time_step").join("finest");
    let _ = std::fs::remove_dir_all(&run);
    std::fs::create_dir_all(&run).unwrap();
    let include = std::fs::canonicalize(&netlist).unwrap();
    let deck = hfo::char::deck::write(CELL, &function, corner, &netlist, &include.display().to_string(), &waveform, &finest).unwrap();
    std::fs::write(run.join("char.sp"), deck).unwrap();
    let time = ngspice(&run).unwrap();

    let reference = readings(&run.join("run.log"), &finest, &waveform, &function, corner.vdd);
    let ours = readings(&kept.join("run.log"), &chosen, &waveform, &function, corner.vdd);
    let worst = worst_difference(&reference, &ours, function.inverting, corner.vdd).unwrap();
    println!("{CELL} at {TYPICAL_CORNER}: 1 ps run {:.1} s; worst {worst:?}", time.as_secs_f64());
    assert!(worst.share_of_allowed <= 1.0, "point {} ({:?}): {} is {} at 1 ps and {} at the chosen step", worst.point, chosen[worst.point], worst.figure, worst.reference, worst.run);
}
