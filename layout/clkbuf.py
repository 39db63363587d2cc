import datetime
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# ip/clkbuf.spice, one column a stage: nmos below, pmos above with its strips straight over the nmos's.
# The ckb path (two inverters) runs left of the receiver and the ck path (the held-on gate, then one
# inverter) right of it, each column the mirror of its twin: the same sizes, the same strips and the same
# wire to the next stage, so ck and ckb see alike loads.
# column: (nmos, pmos, nmos w, pmos w, left strip, right strip, gate); a strip named SUPPLY is the nmos's VSS
# and the pmos's VDD; gate "in:NET" is an inverter's joined gate, fed from NET
SUPPLY = "supply"
COLUMNS = [
    ("xbn2", "xbp2", 1.0, 2.0, "CKB", SUPPLY, "in:ckbmid"),
    ("xbn1", "xbp1", 0.5, 1.0, "ckbmid", SUPPLY, "in:clkn"),
    ("xrecn", "xrecp", 0.5, 1.0, SUPPLY, "clkn", "in:CLK"),
    ("xpassn", "xpassp", 0.5, 1.0, "clkn", "ckmid", "held"),
    ("xan2", "xap2", 1.0, 2.0, SUPPLY, "CK", "in:ckmid"),
]
LENGTH = 0.13
PORTS = ["VDD", "VSS", "CLK", "CK", "CKB"]

# layers
GATPOLY, CONT, METAL1, VIA1, METAL2, NWELL = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (31, 0)
TEXT = {METAL1: (8, 25)}

COLUMN_GAP = 0.8      # between diffusions
STRAP = 0.16          # metal1 joining a strip to its twin or its rail, the strip's own width
WIRE = 0.26           # metal1 between stages, and contact pads
Y_PMOS = 1.4          # the pmos row's foot; the nmos row hangs from 0
Y_WIRE = 0.7          # the stages' wires and the inverters' gate contacts, between the rows
# the receiver's gate and the held gates are contacted outside the rows, 0.38 past the widest device
N_DEEPEST = max(column[2] for column in COLUMNS)
P_HIGHEST = max(column[3] for column in COLUMNS)
Y_LOW_CONTACT = -N_DEEPEST - 0.38
Y_HIGH_CONTACT = Y_PMOS + P_HIGHEST + 0.38
Y_PTAP = Y_LOW_CONTACT - 1.5
Y_NTAP = Y_HIGH_CONTACT + 0.5
ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "layout" / "pcells"


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[METAL1][0], texttype=TEXT[METAL1][1]))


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


def gate_contact(top, x_gate, x_contact, y):
    """a poly pad from the gate to a contact at (x_contact, y), with its metal1 pad."""
    rect(top, GATPOLY, min(x_gate - LENGTH / 2, x_contact - 0.15), y - 0.15,
         max(x_gate + LENGTH / 2, x_contact + 0.15), y + 0.15)
    square(top, CONT, x_contact, y, 0.16)
    square(top, METAL1, x_contact, y, WIRE)


def draw():
    library = gdstk.Library("khulomb", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("clkbuf")
    library.add(top)
    devices = {}
    for column in COLUMNS:
        for kind, w in (("nmos", column[2]), ("pmos", column[3])):
            devices[(kind, w)] = pcell(library, kind, w=f"{w:g}u", l=f"{LENGTH:g}u", ng="1")
    sample = devices[("nmos", COLUMNS[0][2])]
    width = max(box[2] for box in boxes(sample, (1, 0)))
    strips = [(box[0] + box[2]) / 2 for box in boxes(sample, METAL1)]
    (x_gate,) = {(box[0] + box[2]) / 2 for box in boxes(sample, GATPOLY)}
    if len(strips) != 2:
        raise SystemExit(f"{sample.name}: {len(strips)} strips drawn")
    pitch = width + COLUMN_GAP
    x_first = -(len(COLUMNS) * pitch - COLUMN_GAP) / 2
    left, right = x_first - 1.0, -x_first + 1.0

    points = {}           # net -> x of each drain strap and gate contact on it, between the rows
    for index, (_, _, wn, wp, *nets, gate) in enumerate(COLUMNS):
        x0 = x_first + index * pitch
        top.add(gdstk.Reference(devices[("nmos", wn)], (snap(x0), snap(-wn))))
        top.add(gdstk.Reference(devices[("pmos", wp)], (snap(x0), Y_PMOS)))
        for x_strip, net in zip(strips, nets):
            x = x0 + x_strip
            if net == SUPPLY:
                # sources out to their rails
                rect(top, METAL1, x - STRAP / 2, -wn + 0.1, x + STRAP / 2, Y_PTAP + 0.5)
                rect(top, METAL1, x - STRAP / 2, Y_PMOS + wp - 0.1, x + STRAP / 2, Y_NTAP + 0.5)
            else:
                # a drain joined to its twin across the rows
                rect(top, METAL1, x - STRAP / 2, -0.1, x + STRAP / 2, Y_PMOS + 0.1)
                points.setdefault(net, []).append(x)
        xg = x0 + x_gate
        if gate == "held":
            # nmos gate on VDD and pmos gate on VSS, each by a metal2 column to the far rail
            for y, y_contact, x_column, y_rail in ((-wn, Y_LOW_CONTACT, xg - 0.3, Y_NTAP + 0.5),
                                                   (Y_PMOS + wp, Y_HIGH_CONTACT, xg + 0.3, Y_PTAP + 0.5)):
                rect(top, GATPOLY, xg - LENGTH / 2, y, xg + LENGTH / 2, y_contact)
                gate_contact(top, xg, xg, y_contact)
                rect(top, METAL1, xg, y_contact - WIRE / 2, x_column, y_contact + WIRE / 2)
                square(top, METAL1, x_column, y_contact, 0.3)
                for y_via in (y_contact, y_rail):
                    square(top, VIA1, x_column, y_via, 0.19)
                rect(top, METAL2, x_column - 0.15, min(y_contact, y_rail) - 0.2, x_column + 0.15,
                     max(y_contact, y_rail) + 0.2)
            continue
        # an inverter: one poly from the nmos gate to the pmos gate
        rect(top, GATPOLY, xg - LENGTH / 2, 0.0, xg + LENGTH / 2, Y_PMOS)
        source = x0 + strips[nets.index(SUPPLY)]
        feed = gate.split(":")[1]
        if feed == "CLK":
            # the receiver: contacted under its nmos, beside the source's way to the rail
            drain = x0 + strips[1 - nets.index(SUPPLY)]
            rect(top, GATPOLY, xg - LENGTH / 2, -wn, xg + LENGTH / 2, Y_LOW_CONTACT)
            gate_contact(top, xg, drain, Y_LOW_CONTACT)
            # the port's pad, long enough for the metal1 area rule
            rect(top, METAL1, drain - WIRE / 2, Y_LOW_CONTACT - 0.2, drain + WIRE / 2, Y_LOW_CONTACT + 0.2)
            label(top, "CLK", drain, Y_LOW_CONTACT)
        else:
            # contacted between the rows over its source, where the last stage's wire arrives
            gate_contact(top, xg, source, Y_WIRE)
            points.setdefault(feed, []).append(source)

    # each stage's wire to the next, metal1 at one height between the rows
    for net, xs in points.items():
        if len(xs) > 1:
            rect(top, METAL1, min(xs) - STRAP / 2, Y_WIRE - WIRE / 2, max(xs) + STRAP / 2, Y_WIRE + WIRE / 2)
    for port in ("CK", "CKB"):
        label(top, port, points[port][0], Y_WIRE)

    # rails: substrate ties under the block, well ties over it
    ptap = pcell(library, "ptap1", w=f"{snap(right - left):g}u", l="1u")
    ntap = pcell(library, "ntap1", w=f"{snap(right - left):g}u", l="1u")
    top.add(gdstk.Reference(ptap, (snap(left), snap(Y_PTAP))))
    top.add(gdstk.Reference(ntap, (snap(left), snap(Y_NTAP))))
    # each supply's label on a piece of metal1 drawn in the top cell, over the tie's own
    for net, y in (("VSS", Y_PTAP + 0.5), ("VDD", Y_NTAP + 0.5)):
        rect(top, METAL1, -0.5, y - 0.3, 0.5, y + 0.3)
        label(top, net, 0.0, y)
    rect(top, NWELL, left - 0.3, Y_PMOS - 0.31, right + 0.3, Y_NTAP + 1.24)

    drawn = set(points) | {"VDD", "VSS", "CLK"}
    missing = [port for port in PORTS if port not in drawn]
    if missing:
        raise SystemExit(f"ports not drawn: {' '.join(missing)}")
    return library


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "clkbuf.gds")
    library = draw()
    out.parent.mkdir(parents=True, exist_ok=True)
    # a fixed date, so a rebuild writes the same bytes
    library.write_gds(str(out), timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
