"""Skew between the clock buffer's two phases, and its supply current."""

import sys

from measure import wrdata
from measure.edges import BadRun, crossings, first_after, mean_over, supply
from measure.post import report


def measure(table):
    time = table["time"]
    clk, ck, ckb, current = wrdata.need(table, "v(clk)", "v(ck)", "v(ckb)", "i(vclk)")
    vdd = supply(table, "v(vddclk)")
    half = vdd / 2

    clk_rises, clk_falls = crossings(time, clk, half, True), crossings(time, clk, half, False)
    ck_edges = {True: crossings(time, ck, half, True), False: crossings(time, ck, half, False)}
    ckb_edges = {True: crossings(time, ckb, half, True), False: crossings(time, ckb, half, False)}
    if clk_rises.size < 3 or clk_falls.size < 2:
        raise BadRun(f"{clk_rises.size} clock rises and {clk_falls.size} falls, need three and two")

    # ck follows clk and ckb opposes it; each must move once before clk's next edge
    skews = []
    every = sorted([(t, True) for t in clk_rises] + [(t, False) for t in clk_falls])
    for (start, rising), (stop, _) in zip(every, every[1:]):
        skews.append(abs(first_after(ck_edges[rising], start, stop) - first_after(ckb_edges[not rising], start, stop)))

    idd = -mean_over(time, current, clk_rises[0], clk_rises[-1])
    return {"skew_ps": max(skews) * 1e12, "idd_ua": idd * 1e6}


def main():
    return report("clkbuf", measure, "clkbuf.txt")


if __name__ == "__main__":
    sys.exit(main())
