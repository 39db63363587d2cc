"""Full scale of the front end's passives alone (bench frontend_fs): the summing nodes are held, the input
is stepped either side of zero at y = 0 and y = 1, and the null of I(XP) - I(XN) is solved at each y."""

import sys

import numpy as np

from measure import wrdata
from measure.post import report


def point(table, vid, ysel):
    rows = np.flatnonzero((np.abs(table["v(vid)"] - vid) < 1e-9) & (np.abs(table["v(ysel)"] - ysel) < 1e-9))
    if rows.size != 1:
        raise wrdata.BadData(f"frontend_fs: no single point at vid = {vid:g} V, y = {ysel:g}")
    return rows[0]


def null_at(table, ysel):
    """Input at which the current into xp equals that into xn, and the slope of their difference."""
    vids = np.unique(table["v(vid)"])
    if vids.size != 2:
        raise wrdata.BadData(f"frontend_fs: {vids.size} input steps, two expected")
    low, high = (point(table, vid, ysel) for vid in vids)
    difference = table["i(vxp)"] - table["i(vxn)"]
    slope = (difference[high] - difference[low]) / (vids[1] - vids[0])
    if not slope > 0:
        raise wrdata.BadData(f"frontend_fs: the input takes current out of xp ({slope:.3g} A/V at y = {ysel:g})")
    return vids[0] - difference[low] / slope, slope


def measure(table):
    wrdata.need(table, "v(vid)", "v(ysel)", "v(tp)", "v(tn)", "i(vxp)", "i(vxn)")
    one, slope_one = null_at(table, 1.0)
    zero, slope_zero = null_at(table, 0.0)
    # y = 1 takes the full-scale current out of xp, so its null sits near +fs
    if not one > 0 > zero:
        raise wrdata.BadData(f"frontend_fs: nulls {one * 1e3:.2f} mV at y = 1 and {zero * 1e3:.2f} mV at y = 0 "
                             "are not either side of zero")
    at_zero, at_one = point(table, table["v(vid)"][0], 0.0), point(table, table["v(vid)"][0], 1.0)
    vref = (table["v(tp)"][at_zero] - table["v(tn)"][at_zero] + table["v(tn)"][at_one] - table["v(tp)"][at_one]) / 2
    if not vref > 0:
        raise wrdata.BadData(f"frontend_fs: the references are {vref:.3g} V apart")
    fs = (one - zero) / 2
    rin = 2 / (slope_one + slope_zero)
    return {
        "fs_mv": fs * 1e3,
        "rin_kohm": rin / 1e3,
        # fs = vref rin / rref
        "rref_kohm": vref * rin / fs / 1e3,
    }


def main():
    return report("frontend_fs", measure, "frontend_fs.txt")


if __name__ == "__main__":
    sys.exit(main())
