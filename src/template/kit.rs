//! Where each kit keeps the files `hfo template` reads.

use anyhow::{anyhow, Result};
use std::path::{Path, PathBuf};

pub struct KitFiles {
    pub lef: PathBuf,
    pub gds: PathBuf,
    pub lyp: PathBuf,
    pub rules: PathBuf,
    pub tracks: PathBuf,
    pub liberty: PathBuf,
}

/// The kit's standard-cell GDS and CDL, in which `hfo outputs` measures the plan's kit neighbours.
pub struct CellViews {
    pub gds: PathBuf,
    pub cdl: PathBuf,
}

pub const DEFAULT_KIT: &str = "ihp-sg13g2";

pub(super) struct Kit {
    pub(super) name: &'static str,
    lef: &'static str,
    gds: &'static str,
    cdl: &'static str,
    lyp: &'static str,
    rules: &'static str,
    /// under $FLOW_HOME, the ORFS platform
    tracks: &'static str,
    /// under $FLOW_HOME, the Liberty the platform loads
    pub(super) liberty: &'static str,
    pub(super) cell_prefix: &'static str,
    pub(super) sampled_cells: &'static [&'static str],
}

const KITS: &[Kit] = &[Kit {
    name: DEFAULT_KIT,
    lef: "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    gds: "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    cdl: "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl",
    lyp: "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
    rules: "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    tracks: "platforms/ihp-sg13g2/make_tracks.tcl",
    liberty: "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    cell_prefix: "sg13g2_",
    sampled_cells: &["sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_buf_8"],
}];

pub(super) fn find_kit(name: &str) -> Result<&'static Kit> {
    KITS.iter().find(|kit| kit.name == name).ok_or_else(|| {
        let known: Vec<&str> = KITS.iter().map(|kit| kit.name).collect();
        anyhow!(
            "unknown kit {name}: hfo template knows only {}",
            known.join(", ")
        )
    })
}

impl KitFiles {
    pub fn for_kit(pdk_root: &Path, kit: &str) -> Result<KitFiles> {
        let kit = find_kit(kit)?;
        let flow_home = std::env::var_os("FLOW_HOME").ok_or_else(|| {
            anyhow!(
                "FLOW_HOME is not set; it names the ORFS flow directory holding {}",
                kit.tracks
            )
        })?;
        Ok(KitFiles {
            lef: pdk_root.join(kit.lef),
            gds: pdk_root.join(kit.gds),
            lyp: pdk_root.join(kit.lyp),
            rules: pdk_root.join(kit.rules),
            tracks: Path::new(&flow_home).join(kit.tracks),
            liberty: Path::new(&flow_home).join(kit.liberty),
        })
    }
}

impl CellViews {
    pub fn for_kit(pdk_root: &Path, kit: &str) -> Result<CellViews> {
        let kit = find_kit(kit)?;
        Ok(CellViews { gds: pdk_root.join(kit.gds), cdl: pdk_root.join(kit.cdl) })
    }
}
