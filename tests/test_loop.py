import numpy as np
import pytest

from measure import loop, post
from measure.wrdata import BadData

A0 = 1e4
F1 = 1e3
F2 = 30e6


def two_pole(frequency, a0=A0, f1=F1, f2=F2):
    s = 1j * frequency
    return a0 / ((1 + s / f1) * (1 + s / f2))


def exact_crossover(a0=A0, f1=F1, f2=F2):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - a0 ** 2
    ugf = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - np.degrees(np.arctan(ugf / f1) + np.arctan(ugf / f2))
    return ugf, pm


def sweep(start=1e2, stop=1e9, per_decade=40):
    return np.logspace(np.log10(start), np.log10(stop), int(per_decade * np.log10(stop / start)) + 1)


def test_two_pole_crossover():
    frequency = sweep()
    ugf, pm = loop.crossover(frequency, two_pole(frequency))
    exact_ugf, exact_pm = exact_crossover()
    assert exact_pm == pytest.approx(72.4, abs=0.1)
    assert ugf == pytest.approx(exact_ugf, rel=0.01)
    assert pm == pytest.approx(exact_pm, rel=0.01)


def test_crossover_follows_gain_and_phase_sign():
    frequency = sweep()
    ugf, _ = loop.crossover(frequency, two_pole(frequency, a0=2 * A0))
    assert ugf == pytest.approx(exact_crossover(a0=2 * A0)[0], rel=0.01)
    # a loop whose phase leads instead of lags must not read the same margin
    _, pm = loop.crossover(frequency, np.conj(two_pole(frequency)))
    assert pm == pytest.approx(180 + (180 - exact_crossover()[1]), rel=0.01)


def test_phase_is_unwrapped_past_minus_180():
    frequency = sweep()
    gain = two_pole(frequency, f2=3e6) / (1 + 1j * frequency / 5e6) ** 2
    _, pm = loop.crossover(frequency, gain)
    assert pm < 0


def test_middlebrook_combination():
    frequency = sweep(1e3, 1e9, 10)
    driver = two_pole(frequency)
    # output impedance against load impedance: resistive at low frequency, rising with frequency
    ratio = 0.5 * (1 + 1j * frequency / 1e7)
    truth = driver / (1 + ratio)
    tv = loop.voltage_ratio(-(driver + ratio), np.ones_like(driver))
    ti = loop.current_ratio((1 + driver) / ratio, np.ones_like(driver))
    combined = loop.combine(tv, ti)
    assert np.allclose(combined, truth, rtol=1e-9)
    # either injection alone is off by the impedance ratio
    assert not np.allclose(tv, truth, rtol=0.05)
    assert not np.allclose(ti, truth, rtol=0.05)


def test_no_crossing_fails():
    frequency = sweep(1e2, 1e5)
    with pytest.raises(BadData):
        loop.crossover(frequency, two_pole(frequency))


def test_two_crossings_fail():
    frequency = sweep()
    # a notch that dips below unity well before the real crossover
    notch = 1 - 0.9999 * np.exp(-((np.log10(frequency) - 4) / 0.05) ** 2)
    with pytest.raises(BadData):
        loop.crossover(frequency, two_pole(frequency) * notch)


@pytest.mark.parametrize("garble", ["reversed", "repeated", "nan", "zero", "length"])
def test_garbled_loop_data_fails(garble):
    frequency = sweep()
    gain = two_pole(frequency)
    if garble == "reversed":
        frequency = frequency[::-1]
    elif garble == "repeated":
        frequency[10] = frequency[9]
    elif garble == "nan":
        gain[50] = np.nan
    elif garble == "zero":
        gain[50] = 0
    elif garble == "length":
        gain = gain[:-1]
    with pytest.raises(BadData):
        loop.crossover(frequency, gain)


def test_servo_residual():
    assert loop.check_servo(9e-3) == pytest.approx(9e-3)
    assert loop.check_servo(-9e-3) == pytest.approx(-9e-3)
    for vod in (10.5e-3, -10.5e-3):
        with pytest.raises(BadData):
            loop.check_servo(vod)
    # the worst of several points, in both orders
    for values in ([1e-3, -12e-3], [-12e-3, 1e-3]):
        with pytest.raises(BadData):
            loop.check_servo(values)
    assert loop.check_servo([2e-3, -5e-3]) == pytest.approx(-5e-3)
    assert loop.check_servo([-5e-3, 2e-3]) == pytest.approx(-5e-3)


def test_transient_op_in_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    post.check_log(log)
    log.write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(BadData):
        post.check_log(log)
    with pytest.raises(BadData):
        post.check_log(tmp_path / "missing.log")
