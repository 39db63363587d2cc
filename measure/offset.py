"""Input offset of the front end from the servo's nulls with the dac held at y = 0 and y = 1 (bench offset)."""

import sys

import numpy as np

from measure import loop, wrdata
from measure.post import report


def null_at(table, level):
    ysel = table["v-sweep"]
    rows = np.flatnonzero(np.abs(ysel - level) < 1e-9)
    if rows.size != 1:
        raise wrdata.BadData(f"offset: no single point at y = {level}")
    k = rows[0]
    inp, inn, outp, outn = wrdata.need(table, "v(inp)", "v(inn)", "v(outp)", "v(outn)")
    vod = loop.check_servo(outp[k] - outn[k])
    return inp[k] - inn[k], vod


def measure(table):
    one, vod_one = null_at(table, 1.0)
    zero, vod_zero = null_at(table, 0.0)
    # y = 1 takes the full-scale current out of xp, so its null sits near +fs
    if not one > 0 > zero:
        raise wrdata.BadData(f"offset: nulls {one * 1e3:.2f} mV at y = 1 and {zero * 1e3:.2f} mV at y = 0 are not either side of zero")
    return {
        "vos_mv": (one + zero) / 2 * 1e3,
        "fs_mv": (one - zero) / 2 * 1e3,
        "vod_op_mv": max(vod_one, vod_zero, key=abs) * 1e3,
    }


def main():
    return report("offset", measure, "offset_op.txt")


if __name__ == "__main__":
    sys.exit(main())
