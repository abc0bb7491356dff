//! Pin access for the router's Metal2 tracks at every site phase.

use super::{Emitter, Spans};
use crate::geom::Nm;
use crate::template::Template;

impl Emitter<'_> {
    // pin access
    pub(super) fn pin_access(&mut self, spans: &Spans) {
        // The input's gate bar and the output's tracks must each hold two Metal2 tracks with V1
        // enclosure at every site phase, because the cell can be placed on any site.
        let (model, frame, last) = (&mut self.model, self.frame, self.last);
        let pin_in = spans.gate_bar[0];
        let (out_lower, out_upper) = (spans.lower[last], spans.upper[last]);
        let phases = track_phases(self.template, self.extent);
        for (phase, tracks) in phases.iter().enumerate() {
            let mut in_uses = Vec::new();
            let mut out_uses = Vec::new();
            for (track, &x) in tracks.iter().enumerate() {
                // V1_c1 on the input
                let in_use = model.bool(&format!("pin_in_phase_{phase}_track_{track}"));
                model.at_least(&format!("V1_c1: via on the input at phase {phase} track {track} (lo)"), &[(-1, pin_in.lo)], x - frame.via_reach, 0, &[in_use.lit()]);
                model.at_least(&format!("V1_c1: via on the input at phase {phase} track {track} (hi)"), &[(1, pin_in.hi)], -(x + frame.via_reach), 0, &[in_use.lit()]);
                in_uses.push((1, in_use));

                // V1_c1 on either output track
                let on_lower = model.bool(&format!("pin_out_phase_{phase}_track_{track}_lower"));
                let on_upper = model.bool(&format!("pin_out_phase_{phase}_track_{track}_upper"));
                for (bar, on_bar, which) in [(out_lower, on_lower, "lower"), (out_upper, on_upper, "upper")] {
                    model.at_least(&format!("V1_c1: via on the output's {which} track at phase {phase} track {track} (lo)"), &[(-1, bar.lo)], x - frame.via_reach, 0, &[on_bar.lit()]);
                    model.at_least(&format!("V1_c1: via on the output's {which} track at phase {phase} track {track} (hi)"), &[(1, bar.hi)], -(x + frame.via_reach), 0, &[on_bar.lit()]);
                }
                let out_use = model.bool(&format!("pin_out_phase_{phase}_track_{track}"));
                model.bool_or(&format!("output track {track} at phase {phase} lands on an output track"), &[on_lower.lit(), on_upper.lit()], &[out_use.lit()]);
                out_uses.push((1, out_use));
            }

            // two tracks a pin
            model.at_least(&format!("input holds two tracks at phase {phase}"), &in_uses, 0, 2, &[]);
            model.at_least(&format!("output holds two tracks at phase {phase}"), &out_uses, 0, 2, &[]);
        }
    }
}

/// Metal2 track positions, relative to the cell's origin, at each of the site phases.
pub fn track_phases(template: &Template, extent: Nm) -> Vec<Vec<Nm>> {
    let pitch = template.tracks.metal2_x_pitch;
    let site = template.row.site_width;
    let step = gcd(site, pitch);
    let phases = pitch / step;
    (0..phases)
        .map(|k| {
            let first = (template.tracks.metal2_x_offset - k * site).rem_euclid(pitch);
            let mut tracks = Vec::new();
            let mut x = first;
            while x <= extent {
                tracks.push(x);
                x += pitch;
            }
            tracks
        })
        .collect()
}

fn gcd(a: Nm, b: Nm) -> Nm {
    if b == 0 {
        a
    } else {
        gcd(b, a % b)
    }
}
