use std::path::{Path, PathBuf};

use lifta::geom::Device;
use lifta::rules::RuleTable;
use lifta::speed::{self, Verdict};
use lifta::stick::Stick;
use lifta::template::Template;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn devices(path: &Path) -> (Stick, Vec<Device>) {
    assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the kit for these tests");
    let template = Template::load(&root().join("templates/hv.toml")).unwrap();
    let rules = RuleTable::for_template(&template).unwrap();
    let stick = Stick::load(&root().join(path)).unwrap();
    let sized = lifta::size::size(&stick, &template, &rules).unwrap();
    (stick, sized.devices)
}

// the verdict on the devices as listed and on the list reversed, which must agree
fn judged(path: &str) -> Verdict {
    let (stick, mut devices) = devices(Path::new(path));
    let carry = stick.carry.expect("the stick has a [carry] table");
    let forward = speed::judge(&devices, &carry.input, &carry.node);
    devices.reverse();
    assert_eq!(speed::judge(&devices, &carry.input, &carry.node), forward, "{path}");
    forward
}

#[test]
fn the_adders_of_the_library_pass() {
    for cell in ["fa_mirror_1", "fa_even_1", "fa_odd_1"] {
        let verdict = judged(&format!("cells/{cell}.stick"));
        assert!(verdict.passes(), "{cell}: {verdict}");
        assert_eq!((verdict.stacks, verdict.judged), (6, 4), "{cell}: {verdict}");
    }
}

#[test]
fn the_carry_input_at_the_supply_end_fails() {
    let verdict = judged("tests/cases/carry/fa_cin_at_rail.stick");
    assert!(!verdict.passes(), "{verdict}");
    assert_eq!((verdict.stacks, verdict.judged, verdict.failed.len()), (6, 4, 4));
    assert_eq!(verdict.failed[0].to_string(), "con [A] x2 [CIN] VGND");
}

#[test]
fn a_carry_node_without_a_stack_fails() {
    let verdict = judged("tests/cases/carry/carry_mux.stick");
    assert_eq!((verdict.stacks, verdict.judged), (0, 0));
    assert!(!verdict.passes(), "{verdict}");
}
