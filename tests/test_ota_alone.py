from pathlib import Path

import numpy as np
import pytest

from measure import ota_alone
from measure.wrdata import BadData

CASES = Path(__file__).parent / "cases"


def table(path, scale_name, scale, vectors, complex_data):
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        names += [name, name] if complex_data else [name]
        columns += [values.real, values.imag] if complex_data else [values.real]
    rows = [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join([" ".join(names)] + rows) + "\n")


def folder(tmp_path, gain=5000.0, vod=4e-6, log="Note: Dynamic gmin stepping completed\n"):
    frequency = np.array([1.0, 10.0])
    vid = np.array([2e-5, 2e-5]) + 0j
    # the ota's INP is xn and its INN is xp
    table(tmp_path / "ota_gain.txt", "frequency", frequency,
          {"v(otap)": gain * vid / 2, "v(otan)": -gain * vid / 2, "v(xp)": -vid / 2, "v(xn)": vid / 2}, True)
    table(tmp_path / "ota_alone_op.txt", "v-sweep", [0.0],
          {"v(otap)": [0.56 + vod / 2], "v(otan)": [0.56 - vod / 2]}, False)
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_gain_and_operating_point(tmp_path):
    figures = ota_alone.measure(folder(tmp_path))
    assert figures["gain_db"] == pytest.approx(20 * np.log10(5000), abs=1e-6)
    assert figures["vod_op_mv"] == pytest.approx(4e-3, rel=1e-6)


def test_half_the_gain_reads_6_db_less(tmp_path):
    (tmp_path / "full").mkdir()
    (tmp_path / "half").mkdir()
    full = ota_alone.measure(folder(tmp_path / "full"))
    half = ota_alone.measure(folder(tmp_path / "half", gain=2500.0))
    assert full["gain_db"] - half["gain_db"] == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_inverted_outputs_fail(tmp_path):
    with pytest.raises(BadData, match="inverted"):
        ota_alone.measure(folder(tmp_path, gain=-5000.0))


@pytest.mark.parametrize("vod", [20e-3, -20e-3])
def test_servo_residual_fails_either_sign(tmp_path, vod):
    with pytest.raises(BadData, match="servo"):
        ota_alone.measure(folder(tmp_path, vod=vod))


def test_transient_op_fails(tmp_path):
    with pytest.raises(BadData, match="Transient op"):
        ota_alone.measure(folder(tmp_path, log="Warning: Transient op started\n"))


@pytest.mark.parametrize("name", ["ota_gain.txt", "ota_alone_op.txt", "run.log"])
def test_missing_file_fails(tmp_path, name):
    (folder(tmp_path) / name).unlink()
    with pytest.raises(BadData):
        ota_alone.measure(tmp_path)


def test_garbled_table_fails(tmp_path):
    (folder(tmp_path) / "ota_gain.txt").write_text((CASES / "ota_garbled.txt").read_text())
    with pytest.raises(BadData):
        ota_alone.measure(tmp_path)
