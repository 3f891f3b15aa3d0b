use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

use lifta::build;
use lifta::geom::{CellClass, CellLayout, Layer, Rect};
use lifta::rules::RuleTable;
use lifta::stick::Stick;
use lifta::template::Template;

const BANDS: [Layer; 5] = [Layer::Nwell, Layer::Hvi, Layer::Hvntm, Layer::Nsdm, Layer::Psdm];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn template() -> Template {
    Template::load(&root().join("templates/hv.toml")).unwrap()
}

fn layouts() -> Vec<CellLayout> {
    assert!(std::env::var_os("PDK_ROOT").is_some_and(|root| !root.is_empty()), "PDK_ROOT must name the kit for this test");
    let template = template();
    let rules = RuleTable::for_template(&template).unwrap();
    let critical = build::critical_costs(&template, &rules, &build::load_caps(&template).unwrap());
    build::stick_paths(&root().join("cells"), &template, &[])
        .unwrap()
        .iter()
        .map(|path| {
            let stick = Stick::load(path).unwrap();
            let outcome = build::build_cell(&stick, &template, &rules, &critical).unwrap();
            outcome.layout.unwrap_or_else(|| panic!("{} routes", path.display()))
        })
        .collect()
}

// each band with its right end taken from the cell's right side, so cells of any width compare
fn bands(layout: &CellLayout) -> BTreeSet<(Layer, i64, i64, i64, i64)> {
    layout
        .shapes
        .iter()
        .filter(|shape| BANDS.contains(&shape.layer))
        .map(|shape| (shape.layer, shape.rect.x0, shape.rect.x1 - layout.width, shape.rect.y0, shape.rect.y1))
        .collect()
}

fn rails(layout: &CellLayout) -> BTreeSet<(Layer, Rect, String)> {
    layout
        .shapes
        .iter()
        .filter(|shape| matches!(shape.layer, Layer::Met1 | Layer::Li1) && shape.rect.x0 == 0 && shape.rect.x1 == layout.width)
        .map(|shape| (shape.layer, Rect::new(0, shape.rect.y0, 1, shape.rect.y1), shape.net.clone().unwrap_or_default()))
        .collect()
}

fn stick(text: &str) -> Stick {
    Stick::parse(Path::new("fill.stick"), text).unwrap()
}

fn spacer(sites: &str) -> Stick {
    stick(&format!("name = \"fill\"\nclass = \"spacer\"\nsites = {sites}\n\n[rows]\np = \".\"\nn = \".\"\n"))
}

#[test]
fn fills_are_whole_sites_wide_with_the_bands_and_rails_of_every_other_cell() {
    let layouts = layouts();
    let (fills, others): (Vec<&CellLayout>, Vec<&CellLayout>) =
        layouts.iter().partition(|layout| layout.class == CellClass::Spacer);
    let names: Vec<&str> = fills.iter().map(|layout| layout.name.as_str()).collect();
    assert_eq!(names, ["lifta_hv__fill_1", "lifta_hv__fill_2"]);
    assert_eq!(fills[0].width, 480);
    assert_eq!(fills[1].width, 960);
    assert!(others.len() >= 7, "{}", others.len());

    for fill in &fills {
        assert_eq!(fill.height, 4070);
        assert!(fill.devices.is_empty());
        assert_eq!(fill.ports, ["VGND", "VNB", "VPB", "VPWR"]);
        let pins: Vec<&str> = fill.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(pins, ["VGND", "VNB", "VPB", "VPWR"]);
        for layer in [Layer::Diff, Layer::Tap, Layer::Poly, Layer::Licon, Layer::Npc] {
            assert_eq!(fill.shapes_on(layer).count(), 0, "{} has {layer}", fill.name);
        }
        for other in &others {
            assert_eq!(bands(fill), bands(other), "{} against {}", fill.name, other.name);
            assert!(rails(fill).is_subset(&rails(other)), "{} against {}", fill.name, other.name);
        }

        // met1 and li1 hold the two rails alone, with an mcon for each site on each
        assert_eq!(rails(fill).len(), 4);
        let metal = fill.shapes_on(Layer::Met1).chain(fill.shapes_on(Layer::Li1)).count();
        assert_eq!(metal, 4, "{}", fill.name);
        assert_eq!(fill.shapes_on(Layer::Mcon).count() as i64, 2 * fill.width / 480);
    }
}

#[test]
fn fill_views_are_a_spacer_with_no_device() {
    let template = template();
    let layouts = layouts();
    let fill = layouts.iter().find(|layout| layout.name == "lifta_hv__fill_1").unwrap();
    let cdl = lifta::write::cdl::cdl(fill, &template);
    let body: Vec<&str> = cdl.lines().skip(1).collect();
    assert_eq!(body, [".SUBCKT lifta_hv__fill_1 VGND VNB VPB VPWR", ".ENDS"], "{cdl}");
    let lef = lifta::write::lef::cell_lef(fill, &template, &[]);
    assert!(lef.contains("    CLASS CORE SPACER ;\n"), "{lef}");
    assert!(lef.contains("    SIZE 0.480 BY 4.070 ;\n"), "{lef}");
    let pins: Vec<&str> = lef.lines().filter_map(|line| line.trim().strip_prefix("PIN ")).collect();
    assert_eq!(pins, ["VGND", "VNB", "VPB", "VPWR"]);
    assert!(!lef.contains("DIRECTION INPUT") && !lef.contains("DIRECTION OUTPUT"), "{lef}");
    let mag = lifta::write::mag::mag(fill, &template).unwrap();
    assert!(mag.contains("string LEFclass CORE SPACER\n"), "{mag}");
    assert!(mag.contains("string FIXED_BBOX 0 0 96 814\n"), "{mag}");
}

// the bands reach side_overhang past the right side, and GDS coordinates are 32-bit
#[test]
fn a_spacer_is_refused_where_its_bands_would_leave_gds_coordinates() {
    let template = template();
    let limit = (i64::from(i32::MAX) - template.wells.side_overhang) / template.site.width;
    let width = build::spacer_width(&spacer(&limit.to_string()), &template).unwrap();
    assert_eq!(width, Some(limit * template.site.width));
    for sites in [limit + 1, i64::MAX] {
        let message = build::spacer_width(&spacer(&sites.to_string()), &template).unwrap_err().to_string();
        assert!(message.starts_with("fill.stick:3:1: "), "{message}");
        assert!(message.contains("the reach of GDS coordinates"), "{message}");
    }
    assert_eq!(build::spacer_width(&spacer("2"), &template).unwrap(), Some(960));
    let core = stick("name = \"inv\"\ninputs = [\"A\"]\noutputs = [\"Y\"]\nfunction = { Y = \"!A\" }\n\n[rows]\np = \"VPWR [A] Y\"\nn = \"VGND [A] Y\"\n");
    assert_eq!(build::spacer_width(&core, &template).unwrap(), None);
}

#[test]
fn a_bad_spacer_stops_the_build_with_file_line_and_column() {
    assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the kit for this test");
    for (case, place, words) in [
        ("spacer_with_gate", ":7:8: ", "gate [VGND] in a spacer"),
        ("spacer_too_wide", ":4:1: ", "the reach of GDS coordinates"),
    ] {
        let out = root().join("target").join("fill-tests").join(case);
        let _ = std::fs::remove_dir_all(&out);
        let path = format!("tests/cases/stick/{case}.stick");
        let result = Command::new(env!("CARGO_BIN_EXE_lifta"))
            .current_dir(root())
            .args(["build", "hv", "inv_1", &path, "--out"])
            .arg(&out)
            .output()
            .expect("lifta runs");
        assert!(!result.status.success());
        let message = String::from_utf8_lossy(&result.stderr);
        assert!(message.contains(&format!("{path}{place}")), "{message}");
        assert!(message.contains(words), "{message}");
        assert_eq!(message.lines().count(), 1, "{message}");
        assert!(!out.exists(), "{} was written", out.display());
    }
}
