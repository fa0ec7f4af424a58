from pathlib import Path

import numpy as np


class NotOscillatingError(ValueError):
    """The waveform has too few edges to be read as an oscillation."""


# WRDATA FILES

def read_wrdata(path, names):
    """Read an ngspice ``wrdata`` file written with ``set wr_vecnames``.

    The first line must name the columns, and its names must match ``names``
    in order (case is ignored, as ngspice ignores it). Both the
    ``wr_singlescale`` layout (one scale column, then the vectors) and the
    default layout (a scale column before every vector) are read. A complex
    vector, which ngspice writes as a real and an imaginary column under the
    same name twice, is returned as a complex array.

    The result maps every requested name to its array, and ``'scale'`` and
    ``'time'`` to the scale column (time, frequency or the swept source).
    Any defect in the file raises, so partial data never reach a figure.
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names requested")
    if len({name.lower() for name in names}) != len(names):
        raise ValueError(f"vector names requested twice: {names}")

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: wrdata file not found")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # header
    (_, header), rows = lines[0], lines[1:]
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header line of vector names "
                         "(the deck must set wr_vecnames)")
    columns = _header_columns(header, names)
    if columns is None:
        raise ValueError(f"{path}: header {' '.join(header)!r} does not match "
                         f"the requested vectors {' '.join(names)!r}")
    if not rows:
        raise ValueError(f"{path}: header but no data rows")

    # numbers
    data = np.empty((len(rows), len(columns)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(columns):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, "
                             f"{len(columns)} expected")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
        if not np.isfinite(data[row]).all():
            raise ValueError(f"{path}:{number}: non-finite value")

    # vectors
    scale = data[:, 0]
    result = {"scale": scale, "time": scale}
    for index, (key, part) in enumerate(columns):
        if key is None:
            if not np.array_equal(data[:, index], scale):
                raise ValueError(f"{path}: scale column {index + 1} "
                                 "differs from the first")
        elif part == "real":
            result[key] = data[:, index].copy()
        else:
            result[key] = result[key] + 1j * data[:, index]
    return result


def _header_columns(header, names):
    """List (name, part) for every column, or None when the header differs.

    A scale column is listed with the name None.
    """
    scale = header[0].lower()
    columns = [(None, "real")]
    position = 1
    for name in names:
        wanted = name.lower()
        at = header[position].lower() if position < len(header) else None
        if at == scale and wanted != scale and len(columns) > 1:
            columns.append((None, "real"))
            position += 1
        if position >= len(header) or header[position].lower() != wanted:
            return None
        columns.append((name, "real"))
        position += 1
        if position < len(header) and header[position].lower() == wanted:
            columns.append((name, "imag"))
            position += 1
    if position != len(header):
        return None
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# EDGES AND PERIODS

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value must be 1-D arrays of one length")
    if len(t) < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated linearly between samples.

    edge is 'rise', 'fall' or 'both'. A sample exactly at level counts as
    high, so rising and falling crossings always alternate.
    """
    t, v = _waveform(t, v)
    high = v >= level
    before, after = high[:-1], high[1:]
    if edge == "rise":
        index = np.flatnonzero(~before & after)
    elif edge == "fall":
        index = np.flatnonzero(before & ~after)
    elif edge == "both":
        index = np.flatnonzero(before != after)
    else:
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(t, v, level, edge="rise"):
    """Successive intervals between edges of one direction."""
    return np.diff(crossings(t, v, level, edge))


def _cycle_edges(t, v, level, periods=None, t_start=None):
    """Rising edges bounding the whole cycles to be measured.

    The last ``periods`` cycles are taken, or every cycle that begins at or
    after t_start, or both limits together. A record whose last edge lies
    more than two periods before its end has stopped oscillating and raises,
    because the cycles before the stall would otherwise read as a frequency.
    """
    t, v = _waveform(t, v)
    edges = crossings(t, v, level, "rise")
    if t_start is not None:
        edges = edges[edges >= t_start]
    if len(edges) < 2:
        raise NotOscillatingError(f"{len(edges)} rising edge(s) through "
                                  f"{level:g}, no full period")
    if periods is not None:
        if int(periods) != periods or periods < 1:
            raise ValueError(f"periods must be a positive integer, not {periods}")
        periods = int(periods)
        if len(edges) < periods + 1:
            raise NotOscillatingError(f"{len(edges) - 1} full period(s), "
                                      f"{periods} requested")
        edges = edges[-(periods + 1):]
    mean_period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if t[-1] - edges[-1] > 2 * mean_period:
        raise NotOscillatingError(f"no edge in the last {t[-1] - edges[-1]:.4g} s "
                                  f"of the record, the oscillation has stopped")
    return edges


def frequency(t, v, level, periods=None, t_start=None):
    """Mean frequency over the last ``periods`` full periods.

    Without ``periods`` every full period after t_start (or in the whole
    record) is used. Fewer than one full period, or a record that stops
    oscillating before its end, raises NotOscillatingError.
    """
    edges = _cycle_edges(t, v, level, periods, t_start)
    return (len(edges) - 1) / (edges[-1] - edges[0])


# CYCLE FIGURES

def _high_times(t, v, level, periods=None, t_start=None):
    rises = _cycle_edges(t, v, level, periods, t_start)
    falls = crossings(t, v, level, "fall")
    falls = falls[np.searchsorted(falls, rises[0], side="right"):][:len(rises) - 1]
    if len(falls) != len(rises) - 1 or np.any(falls >= rises[1:]):
        raise ValueError("rising and falling edges do not alternate")
    return falls - rises[:-1], np.diff(rises)


def duty_cycles(t, v, level, periods=None, t_start=None):
    """Duty cycle of every whole cycle in percent, in time order.

    A cycle runs from a rising edge to the next, and its high time from that
    rising edge to the next falling edge. The worst cycle is the entry
    farthest from 50 %.
    """
    high, period = _high_times(t, v, level, periods, t_start)
    return 100 * high / period


def duty_cycle_pct(t, v, level, periods=None, t_start=None):
    """Mean duty cycle in percent over whole cycles.

    The total high time is divided by the total time of the same cycles.
    Cycles are chosen as in frequency().
    """
    high, period = _high_times(t, v, level, periods, t_start)
    return 100 * high.sum() / period.sum()


def worst_duty_pct(t, v, level, periods=None, t_start=None):
    """Duty cycle of the whole cycle farthest from 50 %, in percent.

    Cycles are chosen as in frequency(), so one ringing cycle sets the
    figure where a mean would hide it.
    """
    duty = duty_cycles(t, v, level, periods, t_start)
    return float(duty[np.argmax(np.abs(duty - 50))])


def swing_pct(t, v, vdd, level=None, periods=None, t_start=None):
    """Worst-cycle swing as a share of the supply, in percent.

    Cycles are bounded by rising edges through level (vdd/2 by default).
    The swing is the lowest per-cycle maximum less the highest per-cycle
    minimum, so one weak cycle sets the figure.
    """
    if level is None:
        level = vdd / 2
    t, v = _waveform(t, v)
    edges = _cycle_edges(t, v, level, periods, t_start)
    first = np.searchsorted(t, edges[:-1], side="left")
    last = np.searchsorted(t, edges[1:], side="right")
    maxima = np.array([v[a:b].max() for a, b in zip(first, last)])
    minima = np.array([v[a:b].min() for a, b in zip(first, last)])
    return 100 * (maxima.min() - minima.max()) / vdd


def period_spread(t, v, level, t_start=None):
    """RMS deviation of the periods from their mean, and the number of periods.

    Periods run between rising crossings of level after t_start. The spread
    is the sample standard deviation, so that a short record does not read low.
    """
    edges = _cycle_edges(t, v, level, t_start=t_start)
    period = np.diff(edges)
    if len(period) < 2:
        raise NotOscillatingError(f"{len(period)} full period(s), two needed for a spread")
    return float(np.std(period, ddof=1)), len(period)


# RING WAVEFORM

def crossing_slope(t, v, level, t_start=None):
    """Mean magnitude of the slope at every crossing of level, in units a second.

    Both directions count. Each slope is taken between the two samples that
    straddle the crossing, so the samples must be dense against the edge.
    """
    t, v = _waveform(t, v)
    start = t[0] if t_start is None else t_start
    high = v >= level
    index = np.flatnonzero(high[:-1] != high[1:])
    index = index[t[index] >= start]
    if len(index) < 2:
        raise NotOscillatingError(f"{len(index)} crossing(s) through {level:g}, two needed")
    slopes = np.abs(v[index + 1] - v[index]) / (t[index + 1] - t[index])
    return float(slopes.mean())


def cycle_amplitude(t, v, level, t_start=None):
    """Half the mean peak-to-peak of v over whole cycles, and its mean there.

    Cycles run between rising crossings of level after t_start. The mean is
    time-weighted over the same cycles.
    """
    t, v = _waveform(t, v)
    edges = _cycle_edges(t, v, level, t_start=t_start)
    first = np.searchsorted(t, edges[:-1], side="left")
    last = np.searchsorted(t, edges[1:], side="right")
    peak = np.mean([v[a:b].max() - v[a:b].min() for a, b in zip(first, last)])
    inside = slice(first[0], last[-1])
    mean = np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return float(peak / 2), float(mean)


# WAKE-UP

def settle_time(t, v, level, t_enable, final_window=100e-9, tolerance=0.01,
                edge="rise"):
    """Time from enable until every period stays within tolerance of final.

    t_enable is the instant at which EN crosses VDD/2 at the pin, found by
    the caller with crossings() on the EN waveform. The final period is the
    mean of the periods that lie wholly in the last final_window of the
    record. The result runs from t_enable to the end of the last period that
    differs from the final period by more than tolerance (a fraction). When
    no period differs it runs to the end of the first full period after
    t_enable.
    """
    t, v = _waveform(t, v)
    window_start = t[-1] - final_window
    if window_start < t_enable:
        raise ValueError(f"record after enable ({t[-1] - t_enable:.4g} s) is "
                         f"shorter than the final window ({final_window:.4g} s)")

    edges = crossings(t, v, level, edge)
    edges = edges[edges >= t_enable]
    if len(edges) < 2:
        raise NotOscillatingError(f"{len(edges)} edge(s) after enable, "
                                  "the ring does not oscillate")
    starts, ends = edges[:-1], edges[1:]
    period = ends - starts

    # final period
    final = period[starts >= window_start]
    if len(final) < 2:
        raise NotOscillatingError(f"{len(final)} period(s) in the final "
                                  f"window of {final_window:.4g} s, two needed")
    final_period = final.mean()

    # last period off final
    off = np.abs(period - final_period) > tolerance * final_period
    if not off.any():
        return ends[0] - t_enable
    return ends[np.flatnonzero(off)[-1]] - t_enable


def slew_rate(t, v, t_start, final, low=0.2, high=0.8):
    """Mean rate of a step from t_start, between two fractions of its final value.

    The step starts from the value at t_start and heads for final. The rate
    is the change between the low and high fractions of that step over the
    time between their first crossings after t_start, in units a second, and
    is negative for a falling step. A step that never reaches either level
    raises.
    """
    t, v = _waveform(t, v)
    if not 0 <= low < high <= 1:
        raise ValueError(f"fractions must satisfy 0 <= low < high <= 1, not {low}, {high}")
    after = t >= t_start
    if np.count_nonzero(after) < 2:
        raise ValueError("fewer than two samples after the start")
    t, v = t[after], v[after]
    start = v[0]
    step = final - start
    if step == 0:
        raise ValueError("the final value equals the starting value, no step")

    times = []
    for fraction in (low, high):
        level = start + fraction * step
        reached = (v >= level) if step > 0 else (v <= level)
        index = np.argmax(reached)
        if not reached[index]:
            raise ValueError(f"the step never reaches {fraction:.0%} of its final value")
        if index == 0:
            times.append(t[0])
            continue
        fraction_time = (level - v[index - 1]) / (v[index] - v[index - 1])
        times.append(t[index - 1] + fraction_time * (t[index] - t[index - 1]))
    if times[1] <= times[0]:
        raise ValueError("the step jumps past both levels at once")
    return (high - low) * step / (times[1] - times[0])


def ring_start(t, differential, t_enable, final_window=100e-9, fraction=0.9):
    """Time from enable to the first ring cycle at full swing.

    differential is a stage's differential output. Cycles run between its
    rising zero crossings after t_enable, and each cycle's swing is its
    maximum less its minimum. Full swing is fraction of the mean swing of the
    cycles that lie wholly in the last final_window of the record. The result
    is the start of the first cycle that reaches it, less t_enable.
    """
    t, differential = _waveform(t, differential)
    edges = crossings(t, differential, 0.0, "rise")
    edges = edges[edges >= t_enable]
    if len(edges) < 2:
        raise NotOscillatingError(f"{len(edges)} rising zero crossing(s) after "
                                  "enable, the ring does not oscillate")
    first = np.searchsorted(t, edges[:-1], side="left")
    last = np.searchsorted(t, edges[1:], side="right")
    swings = np.array([differential[a:b].max() - differential[a:b].min()
                       for a, b in zip(first, last)])

    final = swings[edges[:-1] >= t[-1] - final_window]
    if len(final) < 2:
        raise NotOscillatingError(f"{len(final)} cycle(s) in the final window, "
                                  "two needed")
    full = np.flatnonzero(swings >= fraction * final.mean())
    return edges[full[0]] - t_enable


def phase_offset(t_first, first, t_second, second, t_ref, period):
    """Time by which a second ring lags a first, folded into one period.

    first and second are one stage's differential in two runs, each on its
    own time axis. The first rising zero crossing of first at or after t_ref
    is matched with the rising crossings of second, and the offset to the
    nearest one is returned, within half a period either way.
    """
    if period <= 0:
        raise ValueError("the period must be positive")
    edges_first = crossings(t_first, first, 0.0, "rise")
    edges_first = edges_first[edges_first >= t_ref]
    edges_second = crossings(t_second, second, 0.0, "rise")
    if not len(edges_first) or not len(edges_second):
        raise NotOscillatingError("a ring has no rising zero crossing to compare")
    lag = edges_second - edges_first[0]
    lag = lag[np.argmin(np.abs(lag))]
    return (lag + period / 2) % period - period / 2


def pulse_widths(t, v, level, t_start):
    """Widths of every whole high and low pulse that begins at or after t_start.

    A pulse runs from one crossing of level to the next, in either
    direction. The level held before the first crossing after t_start and
    after the last crossing of the record are not whole pulses and are left
    out.
    """
    t, v = _waveform(t, v)
    if not t[0] <= t_start <= t[-1]:
        raise ValueError(f"t_start {t_start:.4g} s lies outside the record")
    edges = crossings(t, v, level, "both")
    edges = edges[edges >= t_start]
    return np.diff(edges)


def runt_count(t, v, level, t_start, min_width, max_gap=None):
    """Number of runt pulses after t_start.

    A runt is a whole high or low pulse narrower than min_width. With
    max_gap, a high pulse that is followed by a low stretch longer than
    max_gap also counts, since the clock then started and stopped again.
    """
    if not min_width > 0:
        raise ValueError(f"min_width must be positive, not {min_width}")
    if max_gap is not None and not max_gap > min_width:
        raise ValueError(f"max_gap must exceed min_width, not {max_gap}")
    t, v = _waveform(t, v)
    widths = pulse_widths(t, v, level, t_start)
    count = np.count_nonzero(widths < min_width)
    if max_gap is not None:
        edges = crossings(t, v, level, "both")
        edges = edges[edges >= t_start]
        high = v[np.searchsorted(t, edges[:-1], side="right")] >= level
        stray = high[:-1] & ~high[1:] & (widths[1:] > max_gap) & (widths[:-1] >= min_width)
        count += np.count_nonzero(stray)
    return int(count)


def shortest_period(t, v, level, t_start):
    """Shortest interval between two edges of one direction that ends after t_start.

    Rising edges and falling edges are each taken in turn, so a short cycle
    is found whichever edge it cuts. Fewer than two edges of either direction
    after t_start raise NotOscillatingError.
    """
    t, v = _waveform(t, v)
    shortest = []
    for edge in ("rise", "fall"):
        edges = crossings(t, v, level, edge)
        after = np.flatnonzero(edges > t_start)
        if len(after) < 2:
            raise NotOscillatingError(f"{len(after)} {edge} edge(s) after "
                                      f"{t_start:.4g} s, two needed")
        intervals = np.diff(edges[max(after[0] - 1, 0):])
        shortest.append(intervals.min())
    return float(min(shortest))


# TUNING CURVE

def band_crossing(vctrl, freq, target):
    """Control voltage at which freq crosses target.

    The points are sorted by vctrl, and the crossing is interpolated linearly
    between the two bracketing points, both of which must oscillate. A
    stalled point has freq NaN or None and cannot bracket. Frequency should
    rise with vctrl, and when it does not the first crossing from low vctrl
    is returned, whichever direction it crosses in.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape:
        raise ValueError("vctrl and freq must be 1-D arrays of one length")
    if not np.isfinite(vctrl).all():
        raise ValueError("vctrl contains NaN or infinity")
    order = np.argsort(vctrl, kind="stable")
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(vctrl) == 0):
        raise ValueError("vctrl holds a value twice")

    for index in range(len(vctrl)):
        if freq[index] == target:
            return float(vctrl[index])
        if index + 1 == len(vctrl):
            break
        low, high = freq[index], freq[index + 1]
        if not (np.isfinite(low) and np.isfinite(high)):
            continue
        if (low - target) * (high - target) < 0:
            fraction = (target - low) / (high - low)
            return float(vctrl[index] + fraction * (vctrl[index + 1] - vctrl[index]))
    raise ValueError(f"no pair of oscillating points brackets {target:g}")


def line_fit(vctrl, freq):
    """Least-squares line of freq on vctrl and its worst deviation.

    Returns (slope in Hz/V, intercept in Hz, max_error_pct), where
    max_error_pct is the largest |f - fit| / f * 100 over the points.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape:
        raise ValueError("vctrl and freq must be 1-D arrays of one length")
    if len(vctrl) < 3:
        raise ValueError(f"{len(vctrl)} point(s), a line fit needs three")
    if not (np.isfinite(vctrl).all() and np.isfinite(freq).all()):
        raise ValueError("a point is NaN or infinite (stalled)")
    if np.any(freq <= 0):
        raise ValueError("frequency must be positive")

    dv = vctrl - vctrl.mean()
    if not np.any(dv):
        raise ValueError("vctrl does not vary")
    slope = np.sum(dv * (freq - freq.mean())) / np.sum(dv**2)
    intercept = freq.mean() - slope * vctrl.mean()
    fit = intercept + slope * vctrl
    return float(slope), float(intercept), float(np.max(np.abs(freq - fit) / freq) * 100)


def line_fit_error_pct(vctrl, freq):
    """Largest deviation from the least-squares line, in percent of reading."""
    return line_fit(vctrl, freq)[2]


# LOOP STABILITY

def tone_phasors(t, v, freqs, t_start, t_stop, points=20000):
    """Complex amplitude of v at each tone over [t_start, t_stop].

    Every tone must make a whole number of cycles in the window. v is
    resampled on a uniform grid and fitted by least squares with an offset,
    a straight line and a cosine and sine at every tone, so that a slow
    drift of the operating point does not leak into the low tones. A tone
    a cos(2 pi f t + p), with t the simulation time, gives a exp(j p).
    """
    t, v = _waveform(t, v)
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or len(freqs) == 0 or np.any(freqs <= 0):
        raise ValueError("freqs must be a list of positive frequencies")
    if len(np.unique(freqs)) != len(freqs):
        raise ValueError("a tone is listed twice")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s lies outside "
                         f"the record {t[0]:.4g} to {t[-1]:.4g} s")
    span = t_stop - t_start
    cycles = freqs * span
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6 * np.maximum(cycles, 1)):
        raise ValueError(f"tones {freqs} make no whole number of cycles in {span:.4g} s")

    grid = t_start + span * (np.arange(points) + 0.5) / points
    angle = 2 * np.pi * np.outer(grid, freqs)
    basis = np.column_stack([np.ones(points), (grid - t_start) / span - 0.5,
                             np.cos(angle), np.sin(angle)])
    fit = np.linalg.lstsq(basis, np.interp(grid, t, v), rcond=None)[0]
    cosine, sine = fit[2:2 + len(freqs)], fit[2 + len(freqs):]
    return cosine - 1j * sine


def double_injection(voltage, current):
    """Loop gain from Middlebrook's voltage and current return ratios."""
    return (voltage * current - 1) / (voltage + current + 2)


def phase_margin(freq, loop_gain):
    """Least phase margin over every unity-gain crossing of a loop.

    loop_gain is the complex return ratio T with the feedback sign included,
    so that the closed loop goes as 1/(1 + T) and an ideal integrator
    T = wu/(j w) has 90 degrees of margin. Every crossing of |T| = 1 is
    interpolated linearly in log frequency, and the margin there is
    180 + angle(T) in degrees. Returns (pm_deg, ugb_hz) of the crossing with
    the least margin, and raises when |T| never crosses 1.

    The phase is unwrapped from the lowest frequency, whose angle is placed
    in (-270, 90] degrees. A loop gain of the wrong sign then reads near or
    below zero margin instead of above 180. The sweep must be dense enough
    that the phase moves less than 180 degrees between points.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop_gain.shape or len(freq) < 2:
        raise ValueError("freq and loop_gain must be 1-D arrays of one length")
    if not (np.isfinite(freq).all() and np.isfinite(loop_gain).all()):
        raise ValueError("freq or loop_gain contains NaN or infinity")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and increasing")
    if np.any(loop_gain == 0):
        raise ValueError("loop gain is zero at some frequency")

    # phase
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.ceil((phase[0] - 90) / 360)

    # unity-gain crossings
    log_gain = np.log(np.abs(loop_gain))
    log_freq = np.log(freq)
    above = log_gain >= 0
    index = np.flatnonzero(above[:-1] != above[1:])
    if len(index) == 0:
        raise ValueError("|T| never crosses 1 in the sweep")
    fraction = log_gain[index] / (log_gain[index] - log_gain[index + 1])
    crossing = np.exp(log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])

    worst = np.argmin(margin)
    return float(margin[worst]), float(crossing[worst])
