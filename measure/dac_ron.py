"""Worst on-resistance of the dac's four conducting gates over the reference range."""

import sys

import numpy as np

from measure import wrdata
from measure.edges import BadRun
from measure.post import report

# (reference node, switched node, ammeter) of each conducting gate
GATES = {
    "tp_refn": ("v(refn1)", "v(tp1)", "i(vmtp1)"),
    "tn_refp": ("v(refp1)", "v(tn1)", "i(vmtn1)"),
    "tp_refp": ("v(refp0)", "v(tp0)", "i(vmtp0)"),
    "tn_refn": ("v(refn0)", "v(tn0)", "i(vmtn0)"),
}
RANGE = (0.0, 0.30)
SMALLEST_CURRENT = 1e-6


def measure(table):
    (level,) = wrdata.need(table, "v-sweep")
    if level.min() > RANGE[0] + 1e-3 or level.max() < RANGE[1] - 1e-3:
        raise BadRun(f"the sweep spans {level.min():.3f} to {level.max():.3f} V, not {RANGE[0]} to {RANGE[1]} V")
    worst = {}
    for name, vectors in GATES.items():
        reference, switched, current = wrdata.need(table, *vectors)
        if np.any(np.abs(current) < SMALLEST_CURRENT):
            raise BadRun(f"{name}: test current below {SMALLEST_CURRENT * 1e6:g} uA")
        worst[name] = float(np.max(np.abs(reference - switched) / np.abs(current)))
    return {"ron_kohm": max(worst.values()) / 1e3}


def main():
    return report("dac_ron", measure, "dac_ron.txt")


if __name__ == "__main__":
    sys.exit(main())
