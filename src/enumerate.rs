//! Brute-force check of the solver's width: every finger flip and sharing choice, with its own arithmetic.

use crate::cdl::{Mos, Subckt};
use crate::geom::Nm;
use crate::template::Template;
use anyhow::{bail, Context, Result};

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub columns: i64,
    pub assignments: u64,
    pub width_sites: i64,
    /// drain side of each PMOS and NMOS finger (true: left) and PMOS sharing at each gap, of the first narrowest
    pub best: (Vec<bool>, Vec<bool>, Vec<bool>),
}

fn round_up(value: Nm, step: Nm) -> Nm {
    (value + step - 1).div_euclid(step) * step
}

fn inverter(cell: &Subckt) -> Result<(&Mos, &Mos)> {
    let pmos: Vec<&Mos> = cell.devices.iter().filter(|d| d.is_pmos()).collect();
    let nmos: Vec<&Mos> = cell.devices.iter().filter(|d| !d.is_pmos()).collect();
    match (pmos.as_slice(), nmos.as_slice()) {
        ([p], [n]) if p.gate == n.gate && p.drain == n.drain => Ok((p, n)),
        _ => bail!("{}: the enumerator takes one inverter stage", cell.name),
    }
}

/// Two Metal2 tracks with via enclosure on a bar from `lo` to `hi`, at every site phase.
pub fn holds_two_tracks(t: &Template, lo: Nm, hi: Nm, reach: Nm) -> bool {
    let (pitch, site, offset) = (t.tracks.metal2_x_pitch, t.row.site_width, t.tracks.metal2_x_offset);
    let mut phase = 0;
    let mut seen = Vec::new();
    loop {
        let first = (offset - phase * site).rem_euclid(pitch);
        if seen.contains(&first) {
            return true;
        }
        seen.push(first);
        let (a, b) = (lo + reach, hi - reach);
        let count = if b < a { 0 } else { (first..=b).step_by(pitch as usize).filter(|x| *x >= a).count() };
        if count < 2 {
            return false;
        }
        phase += 1;
    }
}

pub fn enumerate(t: &Template, cell: &Subckt) -> Result<Outcome> {
    let rule = |name: &str| t.rule(name);
    let row = &t.row;
    let (pmos, nmos) = inverter(cell)?;
    let grid = rule("grid")?;
    let length = pmos.l;

    // device windows between ties, wells and implants
    let n_low = [
        row.substrate_tie_top + rule("Act_b")?,
        row.substrate_tie_top + rule("Gat_d")? + rule("Gat_c")?,
        row.psd_tie_top + rule("pSD_d")?,
        row.psd_tie_top + rule("pSD_j")?,
    ]
    .into_iter()
    .max()
    .unwrap();
    let n_high = (row.nwell_bottom - rule("NW_d")?).min(row.psd_device_bottom - rule("pSD_j")?);
    let p_low = (row.nwell_bottom + rule("NW_c")?).max(row.psd_device_bottom + rule("pSD_i")?);
    let p_high = [
        row.well_tie_bottom - rule("Act_b")?,
        row.well_tie_bottom - rule("Gat_d")? - rule("Gat_c")?,
        row.psd_device_top - rule("pSD_c")?,
        row.psd_device_top - rule("pSD_i")?,
    ]
    .into_iter()
    .min()
    .unwrap();

    // finger count of each device
    let narrowest = (rule("Cnt_a")? + 2 * rule("Cnt_c")?).max(rule("Act_a")?);
    let fold = |device: &Mos, widest: Nm| -> Result<i64> {
        (device.ng as i64..=64)
            .find(|&f| device.w % (f * grid) == 0 && device.w / f <= widest && device.w / f >= narrowest)
            .with_context(|| format!("{}: no finger count up to 64 fits the row", device.name))
    };
    let pmos_fingers = fold(pmos, p_high - p_low)?;
    let nmos_fingers = fold(nmos, n_high - n_low)?;
    let (hp, hn) = (pmos.w / pmos_fingers, nmos.w / nmos_fingers);
    let fingers = pmos_fingers.max(nmos_fingers);

    // vertical stack: some height of the lower output bar must work with the rows as far apart as they go
    let cont = rule("Cnt_a")?;
    let bar = rule("V1_a")? + 2 * rule("V1_c")?;
    let metal_space = rule("M1_b")?;
    let enclosure = rule("M1_c1")?;
    let (gat_d, cnt_c, cnt_d, cnt_e) = (rule("Gat_d")?, rule("Cnt_c")?, rule("Cnt_d")?, rule("Cnt_e")?);
    let (n_top, p_bottom) = (n_low + hn, p_high - hp);
    let stack_fits = (0..row.row_height).step_by(grid as usize).any(|y| {
        let a_bottom = y + bar + metal_space;
        let upper_top = a_bottom + bar + metal_space + bar;
        let contact = a_bottom + (bar - cont) / 2;
        let a_top = a_bottom + bar;
        a_bottom - metal_space >= n_top - cnt_c + enclosure
            && a_top + metal_space <= p_bottom + cnt_c - enclosure
            && contact - cnt_d >= n_top + gat_d
            && contact + cont + cnt_d <= p_bottom - gat_d
            && contact >= n_top + cnt_e
            && contact + cont <= p_bottom - cnt_e
            && y - metal_space - enclosure - cont >= n_top - hn + cnt_c
            && upper_top + metal_space + enclosure + cont <= p_bottom + hp - cnt_c
    });
    if !stack_fits {
        bail!("{}: no height of the output bars fits between the device rows", cell.name);
    }

    // horizontal pieces
    let end = rule("Cnt_f")? + cont + rule("Cnt_c")?;
    let shared_gap = 2 * rule("Cnt_f")? + cont;
    let broken_gap = 2 * end + rule("Act_b")?;
    let activ_inset = round_up((rule("Act_b")? + 1) / 2, grid).max(rule("pSD_c")? - row.psd_side);
    let metal_inset = round_up((rule("M1_b")? + 1) / 2, grid);
    let strap = cont + 2 * enclosure;
    let reach = rule("V1_a")? / 2 + rule("V1_c1")?;
    let site = row.site_width;

    // the channel holds the A bar and the output join side by side; the output bars may span the cell
    let channel_fits = |width: Nm| {
        let left_join = holds_two_tracks(t, metal_inset + strap + metal_space, width - metal_inset, reach);
        let right_join = holds_two_tracks(t, metal_inset, width - metal_inset - strap - metal_space, reach);
        let output = holds_two_tracks(t, metal_inset, width - metal_inset, reach);
        (left_join || right_join) && output
    };

    let n = fingers as usize;
    let gaps = n.saturating_sub(1);
    let mut assignments = 0u64;
    let mut best: Option<(i64, (Vec<bool>, Vec<bool>, Vec<bool>))> = None;
    let subsets = |count: i64| -> Vec<u64> { (0u64..(1 << n)).filter(|bits| bits.count_ones() as i64 == count).collect() };
    for p_has in subsets(pmos_fingers) {
        for n_has in subsets(nmos_fingers) {
            if (p_has | n_has).count_ones() as usize != n {
                continue;
            }
            let p_present: Vec<bool> = (0..n).map(|c| p_has >> c & 1 == 1).collect();
            let n_present: Vec<bool> = (0..n).map(|c| n_has >> c & 1 == 1).collect();
            for p_bits in 0u64..(1 << n) {
                // a missing finger has no drain side to choose
                if p_bits & !p_has != 0 {
                    continue;
                }
                for n_bits in 0u64..(1 << n) {
                    if n_bits & !n_has != 0 {
                        continue;
                    }
                    let p_left: Vec<bool> = (0..n).map(|c| p_bits >> c & 1 == 1).collect();
                    let n_left: Vec<bool> = (0..n).map(|c| n_bits >> c & 1 == 1).collect();
                    for share_bits in 0u64..(1 << (2 * gaps)) {
                        let p_share: Vec<bool> = (0..gaps).map(|g| share_bits >> g & 1 == 1).collect();
                        let n_share: Vec<bool> = (0..gaps).map(|g| share_bits >> (gaps + g) & 1 == 1).collect();
                        assignments += 1;

                        // sharing needs fingers on both sides with the same net; a shared gap sits on
                        // the contacted pitch, a broken one needs the wider break
                        let mut span = 2 * end + fingers * length;
                        let mut legal = true;
                        for g in 0..gaps {
                            let mut pitch_gap = shared_gap;
                            let mut exact = false;
                            for (present, left, share) in [(&p_present, &p_left, &p_share), (&n_present, &n_left, &n_share)] {
                                let both = present[g] && present[g + 1];
                                if share[g] {
                                    if !both || left[g] == left[g + 1] {
                                        legal = false;
                                    }
                                    exact = true;
                                } else if both {
                                    pitch_gap = broken_gap;
                                }
                            }
                            if exact && pitch_gap != shared_gap {
                                legal = false;
                            }
                            span += pitch_gap;
                        }
                        if !legal {
                            continue;
                        }
                        let mut sites = (span + 2 * activ_inset + site - 1) / site;
                        while !channel_fits(sites * site) {
                            sites += 1;
                        }
                        if best.as_ref().map_or(true, |b| sites < b.0) {
                            best = Some((sites, (p_left.clone(), n_left.clone(), p_share.clone())));
                        }
                    }
                }
            }
        }
    }
    let (width_sites, choice) = best.context("no flip assignment is legal")?;
    Ok(Outcome { columns: fingers, assignments, width_sites, best: choice })
}

/// Hold the solver's width against the enumeration; a difference is an error.
pub fn compare(outcome: &Outcome, cell: &str, solver_sites: i64) -> Result<String> {
    if outcome.width_sites != solver_sites {
        bail!(
            "{cell}: the enumeration of {} assignments gives {} sites, the solver {solver_sites}: they disagree",
            outcome.assignments,
            outcome.width_sites
        );
    }
    Ok(format!(
        "{cell}: {} columns, {} assignments of fingers, flips and sharing, narrowest {} sites, solver {solver_sites}: agree",
        outcome.columns, outcome.assignments, outcome.width_sites
    ))
}
