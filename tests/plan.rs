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
