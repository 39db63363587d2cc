"""The chopper's phases against the DAC's edge (bench chop_edges): each edge of CH and CHB after the
first load, and its distance to the nearest edge of Y or YB. The chop must move on the DAC's edge."""

import sys

import numpy as np

from measure import wrdata
from measure.edges import BadRun, crossings, supply
from measure.post import report


def edges_after(time, signal, level, start):
    both = np.concatenate((crossings(time, signal, level, True), crossings(time, signal, level, False)))
    return np.sort(both[both > start])


def measure(table):
    time = table["time"]
    ckb, y, yb, ch, chb = wrdata.need(table, "v(ckb)", "v(y)", "v(yb)", "v(ch)", "v(chb)")
    vdd = supply(table, "v(vddret)")
    half = vdd / 2
    loads = crossings(time, ckb, half, rising=True)
    if loads.size < 3:
        raise BadRun(f"{loads.size} loads of the flip-flops, need at least three")
    # the first load only sets the flip-flops' starting state
    start = (loads[0] + loads[1]) / 2
    dac = np.concatenate([edges_after(time, signal, half, start) for signal in (y, yb)])
    if dac.size == 0:
        raise BadRun("y and yb never move")
    skews = []
    for name, signal in (("ch", ch), ("chb", chb)):
        rises = crossings(time, signal, half, True)
        falls = crossings(time, signal, half, False)
        if not (rises > start).any() or not (falls > start).any():
            raise BadRun(f"{name} does not both rise and fall after the first load")
        for edge in edges_after(time, signal, half, start):
            skews.append(np.min(np.abs(dac - edge)))
    return {"skew_ps": max(skews) * 1e12}


def main():
    return report("chop_edges", measure, "chop_edges.txt")


if __name__ == "__main__":
    sys.exit(main())
