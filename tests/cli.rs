use std::path::Path;
use std::process::Command;

fn hfo(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_hfo")).args(args).output().unwrap()
}

#[test]
fn help_exits_zero_and_an_unknown_command_does_not() {
    let help = hfo(&["--help"]);
    assert!(help.status.success());
    assert!(String::from_utf8_lossy(&help.stdout).contains("usage: hfo"));
    assert!(hfo(&["help"]).status.success());
    let unknown = hfo(&["nokit"]);
    assert!(!unknown.status.success());
    assert!(String::from_utf8_lossy(&unknown.stderr).contains("unknown command nokit"));
    assert!(!hfo(&[]).status.success());
}

/// The refused command's message, which must name the subcommand and the fault.
fn refused(args: &[&str], fault: &str) {
    let output = hfo(args);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{args:?} passed");
    assert!(message.contains(&format!("hfo: {}: {fault}", args[0])), "{args:?}: {message}");
}

#[test]
fn an_unknown_option_fails() {
    refused(&["report", "--nokit", "x"], "unknown option --nokit; it takes --plan, --build");
    refused(&["enumerate", "hfo_inv_3", "--plan", "cells/plan.toml"], "unknown option --plan");
    refused(&["template", "--lyp", "nokit.lyp"], "unknown option --lyp");
    refused(&["verilog", "--check=yes"], "unknown option --check=yes");
}

#[test]
fn a_missing_value_fails() {
    refused(&["liberty", "typ_1p20V_25C", "--build"], "--build needs a value");
    refused(&["outputs", "--kit-gds", "--kit-cdl", "nokit.cdl"], "--kit-gds needs a value");
    refused(&["corners", "--limits"], "--limits needs a value");
}

#[test]
fn a_repeated_option_fails() {
    refused(&["cells", "--plan", "cells/plan.toml", "--plan", "cells/plan.toml"], "--plan is given twice");
    refused(&["verilog", "--check", "--check"], "--check is given twice");
    refused(&["energy-check", "--bench", "a.log", "--bench", "b.log"], "--bench is given twice");
}

#[test]
fn a_word_where_none_is_taken_fails() {
    refused(&["cells", "hfo_inv_3"], "hfo_inv_3 is more than it takes; it takes no word besides its options");
    refused(&["template", "nokit"], "nokit is more than it takes");
    refused(&["model", "hfo_inv_3", "hfo_invhs_4"], "hfo_invhs_4 is more than it takes; it takes one word");
    refused(&["draw"], "no word given, but it takes one word");
}

/// A build folder holding hfo_inv_3's model with another cell's answer under its name.
fn build_with_answer(answer_of: &str) -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    for sub in ["models", "solutions"] {
        std::fs::create_dir_all(folder.path().join(sub)).unwrap();
    }
    for file in ["hfo_inv_3.txt", "hfo_inv_3.meta.json"] {
        std::fs::copy(Path::new("build/models").join(file), folder.path().join("models").join(file)).unwrap();
    }
    std::fs::copy(Path::new("build/solutions").join(format!("{answer_of}.json")), folder.path().join("solutions/hfo_inv_3.json")).unwrap();
    folder
}

#[test]
fn draw_refuses_the_answer_of_another_model() {
    // needs the models and answers that `make` builds
    let folder = build_with_answer("hfo_invhs_4");
    let output = hfo(&["draw", "hfo_inv_3", "--build", folder.path().to_str().unwrap()]);
    assert!(!output.status.success());
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(message.contains("answers a model with sha256"), "{message}");
    assert!(!folder.path().join("gds/hfo_inv_3.gds").exists());

    let folder = build_with_answer("hfo_inv_3");
    let output = hfo(&["draw", "hfo_inv_3", "--build", folder.path().to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
}

#[test]
fn draw_refuses_an_answer_with_a_value_missing() {
    let folder = build_with_answer("hfo_inv_3");
    let path = folder.path().join("solutions/hfo_inv_3.json");
    let mut answer: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
    answer["values"].as_object_mut().unwrap().remove("pin_out_0_0");
    let first = answer["values"].as_object().unwrap().keys().next().unwrap().clone();
    answer["values"].as_object_mut().unwrap().remove(&first);
    std::fs::write(&path, answer.to_string()).unwrap();
    let output = hfo(&["draw", "hfo_inv_3", "--build", folder.path().to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("values"));
}

#[test]
fn garbled_model_metadata_names_its_file() {
    let folder = build_with_answer("hfo_inv_3");
    std::fs::write(folder.path().join("models/hfo_inv_3.meta.json"), "{ \"cell\": ").unwrap();
    let output = hfo(&["draw", "hfo_inv_3", "--build", folder.path().to_str().unwrap()]);
    assert!(!output.status.success());
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(message.contains("hfo_inv_3.meta.json") && message.contains("not the metadata of a model"), "{message}");
}
