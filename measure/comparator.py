"""Resolve time, decision polarity and supply current of the comparator bench."""

import sys

import numpy as np

from measure import wrdata
from measure.edges import BadRun, crossings, mean_over, supply
from measure.post import report

SETTLED = 0.1        # Q and QB within 10% of the supply of their final levels
SMALLEST_INPUT = 0.5e-3


def decision(time, ck, q, qb, vdd, start, stop):
    """(q at the end of the evaluation, settle time after start) for one evaluation from start to stop."""
    inside = (time >= start) & (time <= stop)
    q_end = float(np.interp(stop, time, q))
    qb_end = float(np.interp(stop, time, qb))
    high, low = q_end > (1 - SETTLED) * vdd, q_end < SETTLED * vdd
    if not (high or low) or not (qb_end < SETTLED * vdd if high else qb_end > (1 - SETTLED) * vdd):
        raise BadRun(f"q {q_end:.3f} V and qb {qb_end:.3f} V at {stop:.4e} s are not a decision")
    q_final, qb_final = (vdd, 0.0) if high else (0.0, vdd)
    t = time[inside]
    away = (np.abs(q[inside] - q_final) > SETTLED * vdd) | (np.abs(qb[inside] - qb_final) > SETTLED * vdd)
    if not away.any():
        return int(high), 0.0
    last = np.flatnonzero(away)[-1]
    if last + 1 >= t.size:
        raise BadRun(f"q and qb still moving at {stop:.4e} s")
    # the moment the last signal out of its band enters it
    moments = []
    for signal, final in ((q[inside], q_final), (qb[inside], qb_final)):
        error = np.abs(signal - final) - SETTLED * vdd
        if error[last] > 0:
            moments.append(t[last] + error[last] * (t[last + 1] - t[last]) / (error[last] - error[last + 1]))
    return int(high), max(moments) - start


def measure(table):
    time = table["time"]
    ck, q, qb, diff, current = wrdata.need(table, "v(ck)", "v(q)", "v(qb)", "v(diff)", "i(vcmp)")
    vdd = supply(table, "v(vddcmp)")

    rises = crossings(time, ck, vdd / 2, rising=True)
    falls = crossings(time, ck, vdd / 2, rising=False)
    if rises.size < 3:
        raise BadRun(f"{rises.size} clock rises, need at least three")

    # the first evaluation only sets the latch's starting state
    resolve = {1: [], 0: []}
    previous = None
    for start in rises:
        later = falls[falls > start]
        if later.size == 0:
            break
        stop = float(later[0])
        wanted_input = float(np.interp(start, time, diff))
        if abs(wanted_input) < SMALLEST_INPUT:
            raise BadRun(f"input {wanted_input * 1e3:.3f} mV at {start:.4e} s is too small to expect a decision")
        wanted = int(wanted_input > 0)
        got, settle = decision(time, ck, q, qb, vdd, start, stop)
        if got != wanted:
            raise BadRun(f"q = {got} for an input of {wanted_input * 1e3:+.3f} mV at {start:.4e} s: wrong polarity")
        if previous is not None and got != previous:
            resolve[got].append(settle)
        previous = got
    for value, name in ((1, "positive"), (0, "negative")):
        if not resolve[value]:
            raise BadRun(f"no {name} decision that moved the latch")

    # whole clock periods, leaving out the first
    idd = -mean_over(time, current, rises[1], rises[-1])
    return {
        "resolve_ns": max(max(resolve[1]), max(resolve[0])) * 1e9,
        "idd_ua": idd * 1e6,
    }


def main():
    return report("comparator", measure, "comparator.txt")


if __name__ == "__main__":
    sys.exit(main())
