"""Writes doc/crossings.md from the run folders of make crossings (generated; do not edit the output)."""

import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path(__file__).with_name("crossings.toml")
FIGURES = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)$")
FAILED = re.compile(r"^(\w+) (\w+): (.*)$")
SCHEMATIC = re.compile(r"^Not a sign-off\. (.*?); runs in ")
CELL = re.compile(r"^\* (\w+)(, extracted by \w+)?$")
SUBCKT = re.compile(r"^\.subckt (\w+)\s", re.IGNORECASE)


class BadFolder(ValueError):
    pass


def corners():
    config = tomllib.loads(CONFIG.read_text())
    return config["corner"]


def read_rows(path):
    """Rows of signoff's table.md: (about, limit, value, unit, status)."""
    if not path.is_file():
        return []
    rows = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise BadFolder(f"{path}: a row with {len(cells)} cells")
        about, limit, worst, unit, _, _, _, status = cells
        rows.append((about, limit, worst, unit, status))
    return rows


def read_log(path):
    """Figures a bench printed, {(bench, name): value}, each failed bench's message, and the netlist line."""
    if not path.is_file():
        raise BadFolder(f"{path}: no log of the corner's run")
    figures, failed, netlist = {}, {}, None
    for line in path.read_text().splitlines():
        line = line.strip()
        match = FIGURES.match(line)
        if match:
            bench = match.group(1)
            for pair in match.group(3).split(", "):
                name, value = pair.split("=")
                figures[(bench, name)] = value
            continue
        match = FAILED.match(line)
        if match and not line.startswith("row "):
            failed[match.group(1)] = match.group(3)
        match = SCHEMATIC.match(line)
        if match:
            netlist = match.group(1)
    return figures, failed, netlist


def cell_sources(text, path="cells.spice"):
    """{cell: 'extracted' or 'schematic'} from a run's cells.spice, where a line '* NAME' or
    '* NAME, extracted by TOOL' stands right above each cell's .subckt."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("* The cells of bench "):
        raise BadFolder(f"{path}: does not start with signoff's line naming the bench")
    sources = {}
    for above, line in zip(lines, lines[1:]):
        match = SUBCKT.match(line)
        if not match:
            continue
        head = CELL.match(above)
        if not head or head.group(1) != match.group(1):
            raise BadFolder(f"{path}: .subckt {match.group(1)} without signoff's line naming it above")
        sources[match.group(1)] = "extracted" if head.group(2) else "schematic"
    if not sources:
        raise BadFolder(f"{path}: no cell")
    return sources


def passives(corner):
    kinds = {corner.get(key, "typical") for key in ("res", "cap", "hbt")}
    return kinds.pop() if len(kinds) == 1 else ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))


def render(folder, benches):
    folder = Path(folder)
    commit = (folder / "commit").read_text().strip() if (folder / "commit").is_file() else "unknown"
    changes = (folder / "changes").read_text().split("\n") if (folder / "changes").is_file() else []
    changes = [line for line in changes if line.strip()]
    exits = {}
    if (folder / "exits").is_file():
        for line in (folder / "exits").read_text().splitlines():
            name, _, code = line.partition(": exit ")
            exits[name.strip()] = code.strip()

    table = corners()
    names = [corner["name"] for corner in table]
    figures, failed, rows, netlists = {}, {}, {}, {}
    ran = []
    for name in names:
        try:
            figures[name], failed[name], netlists[name] = read_log(folder / f"{name}.log")
            if name in exits:
                ran.append(name)
        except BadFolder:
            figures[name], failed[name], netlists[name] = {}, {}, None
        rows[name] = read_rows(folder / name / "spec" / "table.md")

    out = []
    out.append("# Crossings\n")
    out.append(
        "The crossings are the corners between the specification's three, which its ranges allow and CI does "
        "not run: slow and cold, fast and hot at low supply, and the passives against the transistors. "
        "`make -j 2 crossings` runs each block's shortest bench, the front end's full-scale null, ota_ac and "
        "count_p135 at each of them, from "
        "crossings/crossings.toml, which includes signoff/khulomb.toml, and with it every leaf's layout, and adds "
        "these corners. A row with samples runs them at each crossing. The rows are "
        "the project's, judged by `signoff sim` at each crossing, and none of them gates CI. This page is "
        "written by crossings/render.py from the run's folders.\n")
    out.append(
        "Where the specification leaves vdd and vcm open, the harder side is taken. Every crossing runs at "
        "1.08 V, which costs headroom. vcm follows the transistors (50 mV for slow or cold, which costs the "
        "OTA tail and the comparator overdrive, and 0 for fast or hot, which costs the input pair's Vsd), "
        "and where the transistors are typical it follows the passives. Passives are typical unless "
        "named.\n")
    out.append("| crossing | MOS | vdd (V) | temp (C) | res, cap, hbt | vcm (mV) |")
    out.append("|---|---|---|---|---|---|")
    for corner in table:
        vcm = corner.get("params", {}).get("vcm")
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                   f"{passives(corner)} | {'' if vcm is None else f'{vcm * 1e3:g}'} |")
    out.append("")

    changed = [line[3:] for line in changes if not line.startswith("??")]
    added = [line[3:] for line in changes if line.startswith("??")]
    state = f"commit {commit}"
    if changed:
        state += ", with uncommitted changes to " + ", ".join(changed)
    if added:
        state += (" and" if changed else ", with") + " files not yet committed: " + ", ".join(added)
    drawn = sorted({netlist for netlist in netlists.values() if netlist})
    out.append("## Run\n")
    out.append(f"Run on {state}.\n")
    if (folder / "reruns").is_file():
        # a corner run again by make crossing-NAME after the others, with the tree as it stood then
        note = (folder / "reruns").read_text().strip()
        later = (folder / "changes_rerun").read_text().split("\n") if (folder / "changes_rerun").is_file() else []
        out.append(note + " " + (", ".join(line[3:] for line in later if line.strip()) or "as above") + ".\n")
    sources = {}
    for name in names:
        for cells in sorted((folder / name / "spec").glob("*/*/cells.spice")):
            for cell, source in cell_sources(cells.read_text(), cells).items():
                sources.setdefault(cell, set()).add(source)
    extracted = sorted(cell for cell, found in sources.items() if found == {"extracted"})
    schematic = sorted(cell for cell, found in sources.items() if "schematic" in found)
    out.append(f"signoff's note on the netlists: {'; '.join(drawn) or 'not reported'}. As the run folders' "
               f"cells.spice name them, the cells simulated from their extracted layout in every run "
               f"({len(extracted)}): {', '.join(extracted) or 'none'}; from their schematic in some run: "
               f"{', '.join(schematic) or 'none'}"
               f"{'' if sources else ' (no cells.spice in the run folders)'}. signoff's row status reads "
               "'on the schematic' in either case.\n")

    # rows, one line each, one column a crossing
    out.append("## Rows\n")
    out.append("Each cell gives the figure and whether the row's limit is met there.\n")
    order = []
    limits = {}
    for name in names:
        for about, limit, _, unit, _ in rows[name]:
            if about not in limits:
                order.append(about)
                limits[about] = (limit, unit)
    out.append("| row | limit | unit | " + " | ".join(names) + " |")
    out.append("|---|---|---|" + "---|" * len(names))
    misses = []
    for about in order:
        cells = []
        for name in names:
            found = [row for row in rows[name] if row[0] == about]
            if not found:
                cells.append("not run")
                continue
            _, limit, worst, unit, status = found[0]
            met = status.startswith("met")
            cells.append(f"{worst or 'no value'} {'met' if met else '**not met**'}")
            if not met:
                misses.append(f"{about} at {name}: {worst or 'no value'} {unit} against {limit} ({status})")
        limit, unit = limits[about]
        out.append(f"| {about} | {limit} | {unit} | " + " | ".join(cells) + " |")
    out.append("")

    out.append("## Figures\n")
    out.append("Every figure that the benches printed, from the schematic unless the run section says otherwise.\n")
    out.append("| bench | figure | " + " | ".join(names) + " |")
    out.append("|---|---|" + "---|" * len(names))
    for bench in benches:
        keys = sorted({key for name in names for key in figures[name] if key[0] == bench}, key=lambda k: k[1])
        if not keys:
            out.append(f"| {bench} | none | " + " | ".join("none" for _ in names) + " |")
        for key in keys:
            cells = [figures[name].get(key, "none") for name in names]
            out.append(f"| {bench} | {key[1]} | " + " | ".join(cells) + " |")
        for name in ran:
            printed = {key[1] for key in figures[name] if key[0] == bench}
            if bench in failed[name]:
                misses.append(f"{bench} at {name}: {failed[name][bench]}")
            elif not printed:
                misses.append(f"{bench} at {name}: printed no figures")
            else:
                missing = sorted({key[1] for key in keys} - printed)
                if missing:
                    misses.append(f"{bench} at {name}: did not print {', '.join(missing)}")
    out.append("")

    out.append("## Misses\n")
    for name in names:
        code = exits.get(name)
        if code is None:
            misses.append(f"{name}: not run")
        elif code != "0":
            misses.append(f"{name}: signoff sim exited {code}")
    if misses:
        out.append("Every row not met, figure missing or run that did not end cleanly:\n")
        out.extend(f"- {miss}" for miss in misses)
    else:
        out.append("None: every row is met at every crossing, and every run ended cleanly.")
    out.append("")
    return "\n".join(out)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m crossings.render FOLDER [BENCH ...]", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    if not folder.is_dir():
        print(f"{folder}: no such run folder", file=sys.stderr)
        return 1
    benches = argv[2:] or ["bias_start", "ota_ac", "cmfb_ac", "frontend_null", "dac_ron", "comparator_tran",
                           "retime_tran", "clkbuf_tran", "count_p135"]
    try:
        sys.stdout.write(render(folder, benches))
    except BadFolder as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
