use hfo::report::{above_target, check_area, load, CellReport};
use std::path::Path;

fn report(width_sites: i64, width_bound: i64) -> CellReport {
    CellReport {
        cell: "hfo_inv_3".into(),
        width_sites,
        width_bound,
        area_um2: 9.072,
        smallest_poly_gap_nm: 380,
        poly_gap_rule: "Gat_b".into(),
        gate_area_um2: 0.7254,
        diffusion_area_um2: 1.3392,
    }
}

#[test]
fn one_site_above_the_bound_is_on_target_and_two_are_not() {
    assert!(!above_target(&report(5, 5)));
    assert!(!above_target(&report(6, 5)));
    assert!(above_target(&report(7, 5)));
}

#[test]
fn written_report_reads_back() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("hfo_inv_3.toml");
    std::fs::write(&path, toml::to_string(&report(6, 5)).unwrap()).unwrap();
    assert_eq!(load(&path, "hfo_inv_3").unwrap(), report(6, 5));
    assert!(load(&path, "hfo_buf_6").is_err());
}

#[test]
fn missing_or_garbled_report_fails() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("hfo_inv_3.toml");
    assert!(load(&path, "hfo_inv_3").is_err());

    std::fs::write(&path, "cell = \"hfo_inv_3\"\nwidth_sites = five\n").unwrap();
    assert!(load(&path, "hfo_inv_3").is_err());

    // a section left out, and a bound of zero
    let full = toml::to_string(&report(6, 5)).unwrap();
    let short: String = full.lines().filter(|line| !line.starts_with("gate_area_um2")).map(|line| format!("{line}\n")).collect();
    std::fs::write(&path, short).unwrap();
    assert!(load(&path, "hfo_inv_3").is_err());
    std::fs::write(&path, toml::to_string(&report(6, 0)).unwrap()).unwrap();
    assert!(load(&path, "hfo_inv_3").is_err());
}

fn area_error(report: &CellReport) -> String {
    format!("{:#}", check_area(report, Path::new("build/reports/hfo_inv_3.toml"), 480, 3780).unwrap_err())
}

#[test]
fn the_area_is_the_sites_times_the_site() {
    check_area(&report(5, 5), Path::new("build/reports/hfo_inv_3.toml"), 480, 3780).unwrap();

    // one site off either way, in the area and in the width
    for area in [10.8864, 7.2576] {
        let error = area_error(&CellReport { area_um2: area, ..report(5, 5) });
        assert!(error.contains(&format!("build/reports/hfo_inv_3.toml: area_um2 is {area}, but 5 sites of 480 x 3780 nm make 9.072 um2")), "{error}");
    }
    for sites in [6, 4] {
        let error = area_error(&report(sites, 4));
        assert!(error.contains(&format!("area_um2 is 9.072, but {sites} sites of 480 x 3780 nm")), "{error}");
    }

    // off by rounding either way
    for area in [9.07, 9.0721, 9.072 * (1.0 + 1e-8), 9.072 * (1.0 - 1e-8)] {
        assert!(area_error(&CellReport { area_um2: area, ..report(5, 5) }).contains("make 9.072 um2"), "{area}");
    }
}

#[test]
fn a_nan_zero_or_negative_area_fails() {
    for area in [f64::NAN, f64::INFINITY, 0.0, -9.072] {
        let error = area_error(&CellReport { area_um2: area, ..report(5, 5) });
        assert!(error.contains(&format!("build/reports/hfo_inv_3.toml: area_um2 is {area}, but an area must be finite and positive")), "{error}");
    }

    // TOML reads nan as a number, so the report loads with it.
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("hfo_inv_3.toml");
    std::fs::write(&path, toml::to_string(&report(5, 5)).unwrap().replace("area_um2 = 9.072", "area_um2 = nan")).unwrap();
    let read = load(&path, "hfo_inv_3").unwrap();
    let error = format!("{:#}", check_area(&read, &path, 480, 3780).unwrap_err());
    assert!(error.contains(&format!("{}: area_um2 is NaN", path.display())), "{error}");
}
