import subprocess
import sys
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
    values = dict(corner="tt", full_scale=0.150, offset=0.0, eps=0.0, gain_db=80.0, step=0.0234,
                  w1=0.5, w0=0.5, transition=0.0, constant=0.0, fit_rms=0.0, leak=0.0, leak_difference=0.0,
                  noise_frequency=frequency, noise_density=np.full_like(frequency, 100e-9))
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
    width = figures.deadzone_width(p, 0.0, 0.0) / p.full_scale
    assert width == pytest.approx(eps, rel=0.15)


def test_dead_zone_follows_eps():
    narrow = figures.deadzone_width(params(eps=5e-4), 0.0, 0.0)
    wide = figures.deadzone_width(params(eps=1e-3), 0.0, 0.0)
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


def test_dense_points_span_eps_about_the_centre():
    p = params(eps=2e-5)
    points = figures.dense_points(p, 0.05)
    assert points.size == 9
    assert np.diff(points) == pytest.approx(np.full(8, 2e-5 * 0.150 / 4))
    assert points[0] == pytest.approx(0.05 - 2e-5 * 0.150)


def test_white_noise_sequence_has_its_density():
    density = 200e-9
    p = params(noise_density=np.full(41, density))
    sequence = figures.noise_sequence(p, 2 ** 18)
    assert np.std(sequence) == pytest.approx(density * np.sqrt(1 / (2 * figures.PERIOD)), rel=0.02)


def test_flicker_noise_sequence_has_its_slope():
    frequency = np.logspace(-2, 6, 41)
    p = params(noise_frequency=frequency, noise_density=10e-6 / np.sqrt(frequency))
    sequence = figures.noise_sequence(p, 2 ** 20)
    spectrum = np.abs(np.fft.rfft(sequence)) ** 2
    bins = np.fft.rfftfreq(sequence.size, figures.PERIOD)
    low = spectrum[(bins > 10) & (bins < 20)].mean()
    high = spectrum[(bins > 1000) & (bins < 2000)].mean()
    assert low / high == pytest.approx(100, rel=0.3)


def test_white_noise_spread_of_windows():
    # window mean of white noise: density sqrt(fclk / 2) / sqrt(N), well above the quantization here
    window = 2 ** 14
    expected = 20e-6 * np.sqrt(1 / (2 * figures.PERIOD)) / np.sqrt(window) / 0.150 * 1e6
    spread, outputs = figures.conversion_noise(params(eps=1e-5, noise_density=np.full(41, 20e-6)), windows=32, window=window)
    assert outputs.size == 32
    assert spread == pytest.approx(expected, rel=0.3)
    half, _ = figures.conversion_noise(params(eps=1e-5, noise_density=np.full(41, 10e-6)), windows=32, window=window)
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
    totals = blocks.device_noise(CASES / "model_noise_devices.txt")
    assert set(totals) == {"n.xota.xpair.nsg13_lv_pmos", "n.xota.xsink.nsg13_lv_nmos", "n.xfrontend.xrinp1.nr1", "rck"}
    ota = {"xpair": ("pmos", "foldp", "inp", "tail"), "xsink": ("nmos", "foldp", "nbias", "vss")}
    shares = blocks.noise_groups(totals, ota)
    assert shares["ota input pair"] == pytest.approx(0.36, abs=1e-3)
    assert shares["ota nmos sinks and tails"] == pytest.approx(0.64, abs=1e-3)
    assert shares["rin"] == pytest.approx(4e-6, rel=1e-3)
    assert list(shares)[0] == "ota nmos sinks and tails"


def test_device_noise_that_does_not_add_up_fails(tmp_path):
    text = (CASES / "model_noise_devices.txt").read_text().replace("onoise_spectrum = 5.0000001000e-02", "onoise_spectrum = 1.0e-01")
    (tmp_path / "devices.txt").write_text(text)
    with pytest.raises(BadData):
        blocks.device_noise(tmp_path / "devices.txt")
    (tmp_path / "garbled.txt").write_text(text.replace("= 3.0000000000e-02", "= 3.0e-O2"))
    with pytest.raises(BadData):
        blocks.device_noise(tmp_path / "garbled.txt")
