use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use lifta::stick::Stick;
use lifta::template::Template;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = root().join("target").join("input-tests").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn lifta(args: &[&str]) -> Output {
    assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the kit for these tests");
    Command::new(env!("CARGO_BIN_EXE_lifta")).current_dir(root()).args(args).output().expect("lifta runs")
}

fn entries(folder: &Path) -> Vec<PathBuf> {
    let mut found: Vec<PathBuf> = std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().path()).collect();
    found.sort();
    found
}

#[test]
fn toml_cut_after_the_equals_sign_gives_a_reason() {
    let reason = "the file ends after `=`, where a value is expected";
    let error = Stick::load(&root().join("tests/cases/toml/cut.stick")).unwrap_err().to_string();
    assert!(error.ends_with(&format!("cut.stick:2:7: bad TOML: {reason}")), "{error}");
    let error = Template::load(&root().join("tests/cases/toml/templates/hv.toml")).unwrap_err().to_string();
    assert!(error.ends_with(&format!("hv.toml:2:7: {reason}")), "{error}");

    let out = scratch("toml");
    let result = lifta(&["build", "hv", "tests/cases/toml/cut.stick", "--out", out.to_str().unwrap()]);
    assert_eq!(String::from_utf8_lossy(&result.stderr), format!("lifta: tests/cases/toml/cut.stick:2:7: bad TOML: {reason}\n"));
    let result = lifta(&["build", "hv", "--templates", "tests/cases/toml/templates", "--out", out.to_str().unwrap()]);
    assert_eq!(String::from_utf8_lossy(&result.stderr), format!("lifta: tests/cases/toml/templates/hv.toml:2:7: {reason}\n"));
    assert!(!result.status.success());
    assert!(entries(&out).is_empty());
}
