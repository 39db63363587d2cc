import datetime
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# device sizes of ip/retime.spice, a table for each subcircuit: kind, w, l (um), one finger each; then the
# nets of the left strip, the gate and the right strip as drawn, in the subcircuit's own names

# the local clock phases, the retime's own devices: a pair of inverters for ckp and ckn, and one for the
# chopper's chckp and chckn
CLOCK = {
    "xckp": ("pmos", 1, 0.13, "ckn", "CKB", "VDD"),
    "xckn": ("nmos", 0.5, 0.13, "ckn", "CKB", "VSS"),
    "xcpp": ("pmos", 1, 0.13, "ckp", "ckn", "VDD"),
    "xcpn": ("nmos", 0.5, 0.13, "ckp", "ckn", "VSS"),
}
# the chopper's: its second inverter twice as wide, for the phase's 11 fF of wire
CHOP_CLOCK = dict(CLOCK, xcpp=("pmos", 2, 0.13, "ckp", "ckn", "VDD"), xcpn=("nmos", 1, 0.13, "ckp", "ckn", "VSS"))
RETIMESTAGE = {
    "xmtp": ("pmos", 0.5, 0.13, "d", "ckp", "m"),
    "xmtn": ("nmos", 0.5, 0.13, "d", "ckn", "m"),
    "xmip": ("pmos", 1, 0.13, "mb", "m", "VDD"),
    "xmin": ("nmos", 0.5, 0.13, "mb", "m", "VSS"),
    "xmfp": ("pmos", 0.5, 0.13, "mf", "mb", "VDD"),
    "xmfn": ("nmos", 0.3, 0.13, "mf", "mb", "VSS"),
    "xmkp": ("pmos", 0.5, 0.13, "mf", "ckn", "m"),
    "xmkn": ("nmos", 0.5, 0.13, "mf", "ckp", "m"),
    "xstp": ("pmos", 0.5, 0.13, "mb", "ckn", "s"),
    "xstn": ("nmos", 0.5, 0.13, "mb", "ckp", "s"),
    "xsip": ("pmos", 1, 0.13, "sb", "s", "VDD"),
    "xsin": ("nmos", 0.5, 0.13, "sb", "s", "VSS"),
    "xsfp": ("pmos", 0.5, 0.13, "sf", "sb", "VDD"),
    "xsfn": ("nmos", 0.3, 0.13, "sf", "sb", "VSS"),
    "xskp": ("pmos", 0.5, 0.13, "sf", "ckp", "s"),
    "xskn": ("nmos", 0.5, 0.13, "sf", "ckn", "s"),
    "xbap": ("pmos", 1, 0.13, "yi", "sb", "VDD"),
    "xban": ("nmos", 0.5, 0.13, "yi", "sb", "VSS"),
    "xbbp": ("pmos", 4, 0.13, "y", "yi", "VDD"),
    "xbbn": ("nmos", 2, 0.13, "y", "yi", "VSS"),
}
# the chopper's flip-flop: the retimestage's master and its y side alike, the yb buffer at its other end,
# drawn as the y buffer's mirror image
CHOPSTAGE = {name: RETIMESTAGE[name] for name in
             ("xmtp", "xmtn", "xmip", "xmin", "xmfp", "xmfn", "xmkp", "xmkn", "xskp", "xskn",
              "xsfp", "xsfn", "xbap", "xban", "xbbp", "xbbn", "xstn")}
CHOPSTAGE.update({
    "xstp": ("pmos", 1, 0.13, "mb", "ckn", "s"),
    "xmbp": ("pmos", 1.5, 0.13, "mbb", "mb", "VDD"),
    "xmbn": ("nmos", 0.75, 0.13, "mbb", "mb", "VSS"),
    "xsbtp": ("pmos", 1, 0.13, "mbb", "ckn", "sb"),
    "xsbtn": ("nmos", 0.5, 0.13, "mbb", "ckp", "sb"),
    "xsbfp": ("pmos", 0.5, 0.13, "sbf", "s", "VDD"),
    "xsbfn": ("nmos", 0.3, 0.13, "sbf", "s", "VSS"),
    "xsbkp": ("pmos", 0.5, 0.13, "sbf", "ckp", "sb"),
    "xsbkn": ("nmos", 0.5, 0.13, "sbf", "ckn", "sb"),
    "xbbap": ("pmos", 1, 0.13, "VDD", "s", "ybi"),
    "xbban": ("nmos", 0.5, 0.13, "VSS", "s", "ybi"),
    "xbbbp": ("pmos", 4, 0.13, "VDD", "ybi", "yb"),
    "xbbbn": ("nmos", 2, 0.13, "VSS", "ybi", "yb"),
})
# power-up presets (cap_cmim, w = l): top plate, bottom plate; a cap on vss sits under the block, on vdd over it
PRESET = 1.4

# each kind: its table, the devices from left to right (pmos over nmos, one slot each), the mirrored ones,
# the columns (metal3, x in the slice) of the nets on more than one band, and the presets. The columns run the
# cell's height side by side: two at one pitch carry about 1.5 fF between them, so only nets that move
# together (m and mf, s and sf, sb and sbf) stand at one pitch, complementary ones two apart or more, and no
# column stands over a clocked gate's contact
KINDS = {
    "clock": (CLOCK, ["xck", "xcp"], set(), {"ckn": 0.99, "ckp": 2.76}, []),
    "chopclock": (CHOP_CLOCK, ["xck", "xcp"], set(), {"ckn": 0.99, "ckp": 2.76}, []),
    "retimestage": (RETIMESTAGE, ["xmt", "xmi", "xmf", "xmk", "xst", "xsi", "xsf", "xsk", "xba", "xbb"], set(),
                    {"d": -0.18, "m": 1.575, "mf": 2.16, "mb": 3.33, "s": 6.255, "sf": 6.84, "sb": 8.01,
                     "yi": 9.765, "y": 11.52},
                    [("m", "VSS")]),
    "chopstage": (CHOPSTAGE, ["xbbb", "xbba", "xmt", "xmi", "xmf", "xmk", "xmb", "xst", "xsf", "xsk", "xsbt",
                              "xsbf", "xsbk", "xba", "xbb"], {"xbbb", "xbba"},
                  {"yb": -0.18, "ybi": 0.99, "d": 2.16, "m": 3.915, "mf": 4.5, "mb": 5.67, "mbb": 8.01,
                   "s": 9.765, "sf": 10.35, "sbf": 13.275, "sb": 13.86, "yi": 15.615, "y": 17.37},
                  [("m", "VSS"), ("s", "VSS"), ("sb", "VDD")]),
}
# the slices from left to right: instance, kind, first slot, the top cell's nets of its ports. The three
# flip-flops are drawn alike, each with its output buffer at the same place, its output's tracks at the same
# height and its column as far from the buffer's drain, so y, yb, ch and chb have like wires (extracted:
# 2.78 to 2.81 fF on y, yb and ch, but 4.19 fF on chb, 1.55 fF of it to chckp, which its column passes).
# The y and yb flip-flops take their clock from the inverters between them, the chopper's from its own
SLICES = [
    ("xffy", "retimestage", 0, {"d": "D", "y": "Y"}),
    ("xck", "clock", 11, {}),
    ("xffyb", "retimestage", 14, {"d": "DB", "y": "YB"}),
    ("xchck", "chopclock", 25, {"ckn": "chckn", "ckp": "chckp"}),
    ("xffch", "chopstage", 28, {"d": "CHOP", "y": "CH", "yb": "CHB", "ckp": "chckp", "ckn": "chckn"}),
]
GLOBAL = {"VDD", "VSS", "CKB", "ckp", "ckn"}


# tracks over the pmos row and under the nmos row (strips, from the row outwards), and between the rows (gates,
# from the top down), in the subcircuits' names. One entry is one height: the slices share it, and so do nets
# of one slice that stand apart (the check in wire() refuses two that meet). The pmos and nmos gates of a slot
# meet on one track, save the clock phases, which differ from pmos to nmos in every gate that the clock drives:
# there the nmos gate's contact stands aside (CLOCK_OFFSET), so each phase has one track. ckp and ckn stand
# in the middle, a free track ("") between them: where a pmos gate on one phase stands beside an nmos gate on
# the other, their contacts' metal1 then runs side by side for two tracks only. A first cut with a track for
# each phase over each row carried 16 fF on ckp and on ckn (3.5 fF between them), which put ckp 160 ps behind
# ckn, and the slave then passed a one 80 ps sooner than a zero (half difference 23 ps at tt against 3 ps
# for the schematic). No column runs over a clocked gate's contact.
# Every output, y, yb, ch and chb, is on the first strip track, its column as far from its buffer's drain
STRIPS = ["d mf sb y yb ckn", "ybi m s sbf ckp", "mb sf yi", "mbb", "VDD VSS"]
GATES = ["s yi", "m sb ybi", "ckp", "", "ckn", "mb", "CKB"]
CLOCKS = {"ckp", "ckn"}
CLOCK_OFFSET = 0.5
PORTS = ["VDD", "VSS", "CKB", "D", "DB", "CHOP", "Y", "YB", "CH", "CHB"]
LABELLED = set(PORTS) | {"ckp", "ckn", "chckp", "chckn"}

# layers
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, NWELL = (125, 0), (126, 0), (31, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

PITCH = 0.6           # track and column pitch
TRACK = 0.2           # metal2 and metal3 width: their minimum, for less capacitance between neighbours
STUB = 0.26           # metal1 stubs over a via1
SLOT = 1.17           # device pitch: 0.81 um of active and 0.36 um between, where two pSD just meet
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

    def place(self, cell, x, y, mirrored_width=None):
        """a cell at (x, y), or its mirror image about the middle of its active, mirrored_width wide."""
        if mirrored_width:
            width = mirrored_width
            self.top.add(gdstk.Reference(cell, (snap(x + width), snap(y)), rotation=math.pi, x_reflection=True))
        else:
            self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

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


def net_of(instance, nets, local):
    """The top cell's net of a subcircuit's net."""
    if local in nets:
        return nets[local]
    if local in GLOBAL:
        return local
    return f"{instance}_{local}"


def check_tables():
    for kind, (table, order, mirrored, columns, presets) in KINDS.items():
        names = [name + suffix for name in order for suffix in "pn"]
        if sorted(names) != sorted(table):
            raise SystemExit(f"{kind}: slots hold {sorted(names)}, the table {sorted(table)}")


def draw():
    check_tables()
    drawing = Drawing("retime")
    top = drawing.top
    # slices' devices: (x, instance, nets, device name in its table, table, mirrored)
    devices = []
    columns = {}
    for instance, kind, slot, nets in SLICES:
        table, order, mirrored, offsets, _ = KINDS[kind]
        x0 = slot * SLOT
        for k, name in enumerate(order):
            devices.append((x0 + k * SLOT, instance, nets, name, table, name in mirrored))
        for local, offset in offsets.items():
            columns.setdefault(net_of(instance, nets, local), []).append(x0 + offset)
    left = min(x for x, *_ in devices) - TAP_GAP
    right = max(x for x, *_ in devices) + SLOT + TAP_GAP
    for net, steps in (("VDD", (1, 2)), ("VSS", (3, 4))):
        columns[net] = [left - steps[0] * PITCH, right + steps[0] * PITCH]

    drawing.tap_strip("pmos", left, right, 0.8, "ntap_top")
    heights = {suffix: max(table[name + suffix][1] for _, _, _, name, table, _ in devices) for suffix in "pn"}

    def tracks(band, entry, y):
        for local in entry.split():
            for instance, _, _, nets in SLICES:
                drawing.tracks[(band, net_of(instance, nets, local))] = y

    # strips over the pmos row, the row (its actives' feet in line), the gates under it, the nmos row (its
    # actives' heads in line), the strips under it
    for k, entry in enumerate(STRIPS):
        tracks("s0", entry, -(len(STRIPS) - 1 - k) * PITCH)
    y_pmos = -(len(STRIPS) - 1) * PITCH - 0.6 - heights["p"]
    for k, entry in enumerate(GATES):
        tracks("g", entry, y_pmos - 1.0 - k * PITCH)
    y_nmos = y_pmos - 1.0 - (len(GATES) - 1) * PITCH - 1.0
    for k, entry in enumerate(STRIPS):
        tracks("s1", entry, y_nmos - heights["n"] - 0.6 - k * PITCH)
    y_bottom = y_nmos - heights["n"] - 0.6 - (len(STRIPS) - 1) * PITCH - 0.8

    for kind, suffix in (("pmos", "p"), ("nmos", "n")):
        strip_band, side = ("s0", 1) if kind == "pmos" else ("s1", -1)
        for x, instance, nets, name, table, mirrored in devices:
            device, w, l, left_net, gate, right_net = table[name + suffix]
            if device != kind:
                raise SystemExit(f"{name + suffix} is no {kind}")
            cell = pcell(drawing.library, kind, w=um(w), l=um(l), ng="1")
            width = max(box[2] for box in shapes(cell, ACTIV))
            y0 = y_pmos if kind == "pmos" else y_nmos - w
            drawing.place(cell, x, y0, width if mirrored else None)
            strips = shapes(cell, METAL1)
            gates = [box for box in shapes(cell, GATPOLY) if box[1] < 0 and box[3] > w]
            if len(strips) != 2 or len(gates) != 1:
                raise SystemExit(f"{cell.name}: {len(strips)} strips, {len(gates)} gates drawn")
            if mirrored:
                strips = [(width - box[2], box[1], width - box[0], box[3]) for box in reversed(strips)]
                gates = [(width - box[2], box[1], width - box[0], box[3]) for box in gates]
            for box, local in zip(strips, (left_net, right_net)):
                end = y0 + box[3] - 0.1 if side > 0 else y0 + box[1] + 0.1
                drawing.stub(x + (box[0] + box[2]) / 2, end, strip_band, net_of(instance, nets, local))
            # gate contact between the rows: under the pmos active, over the nmos one; a clocked nmos gate's
            # contact aside, on a poly bar, clear of its pmos twin's
            box = gates[0]
            centre_x = x + (box[0] + box[2]) / 2
            edge = y0 if side > 0 else y0 + w
            rect(top, GATPOLY, x + box[0], edge - side * 0.55, x + box[2], edge - side * 0.1)
            if box[2] - box[0] < PAD:
                rect(top, GATPOLY, centre_x - PAD / 2, edge - side * 0.55, centre_x + PAD / 2, edge - side * 0.22)
            if kind == "nmos" and gate in CLOCKS:
                rect(top, GATPOLY, centre_x, edge + 0.22, centre_x + CLOCK_OFFSET + PAD / 2, edge + 0.55)
                centre_x += CLOCK_OFFSET
            square(top, CONT, centre_x, edge - side * 0.38, 0.16)
            rect(top, METAL1, centre_x - 0.13, edge - side * 0.51, centre_x + 0.13, edge - side * 0.25)
            drawing.stub(centre_x, edge - side * 0.3, "g", net_of(instance, nets, gate))

    # the well from the top tap to halfway between the rows
    rect(top, NWELL, left - 0.6, (y_pmos + y_nmos) / 2, right + 0.6, 2.4)
    drawing.tap_strip("nmos", left, right, y_bottom - 1.0, "ptap_bottom")

    # presets under each column of their top plate: on vss under the block, on vdd over it
    for instance, kind, slot, nets in SLICES:
        for local, bottom in KINDS[kind][4]:
            net = net_of(instance, nets, local)
            x_plate = slot * SLOT + KINDS[kind][3][local]
            preset(drawing, net, bottom, x_plate)

    wire(drawing, columns)
    return drawing


def preset(drawing, net, bottom, x_plate):
    """A cap_cmim under (vss) or over (vdd) the block: its top plate on topmetal1 to its net's column, its
    bottom plate (metal5) to the supply's tap track at its left edge."""
    top = drawing.top
    band, side = ("ptap_bottom", -1) if bottom == "VSS" else ("ntap_top", 1)
    y_supply = drawing.tracks[(band, bottom)]
    y_landing = y_supply + side * 1.6
    y_near = y_landing + side * 1.6                      # the cap's edge nearer the block
    y_cap = y_near if side > 0 else y_near - PRESET
    cap = pcell(drawing.library, "cmim", w=um(PRESET), l=um(PRESET))
    drawing.place(cap, x_plate - PRESET / 2, y_cap)
    rect(top, TOPMETAL1, x_plate - TOP_PLATE / 2, y_cap + 0.07 if side < 0 else y_landing - 0.85,
         x_plate + TOP_PLATE / 2, y_landing + 0.85 if side < 0 else y_cap + PRESET - 0.07)
    square(top, TOPVIA1, x_plate, y_landing, 0.42)
    square(top, METAL5, x_plate, y_landing, 0.8)
    via_stack(top, x_plate, y_landing, 3, 4)
    square(top, VIA4, x_plate, y_landing, 0.19)
    plate = f"plate_{net}"
    drawing.tracks[(plate, net)] = y_landing
    drawing.land(plate, net, x_plate)
    x_bottom = x_plate - PRESET / 2 - 0.3
    rect(top, METAL5, x_bottom - 0.3, y_supply - side * 0.2, x_bottom + 0.3, y_cap if side > 0 else y_cap + PRESET)
    via_stack(top, x_bottom, y_supply, 2, 5)
    drawing.land(band, bottom, x_bottom)


def wire(drawing, columns):
    """metal2 along each track, metal3 down each column, via2 where they meet; a label on each port."""
    top = drawing.top
    spans = {}
    for net in sorted({net for band in drawing.points.values() for net in band}):
        bands = [band for band, nets in drawing.points.items() if net in nets]
        if len(bands) > 1 and net not in columns:
            raise SystemExit(f"{net}: on {len(bands)} bands but no column")
        xs_columns = columns.get(net, []) if len(bands) > 1 else []
        for band in bands:
            xs = drawing.points[band][net] + xs_columns
            ty = drawing.tracks[(band, net)]
            if not band.startswith("plate"):
                # at least 0.8 um long, for the metal2 area rule
                span = (min(min(xs) - 0.3, (min(xs) + max(xs)) / 2 - 0.4),
                        max(max(xs) + 0.3, (min(xs) + max(xs)) / 2 + 0.4))
                for other, (o0, o1) in spans.get((band, ty), {}).items():
                    if span[0] < o1 + 0.21 and o0 < span[1] + 0.21:
                        raise SystemExit(f"{net} and {other} share a track on {band} and meet")
                spans.setdefault((band, ty), {})[net] = span
                rect(top, METAL2, span[0], ty - TRACK / 2, span[1], ty + TRACK / 2)
                for cx in xs_columns:
                    square(top, VIA2, cx, ty, 0.19)
        ys = [drawing.tracks[(band, net)] for band in bands]
        for cx in xs_columns:
            rect(top, METAL3, cx - TRACK / 2, min(ys) - 0.2, cx + TRACK / 2, max(ys) + 0.2)
        if net in LABELLED:
            band = next(band for band in bands if band[0] in "sg")
            top.add(gdstk.Label(net, (snap(min(drawing.points[band][net])), snap(drawing.tracks[(band, net)])),
                                layer=TEXT[METAL2][0], texttype=TEXT[METAL2][1]))
    missing = [port for port in PORTS if all(port not in nets for nets in drawing.points.values())]
    if missing:
        raise SystemExit(f"ports not drawn: {' '.join(missing)}")


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "retime.gds")
    drawing = draw()
    out.parent.mkdir(parents=True, exist_ok=True)
    # a fixed date, so a rebuild writes the same bytes
    drawing.library.write_gds(str(out), timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
