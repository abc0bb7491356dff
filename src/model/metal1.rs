//! Metal1: the tracks of every stage, its drain straps and their order.

use super::{Columns, Emitter, Span, Spans};
use crate::geom::Nm;

impl Emitter<'_> {
    // Metal1 and poly spans
    pub(super) fn stage_spans(&mut self) -> Spans {
        let frame = self.frame;
        let mut spans = Spans { lower: Vec::new(), upper: Vec::new(), gate_bar: Vec::new(), spine: Vec::new(), join: Vec::new() };
        for s in 0..frame.stages.len() {
            spans.lower.push(self.span(&format!("stage_{s}_lower"), frame.metal_inset));
            spans.upper.push(self.span(&format!("stage_{s}_upper"), frame.metal_inset));
            spans.gate_bar.push(self.span(&format!("stage_{s}_gate"), frame.metal_inset));
            spans.spine.push(self.span(&format!("stage_{s}_spine"), frame.poly_inset));
            spans.join.push(self.model.coord(&format!("stage_{s}_join_x"), 0, self.extent));
        }
        spans
    }

    fn span(&mut self, name: &str, inset: Nm) -> Span {
        let model = &mut self.model;
        let lo = model.coord(&format!("{name}_lo"), 0, self.extent);
        let hi = model.coord(&format!("{name}_hi"), 0, self.extent);

        // M1_a
        model.at_least(&format!("{name}: M1_a width"), &[(1, hi), (-1, lo)], 0, self.rules.m1_a, &[]);

        // half M1_b or Gat_b inset
        model.at_least(&format!("{name}: left inset"), &[(1, lo)], 0, inset, &[]);
        model.at_least(&format!("{name}: right inset"), &[(self.site, self.width), (-1, hi)], 0, inset, &[]);
        Span { lo, hi }
    }

    // drain straps under the tracks
    pub(super) fn drain_straps(&mut self, columns: &Columns, spans: &Spans) {
        let (model, rules, frame) = (&mut self.model, self.rules, self.frame);
        let strap_lo_left = -(rules.cnt_f + rules.cnt_a + rules.m1_c1);
        let strap_hi_left = -(rules.cnt_f - rules.m1_c1);
        let strap_lo_right = frame.gate_length + rules.cnt_f - rules.m1_c1;
        let strap_hi_right = frame.gate_length + rules.cnt_f + rules.cnt_a + rules.m1_c1;
        for (s, stage) in frame.stages.iter().enumerate() {
            for (bar, has, drain_left, row) in [(spans.lower[s], &columns.has_nmos, &columns.nmos_drain_left, "NMOS"), (spans.upper[s], &columns.has_pmos, &columns.pmos_drain_left, "PMOS")] {
                for c in stage.first_column..stage.first_column + stage.columns {
                    let gate = columns.gate_x[c];
                    let left = [has[c].lit(), drain_left[c].lit()];
                    let right = [has[c].lit(), drain_left[c].not()];

                    // Cnt_f, Cnt_a, M1_c1
                    model.at_least(&format!("{row} drain strap left of column {c} under its track (lo)"), &[(1, gate), (-1, bar.lo)], strap_lo_left, 0, &left);
                    model.at_least(&format!("{row} drain strap left of column {c} under its track (hi)"), &[(1, bar.hi), (-1, gate)], -strap_hi_left, 0, &left);
                    model.at_least(&format!("{row} drain strap right of column {c} under its track (lo)"), &[(1, gate), (-1, bar.lo)], strap_lo_right, 0, &right);
                    model.at_least(&format!("{row} drain strap right of column {c} under its track (hi)"), &[(1, bar.hi), (-1, gate)], -strap_hi_right, 0, &right);
                }

                // track to its join
                model.at_least(&format!("stage {s} {row} track reaches its join (lo)"), &[(1, spans.join[s]), (-1, bar.lo)], 0, 0, &[]);
                model.at_least(&format!("stage {s} {row} track reaches its join (hi)"), &[(1, bar.hi), (-1, spans.join[s])], -frame.strap_width, 0, &[]);
            }
        }
    }

    // M1_b along the tracks
    pub(super) fn track_order(&mut self, spans: &Spans) {
        // The stages follow in chain order on every track. On the middle track each gate bar
        // comes before the join that carries its stage's output on to the next gate bar.
        let (model, rules, frame, last) = (&mut self.model, self.rules, self.frame, self.last);
        let (lower, upper, gate_bar, join) = (&spans.lower, &spans.upper, &spans.gate_bar, &spans.join);

        // M1_b between stages
        for s in 0..last {
            model.at_least(&format!("M1_b: lower track, stage {s} before stage {}", s + 1), &[(1, lower[s + 1].lo), (-1, lower[s].hi)], 0, rules.m1_b, &[]);
            model.at_least(&format!("M1_b: upper track, stage {s} before stage {}", s + 1), &[(1, upper[s + 1].lo), (-1, upper[s].hi)], 0, rules.m1_b, &[]);

            // gate bar from the join
            model.equal(&format!("stage {} gate bar starts at the join of stage {s}", s + 1), &[(1, join[s]), (-1, gate_bar[s + 1].lo)], 0, 0, &[]);
            model.at_least(&format!("stage {} gate bar covers the join of stage {s}", s + 1), &[(1, gate_bar[s + 1].hi), (-1, join[s])], -frame.strap_width, 0, &[]);
        }

        // M1_b on the middle track
        for s in 0..=last {
            model.at_least(&format!("M1_b: middle track, stage {s} gate bar before its join"), &[(1, join[s]), (-1, gate_bar[s].hi)], 0, rules.m1_b, &[]);
        }
    }
}
