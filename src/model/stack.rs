//! The vertical stack of device rows, Metal1 tracks and poly spines.

use super::Emitter;

impl Emitter<'_> {
    // vertical stack
    pub(super) fn vertical_stack(&mut self) {
        // From the bottom: the NMOS row, the lower track, the middle track over the poly spines,
        // the upper track and the PMOS row.
        let (model, rules, frame) = (&mut self.model, self.rules, self.frame);
        let nmos_top = model.coord("nmos_top", frame.nmos_floor + frame.tallest_nmos(), frame.nmos_ceiling);
        let pmos_bottom = model.coord("pmos_bottom", frame.pmos_floor, frame.pmos_ceiling - frame.tallest_pmos());
        let lower_y = model.coord("lower_bar_y", 0, self.template.row.row_height);

        // Gat_d
        model.at_least("Gat_d: poly spines above NMOS Activ", &[(1, lower_y), (-1, nmos_top)], frame.spine_offset, rules.gat_d, &[]);
        model.at_least("Gat_d: poly spines below PMOS Activ", &[(1, pmos_bottom), (-1, lower_y)], -(frame.spine_offset + frame.spine_height), rules.gat_d, &[]);

        // Cnt_e
        model.at_least("Cnt_e: gate contacts above NMOS Activ", &[(1, lower_y), (-1, nmos_top)], frame.gate_contact_offset, rules.cnt_e, &[]);
        model.at_least("Cnt_e: gate contacts below PMOS Activ", &[(1, pmos_bottom), (-1, lower_y)], -(frame.gate_contact_offset + rules.cnt_a), rules.cnt_e, &[]);

        // M1_b to the straps
        // A strap ends M1_c1 past its outer contact, which sits Cnt_c inside the Activ edge.
        let strap_overhang = rules.cnt_c - rules.m1_c1;
        model.at_least("M1_b: middle track below the PMOS straps", &[(1, pmos_bottom), (-1, lower_y)], strap_overhang - (frame.a_bar_offset + frame.bar_height), rules.m1_b, &[]);
        model.at_least("M1_b: middle track above the NMOS straps", &[(1, lower_y), (-1, nmos_top)], frame.a_bar_offset + strap_overhang, rules.m1_b, &[]);

        // Cnt_c on the inner straps
        model.at_least("M1_b: inner VSS strap keeps a contact below the lower track", &[(1, lower_y), (-1, nmos_top)], -(rules.m1_b + rules.m1_c1 + rules.cnt_a) + frame.shortest_nmos(), rules.cnt_c, &[]);
        model.at_least("M1_b: inner VDD strap keeps a contact above the upper track", &[(1, pmos_bottom), (-1, lower_y)], frame.shortest_pmos() - (frame.upper_bar_top_offset + rules.m1_b + rules.m1_c1 + rules.cnt_a), rules.cnt_c, &[]);
    }
}
