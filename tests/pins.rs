use hfo::pins::{check, tracks_per_phase, Bar};
use hfo::template::Template;
use std::path::Path;

fn template() -> Template {
    Template::load(Path::new("tech/sg13g2_template.toml")).unwrap()
}

fn bar(x0: i64, x1: i64, height: i64) -> Bar {
    Bar { x0, y0: 0, x1, y1: height }
}

#[test]
fn bar_just_long_enough_holds_two_tracks_everywhere() {
    // a 210 nm bar takes a via 145 nm in from each end; the worst phase's second track is at 1020 nm
    let t = template();
    assert_eq!(tracks_per_phase(&t, &[bar(90, 1165, 210)], 2400).unwrap().iter().min(), Some(&2));
    assert_eq!(tracks_per_phase(&t, &[bar(90, 1160, 210)], 2400).unwrap().iter().min(), Some(&1));
}

#[test]
fn thin_bar_holds_no_via() {
    let t = template();
    assert_eq!(tracks_per_phase(&t, &[bar(90, 2300, 205)], 2400).unwrap().iter().max(), Some(&0));
}

#[test]
fn pieces_count_in_either_order() {
    let t = template();
    let pieces = [bar(90, 700, 210), bar(700, 1165, 210)];
    let forward = tracks_per_phase(&t, &pieces, 2400).unwrap();
    let backward = tracks_per_phase(&t, &[pieces[1], pieces[0]], 2400).unwrap();
    assert_eq!(forward, backward);
    assert!(forward.iter().all(|&n| n >= 1));
}

fn ports(names: &[&str]) -> Vec<String> {
    names.iter().map(|name| name.to_string()).collect()
}

fn lef(a_right: &str) -> String {
    format!(
        "VERSION 5.8 ;\nMACRO probe\n  CLASS CORE ;\n  SIZE 2.4 BY 3.78 ;\n  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n    ANTENNAGATEAREA 0.7254 LAYER Metal1 ;\n    PORT\n      LAYER Metal1 ;\n        RECT 0.09 1.5 {a_right} 1.71 ;\n    END\n  END A\n  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n      LAYER Metal1 ;\n        RECT 0 3.56 2.4 4 ;\n    END\n  END VDD\nEND probe\nEND LIBRARY\n"
    )
}

#[test]
fn abstract_just_past_the_limit_fails() {
    let t = template();
    let folder = tempfile::tempdir().unwrap();
    let good = folder.path().join("good.lef");
    let short = folder.path().join("short.lef");
    std::fs::write(&good, lef("1.165")).unwrap();
    std::fs::write(&short, lef("1.16")).unwrap();
    let schematic = ports(&["A", "VDD"]);
    assert!(check(&t, &good, "probe", &schematic).is_ok());
    assert!(check(&t, &short, "probe", &schematic).unwrap_err().to_string().contains("fewer than two"));
}

#[test]
fn missing_or_garbled_abstract_fails() {
    let t = template();
    let folder = tempfile::tempdir().unwrap();
    let schematic = ports(&["A", "VDD"]);
    let absent = check(&t, &folder.path().join("absent.lef"), "probe", &schematic).unwrap_err().to_string();
    assert!(absent.contains("absent.lef") && absent.contains("no such file"), "{absent}");
    let garbled = folder.path().join("garbled.lef");
    std::fs::write(&garbled, "MACRO probe ;\n  SIZE two BY 3.78 ;\n").unwrap();
    let message = check(&t, &garbled, "probe", &schematic).unwrap_err().to_string();
    assert!(message.contains("garbled.lef") && !message.contains('{'), "{message}");
    let good = folder.path().join("good.lef");
    std::fs::write(&good, lef("1.165")).unwrap();
    assert!(check(&t, &good, "other", &schematic).is_err());
}

#[test]
fn every_signal_port_of_the_schematic_needs_a_pin() {
    let t = template();
    let folder = tempfile::tempdir().unwrap();
    let good = folder.path().join("good.lef");
    std::fs::write(&good, lef("1.165")).unwrap();

    // a schematic port Y with no pin, and a pin A that the schematic lacks
    let missing = check(&t, &good, "probe", &ports(&["Y", "A", "VDD"])).unwrap_err().to_string();
    assert!(missing.contains("no pin Y"), "{missing}");
    let stray = check(&t, &good, "probe", &ports(&["Y", "VDD"])).unwrap_err().to_string();
    assert!(stray.contains("pin A"), "{stray}");

    // a schematic with supplies only has nothing to check
    assert!(check(&t, &good, "probe", &ports(&["VDD"])).is_err());
}
