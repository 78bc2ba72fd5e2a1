# ==============================================================================
# noise.py  --  folded noise, quantization and resolution of the model
# ==============================================================================
import math

import numpy as np

from papwin import measure
from papwin.loop import (LAG_DEG, LEAD_DEG, T0, ModelError, Modulator, _harmonics, bridge_currents,
                         demodulated, sinc2_means)

ROOM_C = 27.0
QUANTIZATION_STARTS = 64
RESOLUTION_PERIODS = (250, 500, 1000, 2500, 5000, 10000)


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


