"""Gain, integrator loop gain and operating point of the OTA in its integrator (bench ota_ac)."""

import re
import sys
from pathlib import Path

import numpy as np

from measure import loop, wrdata
from measure.post import check_log, report

GAIN_FREQUENCY = 1.0         # Hz
INSTANCE = "xota"            # the ota's instance in the fixture

# every current source, cascode and mirror diode of the ota: name, type, drain, gate, source
# devices are found by their nets, since extraction renumbers them and may swap drain and source
HELD = (
    ("xtail", "pmos", "tail", "ib", "vdd"),
    ("xmirn", "pmos", "nbias", "ib", "vdd"),
    ("xmirc", "pmos", "ncas", "ib", "vdd"),
    ("xmirr", "pmos", "vref", "ib", "vdd"),
    ("xsinkp", "nmos", "foldp", "nbias", "vss"),
    ("xsinkn", "nmos", "foldn", "nbias", "vss"),
    ("xcasnp", "nmos", "firstp", "ncas", "foldp"),
    ("xcasnn", "nmos", "firstn", "ncas", "foldn"),
    ("xcaspp", "pmos", "firstp", "pcas", "topp"),
    ("xcaspn", "pmos", "firstn", "pcas", "topn"),
    ("xtopp", "pmos", "topp", "cmi", "vdd"),
    ("xtopn", "pmos", "topn", "cmi", "vdd"),
    ("xpcassink", "nmos", "pcas", "nbias", "vss"),
    ("xsrcp", "pmos", "outp", "ib", "vdd"),
    ("xsrcn", "pmos", "outn", "ib", "vdd"),
    ("xcmtaila", "nmos", "cmtaila", "nbias", "vss"),
    ("xcmtailb", "nmos", "cmtailb", "nbias", "vss"),
    ("xcmsensep", "nmos", "cmo", "outp", "cmtaila"),
    ("xcmrefa", "nmos", "cmref", "vref", "cmtaila"),
    ("xcmsensen", "nmos", "cmo", "outn", "cmtailb"),
    ("xcmrefb", "nmos", "cmref", "vref", "cmtailb"),
    ("xcmdiode", "pmos", "cmo", "cmo", "vdd"),
    ("xcmload", "pmos", "cmref", "cmref", "vdd"),
)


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


def loop_gain_curve(tv_table, ti_table):
    """Frequency and the two-injection loop gain at the OTA's outputs."""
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
    return frequency, loop.combine(tv, ti)


def loop_gain(tv_table, ti_table):
    return loop.crossover(*loop_gain_curve(tv_table, ti_table))


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def ota_devices(text):
    """The ota's mos devices as {instance: (type, drain, gate, source)} from a netlist's text."""
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "ota"]]
    if len(starts) != 1:
        raise wrdata.BadData(f"netlist: {len(starts)} definitions of subcircuit ota, expected one")
    devices = {}
    for line in lines[starts[0] + 1:]:
        if line.startswith(".ends"):
            return devices
        if line.startswith(".subckt"):
            break
        positional = [field for field in line.split() if "=" not in field]
        model = positional[-1] if line.startswith("x") else ""
        kind = "pmos" if model.startswith("sg13_lv_pmos") else "nmos" if model.startswith("sg13_lv_nmos") else ""
        if kind:
            if len(positional) != 6:
                raise wrdata.BadData(f"netlist: {positional[0]} has {len(positional) - 2} nodes, a mos has four")
            devices[positional[0]] = (kind, *positional[1:4])
    raise wrdata.BadData("netlist: subcircuit ota has no .ends")


def netlist_text(folder):
    """The run's deck and the files it includes, outside the kit's model library."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise wrdata.BadData(f"{deck}: no deck in the run folder")
    texts = [deck.read_text(errors="replace")]
    for path in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', texts[0], flags=re.MULTILINE | re.IGNORECASE):
        path = Path(path) if Path(path).is_absolute() else folder / path
        if "libs.tech" not in path.parts:
            if not path.is_file():
                raise wrdata.BadData(f"{path}: included by the deck, not found")
            texts.append(path.read_text(errors="replace"))
    return "\n".join(texts)


def shown_devices(log):
    """Operating-point values from ngspice's 'show' with altshow set: {device: {parameter: value}}."""
    shown = {}
    device = None
    for line in log.lower().splitlines():
        header = re.fullmatch(r"(\S+):", line.strip())
        if header and not line.startswith(" "):
            device = header.group(1)
            shown[device] = {}
            continue
        fields = line.split()
        if device is not None and len(fields) == 2 and line.startswith(" "):
            try:
                shown[device][fields[0]] = float(fields[1])
            except ValueError:
                shown[device][fields[0]] = None
        elif device is not None and not (len(fields) == 3 and fields[0] == "model"):
            device = None
    return shown


def saturation_margins(devices, shown, held=HELD, instance=INSTANCE):
    """|Vds| - Vdsat of every held role, the worst device for each, in V."""
    margins = {}
    for role, kind, drain, gate, source in held:
        found = [name for name, (device_kind, *nets) in devices.items()
                 if device_kind == kind and nets[1] == gate and {nets[0], nets[2]} == {drain, source}]
        if not found:
            raise wrdata.BadData(f"margin: no {kind} with drain {drain}, gate {gate} and source {source} in the ota ({role})")
        worst = None
        for name in found:
            prefix = f"n.{instance}.{name}."
            values = [value for device, value in shown.items() if device.startswith(prefix)]
            if len(values) != 1:
                raise wrdata.BadData(f"margin: {len(values)} operating points shown for {instance}.{name} ({role})")
            vds, vdsat = values[0].get("vds"), values[0].get("vdss")
            if vds is None or vdsat is None:
                raise wrdata.BadData(f"margin: no vds or vdss shown for {instance}.{name} ({role})")
            margin = abs(vds) - abs(vdsat)
            if worst is None or margin < worst[0]:
                worst = (margin, name)
        margins[role] = worst
    return margins


def measure(folder):
    log = check_log(folder / "run.log")
    margins = saturation_margins(ota_devices(netlist_text(folder)), shown_devices(log))
    role = min(margins, key=lambda name: margins[name][0])
    margin, device = margins[role]
    print(f"note: least margin out of triode {margin * 1e3:.1f} mV in {role} ({INSTANCE}.{device})", file=sys.stderr)
    listed = ", ".join(f"{name} {value * 1e3:.0f}" for name, (value, _) in sorted(margins.items(), key=lambda item: item[1][0]))
    print(f"note: margins in mV: {listed}", file=sys.stderr)
    figures = {"gain_db": dc_gain(wrdata.read(folder / "ota_gain.txt"))}
    ugf, pm = loop_gain(wrdata.read(folder / "ota_tv.txt"), wrdata.read(folder / "ota_ti.txt"))
    figures["ugf_mhz"] = ugf / 1e6
    figures["pm_deg"] = pm
    figures.update(operating_point(wrdata.read(folder / "ota_op.txt")))
    figures["margin_mv"] = margin * 1e3
    return figures


def main():
    return report("ota_ac", measure)


if __name__ == "__main__":
    sys.exit(main())
