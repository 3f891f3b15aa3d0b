use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

const LIST: &str = "signoff/pending";

#[derive(Debug)]
struct Row {
    line: usize,
    key: String,
    reason: String,
    own: Option<(String, String)>,
}

fn parse(file: &str, text: &str) -> Result<Vec<Row>, String> {
    let mut rows = Vec::new();
    let mut seen: BTreeMap<String, usize> = BTreeMap::new();

    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }

        let (key, reason) = match trimmed.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => (trimmed, ""),
        };
        if reason.is_empty() {
            return Err(format!("{file}:{line}: row {key} has no reason"));
        }

        let parts: Vec<&str> = key.split(':').collect();
        if parts.len() < 2 || parts.iter().any(|part| part.is_empty()) {
            return Err(format!("{file}:{line}: malformed key {key:?}, expected NAME:CHECK[:ITEM]"));
        }

        let own = if parts[0] == "lifta" {
            if parts.len() != 3 {
                return Err(format!("{file}:{line}: malformed key {key:?}, expected lifta:KIND:NAME"));
            }
            Some((parts[1].to_string(), parts[2].to_string()))
        } else {
            None
        };

        if let Some(first) = seen.insert(key.to_string(), line) {
            return Err(format!("{file}:{line}: key {key} repeats the row on line {first}"));
        }
        rows.push(Row { line, key: key.to_string(), reason: reason.to_string(), own });
    }
    Ok(rows)
}

// the file or folder whose presence means the row's subject is built; None where nothing can show it
fn evidence(kind: &str, name: &str) -> Result<Option<Vec<PathBuf>>, String> {
    let paths = match kind {
        "cell" => match name.strip_prefix("lifta_") {
            Some(rest) => match rest.split_once("__") {
                Some((template, cell)) if !template.is_empty() && !cell.is_empty() => vec![
                    PathBuf::from(format!("templates/{template}.toml")),
                    PathBuf::from(format!("cells/{cell}.stick")),
                ],
                _ => return Err(format!("cell {name} is not lifta_TEMPLATE__CELL")),
            },
            None => vec![PathBuf::from(format!("cells/{name}.stick"))],
        },
        "view" => match name {
            "mag" | "verilog" => vec![PathBuf::from(format!("src/write/{name}.rs"))],
            "liberty" => vec![PathBuf::from("src/char.rs")],
            "datasheet" => vec![PathBuf::from("doc/datasheets")],
            _ => return Err(format!("unknown view {name}")),
        },
        "template" => vec![PathBuf::from(format!("templates/{name}.toml"))],
        "fault" => vec![PathBuf::from(format!("tests/faults/{name}.patch"))],
        "block" => vec![PathBuf::from(format!("block/{name}.v"))],
        "bench" => vec![PathBuf::from(format!("benches/{name}.py"))],
        "study" | "report" | "char" | "figure" | "deck" => return Ok(None),
        _ => return Err(format!("unknown kind {kind}")),
    };
    Ok(Some(paths))
}

// a gap in signoff's decks stays open until signoff judges the rule, so its row cannot be probed. The
// reason must start with 'tool:' and name the project's check that stands in, which must exist.
fn stand_in(root: &Path, reason: &str) -> Result<(), String> {
    if !reason.starts_with("tool:") {
        return Err("a deck row's reason must start with 'tool:'".to_string());
    }
    let checks: Vec<&str> = reason
        .split_whitespace()
        .map(|word| word.trim_end_matches([',', ';', '.', ')']))
        .filter(|word| word.starts_with("checks/") && word.ends_with(".py"))
        .collect();
    if checks.is_empty() {
        return Err("a deck row's reason must name the check in checks/ that stands in".to_string());
    }
    match checks.iter().find(|check| !root.join(check).is_file()) {
        Some(check) => Err(format!("{check} stands in, but it does not exist")),
        None => Ok(()),
    }
}

fn check(root: &Path, file: &str, text: &str) -> Result<usize, Vec<String>> {
    let rows = parse(file, text).map_err(|error| vec![error])?;
    let mut errors = Vec::new();

    for row in &rows {
        let Some((kind, name)) = &row.own else { continue };
        if kind == "deck" {
            if let Err(error) = stand_in(root, &row.reason) {
                errors.push(format!("{file}:{}: {}: {error}", row.line, row.key));
            }
        }
        match evidence(kind, name) {
            Err(error) => errors.push(format!("{file}:{}: {error}", row.line)),
            Ok(Some(paths)) if paths.iter().all(|path| root.join(path).exists()) => {
                let shown: Vec<String> = paths.iter().map(|path| path.display().to_string()).collect();
                errors.push(format!(
                    "{file}:{}: {} is built ({} present), so the row must go",
                    row.line,
                    row.key,
                    shown.join(" and ")
                ));
            }
            Ok(_) => {}
        }
    }

    if errors.is_empty() {
        Ok(rows.len())
    } else {
        Err(errors)
    }
}

#[test]
fn pending_rows_name_nothing_built() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let text = fs::read_to_string(root.join(LIST)).unwrap_or_else(|error| panic!("{LIST}: {error}"));
    match check(root, LIST, &text) {
        Ok(count) => assert!(count > 0, "{LIST} holds no rows"),
        Err(errors) => panic!("{}", errors.join("\n")),
    }
}

// scratch project
fn project(tag: &str, files: &[&str]) -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("pending_{tag}"));
    let _ = fs::remove_dir_all(&root);
    for file in files {
        let path = root.join(file);
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::write(&path, "").unwrap();
    }
    fs::create_dir_all(&root).unwrap();
    root
}

#[test]
fn pending_row_for_existing_hv_cell_fails() {
    let root = project("hv_cell", &["templates/hv.toml", "cells/ha_1.stick"]);
    let text = "hv:logic  no Verilog model yet\nlifta:cell:lifta_hv__ha_1  not built yet\n";
    let errors = check(&root, "pending", text).unwrap_err();
    assert_eq!(errors.len(), 1);
    assert!(errors[0].starts_with("pending:2: lifta:cell:lifta_hv__ha_1 is built"), "{}", errors[0]);
}

#[test]
fn pending_row_for_hd_cell_waits_for_the_template() {
    let root = project("hd_cell", &["templates/hv.toml", "cells/inv_1.stick"]);
    let text = "lifta:cell:lifta_hd__inv_1  the hd template is not built yet\n";
    assert_eq!(check(&root, "pending", text), Ok(1));

    fs::write(root.join("templates/hd.toml"), "").unwrap();
    let errors = check(&root, "pending", text).unwrap_err();
    assert!(errors[0].starts_with("pending:1: lifta:cell:lifta_hd__inv_1 is built"), "{}", errors[0]);
}

#[test]
fn pending_rows_for_views_templates_and_cells_without_template() {
    let root = project("views", &["src/write/mag.rs", "src/char.rs", "templates/hd.toml", "cells/retention.stick"]);
    for (text, built) in [
        ("lifta:view:mag  not written yet\n", true),
        ("lifta:view:verilog  not written yet\n", false),
        ("lifta:view:liberty  not written yet\n", true),
        ("lifta:view:datasheet  not written yet\n", false),
        ("lifta:template:hd  not written yet\n", true),
        ("lifta:template:hx  not written yet\n", false),
        ("lifta:cell:retention  next release\n", true),
        ("lifta:cell:power_switch  next release\n", false),
        ("lifta:study:adder-estimate  needs the block\n", false),
    ] {
        assert_eq!(check(&root, "pending", text).is_err(), built, "{text}");
    }
}

// lifta report reads these rows, and a row stays while its budget is missed even though the cell is built
#[test]
fn pending_carry_wiring_rows_stay_while_their_cells_exist() {
    let root = project("carry_wiring", &["templates/hv.toml", "cells/fa_mirror_1.stick", "cells/fa_odd_1.stick"]);
    let text = "lifta:figure:carry-wiring-fa_mirror_1  over the budget\nlifta:figure:carry-wiring-fa_odd_1  over the budget\n";
    assert_eq!(check(&root, "pending", text), Ok(2));
}

#[test]
fn pending_row_for_datasheets_looks_in_doc() {
    let text = "lifta:view:datasheet  the datasheets need the Liberty first\n";
    let root = project("datasheet_docs", &["docs/datasheets/lifta_hv__inv_1.md"]);
    assert_eq!(check(&root, "pending", text), Ok(1));

    let root = project("datasheet_doc", &["doc/datasheets/lifta_hv__inv_1.md"]);
    let errors = check(&root, "pending", text).unwrap_err();
    assert!(errors[0].starts_with("pending:1: lifta:view:datasheet is built"), "{}", errors[0]);
}

#[test]
fn pending_garbled_rows_fail() {
    let root = project("garbled", &[]);
    for (text, message) in [
        ("hv:logic\n", "pending:1: row hv:logic has no reason"),
        ("hv:logic  no model yet\nhv:logic  again\n", "pending:2: key hv:logic repeats the row on line 1"),
        ("# open items\n\nsome words here\n", "pending:3: malformed key \"some\""),
        ("hv::logic  empty check name\n", "pending:1: malformed key \"hv::logic\""),
        ("lifta:cell  no name\n", "pending:1: malformed key \"lifta:cell\""),
        ("lifta:gadget:x  not built yet\n", "pending:1: unknown kind gadget"),
        ("lifta:view:svg  not built yet\n", "pending:1: unknown view svg"),
        ("lifta:cell:lifta_hv_inv_1  not built yet\n", "pending:1: cell lifta_hv_inv_1 is not"),
    ] {
        let errors = check(&root, "pending", text).unwrap_err();
        assert!(errors[0].starts_with(message), "{text:?} gave {errors:?}");
    }
}

#[test]
fn pending_reason_may_hold_colons_and_tabs() {
    let root = project("reasons", &[]);
    let text = "hv:spec:carry_penalty_fa_odd_1\tmisses 15 % at ss: 17.2 %\n";
    assert_eq!(check(&root, "pending", text), Ok(1));
}

#[test]
fn pending_deck_rows_name_a_stand_in_that_exists() {
    let root = project("deck", &["checks/layers.py"]);
    let good = "lifta:deck:hvntm.3  tool: the deck passes a short band; checks/layers.py stands in\n";
    assert_eq!(check(&root, "pending", good), Ok(1));

    for (text, message) in [
        (
            "lifta:deck:hvntm.3  the deck passes a short band; checks/layers.py stands in\n",
            "pending:1: lifta:deck:hvntm.3: a deck row's reason must start with 'tool:'",
        ),
        (
            "lifta:deck:hvntm.3  tool: the deck passes a short band, and nothing stands in\n",
            "pending:1: lifta:deck:hvntm.3: a deck row's reason must name the check",
        ),
        (
            "lifta:deck:hvntm.3  tool: the deck passes a short band; checks/wells.py stands in\n",
            "pending:1: lifta:deck:hvntm.3: checks/wells.py stands in, but it does not exist",
        ),
    ] {
        let errors = check(&root, "pending", text).unwrap_err();
        assert_eq!(errors.len(), 1, "{errors:?}");
        assert!(errors[0].starts_with(message), "{text:?} gave {errors:?}");
    }
}
