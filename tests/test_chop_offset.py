import numpy as np
import pytest

from measure import chop_offset, wrdata


def phase_table(vos, fs=0.1503):
    # nulls at -fs + vos (y = 0) and fs + vos (y = 1), so the offset bench reads vos
    levels = np.round(np.linspace(0, 1, 11), 12)
    vin = np.interp(levels, [0, 1], [-fs + vos, fs + vos])
    vod = np.full_like(levels, 16e-6)
    return {"v-sweep": levels, "v(inp)": 0.025 + vin / 2, "v(inn)": 0.025 - vin / 2,
            "v(outp)": 0.55 + vod / 2, "v(outn)": 0.55 - vod / 2}


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.15e}" for x in row) for row in rows) + "\n")


@pytest.mark.parametrize("sign", [1, -1])
def test_residue_is_the_mean_of_the_phases(sign):
    # 3 mV of chopped offset, opposite in the phases, on 20 uV that the chopper leaves
    figures = chop_offset.measure_phases({"ch": phase_table(sign * 3e-3 + 20e-6), "chb": phase_table(-sign * 3e-3 + 20e-6)})
    assert figures["residue_uv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["vos_ch_mv"] == pytest.approx(sign * 3 + 0.02, abs=1e-9)
    assert figures["vos_chb_mv"] == pytest.approx(-sign * 3 + 0.02, abs=1e-9)


def test_residue_keeps_its_sign():
    figures = chop_offset.measure_phases({"ch": phase_table(2e-3 - 35e-6), "chb": phase_table(-2e-3 - 35e-6)})
    assert figures["residue_uv"] == pytest.approx(-35.0, abs=1e-6)


def test_phases_of_different_front_ends_fail():
    with pytest.raises(wrdata.BadData, match="full scale"):
        chop_offset.measure_phases({"ch": phase_table(1e-3), "chb": phase_table(-1e-3, fs=0.1490)})


def test_missing_phase_fails():
    with pytest.raises(wrdata.BadData):
        chop_offset.measure_phases({"ch": phase_table(1e-3)})


def test_main_reads_both_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    write(tmp_path / "chop_offset_ch.txt", phase_table(1e-3 + 5e-6))
    write(tmp_path / "chop_offset_chb.txt", phase_table(-1e-3 + 5e-6))
    assert chop_offset.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["residue_uv"]) == pytest.approx(5.0, abs=1e-4)

    (tmp_path / "chop_offset_chb.txt").write_text("v-sweep v(inp)\n0 nope\n")
    assert chop_offset.main() == 1
    (tmp_path / "chop_offset_chb.txt").unlink()
    assert chop_offset.main() == 1
