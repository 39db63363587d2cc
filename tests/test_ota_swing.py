import re
from pathlib import Path

import numpy as np
import pytest

from measure import ota_swing
from measure.wrdata import BadData
from tests.test_ota_post import write as table

CASES = Path(__file__).parent / "cases"
RENUMBERED = CASES / "ota_renumbered.spice"
SHOWN = CASES / "ota_renumbered_show.log"
FILES = ["swing_pos_op.txt", "swing_neg_op.txt", "swing_pos_gain.txt", "swing_neg_gain.txt",
         "swing_pos_show.txt", "swing_neg_show.txt", "run.log", "run.sp", "cells.spice"]


def shown_with(device, margin):
    """The recorded show output with one device's vds set to its vdss + margin."""
    text = SHOWN.read_text()
    start = text.index(f"n.xota.{device}.nsg13_lv_")
    vdss = float(re.search(r"vdss\s+(\S+)", text[start:]).group(1))
    line = re.search(r"\n\s+vds\s+\S+\n", text[start:])
    return text[:start + line.start()] + f"\n        vds {vdss + margin:.9f}\n" + text[start + line.end():]


def swing_folder(folder, gains=(5000.0, 3000.0), margins=(("x14", 0.031), ("x15", 0.045)),
                 vods=(0.1152, -0.1148), vocm=0.56, log="Note: Dynamic gmin stepping completed\n"):
    for name, gain, (device, margin), vod in zip(("pos", "neg"), gains, margins, vods):
        table(folder / f"swing_{name}_op.txt", "v-sweep", [1.0],
              {"v(outp)": [vocm + vod / 2], "v(outn)": [vocm - vod / 2], "v(ysel)": [1.0]}, False)
        vid = np.array([2e-5, 2e-5]) + 0j
        table(folder / f"swing_{name}_gain.txt", "frequency", [1.0, 10.0],
              {"v(otap)": gain * vid / 2, "v(otan)": -gain * vid / 2, "v(xp)": -vid / 2, "v(xn)": vid / 2}, True)
        (folder / f"swing_{name}_show.txt").write_text(shown_with(device, margin))
    (folder / "run.log").write_text(log)
    (folder / "run.sp").write_text("khulomb ota\n.include cells.spice\n.end\n")
    (folder / "cells.spice").write_text(RENUMBERED.read_text())
    return folder


def test_figures_at_both_signs(tmp_path, capsys):
    figures = ota_swing.measure(swing_folder(tmp_path))
    assert figures["gain_pos_db"] == pytest.approx(20 * np.log10(5000), abs=1e-6)
    assert figures["gain_neg_db"] == pytest.approx(20 * np.log10(3000), abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(3000), abs=1e-6)
    assert figures["margin_pos_mv"] == pytest.approx(31.0, abs=1e-3)
    assert figures["margin_neg_mv"] == pytest.approx(45.0, abs=1e-3)
    assert figures["margin_mv"] == pytest.approx(31.0, abs=1e-3)
    assert figures["vod_pos_mv"] == pytest.approx(115.2, abs=1e-6)
    assert figures["vod_neg_mv"] == pytest.approx(-114.8, abs=1e-6)
    assert figures["vocm_pos_v"] == pytest.approx(0.56, abs=1e-9)
    err = capsys.readouterr().err
    assert "+115.2 mV least margin out of triode 31.0 mV in xsinkp (xota.x14)" in err
    assert "-114.8 mV least margin out of triode 45.0 mV in xsinkn (xota.x15)" in err


def test_the_worst_of_either_sign(tmp_path):
    figures = ota_swing.measure(swing_folder(tmp_path, gains=(3000.0, 5000.0), margins=(("x14", 0.045), ("x15", 0.031))))
    assert figures["gain_db"] == pytest.approx(20 * np.log10(3000), abs=1e-6)
    assert figures["gain_pos_db"] == pytest.approx(20 * np.log10(3000), abs=1e-6)
    assert figures["margin_mv"] == pytest.approx(31.0, abs=1e-3)
    assert figures["margin_neg_mv"] == pytest.approx(31.0, abs=1e-3)


@pytest.mark.parametrize("vods", [(-0.115, 0.115), (0.115, 0.115), (0.0, -0.115), (0.115, -0.1), (0.13, -0.115)])
def test_refuses_a_swing_not_held(tmp_path, vods):
    with pytest.raises(BadData, match="servo held"):
        ota_swing.measure(swing_folder(tmp_path, vods=vods))


def test_refuses_a_transient_op(tmp_path):
    with pytest.raises(BadData):
        ota_swing.measure(swing_folder(tmp_path, log="Note: Transient op started\n"))


def test_refuses_an_inverted_gain(tmp_path):
    with pytest.raises(BadData):
        ota_swing.measure(swing_folder(tmp_path, gains=(5000.0, -3000.0)))


@pytest.mark.parametrize("name", FILES)
def test_refuses_a_missing_file(tmp_path, name):
    folder = swing_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(BadData):
        ota_swing.measure(folder)


@pytest.mark.parametrize("name", ["swing_neg_op.txt", "swing_pos_gain.txt"])
def test_refuses_a_garbled_table(tmp_path, name):
    folder = swing_folder(tmp_path)
    (folder / name).write_text((CASES / "ota_garbled.txt").read_text())
    with pytest.raises(BadData):
        ota_swing.measure(folder)


@pytest.mark.parametrize("garble", ["empty", "cut"])
def test_refuses_a_garbled_show_file(tmp_path, garble):
    folder = swing_folder(tmp_path)
    path = folder / "swing_neg_show.txt"
    text = path.read_text()
    path.write_text("" if garble == "empty" else text[:text.index("n.xota.x15.")])
    with pytest.raises(BadData):
        ota_swing.measure(folder)


def test_main_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_swing.main() == 1
    swing_folder(tmp_path)
    assert ota_swing.main() == 0
    out = capsys.readouterr().out
    assert "gain_db = 69.5424" in out
    assert "margin_mv = 31" in out
