"""First window of a count run whose input is present from power-up: count error, latency and recovery."""

import sys

import numpy as np

from measure import count, wrdata
from measure.edges import BadRun
from measure.post import report

RAMP = 10e-6       # the bench's supply ramp, from t = 0
BAND = 4.0         # steps; a running loop stays within about 2, an overloaded one goes far beyond


def recovery(time, state, stop):
    """Time at which the integrator last came back inside the band before stop; the ramp's end if it never left."""
    inside = (time >= RAMP) & (time <= stop)
    if not inside.any():
        raise BadRun(f"no samples between the ramp's end and {stop:.3e} s")
    t, v = time[inside], np.abs(state[inside])
    out = np.flatnonzero(v > BAND)
    if out.size == 0:
        return RAMP
    k = out[-1]
    if k + 1 >= t.size:
        raise BadRun(f"the integrator is {v[k]:.1f} steps out at the window's start")
    return t[k] + (v[k] - BAND) * (t[k + 1] - t[k]) / (v[k] - v[k + 1])


def measure(table, window=count.WINDOW):
    figures = count.measure(table, window)

    time = table["time"]
    valid, outp, outn = wrdata.need(table, "v(valid)", "v(xmod.outp)", "v(xmod.outn)")
    t_valid = count.first_rise(time, valid)
    t_start = t_valid - (window - 0.5) * count.PERIOD
    state = (outn - outp) / count.STEP

    # sign kept: the side the input drove the integrator to while the loop was not yet running
    before = (time >= 0) & (time <= t_start)
    peak = state[before][np.argmax(np.abs(state[before]))]

    return {
        "err_counts": figures["err_counts"],
        "count": figures["count"],
        "v0_steps": figures["v0_steps"],
        "vin_mv": figures["vin_mv"],
        "latency_us": t_valid * 1e6,
        "recovery_us": recovery(time, state, t_start) * 1e6,
        "peak_steps": peak,
    }


def main():
    return report("count_powerup", measure, "count.txt")


if __name__ == "__main__":
    sys.exit(main())
