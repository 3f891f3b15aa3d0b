use std::collections::BTreeSet;

use crate::geom::{CellLayout, Layer, Pin, PinUse, Rect};
use crate::rules::RuleTable;
use crate::template::{Template, Track};

/// Access points that every signal pin must keep.
pub const LEAST: usize = 2;

/// The direction a met1 track runs in: along x for the met1_y tracks, along y for the met1_x ones.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Run {
    Horizontal,
    Vertical,
}

/// The template's met1 tracks and the rule values of the via stack that a router drops on a pin:
/// an mcon with its met1 pad, and the met1 of a via1 above it.
#[derive(Clone, Debug)]
pub struct Rule {
    pub horizontal: Track,
    pub vertical: Track,
    pub mcon: i64,
    pub enclosure: i64,
    pub end: i64,
    pub via1: i64,
    pub via1_end: i64,
    pub spacing: i64,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PinAccess {
    pub pin: String,
    pub points: usize,
}

impl PinAccess {
    /// The count in words (`1 access point`, `3 access points`).
    pub fn points_text(&self) -> String {
        format!("{} access point{}", self.points, if self.points == 1 { "" } else { "s" })
    }
}

impl Rule {
    pub fn read(template: &Template, rules: &RuleTable) -> Rule {
        Rule {
            horizontal: template.track("met1_y"),
            vertical: template.track("met1_x"),
            mcon: rules.value("mcon_width"),
            enclosure: rules.value("met1_mcon_enclosure"),
            end: rules.value("met1_mcon_end"),
            via1: rules.value("via1_met1"),
            via1_end: rules.value("met1_via1_end"),
            spacing: rules.value("met1_spacing"),
        }
    }

    /// The met1 of the via stack at (x, y), long along its track: the larger of the mcon's pad and
    /// the via1's met1 in each direction, because a block router that starts on met2 stacks both.
    pub fn pad(&self, run: Run, x: i64, y: i64) -> Rect {
        let along = (self.mcon + 2 * self.end).max(self.via1 + 2 * self.via1_end);
        let across = (self.mcon + 2 * self.enclosure).max(self.via1);
        match run {
            Run::Horizontal => Rect::centred(x, y, along, across),
            Run::Vertical => Rect::centred(x, y, across, along),
        }
    }
}

/// Track indices from `low` to `high`, both included.
fn tracks_within(track: Track, low: i64, high: i64) -> impl Iterator<Item = i64> {
    let first = (low - track.offset).div_euclid(track.pitch);
    let last = (high - track.offset).div_euclid(track.pitch);
    (first..=last).filter(move |index| (low..=high).contains(&(track.offset + index * track.pitch)))
}

/// The tracks at which a pin can be reached: each crosses one of the pin's li1 rectangles so that an
/// mcon centred on that rectangle fits inside it, and the mcon's met1 pad keeps the met1 spacing to
/// every met1 shape of another net.
pub fn points(layout: &CellLayout, pin: &Pin, rule: &Rule) -> BTreeSet<(Run, i64)> {
    let others: Vec<Rect> = layout
        .shapes_on(Layer::Met1)
        .filter(|shape| shape.net.as_deref() != Some(pin.name.as_str()))
        .map(|shape| shape.rect)
        .collect();
    let clear = |pad: &Rect| others.iter().all(|other| pad.gap_squared(other) >= rule.spacing * rule.spacing);
    let half = rule.mcon / 2;

    let mut found = BTreeSet::new();
    for (_, li) in pin.shapes.iter().filter(|(layer, _)| *layer == Layer::Li1) {
        let (x, y) = li.centre();
        for index in tracks_within(rule.horizontal, li.y0 + half, li.y1 - half) {
            let track = rule.horizontal.offset + index * rule.horizontal.pitch;
            let mcon = Rect::centred(x, track, rule.mcon, rule.mcon);
            if li.contains(&mcon) && clear(&rule.pad(Run::Horizontal, x, track)) {
                found.insert((Run::Horizontal, index));
            }
        }
        for index in tracks_within(rule.vertical, li.x0 + half, li.x1 - half) {
            let track = rule.vertical.offset + index * rule.vertical.pitch;
            let mcon = Rect::centred(track, y, rule.mcon, rule.mcon);
            if li.contains(&mcon) && clear(&rule.pad(Run::Vertical, track, y)) {
                found.insert((Run::Vertical, index));
            }
        }
    }
    found
}

/// The access-point count of every signal pin, in the cell's pin order.
pub fn count(layout: &CellLayout, rule: &Rule) -> Vec<PinAccess> {
    layout
        .pins
        .iter()
        .filter(|pin| pin.usage == PinUse::Signal)
        .map(|pin| PinAccess {
            pin: pin.name.clone(),
            points: points(layout, pin, rule).len(),
        })
        .collect()
}

/// Pins with fewer access points than the rule asks for.
pub fn short(access: &[PinAccess]) -> Vec<&PinAccess> {
    access.iter().filter(|pin| pin.points < LEAST).collect()
}

/// The report's line for each pin of a cell, and a failure for each pin below the rule.
pub fn report(cell: &str, access: &[PinAccess]) -> (Vec<String>, Vec<String>) {
    let mut lines = Vec::new();
    let mut failures = Vec::new();
    for pin in access {
        let short = pin.points < LEAST;
        let below = if short { format!(", below {LEAST}") } else { String::new() };
        lines.push(format!("    {:<22}{}{below}", format!("pin {}", pin.pin), pin.points_text()));
        if short {
            failures.push(format!("{cell}: pin {} has {}, fewer than the {LEAST} of the pin rule", pin.pin, pin.points_text()));
        }
    }
    (lines, failures)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::{CellClass, Direction, Shape};

    fn rule() -> Rule {
        let track = Track { pitch: 370, offset: 185 };
        Rule {
            horizontal: track,
            vertical: track,
            mcon: 170,
            enclosure: 30,
            end: 60,
            via1: 0,
            via1_end: 0,
            spacing: 140,
        }
    }

    // pin A on li1 at x 415 to 585, over the tracks at y 1295, 1665 and 2035
    fn cell(li: Rect, met1: &[(&str, Rect)]) -> CellLayout {
        let mut shapes = vec![Shape { layer: Layer::Li1, rect: li, net: Some("A".to_string()) }];
        for (net, rect) in met1 {
            shapes.push(Shape { layer: Layer::Met1, rect: *rect, net: Some(net.to_string()) });
        }
        CellLayout {
            name: "lifta_hv__test".to_string(),
            source: "test".to_string(),
            class: CellClass::Core,
            site: "lifta_hv".to_string(),
            width: 1440,
            height: 4070,
            shapes,
            pins: vec![Pin {
                name: "A".to_string(),
                direction: Direction::Input,
                usage: PinUse::Signal,
                shapes: vec![(Layer::Li1, li)],
                label: None,
            }],
            devices: Vec::new(),
            ports: vec!["A".to_string()],
        }
    }

    const PIN: Rect = Rect { x0: 415, y0: 1210, x1: 585, y1: 2120 };

    fn points_of(layout: &CellLayout) -> usize {
        count(layout, &rule())[0].points
    }

    #[test]
    fn a_pin_with_two_points_passes_and_one_with_one_fails() {
        assert_eq!(points_of(&cell(PIN, &[])), 3);

        let two = cell(PIN, &[("B", Rect::new(0, 1595, 1440, 1735))]);
        let access = count(&two, &rule());
        assert_eq!(access, vec![PinAccess { pin: "A".to_string(), points: 2 }]);
        assert!(short(&access).is_empty());

        let one = cell(PIN, &[("B", Rect::new(0, 1595, 1440, 1735)), ("C", Rect::new(0, 1225, 1440, 1365))]);
        let access = count(&one, &rule());
        assert_eq!(access[0].points, 1);
        assert_eq!(short(&access), vec![&access[0]]);
        assert_eq!(access[0].points_text(), "1 access point");
    }

    #[test]
    fn the_report_fails_a_pin_below_two_only() {
        let access = [PinAccess { pin: "A".to_string(), points: 1 }, PinAccess { pin: "Y".to_string(), points: 2 }];
        let (lines, failures) = report("lifta_hv__test", &access);
        assert_eq!(lines, vec!["    pin A                 1 access point, below 2", "    pin Y                 2 access points"]);
        assert_eq!(failures, vec!["lifta_hv__test: pin A has 1 access point, fewer than the 2 of the pin rule"]);
    }

    #[test]
    fn the_pins_own_met1_takes_no_point() {
        assert_eq!(points_of(&cell(PIN, &[("A", Rect::new(0, 1595, 1440, 1735))])), 3);
    }

    // the pad over the track at 2035 reaches x 645 and y 2150
    #[test]
    fn the_via1_above_the_mcon_widens_the_pad() {
        let stacked = Rule { via1: 260, via1_end: 30, ..rule() };
        assert_eq!(stacked.pad(Run::Horizontal, 500, 2035), Rect::new(340, 1905, 660, 2165));
        // B clears the mcon's pad by the spacing but not the via1's met1, which reaches x 660
        let near = cell(PIN, &[("B", Rect::new(785, 1900, 925, 2200))]);
        assert_eq!(count(&near, &stacked)[0].points, 2);
        let clear = cell(PIN, &[("B", Rect::new(800, 1900, 925, 2200))]);
        assert_eq!(count(&clear, &stacked)[0].points, 3);
    }

    #[test]
    fn met1_at_the_spacing_leaves_the_point_and_closer_takes_it() {
        assert_eq!(points_of(&cell(PIN, &[("B", Rect::new(785, 1900, 925, 2200))])), 3);
        assert_eq!(points_of(&cell(PIN, &[("B", Rect::new(780, 1900, 925, 2200))])), 2);
        // across a corner the gap is measured straight
        assert_eq!(points_of(&cell(PIN, &[("B", Rect::new(745, 2250, 900, 2400))])), 3);
        assert_eq!(points_of(&cell(PIN, &[("B", Rect::new(740, 2250, 900, 2400))])), 2);
    }

    #[test]
    fn an_mcon_must_fit_inside_the_li1() {
        assert_eq!(points_of(&cell(Rect::new(415, 1215, 585, 2120), &[])), 2);
        assert_eq!(points_of(&cell(Rect::new(420, 1210, 585, 2120), &[])), 0);
    }

    // a strip along the track at 1665 is crossed by the met1_x tracks at 555, 925 and 1295
    #[test]
    fn met1_x_tracks_cross_a_horizontal_strip() {
        let strip = Rect::new(300, 1580, 1500, 1750);
        let layout = cell(strip, &[]);
        let found: Vec<(Run, i64)> = points(&layout, &layout.pins[0], &rule()).into_iter().collect();
        assert_eq!(found, vec![(Run::Horizontal, 4), (Run::Vertical, 1), (Run::Vertical, 2), (Run::Vertical, 3)]);
        // the pads on the met1_x tracks reach y 1810 and the one on the met1_y track 1780, so met1
        // from 1925 up takes only the met1_x points
        let above = cell(strip, &[("B", Rect::new(0, 1925, 2000, 2065))]);
        assert_eq!(points_of(&above), 1);
    }

    #[test]
    fn a_pin_without_li1_has_no_point() {
        let mut layout = cell(PIN, &[]);
        layout.pins[0].shapes = vec![(Layer::Met1, PIN)];
        assert_eq!(points_of(&layout), 0);
    }
}
