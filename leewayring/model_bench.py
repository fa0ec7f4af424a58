import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from leewayring import measure, model, post
from leewayring.post import emit

ROOT = Path(__file__).resolve().parent.parent
RECORD = 150e-9
WAKE_RECORD = 200e-9
NOISE_FREQUENCY = 700e6
COMPARE_FREQUENCY = 550e6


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


def node_capacitance(sim, vctrl):
    """Small-signal capacitance of a ring node at the balanced operating point.

    Read at 20 GHz, far above the ring's own loop, from an AC current into
    stage 1 of the core with its tuning and enable blocks. The clock
    buffer is left out because its latches keep the operating point from
    converging, so its input load falls into the waveform coefficient.
    """
    body = (f".param vc={vctrl:.6f}\n" + PINS + "xbias vctrl vref en vdd 0 vbp vbp bias_core\n"
            "iprobe 0 xbias.s1p dc 0 ac 1\n"
            + CONTROL.format(lines="ac lin 3 19.9g 20.1g\n"
                                   "let admittance = 1 / v(xbias.s1p)\n"
                                   "wrdata capacitance.txt admittance"))
    sim.run("capacitance", body)
    record = measure.read_wrdata(sim.folder / "capacitance.txt", ["admittance"])
    omega = 2 * np.pi * record["scale"].real
    return float(np.mean(record["admittance"].imag / omega))


def cell_noise(sim, vbn, vbp, swing):
    """Differential noise current density and input pair gm of one delay cell.

    The schematic cell is biased as the replica biases the ring at this
    point, with its inputs balanced, where a transition is most sensitive.
    The output noise voltage over the output impedance, both at f0, gives
    the noise current, whatever the load capacitance.
    """
    cells = f".include {sim.header}\n.include {ROOT}/ip/delay_cell.spice\n"
    pair = "@m.xcell.xm1.msky130_fd_pr__nfet_01v8[gm]"
    band = f"lin 3 {NOISE_FREQUENCY * 0.99:g} {NOISE_FREQUENCY * 1.01:g}"

    def cell(drive, probe):
        return (f"vsup vdd 0 {{supply}}\nvbn vbn 0 {vbn:.6f}\nvbp vbp 0 {vbp:.6f}\nvenb enb 0 0\n"
                f"vmid mid 0 {{supply-{swing / 2:.6f}}}\nvin inp mid dc 0 ac {drive}\nrin inn mid 1\n"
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


def wake_run(sim, vctrl):
    """VBP after EN rises, with tuning, enable and core alone."""
    body = (f".param vc={vctrl:.6f}\nvsup vdd 0 {{supply}}\nvctrl_source ctrl_source 0 {{vc}}\n"
            "rctrl ctrl_source vctrl 10k\ncctrl vctrl 0 10p\n"
            "vref_source ref_source 0 {supply-0.4}\nrref ref_source vref 10k\ncref vref 0 1p\n"
            "ven en_source 0 pulse(0 {supply} 2n 100p 100p 1 2)\nren en_source en 1k\n"
            "xbias vctrl vref en vdd 0 vbp vbp bias_core\n"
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


def corner_model(sim):
    vctrl, current, swing, vbn, vbp = dc_sweep(sim)

    # BAND GUESS
    # the node capacitance at Vctrl = 1 V with k = 0.5 places the fit runs near the band ends
    guess_c = node_capacitance(sim, 1.0)
    guess = model.Tuning(vctrl, current, swing, (1.0, 2.0), (0.5, 0.5), (guess_c, guess_c))
    low, high = model.VCTRL_RANGE
    points = [float(np.clip(guess.vctrl_at(freq), low, high)) for freq in model.BAND]

    # FIT RUNS
    fit_current, coefficient, capacitance = [], [], []
    for name, point in zip(("fit_400", "fit_700"), points):
        freq = ring_run(sim, name, point)
        c = node_capacitance(sim, point)
        i = float(np.interp(point, vctrl, current))
        fit_current.append(i)
        capacitance.append(c)
        coefficient.append(model.waveform_coefficient(i, float(np.interp(point, vctrl, swing)), c, freq))
        emit(f"{name}_vctrl_v", point)
        emit(f"{name}_current_ua", i * 1e6)
        emit(f"{name}_k", coefficient[-1])
        emit(f"{name}_c_ff", c * 1e15)
    tuning = model.Tuning(vctrl, current, swing, tuple(fit_current), tuple(coefficient),
                          tuple(capacitance))
    return tuning, vbn, vbp


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise RuntimeError(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    sim = Simulator(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    tuning, vbn, vbp = corner_model(sim)

    # TUNING FIGURES
    curve = tuning.curve()
    np.savetxt(folder / "model_curve.txt", np.column_stack(curve), header="vctrl freq", comments="")
    v400, v550, v700 = (tuning.vctrl_at(freq) for freq in (400e6, COMPARE_FREQUENCY, 700e6))
    emit("vctrl_400_v", v400)
    emit("vctrl_700_v", v700)
    emit("lin_err_pct", tuning.linearity_error_pct())
    emit("kvco_mhz_per_v", tuning.gain(v550) / 1e6)

    # AGAINST THE TRANSISTORS
    measured = ring_run(sim, "compare", v550)
    emit("compare_vctrl_v", v550)
    emit("compare_f_mhz", measured / 1e6)
    emit("err_pct", 100 * abs(COMPARE_FREQUENCY - measured) / measured)

    # JITTER
    # an estimate from .noise at the switching point, since transient devices are silent
    noise, gm = cell_noise(sim, float(np.interp(v700, tuning.vctrl, vbn)),
                           float(np.interp(v700, tuning.vctrl, vbp)),
                           float(tuning.swing_at(v700)))
    current = float(tuning.current_at(v700))
    k700 = float(np.interp(current, tuning.fit_current, tuning.coefficient))
    emit("noise_pa_per_rthz", 1e12 * np.sqrt(noise))
    emit("gamma", model.excess_noise_factor(noise, gm, kelvin))
    emit("jitter_ps", 1e12 * model.period_jitter(noise, current, 700e6, k700))

    # WAKE-UP
    t, enable, vbp_wave, differential = wake_run(sim, v550)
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
    sys.exit(main())
