from pathlib import Path

import numpy as np
import pytest

from measure import cmfb_ac, loop, offset, ota_ac, wrdata
from measure.wrdata import BadData

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
RENUMBERED = CASES / "ota_renumbered.spice"
SHOWN = CASES / "ota_renumbered_show.log"


def write(path, scale_name, scale, vectors, complex_data):
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if complex_data:
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.real)
    lines = [" ".join(names)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def two_pole(frequency, a0=1e4, f1=1e3, f2=30e6):
    s = 1j * frequency
    return a0 / ((1 + s / f1) * (1 + s / f2))


def injections(frequency, driver, ratio):
    """Voltages and currents of both injections for a driver of gain driver and Zo/ZL = ratio."""
    tv = driver + ratio
    ti = (1 + driver) / ratio
    into_driver = ti / (1 + ti)
    return tv, into_driver, 1 / (1 + ti)


def ota_folder(tmp_path, gain=5000.0, vod=15e-6, ysel=1.0, foldp=0.18, foldn=0.19, rons=(165.0, 320.0),
               log="Note: Dynamic gmin stepping completed\n"):
    frequency = np.logspace(3, 9, 241)
    driver = two_pole(frequency)
    tv, into_driver, into_load = injections(frequency, driver, 0.3 + 0j * frequency)
    write(tmp_path / "ota_tv.txt", "frequency", frequency,
          {"v(otap)": -tv / 2, "v(otan)": tv / 2, "v(outp)": 0.5 + 0 * frequency, "v(outn)": -0.5 + 0 * frequency}, True)
    write(tmp_path / "ota_ti.txt", "frequency", frequency,
          {"i(vinjp)": into_driver / 2, "i(vinjn)": into_driver / 2,
           "i(vminjp)": 0.5 + 0 * frequency, "i(vminjn)": -0.5 + 0 * frequency}, True)

    gain_frequency = np.array([1.0, 10.0])
    vid = np.array([2e-5, 2e-5]) + 0j
    write(tmp_path / "ota_gain.txt", "frequency", gain_frequency,
          {"v(otap)": gain * vid / 2, "v(otan)": -gain * vid / 2, "v(xp)": -vid / 2, "v(xn)": vid / 2}, True)

    # y = 1: tp to refn (0 V), tn to refp (0.3 V); y = 0 the other way round
    i_tp, i_tn = -0.17e-6, 0.58e-6
    ref_tp, ref_tn = (0.0, 0.3) if ysel > 0.5 else (0.3, 0.0)
    op = {"v(outp)": 0.55 + vod / 2, "v(outn)": 0.55 - vod / 2, "v(xota.tail)": 0.58, "v(xota.foldp)": foldp,
          "v(xota.foldn)": foldn, "v(tpd)": ref_tp - rons[0] * i_tp, "v(tnd)": ref_tn - rons[1] * i_tn,
          "v(refp)": 0.3, "v(refn)": 0.0, "i(vmtp)": i_tp, "i(vmtn)": i_tn, "v(ysel)": ysel}
    write(tmp_path / "ota_op.txt", "v-sweep", [ysel], {name: [value] for name, value in op.items()}, False)
    (tmp_path / "run.log").write_text(log + SHOWN.read_text())
    (tmp_path / "run.sp").write_text("khulomb ota\n.lib /pdk/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.include cells.spice\n.end\n")
    (tmp_path / "cells.spice").write_text(RENUMBERED.read_text())
    return tmp_path, loop.crossover(frequency, driver / 1.3)


def test_ota_ac_figures(tmp_path):
    folder, (ugf, pm) = ota_folder(tmp_path)
    figures = ota_ac.measure(folder)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(5000), abs=1e-6)
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=1e-6)
    assert figures["pm_deg"] == pytest.approx(pm, rel=1e-6)
    # closed form for 7692/((1 + s/1k)(1 + s/30M)); the driver alone crosses near 9.5 MHz
    a, b, c = 1 / (1e3 * 30e6) ** 2, 1 / 1e3 ** 2 + 1 / 30e6 ** 2, 1 - (1e4 / 1.3) ** 2
    exact = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    assert figures["ugf_mhz"] == pytest.approx(exact / 1e6, rel=0.01)
    assert figures["vsd_pair_mv"] == pytest.approx(390.0, abs=1e-6)
    assert figures["ron_kohm"] == pytest.approx(0.320, rel=1e-6)
    assert figures["vod_op_mv"] == pytest.approx(0.015, rel=1e-6)


def test_ota_ac_picks_the_worst_either_way(tmp_path):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
    first = ota_ac.measure(ota_folder(tmp_path / "a", foldp=0.19, foldn=0.18, rons=(320.0, 165.0))[0])
    assert first["vsd_pair_mv"] == pytest.approx(390.0, abs=1e-6)
    assert first["ron_kohm"] == pytest.approx(0.320, rel=1e-6)
    second = ota_ac.measure(ota_folder(tmp_path / "b", ysel=0.0, rons=(165.0, 320.0))[0])
    assert second["ron_kohm"] == pytest.approx(0.320, rel=1e-6)


def test_ota_ac_refuses_servo_residual(tmp_path):
    with pytest.raises(BadData):
        ota_ac.measure(ota_folder(tmp_path, vod=12e-3)[0])
    with pytest.raises(BadData):
        ota_ac.measure(ota_folder(tmp_path, vod=-12e-3)[0])


def test_ota_ac_refuses_transient_op(tmp_path):
    with pytest.raises(BadData):
        ota_ac.measure(ota_folder(tmp_path, log="Note: Transient op started\n")[0])


def test_ota_ac_refuses_inverted_gain(tmp_path):
    with pytest.raises(BadData):
        ota_ac.measure(ota_folder(tmp_path, gain=-5000.0)[0])


@pytest.mark.parametrize("name", ["ota_op.txt", "ota_gain.txt", "ota_tv.txt", "ota_ti.txt", "run.log", "run.sp", "cells.spice"])
def test_ota_ac_missing_file(tmp_path, name):
    folder, _ = ota_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(BadData):
        ota_ac.measure(folder)


def test_ota_ac_garbled_file(tmp_path):
    folder, _ = ota_folder(tmp_path)
    (folder / "ota_tv.txt").write_text((CASES / "ota_garbled.txt").read_text())
    with pytest.raises(BadData):
        ota_ac.measure(folder)


def test_ota_ac_main_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_ac.main() == 1
    folder, _ = ota_folder(tmp_path)
    assert ota_ac.main() == 0
    assert "gain_db = 73.9794" in capsys.readouterr().out


def test_margin_of_a_renumbered_ota(tmp_path, capsys):
    # recorded at tt from that netlist: the swapped sink x14 has vds 260.056 mV against vdsat 173.774 mV
    figures = ota_ac.measure(ota_folder(tmp_path)[0])
    assert figures["margin_mv"] == pytest.approx(86.282, abs=0.001)
    assert "xsinkp (xota.x14)" in capsys.readouterr().err


def test_held_list_matches_the_schematic():
    devices = ota_ac.ota_devices((ROOT / "ip" / "ota.spice").read_text())
    for role, kind, drain, gate, source in ota_ac.HELD:
        assert devices[role] == (kind, drain, gate, source)


def shown_with(margins):
    """The recorded show log with the given devices' vds set to vdss + margin."""
    shown = ota_ac.shown_devices(SHOWN.read_text())
    for name, margin in margins.items():
        values = shown[f"n.xota.{name}.nsg13_lv_{'pmos' if name in ('x2', 'x3', 'x20', 'x21') else 'nmos'}"]
        values["vds"] = values["vdss"] + margin
    return shown


@pytest.mark.parametrize("low, high", [("x14", "x15"), ("x15", "x14")])
def test_margin_least_role_either_order(low, high):
    devices = ota_ac.ota_devices(RENUMBERED.read_text())
    margins = ota_ac.saturation_margins(devices, shown_with({low: 0.031, high: 0.062}))
    role = {"x14": "xsinkp", "x15": "xsinkn"}
    assert margins[role[low]] == pytest.approx((0.031, low))
    assert margins[role[high]] == pytest.approx((0.062, high))
    assert min(margins.values()) == pytest.approx((0.031, low))


@pytest.mark.parametrize("low, high", [("x2", "x3"), ("x3", "x2")])
def test_margin_worst_of_split_device_either_order(low, high):
    devices = ota_ac.ota_devices(RENUMBERED.read_text())
    margins = ota_ac.saturation_margins(devices, shown_with({low: 0.040, high: 0.080}))
    assert margins["xtail"] == pytest.approx((0.040, low))


def test_margin_sign_of_a_device_in_triode():
    devices = ota_ac.ota_devices(RENUMBERED.read_text())
    margins = ota_ac.saturation_margins(devices, shown_with({"x20": -0.025}))
    assert margins["xtopp"] == pytest.approx((-0.025, "x20"))


def test_margin_refuses_a_missing_device(tmp_path):
    folder, _ = ota_folder(tmp_path)
    netlist = "\n".join(line for line in RENUMBERED.read_text().splitlines() if not line.startswith("x14 "))
    (folder / "cells.spice").write_text(netlist + "\n")
    with pytest.raises(BadData, match="xsinkp"):
        ota_ac.measure(folder)


def test_margin_refuses_a_device_of_the_wrong_type():
    netlist = RENUMBERED.read_text().replace("x20 VDD CMI topp VDD sg13_lv_pmos", "x20 VDD CMI topp VDD sg13_lv_nmos")
    with pytest.raises(BadData, match="xtopp"):
        ota_ac.saturation_margins(ota_ac.ota_devices(netlist), ota_ac.shown_devices(SHOWN.read_text()))


@pytest.mark.parametrize("garble", ["no block", "unknown value", "not a number"])
def test_margin_refuses_a_missing_or_garbled_operating_point(garble):
    text = SHOWN.read_text()
    block = "n.xota.x14.nsg13_lv_nmos:"
    if garble == "no block":
        text = text.replace(block, "n.xota.y14.nsg13_lv_nmos:")
    elif garble == "unknown value":
        start = text.index(block)
        end = text.index("vdss", start)
        text = text[:end] + "vdss ?????????\n" + text[text.index("\n", end) + 1:]
    else:
        start = text.index(block)
        end = text.index("vds ", start)
        text = text[:end] + "vds 0.26o\n" + text[text.index("\n", end) + 1:]
    with pytest.raises(BadData, match="xsinkp"):
        ota_ac.saturation_margins(ota_ac.ota_devices(RENUMBERED.read_text()), ota_ac.shown_devices(text))


@pytest.mark.parametrize("garble", ["no subcircuit", "twice", "no ends", "three nodes"])
def test_netlist_refuses_a_garbled_ota(garble):
    text = RENUMBERED.read_text()
    if garble == "no subcircuit":
        text = text.replace(".subckt ota", ".subckt ota2")
    elif garble == "twice":
        text = text + text
    elif garble == "no ends":
        text = text.replace(".ends ota", "")
    else:
        text = text.replace("x14 VSS nbias foldp VSS", "x14 VSS nbias foldp")
    with pytest.raises(BadData):
        ota_ac.ota_devices(text)


def test_netlist_continuation_lines_and_includes(tmp_path):
    folded = RENUMBERED.read_text().replace("x14 VSS nbias foldp VSS sg13_lv_nmos", "x14 VSS nbias\n+ foldp VSS sg13_lv_nmos")
    (tmp_path / "ota.spice").write_text(folded)
    (tmp_path / "run.sp").write_text(f"title\n.include {tmp_path / 'ota.spice'}\n.end\n")
    devices = ota_ac.ota_devices(ota_ac.netlist_text(tmp_path))
    assert devices["x14"] == ("nmos", "vss", "nbias", "foldp")
    (tmp_path / "run.sp").write_text("title\n.include missing.spice\n.end\n")
    with pytest.raises(BadData):
        ota_ac.netlist_text(tmp_path)


def cmfb_folder(tmp_path, vod=15e-6):
    frequency = np.logspace(3, 9, 241)
    driver = two_pole(frequency, a0=1e3, f1=5e3, f2=20e6)
    tv, into_driver, into_load = injections(frequency, driver, 2.0 + 0j * frequency)
    write(tmp_path / "cmfb_tv.txt", "frequency", frequency, {"v(cmo)": -tv, "v(cmi)": 1 + 0j * frequency}, True)
    write(tmp_path / "cmfb_ti.txt", "frequency", frequency,
          {"i(vinj)": into_driver, "i(vminj)": 1 + 0j * frequency}, True)
    write(tmp_path / "cmfb_op.txt", "v-sweep", [1.0],
          {"v(outp)": [0.55 + vod / 2], "v(outn)": [0.55 - vod / 2], "v(cmo)": [0.72], "v(cmi)": [0.72]}, False)
    (tmp_path / "run.log").write_text("")
    return tmp_path, loop.crossover(frequency, driver / 3)


def test_cmfb_ac_figures(tmp_path):
    folder, (ugf, pm) = cmfb_folder(tmp_path)
    figures = cmfb_ac.measure(folder)
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=1e-6)
    assert figures["pm_deg"] == pytest.approx(pm, rel=1e-6)
    assert figures["vocm_v"] == pytest.approx(0.55)
    with pytest.raises(BadData):
        cmfb_ac.measure(cmfb_folder(tmp_path, vod=-11e-3)[0])


def offset_table(null_one=0.1513, null_zero=-0.1493, vod=(16e-6, -16e-6)):
    levels = np.round(np.linspace(0, 1, 11), 12)
    vin = np.interp(levels, [0, 1], [null_zero, null_one])
    vod_all = np.interp(levels, [0, 1], [vod[1], vod[0]])
    return {"v-sweep": levels, "v(inp)": 0.025 + vin / 2, "v(inn)": 0.025 - vin / 2,
            "v(outp)": 0.55 + vod_all / 2, "v(outn)": 0.55 - vod_all / 2}


def test_offset_is_the_mean_of_the_nulls():
    figures = offset.measure(offset_table())
    assert figures["vos_mv"] == pytest.approx(1.0, abs=1e-9)
    assert figures["fs_mv"] == pytest.approx(150.3, abs=1e-9)
    swapped = offset.measure(offset_table(null_one=0.1493, null_zero=-0.1513))
    assert swapped["vos_mv"] == pytest.approx(-1.0, abs=1e-9)


def test_offset_refuses_bad_points():
    with pytest.raises(BadData):
        offset.measure(offset_table(vod=(11e-3, 0.0)))
    with pytest.raises(BadData):
        offset.measure(offset_table(vod=(0.0, -11e-3)))
    # nulls on the wrong sides: the dac's sign is reversed
    with pytest.raises(BadData):
        offset.measure(offset_table(null_one=-0.15, null_zero=0.15))
    table = offset_table()
    table["v-sweep"] = table["v-sweep"][:-1]
    for name in ("v(inp)", "v(inn)", "v(outp)", "v(outn)"):
        table[name] = table[name][:-1]
    with pytest.raises(BadData):
        offset.measure(table)
    with pytest.raises(BadData):
        offset.measure(wrdata.read(CASES / "ota_garbled.txt"))
