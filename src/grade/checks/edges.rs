//! The abutment items of `template`, one per side edge: the kit edge screen
//! ([`crate::signoff::abut::screen`], the rule of [`tech::EDGE_LAYERS`]) meets that edge
//! of the submission with both side edges of every kit cell and of itself. An edge layer
//! whose shapes there would make width or spacing errors is named with the y-range drawn
//! at the edge, where the first error lies, how many neighbours it hits, and the
//! template's band on that layer.
use super::{Context, EdgeScreen};
use crate::signoff::abut::{JunctionError, JunctionFailure};
use crate::tech::{self, EdgeLayer, Layer, Template as Frame};
use crate::tool::ToolError;

/// (item name, holds or the problem), as `template` scores them; the error stops the grading.
pub fn items(ctx: &Context, frame: &Frame) -> Result<Vec<(&'static str, Result<(), String>)>, ToolError> {
    let screened = match ctx.edge_screen()? {
        Ok(screened) => screened,
        Err(outcome) => return Ok(vec![("abutment", Err(outcome.reason))]),
    };
    Ok([("L", "left edge"), ("R", "right edge")]
        .into_iter()
        .map(|(side, name)| (name, side_verdict(screened, frame, side)))
        .collect())
}

fn side_verdict(screened: &EdgeScreen, frame: &Frame, side: &str) -> Result<(), String> {
    let here: Vec<&JunctionFailure> = screened.failures.iter().filter(|f| f.side == side).collect();
    let problems: Vec<String> = tech::EDGE_LAYERS
        .iter()
        .filter_map(|edge| layer_problem(screened, frame, side, edge, &here))
        .collect();
    if problems.is_empty() {
        Ok(())
    } else {
        Err(problems.join("; "))
    }
}

fn layer_problem(screened: &EdgeScreen, frame: &Frame, side: &str, edge: &EdgeLayer, here: &[&JunctionFailure]) -> Option<String> {
    let name = edge.layer.name();
    let hits: Vec<(&JunctionFailure, &JunctionError)> =
        here.iter().filter_map(|f| f.errors.iter().find(|e| e.layer == name).map(|e| (*f, e))).collect();
    // An example beside a neighbour one row high has its error box in the cell's own y.
    let &(first, error) = hits.iter().find(|(f, _)| f.other_rows <= 1).or(hits.first())?;
    let own = hits.iter().filter(|(f, _)| f.other == f.cell).count();
    let drawn = screened
        .screen
        .per_cell
        .get(&first.cell)
        .and_then(|c| c.edges.get(side))
        .and_then(|layers| layers.get(name))
        .map_or_else(|| "?".to_string(), |ranges| ranges_um(ranges.iter().map(|r| (r[0], r[1]))));
    let rule = match error.rule.as_str() {
        "width" => format!("narrower than {} um", um(edge.width)),
        _ => format!("closer than {} um", um(edge.space)),
    };
    let side_name = if first.other_side == "L" { "left" } else { "right" };
    Some(format!(
        "{name} drawn at y {drawn} um would break abutment: merged {name} {rule} at y {}-{} um beside the {side_name} side of {}, \
         and so beside {} of {} kit cell sides and {own} of 2 of its own; {}",
        um(error.box_nm[1]),
        um(error.box_nm[3]),
        first.other,
        hits.len() - own,
        2 * screened.screen.kit_cells,
        template_band(frame, edge),
    ))
}

/// What the template draws on `edge`'s layer at the side edges.
fn template_band(frame: &Frame, edge: &EdgeLayer) -> String {
    let name = edge.layer.name();
    let bands: Vec<(i64, i64)> = if edge.layer == Layer::Nwell {
        frame.nwells.clone()
    } else {
        frame.implants.iter().filter(|(l, _, _)| *l == edge.layer).map(|&(_, y0, y1)| (y0, y1)).collect()
    };
    if bands.is_empty() {
        format!("the template draws no {name} at the side edges: keep it {} um inside them", um(edge.keepback))
    } else {
        format!("the template's {name} band at the side edges is y {} um", ranges_um(bands.into_iter()))
    }
}

fn ranges_um(ranges: impl Iterator<Item = (i64, i64)>) -> String {
    let text: Vec<String> = ranges.map(|(y0, y1)| format!("{}-{}", um(y0), um(y1))).collect();
    if text.is_empty() {
        "(nothing)".to_string()
    } else {
        text.join(", ")
    }
}

/// nm as um with three decimals.
fn um(nm: i64) -> String {
    format!("{:.3}", nm as f64 / 1e3)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_template_band_is_named_or_the_keepback_given() {
        let frame = tech::unithd();
        let (lo, hi) = tech::NPC_BAND;
        let npc = template_band(&frame, &tech::edge_layer(Layer::Npc));
        assert!(npc.ends_with(&format!("y {}-{} um", um(lo), um(hi))), "{npc}");
        let lvtn = tech::edge_layer(Layer::Lvtn);
        assert!(template_band(&frame, &lvtn).contains(&format!("keep it {} um inside", um(lvtn.keepback))));
    }
}
