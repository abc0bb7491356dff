//! CP-SAT placement and routing model of a cell, written in CP-SAT's text format.

mod active;
mod chain;
mod frame;
mod metal1;
mod objective;
mod poly;
mod routing;
mod rules;
mod stack;
mod text;

pub use chain::{stages, Stage};
pub use frame::{Frame, StageFrame};
pub use routing::track_phases;
pub use rules::{half_up, Rules};
pub use text::{CpText, Lit, Var};

use crate::cdl::Subckt;
use crate::geom::Nm;
use crate::template::Template;
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};

/// What the decoder and the writer need besides the solver's values.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ModelMeta {
    pub cell: String,
    pub width_weight: i64,
    pub max_sites: i64,
    pub input: String,
    pub output: String,
    pub frame: Frame,
    pub rules: Rules,
}

pub struct Emitted {
    pub text: String,
    pub meta: ModelMeta,
    pub variables: usize,
    pub constraints: usize,
}

#[derive(Clone, Copy)]
struct Span {
    lo: Var,
    hi: Var,
}

/// Per column: the gate's position, the finger each row carries and the side of its drain.
struct Columns {
    gate_x: Vec<Var>,
    has_pmos: Vec<Var>,
    has_nmos: Vec<Var>,
    pmos_drain_left: Vec<Var>,
    nmos_drain_left: Vec<Var>,
}

/// Per stage: the Metal1 tracks, the poly spine and the join of its output.
struct Spans {
    lower: Vec<Span>,
    upper: Vec<Span>,
    gate_bar: Vec<Span>,
    spine: Vec<Span>,
    join: Vec<Var>,
}

/// The model being written and the cell-wide values every rule group reads.
struct Emitter<'a> {
    model: CpText,
    template: &'a Template,
    rules: &'a Rules,
    frame: &'a Frame,
    site: Nm,
    extent: Nm,
    width: Var,
    last: usize,
}

pub fn emit(template: &Template, cell: &Subckt) -> Result<Emitted> {
    let rules = Rules::from_template(template).context("the template lacks a rule the model needs")?;
    let chain = stages(cell)?;
    let frame = Frame::new(template, &rules, &chain)?;
    let last = frame.stages.len() - 1;
    let site = template.row.site_width;
    let max_sites = (frame.break_pitch * frame.columns as i64 + 2 * frame.diffusion_end + 4 * site) / site + 4;
    let extent = max_sites * site;

    let mut model = CpText::new(rules.grid);
    let width = model.int("width_sites", 1, max_sites);
    let mut emitter = Emitter { model, template, rules: &rules, frame: &frame, site, extent, width, last };

    // Variable indices and constraint order follow these calls, so a reorder changes every model's text.
    let columns = emitter.gate_columns();
    let (pmos_share, nmos_share) = emitter.diffusion(&columns);
    emitter.poly_space(&columns.gate_x);
    emitter.cell_edges(&columns.gate_x);
    emitter.vertical_stack();
    let spans = emitter.stage_spans();
    emitter.drain_straps(&columns, &spans);
    emitter.track_order(&spans);
    emitter.poly_spines(&columns.gate_x, &spans);
    emitter.pin_access(&spans);
    let (width_weight, objective) = emitter.objective(&columns, &pmos_share, &nmos_share, &spans);

    let model = emitter.model;
    let variables = model.variable_count();
    let constraints = model.constraint_count;
    let mut text = format!("# CP-SAT model of {} written by hfo model; width weight {width_weight}\n", cell.name);
    text.push_str(&model.finish(&objective));
    Ok(Emitted {
        text,
        meta: ModelMeta {
            cell: cell.name.clone(),
            width_weight,
            max_sites,
            input: chain[0].input.clone(),
            output: chain[last].output.clone(),
            frame: frame.clone(),
            rules: rules.clone(),
        },
        variables,
        constraints,
    })
}
