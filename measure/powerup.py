"""First window of a count run whose input is present from power-up: count error, latency and recovery."""

import sys

import numpy as np

from measure import count, wrdata
from measure.edges import BadRun, crossings
from measure.post import report

RAMP = 10e-6       # the bench's supply ramp, from t = 0
BAND = 4.0         # steps; a running loop stays within about 2, an overloaded one goes far beyond
RREF = 399e3
# line fits either side of a chop edge, clear of the comparator's kick 250 ns either side
BEFORE = (-150e-9, -20e-9)
AFTER = (60e-9, 200e-9)
LEAST_EDGES = 4    # of each direction in the window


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


def step_at(time, vod, edge):
    """The jump of vod at edge, between straight lines fitted just before and just after it."""
    ends = []
    for first, last in (BEFORE, AFTER):
        inside = (time >= edge + first) & (time <= edge + last)
        if np.count_nonzero(inside) < 3:
            raise BadRun(f"fewer than three samples {first * 1e9:+.0f} to {last * 1e9:+.0f} ns about the chop edge at {edge:.4e} s")
        slope, level = np.polyfit(time[inside] - edge, vod[inside], 1)
        ends.append(level)
    return ends[1] - ends[0]


def chop_offset(time, vod, ch, start, stop):
    """The OTA's offset as it adds to the input in the plain mode (CH low), from the chop steps.

    At each chop edge the OTA's input offset changes sign, and the integrator's output jumps by twice
    it (Cx/Cint neglected): up where CH falls, by 2 Vos. The front end balances at (1 + Rin/Rref) Vos.
    """
    vdd = float(np.max(ch))
    if vdd < 0.5:
        raise BadRun(f"ch reaches only {vdd:.3f} V: the chopper never ran")
    steps = {}
    for rising in (True, False):
        edges = crossings(time, ch, vdd / 2, rising)
        edges = edges[(edges > start) & (edges < stop)]
        if edges.size < LEAST_EDGES:
            raise BadRun(f"{edges.size} {'rising' if rising else 'falling'} chop edges in the window, need {LEAST_EDGES}")
        steps[rising] = np.mean([step_at(time, vod, edge) for edge in edges])
    return (1 + count.RIN / RREF) * (steps[False] - steps[True]) / 4


def measure(table, window=count.WINDOW):
    figures = count.measure(table, window)

    time = table["time"]
    valid, outp, outn, ch = wrdata.need(table, "v(valid)", "v(xmod.outp)", "v(xmod.outn)", "v(xmod.ch)")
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
        "offset_in_mv": chop_offset(time, outn - outp, ch, t_start, t_valid) * 1e3,
    }


def main():
    return report("count_powerup", measure, "count.txt")


if __name__ == "__main__":
    sys.exit(main())
