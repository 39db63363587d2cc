"""Matched-pair VGS mismatch of sg13_lv_nmos and sg13_lv_pmos against area, from the kit's mismatch library.

Each seed is one ngspice run of diode-connected pairs at every size (mos_tt_mismatch, .option seed);
every instance draws its own delvto, factuo, dw and dl.
"""

import argparse
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sizing import kit

SIDES_UM = (0.5, 1.0, 2.0, 4.0, 8.0)
SEEDS = range(1, 31)
# drain current per square, so every size sits at the same inversion level (gm/id about 20)
CURRENT_PER_SQUARE = {"nmos": 0.5e-6, "pmos": 0.2e-6}
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def deck(device, seed):
    settings = kit.CORNERS["tt"]
    vdd = settings["vdd"]
    name = DEVICES[device]
    lines = [f"matched pairs {device} seed {seed}", kit.library_line("tt", mismatch=True),
             f".option seed={seed}", f".temp {settings['temp']}", f"vdd vdd 0 {vdd}"]
    vectors = []
    for k, side in enumerate(SIDES_UM):
        current = CURRENT_PER_SQUARE[device]
        for half in ("a", "b"):
            node = f"g{k}{half}"
            if device == "nmos":
                lines.append(f"i{k}{half} vdd {node} {current}")
                lines.append(f"x{k}{half} {node} {node} 0 0 {name} w={side}u l={side}u ng=1")
            else:
                lines.append(f"i{k}{half} {node} 0 {current}")
                lines.append(f"x{k}{half} {node} {node} vdd vdd {name} w={side}u l={side}u ng=1")
        lines.append(f"edelta{k} d{k} 0 g{k}a g{k}b 1")
        vectors.append(f"d{k}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc vdd 1.2 1.2 0.1", f"wrdata pairs.dat {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


def pair_statistics(deltas_v, area_um2):
    """Mean and sample sigma (ddof 1) of the pair's VGS difference in mV, and A = sigma sqrt(area) in mV um."""
    deltas = np.asarray(deltas_v, dtype=float) * 1e3
    if deltas.size < 2:
        raise ValueError("need at least two samples")
    sigma = float(np.std(deltas, ddof=1))
    return float(np.mean(deltas)), sigma, sigma * math.sqrt(area_um2)


def seed_run(job):
    device, seed = job
    folder = kit.run(f"mismatch_{device}_{seed}", deck(device, seed))
    table = kit.read_table(folder / "pairs.dat")
    return [float(table[f"d{k}"][0]) for k in range(len(SIDES_UM))]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="sizing/tables")
    arguments = parser.parse_args()

    jobs = [(device, seed) for device in DEVICES for seed in SEEDS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(jobs, pool.map(seed_run, jobs)))

    rows = []
    for device in DEVICES:
        for k, side in enumerate(SIDES_UM):
            deltas = [results[(device, seed)][k] for seed in SEEDS]
            area = side * side
            mean, sigma, pelgrom = pair_statistics(deltas, area)
            rows.append((device, side, side, area, len(deltas), mean, sigma, pelgrom))
    kit.write_csv(
        Path(arguments.out) / "mismatch.csv",
        f"python3 -m sizing.mismatch (make -f sizing/tables.mk tables); mos_tt_mismatch, 27 C, diode-connected "
        f"pairs at {CURRENT_PER_SQUARE['nmos'] * 1e6:g} uA (nmos) and {CURRENT_PER_SQUARE['pmos'] * 1e6:g} uA (pmos) "
        f"a square, seeds {SEEDS.start} to {SEEDS.stop - 1}",
        ["device", "w_um", "l_um", "area_um2", "samples", "mean_mv", "sigma_mv", "a_mv_um"],
        rows, ["{}", "{:g}", "{:g}", "{:g}", "{:d}", "{:.3f}", "{:.3f}", "{:.2f}"])


if __name__ == "__main__":
    main()
