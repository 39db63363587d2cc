"""Loop gain from two injections (Middlebrook), its unity-gain frequency and phase margin, and the
operating-point checks that the integrator benches share."""

import numpy as np

from measure.wrdata import BadData

SERVO_LIMIT = 10e-3          # V, largest OUTP - OUTN the servo may leave at the operating point


def voltage_ratio(driver, load):
    """Tv = -v(driver side) / v(load side) of a series voltage injection."""
    load = np.asarray(load)
    if np.any(load == 0):
        raise BadData("voltage injection: zero on the load side")
    return -np.asarray(driver) / load


def current_ratio(into_driver, into_load):
    """Ti = i(into the driver) / i(into the load) of a shunt current injection."""
    into_load = np.asarray(into_load)
    if np.any(into_load == 0):
        raise BadData("current injection: no current into the load")
    return np.asarray(into_driver) / into_load


def combine(tv, ti):
    """Middlebrook's loop gain from the voltage and current injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def check_frequency(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3:
        raise BadData("loop gain: fewer than three frequencies")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise BadData("loop gain: a frequency is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise BadData("loop gain: frequencies are not increasing")
    return frequency


def unwrapped_phase(gain):
    """Phase in degrees, unwrapped, with the first point taken in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(gain)))


def crossover(frequency, gain):
    """Return (ugf, pm_deg) at the highest frequency where |T| falls through 1.

    Interpolation is linear in log f for log |T| and for the phase. A loop gain that never falls
    through 1, or falls through it more than once, is refused.
    """
    frequency = check_frequency(frequency)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != frequency.shape:
        raise BadData("loop gain: length differs from the frequencies")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise BadData("loop gain: zero, nan or inf")

    magnitude = np.log10(np.abs(gain))
    above = magnitude > 0
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise BadData("loop gain: |T| never falls through 1 in the sweep")
    if falls.size > 1:
        raise BadData(f"loop gain: |T| falls through 1 {falls.size} times")
    k = falls[0]
    if np.any(above[k + 1:]):
        raise BadData("loop gain: |T| rises above 1 again after the crossover")

    log_f = np.log10(frequency)
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    phase = unwrapped_phase(gain)
    ugf = 10 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
    phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
    return ugf, 180.0 + phase_at


def check_servo(vod):
    """The servo must null OUTP - OUTN to within SERVO_LIMIT at the operating point."""
    vod = np.atleast_1d(np.asarray(vod, dtype=float))
    worst = vod[np.argmax(np.abs(vod))]
    if abs(worst) > SERVO_LIMIT:
        raise BadData(f"servo left OUTP - OUTN = {worst * 1e3:.2f} mV at the operating point")
    return worst


