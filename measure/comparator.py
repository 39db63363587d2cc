"""Resolve time, decision polarity and supply current of the comparator bench, at both ends of the
OTA's output common mode; the rows judge the worse of the two. The resolve time is that of the 1 mV
inputs, among them those right after an input of the integrator's largest swing."""

import sys

import numpy as np

from measure import wrdata
from measure.edges import BadRun, crossings, mean_over, supply
from measure.post import check_log, report

SETTLED = 0.1        # Q and QB within 10% of the supply of their final levels
SMALLEST_INPUT = 0.5e-3
# the resolve time is taken from inputs up to this size, the bench's 1 mV
SMALL_INPUT = 2e-3
# an input of the integrator's largest swing, the bench's 115 mV
LARGE_INPUT = 0.1
# the bench's two runs: table, input common mode it must hold
RUNS = {"low": ("comparator_low.txt", 0.54), "high": ("comparator_high.txt", 0.60)}
COMMON_MODE_TOLERANCE = 2e-3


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
    after_large = {1: [], 0: []}
    previous = previous_input = None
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
        if previous is not None and got != previous and abs(wanted_input) <= SMALL_INPUT:
            resolve[got].append(settle)
            if abs(previous_input) >= LARGE_INPUT:
                after_large[got].append(settle)
        previous, previous_input = got, wanted_input
    for decisions, where in ((resolve, ""), (after_large, " right after a large input")):
        for value, name in ((1, "positive"), (0, "negative")):
            if not decisions[value]:
                raise BadRun(f"no {name} small decision that moved the latch{where}")

    # whole clock periods of a small input, leaving out the first: a 115 mV decision draws 6 to 16% less
    periods = [(start, stop) for start, stop in zip(rises[1:-1], rises[2:])
               if abs(float(np.interp(start, time, diff))) <= SMALL_INPUT]
    if not periods:
        raise BadRun("no whole clock period of a small input to take the supply current over")
    charge = sum(mean_over(time, current, start, stop) * (stop - start) for start, stop in periods)
    idd = -charge / sum(stop - start for start, stop in periods)
    return {
        "resolve_ns": max(max(resolve[1]), max(resolve[0])) * 1e9,
        "resolve_after_large_ns": max(max(after_large[1]), max(after_large[0])) * 1e9,
        "idd_ua": idd * 1e6,
    }


def common_mode(table):
    """The input common mode the run was made at, from the sources ahead of the wire's resistance."""
    inp, inn = wrdata.need(table, "v(inpsrc)", "v(innsrc)")
    level = (inp + inn) / 2
    if np.ptp(level) > COMMON_MODE_TOLERANCE:
        raise BadRun(f"the input common mode moves by {np.ptp(level) * 1e3:.2f} mV in one run")
    return float(np.median(level))


def worst(by_run):
    """The largest resolve times and the largest current of the runs, with each run's own."""
    if not by_run:
        raise BadRun("no run to judge")
    figures = {name: max(run[name] for run in by_run.values())
               for name in ("resolve_ns", "resolve_after_large_ns", "idd_ua")}
    for name, run in by_run.items():
        figures[f"resolve_{name}_cm_ns"] = run["resolve_ns"]
        figures[f"resolve_after_large_{name}_cm_ns"] = run["resolve_after_large_ns"]
        figures[f"idd_{name}_cm_ua"] = run["idd_ua"]
    return figures


def measure_runs(folder):
    check_log(folder / "run.log")
    by_run = {}
    for name, (file, level) in RUNS.items():
        table = wrdata.read(folder / file)
        held = common_mode(table)
        if abs(held - level) > COMMON_MODE_TOLERANCE:
            raise BadRun(f"{file}: input common mode {held:.4f} V, the run is meant at {level:.2f} V")
        by_run[name] = measure(table)
    return worst(by_run)


def main():
    return report("comparator", measure_runs)


if __name__ == "__main__":
    sys.exit(main())
