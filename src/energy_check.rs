//! Internal energy per output edge from benches/energy_check.sp against the Liberty's power tables.

use crate::char::reduce::{load_json, Tables};
use crate::formats::{self, liberty_number, liberty_table, liberty_text, LookupTable};
use anyhow::{bail, Context, Result};
use liberty_parser::liberty::Group;
use liberty_parser::Value;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Each edge must agree within this share of its own bench energy, and the two edges of a cell
/// must differ by more than twice this share of the larger one. We hold an edge to its own energy
/// because an inverter's falling edge is under a tenth of its rising one (-0.90 fJ against 12.26 fJ
/// for hfo_inv_3), so a share of the larger edge would let a factor of 2 on the small one pass.
pub const TOLERANCE: f64 = 0.10;

const USAGE: &str = "usage: hfo energy-check [--bench FILE] [--liberty FILE | --tables DIR] [--plan FILE]
  --bench: the bench's log (build/energy_check/run.log)
  --liberty: the typical Liberty (build/lib/hfo_stdcell_typ_1p20V_25C.lib)
  --tables: a folder of CELL/tables.json instead of the Liberty (build/char/typ_1p20V_25C)
  --plan: the drawn cells to check (cells/plan.toml)";

const COMMAND: crate::cli::Command = crate::cli::Command {
    name: "energy-check",
    usage: USAGE,
    values: &["--bench", "--liberty", "--tables", "--plan"],
    switches: &[],
    words: 0..=0,
};

#[derive(Debug, Clone, PartialEq)]
pub struct BenchPoint {
    pub cell: String,
    pub rise_energy_fj: f64,
    pub fall_energy_fj: f64,
    pub rise_slew_ns: f64,
    pub fall_slew_ns: f64,
    pub load_pf: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Bench {
    pub vdd: f64,
    pub points: Vec<BenchPoint>,
}

/// The value printed as "name = number". A missing, garbled or infinite value fails, and so do
/// two unequal ones.
pub fn figure(log: &str, name: &str) -> Result<f64> {
    let mut values = Vec::new();
    for line in log.lines() {
        let Some((left, right)) = line.split_once('=') else { continue };
        if left.trim() != name {
            continue;
        }
        let word = right.split_whitespace().next().unwrap_or("");
        match word.parse::<f64>() {
            Ok(value) if value.is_finite() => values.push(value),
            _ => bail!("{name} is printed without a finite number: {}", line.trim()),
        }
    }
    match values.as_slice() {
        [] => bail!("{name} is not printed"),
        [first, rest @ ..] if rest.iter().any(|value| value != first) => bail!("{name} is printed with unequal values {values:?}"),
        [first, ..] => Ok(*first),
    }
}

pub fn read_bench(path: &Path, cells: &[String]) -> Result<Bench> {
    let log = std::fs::read_to_string(path).with_context(|| format!("cannot read the bench's log {}", path.display()))?;
    let problem = |error: anyhow::Error| error.context(format!("in {}", path.display()));
    let vdd = figure(&log, "energy_check_vdd").map_err(problem)?;
    if vdd <= 0.0 {
        bail!("{}: energy_check_vdd is {vdd}", path.display());
    }
    let mut points = Vec::new();
    for cell in cells {
        let value = |name: &str| figure(&log, &format!("{cell}_{name}")).map_err(problem);
        let point = BenchPoint {
            cell: cell.clone(),
            rise_energy_fj: value("rise_energy_fj")?,
            fall_energy_fj: value("fall_energy_fj")?,
            rise_slew_ns: value("rise_slew_ns")?,
            fall_slew_ns: value("fall_slew_ns")?,
            load_pf: value("load_pf")?,
        };
        if point.rise_slew_ns <= 0.0 || point.fall_slew_ns <= 0.0 || point.load_pf <= 0.0 {
            bail!("{}: {cell} has a slew or load that is not above zero", path.display());
        }
        points.push(point);
    }
    Ok(Bench { vdd, points })
}

/// Each cell's energy tables in pJ, by the output's edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub source: PathBuf,
    pub vdd: f64,
    pub rise: BTreeMap<String, LookupTable>,
    pub fall: BTreeMap<String, LookupTable>,
}

/// Energies come out in pJ only with ns, V and pF units, which the check insists on.
pub fn read_liberty(path: &Path, cells: &[String]) -> Result<Library> {
    let library = formats::read_liberty(path)?;
    let unit = |name: &str| liberty_text(&library, name).unwrap_or_default().replace(' ', "").to_lowercase();
    let picofarad = matches!(
        library.complex_attribute("capacitive_load_unit").map(Vec::as_slice),
        Some([Value::Float(scale), Value::Expression(unit) | Value::String(unit)]) if *scale == 1.0 && unit.eq_ignore_ascii_case("pf")
    );
    if unit("time_unit") != "1ns" || unit("voltage_unit") != "1v" || !picofarad {
        bail!("{}: the units must be 1ns, 1V and (1,pf) for energy in pJ", path.display());
    }
    let vdd = liberty_number(&library, "nom_voltage").with_context(|| format!("{} gives no nom_voltage as a number", path.display()))?;

    let (mut rise, mut fall) = (BTreeMap::new(), BTreeMap::new());
    for cell in cells {
        let found: Vec<&Group> = library.iter_cells().filter(|group| group.name == *cell).collect();
        let group = match found.as_slice() {
            [group] => *group,
            _ => bail!("{} holds {} cells {cell}, not one", path.display(), found.len()),
        };
        let table = |kind: &str| liberty_table(&library, group, kind).with_context(|| format!("in {}", path.display()));
        rise.insert(cell.clone(), table("rise_power")?);
        fall.insert(cell.clone(), table("fall_power")?);
    }
    Ok(Library { source: path.to_path_buf(), vdd, rise, fall })
}

/// The characteriser's tables, one folder per cell, before the Liberty is written from them.
pub fn read_tables(folder: &Path, cells: &[String]) -> Result<Library> {
    let (mut rise, mut fall) = (BTreeMap::new(), BTreeMap::new());
    let mut vdd = None;
    for cell in cells {
        let path = folder.join(cell).join("tables.json");
        let tables: Tables = load_json(&path, "a characteriser's tables file")?;
        if tables.cell != *cell {
            bail!("{} holds {}, not {cell}", path.display(), tables.cell);
        }
        if vdd.is_some_and(|other| other != tables.vdd) {
            bail!("{} has vdd {} against {} in the other cells", path.display(), tables.vdd, vdd.unwrap_or_default());
        }
        vdd = Some(tables.vdd);
        let table = |name: &str, values: &Vec<Vec<f64>>| {
            LookupTable::new(name, tables.slew_index_ns.clone(), tables.load_index_pf.clone(), values.clone()).with_context(|| format!("in {}", path.display()))
        };
        rise.insert(cell.clone(), table("rise_energy_pj", &tables.rise_energy_pj)?);
        fall.insert(cell.clone(), table("fall_energy_pj", &tables.fall_energy_pj)?);
    }
    let vdd = vdd.context("no cells to read tables for")?;
    Ok(Library { source: folder.to_path_buf(), vdd, rise, fall })
}

// Comparison

#[derive(Debug, Clone, PartialEq)]
pub struct Edge {
    pub edge: &'static str,
    pub slew_ns: f64,
    pub load_pf: f64,
    pub bench_fj: f64,
    pub library_fj: f64,
    pub limit_fj: f64,
}

impl Edge {
    pub fn agrees(&self) -> bool {
        (self.library_fj - self.bench_fj).abs() <= self.limit_fj
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub cell: String,
    pub rise: Edge,
    pub fall: Edge,
    pub separation_fj: f64,
    pub separation_limit_fj: f64,
}

impl Outcome {
    pub fn separated(&self) -> bool {
        self.separation_fj > self.separation_limit_fj
    }
}

pub fn compare(point: &BenchPoint, rise: &LookupTable, fall: &LookupTable) -> Result<Outcome> {
    let edge = |edge: &'static str, table: &LookupTable, slew_ns: f64, bench_fj: f64| -> Result<Edge> {
        let library_pj = table.at(slew_ns, point.load_pf).with_context(|| format!("{} {edge}", point.cell))?;
        Ok(Edge { edge, slew_ns, load_pf: point.load_pf, bench_fj, library_fj: 1000.0 * library_pj, limit_fj: TOLERANCE * bench_fj.abs() })
    };
    let rise = edge("rise", rise, point.rise_slew_ns, point.rise_energy_fj)?;
    let fall = edge("fall", fall, point.fall_slew_ns, point.fall_energy_fj)?;
    let larger = point.rise_energy_fj.abs().max(point.fall_energy_fj.abs());
    Ok(Outcome {
        cell: point.cell.clone(),
        rise,
        fall,
        separation_fj: (point.rise_energy_fj - point.fall_energy_fj).abs(),
        separation_limit_fj: 2.0 * TOLERANCE * larger,
    })
}

/// Every bench cell against its tables. The two must come from the same supply voltage.
pub fn check(bench: &Bench, library: &Library) -> Result<Vec<Outcome>> {
    if (bench.vdd - library.vdd).abs() > 1e-3 {
        bail!("the bench ran at {} V, but {} is for {} V", bench.vdd, library.source.display(), library.vdd);
    }
    bench
        .points
        .iter()
        .map(|point| {
            let missing = || format!("{} has no tables for {}", library.source.display(), point.cell);
            let rise = library.rise.get(&point.cell).with_context(missing)?;
            let fall = library.fall.get(&point.cell).with_context(missing)?;
            compare(point, rise, fall)
        })
        .collect()
}

pub fn report(outcomes: &[Outcome]) -> String {
    let mut lines = vec![format!(
        "{:<14} {:<5} {:>8} {:>8} {:>10} {:>11} {:>9}  verdict",
        "cell", "edge", "slew ns", "load pF", "bench fJ", "library fJ", "limit fJ"
    )];
    for outcome in outcomes {
        for edge in [&outcome.rise, &outcome.fall] {
            lines.push(format!(
                "{:<14} {:<5} {:>8.4} {:>8.4} {:>10.4} {:>11.4} {:>9.4}  {}",
                outcome.cell,
                edge.edge,
                edge.slew_ns,
                edge.load_pf,
                edge.bench_fj,
                edge.library_fj,
                edge.limit_fj,
                if edge.agrees() { "agrees" } else { "MISSES" }
            ));
        }
    }
    for outcome in outcomes {
        lines.push(format!(
            "{}: rise and fall differ by {:.4} fJ, {} the {:.4} fJ of two tolerances on the larger edge",
            outcome.cell,
            outcome.separation_fj,
            if outcome.separated() { "above" } else { "NOT above" },
            outcome.separation_limit_fj
        ));
    }
    lines.join("\n")
}

/// Fails naming every edge that misses and every cell whose edges are too alike to tell apart.
pub fn judge(outcomes: &[Outcome]) -> Result<()> {
    let mut misses = Vec::new();
    for outcome in outcomes {
        for edge in [&outcome.rise, &outcome.fall] {
            if !edge.agrees() {
                misses.push(format!(
                    "{} {}: library {:.4} fJ against bench {:.4} fJ, limit {:.4} fJ",
                    outcome.cell, edge.edge, edge.library_fj, edge.bench_fj, edge.limit_fj
                ));
            }
        }
        if !outcome.separated() {
            misses.push(format!(
                "{}: the bench's edges differ by {:.4} fJ, not more than {:.4} fJ, so a swap could pass",
                outcome.cell, outcome.separation_fj, outcome.separation_limit_fj
            ));
        }
    }
    if outcomes.is_empty() {
        bail!("no cells were compared");
    }
    if !misses.is_empty() {
        bail!("energy check fails:\n  {}", misses.join("\n  "));
    }
    Ok(())
}

pub fn run(args: &[String]) -> Result<()> {
    let arguments = COMMAND.parse(args)?;
    let build = Path::new(crate::paths::BUILD);
    let plan = arguments.path_or("--plan", crate::paths::PLAN);
    let bench = arguments.path_or("--bench", crate::paths::energy_bench(build));
    let cells: Vec<String> = crate::plan::Plan::load(&plan)?.drawn().map(|cell| cell.name.clone()).collect();
    let bench = read_bench(&bench, &cells)?;
    let library = match (arguments.path("--liberty"), arguments.path("--tables")) {
        (Some(_), Some(_)) => bail!("give --liberty or --tables, not both\n{USAGE}"),
        (None, Some(folder)) => read_tables(&folder, &cells)?,
        (Some(path), None) => read_liberty(&path, &cells)?,
        (None, None) => read_liberty(&crate::paths::liberty(build, crate::char::TYPICAL_CORNER), &cells)?,
    };
    let outcomes = check(&bench, &library)?;
    println!("{}", report(&outcomes));
    judge(&outcomes)?;
    println!("energy check: {} cells, every edge within {:.0} % of the bench", outcomes.len(), 100.0 * TOLERANCE);
    Ok(())
}
