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

#[test]
fn a_cut_netlist_or_a_capacitor_without_its_unit_fails_before_any_run() {
    let inv = text(&root().join("tests/cases/char/extracted/lifta_hv__inv_1.spice"));
    let cut = inv.replace(".ends lifta_hv__inv_1\n", "");
    let bare = inv.replace("C1 Y VGND 0.4f", "C1 Y VGND 0.4");
    for (name, netlist, message) in [
        ("cut", cut, ".spice:7: the netlist ends without the .ends of .subckt lifta_hv__inv_1 (line 3)"),
        ("bare", bare, ".spice:7: cannot read the capacitor"),
    ] {
        let out = scratch(name);
        let extracted = out.join("extracted");
        std::fs::create_dir_all(&extracted).unwrap();
        std::fs::write(extracted.join("lifta_hv__inv_1.spice"), netlist).unwrap();
        let output = lifta(&["--cells", "tests/cases/char/cells", "--out", out.to_str().unwrap(), "char", "hv", "tt_025C_3v30", "inv_1", "--extracted", extracted.to_str().unwrap()]);
        assert!(!output.status.success(), "{name}");
        assert!(stderr(&output).contains(message), "{name}: {}", stderr(&output));
        assert!(!out.join("char").exists(), "{name}: no run started");
    }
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
    assert!(said.contains(&format!("lifta_hv__bad_1: not characterised (no earlier entry to keep): {}", deck.display())), "{said}");
    assert!(!said.contains("lifta_hv__inv_1"), "{said}");
    let liberty = text(&out.join("hv/lib/tt_025C_3v30/lifta_hv__tt_025C_3v30.lib"));
    assert!(liberty.contains("cell (\"lifta_hv__inv_1\")"));
    assert!(!liberty.contains("lifta_hv__bad_1"));

    // the ngspice error names the netlist and its first error line
    let netlist = "(netlist tests/cases/char/extracted/lifta_hv__bad_1.spice): ngspice stopped with exit status 1: Error: unknown subckt: ";
    assert!(said.contains(netlist), "{said}");
    assert!(!said.contains("incomplete or empty netlist"), "{said}");

    // the header names the folder the netlists were read from
    assert!(liberty.contains("\n   (tests/cases/char/extracted), simulated by ngspice"), "{liberty}");
    assert!(!liberty.contains("build/extracted"));

    // max_capacitance against a second simulation: the slower transition at that load is
    // max_transition within 5 %, and at half the load it is well short of it
    let max_capacitance = attribute(&liberty, "Y", "max_capacitance") * 1e-12;
    let (rise, fall) = transitions(&out, max_capacitance);
    let slowest = rise.max(fall);
    assert!((slowest / 1.5e-9 - 1.0).abs() < 0.05, "{slowest} at {max_capacitance}");
    let (rise, fall) = transitions(&out, max_capacitance / 2.0);
    assert!(rise.max(fall) < 0.6 * 1.5e-9, "{rise} {fall}");
}

fn liberty_path(out: &Path) -> PathBuf {
    out.join("hv/lib/tt_025C_3v30/lifta_hv__tt_025C_3v30.lib")
}

/// A scratch output folder that holds tests/cases/char/earlier's Liberty, with the change made.
fn with_earlier(name: &str, change: impl Fn(String) -> String) -> (PathBuf, String) {
    let out = scratch(name);
    let earlier = change(text(&root().join("tests/cases/char/earlier/lifta_hv__tt_025C_3v30.lib")));
    std::fs::create_dir_all(liberty_path(&out).parent().unwrap()).unwrap();
    std::fs::write(liberty_path(&out), &earlier).unwrap();
    (out, earlier)
}

fn char_run(out: &Path, cells: &[&str]) -> Output {
    let out = out.to_str().unwrap();
    let mut args = vec!["--cells", "tests/cases/char/cells", "--out", out, "char", "hv", "tt_025C_3v30"];
    args.extend(cells);
    args.extend(["--extracted", "tests/cases/char/extracted"]);
    lifta(&args)
}

/// Each cell group of a Liberty by name, as its text stands, in the file's order.
fn cell_groups(liberty: &str) -> Vec<(String, String)> {
    let mut found = Vec::new();
    let mut rest = liberty;
    while let Some(start) = rest.find("\n  cell (\"") {
        let body = &rest[start + 1..];
        let end = body.find("\n  }\n").unwrap() + 5;
        let name = body["  cell (\"".len()..].split('"').next().unwrap().to_string();
        found.push((name, body[..end].to_string()));
        rest = &body[end - 1..];
    }
    found
}

fn group<'a>(groups: &'a [(String, String)], name: &str) -> &'a str {
    &groups.iter().find(|(cell, _)| cell == name).unwrap_or_else(|| panic!("no cell {name}")).1
}

fn names(groups: &[(String, String)]) -> Vec<&str> {
    groups.iter().map(|(name, _)| name.trim_start_matches("lifta_hv__")).collect()
}

#[test]
fn a_run_of_one_cell_keeps_every_other_cell_byte_for_byte_in_the_file_order() {
    let (out, earlier) = with_earlier("subset", |text| text);
    let output = char_run(&out, &["inv_1"]);
    assert!(output.status.success(), "{}", stderr(&output));
    let liberty = text(&liberty_path(&out));
    let before = cell_groups(&earlier);
    let after = cell_groups(&liberty);
    assert_eq!(names(&before), ["nand2_1", "inv_1", "bad_1", "buf_1"]);
    assert_eq!(names(&after), ["nand2_1", "inv_1", "bad_1", "buf_1"]);
    for cell in ["lifta_hv__nand2_1", "lifta_hv__bad_1", "lifta_hv__buf_1"] {
        assert_eq!(group(&after, cell), group(&before, cell));
    }
    assert!(group(&after, "lifta_hv__nand2_1").contains("area : 7.3260 ;   /* kept as written */\n"));
    assert_ne!(group(&after, "lifta_hv__inv_1"), group(&before, "lifta_hv__inv_1"));
    assert!(group(&after, "lifta_hv__inv_1").contains("area : 5.8608 ;"));

    // the kept cells' templates come along, and the stale inv_1 template does not
    for stem in ["nand2_1__Y", "bad_1__Y", "buf_1__X"] {
        let template = format!("  lu_table_template (\"{stem}\") {{\n    variable_1 : input_net_transition ;\n    variable_2 : total_output_net_capacitance ;\n    index_1 (\"0.05000, 1.50000\") ;\n    index_2 (\"0.0005000, 0.0300000\") ;\n  }}\n");
        assert!(liberty.contains(&template), "{stem}");
    }
    assert_eq!(liberty.matches("lu_table_template (\"inv_1__Y\")").count(), 1);
    assert!(!liberty.contains("index_2 (\"0.0005000, 0.0300000\") ;\n  }\n  power_lut_template (\"inv_1"));
    let library = lifta::liberty::Library::parse(&liberty_path(&out), &liberty).unwrap();
    for cell in ["lifta_hv__nand2_1", "lifta_hv__inv_1", "lifta_hv__bad_1", "lifta_hv__buf_1"] {
        library.cell(cell).unwrap();
    }
    assert!(liberty.contains("without characterising them:\n   lifta_hv__nand2_1, lifta_hv__bad_1, lifta_hv__buf_1\n   Do not edit"), "{liberty}");
    let said = String::from_utf8_lossy(&output.stdout);
    assert!(said.contains("lifta_hv__inv_1: characterised at tt_025C_3v30\n"), "{said}");
    assert!(said.contains("lifta_hv__buf_1: kept from the earlier file\n"), "{said}");
}

#[test]
fn a_failed_only_cell_leaves_the_file_as_it_was() {
    let (out, earlier) = with_earlier("only", |text| text);
    let output = char_run(&out, &["bad_1"]);
    assert!(!output.status.success());
    let said = stderr(&output);
    let path = liberty_path(&out);
    assert!(said.contains(&format!("lifta: lifta_hv__bad_1: not characterised (its entry in {} is kept): ", path.display())), "{said}");
    assert!(said.contains(&format!("lifta: {}: left as it was, since no cell was characterised", path.display())), "{said}");
    assert_eq!(text(&path), earlier);

    // with no file there, none is written
    let out = scratch("only-none");
    let output = char_run(&out, &["bad_1"]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("lifta_hv__bad_1: not characterised (no earlier entry to keep): "), "{}", stderr(&output));
    assert!(stderr(&output).contains(": not written, since no cell was characterised"), "{}", stderr(&output));
    assert!(!liberty_path(&out).exists());
}

#[test]
fn a_whole_run_keeps_the_earlier_entry_of_a_failed_cell() {
    let (out, earlier) = with_earlier("whole", |text| text);
    let output = char_run(&out, &[]);
    assert!(!output.status.success());
    let said = stderr(&output);
    assert!(said.contains(&format!("lifta_hv__bad_1: not characterised (its entry in {} is kept): ", liberty_path(&out).display())), "{said}");
    let liberty = text(&liberty_path(&out));
    let after = cell_groups(&liberty);
    assert_eq!(names(&after), ["bad_1", "inv_1"]);
    assert_eq!(group(&after, "lifta_hv__bad_1"), group(&cell_groups(&earlier), "lifta_hv__bad_1"));
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(printed.contains("lifta_hv__nand2_1: no cell source in tests/cases/char/cells, left out\n"), "{printed}");
}

#[test]
fn an_earlier_file_that_cannot_be_kept_stops_the_run_before_anything_is_written() {
    let line = |text: &str, needle: &str| text[..text.find(needle).unwrap()].matches('\n').count() + 1;
    type Change = fn(String) -> String;
    let cases: [(&str, Change, &str); 4] = [
        ("garbled", |text| text[..text.find("  cell (\"lifta_hv__bad_1\")").unwrap()].to_string(), "the file ends inside the group `library` opened on line 4"),
        ("library", |text| text.replace("library (\"lifta_hv__tt_025C_3v30\")", "library (\"lifta_hv__ss_100C_3v00\")"), "the file holds the library lifta_hv__ss_100C_3v00, not lifta_hv__tt_025C_3v30"),
        ("corner", |text| text.replace("  nom_temperature : 25 ;", "  nom_temperature : 100 ;"), "nom_temperature is 100 here and 25 at tt_025C_3v30"),
        ("shared", |text| text.replace("    }\n  }\n  cell (\"lifta_hv__buf_1\")", "    }\n  } cell (\"lifta_hv__buf_1\")"), "shares a line with other statements"),
    ];
    for (name, change, message) in cases {
        let (out, earlier) = with_earlier(&format!("refused-{name}"), change);
        let output = char_run(&out, &["inv_1"]);
        assert!(!output.status.success(), "{name}");
        let said = stderr(&output);
        let path = liberty_path(&out);
        assert!(said.starts_with(&format!("lifta: {}:", path.display())) && said.contains(message), "{name}: {said}");
        assert_eq!(said.lines().count(), 1, "{name}: {said}");
        assert_eq!(text(&path), earlier, "{name}");
        assert!(!out.join("char").exists(), "{name}: a run started");
        if name == "corner" {
            assert!(said.contains(&format!(":{}: nom_temperature", line(&earlier, "  nom_temperature"))), "{said}");
        }
    }
}
