"""INL, dead zones and conversion noise of the loop model at one corner's parameters."""

import sys
from pathlib import Path

import numpy as np

from model import loop, parameters

PERIOD = 500e-9
WINDOW = 2 ** 18
SETTLE = 4096
RANGE = 0.150                # V, the specification's input range and full scale
GRID = 41
CENTRES = {"0": 0.0, "p1_2": 0.5, "m1_2": -0.5, "p1_3": 1 / 3, "m1_3": -1 / 3}
DEADZONE_WINDOW = 2 ** 21
DEADZONE_POINTS = 31         # eps / 10 apart across +/-1.5 eps
NOISE_WINDOWS = 64
NOISE_INPUT = 0.0185         # V, clear of the dead zones
NOISE_SEED = 20261223
VOS_STRESS = 0.009           # V, the offset row's limit


def packet(p):
    return loop.Packet(eps=p.eps, w1=p.w1, w0=p.w0, constant=p.constant, transition=p.transition)


def effective(p, vin, offset=None):
    """Input in steps a clock: (Vin - Vos) / FS."""
    offset = p.offset if offset is None else offset
    return (np.asarray(vin, dtype=float) - offset) / p.full_scale


def transfer(p, vin, offset=None, window=WINDOW):
    """(2M - N) / N for each input, noise-free, each window after its own settling from one start."""
    model = packet(p)
    return np.array([loop.mean_output(model, x, window, SETTLE) for x in effective(p, vin, offset)])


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


def centres(p, slope, intercept):
    """Inputs where the fitted line gives 0, +/-1/2 and +/-1/3: offset, edge error and gain included."""
    return {name: (ratio - intercept) / slope for name, ratio in CENTRES.items()}


def dense_points(p, centre):
    """Points eps/4 apart across +/-eps of the centre, in volts."""
    return centre + np.arange(-4, 5) * p.eps * p.full_scale / 4


def deadzone_width(p, centre, ratio, offset=None):
    """Width in volts of the inputs about centre where the output holds the ratio exactly.

    A window of 2^21 clocks resolves the output to 1e-6 of full scale, a twentieth of eps at 72 dB.
    """
    span = 1.5 * p.eps * p.full_scale
    vin = centre + np.linspace(-span, span, DEADZONE_POINTS)
    output = transfer(p, vin, offset, DEADZONE_WINDOW)
    locked = np.abs(output - ratio) <= 2.0 / DEADZONE_WINDOW
    return locked.sum() * (vin[1] - vin[0])


def sweep(p, offset=None):
    """The 41-point grid over +/-150 mV, then dense points around each centre of the grid's line."""
    grid = np.linspace(-RANGE, RANGE, GRID)
    grid_output = transfer(p, grid, offset)
    slope, intercept = line_fit(grid, grid_output)
    dense = {name: dense_points(p, centre) for name, centre in centres(p, slope, intercept).items()}
    dense_vin = np.concatenate(list(dense.values()))
    dense_vin = dense_vin[np.abs(dense_vin) <= RANGE]
    vin = np.concatenate((grid, dense_vin))
    output = np.concatenate((grid_output, transfer(p, dense_vin, offset)))
    order = np.argsort(vin, kind="stable")
    return vin[order], output[order], (slope, intercept)


def noise_sequence(p, clocks, seed=NOISE_SEED, period=PERIOD):
    """Per-clock input noise in volts with the .noise density, white and 1/f, from a fixed seed.

    The density is interpolated in log-log between the .noise points and held at the ends; a clock's
    sample is the input averaged over that clock, whose one-sided band ends at fclk/2.
    """
    frequency = np.fft.rfftfreq(clocks, period)[1:]
    log_density = np.interp(np.log(frequency), np.log(p.noise_frequency), np.log(p.noise_density))
    power = np.exp(2 * log_density)
    generator = np.random.default_rng(seed)
    phase = (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size)) / np.sqrt(2)
    spectrum = np.concatenate(([0.0], np.sqrt(power * clocks / (2 * period)) * phase))
    return np.fft.irfft(spectrum, n=clocks)


def conversion_noise(p, vin=NOISE_INPUT, windows=NOISE_WINDOWS, window=WINDOW, seed=NOISE_SEED):
    """Rms spread of back-to-back windows at one input, in ppm of full scale, quantization included."""
    clocks = SETTLE + windows * window
    noise = noise_sequence(p, clocks, seed) / p.full_scale
    model = loop.Loop(packet(p), v=0.1)
    x = float(effective(p, vin))
    model.run(x, SETTLE, noise, 0)
    outputs = np.array([(2 * model.run(x, window, noise, SETTLE + k * window) - window) / window
                        for k in range(windows)])
    return float(np.std(outputs, ddof=1) * 1e6), outputs


def figures(p, folder=None, log=print):
    """Every figure of the model bench; with a folder, the curves for the datasheet too."""
    vin, output, (slope, intercept) = sweep(p)
    inl, at, deviation = worst_deviation(vin, output)
    results = {"inl_ppm": inl}
    log(f"inl: {inl:.2f} ppm at {at * 1e3:+.4f} mV over {vin.size} inputs; fitted full scale "
        f"{1 / slope * 1e3:.4f} mV, zero at {-intercept / slope * 1e6:+.3f} uV")

    for name, centre in centres(p, slope, intercept).items():
        width = deadzone_width(p, centre, CENTRES[name])
        results[f"deadzone_{name}_uv"] = width * 1e6
        log(f"dead zone {name}: {width * 1e6:.3f} uV wide about {centre * 1e3:+.6f} mV "
            f"(eps FS = {p.eps * p.full_scale * 1e6:.3f} uV)")

    spread, outputs = conversion_noise(p)
    results["noise_ppm"] = spread
    log(f"noise: {spread:.2f} ppm rms over {outputs.size} windows of {WINDOW} clocks at "
        f"{NOISE_INPUT * 1e3:.1f} mV, a .noise estimate (ngspice .noise, white and 1/f, seed {NOISE_SEED})")

    for sign, label in ((1, "p9"), (-1, "m9")):
        stress_vin, stress_output, _ = sweep(p, sign * VOS_STRESS)
        stress, stress_at, stress_deviation = worst_deviation(stress_vin, stress_output)
        results[f"inl_vos_{label}_ppm"] = stress
        log(f"inl with {sign * VOS_STRESS * 1e3:+.0f} mV offset: {stress:.1f} ppm at {stress_at * 1e3:+.2f} mV")
        inside = np.abs(stress_vin) <= p.full_scale - VOS_STRESS
        linear, linear_at, _ = worst_deviation(stress_vin[inside], stress_output[inside])
        log(f"  over the linear range +/-{(p.full_scale - VOS_STRESS) * 1e3:.2f} mV (FS - |Vos|) alone: "
            f"{linear:.1f} ppm at {linear_at * 1e3:+.2f} mV")
        if folder is not None:
            write_curve(Path(folder) / f"model_inl_vos_{label}.txt", stress_vin, stress_deviation)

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
    for name, value in figures(p, folder, log=lambda text: print(text, file=sys.stderr)).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
