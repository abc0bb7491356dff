//! The kit's KLayout layer properties (.lyp): GDS layer and datatype of each layer hfo draws.

use super::read_source_text;
use super::{GdsLayer, Layers};
use anyhow::{anyhow, bail, Result};
use std::path::Path;

/// Layer names in the .lyp, in the order of the fields of `Layers`.
pub(super) const LAYER_NAMES: [&str; 9] = [
    "Activ.drawing",
    "GatPoly.drawing",
    "Cont.drawing",
    "pSD.drawing",
    "NWell.drawing",
    "Metal1.drawing",
    "Metal1.pin",
    "Metal1.text",
    "prBoundary.boundary",
];

pub(super) fn read_layer_map(path: &Path) -> Result<Layers> {
    let text = read_source_text(path, "the kit's layer properties")?;
    let entries = lyp_entries(&text).map_err(|problem| {
        anyhow!(
            "{} is not a KLayout layer properties file: {problem}",
            path.display()
        )
    })?;

    let [activ, gatpoly, cont, psd, nwell, metal1, metal1_pin, metal1_text, boundary] =
        LAYER_NAMES.map(|name| find_layer(&entries, name, path));
    Ok(Layers {
        activ: activ?,
        gatpoly: gatpoly?,
        cont: cont?,
        psd: psd?,
        nwell: nwell?,
        metal1: metal1?,
        metal1_pin: metal1_pin?,
        metal1_text: metal1_text?,
        boundary: boundary?,
    })
}

fn find_layer(entries: &[(String, String)], name: &str, path: &Path) -> Result<GdsLayer> {
    let mut sources: Vec<&str> = entries
        .iter()
        .filter(|(entry, _)| entry == name)
        .map(|(_, source)| source.as_str())
        .collect();
    sources.sort();
    sources.dedup();
    let source = match sources[..] {
        [] => bail!(
            "the layer properties {} have no layer {name}",
            path.display()
        ),
        [source] => source,
        _ => bail!(
            "the layer properties {} give {name} several sources: {}",
            path.display(),
            sources.join(", ")
        ),
    };
    parse_source(source).ok_or_else(|| {
        anyhow!(
            "the layer properties {} give {name} the source {source:?}, not layer/datatype",
            path.display()
        )
    })
}

/// "8/2", or "8/2@1" naming a layout index as well.
fn parse_source(source: &str) -> Option<GdsLayer> {
    let layer_datatype = source.split('@').next()?;
    let (layer, datatype) = layer_datatype.split_once('/')?;
    Some(GdsLayer {
        layer: layer.trim().parse().ok()?,
        datatype: datatype.trim().parse().ok()?,
    })
}

/// (name, source) of every `<properties>` element.
fn lyp_entries(text: &str) -> Result<Vec<(String, String)>, String> {
    let document = roxmltree::Document::parse(text).map_err(|error| {
        let position = error.pos();
        let message = error.to_string();
        let message = message
            .strip_suffix(&format!(" at {position}"))
            .unwrap_or(&message);
        format!(
            "malformed XML at line {}, column {}: {message}",
            position.row, position.col
        )
    })?;
    let root = document.root_element();
    if root.tag_name().name() != "layer-properties" {
        return Err(format!(
            "the root element is <{}>, not <layer-properties>",
            root.tag_name().name()
        ));
    }

    let mut entries = Vec::new();
    for properties in root
        .descendants()
        .filter(|node| node.has_tag_name("properties"))
    {
        let line = document.text_pos_at(properties.range().start).row;
        let field = |tag: &str| -> Result<String, String> {
            let mut found = properties
                .children()
                .filter(|child| child.has_tag_name(tag));
            let text = found
                .next()
                .map(|child| child.text().unwrap_or("").trim().to_string())
                .unwrap_or_default();
            if found.next().is_some() {
                return Err(format!("line {line}: a <properties> with two <{tag}>"));
            }
            Ok(text)
        };
        entries.push((field("name")?, field("source")?));
    }
    Ok(entries)
}
