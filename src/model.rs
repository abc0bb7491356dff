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

pub fn emit(t: &Template, cell: &Subckt) -> Result<Emitted> {
    let rules = Rules::from_template(t).context("the template lacks a rule the model needs")?;
    let chain = stages(cell)?;
    let frame = Frame::new(t, &rules, &chain)?;
    let r = &rules;
    let f = &frame;
    let n = f.columns;
    let last = f.stages.len() - 1;
    let site = t.row.site_width;
    let max_sites = (f.break_pitch * n as i64 + 2 * f.diffusion_end + 4 * site) / site + 4;
    let extent = max_sites * site;

    let mut m = CpText::new(r.grid);
    let width = m.int("width_sites", 1, max_sites);

    // gate columns: which device each carries, and which side of each finger is its drain
    let gate_x: Vec<Var> = (0..n).map(|c| m.coord(&format!("col_{c}_gate_x"), 0, extent)).collect();
    let mut has_pmos = Vec::new();
    let mut has_nmos = Vec::new();
    for c in 0..n {
        let stage = &f.stages[f.stage_of(c)];
        has_pmos.push(m.bool(&format!("col_{c}_is_{}", stage.pmos.to_lowercase())));
        has_nmos.push(m.bool(&format!("col_{c}_is_{}", stage.nmos.to_lowercase())));
    }
    let pmos_drain_left: Vec<Var> = (0..n).map(|c| m.bool(&format!("col_{c}_pmos_drain_left"))).collect();
    let nmos_drain_left: Vec<Var> = (0..n).map(|c| m.bool(&format!("col_{c}_nmos_drain_left"))).collect();
    for c in 0..n {
        m.bool_or(&format!("column {c} carries a finger"), &[has_pmos[c].lit(), has_nmos[c].lit()], &[]);
    }
    for stage in &f.stages {
        let columns = stage.first_column..stage.first_column + stage.columns;
        let p: Vec<(i64, Var)> = columns.clone().map(|c| (1, has_pmos[c])).collect();
        let q: Vec<(i64, Var)> = columns.map(|c| (1, has_nmos[c])).collect();
        m.equal(&format!("{} fingers of {}", stage.pmos_fingers, stage.pmos), &p, 0, stage.pmos_fingers as i64, &[]);
        m.equal(&format!("{} fingers of {}", stage.nmos_fingers, stage.nmos), &q, 0, stage.nmos_fingers as i64, &[]);
    }

    // diffusion sharing and breaks, contacted pitch (Gat_a, Cnt_f, Cnt_a) and break (Cnt_f, Cnt_a, Cnt_c, Act_b)
    let mut shares: Vec<Vec<Var>> = Vec::new();
    for (has, drain_left, row) in [(&has_pmos, &pmos_drain_left, "pmos"), (&has_nmos, &nmos_drain_left, "nmos")] {
        let mut share = Vec::new();
        for c in 0..n.saturating_sub(1) {
            let (a, b) = (gate_x[c], gate_x[c + 1]);
            let s = m.bool(&format!("gap_{c}_{row}_shared"));
            let k = m.bool(&format!("gap_{c}_{row}_broken"));
            m.bool_or(&format!("gap {c}: shared {row} diffusion needs a finger on the left"), &[has[c].lit()], &[s.lit()]);
            m.bool_or(&format!("gap {c}: shared {row} diffusion needs a finger on the right"), &[has[c + 1].lit()], &[s.lit()]);
            if f.stage_of(c) == f.stage_of(c + 1) {
                m.bool_or(&format!("gap {c}: shared {row} diffusion joins drain to drain or source to source"), &[drain_left[c].lit(), drain_left[c + 1].lit()], &[s.lit()]);
                m.bool_or(&format!("gap {c}: shared {row} diffusion, other pairing"), &[drain_left[c].not(), drain_left[c + 1].not()], &[s.lit()]);
            } else {
                // the stages' drains are different nets, so only their supplies can meet
                m.bool_or(&format!("gap {c}: {row} diffusion shared between stages is a supply on the left"), &[drain_left[c].lit()], &[s.lit()]);
                m.bool_or(&format!("gap {c}: {row} diffusion shared between stages is a supply on the right"), &[drain_left[c + 1].not()], &[s.lit()]);
            }
            m.linear(&format!("gap {c}: {row} fingers on both sides either share or break"), &[(1, has[c]), (1, has[c + 1]), (-1, s), (-1, k)], 0, i64::MIN, 1, &[]);
            m.equal(&format!("gap {c}: contacted pitch Gat_a + 2 Cnt_f + Cnt_a under shared {row} diffusion"), &[(1, b), (-1, a)], 0, f.contacted_pitch, &[s.lit()]);
            m.at_least(&format!("gap {c}: {row} diffusion break Act_b with Cnt_c, Cnt_a, Cnt_f on both sides"), &[(1, b), (-1, a)], 0, f.break_pitch, &[k.lit()]);
            share.push(s);
        }
        shares.push(share);
    }
    let (pmos_share, nmos_share) = (shares[0].clone(), shares[1].clone());
    for c in 0..n.saturating_sub(1) {
        m.at_least(&format!("gap {c}: contacted pitch Gat_a + 2 Cnt_f + Cnt_a"), &[(1, gate_x[c + 1]), (-1, gate_x[c])], 0, f.contacted_pitch, &[]);
    }

    // Gat_b: poly space between neighbouring stripes, whatever their nets
    for c in 0..n.saturating_sub(1) {
        m.at_least(&format!("Gat_b: poly stripes {c} and {}", c + 1), &[(1, gate_x[c + 1]), (-1, gate_x[c])], 0, f.gate_length + r.gat_b, &[]);
    }

    // cell edges: device Activ and poly keep half their spacing inside
    m.at_least("left edge: Activ inset half Act_b", &[(1, gate_x[0])], -f.diffusion_end, f.activ_inset, &[]);
    m.at_least("right edge: Activ inset half Act_b", &[(site, width), (-1, gate_x[n - 1])], -(f.gate_length + f.diffusion_end), f.activ_inset, &[]);
    m.at_least("left edge: poly inset half Gat_b", &[(1, gate_x[0])], 0, f.poly_inset, &[]);

    // vertical stack: NMOS row, lower track, middle track over the poly spines, upper track, PMOS row
    let nmos_top = m.coord("nmos_top", f.nmos_floor + f.tallest_nmos(), f.nmos_ceiling);
    let pmos_bottom = m.coord("pmos_bottom", f.pmos_floor, f.pmos_ceiling - f.tallest_pmos());
    let lower_y = m.coord("lower_bar_y", 0, t.row.row_height);
    m.at_least("Gat_d: poly spines above NMOS Activ", &[(1, lower_y), (-1, nmos_top)], f.spine_offset, r.gat_d, &[]);
    m.at_least("Gat_d: poly spines below PMOS Activ", &[(1, pmos_bottom), (-1, lower_y)], -(f.spine_offset + f.spine_height), r.gat_d, &[]);
    m.at_least("Cnt_e: gate contacts above NMOS Activ", &[(1, lower_y), (-1, nmos_top)], f.gate_contact_offset, r.cnt_e, &[]);
    m.at_least("Cnt_e: gate contacts below PMOS Activ", &[(1, pmos_bottom), (-1, lower_y)], -(f.gate_contact_offset + r.cnt_a), r.cnt_e, &[]);
    // straps end M1_c1 past their outer contacts, Cnt_c inside the Activ edge
    let strap_overhang = r.cnt_c - r.m1_c1;
    m.at_least("M1_b: middle track below the PMOS straps", &[(1, pmos_bottom), (-1, lower_y)], strap_overhang - (f.a_bar_offset + f.bar_height), r.m1_b, &[]);
    m.at_least("M1_b: middle track above the NMOS straps", &[(1, lower_y), (-1, nmos_top)], f.a_bar_offset + strap_overhang, r.m1_b, &[]);
    m.at_least("M1_b: inner VSS strap keeps a contact below the lower track", &[(1, lower_y), (-1, nmos_top)], -(r.m1_b + r.m1_c1 + r.cnt_a) + f.shortest_nmos(), r.cnt_c, &[]);
    m.at_least("M1_b: inner VDD strap keeps a contact above the upper track", &[(1, pmos_bottom), (-1, lower_y)], f.shortest_pmos() - (f.upper_bar_top_offset + r.m1_b + r.m1_c1 + r.cnt_a), r.cnt_c, &[]);

    // Metal1 and poly spans of each stage
    let span = |m: &mut CpText, name: &str, inset: Nm| -> Span {
        let lo = m.coord(&format!("{name}_lo"), 0, extent);
        let hi = m.coord(&format!("{name}_hi"), 0, extent);
        m.at_least(&format!("{name}: M1_a width"), &[(1, hi), (-1, lo)], 0, r.m1_a, &[]);
        m.at_least(&format!("{name}: left inset"), &[(1, lo)], 0, inset, &[]);
        m.at_least(&format!("{name}: right inset"), &[(site, width), (-1, hi)], 0, inset, &[]);
        Span { lo, hi }
    };
    let mut lower = Vec::new();
    let mut upper = Vec::new();
    let mut gate_bar = Vec::new();
    let mut spine = Vec::new();
    let mut join = Vec::new();
    for s in 0..f.stages.len() {
        lower.push(span(&mut m, &format!("stage_{s}_lower"), f.metal_inset));
        upper.push(span(&mut m, &format!("stage_{s}_upper"), f.metal_inset));
        gate_bar.push(span(&mut m, &format!("stage_{s}_gate"), f.metal_inset));
        spine.push(span(&mut m, &format!("stage_{s}_spine"), f.poly_inset));
        join.push(m.coord(&format!("stage_{s}_join_x"), 0, extent));
    }

    // each stage's output tracks cover its drain straps and meet at its join
    let strap_lo_left = -(r.cnt_f + r.cnt_a + r.m1_c1);
    let strap_hi_left = -(r.cnt_f - r.m1_c1);
    let strap_lo_right = f.gate_length + r.cnt_f - r.m1_c1;
    let strap_hi_right = f.gate_length + r.cnt_f + r.cnt_a + r.m1_c1;
    for (s, stage) in f.stages.iter().enumerate() {
        for (bar, has, drain_left, row) in [(lower[s], &has_nmos, &nmos_drain_left, "NMOS"), (upper[s], &has_pmos, &pmos_drain_left, "PMOS")] {
            for c in stage.first_column..stage.first_column + stage.columns {
                let g = gate_x[c];
                let left = [has[c].lit(), drain_left[c].lit()];
                let right = [has[c].lit(), drain_left[c].not()];
                m.at_least(&format!("{row} drain strap left of column {c} under its track (lo)"), &[(1, g), (-1, bar.lo)], strap_lo_left, 0, &left);
                m.at_least(&format!("{row} drain strap left of column {c} under its track (hi)"), &[(1, bar.hi), (-1, g)], -strap_hi_left, 0, &left);
                m.at_least(&format!("{row} drain strap right of column {c} under its track (lo)"), &[(1, g), (-1, bar.lo)], strap_lo_right, 0, &right);
                m.at_least(&format!("{row} drain strap right of column {c} under its track (hi)"), &[(1, bar.hi), (-1, g)], -strap_hi_right, 0, &right);
            }
            m.at_least(&format!("stage {s} {row} track reaches its join (lo)"), &[(1, join[s]), (-1, bar.lo)], 0, 0, &[]);
            m.at_least(&format!("stage {s} {row} track reaches its join (hi)"), &[(1, bar.hi), (-1, join[s])], -f.strap_width, 0, &[]);
        }
    }

    // M1_b along the tracks: stages in chain order, and on the middle track each gate bar, then
    // the join that carries the stage's output on to the next gate bar
    for s in 0..last {
        m.at_least(&format!("M1_b: lower track, stage {s} before stage {}", s + 1), &[(1, lower[s + 1].lo), (-1, lower[s].hi)], 0, r.m1_b, &[]);
        m.at_least(&format!("M1_b: upper track, stage {s} before stage {}", s + 1), &[(1, upper[s + 1].lo), (-1, upper[s].hi)], 0, r.m1_b, &[]);
        m.equal(&format!("stage {} gate bar starts at the join of stage {s}", s + 1), &[(1, join[s]), (-1, gate_bar[s + 1].lo)], 0, 0, &[]);
        m.at_least(&format!("stage {} gate bar covers the join of stage {s}", s + 1), &[(1, gate_bar[s + 1].hi), (-1, join[s])], -f.strap_width, 0, &[]);
    }
    for s in 0..=last {
        m.at_least(&format!("M1_b: middle track, stage {s} gate bar before its join"), &[(1, join[s]), (-1, gate_bar[s].hi)], 0, r.m1_b, &[]);
    }

    // poly spines join each stage's stripes and hold a gate contact under the stage's gate bar
    let contact_room = r.cnt_a;
    for (s, stage) in f.stages.iter().enumerate() {
        let (first, end) = (stage.first_column, stage.first_column + stage.columns - 1);
        let (sp, bar) = (spine[s], gate_bar[s]);
        m.at_least(&format!("stage {s} spine reaches its first stripe"), &[(1, gate_x[first]), (-1, sp.lo)], 0, 0, &[]);
        m.at_least(&format!("stage {s} spine reaches its last stripe"), &[(1, sp.hi), (-1, gate_x[end])], -f.gate_length, 0, &[]);
        m.at_least(&format!("Cnt_d: stage {s} spine encloses a gate contact"), &[(1, sp.hi), (-1, sp.lo)], 0, contact_room + 2 * r.cnt_d, &[]);
        m.at_least(&format!("M1_c1: stage {s} gate bar encloses a gate contact"), &[(1, bar.hi), (-1, bar.lo)], 0, contact_room + 2 * r.m1_c1, &[]);
        m.at_least(&format!("stage {s} gate contact under its bar and on its spine (1)"), &[(1, sp.hi), (-1, bar.lo)], 0, r.m1_c1 + contact_room + r.cnt_d, &[]);
        m.at_least(&format!("stage {s} gate contact under its bar and on its spine (2)"), &[(1, bar.hi), (-1, sp.lo)], 0, r.cnt_d + contact_room + r.m1_c1, &[]);
        if s < last {
            let next = stage.first_column + stage.columns;
            m.at_least(&format!("Gat_b: stage {s} spine and the first stripe of stage {}", s + 1), &[(1, gate_x[next]), (-1, sp.hi)], 0, r.gat_b, &[]);
            m.at_least(&format!("Gat_b: stage {} spine and the last stripe of stage {s}", s + 1), &[(1, spine[s + 1].lo), (-1, gate_x[end])], -f.gate_length, r.gat_b, &[]);
            m.at_least(&format!("Gat_b: spines of stages {s} and {}", s + 1), &[(1, spine[s + 1].lo), (-1, sp.hi)], 0, r.gat_b, &[]);
        }
    }

    // pin access: two Metal2 tracks with via enclosure at every site phase, on the input's gate bar
    // and on the output's tracks
    let (pin_in, pin_out) = (gate_bar[0], (lower[last], upper[last]));
    let phases = track_phases(t, extent);
    for (k, tracks) in phases.iter().enumerate() {
        let mut in_uses = Vec::new();
        let mut out_uses = Vec::new();
        for (j, &x) in tracks.iter().enumerate() {
            let in_use = m.bool(&format!("pin_in_phase_{k}_track_{j}"));
            m.at_least(&format!("V1_c1: via on the input at phase {k} track {j} (lo)"), &[(-1, pin_in.lo)], x - f.via_reach, 0, &[in_use.lit()]);
            m.at_least(&format!("V1_c1: via on the input at phase {k} track {j} (hi)"), &[(1, pin_in.hi)], -(x + f.via_reach), 0, &[in_use.lit()]);
            in_uses.push((1, in_use));

            let on_lower = m.bool(&format!("pin_out_phase_{k}_track_{j}_lower"));
            let on_upper = m.bool(&format!("pin_out_phase_{k}_track_{j}_upper"));
            for (bar, var, which) in [(pin_out.0, on_lower, "lower"), (pin_out.1, on_upper, "upper")] {
                m.at_least(&format!("V1_c1: via on the output's {which} track at phase {k} track {j} (lo)"), &[(-1, bar.lo)], x - f.via_reach, 0, &[var.lit()]);
                m.at_least(&format!("V1_c1: via on the output's {which} track at phase {k} track {j} (hi)"), &[(1, bar.hi)], -(x + f.via_reach), 0, &[var.lit()]);
            }
            let out_use = m.bool(&format!("pin_out_phase_{k}_track_{j}"));
            m.bool_or(&format!("output track {j} at phase {k} lands on an output track"), &[on_lower.lit(), on_upper.lit()], &[out_use.lit()]);
            out_uses.push((1, out_use));
        }
        m.at_least(&format!("input holds two tracks at phase {k}"), &in_uses, 0, 2, &[]);
        m.at_least(&format!("output holds two tracks at phase {k}"), &out_uses, 0, 2, &[]);
    }

    // objective: width first, then the output's drain diffusion and Metal1 area
    let mut second: Vec<(i64, Var)> = Vec::new();
    let shared_width = f.contacted_pitch - f.gate_length;
    let out = &f.stages[last];
    let (first, end) = (out.first_column, out.first_column + out.columns);
    for (has, drain_left, share, finger, row) in [(&has_pmos, &pmos_drain_left, &pmos_share, out.pmos_finger, "pmos"), (&has_nmos, &nmos_drain_left, &nmos_share, out.nmos_finger, "nmos")] {
        let strap_area = f.strap_width * finger;
        for c in first..end {
            // an end or broken drain: left side
            let left_alone = m.bool(&format!("{row}_drain_alone_left_{c}"));
            let mut terms = vec![(1, has[c]), (1, drain_left[c]), (-1, left_alone)];
            if c > 0 {
                terms.push((-1, share[c - 1]));
            }
            m.linear(&format!("{row} lone drain left of column {c}"), &terms, 0, i64::MIN, 1, &[]);
            second.push((f.diffusion_end * finger + strap_area, left_alone));

            // an end or broken drain: right side
            let right_alone = m.bool(&format!("{row}_drain_alone_right_{c}"));
            let mut terms = vec![(1, has[c]), (-1, drain_left[c]), (-1, right_alone)];
            if c + 1 < n {
                terms.push((-1, share[c]));
            }
            m.linear(&format!("{row} lone drain right of column {c}"), &terms, 0, i64::MIN, 0, &[]);
            second.push((f.diffusion_end * finger + strap_area, right_alone));
        }
        for c in first..end.saturating_sub(1) {
            let shared_drain = m.bool(&format!("{row}_drain_shared_{c}"));
            m.linear(&format!("{row} shared drain between columns {c} and {}", c + 1), &[(1, share[c]), (1, drain_left[c + 1]), (-1, shared_drain)], 0, i64::MIN, 1, &[]);
            second.push((shared_width * finger + strap_area, shared_drain));
        }
    }
    for bar in [pin_out.0, pin_out.1] {
        second.push((f.bar_height, bar.hi));
        second.push((-f.bar_height, bar.lo));
    }

    let second_max: i64 = 2 * (n as i64 + 1) * (shared_width.max(f.diffusion_end) + f.strap_width) * (f.tallest_pmos() + f.tallest_nmos()) + 2 * f.bar_height * extent;
    let width_weight = 10_i64.pow((second_max as f64).log10().floor() as u32 + 1);
    let mut objective = vec![(width_weight, width)];
    objective.extend(second);

    let variables = m.names.len();
    let constraints = m.constraint_count;
    let mut text = format!("# CP-SAT model of {} written by hfo model; width weight {width_weight}\n", cell.name);
    text.push_str(&m.finish(&objective));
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
