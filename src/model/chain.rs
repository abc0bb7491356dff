//! The cell's chain of inverter stages.

use crate::cdl::{Mos, Subckt};
use anyhow::{bail, Result};

/// One inverter of the cell's chain, as the CDL gives it.
#[derive(Debug, Clone)]
pub struct Stage {
    pub input: String,
    pub output: String,
    pub pmos: Mos,
    pub nmos: Mos,
}

/// The cell's devices as a chain of inverters from its input port to its output port.
pub fn stages(cell: &Subckt) -> Result<Vec<Stage>> {
    let name = &cell.name;
    for device in &cell.devices {
        let (source, bulk) = if device.is_pmos() { ("VDD", "VDD") } else { ("VSS", "VSS") };
        if device.source != source || device.bulk != bulk {
            bail!("{name}: {} must have its source and bulk on {source}", device.name);
        }
        if device.m != 1 {
            bail!("{name}: {} has m other than 1, which is not drawn; give the width and ng instead", device.name);
        }
        if device.l != cell.devices[0].l {
            bail!("{name}: device lengths differ ({} and {} nm)", device.l, cell.devices[0].l);
        }
    }
    let drains: Vec<&str> = cell.devices.iter().map(|device| device.drain.as_str()).collect();
    let inputs: Vec<&str> = cell.devices.iter().map(|device| device.gate.as_str()).filter(|gate| !drains.contains(gate)).collect();
    let mut net = match inputs.first() {
        Some(first) if inputs.iter().all(|gate| gate == first) && cell.ports.iter().any(|port| port == first) => first.to_string(),
        _ => bail!("{name}: the devices do not hang off one input port"),
    };
    let mut chain = Vec::new();
    while chain.len() < cell.devices.len() {
        let pmos_on_net: Vec<&Mos> = cell.devices.iter().filter(|device| device.is_pmos() && device.gate == net).collect();
        let nmos_on_net: Vec<&Mos> = cell.devices.iter().filter(|device| !device.is_pmos() && device.gate == net).collect();
        let (pmos, nmos) = match (pmos_on_net.as_slice(), nmos_on_net.as_slice()) {
            ([pmos], [nmos]) if pmos.drain == nmos.drain => (pmos, nmos),
            ([], []) => break,
            _ => bail!("{name}: net {net} does not drive one PMOS and one NMOS with a common drain"),
        };
        chain.push(Stage { input: net.clone(), output: pmos.drain.clone(), pmos: (*pmos).clone(), nmos: (*nmos).clone() });
        net = pmos.drain.clone();
    }
    if chain.len() * 2 != cell.devices.len() {
        bail!("{name}: {} devices are not part of one chain of inverters", cell.devices.len() - chain.len() * 2);
    }
    if !cell.ports.contains(&net) {
        bail!("{name}: the last stage drives {net}, which is not a port");
    }
    for port in ["VDD", "VSS"] {
        if !cell.ports.iter().any(|name| name == port) {
            bail!("{name}: {port} is not a port");
        }
    }
    Ok(chain)
}
