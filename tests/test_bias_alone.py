import math

import numpy as np
import pytest

from measure import bias_alone, wrdata


def table_for(current, stop=61e-6):
    # uneven steps, as a simulator takes them
    time = np.unique(np.concatenate((np.linspace(0, stop, 1221), np.linspace(10e-6, 12e-6, 400))))
    return {"time": time, "ibias": current(time), "v(vdd)": np.interp(time, [0, 10e-6], [0, 1.2])}


def first_order(tau, final=5e-6):
    return lambda t: np.where(t < 10e-6, 0.0, final * (1 - np.exp(-(t - 10e-6) / tau)))


@pytest.mark.parametrize("final", [2.5e-6, 5e-6])
def test_known_answer(final):
    figures = bias_alone.measure(table_for(first_order(1e-6, final)))
    assert figures["ibias_ua"] == pytest.approx(final * 1e6, rel=1e-6)
    assert figures["settle_us"] == pytest.approx(math.log(100), rel=0.02)


def test_current_the_wrong_way_fails():
    with pytest.raises(ValueError):
        bias_alone.measure(table_for(lambda t: -first_order(1e-6)(t)))


def test_bias_that_never_started_fails():
    with pytest.raises(ValueError):
        bias_alone.measure(table_for(lambda t: np.full_like(t, 2e-9)))


def test_run_that_stops_early_fails():
    with pytest.raises(ValueError):
        bias_alone.measure(table_for(first_order(1e-6), stop=40e-6))


def test_missing_vector_fails():
    table = table_for(first_order(1e-6))
    del table["ibias"]
    with pytest.raises(wrdata.BadData):
        bias_alone.measure(table)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    table = table_for(first_order(1e-6))
    names = ["time", "ibias", "v(vdd)"]
    rows = np.column_stack([table[name] for name in names])
    (tmp_path / "bias_alone.txt").write_text(
        " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_alone.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["ibias_ua"]) == pytest.approx(5.0, rel=1e-6)

    (tmp_path / "bias_alone.txt").write_text("time ibias v(vdd)\n0 0 0\n1e-6 2e-7 nope\n")
    assert bias_alone.main() != 0
    (tmp_path / "bias_alone.txt").unlink()
    assert bias_alone.main() != 0
