//! Writers of a drawn cell, one per output format.

pub mod gds;
pub mod lef;

use anyhow::{Context, Result};
use std::path::{Path, PathBuf};

/// Writes through a temporary file in the same folder and renames it, so a failed run leaves
/// no half-written view behind for make to take as up to date. The temporary name holds the
/// process id, so that two runs writing one view never read back each other's file. A file
/// whose bytes would not change is left as it is.
pub fn write_atomically(path: &Path, write: impl FnOnce(&Path) -> Result<()>) -> Result<()> {
    let folder = path.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new("."));
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create the folder {}", folder.display()))?;
    let name = path.file_name().with_context(|| format!("{} names no file", path.display()))?;
    let mut temporary = PathBuf::from(folder);
    temporary.push(format!(".{}.{}.partial", name.to_string_lossy(), std::process::id()));
    let written = write(&temporary);
    if let Err(error) = written {
        let _ = std::fs::remove_file(&temporary);
        return Err(error);
    }

    // an unchanged file keeps its date, so make rebuilds nothing that depends on it
    let new = std::fs::read(&temporary).with_context(|| format!("cannot read back {}", temporary.display()))?;
    if std::fs::read(path).is_ok_and(|old| old == new) {
        std::fs::remove_file(&temporary).with_context(|| format!("cannot remove {}", temporary.display()))?;
        return Ok(());
    }
    std::fs::rename(&temporary, path).with_context(|| format!("cannot move {} to {}", temporary.display(), path.display()))
}

/// Text files go the same way.
pub fn write_text(path: &Path, text: &str) -> Result<()> {
    write_atomically(path, |temporary| std::fs::write(temporary, text).with_context(|| format!("cannot write {}", temporary.display())))
}
