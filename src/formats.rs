//! Plain-words messages for the errors of gds21 and lef21, whose own Display prints Debug.

use anyhow::{anyhow, Error};
use gds21::GdsError;
use lef21::LefError;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};

fn io_words(error: &(dyn std::error::Error + 'static)) -> String {
    match error.downcast_ref::<std::io::Error>() {
        Some(io) if io.kind() == std::io::ErrorKind::NotFound => "no such file".to_string(),
        Some(io) if io.kind() == std::io::ErrorKind::PermissionDenied => "permission denied".to_string(),
        Some(io) if io.kind() == std::io::ErrorKind::UnexpectedEof => "the file ends in the middle of a record".to_string(),
        Some(io) => format!("input/output error ({})", io.kind()),
        None => error.to_string(),
    }
}

pub fn gds_error(path: &Path, error: &GdsError) -> Error {
    let what = match error {
        GdsError::Boxed(inner) => io_words(inner.as_ref()),
        GdsError::InvalidRecordType(code) => format!("not GDSII: record type {code} is not one GDSII defines"),
        GdsError::InvalidDataType(code) => format!("not GDSII: data type {code} is not one GDSII defines"),
        GdsError::RecordLen(length) => format!("not GDSII: a record of {length} bytes"),
        GdsError::RecordDecode(record, data, length) => format!("a {record:?} record of {length} bytes cannot hold {data:?} data"),
        GdsError::Unsupported(record, _) => match record {
            Some(record) => format!("a record gds21 does not support ({})", record_name(record)),
            None => "a construct gds21 does not support".to_string(),
        },
        GdsError::Parse { msg, recordnum, bytepos, .. } => format!("{msg} at record {recordnum} (byte {bytepos})"),
        GdsError::Str(text) => text.clone(),
    };
    anyhow!("{}: {what}", path.display())
}

fn record_name(record: &gds21::GdsRecord) -> String {
    let debug = format!("{record:?}");
    debug.split(|c: char| !c.is_alphanumeric()).next().unwrap_or("unknown").to_string()
}

pub fn lef_error(path: &Path, error: &LefError) -> Error {
    let what = match error {
        LefError::Lex { next_char, line, pos } => match next_char {
            Some(c) => format!("line {line}, column {pos}: unexpected character '{c}'"),
            None => format!("line {line}, column {pos}: the file ends in the middle of a word"),
        },
        LefError::Parse { msg, tp, .. } => {
            // lef21 keeps its error kinds in a private module, so they are told apart by name
            let kind = match format!("{tp:?}") {
                name if name.starts_with("Unsupported") => "a statement lef21 does not support".to_string(),
                name if name.starts_with("InvalidKey") => "an unknown keyword".to_string(),
                name if name.starts_with("InvalidValue") => "a value that is not allowed".to_string(),
                name if name.starts_with("InvalidToken") => "a word of the wrong kind".to_string(),
                name if name.starts_with("RequiredWord") => "a required keyword missing".to_string(),
                _ => "a statement it cannot read".to_string(),
            };
            match msg {
                Some(text) => format!("not LEF that lef21 reads: {kind} ({text})"),
                None => format!("not LEF that lef21 reads: {kind}"),
            }
        }
        LefError::Boxed(inner) => io_words(inner.as_ref()),
        LefError::Str(text) => text.clone(),
    };
    anyhow!("{}: {what}", path.display())
}

/// Reads a LEF file, giving a message that names it. lef21 3.0.0-pre.2 takes the ANTENNAMODEL
/// word but not the semicolon after it, so those statements are blanked in a copy first; their
/// lines stay, so lef21's line numbers still point into the file.
pub fn read_lef(path: &Path) -> anyhow::Result<lef21::LefLibrary> {
    let text = std::fs::read_to_string(path).map_err(|error| anyhow!("{}: {}", path.display(), io_words(&error)))?;
    let clean: String = text
        .lines()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            if matches!(words.as_slice(), ["ANTENNAMODEL", _, ";"]) { String::new() } else { line.to_string() }
        })
        .collect::<Vec<_>>()
        .join("\n");
    let copy = std::env::temp_dir().join(format!("hfo-{}-{}.lef", std::process::id(), COPIES.fetch_add(1, Ordering::Relaxed)));
    std::fs::write(&copy, clean).map_err(|error| anyhow!("{}: {}", copy.display(), io_words(&error)))?;
    let library = lef21::LefLibrary::open(&copy);
    let _ = std::fs::remove_file(&copy);
    library.map_err(|error| lef_error(path, &error))
}

static COPIES: AtomicUsize = AtomicUsize::new(0);
