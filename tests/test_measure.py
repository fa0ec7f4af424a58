import math

import numpy as np
import pytest

from leewayring.measure import (
    NotOscillatingError,
    band_crossing,
    crossing_slope,
    crossings,
    cycle_amplitude,
    duty_cycle_pct,
    duty_cycles,
    frequency,
    line_fit,
    line_fit_error_pct,
    period_spread,
    periods,
    phase_margin,
    phase_offset,
    pulse_widths,
    read_wrdata,
    ring_start,
    runt_count,
    settle_time,
    shortest_period,
    slew_rate,
    swing_pct,
    tone_phasors,
    worst_duty_pct,
)

VDD = 1.8
PERIOD_550 = 1 / 550e6


# SIGNALS

def write_rows(path, header, rows):
    lines = [" ".join(f"{name:<15}" for name in header)] if header else []
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def pulse_train(t, period, duty, first_rise, cycles, edge=100e-12, low=0.0, high=VDD):
    """Trapezoid pulses whose mid-level crossings sit exactly on the grid of edges."""
    corners, values = [], []
    for k in range(-1, cycles + 1):
        rise = first_rise + k * period
        fall = rise + duty * period
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [low, high, high, low]
    return np.interp(t, corners, values)


def sine(t, freq, amplitude=0.9, offset=0.9):
    return offset + amplitude * np.sin(2 * np.pi * freq * t)


def phase_wave(t, edges):
    """sin(2 pi phase), the phase rising by one between given rising edges.

    Before the first edge the phase holds at -1/4 (the output rests low), and
    after the last edge it advances at the last period.
    """
    count = np.arange(len(edges))
    phase = np.interp(t, edges, count)
    first = (t - edges[0]) / (edges[1] - edges[0])
    last = count[-1] + (t - edges[-1]) / (edges[-1] - edges[-2])
    phase = np.where(t < edges[0], np.maximum(first, -0.25), phase)
    phase = np.where(t > edges[-1], last, phase)
    return np.sin(2 * np.pi * phase)


# READ_WRDATA

def test_read_singlescale_with_names(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    path = write_rows(tmp_path / "ring.txt", ["time", "v(outp)", "v(outn)"],
                      np.column_stack([t, 2 * t * 1e9, 3 - t * 1e9]))
    data = read_wrdata(path, ["v(outp)", "v(outn)"])
    assert set(data) == {"time", "scale", "v(outp)", "v(outn)"}
    np.testing.assert_allclose(data["time"], t, rtol=1e-8)
    np.testing.assert_array_equal(data["scale"], data["time"])
    np.testing.assert_allclose(data["v(outp)"], 2 * t * 1e9, rtol=1e-8)
    np.testing.assert_allclose(data["v(outn)"], 3 - t * 1e9, rtol=1e-8)


def test_read_scale_before_every_vector(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    path = write_rows(tmp_path / "pairs.txt", ["time", "v(a)", "time", "v(b)"],
                      np.column_stack([t, t + 1, t, t + 2]))
    data = read_wrdata(path, ["v(a)", "v(b)"])
    np.testing.assert_allclose(data["v(b)"] - data["v(a)"], 1.0)


def test_read_complex_vector(tmp_path):
    freq = np.array([1e3, 1e4, 1e5])
    gain = 10 / (1 + 1j * freq / 1e4)
    path = write_rows(tmp_path / "ac.txt", ["frequency", "t", "t", "v(x)"],
                      np.column_stack([freq, gain.real, gain.imag, freq * 0 + 0.5]))
    data = read_wrdata(path, ["T", "v(x)"])
    assert np.iscomplexobj(data["T"])
    np.testing.assert_allclose(data["T"], gain, rtol=1e-8)
    np.testing.assert_allclose(data["scale"], freq)
    assert not np.iscomplexobj(data["v(x)"])


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(outp)"])


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_read_empty_file(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(path, ["v(outp)"])


def test_read_header_only(tmp_path):
    path = write_rows(tmp_path / "header.txt", ["time", "v(outp)"], [])
    with pytest.raises(ValueError, match="no data rows"):
        read_wrdata(path, ["v(outp)"])


def test_read_without_header(tmp_path):
    path = write_rows(tmp_path / "bare.txt", None, [[0, 1], [1e-9, 2]])
    with pytest.raises(ValueError, match="wr_vecnames"):
        read_wrdata(path, ["v(outp)"])


@pytest.mark.parametrize("header", [
    ["time", "v(outn)", "v(outp)"],                # swapped
    ["time", "v(outp)"],                           # one missing
    ["time", "v(outp)", "v(outn)", "v(vctrl)"],    # one extra
    ["time", "v(outp)", "v(out)"],                 # misspelt
])
def test_read_header_mismatch(tmp_path, header):
    rows = np.zeros((3, len(header)))
    rows[:, 0] = [0, 1e-9, 2e-9]
    path = write_rows(tmp_path / "names.txt", header, rows)
    with pytest.raises(ValueError, match="does not match"):
        read_wrdata(path, ["v(outp)", "v(outn)"])


def test_read_short_row(tmp_path):
    path = write_rows(tmp_path / "short.txt", ["time", "v(outp)", "v(outn)"],
                      [[0, 0, 1.8], [1e-9, 1.8, 0], [2e-9, 0, 1.8]])
    lines = path.read_text().splitlines()
    lines[2] = lines[2].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=r"short\.txt:3: 2 fields, 3 expected"):
        read_wrdata(path, ["v(outp)", "v(outn)"])


def test_read_truncated_last_row(tmp_path):
    path = write_rows(tmp_path / "cut.txt", ["time", "v(outp)", "v(outn)"],
                      [[0, 0, 1.8], [1e-9, 1.8, 0]])
    path.write_text(path.read_text() + " 2.00000000e-09  1.2\n")
    with pytest.raises(ValueError, match="cut.txt:4"):
        read_wrdata(path, ["v(outp)", "v(outn)"])


@pytest.mark.parametrize("field", ["1.8e-0x", "nan", "-"])
def test_read_garbled_field(tmp_path, field):
    path = write_rows(tmp_path / "garbled.txt", ["time", "v(outp)"],
                      [[0, 0], [1e-9, 1.8], [2e-9, 0]])
    lines = path.read_text().splitlines()
    lines[2] = lines[2].split()[0] + " " + field
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="garbled.txt:3"):
        read_wrdata(path, ["v(outp)"])


def test_read_second_header_appended(tmp_path):
    path = write_rows(tmp_path / "twice.txt", ["time", "v(outp)"], [[0, 0], [1e-9, 1.8]])
    path.write_text(path.read_text() * 2)
    with pytest.raises(ValueError, match="twice.txt:4: non-numeric"):
        read_wrdata(path, ["v(outp)"])


def test_read_scale_columns_differ(tmp_path):
    path = write_rows(tmp_path / "scales.txt", ["time", "v(a)", "time", "v(b)"],
                      [[0, 1, 0, 2], [1e-9, 1, 2e-9, 2]])
    with pytest.raises(ValueError, match="scale column"):
        read_wrdata(path, ["v(a)", "v(b)"])


# CROSSINGS AND PERIODS

def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.5, -0.5, 1.5])
    np.testing.assert_allclose(crossings(t, v, 0.25, "rise"), [0.25, 3.375])
    np.testing.assert_allclose(crossings(t, v, 0.25, "fall"), [2.25])
    np.testing.assert_allclose(crossings(t, v, 0.25, "both"), [0.25, 2.25, 3.375])


def test_crossings_of_sine_rise_and_fall():
    freq = 550e6
    t = np.arange(0, 20e-9, 1e-12)
    v = sine(t, freq, offset=0.9)
    rises = crossings(t, v, 0.9, "rise")
    falls = crossings(t, v, 0.9, "fall")
    # the record starts exactly at the level on a rising slope, so its first
    # rise is no crossing
    np.testing.assert_allclose(rises, np.arange(1, len(rises) + 1) / freq, atol=1e-15)
    np.testing.assert_allclose(falls, (np.arange(len(falls)) + 0.5) / freq, atol=1e-15)


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, "up")
    with pytest.raises(ValueError):
        crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5)


def test_periods_of_pulse_train():
    t = np.arange(0, 30e-9, 5e-12)
    v = pulse_train(t, 2e-9, 0.3, 1e-9, 14)
    np.testing.assert_allclose(periods(t, v, VDD / 2), 2e-9, rtol=1e-9)
    np.testing.assert_allclose(periods(t, v, VDD / 2, "fall"), 2e-9, rtol=1e-9)


# FREQUENCY

def test_frequency_of_sine():
    t = np.arange(0, 100e-9, 2e-12)
    v = sine(t, 550e6)
    assert frequency(t, v, VDD / 2) == pytest.approx(550e6, rel=1e-6)
    assert frequency(t, v, VDD / 2, periods=20) == pytest.approx(550e6, rel=1e-6)
    assert frequency(t, v, VDD / 2, t_start=50e-9) == pytest.approx(550e6, rel=1e-6)


def test_frequency_counts_one_edge_a_period():
    t = np.arange(0, 40e-9, 5e-12)
    v = pulse_train(t, 2e-9, 0.3, 1e-9, 19)
    assert frequency(t, v, VDD / 2) == pytest.approx(500e6, rel=1e-9)


def test_frequency_uses_the_last_periods():
    edges = 1e-9 + np.concatenate([np.arange(10) * 2e-9, 18e-9 + np.arange(1, 31) * 1e-9])
    t = np.arange(0, edges[-1] + 0.5e-9, 2e-12)
    v = phase_wave(t, edges)
    assert frequency(t, v, 0.0, periods=10) == pytest.approx(1e9, rel=1e-5)
    assert frequency(t, v, 0.0, t_start=20e-9) == pytest.approx(1e9, rel=1e-5)
    assert frequency(t, v, 0.0, periods=10, t_start=2e-9) == pytest.approx(1e9, rel=1e-5)
    assert frequency(t, v, 0.0) == pytest.approx(39 / 48e-9, rel=1e-5)


def test_frequency_of_stalled_ring_fails():
    t = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(NotOscillatingError):
        frequency(t, np.full_like(t, 0.9), VDD / 2)
    with pytest.raises(NotOscillatingError):
        frequency(t, np.where(t > 10e-9, VDD, 0.0), VDD / 2)


def test_frequency_of_ring_that_stops_fails():
    t = np.arange(0, 100e-9, 2e-12)
    v = np.where(t < 40e-9, sine(t, 550e6), 0.2)
    with pytest.raises(NotOscillatingError, match="stopped"):
        frequency(t, v, VDD / 2, periods=10)


def test_frequency_with_too_few_periods_fails():
    t = np.arange(0, 10e-9, 2e-12)
    v = sine(t, 550e6)
    with pytest.raises(NotOscillatingError):
        frequency(t, v, VDD / 2, periods=10)
    with pytest.raises(NotOscillatingError):
        frequency(t, v, VDD / 2, t_start=8e-9)


# DUTY CYCLE

@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_of_pulse_train(duty):
    # the record starts and ends inside a high phase, so partial cycles would show
    t = np.arange(0.9e-9 + duty * 2e-9 / 2, 41.5e-9, 5e-12)
    v = pulse_train(t, 2e-9, duty, 1e-9, 21)
    assert duty_cycle_pct(t, v, VDD / 2) == pytest.approx(100 * duty, abs=1e-6)
    np.testing.assert_allclose(duty_cycles(t, v, VDD / 2), 100 * duty, atol=1e-6)


def test_duty_of_offset_sine():
    # sin above 1/2 for a third of the period
    t = np.arange(0, 40e-9, 1e-12)
    v = sine(t, 550e6, amplitude=0.5, offset=0.9)
    assert duty_cycle_pct(t, v, 0.9 + 0.25) == pytest.approx(100 / 3, abs=1e-3)
    assert duty_cycle_pct(t, v, 0.9 - 0.25) == pytest.approx(200 / 3, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_duty_per_cycle_in_time_order(order):
    widths = [0.3, 0.5, 0.7, 0.45][::order]
    period = 2e-9
    t = np.arange(0, 9.5e-9, 5e-12)
    corners, values = [], []
    for k, width in enumerate(widths + [0.5]):
        rise = 1e-9 + k * period
        corners += [rise - 50e-12, rise + 50e-12, rise + width * period - 50e-12,
                    rise + width * period + 50e-12]
        values += [0, VDD, VDD, 0]
    v = np.interp(t, corners, values)
    np.testing.assert_allclose(duty_cycles(t, v, VDD / 2), 100 * np.array(widths), atol=1e-6)
    assert duty_cycle_pct(t, v, VDD / 2) == pytest.approx(100 * np.mean(widths), abs=1e-6)


def cycles_of_widths(t, widths, period=2e-9, first=1e-9):
    """One pulse a period with the given high shares, then one at 50 %."""
    corners, values = [], []
    for k, width in enumerate(list(widths) + [0.5]):
        rise = first + k * period
        corners += [rise - 50e-12, rise + 50e-12, rise + width * period - 50e-12,
                    rise + width * period + 50e-12]
        values += [0, VDD, VDD, 0]
    return np.interp(t, corners, values)


@pytest.mark.parametrize("widths, worst", [
    ([0.46, 0.5, 0.57, 0.52], 57),
    ([0.52, 0.57, 0.5, 0.46], 57),
    ([0.44, 0.5, 0.53, 0.52], 44),
    ([0.52, 0.53, 0.5, 0.44], 44),
])
def test_worst_duty_is_cycle_farthest_from_half(widths, worst):
    # the mean of each set lies within 1.5 % of 50 %, so a mean would pass
    t = np.arange(0, 9.5e-9, 5e-12)
    v = cycles_of_widths(t, widths)
    assert worst_duty_pct(t, v, VDD / 2) == pytest.approx(worst, abs=1e-6)


def test_worst_duty_keeps_to_start():
    # the 30 % cycle before t_start is left out
    t = np.arange(0, 9.5e-9, 5e-12)
    v = cycles_of_widths(t, [0.3, 0.48, 0.53, 0.5])
    assert worst_duty_pct(t, v, VDD / 2, t_start=2.5e-9) == pytest.approx(53, abs=1e-6)


def test_worst_duty_of_stalled_ring_fails():
    t = np.arange(0, 50e-9, 10e-12)
    with pytest.raises(NotOscillatingError):
        worst_duty_pct(t, np.full_like(t, VDD), VDD / 2)


def test_duty_of_stalled_ring_fails():
    t = np.arange(0, 50e-9, 10e-12)
    with pytest.raises(NotOscillatingError):
        duty_cycle_pct(t, np.zeros_like(t), VDD / 2)


# SWING

def cycle_wave(t, first_rise, period, extremes, lead_low, tail_high, level=VDD / 2):
    """Sine-shaped cycles, each with its own (maximum, minimum).

    A quarter cycle before the first rise climbs from lead_low, and a quarter
    cycle after the last climbs to tail_high. Neither is a whole cycle.
    """
    tau = t - first_rise
    cycle = np.floor(tau / period).astype(int)
    s = np.sin(2 * np.pi * tau / period)
    v = np.empty_like(t)
    for index in range(len(t)):
        k = cycle[index]
        if k < 0:
            v[index] = level + (level - lead_low) * s[index]
        elif k >= len(extremes):
            v[index] = level + (tail_high - level) * s[index]
        else:
            high, low = extremes[k]
            v[index] = level + ((high - level) if s[index] >= 0 else (level - low)) * s[index]
    return v


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_swing_takes_worst_maximum_and_minimum(order):
    cycles = [(1.80, 0.05), (1.75, 0.00), (1.78, 0.10)]
    extremes = [cycles[k] for k in order]
    period = 2e-9
    t = np.arange(-period / 4, 3 * period + period / 4 + 1e-15, period / 400) + 1e-9
    v = cycle_wave(t, 1e-9, period, extremes, lead_low=0.3, tail_high=1.2)
    assert swing_pct(t, v, VDD) == pytest.approx((1.75 - 0.10) / VDD * 100, abs=1e-6)


def test_swing_of_full_sine():
    t = np.arange(0, 40e-9, 1e-12)
    v = sine(t, 550e6, amplitude=0.8, offset=0.9)
    assert swing_pct(t, v, VDD) == pytest.approx(1.6 / VDD * 100, abs=1e-3)


def test_swing_of_stalled_ring_fails():
    t = np.arange(0, 50e-9, 10e-12)
    with pytest.raises(NotOscillatingError):
        swing_pct(t, np.full_like(t, 1.7), VDD)


# SETTLE TIME

T_ENABLE = 37e-9


def enable_time(t):
    enable = np.interp(t, [0, T_ENABLE - 0.1e-9, T_ENABLE + 0.1e-9, 1], [0, 0, VDD, VDD])
    return crossings(t, enable, VDD / 2, "rise")[0]


def test_settle_of_geometric_chirp():
    # periods P (1 + a r^k) from 3 ns after enable
    a, r, tolerance = 0.5, 0.8, 0.01
    delay = 3e-9
    count = np.arange(150)
    edges = T_ENABLE + delay + np.concatenate(
        [[0], np.cumsum(PERIOD_550 * (1 + a * r**count))])
    t = np.arange(0, edges[-1] + 0.3 * PERIOD_550, 1e-12)
    v = phase_wave(t, edges)

    t_enable = enable_time(t)
    assert t_enable == pytest.approx(T_ENABLE, abs=1e-15)

    # the last period off by more than 1 % is k = floor(ln(tol/a) / ln r) = 17
    last = math.floor(math.log(tolerance / a) / math.log(r))
    assert last == 17
    expected = delay + (last + 1) * PERIOD_550 + a * PERIOD_550 * (1 - r**(last + 1)) / (1 - r)
    assert expected == pytest.approx(40.19e-9, abs=0.01e-9)

    measured = settle_time(t, v, 0.0, t_enable, final_window=100e-9, tolerance=tolerance)
    assert measured == pytest.approx(expected, abs=2e-12)


def test_settle_of_ring_steady_from_start():
    delay = 2.5e-9
    edges = T_ENABLE + delay + np.arange(130) * PERIOD_550
    t = np.arange(0, edges[-1] + 0.5 * PERIOD_550, 1e-12)
    v = phase_wave(t, edges)
    measured = settle_time(t, v, 0.0, enable_time(t))
    assert measured == pytest.approx(delay + PERIOD_550, abs=2e-12)

    # a glitch before enable is no edge of the ring
    v += np.interp(t, [10e-9, 10.5e-9, 11e-9], [0, 1.5, 0])
    assert len(crossings(t, v, 0.0, "rise")) == len(edges) + 1
    measured = settle_time(t, v, 0.0, enable_time(t))
    assert measured == pytest.approx(delay + PERIOD_550, abs=2e-12)


def test_settle_catches_a_late_slow_period():
    edges = list(T_ENABLE + 2e-9 + np.arange(40) * PERIOD_550)
    edges += list(edges[-1] + 1.05 * PERIOD_550 + np.arange(90) * PERIOD_550)
    edges = np.array(edges)
    t = np.arange(0, edges[-1] + 0.5 * PERIOD_550, 1e-12)
    v = phase_wave(t, edges)
    measured = settle_time(t, v, 0.0, T_ENABLE)
    assert measured == pytest.approx(edges[40] - T_ENABLE, abs=2e-12)


def test_settle_with_short_record_fails():
    edges = T_ENABLE + 2e-9 + np.arange(40) * PERIOD_550
    t = np.arange(0, edges[-1] + 0.5 * PERIOD_550, 1e-12)
    with pytest.raises(ValueError, match="shorter than the final window"):
        settle_time(t, phase_wave(t, edges), 0.0, T_ENABLE)
    with pytest.raises(NotOscillatingError, match="final window"):
        settle_time(t, phase_wave(t, edges), 0.0, T_ENABLE, final_window=1.5 * PERIOD_550)


def test_settle_of_stalled_ring_fails():
    t = np.arange(0, 200e-9, 10e-12)
    with pytest.raises(NotOscillatingError):
        settle_time(t, np.full_like(t, -1.0), 0.0, T_ENABLE)


def test_settle_of_ring_that_stops_fails():
    edges = T_ENABLE + 2e-9 + np.arange(40) * PERIOD_550
    t = np.arange(0, 250e-9, 1e-12)
    v = np.where(t < edges[-1], phase_wave(t, edges), -1.0)
    with pytest.raises(NotOscillatingError):
        settle_time(t, v, 0.0, T_ENABLE)



# SLEW RATE

def test_slew_of_ramp_then_settle():
    # 0 V until 10 ns, a 40 mV/ns ramp to 0.8 V at 30 ns, then flat
    t = np.linspace(0, 100e-9, 10001)
    v = np.interp(t, [0, 10e-9, 30e-9, 100e-9], [0, 0, 0.8, 0.8])
    assert slew_rate(t, v, 5e-9, 0.8) == pytest.approx(40e6, rel=1e-6)


def test_slew_reads_the_step_after_start_only():
    # a fast edge before the start must not count, nor a slow tail after 80 %
    t = np.linspace(0, 100e-9, 10001)
    v = np.interp(t, [0, 2e-9, 3e-9, 10e-9, 20e-9, 50e-9, 100e-9],
                  [0, 0.8, 0, 0, 0.6, 0.8, 0.8])
    # 20 % (0.16 V) at 12.67 ns, 80 % (0.64 V) at 26 ns
    expected = 0.48 / (26e-9 - 10e-9 - 0.16 / 0.06e9)
    assert slew_rate(t, v, 5e-9, 0.8) == pytest.approx(expected, rel=1e-6)


def test_slew_of_falling_step_is_negative():
    t = np.linspace(0, 100e-9, 10001)
    v = np.interp(t, [0, 10e-9, 30e-9, 100e-9], [1.8, 1.8, 1.0, 1.0])
    assert slew_rate(t, v, 5e-9, 1.0) == pytest.approx(-40e6, rel=1e-6)


def test_slew_that_never_arrives_fails():
    t = np.linspace(0, 100e-9, 1001)
    v = np.interp(t, [0, 10e-9, 100e-9], [0, 0, 0.3])
    with pytest.raises(ValueError, match="never reaches 80%"):
        slew_rate(t, v, 5e-9, 0.8)
    with pytest.raises(ValueError, match="no step"):
        slew_rate(t, np.zeros_like(t), 5e-9, 0.0)


# RING START

def growing_ring(t, t_grow, period=PERIOD_550, amplitude=0.4, tau=5e-9):
    """A differential that grows from 1 uV at t_grow and saturates at amplitude."""
    envelope = amplitude / (1 + (amplitude / 1e-6 - 1)
                            * np.exp(-np.maximum(t - t_grow, 0) / tau))
    return envelope * np.sin(2 * np.pi * (t - t_grow) / period)


@pytest.mark.parametrize("t_grow", [20e-9, 60e-9])
def test_ring_start_of_growing_ring(t_grow):
    t = np.arange(0, 300e-9, 2e-12)
    measured = ring_start(t, growing_ring(t, t_grow), T_ENABLE - 30e-9)
    # cycles start at t_grow + k P, peak a quarter period later and dip three
    # quarters later; the first whose envelope there sums to 0.72 V is full
    def envelope(x):
        return 0.4 / (1 + (0.4 / 1e-6 - 1) * np.exp(-(x - t_grow) / 5e-9))
    starts = t_grow + PERIOD_550 * np.arange(200)
    full = envelope(starts + PERIOD_550 / 4) + envelope(starts + 3 * PERIOD_550 / 4)
    expected = starts[np.argmax(full >= 0.9 * 0.8)] - (T_ENABLE - 30e-9)
    assert expected > t_grow + 60e-9 - T_ENABLE
    assert measured == pytest.approx(expected, abs=5e-12)


def test_ring_start_counts_from_enable():
    t = np.arange(0, 300e-9, 2e-12)
    v = growing_ring(t, 20e-9)
    assert ring_start(t, v, 0.0) - ring_start(t, v, 10e-9) == pytest.approx(10e-9, abs=1e-15)


def test_ring_start_of_stalled_ring_fails():
    t = np.arange(0, 300e-9, 10e-12)
    with pytest.raises(NotOscillatingError):
        ring_start(t, np.full_like(t, -0.3), 0.0)
    short = growing_ring(t, 20e-9)
    with pytest.raises(NotOscillatingError, match="final window"):
        ring_start(t[t < 100e-9], short[t < 100e-9], 0.0, final_window=1.5 * PERIOD_550)


# PHASE OFFSET

def running_ring(t, delay=0.0, period=PERIOD_550):
    return 0.4 * np.sin(2 * np.pi * (t - delay) / period)


@pytest.mark.parametrize("delay", [0.3e-9, -0.3e-9])
def test_phase_offset_of_delayed_ring(delay):
    # each run on its own time axis
    t_first = np.arange(0, 100e-9, 7e-12)
    t_second = np.arange(0, 100e-9, 5e-12)
    offset = phase_offset(t_first, running_ring(t_first), t_second,
                          running_ring(t_second, delay), 50e-9, PERIOD_550)
    assert offset == pytest.approx(delay, abs=2e-12)


def test_phase_offset_folds_into_half_a_period():
    t = np.arange(0, 100e-9, 5e-12)
    # a lag of one period less 0.1 ns is a lead of 0.1 ns
    offset = phase_offset(t, running_ring(t), t, running_ring(t, PERIOD_550 - 0.1e-9),
                          50e-9, PERIOD_550)
    assert offset == pytest.approx(-0.1e-9, abs=2e-12)
    inverted = phase_offset(t, running_ring(t), t, -running_ring(t), 50e-9, PERIOD_550)
    assert abs(inverted) == pytest.approx(PERIOD_550 / 2, abs=2e-12)


def test_phase_offset_of_stalled_or_garbled_ring_fails():
    t = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(NotOscillatingError):
        phase_offset(t, running_ring(t), t, np.full_like(t, 0.3), 50e-9, PERIOD_550)
    with pytest.raises(NotOscillatingError):
        phase_offset(t, running_ring(t), t, running_ring(t), 200e-9, PERIOD_550)
    garbled = running_ring(t)
    garbled[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        phase_offset(t, running_ring(t), t, garbled, 50e-9, PERIOD_550)
    with pytest.raises(ValueError):
        phase_offset(t, running_ring(t), t, running_ring(t), 50e-9, 0.0)


# PULSES

def toggles(t, times, edge=20e-12, low=0.0, high=VDD):
    """A wave that starts low and switches level at each of times."""
    corners, values = [t[0]], [low]
    level = low
    for at in times:
        corners += [at - edge / 2, at + edge / 2]
        values += [level, high if level == low else low]
        level = values[-1]
    corners.append(t[-1])
    values.append(level)
    return np.interp(t, corners, values)


def square_edges(first, period, count):
    """Rise and fall times of a 50 % clock, in time order."""
    return first + period / 2 * np.arange(2 * count)


def test_pulse_widths_of_clock_after_start():
    t = np.arange(0, 30e-9, 5e-12)
    v = toggles(t, square_edges(1e-9, 2e-9, 12))
    # edges every 1 ns from 1 to 24 ns, of which 4 to 24 ns bound whole pulses
    widths = pulse_widths(t, v, VDD / 2, 4e-9)
    np.testing.assert_allclose(widths, 1e-9, atol=1e-13)
    assert len(widths) == 20


def test_pulse_widths_start_outside_record_fails():
    t = np.arange(0, 30e-9, 5e-12)
    with pytest.raises(ValueError, match="outside"):
        pulse_widths(t, toggles(t, square_edges(1e-9, 2e-9, 12)), VDD / 2, 40e-9)


@pytest.mark.parametrize("short", [0, 1])
def test_runt_count_of_high_or_low_runt(short):
    # the pulse that starts at 12 ns (low) or 13 ns (high), cut to 0.3 ns
    times = square_edges(1e-9, 2e-9, 12)
    at = np.flatnonzero(np.isclose(times, 12e-9 + short * 1e-9))[0]
    times[at + 1] = times[at] + 0.3e-9
    t = np.arange(0, 30e-9, 5e-12)
    v = toggles(t, times)
    assert runt_count(t, v, VDD / 2, 2e-9, 0.4e-9) == 1
    assert runt_count(t, v, VDD / 2, 2e-9, 0.25e-9) == 0
    assert runt_count(t, v, VDD / 2, 15e-9, 0.4e-9) == 0


def test_runt_count_rejects_bad_width():
    t = np.arange(0, 30e-9, 5e-12)
    v = toggles(t, square_edges(1e-9, 2e-9, 12))
    with pytest.raises(ValueError):
        runt_count(t, v, VDD / 2, 2e-9, 0.0)
    with pytest.raises(ValueError):
        runt_count(t, v, VDD / 2, 2e-9, 1e-9, max_gap=0.5e-9)


# SHORTEST PERIOD

@pytest.mark.parametrize("cut, direction", [(0, "rise"), (1, "fall")])
def test_shortest_period_on_either_edge(cut, direction):
    # a 2 ns clock whose pulse from 20 ns (low) or 21 ns (high) ends 0.7 ns
    # early, which shortens one period between edges of the other direction
    times = square_edges(1e-9, 2e-9, 20)
    at = np.flatnonzero(np.isclose(times, 20e-9 + cut * 1e-9))[0]
    times[at + 1] -= 0.7e-9
    t = np.arange(0, 42e-9, 5e-12)
    v = toggles(t, times)
    assert shortest_period(t, v, VDD / 2, 10e-9) == pytest.approx(1.3e-9, abs=1e-13)
    edges = crossings(t, v, VDD / 2, direction)
    assert np.diff(edges).min() == pytest.approx(1.3e-9, abs=1e-13)


def test_shortest_period_of_regular_clock():
    t = np.arange(0, 42e-9, 5e-12)
    fast = toggles(t, square_edges(1e-9, 1e-9, 40))
    slow = toggles(t, square_edges(1e-9, 2e-9, 20))
    assert shortest_period(t, fast, VDD / 2, 5e-9) == pytest.approx(1e-9, abs=1e-13)
    assert shortest_period(t, slow, VDD / 2, 5e-9) == pytest.approx(2e-9, abs=1e-13)


def test_shortest_period_keeps_to_periods_ending_after_start():
    times = square_edges(1e-9, 2e-9, 20)
    # a 1.3 ns period from the rise at 13 ns, ending at 14.3 ns
    times[times > 13.5e-9] -= 0.7e-9
    t = np.arange(0, 42e-9, 5e-12)
    v = toggles(t, times)
    assert shortest_period(t, v, VDD / 2, 14e-9) == pytest.approx(1.3e-9, abs=1e-13)
    assert shortest_period(t, v, VDD / 2, 14.5e-9) == pytest.approx(2e-9, abs=1e-13)


def test_shortest_period_of_stalled_or_garbled_clock_fails():
    t = np.arange(0, 42e-9, 5e-12)
    v = toggles(t, square_edges(1e-9, 2e-9, 5))
    with pytest.raises(NotOscillatingError):
        shortest_period(t, v, VDD / 2, 10e-9)
    with pytest.raises(NotOscillatingError):
        shortest_period(t, np.full_like(t, VDD), VDD / 2, 0.0)
    garbled = toggles(t, square_edges(1e-9, 2e-9, 20))
    garbled[500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        shortest_period(t, garbled, VDD / 2, 10e-9)


# BAND CROSSING

def test_band_crossing_interpolates():
    vctrl = [0.3, 0.5, 0.7, 0.9, 1.1]
    freq = [300e6, 380e6, 480e6, 600e6, 740e6]
    assert band_crossing(vctrl, freq, 400e6) == pytest.approx(0.54, abs=1e-12)
    assert band_crossing(vctrl, freq, 700e6) == pytest.approx(0.9 + 0.2 * 100 / 140, abs=1e-12)
    assert band_crossing(vctrl, freq, 480e6) == pytest.approx(0.7, abs=1e-12)
    assert band_crossing(vctrl[::-1], freq[::-1], 400e6) == pytest.approx(0.54, abs=1e-12)


def test_band_crossing_skips_stalled_points():
    vctrl = [0.1, 0.2, 0.3, 0.5]
    assert band_crossing(vctrl, [None, float("nan"), 300e6, 500e6], 400e6) == pytest.approx(0.4)
    with pytest.raises(ValueError, match="brackets"):
        band_crossing(vctrl, [200e6, 300e6, None, 500e6], 400e6)


def test_band_crossing_takes_first_from_low_vctrl():
    vctrl = [0.4, 0.6, 0.8, 1.0]
    assert band_crossing(vctrl, [350e6, 450e6, 380e6, 500e6], 400e6) == pytest.approx(0.5)
    assert band_crossing(vctrl, [450e6, 350e6, 420e6, 500e6], 400e6) == pytest.approx(0.5)


def test_band_crossing_without_bracket_fails():
    with pytest.raises(ValueError):
        band_crossing([0.3, 0.6, 0.9], [420e6, 500e6, 650e6], 700e6)
    with pytest.raises(ValueError):
        band_crossing([0.3, 0.6, 0.9], [None, None, None], 400e6)
    with pytest.raises(ValueError):
        band_crossing([0.3, 0.3, 0.9], [300e6, 350e6, 650e6], 400e6)


# LINE FIT

def quadratic_band(sign):
    # f = 550 + 75 u + 5 u^2 MHz at u = -2..2, vctrl = 0.75 + 0.15 u
    u = np.arange(-2, 3)
    return 0.75 + 0.15 * u, 1e6 * (550 + sign * 75 * u + 5 * u**2)


@pytest.mark.parametrize("sign", [1, -1])
def test_line_fit_of_quadratic_bend(sign):
    # The line through u^2 on u = -2..2 is the constant 2, so the residuals
    # are 5 (u^2 - 2) MHz = 10, -5, -10, -5, 10. The worst share of reading
    # is 10 / 420 at the low-frequency band edge (first or last point).
    vctrl, freq = quadratic_band(sign)
    slope, intercept, error = line_fit(vctrl, freq)
    assert slope == pytest.approx(sign * 500e6, rel=1e-12)
    assert intercept == pytest.approx(560e6 - sign * 500e6 * 0.75, rel=1e-12)
    assert error == pytest.approx(100 * 10 / 420, rel=1e-9)
    assert line_fit_error_pct(vctrl, freq) == error


def test_line_fit_of_straight_line():
    vctrl = np.array([0.3, 0.5, 0.8, 1.2])
    slope, intercept, error = line_fit(vctrl, 200e6 + 450e6 * vctrl)
    assert (slope, intercept) == (pytest.approx(450e6), pytest.approx(200e6))
    assert error == pytest.approx(0, abs=1e-9)


def test_line_fit_rejects_bad_points():
    with pytest.raises(ValueError):
        line_fit([0.3, 0.6], [400e6, 600e6])
    with pytest.raises(ValueError):
        line_fit([0.3, 0.6, 0.9], [400e6, float("nan"), 600e6])
    with pytest.raises(ValueError):
        line_fit_error_pct([0.3, 0.6, 0.9], [400e6, None, 600e6])


# PHASE MARGIN

FREQ = np.logspace(2, 10, 8 * 40 + 1)


# TONES

def tones(t, amplitudes, freqs, phases):
    return sum(a * np.cos(2 * np.pi * f * t + p) for a, f, p in zip(amplitudes, freqs, phases))


@pytest.mark.parametrize("order", [1, -1])
def test_tone_phasors_of_known_tones(order):
    # a slow ramp and an offset beside the tones, which start out of phase with the window
    freqs = [5e6, 10e6, 25e6][::order]
    amplitudes = [0.3, 0.02, 0.1][::order]
    phases = [0.7, -2.0, 3.0][::order]
    t = np.linspace(0, 300e-9, 30001)
    v = 0.9 + 2e6 * t + tones(t, amplitudes, freqs, phases)
    result = tone_phasors(t, v, freqs, 100e-9, 300e-9)
    np.testing.assert_allclose(result, np.array(amplitudes) * np.exp(1j * np.array(phases)),
                               atol=1e-5)


def test_tone_phasors_reads_no_absent_tone():
    t = np.linspace(0, 300e-9, 30001)
    v = tones(t, [0.3], [5e6], [0.0])
    result = tone_phasors(t, v, [5e6, 15e6], 100e-9, 300e-9)
    assert abs(result[0]) == pytest.approx(0.3, abs=1e-6)
    assert abs(result[1]) < 1e-6


@pytest.mark.parametrize("freqs, start, stop", [
    ([7e6], 100e-9, 300e-9),
    ([5e6, 5e6], 100e-9, 300e-9),
    ([5e6], -10e-9, 190e-9),
    ([5e6], 150e-9, 350e-9),
    ([], 100e-9, 300e-9),
])
def test_tone_phasors_rejects_bad_window(freqs, start, stop):
    t = np.linspace(0, 300e-9, 3001)
    with pytest.raises(ValueError):
        tone_phasors(t, np.sin(2 * np.pi * 5e6 * t), freqs, start, stop)


def test_tone_phasors_of_garbled_record_fails():
    t = np.linspace(0, 300e-9, 3001)
    v = np.sin(2 * np.pi * 5e6 * t)
    v[10] = np.inf
    with pytest.raises(ValueError):
        tone_phasors(t, v, [5e6], 100e-9, 300e-9)


def test_phase_margin_of_integrator():
    unity = 10e6
    pm, ugb = phase_margin(FREQ, unity / (1j * FREQ))
    assert pm == pytest.approx(90, abs=1e-9)
    assert ugb == pytest.approx(unity, rel=1e-9)


def test_phase_margin_of_one_pole():
    gain, pole = 100, 1e5
    pm, ugb = phase_margin(FREQ, gain / (1 + 1j * FREQ / pole))
    assert pm == pytest.approx(180 - math.degrees(math.atan(math.sqrt(gain**2 - 1))), abs=0.5)
    assert ugb == pytest.approx(pole * math.sqrt(gain**2 - 1), rel=0.01)


def test_phase_margin_of_two_poles():
    gain, pole1, pole2 = 1000, 1e4, 15e6
    # (1 + x/p1^2)(1 + x/p2^2) = A^2 with x = f^2
    a, b, c = 1 / (pole1 * pole2)**2, 1 / pole1**2 + 1 / pole2**2, 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    assert 40 < expected < 80

    pm, ugb = phase_margin(FREQ, gain / ((1 + 1j * FREQ / pole1) * (1 + 1j * FREQ / pole2)))
    assert pm == pytest.approx(expected, abs=0.5)
    assert ugb == pytest.approx(unity, rel=0.01)


def test_phase_margin_of_wrong_sign_reads_unstable():
    gain, pole = 100, 1e5
    pm, _ = phase_margin(FREQ, -gain / (1 + 1j * FREQ / pole))
    assert pm == pytest.approx(-90, abs=1)


@pytest.mark.parametrize("margins", [(50, 70), (70, 50)])
def test_phase_margin_takes_least_of_two_crossings(margins):
    # |T| peaks at 20 dB at 1 MHz and falls 40 dB/decade either side, so it
    # crosses 0 dB at 10^5.5 and 10^6.5 Hz. The phase is linear in log f.
    decade = np.linspace(3, 9, 601)
    freq = 10**decade
    magnitude_db = 20 - 40 * np.abs(decade - 6)
    first, second = margins
    phase_deg = (first - 180) + (second - first) * (decade - 5.5)
    pm, ugb = phase_margin(freq, 10**(magnitude_db / 20) * np.exp(1j * np.radians(phase_deg)))
    assert pm == pytest.approx(50, abs=1e-6)
    assert ugb == pytest.approx(10**5.5 if first == 50 else 10**6.5, rel=1e-6)


def test_phase_margin_without_crossing_fails():
    with pytest.raises(ValueError, match="never crosses"):
        phase_margin(FREQ, 0.5 / (1 + 1j * FREQ / 1e5))
    with pytest.raises(ValueError):
        phase_margin(FREQ[:3], [1, np.nan, 0.5])


# RING WAVEFORM

def ring_sine(freq=700e6, amplitude=0.09, offset=1.69, stop=20e-9, step=2e-12, shape=0.0):
    t = np.arange(0, stop, step)
    x = 2 * np.pi * freq * t
    return t, offset + amplitude * (np.sin(x) + shape * np.sin(3 * x))


def test_crossing_slope_of_a_sine():
    # slope at the zero crossings of A sin(w t) is w A, rising and falling alike
    t, v = ring_sine(offset=0.0)
    assert crossing_slope(t, v, 0.0) == pytest.approx(2 * np.pi * 700e6 * 0.09, rel=1e-3)
    assert crossing_slope(t, -v, 0.0) == pytest.approx(2 * np.pi * 700e6 * 0.09, rel=1e-3)


def test_crossing_slope_after_start_only():
    # a sine that doubles its amplitude at 10 ns reads the second half alone
    t, v = ring_sine(offset=0.0)
    v = np.where(t >= 10e-9, 2 * v, v)
    assert crossing_slope(t, v, 0.0, t_start=10.1e-9) == pytest.approx(
        2 * 2 * np.pi * 700e6 * 0.09, rel=1e-3)


def test_crossing_slope_of_a_flat_record_raises():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(NotOscillatingError):
        crossing_slope(t, np.full_like(t, 1.7), 0.0)


def test_cycle_amplitude_and_mean_of_a_sine():
    t, v = ring_sine()
    amplitude, mean = cycle_amplitude(t, v, 1.69)
    assert amplitude == pytest.approx(0.09, rel=1e-3)
    assert mean == pytest.approx(1.69, abs=1e-4)


def test_cycle_amplitude_of_a_distorted_wave_is_half_its_peak_to_peak():
    t, v = ring_sine(shape=0.2)
    peak = (v.max() - v.min()) / 2
    assert cycle_amplitude(t, v, 1.69)[0] == pytest.approx(peak, rel=1e-3)


def test_cycle_amplitude_rejects_garbled_input():
    t, v = ring_sine()
    with pytest.raises(ValueError):
        cycle_amplitude(t, v[:-1], 1.69)
    with pytest.raises(NotOscillatingError):
        cycle_amplitude(t, np.full_like(t, 1.69), 1.0)


def test_period_spread_of_alternating_periods():
    # periods of 1.4 and 1.5 ns in turn: sample deviation 0.05 ns * sqrt(n / (n - 1))
    rises = np.cumsum([0.1e-9] + [1.4e-9, 1.5e-9] * 20)
    t = np.sort(np.concatenate([rises - 1e-12, rises + 1e-12]))
    v = np.where(np.isin(t, rises + 1e-12), 1.0, 0.0)
    spread, count = period_spread(t, v, 0.5)
    assert count == 40
    assert spread == pytest.approx(0.05e-9 * math.sqrt(40 / 39), rel=1e-6)


def test_period_spread_needs_two_periods():
    t = np.array([0.0, 1e-9, 1.001e-9, 2e-9, 2.001e-9, 2.5e-9])
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    with pytest.raises(NotOscillatingError):
        period_spread(t, v, 0.5)
