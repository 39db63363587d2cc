"""Settling time, output current and start-up current of the bias after a supply ramp."""

import sys

import numpy as np

from measure import wrdata
from measure.post import report

RAMP_END = 10e-6       # the bench's supply ramp ends here
FINAL = 60e-6          # the settled value is read here, at the run's end
VOCM_AT = 20e-6        # output common mode is read here
BAND = 0.01            # settled: within 1% of the final value
HOLD = 10e-6           # the current must stay inside the band this long before the run ends
STARTED = 0.1e-6       # a bias that never started sits at nA


class BadRun(ValueError):
    pass


def settle_time(time, current, start=RAMP_END, final_at=FINAL, band=BAND, hold=HOLD):
    """Time after start at which the current last enters the band around its final value."""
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
        return 0.0
    k = outside[-1]
    if k == len(time) - 1:
        raise BadRun("the current is outside the band at the end of the run: it never settled")

    # last exit from the band, interpolated on the edge it crossed
    edge = np.sign(deviation[k]) * limit
    t_exit = time[k] + (edge - deviation[k]) * (time[k + 1] - time[k]) / (deviation[k + 1] - deviation[k])
    if t_exit > final_at - hold:
        raise BadRun(f"the current left the band at {t_exit * 1e6:.3g} us, too late to call it settled")
    return max(0.0, t_exit - start)


def measure(table):
    time = table["time"]
    ibias, istart, outp, outn = wrdata.need(table, "ibias", "istart", "v(outp)", "v(outn)")
    if not time[0] <= VOCM_AT <= time[-1]:
        raise BadRun(f"run ends at {time[-1] * 1e6:.3g} us, before {VOCM_AT * 1e6:.3g} us")
    settle = settle_time(time, ibias)
    return {
        "settle_us": settle * 1e6,
        "ibias_ua": np.interp(FINAL, time, ibias) * 1e6,
        "vocm_v": np.interp(VOCM_AT, time, (outp + outn) / 2),
        "istart_ua": np.interp(FINAL, time, istart) * 1e6,
    }


def main():
    return report("bias_start", measure, "bias_start.txt")


if __name__ == "__main__":
    sys.exit(main())
