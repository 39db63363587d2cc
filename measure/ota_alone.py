"""DC gain of the OTA alone in its integrator, biased from the bench (bench ota_alone)."""

import sys

from measure import loop, wrdata
from measure.ota_ac import dc_gain, single_point
from measure.post import check_log, report


def measure(folder):
    check_log(folder / "run.log")
    op = wrdata.read(folder / "ota_alone_op.txt")
    wrdata.need(op, "v(otap)", "v(otan)")
    vod = loop.check_servo(single_point(op, "v(otap)") - single_point(op, "v(otan)"))
    return {"gain_db": dc_gain(wrdata.read(folder / "ota_gain.txt")), "vod_op_mv": vod * 1e3}


def main():
    return report("ota_alone", measure)


if __name__ == "__main__":
    sys.exit(main())
