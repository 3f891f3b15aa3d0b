use std::collections::{BTreeMap, BTreeSet};

use crate::compact::{Item, Kind, Spacings};
use crate::error::{Error, Result};
use crate::geom::{Layer, Rect};
use crate::rules::RuleTable;
use crate::size::SizedCell;
use crate::stick::{Stick, TokenKind, SUPPLIES};
use crate::template::Template;

/// What one row holds at one column of the virtual grid.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Slot {
    Gate { net: String, width: i64, strip: usize },
    /// Diffusion with contacts.
    Contact { net: String, strip: usize },
    /// Diffusion between two series gates, with no contact.
    Shared { net: String, strip: usize },
    Tap { net: String },
    Empty,
}

/// A drawn shape of one column: x from the column's centre line, y absolute.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Part {
    pub layer: Layer,
    pub kind: Option<Kind>,
    pub rect: Rect,
    pub net: Option<String>,
    pub strips: BTreeSet<usize>,
}

#[derive(Clone, Debug)]
pub struct Column {
    pub p: Slot,
    pub n: Slot,
    pub parts: Vec<Part>,
}

/// Vertical extent of each diffusion strip, and the columns it spans.
#[derive(Clone, Debug)]
pub struct Strip {
    pub row: Row,
    pub columns: Vec<usize>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Row {
    P,
    N,
}

/// The placed cell: columns in stick order, the rule values that drew them, and the routing
/// tracks' y.
#[derive(Clone, Debug)]
pub struct Placement {
    pub columns: Vec<Column>,
    pub strips: Vec<Strip>,
    pub tracks: Vec<i64>,
    pub values: Values,
}

/// Rule and template values in nm, read once.
#[derive(Clone, Debug)]
pub struct Values {
    pub height: i64,
    pub length: i64,
    pub poly_endcap: i64,
    pub licon: i64,
    pub licon_spacing: i64,
    pub licon_diff_enclosure: i64,
    pub licon_diff_end: i64,
    pub licon_tap_end: i64,
    pub poly_pc_end: i64,
    pub li_width: i64,
    pub li_spacing: i64,
    pub li_licon_end: i64,
    pub mcon: i64,
    pub met1_width: i64,
    pub met1_spacing: i64,
    pub met1_mcon_enclosure: i64,
    pub met1_mcon_end: i64,
    pub diff_extension: i64,
    pub npc_enclosure: i64,
    pub gate_contact: i64,
    pub n_bottom: i64,
    pub p_top: i64,
    pub tap_width: i64,
    pub tap_height: i64,
    pub rail_width: i64,
}

impl Values {
    pub fn read(template: &Template, rules: &RuleTable) -> Values {
        Values {
            height: template.site.height,
            length: template.devices.length,
            poly_endcap: rules.value("poly_endcap"),
            licon: rules.value("licon_width"),
            licon_spacing: rules.value("licon_spacing"),
            licon_diff_enclosure: rules.value("licon_diff_enclosure"),
            licon_diff_end: rules.value("licon_diff_end"),
            licon_tap_end: rules.value("licon_tap_end"),
            poly_pc_end: rules.value("poly_pc_end"),
            li_width: rules.value("li_width"),
            li_spacing: rules.value("li_spacing"),
            li_licon_end: rules.value("li_licon_end"),
            mcon: rules.value("mcon_width"),
            met1_width: rules.value("met1_width"),
            met1_spacing: rules.value("met1_spacing"),
            met1_mcon_enclosure: rules.value("met1_mcon_enclosure"),
            met1_mcon_end: rules.value("met1_mcon_end"),
            diff_extension: rules.value("diff_extension"),
            npc_enclosure: rules.value("npc_enclosure"),
            gate_contact: template.rows.gate_contact,
            n_bottom: template.rows.n_bottom,
            p_top: template.rows.p_top,
            tap_width: template.rows.tap_width,
            tap_height: template.rows.tap_height,
            rail_width: template.rails.width,
        }
    }

    /// Half of a li1 wire's width, and of a met1 wire's.
    pub fn li_half(&self) -> i64 {
        self.li_width / 2
    }

    pub fn met1_half(&self) -> i64 {
        self.met1_width / 2
    }

    /// The met1 pad around an mcon: the longer enclosure across x, the shorter along y, so pads on
    /// neighbouring tracks keep their spacing.
    pub fn via_pad(&self) -> (i64, i64) {
        (self.mcon / 2 + self.met1_mcon_end, self.mcon / 2 + self.met1_mcon_enclosure)
    }
}

/// Spacings that the compactor keeps, from the rule table and the template's room around critical
/// gates.
pub fn spacings(rules: &RuleTable, template: &Template) -> Spacings {
    let mut spacings = Spacings {
        critical_contact: rules.value("licon_gate_spacing") + template.critical.contact_room,
        critical_shared: template.critical.series_room,
        ..Spacings::default()
    };
    let diff = rules.value("diff_spacing");
    spacings.set(Kind::Diff, Kind::Diff, diff);
    spacings.set(Kind::Diff, Kind::Tap, rules.value("diff_tap_spacing"));
    spacings.set(Kind::Tap, Kind::Tap, rules.value("diff_tap_spacing"));
    spacings.set(Kind::Poly, Kind::Poly, rules.value("poly_spacing"));
    spacings.set(Kind::Poly, Kind::Diff, rules.value("poly_diff_spacing"));
    spacings.set(Kind::Poly, Kind::Tap, rules.value("poly_diff_spacing"));
    spacings.set(Kind::Poly, Kind::DiffContact, rules.value("licon_gate_spacing"));
    spacings.set(Kind::DiffContact, Kind::DiffContact, rules.value("licon_spacing"));
    spacings.set(Kind::PolyContact, Kind::PolyContact, rules.value("licon_spacing"));
    spacings.set(Kind::DiffContact, Kind::PolyContact, rules.value("licon_spacing"));
    spacings.set(Kind::PolyContact, Kind::Diff, rules.value("pc_pdiff_spacing").max(rules.value("pc_diff_spacing")));
    spacings.set(Kind::PolyContact, Kind::Tap, rules.value("pc_diff_spacing"));
    spacings.set(Kind::Npc, Kind::Npc, rules.value("npc_bridge"));
    spacings.set(Kind::Npc, Kind::DiffContact, rules.value("npc_diff_contact_spacing"));
    spacings.set(Kind::Li1, Kind::Li1, rules.value("li_spacing"));
    spacings.set(Kind::Mcon, Kind::Mcon, rules.value("mcon_spacing"));
    spacings.set(Kind::Met1, Kind::Met1, rules.value("met1_spacing"));
    // a gate keeps clear of the shared diffusion beside it by the diffusion's own extent
    spacings.set(Kind::Poly, Kind::Shared, 0);
    spacings.set(Kind::Shared, Kind::Diff, diff);
    spacings.set(Kind::Shared, Kind::Shared, diff);
    spacings.set(Kind::Shared, Kind::Tap, rules.value("diff_tap_spacing"));
    // half of each spacing on either side of the cell, so that any two cells abut
    for (kind, space) in [
        (Kind::Diff, diff),
        (Kind::Shared, diff),
        (Kind::Tap, diff),
        (Kind::Poly, rules.value("poly_spacing")),
        (Kind::DiffContact, rules.value("licon_spacing")),
        (Kind::PolyContact, rules.value("licon_spacing")),
        (Kind::Npc, rules.value("npc_bridge")),
        (Kind::Li1, rules.value("li_spacing")),
        (Kind::Mcon, rules.value("mcon_spacing")),
        (Kind::Met1, rules.value("met1_spacing")),
    ] {
        spacings.side.insert(kind, (space + 1) / 2);
    }
    spacings
}

fn is_supply(net: &str) -> bool {
    SUPPLIES.contains(&net)
}

/// Builds the virtual grid: one column per sized token, slots for both rows, and each column's
/// own shapes (poly, contacts, diffusion, li1 over contacts).
pub fn place(stick: &Stick, sized: &SizedCell, template: &Template, rules: &RuleTable) -> Result<Placement> {
    let values = Values::read(template, rules);
    let count = sized.p.len();
    // a critical gate's poly between its endcaps keeps only licon.8 around the gate contact, and
    // the notch this leaves must be at least poly.2 long
    let neck_width = rules.value("poly_width").max(values.licon + 2 * rules.value("poly_pc_enclosure"));
    let poly_spacing = rules.value("poly_spacing");

    // nets that need a contact: every diffusion net but one lying alone between two gates
    let mut diffusion_uses: BTreeMap<String, usize> = BTreeMap::new();
    let mut gated: BTreeSet<String> = BTreeSet::new();
    for tokens in [&sized.p, &sized.n] {
        for token in tokens {
            match &token.kind {
                TokenKind::Diff(net) => *diffusion_uses.entry(net.clone()).or_default() += 1,
                TokenKind::Gate(net) => {
                    gated.insert(net.clone());
                }
                _ => {}
            }
        }
    }
    let ports: BTreeSet<&String> = stick.inputs.iter().chain(&stick.outputs).collect();

    let mut strips: Vec<Strip> = Vec::new();
    let mut slots: [Vec<Slot>; 2] = [Vec::new(), Vec::new()];
    for (row_index, (row, tokens)) in [(Row::P, &sized.p), (Row::N, &sized.n)].into_iter().enumerate() {
        let mut current: Option<usize> = None;
        for (index, token) in tokens.iter().enumerate() {
            let strip = |current: &mut Option<usize>, strips: &mut Vec<Strip>| -> usize {
                let id = *current.get_or_insert_with(|| {
                    strips.push(Strip { row, columns: Vec::new() });
                    strips.len() - 1
                });
                strips[id].columns.push(index);
                id
            };
            let slot = match &token.kind {
                TokenKind::Gate(net) => Slot::Gate {
                    net: net.clone(),
                    width: token.width,
                    strip: strip(&mut current, &mut strips),
                },
                TokenKind::Diff(net) => {
                    let between_gates = index > 0
                        && index + 1 < count
                        && matches!(tokens[index - 1].kind, TokenKind::Gate(_))
                        && matches!(tokens[index + 1].kind, TokenKind::Gate(_));
                    let alone = diffusion_uses[net] == 1 && !gated.contains(net) && !ports.contains(net) && !is_supply(net);
                    let id = strip(&mut current, &mut strips);
                    if between_gates && alone {
                        Slot::Shared { net: net.clone(), strip: id }
                    } else {
                        Slot::Contact { net: net.clone(), strip: id }
                    }
                }
                TokenKind::Tap(net) => {
                    current = None;
                    Slot::Tap { net: net.clone() }
                }
                TokenKind::Break | TokenKind::Empty => {
                    current = None;
                    Slot::Empty
                }
            };
            slots[row_index].push(slot);
        }
    }

    // diffusion height at each column: a gate's finger width, a contact the larger gate beside it
    let height_at = |row: usize, index: usize| -> i64 {
        let gate = |i: usize| match slots[row].get(i) {
            Some(Slot::Gate { width, .. }) => *width,
            _ => 0,
        };
        match &slots[row][index] {
            Slot::Gate { width, .. } => *width,
            _ => gate(index.wrapping_sub(1)).max(gate(index + 1)),
        }
    };

    let mut columns = Vec::with_capacity(count);
    for index in 0..count {
        let mut parts = Vec::new();
        for (row_index, row) in [Row::P, Row::N].into_iter().enumerate() {
            let slot = &slots[row_index][index];
            let height = height_at(row_index, index);
            let strip_ends = |strip: usize| {
                let columns = &strips[strip].columns;
                columns.first() == Some(&index) || columns.last() == Some(&index)
            };
            match slot {
                Slot::Gate { strip, .. } => {
                    let diffusion = diffusion_span(row, height, &values);
                    let half = values.length / 2;
                    parts.push(part(Layer::Diff, Some(Kind::Diff), Rect::new(-half, diffusion.0, half, diffusion.1), None).in_strip(*strip));
                }
                Slot::Contact { net, strip } => {
                    let diffusion = diffusion_span(row, height, &values);
                    let end = if strip_ends(*strip) { values.licon_diff_end } else { values.licon_diff_enclosure };
                    let half = values.licon / 2 + end;
                    parts.push(part(Layer::Diff, Some(Kind::Diff), Rect::new(-half, diffusion.0, half, diffusion.1), Some(net)).in_strip(*strip));
                    // a critical net, and any net beside a critical gate, takes one contact, so
                    // that its li1 along the gates stays short; a supply's sits at its rail
                    let mut stack = contact_stack(diffusion, &values);
                    let beside_critical = [index.checked_sub(1), Some(index + 1)].into_iter().flatten().any(|other| {
                        matches!(slots[row_index].get(other), Some(Slot::Gate { net: gate, .. }) if stick.critical.contains(gate))
                    });
                    if (stick.critical.contains(net) || beside_critical) && stack.len() > 1 {
                        let pick = match (net.as_str(), row) {
                            ("VPWR", Row::P) => stack.len() - 1,
                            ("VGND", Row::N) => 0,
                            _ => stack.len() / 2,
                        };
                        stack = vec![stack[pick]];
                    }
                    if stack.is_empty() {
                        return Err(Error::input(
                            &stick.path,
                            stick.lines.get("rows").copied().unwrap_or(1),
                            None,
                            format!("diffusion of {net} at column {index} is too narrow for a contact"),
                        ));
                    }
                    let low = stack.first().unwrap().y0;
                    let high = stack.last().unwrap().y1;
                    for licon in &stack {
                        parts.push(part(Layer::Licon, Some(Kind::DiffContact), *licon, Some(net)));
                    }
                    let mut li = Rect::new(-values.li_half(), low - values.li_licon_end, values.li_half(), high + values.li_licon_end);
                    // a supply contact runs straight into its rail's li1
                    match (net.as_str(), row) {
                        ("VGND", Row::N) => li.y0 = 0,
                        ("VPWR", Row::P) => li.y1 = values.height,
                        ("VGND", Row::P) | ("VPWR", Row::N) => {
                            return Err(Error::input(
                                &stick.path,
                                stick.lines.get("rows").copied().unwrap_or(1),
                                None,
                                format!("{net} at column {index} is in the wrong row for its rail"),
                            ))
                        }
                        _ => {}
                    }
                    parts.push(part(Layer::Li1, Some(Kind::Li1), li, Some(net)));
                }
                Slot::Shared { net, strip } => {
                    let diffusion = diffusion_span(row, height, &values);
                    let half = values.diff_extension / 2;
                    parts.push(part(Layer::Diff, Some(Kind::Shared), Rect::new(-half, diffusion.0, half, diffusion.1), Some(net)).in_strip(*strip));
                }
                Slot::Tap { net } => {
                    let rail = if row == Row::P { values.height } else { 0 };
                    let tap = Rect::centred(0, rail, values.tap_width, values.tap_height);
                    parts.push(part(Layer::Tap, Some(Kind::Tap), tap, Some(net)));
                    let licon = Rect::centred(0, rail, values.licon, values.licon);
                    parts.push(part(Layer::Licon, Some(Kind::DiffContact), licon, Some(net)));
                    // the enclosure runs along the rail, so nothing reaches into the next row
                    let li = Rect::centred(0, rail, values.licon + 2 * values.li_licon_end, values.li_width);
                    parts.push(part(Layer::Li1, Some(Kind::Li1), li, Some(net)));
                }
                Slot::Empty => {}
            }
        }

        // one poly line for the column's gates, with its contact between the rows
        let gate_net = |slot: &Slot| match slot {
            Slot::Gate { net, .. } => Some(net.clone()),
            _ => None,
        };
        let p_gate = gate_net(&slots[0][index]);
        let n_gate = gate_net(&slots[1][index]);
        if let Some(net) = p_gate.clone().or(n_gate.clone()) {
            let half = values.length / 2;
            let contact = Rect::centred(0, values.gate_contact, values.licon, values.licon);
            let bottom = if n_gate.is_some() {
                values.n_bottom - values.poly_endcap
            } else {
                contact.y0 - values.poly_pc_end
            };
            let top = if p_gate.is_some() {
                values.p_top + values.poly_endcap
            } else {
                contact.y1 + values.poly_pc_end
            };
            let mut gated = BTreeSet::new();
            for slot in [&slots[0][index], &slots[1][index]] {
                if let Slot::Gate { strip, .. } = slot {
                    gated.insert(*strip);
                }
            }
            let neck = (
                if n_gate.is_some() { diffusion_span(Row::N, height_at(1, index), &values).1 + values.poly_endcap } else { bottom },
                if p_gate.is_some() { diffusion_span(Row::P, height_at(0, index), &values).0 - values.poly_endcap } else { top },
            );
            let necked = template.critical.neck && stick.critical.contains(&net) && neck_width < values.length && neck.1 - neck.0 >= poly_spacing;
            let rects = if necked {
                vec![
                    Rect::new(-half, bottom, half, neck.0),
                    Rect::new(-neck_width / 2, neck.0, neck_width / 2, neck.1),
                    Rect::new(-half, neck.1, half, top),
                ]
            } else {
                vec![Rect::new(-half, bottom, half, top)]
            };
            for rect in rects.into_iter().filter(|rect| rect.y1 > rect.y0) {
                parts.push(Part {
                    layer: Layer::Poly,
                    kind: Some(Kind::Poly),
                    rect,
                    net: Some(net.clone()),
                    strips: gated.clone(),
                });
            }
            parts.push(part(Layer::Licon, Some(Kind::PolyContact), contact, Some(&net)));
            parts.push(part(Layer::Npc, Some(Kind::Npc), contact.grow(values.npc_enclosure), None));
            let mut pad = Rect::centred(0, values.gate_contact, values.li_width, values.licon + 2 * values.li_licon_end);
            // the router joins signal nets only, so a gate on a supply runs its pad's li1 into the rail
            match net.as_str() {
                "VGND" => pad.y0 = 0,
                "VPWR" => pad.y1 = values.height,
                _ => {}
            }
            parts.push(part(Layer::Li1, Some(Kind::Li1), pad, Some(&net)));
        }
        columns.push(Column {
            p: slots[0][index].clone(),
            n: slots[1][index].clone(),
            parts,
        });
    }

    // met1 tracks clear of both rails
    let track = template.track("met1_y");
    let clear = values.rail_width / 2 + values.met1_spacing + values.met1_half();
    let tracks: Vec<i64> = (0..)
        .map(|k| track.offset + k * track.pitch)
        .take_while(|y| *y <= values.height)
        .filter(|y| *y >= clear && *y <= values.height - clear)
        .collect();

    Ok(Placement {
        columns,
        strips,
        tracks,
        values,
    })
}

fn part(layer: Layer, kind: Option<Kind>, rect: Rect, net: Option<&String>) -> Part {
    Part {
        layer,
        kind,
        rect,
        net: net.cloned(),
        strips: BTreeSet::new(),
    }
}

impl Part {
    fn in_strip(mut self, strip: usize) -> Part {
        self.strips.insert(strip);
        self
    }

    /// The compactor's view of the part, marked critical where its net is in `critical`.
    pub fn item(&self, critical: &[String]) -> Option<Item> {
        self.kind.map(|kind| Item {
            kind,
            x0: self.rect.x0,
            x1: self.rect.x1,
            y0: self.rect.y0,
            y1: self.rect.y1,
            strips: self.strips.clone(),
            net: self.net.clone(),
            critical: self.net.as_ref().is_some_and(|net| critical.contains(net)),
        })
    }
}

/// Bottom and top of a row's diffusion of the given height: the n row grows up from its bottom,
/// the p row down from its top.
pub fn diffusion_span(row: Row, height: i64, values: &Values) -> (i64, i64) {
    match row {
        Row::N => (values.n_bottom, values.n_bottom + height),
        Row::P => (values.p_top - height, values.p_top),
    }
}

/// As many contacts as fit in the diffusion's height, centred, each keeping the end enclosure.
pub fn contact_stack(span: (i64, i64), values: &Values) -> Vec<Rect> {
    let room = span.1 - span.0 - 2 * values.licon_diff_end;
    if room < values.licon {
        return Vec::new();
    }
    let pitch = values.licon + values.licon_spacing;
    let count = (room + values.licon_spacing) / pitch;
    let used = count * values.licon + (count - 1) * values.licon_spacing;
    let start = span.0 + (span.1 - span.0 - used) / 2;
    let start = start - start.rem_euclid(5);
    (0..count)
        .map(|i| {
            let y0 = start + i * pitch;
            Rect::new(-values.licon / 2, y0, values.licon / 2, y0 + values.licon)
        })
        .collect()
}
