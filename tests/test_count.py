import numpy as np
import pytest

from measure import count, wrdata


def run(m=70, vin=0.040, vod_start=0.0117, t_valid=100e-6, valid=True, bad_bit=None):
    # uneven steps, as a simulator takes them
    time = np.sort(np.concatenate((np.linspace(0, 110e-6, 3001), np.linspace(60e-6, 61e-6, 500))))
    table = {"time": time}
    table["v(valid)"] = np.where(time >= t_valid, 1.0, 0.0) if valid else np.zeros_like(time)
    for k, name in enumerate(reversed(count.BITS)):
        level = float((m >> k) & 1)
        table[name] = np.full_like(time, level)
    if bad_bit:
        table[bad_bit] = np.full_like(time, 0.5)
    t_start = t_valid - (count.WINDOW - 0.5) * count.PERIOD
    # outn - outp passes vod_start at the window's start and ramps
    table["v(xmod.outn)"] = 0.6 + (vod_start + 1e3 * (time - t_start)) / 2
    table["v(xmod.outp)"] = 0.6 - (vod_start + 1e3 * (time - t_start)) / 2
    table["v(sigp)"] = np.full_like(time, 0.025 + vin / 2)
    table["v(sign)"] = np.full_like(time, 0.025 - vin / 2)
    # 100 uA before 60.5 us, 300 uA after: a plain average of samples would lean on the dense stretch
    table["i(vsupply)"] = np.where(time < 60.5e-6, -100e-6, -300e-6)
    return table, t_start


def test_count_and_error():
    table, _ = run(m=70, vin=0.040)
    figures = count.measure(table)
    assert figures["count"] == 70
    assert figures["err_counts"] == pytest.approx(70 - 64 * (1 + 40 / 150), abs=1e-6)


def test_error_sign_follows_input():
    low = count.measure(run(m=10, vin=-0.135)[0])["err_counts"]
    high = count.measure(run(m=122, vin=0.135)[0])["err_counts"]
    assert low == pytest.approx(10 - 6.4, abs=1e-6)
    assert high == pytest.approx(122 - 121.6, abs=1e-6)


def test_start_state_in_steps():
    table, _ = run(vod_start=2 * count.STEP)
    assert count.measure(table)["v0_steps"] == pytest.approx(2.0, abs=1e-3)
    table, _ = run(vod_start=-count.STEP)
    assert count.measure(table)["v0_steps"] == pytest.approx(-1.0, abs=1e-3)


def test_step_is_the_full_scale_step():
    assert count.STEP == pytest.approx(23.4375e-3, rel=1e-9)


def test_supply_current_is_time_weighted():
    table, t_start = run()
    t_valid = t_start + (count.WINDOW - 0.5) * count.PERIOD
    share = (60.5e-6 - t_start) / (t_valid - t_start)
    expected = 100 * share + 300 * (1 - share)
    assert count.measure(table)["idd_ua"] == pytest.approx(expected, rel=2e-3)


def test_no_valid_fails():
    table, _ = run(valid=False)
    with pytest.raises(count.BadRun):
        count.measure(table)


def test_undecided_bit_fails():
    table, _ = run(bad_bit="v(m3)")
    with pytest.raises(count.BadRun):
        count.measure(table)


def test_missing_vector_fails():
    table, _ = run()
    del table["i(vsupply)"]
    with pytest.raises(wrdata.BadData):
        count.measure(table)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "count.txt"
    path.write_text(" time v(valid)\n 0.0 0.0\n 1e-9 zero\n")
    with pytest.raises(wrdata.BadData):
        wrdata.read(path)
    with pytest.raises(wrdata.BadData):
        wrdata.read(tmp_path / "absent.txt")
