use hfo::cdl::load_cell;
use hfo::enumerate::{compare, enumerate, holds_two_tracks};
use hfo::template::Template;
use std::path::Path;
use std::process::Command;

fn template() -> Template {
    Template::load(Path::new("tech/sg13g2_template.toml")).unwrap()
}

#[test]
fn inv_3_is_five_sites() {
    let cell = load_cell(Path::new("cells/hfo_inv_3.cdl"), "hfo_inv_3").unwrap();
    let outcome = enumerate(&template(), &cell).unwrap();
    assert_eq!(outcome.columns, 3);
    assert_eq!(outcome.assignments, 8 * 8 * 16);
    assert_eq!(outcome.width_sites, 5);
    assert!(compare(&outcome, "hfo_inv_3", 5).is_ok());
}

#[test]
fn disagreement_in_either_direction_fails() {
    let cell = load_cell(Path::new("cells/hfo_inv_3.cdl"), "hfo_inv_3").unwrap();
    let outcome = enumerate(&template(), &cell).unwrap();
    assert!(compare(&outcome, "hfo_inv_3", 4).unwrap_err().to_string().contains("disagree"));
    assert!(compare(&outcome, "hfo_inv_3", 6).unwrap_err().to_string().contains("disagree"));
}

#[test]
fn one_site_answer_is_reported() {
    let output = Command::new(env!("CARGO_BIN_EXE_hfo"))
        .args(["enumerate", "hfo_inv_3", "--template", "tech/sg13g2_template.toml", "--solution", "tests/cases/enumerate/hfo_inv_3_one_site.json"])
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("disagree"));
}

#[test]
fn missing_answer_fails() {
    let output = Command::new(env!("CARGO_BIN_EXE_hfo"))
        .args(["enumerate", "hfo_inv_3", "--template", "tech/sg13g2_template.toml", "--solution", "tests/cases/enumerate/absent.json"])
        .output()
        .unwrap();
    assert!(!output.status.success());
}

#[test]
fn bar_just_long_enough_for_two_tracks() {
    // from x = 90 with a 145 nm via reach, the worst phase's second track sits at 1020 nm
    let t = template();
    assert!(holds_two_tracks(&t, 90, 1165, 145));
    assert!(!holds_two_tracks(&t, 90, 1160, 145));
}
