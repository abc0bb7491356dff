use hfo::plan::Plan;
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
        format!("[[cell]]\nname = \"{name}\"\nfamily = \"inv\"\ndrive = 3\nfunction = \"Y = !A\"\nfootprint = \"inv\"\nneighbours = []\npurpose = \"\"\n{drawn}\n")
    };
    std::fs::write(&path, cell("hfo_a", "drawn=true") + &cell("hfo_b", "drawn = false") + &cell("hfo_c", "drawn =  true")).unwrap();
    let plan = Plan::load(&path).unwrap();
    let drawn: Vec<&str> = plan.drawn().map(|cell| cell.name.as_str()).collect();
    assert_eq!(drawn, ["hfo_a", "hfo_c"]);
}
