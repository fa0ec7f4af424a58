import math

import numpy as np
import pytest

from leewayring import measure, model, model_bench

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


def test_three_fit_points_bend_the_curve():
    # k rises from 0.5 to 0.6 and back to 0.5, so the middle runs slower than the ends
    current = 20e-6 + 200e-6 * (VCTRL - 0.3)
    tuning = model.Tuning(VCTRL, current, np.full_like(VCTRL, 0.4), (60e-6, 110e-6, 160e-6),
                          (0.5, 0.6, 0.5), (50e-15, 50e-15, 50e-15))
    for i, k in ((60e-6, 0.5), (110e-6, 0.6), (160e-6, 0.5), (85e-6, 0.55)):
        vctrl = 0.3 + (i - 20e-6) / 200e-6
        assert tuning.frequency(vctrl) == pytest.approx(i / (8 * k * 0.4 * 50e-15), rel=1e-9)
    # beyond the last point the end segment goes on: k = 0.42 at 200 uA
    assert tuning.frequency(1.2) == pytest.approx(200e-6 / (8 * 0.42 * 0.4 * 50e-15), rel=1e-9)


def test_fit_points_must_rise_in_current():
    with pytest.raises(ValueError):
        model.Tuning(VCTRL, np.full_like(VCTRL, 1e-4), np.full_like(VCTRL, 0.4),
                     (1.6e-4, 6e-5), (0.6, 0.6), (5e-14, 5e-14))


def test_fit_points_of_unequal_length_raise():
    with pytest.raises(ValueError):
        model.Tuning(VCTRL, np.full_like(VCTRL, 1e-4), np.full_like(VCTRL, 0.4),
                     (6e-5, 1.6e-4), (0.6, 0.6, 0.6), (5e-14, 5e-14))


FOUR_CURRENTS = (40e-6, 70e-6, 130e-6, 180e-6)
FOUR_K = (0.50, 0.48, 0.49, 0.52)
FOUR_C = (90e-15, 93e-15, 94e-15, 94.5e-15)


@pytest.mark.parametrize("i, k, c", [
    (70e-6, 0.48, 93e-15),                  # on a fit point
    (55e-6, 0.49, 91.5e-15),                # first segment, halfway
    (100e-6, 0.485, 93.5e-15),              # middle segment, halfway
    (170e-6, 0.514, 94.4e-15),              # last segment, four fifths
    (30e-6, 0.5 + 0.02 / 3, 89e-15),        # below the first point, first segment extended
    (200e-6, 0.532, 94.7e-15),              # above the last point, last segment extended
])
def test_four_fit_points_interpolate_k_and_c_each_in_current(i, k, c):
    # unequal segments, so a wrong segment, an interpolation in Vctrl or of k C as one
    # product, or k and C from different points all move f by 1e-4 or more
    current = 20e-6 + 200e-6 * (VCTRL - 0.3)
    tuning = model.Tuning(VCTRL, current, np.full_like(VCTRL, 0.4), FOUR_CURRENTS, FOUR_K,
                          FOUR_C)
    vctrl = 0.3 + (i - 20e-6) / 200e-6
    assert tuning.frequency(vctrl) == pytest.approx(i / (8 * k * 0.4 * c), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_fitted_tuning_sorts_the_runs_and_keeps_k_and_c_apart(order):
    current = 20e-6 + 200e-6 * (VCTRL - 0.3)
    sweep = (VCTRL, current, np.full_like(VCTRL, 0.4))
    fits = []
    for i, k, c in zip(FOUR_CURRENTS, FOUR_K, FOUR_C):
        wave = model_bench.RingWave(vctrl=0.3 + (i - 20e-6) / 200e-6, freq=i / (8 * k * 0.4 * c),
                                    current=i, swing=0.4, vbn=0.8, vbp=0.5, common_mode=1.69,
                                    amplitude=0.09, slope=0.84e9)
        fits.append((wave, c, k, None))
    tuning = model_bench.fitted_tuning(sweep, fits[::order])
    assert tuning.fit_current == FOUR_CURRENTS
    assert tuning.coefficient == FOUR_K
    assert tuning.capacitance == FOUR_C
    # the model runs through every fit run's own frequency
    for wave, *_ in fits:
        assert tuning.frequency(wave.vctrl) == pytest.approx(wave.freq, rel=1e-9)


def test_band_fit_slope_of_a_straight_line():
    tuning = linear_tuning(c=(60e-15, 60e-15))
    slope, error = tuning.band_fit()
    assert slope == pytest.approx(200e-6 / (8 * 0.6 * 0.4 * 60e-15), rel=1e-9)
    assert error < 1e-6


def test_tuning_rejects_unsorted_sweep():
    with pytest.raises(ValueError):
        model.Tuning(VCTRL[::-1], np.full_like(VCTRL, 1e-4), np.full_like(VCTRL, 0.4),
                     (6e-5, 1.6e-4), (0.6, 0.6), (5e-14, 5e-14))


def test_no_crossing_in_range_raises():
    with pytest.raises(ValueError):
        linear_tuning().vctrl_at(100e9)


# JITTER

def test_impulse_sensitivity_of_a_sinusoid():
    # S = 2 w0 A for a sinusoid of node amplitude A, so Gamma_rms = sqrt(2) / N
    freq, amplitude = 700e6, 0.09
    slope = 2 * 2 * math.pi * freq * amplitude
    assert model.impulse_sensitivity_rms(slope, amplitude, freq) == pytest.approx(
        math.sqrt(2) / 4, rel=1e-12)
    assert model.impulse_sensitivity_rms(2 * slope, amplitude, freq) == pytest.approx(
        math.sqrt(2) / 8, rel=1e-12)


def test_period_jitter_known_value():
    # 4 S_i / (N C^2 S^2 f0) with 1e-23 A^2/Hz, 90 fF, 0.8 V/ns and 700 MHz: 1.876 ps
    sigma = model.period_jitter(1e-23, 90e-15, 0.09, 0.8e9, 700e6)
    expected = math.sqrt(4 * 1e-23 / (4 * (90e-15) ** 2 * (0.8e9) ** 2 * 700e6))
    assert sigma == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(1.876e-12, rel=1e-3)


def test_period_jitter_scales_with_slope_capacitance_and_noise():
    sigma = model.period_jitter(1e-23, 90e-15, 0.09, 0.8e9, 700e6)
    assert model.period_jitter(1e-23, 90e-15, 0.09, 0.4e9, 700e6) == pytest.approx(2 * sigma)
    assert model.period_jitter(1e-23, 180e-15, 0.09, 0.8e9, 700e6) == pytest.approx(sigma / 2)
    assert model.period_jitter(4e-23, 90e-15, 0.09, 0.8e9, 700e6) == pytest.approx(2 * sigma)
    # the amplitude enters Gamma_rms and q_max alike, and drops out
    assert model.period_jitter(1e-23, 90e-15, 0.18, 0.8e9, 700e6) == pytest.approx(sigma)


def test_excess_noise_factor_of_a_resistor_is_one():
    kelvin = 300.0
    assert model.excess_noise_factor(4 * model.BOLTZMANN * kelvin * 1e-3, 1e-3, kelvin) \
        == pytest.approx(1.0)


@pytest.mark.parametrize("position", range(5))
def test_period_jitter_rejects_a_missing_input(position):
    arguments = [1e-23, 90e-15, 0.09, 0.8e9, 700e6]
    arguments[position] = 0.0
    with pytest.raises(ValueError):
        model.period_jitter(*arguments)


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


def test_pin_admittance_of_a_known_load():
    # 10 fF and 5 uS at 700 MHz, fed through 1 kohm
    freq, capacitance, conductance, resistance = 700e6, 10e-15, 5e-6, 1e3
    t = np.arange(0, 50e-9, 5e-12)
    omega = 2 * np.pi * freq
    pin = 1.69 + 0.09 * np.sin(omega * t)
    current = 0.09 * (conductance * np.sin(omega * t) + omega * capacitance * np.cos(omega * t))
    source = pin + resistance * current
    admittance = model_bench.pin_admittance(t, pin, source, resistance, freq, 20e-9)
    assert admittance.imag / omega == pytest.approx(capacitance, rel=1e-3)
    assert admittance.real == pytest.approx(conductance, rel=1e-3)
    # source and pin swapped read a negative load
    swapped = model_bench.pin_admittance(t, source, pin, resistance, freq, 20e-9)
    assert swapped.imag < 0 and swapped.real < 0


def test_pin_admittance_without_a_whole_period_raises():
    t = np.arange(0, 50e-9, 5e-12)
    with pytest.raises(ValueError):
        model_bench.pin_admittance(t, np.sin(t * 1e9), np.sin(t * 1e9), 1e3, 700e6, 1e-9)


def test_clock_load_lines_put_the_conductance_across_each_stage():
    load = model_bench.ClockLoad({node: 10e-15 for node in model_bench.NODES},
                                 {1: 4e-6, 2: 0.0, 3: 4e-6, 4: 8e-6})
    lines = load.lines().splitlines()
    assert "cload_s2n xbias.s2n 0 1e-14" in lines
    assert "rload_s1 xbias.s1p xbias.s1n 500000" in lines
    assert "rload_s4 xbias.s4p xbias.s4n 250000" in lines
    assert not any(line.startswith("rload_s2") for line in lines)


@pytest.mark.parametrize("order", [1, -1])
def test_next_trial_brackets_between_the_closest_trials(order):
    trials = [(0.70, 380e6), (0.80, 560e6), (0.74, 450e6), (0.95, 820e6)][::order]
    # closest below 500 MHz is 450 at 0.74 V, closest above 560 at 0.80 V
    expected = 0.74 + (500e6 - 450e6) * (0.80 - 0.74) / (560e6 - 450e6)
    assert model_bench.next_trial(trials, 500e6, 2e9) == pytest.approx(expected)


def test_next_trial_steps_along_the_slope_and_past_a_stall():
    assert model_bench.next_trial([(0.80, 600e6)], 700e6, 2e9) == pytest.approx(0.85)
    assert model_bench.next_trial([(0.80, 800e6)], 700e6, 2e9) == pytest.approx(0.75)
    assert model_bench.next_trial([(0.50, 0.0)], 400e6, 2e9) == pytest.approx(0.55)
    # a stalled low end bisects
    assert model_bench.next_trial([(0.50, 0.0), (0.70, 450e6)], 400e6, 2e9) == \
        pytest.approx(0.60)


def ring_record(freq=700e6, amplitude=0.09, common_mode=1.69, stop=150e-9, step=5e-12):
    t = np.arange(0, stop, step)
    names = model_bench.wave_vectors("xbias.", "vbp")
    record = {"time": t}
    for index, name in enumerate(names["nodes"]):
        stage, side = divmod(index, 2)
        phase = -np.pi / 4 * stage + (np.pi if side else 0.0)
        record[name] = common_mode + amplitude * np.sin(2 * np.pi * freq * t + phase)
    record[names["vrep"]] = np.full_like(t, 1.4)
    record[names["vbn"]] = np.full_like(t, 0.8)
    record[names["vbp"]] = np.full_like(t, 0.5)
    record[names["tail"]] = np.full_like(t, 110e-6)
    return record, names


def test_ring_wave_of_four_sine_stages():
    record, names = ring_record()
    wave = model_bench.ring_wave(record, names, 0.87, 1.8, 125e-9)
    assert wave.freq == pytest.approx(700e6, rel=1e-6)
    # differential slope 2 w0 A, node amplitude A
    assert wave.slope == pytest.approx(2 * 2 * np.pi * 700e6 * 0.09, rel=1e-3)
    assert wave.amplitude == pytest.approx(0.09, rel=1e-3)
    assert wave.common_mode == pytest.approx(1.69, abs=1e-4)
    assert wave.swing == pytest.approx(0.4)
    assert wave.current == pytest.approx(110e-6)
    assert (wave.vbn, wave.vbp) == (pytest.approx(0.8), pytest.approx(0.5))


def test_ring_wave_of_a_stalled_ring_raises():
    record, names = ring_record(amplitude=0.0)
    with pytest.raises(measure.NotOscillatingError):
        model_bench.ring_wave(record, names, 0.87, 1.8, 125e-9)


@pytest.mark.parametrize("fraction", [0.0, 0.25, 1.0])
def test_load_between_blends_every_node_and_stage(fraction):
    low = model_bench.ClockLoad({node: 8e-15 for node in model_bench.NODES},
                                {stage: 2e-6 for stage in range(1, 5)}, 0.08)
    high = model_bench.ClockLoad({node: 12e-15 for node in model_bench.NODES},
                                 {stage: 6e-6 for stage in range(1, 5)}, 0.10)
    load = model_bench.load_between(low, high, fraction)
    assert load.capacitance["s3n"] == pytest.approx(8e-15 + 4e-15 * fraction)
    assert load.conductance[4] == pytest.approx(2e-6 + 4e-6 * fraction)
    assert load.pin_amplitude == pytest.approx(0.08 + 0.02 * fraction)
    # from the other end, the same point
    back = model_bench.load_between(high, low, 1 - fraction)
    assert back.capacitance["s1p"] == pytest.approx(load.capacitance["s1p"])


def flat_load(capacitance, conductance):
    return model_bench.ClockLoad({node: capacitance for node in model_bench.NODES},
                                 {stage: conductance for stage in range(1, 5)})


@pytest.mark.parametrize("order", [1, -1])
def test_load_at_picks_the_bracketing_points(order):
    points = [(400e6, flat_load(9e-15, 3e-6)), (500e6, flat_load(9.2e-15, 4e-6)),
              (600e6, flat_load(9.6e-15, 6e-6)), (700e6, flat_load(10e-15, 10e-6))][::order]
    # 550 MHz lies halfway between the 500 and 600 MHz points
    load = model_bench.load_at(points, 550e6)
    assert load.capacitance["s4p"] == pytest.approx(9.4e-15)
    assert load.conductance[2] == pytest.approx(5e-6)
    # beyond the ends the end segments go on
    assert model_bench.load_at(points, 800e6).conductance[1] == pytest.approx(14e-6)
    assert model_bench.load_at(points, 300e6).capacitance["s1n"] == pytest.approx(8.8e-15)


def test_load_at_rejects_a_single_or_repeated_point():
    with pytest.raises(ValueError):
        model_bench.load_at([(400e6, flat_load(9e-15, 3e-6))], 550e6)
    with pytest.raises(ValueError):
        model_bench.load_at([(400e6, flat_load(9e-15, 3e-6)),
                             (400e6, flat_load(10e-15, 4e-6))], 550e6)


def test_fit_runs_span_the_band_and_leave_out_the_comparison():
    assert model_bench.FIT_FREQUENCIES[0] == model.BAND[0]
    assert model_bench.FIT_FREQUENCIES[-1] == model.BAND[1]
    assert len(model_bench.FIT_FREQUENCIES) >= 4
    assert model_bench.COMPARE_FREQUENCY not in model_bench.FIT_FREQUENCIES
    assert list(model_bench.FIT_FREQUENCIES) == sorted(model_bench.FIT_FREQUENCIES)


def test_corner_model_places_the_ends_first_and_loads_the_inner_runs(monkeypatch):
    # a converter of 1 uA/mV from 0.3 V and a ring whose k C bends in mid-band
    current = 20e-6 + 200e-6 * (VCTRL - 0.3)
    sweep = (VCTRL, current, np.full_like(VCTRL, 0.4))
    calls = []

    def measured_fit(sim, name, target, guess, slope, sweep, first_load=model_bench.NO_LOAD):
        calls.append((name, target, first_load))
        k = 0.5 + (0.01 if 400e6 < target < 700e6 else 0.0)
        i = target * 8 * k * 0.4 * 50e-15
        wave = model_bench.RingWave(vctrl=0.3 + (i - 20e-6) / 200e-6, freq=target, current=i,
                                    swing=0.4, vbn=0.8, vbp=0.5, common_mode=1.69,
                                    amplitude=0.09, slope=0.84e9)
        return wave, 50e-15, k, flat_load(target * 1e-23, target * 1e-14)

    monkeypatch.setattr(model_bench, "dc_sweep", lambda sim: sweep)
    monkeypatch.setattr(model_bench, "band_guess", lambda sim, sweep: (None, 2e9))
    monkeypatch.setattr(model_bench, "measured_fit", measured_fit)
    tuning, fits, ends = model_bench.corner_model(None)

    assert [call[0] for call in calls] == ["fit_400", "fit_700", "fit_500", "fit_600"]
    assert calls[0][2] is model_bench.NO_LOAD and calls[1][2] is model_bench.NO_LOAD
    # the inner runs start from the load interpolated between the ends: 5e-15 F at 500 MHz
    assert calls[2][2].capacitance["s1p"] == pytest.approx(5e-15)
    assert calls[3][2].conductance[3] == pytest.approx(6e-6)
    assert [fit[0].freq for fit in fits] == [400e6, 500e6, 600e6, 700e6]
    assert tuning.coefficient == (0.5, 0.51, 0.51, 0.5)
    assert ends.coefficient == (0.5, 0.5)
    # the bend shows in the four-point model and not in the one through the ends
    assert tuning.linearity_error_pct() > 0.3 > ends.linearity_error_pct()
