//! Ports and output functions of a cell, read from its Verilog model in `cells/`.

use std::collections::BTreeMap;

use crate::error::{Error, Result};

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Input(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn eval(&self, values: &BTreeMap<String, bool>) -> bool {
        match self {
            Expr::Constant(level) => *level,
            Expr::Input(name) => values[name],
            Expr::Not(a) => !a.eval(values),
            Expr::And(a, b) => a.eval(values) && b.eval(values),
            Expr::Xor(a, b) => a.eval(values) ^ b.eval(values),
            Expr::Or(a, b) => a.eval(values) || b.eval(values),
        }
    }

    /// The function in Liberty syntax, fully bracketed.
    pub fn liberty(&self) -> String {
        match self {
            Expr::Constant(level) => if *level { "1" } else { "0" }.to_string(),
            Expr::Input(name) => name.clone(),
            Expr::Not(a) => format!("!{}", a.liberty()),
            Expr::And(a, b) => format!("({}&{})", a.liberty(), b.liberty()),
            Expr::Xor(a, b) => format!("({}^{})", a.liberty(), b.liberty()),
            Expr::Or(a, b) => format!("({}|{})", a.liberty(), b.liberty()),
        }
    }

    fn inputs(&self, found: &mut Vec<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Input(name) => {
                if !found.contains(name) {
                    found.push(name.clone());
                }
            }
            Expr::Not(a) => a.inputs(found),
            Expr::And(a, b) | Expr::Xor(a, b) | Expr::Or(a, b) => {
                a.inputs(found);
                b.inputs(found);
            }
        }
    }
}

/// A cell's logic as its Verilog model states it.
#[derive(Debug, Clone, PartialEq)]
pub struct Logic {
    pub name: String,
    pub inputs: Vec<String>,
    /// outputs in port order, each with its function
    pub outputs: Vec<(String, Expr)>,
}

impl Logic {
    pub fn load(path: &str) -> Result<Logic> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::in_file(path, format!("cannot read: {e}")))?;
        Logic::parse(path, &text)
    }

    pub fn parse(path: &str, text: &str) -> Result<Logic> {
        let mut name = None;
        let mut inputs = Vec::new();
        let mut output_names = Vec::new();
        let mut functions = BTreeMap::new();
        for (index, raw) in text.lines().enumerate() {
            let line_number = index + 1;
            let line = raw.split("//").next().unwrap_or("").trim();
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.first().copied() {
                Some("module") => {
                    let rest = line["module".len()..].trim();
                    let ident: String = rest.chars().take_while(|c| c.is_ascii_alphanumeric() || *c == '_').collect();
                    if ident.is_empty() {
                        return Err(Error::at(path, line_number, "module without a name"));
                    }
                    name = Some(ident);
                }
                Some("input") | Some("output") => {
                    let port = words
                        .iter()
                        .skip(1)
                        .filter(|word| **word != "wire")
                        .map(|word| word.trim_end_matches([',', ';', ')']))
                        .find(|word| !word.is_empty())
                        .ok_or_else(|| Error::at(path, line_number, "port without a name"))?;
                    if words[0] == "input" {
                        inputs.push(port.to_string());
                    } else {
                        output_names.push(port.to_string());
                    }
                }
                Some("assign") => {
                    let body = line["assign".len()..].trim().trim_end_matches(';');
                    let (target, expression) = body
                        .split_once('=')
                        .ok_or_else(|| Error::at(path, line_number, "assign without '='"))?;
                    let target = target.trim().to_string();
                    let expr = parse_expression(expression)
                        .map_err(|message| Error::at(path, line_number, message))?;
                    if functions.insert(target.clone(), (expr, line_number)).is_some() {
                        return Err(Error::at(path, line_number, format!("'{target}' is assigned twice")));
                    }
                }
                _ => {}
            }
        }
        let name = name.ok_or_else(|| Error::in_file(path, "no module"))?;
        let mut outputs = Vec::new();
        for output in &output_names {
            let (expr, line) = functions
                .remove(output)
                .ok_or_else(|| Error::in_file(path, format!("output '{output}' has no assign")))?;
            let mut used = Vec::new();
            expr.inputs(&mut used);
            if let Some(unknown) = used.iter().find(|name| !inputs.contains(name)) {
                return Err(Error::at(path, line, format!("'{unknown}' is no input of {name}")));
            }
            outputs.push((output.clone(), expr));
        }
        if let Some((target, (_, line))) = functions.into_iter().next() {
            return Err(Error::at(path, line, format!("'{target}' is no output of {name}")));
        }
        Ok(Logic { name, inputs, outputs })
    }

    /// Every assignment of the inputs, the first input as the most significant bit.
    pub fn states(&self) -> Vec<BTreeMap<String, bool>> {
        let count = self.inputs.len();
        (0..1usize << count)
            .map(|code| {
                self.inputs
                    .iter()
                    .enumerate()
                    .map(|(index, name)| (name.clone(), code >> (count - 1 - index) & 1 == 1))
                    .collect()
            })
            .collect()
    }

    /// A Liberty condition that fixes every named input, in port order.
    pub fn condition(&self, state: &BTreeMap<String, bool>, leave_out: Option<&str>) -> String {
        self.inputs
            .iter()
            .filter(|name| Some(name.as_str()) != leave_out)
            .map(|name| if state[name] { name.clone() } else { format!("!{name}") })
            .collect::<Vec<_>>()
            .join(" & ")
    }
}

struct Parser<'a> {
    tokens: Vec<&'a str>,
    position: usize,
}

/// One-bit constants of a tie cell's model.
const CONSTANTS: [(&str, bool); 2] = [("1'b0", false), ("1'b1", true)];

fn tokens(text: &str) -> std::result::Result<Vec<&str>, String> {
    let mut found = Vec::new();
    let mut start = None;
    let mut skip_to = 0;
    for (index, c) in text.char_indices() {
        if index < skip_to {
            continue;
        }
        if start.is_none() {
            if let Some((constant, _)) = CONSTANTS.iter().find(|(constant, _)| text[index..].starts_with(constant)) {
                let end = index + constant.len();
                if !text[end..].starts_with(|c: char| c.is_ascii_alphanumeric() || c == '_') {
                    found.push(&text[index..end]);
                    skip_to = end;
                    continue;
                }
            }
        }
        let in_name = c.is_ascii_alphanumeric() || c == '_';
        match (start, in_name) {
            (None, true) => start = Some(index),
            (Some(begin), false) => {
                found.push(&text[begin..index]);
                start = None;
            }
            _ => {}
        }
        if !in_name {
            match c {
                '~' | '&' | '^' | '|' | '(' | ')' => found.push(&text[index..index + 1]),
                c if c.is_whitespace() => {}
                _ => return Err(format!("'{c}' is not an operator of the model")),
            }
        }
    }
    if let Some(begin) = start {
        found.push(&text[begin..]);
    }
    Ok(found)
}

fn parse_expression(text: &str) -> std::result::Result<Expr, String> {
    let mut parser = Parser { tokens: tokens(text)?, position: 0 };
    let expr = parser.or()?;
    if parser.position != parser.tokens.len() {
        return Err(format!("unexpected '{}' in the function", parser.tokens[parser.position]));
    }
    Ok(expr)
}

impl<'a> Parser<'a> {
    fn peek(&self) -> Option<&'a str> {
        self.tokens.get(self.position).copied()
    }

    fn or(&mut self) -> std::result::Result<Expr, String> {
        let mut left = self.xor()?;
        while self.peek() == Some("|") {
            self.position += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> std::result::Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some("^") {
            self.position += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> std::result::Result<Expr, String> {
        let mut left = self.unary()?;
        while self.peek() == Some("&") {
            self.position += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> std::result::Result<Expr, String> {
        match self.peek() {
            Some("~") => {
                self.position += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some("(") => {
                self.position += 1;
                let inner = self.or()?;
                if self.peek() != Some(")") {
                    return Err("a '(' is not closed".to_string());
                }
                self.position += 1;
                Ok(inner)
            }
            Some(token) if token.contains('\'') => {
                let (_, level) = CONSTANTS.iter().find(|(constant, _)| *constant == token).expect("only constants hold a quote");
                self.position += 1;
                Ok(Expr::Constant(*level))
            }
            Some(token) if token.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') => {
                self.position += 1;
                Ok(Expr::Input(token.to_string()))
            }
            Some(token) => Err(format!("unexpected '{token}' in the function")),
            None => Err("the function ends early".to_string()),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const ADDER: &str = "module fa (\n input wire A,\n input wire B,\n input wire CI,\n output wire S,\n output wire CO,\n inout wire VDD,\n inout wire VSS\n);\n assign S = A ^ B ^ CI;\n assign CO = (A & B) | (A & CI) | (B & CI);\nendmodule\n";

    #[test]
    fn adder_functions() {
        let logic = Logic::parse("fa.v", ADDER).unwrap();
        assert_eq!(logic.inputs, ["A", "B", "CI"]);
        let states = logic.states();
        assert_eq!(states.len(), 8);
        for state in &states {
            let count = state.values().filter(|v| **v).count();
            assert_eq!(logic.outputs[0].1.eval(state), count % 2 == 1);
            assert_eq!(logic.outputs[1].1.eval(state), count >= 2);
        }
        assert_eq!(logic.outputs[1].1.liberty(), "(((A&B)|(A&CI))|(B&CI))");
    }

    #[test]
    fn precedence_and_before_xor_before_or() {
        let expr = parse_expression("A | B ^ C & D").unwrap();
        assert_eq!(expr.liberty(), "(A|(B^(C&D)))");
        let expr = parse_expression("~(A ^ B)").unwrap();
        assert_eq!(expr.liberty(), "!(A^B)");
    }

    #[test]
    fn condition_leaves_out_the_switching_input() {
        let logic = Logic::parse("fa.v", ADDER).unwrap();
        let state = &logic.states()[5];
        assert_eq!(logic.condition(state, None), "A & !B & CI");
        assert_eq!(logic.condition(state, Some("B")), "A & CI");
    }

    const TIE: &str = "module tie (\n output wire HI,\n output wire LO,\n inout wire VDD,\n inout wire VSS\n);\n assign HI = 1'b1;\n assign LO = 1'b0;\nendmodule\n";

    #[test]
    fn tie_has_no_inputs_and_constant_outputs() {
        let logic = Logic::parse("tie.v", TIE).unwrap();
        assert!(logic.inputs.is_empty());
        let states = logic.states();
        assert_eq!(states.len(), 1);
        assert!(states[0].is_empty());
        assert_eq!(logic.condition(&states[0], None), "");
        let outputs: Vec<(&str, bool, String)> =
            logic.outputs.iter().map(|(name, expr)| (name.as_str(), expr.eval(&states[0]), expr.liberty())).collect();
        assert_eq!(outputs, [("HI", true, "1".to_string()), ("LO", false, "0".to_string())]);
    }

    #[test]
    fn constants_mix_with_inputs() {
        assert_eq!(parse_expression("A & 1'b1").unwrap().liberty(), "(A&1)");
        assert_eq!(parse_expression("~1'b0|B").unwrap().liberty(), "(!0|B)");
        assert_eq!(parse_expression("(1'b0)").unwrap(), Expr::Constant(false));
    }

    #[test]
    fn garbled_constants_are_refused() {
        for text in ["1'b2", "1'bx", "2'b11", "1'b10", "1'b", "A1'b1", "'b1"] {
            assert!(parse_expression(text).is_err(), "'{text}' was read");
        }
    }

    #[test]
    fn garbled_models_are_refused() {
        for (text, message) in [
            ("module m (input wire A, output wire Y);\n assign Y = A +;\nendmodule", "operator"),
            ("module m (\n input wire A,\n output wire Y\n);\n assign Y = (A;\nendmodule", "not closed"),
            ("module m (\n input wire A,\n output wire Y\n);\nendmodule", "no assign"),
            ("module m (\n input wire A,\n output wire Y\n);\n assign Y = Q;\nendmodule", "no input"),
            ("module m (\n input wire A,\n output wire Y\n);\n assign Y = A;\n assign Y = ~A;\nendmodule", "twice"),
            ("module m (\n input wire A,\n output wire Y\n);\n assign Y = A;\n assign Z = A;\nendmodule", "no output"),
        ] {
            let error = Logic::parse("m.v", text).unwrap_err();
            assert!(error.to_string().contains(message), "{error}");
        }
    }
}
