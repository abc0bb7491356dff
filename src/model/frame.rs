//! Device rows, fingers and pitches of a cell.

use super::{half_up, Rules, Stage};
use crate::cdl::Mos;
use crate::geom::Nm;
use crate::template::Template;
use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// A stage's fingers and the columns it takes, left to right in chain order.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct StageFrame {
    pub input: String,
    pub output: String,
    pub pmos: String,
    pub nmos: String,
    pub pmos_fingers: usize,
    pub nmos_fingers: usize,
    pub pmos_finger: Nm,
    pub nmos_finger: Nm,
    pub first_column: usize,
    pub columns: usize,
}

/// Fixed vertical offsets, derived pitches and the stages of a cell, in nm.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Frame {
    pub stages: Vec<StageFrame>,
    pub columns: usize,
    pub gate_length: Nm,
    /// range of the NMOS Activ: lowest bottom and highest top
    pub nmos_floor: Nm,
    pub nmos_ceiling: Nm,
    /// range of the PMOS Activ: lowest bottom and highest top
    pub pmos_floor: Nm,
    pub pmos_ceiling: Nm,
    /// gate edge to diffusion contact, contact, contact enclosure
    pub diffusion_end: Nm,
    pub contacted_pitch: Nm,
    pub break_pitch: Nm,
    pub strap_width: Nm,
    pub bar_height: Nm,
    /// from the lower track's bottom to the middle track's bottom, the upper track's bottom and its top
    pub a_bar_offset: Nm,
    pub upper_bar_offset: Nm,
    pub upper_bar_top_offset: Nm,
    /// gate contact bottom and spine bottom, from the lower track's bottom
    pub gate_contact_offset: Nm,
    pub spine_offset: Nm,
    pub spine_height: Nm,
    pub via_reach: Nm,
    pub activ_inset: Nm,
    pub poly_inset: Nm,
    pub metal_inset: Nm,
}

impl Frame {
    pub fn new(template: &Template, rules: &Rules, chain: &[Stage]) -> Result<Frame> {
        let row = &template.row;
        let grid = rules.grid;
        let gate_length = chain[0].pmos.l;

        // Gat_a
        if gate_length < rules.gat_a {
            bail!("gate length {gate_length} nm is below Gat_a {} nm", rules.gat_a);
        }

        // NW_c, NW_d, pSD_c, pSD_d, pSD_i, pSD_j
        // The device rows sit between the ties, the wells and the implants, and keep Gat_c, Gat_d
        // and Act_b to the ties.
        let nmos_ceiling = (row.nwell_bottom - rules.nw_d).min(row.psd_device_bottom - rules.psd_j);
        let nmos_floor = (row.substrate_tie_top + rules.gat_d + rules.gat_c)
            .max(row.substrate_tie_top + rules.act_b)
            .max(row.psd_tie_top + rules.psd_d)
            .max(row.psd_tie_top + rules.psd_j);
        let pmos_floor = (row.nwell_bottom + rules.nw_c).max(row.psd_device_bottom + rules.psd_i);
        let pmos_ceiling = (row.well_tie_bottom - rules.gat_d - rules.gat_c)
            .min(row.well_tie_bottom - rules.act_b)
            .min(row.psd_device_top - rules.psd_c)
            .min(row.psd_device_top - rules.psd_i);
        let max_pmos = pmos_ceiling - pmos_floor;
        let max_nmos = nmos_ceiling - nmos_floor;

        // Act_a, Cnt_a, Cnt_c
        // A device folds into at least ng fingers, and into more until every finger fits its row,
        // holds a contact and sits on the grid.
        let narrowest = (rules.cnt_a + 2 * rules.cnt_c).max(rules.act_a);
        let fold = |device: &Mos, widest: Nm| -> Result<i64> {
            let mut fingers = (device.ng as i64).max((device.w + widest - 1) / widest);
            while device.w % (fingers * grid) != 0 || device.w / fingers > widest {
                fingers += 1;
                if device.w / fingers < narrowest {
                    bail!("{}: {} nm folds into no fingers between {narrowest} and {widest} nm on the {grid} nm grid", device.name, device.w);
                }
            }
            if fingers > i64::from(crate::cdl::MAX_FINGERS) {
                bail!("{}: {} nm folds into {fingers} fingers of at most {widest} nm, above the {} a cell device may have", device.name, device.w, crate::cdl::MAX_FINGERS);
            }
            if device.w / fingers < narrowest {
                bail!("{}: {} nm in {fingers} fingers is below the {narrowest} nm a contacted finger needs", device.name, device.w);
            }
            Ok(fingers)
        };
        let mut stages = Vec::new();
        let mut first_column = 0;
        for stage in chain {
            let pmos_fingers = fold(&stage.pmos, max_pmos)?;
            let nmos_fingers = fold(&stage.nmos, max_nmos)?;
            let columns = pmos_fingers.max(nmos_fingers) as usize;
            stages.push(StageFrame {
                input: stage.input.clone(),
                output: stage.output.clone(),
                pmos: stage.pmos.name.clone(),
                nmos: stage.nmos.name.clone(),
                pmos_fingers: pmos_fingers as usize,
                nmos_fingers: nmos_fingers as usize,
                pmos_finger: stage.pmos.w / pmos_fingers,
                nmos_finger: stage.nmos.w / nmos_fingers,
                first_column,
                columns,
            });
            first_column += columns;
        }

        let diffusion_end = rules.cnt_f + rules.cnt_a + rules.cnt_c;
        let strap_width = rules.cnt_a + 2 * rules.m1_c1;
        let bar_height = rules.v1_a + 2 * rules.v1_c;
        let a_bar_offset = bar_height + rules.m1_b;
        let upper_bar_offset = a_bar_offset + bar_height + rules.m1_b;
        let gate_contact_offset = a_bar_offset + (bar_height - rules.cnt_a) / 2;
        Ok(Frame {
            stages,
            columns: first_column,
            gate_length,
            nmos_floor,
            nmos_ceiling,
            pmos_floor,
            pmos_ceiling,
            diffusion_end,
            contacted_pitch: gate_length + 2 * rules.cnt_f + rules.cnt_a,
            break_pitch: gate_length + 2 * diffusion_end + rules.act_b,
            strap_width,
            bar_height,
            a_bar_offset,
            upper_bar_offset,
            upper_bar_top_offset: upper_bar_offset + bar_height,
            gate_contact_offset,
            spine_offset: gate_contact_offset - rules.cnt_d,
            spine_height: rules.cnt_a + 2 * rules.cnt_d,
            via_reach: rules.v1_a / 2 + rules.v1_c1,
            // the side pSD overhang is the smallest in the kit, so pSD_c can bind before Act_b
            activ_inset: half_up(rules.act_b, grid).max(rules.psd_c - row.psd_side),
            poly_inset: half_up(rules.gat_b, grid),
            metal_inset: half_up(rules.m1_b, grid),
        })
    }

    /// The stage that owns a column.
    pub fn stage_of(&self, column: usize) -> usize {
        self.stages.iter().position(|stage| column < stage.first_column + stage.columns).expect("column past the last stage")
    }

    pub fn tallest_pmos(&self) -> Nm {
        self.stages.iter().map(|stage| stage.pmos_finger).max().unwrap_or(0)
    }

    pub fn tallest_nmos(&self) -> Nm {
        self.stages.iter().map(|stage| stage.nmos_finger).max().unwrap_or(0)
    }

    pub fn shortest_pmos(&self) -> Nm {
        self.stages.iter().map(|stage| stage.pmos_finger).min().unwrap_or(0)
    }

    pub fn shortest_nmos(&self) -> Nm {
        self.stages.iter().map(|stage| stage.nmos_finger).min().unwrap_or(0)
    }
}
