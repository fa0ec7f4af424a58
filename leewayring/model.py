from dataclasses import dataclass

import numpy as np

from leewayring import measure

STAGES = 4
BOLTZMANN = 1.380649e-23
BAND = (400e6, 700e6)
VCTRL_RANGE = (0.3, 1.2)
VBP_TOLERANCE = 1.5e-3  # VBP error that moves the period by about 1 %


# DELAY LAW

def ring_frequency(current, swing, coefficient, capacitance):
    """f = I / (2 N k Vsw C)."""
    return current / (2 * STAGES * coefficient * swing * capacitance)


def waveform_coefficient(current, swing, capacitance, freq):
    """k = I / (2 N Vsw C f), the delay law solved for k."""
    return current / (2 * STAGES * swing * capacitance * freq)


def _piecewise(x, xs, ys):
    """Piecewise-linear interpolation through (xs, ys), the end segments extended."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    x = np.asarray(x, dtype=float)
    segment = np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2)
    fraction = (x - xs[segment]) / (xs[segment + 1] - xs[segment])
    return ys[segment] + fraction * (ys[segment + 1] - ys[segment])


@dataclass
class Tuning:
    """f(Vctrl) of one corner.

    vctrl, current and swing are the converter's tail current and the
    replica's swing from a DC sweep. fit_current holds the tail currents of
    the core runs, rising, with the waveform coefficient and the node
    capacitance at each; both are interpolated linearly in I between them
    and extended along the end segments.
    """
    vctrl: np.ndarray
    current: np.ndarray
    swing: np.ndarray
    fit_current: tuple
    coefficient: tuple
    capacitance: tuple

    def __post_init__(self):
        self.vctrl = np.asarray(self.vctrl, dtype=float)
        self.current = np.asarray(self.current, dtype=float)
        self.swing = np.asarray(self.swing, dtype=float)
        if not (self.vctrl.shape == self.current.shape == self.swing.shape):
            raise ValueError("vctrl, current and swing differ in length")
        if len(self.vctrl) < 2 or np.any(np.diff(self.vctrl) <= 0):
            raise ValueError("vctrl must rise through two points or more")
        if np.any(self.current <= 0) or np.any(self.swing <= 0):
            raise ValueError("current and swing must be positive")
        lengths = set()
        for name in ("fit_current", "coefficient", "capacitance"):
            values = getattr(self, name)
            if len(values) < 2 or not all(value > 0 for value in values):
                raise ValueError(f"{name} needs two positive values or more")
            lengths.add(len(values))
        if len(lengths) != 1:
            raise ValueError("fit_current, coefficient and capacitance differ in length")
        if np.any(np.diff(self.fit_current) <= 0):
            raise ValueError("fit currents must rise")

    def current_at(self, vctrl):
        return np.interp(vctrl, self.vctrl, self.current)

    def swing_at(self, vctrl):
        return np.interp(vctrl, self.vctrl, self.swing)

    def frequency(self, vctrl):
        current = self.current_at(vctrl)
        k = _piecewise(current, self.fit_current, self.coefficient)
        c = _piecewise(current, self.fit_current, self.capacitance)
        return ring_frequency(current, self.swing_at(vctrl), k, c)

    def curve(self, step=0.02):
        low, high = VCTRL_RANGE
        vctrl = low + step * np.arange(round((high - low) / step) + 1)
        return vctrl, self.frequency(vctrl)

    def vctrl_at(self, freq, step=0.002):
        vctrl, model = self.curve(step)
        return measure.band_crossing(vctrl, model, freq)

    def gain(self, vctrl, delta=0.01):
        """Tuning gain in Hz/V, by a central difference."""
        return (self.frequency(vctrl + delta) - self.frequency(vctrl - delta)) / (2 * delta)

    def band_fit(self, step=0.002):
        """Least-squares line of f over the band: (slope in Hz/V, worst deviation in %)."""
        low, high = (self.vctrl_at(freq) for freq in BAND)
        vctrl = np.linspace(low, high, max(3, round((high - low) / step) + 1))
        slope, _, error = measure.line_fit(vctrl, self.frequency(vctrl))
        return slope, error

    def linearity_error_pct(self, step=0.002):
        """Worst deviation from the least-squares line over the band, of reading."""
        return self.band_fit(step)[1]


# PERIOD JITTER

def impulse_sensitivity_rms(slope, amplitude, freq, stages=STAGES):
    """RMS impulse sensitivity of one cell's differential output, Gamma_rms.

    slope is the differential crossing slope S and amplitude the peak
    amplitude A of one node, so q_max = C A. A charge dq from outn to outp
    moves the differential output by 2 dq / C. Taken along the ring's
    trajectory it shifts the ring's time by 2 dq / C * v'(t) / sum_k v_k'(t)^2.
    With every stage a sinusoid of slope S at the crossing, 45 degrees apart,
    sum_k v_k'^2 = N S^2 / 2 at every instant, so
    Gamma(x) = w0 q_max dt/dq = (4 w0 A / (N S)) sin(x) and
    Gamma_rms = 2 sqrt(2) w0 A / (N S). A pure sinusoid (S = 2 w0 A) gives
    sqrt(2) / N. A full-swing ring, in which a crossing moved on one stage
    moves every later crossing, would read N / 2 times higher.
    """
    if min(slope, amplitude, freq) <= 0 or stages < 1:
        raise ValueError("slope, amplitude, frequency and stages must be positive")
    return 2 * np.sqrt(2) * 2 * np.pi * freq * amplitude / (stages * slope)


def period_jitter(noise_density, capacitance, amplitude, slope, freq, stages=STAGES):
    """RMS period jitter of the ring, in seconds.

    noise_density S_i is the one-sided differential noise current density of
    one cell at its switching point (A^2/Hz), white and stationary, one source
    across each of the N cells. Over one period each source moves the phase
    by a variance Gamma_rms^2 (S_i / 2) T / q_max^2, so
    sigma_T^2 = N Gamma_rms^2 S_i / (2 q_max^2 w0^2 f0) with q_max = C A,
    which reduces to 4 S_i / (N C^2 S^2 f0). With S_i = 4 kT gamma g_m this
    is the ring equation kT / (I f0) times 16 gamma g_m I / (N C^2 S^2).
    The figure is an estimate from .noise at one bias point, since ngspice's
    devices are silent in a transient run.
    """
    if min(noise_density, capacitance) <= 0:
        raise ValueError("noise density and capacitance must be positive")
    gamma_rms = impulse_sensitivity_rms(slope, amplitude, freq, stages)
    charge = capacitance * amplitude
    omega = 2 * np.pi * freq
    return np.sqrt(stages * gamma_rms**2 * noise_density / (2 * charge**2 * omega**2 * freq))


def excess_noise_factor(noise_density, conductance, kelvin):
    """gamma = S_i / (4 kT g)."""
    return noise_density / (4 * BOLTZMANN * kelvin * conductance)


# WAKE-UP

def settle_time(bias_delay, vbp_final, slew, unity_gain, tolerance=VBP_TOLERANCE):
    """Time for VBP to come within tolerance of its final value after EN.

    VBP rises from VSS at the slew rate until its error falls to the
    linear range slew / (2 pi f_u), then settles with the unity-gain time
    constant: t = t_bias + (V_final - V_lin) / slew + ln(V_lin / tol) / (2 pi f_u).
    """
    if min(vbp_final, slew, unity_gain, tolerance) <= 0 or bias_delay < 0:
        raise ValueError("wake-up parameters must be positive")
    omega = 2 * np.pi * unity_gain
    linear = min(slew / omega, vbp_final)
    return (bias_delay + (vbp_final - linear) / slew
            + max(np.log(linear / tolerance), 0) / omega)


def wake_time(vbp_settle, ring_start):
    """The clock settles once VBP has settled and the ring runs at full swing."""
    if vbp_settle <= 0 or ring_start <= 0:
        raise ValueError("settling and start times must be positive")
    return max(vbp_settle, ring_start)
