use anyhow::{bail, Context, Result};
use hfo::decode::{decode, Solution};
use hfo::model::{emit, ModelMeta};
use hfo::plan::Plan;
use hfo::tech::Template;
use std::path::{Path, PathBuf};

const USAGE: &str = "usage: hfo template [options] | hfo model CELL | hfo draw CELL | hfo enumerate CELL [--solution FILE] | hfo pins CELL | hfo cells | hfo report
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

/// The kit's own files, each replaced by the one given on the command line if any.
fn kit_files(options: &TemplateOptions) -> Result<hfo::template::KitFiles> {
    let mut files = match (
        &options.lef,
        &options.gds,
        &options.lyp,
        &options.rules,
        &options.tracks,
    ) {
        (Some(lef), Some(gds), Some(lyp), Some(rules), Some(tracks)) => hfo::template::KitFiles {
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
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join(format!("{cell}.txt")), &emitted.text)?;
    std::fs::write(folder.join(format!("{cell}.meta.json")), serde_json::to_string_pretty(&emitted.meta)?)?;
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

fn draw(args: &[String]) -> Result<()> {
    let c = common(args)?;
    let cell = one_cell(&c)?;
    let template = Template::load(&c.template)?;
    planned_cell(&c, &template, &cell)?;
    let meta_path = c.build.join("models").join(format!("{cell}.meta.json"));
    let meta: ModelMeta = serde_json::from_str(&std::fs::read_to_string(&meta_path).with_context(|| format!("cannot read {}", meta_path.display()))?)?;
    let solution = Solution::load(&c.build.join("solutions").join(format!("{cell}.json")))?;
    let placement = decode(&meta, &solution)?;
    let layout = hfo::draw::layout(&template, &meta, &placement)?;
    hfo::draw::write_gds(&template, &layout, &c.build.join("gds").join(format!("{cell}.gds")))?;

    let subckt = hfo::cdl::load_cell(&Path::new("cells").join(format!("{cell}.cdl")), &cell)?;
    let lef = hfo::lefout::abstract_of(&template, &layout, &subckt.ports, &meta.input);
    hfo::lefout::write_lef(&lef, &c.build.join("lef").join(format!("{cell}.lef")))?;

    let (gap, rule) = hfo::draw::poly_gap(&layout, &meta);
    let area = layout.width as f64 * layout.height as f64 / 1e6;
    let report = format!(
        "cell = \"{cell}\"\nwidth_sites = {}\nwidth_bound = {}\narea_um2 = {area:.4}\nsmallest_poly_gap_nm = {gap}\npoly_gap_rule = \"{rule}\"\n",
        placement.width_sites, placement.width_bound
    );
    let folder = c.build.join("reports");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join(format!("{cell}.toml")), &report)?;
    println!("{cell}: {} sites (bound {}), {area:.4} um2, smallest poly gap {gap} nm held by {rule}", placement.width_sites, placement.width_bound);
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
    for line in hfo::pins::check(&template, &c.build.join("lef").join(format!("{cell}.lef")), &cell)? {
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

#[derive(serde::Deserialize)]
struct CellReport {
    cell: String,
    width_sites: i64,
    width_bound: i64,
    area_um2: f64,
    smallest_poly_gap_nm: i64,
    poly_gap_rule: String,
}

fn report(args: &[String]) -> Result<()> {
    let c = common(args)?;
    let mut above = Vec::new();
    println!("{:<14} {:>6} {:>6} {:>9} {:>9}  rule", "cell", "sites", "bound", "um2", "poly gap");
    for cell in Plan::load(&c.plan)?.drawn() {
        let path = c.build.join("reports").join(format!("{}.toml", cell.name));
        let text = std::fs::read_to_string(&path).with_context(|| format!("{} has no drawing report {}", cell.name, path.display()))?;
        let r: CellReport = toml::from_str(&text).with_context(|| format!("{} is garbled", path.display()))?;
        println!("{:<14} {:>6} {:>6} {:>9.4} {:>9}  {}", r.cell, r.width_sites, r.width_bound, r.area_um2, r.smallest_poly_gap_nm, r.poly_gap_rule);
        if r.width_sites > r.width_bound + 1 {
            above.push(format!("{} ({} sites, bound {})", r.cell, r.width_sites, r.width_bound));
        }
    }
    println!("cells more than one site above their proven bound: {}", if above.is_empty() { "none".to_string() } else { above.join(", ") });
    Ok(())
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
        Some("report") => report(rest),
        _ => Err(anyhow::anyhow!("{USAGE}")),
    };
    if let Err(error) = result {
        eprintln!("hfo: {error:#}");
        std::process::exit(1);
    }
}
