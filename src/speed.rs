use std::collections::BTreeSet;
use std::fmt;

use crate::geom::{Device, Polarity};
use crate::stick::SUPPLIES;

/// A series stack of devices from the carry node to its row's supply. `gates[i]` joins `nets[i]`
/// and `nets[i + 1]`, so `nets` starts at the node and ends at the supply.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Stack {
    pub nets: Vec<String>,
    pub gates: Vec<String>,
}

impl fmt::Display for Stack {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", self.nets[0])?;
        for (gate, net) in self.gates.iter().zip(&self.nets[1..]) {
            write!(f, " [{gate}] {net}")?;
        }
        Ok(())
    }
}

/// The speed rule on one adder: in every stack that holds a device gated by the carry input, the
/// device beside the carry node is gated by it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Verdict {
    pub input: String,
    pub node: String,
    pub stacks: usize,
    pub judged: usize,
    /// Judged stacks that break the rule, in sorted order.
    pub failed: Vec<Stack>,
}

impl Verdict {
    /// A cell with no judged stack fails, because the rule could not be applied to it.
    pub fn passes(&self) -> bool {
        self.judged > 0 && self.failed.is_empty()
    }
}

impl fmt::Display for Verdict {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let Verdict { input, node, stacks, judged, failed } = self;
        if *stacks == 0 {
            return write!(f, "no stack runs from {node} to a supply, so the rule cannot be applied");
        }
        let plural = if *stacks == 1 { "" } else { "s" };
        let counted = format!("{stacks} stack{plural} from {node} to a supply");
        if *judged == 0 {
            return write!(f, "{counted}, none holds {input}, so the rule cannot be applied");
        }
        match failed.first() {
            None => write!(f, "{counted}, {judged} hold {input}, each with {input} beside {node}"),
            Some(first) => write!(
                f,
                "{counted}, {judged} hold {input}, {} without {input} beside {node}, first {first}",
                failed.len()
            ),
        }
    }
}

/// Every simple path of devices from `node` to the supply of each row, pmos to VPWR and nmos to
/// VGND, in sorted order. Every finger is a device of its own, so parallel fingers give equal
/// stacks.
pub fn stacks(devices: &[Device], node: &str) -> Vec<Stack> {
    let mut found = Vec::new();
    for (polarity, supply) in [(Polarity::P, "VPWR"), (Polarity::N, "VGND")] {
        let row: Vec<&Device> = devices.iter().filter(|device| device.polarity == polarity).collect();
        let mut path = Stack { nets: vec![node.to_string()], gates: Vec::new() };
        let mut visited = BTreeSet::from([node.to_string()]);
        walk(&row, supply, &mut path, &mut visited, &mut found);
    }
    found.sort();
    found
}

fn walk(row: &[&Device], supply: &str, path: &mut Stack, visited: &mut BTreeSet<String>, found: &mut Vec<Stack>) {
    let here = path.nets.last().cloned().unwrap_or_default();
    for device in row {
        let next = if device.drain == here {
            &device.source
        } else if device.source == here {
            &device.drain
        } else {
            continue;
        };
        if visited.contains(next) {
            continue;
        }
        path.nets.push(next.clone());
        path.gates.push(device.gate.clone());
        if next == supply {
            found.push(path.clone());
        } else if !SUPPLIES.contains(&next.as_str()) {
            visited.insert(next.clone());
            walk(row, supply, path, visited, found);
            visited.remove(next);
        }
        path.nets.pop();
        path.gates.pop();
    }
}

pub fn judge(devices: &[Device], input: &str, node: &str) -> Verdict {
    let all = stacks(devices, node);
    let judged: Vec<&Stack> = all.iter().filter(|stack| stack.gates.iter().any(|gate| gate == input)).collect();
    let failed = judged.iter().filter(|stack| stack.gates[0] != input).map(|stack| (*stack).clone()).collect();
    Verdict {
        input: input.to_string(),
        node: node.to_string(),
        stacks: all.len(),
        judged: judged.len(),
        failed,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn device(polarity: Polarity, drain: &str, gate: &str, source: &str) -> Device {
        Device {
            name: format!("M{drain}{gate}{source}"),
            polarity,
            model: "nfet".to_string(),
            drain: drain.to_string(),
            gate: gate.to_string(),
            source: source.to_string(),
            body: "VNB".to_string(),
            width: 750,
            length: 500,
            fingers: 1,
        }
    }

    // a row's carry stage from (drain, gate, source) triples, with VPWR standing for the row's supply
    fn row(polarity: Polarity, triples: &[(&str, &str, &str)]) -> Vec<Device> {
        let supply = if polarity == Polarity::P { "VPWR" } else { "VGND" };
        let net = |name: &str| if name == "VPWR" { supply.to_string() } else { name.to_string() };
        triples.iter().map(|(d, g, s)| device(polarity, &net(d), g, &net(s))).collect()
    }

    fn both_rows(triples: &[(&str, &str, &str)]) -> Vec<Device> {
        let mut devices = row(Polarity::N, triples);
        devices.extend(row(Polarity::P, triples));
        devices
    }

    const MIRROR: [(&str, &str, &str); 5] = [
        ("con", "CIN", "y2"),
        ("con", "A", "y1"),
        ("y1", "B", "VPWR"),
        ("y2", "B", "VPWR"),
        ("y2", "A", "VPWR"),
    ];

    const AT_RAIL: [(&str, &str, &str); 5] = [
        ("con", "A", "y2"),
        ("con", "B", "y2"),
        ("y2", "CIN", "VPWR"),
        ("con", "A", "y1"),
        ("y1", "B", "VPWR"),
    ];

    #[test]
    fn the_mirror_carry_stage_passes() {
        let verdict = judge(&both_rows(&MIRROR), "CIN", "con");
        assert_eq!((verdict.stacks, verdict.judged), (6, 4));
        assert!(verdict.passes(), "{verdict}");
        assert_eq!(verdict.to_string(), "6 stacks from con to a supply, 4 hold CIN, each with CIN beside con");
    }

    #[test]
    fn stacks_are_written_from_the_node() {
        let found = stacks(&row(Polarity::P, &MIRROR), "con");
        let written: Vec<String> = found.iter().map(Stack::to_string).collect();
        assert_eq!(written, ["con [A] y1 [B] VPWR", "con [CIN] y2 [A] VPWR", "con [CIN] y2 [B] VPWR"]);
        let found = stacks(&row(Polarity::N, &MIRROR), "con");
        assert!(found.iter().all(|stack| stack.nets.last().unwrap() == "VGND"));
    }

    #[test]
    fn the_carry_input_at_the_rail_fails() {
        let verdict = judge(&both_rows(&AT_RAIL), "CIN", "con");
        assert_eq!((verdict.stacks, verdict.judged, verdict.failed.len()), (6, 4, 4));
        assert!(!verdict.passes());
        assert_eq!(verdict.failed[0].to_string(), "con [A] y2 [CIN] VGND");
        assert!(verdict.to_string().ends_with("4 without CIN beside con, first con [A] y2 [CIN] VGND"), "{verdict}");
    }

    #[test]
    fn one_bad_stack_among_good_ones_fails() {
        let mut devices = row(Polarity::P, &MIRROR);
        devices.extend(row(Polarity::N, &AT_RAIL));
        let verdict = judge(&devices, "CIN", "con");
        assert_eq!((verdict.judged, verdict.failed.len()), (4, 2));
        assert!(!verdict.passes());
    }

    #[test]
    fn the_order_of_the_devices_does_not_matter() {
        for triples in [&MIRROR, &AT_RAIL] {
            let mut devices = both_rows(triples);
            let forward = judge(&devices, "CIN", "con");
            devices.reverse();
            assert_eq!(judge(&devices, "CIN", "con"), forward);
        }
        let mut mixed = row(Polarity::P, &AT_RAIL);
        mixed.extend(row(Polarity::N, &AT_RAIL).into_iter().rev());
        let forward = judge(&mixed, "CIN", "con");
        mixed.reverse();
        assert_eq!(judge(&mixed, "CIN", "con"), forward);
    }

    #[test]
    fn a_node_whose_stacks_miss_the_input_fails() {
        let verdict = judge(&both_rows(&MIRROR[1..3]), "CIN", "con");
        assert_eq!((verdict.stacks, verdict.judged), (2, 0));
        assert!(!verdict.passes());
        assert_eq!(verdict.to_string(), "2 stacks from con to a supply, none holds CIN, so the rule cannot be applied");
    }

    #[test]
    fn a_node_without_a_stack_fails() {
        let verdict = judge(&both_rows(&MIRROR), "CIN", "COUT");
        assert_eq!((verdict.stacks, verdict.judged), (0, 0));
        assert!(!verdict.passes());
        assert!(verdict.to_string().starts_with("no stack runs from COUT"), "{verdict}");
    }

    #[test]
    fn a_stack_visits_no_net_twice_and_ends_at_its_own_rail() {
        // y1 and y2 are joined, so con can reach VPWR through both; the pmos tied to VGND is no stack
        let mut devices = row(Polarity::P, &MIRROR);
        devices.push(device(Polarity::P, "y1", "CIN", "y2"));
        devices.push(device(Polarity::P, "con", "CIN", "VGND"));
        let written: Vec<String> = stacks(&devices, "con").iter().map(Stack::to_string).collect();
        assert_eq!(
            written,
            [
                "con [A] y1 [B] VPWR",
                "con [A] y1 [CIN] y2 [A] VPWR",
                "con [A] y1 [CIN] y2 [B] VPWR",
                "con [CIN] y2 [A] VPWR",
                "con [CIN] y2 [B] VPWR",
                "con [CIN] y2 [CIN] y1 [B] VPWR",
            ]
        );
    }

    #[test]
    fn every_finger_is_a_stack_of_its_own() {
        let mut devices = both_rows(&MIRROR);
        devices.push(device(Polarity::P, "con", "CIN", "y2"));
        let verdict = judge(&devices, "CIN", "con");
        assert_eq!((verdict.stacks, verdict.judged), (8, 6));
        assert!(verdict.passes());
    }
}
