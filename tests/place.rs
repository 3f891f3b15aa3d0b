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
