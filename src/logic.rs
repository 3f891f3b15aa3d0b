use std::collections::{BTreeMap, BTreeSet};

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

#[derive(Clone, Debug, PartialEq, Eq)]
enum Symbol {
    Name(String),
    Const(bool),
    Not,
    And,
    Xor,
    Or,
    Open,
    Close,
}

impl Symbol {
    fn describe(&self) -> String {
        match self {
            Symbol::Name(name) => format!("name `{}`", name),
            Symbol::Const(value) => format!("constant `{}`", u8::from(*value)),
            Symbol::Not => "`!`".into(),
            Symbol::And => "`&`".into(),
            Symbol::Xor => "`^`".into(),
            Symbol::Or => "`|`".into(),
            Symbol::Open => "`(`".into(),
            Symbol::Close => "`)`".into(),
        }
    }
}

fn is_name_start(character: char) -> bool {
    character.is_ascii_alphabetic() || character == '_'
}

fn is_name_part(character: char) -> bool {
    character.is_ascii_alphanumeric() || character == '_'
}

fn scan(text: &str) -> Result<Vec<(usize, Symbol)>, (usize, String)> {
    let characters: Vec<char> = text.chars().collect();
    let mut symbols = Vec::new();
    let mut index = 0;
    while index < characters.len() {
        let character = characters[index];
        let symbol = match character {
            ' ' | '\t' => {
                index += 1;
                continue;
            }
            '!' => Symbol::Not,
            '&' => Symbol::And,
            '^' => Symbol::Xor,
            '|' => Symbol::Or,
            '(' => Symbol::Open,
            ')' => Symbol::Close,
            '0' | '1' if !characters.get(index + 1).copied().is_some_and(is_name_part) => Symbol::Const(character == '1'),
            _ if is_name_start(character) => {
                let start = index;
                while index < characters.len() && is_name_part(characters[index]) {
                    index += 1;
                }
                let name: String = characters[start..index].iter().collect();
                symbols.push((start, Symbol::Name(name)));
                continue;
            }
            _ => return Err((index, format!("unexpected character `{}`", character))),
        };
        symbols.push((index, symbol));
        index += 1;
    }
    Ok(symbols)
}

/// Every name in the text with its 0-based character offset, in order of appearance.
pub fn names(text: &str) -> Vec<(usize, String)> {
    let characters: Vec<char> = text.chars().collect();
    let mut found = Vec::new();
    let mut index = 0;
    while index < characters.len() {
        if is_name_start(characters[index]) {
            let start = index;
            while index < characters.len() && is_name_part(characters[index]) {
                index += 1;
            }
            found.push((start, characters[start..index].iter().collect()));
        } else if is_name_part(characters[index]) {
            while index < characters.len() && is_name_part(characters[index]) {
                index += 1;
            }
        } else {
            index += 1;
        }
    }
    found
}

struct Parser {
    symbols: Vec<(usize, Symbol)>,
    position: usize,
    end: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Symbol> {
        self.symbols.get(self.position).map(|(_, symbol)| symbol)
    }

    fn offset(&self) -> usize {
        self.symbols
            .get(self.position)
            .map(|(offset, _)| *offset)
            .unwrap_or(self.end)
    }

    fn or(&mut self) -> Result<Expr, (usize, String)> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Symbol::Or) {
            self.position += 1;
            let right = self.xor()?;
            left = Expr::Or(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, (usize, String)> {
        let mut left = self.and()?;
        while self.peek() == Some(&Symbol::Xor) {
            self.position += 1;
            let right = self.and()?;
            left = Expr::Xor(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, (usize, String)> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Symbol::And) {
            self.position += 1;
            let right = self.unary()?;
            left = Expr::And(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, (usize, String)> {
        let offset = self.offset();
        match self.peek().cloned() {
            Some(Symbol::Not) => {
                self.position += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some(Symbol::Open) => {
                self.position += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Symbol::Close) {
                    return Err((offset, "unclosed `(`".into()));
                }
                self.position += 1;
                Ok(inner)
            }
            Some(Symbol::Name(name)) => {
                self.position += 1;
                Ok(Expr::Var(name))
            }
            Some(Symbol::Const(value)) => {
                self.position += 1;
                Ok(Expr::Const(value))
            }
            Some(other) => Err((
                offset,
                format!("expected a name, `!` or `(` but found {}", other.describe()),
            )),
            None => Err((
                offset,
                "expression ends where a name, `!` or `(` is expected".into(),
            )),
        }
    }
}

pub fn parse(text: &str) -> std::result::Result<Expr, (usize, String)> {
    let symbols = scan(text)?;
    let mut parser = Parser {
        symbols,
        position: 0,
        end: text.chars().count(),
    };
    let expr = parser.or()?;
    if let Some(symbol) = parser.peek() {
        let message = match symbol {
            Symbol::Close => "`)` without a matching `(`".to_string(),
            other => format!("unexpected {} after a complete expression", other.describe()),
        };
        return Err((parser.offset(), message));
    }
    Ok(expr)
}

impl Expr {
    pub fn eval(&self, values: &BTreeMap<String, bool>) -> bool {
        match self {
            Expr::Const(value) => *value,
            Expr::Var(name) => match values.get(name) {
                Some(value) => *value,
                None => panic!("no value for `{}`", name),
            },
            Expr::Not(inner) => !inner.eval(values),
            Expr::And(left, right) => left.eval(values) & right.eval(values),
            Expr::Xor(left, right) => left.eval(values) ^ right.eval(values),
            Expr::Or(left, right) => left.eval(values) | right.eval(values),
        }
    }

    pub fn vars(&self) -> BTreeSet<String> {
        let mut found = BTreeSet::new();
        self.collect(&mut found);
        found
    }

    fn collect(&self, found: &mut BTreeSet<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(name) => {
                found.insert(name.clone());
            }
            Expr::Not(inner) => inner.collect(found),
            Expr::And(left, right) | Expr::Xor(left, right) | Expr::Or(left, right) => {
                left.collect(found);
                right.collect(found);
            }
        }
    }

    fn operator(&self) -> Option<&'static str> {
        match self {
            Expr::And(..) => Some("&"),
            Expr::Xor(..) => Some("^"),
            Expr::Or(..) => Some("|"),
            _ => None,
        }
    }

    // a chain of one operator stays flat on the left; every other nested operator gets parentheses
    pub fn verilog(&self) -> String {
        match self {
            Expr::Const(value) => format!("1'b{}", u8::from(*value)),
            Expr::Var(name) => name.clone(),
            Expr::Not(inner) => match inner.operator() {
                Some(_) => format!("~({})", inner.verilog()),
                None => format!("~{}", inner.verilog()),
            },
            Expr::And(left, right) | Expr::Xor(left, right) | Expr::Or(left, right) => {
                let operator = self.operator().unwrap_or_default();
                let left_text = match left.operator() {
                    Some(inner) if inner != operator => format!("({})", left.verilog()),
                    _ => left.verilog(),
                };
                let right_text = match right.operator() {
                    Some(_) => format!("({})", right.verilog()),
                    None => right.verilog(),
                };
                format!("{} {} {}", left_text, operator, right_text)
            }
        }
    }

    /// The Liberty form, with `!` for not and bare 1 and 0 for the constants.
    pub fn liberty(&self) -> String {
        match self {
            Expr::Const(value) => u8::from(*value).to_string(),
            Expr::Var(name) => name.clone(),
            Expr::Not(inner) => match inner.operator() {
                Some(_) => format!("!({})", inner.liberty()),
                None => format!("!{}", inner.liberty()),
            },
            Expr::And(left, right) | Expr::Xor(left, right) | Expr::Or(left, right) => {
                let operator = self.operator().unwrap_or_default();
                let left_text = match left.operator() {
                    Some(inner) if inner != operator => format!("({})", left.liberty()),
                    _ => left.liberty(),
                };
                let right_text = match right.operator() {
                    Some(_) => format!("({})", right.liberty()),
                    None => right.liberty(),
                };
                format!("{} {} {}", left_text, operator, right_text)
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn var(name: &str) -> Box<Expr> {
        Box::new(Expr::Var(name.into()))
    }

    fn table(expr: &Expr, names: &[&str]) -> Vec<bool> {
        (0..1usize << names.len())
            .map(|row| {
                let values: BTreeMap<String, bool> = names
                    .iter()
                    .enumerate()
                    .map(|(bit, name)| (name.to_string(), row >> bit & 1 == 1))
                    .collect();
                expr.eval(&values)
            })
            .collect()
    }

    #[test]
    fn logic_precedence_not_and_xor_or() {
        assert_eq!(
            parse("A | B & C").unwrap(),
            Expr::Or(var("A"), Box::new(Expr::And(var("B"), var("C"))))
        );
        assert_eq!(
            parse("A & B | C").unwrap(),
            Expr::Or(Box::new(Expr::And(var("A"), var("B"))), var("C"))
        );
        assert_eq!(
            parse("A ^ B & C").unwrap(),
            Expr::Xor(var("A"), Box::new(Expr::And(var("B"), var("C"))))
        );
        assert_eq!(
            parse("A & B ^ C").unwrap(),
            Expr::Xor(Box::new(Expr::And(var("A"), var("B"))), var("C"))
        );
        assert_eq!(
            parse("A | B ^ C").unwrap(),
            Expr::Or(var("A"), Box::new(Expr::Xor(var("B"), var("C"))))
        );
        assert_eq!(
            parse("A ^ B | C").unwrap(),
            Expr::Or(Box::new(Expr::Xor(var("A"), var("B"))), var("C"))
        );
        assert_eq!(
            parse("!A & B").unwrap(),
            Expr::And(Box::new(Expr::Not(var("A"))), var("B"))
        );
        assert_eq!(
            parse("!(A & B)").unwrap(),
            Expr::Not(Box::new(Expr::And(var("A"), var("B"))))
        );
        assert_eq!(
            parse("A & B & C").unwrap(),
            Expr::And(Box::new(Expr::And(var("A"), var("B"))), var("C"))
        );
        assert_eq!(parse("!!A").unwrap(), Expr::Not(Box::new(Expr::Not(var("A")))));
    }

    #[test]
    fn logic_precedence_changes_the_table() {
        let names = ["A", "B", "C"];
        let tight = table(&parse("A | B & C").unwrap(), &names);
        let grouped = table(&parse("(A | B) & C").unwrap(), &names);
        assert_eq!(tight, vec![false, true, false, true, false, true, true, true]);
        assert_eq!(grouped, vec![false, false, false, false, false, true, true, true]);
    }

    #[test]
    fn logic_maj_table() {
        let names = ["A", "B", "C"];
        let expected = vec![false, false, false, true, false, true, true, true];
        for text in [
            "A & B | A & C | B & C",
            "C & B | C & A | B & A",
            "(A & B) | (C & (A | B))",
        ] {
            assert_eq!(table(&parse(text).unwrap(), &names), expected, "{}", text);
        }
    }

    #[test]
    fn logic_xor3_table() {
        let names = ["A", "B", "C"];
        let expected = vec![false, true, true, false, true, false, false, true];
        for text in ["A ^ B ^ C", "C ^ B ^ A", "A ^ (B ^ C)", "!(!A ^ B ^ C)"] {
            assert_eq!(table(&parse(text).unwrap(), &names), expected, "{}", text);
        }
    }

    #[test]
    fn logic_two_input_tables_in_both_orders() {
        let names = ["A", "B"];
        for (text, expected) in [
            ("A & !B", vec![false, true, false, false]),
            ("!B & A", vec![false, true, false, false]),
            ("!A & B", vec![false, false, true, false]),
            ("B & !A", vec![false, false, true, false]),
            ("A | !B", vec![true, true, false, true]),
            ("!B | A", vec![true, true, false, true]),
            ("A ^ !B", vec![true, false, false, true]),
            ("!B ^ A", vec![true, false, false, true]),
        ] {
            assert_eq!(table(&parse(text).unwrap(), &names), expected, "{}", text);
        }
    }

    #[test]
    fn logic_vars_are_sorted_and_unique() {
        let vars: Vec<String> = parse("C & A | C ^ B_1").unwrap().vars().into_iter().collect();
        assert_eq!(vars, vec!["A", "B_1", "C"]);
    }

    #[test]
    fn logic_verilog() {
        assert_eq!(parse("A & B | C").unwrap().verilog(), "(A & B) | C");
        assert_eq!(parse("C | A & B").unwrap().verilog(), "C | (A & B)");
        assert_eq!(parse("!(A ^ B)").unwrap().verilog(), "~(A ^ B)");
        assert_eq!(parse("!A & B & C").unwrap().verilog(), "~A & B & C");
        assert_eq!(parse("A & (B & C)").unwrap().verilog(), "A & (B & C)");
        assert_eq!(parse("((A))").unwrap().verilog(), "A");
        assert_eq!(parse("1").unwrap().verilog(), "1'b1");
        assert_eq!(parse("!0").unwrap().verilog(), "~1'b0");
    }

    #[test]
    fn logic_liberty() {
        assert_eq!(parse("!(A ^ B) | C").unwrap().liberty(), "!(A ^ B) | C");
        assert_eq!(parse("!A & B").unwrap().liberty(), "!A & B");
        assert_eq!(parse("1").unwrap().liberty(), "1");
        assert_eq!(parse("0").unwrap().liberty(), "0");
    }

    #[test]
    fn logic_constants() {
        let none = BTreeMap::new();
        assert!(parse("1").unwrap().eval(&none));
        assert!(!parse("0").unwrap().eval(&none));
        assert!(parse("!0").unwrap().eval(&none));
        assert!(parse("1").unwrap().vars().is_empty());
        assert_eq!(table(&parse("A & 1").unwrap(), &["A"]), vec![false, true]);
        assert_eq!(table(&parse("A | 0").unwrap(), &["A"]), vec![false, true]);
        assert_eq!(parse("2").unwrap_err(), (0, "unexpected character `2`".to_string()));
        assert_eq!(parse("10").unwrap_err().0, 0);
        assert_eq!(parse("1 0").unwrap_err(), (2, "unexpected constant `0` after a complete expression".to_string()));
    }

    #[test]
    #[should_panic(expected = "no value for `B`")]
    fn logic_eval_unknown_var_panics() {
        let values: BTreeMap<String, bool> = [("A".to_string(), true)].into_iter().collect();
        parse("A & B").unwrap().eval(&values);
    }

    #[test]
    fn logic_errors_give_offsets() {
        assert_eq!(parse("").unwrap_err().0, 0);
        assert_eq!(parse("   ").unwrap_err().0, 3);
        assert_eq!(parse("A &").unwrap_err().0, 3);
        assert_eq!(
            parse("A + B").unwrap_err(),
            (2, "unexpected character `+`".to_string())
        );
        assert_eq!(parse("(A & B").unwrap_err(), (0, "unclosed `(`".to_string()));
        assert_eq!(
            parse("A & B)").unwrap_err(),
            (5, "`)` without a matching `(`".to_string())
        );
        assert_eq!(parse("A B").unwrap_err().0, 2);
        assert_eq!(parse("A & | B").unwrap_err().0, 4);
        assert_eq!(parse("1A").unwrap_err().0, 0);
        assert_eq!(parse("é & A").unwrap_err().0, 0);
        assert_eq!(parse("A & é").unwrap_err().0, 4);
    }

    #[test]
    fn logic_names_with_offsets() {
        assert_eq!(
            names("!(Ab & c_2) ^ 3x"),
            vec![(2, "Ab".to_string()), (7, "c_2".to_string())]
        );
    }
}
