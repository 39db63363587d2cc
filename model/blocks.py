"""Block simulations at the corner, through signoff's header and netlist, and the loop parameters
taken from them."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import chop_dynamic, count, loop, ota_ac, wrdata
from measure.edges import crossings
from measure.post import check_log
from model.parameters import Parameters

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 500e-9
VREF = 0.30                  # REFP - REFN of every bench
INPUT_PIN = 100              # Ohm, the model benches' source resistance a pin
EDGE_CLOCKS = 56
EDGE_SETTLE = 8              # clocks left out of the packet fit
PATTERN_SEED = 7


class SimulationFailed(RuntimeError):
    pass


def expand(path, depth=0):
    """A deck's text with every $ROOT include pulled in, so ngspice gets absolute paths only."""
    if depth > 4:
        raise SimulationFailed(f"{path}: includes nested too deep")
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"^\s*\.include\s+\$ROOT/(\S+)", line, flags=re.IGNORECASE)
        if found:
            lines.append(expand(ROOT / found.group(1), depth + 1))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def link_designs(line, folder):
    """d_cosim images are linked into the run folder and named relative to it, since ngspice lowers
    the case of the path it is given."""
    def link(found):
        source = Path(found.group(1))
        target = Path(folder) / source.name.lower()
        if not source.is_file():
            raise SimulationFailed(f"{source}: d_cosim image not built (make rtl)")
        if not target.exists():
            target.symlink_to(source)
        return f'sim_args=["{target.name}"]'
    return re.sub(r'sim_args=\["([^"]+)"\]', link, line)


def prepare(deck, folder, header, netlist):
    """Write the deck into the run folder behind the corner's header and cells.

    The deck's own vdd and vcm are dropped, since the header sets the corner's.
    """
    text = expand(ROOT / deck).splitlines()
    text = [link_designs(line, folder) for line in text]
    body = [line for line in text[1:] if not re.match(r"^\s*\.param\s+(vdd|vcm)\s*=", line, re.IGNORECASE)]
    lines = [text[0], f".include {header}", f".include {netlist}", *body]
    target = Path(folder) / Path(deck).name
    target.write_text("\n".join(lines) + "\n")
    return target


def log_trouble(text):
    """The first line of an ngspice log that voids the run, or None. An interruption counts unless the
    deck's own stop condition asked for it on one of the lines just before (the count decks stop
    after the valid strobe)."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            return line.strip()
        if "simulation interrupted" in lowered:
            asked = any("condition met: stop" in before.lower() for before in lines[max(0, k - 3):k])
            if not asked:
                return line.strip()
    return None


def run(deck, folder, header, netlist, minutes=20):
    """Run one deck in its own folder; a crash, an error line or a time-out fails the model."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = prepare(deck, folder, header, netlist)
    log = folder / "run.log"
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"{deck}: no result within {minutes} minutes") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationFailed(f"{deck}: ngspice exit {result.returncode}, see {log}")
    if trouble := log_trouble(text):
        raise SimulationFailed(f"{deck}: {trouble} ({log})")
    try:
        check_log(log)
    except ValueError as error:
        raise SimulationFailed(str(error)) from None
    return folder


def run_all(jobs, header, netlist, workers):
    """Run (name, deck, folder, minutes) jobs side by side, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, deck, folder, header, netlist, minutes)
                   for name, deck, folder, minutes in jobs}
        return {name: future.result() for name, future in futures.items()}


def null_point(table, level):
    ysel = table["v-sweep"]
    rows = np.flatnonzero(np.abs(ysel - level) < 1e-9)
    if rows.size != 1:
        raise wrdata.BadData(f"front end: no single point at y = {level}")
    return rows[0]


def chopper_phase(table):
    """Offset, full scale, differential leak and input resistance from the nulls of one chopper phase."""
    sigp, sign, inp, inn, outp, outn, xp, xn, leakp, leakn = wrdata.need(
        table, "v(sigp)", "v(sign)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(xp)", "v(xn)",
        "i(vleakp)", "i(vleakn)")
    nulls = {}
    for level in (0.0, 1.0):
        k = null_point(table, level)
        loop.check_servo(outp[k] - outn[k])
        nulls[level] = sigp[k] - sign[k]
    if not nulls[1.0] > 0 > nulls[0.0]:
        raise wrdata.BadData("front end: the nulls at y = 1 and y = 0 are not either side of zero")
    k = null_point(table, 1.0)
    # differential input current through the bench's 100 Ohm pins, and the resistance it sees
    current = ((sigp[k] - inp[k]) - (sign[k] - inn[k])) / INPUT_PIN
    if not current > 0:
        raise wrdata.BadData("front end: no input current at the y = 1 null")
    # the ammeters read current out of xp and xn into the ota's inputs
    return {
        "offset": (nulls[1.0] + nulls[0.0]) / 2,
        "full_scale": (nulls[1.0] - nulls[0.0]) / 2,
        "leak_current": leakp[k] - leakn[k],
        "leak_node": max(leakp[k], leakn[k], key=abs),
        "resistance": ((sigp[k] - sign[k]) - (xp[k] - xn[k])) / current,
        "vx": (xp[k] + xn[k]) / 2,
        "vocm": (outp[k] + outn[k]) / 2,
    }


def front_end(folder, netlist=None):
    """Offsets, full scale, summing-node leak, gains, step and noise from benches/model_frontend.sp.

    The nulls are taken in both chopper phases: their mean less the leak is the unchopped residue,
    half their difference the first stage's offset, which the chopper turns over.
    """
    folder = Path(folder)
    uncrossed = chopper_phase(wrdata.read(folder / "model_null.txt"))
    crossed = chopper_phase(wrdata.read(folder / "model_null_crossed.txt"))
    split = combine_phases(uncrossed, crossed)
    full_scale = split["full_scale"]

    gain_table = wrdata.read(folder / "model_gain.txt")
    outp, outn, xp, xn = wrdata.need(gain_table, "v(outp)", "v(outn)", "v(xp)", "v(xn)")
    # the ota's INP is xn and its INN is xp
    gain = (outp[0] - outn[0]) / (xn[0] - xp[0])
    if gain.real <= 0:
        raise wrdata.BadData("front end: ota output is inverted against its input")
    gain = abs(gain)

    step_table = wrdata.read(folder / "model_step.txt")
    frequency = step_table["frequency"][0]
    outp, outn, sigp, sign = wrdata.need(step_table, "v(outp)", "v(outn)", "v(sigp)", "v(sign)")
    # |Vod / Vin| = 1 / (2 pi f R C) well above the ota's pole, and the step is FS T / (R C)
    integrator = abs((outn[0] - outp[0]) / (sigp[0] - sign[0]))
    step = full_scale * PERIOD * 2 * np.pi * frequency * integrator
    noise_gain, offset_gain = chop_gains(wrdata.read(folder / "model_chop_gain.txt"), frequency * integrator)

    noise = wrdata.read(folder / "model_noise.txt")
    (density,) = wrdata.need(noise, "inoise_spectrum")
    noise_frequency = noise["frequency"]
    if np.any(density <= 0):
        raise wrdata.BadData("front end: input noise is not positive")
    if netlist is None or not Path(netlist).is_file():
        raise wrdata.BadData("noise: no netlist to tell the chopped devices from the rest")
    text = Path(netlist).read_text(errors="replace")
    ota = ota_ac.ota_devices(text)
    front = frontend_units(text)
    points = device_noise(folder / "model_noise_devices.txt")
    if ONE_HERTZ not in points:
        raise wrdata.BadData("noise: no device noise point at 1 Hz")
    groups = noise_groups(points[ONE_HERTZ], ota, front)
    share = chopped_share(points, ota, noise_frequency)

    return {
        **split,
        "gain": gain,
        "step": step,
        "noise_gain": noise_gain,
        "offset_gain": offset_gain,
        "vx": uncrossed["vx"],
        "vocm": uncrossed["vocm"],
        "noise_frequency": noise_frequency,
        "noise_chopped": density * np.sqrt(share),
        "noise_residue": density * np.sqrt(1 - share),
        "noise_groups": groups,
    }


def combine_phases(uncrossed, crossed):
    """The two phases' nulls split into the first stage's offset, the leak and the residue."""
    # a differential current i out of xp needs i R more input to balance: it sits in both nulls
    leak_current = (uncrossed["leak_current"] + crossed["leak_current"]) / 2
    leak = leak_current * (uncrossed["resistance"] + crossed["resistance"]) / 2
    return {
        "offset": (uncrossed["offset"] + crossed["offset"]) / 2 - leak,
        "offset_chopped": (uncrossed["offset"] - crossed["offset"]) / 2,
        "full_scale": (uncrossed["full_scale"] + crossed["full_scale"]) / 2,
        "leak": leak,
        "leak_current": leak_current,
        "leak_node": max(uncrossed["leak_node"], crossed["leak_node"], key=abs),
    }


def chop_gains(table, input_gain):
    """1 + Cx/Cint and 1 + Rin/Rref from Vod over a source in series with the ota's inn pin.

    That source acts as an ota offset: Vod = +/-[(1 + Cx/Cint) - j (1/Rin + 1/Rref) / (w Cint)], and
    input_gain, f |Vod/Vin| from the input, is 1 / (2 pi Rin Cint); their ratio is 1 + Rin/Rref.
    """
    frequency = table["frequency"][0]
    outp, outn = wrdata.need(table, "v(outp)", "v(outn)")
    gain = complex(outp[0] - outn[0])
    if gain.real * gain.imag >= 0:
        raise wrdata.BadData("front end: the series source's gain is not a capacitive step and a ramp of one sign")
    return abs(gain.real), abs(gain.imag) * frequency / input_gain


ONE_HERTZ = 1.0


OTA_GROUPS = (
    ({"inp", "inn", "gatep", "gaten"}, "ota input pair"),
    ({"nbias"}, "ota nmos sinks and tails"),
    ({"cmi"}, "ota fold top sources"),
    ({"ib"}, "ota pmos sources"),
    ({"ncas", "pcas"}, "ota cascodes"),
    ({"stagep", "stagen"}, "ota second stage"),
    ({"outp", "outn", "vref", "cmref", "cmo"}, "ota cmfb"),
)
CELL_GROUPS = (("xdac.", "dac"), ("xbias.", "bias"), ("xcomparator.", "comparator"))
# the front end's units by their nets, since its extracted netlist numbers its devices: a unit of rin
# touches an input or a net of the rin chain, a unit of rref a dac end or a net of the rref chain
FRONTEND_GROUPS = (({"inp", "inn"}, "rin", "rin"), ({"tp", "tn"}, "rref", "rref"))
# the chopped region lies between the input chopper's pair side and the first stage's output, where
# the cascode drains meet; a device that touches the stage nodes or the outputs is outside it
FIRST_STAGE_NETS = {"gatep", "gaten", "foldp", "foldn", "firstp", "firstn", "topp", "topn", "tail"}
OUTSIDE_NETS = {"stagep", "stagen", "outp", "outn", "millerp", "millern"}


def device_noise(path):
    """Each device's output noise density from 'print all' after one-point .noise runs:
    {frequency: {device path: density}}.

    A device's total is the line whose name heads its generators' names (name_flicker, name_body ...).
    """
    path = Path(path)
    if not path.is_file():
        raise wrdata.BadData(f"{path}: no device noise")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.rpartition(" = ")
        try:
            value = float(value)
        except ValueError:
            raise wrdata.BadData(f"{path}:{number}: not 'name = number': '{line}'") from None
        if not equals:
            raise wrdata.BadData(f"{path}:{number}: not 'name = number': '{line}'")
        name = name.strip().lower()
        if name == "frequency":
            points.append((value, {}))
        elif not points:
            raise wrdata.BadData(f"{path}:{number}: a value before the first frequency")
        else:
            points[-1][1].setdefault(name, value)
    if not points:
        raise wrdata.BadData(f"{path}: no noise point")
    result = {}
    for frequency, values in points:
        if "onoise_spectrum" not in values:
            raise wrdata.BadData(f"{path}: no onoise_spectrum at {frequency:g} Hz")
        names = sorted(name for name in values if name.startswith("onoise_") and name != "onoise_spectrum")
        totals = {name[len("onoise_"):]: values[name] for name in names
                  if any(other.startswith(name + "_") for other in names)}
        power = sum(density ** 2 for density in totals.values())
        if abs(power / values["onoise_spectrum"] ** 2 - 1) > 0.02:
            raise wrdata.BadData(f"{path}: device totals do not add up to the output noise at {frequency:g} Hz")
        if frequency in result:
            raise wrdata.BadData(f"{path}: {frequency:g} Hz given twice")
        result[frequency] = totals
    return result


def frontend_units(text):
    """The front end's devices as {instance: group} from a netlist's text: rin, rref or cint."""
    lines = ota_ac.logical_lines(text)
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "frontend"]]
    if len(starts) != 1:
        raise wrdata.BadData(f"netlist: {len(starts)} definitions of subcircuit frontend, expected one")
    units = {}
    for line in lines[starts[0] + 1:]:
        if line.startswith(".ends"):
            return units
        if line.startswith(".subckt"):
            break
        if not line.startswith("x"):
            continue
        positional = [field for field in line.split() if "=" not in field]
        nets = set(positional[1:-1])
        group = "cint" if positional[-1] == "cap_cmim" else "dummy" if nets == {"vss"} else None
        for ends, chain, label in FRONTEND_GROUPS:
            if group is None and (nets & ends or any(net.startswith(chain) for net in nets)):
                group = label
        if group is None:
            raise wrdata.BadData(f"netlist: front end device {positional[0]} is in no unit group, nets {sorted(nets)}")
        units[positional[0]] = group
    raise wrdata.BadData("netlist: subcircuit frontend has no .ends")


def ota_instance(device):
    parts = device.split(".")
    return parts[2] if len(parts) > 2 and parts[1] == "xota" else None


def noise_groups(totals, ota, front):
    """Share of the noise power by device group at one frequency; ota maps its devices to their nets,
    front the front end's devices to their groups."""
    shares = {}
    power = sum(density ** 2 for density in totals.values())
    for device, density in totals.items():
        path = ".".join(device.split(".")[1:])
        group = "bench sources and servo"
        instance = ota_instance(device)
        if instance is not None:
            group = "ota resistors" if device.startswith("r.") else "ota other"
            if instance in ota:
                gate = ota[instance][2]
                group = next((label for nets, label in OTA_GROUPS if gate in nets), group)
        elif path.startswith("xfrontend.") and path.split(".")[1] in front:
            group = front[path.split(".")[1]]
        else:
            group = next((label for prefix, label in CELL_GROUPS if path.startswith(prefix)), group)
        shares[group] = shares.get(group, 0.0) + density ** 2 / power
    return dict(sorted(shares.items(), key=lambda item: -item[1]))


def chopped(device, ota):
    """Whether a device's noise takes the chop sign: an ota mos inside the first stage."""
    instance = ota_instance(device)
    if instance is None or instance not in ota:
        return False
    terminals = set(ota[instance][1:])
    return not terminals & OUTSIDE_NETS and bool(terminals & FIRST_STAGE_NETS)


def chopped_share(points, ota, frequency):
    """The chopped devices' share of the noise power at each frequency, interpolated in log f."""
    known = np.array(sorted(points))
    if known.size < 2:
        raise wrdata.BadData("noise: fewer than two device noise points")
    shares = []
    for point in known:
        totals = points[point]
        power = sum(density ** 2 for density in totals.values())
        shares.append(sum(density ** 2 for device, density in totals.items() if chopped(device, ota)) / power)
    return np.interp(np.log(frequency), np.log(known), np.array(shares))


def pattern(clocks=EDGE_CLOCKS, seed=PATTERN_SEED):
    """Decisions for the packet run: runs of every length up to four, both polarities, then random."""
    fixed = [1, 1, 1, 1, -1, -1, -1, -1, 1, -1, 1, -1, 1, 1, -1, 1, -1, -1, 1, 1, 1, -1, -1, -1]
    random = np.random.default_rng(seed).choice([-1, 1], size=clocks - len(fixed))
    return np.concatenate((fixed, random)).astype(int)


def levels_include(vx, vocm, decisions):
    """The edges deck's include: levels, and the decisions as a pwl changed 50 ns after CK falls."""
    points = ["0 {:d}".format(int(decisions[0]))]
    for k in range(1, len(decisions)):
        change = 400e-9 + (k - 1) * PERIOD
        points.append(f"{change:.4e} {int(decisions[k - 1])} {change + 2e-9:.4e} {int(decisions[k])}")
    pwl = "\n+ ".join(points)
    return f".param vx={vx:.9g}\n.param vocm={vocm:.9g}\nvpattern pattern 0 pwl(\n+ {pwl})\n"


def packet_charges(table, start=100e-9, clocks=EDGE_CLOCKS):
    """Per clock k: the bit that held during packet k and the differential charge from rising edge k
    to rising edge k + 1, which holds the second half of packet k - 1 and the first half of packet k."""
    time = table["time"]
    currentp, currentn, bit = wrdata.need(table, "i(vxp)", "i(vxn)", "v(bit)")
    if time[-1] < start + clocks * PERIOD - 1e-9:
        raise wrdata.BadData("edges: the run ends before its last clock")
    difference = currentp - currentn
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (difference[1:] + difference[:-1]) / 2)))
    edges = start + PERIOD * np.arange(clocks + 1)
    edges[-1] = min(edges[-1], time[-1])
    charge = np.diff(np.interp(edges, time, cumulative))
    # the bit of packet k, read a quarter clock after it starts
    levels = np.interp(start + (np.arange(clocks) + 0.75) * PERIOD, time, bit)
    supply = np.max(bit)
    if supply < 0.9:
        raise wrdata.BadData("edges: BIT never rose")
    if np.any((levels > 0.1 * supply) & (levels < 0.9 * supply)):
        raise wrdata.BadData("edges: BIT is between levels a quarter clock into a packet")
    return np.where(levels > supply / 2, 1, -1), charge


def fit_packets(bits, charge, settle=EDGE_SETTLE):
    """Fit charge[k] = c0 + a1 y[k-1] + a0 y[k] + a11 y[k-1] y[k] and return the packet terms in steps.

    The step is the full-scale packet, -(a1 + a0); w1 and w0 are each half's share of it (1/2 each with
    no edge delay), c a constant charge a clock, t the charge a transition adds against a steady packet.
    """
    bits = np.asarray(bits, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if bits.shape != charge.shape or bits.size < settle + 16:
        raise wrdata.BadData("edges: too few clocks to fit the packets")
    previous, present = bits[settle - 1:-1], bits[settle:]
    terms = np.column_stack((np.ones_like(present), previous, present, previous * present))
    if np.linalg.matrix_rank(terms) < 4:
        raise wrdata.BadData("edges: the decisions do not hold every pair of bits")
    (c0, a1, a0, a11), residual, _, _ = np.linalg.lstsq(terms, charge[settle:], rcond=None)
    full = -(a1 + a0)
    if full <= 0:
        raise wrdata.BadData("edges: y = 1 does not take charge out of the p side")
    fitted = terms @ np.array([c0, a1, a0, a11])
    return {
        "w1": -a1 / full,
        "w0": -a0 / full,
        "transition": a11 / full,
        "constant": -(c0 + a11) / full,
        "packet_charge": full,
        "fit_rms": float(np.sqrt(np.mean((charge[settle:] - fitted) ** 2)) / full),
    }


def edges(folder):
    table = wrdata.read(Path(folder) / "model_edges.txt")
    bits, charge = packet_charges(table)
    if not np.array_equal(bits[EDGE_SETTLE:], pattern()[EDGE_SETTLE:]):
        raise wrdata.BadData("edges: BIT does not follow the comparator's decisions")
    return fit_packets(bits, charge)


def bit_linked(folder):
    """e, the chop edges' bit-linked charge, from chop_dynamic.sp's four runs."""
    figures = chop_dynamic.measure(Path(folder))
    return {"bit_linked": figures["e_uv"] * 1e-6, "bit_linked_clocks": chop_dynamic.HALF_PERIOD}


def parameters(front, packets, corner, chop):
    # finite gain leaves v / A on the summing node, which rin and rref drain
    eps = front["step"] * (1 / front["full_scale"] + 1 / VREF) / front["gain"]
    return Parameters(
        corner=corner,
        full_scale=front["full_scale"],
        offset=front["offset"],
        offset_chopped=front["offset_chopped"],
        eps=eps,
        gain_db=20 * np.log10(front["gain"]),
        step=front["step"],
        noise_gain=front["noise_gain"],
        offset_gain=front["offset_gain"],
        w1=packets["w1"],
        w0=packets["w0"],
        transition=packets["transition"],
        constant=packets["constant"],
        fit_rms=packets["fit_rms"],
        leak=front["leak"],
        leak_current=front["leak_current"],
        leak_node=front["leak_node"],
        bit_linked=chop["bit_linked"],
        bit_linked_clocks=chop["bit_linked_clocks"],
        noise_frequency=front["noise_frequency"],
        noise_chopped=front["noise_chopped"],
        noise_residue=front["noise_residue"],
    )


def simulate(folder, corner, header, netlist, extra=(), workers=2):
    """The front end first (the edges run holds its null levels), then the edges and the chop's
    bit-linked charge beside any extra runs."""
    folder = Path(folder)
    front_folder = run("benches/model_frontend.sp", folder / "frontend", header, netlist)
    front = front_end(front_folder, netlist)
    (folder / "edges").mkdir(parents=True, exist_ok=True)
    (folder / "edges" / "model_levels.inc").write_text(levels_include(front["vx"], front["vocm"], pattern()))
    jobs = [("edges", "benches/model_edges.sp", folder / "edges", 20),
            ("chop", "benches/chop_dynamic.sp", folder / "chop_dynamic", 45), *extra]
    folders = run_all(jobs, header, netlist, workers)
    packets = edges(folders.pop("edges"))
    chop = bit_linked(folders.pop("chop"))
    return parameters(front, packets, corner, chop), folders, front["noise_groups"]


def count_run(folder):
    """Input, count and start of a 128-clock transistor run, with its integrator state at each
    comparator edge of the window and the bit and chop phase of each packet."""
    folder = Path(folder)
    table = wrdata.read(folder / "count.txt")
    figures = count.measure(table)
    figures.update(count_edges(table))
    return figures


def count_edges(table, clocks=count.WINDOW):
    """The window's rising clock edges, from the one that decides its first packet: the state
    (OUTN - OUTP) at each of the clocks + 1 edges, and the bit and CH of the packet that starts at the
    falling edge after each of the first clocks, read a quarter clock into it; bit and CH before the
    first packet too."""
    time = table["time"]
    outn, outp, bit, clock, ch = wrdata.need(table, "v(xmod.outn)", "v(xmod.outp)", "v(bit)", "v(clk)", "v(xmod.ch)")
    supply = float(np.max(clock))
    if supply < 0.9:
        raise wrdata.BadData("count run: CLK never rose")
    t_valid = count.first_rise(time, table["v(valid)"])
    # the rising edge before the first counted packet: its state decides that packet
    t_decide = t_valid - clocks * count.PERIOD
    rises = crossings(time, clock, supply / 2, rising=True)
    k = int(np.argmin(np.abs(rises - t_decide))) if rises.size else 0
    if not rises.size or abs(rises[k] - t_decide) > count.PERIOD / 4 or rises.size < k + clocks + 1:
        raise wrdata.BadData("count run: no rising clock edge for every decision of the window")
    edges_t = rises[k:k + clocks + 1]
    if np.any(np.abs(np.diff(edges_t) - count.PERIOD) > count.PERIOD / 50):
        raise wrdata.BadData("count run: the clock edges are not one period apart")

    def levels(signal, name, times):
        value = np.interp(times, time, signal)
        if np.any((value > 0.1 * supply) & (value < 0.9 * supply)):
            raise wrdata.BadData(f"count run: {name} between levels where it is read")
        return np.where(value > supply / 2, 1, -1)

    packets = edges_t[:clocks] + 0.75 * count.PERIOD
    bits = levels(bit, "BIT", packets)
    chops = levels(ch, "CH", packets)
    before = levels(bit, "BIT", edges_t[:1])[0]
    chop_before = levels(ch, "CH", edges_t[:1])[0]
    return {
        "edge_times": edges_t,
        "state_volts": np.interp(edges_t, time, outn - outp),
        "bits": bits,
        "chops": chops,
        "bit_before": int(before),
        "chop_before": int(chop_before),
        "v_decide_volts": float(np.interp(edges_t[0], time, outn - outp)),
    }


RUN_KEYS = ("vin_mv", "count", "bit_before", "chop_before")


def write_run(path, run):
    """A count run's record for the model's trajectory: its input, count, start and, for each edge,
    the state in volts and the bit and chop phase of the packet that follows (none after the last)."""
    lines = [f"{key} = {run[key]:.12g}" for key in RUN_KEYS]
    lines.append("edge state_volts bit chop")
    for k, state in enumerate(run["state_volts"]):
        following = (int(run["bits"][k]), int(run["chops"][k])) if k < len(run["bits"]) else (0, 0)
        lines.append(f"{k} {state:.9e} {following[0]:d} {following[1]:d}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_run(path):
    path = Path(path)
    if not path.is_file():
        raise wrdata.BadData(f"{path}: no run record")
    run, rows = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("edge ") or line.startswith("#"):
            continue
        try:
            if " = " in line:
                key, _, value = line.partition(" = ")
                if key not in RUN_KEYS:
                    raise ValueError
                run[key] = float(value)
            else:
                edge, state, bit, chop = line.split()
                rows.append((int(edge), float(state), int(bit), int(chop)))
        except ValueError:
            raise wrdata.BadData(f"{path}:{number}: not a run line: '{line}'") from None
    missing = [key for key in RUN_KEYS if key not in run]
    if missing or len(rows) < 2:
        raise wrdata.BadData(f"{path}: missing {', '.join(missing) or 'edges'}")
    edges = np.array(rows)
    if not np.array_equal(edges[:, 0], np.arange(len(rows))) or not np.all(np.isfinite(edges[:, 1])):
        raise wrdata.BadData(f"{path}: edges out of order or a state that is not a number")
    if not np.all(np.abs(edges[:-1, 2:]) == 1) or np.any(edges[-1, 2:] != 0):
        raise wrdata.BadData(f"{path}: a bit or chop phase other than +1 and -1")
    for key in ("count", "bit_before", "chop_before"):
        run[key] = int(run[key])
    run["state_volts"] = edges[:, 1]
    run["bits"] = edges[:-1, 2].astype(int)
    run["chops"] = edges[:-1, 3].astype(int)
    return run


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationFailed(f"not run by signoff: {', '.join(missing)} unset")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
