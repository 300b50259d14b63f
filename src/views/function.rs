//! A cell's logic function, read from its Verilog model, cells/<cell>/<cell>.v (the single
//! source of the function): iverilog runs the model over every input vector, and each output's truth
//! table becomes a Liberty sum of products.
//!
//! Vectors where an output is `z` make it a three-state output: its `function` is minimized
//! over the driven vectors only (the `z` ones are don't-cares) and `three_state` is the sum
//! of products of the `z` vectors. A cell with such an output has no plain logic function:
//! it gets a pass-gate test ([`super::passgate`]) instead of NLDM arcs. An `x` on any vector
//! is an error (the model is incomplete).
//!
//! Complementary inputs: a model comment of the form `// HN must be the complement of H.`
//! (the cells already say so in words) declares that HN is always driven as !H. Vectors
//! that break it are never applied: the functions are read over the independent inputs
//! only (HN left out), and characterization drives HN as the exact complement of H.
use anyhow::{bail, Result};
use std::path::Path;

/// One output's function as read from the model.
#[derive(Debug, Clone, PartialEq)]
pub struct OutputLogic {
    pub name: String,
    /// Liberty sum of products over the driven vectors.
    pub function: String,
    /// Liberty condition under which the output is not driven (`z`), if any.
    pub three_state: Option<String>,
    /// The simulated value per vector (`0`, `1` or `z`), vector `i` = inputs as binary, first input MSB.
    pub truth_table: Vec<char>,
}

/// An input always driven as the complement of another.
#[derive(Debug, Clone, PartialEq)]
pub struct Complement {
    pub pin: String,
    pub of: String,
}

/// The functions of all outputs of a cell.
#[derive(Debug, Clone, PartialEq)]
pub struct CellLogic {
    /// Every input pin, sorted.
    pub pins: Vec<String>,
    pub complements: Vec<Complement>,
    /// The independent inputs (`pins` without the complement pins): the functions and truth
    /// tables are over these.
    pub inputs: Vec<String>,
    pub outputs: Vec<OutputLogic>,
}

impl CellLogic {
    /// True when `state` (over all pins) respects every complement.
    pub fn legal(&self, state: &crate::charz::function::InputState) -> bool {
        self.complements
            .iter()
            .all(|c| state.get(&c.pin) != state.get(&c.of))
    }

    /// True when every output is a plain Boolean function (no `z` anywhere).
    pub fn is_plain(&self) -> bool {
        self.outputs.iter().all(|o| o.three_state.is_none())
    }

    pub fn output(&self, name: &str) -> Option<&OutputLogic> {
        self.outputs.iter().find(|o| o.name == name)
    }
}

/// Complement declarations in model text: `<PIN> must be the complement of <PIN>`.
pub fn complements(text: &str) -> Vec<Complement> {
    let key = "must be the complement of";
    let word = |s: &str, last: bool| -> Option<String> {
        let mut ws = s
            .split(|c: char| !(c.is_alphanumeric() || c == '_'))
            .filter(|w| !w.is_empty());
        let w = if last { ws.next_back() } else { ws.next() };
        w.map(str::to_string)
    };
    let mut out = Vec::new();
    for line in text.lines().filter_map(|l| l.trim().strip_prefix("//")) {
        if let Some(i) = line.find(key) {
            if let (Some(pin), Some(of)) =
                (word(&line[..i], true), word(&line[i + key.len()..], false))
            {
                out.push(Complement { pin, of });
            }
        }
    }
    out
}

/// Simulate module `module` in `model` over every vector of `inputs` and read back `outputs`.
/// Only signal ports are connected; `work_dir` receives the testbench.
pub fn from_verilog(
    model: &Path,
    module: &str,
    inputs: &[String],
    outputs: &[String],
    work_dir: &Path,
) -> Result<CellLogic> {
    let tables = crate::charz::verilog::truth_table(model, module, inputs, outputs, &[], work_dir)?;
    let model_text = std::fs::read_to_string(model)?;
    let comps = complements(&model_text);
    for c in &comps {
        if !inputs.contains(&c.pin) || !inputs.contains(&c.of) || c.pin == c.of {
            bail!(
                "{}: complement {} of {} names a pin that is not an input",
                model.display(),
                c.pin,
                c.of
            );
        }
    }
    let independent: Vec<String> = inputs
        .iter()
        .filter(|p| !comps.iter().any(|c| &c.pin == *p))
        .cloned()
        .collect();
    let m = independent.len();
    // Full vector code of each independent vector: complement pins take the inverse of their pin.
    let full_code = |code: usize| -> usize {
        let value = |pin: &str| -> bool {
            match comps.iter().find(|c| c.pin == pin) {
                Some(c) => {
                    let k = independent
                        .iter()
                        .position(|p| *p == c.of)
                        .expect("checked above");
                    code >> (m - 1 - k) & 1 == 0
                }
                None => {
                    let k = independent
                        .iter()
                        .position(|p| p == pin)
                        .expect("independent");
                    code >> (m - 1 - k) & 1 == 1
                }
            }
        };
        inputs.iter().fold(0, |acc, p| acc << 1 | value(p) as usize)
    };
    let tables: Vec<Vec<char>> = tables
        .iter()
        .map(|t| (0..1 << m).map(|c| t[full_code(c)]).collect())
        .collect();
    let inputs = &independent;
    let n = m;
    let mut logic = CellLogic {
        pins: logic_pins(model, inputs, &comps),
        complements: comps.clone(),
        inputs: inputs.to_vec(),
        outputs: Vec::new(),
    };
    for (name, table) in outputs.iter().zip(tables) {
        let mut ones = Vec::new();
        let mut zs = Vec::new();
        for (code, v) in table.iter().enumerate() {
            match v {
                '1' => ones.push(code),
                '0' => {}
                'z' => zs.push(code),
                other => bail!(
                    "{module} output {name} is {other:?} for inputs {code:0n$b} ({}): the model must drive 0, 1 or z",
                    inputs.join(" ")
                ),
            }
        }
        let function = sum_of_products(inputs, &ones, &zs);
        let all_z: Vec<usize> = zs.clone();
        let three_state = (!zs.is_empty()).then(|| sum_of_products(inputs, &all_z, &[]));
        logic.outputs.push(OutputLogic {
            name: name.clone(),
            function,
            three_state,
            truth_table: table,
        });
    }
    Ok(logic)
}

fn logic_pins(_model: &Path, independent: &[String], comps: &[Complement]) -> Vec<String> {
    let mut pins: Vec<String> = independent
        .iter()
        .cloned()
        .chain(comps.iter().map(|c| c.pin.clone()))
        .collect();
    pins.sort();
    pins
}

/// A minimal-ish Liberty sum of products (Quine-McCluskey prime implicants, then essential
/// primes and a greedy cover in a fixed order) covering `ones` with `dont_cares` free.
/// Products are written with `&` and `!`, joined with `|`; `0` and `1` for constants.
pub fn sum_of_products(pins: &[String], ones: &[usize], dont_cares: &[usize]) -> String {
    let n = pins.len();
    if ones.is_empty() {
        return "0".into();
    }
    if ones.len() + dont_cares.len() == 1 << n {
        return "1".into();
    }
    // An implicant: (value bits, mask of don't-care bits).
    let mut current: Vec<(usize, usize)> = ones.iter().chain(dont_cares).map(|&m| (m, 0)).collect();
    current.sort();
    current.dedup();
    let mut primes: Vec<(usize, usize)> = Vec::new();
    while !current.is_empty() {
        let mut next = Vec::new();
        let mut used = vec![false; current.len()];
        for i in 0..current.len() {
            for j in i + 1..current.len() {
                let (a, ma) = current[i];
                let (b, mb) = current[j];
                if ma == mb && (a ^ b).count_ones() == 1 {
                    used[i] = true;
                    used[j] = true;
                    next.push((a & b, ma | (a ^ b)));
                }
            }
        }
        for (k, imp) in current.iter().enumerate() {
            if !used[k] {
                primes.push(*imp);
            }
        }
        next.sort();
        next.dedup();
        current = next;
    }
    primes.sort();
    primes.dedup();
    let covers = |(v, m): (usize, usize), x: usize| x & !m == v & !m;
    // Essential primes first, then the prime covering most remaining minterms (fewest literals on ties).
    let mut remaining: Vec<usize> = ones.to_vec();
    let mut chosen: Vec<(usize, usize)> = Vec::new();
    for &x in ones {
        let covering: Vec<_> = primes.iter().filter(|p| covers(**p, x)).collect();
        if covering.len() == 1 && !chosen.contains(covering[0]) {
            chosen.push(*covering[0]);
        }
    }
    remaining.retain(|&x| !chosen.iter().any(|p| covers(*p, x)));
    while !remaining.is_empty() {
        let best = primes
            .iter()
            .max_by_key(|p| {
                let hits = remaining.iter().filter(|&&x| covers(**p, x)).count();
                (hits, p.1.count_ones(), std::cmp::Reverse(**p))
            })
            .copied()
            .expect("primes cover every minterm");
        chosen.push(best);
        remaining.retain(|&x| !covers(best, x));
    }
    chosen.sort_by_key(|&(v, m)| (std::cmp::Reverse(m.count_ones()), v));
    let products: Vec<String> = chosen
        .iter()
        .map(|&(v, m)| {
            let literals: Vec<String> = (0..n)
                .filter(|i| m >> (n - 1 - i) & 1 == 0)
                .map(|i| {
                    if v >> (n - 1 - i) & 1 == 1 {
                        pins[i].clone()
                    } else {
                        format!("!{}", pins[i])
                    }
                })
                .collect();
            literals.join("&")
        })
        .collect();
    if products.len() == 1 {
        products[0].clone()
    } else {
        products
            .iter()
            .map(|p| {
                if p.contains('&') {
                    format!("({p})")
                } else {
                    p.clone()
                }
            })
            .collect::<Vec<_>>()
            .join("|")
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charz::function::{all_states, Expr};

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|s| s.to_string()).collect()
    }

    fn check(names: &[&str], f: impl Fn(usize) -> bool) {
        let p = pins(names);
        let ones: Vec<usize> = (0..1 << p.len()).filter(|&c| f(c)).collect();
        let text = sum_of_products(&p, &ones, &[]);
        let e = Expr::parse(&text).unwrap();
        for (code, state) in all_states(&p).iter().enumerate() {
            assert_eq!(e.eval(state).unwrap(), f(code), "{text} at {code}");
        }
    }

    #[test]
    fn sum_of_products_reproduces_every_function_of_three_inputs() {
        for table in 0..256usize {
            check(&["A", "B", "C"], |c| table >> c & 1 == 1);
        }
    }

    #[test]
    fn sum_of_products_is_readable() {
        let p = pins(&["A0", "A1", "S"]);
        // Y = !(S ? A1 : A0): codes A0 A1 S.
        let ones: Vec<usize> = (0..8)
            .filter(|c| {
                let (a0, a1, s) = (c >> 2 & 1, c >> 1 & 1, c & 1);
                (if s == 1 { a1 } else { a0 }) == 0
            })
            .collect();
        assert_eq!(sum_of_products(&p, &ones, &[]), "(!A0&!S)|(!A1&S)");
        // tg: Y = A where EN&!EN_B, else don't care.
        let p = pins(&["A", "EN", "EN_B"]);
        let z: Vec<usize> = (0..8)
            .filter(|c| !(c >> 1 & 1 == 1 && c & 1 == 0))
            .collect();
        assert_eq!(sum_of_products(&p, &[6], &z), "A");
        assert_eq!(sum_of_products(&p, &z, &[]), "!EN|EN_B");
        assert_eq!(sum_of_products(&p, &[], &[]), "0");
    }
}
