use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use lifta::build;
use lifta::cap::{self, Model};
use lifta::geom::{CellLayout, Layer};
use lifta::rules::{self, RuleTable};
use lifta::stick::Stick;
use lifta::template::Template;

const CELL: &str = "lifta_hv__fa_mirror_1";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn run(program: &str, args: &[&str]) -> String {
    let output = Command::new(program)
        .current_dir(root())
        .args(args)
        .output()
        .unwrap_or_else(|error| panic!("{program} cannot be started ({error}); it must be on PATH for this test"));
    assert!(
        output.status.success(),
        "{program} {}: {}{}",
        args.join(" "),
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn net_line<'a>(report: &'a str, net: &str) -> &'a str {
    report
        .lines()
        .find(|line| line.split_whitespace().next() == Some(net))
        .unwrap_or_else(|| panic!("no {net} line in\n{report}"))
}

fn layout(path: &str) -> CellLayout {
    let template = Template::load(&root().join("templates/hv.toml")).unwrap();
    let rules = RuleTable::for_template(&template).unwrap();
    let stick = Stick::load(&root().join(path)).unwrap();
    let critical = build::critical_costs(&template, &rules, &build::load_caps(&template).unwrap());
    let outcome = build::build_cell(&stick, &template, &rules, &critical).unwrap();
    outcome.layout.unwrap_or_else(|| panic!("{path} routes"))
}

fn estimate(path: &str) -> BTreeMap<String, f64> {
    cap::estimate(&layout(path), &Model::read(&rules::tech_path().unwrap()).unwrap())
}

// every carry net of the three adders, against the extraction
#[test]
fn the_carry_estimates_follow_magic() {
    assert!(std::env::var_os("PDK_ROOT").is_some_and(|root| !root.is_empty()), "PDK_ROOT must name the kit for this test");
    let adders = ["fa_mirror_1", "fa_even_1", "fa_odd_1"];
    let mut args = vec!["build", "hv"];
    args.extend(adders);
    run(env!("CARGO_BIN_EXE_lifta"), &args);
    let cells: Vec<String> = adders.iter().map(|cell| format!("lifta_hv__{cell}")).collect();
    let mut args = vec!["extract", "signoff/hv.toml"];
    args.extend(cells.iter().map(String::as_str));
    run("signoff", &args);

    for (adder, cell) in adders.iter().zip(&cells) {
        let path = format!("cells/{adder}.stick");
        let carry = Stick::load(&root().join(&path)).unwrap().carry.expect("an adder has a [carry] table");
        let extracted = cap::read_netlist(&root().join("build/extracted").join(format!("{cell}.spice"))).unwrap();
        let estimated = estimate(&path);
        for net in [&carry.input, &carry.node, &carry.output] {
            let (measured, value) = (extracted[net.as_str()], estimated[net.as_str()]);
            let ratio = value / measured;
            assert!((0.7..=1.4).contains(&ratio), "{adder} {net}: estimate {value:.1} aF, extracted {measured:.1} aF, ratio {ratio:.3}");
        }
    }

    // the report shows the same pair
    let extracted = cap::read_netlist(&root().join("build/extracted").join(format!("{CELL}.spice"))).unwrap();
    let value = estimate("cells/fa_mirror_1.stick")["CIN"];
    let report = run(env!("CARGO_BIN_EXE_lifta"), &["report", "hv", "fa_mirror_1", "--pending", "signoff/pending"]);
    let words: Vec<&str> = net_line(&report, "CIN").split_whitespace().collect();
    let shown = [format!("{:.3}", value / 1000.0), format!("{:.3}", extracted["CIN"] / 1000.0)];
    assert_eq!(words[1..5], [shown[0].as_str(), "fF", shown[1].as_str(), "fF"], "{report}");
}

#[test]
fn a_report_without_an_extraction_shows_no_magic_values() {
    let folder = root().join("target").join("carry-cap-tests").join("empty");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_lifta"))
        .current_dir(root())
        .args(["report", "hv", "fa_mirror_1", "--extracted"])
        .arg(&folder)
        .output()
        .unwrap();
    assert!(!output.status.success());
    let report = String::from_utf8_lossy(&output.stdout);
    for net in ["CIN", "con", "COUT"] {
        let words: Vec<&str> = net_line(&report, net).split_whitespace().collect();
        assert_eq!(words[3], "-", "{report}");
    }
}

// the cell whose carry input has the smaller estimate
fn lighter<'a>(first: (&'a str, f64), second: (&'a str, f64)) -> &'a str {
    if second.1 < first.1 {
        second.0
    } else {
        first.0
    }
}

#[test]
fn carry_gates_side_by_side_cost_less_than_gates_apart() {
    let near = "tests/cases/carry/cin_side_by_side.stick";
    let far = "tests/cases/carry/cin_apart.stick";
    let on_met1 = layout(near).shapes.iter().any(|shape| shape.layer == Layer::Met1 && shape.net.as_deref() == Some("CIN"));
    assert!(!on_met1, "CIN of {near} is joined on li1 alone");
    let pair = [(near, estimate(near)["CIN"]), (far, estimate(far)["CIN"])];
    assert_eq!(lighter(pair[0], pair[1]), near, "{pair:?}");
    assert_eq!(lighter(pair[1], pair[0]), near, "{pair:?}");
}

#[test]
fn a_garbled_extraction_stops_the_report_with_its_line() {
    let folder = root().join("target").join("carry-cap-tests").join("garbled");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let netlist = folder.join(format!("{CELL}.spice"));
    std::fs::write(&netlist, "* garbled\n.subckt x CIN\nCw0 CIN VNB 1.5e-16\nCw1 CIN 2e-16\n.ends\n").unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_lifta"))
        .current_dir(root())
        .args(["report", "hv", "fa_mirror_1", "--extracted"])
        .arg(&folder)
        .output()
        .unwrap();
    assert!(!output.status.success());
    let message = String::from_utf8_lossy(&output.stderr);
    let wanted = format!("{}:4:", Path::new(&netlist).display());
    assert!(message.contains(&wanted), "{message}");
}
