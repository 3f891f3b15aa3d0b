use std::collections::BTreeMap;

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

/// Where a block's router reaches a pin: the met1_y tracks of the template, which fall on every row
/// alike, and the met2 tracks, which fall on every site alike; and the rule values of the via stack
/// it drops, an mcon with its met1 pad and a via1 with its met1.
#[derive(Clone, Debug)]
pub struct Rule {
    pub rows: Track,
    pub columns: Track,
    pub mcon: i64,
    pub enclosure: i64,
    pub end: i64,
    pub cut: i64,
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

/// The grid on which an mcon slides along the li1 while its path is searched.
const STEP: i64 = 5;

impl Rule {
    pub fn read(template: &Template, rules: &RuleTable) -> Rule {
        Rule {
            rows: template.track("met1_y"),
            columns: template.track("met2"),
            mcon: rules.value("mcon_width"),
            enclosure: rules.value("met1_mcon_enclosure"),
            end: rules.value("met1_mcon_end"),
            cut: rules.value_at("via1_cut", 1),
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

    /// The met1 from an mcon at (x, y) along its met1_y track to a via1 at (column, y): the mcon's
    /// pad (mcon.1 grown by met1.5 along the track and met1.4 across it), a strap as high as that pad,
    /// and the via1's met1 (via.1a grown by via.4a, and by via.5a along `run`).
    pub fn path(&self, x: i64, column: i64, y: i64, run: Run) -> [Rect; 3] {
        let high = self.mcon + 2 * self.enclosure;
        let long = self.via1 + 2 * self.via1_end;
        let via = match run {
            Run::Horizontal => Rect::centred(column, y, long, self.via1),
            Run::Vertical => Rect::centred(column, y, self.via1, long),
        };
        [
            Rect::centred(x, y, self.mcon + 2 * self.end, high),
            Rect::new(x.min(column), y - high / 2, x.max(column), y - high / 2 + high),
            via,
        ]
    }
}

/// Track positions from `low` to `high`, both included.
fn tracks_within(track: Track, low: i64, high: i64) -> impl Iterator<Item = i64> {
    let first = (low - track.offset).div_euclid(track.pitch);
    let last = (high - track.offset).div_euclid(track.pitch);
    (first..=last)
        .map(move |index| track.offset + index * track.pitch)
        .filter(move |position| (low..=high).contains(position))
}

/// The access points of a pin, each a place (met2 track, met1_y track) where a block's router can
/// drop a via1 and reach the pin through met1 alone, with the met1 that such paths may take.
///
/// From the li1: an mcon centred on a met1_y track fits inside one of the pin's li1 rectangles, and
/// a strap runs along the track to a met2 track at most half a met2 pitch away, where the via1's
/// met1 lies in either direction. The mcon slides along the li1 as far as its path stays clear.
/// From the pin's own met1, which the LEF gives to the pin: the via1 cut (via.1a) lies inside one
/// of its rectangles. Every piece keeps met1.2 to the met1 of other nets and half of met1.2 to the
/// cell's sides.
pub fn points(layout: &CellLayout, pin: &Pin, rule: &Rule) -> BTreeMap<(i64, i64), Vec<Rect>> {
    let mut others: Vec<Rect> = Vec::new();
    let mut own: Vec<Rect> = Vec::new();
    for shape in layout.shapes_on(Layer::Met1) {
        if shape.net.as_deref() == Some(pin.name.as_str()) {
            own.push(shape.rect);
        } else {
            others.push(shape.rect);
        }
    }
    let margin = rule.spacing / 2;
    let clear = |path: &[Rect]| {
        path.iter().all(|piece| {
            piece.x0 >= margin
                && piece.x1 <= layout.width - margin
                && others.iter().all(|other| piece.gap_squared(other) >= rule.spacing * rule.spacing)
        })
    };
    let half = rule.mcon / 2;
    let reach = rule.columns.pitch / 2;

    let mut found: BTreeMap<(i64, i64), Vec<Rect>> = BTreeMap::new();
    for (_, li) in pin.shapes.iter().filter(|(layer, _)| *layer == Layer::Li1) {
        let (low, high) = (li.x0 + half, li.x1 - rule.mcon + half);
        if low > high || li.height() < rule.mcon {
            continue;
        }
        for y in tracks_within(rule.rows, li.y0 + half, li.y1 - rule.mcon + half) {
            for column in tracks_within(rule.columns, low - reach, high + reach) {
                let start = column.clamp(low, high);
                for run in [Run::Horizontal, Run::Vertical] {
                    if !clear(&rule.path(start, column, y, run)) {
                        continue;
                    }
                    let window = found.entry((column, y)).or_default();
                    window.extend(rule.path(start, column, y, run));
                    for step in [-STEP, STEP] {
                        let mut x = start;
                        while (low..=high).contains(&(x + step))
                            && (x + step - column).abs() <= reach
                            && clear(&rule.path(x + step, column, y, run))
                        {
                            x += step;
                        }
                        if x != start {
                            window.extend(rule.path(x, column, y, run));
                        }
                    }
                    break;
                }
            }
        }
    }
    let cut = rule.cut;
    for metal in &own {
        let (half_cut, rest) = (cut / 2, cut - cut / 2);
        for y in tracks_within(rule.rows, metal.y0 + half_cut, metal.y1 - rest) {
            for column in tracks_within(rule.columns, metal.x0 + half_cut, metal.x1 - rest) {
                for run in [Run::Horizontal, Run::Vertical] {
                    let via = rule.path(column, column, y, run)[2];
                    if clear(&[via]) {
                        found.entry((column, y)).or_default().push(via);
                        break;
                    }
                }
            }
        }
    }
    found
}

/// Met1 obstructions over each signal pin's li1 outside its access points, so that a block's
/// router lands on the li1 only where a via1 can follow: each li1 rectangle less the met1 of the
/// access points' paths grown by met1.2, and less the met1 of every signal pin's net, which is part
/// of that pin.
pub fn blockage(layout: &CellLayout, rule: &Rule) -> Vec<Rect> {
    let signals: Vec<&Pin> = layout.pins.iter().filter(|pin| pin.usage == PinUse::Signal).collect();
    // the met1 of every signal pin's net is part of that pin, and no obstruction may cover it
    let ports: Vec<Rect> = layout
        .shapes_on(Layer::Met1)
        .filter(|shape| signals.iter().any(|pin| shape.net.as_deref() == Some(pin.name.as_str())))
        .map(|shape| shape.rect)
        .collect();
    let mut pieces = Vec::new();
    for pin in signals {
        let mut windows: Vec<Rect> = points(layout, pin, rule)
            .into_values()
            .flatten()
            .map(|rect| rect.grow(rule.spacing))
            .collect();
        windows.extend(ports.iter().copied());
        for (_, li) in pin.shapes.iter().filter(|(layer, _)| *layer == Layer::Li1) {
            let mut left = vec![*li];
            for window in &windows {
                left = left.iter().flat_map(|piece| piece.minus(window)).collect();
            }
            pieces.extend(left);
        }
    }
    pieces.sort();
    pieces.dedup();
    pieces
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

    // the hv template's tracks and the values of the kit's rules
    fn rule() -> Rule {
        Rule {
            rows: Track { pitch: 370, offset: 185 },
            columns: Track { pitch: 480, offset: 240 },
            mcon: 170,
            enclosure: 30,
            end: 60,
            cut: 150,
            via1: 260,
            via1_end: 30,
            spacing: 140,
        }
    }

    fn cell_of(width: i64, li: Rect, met1: &[(&str, Rect)]) -> CellLayout {
        let mut shapes = vec![Shape { layer: Layer::Li1, rect: li, net: Some("A".to_string()) }];
        for (net, rect) in met1 {
            shapes.push(Shape { layer: Layer::Met1, rect: *rect, net: Some(net.to_string()) });
        }
        CellLayout {
            name: "lifta_hv__test".to_string(),
            source: "test".to_string(),
            class: CellClass::Core,
            site: "lifta_hv".to_string(),
            width,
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

    fn cell(li: Rect, met1: &[(&str, Rect)]) -> CellLayout {
        cell_of(1440, li, met1)
    }

    // pin A on li1 at x 415 to 585, over the met1_y tracks at y 1295, 1665 and 2035; the mcon sits
    // at x 500 and a strap reaches the met2 track at x 720, where the via1's met1 spans x 560 to 880
    // lying along the track or x 590 to 850 and y 160 either side standing across it
    const PIN: Rect = Rect { x0: 415, y0: 1210, x1: 585, y1: 2120 };

    fn points_of(layout: &CellLayout) -> usize {
        count(layout, &rule())[0].points
    }

    fn sites(layout: &CellLayout) -> Vec<(i64, i64)> {
        points(layout, &layout.pins[0], &rule()).into_keys().collect()
    }

    #[test]
    fn a_pin_with_two_points_passes_and_one_with_one_fails() {
        assert_eq!(sites(&cell(PIN, &[])), vec![(720, 1295), (720, 1665), (720, 2035)]);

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

    // B stands beside the via1 at the track 2035: the via1 standing across the track ends at x 850
    #[test]
    fn met1_at_the_spacing_leaves_the_point_and_closer_takes_it() {
        assert_eq!(points_of(&cell(PIN, &[("B", Rect::new(990, 1900, 1200, 2200))])), 3);
        assert_eq!(points_of(&cell(PIN, &[("B", Rect::new(985, 1900, 1200, 2200))])), 2);
        // across a corner the gap is measured straight: the via1 lying along the track ends at
        // 880, 2165, and 84 and 112 make 140
        assert_eq!(points_of(&cell(PIN, &[("B", Rect::new(964, 2277, 1200, 2400))])), 3);
        assert_eq!(points_of(&cell(PIN, &[("B", Rect::new(963, 2276, 1200, 2400))])), 2);
    }

    #[test]
    fn the_via1_lies_either_way_on_its_track() {
        // met1 above and below the track at 1295 leaves room for the via1 lying along it only
        let rows = [("B", Rect::new(600, 1565, 1000, 1705)), ("C", Rect::new(600, 885, 1000, 1025))];
        assert!(sites(&cell(PIN, &rows)).contains(&(720, 1295)));
        // met1 beside the via1 leaves room for it standing across the track only
        let layout = cell(PIN, &[("C", Rect::new(1000, 1100, 1100, 1500))]);
        let window = &points(&layout, &layout.pins[0], &rule())[&(720, 1295)];
        assert!(window.contains(&Rect::new(590, 1135, 850, 1455)), "{window:?}");
    }

    #[test]
    fn an_mcon_must_fit_inside_the_li1() {
        assert_eq!(points_of(&cell(Rect::new(415, 1210, 585, 2120), &[])), 3);
        assert_eq!(points_of(&cell(Rect::new(415, 1215, 585, 2120), &[])), 2);
        assert_eq!(points_of(&cell(Rect::new(420, 1210, 590, 2120), &[])), 3);
        assert_eq!(points_of(&cell(Rect::new(420, 1210, 589, 2120), &[])), 0);
    }

    // the mcon's met1 pad at x 1340 ends at 1485, which must keep 70 from the cell's side
    #[test]
    fn the_path_keeps_half_the_spacing_to_the_side() {
        let near = Rect::new(1255, 1210, 1425, 2120);
        assert_eq!(points_of(&cell_of(1555, near, &[])), 3);
        assert_eq!(points_of(&cell_of(1550, near, &[])), 0);
    }

    #[test]
    fn the_pins_own_met1_blocks_nothing_and_takes_vias() {
        // a wire too narrow for the via1's cut adds no point
        assert_eq!(points_of(&cell(PIN, &[("A", Rect::new(0, 1595, 1440, 1735))])), 3);
        // a wide one takes a via1 on each met2 track where the cut fits inside it
        let wide = cell(PIN, &[("A", Rect::new(100, 1540, 1340, 1790))]);
        assert_eq!(sites(&wide), vec![(240, 1665), (720, 1295), (720, 1665), (720, 2035), (1200, 1665)]);
        let short = cell(PIN, &[("A", Rect::new(100, 1540, 1274, 1790))]);
        assert!(!sites(&short).contains(&(1200, 1665)));
    }

    // a strip along the track at 1665, from x 300 to 1500, reaches the met2 tracks at 240, 720 and 1200
    #[test]
    fn a_strip_reaches_the_met2_tracks_within_half_a_pitch() {
        let strip = Rect::new(300, 1580, 1500, 1750);
        assert_eq!(sites(&cell_of(1920, strip, &[])), vec![(240, 1665), (720, 1665), (1200, 1665)]);
    }

    // B cuts the strip at x 820 to 960, so that only the track at 240 keeps a via1; the mcon slides
    // from 385 to 480, half a pitch, and its pad then ends at 625
    #[test]
    fn the_blockage_covers_the_li1_that_no_via1_can_follow() {
        let strip = Rect::new(300, 1580, 1500, 1750);
        let layout = cell_of(1920, strip, &[("B", Rect::new(820, 1000, 960, 2400))]);
        assert_eq!(sites(&layout), vec![(240, 1665)]);
        let blockage = blockage(&layout, &rule());
        assert!(blockage.iter().any(|piece| piece.contains(&Rect::new(765, 1580, 1500, 1750))), "{blockage:?}");
        let window = Rect::new(80, 1535, 625, 1795).grow(140);
        assert!(blockage.iter().all(|piece| !piece.overlaps(&window)), "{blockage:?}");
        let area: i64 = blockage.iter().map(Rect::area).sum();
        assert_eq!(area, (1500 - 765) * 170);
    }

    #[test]
    fn the_blockage_leaves_the_met1_of_a_signal_pin() {
        let strip = Rect::new(300, 1580, 1500, 1750);
        let own = Rect::new(1000, 1595, 1300, 1735);
        let layout = cell_of(1920, strip, &[("B", Rect::new(820, 1000, 960, 2400)), ("A", own)]);
        assert!(blockage(&layout, &rule()).iter().all(|piece| !piece.overlaps(&own)));
    }

    #[test]
    fn a_pin_without_li1_has_no_point() {
        let mut layout = cell(PIN, &[]);
        layout.pins[0].shapes = vec![(Layer::Met1, PIN)];
        assert_eq!(points_of(&layout), 0);
    }
}
