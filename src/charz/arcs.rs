//! Timing arcs from a cell's functions: for each output and each input it depends on, every
//! side-input state that sensitizes the arc (the Boolean difference df/dx is true there),
//! and the timing sense those states imply.
use super::function::{all_states, Expr, InputState};
use super::CellSpec;
use anyhow::Result;
use serde::{Deserialize, Serialize};

/// A signal transition.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn both() -> [Edge; 2] {
        [Edge::Rise, Edge::Fall]
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    /// Logic level before the transition.
    pub fn starts_high(self) -> bool {
        self == Edge::Fall
    }

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// Liberty `timing_sense`.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl TimingSense {
    /// The sense of an arc whose states each say whether the output follows the input.
    pub fn combine(follows: impl IntoIterator<Item = bool>) -> TimingSense {
        let (mut any_follow, mut any_invert) = (false, false);
        for f in follows {
            any_follow |= f;
            any_invert |= !f;
        }
        match (any_follow, any_invert) {
            (true, false) => TimingSense::PositiveUnate,
            (false, true) => TimingSense::NegativeUnate,
            _ => TimingSense::NonUnate,
        }
    }

    pub fn liberty_name(self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
            TimingSense::NonUnate => "non_unate",
        }
    }
}

/// A side-input state under which toggling the arc's input toggles its output.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Sensitization {
    /// Values of every input except the arc's own.
    pub side: InputState,
    /// True when the output moves in the same direction as the input.
    pub follows_input: bool,
}

impl Sensitization {
    /// The output edge that an `input_edge` causes in this state.
    pub fn output_edge(&self, input_edge: Edge) -> Edge {
        if self.follows_input {
            input_edge
        } else {
            input_edge.opposite()
        }
    }

    /// The full input state before `input_edge` on `input`.
    pub fn initial_state(&self, input: &str, input_edge: Edge) -> InputState {
        let mut state = self.side.clone();
        state.insert(input.to_string(), input_edge.starts_high());
        state
    }
}

/// One input-to-output arc with all states that sensitize it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ArcPlan {
    pub output: String,
    pub input: String,
    pub sensitizations: Vec<Sensitization>,
}

impl ArcPlan {
    /// The sense the function predicts; the characterizer measures it (see `procedures`).
    pub fn sense(&self) -> TimingSense {
        TimingSense::combine(self.sensitizations.iter().map(|s| s.follows_input))
    }
}

/// Every side state of `inputs` (all but `input`) in which `input` toggles `function`, in
/// binary counting order of the side pins.
pub fn sensitizations(function: &Expr, inputs: &[String], input: &str) -> Result<Vec<Sensitization>> {
    let side_pins: Vec<String> = inputs.iter().filter(|p| *p != input).cloned().collect();
    let mut out = Vec::new();
    for side in all_states(&side_pins) {
        let at = |v: bool| -> Result<bool> {
            let mut s = side.clone();
            s.insert(input.to_string(), v);
            function.eval(&s)
        };
        let (low, high) = (at(false)?, at(true)?);
        if low != high {
            out.push(Sensitization {
                side,
                follows_input: high,
            });
        }
    }
    Ok(out)
}

/// Every arc of `cell`, in output then input order; inputs that never affect an output give no arc.
pub fn plan_arcs(cell: &CellSpec) -> Result<Vec<ArcPlan>> {
    let mut arcs = Vec::new();
    for output in &cell.outputs {
        let function = Expr::parse(&output.function)?;
        for input in &cell.inputs {
            let sensitizations = sensitizations(&function, &cell.inputs, input)?;
            if !sensitizations.is_empty() {
                arcs.push(ArcPlan {
                    output: output.name.clone(),
                    input: input.clone(),
                    sensitizations,
                });
            }
        }
    }
    Ok(arcs)
}
