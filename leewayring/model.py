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


def _line_through(x, points):
    """Straight line through two (x, y) points, evaluated at x."""
    (x0, y0), (x1, y1) = points
    if x0 == x1:
        raise ValueError("two fit points at one current")
    return y0 + (y1 - y0) * (np.asarray(x, dtype=float) - x0) / (x1 - x0)


@dataclass
class Tuning:
    """f(Vctrl) of one corner.

    vctrl, current and swing are the converter's tail current and the
    replica's swing from a DC sweep. fit_current holds the two tail
    currents of the core runs, with the waveform coefficient and the node
    capacitance at each; both are interpolated linearly in I.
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
        for name in ("fit_current", "coefficient", "capacitance"):
            values = getattr(self, name)
            if len(values) != 2 or not all(value > 0 for value in values):
                raise ValueError(f"{name} needs two positive values")

    def current_at(self, vctrl):
        return np.interp(vctrl, self.vctrl, self.current)

    def swing_at(self, vctrl):
        return np.interp(vctrl, self.vctrl, self.swing)

    def frequency(self, vctrl):
        current = self.current_at(vctrl)
        k = _line_through(current, zip(self.fit_current, self.coefficient))
        c = _line_through(current, zip(self.fit_current, self.capacitance))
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

    def linearity_error_pct(self, step=0.002):
        """Worst deviation from the least-squares line over the band, of reading."""
        low, high = (self.vctrl_at(freq) for freq in BAND)
        vctrl = np.linspace(low, high, max(3, round((high - low) / step) + 1))
        return measure.line_fit_error_pct(vctrl, self.frequency(vctrl))


# PERIOD JITTER

def period_jitter(noise_density, current, freq, coefficient):
    """RMS period jitter of the ring, in seconds.

    noise_density is the one-sided differential noise current density of
    one cell at its switching point (A^2/Hz). Each of the 2N transitions of
    a period integrates it over a stage delay 1/(2 N f0) on the node
    capacitance C = I / (2 N k Vsw f0) while the differential voltage slews
    through 2 Vsw, which gives sigma_T^2 = k^2 S_i / (2 I^2 f0). With
    S_i = 4 kT gamma g this is the ring equation kT/(I f0) times 2 k^2 gamma g / I.
    """
    if min(noise_density, current, freq, coefficient) <= 0:
        raise ValueError("noise, current, frequency and k must be positive")
    return np.sqrt(coefficient**2 * noise_density / (2 * current**2 * freq))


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
