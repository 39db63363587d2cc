import numpy as np
import pytest

from measure import chop_dynamic, wrdata
from measure.count import FULL_SCALE, STEP

VDD = 1.2
PERIOD = 500e-9
STOP = 20.4e-6


def square(time, first_edge, half_period, start_high):
    phase = np.floor((time - first_edge) / half_period).astype(int)
    high = np.where(time < first_edge, not start_high, (phase % 2 == 0) == start_high)
    return np.where(high, VDD, 0.0)


def run(null, mode="chopped", gain=1.0, ripple=4e-3):
    """A run whose integrator drifts as (vin - null), with a chop ripple and the dac's alternation."""
    time = np.unique(np.concatenate((np.linspace(0, STOP, 8161), np.linspace(11.2e-6, 11.3e-6, 41))))
    clk = np.where(((time - 100e-9) % PERIOD < 250e-9) & (time >= 100e-9), VDD, 0.0)
    if mode == "chopped":
        ch = square(time, 350e-9, 4 * PERIOD, True)
    else:
        ch = np.full_like(time, VDD if mode == "ch" else 0.0)
    y = square(time, 350e-9, PERIOD, True)
    vin = np.where(time < 11.23e-6, 0.0, 20e-3)
    rate = gain * STEP / FULL_SCALE / PERIOD          # V of drift a second for a volt of input
    error = vin - null
    drift = np.concatenate(([0.0], np.cumsum(np.diff(time) * rate * (error[1:] + error[:-1]) / 2)))
    # ripples that whole chop periods and clock pairs cancel
    vod = drift + ripple * (ch / VDD - 0.5) + 10e-3 * (y / VDD - 0.5)
    return {"time": time, "v(outp)": 0.56 - vod / 2, "v(outn)": 0.56 + vod / 2,
            "v(sigp)": 0.025 + vin / 2, "v(sign)": 0.025 - vin / 2, "v(clk)": clk,
            "v(ch)": ch, "v(chb)": VDD - ch, "v(y)": y}


def runs(chopped=25e-6, ch=3e-3 + 10e-6, chb=-3e-3 + 10e-6, gain=1.0):
    return {"chopped": run(chopped, "chopped", gain), "ch": run(ch, "ch", gain), "chb": run(chb, "chb", gain)}


@pytest.mark.parametrize("gain", [0.8, 1.2])
def test_injection_is_the_chopped_null_less_the_static(gain):
    figures = chop_dynamic.measure_runs(runs(gain=gain))
    assert figures["injection_uv"] == pytest.approx(15.0, abs=0.2)
    assert figures["chopped_null_uv"] == pytest.approx(25.0, abs=0.2)
    assert figures["static_null_uv"] == pytest.approx(10.0, abs=0.2)
    assert figures["vos_ch_mv"] == pytest.approx(3.01, abs=1e-3)


def test_injection_keeps_its_sign():
    figures = chop_dynamic.measure_runs(runs(chopped=-20e-6, ch=1e-3, chb=-1e-3))
    assert figures["injection_uv"] == pytest.approx(-20.0, abs=0.2)


def test_a_run_that_does_not_chop_fails():
    tables = runs()
    tables["chopped"] = run(25e-6, "ch")
    with pytest.raises(chop_dynamic.BadRun, match="edges"):
        chop_dynamic.measure_runs(tables)


def test_held_phases_swapped_fail():
    tables = runs()
    tables["ch"], tables["chb"] = tables["chb"], tables["ch"]
    with pytest.raises(chop_dynamic.BadRun, match="held"):
        chop_dynamic.measure_runs(tables)


def test_ch_equal_to_chb_fails():
    tables = runs()
    tables["chopped"]["v(chb)"] = tables["chopped"]["v(ch)"].copy()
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
    short = tables["chb"]["time"] < 15e-6
    tables["chb"] = {name: values[short] for name, values in tables["chb"].items()}
    with pytest.raises(chop_dynamic.BadRun, match="clock rises"):
        chop_dynamic.measure_runs(tables)
    with pytest.raises(wrdata.BadData):
        chop_dynamic.measure_runs({"chopped": run(0.0)})


def test_main_reads_the_three_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    for mode, table in runs().items():
        names = list(table)
        rows = np.column_stack([table[name] for name in names])
        (tmp_path / chop_dynamic.RUNS[mode]).write_text(
            " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.15e}" for x in row) for row in rows) + "\n")
    assert chop_dynamic.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["injection_uv"]) == pytest.approx(15.0, abs=0.2)
    (tmp_path / "chop_dynamic_ch.txt").unlink()
    assert chop_dynamic.main() == 1
