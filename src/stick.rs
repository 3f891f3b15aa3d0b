use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::path::{Path, PathBuf};

use serde::de::{Deserialize, Deserializer, MapAccess, SeqAccess, Visitor};
use toml::Spanned;

use crate::error::{line_column, toml_reason, Error, Result};
use crate::geom::CellClass;
use crate::logic;
use crate::switch;

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum TokenKind {
    /// A diffusion node on this net.
    Diff(String),
    /// `[NET]`: a gate driven by this net.
    Gate(String),
    /// `{NET}`: a well tap tied to this net (n tap in the p row, p tap in the n row).
    Tap(String),
    /// `|`: a diffusion break.
    Break,
    /// `.`: nothing in this row at this column.
    Empty,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Token {
    pub kind: TokenKind,
    /// 1-based position of the token in the stick file.
    pub line: usize,
    pub column: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct SizeTable {
    pub default: f64,
    /// By gate net.
    pub by_net: BTreeMap<String, f64>,
    /// By 0-based column, written as "#3" in the file.
    pub by_column: BTreeMap<usize, f64>,
    /// 1-based line of each entry, by key as written, for messages.
    pub lines: BTreeMap<String, usize>,
}

#[derive(Clone, Debug)]
pub struct Stick {
    pub path: PathBuf,
    pub name: String,
    pub class: CellClass,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Output name to its expression over the inputs, as written.
    pub function: BTreeMap<String, String>,
    pub critical: Vec<String>,
    /// Critical nets whose wires every later net keeps clear of.
    pub keepout: Vec<String>,
    pub p: Vec<Token>,
    pub n: Vec<Token>,
    pub size_p: SizeTable,
    pub size_n: SizeTable,
    /// Router hints by net; a cell that has any is counted as routed with aid.
    pub aids: BTreeMap<String, Vec<String>>,
    /// The carry path of an adder.
    pub carry: Option<Carry>,
    /// A spacer's width in sites.
    pub sites: Option<Sites>,
    /// 1-based line of each top-level key, for messages.
    pub lines: BTreeMap<String, usize>,
}

/// A spacer's `sites`, with the place of its key.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Sites {
    pub count: i64,
    pub line: usize,
    pub column: usize,
}

/// An adder's `[carry]` table. `next` is only checked to be a name here, because the cell it names
/// is looked up by `lifta report`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Carry {
    pub input: String,
    pub node: String,
    pub output: String,
    pub next: String,
    /// 1-based line of the `next` key.
    pub next_line: usize,
}

pub const SUPPLIES: [&str; 2] = ["VPWR", "VGND"];

const KEYS: [&str; 12] = [
    "name", "class", "sites", "inputs", "outputs", "function", "critical", "keepout", "rows", "size", "aids", "carry",
];

const CARRY_KEYS: [&str; 4] = ["input", "node", "output", "next"];

const RESERVED_PORTS: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];

impl Stick {
    pub fn load(path: &Path) -> Result<Stick> {
        let text = crate::error::read_text(path)?;
        Stick::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Stick> {
        let source = Source { path, text };
        let document: Node = toml::from_str(text).map_err(|error| source.toml_error(&error))?;
        let Node::Table(entries) = document else {
            return Err(Error::input(path, 1, None, "the file is not a TOML table"));
        };

        // top-level keys
        let mut lines = BTreeMap::new();
        let mut keys: BTreeMap<&str, (&Spanned<String>, &Node)> = BTreeMap::new();
        for (key, node) in &entries {
            let name = key.get_ref().as_str();
            if !KEYS.contains(&name) {
                let what = if matches!(node, Node::Table(_)) {
                    "table"
                } else {
                    "key"
                };
                return Err(source.at_key(
                    key,
                    format!("unknown {} `{}`; the keys are {}", what, name, KEYS.join(", ")),
                ));
            }
            lines.insert(name.to_string(), source.line(key.span().start));
            keys.insert(name, (key, node));
        }
        let missing = |name: &str| Error::input(path, 1, None, format!("missing key `{}`", name));

        let class = match keys.get("class") {
            None => CellClass::Core,
            Some((key, node)) => match text_of(&source, key, node, "`class`")? {
                "core" => CellClass::Core,
                "welltap" => CellClass::WellTap,
                "spacer" => CellClass::Spacer,
                "tiehigh" => CellClass::TieHigh,
                "tielow" => CellClass::TieLow,
                other => {
                    return Err(source.at_key(
                        key,
                        format!("unknown class `{}`; expected core, welltap, spacer, tiehigh or tielow", other),
                    ))
                }
            },
        };
        let welltap = class == CellClass::WellTap;
        let spacer = class == CellClass::Spacer;
        let tie = matches!(class, CellClass::TieHigh | CellClass::TieLow);

        // a spacer's width
        let sites = match (keys.get("sites"), keys.get("class")) {
            (Some((key, node)), _) if spacer => Some(sites_of(&source, key, node)?),
            (Some((key, _)), _) => {
                return Err(source.at_key(key, "`sites` is given only for a spacer, whose width it sets"))
            }
            (None, Some((class_key, _))) if spacer => {
                return Err(source.at_key(class_key, "a spacer needs `sites`, its width in sites"))
            }
            (None, _) => None,
        };
        if spacer {
            for label in ["size", "aids"] {
                if let Some((key, _)) = keys.get(label) {
                    return Err(source.at_key(key, format!("`{}` in a spacer, which holds no device", label)));
                }
            }
        }

        let (name_key, name_node) = keys.get("name").copied().ok_or_else(|| missing("name"))?;
        let name = text_of(&source, name_key, name_node, "`name`")?.to_string();
        if !is_name(&name) {
            return Err(source.at_key(name_key, format!("cell name `{}` is not an identifier", name)));
        }

        // ports
        let port_list = |label: &str| -> Result<Vec<Named>> {
            match keys.get(label) {
                Some((key, node)) => names_of(&source, key, node, &format!("`{}`", label)),
                None if welltap || spacer => Ok(Vec::new()),
                None => Err(missing(label)),
            }
        };
        let inputs = port_list("inputs")?;
        let outputs = port_list("outputs")?;
        let mut seen = BTreeSet::new();
        for port in inputs.iter().chain(&outputs) {
            if RESERVED_PORTS.contains(&port.name.as_str()) {
                return Err(port.error(
                    path,
                    format!("`{}` cannot be a port; it is a supply or well name", port.name),
                ));
            }
            if !seen.insert(port.name.as_str()) {
                return Err(port.error(path, format!("port `{}` is listed twice", port.name)));
            }
        }

        // rows
        let (rows_key, rows_node) = keys.get("rows").copied().ok_or_else(|| missing("rows"))?;
        let mut p_row = None;
        let mut n_row = None;
        for (key, node) in table_of(&source, rows_key, rows_node, "`rows`")? {
            let slot = match key.get_ref().as_str() {
                "p" => &mut p_row,
                "n" => &mut n_row,
                other => {
                    return Err(source.at_key(key, format!("unknown row `{}`; the rows are p and n", other)))
                }
            };
            *slot = Some((key, row_of(&source, key, node)?));
        }
        let (_, p) = p_row.ok_or_else(|| source.at_key(rows_key, "missing row `p` in [rows]"))?;
        let (n_key, n) = n_row.ok_or_else(|| source.at_key(rows_key, "missing row `n` in [rows]"))?;
        if p.len() != n.len() {
            return Err(source.at_key(
                n_key,
                format!(
                    "rows differ in length: p has {} tokens, n has {}",
                    p.len(),
                    n.len()
                ),
            ));
        }

        // token placement
        for (row, tokens, supply) in [("p", &p, "VPWR"), ("n", &n, "VGND")] {
            for (index, token) in tokens.iter().enumerate() {
                match &token.kind {
                    TokenKind::Empty => {}
                    TokenKind::Gate(net) if spacer => {
                        return Err(token.error(path, format!("gate [{}] in a spacer, which holds no device", net)))
                    }
                    TokenKind::Diff(net) if spacer => {
                        return Err(token.error(
                            path,
                            format!("diffusion `{}` in a spacer, which holds no device", net),
                        ))
                    }
                    TokenKind::Tap(net) if spacer => {
                        return Err(token.error(
                            path,
                            format!("tap {{{}}} in a spacer; taps belong in welltap cells", net),
                        ))
                    }
                    TokenKind::Break if spacer => {
                        return Err(token.error(path, "`|` in a spacer, whose rows hold only `.`".to_string()))
                    }
                    TokenKind::Gate(net) if welltap => {
                        return Err(token.error(
                            path,
                            format!("gate [{}] in a welltap cell, which holds only taps", net),
                        ))
                    }
                    TokenKind::Tap(net) if !welltap => {
                        return Err(token.error(
                            path,
                            format!("tap {{{}}} in a core cell; taps belong in welltap cells", net),
                        ))
                    }
                    TokenKind::Tap(net) if net != supply => {
                        return Err(token.error(
                            path,
                            format!("tap {{{}}} in row {} must tie to {}", net, row, supply),
                        ))
                    }
                    TokenKind::Gate(net) => {
                        let channel = |neighbour: Option<&Token>| {
                            matches!(
                                neighbour.map(|token| &token.kind),
                                Some(TokenKind::Diff(_) | TokenKind::Gate(_))
                            )
                        };
                        let left = index.checked_sub(1).and_then(|before| tokens.get(before));
                        for (side, neighbour) in [("left", left), ("right", tokens.get(index + 1))] {
                            if !channel(neighbour) {
                                return Err(token.error(
                                    path,
                                    format!("gate [{}] in row {} has no diffusion on its {}", net, row, side),
                                ));
                            }
                        }
                    }
                    _ => {}
                }
            }
        }

        // nets
        let port_names: BTreeSet<&str> = inputs
            .iter()
            .chain(&outputs)
            .map(|port| port.name.as_str())
            .collect();
        let mut diffusion = BTreeSet::new();
        let mut gated = BTreeSet::new();
        for token in p.iter().chain(&n) {
            match &token.kind {
                TokenKind::Diff(net) => diffusion.insert(net.as_str()),
                TokenKind::Gate(net) => gated.insert(net.as_str()),
                _ => false,
            };
        }
        for token in p.iter().chain(&n) {
            if let TokenKind::Gate(net) = &token.kind {
                let known = port_names.contains(net.as_str())
                    || SUPPLIES.contains(&net.as_str())
                    || diffusion.contains(net.as_str());
                if !known {
                    return Err(token.error(
                        path,
                        format!("gate [{}] is on net `{}`, which is neither a port, a supply nor on any diffusion", net, net),
                    ));
                }
            }
        }

        // poly lines
        for (top, bottom) in p.iter().zip(&n) {
            match (&top.kind, &bottom.kind) {
                (TokenKind::Gate(upper), TokenKind::Gate(lower)) if upper != lower => {
                    return Err(bottom.error(
                        path,
                        format!("gate [{}] in row n is under gate [{}] in row p; a poly line carries one net", lower, upper),
                    ))
                }
                (TokenKind::Gate(upper), TokenKind::Diff(lower)) => {
                    return Err(bottom.error(
                        path,
                        format!("diffusion `{}` in row n is under gate [{}] in row p; only the same gate, `.` or `|` may be", lower, upper),
                    ))
                }
                (TokenKind::Diff(upper), TokenKind::Gate(lower)) => {
                    return Err(top.error(
                        path,
                        format!("diffusion `{}` in row p is over gate [{}] in row n; only the same gate, `.` or `|` may be", upper, lower),
                    ))
                }
                _ => {}
            }
        }

        // diffusion of two nets side by side
        for (row, tokens) in [("p", &p), ("n", &n)] {
            for pair in tokens.windows(2) {
                if let (TokenKind::Diff(left), TokenKind::Diff(right)) = (&pair[0].kind, &pair[1].kind) {
                    if left != right {
                        return Err(pair[1].error(
                            path,
                            format!("diffusion `{}` in row {} touches `{}` with no gate between, which shorts them", right, row, left),
                        ));
                    }
                }
            }
        }

        // a tie cell's outputs are driven through devices whose gates are never on an output
        if tie {
            if let Some(input) = inputs.first() {
                return Err(input.error(path, format!("input `{}` in a tie cell, whose outputs are constants", input.name)));
            }
            if let Some(output) = outputs.iter().find(|output| gated.contains(output.name.as_str())) {
                return Err(output.error(path, format!("output `{}` of a tie cell drives a gate", output.name)));
            }
        }
        for input in &inputs {
            if !gated.contains(input.name.as_str()) {
                return Err(input.error(path, format!("input `{}` drives no gate", input.name)));
            }
        }
        for output in &outputs {
            if !diffusion.contains(output.name.as_str()) {
                return Err(output.error(path, format!("output `{}` touches no diffusion", output.name)));
            }
        }

        // terminals
        let mut terminals: BTreeMap<&str, (usize, (usize, usize))> = BTreeMap::new();
        for tokens in [&p, &n] {
            for (index, token) in tokens.iter().enumerate() {
                let (net, count) = match &token.kind {
                    TokenKind::Diff(net) => {
                        let beside = [index.checked_sub(1), Some(index + 1)]
                            .into_iter()
                            .flatten()
                            .filter(|&other| {
                                matches!(
                                    tokens.get(other).map(|token| &token.kind),
                                    Some(TokenKind::Gate(_))
                                )
                            })
                            .count();
                        (net, beside)
                    }
                    TokenKind::Gate(net) => (net, 1),
                    _ => continue,
                };
                terminals
                    .entry(net.as_str())
                    .or_insert((0, (token.line, token.column)))
                    .0 += count;
            }
        }
        for port in inputs.iter().chain(&outputs) {
            terminals
                .entry(port.name.as_str())
                .or_insert((0, (port.line, port.column)))
                .0 += 1;
        }
        for (net, (count, (line, column))) in &terminals {
            if !SUPPLIES.contains(net) && *count < 2 {
                let plural = if *count == 1 { "" } else { "s" };
                return Err(Error::input(
                    path,
                    *line,
                    Some(*column),
                    format!(
                        "net `{}` has {} terminal{}; a signal net needs at least 2",
                        net, count, plural
                    ),
                ));
            }
        }

        // function
        let input_names: BTreeSet<&str> = inputs.iter().map(|port| port.name.as_str()).collect();
        let output_names: BTreeSet<&str> = outputs.iter().map(|port| port.name.as_str()).collect();
        let function_entries: &[(Spanned<String>, Node)] = match keys.get("function") {
            Some((key, node)) => table_of(&source, key, node, "`function`")?,
            None if welltap || spacer => &[],
            None => return Err(missing("function")),
        };
        let mut function = BTreeMap::new();
        let mut function_lines = BTreeMap::new();
        for (key, node) in function_entries {
            let output = key.get_ref();
            if !output_names.contains(output.as_str()) {
                return Err(source.at_key(
                    key,
                    format!("function given for `{}`, which is not an output", output),
                ));
            }
            let expression = text_of(&source, key, node, &format!("function of `{}`", output))?;
            let body =
                value_start(text, key.span().end).and_then(|start| string_body(text, start, expression));
            let place = |offset: usize, message: String| match body {
                Some(body) => {
                    let byte = expression
                        .char_indices()
                        .nth(offset)
                        .map(|(byte, _)| byte)
                        .unwrap_or(expression.len());
                    source.at(body + byte, message)
                }
                None => source.at_key(key, message),
            };
            if let Err((offset, message)) = logic::parse(expression) {
                return Err(place(
                    offset,
                    format!("function of `{}` does not parse: {}", output, message),
                ));
            }
            for (offset, name) in logic::names(expression) {
                if !input_names.contains(name.as_str()) {
                    return Err(place(
                        offset,
                        format!("function of `{}` names `{}`, which is not an input", output, name),
                    ));
                }
            }
            function.insert(output.clone(), expression.to_string());
            function_lines.insert(output.clone(), source.line(key.span().start));
        }
        for output in &outputs {
            if !function.contains_key(&output.name) {
                return Err(output.error(path, format!("output `{}` has no function", output.name)));
            }
        }

        // critical nets
        let critical = match keys.get("critical") {
            Some((key, node)) => names_of(&source, key, node, "`critical`")?,
            None => Vec::new(),
        };
        for net in &critical {
            let known = terminals.contains_key(net.name.as_str()) || SUPPLIES.contains(&net.name.as_str());
            if !known {
                return Err(net.error(path, format!("critical net `{}` is not in the cell", net.name)));
            }
        }

        // critical nets with a keep-out around their wires
        let keepout = match keys.get("keepout") {
            Some((key, node)) => names_of(&source, key, node, "`keepout`")?,
            None => Vec::new(),
        };
        for net in &keepout {
            if !critical.iter().any(|other| other.name == net.name) {
                return Err(net.error(path, format!("keep-out net `{}` is not in `critical`; only a critical net, routed first, can be kept clear", net.name)));
            }
        }

        // sizes
        let mut size_p = SizeTable::unit();
        let mut size_n = SizeTable::unit();
        if let Some((key, node)) = keys.get("size") {
            for (row_key, row_node) in table_of(&source, key, node, "`size`")? {
                let (row, tokens, slot) = match row_key.get_ref().as_str() {
                    "p" => ("p", &p, &mut size_p),
                    "n" => ("n", &n, &mut size_n),
                    other => {
                        return Err(source.at_key(
                            row_key,
                            format!("unknown size row `{}`; the rows are p and n", other),
                        ))
                    }
                };
                *slot = size_table(&source, row, row_key, row_node, tokens)?;
            }
        }

        // router aids
        let mut aids = BTreeMap::new();
        if let Some((key, node)) = keys.get("aids") {
            for (net_key, net_node) in table_of(&source, key, node, "`aids`")? {
                let label = format!("aid for `{}`", net_key.get_ref());
                let Node::Array(items) = net_node else {
                    return Err(source.at_key(
                        net_key,
                        format!("{} must be an array of strings, not {}", label, net_node.kind()),
                    ));
                };
                let mut hints = Vec::new();
                for item in items {
                    match item.get_ref() {
                        Node::Text(hint) => hints.push(hint.clone()),
                        other => {
                            return Err(source.at(
                                item.span().start,
                                format!("{} holds {}, not a string", label, other.kind()),
                            ))
                        }
                    }
                }
                aids.insert(net_key.get_ref().clone(), hints);
            }
        }

        // carry path
        let carry = match keys.get("carry") {
            Some((key, node)) => {
                let names = CarryNames {
                    inputs: &input_names,
                    outputs: &output_names,
                    diffusion: &diffusion,
                };
                Some(carry_of(&source, key, node, &names)?)
            }
            None => None,
        };

        // devices against the function
        let input_list: Vec<String> = inputs.iter().map(|port| port.name.clone()).collect();
        let output_list: Vec<String> = outputs.iter().map(|port| port.name.clone()).collect();
        if input_list.len() > switch::MOST_INPUTS {
            let line = lines.get("inputs").copied().unwrap_or(1);
            return Err(Error::input(path, line, None, format!("{} inputs, and the devices are checked against the function for at most {}", input_list.len(), switch::MOST_INPUTS)));
        }
        let expressions: BTreeMap<String, logic::Expr> = function
            .iter()
            .map(|(output, text)| logic::parse(text).map(|expression| (output.clone(), expression)))
            .collect::<std::result::Result<_, _>>()
            .expect("every function parsed above");
        if let Some(miss) = switch::check(&input_list, &output_list, &expressions, &switch::switches(&p, &n)) {
            let line = match &miss.finding {
                switch::Finding::Differs { output, .. } | switch::Finding::Output { output, .. } => function_lines[output],
                switch::Finding::Node { .. } => lines["rows"],
            };
            return Err(Error::input(path, line, None, miss.to_string()));
        }

        Ok(Stick {
            path: path.to_path_buf(),
            name,
            class,
            inputs: inputs.into_iter().map(|port| port.name).collect(),
            outputs: outputs.into_iter().map(|port| port.name).collect(),
            function,
            critical: critical.into_iter().map(|net| net.name).collect(),
            keepout: keepout.into_iter().map(|net| net.name).collect(),
            p,
            n,
            size_p,
            size_n,
            aids,
            carry,
            sites,
            lines,
        })
    }

    pub fn columns(&self) -> usize {
        self.p.len()
    }
}

impl SizeTable {
    fn unit() -> SizeTable {
        SizeTable {
            default: 1.0,
            by_net: BTreeMap::new(),
            by_column: BTreeMap::new(),
            lines: BTreeMap::new(),
        }
    }
}

impl Token {
    fn error(&self, path: &Path, message: String) -> Error {
        Error::input(path, self.line, Some(self.column), message)
    }
}

pub(crate) fn is_name(text: &str) -> bool {
    let mut characters = text.chars();
    matches!(characters.next(), Some(first) if first.is_ascii_alphabetic() || first == '_')
        && characters.all(|character| character.is_ascii_alphanumeric() || character == '_')
}

fn token_kind(word: &str) -> Option<TokenKind> {
    let inside = |open: char, close: char| {
        word.strip_prefix(open)
            .and_then(|rest| rest.strip_suffix(close))
            .filter(|net| is_name(net))
            .map(str::to_string)
    };
    match word {
        "|" => Some(TokenKind::Break),
        "." => Some(TokenKind::Empty),
        _ if word.starts_with('[') => inside('[', ']').map(TokenKind::Gate),
        _ if word.starts_with('{') => inside('{', '}').map(TokenKind::Tap),
        _ if is_name(word) => Some(TokenKind::Diff(word.to_string())),
        _ => None,
    }
}

fn sites_of(source: &Source, key: &Spanned<String>, node: &Node) -> Result<Sites> {
    let count = match node {
        Node::Integer(count) => *count,
        Node::Float(count) => {
            return Err(source.at_key(key, format!("`sites` must be an integer, not the float {:?}", count)))
        }
        other => return Err(source.at_key(key, format!("`sites` must be an integer, not {}", other.kind()))),
    };
    if count < 1 {
        return Err(source.at_key(key, format!("`sites` must be positive, not {}", count)));
    }
    let (line, column) = line_column(source.text, key.span().start);
    Ok(Sites { count, line, column })
}

struct CarryNames<'a> {
    inputs: &'a BTreeSet<&'a str>,
    outputs: &'a BTreeSet<&'a str>,
    diffusion: &'a BTreeSet<&'a str>,
}

fn carry_of(source: &Source, key: &Spanned<String>, node: &Node, names: &CarryNames) -> Result<Carry> {
    let mut values: BTreeMap<&str, (&Spanned<String>, String)> = BTreeMap::new();
    for (entry, value) in table_of(source, key, node, "`carry`")? {
        let label = entry.get_ref().as_str();
        let Some(known) = CARRY_KEYS.iter().find(|known| **known == label) else {
            return Err(source.at_key(
                entry,
                format!("unknown key `{}` in [carry]; the keys are {}", label, CARRY_KEYS.join(", ")),
            ));
        };
        let text = text_of(source, entry, value, &format!("carry `{}`", label))?;
        if !is_name(text) {
            return Err(source.at_key(entry, format!("carry `{}` = `{}` is not an identifier", label, text)));
        }
        values.insert(known, (entry, text.to_string()));
    }
    for wanted in CARRY_KEYS {
        if !values.contains_key(wanted) {
            return Err(source.at_key(key, format!("missing key `{}` in [carry]", wanted)));
        }
    }

    let (input_key, input) = &values["input"];
    if !names.inputs.contains(input.as_str()) {
        return Err(source.at_key(input_key, format!("carry input `{}` is not an input of the cell", input)));
    }
    let (output_key, output) = &values["output"];
    if !names.outputs.contains(output.as_str()) {
        return Err(source.at_key(output_key, format!("carry output `{}` is not an output of the cell", output)));
    }
    let (node_key, carry_node) = &values["node"];
    if SUPPLIES.contains(&carry_node.as_str()) || !names.diffusion.contains(carry_node.as_str()) {
        return Err(source.at_key(
            node_key,
            format!("carry node `{}` is not a signal net on diffusion", carry_node),
        ));
    }
    let (next_key, next) = &values["next"];
    Ok(Carry {
        input: input.clone(),
        node: carry_node.clone(),
        output: output.clone(),
        next: next.clone(),
        next_line: source.line(next_key.span().start),
    })
}

fn row_of(source: &Source, key: &Spanned<String>, node: &Node) -> Result<Vec<Token>> {
    let row = key.get_ref();
    let value = text_of(source, key, node, &format!("row `{}`", row))?;
    let body = value_start(source.text, key.span().end)
        .and_then(|start| string_body(source.text, start, value))
        .ok_or_else(|| {
            source.at_key(
                key,
                format!("row `{}` must be a one-line string without escapes", row),
            )
        })?;

    let mut tokens = Vec::new();
    let mut start = None;
    for (index, character) in value.char_indices().chain([(value.len(), ' ')]) {
        match (character == ' ' || character == '\t', start) {
            (false, None) => start = Some(index),
            (true, Some(first)) => {
                let word = &value[first..index];
                let offset = body + first;
                let kind = token_kind(word).ok_or_else(|| {
                    source.at(
                        offset,
                        format!(
                            "unknown token `{}` in row {}; a token is NET, [NET], {{NET}}, | or .",
                            word, row
                        ),
                    )
                })?;
                let (line, column) = line_column(source.text, offset);
                tokens.push(Token { kind, line, column });
                start = None;
            }
            _ => {}
        }
    }
    if tokens.is_empty() {
        return Err(source.at_key(key, format!("row `{}` is empty", row)));
    }
    Ok(tokens)
}

fn size_table(
    source: &Source,
    row: &str,
    key: &Spanned<String>,
    node: &Node,
    tokens: &[Token],
) -> Result<SizeTable> {
    let gates: BTreeSet<&str> = tokens
        .iter()
        .filter_map(|token| match &token.kind {
            TokenKind::Gate(net) => Some(net.as_str()),
            _ => None,
        })
        .collect();
    let mut sizes = SizeTable::unit();
    for (entry, value) in table_of(source, key, node, &format!("`size.{}`", row))? {
        let label = entry.get_ref();
        let size = match value {
            Node::Integer(size) => *size as f64,
            Node::Float(size) => *size,
            other => {
                return Err(source.at_key(
                    entry,
                    format!(
                        "size `{}` in row {} must be a number, not {}",
                        label,
                        row,
                        other.kind()
                    ),
                ))
            }
        };
        if !(size.is_finite() && size > 0.0) {
            return Err(source.at_key(
                entry,
                format!("size `{}` in row {} must be positive, not {}", label, row, size),
            ));
        }

        if label == "default" {
            sizes.default = size;
        } else if let Some(digits) = label.strip_prefix('#') {
            let column = digits
                .parse::<usize>()
                .ok()
                .filter(|_| digits.chars().all(|digit| digit.is_ascii_digit()))
                .ok_or_else(|| {
                    source.at_key(
                        entry,
                        format!("size key `{}` in row {} is not a column number", label, row),
                    )
                })?;
            if column >= tokens.len() {
                return Err(source.at_key(
                    entry,
                    format!(
                        "size column `{}` in row {} is past the last column #{}",
                        label,
                        row,
                        tokens.len() - 1
                    ),
                ));
            }
            sizes.by_column.insert(column, size);
        } else if gates.contains(label.as_str()) {
            sizes.by_net.insert(label.clone(), size);
        } else {
            return Err(source.at_key(
                entry,
                format!(
                    "size key `{}` in row {} is neither default, a gate net of the row nor a column #N",
                    label, row
                ),
            ));
        }
        sizes.lines.insert(label.clone(), source.line(entry.span().start));
    }
    Ok(sizes)
}

struct Source<'a> {
    path: &'a Path,
    text: &'a str,
}

impl Source<'_> {
    fn at(&self, offset: usize, message: impl Into<String>) -> Error {
        let (line, column) = line_column(self.text, offset);
        Error::input(self.path, line, Some(column), message)
    }

    fn at_key(&self, key: &Spanned<String>, message: impl Into<String>) -> Error {
        self.at(key.span().start, message)
    }

    fn line(&self, offset: usize) -> usize {
        line_column(self.text, offset).0
    }

    fn toml_error(&self, error: &toml::de::Error) -> Error {
        let mut message = format!("bad TOML: {}", toml_reason(self.text, error));

        // toml hands a date to the visitor as a map under a private key, so the type error names that key
        if message.contains("$__toml_private_datetime") {
            message = "bad TOML: a date or time is not a stick value".to_string();
        }
        match error.span() {
            Some(span) => self.at(span.start, message),
            None => Error::input(self.path, 1, None, message),
        }
    }
}

struct Named {
    name: String,
    line: usize,
    column: usize,
}

impl Named {
    fn error(&self, path: &Path, message: String) -> Error {
        Error::input(path, self.line, Some(self.column), message)
    }
}

fn text_of<'n>(source: &Source, key: &Spanned<String>, node: &'n Node, label: &str) -> Result<&'n str> {
    match node {
        Node::Text(text) => Ok(text),
        other => Err(source.at_key(key, format!("{} must be a string, not {}", label, other.kind()))),
    }
}

fn table_of<'n>(
    source: &Source,
    key: &Spanned<String>,
    node: &'n Node,
    label: &str,
) -> Result<&'n [(Spanned<String>, Node)]> {
    match node {
        Node::Table(entries) => Ok(entries),
        other => Err(source.at_key(key, format!("{} must be a table, not {}", label, other.kind()))),
    }
}

fn names_of(source: &Source, key: &Spanned<String>, node: &Node, label: &str) -> Result<Vec<Named>> {
    let Node::Array(items) = node else {
        return Err(source.at_key(
            key,
            format!("{} must be an array of names, not {}", label, node.kind()),
        ));
    };
    let mut names = Vec::new();
    for item in items {
        let offset = item.span().start;
        match item.get_ref() {
            Node::Text(name) if is_name(name) => {
                let (line, column) = line_column(source.text, offset);
                names.push(Named {
                    name: name.clone(),
                    line,
                    column,
                });
            }
            Node::Text(name) => {
                return Err(source.at(
                    offset,
                    format!("{} holds `{}`, which is not an identifier", label, name),
                ))
            }
            other => return Err(source.at(offset, format!("{} holds {}, not a name", label, other.kind()))),
        }
    }
    Ok(names)
}

// offset of the value after `key =`, when the key is the last part of its line's key
fn value_start(text: &str, key_end: usize) -> Option<usize> {
    let rest = text.get(key_end..)?.trim_start_matches([' ', '\t']);
    let value = rest.strip_prefix('=')?.trim_start_matches([' ', '\t']);
    Some(text.len() - value.len())
}

// offset of the first character inside the quotes, when the source spells the value as it is
fn string_body(text: &str, start: usize, value: &str) -> Option<usize> {
    let rest = text.get(start..)?;
    let quote = rest
        .chars()
        .next()
        .filter(|quote| *quote == '"' || *quote == '\'')?;
    if rest.starts_with("\"\"\"") || rest.starts_with("'''") {
        return None;
    }
    let body = &rest[1..];
    let exact = body.starts_with(value) && body[value.len()..].starts_with(quote);
    exact.then_some(start + 1)
}

// a toml value that keeps the position of every key and array item
#[derive(Debug)]
enum Node {
    Text(String),
    Integer(i64),
    Float(f64),
    Boolean,
    Array(Vec<Spanned<Node>>),
    Table(Vec<(Spanned<String>, Node)>),
}

impl Node {
    fn kind(&self) -> &'static str {
        match self {
            Node::Text(_) => "a string",
            Node::Integer(_) => "an integer",
            Node::Float(_) => "a float",
            Node::Boolean => "a boolean",
            Node::Array(_) => "an array",
            Node::Table(_) => "a table",
        }
    }
}

impl<'de> Deserialize<'de> for Node {
    fn deserialize<D: Deserializer<'de>>(deserializer: D) -> std::result::Result<Node, D::Error> {
        deserializer.deserialize_any(NodeVisitor)
    }
}

struct NodeVisitor;

impl<'de> Visitor<'de> for NodeVisitor {
    type Value = Node;

    fn expecting(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str("a string, number, boolean, array or table")
    }

    fn visit_bool<E>(self, _value: bool) -> std::result::Result<Node, E> {
        Ok(Node::Boolean)
    }

    fn visit_i64<E>(self, value: i64) -> std::result::Result<Node, E> {
        Ok(Node::Integer(value))
    }

    fn visit_u64<E: serde::de::Error>(self, value: u64) -> std::result::Result<Node, E> {
        i64::try_from(value)
            .map(Node::Integer)
            .map_err(|_| E::custom("integer out of range"))
    }

    fn visit_f64<E>(self, value: f64) -> std::result::Result<Node, E> {
        Ok(Node::Float(value))
    }

    fn visit_str<E>(self, value: &str) -> std::result::Result<Node, E> {
        Ok(Node::Text(value.to_string()))
    }

    fn visit_string<E>(self, value: String) -> std::result::Result<Node, E> {
        Ok(Node::Text(value))
    }

    fn visit_seq<A: SeqAccess<'de>>(self, mut sequence: A) -> std::result::Result<Node, A::Error> {
        let mut items = Vec::new();
        while let Some(item) = sequence.next_element::<Spanned<Node>>()? {
            items.push(item);
        }
        Ok(Node::Array(items))
    }

    fn visit_map<A: MapAccess<'de>>(self, mut map: A) -> std::result::Result<Node, A::Error> {
        let mut entries = Vec::new();
        while let Some(key) = map.next_key::<Spanned<String>>()? {
            let value = map.next_value::<Node>()?;
            entries.push((key, value));
        }
        Ok(Node::Table(entries))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const INV: &str = r#"name = "inv_1"
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[rows]
p = "VPWR [A] Y"
n = "VGND [A] Y"
"#;

    const NAND: &str = r#"name = "nand2_1"
inputs = ["A", "B"]
outputs = ["Y"]
function = { Y = "!(A & B)" }

[rows]
p = "Y [A] VPWR [B] Y"
n = "Y [A] m [B] VGND"
"#;

    const TAP: &str = r#"name = "tap_1"
class = "welltap"

[rows]
p = "{VPWR}"
n = "{VGND}"
"#;

    const FILL: &str = r#"name = "fill_2"
class = "spacer"
sites = 2

[rows]
p = ". ."
n = ". ."
"#;

    const TIE: &str = r#"name = "tie_1"
class = "tiehigh"
inputs = []
outputs = ["HI", "LO"]
function = { HI = "1", LO = "0" }

[rows]
p = "HI [VGND] VPWR . ."
n = ". . VGND [VPWR] LO"
"#;

    fn edit(base: &str, from: &str, to: &str) -> String {
        assert!(base.contains(from), "`{}` is not in the base text", from);
        base.replacen(from, to, 1)
    }

    fn parse(text: &str) -> Result<Stick> {
        Stick::parse(Path::new("cell.stick"), text)
    }

    fn refused(text: &str, line: usize, column: Option<usize>, words: &str) {
        let message = match parse(text) {
            Ok(_) => panic!("accepted:\n{}", text),
            Err(error) => error.to_string(),
        };
        let prefix = match column {
            Some(column) => format!("cell.stick:{}:{}: ", line, column),
            None => format!("cell.stick:{}: ", line),
        };
        assert!(
            message.starts_with(&prefix),
            "expected {} in `{}`",
            prefix,
            message
        );
        assert!(message.contains(words), "expected `{}` in `{}`", words, message);
        assert!(!message.contains('\n'), "{}", message);
    }

    #[test]
    fn stick_inv_tokens_and_lines() {
        let stick = parse(INV).unwrap();
        assert_eq!(stick.name, "inv_1");
        assert_eq!(stick.class, CellClass::Core);
        assert_eq!(stick.inputs, vec!["A"]);
        assert_eq!(stick.outputs, vec!["Y"]);
        assert_eq!(stick.function["Y"], "!A");
        assert_eq!(stick.columns(), 3);
        let kinds: Vec<_> = stick
            .p
            .iter()
            .map(|token| (token.kind.clone(), token.line, token.column))
            .collect();
        assert_eq!(
            kinds,
            vec![
                (TokenKind::Diff("VPWR".into()), 7, 6),
                (TokenKind::Gate("A".into()), 7, 11),
                (TokenKind::Diff("Y".into()), 7, 15),
            ]
        );
        assert_eq!(stick.n[0].kind, TokenKind::Diff("VGND".into()));
        assert_eq!(stick.n[0].line, 8);
        let lines: Vec<_> = stick
            .lines
            .iter()
            .map(|(key, line)| (key.as_str(), *line))
            .collect();
        assert_eq!(
            lines,
            vec![
                ("function", 4),
                ("inputs", 2),
                ("name", 1),
                ("outputs", 3),
                ("rows", 6)
            ]
        );
        assert_eq!(stick.size_p, SizeTable::unit());
        assert_eq!(stick.size_n.default, 1.0);
        assert!(stick.critical.is_empty() && stick.aids.is_empty());
    }

    #[test]
    fn stick_sizes_critical_and_aids() {
        let text = format!(
            "{}critical = [\"m\"]\n\n[rows]\np = \"Y [A] VPWR [B] Y\"\nn = \"Y [A] m [B] VGND\"\n\n[size]\np = {{ default = 2 }}\nn = {{ default = 1.5, A = 0.5, \"#4\" = 3 }}\n\n[aids]\nm = [\"low\", \"left\"]\n",
            NAND.split("\n[rows]").next().unwrap()
        );
        let stick = parse(&text).unwrap();
        assert_eq!(stick.critical, vec!["m"]);
        assert_eq!(stick.size_p.default, 2.0);
        assert!(stick.size_p.by_net.is_empty());
        assert_eq!(stick.size_n.default, 1.5);
        assert_eq!(stick.size_n.by_net["A"], 0.5);
        assert_eq!(stick.size_n.by_column[&4], 3.0);
        assert_eq!(stick.size_n.lines["#4"], 13);
        assert_eq!(stick.size_n.lines["A"], 13);
        assert_eq!(stick.aids["m"], vec!["low", "left"]);
        assert_eq!(stick.lines["critical"], 5);
        assert_eq!(stick.lines["size"], 11);
        assert_eq!(stick.lines["aids"], 15);
    }

    #[test]
    fn stick_welltap_parses() {
        let stick = parse(TAP).unwrap();
        assert_eq!(stick.class, CellClass::WellTap);
        assert!(stick.inputs.is_empty() && stick.outputs.is_empty() && stick.function.is_empty());
        assert_eq!(stick.p[0].kind, TokenKind::Tap("VPWR".into()));
        assert_eq!(stick.n[0].kind, TokenKind::Tap("VGND".into()));
    }

    #[test]
    fn stick_refuses_toml_syntax() {
        refused(
            &edit(INV, "name = \"inv_1\"", "name = \"inv_1"),
            1,
            Some(14),
            "bad TOML",
        );
        refused(
            &edit(INV, "p = \"VPWR [A] Y\"", "p = VPWR"),
            7,
            Some(5),
            "bad TOML",
        );
        refused(
            &edit(INV, "[rows]", "[rows]\n[rows]"),
            7,
            Some(1),
            "duplicate key `rows`",
        );
        refused(
            &edit(INV, "name = \"inv_1\"", "name = 1979-05-27"),
            1,
            Some(8),
            "date or time",
        );
    }

    #[test]
    fn stick_refuses_missing_key() {
        refused(
            INV.split("\n[rows]").next().unwrap(),
            1,
            None,
            "missing key `rows`",
        );
        refused(
            &edit(INV, "name = \"inv_1\"\n", ""),
            1,
            None,
            "missing key `name`",
        );
        refused(
            &edit(INV, "inputs = [\"A\"]\n", ""),
            1,
            None,
            "missing key `inputs`",
        );
        refused(
            &edit(INV, "outputs = [\"Y\"]\n", ""),
            1,
            None,
            "missing key `outputs`",
        );
        refused(
            &edit(INV, "function = { Y = \"!A\" }\n", ""),
            1,
            None,
            "missing key `function`",
        );
        refused(
            &edit(INV, "n = \"VGND [A] Y\"\n", ""),
            6,
            Some(2),
            "missing row `n`",
        );
        refused(
            &edit(INV, "p = \"VPWR [A] Y\"\n", ""),
            6,
            Some(2),
            "missing row `p`",
        );
    }

    #[test]
    fn stick_refuses_unknown_key() {
        refused(
            &edit(INV, "\n[rows]", "colour = \"red\"\n[rows]"),
            5,
            Some(1),
            "unknown key `colour`",
        );
        refused(
            &format!("{}\n[sizes]\np = {{ default = 1 }}\n", INV),
            10,
            Some(2),
            "unknown table `sizes`",
        );
        refused(
            &edit(INV, "n = \"VGND", "q = \"\"\nn = \"VGND"),
            8,
            Some(1),
            "unknown row `q`",
        );
        refused(
            &format!("{}\n[size]\nq = {{ default = 1 }}\n", INV),
            11,
            Some(1),
            "unknown size row `q`",
        );
    }

    #[test]
    fn stick_refuses_wrong_value_types() {
        refused(
            &edit(INV, "inputs = [\"A\"]", "inputs = \"A\""),
            2,
            Some(1),
            "`inputs` must be an array",
        );
        refused(
            &edit(INV, "inputs = [\"A\"]", "inputs = [\"A\", 2]"),
            2,
            Some(16),
            "holds an integer",
        );
        refused(
            &edit(INV, "inputs = [\"A\"]", "inputs = [\"a-b\"]"),
            2,
            Some(11),
            "not an identifier",
        );
        refused(
            &edit(INV, "name = \"inv_1\"", "name = \"inv 1\""),
            1,
            Some(1),
            "not an identifier",
        );
        refused(
            &edit(INV, "\n[rows]", "class = \"filler\"\n[rows]"),
            5,
            Some(1),
            "unknown class `filler`; expected core, welltap, spacer, tiehigh or tielow",
        );
        refused(
            &edit(INV, "p = \"VPWR [A] Y\"", "p = 3"),
            7,
            Some(1),
            "must be a string",
        );
        refused(
            &edit(INV, "p = \"VPWR [A] Y\"", "p = \"VPWR\\t[A] Y\""),
            7,
            Some(1),
            "without escapes",
        );
        refused(
            &edit(INV, "p = \"VPWR [A] Y\"", "p = \"\"\"VPWR [A] Y\"\"\""),
            7,
            Some(1),
            "one-line string",
        );
        refused(
            &edit(INV, "p = \"VPWR [A] Y\"", "p = \"  \""),
            7,
            Some(1),
            "row `p` is empty",
        );
        refused(
            &format!("{}\n[aids]\nY = \"up\"\n", INV),
            11,
            Some(1),
            "must be an array of strings",
        );
        refused(
            &format!("{}\n[aids]\nY = [\"up\", 1]\n", INV),
            11,
            Some(12),
            "holds an integer",
        );
    }

    #[test]
    fn stick_refuses_touching_diffusion_of_two_nets() {
        refused(
            &edit(INV, r#"p = "VPWR [A] Y"
n = "VGND [A] Y""#, r#"p = "VPWR [A] Y Y"
n = "VGND [A] Y VGND""#),
            8,
            Some(17),
            "`VGND` in row n touches `Y`",
        );
        // the same net twice is one wider contact
        parse(&edit(INV, r#"p = "VPWR [A] Y"
n = "VGND [A] Y""#, r#"p = "VPWR [A] Y Y"
n = "VGND [A] Y Y""#)).unwrap();
    }

    #[test]
    fn stick_keeps_out_only_critical_nets() {
        let base = edit(INV, "function = { Y = \"!A\" }", "function = { Y = \"!A\" }\ncritical = [\"Y\"]");
        let kept = parse(&edit(&base, "critical = [\"Y\"]", "critical = [\"Y\"]\nkeepout = [\"Y\"]")).unwrap();
        assert_eq!(kept.keepout, vec!["Y".to_string()]);
        refused(&edit(&base, "critical = [\"Y\"]", "critical = [\"Y\"]\nkeepout = [\"A\"]"), 6, Some(12), "keep-out net `A` is not in `critical`");
        refused(&edit(&base, "critical = [\"Y\"]", "critical = [\"Y\"]\nkeepout = \"Y\""), 6, Some(1), "`keepout` must be an array");
    }

    #[test]
    fn stick_refuses_unequal_rows() {
        refused(
            &edit(INV, "n = \"VGND [A] Y\"", "n = \"VGND [A] Y .\""),
            8,
            Some(1),
            "p has 3 tokens, n has 4",
        );
        refused(
            &edit(INV, "p = \"VPWR [A] Y\"", "p = \"VPWR [A] Y .\""),
            8,
            Some(1),
            "p has 4 tokens, n has 3",
        );
    }

    #[test]
    fn stick_refuses_unknown_token_forms() {
        for word in ["[A", "A]", "[]", "{}", "a-b", "[A]]", "{A", "[a-b]", "1Y", ".."] {
            let text = edit(INV, "p = \"VPWR [A] Y\"", &format!("p = \"VPWR [A] {}\"", word));
            refused(&text, 7, Some(15), &format!("unknown token `{}` in row p", word));
        }
        refused(
            &edit(INV, "n = \"VGND [A] Y\"", "n = \"VGND  [A  Y\""),
            8,
            Some(12),
            "unknown token `[A`",
        );
    }

    #[test]
    fn stick_refuses_gate_on_unknown_net() {
        let text = edit(&edit(INV, "VPWR [A] Y", "VPWR [B] Y"), "VGND [A] Y", "VGND [B] Y");
        refused(&text, 7, Some(11), "gate [B] is on net `B`");
    }

    #[test]
    fn stick_gate_on_supply_or_internal_net_is_known() {
        let text = edit(NAND, "p = \"Y [A] VPWR [B] Y\"", "p = \"Y [A] VPWR [m] Y\"");
        let text = edit(&text, "n = \"Y [A] m [B] VGND\"", "n = \"Y [A] m [m] VGND\"");
        refused(&text, 2, Some(16), "input `B` drives no gate");
        let text = edit(INV, "p = \"VPWR [A] Y\"", "p = \"VPWR [A] Y [VGND] Y\"");
        let text = edit(&text, "n = \"VGND [A] Y\"", "n = \"VGND [A] Y . .\"");
        parse(&text).unwrap();
    }

    #[test]
    fn stick_refuses_poly_line_disagreement() {
        refused(
            &edit(NAND, "n = \"Y [A] m [B]", "n = \"Y [B] m [A]"),
            8,
            Some(8),
            "gate [B] in row n is under gate [A] in row p",
        );
        refused(
            &edit(NAND, "n = \"Y [A] m", "n = \"Y A m"),
            8,
            Some(8),
            "diffusion `A` in row n is under gate [A]",
        );
        refused(
            &edit(NAND, "p = \"Y [A] VPWR", "p = \"Y A VPWR"),
            7,
            Some(8),
            "diffusion `A` in row p is over gate [A]",
        );
    }

    #[test]
    fn stick_gate_over_empty_or_break_is_allowed() {
        let apart = edit(NAND, "p = \"Y [A] VPWR [B] Y\"", "p = \"Y [A] VPWR [B] Y . .\"");
        parse(&edit(&apart, "n = \"Y [A] m [B] VGND\"", "n = \"Y [A] m . m [B] VGND\"")).unwrap();
        parse(&edit(&apart, "n = \"Y [A] m [B] VGND\"", "n = \"Y [A] m | m [B] VGND\"")).unwrap();
    }

    #[test]
    fn stick_refuses_gate_without_diffusion_beside() {
        refused(
            &edit(INV, "n = \"VGND [A] Y\"", "n = \"VGND [A] .\""),
            8,
            Some(11),
            "no diffusion on its right",
        );
        refused(
            &edit(INV, "n = \"VGND [A] Y\"", "n = \"| [A] Y\""),
            8,
            Some(8),
            "no diffusion on its left",
        );
        refused(
            &edit(INV, "n = \"VGND [A] Y\"", "n = \"VGND [A]\""),
            8,
            Some(1),
            "p has 3 tokens, n has 2",
        );
        let text = edit(INV, "p = \"VPWR [A] Y\"", "p = \"[A] VPWR\"");
        refused(
            &edit(&text, "n = \"VGND [A] Y\"", "n = \"[A] VGND\""),
            7,
            Some(6),
            "no diffusion on its left",
        );
    }

    #[test]
    fn stick_refuses_net_with_one_terminal() {
        let two_rows = |p: &str| {
            let text = edit(INV, "p = \"VPWR [A] Y\"", &format!("p = \"{}\"", p));
            edit(&text, "n = \"VGND [A] Y\"", "n = \"VGND [A] Y . .\"")
        };
        refused(
            &two_rows("VPWR [A] Y [A] m"),
            7,
            Some(21),
            "net `m` has 1 terminal;",
        );
        refused(
            &two_rows("VPWR [A] Y | m"),
            7,
            Some(19),
            "net `m` has 0 terminals;",
        );
        parse(&two_rows("VPWR [A] m [A] Y")).unwrap();
        parse(&two_rows("VPWR [A] Y | VPWR")).unwrap();
    }

    #[test]
    fn stick_refuses_input_that_gates_nothing() {
        refused(
            &edit(INV, "inputs = [\"A\"]", "inputs = [\"A\", \"B\"]"),
            2,
            Some(16),
            "input `B` drives no gate",
        );
        let text = edit(INV, "p = \"VPWR [A] Y\"", "p = \"VPWR [A] Y | B\"");
        let text = edit(&text, "n = \"VGND [A] Y\"", "n = \"VGND [A] Y | B\"");
        refused(
            &edit(&text, "inputs = [\"A\"]", "inputs = [\"A\", \"B\"]"),
            2,
            Some(16),
            "input `B` drives no gate",
        );
    }

    #[test]
    fn stick_refuses_output_without_diffusion() {
        let text = edit(INV, "outputs = [\"Y\"]", "outputs = [\"Y\", \"Z\"]");
        refused(
            &edit(&text, "{ Y = \"!A\" }", "{ Y = \"!A\", Z = \"A\" }"),
            3,
            Some(17),
            "output `Z` touches no diffusion",
        );
    }

    #[test]
    fn stick_refuses_function_for_non_output() {
        refused(
            &edit(INV, "{ Y = \"!A\" }", "{ Y = \"!A\", Z = \"A\" }"),
            4,
            Some(24),
            "function given for `Z`, which is not an output",
        );
    }

    #[test]
    fn stick_refuses_output_without_function() {
        refused(
            &edit(INV, "{ Y = \"!A\" }", "{}"),
            3,
            Some(12),
            "output `Y` has no function",
        );
    }

    #[test]
    fn stick_refuses_function_naming_non_input() {
        refused(
            &edit(INV, "\"!A\"", "\"!B\""),
            4,
            Some(20),
            "names `B`, which is not an input",
        );
        refused(
            &edit(INV, "\"!A\"", "\"!A | Y\""),
            4,
            Some(24),
            "names `Y`, which is not an input",
        );
        refused(&edit(INV, "\"!A\"", "'!(A & a)'"), 4, Some(25), "names `a`");
    }

    #[test]
    fn stick_refuses_function_that_does_not_parse() {
        refused(&edit(INV, "\"!A\"", "\"!A &\""), 4, Some(23), "does not parse");
        refused(
            &edit(INV, "\"!A\"", "\"A + A\""),
            4,
            Some(21),
            "unexpected character `+`",
        );
        refused(&edit(INV, "\"!A\"", "\"(A\""), 4, Some(19), "unclosed `(`");
        refused(&edit(INV, "\"!A\"", "\"\""), 4, Some(19), "does not parse");
        refused(
            &edit(INV, "{ Y = \"!A\" }", "{ Y = 1 }"),
            4,
            Some(14),
            "must be a string",
        );
        refused(
            &edit(INV, "\"!A\"", "\"\\u0021A &\""),
            4,
            Some(14),
            "does not parse",
        );
    }

    #[test]
    fn stick_refuses_unknown_critical_net() {
        refused(
            &edit(INV, "\n[rows]", "critical = [\"Q\"]\n[rows]"),
            5,
            Some(13),
            "critical net `Q` is not in the cell",
        );
        parse(&edit(INV, "\n[rows]", "critical = [\"Y\"]\n[rows]")).unwrap();
    }

    #[test]
    fn stick_refuses_bad_size_key() {
        let sized = |entry: &str| format!("{}\n[size]\nn = {{ {} }}\n", INV, entry);
        refused(&sized("B = 1.0"), 11, Some(7), "size key `B` in row n is neither");
        refused(&sized("Y = 1.0"), 11, Some(7), "size key `Y` in row n is neither");
        refused(&sized("\"#3\" = 1.0"), 11, Some(7), "past the last column #2");
        refused(&sized("\"#x\" = 1.0"), 11, Some(7), "not a column number");
        refused(&sized("\"#+1\" = 1.0"), 11, Some(7), "not a column number");
        refused(&sized("\"#\" = 1.0"), 11, Some(7), "not a column number");
        let stick = parse(&sized("A = 1.0, \"#2\" = 1.0, \"#0\" = 2")).unwrap();
        assert_eq!(
            stick.size_n.by_column.keys().copied().collect::<Vec<_>>(),
            vec![0, 2]
        );
        refused(
            &format!(
                "{}\n[size]\np = {{ B = 1.0 }}\n",
                NAND.replace("p = \"Y [A] VPWR [B] Y\"", "p = \"Y [A] VPWR . Y\"")
            ),
            11,
            Some(7),
            "size key `B` in row p",
        );
    }

    #[test]
    fn stick_refuses_size_that_is_not_positive() {
        let sized = |entry: &str| format!("{}\n[size]\np = {{ {} }}\n", INV, entry);
        for value in ["0", "0.0", "-1", "-0.5", "nan", "inf", "-inf"] {
            refused(
                &sized(&format!("default = {}", value)),
                11,
                Some(7),
                "must be positive",
            );
            refused(&sized(&format!("A = {}", value)), 11, Some(7), "must be positive");
        }
        refused(
            &sized("default = \"big\""),
            11,
            Some(7),
            "must be a number, not a string",
        );
        refused(&sized("A = true"), 11, Some(7), "must be a number, not a boolean");
        refused(
            &format!("{}\n[size]\np = 1\n", INV),
            11,
            Some(1),
            "must be a table",
        );
        let stick = parse(&sized("default = 0.001, A = 2")).unwrap();
        assert_eq!(stick.size_p.default, 0.001);
        assert_eq!(stick.size_p.by_net["A"], 2.0);
    }

    #[test]
    fn stick_spacer_parses() {
        let stick = parse(FILL).unwrap();
        assert_eq!(stick.class, CellClass::Spacer);
        assert_eq!(stick.sites, Some(Sites { count: 2, line: 3, column: 1 }));
        assert!(stick.inputs.is_empty() && stick.outputs.is_empty() && stick.function.is_empty());
        assert_eq!(stick.columns(), 2);
        assert!(stick.p.iter().chain(&stick.n).all(|token| token.kind == TokenKind::Empty));
        assert!(parse(INV).unwrap().sites.is_none() && parse(TAP).unwrap().sites.is_none());
    }

    #[test]
    fn stick_tie_classes_parse() {
        assert_eq!(parse(TIE).unwrap().class, CellClass::TieHigh);
        let low = parse(&edit(TIE, "\"tiehigh\"", "\"tielow\"")).unwrap();
        assert_eq!(low.class, CellClass::TieLow);
        assert_eq!(low.function["LO"], "0");
        refused(&edit(TIE, "\"tiehigh\"", "\"tie\""), 2, Some(1), "unknown class `tie`; expected core, welltap, spacer, tiehigh or tielow");
    }

    #[test]
    fn stick_tie_outputs_drive_no_gate() {
        // HI on the gate of LO's device, as a plain inverter from HI would have it
        let looped = edit(TIE, "n = \". . VGND [VPWR] LO\"", "n = \". . VGND [HI] LO\"");
        refused(&looped, 4, Some(12), "output `HI` of a tie cell drives a gate");
        parse(&edit(&looped, "class = \"tiehigh\"\n", "")).unwrap();
        refused(&edit(TIE, "p = \"HI [VGND] VPWR . .\"", "p = \"HI [LO] VPWR . .\""), 4, Some(18), "output `LO` of a tie cell drives a gate");
    }

    #[test]
    fn stick_tie_has_no_input() {
        let with_input = edit(&edit(TIE, "inputs = []", "inputs = [\"A\"]"), "p = \"HI [VGND] VPWR . .\"", "p = \"HI [VGND] VPWR [A] HI\"");
        let with_input = edit(&with_input, "n = \". . VGND [VPWR] LO\"", "n = \". . VGND [A] LO\"");
        refused(&with_input, 3, Some(11), "input `A` in a tie cell, whose outputs are constants");
    }

    #[test]
    fn stick_spacer_takes_one_site_and_more() {
        assert_eq!(parse(&edit(FILL, "sites = 2", "sites = 1")).unwrap().sites.unwrap().count, 1);
        for value in ["0", "-1", "-9223372036854775808"] {
            refused(&edit(FILL, "sites = 2", &format!("sites = {}", value)), 3, Some(1), &format!("`sites` must be positive, not {}", value));
        }
    }

    #[test]
    fn stick_spacer_sites_is_an_integer() {
        refused(&edit(FILL, "sites = 2", "sites = 1.5"), 3, Some(1), "`sites` must be an integer, not the float 1.5");
        refused(&edit(FILL, "sites = 2", "sites = 1.0"), 3, Some(1), "not the float 1.0");
        refused(&edit(FILL, "sites = 2", "sites = \"2\""), 3, Some(1), "`sites` must be an integer, not a string");
        refused(&edit(FILL, "sites = 2", "sites = [2]"), 3, Some(1), "not an array");
    }

    #[test]
    fn stick_spacer_without_sites_is_refused() {
        refused(&edit(FILL, "sites = 2\n", ""), 2, Some(1), "a spacer needs `sites`");
    }

    #[test]
    fn stick_refuses_sites_on_other_classes() {
        refused(&edit(INV, "\n[rows]", "sites = 1\n[rows]"), 5, Some(1), "`sites` is given only for a spacer");
        refused(&edit(TAP, "class = \"welltap\"", "class = \"welltap\"\nsites = 1"), 3, Some(1), "`sites` is given only for a spacer");
        refused(&edit(FILL, "class = \"spacer\"\n", ""), 2, Some(1), "`sites` is given only for a spacer");
    }

    #[test]
    fn stick_refuses_a_device_in_a_spacer() {
        let rows = |p: &str, n: &str| edit(&edit(FILL, "p = \". .\"", &format!("p = \"{}\"", p)), "n = \". .\"", &format!("n = \"{}\"", n));
        refused(&rows(". [VPWR] .", ". . ."), 6, Some(8), "gate [VPWR] in a spacer, which holds no device");
        refused(&rows(". .", "VGND ."), 7, Some(6), "diffusion `VGND` in a spacer");
        refused(&rows(". {VPWR}", ". ."), 6, Some(8), "tap {VPWR} in a spacer; taps belong in welltap cells");
        refused(&rows(". .", "{VGND} ."), 7, Some(6), "tap {VGND} in a spacer");
        refused(&rows("| .", ". ."), 6, Some(6), "`|` in a spacer, whose rows hold only `.`");
        parse(&rows(".", ".")).unwrap();
    }

    #[test]
    fn stick_refuses_ports_and_sizes_in_a_spacer() {
        let head = |line: &str| edit(FILL, "sites = 2\n", &format!("sites = 2\n{}\n", line));
        refused(&head("inputs = [\"A\"]"), 4, Some(11), "input `A` drives no gate");
        refused(&head("outputs = [\"Y\"]"), 4, Some(12), "output `Y` touches no diffusion");
        refused(&format!("{}\n[size]\np = {{ default = 1 }}\n", FILL), 9, Some(2), "`size` in a spacer, which holds no device");
        refused(&format!("{}\n[aids]\nY = [\"up\"]\n", FILL), 9, Some(2), "`aids` in a spacer, which holds no device");
    }

    #[test]
    fn stick_refuses_gate_in_welltap() {
        let text = edit(TAP, "p = \"{VPWR}\"", "p = \"VPWR [VPWR] VPWR\"");
        let text = edit(&text, "n = \"{VGND}\"", "n = \"{VGND} . .\"");
        refused(&text, 5, Some(11), "gate [VPWR] in a welltap cell");
    }

    #[test]
    fn stick_refuses_tap_in_core() {
        let text = edit(INV, "p = \"VPWR [A] Y\"", "p = \"VPWR [A] Y {VPWR}\"");
        refused(
            &edit(&text, "n = \"VGND [A] Y\"", "n = \"VGND [A] Y .\""),
            7,
            Some(17),
            "tap {VPWR} in a core cell",
        );
    }

    #[test]
    fn stick_refuses_tap_on_the_wrong_supply() {
        refused(
            &edit(TAP, "p = \"{VPWR}\"", "p = \"{VGND}\""),
            5,
            Some(6),
            "tap {VGND} in row p must tie to VPWR",
        );
        refused(
            &edit(TAP, "n = \"{VGND}\"", "n = \"{VPWR}\""),
            6,
            Some(6),
            "tap {VPWR} in row n must tie to VGND",
        );
    }

    #[test]
    fn stick_refuses_reserved_port_names() {
        for name in RESERVED_PORTS {
            let text = edit(
                INV,
                "inputs = [\"A\"]",
                &format!("inputs = [\"A\", \"{}\"]", name),
            );
            refused(&text, 2, Some(16), &format!("`{}` cannot be a port", name));
            let text = edit(
                INV,
                "outputs = [\"Y\"]",
                &format!("outputs = [\"{}\", \"Y\"]", name),
            );
            refused(&text, 3, Some(12), &format!("`{}` cannot be a port", name));
        }
    }

    const CARRY: &str = "\n[carry]\ninput = \"A\"\nnode = \"m\"\noutput = \"Y\"\nnext = \"nand2_1\"\n";

    fn carried(from: &str, to: &str) -> String {
        format!("{}{}", NAND, edit(CARRY, from, to))
    }

    #[test]
    fn stick_reads_the_carry_table() {
        let stick = parse(&carried("", "")).unwrap();
        let carry = stick.carry.unwrap();
        assert_eq!((carry.input.as_str(), carry.node.as_str(), carry.output.as_str()), ("A", "m", "Y"));
        assert_eq!((carry.next.as_str(), carry.next_line), ("nand2_1", 14));
        assert_eq!(stick.lines["carry"], 10);
        assert!(parse(NAND).unwrap().carry.is_none());
        let inline = format!("{}carry = {{ input = \"B\", node = \"Y\", output = \"Y\", next = \"x\" }}\n", NAND.split("\n[rows]").next().unwrap());
        let text = format!("{}\n[rows]{}", inline, NAND.split("\n[rows]").nth(1).unwrap());
        assert_eq!(parse(&text).unwrap().carry.unwrap().node, "Y");
    }

    #[test]
    fn stick_refuses_a_bad_carry_table() {
        refused(&carried("next =", "colour = \"red\"\nnext ="), 14, Some(1), "unknown key `colour` in [carry]");
        refused(&carried("input = \"A\"", "input = \"Y\""), 11, Some(1), "carry input `Y` is not an input");
        refused(&carried("input = \"A\"", "input = \"m\""), 11, Some(1), "carry input `m` is not an input");
        refused(&carried("output = \"Y\"", "output = \"A\""), 13, Some(1), "carry output `A` is not an output");
        refused(&carried("node = \"m\"", "node = \"A\""), 12, Some(1), "carry node `A` is not a signal net on diffusion");
        refused(&carried("node = \"m\"", "node = \"VGND\""), 12, Some(1), "carry node `VGND` is not a signal net");
        refused(&carried("node = \"m\"", "node = \"q\""), 12, Some(1), "carry node `q`");
        refused(&carried("next = \"nand2_1\"", "next = \"nand2-1\""), 14, Some(1), "carry `next` = `nand2-1` is not an identifier");
        refused(&carried("next = \"nand2_1\"", "next = 2"), 14, Some(1), "carry `next` must be a string, not an integer");
        refused(&carried("next = \"nand2_1\"\n", ""), 10, Some(2), "missing key `next` in [carry]");
        refused(&edit(NAND, "\n[rows]", "carry = \"A\"\n[rows]"), 5, Some(1), "`carry` must be a table");
    }

    #[test]
    fn stick_refuses_duplicate_port() {
        refused(
            &edit(INV, "inputs = [\"A\"]", "inputs = [\"A\", \"A\"]"),
            2,
            Some(16),
            "port `A` is listed twice",
        );
        refused(
            &edit(INV, "outputs = [\"Y\"]", "outputs = [\"A\"]"),
            3,
            Some(12),
            "port `A` is listed twice",
        );
    }
}
