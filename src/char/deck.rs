//! ngspice decks of the characterisation
//!
//! One ngspice process runs every point of a cell and corner.

use super::waveform::{Edge, Waveform};
use super::{Corner, Function};
use anyhow::{bail, Context, Result};
use std::fmt::Write as _;
use std::path::Path;

/// One transient: the input rises, the output settles, the input falls, the output settles.
/// Each input edge is the driver waveform's edge at the point's slew.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Point {
    pub slew_ns: f64,
    pub load_pf: f64,
    /// time the output is given to settle after the last point of each input edge, ns
    pub settle_ns: f64,
    /// largest time step, ns
    pub step_ns: f64,
}

impl Point {
    /// Input rise starts, input fall starts, end of the run, in ns.
    pub fn times(&self, waveform: &Waveform) -> (f64, f64, f64) {
        let rise = 0.1;
        let fall = rise + waveform.rise.length(self.slew_ns) + self.settle_ns;
        (rise, fall, fall + waveform.fall.length(self.slew_ns) + self.settle_ns)
    }
}

/// The largest step as ngspice is given it: the point's step stretched by a factor with no
/// short decimal form. The edges' breakpoints lie on a decimal grid, and where one lay a whole or
/// half number of decimal steps after the one before, ngspice's steps landed within rounding of
/// it and the run stopped with "Timestep too small" (sg13g2_inv_2 at 0.4851 ns and 6 fF with
/// 1 ps steps, hfo_inv_3 at 2 ns and 70 fF with 1.2 ps steps at the slow corner).
pub const STEP_STRETCH: f64 = 1.000618034;

pub fn largest_step_s(step_ns: f64) -> String {
    format!("{:.12e}", step_ns * STEP_STRETCH * 1e-9)
}

/// The input source's PWL values: low until `rise`, the rising edge, high until `fall`, the
/// falling edge, each edge scaled to `slew_ns`; times in ns, levels in V.
pub fn input_levels(waveform: &Waveform, slew_ns: f64, rise: f64, fall: f64, vdd: f64) -> Result<Vec<(f64, f64)>> {
    let edge = |edge: &Edge, start: f64, level: &dyn Fn(f64) -> f64| -> Result<Vec<(f64, f64)>> {
        Ok(edge.scaled(slew_ns)?.into_iter().map(|(time, share)| (start + time, level(share))).collect())
    };
    let mut levels = vec![(0.0, 0.0)];
    levels.extend(edge(&waveform.rise, rise, &|share| share * vdd)?);
    levels.extend(edge(&waveform.fall, fall, &|share| (1.0 - share) * vdd)?);
    Ok(levels)
}

/// The ports of the extracted subcircuit in its own order.
pub fn subcircuit_ports(netlist: &str, cell: &str) -> Result<Vec<String>> {
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            return Ok(words[2..].iter().map(|word| word.to_string()).collect());
        }
    }
    bail!("the netlist has no .subckt {cell}")
}

fn number(value: f64) -> String {
    format!("{value:.6e}")
}

/// A deck that prints one `raw` line per point: crossings of input and output and the charges
/// of VDD and of the input source in each edge's window. After each comes a `load` line with the
/// load capacitance as the simulator holds it, and before them all the VDD and input currents of
/// the two leakage states.
/// The netlist is read for its ports from `netlist` and included as `include`, a path relative
/// to the run folder, so a copy of the project and its build runs its own netlist.
pub fn write(cell: &str, function: &Function, corner: &Corner, netlist: &Path, include: &str, waveform: &Waveform, points: &[Point]) -> Result<String> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read the extracted netlist {}", netlist.display()))?;
    let ports = subcircuit_ports(&text, cell).with_context(|| format!("{}", netlist.display()))?;
    let node = |port: &str| -> Result<&'static str> {
        Ok(match port {
            p if p == function.input => "in",
            p if p == function.output => "out",
            "VDD" => "vdd_cell",
            "VSS" => "0",
            other => bail!("{}: port {other} of {cell} is neither {}, {}, VDD nor VSS", netlist.display(), function.input, function.output),
        })
    };
    let nodes = ports.iter().map(|port| node(port)).collect::<Result<Vec<_>>>()?;
    for needed in ["in", "out", "vdd_cell", "0"] {
        if !nodes.contains(&needed) {
            bail!("{}: {cell} has no port for node {needed}", netlist.display());
        }
    }
    let vdd = corner.vdd;

    let mut deck = String::new();
    writeln!(deck, "hfo char: {cell} at {}", corner.name)?;
    writeln!(deck, ".lib cornerMOSlv.lib {}", corner.section)?;
    writeln!(deck, ".temp {}", corner.temperature)?;
    writeln!(deck, ".option seed=1")?;
    writeln!(deck, ".include {include}")?;
    writeln!(deck)?;
    writeln!(deck, "* the cell's own supply, so its charge is the cell's alone")?;
    writeln!(deck, "vdd vdd_cell 0 {vdd}")?;
    writeln!(deck, "vin in 0 pwl(0 0 1 0)")?;
    writeln!(deck, "xdut {} {cell}", nodes.join(" "))?;
    writeln!(deck, "cload out 0 1f")?;
    writeln!(deck)?;
    writeln!(deck, ".control")?;
    writeln!(deck, "set num_threads=1")?;

    // leakage
    writeln!(deck, "\n* leakage, input low and high")?;
    for (state, level) in [("low", 0.0), ("high", vdd)] {
        writeln!(deck, "alter @vin[pwl] = [ 0 {level} 1 {level} ]")?;
        writeln!(deck, "op")?;
        writeln!(deck, "let leak_{state} = -i(vdd)")?;
        writeln!(deck, "let input_{state} = -i(vin)")?;
        writeln!(deck, "echo leakage {state} $&leak_{state} $&input_{state}")?;
        writeln!(deck, "destroy all")?;
    }

    // grid points
    let half = vdd * 0.5;
    let (low, high) = (vdd * 0.2, vdd * 0.8);
    for (index, point) in points.iter().enumerate() {
        let (rise, fall, stop) = point.times(waveform);
        let levels = input_levels(waveform, point.slew_ns, rise, fall, vdd).with_context(|| format!("point {index}"))?;
        let pwl: Vec<String> = levels.iter().map(|(time, level)| format!("{} {}", number(time * 1e-9), number(*level))).collect();
        writeln!(deck, "\n* point {index}: slew {} ns, load {} pF", point.slew_ns, point.load_pf)?;
        writeln!(deck, "alter cload = {}", number(point.load_pf * 1e-12))?;
        writeln!(deck, "alter @vin[pwl] = [ {} ]", pwl.join(" "))?;
        writeln!(deck, "tran {} {} 0 {}", number(point.step_ns * 0.5e-9), number(stop * 1e-9), largest_step_s(point.step_ns))?;
        writeln!(deck, "meas tran in_rise when v(in)={half} rise=1")?;
        writeln!(deck, "meas tran in_fall when v(in)={half} fall=1")?;
        for (edge, cross) in [("first", 1), ("second", 2)] {
            writeln!(deck, "meas tran {edge}_mid when v(out)={half} cross={cross}")?;
            writeln!(deck, "meas tran {edge}_low when v(out)={low} cross={cross}")?;
            writeln!(deck, "meas tran {edge}_high when v(out)={high} cross={cross}")?;
        }
        let (rise_s, fall_s, stop_s) = (number(rise * 1e-9), number(fall * 1e-9), number(stop * 1e-9));
        writeln!(deck, "meas tran vdd_first integ i(vdd) from={rise_s} to={fall_s}")?;
        writeln!(deck, "meas tran vdd_second integ i(vdd) from={fall_s} to={stop_s}")?;
        writeln!(deck, "meas tran in_first integ i(vin) from={rise_s} to={fall_s}")?;
        writeln!(deck, "meas tran in_second integ i(vin) from={fall_s} to={stop_s}")?;
        writeln!(
            deck,
            "echo raw {index} $&in_rise $&in_fall $&first_mid $&first_low $&first_high $&second_mid $&second_low $&second_high $&vdd_first $&vdd_second $&in_first $&in_second"
        )?;
        writeln!(deck, "echo load {index} $&@cload[capacitance]")?;
        writeln!(deck, "destroy all")?;
    }
    writeln!(deck, "\n.endc")?;
    writeln!(deck, ".end")?;
    Ok(deck)
}
