"""The datasheet's curves, each drawn from a run folder's own tables."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from datasheet.run import BadRun, bench_source
from measure import count, loop, ota_ac, wrdata

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6.4, 4.2)
DPI = 90


def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise BadRun(f"{folder}: no run folder")
    return folder


def read_columns(path, names):
    """Columns of a text table whose first line names them, each a float array."""
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(names):
        raise BadRun(f"{path}: header is not '{' '.join(names)}'")
    if len(lines) < 3:
        raise BadRun(f"{path}: fewer than two rows")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BadRun(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BadRun(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BadRun(f"{path}: nan or inf in the data")
    return [data[:, column] for column in range(len(names))]


def ota_loop_gain(folder):
    """Frequency, loop gain, unity-gain frequency and phase margin, as ota_ac measured them."""
    frequency, gain = ota_ac.loop_gain_curve(wrdata.read(folder / "ota_tv.txt"), wrdata.read(folder / "ota_ti.txt"))
    ugf, pm = loop.crossover(frequency, gain)
    return frequency, gain, ugf, pm


def ota_loop(run, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in CORNERS:
        folder = corner_folder(run, "ota_ac", corner)
        frequency, gain, ugf, pm = ota_loop_gain(folder)
        dc = ota_ac.dc_gain(wrdata.read(folder / "ota_gain.txt"))
        label = f"{corner}: A {dc:.1f} dB, {ugf / 1e6:.1f} MHz, {pm:.1f} deg"
        top.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        bottom.semilogx(frequency, loop.unwrapped_phase(gain))
    top.axhline(0, color="gray", linewidth=0.5)
    bottom.axhline(-120, color="gray", linewidth=0.5, linestyle="--", label="60 deg of margin")
    bottom.legend(fontsize=7)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=7)
    top.set_title("integrator loop gain at the OTA outputs, extracted OTA (ota_ac)", fontsize=9)
    save(figure, out)


def bias_start(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = wrdata.read(corner_folder(run, "bias_start", corner) / "bias_start.txt")
        (ibias,) = wrdata.need(table, "ibias")
        axis.plot(table["time"] * 1e6, ibias * 1e6, label=corner)
    axis.axvline(10, color="gray", linewidth=0.5, linestyle="--")
    axis.set_xlabel("time (us); the supply ramps from 0 over the first 10 us")
    axis.set_ylabel("IB (uA)")
    axis.legend(fontsize=8)
    axis.set_title("bias current after a 10 us supply ramp (bias_start)", fontsize=9)
    save(figure, out)


def count_transient(run, out, corner="tt", clocks=12):
    table = wrdata.read(corner_folder(run, "count_p135", corner) / "count.txt")
    time = table["time"]
    outp, outn, bit, clock, chop = wrdata.need(table, "v(xmod.outp)", "v(xmod.outn)", "v(bit)", "v(clk)", "v(xmod.ch)")
    measured = count.measure(table)
    t_valid = count.first_rise(time, table["v(valid)"])
    t_start = t_valid - (count.WINDOW - 0.5) * count.PERIOD
    steps = (outn - outp) / count.STEP

    figure, (whole, close) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.2))
    whole.plot(time * 1e6, steps, linewidth=0.6)
    whole.axvspan(t_start * 1e6, t_valid * 1e6, color="tab:green", alpha=0.12, label=f"counted window, M = {measured['count']}")
    whole.set_ylabel("OUTN - OUTP (steps)")
    whole.set_xlabel("time (us)")
    whole.legend(fontsize=7, loc="lower right")
    supply = np.max(bit)
    # chopped when CH changes inside the window, plain when it is held
    inside = (time > t_start) & (time <= t_valid)
    chopped = np.any(np.diff((chop[inside] > supply / 2).astype(int)) != 0)
    mode = "chopped" if chopped else "plain mode, CH held"
    whole.set_title(f"+135 mV at {corner}, {mode}, {bench_source(run, 'count_p135')} (count_p135)", fontsize=9)

    # the close view centres on the window's first zero, since BIT is mostly 1 at +135 mV
    low = np.flatnonzero((time > t_start) & (bit < supply / 2))
    if low.size == 0:
        raise BadRun("count_p135: BIT never fell in the counted window")
    centre = time[low[0]]
    shown = (time >= centre - clocks / 2 * count.PERIOD) & (time <= centre + clocks / 2 * count.PERIOD)
    span = time[shown] * 1e6
    close.plot(span, steps[shown], label="OUTN - OUTP (steps)")
    close.step(span, bit[shown] / supply * 2 - 3, where="post", label="BIT")
    close.plot(span, clock[shown] / supply * 0.8 - 4.5, linewidth=0.6, label="CLK")
    close.step(span, chop[shown] / supply * 0.8 - 6, where="post", linewidth=0.8, label="CH")
    close.set_xlabel("time (us), about the first zero of the counted window")
    close.set_yticks([])
    close.legend(fontsize=7, loc="upper right", ncol=4)
    figure.tight_layout()
    save(figure, out)
    return mode


def inl(run, out, limit):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        vin, deviation = read_columns(corner_folder(run, "model", corner) / "model_inl.txt", ("vin_mv", "deviation_ppm"))
        axis.plot(vin, deviation, marker=".", markersize=3, linewidth=0.8, label=corner)
    for level in (limit, -limit):
        axis.axhline(level, color="gray", linewidth=0.5, linestyle="--")
    axis.set_xlabel("input (mV)")
    axis.set_ylabel("deviation from the fitted line (ppm of 150 mV)")
    axis.legend(fontsize=8)
    axis.set_title("INL over 2^18-clock windows, model at each corner's block parameters", fontsize=9)
    save(figure, out)


def noise(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, density = read_columns(corner_folder(run, "model", corner) / "model_noise_spectrum.txt",
                                          ("frequency_hz", "input_noise_v_per_rthz"))
        axis.loglog(frequency, density * 1e9, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.legend(fontsize=8)
    axis.set_title("input-referred noise, a .noise estimate used by the model", fontsize=9)
    save(figure, out)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
