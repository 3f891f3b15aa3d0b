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

// a refused stick stops the build before the view folders and build/hv/failed are made
fn refused(case: &str, line: usize, message: &str) {
    let out = scratch(case);
    let path = format!("tests/cases/logic/{case}.stick");
    let result = lifta(&["build", "hv", "inv_1", &path, "--out", out.to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert_eq!(result.status.code(), Some(1), "{stderr}");
    assert_eq!(stderr, format!("lifta: {path}:{line}: {message}\n"));
    assert!(String::from_utf8_lossy(&result.stdout).is_empty());
    assert!(entries(&out).is_empty(), "{:?}", entries(&out));
}

#[test]
fn every_cell_meets_its_function() {
    let cells: Vec<PathBuf> = entries(&root().join("cells")).into_iter().filter(|path| path.extension().is_some_and(|ext| ext == "stick")).collect();
    assert!(cells.len() >= 9, "{cells:?}");
    for path in &cells {
        Stick::load(path).unwrap_or_else(|error| panic!("{error}"));
    }
}

#[test]
fn an_inverter_under_a_buffers_function_is_refused() {
    refused("inv_as_buffer", 5, "the devices drive Y to 1 where the function gives 0, at A=0");

    // no model is written for it either
    let out = scratch("inv_as_buffer_verilog");
    let result = lifta(&["verilog", "hv", "tests/cases/logic/inv_as_buffer.stick", "--to", out.to_str().unwrap()]);
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).starts_with("lifta: tests/cases/logic/inv_as_buffer.stick:5: "));
    assert!(entries(&out).is_empty());
}

#[test]
fn a_nand_under_a_nors_function_is_refused_at_its_first_differing_state() {
    refused("nand_as_nor", 5, "the devices drive Y to 1 where the function gives 0, at A=0, B=1");
}

#[test]
fn an_adder_that_differs_in_one_state_is_refused_with_that_state() {
    refused("fa_carry_short", 6, "the devices drive COUT to 1 where the function gives 0, at A=0, B=1, CIN=1");
    refused("fa_moved", 6, "the devices drive SUM to 0 where the function gives 1, at A=1, B=0, CIN=0");
}

#[test]
fn an_output_that_floats_or_fights_is_refused() {
    let words = "where it must be driven to exactly one rail";
    refused("floating", 5, &format!("output Y floats at A=1, B=0, {words}"));
    refused("fighting", 5, &format!("output Y is driven to both rails at A=1, B=0, {words}"));
    refused("inner_floating", 7, "node n1, which drives gates, floats at A=1");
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

fn nand(inputs: usize) -> String {
    let names: Vec<String> = (0..inputs).map(|index| format!("I{index}")).collect();
    let quoted: Vec<String> = names.iter().map(|name| format!("\"{name}\"")).collect();
    let mut p = vec!["Y".to_string()];
    let mut n = vec!["Y".to_string()];
    for (index, name) in names.iter().enumerate() {
        p.push(format!("[{name}]"));
        p.push(if index % 2 == 0 { "VPWR" } else { "Y" }.to_string());
        n.push(format!("[{name}]"));
        n.push(if index + 1 == inputs { "VGND".to_string() } else { format!("m{index}") });
    }
    format!(
        "name = \"nand{inputs}\"\ninputs = [{}]\noutputs = [\"Y\"]\nfunction = {{ Y = \"!({})\" }}\n\n[rows]\np = \"{}\"\nn = \"{}\"\n",
        quoted.join(", "),
        names.join(" & "),
        p.join(" "),
        n.join(" ")
    )
}

#[test]
fn sixteen_inputs_are_evaluated_and_seventeen_refused() {
    let stick = Stick::parse(Path::new("nand16.stick"), &nand(16)).unwrap();
    assert_eq!(stick.inputs.len(), 16);
    let error = Stick::parse(Path::new("nand17.stick"), &nand(17)).unwrap_err().to_string();
    assert_eq!(error, "nand17.stick:2: 17 inputs, and the devices are checked against the function for at most 16");
}
