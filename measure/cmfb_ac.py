"""Common-mode feedback loop gain of the OTA in its integrator (bench cmfb_ac)."""

import sys

import numpy as np

from measure import loop, wrdata
from measure.post import check_log, report


def operating_point(table):
    outp, outn, cmo, cmi = wrdata.need(table, "v(outp)", "v(outn)", "v(cmo)", "v(cmi)")
    if outp.size != 1:
        raise wrdata.BadData(f"operating point: {outp.size} points where it has one")
    vod = loop.check_servo(outp[0] - outn[0])
    return {"vod_op_mv": vod * 1e3, "vocm_v": (outp[0] + outn[0]) / 2}


def loop_gain(tv_table, ti_table):
    frequency = tv_table["frequency"]
    if ti_table["frequency"].shape != frequency.shape or np.any(ti_table["frequency"] != frequency):
        raise wrdata.BadData("loop gain: the two injections have different frequencies")
    cmo, cmi = wrdata.need(tv_table, "v(cmo)", "v(cmi)")
    into_driver, injected = wrdata.need(ti_table, "i(vinj)", "i(vminj)")
    tv = loop.voltage_ratio(cmo, cmi)
    ti = loop.current_ratio(into_driver, injected - into_driver)
    return loop.crossover(frequency, loop.combine(tv, ti))


def measure(folder):
    check_log(folder / "run.log")
    ugf, pm = loop_gain(wrdata.read(folder / "cmfb_tv.txt"), wrdata.read(folder / "cmfb_ti.txt"))
    figures = {"pm_deg": pm, "ugf_mhz": ugf / 1e6}
    figures.update(operating_point(wrdata.read(folder / "cmfb_op.txt")))
    return figures


def main():
    return report("cmfb_ac", measure)


if __name__ == "__main__":
    sys.exit(main())
