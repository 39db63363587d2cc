import datetime
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# ip/dac.spice: four transmission gates, every device 4u/0.13u in 2 fingers of 2u.
# Each side is one diffusion of 4 fingers in each row, nmos below and pmos above, the pmos strips straight
# over the nmos strips so that a strip joins its twin by one metal1 strap. The TN side is the TP side mirrored
# about the axis, with REFP and REFN exchanged, so TP and TN see the same strips, gates and wire.
FINGER = 2.0          # finger width (um)
LENGTH = 0.13
STRIPS = {-1: ["TP", "REFN", "TP", "REFP", "TP"], 1: ["TN", "REFN", "TN", "REFP", "TN"]}
# each finger's gate, left to right: a side's first two fingers tie its node to REFN, the last two to REFP;
# at Y = 1 TP takes REFN and TN takes REFP
GATES = {("nmos", -1): ["Y", "Y", "YB", "YB"], ("pmos", -1): ["YB", "YB", "Y", "Y"],
         ("nmos", 1): ["YB", "YB", "Y", "Y"], ("pmos", 1): ["Y", "Y", "YB", "YB"]}
PORTS = ["VDD", "VSS", "Y", "YB", "REFP", "REFN", "TP", "TN"]

# layers
GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, NWELL = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), \
    (30, 0), (31, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25)}

AXIS_GAP = 1.0        # between the two sides' diffusions
PITCH = 0.6           # metal2 tracks and metal3 columns
TRACK = 0.3           # metal2 and metal3 width
STRAP = 0.26          # metal1 over a via1
PAD = 0.32            # poly under a gate contact
Y_PMOS = 4.8          # the pmos row's foot; the nmos row stands on 0
# tracks between the rows, from the nmos up; the switched node's track (TP left, TN right) between the two
# references', so TP runs beside REFN as far as TN runs beside REFP
MIDDLE = {"REFP": 2.8, "T": 3.4, "REFN": 4.0}
ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "layout" / "pcells"


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def pcell(library, device, **params):
    """A kit pcell made by klayout (layout/pcell.py), one a process, cached under build/layout/pcells."""
    name = device + "_" + "_".join(f"{key}{value}".replace(".", "p") for key, value in params.items())
    path = CACHE / f"{name}.gds"
    if not path.is_file():
        CACHE.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
        arguments = ",".join(f"{key}={value}" for key, value in params.items())
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcell.py"), "-rd", f"device={device}",
                        "-rd", f"params={arguments}", "-rd", f"out={path}"], check=True, env=env)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if name not in cells:
        raise SystemExit(f"{path}: no cell {name}")
    if all(known.name != name for known in library.cells):
        library.add(cells[name])
    return next(known for known in library.cells if known.name == name)


def boxes(cell, layer):
    return sorted({tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
                   for p in cell.polygons if (p.layer, p.datatype) == layer})


def draw():
    library = gdstk.Library("khulomb", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("dac")
    library.add(top)
    fingers = len(STRIPS[-1]) - 1
    rows = {kind: pcell(library, kind, w=f"{FINGER * fingers:g}u", l=f"{LENGTH:g}u", ng=str(fingers))
            for kind in ("nmos", "pmos")}
    width = max(box[2] for box in boxes(rows["nmos"], (1, 0)))
    strips = [(box[0] + box[2]) / 2 for box in boxes(rows["nmos"], METAL1)]
    gates = [(box[0] + box[2]) / 2 for box in boxes(rows["nmos"], GATPOLY) if box[3] > FINGER]
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise SystemExit(f"{rows['nmos'].name}: {len(strips)} strips and {len(gates)} gates drawn")
    origin = {-1: -AXIS_GAP / 2 - width, 1: AXIS_GAP / 2}

    # gate tracks: under the nmos row and over the pmos row, Y nearest the devices
    gate_tracks = {"nmos": {"Y": -1.0, "YB": -1.0 - PITCH}, "pmos": {"Y": Y_PMOS + FINGER + 1.0,
                                                                     "YB": Y_PMOS + FINGER + 1.0 + PITCH}}
    # metal3 columns at both ends join the two rows' gate tracks, Y inside YB
    columns = {"Y": (origin[-1] - 1.0, origin[1] + width + 1.0),
               "YB": (origin[-1] - 1.0 - PITCH, origin[1] + width + 1.0 + PITCH)}
    left, right = columns["YB"][0] - 0.8, columns["YB"][1] + 0.8
    landings = {}

    for side in (-1, 1):
        x0 = origin[side]
        for kind, y0 in (("nmos", 0.0), ("pmos", Y_PMOS)):
            top.add(gdstk.Reference(rows[kind], (snap(x0), y0)))
            # gate contacts outside the pair of rows, every finger alike
            outward = -1 if kind == "nmos" else 1
            edge = y0 if kind == "nmos" else y0 + FINGER
            for x_gate, net in zip(gates, GATES[(kind, side)]):
                x = x0 + x_gate
                rect(top, GATPOLY, x - LENGTH / 2, edge + outward * 0.1, x + LENGTH / 2, edge + outward * 0.55)
                rect(top, GATPOLY, x - PAD / 2, edge + outward * 0.22, x + PAD / 2, edge + outward * 0.55)
                y_contact = edge + outward * 0.38
                square(top, CONT, x, y_contact, 0.16)
                y_track = gate_tracks[kind][net]
                rect(top, METAL1, x - STRAP / 2, y_contact - outward * 0.13, x + STRAP / 2, y_track + outward * 0.2)
                square(top, VIA1, x, y_track, 0.19)
                landings.setdefault((kind, net), []).append(x)
        # each strip strapped from the nmos row to its twin in the pmos row, with a via on its net's track
        for x_strip, net in zip(strips, STRIPS[side]):
            x = x0 + x_strip
            rect(top, METAL1, x - STRAP / 2, FINGER - 0.1, x + STRAP / 2, Y_PMOS + 0.1)
            track = "T" if net in ("TP", "TN") else net
            square(top, VIA1, x, MIDDLE[track], 0.19)
            landings.setdefault(("middle", net), []).append(x)

    # metal2 tracks; the switched nodes' tracks are mirror images of each other
    for (band, net), xs in landings.items():
        if band == "middle":
            y = MIDDLE["T" if net in ("TP", "TN") else net]
        else:
            y = gate_tracks[band][net]
            xs = xs + list(columns[net])
            for x in columns[net]:
                square(top, VIA2, x, y, 0.19)
        rect(top, METAL2, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
        if band in ("middle", "nmos"):
            label(top, METAL2, net, min(xs), y)
    for net, xs in columns.items():
        for x in xs:
            rect(top, METAL3, x - TRACK / 2, gate_tracks["nmos"][net] - 0.2, x + TRACK / 2,
                 gate_tracks["pmos"][net] + 0.2)

    # substrate ties under the block, well ties over it; the nmos bodies are VSS, the pmos bodies VDD
    y_ptap = gate_tracks["nmos"]["YB"] - 1.4
    y_ntap = gate_tracks["pmos"]["YB"] + 0.4
    ptap = pcell(library, "ptap1", w=f"{snap(right - left):g}u", l="1u")
    ntap = pcell(library, "ntap1", w=f"{snap(right - left):g}u", l="1u")
    top.add(gdstk.Reference(ptap, (snap(left), snap(y_ptap))))
    top.add(gdstk.Reference(ntap, (snap(left), snap(y_ntap))))
    # each supply's label on a piece of metal1 drawn in the top cell, over the tie's own
    for net, y in (("VSS", y_ptap + 0.5), ("VDD", y_ntap + 0.5)):
        rect(top, METAL1, -0.5, y - 0.3, 0.5, y + 0.3)
        label(top, METAL1, net, 0.0, y)
    rect(top, NWELL, left - 0.3, Y_PMOS - 0.31, right + 0.3, y_ntap + 1.24)

    drawn = {net for (_, net) in landings} | {"VDD", "VSS"}
    missing = [port for port in PORTS if port not in drawn]
    if missing:
        raise SystemExit(f"ports not drawn: {' '.join(missing)}")
    return library


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "dac.gds")
    library = draw()
    out.parent.mkdir(parents=True, exist_ok=True)
    # a fixed date, so a rebuild writes the same bytes
    library.write_gds(str(out), timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
