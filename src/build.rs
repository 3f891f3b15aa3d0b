use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::access::{self, PinAccess};
use crate::cap::LayerCap;
use crate::compact::{compact_on, round_up, Item, Kind};
use crate::error::{Error, Result};
use crate::geom::{CellClass, CellLayout, Direction, Label, Layer, Pin, PinUse, Rect, Shape};
use crate::place::{self, Part, Placement};
use crate::route::{self, Costs, NetRequest, Node, Problem, Routed, LI1, MET1};
use crate::rules::RuleTable;
use crate::size;
use crate::stick::{Stick, SUPPLIES};
use crate::template::Template;

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Status {
    Routed,
    RoutedWithAid,
    NotRouted,
    /// Routed, but a signal pin keeps fewer access points than the pin rule asks for.
    PinBlocked,
}

impl Status {
    pub fn words(&self) -> &'static str {
        match self {
            Status::Routed => "routed",
            Status::RoutedWithAid => "routed with aid",
            Status::NotRouted => "not routed",
            Status::PinBlocked => "pin blocked",
        }
    }

    pub fn failed(&self) -> bool {
        matches!(self, Status::NotRouted | Status::PinBlocked)
    }
}

#[derive(Clone, Debug)]
pub struct Outcome {
    pub name: String,
    pub status: Status,
    pub open: Vec<String>,
    pub passes: usize,
    /// The finished cell, only where every design step passed.
    pub layout: Option<CellLayout>,
    /// Access points of each signal pin on the finished layout, empty for a cell that is not routed.
    pub access: Vec<PinAccess>,
    /// Met1 that the LEF adds as an obstruction over the pins' li1 outside their access points.
    pub blockage: Vec<Rect>,
}

/// Runs every design step on one cell. An input error stops with Err; a design miss (an open net
/// or a blocked pin) comes back as an outcome with no layout.
pub fn build_cell(stick: &Stick, template: &Template, rules: &RuleTable, critical: &Costs) -> Result<Outcome> {
    build_with(stick, template, rules, critical, true)
}

/// The cell is first routed with no access points kept. Each pin that ends up short of them gets
/// its own and the cell is routed again, so that cells whose pins are all reachable keep the routes
/// they had. Every round keeps at least one pin more, so there are at most as many rounds as pins.
fn build_with(stick: &Stick, template: &Template, rules: &RuleTable, critical: &Costs, reserve: bool) -> Result<Outcome> {
    let sized = size::size(stick, template, rules)?;
    let placement = place::place(stick, &sized, template, rules)?;
    let rule = access::Rule::read(template, rules);
    let name = template.cell_name(&stick.name);
    let aided = !stick.aids.is_empty();
    let mut pins: BTreeSet<String> = BTreeSet::new();
    let mut blocked: Option<Outcome> = None;
    loop {
        let mut problem = routing_problem(stick, &placement, template);
        problem.critical_costs = critical.clone();
        let kept = keep_access(&mut problem, &pins);
        let routed = route::route(&problem);

        // a pin that cannot be kept without leaving a net open is what the cell fails on
        if !routed.open.is_empty() {
            return Ok(blocked.unwrap_or(Outcome {
                name,
                status: Status::NotRouted,
                open: routed.open.clone(),
                passes: routed.passes,
                layout: None,
                access: Vec::new(),
                blockage: Vec::new(),
            }));
        }

        let layout = realize(stick, &sized, &placement, &routed, &kept, template, rules)?;
        let access = access::count(&layout, &rule);
        let blockage = access::blockage(&layout, &rule);
        let short: Vec<String> = access::short(&access).iter().map(|pin| pin.pin.clone()).collect();
        let status = match (short.is_empty(), aided) {
            (false, _) => Status::PinBlocked,
            (true, true) => Status::RoutedWithAid,
            (true, false) => Status::Routed,
        };
        let outcome = Outcome {
            name: name.clone(),
            layout: (!status.failed()).then_some(layout),
            status,
            open: Vec::new(),
            passes: routed.passes,
            access,
            blockage,
        };
        let before = pins.len();
        pins.extend(short);
        if !reserve || pins.len() == before || !outcome.status.failed() {
            return Ok(outcome);
        }
        blocked = Some(outcome);
    }
}

/// Step costs for critical nets: the estimated capacitance of each step in aF, with a horizontal
/// step taken as one site and a via as its met1 pad.
pub fn critical_costs(template: &Template, rules: &RuleTable, caps: &BTreeMap<String, LayerCap>) -> Costs {
    let pitch = template.track("met1_y").pitch;
    let site = template.site.width;
    let pad = (
        rules.value("mcon_width") + 2 * rules.value("met1_mcon_end"),
        rules.value("mcon_width") + 2 * rules.value("met1_mcon_enclosure"),
    );
    let (li1, met1) = (caps["li1"], caps["met1"]);
    let cost = |value: f64| value.round().max(1.0) as u32;
    Costs {
        li1_vertical: cost(li1.wire(pitch)),
        li1_horizontal: cost(li1.wire(site)),
        met1_vertical: cost(met1.wire(pitch)),
        met1_horizontal: cost(met1.wire(site)),
        via: cost(met1.rect(pad.0, pad.1)),
        halo: cost(met1.wire(3 * pitch)),
    }
}

/// The routing layers' capacitance from the template's technology LEF.
pub fn load_caps(template: &Template) -> Result<BTreeMap<String, LayerCap>> {
    crate::cap::read(&crate::cap::expand(&template.router.capacitance)?, &["li1", "met1"])
}

/// Nodes that each column's li1 gives to a net, the terminal groups of every signal net, and a
/// second track for pins that would otherwise cross only one.
pub fn routing_problem(stick: &Stick, placement: &Placement, template: &Template) -> Problem {
    let values = &placement.values;
    let tracks = &placement.tracks;
    let mut owner: BTreeMap<Node, String> = BTreeMap::new();
    let mut blocked: BTreeSet<Node> = BTreeSet::new();
    let mut groups: BTreeMap<String, Vec<Vec<Node>>> = BTreeMap::new();

    let claim = |node: Node, net: &str, owner: &mut BTreeMap<Node, String>, blocked: &mut BTreeSet<Node>| {
        match owner.get(&node) {
            Some(other) if other != net => {
                blocked.insert(node);
            }
            _ => {
                owner.insert(node, net.to_string());
            }
        }
    };
    for (column, content) in placement.columns.iter().enumerate() {
        for part in &content.parts {
            if part.layer != Layer::Li1 {
                continue;
            }
            let Some(net) = &part.net else { continue };
            let mut group = Vec::new();
            for (track, y) in tracks.iter().enumerate() {
                let probe = (y - values.li_half(), y + values.li_half());
                let gap = (probe.0 - part.rect.y1).max(part.rect.y0 - probe.1);
                let node = Node::new(column, track, LI1);
                if gap < 0 {
                    group.push(node);
                }
                if gap < values.li_spacing {
                    claim(node, net, &mut owner, &mut blocked);
                }
            }
            if !SUPPLIES.contains(&net.as_str()) {
                groups.entry(net.clone()).or_default().push(group);
            }
        }
    }
    for node in blocked.iter() {
        owner.remove(node);
    }

    // a pin needs li1 across two met1 tracks somewhere
    let ports: Vec<&String> = stick.inputs.iter().chain(&stick.outputs).collect();
    for port in ports {
        let Some(net_groups) = groups.get_mut(port.as_str()) else { continue };
        if net_groups.iter().any(|group| group.len() >= 2) {
            continue;
        }
        let Some(node) = net_groups.iter().flatten().next().copied() else { continue };
        let mut beside = Vec::new();
        for track in [node.track.checked_sub(1), Some(node.track + 1)].into_iter().flatten() {
            let next = Node::new(node.column, track, LI1);
            if track < tracks.len() && !blocked.contains(&next) && owner.get(&next).is_none_or(|o| o == port.as_str()) {
                beside.push(next);
            }
        }
        net_groups.push(beside);
    }

    let nets = groups
        .into_iter()
        .map(|(name, terminals)| NetRequest {
            critical: stick.critical.contains(&name),
            keepout: stick.keepout.contains(&name),
            name,
            terminals,
        })
        .collect();
    Problem {
        columns: placement.columns.len(),
        tracks: tracks.len(),
        owner,
        blocked,
        nets,
        costs: Costs::default(),
        critical_costs: Costs::default(),
        passes: template.router.passes,
        keepout: template.router.keepout,
        keepout_cost: template.router.keepout_cost,
        cover_cost: template.router.cover_cost,
        critical_order: stick.critical.clone(),
    }
}

/// Gives each named pin's net the met1 over two of its li1 nodes before any net is routed, so that
/// no other net's met1 takes the pin's access points, and returns those met1 nodes.
fn keep_access(problem: &mut Problem, pins: &BTreeSet<String>) -> Vec<Node> {
    let mut kept = Vec::new();
    for pin in pins {
        let Some(request) = problem.nets.iter().find(|request| request.name == *pin) else { continue };
        let free: BTreeSet<Node> = request
            .terminals
            .iter()
            .flatten()
            .filter(|node| !problem.blocked.contains(node))
            .map(|node| Node::new(node.column, node.track, MET1))
            .filter(|node| !problem.blocked.contains(node) && problem.owner.get(node).is_none_or(|owner| owner == pin))
            .collect();
        for node in spread_pair(&free) {
            problem.owner.insert(node, pin.clone());
            kept.push(node);
        }
    }
    kept
}

/// Two nodes of one column at least two tracks apart, the farthest such pair, because one column
/// then goes onto a met2 track for both; else the two nodes farthest apart in grid steps. The first
/// such pair in node order wins a tie, and where there are fewer than three nodes all are kept.
fn spread_pair(nodes: &BTreeSet<Node>) -> Vec<Node> {
    let nodes: Vec<Node> = nodes.iter().copied().collect();
    if nodes.len() < 3 {
        return nodes;
    }
    let steps = |a: Node, b: Node| a.column.abs_diff(b.column) + a.track.abs_diff(b.track);
    let mut same: Option<(Node, Node)> = None;
    for (index, &a) in nodes.iter().enumerate() {
        for &b in &nodes[index + 1..] {
            if a.column == b.column && a.track.abs_diff(b.track) >= 2 && same.is_none_or(|(c, d)| steps(a, b) > steps(c, d)) {
                same = Some((a, b));
            }
        }
    }
    if let Some((a, b)) = same {
        return vec![a, b];
    }
    let mut best = (nodes[0], nodes[1]);
    for (index, &a) in nodes.iter().enumerate() {
        for &b in &nodes[index + 1..] {
            if steps(a, b) > steps(best.0, best.1) {
                best = (a, b);
            }
        }
    }
    vec![best.0, best.1]
}

/// Merges touching or too-close intervals of one net.
fn merge(mut intervals: Vec<(i64, i64)>, spacing: i64) -> Vec<(i64, i64)> {
    intervals.sort();
    let mut merged: Vec<(i64, i64)> = Vec::new();
    for (low, high) in intervals {
        match merged.last_mut() {
            Some(last) if low - last.1 < spacing => last.1 = last.1.max(high),
            _ => merged.push((low, high)),
        }
    }
    merged
}

/// Column parts after routing: li1 of each net merged along the column, met1 and vias added.
fn routed_columns(placement: &Placement, routed: &Routed) -> Vec<Vec<Part>> {
    let values = &placement.values;
    let tracks = &placement.tracks;
    let li = values.li_half();
    let m1 = values.met1_half();
    let (pad_x, pad_y) = values.via_pad();
    let mut columns: Vec<Vec<Part>> = placement
        .columns
        .iter()
        .map(|column| column.parts.iter().filter(|part| part.layer != Layer::Li1).cloned().collect())
        .collect();

    let mut li_spans: Vec<BTreeMap<String, Vec<(i64, i64)>>> = vec![BTreeMap::new(); columns.len()];
    for (index, column) in placement.columns.iter().enumerate() {
        for part in column.parts.iter().filter(|part| part.layer == Layer::Li1) {
            let net = part.net.clone().unwrap_or_default();
            li_spans[index].entry(net).or_default().push((part.rect.y0, part.rect.y1));
        }
    }
    let shape = |layer: Layer, kind: Kind, rect: Rect, net: &str| Part {
        layer,
        kind: Some(kind),
        rect,
        net: Some(net.to_string()),
        strips: BTreeSet::new(),
    };
    for (net, route) in &routed.nets {
        for node in &route.nodes {
            let y = tracks[node.track];
            if node.layer == LI1 {
                li_spans[node.column].entry(net.clone()).or_default().push((y - li, y + li));
            } else {
                columns[node.column].push(shape(Layer::Met1, Kind::Met1, Rect::new(-m1, y - m1, m1, y + m1), net));
            }
        }
        for (a, b) in &route.edges {
            if a.column != b.column {
                continue;
            }
            let column = a.column;
            if a.layer != b.layer {
                let y = tracks[a.track];
                let half = values.mcon / 2;
                columns[column].push(shape(Layer::Mcon, Kind::Mcon, Rect::new(-half, y - half, half, y + half), net));
                columns[column].push(shape(Layer::Met1, Kind::Met1, Rect::new(-pad_x, y - pad_y, pad_x, y + pad_y), net));
                continue;
            }
            let (low, high) = (tracks[a.track.min(b.track)], tracks[a.track.max(b.track)]);
            if a.layer == LI1 {
                li_spans[column].entry(net.clone()).or_default().push((low - li, high + li));
            } else {
                columns[column].push(shape(Layer::Met1, Kind::Met1, Rect::new(-m1, low - m1, m1, high + m1), net));
            }
        }
    }
    for (index, spans) in li_spans.into_iter().enumerate() {
        for (net, intervals) in spans {
            for (low, high) in merge(intervals, values.li_spacing) {
                columns[index].push(shape(Layer::Li1, Kind::Li1, Rect::new(-li, low, li, high), &net));
            }
        }
    }
    columns
}

fn ports_of(stick: &Stick) -> Vec<String> {
    let mut ports: Vec<String> = stick.inputs.clone();
    if stick.class == CellClass::WellTap {
        ports.extend(["VGND", "VPWR"].map(String::from));
    } else {
        ports.extend(["VGND", "VNB", "VPB", "VPWR"].map(String::from));
    }
    ports.extend(stick.outputs.iter().cloned());
    ports
}

/// A spacer's width from its `sites`, refused where its bands would reach past the GDS's 32-bit
/// coordinates. Other cells take their width from compaction.
pub fn spacer_width(stick: &Stick, template: &Template) -> Result<Option<i64>> {
    let Some(sites) = stick.sites else { return Ok(None) };
    let width = sites.count.checked_mul(template.site.width);
    let reach = width.and_then(|width| width.checked_add(template.wells.side_overhang));
    match (width, reach) {
        (Some(width), Some(reach)) if reach <= i64::from(i32::MAX) => Ok(Some(width)),
        _ => Err(Error::input(
            &stick.path,
            sites.line,
            Some(sites.column),
            format!(
                "`sites` = {} takes the cell's bands past {} nm, the reach of GDS coordinates",
                sites.count,
                i32::MAX
            ),
        )),
    }
}

/// Compacts the routed columns and draws the finished cell.
pub fn realize(
    stick: &Stick,
    sized: &size::SizedCell,
    placement: &Placement,
    routed: &Routed,
    kept: &[Node],
    template: &Template,
    rules: &RuleTable,
) -> Result<CellLayout> {
    let values = &placement.values;
    let columns = routed_columns(placement, routed);
    let mut items: Vec<Vec<Item>> = columns.iter().map(|parts| parts.iter().filter_map(|part| part.item(&stick.critical)).collect()).collect();

    // an undrawn via stack over each kept access point, so that the columns beside it keep their
    // met1 spacing to the vias that a block's router may put there
    let rule = access::Rule::read(template, rules);
    for node in kept {
        let y = placement.tracks[node.track];
        let pad = rule.pad(access::Run::Horizontal, 0, y);
        items[node.column].push(Item::new(Kind::Met1, pad.x0, pad.x1, pad.y0, pad.y1));
    }
    let spacings = place::spacings(rules, template);
    // the columns of kept points go onto met2 tracks, where a block's router drops its via1
    let on: BTreeSet<usize> = kept.iter().map(|node| node.column).collect();
    let compacted = compact_on(&items, &spacings, template.site.width, 5, &on, template.track("met2"));
    let x = &compacted.x;
    let width = spacer_width(stick, template)?.unwrap_or(compacted.width);
    let height = values.height;

    let mut shapes: Vec<Shape> = Vec::new();
    // a well tap runs along its rail over the whole cell less the side clearance, so the taps of
    // the rows above and below, whose cells sit on whole sites, either overlap it or keep clear
    let tap_side = spacings.side.get(&Kind::Tap).copied().unwrap_or(0);
    for (index, parts) in columns.iter().enumerate() {
        for part in parts {
            let mut rect = part.rect.shift(x[index], 0);
            if part.layer == Layer::Tap {
                rect.x0 = rect.x0.min(tap_side);
                rect.x1 = rect.x1.max(width - tap_side);
            }
            shapes.push(Shape {
                layer: part.layer,
                rect,
                net: part.net.clone(),
            });
        }
    }

    // wires between columns
    let tracks = &placement.tracks;
    for (net, route) in &routed.nets {
        for (a, b) in &route.edges {
            if a.column == b.column || a.layer != b.layer {
                continue;
            }
            let y = tracks[a.track];
            let half = if a.layer == LI1 { values.li_half() } else { values.met1_half() };
            let layer = if a.layer == LI1 { Layer::Li1 } else { Layer::Met1 };
            let (left, right) = (x[a.column.min(b.column)], x[a.column.max(b.column)]);
            shapes.push(Shape {
                layer,
                rect: Rect::new(left - half, y - half, right + half, y + half),
                net: Some(net.clone()),
            });
        }
    }

    // diffusion between neighbouring columns of one strip
    for (id, strip) in placement.strips.iter().enumerate() {
        for pair in strip.columns.windows(2) {
            let span = |index: usize| {
                columns[index]
                    .iter()
                    .filter(|part| part.layer == Layer::Diff && part.strips.contains(&id))
                    .map(|part| (part.rect.y0, part.rect.y1))
                    .next()
            };
            if let (Some(a), Some(b)) = (span(pair[0]), span(pair[1])) {
                let (low, high) = (a.0.max(b.0), a.1.min(b.1));
                shapes.push(Shape {
                    layer: Layer::Diff,
                    rect: Rect::new(x[pair[0]], low, x[pair[1]], high),
                    net: None,
                });
            }
        }
    }

    // rails, with li1 beneath and mcons along them
    let rail_half = values.rail_width / 2;
    let li_rail = template.rails.li1_width / 2;
    for (net, y) in [("VGND", 0), ("VPWR", height)] {
        shapes.push(Shape {
            layer: Layer::Met1,
            rect: Rect::new(0, y - rail_half, width, y + rail_half),
            net: Some(net.to_string()),
        });
        shapes.push(Shape {
            layer: Layer::Li1,
            rect: Rect::new(0, y - li_rail, width, y + li_rail),
            net: Some(net.to_string()),
        });
        let half = values.mcon / 2;
        let mut centre = template.rails.mcon_offset;
        while centre + half <= width {
            if centre - half >= 0 {
                shapes.push(Shape {
                    layer: Layer::Mcon,
                    rect: Rect::new(centre - half, y - half, centre + half, y + half),
                    net: Some(net.to_string()),
                });
            }
            centre += template.rails.mcon_pitch;
        }
    }

    // wells, implants and the thick-oxide markers, as bands across the whole cell
    let side = template.wells.side_overhang;
    let rows = &template.rows;
    let grid = |value: i64| round_up(value, 5);
    let tap_half = rows.tap_height / 2;
    let well_top = grid(height + tap_half + rules.value("nwell_ntap_enclosure"));
    let implant = rules.value("implant_enclosure");
    let implant_half = (tap_half + implant).max(rules.value_at("implant_bridge", 0) / 2);
    let mut band = |layer: Layer, x0: i64, x1: i64, y0: i64, y1: i64| {
        shapes.push(Shape {
            layer,
            rect: Rect::new(x0, y0, x1, y1),
            net: None,
        })
    };
    let (well_bottom, well_row_top) = match template.wells.nwell.as_str() {
        "p" => (rows.p_bottom - rules.value("nwell_pdiff_enclosure"), well_top),
        _ => (0, 0),
    };
    if well_row_top > well_bottom {
        band(Layer::Nwell, -side, width + side, well_bottom, well_row_top);
    }
    if template.wells.hvi {
        band(Layer::Hvi, -side, width + side, height - well_top, well_top);
    }
    if template.wells.hvntm == "n" {
        let enclosure = rules.value("hvntm_enclosure");
        band(Layer::Hvntm, -side, width + side, rows.n_bottom - enclosure, rows.n_top + enclosure);
    }
    band(Layer::Nsdm, 0, width, rows.n_bottom - implant, rows.n_top + implant);
    band(Layer::Psdm, 0, width, rows.p_bottom - implant, rows.p_top + implant);
    band(Layer::Psdm, 0, width, -implant_half, implant_half);
    band(Layer::Nsdm, 0, width, height - implant_half, height + implant_half);
    shapes.push(Shape {
        layer: Layer::Boundary,
        rect: Rect::new(0, 0, width, height),
        net: None,
    });

    // pins
    let mut pins = Vec::new();
    for (names, direction) in [(&stick.inputs, Direction::Input), (&stick.outputs, Direction::Output)] {
        for name in names {
            let rects: Vec<Rect> = shapes
                .iter()
                .filter(|shape| shape.layer == Layer::Li1 && shape.net.as_deref() == Some(name.as_str()))
                .map(|shape| shape.rect)
                .collect();
            let largest = rects.iter().max_by_key(|rect| (rect.area(), std::cmp::Reverse(*rect))).copied();
            let label = largest.map(|rect| {
                let (x, y) = rect.centre();
                Label {
                    text: name.clone(),
                    layer: Some(Layer::Li1),
                    x,
                    y,
                }
            });
            pins.push(Pin {
                name: name.clone(),
                direction,
                usage: PinUse::Signal,
                shapes: rects.into_iter().map(|rect| (Layer::Li1, rect)).collect(),
                label,
            });
        }
    }
    let label_x = template.rails.mcon_offset.min(width / 2);
    for (name, usage, y) in [("VGND", PinUse::Ground, 0), ("VPWR", PinUse::Power, height)] {
        pins.push(Pin {
            name: name.to_string(),
            direction: Direction::Inout,
            usage,
            shapes: vec![(Layer::Met1, Rect::new(0, y - rail_half, width, y + rail_half))],
            label: Some(Label {
                text: name.to_string(),
                layer: Some(Layer::Met1),
                x: label_x,
                y,
            }),
        });
    }
    if stick.class != CellClass::WellTap {
        pins.push(Pin {
            name: "VPB".to_string(),
            direction: Direction::Inout,
            usage: PinUse::Power,
            shapes: Vec::new(),
            label: Some(Label {
                text: "VPB".to_string(),
                layer: Some(Layer::Nwell),
                x: label_x,
                y: height,
            }),
        });
        pins.push(Pin {
            name: "VNB".to_string(),
            direction: Direction::Inout,
            usage: PinUse::Ground,
            shapes: Vec::new(),
            label: Some(Label {
                text: "VNB".to_string(),
                layer: None,
                x: label_x,
                y: 0,
            }),
        });
    }

    let ports = ports_of(stick);
    pins.sort_by_key(|pin| ports.iter().position(|port| *port == pin.name));
    shapes.sort();
    shapes.dedup();
    Ok(CellLayout {
        name: template.cell_name(&stick.name),
        source: stick.path.to_string_lossy().replace('\\', "/"),
        class: stick.class,
        site: template.site.name.clone(),
        width,
        height,
        shapes,
        pins,
        devices: sized.devices.clone(),
        ports,
    })
}

/// Where each view of a cell goes.
pub fn view_path(out: &Path, template: &Template, view: &str, cell: &str) -> PathBuf {
    out.join(&template.name).join(view).join(format!("{cell}.{view}"))
}

pub const VIEWS: [&str; 4] = ["gds", "lef", "cdl", "mag"];

/// Writes every view of a built cell, or removes them all for a cell that failed.
pub fn write_views(outcome: &Outcome, template: &Template, out: &Path) -> Result<()> {
    let paths: Vec<PathBuf> = VIEWS.iter().map(|view| view_path(out, template, view, &outcome.name)).collect();
    for path in &paths {
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder).map_err(|error| Error::io(folder, error))?;
        }
    }
    let Some(layout) = &outcome.layout else {
        for path in &paths {
            if path.exists() {
                std::fs::remove_file(path).map_err(|error| Error::io(path, error))?;
            }
        }
        return Ok(());
    };
    crate::write::gds::write(layout, template, &paths[0])?;
    crate::write::lef::write(layout, template, &outcome.blockage, &paths[1])?;
    crate::write::cdl::write(layout, template, &paths[2])?;
    crate::write::mag::write(layout, template, &paths[3])?;
    Ok(())
}

/// Cell sources: every cells/*.stick, or those named (short name, library name or a path).
pub fn stick_paths(cells: &Path, template: &Template, names: &[String]) -> Result<Vec<PathBuf>> {
    if names.is_empty() {
        let mut paths: Vec<PathBuf> = std::fs::read_dir(cells)
            .map_err(|error| Error::io(cells, error))?
            .filter_map(|entry| entry.ok().map(|entry| entry.path()))
            .filter(|path| path.extension().is_some_and(|ext| ext == "stick"))
            .collect();
        paths.sort();
        return Ok(paths);
    }
    let prefix = format!("{}__", template.library);
    names
        .iter()
        .map(|name| {
            if name.ends_with(".stick") {
                return Ok(PathBuf::from(name));
            }
            let short = name.strip_prefix(&prefix).unwrap_or(name);
            let path = cells.join(format!("{short}.stick"));
            if path.exists() {
                Ok(path)
            } else {
                Err(Error::Other(format!("{}: no such cell source", path.display())))
            }
        })
        .collect()
}

/// The failure list: one line for each cell that failed a design step.
pub fn failed_text(outcomes: &[Outcome]) -> String {
    outcomes
        .iter()
        .filter_map(|outcome| match outcome.status {
            Status::NotRouted => Some(format!("{}  not routed: open nets {}\n", outcome.name, outcome.open.join(", "))),
            Status::PinBlocked => Some(format!("{}  pin blocked: {}\n", outcome.name, blocked_pins(outcome))),
            _ => None,
        })
        .collect()
}

/// The pins short of access points, with their counts (`A0 with 1 access point`).
pub fn blocked_pins(outcome: &Outcome) -> String {
    access::short(&outcome.access)
        .iter()
        .map(|pin| format!("{} with {}", pin.pin, pin.points_text()))
        .collect::<Vec<_>>()
        .join(", ")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::place::Row;

    fn covered_pin(reserve: bool) -> Outcome {
        assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the kit for this test");
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let template = Template::load(&root.join("templates/hv.toml")).unwrap();
        let rules = RuleTable::for_template(&template).unwrap();
        let critical = critical_costs(&template, &rules, &load_caps(&template).unwrap());
        let stick = Stick::load(&root.join("tests/cases/pins/covered_pin.stick")).unwrap();
        build_with(&stick, &template, &rules, &critical, reserve).unwrap()
    }

    #[test]
    fn a_pin_covered_by_the_cells_own_met1_fails_the_cell() {
        let outcome = covered_pin(false);
        assert_eq!(outcome.status, Status::PinBlocked);
        assert!(outcome.layout.is_none());
        let short: Vec<&str> = access::short(&outcome.access).iter().map(|pin| pin.pin.as_str()).collect();
        assert!(short.contains(&"A0"), "{:?}", outcome.access);
        let line = failed_text(std::slice::from_ref(&outcome));
        assert!(line.starts_with("lifta_hv__covered_pin  pin blocked: A0 with 0 access points"), "{line}");
        let (_, failures) = access::report(&outcome.name, &outcome.access);
        assert!(failures.contains(&"lifta_hv__covered_pin: pin A0 has 0 access points, fewer than the 2 of the pin rule".to_string()), "{failures:?}");
    }

    #[test]
    fn kept_access_points_leave_every_pin_two() {
        let outcome = covered_pin(true);
        assert_eq!(outcome.status, Status::Routed);
        assert!(outcome.layout.is_some());
        assert_eq!(outcome.access.len(), 4);
        assert!(outcome.access.iter().all(|pin| pin.points >= access::LEAST), "{:?}", outcome.access);
    }

    #[test]
    fn the_kept_pair_is_the_one_farthest_apart() {
        let node = |column, track| Node::new(column, track, MET1);
        let set = |nodes: &[Node]| nodes.iter().copied().collect::<BTreeSet<Node>>();
        // nodes go by track, then column; the farthest pair is the first pair looked at, then the last
        assert_eq!(spread_pair(&set(&[node(0, 0), node(5, 0), node(2, 1)])), vec![node(0, 0), node(5, 0)]);
        assert_eq!(spread_pair(&set(&[node(2, 0), node(0, 1), node(5, 2)])), vec![node(0, 1), node(5, 2)]);
        // a tie keeps the first pair
        assert_eq!(spread_pair(&set(&[node(0, 0), node(2, 1), node(1, 2)])), vec![node(0, 0), node(2, 1)]);
        // two tracks apart in one column beat a pair farther apart; one track apart does not
        assert_eq!(spread_pair(&set(&[node(0, 0), node(5, 1), node(0, 2)])), vec![node(0, 0), node(0, 2)]);
        assert_eq!(spread_pair(&set(&[node(0, 0), node(5, 1), node(0, 1)])), vec![node(0, 0), node(5, 1)]);
        assert_eq!(spread_pair(&set(&[node(0, 1), node(0, 2)])), vec![node(0, 1), node(0, 2)]);
        assert_eq!(spread_pair(&set(&[node(0, 1)])), vec![node(0, 1)]);
    }

    #[test]
    fn merging_joins_close_spans_only() {
        assert_eq!(merge(vec![(0, 100), (269, 400)], 170), vec![(0, 400)]);
        assert_eq!(merge(vec![(270, 400), (0, 100)], 170), vec![(0, 100), (270, 400)]);
    }

    #[test]
    fn rows_place_diffusion_from_their_rail_side() {
        let values = place::Values {
            height: 4070,
            length: 500,
            poly_endcap: 130,
            licon: 170,
            licon_spacing: 170,
            licon_diff_enclosure: 40,
            licon_diff_end: 60,
            licon_tap_end: 120,
            poly_pc_end: 80,
            li_width: 170,
            li_spacing: 170,
            li_licon_end: 80,
            mcon: 170,
            met1_width: 140,
            met1_spacing: 140,
            met1_mcon_enclosure: 30,
            met1_mcon_end: 60,
            diff_extension: 250,
            npc_enclosure: 100,
            gate_contact: 1665,
            n_bottom: 580,
            p_top: 3500,
            tap_width: 410,
            tap_height: 290,
            rail_width: 480,
        };
        assert_eq!(place::diffusion_span(Row::N, 750, &values), (580, 1330));
        assert_eq!(place::diffusion_span(Row::P, 1500, &values), (2000, 3500));
        // 1500 of p diffusion holds four contacts at 340 pitch, 60 clear of each end
        let stack = place::contact_stack((2000, 3500), &values);
        assert_eq!(stack.len(), 4);
        assert!(stack[0].y0 >= 2060 && stack[3].y1 <= 3440);
        // 750 of n diffusion holds two
        assert_eq!(place::contact_stack((580, 1330), &values).len(), 2);
    }
}
