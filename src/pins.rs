//! Pin access of a drawn abstract: Metal2 tracks that can drop a via on each signal pin.

use crate::geom::Nm;
use crate::template::Template;
use anyhow::{bail, Context, Result};
use std::path::Path;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bar {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

/// Tracks at each site phase, counted where some rectangle of the pin holds a Via1 with its enclosure.
pub fn tracks_per_phase(template: &Template, pin: &[Bar], cell_width: Nm) -> Result<Vec<usize>> {
    let via = template.rule("V1_a")?;
    let side = template.rule("V1_c")?;
    let end = template.rule("V1_c1")?;
    let (pitch, site) = (template.tracks.metal2_x_pitch, template.row.site_width);
    let phases = pitch / gcd(pitch, site);
    let mut counts = Vec::new();
    for k in 0..phases {
        let first = (template.tracks.metal2_x_offset - k * site).rem_euclid(pitch);
        let count = (first..=cell_width)
            .step_by(pitch as usize)
            .filter(|&x| {
                pin.iter().any(|b| {
                    // enclosure V1_c1 along the bar and V1_c across it, or the other way round
                    let wide = b.y1 - b.y0 >= via + 2 * side && b.x0 + via / 2 + end <= x && x + via / 2 + end <= b.x1;
                    let tall = b.y1 - b.y0 >= via + 2 * end && b.x0 + via / 2 + side <= x && x + via / 2 + side <= b.x1;
                    wide || tall
                })
            })
            .count();
        counts.push(count);
    }
    Ok(counts)
}

fn gcd(a: Nm, b: Nm) -> Nm {
    if b == 0 {
        a
    } else {
        gcd(b, a % b)
    }
}

fn nm(value: &lef21::LefDecimal) -> Result<Nm> {
    let scaled = value * lef21::LefDecimal::new(1000, 0);
    if !scaled.fract().is_zero() {
        bail!("{value} um is off the 1 nm grid");
    }
    scaled.trunc().to_string().parse::<Nm>().context("coordinate out of range")
}

fn is_supply(name: &str) -> bool {
    matches!(name, "VDD" | "VSS")
}

/// Every signal port of the schematic must be a pin of the macro that holds two tracks at each phase.
pub fn check(template: &Template, lef: &Path, cell: &str, ports: &[String]) -> Result<Vec<String>> {
    let library = crate::formats::read_lef(lef)?;
    let lef_macro = library.macros.iter().find(|m| m.name == cell).with_context(|| format!("{} has no macro {cell}", lef.display()))?;
    let (width, _) = lef_macro.size.as_ref().with_context(|| format!("{cell} has no SIZE in {}", lef.display()))?;
    let width = nm(width)?;
    let signals: Vec<&String> = ports.iter().filter(|port| !is_supply(port)).collect();
    if signals.is_empty() {
        bail!("{cell}: the schematic has no signal port");
    }
    for pin in &lef_macro.pins {
        if !ports.contains(&pin.name) {
            bail!("{}: pin {} of {cell} is not a port of the schematic", lef.display(), pin.name);
        }
    }

    let mut lines = Vec::new();
    for port in signals {
        let pin = lef_macro.pins.iter().find(|pin| &pin.name == port).with_context(|| format!("{}: {cell} has no pin {port}", lef.display()))?;
        if !matches!(pin.use_, Some(lef21::LefPinUse::Signal) | None) {
            bail!("{}: pin {port} of {cell} is not a signal pin", lef.display());
        }
        let mut bars = Vec::new();
        for lef_port in &pin.ports {
            for layer in lef_port.layers.iter().filter(|layer| layer.layer_name == "Metal1") {
                for geometry in &layer.geometries {
                    match geometry {
                        lef21::LefGeometry::Shape(lef21::LefShape::Rect(a, b)) => bars.push(Bar { x0: nm(&a.x)?.min(nm(&b.x)?), y0: nm(&a.y)?.min(nm(&b.y)?), x1: nm(&a.x)?.max(nm(&b.x)?), y1: nm(&a.y)?.max(nm(&b.y)?) }),
                        _ => bail!("{}: pin {port} of {cell} has a Metal1 shape that is not a rectangle", lef.display()),
                    }
                }
            }
        }
        if bars.is_empty() {
            bail!("{}: pin {port} of {cell} has no Metal1 rectangle", lef.display());
        }
        let counts = tracks_per_phase(template, &bars, width)?;
        let least = counts.iter().min().copied().unwrap_or(0);
        if least < 2 {
            bail!("{cell} pin {port}: tracks per phase {counts:?}, fewer than two at some phase");
        }
        lines.push(format!("{cell} pin {port}: tracks per phase {counts:?}"));
    }
    Ok(lines)
}
