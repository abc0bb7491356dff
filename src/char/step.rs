//! Largest time step of each characterisation point

use super::deck::Point;
use super::reduce::{load_json, Figures, Raw};
use super::{round_to, MAX_TRANSITION_NS};
use anyhow::{bail, Context, Result};
use std::path::Path;

/// The faster output edge at a point, as a share of max_transition per share of max_capacitance.
/// hfo_invhs_4's rise at max_capacitance at typ is 0.155 of max_transition, the least of the cells.
pub const LOAD_EDGE_SHARE: f64 = 0.15;

/// The faster output edge as a share of the input slew. hfo_buf_6 at 1 fF gives 0.035 at typ.
pub const SLEW_EDGE_SHARE: f64 = 0.03;

/// Every cell's faster edge at 1 fF takes more than 6.5 ps.
pub const SHORTEST_EDGE_NS: f64 = 0.005;

pub const STEPS_PER_EDGE: f64 = 50.0;
pub const FINEST_STEP_NS: f64 = 0.001;

/// The faster output edge's 20 to 80 % time that a point can give at the least, in ns.
pub fn expected_faster_edge_ns(slew_ns: f64, load_share: f64) -> f64 {
    (LOAD_EDGE_SHARE * MAX_TRANSITION_NS * load_share).max(SLEW_EDGE_SHARE * slew_ns).max(SHORTEST_EDGE_NS)
}

/// A fiftieth of the faster of the input slew and the expected faster output edge, and no less
/// than 1 ps. The input slew counts at every load because a buffer's inner node switches about
/// as fast as its input: with the output edge alone, hfo_clkbuf_6's rise energy at 18.6 ps and
/// 1.8 pF missed a 1 ps run by three times the tolerance.
pub fn largest_step_ns(slew_ns: f64, load_share: f64) -> f64 {
    round_to((slew_ns.min(expected_faster_edge_ns(slew_ns, load_share)) / STEPS_PER_EDGE).max(FINEST_STEP_NS), 6)
}

/// A run at the chosen steps holds each delay and slew to a run at 1 ps within this share, and
/// each edge's energy within this share of the energy per toggle.
pub const STEP_TOLERANCE: f64 = 1e-3;

/// ngspice prints six significant digits, so a printed value may be off by half a unit of the
/// sixth. At large loads the internal energy is a hundredth of the supply's, and one digit of the
/// supply charge is then 0.1 % of it.
pub fn print_resolution(value: f64) -> f64 {
    if value == 0.0 {
        return 0.0;
    }
    0.5 * 10f64.powi(value.abs().log10().floor() as i32 - 5)
}

/// One point's figures with the raw values they came from.
#[derive(Debug, Clone, Copy)]
pub struct Reading {
    pub raw: Raw,
    pub figures: Figures,
}

/// The largest difference between two runs of the same points, as a share of what is allowed.
#[derive(Debug, Clone, PartialEq)]
pub struct Difference {
    pub point: usize,
    pub figure: &'static str,
    pub reference: f64,
    pub run: f64,
    pub share_of_allowed: f64,
}

/// Each figure with the print resolution behind it, in the units of Figures.
fn figures_with_resolution(reading: &Reading, inverting: bool, vdd: f64) -> [(&'static str, f64, f64); 6] {
    let raw = &reading.raw;
    let f = &reading.figures;
    let r = print_resolution;
    let first_delay = (r(raw.first_mid) + r(raw.in_rise)) * 1e9;
    let second_delay = (r(raw.second_mid) + r(raw.in_fall)) * 1e9;
    let first_slew = (r(raw.first_low) + r(raw.first_high)) * 1e9;
    let second_slew = (r(raw.second_low) + r(raw.second_high)) * 1e9;
    let first_energy = r(raw.vdd_first) * vdd * 1e12;
    let second_energy = r(raw.vdd_second) * vdd * 1e12;

    // an inverter's output falls in the first window
    let (rise, fall) = if inverting {
        ((second_delay, second_slew, second_energy), (first_delay, first_slew, first_energy))
    } else {
        ((first_delay, first_slew, first_energy), (second_delay, second_slew, second_energy))
    };
    [
        ("cell_rise", f.cell_rise, rise.0),
        ("rise_transition", f.rise_transition, rise.1),
        ("rise_energy", f.rise_energy, rise.2),
        ("cell_fall", f.cell_fall, fall.0),
        ("fall_transition", f.fall_transition, fall.1),
        ("fall_energy", f.fall_energy, fall.2),
    ]
}

/// The worst figure of a run against a reference run of the same points. A figure may differ
/// by STEP_TOLERANCE of its reference value (of the energy per toggle for an energy) and the
/// print resolution of both runs.
pub fn worst_difference(reference: &[Reading], run: &[Reading], inverting: bool, vdd: f64) -> Result<Difference> {
    if reference.is_empty() || reference.len() != run.len() {
        bail!("the reference run holds {} points and the run {}", reference.len(), run.len());
    }
    let mut worst: Option<Difference> = None;
    for (point, (a, b)) in reference.iter().zip(run).enumerate() {
        let toggle = a.figures.rise_energy.abs() + a.figures.fall_energy.abs();
        let ours = figures_with_resolution(a, inverting, vdd);
        let theirs = figures_with_resolution(b, inverting, vdd);
        for ((figure, value, resolution), (_, other, other_resolution)) in ours.into_iter().zip(theirs) {
            if !(value.is_finite() && other.is_finite()) {
                bail!("point {point}: {figure} is {value} in the reference and {other} in the run");
            }
            let scale = if figure.ends_with("energy") { toggle } else { value.abs() };
            let allowed = STEP_TOLERANCE * scale + resolution + other_resolution;
            let share = (other - value).abs() / allowed;
            if worst.as_ref().map_or(true, |w| share > w.share_of_allowed) {
                worst = Some(Difference { point, figure, reference: value, run: other, share_of_allowed: share });
            }
        }
    }
    Ok(worst.expect("at least one point"))
}

/// A run that make left in `folder`, checked to be the run of `deck` at `points` on the netlist
/// that `netlist` copies, so that a stale run fails rather than stands in for a new one. make
/// copies the netlist only when its text changes and reruns ngspice when the copy or the deck is
/// newer than the log.
pub fn kept_run(folder: &Path, deck: &str, points: &[Point], netlist: &Path, copy: &Path) -> Result<()> {
    let deck_path = folder.join("char.sp");
    let written = std::fs::read_to_string(&deck_path).with_context(|| format!("cannot read the kept deck {}", deck_path.display()))?;
    if written != deck {
        bail!("{} is not the deck that hfo char writes now; run make", deck_path.display());
    }
    let points_path = folder.join("points.json");
    let kept: Vec<Point> = load_json(&points_path, "a list of characterisation points")?;
    if kept != points {
        bail!("{} holds other points than the deck's; run make", points_path.display());
    }
    let original = std::fs::read(netlist).with_context(|| format!("cannot read the netlist {}", netlist.display()))?;
    let copied = std::fs::read(copy).with_context(|| format!("cannot read the netlist copy {}", copy.display()))?;
    if original != copied {
        bail!("{} differs from {}; run make", copy.display(), netlist.display());
    }

    let log = folder.join("run.log");
    let modified = |path: &Path| -> Result<std::time::SystemTime> {
        std::fs::metadata(path).and_then(|meta| meta.modified()).with_context(|| format!("cannot read the date of {}", path.display()))
    };
    let log_time = modified(&log)?;
    for input in [deck_path.as_path(), copy] {
        if modified(input)? > log_time {
            bail!("{} is older than {}; run make", log.display(), input.display());
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_step_follows_the_faster_edge() {
        // fast input: the 1 ps floor at any load
        assert_eq!(largest_step_ns(0.0186, 0.001), FINEST_STEP_NS);
        assert_eq!(largest_step_ns(0.0186, 1.0), FINEST_STEP_NS);

        // slow input at max_capacitance: 0.15 x 2.5074 ns over 50
        assert_eq!(largest_step_ns(1.263, 1.0), round_to(0.15 * 2.5074 / 50.0, 6));

        // the input slew where it is the faster edge
        assert_eq!(largest_step_ns(0.174, 1.0), round_to(0.174 / 50.0, 6));

        // slow input, small load: 3 % of the slew
        assert_eq!(largest_step_ns(2.5074, 0.001), round_to(0.03 * 2.5074 / 50.0, 6));
    }

    #[test]
    fn print_resolution_is_half_the_sixth_digit() {
        assert!((print_resolution(2.1895e-9) - 0.5e-14).abs() < 1e-30);
        assert!((print_resolution(-1.09394e-12) - 0.5e-17).abs() < 1e-33);
        assert!((print_resolution(9.99999e-13) - 0.5e-18).abs() < 1e-34);
        assert_eq!(print_resolution(0.0), 0.0);
    }
}
