# ==============================================================================
# datasheet.py  --  datasheet and plots from the last sign-off run
# ==============================================================================
import argparse
import csv
import fnmatch
import json
import math
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, NullFormatter  # noqa: E402

from papwin import converter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NAME = "papwin"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BRIDGE_TEMPERATURES = (-40, 27, 85)
SUPPLY_V = 1.2
CLOCK_HZ = 8e6
STEPS = 16
CONVERSION_PERIODS = 2500
FUNCTION_PERIODS = 32
TRIM_TEMPERATURES = (-15, 65)
OFF_TIME_US = converter.OFF_S * 1e6
MODEL_BENCHES = {"model", "agreement"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_LISTS = ("mean", "mean_ideal", "error_untrimmed_c", "error_trimmed_c", "error_1pt_c")
MODEL_KEYS = ("corner", "sample", "source", "trim_code", "temperatures_c", *MODEL_LISTS,
              "inaccuracy_c", "error_untrimmed_max_c", "resolution_mk", "resolution_parts_mk",
              "conversion_ms", "resolution_vs_time_mk", "inaccuracy_1pt_c")
TC_ROWS = (("tc1_plus_100ppm", "TC1 +100 ppm/K"), ("tc2_plus_0.1ppm", "TC2 +0.1 ppm/K²"))
PLOT_SIZE_IN = (8, 5)
PLOT_DPI = 100
PLOT_LIMIT_BYTES = 100_000
LAYOUT_PNG = "integrator1_layout.png"
RESOLUTION_TICKS_MK = (0.1, 0.2, 0.3, 0.5, 0.8, 1, 1.5, 2, 3, 5, 8, 10, 20)


class DatasheetError(RuntimeError):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


# ------------------------------------------------------------------------------
# Rows of the configuration
# ------------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    bench: str
    figure: str
    about: str
    origin: str
    unit: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    statistic: str = ""


@dataclass
class Config:
    rows: list
    drawn: set
    core_benches: set


def read_toml(path):
    try:
        with need(path).open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def to_row(entry, origin, path):
    try:
        bench, figure = entry["figure"].split(".", 1)
        return Row(name=entry["name"], bench=bench, figure=figure, about=entry["about"], origin=origin,
                   unit=entry.get("unit", ""), low=entry.get("min"), high=entry.get("max"),
                   stretch=bool(entry.get("stretch", False)), statistic=entry.get("statistic", ""))
    except (KeyError, ValueError, AttributeError) as error:
        raise DatasheetError(f"{path}: unreadable [[spec]] row {entry.get('name', '?')}: {error}") from None


def instantiates(deck, cells):
    """True when a deck places one of the cells, or the top level that holds them."""
    pattern = re.compile(r"^x\S*\s.*\s(" + "|".join(map(re.escape, cells | {NAME})) + r")\s*$", re.I | re.M)
    return bool(pattern.search(need(deck).read_text()))


def read_config(path):
    """Rows of the configuration and of the file it includes, the included file first."""
    path = Path(path)
    config = read_toml(path)
    if "include" not in config:
        raise DatasheetError(f"{path} includes no limits file")
    limits_path = ROOT / config["include"] if not Path(config["include"]).is_absolute() else Path(config["include"])
    limits = read_toml(limits_path)
    rows = [to_row(entry, "specification", limits_path) for entry in limits.get("spec", [])]
    rows += [to_row(entry, "project", path) for entry in config.get("spec", [])]
    if len({row.name for row in rows}) != len(rows):
        raise DatasheetError(f"{path}: a row name is given twice")
    if len({row.about for row in rows}) != len(rows):
        raise DatasheetError(f"{path}: two rows share their about-text, so table.md cannot tell them apart")

    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    core_benches = set()
    for bench in config.get("bench", []) + limits.get("bench", []):
        cells = set(bench.get("cell", []))
        if cells & drawn or ("deck" in bench and drawn and instantiates(ROOT / bench["deck"], drawn)):
            core_benches.add(bench["name"])
    return Config(rows, drawn, core_benches)


# ------------------------------------------------------------------------------
# Sign-off outputs
# ------------------------------------------------------------------------------

@dataclass
class Value:
    row: str
    where: str
    corner: str
    sample: int | None
    value: float
    unit: str
    netlist: str
    statistic: str = ""


WHERE = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*)(?: sample (?P<sample>\d+))?(?:, (?P<statistic>[a-z0-9 /]+))?$")


def read_values(path):
    path = need(path)
    values = []
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = line
        match = WHERE.match(where)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not row or not match or not math.isfinite(value) or not netlist:
            raise DatasheetError(f"{path}, line {number}: unreadable: {','.join(line)}")
        sample = int(match["sample"]) if match["sample"] else None
        values.append(Value(row, where, match["corner"], sample, value, unit, netlist, match["statistic"] or ""))
    return values


def read_table(path):
    """Status of each row in table.md, by its about-text."""
    path = need(path)
    status = {}
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")][0] != "Row":
        raise DatasheetError(f"{path}: no table of rows")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: unreadable line: {line}")
        status[cells[0]] = cells[7]
    return status


@dataclass
class Pending:
    entries: list = field(default_factory=list)

    def reason(self, row_name):
        for key, reason in self.entries:
            parts = key.split(":")
            if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(NAME, parts[0]) \
                    and fnmatch.fnmatch(row_name, parts[2].split("/")[0]):
                return reason
        return None

    def has(self, key):
        return any(entry == key for entry, _reason in self.entries)


def read_pending(path):
    pending = Pending()
    for line in need(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: pending row without a reason: {line}")
        pending.entries.append((parts[0], parts[1].strip()))
    return pending


CONVERT_LINE = re.compile(r"^bridge ([+-]\d+) C mean (\S+) idd (\S+) uA ")


def read_convert_report(path):
    """Trim code and the mean at each bridge temperature of one corner's report."""
    code = None
    means = {}
    for line in need(path).read_text().splitlines():
        try:
            if line.startswith("trim code "):
                code = int(line.split()[2])
            match = CONVERT_LINE.match(line)
            if match:
                means[int(match[1])] = float(match[2])
        except (ValueError, IndexError):
            raise DatasheetError(f"{path}: unreadable line: {line}") from None
    if code is None or sorted(means) != sorted(BRIDGE_TEMPERATURES):
        raise DatasheetError(f"{path}: no trim code or no mean at each of {BRIDGE_TEMPERATURES} C")
    return code, [means[t] for t in BRIDGE_TEMPERATURES]


def finite_list(data, key, length, path):
    items = data[key]
    if not isinstance(items, list) or len(items) != length or \
            not all(isinstance(item, (int, float)) and math.isfinite(item) for item in items):
        raise DatasheetError(f"{path}: {key} is not a list of {length} numbers")
    return items


def read_model(path):
    path = need(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    missing = [key for key in MODEL_KEYS if key not in data]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    count = len(data["temperatures_c"])
    if count < 2:
        raise DatasheetError(f"{path}: fewer than two temperatures")
    for key in ("temperatures_c", *MODEL_LISTS):
        finite_list(data, key, count, path)
    return data


def model_resolution(data, path):
    """The resolution fields, which only the typical model fills."""
    if not isinstance(data["resolution_mk"], (int, float)) or not isinstance(data["resolution_parts_mk"], dict):
        raise DatasheetError(f"{path}: no resolution figures")
    times = finite_list(data, "conversion_ms", len(data["conversion_ms"] or []), path)
    finite_list(data, "resolution_vs_time_mk", len(times), path)
    if not times:
        raise DatasheetError(f"{path}: no conversion times")
    lengths = data.get("resolution_by_length")
    if not isinstance(lengths, dict) or sorted(int(periods) for periods in lengths) != [p for _, p, _ in LENGTHS]:
        raise DatasheetError(f"{path}: no resolution at each decimator length")
    tc = data.get("tc_sensitivity")
    if not isinstance(tc, dict) or not all(key in tc for key, _ in TC_ROWS):
        raise DatasheetError(f"{path}: no errors with the TC moved")
    for key, _ in TC_ROWS:
        for figure in ("two_point_c", "two_point_added_c", "single_point_c", "single_point_added_c"):
            if not isinstance(tc[key].get(figure), (int, float)):
                raise DatasheetError(f"{path}: tc_sensitivity {key} has no {figure}")
    return data


def read_flow_power(folder):
    found = sorted(Path(folder).glob("**/flow_power.txt"))
    if len(found) != 1:
        raise DatasheetError(f"{folder}: {len(found)} files flow_power.txt, expected one")
    fields = {}
    for line in found[0].read_text().splitlines():
        if "=" in line:
            key, text = (part.strip() for part in line.split("=", 1))
            fields[key] = text
    try:
        power = float(fields["power_uw"])
        leakage = float(fields["leakage_uw"])
        corner = fields["corner"]
    except (KeyError, ValueError):
        raise DatasheetError(f"{found[0]}: no power_uw, leakage_uw or corner line") from None
    if not (math.isfinite(power) and math.isfinite(leakage)) or not 0 <= leakage <= power or not corner:
        raise DatasheetError(f"{found[0]}: unreadable power {fields['power_uw']} or leakage {fields['leakage_uw']}")
    return power, leakage, corner, found[0]


def read_verdict(path):
    try:
        verdict = json.loads(need(path).read_text())["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{path}: no verdict") from None
    return str(verdict)


# ------------------------------------------------------------------------------
# Figures of a row
# ------------------------------------------------------------------------------

def worst(row, values):
    """The value with the least room to the row's limit; the largest for a row without one."""
    if not values:
        raise DatasheetError(f"row {row.name}: no values")

    def room(item):
        margins = []
        if row.high is not None:
            margins.append(row.high - item.value)
        if row.low is not None:
            margins.append(item.value - row.low)
        return min(margins) if margins else -item.value

    return min(values, key=room)


def typical(values):
    found = [item for item in values if item.corner == "tt" and item.sample is None and not item.statistic]
    return found[0] if found else None


def source(row, config, values):
    if row.bench in MODEL_BENCHES:
        return "model"
    if row.bench == "logic":
        return "RTL, Icarus"
    if row.bench == "flow":
        return "routed logic"
    # signoff labels the netlists of a models configuration "schematic" even where
    # a cell's layout key puts its extracted netlist in place, so a bench that
    # holds the drawn core reads the extracted core whatever the label.
    kinds = set()
    for label in sorted({item.netlist for item in values}):
        lowered = label.lower()
        if "extract" in lowered or "schematic" in lowered or lowered in ("configured", "layout"):
            kinds.add("extracted core" if row.bench in config.core_benches else "schematic")
        else:
            raise DatasheetError(f"row {row.name}: netlist '{label}' is neither extracted nor a schematic")
    return ", ".join(sorted(kinds))


def number(value, unit=""):
    text = f"{value:.4g}"
    return f"{text} {unit}".strip()


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}{unit}"
    elif row.high is not None:
        text = f"at most {row.high:g}{unit}"
    elif row.low is not None:
        text = f"at least {row.low:g}{unit}"
    else:
        text = ""
    if row.stretch:
        return f"{text}, reported only (stretch)" if text else "reported only"
    return text


@dataclass
class Line:
    row: Row
    limit: str
    typical: str
    worst: str
    where: str
    source: str


SOURCE_TAGS = re.compile(r"\s*\((transistors|extracted core|routed logic|model)\)$")


def parameter(row):
    """The row's about-text without a trailing source tag, which the source column gives."""
    return SOURCE_TAGS.sub("", row.about)


def status_word(status):
    word = re.sub(r" on the [a-z ]+", "", status).strip()
    return re.sub(r"\s*\((\w+)\)$", r", \1", word)


def characteristic(row, config, values, table, pending):
    mine = [item for item in values if item.row == row.name]
    reason = pending.reason(row.name)
    status = table.get(row.about)
    if status is None:
        raise DatasheetError(f"row {row.name} ('{row.about}') is not in table.md")
    source_text = source(row, config, mine) if mine else ("model" if row.bench in MODEL_BENCHES else "")
    if not mine:
        if reason is None:
            raise DatasheetError(f"row {row.name} has no value in values.csv and is not pending")
        return Line(row, limit_text(row), "open", "open", reason, source_text)
    least = worst(row, mine)
    usual = typical(mine)
    worst_text = number(least.value, row.unit)
    word = status_word(status)
    if reason is not None:
        worst_text += " (open)"
    elif not (word.startswith("met") or word.startswith("measured")):
        worst_text += f" ({word})"
    where = least.where if reason is None else f"{least.where}; open: {reason}"
    return Line(row, limit_text(row), number(usual.value, row.unit) if usual else "", worst_text, where,
                source_text)


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

TOP_PINS = [
    ("en", "input", "Enable. High starts the bias and the drive, low powers the converter down."),
    ("drvp", "input", "Bridge drive, 500 kHz square wave, high from 0 to 180 degrees."),
    ("drvn", "input", "Bridge drive, complement of drvp."),
    ("dem", "input", "Demodulation phase for the merged chopper, 67.5 or 112.5 degrees by the last bit."),
    ("trig", "input", "Comparator clock. The comparator evaluates while trig is high, from 135 degrees."),
    ("rst", "input", "Integrator reset. High holds both integrators and sets the input island to vcmi."),
    ("trim0", "input", "Bridge capacitor trim, bit 0."),
    ("trim1", "input", "Bridge capacitor trim, bit 1."),
    ("bit", "output", "Comparator decision. A 1 selects the lagging reference (112.5 degrees) for the next period."),
    ("vdd", "supply", "1.2 V supply (1.08 to 1.32 V)."),
    ("vss", "supply", "Ground."),
]

CONTROL_PINS = [
    ("clk", "input", "8 MHz clock."),
    ("en", "input", "Enable from the host. Low clears every register at once."),
    ("bit_in", "input", "Comparator decision (bit), taken at the 180-degree edge."),
    ("drvp", "output", "Bridge drive, 0 to 180 degrees."),
    ("drvn", "output", "Bridge drive, 180 to 360 degrees."),
    ("dem", "output", "Demodulation phase, lagging (112.5 degrees) after a 1, leading (67.5 degrees) after a 0."),
    ("trig", "output", "Comparator clock, 135 to 315 degrees after the release."),
    ("rst", "output", "Integrator reset, high from enable until the release."),
    ("bias_en", "output", "Bias enable, follows en."),
    ("bit_clk", "output", "Decimator clock, 500 kHz, low until the release. It rises at 180 degrees, on the "
                          "edge at which bit_in is taken."),
]

DECIMATOR_PINS = [
    ("bit_clk", "input", "Decimator clock from the control logic, 500 kHz after the release."),
    ("en", "input", "Enable. Low clears the filter, word and valid at once."),
    ("length", "input", "Conversion length code (table below), taken on the first bit after the release and "
                        "held until en falls."),
    ("bit_in", "input", "Bitstream from the comparator."),
    ("word", "output", "sinc2-weighted sum of the bits of one conversion, held until the next conversion ends."),
    ("valid", "output", "High from the end of the first conversion until en falls."),
]

# code, periods, weights
LENGTHS = [
    (0, 625, "1 to 313 and back to 1, peak once"),
    (1, 1250, "1 to 625, twice 625, back to 1"),
    (2, 2500, "1 to 1250, twice 1250, back to 1"),
    (3, 5000, "1 to 2500, twice 2500, back to 1"),
]


def full_scale(periods):
    """Sum of the sinc2 weights: two boxcars of N/2 and N/2 + 1, or two of (N + 1)/2 for odd N."""
    if periods % 2:
        return ((periods + 1) // 2) ** 2
    return periods // 2 * (periods // 2 + 1)


def spice_ports(path, subckt):
    match = re.search(rf"^\.subckt\s+{subckt}\s+(.*)$", need(path).read_text(), re.M | re.I)
    if not match:
        raise DatasheetError(f"{path}: no .subckt {subckt}")
    return match[1].split()


def verilog_ports(path, module):
    text = need(path).read_text()
    match = re.search(rf"\bmodule\s+{module}\b.*?\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"{path}: no module {module}")
    header = re.sub(r"//.*", "", match[1])
    return re.findall(r"\b(?:input|output|inout)\s+(?:logic|wire)?\s*(?:\[[^\]]*\]\s*)?(\w+)", header)


def check_ports(found, pins, where):
    if [pin for pin, *_ in pins] != found:
        raise DatasheetError(f"{where}: ports {' '.join(found)}, the sheet describes "
                             f"{' '.join(pin for pin, *_ in pins)}")


def release_periods(path):
    match = re.search(r"RELEASE_PERIODS\s*=\s*(\d+)", need(path).read_text())
    if not match:
        raise DatasheetError(f"{path}: no RELEASE_PERIODS")
    return int(match[1])


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure)

    # a palette of 64 colours keeps the plots small enough to commit
    from PIL import Image
    with Image.open(path) as image:
        image.convert("RGB").quantize(64).save(path, optimize=True)
    if path.stat().st_size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{path}: {path.stat().st_size} bytes, more than {PLOT_LIMIT_BYTES}")


def plot_mean(path, converts, model):
    figure, axes = plt.subplots(figsize=PLOT_SIZE_IN)
    axes.plot(model["temperatures_c"], model["mean"], color="black", label=f"model, tt, {CONVERSION_PERIODS} periods")
    for corner, (code, means) in converts.items():
        axes.plot(BRIDGE_TEMPERATURES, means, marker="o", linestyle=":",
                  label=f"transistors, {corner}, code {code}, {FUNCTION_PERIODS} periods")
    axes.axhspan(0.1, 0.9, color="0.93", zorder=0)
    axes.set_xlabel("Bridge temperature (C)")
    axes.set_ylabel("sinc2-weighted bitstream mean")
    axes.set_ylim(0, 1)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="upper left")
    save(figure, path)


def plot_error(path, models, limits):
    figure, panels = plt.subplots(1, 2, figsize=PLOT_SIZE_IN, sharex=True)
    colours = {corner: f"C{index}" for index, corner in enumerate(CORNERS)}
    order = {corner: index for index, corner in enumerate(CORNERS)}
    runs = sorted(models.items(), key=lambda item: (order.get(item[1]["corner"], 99), item[0]))
    for axes, key, limit, heading in zip(panels, ("error_trimmed_c", "error_1pt_c"), limits,
                                         ("Two-point trim at -15 and 65 C", "Single-point trim at 27 C")):
        labelled = set()
        for _name, data in runs:
            corner = data["corner"]
            nominal = data["sample"] in (None, 0)
            label = None if corner in labelled else corner
            labelled.add(corner)
            axes.plot(data["temperatures_c"], data[key], color=colours.get(corner, "0.4"),
                      linewidth=1.6 if nominal else 0.7, alpha=1.0 if nominal else 0.6, label=label)
        for sign in (-1, 1):
            axes.axhline(sign * limit, color="red", linewidth=0.8, linestyle="--")
        axes.set_title(heading, fontsize=10)
        axes.set_xlabel("Temperature (C)")
        axes.grid(True, linewidth=0.4)
    for temperature in TRIM_TEMPERATURES:
        panels[0].axvline(temperature, color="0.5", linewidth=0.6, linestyle=":")
    panels[1].axvline(27, color="0.5", linewidth=0.6, linestyle=":")
    panels[0].set_ylabel("Error after trim (C)")
    panels[0].legend(fontsize=8, title="corner (thin: mismatch samples)", title_fontsize=8)
    save(figure, path)


def plot_resolution(path, model, limit, stretch):
    figure, axes = plt.subplots(figsize=PLOT_SIZE_IN)
    axes.loglog(model["conversion_ms"], model["resolution_vs_time_mk"], marker="o", color="black",
                label="model, tt (estimate from .noise)")
    axes.axhline(limit, color="red", linewidth=0.8, linestyle="--", label=f"limit, {limit:g} mK")
    axes.axhline(stretch, color="orange", linewidth=0.8, linestyle="--", label=f"stretch, {stretch:g} mK")
    axes.axvline(CONVERSION_PERIODS / 500, color="0.5", linewidth=0.6, linestyle=":")
    low, high = min(model["resolution_vs_time_mk"] + [stretch]), max(model["resolution_vs_time_mk"] + [limit])
    axes.set_xticks(model["conversion_ms"])
    axes.set_yticks([tick for tick in RESOLUTION_TICKS_MK if low / 1.2 <= tick <= high * 1.2])
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Conversion time (ms)")
    axes.set_ylabel("Resolution, rms (mK)")
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=8)
    save(figure, path)


# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------

def title(text, rule):
    return [text, rule * len(text), ""]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return lines + [""]


def paragraph(*sentences):
    return [" ".join(sentences), ""]


DESCRIPTION = (
    "papwin is a resistor-based temperature-to-digital converter for IHP SG13G2 at 1.2 V.",
    "A differential Wien bridge of rsil resistors and cap_cmim capacitors, 50 kohm and 6.4 pF per arm,",
    "is driven at 500 kHz by complementary square waves.",
    "A continuous-time second-order phase-domain delta-sigma modulator with a merged chopper turns the",
    "bridge's temperature-dependent phase shift into a bitstream, whose sinc2-weighted mean rises with",
    "temperature.",
    f"A conversion takes {CONVERSION_PERIODS} drive periods (5 ms) from an 8 MHz clock, and the host can",
    "choose 625, 1250 or 5000 periods instead to trade resolution for update rate.",
    "The host wakes the converter for each conversion and powers it down in between.",
    "A 2-bit capacitor trim, set once from a reading of the bridge at room temperature, keeps the mean",
    "inside its range over the process spread.",
    "The design carries the architecture of \"A Resistor-Based Temperature Sensor With a 0.13 pJ·K²",
    "Resolution FoM\" (IEEE JSSC, 2018, Section III) from 0.18 um and 1.8 V to 1.2 V.",
)

BLOCKS = [
    ("bias", "constant-gm core with an rsil resistor, start-up, power-down and the vcmi reference"),
    ("driver", "two inverter chains that drive the bridge ends"),
    ("bridge", "differential Wien bridge (drive, R, C, node X) with a 2-bit capacitor trim"),
    ("integrator1", "PMOS-input gm stage with cascoded NMOS loads and triode CMFB, output chopper, "
                    "source followers, merged chopper, common-centroid C1 and reset switches (drawn core)"),
    ("chopclk", "non-overlapping chopper clocks from the demodulation phase"),
    ("integrator2", "source-degenerated NMOS pair and PMOS output stage, C2 with Rff in series"),
    ("comparator", "StrongARM comparator with an SR latch"),
    ("papwin_ctrl", "drive, demodulation and trigger phases, bit select and enable sequence (SystemVerilog)"),
    ("papwin_sinc2", "sinc2 decimator over one conversion (SystemVerilog)"),
]

CHANGES = [
    ("Drive amplitude",
     "The published bridge ran from 1.8 V. Here the inverter drivers run from the 1.2 V supply, and the drive "
     "is 0.6 V a side (0.76 V fundamental). Scaled by the lower drive and the higher resistance, the "
     "published resolution of 410 uK becomes about 0.77 mK. This design's budget was 0.72 mK for a 5 ms "
     "conversion at 27 C. The model's estimate in section 6.3 is higher, because the opamp's noise at the "
     "folded harmonics is larger than the budget allowed."),
    ("Resistors and capacitors",
     "The published arms were 32 kohm and 10 pF. Each arm is now 50 kohm of rsil and 6.4 pF of cap_cmim, "
     "which keeps f0 at 497 kHz, next to the 500 kHz drive. The peak bridge current is about 5 uA at 27 C and "
     "8 uA at the fast corner with a cold bridge. The kit's rsil sheet varies by 14% and cap_cmim by 10%, so "
     "x = 2 pi f R C spans 0.61 to 1.48 over the corners and temperature, past the 0.70 to 1.61 in which the "
     "mean stays between 0.1 and 0.9. A 2-bit trim therefore switches 5.6 pF plus 0.8 pF a step into every "
     "bridge capacitor (code 1 is 6.4 pF), set from the bridge phase at 27 C."),
    ("Common modes",
     "Every common mode was placed so that each transistor keeps 50 mV of saturation margin at 1.08 V, slow, "
     "-40 C, at the ends of the swing. The input of integrator1 sits low, at vcmi = 0.25 V, for its PMOS input "
     "pair and its NMOS chopper and reset switches. Each series arm runs drive, R, C, X, so the bridge nodes X "
     "also sit at 0.25 V, no node leaves the rails and no trim-switch junction conducts. The followers of "
     "integrator1 shift the level up, to at most 0.80 V cold and 0.70 V hot, for the NMOS pair of integrator2, "
     "whose output sits at 2/3 of vdd (0.80 V at 1.2 V) for the StrongARM input pair."),
    ("Swing",
     "C1 is about 100 pF a side and Rff C2 is at least three drive periods. Together they hold the follower "
     "swing to about 0.05 V a side, chopper ripple and the fast corner with a cold bridge included, which the "
     "saturation margin at 1.08 V needs. The gm-stage outputs swing 0.08 V around 0.35 V."),
    ("Bias",
     "The constant-gm core uses an rsil resistor like the bridge arms, so 1/gm of integrator1 and its input "
     "impedance track the bridge resistors and move the loop gain only. integrator1 takes 5 uA (ib1) and "
     "integrator2 2 uA (ib2). The followers run in weak inversion to stay at or below 0.80 V when cold. The "
     "vcmi buffer is a flipped voltage follower with a source assist, because C1 pushes about 160 pC into vcmi "
     "while the integrator outputs rise at wake-up."),
]


COMMON_MODES = [
    ("integrator1 input (vcmi)", "0.25 V", "a few mV"),
    ("bridge nodes X", "0.25 V", "about 0.3 V"),
    ("gm-stage output", "0.35 V", "0.08 V"),
    ("integrator1 output (followers)", "at most 0.80 V cold, 0.70 V hot", "0.07 V"),
    ("integrator2 output", "2/3 of vdd (0.80 V at 1.2 V)", "0.15 V"),
]


READOUT = (
    "papwin reads the current that the bridge drives into the virtual ground of integrator1, the current",
    "readout of the published design (its Fig. 1(c)). Its Section II-C shows that sensing the voltage",
    "across the output resistor at high impedance instead, the voltage readout, halves the bridge's own",
    "FoM, from 9kT/(2α²) to 9kT/(4α²). At 1.2 V with this integrator the voltage readout does not pay.",
    "C1 cannot grow, so the transconductor that would turn the voltage of node X into the island's",
    "current needs a transconductance G near 1/R of the output resistor that it replaces, and any linear",
    "transconductor at G near 1/R adds at least as much noise as that resistor.",
    "Node X swings ±0.24 V a side at tt and ±0.30 V at the fast corner with a cold bridge, so each output",
    "of the transconductor must carry 4.8 to 7.5 uA. A differential pair that stays linear over ±0.24 V",
    "needs a tail of 25 to 45 uA at 1.08 V, and a weak-inversion pair on the 4 uA that the plan first",
    "gave it clips to a ±0.67 uA square wave.",
)

READOUT_NOISE = [
    ("Bridge", "0.878", "0.351"),
    ("Transconductor at G = 1/R, weak-inversion pair", "", "0.799"),
    ("Current sinks at the transconductor's outputs", "", "0.22 to 0.31"),
    ("Resolution of bridge and readout, 5 ms", "about 0.67 mK", "about 0.85 mK"),
    ("Supply current of the readout", "", "tens of uA more (tail of 25 to 45 uA)"),
]


def phase_ns(degrees):
    return degrees / 360 * STEPS / CLOCK_HZ * 1e9


def write_rst(path, sheet):
    out = [
        ".. This file is generated by papwin/datasheet.py from the last sign-off run.",
        "   Do not edit it by hand; run make datasheet.",
        "",
        "=" * 16, "papwin datasheet", "=" * 16, "",
    ]

    # Description
    out += title("1 Description", "=")
    out += paragraph(*DESCRIPTION)
    out += ["The converter contains these blocks:", ""]
    out += [f"- {name}: {text}" for name, text in BLOCKS] + [""]

    # Pins
    out += title("2 Pins", "=")
    out += title("2.1 Top level", "-")
    out += paragraph("The table lists the ports of the analog top level (papwin).",
                     "Every logic input reaches its block through a kit standard-cell buffer (sg13g2_buf_1 or",
                     "sg13g2_buf_2).")
    out += list_table(["Pin", "Direction", "Function"], TOP_PINS, [12, 12, 76])
    out += title("2.2 Control logic", "-")
    out += paragraph("The table lists the ports of the control logic (papwin_ctrl).")
    out += list_table(["Pin", "Direction", "Function"], CONTROL_PINS, [12, 12, 76])
    out += title("2.3 Decimator", "-")
    out += paragraph("The table lists the ports of the decimator (papwin_sinc2).")
    out += list_table(["Pin", "Direction", "Function"], DECIMATOR_PINS, [12, 12, 76])
    out += paragraph("The table gives the conversion length that each code of length selects. The sinc2",
                     "weights are the convolution of two boxcars, and word reaches the sum of the weights when",
                     "every bit is a one.")
    lengths = [(str(code), str(periods), f"{periods * 2 / 1000:g}", weights, str(full_scale(periods)))
               for code, periods, weights in LENGTHS]
    out += list_table(["Code", "Periods", "Time, ms", "Weights", "Full scale"], lengths, [10, 12, 12, 46, 20])

    # Timing
    out += title("3 Timing", "=")
    out += paragraph(f"Every phase sits on the {CLOCK_HZ / 1e6:g} MHz clock grid, {360 / STEPS:g} degrees",
                     f"({phase_ns(360 / STEPS):g} ns) a step, and one drive period is {STEPS} clocks (2 us).",
                     "The table gives the edges within one drive period.")
    timing = [
        ("drvp", "0 (0)", f"180 ({phase_ns(180):g})", "bridge drive"),
        ("drvn", f"180 ({phase_ns(180):g})", "0 (0)", "bridge drive"),
        ("dem after bit = 1", f"112.5 ({phase_ns(112.5):g})", f"292.5 ({phase_ns(292.5):g})", "lagging reference"),
        ("dem after bit = 0", f"67.5 ({phase_ns(67.5):g})", f"247.5 ({phase_ns(247.5):g})", "leading reference"),
        ("trig", f"135 ({phase_ns(135):g})", f"315 ({phase_ns(315):g})", "the comparator evaluates while high"),
        ("bit taken", f"180 ({phase_ns(180):g})", "", "both references are high, so dem cannot glitch"),
    ]
    out += list_table(["Signal", "Rises, degrees (ns)", "Falls, degrees (ns)", "Note"], timing, [22, 20, 20, 38])
    release = sheet["release_periods"]
    out += paragraph("Enable starts the bias and the drive together and holds both integrators in reset.",
                     f"rst is released on a period boundary {release * 2} us ({release * STEPS} clocks) after",
                     "the enable is synchronised, after the slowest allowed bias start-up.",
                     f"The function rows count the {FUNCTION_PERIODS} periods after the release.",
                     "A conversion of N periods (section 2.3) takes its first bit 1 us after the release, and",
                     "word and valid change on the bit_clk edge that takes its last bit, 2N + 11 us after the",
                     f"drive starts ({2 * CONVERSION_PERIODS + 11} us for {CONVERSION_PERIODS} periods), then every N periods.",
                     f"en must be low for at least {OFF_TIME_US:g} us before each enable, because the bias",
                     "start-up circuit is charged and every power-down clamp is set while en is low.",
                     "The off time has no upper bound.",
                     f"The ``rewake`` bench holds en low for exactly {OFF_TIME_US:g} us after a conversion and",
                     "times the wake-up from the next enable at every corner. The ``resume`` bench starts from",
                     "the settled power-down, the operating point with en low, and times the wake-up and",
                     f"judges the means of the {FUNCTION_PERIODS} periods after it at every corner and bridge",
                     "temperature.")

    # Characteristics
    out += title("4 Characteristics", "=")
    out += paragraph(f"Every figure below comes from the sign-off run of signoff/{NAME}.toml, which ended",
                     f"{sheet['verdict']}.",
                     "Typical is the figure at tt (27 C, 1.2 V, typical process and passives), and worst is",
                     "the figure with the least room to its limit over the corners (tt, and ss and ff at 1.08",
                     "and 1.32 V, each at -40 and 85 C) and mismatch samples where the row is judged.",
                     "The source says whether a figure comes from the model, the schematic or the extracted",
                     "core (integrator1 extracted, capacitance only, the other blocks on their schematics).",
                     "A stretch row is reported only, and an open row stands in the open items (section 10).")
    header = ["Parameter", "Limit", "Typical", "Worst", "Where", "Source", "Bench"]
    widths = [30, 13, 9, 11, 15, 12, 10]
    for number_text, origin, words in (("4.1", "specification", "Rows of the specification"),
                                       ("4.2", "project", "Rows of the project")):
        out += title(f"{number_text} {words}", "-")
        lines = [line for line in sheet["lines"] if line.row.origin == origin]
        if origin == "specification":
            out += paragraph("The table gives every row that the specification sets.")
        else:
            out += paragraph("The table gives the project's own rows, which guard the margins behind the",
                             "specification's rows and the spread over mismatch samples.")
        out += list_table(header, [[parameter(line.row), line.limit, line.typical, line.worst, line.where,
                                    line.source, f"``{line.row.bench}``"] for line in lines], widths)

    # Supply current
    out += title("5 Supply current", "=")
    supply = sheet["supply"]
    out += paragraph("The table splits the supply current at 1.2 V, 27 C, typical.",
                     "The transistors' share is simulated, averaged over the "
                     f"{FUNCTION_PERIODS} periods after the release with the bridge at 27 C.",
                     "The logic runs in the co-simulator and draws nothing in ngspice, so its share comes from",
                     "the routed logic's power report at 8 MHz, divided by 1.2 V.",
                     "The specification's limit of 200 uA applies to the transistors.")
    out += list_table(["Part", "Current", "Source"], supply, [45, 15, 40])
    out += paragraph("With en low every bias current is off and every mirror gate sits at its rail, so only",
                     "leakage remains. integrator2's outputs are held at vdd with its Miller nodes, so C2 keeps",
                     "close to its operating charge however long en stays low, and its output sinks are",
                     "switched off below them.",
                     "The table gives the supply current once it has settled, the transistors'",
                     "at 1.2 V and 27 C (typical) and at the corner with the most (worst), and the routed",
                     "logic's leakage from its power report. The three diodes that set integrator2's output",
                     "common mode stay on, because vref would need about 20 us to recover from their",
                     "tens of nA.")
    out += list_table(["Part, en low", "Current", "Source"], sheet["off"], [45, 15, 40])

    # Plots
    out += title("6 Plots", "=")
    for index, (heading, sentence, image, alt) in enumerate(sheet["plots"], start=1):
        out += title(f"6.{index} {heading}", "-")
        out += paragraph(sentence)
        if image:
            out += [f".. image:: {image}", f"   :alt: {alt}", "   :width: 640", ""]
    out += sheet["drawn_lines"]

    # Trims
    out += title("7 Trims", "=")
    out += sheet["trims"]

    # Changes
    out += title("8 Changes from the published design", "=")
    out += paragraph("The design follows \"A Resistor-Based Temperature Sensor With a 0.13 pJ·K² Resolution",
                     "FoM\" (IEEE JSSC, 2018, Section III), which was built in 0.18 um at 1.8 V.",
                     "The changes for 1.2 V are given below with their reasons.")
    for index, (heading, text) in enumerate(CHANGES, start=1):
        out += title(f"8.{index} {heading}", "-")
        out += paragraph(text)
        if heading == "Common modes":
            out += paragraph("The table gives the planned common modes and swings at 1.2 V.")
            out += list_table(["Node", "Common mode", "Swing a side"], COMMON_MODES, [40, 35, 25])

    # Readout
    out += title("9 Readout choice", "=")
    out += paragraph(*READOUT)
    out += paragraph("The table compares the thermal noise that reaches the virtual ground, folded over the odd",
                     "harmonics by the square drive and demodulation, in units of 4kT/R. The figures come from",
                     "an analysis of the folded noise with the bridge's admittances and from the operating point",
                     "of a class-A pair, not from a simulation, because the voltage readout was not built.")
    out += list_table(["Term", "Current readout (papwin)", "Voltage readout"], READOUT_NOISE, [44, 24, 32])

    # Open items
    out += title("10 Open items", "=")
    if sheet["pending"]:
        out += paragraph("The table lists every row not met yet and every part not built yet, as it stands in",
                         "the pending list of the sign-off.")
        out += list_table(["Item", "Reason"], sheet["pending"], [30, 70])
    else:
        out += paragraph("No item is open.")
    path.write_text("\n".join(out).rstrip() + "\n")


def trim_lines(model, model_open, rows):
    """Section 7: both trims, the caveat of the kit's single TC and the resolution
    at each conversion length, from the typical model run."""
    if model is None:
        return paragraph(f"This section needs the model, which is open: {model_open}.")
    out = title("7.1 Two-point trim", "-")
    out += paragraph("The host reads the converter at two temperatures, -15 and 65 C, and corrects offset and",
                     "gain after the fixed seventh-order polynomial from mean to temperature. The polynomial",
                     "and every constant of the single-point trim are fitted on a batch of model runs that the",
                     "sign-off does not judge (``make transfer``, named in ``papwin/transfer.json``): the RC",
                     "product swept over its whole spread at tt, ss and ff, with mismatch samples of another",
                     "seed. The worst error after this trim is the row inaccuracy in section 4.")
    out += title("7.2 Single-point trim", "-")
    out += paragraph("One reading at 27 C sets the trim code and the trim. The reading at code 1 gives the",
                     "bridge's RC position, the chosen code's known step is taken out, and the offset and gain",
                     "corrections follow that trimmed position through curves fitted on the batch. The reading",
                     "alone would jump at every code boundary, so it is never used directly. The worst error",
                     "after this trim is the row inaccuracy_1pt in section 4, against the 0.2 C that the",
                     "published design reached with one trim point (its Section IV-C).")
    out += title("7.3 Temperature coefficient of the resistors", "-")
    tc = model["tc_sensitivity"]
    out += paragraph("The kit gives rsil one temperature coefficient at every corner and mismatch sample",
                     "(3100 ppm/K and 0.3 ppm/K²), so a corner only scales the RC product, and neither trim is",
                     "judged here against the spread of TC that real silicon has. The table gives the model's",
                     "error at tt with the bridge resistors' TC moved (the bridge resistors at remapped",
                     "temperatures, so that R follows the moved TC, with the chip at each temperature). The",
                     "added error is the largest change of the error curve that the moved TC makes.")
    out += list_table(["TC moved", "Two-point, C", "Added, C", "Single-point, C", "Added, C"],
                      [(label, f"{tc[key]['two_point_c']:.3f}", f"{tc[key]['two_point_added_c']:.3f}",
                        f"{tc[key]['single_point_c']:.3f}", f"{tc[key]['single_point_added_c']:.3f}")
                       for key, label in TC_ROWS], [24, 19, 19, 19, 19])
    out += title("7.4 Resolution and conversion length", "-")
    out += paragraph("The table gives the model's resolution at tt and 27 C at each conversion length that the",
                     "decimator offers (section 2.3), an estimate from .noise densities and the behavioural loop.")
    lengths = model["resolution_by_length"]
    out += list_table(["Code", "Periods", "Time, ms", "Resolution, mK"],
                      [(str(code), str(periods), f"{periods * 2 / 1000:g}", f"{lengths[str(periods)]:.3g}")
                       for code, periods, _ in LENGTHS], [15, 25, 25, 35])
    return out


# ------------------------------------------------------------------------------
# Sheet
# ------------------------------------------------------------------------------

def drawn_about(rows, item):
    if item.row not in rows:
        raise DatasheetError(f"row {item.row} of the drawn core's run is not in signoff/integrator1.toml")
    return SOURCE_TAGS.sub("", rows[item.row])


def drawn_source(item):
    lowered = item.netlist.lower()
    if "extract" in lowered or lowered in ("configured", "layout"):
        return "extracted core"
    if "schematic" in lowered:
        return "schematic"
    raise DatasheetError(f"row {item.row} of the drawn core: netlist '{item.netlist}' is neither extracted "
                         "nor a schematic")


def open_reason(pending, *rows):
    reasons = [pending.reason(row) for row in rows]
    return reasons[0] if all(reasons) else None


def build(signoff_dir, config_path, pending_path, out_dir):
    signoff_dir, out_dir = Path(signoff_dir), Path(out_dir)
    run = signoff_dir / NAME
    spec = run / "spec"
    config = read_config(config_path)
    pending = read_pending(pending_path)

    # Ports and timing
    check_ports(spice_ports(ROOT / "spice/papwin.sp", NAME), TOP_PINS, "spice/papwin.sp")
    check_ports(verilog_ports(ROOT / "rtl/papwin_ctrl.sv", "papwin_ctrl"), CONTROL_PINS, "rtl/papwin_ctrl.sv")
    check_ports(verilog_ports(ROOT / "rtl/papwin_sinc2.sv", "papwin_sinc2"), DECIMATOR_PINS, "rtl/papwin_sinc2.sv")

    # Rows
    values = read_values(spec / "values.csv")
    table = read_table(spec / "table.md")
    known = {row.name for row in config.rows}
    strays = sorted({item.row for item in values} - known)
    if strays:
        raise DatasheetError(f"{spec / 'values.csv'}: rows {', '.join(strays)} are not in {config_path}")
    lines = [characteristic(row, config, values, table, pending) for row in config.rows]
    verdict = read_verdict(run / "report.json")

    # Supply
    rows = {row.name: row for row in config.rows}
    idd = typical([item for item in values if item.row == "supply_current"])
    if idd is None:
        raise DatasheetError(f"{spec / 'values.csv'}: no supply_current at tt")
    idd_source = source(rows["supply_current"], config, [idd])
    supply = [("Transistors: analog blocks and logic boundary buffers", number(idd.value, "uA"),
               f"{idd_source}, ``convert`` at tt")]
    flow_open = open_reason(pending, "flow_setup", "flow_hold", "flow_violations")
    off_values = [item for item in values if item.row == "off_current"]
    off_typical = typical(off_values)
    if off_typical is None:
        raise DatasheetError(f"{spec / 'values.csv'}: no off_current at tt")
    off_worst = worst(rows["off_current"], off_values)
    off_source = f"{source(rows['off_current'], config, off_values)}, ``off``"
    off = [("Transistors, typical", number(off_typical.value, "uA"), f"{off_source} at tt"),
           ("Transistors, worst", number(off_worst.value, "uA"), f"{off_source} at {off_worst.where}")]
    try:
        power_uw, leakage_uw, flow_corner, _path = read_flow_power(spec / "flow")
    except DatasheetError:
        if flow_open is None:
            raise
        supply.append(("Control logic and decimator at 8 MHz", "open", flow_open))
        supply.append(("Total", "open", ""))
        off.append(("Routed logic, leakage", "open", flow_open))
    else:
        logic_ua = power_uw / SUPPLY_V
        flow_text = f"routed logic, flow power report at {flow_corner}"
        supply.append(("Control logic and decimator at 8 MHz", number(logic_ua, "uA"),
                       f"{flow_text} ({number(power_uw, 'uW')})"))
        supply.append(("Total", number(idd.value + logic_ua, "uA"), "sum of the two"))
        off.append(("Routed logic, leakage", number(leakage_uw / SUPPLY_V, "uA"),
                    f"{flow_text} ({number(leakage_uw, 'uW')})"))

    # Plot inputs
    converts = {corner: read_convert_report(spec / "convert" / corner / "convert_report.txt") for corner in CORNERS}
    model_open = open_reason(pending, "resolution", "inaccuracy")
    models = {}
    typical_model = None
    try:
        typical_model = model_resolution(read_model(spec / "model/tt/model.json"), spec / "model/tt/model.json")
        for found in sorted((spec / "model").glob("*/model.json")):
            models[found.parent.name] = read_model(found)
    except DatasheetError:
        if model_open is None:
            raise
        typical_model = None

    out_dir.mkdir(parents=True, exist_ok=True)
    layout_png = need(ROOT / "doc" / LAYOUT_PNG)
    if layout_png.resolve() != (out_dir / LAYOUT_PNG).resolve():
        shutil.copyfile(layout_png, out_dir / LAYOUT_PNG)

    plots = []
    if typical_model:
        plot_mean(out_dir / "datasheet_mean.png", converts, typical_model)
        plot_error(out_dir / "datasheet_error.png", models, (rows["inaccuracy"].high, rows["inaccuracy_1pt"].high))
        plot_resolution(out_dir / "datasheet_resolution.png", typical_model, rows["resolution"].high,
                        rows["resolution_stretch"].high)
        parts = ", ".join(f"{name} {value:.3g} mK" for name, value in typical_model["resolution_parts_mk"].items())
        plots += [
            ("Mean against temperature",
             "The figure shows the sinc2-weighted mean against the bridge temperature. The points are the "
             f"transistors at the five corners, {FUNCTION_PERIODS} periods after the release at the trim code "
             f"that each corner sets, and the line is the model at tt over {CONVERSION_PERIODS} periods. The "
             "band marks the range of 0.1 to 0.9.",
             "datasheet_mean.png", "sinc2 mean against bridge temperature"),
            ("Error after trim",
             "The figure shows the model's error after the seventh-order linearisation and a two-point trim at "
             f"{TRIM_TEMPERATURES[0]} and {TRIM_TEMPERATURES[1]} C (left), and after the correlation-assisted "
             f"single-point trim at 27 C (right), for every corner and mismatch sample that the model ran "
             f"({len(models)} runs). The dashed lines are the limits of ±{rows['inaccuracy'].high:g} C and "
             f"±{rows['inaccuracy_1pt'].high:g} C.",
             "datasheet_error.png", "error after each trim against temperature"),
            ("Resolution against conversion time",
             "The figure shows the model's resolution at tt against the conversion time, an estimate from .noise. "
             f"At 5 ms it is {typical_model['resolution_mk']:.3g} mK, made of {parts}.",
             "datasheet_resolution.png", "resolution against conversion time"),
        ]
    else:
        plots += [(heading, f"This plot needs the model, which is open: {model_open}.", None, None)
                  for heading in ("Mean against temperature", "Error after trim",
                                  "Resolution against conversion time")]

    # Drawn core
    drawn_spec = signoff_dir / "integrator1" / "spec"
    drawn_values = read_values(drawn_spec / "values.csv")
    drawn_rows = {entry.get("name"): entry.get("about", entry.get("name"))
                  for entry in read_toml(ROOT / "signoff/integrator1.toml").get("spec", [])}
    drawn_verdict = read_verdict(signoff_dir / "integrator1" / "report.json")
    if not drawn_values:
        raise DatasheetError(f"{drawn_spec / 'values.csv'}: no values")
    drawn_lines = title(f"6.{len(plots) + 1} Drawn core", "-")
    drawn_lines += paragraph("The figure shows the drawn core, integrator1: the gm stage with its cascodes and",
                             "CMFB, both choppers, the followers, the common-centroid C1 and the reset switches.",
                             f"Its own run (signoff/integrator1.toml: DRC, LVS, extraction and one row) ended",
                             f"{drawn_verdict}.")
    drawn_lines += [f".. image:: {LAYOUT_PNG}", "   :alt: integrator1 layout", "   :width: 640", ""]
    drawn_lines += paragraph("The table gives the row of the drawn core at each of its corners.")
    drawn_lines += list_table(["Parameter", "Where", "Figure", "Source"],
                              [(drawn_about(drawn_rows, item), item.where, number(item.value, item.unit),
                                drawn_source(item)) for item in drawn_values], [45, 20, 15, 20])

    sheet = {
        "lines": lines, "verdict": verdict, "supply": supply, "off": off, "plots": plots, "drawn_lines": drawn_lines,
        "release_periods": release_periods(ROOT / "rtl/papwin_ctrl.sv"),
        "trims": trim_lines(typical_model, model_open, rows),
        "pending": pending.entries,
    }
    write_rst(out_dir / "datasheet.rst", sheet)
    return sheet


def main(argv=None):
    parser = argparse.ArgumentParser(description="papwin datasheet from the last sign-off run")
    parser.add_argument("--signoff-dir", default=ROOT / "build/signoff",
                        help="folder with the papwin and integrator1 runs (tests point it at a fixture)")
    parser.add_argument("--config", default=ROOT / "signoff/papwin.toml")
    parser.add_argument("--pending", default=ROOT / "signoff/pending")
    parser.add_argument("--out", default=ROOT / "doc")
    args = parser.parse_args(argv)
    try:
        build(args.signoff_dir, args.config, args.pending, args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {Path(args.out) / 'datasheet.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
