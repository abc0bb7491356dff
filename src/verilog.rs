//! Verilog models of the drawn cells, with delays read back from the typical corner's Liberty.

use crate::char::reduce::{check_table, TableKind};
use crate::cli::Command;
use crate::formats::{liberty_pins, liberty_table, liberty_text};
use crate::liberty::{corner, figure};
use crate::paths;
use crate::plan::Plan;
use anyhow::{bail, Context, Result};
use liberty_parser::liberty::Group;
use std::fmt::Write;
use std::path::{Path, PathBuf};

const COMMAND: Command = Command {
    name: "verilog",
    usage: "usage: hfo verilog [--check] [--build DIR] [--plan FILE]
  reads BUILD/lib/hfo_stdcell_typ_1p20V_25C.lib and writes BUILD/verilog/CELL.v for every drawn cell;
  --check compares the written models with the Liberty instead",
    values: &["--build", "--plan"],
    switches: &["--check"],
    words: 0..=0,
};

/// The corner whose tables give the delays.
pub const CORNER: &str = crate::char::TYPICAL_CORNER;

/// A written delay may miss its entry by 1 fs, far below the 1 ps precision of the models.
pub const TOLERANCE_NS: f64 = 1e-6;

/// The entry of a table that a model's delay is taken from.
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub slew_position: usize,
    pub load_position: usize,
    pub slew_ns: f64,
    pub load_pf: f64,
    pub value_ns: f64,
}

/// A single-input cell as its Liberty group gives it.
#[derive(Debug, Clone, PartialEq)]
pub struct CellModel {
    pub name: String,
    pub input: String,
    pub output: String,
    pub inverting: bool,
    pub rise: Entry,
    pub fall: Entry,
}

/// The middle point of an index, counting from 0 (point 5 of 12). Every cell's delays and the
/// characterisation summary follow this rule.
pub fn chosen_position(points: usize) -> usize {
    (points - 1) / 2
}

/// Takes the chosen entry of `kind` (cell_rise or cell_fall).
fn entry(library: &Group, cell: &Group, kind: &str) -> Result<Entry> {
    let table = liberty_table(library, cell, kind)?;
    let table_name = format!("{kind} of {}", cell.name);
    let (slews, loads) = (&table.slews_ns, &table.loads_pf);
    check_table(&table_name, TableKind::Delay, slews, loads, &table.values)?;
    let (slew_position, load_position) = (chosen_position(slews.len()), chosen_position(loads.len()));
    let value_ns = table.values[slew_position][load_position];
    if value_ns <= 0.0 {
        bail!("{table_name} holds {value_ns} ns at slew index {slew_position} and load index {load_position}, but a specify delay must be positive");
    }
    Ok(Entry { slew_position, load_position, slew_ns: slews[slew_position], load_pf: loads[load_position], value_ns })
}

fn cell_model(library: &Group, name: &str) -> Result<CellModel> {
    let cell = library.get_cell(name).with_context(|| format!("no cell {name}"))?;
    let (input, output) = liberty_pins(cell)?;

    let function = liberty_text(output, "function").with_context(|| format!("output {} of {name} has no function", output.name))?;
    let bare: String = function.chars().filter(|c| !c.is_whitespace()).collect();
    let inverting = if bare == input.name || bare == format!("({})", input.name) {
        false
    } else if bare == format!("!{}", input.name) || bare == format!("!({})", input.name) {
        true
    } else {
        bail!("{name}: function \"{function}\" of {} is neither {1} nor !{1}", output.name, input.name);
    };

    Ok(CellModel {
        name: name.to_string(),
        input: input.name.clone(),
        output: output.name.clone(),
        inverting,
        rise: entry(library, cell, "cell_rise")?,
        fall: entry(library, cell, "cell_fall")?,
    })
}

/// Parses the Liberty at `path` and gives the model of each of `cells`.
pub fn read_models(path: &Path, cells: &[String]) -> Result<Vec<CellModel>> {
    let library = &crate::formats::read_liberty(path)?;
    if liberty_text(library, "time_unit").as_deref() != Some("1ns") {
        bail!("{}: the time unit is not 1ns", path.display());
    }
    cells.iter().map(|cell| cell_model(library, cell).with_context(|| format!("in {}", path.display()))).collect()
}

fn entry_comment(library: &str, model: &CellModel) -> String {
    let (rise, fall) = (&model.rise, &model.fall);
    let place = |entry: &Entry| {
        format!(
            "slew index {} ({} ns) and load index {} ({} pF)",
            entry.slew_position,
            figure(entry.slew_ns),
            entry.load_position,
            figure(entry.load_pf)
        )
    };
    if place(rise) == place(fall) {
        format!("// delays: cell_rise and cell_fall of {library} at {}, counting from 0", place(rise))
    } else {
        format!("// delays: cell_rise of {library} at {} and cell_fall at {}, counting from 0", place(rise), place(fall))
    }
}

fn primitive(model: &CellModel) -> String {
    format!("{} ({}, {});", if model.inverting { "not" } else { "buf" }, model.output, model.input)
}

pub fn model_text(library: &str, model: &CellModel) -> String {
    let mut text = String::new();
    writeln!(text, "// written by hfo verilog from {library}").unwrap();
    writeln!(text, "`timescale 1ns/1ps").unwrap();
    writeln!(text, "`celldefine").unwrap();
    writeln!(text, "module {} ({}, {});", model.name, model.output, model.input).unwrap();
    writeln!(text, "\toutput {};", model.output).unwrap();
    writeln!(text, "\tinput {};", model.input).unwrap();
    writeln!(text).unwrap();
    writeln!(text, "\t{}", primitive(model)).unwrap();
    writeln!(text).unwrap();
    writeln!(text, "\t{}", entry_comment(library, model)).unwrap();
    writeln!(text, "\tspecify").unwrap();
    writeln!(text, "\t\t({} => {}) = ({}, {});", model.input, model.output, figure(model.rise.value_ns), figure(model.fall.value_ns)).unwrap();
    writeln!(text, "\tendspecify").unwrap();
    writeln!(text, "endmodule").unwrap();
    writeln!(text, "`endcelldefine").unwrap();
    text
}

fn file_name(library: &Path) -> String {
    library.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default()
}

pub fn write(library: &Path, folder: &Path, cells: &[String]) -> Result<Vec<PathBuf>> {
    let name = file_name(library);
    let mut written = Vec::new();
    for model in read_models(library, cells)? {
        let path = paths::verilog(folder, &model.name);
        crate::writer::write_text(&path, &model_text(&name, &model))?;
        written.push(path);
    }
    Ok(written)
}

/// The path delays of a model's specify block, (input, output, rise, fall).
fn specify_path(text: &str) -> Result<(String, String, f64, f64)> {
    let mut inside = false;
    let mut paths = Vec::new();
    for line in text.lines().map(str::trim) {
        match line {
            "specify" => inside = true,
            "endspecify" => inside = false,
            _ if inside && !line.is_empty() && !line.starts_with("//") => paths.push(line),
            _ => {}
        }
    }
    let [line] = paths.as_slice() else {
        bail!("the specify block holds {} lines, not one path", paths.len());
    };
    parse_path(line).with_context(|| format!("cannot read the path \"{line}\" as (IN => OUT) = (RISE, FALL);"))
}

fn parse_path(line: &str) -> Option<(String, String, f64, f64)> {
    let (path, delays) = line.split_once(") =")?;
    let (input, output) = path.trim().strip_prefix('(')?.split_once("=>")?;
    let (rise, fall) = delays.trim().strip_prefix('(')?.strip_suffix(");")?.split_once(',')?;
    Some((input.trim().to_string(), output.trim().to_string(), rise.trim().parse().ok()?, fall.trim().parse().ok()?))
}

/// Holds one written model against its Liberty cell; gives a line saying what matched.
pub fn check_model(library: &str, model: &CellModel, path: &Path) -> Result<String> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the model {}", path.display()))?;
    let file = path.display();
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    if !lines.contains(&"`timescale 1ns/1ps") {
        bail!("{file} does not set `timescale 1ns/1ps");
    }
    let header = format!("module {} ({}, {});", model.name, model.output, model.input);
    if !lines.contains(&header.as_str()) {
        bail!("{file} has no line \"{header}\" (the ports of the Liberty, output first)");
    }
    if !lines.contains(&primitive(model).as_str()) {
        bail!("{file} has no line \"{}\", the function of the Liberty", primitive(model));
    }
    let comment = entry_comment(library, model);
    if !lines.contains(&comment.as_str()) {
        bail!("{file} does not state the table entry of its delays as \"{comment}\"");
    }

    let (input, output, rise, fall) = specify_path(&text).with_context(|| format!("in {file}"))?;
    if input != model.input || output != model.output {
        bail!("{file}: the specify path runs from {input} to {output}, not from {} to {}", model.input, model.output);
    }
    for (edge, table, written, entry) in [("rise", "cell_rise", rise, &model.rise), ("fall", "cell_fall", fall, &model.fall)] {
        if (written - entry.value_ns).abs() > TOLERANCE_NS {
            bail!(
                "{file}: {edge} delay {written} ns is not {table} {} ns at slew index {} and load index {} of {library}",
                figure(entry.value_ns),
                entry.slew_position,
                entry.load_position
            );
        }
    }
    Ok(format!(
        "{}: rise {} ns and fall {} ns are cell_rise and cell_fall at slew index {}, load index {}",
        model.name,
        figure(rise),
        figure(fall),
        model.rise.slew_position,
        model.rise.load_position
    ))
}

/// Checks the model of each cell in `folder` against the Liberty; fails on the first cell that differs.
pub fn check(library: &Path, folder: &Path, cells: &[String]) -> Result<Vec<String>> {
    let name = file_name(library);
    read_models(library, cells)?.iter().map(|model| check_model(&name, model, &paths::verilog(folder, &model.name))).collect()
}


pub fn command(args: &[String]) -> Result<()> {
    let arguments = COMMAND.parse(args)?;
    let build = arguments.path_or("--build", paths::BUILD);
    let plan = arguments.path_or("--plan", paths::PLAN);
    let cells: Vec<String> = Plan::load(&plan)?.drawn().map(|cell| cell.name.clone()).collect();
    if cells.is_empty() {
        bail!("{} marks no cell drawn", plan.display());
    }
    let library = paths::liberty(&build, &corner(CORNER)?.name);
    let folder = paths::verilog_folder(&build);
    if arguments.switch("--check") {
        for line in check(&library, &folder, &cells)? {
            println!("{line}");
        }
    } else {
        for path in write(&library, &folder, &cells)? {
            println!("{}", path.display());
        }
    }
    Ok(())
}
