use hfo::plan::Plan;
use hfo::template::Template;
use std::path::Path;

#[test]
fn signoff_signs_off_exactly_the_drawn_cells() {
    let plan = Plan::load(Path::new("cells/plan.toml")).unwrap();
    let drawn: Vec<String> = plan.drawn().map(|cell| cell.name.clone()).collect();
    let text = std::fs::read_to_string("signoff/hfo.toml").unwrap();
    let configuration: toml::Value = toml::from_str(&text).unwrap();
    let listed: Vec<String> = configuration["library"]["cells"].as_array().unwrap().iter().map(|cell| cell.as_str().unwrap().to_string()).collect();
    let mut sorted_drawn = drawn.clone();
    let mut sorted_listed = listed.clone();
    sorted_drawn.sort();
    sorted_listed.sort();
    assert_eq!(sorted_listed, sorted_drawn, "signoff/hfo.toml lists {listed:?}, the plan draws {drawn:?}");
}

#[test]
fn drawn_flag_is_read_however_it_is_spaced() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("plan.toml");
    let cell = |name: &str, drawn: &str| {
        format!("[[cell]]\nname = \"{name}\"\nfamily = \"inv\"\ndrive = 3\nfunction = \"Y = !A\"\nneighbours = []\npurpose = \"\"\n{drawn}\n")
    };
    std::fs::write(&path, cell("hfo_a", "drawn=true") + &cell("hfo_b", "drawn = false") + &cell("hfo_c", "drawn =  true")).unwrap();
    let plan = Plan::load(&path).unwrap();
    let drawn: Vec<&str> = plan.drawn().map(|cell| cell.name.as_str()).collect();
    assert_eq!(drawn, ["hfo_a", "hfo_c"]);
}

fn plan_of(text: &str) -> anyhow::Result<Plan> {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("plan.toml");
    std::fs::write(&path, text).unwrap();
    Plan::load(&path)
}

fn cell(family: &str, footprint: Option<&str>, neighbours: &str) -> String {
    let footprint = footprint.map(|name| format!("footprint = \"{name}\"\n")).unwrap_or_default();
    format!("[[cell]]\nname = \"hfo_x_3\"\nfamily = \"{family}\"\ndrive = 3\nfunction = \"Y = !A\"\n{footprint}neighbours = [{neighbours}]\npurpose = \"\"\ndrawn = true\n")
}

#[test]
fn plain_drives_state_no_footprint_and_the_others_do() {
    assert!(plan_of(&cell("inv", None, "")).is_ok());
    assert!(plan_of(&cell("clkinv", Some("clkinv"), "")).is_ok());
    let error = format!("{:#}", plan_of(&cell("inv", Some("inv"), "")).unwrap_err());
    assert!(error.contains("hfo_x_3") && error.contains("platform's Liberty"), "{error}");
    let error = format!("{:#}", plan_of(&cell("invhs", None, "")).unwrap_err());
    assert!(error.contains("needs a footprint"), "{error}");
    assert!(plan_of(&cell("inv", None, "").replace("drawn = true", "drawn = true\nfootprints = \"IN\"")).is_err());
}

fn committed_template() -> Template {
    Template::load(std::path::Path::new("tech/sg13g2_template.toml")).unwrap()
}

#[test]
fn a_plain_drive_takes_its_neighbours_footprint() {
    let template = committed_template();
    let plan = plan_of(&cell("inv", None, "\"sg13g2_inv_2\", \"sg13g2_inv_4\"")).unwrap();
    assert_eq!(plan.cell[0].footprint(&template).unwrap(), "IN");
    let plan = plan_of(&cell("clkinv", Some("clkinv"), "\"sg13g2_inv_2\", \"sg13g2_inv_4\"")).unwrap();
    assert_eq!(plan.cell[0].footprint(&template).unwrap(), "clkinv");

    // neighbours of two footprints, in both orders, and a neighbour the kit does not ship
    for neighbours in ["\"sg13g2_inv_2\", \"sg13g2_buf_4\"", "\"sg13g2_buf_4\", \"sg13g2_inv_2\""] {
        let plan = plan_of(&cell("inv", None, neighbours)).unwrap();
        let error = format!("{:#}", plan.cell[0].footprint(&template).unwrap_err());
        assert!(error.contains("disagree"), "{error}");
    }
    let plan = plan_of(&cell("inv", None, "\"sg13g2_inv_3\"")).unwrap();
    assert!(plan.cell[0].footprint(&template).is_err());
    let plan = plan_of(&cell("inv", None, "")).unwrap();
    assert!(plan.cell[0].footprint(&template).is_err());
}

#[test]
fn the_drive_bound_is_the_kits_figure_per_unit_of_drive() {
    let mut template = committed_template();
    let plan = plan_of(&cell("inv", None, "\"sg13g2_inv_2\", \"sg13g2_inv_4\"")).unwrap();
    assert!((plan.cell[0].drive_max_capacitance(&template).unwrap() - 0.9).abs() < 1e-12);

    // the neighbour with less per unit of drive sets it, whichever comes first
    template.kit_drives.iter_mut().find(|drive| drive.name == "sg13g2_inv_4").unwrap().max_capacitance_pf = 1.0;
    for neighbours in ["\"sg13g2_inv_2\", \"sg13g2_inv_4\"", "\"sg13g2_inv_4\", \"sg13g2_inv_2\""] {
        let plan = plan_of(&cell("inv", None, neighbours)).unwrap();
        assert!((plan.cell[0].drive_max_capacitance(&template).unwrap() - 0.75).abs() < 1e-12);
    }
}

fn inv_3(template: &Template, neighbours: &str) -> anyhow::Result<f64> {
    plan_of(&cell("inv", None, neighbours)).unwrap().cell[0].drive_max_capacitance(template)
}

fn set(template: &mut Template, name: &str, drive: u32, max_capacitance_pf: f64) {
    let kit_drive = template.kit_drives.iter_mut().find(|kit_drive| kit_drive.name == name).unwrap();
    kit_drive.drive = drive;
    kit_drive.max_capacitance_pf = max_capacitance_pf;
}

const BOTH_ORDERS: [&str; 2] = ["\"sg13g2_inv_2\", \"sg13g2_inv_4\"", "\"sg13g2_inv_4\", \"sg13g2_inv_2\""];

#[test]
fn the_drive_bound_refuses_a_figure_that_is_not_finite_or_a_drive_of_zero() {
    for figure in [f64::NAN, f64::INFINITY, 0.0, -0.6] {
        for (name, drive) in [("sg13g2_inv_2", 2), ("sg13g2_inv_4", 4)] {
            let mut template = committed_template();
            set(&mut template, name, drive, figure);
            for neighbours in BOTH_ORDERS {
                let error = format!("{:#}", inv_3(&template, neighbours).unwrap_err());
                assert!(error.contains(&format!("{name}, the neighbour of hfo_x_3, has drive {drive} and max_capacitance {figure} pF")), "{error}");
                assert!(error.contains("tech/sg13g2_template.toml"), "{error}");
            }
        }
    }
    let mut template = committed_template();
    set(&mut template, "sg13g2_inv_2", 0, 0.6);
    for neighbours in BOTH_ORDERS {
        let error = format!("{:#}", inv_3(&template, neighbours).unwrap_err());
        assert!(error.contains("sg13g2_inv_2, the neighbour of hfo_x_3, has drive 0"), "{error}");
    }
}

#[test]
fn the_drive_bound_refuses_neighbours_whose_figures_do_not_grow_with_the_drive() {
    // figures swapped, then drives swapped, then equal figures
    for (inv_2, inv_4) in [((2, 1.2), (4, 0.6)), ((4, 0.6), (2, 1.2)), ((2, 1.2), (4, 1.2))] {
        let mut template = committed_template();
        set(&mut template, "sg13g2_inv_2", inv_2.0, inv_2.1);
        set(&mut template, "sg13g2_inv_4", inv_4.0, inv_4.1);
        for neighbours in BOTH_ORDERS {
            let error = format!("{:#}", inv_3(&template, neighbours).unwrap_err());
            assert!(error.contains("the neighbours of hfo_x_3 do not grow with the drive"), "{error}");
        }
    }
    // just past equal, they grow
    let mut template = committed_template();
    set(&mut template, "sg13g2_inv_2", 2, 1.1999);
    for neighbours in BOTH_ORDERS {
        assert!((inv_3(&template, neighbours).unwrap() - 0.9).abs() < 1e-12);
    }

    // two neighbours of one drive
    let mut template = committed_template();
    set(&mut template, "sg13g2_inv_2", 4, 0.6);
    assert!(inv_3(&template, BOTH_ORDERS[0]).unwrap_err().to_string().contains("do not grow"));
}

#[test]
fn the_templates_bound_per_drive_caps_the_neighbours() {
    let mut template = committed_template();
    template.max_capacitance_per_drive_pf = 0.25;
    for neighbours in BOTH_ORDERS {
        assert!((inv_3(&template, neighbours).unwrap() - 0.75).abs() < 1e-12);
    }
    for bound in [f64::NAN, 0.0] {
        template.max_capacitance_per_drive_pf = bound;
        let error = format!("{:#}", inv_3(&template, BOTH_ORDERS[0]).unwrap_err());
        assert!(error.contains("tech/sg13g2_template.toml gives max_capacitance_per_drive_pf"), "{error}");
    }
}

#[test]
fn a_plain_footprint_comes_only_from_the_platforms_liberty() {
    let mut template = committed_template();
    let kit = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit");
    template.liberty = format!("{kit}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    let plan = plan_of(&cell("inv", None, BOTH_ORDERS[0])).unwrap();
    let error = format!("{:#}", plan.cell[0].footprint(&template).unwrap_err());
    let from = format!("tech/sg13g2_template.toml took its kit drives from {kit}/");
    for words in ["hfo_x_3", from.as_str(), "$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"] {
        assert!(error.contains(words), "{words:?} missing from: {error}");
    }
    // a clock or skewed cell states its own
    let plan = plan_of(&cell("clkinv", Some("clkinv"), BOTH_ORDERS[0])).unwrap();
    assert_eq!(plan.cell[0].footprint(&template).unwrap(), "clkinv");
}

#[test]
fn a_plain_footprint_is_neither_empty_nor_of_another_family() {
    let mut template = committed_template();
    for kit_drive in template.kit_drives.iter_mut().filter(|kit_drive| kit_drive.family == "inv") {
        kit_drive.footprint = String::new();
    }
    let plan = plan_of(&cell("inv", None, BOTH_ORDERS[0])).unwrap();
    let error = format!("{:#}", plan.cell[0].footprint(&template).unwrap_err());
    assert!(error.contains("the neighbours of hfo_x_3 have an empty footprint"), "{error}");

    // a buffer neighbour given the inverters' footprint, in both orders
    let mut template = committed_template();
    set(&mut template, "sg13g2_buf_4", 4, 1.2);
    template.kit_drives.iter_mut().find(|kit_drive| kit_drive.name == "sg13g2_buf_4").unwrap().footprint = "IN".to_string();
    for neighbours in ["\"sg13g2_inv_2\", \"sg13g2_buf_4\"", "\"sg13g2_buf_4\", \"sg13g2_inv_2\""] {
        let plan = plan_of(&cell("inv", None, neighbours)).unwrap();
        let error = format!("{:#}", plan.cell[0].footprint(&template).unwrap_err());
        assert!(error.contains("hfo_x_3 is of the inv family, but its neighbour sg13g2_buf_4 is of the buf family"), "{error}");
    }
}
