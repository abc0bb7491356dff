//! `hfo template`: the kit template read from the kit's own cells, layer map, rule deck and tracks.

use crate::plan::Plan;
use crate::tech::{
    um_to_nm, GdsLayer, KitCell, Layers, Nm, Replaced, Row, Template, Tracks, RULES_USED,
};
use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStruct};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

pub const GENERATOR: &str = "hfo template (src/template.rs)";

pub struct KitFiles {
    pub lef: PathBuf,
    pub gds: PathBuf,
    pub lyp: PathBuf,
    pub rules: PathBuf,
    pub tracks: PathBuf,
}

struct Kit {
    name: &'static str,
    lef: &'static str,
    gds: &'static str,
    lyp: &'static str,
    rules: &'static str,
    /// under $FLOW_HOME, the ORFS platform
    tracks: &'static str,
    cell_prefix: &'static str,
    sampled_cells: &'static [&'static str],
}

const KITS: &[Kit] = &[Kit {
    name: "ihp-sg13g2",
    lef: "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    gds: "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    lyp: "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
    rules: "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    tracks: "platforms/ihp-sg13g2/make_tracks.tcl",
    cell_prefix: "sg13g2_",
    sampled_cells: &["sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_buf_8"],
}];

/// Layer names in the .lyp, in the order of the fields of `Layers`.
const LAYER_NAMES: [&str; 9] = [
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

/// Statements lef21 3.0.0-pre.2 rejects.
const LEF_DROPPED: [&str; 4] = ["PROPERTYDEFINITIONS", "PROPERTY", "ANTENNAMODEL", "NETEXPR"];

fn find_kit(name: &str) -> Result<&'static Kit> {
    KITS.iter().find(|kit| kit.name == name).ok_or_else(|| {
        let known: Vec<&str> = KITS.iter().map(|kit| kit.name).collect();
        anyhow!(
            "unknown kit {name}: hfo template knows only {}",
            known.join(", ")
        )
    })
}

impl KitFiles {
    pub fn for_kit(pdk_root: &Path, kit: &str) -> Result<KitFiles> {
        let kit = find_kit(kit)?;
        let flow_home = std::env::var_os("FLOW_HOME").ok_or_else(|| {
            anyhow!(
                "FLOW_HOME is not set; it names the ORFS flow directory holding {}",
                kit.tracks
            )
        })?;
        Ok(KitFiles {
            lef: pdk_root.join(kit.lef),
            gds: pdk_root.join(kit.gds),
            lyp: pdk_root.join(kit.lyp),
            rules: pdk_root.join(kit.rules),
            tracks: Path::new(&flow_home).join(kit.tracks),
        })
    }
}

static SCRATCH_COUNT: AtomicUsize = AtomicUsize::new(0);

pub fn read(files: &KitFiles, kit: &str, plan: &Plan) -> Result<(Template, Vec<String>)> {
    let count = SCRATCH_COUNT.fetch_add(1, Ordering::Relaxed);
    let clean_lef = std::env::temp_dir().join(format!(
        "hfo-template-{}-{count}.clean.lef",
        std::process::id()
    ));
    let result = read_with_clean_lef(files, kit, plan, &clean_lef);
    let _ = std::fs::remove_file(&clean_lef);
    result
}

fn read_with_clean_lef(
    files: &KitFiles,
    kit_name: &str,
    plan: &Plan,
    clean_lef: &Path,
) -> Result<(Template, Vec<String>)> {
    let kit = find_kit(kit_name)?;
    let mut report = vec![format!("kit {}", kit.name)];

    // Kit files
    let lef = read_lef(&files.lef, clean_lef, kit, &mut report)?;
    let layers = read_layer_map(&files.lyp)?;
    let gds = read_gds(&files.gds)?;
    let rules = read_rules(&files.rules)?;
    let tracks = read_tracks(&files.tracks)?;

    // Sampled cells
    let mut facts = Vec::new();
    for name in kit.sampled_cells {
        let cell = gds
            .structs
            .iter()
            .find(|cell| cell.name == *name)
            .ok_or_else(|| anyhow!("the GDS {} has no cell {name}", files.gds.display()))?;
        let shapes = CellShapes::from_gds(cell)?;
        let facts_of_cell = cell_facts(&shapes, &layers, &lef)
            .with_context(|| format!("reading the kit cell {name}"))?;
        facts.push(facts_of_cell);
    }
    let row = agreed_row(&facts, &lef)?;

    // Kit cells
    let mut kit_cells = Vec::new();
    for cell in &facts {
        report.push(format!(
            "{}: width {} nm, pSD side overhang left {} right {} (device pSD {}/{}, tie pSD {}/{})",
            cell.name,
            cell.width,
            cell.psd_side_left(),
            cell.psd_side_right(),
            cell.psd_device_side.0,
            cell.psd_device_side.1,
            cell.psd_tie_side.0,
            cell.psd_tie_side.1,
        ));
        kit_cells.push(KitCell {
            name: cell.name.clone(),
            width: cell.width,
            psd_side_left: cell.psd_side_left(),
            psd_side_right: cell.psd_side_right(),
        });
    }
    report.push(format!(
        "row pSD side overhang {} nm, the smallest of the sampled cells",
        row.psd_side
    ));
    report.push(format!(
        "row: site {} {} x {} nm, Metal1 rails {} nm, NWell y {}..{} side {}, tie contacts from x {}",
        row.site_name,
        row.site_width,
        row.row_height,
        row.rail_width,
        row.nwell_bottom,
        row.nwell_top,
        row.nwell_side,
        row.tie_contact_offset,
    ));
    report.push(format!(
        "row: pSD device y {}..{}, pSD tie y {}..{}, well tie Activ y {}..{}, substrate tie Activ y {}..{}",
        row.psd_device_bottom,
        row.psd_device_top,
        row.psd_tie_bottom,
        row.psd_tie_top,
        row.well_tie_bottom,
        row.well_tie_top,
        row.substrate_tie_bottom,
        row.substrate_tie_top,
    ));
    report.push(format!(
        "rules: {} read from {}",
        rules.len(),
        files.rules.display()
    ));
    report.push(format!(
        "tracks: Metal2 x offset {} nm, pitch {} nm",
        tracks.metal2_x_offset, tracks.metal2_x_pitch
    ));

    // Replacements
    let mut replaced = Vec::new();
    for planned in &plan.cell {
        let shipped = match planned.family.as_str() {
            "inv" => &lef.inverters,
            "buf" => &lef.buffers,
            _ => continue,
        };
        if let Some(kit_cell) = shipped.get(&planned.drive) {
            report.push(format!(
                "{} is replaced by the kit's {kit_cell}",
                planned.name
            ));
            replaced.push(Replaced {
                planned: planned.name.clone(),
                kit: kit_cell.clone(),
            });
        }
    }
    if replaced.is_empty() {
        report.push(format!(
            "no planned cell is replaced by a kit cell ({} planned)",
            plan.cell.len()
        ));
    }

    let template = Template {
        generator: GENERATOR.to_string(),
        kit: kit.name.to_string(),
        layers,
        row,
        tracks,
        rules,
        kit_cells,
        inv_drives: lef.inverters.keys().copied().collect(),
        buf_drives: lef.buffers.keys().copied().collect(),
        replaced,
    };
    Ok((template, report))
}

fn micrometres_to_nm(text: &str, what: &str) -> Result<Nm> {
    let um: f64 = text
        .parse()
        .with_context(|| format!("{what}: {text} is not a number"))?;
    let nm = um_to_nm(um);
    if (um * 1000.0 - nm as f64).abs() > 1e-6 {
        bail!("{what}: {text} um is off the 1 nm grid");
    }
    Ok(nm)
}

// LEF

struct LefFacts {
    site_name: String,
    site_width: Nm,
    row_height: Nm,
    sizes: BTreeMap<String, (Nm, Nm)>,
    pins: BTreeMap<String, BTreeSet<String>>,
    inverters: BTreeMap<u32, String>,
    buffers: BTreeMap<u32, String>,
}

fn read_lef(
    path: &Path,
    clean_path: &Path,
    kit: &Kit,
    report: &mut Vec<String>,
) -> Result<LefFacts> {
    // Clean copy
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read the kit's LEF {}", path.display()))?;
    let (clean, dropped) =
        clean_lef(&text).with_context(|| format!("cannot clean the LEF {}", path.display()))?;
    if let Some(parent) = clean_path.parent() {
        std::fs::create_dir_all(parent)
            .with_context(|| format!("cannot create {}", parent.display()))?;
    }
    std::fs::write(clean_path, clean)
        .with_context(|| format!("cannot write the cleaned LEF {}", clean_path.display()))?;
    let counts: Vec<String> = LEF_DROPPED
        .iter()
        .zip(dropped)
        .map(|(kind, count)| format!("{count} {kind}"))
        .collect();
    report.push(format!(
        "LEF {}: dropped before parsing: {}",
        path.display(),
        counts.join(", ")
    ));

    // lef21 errors hold a boxed error that anyhow cannot carry, hence the text.
    let library = lef21::LefLibrary::open(clean_path)
        .map_err(|error| anyhow!("lef21 cannot parse the LEF {}: {error}", path.display()))?;

    // Macros
    let mut sizes = BTreeMap::new();
    let mut pins = BTreeMap::new();
    let mut sites = BTreeMap::new();
    let mut inverters = BTreeMap::new();
    let mut buffers = BTreeMap::new();
    for lef_macro in &library.macros {
        let name = &lef_macro.name;
        if let Some((width, height)) = &lef_macro.size {
            let what = format!("the SIZE of {name}");
            let size = (
                micrometres_to_nm(&width.to_string(), &what)?,
                micrometres_to_nm(&height.to_string(), &what)?,
            );
            sizes.insert(name.clone(), size);
        }
        if let Some(origin) = &lef_macro.origin {
            let what = format!("the ORIGIN of {name}");
            let x = micrometres_to_nm(&origin.x.to_string(), &what)?;
            let y = micrometres_to_nm(&origin.y.to_string(), &what)?;
            if (x, y) != (0, 0) {
                bail!("{what} is {x},{y} nm, not 0,0");
            }
        }
        if let Some(site) = &lef_macro.site {
            sites.insert(name.clone(), site.clone());
        }
        pins.insert(
            name.clone(),
            lef_macro.pins.iter().map(|pin| pin.name.clone()).collect(),
        );
        for (family, drives) in [("inv_", &mut inverters), ("buf_", &mut buffers)] {
            let drive = name
                .strip_prefix(kit.cell_prefix)
                .and_then(|rest| rest.strip_prefix(family));
            if let Some(drive) = drive {
                if !drive.is_empty() && drive.bytes().all(|byte| byte.is_ascii_digit()) {
                    drives.insert(drive.parse()?, name.clone());
                }
            }
        }
    }
    if inverters.is_empty() || buffers.is_empty() {
        bail!(
            "the LEF {} ships no {}inv_N or no {}buf_N macros",
            path.display(),
            kit.cell_prefix,
            kit.cell_prefix
        );
    }
    let listing = |drives: &BTreeMap<u32, String>| {
        drives
            .keys()
            .map(u32::to_string)
            .collect::<Vec<_>>()
            .join(" ")
    };
    report.push(format!("inverter drives shipped: {}", listing(&inverters)));
    report.push(format!("buffer drives shipped: {}", listing(&buffers)));

    // Site
    let mut site_names = Vec::new();
    for cell in kit.sampled_cells {
        let site = sites
            .get(*cell)
            .ok_or_else(|| anyhow!("the LEF {} has no SITE for {cell}", path.display()))?;
        site_names.push(site.clone());
    }
    site_names.sort();
    site_names.dedup();
    let [site_name] = &site_names[..] else {
        bail!("the sampled kit cells sit on different sites: {site_names:?}");
    };
    let site_name = site_name.clone();
    let site = library
        .sites
        .iter()
        .find(|site| site.name == site_name)
        .ok_or_else(|| anyhow!("the LEF {} defines no SITE {site_name}", path.display()))?;
    let what = format!("the SIZE of SITE {site_name}");
    let site_width = micrometres_to_nm(&site.size.0.to_string(), &what)?;
    let row_height = micrometres_to_nm(&site.size.1.to_string(), &what)?;
    if site_width <= 0 || row_height <= 0 {
        bail!("{what} is {site_width} x {row_height} nm");
    }

    Ok(LefFacts {
        site_name,
        site_width,
        row_height,
        sizes,
        pins,
        inverters,
        buffers,
    })
}

/// Blanks the statements lef21 rejects. Newlines stay, so lef21's line numbers still
/// point into the kit's own file. Returns the counts in the order of `LEF_DROPPED`.
fn clean_lef(text: &str) -> Result<(String, [usize; 4])> {
    let tokens = lef_tokens(text);
    let mut bytes = text.as_bytes().to_vec();
    let mut counts = [0; 4];
    let line_of = |offset: usize| text[..offset].matches('\n').count() + 1;

    let mut index = 0;
    while index < tokens.len() {
        let (start, word) = tokens[index];
        let Some(kind) = LEF_DROPPED.iter().position(|dropped| *dropped == word) else {
            index += 1;
            continue;
        };
        let after_end = if word == "PROPERTYDEFINITIONS" {
            (index + 1..tokens.len().saturating_sub(1))
                .find(|&next| tokens[next].1 == "END" && tokens[next + 1].1 == word)
                .map(|next| next + 1)
        } else {
            (index + 1..tokens.len()).find(|&next| tokens[next].1 == ";")
        };
        let Some(last) = after_end else {
            bail!("line {}: the {word} statement has no end", line_of(start));
        };
        let end = tokens[last].0 + tokens[last].1.len();
        for byte in &mut bytes[start..end] {
            if *byte != b'\n' {
                *byte = b' ';
            }
        }
        counts[kind] += 1;
        index = last + 1;
    }

    let clean = String::from_utf8(bytes).context("blanking split a character")?;
    Ok((clean, counts))
}

fn lef_tokens(text: &str) -> Vec<(usize, &str)> {
    let bytes = text.as_bytes();
    let mut tokens = Vec::new();
    let mut position = 0;
    while position < bytes.len() {
        let byte = bytes[position];
        if byte.is_ascii_whitespace() {
            position += 1;
        } else if byte == b'#' {
            while position < bytes.len() && bytes[position] != b'\n' {
                position += 1;
            }
        } else if byte == b'"' {
            let start = position;
            position += 1;
            while position < bytes.len() && bytes[position] != b'"' {
                position += 1;
            }
            position = (position + 1).min(bytes.len());
            tokens.push((start, &text[start..position]));
        } else {
            let start = position;
            while position < bytes.len() && !bytes[position].is_ascii_whitespace() {
                position += 1;
            }
            tokens.push((start, &text[start..position]));
        }
    }
    tokens
}

// Layer map

fn read_layer_map(path: &Path) -> Result<Layers> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read the kit's layer properties {}", path.display()))?;
    let entries = lyp_entries(&text)
        .with_context(|| format!("{} is not a KLayout layer properties file", path.display()))?;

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
            "the layer properties {} give {name} several sources: {sources:?}",
            path.display()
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

/// (name, source) of every `<properties>` element; the whole file must be well-formed XML.
fn lyp_entries(text: &str) -> Result<Vec<(String, String)>> {
    let mut entries = Vec::new();
    let mut open: Vec<&str> = Vec::new();
    let mut records: Vec<(String, String)> = Vec::new();
    let mut root_seen = false;
    let mut rest = text;
    let line_at = |rest: &str| text[..text.len() - rest.len()].matches('\n').count() + 1;

    loop {
        let Some(tag_start) = rest.find('<') else {
            if open.is_empty() && !rest.trim().is_empty() {
                bail!("line {}: text after the root element", line_at(rest));
            }
            break;
        };
        let content = &rest[..tag_start];
        match (
            open.last(),
            open.len().checked_sub(2).map(|index| open[index]),
        ) {
            (Some(&"name"), Some("properties")) => {
                if let Some(record) = records.last_mut() {
                    record.0.push_str(content.trim());
                }
            }
            (Some(&"source"), Some("properties")) => {
                if let Some(record) = records.last_mut() {
                    record.1.push_str(content.trim());
                }
            }
            (None, _) if !content.trim().is_empty() => {
                bail!("line {}: text outside the root element", line_at(rest));
            }
            _ => {}
        }
        rest = &rest[tag_start..];

        // Declarations and comments
        let skip_to = if rest.starts_with("<?") {
            Some("?>")
        } else if rest.starts_with("<!--") {
            Some("-->")
        } else if rest.starts_with("<!") {
            Some(">")
        } else {
            None
        };
        if let Some(terminator) = skip_to {
            let end = rest
                .find(terminator)
                .ok_or_else(|| anyhow!("line {}: unterminated markup", line_at(rest)))?;
            rest = &rest[end + terminator.len()..];
            continue;
        }

        // Tags
        let end = rest
            .find('>')
            .ok_or_else(|| anyhow!("line {}: unterminated tag", line_at(rest)))?;
        let tag = &rest[1..end];
        let after = &rest[end + 1..];
        if let Some(closing) = tag.strip_prefix('/') {
            let closing = closing.trim();
            match open.pop() {
                Some(opened) if opened == closing => {}
                Some(opened) => {
                    bail!("line {}: </{closing}> closes <{opened}>", line_at(rest))
                }
                None => bail!("line {}: </{closing}> closes nothing", line_at(rest)),
            }
            if closing == "properties" {
                entries.extend(records.pop());
            }
        } else {
            let self_closing = tag.ends_with('/');
            let name = tag
                .trim_end_matches('/')
                .split_whitespace()
                .next()
                .ok_or_else(|| anyhow!("line {}: empty tag", line_at(rest)))?;
            if open.is_empty() {
                if root_seen || name != "layer-properties" {
                    bail!(
                        "line {}: the root element is <{name}>, not one <layer-properties>",
                        line_at(rest)
                    );
                }
                root_seen = true;
            }
            if !self_closing {
                open.push(name);
                if name == "properties" {
                    records.push((String::new(), String::new()));
                }
            }
        }
        rest = after;
    }

    if let Some(unclosed) = open.last() {
        bail!("the file ends inside <{unclosed}>");
    }
    if !root_seen {
        bail!("no <layer-properties> element");
    }
    Ok(entries)
}

// GDS

fn read_gds(path: &Path) -> Result<GdsLibrary> {
    if !path.is_file() {
        bail!("the kit's GDS {} does not exist", path.display());
    }
    // gds21 errors hold a boxed error that anyhow cannot carry, hence the text.
    let library = GdsLibrary::load(path)
        .map_err(|error| anyhow!("cannot read the kit's GDS {}: {error}", path.display()))?;
    let database_unit = library.units.db_unit();
    if (database_unit / 1e-9 - 1.0).abs() > 1e-9 {
        bail!(
            "the GDS {} has a database unit of {database_unit} m; hfo works in 1 nm units",
            path.display()
        );
    }
    Ok(library)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Bounds {
    x0: Nm,
    y0: Nm,
    x1: Nm,
    y1: Nm,
}

impl Bounds {
    fn of(points: &[GdsPoint]) -> Option<Bounds> {
        let xs = points.iter().map(|point| point.x as Nm);
        let ys = points.iter().map(|point| point.y as Nm);
        Some(Bounds {
            x0: xs.clone().min()?,
            y0: ys.clone().min()?,
            x1: xs.max()?,
            y1: ys.max()?,
        })
    }

    fn inside(&self, other: &Bounds) -> bool {
        self.x0 >= other.x0 && self.x1 <= other.x1 && self.y0 >= other.y0 && self.y1 <= other.y1
    }
}

impl std::fmt::Display for Bounds {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(
            formatter,
            "({}, {})..({}, {})",
            self.x0, self.y0, self.x1, self.y1
        )
    }
}

struct Shape {
    layer: GdsLayer,
    bounds: Bounds,
    rectangle: bool,
}

struct CellShapes {
    name: String,
    shapes: Vec<Shape>,
    texts: Vec<(GdsLayer, String)>,
}

impl CellShapes {
    fn from_gds(cell: &GdsStruct) -> Result<CellShapes> {
        let mut shapes = Vec::new();
        let mut texts = Vec::new();
        for element in &cell.elems {
            let (layer, datatype, points) = match element {
                GdsElement::GdsBoundary(boundary) => {
                    (boundary.layer, boundary.datatype, &boundary.xy[..])
                }
                GdsElement::GdsBox(gds_box) => (gds_box.layer, gds_box.boxtype, &gds_box.xy[..]),
                GdsElement::GdsTextElem(text) => {
                    let layer = GdsLayer {
                        layer: text.layer,
                        datatype: text.texttype,
                    };
                    texts.push((layer, text.string.clone()));
                    continue;
                }
                other => bail!(
                    "the kit cell {} holds a {}, which hfo template does not read",
                    cell.name,
                    element_kind(other)
                ),
            };
            let bounds = Bounds::of(points).ok_or_else(|| {
                anyhow!(
                    "the kit cell {} holds a shape on {layer}/{datatype} without points",
                    cell.name
                )
            })?;
            shapes.push(Shape {
                layer: GdsLayer { layer, datatype },
                bounds,
                rectangle: is_rectangle(points),
            });
        }
        Ok(CellShapes {
            name: cell.name.clone(),
            shapes,
            texts,
        })
    }

    fn on(&self, layer: GdsLayer) -> Vec<&Shape> {
        self.shapes
            .iter()
            .filter(|shape| shape.layer == layer)
            .collect()
    }

    fn rectangles(&self, layer: GdsLayer, what: &str) -> Result<Vec<Bounds>> {
        let shapes = self.on(layer);
        if let Some(shape) = shapes.iter().find(|shape| !shape.rectangle) {
            bail!("the {what} shape {} is not a rectangle", shape.bounds);
        }
        Ok(shapes.iter().map(|shape| shape.bounds).collect())
    }
}

fn element_kind(element: &GdsElement) -> &'static str {
    match element {
        GdsElement::GdsBoundary(_) => "boundary",
        GdsElement::GdsPath(_) => "path",
        GdsElement::GdsStructRef(_) => "cell reference",
        GdsElement::GdsArrayRef(_) => "array reference",
        GdsElement::GdsTextElem(_) => "text",
        GdsElement::GdsNode(_) => "node",
        GdsElement::GdsBox(_) => "box",
    }
}

fn is_rectangle(points: &[GdsPoint]) -> bool {
    let Some(bounds) = Bounds::of(points) else {
        return false;
    };
    if points.len() != 5 || points[0] != points[4] {
        return false;
    }
    let on_corners = points.iter().all(|point| {
        let x = point.x as Nm;
        let y = point.y as Nm;
        (x == bounds.x0 || x == bounds.x1) && (y == bounds.y0 || y == bounds.y1)
    });
    let axis_parallel = points
        .windows(2)
        .all(|edge| (edge[0].x == edge[1].x) != (edge[0].y == edge[1].y));
    on_corners && axis_parallel && bounds.x0 < bounds.x1 && bounds.y0 < bounds.y1
}

// Cell facts

struct CellFacts {
    name: String,
    width: Nm,
    rail_width: Nm,
    nwell_bottom: Nm,
    nwell_top: Nm,
    nwell_side: Nm,
    psd_device: (Nm, Nm),
    psd_tie: (Nm, Nm),
    psd_device_side: (Nm, Nm),
    psd_tie_side: (Nm, Nm),
    well_tie: (Nm, Nm),
    substrate_tie: (Nm, Nm),
    tie_contact_offset: Nm,
}

impl CellFacts {
    fn psd_side_left(&self) -> Nm {
        self.psd_device_side.0.min(self.psd_tie_side.0)
    }

    fn psd_side_right(&self) -> Nm {
        self.psd_device_side.1.min(self.psd_tie_side.1)
    }
}

fn cell_facts(cell: &CellShapes, layers: &Layers, lef: &LefFacts) -> Result<CellFacts> {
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

fn agreed_row(cells: &[CellFacts], lef: &LefFacts) -> Result<Row> {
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

// Rules and tracks

fn read_rules(path: &Path) -> Result<BTreeMap<String, f64>> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read the kit's rule deck {}", path.display()))?;
    let deck: serde_json::Value = serde_json::from_str(&text)
        .with_context(|| format!("the rule deck {} is not JSON", path.display()))?;
    let table = deck
        .get("drc_rules")
        .and_then(|rules| rules.as_object())
        .ok_or_else(|| anyhow!("the rule deck {} has no drc_rules table", path.display()))?;
    let mut rules = BTreeMap::new();
    for name in RULES_USED {
        let value = table
            .get(*name)
            .ok_or_else(|| anyhow!("the rule deck {} has no rule {name}", path.display()))?;
        let value = value.as_f64().ok_or_else(|| {
            anyhow!(
                "the rule deck {} gives {name} as {value}, not a number",
                path.display()
            )
        })?;
        rules.insert(name.to_string(), value);
    }
    Ok(rules)
}

fn read_tracks(path: &Path) -> Result<Tracks> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read the platform's tracks {}", path.display()))?;
    let mut found = None;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"make_tracks") || words.get(1) != Some(&"Metal2") {
            continue;
        }
        if found.is_some() {
            bail!(
                "{} line {}: a second Metal2 track line",
                path.display(),
                index + 1
            );
        }
        let option = |flag: &str| -> Result<Nm> {
            let at = words.iter().position(|word| *word == flag).ok_or_else(|| {
                anyhow!(
                    "{} line {}: the Metal2 tracks lack {flag}",
                    path.display(),
                    index + 1
                )
            })?;
            let value = words.get(at + 1).copied().unwrap_or("");
            micrometres_to_nm(
                value,
                &format!("{} line {}: {flag}", path.display(), index + 1),
            )
        };
        found = Some(Tracks {
            metal2_x_offset: option("-x_offset")?,
            metal2_x_pitch: option("-x_pitch")?,
        });
    }
    found.ok_or_else(|| anyhow!("{} has no make_tracks Metal2 line", path.display()))
}

// Command line

struct Options {
    pdk_root: Option<PathBuf>,
    kit: String,
    plan: PathBuf,
    out: PathBuf,
    report: PathBuf,
    lef: Option<PathBuf>,
    gds: Option<PathBuf>,
    lyp: Option<PathBuf>,
    rules: Option<PathBuf>,
    tracks: Option<PathBuf>,
}

fn parse_options(args: &[String]) -> Result<Options> {
    let mut options = Options {
        pdk_root: std::env::var_os("PDK_ROOT").map(PathBuf::from),
        kit: "ihp-sg13g2".to_string(),
        plan: PathBuf::from("cells/plan.toml"),
        out: PathBuf::from("tech/sg13g2_template.toml"),
        report: PathBuf::from("build/template/report.txt"),
        lef: None,
        gds: None,
        lyp: None,
        rules: None,
        tracks: None,
    };
    let mut words = args.iter();
    while let Some(flag) = words.next() {
        let value = match words.next() {
            Some(value) if !value.starts_with("--") => value.clone(),
            _ => bail!("{flag} needs a value"),
        };
        match flag.as_str() {
            "--pdk-root" => options.pdk_root = Some(value.into()),
            "--kit" => options.kit = value,
            "--plan" => options.plan = value.into(),
            "--out" => options.out = value.into(),
            "--report" => options.report = value.into(),
            "--lef" => options.lef = Some(value.into()),
            "--gds" => options.gds = Some(value.into()),
            "--lyp" => options.lyp = Some(value.into()),
            "--rules" => options.rules = Some(value.into()),
            "--tracks" => options.tracks = Some(value.into()),
            _ => bail!(
                "unknown argument {flag}; hfo template takes --pdk-root --kit --plan --out --report \
                 --lef --gds --lyp --rules --tracks, each with a value"
            ),
        }
    }
    Ok(options)
}

fn kit_files(options: &Options) -> Result<KitFiles> {
    find_kit(&options.kit)?;
    let mut files = match (
        &options.lef,
        &options.gds,
        &options.lyp,
        &options.rules,
        &options.tracks,
    ) {
        (Some(lef), Some(gds), Some(lyp), Some(rules), Some(tracks)) => KitFiles {
            lef: lef.clone(),
            gds: gds.clone(),
            lyp: lyp.clone(),
            rules: rules.clone(),
            tracks: tracks.clone(),
        },
        _ => {
            let pdk_root = options
                .pdk_root
                .as_ref()
                .ok_or_else(|| anyhow!("PDK_ROOT is not set; set it or give --pdk-root"))?;
            KitFiles::for_kit(pdk_root, &options.kit)?
        }
    };
    let overrides = [
        (&options.lef, &mut files.lef),
        (&options.gds, &mut files.gds),
        (&options.lyp, &mut files.lyp),
        (&options.rules, &mut files.rules),
        (&options.tracks, &mut files.tracks),
    ];
    for (given, path) in overrides {
        if let Some(given) = given {
            *path = given.clone();
        }
    }
    Ok(files)
}

pub fn run(args: &[String]) -> Result<()> {
    let options = parse_options(args)?;
    let files = kit_files(&options)?;
    let plan = Plan::load(&options.plan)?;

    // The cleaned LEF stays next to the report for a look when lef21 complains.
    let report_dir = options
        .report
        .parent()
        .filter(|parent| !parent.as_os_str().is_empty())
        .unwrap_or(Path::new("."));
    let lef_stem = files
        .lef
        .file_stem()
        .map(|stem| stem.to_string_lossy().into_owned())
        .unwrap_or_else(|| "kit".to_string());
    let clean_lef = report_dir.join(format!("{lef_stem}.clean.lef"));
    let (template, report) = read_with_clean_lef(&files, &options.kit, &plan, &clean_lef)?;

    // Template
    let file_names: Vec<String> = [
        &files.lef,
        &files.gds,
        &files.lyp,
        &files.rules,
        &files.tracks,
    ]
    .iter()
    .map(|path| {
        path.file_name()
            .map(|name| name.to_string_lossy().into_owned())
            .unwrap_or_default()
    })
    .collect();
    let header = format!(
        "# Generated by `hfo template` from the {} kit's {}; do not edit.\n",
        template.kit,
        file_names.join(", ")
    );
    let body = toml::to_string(&template).context("cannot write the template as TOML")?;
    write_creating_dirs(&options.out, &(header + &body))?;

    // Report
    let mut text = report.join("\n");
    text.push('\n');
    write_creating_dirs(&options.report, &text)?;
    println!(
        "hfo template: wrote {} and {}",
        options.out.display(),
        options.report.display()
    );
    Ok(())
}

fn write_creating_dirs(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path
        .parent()
        .filter(|parent| !parent.as_os_str().is_empty())
    {
        std::fs::create_dir_all(parent)
            .with_context(|| format!("cannot create {}", parent.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}
