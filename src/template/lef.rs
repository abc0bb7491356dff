//! The kit's stdcell LEF: cleaned of what lef21 rejects, then read for sizes, pins and the site.

use super::kit::Kit;
use super::{micrometres_to_nm, read_source_text};
use crate::tech::Nm;
use anyhow::{anyhow, bail, Context, Result};
use lef21::{LefError, LefLibrary};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// Statements lef21 3.0.0-pre.2 rejects.
const LEF_DROPPED: [&str; 4] = ["PROPERTYDEFINITIONS", "PROPERTY", "ANTENNAMODEL", "NETEXPR"];

pub(super) struct LefFacts {
    pub(super) site_name: String,
    pub(super) site_width: Nm,
    pub(super) row_height: Nm,
    pub(super) sizes: BTreeMap<String, (Nm, Nm)>,
    pub(super) pins: BTreeMap<String, BTreeSet<String>>,
    pub(super) inverters: BTreeMap<u32, String>,
    pub(super) buffers: BTreeMap<u32, String>,
}

pub(super) fn read_lef(
    path: &Path,
    clean_path: &Path,
    kit: &Kit,
    report: &mut Vec<String>,
) -> Result<LefFacts> {
    // Clean copy
    let text = read_source_text(path, "the kit's LEF")?;
    let (clean, dropped) =
        clean_lef(&text).with_context(|| format!("cannot clean the LEF {}", path.display()))?;
    if let Some(parent) = clean_path.parent() {
        std::fs::create_dir_all(parent)
            .with_context(|| format!("cannot create {}", parent.display()))?;
    }
    std::fs::write(clean_path, clean)
        .with_context(|| format!("cannot write the cleaned LEF {}", clean_path.display()))?;
    let counts: Vec<String> = LEF_DROPPED
        .iter()
        .zip(dropped)
        .map(|(kind, count)| format!("{count} {kind}"))
        .collect();
    report.push(format!(
        "LEF {}: dropped before parsing: {}",
        path.display(),
        counts.join(", ")
    ));

    // Parse
    let library = LefLibrary::open(clean_path).map_err(|error| {
        anyhow!(
            "the kit's LEF {} is not LEF that lef21 reads: {}",
            path.display(),
            lef_problem(&error)
        )
    })?;
    lef_facts(&library, kit, report).with_context(|| format!("the LEF {}", path.display()))
}

fn lef_facts(library: &LefLibrary, kit: &Kit, report: &mut Vec<String>) -> Result<LefFacts> {
    // Macros
    let mut sizes = BTreeMap::new();
    let mut pins = BTreeMap::new();
    let mut sites = BTreeMap::new();
    let mut inverters = BTreeMap::new();
    let mut buffers = BTreeMap::new();
    for lef_macro in &library.macros {
        let name = &lef_macro.name;
        if let Some((width, height)) = &lef_macro.size {
            let what = format!("the SIZE of {name}");
            let size = (
                micrometres_to_nm(&width.to_string(), &what)?,
                micrometres_to_nm(&height.to_string(), &what)?,
            );
            sizes.insert(name.clone(), size);
        }
        if let Some(origin) = &lef_macro.origin {
            let what = format!("the ORIGIN of {name}");
            let x = micrometres_to_nm(&origin.x.to_string(), &what)?;
            let y = micrometres_to_nm(&origin.y.to_string(), &what)?;
            if (x, y) != (0, 0) {
                bail!("{what} is {x},{y} nm, not 0,0");
            }
        }
        if let Some(site) = &lef_macro.site {
            sites.insert(name.clone(), site.clone());
        }
        pins.insert(
            name.clone(),
            lef_macro.pins.iter().map(|pin| pin.name.clone()).collect(),
        );
        for (family, drives) in [("inv_", &mut inverters), ("buf_", &mut buffers)] {
            let drive = name
                .strip_prefix(kit.cell_prefix)
                .and_then(|rest| rest.strip_prefix(family));
            if let Some(drive) = drive {
                if !drive.is_empty() && drive.bytes().all(|byte| byte.is_ascii_digit()) {
                    let drive = drive
                        .parse()
                        .with_context(|| format!("the drive of {name} is out of range"))?;
                    drives.insert(drive, name.clone());
                }
            }
        }
    }
    if inverters.is_empty() || buffers.is_empty() {
        bail!(
            "no {}inv_N or no {}buf_N macros",
            kit.cell_prefix,
            kit.cell_prefix
        );
    }
    let listing = |drives: &BTreeMap<u32, String>| {
        drives
            .keys()
            .map(u32::to_string)
            .collect::<Vec<_>>()
            .join(" ")
    };
    report.push(format!("inverter drives shipped: {}", listing(&inverters)));
    report.push(format!("buffer drives shipped: {}", listing(&buffers)));

    // Site
    let mut site_names = Vec::new();
    for cell in kit.sampled_cells {
        let site = sites
            .get(*cell)
            .ok_or_else(|| anyhow!("no SITE for {cell}"))?;
        site_names.push(site.clone());
    }
    site_names.sort();
    site_names.dedup();
    let [site_name] = &site_names[..] else {
        bail!(
            "the sampled kit cells sit on different sites: {}",
            site_names.join(", ")
        );
    };
    let site_name = site_name.clone();
    let site = library
        .sites
        .iter()
        .find(|site| site.name == site_name)
        .ok_or_else(|| anyhow!("no SITE {site_name} defined"))?;
    let what = format!("the SIZE of SITE {site_name}");
    let site_width = micrometres_to_nm(&site.size.0.to_string(), &what)?;
    let row_height = micrometres_to_nm(&site.size.1.to_string(), &what)?;
    if site_width <= 0 || row_height <= 0 {
        bail!("{what} is {site_width} x {row_height} nm");
    }

    Ok(LefFacts {
        site_name,
        site_width,
        row_height,
        sizes,
        pins,
        inverters,
        buffers,
    })
}

/// lef21 errors print as debug structures, so we put what they hold in words.
fn lef_problem(error: &LefError) -> String {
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
fn clean_lef(text: &str) -> Result<(String, [usize; 4])> {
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
