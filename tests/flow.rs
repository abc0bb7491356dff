//! The committed views as the ORFS flow's tools read them: ABC, Yosys, OpenROAD and the make fragment.

mod common;

use common::abc::{abc_library, abc_summary, kit_liberty, AbcExpectation};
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

fn abc_expectation(corner: &str) -> AbcExpectation {
    common::abc::expectation(corner, &ours(corner), drawn_cells())
}

#[test]
fn abc_reads_each_committed_liberty_merged_with_the_platforms() {
    for corner in hfo::char::corners().unwrap() {
        let corner = corner.name.as_str();
        let expected = abc_expectation(corner);
        let (success, text) = abc_library(&[kit_liberty(corner), ours(corner)]);
        println!("{text}");
        assert!(success, "yosys-abc failed on {corner}");
        assert_eq!(expected.misfits(&text), Vec::<String>::new(), "{corner}");
    }
}

#[test]
fn abc_judge_refuses_our_liberty_alone() {
    let expected = abc_expectation("typ_1p20V_25C");
    let (_, text) = abc_library(&[ours("typ_1p20V_25C")]);
    let misfits = expected.misfits(&text);
    assert!(misfits.iter().any(|misfit| misfit.contains("Library with only 2 cell classes cannot be used.")), "{misfits:?}");
    assert!(misfits.iter().any(|misfit| misfit.starts_with("no line starting")), "{misfits:?}");
}

#[test]
fn abc_judge_refuses_a_summary_one_cell_or_class_off() {
    let corner = "typ_1p20V_25C";
    let expected = abc_expectation(corner);
    let (_, text) = abc_library(&[kit_liberty(corner), ours(corner)]);
    assert!(expected.misfits(&text).is_empty(), "{:?}", expected.misfits(&text));
    let summary = text.lines().find(|line| line.starts_with(&expected.summary)).unwrap().to_string();
    let (cells, classes) = abc_summary(&summary).unwrap();
    for (other_cells, other_classes) in [(cells - 1, classes), (cells + 1, classes), (cells, classes - 1), (cells, classes + 1)] {
        let changed = summary
            .replace(&format!("merged_lib_size_{cells}\""), &format!("merged_lib_size_{other_cells}\""))
            .replace(&format!("has {cells} cells in {classes} classes"), &format!("has {other_cells} cells in {other_classes} classes"));
        let misfits = expected.misfits(&text.replace(&summary, &changed));
        assert!(!misfits.is_empty(), "{changed}");
    }
}

#[test]
fn abc_judge_refuses_a_dropped_cell_and_a_missing_or_cut_liberty() {
    let corner = "typ_1p20V_25C";
    let expected = abc_expectation(corner);
    let (_, text) = abc_library(&[kit_liberty(corner), ours(corner)]);
    let dropped: String = text.lines().filter(|line| !line.contains(" hfo_buf_6 ")).map(|line| format!("{line}\n")).collect();
    assert!(expected.misfits(&dropped).iter().any(|misfit| misfit == "hfo_buf_6 in no class"));

    let folder = tempfile::tempdir().unwrap();
    let missing = folder.path().join("hfo_stdcell_typ_1p20V_25C.lib");
    let (success, text) = abc_library(&[kit_liberty(corner), missing.clone()]);
    assert!(!success || !expected.misfits(&text).is_empty(), "{text}");

    let whole = std::fs::read_to_string(ours(corner)).unwrap();
    std::fs::write(&missing, &whole[..whole.len() / 2]).unwrap();
    let (success, text) = abc_library(&[kit_liberty(corner), missing]);
    assert!(!success || !expected.misfits(&text).is_empty(), "{text}");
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

/// Cell names of one `report_equiv_cells -match_cell_footprint` table, after its heading line for `cell`.
fn equivalents(report: &str, cell: &str) -> Vec<String> {
    equivalents_under(report, &format!("equivalent to {cell} with matching cell_footprint:"), cell)
}

fn equivalents_under(report: &str, heading: &str, cell: &str) -> Vec<String> {
    let start = report.find(heading).unwrap_or_else(|| panic!("no equivalents of {cell} in:\n{report}"));
    report[start..]
        .lines()
        .skip(5)
        .take_while(|line| !line.starts_with('-'))
        .map(|line| line.split_whitespace().next().unwrap().to_string())
        .collect()
}

/// The kit's and our LEF and typical Liberty as OpenROAD reads them in a design's flow.
fn openroad_libraries() -> String {
    let mut script = format!("read_lef {}\nread_lef {}\n", platform().join("lef/sg13g2_tech.lef").display(), platform().join("lef/sg13g2_stdcell.lef").display());
    for cell in drawn_cells() {
        script += &format!("read_lef {}\n", root().join("lef").join(format!("{cell}.lef")).display());
    }
    script += &format!("read_liberty {}\nread_liberty {}\n", platform().join("lib/sg13g2_stdcell_typ_1p20V_25C.lib").display(), ours("typ_1p20V_25C").display());
    script
}

/// OpenROAD's `report_equiv_cells` with `option` for each of our drawn cells.
fn equivalents_report(option: &str) -> String {
    let folder = tempfile::tempdir().unwrap();
    let mut script = openroad_libraries();
    script += &format!("read_verilog {}\nlink_design top\n", root().join("tests/cases/flow/top.v").display());
    for cell in ["hfo_inv_3", "hfo_buf_6", "hfo_invhs_4", "hfo_clkbuf_6"] {
        script += &format!("report_equiv_cells {option} [get_lib_cells */{cell}]\n");
    }
    std::fs::write(folder.path().join("swap.tcl"), script).unwrap();
    let (success, text) = tool("openroad", &["-no_init", "-no_splash", "-exit", "swap.tcl"], folder.path());
    println!("{text}");
    assert!(success, "openroad failed");
    assert!(error_lines(&text).is_empty(), "{:?}", error_lines(&text));
    text
}

#[test]
fn the_resizer_can_swap_our_plain_drives_with_the_kits() {
    let config = std::fs::read_to_string(platform().join("config.mk")).unwrap();
    assert!(config.lines().any(|line| line.split_whitespace().collect::<Vec<_>>() == ["export", "MATCH_CELL_FOOTPRINT", "=", "1"]));

    let text = equivalents_report("-match_cell_footprint");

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

/// The stages a variable of ORFS's variables.yaml is kept for.
fn stages_of(variables: &str, name: &str) -> Vec<String> {
    let start = variables.find(&format!("\n{name}:\n")).unwrap_or_else(|| panic!("no {name} in variables.yaml"));
    let entry: Vec<&str> = variables[start + 1..].lines().skip(1).take_while(|line| line.starts_with(' ')).collect();
    let at = entry.iter().position(|line| line.trim() == "stages:").unwrap_or_else(|| panic!("{name} has no stages in variables.yaml"));
    entry[at + 1..].iter().map_while(|line| line.trim().strip_prefix("- ")).map(str::to_string).collect()
}

fn flow_script_path(name: &str) -> PathBuf {
    flow_home().join("scripts").join(name)
}

fn flow_script(name: &str) -> String {
    let path = flow_script_path(name);
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

#[test]
fn global_routing_repairs_without_the_footprint_rule() {
    let variables = flow_script("variables.yaml");
    assert_eq!(stages_of(&variables, "MATCH_CELL_FOOTPRINT"), ["floorplan", "place", "cts", "route"]);
    let global_route = flow_script("global_route.tcl");
    assert!(global_route.contains("erase_non_stage_variables grt"), "global_route.tcl");
    assert!(global_route.contains("repair_design_helper") && global_route.contains("repair_timing_helper"), "global_route.tcl");
    assert!(global_route.contains("set_dont_use $::env(DONT_USE_CELLS)"), "global_route.tcl");
    let util = flow_script("util.tcl");
    assert_eq!(util.matches("append_env_var additional_args MATCH_CELL_FOOTPRINT -match_cell_footprint 0").count(), 3, "util.tcl");

    let text = equivalents_report("");
    let buffers = equivalents_under(&text, "equivalent to hfo_buf_6:", "hfo_buf_6");
    for other in ["hfo_clkbuf_6", "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1", "sg13g2_buf_4"] {
        assert!(buffers.iter().any(|name| name == other), "{other} not among {buffers:?}");
    }
    let inverters = equivalents_under(&text, "equivalent to hfo_inv_3:", "hfo_inv_3");
    assert!(inverters.iter().any(|name| name == "hfo_invhs_4"), "{inverters:?}");
}

#[test]
#[ignore = "listed miss: with the Liberty characterised behind the driver waveform, ABC maps the data buffer it gave hfo_clkbuf_6 to sg13g2_buf_4 instead, so this gcd run no longer shows the hazard"]
fn abc_maps_a_data_buffer_of_gcd_to_our_clock_buffer() {
    let global_place = flow_script("global_place.tcl");
    assert!(global_place.contains("if { $::env(GPL_TIMING_DRIVEN) } {\n  remove_buffers\n}"), "global_place.tcl");

    let folder = tempfile::tempdir().unwrap();
    std::fs::write(folder.path().join("abc.constr"), "set_driving_cell sg13g2_buf_4\nset_load 6.0\n").unwrap();
    let kit = platform().join("lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    let libraries = format!("-liberty {} -liberty {}", kit.display(), ours("typ_1p20V_25C").display());
    let script = format!(
        "read_verilog {}; synth -top gcd -flatten; dfflibmap -liberty {}; abc -script {} {libraries} -dont_use hfo_invhs_4 -constr abc.constr -D 2800; opt_clean; tee -o stat.txt stat {libraries}",
        flow_home().join("designs/src/gcd/gcd.v").display(),
        kit.display(),
        flow_script_path("abc_speed.script").display(),
    );
    let (success, text) = tool("yosys", &["-q", "-p", &script], folder.path());
    assert!(success, "yosys failed:\n{text}");
    let stat = std::fs::read_to_string(folder.path().join("stat.txt")).unwrap();
    let count = |cell: &str| -> usize {
        stat.lines().find(|line| line.split_whitespace().last() == Some(cell)).map_or(0, |line| line.split_whitespace().next().unwrap().parse().unwrap())
    };
    assert!(count("hfo_clkbuf_6") > 0, "{stat}");
    assert_eq!(count("hfo_invhs_4"), 0, "{stat}");
}

#[test]
fn cts_takes_hfo_inv_3_as_a_dummy_load_with_a_kit_buffer_list() {
    let folder = tempfile::tempdir().unwrap();
    let registers = 97;
    let mut verilog = format!("module top (input clk, input rst, input [{0}:0] d, output [{0}:0] q);\n", registers - 1);
    for i in 0..registers {
        verilog += &format!("  sg13g2_dfrbp_1 r{i} (.CLK(clk), .RESET_B(rst), .D(d[{i}]), .Q(q[{i}]), .Q_N());\n");
    }
    verilog += "endmodule\n";
    std::fs::write(folder.path().join("registers.v"), verilog).unwrap();
    let mut script = openroad_libraries();
    script += "read_verilog registers.v\nlink_design top\ncreate_clock -period 2 [get_ports clk]\n";
    script += "initialize_floorplan -utilization 20 -aspect_ratio 1 -core_space 5 -site CoreSite\nmake_tracks\n";
    script += "place_pins -hor_layers Metal3 -ver_layers Metal2\nglobal_placement -density 0.3\ndetailed_placement\n";
    script += &format!("source {}\nset_dont_use hfo_invhs_4\n", platform().join("setRC.tcl").display());
    script += "set_debug_level CTS \"dummy load\" 1\nclock_tree_synthesis -buf_list sg13g2_buf_4 -sink_clustering_enable\n";
    std::fs::write(folder.path().join("cts.tcl"), script).unwrap();
    let (success, text) = tool("openroad", &["-no_init", "-no_splash", "-threads", "1", "-exit", "cts.tcl"], folder.path());
    assert!(success, "openroad failed:\n{text}");
    let candidates: Vec<&str> = text
        .lines()
        .filter_map(|line| line.strip_prefix("[DEBUG CTS-dummy load]   "))
        .filter_map(|line| line.split_once(" is a dummy cell candidate ").map(|(name, _)| name))
        .collect();
    assert!(!candidates.is_empty(), "CTS listed no dummy-load candidates:\n{text}");
    assert!(candidates.contains(&"hfo_inv_3"), "{candidates:?}");
    assert!(candidates.contains(&"sg13g2_buf_4"), "{candidates:?}");
    for other in ["hfo_invhs_4", "hfo_clkbuf_6", "hfo_buf_6"] {
        assert!(!candidates.contains(&other), "{other} in {candidates:?}");
    }
}

/// A design's config.mk holding only the fragment, as ORFS's own Makefile reads it.
fn fragment_values(variables: &[&str], overrides: &[&str]) -> (bool, String) {
    fragment_values_included(1, variables, overrides)
}

fn fragment_values_included(includes: usize, variables: &[&str], overrides: &[&str]) -> (bool, String) {
    let folder = tempfile::tempdir().unwrap();
    let config = folder.path().join("config.mk");
    let include = format!("include {}\n", root().join("flow/hfo.mk").display());
    std::fs::write(&config, format!("export PLATFORM = ihp-sg13g2\nexport DESIGN_NAME = gcd\n{}", include.repeat(includes))).unwrap();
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
    let sums = root().join("build/gds").join(GDS_SUMS);
    let mut listed = std::fs::read_to_string(&sums).unwrap_or_else(|_| panic!("no {}; run make library", sums.display()));
    listed += &gds_sum_line(&views.path().join("gds/hfo_inv_9.gds"));
    std::fs::write(views.path().join("gds").join(GDS_SUMS), listed).unwrap();
    views
}

/// The checksum list that `make cells` writes beside the GDS, in the form of `sha256sum`.
const GDS_SUMS: &str = "hfo_gds.sha256";

fn gds_sum_line(gds: &std::path::Path) -> String {
    use sha2::{Digest, Sha256};
    let digest = Sha256::digest(std::fs::read(gds).unwrap());
    let hex: String = digest.iter().map(|byte| format!("{byte:02x}")).collect();
    format!("{hex}  {}\n", gds.file_name().unwrap().to_str().unwrap())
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

#[test]
fn the_fragment_changes_nothing_when_included_twice() {
    let names = ["HFO_CELLS", "ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_LIBS", "TYP_LIB_FILES", "DONT_USE_CELLS", "CTS_BUF_LIST"];
    let (success, once) = fragment_values_included(1, &names, &[]);
    assert!(success, "{once}");
    let (success, twice) = fragment_values_included(2, &names, &[]);
    assert!(success, "{twice}");
    for name in names {
        assert_eq!(value_of(&twice, name), value_of(&once, name), "{name}");
    }
    let gds = value_of(&twice, "ADDITIONAL_GDS");
    assert_eq!(gds.split_whitespace().count(), drawn_cells().len(), "{gds}");
}

#[test]
fn the_fragment_names_hfo_root_when_it_holds_no_library() {
    let folder = tempfile::tempdir().unwrap();
    let wrong = folder.path().join("nokit");
    let setting = format!("HFO_ROOT={}", wrong.display());
    for cells in [None, Some("HFO_CELLS=hfo_inv_3")] {
        let overrides: Vec<&str> = [Some(setting.as_str()), cells].into_iter().flatten().collect();
        let (success, text) = fragment_values(&["ADDITIONAL_LEFS"], &overrides);
        assert!(!success, "{cells:?}: {text}");
        assert!(text.contains("HFO_ROOT") && text.contains(&wrong.display().to_string()) && text.contains("make library"), "{cells:?}: {text}");
    }
}

#[test]
fn the_clock_buffers_come_from_the_drawn_clock_cells() {
    let (success, text) = fragment_values(&["CTS_BUF_LIST"], &[]);
    assert!(success, "{text}");
    assert_eq!(value_of(&text, "CTS_BUF_LIST"), "hfo_clkbuf_6");

    let (success, text) = fragment_values(&["CTS_BUF_LIST"], &["HFO_CELLS=hfo_inv_3"]);
    assert!(success, "{text}");
    assert_eq!(value_of(&text, "CTS_BUF_LIST").trim(), "");

    let (success, text) = fragment_values(&["CTS_BUF_LIST"], &["HFO_CELLS=hfo_clkbuf_6 hfo_inv_3"]);
    assert!(success, "{text}");
    assert_eq!(value_of(&text, "CTS_BUF_LIST"), "hfo_clkbuf_6");
}

#[test]
fn a_stated_clock_list_may_name_kit_cells_and_drawn_ones() {
    for (cells, list) in [
        ("HFO_CELLS=hfo_inv_3", "sg13g2_buf_4"),
        ("HFO_CELLS=hfo_inv_3 hfo_clkbuf_6", "sg13g2_buf_4 hfo_clkbuf_6"),
        ("HFO_CELLS=hfo_inv_3 hfo_clkbuf_6", "hfo_clkbuf_6 sg13g2_buf_4"),
    ] {
        let setting = format!("CTS_BUF_LIST={list}");
        let (success, text) = fragment_values(&["CTS_BUF_LIST"], &[cells, &setting]);
        assert!(success, "{cells} {list}: {text}");
        assert_eq!(value_of(&text, "CTS_BUF_LIST"), list);
    }
}

#[test]
fn a_stated_clock_list_stops_on_an_hfo_cell_outside_hfo_cells() {
    for list in ["hfo_clkbuf_6", "sg13g2_buf_4 hfo_clkbuf_6", "hfo_clkbuf_6 sg13g2_buf_4", "hfo_clkbuf_"] {
        let setting = format!("CTS_BUF_LIST={list}");
        let (success, text) = fragment_values(&["CTS_BUF_LIST"], &["HFO_CELLS=hfo_inv_3", &setting]);
        assert!(!success, "{list}: {text}");
        let named = list.split_whitespace().find(|name| name.starts_with("hfo_")).unwrap();
        assert!(text.contains("CTS_BUF_LIST") && text.contains(named) && text.contains("HFO_CELLS (hfo_inv_3)"), "{list}: {text}");
    }
}

#[test]
fn the_fragment_stops_on_a_gds_that_make_cells_did_not_draw() {
    let other = drawn_cells()[1].clone();
    let damages: [(&str, &dyn Fn(&std::path::Path)); 7] = [
        ("hfo_inv_9.gds is empty", &|gds| std::fs::write(gds.join("hfo_inv_9.gds"), "").unwrap()),
        ("hfo_inv_9.gds differs from its checksum", &|gds| {
            let whole = std::fs::read(gds.join("hfo_inv_9.gds")).unwrap();
            std::fs::write(gds.join("hfo_inv_9.gds"), &whole[..whole.len() - 1]).unwrap();
        }),
        ("hfo_inv_9.gds differs from its checksum", &|gds| {
            std::fs::copy(gds.join(format!("{other}.gds")), gds.join("hfo_inv_9.gds")).unwrap();
        }),
        ("hfo_inv_9.gds is not listed", &|gds| {
            let listed = std::fs::read_to_string(gds.join(GDS_SUMS)).unwrap();
            let kept: String = listed.lines().filter(|line| !line.ends_with(" hfo_inv_9.gds")).map(|line| format!("{line}\n")).collect();
            std::fs::write(gds.join(GDS_SUMS), kept).unwrap();
        }),
        ("hfo_gds.sha256 is missing or empty", &|gds| std::fs::remove_file(gds.join(GDS_SUMS)).unwrap()),
        ("hfo_gds.sha256 is missing or empty", &|gds| std::fs::write(gds.join(GDS_SUMS), "").unwrap()),
        ("hfo_gds.sha256 holds a line other than a checksum and a GDS name", &|gds| {
            let listed = std::fs::read_to_string(gds.join(GDS_SUMS)).unwrap();
            std::fs::write(gds.join(GDS_SUMS), listed.replacen("  ", " ", 1)).unwrap();
        }),
    ];
    for (message, damage) in damages {
        let views = views_with_a_fifth_cell();
        let gds = views.path().join("gds");
        damage(&gds);
        let setting = format!("HFO_VIEWS={}", views.path().display());
        let (success, text) = fragment_values(&["ADDITIONAL_GDS"], &[&setting]);
        assert!(!success, "{message}: {text}");
        assert!(text.contains(&gds.display().to_string()) && text.contains(message) && text.contains("make library"), "{message}: {text}");
    }
}

#[test]
fn the_fragment_checks_only_the_stated_cells_gds() {
    let views = views_with_a_fifth_cell();
    std::fs::write(views.path().join("gds/hfo_inv_9.gds"), "").unwrap();
    let setting = format!("HFO_VIEWS={}", views.path().display());
    let cells = format!("HFO_CELLS={}", drawn_cells().join(" "));
    let (success, text) = fragment_values(&["ADDITIONAL_GDS"], &[&setting, &cells]);
    assert!(success, "{text}");
}
