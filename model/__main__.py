"""Command benches: python3 -m model bench (figures at the corner) and python3 -m model agree
(the model against the three 128-clock transistor runs)."""

import os
import sys

import numpy as np

from measure.wrdata import BadData
from model import blocks, figures, loop, parameters

COUNT_RUNS = ("m135", "p40", "p135")


def log_parameters(p, log, groups):
    log(f"parameters at {p.corner}, from the block simulations of this run:")
    # not as 'name = value', which signoff would take for a figure
    for name, (unit, source) in parameters.SOURCES.items():
        log(f"  {name}: {getattr(p, name):.9g} {unit}; {source}")
    density = np.exp(np.interp(0.0, np.log(p.noise_frequency), np.log(p.noise_density)))
    log(f"  input noise at 1 Hz: {density * 1e6:.3f} uV/rtHz (.noise, {parameters.NOISE_SOURCE})")
    for frequency in (1.0, 1e3, 1e5):
        chopped, residue = (np.exp(np.interp(np.log(frequency), np.log(p.noise_frequency), np.log(np.maximum(part, 1e-30))))
                            for part in (p.noise_chopped, p.noise_residue))
        log(f"  at {frequency:g} Hz: {chopped * 1e9:.1f} nV/rtHz of it chopped (first stage), "
            f"{residue * 1e9:.1f} nV/rtHz unchopped")
    log(f"  leak: {p.leak * 1e6:+.3g} uV at the input, unchopped, from {p.leak_current:+.4g} A "
        f"(model_frontend.sp at {p.corner}, both chopper phases); the residue offset {p.offset * 1e6:+.3g} uV excludes it")
    log("  share of the 1 Hz noise power by device group, at the y = 1 null:")
    for group, share in groups.items():
        log(f"    {group}: {share * 100:.1f}%")


def bench(log):
    folder, corner, header, netlist = blocks.environment()
    p, _, groups = blocks.simulate(folder, corner, header, netlist, workers=jobs())
    p.check()
    p.write(folder / "parameters.txt")
    log_parameters(p, log, groups)
    return figures.figures(p, folder, log)


def agree(log):
    folder, corner, header, netlist = blocks.environment()
    # a 128-clock count run takes 15 to 21 minutes on one thread (commit 102930b): 45, as its own bench
    runs = [(name, f"benches/count_{name}.sp", folder / f"count_{name}", 45) for name in COUNT_RUNS]
    p, folders, groups = blocks.simulate(folder, corner, header, netlist, extra=runs, workers=jobs())
    p.check()
    p.write(folder / "parameters.txt")
    log_parameters(p, log, groups)
    model = figures.packet(p)
    results = {}
    differences = []
    for name in COUNT_RUNS:
        run = blocks.count_run(folders[name])
        blocks.write_run(folder / f"run_{name}.txt", run)
        if int(np.sum(run["bits"] > 0)) != run["count"]:
            raise BadData(f"{name}: the bits read at the packets do not add up to the controller's count")
        x = float(figures.effective(p, run["vin_mv"] * 1e-3))
        start = run["v_decide_volts"] / p.step - run["chop_before"] * model.d
        free = loop.Loop(model, v=start, previous=run["bit_before"], chop=run["chop_before"], held=1)
        ones = free.run(x, 128, chops=run["chops"])
        results[f"dcount_{name}"] = ones - run["count"]
        difference, misses = figures.track(p, run, model)
        differences.append(difference)
        log(f"{name}: vin {run['vin_mv']:+.3f} mV, x {x:+.6f}, start {start:+.4f} steps after bit "
            f"{run['bit_before']:+d} and chop {run['chop_before']:+d} (v0_steps {run['v0_steps']:+.3f} at the "
            f"window's start), chop phases from the run's CH, model M = {ones}, transistors M = {run['count']}")
        log(f"  trajectory on the run's own decisions: rms {figures.rms([difference]):.4f} steps, worst "
            f"{np.max(np.abs(difference)):.4f} steps, {misses} of 128 decisions the model would take the other way")
    results["track_rms_steps"] = figures.rms(differences)
    log(f"trajectory, the three runs: rms {results['track_rms_steps']:.4f} steps of {p.step * 1e3:.3f} mV")
    return results


def jobs():
    return max(1, int(os.environ.get("MODEL_JOBS", "3")))


def main(argv):
    commands = {"bench": bench, "agree": agree}
    if len(argv) != 2 or argv[1] not in commands:
        print("usage: python3 -m model bench|agree", file=sys.stderr)
        return 2

    def log(text):
        print(text, file=sys.stderr)

    try:
        results = commands[argv[1]](log)
    except (blocks.SimulationFailed, BadData, parameters.BadParameters, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
