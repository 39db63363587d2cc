import numpy as np
import pytest

from measure import chop_edges, edges, wrdata

VDD = 1.2
PERIOD = 500e-9


def ramp_signal(time, moments, start_high, edge=20e-12):
    """A level toggling at the given 50% moments, with linear edges."""
    points_t, points_v = [0.0], [VDD if start_high else 0.0]
    level = start_high
    for moment in moments:
        points_t += [moment - edge / 2, moment + edge / 2]
        level = not level
        points_v += [points_v[-1], VDD if level else 0.0]
    return np.interp(time, points_t, points_v)


def run(ch_delay=330e-12, chb_delay=340e-12, y_delay=300e-12, ch_offset=0.0):
    loads = [350e-9 + k * PERIOD for k in range(5)]
    # 1 ps steps around each edge, and around the edges half a clock away
    time = np.unique(np.concatenate([np.linspace(0, 2.6e-6, 5201)] +
                                    [np.linspace(t + shift - 2e-9, t + shift + 2e-9, 4001)
                                     for t in loads for shift in (0, 250e-9)]))
    ckb = ramp_signal(time, [t + d for t in loads for d in (0, 250e-9)], False, 1e-9)
    y = ramp_signal(time, [t + y_delay for t in loads], False)
    yb = ramp_signal(time, [t + y_delay for t in loads], True)
    # ch toggles at every second load
    ch = ramp_signal(time, [t + ch_delay + ch_offset for t in loads[1::2]], True)
    chb = ramp_signal(time, [t + chb_delay + ch_offset for t in loads[1::2]], False)
    return {"time": time, "v(ckb)": ckb, "v(y)": y, "v(yb)": yb, "v(ch)": ch, "v(chb)": chb,
            "v(vddret)": np.full_like(time, VDD)}


def test_skew_known_answer():
    assert chop_edges.measure(run())["skew_ps"] == pytest.approx(40.0, abs=0.5)


def test_skew_worst_in_both_orders():
    assert chop_edges.measure(run(ch_delay=380e-12, chb_delay=310e-12))["skew_ps"] == pytest.approx(80.0, abs=0.5)
    assert chop_edges.measure(run(ch_delay=310e-12, chb_delay=380e-12))["skew_ps"] == pytest.approx(80.0, abs=0.5)
    # ch ahead of y counts alike
    assert chop_edges.measure(run(ch_delay=240e-12, chb_delay=300e-12))["skew_ps"] == pytest.approx(60.0, abs=0.5)


def test_chop_on_the_wrong_edge_is_far():
    assert chop_edges.measure(run(ch_offset=250e-9))["skew_ps"] == pytest.approx(250e3, rel=1e-3)


def test_chop_that_never_moves_fails():
    table = run()
    table["v(ch)"] = np.full_like(table["time"], VDD)
    with pytest.raises(edges.BadRun, match="ch does not"):
        chop_edges.measure(table)


def test_missing_or_garbled_fails(tmp_path, monkeypatch):
    table = run()
    del table["v(chb)"]
    with pytest.raises(wrdata.BadData):
        chop_edges.measure(table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    assert chop_edges.main() == 1
    (tmp_path / "chop_edges.txt").write_text("time v(ckb)\n0 x\n")
    assert chop_edges.main() == 1
