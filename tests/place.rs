use std::path::PathBuf;

use lifta::geom::Layer;
use lifta::place::{self, Row};
use lifta::rules::RuleTable;
use lifta::size;
use lifta::stick::Stick;
use lifta::template::Template;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// diffusion contacts of one column, as (bottom, top) of each licon, in the given row
fn contacts(placement: &place::Placement, column: usize, row: Row) -> Vec<(i64, i64)> {
    let values = &placement.values;
    let middle = values.gate_contact;
    placement.columns[column]
        .parts
        .iter()
        .filter(|part| part.layer == Layer::Licon && part.rect.y1 - part.rect.y0 == values.licon)
        .filter(|part| part.kind == Some(lifta::compact::Kind::DiffContact))
        .map(|part| (part.rect.y0, part.rect.y1))
        .filter(|(bottom, _)| (row == Row::P) == (*bottom > middle))
        .collect()
}

#[test]
fn contacts_beside_a_critical_gate_are_single_and_supplies_sit_at_their_rail() {
    assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the kit for this test");
    let template = Template::load(&root().join("templates/hv.toml")).unwrap();
    let rules = RuleTable::for_template(&template).unwrap();
    let stick = Stick::load(&root().join("tests/cases/place/beside_critical.stick")).unwrap();
    let sized = size::size(&stick, &template, &rules).unwrap();
    let placement = place::place(&stick, &sized, &template, &rules).unwrap();

    // VPWR and Y beside CIN: one contact each, VPWR's the one nearest its rail
    let vpwr = contacts(&placement, 0, Row::P);
    assert_eq!(vpwr.len(), 1, "{vpwr:?}");
    let full_p = contacts(&placement, 4, Row::P);
    assert_eq!(vpwr[0], *full_p.last().unwrap());
    assert_eq!(contacts(&placement, 0, Row::N).len(), 1);

    // VGND beside CIN: one contact, the lowest
    let vgnd = contacts(&placement, 2, Row::N);
    let full_n = contacts(&placement, 4, Row::N);
    assert_eq!(vgnd.len(), 1, "{vgnd:?}");
    assert_eq!(vgnd[0], full_n[0]);

    // Y beside A only keeps every contact that fits
    let values = &placement.values;
    let fits = |row: Row, unit: i64| place::contact_stack(place::diffusion_span(row, unit, values), values).len();
    assert_eq!(full_p.len(), fits(Row::P, template.devices.unit_p));
    assert_eq!(full_n.len(), fits(Row::N, template.devices.unit_n));
    assert!(full_p.len() > 1 && full_n.len() > 1);
}

fn poly(placement: &place::Placement, column: usize) -> Vec<lifta::geom::Rect> {
    placement.columns[column].parts.iter().filter(|part| part.layer == Layer::Poly).map(|part| part.rect).collect()
}

// nor_beside placed with its n row raised by `raise` nm, so that the gap between CIN's endcaps
// shrinks. Sizing, which holds the n row to hvdifftap.18, sees the template's own rows.
fn nor_beside(raise: i64) -> (place::Placement, Template, RuleTable) {
    assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the kit for this test");
    let mut template = Template::load(&root().join("templates/hv.toml")).unwrap();
    let rules = RuleTable::for_template(&template).unwrap();
    let stick = Stick::load(&root().join("tests/cases/place/beside_critical.stick")).unwrap();
    let sized = size::size(&stick, &template, &rules).unwrap();
    template.rows.n_bottom += raise;
    template.rows.n_top += raise;
    let placement = place::place(&stick, &sized, &template, &rules).unwrap();
    (placement, template, rules)
}

#[test]
fn a_critical_gate_is_necked_between_its_endcaps() {
    let (placement, template, rules) = nor_beside(0);
    let values = &placement.values;
    let endcap = rules.value("poly_endcap");
    let neck = values.licon + 2 * rules.value("poly_pc_enclosure");
    let cin = poly(&placement, 1);
    assert_eq!(cin.len(), 3, "{cin:?}");
    assert_eq!(cin[1].x1 - cin[1].x0, neck);
    assert_eq!(cin[1].y0, template.rows.n_bottom + template.devices.unit_n + endcap);
    assert_eq!(cin[1].y1, template.rows.p_top - template.devices.unit_p - endcap);
    assert!(cin[0].x1 - cin[0].x0 == values.length && cin[2].x1 - cin[2].x0 == values.length);
    assert!(cin[1].y0 < values.gate_contact - values.licon / 2 && cin[1].y1 > values.gate_contact + values.licon / 2);

    // A is not critical and keeps its full poly
    let a = poly(&placement, 3);
    assert_eq!(a.len(), 1, "{a:?}");
    assert_eq!(a[0].x1 - a[0].x0, values.length);
}

// the notch between the endcaps must be at least poly.2 long: 5 nm short of it the poly stays whole
#[test]
fn a_neck_shorter_than_the_poly_spacing_is_not_drawn() {
    let (placement, _, rules) = nor_beside(0);
    let cin = poly(&placement, 1);
    let room = cin[1].y1 - cin[1].y0 - rules.value("poly_spacing");
    assert!(room > 0);
    let (placement, _, _) = nor_beside(room);
    let cin = poly(&placement, 1);
    assert_eq!(cin.len(), 3, "{cin:?}");
    assert_eq!(cin[1].y1 - cin[1].y0, rules.value("poly_spacing"));
    let (placement, _, _) = nor_beside(room + 5);
    assert_eq!(poly(&placement, 1).len(), 1);
}

#[test]
fn the_template_can_leave_the_neck_out() {
    assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the kit for this test");
    let mut template = Template::load(&root().join("templates/hv.toml")).unwrap();
    template.critical.neck = false;
    let rules = RuleTable::for_template(&template).unwrap();
    let stick = Stick::load(&root().join("tests/cases/place/beside_critical.stick")).unwrap();
    let sized = size::size(&stick, &template, &rules).unwrap();
    let placement = place::place(&stick, &sized, &template, &rules).unwrap();
    assert_eq!(poly(&placement, 1).len(), 1);
}

// with a contact room of 0.15 um, the built cell keeps licon.11 and the room between CIN's poly and
// VGND's contact beside it, and licon.11 alone on the side of A, which is not critical
#[test]
fn a_built_cell_keeps_the_room_beside_its_critical_gate_only() {
    assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the kit for this test");
    let mut template = Template::load(&root().join("templates/hv.toml")).unwrap();
    template.critical.contact_room = 150;
    let rules = RuleTable::for_template(&template).unwrap();
    let critical = lifta::build::critical_costs(&template, &rules, &lifta::build::load_caps(&template).unwrap());
    let stick = Stick::load(&root().join("tests/cases/place/beside_critical.stick")).unwrap();
    let layout = lifta::build::build_cell(&stick, &template, &rules, &critical).unwrap().layout.unwrap();
    let shapes = |layer: Layer, net: &str| -> Vec<lifta::geom::Rect> {
        layout.shapes.iter().filter(|shape| shape.layer == layer && shape.net.as_deref() == Some(net)).map(|shape| shape.rect).collect()
    };
    let middle = template.rows.gate_contact;
    let vgnd: Vec<_> = shapes(Layer::Licon, "VGND").into_iter().filter(|rect| rect.y1 < middle && rect.y0 > 0).collect();
    assert_eq!(vgnd.len(), 1, "{vgnd:?}");
    let cin = shapes(Layer::Poly, "CIN").iter().map(|rect| rect.x1).max().unwrap();
    let a = shapes(Layer::Poly, "A").iter().map(|rect| rect.x0).min().unwrap();
    let rule = rules.value("licon_gate_spacing");
    assert!(vgnd[0].x0 - cin >= rule + template.critical.contact_room, "{} from CIN", vgnd[0].x0 - cin);
    assert!(a - vgnd[0].x1 < rule + template.critical.contact_room, "{} from A", a - vgnd[0].x1);
    assert!(a - vgnd[0].x1 >= rule);
}

// a neck only where it is narrower than the gate: a gate of exactly the neck's width stays whole
#[test]
fn a_gate_no_wider_than_the_neck_is_not_necked() {
    assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the kit for this test");
    let mut template = Template::load(&root().join("templates/hv.toml")).unwrap();
    let rules = RuleTable::for_template(&template).unwrap();
    let stick = Stick::load(&root().join("tests/cases/place/beside_critical.stick")).unwrap();
    let sized = size::size(&stick, &template, &rules).unwrap();
    let neck = rules.value("licon_width") + 2 * rules.value("poly_pc_enclosure");
    template.devices.length = neck;
    assert_eq!(poly(&place::place(&stick, &sized, &template, &rules).unwrap(), 1).len(), 1);
    template.devices.length = neck + 10;
    let cin = poly(&place::place(&stick, &sized, &template, &rules).unwrap(), 1);
    assert_eq!(cin.len(), 3, "{cin:?}");
    assert_eq!(cin[1].x1 - cin[1].x0, neck);
}

#[test]
fn a_gate_on_a_supply_reaches_its_rail_on_li1() {
    assert!(std::env::var_os("PDK_ROOT").is_some(), "PDK_ROOT must name the kit for this test");
    let template = Template::load(&root().join("templates/hv.toml")).unwrap();
    let rules = RuleTable::for_template(&template).unwrap();
    let stick = Stick::load(&root().join("tests/cases/place/supply_gates.stick")).unwrap();
    let sized = size::size(&stick, &template, &rules).unwrap();
    let placement = place::place(&stick, &sized, &template, &rules).unwrap();
    let values = &placement.values;
    let li1 = |column: usize, net: &str| -> Vec<lifta::geom::Rect> {
        placement.columns[column]
            .parts
            .iter()
            .filter(|part| part.layer == Layer::Li1 && part.net.as_deref() == Some(net))
            .map(|part| part.rect)
            .collect()
    };

    // the pad of the VGND gate runs down to y 0, and that of the VPWR gate up to the row's top
    let low = li1(1, "VGND");
    assert_eq!(low.len(), 1, "{low:?}");
    assert_eq!(low[0].y0, 0);
    assert!(low[0].y1 > values.gate_contact);
    let high = li1(3, "VPWR");
    assert_eq!(high.len(), 1, "{high:?}");
    assert_eq!(high[0].y1, values.height);
    assert!(high[0].y0 < values.gate_contact);

    // a signal gate keeps its pad at the gate contact
    let plain = Stick::load(&root().join("tests/cases/place/beside_critical.stick")).unwrap();
    let sized = size::size(&plain, &template, &rules).unwrap();
    let placement = place::place(&plain, &sized, &template, &rules).unwrap();
    for column in &placement.columns {
        for part in column.parts.iter().filter(|part| part.layer == Layer::Li1 && part.kind == Some(lifta::compact::Kind::Li1)) {
            if part.rect.y0 < values.gate_contact && part.rect.y1 > values.gate_contact {
                assert!(part.rect.y0 > 0 && part.rect.y1 < values.height, "{part:?}");
            }
        }
    }
}
