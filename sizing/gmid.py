"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the specification's corners.

Small-signal values are the PSP model's own operating-point outputs (gm, gds, cgg of the kit's
internal device N<name> inside its subcircuit), read along a DC sweep of VGS at VDS = VDD/2, VBS = 0.
"""

import argparse
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sizing import kit

LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 4.0)
WIDTH_UM = 5.0
STEP_V = 0.025
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def figures(id_a, gm, gds, cgg, width_um):
    """gm/ID (1/V), ID/W (uA/um), gm/gds, fT = gm / (2 pi Cgg) (GHz), from operating-point values."""
    id_a = np.abs(np.asarray(id_a, dtype=float))
    gm = np.abs(np.asarray(gm, dtype=float))
    gds = np.abs(np.asarray(gds, dtype=float))
    cgg = np.abs(np.asarray(cgg, dtype=float))
    if np.any(id_a <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
        raise ValueError("zero drain current, gds or cgg")
    return {
        "gm_id": gm / id_a,
        "id_w": id_a * 1e6 / width_um,
        "gm_gds": gm / gds,
        "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
    }


def deck(device, corner, length_um):
    settings = kit.CORNERS[corner]
    vdd = settings["vdd"]
    sign = 1 if device == "nmos" else -1
    name = DEVICES[device]
    internal = f"@n.xm1.n{name}"
    return f"""gm/id sweep {device} {corner} l={length_um}u
{kit.library_line(corner)}
.temp {settings['temp']}
vd d 0 {sign * vdd / 2}
vg g 0 0
xm1 d g 0 0 {name} w={WIDTH_UM}u l={length_um}u ng=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vd) {internal}[gm] {internal}[gds] {internal}[cgg]
dc vg 0 {sign * vdd} {sign * STEP_V}
let id = abs(i(vd))
let gm = {internal}[gm]
let gds = {internal}[gds]
let cgg = {internal}[cgg]
wrdata sweep.dat id gm gds cgg
.endc
.end
"""


def sweep(device, corner, length_um):
    folder = kit.run(f"gmid_{device}_{corner}_l{length_um}", deck(device, corner, length_um))
    table = kit.read_table(folder / "sweep.dat")
    vgs = np.abs(table["v-sweep"])
    keep = vgs > 0.0
    values = figures(table["id"][keep], table["gm"][keep], table["gds"][keep], table["cgg"][keep], WIDTH_UM)
    return [(length_um, v, values["gm_id"][i], values["id_w"][i], values["gm_gds"][i], values["ft_ghz"][i])
            for i, v in enumerate(vgs[keep])]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS))
    parser.add_argument("--out", default="sizing/tables")
    arguments = parser.parse_args()

    jobs = [(device, corner, length) for corner in arguments.corners for device in DEVICES for length in LENGTHS_UM]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: sweep(*job), jobs))

    for corner in arguments.corners:
        for device in DEVICES:
            rows = [row for job, part in zip(jobs, results) if job[:2] == (device, corner) for row in part]
            vds = kit.CORNERS[corner]["vdd"] / 2
            kit.write_csv(
                Path(arguments.out) / f"{device}_{corner}.csv",
                f"python3 -m sizing.gmid (make -f sizing/tables.mk tables); {DEVICES[device]} w={WIDTH_UM}u, "
                f"|vds| = vdd/2 = {vds:.2f} V, vbs = 0, {kit.CORNERS[corner]['temp']} C",
                ["l_um", "vgs_v", "gm_id_per_v", "id_w_ua_per_um", "gm_gds", "ft_ghz"],
                rows,
                ["{:g}", "{:.3f}", "{:.2f}", "{:.4g}", "{:.1f}", "{:.3g}"],
            )


if __name__ == "__main__":
    main()
