mod common;

use common::{hand_placed_inv_3, inv_3, template};
use hfo::geom::Rect;
use hfo::output_area::{cell_shapes, kit_drive, net_area, read_library, row, subcircuit, table, CellShapes, NetArea, Polygon};
use std::path::{Path, PathBuf};

/// hfo_inv_3 placed by hand as in the antenna test, written to GDS in a scratch folder.
fn inv_3_gds(folder: &Path) -> PathBuf {
    let t = template();
    let (layout, _) = hand_placed_inv_3(&t);
    let path = folder.join("hfo_inv_3.gds");
    hfo::writer::gds::write(&t, &layout, &path).unwrap();
    path
}

#[test]
fn inv_3_drain_matches_a_hand_calculation() {
    let folder = tempfile::tempdir().unwrap();
    let shapes = cell_shapes(&read_library(&inv_3_gds(folder.path())).unwrap(), "hfo_inv_3", &template().layers).unwrap();
    let inv_3 = row(&shapes, &inv_3(), 3).unwrap();

    // one shared gap of 0.38 um and one end of 0.34 um in both rows
    assert_eq!(inv_3.output, "Y");
    assert_eq!(inv_3.area.drain, (1120 + 740) * (380 + 340));
    assert_eq!(inv_3.area.drain, 1_339_200);
    let line = &table(&[inv_3])[1];
    assert!(line.contains(" 1.3392     0.4464 "), "{line}");
}

#[test]
fn kit_inv_2_drain_matches_a_hand_calculation() {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit this test reads");
    let stdcell = Path::new(&pdk_root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell");
    let library = read_library(&stdcell.join("gds/sg13g2_stdcell.gds")).unwrap();
    let shapes = cell_shapes(&library, "sg13g2_inv_2", &template().layers).unwrap();
    let cdl = std::fs::read_to_string(stdcell.join("cdl/sg13g2_stdcell.cdl")).unwrap();
    let inv_2 = row(&shapes, &subcircuit(&cdl, "sg13g2_inv_2").unwrap(), kit_drive("sg13g2_inv_2").unwrap()).unwrap();

    // two fingers of 1.12 and 0.74 um share one drain of 0.38 um
    assert_eq!(inv_2.output, "Y");
    assert_eq!(inv_2.area.drain, (1120 + 740) * 380);
}

/// An L of Metal1 under the label Y, a strap touching it, a strap apart from it, and two
/// Activ regions split by a stripe, one contacted from the L and one from the strap apart.
fn l_shaped() -> CellShapes {
    let l = Polygon { points: vec![(0, 0), (1000, 0), (1000, 200), (200, 200), (200, 800), (0, 800)] };
    CellShapes {
        name: "l_shaped".into(),
        activ: vec![Polygon::rect(Rect::new(-100, 300, 1100, 700))],
        poly: vec![Polygon::rect(Rect::new(400, 200, 530, 800))],
        cont: vec![Polygon::rect(Rect::new(20, 400, 180, 560)), Polygon::rect(Rect::new(800, 400, 960, 560))],
        metal1: vec![l, Polygon::rect(Rect::new(1000, 0, 1200, 100)), Polygon::rect(Rect::new(750, 350, 1010, 610))],
        labels: vec![("Y".into(), 100, 100)],
    }
}

#[test]
fn touching_metal_counts_and_apart_metal_does_not() {
    let area = net_area(&l_shaped(), "Y").unwrap();
    assert_eq!(area.metal1, 1000 * 200 + 200 * 600 + 200 * 100);
    // Activ left of the stripe only
    assert_eq!(area.drain, 500 * 400);
}

#[test]
fn label_on_the_metal_edge_counts_and_one_past_fails() {
    let mut cell = l_shaped();
    cell.labels = vec![("Y".into(), 1200, 50)];
    assert_eq!(net_area(&cell, "Y").unwrap(), net_area(&l_shaped(), "Y").unwrap());
    cell.labels = vec![("Y".into(), 1201, 50)];
    let error = net_area(&cell, "Y").unwrap_err();
    assert!(format!("{error:#}").contains("on no Metal1"), "{error:#}");
}

#[test]
fn two_labels_join_their_metal() {
    let mut cell = l_shaped();
    cell.labels.push(("Y".into(), 880, 480));
    let both = net_area(&cell, "Y").unwrap();
    let l_alone = net_area(&l_shaped(), "Y").unwrap();
    assert_eq!(both, NetArea { drain: l_alone.drain + 570 * 400, metal1: l_alone.metal1 + 260 * 260 });
}

#[test]
fn missing_inputs_fail() {
    assert!(net_area(&l_shaped(), "X").unwrap_err().to_string().contains("no Metal1 label X"));

    let folder = tempfile::tempdir().unwrap();
    let path = inv_3_gds(folder.path());
    let library = read_library(&path).unwrap();
    assert!(cell_shapes(&library, "sg13g2_inv_2", &template().layers).is_err());

    let garbled = folder.path().join("garbled.gds");
    let mut bytes = std::fs::read(&path).unwrap();
    bytes.truncate(bytes.len() / 2);
    std::fs::write(&garbled, bytes).unwrap();
    assert!(read_library(&garbled).is_err());
    assert!(read_library(&folder.path().join("absent.gds")).is_err());

    assert!(subcircuit(common::INV_3_CDL, "hfo_inv_6").is_err());
    assert!(subcircuit(".SUBCKT hfo_inv_3 Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=2.22u l=130.00n\n", "hfo_inv_3").is_err());
    assert!(kit_drive("sg13g2_inv").is_err());
    assert!(kit_drive("sg13g2_inv_0").is_err());
    assert_eq!(kit_drive("sg13g2_buf_16").unwrap(), 16);
}
