# ==============================================================================
# model.py  --  error-and-noise model of the converter
# ==============================================================================
import argparse
import json
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from papwin import measure

ROOT = Path(__file__).resolve().parent.parent
TRANSFER_FILE = ROOT / "papwin/transfer.json"

F0 = measure.DRIVE_HZ
T0 = measure.PERIOD_S
OMEGA = 2 * math.pi * F0
LEAD_DEG = measure.LEAD_DEG
LAG_DEG = measure.LAG_DEG
TRIGGER_DEG = 135.0

CONVERSION_PERIODS = 2500
AGREEMENT_PERIODS = 32
TEMPERATURES = np.array(sorted(set(range(-40, 90, 5)) | {27}), dtype=float)
ROOM_C = 27.0
TRIM_POINTS_C = (-15.0, 65.0)
POLYNOMIAL_ORDER = 7
QUANTIZATION_STARTS = 64
RESOLUTION_PERIODS = (250, 500, 1000, 2500, 5000, 10000)


class ModelError(ValueError):
    pass


def _complex(values, name):
    array = np.asarray(values, dtype=complex)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is empty or holds a value that is not finite")
    return array


def _harmonics(harmonics):
    k = np.asarray(harmonics)
    if k.ndim != 1 or k.size == 0 or np.any(k < 1) or np.any(k % 2 == 0):
        raise ModelError("harmonics must be odd and positive")
    return k.astype(float)


# ------------------------------------------------------------------------------
# Demodulated bridge current
# ------------------------------------------------------------------------------

def loaded_current(y, yout, zin):
    """Bridge current into integrator1 per volt of drive, the bridge's Norton source
    y (output admittance yout) loaded by the integrator's input impedance zin."""
    y, yout, zin = _complex(y, "bridge admittance"), _complex(yout, "output admittance"), _complex(zin, "input impedance")
    return y / (1 + zin * yout)


def demodulated(current, harmonics, phase_deg):
    """DC of the bridge current under square drive of unit amplitude, demodulated by a
    square wave delayed by phase_deg: sum over odd k of 8/(pi k)^2 |I_k| cos(arg I_k + k phase)."""
    current = _complex(current, "bridge current")
    k = _harmonics(harmonics)
    if current.shape[-1] != k.size:
        raise ModelError(f"{current.shape[-1]} harmonics of current, {k.size} orders")
    weight = 8 / (math.pi * k) ** 2
    return np.sum(weight * np.abs(current) * np.cos(np.angle(current) + k * math.radians(phase_deg)), axis=-1)


def balance_mean(current, harmonics, shift_deg=0.0):
    """Share of lagging periods at which the demodulated charge balances."""
    lead = demodulated(current, harmonics, LEAD_DEG + shift_deg)
    lag = demodulated(current, harmonics, LAG_DEG + shift_deg)
    if np.any(lead == lag):
        raise ModelError("the two references give the same charge")
    return lead / (lead - lag)


# ------------------------------------------------------------------------------
# Behavioural loop
# ------------------------------------------------------------------------------
# State x = (v1, v2i): integrator1's output, and the integrating part of
# integrator2. v1 integrates the demodulated current with leak 1/tau1; v2i
# integrates w2 v1 with leak 1/tau2; the comparator sees alpha2 v1 + v2i.
# The scale of v1 drops out, because the comparator only takes a sign.

@dataclass
class Loop:
    tau1_s: float
    tau2_s: float
    w2: float
    alpha2: float
    rise_shift_deg: float = 0.0      # effective demodulation edges after their nominal phase
    fall_shift_deg: float = 0.0
    trigger_deg: float = TRIGGER_DEG

    def __post_init__(self):
        for name in ("tau1_s", "tau2_s", "w2", "alpha2"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"loop parameter {name} = {value} must be positive")
        edges = [LEAD_DEG + self.rise_shift_deg, LAG_DEG + self.rise_shift_deg]
        if not (0 < min(edges) and max(edges) < self.trigger_deg < 180):
            raise ModelError(f"the demodulation edges {edges} must fall before the trigger at {self.trigger_deg} degrees")
        if not all(-40 < shift < 40 for shift in (self.rise_shift_deg, self.fall_shift_deg)):
            raise ModelError("a demodulation edge moved by more than 40 degrees")

    @property
    def rates(self):
        return 1 / self.tau1_s, 1 / self.tau2_s

    @property
    def shift_deg(self):
        """Mean delay of the demodulation edges, for the closed-form balance."""
        return 0.5 * (self.rise_shift_deg + self.fall_shift_deg)

    def transition(self, duration):
        """e^(A t) of the state equation."""
        l1, l2 = self.rates
        e1, e2 = math.exp(-l1 * duration), math.exp(-l2 * duration)
        cross = self.w2 * (duration * e1 if abs(l2 - l1) * T0 < 1e-9 else (e1 - e2) / (l2 - l1))
        return np.array([[e1, 0.0], [cross, e2]])

    def edges(self, select):
        """Demodulation rise and fall of one period for a selected reference, in seconds."""
        phase = LAG_DEG if select else LEAD_DEG
        return ((phase + self.rise_shift_deg) / 360 * T0, (phase + 180 + self.fall_shift_deg) / 360 * T0)


def _kernel_integrals(current, k, start, stop, end, rate):
    """Integral from start to stop of e^(-rate (end - s)) i(s) ds, and of
    (end - s) e^(-rate (end - s)) i(s) ds, with i(s) = sum 4/(pi k) Im(I_k e^(j k w s))."""
    c = rate + 1j * k * OMEGA
    amplitude = 4 / (math.pi * k) * current
    first = (np.exp(c * stop) - np.exp(c * start)) / c
    second = ((end - stop) * np.exp(c * stop) - (end - start) * np.exp(c * start)) / c + first / c
    scale = math.exp(-rate * end)
    return (np.sum((amplitude * first).imag, axis=-1) * scale, np.sum((amplitude * second).imag, axis=-1) * scale)


def _forced(current, k, loop, pieces, end):
    """State at `end` from zero, driven by the current times the sign of each piece
    (start, stop, sign): the integral of e^(A (end - s)) B u(s)."""
    l1, l2 = loop.rates
    v1 = np.zeros(current.shape[:-1])
    v2 = np.zeros(current.shape[:-1])
    for start, stop, sign in pieces:
        if stop <= start:
            continue
        j1, d1 = _kernel_integrals(current, k, start, stop, end, l1)
        if abs(l2 - l1) * T0 < 1e-9:
            cross = d1
        else:
            j2, _ = _kernel_integrals(current, k, start, stop, end, l2)
            cross = (j1 - j2) / (l2 - l1)
        v1 += sign * j1
        v2 += sign * loop.w2 * cross
    return np.stack([v1, v2], axis=-1)


def _pieces(breaks, signs, start, stop):
    """Signed pieces of [start, stop) cut at the given break times."""
    edges = [start] + [t for t in breaks if start < t < stop] + [stop]
    return [(a, b, signs(0.5 * (a + b))) for a, b in zip(edges, edges[1:])]


class Modulator:
    """The loop's forced responses over the parts of one drive period, for a batch of
    bridge currents (last axis: harmonics), precomputed for both references."""

    def __init__(self, current, harmonics, loop):
        self.loop = loop
        self.k = _harmonics(harmonics)
        self.current = _complex(current, "bridge current")
        half, trigger = T0 / 2, loop.trigger_deg / 360 * T0
        self.to_trigger = loop.transition(trigger)
        self.to_half = loop.transition(half)
        # bit = 1 selects the lagging reference, so it must be chosen when the integrated
        # charge is high if that reference carries less charge
        lag, lead = (demodulated(self.current, self.k, phase) for phase in (LAG_DEG, LEAD_DEG))
        self.polarity = np.where(lag < lead, 1.0, -1.0)
        self.first, self.trigger, self.second = {}, {}, {}
        for select in (0, 1):
            rise, fall = loop.edges(select)
            # first half: low until the rise; second half: high until the fall, measured from 180 degrees
            sign_first = lambda t, rise=rise: 1.0 if t >= rise else -1.0
            sign_second = lambda t, fall=fall: 1.0 if t < fall - half else -1.0
            self.first[select] = _forced(self.current, self.k, loop, _pieces([rise], sign_first, 0, half), half)
            self.trigger[select] = _forced(self.current, self.k, loop, _pieces([rise], sign_first, 0, trigger), trigger)
            # the second half's current is that of the first, shifted by half a period: i(t + T/2)
            shifted = self.current * np.exp(1j * self.k * math.pi)
            self.second[select] = _forced(shifted, self.k, loop, _pieces([fall - half], sign_second, 0, half), half)

    def run(self, periods, state=None, select=None):
        """Bits of `periods` periods from a state (default: reset), and the final state and select."""
        batch = self.current.shape[:-1]
        x = np.zeros(batch + (2,)) if state is None else np.array(state, dtype=float)
        s = np.zeros(batch, dtype=int) if select is None else np.array(select, dtype=int)
        bits = np.zeros(batch + (periods,), dtype=int)
        alpha = self.loop.alpha2
        for n in range(periods):
            pick = s[..., None] == 1
            at_trigger = x @ self.to_trigger.T + np.where(pick, self.trigger[1], self.trigger[0])
            decision = (self.polarity * (alpha * at_trigger[..., 0] + at_trigger[..., 1]) > 0).astype(int)
            x = x @ self.to_half.T + np.where(pick, self.first[1], self.first[0])
            x = x @ self.to_half.T + np.where(decision[..., None] == 1, self.second[1], self.second[0])
            bits[..., n] = decision
            s = decision
        return bits, x, s


def sinc2_means(bits):
    """sinc2 means over the last axis of a batch of bitstreams."""
    weights = measure.sinc2_weights(bits.shape[-1])
    return bits @ weights / weights.sum()


# ------------------------------------------------------------------------------
# Parameters from the block runs
# ------------------------------------------------------------------------------

def loop_from_blocks(blocks):
    """The behavioural loop's parameters: leaks, integrator2 and the measured edges."""
    drive = 0.5 * (blocks.drive_delay_s["rise"] + blocks.drive_delay_s["fall"])
    to_degrees = 360 / T0
    tau2 = (blocks.a2 - blocks.alpha2) / blocks.w2
    if tau2 <= 0:
        raise ModelError(f"integrator2's DC gain {blocks.a2:.3g} is below its proportional gain {blocks.alpha2:.3g}")
    trigger = TRIGGER_DEG + (blocks.trigger_delay_s - drive) * to_degrees
    decided = trigger + blocks.comparator_delay_s * to_degrees
    if decided >= 180:
        raise ModelError(f"the comparator decides at {decided:.1f} degrees, after the logic takes the bit at 180")
    return Loop(tau1_s=blocks.tau1_s, tau2_s=tau2, w2=blocks.w2, alpha2=blocks.alpha2,
                rise_shift_deg=(blocks.chopper_delay_s["ck_on"] - drive) * to_degrees,
                fall_shift_deg=(blocks.chopper_delay_s["ckb_on"] - drive) * to_degrees,
                trigger_deg=trigger)


def bridge_currents(blocks, code):
    """Loaded bridge current per volt of differential drive, [temperatures, harmonics]."""
    codes = list(np.asarray(blocks.codes).tolist())
    if code not in codes:
        raise ModelError(f"trim code {code} was not simulated")
    index = codes.index(code)
    zin = np.mean(np.asarray(blocks.zin), axis=0)
    return loaded_current(blocks.bridge_y[index], blocks.bridge_yout[index], zin)


# ------------------------------------------------------------------------------
# Noise and resolution
# ------------------------------------------------------------------------------

def folded_density(blocks):
    """Demodulated noise current density near DC, A^2/Hz one-sided, by source.
    Square demodulation folds each odd harmonic k with weight 8/(pi k)^2.
    The opamp's gates sit on the island, ahead of the merged chopper, so its
    low-frequency noise stays a slow voltage there. The bridge has no DC path
    and draws almost nothing from it, and what the chopper's parasitics take
    at each edge comes at even harmonics, which square demodulation does not
    bring to DC. That noise is therefore left out; the report prints it."""
    k = _harmonics(blocks.harmonics)
    weight = 8 / (math.pi * k) ** 2
    parts = {
        "bridge thermal": float(np.sum(weight * np.mean(blocks.noise_bridge, axis=0))),
        "opamp thermal": float(np.sum(weight * np.mean(blocks.noise_opamp, axis=0))),
        "resistor 1/f (estimate)": float(weight[0] * blocks.flicker_rsil),
    }
    for name, value in parts.items():
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"noise density of {name} is {value}")
    return parts


def mean_sigma(density, periods):
    """rms of a sinc2-weighted mean of a current of one-sided density `density` over `periods`."""
    weights = measure.sinc2_weights(periods)
    return math.sqrt(density / (2 * T0) * np.sum(weights ** 2) / np.sum(weights) ** 2)


def quantization_sigma(modulator, periods, starts=QUANTIZATION_STARTS, warmup=200):
    """rms spread of the sinc2 mean over conversions that start from states of a running
    loop, one period apart. One bridge current, batch of one."""
    _, state, select = modulator.run(warmup)
    states, selects = [], []
    for _ in range(starts):
        states.append(state.copy())
        selects.append(select.copy())
        _, state, select = modulator.run(1, state, select)
    batch = Modulator(np.repeat(modulator.current, starts, axis=0), modulator.k, modulator.loop)
    bits, _, _ = batch.run(periods, np.concatenate(states), np.concatenate(selects))
    return float(np.std(sinc2_means(bits)))


# ------------------------------------------------------------------------------
# Transfer, polynomial and two-point trim
# ------------------------------------------------------------------------------

def fit_polynomial(means, temperatures, order=POLYNOMIAL_ORDER):
    """Temperature as a polynomial of the mean, in u = (mean - 0.5) / 0.25."""
    means, temperatures = np.asarray(means, dtype=float), np.asarray(temperatures, dtype=float)
    if means.shape != temperatures.shape or means.size <= order:
        raise ModelError(f"{means.size} points cannot fix a polynomial of order {order}")
    if not np.all(np.diff(means[np.argsort(temperatures)]) > 0):
        raise ModelError("the mean does not rise monotonically with temperature")
    coefficients = np.polynomial.polynomial.polyfit((means - 0.5) / 0.25, temperatures, order)
    return [float(c) for c in coefficients]


def apply_polynomial(coefficients, means):
    return np.polynomial.polynomial.polyval((np.asarray(means, dtype=float) - 0.5) / 0.25, coefficients)


def trimmed_errors(coefficients, means, temperatures, points=TRIM_POINTS_C):
    """Errors before and after a two-point trim of offset and gain at the trim points."""
    temperatures = np.asarray(temperatures, dtype=float)
    raw = apply_polynomial(coefficients, means)
    readings = [np.interp(point, temperatures, raw) for point in points]
    if not all(np.any(np.isclose(temperatures, point)) for point in points):
        raise ModelError(f"the sweep must hold the trim points {points}")
    if readings[1] == readings[0]:
        raise ModelError("the trim points read the same")
    gain = (points[1] - points[0]) / (readings[1] - readings[0])
    trimmed = points[0] + gain * (raw - readings[0])
    return raw - temperatures, trimmed - temperatures


def worst(errors):
    """Largest magnitude of an error curve."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("no error to judge, or one that is not finite")
    return float(np.max(np.abs(errors)))


def read_polynomial(path=TRANSFER_FILE):
    try:
        data = json.loads(Path(path).read_text())
        coefficients = [float(c) for c in data["coefficients"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: {error}") from None
    if len(coefficients) != POLYNOMIAL_ORDER + 1:
        raise ModelError(f"{path}: {len(coefficients)} coefficients, expected {POLYNOMIAL_ORDER + 1}")
    return coefficients


# ------------------------------------------------------------------------------
# Model at one corner and sample
# ------------------------------------------------------------------------------

def transfer(blocks, code, loop, periods=CONVERSION_PERIODS):
    """sinc2 means of conversions from reset at every bridge temperature, and the
    closed-form balance of the same loaded currents."""
    currents = bridge_currents(blocks, code)
    bits, _, _ = Modulator(currents, blocks.harmonics, loop).run(periods)
    return sinc2_means(bits), balance_mean(currents, blocks.harmonics, loop.shift_deg)


def resolution(blocks, code, loop, vdd, ideal_means):
    """rms temperature noise of a conversion at 27 C, an estimate from .noise densities,
    by source and against conversion length."""
    temperatures = np.asarray(blocks.temperatures, dtype=float)
    row = int(np.argmin(np.abs(temperatures - ROOM_C)))
    if abs(temperatures[row] - ROOM_C) > 0.01:
        raise ModelError("the sweep must hold 27 C")
    current = bridge_currents(blocks, code)[row:row + 1]
    shift = loop.shift_deg
    # The noise densities are referred to a floating source between the inputs,
    # which carries half of the differential bridge current.
    signal = vdd / 2 * abs(demodulated(current, blocks.harmonics, LEAD_DEG + shift)[0]
                           - demodulated(current, blocks.harmonics, LAG_DEG + shift)[0])
    neighbours = np.argsort(np.abs(temperatures - ROOM_C))[1:3]
    low, high = sorted(neighbours, key=lambda index: temperatures[index])
    slope = (ideal_means[high] - ideal_means[low]) / (temperatures[high] - temperatures[low])
    if not slope > 0:
        raise ModelError(f"the mean falls with temperature at 27 C (slope {slope:.3g} per K)")
    densities = folded_density(blocks)
    modulator = Modulator(current, blocks.harmonics, loop)
    table = []
    for periods in RESOLUTION_PERIODS:
        parts = {name: mean_sigma(density, periods) / signal / slope * 1e3 for name, density in densities.items()}
        parts["quantization"] = quantization_sigma(modulator, periods) / slope * 1e3
        table.append((periods, math.sqrt(sum(value ** 2 for value in parts.values())), parts))
    return table, slope


def _listed(values):
    return [None if math.isnan(value) else float(value) for value in values]


def _worst_or_none(errors):
    """A run without the polynomial has no errors yet."""
    return None if np.all(np.isnan(errors)) else worst(errors)


@dataclass
class Result:
    corner: str
    sample: int
    trim_code: int
    temperatures: np.ndarray
    means: np.ndarray
    ideal_means: np.ndarray
    untrimmed: np.ndarray
    trimmed: np.ndarray
    resolution: list
    slope: float
    loop: Loop
    notes: list

    @property
    def resolution_mk(self):
        return next(total for periods, total, _ in self.resolution if periods == CONVERSION_PERIODS)

    def trim(self, coefficients):
        """Errors before and after the two-point trim through the fixed polynomial."""
        self.untrimmed, self.trimmed = trimmed_errors(coefficients, self.means, self.temperatures)
        return self

    def figures(self):
        return {"resolution_mk": self.resolution_mk, "inaccuracy_c": worst(self.trimmed),
                "error_untrimmed_c": worst(self.untrimmed)}

    def to_json(self):
        parts = next(parts for periods, _, parts in self.resolution if periods == CONVERSION_PERIODS)
        return {
            "corner": self.corner, "sample": self.sample,
            "source": "model; resolution is an estimate from .noise",
            "trim_code": self.trim_code,
            "temperatures_c": self.temperatures.tolist(), "mean": self.means.tolist(),
            "mean_ideal": self.ideal_means.tolist(),
            "error_untrimmed_c": _listed(self.untrimmed), "error_trimmed_c": _listed(self.trimmed),
            "inaccuracy_c": _worst_or_none(self.trimmed), "error_untrimmed_max_c": _worst_or_none(self.untrimmed),
            "resolution_mk": self.resolution_mk, "resolution_parts_mk": parts,
            "slope_per_k": self.slope,
            "notes": self.notes,
            "conversion_ms": [periods * T0 * 1e3 for periods, _, _ in self.resolution],
            "resolution_vs_time_mk": [total for _, total, _ in self.resolution],
            "loop": {"tau1_us": self.loop.tau1_s * 1e6, "tau2_us": self.loop.tau2_s * 1e6,
                     "w2_per_us": self.loop.w2 * 1e-6, "alpha2": self.loop.alpha2,
                     "rise_shift_deg": self.loop.rise_shift_deg, "fall_shift_deg": self.loop.fall_shift_deg,
                     "trigger_deg": self.loop.trigger_deg},
        }


def evaluate(blocks, code, vdd, corner="corner", sample=0):
    """The transfer and resolution at one corner; errors wait for Result.trim."""
    loop = loop_from_blocks(blocks)
    means, ideal = transfer(blocks, code, loop)
    temperatures = np.asarray(blocks.temperatures, dtype=float)
    table, slope = resolution(blocks, code, loop, vdd, ideal)
    untrimmed = trimmed = np.full(temperatures.shape, np.nan)
    notes = [f"opamp input-referred noise {math.sqrt(density) * 1e9:.0f} nV/rtHz at {hertz:g} Hz, chopped away "
             "and not added" for hertz, density in zip(blocks.noise_lf_freqs, blocks.opamp_vnoise_lf)]
    notes += list(getattr(blocks, "notes", []))
    return Result(corner, sample, code, temperatures, means, ideal, untrimmed, trimmed, table, slope, loop, notes)


# ------------------------------------------------------------------------------
# Bench entries
# ------------------------------------------------------------------------------

def _sample():
    return int(os.environ.get("SIGNOFF_SEED") or 0)


def model_bench():
    from papwin import blocks as block_runs, converter
    corner = converter.Corner()
    code, _phases, _means = converter.trim(corner)
    blocks = block_runs.simulate(corner, corner.folder / "blocks", TEMPERATURES, [0, 1, 2, 3])
    blocks.to_json(corner.folder / "blocks.json")
    # the polynomial is read after the sweep, so a run without one still leaves its means
    result = evaluate(blocks, code, corner.vdd, corner.name, _sample())
    (corner.folder / "model.json").write_text(json.dumps(result.to_json(), indent=1))
    result.trim(read_polynomial())
    (corner.folder / "model.json").write_text(json.dumps(result.to_json(), indent=1))
    (corner.folder / "model_report.txt").write_text(report(result))
    return result.figures()


def agreement_bench():
    from concurrent.futures import ThreadPoolExecutor
    from papwin import blocks as block_runs, converter
    corner = converter.Corner()
    code, _phases, _means = converter.trim(corner)
    devices = converter.margin_devices(corner)
    temperatures = converter.BRIDGE_TEMPERATURES
    with ThreadPoolExecutor(len(temperatures)) as pool:
        runs = list(pool.map(lambda t: converter.conversion(corner, t, code, devices), temperatures))
    blocks = block_runs.simulate(corner, corner.folder / "blocks", temperatures, [code])
    loop = loop_from_blocks(blocks)
    bits, _, _ = Modulator(bridge_currents(blocks, code), blocks.harmonics, loop).run(AGREEMENT_PERIODS)
    model_means = sinc2_means(bits)
    transistor_means = np.array([run["mean"] for run in runs])
    with (corner.folder / "agreement_report.txt").open("w") as out:
        for t, run, model_bits, mean in zip(temperatures, runs, bits, model_means):
            out.write(f"bridge {t:+d} C transistors {run['mean']:.4f} {''.join(map(str, run['bits']))}\n")
            out.write(f"bridge {t:+d} C model       {mean:.4f} {''.join(map(str, model_bits))}\n")
    figures = {"diff_max": worst(model_means - transistor_means)}
    for t, model_mean, transistor_mean in zip(temperatures, model_means, transistor_means):
        label = f"{'m' if t < 0 else ''}{abs(t)}c"
        figures[f"model_mean_{label}"] = model_mean
        figures[f"transistor_mean_{label}"] = transistor_mean
    return figures


def report(result):
    lines = [f"corner {result.corner} sample {result.sample} trim code {result.trim_code}",
             f"loop {json.dumps(result.to_json()['loop'])}", *result.notes,
             "", "Resolution at 27 C, an estimate from .noise densities (mK rms)",
             f"{'periods':>8} {'ms':>6} {'total':>7}  " + "  ".join(f"{name:>12.12}" for name in result.resolution[0][2])]
    for periods, total, parts in result.resolution:
        lines.append(f"{periods:8d} {periods * T0 * 1e3:6.2f} {total:7.3f}  " + "  ".join(f"{v:12.3f}" for v in parts.values()))
    lines += ["", "Transfer and error, 2500-period sinc2 mean from reset",
              f"{'temp C':>7} {'mean':>9} {'ideal':>9} {'untrimmed C':>12} {'trimmed C':>10}"]
    for row in zip(result.temperatures, result.means, result.ideal_means, result.untrimmed, result.trimmed):
        lines.append("{:7.1f} {:9.5f} {:9.5f} {:12.3f} {:10.3f}".format(*row))
    return "\n".join(lines) + "\n"


def fit_bench(source, target=TRANSFER_FILE):
    """Fits the fixed polynomial to a model run at the typical corner without mismatch."""
    try:
        data = json.loads(Path(source).read_text())
        temperatures, means = np.array(data["temperatures_c"]), np.array(data["mean"])
    except (OSError, ValueError, KeyError) as error:
        raise ModelError(f"{source}: {error}") from None
    if data.get("corner") != "tt" or data.get("sample", 0) != 0:
        raise ModelError(f"{source} is not a run at tt without mismatch")
    coefficients = fit_polynomial(means, temperatures)
    Path(target).write_text(json.dumps({
        "generator": "python3 -m papwin.model fit (make transfer), from the model run at tt without mismatch; do not edit",
        "variable": "u = (mean - 0.5) / 0.25, temperature in C = sum of c_i u^i",
        "coefficients": coefficients,
        "fit_residual_max_c": worst(apply_polynomial(coefficients, means) - temperatures),
    }, indent=1) + "\n")
    return {}


def main(argv=None):
    parser = argparse.ArgumentParser(description="papwin error-and-noise model")
    parser.add_argument("bench", choices=["model", "agreement", "fit", "show"])
    parser.add_argument("source", nargs="?", help="model.json of a run (fit, show)")
    args = parser.parse_args(argv)
    from papwin import converter, spice
    errors = (ModelError, converter.BenchError, spice.SimulationError, measure.MeasureError, subprocess.TimeoutExpired)
    try:
        if args.bench in ("fit", "show") and not args.source:
            raise ModelError(f"{args.bench} needs the model.json of a run")
        if args.bench == "fit":
            figures = fit_bench(args.source)
        elif args.bench == "show":
            print(Path(args.source).with_name("model_report.txt").read_text(), end="")
            figures = {}
        else:
            figures = {"model": model_bench, "agreement": agreement_bench}[args.bench]()
            spice.record_cpu(os.environ["SIGNOFF_DIR"])
    except errors as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
