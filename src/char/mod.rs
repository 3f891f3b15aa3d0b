//! Characterisation: Liberty tables from ngspice runs on the netlists that `signoff extract` writes,
//! as the project's characterisation rules set them out.
//!
//! Each cell with logic pins first gets a probe run (leakage in every input state, pin capacitance,
//! and the transitions that set each output's max_capacitance). Then one ngspice process serves
//! each arc (an input to an output): it sweeps every side state that makes the arc sensitive over
//! the whole table, one transient per state, slew and load, each with a rising and a falling input
//! edge. A table keeps, at each point, the greatest value of the states that give its output edge.

pub mod spice;

use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::{Condvar, Mutex};

use serde::Deserialize;

use crate::error::{line_column, Error, Result};
use crate::geom::CellClass;
use crate::logic::{self, Expr};
use crate::stick::Stick;
use crate::template::Template;

/// The supply's share at which delays are taken, and the shares between which slews are taken.
pub const DELAY_SHARE: f64 = 0.5;
pub const SLEW_LOWER: f64 = 0.2;
pub const SLEW_UPPER: f64 = 0.8;

/// The time a run gives an output to settle grows by this much per farad of load (100 ps per fF,
/// about twice the slowest output's transition per fF at ss_100C_3v00, fa_odd_1's SUM), on top of
/// the input ramp and 2 ns, so that the supplies' current has fallen back to leakage before the
/// next edge.
const SETTLE_PER_FARAD: f64 = 1e5;
const SETTLE_BASE: f64 = 2e-9;
/// Where the first input edge starts.
const FIRST_EDGE: f64 = 0.1e-9;
/// Points of each table axis.
pub const POINTS: usize = 7;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn other(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    fn index(self) -> usize {
        match self {
            Edge::Rise => 0,
            Edge::Fall => 1,
        }
    }
}

// settings

/// The [char] table of a template, in SI units.
#[derive(Clone, Debug, PartialEq)]
pub struct Settings {
    pub slews: Vec<f64>,
    pub max_transition: f64,
    pub least_load: f64,
    pub probe_loads: Vec<f64>,
    pub carry_max_capacitance: f64,
}

#[derive(Deserialize)]
struct RawFile {
    #[serde(rename = "char")]
    characterisation: Option<toml::Spanned<RawSettings>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSettings {
    slews_ns: Vec<f64>,
    max_transition_ns: f64,
    least_load_ff: f64,
    probe_loads_ff: Vec<f64>,
    carry_max_capacitance_ff: f64,
}

impl Settings {
    pub fn read(path: &Path) -> Result<Settings> {
        let text = crate::error::read_text(path)?;
        Settings::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Settings> {
        let raw: RawFile = toml::from_str(text).map_err(|error| {
            let (line, column) = error.span().map(|span| line_column(text, span.start)).unwrap_or((1, 1));
            Error::input(path, line, Some(column), crate::error::toml_reason(text, &error))
        })?;
        let Some(spanned) = raw.characterisation else {
            return Err(Error::Other(format!("{}: the template has no [char] table, which lifta char needs", path.display())));
        };
        let line = line_column(text, spanned.span().start).0;
        let raw = spanned.into_inner();
        let fail = |message: String| Err(Error::input(path, line, None, message));
        let increasing = |values: &[f64]| values.iter().all(|value| *value > 0.0) && values.windows(2).all(|pair| pair[1] > pair[0]);
        if raw.slews_ns.len() != POINTS || !increasing(&raw.slews_ns) {
            return fail(format!("char.slews_ns needs {POINTS} positive slews in increasing order"));
        }
        if raw.slews_ns.last() != Some(&raw.max_transition_ns) {
            return fail(format!(
                "char.slews_ns ends at {} ns, and must end at max_transition_ns = {} ns so that every slew a design allows is in the table",
                raw.slews_ns[POINTS - 1],
                raw.max_transition_ns
            ));
        }
        if raw.probe_loads_ff.len() < 2 || !increasing(&raw.probe_loads_ff) {
            return fail("char.probe_loads_ff needs at least two positive loads in increasing order".into());
        }
        if !(raw.least_load_ff > 0.0 && raw.carry_max_capacitance_ff > raw.least_load_ff) {
            return fail("char.least_load_ff must be positive and below char.carry_max_capacitance_ff".into());
        }
        Ok(Settings {
            slews: raw.slews_ns.iter().map(|ns| ns * 1e-9).collect(),
            max_transition: raw.max_transition_ns * 1e-9,
            least_load: raw.least_load_ff * 1e-15,
            probe_loads: raw.probe_loads_ff.iter().map(|ff| ff * 1e-15).collect(),
            carry_max_capacitance: raw.carry_max_capacitance_ff * 1e-15,
        })
    }

    /// An output's loads: POINTS loads in equal ratios from least_load to its max_capacitance.
    pub fn loads(&self, max_capacitance: f64) -> Vec<f64> {
        let ratio = (max_capacitance / self.least_load).powf(1.0 / (POINTS - 1) as f64);
        let mut loads: Vec<f64> = (0..POINTS).map(|at| self.least_load * ratio.powi(at as i32)).collect();
        loads[POINTS - 1] = max_capacitance;
        loads
    }
}

// corner

#[derive(Clone, Debug, PartialEq)]
pub struct CornerSpec {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// The corner of that name in the limits file, which must be for the kit whose models are used here.
pub fn corner(limits: &Path, name: &str) -> Result<CornerSpec> {
    let (kit, found) = crate::limits::kit_and_corner(limits, Some(name))?;
    match kit {
        Some(kit) if kit == "sky130" => {}
        Some(kit) => return Err(Error::Other(format!("{}: the kit is {kit}, and lifta char simulates with sky130's models only", limits.display()))),
        None => return Err(Error::Other(format!("{}: names no kit, and lifta char needs sky130", limits.display()))),
    }
    let missing = |key: &str| Error::input(limits, found.line, None, format!("the corner {} gives no {key}", found.name));
    let process = found.process.clone().ok_or_else(|| missing("process"))?;
    if !["tt", "ss", "ff", "sf", "fs"].contains(&process.as_str()) {
        return Err(Error::input(limits, found.line, None, format!("the corner {} has process {process}, which is no section of the kit's models", found.name)));
    }
    Ok(CornerSpec { name: found.name.clone(), process, vdd: found.vdd.ok_or_else(|| missing("vdd"))?, temp: found.temp.ok_or_else(|| missing("temp"))? })
}

// cells

#[derive(Clone, Debug)]
pub struct CellSpec {
    pub name: String,
    pub short: String,
    pub netlist: PathBuf,
    /// The netlist as it was read and checked before the first run. Every deck holds this text
    /// rather than an `.include`, so that a `signoff extract` that rewrites the folder during a run
    /// cannot hand ngspice a half-written file.
    pub netlist_text: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub functions: BTreeMap<String, Expr>,
    /// um^2
    pub area: f64,
    /// An output that is the bare carry node; the other outputs' arcs are taken with it loaded to
    /// its max_capacitance.
    pub carry: Option<String>,
    pub class: CellClass,
}

impl CellSpec {
    pub fn has_logic(&self) -> bool {
        !self.inputs.is_empty() && !self.outputs.is_empty()
    }

    /// A cell with outputs gets a probe run, a tie cell too, whose outputs no input moves.
    pub fn probed(&self) -> bool {
        !self.outputs.is_empty()
    }

    /// The supply ports, in the order of the netlist.
    pub fn supplies(&self) -> Vec<String> {
        self.ports.iter().filter(|port| !self.inputs.contains(port) && !self.outputs.contains(port)).cloned().collect()
    }
}

/// The ports of `.subckt NAME` in a netlist, continuation lines included.
pub fn subckt_ports(path: &Path, text: &str, name: &str) -> Result<Vec<String>> {
    let lines: Vec<&str> = text.lines().collect();
    for (at, line) in lines.iter().enumerate() {
        let mut words = line.split_whitespace();
        if words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) && words.next() == Some(name) {
            let mut ports: Vec<String> = words.map(String::from).collect();
            for more in &lines[at + 1..] {
                match more.trim_start().strip_prefix('+') {
                    Some(rest) => ports.extend(rest.split_whitespace().map(String::from)),
                    None => break,
                }
            }
            if let Some(bad) = ports.iter().find(|port| port.contains('=')) {
                return Err(Error::input(path, at + 1, None, format!("the subcircuit {name} has a parameter {bad}, and only ports are read")));
            }
            return Ok(ports);
        }
    }
    Err(Error::Other(format!("{}: no .subckt {name}", path.display())))
}

/// The cell's area in um^2, from the SIZE of its LEF.
pub fn lef_area(path: &Path) -> Result<f64> {
    let text = crate::error::read_text(path)?;
    for (at, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"SIZE") {
            return match (words.get(1).and_then(|w| w.parse::<f64>().ok()), words.get(2), words.get(3).and_then(|h| h.parse::<f64>().ok())) {
                (Some(width), Some(&"BY"), Some(height)) => Ok(width * height),
                _ => Err(Error::input(path, at + 1, None, format!("`{}` is not SIZE w BY h", line.trim()))),
            };
        }
    }
    Err(Error::Other(format!("{}: no SIZE", path.display())))
}

pub fn cell_spec(stick: &Stick, template: &Template, extracted: &Path, lef: &Path) -> Result<CellSpec> {
    let name = template.cell_name(&stick.name);
    let netlist = extracted.join(format!("{name}.spice"));
    let text = crate::error::read_text(&netlist)?;
    let ports = subckt_ports(&netlist, &text, &name)?;

    // a cut netlist or a capacitor without its unit would still simulate
    crate::cap::parse_netlist(&netlist, &text)?;
    for pin in stick.inputs.iter().chain(&stick.outputs) {
        if !ports.contains(pin) {
            return Err(Error::Other(format!("{}: the subcircuit {name} has no port {pin}, which {} names", netlist.display(), stick.path.display())));
        }
    }
    let mut functions = BTreeMap::new();
    for output in &stick.outputs {
        let text = stick.function.get(output).ok_or_else(|| Error::input(&stick.path, 1, None, format!("no function for {output}")))?;
        let expr = logic::parse(text).map_err(|(_, message)| {
            Error::input(&stick.path, stick.lines.get("function").copied().unwrap_or(1), None, format!("function of `{output}` does not parse: {message}"))
        })?;
        if let Some(stray) = expr.vars().iter().find(|var| !stick.inputs.contains(var)) {
            return Err(Error::input(&stick.path, stick.lines.get("function").copied().unwrap_or(1), None, format!("the function of {output} reads {stray}, which is no input")));
        }
        functions.insert(output.clone(), expr);
    }
    let carry = stick.carry.as_ref().filter(|carry| carry.output == carry.node && stick.outputs.len() > 1).map(|carry| carry.output.clone());
    let spec = CellSpec {
        name: name.clone(),
        short: stick.name.clone(),
        netlist,
        netlist_text: text,
        ports,
        inputs: stick.inputs.clone(),
        outputs: stick.outputs.clone(),
        functions,
        area: lef_area(&lef.join(format!("{name}.lef")))?,
        carry,
        class: stick.class,
    };
    for port in &spec.ports {
        spice::node(&spec, port)?;
    }
    Ok(spec)
}

// arcs

pub type Levels = BTreeMap<String, bool>;

/// Every assignment of the names, in counting order with the first name as the highest bit.
pub fn states(names: &[String]) -> Vec<Levels> {
    (0..1usize << names.len())
        .map(|count| names.iter().enumerate().map(|(at, name)| (name.clone(), count >> (names.len() - 1 - at) & 1 == 1)).collect())
        .collect()
}

/// A side state of an arc: the other inputs' levels, and the output edge that a rising input gives.
#[derive(Clone, Debug, PartialEq)]
pub struct Side {
    pub levels: Levels,
    pub rise_gives: Edge,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ArcSpec {
    pub input: String,
    pub output: String,
    pub sides: Vec<Side>,
}

impl ArcSpec {
    pub fn sense(&self) -> &'static str {
        if self.sides.iter().all(|side| side.rise_gives == Edge::Rise) {
            "positive_unate"
        } else if self.sides.iter().all(|side| side.rise_gives == Edge::Fall) {
            "negative_unate"
        } else {
            "non_unate"
        }
    }
}

fn with(levels: &Levels, pin: &str, level: bool) -> Levels {
    let mut all = levels.clone();
    all.insert(pin.to_string(), level);
    all
}

/// The arcs of a cell, each with every side state in which its input moves its output.
pub fn arcs(cell: &CellSpec) -> Vec<ArcSpec> {
    let mut found = Vec::new();
    for output in &cell.outputs {
        let function = &cell.functions[output];
        for input in &cell.inputs {
            let others: Vec<String> = cell.inputs.iter().filter(|pin| *pin != input).cloned().collect();
            let sides: Vec<Side> = states(&others)
                .into_iter()
                .filter_map(|levels| {
                    let low = function.eval(&with(&levels, input, false));
                    let high = function.eval(&with(&levels, input, true));
                    (low != high).then_some(Side { levels, rise_gives: if high { Edge::Rise } else { Edge::Fall } })
                })
                .collect();
            if !sides.is_empty() {
                found.push(ArcSpec { input: input.clone(), output: output.clone(), sides });
            }
        }
    }
    found
}

// runs

/// What a run measures at one input edge. Output measures name the output's place in the cell's
/// outputs, so that the figure's name stays short.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Measure {
    /// delay from the input to the output, at DELAY_SHARE
    Delay(usize),
    /// the output's transition from SLEW_LOWER to SLEW_UPPER
    Slew(usize),
    /// the output's level just before the next edge
    Level(usize),
    /// the charge that the supply gives over the window
    Supply,
    /// the charge that the toggled input's source gives over the window
    Input,
}

impl Measure {
    fn suffix(self) -> String {
        match self {
            Measure::Delay(at) => format!("d{at}"),
            Measure::Slew(at) => format!("s{at}"),
            Measure::Level(at) => format!("v{at}"),
            Measure::Supply => "q".into(),
            Measure::Input => "c".into(),
        }
    }
}

/// One transient: the toggled input rises at `start` and falls at `middle`, the run ends at `end`.
#[derive(Clone, Debug)]
struct Run {
    input: String,
    levels: Levels,
    slew: f64,
    loads: BTreeMap<String, f64>,
    start: f64,
    middle: f64,
    end: f64,
}

impl Run {
    fn new(cell: &CellSpec, input: &str, levels: &Levels, slew: f64, loads: BTreeMap<String, f64>) -> Run {
        let ramp = slew / (SLEW_UPPER - SLEW_LOWER);
        let heaviest = cell.outputs.iter().map(|pin| loads[pin]).fold(0.0, f64::max);
        let settle = ramp + SETTLE_BASE + SETTLE_PER_FARAD * heaviest;
        Run { input: input.to_string(), levels: levels.clone(), slew, loads, start: FIRST_EDGE, middle: FIRST_EDGE + settle, end: FIRST_EDGE + 2.0 * settle }
    }

    fn ramp(&self) -> f64 {
        self.slew / (SLEW_UPPER - SLEW_LOWER)
    }

    /// (start, end) of the window of an input edge.
    fn window(&self, edge: Edge) -> (f64, f64) {
        match edge {
            Edge::Rise => (self.start, self.middle),
            Edge::Fall => (self.middle, self.end),
        }
    }

    /// The levels of every input after the toggled input's edge.
    fn after(&self, edge: Edge) -> Levels {
        with(&self.levels, &self.input, edge == Edge::Rise)
    }

    fn before(&self, edge: Edge) -> Levels {
        with(&self.levels, &self.input, edge == Edge::Fall)
    }

    /// The control lines: sources, loads, the transient and the measures wanted at each edge.
    fn lines(&self, number: usize, cell: &CellSpec, vdd: f64, wanted: &[(Edge, Measure)], names: &mut Vec<String>) -> Vec<String> {
        let mut lines = Vec::new();
        let ramp = self.ramp();
        for pin in &cell.inputs {
            let points = if *pin == self.input {
                vec![(0.0, 0.0), (self.start, 0.0), (self.start + ramp, vdd), (self.middle, vdd), (self.middle + ramp, 0.0), (self.end + 1e-9, 0.0)]
            } else {
                let level = if self.levels[pin] { vdd } else { 0.0 };
                vec![(0.0, level), (self.end + 1e-9, level)]
            };
            lines.push(spice::alter_source(pin, &points));
        }
        for pin in &cell.outputs {
            lines.push(spice::alter_load(pin, self.loads[pin]));
        }
        lines.push(format!("tran {:.4e} {:.6e} 0 {:.4e}", self.end / 1000.0, self.end, self.end / 40.0));
        let input = format!("v(i_{})", self.input.to_lowercase());
        let output = |at: usize| format!("v(o_{})", cell.outputs[at].to_lowercase());
        for (edge, measure) in wanted {
            let (from, to) = self.window(*edge);
            let name = measure_name(number, *edge, *measure);
            let line = match *measure {
                Measure::Delay(at) => {
                    let (output, out_edge) = (output(at), self.output_edge(cell, &cell.outputs[at], *edge));
                    format!(
                        "meas tran {name} trig {input} val={:.6} td={from:.6e} {}=1 targ {output} val={:.6} td={from:.6e} {}=1",
                        DELAY_SHARE * vdd,
                        edge.word(),
                        DELAY_SHARE * vdd,
                        out_edge.word()
                    )
                }
                Measure::Slew(at) => {
                    let (output, out_edge) = (output(at), self.output_edge(cell, &cell.outputs[at], *edge));
                    let (first, second) = match out_edge {
                        Edge::Rise => (SLEW_LOWER, SLEW_UPPER),
                        Edge::Fall => (SLEW_UPPER, SLEW_LOWER),
                    };
                    format!(
                        "meas tran {name} trig {output} val={:.6} td={from:.6e} {w}=1 targ {output} val={:.6} td={from:.6e} {w}=1",
                        first * vdd,
                        second * vdd,
                        w = out_edge.word()
                    )
                }
                Measure::Level(at) => format!("meas tran {name} find {} at={:.6e}", output(at), to - 1e-12),
                Measure::Supply => format!("meas tran {name} integ i(vvpwr) from={from:.6e} to={to:.6e}"),
                Measure::Input => format!("meas tran {name} integ i(v_{}) from={from:.6e} to={to:.6e}", self.input.to_lowercase()),
            };
            lines.push(line);
            names.push(name);
        }
        lines.push("destroy all".into());
        lines
    }

    fn output_edge(&self, cell: &CellSpec, pin: &str, edge: Edge) -> Edge {
        if cell.functions[pin].eval(&self.after(edge)) {
            Edge::Rise
        } else {
            Edge::Fall
        }
    }

    fn switches(&self, cell: &CellSpec, pin: &str, edge: Edge) -> bool {
        cell.functions[pin].eval(&self.after(edge)) != cell.functions[pin].eval(&self.before(edge))
    }
}

fn measure_name(number: usize, edge: Edge, measure: Measure) -> String {
    format!("m{number}_{}_{}", edge.index(), measure.suffix())
}

fn figure(found: &BTreeMap<String, f64>, number: usize, edge: Edge, measure: Measure) -> f64 {
    found[&measure_name(number, edge, measure)]
}

/// Fails where an output has not reached its rail, within 10 % of the supply, before the next edge.
fn settled(deck: &Path, run: &Run, cell: &CellSpec, pin: &str, edge: Edge, volts: f64, vdd: f64) -> Result<()> {
    let target = if cell.functions[pin].eval(&run.after(edge)) { vdd } else { 0.0 };
    if (volts - target).abs() > 0.1 * vdd {
        return Err(Error::Other(format!(
            "{}: {pin} stands at {volts:.3} V at the end of the {} window of {} (slew {:.3} ns, loads {}), short of {target} V",
            deck.display(),
            edge.word(),
            run.input,
            run.slew * 1e9,
            run.loads.iter().map(|(pin, load)| format!("{pin} {:.3} fF", load * 1e15)).collect::<Vec<_>>().join(", ")
        )));
    }
    Ok(())
}

pub struct Context<'a> {
    pub corner: &'a CornerSpec,
    pub settings: &'a Settings,
    /// the cards of the corner's section of the kit's model library, written out once
    pub models: &'a str,
    pub folder: &'a Path,
}

// probe

#[derive(Clone, Debug, Default)]
pub struct Probe {
    /// W, in each input state
    pub leakage: Vec<(Levels, f64)>,
    /// F, by input
    pub capacitance: BTreeMap<String, f64>,
    /// F, by output
    pub max_capacitance: BTreeMap<String, f64>,
    /// what set each max_capacitance
    pub limited_by: BTreeMap<String, String>,
}

/// The load at which a transition that grows with load reaches `target`, by straight lines between
/// the points (load, transition), extended past the first or last two. None if it never does.
pub fn reaching(points: &[(f64, f64)], target: f64) -> Option<f64> {
    if points.len() < 2 {
        return None;
    }
    let at = points.windows(2).position(|pair| pair[1].1 >= target).unwrap_or(points.len() - 2);
    let ((c0, t0), (c1, t1)) = (points[at], points[at + 1]);
    if t1 <= t0 {
        return None;
    }
    let load = c0 + (target - t0) * (c1 - c0) / (t1 - t0);
    (load > 0.0).then_some(load)
}

pub fn probe(context: &Context, cell: &CellSpec) -> Result<Probe> {
    let vdd = context.corner.vdd;
    let settings = context.settings;
    let folder = context.folder.join(&cell.short).join("probe");
    let deck_path = folder.join("deck.cir");
    let mut deck = spice::circuit(cell, context.corner, context.models, &format!("probe of {}", cell.name))?;
    let mut control = vec![".control".to_string(), "option gmin=1e-15".to_string()];
    let mut names = Vec::new();

    // leakage and the static levels, in every input state
    let all = states(&cell.inputs);
    for (number, levels) in all.iter().enumerate() {
        for pin in &cell.inputs {
            let level = if levels[pin] { vdd } else { 0.0 };
            control.push(spice::alter_source(pin, &[(0.0, level), (1.0, level)]));
        }
        control.push("op".into());
        control.push(format!("let k{number} = -i(vvpwr)"));
        control.push(format!("print k{number}"));
        names.push(format!("k{number}"));
        for (at, pin) in cell.outputs.iter().enumerate() {
            control.push(format!("let u{number}_{at} = v(o_{})", pin.to_lowercase()));
            control.push(format!("print u{number}_{at}"));
            names.push(format!("u{number}_{at}"));
        }
        control.push("destroy all".into());
    }
    control.push("option gmin=1e-12".into());

    // pin capacitance at the quickest slew and the least load, in every state of the other inputs,
    // and the transitions at the probe loads with the slowest slew where an output moves
    let mut runs: Vec<(Run, &'static str)> = Vec::new();
    for input in &cell.inputs {
        let others: Vec<String> = cell.inputs.iter().filter(|pin| *pin != input).cloned().collect();
        for levels in states(&others) {
            let light = cell.outputs.iter().map(|pin| (pin.clone(), settings.least_load)).collect();
            runs.push((Run::new(cell, input, &levels, settings.slews[0], light), "capacitance"));
            let moves = cell.outputs.iter().any(|pin| cell.functions[pin].eval(&with(&levels, input, false)) != cell.functions[pin].eval(&with(&levels, input, true)));
            if moves {
                for load in &settings.probe_loads {
                    let loads = cell.outputs.iter().map(|pin| (pin.clone(), *load)).collect();
                    runs.push((Run::new(cell, input, &levels, settings.max_transition, loads), "transition"));
                }
            }
        }
    }
    for (number, (run, kind)) in runs.iter().enumerate() {
        let mut wanted = Vec::new();
        for edge in [Edge::Rise, Edge::Fall] {
            if *kind == "capacitance" {
                wanted.push((edge, Measure::Input));
            } else {
                for (at, pin) in cell.outputs.iter().enumerate() {
                    if run.switches(cell, pin, edge) {
                        wanted.push((edge, Measure::Slew(at)));
                        wanted.push((edge, Measure::Level(at)));
                    }
                }
            }
        }
        control.extend(run.lines(number, cell, vdd, &wanted, &mut names));
    }
    control.push("quit".into());
    control.push(".endc".into());
    deck.push_str(&control.join("\n"));
    deck.push_str("\n.end\n");
    let log = spice::run(&folder, &deck, &cell.netlist)?;
    let found = spice::figures(&log, &names)?;

    let mut result = Probe::default();
    for (number, levels) in all.iter().enumerate() {
        for (at, pin) in cell.outputs.iter().enumerate() {
            let volts = found[&format!("u{number}_{at}")];
            let wanted = cell.functions[pin].eval(levels);
            if (volts - if wanted { vdd } else { 0.0 }).abs() > 0.1 * vdd {
                return Err(Error::Other(format!(
                    "{}: {pin} stands at {volts:.3} V with {}, where its function gives {}",
                    deck_path.display(),
                    describe(levels),
                    u8::from(wanted)
                )));
            }
        }
        // a tie cell has no path between the rails, and its supply current is solver noise of
        // either sign, so it is written as no leakage rather than a negative one. A logic cell's
        // figure is kept as it is, so that a negative one stays visible.
        let power = vdd * found[&format!("k{number}")];
        result.leakage.push((levels.clone(), if cell.has_logic() { power } else { power.max(0.0) }));
    }
    let mut charges: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    let mut transitions: BTreeMap<(String, String, String, Edge), Vec<(f64, f64)>> = BTreeMap::new();
    for (number, (run, kind)) in runs.iter().enumerate() {
        for edge in [Edge::Rise, Edge::Fall] {
            if *kind == "capacitance" {
                charges.entry(run.input.clone()).or_default().push(figure(&found, number, edge, Measure::Input).abs() / vdd);
                continue;
            }
            for (at, pin) in cell.outputs.iter().enumerate() {
                if run.switches(cell, pin, edge) {
                    settled(&deck_path, run, cell, pin, edge, figure(&found, number, edge, Measure::Level(at)), vdd)?;
                    let key = (pin.clone(), run.input.clone(), describe(&run.levels), run.output_edge(cell, pin, edge));
                    transitions.entry(key).or_default().push((run.loads[pin], figure(&found, number, edge, Measure::Slew(at))));
                }
            }
        }
    }
    for (input, values) in charges {
        result.capacitance.insert(input, values.iter().sum::<f64>() / values.len() as f64);
    }
    // a tie cell's outputs have no transition to limit
    for pin in cell.outputs.iter().filter(|_| cell.has_logic()) {
        let mut least: Option<(f64, String)> = None;
        for ((output, input, side, edge), points) in &transitions {
            if output != pin {
                continue;
            }
            let load = reaching(points, settings.max_transition).ok_or_else(|| {
                Error::Other(format!("{}: the {} transition of {pin} from {input} ({side}) does not grow with load at the probe loads", deck_path.display(), edge.word()))
            })?;
            if least.as_ref().is_none_or(|(best, _)| load < *best) {
                least = Some((load, format!("the {} transition from {input} with {side}", output_word(*edge))));
            }
        }
        let (mut load, mut why) = least.ok_or_else(|| Error::Other(format!("{}: no input moves {pin}", deck_path.display())))?;
        if cell.carry.as_deref() == Some(pin.as_str()) && settings.carry_max_capacitance < load {
            load = settings.carry_max_capacitance;
            why = "the carry node's limit".into();
        }
        if load <= settings.least_load {
            return Err(Error::Other(format!("{}: {pin} reaches max_transition at {:.3} fF, below the least load", deck_path.display(), load * 1e15)));
        }
        result.max_capacitance.insert(pin.clone(), load);
        result.limited_by.insert(pin.clone(), why);
    }
    Ok(result)
}

fn output_word(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rising",
        Edge::Fall => "falling",
    }
}

pub fn describe(levels: &Levels) -> String {
    if levels.is_empty() {
        return "no side input".into();
    }
    levels.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

// arc tables

/// A table by slew (rows) and load (columns), in SI units.
pub type Grid = Vec<Vec<f64>>;

#[derive(Clone, Debug)]
pub struct ArcResult {
    pub input: String,
    pub output: String,
    pub sense: &'static str,
    /// by output edge (rise, fall)
    pub delay: [Grid; 2],
    pub slew: [Grid; 2],
    pub energy: [Grid; 2],
    /// the other output held at its max_capacitance while this arc was taken, with that load
    pub other: Option<(String, f64)>,
    /// for each output edge and kind, the side states that were slowest at each table corner
    pub slowest: Vec<String>,
}

/// The value of each point of a table as the greatest over the states that give it. `values`
/// holds one grid for each state; the answer does not hang on their order.
pub fn greatest(values: &[&Grid]) -> Grid {
    let mut table = values[0].clone();
    for grid in &values[1..] {
        for (row, other) in table.iter_mut().zip(grid.iter()) {
            for (cell, value) in row.iter_mut().zip(other) {
                *cell = cell.max(*value);
            }
        }
    }
    table
}

/// The indices of the states that are slowest at any of the four corners of the table, each once,
/// in index order.
pub fn slowest_at_corners(values: &[&Grid]) -> Vec<usize> {
    let rows = values[0].len();
    let columns = values[0][0].len();
    let mut found = BTreeSet::new();
    for (row, column) in [(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1)] {
        let mut best = 0;
        for (at, grid) in values.iter().enumerate() {
            if grid[row][column] > values[best][row][column] {
                best = at;
            }
        }
        found.insert(best);
    }
    found.into_iter().collect()
}

/// Delay, slew and internal energy of one run at each input edge (rise, fall).
type Figures = [(f64, f64, f64); 2];

/// Runs the transients of an arc in one ngspice process in `folder`, and reads each run's figures.
fn arc_runs(context: &Context, cell: &CellSpec, arc: &ArcSpec, probe: &Probe, runs: &[Run], folder: &Path) -> Result<Vec<Figures>> {
    let vdd = context.corner.vdd;
    let deck_path = folder.join("deck.cir");
    let mut deck = spice::circuit(cell, context.corner, context.models, &format!("{} from {} to {}", cell.name, arc.input, arc.output))?;
    let mut control = vec![".control".to_string()];
    let mut names = Vec::new();
    let output = cell.outputs.iter().position(|pin| *pin == arc.output).ok_or_else(|| Error::Other(format!("{} has no output {}", cell.name, arc.output)))?;
    let wanted: Vec<(Edge, Measure)> = [Edge::Rise, Edge::Fall]
        .into_iter()
        .flat_map(|edge| [Measure::Delay(output), Measure::Slew(output), Measure::Level(output), Measure::Supply].map(|measure| (edge, measure)))
        .collect();
    for (number, run) in runs.iter().enumerate() {
        control.extend(run.lines(number, cell, vdd, &wanted, &mut names));
    }
    control.push("quit".into());
    control.push(".endc".into());
    deck.push_str(&control.join("\n"));
    deck.push_str("\n.end\n");
    let log = spice::run(folder, &deck, &cell.netlist)?;
    let found = spice::figures(&log, &names)?;
    let mut figures = Vec::new();
    for (number, run) in runs.iter().enumerate() {
        let mut each = [(0.0, 0.0, 0.0); 2];
        for edge in [Edge::Rise, Edge::Fall] {
            settled(&deck_path, run, cell, &arc.output, edge, figure(&found, number, edge, Measure::Level(output)), vdd)?;
            let (from, to) = run.window(edge);
            // the supplies' energy over the window, less the leakage of the state it ends in (the
            // probe's) and the CV^2 of each output that rises
            let after = run.after(edge);
            let leakage = probe.leakage.iter().find(|(levels, _)| *levels == after).map(|(_, watts)| *watts).ok_or_else(|| {
                Error::Other(format!("{}: the probe has no leakage for {}", deck_path.display(), describe(&after)))
            })?;
            let drawn = -vdd * figure(&found, number, edge, Measure::Supply) - leakage * (to - from);
            let loads: f64 = cell
                .outputs
                .iter()
                .filter(|pin| run.switches(cell, pin, edge) && run.output_edge(cell, pin, edge) == Edge::Rise)
                .map(|pin| run.loads[pin] * vdd * vdd)
                .sum();
            each[edge.index()] = (figure(&found, number, edge, Measure::Delay(output)), figure(&found, number, edge, Measure::Slew(output)), drawn - loads);
        }
        figures.push(each);
    }
    Ok(figures)
}

/// The output edge that an input edge gives in a side state.
fn output_of(side: &Side, edge: Edge) -> Edge {
    if edge == Edge::Rise {
        side.rise_gives
    } else {
        side.rise_gives.other()
    }
}

/// The table of an arc. Every side state that makes the arc sensitive is swept over the whole table,
/// its four corners included, so each state that is slowest at any corner is swept; each table
/// keeps the greatest value at each point of the states that give its edge (energy: their mean).
/// The states slowest at each corner are listed for the account.
pub fn arc_tables(context: &Context, cell: &CellSpec, arc: &ArcSpec, probe: &Probe) -> Result<ArcResult> {
    let settings = context.settings;
    let folder = context.folder.join(&cell.short).join(format!("{}-{}", arc.input, arc.output));
    let loads = settings.loads(probe.max_capacitance[&arc.output]);
    let other = cell.carry.as_ref().filter(|carry| **carry != arc.output).map(|carry| (carry.clone(), probe.max_capacitance[carry]));
    let mut runs = Vec::new();
    for side in &arc.sides {
        for slew in &settings.slews {
            for load in &loads {
                let run_loads = cell
                    .outputs
                    .iter()
                    .map(|pin| match &other {
                        Some((carry, held)) if carry == pin => (pin.clone(), *held),
                        _ => (pin.clone(), *load),
                    })
                    .collect();
                runs.push(Run::new(cell, &arc.input, &side.levels, *slew, run_loads));
            }
        }
    }
    let found = arc_runs(context, cell, arc, probe, &runs, &folder)?;
    let empty = || vec![vec![0.0; POINTS]; POINTS];
    let mut grids: [Vec<(Grid, Grid, Grid, String)>; 2] = [Vec::new(), Vec::new()];
    for (number, side) in arc.sides.iter().enumerate() {
        for edge in [Edge::Rise, Edge::Fall] {
            let (mut delay, mut slew, mut energy) = (empty(), empty(), empty());
            for row in 0..POINTS {
                for column in 0..POINTS {
                    let (d, s, e) = found[number * POINTS * POINTS + row * POINTS + column][edge.index()];
                    delay[row][column] = d;
                    slew[row][column] = s;
                    energy[row][column] = e;
                }
            }
            let name = format!("{} {} {}", describe(&side.levels), arc.input, edge.word());
            grids[output_of(side, edge).index()].push((delay, slew, energy, name));
        }
    }
    let mut delay = [empty(), empty()];
    let mut slew = [empty(), empty()];
    let mut energy = [empty(), empty()];
    let mut slowest = Vec::new();
    for out in [Edge::Rise, Edge::Fall] {
        let cases = &grids[out.index()];
        if cases.is_empty() {
            return Err(Error::Other(format!("{}: no side state gives a {} edge of {}", folder.display(), out.word(), arc.output)));
        }
        for (kind, tables) in [("delay", cases.iter().map(|case| &case.0).collect::<Vec<_>>()), ("slew", cases.iter().map(|case| &case.1).collect())] {
            let names: Vec<&str> = slowest_at_corners(&tables).into_iter().map(|at| cases[at].3.as_str()).collect();
            slowest.push(format!("{} {}: {}", out.word(), kind, names.join(", ")));
        }
        delay[out.index()] = greatest(&cases.iter().map(|case| &case.0).collect::<Vec<_>>());
        slew[out.index()] = greatest(&cases.iter().map(|case| &case.1).collect::<Vec<_>>());
        let count = cases.len() as f64;
        let mut mean = empty();
        for case in cases {
            for (row, values) in mean.iter_mut().zip(&case.2) {
                for (cell, value) in row.iter_mut().zip(values) {
                    *cell += value / count;
                }
            }
        }
        energy[out.index()] = mean;
    }
    for table in &slew {
        check_table(&folder.join("deck.cir"), &loads, probe.max_capacitance[&arc.output], table, settings.max_transition, TRANSITION_SLACK)?;
    }
    Ok(ArcResult { input: arc.input.clone(), output: arc.output.clone(), sense: arc.sense(), delay, slew, energy, other, slowest })
}

/// How far an output transition may pass max_transition in a table: the probe sets max_capacitance
/// by interpolation, and the sweep takes the same point again.
pub const TRANSITION_SLACK: f64 = 0.05;

/// Fails where a table's largest load is not its output's max_capacitance, or an output
/// transition in it passes max_transition by more than `slack` (a share, 0.05 for 5 %). The error
/// names the deck, and the cell then fails as an ngspice error does.
pub fn check_table(deck: &Path, loads: &[f64], max_capacitance: f64, transitions: &Grid, max_transition: f64, slack: f64) -> Result<()> {
    let last = *loads.last().ok_or_else(|| Error::Other(format!("{}: the table has no loads", deck.display())))?;
    if (last - max_capacitance).abs() > 1e-6 * max_capacitance {
        return Err(Error::Other(format!(
            "{}: the table's largest load is {:.4} fF and max_capacitance is {:.4} fF; they must be equal",
            deck.display(),
            last * 1e15,
            max_capacitance * 1e15
        )));
    }
    let worst = transitions.iter().flatten().fold(0.0f64, |worst, value| worst.max(*value));
    if worst > max_transition * (1.0 + slack) {
        return Err(Error::Other(format!(
            "{}: a transition of {:.4} ns in the table passes max_transition, {:.4} ns, by more than {:.0} %",
            deck.display(),
            worst * 1e9,
            max_transition * 1e9,
            slack * 100.0
        )));
    }
    Ok(())
}

// the whole library

#[derive(Clone, Debug)]
pub struct CellResult {
    pub spec: CellSpec,
    pub probe: Probe,
    pub loads: BTreeMap<String, Vec<f64>>,
    pub arcs: Vec<ArcResult>,
}

enum Job {
    Probe(usize),
    Arc(usize, usize),
}

struct Shared {
    queue: VecDeque<Job>,
    running: usize,
    probes: BTreeMap<usize, Probe>,
    arcs: BTreeMap<(usize, usize), ArcResult>,
    failed: BTreeMap<usize, String>,
}

/// Characterises the cells, at most `jobs` ngspice processes at once. Cells without outputs get
/// no run. Returns the cells that were characterised, in the order given, and the failures by
/// cell name.
pub fn characterise(context: &Context, cells: &[CellSpec], jobs: usize) -> (Vec<CellResult>, Vec<(String, String)>) {
    let arc_lists: Vec<Vec<ArcSpec>> = cells.iter().map(arcs).collect();
    // the largest cells first, so that the longest runs start early
    let mut order: Vec<usize> = (0..cells.len()).filter(|at| cells[*at].probed()).collect();
    order.sort_by_key(|at| std::cmp::Reverse(arc_lists[*at].iter().map(|arc| arc.sides.len()).sum::<usize>()));
    let shared = Mutex::new(Shared { queue: order.into_iter().map(Job::Probe).collect(), running: 0, probes: BTreeMap::new(), arcs: BTreeMap::new(), failed: BTreeMap::new() });
    let wake = Condvar::new();
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1) {
            scope.spawn(|| loop {
                let job = {
                    let mut state = shared.lock().unwrap_or_else(|poison| poison.into_inner());
                    loop {
                        if let Some(job) = state.queue.pop_front() {
                            state.running += 1;
                            break Some(job);
                        }
                        if state.running == 0 {
                            break None;
                        }
                        state = wake.wait(state).unwrap_or_else(|poison| poison.into_inner());
                    }
                };
                let Some(job) = job else {
                    wake.notify_all();
                    return;
                };
                match job {
                    Job::Probe(at) => {
                        let outcome = probe(context, &cells[at]);
                        let mut state = shared.lock().unwrap_or_else(|poison| poison.into_inner());
                        match outcome {
                            Ok(found) => {
                                state.probes.insert(at, found);
                                // the arcs go to the front, biggest first, so a cell finishes soon
                                let mut indices: Vec<usize> = (0..arc_lists[at].len()).collect();
                                indices.sort_by_key(|index| arc_lists[at][*index].sides.len());
                                for index in indices {
                                    state.queue.push_front(Job::Arc(at, index));
                                }
                            }
                            Err(error) => {
                                state.failed.insert(at, error.to_string());
                            }
                        }
                        state.running -= 1;
                    }
                    Job::Arc(at, index) => {
                        // once an arc of the cell has failed, the cell is listed and its other arcs
                        // are not run
                        let probe = {
                            let state = shared.lock().unwrap_or_else(|poison| poison.into_inner());
                            (!state.failed.contains_key(&at)).then(|| state.probes[&at].clone())
                        };
                        let outcome = probe.map(|probe| arc_tables(context, &cells[at], &arc_lists[at][index], &probe));
                        let mut state = shared.lock().unwrap_or_else(|poison| poison.into_inner());
                        match outcome {
                            Some(Ok(found)) => {
                                state.arcs.insert((at, index), found);
                            }
                            Some(Err(error)) => {
                                state.failed.entry(at).or_insert_with(|| error.to_string());
                            }
                            None => {}
                        }
                        state.running -= 1;
                    }
                }
                wake.notify_all();
            });
        }
    });
    let mut state = shared.into_inner().unwrap_or_else(|poison| poison.into_inner());
    let mut done = Vec::new();
    let mut failures = Vec::new();
    for (at, cell) in cells.iter().enumerate() {
        if let Some(message) = state.failed.remove(&at) {
            failures.push((cell.name.clone(), message));
            continue;
        }
        let probe = state.probes.remove(&at).unwrap_or_default();
        let loads = probe.max_capacitance.iter().map(|(pin, max)| (pin.clone(), context.settings.loads(*max))).collect();
        let arcs = (0..arc_lists[at].len()).filter_map(|index| state.arcs.remove(&(at, index))).collect();
        done.push(CellResult { spec: cell.clone(), probe, loads, arcs });
    }
    (done, failures)
}

/// A short account of what set each max_capacitance and which states were slowest, for the log.
pub fn account(results: &[CellResult]) -> String {
    let mut text = String::new();
    for cell in results {
        if !cell.spec.has_logic() {
            continue;
        }
        let _ = writeln!(text, "{}", cell.spec.name);
        for (pin, load) in &cell.probe.max_capacitance {
            let _ = writeln!(text, "  {pin} max_capacitance {:.3} fF, set by {}", load * 1e15, cell.probe.limited_by[pin]);
        }
        for arc in &cell.arcs {
            for line in &arc.slowest {
                let _ = writeln!(text, "  {} to {}, {line}", arc.input, arc.output);
            }
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid(value: f64) -> Grid {
        vec![vec![value; POINTS]; POINTS]
    }

    #[test]
    fn the_greatest_value_is_kept_at_each_point_in_either_order() {
        let mut first = grid(1.0);
        let mut second = grid(2.0);
        first[0][0] = 3.0;
        second[6][6] = 0.5;
        for tables in [vec![&first, &second], vec![&second, &first]] {
            let table = greatest(&tables);
            assert_eq!(table[0][0], 3.0);
            assert_eq!(table[6][6], 1.0);
            assert_eq!(table[3][3], 2.0);
        }
    }

    #[test]
    fn every_state_slowest_at_a_corner_is_chosen_in_either_order() {
        let mut quick_at_start = grid(1.0);
        let mut slow_at_start = grid(0.9);
        slow_at_start[0][0] = 2.0;
        quick_at_start[6][6] = 5.0;
        assert_eq!(slowest_at_corners(&[&quick_at_start, &slow_at_start]), vec![0, 1]);
        assert_eq!(slowest_at_corners(&[&slow_at_start, &quick_at_start]), vec![0, 1]);
        let never = grid(0.1);
        assert_eq!(slowest_at_corners(&[&never, &quick_at_start]), vec![1]);
        assert_eq!(slowest_at_corners(&[&quick_at_start, &never]), vec![0]);
    }

    #[test]
    fn a_table_at_the_limit_passes_and_one_past_it_fails() {
        let deck = Path::new("a/deck.cir");
        let loads = [1e-15, 2e-15, 4e-15];
        check_table(deck, &loads, 4e-15, &grid(1.5e-9), 1.5e-9, 0.05).unwrap();
        check_table(deck, &loads, 4e-15, &grid(1.575e-9), 1.5e-9, 0.05).unwrap();
        let error = check_table(deck, &loads, 4e-15, &grid(1.58e-9), 1.5e-9, 0.05).unwrap_err().to_string();
        assert!(error.starts_with("a/deck.cir: a transition of 1.5800 ns"), "{error}");
        let error = check_table(deck, &loads, 3.9e-15, &grid(1e-9), 1.5e-9, 0.05).unwrap_err().to_string();
        assert!(error.contains("must be equal"), "{error}");
        let error = check_table(deck, &loads, 4.1e-15, &grid(1e-9), 1.5e-9, 0.05).unwrap_err().to_string();
        assert!(error.contains("must be equal"), "{error}");
        assert!(check_table(deck, &[], 4e-15, &grid(1e-9), 1.5e-9, 0.05).is_err());
    }

    #[test]
    fn the_load_that_reaches_the_transition() {
        let points = [(10e-15, 0.1e-9), (40e-15, 0.4e-9), (160e-15, 1.6e-9)];
        let load = reaching(&points, 1.5e-9).unwrap();
        assert!((load - 150e-15).abs() < 1e-18, "{load}");
        let load = reaching(&points, 2.0e-9).unwrap();
        assert!((load - 200e-15).abs() < 1e-18, "{load}");
        let load = reaching(&points, 0.05e-9).unwrap();
        assert!((load - 5e-15).abs() < 1e-18, "{load}");
        assert_eq!(reaching(&[(10e-15, 1.0), (20e-15, 1.0)], 2.0), None);
        assert_eq!(reaching(&points[..1], 1.0), None);
    }

    #[test]
    fn loads_run_in_equal_ratios_to_the_limit() {
        let settings = Settings { slews: vec![], max_transition: 1.5e-9, least_load: 0.5e-15, probe_loads: vec![], carry_max_capacitance: 15e-15 };
        let loads = settings.loads(32e-15);
        assert_eq!(loads.len(), POINTS);
        assert_eq!(loads[0], 0.5e-15);
        assert_eq!(loads[POINTS - 1], 32e-15);
        assert!((loads[1] / loads[0] - 2.0).abs() < 1e-9);
    }

    #[test]
    fn states_count_with_the_first_name_highest() {
        let names = vec!["A".to_string(), "B".to_string()];
        let all = states(&names);
        assert_eq!(all.len(), 4);
        assert!(!all[1]["A"] && all[1]["B"]);
        assert!(all[2]["A"] && !all[2]["B"]);
        assert_eq!(states(&[]).len(), 1);
    }
}
