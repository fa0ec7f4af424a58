import math

import numpy as np
import pytest

from leewayring import model, model_bench

VCTRL = np.linspace(0.3, 1.2, 91)


def linear_tuning(k=(0.6, 0.6), c=(50e-15, 50e-15), swing=0.4):
    # 20 uA at 0.3 V to 200 uA at 1.2 V, a straight converter
    current = 20e-6 + 200e-6 * (VCTRL - 0.3)
    return model.Tuning(VCTRL, current, np.full_like(VCTRL, swing),
                        (60e-6, 160e-6), k, c)


# DELAY LAW

def test_ring_frequency_known_value():
    # 100 uA / (2 * 4 * 0.5 * 0.4 V * 50 fF) = 1.25 GHz
    assert model.ring_frequency(100e-6, 0.4, 0.5, 50e-15) == pytest.approx(1.25e9, rel=1e-12)


def test_coefficient_inverts_the_delay_law():
    k = model.waveform_coefficient(100e-6, 0.4, 50e-15, 1.25e9)
    assert k == pytest.approx(0.5, rel=1e-12)


def test_tuning_frequency_follows_current():
    tuning = linear_tuning()
    # at 0.75 V: 110 uA / (8 * 0.6 * 0.4 * 50 fF) = 1.1458 GHz
    assert tuning.frequency(0.75) == pytest.approx(110e-6 / (8 * 0.6 * 0.4 * 50e-15), rel=1e-9)


def test_coefficient_off_by_two_halves_frequency():
    right = linear_tuning(k=(0.6, 0.6)).frequency(0.75)
    wrong = linear_tuning(k=(1.2, 1.2)).frequency(0.75)
    assert wrong == pytest.approx(right / 2, rel=1e-9)


def test_coefficient_interpolated_in_current():
    # k from 0.5 at 60 uA to 0.7 at 160 uA, so 0.6 at 110 uA (Vctrl = 0.75 V)
    tuning = linear_tuning(k=(0.5, 0.7))
    assert tuning.frequency(0.75) == pytest.approx(110e-6 / (8 * 0.6 * 0.4 * 50e-15), rel=1e-9)


def test_band_crossings_and_gain_of_a_straight_line():
    tuning = linear_tuning(c=(60e-15, 60e-15))
    slope = 200e-6 / (8 * 0.6 * 0.4 * 60e-15)        # Hz/V
    offset = (20e-6 - 200e-6 * 0.3) / (8 * 0.6 * 0.4 * 60e-15)
    assert tuning.vctrl_at(400e6) == pytest.approx((400e6 - offset) / slope, abs=1e-4)
    assert tuning.vctrl_at(700e6) == pytest.approx((700e6 - offset) / slope, abs=1e-4)
    assert tuning.gain(0.8) == pytest.approx(slope, rel=1e-6)
    assert tuning.linearity_error_pct() < 1e-6


def test_linearity_error_of_a_bent_curve():
    # a swing that falls 10 % over the band bends f upwards
    tuning = linear_tuning(c=(60e-15, 60e-15))
    bent = model.Tuning(VCTRL, tuning.current, 0.4 * (1 - 0.1 * (VCTRL - 0.3) / 0.9),
                        tuning.fit_current, tuning.coefficient, tuning.capacitance)
    assert bent.linearity_error_pct() > 0.2


@pytest.mark.parametrize("field", ["fit_current", "coefficient", "capacitance"])
def test_tuning_rejects_bad_fit_points(field):
    arguments = dict(vctrl=VCTRL, current=np.full_like(VCTRL, 1e-4),
                     swing=np.full_like(VCTRL, 0.4), fit_current=(6e-5, 1.6e-4),
                     coefficient=(0.6, 0.6), capacitance=(5e-14, 5e-14))
    arguments[field] = (1.0,)
    with pytest.raises(ValueError):
        model.Tuning(**arguments)


def test_tuning_rejects_unsorted_sweep():
    with pytest.raises(ValueError):
        model.Tuning(VCTRL[::-1], np.full_like(VCTRL, 1e-4), np.full_like(VCTRL, 0.4),
                     (6e-5, 1.6e-4), (0.6, 0.6), (5e-14, 5e-14))


def test_no_crossing_in_range_raises():
    with pytest.raises(ValueError):
        linear_tuning().vctrl_at(100e9)


# JITTER

def test_period_jitter_known_value():
    # sqrt(0.6^2 * 1e-22 / (2 * (100 uA)^2 * 700 MHz)) = 1.604 ps
    sigma = model.period_jitter(1e-22, 100e-6, 700e6, 0.6)
    assert sigma == pytest.approx(math.sqrt(0.36e-22 / (2e-8 * 700e6)), rel=1e-12)
    assert model.period_jitter(4e-22, 100e-6, 700e6, 0.6) == pytest.approx(2 * sigma)


def test_excess_noise_factor_of_a_resistor_is_one():
    kelvin = 300.0
    assert model.excess_noise_factor(4 * model.BOLTZMANN * kelvin * 1e-3, 1e-3, kelvin) \
        == pytest.approx(1.0)


def test_period_jitter_rejects_zero_current():
    with pytest.raises(ValueError):
        model.period_jitter(1e-22, 0.0, 700e6, 0.6)


# WAKE-UP

def test_settle_time_known_value():
    slew, unity = 40e6, 80e6                    # 40 mV/ns, 80 MHz
    linear = slew / (2 * math.pi * unity)        # 79.6 mV
    expected = 5e-9 + (0.8 - linear) / slew + math.log(linear / 1.5e-3) / (2 * math.pi * unity)
    assert model.settle_time(5e-9, 0.8, slew, unity) == pytest.approx(expected, rel=1e-12)


def test_settle_time_slower_slew_takes_longer():
    assert model.settle_time(5e-9, 0.8, 10e6, 80e6) > model.settle_time(5e-9, 0.8, 40e6, 80e6)


def test_wake_time_is_the_later_of_bias_and_ring():
    # unequal values in both orders
    assert model.wake_time(60e-9, 20e-9) == 60e-9
    assert model.wake_time(20e-9, 60e-9) == 60e-9


def test_wake_time_rejects_a_missing_start():
    with pytest.raises(ValueError):
        model.wake_time(60e-9, 0.0)


def test_settle_time_rejects_zero_slew():
    with pytest.raises(ValueError):
        model.settle_time(5e-9, 0.8, 0.0, 80e6)


# BENCH ARITHMETIC

def test_wake_parameters_of_a_ramp():
    t = np.linspace(0, 200e-9, 20001)
    enable = np.where(t >= 2e-9, 1.8, 0.0)
    # VBP rises from 12 ns at 40 mV/ns to 0.8 V
    vbp = np.clip((t - 12e-9) * 40e6, 0, 0.8)
    delay, final, slew = model_bench.wake_parameters(t, enable, vbp, 1.8)
    assert final == pytest.approx(0.8)
    assert slew == pytest.approx(40e6, rel=1e-3)
    assert delay == pytest.approx(12e-9 - 2e-9, abs=0.05e-9)


def test_wake_parameters_without_rise_raises():
    t = np.linspace(0, 200e-9, 2001)
    with pytest.raises(ValueError):
        model_bench.wake_parameters(t, np.where(t >= 2e-9, 1.8, 0.0), np.zeros_like(t), 1.8)


def test_bias_core_breaks_out_vota():
    lines = model_bench.vco_lines()
    text = model_bench.bias_core(lines)
    assert text.splitlines()[0] == ".subckt bias_core vctrl vref en vdd vss vota vbp"
    assert "clock_buffer" not in text
    core = [line for line in text.splitlines() if line.endswith(" core")][0].split()
    assert core.count("vota") == 1


def test_main_without_run_folder_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError):
        model_bench.main()
