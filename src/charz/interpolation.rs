//! Checking a library against fresh simulation: re-simulate one arc at a slew/load point
//! between index values and compare with bilinear interpolation of the library's table.
use super::corner::Corner;
use super::function::{state_condition, InputState};
use super::liberty_reader::{state_timing_table, Group};
use super::procedures::{ArcTiming, TableKind};
use super::{CellSpec, CharOptions, Job};
use anyhow::{Context, Result};
use std::path::Path;

/// Largest relative disagreement a library passes with.
pub const TOLERANCE: f64 = 0.10;

/// Result of one re-simulation.
#[derive(Debug, Clone)]
pub struct InterpolationCheck {
    pub table: TableKind,
    pub slew_ns: f64,
    pub load_pf: f64,
    /// From the library, ns.
    pub interpolated: f64,
    /// Worst case of the fresh simulations, ns.
    pub simulated: f64,
}

impl InterpolationCheck {
    pub fn relative_error(&self) -> f64 {
        (self.interpolated - self.simulated).abs() / self.simulated.abs()
    }

    pub fn passes(&self) -> bool {
        self.relative_error() <= TOLERANCE
    }

    /// The same check against another copy of the library (a damaged one, in the tests):
    /// the circuit and the point are the same, so the simulation is not run again.
    pub fn against(&self, spec: &CellSpec, library: &Path, input: &str, output: &str, when: Option<&InputState>) -> Result<InterpolationCheck> {
        let interpolated = table_value(library, &spec.name, (input, output), when, self.table, (self.slew_ns, self.load_pf))?;
        Ok(InterpolationCheck { interpolated, ..self.clone() })
    }
}

/// The geometric midpoint of index segment `k` (between `index[k]` and `index[k+1]`).
pub fn segment_midpoint(index: &[f64], k: usize) -> f64 {
    (index[k] * index[k + 1]).sqrt()
}

/// Compare table `kind` of arc `input`->`output` of `spec` in the Liberty file `library`
/// with a re-simulation at (`slew_ns`, `load_pf`) at `corner`: the default arc against the
/// worst of every side state, or with `when`, that side state's arc against that state alone.
#[allow(clippy::too_many_arguments)]
pub fn check_point(
    spec: &CellSpec,
    corner: &Corner,
    library: &Path,
    input: &str,
    output: &str,
    when: Option<&InputState>,
    kind: TableKind,
    slew_ns: f64,
    load_pf: f64,
    options: &CharOptions,
) -> Result<InterpolationCheck> {
    let interpolated = table_value(library, &spec.name, (input, output), when, kind, (slew_ns, load_pf))?;
    let condition = when.map(state_condition);
    let job = Job::new(spec, *corner, options.table_size)?;
    let arc = job
        .arcs
        .iter()
        .find(|a| a.input == input && a.output == output)
        .with_context(|| format!("{} has no arc {input}->{output}", spec.name))?;
    let sims = ArcTiming::point_sims(&job, arc, slew_ns, load_pf, None, Some(kind.output_edge()), when);
    let dir = options.work_dir.join(format!(
        "{}__{}__check_{input}_{output}_{}{}",
        spec.name,
        corner.name(),
        kind.liberty_name(),
        condition.map_or(String::new(), |c| format!("_when_{}", c.replace('&', "_").replace('!', "n")))
    ));
    let (outcomes, _) = job.simulate(&sims, &dir)?;
    Ok(InterpolationCheck {
        table: kind,
        slew_ns,
        load_pf,
        interpolated,
        simulated: ArcTiming::worst(&outcomes, kind)?,
    })
}

/// Table `kind` of `cell`'s arc `(input, output)` (the arc of side state `when`, None: the
/// default arc) in the Liberty file `library`, interpolated at `(slew_ns, load_pf)`.
fn table_value(library: &Path, cell: &str, (input, output): (&str, &str), when: Option<&InputState>, kind: TableKind, (slew_ns, load_pf): (f64, f64)) -> Result<f64> {
    let text = std::fs::read_to_string(library)
        .with_context(|| format!("reading {}", library.display()))?;
    let condition = when.map(state_condition);
    let table = state_timing_table(
        &Group::parse(&text)?,
        cell,
        output,
        input,
        condition.as_deref(),
        kind.liberty_name(),
    )?;
    Ok(table.interpolate(slew_ns, load_pf))
}
