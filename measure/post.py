"""Run folder, log check and figure printing shared by the benches' post scripts."""

import os
import sys
from pathlib import Path

from measure.wrdata import BadData


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def check_log(path):
    """A failed operating point falls back to a transient one, which voids the run."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path}: no simulator log")
    text = path.read_text(errors="replace")
    if "transient op" in text.lower():
        raise BadData(f"{path}: the operating point fell back to 'Transient op'")
    return text


def report(label, measure):
    """Print measure(run folder) as 'name = number' lines; a run that can't be measured exits 1."""
    try:
        figures = measure(run_folder())
    except ValueError as error:
        # BadData and each script's BadRun are ValueErrors
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
