import numpy as np
import pytest

from measure import clkbuf, comparator, dac_ron, edges, post, retime, wrdata

VDD = 1.2
PERIOD = 500e-9
EDGE = 1e-9


def grid(stop, marks):
    # uneven steps, dense around the given moments, as a simulator takes them
    base = np.linspace(0, stop, 4001)
    dense = [np.linspace(mark - 2e-9, mark + 4e-9, 601) for mark in marks]
    time = np.unique(np.concatenate([base, *dense]))
    return time[(time >= 0) & (time <= stop)]


def square(time, rises, falls, low=0.0, high=VDD, edge=EDGE):
    """A clock from rise and fall moments (50% points), with linear edges."""
    points_t, points_v = [0.0], [low]
    for rise, fall in zip(rises, falls):
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [low, high, high, low]
    return np.interp(time, points_t, points_v)


def steps(time, moments, levels, first, edge):
    """A level that ramps linearly to levels[k] over edge, starting at moments[k]."""
    points_t, points_v = [0.0], [first]
    for moment, level in zip(moments, levels):
        points_t += [moment, moment + edge]
        points_v += [points_v[-1], level]
    return np.interp(time, points_t, points_v)


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_crossings_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
    assert edges.crossings(time, signal, 0.25, True) == pytest.approx([0.25, 2.25])
    assert edges.crossings(time, signal, 0.25, False) == pytest.approx([1.75])


def test_first_after_wants_exactly_one():
    assert edges.first_after(np.array([1.0, 5.0]), 0.0, 2.0) == 1.0
    with pytest.raises(edges.BadRun):
        edges.first_after(np.array([1.0, 1.5]), 0.0, 2.0)
    with pytest.raises(edges.BadRun):
        edges.first_after(np.array([3.0]), 0.0, 2.0)


def test_log_must_exist_and_be_clean(tmp_path):
    with pytest.raises(wrdata.BadData):
        post.check_log(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("Note: Transient op started\nTransient op finished successfully\n")
    with pytest.raises(wrdata.BadData):
        post.check_log(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    post.check_log(tmp_path / "run.log")


# comparator

# the bench's inputs: -1 mV right after +115 mV and +1 mV right after -115 mV, each moving the latch
SEQUENCE = (-10e-3, 1e-3, -1e-3, 115e-3, -1e-3, 1e-3, -115e-3, 1e-3)


def comparator_run(settle_plus=1.0e-9, settle_minus=2.0e-9, inputs=SEQUENCE, flip=False, common_mode=0.54,
                   current=2e-6, after_large=None, large_settle=None, flip_after_large=False, large_current=None):
    """after_large: (positive, negative) settle times right after a 115 mV input; large_settle and
    large_current: those of the 115 mV inputs themselves."""
    periods = len(inputs)
    rises = [100e-9 + k * PERIOD for k in range(periods)]
    falls = [350e-9 + k * PERIOD for k in range(periods)]
    time = grid(periods * PERIOD, rises + falls)
    table = {"time": time, "v(ck)": square(time, rises, falls)}
    # the input changes while the comparator resets
    table["v(diff)"] = steps(time, [k * PERIOD - 1e-9 for k in range(periods)], inputs, inputs[0], 1e-9)
    table["v(inpsrc)"] = common_mode + table["v(diff)"] / 2
    table["v(innsrc)"] = common_mode - table["v(diff)"] / 2
    # q ramps over 0.2 ns, so it enters its 10% band 0.18 ns after the ramp starts
    late = [k > 0 and abs(inputs[k - 1]) > 0.1 for k in range(periods)]
    decisions = [((value > 0) != flip) != (flip_after_large and after) for value, after in zip(inputs, late)]
    settles = []
    for value, after in zip(inputs, late):
        plus, minus = after_large if after and after_large else (settle_plus, settle_minus)
        settles.append(large_settle if large_settle and abs(value) > 0.1 else plus if value > 0 else minus)
    moments = [rise + settle for rise, settle in zip(rises, settles)]
    table["v(q)"] = steps(time, moments, [VDD * bit for bit in decisions], VDD * (1 - decisions[0]), 0.2e-9)
    table["v(qb)"] = VDD - table["v(q)"]
    table["v(vddcmp)"] = np.full_like(time, VDD)
    # 2 uA while ck is high, nothing while it is low: 1 uA over whole periods
    high = ((time % PERIOD) >= 100e-9) & ((time % PERIOD) < 350e-9)
    period = np.minimum((time // PERIOD).astype(int), periods - 1)
    drawn = np.where(np.abs(np.asarray(inputs)) > 0.1, large_current or current, current)[period]
    table["i(vcmp)"] = np.where(high, -drawn, 0.0)
    return table


def test_comparator_known_answer():
    figures = comparator.measure(comparator_run())
    assert figures["resolve_ns"] == pytest.approx(2.18, abs=2e-3)
    assert figures["resolve_after_large_ns"] == pytest.approx(2.18, abs=2e-3)
    assert figures["idd_ua"] == pytest.approx(1.0, rel=2e-3)
    # the supply current is that of the small inputs, whether the large ones draw more or less
    for large_current in (6e-6, 0.5e-6):
        assert comparator.measure(comparator_run(large_current=large_current))["idd_ua"] == pytest.approx(1.0, rel=2e-3)
    assert comparator.measure(comparator_run(current=3e-6, large_current=2e-6))["idd_ua"] == pytest.approx(1.5, rel=2e-3)
    quick = comparator.measure(comparator_run(after_large=(0.5e-9, 0.6e-9)))
    assert quick["resolve_ns"] == pytest.approx(2.18, abs=2e-3)
    assert quick["resolve_after_large_ns"] == pytest.approx(0.78, abs=2e-3)


def test_comparator_worst_in_both_orders():
    assert comparator.measure(comparator_run(1.0e-9, 2.0e-9))["resolve_ns"] == pytest.approx(2.18, abs=2e-3)
    assert comparator.measure(comparator_run(2.0e-9, 1.0e-9))["resolve_ns"] == pytest.approx(2.18, abs=2e-3)


@pytest.mark.parametrize("after_large", [(3.0e-9, 1.5e-9), (1.5e-9, 3.0e-9)])
def test_comparator_worst_after_large_in_both_orders(after_large):
    figures = comparator.measure(comparator_run(after_large=after_large))
    assert figures["resolve_ns"] == pytest.approx(3.18, abs=2e-3)
    assert figures["resolve_after_large_ns"] == pytest.approx(3.18, abs=2e-3)


def test_comparator_large_decisions_not_timed():
    # +115 mV and -115 mV move the latch, and take 3.5 ns
    figures = comparator.measure(comparator_run(large_settle=3.5e-9))
    assert figures["resolve_ns"] == pytest.approx(2.18, abs=2e-3)
    assert figures["resolve_after_large_ns"] == pytest.approx(2.18, abs=2e-3)


def test_comparator_wrong_polarity_fails():
    with pytest.raises(edges.BadRun, match="polarity"):
        comparator.measure(comparator_run(flip=True))
    with pytest.raises(edges.BadRun, match="polarity"):
        comparator.measure(comparator_run(flip_after_large=True))


def test_comparator_undecided_fails():
    table = comparator_run()
    table["v(qb)"] = table["v(q)"]
    with pytest.raises(edges.BadRun):
        comparator.measure(table)


def test_comparator_needs_both_signs():
    with pytest.raises(edges.BadRun, match="negative"):
        comparator.measure(comparator_run(inputs=(-10e-3, 1e-3, 1e-3, 1e-3)))


def test_comparator_needs_both_signs_after_a_large_input():
    with pytest.raises(edges.BadRun, match="positive .* large"):
        comparator.measure(comparator_run(inputs=(-10e-3, 1e-3, -1e-3, 1e-3, 115e-3, -1e-3)))
    with pytest.raises(edges.BadRun, match="negative .* large"):
        comparator.measure(comparator_run(inputs=(-10e-3, 1e-3, -1e-3, -115e-3, 1e-3)))
    with pytest.raises(edges.BadRun, match="large"):
        comparator.measure(comparator_run(inputs=(-10e-3, 1e-3, -1e-3, 1e-3, -1e-3, 1e-3)))


def test_comparator_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    assert comparator.main() == 1
    (tmp_path / "comparator_low.txt").write_text("time v(ck) v(q)\n0 0 oops\n")
    assert comparator.main() == 1


def comparator_folder(path, low, high):
    (path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    write(path / "comparator_low.txt", low)
    write(path / "comparator_high.txt", high)


def figures_printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_comparator_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    comparator_folder(tmp_path, comparator_run(), comparator_run(common_mode=0.60))
    assert comparator.main() == 0
    figures = figures_printed(capsys.readouterr().out)
    assert figures["resolve_ns"] == pytest.approx(2.18, abs=2e-3)
    assert figures["resolve_low_cm_ns"] == pytest.approx(2.18, abs=2e-3)
    assert figures["resolve_high_cm_ns"] == pytest.approx(2.18, abs=2e-3)
    assert figures["resolve_after_large_ns"] == pytest.approx(2.18, abs=2e-3)
    assert figures["resolve_after_large_low_cm_ns"] == pytest.approx(2.18, abs=2e-3)


@pytest.mark.parametrize("slow", ["low", "high"])
def test_comparator_worst_common_mode_in_both_orders(tmp_path, monkeypatch, capsys, slow):
    # one end resolves in 3 ns and draws 1.5 uA, the other in 1 ns and 1 uA
    runs = {"low": 0.54, "high": 0.60}
    tables = {name: comparator_run(*(3.0e-9, 3.0e-9) if name == slow else (1.0e-9, 1.0e-9), common_mode=level,
                                   current=3e-6 if name == slow else 2e-6)
              for name, level in runs.items()}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    comparator_folder(tmp_path, tables["low"], tables["high"])
    assert comparator.main() == 0
    figures = figures_printed(capsys.readouterr().out)
    fast = "high" if slow == "low" else "low"
    assert figures["resolve_ns"] == pytest.approx(3.18, abs=2e-3)
    assert figures["idd_ua"] == pytest.approx(1.5, rel=2e-3)
    assert figures[f"resolve_{slow}_cm_ns"] == pytest.approx(3.18, abs=2e-3)
    assert figures[f"resolve_{fast}_cm_ns"] == pytest.approx(1.18, abs=2e-3)
    assert figures["resolve_after_large_ns"] == pytest.approx(3.18, abs=2e-3)
    assert figures[f"resolve_after_large_{fast}_cm_ns"] == pytest.approx(1.18, abs=2e-3)
    assert figures[f"idd_{fast}_cm_ua"] == pytest.approx(1.0, rel=2e-3)


def test_comparator_runs_swapped_or_missing_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    comparator_folder(tmp_path, comparator_run(common_mode=0.60), comparator_run())
    assert comparator.main() == 1
    comparator_folder(tmp_path, comparator_run(), comparator_run(common_mode=0.60))
    assert comparator.main() == 0
    (tmp_path / "comparator_high.txt").unlink()
    assert comparator.main() == 1


# retime

def retime_run(y_delays=(300e-12, 340e-12), yb_delays=(310e-12, 330e-12), invert=False, loads=5,
               ch_delays=(305e-12, 315e-12), chb_delays=(300e-12, 320e-12), invert_ch=False):
    rises = [350e-9 + k * PERIOD for k in range(loads)]
    falls = [600e-9 + k * PERIOD for k in range(loads)]
    time = grid(loads * PERIOD + 100e-9, rises)
    table = {"time": time, "v(ckb)": square(time, rises, falls)}
    # d toggles each period, 5 ns after the comparator's clock rises; chop toggles opposite to it
    bits = [k % 2 == 0 for k in range(loads)]
    inputs = {"v(d)": bits, "v(chop)": [not bit for bit in bits]}
    for name, values in inputs.items():
        table[name] = steps(time, [105e-9 + k * PERIOD for k in range(loads)], [VDD * b for b in values],
                            VDD * (not values[0]), 1e-9)
    outputs = (("v(y)", "v(d)", y_delays, True, invert), ("v(yb)", "v(d)", yb_delays, False, invert),
               ("v(ch)", "v(chop)", ch_delays, True, invert_ch), ("v(chb)", "v(chop)", chb_delays, False, invert_ch))
    for name, source, delays, polarity, wrong in outputs:
        values = [(bit == polarity) != wrong for bit in inputs[source]]
        # a linear edge of 20 ps that passes 50% at the given delay
        moments = [rise + (delays[0] if value else delays[1]) - 10e-12 for rise, value in zip(rises, values)]
        table[name] = steps(time, moments, [VDD * value for value in values], VDD * (not values[0]), 20e-12)
    table["v(vddret)"] = np.full_like(time, VDD)
    return table


def test_retime_known_answer():
    figures = retime.measure(retime_run())
    assert figures["half_diff_ps"] == pytest.approx(20.0, abs=0.1)
    # y rises at 300 ps as yb falls at 330 ps; y falls at 340 ps as yb rises at 310 ps
    assert figures["overlap_ps"] == pytest.approx(30.0, abs=0.1)
    assert figures["clk_to_y_ns"] == pytest.approx(0.34, abs=1e-4)
    # ch rises at 305 ps as chb falls at 320 ps; ch falls at 315 ps as chb rises at 300 ps
    assert figures["half_diff_ch_ps"] == pytest.approx(10.0, abs=0.1)
    assert figures["overlap_ch_ps"] == pytest.approx(15.0, abs=0.1)
    assert figures["clk_to_ch_ns"] == pytest.approx(0.32, abs=1e-4)


def test_retime_worst_in_both_orders():
    first = retime.measure(retime_run((300e-12, 340e-12), (310e-12, 330e-12)))
    second = retime.measure(retime_run((310e-12, 330e-12), (300e-12, 340e-12)))
    assert first["half_diff_ps"] == pytest.approx(20.0, abs=0.1)
    assert second["half_diff_ps"] == pytest.approx(20.0, abs=0.1)
    late = retime.measure(retime_run((300e-12, 300e-12), (300e-12, 360e-12)))
    assert late["overlap_ps"] == pytest.approx(60.0, abs=0.1)
    assert late["clk_to_y_ns"] == pytest.approx(0.36, abs=1e-4)


def test_retime_worst_of_the_two_pairs_in_both_orders():
    # the chopper pair the worse one: 50 ps apart, 25 ps of half difference
    chop = retime.measure(retime_run((300e-12, 310e-12), (300e-12, 310e-12), ch_delays=(300e-12, 350e-12),
                                     chb_delays=(300e-12, 300e-12)))
    assert chop["overlap_ps"] == pytest.approx(50.0, abs=0.1)
    assert chop["half_diff_ps"] == pytest.approx(25.0, abs=0.1)
    assert chop["overlap_y_ps"] == pytest.approx(10.0, abs=0.1)
    # and the other way round
    bit = retime.measure(retime_run((300e-12, 350e-12), (300e-12, 300e-12), ch_delays=(300e-12, 310e-12),
                                    chb_delays=(300e-12, 310e-12)))
    assert bit["overlap_ps"] == pytest.approx(50.0, abs=0.1)
    assert bit["half_diff_ps"] == pytest.approx(25.0, abs=0.1)
    assert bit["overlap_ch_ps"] == pytest.approx(10.0, abs=0.1)


def test_retime_wrong_polarity_fails():
    with pytest.raises(edges.BadRun):
        retime.measure(retime_run(invert=True))
    with pytest.raises(edges.BadRun):
        retime.measure(retime_run(invert_ch=True))


def test_retime_missing_edge_fails():
    for name in ("v(yb)", "v(chb)"):
        table = retime_run()
        table[name] = np.full_like(table["time"], VDD)
        with pytest.raises(edges.BadRun):
            retime.measure(table)


def test_retime_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    assert retime.main() == 1


def test_retime_missing_chopper_vectors_fail():
    table = retime_run()
    del table["v(ch)"]
    with pytest.raises(wrdata.BadData):
        retime.measure(table)


# clock buffer

def clkbuf_run(rise_skew=30e-12, fall_skew=50e-12, invert=False):
    rises = [100e-9 + k * PERIOD for k in range(4)]
    falls = [350e-9 + k * PERIOD for k in range(4)]
    time = grid(4 * PERIOD, rises + falls)
    table = {"time": time, "v(clk)": square(time, rises, falls)}
    delay = 100e-12
    ck = square(time, [t + delay for t in rises], [t + delay for t in falls], edge=50e-12)
    ckb = VDD - square(time, [t + delay + rise_skew for t in rises], [t + delay + fall_skew for t in falls], edge=50e-12)
    table["v(ck)"], table["v(ckb)"] = (ckb, ck) if invert else (ck, ckb)
    table["v(vddclk)"] = np.full_like(time, VDD)
    # 3 uA for 10 ns after each clock edge, 0.5 uA otherwise: 0.6 uA over whole periods
    since = np.minimum((time - 100e-9) % PERIOD, (time - 350e-9) % PERIOD)
    table["i(vclk)"] = np.where(since < 10e-9, -3e-6, -0.5e-6)
    return table


def test_clkbuf_known_answer():
    figures = clkbuf.measure(clkbuf_run())
    assert figures["skew_ps"] == pytest.approx(50.0, abs=0.1)
    assert figures["idd_ua"] == pytest.approx(0.6, rel=5e-3)


def test_clkbuf_worst_in_both_orders():
    assert clkbuf.measure(clkbuf_run(30e-12, 50e-12))["skew_ps"] == pytest.approx(50.0, abs=0.1)
    assert clkbuf.measure(clkbuf_run(50e-12, 30e-12))["skew_ps"] == pytest.approx(50.0, abs=0.1)
    assert clkbuf.measure(clkbuf_run(-70e-12, 30e-12))["skew_ps"] == pytest.approx(70.0, abs=0.1)


def test_clkbuf_swapped_phases_fail():
    with pytest.raises(edges.BadRun):
        clkbuf.measure(clkbuf_run(invert=True))


def test_clkbuf_main_fails_on_garbled_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    (tmp_path / "clkbuf.txt").write_text("time v(clk) v(ck)\n0 0\n")
    assert clkbuf.main() == 1


# dac

def dac_run(resistances=(300.0, "slope", 400.0, 700.0), stop=0.30):
    level = np.linspace(0, stop, 31)
    table = {"v-sweep": level}
    for (name, (reference, switched, current)), resistance in zip(dac_ron.GATES.items(), resistances):
        ohms = 500 + 1000 * level if resistance == "slope" else np.full_like(level, resistance)
        table[reference] = level
        table[current] = np.full_like(level, 10e-6)
        table[switched] = level - 10e-6 * ohms
    return table


def test_dac_known_answer():
    # the sloped gate reaches 800 ohm at 0.3 V
    assert dac_ron.measure(dac_run())["ron_kohm"] == pytest.approx(0.8, rel=1e-6)


def test_dac_worst_in_both_orders():
    assert dac_ron.measure(dac_run((900.0, 300.0, 400.0, 700.0)))["ron_kohm"] == pytest.approx(0.9, rel=1e-6)
    assert dac_ron.measure(dac_run((300.0, 400.0, 700.0, 900.0)))["ron_kohm"] == pytest.approx(0.9, rel=1e-6)


def test_dac_short_sweep_fails():
    with pytest.raises(edges.BadRun):
        dac_ron.measure(dac_run(stop=0.2))


def test_dac_missing_current_fails():
    table = dac_run()
    del table["i(vmtn0)"]
    with pytest.raises(wrdata.BadData):
        dac_ron.measure(table)


def test_dac_main_reads_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    assert dac_ron.main() == 1
    write(tmp_path / "dac_ron.txt", dac_run())
    assert dac_ron.main() == 0
    assert "ron_kohm = 0.8" in capsys.readouterr().out
