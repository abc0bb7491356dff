// every test crate takes what it needs of these
#![allow(dead_code)]

pub mod abc;

use hfo::cdl::{parse, Subckt};
use hfo::decode::{Placement, StageSpans};
use hfo::geom::CellLayout;
use hfo::model::{emit, ModelMeta};
use hfo::template::Template;
use std::path::Path;

/// A build folder holding the Liberty cases' stand-in tables and drawing reports.
pub fn liberty_build() -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    copy_folder(&Path::new("tests/cases/liberty/good"), folder.path());
    folder
}

/// The committed template, whose kit drives give the footprints and the neighbours' max_capacitance.
pub const TEMPLATE: &str = "tech/sg13g2_template.toml";

pub fn copy_folder(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_folder(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), &target).unwrap();
        }
    }
}

/// Runs a tool with the output of both streams; a missing tool fails the test.
pub fn tool(program: &str, args: &[&str], folder: &Path) -> (bool, String) {
    let output = std::process::Command::new(program)
        .args(args)
        .current_dir(folder)
        .output()
        .unwrap_or_else(|error| panic!("cannot run {program}: {error}"));
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

pub fn template() -> Template {
    Template::load(Path::new("tech/sg13g2_template.toml")).unwrap()
}

pub const INV_3_CDL: &str = ".SUBCKT hfo_inv_3 Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=2.22u l=130.00n ng=3\nMP0 Y A VDD VDD sg13_lv_pmos m=1 w=3.36u l=130.00n ng=3\n.ENDS\n";

pub fn inv_3() -> Subckt {
    parse(INV_3_CDL).unwrap().remove(0)
}

/// hfo_inv_3 placed by hand: drains in the shared gap between fingers 0 and 1, and right of finger 2.
pub fn hand_placed_inv_3(template: &Template) -> (CellLayout, ModelMeta) {
    let emitted = emit(template, &inv_3()).unwrap();
    let placement = Placement {
        width_sites: 5,
        width_bound: 5,
        gate_x: vec![450, 960, 1470],
        pmos_present: vec![true; 3],
        nmos_present: vec![true; 3],
        pmos_drain_left: vec![false, true, false],
        nmos_drain_left: vec![false, true, false],
        pmos_shared: vec![true, true],
        nmos_shared: vec![true, true],
        nmos_top: 1440,
        pmos_bottom: 2060,
        lower_bar_y: 1200,
        stages: vec![StageSpans { lower: (630, 2300), upper: (630, 2300), gate: (90, 1800), spine: (450, 1600), join_x: 2000 }],
    };
    (hfo::draw::layout(template, &emitted.meta, &placement).unwrap(), emitted.meta)
}
