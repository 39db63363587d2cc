from pathlib import Path

import pytest

from crossings.render import BadFolder
from powerup import render

CASES = Path(__file__).parent / "cases"
TABLE = "| row | limit | worst | unit | corner | samples | source | status |\n|---|---|---|---|---|---|---|---|\n"


def folder(root, cells=("crossings_cells_extracted.spice", "crossings_cells_mixed.spice")):
    (root / "commit").write_text("abc1234\n")
    (root / "changes").write_text("")
    (root / "exit").write_text("exit 0 after 44 minutes on 8 jobs\n")
    (root / "sim.log").write_text("count_powerup tt: err_counts=0.4\nnoise\nrow powerup_count, met: 0.4 counts\n")
    spec = root / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(TABLE)
    for bench, name in zip(render.BENCHES, cells):
        run = spec / bench / "tt"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text((CASES / name).read_text())
    return root


def test_known_folder(tmp_path):
    text = render.render(folder(tmp_path))
    assert "from commit abc1234; do not edit" in text
    assert "exit 0 after 44 minutes on 8 jobs." in text
    assert "every run (1): dac; from their schematic in some run: bias," in text
    assert "count_powerup tt: err_counts=0.4\nrow powerup_count, met: 0.4 counts\n```" in text
    assert "noise" not in text


def test_every_cell_extracted(tmp_path):
    text = render.render(folder(tmp_path, cells=("crossings_cells_extracted.spice",) * 2))
    assert "every run (2): bias, dac; from their schematic in some run: none," in text


def test_missing_table_or_bench_fails(tmp_path):
    root = folder(tmp_path)
    (root / "run" / "spec" / "table.md").unlink()
    with pytest.raises(BadFolder, match="table.md"):
        render.render(root)
    (root / "run" / "spec" / "table.md").write_text(TABLE)
    (root / "run" / "spec" / "count_powerup_edge" / "tt" / "cells.spice").unlink()
    with pytest.raises(BadFolder, match="count_powerup_edge"):
        render.render(root)
    assert render.main(["render", str(tmp_path / "nothing")]) == 1
