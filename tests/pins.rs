use std::path::PathBuf;

use lifta::access::{self, PinAccess, Rule};
use lifta::build::{self, Outcome};
use lifta::geom::{Layer, Rect};
use lifta::rules::RuleTable;
use lifta::stick::Stick;
use lifta::template::Template;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn build(stick: &Stick) -> (Outcome, Rule) {
    assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the kit for these tests");
    let template = Template::load(&root().join("templates/hv.toml")).unwrap();
    let rules = RuleTable::for_template(&template).unwrap();
    let critical = build::critical_costs(&template, &rules, &build::load_caps(&template).unwrap());
    let outcome = build::build_cell(stick, &template, &rules, &critical).unwrap();
    (outcome, Rule::read(&template, &rules))
}

// A's li1 runs from y 1.21 to 2.12 and Y's from 0.47 to 3.67, each 0.17 wide, so an mcon fits on A
// over the met1_y tracks at 1.295, 1.665 and 2.035 and on Y over the nine from 0.555 to 3.515. Neither
// lies on a met1_x track (A at x 0.72, Y at 1.11, the tracks at 0.555, 0.925 and 1.295). The only
// met1 of other nets is the rails, whose edges at 0.24 and 3.83 stay 0.2 from the pads at 0.555 and
// 3.515, and the cell has no met1 wiring.
#[test]
fn inv_1_has_the_hand_count() {
    let (outcome, rule) = build(&Stick::load(&root().join("cells/inv_1.stick")).unwrap());
    let layout = outcome.layout.expect("inv_1 is built");
    let pin = |name: &str| layout.pin(name).unwrap().shapes.clone();
    assert_eq!(pin("A"), vec![(Layer::Li1, Rect::new(635, 1210, 805, 2120))]);
    assert_eq!(pin("Y"), vec![(Layer::Li1, Rect::new(1025, 470, 1195, 3670))]);
    assert!(layout.shapes_on(Layer::Met1).all(|shape| matches!(shape.net.as_deref(), Some("VGND" | "VPWR"))));
    let expected = vec![PinAccess { pin: "A".to_string(), points: 3 }, PinAccess { pin: "Y".to_string(), points: 9 }];
    assert_eq!(outcome.access, expected);
    assert_eq!(access::count(&layout, &rule), expected);
}

#[test]
fn every_pin_of_the_cells_keeps_two_access_points() {
    let mut cells: Vec<PathBuf> = std::fs::read_dir(root().join("cells"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "stick"))
        .collect();
    cells.sort();
    assert!(cells.len() >= 7, "{cells:?}");
    for path in cells {
        let stick = Stick::load(&path).unwrap();
        let (outcome, _) = build(&stick);
        assert!(!outcome.status.failed(), "{}: {} {:?}", path.display(), outcome.status.words(), outcome.access);
        assert_eq!(outcome.access.len(), stick.inputs.len() + stick.outputs.len(), "{}", path.display());
        assert!(access::short(&outcome.access).is_empty(), "{}: {:?}", path.display(), outcome.access);
    }
}
