import datetime
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# device sizes of ip/comparator.spice: kind, w, l (um), one finger each; then the nets of the left strip,
# the gate and the right strip as drawn. Devices right of the axis are the left ones' mirror images, their
# strips swapped, so every p-side net has its n-side twin at the mirrored place
DEVICES = {
    "xtail": ("nmos", 2, 0.13, "tail", "CK", "VSS"),
    "xinp": ("nmos", 2, 0.5, "fallp", "INP", "tail"),
    "xinn": ("nmos", 2, 0.5, "tail", "INN", "falln"),
    "xregnp": ("nmos", 1, 0.13, "outp", "outn", "fallp"),
    "xregnn": ("nmos", 1, 0.13, "falln", "outp", "outn"),
    "xregpp": ("pmos", 1, 0.13, "VDD", "outn", "outp"),
    "xregpn": ("pmos", 1, 0.13, "outn", "outp", "VDD"),
    "xrstop": ("pmos", 0.5, 0.13, "outp", "CK", "VDD"),
    "xrston": ("pmos", 0.5, 0.13, "VDD", "CK", "outn"),
    "xrstfp": ("pmos", 0.5, 0.13, "fallp", "CK", "VDD"),
    "xrstfn": ("pmos", 0.5, 0.13, "VDD", "CK", "falln"),
    "xbufpn1": ("nmos", 0.3, 0.13, "outpb", "outp", "VSS"),
    "xbufpp1": ("pmos", 0.6, 0.13, "outpb", "outp", "VDD"),
    "xbufpn2": ("nmos", 0.5, 0.13, "VSS", "outpb", "setp"),
    "xbufpp2": ("pmos", 1, 0.13, "VDD", "outpb", "setp"),
    "xbufnn1": ("nmos", 0.3, 0.13, "VSS", "outn", "outnb"),
    "xbufnp1": ("pmos", 0.6, 0.13, "VDD", "outn", "outnb"),
    "xbufnn2": ("nmos", 0.5, 0.13, "setn", "outnb", "VSS"),
    "xbufnp2": ("pmos", 1, 0.13, "setn", "outnb", "VDD"),
    "xsetp1": ("pmos", 0.5, 0.13, "VDD", "setp", "Q"),
    "xsetp2": ("pmos", 0.5, 0.13, "Q", "QB", "VDD"),
    "xsetn1": ("nmos", 0.5, 0.13, "setmid", "setp", "Q"),
    "xsetn2": ("nmos", 0.5, 0.13, "setmid", "QB", "VSS"),
    "xrstp1": ("pmos", 0.5, 0.13, "QB", "setn", "VDD"),
    "xrstp2": ("pmos", 0.5, 0.13, "VDD", "Q", "QB"),
    "xrstn1": ("nmos", 0.5, 0.13, "QB", "setn", "rstmid"),
    "xrstn2": ("nmos", 0.5, 0.13, "VSS", "Q", "rstmid"),
}
# power-up preset on qb (cap_cmim w = l)
PRESET = 2.0

# rows from the top: the latch and its buffers in the outer rows, the regenerative core in the inner two, so
# outp and outn run short between the pmos and nmos halves. Each row is mirrored about the axis; the core's
# nmos row has the tail on it, the input pair beside it and the regenerative pair outside. Then the tracks
# over the row (strips) and under it (gates), from the row outwards; nets in one entry share a height, one
# left of the axis and its twin right of it.
# The cross-coupled gates need two tracks across the axis, one farther from the row than the other. A first
# cut had outn's nearer in both core rows, and there the far gate's contact ran under the near track: outp
# carried 0.22 fF more than outn and the extracted comparator read +1.5 mV as low (about 5 mV a fF at tt).
# Now each gate's contact stands outside the other net's crossing (the pmos pair sits outside the resets),
# the two crossings lie between ck and a second track of ck ("CK*", no landings), and outp's is the nearer
# in the pmos row, outn's in the nmos row: outp and outn then differ by 0.002 fF, and by 0.001 fF to ck
ROWS = [
    ("pmos", ["xbufpp1", "xbufpp2", "xsetp1", "xsetp2", "xrstp2", "xrstp1", "xbufnp2", "xbufnp1"],
     ["Q QB", "setp setn", "outpb outnb", "VDD"], ["QB", "Q", "setp setn", "outpb outnb", "outp outn"]),
    ("pmos", ["xrstfp", "xregpp", "xrstop", "xrston", "xregpn", "xrstfn"],
     ["outp outn", "fallp falln", "VDD"], ["CK", "outp", "outn", "CK*"]),
    ("nmos", ["xregnp", "xinp", "xtail", "xinn", "xregnn"],
     ["outp outn", "fallp falln", "tail", "VSS"], ["INP INN", "CK", "outn", "outp", "CK*"]),
    ("nmos", ["xbufpn1", "xbufpn2", "xsetn1", "xsetn2", "xrstn2", "xrstn1", "xbufnn2", "xbufnn1"],
     ["setmid rstmid", "Q QB", "setp setn", "outpb outnb", "VSS"], ["QB", "Q", "setp setn", "outpb outnb", "outp outn"]),
]

# vertical metal3 for the nets on more than one band, mirrored about the axis (x in um). Q and QB stand
# outside the rows, beside the supplies: a first cut had them at +-1.8, beside outp and outn over the whole
# height, and their 4.4 fF onto outp and outn kicked the latch's state back into the next decision (a -1 mV
# input read as +1 mV at tt); qb goes on down to its preset cap under the block
COLUMNS = {"outp": [-0.75], "outn": [0.75], "CK": [0.0], "fallp": [-2.4], "falln": [2.4],
           "outpb": [-4.8], "outnb": [4.8], "setp": [-2.4 - 0.6], "setn": [2.4 + 0.6]}
OUTER_COLUMNS = {"Q": (-1, 1), "QB": (1, 1), "VDD": (0, 2), "VSS": (0, 3)}  # side (0 both), steps outside the rows
PORTS = ["VDD", "VSS", "CK", "INP", "INN", "Q", "QB"]

# layers
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, NWELL = (125, 0), (126, 0), (31, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

PITCH = 0.6           # track and column pitch
TRACK = 0.3           # metal2 and metal3 width
STUB = 0.26           # metal1 stubs over a via1
GAP = 0.36            # between two devices' active: their pSD just meets
TAP_GAP = 1.2
PAD = 0.32            # poly under a gate contact
TOP_PLATE = 1.7       # topmetal1 strip from a cap's top plate, over the 1.64 um minimum
ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "layout" / "pcells"


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def um(value):
    return f"{value:g}u"


def pcell(library, device, **params):
    """A kit pcell made by klayout, one a process, cached under build/layout/pcells."""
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


def shapes(cell, layer):
    boxes = {tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
             for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(boxes)


def via_stack(cell, x, y, lowest, highest):
    """vias from metal lowest to metal highest (1 to 5), each metal a 0.4 um pad."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for level in range(lowest, highest + 1):
        square(cell, metals[level - 1], x, y, 0.4)
    for level in range(lowest, highest):
        square(cell, vias[level - 1], x, y, 0.19)


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library("khulomb", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell(name)
        self.library.add(self.top)
        self.points = {}          # band -> net -> x of each landing on its track
        self.tracks = {}          # (band, net) -> y
        self.shields = []         # (band, net, y): a second track of net across the whole band, no landings

    def place(self, cell, x, y, mirrored_width=None):
        """a cell at (x, y), or its mirror image about the middle of its active, mirrored_width wide."""
        if mirrored_width:
            width = mirrored_width
            self.top.add(gdstk.Reference(cell, (snap(x + width), snap(y)), rotation=math.pi, x_reflection=True))
        else:
            self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def track(self, band, net, y):
        if net.endswith("*"):
            self.shields.append((band, net[:-1], y))
        else:
            self.tracks[(band, net)] = y

    def land(self, band, net, x):
        self.points.setdefault(band, {}).setdefault(net, []).append(x)

    def stub(self, x, y_device, band, net):
        """metal1 from a device terminal to its net's track, with a via1 on the track."""
        y = self.tracks[(band, net)]
        rect(self.top, METAL1, x - STUB / 2, min(y_device, y - 0.2), x + STUB / 2, max(y_device, y + 0.2))
        square(self.top, VIA1, x, y, 0.19)
        self.land(band, net, x)

    def tap_strip(self, kind, x0, x1, y, band):
        """A horizontal tap across the block, its supply's track over it."""
        supply = "VDD" if kind == "pmos" else "VSS"
        tap = pcell(self.library, "ntap1" if kind == "pmos" else "ptap1", w=um(snap(x1 - x0)), l=um(1))
        self.place(tap, x0, y)
        self.tracks[(band, supply)] = y + 0.5
        x = x0 + 0.5
        while x < x1 - 0.4:
            square(self.top, VIA1, x, y + 0.5, 0.19)
            self.land(band, supply, x)
            x += 2.0


def place_row(drawing, kind, names):
    """The row's devices side by side, centred on the axis: [(x, cell, device name, width)]."""
    cells = [pcell(drawing.library, kind, w=um(DEVICES[name][1]), l=um(DEVICES[name][2]), ng="1")
             for name in names]
    widths = [max(box[2] for box in shapes(cell, ACTIV)) for cell in cells]
    x = -(sum(widths) + GAP * (len(names) - 1)) / 2
    placed = []
    for name, cell, width in zip(names, cells, widths):
        if DEVICES[name][0] != kind:
            raise SystemExit(f"{name} is no {kind}")
        placed.append((x, cell, name, width))
        x += width + GAP
    return placed


def draw():
    drawn = [name for _, names, _, _ in ROWS for name in names]
    if sorted(drawn) != sorted(DEVICES):
        raise SystemExit(f"rows hold {sorted(drawn)}, the table {sorted(DEVICES)}")
    drawing = Drawing("comparator")
    top = drawing.top
    rows = [place_row(drawing, kind, names) for kind, names, _, _ in ROWS]
    half = max(-row[0][0] for row in rows) + TAP_GAP
    left, right = -half, half

    drawing.tap_strip("pmos", left, right, 0.8, "ntap_top")
    y = 0.0
    nwell_bottom = None
    for index, ((kind, _, sd_order, gate_order), placed) in enumerate(zip(ROWS, rows)):
        height = max(DEVICES[name][1] for _, _, name, _ in placed)
        for k, entry in enumerate(reversed(sd_order)):
            for net in entry.split():
                drawing.track(f"s{index}", net, y - k * PITCH)
        y0 = y - len(sd_order) * PITCH - 0.6 - height
        for k, entry in enumerate(gate_order):
            for net in entry.split():
                drawing.track(f"g{index}", net, y0 - 1.0 - k * PITCH)
        y = y0 - 1.0 - len(gate_order) * PITCH - 0.8

        for x, cell, name, width in placed:
            # right of the axis each device is the mirror image of its twin, so the kit's cell, which is not
            # symmetric in itself, is too
            mirrored = x + width / 2 > 0.01
            drawing.place(cell, x, y0, width if mirrored else None)
            _, w, _, left_net, gate, right_net = DEVICES[name]
            strips = shapes(cell, METAL1)
            gates = [box for box in shapes(cell, GATPOLY) if box[1] < 0 and box[3] > w]
            if len(strips) != 2 or len(gates) != 1:
                raise SystemExit(f"{cell.name}: {len(strips)} strips, {len(gates)} gates drawn")
            if mirrored:
                strips = [(width - box[2], box[1], width - box[0], box[3]) for box in reversed(strips)]
                gates = [(width - box[2], box[1], width - box[0], box[3]) for box in gates]
            for box, net in zip(strips, (left_net, right_net)):
                drawing.stub(x + (box[0] + box[2]) / 2, y0 + box[3] - 0.1, f"s{index}", net)
            # gate contact under the active
            box = gates[0]
            centre_x = x + (box[0] + box[2]) / 2
            rect(top, GATPOLY, x + box[0], y0 - 0.55, x + box[2], y0 - 0.1)
            if box[2] - box[0] < PAD:
                rect(top, GATPOLY, centre_x - PAD / 2, y0 - 0.55, centre_x + PAD / 2, y0 - 0.22)
            square(top, CONT, centre_x, y0 - 0.38, 0.16)
            rect(top, METAL1, centre_x - 0.13, y0 - 0.51, centre_x + 0.13, y0 - 0.25)
            drawing.stub(centre_x, y0 - 0.3, f"g{index}", gate)

        if kind == "pmos" and ROWS[index + 1][0] != "pmos":
            drawing.tap_strip("pmos", left, right, y - 1.0, "ntap_bottom")
            nwell_bottom = y - 1.6
            drawing.tap_strip("nmos", left, right, y - 4.0, "ptap_top")
            y -= 5.0
    drawing.tap_strip("nmos", left, right, y - 1.0, "ptap_bottom")
    rect(top, NWELL, left - 0.6, nwell_bottom, right + 0.6, 2.4)

    columns = {net: list(xs) for net, xs in COLUMNS.items()}
    for net, (side, step) in OUTER_COLUMNS.items():
        columns[net] = [sign * (half + step * PITCH) for sign in ((side,) if side else (-1, 1))]

    # the preset cap under the block, under qb's column: its top plate up to qb's column on topmetal1, its
    # bottom plate (metal5) up to the lowest vss track at its left edge
    x_plate = columns["QB"][0]
    y_vss = drawing.tracks[("ptap_bottom", "VSS")]
    y_landing = y_vss - 1.6
    y_cap = y_landing - 1.6 - PRESET
    cap = pcell(drawing.library, "cmim", w=um(PRESET), l=um(PRESET))
    drawing.place(cap, x_plate - PRESET / 2, y_cap)
    rect(top, TOPMETAL1, x_plate - TOP_PLATE / 2, y_cap + 0.3, x_plate + TOP_PLATE / 2, y_landing + 0.85)
    square(top, TOPVIA1, x_plate, y_landing, 0.42)
    square(top, METAL5, x_plate, y_landing, 0.8)
    via_stack(top, x_plate, y_landing, 3, 4)
    square(top, VIA4, x_plate, y_landing, 0.19)
    drawing.tracks[("plate", "QB")] = y_landing
    drawing.land("plate", "QB", x_plate)
    x_bottom = x_plate - PRESET / 2 - 0.3
    rect(top, METAL5, x_bottom - 0.3, y_cap, x_bottom + 0.3, y_vss + 0.2)
    via_stack(top, x_bottom, y_vss, 2, 5)
    drawing.land("ptap_bottom", "VSS", x_bottom)

    wire(drawing, columns)
    return drawing


def wire(drawing, columns):
    """metal2 along each track, metal3 down each column, via2 where they meet; a label on every net."""
    top = drawing.top
    spans = {}
    # a band's width: from its first landing to its last
    extent = {band: (min(min(xs) for xs in nets.values()) - 0.3, max(max(xs) for xs in nets.values()) + 0.3)
              for band, nets in drawing.points.items()}
    shielded = {(band, net) for band, net, _ in drawing.shields}
    for band, net, ty in drawing.shields:
        rect(top, METAL2, extent[band][0], ty - TRACK / 2, extent[band][1], ty + TRACK / 2)
        for cx in columns[net]:
            square(top, VIA2, cx, ty, 0.19)
    for net in sorted({net for band in drawing.points.values() for net in band}):
        bands = [band for band, nets in drawing.points.items() if net in nets]
        if len(bands) > 1 and net not in columns:
            raise SystemExit(f"{net}: on {len(bands)} bands but no column")
        xs_columns = columns.get(net, []) if len(bands) > 1 else []
        for band in bands:
            xs = drawing.points[band][net] + xs_columns
            ty = drawing.tracks[(band, net)]
            if band != "plate":
                # at least 0.6 um long, for the metal2 area rule
                span = extent[band] if (band, net) in shielded else (min(xs) - 0.3, max(xs) + 0.3)
                for other, (o0, o1) in spans.get((band, ty), {}).items():
                    if span[0] < o1 + 0.21 and o0 < span[1] + 0.21:
                        raise SystemExit(f"{net} and {other} share a track on {band} and meet")
                spans.setdefault((band, ty), {})[net] = span
                rect(top, METAL2, span[0], ty - TRACK / 2, span[1], ty + TRACK / 2)
                for cx in xs_columns:
                    square(top, VIA2, cx, ty, 0.19)
        ys = [drawing.tracks[(band, net)] for band in bands] + [y for _, name, y in drawing.shields if name == net]
        for cx in xs_columns:
            rect(top, METAL3, cx - TRACK / 2, min(ys) - 0.2, cx + TRACK / 2, max(ys) + 0.2)
        band = next((band for band in bands if band[0] in "sg"), bands[0])
        top.add(gdstk.Label(net, (snap(min(drawing.points[band][net])), snap(drawing.tracks[(band, net)])),
                            layer=TEXT[METAL2][0], texttype=TEXT[METAL2][1]))
    missing = [port for port in PORTS if all(port not in nets for nets in drawing.points.values())]
    if missing:
        raise SystemExit(f"ports not drawn: {' '.join(missing)}")


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "comparator.gds")
    drawing = draw()
    out.parent.mkdir(parents=True, exist_ok=True)
    # a fixed date, so a rebuild writes the same bytes
    drawing.library.write_gds(str(out), timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
