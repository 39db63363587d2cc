"""Gain, integrator loop gain and operating point of the OTA in its integrator (bench ota_ac)."""

import sys

import numpy as np

from measure import loop, wrdata
from measure.post import check_log, report

GAIN_FREQUENCY = 1.0         # Hz


def single_point(table, name):
    values = table[name]
    if values.size != 1:
        raise wrdata.BadData(f"{name}: {values.size} points where the operating point has one")
    return float(values[0])


def gate_resistance(v_switch, v_reference, i_out_of_dac):
    """Resistance of a conducting gate from the op voltage across it and the current through it."""
    if i_out_of_dac == 0:
        raise wrdata.BadData("dac: no current through a conducting gate")
    ron = (v_switch - v_reference) / -i_out_of_dac
    if ron <= 0:
        raise wrdata.BadData(f"dac: gate resistance {ron:.3g} Ohm is not positive")
    return ron


def operating_point(table):
    names = ("v(outp)", "v(outn)", "v(xota.tail)", "v(xota.foldp)", "v(xota.foldn)", "v(tpd)", "v(tnd)",
             "v(refp)", "v(refn)", "i(vmtp)", "i(vmtn)", "v(ysel)")
    wrdata.need(table, *names)
    op = {name: single_point(table, name) for name in names}

    vod = loop.check_servo(op["v(outp)"] - op["v(outn)"])

    if op["v(ysel)"] > 0.5:
        # y = 1: tp to refn, tn to refp
        pairs = [("v(tpd)", "v(refn)", "i(vmtp)"), ("v(tnd)", "v(refp)", "i(vmtn)")]
    else:
        pairs = [("v(tpd)", "v(refp)", "i(vmtp)"), ("v(tnd)", "v(refn)", "i(vmtn)")]
    ron = max(gate_resistance(op[a], op[b], op[c]) for a, b, c in pairs)

    vsd = min(op["v(xota.tail)"] - op["v(xota.foldp)"], op["v(xota.tail)"] - op["v(xota.foldn)"])
    return {"vsd_pair_mv": vsd * 1e3, "ron_kohm": ron / 1e3, "vod_op_mv": vod * 1e3}


def dc_gain(table):
    frequency = table["frequency"]
    otap, otan, xp, xn = wrdata.need(table, "v(otap)", "v(otan)", "v(xp)", "v(xn)")
    if abs(frequency[0] - GAIN_FREQUENCY) > 1e-6 * GAIN_FREQUENCY:
        raise wrdata.BadData(f"gain: first frequency {frequency[0]:.4g} Hz, expected {GAIN_FREQUENCY} Hz")
    # the ota's INP is xn and its INN is xp
    vid = xn[0] - xp[0]
    if vid == 0:
        raise wrdata.BadData("gain: no signal at the ota's inputs")
    gain = (otap[0] - otan[0]) / vid
    if gain.real <= 0:
        raise wrdata.BadData(f"gain: OUTP - OUTN is inverted against INP - INN (phase {np.degrees(np.angle(gain)):.0f} deg)")
    return 20 * np.log10(abs(gain))


def loop_gain(tv_table, ti_table):
    frequency = tv_table["frequency"]
    if ti_table["frequency"].shape != frequency.shape or np.any(ti_table["frequency"] != frequency):
        raise wrdata.BadData("loop gain: the two injections have different frequencies")
    otap, otan, outp, outn = wrdata.need(tv_table, "v(otap)", "v(otan)", "v(outp)", "v(outn)")
    # vinjn is drawn reversed (OTAN to OUTN)
    into_p, out_of_n, injected_p, injected_n = wrdata.need(
        ti_table, "i(vinjp)", "i(vinjn)", "i(vminjp)", "i(vminjn)")
    into_driver = into_p + out_of_n
    into_load = (injected_p - injected_n) - into_driver
    tv = loop.voltage_ratio(otap - otan, outp - outn)
    ti = loop.current_ratio(into_driver, into_load)
    return loop.crossover(frequency, loop.combine(tv, ti))


def measure(folder):
    check_log(folder / "run.log")
    figures = {"gain_db": dc_gain(wrdata.read(folder / "ota_gain.txt"))}
    ugf, pm = loop_gain(wrdata.read(folder / "ota_tv.txt"), wrdata.read(folder / "ota_ti.txt"))
    figures["ugf_mhz"] = ugf / 1e6
    figures["pm_deg"] = pm
    figures.update(operating_point(wrdata.read(folder / "ota_op.txt")))
    return figures


def main():
    return report("ota_ac", measure)


if __name__ == "__main__":
    sys.exit(main())
