//! The committed views as the ORFS flow's tools read them: ABC, Yosys, OpenROAD and the make fragment.

mod common;

use common::tool;
use std::path::PathBuf;

fn flow_home() -> PathBuf {
    PathBuf::from(std::env::var_os("FLOW_HOME").expect("FLOW_HOME must name the ORFS flow directory"))
}

fn platform() -> PathBuf {
    flow_home().join("platforms/ihp-sg13g2")
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn ours(corner: &str) -> PathBuf {
    root().join("lib").join(format!("hfo_stdcell_{corner}.lib"))
}

fn drawn_cells() -> Vec<String> {
    hfo::plan::Plan::load(&root().join("cells/plan.toml")).unwrap().drawn().map(|cell| cell.name.clone()).collect()
}

fn error_lines(text: &str) -> Vec<&str> {
    text.lines().filter(|line| line.to_lowercase().contains("error")).collect()
}

#[test]
fn abc_reads_both_committed_liberty_files() {
    let folder = tempfile::tempdir().unwrap();
    for corner in hfo::char::corners().unwrap() {
        let corner = corner.name.as_str();
        let (success, text) = tool("yosys-abc", &["-c", &format!("read_lib -v {}", ours(corner).display())], folder.path());
        println!("{text}");
        assert!(success, "yosys-abc read_lib failed on {corner}");
        assert!(error_lines(&text).is_empty(), "{:?}", error_lines(&text));
    }
}

#[test]
fn yosys_maps_a_design_with_abc_over_the_kit_and_ours() {
    let folder = tempfile::tempdir().unwrap();
    let kit = platform().join("lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    let libraries = format!("-liberty {} -liberty {}", kit.display(), ours("typ_1p20V_25C").display());
    let script = format!(
        "read_verilog {}; synth -top small; abc {libraries}; opt_clean; stat {libraries}",
        root().join("tests/cases/flow/small.v").display()
    );
    let (success, text) = tool("yosys", &["-p", &script], folder.path());
    println!("{text}");
    assert!(success, "yosys failed");
    assert!(error_lines(&text).is_empty(), "{:?}", error_lines(&text));
    assert!(text.contains("Chip area for module '\\small'"), "no area, so stat did not see mapped cells");
}

/// Cell names of one `report_equiv_cells` table, after its heading line for `cell`.
fn equivalents(report: &str, cell: &str) -> Vec<String> {
    let heading = format!("equivalent to {cell} with matching cell_footprint:");
    let start = report.find(&heading).unwrap_or_else(|| panic!("no equivalents of {cell} in:\n{report}"));
    report[start..]
        .lines()
        .skip(5)
        .take_while(|line| !line.starts_with('-'))
        .map(|line| line.split_whitespace().next().unwrap().to_string())
        .collect()
}

#[test]
fn the_resizer_can_swap_our_plain_drives_with_the_kits() {
    let config = std::fs::read_to_string(platform().join("config.mk")).unwrap();
    assert!(config.lines().any(|line| line.split_whitespace().collect::<Vec<_>>() == ["export", "MATCH_CELL_FOOTPRINT", "=", "1"]));

    let folder = tempfile::tempdir().unwrap();
    let mut script = format!("read_lef {}\nread_lef {}\n", platform().join("lef/sg13g2_tech.lef").display(), platform().join("lef/sg13g2_stdcell.lef").display());
    for cell in drawn_cells() {
        script += &format!("read_lef {}\n", root().join("lef").join(format!("{cell}.lef")).display());
    }
    script += &format!("read_liberty {}\nread_liberty {}\n", platform().join("lib/sg13g2_stdcell_typ_1p20V_25C.lib").display(), ours("typ_1p20V_25C").display());
    script += &format!("read_verilog {}\nlink_design top\n", root().join("tests/cases/flow/top.v").display());
    for cell in ["hfo_inv_3", "hfo_buf_6", "hfo_invhs_4", "hfo_clkbuf_6"] {
        script += &format!("report_equiv_cells -match_cell_footprint [get_lib_cells */{cell}]\n");
    }
    std::fs::write(folder.path().join("swap.tcl"), script).unwrap();
    let (success, text) = tool("openroad", &["-no_init", "-no_splash", "-exit", "swap.tcl"], folder.path());
    println!("{text}");
    assert!(success, "openroad failed");
    assert!(error_lines(&text).is_empty(), "{:?}", error_lines(&text));

    let inverters = equivalents(&text, "hfo_inv_3");
    for kit in ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8"] {
        assert!(inverters.iter().any(|name| name == kit), "{kit} not among {inverters:?}");
    }
    assert!(!inverters.iter().any(|name| name == "hfo_invhs_4"), "{inverters:?}");
    let buffers = equivalents(&text, "hfo_buf_6");
    for kit in ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8"] {
        assert!(buffers.iter().any(|name| name == kit), "{kit} not among {buffers:?}");
    }
    assert!(!buffers.iter().any(|name| name == "hfo_clkbuf_6"), "{buffers:?}");
    assert_eq!(equivalents(&text, "hfo_invhs_4"), ["hfo_invhs_4"]);
    assert_eq!(equivalents(&text, "hfo_clkbuf_6"), ["hfo_clkbuf_6"]);
}

/// A design's config.mk holding only the fragment, as ORFS's own Makefile reads it.
fn fragment_values(variables: &[&str], overrides: &[&str]) -> (bool, String) {
    let folder = tempfile::tempdir().unwrap();
    let config = folder.path().join("config.mk");
    std::fs::write(
        &config,
        format!("export PLATFORM = ihp-sg13g2\nexport DESIGN_NAME = gcd\ninclude {}\n", root().join("flow/hfo.mk").display()),
    )
    .unwrap();
    let mut args = vec!["-C".to_string(), flow_home().display().to_string(), format!("DESIGN_CONFIG={}", config.display()), format!("WORK_HOME={}", folder.path().display())];
    args.extend(overrides.iter().map(|word| word.to_string()));
    args.extend(variables.iter().map(|name| format!("print-{name}")));
    let args: Vec<&str> = args.iter().map(String::as_str).collect();
    tool("make", &args, folder.path())
}

fn value_of(text: &str, name: &str) -> String {
    let prefix = format!("{name}: ");
    text.lines().find_map(|line| line.strip_prefix(&prefix)).unwrap_or_else(|| panic!("no {name} in {text}")).to_string()
}

#[test]
fn the_fragment_adds_every_drawn_cell() {
    let (success, text) = fragment_values(&["ADDITIONAL_LEFS", "ADDITIONAL_GDS", "TYP_LIB_FILES", "DONT_USE_CELLS", "CTS_BUF_LIST"], &[]);
    println!("{text}");
    assert!(success, "make failed; the views are built by `make library`");
    for cell in drawn_cells() {
        assert!(value_of(&text, "ADDITIONAL_LEFS").contains(&format!("/build/lef/{cell}.lef")), "{cell}");
        assert!(value_of(&text, "ADDITIONAL_GDS").contains(&format!("/build/gds/{cell}.gds")), "{cell}");
    }
    assert!(value_of(&text, "TYP_LIB_FILES").contains("/build/lib/hfo_stdcell_typ_1p20V_25C.lib"));
    assert!(!value_of(&text, "TYP_LIB_FILES").contains("slow_1p08V_25C"));
    let dont_use: Vec<String> = value_of(&text, "DONT_USE_CELLS").split_whitespace().map(str::to_string).collect();
    assert!(dont_use.iter().any(|name| name == "hfo_invhs_4"));
    assert!(!dont_use.iter().any(|name| name == "hfo_inv_3" || name == "hfo_buf_6"));
    assert!(!value_of(&text, "CTS_BUF_LIST").is_empty());
}

/// A views folder laid out as build/ with every drawn cell and a fifth one, hfo_inv_9, copied
/// from the first.
fn views_with_a_fifth_cell() -> tempfile::TempDir {
    let views = tempfile::tempdir().unwrap();
    let first = drawn_cells()[0].clone();
    for (kind, extension) in [("gds", "gds"), ("lef", "lef")] {
        std::fs::create_dir_all(views.path().join(kind)).unwrap();
        for cell in drawn_cells().iter().chain([&"hfo_inv_9".to_string()]) {
            let from = root().join("build").join(kind).join(format!("{}.{extension}", if cell == "hfo_inv_9" { &first } else { cell }));
            std::fs::copy(&from, views.path().join(kind).join(format!("{cell}.{extension}"))).unwrap_or_else(|_| panic!("no {}; run make library", from.display()));
        }
    }
    std::fs::create_dir_all(views.path().join("lib")).unwrap();
    std::fs::copy(root().join("build/lib/hfo_stdcell_typ_1p20V_25C.lib"), views.path().join("lib/hfo_stdcell_typ_1p20V_25C.lib")).unwrap();
    views
}

#[test]
fn the_fragment_takes_a_fifth_drawn_cell_from_the_views() {
    let views = views_with_a_fifth_cell();
    let setting = format!("HFO_VIEWS={}", views.path().display());
    let (success, text) = fragment_values(&["HFO_CELLS", "ADDITIONAL_LEFS", "ADDITIONAL_GDS", "TYP_LIB_FILES"], &[&setting]);
    assert!(success, "{text}");
    let cells: Vec<String> = value_of(&text, "HFO_CELLS").split_whitespace().map(str::to_string).collect();
    assert_eq!(cells.len(), drawn_cells().len() + 1, "{cells:?}");
    for cell in &cells {
        assert!(value_of(&text, "ADDITIONAL_LEFS").contains(&format!("{}/lef/{cell}.lef", views.path().display())), "{cell}");
        assert!(value_of(&text, "ADDITIONAL_GDS").contains(&format!("{}/gds/{cell}.gds", views.path().display())), "{cell}");
    }
    assert!(value_of(&text, "TYP_LIB_FILES").contains(&format!("{}/lib/hfo_stdcell_typ_1p20V_25C.lib", views.path().display())));
}

#[test]
fn the_fragment_stops_on_a_missing_view() {
    for missing in ["gds/hfo_inv_9.gds", "lib/hfo_stdcell_typ_1p20V_25C.lib"] {
        let views = views_with_a_fifth_cell();
        std::fs::remove_file(views.path().join(missing)).unwrap();
        let setting = format!("HFO_VIEWS={}", views.path().display());
        let (success, text) = fragment_values(&["ADDITIONAL_GDS"], &[&setting]);
        assert!(!success, "{missing}: {text}");
        assert!(text.contains(missing) && text.contains("make library"), "{text}");
    }
}

#[test]
fn the_fragment_stops_on_a_missing_gds() {
    let (success, text) = fragment_values(&["ADDITIONAL_GDS"], &["HFO_CELLS=hfo_inv_3 hfo_nokit_9"]);
    assert!(!success, "{text}");
    assert!(text.contains("hfo_nokit_9.gds") && text.contains("make library"), "{text}");
}

#[test]
fn the_fragment_stops_on_an_empty_views_folder() {
    let views = tempfile::tempdir().unwrap();
    let setting = format!("HFO_VIEWS={}", views.path().display());
    let (success, text) = fragment_values(&["ADDITIONAL_GDS"], &[&setting]);
    assert!(!success, "{text}");
    assert!(text.contains("no hfo_*.lef") && text.contains("make library"), "{text}");
}
