# ==============================================================================
# measure.py  --  figures from simulated waveforms and the bridge equations
# ==============================================================================
import math

import numpy as np

DRIVE_HZ = 500e3
PERIOD_S = 1 / DRIVE_HZ
LEAD_DEG = 67.5
LAG_DEG = 112.5
SAMPLE_DEG = 170.0             # bit read between the 135-degree trigger and the 180-degree update
HARMONICS = 401


class MeasureError(ValueError):
    pass


def _finite_array(values, name, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    if length is not None and array.size != length:
        raise MeasureError(f"{name} has {array.size} values, expected {length}")
    return array


# ------------------------------------------------------------------------------
# sinc2 decimation
# ------------------------------------------------------------------------------

def sinc2_weights(count):
    """Triangular weights of a sinc2 filter over count samples (two boxcars of count/2)."""
    if count < 2 or count % 2:
        raise MeasureError(f"a sinc2 window needs an even count of at least 2, not {count}")
    index = np.arange(count)
    return np.minimum(index + 1, count - index).astype(float)


def sinc2_mean(bits):
    """sinc2-weighted mean of a bitstream of 0 and 1."""
    bits = _finite_array(bits, "bitstream")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("a bitstream holds only 0 and 1")
    weights = sinc2_weights(bits.size)
    return float(np.dot(weights, bits) / weights.sum())


# ------------------------------------------------------------------------------
# Bitstream from a waveform
# ------------------------------------------------------------------------------

def sample(time, value, at):
    """Values of a waveform at the given times, by linear interpolation."""
    time = _finite_array(time, "time")
    value = _finite_array(value, "value", time.size)
    at = _finite_array(at, "sample times")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(at, time, value)


def falling_edge(time, value, threshold):
    """Time of the first falling crossing of threshold."""
    time = _finite_array(time, "time")
    value = _finite_array(value, "value", time.size)
    above = value > threshold
    crossings = np.flatnonzero(above[:-1] & ~above[1:])
    if crossings.size == 0:
        raise MeasureError("the waveform never falls through the threshold")
    k = crossings[0]
    return float(time[k] + (threshold - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def bitstream(time, bit, release_s, periods, vdd):
    """One bit a drive period after release, read at SAMPLE_DEG of each period."""
    if periods < 2:
        raise MeasureError("at least two periods are needed")
    at = release_s + (np.arange(periods) + SAMPLE_DEG / 360) * PERIOD_S
    levels = sample(time, bit, at)
    low, high = levels < 0.2 * vdd, levels > 0.8 * vdd
    if not np.all(low | high):
        raise MeasureError("the bit is between levels at a sample time")
    return high.astype(int)


def window_average(time, value, start_s, stop_s):
    """Average of a waveform over a window, by the trapezoid rule."""
    time = _finite_array(time, "time")
    value = _finite_array(value, "value", time.size)
    if not time[0] <= start_s < stop_s <= time[-1]:
        raise MeasureError("the averaging window lies outside the waveform")
    grid = np.concatenate([[start_s], time[(time > start_s) & (time < stop_s)], [stop_s]])
    values = np.interp(grid, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop_s - start_s))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settling_time(time, value, target, tolerance, start_s=0.0):
    """Time from start_s after which the waveform stays within tolerance of target.
    None when the last value misses the target, so nothing settled."""
    time = _finite_array(time, "time")
    value = _finite_array(value, "value", time.size)
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    outside = np.abs(value - target) > tolerance
    if outside[-1]:
        return None
    late = time >= start_s
    if not np.any(late):
        raise MeasureError("the waveform ends before the start time")
    missed = np.flatnonzero(outside & late)
    if missed.size == 0:
        return 0.0
    k = missed[-1]
    return float(time[k + 1] - start_s)


# ------------------------------------------------------------------------------
# Wien bridge
# ------------------------------------------------------------------------------

def wien_transfer(x):
    """H = jx / (1 - x^2 + 3jx), the bridge's voltage transfer at x = 2 pi f R C."""
    x = np.asarray(x, dtype=float)
    return 1j * x / (1 - x * x + 3j * x)


def wien_phase_deg(x):
    """Phase of H in degrees, -atan((x^2 - 1) / 3x)."""
    x = np.asarray(x, dtype=float)
    if np.any(x <= 0):
        raise MeasureError("x = 2 pi f R C must be positive")
    return np.degrees(-np.arctan((x * x - 1) / (3 * x)))


def x_from_phase(phase_deg):
    """Inverse of wien_phase_deg."""
    phase = float(phase_deg)
    if not -90 < phase < 90:
        raise MeasureError(f"a bridge phase of {phase} degrees is outside (-90, 90)")
    t = math.tan(math.radians(phase))
    return (-3 * t + math.sqrt(9 * t * t + 4)) / 2


def demodulated(x, phase_deg, harmonics=HARMONICS):
    """DC of the bridge current under square drive, demodulated by a square wave
    delayed by phase_deg: the sum over odd k of (8 / pi^2 k^2) |H(kx)| cos(arg H(kx) + k phase)."""
    k = np.arange(1, harmonics + 1, 2)
    h = wien_transfer(k * float(x))
    return float(np.sum(8 / (math.pi ** 2 * k * k) * np.abs(h) * np.cos(np.angle(h) + k * math.radians(phase_deg))))


def balance_mean(x, harmonics=HARMONICS):
    """Share of lagging-reference periods at which the demodulated charge balances."""
    lead, lag = demodulated(x, LEAD_DEG, harmonics), demodulated(x, LAG_DEG, harmonics)
    if lead == lag:
        raise MeasureError("the two references give the same charge")
    return lead / (lead - lag)


def trim_code(phases_deg):
    """The code whose 27 C bridge phase gives the balance mean nearest 0.5."""
    means = [balance_mean(x_from_phase(phase)) for phase in phases_deg]
    if not means:
        raise MeasureError("no bridge phases")
    return int(np.argmin(np.abs(np.asarray(means) - 0.5))), means


# ------------------------------------------------------------------------------
# Ringing after a load step
# ------------------------------------------------------------------------------

def step_ring(time, value, step_s, stop_s, direction, floor):
    """First peak after a step at step_s, away from the final value in the given direction
    (+1 or -1), and the ratio of the largest swing past the final value that follows it
    to that peak. The final value is the average of the last tenth of the window."""
    time = _finite_array(time, "time")
    value = _finite_array(value, "value", time.size)
    if direction not in (1, -1):
        raise MeasureError("the direction of a step is +1 or -1")
    if not time[0] <= step_s < stop_s <= time[-1]:
        raise MeasureError("the step window lies outside the waveform")
    inside = (time >= step_s) & (time <= stop_s)
    if np.count_nonzero(inside) < 20:
        raise MeasureError("too few points after the step")
    final = window_average(time, value, stop_s - (stop_s - step_s) / 10, stop_s)
    deviation = direction * (value[inside] - final)
    moved = float(np.max(np.abs(deviation)))
    if moved < floor:
        raise MeasureError(f"the step moved the waveform by only {moved:.3g}")
    first = int(np.argmax(deviation))
    peak = float(deviation[first])
    # A waveform that never passes its final value by the floor does not ring.
    if peak < floor:
        return direction * peak, 0.0
    past = max(0.0, float(np.max(-deviation[first:])))
    return direction * peak, past / peak


def damping_from_ring(ratio):
    """Damping factor of a second-order loop whose successive opposite peaks have this ratio.
    A response that never swings past its final value counts as critically damped."""
    if not 0 <= ratio < 1:
        raise MeasureError(f"a ring ratio of {ratio} does not decay")
    if ratio == 0:
        return 1.0
    log = math.log(ratio)
    return min(1.0, -log / math.sqrt(math.pi ** 2 + log * log))


def phase_margin_from_damping(zeta):
    """Phase margin of the two-pole loop with this closed-loop damping factor, in degrees."""
    if not 0 < zeta <= 1:
        raise MeasureError(f"a damping factor of {zeta} is outside (0, 1]")
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
