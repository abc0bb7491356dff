//! Activ and contacted pitch: gate columns, shared or broken diffusion and the side insets.

use super::{Columns, Emitter, Var};

impl Emitter<'_> {
    // gate columns
    pub(super) fn gate_columns(&mut self) -> Columns {
        let (model, frame, extent) = (&mut self.model, self.frame, self.extent);
        let gate_x: Vec<Var> = (0..frame.columns).map(|c| model.coord(&format!("col_{c}_gate_x"), 0, extent)).collect();
        let mut has_pmos = Vec::new();
        let mut has_nmos = Vec::new();
        for c in 0..frame.columns {
            let stage = &frame.stages[frame.stage_of(c)];
            has_pmos.push(model.bool(&format!("col_{c}_is_{}", stage.pmos.to_lowercase())));
            has_nmos.push(model.bool(&format!("col_{c}_is_{}", stage.nmos.to_lowercase())));
        }
        let pmos_drain_left: Vec<Var> = (0..frame.columns).map(|c| model.bool(&format!("col_{c}_pmos_drain_left"))).collect();
        let nmos_drain_left: Vec<Var> = (0..frame.columns).map(|c| model.bool(&format!("col_{c}_nmos_drain_left"))).collect();

        // a finger on every column
        for c in 0..frame.columns {
            model.bool_or(&format!("column {c} carries a finger"), &[has_pmos[c].lit(), has_nmos[c].lit()], &[]);
        }

        // fingers of the fold
        for stage in &frame.stages {
            let range = stage.first_column..stage.first_column + stage.columns;
            let pmos_terms: Vec<(i64, Var)> = range.clone().map(|c| (1, has_pmos[c])).collect();
            let nmos_terms: Vec<(i64, Var)> = range.map(|c| (1, has_nmos[c])).collect();
            model.equal(&format!("{} fingers of {}", stage.pmos_fingers, stage.pmos), &pmos_terms, 0, stage.pmos_fingers as i64, &[]);
            model.equal(&format!("{} fingers of {}", stage.nmos_fingers, stage.nmos), &nmos_terms, 0, stage.nmos_fingers as i64, &[]);
        }
        Columns { gate_x, has_pmos, has_nmos, pmos_drain_left, nmos_drain_left }
    }

    // contacted pitch and diffusion
    pub(super) fn diffusion(&mut self, columns: &Columns) -> (Vec<Var>, Vec<Var>) {
        let (model, frame) = (&mut self.model, self.frame);
        let gate_x = &columns.gate_x;
        let gaps = frame.columns.saturating_sub(1);
        let mut shares: Vec<Vec<Var>> = Vec::new();
        for (has, drain_left, row) in [(&columns.has_pmos, &columns.pmos_drain_left, "pmos"), (&columns.has_nmos, &columns.nmos_drain_left, "nmos")] {
            let mut share = Vec::new();
            for c in 0..gaps {
                let (left_gate, right_gate) = (gate_x[c], gate_x[c + 1]);
                let shared = model.bool(&format!("gap_{c}_{row}_shared"));
                let broken = model.bool(&format!("gap_{c}_{row}_broken"));

                // nets of shared diffusion
                model.bool_or(&format!("gap {c}: shared {row} diffusion needs a finger on the left"), &[has[c].lit()], &[shared.lit()]);
                model.bool_or(&format!("gap {c}: shared {row} diffusion needs a finger on the right"), &[has[c + 1].lit()], &[shared.lit()]);
                if frame.stage_of(c) == frame.stage_of(c + 1) {
                    model.bool_or(&format!("gap {c}: shared {row} diffusion joins drain to drain or source to source"), &[drain_left[c].lit(), drain_left[c + 1].lit()], &[shared.lit()]);
                    model.bool_or(&format!("gap {c}: shared {row} diffusion, other pairing"), &[drain_left[c].not(), drain_left[c + 1].not()], &[shared.lit()]);
                } else {
                    // the stages' drains are different nets, so only their supplies can meet
                    model.bool_or(&format!("gap {c}: {row} diffusion shared between stages is a supply on the left"), &[drain_left[c].lit()], &[shared.lit()]);
                    model.bool_or(&format!("gap {c}: {row} diffusion shared between stages is a supply on the right"), &[drain_left[c + 1].not()], &[shared.lit()]);
                }

                // share or break
                model.linear(&format!("gap {c}: {row} fingers on both sides either share or break"), &[(1, has[c]), (1, has[c + 1]), (-1, shared), (-1, broken)], 0, i64::MIN, 1, &[]);

                // Gat_a, Cnt_f, Cnt_a
                model.equal(&format!("gap {c}: contacted pitch Gat_a + 2 Cnt_f + Cnt_a under shared {row} diffusion"), &[(1, right_gate), (-1, left_gate)], 0, frame.contacted_pitch, &[shared.lit()]);

                // Act_b, Cnt_c
                model.at_least(&format!("gap {c}: {row} diffusion break Act_b with Cnt_c, Cnt_a, Cnt_f on both sides"), &[(1, right_gate), (-1, left_gate)], 0, frame.break_pitch, &[broken.lit()]);
                share.push(shared);
            }
            shares.push(share);
        }

        // Gat_a, Cnt_f, Cnt_a
        for c in 0..gaps {
            model.at_least(&format!("gap {c}: contacted pitch Gat_a + 2 Cnt_f + Cnt_a"), &[(1, gate_x[c + 1]), (-1, gate_x[c])], 0, frame.contacted_pitch, &[]);
        }
        (shares[0].clone(), shares[1].clone())
    }

    // cell edges
    pub(super) fn cell_edges(&mut self, gate_x: &[Var]) {
        let (model, frame) = (&mut self.model, self.frame);
        let last_gate = gate_x[frame.columns - 1];

        // Act_b, pSD_c
        model.at_least("left edge: Activ inset half Act_b", &[(1, gate_x[0])], -frame.diffusion_end, frame.activ_inset, &[]);
        model.at_least("right edge: Activ inset half Act_b", &[(self.site, self.width), (-1, last_gate)], -(frame.gate_length + frame.diffusion_end), frame.activ_inset, &[]);

        // Gat_b
        model.at_least("left edge: poly inset half Gat_b", &[(1, gate_x[0])], 0, frame.poly_inset, &[]);
    }
}
