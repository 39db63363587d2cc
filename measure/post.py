"""Run folder, log check and figure printing shared by the benches' post scripts."""

import os
import sys
from pathlib import Path

from measure.wrdata import BadData, read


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


def report(label, measure, table=None):
    """Print the figures as 'name = number' lines; a run that can't be measured exits 1.

    With a table name, measure gets that wrdata table from a run whose log is clean; without one, it
    gets the run folder.
    """
    folder = run_folder()
    try:
        if table is None:
            figures = measure(folder)
        else:
            check_log(folder / "run.log")
            figures = measure(read(folder / table))
    except ValueError as error:
        # BadData and each script's BadRun are ValueErrors
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
