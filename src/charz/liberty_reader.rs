//! A small Liberty reader: the group/attribute tree and NLDM table lookup, enough to read
//! our own libraries (and the kit's) back for checks.
use super::table::Table;
use anyhow::{bail, Context, Result};

/// A Liberty group such as `cell ("x") { ... }`.
#[derive(Debug, Clone, Default)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    /// Simple (`name : value;`) and complex (`name (a, b);`) attributes, values unquoted.
    pub attributes: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    /// Parse Liberty text; returns the top group (the library).
    pub fn parse(text: &str) -> Result<Group> {
        let tokens = tokenize(text)?;
        let mut at = 0;
        let mut root = Group::default();
        parse_statements(&tokens, &mut at, &mut root)?;
        root.groups.into_iter().next().context("no library group")
    }

    pub fn attribute(&self, name: &str) -> Option<&str> {
        self.attributes
            .iter()
            .find(|(n, _)| n == name)
            .and_then(|(_, v)| v.first())
            .map(String::as_str)
    }

    /// Subgroups of `kind` whose first argument is `name`.
    pub fn named<'a>(
        &'a self,
        kind: &'a str,
        name: &'a str,
    ) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups
            .iter()
            .filter(move |g| g.kind == kind && g.args.first().map(String::as_str) == Some(name))
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    fn numbers(&self, name: &str) -> Result<Vec<Vec<f64>>> {
        let (_, rows) = self
            .attributes
            .iter()
            .find(|(n, _)| n == name)
            .with_context(|| format!("no {name}"))?;
        rows.iter()
            .map(|row| {
                row.split(',')
                    .map(|v| {
                        v.trim()
                            .parse::<f64>()
                            .with_context(|| format!("bad number {v:?} in {name}"))
                    })
                    .collect()
            })
            .collect()
    }

    /// This group read as an NLDM table.
    pub fn as_table(&self) -> Result<Table> {
        let single = |name: &str| -> Result<Vec<f64>> { Ok(self.numbers(name)?.concat()) };
        Ok(Table {
            index_1: single("index_1")?,
            index_2: single("index_2")?,
            values: self.numbers("values")?,
        })
    }
}

/// Table `table` (`cell_rise`, ...) of the default timing arc `related_pin` -> `pin` of
/// `cell` (the first one without a `when`).
pub fn timing_table(
    library: &Group,
    cell: &str,
    pin: &str,
    related_pin: &str,
    table: &str,
) -> Result<Table> {
    state_timing_table(library, cell, pin, related_pin, None, table)
}

/// [`timing_table`] of the arc whose `when` is `when` (None: the default arc).
pub fn state_timing_table(
    library: &Group,
    cell: &str,
    pin: &str,
    related_pin: &str,
    when: Option<&str>,
    table: &str,
) -> Result<Table> {
    let cell_group = library
        .named("cell", cell)
        .next()
        .with_context(|| format!("no cell {cell}"))?;
    let pin_group = cell_group
        .named("pin", pin)
        .next()
        .with_context(|| format!("no pin {pin} in {cell}"))?;
    let timing = pin_group
        .children("timing")
        .find(|t| t.attribute("related_pin") == Some(related_pin) && t.attribute("when") == when)
        .with_context(|| format!("no timing {related_pin}->{pin} when {when:?} in {cell}"))?;
    let group = timing
        .children(table)
        .next()
        .with_context(|| format!("no {table} for {related_pin}->{pin} in {cell}"))?;
    group
        .as_table()
        .with_context(|| format!("{table} of {related_pin}->{pin} in {cell}"))
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Punct(char),
}

fn tokenize(text: &str) -> Result<Vec<Token>> {
    let b = text.as_bytes();
    let mut out = Vec::new();
    let mut i = 0;
    while i < b.len() {
        let c = b[i] as char;
        if c.is_whitespace() || c == '\\' {
            i += 1;
        } else if text[i..].starts_with("/*") {
            i += text[i..].find("*/").context("unterminated comment")? + 2;
        } else if c == '"' {
            let end = text[i + 1..].find('"').context("unterminated string")? + i + 1;
            out.push(Token::Text(
                text[i + 1..end].replace("\\\n", "").replace('\n', ""),
            ));
            i = end + 1;
        } else if "(){}:;,".contains(c) {
            out.push(Token::Punct(c));
            i += 1;
        } else {
            let start = i;
            while i < b.len()
                && !(b[i] as char).is_whitespace()
                && !"(){}:;,\"".contains(b[i] as char)
            {
                i += 1;
            }
            out.push(Token::Word(text[start..i].to_string()));
        }
    }
    Ok(out)
}

fn value_of(token: Option<&Token>) -> Result<String> {
    match token {
        Some(Token::Word(w)) | Some(Token::Text(w)) => Ok(w.clone()),
        other => bail!("expected a value, found {other:?}"),
    }
}

fn parse_statements(tokens: &[Token], at: &mut usize, into: &mut Group) -> Result<()> {
    while *at < tokens.len() {
        let name = match &tokens[*at] {
            Token::Punct('}') => return Ok(()),
            Token::Punct(';') => {
                *at += 1;
                continue;
            }
            other => value_of(Some(other))?,
        };
        *at += 1;
        match tokens.get(*at) {
            Some(Token::Punct(':')) => {
                *at += 1;
                let mut value = vec![value_of(tokens.get(*at))?];
                *at += 1;
                // Expressions such as `a + b` run until the `;`.
                while let Some(Token::Word(w) | Token::Text(w)) = tokens.get(*at) {
                    value[0].push(' ');
                    value[0].push_str(w);
                    *at += 1;
                }
                into.attributes.push((name, value));
            }
            Some(Token::Punct('(')) => {
                *at += 1;
                let mut args = Vec::new();
                while tokens.get(*at) != Some(&Token::Punct(')')) {
                    match tokens.get(*at) {
                        Some(Token::Punct(',')) => {}
                        None => bail!("unterminated ( after {name}"),
                        t => args.push(value_of(t)?),
                    }
                    *at += 1;
                }
                *at += 1;
                if tokens.get(*at) == Some(&Token::Punct('{')) {
                    *at += 1;
                    let mut group = Group {
                        kind: name,
                        args,
                        ..Default::default()
                    };
                    parse_statements(tokens, at, &mut group)?;
                    if tokens.get(*at) != Some(&Token::Punct('}')) {
                        bail!("group {} {:?} is not closed", group.kind, group.args);
                    }
                    *at += 1;
                    into.groups.push(group);
                } else {
                    into.attributes.push((name, args));
                }
            }
            other => bail!("unexpected {other:?} after {name}"),
        }
    }
    Ok(())
}
