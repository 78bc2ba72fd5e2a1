# ==============================================================================
# model.py  --  error-and-noise model of the converter
# ==============================================================================
import argparse
import copy
import json
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from papwin import measure, noise
from papwin.blocks import FIGURES, GROUPS
from papwin.loop import (ROOM_C, T0, Loop, ModelError, Modulator, balance_mean, bridge_currents, loop_from_blocks,
                         sinc2_means)
from papwin.noise import resolution
from papwin.trim import read_transfer, single_point_errors, tc_study, trimmed_errors, worst

CONVERSION_PERIODS = 2500
AGREEMENT_PERIODS = 32
TEMPERATURES = np.array(sorted(set(range(-40, 90, 5)) | {27}), dtype=float)


# ------------------------------------------------------------------------------
# Model at one corner and sample
# ------------------------------------------------------------------------------

def loops_at(blocks):
    """The loop at each bridge temperature, with the chip at that temperature."""
    return [loop_from_blocks(blocks, t) for t in np.asarray(blocks.temperatures, dtype=float)]


def transfer(blocks, code, loops=None, periods=CONVERSION_PERIODS, held_drive=False):
    """sinc2 means of conversions from reset at every bridge temperature, each with
    its own loop, and the closed-form balance of the same loaded currents."""
    currents = bridge_currents(blocks, code, held_drive)
    loops = loops_at(blocks) if loops is None else loops
    if len(loops) != len(currents):
        raise ModelError(f"{len(loops)} loops for {len(currents)} bridge temperatures")
    means, ideal = [], []
    for current, loop in zip(currents, loops):
        bits, _, _ = Modulator(current[None], blocks.harmonics, loop).run(periods)
        means.append(sinc2_means(bits)[0])
        ideal.append(balance_mean(current[None], blocks.harmonics, loop.shift_deg)[0])
    return np.array(means), np.array(ideal)


def room_row(temperatures):
    row = np.flatnonzero(np.isclose(np.asarray(temperatures, dtype=float), ROOM_C))
    if row.size != 1:
        raise ModelError("the sweep must hold 27 C")
    return int(row[0])


def room_means(blocks, codes=(0, 1, 2, 3)):
    """Closed-form mean at 27 C for each trim code, with this die's blocks."""
    loop = loop_from_blocks(blocks, ROOM_C)
    row = room_row(blocks.temperatures)
    return {int(code): float(balance_mean(bridge_currents(blocks, int(code))[row:row + 1], blocks.harmonics,
                                          loop.shift_deg)[0]) for code in codes}


def held_group(blocks, group):
    """A copy of the blocks with one group's figures at their 27 C values at
    every chip temperature."""
    held = copy.copy(blocks)
    held.chip = dict(blocks.chip)
    for name, (owner, _) in FIGURES.items():
        if owner == group:
            value = np.asarray(blocks.room(name))
            held.chip[name] = np.repeat(value[None], len(blocks.chip_temperatures), axis=0)
    return held


def chip_temperature_effect(blocks, code, coefficients, means, ideal):
    """How far each group's change with chip temperature moves the error, after the
    two-point trim and before it: the transfer with that group held at 27 C
    against the full run, from the 2500-period means and from the closed form."""
    temperatures = np.asarray(blocks.temperatures, dtype=float)
    full = [trimmed_errors(coefficients, values, temperatures) for values in (means, ideal)]
    effects = {}
    for group in GROUPS:
        held_means, held_ideal = transfer(held_group(blocks, group), code, held_drive=group == "bias and driver")
        rows = [trimmed_errors(coefficients, values, temperatures) for values in (held_means, held_ideal)]
        effects[group] = {
            "trimmed": worst(full[0][1] - rows[0][1]), "untrimmed": worst(full[0][0] - rows[0][0]),
            "trimmed_closed_form": worst(full[1][1] - rows[1][1]),
            "untrimmed_closed_form": worst(full[1][0] - rows[1][0]),
        }
    return effects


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
    loops: list = None
    codes_27c: dict = None
    chip_source: str = ""
    chip_effect: dict = None
    one_point: np.ndarray = None
    rc_scale: float = None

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
            "corner": self.corner, "sample": self.sample, "rc_scale": self.rc_scale,
            "source": "model; resolution is an estimate from .noise",
            "trim_code": self.trim_code,
            "temperatures_c": self.temperatures.tolist(), "mean": self.means.tolist(),
            "mean_ideal": self.ideal_means.tolist(),
            "error_untrimmed_c": _listed(self.untrimmed), "error_trimmed_c": _listed(self.trimmed),
            "inaccuracy_c": _worst_or_none(self.trimmed), "error_untrimmed_max_c": _worst_or_none(self.untrimmed),
            "error_1pt_c": None if self.one_point is None else _listed(self.one_point),
            "inaccuracy_1pt_c": None if self.one_point is None else _worst_or_none(self.one_point),
            "resolution_mk": self.resolution_mk, "resolution_parts_mk": parts,
            "slope_per_k": self.slope,
            "mean_27c_codes": self.codes_27c,
            "chip_temperature_source": self.chip_source,
            "chip_temperature_effect_c": self.chip_effect,
            "notes": self.notes,
            "conversion_ms": [periods * T0 * 1e3 for periods, _, _ in self.resolution.table],
            "resolution_vs_time_mk": [total for _, total, _ in self.resolution.table],
            "resolution_by_cut": self.resolution.by_cut, "resolution_by_length": self.resolution.by_length,
            "loop": {"tau1_us": self.loop.tau1_s * 1e6, "tau2_us": self.loop.tau2_s * 1e6,
                     "w2_per_us": self.loop.w2 * 1e-6, "alpha2": self.loop.alpha2,
                     "rise_shift_deg": self.loop.rise_shift_deg, "fall_shift_deg": self.loop.fall_shift_deg,
                     "swap_rise_deg": self.loop.swap_rise_deg, "swap_fall_deg": self.loop.swap_fall_deg,
                     "trigger_deg": self.loop.trigger_deg},
            "loop_by_temperature": None if self.loops is None else [
                {"temperature_c": float(t), "tau1_us": loop.tau1_s * 1e6, "tau2_us": loop.tau2_s * 1e6,
                 "w2_per_us": loop.w2 * 1e-6, "alpha2": loop.alpha2, "rise_shift_deg": loop.rise_shift_deg,
                 "fall_shift_deg": loop.fall_shift_deg, "swap_rise_deg": loop.swap_rise_deg,
                 "swap_fall_deg": loop.swap_fall_deg, "trigger_deg": loop.trigger_deg}
                for t, loop in zip(self.temperatures, self.loops)],
        }


def evaluate(blocks, code, vdd, corner="corner", sample=0, island=None):
    """The transfer and resolution at one corner; errors wait for Result.trim."""
    loops = loops_at(blocks)
    means, ideal = transfer(blocks, code, loops)
    temperatures = np.asarray(blocks.temperatures, dtype=float)
    loop = loops[room_row(temperatures)]
    if island is None:
        raise ModelError("the resolution needs the noise deck's run")
    figures, slope = resolution(blocks, code, loop, vdd, ideal, island)
    untrimmed = trimmed = np.full(temperatures.shape, np.nan)
    notes = list(getattr(blocks, "notes", [])) + figures.notes
    return Result(corner, sample, code, temperatures, means, ideal, untrimmed, trimmed, figures, slope, loop, notes,
                  loops=loops, codes_27c=room_means(blocks), chip_source=blocks.chip_source)


# ------------------------------------------------------------------------------
# Bench entries
# ------------------------------------------------------------------------------

def model_bench():
    from papwin import blocks as block_runs, converter, spice
    corner = converter.Corner()
    room_header = corner.folder / "header_trim_27c.spice"
    room_header.write_text(spice.chip_header(corner.header, ROOM_C))
    code, _phases, _means = converter.trim(corner, room_header)
    nominal = block_runs.is_nominal(corner)
    blocks = block_runs.simulate(corner, corner.folder / "blocks", TEMPERATURES, [0, 1, 2, 3],
                                 held_code=code if nominal else None)
    blocks.to_json(corner.folder / "blocks.json")
    if nominal:
        (corner.folder / "chip_figures.json").write_text(json.dumps({
            "corner": corner.name, "sample": corner.sample, "rc_scale": corner.rc_scale,
            "record": block_runs.chip_record(blocks)}) + "\n")
    island = noise.simulate(corner, corner.folder / "blocks" / "noise", code)

    # the transfer file is read after the sweep, so a run without one still leaves its means
    result = evaluate(blocks, code, corner.vdd, corner.name, corner.sample, island)
    result.rc_scale = corner.rc_scale
    (corner.folder / "model.json").write_text(json.dumps(result.to_json(), indent=1))
    coefficients, single = read_transfer()
    result.trim(coefficients).trim_single(coefficients, single, result.codes_27c[1])
    if nominal:
        result.chip_effect = chip_temperature_effect(blocks, code, coefficients, result.means, result.ideal_means)
    record = result.to_json()

    # moved TCs, nominal typical die only
    if corner.name == "tt" and nominal:
        from papwin.fit import TC_SHIFTS, bridge_means
        means_at = bridge_means(corner, corner.folder / "blocks", blocks, code, result.loops, CONVERSION_PERIODS)
        record["tc_sensitivity"] = {
            "source": "model, TC moved: bridge resistors at remapped temperatures, R(T') = R_moved(T), with the chip "
                      "at T; the kit gives rsil one TC at every corner and sample",
            **tc_study(coefficients, single, result.temperatures, result.codes_27c[1], code, means_at, TC_SHIFTS)}
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1))
    (corner.folder / "model_report.txt").write_text(report(result, blocks, record.get("tc_sensitivity")))

    # The samples take their change with temperature from the committed file, so
    # a nominal run at a corner that the file holds prints how far it has moved.
    figures = result.figures()
    if nominal and corner.name in block_runs.chip_corners():
        figures["chip_file_diff"] = block_runs.chip_file_difference(corner.name, blocks)
    return figures


def agreement_bench():
    from concurrent.futures import ThreadPoolExecutor
    from papwin import blocks as block_runs, converter
    corner = converter.Corner()
    code, _phases, _means = converter.trim(corner)
    devices = converter.margin_devices(corner)
    temperatures = converter.BRIDGE_TEMPERATURES
    with ThreadPoolExecutor(len(temperatures)) as pool:
        runs = list(pool.map(lambda t: converter.conversion(corner, t, code, devices), temperatures))
    if abs(corner.tchip - ROOM_C) > 0.01:
        raise ModelError(f"agreement runs at a chip temperature of 27 C, not {corner.tchip:g} C")
    blocks = block_runs.simulate(corner, corner.folder / "blocks", temperatures, [code], bridge_chip=ROOM_C)
    loop = loop_from_blocks(blocks, ROOM_C)
    currents = bridge_currents(blocks, code, chip=ROOM_C)
    bits, _, _ = Modulator(currents, blocks.harmonics, loop).run(AGREEMENT_PERIODS)
    model_means = sinc2_means(bits)
    transistor_means = np.array([run["mean"] for run in runs])

    # the same loop without the swap, and with it reversed, for its sign
    variants = {}
    for name, factor in (("no swap", 0.0), ("swap reversed", -1.0)):
        other = Loop(loop.tau1_s, loop.tau2_s, loop.w2, loop.alpha2, loop.rise_shift_deg, loop.fall_shift_deg,
                     loop.trigger_deg, factor * loop.swap_rise_deg, factor * loop.swap_fall_deg)
        variants[name] = sinc2_means(Modulator(currents, blocks.harmonics, other).run(AGREEMENT_PERIODS)[0])
    with (corner.folder / "agreement_report.txt").open("w") as out:
        out.write(f"loop {json.dumps(vars(loop))}\n")
        for t, run, model_bits, mean in zip(temperatures, runs, bits, model_means):
            out.write(f"bridge {t:+d} C transistors {run['mean']:.4f} {''.join(map(str, run['bits']))}\n")
            out.write(f"bridge {t:+d} C model       {mean:.4f} {''.join(map(str, model_bits))}\n")
        for name, means in variants.items():
            out.write(f"model {name}: " + " ".join(f"{m:.4f}" for m in means)
                      + f", largest difference {worst(means - transistor_means):.4f}\n")
    figures = {"diff_max": worst(model_means - transistor_means)}
    for t, model_mean, transistor_mean in zip(temperatures, model_means, transistor_means):
        label = f"{'m' if t < 0 else ''}{abs(t)}c"
        figures[f"model_mean_{label}"] = model_mean
        figures[f"transistor_mean_{label}"] = transistor_mean
    return figures


def report(result, blocks=None, tc=None):
    lines = [f"corner {result.corner} sample {result.sample} trim code {result.trim_code} (chosen at 27 C chip)",
             f"loop at 27 C {json.dumps(result.to_json()['loop'])}",
             f"figures at each chip temperature: {result.chip_source}", *result.notes,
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
    if blocks is not None:
        lines += ["", f"Block figures at each chip temperature ({result.chip_source})",
                  f"{'chip C':>7} {'zin1 ohm':>9} {'Ron ckH':>8} {'Ron ckL':>8} {'Cisl pF':>8} {'tau1 us':>8} "
                  f"{'a2':>7} {'ck_on ns':>9} {'cmp ns':>7} {'drive ohm':>9} {'vcmi V':>7}"]
        for row, t in enumerate(blocks.chip_temperatures):
            chip = {name: np.asarray(value)[row] for name, value in blocks.chip.items()}
            lines.append(f"{t:7.1f} {np.mean(chip['zin'][:, 0].real):9.1f} {chip['on_resistance_ohm'][0]:8.1f} "
                         f"{chip['on_resistance_ohm'][1]:8.1f} {chip['island_capacitance_f'] * 1e12:8.4f} "
                         f"{chip['tau1_s'] * 1e6:8.1f} {chip['a2']:7.1f} {chip['ck_on_s'] * 1e9:9.3f} "
                         f"{chip['comparator_delay_s'] * 1e9:7.3f} {chip['drive_ohm']:9.1f} {chip['vcmi_v']:7.4f}")
    if result.codes_27c:
        lines += ["", "Closed-form mean at 27 C by trim code: "
                  + ", ".join(f"{code} {mean:.4f}" for code, mean in result.codes_27c.items())]
    if result.chip_effect:
        lines += ["", "Error moved by each group's change with chip temperature (C), the transfer with the group "
                  "held at 27 C against the full run; closed-form balance in the last two columns",
                  f"{'group':>16} {'trimmed':>9} {'untrimmed':>10} {'trim, cf':>9} {'untrim, cf':>10}"]
        for group, effect in result.chip_effect.items():
            lines.append(f"{group:>16} {effect['trimmed']:9.4f} {effect['untrimmed']:10.4f} "
                         f"{effect['trimmed_closed_form']:9.4f} {effect['untrimmed_closed_form']:10.4f}")
    lines += ["", "Transfer and error, 2500-period sinc2 mean from reset, chip at the bridge temperature",
              f"{'temp C':>7} {'mean':>9} {'ideal':>9} {'untrimmed C':>12} {'trimmed C':>10} {'1-point C':>10} "
              f"{'swap deg':>9}"]
    loops = result.loops or [result.loop] * len(result.temperatures)
    one_point = result.one_point if result.one_point is not None else np.full(len(result.temperatures), np.nan)
    for row, loop in zip(zip(result.temperatures, result.means, result.ideal_means, result.untrimmed, result.trimmed,
                             one_point), loops):
        lines.append("{:7.1f} {:9.5f} {:9.5f} {:12.3f} {:10.3f} {:10.3f}".format(*row)
                     + f" {0.5 * (loop.swap_rise_deg + loop.swap_fall_deg):9.4f}")
    if tc:
        lines += ["", f"Error with the bridge resistors' TC moved ({tc['source']})"]
        lines += [f"{name}: {json.dumps(value)}" for name, value in tc.items() if name != "source"]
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
