//! The captured input edge of a kit inverter, as `make waveform` writes it

use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

/// The committed table.
pub const TABLE: &str = "char/driver_waveform.toml";

/// The table's times are written to four decimals, so a capture whose 20 and 80 % crossings lie
/// one unit apart reads back within 0.0001 of it. Ten times that is allowed, which is still a
/// thousandth of any slew.
pub const SPAN_TOLERANCE: f64 = 1e-3;

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Waveform {
    pub corner: String,
    pub driver: String,
    pub load: String,
    pub rise: Edge,
    pub fall: Edge,
}

/// One edge: each point is a time in units of its 20 to 80 % time and the share of the swing made.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Edge {
    pub slew_ps: f64,
    pub capture_spread: f64,
    #[serde(deserialize_with = "pairs")]
    pub points: Vec<[f64; 2]>,
}

/// toml reads a longer array into a pair and drops the rest, so each point is read whole and counted.
fn pairs<'de, D: serde::Deserializer<'de>>(deserializer: D) -> std::result::Result<Vec<[f64; 2]>, D::Error> {
    let points: Vec<Vec<f64>> = Deserialize::deserialize(deserializer)?;
    points
        .into_iter()
        .map(|point| match point[..] {
            [time, share] => Ok([time, share]),
            _ => Err(serde::de::Error::custom(format!("the point {point:?} is not a pair of time and share"))),
        })
        .collect()
}

impl Waveform {
    pub fn load(path: &Path) -> Result<Waveform> {
        let file = path.display();
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the driver waveform {file}"))?;
        let waveform: Waveform = toml::from_str(&text).with_context(|| format!("{file} is not a driver waveform of corner, driver, load, [rise] and [fall]"))?;
        waveform.rise.check().with_context(|| format!("{file}: [rise]"))?;
        waveform.fall.check().with_context(|| format!("{file}: [fall]"))?;
        Ok(waveform)
    }

    /// The input's edge: a rising input follows the driver's rising output.
    pub fn edge(&self, rising: bool) -> &Edge {
        if rising {
            &self.rise
        } else {
            &self.fall
        }
    }
}

impl Edge {
    pub fn check(&self) -> Result<()> {
        if !(self.slew_ps.is_finite() && self.slew_ps > 0.0) {
            bail!("slew_ps {} is not a positive time", self.slew_ps);
        }
        if !(self.capture_spread.is_finite() && self.capture_spread >= 0.0) {
            bail!("capture_spread {} is not a difference of zero or more", self.capture_spread);
        }
        let points = &self.points;
        if points.len() < 3 {
            bail!("{} points, too few for an edge with its 20 and 80 % crossings", points.len());
        }
        if let Some([time, share]) = points.iter().find(|[time, share]| !(time.is_finite() && share.is_finite())) {
            bail!("the point [{time}, {share}] is not two finite numbers");
        }

        // from share 0 to share 1, rising in both columns
        let (first, last) = (points[0][1], points[points.len() - 1][1]);
        if first != 0.0 || last != 1.0 {
            bail!("the shares run from {first} to {last}, not from 0 to 1");
        }
        for pair in points.windows(2) {
            let ([time, share], [next_time, next_share]) = (pair[0], pair[1]);
            if next_time <= time || next_share <= share {
                bail!("the point [{next_time}, {next_share}] does not rise in time and share after [{time}, {share}]");
            }
        }

        // 20 to 80 % in one unit
        let span = self.crossing(0.8) - self.crossing(0.2);
        if (span - 1.0).abs() > SPAN_TOLERANCE {
            bail!("the 20 and 80 % crossings lie {span:.6} apart, not 1 within {SPAN_TOLERANCE}");
        }
        Ok(())
    }

    /// The time at which the edge reaches a share of the swing, between the points on a straight line.
    pub fn crossing(&self, share: f64) -> f64 {
        let points = &self.points;
        let after = points.iter().position(|point| point[1] >= share).unwrap_or(points.len() - 1).max(1);
        let ([time, low], [next_time, high]) = (points[after - 1], points[after]);
        time + (share - low) / (high - low) * (next_time - time)
    }

    /// Time in ns from the edge's first point to where it reaches a share of the swing, at a
    /// 20 to 80 % time in ns.
    pub fn time_to(&self, share: f64, slew_ns: f64) -> f64 {
        (self.crossing(share) - self.points[0][0]) * slew_ns / (self.crossing(0.8) - self.crossing(0.2))
    }

    /// The whole edge at a 20 to 80 % time, first point to last, in ns.
    pub fn length(&self, slew_ns: f64) -> f64 {
        self.time_to(1.0, slew_ns)
    }

    /// The edge at a 20 to 80 % time in ns: (time in ns from the edge's start, share of the swing).
    pub fn scaled(&self, slew_ns: f64) -> Result<Vec<(f64, f64)>> {
        if !(slew_ns.is_finite() && slew_ns > 0.0) {
            bail!("slew {slew_ns} ns is not a positive time");
        }
        let unit = slew_ns / (self.crossing(0.8) - self.crossing(0.2));
        let start = self.points[0][0];
        Ok(self.points.iter().map(|[time, share]| ((time - start) * unit, *share)).collect())
    }
}
