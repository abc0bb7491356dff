//! The kit's stdcell LEF: cleaned of what lef21 rejects, then read for sizes, pins and the site.

use super::kit::Kit;
use super::{micrometres_to_nm, read_source_text};
use crate::formats::{clean_lef, lef_problem, LEF_DROPPED};
use crate::geom::Nm;
use anyhow::{anyhow, bail, Context, Result};
use lef21::LefLibrary;
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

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

