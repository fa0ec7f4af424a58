import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from leewayring import measure, model, post
from leewayring.post import emit

ROOT = Path(__file__).resolve().parent.parent
RECORD = 150e-9
WAKE_RECORD = 200e-9
LOAD_RECORD = 50e-9
LOAD_WINDOW = 20e-9        # whole drive periods at the end of the load run
NOISE_FREQUENCY = 700e6
COMPARE_FREQUENCY = 550e6
FIT_FREQUENCIES = (400e6, 500e6, 600e6, 700e6)   # 550 MHz, the comparison, stays out
SEARCH_TOLERANCE = 0.005
SEARCH_TRIALS = 8
LOAD_PASSES = 3
DRIVE_RESISTANCE = 1e3     # source impedance of the clock buffer drive
AMPLITUDE_TOLERANCE = 0.03
COMMON_MODE_TOLERANCE = 5e-3
NODES = tuple(f"s{stage}{side}" for stage in range(1, model.STAGES + 1) for side in "pn")


# NETLISTS

def vco_lines():
    """The body of the vco subcircuit of ip/vco.spice, without its includes."""
    text = (ROOT / "ip" / "vco.spice").read_text()
    found = re.search(r"^\.subckt vco .*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ValueError("ip/vco.spice has no vco subcircuit")
    return found.group(0).splitlines()


def bias_core(lines):
    """The vco subcircuit less its clock buffer, with VOTA and VBP as ports.

    The OTA output of the core becomes its own net vota, so a deck can close
    the replica loop (vota on vbp) or break it.
    """
    core = re.search(r"^\.subckt core (.*)$", (ROOT / "ip" / "core.spice").read_text(),
                     re.M | re.I)
    if not core:
        raise ValueError("ip/core.spice has no core subcircuit")
    vota = core.group(1).split().index("vota")
    body = []
    for line in lines[1:-1]:
        fields = line.split()
        if not fields or line.startswith("*") or fields[-1] == "clock_buffer":
            continue
        if fields[-1] == "core":
            fields[1 + vota] = "vota"
        body.append(" ".join(fields))
    ports = [port for port in lines[0].split()[2:] if port != "clk"]
    return "\n".join([".subckt bias_core " + " ".join(ports + ["vota", "vbp"])]
                     + body + [".ends bias_core"])


class Simulator:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.vdd = folder, vdd
        top = folder / "model_vco.spice"
        lines = vco_lines()
        top.write_text("\n".join(lines) + "\n" + bias_core(lines) + "\n")
        self.cells = f".include {header}\n.include {netlist}\n.include {top}\n"
        self.header = header

    def run(self, name, body, cells=None):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"Model bench: {name}\n{self.cells if cells is None else cells}"
                        f".param supply={self.vdd}\n{body}\n.end\n")
        log = self.folder / f"{name}.log"
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                                cwd=self.folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace") if log.exists() else ""
        if result.returncode != 0 or re.search(r"^\s*Error", text, re.M | re.I):
            raise RuntimeError(f"ngspice failed on {deck.name}, see {log}")
        return text


CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{lines}
.endc"""


def tile(vctrl):
    return (f".param vc={vctrl:.6f}\n.include {ROOT}/benches/tile.spice\n"
            "ven en_source 0 pulse(0 {supply} 2n 100p 100p 1 2)\n")


def tile_pins(vctrl):
    """The tile's pin loading of benches/tile.spice, for decks without the whole VCO."""
    return (f".param vc={vctrl:.6f}\nvsup vdd 0 {{supply}}\nvctrl_source ctrl_source 0 {{vc}}\n"
            "rctrl ctrl_source vctrl 10k\ncctrl vctrl 0 10p\n"
            "vref_source ref_source 0 {supply-0.4}\nrref ref_source vref 10k\ncref vref 0 1p\n"
            "ven en_source 0 pulse(0 {supply} 2n 100p 100p 1 2)\nren en_source en 1k\n")


# BLOCK RUNS

PINS = ("vsup vdd 0 {supply}\nvctrl vctrl 0 {vc}\nven en 0 {supply}\n"
        "vref vref 0 {supply-0.4}\n")


def dc_sweep(sim):
    """Tail current (the VBN diode's) and replica swing over Vctrl, EN high."""
    current = "@m.xbias.xtuning.xnd.msky130_fd_pr__nfet_01v8[id]"
    body = (".param vc=0.75\n" + PINS + "xbias vctrl vref en vdd 0 vbp vbp bias_core\n"
            + CONTROL.format(lines=f"save v(vdd) v(xbias.vrep) v(xbias.vbn) v(vbp) {current}\n"
                                   "dc vctrl 0.3 1.2 0.01\n"
                                   f"let current = {current}\n"
                                   "let swing = v(vdd) - v(xbias.vrep)\n"
                                   "wrdata sweep.txt current swing v(xbias.vbn) v(vbp)"))
    sim.run("sweep", body)
    record = measure.read_wrdata(sim.folder / "sweep.txt",
                                 ["current", "swing", "v(xbias.vbn)", "v(vbp)"])
    return (record["scale"], record["current"], record["swing"],
            record["v(xbias.vbn)"], record["v(vbp)"])


def ring_run(sim, name, vctrl):
    """Settled CLK frequency of the whole VCO at one control voltage."""
    body = tile(vctrl) + CONTROL.format(
        lines=f"save v(clk) v(vctrl)\ntran 20p {RECORD:g}\nwrdata {name}.txt v(clk) v(vctrl)")
    sim.run(name, body)
    record = measure.read_wrdata(sim.folder / f"{name}.txt", ["v(clk)", "v(vctrl)"])
    return post.settled_frequency(record, sim.vdd)


# RING NODES AND THEIR LOAD

@dataclass
class ClockLoad:
    """Per-node capacitance and per-stage conductance of the clock buffer's inputs."""
    capacitance: dict
    conductance: dict
    pin_amplitude: float = 0.0

    def lines(self, prefix="xbias."):
        """Bench elements that put this load on the ring nodes of a deck.

        The conductance is a resistor across each stage, 2 / G, which loads
        every node by G to the differential ground without a source.
        """
        lines = [f"cload_{node} {prefix}{node} 0 {self.capacitance[node]:.6g}" for node in NODES]
        for stage in range(1, model.STAGES + 1):
            conductance = self.conductance[stage]
            if conductance > 0:
                lines.append(f"rload_s{stage} {prefix}s{stage}p {prefix}s{stage}n "
                             f"{2 / conductance:.6g}")
        return "\n".join(lines) + "\n"


def load_between(low, high, fraction):
    """The clock buffer's load a fraction of the way from low to high, node by node."""
    def blend(a, b):
        return {key: a[key] + fraction * (b[key] - a[key]) for key in a}

    return ClockLoad(blend(low.capacitance, high.capacitance),
                     blend(low.conductance, high.conductance),
                     low.pin_amplitude + fraction * (high.pin_amplitude - low.pin_amplitude))


def load_at(points, freq):
    """The clock buffer's load at freq, piecewise linear between (freq, ClockLoad) points.

    The end segments are extended beyond the outer points.
    """
    points = sorted(points, key=lambda point: point[0])
    if len(points) < 2 or any(high[0] <= low[0] for low, high in zip(points, points[1:])):
        raise ValueError("the load needs two points or more at distinct frequencies")
    freqs = [point[0] for point in points]
    segment = int(np.clip(np.searchsorted(freqs, freq) - 1, 0, len(points) - 2))
    (low_freq, low), (high_freq, high) = points[segment], points[segment + 1]
    return load_between(low, high, (freq - low_freq) / (high_freq - low_freq))


NO_LOAD = ClockLoad({node: 0.0 for node in NODES},
                    {stage: 0.0 for stage in range(1, model.STAGES + 1)})


@dataclass
class RingWave:
    """Figures of one core block run, over its settled window."""
    vctrl: float
    freq: float
    current: float
    swing: float
    vbn: float
    vbp: float
    common_mode: float
    amplitude: float
    slope: float


def wave_vectors(prefix, vbp):
    """Vectors that ring_wave reads, for an instance named by prefix ("xbias.")."""
    return {"nodes": [f"v({prefix}{node})" for node in NODES],
            "vrep": f"v({prefix}vrep)", "vbn": f"v({prefix}vbn)", "vbp": f"v({vbp})",
            "tail": f"@m.{prefix}xtuning.xnd.msky130_fd_pr__nfet_01v8[id]"}


def vector_list(names):
    return names["nodes"] + [names[role] for role in ("vrep", "vbn", "vbp", "tail")]


def ring_wave(record, names, vctrl, vdd, t_start):
    """Frequency, bias and waveform of the ring from a run's record.

    The frequency and the crossing slope come from the four stage
    differentials, the common mode and the amplitude from the eight nodes.
    The tail current is the VBN diode's, a copy of every tail.
    """
    t = record["time"]
    nodes = [record[name] for name in names["nodes"]]
    differentials = [nodes[2 * stage] - nodes[2 * stage + 1] for stage in range(model.STAGES)]
    freq = measure.frequency(t, differentials[-1], 0.0, t_start=t_start)
    slope = np.mean([measure.crossing_slope(t, wave, 0.0, t_start) for wave in differentials])
    levels = []
    for wave in nodes:
        inside = wave[t >= t_start]
        levels.append(measure.cycle_amplitude(t, wave, (inside.max() + inside.min()) / 2,
                                              t_start))
    amplitude, common_mode = np.mean(levels, axis=0)

    def mean(v):
        return post.mean_between(t, v, t_start, t[-1])

    return RingWave(vctrl=vctrl, freq=freq, current=mean(record[names["tail"]]),
                    swing=mean(vdd - record[names["vrep"]]), vbn=mean(record[names["vbn"]]),
                    vbp=mean(record[names["vbp"]]), common_mode=float(common_mode),
                    amplitude=float(amplitude), slope=float(slope))


def core_run(sim, name, vctrl, load):
    """Tuning, enable and core from EN rising, the clock buffer's load on the ring."""
    names = wave_vectors("xbias.", "vbp")
    vectors = " ".join(vector_list(names))
    body = (tile_pins(vctrl)
            + "xbias vctrl vref en vdd 0 vbp vbp bias_core\n" + load.lines()
            + CONTROL.format(lines=f"save {vectors}\ntran 20p {RECORD:g}\n"
                                   f"wrdata {name}.txt {vectors}"))
    sim.run(name, body)
    record = measure.read_wrdata(sim.folder / f"{name}.txt", vector_list(names))
    return ring_wave(record, names, vctrl, sim.vdd, post.SETTLED)


def vco_run(sim, name, vctrl):
    """The whole VCO in the tile from EN rising, read as ring_wave reads a core run."""
    names = wave_vectors("xvco.", "xvco.vbp")
    vectors = " ".join(vector_list(names))
    body = tile(vctrl) + CONTROL.format(
        lines=f"save {vectors}\ntran 20p {RECORD:g}\nwrdata {name}.txt {vectors}")
    sim.run(name, body)
    record = measure.read_wrdata(sim.folder / f"{name}.txt", vector_list(names))
    return ring_wave(record, names, vctrl, sim.vdd, post.SETTLED)


def next_trial(trials, target, slope):
    """Control voltage of the next search trial from (vctrl, freq) pairs.

    Regula falsi between the closest trials on either side of the target,
    else a step along the expected slope from the last trial. A stalled
    trial (freq 0) lies below the band.
    """
    below = [trial for trial in trials if trial[1] < target]
    above = [trial for trial in trials if trial[1] >= target]
    if below and above:
        low = max(below, key=lambda trial: trial[1])
        high = min(above, key=lambda trial: trial[1])
        if low[1] <= 0:
            return (low[0] + high[0]) / 2
        return low[0] + (target - low[1]) * (high[0] - low[0]) / (high[1] - low[1])
    vctrl, freq = trials[-1]
    if freq <= 0:
        return vctrl + 0.05
    return vctrl + (target - freq) / slope


def search(name, target, start, slope, run):
    """A run placed at target within SEARCH_TOLERANCE, by its control voltage.

    run(name, vctrl) returns a RingWave, or raises NotOscillatingError.
    """
    low, high = model.VCTRL_RANGE
    trials, vctrl = [], start
    for trial in range(SEARCH_TRIALS):
        try:
            wave = run(f"{name}_trial{trial}", vctrl)
            freq = wave.freq
        except measure.NotOscillatingError:
            wave, freq = None, 0.0
        print(f"{name} trial {trial}: vctrl {vctrl:.4f} V, {freq / 1e6:.2f} MHz")
        if wave is not None and abs(freq / target - 1) < SEARCH_TOLERANCE:
            return wave
        trials.append((vctrl, freq))
        vctrl = float(np.clip(next_trial(trials, target, slope), low, high))
    raise RuntimeError(f"{name}: no run within {100 * SEARCH_TOLERANCE:g} % of "
                       f"{target / 1e6:g} MHz after {SEARCH_TRIALS} trials")


def pin_admittance(t, pin, source, resistance, freq, window):
    """Admittance at freq of a pin fed from source through resistance.

    The pin current is the drop across the resistance. Both are read as
    phasors over the last window of the record, cut to whole periods.
    """
    periods = int(window * freq)
    if periods < 1:
        raise ValueError("the window holds no whole period of the drive")
    stop = t[-1]
    start = stop - periods / freq
    voltage = measure.tone_phasors(t, pin, [freq], start, stop)[0]
    current = measure.tone_phasors(t, (source - pin) / resistance, [freq], start, stop)[0]
    if abs(voltage) == 0:
        raise ValueError("the pin does not move at the drive frequency")
    return current / voltage


def clock_load(sim, name, vctrl, freq, common_mode, amplitude):
    """Input load of the clock buffer alone, driven as the ring drives it.

    Every ring input gets a sine of the ring's common mode, amplitude and
    frequency, stage by stage 45 degrees apart, through DRIVE_RESISTANCE.
    The tuning and enable blocks at the same control voltage bias it, as
    in the VCO, and CLK drives 100 fF. The pins swing about 1 % less than
    the sources, and their mean amplitude is kept with the load.
    """
    drive = []
    for stage in range(1, model.STAGES + 1):
        for side, offset in (("p", 0), ("n", 180)):
            phase = offset - 45 * (stage - 1)
            drive.append(f"vdrive_s{stage}{side} ds{stage}{side} 0 "
                         f"sin({common_mode:.6f} {amplitude:.6f} {freq:.6g} 0 0 {phase})\n"
                         f"rdrive_s{stage}{side} ds{stage}{side} s{stage}{side} "
                         f"{DRIVE_RESISTANCE:g}\n")
    vectors = [f"v({prefix}{node})" for node in NODES for prefix in ("d", "")]
    body = (tile_pins(vctrl)
            + "xtuning vctrl eni floor vbn vdd 0 tuning\n"
            "* the replica node stands at VREF, as in the regulated VCO, and the kick has no ring node\n"
            "xenable en eni enb floor vbn vbp kick vboost vref vref vdd 0 enable\n"
            + "".join(drive)
            + "xclock s1p s1n s2p s2n s3p s3n s4p s4n vbn eni enb clk vdd 0 clock_buffer\n"
            "cclk clk 0 100f\n"
            + CONTROL.format(lines=f"save {' '.join(vectors)}\ntran 20p {LOAD_RECORD:g}\n"
                                   f"wrdata {name}.txt {' '.join(vectors)}"))
    sim.run(name, body)
    record = measure.read_wrdata(sim.folder / f"{name}.txt", vectors)
    t = record["time"]
    admittance = {node: pin_admittance(t, record[f"v({node})"], record[f"v(d{node})"],
                                       DRIVE_RESISTANCE, freq, LOAD_WINDOW) for node in NODES}
    omega = 2 * np.pi * freq
    periods = int(LOAD_WINDOW * freq)
    pins = [abs(measure.tone_phasors(t, record[f"v({node})"], [freq], t[-1] - periods / freq,
                                     t[-1])[0]) for node in NODES]
    return ClockLoad({node: float(value.imag / omega) for node, value in admittance.items()},
                     {stage: float((admittance[f"s{stage}p"].real
                                    + admittance[f"s{stage}n"].real) / 2)
                      for stage in range(1, model.STAGES + 1)},
                     float(np.mean(pins)))


def node_capacitance(sim, vctrl, load):
    """Mean small-signal capacitance of the eight ring nodes at the balanced point.

    Read at 20 GHz, far above the ring's own loop, from an AC current into
    each node in turn, with tuning and enable and the clock buffer's
    measured load on every node.
    """
    probes = "".join(f"iprobe_{node} 0 xbias.{node} dc 0 ac 0\n" for node in NODES)
    steps = []
    for node in NODES:
        steps += [f"alter iprobe_{node} acmag=1", "ac lin 1 20g 20g",
                  f"let c_{node} = imag(1 / v(xbias.{node})) / (2 * pi * 20e9)",
                  f"print c_{node}", f"alter iprobe_{node} acmag=0"]
    body = (f".param vc={vctrl:.6f}\n" + PINS + "xbias vctrl vref en vdd 0 vbp vbp bias_core\n"
            + load.lines() + probes + CONTROL.format(lines="\n".join(steps)))
    text = sim.run("capacitance", body)
    found = dict(re.findall(r"^c_(s\d[pn])\s*=\s*(\S+)", text, re.M))
    if sorted(found) != sorted(NODES):
        raise ValueError(f"the capacitance run printed {sorted(found)}, not every ring node")
    return {node: float(found[node]) for node in NODES}


def fit_point(sim, name, target, start, slope, first_load=NO_LOAD):
    """A core run at target with the clock buffer's load measured at its own waveform.

    The first pass runs with first_load, none by default. Each later pass
    drives the clock buffer with the last run's common mode and amplitude,
    puts the measured load on the ring and searches again, until the
    waveform holds still.
    """
    def core(load):
        return lambda trial, vctrl: core_run(sim, trial, vctrl, load)

    wave = search(f"{name}_pass0", target, start, slope, core(first_load))
    for number in range(1, LOAD_PASSES + 1):
        drive = wave
        load = clock_load(sim, f"{name}_load{number}", drive.vctrl, target,
                          drive.common_mode, drive.amplitude)
        wave = search(f"{name}_pass{number}", target, drive.vctrl, slope, core(load))
        if (abs(wave.amplitude / drive.amplitude - 1) < AMPLITUDE_TOLERANCE
                and abs(wave.common_mode - drive.common_mode) < COMMON_MODE_TOLERANCE):
            return wave, load, drive
    raise RuntimeError(f"{name}: the ring's waveform still moves after {LOAD_PASSES} "
                       "passes of the clock buffer's load")


def cell_noise(sim, vbn, vbp, common_mode):
    """Differential noise current density and input pair gm of one delay cell.

    The schematic cell is biased as the ring runs at this point, with its
    inputs balanced at the ring's common mode, where a transition is most
    sensitive. The output noise voltage over the output impedance, both at
    f0, gives the noise current, whatever the load capacitance.
    """
    cells = f".include {sim.header}\n.include {ROOT}/ip/delay_cell.spice\n"
    pair = "@m.xcell.xm1.msky130_fd_pr__nfet_01v8[gm]"
    band = f"lin 3 {NOISE_FREQUENCY * 0.99:g} {NOISE_FREQUENCY * 1.01:g}"

    def cell(drive, probe):
        return (f"vsup vdd 0 {{supply}}\nvbn vbn 0 {vbn:.6f}\nvbp vbp 0 {vbp:.6f}\nvenb enb 0 0\n"
                f"vmid mid 0 {common_mode:.6f}\nvin inp mid dc 0 ac {drive}\nrin inn mid 1\n"
                "xcell inp inn outp outn vbn vbp enb vdd 0 delay_cell\n"
                f"iprobe outn outp dc 0 ac {probe}\n")

    text = sim.run("noise", cell(1, 0) + CONTROL.format(
        lines=f"save all {pair}\nop\nlet gm = {pair}\nprint gm\n"
              f"noise v(outp,outn) vin {band}\nsetplot noise1\n"
              "let density = onoise_spectrum^2\nwrdata noise.txt density"), cells)
    sim.run("impedance", cell(0, 1) + CONTROL.format(
        lines=f"ac {band}\nlet impedance = v(outp,outn)\nwrdata impedance.txt impedance"), cells)
    found = re.search(r"^gm\s*=\s*(\S+)", text, re.M)
    if not found:
        raise ValueError("the noise run printed no gm of the input pair")
    density = measure.read_wrdata(sim.folder / "noise.txt", ["density"])["density"]
    impedance = measure.read_wrdata(sim.folder / "impedance.txt", ["impedance"])["impedance"]
    return float(np.mean(density / np.abs(impedance) ** 2)), float(found.group(1))


def wake_run(sim, vctrl, load):
    """VBP after EN rises, with tuning, enable and core and the clock buffer's load."""
    body = (tile_pins(vctrl)
            + "xbias vctrl vref en vdd 0 vbp vbp bias_core\n" + load.lines()
            + CONTROL.format(lines="save v(en) v(vbp) v(xbias.s4p) v(xbias.s4n)\n"
                                   f"tran 20p {WAKE_RECORD:g}\n"
                                   "wrdata wake.txt v(en) v(vbp) v(xbias.s4p) v(xbias.s4n)"))
    sim.run("wake", body)
    record = measure.read_wrdata(sim.folder / "wake.txt",
                                 ["v(en)", "v(vbp)", "v(xbias.s4p)", "v(xbias.s4n)"])
    return (record["time"], record["v(en)"], record["v(vbp)"],
            record["v(xbias.s4p)"] - record["v(xbias.s4n)"])


def loop_unity_gain(sim, vctrl):
    """Least phase margin and its unity-gain frequency of the replica loop.

    Middlebrook's double injection between VOTA and VBP, on two copies.
    """
    body = (f".param vc={vctrl:.6f}\n" + PINS
            + "xv vctrl vref en vdd 0 votav vbpv bias_core\nvinject vbpv votav dc 0 ac 1\n"
            + "xi vctrl vref en vdd 0 votai vbpi bias_core\nvsense votai vbpi dc 0\n"
            + "iinject 0 vbpi dc 0 ac 1\n"
            + CONTROL.format(lines="ac dec 40 10k 10g\nlet tv = -v(votav) / v(vbpv)\n"
                                   "let ti = -i(vsense) / (1 + i(vsense))\n"
                                   "wrdata loopgain.txt tv ti"))
    sim.run("loopgain", body)
    record = measure.read_wrdata(sim.folder / "loopgain.txt", ["tv", "ti"])
    return measure.phase_margin(record["scale"].real,
                                measure.double_injection(record["tv"], record["ti"]))


def wake_parameters(t, enable, vbp, vdd):
    """Bias delay, final value and 10 to 90 % slew rate of VBP after EN.

    The bias delay runs from EN at VDD/2 to where the 10 to 90 % line of
    VBP's rise, extended, leaves zero.
    """
    t_enable = post.enable_time(t, enable, vdd)
    final = float(np.mean(vbp[t >= t[-1] - 20e-9]))
    if final <= 0:
        raise ValueError("VBP does not rise after EN")
    low = measure.crossings(t, vbp, 0.1 * final, "rise")
    high = measure.crossings(t, vbp, 0.9 * final, "rise")
    if not len(low) or not len(high) or high[0] <= low[0]:
        raise ValueError("VBP does not rise through 10 and 90 % of its final value")
    slew = 0.8 * final / (high[0] - low[0])
    return low[0] - 0.1 * final / slew - t_enable, final, slew


def band_guess(sim, sweep):
    """A model from the sweep with k = 0.5 and the bare node capacitance at 1 V.

    It only starts the searches: (Tuning, slope at 550 MHz in Hz/V).
    """
    vctrl, current, swing = sweep[:3]
    guess_c = np.mean(list(node_capacitance(sim, 1.0, NO_LOAD).values()))
    guess = model.Tuning(vctrl, current, swing, (1.0, 2.0), (0.5, 0.5), (guess_c, guess_c))
    low, high = model.VCTRL_RANGE
    return guess, guess.gain(float(np.clip(guess.vctrl_at(COMPARE_FREQUENCY), low, high)))


def measured_fit(sim, name, target, guess, slope, sweep, first_load=NO_LOAD):
    """One fit run with its measured load, node capacitance and k, every input printed.

    Returns (RingWave, C, k, ClockLoad).
    """
    vctrl, current, swing = sweep[:3]
    low, high = model.VCTRL_RANGE
    start = float(np.clip(guess.vctrl_at(target), low, high))
    wave, load, drive = fit_point(sim, name, target, start, slope, first_load)
    nodes = node_capacitance(sim, wave.vctrl, load)
    c = float(np.mean(list(nodes.values())))
    k = model.waveform_coefficient(wave.current, wave.swing, c, wave.freq)
    emit(f"{name}_vctrl_v", wave.vctrl)
    emit(f"{name}_f_mhz", wave.freq / 1e6)
    emit(f"{name}_current_ua", wave.current * 1e6)
    emit(f"{name}_sweep_current_ua", float(np.interp(wave.vctrl, vctrl, current)) * 1e6)
    emit(f"{name}_swing_mv", wave.swing * 1e3)
    emit(f"{name}_sweep_swing_mv", float(np.interp(wave.vctrl, vctrl, swing)) * 1e3)
    emit(f"{name}_common_mode_v", wave.common_mode)
    emit(f"{name}_node_swing_mv", 2e3 * wave.amplitude)
    emit(f"{name}_drive_common_mode_v", drive.common_mode)
    emit(f"{name}_drive_node_swing_mv", 2e3 * drive.amplitude)
    emit(f"{name}_clock_pin_swing_mv", 2e3 * load.pin_amplitude)
    for node in NODES:
        emit(f"{name}_clock_c_{node}_ff", load.capacitance[node] * 1e15)
    for stage in range(1, model.STAGES + 1):
        emit(f"{name}_clock_g_s{stage}_us", load.conductance[stage] * 1e6)
    for node in NODES:
        emit(f"{name}_c_{node}_ff", nodes[node] * 1e15)
    emit(f"{name}_c_ff", c * 1e15)
    emit(f"{name}_k", k)
    return wave, c, k, load


def fitted_tuning(sweep, fits):
    vctrl, current, swing = sweep[:3]
    fits = sorted(fits, key=lambda fit: fit[0].current)
    return model.Tuning(vctrl, current, swing, tuple(fit[0].current for fit in fits),
                        tuple(fit[2] for fit in fits), tuple(fit[1] for fit in fits))


def fit_name(target):
    return f"fit_{target / 1e6:.0f}"


def corner_model(sim):
    """The model through core runs at FIT_FREQUENCIES: (Tuning, fits rising in I).

    The band ends are placed first, from no load. The inner runs start
    from the model through the ends and from their load interpolated in
    frequency, which saves a pass of the search, and are then loaded with
    their own measured load as the ends are.
    """
    sweep = dc_sweep(sim)
    guess, slope = band_guess(sim, sweep)
    ends = [measured_fit(sim, fit_name(target), target, guess, slope, sweep)
            for target in (FIT_FREQUENCIES[0], FIT_FREQUENCIES[-1])]
    through_ends = fitted_tuning(sweep, ends)
    end_loads = [(fit[0].freq, fit[3]) for fit in ends]
    inner = [measured_fit(sim, fit_name(target), target, through_ends, slope, sweep,
                          load_at(end_loads, target))
             for target in FIT_FREQUENCIES[1:-1]]
    fits = sorted(ends + inner, key=lambda fit: fit[0].current)
    return fitted_tuning(sweep, fits), fits, through_ends


def environment_simulator():
    """The simulator of the run folder that signoff names, once every variable is set."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise RuntimeError(f"{name} is not set")
    return Simulator(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                     os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))


def main(argv=()):
    sim = environment_simulator()
    folder, vdd = sim.folder, sim.vdd
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    if argv:
        raise SystemExit("usage: python3 -m leewayring.model_bench")
    tuning, fits, through_ends = corner_model(sim)
    ring, capacitance, coefficient, _ = fits[-1]

    # TUNING FIGURES
    curve = tuning.curve()
    np.savetxt(folder / "model_curve.txt", np.column_stack(curve), header="vctrl freq", comments="")
    v400, v550, v700 = (tuning.vctrl_at(freq) for freq in (400e6, COMPARE_FREQUENCY, 700e6))
    emit("vctrl_400_v", v400)
    emit("vctrl_700_v", v700)
    kvco, error = tuning.band_fit()
    emit("lin_err_pct", error)
    emit("kvco_mhz_per_v", kvco / 1e6)
    emit("gain_550_mhz_per_v", tuning.gain(v550) / 1e6)
    # the same model through the band ends alone, which misses the bend of k C
    kvco_ends, error_ends = through_ends.band_fit()
    emit("ends_lin_err_pct", error_ends)
    emit("ends_kvco_mhz_per_v", kvco_ends / 1e6)
    for freq, point in ((400, v400), (550, v550), (700, v700)):
        emit(f"sweep_current_{freq}_ua", float(tuning.current_at(point)) * 1e6)
        emit(f"sweep_swing_{freq}_mv", float(tuning.swing_at(point)) * 1e3)

    # AGAINST THE TRANSISTORS
    measured = ring_run(sim, "compare", v550)
    emit("compare_vctrl_v", v550)
    emit("compare_f_mhz", measured / 1e6)
    emit("err_pct", 100 * abs(COMPARE_FREQUENCY - measured) / measured)

    # JITTER
    # an estimate from .noise at the switching point, since transient devices are silent,
    # on the waveform of the 700 MHz core run
    noise, gm = cell_noise(sim, ring.vbn, ring.vbp, ring.common_mode)
    emit("jitter_f_mhz", ring.freq / 1e6)
    emit("jitter_slope_v_per_ns", ring.slope * 1e-9)
    emit("jitter_amplitude_mv", ring.amplitude * 1e3)
    emit("jitter_current_ua", ring.current * 1e6)
    emit("jitter_k", coefficient)
    emit("jitter_c_ff", capacitance * 1e15)
    emit("noise_pa_per_rthz", 1e12 * np.sqrt(noise))
    emit("pair_gm_us", gm * 1e6)
    emit("gamma", model.excess_noise_factor(noise, gm, kelvin))
    emit("isf_rms", model.impulse_sensitivity_rms(ring.slope, ring.amplitude, ring.freq))
    emit("jitter_ps", 1e12 * model.period_jitter(noise, capacitance, ring.amplitude,
                                                 ring.slope, ring.freq))

    # WAKE-UP
    # the clock buffer's load at 550 MHz, between the measured ones
    t, enable, vbp_wave, differential = wake_run(
        sim, v550, load_at([(fit[0].freq, fit[3]) for fit in fits], COMPARE_FREQUENCY))
    bias_delay, vbp_final, slew = wake_parameters(t, enable, vbp_wave, vdd)
    start = measure.ring_start(t, differential, post.enable_time(t, enable, vdd))
    margin, unity_gain = loop_unity_gain(sim, v550)
    vbp_settle = model.settle_time(bias_delay, vbp_final, slew, unity_gain)
    emit("bias_delay_ns", bias_delay * 1e9)
    emit("vbp_slew_mv_per_ns", slew * 1e-6)
    emit("loop_ugb_mhz", unity_gain / 1e6)
    emit("loop_pm_deg", margin)
    emit("vbp_settle_ns", vbp_settle * 1e9)
    emit("ring_start_ns", start * 1e9)
    emit("settle_ns", 1e9 * model.wake_time(vbp_settle, start))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
