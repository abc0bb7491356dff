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
        let vars = terms.iter().map(|t| t.1 .0.to_string()).collect();
        let coeffs = terms.iter().map(|t| (t.0 * self.scale[t.1 .0]).to_string()).collect();
        (vars, coeffs)
    }

    pub fn bool(&mut self, name: &str) -> Var {
        self.int(name, 0, 1)
    }

    fn enforcement(enforce: &[Lit]) -> String {
        if enforce.is_empty() {
            String::new()
        } else {
            let list: Vec<String> = enforce.iter().map(|l| l.0.to_string()).collect();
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
        let list: Vec<String> = literals.iter().map(|l| l.0.to_string()).collect();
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
    pub fn from_template(t: &Template) -> Result<Rules> {
        Ok(Rules {
            act_b: t.rule("Act_b")?,
            gat_a: t.rule("Gat_a")?,
            gat_b: t.rule("Gat_b")?,
            gat_c: t.rule("Gat_c")?,
            gat_d: t.rule("Gat_d")?,
            cnt_a: t.rule("Cnt_a")?,
            cnt_b: t.rule("Cnt_b")?,
            cnt_c: t.rule("Cnt_c")?,
            cnt_d: t.rule("Cnt_d")?,
            cnt_e: t.rule("Cnt_e")?,
            cnt_f: t.rule("Cnt_f")?,
            m1_a: t.rule("M1_a")?,
            m1_b: t.rule("M1_b")?,
            m1_c1: t.rule("M1_c1")?,
            nw_c: t.rule("NW_c")?,
            nw_d: t.rule("NW_d")?,
            psd_c: t.rule("pSD_c")?,
            psd_d: t.rule("pSD_d")?,
            psd_i: t.rule("pSD_i")?,
            psd_j: t.rule("pSD_j")?,
            act_a: t.rule("Act_a")?,
            v1_a: t.rule("V1_a")?,
            v1_c: t.rule("V1_c")?,
            v1_c1: t.rule("V1_c1")?,
            grid: t.rule("grid")?,
        })
    }
}

/// Half of a spacing rule, rounded up to the drawing grid.
pub fn half_up(space: Nm, grid: Nm) -> Nm {
    (space + 2 * grid - 1) / (2 * grid) * grid
}

// the cell's frame

/// Fixed vertical positions and derived pitches of a single-stage cell, in nm.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Frame {
    /// gate columns; each carries a PMOS finger, an NMOS finger or both
    pub columns: usize,
    pub pmos_fingers: usize,
    pub nmos_fingers: usize,
    pub gate_length: Nm,
    pub pmos_finger: Nm,
    pub nmos_finger: Nm,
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
    /// from the lower Y bar's bottom to the A bar's bottom, the upper Y bar's bottom and its top
    pub a_bar_offset: Nm,
    pub upper_bar_offset: Nm,
    pub upper_bar_top_offset: Nm,
    /// poly contact bottom and poly spine bottom, from the lower Y bar's bottom
    pub gate_contact_offset: Nm,
    pub spine_offset: Nm,
    pub spine_height: Nm,
    pub via_reach: Nm,
    pub activ_inset: Nm,
    pub poly_inset: Nm,
    pub metal_inset: Nm,
}

/// The inverter stage a single-stage model draws.
#[derive(Debug, Clone)]
pub struct Stage {
    pub input: String,
    pub output: String,
    pub pmos: Mos,
    pub nmos: Mos,
}

pub fn single_stage(cell: &Subckt) -> Result<Stage> {
    let pmos: Vec<&Mos> = cell.devices.iter().filter(|d| d.is_pmos()).collect();
    let nmos: Vec<&Mos> = cell.devices.iter().filter(|d| !d.is_pmos()).collect();
    if pmos.len() != 1 || nmos.len() != 1 {
        bail!("{}: the single-stage model takes one PMOS and one NMOS device, the CDL has {} and {}", cell.name, pmos.len(), nmos.len());
    }
    let (p, n) = (pmos[0].clone(), nmos[0].clone());
    if p.gate != n.gate || p.drain != n.drain {
        bail!("{}: {} and {} do not form an inverter (gates {} and {}, drains {} and {})", cell.name, p.name, n.name, p.gate, n.gate, p.drain, n.drain);
    }
    if p.source != "VDD" || p.bulk != "VDD" || n.source != "VSS" || n.bulk != "VSS" {
        bail!("{}: sources and bulks must be VDD for the PMOS and VSS for the NMOS", cell.name);
    }
    if p.l != n.l {
        bail!("{}: PMOS and NMOS lengths differ ({} and {} nm)", cell.name, p.l, n.l);
    }
    if p.m != 1 || n.m != 1 {
        bail!("{}: m other than 1 is not drawn; give the width and ng instead", cell.name);
    }
    for port in [&p.gate, &p.drain, &"VDD".to_string(), &"VSS".to_string()] {
        if !cell.ports.contains(port) {
            bail!("{}: net {port} is not a port", cell.name);
        }
    }
    Ok(Stage { input: p.gate.clone(), output: p.drain.clone(), pmos: p, nmos: n })
}

impl Frame {
    pub fn new(t: &Template, r: &Rules, stage: &Stage) -> Result<Frame> {
        let row = &t.row;
        let grid = r.grid;
        if stage.pmos.l < r.gat_a {
            bail!("gate length {} nm is below Gat_a {} nm", stage.pmos.l, r.gat_a);
        }

        // device rows between the ties, the wells and the implants
        let nmos_ceiling = (row.nwell_bottom - r.nw_d).min(row.psd_device_bottom - r.psd_j);
        let nmos_floor = (row.substrate_tie_top + r.gat_d + r.gat_c)
            .max(row.substrate_tie_top + r.act_b)
            .max(row.psd_tie_top + r.psd_d)
            .max(row.psd_tie_top + r.psd_j);
        let pmos_floor = (row.nwell_bottom + r.nw_c).max(row.psd_device_bottom + r.psd_i);
        let pmos_ceiling = (row.well_tie_bottom - r.gat_d - r.gat_c)
            .min(row.well_tie_bottom - r.act_b)
            .min(row.psd_device_top - r.psd_c)
            .min(row.psd_device_top - r.psd_i);
        let max_pmos = pmos_ceiling - pmos_floor;
        let max_nmos = nmos_ceiling - nmos_floor;

        // fold: at least ng, more until every finger fits the row, holds a contact and sits on the grid
        let narrowest = (r.cnt_a + 2 * r.cnt_c).max(r.act_a);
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
        let pmos_fingers = fold(&stage.pmos, max_pmos)?;
        let nmos_fingers = fold(&stage.nmos, max_nmos)?;
        let pmos_finger = stage.pmos.w / pmos_fingers;
        let nmos_finger = stage.nmos.w / nmos_fingers;

        let diffusion_end = r.cnt_f + r.cnt_a + r.cnt_c;
        let strap_width = r.cnt_a + 2 * r.m1_c1;
        let bar_height = r.v1_a + 2 * r.v1_c;
        let a_bar_offset = bar_height + r.m1_b;
        let upper_bar_offset = a_bar_offset + bar_height + r.m1_b;
        let gate_contact_offset = a_bar_offset + (bar_height - r.cnt_a) / 2;
        Ok(Frame {
            columns: pmos_fingers.max(nmos_fingers) as usize,
            pmos_fingers: pmos_fingers as usize,
            nmos_fingers: nmos_fingers as usize,
            gate_length: stage.pmos.l,
            pmos_finger,
            nmos_finger,
            nmos_floor,
            nmos_ceiling,
            pmos_floor,
            pmos_ceiling,
            diffusion_end,
            contacted_pitch: stage.pmos.l + 2 * r.cnt_f + r.cnt_a,
            break_pitch: stage.pmos.l + 2 * diffusion_end + r.act_b,
            strap_width,
            bar_height,
            a_bar_offset,
            upper_bar_offset,
            upper_bar_top_offset: upper_bar_offset + bar_height,
            gate_contact_offset,
            spine_offset: gate_contact_offset - r.cnt_d,
            spine_height: r.cnt_a + 2 * r.cnt_d,
            via_reach: r.v1_a / 2 + r.v1_c1,
            // the side pSD overhang is the smallest in the kit, so pSD_c can bind before Act_b
            activ_inset: half_up(r.act_b, grid).max(r.psd_c - row.psd_side),
            poly_inset: half_up(r.gat_b, grid),
            metal_inset: half_up(r.m1_b, grid),
        })
    }

    /// Left edge of the diffusion contact on either side of a gate.
    pub fn contact_left_of(&self, gate_x: Nm, r: &Rules) -> Nm {
        gate_x - r.cnt_f - r.cnt_a
    }

    pub fn contact_right_of(&self, gate_x: Nm, r: &Rules) -> Nm {
        gate_x + self.gate_length + r.cnt_f
    }
}

/// Metal2 track positions, relative to the cell's origin, at each of the site phases.
pub fn track_phases(t: &Template, extent: Nm) -> Vec<Vec<Nm>> {
    let pitch = t.tracks.metal2_x_pitch;
    let site = t.row.site_width;
    let step = gcd(site, pitch);
    let phases = pitch / step;
    (0..phases)
        .map(|k| {
            let first = (t.tracks.metal2_x_offset - k * site).rem_euclid(pitch);
            let mut xs = Vec::new();
            let mut x = first;
            while x <= extent {
                xs.push(x);
                x += pitch;
            }
            xs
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
    /// device names, which name the column variables
    pub pmos: String,
    pub nmos: String,
    pub frame: Frame,
    pub rules: Rules,
}

pub struct Emitted {
    pub text: String,
    pub meta: ModelMeta,
    pub variables: usize,
    pub constraints: usize,
}

pub fn emit(t: &Template, cell: &Subckt) -> Result<Emitted> {
    let rules = Rules::from_template(t).context("the template lacks a rule the model needs")?;
    let stage = single_stage(cell)?;
    let frame = Frame::new(t, &rules, &stage)?;
    let r = &rules;
    let f = &frame;
    let n = f.columns;
    let site = t.row.site_width;
    let max_sites = (f.break_pitch * n as i64 + 2 * f.diffusion_end + 4 * site) / site + 4;
    let extent = max_sites * site;

    let mut m = CpText::new(r.grid);
    let width = m.int("width_sites", 1, max_sites);

    // gate columns: which device each carries, and which side of each finger is its drain
    let gate_x: Vec<Var> = (0..n).map(|c| m.coord(&format!("col_{c}_gate_x"), 0, extent)).collect();
    let pmos_name = stage.pmos.name.to_lowercase();
    let nmos_name = stage.nmos.name.to_lowercase();
    let has_pmos: Vec<Var> = (0..n).map(|c| m.bool(&format!("col_{c}_is_{pmos_name}"))).collect();
    let has_nmos: Vec<Var> = (0..n).map(|c| m.bool(&format!("col_{c}_is_{nmos_name}"))).collect();
    let pmos_drain_left: Vec<Var> = (0..n).map(|c| m.bool(&format!("col_{c}_pmos_drain_left"))).collect();
    let nmos_drain_left: Vec<Var> = (0..n).map(|c| m.bool(&format!("col_{c}_nmos_drain_left"))).collect();
    for c in 0..n {
        m.bool_or(&format!("column {c} carries a finger"), &[has_pmos[c].lit(), has_nmos[c].lit()], &[]);
    }
    let count = |v: &Vec<Var>| -> Vec<(i64, Var)> { v.iter().map(|&x| (1, x)).collect() };
    m.equal(&format!("{} fingers of {}", f.pmos_fingers, stage.pmos.name), &count(&has_pmos), 0, f.pmos_fingers as i64, &[]);
    m.equal(&format!("{} fingers of {}", f.nmos_fingers, stage.nmos.name), &count(&has_nmos), 0, f.nmos_fingers as i64, &[]);

    // diffusion sharing and breaks, contacted pitch (Gat_a, Cnt_f, Cnt_a) and break (Cnt_f, Cnt_a, Cnt_c, Act_b)
    let mut shares: Vec<(Vec<Var>, Vec<Var>)> = Vec::new();
    for (has, drain_left, row) in [(&has_pmos, &pmos_drain_left, "pmos"), (&has_nmos, &nmos_drain_left, "nmos")] {
        let mut share = Vec::new();
        let mut broken = Vec::new();
        for c in 0..n.saturating_sub(1) {
            let (a, b) = (gate_x[c], gate_x[c + 1]);
            let s = m.bool(&format!("gap_{c}_{row}_shared"));
            let k = m.bool(&format!("gap_{c}_{row}_broken"));
            m.bool_or(&format!("gap {c}: shared {row} diffusion needs a finger on the left"), &[has[c].lit()], &[s.lit()]);
            m.bool_or(&format!("gap {c}: shared {row} diffusion needs a finger on the right"), &[has[c + 1].lit()], &[s.lit()]);
            m.bool_or(&format!("gap {c}: shared {row} diffusion joins drain to drain or source to source"), &[drain_left[c].lit(), drain_left[c + 1].lit()], &[s.lit()]);
            m.bool_or(&format!("gap {c}: shared {row} diffusion, other pairing"), &[drain_left[c].not(), drain_left[c + 1].not()], &[s.lit()]);
            m.linear(&format!("gap {c}: {row} fingers on both sides either share or break"), &[(1, has[c]), (1, has[c + 1]), (-1, s), (-1, k)], 0, i64::MIN, 1, &[]);
            m.equal(&format!("gap {c}: contacted pitch Gat_a + 2 Cnt_f + Cnt_a under shared {row} diffusion"), &[(1, b), (-1, a)], 0, f.contacted_pitch, &[s.lit()]);
            m.at_least(&format!("gap {c}: {row} diffusion break Act_b with Cnt_c, Cnt_a, Cnt_f on both sides"), &[(1, b), (-1, a)], 0, f.break_pitch, &[k.lit()]);
            share.push(s);
            broken.push(k);
        }
        shares.push((share, broken));
    }
    let (pmos_share, nmos_share) = (shares[0].0.clone(), shares[1].0.clone());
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

    // vertical stack: NMOS row, lower Y bar, A bar over the poly spine, upper Y bar, PMOS row
    let nmos_top = m.coord("nmos_top", f.nmos_floor + f.nmos_finger, f.nmos_ceiling);
    let pmos_bottom = m.coord("pmos_bottom", f.pmos_floor, f.pmos_ceiling - f.pmos_finger);
    let lower_y = m.coord("lower_bar_y", 0, t.row.row_height);
    m.at_least("Gat_d: poly spine above NMOS Activ", &[(1, lower_y), (-1, nmos_top)], f.spine_offset, r.gat_d, &[]);
    m.at_least("Gat_d: poly spine below PMOS Activ", &[(1, pmos_bottom), (-1, lower_y)], -(f.spine_offset + f.spine_height), r.gat_d, &[]);
    m.at_least("Cnt_e: gate contact above NMOS Activ", &[(1, lower_y), (-1, nmos_top)], f.gate_contact_offset, r.cnt_e, &[]);
    m.at_least("Cnt_e: gate contact below PMOS Activ", &[(1, pmos_bottom), (-1, lower_y)], -(f.gate_contact_offset + r.cnt_a), r.cnt_e, &[]);
    // straps end M1_c1 past their outer contacts, Cnt_c inside the Activ edge
    let strap_overhang = r.cnt_c - r.m1_c1;
    m.at_least("M1_b: A bar below the PMOS straps", &[(1, pmos_bottom), (-1, lower_y)], strap_overhang - (f.a_bar_offset + f.bar_height), r.m1_b, &[]);
    m.at_least("M1_b: A bar above the NMOS straps", &[(1, lower_y), (-1, nmos_top)], f.a_bar_offset + strap_overhang, r.m1_b, &[]);
    m.at_least("M1_b: inner VSS strap keeps a contact below the lower Y bar", &[(1, lower_y), (-1, nmos_top)], -(r.m1_b + r.m1_c1 + r.cnt_a) + f.nmos_finger, r.cnt_c, &[]);
    m.at_least("M1_b: inner VDD strap keeps a contact above the upper Y bar", &[(1, pmos_bottom), (-1, lower_y)], f.pmos_finger - (f.upper_bar_top_offset + r.m1_b + r.m1_c1 + r.cnt_a), r.cnt_c, &[]);

    // Metal1 spans
    let span = |m: &mut CpText, name: &str| -> (Var, Var) {
        let lo = m.coord(&format!("{name}_lo"), 0, extent);
        let hi = m.coord(&format!("{name}_hi"), 0, extent);
        m.at_least(&format!("{name}: M1_a width"), &[(1, hi), (-1, lo)], 0, r.m1_a, &[]);
        m.at_least(&format!("{name}: left inset half M1_b"), &[(1, lo)], 0, f.metal_inset, &[]);
        m.at_least(&format!("{name}: right inset half M1_b"), &[(site, width), (-1, hi)], 0, f.metal_inset, &[]);
        (lo, hi)
    };
    let lower = span(&mut m, "lower_bar");
    let upper = span(&mut m, "upper_bar");
    let a_bar = span(&mut m, "a_bar");
    let spine = span(&mut m, "spine");
    let join_x = m.coord("join_x", 0, extent);

    // Y bars cover every drain strap of their row
    let strap_lo_left = -(r.cnt_f + r.cnt_a + r.m1_c1);
    let strap_hi_left = -(r.cnt_f - r.m1_c1);
    let strap_lo_right = f.gate_length + r.cnt_f - r.m1_c1;
    let strap_hi_right = f.gate_length + r.cnt_f + r.cnt_a + r.m1_c1;
    for (bar, has, drain_left, row) in [(lower, &has_nmos, &nmos_drain_left, "NMOS"), (upper, &has_pmos, &pmos_drain_left, "PMOS")] {
        for c in 0..n {
            let g = gate_x[c];
            let left = [has[c].lit(), drain_left[c].lit()];
            let right = [has[c].lit(), drain_left[c].not()];
            m.at_least(&format!("{row} drain strap left of column {c} under its Y bar (lo)"), &[(1, g), (-1, bar.0)], strap_lo_left, 0, &left);
            m.at_least(&format!("{row} drain strap left of column {c} under its Y bar (hi)"), &[(1, bar.1), (-1, g)], -strap_hi_left, 0, &left);
            m.at_least(&format!("{row} drain strap right of column {c} under its Y bar (lo)"), &[(1, g), (-1, bar.0)], strap_lo_right, 0, &right);
            m.at_least(&format!("{row} drain strap right of column {c} under its Y bar (hi)"), &[(1, bar.1), (-1, g)], -strap_hi_right, 0, &right);
        }
        m.at_least(&format!("{row} Y bar reaches the join (lo)"), &[(1, join_x), (-1, bar.0)], 0, 0, &[]);
        m.at_least(&format!("{row} Y bar reaches the join (hi)"), &[(1, bar.1), (-1, join_x)], -f.strap_width, 0, &[]);
    }

    // M1_b: A bar and the Y join share the middle channel
    let a_left = m.bool("a_bar_left_of_join");
    m.at_least("M1_b: A bar left of the join", &[(1, join_x), (-1, a_bar.1)], 0, r.m1_b, &[a_left.lit()]);
    m.at_least("M1_b: A bar right of the join", &[(1, a_bar.0), (-1, join_x)], -f.strap_width, r.m1_b, &[a_left.not()]);

    // poly spine joins the stripes and holds at least one gate contact under the A bar
    m.at_least("poly spine reaches the first stripe", &[(1, gate_x[0]), (-1, spine.0)], 0, 0, &[]);
    m.at_least("poly spine reaches the last stripe", &[(1, spine.1), (-1, gate_x[n - 1])], -f.gate_length, 0, &[]);
    let contact_room = r.cnt_a;
    m.at_least("Cnt_d: spine encloses a gate contact", &[(1, spine.1), (-1, spine.0)], 0, contact_room + 2 * r.cnt_d, &[]);
    m.at_least("M1_c1: A bar encloses a gate contact", &[(1, a_bar.1), (-1, a_bar.0)], 0, contact_room + 2 * r.m1_c1, &[]);
    m.at_least("gate contact under A bar and on spine (1)", &[(1, spine.1), (-1, a_bar.0)], 0, r.m1_c1 + contact_room + r.cnt_d, &[]);
    m.at_least("gate contact under A bar and on spine (2)", &[(1, a_bar.1), (-1, spine.0)], 0, r.cnt_d + contact_room + r.m1_c1, &[]);

    // pin access: two Metal2 tracks with via enclosure at every site phase
    let phases = track_phases(t, extent);
    for (k, tracks) in phases.iter().enumerate() {
        let mut a_uses = Vec::new();
        let mut y_uses = Vec::new();
        for (j, &x) in tracks.iter().enumerate() {
            let a_use = m.bool(&format!("pin_a_phase_{k}_track_{j}"));
            m.at_least(&format!("V1_c1: via on A at phase {k} track {j} (lo)"), &[(-1, a_bar.0)], x - f.via_reach, 0, &[a_use.lit()]);
            m.at_least(&format!("V1_c1: via on A at phase {k} track {j} (hi)"), &[(1, a_bar.1)], -(x + f.via_reach), 0, &[a_use.lit()]);
            a_uses.push((1, a_use));

            let on_lower = m.bool(&format!("pin_y_phase_{k}_track_{j}_lower"));
            let on_upper = m.bool(&format!("pin_y_phase_{k}_track_{j}_upper"));
            for (bar, var, which) in [(lower, on_lower, "lower"), (upper, on_upper, "upper")] {
                m.at_least(&format!("V1_c1: via on Y {which} bar at phase {k} track {j} (lo)"), &[(-1, bar.0)], x - f.via_reach, 0, &[var.lit()]);
                m.at_least(&format!("V1_c1: via on Y {which} bar at phase {k} track {j} (hi)"), &[(1, bar.1)], -(x + f.via_reach), 0, &[var.lit()]);
            }
            let y_use = m.bool(&format!("pin_y_phase_{k}_track_{j}"));
            m.bool_or(&format!("Y track {j} at phase {k} lands on a Y bar"), &[on_lower.lit(), on_upper.lit()], &[y_use.lit()]);
            y_uses.push((1, y_use));
        }
        m.at_least(&format!("A holds two tracks at phase {k}"), &a_uses, 0, 2, &[]);
        m.at_least(&format!("Y holds two tracks at phase {k}"), &y_uses, 0, 2, &[]);
    }

    // objective: width first, then the output's drain diffusion and Metal1 area
    let mut second: Vec<(i64, Var)> = Vec::new();
    let shared_width = f.contacted_pitch - f.gate_length;
    for (has, drain_left, share, finger, row) in [(&has_pmos, &pmos_drain_left, &pmos_share, f.pmos_finger, "pmos"), (&has_nmos, &nmos_drain_left, &nmos_share, f.nmos_finger, "nmos")] {
        let strap_area = f.strap_width * finger;
        for c in 0..n {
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
        for c in 0..n.saturating_sub(1) {
            let shared_drain = m.bool(&format!("{row}_drain_shared_{c}"));
            m.linear(&format!("{row} shared drain between columns {c} and {}", c + 1), &[(1, share[c]), (1, drain_left[c + 1]), (-1, shared_drain)], 0, i64::MIN, 1, &[]);
            second.push((shared_width * finger + strap_area, shared_drain));
        }
    }
    second.push((f.bar_height, lower.1));
    second.push((-f.bar_height, lower.0));
    second.push((f.bar_height, upper.1));
    second.push((-f.bar_height, upper.0));

    let second_max: i64 = 2 * (n as i64 + 1) * (shared_width.max(f.diffusion_end) + f.strap_width) * (f.pmos_finger + f.nmos_finger) + 2 * f.bar_height * extent;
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
            input: stage.input.clone(),
            output: stage.output.clone(),
            pmos: stage.pmos.name.clone(),
            nmos: stage.nmos.name.clone(),
            frame: frame.clone(),
            rules: rules.clone(),
        },
        variables,
        constraints,
    })
}
