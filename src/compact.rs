use std::collections::{BTreeMap, BTreeSet};
use crate::template::Track;

/// A shape of one virtual column, with x measured from the column's centre line.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Item {
    pub kind: Kind,
    pub x0: i64,
    pub x1: i64,
    pub y0: i64,
    pub y1: i64,
    /// Diffusion strips that this shape belongs to (diffusion) or gates (poly).
    pub strips: BTreeSet<usize>,
    pub net: Option<String>,
    /// The shape belongs to a critical net.
    pub critical: bool,
}

/// What the compactor tells apart. Contacts to poly and to diffusion keep different spacings.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Kind {
    Diff,
    /// Diffusion between two series gates, with no contact.
    Shared,
    Tap,
    Poly,
    DiffContact,
    PolyContact,
    Npc,
    Li1,
    Mcon,
    Met1,
}

/// Least spacings between kinds, and how far each kind keeps from the cell's sides.
#[derive(Clone, Debug, Default)]
pub struct Spacings {
    pub between: BTreeMap<(Kind, Kind), i64>,
    pub side: BTreeMap<Kind, i64>,
    /// A critical gate's poly to a diffusion contact of a net that is not critical.
    pub critical_contact: i64,
    /// A critical gate's poly to the diffusion that it shares with a series gate of another net,
    /// where that diffusion is not of a critical net.
    pub critical_shared: i64,
}

impl Spacings {
    pub fn set(&mut self, a: Kind, b: Kind, value: i64) {
        let key = if a <= b { (a, b) } else { (b, a) };
        let entry = self.between.entry(key).or_insert(value);
        *entry = (*entry).max(value);
    }

    pub fn get(&self, a: Kind, b: Kind) -> Option<i64> {
        let key = if a <= b { (a, b) } else { (b, a) };
        self.between.get(&key).copied()
    }

    /// The spacing between two shapes, with the extra room that a critical gate keeps.
    pub fn between_items(&self, a: &Item, b: &Item) -> Option<i64> {
        let space = self.get(a.kind, b.kind)?;
        let gate = |x: &Item, y: &Item| x.kind == Kind::Poly && x.critical && x.net != y.net;
        let mut room = 0;
        for (x, y) in [(a, b), (b, a)] {
            if gate(x, y) && y.kind == Kind::DiffContact && !y.critical {
                room = room.max(self.critical_contact);
            }
            if gate(x, y) && y.kind == Kind::Shared && !y.critical {
                room = room.max(self.critical_shared);
            }
        }
        Some(space.max(room))
    }
}

impl Item {
    pub fn new(kind: Kind, x0: i64, x1: i64, y0: i64, y1: i64) -> Item {
        Item {
            kind,
            x0,
            x1,
            y0,
            y1,
            strips: BTreeSet::new(),
            net: None,
            critical: false,
        }
    }

    pub fn in_strip(mut self, strip: usize) -> Item {
        self.strips.insert(strip);
        self
    }
}

/// Diffusion of one strip, contacted or shared between two series gates, keeps no spacing from
/// itself, and a gate keeps none from the channel it crosses. Shared diffusion still keeps the
/// gate's own spacing to it, which is what holds it at poly.7's extension.
fn exempt(a: &Item, b: &Item) -> bool {
    let diffusion = |kind: Kind| matches!(kind, Kind::Diff | Kind::Shared);
    let pair = |x: Kind, y: Kind| (a.kind == x && b.kind == y) || (a.kind == y && b.kind == x);
    let joined = (diffusion(a.kind) && diffusion(b.kind)) || pair(Kind::Poly, Kind::Diff);
    joined && !a.strips.is_disjoint(&b.strips)
}

/// The least distance between the centre lines of column `left` and a later column `right`.
pub fn separation(left: &[Item], right: &[Item], spacings: &Spacings) -> i64 {
    let mut least = 0;
    for a in left {
        for b in right {
            let Some(space) = spacings.between_items(a, b) else { continue };
            if exempt(a, b) {
                continue;
            }
            let vertical_gap = (b.y0 - a.y1).max(a.y0 - b.y1);
            if vertical_gap >= space {
                continue;
            }
            least = least.max(a.x1 + space - b.x0);
        }
    }
    least
}

/// Result of compaction: the x of every column's centre line and the cell width.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Compacted {
    pub x: Vec<i64>,
    pub width: i64,
}

/// Gives each column the least x that the spacings allow against every earlier column (the longest
/// path through the constraint graph, whose edges all run left to right), then rounds the width up
/// to whole sites and centres the columns in the spare room.
pub fn compact(columns: &[Vec<Item>], spacings: &Spacings, site: i64, grid: i64) -> Compacted {
    compact_on(columns, spacings, site, grid, &BTreeSet::new(), Track { pitch: grid, offset: 0 })
}

/// As `compact`, with each column of `on` moved right to the next position of `track`; the spare
/// room is then shared out in whole pitches of `track`, so that those columns stay on it.
pub fn compact_on(
    columns: &[Vec<Item>],
    spacings: &Spacings,
    site: i64,
    grid: i64,
    on: &BTreeSet<usize>,
    track: Track,
) -> Compacted {
    let side = |item: &Item| spacings.side.get(&item.kind).copied().unwrap_or(0);
    let mut x: Vec<i64> = Vec::with_capacity(columns.len());
    for (index, column) in columns.iter().enumerate() {
        let mut least = column.iter().map(|item| side(item) - item.x0).max().unwrap_or(0);
        for (earlier, items) in columns[..index].iter().enumerate() {
            least = least.max(x[earlier] + separation(items, column, spacings));
        }
        let mut centre = round_up(least, grid);
        if on.contains(&index) {
            centre = track.offset + round_up(centre - track.offset, track.pitch);
        }
        x.push(centre);
    }
    let used = columns
        .iter()
        .zip(&x)
        .flat_map(|(column, centre)| column.iter().map(move |item| centre + item.x1 + side(item)))
        .max()
        .unwrap_or(0)
        .max(site);
    let width = round_up(used, site);
    let step = if on.is_empty() { grid } else { track.pitch };
    let spare = round_down((width - used) / 2, step);
    Compacted {
        x: x.into_iter().map(|centre| centre + spare).collect(),
        width,
    }
}

pub fn round_up(value: i64, step: i64) -> i64 {
    if step <= 1 {
        return value;
    }
    (value + step - 1).div_euclid(step) * step
}

pub fn round_down(value: i64, step: i64) -> i64 {
    if step <= 1 {
        return value;
    }
    value.div_euclid(step) * step
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spacings() -> Spacings {
        let mut spacings = Spacings::default();
        spacings.set(Kind::Poly, Kind::Poly, 210);
        spacings.set(Kind::Poly, Kind::DiffContact, 55);
        spacings.set(Kind::DiffContact, Kind::DiffContact, 170);
        spacings.set(Kind::Li1, Kind::Li1, 170);
        spacings.set(Kind::Diff, Kind::Diff, 300);
        spacings.set(Kind::Poly, Kind::Diff, 75);
        spacings.side.insert(Kind::Diff, 150);
        spacings.side.insert(Kind::Li1, 85);
        spacings.side.insert(Kind::Poly, 105);
        spacings
    }

    fn contact(strip: usize) -> Vec<Item> {
        vec![
            Item::new(Kind::DiffContact, -85, 85, 690, 1200),
            Item::new(Kind::Li1, -85, 85, 610, 1280),
            Item::new(Kind::Diff, -145, 145, 580, 1330).in_strip(strip),
        ]
    }

    fn gate(strip: usize) -> Vec<Item> {
        vec![
            Item::new(Kind::Poly, -250, 250, 450, 3630).in_strip(strip),
            Item::new(Kind::Li1, -85, 85, 1500, 1830),
            Item::new(Kind::Diff, -250, 250, 580, 1330).in_strip(strip),
        ]
    }

    // three columns, contact | gate | contact, worked out on paper:
    // first centre at max(150 + 145, 85 + 85) = 295; the gate keeps 55 from the contact, so
    // 295 + 85 + 55 + 250 = 685; the second contact 685 + 250 + 55 + 85 = 1075; the cell's used
    // width 1075 + 145 + 150 = 1370, rounded to sites of 480 gives 1440, and half of the 70 nm
    // left over goes on the left.
    #[test]
    fn three_columns_against_hand_calculation() {
        let columns = vec![contact(0), gate(0), contact(0)];
        let result = compact(&columns, &spacings(), 480, 5);
        assert_eq!(result.width, 1440);
        assert_eq!(result.x, vec![295 + 35, 685 + 35, 1075 + 35]);
    }

    #[test]
    fn separate_strips_keep_diffusion_spacing() {
        let left = contact(0);
        let right = contact(1);
        // 145 + 300 + 145
        assert_eq!(separation(&left, &right, &spacings()), 590);
        let same = contact(0);
        // only the contacts and the li1 then: 85 + 170 + 85
        assert_eq!(separation(&left, &same, &spacings()), 340);
    }

    #[test]
    fn vertical_clearance_removes_the_constraint() {
        let low = vec![Item::new(Kind::Li1, -85, 85, 0, 1000)];
        let just_clear = vec![Item::new(Kind::Li1, -85, 85, 1170, 1500)];
        let just_inside = vec![Item::new(Kind::Li1, -85, 85, 1165, 1500)];
        assert_eq!(separation(&low, &just_clear, &spacings()), 0);
        assert_eq!(separation(&low, &just_inside, &spacings()), 340);
    }

    #[test]
    fn a_far_column_can_set_the_position() {
        // the middle column is empty, so the third must clear the first by itself
        let columns = vec![contact(0), vec![], contact(1)];
        let result = compact(&columns, &spacings(), 480, 5);
        assert_eq!(result.x[2] - result.x[0], 590);
    }

    #[test]
    fn widths_round_up_to_whole_sites() {
        assert_eq!(round_up(481, 480), 960);
        assert_eq!(round_up(480, 480), 480);
        assert_eq!(round_up(-3, 5), 0);
    }

    fn series(strip: usize) -> Vec<Item> {
        vec![Item::new(Kind::Shared, -125, 125, 580, 1330).in_strip(strip)]
    }

    // gate | shared | gate of one strip: the shared diffusion is as wide as poly.7's 250, so the
    // gates sit 250 + 500 apart, centre to centre 750
    #[test]
    fn series_gates_close_to_the_diffusion_extension() {
        let mut rules = spacings();
        rules.set(Kind::Poly, Kind::Shared, 0);
        rules.set(Kind::Shared, Kind::Diff, 300);
        let columns = vec![gate(0), series(0), gate(0)];
        let result = compact(&columns, &rules, 480, 5);
        assert_eq!(result.x[1] - result.x[0], 375);
        assert_eq!(result.x[2] - result.x[1], 375);
    }

    // shared diffusion of another strip keeps the diffusion spacing from a gate's channel
    #[test]
    fn shared_diffusion_of_another_strip_keeps_its_spacing() {
        let mut rules = spacings();
        rules.set(Kind::Poly, Kind::Shared, 0);
        rules.set(Kind::Shared, Kind::Diff, 300);
        assert_eq!(separation(&gate(0), &series(1), &rules), 250 + 300 + 125);
        assert_eq!(separation(&series(1), &gate(0), &rules), 125 + 300 + 250);
        assert_eq!(separation(&gate(0), &series(0), &rules), 250 + 125);
    }

    fn of(item: Item, net: &str, critical: bool) -> Item {
        Item { net: Some(net.to_string()), critical, ..item }
    }

    fn room() -> Spacings {
        let mut rules = spacings();
        rules.set(Kind::Poly, Kind::Shared, 0);
        rules.critical_contact = 205;
        rules.critical_shared = 150;
        rules
    }

    // a carry gate keeps its room from another net's diffusion contact on either side, 250 + 205
    // + 85, and a contact of its own net or of another critical net keeps licon.11 alone
    #[test]
    fn a_critical_gate_keeps_its_room_from_other_nets_contacts() {
        let gate = || vec![of(Item::new(Kind::Poly, -250, 250, 450, 3630), "CIN", true)];
        let contact = |net: &str, critical: bool| vec![of(Item::new(Kind::DiffContact, -85, 85, 690, 1200), net, critical)];
        assert_eq!(separation(&gate(), &contact("A", false), &room()), 540);
        assert_eq!(separation(&contact("A", false), &gate(), &room()), 540);
        assert_eq!(separation(&gate(), &contact("con", true), &room()), 390);
        assert_eq!(separation(&contact("CIN", true), &gate(), &room()), 390);
        let plain = || vec![of(Item::new(Kind::Poly, -250, 250, 450, 3630), "A", false)];
        assert_eq!(separation(&plain(), &contact("B", false), &room()), 390);
    }

    // series diffusion of a plain net beside a carry gate is widened by the room on that side only,
    // in either order; beside a plain gate, or of a critical net, it keeps poly.7's width
    #[test]
    fn series_diffusion_beside_a_critical_gate_is_widened() {
        let gate = |net: &str, critical: bool| vec![of(Item::new(Kind::Poly, -250, 250, 450, 3630), net, critical)];
        let shared = |net: &str, critical: bool| vec![of(Item::new(Kind::Shared, -125, 125, 580, 1330).in_strip(0), net, critical)];
        assert_eq!(separation(&gate("CIN", true), &shared("t2", false), &room()), 525);
        assert_eq!(separation(&shared("t2", false), &gate("CIN", true), &room()), 525);
        assert_eq!(separation(&gate("B", false), &shared("t2", false), &room()), 375);
        assert_eq!(separation(&shared("t2", false), &gate("B", false), &room()), 375);
        assert_eq!(separation(&gate("CIN", true), &shared("con", true), &room()), 375);
        let columns = vec![gate("B", false), shared("t2", false), gate("CIN", true)];
        let result = compact(&columns, &room(), 480, 5);
        assert_eq!(result.x[2] - result.x[0], 375 + 525);
    }

    // the room counts only where it is more than the rule
    #[test]
    fn the_larger_of_the_rule_and_the_room_is_kept() {
        let gate = vec![of(Item::new(Kind::Poly, -250, 250, 450, 3630), "CIN", true)];
        let contact = vec![of(Item::new(Kind::DiffContact, -85, 85, 690, 1200), "A", false)];
        let mut small = room();
        small.critical_contact = 50;
        assert_eq!(separation(&gate, &contact, &small), 390);
        assert_eq!(separation(&contact, &gate, &small), 390);
        small.critical_contact = 60;
        assert_eq!(separation(&gate, &contact, &small), 395);
        assert_eq!(separation(&contact, &gate, &small), 395);
    }

    // the room holds while the shapes are closer in y than its value, and not at exactly its value
    #[test]
    fn the_room_reaches_as_far_in_y_as_its_value() {
        let gate = vec![of(Item::new(Kind::Poly, -250, 250, 1000, 2000), "CIN", true)];
        let contact = |y0: i64| vec![of(Item::new(Kind::DiffContact, -85, 85, y0, y0 + 170), "A", false)];
        assert_eq!(separation(&gate, &contact(2205), &room()), 0);
        assert_eq!(separation(&gate, &contact(2200), &room()), 540);
    }

    // the first column sits at 85 + 85 = 170 and the second at 170 + 170 + 85 + 85 = 510; on the
    // track of pitch 480 at 240 the second moves to 720, and the width stays at two sites
    #[test]
    fn a_column_on_a_track_moves_right_to_it_and_stays_there() {
        let column = || vec![Item::new(Kind::Li1, -85, 85, 0, 1000)];
        let track = Track { pitch: 480, offset: 240 };
        let free = compact(&[column(), column()], &spacings(), 480, 5);
        // free, the 280 spare of two sites is shared out, 140 to the left
        assert_eq!((free.width, free.x.clone()), (960, vec![310, 650]));
        let on = compact_on(&[column(), column()], &spacings(), 480, 5, &BTreeSet::from([1]), track);
        // the 70 spare is less than a pitch, so nothing moves
        assert_eq!((on.width, on.x), (960, vec![170, 720]));
    }
}
