"""Rise and fall delays of the retiming flip-flop at the dac's gates, and the overlap of Y and YB."""

import sys

import numpy as np

from measure import wrdata
from measure.edges import BadRun, crossings, first_after, supply
from measure.post import report


def measure(table):
    time = table["time"]
    ckb, d, y, yb = wrdata.need(table, "v(ckb)", "v(d)", "v(y)", "v(yb)")
    vdd = supply(table, "v(vddret)")
    half = vdd / 2

    loads = crossings(time, ckb, half, rising=True)
    ends = crossings(time, ckb, half, rising=False)
    edges = {name: (crossings(time, signal, half, True), crossings(time, signal, half, False))
             for name, signal in (("y", y), ("yb", yb))}

    delays = {"y": {True: [], False: []}, "yb": {True: [], False: []}}
    overlaps = []
    # the first load only sets the flip-flop's starting state
    for start in loads[1:]:
        later = ends[ends > start]
        if later.size == 0:
            break
        stop = float(later[0])
        bit = bool(np.interp(start, time, d) > half)
        moments = {}
        for name, value in (("y", bit), ("yb", not bit)):
            rises, falls = edges[name]
            moment = first_after(rises if value else falls, start, stop)
            level = np.interp(stop, time, y if name == "y" else yb)
            if (level > half) != value:
                raise BadRun(f"{name} is {level:.3f} V after loading d = {int(bit)} at {start:.4e} s")
            delays[name][value].append(moment - start)
            moments[name] = moment
        overlaps.append(abs(moments["y"] - moments["yb"]))

    for name in delays:
        for value in (True, False):
            if not delays[name][value]:
                raise BadRun(f"no {'rising' if value else 'falling'} edge of {name} was loaded")
    half_difference = max(abs(np.mean(delays[name][True]) - np.mean(delays[name][False])) / 2 for name in delays)
    slowest = max(max(delays[name][value]) for name in delays for value in (True, False))
    return {
        "half_diff_ps": half_difference * 1e12,
        "overlap_ps": max(overlaps) * 1e12,
        "clk_to_y_ns": slowest * 1e9,
    }


def main():
    return report("retime", measure, "retime.txt")


if __name__ == "__main__":
    sys.exit(main())
