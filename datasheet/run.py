"""What a sign-off run left: the configuration's rows, their values, signoff's verdict and the run's commit."""

import csv
import hashlib
import json
import math
import re
import subprocess
import tomllib
from pathlib import Path


class BadRun(ValueError):
    pass


# command benches whose figures come from no netlist of the modulator's cells
SOURCES = {
    "model": "model",
    "model_agree": "model",
    "logic_tb": "RTL",
    "logic_reset": "RTL",
    "flow": "routed netlist",
}
EXTRACTED = re.compile(r"^\* (\w+), extracted by ")
COLUMNS = ["row", "where", "value", "unit", "netlist"]


def load_config(path, root, origin="project"):
    """The configuration with its included files: corners, benches and rows in file order."""
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"{path}: no configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BadRun(f"{path}: {error}") from None
    merged = {"corner": [], "bench": [], "spec": []}
    includes = config.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        for key, items in load_config(Path(root) / included, root, "specification").items():
            merged[key].extend(items)
    for key in merged:
        merged[key].extend(dict(item, origin=origin) for item in config.get(key, []))
    return merged


def read_values(run):
    """{row: [(where, value, unit)]} from spec/values.csv; every value must be a finite number."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise BadRun(f"{path}: no values; the folder is not a finished sign-off run")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise BadRun(f"{path}: header is not {','.join(COLUMNS)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise BadRun(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row, where, text, unit, _ = fields
        value = finite(text, f"{path}:{number}: value '{text}' of row {row}")
        values.setdefault(row, []).append((where, value, unit))
    return values


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BadRun(f"{what} is not a number") from None
    if not math.isfinite(value):
        raise BadRun(f"{what} is not finite")
    return value


def read_pending(path, name, text=None):
    """Pending rows of this configuration, {row: reason}, and the project's other open items.

    With text, the list is read from it (a commit's copy) and path only names it.
    """
    path = Path(path)
    if text is None:
        if not path.is_file():
            raise BadRun(f"{path}: no pending list")
        text = path.read_text()
    rows, items = {}, {}
    prefix = f"{name}:spec:"
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise BadRun(f"{path}:{number}: item {key} has no reason")
        if key.startswith(prefix):
            rows[key[len(prefix):]] = reason.strip()
        else:
            items[key] = reason.strip()
    return rows, items


def read_report(run):
    """signoff's report.json, or None for a folder that signoff sim left."""
    path = Path(run) / "report.json"
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BadRun(f"{path}: {error}") from None
    for key in ("verdict", "checks", "inputs"):
        if key not in report:
            raise BadRun(f"{path}: no '{key}'")
    return report


# signoff judges a stretch row in a note of its spec check, not in an item
STRETCH_NOTE = re.compile(r"stretch row (\S+), ([^:]+): ")


def spec_status(report, run):
    """signoff's word on each row: {row: status} from report.json, else by the row's words in table.md.

    From report.json a binding row's word is its item's (pass, fail), a stretch row's its note's (met, missed).
    """
    if report is not None:
        spec = report["checks"].get("spec")
        if spec is None:
            raise BadRun(f"{run}/report.json: no spec check")
        status = {item["name"]: item["status"] for item in spec["items"]}
        for note in spec.get("notes", []):
            match = STRETCH_NOTE.match(note)
            if match:
                status[match.group(1)] = match.group(2)
        return status, "name"
    path = Path(run) / "spec" / "table.md"
    if not path.is_file():
        raise BadRun(f"{path}: no table")
    status = {}
    for number, line in enumerate(path.read_text().splitlines()[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise BadRun(f"{path}:{number}: {len(cells)} cells, expected 8")
        status[cells[0]] = cells[7]
    return status, "about"


def bench_source(run, bench):
    """model, RTL or routed netlist for the command benches; extracted when a cell came from its layout."""
    if bench in SOURCES:
        return SOURCES[bench]
    folders = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not folders:
        raise BadRun(f"{Path(run) / 'spec' / bench}: no run folder with cells.spice")
    drawn = set()
    for cells in folders:
        for line in cells.read_text(errors="replace").splitlines():
            match = EXTRACTED.match(line)
            if match:
                drawn.add(match.group(1))
    return "extracted" if drawn else "schematic"


def git(root, *arguments):
    result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True)
    return result.returncode, result.stdout


def commit_state(root, report):
    """(commit, [inputs whose content differs from that commit]) for a run's recorded inputs."""
    code, head = git(root, "rev-parse", "HEAD")
    if code != 0:
        raise BadRun(f"{root}: not a git repository with a commit")
    head = head.decode().strip()
    if report is None:
        return head, None
    differ = []
    for path, digest in sorted(report["inputs"].items()):
        code, _ = git(root, "cat-file", "-e", f"HEAD:{path}")
        if code != 0:
            # built files (the controller's image, the layout) are not committed
            if not path.startswith("build/"):
                differ.append(path)
            continue
        _, content = git(root, "show", f"HEAD:{path}")
        if hashlib.sha256(content).hexdigest() != digest:
            differ.append(path)
    return head, differ


def committed_pending(root, commit, name, path="signoff/pending"):
    """The pending list as the commit holds it, so a datasheet lists the open items of its own run."""
    code, content = git(root, "show", f"{commit}:{path}")
    if code != 0:
        raise BadRun(f"commit {commit} has no {path}")
    return read_pending(f"{commit}:{path}", name, content.decode())


FIGURE_LINE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")


def printed_figures(run, bench, corner):
    """The 'name = value' figures that a command bench printed at one corner, from its log."""
    path = Path(run) / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise BadRun(f"{path}: no log of bench {bench} at {corner}")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            continue
        name, text = match.groups()
        figures[name] = finite(text, f"{path}:{number}: figure {name} ('{text}')")
    if not figures:
        raise BadRun(f"{path}: no figures")
    return figures
