"""Gain and saturation margins of the OTA in its integrator with OUTP - OUTN held at +SWING and at
-SWING (bench ota_swing)."""

import sys

from measure import loop, ota_ac, wrdata
from measure.post import check_log, report

SWING = 0.115                # V, the OUTP - OUTN that the deck sets, either sign
SIGNS = (("pos", 1), ("neg", -1))


def held_swing(table, level):
    """OUTP - OUTN and the output common mode; the servo must hold OUTP - OUTN near the set level."""
    outp = ota_ac.single_point(table, "v(outp)")
    outn = ota_ac.single_point(table, "v(outn)")
    vod = outp - outn
    if abs(vod - level) > loop.SERVO_LIMIT:
        raise wrdata.BadData(f"servo held OUTP - OUTN at {vod * 1e3:.2f} mV, set to {level * 1e3:.1f} mV")
    return vod, (outp + outn) / 2


def shown_file(path):
    if not path.is_file():
        raise wrdata.BadData(f"{path}: no operating points shown")
    return ota_ac.shown_devices(path.read_text(errors="replace"))


def measure(folder):
    check_log(folder / "run.log")
    devices = ota_ac.ota_devices(ota_ac.netlist_text(folder))
    figures = {}
    for name, sign in SIGNS:
        vod, vocm = held_swing(wrdata.read(folder / f"swing_{name}_op.txt"), sign * SWING)
        gain = ota_ac.dc_gain(wrdata.read(folder / f"swing_{name}_gain.txt"))
        margins = ota_ac.saturation_margins(devices, shown_file(folder / f"swing_{name}_show.txt"))
        role = min(margins, key=lambda role: margins[role][0])
        margin, device = margins[role]
        print(f"note: at {vod * 1e3:+.1f} mV least margin out of triode {margin * 1e3:.1f} mV in {role} "
              f"({ota_ac.INSTANCE}.{device})", file=sys.stderr)
        listed = ", ".join(f"{role} {value * 1e3:.0f}" for role, (value, _) in sorted(margins.items(), key=lambda item: item[1][0]))
        print(f"note: margins in mV at {vod * 1e3:+.1f} mV: {listed}", file=sys.stderr)
        figures[f"gain_{name}_db"] = gain
        figures[f"margin_{name}_mv"] = margin * 1e3
        figures[f"vod_{name}_mv"] = vod * 1e3
        figures[f"vocm_{name}_v"] = vocm
    figures["gain_db"] = min(figures["gain_pos_db"], figures["gain_neg_db"])
    figures["margin_mv"] = min(figures["margin_pos_mv"], figures["margin_neg_mv"])
    return figures


def main():
    return report("ota_swing", measure)


if __name__ == "__main__":
    sys.exit(main())
