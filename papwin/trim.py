# ==============================================================================
# trim.py  --  fixed polynomial from mean to temperature, and the trims
# ==============================================================================
import json
from pathlib import Path

import numpy as np

from papwin.loop import ModelError

ROOT = Path(__file__).resolve().parent.parent
TRANSFER_FILE = ROOT / "papwin/transfer.json"
TRIM_POINTS_C = (-15.0, 65.0)
POLYNOMIAL_ORDER = 7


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


