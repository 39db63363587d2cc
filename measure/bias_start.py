"""Settling time, output current and the start device's gate-source voltage of the bias after a supply ramp, and its line
sensitivity from two supply steps made after the settled value is read."""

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
LINE_HIGH_AT = 70e-6   # the end of the step up, 61 to 71 us
LINE_LOW_AT = 80e-6    # the end of the step down, 71 to 81 us
LINE_SETTLE = 4e-6     # each level must be flat over its last 4 us
LINE_FLAT = 0.02       # to 2% of the change between the levels
LINE_STEP_MIN = 0.01   # V, the least supply step that gives a figure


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


def line_sensitivity(time, current, supply, nominal):
    """Relative change of the current per volt of supply, in %/V, between the ends of the two steps."""
    if time[-1] < LINE_LOW_AT * (1 - 1e-9):
        raise BadRun(f"run ends at {time[-1] * 1e6:.3g} us, before the supply steps end at {LINE_LOW_AT * 1e6:.3g} us")
    levels = {}
    for name, at in (("high", LINE_HIGH_AT), ("low", LINE_LOW_AT)):
        levels[name] = (np.interp(at, time, current), np.interp(at, time, supply),
                        np.interp(at - LINE_SETTLE, time, current))
    (i_high, v_high, i_high_before), (i_low, v_low, i_low_before) = levels["high"], levels["low"]
    step = v_high - v_low
    if step < LINE_STEP_MIN:
        raise BadRun(f"the supply is {v_high:.4f} V and {v_low:.4f} V at the ends of the steps: no step up and down")
    change = abs(i_high - i_low)
    for name, (now, _, before) in levels.items():
        if abs(now - before) > LINE_FLAT * change + 1e-5 * nominal:
            raise BadRun(f"the current still moves by {(now - before) * 1e9:.3g} nA at the end of the {name} step")
    return (i_high - i_low) / nominal / step * 100


def measure(table):
    time = table["time"]
    ibias, startvgs, outp, outn, vdd = wrdata.need(table, "ibias", "startvgs", "v(outp)", "v(outn)", "v(vdd)")
    if not time[0] <= VOCM_AT <= time[-1]:
        raise BadRun(f"run ends at {time[-1] * 1e6:.3g} us, before {VOCM_AT * 1e6:.3g} us")
    entry = last_entry(time, ibias)
    final = np.interp(FINAL, time, ibias)
    return {
        "settle_us": max(0.0, entry - RAMP_END) * 1e6,
        "settle_from_start_us": max(0.0, entry - RAMP_START) * 1e6,
        "ibias_ua": final * 1e6,
        "vocm_v": np.interp(VOCM_AT, time, (outp + outn) / 2),
        # the start device is off once its gate sits well under its source plus a threshold
        "start_vgs_mv": np.interp(FINAL, time, startvgs) * 1e3,
        "line_pct_per_v": line_sensitivity(time, ibias, vdd, final),
    }


def main():
    return report("bias_start", measure, "bias_start.txt")


if __name__ == "__main__":
    sys.exit(main())
