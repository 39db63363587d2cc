import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def first_valid(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("icarus verilog is not installed")
    image = tmp_path / "arming.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ctrl_arming_tb", "-o", str(image),
                    str(ROOT / "tests/cases/ctrl_arming_tb.sv"), str(ROOT / "rtl/khulomb_ctrl.sv")],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    found = re.search(r"first_valid = (-?\d+)", out)
    assert found, out
    return int(found.group(1))


def test_no_window_while_the_integrator_is_clipped(tmp_path):
    # the toggles before clock 20 fall in the 64-clock blank, and the bit is stuck from 20 to 320,
    # so the first window opens after 320 and ends 16 clocks later
    edge = first_valid(tmp_path)
    assert 320 + 16 <= edge <= 320 + 16 + 4
