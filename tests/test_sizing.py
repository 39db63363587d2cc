import math

import numpy as np
import pytest

from measure.wrdata import BadData
from sizing import kit
from sizing.delay import propagation
from sizing.gmid import figures
from sizing.mismatch import pair_statistics


def test_figures_square_law():
    # square law at Vov = 0.2 V: gm = 2 ID / Vov, so gm/ID = 10 /V
    values = figures(id_a=[-10e-6], gm=[100e-6], gds=[2e-6], cgg=[10e-15], width_um=2.0)
    assert values["gm_id"][0] == pytest.approx(10.0)
    assert values["id_w"][0] == pytest.approx(5.0)
    assert values["gm_gds"][0] == pytest.approx(50.0)
    assert values["ft_ghz"][0] == pytest.approx(100e-6 / (2 * math.pi * 10e-15) / 1e9)
    assert values["ft_ghz"][0] == pytest.approx(1.5915, rel=1e-4)


def test_figures_refuse_zero_current():
    with pytest.raises(ValueError):
        figures(id_a=[0.0], gm=[1e-6], gds=[1e-8], cgg=[1e-15], width_um=1.0)


def test_crossing_both_directions():
    time = np.linspace(0, 4e-9, 401)
    ramp = np.interp(time, [0, 1e-9, 2e-9, 3e-9], [0, 0, 1.2, 0])
    assert kit.crossing(time, ramp, 0.6, rising=True) == pytest.approx(1.5e-9, abs=1e-13)
    assert kit.crossing(time, ramp, 0.6, rising=False) == pytest.approx(2.5e-9, abs=1e-13)
    with pytest.raises(ValueError):
        kit.crossing(time, ramp, 0.6, rising=True, after=2e-9)


def test_propagation_unequal_edges():
    # input rises at 1 ns and falls at 3 ns; the output falls 30 ps and rises 70 ps later
    time = np.linspace(0, 5e-9, 50001)
    inp = np.interp(time, [0, 0.99e-9, 1.01e-9, 2.99e-9, 3.01e-9, 5e-9], [0, 0, 1.2, 1.2, 0, 0])
    out = np.interp(time, [0, 1.02e-9, 1.04e-9, 3.06e-9, 3.08e-9, 5e-9], [1.2, 1.2, 0, 0, 1.2, 1.2])
    tphl, tplh = propagation(time, inp, out, 1.2)
    assert tphl == pytest.approx(30e-12, abs=1e-13)
    assert tplh == pytest.approx(70e-12, abs=1e-13)


def test_pair_statistics():
    mean, sigma, pelgrom = pair_statistics([0.001, -0.001, 0.003, -0.003], area_um2=4.0)
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(math.sqrt(20 / 3))
    assert pelgrom == pytest.approx(2 * math.sqrt(20 / 3))
    with pytest.raises(ValueError):
        pair_statistics([0.001], area_um2=1.0)


def test_garbled_and_missing_tables(tmp_path):
    garbled = tmp_path / "sweep.dat"
    garbled.write_text("v-sweep id gm\n0.1 1e-6 oops\n")
    with pytest.raises(BadData):
        kit.read_table(garbled)
    with pytest.raises(BadData):
        kit.read_table(tmp_path / "absent.dat")
