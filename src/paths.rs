//! Where hfo reads and writes its files, in the source tree and the build folder.

use std::path::{Path, PathBuf};

pub const BUILD: &str = "build";

// source tree
pub const PLAN: &str = "cells/plan.toml";

pub fn schematic(cell: &str) -> PathBuf {
    Path::new("cells").join(format!("{cell}.cdl"))
}

// kit template
pub fn template(build: &Path) -> PathBuf {
    build.join("tech").join("sg13g2_template.toml")
}

pub fn template_report(build: &Path) -> PathBuf {
    build.join("template").join("report.txt")
}

/// The template of the default build folder, which every command reads unless told otherwise.
pub fn default_template() -> PathBuf {
    template(Path::new(BUILD))
}

// drawing
pub fn model(build: &Path, cell: &str) -> PathBuf {
    build.join("models").join(format!("{cell}.txt"))
}

pub fn model_meta(build: &Path, cell: &str) -> PathBuf {
    build.join("models").join(format!("{cell}.meta.json"))
}

pub fn solution(build: &Path, cell: &str) -> PathBuf {
    build.join("solutions").join(format!("{cell}.json"))
}

pub fn gds(build: &Path, cell: &str) -> PathBuf {
    build.join("gds").join(format!("{cell}.gds"))
}

pub fn lef(build: &Path, cell: &str) -> PathBuf {
    build.join("lef").join(format!("{cell}.lef"))
}

pub fn report(build: &Path, cell: &str) -> PathBuf {
    build.join("reports").join(format!("{cell}.toml"))
}

// characterisation
pub fn extracted(build: &Path, cell: &str) -> PathBuf {
    build.join("extracted").join(format!("{cell}.spice"))
}

pub fn char_folder(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("char").join(corner).join(cell)
}

pub fn limit_folder(build: &Path, cell: &str) -> PathBuf {
    char_folder(build, "limit", cell)
}

pub fn tables(build: &Path, corner: &str, cell: &str) -> PathBuf {
    char_folder(build, corner, cell).join("tables.json")
}

/// The extracted netlist as a deck includes it from its run folder, three levels below the build folder.
pub fn deck_include(cell: &str) -> String {
    format!("../../../extracted/{cell}.spice")
}

// library views
pub fn library_name(corner: &str) -> String {
    format!("hfo_stdcell_{corner}")
}

pub fn liberty(build: &Path, corner: &str) -> PathBuf {
    build.join("lib").join(format!("{}.lib", library_name(corner)))
}

pub fn verilog_folder(build: &Path) -> PathBuf {
    build.join("verilog")
}

pub fn verilog(folder: &Path, cell: &str) -> PathBuf {
    folder.join(format!("{cell}.v"))
}

// energy bench
pub fn energy_bench(build: &Path) -> PathBuf {
    build.join("energy_check").join("run.log")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_layout_of_the_build_folder() {
        let build = Path::new("build");
        assert_eq!(default_template(), Path::new("build/tech/sg13g2_template.toml"));
        assert_eq!(template_report(build), Path::new("build/template/report.txt"));
        assert_eq!(model_meta(build, "hfo_inv_3"), Path::new("build/models/hfo_inv_3.meta.json"));
        assert_eq!(limit_folder(build, "hfo_inv_3"), Path::new("build/char/limit/hfo_inv_3"));
        assert_eq!(tables(build, "typ_1p20V_25C", "hfo_inv_3"), Path::new("build/char/typ_1p20V_25C/hfo_inv_3/tables.json"));
        assert_eq!(liberty(build, "typ_1p20V_25C"), Path::new("build/lib/hfo_stdcell_typ_1p20V_25C.lib"));
        assert_eq!(verilog(&verilog_folder(build), "hfo_inv_3"), Path::new("build/verilog/hfo_inv_3.v"));
        assert_eq!(energy_bench(build), Path::new("build/energy_check/run.log"));
    }

    #[test]
    fn the_deck_include_climbs_out_of_the_run_folder() {
        assert_eq!(char_folder(Path::new(""), "typ_1p20V_25C", "hfo_inv_3").components().count(), 3);
        assert_eq!(deck_include("hfo_inv_3"), "../../../extracted/hfo_inv_3.spice");
    }
}
