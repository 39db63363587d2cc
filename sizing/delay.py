"""Inverter delay (FO4 and into 20 fF) and transmission-gate on-resistance against width, per corner."""

import argparse
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sizing import kit

WIDTHS_UM = (0.3, 0.5, 1.0, 2.0, 4.0, 8.0)
PMOS_RATIO = 2.0
LENGTH_UM = 0.13
FIXED_LOAD_F = 20e-15
PASS_V = (0.0, 0.05, 0.10, 0.15, 0.20, 0.25, 0.30)
PROBE_V = 1e-3


def inverter(name, inp, out, wn):
    wp = PMOS_RATIO * wn
    return (f"x{name}n {out} {inp} 0 0 sg13_lv_nmos w={wn}u l={LENGTH_UM}u ng=1\n"
            f"x{name}p {out} {inp} vdd vdd sg13_lv_pmos w={wp:g}u l={LENGTH_UM}u ng=1\n")


def delay_deck(corner):
    settings = kit.CORNERS[corner]
    vdd = settings["vdd"]
    lines = [f"inverter delay {corner}", kit.library_line(corner), f".temp {settings['temp']}",
             f"vdd vdd 0 {vdd}",
             f"vin src 0 pulse(0 {vdd} 0.5n 50p 50p 1.5n 4n)"]
    saves = []
    for k, wn in enumerate(WIDTHS_UM):
        # two shaping stages give the device under test a real input edge
        lines.append(f"rsrc{k} src s{k} 100")
        lines.append(inverter(f"shape{k}a", f"s{k}", f"t{k}", wn))
        lines.append(inverter(f"shape{k}b", f"t{k}", f"a{k}", wn))
        lines.append(inverter(f"fo{k}", f"a{k}", f"y{k}", wn))
        for load in range(4):
            lines.append(inverter(f"load{k}_{load}", f"y{k}", f"z{k}_{load}", wn))
        lines.append(inverter(f"cap{k}", f"a{k}", f"c{k}", wn))
        lines.append(f"cload{k} c{k} 0 {FIXED_LOAD_F}")
        saves += [f"a{k}", f"y{k}", f"c{k}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(saves)}", "tran 1p 4n",
              f"wrdata delay.dat {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(lines)


def propagation(time, inp, out, vdd):
    """(tphl, tplh) of an inverting stage at 50% of vdd, from the first input edges after t = 0."""
    half = vdd / 2
    rise_in = kit.crossing(time, inp, half, rising=True)
    tphl = kit.crossing(time, out, half, rising=False, after=rise_in) - rise_in
    fall_in = kit.crossing(time, inp, half, rising=False, after=rise_in)
    tplh = kit.crossing(time, out, half, rising=True, after=fall_in) - fall_in
    return tphl, tplh


def tgate_deck(corner):
    settings = kit.CORNERS[corner]
    vdd = settings["vdd"]
    lines = [f"transmission-gate on-resistance {corner}", kit.library_line(corner), f".temp {settings['temp']}",
             f"vdd vdd 0 {vdd}", "vpass a 0 0"]
    currents = []
    for k, wn in enumerate(WIDTHS_UM):
        # the gate sits between a and a + 1 mV, so i(vprobe) / 1 mV is its conductance
        lines.append(f"vprobe{k} b{k} a {PROBE_V}")
        lines.append(f"x{k}n b{k} vdd a 0 sg13_lv_nmos w={wn}u l={LENGTH_UM}u ng=1")
        lines.append(f"x{k}p b{k} 0 a vdd sg13_lv_pmos w={PMOS_RATIO * wn:g}u l={LENGTH_UM}u ng=1")
        currents.append(f"i(vprobe{k})")
    step = PASS_V[1] - PASS_V[0]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vpass {PASS_V[0]} {PASS_V[-1]} {step}",
              *[f"let r{k} = {PROBE_V} / abs({current})" for k, current in enumerate(currents)],
              f"wrdata ron.dat {' '.join(f'r{k}' for k in range(len(WIDTHS_UM)))}", ".endc", ".end", ""]
    return "\n".join(lines)


def delay_rows(corner):
    vdd = kit.CORNERS[corner]["vdd"]
    folder = kit.run(f"delay_{corner}", delay_deck(corner))
    table = kit.read_table(folder / "delay.dat")
    rows = []
    for k, wn in enumerate(WIDTHS_UM):
        time = table["time"]
        fo4 = propagation(time, table[f"a{k}"], table[f"y{k}"], vdd)
        fixed = propagation(time, table[f"a{k}"], table[f"c{k}"], vdd)
        rows.append((wn, PMOS_RATIO * wn, fo4[0] * 1e12, fo4[1] * 1e12, np.mean(fo4) * 1e12,
                     fixed[0] * 1e12, fixed[1] * 1e12))
    return rows


def tgate_rows(corner):
    folder = kit.run(f"tgate_{corner}", tgate_deck(corner))
    table = kit.read_table(folder / "ron.dat")
    rows = []
    for k, wn in enumerate(WIDTHS_UM):
        for index, vpass in enumerate(table["v-sweep"]):
            rows.append((wn, PMOS_RATIO * wn, vpass, table[f"r{k}"][index]))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS))
    parser.add_argument("--out", default="sizing/tables")
    arguments = parser.parse_args()

    with ThreadPoolExecutor(max_workers=2) as pool:
        delays = list(pool.map(delay_rows, arguments.corners))
        gates = list(pool.map(tgate_rows, arguments.corners))

    for corner, rows in zip(arguments.corners, delays):
        settings = kit.CORNERS[corner]
        kit.write_csv(
            Path(arguments.out) / f"delay_{corner}.csv",
            f"python3 -m sizing.delay (make -f sizing/tables.mk tables); inverter l={LENGTH_UM}u, wp = {PMOS_RATIO:g} wn, "
            f"vdd {settings['vdd']} V, {settings['temp']} C, 50% points",
            ["wn_um", "wp_um", "fo4_tphl_ps", "fo4_tplh_ps", "fo4_ps", "c20f_tphl_ps", "c20f_tplh_ps"],
            rows, ["{:g}", "{:g}", "{:.1f}", "{:.1f}", "{:.1f}", "{:.1f}", "{:.1f}"])
    for corner, rows in zip(arguments.corners, gates):
        settings = kit.CORNERS[corner]
        kit.write_csv(
            Path(arguments.out) / f"tgate_{corner}.csv",
            f"python3 -m sizing.delay (make -f sizing/tables.mk tables); transmission gate l={LENGTH_UM}u, "
            f"wp = {PMOS_RATIO:g} wn, gates at vdd {settings['vdd']} V and 0, {settings['temp']} C, 1 mV across",
            ["wn_um", "wp_um", "vpass_v", "ron_ohm"],
            rows, ["{:g}", "{:g}", "{:.2f}", "{:.1f}"])


if __name__ == "__main__":
    main()
