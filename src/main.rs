use anyhow::{bail, Context, Result};
use hfo::decode::{decode, Solution};
use hfo::model::{emit, ModelMeta};
use hfo::plan::Plan;
use hfo::report::CellReport;
use hfo::template::Template;
use std::path::{Path, PathBuf};

const USAGE: &str = "usage: hfo help | hfo template [options] | hfo model CELL | hfo draw CELL | hfo enumerate CELL [--solution FILE] | hfo pins CELL | hfo cells | hfo corners [--limits FILE] | hfo report | hfo outputs [--kit-gds FILE] [--kit-cdl FILE] | hfo char STEP CELL [CORNER] | hfo liberty CORNER | hfo verilog [--check] | hfo energy-check
  options: --template FILE (build/tech/sg13g2_template.toml), --plan FILE (cells/plan.toml), --build DIR (build),
  --solution FILE (enumerate: the answer to compare, build/solutions/CELL.json)";

struct Common {
    template: PathBuf,
    plan: PathBuf,
    build: PathBuf,
    solution: Option<PathBuf>,
    rest: Vec<String>,
}

fn common(args: &[String]) -> Result<Common> {
    let mut c = Common {
        template: PathBuf::from("build/tech/sg13g2_template.toml"),
        plan: PathBuf::from("cells/plan.toml"),
        build: PathBuf::from("build"),
        solution: None,
        rest: Vec::new(),
    };
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = || words.next().cloned().with_context(|| format!("{word} needs a value"));
        match word.as_str() {
            "--template" => c.template = PathBuf::from(value()?),
            "--plan" => c.plan = PathBuf::from(value()?),
            "--build" => c.build = PathBuf::from(value()?),
            "--solution" => c.solution = Some(PathBuf::from(value()?)),
            w if w.starts_with("--") => bail!("unknown option {w}\n{USAGE}"),
            _ => c.rest.push(word.clone()),
        }
    }
    Ok(c)
}

struct TemplateOptions {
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
    liberty: Option<PathBuf>,
}

fn template_options(args: &[String]) -> Result<TemplateOptions> {
    let mut options = TemplateOptions {
        pdk_root: std::env::var_os("PDK_ROOT").map(PathBuf::from),
        kit: "ihp-sg13g2".to_string(),
        plan: PathBuf::from("cells/plan.toml"),
        out: PathBuf::from("build/tech/sg13g2_template.toml"),
        report: PathBuf::from("build/template/report.txt"),
        lef: None,
        gds: None,
        lyp: None,
        rules: None,
        tracks: None,
        liberty: None,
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
            "--liberty" => options.liberty = Some(value.into()),
            _ => bail!(
                "unknown argument {flag}; hfo template takes --pdk-root --kit --plan --out --report \
                 --lef --gds --lyp --rules --tracks --liberty, each with a value"
            ),
        }
    }
    Ok(options)
}

/// The kit's own files, each replaced by the one given on the command line if any.
fn kit_files(options: &TemplateOptions) -> Result<hfo::template::KitFiles> {
    let mut files = match (
        &options.lef,
        &options.gds,
        &options.lyp,
        &options.rules,
        &options.tracks,
        &options.liberty,
    ) {
        (Some(lef), Some(gds), Some(lyp), Some(rules), Some(tracks), Some(liberty)) => hfo::template::KitFiles {
            lef: lef.clone(),
            gds: gds.clone(),
            lyp: lyp.clone(),
            rules: rules.clone(),
            tracks: tracks.clone(),
            liberty: liberty.clone(),
        },
        _ => {
            let pdk_root = options
                .pdk_root
                .as_ref()
                .ok_or_else(|| anyhow::anyhow!("PDK_ROOT is not set; set it or give --pdk-root"))?;
            hfo::template::KitFiles::for_kit(pdk_root, &options.kit)?
        }
    };
    let overrides = [
        (&options.lef, &mut files.lef),
        (&options.gds, &mut files.gds),
        (&options.lyp, &mut files.lyp),
        (&options.rules, &mut files.rules),
        (&options.tracks, &mut files.tracks),
        (&options.liberty, &mut files.liberty),
    ];
    for (given, path) in overrides {
        if let Some(given) = given {
            *path = given.clone();
        }
    }
    Ok(files)
}

fn template(args: &[String]) -> Result<()> {
    let options = template_options(args)?;
    let files = kit_files(&options)?;
    let plan = Plan::load(&options.plan)?;
    hfo::template::run(&files, &options.kit, &plan, &options.out, &options.report)
}

fn one_cell(c: &Common) -> Result<String> {
    match c.rest.as_slice() {
        [cell] => Ok(cell.clone()),
        _ => bail!("name exactly one cell\n{USAGE}"),
    }
}

/// A cell must be planned, drawn and not replaced by a kit cell.
fn planned_cell(c: &Common, template: &Template, cell: &str) -> Result<()> {
    let plan = Plan::load(&c.plan)?;
    if let Some(r) = template.replaced.iter().find(|r| r.planned == cell) {
        bail!("{cell} is replaced by the kit's {}", r.kit);
    }
    match plan.cell.iter().find(|p| p.name == cell) {
        Some(p) if p.drawn => Ok(()),
        Some(_) => bail!("{cell} is planned but not drawn yet"),
        None => bail!("{cell} is not in {}", c.plan.display()),
    }
}

fn model(args: &[String]) -> Result<()> {
    let c = common(args)?;
    let cell = one_cell(&c)?;
    let template = Template::load(&c.template)?;
    planned_cell(&c, &template, &cell)?;
    let subckt = hfo::cdl::load_cell(&Path::new("cells").join(format!("{cell}.cdl")), &cell)?;
    let emitted = emit(&template, &subckt)?;
    let folder = c.build.join("models");
    hfo::writer::write_text(&folder.join(format!("{cell}.meta.json")), &serde_json::to_string_pretty(&emitted.meta)?)?;
    hfo::writer::write_text(&folder.join(format!("{cell}.txt")), &emitted.text)?;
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

/// The answer must come from the model being drawn: same file contents, same variables.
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
    let c = common(args)?;
    let cell = one_cell(&c)?;
    let template = Template::load(&c.template)?;
    planned_cell(&c, &template, &cell)?;
    let meta_path = c.build.join("models").join(format!("{cell}.meta.json"));
    let meta_text = std::fs::read_to_string(&meta_path).with_context(|| format!("cannot read {}", meta_path.display()))?;
    let meta: ModelMeta = serde_json::from_str(&meta_text).with_context(|| format!("{} is not the metadata of a model", meta_path.display()))?;
    if meta.cell != cell {
        bail!("{} describes {}, not {cell}", meta_path.display(), meta.cell);
    }
    let solution_path = c.build.join("solutions").join(format!("{cell}.json"));
    let solution = Solution::load(&solution_path)?;
    check_answer_model(&c.build.join("models").join(format!("{cell}.txt")), &solution, &solution_path)?;
    let placement = decode(&meta, &solution)?;
    let layout = hfo::draw::layout(&template, &meta, &placement)?;
    hfo::writer::gds::write(&template, &layout, &c.build.join("gds").join(format!("{cell}.gds")))?;

    let subckt = hfo::cdl::load_cell(&Path::new("cells").join(format!("{cell}.cdl")), &cell)?;
    let antenna = hfo::measure::antenna(&layout);
    let lef = hfo::writer::lef::abstract_of(&template, &layout, &subckt.ports, &meta.input, &antenna);
    hfo::writer::lef::write(&lef, &c.build.join("lef").join(format!("{cell}.lef")))?;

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
    hfo::writer::write_text(&c.build.join("reports").join(format!("{cell}.toml")), &toml::to_string(&report)?)?;
    println!(
        "{cell}: {} sites (bound {}), {:.4} um2, smallest poly gap {gap} nm held by {}, antenna gate {} um2 on {}, diffusion {} um2 on {}",
        report.width_sites, report.width_bound, report.area_um2, report.poly_gap_rule, report.gate_area_um2, meta.input, report.diffusion_area_um2, meta.output
    );
    Ok(())
}

fn enumerate(args: &[String]) -> Result<()> {
    let c = common(args)?;
    let cell = one_cell(&c)?;
    let template = Template::load(&c.template)?;
    let subckt = hfo::cdl::load_cell(&Path::new("cells").join(format!("{cell}.cdl")), &cell)?;
    let outcome = hfo::enumerate::enumerate(&template, &subckt)?;
    let path = c.solution.clone().unwrap_or_else(|| c.build.join("solutions").join(format!("{cell}.json")));
    let solution = Solution::load(&path)?;
    println!("{}", hfo::enumerate::compare(&outcome, &cell, solution.value("width_sites")?)?);
    Ok(())
}

fn pins(args: &[String]) -> Result<()> {
    let c = common(args)?;
    let cell = one_cell(&c)?;
    let template = Template::load(&c.template)?;
    let subckt = hfo::cdl::load_cell(&Path::new("cells").join(format!("{cell}.cdl")), &cell)?;
    for line in hfo::pins::check(&template, &c.build.join("lef").join(format!("{cell}.lef")), &cell, &subckt.ports)? {
        println!("{line}");
    }
    Ok(())
}

fn cells(args: &[String]) -> Result<()> {
    let c = common(args)?;
    for cell in Plan::load(&c.plan)?.drawn() {
        println!("{}", cell.name);
    }
    Ok(())
}

fn corners(args: &[String]) -> Result<()> {
    let limits = match args {
        [] => PathBuf::from(hfo::char::LIMITS),
        [flag, path] if flag == "--limits" => PathBuf::from(path),
        _ => bail!("hfo corners takes only --limits FILE ({})", hfo::char::LIMITS),
    };
    for corner in hfo::char::load_corners(&limits)? {
        println!("{}", corner.name);
    }
    Ok(())
}

fn report(args: &[String]) -> Result<()> {
    let c = common(args)?;
    let mut above = Vec::new();
    println!("{:<14} {:>6} {:>6} {:>9} {:>9} {:>10} {:>10}  rule", "cell", "sites", "bound", "um2", "poly gap", "gate um2", "diff um2");
    for cell in Plan::load(&c.plan)?.drawn() {
        let r = hfo::report::load(&c.build.join("reports").join(format!("{}.toml", cell.name)), &cell.name)?;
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
    let mut kit_gds = None;
    let mut kit_cdl = None;
    let mut rest = Vec::new();
    let mut words = args.iter();
    while let Some(word) = words.next() {
        match word.as_str() {
            "--kit-gds" => kit_gds = Some(PathBuf::from(words.next().context("--kit-gds needs a value")?)),
            "--kit-cdl" => kit_cdl = Some(PathBuf::from(words.next().context("--kit-cdl needs a value")?)),
            _ => rest.push(word.clone()),
        }
    }
    let c = common(&rest)?;
    if !c.rest.is_empty() {
        bail!("hfo outputs takes no cell\n{USAGE}");
    }
    let stdcell = || -> Result<PathBuf> {
        let pdk_root = std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set; set it or give --kit-gds and --kit-cdl")?;
        Ok(PathBuf::from(pdk_root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell"))
    };
    let kit_gds = match kit_gds {
        Some(path) => path,
        None => stdcell()?.join("gds/sg13g2_stdcell.gds"),
    };
    let kit_cdl = match kit_cdl {
        Some(path) => path,
        None => stdcell()?.join("cdl/sg13g2_stdcell.cdl"),
    };
    let template = Template::load(&c.template)?;
    for line in hfo::output_area::compare(&Plan::load(&c.plan)?, &template, &c.build, &kit_gds, &kit_cdl)? {
        println!("{line}");
    }
    Ok(())
}

fn characterise(args: &[String]) -> Result<()> {
    let c = common(args)?;
    let plan = Plan::load(&c.plan)?;
    match c.rest.iter().map(String::as_str).collect::<Vec<_>>().as_slice() {
        ["limit-deck", cell] => hfo::char::limit_deck(&c.build, &plan, cell),
        ["limit", cell] => {
            let max_capacitance = hfo::char::limit(&c.build, &Template::load(&c.template)?, &plan, cell)?;
            println!("{cell}: max_capacitance {max_capacitance} pF at {}", hfo::char::LIMIT_CORNER);
            Ok(())
        }
        ["deck", cell, corner] => hfo::char::grid_deck(&c.build, &plan, cell, corner),
        ["summary"] => {
            for line in hfo::char::summary(&c.build, &plan)? {
                println!("{line}");
            }
            Ok(())
        }
        ["reduce", cell, corner] => {
            let tables = hfo::char::reduce_grid(&c.build, &plan, cell, corner)?;
            println!("{cell} at {corner}: {} by {} tables", tables.slew_index_ns.len(), tables.load_index_pf.len());
            Ok(())
        }
        _ => bail!("usage: hfo char limit-deck CELL | limit CELL | deck CELL CORNER | reduce CELL CORNER | summary"),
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
