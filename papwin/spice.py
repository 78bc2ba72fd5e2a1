# ==============================================================================
# spice.py  --  ngspice runs for the project's own scripts
# ==============================================================================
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
