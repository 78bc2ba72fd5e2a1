# ==============================================================================
# noise.py  --  folded noise, quantization and resolution of the model
# ==============================================================================
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from papwin import blocks, measure, netlist, spice
from papwin.converter import BenchError
from papwin.loop import LAG_DEG, LEAD_DEG, ROOM_C, T0, ModelError, Modulator, bridge_currents, demodulated, sinc2_means

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/model/noise.sp"
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

QUANTIZATION_STARTS = 64
RESOLUTION_PERIODS = (250, 500, 1000, 2500, 5000, 10000)
DECIMATOR_LENGTHS = (625, 1250, 2500, 5000)
CONVERSION_PERIODS = 2500
HARMONICS = np.arange(1, 200, 2)
HIGH_HARMONICS = np.arange(201, 2200, 32)
CUTS = (49, 99, 199, 599, int(HIGH_HARMONICS[-1]))
SWEEP = "lin 100 500k 99.5meg"
SWEEP_HIGH = "lin 63 100.5meg 1092.5meg"
CHOPPER_STATES = (1.0, 0.0)

# Follower gates, compensation and outputs (fbp and fbn are the outputs at the top level)
AFTER_NETS = {"gp", "gn", "ccp", "ccn", "outp", "outn", "fbp", "fbn"}
MOS_MASTERS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MASTERS = {"rsil", "rppd", "rhigh"}

# Time-domain check of the folding
CHECK_RUNS = 200
CHECK_PERIODS = 128
CHECK_POINTS = 512
CHECK_SEED = 1
CHECK_BATCH = 25
CHECK_SPREAD = 0.01


# ------------------------------------------------------------------------------
# Source groups of the noise deck
# ------------------------------------------------------------------------------

def noise_vector(path, master):
    """Name of a device's noise contribution in ngspice's noise plot."""
    if master in MOS_MASTERS:
        return f"onoise_n.{path}.n{master}"
    if master in RESISTOR_MASTERS:
        return f"onoise_n.{path}.nr1"
    raise ModelError(f"{path}: {master} has no known noise vector")


def source_groups(text):
    """Noise vectors of the bridge resistors, and of integrator1's devices after the
    output chopper, by the nets they touch, so the grouping holds on the extracted
    netlist, whose devices are renumbered."""
    # a brace expression such as trise={tbridge - tchip} would split into words
    cells = netlist.subcircuits(re.sub(r"\{[^}]*\}", "0", text))
    for name in ("integrator1", "bridge"):
        if name not in cells:
            raise ModelError(f"the netlist holds no subcircuit {name}")
    bridge = [noise_vector(f"xbridge.{item.name}", item.master) for item in cells["bridge"][1]
              if item.master in RESISTOR_MASTERS]
    after, ahead = [], []
    for item in cells["integrator1"][1]:
        if item.master in MOS_MASTERS:
            nets = set(item.nodes[:3])
        elif item.master in RESISTOR_MASTERS:
            nets = set(item.nodes[:2])
        else:
            continue
        (after if nets & AFTER_NETS else ahead).append(noise_vector(f"xint1.{item.name}", item.master))
    if len(bridge) != 4:
        raise ModelError(f"{len(bridge)} resistors in the bridge, expected 4")
    if not after or not ahead:
        raise ModelError(f"integrator1: {len(after)} noisy devices after the output chopper, {len(ahead)} ahead")
    return bridge, after


def sum_lines(vectors, target):
    return "\n".join(f"  let {target} = {target} + {vector}^2" for vector in vectors)


def simulate(corner, folder, code):
    """Runs benches/model/noise.sp at 27 C chip temperature on the simulated netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header_27c.spice"
    header.write_text(spice.chip_header(corner.corner_header, ROOM_C, corner.rc_scale))
    bridge, after = source_groups(Path(corner.netlist).read_text())
    values = {
        "header": header, "netlist": corner.netlist, "stdcells": spice.kit_path(STDCELLS),
        "tbridge": f"{ROOM_C:g}", "vdd": f"{corner.vdd:g}", "trim0": f"{(code & 1) * corner.vdd:g}",
        "trim1": f"{((code >> 1) & 1) * corner.vdd:g}", "sweep": SWEEP, "sweep_high": SWEEP_HIGH,
        "bridge_terms": sum_lines(bridge, "bridge"), "after_terms": sum_lines(after, "after"),
    }
    deck = spice.fill_deck(TEMPLATE, values, folder / "noise.sp")
    return parse_noise(spice.run(deck, 20), len(after))


# ------------------------------------------------------------------------------
# Results of the noise deck
# ------------------------------------------------------------------------------

@dataclass
class IslandNoise:
    harmonics: np.ndarray        # HARMONICS, then HIGH_HARMONICS
    total: np.ndarray            # charge, input-referred A^2/Hz, [state, harmonic]
    bridge: np.ndarray
    after_charge: np.ndarray
    charge_gain: np.ndarray      # |v(c1v) / iin|, ohm
    after_output: np.ndarray     # V^2/Hz at v(outp, outn), HARMONICS only
    after_devices: int = 0

    @property
    def ahead(self):
        return self.total - self.bridge - self.after_charge

    @property
    def reach(self):
        """Share of the noise power at each harmonic that reaches C1 as charge:
        |H|^2 of the gain to the charge against an ideal integrator, referred to
        the fundamental, where the bridge's current all flows into C1."""
        gain = np.mean(self.charge_gain, axis=0)
        return (gain * self.harmonics / (gain[0] * self.harmonics[0])) ** 2


def echo_rows(text, tag, count):
    """Rows 'tag state value...' of a log in the order of CHOPPER_STATES; each state once."""
    try:
        rows = blocks.expect_rows(blocks.echo_rows(text, tag, 1, count), tag, [(state,) for state in CHOPPER_STATES])
    except BenchError as error:
        raise ModelError(str(error)) from None
    return np.array(rows)


def parse_noise(text, after_devices=0):
    refused = blocks.refusals(text)
    if refused:
        raise ModelError(f"noise: {refused[0]}")
    count, high = HARMONICS.size, HIGH_HARMONICS.size
    for tag, orders in (("noise_frequencies", HARMONICS), ("high_frequencies", HIGH_HARMONICS)):
        if not np.allclose(echo_rows(text, tag, orders.size), orders * measure.DRIVE_HZ, rtol=1e-5):
            raise ModelError(f"noise: {tag} do not sit on the odd harmonics of 500 kHz")
    joined = [np.concatenate([echo_rows(text, f"charge_{name}", count), echo_rows(text, f"high_{name}", high)], axis=1)
              for name in ("total", "bridge", "after", "gain")]
    result = IslandNoise(np.concatenate([HARMONICS, HIGH_HARMONICS]), *joined, echo_rows(text, "output_after", count),
                         after_devices)
    for name in ("total", "bridge", "after_charge", "charge_gain", "after_output"):
        if np.any(getattr(result, name) <= 0):
            raise ModelError(f"noise: {name} holds a value that is not positive")
    if np.any(result.ahead <= 0):
        raise ModelError("noise: the bridge and the sources after the output chopper exceed the total")
    return result


# ------------------------------------------------------------------------------
# Demodulation weights from the chopper's waveform
# ------------------------------------------------------------------------------

def chopper_gaps(blocks):
    """Both-off gaps at the rising and the falling dem edge, in seconds."""
    delays = {name: float(blocks.room(f"{name}_s")) for name in ("ck_on", "ck_off", "ckb_on", "ckb_off")}
    gaps = (delays["ck_on"] - delays["ckb_off"], delays["ckb_on"] - delays["ck_off"])
    if not all(0 < gap < T0 / 20 for gap in gaps):
        raise ModelError(f"chopper gaps of {gaps[0] * 1e9:.3g} and {gaps[1] * 1e9:.3g} ns")
    return gaps


def demodulation_pieces(loop, gaps, select=0):
    """(start, stop, sign) of the waveform that passes island charge to C1, over one
    period from the drive's rising edge. The loop's edges are those at which the
    switch that turns on conducts. While both switches are open the current
    charges the island, and that charge goes to C1 when the next switch closes,
    so the sign turns when the other switch opens, a gap before the loop's edge."""
    rise, fall = loop.edges(select)
    rise_gap, fall_gap = gaps
    return [(0.0, rise - rise_gap, -1.0), (rise - rise_gap, fall - fall_gap, 1.0), (fall - fall_gap, T0, -1.0)]


def demodulation_weights(orders, loop, gaps):
    """Weight 2 |d_k|^2 with which the noise density at harmonic k folds to DC,
    d_k the Fourier coefficients of the demodulating waveform. It is 8 / (pi k)^2
    for odd k of an ideal square wave; unequal gaps add even harmonics."""
    k = np.asarray(orders, dtype=float)
    omega = 2 * math.pi / T0
    coefficient = np.zeros(k.shape, dtype=complex)
    for start, stop, sign in demodulation_pieces(loop, gaps):
        coefficient += sign * (np.exp(-1j * k * omega * stop) - np.exp(-1j * k * omega * start)) / (-1j * k * omega)
    return 2 * np.abs(coefficient / T0) ** 2


# ------------------------------------------------------------------------------
# Noise and resolution
# ------------------------------------------------------------------------------

def harmonic_sum(island, weights, density, cut):
    """Sum over every odd harmonic up to cut of weight times the density that reaches
    C1. Above the 199th the sweep holds every 32nd harmonic, and the terms are
    interpolated between them on logarithmic scales."""
    terms = weights * np.mean(density, axis=0) * island.reach
    if np.any(terms <= 0):
        raise ModelError("a folded noise term that is not positive")
    orders = np.arange(1, cut + 1, 2)
    if cut > island.harmonics[-1]:
        raise ModelError(f"the noise sweep stops at harmonic {island.harmonics[-1]}, below the cut {cut}")
    return float(np.sum(np.exp(np.interp(np.log(orders), np.log(island.harmonics), np.log(terms)))))


def folded_density(island, weights, cut):
    """Demodulated current density near DC, A^2/Hz one-sided, of the sources that
    reach C1 as charge, summed over the odd harmonics up to cut."""
    parts = {"bridge thermal": harmonic_sum(island, weights, island.bridge, cut),
             "ahead of chopper": harmonic_sum(island, weights, island.ahead, cut)}
    for name, value in parts.items():
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"noise density of {name} is {value}")
    return parts


def decimator_weights(periods):
    """Triangular weights of papwin_sinc2 over periods; an odd length uses its peak once."""
    if periods < 2:
        raise ModelError(f"a sinc2 window of {periods} periods")
    index = np.arange(periods)
    return np.minimum(index + 1, periods - index).astype(float)


def weighted_means(bits):
    weights = decimator_weights(bits.shape[-1])
    return bits @ weights / weights.sum()


def mean_sigma(density, periods):
    """rms of a sinc2-weighted mean of a current of one-sided density `density` over `periods`."""
    weights = decimator_weights(periods)
    return math.sqrt(density / (2 * T0) * np.sum(weights ** 2) / np.sum(weights) ** 2)


def output_charge_scale(island):
    """Coulomb of C1 charge per volt of differential output, 1 / (|Z| omega) of the
    gain from the floating source to the voltage across C1 at 500 kHz. With the
    island held, a volt at the output is a volt across C1."""
    gain = float(np.mean(island.charge_gain[:, 0]))
    return 1 / (gain * 2 * math.pi * measure.DRIVE_HZ)


def after_sigma(island, cut, periods):
    """rms current of a sinc2 mean from the sources after the output chopper.
    They add a voltage e at integrator1's output, which the loop cannot tell from
    a charge C e on C1 that arrives as the difference of e from one period to the
    next. The sampled e is taken as uncorrelated from period to period, with
    the variance of the output density integrated to the cut."""
    keep = HARMONICS <= cut
    variance = float(np.sum(np.mean(island.after_output, axis=0)[keep]) * 2 * measure.DRIVE_HZ)
    weights = decimator_weights(periods)
    steps = np.diff(np.concatenate([[0.0], weights, [0.0]]))
    return math.sqrt(variance) * output_charge_scale(island) / T0 * math.sqrt(np.sum(steps ** 2)) / np.sum(weights)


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
    return float(np.std(weighted_means(bits)))


@dataclass
class Resolution:
    table: list                       # (periods, total mK, parts) at the last cut
    by_cut: dict
    by_length: dict
    notes: list = field(default_factory=list)


def resolution(blocks, code, loop, vdd, ideal_means, island):
    """rms temperature noise of a conversion at 27 C, an estimate from .noise densities,
    by source, against the harmonic cut and against conversion length."""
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
    gaps = chopper_gaps(blocks)
    weights = demodulation_weights(island.harmonics, loop, gaps)
    modulator = Modulator(current, blocks.harmonics, loop)
    quantization = {periods: quantization_sigma(modulator, periods) / slope * 1e3
                    for periods in sorted(set(RESOLUTION_PERIODS) | set(DECIMATOR_LENGTHS))}
    to_mk = 1e3 / signal / slope

    def parts_at(cut, periods):
        parts = {name: mean_sigma(density, periods) * to_mk
                 for name, density in folded_density(island, weights, cut).items()}
        parts["after chopper, through the loop"] = after_sigma(island, cut, periods) * to_mk
        parts["resistor 1/f (estimate)"] = mean_sigma(weights[0] * blocks.flicker_rsil, periods) * to_mk
        parts["quantization"] = quantization[periods]
        return math.sqrt(sum(value ** 2 for value in parts.values())), parts

    last = max(CUTS)
    table = [(periods, *parts_at(last, periods)) for periods in RESOLUTION_PERIODS]
    by_cut = {}
    for cut in CUTS:
        total, parts = parts_at(cut, CONVERSION_PERIODS)
        by_cut[str(cut)] = {"total_mk": total, "parts_mk": parts}
    by_length = {str(periods): parts_at(last, periods)[0] for periods in DECIMATOR_LENGTHS}

    # the old reading: sources after the output chopper as integrated charge, input-referred, to the 99th
    dense = HARMONICS <= 99
    as_charge = mean_sigma(float(np.sum(weights[:HARMONICS.size][dense] * np.mean(island.after_charge, axis=0)
                                        [:HARMONICS.size][dense])), CONVERSION_PERIODS) * to_mk
    even = demodulation_weights(np.arange(2, last + 1, 2), loop, gaps)
    ahead = [harmonic_sum(island, weights, island.ahead, cut) for cut in (last - 200, last)]
    reach = island.reach
    notes = [
        f"noise: benches/model/noise.sp at 27 C chip temperature, both chopper states, every odd harmonic to the "
        f"199th and every 32nd to the {last}th; {island.after_devices} devices of integrator1 touch the nets past "
        f"the output chopper ({', '.join(sorted(AFTER_NETS))}) and are referred through the loop, with their "
        "output density integrated to the cut",
        f"noise reaching C1: |H|^2 of the charge gain against an ideal integrator, {reach[HARMONICS.size - 1]:.3f} "
        f"at the 199th harmonic and {reach[-1]:.2e} at the {last}th; the harmonic sum stops at the {last}th, where "
        f"the last 100 odd harmonics add {(ahead[1] / ahead[0] - 1) * 100:.1f}% to the density ahead of the chopper",
        f"demodulation: chopper gaps {gaps[0] * 1e9:.3f} and {gaps[1] * 1e9:.3f} ns, held on the island and passed "
        f"at the next closure; even harmonics carry {np.sum(even) / np.sum(weights):.1e} of the weight and are "
        "left out",
        f"sources after the output chopper read as integrated charge to the 99th harmonic, as before (not added): "
        f"{as_charge:.3f} mK in {CONVERSION_PERIODS} periods",
        f"C1 charge per volt of differential output {output_charge_scale(island) * 1e12:.2f} pC, from the charge "
        "gain at 500 kHz",
    ]

    # folding check, the density's shape scaled to a spread well above quantization
    shape = (np.mean(island.bridge + island.ahead, axis=0) * reach)[:HARMONICS.size]
    _, unit = folding_check(current, blocks.harmonics, loop, gaps, harmonic_density(HARMONICS, shape), runs=1)
    scale = (CHECK_SPREAD / unit) ** 2
    measured, predicted = folding_check(current, blocks.harmonics, loop, gaps,
                                        harmonic_density(HARMONICS, shape * scale))
    notes.append(f"folding check: behavioural loop with seeded noise current at the virtual ground (bridge and "
                 f"ahead of the chopper to the 199th harmonic, density times {scale:.3g}), {CHECK_RUNS} runs of "
                 f"{CHECK_PERIODS} periods, seed {CHECK_SEED}: spread {measured:.5f} against {predicted:.5f} from "
                 f"the folded density, ratio {measured / predicted:.3f}")
    return Resolution(table, by_cut, by_length, notes), slope


# ------------------------------------------------------------------------------
# Time-domain check of the folding
# ------------------------------------------------------------------------------

def noise_record(density, runs, samples, step_s, generator):
    """Gaussian noise of one-sided density density(f) on a grid of step_s, [runs, samples]."""
    frequencies = np.fft.rfftfreq(samples, step_s)
    level = np.sqrt(np.clip(density(frequencies), 0, None) * samples / (2 * step_s))
    level[0] = 0.0
    spectrum = level * (generator.standard_normal((runs, frequencies.size))
                        + 1j * generator.standard_normal((runs, frequencies.size))) / math.sqrt(2)
    return np.fft.irfft(spectrum, samples, axis=-1)


def demodulated_charges(record, loop, gaps, points):
    """Charge that the demodulating waveform passes in each half period for either
    select, [runs, periods, half, select]."""
    runs, samples = record.shape
    periods = samples // points
    step = T0 / points
    middle = (np.arange(points) + 0.5) * step
    charges = np.zeros((runs, periods, 2, 2))
    shaped = record.reshape(runs, periods, points)
    for select in (0, 1):
        wave = np.zeros(points)
        for start, stop, sign in demodulation_pieces(loop, gaps, select):
            wave[(middle >= start) & (middle < stop)] = sign
        for half in (0, 1):
            part = slice(half * points // 2, (half + 1) * points // 2)
            charges[:, :, half, select] = shaped[:, :, part] @ wave[part] * step
    return charges


def run_with_charges(modulator, charges, state=None, select=None):
    """Modulator.run with extra charge on integrator1 at the end of each half period."""
    batch, periods = charges.shape[:2]
    x = np.zeros((batch, 2)) if state is None else np.array(state, dtype=float)
    s = np.zeros(batch, dtype=int) if select is None else np.array(select, dtype=int)
    bits = np.zeros((batch, periods), dtype=int)
    alpha = modulator.loop.alpha2
    rows = np.arange(batch)
    for n in range(periods):
        pick = s[:, None] == 1
        at_trigger = x @ modulator.to_trigger.T + np.where(pick, modulator.trigger[1], modulator.trigger[0])
        decision = (modulator.polarity * (alpha * at_trigger[:, 0] + at_trigger[:, 1]) > 0).astype(int)
        x = x @ modulator.to_half.T + np.where(pick, modulator.first[1], modulator.first[0])
        x[:, 0] += charges[rows, n, 0, s]
        x = x @ modulator.to_half.T + np.where(decision[:, None] == 1, modulator.second[1], modulator.second[0])
        x[:, 0] += charges[rows, n, 1, decision]
        bits[:, n] = decision
        s = decision
    return bits, x, s


def folding_check(current, harmonics, loop, gaps, density, runs=CHECK_RUNS, periods=CHECK_PERIODS,
                  points=CHECK_POINTS, seed=CHECK_SEED, batch=CHECK_BATCH):
    """Spread of the sinc2 mean of the behavioural loop with seeded noise current
    at the virtual ground, against the spread that the folded density predicts.
    Every run starts from the same state of the running loop, so without noise
    each would give the same mean. Returns (measured, predicted)."""
    modulator = Modulator(current, harmonics, loop)
    _, state, select = modulator.run(200)
    generator = np.random.default_rng(seed)
    means = []
    for first in range(0, runs, batch):
        count = min(batch, runs - first)
        record = noise_record(density, count, periods * points, T0 / points, generator)
        charges = demodulated_charges(record, loop, gaps, points)
        bits, _, _ = run_with_charges(Modulator(np.repeat(current, count, axis=0), harmonics, loop), charges,
                                      np.repeat(state, count, axis=0), np.repeat(select, count, axis=0))
        means.append(sinc2_means(bits))
    orders = np.arange(1, points // 2)
    dc = sum(sign * (stop - start) for start, stop, sign in demodulation_pieces(loop, gaps)) / T0
    folded = float(np.sum(demodulation_weights(orders, loop, gaps) * density(orders / T0))
                   + dc ** 2 * density(np.array([0.0]))[0])
    signal = abs(demodulated(current, harmonics, LEAD_DEG + loop.shift_deg)[0]
                 - demodulated(current, harmonics, LAG_DEG + loop.shift_deg)[0])
    return float(np.std(np.concatenate(means))), mean_sigma(folded, periods) / signal


def harmonic_density(orders, values):
    """density(f) interpolated between values at the harmonics orders, zero past the last."""
    orders, values = np.asarray(orders, dtype=float), np.asarray(values, dtype=float)

    def density(hertz):
        k = np.asarray(hertz, dtype=float) * T0
        return np.where(k <= orders[-1] + 0.5, np.interp(k, orders, values), 0.0)
    return density
