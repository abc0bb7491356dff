//! Hand-written CDL schematics: one subcircuit of MOS devices per cell.

use anyhow::{bail, Context, Result};
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Mos {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    /// total width over all fingers, nm
    pub w: i64,
    pub l: i64,
    pub ng: u32,
    pub m: u32,
}

impl Mos {
    pub fn is_pmos(&self) -> bool {
        self.model.ends_with("pmos")
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Mos>,
}

const MODELS: &[&str] = &["sg13_lv_nmos", "sg13_lv_pmos"];

/// Largest device the reader takes, so a value in the wrong unit stops here instead of asking
/// the folder for millions of fingers.
pub const MAX_DEVICE_WIDTH_NM: i64 = 100_000;
pub const MAX_FINGERS: u32 = 64;

/// A SPICE length with a u, n or p suffix, in nm. A bare number would be metres, which no
/// drawn device is, so it is refused.
fn length_nm(text: &str) -> Result<i64> {
    let lower = text.to_ascii_lowercase();
    let (digits, scale) = if let Some(d) = lower.strip_suffix('u') {
        (d, 1e3)
    } else if let Some(d) = lower.strip_suffix('n') {
        (d, 1.0)
    } else if let Some(d) = lower.strip_suffix('p') {
        (d, 1e-3)
    } else {
        bail!("length '{text}' has no unit (u, n or p)");
    };
    let value: f64 = digits.parse().with_context(|| format!("'{text}' is not a length"))?;
    if !value.is_finite() || value <= 0.0 {
        bail!("length {text} is not positive");
    }
    let nm = value * scale;
    if (nm - nm.round()).abs() > 1e-6 {
        bail!("length {text} is not on the 1 nm grid");
    }
    Ok(nm.round() as i64)
}

pub fn parse(text: &str) -> Result<Vec<Subckt>> {
    // join continuation lines first
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (number, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if let Some(rest) = line.strip_prefix('+') {
            match lines.last_mut() {
                Some((_, last)) => {
                    last.push(' ');
                    last.push_str(rest.trim());
                }
                None => bail!("line {}: continuation with nothing before it", number + 1),
            }
        } else {
            lines.push((number + 1, line.to_string()));
        }
    }

    let mut cells = Vec::new();
    let mut current: Option<Subckt> = None;
    for (number, line) in lines {
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let head = words[0].to_ascii_uppercase();
        if head == ".SUBCKT" {
            if current.is_some() {
                bail!("line {number}: .SUBCKT inside another subcircuit");
            }
            if words.len() < 2 {
                bail!("line {number}: .SUBCKT without a name");
            }
            current = Some(Subckt {
                name: words[1].to_string(),
                ports: words[2..].iter().map(|w| w.to_string()).collect(),
                devices: Vec::new(),
            });
        } else if head == ".ENDS" {
            match current.take() {
                Some(cell) => cells.push(cell),
                None => bail!("line {number}: .ENDS without .SUBCKT"),
            }
        } else if head.starts_with('M') {
            let cell = current.as_mut().with_context(|| format!("line {number}: device outside a subcircuit"))?;
            cell.devices.push(parse_mos(&words).with_context(|| format!("line {number}: {line}"))?);
        } else {
            bail!("line {number}: '{}' is not a statement this reader knows", words[0]);
        }
    }
    if let Some(cell) = current {
        bail!("subcircuit {} has no .ENDS", cell.name);
    }
    Ok(cells)
}

fn parse_mos(words: &[&str]) -> Result<Mos> {
    if words.len() < 6 {
        bail!("device {} needs drain, gate, source, bulk and a model", words[0]);
    }
    let model = words[5].to_string();
    if !MODELS.contains(&model.as_str()) {
        bail!("device {} has model {model}; only {} are drawn", words[0], MODELS.join(" and "));
    }
    let (mut w, mut l, mut ng, mut m) = (None, None, 1u32, 1u32);
    for word in &words[6..] {
        let (key, value) = word.split_once('=').with_context(|| format!("'{word}' is not key=value"))?;
        match key.to_ascii_lowercase().as_str() {
            "w" => w = Some(length_nm(value)?),
            "l" => l = Some(length_nm(value)?),
            "ng" => ng = value.parse().with_context(|| format!("ng={value}"))?,
            "m" => m = value.parse().with_context(|| format!("m={value}"))?,
            other => bail!("device {} has parameter {other}, which is not drawn", words[0]),
        }
    }
    let w = w.with_context(|| format!("device {} has no w", words[0]))?;
    let l = l.with_context(|| format!("device {} has no l", words[0]))?;
    if ng == 0 || m == 0 {
        bail!("device {} has ng or m of zero", words[0]);
    }
    if w * i64::from(m) > MAX_DEVICE_WIDTH_NM {
        bail!("device {} is {} nm wide in all, above the {MAX_DEVICE_WIDTH_NM} nm a cell device may be", words[0], w * i64::from(m));
    }
    if u64::from(ng) * u64::from(m) > u64::from(MAX_FINGERS) {
        bail!("device {} asks for {} fingers, above the {MAX_FINGERS} a cell device may have", words[0], u64::from(ng) * u64::from(m));
    }
    Ok(Mos {
        name: words[0].to_string(),
        drain: words[1].to_string(),
        gate: words[2].to_string(),
        source: words[3].to_string(),
        bulk: words[4].to_string(),
        model,
        w,
        l,
        ng,
        m,
    })
}

pub fn load_cell(path: &Path, name: &str) -> Result<Subckt> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let cells = parse(&text).with_context(|| format!("{} is not readable CDL", path.display()))?;
    cells
        .into_iter()
        .find(|c| c.name == name)
        .with_context(|| format!("{} has no subcircuit {name}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kit_style_inverter() {
        let text = ".SUBCKT x Y A VDD VSS\n*.PININFO A:I Y:O\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=2.22u l=130.00n ng=3\nMP0 Y A VDD VDD sg13_lv_pmos\n+ m=1 w=3.36u l=0.13u ng=3\n.ENDS\n";
        let cells = parse(text).unwrap();
        assert_eq!(cells[0].ports, ["Y", "A", "VDD", "VSS"]);
        assert_eq!(cells[0].devices[0].w, 2220);
        assert_eq!(cells[0].devices[1].l, 130);
        assert!(cells[0].devices[1].is_pmos());
    }

    #[test]
    fn garbled_lines_fail() {
        assert!(parse(".SUBCKT x A\nMN0 Y A VSS VSS sg13_lv_nmos w=abc l=0.13u\n.ENDS\n").is_err());
        assert!(parse(".SUBCKT x A\nR1 A B 1k\n.ENDS\n").is_err());
        assert!(parse(".SUBCKT x A\nMN0 Y A VSS VSS nokit_nmos w=1u l=0.13u\n.ENDS\n").is_err());
        assert!(parse(".SUBCKT x A\n").is_err());
    }

    fn device(parameters: &str) -> Result<Vec<Subckt>> {
        parse(&format!(".SUBCKT x Y A VDD VSS\nMP0 Y A VDD VDD sg13_lv_pmos {parameters}\n.ENDS\n"))
    }

    #[test]
    fn length_without_a_unit_fails_with_its_line() {
        let message = format!("{:#}", device("w=2.22 l=0.13u").unwrap_err());
        assert!(message.contains("line 2") && message.contains("w=2.22") && message.contains("no unit"), "{message}");
        assert!(device("w=2.22e-6 l=0.13u").is_err());
        assert!(device("w=-1u l=0.13u").is_err());
        assert!(device("w=2.22u l=0.13u").is_ok());
    }

    #[test]
    fn device_width_limit() {
        assert!(device("w=100u l=0.13u ng=64").is_ok());
        assert!(device("w=100.001u l=0.13u ng=64").is_err());
        assert!(device("w=50.001u l=0.13u ng=32 m=2").is_err());
    }

    #[test]
    fn finger_limit() {
        assert!(device("w=64u l=0.13u ng=64").is_ok());
        assert!(device("w=65u l=0.13u ng=65").is_err());
        assert!(device("w=64u l=0.13u ng=33 m=2").is_err());
        assert!(device("w=64u l=0.13u ng=4294967295 m=4294967295").is_err());
    }
}
