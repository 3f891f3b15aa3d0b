use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn lifta(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_lifta")).current_dir(root()).args(args).output().expect("lifta runs")
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

/// A fresh output folder holding the test cells' LEF, under target/.
fn scratch(name: &str) -> PathBuf {
    let folder = root().join("target").join("char-tests").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    let lef = folder.join("hv").join("lef");
    std::fs::create_dir_all(&lef).unwrap();
    for entry in std::fs::read_dir(root().join("tests/cases/char/out/hv/lef")).unwrap().flatten() {
        std::fs::copy(entry.path(), lef.join(entry.file_name())).unwrap();
    }
    folder
}

fn text(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

#[test]
fn a_corner_that_the_limits_file_does_not_name_fails() {
    let output = lifta(&["char", "hv", "nocorner"]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("signoff/hv.limits.toml: no corner is named nocorner"), "{}", stderr(&output));
}

#[test]
fn a_kit_other_than_sky130_fails() {
    let output = lifta(&["char", "hv", "tt_025C_3v30", "--limits", "tests/cases/char/nokit.limits.toml"]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("tests/cases/char/nokit.limits.toml: the kit is nokit"), "{}", stderr(&output));
}

#[test]
fn a_cell_with_no_stick_fails() {
    let output = lifta(&["char", "hv", "tt_025C_3v30", "nocell"]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("nocell"), "{}", stderr(&output));
}

#[test]
fn a_missing_or_garbled_netlist_fails_before_any_run() {
    let out = scratch("missing");
    let output = lifta(&["--cells", "tests/cases/char/cells", "--out", out.to_str().unwrap(), "char", "hv", "tt_025C_3v30", "inv_1", "--extracted", "tests/cases/char/absent"]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("tests/cases/char/absent/lifta_hv__inv_1.spice"), "{}", stderr(&output));
    assert!(!out.join("char").exists(), "no run started");

    let output = lifta(&["--cells", "tests/cases/char/garbled", "--out", out.to_str().unwrap(), "char", "hv", "tt_025C_3v30", "--extracted", "tests/cases/char/extracted"]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("tests/cases/char/extracted/lifta_hv__garbled_1.spice: no .subckt lifta_hv__garbled_1"), "{}", stderr(&output));
}

/// The 20 to 80 % transitions (rise, fall) of the test inverter's output at a load, with the input
/// at 1.5 ns, from a deck written here that loads the kit's models by `.lib`.
fn transitions(folder: &Path, load: f64) -> (f64, f64) {
    let models = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT")).join("sky130A/libs.tech/combined/sky130.lib.spice");
    let netlist = root().join("tests/cases/char/extracted/lifta_hv__inv_1.spice");
    let deck = format!(
        "* second simulation of max_capacitance\n.lib \"{}\" tt\n.temp 25\n.include \"{}\"\n\
         vp vpwr 0 3.3\nvin a 0 pwl(0 0 1n 0 3.5n 3.3 20n 3.3 22.5n 0)\nx1 a 0 0 vpwr vpwr y lifta_hv__inv_1\ncl y 0 {load:e}\n\
         .control\ntran 5p 40n\nmeas tran fall trig v(y) val=2.64 fall=1 targ v(y) val=0.66 fall=1\n\
         meas tran rise trig v(y) val=0.66 rise=1 targ v(y) val=2.64 rise=1\nquit\n.endc\n.end\n",
        models.display(),
        netlist.display()
    );
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset num_threads=1\n").unwrap();
    std::fs::write(folder.join("second.cir"), deck).unwrap();
    let output = Command::new("ngspice").arg("-b").arg("second.cir").current_dir(folder).output().expect("ngspice runs");
    let log = String::from_utf8_lossy(&output.stdout);
    let value = |name: &str| -> f64 {
        let line = log.lines().find(|line| line.starts_with(name) && line.contains('=')).unwrap_or_else(|| panic!("no {name} in\n{log}"));
        line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap()
    };
    (value("rise"), value("fall"))
}

fn attribute(text: &str, pin: &str, name: &str) -> f64 {
    let start = text.find(&format!("pin (\"{pin}\")")).unwrap();
    let rest = &text[start..];
    let at = rest.find(&format!("{name} : ")).unwrap() + name.len() + 3;
    rest[at..].split_whitespace().next().unwrap().parse().unwrap()
}

#[test]
fn a_failed_cell_is_listed_and_the_others_are_written() {
    let out = scratch("run");
    let output = lifta(&["--cells", "tests/cases/char/cells", "--out", out.to_str().unwrap(), "char", "hv", "tt_025C_3v30", "-j", "2", "--extracted", "tests/cases/char/extracted"]);
    assert!(!output.status.success());
    let said = stderr(&output);
    let deck = out.join("char/tt_025C_3v30/bad_1/probe/deck.cir");
    assert!(said.contains(&format!("lifta_hv__bad_1: not characterised: {}", deck.display())), "{said}");
    assert!(!said.contains("lifta_hv__inv_1"), "{said}");
    let liberty = text(&out.join("hv/lib/tt_025C_3v30/lifta_hv__tt_025C_3v30.lib"));
    assert!(liberty.contains("cell (\"lifta_hv__inv_1\")"));
    assert!(!liberty.contains("lifta_hv__bad_1"));

    // max_capacitance against a second simulation: the slower transition at that load is
    // max_transition within 5 %, and at half the load it is well short of it
    let max_capacitance = attribute(&liberty, "Y", "max_capacitance") * 1e-12;
    let (rise, fall) = transitions(&out, max_capacitance);
    let slowest = rise.max(fall);
    assert!((slowest / 1.5e-9 - 1.0).abs() < 0.05, "{slowest} at {max_capacitance}");
    let (rise, fall) = transitions(&out, max_capacitance / 2.0);
    assert!(rise.max(fall) < 0.6 * 1.5e-9, "{rise} {fall}");
}
