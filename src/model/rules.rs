//! Rule values of the kit's DRC deck that the model reads.

use crate::geom::Nm;
use crate::template::Template;
use anyhow::Result;
use serde::{Deserialize, Serialize};

/// The rule values the model and the writer use, in nm, read from the template.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Rules {
    pub act_b: Nm,
    pub gat_a: Nm,
    pub gat_b: Nm,
    pub gat_c: Nm,
    pub gat_d: Nm,
    pub cnt_a: Nm,
    pub cnt_b: Nm,
    pub cnt_c: Nm,
    pub cnt_d: Nm,
    pub cnt_e: Nm,
    pub cnt_f: Nm,
    pub m1_a: Nm,
    pub m1_b: Nm,
    pub m1_c1: Nm,
    pub nw_c: Nm,
    pub nw_d: Nm,
    pub psd_c: Nm,
    pub psd_d: Nm,
    pub psd_i: Nm,
    pub psd_j: Nm,
    pub act_a: Nm,
    pub v1_a: Nm,
    pub v1_c: Nm,
    pub v1_c1: Nm,
    pub grid: Nm,
}

impl Rules {
    pub fn from_template(template: &Template) -> Result<Rules> {
        Ok(Rules {
            act_b: template.rule("Act_b")?,
            gat_a: template.rule("Gat_a")?,
            gat_b: template.rule("Gat_b")?,
            gat_c: template.rule("Gat_c")?,
            gat_d: template.rule("Gat_d")?,
            cnt_a: template.rule("Cnt_a")?,
            cnt_b: template.rule("Cnt_b")?,
            cnt_c: template.rule("Cnt_c")?,
            cnt_d: template.rule("Cnt_d")?,
            cnt_e: template.rule("Cnt_e")?,
            cnt_f: template.rule("Cnt_f")?,
            m1_a: template.rule("M1_a")?,
            m1_b: template.rule("M1_b")?,
            m1_c1: template.rule("M1_c1")?,
            nw_c: template.rule("NW_c")?,
            nw_d: template.rule("NW_d")?,
            psd_c: template.rule("pSD_c")?,
            psd_d: template.rule("pSD_d")?,
            psd_i: template.rule("pSD_i")?,
            psd_j: template.rule("pSD_j")?,
            act_a: template.rule("Act_a")?,
            v1_a: template.rule("V1_a")?,
            v1_c: template.rule("V1_c")?,
            v1_c1: template.rule("V1_c1")?,
            grid: template.rule("grid")?,
        })
    }
}

/// Half of a spacing rule, rounded up to the drawing grid.
pub fn half_up(space: Nm, grid: Nm) -> Nm {
    (space + 2 * grid - 1) / (2 * grid) * grid
}
