"""Settling time, output current and start-up current of the bias after a supply ramp."""

import sys

import numpy as np

from measure import wrdata
from measure.post import report

RAMP_START = 0.0       # the bench's supply ramp starts here
RAMP_END = 10e-6       # and ends here
FINAL = 60e-6          # the settled value is read here, at the run's end
VOCM_AT = 20e-6        # output common mode is read here
BAND = 0.01            # settled: within 1% of the final value
HOLD = 10e-6           # the current must stay inside the band this long before the run ends
STARTED = 0.1e-6       # a bias that never started sits at nA


class BadRun(ValueError):
    pass


def last_entry(time, current, final_at=FINAL, band=BAND, hold=HOLD):
    """Moment at which the current last enters the band around its final value."""
    if time[-1] < final_at * (1 - 1e-9):
        raise BadRun(f"run ends at {time[-1] * 1e6:.3g} us, before {final_at * 1e6:.3g} us")
    final = np.interp(final_at, time, current)
    if final < 0:
        raise BadRun(f"output current is {final * 1e6:.3g} uA at {final_at * 1e6:.3g} us: it flows the wrong way")
    if final < STARTED:
        raise BadRun(f"output current is {final * 1e9:.3g} nA at {final_at * 1e6:.3g} us: the bias did not start")

    inside_run = time <= final_at
    time, deviation = time[inside_run], current[inside_run] - final
    limit = band * final
    outside = np.flatnonzero(np.abs(deviation) > limit)
    if outside.size == 0:
        return time[0]
    k = outside[-1]
    if k == len(time) - 1:
        raise BadRun("the current is outside the band at the end of the run: it never settled")

    # last entry into the band, interpolated on the edge it crossed
    edge = np.sign(deviation[k]) * limit
    entry = time[k] + (edge - deviation[k]) * (time[k + 1] - time[k]) / (deviation[k + 1] - deviation[k])
    if entry > final_at - hold:
        raise BadRun(f"the current entered the band at {entry * 1e6:.3g} us, too late to call it settled")
    return entry


def measure(table):
    time = table["time"]
    ibias, istart, outp, outn = wrdata.need(table, "ibias", "istart", "v(outp)", "v(outn)")
    if not time[0] <= VOCM_AT <= time[-1]:
        raise BadRun(f"run ends at {time[-1] * 1e6:.3g} us, before {VOCM_AT * 1e6:.3g} us")
    entry = last_entry(time, ibias)
    return {
        "settle_us": max(0.0, entry - RAMP_END) * 1e6,
        "settle_from_start_us": max(0.0, entry - RAMP_START) * 1e6,
        "ibias_ua": np.interp(FINAL, time, ibias) * 1e6,
        "vocm_v": np.interp(VOCM_AT, time, (outp + outn) / 2),
        "istart_ua": np.interp(FINAL, time, istart) * 1e6,
    }


def main():
    return report("bias_start", measure, "bias_start.txt")


if __name__ == "__main__":
    sys.exit(main())
