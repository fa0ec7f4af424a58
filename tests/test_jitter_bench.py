import numpy as np
import pytest

from leewayring import jitter_bench, measure


def test_noise_samples_follow_the_sample_and_hold_rule():
    # sigma = sqrt(S / (2 dt)): 1.16 uA for 1.34e-23 A^2/Hz at 5 ps
    samples = jitter_bench.noise_samples(1.34e-23, 5e-12, 700e-9, 4)
    assert samples.shape == (4, 140001)
    assert np.std(samples) == pytest.approx(np.sqrt(1.34e-23 / 1e-11), rel=0.01)
    # one-sided density near DC, from the mean periodogram of 1 ns blocks
    blocks = samples[0, :140000].reshape(-1, 200)
    density = 2 * 5e-12 * np.mean(np.abs(np.fft.rfft(blocks, axis=1)[:, 1:10]) ** 2) / 200
    assert density == pytest.approx(1.34e-23, rel=0.05)


def test_noise_samples_are_seeded_and_the_sources_independent():
    first = jitter_bench.noise_samples(1e-23, 5e-12, 10e-9, 4)
    again = jitter_bench.noise_samples(1e-23, 5e-12, 10e-9, 4)
    other = jitter_bench.noise_samples(1e-23, 5e-12, 10e-9, 4, seed=2)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert abs(np.corrcoef(first[0], first[1])[0, 1]) < 0.1


def test_noise_samples_reject_a_missing_density():
    with pytest.raises(ValueError):
        jitter_bench.noise_samples(0.0, 5e-12, 10e-9, 4)


def test_source_lines_cross_every_stage(tmp_path):
    samples = jitter_bench.noise_samples(1e-23, 5e-12, 1e-9, 4)
    paths = jitter_bench.write_sources(tmp_path, samples, 5e-12)
    text = jitter_bench.source_lines(paths)
    for stage in range(1, 5):
        assert f"anoise_s{stage} [%id(xvco.s{stage}n xvco.s{stage}p)] noise_s{stage}" in text
    back = np.loadtxt(paths[2])
    assert back[-1, 0] == pytest.approx(1e-9)
    assert back[:, 1] == pytest.approx(samples[2], rel=1e-5)


@pytest.mark.parametrize("lead", [0, 1])
def test_period_difference_spread_drops_a_shared_drift(lead):
    rng = np.random.default_rng(3)
    period = 1 / 700e6
    # both runs drift by 5 % over the record, the noisy one also jitters by 2 ps a period
    drift = period * (1 + 0.05 * np.linspace(0, 1, 400))
    quiet = np.cumsum(drift)
    noisy = np.cumsum(drift + 2e-12 * rng.standard_normal(400))
    spread, count = jitter_bench.period_difference_spread(noisy[lead:], quiet)
    assert spread == pytest.approx(2e-12, rel=0.15)
    assert count == 399 - lead
    # the drift alone reads as a spread in either run
    assert np.std(np.diff(quiet)) > 5 * 2e-12


def test_period_difference_spread_of_short_runs_raises():
    with pytest.raises(measure.NotOscillatingError):
        jitter_bench.period_difference_spread([0.0, 1e-9], [0.0, 1e-9, 2e-9])
