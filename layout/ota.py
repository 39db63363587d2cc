import datetime
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# device sizes of ip/ota.spice: kind, w, l, fingers, drain, gate, source (um)
DEVICES = {
    "xdiode": ("pmos", 5, 1, 1, "IB", "IB", "VDD"),
    "xtail": ("pmos", 74, 4, 10, "tail", "IB", "VDD"),
    "xmirn": ("pmos", 5, 1, 1, "nbias", "IB", "VDD"),
    "xmirc": ("pmos", 5, 1, 1, "ncas", "IB", "VDD"),
    "xmirr": ("pmos", 5, 1, 1, "vref", "IB", "VDD"),
    "xnbias": ("nmos", 5, 4, 1, "nbias", "nbias", "VSS"),
    "xncas": ("nmos", 0.33, 1, 1, "ncas", "ncas", "VSS"),
    "xvref": ("nmos", 0.33, 1, 1, "vref", "vref", "VSS"),
    "xpcassink": ("nmos", 5, 4, 1, "pcas", "nbias", "VSS"),
    "xpcas": ("pmos", 2.5, 2, 1, "pcas", "pcas", "VDD"),
    "xinpass1": ("nmos", 0.5, 0.13, 1, "gatep", "CH", "INP"),
    "xinpass2": ("nmos", 0.5, 0.13, 1, "gaten", "CH", "INN"),
    "xincross1": ("nmos", 0.5, 0.13, 1, "gaten", "CHB", "INP"),
    "xincross2": ("nmos", 0.5, 0.13, 1, "gatep", "CHB", "INN"),
    "xinp": ("pmos", 16, 0.5, 4, "foldp", "gatep", "tail"),
    "xinn": ("pmos", 16, 0.5, 4, "foldn", "gaten", "tail"),
    "xsinkp": ("nmos", 15, 4, 3, "foldp", "nbias", "VSS"),
    "xsinkn": ("nmos", 15, 4, 3, "foldn", "nbias", "VSS"),
    "xcasnp": ("nmos", 8, 1, 2, "firstp", "ncas", "foldp"),
    "xcasnn": ("nmos", 8, 1, 2, "firstn", "ncas", "foldn"),
    "xcaspp": ("pmos", 20, 0.5, 4, "firstp", "pcas", "topp"),
    "xcaspn": ("pmos", 20, 0.5, 4, "firstn", "pcas", "topn"),
    "xtopp": ("pmos", 30, 1, 4, "topp", "CMI", "VDD"),
    "xtopn": ("pmos", 30, 1, 4, "topn", "CMI", "VDD"),
    "xoutpassnp": ("nmos", 4, 0.13, 1, "stagep", "CH", "firstp"),
    "xoutpasspp": ("pmos", 8, 0.13, 1, "stagep", "CHB", "firstp"),
    "xoutpassnn": ("nmos", 4, 0.13, 1, "stagen", "CH", "firstn"),
    "xoutpasspn": ("pmos", 8, 0.13, 1, "stagen", "CHB", "firstn"),
    "xoutcrossnp": ("nmos", 4, 0.13, 1, "stagen", "CHB", "firstp"),
    "xoutcrosspp": ("pmos", 8, 0.13, 1, "stagen", "CH", "firstp"),
    "xoutcrossnn": ("nmos", 4, 0.13, 1, "stagep", "CHB", "firstn"),
    "xoutcrosspn": ("pmos", 8, 0.13, 1, "stagep", "CH", "firstn"),
    "xcsp": ("nmos", 2, 1, 1, "OUTP", "stagep", "VSS"),
    "xcsn": ("nmos", 2, 1, 1, "OUTN", "stagen", "VSS"),
    "xsrcp": ("pmos", 25, 1, 5, "OUTP", "IB", "VDD"),
    "xsrcn": ("pmos", 25, 1, 5, "OUTN", "IB", "VDD"),
    "xcmtaila": ("nmos", 5, 4, 1, "cmtaila", "nbias", "VSS"),
    "xcmtailb": ("nmos", 5, 4, 1, "cmtailb", "nbias", "VSS"),
    "xcmsensep": ("nmos", 4, 1, 1, "CMO", "OUTP", "cmtaila"),
    "xcmrefa": ("nmos", 4, 1, 1, "cmref", "vref", "cmtaila"),
    "xcmsensen": ("nmos", 4, 1, 1, "CMO", "OUTN", "cmtailb"),
    "xcmrefb": ("nmos", 4, 1, 1, "cmref", "vref", "cmtailb"),
    "xcmdiode": ("pmos", 30, 1, 4, "CMO", "CMO", "VDD"),
    "xcmload": ("pmos", 30, 1, 4, "cmref", "cmref", "VDD"),
}
# miller caps (cap_cmim) and zero resistors (rppd, b = 0)
CAP = 25.8
RESISTOR = (1, 46)

# dummy fingers: gate, drain and source on one net, so lvs drops them
DUMMY = "dummy"

# rows from top to bottom: groups of shared diffusion as (first strip's net, fingers), left of the axis,
# on it, and right of it; then the order of the tracks over the row (strips) and under it (gates)
ROWS = [
    ("pmos", [("pcas", ["xpcas"])],
     ("topp", ["xtopp", "xtopn", "xtopn", "xtopp"] * 2),
     [("CMO", ["xcmdiode", "xcmload", "xcmload", "xcmdiode"] * 2)],
     ["VDD", "topp", "topn", "pcas", "CMO", "cmref"], ["CMI", "pcas", "CMO", "cmref"]),
    ("pmos", [("firstp", ["xcaspp"] * 4)], None, [("firstn", ["xcaspn"] * 4)],
     ["VDD", "topp", "firstp", "firstn", "topn"], ["pcas"]),
    ("pmos", [("nbias", ["xmirn", "xdiode"]), ("OUTP", ["xsrcp"] * 5)], None,
     [("ncas", ["xmirc", "xmirr"]), ("VDD", ["xsrcn"] * 5)],
     ["VDD", "OUTP", "nbias", "IB", "ncas", "vref", "OUTN"], ["IB"]),
    ("pmos", [], ("tail", [DUMMY, "xinp", "xinp", "xinn", "xinn", "xinn", "xinn", "xinp", "xinp", DUMMY]), [],
     ["VDD", "tail", "foldp", "foldn"], ["gatep", "tail", "gaten"]),
    ("pmos", [("stagep", ["xoutpasspp", "xoutcrosspp"])], ("VDD", ["xtail"] * 10),
     [("stagep", ["xoutcrosspn", "xoutpasspn"])],
     ["stagep", "VDD", "firstp", "firstn", "tail", "stagen"], ["IB", "CH", "CHB"]),
    ("nmos", [("stagep", ["xoutpassnp", "xoutcrossnp"]), ("foldp", ["xcasnp"] * 2), ("OUTP", ["xcsp"]),
      ("ncas", ["xncas", "xvref"])],
     ("CMO", ["xcmsensep", "xcmrefa", "xcmrefb", "xcmsensen"]),
     [("stagep", ["xoutcrossnn", "xoutpassnn"]), ("foldn", ["xcasnn"] * 2), ("VSS", ["xcsn"])],
     ["VSS", "OUTP", "firstp", "foldp", "stagep", "ncas", "vref", "CMO", "cmtaila", "cmref", "cmtailb",
      "stagen", "foldn", "firstn", "OUTN"],
     ["ncas", "vref", "CH", "stagep", "OUTP", "OUTN", "stagen", "CHB"]),
    ("nmos", [("INP", ["xinpass1", "xincross2"]), ("cmtaila", ["xcmtaila", "xnbias"])],
     ("foldp", ["xsinkp", "xsinkn", "xsinkn", "xsinkp", "xsinkp", "xsinkn"]),
     [("INP", ["xincross1", "xinpass2"]), ("pcas", ["xpcassink", "xcmtailb"])],
     ["VSS", "cmtaila", "INP", "gatep", "nbias", "foldp", "foldn", "pcas", "gaten", "INN", "cmtailb"],
     ["nbias", "CH", "CHB"]),
]

# vertical metal3 between rows, from the axis outwards; p-side nets left, n-side nets mirrored right
# CH and CHB stand at the sides, outside every track: a column inside crosses the tracks of its own side's
# chopped nodes only (CH the gatep and foldp tracks, CHB the gaten and foldn ones), and each chop edge then
# lands a charge on the chopped nodes whose sign follows the chop, so it does not average; there the pair's
# gates took 0.08 fF more from CH than from CHB, against the other gate. From the sides every CH and CHB
# track crosses both sides' columns alike, which took 6 to 7.5 uV off chop_dynamic (extracted, 3 samples)
COLUMNS_LEFT = ["CH", "VDD", "VSS", "nbias", "IB", "cmtaila", "vref", "CMI"]
COLUMNS_RIGHT = ["CHB", "VDD2", "VSS2", "ncas", "pcas", "cmtailb", "cmref"]
# the signal path's columns stand inside the block, close to their devices, because their wire
# capacitance costs phase margin; the tail between pair and tail rows, the stage nodes over their caps;
# the cascodes' drains stand away from the pair's gates, since capacitance between them is multiplied
# by the first stage's gain
COLUMNS_INNER = {"tail": 0.0, "gatep": -1.0, "gaten": 1.0, "topp": -3.0, "topn": 3.0, "CMO": 2.0,
                 "firstp": -4.6, "firstn": 4.6, "stagep": -5.6, "stagen": 5.6, "foldp": -6.8, "foldn": 6.8,
                 "OUTP": -8.0, "OUTN": 8.0}
PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IB", "CMO", "CMI", "CH", "CHB"]

# layers
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, NWELL = (125, 0), (126, 0), (31, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

PITCH = 0.6           # track and column pitch
TRACK = 0.3           # metal2 and metal3 width
STUB = 0.26           # metal1 stubs over a via1
GROUP_GAP = 1.2
CAP_GAP = 8.0
TAP_GAP = 1.2
PAD = 0.32            # poly under a gate contact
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
    cell = cells[name]
    if all(cell.name != known.name for known in library.cells):
        library.add(cell)
    return next(known for known in library.cells if known.name == name)


def shapes(cell, layer):
    boxes = {tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
             for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(boxes)


class Drawing:
    def __init__(self):
        self.library = gdstk.Library("khulomb", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell("ota")
        self.library.add(self.top)
        self.points = {}          # band -> net -> x of each stub that lands on its track
        self.tracks = {}          # (band, net) -> y

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def land(self, band, net, x):
        self.points.setdefault(band, {}).setdefault(net, []).append(x)

    def stub(self, x, y_device, band, net):
        """metal1 from a device terminal to its net's track, with a via1 on the track."""
        y = self.tracks[(band, net)]
        top, bottom = max(y_device, y + 0.2), min(y_device, y - 0.2)
        rect(self.top, METAL1, x - STUB / 2, bottom, x + STUB / 2, top)
        square(self.top, VIA1, x, y, 0.19)
        self.land(band, net, x)


def group_width(cell):
    return max(box[2] for box in shapes(cell, ACTIV))


def row_groups(kind, fingers):
    names = [name for name in fingers if name != DUMMY]
    widths = {DEVICES[name][1] / DEVICES[name][3] for name in names}
    lengths = {DEVICES[name][2] for name in names}
    if len(widths) != 1 or len(lengths) != 1 or any(DEVICES[name][0] != kind for name in names):
        raise SystemExit(f"fingers {fingers}: one kind, finger width and length a group")
    return widths.pop(), lengths.pop()


def strips_of(start, fingers, dummy_net):
    strips, gates = [start], []
    for name in fingers:
        if name == DUMMY:
            if strips[-1] != dummy_net:
                raise SystemExit(f"dummy beside {strips[-1]}, not {dummy_net}")
            strips.append(dummy_net)
            gates.append(dummy_net)
            continue
        kind, w, l, ng, drain, gate, source = DEVICES[name]
        if strips[-1] == source:
            strips.append(drain)
        elif strips[-1] == drain:
            strips.append(source)
        else:
            raise SystemExit(f"{name} does not touch {strips[-1]}")
        gates.append(gate)
    return strips, gates


def check_fingers():
    counts = {}
    for kind, left, centre, right, _, _ in ROWS:
        for start, fingers in left + ([centre] if centre else []) + right:
            for name in fingers:
                counts[name] = counts.get(name, 0) + 1
    for name, device in DEVICES.items():
        if counts.get(name, 0) != device[3]:
            raise SystemExit(f"{name}: {counts.get(name, 0)} fingers drawn, {device[3]} in the table")


def place_row(drawing, kind, left, centre, right):
    """Groups left of the axis, on it and right of it; returns [(x, cell, strips, gates, finger width)]."""
    dummy_net = centre[0] if centre and DUMMY in centre[1] else None

    def make(start, fingers):
        w, l = row_groups(kind, fingers)
        cell = pcell(drawing.library, kind, w=um(w * len(fingers)), l=um(l), ng=str(len(fingers)))
        return (cell, *strips_of(start, fingers, dummy_net), w)

    placed = []
    half = -GROUP_GAP / 2
    if centre:
        made = make(*centre)
        half = group_width(made[0]) / 2
        placed.append((-half, *made))
    x = -half
    for start, fingers in left:
        made = make(start, fingers)
        x -= GROUP_GAP + group_width(made[0])
        placed.append((x, *made))
    x_left = x - TAP_GAP - 1
    x = half
    for start, fingers in right:
        made = make(start, fingers)
        x += GROUP_GAP
        placed.append((x, *made))
        x += group_width(made[0])
    return placed, x_left, x + TAP_GAP


def tap_strip(drawing, kind, x0, x1, y, band):
    """A horizontal tap across the block, under a supply track of its own."""
    supply = "VDD" if kind == "pmos" else "VSS"
    tap = pcell(drawing.library, "ntap1" if kind == "pmos" else "ptap1", w=um(snap(x1 - x0)), l=um(1))
    drawing.place(tap, x0, y)
    drawing.tracks[(band, supply)] = y + 0.5
    x = x0 + 0.5
    while x < x1 - 0.4:
        square(drawing.top, VIA1, x, y + 0.5, 0.19)
        drawing.land(band, supply, x)
        x += 2.0


def via_stack(cell, x, y, lowest, highest):
    """vias from metal lowest to metal highest (1 to 5), each metal a 0.4 um pad."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for level in range(lowest, highest + 1):
        square(cell, metals[level - 1], x, y, 0.4)
    for level in range(lowest, highest):
        square(cell, vias[level - 1], x, y, 0.19)


def draw():
    check_fingers()
    drawing = Drawing()
    top = drawing.top
    rows = [(kind, *place_row(drawing, kind, left, centre, right), sd_order, gate_order)
            for kind, left, centre, right, sd_order, gate_order in ROWS]
    left = min(row[2] for row in rows)
    right = max(row[3] for row in rows) + 1

    # rows from the top down: strips' tracks over each row, gates' tracks under it
    tap_strip(drawing, "pmos", left, right, 0.8, "ntap_top")
    y = 0.0
    nwell_bottom = None
    for index, (kind, placed, tap_left, tap_right, sd_order, gate_order) in enumerate(rows):
        height = max(row[4] for row in placed)
        for k, net in enumerate(reversed(sd_order)):
            drawing.tracks[(f"s{index}", net)] = y - k * PITCH
        y0 = y - len(sd_order) * PITCH - 0.6 - height
        for k, net in enumerate(gate_order):
            drawing.tracks[(f"g{index}", net)] = y0 - 1.0 - k * PITCH
        y = y0 - 1.0 - len(gate_order) * PITCH - 0.8

        for x, cell, strips, gates, w in placed:
            drawing.place(cell, x, y0)
            strip_boxes = shapes(cell, METAL1)
            gate_boxes = [box for box in shapes(cell, GATPOLY) if box[1] < 0 and box[3] > w]
            if len(strip_boxes) != len(strips) or len(gate_boxes) != len(gates):
                raise SystemExit(f"{cell.name}: {len(strip_boxes)} strips, {len(gate_boxes)} gates drawn")
            for box, net in zip(strip_boxes, strips):
                drawing.stub(x + (box[0] + box[2]) / 2, y0 + box[3] - 0.1, f"s{index}", net)
            # gate contacts under the active, every finger alike
            for box, net in zip(gate_boxes, gates):
                centre_x = x + (box[0] + box[2]) / 2
                rect(top, GATPOLY, x + box[0], y0 - 0.55, x + box[2], y0 - 0.1)
                # a short gate is narrower than the contact's poly enclosure: a pad under it
                if box[2] - box[0] < PAD:
                    rect(top, GATPOLY, centre_x - PAD / 2, y0 - 0.55, centre_x + PAD / 2, y0 - 0.22)
                square(top, CONT, centre_x, y0 - 0.38, 0.16)
                rect(top, METAL1, centre_x - 0.13, y0 - 0.51, centre_x + 0.13, y0 - 0.25)
                drawing.stub(centre_x, y0 - 0.3, f"g{index}", net)

        supply = "VDD" if kind == "pmos" else "VSS"
        tap = pcell(drawing.library, "ntap1" if kind == "pmos" else "ptap1", w=um(1), l=um(snap(height)))
        for x in (tap_left, tap_right):
            drawing.place(tap, x, y0)
            drawing.stub(x + 0.5, y0 + shapes(tap, METAL1)[-1][3] - 0.1, f"s{index}", supply)

        # well ties at the foot of the pmos block, substrate ties at the head of the nmos block
        if kind == "pmos" and (index + 1 == len(rows) or rows[index + 1][0] != "pmos"):
            tap_strip(drawing, "pmos", left, right, y - 1.0, "ntap_bottom")
            nwell_bottom = y - 1.6
            tap_strip(drawing, "nmos", left, right, y - 4.0, "ptap_top")
            y -= 5.0
    tap_strip(drawing, "nmos", left, right, y - 1.0, "ptap_bottom")
    rect(top, NWELL, left - 0.6, nwell_bottom, right + 0.6, 2.4)

    # columns clear of the rows and of the caps' bottom plates
    columns = dict(COLUMNS_INNER)
    zone = max(-left, right, CAP_GAP / 2 + CAP + 0.6) + 1.5
    x = -zone
    for net in COLUMNS_LEFT:
        columns[net] = x
        x -= PITCH
    x = zone
    for net in COLUMNS_RIGHT:
        columns[net] = x
        x += PITCH

    # miller caps and zero resistors, mirrored about the axis under the nmos block; the output's track
    # runs over the caps, the stage node lands above them on its inner column
    y_output, y_landing = y - 2.0, y - 3.0
    y_cap = y - 4.6 - CAP
    for side, (stage, miller, output) in ((-1, ("stagep", "millerp", "OUTP")), (1, ("stagen", "millern", "OUTN"))):
        cap = pcell(drawing.library, "cmim", w=um(CAP), l=um(CAP))
        x_cap = CAP_GAP / 2 if side > 0 else -CAP_GAP / 2 - CAP
        drawing.place(cap, x_cap, y_cap)
        resistor = pcell(drawing.library, "rppd", w=um(RESISTOR[0]), l=um(RESISTOR[1]), b="0")
        heads = sorted(shapes(resistor, METAL1), key=lambda box: box[1])
        x_resistor = side * (CAP_GAP / 2 - 1.5) - RESISTOR[0] / 2
        y_resistor = y_output - (heads[-1][1] + heads[-1][3]) / 2
        drawing.place(resistor, x_resistor, y_resistor)
        x_head = x_resistor + RESISTOR[0] / 2
        y_low = y_resistor + (heads[0][1] + heads[0][3]) / 2

        # upper head to the output's column
        square(top, VIA1, x_head, y_output, 0.19)
        drawing.tracks[(f"cap{side}", output)] = y_output
        drawing.land(f"cap{side}", output, x_head)

        # bottom plate (metal5) down to the lower head
        edge = x_cap + CAP if side < 0 else x_cap
        rect(top, METAL5, edge - side * 0.5, y_low - 0.3, x_head - side * 0.3, y_cap + 1.0)
        via_stack(top, x_head, y_low, 1, 5)
        top.add(gdstk.Label(miller, (snap(x_head), snap(y_low)), layer=TEXT[METAL1][0], texttype=TEXT[METAL1][1]))

        # top plate (topmetal1) up to the stage node's landing
        x_column = columns[stage]
        rect(top, TOPMETAL1, x_column - 1.0, y_cap + CAP - 3.0, x_column + 1.0, y_landing + 0.9)
        square(top, TOPVIA1, x_column, y_landing, 0.42)
        square(top, METAL5, x_column, y_landing, 0.8)
        via_stack(top, x_column, y_landing, 3, 4)
        square(top, VIA4, x_column, y_landing, 0.19)
        drawing.tracks[(f"plate{side}", stage)] = y_landing
        drawing.land(f"plate{side}", stage, x_column)

    for net in sorted({net for band in drawing.points.values() for net in band}):
        bands = [band for band, nets in drawing.points.items() if net in nets]
        xs_columns = [columns[name] for name in (net, net + "2") if name in columns]
        if len(bands) > 1 and not xs_columns:
            raise SystemExit(f"{net}: on {len(bands)} rows but no column")
        if len(bands) == 1:
            xs_columns = []
        for band in bands:
            xs = drawing.points[band][net] + xs_columns
            ty = drawing.tracks[(band, net)]
            if not band.startswith("plate"):
                # at least 0.6 um long, for the metal2 area rule
                rect(top, METAL2, min(xs) - 0.3, ty - TRACK / 2, max(xs) + 0.3, ty + TRACK / 2)
                for cx in xs_columns:
                    square(top, VIA2, cx, ty, 0.19)
        ys = [drawing.tracks[(band, net)] for band in bands]
        for cx in xs_columns:
            rect(top, METAL3, cx - TRACK / 2, min(ys) - 0.2, cx + TRACK / 2, max(ys) + 0.2)
        # every net labelled on a row's track: the ports for lvs, the inner nets for probes
        band = next((band for band in bands if band[0] in "sg"), bands[0])
        top.add(gdstk.Label(net, (snap(min(drawing.points[band][net])), snap(drawing.tracks[(band, net)])),
                            layer=TEXT[METAL2][0], texttype=TEXT[METAL2][1]))
    missing = [port for port in PORTS if all(port not in nets for nets in drawing.points.values())]
    if missing:
        raise SystemExit(f"ports not drawn: {' '.join(missing)}")
    return drawing


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "ota.gds")
    drawing = draw()
    out.parent.mkdir(parents=True, exist_ok=True)
    # a fixed date, so a rebuild writes the same bytes
    drawing.library.write_gds(str(out), timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
