use std::path::PathBuf;

use lifta::liberty::Library;

// the kit's own library, as an ordinary Liberty file of another writer
#[test]
fn the_kit_s_typical_hd_library_is_read() {
    let kit = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the kit for this test");
    let path = PathBuf::from(kit).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    let library = Library::load(&path).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(library.name(), "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!(library.time_unit().unwrap(), 1e-9);

    let cell = library.cell("sky130_fd_sc_hd__fa_1").unwrap_or_else(|error| panic!("{error}"));
    let inputs: Vec<&str> = cell.pins_of("input").map(|pin| pin.name.as_str()).collect();
    assert_eq!(inputs, ["A", "B", "CIN"]);
    let sum = cell.pins_of("output").find(|pin| pin.name == "SUM").unwrap();
    let senses: Vec<(String, String)> = sum.arcs.iter().map(|arc| (arc.related.join(" "), arc.sense.clone().unwrap_or_default())).collect();
    assert_eq!(senses.len(), 6);
    assert!(senses.contains(&("CIN".to_string(), "negative_unate".to_string())), "{senses:?}");
    for arc in &sum.arcs {
        for table in [&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition] {
            let table = table.as_ref().unwrap();
            assert_eq!((table.index_1.len(), table.index_2.len()), (7, 7));
            assert!(table.values.iter().flatten().all(|value| *value > 0.0));
        }
    }
    let count = library.root.children("cell").inspect(|group| { library.cell(group.name()).unwrap_or_else(|error| panic!("{error}")); }).count();
    assert!(count > 400, "{count} cells");
}

// a quote left out before a continued table row is named on its own line in the library's own Liberty
#[test]
fn a_quote_left_out_in_the_committed_liberty_is_named_on_its_line() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let text = std::fs::read_to_string(root.join("lib/hv/lib/tt_025C_3v30/lifta_hv__tt_025C_3v30.lib")).unwrap();
    let (index, line) = text.lines().enumerate().find(|(_, line)| line.trim_end().ends_with("\", \\")).expect("a continued table row");
    let cut = line.replacen("\", \\", ", \\", 1);
    let changed: Vec<&str> = text.lines().enumerate().map(|(at, original)| if at == index { cut.as_str() } else { original }).collect();
    let folder = root.join("target").join("liberty-tests");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("unclosed.lib");
    std::fs::write(&path, changed.join("\n")).unwrap();
    let error = Library::load(&path).unwrap_err().to_string();
    let column = line.find('"').unwrap() + 1;
    assert!(error.ends_with(&format!("unclosed.lib:{}:{column}: the string is not closed on its line", index + 1)), "{error}");
}
