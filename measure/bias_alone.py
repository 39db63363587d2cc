"""Output current of the bias alone after a supply ramp, and when it settled (bench bias_alone): the
whole circuit's bias_start figures that need no probe inside the cell."""

import sys

import numpy as np

from measure import wrdata
from measure.bias_start import FINAL, RAMP_END, last_entry
from measure.post import report


def measure(table):
    time = table["time"]
    (ibias,) = wrdata.need(table, "ibias")
    # fails on a current that flows the wrong way, never started or never settled
    entry = last_entry(time, ibias)
    return {
        "ibias_ua": np.interp(FINAL, time, ibias) * 1e6,
        "settle_us": max(0.0, entry - RAMP_END) * 1e6,
    }


def main():
    return report("bias_alone", measure, "bias_alone.txt")


if __name__ == "__main__":
    sys.exit(main())
