//! Reduction of one ngspice run
//!
//! Raw crossings and window charges become delay, slew, internal energy, leakage and input
//! capacitance.

use super::deck::Point;
use super::waveform::Waveform;
use super::{Corner, Function};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// What the deck printed for one point, in seconds and coulombs as ngspice gives them.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Raw {
    pub in_rise: f64,
    pub in_fall: f64,
    pub first_mid: f64,
    pub first_low: f64,
    pub first_high: f64,
    pub second_mid: f64,
    pub second_low: f64,
    pub second_high: f64,
    pub vdd_first: f64,
    pub vdd_second: f64,
    pub in_first: f64,
    pub in_second: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct RunLog {
    /// VDD current with the input held low and high, A
    pub leakage_low: f64,
    pub leakage_high: f64,
    /// current the input source delivers in the high state, A; the gates leak it to the rails
    pub input_leakage_high: f64,
    pub points: Vec<Raw>,
    /// each point's load as the simulator held it, pF
    pub loads_pf: Vec<f64>,
}

const ERROR_MARKS: [&str; 8] = ["error", "failed", "no such vector", "aborted", "timestep too small", "could not find", "unable to open", "undefined"];

/// Reads an ngspice log of a characterisation deck; anything short of every point is an error.
pub fn parse_log(text: &str, expected_points: usize) -> Result<RunLog> {
    if let Some(line) = text.lines().find(|line| {
        let lower = line.to_ascii_lowercase();
        ERROR_MARKS.iter().any(|mark| lower.contains(mark)) && !lower.starts_with("raw ") && !lower.starts_with("leakage ")
    }) {
        bail!("ngspice reported: {}", line.trim());
    }
    let mut leakage = BTreeMap::new();
    let mut points: BTreeMap<usize, Raw> = BTreeMap::new();
    let mut loads: BTreeMap<usize, f64> = BTreeMap::new();
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let value = |word: &str| -> Result<f64> {
            let value: f64 = word.parse().with_context(|| format!("line {}: '{word}' is not a number", number + 1))?;
            if !value.is_finite() {
                bail!("line {}: {word} is not finite", number + 1);
            }
            Ok(value)
        };
        match words.first() {
            Some(&"leakage") => {
                if words.len() != 4 || !matches!(words[1], "low" | "high") {
                    bail!("line {}: '{line}' is not a leakage line", number + 1);
                }
                if leakage.insert(words[1], (value(words[2])?, value(words[3])?)).is_some() {
                    bail!("line {}: leakage {} printed twice", number + 1, words[1]);
                }
            }
            Some(&"raw") => {
                if words.len() != 14 {
                    bail!("line {}: a raw line needs an index and 12 values, it has {} words", number + 1, words.len());
                }
                let index: usize = words[1].parse().with_context(|| format!("line {}: bad point index", number + 1))?;
                let v = words[2..].iter().map(|word| value(word)).collect::<Result<Vec<_>>>()?;
                let raw = Raw {
                    in_rise: v[0],
                    in_fall: v[1],
                    first_mid: v[2],
                    first_low: v[3],
                    first_high: v[4],
                    second_mid: v[5],
                    second_low: v[6],
                    second_high: v[7],
                    vdd_first: v[8],
                    vdd_second: v[9],
                    in_first: v[10],
                    in_second: v[11],
                };
                if points.insert(index, raw).is_some() {
                    bail!("line {}: point {index} printed twice", number + 1);
                }
            }
            Some(&"load") => {
                if words.len() != 3 {
                    bail!("line {}: '{line}' is not a load line of an index and a capacitance", number + 1);
                }
                let index: usize = words[1].parse().with_context(|| format!("line {}: bad point index", number + 1))?;
                if loads.insert(index, super::round_to(value(words[2])? * 1e12, 9)).is_some() {
                    bail!("line {}: the load of point {index} printed twice", number + 1);
                }
            }
            _ => {}
        }
    }
    let (Some(&(leakage_low, _)), Some(&(leakage_high, input_leakage_high))) = (leakage.get("low"), leakage.get("high")) else {
        bail!("the log has no leakage line for both input states");
    };
    if points.len() != expected_points || points.keys().copied().ne(0..expected_points) {
        bail!("the log holds {} of the {expected_points} points", points.len());
    }
    if loads.len() != expected_points || loads.keys().copied().ne(0..expected_points) {
        bail!("the log holds the loads of {} of the {expected_points} points", loads.len());
    }
    Ok(RunLog { leakage_low, leakage_high, input_leakage_high, points: points.into_values().collect(), loads_pf: loads.into_values().collect() })
}

/// ngspice echoes the deck's first line, lowercased, as "Circuit: hfo char: CELL at CORNER".
pub fn check_title(text: &str, cell: &str, corner: &str) -> Result<()> {
    let titles: Vec<&str> = text.lines().filter_map(|line| line.strip_prefix("Circuit:")).map(str::trim).collect();
    let expected = format!("hfo char: {cell} at {corner}");
    match titles.as_slice() {
        [title] if title.eq_ignore_ascii_case(&expected) => Ok(()),
        [title] => bail!("the log's title is \"{title}\", so it is not the run of {cell} at {corner}"),
        _ => bail!("the log has {} title lines (Circuit: ...), not one naming {cell} at {corner}", titles.len()),
    }
}

/// ngspice prints six significant digits, which moves a crossing by up to 5e-6 of its time.
pub const CROSSING_TOLERANCE: f64 = 1e-5;

/// Where the input of a point crosses half-way on its rise and on its fall, in s. The rise
/// depends on the slew and the fall on the settling time too, so each point of a run has its own.
pub fn input_crossings(point: &Point, waveform: &Waveform) -> (f64, f64) {
    let (rise, fall, _) = point.times(waveform);
    let slew = point.slew_ns;
    ((rise + waveform.rise.time_to(0.5, slew)) * 1e-9, (fall + waveform.fall.time_to(0.5, slew)) * 1e-9)
}

fn off(measured: f64, expected: f64) -> bool {
    (measured - expected).abs() > CROSSING_TOLERANCE * expected.abs()
}

/// ngspice prints a load to six significant digits as well.
pub const LOAD_TOLERANCE: f64 = 1e-5;

/// Each point's load against the load the simulator printed for it, so a points file of another
/// cell, drive or order shows even where the input crossings agree.
pub fn check_loads(points: &[Point], log: &RunLog) -> Result<()> {
    if points.len() != log.loads_pf.len() {
        bail!("the log holds {} loads, the deck {} points", log.loads_pf.len(), points.len());
    }
    for (index, (point, &simulated)) in points.iter().zip(&log.loads_pf).enumerate() {
        if (simulated - point.load_pf).abs() > LOAD_TOLERANCE * point.load_pf.abs() {
            bail!("point {index} has load {} pF, but the run simulated it at {simulated} pF; the points are not those of this run", point.load_pf);
        }
    }
    Ok(())
}

/// Two points apart by twice the tolerance, so the line of one is never taken for the other.
fn apart(a: f64, b: f64) -> bool {
    (a - b).abs() > 2.0 * CROSSING_TOLERANCE * a.abs().max(b.abs())
}

/// The deck labels each raw line with its point's index only, so a line under the wrong label
/// shows by its input crossings, which must be those of the labelled point.
pub fn check_labels(points: &[Point], waveform: &Waveform, log: &RunLog) -> Result<()> {
    if points.len() != log.points.len() {
        bail!("the log holds {} points, the deck {}", log.points.len(), points.len());
    }
    let crossings: Vec<(f64, f64)> = points.iter().map(|point| input_crossings(point, waveform)).collect();
    for (i, a) in crossings.iter().enumerate() {
        if let Some(j) = crossings.iter().skip(i + 1).position(|b| !apart(a.0, b.0) && !apart(a.1, b.1)) {
            bail!("points {i} and {} have the same input crossings, so their lines could be swapped unseen", i + 1 + j);
        }
    }
    for (index, ((point, raw), (rise, fall))) in points.iter().zip(&log.points).zip(&crossings).enumerate() {
        if off(raw.in_rise, *rise) || off(raw.in_fall, *fall) {
            bail!(
                "the line of point {index} has the input half-way at {:.6} and {:.6} ns, but point {index} (slew {} ns, load {} pF) has it at {:.6} and {:.6} ns; the lines are mislabelled",
                raw.in_rise * 1e9,
                raw.in_fall * 1e9,
                point.slew_ns,
                point.load_pf,
                rise * 1e9,
                fall * 1e9
            );
        }
    }
    Ok(())
}

/// The figures of one point, in ns, pJ and pF.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figures {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
    pub rise_energy: f64,
    pub fall_energy: f64,
    pub input_rise_capacitance: f64,
    pub input_fall_capacitance: f64,
}

/// One output edge read off its three crossings, in s: delay from the input's crossing, and slew.
fn edge(input: f64, mid: f64, low: f64, high: f64, rising: bool, what: &str) -> Result<(f64, f64)> {
    let slew = if rising { high - low } else { low - high };
    if slew <= 0.0 {
        bail!("the {what} output edge crosses 20 % and 80 % in the wrong order; it glitched or never switched");
    }
    Ok((mid - input, slew))
}

pub fn figures(raw: &Raw, point: &Point, waveform: &Waveform, function: &Function, vdd: f64, leakage_low: f64, leakage_high: f64) -> Result<Figures> {
    let (rise, fall, stop) = point.times(waveform);
    let (rise, fall, stop) = (rise * 1e-9, fall * 1e-9, stop * 1e-9);
    let load = point.load_pf * 1e-12;

    // the first window follows the input's rise, the second its fall
    let first_rising = !function.inverting;
    let (first_delay, first_slew) = edge(raw.in_rise, raw.first_mid, raw.first_low, raw.first_high, first_rising, "first")?;
    let (second_delay, second_slew) = edge(raw.in_fall, raw.second_mid, raw.second_low, raw.second_high, !first_rising, "second")?;

    // ngspice counts a source's current as flowing into its positive node, so the input source's
    // charge is negative while it charges the gates and positive while it takes the charge back
    if !(raw.in_first < 0.0 && raw.in_second > 0.0) {
        bail!(
            "the input source's charge is {:e} C over the rise and {:e} C over the fall, but it must be below 0 over the rise and above 0 over the fall",
            raw.in_first,
            raw.in_second
        );
    }

    // supply energy of each window less leakage in the state the input leaves behind
    let first_energy = -raw.vdd_first * vdd - leakage_high * vdd * (fall - rise);
    let second_energy = -raw.vdd_second * vdd - leakage_low * vdd * (stop - fall);
    let charged = load * vdd * vdd;
    let (rise_energy, fall_energy) = if first_rising { (first_energy - charged, second_energy) } else { (second_energy - charged, first_energy) };
    let ((cell_rise, rise_transition), (cell_fall, fall_transition)) =
        if first_rising { ((first_delay, first_slew), (second_delay, second_slew)) } else { ((second_delay, second_slew), (first_delay, first_slew)) };

    Ok(Figures {
        cell_rise: cell_rise * 1e9,
        cell_fall: cell_fall * 1e9,
        rise_transition: rise_transition * 1e9,
        fall_transition: fall_transition * 1e9,
        rise_energy: rise_energy * 1e12,
        fall_energy: fall_energy * 1e12,
        input_rise_capacitance: -raw.in_first / vdd * 1e12,
        input_fall_capacitance: raw.in_second / vdd * 1e12,
    })
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct InputCapacitance {
    pub rise: f64,
    pub fall: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Leakage {
    pub low: f64,
    pub high: f64,
}

/// The tables of one cell at one corner, indexed [slew][load].
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Tables {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub temperature: f64,
    pub input: String,
    pub output: String,
    pub inverting: bool,
    pub max_transition_ns: f64,
    pub max_capacitance_pf: f64,
    pub slew_index_ns: Vec<f64>,
    pub load_index_pf: Vec<f64>,
    pub cell_rise_ns: Vec<Vec<f64>>,
    pub cell_fall_ns: Vec<Vec<f64>>,
    pub rise_transition_ns: Vec<Vec<f64>>,
    pub fall_transition_ns: Vec<Vec<f64>>,
    pub rise_energy_pj: Vec<Vec<f64>>,
    pub fall_energy_pj: Vec<Vec<f64>>,
    pub input_capacitance_pf: InputCapacitance,
    pub leakage_pw: Leakage,
}

pub(crate) fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1.0)
}

/// What a table holds, for the rules its entries keep.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum TableKind {
    Delay,
    Transition,
    Energy,
}

/// An entry may lie outside the span of its neighbours in the table by this many times the
/// larger of their largest magnitude and the median magnitude of both edges' tables of its kind.
/// The real tables need at most 0.55 (hfo_invhs_4's cell_rise at the largest slews), while a
/// charge of the wrong sign (-0.47 pJ among 0.012 pJ) gives about 40 and a x100 slip about 100.
pub const NEIGHBOUR_FACTOR: f64 = 3.0;

pub fn check_index(name: &str, index: &[f64]) -> Result<()> {
    if index.len() < 2 {
        bail!("{name} has {} entries, a table needs at least 2", index.len());
    }
    if let Some(bad) = index.iter().find(|value| !value.is_finite() || **value <= 0.0) {
        bail!("{name} holds {bad}, every entry must be positive");
    }
    for (position, pair) in index.windows(2).enumerate() {
        if pair[1] <= pair[0] {
            bail!("{name} is not increasing at entries {position} and {} ({} then {})", position + 1, pair[0], pair[1]);
        }
    }
    Ok(())
}

/// The shape of a table and the rules of its kind. A delay may be negative, since a skewed
/// cell's output can cross half-way before a slow input does (hfo_invhs_4 gives -0.19 ns at the
/// largest slew), but not by half a straight ramp of the slew (0.83 slews) or more, about where
/// the driver waveform's edges begin.
/// Delays and transitions must not fall as the load rises at one slew. No tolerance is needed
/// because the smallest rise from one load to the next in the real tables is 6.6 %, and the
/// simulator's noise is a few 1e-5 of an entry (hfo_inv_3's rise transition at 0.1944 pF reads
/// 0.26557 and 0.26558 ns at two small slews, where the slew no longer matters).
pub fn check_table(name: &str, kind: TableKind, slews: &[f64], loads: &[f64], table: &[Vec<f64>]) -> Result<()> {
    let (rows, columns) = (slews.len(), loads.len());
    if table.len() != rows {
        bail!("{name} has {} rows, but the slew index has {rows} entries", table.len());
    }
    for (row, (values, slew)) in table.iter().zip(slews).enumerate() {
        if values.len() != columns {
            bail!("row {row} of {name} has {} entries, but the load index has {columns}", values.len());
        }
        if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
            bail!("row {row} of {name} holds {bad}");
        }
        match kind {
            TableKind::Delay => {
                let earliest = -slew / 0.6 / 2.0;
                if let Some(bad) = values.iter().find(|value| **value <= earliest) {
                    bail!("row {row} of {name} holds {bad}, but at slew {slew} ns a delay must be above {earliest:.6} ns, about where the input edge starts");
                }
            }
            TableKind::Transition => {
                if let Some(bad) = values.iter().find(|value| **value <= 0.0) {
                    bail!("row {row} of {name} holds {bad}, but a transition must be positive");
                }
            }
            TableKind::Energy => {}
        }
        if kind != TableKind::Energy {
            if let Some(k) = (1..columns).find(|&k| values[k] < values[k - 1]) {
                bail!(
                    "{name} falls from {} to {} ns between loads {} and {} pF at slew {slew} ns, but a larger load cannot speed the output",
                    values[k - 1],
                    values[k],
                    loads[k - 1],
                    loads[k]
                );
            }
        }
    }
    Ok(())
}

/// The median magnitude of the entries of some tables.
pub fn typical_size(tables: &[&[Vec<f64>]]) -> f64 {
    let mut sizes: Vec<f64> = tables.iter().flat_map(|table| table.iter().flatten().map(|value| value.abs())).collect();
    if sizes.is_empty() {
        return 0.0;
    }
    sizes.sort_by(f64::total_cmp);
    let middle = sizes.len() / 2;
    if sizes.len() % 2 == 0 {
        (sizes[middle - 1] + sizes[middle]) / 2.0
    } else {
        sizes[middle]
    }
}

/// Each entry against the entries beside it in slew and in load; see NEIGHBOUR_FACTOR.
pub fn check_neighbours(name: &str, slews: &[f64], loads: &[f64], table: &[Vec<f64>], typical: f64) -> Result<()> {
    for (i, row) in table.iter().enumerate() {
        for (j, &value) in row.iter().enumerate() {
            let neighbours: Vec<f64> = [(i.wrapping_sub(1), j), (i + 1, j), (i, j.wrapping_sub(1)), (i, j + 1)]
                .iter()
                .filter_map(|&(k, l)| table.get(k).and_then(|row| row.get(l)).copied())
                .collect();
            if neighbours.is_empty() {
                continue;
            }
            let lowest = neighbours.iter().copied().fold(f64::INFINITY, f64::min);
            let highest = neighbours.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            let scale = neighbours.iter().fold(typical, |largest, neighbour| largest.max(neighbour.abs()));
            let outside = (value - highest).max(lowest - value);
            if outside > NEIGHBOUR_FACTOR * scale {
                bail!(
                    "{name} holds {value} at slew {} ns and load {} pF, {:.3} beyond its neighbours' {lowest} to {highest}, more than {NEIGHBOUR_FACTOR} times {scale}",
                    slews[i],
                    loads[j],
                    outside
                );
            }
        }
    }
    Ok(())
}

impl Tables {
    /// The tables' own consistency and their fit to the cell, corner and function; `path` names
    /// their source in messages.
    pub fn check(&self, path: &Path, cell: &str, corner: &Corner, function: &Function) -> Result<()> {
        let file = path.display();
        if self.cell != cell {
            bail!("{file} holds the tables of {}, not {cell}", self.cell);
        }
        if self.corner != corner.name {
            bail!("{file} holds corner {}, not {}", self.corner, corner.name);
        }
        if !same(self.vdd, corner.vdd) || !same(self.temperature, corner.temperature) {
            bail!("{file}: {} V and {} C are not the {} V and {} C of {}", self.vdd, self.temperature, corner.vdd, corner.temperature, corner.name);
        }
        if self.input != function.input || self.output != function.output || self.inverting != function.inverting {
            bail!(
                "{file}: input {}, output {} and inverting = {} do not fit the planned function {} = {}",
                self.input,
                self.output,
                self.inverting,
                function.output,
                function.liberty()
            );
        }

        let (slews, loads) = (&self.slew_index_ns, &self.load_index_pf);
        check_index("slew_index_ns", slews).with_context(|| format!("{file}"))?;
        check_index("load_index_pf", loads).with_context(|| format!("{file}"))?;
        let largest_slew = slews[slews.len() - 1];
        let largest_load = loads[loads.len() - 1];
        if !same(self.max_transition_ns, largest_slew) {
            bail!("{file}: max_transition_ns {} is not the largest slew index {largest_slew}", self.max_transition_ns);
        }
        if !same(self.max_capacitance_pf, largest_load) {
            bail!("{file}: max_capacitance_pf {} is not the largest load index {largest_load}", self.max_capacitance_pf);
        }

        let pairs = [
            (TableKind::Delay, [("cell_rise_ns", &self.cell_rise_ns), ("cell_fall_ns", &self.cell_fall_ns)]),
            (TableKind::Transition, [("rise_transition_ns", &self.rise_transition_ns), ("fall_transition_ns", &self.fall_transition_ns)]),
            (TableKind::Energy, [("rise_energy_pj", &self.rise_energy_pj), ("fall_energy_pj", &self.fall_energy_pj)]),
        ];
        for (kind, tables) in &pairs {
            for (name, table) in tables {
                check_table(name, *kind, slews, loads, table).with_context(|| format!("{file}"))?;
            }
        }
        for (_, tables) in &pairs {
            let typical = typical_size(&[tables[0].1, tables[1].1]);
            for (name, table) in tables {
                check_neighbours(name, slews, loads, table, typical).with_context(|| format!("{file}"))?;
            }
        }

        let capacitance = &self.input_capacitance_pf;
        if !(capacitance.rise > 0.0 && capacitance.fall > 0.0 && capacitance.rise.is_finite() && capacitance.fall.is_finite()) {
            bail!("{file}: input capacitance {} (rise) and {} (fall) must both be positive", capacitance.rise, capacitance.fall);
        }
        let leakage = &self.leakage_pw;
        if !(leakage.low >= 0.0 && leakage.high >= 0.0 && leakage.low.is_finite() && leakage.high.is_finite()) {
            bail!("{file}: leakage {} (input low) and {} (input high) must not be negative", leakage.low, leakage.high);
        }
        Ok(())
    }
}

pub(crate) fn significant(value: f64) -> f64 {
    if value == 0.0 {
        return 0.0;
    }
    let digits = 6 - value.abs().log10().ceil() as i32;
    super::round_to(value, digits.max(0))
}

/// The grid of a cell and corner from its run, with the point the input capacitance is read at
/// (the first load, the slew of the kit's third index entry).
pub fn tables(
    cell: &str,
    function: &Function,
    corner: &Corner,
    max_capacitance_pf: f64,
    slews: &[f64],
    loads: &[f64],
    points: &[Point],
    waveform: &Waveform,
    log: &RunLog,
) -> Result<Tables> {
    if points.len() != slews.len() * loads.len() || log.points.len() != points.len() {
        bail!("{cell}: {} points and {} results for a {} by {} grid", points.len(), log.points.len(), slews.len(), loads.len());
    }
    let mut grid: Vec<Vec<Figures>> = Vec::new();
    for (i, &slew) in slews.iter().enumerate() {
        let mut row = Vec::new();
        for (j, &load) in loads.iter().enumerate() {
            let index = i * loads.len() + j;
            let point = &points[index];
            if point.slew_ns != slew || point.load_pf != load {
                bail!("{cell}: point {index} is at {} ns and {} pF, not on the grid at {slew} ns and {load} pF", point.slew_ns, point.load_pf);
            }
            let figures = figures(&log.points[index], point, waveform, function, corner.vdd, log.leakage_low, log.leakage_high)
                .with_context(|| format!("{cell} at {}, slew {slew} ns, load {load} pF", corner.name))?;
            row.push(figures);
        }
        grid.push(row);
    }
    let table = |pick: &dyn Fn(&Figures) -> f64| -> Vec<Vec<f64>> { grid.iter().map(|row| row.iter().map(|f| significant(pick(f))).collect()).collect() };
    let reference = &grid[slews.len().min(3) - 1][0];
    Ok(Tables {
        cell: cell.to_string(),
        corner: corner.name.to_string(),
        vdd: corner.vdd,
        temperature: corner.temperature,
        input: function.input.clone(),
        output: function.output.clone(),
        inverting: function.inverting,
        max_transition_ns: super::MAX_TRANSITION_NS,
        max_capacitance_pf,
        slew_index_ns: slews.to_vec(),
        load_index_pf: loads.to_vec(),
        cell_rise_ns: table(&|f| f.cell_rise),
        cell_fall_ns: table(&|f| f.cell_fall),
        rise_transition_ns: table(&|f| f.rise_transition),
        fall_transition_ns: table(&|f| f.fall_transition),
        rise_energy_pj: table(&|f| f.rise_energy),
        fall_energy_pj: table(&|f| f.fall_energy),
        input_capacitance_pf: InputCapacitance { rise: significant(reference.input_rise_capacitance), fall: significant(reference.input_fall_capacitance) },
        // Every source's power counts, because the input held at VDD feeds its gates' leakage too.
        leakage_pw: Leakage {
            low: significant(log.leakage_low * corner.vdd * 1e12),
            high: significant((log.leakage_high + log.input_leakage_high) * corner.vdd * 1e12),
        },
    })
}

pub fn slower_transition(figures: &Figures) -> f64 {
    figures.rise_transition.max(figures.fall_transition)
}

/// The largest load at which the slower output edge stays within max_transition, found between
/// the limit run's loads; rounded down to 0.1 fF.
pub fn max_capacitance(loads_pf: &[f64], slower_transition_ns: &[f64], max_transition_ns: f64) -> Result<f64> {
    if loads_pf.len() != slower_transition_ns.len() || loads_pf.len() < 2 {
        bail!("the limit run needs two or more loads with a transition each");
    }
    check_index("the limit run's loads", loads_pf)?;
    if let Some(bad) = slower_transition_ns.iter().find(|value| !value.is_finite() || **value <= 0.0) {
        bail!("the limit run gives a slower edge of {bad} ns, but a transition must be positive");
    }
    for k in 1..loads_pf.len() {
        if slower_transition_ns[k] < slower_transition_ns[k - 1] {
            bail!(
                "the slower edge falls from {} ns at {} pF to {} ns at {} pF, but a larger load cannot speed it",
                slower_transition_ns[k - 1],
                loads_pf[k - 1],
                slower_transition_ns[k],
                loads_pf[k]
            );
        }
    }
    if slower_transition_ns[0] > max_transition_ns {
        bail!("the slower edge is {} ns at the smallest limit load {} pF, already past {max_transition_ns} ns", slower_transition_ns[0], loads_pf[0]);
    }
    for k in 1..loads_pf.len() {
        if slower_transition_ns[k] > max_transition_ns {
            let (l0, l1, t0, t1) = (loads_pf[k - 1], loads_pf[k], slower_transition_ns[k - 1], slower_transition_ns[k]);
            let crossing = l0 + (max_transition_ns - t0) * (l1 - l0) / (t1 - t0);
            return Ok((crossing * 1e4).floor() / 1e4);
        }
    }
    bail!(
        "the slower edge stays within {max_transition_ns} ns up to the largest limit load {} pF; the limit loads do not reach max_capacitance",
        loads_pf.last().unwrap()
    )
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Limit {
    pub cell: String,
    pub corner: String,
    pub max_transition_ns: f64,
    /// the slower edge's limit that the slew rule holds
    pub slew_limit_ns: f64,
    /// the smaller of the two bounds below
    pub max_capacitance_pf: f64,
    /// where the slower edge reaches the slew limit
    pub slew_max_capacitance_pf: f64,
    /// the kit's max_capacitance per unit of drive times ours
    pub drive_max_capacitance_pf: f64,
    pub loads_pf: Vec<f64>,
    pub slower_transition_ns: Vec<f64>,
}

pub fn load_json<T: serde::de::DeserializeOwned>(path: &Path, what: &str) -> Result<T> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {what} {}", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("{} is not {what}", path.display()))
}
