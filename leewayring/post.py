import os
import re
import sys
from pathlib import Path

import numpy as np

from leewayring import measure

SETTLED = 125e-9      # every run is settled from here
WAKE_RECORD = 400e-9  # record after EN rises in the wake-up bench
FINAL_WINDOW = 100e-9
FINAL_RECORD = 400e-9  # record after EN rises in clock and clk700
RUNT_SHARE = 0.4       # a CLK pulse narrower than this share of the final period is a runt
STRAY_GAP = 4          # final periods of low CLK that make the pulse before it a stray
DUTY_LOOP_WINDOW = 400e-9  # one period of the tone spacing
DUTY_LOOP_TONES = 2.5e6 * np.arange(1, 11)  # the sources of benches/duty_loop.sp
PERIOD_TOLERANCE = 0.01
VBP_TOLERANCE = 1.5e-3
SEARCH_TOLERANCE = 0.005
SUPPLIES = (1.71, 1.8, 1.89)
START_SPREAD = 2e-9    # ring start, 1 uA on either side of stage 1
LOOP_POINTS = list(range(300, 1201, 100))  # mV, the loop bench's steps
VREF_WINDOWS = {"nominal": (110e-9, 160e-9), "up": (240e-9, 320e-9),
                "down": (400e-9, 480e-9)}   # benches/vref.sp, 80 ns after each step


def emit(name, value):
    print(f"{name} = {value:.6g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    return Path(folder)


def corner_vdd():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise RuntimeError("SIGNOFF_VDD is not set")
    return float(text)


def mean_between(t, v, start, stop):
    """Time-weighted mean of v over [start, stop]."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples in the averaging window")
    return np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def settled_frequency(record, vdd):
    return measure.frequency(record["time"], record["v(clk)"], vdd / 2,
                             t_start=SETTLED)


# BENCHES

def enable_time(t, en, vdd):
    """The one instant at which EN rises through VDD/2."""
    rises = measure.crossings(t, en, vdd / 2, "rise")
    if len(rises) != 1:
        raise ValueError(f"EN rises {len(rises)} times, 1 expected")
    return rises[0]


def final_record(record, vdd):
    """Time of EN rising, after a check that the record runs 400 ns past it."""
    t = record["time"]
    t_enable = enable_time(t, record["v(en)"], vdd)
    if t[-1] < t_enable + FINAL_RECORD * 0.99:
        raise ValueError(f"record ends {(t[-1] - t_enable) * 1e9:.1f} ns after "
                         f"EN, {FINAL_RECORD * 1e9:.0f} ns needed")
    return t_enable


def clock(folder, vdd):
    record = measure.read_wrdata(folder / "clock.txt", ["v(clk)", "v(en)"])
    t, clk = record["time"], record["v(clk)"]
    t_enable = final_record(record, vdd)
    start = t[-1] - FINAL_WINDOW
    try:
        f = measure.frequency(t, clk, vdd / 2, t_start=start)
    except measure.NotOscillatingError as error:
        # a clock stuck at one level is a measured 0 Hz, and fails osc_typ
        print(f"clock stalled: {error}")
        emit("f_mhz", 0.0)
        return
    emit("f_mhz", f / 1e6)
    emit("swing_pct", measure.swing_pct(t, clk, vdd, t_start=start))
    emit("duty_pct", measure.worst_duty_pct(t, clk, vdd / 2, t_start=start))
    emit("runt_count", measure.runt_count(t, clk, vdd / 2, t_enable,
                                          RUNT_SHARE / f, STRAY_GAP / f))


def clk700(folder, vdd):
    record = measure.read_wrdata(folder / "clk700.txt",
                                 ["v(clk)", "v(en)", "v(vctrl)", "i(vsup)"])
    t, clk = record["time"], record["v(clk)"]
    final_record(record, vdd)
    start = t[-1] - FINAL_WINDOW
    f = measure.frequency(t, clk, vdd / 2, t_start=start)
    if abs(f / 700e6 - 1) > 2 * SEARCH_TOLERANCE:
        raise ValueError(f"search ended at {f / 1e6:.1f} MHz, not 700 MHz")
    edges = measure.crossings(t, clk, vdd / 2, "rise")
    edges = edges[edges >= start]
    supply_current = -mean_between(t, record["i(vsup)"], edges[0], edges[-1])
    emit("f_mhz", f / 1e6)
    emit("vctrl_v", mean_between(t, record["v(vctrl)"], SETTLED, t[-1]))
    emit("duty_pct", measure.worst_duty_pct(t, clk, vdd / 2, t_start=start))
    emit("swing_pct", measure.swing_pct(t, clk, vdd, t_start=SETTLED))
    emit("power_mw", 1e3 * vdd * supply_current)


def tune_point(path, vdd):
    """Control voltage and settled frequency of one tune run, NaN if stalled."""
    record = measure.read_wrdata(path, ["v(clk)", "v(vctrl)"])
    t = record["time"]
    vctrl = mean_between(t, record["v(vctrl)"], SETTLED, t[-1])
    try:
        return vctrl, settled_frequency(record, vdd)
    except measure.NotOscillatingError:
        return vctrl, np.nan


def numbered(folder, stem):
    pattern = re.compile(rf"{stem}_(\d+)\.txt$")
    found = {int(m.group(1)): path for path in folder.iterdir()
             if (m := pattern.match(path.name))}
    return [found[index] for index in sorted(found)]


def tune(folder, vdd):
    coarse = [tune_point(path, vdd) for path in numbered(folder, "coarse")]
    sweep = [tune_point(path, vdd) for path in numbered(folder, "sweep")]
    trials = [tune_point(path, vdd) for stem in ("bisect", "refine")
              for path in numbered(folder, stem)]
    if len(coarse) != 10:
        raise ValueError(f"{len(coarse)} coarse points, 10 expected")
    if len(sweep) < 9:
        raise ValueError(f"{len(sweep)} sweep points, at least 9 expected")
    points = sorted(coarse + trials + sweep)
    vctrl = np.array([p[0] for p in points])
    freq = np.array([p[1] for p in points])

    v400 = measure.band_crossing(vctrl, freq, 400e6)
    v700 = measure.band_crossing(vctrl, freq, 700e6)
    stalled = vctrl[(vctrl >= v400) & np.isnan(freq)]
    if len(stalled):
        raise ValueError(f"ring stalls at {stalled} V, above the 400 MHz "
                         f"crossing at {v400:.3f} V")

    sweep_v = np.array([p[0] for p in sweep])
    sweep_f = np.array([p[1] for p in sweep])
    slope, _, error = measure.line_fit(sweep_v, sweep_f)
    emit("vctrl_400_v", v400)
    emit("vctrl_700_v", v700)
    emit("lin_err_pct", error)
    emit("kvco_mhz_per_v", slope / 1e6)
    emit("sweep_low_mhz", np.nanmin(sweep_f) / 1e6)
    emit("sweep_high_mhz", np.nanmax(sweep_f) / 1e6)


def supply(folder, vdd):
    freq = {}
    for volts in SUPPLIES:
        name = f"supply_{round(volts * 100)}.txt"
        record = measure.read_wrdata(folder / name, ["v(clk)"])
        freq[volts] = settled_frequency(record, volts)
        emit(f"f_mhz_{round(volts * 100)}", freq[volts] / 1e6)
    values = np.array(list(freq.values()))
    emit("shift_pct", 100 * (values.max() - values.min()) / freq[1.8])


def vref(folder, vdd):
    """Frequency against VREF from the steps of benches/vref.sp.

    Each window's frequency is read from its CLK edges, and its VREF, VBP
    and the drop of the stage 1 common mode below VDD as their means there.
    The sensitivity is the chord from the low step to the high one. The
    delay law, f proportional to 1 / (VDD - VREF), expects f / (VDD - VREF)
    at the nominal point.
    """
    record = measure.read_wrdata(folder / "vref.txt", ["v(clk)", "v(vref)", "v(vdd)",
                                                       "v(xvco.vbp)", "v(xvco.s1p)",
                                                       "v(xvco.s1n)"])
    t = record["time"]
    drop_wave = record["v(vdd)"] - (record["v(xvco.s1p)"] + record["v(xvco.s1n)"]) / 2
    freq, pin = {}, {}
    for name, (start, stop) in VREF_WINDOWS.items():
        if t[-1] < stop * 0.999:
            raise ValueError(f"record ends at {t[-1] * 1e9:.1f} ns, before the {name} window")
        inside = (t >= start) & (t <= stop)
        freq[name] = measure.frequency(t[inside], record["v(clk)"][inside], vdd / 2)
        pin[name] = mean_between(t, record["v(vref)"], start, stop)
        suffix = "" if name == "nominal" else f"_{name}"
        emit(f"vbp{suffix}_mv", 1e3 * mean_between(t, record["v(xvco.vbp)"], start, stop))
        emit(f"ring_drop{suffix}_mv", 1e3 * mean_between(t, drop_wave, start, stop))
    step = pin["up"] - pin["down"]
    if not step > 0:
        raise ValueError(f"VREF does not step up and down: {pin}")
    emit("f_mhz", freq["nominal"] / 1e6)
    emit("f_up_mhz", freq["up"] / 1e6)
    emit("f_down_mhz", freq["down"] / 1e6)
    emit("vref_up_mv", 1e3 * (pin["up"] - pin["nominal"]))
    emit("vref_down_mv", 1e3 * (pin["down"] - pin["nominal"]))
    emit("df_dvref_mhz_per_v", (freq["up"] - freq["down"]) / step / 1e6)
    emit("df_dvref_up_mhz_per_v",
         (freq["up"] - freq["nominal"]) / (pin["up"] - pin["nominal"]) / 1e6)
    emit("df_dvref_down_mhz_per_v",
         (freq["nominal"] - freq["down"]) / (pin["nominal"] - pin["down"]) / 1e6)
    vdd_mean = mean_between(t, record["v(vdd)"], *VREF_WINDOWS["nominal"])
    emit("law_mhz_per_v", freq["nominal"] / (vdd_mean - pin["nominal"]) / 1e6)


def wakeup(folder, vdd):
    record = measure.read_wrdata(folder / "wakeup.txt",
                                 ["v(clk)", "v(en)", "v(xvco.vbp)", "v(vctrl)",
                                  "v(xvco.s4p)", "v(xvco.s4n)"])
    t, clk = record["time"], record["v(clk)"]
    enable = measure.crossings(t, record["v(en)"], vdd / 2, "rise")
    if len(enable) != 2:
        raise ValueError(f"EN rises {len(enable)} times, 2 expected")
    t_enable = enable[-1]
    if t[-1] < t_enable + WAKE_RECORD * 0.99:
        raise ValueError("record ends before 400 ns after enable")
    settle = measure.settle_time(t, clk, vdd / 2, t_enable,
                                 final_window=FINAL_WINDOW,
                                 tolerance=PERIOD_TOLERANCE)

    # VBP averaged over each clock period, against its final value
    edges = measure.crossings(t, clk, vdd / 2, "rise")
    edges = edges[edges >= t_enable]
    vbp = np.array([mean_between(t, record["v(xvco.vbp)"], a, b)
                    for a, b in zip(edges[:-1], edges[1:])])
    final = vbp[edges[:-1] >= t[-1] - FINAL_WINDOW].mean()
    off = np.flatnonzero(np.abs(vbp - final) > VBP_TOLERANCE)
    vbp_settle = (edges[1:][off[-1]] if len(off) else edges[1]) - t_enable

    # VBP slew from its power-down clamp, 20 to 80 % of the final value
    slew = measure.slew_rate(t, record["v(xvco.vbp)"], t_enable, final)

    # ring start on the stage 4 differential
    differential = record["v(xvco.s4p)"] - record["v(xvco.s4n)"]
    start = measure.ring_start(t, differential, t_enable, final_window=FINAL_WINDOW)

    # CLK pulses after EN that a clock tree must not see
    f = measure.frequency(t, clk, vdd / 2, t_start=t[-1] - FINAL_WINDOW)
    runts = measure.runt_count(t, clk, vdd / 2, t_enable, RUNT_SHARE / f, STRAY_GAP / f)

    before = record["v(vctrl)"][t <= t_enable]
    after = record["v(vctrl)"][t >= t_enable]
    emit("settle_ns", settle * 1e9)
    emit("vbp_settle_ns", vbp_settle * 1e9)
    emit("vbp_slew_mv_per_ns", slew * 1e-6)
    emit("ring_start_ns", start * 1e9)
    emit("vctrl_step_mv", 1e3 * np.abs(after - before[-1]).max())
    emit("runt_count", runts)


def start_kick(folder, vdd):
    """Ring start after enable with 1 uA drawn from either side of stage 1.

    The designed start must set the ring's phase: once both runs are at full
    swing, stage 4 of one lags the other by at most a quarter period, and the
    rings start within START_SPREAD. A ring seeded by the disturbance starts
    about half a period apart.
    """
    starts, waves = {}, {}
    for side in ("p", "n"):
        record = measure.read_wrdata(folder / f"start_kick_{side}.txt",
                                     ["v(en)", "v(xvco.s4p)", "v(xvco.s4n)"])
        t = record["time"]
        enable = measure.crossings(t, record["v(en)"], vdd / 2, "rise")
        if len(enable) != 1:
            raise ValueError(f"EN rises {len(enable)} times in the {side} run, "
                             "1 expected")
        differential = record["v(xvco.s4p)"] - record["v(xvco.s4n)"]
        starts[side] = measure.ring_start(t, differential, enable[0],
                                          final_window=FINAL_WINDOW)
        waves[side] = (t, differential, enable[0])
        emit(f"ring_start_{side}_ns", starts[side] * 1e9)

    t, differential, enable = waves["p"]
    period = 1 / measure.frequency(t, differential, 0.0, t_start=t[-1] - FINAL_WINDOW)
    offset = measure.phase_offset(t, differential, *waves["n"][:2],
                                  enable + max(starts.values()), period)
    spread = abs(starts["p"] - starts["n"])
    emit("start_spread_ns", spread * 1e9)
    emit("phase_offset_deg", 360 * offset / period)

    if abs(offset) > period / 4:
        raise ValueError(f"the two runs are {360 * abs(offset) / period:.0f} degrees apart, "
                         "so the 1 uA disturbance sets the ring's phase")
    if spread > START_SPREAD:
        raise ValueError(f"ring start moves {spread * 1e9:.2f} ns with the side "
                         f"of a 1 uA disturbance, more than {START_SPREAD * 1e9:g} ns")


def lockin(folder, vdd):
    """Period settling after a control step from 0.3 V to mid-band while running."""
    record = measure.read_wrdata(folder / "lockin.txt", ["v(clk)", "v(vctrl)"])
    t, clk, vctrl = record["time"], record["v(clk)"], record["v(vctrl)"]
    low, high = vctrl[0], vctrl[-1]
    if high - low < 0.3:
        raise ValueError(f"control moves from {low:.3f} to {high:.3f} V, "
                         "no step to mid-band")
    steps = measure.crossings(t, vctrl, (low + high) / 2, "rise")
    if len(steps) != 1:
        raise ValueError(f"control crosses mid-step {len(steps)} times, 1 expected")
    t_step = steps[0]
    if t[-1] < t_step + WAKE_RECORD * 0.99:
        raise ValueError("record ends before 400 ns after the step")
    before = measure.frequency(t[t < t_step], clk[t < t_step], vdd / 2, periods=10)
    settle = measure.settle_time(t, clk, vdd / 2, t_step,
                                 final_window=FINAL_WINDOW,
                                 tolerance=PERIOD_TOLERANCE)
    emit("f_low_mhz", before / 1e6)
    emit("f_final_mhz", measure.frequency(t, clk, vdd / 2,
                                          t_start=t[-1] - FINAL_WINDOW) / 1e6)
    emit("settle_ns", settle * 1e9)


def excursion(t, vctrl):
    """Times at which the control pin leaves its start value and comes back.

    The pin leaves when it first crosses a tenth of the way to the point
    farthest from its start, and comes back when it recrosses the midpoint,
    which it must cross exactly twice.
    """
    start = vctrl[0]
    far = vctrl[np.argmax(np.abs(vctrl - start))]
    if abs(far - start) < 0.1:
        raise ValueError(f"control moves at most {1e3 * abs(far - start):.0f} mV "
                         "from its start, no excursion")
    middle = measure.crossings(t, vctrl, (start + far) / 2, "both")
    if len(middle) != 2:
        raise ValueError(f"control crosses its mid-excursion level {len(middle)} "
                         "times, 2 expected")
    departs = measure.crossings(t, vctrl, start + 0.1 * (far - start), "both")
    return departs[0], middle[1]


def settled_period(t, clk, vdd, stop):
    """Mean CLK period over the FINAL_WINDOW before stop, or None if CLK stops there."""
    inside = t <= stop
    try:
        return 1 / measure.frequency(t[inside], clk[inside], vdd / 2,
                                     t_start=stop - FINAL_WINDOW)
    except measure.NotOscillatingError:
        return None


def final_period(t, clk, vdd):
    return 1 / measure.frequency(t, clk, vdd / 2, t_start=t[-1] - FINAL_WINDOW)


def runts_since(t, clk, vdd, leave, settled):
    """Runts from the settled window before leave, against the shortest settled period."""
    shortest = min(period for period in settled if period is not None)
    return measure.runt_count(t, clk, vdd / 2, leave - FINAL_WINDOW, RUNT_SHARE * shortest)


def stall_case(path, vdd, extra=()):
    """Runt count through a control excursion, and the shortest period after it.

    A runt is a CLK high or low pulse narrower than RUNT_SHARE of the
    shortest settled period: before the excursion, at its end where CLK
    still runs there, and at the end of the record. Pulses are counted from
    the start of the settled window before the excursion.
    """
    record = measure.read_wrdata(path, ["v(clk)", "v(vctrl)",
                                        "v(xvco.s4p)", "v(xvco.s4n)", *extra])
    t, clk = record["time"], record["v(clk)"]
    leave, back = excursion(t, record["v(vctrl)"])
    if leave - FINAL_WINDOW < SETTLED:
        raise ValueError(f"control leaves at {leave * 1e9:.1f} ns, before "
                         "a settled window")
    if t[-1] < back + WAKE_RECORD * 0.99:
        raise ValueError("record ends before 400 ns after the control returns")

    before = settled_period(t, clk, vdd, leave)
    if before is None:
        raise measure.NotOscillatingError("CLK does not run before the excursion")
    during = settled_period(t, clk, vdd, back)
    final = final_period(t, clk, vdd)
    runts = runts_since(t, clk, vdd, leave, (before, during, final))
    shortest = measure.shortest_period(t, clk, vdd / 2, back)

    # the longest stretch without a stage 4 crossing shows whether the ring stopped
    differential = record["v(xvco.s4p)"] - record["v(xvco.s4n)"]
    ring_edges = measure.crossings(t, differential, 0.0, "both")
    ring_edges = np.concatenate([[leave], ring_edges[ring_edges > leave], [t[-1]]])
    return {"f_before_mhz": 1e-6 / before,
            "f_during_mhz": 0.0 if during is None else 1e-6 / during,
            "f_after_mhz": 1e-6 / final,
            "runt_count": runts,
            "period_fraction": shortest / final,
            "ring_stop_ns": 1e9 * np.diff(ring_edges).max()}


SHORT_DIPS = 3           # dips in the short-dip record
SHORT_RECORD = 300e-9    # record after the last short dip returns


def short_dips(path, vdd):
    """Runt count and shortest period through a train of short control dips.

    Each dip crosses the control's mid-dip level once down and once up, and
    the record must hold SHORT_DIPS of them. Runts are counted as in
    stall_case, against the shorter of the settled periods before the first
    dip and at the end of the record, and the shortest period after the
    first dip is given as a share of the final one.
    """
    record = measure.read_wrdata(path, ["v(clk)", "v(vctrl)"])
    t, clk, vctrl = record["time"], record["v(clk)"], record["v(vctrl)"]
    start, low = vctrl[0], vctrl.min()
    if start - low < 0.1:
        raise ValueError(f"control dips at most {1e3 * (start - low):.0f} mV, no dip")
    downs = measure.crossings(t, vctrl, (start + low) / 2, "fall")
    ups = measure.crossings(t, vctrl, (start + low) / 2, "rise")
    if len(downs) != SHORT_DIPS or len(ups) != SHORT_DIPS:
        raise ValueError(f"control dips {len(downs)} times and returns {len(ups)} "
                         f"times, {SHORT_DIPS} expected")
    leave = measure.crossings(t, vctrl, start - 0.1 * (start - low), "fall")[0]
    if leave - FINAL_WINDOW < SETTLED:
        raise ValueError(f"control leaves at {leave * 1e9:.1f} ns, before "
                         "a settled window")
    if t[-1] < ups[-1] + SHORT_RECORD * 0.99:
        raise ValueError(f"record ends before {SHORT_RECORD * 1e9:.0f} ns after "
                         "the last dip returns")

    before = settled_period(t, clk, vdd, leave)
    if before is None:
        raise measure.NotOscillatingError("CLK does not run before the first dip")
    final = final_period(t, clk, vdd)
    runts = runts_since(t, clk, vdd, leave, (before, final))
    shortest = measure.shortest_period(t, clk, vdd / 2, ups[0])
    return {"runt_count": runts, "period_fraction": shortest / final}


def stall(folder, vdd):
    dip = stall_case(folder / "stall_dip.txt", vdd)
    step = stall_case(folder / "stall_step.txt", vdd)
    short = short_dips(folder / "stall_short.txt", vdd)
    names = ["f_before_mhz", "f_during_mhz", "f_after_mhz", "ring_stop_ns", "runt_count"]
    for name in names + ["period_fraction"]:
        emit(f"dip_{name}", dip[name])
    # the step comes back from above the band, so its first periods are short by design
    for name in names:
        emit(f"step_{name}", step[name])
    for name in ("runt_count", "period_fraction"):
        emit(f"short_{name}", short[name])


DIP_LENGTHS = range(10, 41, 2)  # ns, the dips bench's sweep
DIP_GATE = "v(xvco.xclock.xopen_gate)"  # recorded for reading by eye


def dips(folder, vdd):
    """Runts and shortest period through each dip of the sweep, and the worst of them."""
    cases = {length: stall_case(folder / f"dip_{length}.txt", vdd, [DIP_GATE])
             for length in DIP_LENGTHS}
    for length, case in cases.items():
        emit(f"dip{length}_runt_count", case["runt_count"])
        emit(f"dip{length}_period_fraction", case["period_fraction"])
    emit("runt_count", sum(case["runt_count"] for case in cases.values()))
    worst = min(cases, key=lambda length: cases[length]["period_fraction"])
    emit("period_fraction", cases[worst]["period_fraction"])
    emit("worst_length_ns", worst)


def powerdown(folder, vdd):
    record = measure.read_wrdata(folder / "powerdown.txt",
                                 ["v(clk)", "v(en)", "i(vsup)"])
    t = record["time"]
    falls = measure.crossings(t, record["v(en)"], vdd / 2, "fall")
    if len(falls) != 1:
        raise ValueError(f"EN falls {len(falls)} times, 1 expected")
    start = falls[0] + 100e-9
    if t[-1] < start + 50e-9:
        raise ValueError("record ends too soon after EN falls")
    emit("idd_ua", -1e6 * mean_between(t, record["i(vsup)"], start, t[-1]))
    emit("clk_high_mv", 1e3 * record["v(clk)"][t >= start].max())


def loop(folder, vdd):
    # Below the band the tails can carry less than the fixed load does at
    # 0.4 V, and the replica cannot regulate there. From the first step that
    # crosses 0 dB every step up to 1.2 V must cross too, so a loop that stops
    # regulating anywhere above the band's bottom fails.
    paths = numbered(folder, "loop")
    points = [int(re.search(r"_(\d+)\.txt$", path.name).group(1)) for path in paths]
    if points != LOOP_POINTS:
        raise ValueError(f"loop points {points} mV, {LOOP_POINTS} expected")
    margins = []
    for path, millivolts in zip(paths, points):
        record = measure.read_wrdata(path, ["tv", "ti"])
        gain = measure.double_injection(record["tv"], record["ti"])
        vctrl = millivolts / 1000
        magnitude = np.abs(gain)
        if np.all(magnitude < 1) or np.all(magnitude > 1):
            message = (f"vctrl {vctrl:.2f} V: no 0 dB crossing, |T| from "
                       f"{magnitude.min():.3g} to {magnitude.max():.3g}")
            if margins:
                raise ValueError(message + ", above a step that regulates")
            print(message)
            continue
        pm, ugb = measure.phase_margin(record["scale"], gain)
        print(f"vctrl {vctrl:.2f} V: pm {pm:.1f} deg, ugb {ugb / 1e6:.1f} MHz")
        margins.append((pm, ugb, vctrl))
    if not margins:
        raise ValueError("the loop gain crosses 0 dB at no control voltage")
    emit("regulates_from_v", margins[0][2])
    pm, ugb, vctrl = min(margins)
    emit("pm_deg", pm)
    emit("ugb_mhz", ugb / 1e6)
    emit("pm_vctrl_v", vctrl)


def duty_loop(folder, vdd):
    record = measure.read_wrdata(folder / "duty_loop.txt",
                                 ["v(clk)", "v(en)", "v(ret)", "v(fwd)"])
    t = record["time"]
    t_enable = enable_time(t, record["v(en)"], vdd)
    start, stop = t[-1] - DUTY_LOOP_WINDOW, t[-1]
    if start < t_enable + SETTLED:
        raise ValueError(f"tone window opens {(start - t_enable) * 1e9:.1f} ns "
                         f"after EN, before the ring has settled")
    f = measure.frequency(t, record["v(clk)"], vdd / 2, t_start=start)

    # Middlebrook's voltage injection, sense side forward and CLK side returned
    returned = measure.tone_phasors(t, record["v(ret)"], DUTY_LOOP_TONES, start, stop)
    forward = measure.tone_phasors(t, record["v(fwd)"], DUTY_LOOP_TONES, start, stop)
    gain = -returned / forward
    for tone, value in zip(DUTY_LOOP_TONES, gain):
        print(f"{tone / 1e6:4.0f} MHz: |T| {20 * np.log10(abs(value)):6.1f} dB, "
              f"phase {np.degrees(np.angle(value)):7.1f} deg")
    # an integrator of the wrong sign would read about 270 degrees
    if np.angle(gain[0]) > 0:
        raise ValueError("the loop gain leads at the lowest tone, so the loop "
                         "feeds back with the wrong sign")
    pm, ugb = measure.phase_margin(DUTY_LOOP_TONES, gain)
    emit("f_mhz", f / 1e6)
    emit("pm_deg", pm)
    emit("ugb_mhz", ugb / 1e6)


def startup(folder, vdd):
    record = measure.read_wrdata(folder / "startup.txt", ["v(vdd)", "v(vrep)"])
    t = record["time"]
    swing = record["v(vdd)"] - record["v(vrep)"]
    emit("swing_mv", 1e3 * mean_between(t, swing, t[-1] - FINAL_WINDOW, t[-1]))


BENCHES = {bench.__name__: bench for bench in
           (clock, clk700, tune, supply, vref, wakeup, powerdown, loop, startup,
            start_kick, lockin, duty_loop, stall, dips)}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m leewayring.post {'|'.join(BENCHES)}",
              file=sys.stderr)
        return 2
    BENCHES[argv[1]](run_folder(), corner_vdd())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
