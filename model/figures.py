"""INL, dead zones, conversion noise and trajectory of the loop model at one corner's parameters."""

import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

import numpy as np

from model import loop, parameters

PERIOD = 500e-9
WINDOW = 2 ** 18
SETTLE = 4096
RANGE = 0.150                # V, the specification's input range and full scale
GRID = 41
DENOMINATOR = 2 * loop.CHOP_CLOCKS   # dense points at every p/q with q up to 2h, where the pattern locks to the chop
# dead-zone widths are searched up to eighths only: every q up to 2h at 2^21 clocks a point would take
# about 12 core-minutes a corner
DEADZONE_DENOMINATOR = 8
DEADZONE_WINDOW = 2 ** 21
DEADZONE_POINTS = 31         # eps / 10 apart across +/-1.5 eps, widened while a zone fills it
NOISE_WINDOWS = 64
NOISE_INPUT = 0.0185         # V, clear of the dead zones
NOISE_SEED = 20261223
VOS_STRESS = 0.009           # V, the offset row's limit, at the modulator's input


def ratios(denominator=DENOMINATOR):
    """Every p/q in (-1, 1) with q <= denominator, by name: '0', 'p1_2', 'm3_4' ..."""
    values = sorted({Fraction(p, q) for q in range(1, denominator + 1) for p in range(-q + 1, q)})
    return {("0" if r == 0 else f"{'p' if r > 0 else 'm'}{abs(r.numerator)}_{r.denominator}"): float(r)
            for r in values}


CENTRES = ratios()
SEARCHED = ratios(DEADZONE_DENOMINATOR)


def packet(p, chopped=True, stress=0.0, half=loop.CHOP_CLOCKS):
    """The loop's terms in steps. stress adds an ota offset (V at the modulator's input), which the
    chopper turns over in the chopped mode and which stays put in the plain one. half is the chop's
    half-period h in clocks."""
    full_scale = p.full_scale
    # an offset Vos at the input raises the null by Vos, so it enters v with the minus sign
    vos = -(p.offset_chopped + stress) / full_scale
    # the ota sees Vos / (1 + Rin/Rref) at its pins, and steps its output by that times 1 + Cx/Cint
    d = vos * full_scale * p.noise_gain / (p.offset_gain * p.step)
    # a = h e / FS, the charge of one chop edge: the same at any h, taken at the h that e was measured at
    edge = p.bit_linked_clocks * p.bit_linked / full_scale
    return loop.Packet(eps=p.eps, w1=p.w1, w0=p.w0, constant=p.constant, transition=p.transition,
                       vos=vos, d=d, leak=-p.leak / full_scale, chopped=chopped, edge=edge, half=int(half))


def effective(p, vin):
    """Input in steps a clock less the unchopped residue: (Vin - offset) / FS."""
    return (np.asarray(vin, dtype=float) - p.offset) / p.full_scale


def transfer(p, vin, window=WINDOW, chopped=True, stress=0.0):
    """(2M - N) / N for each input, noise-free, each window after its own settling from one start."""
    model = packet(p, chopped, stress)
    return loop.mean_outputs(model, effective(p, vin), window, SETTLE)


def line_fit(vin, output):
    slope, intercept = np.polyfit(vin, output, 1)
    return slope, intercept


def worst_deviation(vin, output):
    """Largest deviation from the least-squares line, in ppm of full scale, and the input it sits at."""
    vin = np.asarray(vin, dtype=float)
    output = np.asarray(output, dtype=float)
    if vin.size < 3 or vin.shape != output.shape:
        raise ValueError("inl: fewer than three points, or unequal lengths")
    if not np.all(np.isfinite(output)):
        raise ValueError("inl: an output is not a number")
    slope, intercept = line_fit(vin, output)
    deviation = (output - (slope * vin + intercept)) * 1e6
    k = int(np.argmax(np.abs(deviation)))
    return float(abs(deviation[k])), float(vin[k]), deviation


def centres(slope, intercept):
    """Inputs where the fitted line gives each p/q: offset, edge error and gain included."""
    return {name: (ratio - intercept) / slope for name, ratio in CENTRES.items()}


def dense_points(p, centre):
    """Points eps/4 apart across +/-eps of the centre, in volts."""
    return centre + np.arange(-4, 5) * p.eps * p.full_scale / 4


def deadzone_width(p, centre, ratio, chopped=True, stress=0.0, widenings=8):
    """Width in volts of the inputs about centre where the output holds the ratio exactly, and whether
    the zone was bounded: one that still fills the span after the widenings gives the span, a floor.

    A window of 2^21 clocks resolves the output to 1e-6 of full scale, a twentieth of eps at 72 dB.
    A zone that reaches either end of the span is searched again over twice the span.
    """
    span = 1.5 * p.eps * p.full_scale
    for _ in range(widenings + 1):
        vin = centre + np.linspace(-span, span, DEADZONE_POINTS)
        output = transfer(p, vin, DEADZONE_WINDOW, chopped, stress)
        locked = np.abs(output - ratio) <= 2.0 / DEADZONE_WINDOW
        if not (locked[0] or locked[-1]):
            return locked.sum() * (vin[1] - vin[0]), True
        span *= 2
    return locked.sum() * (vin[1] - vin[0]), False


def sweep(p, chopped=True, stress=0.0):
    """The 41-point grid over +/-150 mV, then dense points around each p/q of the grid's line."""
    grid = np.linspace(-RANGE, RANGE, GRID)
    grid_output = transfer(p, grid, chopped=chopped, stress=stress)
    slope, intercept = line_fit(grid, grid_output)
    dense = {name: dense_points(p, centre) for name, centre in centres(slope, intercept).items()}
    dense_vin = np.concatenate(list(dense.values()))
    dense_vin = dense_vin[np.abs(dense_vin) <= RANGE]
    vin = np.concatenate((grid, dense_vin))
    output = np.concatenate((grid_output, transfer(p, dense_vin, chopped=chopped, stress=stress)))
    order = np.argsort(vin, kind="stable")
    return vin[order], output[order], (slope, intercept)


def noise_sequence(frequency_points, density_points, clocks, seed=NOISE_SEED, period=PERIOD):
    """Per-clock input noise in volts with the given density, white and 1/f, from a fixed seed.

    The density is interpolated in log-log between the .noise points and held at the ends; a clock's
    sample is the input averaged over that clock, whose one-sided band ends at fclk/2.
    """
    frequency = np.fft.rfftfreq(clocks, period)[1:]
    floor = np.maximum(density_points, 1e-30)
    log_density = np.interp(np.log(frequency), np.log(frequency_points), np.log(floor))
    power = np.exp(2 * log_density)
    generator = np.random.default_rng(seed)
    phase = (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size)) / np.sqrt(2)
    spectrum = np.concatenate(([0.0], np.sqrt(power * clocks / (2 * period)) * phase))
    return np.fft.irfft(spectrum, n=clocks)


def noise_inputs(p, windows=NOISE_WINDOWS, window=WINDOW, seed=NOISE_SEED):
    """The first stage's noise and the unchopped residue's, in steps a clock, each from its own seed."""
    clocks = SETTLE + windows * window
    ota = noise_sequence(p.noise_frequency, p.noise_chopped, clocks, seed) / p.full_scale
    residue = noise_sequence(p.noise_frequency, p.noise_residue, clocks, seed + 1) / p.full_scale
    return ota, residue


def conversion_noise(p, vin=NOISE_INPUT, windows=NOISE_WINDOWS, window=WINDOW, seed=NOISE_SEED, chopped=True,
                     inputs=None):
    """Rms spread of back-to-back windows at one input, in ppm of full scale, quantization included.

    inputs, when given, are noise_inputs of the same windows and seed, drawn once for both modes.
    """
    ota, residue = noise_inputs(p, windows, window, seed) if inputs is None else inputs
    model = loop.Loop(packet(p, chopped), v=0.1)
    x = float(effective(p, vin))
    model.run(x, SETTLE, ota, residue, 0)
    outputs = np.array([(2 * model.run(x, window, ota, residue, SETTLE + k * window) - window) / window
                        for k in range(windows)])
    return float(np.std(outputs, ddof=1) * 1e6), outputs


def track(p, run, model=None):
    """The model driven by a transistor run's own decisions and chop phases from its state at the
    window's first comparator edge: v[n+1] + c[n] d against (OUTN - OUTP)/s at each later edge.

    Returns the differences in steps and the decisions the model's comparator would have taken the
    other way.
    """
    model = packet(p) if model is None else model
    bits = np.asarray(run["bits"], dtype=float)
    chops = np.asarray(run["chops"], dtype=float)
    state = np.asarray(run["state_volts"], dtype=float) / p.step
    if state.size != bits.size + 1 or chops.size != bits.size:
        raise ValueError("track: the run's states, bits and chop phases do not line up")
    start = state[0] - run["chop_before"] * model.d
    loop_model = loop.Loop(model, v=start, previous=run["bit_before"], chop=run["chop_before"], held=1)
    trace = np.zeros(bits.size)
    loop_model.run(float(effective(p, run["vin_mv"] * 1e-3)), bits.size, chops=chops, decisions=bits, trace=trace)
    return trace - state[1:], loop_model.misses


def rms(values):
    values = np.concatenate([np.ravel(value) for value in values])
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("rms: no values, or a value that is not a number")
    return float(np.sqrt(np.mean(values ** 2)))


def inl_figures(p, chopped, stress, log, label):
    vin, output, (slope, intercept) = sweep(p, chopped, stress)
    inl, at, deviation = worst_deviation(vin, output)
    log(f"{label}: {inl:.2f} ppm at {at * 1e3:+.4f} mV over {vin.size} inputs; fitted full scale "
        f"{1 / slope * 1e3:.4f} mV, zero at {-intercept / slope * 1e6:+.3f} uV")
    return inl, vin, deviation, (slope, intercept)


def deadzones(p, line, chopped, stress, log, label):
    """Each p/q's dead zone width, logged; returns the widest in ppm of full scale and its name."""
    slope, intercept = line
    widest, widest_name = -1.0, ""
    for name, centre in centres(slope, intercept).items():
        if name not in SEARCHED:
            continue
        if abs(centre) > RANGE:
            log(f"  {label} dead zone {name}: about {centre * 1e3:+.4f} mV, outside the range, not searched")
            continue
        width, bounded = deadzone_width(p, centre, CENTRES[name], chopped, stress)
        ppm = width / p.full_scale * 1e6
        floor = "" if bounded else "at least "
        log(f"  {label} dead zone {name}: {floor}{width * 1e6:.3f} uV ({floor}{ppm:.1f} ppm) wide about {centre * 1e3:+.6f} mV")
        if ppm > widest:
            widest, widest_name = ppm, name
    return widest, widest_name


def buffered_deadzones(p, stress, line, label):
    lines = []
    return lines, deadzones(p, line, True, stress, lines.append, label)


def figures(p, folder=None, log=print):
    """Every figure of the model bench; with a folder, the curves for the datasheet too.

    The chopped mode is the product's and its figures carry the rows; the plain mode's are printed
    beside them.
    """
    terms = packet(p)
    log(f"eps FS = {p.eps * p.full_scale * 1e6:.3f} uV ({p.eps * 1e6:.1f} ppm); terms in steps: eps {terms.eps:.4g}, "
        f"w1 {terms.w1:.6f}, w0 {terms.w0:.6f}, constant {terms.constant:.3g}, transition {terms.transition:.3g}, "
        f"vos {terms.vos:.3g}, d {terms.d:.3g}, leak {terms.leak:.3g}, a {terms.edge:.3g} at each chop edge "
        f"({terms.half} clocks a phase, from e = {p.bit_linked * 1e6:+.3f} uV at {p.bit_linked_clocks:g} clocks)")
    inl, vin, deviation, line = inl_figures(p, True, 0.0, log, "inl, chopped")
    plain, _, _, plain_line = inl_figures(p, False, 0.0, log, "inl, plain (printed)")
    results = {"inl_ppm": inl, "inl_plain_ppm": plain}

    stressed = {}
    for sign, label in ((1, "p9"), (-1, "m9")):
        stress = sign * VOS_STRESS
        stressed[label] = (stress, inl_figures(p, True, stress, log, f"inl, chopped, {stress * 1e3:+.0f} mV of ota offset"))

    # the three dead-zone searches side by side, each logging into its own list, printed in order
    searches = [(0.0, line, "chopped")] + [(stress, stressed_figures[3], f"chopped {stress * 1e3:+.0f} mV")
                                         for stress, stressed_figures in stressed.values()]
    with ThreadPoolExecutor(max_workers=len(searches)) as pool:
        zones = list(pool.map(lambda search: buffered_deadzones(p, *search), searches))
    for lines, _ in zones:
        for text in lines:
            log(text)

    widest, name = zones[0][1]
    results["deadzone_widest_ppm"] = widest
    log(f"widest dead zone, chopped: {widest:.1f} ppm at {name}")

    worst = 0.0
    for (label, (stress, (inl_stressed, stress_vin, stress_deviation, _))), (_, (zone, zone_name)) in zip(
            stressed.items(), zones[1:]):
        results[f"inl_vos_{label}_ppm"] = inl_stressed
        worst = max(worst, inl_stressed)
        results[f"deadzone_widest_{label}_ppm"] = zone
        log(f"widest dead zone, chopped, {stress * 1e3:+.0f} mV: {zone:.1f} ppm at {zone_name}")
        plain_stressed, _, _, _ = inl_figures(p, False, stress, log, f"inl, plain, {stress * 1e3:+.0f} mV of ota offset (printed)")
        results[f"inl_plain_vos_{label}_ppm"] = plain_stressed
        if folder is not None:
            write_curve(Path(folder) / f"model_inl_vos_{label}.txt", stress_vin, stress_deviation)
    results["inl_offset_ppm"] = worst

    inputs = noise_inputs(p)
    spread, outputs = conversion_noise(p, inputs=inputs)
    results["noise_ppm"] = spread
    log(f"noise, chopped: {spread:.2f} ppm rms over {outputs.size} windows of {WINDOW} clocks at "
        f"{NOISE_INPUT * 1e3:.1f} mV, a .noise estimate (ngspice .noise, white and 1/f, seeds {NOISE_SEED} and "
        f"{NOISE_SEED + 1})")
    plain_spread, _ = conversion_noise(p, chopped=False, inputs=inputs)
    results["noise_plain_ppm"] = plain_spread
    log(f"noise, plain (printed): {plain_spread:.2f} ppm rms, same windows and seeds")

    if folder is not None:
        write_curve(Path(folder) / "model_inl.txt", vin, deviation)
        write_noise(Path(folder) / "model_noise_spectrum.txt", p)
    return results


def write_curve(path, vin, deviation):
    lines = ["vin_mv deviation_ppm"]
    lines += [f"{v * 1e3:.6f} {d:.4f}" for v, d in zip(vin, deviation)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_noise(path, p):
    lines = ["frequency_hz input_noise_v_per_rthz"]
    lines += [f"{f:.6g} {d:.6g}" for f, d in zip(p.noise_frequency, p.noise_density)]
    Path(path).write_text("\n".join(lines) + "\n")
    split = ["frequency_hz chopped_v_per_rthz unchopped_v_per_rthz"]
    split += [f"{f:.6g} {c:.6g} {r:.6g}" for f, c, r in zip(p.noise_frequency, p.noise_chopped, p.noise_residue)]
    Path(path).with_name("model_noise_split.txt").write_text("\n".join(split) + "\n")


def main(argv):
    """python3 -m model.figures PARAMETERS [FOLDER]: the figures from a parameter file alone."""
    if len(argv) not in (2, 3):
        print("usage: python3 -m model.figures PARAMETERS [FOLDER]", file=sys.stderr)
        return 2
    try:
        p = parameters.read(argv[1])
    except parameters.BadParameters as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    folder = Path(argv[2]) if len(argv) == 3 else None
    if folder is not None:
        folder.mkdir(parents=True, exist_ok=True)
    try:
        results = figures(p, folder, log=lambda text: print(text, file=sys.stderr))
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
