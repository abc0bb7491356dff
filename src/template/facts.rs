//! Row facts read off the sampled kit cells, and the rules that make them agree.

use super::gds::{Bounds, CellShapes, Shape};
use super::lef::LefFacts;
use super::lyp::LAYER_NAMES;
use super::{GdsLayer, Layers, Row};
use crate::geom::Nm;
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeSet;

pub(super) struct CellFacts {
    pub(super) name: String,
    pub(super) width: Nm,
    rail_width: Nm,
    nwell_bottom: Nm,
    nwell_top: Nm,
    nwell_side: Nm,
    psd_device: (Nm, Nm),
    psd_tie: (Nm, Nm),
    pub(super) psd_device_side: (Nm, Nm),
    pub(super) psd_tie_side: (Nm, Nm),
    well_tie: (Nm, Nm),
    substrate_tie: (Nm, Nm),
    tie_contact_offset: Nm,
}

impl CellFacts {
    pub(super) fn psd_side_left(&self) -> Nm {
        self.psd_device_side.0.min(self.psd_tie_side.0)
    }

    pub(super) fn psd_side_right(&self) -> Nm {
        self.psd_device_side.1.min(self.psd_tie_side.1)
    }
}

pub(super) fn cell_facts(cell: &CellShapes, layers: &Layers, lef: &LefFacts) -> Result<CellFacts> {
    let name = &cell.name;
    let &(width, height) = lef
        .sizes
        .get(name)
        .ok_or_else(|| anyhow!("the LEF has no SIZE for {name}"))?;
    if height != lef.row_height {
        bail!(
            "the LEF height {height} nm differs from the row height {} nm",
            lef.row_height
        );
    }
    if width % lef.site_width != 0 {
        bail!(
            "the LEF width {width} nm is not a whole number of {} nm sites",
            lef.site_width
        );
    }

    // Layers present
    for (layer_name, layer) in named_layers(layers) {
        if layer == layers.metal1_text {
            continue;
        }
        if cell.on(layer).is_empty() {
            bail!(
                "no shapes on {layer_name} {}/{}",
                layer.layer,
                layer.datatype
            );
        }
    }
    let labels: BTreeSet<String> = cell
        .texts
        .iter()
        .filter(|(layer, _)| *layer == layers.metal1_text)
        .map(|(_, text)| text.clone())
        .collect();
    let pins = lef
        .pins
        .get(name)
        .ok_or_else(|| anyhow!("the LEF has no MACRO {name}"))?;
    if labels != *pins {
        bail!("the Metal1 text labels {labels:?} are not the LEF pins {pins:?}");
    }

    // Boundary
    let boundary = cell.rectangles(layers.boundary, "prBoundary")?;
    let size = Bounds {
        x0: 0,
        y0: 0,
        x1: width,
        y1: height,
    };
    if boundary != [size] {
        let found: Vec<String> = boundary.iter().map(Bounds::to_string).collect();
        bail!(
            "the prBoundary {} is not the LEF SIZE {size}",
            found.join(", ")
        );
    }
    let full_width = |bounds: &Bounds| bounds.x0 == 0 && bounds.x1 == width;

    // Rails
    let pin_rectangles = cell.rectangles(layers.metal1_pin, "Metal1 pin")?;
    let mut rails: Vec<&Bounds> = pin_rectangles
        .iter()
        .filter(|pin| full_width(pin))
        .collect();
    rails.sort_by_key(|rail| rail.y0);
    let [ground, power] = rails[..] else {
        bail!(
            "{} full-width Metal1 pin rectangles, not two rails",
            rails.len()
        );
    };
    if ground.y0 + ground.y1 != 0 || power.y0 + power.y1 != 2 * height {
        bail!("the Metal1 rails {ground} and {power} are not centred on y 0 and {height}");
    }
    let rail_width = ground.y1 - ground.y0;
    if power.y1 - power.y0 != rail_width {
        bail!("the Metal1 rails {ground} and {power} differ in width");
    }

    // NWell
    let nwells = cell.rectangles(layers.nwell, "NWell")?;
    let [nwell] = nwells[..] else {
        bail!("{} NWell rectangles, not one", nwells.len());
    };
    let nwell_side = -nwell.x0;
    if nwell.x1 - width != nwell_side {
        bail!("the NWell {nwell} overhangs the sides of the {width} nm cell unequally");
    }

    // pSD
    let psds = cell.rectangles(layers.psd, "pSD")?;
    let [first, second] = psds[..] else {
        bail!("{} pSD rectangles, not two (device and tie)", psds.len());
    };
    let (psd_tie, psd_device) = if first.y0 < 0 && first.y1 > 0 {
        (first, second)
    } else {
        (second, first)
    };
    if !(psd_tie.y0 < 0 && psd_tie.y1 > 0) || psd_device.y0 <= psd_tie.y1 {
        bail!("the pSD rectangles {first} and {second} are not a tie at y 0 and a device area above it");
    }
    let sides = |bounds: Bounds| (-bounds.x0, bounds.x1 - width);

    // Ties
    let strips: Vec<&Shape> = cell
        .on(layers.activ)
        .into_iter()
        .filter(|shape| full_width(&shape.bounds))
        .collect();
    if let Some(strip) = strips.iter().find(|strip| !strip.rectangle) {
        bail!(
            "the full-width Activ shape {} is not a rectangle",
            strip.bounds
        );
    }
    let mut ties: Vec<&Bounds> = strips.iter().map(|strip| &strip.bounds).collect();
    ties.sort_by_key(|tie| tie.y0);
    let [substrate_tie, well_tie] = ties[..] else {
        bail!("{} full-width Activ strips, not two ties", ties.len());
    };
    if !(well_tie.y0 >= nwell.y0 && well_tie.y1 <= nwell.y1) {
        bail!("the upper tie {well_tie} is not inside the NWell {nwell}");
    }
    if substrate_tie.y1 > nwell.y0 {
        bail!("the lower tie {substrate_tie} reaches into the NWell {nwell}");
    }

    // Tie contacts
    let contacts = cell.rectangles(layers.cont, "Cont")?;
    let tie_contacts: Vec<&Bounds> = contacts
        .iter()
        .filter(|contact| contact.inside(well_tie) || contact.inside(substrate_tie))
        .collect();
    let tie_contact_offset = tie_contacts
        .iter()
        .map(|contact| contact.x0)
        .min()
        .ok_or_else(|| anyhow!("no contacts in the tie strips"))?;
    if let Some(off_pitch) = tie_contacts.iter().find(|contact| {
        contact.x0.rem_euclid(lef.site_width) != tie_contact_offset.rem_euclid(lef.site_width)
    }) {
        bail!(
            "the tie contact {off_pitch} is off the {} nm site pitch from x {tie_contact_offset}",
            lef.site_width
        );
    }

    Ok(CellFacts {
        name: name.clone(),
        width,
        rail_width,
        nwell_bottom: nwell.y0,
        nwell_top: nwell.y1,
        nwell_side,
        psd_device: (psd_device.y0, psd_device.y1),
        psd_tie: (psd_tie.y0, psd_tie.y1),
        psd_device_side: sides(psd_device),
        psd_tie_side: sides(psd_tie),
        well_tie: (well_tie.y0, well_tie.y1),
        substrate_tie: (substrate_tie.y0, substrate_tie.y1),
        tie_contact_offset,
    })
}

fn named_layers(layers: &Layers) -> [(&'static str, GdsLayer); 9] {
    let fields = [
        layers.activ,
        layers.gatpoly,
        layers.cont,
        layers.psd,
        layers.nwell,
        layers.metal1,
        layers.metal1_pin,
        layers.metal1_text,
        layers.boundary,
    ];
    std::array::from_fn(|index| (LAYER_NAMES[index], fields[index]))
}

fn agree(fact: &str, cells: &[CellFacts], value: impl Fn(&CellFacts) -> Nm) -> Result<Nm> {
    let first = cells
        .first()
        .map(&value)
        .ok_or_else(|| anyhow!("no kit cells sampled"))?;
    if cells.iter().any(|cell| value(cell) != first) {
        let listing: Vec<String> = cells
            .iter()
            .map(|cell| format!("{} {}", cell.name, value(cell)))
            .collect();
        bail!(
            "the kit cells disagree on the {fact}: {}",
            listing.join(", ")
        );
    }
    Ok(first)
}

pub(super) fn agreed_row(cells: &[CellFacts], lef: &LefFacts) -> Result<Row> {
    Ok(Row {
        site_name: lef.site_name.clone(),
        site_width: lef.site_width,
        row_height: lef.row_height,
        rail_width: agree("Metal1 rail width", cells, |cell| cell.rail_width)?,
        nwell_bottom: agree("NWell bottom", cells, |cell| cell.nwell_bottom)?,
        nwell_top: agree("NWell top", cells, |cell| cell.nwell_top)?,
        nwell_side: agree("NWell side overhang", cells, |cell| cell.nwell_side)?,
        psd_device_bottom: agree("pSD device bottom", cells, |cell| cell.psd_device.0)?,
        psd_device_top: agree("pSD device top", cells, |cell| cell.psd_device.1)?,
        psd_tie_bottom: agree("pSD tie bottom", cells, |cell| cell.psd_tie.0)?,
        psd_tie_top: agree("pSD tie top", cells, |cell| cell.psd_tie.1)?,
        psd_side: cells
            .iter()
            .map(|cell| cell.psd_side_left().min(cell.psd_side_right()))
            .min()
            .ok_or_else(|| anyhow!("no kit cells sampled"))?,
        well_tie_bottom: agree("well tie Activ bottom", cells, |cell| cell.well_tie.0)?,
        well_tie_top: agree("well tie Activ top", cells, |cell| cell.well_tie.1)?,
        substrate_tie_bottom: agree("substrate tie Activ bottom", cells, |cell| {
            cell.substrate_tie.0
        })?,
        substrate_tie_top: agree("substrate tie Activ top", cells, |cell| {
            cell.substrate_tie.1
        })?,
        tie_contact_offset: agree("tie contact offset", cells, |cell| cell.tie_contact_offset)?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    /// A made-up cell; only the pSD side overhangs (left, right) vary.
    fn cell(name: &str, device_side: (Nm, Nm), tie_side: (Nm, Nm)) -> CellFacts {
        CellFacts {
            name: name.to_string(),
            width: 960,
            rail_width: 300,
            nwell_bottom: 1500,
            nwell_top: 3900,
            nwell_side: 300,
            psd_device: (2300, 3600),
            psd_tie: (-300, 300),
            psd_device_side: device_side,
            psd_tie_side: tie_side,
            well_tie: (3300, 3600),
            substrate_tie: (-150, 150),
            tie_contact_offset: 180,
        }
    }

    fn lef() -> LefFacts {
        LefFacts {
            site_name: "unit".to_string(),
            site_width: 480,
            row_height: 3600,
            sizes: BTreeMap::new(),
            pins: BTreeMap::new(),
            inverters: BTreeMap::new(),
            buffers: BTreeMap::new(),
        }
    }

    fn row_psd_side(cells: &[CellFacts]) -> Nm {
        agreed_row(cells, &lef()).expect("agreeing cells").psd_side
    }

    #[test]
    fn cell_side_takes_the_smaller_of_device_and_tie() {
        assert_eq!(cell("a", (240, 0), (70, 0)).psd_side_left(), 70);
        assert_eq!(cell("a", (70, 0), (240, 0)).psd_side_left(), 70);
        assert_eq!(cell("a", (0, 240), (0, 70)).psd_side_right(), 70);
        assert_eq!(cell("a", (0, 70), (0, 240)).psd_side_right(), 70);
    }

    #[test]
    fn row_side_is_the_smallest_over_the_cells() {
        let wide = || cell("wide", (240, 240), (240, 240));
        let narrow = || cell("narrow", (70, 70), (70, 70));
        assert_eq!(row_psd_side(&[wide(), narrow()]), 70);
        assert_eq!(row_psd_side(&[narrow(), wide()]), 70);
    }

    #[test]
    fn row_side_takes_the_smaller_side_of_a_cell() {
        assert_eq!(row_psd_side(&[cell("a", (70, 240), (70, 240))]), 70);
        assert_eq!(row_psd_side(&[cell("a", (240, 70), (240, 70))]), 70);
    }

    #[test]
    fn disagreeing_cells_fail() {
        let mut other = cell("other", (70, 70), (70, 70));
        other.rail_width = 310;
        let error = agreed_row(&[cell("first", (70, 70), (70, 70)), other], &lef())
            .expect_err("cells of two rail widths");
        let message = format!("{error:#}");
        for word in ["Metal1 rail width", "first 300", "other 310"] {
            assert!(message.contains(word), "{word:?} missing from: {message}");
        }
    }

    #[test]
    fn no_cells_fail() {
        assert!(agreed_row(&[], &lef()).is_err());
    }
}
