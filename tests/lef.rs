use std::path::{Path, PathBuf};
use std::process::Command;

use lef21::{LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefShape};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

type Bounds = [LefDecimal; 4];

fn rectangle(path: &Path, geometry: &LefGeometry) -> Result<Bounds, String> {
    match geometry {
        LefGeometry::Shape(LefShape::Rect(first, second)) => Ok([first.x.min(second.x), first.y.min(second.y), first.x.max(second.x), first.y.max(second.y)]),
        other => Err(format!("{}: {other:?} is not a rectangle, so its overlap is not judged", path.display())),
    }
}

fn rectangles<'a>(path: &Path, layers: impl Iterator<Item = &'a LefLayerGeometries>) -> Result<Vec<(String, Bounds)>, String> {
    let mut found = Vec::new();
    for layer in layers {
        for geometry in &layer.geometries {
            found.push((layer.layer_name.clone(), rectangle(path, geometry)?));
        }
    }
    Ok(found)
}

/// Every OBS rectangle of a macro that overlaps a pin shape of the same macro on the same layer
/// with a positive area, one line each.
fn blocked_pins(path: &Path) -> Result<Vec<String>, String> {
    let library = LefLibrary::open(path).map_err(|error| format!("{}: {error}", path.display()))?;
    if library.macros.is_empty() {
        return Err(format!("{}: holds no MACRO", path.display()));
    }
    let mut found = Vec::new();
    for cell in &library.macros {
        let obstructions = rectangles(path, cell.obs.iter())?;
        for pin in &cell.pins {
            for (layer, shape) in rectangles(path, pin.ports.iter().flat_map(|port| port.layers.iter()))? {
                for (other, obstruction) in &obstructions {
                    let overlaps = shape[2].min(obstruction[2]) > shape[0].max(obstruction[0]) && shape[3].min(obstruction[3]) > shape[1].max(obstruction[1]);
                    if *other == layer && overlaps {
                        found.push(format!("{}: OBS {layer} {obstruction:?} overlaps pin {} at {shape:?}", cell.name, pin.name));
                    }
                }
            }
        }
    }
    Ok(found)
}

fn case(name: &str) -> Result<Vec<String>, String> {
    blocked_pins(&root().join("tests/cases/lef").join(format!("{name}.lef")))
}

#[test]
fn touching_edges_and_other_layers_leave_a_pin_clear() {
    assert_eq!(case("clear"), Ok(Vec::new()));
}

#[test]
fn an_overlap_of_one_nanometre_on_any_side_is_found() {
    for side in ["right", "left", "above", "below"] {
        let found = case(&format!("overlap_{side}")).unwrap();
        assert_eq!(found.len(), 1, "{side}: {found:?}");
        assert!(found[0].starts_with(&format!("overlap_{side}: OBS li1 ")) && found[0].contains("overlaps pin A"), "{found:?}");
    }
}

#[test]
fn a_missing_garbled_or_unjudged_lef_fails() {
    for name in ["garbled", "no_macro", "polygon", "absent"] {
        let error = case(name).unwrap_err();
        assert!(error.contains(&format!("tests/cases/lef/{name}.lef")), "{name}: {error}");
    }
}

// the LEFs as written, read back with lef21
#[test]
fn no_obstruction_of_a_cell_overlaps_its_own_pins() {
    assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the kit for this test");
    let out = root().join("target").join("lef-tests");
    let _ = std::fs::remove_dir_all(&out);
    let result = Command::new(env!("CARGO_BIN_EXE_lifta")).current_dir(root()).args(["build", "hv", "--out"]).arg(&out).output().expect("lifta runs");
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));

    let mut cells: Vec<String> = std::fs::read_dir(root().join("cells"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "stick"))
        .map(|path| path.file_stem().unwrap().to_string_lossy().into_owned())
        .collect();
    cells.sort();
    assert!(cells.len() >= 9, "{cells:?}");
    let mut found = Vec::new();
    for cell in &cells {
        let path = out.join(format!("hv/lef/lifta_hv__{cell}.lef"));
        found.extend(blocked_pins(&path).unwrap_or_else(|error| panic!("{error}")));
    }
    assert!(found.is_empty(), "{} overlaps, first {}", found.len(), found[0]);
}
