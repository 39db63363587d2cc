import datetime
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# ip/frontend.spice: rin 4 units a side, rref 8 units a side (the last 378.8u long), cint 4 units a side
RESISTOR_W = 2.0
UNIT_L = 386.6
SHORT_L = 378.8
CAP = 51.6

# one row of strips, left to right: a dummy at each end, and the units mirror-symmetric about the
# row's centre, so each of rin p, rin n, rref p and rref n has its centroid there (linear gradients
# cancel in every ratio); p and n, rin and rref units are mixed along the row, no more than two alike
# side by side
HALF = ["Rp", "Rn", "Ip", "In", "Rp", "Rn", "Rn", "Rp", "In", "Ip", "Rn", "Rp"]
ROW = ["dummy"] + HALF + HALF[::-1] + ["dummy"]

# each resistor's units in series, from its first terminal to its summing node, by position in ROW;
# the chains run so that xp ends on the right of the row (units 22 and 24) and xn on the left (units 4
# and 2), one position short of mirror images; the short unit of each rref is its last, at the summing
# node's end of the row
CHAINS = {
    "Ip": ("INP", "XP", "rinp", [3, 10, 15, 22]),
    "In": ("INN", "XN", "rinn", [21, 16, 9, 4]),
    "Rp": ("TP", "XP", "rrefp", [1, 5, 8, 12, 13, 17, 20, 24]),
    "Rn": ("TN", "XN", "rrefn", [23, 19, 18, 14, 11, 7, 6, 2]),
}

# cint: two columns of four over the row, p and n in a checkerboard, so both sides share one centroid; the summing
# nodes' buses run up the channel between the columns (xn left, xp right), each cap's top plate on a
# short topmetal1 leg; a cap whose bus is across the channel passes under the other bus on metal5,
# and the columns mirror each other with p and n exchanged, so each bus has two direct legs and two
# crossings. Bottom plates leave on metal5 to the outer sides: outp on the inner bus, outn outside.
CAP_COLUMNS = [["XN", "XP", "XN", "XP"], ["XP", "XN", "XP", "XN"]]
PORTS = ["VSS", "INP", "INN", "TP", "TN", "XP", "XN", "OUTP", "OUTN"]

# layers
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL4: (50, 25), TOPMETAL1: (126, 25)}

STRIP_PITCH = 3.0     # 2 um strips, 1 um apart
PITCH = 0.6           # metal2 track pitch
TRACK = 0.3
STUB = 0.26
TAP_GAP = 3.0         # substrate tie strips beside the dummies
CAP_GAP = 4.0         # between cap units in a column
CHANNEL = 10.5        # from the channel's centre to each column's mim edge
BUS = 4.0             # summing-node bus centre from the channel's centre
LEG = 3.0             # topmetal1 leg width
CROSS = 7.8           # crossing leg's via from the channel's centre (its pad keeps 1.8 um from the near bus)
CROSS_RISE = 8.0      # crossing legs off the cap's middle
OUT_BUS = (3.0, 5.5)  # outp and outn buses beyond the columns' bottom plates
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


def via_stack(cell, x, y, lowest, highest):
    """vias from metal lowest to metal highest (1 to 5), each metal a 0.4 um pad."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for level in range(lowest, highest + 1):
        square(cell, metals[level - 1], x, y, 0.4)
    for level in range(lowest, highest):
        square(cell, vias[level - 1], x, y, 0.19)


def top_via(cell, x, y):
    """metal5 up to topmetal1, as in the ota's cap landings."""
    square(cell, TOPVIA1, x, y, 0.42)
    square(cell, METAL5, x, y, 0.8)


def check_chains():
    for group, (_, _, _, units) in CHAINS.items():
        if sorted(units) != [k for k, name in enumerate(ROW) if name == group]:
            raise SystemExit(f"{group}: chain {units} is not the row's units")
        if len(units) % 2:
            raise SystemExit(f"{group}: an odd chain would end at the row's foot")


def links():
    """Every net between strip heads: (net, side, [positions]); side 'top' or 'foot'."""
    nets = {}
    for group, (start, end, stem, units) in CHAINS.items():
        nets.setdefault((start, "top"), []).append(units[0])
        nets.setdefault((end, "top"), []).append(units[-1])
        for k in range(len(units) - 1):
            # unit k runs down when k is even, so its link to the next is at the foot
            nets[(f"{stem}{k + 1}", "foot" if k % 2 == 0 else "top")] = [units[k], units[k + 1]]
    return nets


def draw():
    check_chains()
    library = gdstk.Library("khulomb", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("frontend")
    library.add(top)
    unit = pcell(library, "rppd", w=um(RESISTOR_W), l=um(UNIT_L), b="0")
    short = pcell(library, "rppd", w=um(RESISTOR_W), l=um(SHORT_L), b="0")
    short_units = {CHAINS[group][3][-1] for group in ("Rp", "Rn")}

    # the strips, all starting at y = 0; heads' metal1 centres
    heads = {}
    for k, _ in enumerate(ROW):
        cell = short if k in short_units else unit
        x = k * STRIP_PITCH
        top.add(gdstk.Reference(cell, (snap(x), 0)))
        boxes = sorted(shapes(cell, METAL1), key=lambda box: box[1])
        heads[k] = (x + RESISTOR_W / 2, boxes[0], boxes[-1])
    row_right = (len(ROW) - 1) * STRIP_PITCH + RESISTOR_W
    centre = row_right / 2
    head_top = max(box[3] for _, _, box in heads.values())

    # tracks over the row (top heads) and under it (foot heads), one a net; the summing nodes share the
    # outermost top track, xn left of the centre and xp right of it
    nets = links()
    top_nets = [net for net, side in nets if side == "top" and net not in ("XP", "XN")]
    foot_nets = [net for net, side in nets if side == "foot"]
    tracks = {}
    for k, net in enumerate(top_nets):
        tracks[(net, "top")] = head_top + 1.0 + k * PITCH
    y_sum = head_top + 1.0 + len(top_nets) * PITCH
    tracks[("XP", "top")] = tracks[("XN", "top")] = y_sum
    for k, net in enumerate(foot_nets):
        tracks[(net, "foot")] = -1.0 - k * PITCH

    bus_x = {"XN": centre - BUS, "XP": centre + BUS}
    for (net, side), units in nets.items():
        y_track = tracks[(net, side)]
        xs = []
        for position in units:
            x, foot, head = heads[position]
            box = head if side == "top" else foot
            y_head = (box[1] + box[3]) / 2
            rect(top, METAL1, x - STUB / 2, min(y_head, y_track - 0.2), x + STUB / 2, max(y_head, y_track + 0.2))
            square(top, VIA1, x, y_track, 0.19)
            xs.append(x)
        if net in bus_x:
            xs.append(bus_x[net])
            via_stack(top, bus_x[net], y_track, 2, 5)
            top_via(top, bus_x[net], y_track)
        rect(top, METAL2, min(xs) - 0.3, y_track - TRACK / 2, max(xs) + 0.3, y_track + TRACK / 2)
        label(top, METAL2, net, min(xs), y_track)

    # dummies: both heads on the substrate ties beside them
    y_low = min(box[1] for _, box, _ in heads.values())
    tap = pcell(library, "ptap1", w=um(1), l=um(snap(head_top - y_low)))
    tap_m1 = shapes(tap, METAL1)[0]
    for position, x_tap in ((0, -TAP_GAP), (len(ROW) - 1, row_right + TAP_GAP - 1)):
        top.add(gdstk.Reference(tap, (snap(x_tap), snap(y_low))))
        x, foot, head = heads[position]
        for box in (foot, head):
            rect(top, METAL1, min(x_tap + tap_m1[0], x), box[1], max(x_tap + tap_m1[2], x), box[3])
    label(top, METAL1, "VSS", -TAP_GAP + 0.5, (y_low + head_top) / 2)

    # cint above the tracks
    cap = pcell(library, "cmim", w=um(CAP), l=um(CAP))
    y_cap0 = y_sum + 6.0
    y_caps = [y_cap0 + r * (CAP + CAP_GAP) for r in range(4)]
    y_cap_top = y_caps[-1] + CAP
    for column, (side, nets_in_column) in enumerate(zip((-1, 1), CAP_COLUMNS)):
        x_cap = centre + CHANNEL if side > 0 else centre - CHANNEL - CAP
        edge_in = x_cap if side > 0 else x_cap + CAP
        edge_out = x_cap + CAP if side > 0 else x_cap
        near = "XP" if side > 0 else "XN"
        for y, net in zip(y_caps, nets_in_column):
            top.add(gdstk.Reference(cap, (snap(x_cap), snap(y))))
            y_mid = y + CAP / 2
            if net == near:
                rect(top, TOPMETAL1, edge_in, y_mid - LEG / 2, bus_x[net] - side * 1.0, y_mid + LEG / 2)
            else:
                # the two columns' crossings share rows: the left one runs above the row's middle, the
                # right one below it
                x_via, y_leg = centre + side * CROSS, y_mid - side * CROSS_RISE
                rect(top, TOPMETAL1, edge_in, y_leg - LEG / 2, x_via - side * 1.0, y_leg + LEG / 2)
                top_via(top, x_via, y_leg)
                rect(top, METAL5, x_via, y_leg - 0.4, bus_x[net], y_leg + 0.4)
                top_via(top, bus_x[net], y_leg)
            # bottom plate out to its bus on metal4
            output = "OUTP" if net == "XP" else "OUTN"
            x_bus = edge_out + side * OUT_BUS[0 if output == "OUTP" else 1]
            rect(top, METAL5, edge_out, y_mid - 1.0, x_bus + side * 0.5, y_mid + 1.0)
            for dx in (-0.21, 0.21):
                for dy in (-0.21, 0.21):
                    square(top, VIA4, x_bus + dx, y_mid + dy, 0.19)

    # summing-node buses up the channel, from the track to the top cap's leg
    for net, x in bus_x.items():
        rect(top, TOPMETAL1, x - 1.0, y_sum - 1.0, x + 1.0, y_caps[-1] + CAP / 2 + CROSS_RISE + LEG / 2)
        label(top, TOPMETAL1, net, x, y_sum)

    # output buses: metal4 up each outer side, joined over the caps (outp inside outn)
    x_left_plate, x_right_plate = centre - CHANNEL - CAP, centre + CHANNEL + CAP
    for output, k, rise in (("OUTP", 0, 2.0), ("OUTN", 1, 4.0)):
        xl, xr = x_left_plate - OUT_BUS[k], x_right_plate + OUT_BUS[k]
        for x in (xl, xr):
            rect(top, METAL4, x - 0.5, y_caps[0] + 10.0, x + 0.5, y_cap_top + rise + 0.5)
        rect(top, METAL4, xl - 0.5, y_cap_top + rise - 0.5, xr + 0.5, y_cap_top + rise + 0.5)
        label(top, METAL4, output, centre, y_cap_top + rise)

    drawn = {text.text for text in top.labels}
    missing = [port for port in PORTS if port not in drawn]
    if missing:
        raise SystemExit(f"ports not drawn: {' '.join(missing)}")
    return library, top


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "frontend.gds")
    library, top = draw()
    out.parent.mkdir(parents=True, exist_ok=True)
    # a fixed date, so a rebuild writes the same bytes
    library.write_gds(str(out), timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
