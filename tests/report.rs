use hfo::report::{above_target, load, CellReport};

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
