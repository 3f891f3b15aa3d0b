use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    Simple(String),
    Complex(Vec<String>),
}

#[derive(Clone, Debug)]
pub struct Attribute {
    pub name: String,
    pub value: Value,
    pub line: usize,
}

#[derive(Clone, Debug)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    pub line: usize,
    /// the line of the closing brace
    pub end: usize,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
}

#[derive(Clone, Debug)]
pub struct Library {
    pub path: PathBuf,
    pub root: Group,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub line: usize,
    pub pins: Vec<Pin>,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub line: usize,
    pub direction: String,
    pub arcs: Vec<Arc>,
}

#[derive(Clone, Debug)]
pub struct Arc {
    pub line: usize,
    pub related: Vec<String>,
    pub sense: Option<String>,
    pub timing_type: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
}

/// A lookup table, `values[i][j]` at `index_1[i]` and `index_2[j]`. A table of one index holds one
/// row, and a scalar one value.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub line: usize,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

// tokens

#[derive(Clone, Debug, PartialEq)]
enum Kind {
    Word(String),
    Text(String),
    Mark(char),
}

#[derive(Clone, Debug)]
struct Token {
    kind: Kind,
    line: usize,
    column: usize,
    // a line continued with a backslash belongs to the statement line before it
    statement: usize,
}

const MARKS: &str = "(){}:;,";

struct Scanner<'a> {
    path: &'a Path,
    characters: Vec<char>,
    index: usize,
    line: usize,
    column: usize,
    statement: usize,
}

impl Scanner<'_> {
    fn peek(&self, ahead: usize) -> Option<char> {
        self.characters.get(self.index + ahead).copied()
    }

    fn bump(&mut self) {
        if self.peek(0) == Some('\n') {
            self.line += 1;
            self.statement += 1;
            self.column = 1;
        } else {
            self.column += 1;
        }
        self.index += 1;
    }

    /// Steps over a backslash that ends its line, with blanks between.
    fn continuation(&mut self) -> bool {
        if self.peek(0) != Some('\\') {
            return false;
        }
        let mut ahead = 1;
        while matches!(self.peek(ahead), Some(' ' | '\t' | '\r')) {
            ahead += 1;
        }
        if self.peek(ahead) != Some('\n') {
            return false;
        }
        for _ in 0..=ahead {
            self.bump();
        }
        self.statement -= 1;
        true
    }

    fn error(&self, line: usize, column: usize, message: impl Into<String>) -> Error {
        Error::input(self.path, line, Some(column), message)
    }

    fn tokens(mut self) -> Result<Vec<Token>> {
        let mut found = Vec::new();
        while let Some(character) = self.peek(0) {
            let (line, column, statement) = (self.line, self.column, self.statement);
            if character.is_whitespace() {
                self.bump();
                continue;
            }
            if self.continuation() {
                continue;
            }

            // comment
            if character == '/' && self.peek(1) == Some('*') {
                self.bump();
                self.bump();
                loop {
                    match (self.peek(0), self.peek(1)) {
                        (None, _) => return Err(self.error(line, column, "the comment is not closed")),
                        (Some('*'), Some('/')) => {
                            self.bump();
                            self.bump();
                            break;
                        }
                        _ => self.bump(),
                    }
                }
                continue;
            }

            let kind = if character == '"' {
                self.bump();
                let mut text = String::new();
                // a string closes on its own line, so that a quote left out is named where it is
                // missing and not at the next quote, which may be many lines on
                loop {
                    match self.peek(0) {
                        None => return Err(self.error(line, column, "the string is not closed")),
                        Some('"') => {
                            self.bump();
                            break;
                        }
                        Some('\n') => return Err(self.error(line, column, "the string is not closed on its line")),
                        Some('\\') if self.continuation() => {
                            return Err(self.error(line, column, "the string is not closed on its line"))
                        }
                        Some(inside) => {
                            text.push(inside);
                            self.bump();
                        }
                    }
                }
                Kind::Text(text)
            } else if MARKS.contains(character) {
                self.bump();
                Kind::Mark(character)
            } else {
                let mut word = String::new();
                while let Some(inside) = self.peek(0) {
                    if inside.is_whitespace() || MARKS.contains(inside) || inside == '"' {
                        break;
                    }
                    if inside == '/' && self.peek(1) == Some('*') {
                        break;
                    }
                    if self.continuation() {
                        break;
                    }
                    word.push(inside);
                    self.bump();
                }
                Kind::Word(word)
            };
            found.push(Token { kind, line, column, statement });
        }
        Ok(found)
    }
}

// statements

struct Parser<'a> {
    path: &'a Path,
    tokens: Vec<Token>,
    position: usize,
    end: (usize, usize),
}

fn describe(kind: &Kind) -> String {
    match kind {
        Kind::Word(word) => format!("`{word}`"),
        Kind::Text(text) => format!("the string \"{text}\""),
        Kind::Mark(mark) => format!("`{mark}`"),
    }
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn next(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.position).cloned();
        self.position += 1;
        token
    }

    fn skip_mark(&mut self, mark: char) -> bool {
        let found = self.peek().is_some_and(|token| token.kind == Kind::Mark(mark));
        if found {
            self.position += 1;
        }
        found
    }

    fn at(&self, token: &Token, message: impl Into<String>) -> Error {
        Error::input(self.path, token.line, Some(token.column), message)
    }

    fn at_end(&self, message: impl Into<String>) -> Error {
        Error::input(self.path, self.end.0, Some(self.end.1), message)
    }

    /// The statements up to the `}` of the group opened by `open` (kind and line), or to the end of
    /// the file when `open` is None, and the line where they end.
    fn statements(&mut self, open: Option<(&str, usize)>) -> Result<(Vec<Attribute>, Vec<Group>, usize)> {
        let mut attributes = Vec::new();
        let mut groups = Vec::new();
        loop {
            let Some(token) = self.next() else {
                return match open {
                    Some((kind, line)) => Err(self.at_end(format!("the file ends inside the group `{kind}` opened on line {line}"))),
                    None => Ok((attributes, groups, self.end.0)),
                };
            };
            let name = match &token.kind {
                Kind::Mark(';') => continue,
                Kind::Mark('}') if open.is_some() => return Ok((attributes, groups, token.line)),
                Kind::Mark('}') => return Err(self.at(&token, "`}` closes no group")),
                Kind::Word(word) => word.clone(),
                other => return Err(self.at(&token, format!("expected an attribute or a group, found {}", describe(other)))),
            };
            match self.next() {
                Some(Token { kind: Kind::Mark(':'), .. }) => attributes.push(self.simple(&token, name)?),
                Some(Token { kind: Kind::Mark('('), .. }) => {
                    let arguments = self.arguments(&token, &name)?;
                    if self.skip_mark('{') {
                        let (inner_attributes, inner_groups, end) = self.statements(Some((&name, token.line)))?;
                        groups.push(Group {
                            kind: name,
                            names: arguments,
                            line: token.line,
                            end,
                            attributes: inner_attributes,
                            groups: inner_groups,
                        });
                    } else {
                        self.skip_mark(';');
                        attributes.push(Attribute { name, value: Value::Complex(arguments), line: token.line });
                    }
                }
                Some(other) => return Err(self.at(&other, format!("expected `:` or `(` after `{name}`, found {}", describe(&other.kind)))),
                None => return Err(self.at_end(format!("the file ends after `{name}`"))),
            }
        }
    }

    // a simple attribute's value runs to `;` or to the end of its statement line
    fn simple(&mut self, start: &Token, name: String) -> Result<Attribute> {
        let mut parts: Vec<String> = Vec::new();
        let mut statement = None;
        while let Some(token) = self.peek() {
            if statement.is_some_and(|line| line != token.statement) {
                break;
            }
            match &token.kind {
                Kind::Word(text) | Kind::Text(text) => parts.push(text.clone()),
                Kind::Mark(';') => {
                    self.position += 1;
                    break;
                }
                Kind::Mark('}') => break,
                other => return Err(self.at(token, format!("unexpected {} in the value of `{name}`", describe(other)))),
            }
            statement = Some(token.statement);
            self.position += 1;
        }
        if parts.is_empty() {
            return Err(self.at(start, format!("`{name}` has no value")));
        }
        Ok(Attribute { name, value: Value::Simple(parts.join(" ")), line: start.line })
    }

    fn arguments(&mut self, start: &Token, name: &str) -> Result<Vec<String>> {
        let mut arguments = Vec::new();
        let mut current: Vec<String> = Vec::new();
        loop {
            let Some(token) = self.next() else {
                return Err(self.at_end(format!("the file ends inside the arguments of `{name}` on line {}", start.line)));
            };
            match &token.kind {
                Kind::Word(text) | Kind::Text(text) => current.push(text.clone()),
                Kind::Mark(',') if !current.is_empty() => arguments.push(std::mem::take(&mut current).join(" ")),
                Kind::Mark(')') if current.is_empty() && !arguments.is_empty() => {
                    return Err(self.at(&token, format!("the arguments of `{name}` end with a comma")));
                }
                Kind::Mark(')') => {
                    if !current.is_empty() {
                        arguments.push(current.join(" "));
                    }
                    return Ok(arguments);
                }
                other => return Err(self.at(&token, format!("unexpected {} in the arguments of `{name}`", describe(other)))),
            }
        }
    }
}

// typed views

fn numbers(file: &Path, attribute: &Attribute) -> Result<Vec<Vec<f64>>> {
    let Value::Complex(arguments) = &attribute.value else {
        return Err(Error::input(file, attribute.line, None, format!("`{}` must be a complex attribute, with its values in parentheses", attribute.name)));
    };
    arguments
        .iter()
        .map(|argument| {
            argument
                .split(|character: char| character == ',' || character.is_whitespace())
                .filter(|word| !word.is_empty())
                .map(|word| {
                    word.parse::<f64>()
                        .ok()
                        .filter(|value| value.is_finite())
                        .ok_or_else(|| Error::input(file, attribute.line, None, format!("`{word}` in `{}` is not a number", attribute.name)))
                })
                .collect()
        })
        .collect()
}

fn index(file: &Path, attribute: &Attribute) -> Result<Vec<f64>> {
    let values: Vec<f64> = numbers(file, attribute)?.into_iter().flatten().collect();
    if values.is_empty() {
        return Err(Error::input(file, attribute.line, None, format!("`{}` holds no value", attribute.name)));
    }
    if values.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(Error::input(file, attribute.line, None, format!("`{}` does not increase", attribute.name)));
    }
    Ok(values)
}

impl Group {
    pub fn name(&self) -> &str {
        self.names.first().map(String::as_str).unwrap_or("")
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    /// The attribute of that name, refused where the group gives it twice.
    pub fn attribute(&self, file: &Path, name: &str) -> Result<Option<&Attribute>> {
        let mut found = self.attributes.iter().filter(|attribute| attribute.name == name);
        let first = found.next();
        if let (Some(first), Some(second)) = (first, found.next()) {
            return Err(Error::input(file, second.line, None, format!("`{name}` is given again, after line {}", first.line)));
        }
        Ok(first)
    }

    pub fn simple(&self, file: &Path, name: &str) -> Result<Option<&str>> {
        match self.attribute(file, name)? {
            None => Ok(None),
            Some(Attribute { value: Value::Simple(text), .. }) => Ok(Some(text)),
            Some(attribute) => Err(Error::input(file, attribute.line, None, format!("`{name}` must be a simple attribute, `{name} : VALUE ;`"))),
        }
    }
}

impl Library {
    pub fn load(path: &Path) -> Result<Library> {
        let text = crate::error::read_text(path)?;
        Library::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Library> {
        let scanner = Scanner { path, characters: text.chars().collect(), index: 0, line: 1, column: 1, statement: 1 };
        let tokens = scanner.tokens()?;
        let end = crate::error::line_column(text, text.len());
        let mut parser = Parser { path, tokens, position: 0, end };
        let (attributes, mut groups, _) = parser.statements(None)?;
        if let Some(attribute) = attributes.first() {
            return Err(Error::input(path, attribute.line, None, format!("`{}` stands outside the library group", attribute.name)));
        }
        if let Some(extra) = groups.get(1) {
            return Err(Error::input(path, extra.line, None, format!("a second group `{}` follows the library group", extra.kind)));
        }
        match groups.pop() {
            Some(root) if root.kind == "library" => Ok(Library { path: path.to_path_buf(), root }),
            Some(other) => Err(Error::input(path, other.line, None, format!("the file holds a group `{}` where a library group is expected", other.kind))),
            None => Err(Error::input(path, 1, None, "the file holds no library group")),
        }
    }

    pub fn name(&self) -> &str {
        self.root.name()
    }

    /// Seconds in one time unit of the tables.
    pub fn time_unit(&self) -> Result<f64> {
        // absent, Liberty's own default of 1ns applies
        let Some(text) = self.root.simple(&self.path, "time_unit")? else { return Ok(1e-9) };
        let line = self.root.attribute(&self.path, "time_unit")?.map_or(self.root.line, |attribute| attribute.line);
        let bad = || Error::input(&self.path, line, None, format!("time_unit \"{text}\" is not a time such as 1ns or 10ps"));
        let (count, unit) = text.trim().split_at(text.trim().find(|character: char| character.is_ascii_alphabetic()).ok_or_else(bad)?);
        let count: f64 = count.trim().parse().map_err(|_| bad())?;
        let scale = match unit {
            "s" => 1.0,
            "ms" => 1e-3,
            "us" => 1e-6,
            "ns" => 1e-9,
            "ps" => 1e-12,
            "fs" => 1e-15,
            _ => return Err(bad()),
        };
        if count.is_finite() && count > 0.0 {
            Ok(count * scale)
        } else {
            Err(bad())
        }
    }

    /// The cell of that name, with its pins and timing arcs.
    pub fn cell(&self, name: &str) -> Result<Cell> {
        let mut found = self.root.children("cell").filter(|group| group.name() == name);
        let Some(group) = found.next() else {
            return Err(Error::input(&self.path, self.root.line, None, format!("the library {} has no cell {name}", self.name())));
        };
        if let Some(second) = found.next() {
            return Err(Error::input(&self.path, second.line, None, format!("the cell {name} is given again, after line {}", group.line)));
        }
        let mut pins = Vec::new();
        for pin in group.children("pin") {
            if pin.names.is_empty() {
                return Err(Error::input(&self.path, pin.line, None, "the pin group names no pin"));
            }
            let Some(direction) = pin.simple(&self.path, "direction")? else {
                return Err(Error::input(&self.path, pin.line, None, format!("the pin {} has no direction", pin.name())));
            };
            let arcs = pin.children("timing").map(|timing| self.arc(timing)).collect::<Result<Vec<_>>>()?;
            for pin_name in &pin.names {
                pins.push(Pin { name: pin_name.clone(), line: pin.line, direction: direction.to_string(), arcs: arcs.clone() });
            }
        }
        Ok(Cell { name: name.to_string(), line: group.line, pins })
    }

    fn arc(&self, timing: &Group) -> Result<Arc> {
        let file = &self.path;
        let Some(related) = timing.simple(file, "related_pin")? else {
            return Err(Error::input(file, timing.line, None, "the timing group has no related_pin"));
        };
        let table = |kind: &str| -> Result<Option<Table>> {
            let mut found = timing.children(kind);
            let first = found.next();
            if let (Some(first), Some(second)) = (first, found.next()) {
                return Err(Error::input(file, second.line, None, format!("`{kind}` is given again, after line {}", first.line)));
            }
            first.map(|group| self.table(group)).transpose()
        };
        Ok(Arc {
            line: timing.line,
            related: related.split_whitespace().map(String::from).collect(),
            sense: timing.simple(file, "timing_sense")?.map(String::from),
            timing_type: timing.simple(file, "timing_type")?.map(String::from),
            cell_rise: table("cell_rise")?,
            cell_fall: table("cell_fall")?,
            rise_transition: table("rise_transition")?,
            fall_transition: table("fall_transition")?,
        })
    }

    // an index the table leaves out comes from its lu_table_template
    fn table(&self, group: &Group) -> Result<Table> {
        let file = &self.path;
        let template = self.root.children("lu_table_template").find(|template| template.name() == group.name());
        let axis = |name: &str| -> Result<Vec<f64>> {
            match group.attribute(file, name)? {
                Some(attribute) => index(file, attribute),
                None => match template.map(|template| template.attribute(file, name)).transpose()?.flatten() {
                    Some(attribute) => index(file, attribute),
                    None => Ok(Vec::new()),
                },
            }
        };
        let mut index_1 = axis("index_1")?;
        let mut index_2 = axis("index_2")?;
        let index_3 = axis("index_3")?;
        let Some(attribute) = group.attribute(file, "values")? else {
            return Err(Error::input(file, group.line, None, format!("`{}` has no values", group.kind)));
        };
        let values = numbers(file, attribute)?;

        // A table of three indices is read where its first is the load on another output, held at
        // one value: it is then the table of the other two.
        if !index_3.is_empty() {
            let first = template.map(|template| template.simple(file, "variable_1")).transpose()?.flatten();
            if first != Some("related_out_total_output_net_capacitance") || index_1.len() != 1 {
                return Err(Error::input(
                    file,
                    group.line,
                    None,
                    format!("`{}` has three indices, and only one whose variable_1 is related_out_total_output_net_capacitance with one value is read", group.kind),
                ));
            }
            index_1 = index_2;
            index_2 = index_3;
        }
        let (rows, columns) = match (index_1.len(), index_2.len()) {
            (0, 0) => (1, 1),
            (count, 0) => (1, count),
            (0, _) => return Err(Error::input(file, group.line, None, format!("`{}` has an index_2 but no index_1", group.kind))),
            (first, second) => (first, second),
        };
        if values.len() != rows || values.iter().any(|row| row.len() != columns) {
            let shape: Vec<String> = values.iter().map(|row| row.len().to_string()).collect();
            return Err(Error::input(
                file,
                attribute.line,
                None,
                format!(
                    "`{}` needs {rows} rows of {columns} values for its indices, and its values hold rows of {}",
                    group.kind,
                    shape.join(", ")
                ),
            ));
        }
        Ok(Table { line: group.line, index_1, index_2, values })
    }
}

impl Cell {
    pub fn pins_of<'a>(&'a self, direction: &'a str) -> impl Iterator<Item = &'a Pin> + 'a {
        self.pins.iter().filter(move |pin| pin.direction == direction)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parse(text: &str) -> Result<Library> {
        Library::parse(Path::new("test.lib"), text)
    }

    const HELD: &str = r#"library (held) {
  lu_table_template (held_2x3) {
    variable_1 : related_out_total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    variable_3 : total_output_net_capacitance ;
    index_1 ("0.022") ;
    index_2 ("0.1, 0.2") ;
    index_3 ("0.001, 0.002, 0.004") ;
  }
  cell (c) {
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        related_output_pin : "Z" ;
        cell_rise (held_2x3) { values ("1, 2, 3", "4, 5, 6") ; }
      }
    }
  }
}
"#;

    #[test]
    fn a_table_held_at_another_outputs_load_reads_as_slew_by_load() {
        let library = parse(HELD).unwrap();
        let cell = library.cell("c").unwrap();
        let table = cell.pins[0].arcs[0].cell_rise.clone().unwrap();
        assert_eq!(table.index_1, [0.1, 0.2]);
        assert_eq!(table.index_2, [0.001, 0.002, 0.004]);
        assert_eq!(table.values, [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]);
    }

    #[test]
    fn a_table_of_three_indices_otherwise_fails() {
        let two = HELD.replace("index_1 (\"0.022\")", "index_1 (\"0.022, 0.03\")");
        let error = parse(&two).unwrap().cell("c").unwrap_err().to_string();
        assert!(error.contains("has three indices"), "{error}");
        let other = HELD.replace("variable_1 : related_out_total_output_net_capacitance", "variable_1 : input_noise_width");
        let error = parse(&other).unwrap().cell("c").unwrap_err().to_string();
        assert!(error.starts_with("test.lib:16: `cell_rise` has three indices"), "{error}");
    }

    fn message(text: &str) -> String {
        parse(text).unwrap_err().to_string()
    }

    const SMALL: &str = r#"library (small) {
  /* a comment
     over two lines */
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.2, 0.4") ;
    index_2 ("0.01, 0.02") ;
  }
  cell (inv) {
    area : 12.5
    pin (A) { direction : input ; capacitance : 0.002 ; }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_3x2) {
          values ("1, 2", \
                  "3, 4", "5, 6") ;
        }
        cell_fall (delay_3x2) {
          index_1 ("0.1, 0.3, 0.9") ;
          index_2 ("0.05, 0.06") ;
          values ("11, 12", "13, 14", "15, 16") ;
        }
      }
    }
  }
}
"#;

    #[test]
    fn groups_attributes_comments_and_continuations() {
        let library = parse(SMALL).unwrap();
        assert_eq!(library.name(), "small");
        assert_eq!(library.time_unit().unwrap(), 1e-9);
        let load = library.root.attribute(Path::new("test.lib"), "capacitive_load_unit").unwrap().unwrap();
        assert_eq!(load.value, Value::Complex(vec!["1".into(), "pf".into()]));
        assert_eq!(load.line, 5);
        let cell = library.cell("inv").unwrap();
        assert_eq!(cell.line, 12);
        let group = library.root.children("cell").next().unwrap();
        assert_eq!(group.end, 32);
        assert_eq!(library.root.children("lu_table_template").next().unwrap().end, 11);
        assert_eq!(group.simple(Path::new("test.lib"), "area").unwrap(), Some("12.5"));
        let names: Vec<(&str, &str)> = cell.pins.iter().map(|pin| (pin.name.as_str(), pin.direction.as_str())).collect();
        assert_eq!(names, [("A", "input"), ("Y", "output")]);
        let arc = &cell.pins[1].arcs[0];
        assert_eq!(arc.related, ["A"]);
        assert_eq!(arc.sense.as_deref(), Some("negative_unate"));
        assert_eq!(arc.line, 18);
        assert!(arc.rise_transition.is_none() && arc.fall_transition.is_none());
    }

    #[test]
    fn a_table_takes_its_template_s_indices_unless_it_has_its_own() {
        let library = parse(SMALL).unwrap();
        let cell = library.cell("inv").unwrap();
        let arc = &cell.pins[1].arcs[0];
        let rise = arc.cell_rise.as_ref().unwrap();
        assert_eq!(rise.index_1, [0.1, 0.2, 0.4]);
        assert_eq!(rise.index_2, [0.01, 0.02]);
        assert_eq!(rise.values, [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]]);
        let fall = arc.cell_fall.as_ref().unwrap();
        assert_eq!(fall.index_1, [0.1, 0.3, 0.9]);
        assert_eq!(fall.index_2, [0.05, 0.06]);
        assert_eq!(fall.values[2], [15.0, 16.0]);
    }

    #[test]
    fn a_pin_group_of_several_names_gives_each_pin() {
        let text = "library (l) { cell (c) { pin (A, B) { direction : input ; } } }";
        let names: Vec<String> = parse(text).unwrap().cell("c").unwrap().pins.into_iter().map(|pin| pin.name).collect();
        assert_eq!(names, ["A", "B"]);
    }

    #[test]
    fn one_index_and_scalar_tables() {
        let text = "library (l) { cell (c) { pin (Y) { direction : output ; timing () { related_pin : \"A\" ;
            cell_rise (t) { index_1 (\"1, 2, 3\") ; values (\"4, 5, 6\") ; }
            cell_fall (scalar) { values (\"7\") ; } } } } }";
        let cell = parse(text).unwrap().cell("c").unwrap();
        let arc = &cell.pins[0].arcs[0];
        assert_eq!(arc.cell_rise.as_ref().unwrap().values, [[4.0, 5.0, 6.0]]);
        assert_eq!(arc.cell_fall.as_ref().unwrap().values, [[7.0]]);
    }

    #[test]
    fn time_units() {
        for (unit, seconds) in [("1ns", 1e-9), ("1ps", 1e-12), ("100ps", 1e-10), ("10ps", 1e-11), ("1us", 1e-6)] {
            let library = parse(&format!("library (l) {{ time_unit : \"{unit}\" ; }}")).unwrap();
            assert!((library.time_unit().unwrap() / seconds - 1.0).abs() < 1e-12, "{unit}");
        }
        assert_eq!(parse("library (l) { }").unwrap().time_unit().unwrap(), 1e-9);
        for bad in ["ns", "1nx", "0ns", "-1ns", "1 parsec"] {
            let error = parse(&format!("library (l) {{\n time_unit : \"{bad}\" ; }}")).unwrap().time_unit().unwrap_err().to_string();
            assert!(error.starts_with("test.lib:2: time_unit"), "{bad}: {error}");
        }
    }

    #[test]
    fn a_missing_cell_names_the_file_and_the_library() {
        let error = parse(SMALL).unwrap().cell("nand").unwrap_err().to_string();
        assert_eq!(error, "test.lib:1: the library small has no cell nand");
    }

    #[test]
    fn a_missing_file_is_named() {
        let error = Library::load(Path::new("tests/cases/verilog/absent.lib")).unwrap_err().to_string();
        assert!(error.starts_with("tests/cases/verilog/absent.lib: "), "{error}");
    }

    #[test]
    fn malformed_files_name_the_line() {
        for (text, expected) in [
            ("library (l) {\n  cell (c) {\n", "test.lib:3:1: the file ends inside the group `cell` opened on line 2"),
            ("library (l) {\n  /* open\n", "test.lib:2:3: the comment is not closed"),
            ("library (l) {\n  a : \"open ;\n}\n", "test.lib:2:7: the string is not closed on its line"),
            ("library (l) {\n  a : \"open", "test.lib:2:7: the string is not closed"),
            ("library (l) {\n  v (\"1, 2, \\\n  \"3, 4\") ;\n}\n", "test.lib:2:6: the string is not closed on its line"),
            ("library (l) {\n  v (\"1, 2\", \\\n  \"3, 4) ;\n  w : \"x\" ;\n}\n", "test.lib:3:3: the string is not closed on its line"),
            ("library (l) {\n  a b ;\n}\n", "test.lib:2:5: expected `:` or `(` after `a`, found `b`"),
            ("library (l) {\n  a : ;\n}\n", "test.lib:2:3: `a` has no value"),
            ("library (l) {\n  a : b ( ;\n}\n", "test.lib:2:9: unexpected `(` in the value of `a`"),
            ("library (l) {\n  a (1, 2,) ;\n}\n", "test.lib:2:11: the arguments of `a` end with a comma"),
            ("library (l) {\n  a (1 ;\n}\n", "test.lib:2:8: unexpected `;` in the arguments of `a`"),
            ("library (l) {\n}\n}\n", "test.lib:3:1: `}` closes no group"),
            ("library (l) {\n  \"a\" : 1 ;\n}\n", "test.lib:2:3: expected an attribute or a group, found the string \"a\""),
            ("time_unit : 1ns ;\nlibrary (l) { }\n", "test.lib:1: `time_unit` stands outside the library group"),
            ("library (l) { }\nlibrary (m) { }\n", "test.lib:2: a second group `library` follows the library group"),
            ("cell (c) { }\n", "test.lib:1: the file holds a group `cell` where a library group is expected"),
            ("/* nothing */\n", "test.lib:1: the file holds no library group"),
        ] {
            assert_eq!(message(text), expected, "{text}");
        }
    }

    #[test]
    fn malformed_cells_and_tables_name_the_line() {
        let wrap = |pin: &str| format!("library (l) {{\ncell (c) {{\n{pin}\n}}\n}}\n");
        let timing = |tables: &str| wrap(&format!("pin (Y) {{ direction : output ;\ntiming () {{ related_pin : \"A\" ;\n{tables}\n}} }}"));
        for (text, expected) in [
            (wrap("pin (A) { capacitance : 1 ; }"), "test.lib:3: the pin A has no direction"),
            (wrap("pin (A) { direction : input ;\ndirection : output ; }"), "test.lib:4: `direction` is given again, after line 3"),
            (wrap("pin (Y) { direction : output ;\ntiming () { timing_sense : positive_unate ; } }"), "test.lib:4: the timing group has no related_pin"),
            (timing("cell_rise (t) { index_1 (\"1, 2\") ; }"), "test.lib:5: `cell_rise` has no values"),
            (timing("cell_rise (t) { index_1 (\"1, 2\") ;\nvalues (\"1, x\") ; }"), "test.lib:6: `x` in `values` is not a number"),
            (timing("cell_rise (t) { index_1 (\"2, 1\") ; values (\"1, 2\") ; }"), "test.lib:5: `index_1` does not increase"),
            (timing("cell_rise (t) { index_2 (\"1, 2\") ; values (\"1, 2\") ; }"), "test.lib:5: `cell_rise` has an index_2 but no index_1"),
            (
                timing("cell_rise (t) { index_1 (\"1, 2\") ; index_2 (\"1, 2, 3\") ;\nvalues (\"1, 2, 3\", \"4, 5\") ; }"),
                "test.lib:6: `cell_rise` needs 2 rows of 3 values for its indices, and its values hold rows of 3, 2",
            ),
            (timing("cell_rise (t) { index_1 (\"1\") ; values : 1 ; }"), "test.lib:5: `values` must be a complex attribute, with its values in parentheses"),
            (
                timing("cell_rise (t) { values (\"1\") ; }\ncell_rise (t) { values (\"1\") ; }"),
                "test.lib:6: `cell_rise` is given again, after line 5",
            ),
        ] {
            let error = parse(&text).and_then(|library| library.cell("c")).unwrap_err().to_string();
            assert_eq!(error, expected, "{text}");
        }
    }

    #[test]
    fn a_cell_given_twice_is_refused() {
        let error = parse("library (l) {\ncell (c) { }\ncell (c) { }\n}\n").unwrap().cell("c").unwrap_err().to_string();
        assert_eq!(error, "test.lib:3: the cell c is given again, after line 2");
    }

    #[test]
    fn a_simple_attribute_ends_at_its_line_without_a_semicolon() {
        let library = parse("library (l) {\n  a : 1\n  b : \"two words\"\n  c : 3 \\\n    4 ;\n}\n").unwrap();
        let file = Path::new("test.lib");
        assert_eq!(library.root.simple(file, "a").unwrap(), Some("1"));
        assert_eq!(library.root.simple(file, "b").unwrap(), Some("two words"));
        assert_eq!(library.root.simple(file, "c").unwrap(), Some("3 4"));
        assert_eq!(library.root.attribute(file, "c").unwrap().unwrap().line, 4);
    }
}
