use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::Once;

use lifta::cap;

const CELL: &str = "lifta_hv__fa_mirror_1";
const ROW: &str = "lifta:figure:carry-wiring-fa_mirror_1";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = root().join("target").join("carry-report-tests").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn run(program: &str, args: &[&str]) {
    let output = Command::new(program)
        .current_dir(root())
        .args(args)
        .output()
        .unwrap_or_else(|error| panic!("{program} cannot be started ({error}); it must be on PATH for this test"));
    assert!(output.status.success(), "{program} {}: {}", args.join(" "), String::from_utf8_lossy(&output.stderr));
}

// fa_mirror_1 is its own next cell, so one build and one extraction serve every budget test
fn extracted() -> PathBuf {
    static READY: Once = Once::new();
    READY.call_once(|| {
        assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the kit for these tests");
        run(env!("CARGO_BIN_EXE_lifta"), &["build", "hv", "fa_mirror_1"]);
        run("signoff", &["extract", "signoff/hv.toml", CELL]);
    });
    root().join("build/extracted")
}

// con and COUT of the cell and CIN of the next one, in fF
fn magic_sum() -> f64 {
    let nets = cap::read_netlist(&extracted().join(format!("{CELL}.spice"))).unwrap();
    (nets["con"] + nets["COUT"] + nets["CIN"]) / 1000.0
}

// a copy of templates/hv.toml with fa_mirror_1's budget changed, or left out for None
fn templates(name: &str, budget: Option<f64>) -> PathBuf {
    let folder = scratch(name);
    let text = std::fs::read_to_string(root().join("templates/hv.toml")).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let at = lines.iter().position(|line| line.starts_with("fa_mirror_1 = ")).expect("templates/hv.toml holds a budget for fa_mirror_1");
    let mut edited: Vec<String> = lines.iter().map(|line| line.to_string()).collect();
    match budget {
        Some(value) => edited[at] = format!("fa_mirror_1 = {value}"),
        None => {
            edited.remove(at);
        }
    }
    std::fs::write(folder.join("hv.toml"), edited.join("\n") + "\n").unwrap();
    folder
}

fn pending(name: &str, text: &str) -> PathBuf {
    let path = scratch(name).join("pending");
    std::fs::write(&path, text).unwrap();
    path
}

fn report(args: &[&str], templates: Option<&Path>, extracted: &Path) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_lifta"));
    command.current_dir(root()).arg("report").arg("hv").args(args).arg("--extracted").arg(extracted);
    if let Some(folder) = templates {
        command.arg("--templates").arg(folder);
    }
    command.output().expect("lifta runs")
}

fn text(output: &Output) -> (String, String) {
    (String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

#[test]
fn a_budget_just_under_magics_sum_fails_and_one_just_over_passes() {
    let sum = magic_sum();

    let under = templates("under", Some(sum - 0.001));
    let output = report(&["fa_mirror_1"], Some(&under), &extracted());
    let (stdout, stderr) = text(&output);
    assert!(!output.status.success(), "{stdout}");
    assert!(stderr.contains(&format!("{CELL}: carry wiring {sum:.3} fF by Magic's extraction, over the budget")), "{stderr}");
    assert_eq!(stderr.lines().count(), 1, "{stderr}");

    let over = templates("over", Some(sum + 0.001));
    let output = report(&["fa_mirror_1"], Some(&over), &extracted());
    let (stdout, stderr) = text(&output);
    assert!(output.status.success(), "{stderr}");
    let line = stdout.lines().find(|line| line.trim_start().starts_with("sum ")).unwrap_or_else(|| panic!("{stdout}"));
    assert!(line.contains(&format!("{sum:.3} fF  within the budget")), "{line}");
}

#[test]
fn a_listed_row_leaves_a_missed_budget_open() {
    let list = pending("open", &format!("hv:logic  no model yet\n{ROW}  over the budget\n"));
    let output = report(&["fa_mirror_1", "--pending", &list.to_string_lossy()], None, &extracted());
    let (stdout, stderr) = text(&output);
    assert!(output.status.success(), "{stderr}");
    assert!(stdout.contains(&format!("over the budget of 2.67 fF, open in {}", list.display())), "{stdout}");
}

#[test]
fn a_listed_row_on_a_met_budget_fails() {
    let met = templates("met", Some(magic_sum() + 1.0));
    let list = pending("stale", &format!("{ROW}  over the budget\n"));
    let output = report(&["fa_mirror_1", "--pending", &list.to_string_lossy()], Some(&met), &extracted());
    let (_, stderr) = text(&output);
    assert!(!output.status.success());
    assert!(stderr.contains(&format!("so the row {ROW} must be removed from {}", list.display())), "{stderr}");
}

#[test]
fn a_missing_extraction_fails_even_when_listed() {
    let empty = scratch("empty");
    let list = pending("listed", &format!("{ROW}  over the budget\n"));
    let output = report(&["fa_mirror_1", "--pending", &list.to_string_lossy()], None, &empty);
    let (stdout, stderr) = text(&output);
    assert!(!output.status.success(), "{stdout}");
    let netlist = empty.join(format!("{CELL}.spice"));
    assert!(stderr.contains(&format!("{} is missing, so the carry budget cannot be checked", netlist.display())), "{stderr}");
    assert!(stdout.contains("the budget of 2.67 fF cannot be checked"), "{stdout}");
}

#[test]
fn a_carry_net_missing_from_the_extraction_fails() {
    let folder = scratch("no-con");
    let netlist = folder.join(format!("{CELL}.spice"));
    std::fs::write(&netlist, "* no con\n.subckt x CIN COUT\nC0 CIN VNB 2e-15\nC1 COUT VNB 4e-16\n.ends\n").unwrap();
    let output = report(&["fa_mirror_1"], None, &folder);
    let (_, stderr) = text(&output);
    assert!(!output.status.success());
    assert_eq!(stderr.trim_end(), format!("lifta: {CELL}: con is not in {}, so the carry budget cannot be checked", netlist.display()));
}

#[test]
fn an_adder_that_is_not_routed_fails() {
    let output = report(&["tests/cases/carry/unroutable_carry.stick"], None, &scratch("unroutable"));
    let (_, stderr) = text(&output);
    assert!(!output.status.success());
    let wanted = "lifta: lifta_hv__unroutable_carry: lifta_hv__unroutable_carry is not routed, so the carry budget cannot be checked";
    assert!(stderr.lines().any(|line| line == wanted), "{stderr}");
}

#[test]
fn an_adder_without_a_budget_fails() {
    let bare = templates("bare", None);
    let output = report(&["fa_mirror_1"], Some(&bare), &extracted());
    let (_, stderr) = text(&output);
    assert!(!output.status.success());
    assert!(stderr.contains("hv.toml has no carry budget for fa_mirror_1"), "{stderr}");
}

#[test]
fn the_carry_input_at_the_supply_end_fails_the_speed_rule() {
    let output = report(&["tests/cases/carry/fa_cin_at_rail.stick"], None, &scratch("rail"));
    let (stdout, stderr) = text(&output);
    assert!(!output.status.success());
    assert!(stdout.contains("speed rule            fail: 6 stacks from con"), "{stdout}");
    assert!(stderr.contains("lifta_hv__fa_cin_at_rail: fails the speed rule: "), "{stderr}");
    assert!(stderr.contains("first con [A] x2 [CIN] VGND"), "{stderr}");
}

#[test]
fn a_next_cell_without_a_source_or_a_carry_table_fails() {
    let output = report(&["tests/cases/carry/inv_next_nowhere.stick"], None, &scratch("nowhere"));
    let (stdout, stderr) = text(&output);
    assert!(!output.status.success());
    assert!(stderr.contains("tests/cases/carry/inv_next_nowhere.stick:14: next = \"nowhere\" names no cell source"), "{stderr}");
    assert!(stdout.contains("carry input of nowhere"), "{stdout}");

    let output = report(&["tests/cases/carry/inv_next_plain.stick"], None, &scratch("plain"));
    let (_, stderr) = text(&output);
    assert!(!output.status.success());
    assert!(stderr.contains("inv_1 has no [carry] table"), "{stderr}");
}

#[test]
fn a_next_cell_named_unlike_its_file_stops_the_report() {
    let output = report(
        &["tests/cases/carry/inv_next_plain.stick", "--cells", "tests/cases/carry/misnamed"],
        None,
        &scratch("misnamed"),
    );
    let (_, stderr) = text(&output);
    assert!(!output.status.success());
    assert_eq!(stderr.trim_end(), "lifta: tests/cases/carry/misnamed/inv_1.stick:2: the cell is named inv_one, not inv_1 as its file");
}

#[test]
fn a_garbled_or_missing_stick_stops_the_report() {
    let output = report(&["tests/cases/carry/garbled_carry.stick"], None, &scratch("garbled"));
    let (stdout, stderr) = text(&output);
    assert!(!output.status.success());
    assert!(stdout.is_empty(), "{stdout}");
    assert!(stderr.starts_with("lifta: tests/cases/carry/garbled_carry.stick:14:1: unknown key `nxet` in [carry]"), "{stderr}");
    assert_eq!(stderr.lines().count(), 1, "{stderr}");

    let output = report(&["tests/cases/carry/absent.stick"], None, &scratch("absent"));
    let (_, stderr) = text(&output);
    assert!(!output.status.success());
    assert!(stderr.starts_with("lifta: tests/cases/carry/absent.stick: "), "{stderr}");
}

#[test]
fn a_garbled_or_missing_pending_list_stops_the_report() {
    let list = pending("garbled-list", &format!("hv:logic  no model yet\n{ROW}\n"));
    let output = report(&["inv_1", "--pending", &list.to_string_lossy()], None, &scratch("garbled-list-run"));
    let (_, stderr) = text(&output);
    assert!(!output.status.success());
    assert!(stderr.contains(&format!("{}:2: row {ROW} has no reason", list.display())), "{stderr}");

    let output = report(&["inv_1", "--pending", "tests/cases/carry/no_such_pending"], None, &scratch("no-list"));
    let (_, stderr) = text(&output);
    assert!(!output.status.success());
    assert!(stderr.contains("tests/cases/carry/no_such_pending: "), "{stderr}");
}

fn failure(output: &Output) -> String {
    let (stdout, stderr) = text(output);
    assert!(!output.status.success(), "{stdout}");
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    stderr
}

#[test]
fn a_netlist_without_its_ends_fails_with_its_last_line() {
    let stderr = failure(&report(&["fa_mirror_1"], None, &root().join("tests/cases/report/cut")));
    let wanted = format!("tests/cases/report/cut/{CELL}.spice:6: the netlist ends without the .ends of .subckt {CELL} (line 2)\n");
    assert!(stderr.ends_with(&wanted), "{stderr}");

    // the extraction cut to its first 100 lines, whose sum would meet the budget, fails as well
    let text = std::fs::read_to_string(extracted().join(format!("{CELL}.spice"))).unwrap();
    let folder = scratch("cut-100");
    let netlist = folder.join(format!("{CELL}.spice"));
    std::fs::write(&netlist, text.lines().take(100).map(|line| format!("{line}\n")).collect::<String>()).unwrap();
    let list = pending("cut-100-list", &format!("{ROW}  over the budget\n"));
    let stderr = failure(&report(&["fa_mirror_1", "--pending", &list.to_string_lossy()], None, &folder));
    assert_eq!(stderr, format!("lifta: {}:100: the netlist ends without the .ends of .subckt {CELL} (line 2)\n", netlist.display()));
}

#[test]
fn a_capacitor_without_scale_or_exponent_fails_with_its_line() {
    let stderr = failure(&report(&["fa_mirror_1"], None, &root().join("tests/cases/report/unitless")));
    assert!(stderr.contains(&format!("tests/cases/report/unitless/{CELL}.spice:6: cannot read the capacitor `Cw2 COUT VGND 0.3158`")), "{stderr}");
    assert!(stderr.ends_with("so it would be read as 0.3158 F\n"), "{stderr}");

    // the extraction with its last capacitor's value cut to 0.3158
    let text = std::fs::read_to_string(extracted().join(format!("{CELL}.spice"))).unwrap();
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let last = lines.iter().rposition(|line| line.starts_with('C')).expect("the extraction holds capacitors");
    let mut words: Vec<&str> = lines[last].split_whitespace().collect();
    words[3] = "0.3158";
    lines[last] = words.join(" ");
    let folder = scratch("unitless");
    let netlist = folder.join(format!("{CELL}.spice"));
    std::fs::write(&netlist, lines.join("\n") + "\n").unwrap();
    let list = pending("unitless-list", &format!("{ROW}  over the budget\n"));
    let stderr = failure(&report(&["fa_mirror_1", "--pending", &list.to_string_lossy()], None, &folder));
    assert!(stderr.starts_with(&format!("lifta: {}:{}: cannot read the capacitor", netlist.display(), last + 1)), "{stderr}");
}

// a figure wider than its column stays apart from the one before it
#[test]
fn a_wide_figure_does_not_run_into_the_estimate() {
    let output = report(&["fa_mirror_1"], None, &root().join("tests/cases/report/wide"));
    let (stdout, stderr) = text(&output);
    assert!(!output.status.success());
    let line = stdout.lines().find(|line| line.trim_start().starts_with("con ")).unwrap_or_else(|| panic!("{stdout}"));
    let words: Vec<&str> = line.split_whitespace().collect();
    assert_eq!(words.len(), 5, "{line}");
    assert_eq!(words[3..], ["1234.500", "fF"], "{line}");
    assert!(stderr.contains(&format!("{CELL}: carry wiring ")) && stderr.contains(" fF by Magic's extraction, over the budget of "), "{stderr}");
}
