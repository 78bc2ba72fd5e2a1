# ==============================================================================
# blocks.py  --  block runs that parameterize the converter model
# ==============================================================================
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from papwin import converter, measure, spice
from papwin.converter import BenchError
from papwin.loop import ROOM_C

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches/model"
CHIP_FILE = ROOT / "papwin/chip_temperature.json"
CHIP_TARGET = "make chip-temperature"
RESISTORS = "libs.tech/ngspice/models/resistors_mod.lib"

DRIVE_HZ = measure.DRIVE_HZ
PERIOD_S = measure.PERIOD_S
HARMONICS = np.arange(1, 100, 2)
FREQUENCIES = HARMONICS * DRIVE_HZ
SWEEP = "lin 50 500k 49.5meg"
NOISE_TBRIDGE = 27
CHIP_TEMPERATURES = (-40.0, -15.0, 27.0, 65.0, 85.0)
NOMINAL_CODE = 1
FLICKER_OFFSET_HZ = 100.0
# well above the comparator's offset in any mismatch sample, so every edge resolves
COMPARATOR_INPUT_V = 0.05
WORKERS = 2

# Leak window, as benches/leak.sp but 5 samples in place of 16. At tt the
# first 5 of 8 samples give 736.1 us against 737.6 us from all 8.
LEAK_FIRST_S = 11.9e-6
LEAK_SAMPLES = 5
LEAK_START_MIN_V = 0.02
LEAK_RESIDUAL_MAX = 0.05
# Mismatch moves integrator1's output common mode up to 31 mV off the replica's
# reference at ss_cold, past the 20 mV that benches/leak.sp allows without
# mismatch. This guard refuses a common-mode loop that does not regulate.
LEAK_OUTPUT_CM_MAX_V = 0.05

# Figures of the model's integrator2 are read where the integrating path
# dominates and where the proportional path dominates.
INTEGRATOR2_W2_HZ = 5e3
INTEGRATOR2_ALPHA2_HZ = 100e3
INTEGRATOR2_SWEEP = "dec 20 1k 10meg"
INTEGRATOR2_POINTS = 81

# Bounds of a believable result
DRIVER_OHM = (20.0, 5e3)
BIAS_IB1_A = (2e-6, 10e-6)
BIAS_IB2_SHARE = (0.3, 0.5)
BIAS_VCMI_V = (0.15, 0.4)
BRIDGE_NYQUIST_SHARE = (0.5, 1.02)
ON_OHM = (200.0, 20e3)
ISLAND_F = (0.1e-12, 5e-12)



# ------------------------------------------------------------------------------
# Figures at each chip temperature
# ------------------------------------------------------------------------------
# Every figure that moves with chip temperature, its group and how a sample
# takes the nominal die's change with temperature. Magnitudes set by a
# device's strength (impedances, delays, gains, currents, time constants)
# scale, so a sample takes the relative change. vcmi and the non-overlap are
# levels and differences whose mismatch offset does not scale, so a sample
# adds the nominal die's change to them.

FIGURES = {
    "zin": ("input impedance", "relative"),
    "on_resistance_ohm": ("on-resistance", "relative"),
    "island_capacitance_f": ("on-resistance", "relative"),
    "tau1_s": ("leak", "relative"),
    "a2": ("integrator2", "relative"),
    "w2": ("integrator2", "relative"),
    "alpha2": ("integrator2", "relative"),
    "drive_rise_s": ("edges", "relative"),
    "drive_fall_s": ("edges", "relative"),
    "trigger_delay_s": ("edges", "relative"),
    "comparator_delay_s": ("edges", "relative"),
    "ck_on_s": ("chopper clocks", "relative"),
    "ck_off_s": ("chopper clocks", "relative"),
    "ckb_on_s": ("chopper clocks", "relative"),
    "ckb_off_s": ("chopper clocks", "relative"),
    "nonoverlap_s": ("chopper clocks", "additive"),
    "drive_ohm": ("bias and driver", "relative"),
    "ib1_a": ("bias and driver", "relative"),
    "vcmi_v": ("bias and driver", "additive"),
}
GROUPS = tuple(dict.fromkeys(group for group, _ in FIGURES.values()))


def chip_label(temperature):
    return f"{'m' if temperature < 0 else ''}{abs(temperature):g}c"


def interpolate(temperatures, values, at):
    """Values at the chip temperatures `at`, from the quartic through the figures at
    the five run temperatures (first axis), real and imaginary parts apart. A
    smooth interpolant is used because a piecewise-linear one puts kinks at
    -15, 27 and 65 C, which the seventh-order polynomial and the trim would read
    as nonlinearity. Fewer run temperatures give a polynomial of lower order."""
    temperatures = np.asarray(temperatures, dtype=float)
    values = np.asarray(values)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if temperatures.ndim != 1 or temperatures.size == 0 or values.shape[:1] != temperatures.shape:
        raise BenchError("interpolation needs one row of figures at each run temperature")
    if len(set(temperatures.tolist())) != temperatures.size or not np.all(np.isfinite(values)):
        raise BenchError("interpolation needs distinct temperatures and finite figures")
    if temperatures.size == 1:
        return np.repeat(values, at.size, axis=0)
    scale = (temperatures - ROOM_C) / 100
    where = (at - ROOM_C) / 100
    basis = np.vander(scale, temperatures.size, increasing=True)
    flat = values.reshape(temperatures.size, -1)
    coefficients = np.linalg.solve(basis, flat.astype(complex) if np.iscomplexobj(flat) else flat)
    result = np.vander(where, temperatures.size, increasing=True) @ coefficients
    return result.reshape((at.size,) + values.shape[1:])


def carry_change(room, nominal, temperatures, kind):
    """A sample's figure at every chip temperature from its own at 27 C and the
    nominal die's figures at the same temperatures."""
    temperatures = np.asarray(temperatures, dtype=float)
    nominal = np.asarray(nominal)
    row = np.flatnonzero(np.isclose(temperatures, ROOM_C))
    if row.size != 1:
        raise BenchError("the nominal die's figures must hold 27 C")
    base = nominal[row[0]]
    if kind == "relative":
        if np.any(base == 0):
            raise BenchError("a relative change from a figure of zero")
        return np.asarray(room)[None] * (nominal / base)
    if kind == "additive":
        return np.asarray(room)[None] + (nominal - base)
    raise BenchError(f"unknown kind of change {kind!r}")


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Blocks:
    harmonics: np.ndarray
    frequencies: np.ndarray
    temperatures: np.ndarray
    codes: np.ndarray
    bridge_y: np.ndarray
    bridge_yout: np.ndarray
    chip_temperatures: np.ndarray
    chip: dict
    chip_source: str
    noise_total: np.ndarray
    noise_bridge: np.ndarray
    noise_opamp: np.ndarray
    flicker_rsil: float
    bridge_y_held: np.ndarray = None
    notes: list = field(default_factory=list)

    def check(self):
        """Raise BenchError on a wrong shape, a NaN, or a value of the wrong sign.
        Every delay and the non-overlap must be positive: an edge that arrives
        before its cause, or clocks that overlap, is a fault."""
        count = len(HARMONICS)
        if not np.array_equal(np.asarray(self.harmonics), HARMONICS):
            raise BenchError("harmonics must be the odd numbers from 1 to 99")
        if not np.allclose(self.frequencies, FREQUENCIES, rtol=1e-9, atol=0):
            raise BenchError("frequencies must be the harmonics times 500 kHz")
        temperatures, codes = np.asarray(self.temperatures), np.asarray(self.codes)
        if temperatures.ndim != 1 or temperatures.size == 0 or codes.ndim != 1 or codes.size == 0:
            raise BenchError("temperatures and codes must be non-empty lists")
        if not set(codes.tolist()) <= {0, 1, 2, 3}:
            raise BenchError(f"trim codes {codes.tolist()} outside 0 to 3")
        chips = np.asarray(self.chip_temperatures, dtype=float)
        if chips.ndim != 1 or chips.size == 0 or not np.any(np.isclose(chips, ROOM_C)):
            raise BenchError("the chip temperatures must be a list that holds 27 C")
        shapes = {
            "bridge_y": (codes.size, temperatures.size, count),
            "bridge_yout": (codes.size, temperatures.size, count),
            "noise_total": (2, count),
            "noise_bridge": (2, count),
            "noise_opamp": (2, count),
        }
        if self.bridge_y_held is not None:
            shapes["bridge_y_held"] = (temperatures.size, count)
        for name, shape in shapes.items():
            value = np.asarray(getattr(self, name))
            if value.shape != shape:
                raise BenchError(f"{name} has shape {value.shape}, expected {shape}")
            if not np.all(np.isfinite(value)):
                raise BenchError(f"{name} holds a value that is not finite")
        if sorted(self.chip) != sorted(FIGURES):
            raise BenchError(f"chip figures {sorted(set(self.chip) ^ set(FIGURES))} missing or unknown")
        chip_shapes = {"zin": (2, count), "on_resistance_ohm": (2,)}
        for name, value in self.chip.items():
            value = np.asarray(value)
            if value.shape != (chips.size,) + chip_shapes.get(name, ()):
                raise BenchError(f"{name} has shape {value.shape} at {chips.size} chip temperatures")
            if not np.all(np.isfinite(value)):
                raise BenchError(f"{name} holds a value that is not finite")
            if name != "zin" and not np.all(value > 0):
                raise BenchError(f"{name} holds {value.min()}, where only a positive number makes sense")
        positive = {"flicker_rsil": self.flicker_rsil}
        for name in ("noise_total", "noise_bridge", "noise_opamp"):
            positive[name] = float(np.min(getattr(self, name)))
        for name, value in positive.items():
            if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
                raise BenchError(f"{name} is {value}, where only a positive number makes sense")
        if not self.chip_source or not isinstance(self.chip_source, str):
            raise BenchError("chip_source must say where the figures at each chip temperature came from")
        if not self.notes or not all(isinstance(line, str) and line for line in self.notes):
            raise BenchError("notes must be a list of lines")
        return self

    def at(self, name, temperatures):
        """A chip figure interpolated to the given chip temperatures."""
        return interpolate(self.chip_temperatures, self.chip[name], temperatures)

    def room(self, name):
        """A chip figure at 27 C."""
        row = int(np.flatnonzero(np.isclose(self.chip_temperatures, ROOM_C))[0])
        return np.asarray(self.chip[name])[row]

    def to_json(self, path):
        Path(path).write_text(json.dumps({item.name: _plain(getattr(self, item.name)) for item in fields(self)},
                                         indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        record = json.loads(Path(path).read_text())
        names = {item.name for item in fields(cls)}
        if set(record) != names:
            raise BenchError(f"{path}: fields {sorted(set(record) ^ names)} missing or unknown")
        for name in ("bridge_y", "bridge_yout", "bridge_y_held"):
            if record[name] is not None:
                record[name] = _complex_pairs(record[name], f"{path}: {name}")
        record["chip"] = {name: (_complex_pairs(value, f"{path}: zin") if name == "zin"
                                 else np.asarray(value, dtype=float)) for name, value in record["chip"].items()}
        for name in ("harmonics", "codes"):
            record[name] = np.asarray(record[name], dtype=int)
        for name in ("frequencies", "temperatures", "chip_temperatures", "noise_total", "noise_bridge",
                     "noise_opamp"):
            record[name] = np.asarray(record[name], dtype=float)
        return cls(**record).check()


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, np.ndarray) and np.iscomplexobj(value):
        return np.stack([value.real, value.imag], axis=-1).tolist()
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.floating):
        return float(value)
    return value


def _complex_pairs(value, name):
    pairs = np.asarray(value, dtype=float)
    if pairs.ndim < 2 or pairs.shape[-1] != 2:
        raise BenchError(f"{name} must hold [re, im] pairs")
    return pairs[..., 0] + 1j * pairs[..., 1]


# Echo lines
# ------------------------------------------------------------------------------

def echo_rows(text, tag, keys, values):
    """Rows 'tag key... value...' of a log, by key tuple. Each key must appear
    exactly once, and every row must hold exactly `values` finite numbers."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 1 + keys + values:
            raise BenchError(f"{tag}: {len(words) - 1} fields, expected {keys + values}: {line.strip()[:80]}")
        try:
            key = tuple(float(word) for word in words[1:1 + keys])
            numbers = np.array([float(word) for word in words[1 + keys:]])
        except ValueError:
            raise BenchError(f"{tag}: unreadable line: {line.strip()[:80]}") from None
        if not np.all(np.isfinite(numbers)):
            raise BenchError(f"{tag}: a value that is not finite: {line.strip()[:80]}")
        if key in rows:
            raise BenchError(f"{tag}: {key} appears twice")
        rows[key] = numbers
    return rows


def expect_rows(rows, tag, wanted):
    missing = [key for key in wanted if key not in rows]
    extra = [key for key in rows if key not in wanted]
    if missing or extra:
        raise BenchError(f"{tag}: rows {missing} missing, {extra} unexpected")
    return [rows[key] for key in wanted]


def complex_rows(text, tag, wanted, count):
    """Complex vectors echoed as a '<tag>_re' row and a '<tag>_im' row."""
    keys = len(wanted[0])
    real = expect_rows(echo_rows(text, f"{tag}_re", keys, count), f"{tag}_re", wanted)
    imag = expect_rows(echo_rows(text, f"{tag}_im", keys, count), f"{tag}_im", wanted)
    return np.array([r + 1j * i for r, i in zip(real, imag)])


def scalar_row(text, tag, count):
    rows = echo_rows(text, tag, 0, count)
    if len(rows) != 1:
        raise BenchError(f"{tag}: no result line")
    return rows[()]


def refusals(text):
    return [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("no figure")]


def check_refusals(text, name):
    found = refusals(text)
    if found:
        raise BenchError(f"{name}: {found[0]}")


def check_frequencies(text):
    values = scalar_row(text, "frequencies", len(FREQUENCIES))
    if not np.allclose(values, FREQUENCIES, rtol=1e-5):
        raise BenchError("the AC sweep does not sit on the odd harmonics of 500 kHz")


# ------------------------------------------------------------------------------
# Driver output resistance
# ------------------------------------------------------------------------------

def parse_driver(text):
    """Pull-up and pull-down resistance from the currents 10 mV off each rail.
    The high output sources current into vhigh, the low one sinks it from vlow."""
    high, low = scalar_row(text, "driver_current", 2)
    if high <= 0 or low >= 0:
        raise BenchError(f"driver currents {high:.3g} A and {low:.3g} A flow the wrong way")
    ohms = (0.01 / high, 0.01 / -low)
    for value in ohms:
        if not DRIVER_OHM[0] <= value <= DRIVER_OHM[1]:
            raise BenchError(f"driver output resistance {value:.1f} ohm outside {DRIVER_OHM}")
    return ohms


# ------------------------------------------------------------------------------
# Bias block
# ------------------------------------------------------------------------------

def parse_bias(text):
    """ib1, ib2 and vcmi of the bias block. Both currents flow from the diode
    loads into the bias block's sinks, and ib2 is 2/5 of ib1 by the mirror ratio."""
    ib1, ib2, vcmi = scalar_row(text, "bias_op", 3)
    if not BIAS_IB1_A[0] <= ib1 <= BIAS_IB1_A[1]:
        raise BenchError(f"bias: ib1 of {ib1 * 1e6:.3g} uA outside {BIAS_IB1_A[0] * 1e6:g} to {BIAS_IB1_A[1] * 1e6:g} uA")
    if not BIAS_IB2_SHARE[0] <= ib2 / ib1 <= BIAS_IB2_SHARE[1]:
        raise BenchError(f"bias: ib2 is {ib2 / ib1:.3g} of ib1, outside {BIAS_IB2_SHARE}")
    if not BIAS_VCMI_V[0] <= vcmi <= BIAS_VCMI_V[1]:
        raise BenchError(f"bias: vcmi of {vcmi:.3g} V outside {BIAS_VCMI_V}")
    return float(ib1), float(ib2), float(vcmi)


# ------------------------------------------------------------------------------
# Bridge admittances
# ------------------------------------------------------------------------------

def parse_bridge(text, pairs, codes):
    """Admittances for each code at each pair of chip and bridge temperature."""
    check_refusals(text, "bridge")
    check_frequencies(text)
    wanted = [(float(code), float(chip), float(bridge)) for code in codes for chip, bridge in pairs]
    shape = (len(codes), len(pairs), len(FREQUENCIES))
    y = complex_rows(text, "bridge_y", wanted, len(FREQUENCIES)).reshape(shape)
    yout = complex_rows(text, "bridge_yout", wanted, len(FREQUENCIES)).reshape(shape)
    reference = complex_rows(text, "reference_yout", [()], len(FREQUENCIES))[0]
    values = scalar_row(text, "reference_arm", 8)
    arm = {"drive": complex(values[0], values[1]), "arm": complex(values[2], values[3]),
           "node": complex(values[4], values[5]), "out": complex(values[6], values[7])}
    if np.any(np.abs(y) == 0) or np.any(np.abs(yout) == 0):
        raise BenchError("bridge: a zero admittance")
    return y, yout, reference, arm


# ------------------------------------------------------------------------------
# Flicker estimate of the bridge resistors
# ------------------------------------------------------------------------------

def kit_flicker(text, device="rsil"):
    """kfn, afn, bfn of a kit resistor, the kappa and ps of its effective length,
    and the width it adds to the drawn one."""
    block = re.search(rf"\.subckt\s+{device}\b(.*?)\.ends\s+{device}", text, re.S | re.I)
    if not block:
        raise BenchError(f"the kit's resistor library holds no {device}")
    values = {}
    for name in ("kfn", "afn", "bfn", "kappa", "ps"):
        found = re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", block.group(1))
        if len(found) != 1:
            raise BenchError(f"{device}: {name} found {len(found)} times")
        values[name] = float(found[0])
    found = re.findall(r"\bweff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", block.group(1))
    if len(found) != 1:
        raise BenchError(f"{device}: effective width found {len(found)} times")
    values["dw"] = float(found[0])
    return values


def bridge_resistor(text):
    """Kit device and drawn w, l and b of the bridge's resistors, which must all match."""
    found = set(re.findall(r"^XR\w+\s+\S+\s+\S+\s+\S+\s+(rsil|rppd|rhigh)\s+w=(\S+)\s+l=(\S+)\s+b=(\d+)",
                           text, re.M | re.I))
    if len(found) != 1:
        raise BenchError(f"bridge resistors of {len(found)} kinds and sizes, expected one")
    device, width, length, bends = found.pop()
    scale = {"u": 1e-6, "n": 1e-9}
    return (device.lower(), float(width[:-1]) * scale[width[-1]], float(length[:-1]) * scale[length[-1]],
            int(bends))


def modulation_share(afn):
    """Fundamental of sign(cos) |cos|^(afn/2): the noise amplitude follows |i|^(afn/2),
    so a sinusoidal current of amplitude I puts this share of I^(afn/2) at the drive
    frequency. It is 1 for afn = 2, where the noise is a plain resistance fluctuation."""
    angle = np.linspace(0, math.pi / 2, 20001)
    integrand = np.cos(angle) ** (1 + afn / 2)
    return 4 / math.pi * float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(angle)))


def flicker_density(kit, width_m, length_m, bends, vdd, arm, yout_side):
    """Differential current density at the virtual ground near 500 kHz, offset
    FLICKER_OFFSET_HZ, from the 1/f noise of both resistors of both arms. The
    r3_cmc noise is kfn (|I|/w)^afn w/l / f^bfn with w and l in um; the drive's
    fundamental (4/pi of vdd/2) sets the current, and each resistor's noise
    voltage reaches the virtual ground through the admittance that a voltage in
    series with it sees. In the floating-source convention of noise_total, the
    two sides add in power and are divided by four."""
    weff = width_m + kit["dw"]
    leff = (bends + 1) * length_m + (2 / kit["kappa"] * weff + kit["ps"]) * bends
    w_um, l_um = weff * 1e6, leff * 1e6
    fundamental = 4 / math.pi * vdd / 2
    drive, node, out = arm["drive"] / 0.5, arm["node"] / 0.5, arm["out"] / 0.5
    arm_voltage = 1 - arm["arm"] / 0.5
    series_ohm = abs(arm_voltage / drive)
    out_ohm = abs(node / out)
    for name, ratio in (("series", arm_voltage / drive), ("output", node / out)):
        if abs(ratio.imag) > 0.05 * abs(ratio.real) or ratio.real <= 0:
            raise BenchError(f"the {name} resistor does not look like a resistor: {ratio:.4g} ohm")
    share = modulation_share(kit["afn"])
    side = 0.0
    for current, ohm, transfer in ((fundamental * abs(drive), series_ohm, abs(out)),
                                   (fundamental * abs(out), out_ohm, abs(yout_side))):
        norton = (share ** 2 / 4 * kit["kfn"] * (current / w_um) ** kit["afn"] * w_um / l_um
                  / FLICKER_OFFSET_HZ ** kit["bfn"])
        side += norton * ohm ** 2 * transfer ** 2
    return 2 * side / 4, series_ohm, out_ohm


# ------------------------------------------------------------------------------
# Input impedance and noise at the virtual ground
# ------------------------------------------------------------------------------

BRIDGE_RESISTORS = ("xrseriesp", "xroutp", "xrseriesn", "xroutn")


def parse_island(text, noise=True):
    """zin in both clock states and, when the deck ran its .noise part, the noise."""
    check_refusals(text, "island")
    states = [(1.0,), (0.0,)]
    zin = complex_rows(text, "zin", states, len(FREQUENCIES))
    if not noise:
        return zin, None, None
    for hertz in expect_rows(echo_rows(text, "noise_frequencies", 1, len(FREQUENCIES)), "noise_frequencies", states):
        if not np.allclose(hertz, FREQUENCIES, rtol=1e-5):
            raise BenchError("island: the noise sweep does not sit on the odd harmonics of 500 kHz")
    total = np.array(expect_rows(echo_rows(text, "noise_total", 1, len(FREQUENCIES)), "noise_total", states))
    bridge = np.array(expect_rows(echo_rows(text, "noise_bridge", 1, len(FREQUENCIES)), "noise_bridge", states))
    if np.any(bridge <= 0) or np.any(total <= 0):
        raise BenchError("island: a noise density that is not positive")
    if np.any(bridge >= total):
        raise BenchError("island: the bridge share is not below the total")
    return zin, total, bridge


# ------------------------------------------------------------------------------
# Merged chopper on-resistance and island capacitance
# ------------------------------------------------------------------------------

def parse_onres(text):
    """Half island voltage and half drop across the on switches, complex, per volt
    of a 1 A differential current at 500 kHz, for ck high and ck low."""
    check_refusals(text, "onres")
    rows = expect_rows(echo_rows(text, "onres_ac", 1, 4), "onres_ac", [(1.0,), (0.0,)])
    return [(complex(row[0], row[1]), complex(row[2], row[3])) for row in rows]


def switch_figures(island, drop, hertz=DRIVE_HZ):
    """On-resistance and island capacitance from the island's KCL,
    1 = j w C v + d / R with v the island voltage and d the drop across the on
    switch. The real and imaginary parts give R = d_r + d_i v_i / v_r and
    C = -d_i / (w R v_r)."""
    if island.real == 0:
        raise BenchError("onres: the island voltage has no real part")
    ohm = drop.real + drop.imag * island.imag / island.real
    farad = -drop.imag / (2 * math.pi * hertz * ohm * island.real)
    if not ON_OHM[0] <= ohm <= ON_OHM[1]:
        raise BenchError(f"onres: on-resistance {ohm:.4g} ohm outside {ON_OHM}")
    if not ISLAND_F[0] <= farad <= ISLAND_F[1]:
        raise BenchError(f"onres: island capacitance {farad:.4g} F outside {ISLAND_F}")
    return ohm, farad


def nyquist_share(bridge_noise, yout, kelvin):
    """Bridge resistors' noise over 4kT Re(Yout). For a floating source between the
    outputs the bridge's noise is 4kT Re(Yout) in all, the trim switches' share
    included, so the resistors' share must sit a little below one."""
    boltzmann = 1.380649e-23
    expected = 4 * boltzmann * kelvin * np.real(yout)
    if np.any(expected <= 0):
        raise BenchError("the bridge's output conductance is not positive")
    return np.asarray(bridge_noise) / expected


# ------------------------------------------------------------------------------
# Opamp voltage noise at low frequency
# ------------------------------------------------------------------------------

def parse_leak(text, samples=LEAK_SAMPLES):
    check_refusals(text, "leak")
    return scalar_row(text, "leak_samples", samples), float(scalar_row(text, "leak_ripple", 1)[0])


def leak_time_constant(positive, negative, ripple, period_s=PERIOD_S):
    """Time constant of the half difference of the runs with either sign of charge,
    under the guards of benches/leak.sp."""
    positive, negative = np.asarray(positive, float), np.asarray(negative, float)
    if positive.shape != negative.shape or positive.size < 3:
        raise BenchError("leak: the two runs need the same samples, at least three")
    decay = (positive - negative) / 2
    start, remain = decay[0], decay[-1]
    if start < LEAK_START_MIN_V:
        raise BenchError(f"leak: starting differential output only {start * 1e3:.2f} mV")
    if not np.all(np.diff(decay) < 0):
        raise BenchError("leak: the decay is not monotonic")
    if remain < 2 * ripple:
        raise BenchError(f"leak: {remain * 1e3:.2f} mV left against {ripple * 1e3:.2f} mV of ripple")
    times = np.arange(decay.size) * period_s
    logs = np.log(decay)
    slope, intercept = np.polyfit(times, logs, 1)
    residual = np.max(np.abs(logs - intercept - slope * times))
    if residual > LEAK_RESIDUAL_MAX * abs(logs[0] - logs[-1]):
        raise BenchError("leak: the decay is not exponential")
    return -1 / slope


# ------------------------------------------------------------------------------
# integrator2 gain and integrating path
# ------------------------------------------------------------------------------

def parse_integrator2(text):
    check_refusals(text, "integrator2")
    dc = scalar_row(text, "integrator2_dc", 2)
    if abs(dc[1]) > 0.01 * abs(dc[0]):
        raise BenchError("integrator2: the gain at 10 mHz is not real, the sweep is above the pole")
    hertz = scalar_row(text, "integrator2_hz", INTEGRATOR2_POINTS)
    real = scalar_row(text, "integrator2_re", INTEGRATOR2_POINTS)
    imag = scalar_row(text, "integrator2_im", INTEGRATOR2_POINTS)
    return float(dc[0]), hertz, real + 1j * imag


def integrator2_figures(dc_gain, hertz, gain, w2_hz=INTEGRATOR2_W2_HZ, alpha2_hz=INTEGRATOR2_ALPHA2_HZ):
    """a2, w2 and alpha2 of A(s) = a0 (1 + s alpha2/w2) / (1 + s a0/w2), the leaky
    integrator with a proportional path. Its pole and zero follow from the
    measured gain at one frequency: w2 is read at w2_hz, where the integrating
    path dominates, and alpha2 at alpha2_hz, where the proportional path does."""
    hertz, gain = np.asarray(hertz, float), np.asarray(gain, complex)
    if abs(dc_gain) < 1:
        raise BenchError(f"integrator2: DC gain {dc_gain:.3g}")

    def pole_zero(at_hz):
        if not hertz[0] <= at_hz <= hertz[-1]:
            raise BenchError(f"integrator2: {at_hz:g} Hz outside the sweep")
        point = np.interp(math.log(at_hz), np.log(hertz), gain.real) + 1j * np.interp(
            math.log(at_hz), np.log(hertz), gain.imag)
        omega = 2 * math.pi * at_hz
        if point.imag == 0:
            raise BenchError("integrator2: no phase shift to read")
        tau_pole = (point.real - dc_gain) / (point.imag * omega)
        tau_zero = (point.imag + point.real * omega * tau_pole) / (dc_gain * omega)
        return tau_pole, tau_zero

    tau_pole, _ = pole_zero(w2_hz)
    pole_high, zero_high = pole_zero(alpha2_hz)
    a2 = abs(dc_gain)
    if tau_pole <= 0 or zero_high <= 0 or pole_high <= 0:
        raise BenchError("integrator2: the gain is not that of a leaky integrator with a proportional path")
    return a2, a2 / tau_pole, a2 * zero_high / pole_high


# ------------------------------------------------------------------------------
# Edges: drive, trigger and comparator
# ------------------------------------------------------------------------------

EDGE_COLUMNS = ("p_drvp", "p_drvn", "bridge_p", "bridge_n", "p_trig", "trig_b", "q", "qb")
CHOPPER_COLUMNS = ("p_dem", "ck", "ckb")


def crossing(time, value, level, direction, after_s):
    """First time after after_s at which value crosses level, rising for direction
    +1 and falling for -1, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise BenchError("a crossing needs a waveform of at least two points")
    side = direction * (value - level) > 0
    found = np.flatnonzero(~side[:-1] & side[1:] & (time[1:] > after_s))
    if found.size == 0:
        raise BenchError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:g} after {after_s:g} s")
    k = found[0]
    if value[k + 1] == value[k]:
        return float(time[k + 1])
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def delay(waves, cause, effect, level, cause_direction, effect_direction, after_s):
    start = crossing(waves["time"], waves[cause], level, cause_direction, after_s)
    return crossing(waves["time"], waves[effect], level, effect_direction, start) - start


def edge_delays(waves, vdd):
    """Drive delays in the second period, and the trigger and comparator delays of
    the second and third evaluations, where q toggles. The comparator delay runs
    to the first of q and qb to cross and is the larger of the two evaluations."""
    level = vdd / 2
    drive = {
        "rise": [delay(waves, "p_drvp", "bridge_p", level, 1, 1, 2.4e-6),
                 delay(waves, "p_drvn", "bridge_n", level, 1, 1, 3.4e-6)],
        "fall": [delay(waves, "p_drvp", "bridge_p", level, -1, -1, 3.4e-6),
                 delay(waves, "p_drvn", "bridge_n", level, -1, -1, 4.4e-6)],
    }
    trigger, comparator = [], []
    for start in (3.0e-6, 5.0e-6):
        clock = crossing(waves["time"], waves["trig_b"], level, 1, start)
        trigger.append(clock - crossing(waves["time"], waves["p_trig"], level, 1, start))
        comparator.append(first_output(waves, clock, level))
    return ({key: float(np.mean(values)) for key, values in drive.items()}, float(np.mean(trigger)),
            float(max(comparator)), drive, trigger, comparator)


def first_output(waves, clock, level):
    """Delay from the clock edge to the first of q and qb to cross level, which
    must happen within the clock's high half period."""
    times = []
    for name in ("q", "qb"):
        for direction in (1, -1):
            try:
                times.append(crossing(waves["time"], waves[name], level, direction, clock))
            except BenchError:
                pass
    times = [t for t in times if t < clock + PERIOD_S / 2]
    if not times:
        raise BenchError("the comparator did not toggle within half a period of its clock edge")
    return min(times) - clock


def chopper_delays(waves, vdd):
    """Delays from the dem port to ck and ckb, dem rising at 1 us and falling at
    2 us, and the least of the two gaps between one clock off and the other on."""
    level = vdd / 2
    rising = {"ck_on": delay(waves, "p_dem", "ck", level, 1, 1, 0.9e-6),
              "ckb_off": delay(waves, "p_dem", "ckb", level, 1, -1, 0.9e-6)}
    falling = {"ck_off": delay(waves, "p_dem", "ck", level, -1, -1, 1.9e-6),
               "ckb_on": delay(waves, "p_dem", "ckb", level, -1, 1, 1.9e-6)}
    delays = rising | falling
    gaps = (delays["ck_on"] - delays["ckb_off"], delays["ckb_on"] - delays["ck_off"])
    return delays, least_gap(gaps)


def least_gap(gaps):
    gaps = [float(gap) for gap in gaps]
    if len(gaps) != 2 or not all(math.isfinite(gap) for gap in gaps):
        raise BenchError("two finite gaps are needed")
    return min(gaps)




# ------------------------------------------------------------------------------
# Deck values
# ------------------------------------------------------------------------------

def number(value):
    return f"{float(value):.9g}"


def numbers(values):
    """A list for ngspice's compose, each value in parentheses, since compose
    reads "0 -40" as the expression 0 - 40."""
    return " ".join(f"({number(value)})" for value in values)


def code_bits(code):
    return code & 1, (code >> 1) & 1


def base_values(corner, header, temperature):
    """Includes, supply and bridge temperature of every template."""
    return {"header": header, "netlist": corner.netlist, "top": ROOT / "spice/papwin.sp",
            "stdcells": spice.kit_path(converter.STDCELLS), "tbridge": number(temperature), "vdd": number(corner.vdd)}


def driver_values(corner, header, temperature):
    return base_values(corner, header, temperature) | {"vhigh": number(corner.vdd - 0.01)}


def bias_values(corner, header, temperature):
    return base_values(corner, header, temperature)


def bridge_values(corner, header, pairs, codes, drives, vcms, reference_code, reference_drive, reference_vcmi):
    """Every code at every (chip, bridge) temperature pair, each pair with its own
    driver resistance and output level, and the reference point at 27 C."""
    if not pairs or len(pairs) != len(drives) or len(pairs) != len(vcms) or not codes:
        raise BenchError("the bridge deck needs codes, and a drive and vcmi for each temperature pair")
    bit0, bit1 = code_bits(reference_code)
    values = base_values(corner, header, ROOM_C)
    del values["tbridge"]
    return values | {
        "vmid": number(corner.vdd / 2), "drive_ohm": number(reference_drive), "vcmi": number(reference_vcmi),
        "codes": numbers(codes), "bits0": numbers(code_bits(code)[0] for code in codes),
        "bits1": numbers(code_bits(code)[1] for code in codes),
        "chips": numbers(chip for chip, _ in pairs), "bridges": numbers(bridge for _, bridge in pairs),
        "drives": numbers(drives), "vcms": numbers(vcms), "sweep": SWEEP,
        "reference_bit0": bit0, "reference_bit1": bit1, "reference_c": number(NOISE_TBRIDGE),
    }


BRIDGE_RESISTORS = ("xrseriesp", "xroutp", "xrseriesn", "xroutn")


def island_values(corner, header, temperature, drive_ohm, code, noise):
    bit0, bit1 = code_bits(code)
    return base_values(corner, header, temperature) | {
        "vmid": number(corner.vdd / 2), "drive_ohm": number(drive_ohm), "trim0": number(bit0 * corner.vdd),
        "trim1": number(bit1 * corner.vdd), "sweep": SWEEP, "noise": 1 if noise else 0,
        "contributions": " + ".join(f"onoise_n.xbridge.{name}.nr1^2" for name in BRIDGE_RESISTORS),
    }


def leak_values(corner, header, temperature, sign, samples=LEAK_SAMPLES):
    return base_values(corner, header, temperature) | {
        "vmid": number(corner.vdd / 2), "charge": number(sign * 2e-6),
        "stop": number(LEAK_FIRST_S + (samples - 1) * PERIOD_S + 0.05e-6), "samples": samples,
        "first": number(LEAK_FIRST_S), "period": number(PERIOD_S), "last_but_one": samples - 2, "last": samples - 1,
        "output_cm_max": number(LEAK_OUTPUT_CM_MAX_V),
    }


def integrator2_values(corner, header, temperature):
    return base_values(corner, header, temperature) | {"sweep": INTEGRATOR2_SWEEP}


def edges_values(corner, header, temperature, vcmi):
    half = COMPARATOR_INPUT_V / 2
    return base_values(corner, header, temperature) | {"vcmi": number(vcmi), "high": number(0.75 + half),
                                                       "low": number(0.75 - half)}


def chopper_values(corner, header, temperature):
    return base_values(corner, header, temperature) | {"vmid": number(corner.vdd / 2)}


def onres_values(corner, header, temperature):
    return base_values(corner, header, temperature)


def fill(folder, name, template, values):
    return spice.fill_deck(TEMPLATES / f"{template}.sp", values, Path(folder, name, f"{name}.sp"))


def run_all(decks, minutes=20):
    """Runs filled decks, WORKERS at a time, and returns each log by name."""
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(spice.run, deck, minutes) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------------
# Nominal die's figures, committed
# ------------------------------------------------------------------------------

def chip_record(blocks):
    return {"chip_temperatures_c": [float(t) for t in blocks.chip_temperatures],
            "figures": {name: _plain(np.asarray(value)) for name, value in blocks.chip.items()}}


def read_chip_file(corner_name, path=CHIP_FILE):
    """The nominal die's figures at the five chip temperatures at one corner."""
    try:
        data = json.loads(Path(path).read_text())
        entry = data["corners"][corner_name]
        temperatures = np.asarray(entry["chip_temperatures_c"], dtype=float)
        figures = {name: (_complex_pairs(value, "zin") if name == "zin" else np.asarray(value, dtype=float))
                   for name, value in entry["figures"].items()}
    except KeyError as missing:
        raise BenchError(f"{path} holds no {missing}; run {CHIP_TARGET}") from None
    except (OSError, ValueError, TypeError) as error:
        raise BenchError(f"{path}: {error}; run {CHIP_TARGET}") from None
    if sorted(figures) != sorted(FIGURES) or temperatures.tolist() != list(CHIP_TEMPERATURES):
        raise BenchError(f"{path}: figures or chip temperatures of {corner_name} do not match; run {CHIP_TARGET}")
    return temperatures, figures


def chip_file_difference(corner_name, blocks, path=CHIP_FILE):
    """Largest difference of a nominal run's figures from the committed ones at its
    corner, relative to the largest magnitude of each of the file's figures."""
    _, held = read_chip_file(corner_name, path)
    worst = 0.0
    for name in FIGURES:
        new, old = np.asarray(blocks.chip[name]), np.asarray(held[name])
        if new.shape != old.shape:
            raise BenchError(f"{path}: {name} has shape {old.shape} at {corner_name}, the run {new.shape}; "
                             f"run {CHIP_TARGET}")
        worst = max(worst, float(np.max(np.abs(new - old)) / np.max(np.abs(old))))
    return worst


def chip_corners(path=CHIP_FILE):
    try:
        return sorted(json.loads(Path(path).read_text())["corners"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: {error}; run {CHIP_TARGET}") from None


def collect(sources, target=CHIP_FILE):
    """Writes the committed file from the chip_figures.json of nominal model runs."""
    corners = {}
    for source in sources:
        try:
            data = json.loads(Path(source).read_text())
            name, sample, rc_scale = data["corner"], data["sample"], data["rc_scale"]
            record = data["record"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{source}: {error}") from None
        if sample != 0 or rc_scale is not None:
            raise BenchError(f"{source} is not a nominal run")
        if record["chip_temperatures_c"] != list(CHIP_TEMPERATURES) or sorted(record["figures"]) != sorted(FIGURES):
            raise BenchError(f"{source} does not hold every figure at {CHIP_TEMPERATURES} C")
        if name in corners:
            raise BenchError(f"corner {name} given twice")
        corners[name] = record
    if not corners:
        raise BenchError("no run to collect")
    Path(target).write_text(json.dumps({
        "generator": f"{CHIP_TARGET}: nominal model runs through signoff sim, collected by "
                     "python3 -m papwin.blocks collect; generated, do not edit",
        "content": "block figures of the nominal die at each chip temperature, bridge at the same temperature",
        "kinds": {name: kind for name, (_, kind) in FIGURES.items()},
        "corners": corners,
    }, indent=1) + "\n")
    return sorted(corners)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def is_nominal(corner):
    return getattr(corner, "sample", 0) == 0 and getattr(corner, "rc_scale", None) is None


def chip_headers(corner, folder, temperatures):
    headers = {}
    for temperature in temperatures:
        path = Path(folder, f"header_{chip_label(temperature)}.spice")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(spice.chip_header(corner.header, temperature))
        headers[temperature] = path
    return headers


def expand(chip, reference_temperatures, reference):
    """A sample's figures at 27 C carried to every chip temperature of the nominal die."""
    return {name: carry_change(np.asarray(value)[0], reference[name], reference_temperatures, FIGURES[name][1])
            for name, value in chip.items()}


def simulate(corner, folder, temperatures, codes, held_code=None, chip_file=CHIP_FILE, bridge_chip=None):
    """Block runs of one die. The nominal die runs every block at the five chip
    temperatures; a mismatch sample or a batch run runs them at 27 C and takes the
    change with temperature from the committed file. The bridge runs at every
    model temperature with the chip at the same temperature, or with the chip
    at bridge_chip, in which case every block runs at that chip temperature only."""
    folder = Path(folder)
    temperatures = [float(t) for t in temperatures]
    codes = [int(code) for code in codes]
    if not temperatures or not codes or len(set(codes)) != len(codes) or len(set(temperatures)) != len(temperatures):
        raise BenchError("temperatures and codes must be non-empty lists without repeats")
    reference_code = NOMINAL_CODE if NOMINAL_CODE in codes else codes[0]
    nominal = is_nominal(corner) or bridge_chip is not None
    chips = list(CHIP_TEMPERATURES) if bridge_chip is None and nominal else [ROOM_C]
    if bridge_chip is not None and bridge_chip != ROOM_C:
        raise BenchError(f"a fixed chip temperature of {bridge_chip} C, where the blocks run at {ROOM_C:g} C")
    headers = chip_headers(corner, folder, chips)
    labels = {t: chip_label(t) for t in chips}
    notes = []

    # driver and bias first, since the bridge decks take the driver's resistance and vcmi
    decks = {}
    for t in chips:
        decks[f"driver_{labels[t]}"] = fill(folder, f"driver_{labels[t]}", "driver", driver_values(corner, headers[t], t))
        decks[f"bias_{labels[t]}"] = fill(folder, f"bias_{labels[t]}", "bias", bias_values(corner, headers[t], t))
    logs = run_all(decks)
    drivers = [parse_driver(logs[f"driver_{labels[t]}"]) for t in chips]
    biases = [parse_bias(logs[f"bias_{labels[t]}"]) for t in chips]
    chip = {"drive_ohm": np.array([(up + down) / 2 for up, down in drivers]),
            "ib1_a": np.array([b[0] for b in biases]), "vcmi_v": np.array([b[2] for b in biases])}
    for t, (up, down), (ib1, ib2, vcmi) in zip(chips, drivers, biases):
        notes.append(f"chip {t:+.0f} C: driver {up:.0f} ohm up, {down:.0f} ohm down (op, outputs 10 mV off their "
                     f"rails, mean taken); bias ib1 {ib1 * 1e6:.3f} uA, ib2 {ib2 * 1e6:.3f} uA, vcmi {vcmi:.4f} V")

    if nominal:
        chip_temperatures = np.array(chips)
        reference = None
        source = "simulated at chip " + ", ".join(f"{t:g}" for t in chips) + " C"
    else:
        chip_temperatures, reference = read_chip_file(corner.name, chip_file)
        source = (f"this die at 27 C; change with chip temperature from papwin/chip_temperature.json "
                  f"(nominal die at {corner.name})")
    early = chip if nominal else expand(chip, chip_temperatures, reference)
    drives = interpolate(chip_temperatures, early["drive_ohm"], temperatures)
    vcms = interpolate(chip_temperatures, early["vcmi_v"], temperatures)
    room = int(np.flatnonzero(np.isclose(chip_temperatures, ROOM_C))[0])
    drive_room, vcmi_room = float(early["drive_ohm"][room]), float(early["vcmi_v"][room])

    # every other block at each chip temperature, the longest runs first
    pairs = [(t, t) if bridge_chip is None else (bridge_chip, t) for t in temperatures]
    if bridge_chip is not None:
        drives = np.full(len(pairs), drive_room)
        vcms = np.full(len(pairs), vcmi_room)
    decks = {}
    for t in chips:
        label = labels[t]
        for sign, name in ((1, "leak_pos"), (-1, "leak_neg")):
            decks[f"{name}_{label}"] = fill(folder, f"{name}_{label}", "leak", leak_values(corner, headers[t], t, sign))
    decks["bridge"] = fill(folder, "bridge", "bridge", bridge_values(
        corner, headers[ROOM_C], pairs, codes, drives, vcms, reference_code, drive_room, vcmi_room))
    if held_code is not None:
        decks["bridge_held"] = fill(folder, "bridge_held", "bridge", bridge_values(
            corner, headers[ROOM_C], pairs, [held_code], [drive_room] * len(pairs), [vcmi_room] * len(pairs),
            held_code, drive_room, vcmi_room))
    for t in chips:
        label = labels[t]
        row = chips.index(t)
        vcmi_here = float(chip["vcmi_v"][row])
        decks[f"chopper_{label}"] = fill(folder, f"chopper_{label}", "chopper", chopper_values(corner, headers[t], t))
        decks[f"edges_{label}"] = fill(folder, f"edges_{label}", "edges", edges_values(corner, headers[t], t, vcmi_here))
        decks[f"island_{label}"] = fill(folder, f"island_{label}", "island", island_values(
            corner, headers[t], t, chip["drive_ohm"][row], reference_code, t == ROOM_C))
        decks[f"onres_{label}"] = fill(folder, f"onres_{label}", "onres", onres_values(corner, headers[t], t))
        decks[f"integrator2_{label}"] = fill(folder, f"integrator2_{label}", "integrator2",
                                             integrator2_values(corner, headers[t], t))
    logs = run_all(decks)

    # bridge
    y, yout, reference_yout, arm = parse_bridge(logs["bridge"], pairs, codes)
    held = None
    if held_code is not None:
        held = parse_bridge(logs["bridge_held"], pairs, [held_code])[0][0]
    notes.append(f"bridge_y: AC at every model temperature with the chip at the bridge's temperature, drive ac 0.5 "
                 f"and -0.5 V behind the driver resistance and outputs held at vcmi, both interpolated to that "
                 f"temperature, i(out_p) - i(out_n) per volt of the differential source")
    notes.append("bridge_yout: AC, outputs driven by +-0.5 V, drive ends at AC ground through the driver resistance, "
                 "half the difference of the currents into outp and outn per volt of outp - outn")

    # figures at each chip temperature
    zin, tau1, a2, w2, alpha2, ohms, farads = [], [], [], [], [], [], []
    edges, chopper = [], []
    for t in chips:
        label = labels[t]
        zin.append(parse_island(logs[f"island_{label}"], noise=False)[0])
        positive, ripple_pos = parse_leak(logs[f"leak_pos_{label}"])
        negative, ripple_neg = parse_leak(logs[f"leak_neg_{label}"])
        tau1.append(leak_time_constant(positive, negative, max(ripple_pos, ripple_neg)))
        figures = integrator2_figures(*parse_integrator2(logs[f"integrator2_{label}"]))
        a2.append(figures[0])
        w2.append(figures[1])
        alpha2.append(figures[2])
        states = [switch_figures(island, drop) for island, drop in parse_onres(logs[f"onres_{label}"])]
        ohms.append([ohm for ohm, _ in states])
        farads.append(np.mean([farad for _, farad in states]))
        notes.append(f"chip {t:+.0f} C: merged chopper on-resistance {states[0][0]:.0f} ohm ck high, "
                     f"{states[1][0]:.0f} ohm ck low; island {states[0][1] * 1e12:.3f} and "
                     f"{states[1][1] * 1e12:.3f} pF a side")
        waves = converter.read_table(Path(folder, f"edges_{label}", "edges.txt"), EDGE_COLUMNS)
        edges.append(edge_delays(waves, corner.vdd))
        waves = converter.read_table(Path(folder, f"chopper_{label}", "chopper.txt"), CHOPPER_COLUMNS)
        chopper.append(chopper_delays(waves, corner.vdd))
    chip |= {
        "zin": np.array(zin), "tau1_s": np.array(tau1), "a2": np.array(a2), "w2": np.array(w2),
        "alpha2": np.array(alpha2), "on_resistance_ohm": np.array(ohms), "island_capacitance_f": np.array(farads),
        "drive_rise_s": np.array([e[0]["rise"] for e in edges]), "drive_fall_s": np.array([e[0]["fall"] for e in edges]),
        "trigger_delay_s": np.array([e[1] for e in edges]), "comparator_delay_s": np.array([e[2] for e in edges]),
        "ck_on_s": np.array([c[0]["ck_on"] for c in chopper]), "ck_off_s": np.array([c[0]["ck_off"] for c in chopper]),
        "ckb_on_s": np.array([c[0]["ckb_on"] for c in chopper]),
        "ckb_off_s": np.array([c[0]["ckb_off"] for c in chopper]),
        "nonoverlap_s": np.array([c[1] for c in chopper]),
    }
    if not nominal:
        chip = expand(chip, chip_temperatures, reference)
    notes.append("zin: AC, extracted integrator1 held as benches/zin.sp holds it (100 Mohm to a servo), bridge at "
                 f"the chip temperature, code {reference_code}, v(inp) - v(inn) over half the difference of the "
                 "bridge currents; row 0 ck high, row 1 ck low")
    notes.append("on-resistance and island capacitance: AC at 500 kHz, bridge left out, 1 A differential into the "
                 "island, R and C from the island's KCL with the on switches' drop to the C1 plates")
    notes.append(f"tau1_s: transient as benches/leak.sp, both charge signs, {LEAK_SAMPLES} samples once a period "
                 f"from {LEAK_FIRST_S * 1e6:g} us in place of 16")
    notes.append(f"a2: AC at 10 mHz as benches/loop.sp; w2 and alpha2 from a leaky integrator with a zero fitted "
                 f"to the AC gain at {INTEGRATOR2_W2_HZ / 1e3:g} kHz and at {INTEGRATOR2_ALPHA2_HZ / 1e3:g} kHz")
    notes.append("drive, trigger and comparator delays: transient, ports through 200 ohm and sg13g2_buf_2, "
                 f"comparator {COMPARATOR_INPUT_V * 1e3:g} mV through 50 kohm and 1 pF, larger of two evaluations")
    notes.append("chopper delays: transient, dem port through 200 ohm, sg13g2_buf_2, chopclk, loaded by the "
                 "extracted integrator1; dem rising turns ckb off and ck on")
    notes.append(f"figures at each chip temperature: {source}")

    # noise at 27 C
    zin_room, total, bridge_noise = parse_island(logs[f"island_{labels[ROOM_C]}"])
    share = nyquist_share(bridge_noise, reference_yout, NOISE_TBRIDGE + 273.15)
    if np.any(share < BRIDGE_NYQUIST_SHARE[0]) or np.any(share > BRIDGE_NYQUIST_SHARE[1]):
        raise BenchError(f"bridge resistor noise {share.min():.3f} to {share.max():.3f} of 4kT Re(Yout), "
                         f"outside {BRIDGE_NYQUIST_SHARE}")
    notes.append("noise: .noise at 27 C, floating current source from inp to inn as the input, the differential "
                 "voltage across C1 (the integrated charge) as the output, chopper static; that source carries "
                 "(i_p - i_n) / 2 of a bridge current, half of bridge_y")
    notes.append(f"noise_bridge: per-device .noise contributions of the four rsil bridge resistors, "
                 f"{share.min():.3f} to {share.max():.3f} of 4kT Re(bridge_yout); noise_opamp holds the rest")

    # flicker estimate
    device, width, length, bends = bridge_resistor((ROOT / "spice/bridge.sp").read_text())
    kit = kit_flicker(spice.kit_path(RESISTORS).read_text(), device)
    flicker, series_ohm, out_ohm = flicker_density(kit, width, length, bends, corner.vdd, arm, 2 * reference_yout[0])
    notes.append(f"flicker_rsil: estimate, not from .noise; kit {device} kfn {kit['kfn']:g} afn {kit['afn']:g} "
                 f"bfn {kit['bfn']:g}, fundamental of the square drive through each resistor "
                 f"({series_ohm / 1e3:.1f} and {out_ohm / 1e3:.1f} kohm at {NOISE_TBRIDGE} C, code {reference_code}), "
                 f"one sideband at {FLICKER_OFFSET_HZ:g} Hz from 500 kHz, floating-source convention of noise_total")

    return Blocks(
        harmonics=HARMONICS.copy(), frequencies=FREQUENCIES.astype(float), temperatures=np.array(temperatures),
        codes=np.array(codes), bridge_y=y, bridge_yout=yout, chip_temperatures=np.asarray(chip_temperatures, float),
        chip=chip, chip_source=source, noise_total=total, noise_bridge=bridge_noise,
        noise_opamp=total - bridge_noise,
        flicker_rsil=float(flicker), bridge_y_held=held, notes=notes,
    ).check()


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(description="papwin block figures at each chip temperature")
    parser.add_argument("action", choices=["collect"])
    parser.add_argument("sources", nargs="+", help="chip_figures.json of nominal model runs")
    args = parser.parse_args(argv)
    try:
        corners = collect(args.sources)
    except BenchError as error:
        print(f"collect: {error}", file=sys.stderr)
        return 1
    print(f"{CHIP_FILE.relative_to(ROOT)}: corners {', '.join(corners)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
