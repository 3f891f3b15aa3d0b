use std::fmt::Write;
use std::path::Path;

use crate::error::{Error, Result};
use crate::geom::CellClass;
use crate::liberty::{Cell, Library, Table};
use crate::logic;
use crate::stick::Stick;
use crate::template::Template;
use crate::write::{replace_file, template_note};

/// One specify path, with its delays in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct DelayPath {
    pub input: String,
    pub output: String,
    pub rise: f64,
    pub fall: f64,
}

// Every delay is the middle entry of its table, row (n - 1) / 2 of index_1 (input transition) and
// column (m - 1) / 2 of index_2 (load), counted from 0. A model that carries one delay per edge then
// sits mid-range in both slew and load instead of at a corner of the characterised range.
pub fn middle(table: &Table) -> f64 {
    let row = &table.values[(table.values.len() - 1) / 2];
    row[(row.len() - 1) / 2]
}

fn supplies(stick: &Stick) -> &'static [(&'static str, &'static str)] {
    if stick.class == CellClass::WellTap {
        &[("VPWR", "supply1"), ("VGND", "supply0")]
    } else {
        &[("VPWR", "supply1"), ("VGND", "supply0"), ("VPB", "supply1"), ("VNB", "supply0")]
    }
}

fn names(pins: &[String]) -> String {
    if pins.is_empty() {
        "none".to_string()
    } else {
        pins.join(", ")
    }
}

fn function(stick: &Stick, output: &str) -> Result<logic::Expr> {
    logic::parse(&stick.function[output]).map_err(|(_, message)| {
        Error::input(&stick.path, stick.lines.get("function").copied().unwrap_or(1), None, format!("function of `{output}` does not parse: {message}"))
    })
}

/// The cell's paths from its Liberty arcs, in the order of the stick's outputs and inputs.
pub fn paths(stick: &Stick, library: &Library, cell: &Cell) -> Result<Vec<DelayPath>> {
    let file = &library.path;
    let scale = library.time_unit()? / 1e-9;

    // pins against the stick
    for (direction, expected) in [("input", &stick.inputs), ("output", &stick.outputs)] {
        let mut found: Vec<String> = cell.pins_of(direction).map(|pin| pin.name.clone()).collect();
        let mut wanted = expected.clone();
        found.sort();
        wanted.sort();
        if found != wanted {
            return Err(Error::input(
                file,
                cell.line,
                None,
                format!("{} has the {direction} pins {} here and {} in {}", cell.name, names(&found), names(&wanted), stick.path.display()),
            ));
        }
    }
    if let Some(pin) = cell.pins.iter().find(|pin| pin.direction != "input" && pin.direction != "output") {
        return Err(Error::input(file, pin.line, None, format!("the pin {} of {} is {}, and only input and output pins are read", pin.name, cell.name, pin.direction)));
    }

    let mut found = Vec::new();
    for output in &stick.outputs {
        let pin = cell.pins_of("output").find(|pin| &pin.name == output).ok_or_else(|| Error::Other(format!("{}: no pin {output}", file.display())))?;
        let function = function(stick, output)?;
        for arc in &pin.arcs {
            if let Some(kind) = arc.timing_type.as_deref().filter(|kind| *kind != "combinational") {
                return Err(Error::input(file, arc.line, None, format!("the arc of {output} has timing_type {kind}, and only combinational arcs make specify paths")));
            }
            if let Some(related) = arc.related.iter().find(|related| !stick.inputs.contains(related)) {
                return Err(Error::input(file, arc.line, None, format!("the arc of {output} is related to {related}, which is not an input of {}", cell.name)));
            }
        }

        // an arc of several timing groups (unate senses, states) takes the slowest of them
        for input in &stick.inputs {
            let arcs: Vec<_> = pin.arcs.iter().filter(|arc| arc.related.contains(input)).collect();
            if arcs.is_empty() {
                if function.vars().contains(input) {
                    return Err(Error::input(file, pin.line, None, format!("{} has no arc from {input} to {output}, which its function depends on", cell.name)));
                }
                continue;
            }
            let mut delays = [f64::NEG_INFINITY; 2];
            for arc in &arcs {
                for (slot, (table, kind)) in [(&arc.cell_rise, "cell_rise"), (&arc.cell_fall, "cell_fall")].into_iter().enumerate() {
                    let table = table.as_ref().ok_or_else(|| Error::input(file, arc.line, None, format!("the arc from {input} to {output} has no {kind}")))?;
                    delays[slot] = delays[slot].max(middle(table) * scale);
                }
            }
            found.push(DelayPath { input: input.clone(), output: output.clone(), rise: delays[0], fall: delays[1] });
        }
    }
    Ok(found)
}

/// The cell's model, with the ports as the kit's cell models have them: the supplies are ports only
/// under USE_POWER_PINS, and supply nets otherwise. `timing` gives the Liberty's path and the paths
/// of a cell with logic pins.
pub fn verilog(stick: &Stick, template: &Template, timing: Option<(&Path, &[DelayPath])>) -> Result<String> {
    let name = template.cell_name(&stick.name);
    let logic_pins = !stick.inputs.is_empty() || !stick.outputs.is_empty();
    if logic_pins && timing.is_none() {
        return Err(Error::Other(format!("{}: {name} has logic pins, and its delays need a Liberty", stick.path.display())));
    }
    let source = match timing {
        Some((liberty, _)) => format!("{} and {}", stick.path.display(), liberty.display()),
        None => stick.path.display().to_string(),
    };
    let signals: Vec<&String> = stick.outputs.iter().chain(&stick.inputs).collect();
    let supplies = supplies(stick);
    let header = |ports: Vec<&str>| format!("module {name} ({});", ports.join(", "));

    let mut text = String::new();
    let _ = writeln!(text, "// generated by lifta from {source} for {}", template_note(template));
    text.push_str("`timescale 1ns / 1ps\n`default_nettype none\n\n`celldefine\n");

    // ports
    let mut powered: Vec<&str> = signals.iter().map(|port| port.as_str()).collect();
    powered.extend(supplies.iter().map(|(port, _)| *port));
    let _ = writeln!(text, "`ifdef USE_POWER_PINS\n{}", header(powered));
    for (port, _) in supplies {
        let _ = writeln!(text, "    input {port};");
    }
    let _ = writeln!(text, "`else\n{}", header(signals.iter().map(|port| port.as_str()).collect()));
    for (port, net) in supplies {
        let _ = writeln!(text, "    {net} {port};");
    }
    text.push_str("`endif\n");
    for output in &stick.outputs {
        let _ = writeln!(text, "    output {output};");
    }
    for input in &stick.inputs {
        let _ = writeln!(text, "    input {input};");
    }

    // function
    if !stick.outputs.is_empty() {
        text.push('\n');
    }
    for output in &stick.outputs {
        let _ = writeln!(text, "    assign {output} = {};", function(stick, output)?.verilog());
    }

    // delays
    if let Some((_, paths)) = timing.filter(|(_, paths)| !paths.is_empty()) {
        text.push_str("\n    specify\n");
        for path in paths {
            let _ = writeln!(text, "        ({} => {}) = ({:.3}, {:.3});", path.input, path.output, path.rise, path.fall);
        }
        text.push_str("    endspecify\n");
    }
    text.push_str("endmodule\n`endcelldefine\n\n`default_nettype wire\n");
    Ok(text)
}

pub fn write(text: &str, path: &Path) -> Result<()> {
    replace_file(path, text.as_bytes())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::write::gds::tests::hv;

    fn table(rows: usize, columns: usize) -> Table {
        Table {
            line: 1,
            index_1: (1..=rows).map(|row| row as f64).collect(),
            index_2: (1..=columns).map(|column| column as f64).collect(),
            values: (0..rows).map(|row| (0..columns).map(|column| (10 * row + column) as f64).collect()).collect(),
        }
    }

    fn stick(text: &str) -> Stick {
        Stick::parse(Path::new("cells/test.stick"), text).unwrap()
    }

    const INVERTER: &str = "name = \"inv_1\"\ninputs = [\"A\"]\noutputs = [\"Y\"]\nfunction = { Y = \"!A\" }\n\n[rows]\np = \"VPWR [A] Y\"\nn = \"VGND [A] Y\"\n";

    #[test]
    fn the_middle_entry_of_odd_and_even_tables() {
        assert_eq!(middle(&table(7, 7)), 33.0);
        assert_eq!(middle(&table(5, 3)), 21.0);
        assert_eq!(middle(&table(3, 5)), 12.0);
        assert_eq!(middle(&table(2, 4)), 1.0);
        assert_eq!(middle(&table(1, 1)), 0.0);
    }

    #[test]
    fn an_inverter_exactly() {
        let paths = [DelayPath { input: "A".into(), output: "Y".into(), rise: 0.2154, fall: 0.1875 }];
        let text = verilog(&stick(INVERTER), &hv(), Some((Path::new("build/hv/lib/tt/lifta_hv__tt.lib"), &paths))).unwrap();
        let expected = "\
// generated by lifta from cells/test.stick and build/hv/lib/tt/lifta_hv__tt.lib for templates/hv.toml
`timescale 1ns / 1ps
`default_nettype none

`celldefine
`ifdef USE_POWER_PINS
module lifta_hv__inv_1 (Y, A, VPWR, VGND, VPB, VNB);
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
`else
module lifta_hv__inv_1 (Y, A);
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    output Y;
    input A;

    assign Y = ~A;

    specify
        (A => Y) = (0.215, 0.188);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
";
        assert_eq!(text, expected);
    }

    #[test]
    fn a_tap_has_its_supplies_only() {
        let tap = stick("name = \"tap_1\"\nclass = \"welltap\"\n\n[rows]\np = \"{VPWR}\"\nn = \"{VGND}\"\n");
        let text = verilog(&tap, &hv(), None).unwrap();
        let expected = "\
// generated by lifta from cells/test.stick for templates/hv.toml
`timescale 1ns / 1ps
`default_nettype none

`celldefine
`ifdef USE_POWER_PINS
module lifta_hv__tap_1 (VPWR, VGND);
    input VPWR;
    input VGND;
`else
module lifta_hv__tap_1 ();
    supply1 VPWR;
    supply0 VGND;
`endif
endmodule
`endcelldefine

`default_nettype wire
";
        assert_eq!(text, expected);
    }

    fn inverter_paths(pins: &str) -> Result<Vec<DelayPath>> {
        let text = format!("library (l) {{\ntime_unit : \"1ns\" ;\ncell (lifta_hv__inv_1) {{\n{pins}\n}}\n}}\n");
        let library = Library::parse(Path::new("test.lib"), &text)?;
        paths(&stick(INVERTER), &library, &library.cell("lifta_hv__inv_1")?)
    }

    const TABLES: &str = "cell_rise (scalar) { values (\"0.1\") ; } cell_fall (scalar) { values (\"0.2\") ; }";

    #[test]
    fn one_path_from_the_liberty() {
        let found = inverter_paths(&format!("pin (A) {{ direction : input ; }}\npin (Y) {{ direction : output ;\ntiming () {{ related_pin : \"A\" ; {TABLES} }} }}")).unwrap();
        assert_eq!(found, [DelayPath { input: "A".into(), output: "Y".into(), rise: 0.1, fall: 0.2 }]);
    }

    #[test]
    fn liberty_that_does_not_fit_the_stick_fails_with_its_line() {
        let input = "pin (A) { direction : input ; }";
        for (pins, expected) in [
            (
                format!("{input}\npin (Z) {{ direction : output ; }}"),
                "test.lib:3: lifta_hv__inv_1 has the output pins Z here and Y in cells/test.stick",
            ),
            ("pin (Y) { direction : output ; }".to_string(), "test.lib:3: lifta_hv__inv_1 has the input pins none here and A in cells/test.stick"),
            (
                format!("{input}\npin (Y) {{ direction : output ; }}\npin (E) {{ direction : inout ; }}"),
                "test.lib:6: the pin E of lifta_hv__inv_1 is inout, and only input and output pins are read",
            ),
            (format!("{input}\npin (Y) {{ direction : output ; }}"), "test.lib:5: lifta_hv__inv_1 has no arc from A to Y, which its function depends on"),
            (
                format!("{input}\npin (Y) {{ direction : output ;\ntiming () {{ related_pin : \"A\" ; timing_type : rising_edge ; {TABLES} }} }}"),
                "test.lib:6: the arc of Y has timing_type rising_edge, and only combinational arcs make specify paths",
            ),
            (
                format!("{input}\npin (Y) {{ direction : output ;\ntiming () {{ related_pin : \"B\" ; {TABLES} }} }}"),
                "test.lib:6: the arc of Y is related to B, which is not an input of lifta_hv__inv_1",
            ),
            (
                format!("{input}\npin (Y) {{ direction : output ;\ntiming () {{ related_pin : \"A\" ; cell_rise (scalar) {{ values (\"0.1\") ; }} }} }}"),
                "test.lib:6: the arc from A to Y has no cell_fall",
            ),
        ] {
            assert_eq!(inverter_paths(&pins).unwrap_err().to_string(), expected, "{pins}");
        }
    }

    #[test]
    fn a_logic_cell_without_a_liberty_fails() {
        let error = verilog(&stick(INVERTER), &hv(), None).unwrap_err().to_string();
        assert_eq!(error, "cells/test.stick: lifta_hv__inv_1 has logic pins, and its delays need a Liberty");
    }
}
