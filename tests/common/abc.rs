//! ABC's whole output for our Liberty merged with the platform's, as a design reads it

use super::tool;
use std::path::{Path, PathBuf};

fn platform_liberty_folder() -> PathBuf {
    let flow_home = std::env::var_os("FLOW_HOME").expect("FLOW_HOME must name the ORFS flow directory");
    PathBuf::from(flow_home).join("platforms/ihp-sg13g2/lib")
}

/// The platform's Liberty of the same process corner and voltage as ours, which a design reads with it.
pub fn kit_liberty(corner: &str) -> PathBuf {
    let stem = corner.split('_').take(2).collect::<Vec<_>>().join("_");
    let prefix = format!("sg13g2_stdcell_{stem}_");
    let folder = platform_liberty_folder();
    let mut found: Vec<PathBuf> = std::fs::read_dir(&folder)
        .unwrap_or_else(|error| panic!("{}: {error}", folder.display()))
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.file_name().unwrap().to_str().unwrap().starts_with(&prefix) && path.extension().is_some_and(|extension| extension == "lib"))
        .collect();
    assert_eq!(found.len(), 1, "{}: no single {prefix}*.lib among {found:?}", folder.display());
    found.remove(0)
}

/// ABC's output for `read_lib` of each file in turn, the later ones merged into the first as
/// Yosys does for a design, and the class table of the result.
pub fn abc_library(files: &[PathBuf]) -> (bool, String) {
    let folder = tempfile::tempdir().unwrap();
    let mut script = String::new();
    for (i, file) in files.iter().enumerate() {
        script += &format!("read_lib {}-v {}; ", if i == 0 { "" } else { "-m " }, file.display());
    }
    script += "print_lib";
    tool("yosys-abc", &["-c", &script], folder.path())
}

/// Cell and class counts of ABC's summary line for one library.
pub fn abc_summary(text: &str) -> Option<(usize, usize)> {
    let line = text.lines().find(|line| line.starts_with("Library \"") && line.contains(" classes."))?;
    let words: Vec<&str> = line.split_whitespace().collect();
    let at = words.iter().position(|word| *word == "has")?;
    match (words.get(at + 2), words.get(at + 3), words.get(at + 5)) {
        (Some(&"cells"), Some(&"in"), Some(&"classes.")) => Some((words[at + 1].parse().ok()?, words[at + 4].parse().ok()?)),
        _ => None,
    }
}

/// What ABC should print for the kit's Liberty merged with ours.
pub struct AbcExpectation {
    kit: String,
    ours: String,
    pub cells: Vec<String>,
    pub summary: String,
}

impl AbcExpectation {
    /// Our cells add no function to the kit's, so the merged library keeps the kit's classes.
    pub fn new(kit_file: &Path, ours_file: &Path, cells: Vec<String>, kit_cells: usize, kit_classes: usize) -> Self {
        let stem = |file: &Path| file.file_stem().unwrap().to_str().unwrap().to_string();
        let total = kit_cells + cells.len();
        Self {
            kit: stem(kit_file),
            ours: stem(ours_file),
            summary: format!("Library \"merged_lib_size_{total}\" has {total} cells in {kit_classes} classes.  Delay estimate is based on "),
            cells,
        }
    }

    fn fits(&self, line: &str) -> bool {
        let kit_cell = |rest: &str, tail: &str| rest.strip_suffix(tail).is_some_and(|name| name.starts_with("sg13g2_") && !name.contains('"'));
        if line.starts_with("======== ABC command line \"") {
            return true;
        }
        if let Some(rest) = line.strip_prefix("Scl_LibertyReadGenlib() skipped ") {
            return ["sequential cell \"", "three-state cell \"", "cell \""].iter().any(|kind| {
                rest.strip_prefix(kind).is_some_and(|rest| kit_cell(rest, "\".") || kit_cell(rest, "\" due to dont_use attribute."))
            });
        }
        if line.starts_with(&format!("Library \"{}\" from \"", self.kit)) {
            return line.contains(" cells (") && line.contains(" skipped: ");
        }
        if line.starts_with("Memory = ") {
            return line.contains(" MB. Time = ");
        }
        if line.starts_with("Updated library ") {
            return line == format!("Updated library \"{}\" with additional {} cells from library \"{}\".", self.kit, self.cells.len(), self.ours);
        }
        if line.starts_with("Library ") {
            return line.starts_with(&self.summary);
        }
        if line.starts_with("Class ") {
            return line.contains(" : Cells = ") && line.contains(" Ins = ") && line.contains(" F = ");
        }
        let mut words = line.split_whitespace();
        match (words.next(), words.next(), words.next()) {
            (Some(index), Some(":"), Some(name)) => {
                index.parse::<usize>().is_ok() && (name.starts_with("sg13g2_") || self.cells.iter().any(|cell| cell == name)) && line.contains(" A = ")
            }
            _ => false,
        }
    }

    /// Every line that fits no expected form, the summary if it is missing, and every drawn
    /// cell that no class lists.
    pub fn misfits(&self, text: &str) -> Vec<String> {
        let mut misfits: Vec<String> = text.lines().filter(|line| !self.fits(line)).map(|line| format!("unexpected: {line}")).collect();
        if !text.lines().any(|line| line.starts_with(&self.summary)) {
            misfits.push(format!("no line starting {:?}", self.summary));
        }
        for cell in &self.cells {
            let listed = text.lines().any(|line| {
                let words: Vec<&str> = line.split_whitespace().collect();
                words.len() > 2 && words[1] == ":" && words[2] == cell
            });
            if !listed {
                misfits.push(format!("{cell} in no class"));
            }
        }
        misfits
    }
}

/// The kit's Liberty of `corner` as ABC reads it alone, and what it should print with `ours`,
/// holding `cells`, merged in.
pub fn expectation(corner: &str, ours: &Path, cells: Vec<String>) -> AbcExpectation {
    let kit = kit_liberty(corner);
    let (success, text) = abc_library(&[kit.clone()]);
    assert!(success, "yosys-abc failed on {}:\n{text}", kit.display());
    let (kit_cells, classes) = abc_summary(&text).unwrap_or_else(|| panic!("no summary of {} in:\n{text}", kit.display()));
    AbcExpectation::new(&kit, ours, cells, kit_cells, classes)
}
