# ==============================================================================
# fit.py  --  batch of model runs for the polynomial and the single-point trim
# ==============================================================================
import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from papwin import trim
from papwin.loop import ModelError, Modulator, loaded_current, sinc2_means

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/papwin.toml"

# ------------------------------------------------------------------------------
# Batches
# ------------------------------------------------------------------------------
# The full batch sweeps the absolute RC product from 0.745 to 1.29 of typical
# (sheet times area factor: ff_hot 0.774, tt 1.0, ss_cold 1.254) in steps of
# about 3.5%, taken by the three corners in turn, so every transistor corner
# sees the whole spread and every code boundary. No value comes within 2.5%
# of a sign-off corner's own RC. The seed keeps the samples apart from the
# sign-off's seeds 1 to 8.
BATCHES = {
    "full": {
        "corners": {
            "ff_hot":  [0.963, 1.111, 1.227, 1.370, 1.525],
            "tt":      [0.800, 0.890, 0.975, 1.100, 1.220],
            "ss_cold": [0.662, 0.734, 0.817, 0.909, 1.029],
        },
        "seed": 7,
        "samples": 2,
    },
    # shows the machinery on one corner; its fit is a placeholder
    "small": {
        "corners": {"tt": [0.92, 1.05, 1.12]},
        "seed": 7,
        "samples": 2,
    },
}

TC_SHIFTS = {"tc1_plus_100ppm": (100e-6, 0.0), "tc2_plus_0.1ppm": (0.0, 0.1e-6)}


def expected_runs(batch):
    """(corner, rc_scale, sample) of every run, samples numbered as signoff seeds them."""
    seeds = [0] + [batch["seed"] * 10000 + k for k in range(1, batch["samples"] + 1)]
    return sorted((corner, scale, seed) for corner, scales in batch["corners"].items()
                  for scale in scales for seed in seeds)


def run_batch(name, out, jobs):
    """Runs every corner of a batch. A run's status is not taken, because a run
    with an outdated transfer file still leaves its means; collect() then
    insists on every run's model.json."""
    batch = BATCHES[name]
    for corner, scales in batch["corners"].items():
        command = ["signoff", "sim", CONFIG, "model", "--corner", corner,
                   "--at", "rcscale=" + ",".join(f"{scale:g}" for scale in scales),
                   "--samples", str(batch["samples"]), "--seed", str(batch["seed"]),
                   "-j", str(jobs), "--out", str(Path(out, corner))]
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT, check=False)


# ------------------------------------------------------------------------------
# Batch input
# ------------------------------------------------------------------------------

def read_die(path):
    try:
        data = json.loads(Path(path).read_text())
        die = {
            "corner": str(data["corner"]), "sample": int(data["sample"]),
            "rc_scale": None if data["rc_scale"] is None else float(data["rc_scale"]),
            "trim_code": int(data["trim_code"]),
            "temperatures": np.asarray(data["temperatures_c"], dtype=float),
            "means": np.asarray(data["mean"], dtype=float),
            "mean_27c_codes": [float(data["mean_27c_codes"][str(code)]) for code in trim.CODES],
        }
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: {error!r}") from None
    if die["means"].shape != die["temperatures"].shape or die["means"].size == 0:
        raise ModelError(f"{path}: means and temperatures differ in length")
    if not np.all(np.isfinite(die["means"])) or len(die["mean_27c_codes"]) != len(trim.CODES):
        raise ModelError(f"{path}: a mean that is not finite, or not four 27 C means")
    return die


def collect(folder, name):
    """Every run of the named batch under folder, each exactly once."""
    dies = [read_die(path) for path in sorted(Path(folder).rglob("model.json"))]
    found = [(die["corner"], die["rc_scale"], die["sample"]) for die in dies]
    wanted = expected_runs(BATCHES[name])
    missing = [run for run in wanted if run not in found]
    extra = sorted({run for run in found if run not in wanted}, key=str)
    twice = sorted({run for run in found if found.count(run) > 1}, key=str)
    if missing or extra or twice:
        raise ModelError(f"{folder}: batch {name} has {len(found)} runs for {len(wanted)}; missing {missing[:4]}, "
                         f"unexpected {extra[:4]}, twice {twice[:4]}")
    return dies


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def judge(coefficients, single, dies):
    """Largest error after each trim over a set of dies, and the worst die of each."""
    rows = []
    for die in dies:
        untrimmed, two_point = trim.trimmed_errors(coefficients, die["means"], die["temperatures"])
        one_point = trim.single_point_errors(coefficients, single, die["means"], die["temperatures"],
                                             die["mean_27c_codes"][trim.NOMINAL_CODE], die["trim_code"])
        rows.append((die, trim.worst(untrimmed), trim.worst(two_point), trim.worst(one_point)))
    figures = {}
    for index, label in ((1, "untrimmed_c"), (2, "two_point_c"), (3, "single_point_c")):
        row = max(rows, key=lambda row: row[index])
        figures[label] = row[index]
        figures[label.replace("_c", "_worst_run")] = f"{row[0]['corner']} rcscale {row[0]['rc_scale']} sample {row[0]['sample']}"
    return figures


def fit(dies):
    coefficients = trim.fit_two_point([(die["means"], die["temperatures"]) for die in dies])
    single, details = trim.fit_single_point(coefficients, dies)
    return coefficients, single, details


def describe(name):
    batch = BATCHES[name]
    return {
        "name": name,
        "config": CONFIG,
        "bench": "model",
        "corners": batch["corners"],
        "seed": batch["seed"],
        "samples": batch["samples"],
        "sample_seeds": [batch["seed"] * 10000 + k for k in range(1, batch["samples"] + 1)],
        "runs": len(expected_runs(batch)),
    }


def fit_bench(folder, name, target=trim.TRANSFER_FILE):
    dies = collect(folder, name)
    coefficients, single, details = fit(dies)
    nominal = [100 * np.log((5.6 + 0.8 * code) / 6.4) for code in trim.CODES]
    record = {
        "generator": f"python3 -m papwin.fit run DIR --batch {name}, then python3 -m papwin.fit fit DIR --batch {name} "
                     "(make transfer runs both on the full batch); do not edit",
        "batch": describe(name),
        "variable": "u = (mean - 0.5) / 0.25, temperature in C = sum of c_i u^i",
        "objective": "least sum of squares of the error after the two-point trim at -15 and 65 C over every "
                     "run and temperature of the batch; gain of the polynomial from the slope within each run, "
                     "offset from all points",
        "coefficients": coefficients,
        "single_point": {
            "reading": "closed-form 27 C mean at code 1 (model.json mean_27c_codes)",
            "position": "p = h + a + b h, h = 100 ln x of the ideal Wien bridge whose closed-form mean is the "
                        "reading, [a, b] = steps[code]",
            "trim": "T = 27 + gain(p) (P(mean) - 27 - offset(p)), offset and gain polynomials in p",
            "steps": single.steps,
            "steps_source": "least-squares line of h at each code minus h at code 1 against h at code 1, over "
                            "the batch's 27 C means at every code",
            "steps_residual": details["step_residual"],
            "steps_capacitance_ratio": nominal,
            "offset": single.offset,
            "gain": single.gain,
            "positions": [min(details["positions"]), max(details["positions"])],
        },
        "batch_figures": judge(coefficients, single, dies),
    }
    Path(target).write_text(json.dumps(record, indent=1) + "\n")
    return {key: value for key, value in record["batch_figures"].items() if isinstance(value, float)}


# ------------------------------------------------------------------------------
# Moved TC study in a model run
# ------------------------------------------------------------------------------

def bridge_means(corner, folder, blocks, code, loops, periods):
    """A function of the bridge temperatures that gives the loop's means with the
    bridge admittances at those temperatures, the i-th bridge temperature paired
    with the i-th chip temperature of the model's sweep. The driver resistance,
    vcmi, zin and the loop follow the chip, as in the block runs."""
    import itertools
    from papwin import blocks as block_runs, spice
    chips = [float(t) for t in blocks.temperatures]
    if len(loops) != len(chips):
        raise ModelError(f"{len(loops)} loops for {len(chips)} chip temperatures")
    drives, vcms = blocks.at("drive_ohm", chips), blocks.at("vcmi_v", chips)
    zin = np.mean(np.asarray(blocks.at("zin", chips)), axis=1)
    header = Path(folder, "header_tc_27c.spice")
    header.write_text(spice.chip_header(corner.header, block_runs.ROOM_C))
    runs = itertools.count(1)

    def means(bridge_temperatures):
        # the deck echoes each temperature as written, so it is rounded to what it prints
        bridge_temperatures = [round(float(t), 3) for t in bridge_temperatures]
        if len(bridge_temperatures) != len(chips):
            raise ModelError(f"{len(bridge_temperatures)} bridge temperatures for {len(chips)} chip temperatures")
        pairs = list(zip(chips, bridge_temperatures))
        name = f"bridge_tc{next(runs)}"
        deck = block_runs.fill(folder, name, "bridge", block_runs.bridge_values(
            corner, header, pairs, [code], drives, vcms, code, blocks.room("drive_ohm"), blocks.room("vcmi_v")))
        y, yout, _, _ = block_runs.parse_bridge(spice.run(deck, 20), pairs, [code])
        current = loaded_current(y[0], yout[0], zin)
        result = []
        for row, loop in enumerate(loops):
            bits, _, _ = Modulator(current[row:row + 1], blocks.harmonics, loop).run(periods)
            result.append(sinc2_means(bits)[0])
        return np.array(result)

    return means


def main(argv=None):
    parser = argparse.ArgumentParser(description="papwin polynomial and single-point trim from a batch of model runs")
    parser.add_argument("step", choices=["run", "fit"])
    parser.add_argument("folder", help="folder of the batch's runs")
    parser.add_argument("--batch", choices=sorted(BATCHES), default="full")
    parser.add_argument("--jobs", type=int, default=1, help="model runs at once, two ngspice processes each")
    parser.add_argument("--target", default=str(trim.TRANSFER_FILE))
    args = parser.parse_args(argv)
    try:
        if args.step == "run":
            run_batch(args.batch, args.folder, args.jobs)
            return 0
        figures = fit_bench(args.folder, args.batch, args.target)
    except ModelError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
