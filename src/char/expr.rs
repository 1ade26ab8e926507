//! Liberty boolean expressions (functions and `when` conditions), read with OpenSTA's precedence.

use std::collections::BTreeMap;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Operator {
    And,
    Or,
    Xor,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    Binary(Operator, Box<Expr>, Box<Expr>),
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Postfix,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>, String> {
    let mut found = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_ascii_alphanumeric() || c == '_' {
            let mut word = String::new();
            while let Some(&c) = chars.peek() {
                if !(c.is_ascii_alphanumeric() || c == '_') {
                    break;
                }
                word.push(c);
                chars.next();
            }
            found.push(match word.as_str() {
                "0" => Token::Constant(false),
                "1" => Token::Constant(true),
                _ if word.starts_with(|c: char| c.is_ascii_digit()) => return Err(format!("'{word}' is no pin name")),
                _ => Token::Name(word),
            });
            continue;
        }
        chars.next();
        found.push(match c {
            '!' => Token::Not,
            '\'' => Token::Postfix,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            _ if c.is_whitespace() => continue,
            _ => return Err(format!("'{c}' is no Liberty operator")),
        });
    }
    Ok(found)
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn next(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.at).cloned();
        self.at += 1;
        token
    }

    fn atom(&mut self) -> Result<Expr, String> {
        let mut value = match self.next() {
            Some(Token::Not) => Expr::Not(Box::new(self.atom()?)),
            Some(Token::Open) => {
                let inner = self.either()?;
                if self.next() != Some(Token::Close) {
                    return Err("a parenthesis is not closed".to_string());
                }
                inner
            }
            Some(Token::Name(name)) => Expr::Pin(name),
            Some(Token::Constant(level)) => Expr::Constant(level),
            Some(other) => return Err(format!("{other:?} where a pin or constant belongs")),
            None => return Err("it ends where a pin or constant belongs".to_string()),
        };
        while self.peek() == Some(&Token::Postfix) {
            self.at += 1;
            value = Expr::Not(Box::new(value));
        }
        Ok(value)
    }

    fn unequal(&mut self) -> Result<Expr, String> {
        let mut value = self.atom()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            value = Expr::Binary(Operator::Xor, Box::new(value), Box::new(self.atom()?));
        }
        Ok(value)
    }

    /// A space between two operands is an AND, as in Liberty.
    fn both(&mut self) -> Result<Expr, String> {
        let mut value = self.unequal()?;
        while !matches!(self.peek(), None | Some(Token::Close) | Some(Token::Or)) {
            if self.peek() == Some(&Token::And) {
                self.at += 1;
            }
            value = Expr::Binary(Operator::And, Box::new(value), Box::new(self.unequal()?));
        }
        Ok(value)
    }

    fn either(&mut self) -> Result<Expr, String> {
        let mut value = self.both()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            value = Expr::Binary(Operator::Or, Box::new(value), Box::new(self.both()?));
        }
        Ok(value)
    }
}

/// Reads a function or condition. The message says what is wrong, without the text itself.
pub fn parse(text: &str) -> Result<Expr, String> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0 };
    if parser.tokens.is_empty() {
        return Err("it is empty".to_string());
    }
    let value = parser.either()?;
    if parser.at < parser.tokens.len() {
        return Err("a closing parenthesis has no opening one".to_string());
    }
    Ok(value)
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Style {
    Liberty,
    Verilog,
}

impl Expr {
    /// Every pin named, each once, sorted.
    pub fn pins(&self) -> Vec<String> {
        let mut names = Vec::new();
        self.collect(&mut names);
        names.sort();
        names.dedup();
        names
    }

    fn collect(&self, names: &mut Vec<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Pin(name) => names.push(name.clone()),
            Expr::Not(inner) => inner.collect(names),
            Expr::Binary(_, left, right) => {
                left.collect(names);
                right.collect(names);
            }
        }
    }

    /// The value with the given pin levels. A pin that is not given reads as 0.
    pub fn evaluate(&self, levels: &BTreeMap<String, bool>) -> bool {
        match self {
            Expr::Constant(level) => *level,
            Expr::Pin(name) => levels.get(name).copied().unwrap_or(false),
            Expr::Not(inner) => !inner.evaluate(levels),
            Expr::Binary(operator, left, right) => {
                let (left, right) = (left.evaluate(levels), right.evaluate(levels));
                match operator {
                    Operator::And => left && right,
                    Operator::Or => left || right,
                    Operator::Xor => left ^ right,
                }
            }
        }
    }

    /// Liberty text with `!`, `&`, `|` and `^`, parenthesised so that no reader's precedence matters.
    pub fn liberty(&self) -> String {
        self.text(Style::Liberty, None)
    }

    /// The same expression with Verilog operators.
    pub fn verilog(&self) -> String {
        self.text(Style::Verilog, None)
    }

    fn text(&self, style: Style, outer: Option<Operator>) -> String {
        match self {
            Expr::Constant(level) => match (style, level) {
                (Style::Liberty, false) => "0".to_string(),
                (Style::Liberty, true) => "1".to_string(),
                (Style::Verilog, false) => "1'b0".to_string(),
                (Style::Verilog, true) => "1'b1".to_string(),
            },
            Expr::Pin(name) => name.clone(),
            Expr::Not(inner) => {
                let sign = if style == Style::Liberty { "!" } else { "~" };
                let operand = inner.text(style, None);
                match **inner {
                    Expr::Binary(..) => format!("{sign}({operand})"),
                    _ => format!("{sign}{operand}"),
                }
            }
            Expr::Binary(operator, left, right) => {
                let sign = match operator {
                    Operator::And => "&",
                    Operator::Or => "|",
                    Operator::Xor => "^",
                };
                let body = format!("{} {sign} {}", left.text(style, Some(*operator)), right.text(style, Some(*operator)));
                match outer {
                    Some(other) if other != *operator => format!("({body})"),
                    _ => body,
                }
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn levels(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
    }

    #[test]
    fn xor_binds_tighter_than_and() {
        let expression = parse("A & B ^ C").unwrap();
        assert_eq!(expression.liberty(), "A & (B ^ C)");
        assert_eq!(expression.verilog(), "A & (B ^ C)");
    }

    #[test]
    fn and_binds_tighter_than_or() {
        assert_eq!(parse("A | B & C").unwrap().liberty(), "A | (B & C)");
        assert_eq!(parse("A + B * C").unwrap().liberty(), "A | (B & C)");
    }

    #[test]
    fn space_is_and_and_quote_is_not() {
        assert_eq!(parse("A B'").unwrap().liberty(), "A & !B");
        assert_eq!(parse("(A^B)'").unwrap().verilog(), "~(A ^ B)");
    }

    #[test]
    fn majority_keeps_its_groups() {
        let expression = parse("(A&B)|(A&CI)|(B&CI)").unwrap();
        assert_eq!(expression.liberty(), "(A & B) | (A & CI) | (B & CI)");
        assert_eq!(expression.pins(), ["A", "B", "CI"]);
    }

    #[test]
    fn constants_in_both_styles() {
        assert_eq!(parse("1").unwrap().verilog(), "1'b1");
        assert_eq!(parse("!0").unwrap().liberty(), "!0");
    }

    #[test]
    fn evaluates_xnor() {
        let expression = parse("!(A^B)").unwrap();
        assert!(expression.evaluate(&levels(&[("A", true), ("B", true)])));
        assert!(!expression.evaluate(&levels(&[("A", true), ("B", false)])));
        assert!(expression.evaluate(&levels(&[])));
    }

    #[test]
    fn garbled_text_is_refused() {
        for text in ["", "A &", "(A | B", "A | B)", "A # B", "2A", "A && B"] {
            assert!(parse(text).is_err(), "'{text}' was read");
        }
    }
}
