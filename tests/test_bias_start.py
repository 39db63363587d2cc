import math

import numpy as np
import pytest

from measure import bias_start, wrdata


def grid(stop=81e-6):
    # uneven steps, as a simulator takes them
    time = np.unique(np.concatenate((np.linspace(0, stop, 1621), np.linspace(10e-6, 12e-6, 400),
                                     np.linspace(61e-6, 62e-6, 101), np.linspace(71e-6, 72e-6, 101))))
    return time[time <= stop]


def supply_for(time, step=0.025):
    # the bench's supply: ramp to 1.2 V, then up by step at 61 us and down by step at 71 us
    return np.interp(time, [0, 10e-6, 61e-6, 61.5e-6, 71e-6, 71.5e-6], [0, 1.2, 1.2, 1.2 + step, 1.2 + step, 1.2 - step])


def table_for(current, time=None, line=0.26, step=0.025):
    """current(t) at 1.2 V, moved by line (per volt, relative) with the supply's steps."""
    time = grid() if time is None else time
    vdd = supply_for(time, step)
    return {
        "time": time,
        "ibias": current(time) * (1 + line * np.where(time > 60.5e-6, vdd - 1.2, 0.0)),
        "startvgs": np.where(time < 12e-6, 0.45, -0.35),
        "v(outp)": 0.55 + 1e3 * (time - 20e-6),
        "v(outn)": np.full_like(time, 0.65),
        "v(vdd)": vdd,
    }


def first_order(tau, final=5e-6):
    return lambda t: np.where(t < 10e-6, 0.0, final * (1 - np.exp(-(t - 10e-6) / tau)))


@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_first_order_settle(tau):
    figures = bias_start.measure(table_for(first_order(tau)))
    assert figures["settle_us"] == pytest.approx(tau * math.log(100) * 1e6, rel=0.02)
    assert figures["settle_from_start_us"] == pytest.approx(10 + tau * math.log(100) * 1e6, rel=0.005)
    assert figures["ibias_ua"] == pytest.approx(5.0, rel=1e-6)


def test_last_exit_counts_not_first_entry():
    # enters the band at 11 us, overshoots to +3% at 13 us and comes back through +1% at 15 us
    points = ([0, 10e-6, 11e-6, 13e-6, 16e-6, 60e-6], [0, 0, 5e-6, 5.15e-6, 5e-6, 5e-6])
    figures = bias_start.measure(table_for(lambda t: np.interp(t, *points)))
    assert figures["settle_us"] == pytest.approx(5.0, abs=0.02)


def test_undershoot_from_above():
    # comes down from 8 uA and dips to -4%, back through -1% at 20 us
    points = ([0, 10e-6, 12e-6, 16e-6, 22e-6, 60e-6], [0, 8e-6, 4.8e-6, 4.8e-6, 5e-6, 5e-6])
    figures = bias_start.measure(table_for(lambda t: np.interp(t, *points)))
    assert figures["settle_us"] == pytest.approx(10.5, abs=0.02)


def test_inside_at_the_ramp_end_gives_zero():
    points = ([0, 8e-6, 60e-6], [0, 5e-6, 5.01e-6])
    figures = bias_start.measure(table_for(lambda t: np.interp(t, *points)))
    assert figures["settle_us"] == 0.0
    # from the ramp's start it is counted: 4.95 uA (1% under 5.01) is reached at 7.92 us
    assert figures["settle_from_start_us"] == pytest.approx(8 * 4.9599 / 5, abs=0.02)


def test_other_figures():
    figures = bias_start.measure(table_for(first_order(1e-6)))
    assert figures["vocm_v"] == pytest.approx(0.60, abs=1e-6)
    assert figures["start_vgs_mv"] == pytest.approx(-350, rel=1e-6)


@pytest.mark.parametrize("line", [0.26, -0.13])
def test_line_sensitivity_known_answer(line):
    figures = bias_start.measure(table_for(first_order(1e-6), line=line))
    assert figures["line_pct_per_v"] == pytest.approx(line * 100, rel=1e-3)
    # the settled figure is read before the steps, so the line leaves it alone
    assert figures["ibias_ua"] == pytest.approx(5.0, rel=1e-6)
    assert figures["settle_us"] == pytest.approx(math.log(100), rel=0.02)


def test_line_sensitivity_divides_by_the_step_it_reads():
    figures = bias_start.measure(table_for(first_order(1e-6), line=0.26, step=0.05))
    assert figures["line_pct_per_v"] == pytest.approx(26, rel=1e-3)


def test_line_without_a_supply_step_fails():
    with pytest.raises(bias_start.BadRun, match="no step"):
        bias_start.measure(table_for(first_order(1e-6), step=0.0))


def test_line_still_moving_fails():
    # after the step up the current creeps on with a 20 us time constant
    table = table_for(first_order(1e-6))
    time = table["time"]
    table["ibias"] = table["ibias"] + np.where(time > 61e-6, 0.1e-6 * (1 - np.exp(-(time - 61e-6) / 20e-6)), 0.0)
    with pytest.raises(bias_start.BadRun, match="still moves"):
        bias_start.measure(table)


def test_line_needs_the_steps_in_the_run():
    with pytest.raises(bias_start.BadRun, match="supply steps"):
        bias_start.measure(table_for(first_order(1e-6), time=grid(65e-6)))


def test_ringing_never_settles():
    ringing = lambda t: 5e-6 * (1 + 0.05 * np.sin(2 * np.pi * t / 3e-6))
    with pytest.raises(bias_start.BadRun):
        bias_start.measure(table_for(ringing))


def test_slow_drift_never_settles():
    with pytest.raises(bias_start.BadRun):
        bias_start.measure(table_for(first_order(30e-6)))


def test_bias_that_never_started_fails():
    with pytest.raises(bias_start.BadRun):
        bias_start.measure(table_for(lambda t: np.full_like(t, 2e-9)))


def test_reversed_current_fails():
    with pytest.raises(bias_start.BadRun):
        bias_start.measure(table_for(lambda t: -first_order(1e-6)(t)))


def test_short_run_fails():
    time = np.linspace(0, 40e-6, 801)
    with pytest.raises(bias_start.BadRun):
        bias_start.measure(table_for(first_order(1e-6), time))


@pytest.mark.parametrize("name", ["ibias", "v(vdd)"])
def test_missing_vector_fails(name):
    table = table_for(first_order(1e-6))
    del table[name]
    with pytest.raises(wrdata.BadData):
        bias_start.measure(table)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bias_start.txt"
    path.write_text("time ibias startvgs v(outp) v(outn)\n0 0 0 0 0\n1e-6 2e-7 nope 0.1 0.1\n")
    with pytest.raises(wrdata.BadData):
        wrdata.read(path)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    table = table_for(first_order(1e-6))
    names = ["time", "ibias", "startvgs", "v(outp)", "v(outn)", "v(vdd)"]
    rows = np.column_stack([table[name] for name in names])
    (tmp_path / "bias_start.txt").write_text(
        " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_start.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["settle_us"]) == pytest.approx(math.log(100), rel=0.02)

    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    assert bias_start.main() != 0
    (tmp_path / "run.log").unlink()
    assert bias_start.main() != 0
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    (tmp_path / "bias_start.txt").unlink()
    assert bias_start.main() != 0
