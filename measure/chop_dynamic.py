"""Dynamic residue of the chopped front end (bench chop_dynamic): the input at which the integrator
does not drift over whole chop periods, with the dac alternating. Run chopped twice, with the bit of
the packet before every chop edge 0 and then 1, each over one chop period at zero input, and with
each phase held, at zero input and at +20 mV, which gives the drift a volt of input for all four.

At each chop edge the summing nodes recharge the swapped pair gates with a charge that follows that
bit. The loop model adds it to v as a y[n-1] at each chop edge, a = h e / FS: an input of e y[n-1]
spread over the h clocks of the phase, which lowers the null by e y[n-1]. So
e = (null with bit 0 - null with bit 1) / 2, the bit-linked part; the mean of the two chopped nulls
less the mean of the held phases' nulls is the static part that the switching adds.

The loop model's chop-edge term is run on each chopped run's own bits and chop phases with that e:
the model's drift difference between the two alignments, input-referred, against the transistors'
at the same input (edge_term_error_uv, half their difference, in the units of e)."""

import sys

import numpy as np

from measure import wrdata
from measure.count import FULL_SCALE, STEP
from measure.edges import BadRun, crossings, mean_over
from measure.post import check_log, report
from model import loop

RUNS = {"bit0": "chop_dynamic_bit0.txt", "bit1": "chop_dynamic_bit1.txt",
        "ch": "chop_dynamic_ch.txt", "chb": "chop_dynamic_chb.txt"}
CHOPPED = {"bit0": 0, "bit1": 1}     # the bit before every chop edge, of each chopped run
HALF_PERIOD = 16                     # clocks in each chop phase, as the deck's half and the controller's
# clock rises (from 0) that bound the stretches: the chopped runs' one at zero input, a chop period;
# the held runs' two of 4 clocks, at zero input and at +20 mV
CHOPPED_SEGMENTS = ((2, 2 + 2 * HALF_PERIOD),)
HELD_SEGMENTS = ((2, 6), (8, 12))
BEFORE_EDGE = 125e-9                 # s, where the packet before a chop edge is read
GAIN_RANGE = (0.5, 2.0)     # the drift per volt of input against its nominal, from Rin and Cint
EDGE_OVERLAP = 1e-9         # s, ch and chb on one side of mid-supply, at most, each edge


def edge_count(time, signal, level, start, stop):
    rising = crossings(time, signal, level, rising=True)
    falling = crossings(time, signal, level, rising=False)
    inside = lambda edges: int(np.count_nonzero((edges > start) & (edges < stop)))
    return inside(rising) + inside(falling)


def drifts(table, mode):
    """[(mean input, integrator drift)] of each stretch, after checking the run's chop and dac."""
    time = table["time"]
    outp, outn, sigp, sign, clk, ch, chb, y = wrdata.need(
        table, "v(outp)", "v(outn)", "v(sigp)", "v(sign)", "v(clk)", "v(ch)", "v(chb)", "v(y)")
    vdd = float(np.max(clk))
    if not 0.9 < vdd < 1.5:
        raise BadRun(f"{mode}: the clock reaches {vdd:.3f} V, not a supply level")
    segments = CHOPPED_SEGMENTS if mode in CHOPPED else HELD_SEGMENTS
    rises = crossings(time, clk, vdd / 2, rising=True)
    if rises.size <= segments[-1][1]:
        raise BadRun(f"{mode}: {rises.size} clock rises, the stretches need {segments[-1][1] + 1}")
    # ch and chb may sit on one side of mid-supply only inside an edge
    same = ((ch > vdd / 2) == (chb > vdd / 2))[:-1]
    equal_time = float(np.diff(time)[same].sum())
    allowed = EDGE_OVERLAP * (edge_count(time, ch, vdd / 2, time[0], time[-1]) + 1)
    if equal_time > allowed:
        raise BadRun(f"{mode}: ch and chb are on one side for {equal_time * 1e9:.2f} ns")
    vod = outn - outp
    result = []
    for first, last in segments:
        start, stop = rises[first], rises[last]
        chop_edges = edge_count(time, ch, vdd / 2, start, stop)
        wanted = (last - first) // HALF_PERIOD if mode in CHOPPED else 0
        if chop_edges != wanted:
            raise BadRun(f"{mode}: ch has {chop_edges} edges between clocks {first} and {last}, expected {wanted}")
        if mode in CHOPPED:
            edges = np.concatenate((crossings(time, ch, vdd / 2, rising=True), crossings(time, ch, vdd / 2, rising=False)))
            edges = edges[(edges > start) & (edges < stop)]
            before = np.interp(edges - BEFORE_EDGE, time, y) > vdd / 2
            if not np.all(before == bool(CHOPPED[mode])):
                raise BadRun(f"{mode}: the bit before a chop edge is not {CHOPPED[mode]} at every edge")
        else:
            level = np.median(ch[(time > start) & (time < stop)]) > vdd / 2
            if level != (mode == "ch"):
                raise BadRun(f"{mode}: ch is held {'high' if level else 'low'}")
        dac_edges = edge_count(time, y, vdd / 2, start, stop)
        if dac_edges != last - first:
            raise BadRun(f"{mode}: y has {dac_edges} edges in {last - first} clocks: the dac does not alternate")
        vin = mean_over(time, sigp - sign, start, stop)
        drift = np.interp(stop, time, vod) - np.interp(start, time, vod)
        result.append((vin, drift))
    return result


def sequences(table, first, last):
    """The bit and chop phase (+/-1) of each packet from clock rise first to last, read a quarter
    clock into it, and of the packet before."""
    time, clk, ch, y = table["time"], table["v(clk)"], table["v(ch)"], table["v(y)"]
    vdd = float(np.max(clk))
    rises = crossings(time, clk, vdd / 2, rising=True)
    # the packet that starts at the falling edge after rise k is read at rise k + 3/4 clock
    times = rises[first - 1:last] + 0.75 * (rises[first] - rises[first - 1])
    levels = lambda signal: np.where(np.interp(times, time, signal) > vdd / 2, 1.0, -1.0)
    bits, chops = levels(y), levels(ch)
    return bits[1:], chops[1:], bits[0], chops[0]


def model_drift(table, e):
    """The loop model's drift over each stretch, input-referred, driven by the run's own bits and
    chop phases with no input: what its chop-edge term a y[n-1], a = h e / FS, adds."""
    result = []
    for first, last in CHOPPED_SEGMENTS:
        bits, chops, bit_before, chop_before = sequences(table, first, last)
        terms = loop.Packet(edge=HALF_PERIOD * e / FULL_SCALE, half=HALF_PERIOD)
        runner = loop.Loop(terms, v=0.0, previous=bit_before, chop=chop_before, held=1)
        runner.run(0.0, last - first, chops=chops, decisions=bits)
        result.append(runner.v * FULL_SCALE / (last - first))
    return np.array(result)


def held_line(stretches, mode):
    """Input of zero drift, and drift a volt of input a clock, from the line through the two stretches."""
    (vin_a, drift_a), (vin_b, drift_b) = stretches
    if abs(vin_b - vin_a) < 1e-3:
        raise BadRun(f"{mode}: the two stretches have the same input, {vin_a * 1e3:.3f} mV")
    clocks = HELD_SEGMENTS[0][1] - HELD_SEGMENTS[0][0]
    gain = (drift_b - drift_a) / (vin_b - vin_a) / clocks
    nominal = STEP / FULL_SCALE
    if not GAIN_RANGE[0] * nominal < gain < GAIN_RANGE[1] * nominal:
        raise BadRun(f"{mode}: drift of {gain:.4f} V a volt of input a clock, nominal {nominal:.4f}")
    return vin_a - drift_a / gain / clocks, gain


def chopped_null(stretches, gain):
    """Input of zero drift of a chopped run, from its one stretch and the held runs' drift a volt."""
    (first, last), = CHOPPED_SEGMENTS
    (vin, drift), = stretches
    return vin - drift / gain / (last - first)


def measure_runs(tables):
    if set(tables) != set(RUNS):
        raise wrdata.BadData(f"chop_dynamic: runs {sorted(tables)}, expected {sorted(RUNS)}")
    stretches = {mode: drifts(table, mode) for mode, table in tables.items()}
    lines = {mode: held_line(stretches[mode], mode) for mode in ("ch", "chb")}
    gain = (lines["ch"][1] + lines["chb"][1]) / 2
    nulls = {mode: line[0] for mode, line in lines.items()}
    nulls.update({mode: chopped_null(stretches[mode], gain) for mode in CHOPPED})
    held = (nulls["ch"] + nulls["chb"]) / 2
    chopped = (nulls["bit0"] + nulls["bit1"]) / 2
    e = (nulls["bit0"] - nulls["bit1"]) / 2
    # the transistors' drift difference between the alignments, input-referred
    (first, last), = CHOPPED_SEGMENTS
    transistors = np.array([(one[1] - zero[1]) / gain / (last - first)
                            for zero, one in zip(stretches["bit0"], stretches["bit1"])])
    model = model_drift(tables["bit1"], e) - model_drift(tables["bit0"], e)
    return {
        "e_uv": e * 1e6,
        "edge_term_error_uv": float(np.mean(model - transistors)) / 2 * 1e6,
        "static_uv": (chopped - held) * 1e6,
        "null_bit0_uv": nulls["bit0"] * 1e6,
        "null_bit1_uv": nulls["bit1"] * 1e6,
        "held_null_uv": held * 1e6,
        "vos_ch_mv": nulls["ch"] * 1e3,
        "vos_chb_mv": nulls["chb"] * 1e3,
    }


def measure(folder):
    check_log(folder / "run.log")
    return measure_runs({mode: wrdata.read(folder / file) for mode, file in RUNS.items()})


def main():
    return report("chop_dynamic", measure)


if __name__ == "__main__":
    sys.exit(main())
