"""python3 -m datasheet: writes doc/datasheet.md and its curves from a finished sign-off run."""

import argparse
import re
import sys
from pathlib import Path

from datasheet import plots
from datasheet.run import (SOURCES, BadRun, bench_source, commit_state, committed_pending, load_config,
                           printed_figures, read_report, read_values, spec_status)
from model.figures import NOISE_INPUT

TITLE = "khulomb"
PINS = [
    ("VDD", "supply", "1.08 to 1.32 V"),
    ("VSS", "ground", "0 V, the substrate and every cell's return"),
    ("INP, INN", "input", "shunt voltage, each pin through Rin (200 kOhm) to its summing node"),
    ("REFP, REFN", "input", "reference from the bench, 0.30 V and 0 V, each loaded by one Rref at all times"),
    ("CLK", "input", "2 MHz clock from the bench"),
    ("CHOP", "input", "chop phase from the controller's chop_o, loaded on the falling clock edge; held for the plain mode"),
    ("BIT", "output", "the retimed decision Y, changes on the falling clock edge; drives the controller's bit_i"),
]
CONDITIONS = [
    ("supply VDD", "1.08 to 1.32, 1.2 typical", "V"),
    ("temperature", "-40 to 85, 27 typical", "C"),
    ("differential input INP - INN", "-150 to 150", "mV"),
    ("input common mode", "0 to 50, 25 typical", "mV"),
    ("clock CLK", "2", "MHz"),
    ("reference REFP - REFN, with REFN at VSS", "0.30", "V"),
]
# the model takes its conversion noise at one input, clear of the dead zones
NOISE_AT = f"at {NOISE_INPUT * 1e3:g} mV"
NOISE_FIGURES = ("model.noise_ppm", "model.noise_plain_ppm")
PLOTS = {
    "ota_loop": ("ota_ac", "Integrator loop gain at the OTA's outputs (two-injection), with the OTA's DC gain"),
    "bias_start": ("bias_start", "Bias current through and after a 10 us supply ramp"),
    "count_p135": ("count_p135", "Integrator output and BIT at +135 mV, with the counted window"),
    "inl": ("model", "INL against input, model"),
    "noise": ("model", "Input-referred noise density used by the model (.noise estimate)"),
}


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def row_label(spec):
    """The row's words; a row of the model's noise names the input that the noise is taken at."""
    about = spec.get("about", spec["name"])
    if spec["figure"] in NOISE_FIGURES:
        named = "conversion noise" in about
        about = about.replace("conversion noise", f"conversion noise {NOISE_AT}", 1) if named else f"{about}, {NOISE_AT}"
    return about


def stretch_status(word):
    """A stretch row's status from signoff's word: met, missed or measured, from a note or from table.md."""
    word = word.removesuffix(" (stretch)")
    return ("not met" + word[len("missed"):] if word.startswith("missed") else word) + " (stretch, gates nothing)"


def row_figures(spec, values):
    """(least, typical, greatest, where) of a row's values; typical is tt, or the mean of a sample row."""
    found = values[spec["name"]]
    if spec.get("statistic") == "3sigma":
        if len(found) % 2:
            raise BadRun(f"row {spec['name']}: {len(found)} values, a 3 sigma row gives pairs")
        numbers = [value for _, value, _ in found]
        # each sample set gives mean - 3 sigma and mean + 3 sigma
        typical = sum(numbers) / len(numbers)
        wheres = sorted({where for where, _, _ in found})
        return min(numbers), typical, max(numbers), "; ".join(wheres) + " (typ is the mean)"
    numbers = {where: value for where, value, _ in found}
    # a row held at other corners only has no typical figure
    elsewhere = spec.get("corners") and "tt" not in spec["corners"]
    if "tt" not in numbers and not elsewhere:
        raise BadRun(f"row {spec['name']}: no value at tt")
    least = min(numbers, key=numbers.get)
    greatest = max(numbers, key=numbers.get)
    where = ", ".join(numbers) if len(numbers) > 1 else ("tt only" if "tt" in numbers else least)
    return numbers[least], numbers.get("tt"), numbers[greatest], where


def rows_table(specs, values, status, key, pending, benches, run):
    lines = ["| row | limit | min | typ | max | unit | corners | source | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    opened = []
    for spec in specs:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        label = f"{row_label(spec)} ({name}{', project row' if spec['origin'] == 'project' else ''})"
        unit = spec.get("unit", "")
        word = status.get(spec[key])
        if name in values:
            least, typical, greatest, where = row_figures(spec, values)
            source = bench_source(run, bench)
            figures = [number(least), "" if typical is None else number(typical), number(greatest)]
        elif name in pending or spec.get("stretch"):
            if bench in benches and name not in pending:
                raise BadRun(f"row {name}: bench {bench} is configured but the run has no value")
            source = SOURCES.get(bench, "transistors")
            figures = ["no figure"] * 3
            where = "not measured" if bench not in benches else "no value in this run"
        else:
            raise BadRun(f"row {name}: no value in the run and not listed in signoff/pending")
        if name in pending:
            shown = "open"
            opened.append(f"- {name}: {pending[name]}")
        elif spec.get("stretch") and name not in values:
            shown = "not measured (stretch)"
        elif word is None:
            raise BadRun(f"row {name}: signoff gives it no status in this run")
        elif spec.get("stretch"):
            shown = stretch_status(word)
        elif word == "pass" or word.startswith("met"):
            shown = "met"
        else:
            shown = "not met" if word == "fail" else word
        lines.append(f"| {label} | {limit_text(spec)} | " + " | ".join(figures)
                     + f" | {unit} | {where} | {source} | {shown} |")
    return lines, opened


def controller_ports(readme):
    """The controller's port table as README.md gives it."""
    text = Path(readme).read_text() if Path(readme).is_file() else ""
    match = re.search(r"^## Controller\n(.*?)(?=^## )", text, flags=re.MULTILINE | re.DOTALL)
    table = [line for line in (match.group(1).splitlines() if match else []) if line.startswith("|")]
    if len(table) < 3:
        raise BadRun(f"{readme}: no port table under '## Controller'")
    return table


MODES = [
    ("INL over +/-150 mV, 2^18 clocks", "inl_ppm", "inl_plain_ppm", "ppm"),
    ("INL with +9 and -9 mV of OTA offset, the worse", "inl_offset_ppm", "inl_plain_offset_ppm", "ppm"),
    (f"conversion noise {NOISE_AT}, rms of 2^18-clock windows (.noise estimate)", "noise_ppm", "noise_plain_ppm", "ppm"),
]


def mode_figures(run, corners):
    """Per corner, the model's chopped and plain figures; the plain offset INL is the worse sign."""
    found = {}
    for corner in corners:
        figures = printed_figures(run, "model", corner)
        plain = [figures.get("inl_plain_vos_p9_ppm"), figures.get("inl_plain_vos_m9_ppm")]
        if None not in plain:
            figures["inl_plain_offset_ppm"] = max(plain)
        for _, chopped, plain_name, _ in MODES:
            for name in (chopped, plain_name):
                if name not in figures:
                    raise BadRun(f"model at {corner}: no figure {name}")
        found[corner] = figures
    return found


def modes_table(run, corners, values):
    """The chopped mode beside the plain one: offset from the rows, INL and noise from the model."""
    figures = mode_figures(run, corners)
    lines = ["| quantity | chopped | plain | unit | source |", "|---|---|---|---|---|"]
    chopped = values_of(values, "chop_offset")
    plain = values_of(values, "offset")
    lines.append(f"| input offset, mean - 3 sigma to mean + 3 sigma, 30 samples at tt | {min(chopped):.1f} to "
                 f"{max(chopped):.1f} | {min(plain) * 1e3:.0f} to {max(plain) * 1e3:.0f} | uV | "
                 "rows chop_offset and offset, transistors |")
    where = " / ".join(corners)
    for label, chopped_name, plain_name, unit in MODES:
        both = [" / ".join(number(figures[corner][name]) for corner in corners) for name in (chopped_name, plain_name)]
        lines.append(f"| {label}, {where} | {both[0]} | {both[1]} | {unit} | model |")
    return lines


def values_of(values, name):
    if name not in values:
        raise BadRun(f"row {name}: no value in the run")
    return [value for _, value, _ in values[name]]


def render(args):
    root = Path(".")
    config = load_config(args.config, root)
    ota_config = load_config(args.ota_config, root)
    values = read_values(args.run)
    report = read_report(args.run)
    ota_values = read_values(args.ota_run)
    ota_report = read_report(args.ota_run)
    if ota_report is None:
        raise BadRun(f"{args.ota_run}/report.json: the ota configuration's run is missing")
    status, key = spec_status(report, args.run)
    ota_status, ota_key = spec_status(ota_report, args.ota_run)
    benches = {bench["name"] for bench in config["bench"]}
    commit, differ = commit_state(root, report)
    pending, items = committed_pending(root, commit, "khulomb")
    run_name = f"the sign-off run of {args.config} on commit {commit[:12]}"
    ota_run_name = f"the sign-off run of {args.ota_config} on commit {commit[:12]}"

    out = Path(args.plots)
    drawn, missing = [], []
    for name, (bench, _) in PLOTS.items():
        target = out / f"{name}.png"
        if bench not in benches:
            missing.append(f"{name}: bench {bench} is not configured")
            continue
        if name == "inl":
            plots.inl(args.run, target, next(spec["max"] for spec in config["spec"] if spec["name"] == "inl"))
        else:
            draw = {"ota_loop": plots.ota_loop, "bias_start": plots.bias_start, "count_p135": plots.count_transient,
                    "noise": plots.noise}
            draw[name](args.run, target)
        drawn.append(name)

    full_scale = min(values_of(values, "full_scale"))
    offset = max(abs(value) for name in ("offset", "offset_extremes") if name in values for value in values_of(values, name))

    text = [f"# {TITLE} datasheet", "",
            f"Generated with its curves by `make datasheet` (datasheet/) from {run_name}; "
            "edit the generator, not this page.", ""]
    text += [
        "khulomb is the current-sense front end of a battery fuel-gauge channel on IHP SG13G2. It converts a "
        "low-side shunt voltage of +/-150 mV, at a common mode of 0 to 50 mV, into a bit stream and an up/down "
        "count. The circuit is a clock-synchronized charge-balance modulator, a first-order continuous-time "
        "delta-sigma loop. Each feedback packet is the reference current held for exactly one clock period, "
        "switched by a flip-flop on the falling clock edge, so neither an RC one-shot nor the comparator's "
        "delay sets the packet. After N clocks with M ones, (2M - N)/N = Vin / FS, with FS = 150 mV.", "",
        "The modulator (ip/modulator.spice) joins its leaves: the front end's input and reference resistors "
        "and integrating capacitors, the OTA with its common-mode feedback, the bias, a StrongARM comparator, "
        "the retiming flip-flops, the DAC's transmission gates and the clock buffer, each drawn "
        "(layout/<cell>.py) and simulated from its extracted netlist. The controller khulomb_ctrl "
        "(rtl/khulomb_ctrl.sv) counts the bit stream over windows of N clocks.", ""]

    text += ["## Pins", "", "Modulator:", "", "| pin | direction | function |", "|---|---|---|"]
    text += [f"| {pin} | {direction} | {function} |" for pin, direction, function in PINS]
    text += ["", "Controller:", ""] + controller_ports(args.readme) + [""]

    text += ["## Operating conditions", "", "| quantity | value | unit |", "|---|---|---|"]
    text += [f"| {name} | {value} | {unit} |" for name, value, unit in CONDITIONS]
    text += ["", "The results below hold at these corners:", "",
             "| corner | MOS | VDD (V) | temperature (C) | resistors, capacitors | common mode (mV) |",
             "|---|---|---|---|---|---|"]
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        vcm = corner.get("params", {}).get("vcm")
        if vcm is None:
            raise BadRun(f"corner {corner['name']}: no vcm")
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} | {vcm * 1e3:g} |")
    text.append("")

    text += ["## Transfer and linear range", "",
             f"Full scale is set by the reference, Rin and Rref with the DAC gate in series: FS = (REFP - REFN) Rin / "
             f"(Rref + Ron). The front-end null gives FS of {full_scale:.2f} mV or more at every corner (row full_scale).", "",
             "In the chopped mode, the product's, the OTA's first stage is chopped every 16 clocks (a chop period of 32 clocks, 62.5 kHz at 2 MHz), so its "
             "offset and 1/f noise average out over each chop period and the whole +/-150 mV range converts. What "
             "stays is the static residue outside the chopper (row chop_offset), the static part of the chopper's "
             "own switching (row chop_dynamic), and a bit-linked charge: at each chop edge the summing nodes "
             "recharge the swapped gates of the input pair with a charge that follows the bit at the edge, not the "
             "chop. That part is no offset; it widens the dead zones, and the INL rows judge it.", "",
             f"In the plain mode (chop_en_i low, CH held) the untrimmed input offset lies within +/-{offset:.2f} mV "
             "(rows offset and offset_extremes, mean +/- 3 sigma of 30 mismatch samples). An offset shifts the input "
             f"that the loop balances, so the linear range is +/-(FS - abs(Vos)), at least +/-{full_scale - offset:.2f} mV "
             "from these figures; an input beyond it on the side of the offset overloads the loop, and the controller "
             "raises ovr_o. Zero-current calibration removes the offset in either mode: with no current in the shunt, "
             "the product counts one window and subtracts that count, scaled to the window length, from every later one.", ""]

    text += ["## Chopped and plain modes", "",
             "The two modes side by side, from the same run. The model's figures are at each corner's block "
             "parameters.", ""]
    text += modes_table(args.run, [corner["name"] for corner in config["corner"]], values) + [""]
    text += [f"The noise is taken {NOISE_AT}, clear of the dead zones. Near zero input, where the "
             "bit pattern locks to the chop, the bit-linked charge makes the spread of windows larger.", ""]

    text += ["## Results", "",
             "Each row of the specification and the project's own rows, over the corners that the row holds. "
             "Source 'extracted' means the bench held the extracted layout (capacitance only) of the drawn "
             "cells it uses; 'schematic' means no drawn cell took part; 'model' rows come from the loop "
             "model at the corner's block parameters. Status is signoff's judgement in this run; 'open' rows are "
             "listed in signoff/pending.", ""]
    specs, opened = rows_table(config["spec"], values, status, key, pending, benches, args.run)
    text += specs + [""]
    ota_rows, _ = rows_table(ota_config["spec"], ota_values, ota_status, ota_key, {}, {b["name"] for b in ota_config["bench"]}, args.ota_run)
    text += [f"The drawn OTA alone ({ota_run_name}):", ""] + ota_rows + [""]
    checks = ota_report["checks"]
    for check in ("drc", "lvs", "pex"):
        if check not in checks:
            raise BadRun(f"{args.ota_run}/report.json: no {check} check")
    text += [f"- {check.upper()}: {checks[check]['status']}, " + "; ".join(item["text"] for item in checks[check]["items"])
             for check in ("drc", "lvs", "pex")] + [""]
    if opened:
        text += ["Open rows, as signoff/pending gives them:", ""] + opened + [""]

    text += ["## Curves", ""]
    for name, (bench, caption) in PLOTS.items():
        if name in drawn:
            text += [f"![{caption}]({name}.png)", "", f"{caption} (bench {bench}, {run_name}).", ""]
    text += ["![OTA layout](ota_layout.png)", "",
             "The drawn OTA with its common-mode feedback (doc/ota_layout.md).", ""]
    if missing:
        text += ["Curves not drawn:", ""] + [f"- {entry}" for entry in missing] + [""]

    text += ["## Run", ""]
    if report is None:
        text.append(f"The run of {args.config} was left by signoff sim, which records no verdict and no inputs; the tree stood at "
                    f"commit {commit}.")
    else:
        text.append(f"signoff run of {args.config} ended SIGNOFF {report['verdict']}, and that of {args.ota_config} "
                    f"SIGNOFF {ota_report['verdict']}.")
        if differ:
            text[-1] += (f" The run's inputs differ from commit {commit} in: {', '.join(differ)}.")
        else:
            text[-1] += f" Every committed input of the run is as in commit {commit}."
        faults = report["checks"].get("faults", {}).get("items", [])
        if faults:
            text += ["", "", "Planted faults in that run:", ""]
            text += [f"- {item['name']}: {item['status']}, {item['text']}" for item in faults]
    if items:
        text += ["", "", "Other open items in signoff/pending:", ""] + [f"- {name}: {reason}" for name, reason in items.items()]
    text.append("")

    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m datasheet")
    parser.add_argument("--run", default="build/signoff/khulomb")
    parser.add_argument("--ota-run", default="build/signoff/ota")
    parser.add_argument("--config", default="signoff/khulomb.toml")
    parser.add_argument("--ota-config", default="signoff/ota.toml")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--plots", default="doc")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        text = render(args)
    except (BadRun, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
