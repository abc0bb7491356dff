//! The ORFS platform's router tracks (make_tracks.tcl): the Metal2 offset and pitch.

use super::{micrometres_to_nm, read_source_text, Tracks};
use crate::geom::Nm;
use anyhow::{anyhow, bail, Result};
use std::path::Path;

pub(super) fn read_tracks(path: &Path) -> Result<Tracks> {
    let text = read_source_text(path, "the platform's tracks")?;
    let mut found = None;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"make_tracks") || words.get(1) != Some(&"Metal2") {
            continue;
        }
        if found.is_some() {
            bail!(
                "{} line {}: a second Metal2 track line",
                path.display(),
                index + 1
            );
        }
        let option = |flag: &str| -> Result<Nm> {
            let at = words.iter().position(|word| *word == flag).ok_or_else(|| {
                anyhow!(
                    "{} line {}: the Metal2 tracks lack {flag}",
                    path.display(),
                    index + 1
                )
            })?;
            let value = words.get(at + 1).copied().unwrap_or("");
            micrometres_to_nm(
                value,
                &format!("{} line {}: {flag}", path.display(), index + 1),
            )
        };
        found = Some(Tracks {
            metal2_x_offset: option("-x_offset")?,
            metal2_x_pitch: option("-x_pitch")?,
        });
    }
    found.ok_or_else(|| anyhow!("{} has no make_tracks Metal2 line", path.display()))
}
