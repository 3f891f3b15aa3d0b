use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};

/// Routing layers, lowest first. Vias (mcon) join the two at one node.
pub const LI1: u8 = 0;
pub const MET1: u8 = 1;

const PRESSURE_CEILING: u32 = 1 << 16;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Node {
    pub layer: u8,
    pub track: usize,
    pub column: usize,
}

impl Node {
    pub fn new(column: usize, track: usize, layer: u8) -> Node {
        Node { layer, track, column }
    }
}

/// Cost of one step, by layer and direction, and of a via. Critical nets take the capacitance
/// weights, the rest the plain ones.
#[derive(Clone, Debug)]
pub struct Costs {
    pub li1_vertical: u32,
    pub li1_horizontal: u32,
    pub met1_vertical: u32,
    pub met1_horizontal: u32,
    pub via: u32,
    /// Extra cost for a node beside one that a critical net uses, on the same layer, to keep
    /// other nets from running alongside the carry nets.
    pub halo: u32,
}

impl Default for Costs {
    fn default() -> Costs {
        Costs {
            li1_vertical: 2,
            li1_horizontal: 4,
            met1_vertical: 3,
            met1_horizontal: 2,
            via: 6,
            halo: 12,
        }
    }
}

#[derive(Clone, Debug)]
pub struct NetRequest {
    pub name: String,
    /// Groups of nodes already joined by drawn shapes; the route must reach one node of each.
    pub terminals: Vec<Vec<Node>>,
    pub critical: bool,
    /// Every net routed after this one keeps the problem's keep-out distance from its wires.
    pub keepout: bool,
}

#[derive(Clone, Debug)]
pub struct Problem {
    pub columns: usize,
    pub tracks: usize,
    /// Nodes that drawn shapes give to a net: that net may use them free, no other net at all.
    pub owner: BTreeMap<Node, String>,
    /// Nodes that nothing may use.
    pub blocked: BTreeSet<Node>,
    pub nets: Vec<NetRequest>,
    pub costs: Costs,
    pub critical_costs: Costs,
    pub passes: usize,
    /// Grid steps on the same layer around every node of a keep-out net's route, and the price
    /// another net pays for each such node it takes.
    pub keepout: usize,
    pub keepout_cost: u32,
    /// Price a critical net pays for a met1 node over the li1 of another net's drawn shapes.
    pub cover_cost: u32,
    /// Critical nets by name, in the order they are routed.
    pub critical_order: Vec<String>,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct NetRoute {
    pub nodes: BTreeSet<Node>,
    /// Each step of the route, lower node first.
    pub edges: BTreeSet<(Node, Node)>,
}

#[derive(Clone, Debug, Default)]
pub struct Routed {
    pub nets: BTreeMap<String, NetRoute>,
    /// Nets that are not joined, sorted.
    pub open: Vec<String>,
    pub passes: usize,
}

struct Search<'a> {
    problem: &'a Problem,
    history: Vec<u32>,
    usage: Vec<BTreeSet<usize>>,
    pressure: u32,
    /// Nodes near the keep-out nets' routes in this pass, barred to the net being routed.
    zone: Vec<bool>,
    /// li1 nodes of the other nets' drawn shapes, which a critical net's met1 pays to cover.
    pads: Vec<bool>,
}

impl Problem {
    fn index(&self, node: Node) -> usize {
        (node.layer as usize * self.tracks + node.track) * self.columns + node.column
    }

    fn node(&self, index: usize) -> Node {
        let column = index % self.columns;
        let rest = index / self.columns;
        Node::new(column, rest % self.tracks, (rest / self.tracks) as u8)
    }

    fn size(&self) -> usize {
        2 * self.tracks * self.columns
    }

    fn pads(&self) -> Vec<bool> {
        let mut pads = vec![false; self.size()];
        for request in self.nets.iter().filter(|request| !request.critical) {
            for node in request.terminals.iter().flatten().filter(|node| node.layer == LI1) {
                pads[self.index(*node)] = true;
            }
        }
        pads
    }

    fn usable(&self, node: Node, net: &str) -> bool {
        if self.blocked.contains(&node) {
            return false;
        }
        match self.owner.get(&node) {
            Some(owner) => owner == net,
            None => true,
        }
    }

    fn neighbours(&self, node: Node, costs: &Costs) -> Vec<(Node, u32)> {
        let mut next = Vec::with_capacity(5);
        let (vertical, horizontal) = if node.layer == LI1 {
            (costs.li1_vertical, costs.li1_horizontal)
        } else {
            (costs.met1_vertical, costs.met1_horizontal)
        };
        if node.track > 0 {
            next.push((Node::new(node.column, node.track - 1, node.layer), vertical));
        }
        if node.track + 1 < self.tracks {
            next.push((Node::new(node.column, node.track + 1, node.layer), vertical));
        }
        if node.column > 0 {
            next.push((Node::new(node.column - 1, node.track, node.layer), horizontal));
        }
        if node.column + 1 < self.columns {
            next.push((Node::new(node.column + 1, node.track, node.layer), horizontal));
        }
        next.push((Node::new(node.column, node.track, 1 - node.layer), costs.via));
        next
    }
}

impl<'a> Search<'a> {
    fn node_cost(&self, index: usize, net: usize) -> u32 {
        let problem = self.problem;
        let request = &problem.nets[net];
        let others = self.usage[index].iter().filter(|&&user| user != net).count() as u32;

        // critical nets price their steps in aF, so their share of the congestion history is
        // scaled by the ratio of the via costs to weigh as much as it does for the other nets
        let history = if request.critical {
            self.history[index].saturating_mul(problem.critical_costs.via.div_ceil(problem.costs.via.max(1)))
        } else {
            self.history[index]
        };
        let mut cost = history.saturating_add(others.saturating_mul(self.pressure));
        let node = problem.node(index);
        if request.critical && node.layer == MET1 && self.pads[problem.index(Node::new(node.column, node.track, LI1))] {
            cost = cost.saturating_add(problem.cover_cost);
        }
        let halo = if request.critical { problem.critical_costs.halo } else { problem.costs.halo };
        if halo == 0 {
            return cost;
        }

        // above or below a node of another critical net, and for other nets beside one too
        let same_layer = !request.critical;
        let beside = [
            node.track.checked_sub(1).filter(|_| same_layer).map(|track| Node::new(node.column, track, node.layer)),
            (same_layer && node.track + 1 < problem.tracks).then(|| Node::new(node.column, node.track + 1, node.layer)),
            node.column.checked_sub(1).filter(|_| same_layer).map(|column| Node::new(column, node.track, node.layer)),
            (same_layer && node.column + 1 < problem.columns).then(|| Node::new(node.column + 1, node.track, node.layer)),
            Some(Node::new(node.column, node.track, 1 - node.layer)),
        ];
        let near_critical = beside.into_iter().flatten().any(|next| {
            self.usage[problem.index(next)]
                .iter()
                .any(|&user| user != net && problem.nets[user].critical && problem.nets[user].name != request.name)
        });
        if near_critical && problem.owner.get(&node) != Some(&request.name) {
            cost = cost.saturating_add(halo);
        }
        cost
    }

    /// A* from every node of `tree` to the nearest node of `goals`; returns the path, goal last.
    fn connect(&self, net: usize, tree: &BTreeSet<Node>, goals: &BTreeSet<Node>) -> Option<Vec<Node>> {
        let problem = self.problem;
        let request = &problem.nets[net];
        let costs = if request.critical { &problem.critical_costs } else { &problem.costs };
        let least_step = costs
            .li1_vertical
            .min(costs.li1_horizontal)
            .min(costs.met1_vertical)
            .min(costs.met1_horizontal);
        let estimate = |node: Node| -> u32 {
            goals
                .iter()
                .map(|goal| {
                    (goal.column.abs_diff(node.column) + goal.track.abs_diff(node.track)) as u32 * least_step
                })
                .min()
                .unwrap_or(0)
        };

        let mut best: Vec<u32> = vec![u32::MAX; problem.size()];
        let mut came_from: Vec<Option<usize>> = vec![None; problem.size()];
        let mut queue = BinaryHeap::new();
        for &start in tree {
            let index = problem.index(start);
            best[index] = 0;
            queue.push(Reverse((estimate(start), 0u32, index)));
        }
        while let Some(Reverse((_, cost, index))) = queue.pop() {
            if cost > best[index] {
                continue;
            }
            let node = problem.node(index);
            if goals.contains(&node) {
                let mut path = vec![node];
                let mut at = index;
                while let Some(previous) = came_from[at] {
                    path.push(problem.node(previous));
                    at = previous;
                }
                path.reverse();
                return Some(path);
            }
            for (next, step) in problem.neighbours(node, costs) {
                if !problem.usable(next, &request.name) {
                    continue;
                }
                let next_index = problem.index(next);
                let mut total = cost.saturating_add(step).saturating_add(self.node_cost(next_index, net));
                if self.zone[next_index] && problem.owner.get(&next) != Some(&request.name) {
                    total = total.saturating_add(problem.keepout_cost);
                }
                if total < best[next_index] {
                    best[next_index] = total;
                    came_from[next_index] = Some(index);
                    queue.push(Reverse((total + estimate(next), total, next_index)));
                }
            }
        }
        None
    }

    /// Bars the nodes within the keep-out distance of every node that another keep-out net's route
    /// now adds to its drawn shapes.
    fn mark_zone(&mut self, net: usize) {
        let problem = self.problem;
        let reach = problem.keepout;
        self.zone.iter_mut().for_each(|barred| *barred = false);
        if reach == 0 {
            return;
        }
        for index in 0..problem.size() {
            let node = problem.node(index);
            let kept = self.usage[index].iter().any(|&user| {
                let other = &problem.nets[user];
                user != net && other.keepout && problem.owner.get(&node) != Some(&other.name)
            });
            if !kept {
                continue;
            }
            let columns = node.column.saturating_sub(reach)..=(node.column + reach).min(problem.columns - 1);
            for column in columns {
                let tracks = node.track.saturating_sub(reach)..=(node.track + reach).min(problem.tracks - 1);
                for track in tracks {
                    self.zone[problem.index(Node::new(column, track, node.layer))] = true;
                }
            }
        }
    }

    /// Joins every terminal group of one net into a tree, nearest group first.
    fn route_net(&self, net: usize) -> Option<NetRoute> {
        let request = &self.problem.nets[net];
        let mut route = NetRoute::default();
        let Some(first) = request.terminals.first() else { return Some(route) };
        let mut tree: BTreeSet<Node> = first.iter().copied().collect();
        route.nodes.extend(tree.iter().copied());
        let mut left: Vec<BTreeSet<Node>> = request.terminals[1..]
            .iter()
            .map(|group| group.iter().copied().collect())
            .collect();
        while !left.is_empty() {
            // a group already touched by the tree needs no path
            if let Some(position) = left.iter().position(|group| !group.is_disjoint(&tree)) {
                let group = left.remove(position);
                tree.extend(group.iter().copied());
                route.nodes.extend(group);
                continue;
            }
            let goals: BTreeSet<Node> = left.iter().flatten().copied().collect();
            let path = self.connect(net, &tree, &goals)?;
            for pair in path.windows(2) {
                let (a, b) = if pair[0] <= pair[1] { (pair[0], pair[1]) } else { (pair[1], pair[0]) };
                route.edges.insert((a, b));
            }
            tree.extend(path.iter().copied());
            route.nodes.extend(path);
        }
        Some(route)
    }
}

/// Negotiated rip-up and reroute: every pass routes all nets (critical ones first, then the widest),
/// letting them share nodes at a price that rises with each pass, until no node is shared or the
/// template's count of passes is spent.
pub fn route(problem: &Problem) -> Routed {
    let mut order: Vec<usize> = (0..problem.nets.len()).collect();
    let span = |net: &NetRequest| -> usize {
        let nodes: Vec<&Node> = net.terminals.iter().flatten().collect();
        let columns = nodes.iter().map(|node| node.column);
        let tracks = nodes.iter().map(|node| node.track);
        let width = columns.clone().max().unwrap_or(0) - columns.min().unwrap_or(0);
        let height = tracks.clone().max().unwrap_or(0) - tracks.min().unwrap_or(0);
        width + height
    };
    // critical nets in the order given, then the rest widest first
    order.sort_by_key(|&net| {
        let request = &problem.nets[net];
        let rank = if request.critical { problem.critical_order.iter().position(|name| *name == request.name).unwrap_or(usize::MAX) } else { usize::MAX };
        (!request.critical, rank, Reverse(span(request)), request.name.clone())
    });

    let mut search = Search {
        problem,
        history: vec![0; problem.size()],
        usage: vec![BTreeSet::new(); problem.size()],
        pressure: 4,
        zone: vec![false; problem.size()],
        pads: problem.pads(),
    };
    let mut routes: BTreeMap<usize, NetRoute> = BTreeMap::new();
    let mut unreachable: BTreeSet<usize> = BTreeSet::new();
    let mut passes = 0;
    for pass in 0..problem.passes {
        passes = pass + 1;
        routes.clear();
        unreachable.clear();
        for set in search.usage.iter_mut() {
            set.clear();
        }
        for &net in &order {
            search.mark_zone(net);
            match search.route_net(net) {
                Some(route) => {
                    for node in &route.nodes {
                        search.usage[problem.index(*node)].insert(net);
                    }
                    routes.insert(net, route);
                }
                None => {
                    unreachable.insert(net);
                }
            }
        }
        let shared: Vec<usize> = (0..problem.size()).filter(|&index| search.usage[index].len() > 1).collect();
        if shared.is_empty() {
            break;
        }
        for index in shared {
            search.history[index] = search.history[index].saturating_add(2 * (search.usage[index].len() as u32 - 1));
        }
        // the price of sharing doubles each pass, up to a ceiling that keeps path costs far from overflow
        search.pressure = (search.pressure * 2).min(PRESSURE_CEILING);
    }

    let mut open: BTreeSet<usize> = unreachable;
    for index in 0..problem.size() {
        if search.usage[index].len() > 1 {
            open.extend(search.usage[index].iter().copied());
        }
    }
    let mut routed = Routed {
        passes,
        ..Routed::default()
    };
    for (net, route) in routes {
        if !open.contains(&net) {
            routed.nets.insert(problem.nets[net].name.clone(), route);
        }
    }
    routed.open = open.into_iter().map(|net| problem.nets[net].name.clone()).collect();
    routed.open.sort();
    routed
}

#[cfg(test)]
mod tests {
    use super::*;

    fn problem(columns: usize, tracks: usize) -> Problem {
        Problem {
            columns,
            tracks,
            owner: BTreeMap::new(),
            blocked: BTreeSet::new(),
            nets: Vec::new(),
            costs: Costs::default(),
            critical_costs: Costs::default(),
            passes: 8,
            keepout: 0,
            keepout_cost: 0,
            cover_cost: 0,
            critical_order: Vec::new(),
        }
    }

    fn net(name: &str, terminals: Vec<Vec<Node>>) -> NetRequest {
        NetRequest {
            name: name.to_string(),
            terminals,
            critical: false,
            keepout: false,
        }
    }

    #[test]
    fn joins_two_terminals() {
        let mut p = problem(4, 3);
        p.nets.push(net("a", vec![vec![Node::new(0, 1, LI1)], vec![Node::new(3, 1, LI1)]]));
        let routed = route(&p);
        assert!(routed.open.is_empty());
        let route = &routed.nets["a"];
        assert!(route.nodes.contains(&Node::new(0, 1, LI1)));
        assert!(route.nodes.contains(&Node::new(3, 1, LI1)));
    }

    #[test]
    fn a_walled_in_net_is_open() {
        let mut p = problem(3, 3);
        for track in 0..3 {
            for layer in [LI1, MET1] {
                p.blocked.insert(Node::new(1, track, layer));
            }
        }
        p.nets.push(net("a", vec![vec![Node::new(0, 1, LI1)], vec![Node::new(2, 1, LI1)]]));
        let routed = route(&p);
        assert_eq!(routed.open, vec!["a".to_string()]);
        assert!(routed.nets.is_empty());
    }

    #[test]
    fn another_nets_shapes_block() {
        let mut p = problem(3, 1);
        for layer in [LI1, MET1] {
            p.owner.insert(Node::new(1, 0, layer), "b".to_string());
        }
        p.nets.push(net("a", vec![vec![Node::new(0, 0, LI1)], vec![Node::new(2, 0, LI1)]]));
        p.nets.push(net("b", vec![vec![Node::new(1, 0, LI1)], vec![Node::new(1, 0, MET1)]]));
        let routed = route(&p);
        assert_eq!(routed.open, vec!["a".to_string()]);
        assert!(routed.nets.contains_key("b"));
    }

    // li1 is open at column 2 on track 1 only, so both nets want that node first; the second must
    // go over on met1 once sharing is priced, which takes a second pass
    #[test]
    fn two_nets_wanting_one_track_are_ripped_up_and_rerouted() {
        let mut p = problem(5, 3);
        p.costs = Costs {
            li1_vertical: 2,
            li1_horizontal: 1,
            met1_vertical: 3,
            met1_horizontal: 3,
            via: 10,
            halo: 0,
        };
        p.critical_costs = p.costs.clone();
        p.blocked.insert(Node::new(2, 0, LI1));
        p.blocked.insert(Node::new(2, 2, LI1));
        p.nets.push(net("a", vec![vec![Node::new(0, 1, LI1)], vec![Node::new(4, 1, LI1)]]));
        p.nets.push(net("b", vec![vec![Node::new(0, 0, LI1)], vec![Node::new(4, 0, LI1)]]));
        let routed = route(&p);
        assert!(routed.open.is_empty(), "open: {:?}", routed.open);
        assert_eq!(routed.passes, 2);
        let a = &routed.nets["a"].nodes;
        let b = &routed.nets["b"].nodes;
        assert!(a.is_disjoint(b));
        assert!(b.iter().any(|node| node.layer == MET1));
    }

    #[test]
    fn sharing_left_after_the_last_pass_opens_both_nets() {
        let mut p = problem(3, 1);
        p.passes = 3;
        p.blocked.insert(Node::new(1, 0, MET1));
        p.nets.push(net("a", vec![vec![Node::new(0, 0, LI1)], vec![Node::new(2, 0, LI1)]]));
        p.nets.push(net("b", vec![vec![Node::new(0, 0, MET1)], vec![Node::new(2, 0, MET1)]]));
        let routed = route(&p);
        assert_eq!(routed.open, vec!["a".to_string(), "b".to_string()]);
        assert_eq!(routed.passes, 3);
    }

    #[test]
    fn critical_nets_route_first() {
        let mut p = problem(3, 1);
        p.passes = 1;
        p.nets.push(net("slow", vec![vec![Node::new(0, 0, LI1)], vec![Node::new(2, 0, LI1)]]));
        let mut carry = net("carry", vec![vec![Node::new(0, 0, MET1)], vec![Node::new(2, 0, MET1)]]);
        carry.critical = true;
        p.nets.push(carry);
        let routed = route(&p);
        // with one pass and a single track each, both fit on their own layer
        assert!(routed.open.is_empty());
        assert!(routed.nets["carry"].nodes.iter().all(|node| node.layer == MET1));
    }

    // the price of sharing doubles each pass; forty passes would carry it past u32 without a ceiling
    #[test]
    fn many_passes_on_a_blocked_grid_end_with_open_nets() {
        let mut p = problem(3, 1);
        p.passes = 40;
        p.blocked.insert(Node::new(1, 0, MET1));
        p.nets.push(net("a", vec![vec![Node::new(0, 0, LI1)], vec![Node::new(2, 0, LI1)]]));
        p.nets.push(net("b", vec![vec![Node::new(0, 0, MET1)], vec![Node::new(2, 0, MET1)]]));
        let routed = route(&p);
        assert_eq!(routed.passes, 40);
        assert_eq!(routed.open, vec!["a".to_string(), "b".to_string()]);
    }

    fn keepout_problem(cost: u32) -> Problem {
        // a keep-out net on li1 along track 1, and another net from column 0 to 4 on track 0,
        // which can stay on li1 beside it or climb to met1
        let mut p = problem(5, 3);
        p.passes = 1;
        p.costs.halo = 0;
        p.keepout = 1;
        p.keepout_cost = cost;
        let mut carry = net("carry", vec![vec![Node::new(0, 1, LI1)], vec![Node::new(4, 1, LI1)]]);
        carry.critical = true;
        carry.keepout = true;
        p.critical_order = vec!["carry".to_string()];
        p.nets.push(carry);
        p.nets.push(net("other", vec![vec![Node::new(0, 0, LI1)], vec![Node::new(4, 0, LI1)]]));
        p
    }

    #[test]
    fn a_priced_keepout_moves_the_other_net_away() {
        let routed = route(&keepout_problem(60));
        assert!(routed.open.is_empty(), "open: {:?}", routed.open);
        let carry = &routed.nets["carry"].nodes;
        let other = &routed.nets["other"].nodes;
        for node in other.iter().filter(|node| node.layer == LI1 && (1..4).contains(&node.column)) {
            assert!(carry.iter().all(|kept| kept.layer != LI1 || kept.track.abs_diff(node.track) > 1 || kept.column.abs_diff(node.column) > 1), "{node:?} beside the carry net");
        }
        assert!(other.iter().any(|node| node.layer == MET1));
    }

    #[test]
    fn without_the_price_the_other_net_runs_beside() {
        let routed = route(&keepout_problem(0));
        let other = &routed.nets["other"].nodes;
        assert!(other.iter().all(|node| node.layer == LI1 && node.track == 0), "{other:?}");
    }

    #[test]
    fn a_keepout_with_no_way_round_is_crossed() {
        let mut p = keepout_problem(60);
        for column in 1..4 {
            for track in 0..3 {
                p.blocked.insert(Node::new(column, track, MET1));
            }
        }
        let routed = route(&p);
        assert!(routed.open.is_empty(), "open: {:?}", routed.open);
    }

    // two critical nets want the one free node; the first of the stick's list takes it
    #[test]
    fn critical_nets_route_in_the_given_order() {
        for order in [["a", "b"], ["b", "a"]] {
            let mut p = problem(3, 1);
            p.passes = 1;
            p.blocked.insert(Node::new(1, 0, MET1));
            for name in ["a", "b"] {
                let mut request = net(name, vec![vec![Node::new(0, 0, LI1)], vec![Node::new(2, 0, LI1)]]);
                request.critical = true;
                p.nets.push(request);
            }
            p.critical_order = order.iter().map(|name| name.to_string()).collect();
            let routed = route(&p);
            assert_eq!(routed.passes, 1);
            assert_eq!(routed.open, vec!["a".to_string(), "b".to_string()]);
            let search = Search { problem: &p, history: vec![0; p.size()], usage: vec![BTreeSet::new(); p.size()], pressure: 4, zone: vec![false; p.size()], pads: p.pads() };
            let first = p.nets.iter().position(|request| request.name == order[0]).unwrap();
            assert!(search.route_net(first).is_some());
        }
    }

    #[test]
    fn a_critical_net_weighs_the_history_by_the_via_ratio() {
        let mut p = problem(2, 1);
        p.costs.via = 6;
        p.critical_costs.via = 44;
        let mut carry = net("carry", vec![vec![Node::new(0, 0, LI1)]]);
        carry.critical = true;
        p.nets.push(carry);
        p.nets.push(net("other", vec![vec![Node::new(1, 0, LI1)]]));
        let mut search = Search { problem: &p, history: vec![0; p.size()], usage: vec![BTreeSet::new(); p.size()], pressure: 4, zone: vec![false; p.size()], pads: p.pads() };
        let index = p.index(Node::new(0, 0, MET1));
        search.history[index] = 10;
        assert_eq!(search.node_cost(index, 1), 10);
        assert_eq!(search.node_cost(index, 0), 80);
    }

    // a carry net on met1 from column 0 to 2 along track 1, over another net's li1 pad at column 1;
    // the way round over track 0 or 2 costs two more vertical steps, 6 in all
    fn cover_problem(cost: u32) -> Problem {
        let mut p = problem(3, 3);
        p.passes = 1;
        p.costs.halo = 0;
        p.critical_costs = Costs { li1_vertical: 50, li1_horizontal: 50, met1_vertical: 3, met1_horizontal: 2, via: 50, halo: 0 };
        p.cover_cost = cost;
        let mut carry = net("carry", vec![vec![Node::new(0, 1, MET1)], vec![Node::new(2, 1, MET1)]]);
        carry.critical = true;
        p.critical_order = vec!["carry".to_string()];
        p.nets.push(carry);
        p.nets.push(net("a", vec![vec![Node::new(1, 1, LI1)]]));
        p
    }

    #[test]
    fn a_carry_net_leaves_another_nets_pad_where_the_way_round_is_cheaper() {
        let over = Node::new(1, 1, MET1);
        let routed = route(&cover_problem(5));
        assert!(routed.nets["carry"].nodes.contains(&over), "{:?}", routed.nets["carry"]);
        let routed = route(&cover_problem(7));
        assert!(routed.open.is_empty(), "open: {:?}", routed.open);
        assert!(!routed.nets["carry"].nodes.contains(&over), "{:?}", routed.nets["carry"]);
        assert!(routed.nets["carry"].nodes.iter().all(|node| node.layer == MET1));
    }

    // the price is for critical nets over other nets' li1 only: not for a plain net, nor over the
    // li1 of another critical net, nor for li1 itself
    #[test]
    fn the_cover_price_falls_on_critical_met1_over_plain_li1_only() {
        let mut p = cover_problem(7);
        let mut other = net("other", vec![vec![Node::new(1, 0, LI1)]]);
        other.critical = true;
        p.nets.push(other);
        let search = Search { problem: &p, history: vec![0; p.size()], usage: vec![BTreeSet::new(); p.size()], pressure: 4, zone: vec![false; p.size()], pads: p.pads() };
        assert_eq!(search.node_cost(p.index(Node::new(1, 1, MET1)), 0), 7);
        assert_eq!(search.node_cost(p.index(Node::new(1, 1, MET1)), 1), 0);
        assert_eq!(search.node_cost(p.index(Node::new(1, 1, LI1)), 0), 0);
        assert_eq!(search.node_cost(p.index(Node::new(1, 0, MET1)), 0), 0);
        assert_eq!(search.node_cost(p.index(Node::new(0, 1, MET1)), 0), 0);
    }

    // a keep-out of one step bars the nodes one step from the route on its layer, and no further
    #[test]
    fn the_keepout_reaches_its_distance_and_no_further() {
        let mut p = problem(7, 5);
        p.keepout = 1;
        let mut carry = net("carry", vec![vec![Node::new(0, 2, LI1)], vec![Node::new(6, 2, LI1)]]);
        carry.critical = true;
        carry.keepout = true;
        p.nets.push(carry);
        p.nets.push(net("other", vec![vec![Node::new(0, 0, LI1)]]));
        let mut search = Search { problem: &p, history: vec![0; p.size()], usage: vec![BTreeSet::new(); p.size()], pressure: 4, zone: vec![false; p.size()], pads: p.pads() };
        search.usage[p.index(Node::new(3, 2, LI1))].insert(0);
        search.mark_zone(1);
        let barred = |column, track, layer| search.zone[p.index(Node::new(column, track, layer))];
        assert!(barred(3, 1, LI1) && barred(3, 3, LI1) && barred(2, 2, LI1) && barred(4, 3, LI1));
        assert!(!barred(3, 0, LI1) && !barred(3, 4, LI1) && !barred(1, 2, LI1) && !barred(5, 2, LI1));
        assert!(!barred(3, 2, MET1));

        // the net's own terminals make no keep-out, and a net is never barred by itself
        search.usage[p.index(Node::new(3, 2, LI1))].clear();
        p.owner.insert(Node::new(0, 2, LI1), "carry".to_string());
        let mut search = Search { problem: &p, history: vec![0; p.size()], usage: vec![BTreeSet::new(); p.size()], pressure: 4, zone: vec![false; p.size()], pads: p.pads() };
        search.usage[p.index(Node::new(0, 2, LI1))].insert(0);
        search.mark_zone(1);
        assert!(!search.zone[p.index(Node::new(0, 1, LI1))]);
        search.usage[p.index(Node::new(3, 2, LI1))].insert(0);
        search.mark_zone(0);
        assert!(!search.zone[p.index(Node::new(3, 1, LI1))]);
    }
}
