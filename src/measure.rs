//! Figures read off a drawn cell: the smallest poly gap and the antenna areas of its pins.

use crate::geom::{CellLayout, Layer, Nm, Rect};
use crate::model::ModelMeta;
use std::collections::BTreeMap;

/// The smallest space between two poly rectangles that do not touch, and the rule that sets it.
pub fn poly_gap(cell: &CellLayout, meta: &ModelMeta) -> (i64, String) {
    let poly: Vec<_> = cell.on(Layer::GatPoly).map(|shape| shape.rect).collect();
    let mut smallest = i64::MAX;
    for (i, first) in poly.iter().enumerate() {
        for second in &poly[i + 1..] {
            let gap = first.gap(second);
            if gap > 0 {
                smallest = smallest.min(gap);
            }
        }
    }
    let rules = &meta.rules;
    let contacted = meta.frame.contacted_pitch - meta.frame.gate_length;
    let rule = if smallest == i64::MAX {
        "no two poly shapes face each other".to_string()
    } else if smallest < rules.gat_b {
        format!("nothing: it is below Gat_b = {} nm", rules.gat_b)
    } else if smallest == rules.gat_b {
        "Gat_b".to_string()
    } else if smallest == contacted {
        format!("the contacted pitch (Gat_a + 2 Cnt_f + Cnt_a), above Gat_b = {} nm", rules.gat_b)
    } else {
        format!("no rule: above Gat_b = {} nm and off the contacted pitch", rules.gat_b)
    };
    (smallest, rule)
}

/// The cell cut into the cells of a grid through every edge of the given rectangles, so each
/// grid cell lies wholly inside or outside any of them.
pub(crate) struct Grid {
    pub(crate) xs: Vec<Nm>,
    pub(crate) ys: Vec<Nm>,
}

impl Grid {
    fn through(rects: &[Rect]) -> Grid {
        let xs: Vec<Nm> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
        let ys: Vec<Nm> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
        Grid::on_lines(xs, ys)
    }

    pub(crate) fn on_lines(mut xs: Vec<Nm>, mut ys: Vec<Nm>) -> Grid {
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        Grid { xs, ys }
    }

    pub(crate) fn columns(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    pub(crate) fn rows(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }

    pub(crate) fn rect(&self, index: usize) -> Rect {
        let (i, j) = (index % self.columns(), index / self.columns());
        Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])
    }

    /// Which grid cells some rectangle covers.
    fn cover(&self, rects: &[Rect]) -> Vec<bool> {
        (0..self.columns() * self.rows()).map(|index| rects.iter().any(|r| r.overlaps(&self.rect(index)))).collect()
    }

    /// Edge-connected groups of covered grid cells, as a group number per cell.
    pub(crate) fn groups(&self, covered: &[bool]) -> Vec<Option<usize>> {
        let mut group = vec![None; covered.len()];
        let mut count = 0;
        for start in 0..covered.len() {
            if !covered[start] || group[start].is_some() {
                continue;
            }
            group[start] = Some(count);
            let mut stack = vec![start];
            while let Some(index) = stack.pop() {
                let (i, j) = (index % self.columns(), index / self.columns());
                let mut neighbours = Vec::new();
                if i > 0 {
                    neighbours.push(index - 1);
                }
                if i + 1 < self.columns() {
                    neighbours.push(index + 1);
                }
                if j > 0 {
                    neighbours.push(index - self.columns());
                }
                if j + 1 < self.rows() {
                    neighbours.push(index + self.columns());
                }
                for next in neighbours {
                    if covered[next] && group[next].is_none() {
                        group[next] = Some(count);
                        stack.push(next);
                    }
                }
            }
            count += 1;
        }
        group
    }
}

/// Antenna areas per net in nm2: gate area is GatPoly over Activ on the poly a net's contacts
/// reach, and diffusion area is Activ outside GatPoly on the diffusion its contacts reach.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Antenna {
    gate: BTreeMap<String, i64>,
    diffusion: BTreeMap<String, i64>,
}

impl Antenna {
    pub fn gate_area(&self, net: &str) -> i64 {
        self.gate.get(net).copied().unwrap_or(0)
    }

    pub fn diffusion_area(&self, net: &str) -> i64 {
        self.diffusion.get(net).copied().unwrap_or(0)
    }
}

pub fn antenna(cell: &CellLayout) -> Antenna {
    let rects = |layer: Layer| -> Vec<Rect> { cell.on(layer).map(|shape| shape.rect).collect() };
    let (activ, poly) = (rects(Layer::Activ), rects(Layer::GatPoly));
    let grid = Grid::through(&[activ.clone(), poly.clone()].concat());
    let on_activ = grid.cover(&activ);
    let on_poly = grid.cover(&poly);

    // the net of each contact, from the Metal1 over it
    let contacts: Vec<(Rect, String)> = cell
        .on(Layer::Cont)
        .filter_map(|contact| {
            cell.on(Layer::Metal1)
                .find(|metal| metal.net.is_some() && metal.rect.overlaps(&contact.rect))
                .map(|metal| (contact.rect, metal.net.clone().unwrap()))
        })
        .collect();

    // sums the chosen grid cells of every group a net's contacts touch
    let area_by_net = |covered: &[bool], counted: &dyn Fn(usize) -> bool| -> BTreeMap<String, i64> {
        let groups = grid.groups(covered);
        let mut nets_of_group: BTreeMap<usize, Vec<String>> = BTreeMap::new();
        for (index, group) in groups.iter().enumerate() {
            if let Some(group) = group {
                for (contact, net) in &contacts {
                    if contact.overlaps(&grid.rect(index)) {
                        let nets = nets_of_group.entry(*group).or_default();
                        if !nets.contains(net) {
                            nets.push(net.clone());
                        }
                    }
                }
            }
        }
        let mut areas = BTreeMap::new();
        for (index, group) in groups.iter().enumerate() {
            let Some(nets) = group.and_then(|group| nets_of_group.get(&group)) else { continue };
            if counted(index) {
                for net in nets {
                    *areas.entry(net.clone()).or_insert(0) += grid.rect(index).area();
                }
            }
        }
        areas
    };

    let diffusion_only: Vec<bool> = on_activ.iter().zip(&on_poly).map(|(&activ, &poly)| activ && !poly).collect();
    Antenna { gate: area_by_net(&on_poly, &|index| on_activ[index]), diffusion: area_by_net(&diffusion_only, &|_| true) }
}
