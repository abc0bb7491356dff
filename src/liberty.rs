//! Liberty library of one corner
//!
//! Written from the characterisation tables and drawing reports of the drawn cells.

use crate::char::reduce::same;
use crate::char::round_to;
use crate::char::waveform::Waveform;
use crate::cli::Command;
use crate::formats::{liberty_driver_waveform, liberty_pins, liberty_table};
use crate::paths;
use crate::plan::{Plan, PlannedCell};
use crate::template::Template;
use anyhow::{bail, Context, Result};
use liberty_parser::liberty::Group;
use std::fmt::Write;
use std::path::{Path, PathBuf};

const COMMAND: Command = Command {
    name: "liberty",
    usage: "usage: hfo liberty CORNER [--build DIR] [--plan FILE] [--template FILE]
  CORNER: one that hfo corners lists; reads BUILD/char/CORNER/CELL/tables.json and BUILD/reports/CELL.toml
  of every drawn cell and the kit drives of the template (build/tech/sg13g2_template.toml), and writes
  BUILD/lib/hfo_stdcell_CORNER.lib",
    values: &["--build", "--plan", "--template"],
    switches: &[],
    words: 1..=1,
};

pub use crate::char::reduce::{InputCapacitance, Leakage, Tables};
pub use crate::char::{corner, corners, Corner, Function};

/// Every corner is of the one process the kit's Liberty calls 1.
const NOMINAL_PROCESS: f64 = 1.0;

const DRIVER_TEMPLATE: &str = "driver_waveform";

/// The driver_waveform_name of each input edge, which every input pin names.
pub fn driver_waveform_name(rising: bool) -> &'static str {
    if rising {
        "driver_rise"
    } else {
        "driver_fall"
    }
}

/// The times are written to six significant digits and reach about three slews, so a time read
/// back lies within two hundred-thousandths of a slew of the deck's. A ten-thousandth is allowed.
pub const DRIVER_TIME_TOLERANCE: f64 = 1e-4;

impl Function {
    /// The output's function in Liberty syntax.
    pub fn liberty(&self) -> String {
        format!("{}{}", if self.inverting { "!" } else { "" }, self.input)
    }
}

impl Tables {
    /// Reads and checks the tables of `cell` at `corner`, for a cell of `function`.
    pub fn load(path: &Path, cell: &str, corner: &Corner, function: &Function) -> Result<Tables> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{cell} has no characterisation tables {}", path.display()))?;
        let tables: Tables = serde_json::from_str(&text).with_context(|| format!("{} is not a table file of hfo char", path.display()))?;
        tables.check(path, cell, corner, function)?;
        Ok(tables)
    }
}

/// No cell takes more load than its larger kit neighbour. A plain drive takes no less than its
/// smaller neighbour either, so the resizer never swaps in a cell weaker than the kit's next drive
/// down. Clock and skewed cells have footprints of their own, so nothing swaps them for a
/// neighbour, and their slew rule may bind well below the neighbour's figure (hfo_invhs_4).
pub fn check_between_neighbours(planned: &PlannedCell, max_capacitance_pf: f64, template: &Template) -> Result<()> {
    let neighbours = planned.neighbour_drives(template)?;
    let (smallest, largest) = (neighbours[0], neighbours[neighbours.len() - 1]);
    if !(max_capacitance_pf <= largest.max_capacitance_pf) {
        bail!(
            "{}: max_capacitance {max_capacitance_pf} pF is above {} pF of its larger neighbour {}",
            planned.name,
            largest.max_capacitance_pf,
            largest.name
        );
    }
    if planned.is_plain() && !(max_capacitance_pf >= smallest.max_capacitance_pf) {
        bail!(
            "{}: max_capacitance {max_capacitance_pf} pF is below {} pF of its smaller neighbour {}",
            planned.name,
            smallest.max_capacitance_pf,
            smallest.name
        );
    }
    Ok(())
}

/// Every cell takes at most its drive times the template's max_capacitance per unit of drive.
pub fn check_drive_bound(planned: &PlannedCell, max_capacitance_pf: f64, template: &Template) -> Result<()> {
    let per_drive = template.max_capacitance_per_drive_pf;
    if !(per_drive.is_finite() && per_drive > 0.0) {
        bail!("{} gives max_capacitance_per_drive_pf {per_drive}", template.origin());
    }
    // Round to 1 aF as the drive rule of hfo char limit does, since 6 x 0.3 is 1.7999999999999998.
    let bound = round_to(per_drive * planned.drive as f64, 6);
    if !(max_capacitance_pf <= bound) {
        bail!(
            "{}: max_capacitance {max_capacitance_pf} pF is above {bound} pF, its drive of {} at {per_drive} pF each as {} bounds it",
            planned.name,
            planned.drive,
            template.origin()
        );
    }
    Ok(())
}

/// A drawn cell with everything its Liberty group needs.
#[derive(Debug, Clone)]
pub struct LibraryCell {
    pub name: String,
    pub footprint: String,
    pub area_um2: f64,
    pub function: Function,
    pub tables: Tables,
    /// where the tables were read, for messages
    pub source: PathBuf,
}

/// Six significant digits, in plain decimal notation.
pub fn figure(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let rounded: f64 = format!("{value:.5e}").parse().expect("a formatted float reads back");
    format!("{rounded}")
}

fn row(values: &[f64]) -> String {
    values.iter().map(|value| figure(*value)).collect::<Vec<_>>().join(", ")
}

fn delay_template(cell: &str) -> String {
    format!("delay_{cell}")
}

fn energy_template(cell: &str) -> String {
    format!("energy_{cell}")
}

fn write_index(text: &mut String, indent: &str, tables: &Tables) {
    writeln!(text, "{indent}index_1 (\"{}\");", row(&tables.slew_index_ns)).unwrap();
    writeln!(text, "{indent}index_2 (\"{}\");", row(&tables.load_index_pf)).unwrap();
}

fn write_table(text: &mut String, kind: &str, template: &str, tables: &Tables, values: &[Vec<f64>]) {
    let indent = "        ";
    writeln!(text, "{indent}{kind} ({template}) {{").unwrap();
    write_index(text, &format!("{indent}  "), tables);
    writeln!(text, "{indent}  values ( \\").unwrap();
    for (position, values) in values.iter().enumerate() {
        let end = if position + 1 == tables.slew_index_ns.len() { "" } else { "," };
        writeln!(text, "{indent}    \"{}\"{end} \\", row(values)).unwrap();
    }
    writeln!(text, "{indent}  );").unwrap();
    writeln!(text, "{indent}}}").unwrap();
}

fn write_cell(text: &mut String, cell: &LibraryCell) {
    let tables = &cell.tables;
    let function = &cell.function;
    let (input, output) = (&function.input, &function.output);

    writeln!(text, "  cell ({}) {{", cell.name).unwrap();
    writeln!(text, "    area : {};", figure(cell.area_um2)).unwrap();
    writeln!(text, "    cell_footprint : \"{}\";", cell.footprint).unwrap();
    let leakage = &tables.leakage_pw;
    writeln!(text, "    cell_leakage_power : {};", figure((leakage.low + leakage.high) / 2.0)).unwrap();

    // output level with the input low, then with it high
    let (low_output, high_output) = if function.inverting { ("", "!") } else { ("!", "") };
    for (value, when) in [(leakage.low, format!("!{input}&{low_output}{output}")), (leakage.high, format!("{input}&{high_output}{output}"))] {
        writeln!(text, "    leakage_power () {{").unwrap();
        writeln!(text, "      value : {};", figure(value)).unwrap();
        writeln!(text, "      when : \"{when}\";").unwrap();
        writeln!(text, "    }}").unwrap();
    }

    let capacitance = &tables.input_capacitance_pf;
    writeln!(text, "    pin ({input}) {{").unwrap();
    writeln!(text, "      direction : input;").unwrap();
    writeln!(text, "      capacitance : {};", figure((capacitance.rise + capacitance.fall) / 2.0)).unwrap();
    writeln!(text, "      rise_capacitance : {};", figure(capacitance.rise)).unwrap();
    writeln!(text, "      fall_capacitance : {};", figure(capacitance.fall)).unwrap();
    writeln!(text, "      driver_waveform_rise : \"{}\";", driver_waveform_name(true)).unwrap();
    writeln!(text, "      driver_waveform_fall : \"{}\";", driver_waveform_name(false)).unwrap();
    writeln!(text, "    }}").unwrap();

    writeln!(text, "    pin ({output}) {{").unwrap();
    writeln!(text, "      direction : output;").unwrap();
    writeln!(text, "      function : \"{}\";", function.liberty()).unwrap();
    writeln!(text, "      max_capacitance : {};", figure(tables.max_capacitance_pf)).unwrap();
    writeln!(text, "      timing () {{").unwrap();
    writeln!(text, "        related_pin : \"{input}\";").unwrap();
    writeln!(text, "        timing_sense : {};", if function.inverting { "negative_unate" } else { "positive_unate" }).unwrap();
    writeln!(text, "        timing_type : combinational;").unwrap();
    let delay = delay_template(&cell.name);
    write_table(text, "cell_rise", &delay, tables, &tables.cell_rise_ns);
    write_table(text, "rise_transition", &delay, tables, &tables.rise_transition_ns);
    write_table(text, "cell_fall", &delay, tables, &tables.cell_fall_ns);
    write_table(text, "fall_transition", &delay, tables, &tables.fall_transition_ns);
    writeln!(text, "      }}").unwrap();
    writeln!(text, "      internal_power () {{").unwrap();
    writeln!(text, "        related_pin : \"{input}\";").unwrap();
    let energy = energy_template(&cell.name);
    write_table(text, "rise_power", &energy, tables, &tables.rise_energy_pj);
    write_table(text, "fall_power", &energy, tables, &tables.fall_energy_pj);
    writeln!(text, "      }}").unwrap();
    writeln!(text, "    }}").unwrap();
    writeln!(text, "  }}").unwrap();
}

/// Every cell's slew index in one.
fn slew_index(cells: &[LibraryCell]) -> Vec<f64> {
    let mut slews: Vec<f64> = cells.iter().flat_map(|cell| cell.tables.slew_index_ns.iter().copied()).collect();
    slews.sort_by(f64::total_cmp);
    slews.dedup_by(|later, earlier| same(*later, *earlier));
    slews
}

/// Each edge of the driver waveform at every slew, timed from its first point as the decks drive it.
fn write_driver_waveforms(text: &mut String, waveform: &Waveform, slews: &[f64]) -> Result<()> {
    writeln!(text, "  lu_table_template ({DRIVER_TEMPLATE}) {{").unwrap();
    writeln!(text, "    variable_1 : input_net_transition;").unwrap();
    writeln!(text, "    variable_2 : normalized_voltage;").unwrap();
    writeln!(text, "  }}").unwrap();
    for rising in [true, false] {
        let edge = waveform.edge(rising);
        let shares: Vec<f64> = edge.points.iter().map(|[_, share]| *share).collect();
        writeln!(text, "  normalized_driver_waveform ({DRIVER_TEMPLATE}) {{").unwrap();
        writeln!(text, "    driver_waveform_name : \"{}\";", driver_waveform_name(rising)).unwrap();
        writeln!(text, "    index_1 (\"{}\");", row(slews)).unwrap();
        writeln!(text, "    index_2 (\"{}\");", row(&shares)).unwrap();
        writeln!(text, "    values ( \\").unwrap();
        for (position, slew) in slews.iter().enumerate() {
            let times: Vec<f64> = edge.scaled(*slew)?.into_iter().map(|(time, _)| time).collect();
            let end = if position + 1 == slews.len() { "" } else { "," };
            writeln!(text, "      \"{}\"{end} \\", row(&times)).unwrap();
        }
        writeln!(text, "    );").unwrap();
        writeln!(text, "  }}").unwrap();
    }
    Ok(())
}

/// Holds each cell's input to both driver waveforms: at every slew of its delay tables, the edge
/// the library describes reaches 20, 50 and 80 % of its swing, and every share of the table, when
/// the deck's edge does.
pub fn check_driver_waveforms(library: &Group, waveform: &Waveform, origin: &str) -> Result<()> {
    let cells: Vec<&Group> = library.iter_subgroups_of_type("cell").collect();
    if cells.is_empty() {
        bail!("{origin} holds no cell");
    }
    for cell in cells {
        let (input, _) = liberty_pins(cell).with_context(|| format!("in {origin}"))?;
        let slews = liberty_table(library, cell, "cell_rise").with_context(|| format!("in {origin}"))?.slews_ns;
        for rising in [true, false] {
            let edge = waveform.edge(rising);
            let described = liberty_driver_waveform(library, cell, input, rising).with_context(|| format!("in {origin}"))?;
            if described.name != driver_waveform_name(rising) {
                bail!("{origin}: {} names {:?} for its {} edges, not {:?}", cell.name, described.name, if rising { "rising" } else { "falling" }, driver_waveform_name(rising));
            }
            let marks = [0.2, 0.5, 0.8].into_iter().chain(edge.points.iter().map(|[_, share]| *share));
            let marks: Vec<f64> = marks.collect();
            for slew in slews.iter() {
                let row = described
                    .slews_ns
                    .iter()
                    .position(|listed| same(*listed, *slew))
                    .with_context(|| format!("{origin}: {} has no row at {slew} ns, a slew of {}", described.name, cell.name))?;
                for share in marks.iter() {
                    let (found, wanted) = (described.time_at(row, *share), edge.time_to(*share, *slew));
                    if !((found - wanted).abs() <= DRIVER_TIME_TOLERANCE * slew) {
                        bail!(
                            "{origin}: {} at {slew} ns reaches {} % of its swing at {found} ns, where the deck's edge does at {wanted:.6} ns",
                            described.name,
                            share * 100.0
                        );
                    }
                }
            }
        }
    }
    Ok(())
}

/// The whole library text. Every cell must give the same max_transition_ns.
pub fn library_text(corner: &Corner, cells: &[LibraryCell], waveform: &Waveform) -> Result<String> {
    let first = cells.first().context("no drawn cell to write a library of")?;
    let max_transition = first.tables.max_transition_ns;
    if let Some(other) = cells.iter().find(|cell| !same(cell.tables.max_transition_ns, max_transition)) {
        bail!(
            "{} gives max_transition_ns {}, but {} gives {}; the library states one",
            other.source.display(),
            other.tables.max_transition_ns,
            first.source.display(),
            max_transition
        );
    }

    let name = paths::library_name(&corner.name);
    let mut text = String::new();
    writeln!(text, "/* written by hfo liberty {} */", corner.name).unwrap();
    writeln!(
        text,
        "/* internal energy per edge: the VDD energy of the edge's window less leakage, and less C_load VDD^2 on the output's rise; the kit splits its energy between the edges otherwise, so compare per toggle */"
    )
    .unwrap();
    writeln!(
        text,
        "/* input edges: the output edges of an extracted {} at {} driving {} ({}), its rise on rising inputs and its fall on falling inputs, each scaled to the slew index */",
        waveform.driver,
        waveform.corner,
        waveform.load,
        crate::char::waveform::TABLE
    )
    .unwrap();
    writeln!(text, "library ({name}) {{").unwrap();
    for line in [
        "delay_model : table_lookup;",
        "capacitive_load_unit (1,pf);",
        "current_unit : \"1uA\";",
        "leakage_power_unit : \"1pW\";",
        "pulling_resistance_unit : \"1kohm\";",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "in_place_swap_mode : match_footprint;",
        "input_threshold_pct_fall : 50;",
        "input_threshold_pct_rise : 50;",
        "output_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "slew_derate_from_library : 1;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_upper_threshold_pct_rise : 80;",
    ] {
        writeln!(text, "  {line}").unwrap();
    }
    writeln!(text, "  /* the largest input slew of the tables, so every output slew the library allows is an input slew they cover */").unwrap();
    writeln!(text, "  default_max_transition : {};", figure(max_transition)).unwrap();
    writeln!(text, "  nom_process : {};", figure(NOMINAL_PROCESS)).unwrap();
    writeln!(text, "  nom_temperature : {};", figure(corner.temperature)).unwrap();
    writeln!(text, "  nom_voltage : {};", figure(corner.vdd)).unwrap();
    writeln!(text, "  operating_conditions ({name}) {{").unwrap();
    writeln!(text, "    process : {};", figure(NOMINAL_PROCESS)).unwrap();
    writeln!(text, "    temperature : {};", figure(corner.temperature)).unwrap();
    writeln!(text, "    voltage : {};", figure(corner.vdd)).unwrap();
    writeln!(text, "  }}").unwrap();
    writeln!(text, "  default_operating_conditions : {name};").unwrap();
    write_driver_waveforms(&mut text, waveform, &slew_index(cells))?;

    // ABC's read_lib needs the grid in the template, so each cell has templates of its own grid
    for cell in cells {
        writeln!(text, "  lu_table_template ({}) {{", delay_template(&cell.name)).unwrap();
        writeln!(text, "    variable_1 : input_net_transition;").unwrap();
        writeln!(text, "    variable_2 : total_output_net_capacitance;").unwrap();
        write_index(&mut text, "    ", &cell.tables);
        writeln!(text, "  }}").unwrap();
        writeln!(text, "  power_lut_template ({}) {{", energy_template(&cell.name)).unwrap();
        writeln!(text, "    variable_1 : input_transition_time;").unwrap();
        writeln!(text, "    variable_2 : total_output_net_capacitance;").unwrap();
        write_index(&mut text, "    ", &cell.tables);
        writeln!(text, "  }}").unwrap();
    }

    for cell in cells {
        write_cell(&mut text, cell);
    }
    writeln!(text, "}}").unwrap();
    Ok(text)
}

/// Reads the tables, reports and plan of every drawn cell and writes the corner's library.
pub fn run(build: &Path, plan_path: &Path, template_path: &Path, corner: &Corner) -> Result<(PathBuf, usize)> {
    let plan = Plan::load(plan_path)?;
    let template = Template::load(template_path)?;
    let mut cells = Vec::new();
    for planned in plan.drawn() {
        let function = crate::char::parse_function(&planned.function).with_context(|| format!("{} in {}", planned.name, plan_path.display()))?;
        let source = paths::tables(build, &corner.name, &planned.name);
        let tables = Tables::load(&source, &planned.name, corner, &function)?;
        check_between_neighbours(planned, tables.max_capacitance_pf, &template).with_context(|| format!("in {}", source.display()))?;
        check_drive_bound(planned, tables.max_capacitance_pf, &template).with_context(|| format!("in {}", source.display()))?;
        let report_path = paths::report(build, &planned.name);
        let report = crate::report::load(&report_path, &planned.name)?;
        crate::report::check_area(&report, &report_path, template.row.site_width, template.row.row_height)?;
        cells.push(LibraryCell {
            name: planned.name.clone(),
            footprint: planned.footprint(&template)?,
            area_um2: report.area_um2,
            function,
            tables,
            source,
        });
    }
    if cells.is_empty() {
        bail!("{} marks no cell drawn", plan_path.display());
    }
    let waveform = Waveform::load(Path::new(crate::char::waveform::TABLE))?;
    let text = library_text(corner, &cells, &waveform)?;
    let path = paths::liberty(build, &corner.name);
    let written = crate::formats::parse_liberty(&text, &path.display().to_string())?;
    check_driver_waveforms(&written, &waveform, &path.display().to_string())?;
    crate::writer::write_text(&path, &text)?;
    Ok((path, cells.len()))
}

pub fn command(args: &[String]) -> Result<()> {
    let arguments = COMMAND.parse(args)?;
    let build = arguments.path_or("--build", paths::BUILD);
    let plan = arguments.path_or("--plan", paths::PLAN);
    let template = arguments.path("--template").unwrap_or_else(paths::default_template);
    let name = &arguments.words[0];
    let (path, count) = run(&build, &plan, &template, corner(name)?)?;
    println!("{}: {count} cells at {name}", path.display());
    Ok(())
}
