//! Characterisation of the extracted cells
//!
//! ngspice decks over a grid of input slew and load, and the reduction of their raw crossings
//! and charges into Liberty tables.

pub mod deck;
pub mod fit;
pub mod reduce;
pub mod step;
pub mod waveform;

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use crate::paths;
use crate::verilog::chosen_position;
use std::path::Path;
use std::sync::OnceLock;

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    /// the section of the kit's cornerMOSlv.lib, "mos_" and the process
    pub section: String,
    pub vdd: f64,
    pub temperature: f64,
}

/// The locked limits file, whose [[corner]] entries are the specification's corners.
pub const LIMITS: &str = "signoff/hfo.limits.toml";

#[derive(Deserialize)]
struct LimitsFile {
    corner: Option<Vec<CornerEntry>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerEntry {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
}

fn is_word(text: &str, allowed: impl Fn(char) -> bool) -> bool {
    !text.is_empty() && text.chars().all(allowed)
}

/// The corners of a limits file, in its order.
pub fn load_corners(path: &Path) -> Result<Vec<Corner>> {
    let file = path.display();
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the limits file {file}"))?;
    let limits: LimitsFile = toml::from_str(&text).with_context(|| format!("{file} is not a limits file with [[corner]] entries of name, process, vdd and temp"))?;
    let entries = limits.corner.unwrap_or_default();
    if entries.is_empty() {
        bail!("{file} names no [[corner]]");
    }
    let mut corners: Vec<Corner> = Vec::new();
    for entry in entries {
        let name = &entry.name;
        if !is_word(name, |c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("{file}: corner name '{name}' is not a word of letters, digits and underscores");
        }
        if !is_word(&entry.process, |c| c.is_ascii_lowercase()) {
            bail!("{file}: corner {name} has process '{}', not a kit process such as tt or ss", entry.process);
        }
        if !(entry.vdd.is_finite() && entry.vdd > 0.0) {
            bail!("{file}: corner {name} has vdd {}, which must be positive", entry.vdd);
        }
        if !(entry.temp.is_finite() && entry.temp > -273.15) {
            bail!("{file}: corner {name} has temp {}, which is not a temperature in C", entry.temp);
        }
        // ngspice lowercases the title line that names the corner in every log
        if let Some(other) = corners.iter().find(|corner| corner.name.eq_ignore_ascii_case(name)) {
            bail!("{file} names corner {name} after {}, which differs only in case", other.name);
        }
        corners.push(Corner { name: name.clone(), section: format!("mos_{}", entry.process), vdd: entry.vdd, temperature: entry.temp });
    }
    Ok(corners)
}

/// The corners of the limits file, read once.
pub fn corners() -> Result<&'static [Corner]> {
    static CORNERS: OnceLock<std::result::Result<Vec<Corner>, String>> = OnceLock::new();
    match CORNERS.get_or_init(|| load_corners(Path::new(LIMITS)).map_err(|error| format!("{error:#}"))) {
        Ok(corners) => Ok(corners),
        Err(error) => Err(anyhow!("{error}")),
    }
}

/// The slew rule of max_capacitance: where the slower edge reaches max_transition at this corner.
pub const LIMIT_CORNER: &str = "slow_1p08V_25C";

/// The typical corner, whose Liberty gives the Verilog delays and meets the energy bench.
pub const TYPICAL_CORNER: &str = "typ_1p20V_25C";

pub fn corner(name: &str) -> Result<&'static Corner> {
    let corners = corners()?;
    match corners.iter().find(|corner| corner.name == name) {
        Some(corner) => Ok(corner),
        None => {
            let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
            bail!("unknown corner {name}; the corners of {LIMITS} are {}", names.join(" and "))
        }
    }
}

/// The kit's slew index, 20 to 80 % in ns, with one more point in its first interval, where
/// delay and energy bend most against slew, and four more from 0.33 ns up. With slow inputs a
/// skewed inverter's weak edge bends hard against slew and load and its delay passes through
/// zero, where interpolation must hold 2 ps.
pub const SLEW_INDEX_NS: [f64; 12] = [0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.952, 1.263, 1.6, 2.0, 2.5074];

/// The slew rule's limit on the slower edge at the limit corner and the largest input slew, fitted
/// on sg13g2_inv_2, inv_4, buf_4 and buf_8 by `hfo char fit` (doc/reports/slew_limit.txt), so that
/// each keeps the kit's own max_capacitance under the smaller of the two rules.
pub const SLEW_LIMIT_NS: f64 = 2.158;

/// The library's max_transition: the largest input slew of the tables, so every output slew
/// the library allows is an input slew the tables cover.
pub const MAX_TRANSITION_NS: f64 = 2.5074;

/// Load index as shares of max_capacitance after a first point of 1 fF: the kit's shares
/// (0.078 to 1) and six more below 0.078, where the tables bend most against load. With the
/// kit's shares alone, interpolation between them missed ngspice by up to 10 % on hfo_inv_3 and
/// 16 % on hfo_invhs_4.
pub const FIRST_LOAD_PF: f64 = 0.001;
pub const LOAD_SHARES: [f64; 12] = [0.004, 0.01, 0.02, 0.03, 0.045, 0.06, 0.078, 0.13, 0.216, 0.36, 0.6, 1.0];

pub fn load_index(max_capacitance_pf: f64) -> Vec<f64> {
    std::iter::once(FIRST_LOAD_PF).chain(LOAD_SHARES.iter().map(|share| round_to(share * max_capacitance_pf, 6))).collect()
}

/// Loads of the limit run, in pF per unit of drive; the crossing of max_transition must fall
/// inside them.
pub const LIMIT_LOADS_PF_PER_DRIVE: [f64; 16] = [0.01, 0.02, 0.03, 0.045, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3, 0.4, 0.5, 0.65, 0.8];

pub fn round_to(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

/// Ports of a cell as the plan's function gives them: "Y = !A" or "X = A".
#[derive(Debug, Clone, PartialEq)]
pub struct Function {
    pub output: String,
    pub input: String,
    pub inverting: bool,
}

pub fn parse_function(text: &str) -> Result<Function> {
    let (output, expression) = text.split_once('=').with_context(|| format!("function '{text}' has no '='"))?;
    let (output, expression) = (output.trim(), expression.trim());
    let (inverting, input) = match expression.strip_prefix('!') {
        Some(rest) => (true, rest.trim()),
        None => (false, expression),
    };
    let is_name = |name: &str| {
        let mut characters = name.chars();
        matches!(characters.next(), Some(c) if c.is_ascii_alphabetic() || c == '_') && characters.all(|c| c.is_ascii_alphanumeric() || c == '_')
    };
    if !is_name(output) || !is_name(input) || output == input {
        bail!("function '{text}' is not of the form Y = !A or X = A");
    }
    Ok(Function { output: output.to_string(), input: input.to_string(), inverting })
}

/// Settling time after each input edge: 1 ns, a straight ramp of the slew (slew / 0.6), and
/// 12 ns at max_capacitance, where the slower edge's 20 to 80 % time at the slow corner is
/// max_transition (about 3.3 times that takes the output within 1 % of the rail). It counts
/// from the edge's last point, 2.2 slews or more after its 80 % crossing. The largest time step
/// is a fiftieth of the faster of the slew and the fastest output edge the point can give, and
/// at least 1 ps (step::largest_step_ns).
pub fn grid_points(max_capacitance_pf: f64) -> (Vec<f64>, Vec<f64>, Vec<deck::Point>) {
    let loads = load_index(max_capacitance_pf);
    let mut points = Vec::new();
    for &slew in &SLEW_INDEX_NS {
        for &load in &loads {
            let share = load / max_capacitance_pf;
            let settle = 1.0 + slew / 0.6 + 12.0 * share;
            points.push(deck::Point { slew_ns: slew, load_pf: load, settle_ns: round_to(settle, 4), step_ns: step::largest_step_ns(slew, share) });
        }
    }
    (SLEW_INDEX_NS.to_vec(), loads, points)
}

/// Settling time of a limit point per pF of load per unit of drive. hfo_invhs_4's weak edge,
/// the slowest of the cells, takes 23.3 ns per pF per unit of drive at the slow corner, so this
/// gives it 4.6 edges at 0.8 pF per unit of drive.
pub const LIMIT_SETTLE_NS_PER_PF: f64 = 100.0;

/// A limit point's settling time must hold this many of its slower edge's 20 to 80 % times,
/// which takes an RC edge from its 80 % crossing to within 0.1 % of the rail.
pub const LIMIT_SETTLE_EDGES: f64 = 4.0;

/// The limit run: the largest slew over loads up to 0.8 pF per unit of drive, each given 1 ns,
/// a straight ramp of the slew and LIMIT_SETTLE_NS_PER_PF per unit of drive to settle. Only the
/// slower edge's 20 to 80 % time of 1 ns and more is read, so a 20 ps step is enough.
pub fn limit_points(drive: u32) -> Vec<deck::Point> {
    LIMIT_LOADS_PF_PER_DRIVE
        .iter()
        .map(|per_drive| {
            let load = round_to(per_drive * drive as f64, 6);
            let settle = round_to(1.0 + MAX_TRANSITION_NS / 0.6 + LIMIT_SETTLE_NS_PER_PF * per_drive, 4);
            deck::Point { slew_ns: MAX_TRANSITION_NS, load_pf: load, settle_ns: settle, step_ns: 0.02 }
        })
        .collect()
}

/// Each limit point's settling time against LIMIT_SETTLE_EDGES of the slower edge the run gave
/// it; a failure names the point that holds the fewest edges.
pub fn check_limit_settle(points: &[deck::Point], slower_transition_ns: &[f64]) -> Result<()> {
    if points.is_empty() || points.len() != slower_transition_ns.len() {
        bail!("the limit run has {} points and {} slower edges", points.len(), slower_transition_ns.len());
    }
    let mut fewest: Option<(f64, &deck::Point, f64)> = None;
    for (point, &slower) in points.iter().zip(slower_transition_ns) {
        if !(slower.is_finite() && slower > 0.0) {
            bail!("the slower edge at {} pF is {slower} ns, not a transition", point.load_pf);
        }
        let edges = point.settle_ns / slower;
        if fewest.map_or(true, |(least, _, _)| edges < least) {
            fewest = Some((edges, point, slower));
        }
    }
    let (edges, point, slower) = fewest.expect("at least one point");
    if edges < LIMIT_SETTLE_EDGES {
        bail!(
            "at {} pF the slower edge takes {slower} ns, so the {} ns the point gives it to settle hold {edges:.2} edges, fewer than {LIMIT_SETTLE_EDGES}",
            point.load_pf,
            point.settle_ns
        );
    }
    Ok(())
}

fn planned_cell<'a>(plan: &'a crate::plan::Plan, cell: &str) -> Result<&'a crate::plan::PlannedCell> {
    let planned = plan.cell.iter().find(|planned| planned.name == cell).with_context(|| format!("{cell} is not in the plan"))?;
    if !planned.drawn {
        bail!("{cell} is not drawn yet");
    }
    Ok(planned)
}

fn planned(plan: &crate::plan::Plan, cell: &str) -> Result<(Function, u32)> {
    let planned = planned_cell(plan, cell)?;
    Ok((parse_function(&planned.function)?, planned.drive))
}

/// max_capacitance is the smaller of the slew rule's figure and the kit's figure for our drive.
pub fn bounded_max_capacitance(slew_max_capacitance_pf: f64, drive_max_capacitance_pf: f64) -> Result<f64> {
    for (what, value) in [("slew rule", slew_max_capacitance_pf), ("drive", drive_max_capacitance_pf)] {
        if !(value.is_finite() && value > 0.0) {
            bail!("the {what} gives max_capacitance {value} pF");
        }
    }
    Ok(slew_max_capacitance_pf.min(drive_max_capacitance_pf))
}

fn write_deck(folder: &Path, cell: &str, function: &Function, corner: &Corner, netlist: &Path, waveform: &Path, points: &[deck::Point]) -> Result<()> {
    let waveform = waveform::Waveform::load(waveform)?;
    let text = deck::write(cell, function, corner, netlist, &paths::deck_include(cell), &waveform, points)?;
    // an unchanged deck keeps its date, so make reruns no ngspice after a rebuild of hfo
    crate::writer::write_text(&folder.join("points.json"), &(serde_json::to_string_pretty(points)? + "\n"))?;
    crate::writer::write_text(&folder.join("char.sp"), &text)?;
    Ok(())
}

/// The limit run's deck, whose input follows the driver waveform in `waveform`.
pub fn limit_deck(build: &Path, plan: &crate::plan::Plan, cell: &str, waveform: &Path) -> Result<()> {
    let (function, drive) = planned(plan, cell)?;
    let netlist = paths::extracted(build, cell);
    write_deck(&paths::limit_folder(build, cell), cell, &function, corner(LIMIT_CORNER)?, &netlist, waveform, &limit_points(drive))
}

/// The limit run of a cell from its log, whose title must name the cell and whose load lines
/// must be the loads of the cell's drive. `waveform` is the driver waveform of its deck.
pub fn limit(build: &Path, template: &crate::template::Template, plan: &crate::plan::Plan, cell: &str, waveform: &Path) -> Result<f64> {
    let (function, drive) = planned(plan, cell)?;
    let drive_max_capacitance = round_to(planned_cell(plan, cell)?.drive_max_capacitance(template)?, 6);
    let folder = paths::limit_folder(build, cell);
    let limit_corner = corner(LIMIT_CORNER)?;
    let points_path = folder.join("points.json");
    let points: Vec<deck::Point> = reduce::load_json(&points_path, "a list of characterisation points")?;
    if points != limit_points(drive) {
        bail!("{}: the points are not the limit run of {cell} at drive {drive}; write the deck again", points_path.display());
    }
    let waveform = waveform::Waveform::load(waveform)?;
    let log_path = folder.join("run.log");
    let log = read_log(&log_path, cell, LIMIT_CORNER, &points, &waveform)?;

    // Each edge is checked on its own, because the slower edge can hide a faster one that falls
    // with load.
    let mut figures = Vec::new();
    for (point, raw) in points.iter().zip(&log.points) {
        let point_figures = reduce::figures(raw, point, &waveform, &function, limit_corner.vdd, log.leakage_low, log.leakage_high)
            .with_context(|| format!("{}: {cell} limit run, load {} pF", log_path.display(), point.load_pf))?;
        figures.push(point_figures);
    }
    let loads: Vec<f64> = points.iter().map(|point| point.load_pf).collect();
    let edges: [(&str, reduce::TableKind, fn(&reduce::Figures) -> f64); 4] = [
        ("rise_transition_ns", reduce::TableKind::Transition, |f| f.rise_transition),
        ("fall_transition_ns", reduce::TableKind::Transition, |f| f.fall_transition),
        ("cell_rise_ns", reduce::TableKind::Delay, |f| f.cell_rise),
        ("cell_fall_ns", reduce::TableKind::Delay, |f| f.cell_fall),
    ];
    for (name, kind, pick) in edges {
        let row = vec![figures.iter().map(|f| reduce::significant(pick(f))).collect::<Vec<f64>>()];
        reduce::check_table(name, kind, &[MAX_TRANSITION_NS], &loads, &row).with_context(|| format!("{}: {cell} limit run", log_path.display()))?;
    }
    let slower: Vec<f64> = figures.iter().map(reduce::slower_transition).collect();
    check_limit_settle(&points, &slower).with_context(|| format!("{}: {cell} limit run", log_path.display()))?;
    let slew_max_capacitance = reduce::max_capacitance(&loads, &slower, SLEW_LIMIT_NS).with_context(|| format!("{}: {cell}", log_path.display()))?;
    let max_capacitance = bounded_max_capacitance(slew_max_capacitance, drive_max_capacitance).with_context(|| format!("{cell}"))?;
    let result = reduce::Limit {
        cell: cell.to_string(),
        corner: LIMIT_CORNER.to_string(),
        max_transition_ns: MAX_TRANSITION_NS,
        slew_limit_ns: SLEW_LIMIT_NS,
        max_capacitance_pf: max_capacitance,
        slew_max_capacitance_pf: slew_max_capacitance,
        drive_max_capacitance_pf: drive_max_capacitance,
        loads_pf: loads,
        slower_transition_ns: slower.iter().map(|value| round_to(*value, 6)).collect(),
    };
    crate::writer::write_text(&folder.join("limit.json"), &(serde_json::to_string_pretty(&result)? + "\n"))?;
    Ok(max_capacitance)
}

/// The log of a run, which must name the cell and corner in its title, simulate each point at
/// its own load and hold every point under its own label.
pub fn read_log(path: &Path, cell: &str, corner: &str, points: &[deck::Point], waveform: &waveform::Waveform) -> Result<reduce::RunLog> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let read = || -> Result<reduce::RunLog> {
        reduce::check_title(&text, cell, corner)?;
        let log = reduce::parse_log(&text, points.len())?;
        reduce::check_loads(points, &log)?;
        reduce::check_labels(points, waveform, &log)?;
        Ok(log)
    };
    read().with_context(|| format!("{}", path.display()))
}

fn max_capacitance_of(build: &Path, cell: &str) -> Result<f64> {
    let limit: reduce::Limit = reduce::load_json(&paths::limit_folder(build, cell).join("limit.json"), "a limit result")?;
    if limit.cell != cell || limit.max_capacitance_pf <= FIRST_LOAD_PF / LOAD_SHARES[0] {
        bail!("{cell}: the limit result names {} with max_capacitance {} pF", limit.cell, limit.max_capacitance_pf);
    }
    if limit.slew_limit_ns != SLEW_LIMIT_NS {
        bail!("{cell}: the limit result holds the slower edge to {} ns, not to the slew limit {SLEW_LIMIT_NS} ns; run hfo char limit again", limit.slew_limit_ns);
    }
    if limit.max_capacitance_pf != bounded_max_capacitance(limit.slew_max_capacitance_pf, limit.drive_max_capacitance_pf)? {
        bail!(
            "{cell}: the limit result's max_capacitance {} pF is not the smaller of {} and {} pF",
            limit.max_capacitance_pf,
            limit.slew_max_capacitance_pf,
            limit.drive_max_capacitance_pf
        );
    }
    Ok(limit.max_capacitance_pf)
}

/// The grid run's deck at a corner, whose input follows the driver waveform in `waveform`.
pub fn grid_deck(build: &Path, plan: &crate::plan::Plan, cell: &str, corner_name: &str, waveform: &Path) -> Result<()> {
    let (function, _) = planned(plan, cell)?;
    let (_, _, points) = grid_points(max_capacitance_of(build, cell)?);
    let netlist = paths::extracted(build, cell);
    write_deck(&paths::char_folder(build, corner_name, cell), cell, &function, corner(corner_name)?, &netlist, waveform, &points)
}

/// The tables of a grid run, whose deck followed the driver waveform in `waveform`.
pub fn reduce_grid(build: &Path, plan: &crate::plan::Plan, cell: &str, corner_name: &str, waveform: &Path) -> Result<reduce::Tables> {
    let (function, _) = planned(plan, cell)?;
    let corner = corner(corner_name)?;
    let max_capacitance = max_capacitance_of(build, cell)?;
    let (slews, loads, expected) = grid_points(max_capacitance);
    let folder = paths::char_folder(build, corner_name, cell);
    let points: Vec<deck::Point> = reduce::load_json(&folder.join("points.json"), "a list of characterisation points")?;
    if points != expected {
        bail!("{}: the deck's points are not the grid of max_capacitance {max_capacitance} pF; write the deck again", folder.display());
    }
    let waveform = waveform::Waveform::load(waveform)?;
    let log_path = folder.join("run.log");
    let log = read_log(&log_path, cell, corner_name, &points, &waveform)?;
    let tables = reduce::tables(cell, &function, corner, max_capacitance, &slews, &loads, &points, &waveform, &log).with_context(|| format!("{}", log_path.display()))?;
    tables.check(&log_path, cell, corner, &function)?;
    crate::writer::write_text(&folder.join("tables.json"), &(serde_json::to_string_pretty(&tables)? + "\n"))?;
    Ok(tables)
}

/// One line per cell and corner: max_capacitance, input capacitance, leakage, and delay, slew
/// and internal energy of both edges at the grid's middle point.
pub fn summary(build: &Path, plan: &crate::plan::Plan) -> Result<Vec<String>> {
    let mut lines = vec![format!(
        "{:<14} {:<16} {:>8} {:>7} {:>8} {:>8} {:>8} {:>8} {:>8} {:>8} {:>8} {:>8}",
        "cell", "corner", "maxcap", "cin", "leak lo", "leak hi", "rise", "fall", "rslew", "fslew", "rise E", "fall E"
    )];
    lines.push(format!("{:<14} {:<16} {:>8} {:>7} {:>8} {:>8} {:>8} {:>8} {:>8} {:>8} {:>8} {:>8}", "", "", "pF", "fF", "pW", "pW", "ps", "ps", "ps", "ps", "fJ", "fJ"));
    for corner in corners()? {
        for cell in plan.drawn() {
            let path = paths::tables(build, &corner.name, &cell.name);
            let tables: reduce::Tables = reduce::load_json(&path, "characterisation tables")?;
            let (i, j) = (chosen_position(tables.slew_index_ns.len()), chosen_position(tables.load_index_pf.len()));
            let capacitance = (tables.input_capacitance_pf.rise + tables.input_capacitance_pf.fall) / 2.0;
            lines.push(format!(
                "{:<14} {:<16} {:>8.4} {:>7.3} {:>8.2} {:>8.2} {:>8.1} {:>8.1} {:>8.1} {:>8.1} {:>8.2} {:>8.2}",
                cell.name,
                corner.name,
                tables.max_capacitance_pf,
                capacitance * 1e3,
                tables.leakage_pw.low,
                tables.leakage_pw.high,
                tables.cell_rise_ns[i][j] * 1e3,
                tables.cell_fall_ns[i][j] * 1e3,
                tables.rise_transition_ns[i][j] * 1e3,
                tables.fall_transition_ns[i][j] * 1e3,
                tables.rise_energy_pj[i][j] * 1e3,
                tables.fall_energy_pj[i][j] * 1e3,
            ));
        }
        lines.push(format!(
            "  at {}: slew index {} ({} ns) and load index {} of each cell, counting from 0",
            corner.name,
            chosen_position(SLEW_INDEX_NS.len()),
            SLEW_INDEX_NS[chosen_position(SLEW_INDEX_NS.len())],
            chosen_position(LOAD_SHARES.len() + 1)
        ));
    }

    // max_capacitance and its two bounds
    lines.push(format!("{:<14} {:>8} {:>10} {:>10}  {}", "cell", "maxcap", "slew rule", "drive rule", "bound by"));
    for cell in plan.drawn() {
        let limit: reduce::Limit = reduce::load_json(&paths::limit_folder(build, &cell.name).join("limit.json"), "a limit result")?;
        let bound = if limit.slew_max_capacitance_pf <= limit.drive_max_capacitance_pf { "slew rule" } else { "drive rule" };
        lines.push(format!(
            "{:<14} {:>8.4} {:>10.4} {:>10.4}  {bound}",
            cell.name, limit.max_capacitance_pf, limit.slew_max_capacitance_pf, limit.drive_max_capacitance_pf
        ));
    }
    lines.push(format!("  pF; slew rule: slower edge at {LIMIT_CORNER} and {MAX_TRANSITION_NS} ns input slew within {SLEW_LIMIT_NS} ns, the limit fitted on the kit's cells; drive rule: the kit neighbours' figure per unit of drive"));
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn functions_of_the_plan() {
        assert_eq!(parse_function("Y = !A").unwrap(), Function { output: "Y".into(), input: "A".into(), inverting: true });
        assert_eq!(parse_function("X = A").unwrap(), Function { output: "X".into(), input: "A".into(), inverting: false });
        assert!(parse_function("Y = A & B").is_err());
        assert!(parse_function("Y").is_err());
    }

    #[test]
    fn load_index_ends_at_max_capacitance() {
        let index = load_index(0.5);
        assert_eq!(index.len(), LOAD_SHARES.len() + 1);
        assert_eq!(index[0], 0.001);
        assert_eq!(*index.last().unwrap(), 0.5);
        assert!(index.windows(2).all(|pair| pair[0] < pair[1]));
    }

    fn settling(settles: &[f64]) -> Vec<deck::Point> {
        settles.iter().enumerate().map(|(k, &settle_ns)| deck::Point { slew_ns: MAX_TRANSITION_NS, load_pf: 0.1 * (k + 1) as f64, settle_ns, step_ns: 0.02 }).collect()
    }

    #[test]
    fn a_settle_just_short_of_four_edges_fails() {
        let points = settling(&[20.0, 40.0]);
        check_limit_settle(&points, &[1.0, 40.0 / (LIMIT_SETTLE_EDGES * 1.001)]).unwrap();
        let error = format!("{:#}", check_limit_settle(&points, &[1.0, 40.0 / (LIMIT_SETTLE_EDGES * 0.999)]).unwrap_err());
        assert!(error.contains("at 0.2 pF") && error.contains("hold 4.00 edges, fewer than 4"), "{error}");
    }

    #[test]
    fn the_point_of_fewest_edges_is_named_in_either_order() {
        for (slower, load) in [([6.0, 12.0], "at 0.2 pF"), ([12.0, 6.0], "at 0.1 pF")] {
            let error = format!("{:#}", check_limit_settle(&settling(&[20.0, 20.0]), &slower).unwrap_err());
            assert!(error.contains(load), "{error}");
        }
    }

    #[test]
    fn a_settle_check_without_edges_fails() {
        let points = settling(&[20.0, 40.0]);
        assert!(check_limit_settle(&points, &[1.0]).is_err());
        assert!(check_limit_settle(&[], &[]).is_err());
        assert!(check_limit_settle(&points, &[1.0, f64::NAN]).is_err());
        assert!(check_limit_settle(&points, &[1.0, 0.0]).is_err());
    }

    #[test]
    fn every_limit_load_settles_for_four_of_hfo_invhs_4s_weak_edges() {
        // the weak edge at the slow corner, 23.3 ns per pF per unit of drive
        let points = limit_points(4);
        let slower: Vec<f64> = points.iter().map(|point| 23.33 * point.load_pf / 4.0).collect();
        check_limit_settle(&points, &slower).unwrap();
    }

    #[test]
    fn slew_index_rises_to_max_transition() {
        assert!(SLEW_INDEX_NS.windows(2).all(|pair| pair[0] < pair[1]));
        assert_eq!(*SLEW_INDEX_NS.last().unwrap(), MAX_TRANSITION_NS);
    }

    #[test]
    fn unknown_corner_fails() {
        assert!(corner("typ_1p20V_25C").is_ok());
        assert!(corner("nokit_tt").is_err());
    }
}

/// The slew limit fitted on the limit runs of the plan's drawn cells, which must be kit cells,
/// one line per cell and the outcome of holding the stated limit to the fit.
pub fn fit_report(build: &Path, template: &crate::template::Template, plan: &crate::plan::Plan) -> Result<(Vec<String>, Result<()>)> {
    let mut runs = Vec::new();
    for cell in plan.drawn() {
        let kit = template.kit_drive(&cell.name).with_context(|| format!("{} is not a kit inverter or buffer, so it has no kit figure to fit", cell.name))?;
        runs.push(fit::kit_run(&paths::limit_folder(build, &cell.name).join("limit.json"), &cell.name, kit.max_capacitance_pf)?);
    }
    let result = fit::fit(&runs)?;
    let mut lines = vec![format!("{:<14} {:>8} {:>12} {:>10} {:>10}", "cell", "kit", "edge at kit", "slew rule", "bounded")];
    lines.push(format!("{:<14} {:>8} {:>12} {:>10} {:>10}", "", "pF", "ns", "pF", "pF"));
    for cell in &result.cells {
        lines.push(format!(
            "{:<14} {:>8.4} {:>12.4} {:>10.4} {:>10.4}",
            cell.cell,
            cell.kit_max_capacitance_pf,
            cell.transition_at_kit_ns,
            cell.fitted_max_capacitance_pf,
            cell.fitted_max_capacitance_pf.min(cell.kit_max_capacitance_pf)
        ));
    }
    lines.push(format!("  slower edge at {LIMIT_CORNER} and {MAX_TRANSITION_NS} ns input slew; the edge at the kit's max_capacitance is read from each limit run"));
    lines.push(format!("  fitted slew limit {} ns, the slowest of those edges rounded up to 1 ps; the library states {SLEW_LIMIT_NS} ns", result.slew_limit_ns));
    lines.push("  slew rule: the figure at the fitted limit; bounded: the smaller of it and the kit's own".to_string());
    Ok((lines, fit::check_stated(&result, SLEW_LIMIT_NS)))
}
