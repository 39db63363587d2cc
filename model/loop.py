"""The sampled-data loop, in units of the step, one line a clock:

    y[n] = sign(v[n])
    v[n+1] = (1 - eps) v[n] + x + noise[n] - p(y[n-1], y[n])
    p(a, b) = w1 a + w0 b + constant + transition (1 - a b)

With w1 = w0 = 1/2 and no constant or transition term this is the plan's
v[n+1] = (1 - eps) v[n] + x - (y[n-1] + y[n]) / 2.
"""

from dataclasses import dataclass

import numpy as np
from numba import njit

NO_NOISE = np.zeros(0)


@dataclass
class Packet:
    eps: float = 0.0
    w1: float = 0.5
    w0: float = 0.5
    constant: float = 0.0
    transition: float = 0.0


@njit(cache=False)
def _run(x, eps, w1, w0, constant, transition, v, previous, clocks, noise, start):
    ones = 0
    for n in range(clocks):
        y = 1.0 if v > 0.0 else -1.0
        feedback = w1 * previous + w0 * y + constant + transition * (1.0 - previous * y)
        drive = x
        if noise.size:
            drive += noise[start + n]
        v = (1.0 - eps) * v + drive - feedback
        if y > 0.0:
            ones += 1
        previous = y
    return ones, v, previous


class Loop:
    """The loop's state carried from window to window, so windows follow with no clock lost."""

    def __init__(self, packet, v=0.0, previous=-1):
        self.packet = packet
        self.v = float(v)
        self.previous = float(previous)

    def run(self, x, clocks, noise=NO_NOISE, start=0):
        """Return M, the ones in the next clocks at input x (steps a clock); noise[start + n] is added."""
        if noise.size and start + clocks > noise.size:
            raise ValueError("noise sequence shorter than the run")
        p = self.packet
        ones, self.v, self.previous = _run(float(x), p.eps, p.w1, p.w0, p.constant, p.transition,
                                           self.v, self.previous, int(clocks), noise, int(start))
        return ones


def mean_output(packet, x, clocks, settle=4096, v=0.1, previous=-1):
    """(2M - N) / N over one window after settle clocks, from a fixed start."""
    loop = Loop(packet, v, previous)
    loop.run(x, settle)
    ones = loop.run(x, clocks)
    return (2 * ones - clocks) / clocks
