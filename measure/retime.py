"""Rise and fall delays of the retiming flip-flops at the gates they drive, and the overlap of each
complementary pair: Y and YB at the DAC, CH and CHB at the choppers."""

import sys

import numpy as np

from measure import wrdata
from measure.edges import BadRun, crossings, first_after, supply
from measure.post import report

# each pair: its two outputs and the input they load, Y = D and CH = CHOP
PAIRS = (("y", "yb", "d"), ("ch", "chb", "chop"))


def pair_delays(time, signals, loads, ends, half, pair):
    """Delays {output: {rising: [...]}} and the overlaps of one complementary pair."""
    true, false, source = pair
    edges = {name: (crossings(time, signals[name], half, True), crossings(time, signals[name], half, False))
             for name in (true, false)}
    delays = {true: {True: [], False: []}, false: {True: [], False: []}}
    overlaps = []
    # the first load only sets the flip-flop's starting state
    for start in loads[1:]:
        later = ends[ends > start]
        if later.size == 0:
            break
        stop = float(later[0])
        bit = bool(np.interp(start, time, signals[source]) > half)
        moments = {}
        for name, value in ((true, bit), (false, not bit)):
            rises, falls = edges[name]
            moment = first_after(rises if value else falls, start, stop)
            level = np.interp(stop, time, signals[name])
            if (level > half) != value:
                raise BadRun(f"{name} is {level:.3f} V after loading {source} = {int(bit)} at {start:.4e} s")
            delays[name][value].append(moment - start)
            moments[name] = moment
        overlaps.append(abs(moments[true] - moments[false]))
    for name in delays:
        for value in (True, False):
            if not delays[name][value]:
                raise BadRun(f"no {'rising' if value else 'falling'} edge of {name} was loaded")
    return delays, overlaps


def measure(table):
    time = table["time"]
    names = ("ckb",) + tuple(name for pair in PAIRS for name in pair)
    signals = dict(zip(names, wrdata.need(table, *(f"v({name})" for name in names))))
    vdd = supply(table, "v(vddret)")
    half = vdd / 2

    loads = crossings(time, signals["ckb"], half, rising=True)
    ends = crossings(time, signals["ckb"], half, rising=False)
    figures = {}
    worst_half, worst_overlap = 0.0, 0.0
    for pair in PAIRS:
        delays, overlaps = pair_delays(time, signals, loads, ends, half, pair)
        half_difference = max(abs(np.mean(delays[name][True]) - np.mean(delays[name][False])) / 2
                              for name in delays)
        slowest = max(max(delays[name][value]) for name in delays for value in (True, False))
        worst_half = max(worst_half, half_difference)
        worst_overlap = max(worst_overlap, max(overlaps))
        figures[f"half_diff_{pair[0]}_ps"] = half_difference * 1e12
        figures[f"overlap_{pair[0]}_ps"] = max(overlaps) * 1e12
        figures[f"clk_to_{pair[0]}_ns"] = slowest * 1e9
    figures["half_diff_ps"] = worst_half * 1e12
    figures["overlap_ps"] = worst_overlap * 1e12
    return figures


def main():
    return report("retime", measure, "retime.txt")


if __name__ == "__main__":
    sys.exit(main())
