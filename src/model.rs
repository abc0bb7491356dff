//! CP-SAT placement and routing model of a cell, written in CP-SAT's text format.

use crate::cdl::{Mos, Subckt};
use crate::tech::{Nm, Template};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt::Write as _;

// proto text builder

const INT_MAX: i64 = i64::MAX;

#[derive(Clone, Copy, Debug)]
pub struct Var(usize);

impl Var {
    pub fn not(self) -> Lit {
        Lit(-(self.0 as i64) - 1)
    }
    pub fn lit(self) -> Lit {
        Lit(self.0 as i64)
    }
}

#[derive(Clone, Copy, Debug)]
pub struct Lit(i64);

pub struct CpText {
    names: Vec<String>,
    /// nm per unit of each variable: the drawing grid for coordinates, 1 otherwise
    scale: Vec<i64>,
    grid: i64,
    body: String,
    index: BTreeMap<String, usize>,
    pub constraint_count: usize,
}

impl CpText {
    pub fn int(&mut self, name: &str, lo: i64, hi: i64) -> Var {
        assert!(!self.index.contains_key(name), "variable {name} declared twice");
        let id = self.names.len();
        self.names.push(name.to_string());
        self.scale.push(1);
        self.index.insert(name.to_string(), id);
        writeln!(self.body, "variables {{ name: \"{name}\" domain: [{lo}, {hi}] }}").unwrap();
        id_var(id)
    }

    /// A coordinate in nm that can only take drawing-grid values; the variable counts grid steps.
    pub fn coord(&mut self, name: &str, lo: Nm, hi: Nm) -> Var {
        let var = self.int(name, (lo + self.grid - 1).div_euclid(self.grid), hi.div_euclid(self.grid));
        self.scale[var.0] = self.grid;
        var
    }

    fn scaled(&self, terms: &[(i64, Var)]) -> (Vec<String>, Vec<String>) {
        let vars = terms.iter().map(|term| term.1 .0.to_string()).collect();
        let coeffs = terms.iter().map(|term| (term.0 * self.scale[term.1 .0]).to_string()).collect();
        (vars, coeffs)
    }

    pub fn bool(&mut self, name: &str) -> Var {
        self.int(name, 0, 1)
    }

    fn enforcement(enforce: &[Lit]) -> String {
        if enforce.is_empty() {
            String::new()
        } else {
            let list: Vec<String> = enforce.iter().map(|literal| literal.0.to_string()).collect();
            format!("enforcement_literal: [{}] ", list.join(", "))
        }
    }

    /// lo <= sum(coeff * var) + constant <= hi, under the enforcement literals
    pub fn linear(&mut self, label: &str, terms: &[(i64, Var)], constant: i64, lo: i64, hi: i64, enforce: &[Lit]) {
        let (vars, coeffs) = self.scaled(terms);
        let lo = if lo == i64::MIN { -INT_MAX } else { lo - constant };
        let hi = if hi == INT_MAX { INT_MAX } else { hi - constant };
        writeln!(
            self.body,
            "constraints {{ name: \"{label}\" {}linear {{ vars: [{}] coeffs: [{}] domain: [{lo}, {hi}] }} }}",
            Self::enforcement(enforce),
            vars.join(", "),
            coeffs.join(", ")
        )
        .unwrap();
        self.constraint_count += 1;
    }

    /// sum(terms) + constant >= bound
    pub fn at_least(&mut self, label: &str, terms: &[(i64, Var)], constant: i64, bound: i64, enforce: &[Lit]) {
        self.linear(label, terms, constant, bound, INT_MAX, enforce);
    }

    pub fn equal(&mut self, label: &str, terms: &[(i64, Var)], constant: i64, value: i64, enforce: &[Lit]) {
        self.linear(label, terms, constant, value, value, enforce);
    }

    pub fn bool_or(&mut self, label: &str, literals: &[Lit], enforce: &[Lit]) {
        let list: Vec<String> = literals.iter().map(|literal| literal.0.to_string()).collect();
        writeln!(
            self.body,
            "constraints {{ name: \"{label}\" {}bool_or {{ literals: [{}] }} }}",
            Self::enforcement(enforce),
            list.join(", ")
        )
        .unwrap();
        self.constraint_count += 1;
    }

    pub fn finish(mut self, objective: &[(i64, Var)]) -> String {
        let (vars, coeffs) = self.scaled(objective);
        writeln!(self.body, "objective {{ vars: [{}] coeffs: [{}] }}", vars.join(", "), coeffs.join(", ")).unwrap();
        self.body
    }
}

impl CpText {
    pub fn new(grid: Nm) -> CpText {
        CpText { names: Vec::new(), scale: Vec::new(), grid, body: String::new(), index: BTreeMap::new(), constraint_count: 0 }
    }
}

fn id_var(id: usize) -> Var {
    Var(id)
}

// rule values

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

// the cell's chain of stages

/// One inverter of the cell's chain, as the CDL gives it.
#[derive(Debug, Clone)]
pub struct Stage {
    pub input: String,
    pub output: String,
    pub pmos: Mos,
    pub nmos: Mos,
}

/// The cell's devices as a chain of inverters from its input port to its output port.
pub fn stages(cell: &Subckt) -> Result<Vec<Stage>> {
    let name = &cell.name;
    for device in &cell.devices {
        let (source, bulk) = if device.is_pmos() { ("VDD", "VDD") } else { ("VSS", "VSS") };
        if device.source != source || device.bulk != bulk {
            bail!("{name}: {} must have its source and bulk on {source}", device.name);
        }
        if device.m != 1 {
            bail!("{name}: {} has m other than 1, which is not drawn; give the width and ng instead", device.name);
        }
        if device.l != cell.devices[0].l {
            bail!("{name}: device lengths differ ({} and {} nm)", device.l, cell.devices[0].l);
        }
    }
    let drains: Vec<&str> = cell.devices.iter().map(|device| device.drain.as_str()).collect();
    let inputs: Vec<&str> = cell.devices.iter().map(|device| device.gate.as_str()).filter(|gate| !drains.contains(gate)).collect();
    let mut net = match inputs.first() {
        Some(first) if inputs.iter().all(|gate| gate == first) && cell.ports.iter().any(|port| port == first) => first.to_string(),
        _ => bail!("{name}: the devices do not hang off one input port"),
    };
    let mut chain = Vec::new();
    while chain.len() < cell.devices.len() {
        let pmos_on_net: Vec<&Mos> = cell.devices.iter().filter(|device| device.is_pmos() && device.gate == net).collect();
        let nmos_on_net: Vec<&Mos> = cell.devices.iter().filter(|device| !device.is_pmos() && device.gate == net).collect();
        let (pmos, nmos) = match (pmos_on_net.as_slice(), nmos_on_net.as_slice()) {
            ([pmos], [nmos]) if pmos.drain == nmos.drain => (pmos, nmos),
            ([], []) => break,
            _ => bail!("{name}: net {net} does not drive one PMOS and one NMOS with a common drain"),
        };
        chain.push(Stage { input: net.clone(), output: pmos.drain.clone(), pmos: (*pmos).clone(), nmos: (*nmos).clone() });
        net = pmos.drain.clone();
    }
    if chain.len() * 2 != cell.devices.len() {
        bail!("{name}: {} devices are not part of one chain of inverters", cell.devices.len() - chain.len() * 2);
    }
    if !cell.ports.contains(&net) {
        bail!("{name}: the last stage drives {net}, which is not a port");
    }
    for port in ["VDD", "VSS"] {
        if !cell.ports.iter().any(|name| name == port) {
            bail!("{name}: {port} is not a port");
        }
    }
    Ok(chain)
}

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
        if gate_length < rules.gat_a {
            bail!("gate length {gate_length} nm is below Gat_a {} nm", rules.gat_a);
        }

        // device rows between the ties, the wells and the implants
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

        // fold: at least ng, more until every finger fits the row, holds a contact and sits on the grid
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

/// Metal2 track positions, relative to the cell's origin, at each of the site phases.
pub fn track_phases(template: &Template, extent: Nm) -> Vec<Vec<Nm>> {
    let pitch = template.tracks.metal2_x_pitch;
    let site = template.row.site_width;
    let step = gcd(site, pitch);
    let phases = pitch / step;
    (0..phases)
        .map(|k| {
            let first = (template.tracks.metal2_x_offset - k * site).rem_euclid(pitch);
            let mut tracks = Vec::new();
            let mut x = first;
            while x <= extent {
                tracks.push(x);
                x += pitch;
            }
            tracks
        })
        .collect()
}

fn gcd(a: Nm, b: Nm) -> Nm {
    if b == 0 {
        a
    } else {
        gcd(b, a % b)
    }
}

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
    let variables = model.names.len();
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

impl Emitter<'_> {
    // gate columns
    fn gate_columns(&mut self) -> Columns {
        let (model, frame, extent) = (&mut self.model, self.frame, self.extent);
        let gate_x: Vec<Var> = (0..frame.columns).map(|c| model.coord(&format!("col_{c}_gate_x"), 0, extent)).collect();
        let mut has_pmos = Vec::new();
        let mut has_nmos = Vec::new();
        for c in 0..frame.columns {
            let stage = &frame.stages[frame.stage_of(c)];
            has_pmos.push(model.bool(&format!("col_{c}_is_{}", stage.pmos.to_lowercase())));
            has_nmos.push(model.bool(&format!("col_{c}_is_{}", stage.nmos.to_lowercase())));
        }
        let pmos_drain_left: Vec<Var> = (0..frame.columns).map(|c| model.bool(&format!("col_{c}_pmos_drain_left"))).collect();
        let nmos_drain_left: Vec<Var> = (0..frame.columns).map(|c| model.bool(&format!("col_{c}_nmos_drain_left"))).collect();
        for c in 0..frame.columns {
            model.bool_or(&format!("column {c} carries a finger"), &[has_pmos[c].lit(), has_nmos[c].lit()], &[]);
        }
        for stage in &frame.stages {
            let range = stage.first_column..stage.first_column + stage.columns;
            let pmos_terms: Vec<(i64, Var)> = range.clone().map(|c| (1, has_pmos[c])).collect();
            let nmos_terms: Vec<(i64, Var)> = range.map(|c| (1, has_nmos[c])).collect();
            model.equal(&format!("{} fingers of {}", stage.pmos_fingers, stage.pmos), &pmos_terms, 0, stage.pmos_fingers as i64, &[]);
            model.equal(&format!("{} fingers of {}", stage.nmos_fingers, stage.nmos), &nmos_terms, 0, stage.nmos_fingers as i64, &[]);
        }
        Columns { gate_x, has_pmos, has_nmos, pmos_drain_left, nmos_drain_left }
    }

    // contacted pitch and diffusion
    fn diffusion(&mut self, columns: &Columns) -> (Vec<Var>, Vec<Var>) {
        let (model, frame) = (&mut self.model, self.frame);
        let gate_x = &columns.gate_x;
        let gaps = frame.columns.saturating_sub(1);
        let mut shares: Vec<Vec<Var>> = Vec::new();
        for (has, drain_left, row) in [(&columns.has_pmos, &columns.pmos_drain_left, "pmos"), (&columns.has_nmos, &columns.nmos_drain_left, "nmos")] {
            let mut share = Vec::new();
            for c in 0..gaps {
                let (left_gate, right_gate) = (gate_x[c], gate_x[c + 1]);
                let shared = model.bool(&format!("gap_{c}_{row}_shared"));
                let broken = model.bool(&format!("gap_{c}_{row}_broken"));
                model.bool_or(&format!("gap {c}: shared {row} diffusion needs a finger on the left"), &[has[c].lit()], &[shared.lit()]);
                model.bool_or(&format!("gap {c}: shared {row} diffusion needs a finger on the right"), &[has[c + 1].lit()], &[shared.lit()]);
                if frame.stage_of(c) == frame.stage_of(c + 1) {
                    model.bool_or(&format!("gap {c}: shared {row} diffusion joins drain to drain or source to source"), &[drain_left[c].lit(), drain_left[c + 1].lit()], &[shared.lit()]);
                    model.bool_or(&format!("gap {c}: shared {row} diffusion, other pairing"), &[drain_left[c].not(), drain_left[c + 1].not()], &[shared.lit()]);
                } else {
                    // the stages' drains are different nets, so only their supplies can meet
                    model.bool_or(&format!("gap {c}: {row} diffusion shared between stages is a supply on the left"), &[drain_left[c].lit()], &[shared.lit()]);
                    model.bool_or(&format!("gap {c}: {row} diffusion shared between stages is a supply on the right"), &[drain_left[c + 1].not()], &[shared.lit()]);
                }
                model.linear(&format!("gap {c}: {row} fingers on both sides either share or break"), &[(1, has[c]), (1, has[c + 1]), (-1, shared), (-1, broken)], 0, i64::MIN, 1, &[]);
                model.equal(&format!("gap {c}: contacted pitch Gat_a + 2 Cnt_f + Cnt_a under shared {row} diffusion"), &[(1, right_gate), (-1, left_gate)], 0, frame.contacted_pitch, &[shared.lit()]);
                model.at_least(&format!("gap {c}: {row} diffusion break Act_b with Cnt_c, Cnt_a, Cnt_f on both sides"), &[(1, right_gate), (-1, left_gate)], 0, frame.break_pitch, &[broken.lit()]);
                share.push(shared);
            }
            shares.push(share);
        }
        for c in 0..gaps {
            model.at_least(&format!("gap {c}: contacted pitch Gat_a + 2 Cnt_f + Cnt_a"), &[(1, gate_x[c + 1]), (-1, gate_x[c])], 0, frame.contacted_pitch, &[]);
        }
        (shares[0].clone(), shares[1].clone())
    }

    // Gat_b
    fn poly_space(&mut self, gate_x: &[Var]) {
        // every pair of neighbouring stripes, whatever their nets
        for c in 0..self.frame.columns.saturating_sub(1) {
            self.model.at_least(&format!("Gat_b: poly stripes {c} and {}", c + 1), &[(1, gate_x[c + 1]), (-1, gate_x[c])], 0, self.frame.gate_length + self.rules.gat_b, &[]);
        }
    }

    // cell edges
    fn cell_edges(&mut self, gate_x: &[Var]) {
        let (model, frame) = (&mut self.model, self.frame);
        let last_gate = gate_x[frame.columns - 1];
        model.at_least("left edge: Activ inset half Act_b", &[(1, gate_x[0])], -frame.diffusion_end, frame.activ_inset, &[]);
        model.at_least("right edge: Activ inset half Act_b", &[(self.site, self.width), (-1, last_gate)], -(frame.gate_length + frame.diffusion_end), frame.activ_inset, &[]);
        model.at_least("left edge: poly inset half Gat_b", &[(1, gate_x[0])], 0, frame.poly_inset, &[]);
    }

    // vertical stack
    fn vertical_stack(&mut self) {
        // From the bottom: the NMOS row, the lower track, the middle track over the poly spines,
        // the upper track and the PMOS row.
        let (model, rules, frame) = (&mut self.model, self.rules, self.frame);
        let nmos_top = model.coord("nmos_top", frame.nmos_floor + frame.tallest_nmos(), frame.nmos_ceiling);
        let pmos_bottom = model.coord("pmos_bottom", frame.pmos_floor, frame.pmos_ceiling - frame.tallest_pmos());
        let lower_y = model.coord("lower_bar_y", 0, self.template.row.row_height);
        model.at_least("Gat_d: poly spines above NMOS Activ", &[(1, lower_y), (-1, nmos_top)], frame.spine_offset, rules.gat_d, &[]);
        model.at_least("Gat_d: poly spines below PMOS Activ", &[(1, pmos_bottom), (-1, lower_y)], -(frame.spine_offset + frame.spine_height), rules.gat_d, &[]);
        model.at_least("Cnt_e: gate contacts above NMOS Activ", &[(1, lower_y), (-1, nmos_top)], frame.gate_contact_offset, rules.cnt_e, &[]);
        model.at_least("Cnt_e: gate contacts below PMOS Activ", &[(1, pmos_bottom), (-1, lower_y)], -(frame.gate_contact_offset + rules.cnt_a), rules.cnt_e, &[]);

        // straps end M1_c1 past their outer contacts, Cnt_c inside the Activ edge
        let strap_overhang = rules.cnt_c - rules.m1_c1;
        model.at_least("M1_b: middle track below the PMOS straps", &[(1, pmos_bottom), (-1, lower_y)], strap_overhang - (frame.a_bar_offset + frame.bar_height), rules.m1_b, &[]);
        model.at_least("M1_b: middle track above the NMOS straps", &[(1, lower_y), (-1, nmos_top)], frame.a_bar_offset + strap_overhang, rules.m1_b, &[]);
        model.at_least("M1_b: inner VSS strap keeps a contact below the lower track", &[(1, lower_y), (-1, nmos_top)], -(rules.m1_b + rules.m1_c1 + rules.cnt_a) + frame.shortest_nmos(), rules.cnt_c, &[]);
        model.at_least("M1_b: inner VDD strap keeps a contact above the upper track", &[(1, pmos_bottom), (-1, lower_y)], frame.shortest_pmos() - (frame.upper_bar_top_offset + rules.m1_b + rules.m1_c1 + rules.cnt_a), rules.cnt_c, &[]);
    }

    // Metal1 and poly spans
    fn stage_spans(&mut self) -> Spans {
        let frame = self.frame;
        let mut spans = Spans { lower: Vec::new(), upper: Vec::new(), gate_bar: Vec::new(), spine: Vec::new(), join: Vec::new() };
        for s in 0..frame.stages.len() {
            spans.lower.push(self.span(&format!("stage_{s}_lower"), frame.metal_inset));
            spans.upper.push(self.span(&format!("stage_{s}_upper"), frame.metal_inset));
            spans.gate_bar.push(self.span(&format!("stage_{s}_gate"), frame.metal_inset));
            spans.spine.push(self.span(&format!("stage_{s}_spine"), frame.poly_inset));
            spans.join.push(self.model.coord(&format!("stage_{s}_join_x"), 0, self.extent));
        }
        spans
    }

    fn span(&mut self, name: &str, inset: Nm) -> Span {
        let model = &mut self.model;
        let lo = model.coord(&format!("{name}_lo"), 0, self.extent);
        let hi = model.coord(&format!("{name}_hi"), 0, self.extent);
        model.at_least(&format!("{name}: M1_a width"), &[(1, hi), (-1, lo)], 0, self.rules.m1_a, &[]);
        model.at_least(&format!("{name}: left inset"), &[(1, lo)], 0, inset, &[]);
        model.at_least(&format!("{name}: right inset"), &[(self.site, self.width), (-1, hi)], 0, inset, &[]);
        Span { lo, hi }
    }

    // drain straps under the tracks
    fn drain_straps(&mut self, columns: &Columns, spans: &Spans) {
        let (model, rules, frame) = (&mut self.model, self.rules, self.frame);
        let strap_lo_left = -(rules.cnt_f + rules.cnt_a + rules.m1_c1);
        let strap_hi_left = -(rules.cnt_f - rules.m1_c1);
        let strap_lo_right = frame.gate_length + rules.cnt_f - rules.m1_c1;
        let strap_hi_right = frame.gate_length + rules.cnt_f + rules.cnt_a + rules.m1_c1;
        for (s, stage) in frame.stages.iter().enumerate() {
            for (bar, has, drain_left, row) in [(spans.lower[s], &columns.has_nmos, &columns.nmos_drain_left, "NMOS"), (spans.upper[s], &columns.has_pmos, &columns.pmos_drain_left, "PMOS")] {
                for c in stage.first_column..stage.first_column + stage.columns {
                    let gate = columns.gate_x[c];
                    let left = [has[c].lit(), drain_left[c].lit()];
                    let right = [has[c].lit(), drain_left[c].not()];
                    model.at_least(&format!("{row} drain strap left of column {c} under its track (lo)"), &[(1, gate), (-1, bar.lo)], strap_lo_left, 0, &left);
                    model.at_least(&format!("{row} drain strap left of column {c} under its track (hi)"), &[(1, bar.hi), (-1, gate)], -strap_hi_left, 0, &left);
                    model.at_least(&format!("{row} drain strap right of column {c} under its track (lo)"), &[(1, gate), (-1, bar.lo)], strap_lo_right, 0, &right);
                    model.at_least(&format!("{row} drain strap right of column {c} under its track (hi)"), &[(1, bar.hi), (-1, gate)], -strap_hi_right, 0, &right);
                }
                model.at_least(&format!("stage {s} {row} track reaches its join (lo)"), &[(1, spans.join[s]), (-1, bar.lo)], 0, 0, &[]);
                model.at_least(&format!("stage {s} {row} track reaches its join (hi)"), &[(1, bar.hi), (-1, spans.join[s])], -frame.strap_width, 0, &[]);
            }
        }
    }

    // M1_b along the tracks
    fn track_order(&mut self, spans: &Spans) {
        // The stages follow in chain order on every track. On the middle track each gate bar
        // comes before the join that carries its stage's output on to the next gate bar.
        let (model, rules, frame, last) = (&mut self.model, self.rules, self.frame, self.last);
        let (lower, upper, gate_bar, join) = (&spans.lower, &spans.upper, &spans.gate_bar, &spans.join);
        for s in 0..last {
            model.at_least(&format!("M1_b: lower track, stage {s} before stage {}", s + 1), &[(1, lower[s + 1].lo), (-1, lower[s].hi)], 0, rules.m1_b, &[]);
            model.at_least(&format!("M1_b: upper track, stage {s} before stage {}", s + 1), &[(1, upper[s + 1].lo), (-1, upper[s].hi)], 0, rules.m1_b, &[]);
            model.equal(&format!("stage {} gate bar starts at the join of stage {s}", s + 1), &[(1, join[s]), (-1, gate_bar[s + 1].lo)], 0, 0, &[]);
            model.at_least(&format!("stage {} gate bar covers the join of stage {s}", s + 1), &[(1, gate_bar[s + 1].hi), (-1, join[s])], -frame.strap_width, 0, &[]);
        }
        for s in 0..=last {
            model.at_least(&format!("M1_b: middle track, stage {s} gate bar before its join"), &[(1, join[s]), (-1, gate_bar[s].hi)], 0, rules.m1_b, &[]);
        }
    }

    // poly spines
    fn poly_spines(&mut self, gate_x: &[Var], spans: &Spans) {
        let (model, rules, frame, last) = (&mut self.model, self.rules, self.frame, self.last);
        let contact_room = rules.cnt_a;
        for (s, stage) in frame.stages.iter().enumerate() {
            let (first_column, last_column) = (stage.first_column, stage.first_column + stage.columns - 1);
            let (spine, bar) = (spans.spine[s], spans.gate_bar[s]);
            model.at_least(&format!("stage {s} spine reaches its first stripe"), &[(1, gate_x[first_column]), (-1, spine.lo)], 0, 0, &[]);
            model.at_least(&format!("stage {s} spine reaches its last stripe"), &[(1, spine.hi), (-1, gate_x[last_column])], -frame.gate_length, 0, &[]);
            model.at_least(&format!("Cnt_d: stage {s} spine encloses a gate contact"), &[(1, spine.hi), (-1, spine.lo)], 0, contact_room + 2 * rules.cnt_d, &[]);
            model.at_least(&format!("M1_c1: stage {s} gate bar encloses a gate contact"), &[(1, bar.hi), (-1, bar.lo)], 0, contact_room + 2 * rules.m1_c1, &[]);
            model.at_least(&format!("stage {s} gate contact under its bar and on its spine (1)"), &[(1, spine.hi), (-1, bar.lo)], 0, rules.m1_c1 + contact_room + rules.cnt_d, &[]);
            model.at_least(&format!("stage {s} gate contact under its bar and on its spine (2)"), &[(1, bar.hi), (-1, spine.lo)], 0, rules.cnt_d + contact_room + rules.m1_c1, &[]);

            // Gat_b to the next stage
            if s < last {
                let next = stage.first_column + stage.columns;
                let next_spine = spans.spine[s + 1];
                model.at_least(&format!("Gat_b: stage {s} spine and the first stripe of stage {}", s + 1), &[(1, gate_x[next]), (-1, spine.hi)], 0, rules.gat_b, &[]);
                model.at_least(&format!("Gat_b: stage {} spine and the last stripe of stage {s}", s + 1), &[(1, next_spine.lo), (-1, gate_x[last_column])], -frame.gate_length, rules.gat_b, &[]);
                model.at_least(&format!("Gat_b: spines of stages {s} and {}", s + 1), &[(1, next_spine.lo), (-1, spine.hi)], 0, rules.gat_b, &[]);
            }
        }
    }

    // pin access
    fn pin_access(&mut self, spans: &Spans) {
        // The input's gate bar and the output's tracks must each hold two Metal2 tracks with V1
        // enclosure at every site phase, because the cell can be placed on any site.
        let (model, frame, last) = (&mut self.model, self.frame, self.last);
        let pin_in = spans.gate_bar[0];
        let (out_lower, out_upper) = (spans.lower[last], spans.upper[last]);
        let phases = track_phases(self.template, self.extent);
        for (phase, tracks) in phases.iter().enumerate() {
            let mut in_uses = Vec::new();
            let mut out_uses = Vec::new();
            for (track, &x) in tracks.iter().enumerate() {
                let in_use = model.bool(&format!("pin_in_phase_{phase}_track_{track}"));
                model.at_least(&format!("V1_c1: via on the input at phase {phase} track {track} (lo)"), &[(-1, pin_in.lo)], x - frame.via_reach, 0, &[in_use.lit()]);
                model.at_least(&format!("V1_c1: via on the input at phase {phase} track {track} (hi)"), &[(1, pin_in.hi)], -(x + frame.via_reach), 0, &[in_use.lit()]);
                in_uses.push((1, in_use));

                let on_lower = model.bool(&format!("pin_out_phase_{phase}_track_{track}_lower"));
                let on_upper = model.bool(&format!("pin_out_phase_{phase}_track_{track}_upper"));
                for (bar, on_bar, which) in [(out_lower, on_lower, "lower"), (out_upper, on_upper, "upper")] {
                    model.at_least(&format!("V1_c1: via on the output's {which} track at phase {phase} track {track} (lo)"), &[(-1, bar.lo)], x - frame.via_reach, 0, &[on_bar.lit()]);
                    model.at_least(&format!("V1_c1: via on the output's {which} track at phase {phase} track {track} (hi)"), &[(1, bar.hi)], -(x + frame.via_reach), 0, &[on_bar.lit()]);
                }
                let out_use = model.bool(&format!("pin_out_phase_{phase}_track_{track}"));
                model.bool_or(&format!("output track {track} at phase {phase} lands on an output track"), &[on_lower.lit(), on_upper.lit()], &[out_use.lit()]);
                out_uses.push((1, out_use));
            }
            model.at_least(&format!("input holds two tracks at phase {phase}"), &in_uses, 0, 2, &[]);
            model.at_least(&format!("output holds two tracks at phase {phase}"), &out_uses, 0, 2, &[]);
        }
    }

    // objective
    fn objective(&mut self, columns: &Columns, pmos_share: &[Var], nmos_share: &[Var], spans: &Spans) -> (i64, Vec<(i64, Var)>) {
        // Width comes first, then the drain diffusion and Metal1 area of every stage's output:
        // its drains, their straps, its two bars and the next stage's gate bar. The width weight
        // is a power of ten above the largest area, so the decoder reads the width by division.
        let (model, frame, last) = (&mut self.model, self.frame, self.last);
        let mut second: Vec<(i64, Var)> = Vec::new();
        let shared_width = frame.contacted_pitch - frame.gate_length;
        for (s, stage) in frame.stages.iter().enumerate() {
            let (first, end) = (stage.first_column, stage.first_column + stage.columns);
            for (has, drain_left, share, finger, row) in [(&columns.has_pmos, &columns.pmos_drain_left, pmos_share, stage.pmos_finger, "pmos"), (&columns.has_nmos, &columns.nmos_drain_left, nmos_share, stage.nmos_finger, "nmos")] {
                let strap_area = frame.strap_width * finger;
                for c in first..end {
                    // lone drain on the left
                    let left_alone = model.bool(&format!("{row}_drain_alone_left_{c}"));
                    let mut terms = vec![(1, has[c]), (1, drain_left[c]), (-1, left_alone)];
                    if c > 0 {
                        terms.push((-1, share[c - 1]));
                    }
                    model.linear(&format!("{row} lone drain left of column {c}"), &terms, 0, i64::MIN, 1, &[]);
                    second.push((frame.diffusion_end * finger + strap_area, left_alone));

                    // lone drain on the right
                    let right_alone = model.bool(&format!("{row}_drain_alone_right_{c}"));
                    let mut terms = vec![(1, has[c]), (-1, drain_left[c]), (-1, right_alone)];
                    if c + 1 < frame.columns {
                        terms.push((-1, share[c]));
                    }
                    model.linear(&format!("{row} lone drain right of column {c}"), &terms, 0, i64::MIN, 0, &[]);
                    second.push((frame.diffusion_end * finger + strap_area, right_alone));
                }
                for c in first..end.saturating_sub(1) {
                    let shared_drain = model.bool(&format!("{row}_drain_shared_{c}"));
                    model.linear(&format!("{row} shared drain between columns {c} and {}", c + 1), &[(1, share[c]), (1, drain_left[c + 1]), (-1, shared_drain)], 0, i64::MIN, 1, &[]);
                    second.push((shared_width * finger + strap_area, shared_drain));
                }
            }
            let mut bars = vec![spans.lower[s], spans.upper[s]];
            if s < last {
                bars.push(spans.gate_bar[s + 1]);
            }
            for bar in bars {
                second.push((frame.bar_height, bar.hi));
                second.push((-frame.bar_height, bar.lo));
            }
        }

        // The bars of one track never overlap, so each track adds at most its length.
        let second_max: i64 = 2 * (frame.columns as i64 + 1) * (shared_width.max(frame.diffusion_end) + frame.strap_width) * (frame.tallest_pmos() + frame.tallest_nmos()) + 3 * frame.bar_height * self.extent;
        let width_weight = 10_i64.pow((second_max as f64).log10().floor() as u32 + 1);
        let mut objective = vec![(width_weight, self.width)];
        objective.extend(second);
        (width_weight, objective)
    }
}
