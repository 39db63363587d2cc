import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from measure.wrdata import BadData
from model import blocks, figures, loop, parameters
from model.parameters import BadParameters, Parameters

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def params(**changes):
    frequency = np.logspace(-2, 6, 41)
    values = dict(corner="tt", full_scale=0.150, offset=0.0, offset_chopped=0.0, eps=0.0, gain_db=80.0,
                  step=0.0234, noise_gain=1.0, offset_gain=1.5, w1=0.5, w0=0.5, transition=0.0, constant=0.0,
                  fit_rms=0.0, leak=0.0, leak_current=0.0, leak_node=0.0, bit_linked=0.0, bit_linked_clocks=4,
                  noise_frequency=frequency,
                  noise_chopped=np.full_like(frequency, 100e-9), noise_residue=np.full_like(frequency, 10e-9))
    values.update(changes)
    return Parameters(**values)


@pytest.mark.parametrize("x", [0.0, 0.1234, -0.5, 0.77, -0.95, 1 / 3])
@pytest.mark.parametrize("start, previous", [(0.0, -1), (0.9, 1), (-1.0, -1), (0.37, 1)])
def test_ideal_loop_counts_within_one(x, start, previous):
    clocks = 1000
    ones = loop.Loop(loop.Packet(), v=start, previous=previous).run(x, clocks)
    assert abs(ones - clocks * (1 + x) / 2) <= 1 + 1e-9


@pytest.mark.parametrize("x", [0.0, 0.1234, -0.95])
@pytest.mark.parametrize("start, previous", [(1.9, 1), (-2.0, -1), (2.0, -1)])
def test_ideal_loop_keeps_its_charge(x, start, previous):
    # with no leak the packets add up to the input exactly: M = N (1 + x) / 2 + (v0 - vN) / 2 + (y[N-1] - y[-1]) / 4
    clocks = 1000
    model = loop.Loop(loop.Packet(), v=start, previous=previous)
    ones = model.run(x, clocks)
    expected = clocks * (1 + x) / 2 + (start - model.v) / 2 + (model.previous - previous) / 4
    assert ones == pytest.approx(expected, abs=1e-9)


def test_leaky_loop_dead_zone_is_eps_wide():
    eps = 1e-3
    p = params(eps=eps)
    width, bounded = figures.deadzone_width(p, 0.0, 0.0)
    assert bounded
    assert width / p.full_scale == pytest.approx(eps, rel=0.15)


def test_dead_zone_follows_eps():
    narrow, _ = figures.deadzone_width(params(eps=5e-4), 0.0, 0.0)
    wide, _ = figures.deadzone_width(params(eps=1e-3), 0.0, 0.0)
    assert wide / narrow == pytest.approx(2, rel=0.2)


def test_transfer_is_input_over_full_scale():
    p = params(offset=0.002)
    vin = np.array([-0.12, -0.04, 0.03, 0.11])
    output = figures.transfer(p, vin, window=2 ** 14)
    assert output == pytest.approx((vin - 0.002) / 0.150, abs=2 / 2 ** 14)


def test_doubled_full_scale_is_caught():
    vin = np.array([-0.12, 0.11])
    right = figures.transfer(params(), vin, window=2 ** 14)
    doubled = figures.transfer(params(full_scale=0.300), vin, window=2 ** 14)
    assert right == pytest.approx(vin / 0.150, abs=2e-4)
    assert not doubled == pytest.approx(vin / 0.150, abs=2e-4)


def test_swapped_packet_sign_is_caught():
    # feedback of the wrong sign runs away, so the count sticks at a rail
    swapped = figures.transfer(params(w1=-0.5, w0=-0.5), np.array([0.03]), window=2 ** 14)
    assert abs(swapped[0] - 0.2) > 0.5


def test_transition_term_bows_the_transfer():
    vin = np.linspace(-0.15, 0.15, 21)
    clean, _, _ = figures.worst_deviation(vin, figures.transfer(params(), vin, window=2 ** 16))
    bowed, _, _ = figures.worst_deviation(vin, figures.transfer(params(transition=2e-4), vin, window=2 ** 16))
    assert clean < 40
    assert bowed > 100


def test_worst_deviation_of_a_known_bow():
    vin = np.linspace(-0.15, 0.15, 41)
    line = vin / 0.15
    for sign in (1, -1):
        bump = np.zeros_like(vin)
        bump[10] = sign * 50e-6
        bump[30] = -sign * 20e-6
        worst, at, _ = figures.worst_deviation(vin, line + bump)
        assert at == pytest.approx(vin[10])
        assert worst == pytest.approx(50 * 40 / 41, rel=0.1)


def test_worst_deviation_refuses_bad_input():
    with pytest.raises(ValueError):
        figures.worst_deviation([0.0, 0.1], [0.0, 0.1])
    with pytest.raises(ValueError):
        figures.worst_deviation([0.0, 0.1, 0.2], [0.0, np.nan, 0.2])


def test_dead_zone_at_the_end_of_the_search_widens_it():
    # the eps-wide zone at 0 searched about 1.2 eps: it reaches the span's lower end at -1.5 eps
    eps = 1e-3
    p = params(eps=eps)
    floor, bounded = figures.deadzone_width(p, 1.2 * eps * 0.150, 0.0, widenings=0)
    assert not bounded
    assert floor / 0.150 == pytest.approx(0.8 * eps, abs=0.15 * eps)
    width, bounded = figures.deadzone_width(p, 1.2 * eps * 0.150, 0.0, widenings=1)
    assert bounded
    assert width / 0.150 == pytest.approx(eps, rel=0.2)


def test_dense_points_span_eps_about_the_centre():
    p = params(eps=2e-5)
    points = figures.dense_points(p, 0.05)
    assert points.size == 9
    assert np.diff(points) == pytest.approx(np.full(8, 2e-5 * 0.150 / 4))
    assert points[0] == pytest.approx(0.05 - 2e-5 * 0.150)


def test_white_noise_sequence_has_its_density():
    density = 200e-9
    p = params()
    sequence = figures.noise_sequence(p.noise_frequency, np.full(41, density), 2 ** 18)
    assert np.std(sequence) == pytest.approx(density * np.sqrt(1 / (2 * figures.PERIOD)), rel=0.02)


def test_flicker_noise_sequence_has_its_slope():
    frequency = np.logspace(-2, 6, 41)
    sequence = figures.noise_sequence(frequency, 10e-6 / np.sqrt(frequency), 2 ** 20)
    spectrum = np.abs(np.fft.rfft(sequence)) ** 2
    bins = np.fft.rfftfreq(sequence.size, figures.PERIOD)
    low = spectrum[(bins > 10) & (bins < 20)].mean()
    high = spectrum[(bins > 1000) & (bins < 2000)].mean()
    assert low / high == pytest.approx(100, rel=0.3)


def test_white_noise_spread_of_windows():
    # window mean of white noise: density sqrt(fclk / 2) / sqrt(N), well above the quantization here
    window = 2 ** 14
    expected = 20e-6 * np.sqrt(1 / (2 * figures.PERIOD)) / np.sqrt(window) / 0.150 * 1e6
    for chopped, residue in ((20e-6, 0.0), (0.0, 20e-6)):
        p = params(eps=1e-5, noise_chopped=np.full(41, chopped), noise_residue=np.full(41, residue))
        spread, outputs = figures.conversion_noise(p, windows=32, window=window)
        assert outputs.size == 32
        # white noise sampled a clock: the chop sign leaves it white, less the transition clocks' half
        assert spread == pytest.approx(expected * (np.sqrt(0.75) if chopped else 1), rel=0.3)
    half, _ = figures.conversion_noise(params(eps=1e-5, noise_chopped=np.full(41, 0.0), noise_residue=np.full(41, 10e-6)),
                                       windows=32, window=window)
    assert spread / half == pytest.approx(2, rel=0.3)


def synthetic_charges(bits, rise, fall, constant=0.0, delay=0.0):
    """Charges a clock from packets that start late by rise or fall, as fractions of the period."""
    charge = []
    for k in range(1, len(bits)):
        previous, present = bits[k - 1], bits[k]
        late = delay + (rise if present > previous else fall if present < previous else 0.0)
        charge.append(-(previous * (0.5 + late) + present * (0.5 - late)) + constant)
    return np.array(bits[1:]), np.array(charge)


@pytest.mark.parametrize("rise, fall", [(3e-5, 1e-5), (1e-5, 3e-5)])
def test_packet_fit_finds_delay_and_asymmetry(rise, fall):
    bits, charge = synthetic_charges(blocks.pattern(), rise, fall, delay=0.03)
    fit = blocks.fit_packets(bits, charge)
    middle = 0.03 + (rise + fall) / 2
    assert fit["w1"] == pytest.approx(0.5 + middle, abs=1e-9)
    assert fit["w0"] == pytest.approx(0.5 - middle, abs=1e-9)
    # a rise adds -2 rise in steps, a fall -2 fall: the transition term is minus their mean difference
    assert fit["transition"] == pytest.approx(-(rise - fall) / 2, abs=1e-9)
    assert fit["constant"] == pytest.approx(0, abs=1e-9)


def test_packet_fit_refuses_a_reversed_packet():
    bits, charge = synthetic_charges(blocks.pattern(), 0, 0)
    with pytest.raises(BadData):
        blocks.fit_packets(bits, -charge)


def test_packet_charges_from_a_table():
    bits = blocks.pattern()
    period = blocks.PERIOD
    time = np.linspace(0, 100e-9 + len(bits) * period, 200001)
    # the packet of bit k runs from the falling edge 350 ns + k T, with no delay
    index = np.clip(np.floor((time - 350e-9) / period).astype(int), 0, len(bits) - 1)
    level = np.where(time < 350e-9, -1, bits[index])
    table = {"time": time, "i(vxp)": -0.375e-6 * level, "i(vxn)": 0.375e-6 * level, "v(bit)": 1.2 * (level > 0)}
    read, charge = blocks.packet_charges(table, clocks=len(bits))
    assert np.array_equal(read, bits)
    fit = blocks.fit_packets(read, charge)
    assert fit["packet_charge"] == pytest.approx(0.75e-6 * period, rel=1e-3)
    assert fit["w1"] == pytest.approx(0.5, abs=2e-3)


def test_parameter_file_round_trip(tmp_path):
    p = params(eps=2e-5, offset=1e-4, w1=0.53, w0=0.47, transition=-1e-6).check()
    p.write(tmp_path / "parameters.txt")
    again = parameters.read(tmp_path / "parameters.txt")
    assert again.eps == pytest.approx(2e-5)
    assert again.w1 == pytest.approx(0.53)
    assert np.allclose(again.noise_density, p.noise_density)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BadParameters):
        parameters.read(tmp_path / "none.txt")


def test_garbled_parameter_file_fails():
    with pytest.raises(BadParameters, match="eps is not a number"):
        parameters.read(CASES / "model_garbled_parameters.txt")


def test_parameter_file_without_a_row_fails(tmp_path):
    text = (CASES / "model_parameters.txt").read_text()
    assert parameters.read(CASES / "model_parameters.txt").eps > 0
    (tmp_path / "short.txt").write_text("\n".join(line for line in text.splitlines() if not line.startswith("w0")))
    with pytest.raises(BadParameters, match="missing w0"):
        parameters.read(tmp_path / "short.txt")


def test_unbalanced_packet_shares_fail():
    with pytest.raises(BadParameters):
        params(w1=0.6, w0=0.5).check()


def test_figures_command_fails_on_a_garbled_file():
    result = subprocess.run([sys.executable, "-m", "model.figures", str(CASES / "model_garbled_parameters.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "eps" in result.stderr


def test_bench_fails_outside_signoff():
    env = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "model", "bench"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


def test_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(blocks.SimulationFailed):
        blocks.run("tests/cases/model_broken.sp", tmp_path / "run", header, header, minutes=1)


def test_front_end_refuses_a_garbled_null(tmp_path):
    (tmp_path / "model_null.txt").write_text((CASES / "model_null_garbled.txt").read_text())
    with pytest.raises(BadData):
        blocks.front_end(tmp_path)


def test_cosim_image_is_linked_into_the_run_folder(tmp_path):
    image = tmp_path / "Design.vvp"
    image.write_text("image")
    folder = tmp_path / "run"
    folder.mkdir()
    line = blocks.link_designs(f'.model ctrl d_cosim simulation="ivlng" sim_args=["{image}"]', folder)
    assert 'sim_args=["design.vvp"]' in line
    assert (folder / "design.vvp").read_text() == "image"
    with pytest.raises(blocks.SimulationFailed):
        blocks.link_designs(f'sim_args=["{tmp_path / "none.vvp"}"]', folder)


def test_device_noise_shares():
    points = blocks.device_noise(CASES / "model_noise_devices.txt")
    assert set(points) == {1.0, 1e5}
    totals = points[1.0]
    assert set(totals) == {"n.xota.xpair.nsg13_lv_pmos", "n.xota.xsink.nsg13_lv_nmos", "n.xfrontend.xrinp1.nr1", "rck"}
    ota = {"xpair": ("pmos", "foldp", "inp", "tail"), "xsink": ("nmos", "foldp", "nbias", "vss")}
    shares = blocks.noise_groups(totals, ota, {"xrinp1": "rin"})
    assert shares["ota input pair"] == pytest.approx(0.36, abs=1e-3)
    assert shares["ota nmos sinks and tails"] == pytest.approx(0.64, abs=1e-3)
    assert shares["rin"] == pytest.approx(4e-6, rel=1e-3)
    assert list(shares)[0] == "ota nmos sinks and tails"


FRONTEND_EXTRACTED = """.subckt frontend VSS INP INN TP TN XP XN OUTP OUTN
X0 rrefn4 rrefn5 VSS rppd l=0.3866m w=2u b=0
X2 XP OUTP cap_cmim l=51.6u w=51.6u
X7 rinp2 rinp3 VSS rppd l=0.3866m w=2u b=0
X14 INN rinn1 VSS rppd l=0.3866m w=2u b=0
X17 TN rrefn1 VSS rppd l=0.3866m w=2u b=0
X18 XP rrefp7 VSS rppd l=0.3788m w=2u b=0
X19 VSS VSS VSS rppd l=0.3866m w=2u b=0
Cw2 INN net_63_0 8.562e-17
.ends
"""


def test_frontend_units_by_their_nets():
    units = blocks.frontend_units(FRONTEND_EXTRACTED)
    assert units == {"x0": "rref", "x2": "cint", "x7": "rin", "x14": "rin", "x17": "rref", "x18": "rref",
                     "x19": "dummy"}
    schematic = ".subckt frontend VSS INP INN TP TN XP XN OUTP OUTN\nxrinp4 rinp3 XP VSS rppd w=2u l=386.6u b=0\n" \
                "xrrefp1 TP rrefp1 VSS rppd w=2u l=386.6u b=0\n.ends frontend\n"
    assert blocks.frontend_units(schematic) == {"xrinp4": "rin", "xrrefp1": "rref"}
    # rin's unit and rref's unit read in the other order give the other groups, not the first's
    swapped = schematic.replace("xrinp4 rinp3", "xrinp4 rrefp3").replace("xrrefp1 TP rrefp1", "xrrefp1 INP rinp1")
    assert blocks.frontend_units(swapped) == {"xrinp4": "rref", "xrrefp1": "rin"}


def test_frontend_units_refuse_a_stray_device_or_no_frontend():
    with pytest.raises(BadData):
        blocks.frontend_units(FRONTEND_EXTRACTED.replace("X7 rinp2 rinp3", "X7 OUTP net_1"))
    with pytest.raises(BadData):
        blocks.frontend_units(FRONTEND_EXTRACTED.replace(".ends", ""))
    with pytest.raises(BadData):
        blocks.frontend_units(".subckt ota A B\n.ends\n")


def test_extracted_frontend_devices_take_their_groups():
    totals = {"n.xfrontend.x14.nr1": 3.0, "n.xfrontend.x17.nr1": 4.0, "rck": 0.0}
    shares = blocks.noise_groups(totals, {}, blocks.frontend_units(FRONTEND_EXTRACTED))
    assert shares["rin"] == pytest.approx(9 / 25)
    assert shares["rref"] == pytest.approx(16 / 25)


def test_device_noise_that_does_not_add_up_fails(tmp_path):
    text = (CASES / "model_noise_devices.txt").read_text().replace("onoise_spectrum = 5.0000001000e-02", "onoise_spectrum = 1.0e-01")
    (tmp_path / "devices.txt").write_text(text)
    with pytest.raises(BadData):
        blocks.device_noise(tmp_path / "devices.txt")
    (tmp_path / "garbled.txt").write_text(text.replace("= 3.0000000000e-02", "= 3.0e-O2"))
    with pytest.raises(BadData):
        blocks.device_noise(tmp_path / "garbled.txt")


def test_dense_points_reach_twice_the_chop_half_period():
    assert figures.DENOMINATOR == 2 * loop.CHOP_CLOCKS
    assert "p1_32" in figures.ratios(32) and "p1_33" not in figures.ratios(32)


def test_ratios_are_every_fraction_up_to_eighths():
    ratios = figures.ratios(8)
    assert len(ratios) == 43
    assert ratios["m3_4"] == pytest.approx(-0.75)
    assert ratios["p2_7"] == pytest.approx(2 / 7)
    assert ratios["0"] == 0.0
    assert "p2_4" not in ratios and "p1_1" not in ratios


@pytest.mark.parametrize("vos", [0.05, -0.05])
def test_chopped_offset_averages_out(vos):
    # 5% of full scale of first-stage offset: gone over whole chop periods, all there in the plain mode
    vin = np.array([-0.1, 0.013, 0.07])
    p = params(offset_chopped=vos * 0.150)
    chopped = figures.transfer(p, vin, window=2 ** 14, chopped=True)
    plain = figures.transfer(p, vin, window=2 ** 14, chopped=False)
    assert chopped == pytest.approx(vin / 0.150, abs=2.5 / 2 ** 14)
    assert plain == pytest.approx(vin / 0.150 - vos, abs=2.5 / 2 ** 14)


@pytest.mark.parametrize("chopped", [True, False])
def test_leak_stays_in_both_modes(chopped):
    # 1e-3 FS of summing-node leak equivalent, out of xp: it raises the null by itself in both modes
    vin = np.array([-0.1, 0.013, 0.07])
    p = params(leak=1e-3 * 0.150, offset_chopped=0.004)
    output = figures.transfer(p, vin, window=2 ** 14, chopped=chopped)
    expected = vin / 0.150 - 1e-3 - (0 if chopped else 0.004 / 0.150)
    assert output == pytest.approx(expected, abs=2.5 / 2 ** 14)


def reference(x, v, previous, chops, vos, d, clocks, comparator="before", share="mean"):
    """The chopped equation by hand, with w1 = w0 = 1/2 and no leak; chops[0] is c[-1]."""
    states, bits = [], []
    for n in range(clocks):
        before, now = chops[n], chops[n + 1]
        seen = before if comparator == "before" else now
        y = 1 if v + seen * d > 0 else -1
        offset = (before + now) / 2 if share == "mean" else now
        v = v + x + offset * vos - (previous + y) / 2
        states.append(v + now * d)
        bits.append(y)
        previous = y
    return np.array(states), np.array(bits)


def test_chop_takes_the_dac_edge_and_the_comparator_the_phase_before():
    # chop edges after clocks 3 and 7; at x = 0.31 from 0.2 a decision follows c[n-1], not c[n]
    model = loop.Packet(vos=0.2, d=0.3, half=4)
    chops = np.array([1, 1, 1, 1, -1, -1, -1, -1, 1, 1, 1, 1])
    runner = loop.Loop(model, v=0.2, previous=-1, chop=1, held=1)
    trace = np.zeros(11)
    runner.run(0.31, 11, chops=chops[1:], trace=trace)
    states, _ = reference(0.31, 0.2, -1, chops, 0.2, 0.3, 11)
    assert trace == pytest.approx(states, abs=1e-12)
    for variant in ({"comparator": "after"}, {"share": "now"}):
        wrong, _ = reference(0.31, 0.2, -1, chops, 0.2, 0.3, 11, **variant)
        assert np.max(np.abs(wrong - states)) > 0.1
    # the free-running sequence is the same one: four clocks a phase
    free = loop.Loop(model, v=0.2, previous=-1, chop=1, held=1)
    free_trace = np.zeros(11)
    free.run(0.31, 11, trace=free_trace)
    assert free_trace == pytest.approx(states, abs=1e-12)


def test_plain_mode_holds_one_phase():
    model = loop.Packet(vos=0.2, d=0.3, chopped=False)
    runner = loop.Loop(model, v=0.2, previous=-1, chop=1, held=1)
    trace = np.zeros(11)
    runner.run(0.31, 11, trace=trace)
    states, _ = reference(0.31, 0.2, -1, np.ones(12), 0.2, 0.3, 11)
    assert trace == pytest.approx(states, abs=1e-12)


def test_chopped_flicker_noise_moves_out_of_the_window():
    # the same 1/f density, once in the first stage and once in the residue; 61 ppm is quantization
    frequency = np.logspace(-2, 6, 41)
    flicker = 200e-6 / np.sqrt(frequency)
    floor = np.full(41, 1e-12)
    first, residue = params(eps=1e-5, noise_chopped=flicker, noise_residue=floor), params(eps=1e-5, noise_chopped=floor, noise_residue=flicker)
    noise = {(name, chopped): figures.conversion_noise(p, windows=16, window=2 ** 14, chopped=chopped)[0]
             for name, p in (("first", first), ("residue", residue)) for chopped in (True, False)}
    assert noise["first", True] < 100
    assert noise["first", False] > 1000
    assert noise["residue", True] > 1000
    assert noise["residue", True] == pytest.approx(noise["residue", False], rel=0.1)


def test_chopped_devices_are_the_first_stage():
    ota = {"xinp": ("pmos", "foldp", "gatep", "tail"), "xsinkn": ("nmos", "foldn", "nbias", "vss"),
           "xcaspp": ("pmos", "firstp", "pcas", "topp"), "xinpass1": ("nmos", "gatep", "ch", "inp"),
           "xoutpassnp": ("nmos", "stagep", "ch", "firstp"), "xcsp": ("nmos", "outp", "stagep", "vss"),
           "xcmsensep": ("nmos", "cmo", "outp", "cmtaila"), "xnbias": ("nmos", "nbias", "nbias", "vss")}
    inside = {name for name in ota if blocks.chopped(f"n.xota.{name}.nsg13_lv_nmos", ota)}
    assert inside == {"xinp", "xsinkn", "xcaspp", "xinpass1"}
    assert not blocks.chopped("n.xfrontend.xrinp1.nr1", ota)


def test_chopped_share_of_the_noise():
    points = blocks.device_noise(CASES / "model_noise_devices.txt")
    ota = {"xpair": ("pmos", "foldp", "gatep", "tail"), "xsink": ("nmos", "foldp", "nbias", "vss"),
           "xsecond": ("nmos", "outp", "stagep", "vss")}
    share = blocks.chopped_share(points, ota, np.array([0.1, 1.0, np.sqrt(1e5), 1e5, 1e6]))
    assert share == pytest.approx([0.999996, 0.999996, 0.749998, 0.5, 0.5], abs=1e-5)
    with pytest.raises(BadData):
        blocks.chopped_share({1.0: points[1.0]}, ota, np.array([1.0]))


def test_chop_gains_from_the_series_source():
    # 1 + Cx/Cint = 1.1 and 1 + Rin/Rref = 1.5; f |Vod/Vin| from the input is 1 / (2 pi Rin Cint)
    input_gain = 1 / (2 * np.pi * 200e3 * 16e-12)
    ramp = 1.5 * input_gain / 100e3
    for sign in (1, -1):
        table = {"frequency": np.array([100e3]), "v(outp)": np.array([sign * (0.55 - 0.5j * ramp)]),
                 "v(outn)": np.array([sign * (-0.55 + 0.5j * ramp)])}
        noise_gain, offset_gain = blocks.chop_gains(table, input_gain)
        assert noise_gain == pytest.approx(1.1)
        assert offset_gain == pytest.approx(1.5)
    table["v(outp)"] = np.conj(table["v(outp)"])
    table["v(outn)"] = np.conj(table["v(outn)"])
    with pytest.raises(BadData):
        blocks.chop_gains(table, input_gain)


def null_table(offset, full_scale, leakp, leakn, vx=0.06, current=0.75e-6):
    """Two servo nulls of one chopper phase, with the input current through the 100 Ohm pins."""
    rows = {"v-sweep": [0.0, 1.0], "v(outp)": [0.56, 0.56], "v(outn)": [0.56, 0.56], "v(xp)": [vx, vx],
            "v(xn)": [vx, vx], "i(vleakp)": [leakp, leakp], "i(vleakn)": [leakn, leakn]}
    nulls = [offset - full_scale, offset + full_scale]
    drop = [-current * 100 / 2, current * 100 / 2]
    rows["v(sigp)"] = [0.025 + null / 2 for null in nulls]
    rows["v(sign)"] = [0.025 - null / 2 for null in nulls]
    rows["v(inp)"] = [sigp - d for sigp, d in zip(rows["v(sigp)"], drop)]
    rows["v(inn)"] = [sign + d for sign, d in zip(rows["v(sign)"], drop)]
    return {name: np.array(values) for name, values in rows.items()}


def test_nulls_of_both_phases_split_offset_and_leak():
    # 200 kOhm seen at the y = 1 nulls; 0.5 nA of leak difference on average is 100 uV at the input
    full_scale = 0.150
    for first, second in ((0.0012, -0.0008), (-0.0008, 0.0012)):
        uncrossed = blocks.chopper_phase(null_table(first, full_scale, 1.2e-9, 0.2e-9, current=(full_scale + first) / 200e3))
        crossed = blocks.chopper_phase(null_table(second, full_scale, 0.7e-9, 0.7e-9, current=(full_scale + second) / 200e3))
        split = blocks.combine_phases(uncrossed, crossed)
        assert split["leak_current"] == pytest.approx(0.5e-9)
        assert split["leak"] == pytest.approx(100e-6)
        assert split["offset_chopped"] == pytest.approx((first - second) / 2)
        assert split["offset"] == pytest.approx(0.0001)
        assert split["full_scale"] == pytest.approx(full_scale)
        assert split["leak_node"] == pytest.approx(1.2e-9)


def test_null_of_one_phase_refuses_nulls_on_one_side():
    with pytest.raises(BadData):
        blocks.chopper_phase(null_table(0.2, 0.15, 0.0, 0.0))


def model_run(p, vin, start, chop_phase, clocks=128, model=None):
    """A count run made by the model itself: its states at every edge, bits and chop phases."""
    model = figures.packet(p) if model is None else model
    chops = np.array([1 if ((k + chop_phase) // 4) % 2 == 0 else -1 for k in range(clocks + 1)])
    runner = loop.Loop(model, v=start, previous=1, chop=chops[0], held=1)
    trace = np.zeros(clocks)
    decisions = []
    state = start
    for k in range(clocks):
        decisions.append(1 if state + chops[k] * model.d > 0 else -1)
        runner.run(float(figures.effective(p, vin)), 1, chops=chops[k + 1:k + 2], decisions=np.array(decisions[-1:]), trace=trace[k:k + 1])
        state = runner.v
    states = np.concatenate(([start + chops[0] * model.d], trace)) * p.step
    bits = np.array(decisions)
    return {"vin_mv": vin * 1e3, "count": int(np.sum(bits > 0)), "bit_before": 1, "chop_before": int(chops[0]),
            "state_volts": states, "bits": bits, "chops": chops[1:]}


def track_limit():
    config = tomllib.loads((ROOT / "signoff/khulomb.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "model_track"]
    assert len(rows) == 1
    return rows[0]["max"]


TRACK_PARAMETERS = dict(eps=2e-5, w1=0.53, w0=0.47, transition=-2e-7, offset_chopped=0.5e-3, noise_gain=1.1)


def test_track_of_the_model_itself_is_exact():
    p = params(**TRACK_PARAMETERS)
    for vin, start, phase in ((-0.135, 0.4, 0), (0.04, -0.8, 2), (0.135, 1.3, 3)):
        run = model_run(p, vin, start, phase)
        difference, misses = figures.track(p, run)
        assert figures.rms([difference]) < 1e-9
        assert misses == 0


@pytest.mark.parametrize("error", ["packet weight 0.9", "full scale 2% high", "full scale 2% low"])
def test_track_limit_fails_a_packet_weight_or_a_full_scale_error(error):
    p = params(**TRACK_PARAMETERS)
    runs = [model_run(p, vin, start, phase) for vin, start, phase in ((-0.135, 0.4, 0), (0.04, -0.8, 2), (0.135, 1.3, 3))]
    copy = {"packet weight 0.9": replace(p, w1=0.9, w0=0.1), "full scale 2% high": replace(p, full_scale=0.150 * 1.02),
            "full scale 2% low": replace(p, full_scale=0.150 * 0.98)}[error]
    rms = figures.rms([figures.track(copy, run)[0] for run in runs])
    assert rms > track_limit()


def test_run_record_round_trip_and_garbles(tmp_path):
    run = model_run(params(**TRACK_PARAMETERS), 0.04, -0.8, 2)
    blocks.write_run(tmp_path / "run.txt", run)
    again = blocks.read_run(tmp_path / "run.txt")
    assert np.array_equal(again["bits"], run["bits"]) and np.array_equal(again["chops"], run["chops"])
    assert again["state_volts"] == pytest.approx(run["state_volts"], rel=1e-8)
    assert again["count"] == run["count"]
    text = (tmp_path / "run.txt").read_text()
    for garble in (text.replace("chop_before", "chop_after"), text.replace(" 1 -1\n", " 2 -1\n", 1),
                   text.replace("\n5 ", "\n7 ", 1), text.replace("e-0", "e-O", 1)):
        (tmp_path / "bad.txt").write_text(garble)
        with pytest.raises(BadData):
            blocks.read_run(tmp_path / "bad.txt")
    with pytest.raises(BadData):
        blocks.read_run(tmp_path / "none.txt")


def count_table(run, period=500e-9, supply=1.2):
    """A count deck's wrdata table for a run: CLK rising at 100 ns + k T, BIT and CH changing at the
    falling edges, VALID rising 2 ns after the edge that samples the window's last bit."""
    clocks = len(run["bits"])
    first = 20                             # the deciding edge's index
    time = np.arange(0, (first + clocks + 4) * period, 1e-9)
    edge = 100e-9 + first * period
    clock = np.where(((time - 100e-9) % period) < period / 2, supply, 0.0)
    index = np.floor((time - edge - period / 2) / period).astype(int)
    bits = np.concatenate(([run["bit_before"]], run["bits"], [1] * 4))
    chops = np.concatenate(([run["chop_before"]], run["chops"], [1] * 4))
    level = np.clip(index + 1, 0, clocks + 4)
    state = np.interp(time, edge + period * np.arange(clocks + 1), run["state_volts"])
    table = {"time": time, "v(clk)": clock, "v(bit)": supply * (bits[level] > 0), "v(xmod.ch)": supply * (chops[level] > 0),
             "v(xmod.outn)": 0.56 + state / 2, "v(xmod.outp)": 0.56 - state / 2,
             "v(valid)": np.where(time > edge + clocks * period + 2e-9, 1.0, 0.0)}
    return table


def test_count_edges_read_a_run_back():
    run = model_run(params(**TRACK_PARAMETERS), 0.04, -0.8, 2)
    read = blocks.count_edges(count_table(run))
    assert np.array_equal(read["bits"], run["bits"])
    assert np.array_equal(read["chops"], run["chops"])
    assert read["bit_before"] == run["bit_before"] and read["chop_before"] == run["chop_before"]
    # the table's 1 ns grid places each edge within half a nanosecond: 3e-5 V of a 23 mV step
    assert read["state_volts"] == pytest.approx(run["state_volts"], abs=1e-4)


def test_count_edges_refuse_a_run_without_ch():
    table = count_table(model_run(params(**TRACK_PARAMETERS), 0.04, -0.8, 2))
    del table["v(xmod.ch)"]
    with pytest.raises(BadData):
        blocks.count_edges(table)
    table = count_table(model_run(params(**TRACK_PARAMETERS), 0.04, -0.8, 2))
    table["v(xmod.ch)"] = table["v(xmod.ch)"] * 0.5
    with pytest.raises(BadData):
        blocks.count_edges(table)


RECORDED_RUNS = ("m135", "p40", "p135")


def recorded():
    p = parameters.read(CASES / "model_parameters.txt")
    return p, [blocks.read_run(CASES / f"model_run_{name}.txt") for name in RECORDED_RUNS]


def test_track_of_the_recorded_transistor_runs_meets_its_limit():
    p, runs = recorded()
    differences = [figures.track(p, run)[0] for run in runs]
    assert figures.rms(differences) < track_limit() / 4
    for run in runs:
        assert int(np.sum(run["bits"] > 0)) == run["count"]


@pytest.mark.parametrize("error", ["packet weight 0.9", "full scale 2% high", "full scale 2% low"])
def test_track_of_the_recorded_runs_fails_a_packet_weight_or_a_full_scale_error(error):
    # the errors applied to a copy of the parameters; the runs are the transistors' own
    p, runs = recorded()
    copy = {"packet weight 0.9": replace(p, w1=0.9, w0=0.1), "full scale 2% high": replace(p, full_scale=p.full_scale * 1.02),
            "full scale 2% low": replace(p, full_scale=p.full_scale * 0.98)}[error]
    assert figures.rms([figures.track(copy, run)[0] for run in runs]) > track_limit()


def test_rms_refuses_nothing_and_not_a_number():
    assert figures.rms([np.array([3.0, -4.0]), np.array([0.0])]) == pytest.approx(np.sqrt(25 / 3))
    with pytest.raises(ValueError):
        figures.rms([np.array([])])
    with pytest.raises(ValueError):
        figures.rms([np.array([1.0, np.nan])])


def reference_loop(x, eps, a, half, clocks, settle=figures.SETTLE):
    """The loop equation in plain python, noise-free, w1 = w0 = 1/2, no offset: at each chop edge v
    gains a y[n-1]. Returns (2M - N) / N over the window after settle clocks."""
    v, previous, chop, held, ones = 0.1, -1.0, 1.0, half, 0
    for n in range(settle + clocks):
        y = 1.0 if v > 0 else -1.0
        following, held = (-chop, 1) if held >= half else (chop, held + 1)
        v = (1 - eps) * v + x + (a * previous if following != chop else 0.0) - (previous + y) / 2
        if n >= settle and y > 0:
            ones += 1
        previous, chop = y, following
    return (2 * ones - clocks) / clocks


def test_planted_bit_linked_charge_moves_the_inl_as_the_loop_equation_gives():
    window, eps, e = 2 ** 15, 2e-4, 12e-6
    # the grid and dense points about 0 and +/-1/2, where the pattern locks to the chop
    vin = np.concatenate((np.linspace(-0.15, 0.15, 13),
                          *(centre + np.arange(-6, 7) * eps * 0.150 / 4 for centre in (-0.075, 0.0, 0.075))))

    def model_inl(charge):
        p = params(eps=eps, bit_linked=charge, bit_linked_clocks=loop.CHOP_CLOCKS)
        return figures.worst_deviation(vin, figures.transfer(p, vin, window=window))[0]

    def reference_inl(charge):
        a = loop.CHOP_CLOCKS * charge / 0.150
        output = [reference_loop(v / 0.150, eps, a, loop.CHOP_CLOCKS, window) for v in vin]
        return figures.worst_deviation(vin, np.array(output))[0]

    clean = model_inl(0.0)
    planted = model_inl(e)
    assert clean == pytest.approx(reference_inl(0.0), abs=0.5)
    assert planted == pytest.approx(reference_inl(e), abs=0.5)
    # the charge widens the dead zones that lock to the chop
    assert planted - clean > 20
    # a factor of 2 or the other sign moves it elsewhere
    for wrong in (2 * e, e / 2, -e):
        assert abs(reference_inl(wrong) - planted) > 5


def test_bit_linked_charge_is_the_same_at_every_half_period():
    # e measured at 4 clocks; at 16 clocks the edge carries the same charge a = 4 e / FS
    p = params(bit_linked=8e-6, bit_linked_clocks=4)
    for half in (4, 8, 16):
        terms = figures.packet(p, half=half)
        assert terms.half == half
        assert terms.edge == pytest.approx(4 * 8e-6 / 0.150)


def test_bit_linked_charge_enters_at_chop_edges_only():
    terms = loop.Packet(edge=0.01, half=4)
    plain = loop.Packet(edge=0.01, half=4, chopped=False)
    for packet, edges in ((terms, 2), (plain, 0)):
        runner = loop.Loop(packet, v=0.0, previous=1, chop=1, held=4)
        # a decision sequence of ones: every packet takes one step out, x = 1 puts it back
        runner.run(1.0, 8, decisions=np.ones(8))
        assert runner.v == pytest.approx(0.01 * edges, abs=1e-12)


@pytest.mark.parametrize("chopped", [True, False])
def test_free_runs_count_as_one_loop_each(chopped):
    # every term nonzero, a count of inputs that is no whole number of lanes, two window lengths
    packet = loop.Packet(eps=2e-5, w1=0.53, w0=0.47, constant=3e-6, transition=-2e-6, vos=4e-4, d=0.05,
                         leak=-1e-6, chopped=chopped, edge=8e-4, half=16)
    inputs = np.random.default_rng(5).uniform(-0.99, 0.99, loop.LANES + 3)
    for clocks, settle in ((2 ** 12, 4096), (3001, 17)):
        together = loop.mean_outputs(packet, inputs, clocks, settle)
        alone = np.array([loop.mean_output(packet, x, clocks, settle) for x in inputs])
        assert np.array_equal(together, alone)
    assert loop.mean_outputs(packet, np.zeros(0), 2 ** 12).size == 0


def test_free_runs_follow_the_input_and_the_packet_sign():
    inputs = np.array([0.3141, -0.2718, 0.1414])
    assert loop.mean_outputs(loop.Packet(), inputs, 2 ** 12) == pytest.approx(inputs, abs=2 / 2 ** 12)
    assert loop.mean_outputs(loop.Packet(), inputs[::-1], 2 ** 12) == pytest.approx(inputs[::-1], abs=2 / 2 ** 12)
    # a chop-edge charge of one sign shifts the mean, of the other sign the other way
    up = loop.mean_outputs(loop.Packet(edge=0.05, half=4), inputs, 2 ** 12)
    down = loop.mean_outputs(loop.Packet(edge=-0.05, half=4), inputs, 2 ** 12)
    assert np.array_equal(up, np.array([loop.mean_output(loop.Packet(edge=0.05, half=4), x, 2 ** 12) for x in inputs]))
    assert np.all(np.abs(up - down) > 4e-3)


def test_noise_inputs_drawn_once_give_the_same_spread():
    p = params(eps=1e-5, noise_chopped=np.full(41, 20e-6), noise_residue=np.full(41, 5e-6))
    inputs = figures.noise_inputs(p, windows=8, window=2 ** 12)
    for chopped in (True, False):
        shared, shared_outputs = figures.conversion_noise(p, windows=8, window=2 ** 12, chopped=chopped, inputs=inputs)
        own, own_outputs = figures.conversion_noise(p, windows=8, window=2 ** 12, chopped=chopped)
        assert shared == own
        assert np.array_equal(shared_outputs, own_outputs)
    with pytest.raises(ValueError):
        figures.conversion_noise(p, windows=16, window=2 ** 12, inputs=inputs)


def test_log_accepts_only_the_decks_own_stop():
    asked = "30: condition met: stop  when v(valid) > 0.5\ndoAnalyses: pause requested\ntran simulation interrupted\n"
    assert blocks.log_trouble(asked) is None
    assert blocks.log_trouble("doAnalyses: pause requested\ntran simulation interrupted\n") == "tran simulation interrupted"
    far = "30: condition met: stop  when v(valid) > 0.5\na\nb\nc\ntran simulation interrupted\n"
    assert blocks.log_trouble(far) == "tran simulation interrupted"
    assert blocks.log_trouble(asked + "Error: no such vector\n") == "Error: no such vector"
    assert blocks.log_trouble("tran simulation(s) aborted\nfatal: trouble\n") == "fatal: trouble"
