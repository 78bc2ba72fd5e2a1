# ==============================================================================
# spice.py  --  ngspice runs for the project's own scripts
# ==============================================================================
import ast
import math
import operator
import os
import re
import resource
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"


class SimulationError(RuntimeError):
    pass


def kit_path(relative):
    """A path inside the kit under PDK_ROOT, which must be set and hold the kit."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; it must name the folder that holds the kits")
    path = Path(root, KIT, relative)
    if not path.exists():
        raise SimulationError(f"{path} is missing; PDK_ROOT={root} does not hold {KIT}")
    return path


def write_spiceinit(folder):
    """ngspice reads .spiceinit from the deck's folder; one thread for each run."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in sorted(kit_path("libs.tech/ngspice/osdi").glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def corner_libs(process="tt", res="typ", cap="typ"):
    models = kit_path("libs.tech/ngspice/models")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
    ])


def run(deck_path, minutes=30):
    """Run one deck in batch mode in its own folder. Any error line fails the run."""
    deck_path = Path(deck_path)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, capture_output=True,
                          text=True, timeout=minutes * 60)
    text = done.stdout + done.stderr
    deck_path.with_suffix(".log").write_text(text)
    # A failed operating point silently becomes a transient one, which can leave
    # latches metastable, so that fallback fails the run too. The co-simulated
    # logic cannot step back when a time step is rejected, so a run in which it
    # got ahead of the analog time fails as well.
    bad = [line.strip() for line in text.splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.I) or "Timestep too small" in line
           or "simulation(s) aborted" in line or "Transient op started" in line
           or "XSPICE time is behind vtime" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck_path}: {bad[0] if bad else f'exit code {done.returncode}'}")
    return text


def record_cpu(folder):
    """Writes the CPU seconds of every ngspice run that this process has waited for.
    The README's table of CPU time for each bench is summed from these files."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime
    Path(folder, "cpu_seconds.txt").write_text(f"{seconds:.1f}\n")
    return seconds


# ------------------------------------------------------------------------------
# Deck templates and corner headers
# ------------------------------------------------------------------------------

PLACEHOLDER = re.compile(r"@([a-z][a-z0-9_]*)@")


def fill_deck(template, values, target):
    """Writes a plain deck with every @name@ of the template replaced by its value.
    A placeholder without a value, or a value without a placeholder, is an error."""
    text = Path(template).read_text()
    names = set(PLACEHOLDER.findall(text))
    missing, unused = sorted(names - set(values)), sorted(set(values) - names)
    if missing or unused:
        raise SimulationError(f"{template}: placeholders {missing} without a value, values {unused} without a place")
    text = PLACEHOLDER.sub(lambda found: str(values[found.group(1)]), text)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    return Path(target)


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def _number(expression):
    """Value of a kit parameter written as a number or a product of numbers."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise SimulationError(f"kit parameter {expression!r} is not a plain number")
    return value(ast.parse(expression.strip(), mode="eval").body)


def kit_section_params(library, section, names):
    """Parameters set in one .LIB section of a kit corner library."""
    text = Path(library).read_text()
    found = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL\s+{re.escape(section)}\s*$", text, re.M | re.S | re.I)
    if not found:
        raise SimulationError(f"{library} has no section {section}")
    values = {}
    for name in names:
        hits = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", found.group(1), re.M | re.I)
        if len(hits) != 1:
            raise SimulationError(f"{library} {section}: {name} set {len(hits)} times")
        values[name] = _number(hits[0])
    return values


RC_PARAMETERS = {"cornerRES.lib": ("rsh_rsil",), "cornerCAP.lib": ("cap_carea", "cap_cpara")}


def chip_header(header, temperature, rc_scale=None):
    """A corner header with the chip at another temperature and, for a batch run,
    the RC product of every rsil and cmim device scaled by rc_scale, half of it
    in the rsil sheet and half in the cmim area (and parasitic) capacitance.
    ngspice keeps the last .param of a name, so the scaled sheet and area values
    are appended after the kit's corner libraries."""
    lines = Path(header).read_text().splitlines()
    out, seen = [], {"temp": 0, "tchip": 0}
    for line in lines:
        if re.match(r"^\.temp\s", line, re.I):
            line, seen["temp"] = f".temp {temperature:g}", seen["temp"] + 1
        elif re.match(r"^\.param\s+tchip\s*=", line, re.I):
            line, seen["tchip"] = f".param tchip={temperature:g}", seen["tchip"] + 1
        out.append(line)
    if seen != {"temp": 1, "tchip": 1}:
        raise SimulationError(f"{header}: .temp and .param tchip found {seen['temp']} and {seen['tchip']} times")
    if rc_scale is not None:
        if not (math.isfinite(rc_scale) and 0.5 < rc_scale < 2):
            raise SimulationError(f"RC scale {rc_scale} outside 0.5 to 2")
        share = math.sqrt(rc_scale)
        for library, names in RC_PARAMETERS.items():
            hits = [re.match(rf"^\.lib\s+(\S*{re.escape(library)})\s+(\S+)\s*$", line, re.I) for line in lines]
            hits = [hit for hit in hits if hit]
            if len(hits) != 1:
                raise SimulationError(f"{header}: {library} included {len(hits)} times")
            base = kit_section_params(hits[0].group(1), hits[0].group(2), names)
            out += [f".param {name}={value * share:.6g}" for name, value in base.items()]
    return "\n".join(out) + "\n"
