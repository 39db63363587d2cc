"""Count, count error, integrator start state and supply current of a 128-clock count run."""

import sys

import numpy as np

from measure import wrdata
from measure.edges import BadRun, mean_over
from measure.post import report

WINDOW = 128                 # clocks a window (the bench's controller has n = 128)
PERIOD = 500e-9              # clock period
FULL_SCALE = 0.150           # V, the specification's full scale
RIN = 200e3
CINT = 16e-12
STEP = FULL_SCALE / RIN * PERIOD / CINT   # differential integrator step a clock at full scale
BITS = [f"v(m{k})" for k in range(18, -1, -1)]


def first_rise(time, signal, level=0.5):
    above = signal > level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        raise BadRun("valid never rose: the controller gave no result")
    k = rises[0]
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def read_count(time, valid, bits, settle=20e-9):
    """Return (t_valid, M): the first valid strobe and the count the controller presented with it."""
    t_valid = first_rise(time, valid)
    m = 0
    for name, bit in bits:
        level = np.interp(t_valid + settle, time, bit)
        if 0.1 < level < 0.9:
            raise BadRun(f"{name} is {level:.2f} at the valid strobe, neither 0 nor 1")
        m = 2 * m + int(level >= 0.9)
    return t_valid, m


def measure(table, window=WINDOW):
    time = table["time"]
    valid, outp, outn, sigp, sign, supply = wrdata.need(
        table, "v(valid)", "v(xmod.outp)", "v(xmod.outn)", "v(sigp)", "v(sign)", "i(vsupply)")
    bits = list(zip(BITS, wrdata.need(table, *BITS)))

    t_valid, m = read_count(time, valid, bits)

    # the first counted packet starts half a clock before the first counted rising edge
    t_start = t_valid - (window - 0.5) * PERIOD
    vin = mean_over(time, sigp - sign, t_start, t_valid)
    v0 = np.interp(t_start, time, outn - outp) / STEP

    return {
        "count": m,
        "err_counts": m - window / 2 * (1 + vin / FULL_SCALE),
        "v0_steps": v0,
        "idd_ua": -mean_over(time, supply, t_start, t_valid) * 1e6,
        "vin_mv": vin * 1e3,
    }


def main():
    return report("count", measure, "count.txt")


if __name__ == "__main__":
    sys.exit(main())
