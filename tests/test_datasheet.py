import shutil
from pathlib import Path

import numpy as np
import pytest

from datasheet import plots
from datasheet.__main__ import controller_ports, modes_table, row_figures, rows_table
from datasheet.run import (BadRun, bench_source, committed_pending, git, printed_figures, read_pending, read_report,
                           read_values, spec_status)
from measure import count, loop, wrdata

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, values="datasheet_values.csv"):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / values, tmp_path / "spec" / "values.csv")
    return tmp_path


def spec(name, figure, **keys):
    return dict({"name": name, "figure": figure, "origin": "project", "about": name, "unit": "x"}, **keys)


def test_values_known(tmp_path):
    values = read_values(run_folder(tmp_path))
    assert values["dac_ron"] == [("tt", 0.32, "kOhm"), ("ss_cold", 0.68, "kOhm"), ("ff_hot", 0.24, "kOhm")]
    assert len(values["offset"]) == 2


def test_values_garbled(tmp_path):
    with pytest.raises(BadRun, match=r"values.csv:6: value '0.6.8' of row dac_ron"):
        read_values(run_folder(tmp_path, "datasheet_values_garbled.csv"))


def test_values_missing(tmp_path):
    with pytest.raises(BadRun, match="no values"):
        read_values(tmp_path)


def test_least_typical_greatest_in_both_orders():
    values = {"a": [("tt", 2.0, "x"), ("ss_cold", 5.0, "x"), ("ff_hot", 1.0, "x")],
              "b": [("tt", 2.0, "x"), ("ss_cold", 1.0, "x"), ("ff_hot", 5.0, "x")]}
    assert row_figures(spec("a", "bench.a"), values)[:3] == (1.0, 2.0, 5.0)
    assert row_figures(spec("b", "bench.b"), values)[:3] == (1.0, 2.0, 5.0)


def test_three_sigma_row_gives_its_mean():
    values = {"offset": [("tt, 3sigma of 30 samples", -4.9, "mV"), ("tt, 3sigma of 30 samples", 4.5, "mV")]}
    least, typical, greatest, _ = row_figures(spec("offset", "offset.vos_mv", statistic="3sigma"), values)
    assert (least, greatest) == (-4.9, 4.5)
    assert typical == pytest.approx(-0.2)


def test_row_without_tt_fails():
    with pytest.raises(BadRun, match="no value at tt"):
        row_figures(spec("a", "bench.a"), {"a": [("ss_cold", 1.0, "x")]})


def cells(tmp_path, bench, extracted):
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    head = "* ota, extracted by Magic\n" if extracted else "* ota\n"
    (folder / "cells.spice").write_text("* The cells of bench " + bench + "\n" + head + ".subckt ota\n.ends\n")


def test_source_from_the_run_folder(tmp_path):
    cells(tmp_path, "ota_ac", True)
    cells(tmp_path, "dac_ron", False)
    assert bench_source(tmp_path, "ota_ac") == "extracted"
    assert bench_source(tmp_path, "dac_ron") == "schematic"
    assert bench_source(tmp_path, "model") == "model"
    with pytest.raises(BadRun, match="no run folder"):
        bench_source(tmp_path, "offset")


def test_rows_open_missing_and_met(tmp_path):
    run = run_folder(tmp_path)
    cells(tmp_path, "dac_ron", False)
    values = read_values(run)
    specs = [spec("dac_ron", "dac_ron.ron_kohm", max=1.0), spec("inl", "model.inl_ppm", max=100)]
    lines, opened = rows_table(specs, values, {"dac_ron": "pass"}, "name", {"inl": "not built"}, {"dac_ron"}, run)
    assert "| 0.24 | 0.32 | 0.68 |" in lines[2] and lines[2].endswith("| schematic | met |")
    assert "no figure" in lines[3] and lines[3].endswith("| open |")
    assert opened == ["- inl: not built"]

    # a row with no value that is not pending must fail, never show a blank
    with pytest.raises(BadRun, match="row inl: no value"):
        rows_table(specs, values, {"dac_ron": "pass"}, "name", {}, {"dac_ron"}, run)
    # and a configured bench that left no value fails even when the row is a stretch
    with pytest.raises(BadRun, match="bench model is configured"):
        rows_table([spec("inl", "model.inl_ppm", max=30, stretch=True)], values, {}, "name", {}, {"model"}, run)


def stretch_report(*notes):
    """A report.json as signoff writes it: binding rows as items, stretch rows judged in notes."""
    return {"verdict": "OPEN", "inputs": {}, "checks": {"spec": {
        "status": "fail", "items": [{"name": "inl", "status": "pass", "text": "17.88 ppm (<= 100) at tt"}],
        "figures": {}, "notes": ["only typical passives", *notes]}}}


def test_stretch_rows_on_each_side_of_the_limit():
    values = {"inl_stretch": [("tt", 29.9, "ppm"), ("ff_hot", 23.2, "ppm")],
              "noise_stretch": [("tt", 3.7, "ppm"), ("ff_hot", 10.1, "ppm")]}
    specs = [spec("inl_stretch", "model.inl_ppm", max=30, stretch=True),
             spec("noise_stretch", "model.noise_ppm", max=10, stretch=True)]
    report = stretch_report("stretch row inl_stretch, met: 29.9 ppm (<= 30) at tt; 2 values from 23.2 to 29.9",
                            "stretch row noise_stretch, missed: 10.1 ppm (<= 10) at ff_hot; 2 values from 3.7 to 10.1, "
                            "1 outside")
    status, key = spec_status(report, "run")
    assert status == {"inl": "pass", "inl_stretch": "met", "noise_stretch": "missed"}
    lines, _ = rows_table(specs, values, status, key, {}, {"model"}, "run")
    assert lines[2].endswith("| model | met (stretch, gates nothing) |")
    assert lines[3].endswith("| model | not met (stretch, gates nothing) |")
    # the other sides of the limits, with the words of the table that signoff sim leaves
    values = {"inl_stretch": [("tt", 17.9, "ppm"), ("ff_hot", 30.1, "ppm")],
              "noise_stretch": [("tt", 3.7, "ppm"), ("ff_hot", 9.9, "ppm")]}
    table = {"inl_stretch": "missed (stretch)", "noise_stretch": "met (stretch)"}
    lines, _ = rows_table([dict(row, about=row["name"]) for row in specs], values, table, "about", {}, {"model"}, "run")
    assert lines[2].endswith("| not met (stretch, gates nothing) |")
    assert lines[3].endswith("| met (stretch, gates nothing) |")
    # a stretch row with figures that signoff does not judge fails
    status, _ = spec_status(stretch_report("stretch row inl_stretch, missed: 30.1 ppm (<= 30) at ff_hot"), "run")
    with pytest.raises(BadRun, match="row noise_stretch: signoff gives it no status"):
        rows_table(specs, values, status, key, {}, {"model"}, "run")


def test_noise_rows_name_their_input():
    values = {"noise_stretch": [("tt", 3.7, "ppm")], "noise_plain": [("tt", 233.6, "ppm")]}
    specs = [spec("noise_stretch", "model.noise_ppm", max=10, stretch=True,
                  about="conversion noise over a 2^18-clock window, rms"),
             spec("noise_plain", "model.noise_plain_ppm", max=300, about="plain noise")]
    lines, _ = rows_table(specs, values, {"noise_stretch": "met", "noise_plain": "pass"}, "name", {}, {"model"}, "run")
    assert lines[2].startswith("| conversion noise at 18.5 mV over a 2^18-clock window, rms (noise_stretch, project row) |")
    assert lines[3].startswith("| plain noise, at 18.5 mV (noise_plain, project row) |")


def test_pending_without_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("khulomb:spec:inl        open\nkhulomb:spec:model_p40\n")
    with pytest.raises(BadRun, match="pending:2: item khulomb:spec:model_p40 has no reason"):
        read_pending(path, "khulomb")


def test_pending_comes_from_the_commit(tmp_path):
    (tmp_path / "signoff").mkdir()
    pending = tmp_path / "signoff" / "pending"
    pending.write_text("khulomb:spec:inl        open at ff_hot\ncrossings       not run yet\n")
    for arguments in (("init", "-q"), ("add", "."),
                      ("-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "pending")):
        assert git(tmp_path, *arguments)[0] == 0
    _, head = git(tmp_path, "rev-parse", "HEAD")
    # a later, uncommitted edit is not the run's list
    pending.write_text("crossings       run again\n")
    rows, items = committed_pending(tmp_path, head.decode().strip(), "khulomb")
    assert rows == {"inl": "open at ff_hot"} and items == {"crossings": "not run yet"}
    with pytest.raises(BadRun, match="has no signoff/missing"):
        committed_pending(tmp_path, head.decode().strip(), "khulomb", "signoff/missing")


def test_controller_table_missing(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# khulomb\n\n## Controller\n\nNo table.\n\n## Results\n")
    with pytest.raises(BadRun, match="no port table"):
        controller_ports(readme)


def write_ac(path, names, frequency, columns):
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [f" {f:.10e} " + " ".join(f"{c[k].real:.10e} {c[k].imag:.10e}" for c in columns)
            for k, f in enumerate(frequency)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_loop_gain_known_answer(tmp_path):
    # one pole: T = 1000 / (1 + j f / 10 kHz), so |T| = 1 at 10 MHz with 90 degrees of margin.
    # Equal injection ratios Tv = Ti = 2 T + 1 combine to exactly T.
    frequency = np.logspace(3, 9, 241)
    gain = 1000 / (1 + 1j * frequency / 1e4)
    ratio = 2 * gain + 1
    one = np.ones_like(frequency, dtype=complex)
    # Tv = -(otap - otan) / (outp - outn)
    write_ac(tmp_path / "ota_tv.txt", ["v(otap)", "v(otan)", "v(outp)", "v(outn)"], frequency,
             [-ratio / 2, ratio / 2, one / 2, -one / 2])
    # Ti = into driver / (injected - into driver), injected = 1
    into_driver = ratio / (1 + ratio)
    write_ac(tmp_path / "ota_ti.txt", ["i(vinjp)", "i(vinjn)", "i(vminjp)", "i(vminjn)"], frequency,
             [into_driver / 2, into_driver / 2, one / 2, -one / 2])
    found_frequency, found, ugf, pm = plots.ota_loop_gain(tmp_path)
    assert np.allclose(found, gain)
    assert ugf == pytest.approx(1e7, rel=2e-3)
    assert pm == pytest.approx(90.06, abs=0.1)
    assert loop.crossover(found_frequency, found) == pytest.approx((ugf, pm))


def test_loop_gain_missing_table(tmp_path):
    with pytest.raises(ValueError, match="ota_tv.txt: no such file"):
        plots.ota_loop_gain(tmp_path)


def model_folder(tmp_path, case):
    for corner in plots.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / "model_inl.txt")
    return tmp_path


def test_inl_plot_from_case(tmp_path):
    vin, deviation = plots.read_columns(CASES / "datasheet_inl.txt", ("vin_mv", "deviation_ppm"))
    assert deviation[vin == 0] == pytest.approx(40.0)
    assert deviation[0] == pytest.approx(-40.0)
    out = tmp_path / "inl.png"
    plots.inl(model_folder(tmp_path, "datasheet_inl.txt"), out, 100)
    assert 10e3 < out.stat().st_size < 150e3


def test_inl_plot_garbled(tmp_path):
    with pytest.raises(BadRun, match="datasheet_inl_garbled.txt:22: 1 columns"):
        plots.read_columns(CASES / "datasheet_inl_garbled.txt", ("vin_mv", "deviation_ppm"))
    with pytest.raises(BadRun):
        plots.inl(model_folder(tmp_path, "datasheet_inl_garbled.txt"), tmp_path / "inl.png", 100)


def test_report_garbled(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "OPEN", "checks": ')
    with pytest.raises(BadRun, match="report.json"):
        read_report(tmp_path)
    (tmp_path / "report.json").write_text('{"verdict": "OPEN", "checks": {}}')
    with pytest.raises(BadRun, match="no 'inputs'"):
        read_report(tmp_path)


MODEL_LOG = """parameters at tt, from the block simulations of this run:
  full_scale: 0.15 V; model_frontend.sp
eps FS = 2.556 uV (17.0 ppm); terms in steps
inl_ppm = {inl}
inl_plain_ppm = 13.2
inl_vos_p9_ppm = 11.0
inl_plain_vos_p9_ppm = {plain_p9}
inl_vos_m9_ppm = 12.1
inl_plain_vos_m9_ppm = {plain_m9}
inl_offset_ppm = 12.1
noise_ppm = 5.4
noise_plain_ppm = 139.6
"""


def model_log(run, corner, **figures):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True)
    values = dict(inl=13.1, plain_p9=56902.5, plain_m9=56900.9)
    values.update(figures)
    (folder / "command.log").write_text(MODEL_LOG.format(**values))


def test_printed_figures_known(tmp_path):
    model_log(tmp_path, "tt")
    figures = printed_figures(tmp_path, "model", "tt")
    assert figures["inl_ppm"] == 13.1 and figures["noise_plain_ppm"] == 139.6
    # the log's other lines with an equals sign are not figures
    assert "eps_fs" not in figures and len(figures) == 9


def test_printed_figures_garbled_and_missing(tmp_path):
    model_log(tmp_path, "tt", inl="13.1.2")
    with pytest.raises(BadRun, match=r"figure inl_ppm \('13.1.2'\) is not a number"):
        printed_figures(tmp_path, "model", "tt")
    with pytest.raises(BadRun, match="no log of bench model at ff_hot"):
        printed_figures(tmp_path, "model", "ff_hot")


def test_modes_table_takes_the_worse_plain_offset_in_both_orders(tmp_path):
    model_log(tmp_path, "tt", plain_p9=500.0, plain_m9=60000.0)
    model_log(tmp_path, "ff_hot", plain_p9=70000.0, plain_m9=400.0)
    values = {"chop_offset": [("tt", -152.7, "uV"), ("tt", 140.1, "uV")],
              "offset": [("tt", -4.1, "mV"), ("tt", 3.9, "mV")]}
    lines = modes_table(tmp_path, ["tt", "ff_hot"], values)
    assert "| -152.7 to 140.1 | -4100 to 3900 | uV |" in lines[2]
    offset_line = next(line for line in lines if line.startswith("| INL with"))
    assert "| 12.1 / 12.1 | 60000 / 70000 |" in offset_line
    assert lines[3].startswith("| INL over") and "| 13.1 / 13.1 | 13.2 / 13.2 |" in lines[3]
    assert lines[5].startswith("| conversion noise at 18.5 mV, rms") and "| 5.4 / 5.4 | 139.6 / 139.6 |" in lines[5]


def count_run(tmp_path, chopped, with_ch=True):
    """A count_p135 folder from a synthetic count table: BIT low for one clock in the window."""
    from tests.test_count import run as count_table

    table, t_start = count_table(m=120, vin=0.135)
    time = table["time"]
    clocks = np.floor(time / count.PERIOD)
    table["v(bit)"] = np.where((time > 50e-6) & (time < 50.5e-6), 0.0, 1.2)
    table["v(clk)"] = np.where(time / count.PERIOD - clocks < 0.5, 1.2, 0.0)
    if with_ch:
        table["v(xmod.ch)"] = np.where(np.floor(clocks / 4) % 2 == 0, 1.2, 0.0) if chopped else np.full_like(time, 1.2)
    folder = tmp_path / "spec" / "count_p135" / "tt"
    folder.mkdir(parents=True)
    names = list(table)
    rows = [" ".join(names)] + [" ".join(f"{table[name][k]:.9e}" for name in names) for k in range(time.size)]
    (folder / "count.txt").write_text("\n".join(rows) + "\n")
    (folder / "cells.spice").write_text("* The cells of bench count_p135\n* ota, extracted by Magic\n.subckt ota A\n.ends\n")
    return tmp_path


def test_count_plot_says_chopped_or_plain(tmp_path):
    assert plots.count_transient(count_run(tmp_path / "a", True), tmp_path / "a.png") == "chopped"
    assert plots.count_transient(count_run(tmp_path / "b", False), tmp_path / "b.png") == "plain mode, CH held"
    assert (tmp_path / "a.png").is_file()


def test_count_plot_without_ch_fails(tmp_path):
    with pytest.raises(wrdata.BadData):
        plots.count_transient(count_run(tmp_path, True, with_ch=False), tmp_path / "c.png")


def test_row_held_away_from_typical_has_no_typical():
    values = {"m": [("ff_hot sample 1", 70.9, "mV"), ("ff_hot sample 2", 84.3, "mV")]}
    least, typical, greatest, _ = row_figures(spec("m", "bench.m", corners=["ff_hot"]), values)
    assert (least, typical, greatest) == (70.9, None, 84.3)
    values = {"m": [("ff_hot sample 2", 84.3, "mV"), ("ff_hot sample 1", 70.9, "mV")]}
    assert row_figures(spec("m", "bench.m", corners=["ff_hot"]), values)[:3] == (70.9, None, 84.3)
    with pytest.raises(BadRun):
        row_figures(spec("m", "bench.m", corners=["tt", "ff_hot"]), {"m": [("ff_hot", 1.0, "mV")]})
