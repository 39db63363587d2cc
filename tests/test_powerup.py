import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import count, powerup, wrdata

CASES = Path(__file__).parent / "cases"


def integrator(time, peak, t_peak, t_back, rate):
    """Overload to peak steps by t_peak, back at rate steps a second until t_back, then a +/-1 step sawtooth."""
    state = np.where(time < t_peak, peak * np.clip(time - powerup.RAMP, 0, None) / (t_peak - powerup.RAMP),
                     peak - np.sign(peak) * rate * (time - t_peak))
    running = time >= t_back
    phase = ((time - t_back) / count.PERIOD) % 1.0
    state[running] = (2 * np.abs(2 * phase[running] - 1) - 1) * np.sign(peak)
    return state


def run(m=122, vin=0.135, t_valid=250e-6, peak=30.0, t_peak=15e-6, rate=0.2 / count.PERIOD, strobe=True,
        offset=2.4e-3):
    # uneven steps, as a simulator takes them
    time = np.sort(np.concatenate((np.linspace(0, 300e-6, 60001), np.linspace(100e-6, 101e-6, 400))))
    # the simulator steps finely at each chop edge
    t_back = t_peak + (abs(peak) - 1) / rate
    edges = t_back + 4 * count.PERIOD * np.arange(1, int((300e-6 - t_back) / (4 * count.PERIOD)))
    time = np.unique(np.concatenate((time, edges - 1e-12, edges + 1e-12)))
    table = {"time": time}
    if strobe:
        # one clock long, so a falling edge would read 500 ns late; the 5 ns grid puts the crossing within 5 ns
        table["v(valid)"] = np.where((time >= t_valid) & (time < t_valid + count.PERIOD), 1.0, 0.0)
    else:
        table["v(valid)"] = np.zeros_like(time)
    for k, name in enumerate(reversed(count.BITS)):
        table[name] = np.full_like(time, float((m >> k) & 1))
    t_back = t_peak + (abs(peak) - 1) / rate
    state = integrator(time, peak, t_peak, t_back, rate) * count.STEP
    # ch toggles every 4 clocks on the sawtooth's corners; the output is 2 Vos higher while ch is low,
    # Vos the ota's share (offset / 1.5) of an offset that adds to the input in the plain mode
    phase = np.floor((time - t_back) / (4 * count.PERIOD)).astype(int) % 2
    ch_high = (time < t_back) | (phase == 0)
    table["v(xmod.ch)"] = np.where(ch_high, 1.2, 0.0)
    state = state + np.where(ch_high, 0.0, 2 * offset / (1 + count.RIN / powerup.RREF))
    table["v(xmod.outn)"] = 0.6 + state / 2
    table["v(xmod.outp)"] = 0.6 - state / 2
    table["v(sigp)"] = np.full_like(time, vin / 2)
    table["v(sign)"] = np.full_like(time, -vin / 2)
    table["i(vsupply)"] = np.full_like(time, -120e-6)
    # the state passes the band on its way back
    t_band = t_peak + (abs(peak) - powerup.BAND) / rate
    return table, t_band


def test_count_error_and_latency():
    table, _ = run(m=122, vin=0.135, t_valid=250e-6)
    figures = powerup.measure(table)
    assert figures["count"] == 122
    assert figures["err_counts"] == pytest.approx(122 - 64 * (1 + 135 / 150), abs=1e-6)
    # the rising edge of the strobe, not its fall 500 ns later
    assert figures["latency_us"] == pytest.approx(250.0, abs=5e-3)


def test_error_sign_follows_count():
    low = powerup.measure(run(m=120)[0])["err_counts"]
    high = powerup.measure(run(m=124)[0])["err_counts"]
    assert low == pytest.approx(-1.6, abs=1e-6)
    assert high == pytest.approx(2.4, abs=1e-6)


def test_latency_follows_the_strobe():
    early = powerup.measure(run(t_valid=180e-6)[0])["latency_us"]
    late = powerup.measure(run(t_valid=280e-6)[0])["latency_us"]
    assert early == pytest.approx(180.0, abs=5e-3)
    assert late == pytest.approx(280.0, abs=5e-3)


def test_recovery_is_the_last_return_into_the_band():
    table, t_band = run(peak=30.0, rate=0.2 / count.PERIOD)
    figures = powerup.measure(table)
    assert figures["recovery_us"] == pytest.approx(t_band * 1e6, abs=0.01)
    assert figures["peak_steps"] == pytest.approx(30.0, abs=0.01)

    # half the rate back takes twice as long from the same peak
    slow, t_slow = run(peak=30.0, rate=0.1 / count.PERIOD)
    assert powerup.measure(slow)["recovery_us"] == pytest.approx(t_slow * 1e6, abs=0.01)
    assert t_slow - 15e-6 == pytest.approx(2 * (t_band - 15e-6), rel=1e-9)


def test_peak_keeps_the_larger_side_and_its_sign():
    table, _ = run(peak=-26.0)
    assert powerup.measure(table)["peak_steps"] == pytest.approx(-26.0, abs=0.01)

    # a small excursion the other way before a large one, then the reverse
    table, _ = run(peak=-26.0)
    state = (table["v(xmod.outn)"] - table["v(xmod.outp)"]) / count.STEP
    early = (table["time"] > 10.5e-6) & (table["time"] < 11e-6)
    state[early] = 12.0
    table["v(xmod.outn)"] = 0.6 + state * count.STEP / 2
    table["v(xmod.outp)"] = 0.6 - state * count.STEP / 2
    assert powerup.measure(table)["peak_steps"] == pytest.approx(-26.0, abs=0.01)

    table, _ = run(peak=12.0)
    state = (table["v(xmod.outn)"] - table["v(xmod.outp)"]) / count.STEP
    early = (table["time"] > 10.5e-6) & (table["time"] < 11e-6)
    state[early] = -26.0
    table["v(xmod.outn)"] = 0.6 + state * count.STEP / 2
    table["v(xmod.outp)"] = 0.6 - state * count.STEP / 2
    assert powerup.measure(table)["peak_steps"] == pytest.approx(-26.0, abs=0.01)


def test_never_overloaded_recovers_at_the_ramp():
    table, _ = run(peak=1.0)
    assert powerup.measure(table)["recovery_us"] == pytest.approx(powerup.RAMP * 1e6, abs=1e-9)


def test_overloaded_at_the_window_start_fails():
    table, _ = run(peak=30.0, rate=0.01 / count.PERIOD, t_valid=120e-6)
    with pytest.raises(count.BadRun):
        powerup.measure(table)


def test_no_strobe_fails():
    table, _ = run(strobe=False)
    with pytest.raises(count.BadRun):
        powerup.measure(table)


def test_missing_vector_fails():
    table, _ = run()
    del table["v(xmod.outn)"]
    with pytest.raises(wrdata.BadData):
        powerup.measure(table)


def test_garbled_or_missing_table_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("ngspice log\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert powerup.main() == 1

    shutil.copy(CASES / "powerup_garbled.txt", tmp_path / "count.txt")
    assert powerup.main() == 1
    assert "count.txt" in capsys.readouterr().err


@pytest.mark.parametrize("offset", [2.4e-3, -0.7e-3])
def test_offset_from_the_chop_steps(offset):
    figures = powerup.measure(run(offset=offset)[0])
    assert figures["offset_in_mv"] == pytest.approx(offset * 1e3, abs=0.01)


def test_chop_steps_the_other_way_give_the_other_sign():
    table, _ = run(offset=2.4e-3)
    table["v(xmod.ch)"] = 1.2 - table["v(xmod.ch)"]
    assert powerup.measure(table)["offset_in_mv"] == pytest.approx(-2.4, abs=0.01)


def test_no_chop_fails():
    table, _ = run()
    table["v(xmod.ch)"] = np.zeros_like(table["time"])
    with pytest.raises(powerup.BadRun, match="chopper"):
        powerup.measure(table)
    del table["v(xmod.ch)"]
    with pytest.raises(wrdata.BadData):
        powerup.measure(table)
