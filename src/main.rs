use std::collections::BTreeMap;
use taildelay::netlist::{read_library, unique_devices};
use taildelay::solver::*;
fn ramp(t50: f64, slew: f64, rise: bool) -> Waveform {
    let full = slew / 0.6;
    let (a, b) = if rise { (0.0, 1.8) } else { (1.8, 0.0) };
    Waveform { points: vec![(t50 - full / 2.0, a), (t50 + full / 2.0, b)] }
}
fn main() {
    let args: Vec<String> = std::env::args().collect();
    let slew: f64 = args[1].parse::<f64>().unwrap() * 1e-12;
    let load: f64 = args[2].parse::<f64>().unwrap() * 1e-15;
    let lib = read_library(&taildelay::spice::runner::pdk_root().unwrap().join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")).unwrap();
    let cells = vec![lib.cell("sky130_fd_sc_hd__dlxtn_1").unwrap(), lib.cell("sky130_fd_sc_hd__dlclkp_1").unwrap()];
    let keys = unique_devices(&cells);
    let set = taildelay::device::table::build(&keys, std::path::Path::new("build/runs"), true).unwrap();
    let cell = &cells[0];
    if std::env::var("TD_Q").is_ok() {
        for (k, t) in &set.tables { let a = t.lookup([0.0, 1.8, 0.0]).unwrap().0; let b = t.lookup([1.8, 1.8, 0.0]).unwrap().0; println!("{} qg0 {:.4e} qg18 {:.4e} dq {:.4e} qd0 {:.4e} qs0 {:.4e}", k.label(), a[1], b[1], b[1]-a[1], a[2], a[3]); }
        return;
    }
    let mut drives = BTreeMap::new();
    drives.insert("VPWR".to_string(), Waveform::constant(1.8));
    drives.insert("VPB".to_string(), Waveform::constant(1.8));
    drives.insert("VGND".to_string(), Waveform::constant(0.0));
    drives.insert("VNB".to_string(), Waveform::constant(0.0));
    drives.insert("GATE_N".to_string(), Waveform::constant(0.0));
    let t50 = 5e-9;
    drives.insert("D".to_string(), ramp(t50, slew, true));
    let mut loads = BTreeMap::new();
    loads.insert("Q".to_string(), load);
    let circuit = Circuit::build(cell, &set, &drives, &loads, &BTreeMap::new()).unwrap();
    let options = Options::default();
    let started = std::time::Instant::now();
    println!("{:?}", circuit.names);
    let op = match operating_point(&circuit, 0.0, &options, None) { Ok(v) => v, Err(e) => { println!("{}", e); let s = e.to_string(); let a = s.rfind('[').unwrap(); let v: Vec<f64> = s[a+1..s.len()-1].split(", ").map(|x| x.parse().unwrap()).collect(); let mut all = vec![]; circuit.voltages(&v, 0.0, &mut all); debug_node(&circuit, &all, 5); return; } };
    let q = circuit.node("Q").unwrap();
    let mut times = vec![]; let mut values = vec![];
    let reps: usize = std::env::var("TD_REPS").ok().and_then(|s| s.parse().ok()).unwrap_or(1);
    for _ in 1..reps { let mut n = 0; transient(&circuit, &op, 0.0, t50 + 3e-9, &options, &mut |_, _| { n += 1; Control::Continue }).unwrap(); }
    let stats = transient(&circuit, &op, 0.0, t50 + 3e-9, &options, &mut |t, v| { times.push(t); values.push(v[q]); Control::Continue }).unwrap();
    let elapsed = started.elapsed();
    let before = times.iter().filter(|&&t| t < t50 - slew/1.2).count();
    println!("steps before edge {} after {}", before, times.len() - before);
    let cross = |level: f64| { for i in 1..times.len() { if values[i-1] < level && values[i] >= level { return times[i-1] + (times[i]-times[i-1])*(level-values[i-1])/(values[i]-values[i-1]); } } f64::NAN };
    println!("solver: delay {:.3} ps slew {:.3} ps  steps {} rejected {} iterations {} bypassed {} time {:.2} ms q0 {:.4}", (cross(0.9)-t50)*1e12, (cross(1.44)-cross(0.36))*1e12, stats.steps, stats.rejected, stats.iterations, stats.evaluations, elapsed.as_secs_f64()*1e3, op[q]);
}
#[allow(dead_code)]
fn debug_node(circuit: &Circuit, volts: &[f64], node: usize) {
    for inst in &circuit.instances {
        let t = inst.terminals;
        if !t.contains(&node) { continue; }
        let e = inst.table.evaluate([volts[t[0]], volts[t[1]], volts[t[2]], volts[t[3]]], 0.0);
        println!("{} {:?} v=({:.3},{:.3},{:.3},{:.3}) {:?}", inst.name, t.iter().map(|&i| circuit.names[i].clone()).collect::<Vec<_>>(), volts[t[0]], volts[t[1]], volts[t[2]], volts[t[3]], e.map(|e| e.current));
    }
}
