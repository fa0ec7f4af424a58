import sys

import numpy as np

from leewayring import measure, model_bench
from leewayring.post import emit

TARGET = 700e6
START = 0.85
SLOPE = 2e9                 # Hz/V, only steps the search
SWEEP_SPAN = 0.03           # differential input sweep, +/- V
SWEEP_STEP = 0.1e-3
NOISE_STEP = TARGET / 40    # fine enough to follow the period weighting
NOISE_STOP = 20 * TARGET

# flat names of the extracted clock buffer, as the long benches simulate it
OUTA = "v(xclock.xopen_outa)"
# the preamplifier's differential output, and OUTA, which carries the preamplifier's
# noise too and drives chain A to CLK
OUTPUTS = {"preamp": "v(xclock.xopen_q4p,xclock.xopen_q4n)", "comparator": OUTA}


# TIMING FROM NOISE

def _spectrum(freqs, density):
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.ndim != 1 or freqs.shape != density.shape or len(freqs) < 2:
        raise ValueError("freqs and density must be 1-D arrays of one length, two or more")
    if np.any(np.diff(freqs) <= 0) or freqs[0] < 0:
        raise ValueError("freqs must rise from zero or more")
    if not np.isfinite(density).all() or np.any(density < 0):
        raise ValueError("density must be finite and not negative")
    return freqs, density


def period_jitter(freqs, density, gain, slope, freq):
    """RMS period jitter from the output noise density (V^2/Hz, one-sided) of a stage.

    The noise is referred to the input by the gain at the oscillation
    frequency and turned into time by the input's crossing slope. A period
    is the difference of two crossings one period apart, so the density is
    weighted by 4 sin^2(pi f / f0): white noise far wider than f0 gives
    sqrt(2) times the edge jitter, and noise far below f0 drops out.
    """
    freqs, density = _spectrum(freqs, density)
    if min(gain, slope, freq) <= 0:
        raise ValueError("gain, slope and frequency must be positive")
    weight = 4 * np.sin(np.pi * freqs / freq) ** 2
    return float(np.sqrt(np.trapezoid(density * weight, freqs)) / (gain * slope))


# RUNS

def buffer_deck(vctrl, common_mode, differential, lines):
    """The clock buffer biased by tuning and enable, its inputs held at the ring's common mode.

    The inputs come from ideal sources, so that the noise of the ring's
    own nodes, which the ring's estimate counts, stays out.
    """
    inputs = "".join(f"vhold_{node} {node} cm 0\n" for node in model_bench.NODES[:-2])
    return (f".param vc={vctrl:.6f}\n" + model_bench.PINS
            + "xtuning vctrl eni floor vbn vdd 0 tuning\n"
            "xenable en eni enb floor vbn vbp kick vboost vref vref vdd 0 enable\n"
            f"vcm cm 0 {common_mode:.6f}\n" + inputs
            + f"vin s4p s4n dc {differential:.6e} ac 1\nvs4n s4n cm 0\n"
            "xclock s1p s1n s2p s2n s3p s3n s4p s4n vbn eni enb clk vdd 0 clock_buffer\n"
            "cclk clk 0 100f\n"
            + model_bench.CONTROL.format(lines=lines))


def trip_point(sim, vctrl, common_mode):
    """Differential input at which OUTA crosses VDD / 2, from a DC sweep."""
    sim.run("trip", buffer_deck(vctrl, common_mode, 0.0,
                                f"dc vin {-SWEEP_SPAN} {SWEEP_SPAN} {SWEEP_STEP}\n"
                                f"wrdata trip.txt {OUTA}"))
    record = measure.read_wrdata(sim.folder / "trip.txt", [OUTA])
    return measure.band_crossing(record["scale"], record[OUTA], sim.vdd / 2)


def output_noise(sim, name, vctrl, common_mode, differential, output):
    """Output noise density and gain from the differential input, over frequency."""
    count = round((NOISE_STOP - NOISE_STEP) / NOISE_STEP) + 1
    sim.run(name, buffer_deck(
        vctrl, common_mode, differential,
        f"noise {output} vin lin {count} {NOISE_STEP:g} {NOISE_STEP * count:g}\n"
        "setplot noise1\nlet density = onoise_spectrum^2\n"
        "let gain = onoise_spectrum / inoise_spectrum\n"
        f"wrdata {name}.txt density gain"))
    record = measure.read_wrdata(sim.folder / f"{name}.txt", ["density", "gain"])
    return record["scale"], record["density"], record["gain"]


def main():
    sim = model_bench.environment_simulator()

    # OPERATING POINT
    ring = model_bench.search("vco_700", TARGET, START, SLOPE,
                              lambda trial, vctrl: model_bench.vco_run(sim, trial, vctrl))
    trip = trip_point(sim, ring.vctrl, ring.common_mode)
    emit("vctrl_v", ring.vctrl)
    emit("f_mhz", ring.freq / 1e6)
    emit("common_mode_v", ring.common_mode)
    emit("slope_v_per_ns", ring.slope * 1e-9)
    emit("trip_mv", trip * 1e3)

    # NOISE AT EACH OUTPUT
    for name, output in OUTPUTS.items():
        freqs, density, gain = output_noise(sim, f"{name}_noise", ring.vctrl,
                                            ring.common_mode, trip, output)
        gain_f0 = float(np.interp(ring.freq, freqs, gain))
        emit(f"{name}_gain", gain_f0)
        emit(f"{name}_input_noise_nv_per_rthz",
             1e9 * np.sqrt(np.interp(ring.freq, freqs, density)) / gain_f0)
        emit(f"{name}_jitter_ps",
             1e12 * period_jitter(freqs, density, gain_f0, ring.slope, ring.freq))
    return 0


if __name__ == "__main__":
    sys.exit(main())
