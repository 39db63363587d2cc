from pathlib import Path

import pytest

from crossings import render

CASES = Path(__file__).parent / "cases"


def test_a_cell_past_the_first_lines_is_found():
    text = (CASES / "crossings_cells_extracted.spice").read_text()
    assert text.splitlines().index("* bias, extracted by Magic") > 50
    assert render.cell_sources(text) == {"dac": "extracted", "bias": "extracted"}


def test_schematic_and_extracted_told_apart():
    text = (CASES / "crossings_cells_mixed.spice").read_text()
    assert render.cell_sources(text) == {"dac": "extracted", "bias": "schematic"}


def test_a_cell_without_its_line_fails():
    with pytest.raises(render.BadFolder, match="subckt bias"):
        render.cell_sources((CASES / "crossings_cells_garbled.spice").read_text())


def test_empty_or_foreign_file_fails():
    with pytest.raises(render.BadFolder):
        render.cell_sources("")
    with pytest.raises(render.BadFolder):
        render.cell_sources(".subckt dac A B\n.ends\n")


def corner_folder(root, name, cells):
    run = root / name / "spec" / "ota_ac" / name
    run.mkdir(parents=True)
    (run / "cells.spice").write_text((CASES / cells).read_text())
    (root / f"{name}.log").write_text("ota_ac %s: margin_mv=60.1\nNot a sign-off. Configured netlists; runs in x\n" % name)


def test_render_lists_the_cells_of_every_crossing(tmp_path):
    corner_folder(tmp_path, "ff_wcs", "crossings_cells_extracted.spice")
    corner_folder(tmp_path, "tt_wcs", "crossings_cells_mixed.spice")
    (tmp_path / "exits").write_text("ff_wcs: exit 0\ntt_wcs: exit 0\n")
    text = render.render(tmp_path, ["ota_ac"])
    assert "the cells simulated from their extracted layout in every run (1): dac;" in text
    assert "from their schematic in some run: bias." in text
    assert "- ss_bcs: not run" in text
