from pathlib import Path

import numpy as np
import pytest

from measure import wrdata

CASES = Path(__file__).parent / "cases"


def test_ac_table_pairs_real_and_imaginary():
    # v(a) is the midpoint of a 1k/1k divider loaded by 1 nF: 0.5 / (1 + j w 500 ns)
    table = wrdata.read(CASES / "wrdata_ac.txt")
    frequency, a, b = wrdata.need(table, "frequency", "v(a)", "v(b)")
    expected = 0.5 / (1 + 2j * np.pi * frequency * 500e-9)
    assert np.allclose(a, expected, rtol=1e-3)
    assert np.allclose(b, 1.0)
    assert np.iscomplexobj(a)


def test_header_is_required(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text(" 0.0 1.0\n 1.0 2.0\n")
    with pytest.raises(wrdata.BadData):
        wrdata.read(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time v(a) v(b)\n 0.0 1.0 2.0\n 1.0 2.0\n")
    with pytest.raises(wrdata.BadData):
        wrdata.read(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1.0 nan\n")
    with pytest.raises(wrdata.BadData):
        wrdata.read(path)


def test_missing_vector_is_named():
    table = wrdata.read(CASES / "wrdata_ac.txt")
    with pytest.raises(wrdata.BadData, match="v\\(c\\)"):
        wrdata.need(table, "v(a)", "v(c)")
