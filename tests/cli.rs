use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = root().join("target").join("cli-tests").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn lifta(args: &[&str], out: &Path) -> Output {
    assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the kit for these tests");
    Command::new(env!("CARGO_BIN_EXE_lifta"))
        .current_dir(root())
        .args(args)
        .arg("--out")
        .arg(out)
        .output()
        .expect("lifta runs")
}

fn files(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    if let Ok(entries) = std::fs::read_dir(folder) {
        for entry in entries.flatten() {
            let path = entry.path();
            if path.is_dir() {
                found.extend(files(&path));
            } else {
                found.push(path);
            }
        }
    }
    found.sort();
    found
}

#[test]
fn an_unroutable_cell_is_listed_and_the_run_goes_on() {
    let out = scratch("unroutable");
    let result = lifta(&["build", "hv", "tests/cases/unroutable.stick", "inv_1"], &out);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    let failed = std::fs::read_to_string(out.join("hv/failed")).unwrap();
    assert!(failed.starts_with("lifta_hv__unroutable  not routed: open nets "), "{failed}");
    assert!(failed.contains("a0"), "{failed}");
    assert!(!out.join("hv/gds/lifta_hv__unroutable.gds").exists());
    assert!(out.join("hv/gds/lifta_hv__inv_1.gds").exists());
}

#[test]
fn a_garbled_stick_stops_with_file_and_line_and_writes_nothing() {
    let out = scratch("garbled");
    let result = lifta(&["build", "hv", "inv_1", "tests/cases/stick/garbled.stick"], &out);
    assert!(!result.status.success());
    let message = String::from_utf8_lossy(&result.stderr);
    assert!(message.contains("tests/cases/stick/garbled.stick:7:"), "{message}");
    assert_eq!(message.lines().count(), 1, "{message}");
    assert!(files(&out).is_empty(), "{:?}", files(&out));
}

#[test]
fn two_builds_give_identical_files() {
    let first = scratch("first");
    let second = scratch("second");
    assert!(lifta(&["build", "hv"], &first).status.success());
    assert!(lifta(&["build", "hv"], &second).status.success());
    let left = files(&first);
    let right = files(&second);
    assert_eq!(left.len(), right.len());
    assert!(left.len() >= 10, "{left:?}");
    for (a, b) in left.iter().zip(&right) {
        assert_eq!(a.strip_prefix(&first).unwrap(), b.strip_prefix(&second).unwrap());
        assert_eq!(std::fs::read(a).unwrap(), std::fs::read(b).unwrap(), "{} differs", a.display());
    }
}

// the scratch folder holds no extraction, so every adder's budget fails as unchecked
#[test]
fn the_report_lists_every_cell() {
    let out = scratch("report");
    let result = lifta(&["report", "hv"], &out);
    assert!(!result.status.success());
    let text = String::from_utf8_lossy(&result.stdout);
    for cell in ["lifta_hv__inv_1", "lifta_hv__buf_2", "lifta_hv__tap_1", "lifta_hv__fa_odd_1"] {
        assert!(text.lines().any(|line| line.starts_with(cell) && line.contains("routed")), "{text}");
    }
    let reasons = String::from_utf8_lossy(&result.stderr);
    for cell in ["fa_mirror_1", "fa_even_1", "fa_odd_1"] {
        let wanted = format!("lifta: lifta_hv__{cell}: {}", out.join(format!("extracted/lifta_hv__{cell}.spice")).display());
        assert!(reasons.lines().any(|line| line.starts_with(&wanted) && line.ends_with("is missing, so the carry budget cannot be checked")), "{reasons}");
    }
}

#[test]
fn the_report_prints_each_pins_access_points_under_its_cell() {
    let out = scratch("report-pins");
    let result = lifta(&["report", "hv", "inv_1", "mux2_1", "tap_1"], &out);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    let text = String::from_utf8_lossy(&result.stdout);
    let lines: Vec<&str> = text.lines().collect();
    let inv = lines.iter().position(|line| line.starts_with("lifta_hv__inv_1 ")).unwrap();
    assert_eq!(lines[inv + 1], "    pin A                 3 access points", "{text}");
    assert_eq!(lines[inv + 2], "    pin Y                 9 access points", "{text}");
    let mux = lines.iter().position(|line| line.starts_with("lifta_hv__mux2_1 ")).unwrap();
    for (offset, pin) in ["A0", "A1", "S", "X"].iter().enumerate() {
        assert!(lines[mux + 1 + offset].starts_with(&format!("    pin {pin} ")), "{text}");
    }
    let tap = lines.iter().position(|line| line.starts_with("lifta_hv__tap_1 ")).unwrap();
    assert!(lines.get(tap + 1).is_none_or(|line| !line.contains("access point")), "{text}");
}

#[test]
fn an_unknown_template_fails() {
    let out = scratch("nokit");
    let result = lifta(&["build", "nokit"], &out);
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("nokit"));
}

#[test]
fn a_size_below_the_least_width_names_its_line() {
    let out = scratch("narrow");
    let result = lifta(&["build", "hv", "tests/cases/too_narrow.stick"], &out);
    assert!(!result.status.success());
    let message = String::from_utf8_lossy(&result.stderr);
    assert!(message.contains("tests/cases/too_narrow.stick:12:"), "{message}");
    assert!(message.contains("below the least transistor width"), "{message}");
}

#[test]
fn a_size_at_the_least_width_builds() {
    let out = scratch("slim");
    let result = lifta(&["build", "hv", "tests/cases/just_wide_enough.stick"], &out);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    let cdl = std::fs::read_to_string(out.join("hv/cdl/lifta_hv__slim_inv.cdl")).unwrap();
    assert!(cdl.contains("w=0.42 "), "{cdl}");
}

fn bare(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_lifta")).current_dir(root()).args(args).output().expect("lifta runs")
}

#[test]
fn the_version_is_printed() {
    for option in ["--version", "-V"] {
        let result = bare(&[option]);
        assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
        assert_eq!(String::from_utf8_lossy(&result.stdout), format!("lifta {}\n", env!("CARGO_PKG_VERSION")));
    }
}

// the long options of a help text, in order
fn options(help: &str) -> Vec<String> {
    help.lines()
        .filter_map(|line| line.split(|c: char| c.is_whitespace() || c == ',').find(|word| word.starts_with("--")))
        .map(str::to_string)
        .collect()
}

#[test]
fn each_commands_help_lists_only_the_options_it_uses() {
    let folders = ["--cells", "--templates", "--out"];
    let cases: [(&str, Vec<&str>); 5] = [
        ("build", folders.to_vec()),
        ("rules", vec!["--templates"]),
        ("report", [&["--extracted", "--pending"][..], &folders].concat()),
        ("char", [&["--jobs", "--limits", "--extracted"][..], &folders].concat()),
        ("verilog", [&["--liberty", "--corner", "--limits", "--to"][..], &folders].concat()),
    ];
    for (command, expected) in cases {
        let result = bare(&[command, "--help"]);
        assert!(result.status.success(), "{command}");
        let mut expected: Vec<String> = expected.iter().map(|option| option.to_string()).collect();
        expected.push("--help".to_string());
        assert_eq!(options(&String::from_utf8_lossy(&result.stdout)), expected, "{command}");
    }
}

#[test]
fn an_option_that_a_command_does_not_use_is_refused() {
    for args in [["rules", "hv", "--cells", "cells"], ["rules", "hv", "--out", "build"]] {
        let result = bare(&args);
        assert_eq!(result.status.code(), Some(2), "{args:?}");
        assert!(String::from_utf8_lossy(&result.stderr).contains(&format!("unexpected argument '{}'", args[2])), "{args:?}");
    }
    for args in [["--cells", "cells", "rules", "hv"], ["--out", "build", "rules", "hv"]] {
        let result = bare(&args);
        assert_eq!(result.status.code(), Some(1), "{args:?}");
        assert_eq!(String::from_utf8_lossy(&result.stderr), "lifta: lifta rules reads no cells and writes nothing, so it takes neither --cells nor --out\n");
    }
}

#[test]
fn a_folder_given_before_and_after_the_command_is_refused() {
    let out = scratch("twice");
    let result = bare(&["--out", out.to_str().unwrap(), "build", "hv", "inv_1", "--out", out.to_str().unwrap()]);
    assert_eq!(result.status.code(), Some(1));
    assert_eq!(String::from_utf8_lossy(&result.stderr), "lifta: --out is given both before and after build\n");
    assert!(files(&out).is_empty());

    // either place alone is taken
    let result = bare(&["--out", out.to_str().unwrap(), "build", "hv", "inv_1"]);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    assert!(out.join("hv/gds/lifta_hv__inv_1.gds").exists());
}
