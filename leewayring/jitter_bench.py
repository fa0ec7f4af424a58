import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from leewayring import measure, model, model_bench
from leewayring.post import emit

TARGET = 700e6
START = 0.85
SLOPE = 2e9           # Hz/V, only steps the search
RECORD = 700e-9
STEP = 5e-12
COUNT_FROM = 200e-9   # periods are counted from here, after wake-up
SEED = 1


# NOISE SOURCES

def noise_samples(density, step, record, sources, seed=SEED):
    """White Gaussian current samples, one row a source, every step to the end of record.

    Held or interpolated between samples, they have the one-sided density
    2 sigma^2 step at low frequency, so sigma = sqrt(density / (2 step)).
    """
    if min(density, step, record) <= 0 or sources < 1:
        raise ValueError("density, step, record and sources must be positive")
    count = int(round(record / step)) + 1
    sigma = np.sqrt(density / (2 * step))
    return sigma * np.random.default_rng(seed).standard_normal((sources, count))


def write_sources(folder, samples, step):
    """One file a source for the filesource model: time, current."""
    t = step * np.arange(samples.shape[1])
    paths = []
    for stage, row in enumerate(samples, 1):
        path = folder / f"noise_s{stage}.txt"
        np.savetxt(path, np.column_stack([t, row]), fmt="%.6e")
        paths.append(path)
    return paths


def source_lines(paths):
    # An inline PWL of this length is read from its first point at every time step,
    # which took 2.5 min for one source on an RC alone, so the samples come from a file.
    lines = []
    for stage, path in enumerate(paths, 1):
        lines += [f"anoise_s{stage} [%id(xvco.s{stage}n xvco.s{stage}p)] noise_s{stage}",
                  f".model noise_s{stage} filesource (file=\"{path}\" amploffset=[0] "
                  "amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    return "\n".join(lines) + "\n"


# PERIODS

def period_difference_spread(noisy, quiet):
    """RMS of the period-by-period difference of two edge lists of one ring.

    The lists start at the edges nearest each other, so that the same
    cycles are paired, and a drift that both runs share drops out.
    """
    noisy, quiet = np.asarray(noisy, dtype=float), np.asarray(quiet, dtype=float)
    if len(noisy) < 3 or len(quiet) < 3:
        raise measure.NotOscillatingError("fewer than three edges in a run")
    offset = int(np.argmin(np.abs(quiet - noisy[0])))
    quiet = quiet[offset:]
    count = min(len(noisy), len(quiet))
    if count < 3:
        raise measure.NotOscillatingError("fewer than three paired edges")
    difference = np.diff(noisy[:count]) - np.diff(quiet[:count])
    return float(np.std(difference, ddof=1)), count - 1


def transient(sim, name, vctrl, noise):
    body = (model_bench.tile(vctrl) + noise
            + model_bench.CONTROL.format(
                lines=f"save v(clk) v(xvco.s4p) v(xvco.s4n)\n"
                      f"tran {STEP:g} {RECORD:g} 0 {STEP:g}\n"
                      f"wrdata {name}.txt v(clk) v(xvco.s4p) v(xvco.s4n)"))
    sim.run(name, body)
    record = measure.read_wrdata(sim.folder / f"{name}.txt",
                                 ["v(clk)", "v(xvco.s4p)", "v(xvco.s4n)"])
    return record["time"], record["v(clk)"], record["v(xvco.s4p)"] - record["v(xvco.s4n)"]


def main():
    sim = model_bench.environment_simulator()
    folder, vdd = sim.folder, sim.vdd

    # OPERATING POINT
    ring = model_bench.search("vco_700", TARGET, START, SLOPE,
                              lambda trial, vctrl: model_bench.vco_run(sim, trial, vctrl))
    density, _ = model_bench.cell_noise(sim, ring.vbn, ring.vbp, ring.common_mode)
    samples = noise_samples(density, STEP, RECORD, model.STAGES)
    emit("vctrl_v", ring.vctrl)
    emit("search_f_mhz", ring.freq / 1e6)
    emit("noise_pa_per_rthz", 1e12 * np.sqrt(density))
    emit("sigma_ua", 1e6 * np.sqrt(density / (2 * STEP)))
    emit("step_ps", STEP * 1e12)
    emit("seed", SEED)

    # NOISY AND QUIET RUNS
    noise = source_lines(write_sources(folder, samples, STEP))
    with ThreadPoolExecutor(max_workers=2) as pool:
        noisy = pool.submit(transient, sim, "noisy", ring.vctrl, noise)
        quiet = pool.submit(transient, sim, "quiet", ring.vctrl, "")
        runs = {"noisy": noisy.result(), "quiet": quiet.result()}

    # PERIOD JITTER
    edges = {}
    for name, (t, clk, differential) in runs.items():
        spread, periods = measure.period_spread(t, clk, vdd / 2, t_start=COUNT_FROM)
        ring_spread, _ = measure.period_spread(t, differential, 0.0, t_start=COUNT_FROM)
        edges[name] = measure.crossings(t, clk, vdd / 2, "rise")
        edges[name] = edges[name][edges[name] >= COUNT_FROM]
        prefix = "" if name == "noisy" else "quiet_"
        emit(f"{prefix}f_mhz", measure.frequency(t, clk, vdd / 2, t_start=COUNT_FROM) / 1e6)
        emit(f"{prefix}jitter_ps", spread * 1e12)
        emit(f"{prefix}ring_jitter_ps", ring_spread * 1e12)
        emit(f"{prefix}periods", periods)
    spread, periods = period_difference_spread(edges["noisy"], edges["quiet"])
    emit("noise_jitter_ps", spread * 1e12)
    emit("paired_periods", periods)
    return 0


if __name__ == "__main__":
    sys.exit(main())
