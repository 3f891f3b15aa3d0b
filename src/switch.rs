use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

use crate::geom::Polarity;
use crate::logic::Expr;
use crate::stick::{Token, TokenKind};

/// The most inputs whose every state is evaluated.
pub const MOST_INPUTS: usize = 16;

/// One transistor of a stick's rows as a switch between its two diffusion nodes.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Switch {
    pub polarity: Polarity,
    pub gate: String,
    pub ends: [String; 2],
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Level {
    Low,
    High,
    Floating,
    Both,
    /// Reached through a switch whose gate is not settled itself.
    Unknown,
}

/// What the evaluation finds wrong in one input state.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Finding {
    Differs { output: String, devices: bool, function: bool },
    Output { output: String, level: Level },
    /// A node that drives gates, other than an input or a supply.
    Node { node: String, level: Level },
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Miss {
    pub state: Vec<(String, bool)>,
    pub finding: Finding,
}

/// One switch for every gate token, between its neighbours in the row. Two gates side by side
/// share a diffusion node of no net, which is named after its row and columns.
pub fn switches(p: &[Token], n: &[Token]) -> Vec<Switch> {
    let mut found = Vec::new();
    for (polarity, row, tokens) in [(Polarity::P, "p", p), (Polarity::N, "n", n)] {
        let node = |gate: usize, other: usize| match &tokens[other].kind {
            TokenKind::Diff(net) => Some(net.clone()),
            TokenKind::Gate(_) => Some(format!("{row}:{}-{}", gate.min(other), gate.max(other))),
            _ => None,
        };
        for (column, token) in tokens.iter().enumerate() {
            let TokenKind::Gate(gate) = &token.kind else { continue };
            let left = column.checked_sub(1).and_then(|before| node(column, before));
            let right = (column + 1 < tokens.len()).then(|| node(column, column + 1)).flatten();
            if let (Some(left), Some(right)) = (left, right) {
                found.push(Switch { polarity, gate: gate.clone(), ends: [left, right] });
            }
        }
    }
    found
}

/// The level of every node with the given nets held: supplies, and inputs in one state.
pub fn settle(switches: &[Switch], held: &BTreeMap<String, bool>) -> BTreeMap<String, Level> {
    let circuit = Circuit::new(switches);
    let levels = circuit.settle(&circuit.hold(held));
    circuit.names.iter().zip(levels).filter(|(name, _)| !held.contains_key(*name)).map(|(name, level)| (name.clone(), level)).collect()
}

/// The switches over numbered nodes, so that every input state is evaluated without allocating
/// names again.
struct Circuit {
    names: Vec<String>,
    switches: Vec<(Polarity, usize, [usize; 2])>,
}

impl Circuit {
    fn new(switches: &[Switch]) -> Circuit {
        let names: Vec<String> = switches
            .iter()
            .flat_map(|switch| [&switch.gate, &switch.ends[0], &switch.ends[1]])
            .cloned()
            .collect::<BTreeSet<String>>()
            .into_iter()
            .collect();
        let index = |name: &String| names.binary_search(name).expect("every name was collected");
        let numbered = switches.iter().map(|switch| (switch.polarity, index(&switch.gate), [index(&switch.ends[0]), index(&switch.ends[1])])).collect();
        Circuit { names, switches: numbered }
    }

    fn hold(&self, held: &BTreeMap<String, bool>) -> Vec<Option<bool>> {
        self.names.iter().map(|name| held.get(name).copied()).collect()
    }

    /// Gates on nodes that are not held are resolved over and over until their levels stop
    /// changing. A feedback loop that never settles stops after one round a node, and its nodes stay
    /// Unknown.
    fn settle(&self, held: &[Option<bool>]) -> Vec<Level> {
        let count = self.names.len();
        let mut levels = vec![Level::Unknown; count];
        for _ in 0..=count {
            let mut definite = Reach::new(count);
            let mut possible = Reach::new(count);
            let mut open = false;
            for &(polarity, gate, [a, b]) in &self.switches {
                let level = match held[gate] {
                    Some(true) => Level::High,
                    Some(false) => Level::Low,
                    None => levels[gate],
                };
                let on = match (polarity, level) {
                    (Polarity::N, Level::High) | (Polarity::P, Level::Low) => Some(true),
                    (Polarity::N, Level::Low) | (Polarity::P, Level::High) => Some(false),
                    _ => None,
                };
                open |= on.is_none();
                if on == Some(true) {
                    definite.join(a, b, held);
                }
                if on != Some(false) {
                    possible.join(a, b, held);
                }
            }
            let definite = definite.finish();
            let possible = if open { possible.finish() } else { definite.clone() };
            let next: Vec<Level> = (0..count)
                .map(|node| match (definite[node], possible[node]) {
                    ([true, true], _) => Level::Both,
                    ([true, false], [true, false]) => Level::High,
                    ([false, true], [false, true]) => Level::Low,
                    (_, [false, false]) => Level::Floating,
                    _ => Level::Unknown,
                })
                .collect();
            let settled = self.switches.iter().all(|&(_, gate, _)| held[gate].is_some() || next[gate] == levels[gate]);
            levels = next;
            if settled {
                break;
            }
        }
        levels
    }
}

/// Nodes joined through conducting switches, and which held levels reach each group. A held net
/// joins no group, because a supply or an input holds its own level, so it only marks the nodes
/// beside it.
struct Reach {
    parent: Vec<usize>,
    marks: Vec<(usize, bool)>,
}

impl Reach {
    fn new(count: usize) -> Reach {
        Reach { parent: (0..count).collect(), marks: Vec::new() }
    }

    fn root(&mut self, mut node: usize) -> usize {
        while self.parent[node] != node {
            self.parent[node] = self.parent[self.parent[node]];
            node = self.parent[node];
        }
        node
    }

    fn join(&mut self, a: usize, b: usize, held: &[Option<bool>]) {
        match (held[a], held[b]) {
            (None, None) => {
                let (a, b) = (self.root(a), self.root(b));
                self.parent[a] = b;
            }
            (Some(value), None) => self.marks.push((b, value)),
            (None, Some(value)) => self.marks.push((a, value)),
            (Some(_), Some(_)) => {}
        }
    }

    /// For every node, whether a high and whether a low level reaches it.
    fn finish(mut self) -> Vec<[bool; 2]> {
        let count = self.parent.len();
        let mut groups = vec![[false, false]; count];
        for (node, value) in std::mem::take(&mut self.marks) {
            let root = self.root(node);
            groups[root][usize::from(!value)] = true;
        }
        (0..count).map(|node| groups[self.root(node)]).collect()
    }
}

/// Evaluates every input state, counting with the first input as the most significant bit, and
/// returns the first state in which a node that drives gates or an output is not at exactly one
/// rail, or an output differs from its function.
pub fn check(inputs: &[String], outputs: &[String], functions: &BTreeMap<String, Expr>, switches: &[Switch]) -> Option<Miss> {
    let circuit = Circuit::new(switches);
    let find = |node: &str| circuit.names.binary_search_by(|name| name.as_str().cmp(node)).ok();
    let gates: BTreeSet<usize> = circuit.switches.iter().map(|(_, gate, _)| *gate).collect();
    let outputs: Vec<(&String, Option<usize>)> = outputs.iter().map(|output| (output, find(output))).collect();
    let mut values: BTreeMap<String, bool> = inputs.iter().map(|input| (input.clone(), false)).collect();
    let mut held = vec![None; circuit.names.len()];
    for (supply, level) in [("VPWR", true), ("VGND", false)] {
        if let Some(index) = find(supply) {
            held[index] = Some(level);
        }
    }
    let places: Vec<Option<usize>> = inputs.iter().map(|input| find(input)).collect();
    for count in 0..1usize << inputs.len() {
        for (bit, (input, place)) in inputs.iter().zip(&places).enumerate() {
            let value = count >> (inputs.len() - 1 - bit) & 1 == 1;
            if let Some(slot) = values.get_mut(input) {
                *slot = value;
            }
            if let Some(index) = place {
                held[*index] = Some(value);
            }
        }
        let levels = circuit.settle(&held);
        let miss = |finding: Finding| {
            let state = inputs.iter().map(|input| (input.clone(), values[input])).collect();
            Some(Miss { state, finding })
        };

        for &gate in &gates {
            let name = &circuit.names[gate];
            let driven = matches!(levels[gate], Level::High | Level::Low);
            if !driven && held[gate].is_none() && !outputs.iter().any(|(output, _)| *output == name) {
                return miss(Finding::Node { node: name.clone(), level: levels[gate] });
            }
        }
        for (output, index) in &outputs {
            let devices = match index.map(|index| levels[index]) {
                Some(Level::High) => true,
                Some(Level::Low) => false,
                Some(level) => return miss(Finding::Output { output: output.to_string(), level }),
                None => return miss(Finding::Output { output: output.to_string(), level: Level::Floating }),
            };
            let function = functions[*output].eval(&values);
            if devices != function {
                return miss(Finding::Differs { output: output.to_string(), devices, function });
            }
        }
    }
    None
}

impl Level {
    fn words(self) -> &'static str {
        match self {
            Level::Low => "is low",
            Level::High => "is high",
            Level::Floating => "floats",
            Level::Both => "is driven to both rails",
            Level::Unknown => "does not settle to a rail",
        }
    }
}

impl fmt::Display for Miss {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let state: Vec<String> = self.state.iter().map(|(input, value)| format!("{input}={}", u8::from(*value))).collect();
        let state = if state.is_empty() { "with no inputs".to_string() } else { format!("at {}", state.join(", ")) };
        match &self.finding {
            Finding::Differs { output, devices, function } => write!(
                f,
                "the devices drive {output} to {} where the function gives {}, {state}",
                u8::from(*devices),
                u8::from(*function)
            ),
            Finding::Output { output, level } => write!(f, "output {output} {} {state}, where it must be driven to exactly one rail", level.words()),
            Finding::Node { node, level } => write!(f, "node {node}, which drives gates, {} {state}", level.words()),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::logic;

    fn row(text: &str) -> Vec<Token> {
        text.split_whitespace()
            .map(|word| {
                let kind = match word {
                    "|" => TokenKind::Break,
                    "." => TokenKind::Empty,
                    _ => match word.strip_prefix('[').and_then(|rest| rest.strip_suffix(']')) {
                        Some(net) => TokenKind::Gate(net.to_string()),
                        None => TokenKind::Diff(word.to_string()),
                    },
                };
                Token { kind, line: 1, column: 1 }
            })
            .collect()
    }

    fn strings(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    fn miss(inputs: &[&str], function: &[(&str, &str)], p: &str, n: &str) -> Option<String> {
        let functions: BTreeMap<String, Expr> = function.iter().map(|(output, text)| (output.to_string(), logic::parse(text).unwrap())).collect();
        let outputs: Vec<String> = function.iter().map(|(output, _)| output.to_string()).collect();
        check(&strings(inputs), &outputs, &functions, &switches(&row(p), &row(n))).map(|miss| miss.to_string())
    }

    #[test]
    fn an_inverter_meets_its_function_and_not_a_buffers() {
        assert_eq!(miss(&["A"], &[("Y", "!A")], "VPWR [A] Y", "VGND [A] Y"), None);
        let found = miss(&["A"], &[("Y", "A")], "VPWR [A] Y", "VGND [A] Y");
        assert_eq!(found.as_deref(), Some("the devices drive Y to 1 where the function gives 0, at A=0"));
    }

    #[test]
    fn a_nand_under_a_nors_function_differs_first_at_one_input_high() {
        let (p, n) = ("Y [A] VPWR [B] Y", "Y [A] m [B] VGND");
        assert_eq!(miss(&["A", "B"], &[("Y", "!(A & B)")], p, n), None);
        let found = miss(&["A", "B"], &[("Y", "!(A | B)")], p, n);
        assert_eq!(found.as_deref(), Some("the devices drive Y to 1 where the function gives 0, at A=0, B=1"));
        let found = miss(&["B", "A"], &[("Y", "!(A | B)")], p, n);
        assert_eq!(found.as_deref(), Some("the devices drive Y to 1 where the function gives 0, at B=0, A=1"));
    }

    #[test]
    fn a_missing_pull_up_floats_and_an_extra_one_fights() {
        let found = miss(&["A", "B"], &[("Y", "!(A & B)")], "Y [A] VPWR . .", "Y [A] m [B] VGND");
        assert_eq!(found.as_deref(), Some("output Y floats at A=1, B=0, where it must be driven to exactly one rail"));
        let found = miss(&["A", "B"], &[("Y", "!(A & B)")], "Y [A] VPWR [B] Y", "Y [A] VGND . .");
        assert_eq!(found.as_deref(), Some("output Y is driven to both rails at A=1, B=0, where it must be driven to exactly one rail"));
    }

    #[test]
    fn internal_nodes_are_settled_before_the_output() {
        let (p, n) = ("n1 [A] VPWR [n1] X", "n1 [A] VGND [n1] X");
        assert_eq!(miss(&["A"], &[("X", "A")], p, n), None);
        let found = miss(&["A"], &[("X", "A")], "n1 [A] VPWR [n1] X", ". . . [n1] X");
        assert_eq!(found.as_deref(), Some("output X floats at A=0, where it must be driven to exactly one rail"));
        let found = miss(&["A"], &[("X", "A")], "n1 [A] VPWR [n1] X", "VGND [n1] X . .");
        assert_eq!(found.as_deref(), Some("node n1, which drives gates, floats at A=1"));
    }

    #[test]
    fn a_loop_that_never_settles_is_reported() {
        // two inverters in a ring hold no level of their own
        let (p, n) = ("q [r] VPWR [q] r | VPWR [A] Y", "q [r] VGND [q] r | VGND [A] Y");
        let found = miss(&["A"], &[("Y", "!A")], p, n).unwrap();
        assert!(found.starts_with("node q, which drives gates, does not settle to a rail at A=0"), "{found}");
    }

    // every state but one meets the function, so a check of some states alone would pass it
    #[test]
    fn an_adder_with_one_device_moved_differs_in_one_state() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/logic/fa_moved.stick")).unwrap();
        let rows: Vec<&str> = ["p = \"", "n = \""]
            .iter()
            .map(|start| text.lines().find_map(|line| line.strip_prefix(start)).unwrap().trim_end_matches('"'))
            .collect();
        let switches = switches(&row(rows[0]), &row(rows[1]));
        let sum = logic::parse("A ^ B ^ CIN").unwrap();
        let mut differing = Vec::new();
        for count in 0..8usize {
            let mut held: BTreeMap<String, bool> = ["A", "B", "CIN"].iter().enumerate().map(|(bit, input)| (input.to_string(), count >> (2 - bit) & 1 == 1)).collect();
            let function = sum.eval(&held);
            held.insert("VPWR".to_string(), true);
            held.insert("VGND".to_string(), false);
            let level = settle(&switches, &held)["SUM"];
            assert!(matches!(level, Level::High | Level::Low), "{count}: {level:?}");
            if (level == Level::High) != function {
                differing.push(count);
            }
        }
        assert_eq!(differing, vec![4]);
    }

    #[test]
    fn gates_side_by_side_share_a_node_of_no_net() {
        let found = switches(&row("Y [A] [B] VGND"), &row(". . . ."));
        assert_eq!(found[0].ends, ["Y".to_string(), "p:1-2".to_string()]);
        assert_eq!(found[1].ends, ["p:1-2".to_string(), "VGND".to_string()]);
    }
}
