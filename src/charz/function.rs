//! Boolean functions in Liberty syntax (`!(A&B)`, `(A&!S)|(B&S)`, `A'`, `A+B`, `A^B`, `A B`).
//!
//! Parsed once into an expression tree that can be evaluated for an input state and
//! printed back as Liberty or as a Verilog expression.
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

/// A parsed Boolean expression over pin names.
#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Const(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

/// Values of the input pins, by name.
pub type InputState = BTreeMap<String, bool>;

impl Expr {
    /// Parse a Liberty `function` string.
    pub fn parse(text: &str) -> Result<Expr> {
        let tokens = tokenize(text)?;
        let mut parser = Parser { tokens, at: 0 };
        let expr = parser.or_level()?;
        if parser.at != parser.tokens.len() {
            bail!(
                "unexpected {:?} in function {text:?}",
                parser.tokens[parser.at]
            );
        }
        Ok(expr)
    }

    /// Evaluate under `state`; every pin the expression names must have a value.
    pub fn eval(&self, state: &InputState) -> Result<bool> {
        Ok(match self {
            Expr::Const(v) => *v,
            Expr::Pin(p) => *state
                .get(p)
                .with_context(|| format!("pin {p} has no value"))?,
            Expr::Not(a) => !a.eval(state)?,
            Expr::And(a, b) => a.eval(state)? && b.eval(state)?,
            Expr::Or(a, b) => a.eval(state)? || b.eval(state)?,
            Expr::Xor(a, b) => a.eval(state)? ^ b.eval(state)?,
        })
    }

    /// Fully parenthesized Liberty text.
    pub fn to_liberty(&self) -> String {
        self.render("!", "&", "|", "^", "1", "0")
    }

    /// A Verilog continuous-assignment expression.
    pub fn to_verilog(&self) -> String {
        self.render("~", "&", "|", "^", "1'b1", "1'b0")
    }

    fn render(&self, not: &str, and: &str, or: &str, xor: &str, one: &str, zero: &str) -> String {
        let r = |e: &Expr| e.render(not, and, or, xor, one, zero);
        match self {
            Expr::Const(true) => one.to_string(),
            Expr::Const(false) => zero.to_string(),
            Expr::Pin(p) => p.clone(),
            Expr::Not(a) => format!("{not}{}", r(a)),
            Expr::And(a, b) => format!("({}{and}{})", r(a), r(b)),
            Expr::Or(a, b) => format!("({}{or}{})", r(a), r(b)),
            Expr::Xor(a, b) => format!("({}{xor}{})", r(a), r(b)),
        }
    }
}

/// A Liberty `when` condition for a full input state, e.g. `A&!B`.
pub fn state_condition(state: &InputState) -> String {
    state
        .iter()
        .map(|(pin, v)| if *v { pin.clone() } else { format!("!{pin}") })
        .collect::<Vec<_>>()
        .join("&")
}

/// The same condition as an SDF `COND` expression (Verilog operators), e.g. `A == 1'b1 && B == 1'b0`.
pub fn sdf_condition(state: &InputState) -> String {
    state
        .iter()
        .map(|(pin, v)| format!("{pin} == 1'b{}", u8::from(*v)))
        .collect::<Vec<_>>()
        .join(" && ")
}

/// Every assignment of `pins`, in binary counting order (first pin is the most significant).
pub fn all_states(pins: &[String]) -> Vec<InputState> {
    (0..1u32 << pins.len())
        .map(|code| {
            pins.iter()
                .enumerate()
                .map(|(i, p)| (p.clone(), code >> (pins.len() - 1 - i) & 1 == 1))
                .collect()
        })
        .collect()
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Not,
    Postfix,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokenize(text: &str) -> Result<Vec<Token>> {
    let mut out = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        i += 1;
        let token = match c {
            ' ' | '\t' | '"' => continue,
            '!' => Token::Not,
            '\'' => Token::Postfix,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let start = i - 1;
                while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                    i += 1;
                }
                Token::Name(chars[start..i].iter().collect())
            }
            other => bail!("character {other:?} not allowed in function {text:?}"),
        };
        // Liberty reads juxtaposition (`A B`, `A(B)`, `A' B`) as AND.
        let ends_operand = matches!(
            out.last(),
            Some(Token::Name(_) | Token::Close | Token::Postfix)
        );
        let starts_operand = matches!(token, Token::Name(_) | Token::Open | Token::Not);
        if ends_operand && starts_operand {
            out.push(Token::And);
        }
        out.push(token);
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
}

impl Parser {
    fn eat(&mut self, t: &Token) -> bool {
        if self.tokens.get(self.at) == Some(t) {
            self.at += 1;
            true
        } else {
            false
        }
    }

    fn or_level(&mut self) -> Result<Expr> {
        let mut left = self.xor_level()?;
        while self.eat(&Token::Or) {
            left = Expr::Or(Box::new(left), Box::new(self.xor_level()?));
        }
        Ok(left)
    }

    fn xor_level(&mut self) -> Result<Expr> {
        let mut left = self.and_level()?;
        while self.eat(&Token::Xor) {
            left = Expr::Xor(Box::new(left), Box::new(self.and_level()?));
        }
        Ok(left)
    }

    fn and_level(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.eat(&Token::And) {
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        if self.eat(&Token::Not) {
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }
        let mut e = self.atom()?;
        while self.eat(&Token::Postfix) {
            e = Expr::Not(Box::new(e));
        }
        Ok(e)
    }

    fn atom(&mut self) -> Result<Expr> {
        let token = self.tokens.get(self.at).cloned();
        self.at += 1;
        match token {
            Some(Token::Open) => {
                let e = self.or_level()?;
                if !self.eat(&Token::Close) {
                    bail!("missing ')'");
                }
                Ok(e)
            }
            Some(Token::Name(n)) if n == "0" || n == "1" => Ok(Expr::Const(n == "1")),
            Some(Token::Name(n)) => Ok(Expr::Pin(n)),
            other => bail!("expected a pin or '(' but found {other:?}"),
        }
    }
}
