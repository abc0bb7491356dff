use anyhow::{bail, Context, Result};
use hfo::cli::{Arguments, Command};
use hfo::decode::{decode, Solution};
use hfo::model::{emit, ModelMeta};
use hfo::paths;
use hfo::plan::Plan;
use hfo::report::CellReport;
use hfo::template::Template;
use std::path::{Path, PathBuf};

const USAGE: &str = "usage: hfo help | hfo template [options] | hfo model CELL | hfo draw CELL | hfo enumerate CELL [--solution FILE] | hfo pins CELL | hfo cells | hfo corners [--limits FILE] | hfo report | hfo outputs [--kit-gds FILE] [--kit-cdl FILE] | hfo char STEP CELL [CORNER] | hfo liberty CORNER | hfo verilog [--check] | hfo energy-check
  options: --template FILE (build/tech/sg13g2_template.toml), --plan FILE (cells/plan.toml), --build DIR (build),
  --solution FILE (enumerate: the answer to compare, build/solutions/CELL.json)
  template: --pdk-root DIR --kit NAME --plan FILE --out FILE --report FILE, and --lef --gds --layer-properties
  --rules --tracks --liberty, each a FILE in place of the kit's own";

// subcommands
const TEMPLATE: Command = Command {
    name: "template",
    usage: USAGE,
    values: &["--pdk-root", "--kit", "--plan", "--out", "--report", "--lef", "--gds", "--layer-properties", "--rules", "--tracks", "--liberty"],
    switches: &[],
    words: 0..=0,
};
const MODEL: Command = Command { name: "model", usage: USAGE, values: &["--template", "--plan", "--build"], switches: &[], words: 1..=1 };
const DRAW: Command = Command { name: "draw", usage: USAGE, values: &["--template", "--plan", "--build"], switches: &[], words: 1..=1 };
const ENUMERATE: Command = Command { name: "enumerate", usage: USAGE, values: &["--template", "--build", "--solution"], switches: &[], words: 1..=1 };
const PINS: Command = Command { name: "pins", usage: USAGE, values: &["--template", "--build"], switches: &[], words: 1..=1 };
const CELLS: Command = Command { name: "cells", usage: USAGE, values: &["--plan"], switches: &[], words: 0..=0 };
const CORNERS: Command = Command { name: "corners", usage: USAGE, values: &["--limits"], switches: &[], words: 0..=0 };
const REPORT: Command = Command { name: "report", usage: USAGE, values: &["--plan", "--build"], switches: &[], words: 0..=0 };
const OUTPUTS: Command = Command {
    name: "outputs",
    usage: USAGE,
    values: &["--template", "--plan", "--build", "--kit-gds", "--kit-cdl"],
    switches: &[],
    words: 0..=0,
};
const CHAR: Command = Command { name: "char", usage: CHAR_USAGE, values: &["--template", "--plan", "--build"], switches: &[], words: 1..=3 };
const CHAR_USAGE: &str = "usage: hfo char limit-deck CELL | limit CELL | deck CELL CORNER | reduce CELL CORNER | summary | fit\n  fit: the slew limit fitted on the limit runs of the plan's drawn kit cells, against the one stated";

// shared options
fn build(arguments: &Arguments) -> PathBuf {
    arguments.path_or("--build", paths::BUILD)
}

fn plan(arguments: &Arguments) -> PathBuf {
    arguments.path_or("--plan", paths::PLAN)
}

fn template_file(arguments: &Arguments) -> PathBuf {
    arguments.path("--template").unwrap_or_else(paths::default_template)
}

/// The kit's own files, each replaced by the one given on the command line if any.
fn kit_files(arguments: &Arguments, kit: &str) -> Result<hfo::template::KitFiles> {
    let given = |option| arguments.path(option);
    let mut files = match (given("--lef"), given("--gds"), given("--layer-properties"), given("--rules"), given("--tracks"), given("--liberty")) {
        (Some(lef), Some(gds), Some(lyp), Some(rules), Some(tracks), Some(liberty)) => {
            return Ok(hfo::template::KitFiles { lef, gds, lyp, rules, tracks, liberty });
        }
        _ => hfo::template::KitFiles::for_kit(&pdk_root(arguments, "--pdk-root")?, kit)?,
    };
    let overrides = [
        ("--lef", &mut files.lef),
        ("--gds", &mut files.gds),
        ("--layer-properties", &mut files.lyp),
        ("--rules", &mut files.rules),
        ("--tracks", &mut files.tracks),
        ("--liberty", &mut files.liberty),
    ];
    for (option, path) in overrides {
        if let Some(given) = given(option) {
            *path = given;
        }
    }
    Ok(files)
}

fn pdk_root(arguments: &Arguments, instead: &str) -> Result<PathBuf> {
    match arguments.path("--pdk-root") {
        Some(path) => Ok(path),
        None => std::env::var_os("PDK_ROOT").map(PathBuf::from).with_context(|| format!("PDK_ROOT is not set; set it or give {instead}")),
    }
}

fn template(args: &[String]) -> Result<()> {
    let arguments = TEMPLATE.parse(args)?;
    let kit = arguments.value("--kit").unwrap_or(hfo::template::DEFAULT_KIT);
    let files = kit_files(&arguments, kit)?;
    let plan = Plan::load(&plan(&arguments))?;
    let default = Path::new(paths::BUILD);
    let out = arguments.path("--out").unwrap_or_else(|| paths::template(default));
    let report = arguments.path("--report").unwrap_or_else(|| paths::template_report(default));
    hfo::template::run(&files, kit, &plan, &out, &report)
}

/// A cell must be planned, drawn and not replaced by a kit cell.
fn planned_cell(plan_path: &Path, template: &Template, cell: &str) -> Result<()> {
    let plan = Plan::load(plan_path)?;
    if let Some(r) = template.replaced.iter().find(|r| r.planned == cell) {
        bail!("{cell} is replaced by the kit's {}", r.kit);
    }
    match plan.cell.iter().find(|p| p.name == cell) {
        Some(p) if p.drawn => Ok(()),
        Some(_) => bail!("{cell} is planned but not drawn yet"),
        None => bail!("{cell} is not in {}", plan_path.display()),
    }
}

fn model(args: &[String]) -> Result<()> {
    let arguments = MODEL.parse(args)?;
    let (cell, build) = (&arguments.words[0], build(&arguments));
    let template = Template::load(&template_file(&arguments))?;
    planned_cell(&plan(&arguments), &template, cell)?;
    let subckt = hfo::cdl::load_cell(&paths::schematic(cell), cell)?;
    let emitted = emit(&template, &subckt)?;
    hfo::writer::write_text(&paths::model_meta(&build, cell), &serde_json::to_string_pretty(&emitted.meta)?)?;
    hfo::writer::write_text(&paths::model(&build, cell), &emitted.text)?;
    let stages: Vec<String> = emitted
        .meta
        .frame
        .stages
        .iter()
        .map(|s| format!("{} PMOS fingers of {} nm and {} NMOS fingers of {} nm", s.pmos_fingers, s.pmos_finger, s.nmos_fingers, s.nmos_finger))
        .collect();
    println!(
        "{cell}: {} columns; {}; {} variables, {} constraints, width weight {}",
        emitted.meta.frame.columns,
        stages.join(", then "),
        emitted.variables,
        emitted.constraints,
        emitted.meta.width_weight
    );
    Ok(())
}

/// The answer must come from the model being drawn, with the same file contents and variables.
fn check_answer_model(model_path: &Path, solution: &Solution, solution_path: &Path) -> Result<()> {
    use sha2::{Digest, Sha256};
    let bytes = std::fs::read(model_path).with_context(|| format!("cannot read the model {}", model_path.display()))?;
    let digest: String = Sha256::digest(&bytes).iter().map(|byte| format!("{byte:02x}")).collect();
    let recorded = solution.model_sha256.as_deref().with_context(|| format!("{} records no model_sha256", solution_path.display()))?;
    if recorded != digest {
        bail!("{} answers a model with sha256 {recorded}, but {} has sha256 {digest}", solution_path.display(), model_path.display());
    }
    let text = String::from_utf8_lossy(&bytes);
    let variables = text.lines().filter(|line| line.trim_start().starts_with("variables {")).count();
    if variables != solution.values.len() {
        bail!("{} holds {} values, but {} has {variables} variables", solution_path.display(), solution.values.len(), model_path.display());
    }
    Ok(())
}

fn draw(args: &[String]) -> Result<()> {
    let arguments = DRAW.parse(args)?;
    let (cell, build) = (&arguments.words[0], build(&arguments));
    let template = Template::load(&template_file(&arguments))?;
    planned_cell(&plan(&arguments), &template, cell)?;
    let meta_path = paths::model_meta(&build, cell);
    let meta_text = std::fs::read_to_string(&meta_path).with_context(|| format!("cannot read {}", meta_path.display()))?;
    let meta: ModelMeta = serde_json::from_str(&meta_text).with_context(|| format!("{} is not the metadata of a model", meta_path.display()))?;
    if &meta.cell != cell {
        bail!("{} describes {}, not {cell}", meta_path.display(), meta.cell);
    }
    let solution_path = paths::solution(&build, cell);
    let solution = Solution::load(&solution_path)?;
    check_answer_model(&paths::model(&build, cell), &solution, &solution_path)?;
    let placement = decode(&meta, &solution)?;
    let layout = hfo::draw::layout(&template, &meta, &placement)?;
    hfo::writer::gds::write(&template, &layout, &paths::gds(&build, cell))?;

    let subckt = hfo::cdl::load_cell(&paths::schematic(cell), cell)?;
    let antenna = hfo::measure::antenna(&layout);
    let lef = hfo::writer::lef::abstract_of(&template, &layout, &subckt.ports, &meta.input, &antenna);
    hfo::writer::lef::write(&lef, &paths::lef(&build, cell))?;

    let (gap, rule) = hfo::measure::poly_gap(&layout, &meta);
    let report = CellReport {
        cell: cell.clone(),
        width_sites: placement.width_sites,
        width_bound: placement.width_bound,
        area_um2: layout.width as f64 * layout.height as f64 / 1e6,
        smallest_poly_gap_nm: gap,
        poly_gap_rule: rule,
        gate_area_um2: antenna.gate_area(&meta.input) as f64 / 1e6,
        diffusion_area_um2: antenna.diffusion_area(&meta.output) as f64 / 1e6,
    };
    hfo::writer::write_text(&paths::report(&build, cell), &toml::to_string(&report)?)?;
    println!(
        "{cell}: {} sites (bound {}), {:.4} um2, smallest poly gap {gap} nm held by {}, antenna gate {} um2 on {}, diffusion {} um2 on {}",
        report.width_sites, report.width_bound, report.area_um2, report.poly_gap_rule, report.gate_area_um2, meta.input, report.diffusion_area_um2, meta.output
    );
    Ok(())
}

fn enumerate(args: &[String]) -> Result<()> {
    let arguments = ENUMERATE.parse(args)?;
    let cell = &arguments.words[0];
    let template = Template::load(&template_file(&arguments))?;
    let subckt = hfo::cdl::load_cell(&paths::schematic(cell), cell)?;
    let outcome = hfo::enumerate::enumerate(&template, &subckt)?;
    let path = arguments.path("--solution").unwrap_or_else(|| paths::solution(&build(&arguments), cell));
    let solution = Solution::load(&path)?;
    println!("{}", hfo::enumerate::compare(&outcome, cell, solution.value("width_sites")?)?);
    Ok(())
}

fn pins(args: &[String]) -> Result<()> {
    let arguments = PINS.parse(args)?;
    let cell = &arguments.words[0];
    let template = Template::load(&template_file(&arguments))?;
    let subckt = hfo::cdl::load_cell(&paths::schematic(cell), cell)?;
    for line in hfo::pins::check(&template, &paths::lef(&build(&arguments), cell), cell, &subckt.ports)? {
        println!("{line}");
    }
    Ok(())
}

fn cells(args: &[String]) -> Result<()> {
    let arguments = CELLS.parse(args)?;
    for cell in Plan::load(&plan(&arguments))?.drawn() {
        println!("{}", cell.name);
    }
    Ok(())
}

fn corners(args: &[String]) -> Result<()> {
    let limits = CORNERS.parse(args)?.path_or("--limits", hfo::char::LIMITS);
    for corner in hfo::char::load_corners(&limits)? {
        println!("{}", corner.name);
    }
    Ok(())
}

fn report(args: &[String]) -> Result<()> {
    let arguments = REPORT.parse(args)?;
    let build = build(&arguments);
    let mut above = Vec::new();
    println!("{:<14} {:>6} {:>6} {:>9} {:>9} {:>10} {:>10}  rule", "cell", "sites", "bound", "um2", "poly gap", "gate um2", "diff um2");
    for cell in Plan::load(&plan(&arguments))?.drawn() {
        let r = hfo::report::load(&paths::report(&build, &cell.name), &cell.name)?;
        println!(
            "{:<14} {:>6} {:>6} {:>9.4} {:>9} {:>10.4} {:>10.4}  {}",
            r.cell, r.width_sites, r.width_bound, r.area_um2, r.smallest_poly_gap_nm, r.gate_area_um2, r.diffusion_area_um2, r.poly_gap_rule
        );
        if hfo::report::above_target(&r) {
            above.push(format!("{} ({} sites, bound {})", r.cell, r.width_sites, r.width_bound));
        }
    }
    println!("cells more than one site above their proven bound: {}", if above.is_empty() { "none".to_string() } else { above.join(", ") });
    Ok(())
}

fn outputs(args: &[String]) -> Result<()> {
    let arguments = OUTPUTS.parse(args)?;
    let kit_views = || -> Result<hfo::template::CellViews> {
        hfo::template::CellViews::for_kit(&pdk_root(&arguments, "--kit-gds and --kit-cdl")?, hfo::template::DEFAULT_KIT)
    };
    let kit_gds = match arguments.path("--kit-gds") {
        Some(path) => path,
        None => kit_views()?.gds,
    };
    let kit_cdl = match arguments.path("--kit-cdl") {
        Some(path) => path,
        None => kit_views()?.cdl,
    };
    let template = Template::load(&template_file(&arguments))?;
    for line in hfo::output_area::compare(&Plan::load(&plan(&arguments))?, &template, &build(&arguments), &kit_gds, &kit_cdl)? {
        println!("{line}");
    }
    Ok(())
}

fn characterise(args: &[String]) -> Result<()> {
    let arguments = CHAR.parse(args)?;
    let build = build(&arguments);
    let plan = Plan::load(&plan(&arguments))?;
    let waveform = Path::new(hfo::char::waveform::TABLE);
    match arguments.words.iter().map(String::as_str).collect::<Vec<_>>().as_slice() {
        ["limit-deck", cell] => hfo::char::limit_deck(&build, &plan, cell, waveform),
        ["limit", cell] => {
            let max_capacitance = hfo::char::limit(&build, &Template::load(&template_file(&arguments))?, &plan, cell, waveform)?;
            println!("{cell}: max_capacitance {max_capacitance} pF at {}", hfo::char::LIMIT_CORNER);
            Ok(())
        }
        ["deck", cell, corner] => hfo::char::grid_deck(&build, &plan, cell, corner, waveform),
        ["fit"] => {
            let (lines, outcome) = hfo::char::fit_report(&build, &Template::load(&template_file(&arguments))?, &plan)?;
            for line in lines {
                println!("{line}");
            }
            outcome
        }
        ["summary"] => {
            for line in hfo::char::summary(&build, &plan)? {
                println!("{line}");
            }
            Ok(())
        }
        ["reduce", cell, corner] => {
            let tables = hfo::char::reduce_grid(&build, &plan, cell, corner, waveform)?;
            println!("{cell} at {corner}: {} by {} tables", tables.slew_index_ns.len(), tables.load_index_pf.len());
            Ok(())
        }
        _ => bail!("{CHAR_USAGE}"),
    }
}

fn main() {
    let args: Vec<String> = std::env::args().collect();
    let rest = if args.len() > 2 { &args[2..] } else { &[] };
    let result = match args.get(1).map(String::as_str) {
        Some("template") => template(rest),
        Some("model") => model(rest),
        Some("draw") => draw(rest),
        Some("enumerate") => enumerate(rest),
        Some("pins") => pins(rest),
        Some("cells") => cells(rest),
        Some("corners") => corners(rest),
        Some("report") => report(rest),
        Some("outputs") => outputs(rest),
        Some("char") => characterise(rest),
        Some("liberty") => hfo::liberty::command(rest),
        Some("verilog") => hfo::verilog::command(rest),
        Some("energy-check") => hfo::energy_check::run(rest),
        Some("help" | "--help" | "-h") => {
            println!("{USAGE}");
            Ok(())
        }
        Some(other) => Err(anyhow::anyhow!("unknown command {other}\n{USAGE}")),
        None => Err(anyhow::anyhow!("{USAGE}")),
    };
    if let Err(error) = result {
        eprintln!("hfo: {error:#}");
        std::process::exit(1);
    }
}
