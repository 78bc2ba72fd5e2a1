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

from papwin import measure, noise
from papwin.loop import T0, Loop, ModelError, Modulator, balance_mean, bridge_currents, loop_from_blocks, sinc2_means
from papwin.noise import resolution
from papwin.trim import read_transfer, single_point_errors, tc_study, trimmed_errors, worst

CONVERSION_PERIODS = 2500
AGREEMENT_PERIODS = 32
TEMPERATURES = np.array(sorted(set(range(-40, 90, 5)) | {27}), dtype=float)


# ------------------------------------------------------------------------------
# Model at one corner and sample
# ------------------------------------------------------------------------------

def transfer(blocks, code, loop, periods=CONVERSION_PERIODS):
    """sinc2 means of conversions from reset at every bridge temperature, and the
    closed-form balance of the same loaded currents."""
    currents = bridge_currents(blocks, code)
    bits, _, _ = Modulator(currents, blocks.harmonics, loop).run(periods)
    return sinc2_means(bits), balance_mean(currents, blocks.harmonics, loop.shift_deg)



def means_27c_codes(blocks, loop):
    """Closed-form 27 C mean at every trim code, the production reading of this die."""
    at = np.flatnonzero(np.isclose(np.asarray(blocks.temperatures, dtype=float), 27.0))
    if at.size != 1:
        raise ModelError("the bridge sweep must hold 27 C exactly once")
    return [float(balance_mean(bridge_currents(blocks, code)[at[0]], blocks.harmonics, loop.shift_deg))
            for code in range(4)]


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
    resolution: noise.Resolution
    slope: float
    loop: Loop
    notes: list
    one_point: np.ndarray = None

    @property
    def resolution_mk(self):
        return next(total for periods, total, _ in self.resolution.table if periods == CONVERSION_PERIODS)

    def trim(self, coefficients):
        """Errors before and after the two-point trim through the fixed polynomial."""
        self.untrimmed, self.trimmed = trimmed_errors(coefficients, self.means, self.temperatures)
        return self

    def trim_single(self, coefficients, single, reading):
        """Errors after the single-point trim from the 27 C reading at code 1."""
        self.one_point = single_point_errors(coefficients, single, self.means, self.temperatures, reading,
                                             self.trim_code)
        return self

    def figures(self):
        return {"resolution_mk": self.resolution_mk, "inaccuracy_c": worst(self.trimmed),
                "error_untrimmed_c": worst(self.untrimmed), "inaccuracy_1pt_c": worst(self.one_point)}

    def to_json(self):
        parts = next(parts for periods, _, parts in self.resolution.table if periods == CONVERSION_PERIODS)
        return {
            "corner": self.corner, "sample": self.sample,
            "source": "model; resolution is an estimate from .noise",
            "trim_code": self.trim_code,
            "temperatures_c": self.temperatures.tolist(), "mean": self.means.tolist(),
            "mean_ideal": self.ideal_means.tolist(),
            "error_untrimmed_c": _listed(self.untrimmed), "error_trimmed_c": _listed(self.trimmed),
            "inaccuracy_c": _worst_or_none(self.trimmed), "error_untrimmed_max_c": _worst_or_none(self.untrimmed),
            "error_1pt_c": None if self.one_point is None else _listed(self.one_point),
            "inaccuracy_1pt_c": None if self.one_point is None else worst(self.one_point),
            "resolution_mk": self.resolution_mk, "resolution_parts_mk": parts,
            "slope_per_k": self.slope,
            "notes": self.notes,
            "conversion_ms": [periods * T0 * 1e3 for periods, _, _ in self.resolution.table],
            "resolution_vs_time_mk": [total for _, total, _ in self.resolution.table],
            "resolution_by_cut": self.resolution.by_cut, "resolution_by_length": self.resolution.by_length,
            "loop": {"tau1_us": self.loop.tau1_s * 1e6, "tau2_us": self.loop.tau2_s * 1e6,
                     "w2_per_us": self.loop.w2 * 1e-6, "alpha2": self.loop.alpha2,
                     "rise_shift_deg": self.loop.rise_shift_deg, "fall_shift_deg": self.loop.fall_shift_deg,
                     "trigger_deg": self.loop.trigger_deg},
        }


def evaluate(blocks, code, vdd, corner="corner", sample=0, island=None):
    """The transfer and resolution at one corner; errors wait for Result.trim."""
    loop = loop_from_blocks(blocks)
    means, ideal = transfer(blocks, code, loop)
    temperatures = np.asarray(blocks.temperatures, dtype=float)
    if island is None:
        raise ModelError("the resolution needs the noise deck's run")
    figures, slope = resolution(blocks, code, loop, vdd, ideal, island)
    untrimmed = trimmed = np.full(temperatures.shape, np.nan)
    notes = [f"opamp input-referred noise {math.sqrt(density) * 1e9:.0f} nV/rtHz at {hertz:g} Hz, chopped away "
             "and not added" for hertz, density in zip(blocks.noise_lf_freqs, blocks.opamp_vnoise_lf)]
    notes += list(getattr(blocks, "notes", [])) + figures.notes
    return Result(corner, sample, code, temperatures, means, ideal, untrimmed, trimmed, figures, slope, loop, notes)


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
    island = noise.simulate(corner, corner.folder / "blocks" / "noise", code)
    result = evaluate(blocks, code, corner.vdd, corner.name, _sample(), island)
    record = result.to_json()
    record["mean_27c_codes"] = means_27c_codes(blocks, result.loop)
    record["rc_scale"] = corner.rc_scale
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1))
    coefficients, single = read_transfer()
    result.trim(coefficients).trim_single(coefficients, single, record["mean_27c_codes"][1])
    record.update(result.to_json())

    # moved TCs, nominal typical die only
    if corner.name == "tt" and result.sample == 0 and corner.rc_scale is None:
        from papwin.fit import TC_SHIFTS, bridge_means
        means_at = bridge_means(corner, corner.folder / "blocks", blocks, code, result.loop, CONVERSION_PERIODS)
        record["tc_sensitivity"] = {
            "source": "model, TC-moved: bridge resistors at remapped temperatures, R(T') = R_moved(T), chip at "
                      f"{corner.tchip:g} C as in the block runs; the kit gives rsil one TC at every corner",
            **tc_study(coefficients, single, result.temperatures, record["mean_27c_codes"][1], code, means_at,
                       TC_SHIFTS)}
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1))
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
             "", f"Resolution at 27 C against the harmonic cut, {CONVERSION_PERIODS} periods, an estimate from "
             ".noise densities (mK rms)",
             f"{'cut':>8} {'total':>7}  " + "  ".join(f"{name:>12.12}" for name in result.resolution.table[0][2])]
    for cut, row in result.resolution.by_cut.items():
        lines.append(f"{cut:>8} {row['total_mk']:7.3f}  " + "  ".join(f"{v:12.3f}" for v in row["parts_mk"].values()))
    lines += ["", f"Resolution at 27 C against conversion length, harmonics to {max(noise.CUTS)} (mK rms)",
              f"{'periods':>8} {'ms':>6} {'total':>7}  " + "  ".join(f"{name:>12.12}" for name in result.resolution.table[0][2])]
    for periods, total, parts in result.resolution.table:
        lines.append(f"{periods:8d} {periods * T0 * 1e3:6.2f} {total:7.3f}  " + "  ".join(f"{v:12.3f}" for v in parts.values()))
    lines += ["", "Decimator lengths " + ", ".join(f"{periods} periods {total:.3f} mK"
                                                  for periods, total in result.resolution.by_length.items())]
    lines += ["", "Transfer and error, 2500-period sinc2 mean from reset",
              f"{'temp C':>7} {'mean':>9} {'ideal':>9} {'untrimmed C':>12} {'trimmed C':>10} {'1-point C':>10}"]
    for row in zip(result.temperatures, result.means, result.ideal_means, result.untrimmed, result.trimmed,
                   result.one_point):
        lines.append("{:7.1f} {:9.5f} {:9.5f} {:12.3f} {:10.3f} {:10.3f}".format(*row))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="papwin error-and-noise model")
    parser.add_argument("bench", choices=["model", "agreement", "show"])
    parser.add_argument("source", nargs="?", help="model.json of a run (show)")
    args = parser.parse_args(argv)
    from papwin import converter, spice
    errors = (ModelError, converter.BenchError, spice.SimulationError, measure.MeasureError, subprocess.TimeoutExpired)
    try:
        if args.bench == "show" and not args.source:
            raise ModelError("show needs the model.json of a run")
        if args.bench == "show":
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
