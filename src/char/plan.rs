//! The arcs to characterise: every input to every output it can change, split by the side inputs.

use crate::char::function::Logic;
use crate::char::model::Sense;

/// One arc in one state of the side inputs.
#[derive(Debug, Clone, PartialEq)]
pub struct PlannedArc {
    pub input: String,
    pub output: String,
    /// Liberty condition on the side inputs
    pub when: String,
    /// level of every input other than `input`
    pub side: Vec<(String, bool)>,
    pub sense: Sense,
}

pub fn arcs(logic: &Logic) -> Vec<PlannedArc> {
    let mut found = Vec::new();
    for (output, expr) in &logic.outputs {
        for input in &logic.inputs {
            for state in logic.states().into_iter().filter(|state| !state[input]) {
                let low = expr.eval(&state);
                let mut high_state = state.clone();
                high_state.insert(input.clone(), true);
                let high = expr.eval(&high_state);
                if low == high {
                    continue;
                }
                let side: Vec<(String, bool)> = logic
                    .inputs
                    .iter()
                    .filter(|name| *name != input)
                    .map(|name| (name.clone(), state[name]))
                    .collect();
                found.push(PlannedArc {
                    input: input.clone(),
                    output: output.clone(),
                    when: logic.condition(&state, Some(input)),
                    side,
                    sense: if high { Sense::Positive } else { Sense::Negative },
                });
            }
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    fn logic(text: &str) -> Logic {
        Logic::parse("test.v", text).unwrap()
    }

    #[test]
    fn inverter_has_one_negative_arc() {
        let found = arcs(&logic("module inv (\n input wire A,\n output wire Y\n);\n assign Y = ~A;\nendmodule"));
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].sense, Sense::Negative);
        assert_eq!(found[0].when, "");
    }

    #[test]
    fn xor_arcs_change_sense_with_the_side_input() {
        let found = arcs(&logic(
            "module x (\n input wire A,\n input wire B,\n output wire X\n);\n assign X = A ^ B;\nendmodule",
        ));
        let from_a: Vec<_> = found.iter().filter(|arc| arc.input == "A").collect();
        assert_eq!(from_a.len(), 2);
        assert_eq!((from_a[0].when.as_str(), from_a[0].sense), ("!B", Sense::Positive));
        assert_eq!((from_a[1].when.as_str(), from_a[1].sense), ("B", Sense::Negative));
    }

    #[test]
    fn tie_and_constant_outputs_have_no_arcs() {
        let tie = logic("module tie (\n output wire HI,\n output wire LO\n);\n assign HI = 1'b1;\n assign LO = 1'b0;\nendmodule");
        assert!(arcs(&tie).is_empty());
        let found = arcs(&logic(
            "module half (\n input wire A,\n output wire Y,\n output wire K\n);\n assign Y = ~A;\n assign K = 1'b1;\nendmodule",
        ));
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].output, "Y");
    }

    #[test]
    fn carry_depends_on_an_input_only_where_the_others_differ() {
        let found = arcs(&logic(
            "module fa (\n input wire A,\n input wire B,\n input wire CI,\n output wire CO\n);\n assign CO = (A & B) | (A & CI) | (B & CI);\nendmodule",
        ));
        let from_ci: Vec<_> = found.iter().filter(|arc| arc.input == "CI").map(|arc| arc.when.as_str()).collect();
        assert_eq!(from_ci, ["!A & B", "A & !B"]);
        assert!(found.iter().all(|arc| arc.sense == Sense::Positive));
    }
}
