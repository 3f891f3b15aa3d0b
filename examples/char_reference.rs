use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use lifta::char::{self, spice, Context};
use lifta::stick::Stick;
use lifta::template::Template;

const REFERENCE: &str = "tests/cases/char/reference_tt.txt";
const CORNER: &str = "tt_025C_3v30";
const KINDS: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
const POINTS: usize = char::POINTS * char::POINTS;

/// Entries agree within 1 %, or within 0.5 ps where that is wider, as signoff's rebuilt check has it.
const SHARE: f64 = 0.01;
const FLOOR_PS: f64 = 0.5;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

type Arc = (String, String, String);

#[derive(Debug, Default)]
struct Reference {
    netlists: BTreeMap<String, String>,
    slews: BTreeMap<Arc, Vec<f64>>,
    loads: BTreeMap<Arc, Vec<f64>>,
    tables: BTreeMap<(String, Arc), Vec<f64>>,
}

fn read_reference(path: &Path) -> Result<Reference, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let mut reference = Reference::default();
    for (at, line) in text.lines().enumerate() {
        let place = format!("{}:{}", path.display(), at + 1);
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() || words[0].starts_with('#') {
            continue;
        }
        if words[0] == "netlist" {
            match words[..] {
                [_, cell, digest] if digest.len() == 16 && digest.chars().all(|c| c.is_ascii_hexdigit()) => {
                    reference.netlists.insert(cell.to_string(), digest.to_string());
                }
                _ => return Err(format!("{place}: `{line}` is not `netlist CELL DIGEST`")),
            }
            continue;
        }
        if words.len() < 4 {
            return Err(format!("{place}: `{line}` names no cell, input and output"));
        }
        let arc = (words[1].to_string(), words[2].to_string(), words[3].to_string());
        let values: Vec<f64> = words[4..]
            .iter()
            .map(|word| word.parse::<f64>().ok().filter(|value| value.is_finite() && *value > 0.0).ok_or_else(|| format!("{place}: `{word}` is not a positive number")))
            .collect::<Result<_, _>>()?;
        let (wanted, list) = match words[0] {
            "slews" => (char::POINTS, reference.slews.entry(arc).or_default()),
            "loads" => (char::POINTS, reference.loads.entry(arc).or_default()),
            kind if KINDS.contains(&kind) => (POINTS, reference.tables.entry((kind.to_string(), arc)).or_default()),
            other => return Err(format!("{place}: `{other}` is no kind of line that the reference holds")),
        };
        if values.len() != wanted {
            return Err(format!("{place}: {} values, and {wanted} are needed", values.len()));
        }
        if !list.is_empty() {
            return Err(format!("{place}: the line is given twice"));
        }
        *list = values;
    }
    for (kind, arc) in reference.tables.keys() {
        if !reference.netlists.contains_key(&arc.0) || !reference.loads.contains_key(arc) || !reference.slews.contains_key(arc) {
            return Err(format!("{}: {kind} of {} {} {} has no netlist, slews or loads line", path.display(), arc.0, arc.1, arc.2));
        }
    }
    for arc in reference.loads.keys() {
        if let Some(kind) = KINDS.iter().find(|kind| !reference.tables.contains_key(&(kind.to_string(), arc.clone()))) {
            return Err(format!("{}: {} {} {} has no {kind} table", path.display(), arc.0, arc.1, arc.2));
        }
    }
    if reference.tables.is_empty() {
        return Err(format!("{}: holds no table", path.display()));
    }
    Ok(reference)
}

/// FNV-1a over the bytes, 64 bits, as benches/char_reference.py writes it.
fn digest(data: &[u8]) -> String {
    let mut value: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in data {
        value = (value ^ u64::from(*byte)).wrapping_mul(0x0100_0000_01b3);
    }
    format!("{value:016x}")
}

/// The entry that strays furthest, as (index, share of its allowance used), over the pairs of
/// reference and new values. A share above 1 fails.
fn worst(reference: &[f64], found: &[f64]) -> Option<(usize, f64)> {
    let mut result: Option<(usize, f64)> = None;
    for (at, (old, new)) in reference.iter().zip(found).enumerate() {
        let allowed = (old.abs() * SHARE).max(FLOOR_PS);
        let used = (new - old).abs() / allowed;
        if result.is_none_or(|(_, most)| used > most) {
            result = Some((at, used));
        }
    }
    result
}

fn compare(name: &str, reference: &[f64], found: &[f64]) -> Result<(), String> {
    if reference.len() != found.len() {
        return Err(format!("{name}: {} entries against {} in the reference", found.len(), reference.len()));
    }
    match worst(reference, found) {
        Some((at, used)) if used > 1.0 => Err(format!(
            "{name}: entry {at} (row {}, column {}) is {:.3} against {:.3} in the reference",
            at / char::POINTS,
            at % char::POINTS,
            found[at],
            reference[at]
        )),
        Some(_) => Ok(()),
        None => Err(format!("{name}: no entries")),
    }
}

/// Characterises one arc of the reference as lifta char does, and compares its slews, loads and
/// tables.
fn check_arc(reference: &Reference, arc: &Arc, folder: &Path) -> Result<(), String> {
    let (cell, input, output) = arc;
    let root = root();
    let template = Template::load(&root.join("templates/hv.toml")).map_err(|error| error.to_string())?;
    let settings = char::Settings::read(&template.path).map_err(|error| error.to_string())?;
    let corner = char::corner(&root.join("signoff/hv.limits.toml"), CORNER).map_err(|error| error.to_string())?;
    let kit = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let models = spice::section(&PathBuf::from(kit).join("sky130A/libs.tech/combined/sky130.lib.spice"), &corner.process).map_err(|error| error.to_string())?;

    let extracted = root.join("build/extracted");
    let netlist = extracted.join(format!("{cell}.spice"));
    let data = std::fs::read(&netlist).map_err(|error| format!("{}: {error}; make lib writes it", netlist.display()))?;
    if digest(&data) != reference.netlists[cell] {
        return Err(format!("{}: not the netlist that {REFERENCE} was made from; write the reference again as its header says", netlist.display()));
    }
    let short = cell.rsplit_once("__").map_or(cell.as_str(), |(_, short)| short);
    let stick = Stick::load(&root.join("cells").join(format!("{short}.stick"))).map_err(|error| error.to_string())?;
    let spec = char::cell_spec(&stick, &template, &extracted, &root.join("build/hv/lef")).map_err(|error| error.to_string())?;
    let context = Context { corner: &corner, settings: &settings, models: &models, folder };
    let found_arc = char::arcs(&spec).into_iter().find(|found| found.input == *input && found.output == *output).ok_or_else(|| format!("{cell} has no arc from {input} to {output}"))?;
    let probe = char::probe(&context, &spec).map_err(|error| error.to_string())?;
    let result = char::arc_tables(&context, &spec, &found_arc, &probe).map_err(|error| error.to_string())?;

    let name = |what: &str| format!("{cell} {input} to {output}, {what}");
    let slews: Vec<f64> = settings.slews.iter().map(|slew| slew * 1e12).collect();
    compare(&name("slews"), &reference.slews[arc], &slews)?;
    let loads: Vec<f64> = settings.loads(probe.max_capacitance[output]).iter().map(|load| load * 1e15).collect();
    compare(&name("loads"), &reference.loads[arc], &loads)?;
    for (kind, grid) in KINDS.iter().zip([&result.delay[0], &result.delay[1], &result.slew[0], &result.slew[1]]) {
        let values: Vec<f64> = grid.iter().flatten().map(|value| value * 1e12).collect();
        compare(&name(kind), &reference.tables[&(kind.to_string(), arc.clone())], &values)?;
    }
    Ok(())
}

fn main() {
    let reference = read_reference(&root().join(REFERENCE)).unwrap_or_else(|error| {
        eprintln!("{error}");
        std::process::exit(1)
    });
    let scratch = std::env::temp_dir().join(format!("lifta-char-reference-{}", std::process::id()));
    let arcs: Vec<Arc> = reference.loads.keys().cloned().collect();
    let outcomes: Vec<Result<(), String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = arcs
            .chunks(arcs.len().div_ceil(2))
            .map(|part| {
                let (reference, scratch) = (&reference, &scratch);
                scope.spawn(move || part.iter().map(|arc| check_arc(reference, arc, &scratch.join(&arc.0))).collect::<Vec<_>>())
            })
            .collect();
        handles.into_iter().flat_map(|handle| handle.join().expect("arc thread")).collect()
    });
    let _ = std::fs::remove_dir_all(&scratch);
    let failed: Vec<String> = outcomes.into_iter().filter_map(Result::err).collect();
    if !failed.is_empty() {
        eprintln!("{}", failed.join("\n"));
        eprintln!("CHARREF FAIL: {} of {} arcs", failed.len(), arcs.len());
        std::process::exit(1);
    }
    println!("CHARREF PASS: {} arcs within 1 % or 0.5 ps of {REFERENCE}", arcs.len());
}

#[cfg(test)]
mod tests {
    use super::*;

    // the reference and the comparison

    fn written(name: &str, text: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("lifta-char-reference-cases-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn the_committed_reference_reads() {
        let reference = read_reference(&root().join(REFERENCE)).unwrap();
        assert_eq!(reference.netlists.len(), 3);
        assert_eq!(reference.loads.len(), 3);
        assert_eq!(reference.tables.len(), 12);
        assert!(reference.tables.values().all(|values| values.len() == POINTS));
    }

    #[test]
    fn a_missing_or_garbled_reference_fails_naming_the_file_and_line() {
        let missing = read_reference(&root().join("tests/cases/char/absent.txt")).unwrap_err();
        assert!(missing.starts_with(&format!("{}: ", root().join("tests/cases/char/absent.txt").display())), "{missing}");

        let text = std::fs::read_to_string(root().join(REFERENCE)).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        let at = lines.iter().position(|line| line.starts_with("cell_rise ")).unwrap();
        let mut cases = Vec::new();
        let mut edited = lines.clone();
        let garbled = lines[at].replacen(" 2", " 2.x", 1);
        edited[at] = &garbled;
        cases.push(("garbled", edited.join("\n"), format!(":{}: `", at + 1)));
        let short = lines[at].rsplit_once(' ').unwrap().0.to_string();
        let mut edited = lines.clone();
        edited[at] = &short;
        cases.push(("short", edited.join("\n"), format!(":{}: 48 values, and 49 are needed", at + 1)));
        let mut edited = lines.clone();
        edited.insert(at, lines[at]);
        cases.push(("twice", edited.join("\n"), format!(":{}: the line is given twice", at + 2)));
        let mut edited = lines.clone();
        edited.remove(at);
        cases.push(("gone", edited.join("\n"), "has no cell_rise table".to_string()));
        let unknown = lines[at].replacen("cell_rise", "cell_rose", 1);
        let mut edited = lines.clone();
        edited[at] = &unknown;
        cases.push(("unknown", edited.join("\n"), "`cell_rose` is no kind of line".to_string()));
        let netlist = lines.iter().position(|line| line.starts_with("netlist ")).unwrap();
        let mut edited = lines.clone();
        edited[netlist] = "netlist lifta_hv__fa_mirror_1 12345";
        cases.push(("digest", edited.join("\n"), format!(":{}: `netlist", netlist + 1)));
        cases.push(("empty", "# nothing\n".to_string(), "holds no table".to_string()));
        for (name, text, message) in cases {
            let path = written(&format!("{name}.txt"), &text);
            let error = read_reference(&path).unwrap_err();
            assert!(error.starts_with(&path.display().to_string()) && error.contains(&message), "{name}: {error}");
        }
    }

    #[test]
    fn an_entry_at_one_percent_passes_and_one_just_past_it_fails() {
        compare("a", &[1000.0, 200.0], &[1010.0, 200.0]).unwrap();
        compare("a", &[1000.0, 200.0], &[990.0, 200.0]).unwrap();
        let error = compare("a", &[1000.0, 200.0], &[1010.2, 200.0]).unwrap_err();
        assert_eq!(error, "a: entry 0 (row 0, column 0) is 1010.200 against 1000.000 in the reference");
        assert!(compare("a", &[1000.0, 200.0], &[989.8, 200.0]).is_err());

        // below 50 ps the 0.5 ps floor is the wider allowance
        compare("a", &[20.0], &[20.5]).unwrap();
        assert!(compare("a", &[20.0], &[20.51]).is_err());

        assert!(compare("a", &[1.0, 2.0], &[1.0]).is_err());
        assert!(compare("a", &[], &[]).is_err());
    }

    #[test]
    fn the_worst_entry_is_found_in_either_order() {
        let reference = [100.0, 100.0, 100.0];
        assert_eq!(worst(&reference, &[100.2, 100.7, 100.0]).unwrap().0, 1);
        assert_eq!(worst(&reference, &[100.7, 100.2, 100.0]).unwrap().0, 0);
        assert_eq!(worst(&reference, &[100.0, 99.6, 100.9]).unwrap().0, 2);
        assert_eq!(worst(&reference, &[100.9, 99.6, 100.0]).unwrap().0, 0);
    }

    #[test]
    fn the_digest_is_fnv_1a() {
        assert_eq!(digest(b""), "cbf29ce484222325");
        assert_eq!(digest(b"a"), "af63dc4c8601ec8c");
    }
}
