"""The loop's parameters, with the simulation each came from, and their file."""

from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

SOURCES = {
    "full_scale": ("V", "model_frontend.sp: half the difference of the input nulls at y = 1 and y = 0, no mismatch, mean of the two chopper phases"),
    "offset": ("V", "model_frontend.sp: mean of the input nulls of the two chopper phases less the leak; unchopped residue, no mismatch"),
    "offset_chopped": ("V", "model_frontend.sp: half the difference of the input nulls, ch high less ch low; the first stage's, takes the chop sign"),
    "eps": ("1", "leak a clock, step (1/FS + 1/Vref) / A, with A from gain_db"),
    "gain_db": ("dB", "model_frontend.sp: ota gain at 1 Hz at its pins, servo null at y = 1"),
    "step": ("V", "model_frontend.sp: FS T 2 pi f |Vod/Vin| at 1 kHz, the differential step a clock"),
    "noise_gain": ("1", "model_frontend.sp: 1 + Cx/Cint, the real part of Vod over a source in series with the ota's inn pin, 100 kHz"),
    "offset_gain": ("1", "model_frontend.sp: 1 + Rin/Rref, an ota offset at the modulator's input; that source's integrating part against the input's"),
    "w1": ("1", "model_edges.sp: share of the packet before the rising edge that follows its start"),
    "w0": ("1", "model_edges.sp: share of the packet after that rising edge, from the delay through rref"),
    "transition": ("1", "model_edges.sp: packet charge a transition adds, rise and fall alike, in steps"),
    "constant": ("1", "model_edges.sp: packet charge a clock independent of the bit, in steps"),
    "fit_rms": ("1", "model_edges.sp: rms residue of the packet fit, in steps"),
    "leak": ("V", "model_frontend.sp: leak_current times the input resistance, at the modulator's input; unchopped"),
    "leak_current": ("A", "model_frontend.sp: p less n summing-node current into the ota, null at y = 1, mean of the two chopper phases"),
    "leak_node": ("A", "model_frontend.sp: largest current from one summing node into the ota, null at y = 1, either phase"),
    "bit_linked": ("V", "chop_dynamic.sp: e, half the difference of the chopped nulls with the bit before every chop edge 0 and 1, no mismatch; the charge each chop edge leaves for y[n-1], input-referred over the half-period"),
    "bit_linked_clocks": ("clocks", "chop_dynamic.sp: the chop half-period at which e was measured; a = clocks e / FS at each chop edge, whatever the model's half-period"),
}
NOISE_SOURCE = ("model_frontend.sp: .noise, input-referred to the differential input, white and 1/f, "
                "split into the chopped first stage's devices and the unchopped rest by each device's share")


class BadParameters(ValueError):
    pass


@dataclass
class Parameters:
    corner: str
    full_scale: float
    offset: float
    offset_chopped: float
    eps: float
    gain_db: float
    step: float
    noise_gain: float
    offset_gain: float
    w1: float
    w0: float
    transition: float
    constant: float
    fit_rms: float
    leak: float
    leak_current: float
    leak_node: float
    bit_linked: float
    bit_linked_clocks: float
    noise_frequency: np.ndarray = field(repr=False)
    noise_chopped: np.ndarray = field(repr=False)
    noise_residue: np.ndarray = field(repr=False)

    @property
    def noise_density(self):
        return np.hypot(self.noise_chopped, self.noise_residue)

    def check(self):
        for name in SOURCES:
            value = getattr(self, name)
            if not np.isfinite(value):
                raise BadParameters(f"{name} is not a number")
        if not 0.1 < self.full_scale < 0.2:
            raise BadParameters(f"full scale {self.full_scale * 1e3:.2f} mV is outside 100 to 200 mV")
        if not 0 <= self.eps < 0.01:
            raise BadParameters(f"leak {self.eps:.3g} a clock is outside 0 to 0.01")
        if abs(self.w1 + self.w0 - 1) > 1e-6:
            raise BadParameters(f"packet shares {self.w1:.6f} and {self.w0:.6f} do not add up to one")
        if not 0 < self.w0 < 1:
            raise BadParameters(f"packet share w0 = {self.w0:.4f} is outside 0 to 1")
        if not 1 <= self.noise_gain < 2:
            raise BadParameters(f"noise gain 1 + Cx/Cint = {self.noise_gain:.4f} is outside 1 to 2")
        if abs(self.bit_linked) > 1e-3:
            raise BadParameters(f"bit-linked chop charge {self.bit_linked * 1e6:.1f} uV is outside +/-1 mV")
        if self.bit_linked_clocks < 1 or self.bit_linked_clocks != int(self.bit_linked_clocks):
            raise BadParameters(f"bit-linked charge measured at {self.bit_linked_clocks:g} clocks, not a whole half-period")
        if not 1 < self.offset_gain < 3:
            raise BadParameters(f"offset gain 1 + Rin/Rref = {self.offset_gain:.4f} is outside 1 to 3")
        frequency, chopped, residue = self.noise_frequency, self.noise_chopped, self.noise_residue
        if frequency.ndim != 1 or frequency.size < 3 or frequency.shape != chopped.shape or chopped.shape != residue.shape:
            raise BadParameters("noise: fewer than three points, or unequal columns")
        if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
            raise BadParameters("noise: frequencies are not positive and increasing")
        for name, density in (("chopped", chopped), ("residue", residue)):
            if np.any(~np.isfinite(density)) or np.any(density < 0):
                raise BadParameters(f"noise: a {name} density is negative or not a number")
        if np.any(self.noise_density <= 0):
            raise BadParameters("noise: a density is not positive")
        return self

    def lines(self):
        yield f"corner = {self.corner}"
        for name, (unit, source) in SOURCES.items():
            yield f"{name} = {getattr(self, name):.12g}  # {unit}, {source}"
        yield f"# noise: frequency in Hz, chopped and unchopped density in V/rtHz; {NOISE_SOURCE}"
        for frequency, chopped, residue in zip(self.noise_frequency, self.noise_chopped, self.noise_residue):
            yield f"noise {frequency:.9g} {chopped:.9g} {residue:.9g}"

    def write(self, path):
        Path(path).write_text("\n".join(self.lines()) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BadParameters(f"{path}: no parameter file")
    values = {}
    noise = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        if line.startswith("noise "):
            try:
                frequency, chopped, residue = (float(item) for item in line.split()[1:])
            except ValueError:
                raise BadParameters(f"{path}:{number}: not a noise point (frequency, chopped, unchopped): '{raw}'") from None
            noise.append((frequency, chopped, residue))
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or (name not in SOURCES and name != "corner"):
            raise BadParameters(f"{path}:{number}: not a parameter line: '{raw}'")
        if name in values:
            raise BadParameters(f"{path}:{number}: {name} given twice")
        if name == "corner":
            values[name] = value.strip()
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise BadParameters(f"{path}:{number}: {name} is not a number: '{value.strip()}'") from None
    missing = [name for name in ("corner", *SOURCES) if name not in values]
    if missing:
        raise BadParameters(f"{path}: missing {', '.join(missing)}")
    if not noise:
        raise BadParameters(f"{path}: no noise points")
    noise = np.array(noise)
    names = {item.name for item in fields(Parameters)}
    values = {name: value for name, value in values.items() if name in names}
    return Parameters(**values, noise_frequency=noise[:, 0], noise_chopped=noise[:, 1], noise_residue=noise[:, 2]).check()
