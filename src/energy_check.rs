//! Internal energy per output edge from benches/energy_check.sp against the Liberty's power tables.

use anyhow::{bail, Context, Result};
use serde::Deserialize;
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

/// Energies in pJ, indexed [slew][load] as in Liberty's index_1 and index_2.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    pub values_pj: Vec<Vec<f64>>,
}

impl Table {
    pub fn new(slews_ns: Vec<f64>, loads_pf: Vec<f64>, values_pj: Vec<Vec<f64>>) -> Result<Table> {
        for (name, index) in [("slew", &slews_ns), ("load", &loads_pf)] {
            if index.len() < 2 {
                bail!("the {name} index holds {} points, and interpolation needs two", index.len());
            }
            if index.iter().any(|value| !value.is_finite()) || index.windows(2).any(|pair| pair[0] >= pair[1]) {
                bail!("the {name} index {index:?} does not increase");
            }
        }
        if values_pj.len() != slews_ns.len() || values_pj.iter().any(|row| row.len() != loads_pf.len()) {
            let shape: Vec<usize> = values_pj.iter().map(Vec::len).collect();
            bail!("the values have rows of {shape:?} for {} slews and {} loads", slews_ns.len(), loads_pf.len());
        }
        if values_pj.iter().flatten().any(|value| !value.is_finite()) {
            bail!("the values hold a number that is not finite");
        }
        Ok(Table { slews_ns, loads_pf, values_pj })
    }

    /// Bilinear within the table, which must cover the point: we do not extrapolate.
    pub fn at(&self, slew_ns: f64, load_pf: f64) -> Result<f64> {
        let (row, across) = segment(&self.slews_ns, slew_ns).with_context(|| format!("slew {slew_ns} ns"))?;
        let (column, down) = segment(&self.loads_pf, load_pf).with_context(|| format!("load {load_pf} pF"))?;
        let value = |r: usize, c: usize| self.values_pj[r][c];
        let near = value(row, column) * (1.0 - down) + value(row, column + 1) * down;
        let far = value(row + 1, column) * (1.0 - down) + value(row + 1, column + 1) * down;
        Ok(near * (1.0 - across) + far * across)
    }
}

/// The interval of the index that holds x, and x's share of the way along it.
fn segment(index: &[f64], x: f64) -> Result<(usize, f64)> {
    let (first, last) = (index[0], index[index.len() - 1]);
    if !(first..=last).contains(&x) {
        bail!("lies outside the table's {first} to {last}");
    }
    let lower = index.windows(2).position(|pair| x <= pair[1]).unwrap_or(index.len() - 2);
    Ok((lower, (x - index[lower]) / (index[lower + 1] - index[lower])))
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellTables {
    pub cell: String,
    pub rise: Table,
    pub fall: Table,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub source: PathBuf,
    pub vdd: f64,
    pub cells: Vec<CellTables>,
}

// Liberty reading

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>> {
    let mut found = Vec::new();
    let mut characters = text.chars().peekable();
    let mut line = 1;
    while let Some(character) = characters.next() {
        match character {
            '\n' => line += 1,
            // a line continuation, as the kit writes its values
            '\\' => {}
            c if c.is_whitespace() => {}
            '/' if characters.peek() == Some(&'*') => {
                characters.next();
                let start = line;
                let mut previous = ' ';
                loop {
                    match characters.next() {
                        Some('/') if previous == '*' => break,
                        Some(next) => {
                            if next == '\n' {
                                line += 1;
                            }
                            previous = next;
                        }
                        None => bail!("line {start}: a comment is never closed"),
                    }
                }
            }
            '/' if characters.peek() == Some(&'/') => {
                while characters.peek().is_some_and(|&next| next != '\n') {
                    characters.next();
                }
            }
            '"' => {
                let start = line;
                let mut word = String::new();
                loop {
                    match characters.next() {
                        Some('"') => break,
                        Some('\\') if characters.peek() == Some(&'\n') => {}
                        Some(next) => {
                            if next == '\n' {
                                line += 1;
                            }
                            word.push(next);
                        }
                        None => bail!("line {start}: a string is never closed"),
                    }
                }
                found.push((Token::Text(word), start));
            }
            '(' | ')' | '{' | '}' | ':' | ';' | ',' => found.push((Token::Mark(character), line)),
            _ => {
                let mut word = character.to_string();
                while let Some(&next) = characters.peek() {
                    if next.is_whitespace() || "(){}:;,\"\\".contains(next) {
                        break;
                    }
                    word.push(next);
                    characters.next();
                }
                found.push((Token::Word(word), line));
            }
        }
    }
    Ok(found)
}

#[derive(Debug, Default)]
struct Group {
    kind: String,
    arguments: Vec<String>,
    simple: Vec<(String, String)>,
    complex: Vec<(String, Vec<String>)>,
    groups: Vec<Group>,
}

impl Group {
    fn simple(&self, name: &str) -> Option<&str> {
        self.simple.iter().find(|(key, _)| key == name).map(|(_, value)| value.as_str())
    }

    fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex.iter().find(|(key, _)| key == name).map(|(_, values)| values.as_slice())
    }

    fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    fn name(&self) -> &str {
        self.arguments.first().map(String::as_str).unwrap_or("")
    }
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map(|(_, line)| *line).unwrap_or(1)
    }

    fn next(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.at).map(|(token, _)| token.clone());
        self.at += 1;
        token
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|(token, _)| token)
    }

    fn value(&mut self) -> Result<String> {
        let line = self.line();
        match self.next() {
            Some(Token::Word(word) | Token::Text(word)) => Ok(word),
            other => bail!("line {line}: expected a value, found {other:?}"),
        }
    }

    /// Statements up to the closing brace of the group, or to the end of the file at the top.
    fn body(&mut self, group: &mut Group, top: bool) -> Result<()> {
        loop {
            let line = self.line();
            let name = match self.next() {
                None if top => return Ok(()),
                None => bail!("the file ends inside the group {} ({})", group.kind, group.name()),
                Some(Token::Mark('}')) if !top => return Ok(()),
                Some(Token::Mark(';')) => continue,
                Some(Token::Word(word)) => word,
                Some(other) => bail!("line {line}: expected a name, found {other:?}"),
            };
            match self.next() {
                Some(Token::Mark(':')) => {
                    let value = self.value()?;
                    group.simple.push((name, value));
                }
                Some(Token::Mark('(')) => {
                    let mut arguments = Vec::new();
                    loop {
                        match self.peek() {
                            Some(Token::Mark(')')) => {
                                self.next();
                                break;
                            }
                            Some(Token::Mark(',')) => {
                                self.next();
                            }
                            _ => arguments.push(self.value()?),
                        }
                    }
                    if self.peek() == Some(&Token::Mark('{')) {
                        self.next();
                        let mut inner = Group { kind: name, arguments, ..Group::default() };
                        self.body(&mut inner, false)?;
                        group.groups.push(inner);
                    } else {
                        group.complex.push((name, arguments));
                    }
                }
                other => bail!("line {line}: {name} is followed by {other:?}, not by : or ("),
            }
        }
    }
}

fn parse_liberty(text: &str) -> Result<Group> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0 };
    let mut top = Group::default();
    parser.body(&mut top, true)?;
    let alone = top.groups.len() == 1 && top.simple.is_empty() && top.complex.is_empty();
    match top.groups.pop() {
        Some(library) if alone && library.kind == "library" => Ok(library),
        _ => bail!("the file does not hold exactly one library group"),
    }
}

fn numbers(words: &[String]) -> Result<Vec<f64>> {
    words
        .iter()
        .flat_map(|word| word.split(','))
        .map(str::trim)
        .filter(|word| !word.is_empty())
        .map(|word| word.parse::<f64>().with_context(|| format!("{word:?} is not a number")))
        .collect()
}

fn power_table(library: &Group, group: &Group) -> Result<Table> {
    let template = library
        .groups
        .iter()
        .find(|candidate| candidate.kind.ends_with("_template") && candidate.name() == group.name())
        .with_context(|| format!("the table names the template {:?}, which the library lacks", group.name()))?;
    let index = |name: &str| -> Result<Vec<f64>> {
        let words = group.complex(name).or(template.complex(name)).with_context(|| format!("no {name}"))?;
        numbers(words).with_context(|| format!("in {name}"))
    };
    let first = index("index_1")?;
    let second = index("index_2")?;
    let rows: Vec<Vec<f64>> = group
        .complex("values")
        .context("no values")?
        .iter()
        .map(|row| numbers(std::slice::from_ref(row)))
        .collect::<Result<_>>()
        .context("in values")?;

    // Power templates name the slew input_transition_time, delay templates input_net_transition.
    // Liberty lets a template put the load first, so we turn such a table round.
    let slew = |variable: Option<&str>| matches!(variable, Some("input_transition_time" | "input_net_transition"));
    let load = |variable: Option<&str>| variable == Some("total_output_net_capacitance");
    let (one, two) = (template.simple("variable_1"), template.simple("variable_2"));
    match (one, two) {
        _ if slew(one) && load(two) => Table::new(first, second, rows),
        _ if load(one) && slew(two) => {
            if rows.len() != first.len() || rows.iter().any(|row| row.len() != second.len()) {
                bail!("the values do not fit {} loads by {} slews", first.len(), second.len());
            }
            let turned = (0..second.len()).map(|slew| rows.iter().map(|row| row[slew]).collect()).collect();
            Table::new(second, first, turned)
        }
        _ => bail!("the template {} has variables {one:?} and {two:?}, not input slew and load", template.name()),
    }
}

fn liberty_cell(library: &Group, cell: &str) -> Result<CellTables> {
    let mut groups = library.groups("cell").filter(|group| group.name() == cell);
    let group = groups.next().context("the library has no such cell")?;
    if groups.next().is_some() {
        bail!("the library holds the cell twice");
    }
    let pins = |direction: &str| group.groups("pin").filter(move |pin| pin.simple("direction") == Some(direction)).collect::<Vec<_>>();
    let (inputs, outputs) = (pins("input"), pins("output"));
    let ([input], [output]) = (inputs.as_slice(), outputs.as_slice()) else {
        bail!("the cell has {} input and {} output pins, not one each", inputs.len(), outputs.len());
    };
    let arcs: Vec<&Group> = output.groups("internal_power").filter(|arc| arc.simple("related_pin") == Some(input.name())).collect();
    let [arc] = arcs.as_slice() else {
        bail!("pin {} has {} internal_power groups related to {}, not one", output.name(), arcs.len(), input.name());
    };
    let table = |kind: &str| -> Result<Table> {
        let found: Vec<&Group> = arc.groups(kind).collect();
        let [one] = found.as_slice() else {
            bail!("pin {} has {} {kind} tables, not one", output.name(), found.len());
        };
        power_table(library, one).with_context(|| format!("{kind} of pin {}", output.name()))
    };
    Ok(CellTables { cell: cell.to_string(), rise: table("rise_power")?, fall: table("fall_power")? })
}

/// Energies come out in pJ only with ns, V and pF units, which the check insists on.
pub fn read_liberty(path: &Path, cells: &[String]) -> Result<Library> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the Liberty {}", path.display()))?;
    let library = parse_liberty(&text).with_context(|| format!("{} is not a Liberty file we can read", path.display()))?;
    let unit = |name: &str| library.simple(name).unwrap_or("").replace(' ', "").to_lowercase();
    let load_unit: Vec<String> = library.complex("capacitive_load_unit").unwrap_or(&[]).iter().map(|word| word.trim().to_lowercase()).collect();
    if unit("time_unit") != "1ns" || unit("voltage_unit") != "1v" || load_unit != ["1", "pf"] {
        bail!("{}: the units must be 1ns, 1V and (1,pf) for energy in pJ", path.display());
    }
    let vdd = library
        .simple("nom_voltage")
        .context("no nom_voltage")
        .and_then(|word| word.parse::<f64>().context("nom_voltage is not a number"))
        .with_context(|| format!("in {}", path.display()))?;
    let cells = cells
        .iter()
        .map(|cell| liberty_cell(&library, cell).with_context(|| format!("{cell} in {}", path.display())))
        .collect::<Result<_>>()?;
    Ok(Library { source: path.to_path_buf(), vdd, cells })
}

#[derive(Deserialize)]
struct Tables {
    cell: String,
    vdd: f64,
    slew_index_ns: Vec<f64>,
    load_index_pf: Vec<f64>,
    rise_energy_pj: Vec<Vec<f64>>,
    fall_energy_pj: Vec<Vec<f64>>,
}

/// The characteriser's tables, one folder per cell, before the Liberty is written from them.
pub fn read_tables(folder: &Path, cells: &[String]) -> Result<Library> {
    let mut found = Vec::new();
    let mut vdd = None;
    for cell in cells {
        let path = folder.join(cell).join("tables.json");
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        let tables: Tables = serde_json::from_str(&text).with_context(|| format!("{} is not a characteriser's table", path.display()))?;
        if tables.cell != *cell {
            bail!("{} holds {}, not {cell}", path.display(), tables.cell);
        }
        if vdd.is_some_and(|other| other != tables.vdd) {
            bail!("{} has vdd {} against {} in the other cells", path.display(), tables.vdd, vdd.unwrap_or_default());
        }
        vdd = Some(tables.vdd);
        let table = |values: Vec<Vec<f64>>| Table::new(tables.slew_index_ns.clone(), tables.load_index_pf.clone(), values);
        let rise = table(tables.rise_energy_pj).with_context(|| format!("rise_energy_pj in {}", path.display()))?;
        let fall = table(tables.fall_energy_pj).with_context(|| format!("fall_energy_pj in {}", path.display()))?;
        found.push(CellTables { cell: cell.clone(), rise, fall });
    }
    let vdd = vdd.context("no cells to read tables for")?;
    Ok(Library { source: folder.to_path_buf(), vdd, cells: found })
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

    pub fn passes(&self) -> bool {
        self.rise.agrees() && self.fall.agrees() && self.separated()
    }
}

pub fn compare(point: &BenchPoint, tables: &CellTables) -> Result<Outcome> {
    let edge = |edge: &'static str, table: &Table, slew_ns: f64, bench_fj: f64| -> Result<Edge> {
        let library_pj = table.at(slew_ns, point.load_pf).with_context(|| format!("{} {edge}", point.cell))?;
        Ok(Edge { edge, slew_ns, load_pf: point.load_pf, bench_fj, library_fj: 1000.0 * library_pj, limit_fj: TOLERANCE * bench_fj.abs() })
    };
    let rise = edge("rise", &tables.rise, point.rise_slew_ns, point.rise_energy_fj)?;
    let fall = edge("fall", &tables.fall, point.fall_slew_ns, point.fall_energy_fj)?;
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
            let tables = library
                .cells
                .iter()
                .find(|tables| tables.cell == point.cell)
                .with_context(|| format!("{} has no tables for {}", library.source.display(), point.cell))?;
            compare(point, tables)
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
