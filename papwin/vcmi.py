# ==============================================================================
# vcmi.py  --  equivalent phase margin of the vcmi buffer
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from papwin import measure

LOADS = ("rest", "reset")
STEPS = ((4e-6, -1, "draw"), (14e-6, 1, "draw released"), (24e-6, 1, "push"), (34e-6, -1, "push released"))
WINDOW_S = 10e-6
FLOOR_V = 0.1e-3


def read_waves(path):
    """wrdata output with one scale and vector names: time and v(vcmi)."""
    try:
        raw = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if raw.shape[1] != 2 or len(raw) < 100:
        raise measure.MeasureError(f"{path}: {raw.shape[1]} columns and {len(raw)} rows, expected 2 and more")
    return raw[:, 0], raw[:, 1]


def margins(folder):
    """(load, step, peak V, ring ratio, phase margin) for each load step."""
    rows = []
    for load in LOADS:
        time, vcmi = read_waves(Path(folder, f"vcmi_{load}.txt"))
        for step_s, direction, name in STEPS:
            peak, ratio = measure.step_ring(time, vcmi, step_s, step_s + WINDOW_S, direction, FLOOR_V)
            margin = measure.phase_margin_from_damping(measure.damping_from_ring(ratio))
            rows.append((load, name, peak, ratio, margin))
    return rows


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        rows = margins(folder)
    except measure.MeasureError as error:
        print(f"vcmi: {error}", file=sys.stderr)
        return 1
    for load, name, peak, ratio, margin in rows:
        print(f"{load}, {name}: {peak * 1e3:.2f} mV, ring {ratio:.3f}, {margin:.1f} deg")
    print(f"vcmi_pm_deg = {min(row[4] for row in rows):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
