//! Pin access of a drawn abstract: Metal2 tracks that can drop a via on each signal pin.

use crate::tech::{Nm, Template};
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
pub fn tracks_per_phase(t: &Template, pin: &[Bar], cell_width: Nm) -> Result<Vec<usize>> {
    let via = t.rule("V1_a")?;
    let side = t.rule("V1_c")?;
    let end = t.rule("V1_c1")?;
    let (pitch, site) = (t.tracks.metal2_x_pitch, t.row.site_width);
    let phases = pitch / gcd(pitch, site);
    let mut counts = Vec::new();
    for k in 0..phases {
        let first = (t.tracks.metal2_x_offset - k * site).rem_euclid(pitch);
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

/// Every signal pin of the macro must hold two tracks at each phase.
pub fn check(t: &Template, lef: &Path, cell: &str) -> Result<Vec<String>> {
    let library = lef21::LefLibrary::open(lef).map_err(|e| anyhow::anyhow!("{e:?}")).with_context(|| format!("cannot read {}", lef.display()))?;
    let lef_macro = library.macros.iter().find(|m| m.name == cell).with_context(|| format!("{} has no macro {cell}", lef.display()))?;
    let (width, _) = lef_macro.size.as_ref().with_context(|| format!("{cell} has no SIZE"))?;
    let width = nm(width)?;
    let mut lines = Vec::new();
    let signals: Vec<_> = lef_macro.pins.iter().filter(|p| matches!(p.use_, Some(lef21::LefPinUse::Signal) | None)).collect();
    if signals.is_empty() {
        bail!("{cell} has no signal pin");
    }
    for pin in signals {
        let mut bars = Vec::new();
        for port in &pin.ports {
            for layer in port.layers.iter().filter(|l| l.layer_name == "Metal1") {
                for geometry in &layer.geometries {
                    match geometry {
                        lef21::LefGeometry::Shape(lef21::LefShape::Rect(a, b)) => bars.push(Bar { x0: nm(&a.x)?.min(nm(&b.x)?), y0: nm(&a.y)?.min(nm(&b.y)?), x1: nm(&a.x)?.max(nm(&b.x)?), y1: nm(&a.y)?.max(nm(&b.y)?) }),
                        other => bail!("{cell} pin {}: {other:?} is not a rectangle", pin.name),
                    }
                }
            }
        }
        let counts = tracks_per_phase(t, &bars, width)?;
        let least = counts.iter().min().copied().unwrap_or(0);
        if least < 2 {
            bail!("{cell} pin {}: tracks per phase {counts:?}, fewer than two at some phase", pin.name);
        }
        lines.push(format!("{cell} pin {}: tracks per phase {counts:?}", pin.name));
    }
    Ok(lines)
}
