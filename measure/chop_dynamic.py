"""Dynamic residue of the chopped front end (bench chop_dynamic): the input at which the integrator
does not drift over whole chop periods, with the dac alternating, from two inputs. Run chopped and
with each phase held; the held runs' mean is the static residue, and the chopped run's null less
it is the part the chopper's switching adds (charge injection)."""

import sys

import numpy as np

from measure import wrdata
from measure.count import FULL_SCALE, STEP
from measure.edges import BadRun, crossings, mean_over
from measure.post import check_log, report

RUNS = {"chopped": "chop_dynamic_chopped.txt", "ch": "chop_dynamic_ch.txt", "chb": "chop_dynamic_chb.txt"}
# clock rises (from 0) that bound each input's stretch: two chop periods of 8 clocks each
SEGMENTS = ((2, 18), (24, 40))
CHOP_CLOCKS = 8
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
    rises = crossings(time, clk, vdd / 2, rising=True)
    if rises.size <= SEGMENTS[-1][1]:
        raise BadRun(f"{mode}: {rises.size} clock rises, the stretches need {SEGMENTS[-1][1] + 1}")
    # ch and chb may sit on one side of mid-supply only inside an edge
    same = ((ch > vdd / 2) == (chb > vdd / 2))[:-1]
    equal_time = float(np.diff(time)[same].sum())
    allowed = EDGE_OVERLAP * (edge_count(time, ch, vdd / 2, time[0], time[-1]) + 1)
    if equal_time > allowed:
        raise BadRun(f"{mode}: ch and chb are on one side for {equal_time * 1e9:.2f} ns")
    vod = outn - outp
    result = []
    for first, last in SEGMENTS:
        start, stop = rises[first], rises[last]
        chop_edges = edge_count(time, ch, vdd / 2, start, stop)
        wanted = 2 * (last - first) // CHOP_CLOCKS if mode == "chopped" else 0
        if chop_edges != wanted:
            raise BadRun(f"{mode}: ch has {chop_edges} edges between clocks {first} and {last}, expected {wanted}")
        if mode != "chopped":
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


def null(stretches, mode):
    """Input of zero drift, from the line through the two stretches."""
    (vin_a, drift_a), (vin_b, drift_b) = stretches
    if abs(vin_b - vin_a) < 1e-3:
        raise BadRun(f"{mode}: the two stretches have the same input, {vin_a * 1e3:.3f} mV")
    gain = (drift_b - drift_a) / (vin_b - vin_a)
    clocks = SEGMENTS[0][1] - SEGMENTS[0][0]
    nominal = clocks * STEP / FULL_SCALE
    if not GAIN_RANGE[0] * nominal < gain < GAIN_RANGE[1] * nominal:
        raise BadRun(f"{mode}: drift of {gain:.3f} V a volt of input over {clocks} clocks, nominal {nominal:.3f}")
    return vin_a - drift_a / gain


def measure_runs(tables):
    if set(tables) != set(RUNS):
        raise wrdata.BadData(f"chop_dynamic: runs {sorted(tables)}, expected {sorted(RUNS)}")
    nulls = {mode: null(drifts(table, mode), mode) for mode, table in tables.items()}
    static = (nulls["ch"] + nulls["chb"]) / 2
    return {
        "injection_uv": (nulls["chopped"] - static) * 1e6,
        "chopped_null_uv": nulls["chopped"] * 1e6,
        "static_null_uv": static * 1e6,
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
