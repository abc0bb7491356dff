//! The objective: width first, then the output nets' diffusion and Metal1 area.

use super::{Columns, Emitter, Spans, Var};

impl Emitter<'_> {
    // objective
    pub(super) fn objective(&mut self, columns: &Columns, pmos_share: &[Var], nmos_share: &[Var], spans: &Spans) -> (i64, Vec<(i64, Var)>) {
        // Width comes first, then the drain diffusion and Metal1 area of every stage's output:
        // its drains, their straps, its two bars and the next stage's gate bar. The width weight
        // is a power of ten above the largest area, so the decoder reads the width by division.
        let (model, frame, last) = (&mut self.model, self.frame, self.last);
        let mut second: Vec<(i64, Var)> = Vec::new();
        let shared_width = frame.contacted_pitch - frame.gate_length;
        for (s, stage) in frame.stages.iter().enumerate() {
            let (first, end) = (stage.first_column, stage.first_column + stage.columns);
            for (has, drain_left, share, finger, row) in [(&columns.has_pmos, &columns.pmos_drain_left, pmos_share, stage.pmos_finger, "pmos"), (&columns.has_nmos, &columns.nmos_drain_left, nmos_share, stage.nmos_finger, "nmos")] {
                let strap_area = frame.strap_width * finger;
                for c in first..end {
                    // lone drain on the left
                    let left_alone = model.bool(&format!("{row}_drain_alone_left_{c}"));
                    let mut terms = vec![(1, has[c]), (1, drain_left[c]), (-1, left_alone)];
                    if c > 0 {
                        terms.push((-1, share[c - 1]));
                    }
                    model.linear(&format!("{row} lone drain left of column {c}"), &terms, 0, i64::MIN, 1, &[]);
                    second.push((frame.diffusion_end * finger + strap_area, left_alone));

                    // lone drain on the right
                    let right_alone = model.bool(&format!("{row}_drain_alone_right_{c}"));
                    let mut terms = vec![(1, has[c]), (-1, drain_left[c]), (-1, right_alone)];
                    if c + 1 < frame.columns {
                        terms.push((-1, share[c]));
                    }
                    model.linear(&format!("{row} lone drain right of column {c}"), &terms, 0, i64::MIN, 0, &[]);
                    second.push((frame.diffusion_end * finger + strap_area, right_alone));
                }
                for c in first..end.saturating_sub(1) {
                    let shared_drain = model.bool(&format!("{row}_drain_shared_{c}"));
                    model.linear(&format!("{row} shared drain between columns {c} and {}", c + 1), &[(1, share[c]), (1, drain_left[c + 1]), (-1, shared_drain)], 0, i64::MIN, 1, &[]);
                    second.push((shared_width * finger + strap_area, shared_drain));
                }
            }
            let mut bars = vec![spans.lower[s], spans.upper[s]];
            if s < last {
                bars.push(spans.gate_bar[s + 1]);
            }
            for bar in bars {
                second.push((frame.bar_height, bar.hi));
                second.push((-frame.bar_height, bar.lo));
            }
        }

        // The bars of one track never overlap, so each track adds at most its length.
        let second_max: i64 = 2 * (frame.columns as i64 + 1) * (shared_width.max(frame.diffusion_end) + frame.strap_width) * (frame.tallest_pmos() + frame.tallest_nmos()) + 3 * frame.bar_height * self.extent;
        let width_weight = 10_i64.pow((second_max as f64).log10().floor() as u32 + 1);
        let mut objective = vec![(width_weight, self.width)];
        objective.extend(second);
        (width_weight, objective)
    }
}
