import math
import re

import numpy as np
import pytest

from leewayring import measure, post

VDD = 1.8
EDGE = 20e-12
PERIOD_550 = 1 / 550e6


# WRDATA FILES

def write_wrdata(path, scale_name, scale, vectors):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    header, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values.astype(float))
    np.savetxt(path, np.column_stack(columns), fmt="%.12e",
               header=" ".join(header), comments="")
    return path


def write_transient(path, stop, signals, samples=151):
    """Sample piecewise-linear signals on a grid and at all their corners."""
    grid = np.linspace(0, stop, samples)
    times = np.concatenate([grid] + [corners[0] for corners in signals.values()])
    times = np.unique(times[(times >= 0) & (times <= stop)])
    vectors = {name: np.interp(times, *corners) for name, corners in signals.items()}
    return write_wrdata(path, "time", times, vectors)


def pwl(*points):
    times, values = zip(*points)
    return np.array(times, dtype=float), np.array(values, dtype=float)


def constant(value):
    return np.array([0.0]), np.array([float(value)])


def regular(first, period, stop):
    return first + period * np.arange(int((stop - first) / period) + 2)


def clock(rises, duty=0.5, low=0.0, high=VDD):
    """Trapezoid clock crossing mid-level exactly at rises and duty periods later."""
    rises = np.asarray(rises, dtype=float)
    period = np.diff(rises, append=2 * rises[-1] - rises[-2])
    falls = rises + duty * period
    half = EDGE / 2
    times = np.column_stack([rises - half, rises + half, falls - half, falls + half])
    return times.ravel(), np.tile([low, high, high, low], len(rises))


def settled_clock(freq, stop, settle=post.SETTLED, duty=0.5, low=0.0, high=VDD):
    """A clock at 0.8 freq and 50 % duty until settle, then at freq and duty."""
    early = regular(2e-9, 1 / (0.8 * freq), settle)
    early = early[early < settle - 1e-9]
    late = regular(settle + 0.2e-9, 1 / freq, stop)
    duties = np.concatenate([np.full(len(early), 0.5), np.full(len(late), duty)])
    return clock(np.concatenate([early, late]), duties, low, high)


def join(*signals):
    return tuple(np.concatenate(parts) for parts in zip(*signals))


def parse(out):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}


def figures(capsys):
    return parse(capsys.readouterr().out)


# CLOCK

EN_ONCE = pwl((0, 0), (2e-9, 0), (2.1e-9, VDD))
FINAL_STOP = 2.05e-9 + post.FINAL_RECORD


def with_odd_cycle(signal, at, duty, period=PERIOD_550):
    """Move the falling edge of the cycle that rises at ``at`` to the given duty."""
    times, values = signal
    times = times.copy()
    rise = np.flatnonzero(np.isclose(times, at - EDGE / 2, rtol=0, atol=1e-15))[0]
    times[rise + 2:rise + 4] = at + duty * period + np.array([-EDGE / 2, EDGE / 2])
    return times, values


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_clock_reads_final_window(tmp_path, capsys, duty):
    # 0.1 to 1.7 V is 88.9 % of the supply
    write_transient(tmp_path / "clock.txt", FINAL_STOP, {
        "v(clk)": settled_clock(550e6, FINAL_STOP, settle=150e-9, duty=duty,
                                low=0.1, high=1.7),
        "v(en)": EN_ONCE,
    }, samples=2001)
    post.clock(tmp_path, VDD)
    result = figures(capsys)
    assert result["f_mhz"] == pytest.approx(550, abs=0.5)
    assert result["duty_pct"] == pytest.approx(100 * duty, abs=0.2)
    assert result["swing_pct"] == pytest.approx(100 * 1.6 / 1.8, abs=0.1)
    assert result["runt_count"] == 0


@pytest.mark.parametrize("odd", [0.42, 0.58])
def test_clock_duty_is_worst_cycle(tmp_path, capsys, odd):
    rises = regular(150.2e-9, PERIOD_550, FINAL_STOP)
    late = rises[np.argmin(np.abs(rises - 380e-9))]
    signal = with_odd_cycle(clock(rises), late, odd)
    write_transient(tmp_path / "clock.txt", FINAL_STOP,
                    {"v(clk)": signal, "v(en)": EN_ONCE}, samples=2001)
    post.clock(tmp_path, VDD)
    assert figures(capsys)["duty_pct"] == pytest.approx(100 * odd, abs=0.2)


def test_clock_counts_runt_after_enable(tmp_path, capsys):
    # a 2 ns pulse 8 ns after EN, then the ring from 100 ns
    runt = pwl((0, 0), (10e-9, 0), (10.01e-9, VDD), (12e-9, VDD), (12.01e-9, 0),
               (99e-9, 0))
    ring = clock(regular(100.2e-9, PERIOD_550, FINAL_STOP))
    write_transient(tmp_path / "clock.txt", FINAL_STOP,
                    {"v(clk)": join(runt, ring), "v(en)": EN_ONCE}, samples=2001)
    post.clock(tmp_path, VDD)
    assert figures(capsys)["runt_count"] == 1


def test_clock_short_record_raises(tmp_path):
    stop = 250e-9
    write_transient(tmp_path / "clock.txt", stop, {
        "v(clk)": clock(regular(5e-9, PERIOD_550, stop)),
        "v(en)": EN_ONCE,
    })
    with pytest.raises(ValueError, match="ns needed"):
        post.clock(tmp_path, VDD)


def test_clock_without_enable_raises(tmp_path):
    write_transient(tmp_path / "clock.txt", FINAL_STOP, {
        "v(clk)": clock(regular(5e-9, PERIOD_550, FINAL_STOP)),
        "v(en)": constant(VDD),
    })
    with pytest.raises(ValueError, match="EN rises 0 times"):
        post.clock(tmp_path, VDD)


def test_clock_stalled_prints_zero(tmp_path, capsys):
    write_transient(tmp_path / "clock.txt", FINAL_STOP, {
        "v(clk)": clock(regular(5e-9, PERIOD_550, 120e-9)),
        "v(en)": EN_ONCE,
    })
    post.clock(tmp_path, VDD)
    out = capsys.readouterr().out
    assert "stalled" in out
    assert re.findall(r"^(\w+) = (\S+)$", out, re.M) == [("f_mhz", "0")]


def test_clock_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.clock(tmp_path, VDD)


def test_clock_header_mismatch_raises(tmp_path):
    write_transient(tmp_path / "clock.txt", FINAL_STOP, {
        "v(en)": EN_ONCE,
        "v(clk)": clock(regular(5e-9, PERIOD_550, FINAL_STOP)),
    })
    with pytest.raises(ValueError, match="does not match"):
        post.clock(tmp_path, VDD)


# CLK700

def write_clk700(folder, freq, duty, vdd, current, stop=FINAL_STOP, clk=None):
    if clk is None:
        clk = settled_clock(freq, stop, duty=duty, high=vdd)
    return write_transient(folder / "clk700.txt", stop, {
        "v(clk)": clk,
        "v(en)": pwl((0, 0), (2e-9, 0), (2.1e-9, vdd)),
        "v(vctrl)": pwl((0, 0.9), (99e-9, 0.9), (99.5e-9, 0.8)),
        "i(vsup)": pwl((0, -5e-3), (99e-9, -5e-3), (99.5e-9, current)),
    }, samples=2001)


@pytest.mark.parametrize("duty, vdd, current, power", [
    (0.4, 1.8, -1e-3, 1.8),
    (0.6, 1.62, -2e-3, 3.24),
])
def test_clk700_figures(tmp_path, capsys, duty, vdd, current, power):
    write_clk700(tmp_path, 700e6, duty, vdd, current)
    post.clk700(tmp_path, vdd)
    result = figures(capsys)
    assert result["f_mhz"] == pytest.approx(700, abs=1)
    assert result["duty_pct"] == pytest.approx(100 * duty, abs=0.5)
    assert result["swing_pct"] == pytest.approx(100, abs=0.1)
    assert result["vctrl_v"] == pytest.approx(0.8, abs=1e-6)
    assert result["power_mw"] == pytest.approx(power, abs=0.01)


@pytest.mark.parametrize("odd", [0.43, 0.57])
def test_clk700_duty_is_worst_cycle_of_final_window(tmp_path, capsys, odd):
    # a 30 % cycle before the final window is left out
    period = 1 / 700e6
    rises = regular(150.2e-9, period, FINAL_STOP)
    early = rises[np.argmin(np.abs(rises - 200e-9))]
    late = rises[np.argmin(np.abs(rises - 350e-9))]
    signal = with_odd_cycle(clock(rises), early, 0.3, period)
    signal = with_odd_cycle(signal, late, odd, period)
    write_clk700(tmp_path, 700e6, 0.5, VDD, -1e-3, clk=signal)
    post.clk700(tmp_path, VDD)
    assert figures(capsys)["duty_pct"] == pytest.approx(100 * odd, abs=0.3)


def test_clk700_accepts_search_within_one_percent(tmp_path, capsys):
    write_clk700(tmp_path, 705e6, 0.5, VDD, -1e-3)
    post.clk700(tmp_path, VDD)
    assert figures(capsys)["f_mhz"] == pytest.approx(705, abs=1)


@pytest.mark.parametrize("freq", [690e6, 710e6])
def test_clk700_off_target_raises(tmp_path, freq):
    write_clk700(tmp_path, freq, 0.5, VDD, -1e-3)
    with pytest.raises(ValueError, match="not 700 MHz"):
        post.clk700(tmp_path, VDD)


def test_clk700_short_record_raises(tmp_path):
    write_clk700(tmp_path, 700e6, 0.5, VDD, -1e-3, stop=post.SETTLED + 50e-9)
    with pytest.raises(ValueError, match="ns needed"):
        post.clk700(tmp_path, VDD)


def test_clk700_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.clk700(tmp_path, VDD)


# DUTY LOOP

def write_duty_loop(folder, gain, stop=642e-9, en=EN_ONCE):
    """Tones of 8 mV on the forward side and -T times them on the return side."""
    t = np.union1d(np.linspace(0, stop, 8001), clock(regular(150.2e-9, 1 / 700e6, stop))[0])
    t = t[(t >= 0) & (t <= stop)]
    forward = np.zeros_like(t)
    returned = np.zeros_like(t)
    for k, tone in enumerate(post.DUTY_LOOP_TONES):
        phasor = 8e-3 * np.exp(1j * 0.3 * k)
        forward += np.real(phasor * np.exp(2j * np.pi * tone * t))
        returned += np.real(-gain(tone) * phasor * np.exp(2j * np.pi * tone * t))
    clk = np.interp(t, *clock(regular(150.2e-9, 1 / 700e6, stop)))
    return write_wrdata(folder / "duty_loop.txt", "time", t, {
        "v(clk)": clk,
        "v(en)": np.interp(t, *en),
        "v(ret)": 1.3 + returned,
        "v(fwd)": 1.3 + forward,
    })


def integrator_with_pole(pole, crossing=20e6):
    """T = K / (j f (1 + j f / pole)) with |T| = 1 at the crossing."""
    k = crossing * abs(1 + 1j * crossing / pole)
    return lambda f: k / (1j * f * (1 + 1j * f / pole))


@pytest.mark.parametrize("pole, margin", [(20e6, 45.0), (60e6, 71.57)])
def test_duty_loop_margin(tmp_path, capsys, pole, margin):
    write_duty_loop(tmp_path, integrator_with_pole(pole))
    post.duty_loop(tmp_path, VDD)
    result = figures(capsys)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result["ugb_mhz"] == pytest.approx(20, abs=0.5)
    assert result["f_mhz"] == pytest.approx(700, abs=1)


def test_duty_loop_of_wrong_sign_fails(tmp_path):
    loop = integrator_with_pole(60e6)
    write_duty_loop(tmp_path, lambda f: -loop(f))
    with pytest.raises(ValueError, match="wrong sign"):
        post.duty_loop(tmp_path, VDD)


def test_duty_loop_without_crossing_fails(tmp_path):
    loop = integrator_with_pole(60e6)
    write_duty_loop(tmp_path, lambda f: 0.01 * loop(f))
    with pytest.raises(ValueError, match="never crosses"):
        post.duty_loop(tmp_path, VDD)


def test_duty_loop_short_record_fails(tmp_path):
    write_duty_loop(tmp_path, integrator_with_pole(60e6), stop=500e-9)
    with pytest.raises(ValueError, match="before the ring has settled"):
        post.duty_loop(tmp_path, VDD)


def test_duty_loop_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.duty_loop(tmp_path, VDD)


# TUNE

def tuning_curve(vctrl, bump_at=0.62, bump_hz=11e6):
    """400 MHz at 0.42 V and 700 MHz at 0.82 V, with a triangular bump 0.02 V wide."""
    line = 400e6 + 750e6 * (vctrl - 0.42)
    return line + bump_hz * max(0.0, 1 - abs(vctrl - bump_at) / 0.02)


COARSE = [0.3 + 0.1 * index for index in range(10)]
SWEEP = [0.42 + 0.05 * index for index in range(9)]


def write_tune_point(path, vctrl, freq):
    stop = post.SETTLED + 50e-9
    signal = constant(0.0) if freq is None else settled_clock(freq, stop)
    write_transient(path, stop, {"v(clk)": signal, "v(vctrl)": constant(vctrl)})


def write_tune(folder, curve=tuning_curve, stalled=(0,), coarse=COARSE, sweep=SWEEP):
    # the coarse crossings at 0.42 and 0.82 V are where the deck starts and
    # ends its sweep, because the bump misses every coarse point
    for index, vctrl in enumerate(coarse):
        freq = None if index in stalled else curve(vctrl)
        write_tune_point(folder / f"coarse_{index}.txt", vctrl, freq)
    for index, vctrl in enumerate(sweep):
        write_tune_point(folder / f"sweep_{index}.txt", vctrl, curve(vctrl))


@pytest.mark.parametrize("bump_hz, lin_err", [
    # the middle bump leaves the slope, lifts the fit by bump/9 and leaves
    # 8/9 of it at the middle point, of 550 MHz + bump
    (11e6, 100 * (88 / 9) / 561),
    (-11e6, 100 * (88 / 9) / 539),
])
def test_tune_figures(tmp_path, capsys, bump_hz, lin_err):
    write_tune(tmp_path, lambda vctrl: tuning_curve(vctrl, bump_hz=bump_hz))
    post.tune(tmp_path, VDD)
    result = figures(capsys)
    assert result["vctrl_400_v"] == pytest.approx(0.42, abs=1e-4)
    assert result["vctrl_700_v"] == pytest.approx(0.82, abs=1e-4)
    assert result["lin_err_pct"] == pytest.approx(lin_err, abs=1e-3)
    assert result["kvco_mhz_per_v"] == pytest.approx(750, abs=0.1)
    assert result["sweep_low_mhz"] == pytest.approx(400, abs=0.01)
    assert result["sweep_high_mhz"] == pytest.approx(700, abs=0.01)


@pytest.mark.parametrize("bump_at", [SWEEP[1], SWEEP[7]])
def test_tune_worst_error_near_either_end(tmp_path, capsys, bump_at):
    write_tune(tmp_path, lambda vctrl: tuning_curve(vctrl, bump_at=bump_at))
    post.tune(tmp_path, VDD)
    result = figures(capsys)

    freq = np.array([tuning_curve(vctrl, bump_at=bump_at) for vctrl in SWEEP])
    slope, intercept = np.polyfit(SWEEP, freq, 1)
    error = np.abs(freq - (slope * np.array(SWEEP) + intercept)) / freq
    assert np.argmax(error) == SWEEP.index(bump_at)
    assert result["lin_err_pct"] == pytest.approx(100 * error.max(), abs=1e-3)
    assert result["kvco_mhz_per_v"] == pytest.approx(slope / 1e6, abs=0.1)


def test_tune_missing_coarse_point_raises(tmp_path):
    write_tune(tmp_path, coarse=COARSE[:9])
    with pytest.raises(ValueError, match="9 coarse points"):
        post.tune(tmp_path, VDD)


def test_tune_short_sweep_raises(tmp_path):
    write_tune(tmp_path, sweep=SWEEP[:8])
    with pytest.raises(ValueError, match="8 sweep points"):
        post.tune(tmp_path, VDD)


@pytest.mark.parametrize("index", [2, 3, 7])
def test_tune_stall_above_crossing_raises(tmp_path, index):
    # coarse points 0.5 and 0.6 V lie inside the band, 1.0 V above it
    write_tune(tmp_path, stalled=(0, index))
    with pytest.raises(ValueError, match="stalls"):
        post.tune(tmp_path, VDD)


def test_tune_header_mismatch_raises(tmp_path):
    write_tune(tmp_path)
    path = tmp_path / "sweep_4.txt"
    path.write_text(path.read_text().replace("v(vctrl)", "v(ctrl)", 1))
    with pytest.raises(ValueError, match="does not match"):
        post.tune(tmp_path, VDD)


# SUPPLY

@pytest.mark.parametrize("f171, f180, f189, shift", [
    (540, 550, 560, 100 * 20 / 550),
    (560, 550, 540, 100 * 20 / 550),
    (545, 560, 550, 100 * 15 / 560),
    (550, 540, 545, 100 * 10 / 540),
])
def test_supply_shift(tmp_path, capsys, f171, f180, f189, shift):
    for volts, freq in [(1.71, f171), (1.8, f180), (1.89, f189)]:
        stop = post.SETTLED + 50e-9
        write_transient(tmp_path / f"supply_{round(volts * 100)}.txt", stop,
                        {"v(clk)": settled_clock(freq * 1e6, stop, high=volts)})
    post.supply(tmp_path, VDD)
    result = figures(capsys)
    assert result["f_mhz_171"] == pytest.approx(f171, abs=0.1)
    assert result["f_mhz_180"] == pytest.approx(f180, abs=0.1)
    assert result["f_mhz_189"] == pytest.approx(f189, abs=0.1)
    assert result["shift_pct"] == pytest.approx(shift, abs=1e-3)


def test_supply_missing_file_raises(tmp_path):
    for name in ["supply_171.txt", "supply_180.txt"]:
        write_transient(tmp_path / name, post.SETTLED + 50e-9,
                        {"v(clk)": settled_clock(550e6, post.SETTLED + 50e-9)})
    with pytest.raises(FileNotFoundError):
        post.supply(tmp_path, VDD)


# VREF

def vref_record(path, f_nominal, f_up, f_down, up=0.02, down=-0.02, stop=480e-9):
    """CLK at one frequency a window and VREF on its steps, as benches/vref.sp writes them."""
    rises = np.concatenate([regular(2e-9, 1 / f_nominal, 165e-9),
                            regular(170e-9, 1 / f_up, 325e-9),
                            regular(330e-9, 1 / f_down, stop + 5e-9)])
    rises = rises[np.concatenate([[True], np.diff(rises) > 0.6e-9])]
    nominal = VDD - 0.4
    reference = pwl((0, nominal), (160e-9, nominal), (170e-9, nominal + up),
                    (320e-9, nominal + up), (330e-9, nominal + down), (stop, nominal + down))
    # VBP falls 2 mV and the ring's drop 1 mV on the high step
    bias = pwl((0, 0.56), (160e-9, 0.56), (170e-9, 0.558), (320e-9, 0.558), (330e-9, 0.562),
               (stop, 0.562))
    node = pwl((0, 1.70), (160e-9, 1.70), (170e-9, 1.701), (320e-9, 1.701), (330e-9, 1.699),
               (stop, 1.699))
    write_transient(path, stop, {"v(clk)": clock(rises), "v(vref)": reference,
                                 "v(vdd)": constant(VDD), "v(xvco.vbp)": bias,
                                 "v(xvco.s1p)": node, "v(xvco.s1n)": node}, samples=2001)


@pytest.mark.parametrize("f_up, f_down", [(610e6, 597e6), (597e6, 610e6)])
def test_vref_sensitivity(tmp_path, capsys, f_up, f_down):
    vref_record(tmp_path / "vref.txt", 602e6, f_up, f_down)
    post.vref(tmp_path, VDD)
    result = figures(capsys)
    assert result["f_mhz"] == pytest.approx(602, abs=0.05)
    assert result["vref_up_mv"] == pytest.approx(20, abs=0.01)
    assert result["vref_down_mv"] == pytest.approx(-20, abs=0.01)
    assert result["df_dvref_mhz_per_v"] == pytest.approx((f_up - f_down) / 0.04 / 1e6, rel=1e-3)
    assert result["df_dvref_up_mhz_per_v"] == pytest.approx((f_up - 602e6) / 0.02 / 1e6, rel=1e-3)
    assert result["df_dvref_down_mhz_per_v"] == pytest.approx((602e6 - f_down) / 0.02 / 1e6,
                                                              rel=1e-3)
    assert result["law_mhz_per_v"] == pytest.approx(602 / 0.4, rel=1e-3)
    assert result["vbp_up_mv"] - result["vbp_mv"] == pytest.approx(-2, abs=0.01)
    assert result["ring_drop_mv"] == pytest.approx(100, abs=0.01)
    assert result["ring_drop_up_mv"] == pytest.approx(99, abs=0.01)
    assert result["ring_drop_down_mv"] == pytest.approx(101, abs=0.01)


def test_vref_without_a_step_raises(tmp_path):
    vref_record(tmp_path / "vref.txt", 602e6, 602e6, 602e6, up=0.0, down=0.0)
    with pytest.raises(ValueError):
        post.vref(tmp_path, VDD)


def test_vref_short_record_raises(tmp_path):
    vref_record(tmp_path / "vref.txt", 602e6, 610e6, 597e6, stop=400e-9)
    with pytest.raises(ValueError):
        post.vref(tmp_path, VDD)


# WAKEUP

# EN crosses VDD/2 at 2.05 ns and again at 202.05 ns
EN_TWICE = pwl((0, 0), (2e-9, 0), (2.1e-9, VDD), (152e-9, VDD), (152.1e-9, 0),
               (202e-9, 0), (202.1e-9, VDD))
ENABLE = 202.05e-9


def wakeup_clock(stop):
    # 25 periods of 2.0 ns (10 % long) end 60 ns after enable, then 550 MHz
    running = regular(5e-9, PERIOD_550, 150e-9)
    long = ENABLE + 10e-9 + 2e-9 * np.arange(26)
    nominal = regular(ENABLE + 60e-9, PERIOD_550, stop)[1:]
    return join(clock(running[running < 150e-9]), clock(np.concatenate([long, nominal])))


def ring(start, stop, offset=-0.01, amplitude=0.4, period=PERIOD_550):
    """Stage-4 differential: a small offset, then a triangle wave at full swing.

    Its rising zero crossings fall exactly on start + k period.
    """
    quarters = start + period / 4 * np.arange(int((stop - start) / period * 4) + 5)
    values = np.tile([0.0, amplitude, 0.0, -amplitude], len(quarters))[:len(quarters)]
    return (np.concatenate([[0, start - 0.1e-9], quarters]),
            np.concatenate([[offset, offset], values]))


def stage4(differential, common=1.6):
    times, values = differential
    return {"v(xvco.s4p)": (times, common + values / 2),
            "v(xvco.s4n)": (times, common - values / 2)}


def write_wakeup(folder, en=EN_TWICE, stop=ENABLE + 400.05e-9,
                 vbp=None, vctrl_bump=12e-3, ring_start=20e-9, runt_at=None):
    if vbp is None:
        # rises at 40 mV/ns from its clamp at 0 V, 20 mV high until 85 ns
        vbp = pwl((0, 0), (ENABLE, 0), (ENABLE + 25.5e-9, 1.02),
                  (ENABLE + 85e-9, 1.02), (ENABLE + 85.1e-9, 1.0))
    # a 50 mV bump in the first run, which the figure must not see
    vctrl = pwl((0, 0.75), (20e-9, 0.8), (95e-9, 0.8), (100e-9, 0.85), (105e-9, 0.8),
                (ENABLE + 25e-9, 0.8), (ENABLE + 30e-9, 0.8 + vctrl_bump),
                (ENABLE + 35e-9, 0.8))
    clk = wakeup_clock(stop)
    if runt_at is not None:
        # a 0.4 ns pulse before the clock starts
        clk = join(pwl((0, 0), (runt_at, 0), (runt_at + 10e-12, VDD),
                       (runt_at + 0.4e-9, VDD), (runt_at + 0.41e-9, 0)),
                   (clk[0][clk[0] > runt_at + 1e-9], clk[1][clk[0] > runt_at + 1e-9]))
    write_transient(folder / "wakeup.txt", stop, {
        "v(clk)": clk,
        "v(en)": en,
        "v(xvco.vbp)": vbp,
        "v(vctrl)": vctrl,
        **stage4(ring(ENABLE + ring_start, stop)),
    })


@pytest.mark.parametrize("vctrl_bump", [12e-3, -12e-3])
def test_wakeup_figures(tmp_path, capsys, vctrl_bump):
    write_wakeup(tmp_path, vctrl_bump=vctrl_bump)
    post.wakeup(tmp_path, VDD)
    result = figures(capsys)
    period_ns = PERIOD_550 * 1e9
    assert result["settle_ns"] == pytest.approx(60, abs=0.01)

    # the step at 85 ns falls in the period from 60 + 13 to 60 + 14 periods
    assert result["vbp_settle_ns"] == pytest.approx(60 + 14 * period_ns, abs=0.01)
    assert abs(result["vbp_settle_ns"] - 85) < period_ns
    assert result["vctrl_step_mv"] == pytest.approx(12, abs=0.01)

    # 20 to 80 % of the final 1.0 V at 40 mV/ns
    assert result["vbp_slew_mv_per_ns"] == pytest.approx(40, rel=1e-3)
    assert result["ring_start_ns"] == pytest.approx(20, abs=1e-3)
    assert result["runt_count"] == 0


def test_wakeup_counts_a_runt_after_enable(tmp_path, capsys):
    write_wakeup(tmp_path, runt_at=ENABLE + 4e-9)
    post.wakeup(tmp_path, VDD)
    assert figures(capsys)["runt_count"] == 1


def test_wakeup_settled_vbp_reads_first_period(tmp_path, capsys):
    write_wakeup(tmp_path, vbp=pwl((0, 0), (ENABLE, 0), (ENABLE + 10e-9, 1.0)))
    post.wakeup(tmp_path, VDD)
    result = figures(capsys)
    assert result["vbp_settle_ns"] == pytest.approx(12, abs=0.01)
    assert result["vbp_slew_mv_per_ns"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("ring_start", [15e-9, 45e-9])
def test_wakeup_ring_start(tmp_path, capsys, ring_start):
    write_wakeup(tmp_path, ring_start=ring_start)
    post.wakeup(tmp_path, VDD)
    assert figures(capsys)["ring_start_ns"] == pytest.approx(ring_start * 1e9, abs=1e-3)


def test_wakeup_stalled_ring_raises(tmp_path):
    write_wakeup(tmp_path, ring_start=500e-9)
    with pytest.raises(ValueError, match="does not oscillate"):
        post.wakeup(tmp_path, VDD)


@pytest.mark.parametrize("en", [
    pwl((0, 0), (202e-9, 0), (202.1e-9, VDD)),
    pwl((0, 0), (2e-9, 0), (2.1e-9, VDD), (52e-9, VDD), (52.1e-9, 0), (80e-9, 0),
        (80.1e-9, VDD), (152e-9, VDD), (152.1e-9, 0), (202e-9, 0), (202.1e-9, VDD)),
])
def test_wakeup_enable_count_raises(tmp_path, en):
    write_wakeup(tmp_path, en=en)
    with pytest.raises(ValueError, match="EN rises"):
        post.wakeup(tmp_path, VDD)


def test_wakeup_short_record_raises(tmp_path):
    write_wakeup(tmp_path, stop=ENABLE + 300e-9)
    with pytest.raises(ValueError, match="400 ns"):
        post.wakeup(tmp_path, VDD)



# START KICK

KICK_ENABLE = 10.05e-9


def kick_ring(start, stop, sign=1, small=1, amplitude=0.4, period=PERIOD_550):
    """Stage-4 differential: small cycles at 0.6 amplitude from start, then full swing.

    The first half cycle after start is towards sign.
    """
    quarters = start + period / 4 * np.arange(int((stop - start) / period * 4) + 5)
    peaks = np.where(np.arange(len(quarters)) < 4 * small, 0.6, 1.0) * amplitude
    shape = np.tile([0.0, 1.0, 0.0, -1.0], len(quarters))[:len(quarters)]
    return (np.concatenate([[0, start - 0.1e-9], quarters]),
            np.concatenate([[0.0, 0.0], sign * shape * peaks]))


def write_start_kick(folder, side, ring_start, sign=1, small=1, stop=260e-9,
                     names=("v(en)", "v(xvco.s4p)", "v(xvco.s4n)")):
    en = pwl((0, 0), (10e-9, 0), (10.1e-9, VDD))
    signals = {"v(en)": en, **stage4(kick_ring(KICK_ENABLE + ring_start, stop, sign, small))}
    write_transient(folder / f"start_kick_{side}.txt", stop,
                    dict(zip(names, signals.values())))


def kick_figures(tmp_path, capsys, p_run, n_run):
    write_start_kick(tmp_path, "p", *p_run)
    write_start_kick(tmp_path, "n", *n_run)
    post.start_kick(tmp_path, VDD)
    return figures(capsys)


@pytest.mark.parametrize("p_start, n_start", [(60e-9, 60.3e-9), (60.3e-9, 60e-9)])
def test_start_kick_figures(tmp_path, capsys, p_start, n_start):
    result = kick_figures(tmp_path, capsys, (p_start,), (n_start,))
    for side, start in (("p", p_start), ("n", n_start)):
        # the first cycle holds 0.6 of the swing, so the second is the first at full swing
        assert result[f"ring_start_{side}_ns"] == pytest.approx(
            (start + PERIOD_550) * 1e9, abs=1e-3)
    assert result["start_spread_ns"] == pytest.approx(0.3, abs=1e-3)
    # n lags p by 0.3 ns, or leads it
    assert result["phase_offset_deg"] == pytest.approx(
        360 * (n_start - p_start) / PERIOD_550, abs=0.5)


def test_start_kick_negative_start_passes(tmp_path, capsys):
    result = kick_figures(tmp_path, capsys, (60e-9, -1), (60.2e-9, -1))
    # rising zero crossings fall half a period after the start
    assert result["ring_start_p_ns"] == pytest.approx((60e-9 + 1.5 * PERIOD_550) * 1e9, abs=1e-3)
    assert result["phase_offset_deg"] == pytest.approx(360 * 0.2e-9 / PERIOD_550, abs=0.5)


@pytest.mark.parametrize("p_sign, n_sign", [(1, -1), (-1, 1)])
def test_start_kick_phase_following_disturbance_raises(tmp_path, capsys, p_sign, n_sign):
    write_start_kick(tmp_path, "p", 60e-9, p_sign)
    write_start_kick(tmp_path, "n", 60e-9, n_sign)
    with pytest.raises(ValueError, match="180 degrees apart"):
        post.start_kick(tmp_path, VDD)
    assert abs(figures(capsys)["phase_offset_deg"]) == pytest.approx(180, abs=0.5)


@pytest.mark.parametrize("p_start, n_start", [(60e-9, 60.6e-9), (60.6e-9, 60e-9)])
def test_start_kick_quarter_period_apart_raises(tmp_path, capsys, p_start, n_start):
    # 0.6 ns is more than a quarter of the 1.82 ns period, and well inside 2 ns
    write_start_kick(tmp_path, "p", p_start)
    write_start_kick(tmp_path, "n", n_start)
    with pytest.raises(ValueError, match="119 degrees apart"):
        post.start_kick(tmp_path, VDD)
    assert figures(capsys)["start_spread_ns"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("p_small, n_small", [(1, 3), (3, 1)])
def test_start_kick_wide_spread_raises(tmp_path, capsys, p_small, n_small):
    # in phase, but one ring takes two more periods to reach full swing
    write_start_kick(tmp_path, "p", 60e-9, 1, p_small)
    write_start_kick(tmp_path, "n", 60e-9, 1, n_small)
    with pytest.raises(ValueError, match="ring start moves 3.64 ns"):
        post.start_kick(tmp_path, VDD)
    result = figures(capsys)
    assert result["phase_offset_deg"] == pytest.approx(0, abs=0.5)
    assert result["start_spread_ns"] == pytest.approx(2e9 * PERIOD_550, abs=1e-3)


def test_start_kick_missing_run_raises(tmp_path):
    write_start_kick(tmp_path, "p", 60e-9)
    with pytest.raises(FileNotFoundError):
        post.start_kick(tmp_path, VDD)


def test_start_kick_garbled_run_raises(tmp_path):
    write_start_kick(tmp_path, "p", 60e-9)
    write_start_kick(tmp_path, "n", 60e-9, names=("v(en)", "v(xvco.s4p)", "v(xvco.s1n)"))
    with pytest.raises(ValueError):
        post.start_kick(tmp_path, VDD)


def test_start_kick_stalled_run_raises(tmp_path):
    write_start_kick(tmp_path, "p", 60e-9)
    write_start_kick(tmp_path, "n", 300e-9)
    with pytest.raises(ValueError, match="does not oscillate"):
        post.start_kick(tmp_path, VDD)


# LOCK-IN

STEP = 250.5e-9


def write_lockin(folder, vctrl=None, stop=STEP + 401e-9):
    if vctrl is None:
        vctrl = pwl((0, 0.3), (250e-9, 0.3), (251e-9, 0.75))
    # 300 MHz before the step, then 30 periods 5 % long from 10 ns after it,
    # then 550 MHz
    before = regular(5e-9, 1 / 300e6, STEP)
    before = before[before < STEP]
    late = STEP + 10e-9 + 1.05 * PERIOD_550 * np.arange(31)
    nominal = regular(late[-1], PERIOD_550, stop)[1:]
    write_transient(folder / "lockin.txt", stop, {
        "v(clk)": clock(np.concatenate([before, late, nominal])),
        "v(vctrl)": vctrl,
    })


def test_lockin_figures(tmp_path, capsys):
    write_lockin(tmp_path)
    post.lockin(tmp_path, VDD)
    result = figures(capsys)
    assert result["f_low_mhz"] == pytest.approx(300, abs=0.01)
    assert result["f_final_mhz"] == pytest.approx(550, abs=0.01)
    assert result["settle_ns"] == pytest.approx(10 + 30 * 1.05 * PERIOD_550 * 1e9, abs=0.01)


def test_lockin_without_step_raises(tmp_path):
    write_lockin(tmp_path, vctrl=constant(0.75))
    with pytest.raises(ValueError, match="no step"):
        post.lockin(tmp_path, VDD)


def test_lockin_short_record_raises(tmp_path):
    write_lockin(tmp_path, stop=STEP + 300e-9)
    with pytest.raises(ValueError, match="400 ns"):
        post.lockin(tmp_path, VDD)


# STALL

STALL_STOP = 920e-9
LEAVE = 250e-9
BACK = 500e-9
RESTART = 560e-9
STALL_FILES = ("stall_dip.txt", "stall_step.txt", "stall_short.txt")
# short dips: (leave, back), and CLK restarts 40 ns after each return
SHORT_DIPS = ((250e-9, 265e-9), (420e-9, 439e-9), (590e-9, 615e-9))


def stall_control(level):
    """Mid-band, then the level from LEAVE to BACK, with 10 ns ramps."""
    return pwl((0, 0.8), (LEAVE, 0.8), (LEAVE + 10e-9, level), (BACK, level),
               (BACK + 10e-9, 0.8), (STALL_STOP, 0.8))


def ring_segment(start, stop, period=PERIOD_550, amplitude=0.4):
    quarters = start + period / 4 * np.arange(int((stop - start) / period * 4) + 1)
    values = np.tile([0.0, amplitude, 0.0, -amplitude], len(quarters))[:len(quarters)]
    return quarters, values


def stall_clock(before=PERIOD_550, during=None, after=PERIOD_550, first=None,
                fast=0, fast_share=0.7):
    """CLK before the excursion, optionally during it, and from RESTART.

    first is the duty of the first cycle from RESTART, and fast cycles of
    fast_share of the final period follow it before the final periods.
    before=None leaves CLK low before the excursion.
    """
    parts = []
    if before is not None:
        parts.append(clock(regular(2.2e-9, before, LEAVE + 10e-9)))
    if during is not None:
        parts.append(clock(regular(LEAVE + 20e-9, during, BACK + 5e-9)))
    if fast:
        early = RESTART + fast_share * after * np.arange(fast + 1)
        late = regular(early[-1] + fast_share * after, after, STALL_STOP)
        rises = np.concatenate([early, late])
    else:
        rises = regular(RESTART, after, STALL_STOP)
    duty = np.full(len(rises), 0.5)
    if first is not None:
        duty[0] = first
    parts.append(clock(rises, duty))
    return join(*parts)


def short_control(dips=SHORT_DIPS, stop=STALL_STOP):
    """Mid-band, with a dip to 0.3 V of 5 ns ramps at each (leave, back)."""
    points = [(0, 0.8)]
    for leave, back in dips:
        points += [(leave, 0.8), (leave + 5e-9, 0.3), (back, 0.3), (back + 5e-9, 0.8)]
    return pwl(*points, (stop, 0.8))


def short_clock(firsts=(None, None, None), fast=((0, 0.7),) * 3, dips=SHORT_DIPS,
                stop=STALL_STOP):
    """CLK at 550 MHz, low from each dip until 40 ns after its return.

    firsts[i] is the duty of the first cycle after dip i, and fast[i] gives a
    number of cycles of a share of the period that open that restart.
    """
    parts, start = [], 2.2e-9
    for (leave, back), first, (count, share) in zip(dips, firsts, fast):
        restart = back + 40e-9
        if start < restart - 50e-9:
            parts.append(clock(regular(start, PERIOD_550, leave)))
        early = restart + share * PERIOD_550 * np.arange(count)
        start = restart + share * PERIOD_550 * count
        if count:
            parts.append(clock(early))
        duty = np.full(len(regular(start, PERIOD_550, stop)), 0.5)
        if first is not None:
            duty[0] = first
        rises = regular(start, PERIOD_550, stop)
        nxt = [l for l, _ in dips if l > restart]
        keep = rises < (nxt[0] if nxt else stop)
        parts.append(clock(rises[keep], duty[keep]))
        start = rises[keep][-1] + PERIOD_550
    return join(*parts)


def write_stall(folder, dip_clock=None, step_clock=None, step_ring=False,
                levels=(0.3, 1.8), stop=STALL_STOP, skip=None, short=None,
                dips=SHORT_DIPS):
    if "stall_short.txt" != skip:
        write_transient(folder / "stall_short.txt", stop, {
            "v(clk)": short or short_clock(dips=dips, stop=stop),
            "v(vctrl)": short_control(dips, stop),
        }, samples=2001)
    clocks = (dip_clock or stall_clock(), step_clock or stall_clock(during=1e-9))
    for name, clk, level, running in zip(STALL_FILES, clocks, levels, (False, step_ring)):
        if name == skip:
            continue
        if running:
            differential = ring_segment(2e-9, stop)
        else:
            differential = join(ring_segment(2e-9, 262e-9),
                                pwl((262.5e-9, -0.01), (520e-9, -0.01)),
                                ring_segment(520.5e-9, stop))
        write_transient(folder / name, stop, {
            "v(clk)": clk,
            "v(vctrl)": stall_control(level),
            **stage4(differential),
        }, samples=2001)


def test_stall_figures(tmp_path, capsys):
    write_stall(tmp_path, step_ring=True)
    post.stall(tmp_path, VDD)
    result = figures(capsys)
    assert result["dip_f_before_mhz"] == pytest.approx(550, abs=0.1)
    assert result["dip_f_during_mhz"] == 0
    assert result["dip_f_after_mhz"] == pytest.approx(550, abs=0.1)
    assert result["dip_runt_count"] == 0
    assert result["dip_period_fraction"] == pytest.approx(1, abs=1e-3)
    # the last crossing before the stall lies within a period of 262 ns
    assert abs(result["dip_ring_stop_ns"] - (520.5 - 262)) < PERIOD_550 * 1e9
    assert result["step_f_during_mhz"] == pytest.approx(1000, abs=0.5)
    assert result["step_runt_count"] == 0
    assert result["step_ring_stop_ns"] == pytest.approx(PERIOD_550 / 2 * 1e9, rel=1e-3)
    assert "step_period_fraction" not in result
    assert result["short_runt_count"] == 0
    assert result["short_period_fraction"] == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("dip", [0, 2])
@pytest.mark.parametrize("first", [0.15, 0.85])
def test_stall_short_dips_count_runts(tmp_path, capsys, dip, first):
    firsts = [None] * 3
    firsts[dip] = first
    write_stall(tmp_path, short=short_clock(firsts=firsts))
    post.stall(tmp_path, VDD)
    assert figures(capsys)["short_runt_count"] == 1


# fast cycles at 85 % of the period still have pulses above the runt limit
@pytest.mark.parametrize("fast", [((3, 0.85), (0, 0.7), (3, 0.95)), ((3, 0.95), (0, 0.7), (3, 0.85))])
def test_stall_short_dips_read_the_shortest_restart(tmp_path, capsys, fast):
    write_stall(tmp_path, short=short_clock(fast=fast))
    post.stall(tmp_path, VDD)
    result = figures(capsys)
    assert result["short_period_fraction"] == pytest.approx(0.85, abs=1e-3)
    assert result["short_runt_count"] == 0


def periods_clock(before, after, first=None, runt_at=None):
    """CLK at period before until the first dip, then at period after from 40 ns past
    each return; first is the high time of the first cycle after the first dip, and
    runt_at puts a 0.3 ns high pulse at that time."""
    (leave1, back1), (leave2, back2), (leave3, back3) = SHORT_DIPS
    parts = [clock(regular(2.2e-9, before, leave1))]
    if runt_at is not None:
        parts.append(pwl((runt_at - 0.05e-9, 0), (runt_at, VDD), (runt_at + 0.3e-9, VDD),
                         (runt_at + 0.35e-9, 0)))
    for start, stop in ((back1 + 40e-9, leave2), (back2 + 40e-9, leave3),
                        (back3 + 40e-9, STALL_STOP)):
        rises = regular(start, after, stop)
        rises = rises[rises < stop]
        duty = np.full(len(rises), 0.5)
        if first is not None and start == back1 + 40e-9:
            duty[0] = first / after
        parts.append(clock(rises, duty))
    return join(*parts)


# 40 % of the 600 MHz period is 0.667 ns and of the 500 MHz one 0.8 ns, so a
# 0.72 ns pulse is a runt only against the longer of the two
@pytest.mark.parametrize("before, after", [(1 / 600e6, 1 / 500e6), (1 / 500e6, 1 / 600e6)])
@pytest.mark.parametrize("width, runts", [(0.72e-9, 0), (0.6e-9, 1)])
def test_stall_short_dips_runt_against_shorter_period(tmp_path, capsys, before, after,
                                                      width, runts):
    write_stall(tmp_path, short=periods_clock(before, after, first=width))
    post.stall(tmp_path, VDD)
    assert figures(capsys)["short_runt_count"] == runts


def test_stall_short_dips_count_from_before_the_first_dip(tmp_path, capsys):
    # a short pulse inside the first dip, before the control returns
    write_stall(tmp_path, short=periods_clock(PERIOD_550, PERIOD_550, runt_at=255e-9))
    post.stall(tmp_path, VDD)
    assert figures(capsys)["short_runt_count"] == 1


def test_stall_short_dips_wrong_count_raises(tmp_path):
    write_stall(tmp_path, dips=SHORT_DIPS[:2])
    with pytest.raises(ValueError, match="3 expected"):
        post.stall(tmp_path, VDD)


def test_stall_short_dips_short_record_raises(tmp_path):
    dips = ((250e-9, 265e-9), (420e-9, 439e-9), (640e-9, 665e-9))
    write_stall(tmp_path, dips=dips)
    with pytest.raises(ValueError, match="last dip returns"):
        post.stall(tmp_path, VDD)


@pytest.mark.parametrize("first", [0.15, 0.85])
def test_stall_counts_high_and_low_runts(tmp_path, capsys, first):
    write_stall(tmp_path, dip_clock=stall_clock(first=first))
    post.stall(tmp_path, VDD)
    assert figures(capsys)["dip_runt_count"] == 1


@pytest.mark.parametrize("before, after", [(1 / 600e6, 1 / 500e6), (1 / 500e6, 1 / 600e6)])
@pytest.mark.parametrize("width, runts", [(0.72e-9, 0), (0.6e-9, 1)])
def test_stall_runt_against_shorter_settled_period(tmp_path, capsys, before, after,
                                                    width, runts):
    # 40 % of the 600 MHz period is 0.667 ns, and of the 500 MHz one 0.8 ns
    clk = stall_clock(before=before, after=after, first=width / after)
    write_stall(tmp_path, dip_clock=clk)
    post.stall(tmp_path, VDD)
    assert figures(capsys)["dip_runt_count"] == runts


@pytest.mark.parametrize("during, runts", [(1e-9, 0), (None, 1)])
def test_stall_step_reads_runts_against_running_excursion(tmp_path, capsys, during, runts):
    # a 0.45 ns pulse is no runt against the 1 ns periods above the band
    clk = stall_clock(during=during, first=0.45e-9 / PERIOD_550)
    write_stall(tmp_path, step_clock=clk)
    post.stall(tmp_path, VDD)
    assert figures(capsys)["step_runt_count"] == runts


@pytest.mark.parametrize("share", [0.7, 0.9])
def test_stall_period_fraction_reads_fast_cycles(tmp_path, capsys, share):
    write_stall(tmp_path, dip_clock=stall_clock(fast=5, fast_share=share))
    post.stall(tmp_path, VDD)
    assert figures(capsys)["dip_period_fraction"] == pytest.approx(share, abs=1e-3)


def test_stall_without_excursion_raises(tmp_path):
    write_stall(tmp_path, levels=(0.8, 1.8))
    with pytest.raises(ValueError, match="no excursion"):
        post.stall(tmp_path, VDD)


def test_stall_short_record_raises(tmp_path):
    write_stall(tmp_path, stop=850e-9)
    with pytest.raises(ValueError, match="400 ns"):
        post.stall(tmp_path, VDD)


def test_stall_clock_stopped_before_excursion_raises(tmp_path):
    write_stall(tmp_path, dip_clock=stall_clock(before=None))
    with pytest.raises(measure.NotOscillatingError, match="before the excursion"):
        post.stall(tmp_path, VDD)


@pytest.mark.parametrize("missing", STALL_FILES)
def test_stall_missing_file_raises(tmp_path, missing):
    write_stall(tmp_path, skip=missing)
    with pytest.raises(FileNotFoundError):
        post.stall(tmp_path, VDD)


# DIPS

def write_dips(folder, clocks=None, skip=None):
    """One stall-dip record for each length of the sweep, CLK as given by length."""
    clocks = clocks or {}
    for length in post.DIP_LENGTHS:
        if length == skip:
            continue
        differential = join(ring_segment(2e-9, 262e-9), pwl((262.5e-9, -0.01), (520e-9, -0.01)),
                            ring_segment(520.5e-9, STALL_STOP))
        write_transient(folder / f"dip_{length}.txt", STALL_STOP, {
            "v(clk)": clocks.get(length, stall_clock()),
            "v(vctrl)": stall_control(0.3),
            **stage4(differential),
            post.DIP_GATE: constant(0.0),
        }, samples=2001)


def test_dips_clean_sweep(tmp_path, capsys):
    write_dips(tmp_path)
    post.dips(tmp_path, VDD)
    result = figures(capsys)
    assert result["runt_count"] == 0
    assert result["period_fraction"] == pytest.approx(1, abs=1e-3)
    assert result["dip24_runt_count"] == 0
    assert len([name for name in result if name.endswith("_runt_count")]) == 16


# fast cycles at 85 % of the period still have pulses above the runt limit
@pytest.mark.parametrize("shares", [(0.85, 0.95), (0.95, 0.85)])
def test_dips_worst_of_the_sweep(tmp_path, capsys, shares):
    clocks = {12: stall_clock(fast=5, fast_share=shares[0]),
              30: stall_clock(fast=5, fast_share=shares[1]),
              18: stall_clock(first=0.15)}
    write_dips(tmp_path, clocks)
    post.dips(tmp_path, VDD)
    result = figures(capsys)
    assert result["period_fraction"] == pytest.approx(0.85, abs=1e-3)
    assert result["worst_length_ns"] == (12 if shares[0] < shares[1] else 30)
    assert result["dip18_runt_count"] == 1
    assert result["runt_count"] == 1


def test_dips_missing_length_raises(tmp_path):
    write_dips(tmp_path, skip=26)
    with pytest.raises(FileNotFoundError):
        post.dips(tmp_path, VDD)


# POWERDOWN

def write_powerdown(folder, en, stop=300e-9):
    # clock stops after EN falls at 100.05 ns, and the window opens at 200.05 ns
    clk = clock(regular(5e-9, PERIOD_550, 100e-9))
    clk = pwl(*zip(*clk), (190e-9, 0), (192e-9, 0.3), (194e-9, 0),
              (248e-9, 0), (250e-9, 0.04), (252e-9, 0))
    write_transient(folder / "powerdown.txt", stop, {
        "v(clk)": clk,
        "v(en)": en,
        "i(vsup)": pwl((0, -1e-3), (100e-9, -1e-3), (150e-9, -3e-6), (190e-9, -0.5e-6)),
    })


def test_powerdown_figures(tmp_path, capsys):
    write_powerdown(tmp_path, pwl((0, 0), (2e-9, 0), (2.1e-9, VDD), (100e-9, VDD),
                                  (100.1e-9, 0)))
    post.powerdown(tmp_path, VDD)
    result = figures(capsys)
    assert result["idd_ua"] == pytest.approx(0.5, abs=1e-4)
    assert result["clk_high_mv"] == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("en", [
    pwl((0, 0), (2e-9, 0), (2.1e-9, VDD)),
    pwl((0, 0), (2e-9, 0), (2.1e-9, VDD), (50e-9, VDD), (50.1e-9, 0), (60e-9, 0),
        (60.1e-9, VDD), (100e-9, VDD), (100.1e-9, 0)),
])
def test_powerdown_enable_not_falling_once_raises(tmp_path, en):
    write_powerdown(tmp_path, en)
    with pytest.raises(ValueError, match="EN falls"):
        post.powerdown(tmp_path, VDD)


def test_powerdown_short_record_raises(tmp_path):
    write_powerdown(tmp_path, pwl((0, 0), (2e-9, 0), (2.1e-9, VDD), (100e-9, VDD),
                                  (100.1e-9, 0)), stop=220e-9)
    with pytest.raises(ValueError, match="too soon"):
        post.powerdown(tmp_path, VDD)


# LOOP

FREQ = np.logspace(4, 10, 241)
FIRST_POLE = 1e3


def two_pole(pm_deg, ugb):
    """Loop gain with a pole at 1 kHz and a second pole placed for pm_deg at ugb."""
    first = math.degrees(math.atan(ugb / FIRST_POLE))
    second = ugb / math.tan(math.radians(180 - pm_deg - first))
    gain = abs(1 + 1j * ugb / FIRST_POLE) * abs(1 + 1j * ugb / second)
    return gain / ((1 + 1j * FREQ / FIRST_POLE) * (1 + 1j * FREQ / second))


def injections(loop_gain, kind):
    """tv and ti whose Middlebrook combination is loop_gain."""
    if kind == "equal":
        return 2 * loop_gain + 1, 2 * loop_gain + 1
    return 2 * loop_gain + 2 + 1 / loop_gain, 2 * loop_gain


def write_loop(folder, millivolts, loop_gain, kind="unequal"):
    voltage, current = injections(loop_gain, kind)
    return write_wrdata(folder / f"loop_{millivolts}.txt", "frequency", FREQ,
                        {"tv": voltage, "ti": current})


def write_sweep(folder, gains, kind="unequal"):
    """One loop record at every step from 300 to 1200 mV."""
    return [write_loop(folder, 300 + 100 * index, gain, kind)
            for index, gain in enumerate(gains)]


@pytest.mark.parametrize("kind", ["equal", "unequal"])
@pytest.mark.parametrize("worst", [0, 4, 9])
def test_loop_least_margin(tmp_path, capsys, kind, worst):
    margins = [70, 60, 75, 65, 80, 62, 72, 68, 61, 77]
    margins[worst] = 45
    ugbs = [20e6 + 2e6 * index for index in range(10)]
    write_sweep(tmp_path, [two_pole(pm, ugb) for pm, ugb in zip(margins, ugbs)], kind)
    post.loop(tmp_path, VDD)
    result = figures(capsys)
    assert result["pm_deg"] == pytest.approx(45, abs=0.2)
    assert result["ugb_mhz"] == pytest.approx(ugbs[worst] / 1e6, rel=0.01)
    assert result["pm_vctrl_v"] == pytest.approx(0.3 + 0.1 * worst, abs=1e-9)


@pytest.mark.parametrize("index", [3, 9])
def test_loop_point_without_crossing_above_regulation_raises(tmp_path, index):
    gains = [two_pole(65, 30e6)] * 10
    gains[index] = 0.5 / (1 + 1j * FREQ / 1e6)
    write_sweep(tmp_path, gains)
    with pytest.raises(ValueError, match="no 0 dB crossing, .* above a step that regulates"):
        post.loop(tmp_path, VDD)


def test_loop_regulates_from_first_crossing(tmp_path, capsys):
    # no crossing at 0.3 and 0.4 V, then regulation with 45 degrees at 0.9 V
    gains = [0.5 / (1 + 1j * FREQ / 1e6)] * 2 + [two_pole(65, 30e6)] * 8
    gains[6] = two_pole(45, 30e6)
    write_sweep(tmp_path, gains)
    post.loop(tmp_path, VDD)
    result = figures(capsys)
    assert result["regulates_from_v"] == pytest.approx(0.5, abs=1e-9)
    assert result["pm_deg"] == pytest.approx(45, abs=0.2)
    assert result["pm_vctrl_v"] == pytest.approx(0.9, abs=1e-9)


def test_loop_without_any_crossing_raises(tmp_path):
    write_sweep(tmp_path, [0.5 / (1 + 1j * FREQ / 1e6)] * 10)
    with pytest.raises(ValueError, match="at no control voltage"):
        post.loop(tmp_path, VDD)


def test_loop_missing_point_raises(tmp_path):
    paths = write_sweep(tmp_path, [two_pole(65, 30e6)] * 10)
    paths[3].unlink()
    with pytest.raises(ValueError, match="loop points"):
        post.loop(tmp_path, VDD)


def test_loop_header_mismatch_raises(tmp_path):
    write_sweep(tmp_path, [two_pole(65, 30e6)] * 10)
    voltage, current = injections(two_pole(60, 30e6), "unequal")
    write_wrdata(tmp_path / "loop_300.txt", "frequency", FREQ,
                 {"ti": current, "tv": voltage})
    with pytest.raises(ValueError, match="does not match"):
        post.loop(tmp_path, VDD)


def test_loop_garbled_point_raises(tmp_path):
    # the least margin sits in a record that repeats one row
    gains = [two_pole(70, 30e6)] * 10
    gains[1] = two_pole(40, 30e6)
    path = write_sweep(tmp_path, gains)[1]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + lines[99:]) + "\n")
    with pytest.raises(ValueError):
        post.loop(tmp_path, VDD)


# STARTUP

def test_startup_swing_over_final_window(tmp_path, capsys):
    # the swing is 500 mV at 1 us and 420 mV from 1.1 us on
    write_transient(tmp_path / "startup.txt", 1.3e-6, {
        "v(vdd)": pwl((0, 0), (1e-6, VDD)),
        "v(vrep)": pwl((0, 0), (0.5e-6, 0.6), (1e-6, 1.3), (1.1e-6, 1.38)),
    })
    post.startup(tmp_path, VDD)
    assert figures(capsys)["swing_mv"] == pytest.approx(420, abs=0.01)


def test_startup_header_mismatch_raises(tmp_path):
    write_transient(tmp_path / "startup.txt", 1.3e-6, {
        "v(vrep)": constant(1.4),
        "v(vdd)": constant(VDD),
    })
    with pytest.raises(ValueError, match="does not match"):
        post.startup(tmp_path, VDD)


# MAIN

@pytest.mark.parametrize("argv", [["post"], ["post", "jitter"], ["post", "clock", "tt"]])
def test_main_unknown_bench_returns_2(argv, capsys):
    assert post.main(argv) == 2
    assert "usage" in capsys.readouterr().err


def test_main_without_run_folder_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR"):
        post.main(["post", "clock"])


def test_main_without_supply_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_VDD"):
        post.main(["post", "clock"])


def test_main_runs_bench_at_corner_supply(tmp_path, monkeypatch, capsys):
    # a 1.2 V clock has full swing only when the corner's supply is read
    write_transient(tmp_path / "clock.txt", FINAL_STOP, {
        "v(clk)": clock(regular(5e-9, PERIOD_550, FINAL_STOP), high=1.2),
        "v(en)": pwl((0, 0), (2e-9, 0), (2.1e-9, 1.2)),
    }, samples=2001)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["post", "clock"]) == 0
    result = figures(capsys)
    assert result["f_mhz"] == pytest.approx(550, abs=0.5)
    assert result["swing_pct"] == pytest.approx(100, abs=0.1)
