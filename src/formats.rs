//! Readers and writers of the kit's GDS, LEF and Liberty files.

use crate::char::reduce::{check_index, check_table, TableKind};
use anyhow::{anyhow, bail, Context, Error, Result};
use gds21::GdsError;
use lef21::{LefError, LefLibrary};
use liberty_parser::liberty::Group;
use liberty_parser::Value;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};

/// Statements lef21 3.0.0-pre.2 rejects.
pub const LEF_DROPPED: [&str; 4] = ["PROPERTYDEFINITIONS", "PROPERTY", "ANTENNAMODEL", "NETEXPR"];

/// lef21 errors print as debug structures, so we put what they hold in words.
pub fn lef_problem(error: &LefError) -> String {
    match error {
        LefError::Lex {
            next_char: Some(character),
            line,
            ..
        } => format!("line {line}: no LEF word starts with {character:?}"),
        LefError::Lex {
            next_char: None,
            line,
            ..
        } => format!("line {line}: the file ends inside a word"),
        LefError::Parse { msg, tp, state } => {
            // lef21 exports neither the type of `tp` nor that of `state`, so we read what they
            // hold (the kind of error, the line and the word) from their debug text.
            let kind = format!("{tp:?}");
            let expected = debug_field(&kind, "expected: ")
                .map(|text| text.trim_end_matches('}').trim().trim_matches('"'))
                .unwrap_or("");
            let variant: String = kind
                .chars()
                .take_while(char::is_ascii_alphanumeric)
                .collect();
            let problem = match variant.as_str() {
                "Unsupported" => "a statement lef21 does not support".to_string(),
                "InvalidKey" => "a keyword that does not belong here".to_string(),
                "InvalidValue" => "a value that does not belong here".to_string(),
                "InvalidToken" => format!("expected a {}", expected.to_lowercase()),
                "RequiredWord" => format!("expected {expected}"),
                _ => "a syntax error".to_string(),
            };
            let problem = match msg {
                Some(msg) => format!("{problem} ({msg})"),
                None => problem,
            };

            let state = format!("{state:?}");
            let line = debug_field(&state, "line_num: ").and_then(|text| {
                let digits: String = text.chars().take_while(char::is_ascii_digit).collect();
                digits.parse::<usize>().ok()
            });
            let word = debug_field(&state, "token: \"").map(|text| {
                let mut escaped = false;
                text.chars()
                    .take_while(|&character| {
                        let end = character == '"' && !escaped;
                        escaped = character == '\\' && !escaped;
                        !end
                    })
                    .collect::<String>()
            });
            match (line, word) {
                (Some(line), Some(word)) => format!("line {line}, at {word}: {problem}"),
                (Some(line), None) => format!("line {line}: {problem}"),
                _ => problem,
            }
        }
        LefError::Boxed(inner) => inner.to_string(),
        LefError::Str(text) => text.clone(),
    }
}

fn debug_field<'a>(text: &'a str, label: &str) -> Option<&'a str> {
    text.find(label).map(|at| &text[at + label.len()..])
}

/// Blanks the statements lef21 rejects. Newlines stay, so lef21's line numbers still
/// point into the kit's own file. Returns the counts in the order of `LEF_DROPPED`.
pub fn clean_lef(text: &str) -> Result<(String, [usize; 4])> {
    let tokens = lef_tokens(text);
    let mut bytes = text.as_bytes().to_vec();
    let mut counts = [0; 4];
    let line_of = |offset: usize| text[..offset].matches('\n').count() + 1;

    let mut index = 0;
    while index < tokens.len() {
        let (start, word) = tokens[index];
        let Some(kind) = LEF_DROPPED.iter().position(|dropped| *dropped == word) else {
            index += 1;
            continue;
        };
        let after_end = if word == "PROPERTYDEFINITIONS" {
            (index + 1..tokens.len().saturating_sub(1))
                .find(|&next| tokens[next].1 == "END" && tokens[next + 1].1 == word)
                .map(|next| next + 1)
        } else {
            (index + 1..tokens.len()).find(|&next| tokens[next].1 == ";")
        };
        let Some(last) = after_end else {
            bail!("line {}: the {word} statement has no end", line_of(start));
        };
        let end = tokens[last].0 + tokens[last].1.len();
        for byte in &mut bytes[start..end] {
            if *byte != b'\n' {
                *byte = b' ';
            }
        }
        counts[kind] += 1;
        index = last + 1;
    }

    let clean = String::from_utf8(bytes).context("blanking split a character")?;
    Ok((clean, counts))
}

fn lef_tokens(text: &str) -> Vec<(usize, &str)> {
    let bytes = text.as_bytes();
    let mut tokens = Vec::new();
    let mut position = 0;
    while position < bytes.len() {
        let byte = bytes[position];
        if byte.is_ascii_whitespace() {
            position += 1;
        } else if byte == b'#' {
            while position < bytes.len() && bytes[position] != b'\n' {
                position += 1;
            }
        } else if byte == b'"' {
            let start = position;
            position += 1;
            while position < bytes.len() && bytes[position] != b'"' {
                position += 1;
            }
            position = (position + 1).min(bytes.len());
            tokens.push((start, &text[start..position]));
        } else {
            let start = position;
            while position < bytes.len() && !bytes[position].is_ascii_whitespace() {
                position += 1;
            }
            tokens.push((start, &text[start..position]));
        }
    }
    tokens
}
/// gds21 errors print as debug structures, so we put what they hold in words.
pub fn gds_problem(error: &GdsError) -> String {
    match error {
        GdsError::RecordLen(length) => {
            format!("a record header gives a length of {length} bytes, which is odd or under 4")
        }
        GdsError::InvalidRecordType(record_type) => {
            format!("a record header gives the type {record_type}, which is no GDS record")
        }
        GdsError::InvalidDataType(data_type) => {
            format!("a record header gives the data type {data_type}, which is no GDS data type")
        }
        GdsError::RecordDecode(record_type, data_type, length) => format!(
            "a {} record holds {length} bytes of {} data, which do not fit it",
            record_name(record_type),
            record_name(data_type)
        ),
        GdsError::Unsupported(record, context) => {
            let record = record
                .as_ref()
                .map(record_name)
                .unwrap_or_else(|| "record".to_string());
            match context {
                Some(context) => format!(
                    "a {record} record inside a {} is not supported",
                    record_name(context)
                ),
                None => format!("a {record} record is not supported"),
            }
        }
        GdsError::Parse {
            msg,
            record,
            recordnum,
            bytepos,
            ..
        } => format!(
            "{msg} (gds21 stopped at record {recordnum}, {}, near byte {bytepos})",
            record_name(record)
        ),
        GdsError::Boxed(inner) => match inner.downcast_ref::<std::io::Error>() {
            Some(io) if io.kind() == std::io::ErrorKind::UnexpectedEof => {
                "the file ends early, before its ENDLIB record".to_string()
            }
            _ => inner.to_string(),
        },
        GdsError::Str(text) => text.clone(),
    }
}

/// The GDS name of a record from gds21's debug text, which starts with the variant.
fn record_name(value: &impl std::fmt::Debug) -> String {
    format!("{value:?}")
        .chars()
        .take_while(char::is_ascii_alphanumeric)
        .collect::<String>()
        .to_uppercase()
}


pub fn gds_error(path: &Path, error: &GdsError) -> Error {
    anyhow!("{}: {}", path.display(), gds_problem(error))
}

pub fn lef_error(path: &Path, error: &LefError) -> Error {
    anyhow!("{}: {}", path.display(), lef_problem(error))
}

static COPIES: AtomicUsize = AtomicUsize::new(0);

/// Reads a LEF file through a cleaned copy, with a message that names the file.
pub fn read_lef(path: &Path) -> Result<LefLibrary> {
    let text = std::fs::read_to_string(path).map_err(|error| match error.kind() {
        std::io::ErrorKind::NotFound => anyhow!("{}: no such file", path.display()),
        _ => anyhow!("{}: cannot be read ({error})", path.display()),
    })?;
    let (clean, _) = clean_lef(&text).with_context(|| format!("{} is not LEF that lef21 reads", path.display()))?;
    let copy = std::env::temp_dir().join(format!("hfo-{}-{}.clean.lef", std::process::id(), COPIES.fetch_add(1, Ordering::Relaxed)));
    std::fs::write(&copy, clean).with_context(|| format!("cannot write the cleaned copy {}", copy.display()))?;
    let library = LefLibrary::open(&copy);
    let _ = std::fs::remove_file(&copy);
    library.map_err(|error| anyhow!("{} is not LEF that lef21 reads: {}", path.display(), lef_problem(&error)))
}

/// Statements liberty-parser 0.3 rejects: their bare words start with a digit (`0_1k`). They
/// choose wire-load models, which nothing of ours reads.
pub const LIBERTY_DROPPED: [&str; 1] = ["wire_load_from_area"];

/// Blanks the one-line statements of LIBERTY_DROPPED, keeping the newlines so that the parser's
/// line numbers still point into the file, and counts them.
pub fn clean_liberty(text: &str) -> (String, usize) {
    let mut dropped = 0;
    let mut kept = String::with_capacity(text.len());
    for line in text.lines() {
        let statement = line.trim();
        let droppable = LIBERTY_DROPPED.iter().any(|name| statement.strip_prefix(name).is_some_and(|rest| rest.trim_start().starts_with('(')));
        if droppable && statement.ends_with(");") {
            dropped += 1;
        } else {
            kept.push_str(line);
        }
        kept.push('\n');
    }
    (kept, dropped)
}

/// The one library of a Liberty file.
pub fn read_liberty(path: &Path) -> Result<Group> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the Liberty {}", path.display()))?;
    parse_liberty(&text, &path.display().to_string())
}

/// The one library of a Liberty text; `origin` names it in messages.
pub fn parse_liberty(text: &str, origin: &str) -> Result<Group> {
    let (text, _) = clean_liberty(text);
    let libraries = liberty_parser::parse_lib(&text).map_err(|error| {
        let first: Vec<String> = error.to_string().lines().take(3).map(str::to_string).collect();
        anyhow!("{origin} is not a Liberty file: {}", first.join(" "))
    })?;
    let mut libraries = libraries.0;
    if libraries.len() != 1 {
        bail!("{origin} holds {} libraries, not one", libraries.len());
    }
    Ok(libraries.remove(0))
}

/// A simple attribute given as a string or a bare word.
pub fn liberty_text(group: &Group, name: &str) -> Option<String> {
    match group.simple_attribute(name)? {
        Value::String(text) | Value::Expression(text) => Some(text.clone()),
        _ => None,
    }
}

pub fn liberty_number(group: &Group, name: &str) -> Option<f64> {
    match group.simple_attribute(name)? {
        Value::Float(number) => Some(*number),
        _ => None,
    }
}

/// A lookup table of a Liberty arc, its rows by input slew and its columns by output load.
#[derive(Debug, Clone, PartialEq)]
pub struct LookupTable {
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl LookupTable {
    /// Refuses an index of fewer than two rising entries and a value that is not finite. The name
    /// labels the messages.
    pub fn new(name: &str, slews_ns: Vec<f64>, loads_pf: Vec<f64>, values: Vec<Vec<f64>>) -> Result<LookupTable> {
        check_index(&format!("the slew index of {name}"), &slews_ns)?;
        check_index(&format!("the load index of {name}"), &loads_pf)?;
        check_table(name, TableKind::Energy, &slews_ns, &loads_pf, &values)?;
        Ok(LookupTable { slews_ns, loads_pf, values })
    }

    /// Bilinear within the table, which must cover the point: we do not extrapolate.
    pub fn at(&self, slew_ns: f64, load_pf: f64) -> Result<f64> {
        let (row, across) = segment(&self.slews_ns, slew_ns).with_context(|| format!("slew {slew_ns} ns"))?;
        let (column, down) = segment(&self.loads_pf, load_pf).with_context(|| format!("load {load_pf} pF"))?;
        let value = |r: usize, c: usize| self.values[r][c];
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

/// The one input and the one output pin of a single-input cell.
pub fn liberty_pins<'a>(cell: &'a Group) -> Result<(&'a Group, &'a Group)> {
    let direction = |pin: &&Group| liberty_text(pin, "direction").unwrap_or_default();
    let inputs: Vec<&Group> = cell.iter_pins().filter(|pin| direction(pin) == "input").collect();
    let outputs: Vec<&Group> = cell.iter_pins().filter(|pin| direction(pin) == "output").collect();
    match (inputs.as_slice(), outputs.as_slice()) {
        ([input], [output]) => Ok((input, output)),
        _ => bail!("{} has {} inputs and {} outputs, not one of each", cell.name, inputs.len(), outputs.len()),
    }
}

/// The `kind` group (timing or internal_power) of a cell's output that relates it to the input.
pub fn liberty_arc<'a>(cell: &'a Group, kind: &str) -> Result<&'a Group> {
    let (input, output) = liberty_pins(cell)?;
    let arcs: Vec<&Group> = output
        .subgroups
        .iter()
        .filter(|arc| arc.type_ == kind && liberty_text(arc, "related_pin").as_deref() == Some(input.name.as_str()))
        .collect();
    match arcs.as_slice() {
        [arc] => Ok(arc),
        _ => bail!("{} has {} {kind} groups from {} to {}, not one", cell.name, arcs.len(), input.name, output.name),
    }
}

fn liberty_floats(values: &[Value]) -> Option<Vec<f64>> {
    match values {
        [Value::FloatGroup(numbers)] => Some(numbers.clone()),
        [Value::Float(number)] => Some(vec![*number]),
        _ => None,
    }
}

/// The table `kind` of a cell's arc (cell_rise, rise_transition and the like from the timing
/// group, rise_power and fall_power from internal_power), with the slew first whichever order its
/// template gives. An index the table leaves out is its template's.
pub fn liberty_table(library: &Group, cell: &Group, kind: &str) -> Result<LookupTable> {
    let arc = if kind.ends_with("_power") { "internal_power" } else { "timing" };
    let name = format!("{kind} of {}", cell.name);
    let mut tables = liberty_arc(cell, arc)?.iter_subgroups_of_type(kind);
    let table = tables.next().with_context(|| format!("{} has no {kind} table", cell.name))?;
    if tables.next().is_some() {
        bail!("{} has more than one {kind} table", cell.name);
    }
    let template = library
        .subgroups
        .iter()
        .find(|group| group.type_.ends_with("_template") && group.name == table.name)
        .with_context(|| format!("{name} names the template {:?}, which the library lacks", table.name))?;

    // The parser files a garbled index as a simple attribute, so only a missing one is the template's.
    let index = |index: &str| -> Result<Vec<f64>> {
        let owner = if table.attributes.contains_key(index) { table } else { template };
        let values = owner.complex_attribute(index).with_context(|| format!("{name} lists no {index}"))?;
        liberty_floats(values).with_context(|| format!("{index} of {name} is not a list of numbers"))
    };
    let (first, second) = (index("index_1")?, index("index_2")?);
    let rows = table.complex_attribute("values").with_context(|| format!("{name} has no values"))?;
    let rows: Vec<Vec<f64>> = rows
        .iter()
        .map(|row| match row {
            Value::FloatGroup(numbers) => Ok(numbers.clone()),
            Value::Float(number) => Ok(vec![*number]),
            other => Err(anyhow!("{name} holds {other}, not a row of numbers")),
        })
        .collect::<Result<_>>()?;
    if rows.len() != first.len() || rows.iter().any(|row| row.len() != second.len()) {
        bail!("{name} is not a table of {} by {} values", first.len(), second.len());
    }

    // Power templates name the slew input_transition_time, delay templates input_net_transition.
    let variable = |number: &str| liberty_text(template, &format!("variable_{number}"));
    let slew = |variable: Option<&str>| matches!(variable, Some("input_transition_time" | "input_net_transition"));
    let load = |variable: Option<&str>| variable == Some("total_output_net_capacitance");
    let (one, two) = (variable("1"), variable("2"));
    let (slews, loads, values) = match (one.as_deref(), two.as_deref()) {
        (one, two) if slew(one) && load(two) => (first, second, rows),
        (one, two) if load(one) && slew(two) => {
            let turned = (0..second.len()).map(|slew| rows.iter().map(|row| row[slew]).collect()).collect();
            (second, first, turned)
        }
        _ => bail!("the template {} of {name} has variables {one:?} and {two:?}, not input slew and load", template.name),
    };
    LookupTable::new(&name, slews, loads, values)
}

/// One normalized_driver_waveform of a library: for each input slew, the time at which the edge
/// has made each share of its swing.
#[derive(Debug, Clone, PartialEq)]
pub struct DriverWaveform {
    pub name: String,
    pub slews_ns: Vec<f64>,
    pub shares: Vec<f64>,
    pub times_ns: Vec<Vec<f64>>,
}

impl DriverWaveform {
    /// The time in a slew's row at which the edge reaches a share, between points on a straight line.
    pub fn time_at(&self, row: usize, share: f64) -> f64 {
        let (times, shares) = (&self.times_ns[row], &self.shares);
        let after = shares.iter().position(|point| *point >= share).unwrap_or(shares.len() - 1).max(1);
        let (low, high) = (shares[after - 1], shares[after]);
        times[after - 1] + (share - low) / (high - low) * (times[after] - times[after - 1])
    }
}

/// The driver waveform that an input pin names for its rising or falling edges, as the library
/// holds it.
pub fn liberty_driver_waveform(library: &Group, cell: &Group, pin: &Group, rising: bool) -> Result<DriverWaveform> {
    let attribute = if rising { "driver_waveform_rise" } else { "driver_waveform_fall" };
    let name = liberty_text(pin, attribute).with_context(|| format!("pin {} of {} names no {attribute}", pin.name, cell.name))?;
    let groups: Vec<&Group> = library
        .iter_subgroups_of_type("normalized_driver_waveform")
        .filter(|group| liberty_text(group, "driver_waveform_name").as_deref() == Some(name.as_str()))
        .collect();
    let group = match groups.as_slice() {
        [group] => group,
        _ => bail!("{attribute} of {} names {name:?}, which {} normalized_driver_waveform groups of the library carry, not one", cell.name, groups.len()),
    };
    let label = format!("the driver waveform {name:?}");
    let template = library
        .subgroups
        .iter()
        .find(|candidate| candidate.type_ == "lu_table_template" && candidate.name == group.name)
        .with_context(|| format!("{label} names the template {:?}, which the library lacks", group.name))?;
    let variables = (liberty_text(template, "variable_1"), liberty_text(template, "variable_2"));
    if variables != (Some("input_net_transition".to_string()), Some("normalized_voltage".to_string())) {
        bail!("the template {} of {label} has variables {:?} and {:?}, not input_net_transition and normalized_voltage", template.name, variables.0, variables.1);
    }

    let index = |index: &str| -> Result<Vec<f64>> {
        let owner = if group.attributes.contains_key(index) { group } else { template };
        let values = owner.complex_attribute(index).with_context(|| format!("{label} lists no {index}"))?;
        liberty_floats(values).with_context(|| format!("{index} of {label} is not a list of numbers"))
    };
    let (slews_ns, shares) = (index("index_1")?, index("index_2")?);
    check_index(&format!("the slew index of {label}"), &slews_ns)?;
    let rows = group.complex_attribute("values").with_context(|| format!("{label} has no values"))?;
    let times_ns: Vec<Vec<f64>> = rows
        .iter()
        .map(|row| match row {
            Value::FloatGroup(numbers) => Ok(numbers.clone()),
            other => Err(anyhow!("{label} holds {other}, not a row of times")),
        })
        .collect::<Result<_>>()?;
    if times_ns.len() != slews_ns.len() || times_ns.iter().any(|row| row.len() != shares.len()) {
        bail!("{label} is not a table of {} slews by {} shares", slews_ns.len(), shares.len());
    }

    // from share 0 to share 1, each row rising in time
    if shares.len() < 3 || shares[0] != 0.0 || shares[shares.len() - 1] != 1.0 || shares.windows(2).any(|pair| !(pair[1] > pair[0])) {
        bail!("the shares of {label} do not rise from 0 to 1: {shares:?}");
    }
    for (slew, times) in slews_ns.iter().zip(&times_ns) {
        if times.iter().any(|time| !time.is_finite()) || times.windows(2).any(|pair| !(pair[1] > pair[0])) {
            bail!("the times of {label} at {slew} ns do not rise: {times:?}");
        }
    }
    Ok(DriverWaveform { name, slews_ns, shares, times_ns })
}
