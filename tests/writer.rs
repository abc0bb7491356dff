use hfo::geom::{CellLayout, Layer, Rect};
use hfo::template::Template;
use std::path::Path;

fn template() -> Template {
    Template::load(Path::new("tech/sg13g2_template.toml")).unwrap()
}

fn small_cell() -> CellLayout {
    let mut cell = CellLayout { name: "probe".into(), width: 480, height: 3780, ..Default::default() };
    cell.add(Layer::Boundary, Rect::new(0, 0, 480, 3780));
    cell.add_net(Layer::Metal1, Rect::new(0, -220, 480, 220), "VSS");
    cell
}

#[test]
fn gds_carries_fixed_dates() {
    let library = hfo::writer::gds::library(&template(), &small_cell()).unwrap();
    assert_eq!(library.dates.modified.year, 70);
    assert_eq!(library.structs[0].dates.accessed.year, 70);
}

#[test]
fn rebuilt_gds_is_byte_identical() {
    let folder = tempfile::tempdir().unwrap();
    let (first, second) = (folder.path().join("first.gds"), folder.path().join("second.gds"));
    hfo::writer::gds::write(&template(), &small_cell(), &first).unwrap();
    std::thread::sleep(std::time::Duration::from_millis(1100));
    hfo::writer::gds::write(&template(), &small_cell(), &second).unwrap();
    assert_eq!(std::fs::read(&first).unwrap(), std::fs::read(&second).unwrap());
}

#[test]
fn failed_write_leaves_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let target = folder.path().join("view.lef");
    let result = hfo::writer::write_atomically(&target, |temporary| {
        std::fs::write(temporary, "half")?;
        anyhow::bail!("stopped half way")
    });
    assert!(result.is_err());
    assert_eq!(std::fs::read_dir(folder.path()).unwrap().count(), 0);
}

#[test]
fn unchanged_file_keeps_its_date() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("view.txt");
    hfo::writer::write_text(&path, "same\n").unwrap();
    let before = std::fs::metadata(&path).unwrap().modified().unwrap();
    std::thread::sleep(std::time::Duration::from_millis(20));
    hfo::writer::write_text(&path, "same\n").unwrap();
    assert_eq!(std::fs::metadata(&path).unwrap().modified().unwrap(), before);
    hfo::writer::write_text(&path, "changed\n").unwrap();
    assert_eq!(std::fs::read_to_string(&path).unwrap(), "changed\n");
    assert_eq!(std::fs::read_dir(folder.path()).unwrap().count(), 1);
}

#[test]
fn another_run_keeps_its_own_temporary_file() {
    let folder = tempfile::tempdir().unwrap();
    let target = folder.path().join("view.gds");
    let other = folder.path().join(".view.gds.partial");
    std::fs::write(&other, "another run, half way").unwrap();
    hfo::writer::write_atomically(&target, |temporary| {
        assert_ne!(temporary, other.as_path());
        assert!(temporary.to_string_lossy().contains(&std::process::id().to_string()), "{}", temporary.display());
        Ok(std::fs::write(temporary, "whole")?)
    })
    .unwrap();
    assert_eq!(std::fs::read_to_string(&target).unwrap(), "whole");
    assert_eq!(std::fs::read_to_string(&other).unwrap(), "another run, half way");
}
