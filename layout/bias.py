import datetime
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# device sizes of ip/bias.spice: kind, w, l, fingers, drain, gate, source (um)
DEVICES = {
    "xn1": ("nmos", 2, 4, 2, "vn", "vn", "VSS"),
    "xn2": ("nmos", 8, 4, 8, "vp", "vn", "res"),
    "xp1": ("pmos", 4, 2, 2, "vn", "vp", "VDD"),
    "xp2": ("pmos", 4, 2, 2, "vp", "vp", "VDD"),
    "xout": ("nmos", 5, 4, 5, "outcas", "vn", "VSS"),
    "xoutcas": ("nmos", 5, 1, 5, "IB", "casgate", "outcas"),
    "xp3": ("pmos", 4, 2, 2, "casgate", "vp", "VDD"),
    "xcasgate": ("nmos", 2, 1, 2, "casgate", "casgate", "casfoot"),
    "xcasfoot": ("nmos", 2, 4, 2, "casfoot", "casfoot", "VSS"),
    "xpull1": ("pmos", 0.15, 10, 1, "pull", "vn", "VDD"),
    "xpull2": ("pmos", 0.15, 10, 1, "kick", "vn", "pull"),
    "xsense": ("nmos", 1, 4, 1, "kick", "vn", "VSS"),
    "xstart": ("nmos", 0.5, 1, 1, "vp", "kick", "vn"),
}
# the core's resistor, rppd with b = 0: one straight strip between a dummy strip on each side
RESISTOR = (1.0, 179.0)

# one row, left to right: groups of shared diffusion as (kind, first strip's net, fingers), the pmos
# groups in their well on the left, the nmos ones on the right; then the order of the tracks over the
# row (strips) and under it (gates). The pmos mirror's three copies share one diffusion; xn1 sits
# between the copies of it that mirror its current (xcasfoot, xout), all at l = 4u; the start-up
# pull-ups share their diffusion in series. One row over the resistor keeps the cell as long as its
# strip and no taller than it needs
ROW = [
    ("pmos", "VDD", ["xp1", "xp1", "xp2", "xp2", "xp3", "xp3"]),
    ("pmos", "VDD", ["xpull1", "xpull2"]),
    ("nmos", "kick", ["xsense", "xcasfoot", "xcasfoot", "xn1", "xn1"] + ["xout"] * 5),
    ("nmos", "res", ["xn2"] * 8),
    ("nmos", "IB", ["xoutcas"] * 5),
    ("nmos", "casfoot", ["xcasgate"] * 2),
    ("nmos", "vn", ["xstart"]),
]
STRIP_TRACKS = ["VDD", "pull", "vp", "casgate", "vn", "kick", "casfoot", "outcas", "res", "IB", "VSS"]
GATE_TRACKS = ["vp", "vn", "casfoot", "casgate", "kick"]

# vertical metal3 beside the row, one a net that spans more than one band: VDD and the signal nets on
# the left, over the well's side and the resistor's res head; VSS on the right, over the substrate's side
COLUMNS_LEFT = ["res", "VDD", "vn", "vp", "kick", "casfoot", "casgate"]
COLUMNS_RIGHT = ["VSS"]
PORTS = ["VDD", "VSS", "IB"]

# layers
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, NWELL = (29, 0), (30, 0), (31, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25)}

PITCH = 0.6           # track and column pitch
TRACK = 0.3           # metal2 and metal3 width
STUB = 0.26           # metal1 stubs over a via1
GROUP_GAP = 1.2
WELL_GAP = 5.0        # between the pmos and nmos actives, the well's edge and both ties' ends in it
PAD = 0.32            # poly under a gate contact
STRIP_PITCH = 2.0     # resistor strips, 1 um apart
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
    return sorted({tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
                   for p in cell.polygons if (p.layer, p.datatype) == layer})


class Drawing:
    def __init__(self):
        self.library = gdstk.Library("khulomb", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell("bias")
        self.library.add(self.top)
        self.points = {}          # band -> net -> x of each stub that lands on its track
        self.tracks = {}          # (band, net) -> y

    def place(self, cell, x, y, rotation=0):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def land(self, band, net, x):
        self.points.setdefault(band, {}).setdefault(net, []).append(x)

    def stub(self, x, y_device, band, net):
        """metal1 from a device terminal to its net's track, with a via1 on the track."""
        y = self.tracks[(band, net)]
        rect(self.top, METAL1, x - STUB / 2, min(y_device, y - 0.2), x + STUB / 2, max(y_device, y + 0.2))
        square(self.top, VIA1, x, y, 0.19)
        self.land(band, net, x)


def strips_of(start, fingers):
    strips, gates = [start], []
    for name in fingers:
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
    for kind, _, fingers in ROW:
        for name in fingers:
            counts[name] = counts.get(name, 0) + 1
            if DEVICES[name][0] != kind:
                raise SystemExit(f"{name} is not {kind}")
    for name, device in DEVICES.items():
        if counts.get(name, 0) != device[3]:
            raise SystemExit(f"{name}: {counts.get(name, 0)} fingers drawn, {device[3]} in the table")
    kinds = [kind for kind, _, _ in ROW]
    if kinds != sorted(kinds, reverse=True):
        raise SystemExit("the pmos groups come first, in their well")


def make_group(drawing, kind, start, fingers):
    widths = {DEVICES[name][1] / DEVICES[name][3] for name in fingers}
    lengths = {DEVICES[name][2] for name in fingers}
    if len(widths) != 1 or len(lengths) != 1:
        raise SystemExit(f"fingers {fingers}: one finger width and length a group")
    w, l = widths.pop(), lengths.pop()
    cell = pcell(drawing.library, kind, w=um(snap(w * len(fingers))), l=um(l), ng=str(len(fingers)))
    return (cell, *strips_of(start, fingers), w)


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


def draw():
    check_fingers()
    drawing = Drawing()
    top = drawing.top
    placed, x = [], 0.0
    for k, (kind, start, fingers) in enumerate(ROW):
        if k and kind != ROW[k - 1][0]:
            x_well = x - GROUP_GAP + WELL_GAP / 2
            x += WELL_GAP - GROUP_GAP
        made = make_group(drawing, kind, start, fingers)
        placed.append((x, *made))
        x += max(box[2] for box in shapes(made[0], ACTIV)) + GROUP_GAP
    width = x - GROUP_GAP
    columns = {net: -1.5 - k * PITCH for k, net in enumerate(COLUMNS_LEFT)}
    columns.update({net: width + 1.5 + k * PITCH for k, net in enumerate(COLUMNS_RIGHT)})
    left, right = -1.5 - len(COLUMNS_LEFT) * PITCH - 0.4, width + 1.5 + len(COLUMNS_RIGHT) * PITCH + 0.4

    def ties(y, band):
        """the well's tie over the pmos side, the substrate's over the nmos side, 2 um apart in the gap"""
        tap_strip(drawing, "pmos", left, x_well - 1.0, y, band)
        tap_strip(drawing, "nmos", x_well + 1.0, right, y, band)

    # strips' tracks over the row, gates' tracks under it, ties over and under both
    ties(0.8, "tie_top")
    height = max(max(box[3] for box in shapes(cell, ACTIV)) for _, cell, _, _, _ in placed)
    for k, net in enumerate(reversed(STRIP_TRACKS)):
        drawing.tracks[("s0", net)] = -k * PITCH
    y0 = -len(STRIP_TRACKS) * PITCH - 0.6 - height
    for k, net in enumerate(GATE_TRACKS):
        drawing.tracks[("g0", net)] = y0 - 1.0 - k * PITCH
    y = y0 - 1.0 - len(GATE_TRACKS) * PITCH - 0.8

    for x, cell, strips, gates, w in placed:
        drawing.place(cell, x, y0)
        strip_boxes = shapes(cell, METAL1)
        gate_boxes = [box for box in shapes(cell, GATPOLY) if box[1] < 0 and box[3] > w]
        if len(strip_boxes) != len(strips) or len(gate_boxes) != len(gates):
            raise SystemExit(f"{cell.name}: {len(strip_boxes)} strips, {len(gate_boxes)} gates drawn")
        for box, net in zip(strip_boxes, strips):
            drawing.stub(x + (box[0] + box[2]) / 2, y0 + box[3] - 0.1, "s0", net)
        # gate contacts under the active, every finger alike
        for box, net in zip(gate_boxes, gates):
            centre_x = x + (box[0] + box[2]) / 2
            rect(top, GATPOLY, x + box[0], y0 - 0.55, x + box[2], y0 - 0.1)
            if box[2] - box[0] < PAD:
                rect(top, GATPOLY, centre_x - PAD / 2, y0 - 0.55, centre_x + PAD / 2, y0 - 0.22)
            square(top, CONT, centre_x, y0 - 0.38, 0.16)
            rect(top, METAL1, centre_x - 0.13, y0 - 0.51, centre_x + 0.13, y0 - 0.25)
            drawing.stub(centre_x, y0 - 0.3, "g0", net)
    ties(y - 1.0, "tie_bottom")
    rect(top, NWELL, left - 0.6, y - 1.6, x_well, 2.4)

    # the resistor under the row, turned to run left to right: the res head at the left end under the
    # columns, the VSS head at the right; a dummy strip above and below it, both heads on VSS (the right
    # ends joined on metal1 to a substrate tie, the left heads back along the strip on metal2)
    resistor = pcell(drawing.library, "rppd", w=um(RESISTOR[0]), l=um(RESISTOR[1]), b="0")
    heads = sorted(shapes(resistor, METAL1), key=lambda box: box[1])
    # turned by +90 degrees, (x, y) goes to (-y, x): the strip's foot head lands at the right end
    x_right_end = left + RESISTOR[1] + 1.5
    y_strips = [y - 4.0 - k * STRIP_PITCH for k in range(3)]
    x_foot = x_right_end - (heads[0][1] + heads[0][3]) / 2
    x_head = x_right_end - (heads[-1][1] + heads[-1][3]) / 2
    for y_strip in y_strips:
        drawing.place(resistor, x_right_end, y_strip - RESISTOR[0], rotation=1.5707963267948966)
    y_res, y_tie = y_strips[1] - RESISTOR[0] / 2, y_strips[-1] - 3.0
    tie = pcell(drawing.library, "ptap1", w=um(snap(max(x_right_end + 1.5, right) - left)), l=um(1))
    drawing.place(tie, left, y_tie)
    drawing.tracks[("tie", "VSS")] = y_tie + 0.5
    for x in (left + 0.5, x_right_end + 1.0):
        square(top, VIA1, x, y_tie + 0.5, 0.19)
        drawing.land("tie", "VSS", x)
    # right ends: the three foot heads and the tie on one metal1 bar
    rect(top, METAL1, x_foot - 0.15, y_tie + 0.2, x_right_end + 1.2, y_strips[0] - 0.1)
    for y_strip in (y_strips[0], y_strips[2]):
        y_mid = y_strip - RESISTOR[0] / 2
        for x in (x_foot, x_head):
            square(top, VIA1, x, y_mid, 0.19)
        rect(top, METAL2, x_head - 0.15, y_mid - 0.15, x_foot + 0.15, y_mid + 0.15)
    drawing.tracks[("resistor", "res")] = y_res
    drawing.land("resistor", "res", x_head)
    square(top, VIA1, x_head, y_res, 0.19)

    for net in sorted({net for band in drawing.points.values() for net in band}):
        bands = [band for band, nets in drawing.points.items() if net in nets]
        if len(bands) > 1 and net not in columns:
            raise SystemExit(f"{net}: on {len(bands)} bands but no column")
        xs_columns = [columns[net]] if len(bands) > 1 else []
        for band in bands:
            xs = drawing.points[band][net] + xs_columns
            ty = drawing.tracks[(band, net)]
            # at least 0.6 um long, for the metal2 area rule
            rect(top, METAL2, min(xs) - 0.3, ty - TRACK / 2, max(xs) + 0.3, ty + TRACK / 2)
            for cx in xs_columns:
                square(top, VIA2, cx, ty, 0.19)
        ys = [drawing.tracks[(band, net)] for band in bands]
        for cx in xs_columns:
            rect(top, METAL3, cx - TRACK / 2, min(ys) - 0.2, cx + TRACK / 2, max(ys) + 0.2)
        # every net labelled on a track: the ports for lvs, the inner nets for probes
        band = next((band for band in bands if band[0] in "sg"), bands[0])
        top.add(gdstk.Label(net, (snap(max(drawing.points[band][net])), snap(drawing.tracks[(band, net)])),
                            layer=TEXT[METAL2][0], texttype=TEXT[METAL2][1]))
    missing = [port for port in PORTS if all(port not in nets for nets in drawing.points.values())]
    if missing:
        raise SystemExit(f"ports not drawn: {' '.join(missing)}")
    return drawing


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "bias.gds")
    drawing = draw()
    out.parent.mkdir(parents=True, exist_ok=True)
    # a fixed date, so a rebuild writes the same bytes
    drawing.library.write_gds(str(out), timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
