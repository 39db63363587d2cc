import numpy as np
import pytest

from measure import frontend_fs, wrdata

NAMES = ["v-sweep", "v(vid)", "v(ysel)", "v(tp)", "v(tn)", "i(vxp)", "i(vxn)"]


def table_for(rinp=200e3, rinn=200e3, rrefp=400e3, rrefn=400e3, vref=0.3, vcm=0.025, vx=0.0667, order=(0, 1)):
    """The bench's four points from ideal resistors: currents into the held summing nodes."""
    rows = []
    for ysel in order:
        for vid in (-0.15, 0.15):
            tp, tn = vref * (1 - ysel), vref * ysel
            ixp = (vcm + vid / 2 - vx) / rinp + (tp - vx) / rrefp
            ixn = (vcm - vid / 2 - vx) / rinn + (tn - vx) / rrefn
            rows.append([vid, vid, ysel, tp, tn, ixp, ixn])
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(NAMES)}


def test_known_answer():
    figures = frontend_fs.measure(table_for())
    assert figures["fs_mv"] == pytest.approx(150.0, abs=1e-6)
    assert figures["rin_kohm"] == pytest.approx(200.0, rel=1e-9)
    assert figures["rref_kohm"] == pytest.approx(400.0, rel=1e-9)


def test_ratio_not_level():
    # rref drawn 1 kOhm short of twice rin, as the schematic has it: 150.376 mV, at any sheet resistance
    for scale in (0.8, 1.0, 1.2):
        figures = frontend_fs.measure(table_for(rinp=200e3 * scale, rinn=200e3 * scale,
                                                rrefp=399e3 * scale, rrefn=399e3 * scale))
        assert figures["fs_mv"] == pytest.approx(0.3 * 200 / 399 * 1e3, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_sides_either_order(order):
    # p and n differ: the full scale is vref over the mean conductances' ratio, whichever y comes first
    figures = frontend_fs.measure(table_for(rinp=198e3, rinn=202e3, rrefp=396e3, rrefn=404e3, order=order))
    gin = (1 / 198e3 + 1 / 202e3) / 2
    gref = (1 / 396e3 + 1 / 404e3) / 2
    assert figures["fs_mv"] == pytest.approx(0.3 * gref / gin * 1e3, rel=1e-9)


def test_swapped_dac_fails():
    # y = 1 putting the reference on tp: the nulls change sides
    table = table_for()
    table["v(ysel)"] = 1 - table["v(ysel)"]
    with pytest.raises(wrdata.BadData):
        frontend_fs.measure(table)


def test_swapped_input_fails():
    table = table_for()
    table["i(vxp)"], table["i(vxn)"] = table["i(vxn)"].copy(), table["i(vxp)"].copy()
    with pytest.raises(wrdata.BadData):
        frontend_fs.measure(table)


@pytest.mark.parametrize("name", ["i(vxn)", "v(ysel)", "v(tp)"])
def test_missing_vector_fails(name):
    table = table_for()
    del table[name]
    with pytest.raises(wrdata.BadData):
        frontend_fs.measure(table)


def test_missing_point_fails():
    table = {name: values[:3] for name, values in table_for().items()}
    with pytest.raises(wrdata.BadData):
        frontend_fs.measure(table)


def write(path, table):
    rows = np.column_stack([table[name] for name in NAMES])
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / "frontend_fs.txt", table_for())
    (tmp_path / "run.log").write_text("No. of Data Rows : 4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert frontend_fs.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["fs_mv"]) == pytest.approx(150.0, abs=1e-4)

    (tmp_path / "frontend_fs.txt").write_text(" ".join(NAMES) + "\n-0.15 -0.15 0 0.3 0 1e-9 nope\n")
    assert frontend_fs.main() != 0
    (tmp_path / "frontend_fs.txt").unlink()
    assert frontend_fs.main() != 0
