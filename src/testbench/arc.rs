//! Direct arc transients in ngspice

use crate::arcs::run::{Setup, Stimulus, DRIFT_WINDOW};
use crate::measure::{edge_timing, EdgeTiming, Thresholds, Trace};
use crate::netlist::Cell;
use crate::solver::Waveform;
use crate::spice::deck::{number, render, ARC_TRAN, STEP};
use crate::spice::runner::model_library;
use crate::spice::wrdata::{read_wrdata, Waves};
use anyhow::{bail, Context, Result};
use sha2::Digest;
use std::collections::BTreeMap;
use std::path::Path;

/// The input's threshold crossing in ngspice must land this close to the stimulus's
pub const INPUT_TOLERANCE: f64 = 0.1e-12;

const SUPPLY_PORTS: [&str; 2] = ["VPWR", "VPB"];
const GROUND_PORTS: [&str; 2] = ["VGND", "VNB"];

/// The values every deck of one cell fills in: the model library, the kit's netlist, the ports and the cell
pub fn cell_values(setup: &Setup) -> Result<BTreeMap<&'static str, String>> {
    netlist_values(setup.cell)
}

/// `cell_values` of a cell alone, for decks that need no device tables
pub fn netlist_values(cell: &Cell) -> Result<BTreeMap<&'static str, String>> {
    let netlist = cell_netlist(&cell.name)?;
    let mut values = BTreeMap::new();
    values.insert("models", model_library()?.display().to_string());
    values.insert("netlist", netlist.display().to_string());
    values.insert("ports", cell.ports.iter().map(|port| port.to_lowercase()).collect::<Vec<_>>().join(" "));
    values.insert("cell", cell.name.clone());
    Ok(values)
}

/// The kit's subcircuit of one cell, copied alone into the cache folder under a name that carries its digest.
/// ngspice then parses the cell's own lines instead of the whole library, which saves about 1.5 s of each
/// model load, and since no other subcircuit is expanded the draws of a deck stay the same.
pub fn cell_netlist(name: &str) -> Result<std::path::PathBuf> {
    let library = crate::kit::cell_spice()?;
    let text = std::fs::read_to_string(&library).with_context(|| format!("kit cell netlist {} is missing", library.display()))?;
    let block = subcircuit(&text, name).with_context(|| format!("{} has no whole subcircuit {}", library.display(), name))?;
    let digest = crate::spice::cache::hex(&sha2::Sha256::digest(block.as_bytes()));
    let path = crate::spice::cache::folder().join("netlists").join(format!("{}-{}.spice", name, &digest[..16]));
    if !path.is_file() {
        crate::spice::cache::write_atomic(&path, block.as_bytes())?;
    }
    std::path::absolute(&path).with_context(|| format!("locating {}", path.display()))
}

/// The lines of one subcircuit, from its .subckt line through its .ends; None where it is missing or open
pub fn subcircuit(text: &str, name: &str) -> Option<String> {
    let mut lines = text.lines().skip_while(|line| {
        let words: Vec<&str> = line.split_whitespace().take(2).collect();
        !(words.len() == 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name)
    });
    let mut block = format!("{}\n", lines.next()?);
    for line in lines {
        block.push_str(line);
        block.push('\n');
        if line.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(".ends")) {
            return Some(block);
        }
    }
    None
}

/// An input's PWL must have points and move forward in time
pub fn check_wave(pin: &str, wave: &Waveform) -> Result<()> {
    if wave.points.is_empty() {
        bail!("input {} has no waveform", pin);
    }
    if let Some(pair) = wave.points.windows(2).find(|pair| !(pair[1].0 > pair[0].0)) {
        bail!("input {} does not move forward in time at {:e} s", pin, pair[1].0);
    }
    Ok(())
}

/// The trace of a node voltage in a wrdata output, from `from` on
pub fn trace(waves: &Waves, node: &str, from: f64) -> Result<Trace> {
    let column = waves.column(node)?;
    let mut trace = Trace::default();
    for (time, volts) in waves.time.iter().zip(column) {
        if *time >= from {
            trace.push(*time, *volts);
        }
    }
    Ok(trace)
}

/// The arc deck: the cell driven by exactly the solver's waveforms, run `repeats` times, saving the outputs,
/// the inputs and any inner `nets` of the cell as v(xdut.NET)
#[allow(clippy::too_many_arguments)]
pub fn arc_deck(
    setup: &Setup,
    stimulus: &Stimulus,
    loads: &BTreeMap<String, f64>,
    stop: f64,
    options: &str,
    repeats: usize,
    output_file: &str,
    nets: &[&str],
) -> Result<String> {
    if repeats == 0 {
        bail!("an arc deck needs at least one transient");
    }
    if !(stop > stimulus.edge_end) {
        bail!("stop time {:.4} ns ends before the measured edge does", stop * 1e9);
    }
    if options.trim().is_empty() {
        bail!("an arc deck needs its simulator options");
    }
    let ports = &setup.cell.ports;

    // check every port is driven or loaded
    for port in ports {
        let known = SUPPLY_PORTS.contains(&port.as_str())
            || GROUND_PORTS.contains(&port.as_str())
            || stimulus.waves.contains_key(port)
            || loads.contains_key(port);
        if !known {
            bail!("port {} of {} has neither a source nor a load", port, setup.cell.name);
        }
    }
    if let Some(stranger) = stimulus.waves.keys().chain(loads.keys()).find(|pin| !ports.contains(pin)) {
        bail!("{} is not a port of {}", stranger, setup.cell.name);
    }

    // supplies
    let mut supplies = Vec::new();
    for port in SUPPLY_PORTS {
        supplies.push(format!(
            "vsupply_{} {} 0 {}",
            port.to_lowercase(),
            port.to_lowercase(),
            number(setup.supply)
        ));
    }
    for port in GROUND_PORTS {
        supplies.push(format!("vsupply_{} {} 0 0", port.to_lowercase(), port.to_lowercase()));
    }

    // inputs, one PWL point a line
    let mut sources = Vec::new();
    for (pin, wave) in &stimulus.waves {
        check_wave(pin, wave)?;
        let mut text = format!("vin_{} {} 0 pwl(", pin.to_lowercase(), pin.to_lowercase());
        for (index, (time, volts)) in wave.points.iter().enumerate() {
            if index > 0 {
                text.push_str("\n+ ");
            }
            text.push_str(&format!("{:e} {:e}", time, volts));
        }
        text.push(')');
        sources.push(text);
    }

    // loads
    let mut capacitors = Vec::new();
    for (pin, farads) in loads {
        if !(*farads > 0.0) {
            bail!("load on {} is {:e} F", pin, farads);
        }
        capacitors.push(format!("cload_{} {} 0 {}", pin.to_lowercase(), pin.to_lowercase(), number(*farads)));
    }

    // saved vectors: outputs, then inputs
    let saves: Vec<String> = setup
        .spec
        .outputs()
        .into_iter()
        .chain(stimulus.waves.keys().map(String::as_str))
        .map(|pin| format!("v({})", pin.to_lowercase()))
        .chain(nets.iter().map(|net| format!("v(xdut.{})", net.to_lowercase())))
        .collect();

    let mut values = cell_values(setup)?;
    values.insert("options", options.to_string());
    values.insert("supplies", supplies.join("\n"));
    values.insert("sources", sources.join("\n"));
    values.insert("loads", capacitors.join("\n"));
    values.insert("saves", saves.join(" "));
    values.insert("repeats", repeats.to_string());
    values.insert("step", number(STEP));
    values.insert("stop", number(stop));
    values.insert("max_step", number(setup.options.max_step));
    values.insert("output", output_file.to_string());
    render(ARC_TRAN, &values)
}

/// Delay and slew of an output edge, measured as the solver measures them
pub fn measure_edge(
    waves: &Waves,
    stimulus: &Stimulus,
    input: &str,
    output: &str,
    output_rising: bool,
    thresholds: &Thresholds,
    supply: f64,
) -> Result<EdgeTiming> {
    let from = stimulus.edge_start - DRIFT_WINDOW;

    // check the input edge landed where the solver put it
    let level = if stimulus.input_rising {
        thresholds.input_rise
    } else {
        thresholds.input_fall
    } * supply;
    let Some(crossing) = trace(waves, input, from)?.last_crossing(level, stimulus.input_rising) else {
        bail!("input {} never crosses {:.3} V", input, level);
    };
    if (crossing - stimulus.edge_time).abs() > INPUT_TOLERANCE {
        bail!(
            "input {} crosses at {:.4} ps, not at {:.4} ps as in the stimulus",
            input,
            crossing * 1e12,
            stimulus.edge_time * 1e12
        );
    }

    // measure the output
    let trace = trace(waves, output, from)?;
    let Some(timing) = edge_timing(&trace, output_rising, stimulus.edge_time, 0.0, supply, thresholds) else {
        bail!(
            "{} never finished its {} edge",
            output,
            if output_rising { "rising" } else { "falling" }
        );
    };
    Ok(timing)
}

pub fn read_edge(path: &Path, setup: &Setup, stimulus: &Stimulus, input: &str, output: &str, output_rising: bool) -> Result<EdgeTiming> {
    let waves = read_wrdata(path)?;
    measure_edge(&waves, stimulus, input, output, output_rising, &setup.thresholds, setup.supply)
        .with_context(|| format!("measuring {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::wrdata::parse_wrdata;
    use crate::testing::fixture;

    #[test]
    fn subcircuit_is_cut_whole_or_refused() {
        let text = ".subckt other A Y\nX1 A Y n\n.ends\n.SUBCKT cell A B\n+ C\nX2 A B n\n.ENDS cell\n.subckt open A\nX3 A\n";
        println!("the named block, continuation and all, whatever the case of its keywords");
        assert_eq!(subcircuit(text, "cell").unwrap(), ".SUBCKT cell A B\n+ C\nX2 A B n\n.ENDS cell\n");
        assert_eq!(subcircuit(text, "other").unwrap(), ".subckt other A Y\nX1 A Y n\n.ends\n");
        println!("a missing name, a prefix of a name and an unterminated block are refused");
        assert!(subcircuit(text, "missing").is_none());
        assert!(subcircuit(text, "cel").is_none());
        assert!(subcircuit(text, "open").is_none());
    }

    #[test]
    fn cell_netlist_holds_the_kit_lines_of_the_cell() {
        let netlist = cell_netlist("sky130_fd_sc_hd__dlxtn_1").unwrap();
        let text = std::fs::read_to_string(&netlist).unwrap();
        let kit = std::fs::read_to_string(crate::kit::cell_spice().unwrap()).unwrap();
        println!("{} holds {} lines", netlist.display(), text.lines().count());
        assert!(netlist.is_absolute() && kit.contains(&text));
        assert!(text.starts_with(".subckt sky130_fd_sc_hd__dlxtn_1 ") && text.trim_end().ends_with(".ends"));
        assert!(cell_netlist("sky130_fd_sc_hd__nokit_1").is_err());
    }

    /// Input D rises through 0.9 V at 6 ns; Q ramps from 6.05 ns to 6.15 ns
    fn ramp_stimulus() -> Stimulus {
        let mut waves = BTreeMap::new();
        waves.insert(
            "D".to_string(),
            Waveform {
                points: vec![(0.0, 0.0), (5.95e-9, 0.0), (6.05e-9, 1.8)],
            },
        );
        Stimulus {
            waves,
            edge_time: 6e-9,
            edge_start: 5.95e-9,
            edge_end: 6.05e-9,
            input_rising: true,
        }
    }

    fn ramp_file(input_shift: f64) -> String {
        let mut text = String::from(" time            v(q)            v(d)           \n");
        for k in 0..=300 {
            let time = 4e-9 + k as f64 * 10e-12;
            let input = ((time - 5.95e-9 - input_shift) / 100e-12).clamp(0.0, 1.0) * 1.8;
            let output = ((time - 6.05e-9) / 100e-12).clamp(0.0, 1.0) * 1.8;
            text += &format!(" {:.8e}  {:.8e}  {:.8e} \n", time, output, input);
        }
        text
    }

    #[test]
    fn deck_carries_the_solver_waveforms() {
        let fixture = fixture();
        let setup = fixture.setup(0);
        let arc = &setup.spec.arcs[0];
        println!("rendering {} {} rise at 122 ps, 7 fF", setup.spec.name, arc.name());
        let stimulus = setup.stimulus(arc.plan(true), 122.47e-12);
        let loads = BTreeMap::from([("Q".to_string(), 7.07e-15)]);
        let deck = arc_deck(&setup, &stimulus, &loads, stimulus.edge_end + 2e-9, "klu", 3, "edge.txt", &[]).unwrap();
        assert!(!deck.contains("{{"));
        assert!(
            deck.contains("xdut d gate_n vgnd vnb vpb vpwr q sky130_fd_sc_hd__dlxtn_1"),
            "{}",
            deck
        );
        assert!(deck.contains("repeat 3\n") && deck.contains("wrdata edge.txt v(q) v(d) v(gate_n)"));
        assert!(deck.contains("cload_q q 0 7.07"));
        assert!(deck.contains(&format!(".lib \"{}\" tt", model_library().unwrap().display())));

        // read the PWL points back
        for (pin, wave) in &stimulus.waves {
            let head = format!("vin_{} {} 0 pwl(", pin.to_lowercase(), pin.to_lowercase());
            let start = deck.find(&head).unwrap_or_else(|| panic!("no source for {}", pin)) + head.len();
            let body = &deck[start..start + deck[start..].find(')').unwrap()];
            let numbers: Vec<f64> = body
                .split_whitespace()
                .filter(|word| *word != "+")
                .map(|word| word.parse().unwrap())
                .collect();
            let points: Vec<(f64, f64)> = numbers.chunks(2).map(|pair| (pair[0], pair[1])).collect();
            println!("  {}: {} points", pin, points.len());
            assert_eq!(points, wave.points, "{}", pin);
        }
        assert!(stimulus.waves["D"].points.len() > 2 && stimulus.waves["GATE_N"].points.len() == 1);
    }

    #[test]
    fn deck_refuses_bad_requests() {
        let fixture = fixture();
        let setup = fixture.setup(0);
        let stimulus = setup.stimulus(setup.spec.arcs[0].plan(true), 122.47e-12);
        let loads = BTreeMap::from([("Q".to_string(), 7.07e-15)]);
        let stop = stimulus.edge_end + 2e-9;
        println!("zero repeats, early stop, no options, a stranger load, a missing load");
        assert!(arc_deck(&setup, &stimulus, &loads, stop, "klu", 0, "x.txt", &[]).is_err());
        assert!(arc_deck(&setup, &stimulus, &loads, stimulus.edge_end, "klu", 1, "x.txt", &[]).is_err());
        assert!(arc_deck(&setup, &stimulus, &loads, stimulus.edge_end + 1e-15, "klu", 1, "x.txt", &[]).is_ok());
        assert!(arc_deck(&setup, &stimulus, &loads, stop, " ", 1, "x.txt", &[]).is_err());
        let mut stranger = loads.clone();
        stranger.insert("nokit_pin".to_string(), 1e-15);
        assert!(arc_deck(&setup, &stimulus, &stranger, stop, "klu", 1, "x.txt", &[]).is_err());
        assert!(arc_deck(&setup, &stimulus, &BTreeMap::new(), stop, "klu", 1, "x.txt", &[]).is_err());
        let mut backwards = stimulus.clone();
        backwards.waves.get_mut("D").unwrap().points.push((1e-9, 0.0));
        assert!(arc_deck(&setup, &backwards, &loads, stop, "klu", 1, "x.txt", &[]).is_err());
    }

    #[test]
    fn measures_a_hand_worked_ramp() {
        println!("Q ramps 100 ps from 6.05 ns: 50 % at 6.10 ns, 100 ps after D, 20-80 % in 60 ps");
        let waves = parse_wrdata(&ramp_file(0.0)).unwrap();
        let timing = measure_edge(&waves, &ramp_stimulus(), "D", "Q", true, &Thresholds::plain(), 1.8).unwrap();
        assert!((timing.delay - 100e-12).abs() < 1e-15, "{}", timing.delay);
        assert!((timing.slew - 60e-12).abs() < 1e-15, "{}", timing.slew);
        assert!(measure_edge(&waves, &ramp_stimulus(), "D", "Q", false, &Thresholds::plain(), 1.8).is_err());
        assert!(measure_edge(&waves, &ramp_stimulus(), "D", "nokit_pin", true, &Thresholds::plain(), 1.8).is_err());
    }

    #[test]
    fn input_must_land_on_the_stimulus() {
        println!("input shifted by 0.09 ps passes, by 0.11 ps either way fails");
        let stimulus = ramp_stimulus();
        for (shift, passes) in [(0.09e-12, true), (-0.09e-12, true), (0.11e-12, false), (-0.11e-12, false)] {
            let waves = parse_wrdata(&ramp_file(shift)).unwrap();
            let result = measure_edge(&waves, &stimulus, "D", "Q", true, &Thresholds::plain(), 1.8);
            assert_eq!(result.is_ok(), passes, "shift {:e}: {:?}", shift, result);
        }
    }

    #[test]
    fn output_that_never_crosses_fails() {
        let flat: String = ramp_file(0.0)
            .lines()
            .enumerate()
            .map(|(k, line)| {
                let words: Vec<&str> = line.split_whitespace().collect();
                if k == 0 {
                    line.to_string()
                } else {
                    format!("{} 1.0e+00 {}", words[0], words[2])
                }
            })
            .collect::<Vec<_>>()
            .join("\n");
        let waves = parse_wrdata(&flat).unwrap();
        assert!(measure_edge(&waves, &ramp_stimulus(), "D", "Q", true, &Thresholds::plain(), 1.8).is_err());
    }

    #[test]
    fn drift_before_the_edge_against_ngspice() {
        // the drift of the floating stack node, the largest that the report gives, in both simulators
        let fixture = fixture();
        let setup = fixture.setup(0);
        let arc = setup.spec.arcs.iter().find(|arc| arc.related == "GATE_N").unwrap();
        let (slew, load) = (122.47e-12, 7.07e-15);
        for rising in [true, false] {
            let solved = setup.run_edge(&arc.name(), &arc.pin, rising, arc.plan(rising), slew, load, &crate::solver::Variation::nominal()).unwrap();
            let stimulus = setup.stimulus(arc.plan(rising), slew);
            let loads = BTreeMap::from([("Q".to_string(), load)]);
            let folder = std::env::temp_dir().join(format!("taildelay-drift-{}-{}", std::process::id(), rising));
            let deck = arc_deck(&setup, &stimulus, &loads, stimulus.edge_end + 0.1e-9, "klu method=gear reltol=1e-4", 1, "drift.txt", &[&solved.drift_node]).unwrap();
            crate::spice::runner::run(&deck, &folder, "drift").unwrap();
            let waves = read_wrdata(&folder.join("drift.txt")).unwrap();
            let trace = trace(&waves, &format!("xdut.{}", solved.drift_node.to_lowercase()), 0.0).unwrap();
            let ngspice = (trace.at(stimulus.edge_start) - trace.at(stimulus.edge_start - DRIFT_WINDOW)).abs();
            println!(
                "{} {}: {} drifts {:.3} mV in the solver, {:.3} mV in ngspice",
                arc.name(),
                if rising { "rise" } else { "fall" },
                solved.drift_node,
                solved.drift * 1e3,
                ngspice * 1e3
            );
            std::fs::remove_dir_all(&folder).ok();
            assert!((solved.drift - ngspice).abs() <= 0.25 * ngspice, "drift differs by more than a quarter");
        }
    }
}
