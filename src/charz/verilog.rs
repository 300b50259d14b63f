//! Verilog functional views: writing a model with a specify block from a characterization,
//! and checking any model against the Liberty functions by running iverilog over every
//! input vector.
use super::function::{all_states, Expr};
use super::{CellCharacterization, CellSpec};
use crate::tool;
use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::Path;

/// A functional model: `assign` per output and a specify block with the delays of the
/// middle table point of each arc (ns).
pub fn write_model(c: &CellCharacterization) -> Result<String> {
    let spec = &c.cell;
    let s = &spec.supplies;
    let mut v = String::new();
    writeln!(
        v,
        "// {}: functional model with path delays at {} (gatelabs::charz)",
        spec.name,
        c.corner.name()
    )?;
    writeln!(v, "`timescale 1ns / 1ps")?;
    writeln!(v, "`celldefine")?;
    let outputs: Vec<&str> = spec.outputs.iter().map(|o| o.name.as_str()).collect();
    let ports: Vec<&str> = outputs
        .iter()
        .cloned()
        .chain(spec.inputs.iter().map(String::as_str))
        .collect();
    writeln!(v, "module {} (\n    {}", spec.name, ports.join(",\n    "))?;
    writeln!(
        v,
        "`ifdef USE_POWER_PINS\n    , {}, {}, {}, {}\n`endif\n);",
        s.power, s.ground, s.nwell, s.pwell
    )?;
    for o in &outputs {
        writeln!(v, "    output {o};")?;
    }
    for i in &spec.inputs {
        writeln!(v, "    input {i};")?;
    }
    writeln!(
        v,
        "`ifdef USE_POWER_PINS\n    inout {}, {}, {}, {};\n`endif",
        s.power, s.ground, s.nwell, s.pwell
    )?;
    for o in &spec.outputs {
        writeln!(
            v,
            "    assign {} = {};",
            o.name,
            Expr::parse(&o.function)?.to_verilog()
        )?;
    }
    writeln!(v, "    specify")?;
    for arc in &c.arcs {
        let mid =
            |t: &super::table::Table| t.values[t.values.len() / 2][t.index_2.len() / 2].max(0.0);
        writeln!(
            v,
            "        ({} => {}) = ({:.4}, {:.4});",
            arc.input,
            arc.output,
            mid(&arc.cell_rise),
            mid(&arc.cell_fall)
        )?;
    }
    writeln!(v, "    endspecify\nendmodule\n`endcelldefine")?;
    Ok(v)
}

/// One input vector on which the model and the function disagree.
#[derive(Debug, Clone, PartialEq)]
pub struct Mismatch {
    /// Input values, first input as the most significant bit.
    pub inputs: String,
    pub output: String,
    pub expected: char,
    /// What the simulation printed: `0`, `1`, `x` or `z`.
    pub simulated: char,
}

/// Outcome of running a model over every input vector.
#[derive(Debug, Clone)]
pub struct VerilogCheck {
    pub vectors: usize,
    pub mismatches: Vec<Mismatch>,
}

/// Port names of module `name`, outside any `ifdef` section of the header.
fn module_ports(text: &str, name: &str) -> Result<Vec<String>> {
    let start = text
        .match_indices("module")
        .map(|(i, _)| i)
        .find(|&i| {
            text[i + 6..].trim_start().starts_with(name)
                && text[i + 6..].trim_start()[name.len()..]
                    .trim_start()
                    .starts_with('(')
        })
        .with_context(|| format!("no module {name}"))?;
    let header = &text[start
        ..start
            + text[start..]
                .find(");")
                .context("unterminated module header")?];
    let mut ports = Vec::new();
    let mut skipping = false;
    for line in header.lines() {
        let l = line.trim();
        if l.starts_with("`ifdef") || l.starts_with("`ifndef") {
            skipping = true;
        } else if l.starts_with("`endif") {
            skipping = false;
        } else if !skipping {
            let body = l.split_once('(').map_or(l, |(_, b)| b);
            ports.extend(
                body.split(|c: char| !(c.is_alphanumeric() || c == '_'))
                    .filter(|w| !w.is_empty() && *w != "module" && *w != name)
                    .map(str::to_string),
            );
        }
    }
    Ok(ports)
}

/// Simulate the model in `model` with iverilog over every input vector of `spec` and compare
/// each output with its Liberty function. Runs in `work_dir`.
pub fn check_model(model: &Path, spec: &CellSpec, work_dir: &Path) -> Result<VerilogCheck> {
    let text =
        std::fs::read_to_string(model).with_context(|| format!("reading {}", model.display()))?;
    let ports = module_ports(&text, &spec.name)?;
    let s = &spec.supplies;
    let supplies: Vec<String> = [
        (&s.power, "1'b1"),
        (&s.nwell, "1'b1"),
        (&s.ground, "1'b0"),
        (&s.pwell, "1'b0"),
    ]
    .into_iter()
    .filter(|(pin, _)| ports.iter().any(|p| p == *pin))
    .map(|(pin, level)| format!(".{pin}({level})"))
    .collect();
    let outputs: Vec<String> = spec.outputs.iter().map(|o| o.name.clone()).collect();
    let tables = truth_table(model, &spec.name, &spec.inputs, &outputs, &supplies, work_dir)?;
    let functions: Vec<Expr> = spec
        .outputs
        .iter()
        .map(|o| Expr::parse(&o.function))
        .collect::<Result<_>>()?;
    let states = all_states(&spec.inputs);
    let n = spec.inputs.len();
    let mut check = VerilogCheck {
        vectors: states.len(),
        mismatches: Vec::new(),
    };
    for (code, state) in states.iter().enumerate() {
        for ((o, f), table) in spec.outputs.iter().zip(&functions).zip(&tables) {
            let expected = if f.eval(state)? { '1' } else { '0' };
            if table[code] != expected {
                check.mismatches.push(Mismatch {
                    inputs: format!("{code:0n$b}"),
                    output: o.name.clone(),
                    expected,
                    simulated: table[code],
                });
            }
        }
    }
    Ok(check)
}

/// Simulate `module` of `model` over every vector of `inputs` (the first input is the
/// most significant bit of the vector code) and return, per output, the value printed
/// for each code (`0`, `1`, `x` or `z`). `extra` are further port connections, such as
/// tied supplies.
pub fn truth_table(
    model: &Path,
    module: &str,
    inputs: &[String],
    outputs: &[String],
    extra: &[String],
    work_dir: &Path,
) -> Result<Vec<Vec<char>>> {
    let n = inputs.len();
    if n == 0 || n > 12 {
        bail!("{module}: {n} inputs; 1 to 12 supported");
    }
    let mut connections: Vec<String> = inputs
        .iter()
        .enumerate()
        .map(|(i, p)| format!(".{p}(in[{}])", n - 1 - i))
        .collect();
    connections.extend(outputs.iter().map(|o| format!(".{o}(out_{o})")));
    connections.extend(extra.iter().cloned());
    let mut tb = String::new();
    writeln!(tb, "`timescale 1ns / 1ps\nmodule gatelabs_truth;\n    reg [{}:0] in;", n - 1)?;
    for o in outputs {
        writeln!(tb, "    wire out_{o};")?;
    }
    writeln!(tb, "    {module} dut ({});\n    integer i;", connections.join(", "))?;
    let formats = vec!["%b"; outputs.len()].join(" ");
    let outs: Vec<String> = outputs.iter().map(|o| format!("out_{o}")).collect();
    writeln!(tb, "    initial begin\n        for (i = 0; i < {}; i = i + 1) begin", 1u64 << n)?;
    writeln!(tb, "            in = i;\n            #100;\n            $display(\"@@ %b {formats}\", in, {});", outs.join(", "))?;
    writeln!(tb, "        end\n        $finish;\n    end\nendmodule")?;
    let printed = tool::simulate_verilog(&tb, model, work_dir)?;
    let mut tables = vec![vec!['?'; 1 << n]; outputs.len()];
    let mut seen = 0;
    for line in printed.lines().filter_map(|l| l.strip_prefix("@@ ")) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let code = usize::from_str_radix(fields[0], 2).with_context(|| format!("bad vector line {line:?}"))?;
        for (k, v) in fields[1..].iter().enumerate().take(outputs.len()) {
            tables[k][code] = v.chars().next().unwrap_or('?').to_ascii_lowercase();
        }
        seen += 1;
    }
    if seen != 1 << n {
        bail!("vvp printed {seen} of {} vectors for {}:\n{printed}", 1 << n, model.display());
    }
    Ok(tables)
}
