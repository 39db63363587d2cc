import re
from pathlib import Path

import numpy as np
import pytest

from measure import chop_dynamic, wrdata
from measure.count import FULL_SCALE, STEP
from model import loop

ROOT = Path(__file__).parent.parent
VDD = 1.2
PERIOD = 500e-9
HALF = chop_dynamic.HALF_PERIOD
CHANGE = 100e-9 + 7 * PERIOD + 130e-9
STOP_CHOPPED = 100e-9 + chop_dynamic.CHOPPED_SEGMENTS[-1][1] * PERIOD + 300e-9
STOP_HELD = 100e-9 + chop_dynamic.HELD_SEGMENTS[-1][1] * PERIOD + 300e-9


def square(time, first_edge, half_period, start_high):
    phase = np.floor((time - first_edge) / half_period).astype(int)
    high = np.where(time < first_edge, not start_high, (phase % 2 == 0) == start_high)
    return np.where(high, VDD, 0.0)


def run(null, mode="bit0", gain=1.0, ripple=4e-3, stop=None):
    """A run whose integrator drifts as (vin - null), with a chop ripple and the dac's alternation.

    The chop and the dac move together on the falling clock edge; in run bit0 the dac's packet before
    each chop edge is 0, in bit1 it is 1.
    """
    chopped = mode in ("bit0", "bit1")
    stop = stop or (STOP_CHOPPED if chopped else STOP_HELD)
    # points a picosecond either side of each clock rise, so the rises are read where they are
    rises = np.arange(100e-9, stop, PERIOD)
    time = np.unique(np.concatenate((np.linspace(0, stop, 4161), np.linspace(CHANGE - 30e-9, CHANGE + 70e-9, 41),
                                     rises - 1e-12, rises + 1e-12)))
    clk = np.where(((time - 100e-9) % PERIOD < 250e-9) & (time >= 100e-9), VDD, 0.0)
    if chopped:
        ch = square(time, 350e-9, HALF * PERIOD, True)
    else:
        ch = np.full_like(time, VDD if mode == "ch" else 0.0)
    y = square(time, 350e-9, PERIOD, mode != "bit1")
    vin = np.where((time < CHANGE) | chopped, 0.0, 20e-3)
    rate = gain * STEP / FULL_SCALE / PERIOD          # V of drift a second for a volt of input
    error = vin - null
    drift = np.concatenate(([0.0], np.cumsum(np.diff(time) * rate * (error[1:] + error[:-1]) / 2)))
    # ripples that whole chop periods and clock pairs cancel
    vod = drift + ripple * (ch / VDD - 0.5) + 10e-3 * (y / VDD - 0.5)
    return {"time": time, "v(outp)": 0.56 - vod / 2, "v(outn)": 0.56 + vod / 2,
            "v(sigp)": 0.025 + vin / 2, "v(sign)": 0.025 - vin / 2, "v(clk)": clk,
            "v(ch)": ch, "v(chb)": VDD - ch, "v(y)": y}


def runs(e=6e-6, static=4e-6, held=10e-6, vos=3e-3, gain=1.0):
    """The bit-linked charge e lowers the null when the bit before each edge is 1."""
    return {"bit0": run(held + static + e, "bit0", gain), "bit1": run(held + static - e, "bit1", gain),
            "ch": run(held + vos, "ch", gain), "chb": run(held - vos, "chb", gain)}


@pytest.mark.parametrize("gain", [0.8, 1.2])
def test_bit_linked_and_static_parts(gain):
    figures = chop_dynamic.measure_runs(runs(gain=gain))
    # tight enough for a factor of 2 or a sign of either part
    assert figures["e_uv"] == pytest.approx(6.0, abs=0.2)
    assert figures["static_uv"] == pytest.approx(4.0, abs=0.2)
    assert figures["null_bit0_uv"] == pytest.approx(20.0, abs=0.2)
    assert figures["null_bit1_uv"] == pytest.approx(8.0, abs=0.2)
    assert figures["held_null_uv"] == pytest.approx(10.0, abs=0.2)
    assert figures["vos_ch_mv"] == pytest.approx(3.01, abs=1e-3)


def test_both_parts_keep_their_signs():
    figures = chop_dynamic.measure_runs(runs(e=-9e-6, static=-5e-6))
    assert figures["e_uv"] == pytest.approx(-9.0, abs=0.2)
    assert figures["static_uv"] == pytest.approx(-5.0, abs=0.2)


def test_e_takes_the_sign_of_the_model_term():
    # a = h e / FS added to v at each chop edge with y[n-1] = +1 is an input of e over the h clocks
    e = 6e-6
    a = HALF * e / FULL_SCALE
    assert a / HALF * FULL_SCALE == pytest.approx(e)
    figures = chop_dynamic.measure_runs(runs(e=e))
    assert figures["null_bit1_uv"] < figures["null_bit0_uv"]


def test_alignments_swapped_fail():
    tables = runs()
    tables["bit0"], tables["bit1"] = tables["bit1"], tables["bit0"]
    with pytest.raises(chop_dynamic.BadRun, match="bit before a chop edge"):
        chop_dynamic.measure_runs(tables)


def test_a_run_that_does_not_chop_fails():
    tables = runs()
    tables["bit1"] = run(25e-6, "ch", stop=STOP_CHOPPED)
    with pytest.raises(chop_dynamic.BadRun, match="edges"):
        chop_dynamic.measure_runs(tables)


def test_held_phases_swapped_fail():
    tables = runs()
    tables["ch"], tables["chb"] = tables["chb"], tables["ch"]
    with pytest.raises(chop_dynamic.BadRun, match="held"):
        chop_dynamic.measure_runs(tables)


def test_ch_equal_to_chb_fails():
    tables = runs()
    tables["bit0"]["v(chb)"] = tables["bit0"]["v(ch)"].copy()
    with pytest.raises(chop_dynamic.BadRun, match="one side"):
        chop_dynamic.measure_runs(tables)


def test_dac_that_does_not_alternate_fails():
    tables = runs()
    tables["ch"]["v(y)"] = np.full_like(tables["ch"]["time"], VDD)
    with pytest.raises(chop_dynamic.BadRun, match="alternate"):
        chop_dynamic.measure_runs(tables)


def test_a_wrong_gain_fails():
    with pytest.raises(chop_dynamic.BadRun, match="nominal"):
        chop_dynamic.measure_runs(runs(gain=-1.0))


def test_short_or_missing_runs_fail():
    tables = runs()
    short = tables["chb"]["time"] < STOP_HELD * 0.75
    tables["chb"] = {name: values[short] for name, values in tables["chb"].items()}
    with pytest.raises(chop_dynamic.BadRun, match="clock rises"):
        chop_dynamic.measure_runs(tables)
    with pytest.raises(wrdata.BadData):
        chop_dynamic.measure_runs({"bit0": run(0.0)})


def test_half_period_is_the_deck_and_the_model():
    deck = (ROOT / "benches" / "chop_dynamic.sp").read_text()
    assert re.search(r"^\.param half=(\d+)$", deck, re.MULTILINE).group(1) == str(HALF)
    assert HALF == loop.CHOP_CLOCKS
    # the deck's stop times, in its tran lines, are the ones its stretches need: chopped twice, then held
    stops = [float(stop) * 1e-6 for stop in re.findall(r"^tran 1n (\S+)u 0 20n$", deck, re.MULTILINE)]
    assert stops == pytest.approx([STOP_CHOPPED, STOP_CHOPPED, STOP_HELD, STOP_HELD])


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.15e}" for x in row) for row in rows) + "\n")


def test_main_reads_the_four_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    for mode, table in runs().items():
        write_table(tmp_path / chop_dynamic.RUNS[mode], table)
    assert chop_dynamic.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["e_uv"]) == pytest.approx(6.0, abs=0.2)
    assert float(printed["static_uv"]) == pytest.approx(4.0, abs=0.2)
    # a garbled file fails, and so does a missing one
    path = tmp_path / "chop_dynamic_bit1.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert chop_dynamic.main() == 1
    path.unlink()
    assert chop_dynamic.main() == 1


@pytest.mark.parametrize("scale, error", [(1.0, 0.0), (-1.0, -12.0), (0.0, -6.0), (2.0, 6.0)])
def test_model_edge_term_against_the_transistors(monkeypatch, scale, error):
    # the loop code's chop-edge term with its sign flipped, dropped or doubled moves the figure
    class Scaled(loop.Packet):
        def __init__(self, **terms):
            terms["edge"] = scale * terms.get("edge", 0.0)
            super().__init__(**terms)

    monkeypatch.setattr(chop_dynamic.loop, "Packet", Scaled)
    figures = chop_dynamic.measure_runs(runs(e=6e-6))
    assert figures["edge_term_error_uv"] == pytest.approx(error, abs=0.05)
