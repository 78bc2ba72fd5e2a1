# ==============================================================================
# trim.py  --  fixed polynomial from mean to temperature, and the trims
# ==============================================================================
import functools
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from papwin import measure
from papwin.loop import ModelError

ROOT = Path(__file__).resolve().parent.parent
TRANSFER_FILE = ROOT / "papwin/transfer.json"
TRIM_POINTS_C = (-15.0, 65.0)
POLYNOMIAL_ORDER = 7

SINGLE_POINT_C = 27.0
NOMINAL_CODE = 1
CODES = (0, 1, 2, 3)
# The gain correction is a parabola in the trimmed position, not a line. On
# ideal Wien dies from 0.75 to 1.3 of typical RC a line leaves up to 0.23 C,
# the bridge's own curvature across a position range of +-10%, and a parabola
# 0.035 C.
OFFSET_ORDER = 2
GAIN_ORDER = 2

# Temperature law of the kit's rsil (rmod_rsil in resistors_mod.lib). The
# reference temperature of 27 C was checked against an op sweep of one rsil
# from -73 to 127 C, which follows this law to within 0.5 ppm.
RSIL_TC1 = 3100e-6
RSIL_TC2 = 0.3e-6
RSIL_TNOM_C = 27.0

# Ideal Wien bridge, for the trimmed RC position
WIEN_X_RANGE = (0.2, 5.0)
WIEN_POINTS = 4001


# ------------------------------------------------------------------------------
# Polynomial and two-point trim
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


def _two_point_residuals(shape, runs):
    coefficients = [0.0, 1.0, *shape]
    return np.concatenate([trimmed_errors(coefficients, means, temperatures)[1] for means, temperatures in runs])


def fit_two_point(runs, order=POLYNOMIAL_ORDER, iterations=40):
    """The polynomial whose errors after the two-point trim have the least sum of
    squares over every run of a batch, each run given as (means, temperatures).

    The trimmed error does not change when the polynomial is scaled or shifted,
    so only its shape (u + c2 u^2 + ... ) is searched, by damped Gauss-Newton
    steps from a plain fit to all points. The gain then comes from the slope
    within each run and the offset from all points, which fixes the error
    before trim."""
    runs = [(np.asarray(m, dtype=float), np.asarray(t, dtype=float)) for m, t in runs]
    if len(runs) < 2:
        raise ModelError(f"a batch of {len(runs)} runs cannot fix the polynomial")
    for means, temperatures in runs:
        if means.shape != temperatures.shape or not np.all(np.diff(means[np.argsort(temperatures)]) > 0):
            raise ModelError("a run of the batch does not rise monotonically with temperature")
    pooled_u = np.concatenate([(m - 0.5) / 0.25 for m, _ in runs])
    pooled_t = np.concatenate([t for _, t in runs])
    start = np.polynomial.polynomial.polyfit(pooled_u, pooled_t, order)
    if start[1] <= 0:
        raise ModelError("the batch's temperature does not rise with the mean")
    shape = start[2:] / start[1]

    # damped Gauss-Newton on the shape
    damping = 1e-3
    residual = _two_point_residuals(shape, runs)
    for _ in range(iterations):
        jacobian = np.empty((residual.size, shape.size))
        for i in range(shape.size):
            step = 1e-6 * max(1.0, abs(shape[i]))
            moved = shape.copy()
            moved[i] += step
            jacobian[:, i] = (_two_point_residuals(moved, runs) - residual) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = _two_point_residuals(shape + delta, runs)
            if trial @ trial < residual @ residual:
                shape, residual, damping = shape + delta, trial, max(damping / 3, 1e-9)
                break
            damping *= 10
            if damping > 1e6:
                break
        if damping > 1e6 or np.max(np.abs(delta)) < 1e-10:
            break

    # gain from the slope within each run, so that the spread of the runs' offsets
    # does not flatten it, and offset from all points
    bases = [np.polynomial.polynomial.polyval((m - 0.5) / 0.25, [0.0, 1.0, *shape]) for m, _ in runs]
    gain = (sum(np.dot(b - b.mean(), t - t.mean()) for b, (_, t) in zip(bases, runs))
            / sum(np.dot(b - b.mean(), b - b.mean()) for b in bases))
    offset = np.mean(pooled_t - gain * np.concatenate(bases))
    coefficients = [float(offset), float(gain)] + [float(gain * c) for c in shape]
    low, high = pooled_u.min(), pooled_u.max()
    slope = np.polynomial.polynomial.polyval(np.linspace(low, high, 1001),
                                             np.polynomial.polynomial.polyder(coefficients))
    if np.any(slope <= 0):
        raise ModelError("the fitted polynomial does not rise over the batch's means")
    return coefficients


# ------------------------------------------------------------------------------
# Single-point trim
# ------------------------------------------------------------------------------
# The trimmed RC position is 100 ln x of the ideal Wien bridge whose closed-form
# mean equals the 27 C reading at code 1, plus the chosen code's step. A code
# multiplies every bridge capacitor, so its step is nearly a constant in ln x,
# where a step in the mean would move by up to 0.011 (about 4 K) across one
# code. The trim switches do not scale with the bridge's RC, so each step is
# taken as a line in the code 1 position, fitted on the batch.

@functools.lru_cache(maxsize=1)
def _wien_table():
    x = np.geomspace(*WIEN_X_RANGE, WIEN_POINTS)
    means = np.array([measure.balance_mean(value) for value in x])
    if not np.all(np.diff(means) > 0):
        raise ModelError("the ideal bridge's mean does not rise with x")
    return means, np.log(x)


def wien_position(means):
    """100 ln x of the ideal Wien bridge with the given closed-form mean."""
    means = np.asarray(means, dtype=float)
    table, log_x = _wien_table()
    low, high = max(table[0], 0.0), min(table[-1], 1.0)
    if not np.all(np.isfinite(means)) or np.any(means <= low) or np.any(means >= high):
        raise ModelError(f"a 27 C reading outside {low:.3f} to {high:.3f}")
    return 100 * np.interp(means, table, log_x)


def _code_index(code):
    if code not in CODES:
        raise ModelError(f"trim code {code} outside {CODES}")
    return CODES.index(code)


def trimmed_position(reading, code, steps):
    """The 27 C reading at code 1 with the chosen code's step taken out; each
    step is an intercept and a slope against the code 1 position."""
    position = float(wien_position(reading))
    intercept, slope = steps[_code_index(code)]
    return position + intercept + slope * position


@dataclass
class SinglePoint:
    steps: list      # each code's step from code 1 in position, intercept and slope
    offset: list     # 27 C error of the polynomial against position, C
    gain: list       # gain correction against position

    def check(self):
        shapes = {"steps": (len(CODES), 2), "offset": (OFFSET_ORDER + 1,), "gain": (GAIN_ORDER + 1,)}
        for name, shape in shapes.items():
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise ModelError(f"single-point {name} must hold {shape} finite numbers")
        steps = np.asarray(self.steps, dtype=float)
        if np.any(steps[_code_index(NOMINAL_CODE)] != 0):
            raise ModelError("the nominal code's step must be zero")
        if not np.all(np.diff(steps[:, 0]) > 0):
            raise ModelError("the code steps must rise with the code")
        return self


def single_point_errors(coefficients, single, means, temperatures, reading, code):
    """Errors after the single-point trim: offset and gain from the trimmed position."""
    position = trimmed_position(reading, code, single.steps)
    raw = apply_polynomial(coefficients, means)
    offset = np.polynomial.polynomial.polyval(position, single.offset)
    gain = np.polynomial.polynomial.polyval(position, single.gain)
    estimate = SINGLE_POINT_C + gain * (raw - SINGLE_POINT_C - offset)
    return estimate - np.asarray(temperatures, dtype=float)


def run_offset_and_gain(coefficients, means, temperatures):
    """A run's own 27 C error, and the gain correction that best fits the rest
    of its sweep in the least-squares sense once that error is taken out."""
    temperatures = np.asarray(temperatures, dtype=float)
    at = np.flatnonzero(np.isclose(temperatures, SINGLE_POINT_C))
    if at.size != 1:
        raise ModelError(f"the sweep must hold {SINGLE_POINT_C:g} C exactly once")
    raw = apply_polynomial(coefficients, means)
    offset = float(raw[at[0]] - SINGLE_POINT_C)
    span = temperatures - SINGLE_POINT_C
    slope = float(np.dot(raw - SINGLE_POINT_C - offset, span) / np.dot(span, span))
    if slope <= 0:
        raise ModelError("a run whose reading falls with temperature")
    return offset, 1 / slope


def code_steps(readings_by_code):
    """Each code's step in position as a least-squares line in the code 1
    position, from the dies' 27 C means at every code, and the largest residual.
    A die whose mean at a far code leaves 0 to 1 adds no step there."""
    readings = np.asarray(readings_by_code, dtype=float)
    if readings.ndim != 2 or readings.shape[1] != len(CODES) or readings.shape[0] == 0:
        raise ModelError("every die needs its 27 C mean at each of the four codes")
    nominal = wien_position(readings[:, _code_index(NOMINAL_CODE)])
    steps, residuals = [], []
    for code, column in zip(CODES, readings.T):
        inside = (column > 0) & (column < 1)
        if code == NOMINAL_CODE:
            steps.append([0.0, 0.0])
            residuals.append(0.0)
            continue
        if np.count_nonzero(inside) < 3 or np.ptp(nominal[inside]) <= 0:
            raise ModelError(f"too few dies read code {code}'s 27 C mean between 0 and 1")
        moved = wien_position(column[inside]) - nominal[inside]
        slope, intercept = np.polyfit(nominal[inside], moved, 1)
        steps.append([float(intercept), float(slope)])
        residuals.append(float(np.max(np.abs(moved - intercept - slope * nominal[inside]))))
    return steps, residuals


def fit_single_point(coefficients, dies):
    """Offset and gain of the single-point trim against the trimmed position,
    fitted on a batch. Each die is a dict with means, temperatures, trim_code and
    mean_27c_codes."""
    if len(dies) < OFFSET_ORDER + 2:
        raise ModelError(f"{len(dies)} dies cannot fix the single-point trim")
    steps, residuals = code_steps([die["mean_27c_codes"] for die in dies])
    positions, offsets, gains = [], [], []
    for die in dies:
        reading = die["mean_27c_codes"][_code_index(NOMINAL_CODE)]
        positions.append(trimmed_position(reading, die["trim_code"], steps))
        offset, gain = run_offset_and_gain(coefficients, die["means"], die["temperatures"])
        offsets.append(offset)
        gains.append(gain)
    positions = np.array(positions)
    if np.ptp(positions) <= 0 or len({die["trim_code"] for die in dies}) < 2:
        raise ModelError("the batch must spread over the trimmed position and cross a code boundary")
    single = SinglePoint(
        steps=steps,
        offset=[float(c) for c in np.polynomial.polynomial.polyfit(positions, offsets, OFFSET_ORDER)],
        gain=[float(c) for c in np.polynomial.polynomial.polyfit(positions, gains, GAIN_ORDER)],
    ).check()
    return single, {"step_residual": residuals, "positions": positions.tolist()}


# ------------------------------------------------------------------------------
# Moved temperature coefficients
# ------------------------------------------------------------------------------

def remapped_temperatures(temperatures, tc1_shift=0.0, tc2_shift=0.0):
    """Temperatures T' at which the kit's rsil has the resistance that an rsil
    with TC1 and TC2 moved by the given amounts has at T: R(T') = R_moved(T)."""
    delta = np.asarray(temperatures, dtype=float) - RSIL_TNOM_C
    relative = (RSIL_TC1 + tc1_shift) * delta + (RSIL_TC2 + tc2_shift) * delta ** 2
    root = RSIL_TC1 ** 2 + 4 * RSIL_TC2 * relative
    if np.any(root < 0):
        raise ModelError("a moved resistance that the kit's rsil never reaches")
    return RSIL_TNOM_C + (np.sqrt(root) - RSIL_TC1) / (2 * RSIL_TC2)


def tc_study(coefficients, single, temperatures, reading, code, means_at, shifts):
    """Errors after each trim of a die whose bridge resistors have moved TCs.
    means_at(bridge_temperatures) gives the means with the chip at each of
    temperatures and the bridge at the matching bridge temperature. shifts maps a
    label to (tc1_shift, tc2_shift). The nominal sweep comes first, so each figure
    also gives what the shift adds to the die's own error."""
    temperatures = np.asarray(temperatures, dtype=float)

    def errors(means):
        _, two_point = trimmed_errors(coefficients, means, temperatures)
        one_point = single_point_errors(coefficients, single, means, temperatures, reading, code)
        return two_point, one_point

    base = errors(np.asarray(means_at(temperatures), dtype=float))
    study = {}
    for label, (tc1, tc2) in shifts.items():
        moved = errors(np.asarray(means_at(remapped_temperatures(temperatures, tc1, tc2)), dtype=float))
        study[label] = {
            "tc1_shift_ppm_per_k": round(tc1 * 1e6, 6), "tc2_shift_ppm_per_k2": round(tc2 * 1e6, 6),
            "two_point_c": worst(moved[0]), "two_point_added_c": worst(moved[0] - base[0]),
            "single_point_c": worst(moved[1]), "single_point_added_c": worst(moved[1] - base[1]),
        }
    return study


# ------------------------------------------------------------------------------
# Transfer file
# ------------------------------------------------------------------------------

def read_transfer(path=TRANSFER_FILE):
    """The polynomial and the single-point trim from the committed transfer file."""
    try:
        data = json.loads(Path(path).read_text())
        coefficients = [float(c) for c in data["coefficients"]]
        point = data["single_point"]
        single = SinglePoint(steps=[[float(v) for v in step] for step in point["steps"]],
                             offset=[float(v) for v in point["offset"]], gain=[float(v) for v in point["gain"]])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: {error!r}") from None
    if len(coefficients) != POLYNOMIAL_ORDER + 1 or not all(math.isfinite(c) for c in coefficients):
        raise ModelError(f"{path}: {len(coefficients)} coefficients, expected {POLYNOMIAL_ORDER + 1} finite ones")
    try:
        single.check()
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
    return coefficients, single


def read_polynomial(path=TRANSFER_FILE):
    return read_transfer(path)[0]
