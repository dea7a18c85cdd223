//! Cell flattening

use std::collections::{BTreeSet, HashMap};

use anyhow::{anyhow, bail, Result};

use super::parse::{Instance, Library, Subcircuit};
use super::{Cell, Device, DeviceKey, Polarity, KNOWN_MODELS};

/// Widths and lengths outside this range (um) mean the file does not follow the kit's scale
const SIZE_RANGE_UM: (f64, f64) = (0.01, 1000.0);

/// Parameters that must be exactly 1, because the tables hold one unit device
const UNIT_PARAMETERS: &[&str] = &["m", "mult", "nf"];

impl Library {
    /// Flatten one cell into its transistors
    pub fn cell(&self, name: &str) -> Result<Cell> {
        let Some(top) = self.subcircuit(name) else {
            bail!("{}: no cell `{name}` in the library", self.file.display());
        };

        // Bind the ports to themselves
        let ports: HashMap<String, String> = top
            .ports
            .iter()
            .map(|port| (port.to_ascii_lowercase(), port.clone()))
            .collect();

        let mut devices = Vec::new();
        let mut stack = vec![top.name.to_ascii_lowercase()];
        self.expand(top, "", &ports, &mut stack, &mut devices)?;

        Ok(Cell {
            name: top.name.clone(),
            ports: top.ports.clone(),
            devices,
            file: self.file.clone(),
        })
    }

    fn expand(
        &self,
        subcircuit: &Subcircuit,
        prefix: &str,
        ports: &HashMap<String, String>,
        stack: &mut Vec<String>,
        devices: &mut Vec<Device>,
    ) -> Result<()> {
        // Name inner nets on first use; SPICE node names are case-insensitive
        let mut inner: HashMap<String, String> = HashMap::new();
        let mut resolve = |net: &str| -> String {
            let key = net.to_ascii_lowercase();
            if let Some(outer) = ports.get(&key) {
                return outer.clone();
            }
            if net == "0" {
                return net.to_string();
            }
            inner
                .entry(key)
                .or_insert_with(|| format!("{prefix}{net}"))
                .clone()
        };

        for instance in &subcircuit.instances {
            let at = self.at(instance.line);
            let nets: Vec<String> = instance.nets.iter().map(|net| resolve(net)).collect();

            // Expand a subcircuit call
            if let Some(child) = self.subcircuit(&instance.model) {
                if !instance.params.is_empty() {
                    bail!(
                        "{at}: instance {} passes parameters to subcircuit {}, which is not supported",
                        instance.name,
                        child.name
                    );
                }
                if nets.len() != child.ports.len() {
                    bail!(
                        "{at}: instance {} gives {} nets to subcircuit {}, which has {} ports",
                        instance.name,
                        nets.len(),
                        child.name,
                        child.ports.len()
                    );
                }
                let key = child.name.to_ascii_lowercase();
                if stack.contains(&key) {
                    bail!(
                        "{at}: instance {} calls subcircuit {} from inside itself",
                        instance.name,
                        child.name
                    );
                }

                let bound: HashMap<String, String> = child
                    .ports
                    .iter()
                    .map(|port| port.to_ascii_lowercase())
                    .zip(nets)
                    .collect();
                stack.push(key);
                let path = format!("{prefix}{}/", instance.name);
                self.expand(child, &path, &bound, stack, devices)?;
                stack.pop();
                continue;
            }

            // Make a table device
            let Some((model, polarity)) = KNOWN_MODELS
                .iter()
                .find(|(known, _)| known.eq_ignore_ascii_case(&instance.model))
            else {
                bail!(
                    "{at}: instance {} of cell {} uses unknown model `{}`",
                    instance.name,
                    subcircuit.name,
                    instance.model
                );
            };
            let device = device(instance, model, *polarity, prefix, nets)
                .map_err(|what| anyhow!("{at}: instance {}: {what}", instance.name))?;
            devices.push(device);
        }
        Ok(())
    }
}

fn device(
    instance: &Instance,
    model: &str,
    polarity: Polarity,
    prefix: &str,
    nets: Vec<String>,
) -> std::result::Result<Device, String> {
    let Ok([drain, gate, source, bulk]) = <[String; 4]>::try_from(nets) else {
        return Err(format!(
            "{model} needs drain, gate, source and bulk, found {} nets",
            instance.nets.len()
        ));
    };

    // Check the parameters the tables can serve
    for (key, value) in &instance.params {
        let key = key.to_ascii_lowercase();
        if UNIT_PARAMETERS.contains(&key.as_str()) {
            if *value != 1.0 {
                return Err(format!(
                    "{key}={value} is not served, because the tables hold one unit device"
                ));
            }
        } else if key != "w" && key != "l" {
            return Err(format!(
                "parameter {key} is not served by the device tables"
            ));
        }
    }

    // Read W and L; the kit's `.option scale=1e-6` makes w=420000u a width of 0.42 um
    let size = |key: &str| -> std::result::Result<f64, String> {
        let value = instance
            .param(key)
            .ok_or_else(|| format!("{model} has no {key}"))?;
        if !(SIZE_RANGE_UM.0..=SIZE_RANGE_UM.1).contains(&value) {
            return Err(format!(
                "{key}={value} um lies outside {} to {} um, so the file does not follow scale=1e-6",
                SIZE_RANGE_UM.0, SIZE_RANGE_UM.1
            ));
        }
        Ok(value)
    };
    let w_um = size("w")?;
    let l_um = size("l")?;

    Ok(Device {
        name: format!("{prefix}{}", instance.name),
        model: model.to_string(),
        polarity,
        w_um,
        l_um,
        drain,
        gate,
        source,
        bulk,
    })
}

/// Sorted unique (model, W, L) over the cells
pub fn unique_devices(cells: &[Cell]) -> Vec<DeviceKey> {
    cells
        .iter()
        .flat_map(|cell| cell.devices.iter().map(DeviceKey::of))
        .collect::<BTreeSet<_>>()
        .into_iter()
        .collect()
}

#[cfg(test)]
mod tests {
    use std::path::{Path, PathBuf};

    use super::*;
    use crate::netlist::parse::{parse_library, read_library};

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/netlist")
            .join(name)
    }

    fn kit() -> Library {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit root");
        let path =
            Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
        read_library(&path).unwrap()
    }

    fn inline(text: &str) -> Library {
        parse_library(text, Path::new("inline.spice")).unwrap()
    }

    fn inline_error(text: &str, cell: &str) -> String {
        let message = format!("{:#}", inline(text).cell(cell).unwrap_err());
        println!("{cell}: {message}");
        message
    }

    fn find<'a>(cell: &'a Cell, name: &str) -> &'a Device {
        cell.devices
            .iter()
            .find(|device| device.name == name)
            .unwrap_or_else(|| panic!("{} has no device {name}", cell.name))
    }

    #[test]
    fn kit_latch_and_clock_gate_flatten() {
        let library = kit();
        let latch = library.cell("sky130_fd_sc_hd__dlxtn_1").unwrap();
        let gate = library.cell("SKY130_FD_SC_HD__DLCLKP_1").unwrap();
        println!("{}: {} devices", latch.name, latch.devices.len());
        println!("{}: {} devices", gate.name, gate.devices.len());
        assert_eq!(latch.devices.len(), 18);
        assert_eq!(gate.devices.len(), 20);
        assert_eq!(gate.name, "sky130_fd_sc_hd__dlclkp_1");

        // Check one device against its line
        let x0 = find(&latch, "X0");
        assert_eq!(x0.model, "sky130_fd_pr__pfet_01v8_hvt");
        assert_eq!(x0.polarity, Polarity::P);
        assert_eq!(
            [&x0.drain, &x0.gate, &x0.source, &x0.bulk],
            ["a_560_47#", "a_27_47#", "a_644_413#", "VPB"]
        );
        assert!((x0.w_um - 0.42).abs() < 1e-12 && (x0.l_um - 0.15).abs() < 1e-12);
        let x11 = find(&latch, "X11");
        assert_eq!(x11.model, "sky130_fd_pr__special_nfet_01v8");
        assert_eq!(x11.polarity, Polarity::N);

        let keys = unique_devices(&[latch, gate]);
        for key in &keys {
            println!(
                "unique device {} ({:?}, W {} um, L {} um)",
                key.label(),
                key.polarity(),
                key.w_um(),
                key.l_um()
            );
        }
        assert_eq!(keys.len(), 7);
        assert!(keys.windows(2).all(|pair| pair[0] < pair[1]));
    }

    #[test]
    fn unique_devices_ignore_cell_order() {
        let library = kit();
        let latch = library.cell("sky130_fd_sc_hd__dlxtn_1").unwrap();
        let gate = library.cell("sky130_fd_sc_hd__dlclkp_1").unwrap();
        let forward = unique_devices(&[latch.clone(), gate.clone()]);
        let backward = unique_devices(&[gate, latch.clone()]);
        let alone = unique_devices(&[latch]);
        println!(
            "unique devices: {} both orders, {} latch alone",
            forward.len(),
            alone.len()
        );
        assert_eq!(forward, backward);
        assert_eq!(alone.len(), 6);
        assert!(unique_devices(&[]).is_empty());
    }

    #[test]
    fn hierarchy_prefixes_inner_nets() {
        let library = read_library(&case("hierarchy.spice")).unwrap();
        let chain = library.cell("test_chain").unwrap();
        for device in &chain.devices {
            println!(
                "{} {} d={} g={} s={} b={}",
                device.name, device.model, device.drain, device.gate, device.source, device.bulk
            );
        }
        assert_eq!(chain.devices.len(), 9);

        let inner = find(&chain, "Xfirst/X1/X0");
        assert_eq!(
            [&inner.drain, &inner.gate, &inner.source],
            ["link", "Xfirst/mid", "VGND"]
        );
        let outer = find(&chain, "Xsecond/X0/X1");
        assert_eq!(
            [&outer.drain, &outer.gate, &outer.source],
            ["Xsecond/mid", "link", "VPWR"]
        );
        assert_eq!(outer.polarity, Polarity::P);
        let last = find(&chain, "Xsecond/X1/X1");
        assert_eq!([&last.drain, &last.gate], ["OUT", "Xsecond/mid"]);

        // Check case-insensitive nets and models
        let own = find(&chain, "X0");
        assert_eq!([&own.drain, &own.gate], ["link", "IN"]);
        assert_eq!(own.model, "sky130_fd_pr__nfet_01v8");
        assert!((own.w_um - 1.0).abs() < 1e-12);
    }

    #[test]
    fn unknown_model_names_file_and_line() {
        let library = read_library(&case("unknown_model.spice")).unwrap();
        let message = format!("{:#}", library.cell("test_outer").unwrap_err());
        println!("unknown model: {message}");
        assert!(message.contains("unknown_model.spice:4:"), "{message}");
        assert!(message.contains("nokit_fet"), "{message}");
    }

    #[test]
    fn kit_diode_is_not_served() {
        let message = format!("{:#}", kit().cell("sky130_fd_sc_hd__diode_2").unwrap_err());
        println!("diode: {message}");
        assert!(
            message.contains("sky130_fd_pr__diode_pw2nd_05v5"),
            "{message}"
        );
        assert!(message.contains(".spice:"), "{message}");
    }

    #[test]
    fn missing_cell_is_named() {
        let message = format!("{:#}", kit().cell("sky130_fd_sc_hd__nokit_1").unwrap_err());
        println!("missing cell: {message}");
        assert!(message.contains("sky130_fd_sc_hd.spice"), "{message}");
        assert!(message.contains("sky130_fd_sc_hd__nokit_1"), "{message}");
    }

    #[test]
    fn device_parameters_are_checked() {
        let header = ".subckt cell a b\n";

        // Reject a missing size
        let message = inline_error(
            &format!("{header}X0 a b a b sky130_fd_pr__nfet_01v8 w=420000u\n.ends\n"),
            "cell",
        );
        assert!(
            message.contains("inline.spice:2:") && message.contains("no l"),
            "{message}"
        );

        // Reject multipliers other than one
        for parameter in ["m=2", "mult=2", "nf=2", "M=0.5"] {
            let text = format!("{header}X0 a b a b sky130_fd_pr__nfet_01v8 w=420000u l=150000u {parameter}\n.ends\n");
            let message = inline_error(&text, "cell");
            assert!(message.contains("inline.spice:2:"), "{message}");
        }
        let text = format!(
            "{header}X0 a b a b sky130_fd_pr__nfet_01v8 w=420000u l=150000u m=1 nf=1\n.ends\n"
        );
        assert_eq!(inline(&text).cell("cell").unwrap().devices.len(), 1);

        // Reject parameters the tables do not hold
        let message = inline_error(
            &format!(
                "{header}X0 a b a b sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=1p\n.ends\n"
            ),
            "cell",
        );
        assert!(message.contains("ad"), "{message}");

        // Reject a wrong terminal count
        let message = inline_error(
            &format!("{header}X0 a b a sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n"),
            "cell",
        );
        assert!(
            message.contains("inline.spice:2:") && message.contains("3 nets"),
            "{message}"
        );
    }

    #[test]
    fn sizes_just_past_the_range_fail() {
        for (width, passes) in [
            ("0.01", true),
            ("0.0099", false),
            ("1000", true),
            ("1000.1", false),
            ("0.42u", false),
        ] {
            let text = format!(
                ".subckt cell a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w={width} l=150000u\n.ends\n"
            );
            let result = inline(&text).cell("cell");
            println!(
                "w={width}: {}",
                if result.is_ok() {
                    "accepted"
                } else {
                    "rejected"
                }
            );
            assert_eq!(result.is_ok(), passes, "w={width}");
        }
    }

    #[test]
    fn call_faults_name_the_line() {
        let inverter = ".subckt inv a y vgnd vnb vpb vpwr\nX0 y a vgnd vnb sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n";

        // Reject a port count mismatch
        let message = inline_error(
            &format!("{inverter}.subckt top a y vgnd vnb vpb\nX1 a y vgnd vnb vpb inv\n.ends\n"),
            "top",
        );
        assert!(
            message.contains("inline.spice:5:") && message.contains("6 ports"),
            "{message}"
        );

        // Reject parameters on a call
        let message = inline_error(&format!("{inverter}.subckt top a y vgnd vnb vpb vpwr\nX1 a y vgnd vnb vpb vpwr inv m=2\n.ends\n"), "top");
        assert!(message.contains("inline.spice:5:"), "{message}");

        // Reject a cell that calls itself
        let message = inline_error(".subckt loop a b\nX1 a b loop\n.ends\n", "loop");
        assert!(
            message.contains("inline.spice:2:") && message.contains("inside itself"),
            "{message}"
        );
    }
}
