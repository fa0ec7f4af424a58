import math

import numpy as np
import pytest

from leewayring import clock_noise

F0 = 700e6
FREQS = np.arange(1, 4001) * F0 / 40       # to 100 f0


def test_white_noise_gives_root_two_edges():
    # 1e-16 V^2/Hz to 70 GHz is 2.65 mV rms at the output; gain 10 and 0.84 V/ns at the input
    density = np.full_like(FREQS, 1e-16)
    edge = math.sqrt(1e-16 * FREQS[-1]) / (10 * 0.84e9)
    sigma = clock_noise.period_jitter(FREQS, density, 10, 0.84e9, F0)
    assert sigma == pytest.approx(math.sqrt(2) * edge, rel=0.01)
    assert edge == pytest.approx(0.315e-12, rel=1e-3)


def test_period_jitter_scales_with_gain_slope_and_noise():
    density = np.full_like(FREQS, 1e-16)
    sigma = clock_noise.period_jitter(FREQS, density, 10, 0.84e9, F0)
    assert clock_noise.period_jitter(FREQS, density, 20, 0.84e9, F0) == pytest.approx(sigma / 2)
    assert clock_noise.period_jitter(FREQS, density, 10, 1.68e9, F0) == pytest.approx(sigma / 2)
    assert clock_noise.period_jitter(FREQS, 4 * density, 10, 0.84e9, F0) == \
        pytest.approx(2 * sigma)


def test_slow_noise_drops_out_of_the_period():
    # the same power below f0 / 100 and spread to 100 f0: the slow one moves whole periods
    freqs = np.linspace(0, 100 * F0, 400001)
    slow = np.where(freqs <= F0 / 100, 1e-16 * 10000, 0.0)
    white = np.full_like(freqs, 1e-16)
    slow_sigma = clock_noise.period_jitter(freqs, slow, 10, 0.84e9, F0)
    white_sigma = clock_noise.period_jitter(freqs, white, 10, 0.84e9, F0)
    assert slow_sigma < 0.05 * white_sigma


def test_noise_at_the_oscillation_frequency_drops_out_and_at_half_counts_double():
    # a narrow band at f0 repeats every period; one at f0 / 2 flips sign each period
    freqs = np.linspace(0, 2 * F0, 20001)
    at_f0 = np.where(np.abs(freqs - F0) < F0 / 1000, 1e-12, 0.0)
    at_half = np.where(np.abs(freqs - F0 / 2) < F0 / 1000, 1e-12, 0.0)
    power = np.sqrt(np.trapezoid(at_half, freqs))
    assert clock_noise.period_jitter(freqs, at_f0, 1, 1e9, F0) < 0.01 * power / 1e9
    assert clock_noise.period_jitter(freqs, at_half, 1, 1e9, F0) == \
        pytest.approx(2 * power / 1e9, rel=0.01)


@pytest.mark.parametrize("position", range(3))
def test_period_jitter_rejects_a_missing_input(position):
    arguments = [10, 0.84e9, F0]
    arguments[position] = 0.0
    with pytest.raises(ValueError):
        clock_noise.period_jitter(FREQS, np.full_like(FREQS, 1e-16), *arguments)


def test_period_jitter_rejects_a_garbled_spectrum():
    density = np.full_like(FREQS, 1e-16)
    with pytest.raises(ValueError):
        clock_noise.period_jitter(FREQS[::-1], density, 10, 0.84e9, F0)
    with pytest.raises(ValueError):
        clock_noise.period_jitter(FREQS, -density, 10, 0.84e9, F0)
    with pytest.raises(ValueError):
        clock_noise.period_jitter(FREQS, density[:-1], 10, 0.84e9, F0)
    density[5] = np.nan
    with pytest.raises(ValueError):
        clock_noise.period_jitter(FREQS, density, 10, 0.84e9, F0)


def test_buffer_deck_drives_stage_four_alone():
    deck = clock_noise.buffer_deck(0.87, 1.69, 1.5e-3, "op")
    assert "vin s4p s4n dc 1.500000e-03 ac 1" in deck
    assert "vs4n s4n cm 0" in deck
    assert "vcm cm 0 1.690000" in deck
    for node in ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n"):
        assert f"vhold_{node} {node} cm 0" in deck
    assert "vhold_s4" not in deck


def test_main_without_run_folder_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError):
        clock_noise.main()
