use std::path::{Path, PathBuf};

use lifta::geom::CellClass;
use lifta::logic;
use lifta::stick::{Stick, TokenKind};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn cell(name: &str) -> Stick {
    let path = root().join("cells").join(format!("{}.stick", name));
    Stick::load(&path).unwrap_or_else(|error| panic!("{}", error))
}

fn kinds(tokens: &[lifta::stick::Token]) -> Vec<String> {
    tokens
        .iter()
        .map(|token| match &token.kind {
            TokenKind::Diff(net) => net.clone(),
            TokenKind::Gate(net) => format!("[{}]", net),
            TokenKind::Tap(net) => format!("{{{}}}", net),
            TokenKind::Break => "|".into(),
            TokenKind::Empty => ".".into(),
        })
        .collect()
}

fn truth(stick: &Stick, output: &str) -> Vec<bool> {
    let expr = logic::parse(&stick.function[output]).unwrap();
    (0..1usize << stick.inputs.len())
        .map(|row| {
            let values = stick
                .inputs
                .iter()
                .enumerate()
                .map(|(bit, name)| (name.clone(), row >> bit & 1 == 1))
                .collect();
            expr.eval(&values)
        })
        .collect()
}

#[test]
fn stick_cell_inv_1() {
    let stick = cell("inv_1");
    assert_eq!(stick.name, "inv_1");
    assert_eq!(stick.class, CellClass::Core);
    assert_eq!(kinds(&stick.p), ["VPWR", "[A]", "Y"]);
    assert_eq!(kinds(&stick.n), ["VGND", "[A]", "Y"]);
    assert_eq!(truth(&stick, "Y"), [true, false]);
    assert_eq!((stick.size_p.default, stick.size_n.default), (1.0, 1.0));
}

#[test]
fn stick_cell_buf_2() {
    let stick = cell("buf_2");
    assert_eq!(stick.inputs, ["A"]);
    assert_eq!(stick.outputs, ["X"]);
    assert_eq!(
        kinds(&stick.p),
        ["n1", "[A]", "VPWR", "[n1]", "X", "[n1]", "VPWR"]
    );
    assert_eq!(
        kinds(&stick.n),
        ["n1", "[A]", "VGND", "[n1]", "X", "[n1]", "VGND"]
    );
    assert_eq!(truth(&stick, "X"), [false, true]);
    assert_eq!((stick.size_p.default, stick.size_n.default), (1.0, 1.0));
}

#[test]
fn stick_cell_tap_1() {
    let stick = cell("tap_1");
    assert_eq!(stick.class, CellClass::WellTap);
    assert!(stick.inputs.is_empty() && stick.outputs.is_empty() && stick.function.is_empty());
    assert_eq!(kinds(&stick.p), ["{VPWR}"]);
    assert_eq!(kinds(&stick.n), ["{VGND}"]);
}

#[test]
fn stick_cell_fills() {
    for (name, count) in [("fill_1", 1), ("fill_2", 2)] {
        let stick = cell(name);
        assert_eq!(stick.class, CellClass::Spacer);
        assert_eq!(stick.sites.map(|sites| sites.count), Some(count));
        assert!(stick.inputs.is_empty() && stick.outputs.is_empty() && stick.function.is_empty());
        assert_eq!(kinds(&stick.p), ["."]);
        assert_eq!(kinds(&stick.n), ["."]);
    }
}

#[test]
fn stick_garbled_row_token_is_refused() {
    let path = root().join("tests/cases/stick/garbled.stick");
    let message = Stick::load(&path).unwrap_err().to_string();
    let prefix = format!("{}:7:17: ", path.display());
    assert!(message.starts_with(&prefix), "{}", message);
    assert!(message.contains("unknown token `[B`"), "{}", message);
}

#[test]
fn stick_missing_file_is_refused() {
    let path = Path::new("tests/cases/stick/nothing_here.stick");
    let message = Stick::load(path).unwrap_err().to_string();
    assert!(
        message.starts_with("tests/cases/stick/nothing_here.stick: "),
        "{}",
        message
    );
}
