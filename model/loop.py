"""The sampled-data loop, in units of the step, one line a clock:

    y[n]   = sign(v[n] + c[n-1] d)
    v[n+1] = (1 - eps) v[n] + x + (c[n-1] + c[n]) / 2 (vos + n_ota[n]) + n_res[n] + leak
             + a y[n-1] (1 - c[n-1] c[n]) / 2 - p(y[n-1], y[n])
    p(a, b) = w1 a + w0 b + constant + transition (1 - a b)

c[n] = +/-1 is the chopper's phase during packet n: it changes on the DAC edge, every h clocks in
the chopped mode, and holds +1 (CH high, the uncrossed phase) in the plain mode. The offset vos and
the first stage's noise n_ota take the chop sign; the residue's noise n_res and the summing-node
leak do not. The comparator samples a quarter clock after the DAC edge, so it sees the OTA's output
step c[n-1] d of the phase that edge set. (1 - c[n-1] c[n]) / 2 is 1 at a chop edge and 0 elsewhere:
there the summing nodes recharge the swapped pair gates with a charge that follows the bit of the
packet before, a y[n-1], with a = h e / FS for the input-referred part e that chop_dynamic measures
at a half-period of h clocks. With c = +1, d = 0 and w1 = w0 = 1/2 this is the plan's
v[n+1] = (1 - eps) v[n] + x - (y[n-1] + y[n]) / 2.
"""

from dataclasses import dataclass

import numpy as np
from numba import njit

NONE = np.zeros(0)
CHOP_CLOCKS = 16             # h, clocks in each chop phase (f_chop = f_clk / 2h = 62.5 kHz)


@dataclass
class Packet:
    eps: float = 0.0
    w1: float = 0.5
    w0: float = 0.5
    constant: float = 0.0
    transition: float = 0.0
    vos: float = 0.0         # chopped offset, steps a clock, sign as it adds to v
    d: float = 0.0           # chop step at the comparator, steps, for the same offset
    leak: float = 0.0        # unchopped, steps a clock
    chopped: bool = True
    edge: float = 0.0        # a, steps at each chop edge for y[n-1] = +1
    half: int = CHOP_CLOCKS  # h, clocks in each chop phase


# nogil: the dead-zone searches of the model bench run side by side in threads
@njit(cache=False, nogil=True)
def _run(x, eps, w1, w0, constant, transition, vos, d, leak, chopped, edge, half,
         v, previous, chop, held, clocks, chops, decisions, ota_noise, residue_noise, start, trace):
    """One clock a pass; chops and decisions, when given, replace the chop sequence and the
    comparator; trace, when given, records v[n+1] + c[n] d, what the comparator sees next."""
    ones = 0
    misses = 0
    for n in range(clocks):
        own = 1.0 if v + chop * d > 0.0 else -1.0
        y = own
        if decisions.size:
            y = decisions[n]
            if y != own:
                misses += 1
        if chops.size:
            following = chops[n]
            held = 1
        elif not chopped:
            following = 1.0
        elif held >= half:
            following = -chop
            held = 1
        else:
            following = chop
            held += 1
        share = (chop + following) / 2
        drive = x + leak + share * vos + edge * previous * (1.0 - chop * following) / 2
        if ota_noise.size:
            drive += share * ota_noise[start + n]
        if residue_noise.size:
            drive += residue_noise[start + n]
        feedback = w1 * previous + w0 * y + constant + transition * (1.0 - previous * y)
        v = (1.0 - eps) * v + drive - feedback
        if trace.size:
            trace[n] = v + following * d
        if y > 0.0:
            ones += 1
        previous = y
        chop = following
    return ones, misses, v, previous, chop, held


class Loop:
    """The loop's state carried from window to window, so windows follow with no clock lost.

    chop is c[n-1], the phase of the packet in progress, and held the clocks it has lasted.
    """

    def __init__(self, packet, v=0.0, previous=-1, chop=1, held=None):
        self.packet = packet
        self.v = float(v)
        self.previous = float(previous)
        self.chop = float(chop)
        self.held = int(packet.half if held is None else held)
        self.misses = 0

    def run(self, x, clocks, ota_noise=NONE, residue_noise=NONE, start=0, chops=NONE, decisions=NONE,
            trace=NONE):
        """Return M, the ones in the next clocks at input x (steps a clock); noise[start + n] is added.

        chops[n] and decisions[n] (+/-1), when given, are the chop phase and the decision of clock n;
        trace[n] then gets v[n+1] + c[n] d. misses counts the given decisions the model's comparator
        would have taken the other way.
        """
        for name, noise in (("ota", ota_noise), ("residue", residue_noise)):
            if noise.size and start + clocks > noise.size:
                raise ValueError(f"{name} noise sequence shorter than the run")
        for name, given in (("chops", chops), ("decisions", decisions), ("trace", trace)):
            if given.size and given.size < clocks:
                raise ValueError(f"{name} shorter than the run")
        for name, given in (("chops", chops), ("decisions", decisions)):
            if given.size and not np.all(np.abs(np.asarray(given)[:clocks]) == 1):
                raise ValueError(f"{name} hold a value other than +1 and -1")
        p = self.packet
        ones, misses, self.v, self.previous, self.chop, self.held = _run(
            float(x), p.eps, p.w1, p.w0, p.constant, p.transition, p.vos, p.d, p.leak, bool(p.chopped),
            p.edge, int(p.half), self.v, self.previous, self.chop, self.held, int(clocks),
            np.asarray(chops, dtype=float), np.asarray(decisions, dtype=float),
            ota_noise, residue_noise, int(start), trace)
        self.misses += misses
        return ones


def mean_output(packet, x, clocks, settle=4096, v=0.1, previous=-1):
    """(2M - N) / N over one window after settle clocks, from a fixed start."""
    loop = Loop(packet, v, previous)
    loop.run(x, settle)
    ones = loop.run(x, clocks)
    return (2 * ones - clocks) / clocks


LANES = 16                   # inputs run side by side in _free_runs


@njit(cache=False, nogil=True)
def _free_runs(inputs, eps, w1, w0, constant, transition, vos, d, leak, chopped, edge, half,
               start, previous, settle, clocks):
    """_run's loop with no noise, chops or decisions given, for many inputs from one start: the ones
    of each in the clocks after settle.

    Each input's v takes the same operations in the same order as in _run, so the counts are the same
    to the bit; the inputs share the chop sequence, and running LANES of them side by side overlaps
    their chains of dependent operations, which bound a single run.
    """
    def feedback(a, b):
        return w1 * a + w0 * b + constant + transition * (1.0 - a * b)

    fall_fall, fall_rise = feedback(-1.0, -1.0), feedback(-1.0, 1.0)
    rise_fall, rise_rise = feedback(1.0, -1.0), feedback(1.0, 1.0)
    decay = 1.0 - eps
    ones = np.zeros(inputs.size, dtype=np.int64)
    base = np.empty(LANES)
    v = np.empty(LANES)
    high = np.empty(LANES, dtype=np.bool_)
    count = np.empty(LANES, dtype=np.int64)
    for first in range(0, inputs.size, LANES):
        lanes = min(LANES, inputs.size - first)
        for j in range(LANES):
            base[j] = (inputs[first + j] if j < lanes else 0.0) + leak
            v[j] = start
            high[j] = previous > 0.0
            count[j] = 0
        chop = 1.0
        held = half
        for n in range(settle + clocks):
            if not chopped:
                following = 1.0
            elif held >= half:
                following = -chop
                held = 1
            else:
                following = chop
                held += 1
            offset = (chop + following) / 2 * vos
            edge_high = edge * 1.0 * (1.0 - chop * following) / 2
            edge_low = edge * -1.0 * (1.0 - chop * following) / 2
            level = chop * d
            counted = n >= settle
            for j in range(LANES):
                y = v[j] + level > 0.0
                drive = base[j] + offset + (edge_high if high[j] else edge_low)
                if high[j]:
                    step = rise_rise if y else rise_fall
                else:
                    step = fall_rise if y else fall_fall
                v[j] = decay * v[j] + drive - step
                count[j] += y and counted
                high[j] = y
            chop = following
        for j in range(lanes):
            ones[first + j] = count[j]
    return ones


def mean_outputs(packet, inputs, clocks, settle=4096, v=0.1, previous=-1):
    """mean_output of each input, the same values, in one pass."""
    p = packet
    ones = _free_runs(np.asarray(inputs, dtype=float).ravel(), p.eps, p.w1, p.w0, p.constant, p.transition,
                      p.vos, p.d, p.leak, bool(p.chopped), p.edge, int(p.half), float(v), float(previous),
                      int(settle), int(clocks))
    return (2 * ones - clocks) / clocks
