//! Gate poly: stripe spacing and the spines that join a stage's stripes.

use super::{Emitter, Spans, Var};

impl Emitter<'_> {
    // Gat_b
    pub(super) fn poly_space(&mut self, gate_x: &[Var]) {
        // every pair of neighbouring stripes, whatever their nets
        for c in 0..self.frame.columns.saturating_sub(1) {
            self.model.at_least(&format!("Gat_b: poly stripes {c} and {}", c + 1), &[(1, gate_x[c + 1]), (-1, gate_x[c])], 0, self.frame.gate_length + self.rules.gat_b, &[]);
        }
    }

    // poly spines
    pub(super) fn poly_spines(&mut self, gate_x: &[Var], spans: &Spans) {
        let (model, rules, frame, last) = (&mut self.model, self.rules, self.frame, self.last);
        let contact_room = rules.cnt_a;
        for (s, stage) in frame.stages.iter().enumerate() {
            let (first_column, last_column) = (stage.first_column, stage.first_column + stage.columns - 1);
            let (spine, bar) = (spans.spine[s], spans.gate_bar[s]);

            // spine over every stripe
            model.at_least(&format!("stage {s} spine reaches its first stripe"), &[(1, gate_x[first_column]), (-1, spine.lo)], 0, 0, &[]);
            model.at_least(&format!("stage {s} spine reaches its last stripe"), &[(1, spine.hi), (-1, gate_x[last_column])], -frame.gate_length, 0, &[]);

            // Cnt_d
            model.at_least(&format!("Cnt_d: stage {s} spine encloses a gate contact"), &[(1, spine.hi), (-1, spine.lo)], 0, contact_room + 2 * rules.cnt_d, &[]);

            // M1_c1
            model.at_least(&format!("M1_c1: stage {s} gate bar encloses a gate contact"), &[(1, bar.hi), (-1, bar.lo)], 0, contact_room + 2 * rules.m1_c1, &[]);

            // Cnt_d, M1_c1 on one gate contact
            model.at_least(&format!("stage {s} gate contact under its bar and on its spine (1)"), &[(1, spine.hi), (-1, bar.lo)], 0, rules.m1_c1 + contact_room + rules.cnt_d, &[]);
            model.at_least(&format!("stage {s} gate contact under its bar and on its spine (2)"), &[(1, bar.hi), (-1, spine.lo)], 0, rules.cnt_d + contact_room + rules.m1_c1, &[]);

            // Gat_b to the next stage
            if s < last {
                let next = stage.first_column + stage.columns;
                let next_spine = spans.spine[s + 1];
                model.at_least(&format!("Gat_b: stage {s} spine and the first stripe of stage {}", s + 1), &[(1, gate_x[next]), (-1, spine.hi)], 0, rules.gat_b, &[]);
                model.at_least(&format!("Gat_b: stage {} spine and the last stripe of stage {s}", s + 1), &[(1, next_spine.lo), (-1, gate_x[last_column])], -frame.gate_length, rules.gat_b, &[]);
                model.at_least(&format!("Gat_b: spines of stages {s} and {}", s + 1), &[(1, next_spine.lo), (-1, spine.hi)], 0, rules.gat_b, &[]);
            }
        }
    }
}
