//! The kit template, which `hfo template` reads from the kit's own files.

mod facts;
mod gds;
mod kit;
mod lef;
mod liberty;
mod lyp;
mod rules;
mod tracks;
mod types;

pub use kit::{CellViews, KitFiles, DEFAULT_KIT};
pub use types::{
    check_kit_drives, least_per_drive, platform_liberty, um_to_nm, GdsLayer, KitCell, KitDrive, Layers, Replaced, Row, Template, Tracks,
    RULES_USED,
};

use crate::geom::Nm;
use crate::plan::Plan;
use anyhow::{anyhow, bail, Context, Result};
use facts::{agreed_row, cell_facts};
use gds::{read_gds, CellShapes};
use kit::find_kit;
use lef::read_lef;
use liberty::read_kit_drives;
use lyp::read_layer_map;
use rules::read_rules;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use tracks::read_tracks;

pub const GENERATOR: &str = "hfo template (src/template/)";

static SCRATCH_COUNT: AtomicUsize = AtomicUsize::new(0);

pub fn read(files: &KitFiles, kit: &str, plan: &Plan) -> Result<(Template, Vec<String>)> {
    let count = SCRATCH_COUNT.fetch_add(1, Ordering::Relaxed);
    let clean_lef = std::env::temp_dir().join(format!(
        "hfo-template-{}-{count}.clean.lef",
        std::process::id()
    ));
    let result = read_with_clean_lef(files, kit, plan, &clean_lef);
    let _ = std::fs::remove_file(&clean_lef);
    result
}

fn read_with_clean_lef(
    files: &KitFiles,
    kit_name: &str,
    plan: &Plan,
    clean_lef: &Path,
) -> Result<(Template, Vec<String>)> {
    let kit = find_kit(kit_name)?;
    let mut report = vec![format!("kit {}", kit.name)];

    // Kit files
    let lef = read_lef(&files.lef, clean_lef, kit, &mut report)?;
    let layers = read_layer_map(&files.lyp)?;
    let gds = read_gds(&files.gds)?;
    let rules = read_rules(&files.rules)?;
    let tracks = read_tracks(&files.tracks)?;
    let kit_drives = read_kit_drives(&files.liberty, &lef.inverters, &lef.buffers)?;
    let liberty = recorded_liberty(&files.liberty, kit)?;
    let max_capacitance_per_drive_pf = least_per_drive(&kit_drives)?;

    // Sampled cells
    let mut facts = Vec::new();
    for name in kit.sampled_cells {
        let cell = gds
            .structs
            .iter()
            .find(|cell| cell.name == *name)
            .ok_or_else(|| anyhow!("the GDS {} has no cell {name}", files.gds.display()))?;
        let facts_of_cell = CellShapes::from_gds(cell)
            .and_then(|shapes| cell_facts(&shapes, &layers, &lef))
            .with_context(|| format!("reading the kit cell {name} of {}", files.gds.display()))?;
        facts.push(facts_of_cell);
    }
    let row = agreed_row(&facts, &lef)
        .with_context(|| format!("reading the row from {}", files.gds.display()))?;

    // Kit cells
    let mut kit_cells = Vec::new();
    for cell in &facts {
        report.push(format!(
            "{}: width {} nm, pSD side overhang left {} right {} (device pSD {}/{}, tie pSD {}/{})",
            cell.name,
            cell.width,
            cell.psd_side_left(),
            cell.psd_side_right(),
            cell.psd_device_side.0,
            cell.psd_device_side.1,
            cell.psd_tie_side.0,
            cell.psd_tie_side.1,
        ));
        kit_cells.push(KitCell {
            name: cell.name.clone(),
            width: cell.width,
            psd_side_left: cell.psd_side_left(),
            psd_side_right: cell.psd_side_right(),
        });
    }
    report.push(format!(
        "row pSD side overhang {} nm, the smallest of the sampled cells",
        row.psd_side
    ));
    report.push(format!(
        "row: site {} {} x {} nm, Metal1 rails {} nm, NWell y {}..{} side {}, tie contacts from x {}",
        row.site_name,
        row.site_width,
        row.row_height,
        row.rail_width,
        row.nwell_bottom,
        row.nwell_top,
        row.nwell_side,
        row.tie_contact_offset,
    ));
    report.push(format!(
        "row: pSD device y {}..{}, pSD tie y {}..{}, well tie Activ y {}..{}, substrate tie Activ y {}..{}",
        row.psd_device_bottom,
        row.psd_device_top,
        row.psd_tie_bottom,
        row.psd_tie_top,
        row.well_tie_bottom,
        row.well_tie_top,
        row.substrate_tie_bottom,
        row.substrate_tie_top,
    ));
    report.push(format!(
        "rules: {} read from {}",
        rules.len(),
        files.rules.display()
    ));
    report.push(format!(
        "tracks: Metal2 x offset {} nm, pitch {} nm",
        tracks.metal2_x_offset, tracks.metal2_x_pitch
    ));

    for drive in &kit_drives {
        report.push(format!(
            "{}: footprint {}, max_capacitance {} pF, from {}",
            drive.name,
            drive.footprint,
            drive.max_capacitance_pf,
            files.liberty.display()
        ));
    }
    report.push(format!("max_capacitance per unit of drive at most {max_capacitance_per_drive_pf} pF, the least of the kit drives"));
    if liberty != platform_liberty(kit.name)? {
        report.push(format!(
            "{} is not the ORFS platform's Liberty, so hfo liberty will refuse the footprints of this template",
            files.liberty.display()
        ));
    }

    // Replacements
    let mut replaced = Vec::new();
    for planned in &plan.cell {
        let shipped = match planned.family.as_str() {
            "inv" => &lef.inverters,
            "buf" => &lef.buffers,
            _ => continue,
        };
        if let Some(kit_cell) = shipped.get(&planned.drive) {
            report.push(format!(
                "{} is replaced by the kit's {kit_cell}",
                planned.name
            ));
            replaced.push(Replaced {
                planned: planned.name.clone(),
                kit: kit_cell.clone(),
            });
        }
    }
    if replaced.is_empty() {
        report.push(format!(
            "no planned cell is replaced by a kit cell ({} planned)",
            plan.cell.len()
        ));
    }

    let template = Template {
        generator: GENERATOR.to_string(),
        kit: kit.name.to_string(),
        liberty,
        layers,
        row,
        tracks,
        rules,
        kit_cells,
        inv_drives: lef.inverters.keys().copied().collect(),
        buf_drives: lef.buffers.keys().copied().collect(),
        max_capacitance_per_drive_pf,
        kit_drives,
        replaced,
        path: Default::default(),
    };
    Ok((template, report))
}

/// The platform's Liberty under $FLOW_HOME by that name, any other file by the path it was given.
fn recorded_liberty(path: &Path, kit: &kit::Kit) -> Result<String> {
    let platform = std::env::var_os("FLOW_HOME").map(|flow_home| Path::new(&flow_home).join(kit.liberty));
    let canonical = |path: &Path| std::fs::canonicalize(path).ok();
    match platform {
        Some(platform) if canonical(&platform).is_some() && canonical(&platform) == canonical(path) => platform_liberty(kit.name),
        _ => Ok(path.display().to_string()),
    }
}

fn micrometres_to_nm(text: &str, what: &str) -> Result<Nm> {
    let um: f64 = text
        .parse()
        .with_context(|| format!("{what}: {text} is not a number"))?;
    let nm = um_to_nm(um);
    if (um * 1000.0 - nm as f64).abs() > 1e-6 {
        bail!("{what}: {text} um is off the 1 nm grid");
    }
    Ok(nm)
}

/// The bytes of one kit file, which `what` names in messages ("the kit's GDS").
fn read_source(path: &Path, what: &str) -> Result<Vec<u8>> {
    std::fs::read(path).map_err(|error| match error.kind() {
        std::io::ErrorKind::NotFound => anyhow!("{what} {} is missing", path.display()),
        _ => anyhow!("cannot read {what} {}: {error}", path.display()),
    })
}

fn read_source_text(path: &Path, what: &str) -> Result<String> {
    String::from_utf8(read_source(path, what)?)
        .map_err(|_| anyhow!("{what} {} is not UTF-8 text", path.display()))
}

/// Reads the kit and writes the template to `out` and the report to `report`.
pub fn run(files: &KitFiles, kit: &str, plan: &Plan, out: &Path, report: &Path) -> Result<()> {
    // The cleaned LEF stays next to the report for a look when lef21 complains.
    let report_dir = report
        .parent()
        .filter(|parent| !parent.as_os_str().is_empty())
        .unwrap_or(Path::new("."));
    let lef_stem = files
        .lef
        .file_stem()
        .map(|stem| stem.to_string_lossy().into_owned())
        .unwrap_or_else(|| "kit".to_string());
    let clean_lef = report_dir.join(format!("{lef_stem}.clean.lef"));
    let (template, lines) = read_with_clean_lef(files, kit, plan, &clean_lef)?;

    // Template
    let file_names: Vec<String> = [
        &files.lef,
        &files.gds,
        &files.lyp,
        &files.rules,
        &files.tracks,
    ]
    .iter()
    .map(|path| {
        path.file_name()
            .map(|name| name.to_string_lossy().into_owned())
            .unwrap_or_default()
    })
    .collect();
    let header = format!(
        "# Generated by `hfo template` from the {} kit's {}; do not edit.\n",
        template.kit,
        file_names.join(", ")
    );
    let body = toml::to_string(&template).context("cannot write the template as TOML")?;
    crate::writer::write_text(out, &(header + &body))?;

    // Report
    let mut text = lines.join("\n");
    text.push('\n');
    crate::writer::write_text(report, &text)?;
    println!(
        "hfo template: wrote {} and {}",
        out.display(),
        report.display()
    );
    Ok(())
}
