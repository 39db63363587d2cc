import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def project_copy(tmp_path, patch=None, rtl=True):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("icarus verilog is not installed")
    copy = tmp_path / "project"
    (copy / "sizing").mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copy(ROOT / "sizing/tables.mk", copy / "sizing")
    shutil.copytree(ROOT / "tests/logic", copy / "tests/logic")
    if rtl:
        shutil.copytree(ROOT / "rtl", copy / "rtl")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/cases" / patch)], cwd=copy, check=True,
                       capture_output=True)
    return copy


def run(copy, target):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run(["make", "-s", target, "LOGIC_OUT=out"], cwd=copy, env=env,
                          capture_output=True, text=True)


def figure(out, name):
    found = re.search(rf"^{name} = (\d+)$", out, re.MULTILINE)
    assert found, out
    return int(found.group(1))


def test_reset_test_counts_an_unreset_register(tmp_path):
    result = run(project_copy(tmp_path, "ctrl_m_unreset.patch"), "logic_reset")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 19


# planted controller slips, each with the fewest failures the bench must count and a line it must print:
# a wrong sign of q; ovr_o a clock late (each late rise and late fall of the 4096-clock run and the streams
# near full scale is a miss); 1024 equal bits flagging x = 0.999 inside the range; a chop that waits for arming
PLANTED = [
    ("ctrl_q_sign.patch", 101, "q="),
    ("ctrl_ovr_late.patch", 2, "ovr_o low after 4096 equal clocks"),
    ("ctrl_still_1024.patch", 101, "ovr=1 chop=1, model m="),
    ("ctrl_chop_armed.patch", 101, "chop_o=0 after 16 enabled clocks"),
]


@pytest.mark.parametrize("patch, least, line", PLANTED)
def test_bench_catches_a_planted_slip(tmp_path, patch, least, line):
    result = run(project_copy(tmp_path, patch), "logic_tb")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") >= least
    assert line in result.stdout


def test_bench_fails_without_the_controller(tmp_path):
    result = run(project_copy(tmp_path, rtl=False), "logic_tb")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_reset_test_fails_without_the_controller(tmp_path):
    result = run(project_copy(tmp_path, rtl=False), "logic_reset")
    assert result.returncode != 0
    assert "unknown_outputs =" not in result.stdout


def test_flow_fails_without_the_flow(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"), FLOW_WORK=str(tmp_path / "flow"))
    result = subprocess.run([str(ROOT / "flow/run.sh")], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "route_violations" not in result.stdout
    assert "setup_slow_ns" not in result.stdout
