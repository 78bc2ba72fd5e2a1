# ==============================================================================
# converter.py  --  whole-converter benches: trim, conversion, wake-up
# ==============================================================================
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from papwin import measure, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM = ROOT / "build/cosim/papwin_ctrl_cosim.so"

BRIDGE_TEMPERATURES = (-40, 27, 85)
PERIODS = 32
SUPPLY_RAMP_S = 1e-6
ENABLE_S = 2e-6
CLOCK_S = 125e-9
RELEASE_S = 12e-6
WAKE_LIMIT_S = 20e-6
WAKE_TOLERANCE_V = 0.02
# en edges later than the end of any run, for decks that keep en high
NEVER_S = 1.0
REWAKE_PERIODS = 4
# The shortest off time that the datasheet promises. The bias restarts after
# 0.1 ns with en low and its clamps settle within 2 ns at every corner.
OFF_S = 1e-6
VCMI_NOMINAL = 0.25
# as long as the bench's own limit in signoff/papwin.toml
RUN_MINUTES = 90

# Switches, triode devices and start-up devices, left out of the saturation
# margin by the nets on their gate, or on their drain or source
MARGIN_BLOCKS = ("bias", "integrator1", "integrator2")
EXCLUDED_GATES = {
    "bias": {"en", "enb", "kick"},
    "integrator1": {"ck", "ckb", "rst", "cmtp", "cmtn", "cmtr"},
    "integrator2": {"rst", "rstb", "en"},
}
# The spare mirror output ib3 is tied low at the top level and carries no current.
EXCLUDED_CHANNELS = {
    "bias": {"kick", "kickgnd", "ib3"},
    "integrator1": set(),
    "integrator2": set(),
}


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner and files
# ------------------------------------------------------------------------------

class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.tchip = float(os.environ["SIGNOFF_TCHIP"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; signoff runs this bench") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        if not COSIM.is_file():
            raise BenchError(f"{COSIM} is missing; run make cosim")
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        self.sample = int(os.environ.get("SIGNOFF_SEED") or 0)
        self.corner_header = self.header

        # A batch run outside the sign-off scales the RC product of the corner
        self.rc_scale = None
        if os.environ.get("SIGNOFF_RCSCALE"):
            try:
                self.rc_scale = float(os.environ["SIGNOFF_RCSCALE"])
            except ValueError:
                raise BenchError(f"SIGNOFF_RCSCALE={os.environ['SIGNOFF_RCSCALE']} is not a number") from None
            self.header = self.folder / "header_rc.spice"
            self.header.write_text(spice.chip_header(self.corner_header, self.tchip, self.rc_scale))


def preamble(corner, title, header=None):
    return "\n".join([
        f"* {title}",
        f'.include "{header or corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{ROOT / "spice/papwin.sp"}"',
        f'.include "{spice.kit_path(STDCELLS)}"',
        ".option method=gear reltol=1e-4",
    ])


# ------------------------------------------------------------------------------
# Trim from the bridge phase
# ------------------------------------------------------------------------------

def trim_deck(corner, header=None):
    return preamble(corner, "bridge phase at 500 kHz for each trim code, bridge at 27 C", header) + f"""
.param tbridge=27
vdp  drv_p 0 dc 0.6 ac 1 0
vdn  drv_n 0 dc 0.6 ac 1 180
vop  out_p 0 dc {VCMI_NOMINAL}
von  out_n 0 dc {VCMI_NOMINAL}
vt0  t0 0 dc 0
vt1  t1 0 dc 0
xbridge drv_p drv_n out_p out_n t0 t1 0 bridge
.control
set units=degrees
let code = 0
while code lt 4
  if code = 0
    alter vt0 dc = 0
    alter vt1 dc = 0
  end
  if code = 1
    alter vt0 dc = {corner.vdd}
    alter vt1 dc = 0
  end
  if code = 2
    alter vt0 dc = 0
    alter vt1 dc = {corner.vdd}
  end
  if code = 3
    alter vt0 dc = {corner.vdd}
    alter vt1 dc = {corner.vdd}
  end
  ac lin 1 500k 500k
  let current = i(vop) - i(von)
  let angle = cph(current)
  let size = mag(current)
  echo "bridge_phase $&code $&angle $&size"
  let code = code + 1
end
.endc
.end
"""


def parse_trim(text):
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("bridge_phase ")]
    phases = {}
    for row in rows:
        if len(row) != 3:
            raise BenchError(f"unreadable bridge phase line: {row}")
        phases[int(float(row[0]))] = float(row[1])
    if sorted(phases) != [0, 1, 2, 3]:
        raise BenchError(f"bridge phases for codes {sorted(phases)}, expected 0 to 3")
    return [phases[code] for code in range(4)]


# ------------------------------------------------------------------------------
# Whole converter in transient
# ------------------------------------------------------------------------------

def converter_deck(corner, title, tbridge, code, stop_s, saves, after="", disable_s=NEVER_S, off_s=NEVER_S,
                   start=None):
    """The testbench of benches/converter.sp at one bridge temperature and trim code.
    en rises at ENABLE_S, falls at disable_s and rises again off_s later. The run
    starts from the supply ramp, or from the node voltages in the .ic file start."""
    if not (ENABLE_S < disable_s and off_s > 0):
        raise BenchError(f"en cannot fall at {disable_s:g} s and stay low for {off_s:g} s")
    initial = f'.include "{start}"\n' if start else ""
    return preamble(corner, title) + f"""
.model control d_cosim simulation="{COSIM}"
.param tbridge={tbridge} trim0={code & 1} trim1={(code >> 1) & 1}
.param vstart={corner.vdd if start else 0} ramp={SUPPLY_RAMP_S} enable={ENABLE_S} tclk={CLOCK_S}
.param disable={disable_s:.9g} reenable={disable_s + off_s:.9g}
.include "{ROOT / "benches/converter.sp"}"
{initial}.control
save {" ".join(saves)}
tran 5n {stop_s} uic
{after}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Settled power-down
# ------------------------------------------------------------------------------

# At -40 C the off devices leak a few fA, which leaves the nodes that nothing
# else holds without a defined voltage, and the power-down operating point
# fails to converge. That operating point alone therefore takes a shunt from
# every node to vss, the first of these that converges. Between the two, only
# such nodes move by more than 1 mV.
POWERDOWN_SHUNTS_OHM = (1e13, 1e12)
NODE_LINE = re.compile(r"^(\S+) = (\S+)$")


def powerdown_deck(corner, code, shunt_ohm):
    """The power-down bridge sits at the chip temperature; it carries no current."""
    return preamble(corner, "papwin held in power-down") + f"""
.option rshunt={shunt_ohm:g}
.param tbridge={corner.tchip} trim0={code & 1} trim1={(code >> 1) & 1}
.include "{ROOT / "benches/powerdown.sp"}"
.control
op
print all > powerdown.txt
.endc
.end
"""


def parse_node_voltages(text, vdd):
    """Node voltages of an operating point printed as 'name = value'. Branch
    currents and the device models' inner nodes (names with #) are left out."""
    nodes = {}
    for line in text.splitlines():
        found = NODE_LINE.match(line.strip())
        if not found:
            raise BenchError(f"unreadable operating-point line: {line!r}")
        name, value = found.groups()
        try:
            value = float(value)
        except ValueError:
            raise BenchError(f"unreadable operating-point line: {line!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite in the operating point")
        if "#" not in name:
            nodes[name] = value
    if abs(nodes.get("vdd", 0.0) - vdd) > 1e-6 or "xdut.o2_p" not in nodes:
        raise BenchError("the operating point holds no supply at vdd or no integrator2 output")
    return nodes


def settled_start(corner, code):
    """The .ic file of the power-down operating point for a transient of
    converter.sp, and the shunt that it took."""
    folder = corner.folder / "powerdown"
    folder.mkdir(parents=True, exist_ok=True)
    failures = []
    for shunt_ohm in POWERDOWN_SHUNTS_OHM:
        deck = folder / f"powerdown_{shunt_ohm:.0e}.sp"
        deck.write_text(powerdown_deck(corner, code, shunt_ohm))
        (folder / "powerdown.txt").unlink(missing_ok=True)
        try:
            spice.run(deck, RUN_MINUTES)
        except spice.SimulationError as error:
            failures.append(str(error))
            continue
        try:
            text = (folder / "powerdown.txt").read_text()
        except OSError as error:
            raise BenchError(f"the power-down operating point was not written: {error}") from None
        nodes = parse_node_voltages(text, corner.vdd)
        start = folder / "powerdown.ic"
        start.write_text(f"* node voltages of {deck.name}'s operating point, generated\n"
                         + "".join(f".ic v({name})={value:.9g}\n" for name, value in nodes.items()))
        return start, shunt_ohm
    raise BenchError("the power-down operating point did not converge: " + "; ".join(failures))


def left_out(device):
    """True for a switch, triode or start-up device, which the margin leaves out."""
    block, (drain, gate, source, _bulk) = device[3], device[2]
    return gate in EXCLUDED_GATES[block] or bool({drain, source} & EXCLUDED_CHANNELS[block])


def margin_devices(corner):
    """Devices meant to be saturated: the bias and integrators, less switches and triode devices.
    The devices left out must have the schematics' total width, or an inner net was renamed;
    the total stays the same when extraction splits a device into its fingers."""
    top = (ROOT / "spice/papwin.sp").read_text()

    def block_devices(cells):
        return [device for device in netlist.mos_devices(cells + top, "papwin", "xdut") if device[3] in MARGIN_BLOCKS]

    simulated = block_devices(corner.netlist.read_text())
    drawn = block_devices("".join((ROOT / f"spice/{block}.sp").read_text() for block in MARGIN_BLOCKS))
    for block in MARGIN_BLOCKS:
        widths = [sum(device[4] for device in devices if device[3] == block and left_out(device))
                  for devices in (simulated, drawn)]
        if abs(widths[0] - widths[1]) > 0.01 * widths[1]:
            raise BenchError(f"{block}: devices of {widths[0]:.2f} um left out of the margin in the simulated "
                             f"netlist, {widths[1]:.2f} um in the schematic")
    devices = [device for device in simulated if not left_out(device)]
    if not devices:
        raise BenchError("no device of the bias or the integrators was found for the margin")
    return devices


def margin_script(corner, devices):
    """ngspice lines that print the least vds - vdss of each device after the release."""
    lines = [f"meas tran t_release when v(p_rst)={corner.vdd / 2} fall=1",
             "let late = time gt t_release"]
    for index, (path, *_rest) in enumerate(devices):
        lines += [f"let room = {path}[vds] - {path}[vdss] + 10 * (1 - late)",
                  "let least = vecmin(room)",
                  f'echo "margin {index} $&least"']
    return "\n".join(lines)


def parse_margins(text, devices):
    found = {}
    for line in text.splitlines():
        if line.startswith("margin "):
            words = line.split()
            if len(words) != 3:
                raise BenchError(f"unreadable margin line: {line}")
            found[int(words[1])] = float(words[2])
    if sorted(found) != list(range(len(devices))):
        raise BenchError(f"margins for {len(found)} of {len(devices)} devices")
    return found


def read_table(path, columns):
    """wrdata output: time and value pairs, one pair for each vector."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if raw.shape[1] != 2 * len(columns) or len(raw) < 10:
        raise BenchError(f"{path}: {raw.shape[1]} columns, expected {2 * len(columns)}")
    table = {"time": raw[:, 0]}
    table.update({name: raw[:, 2 * index + 1] for index, name in enumerate(columns)})
    return table


# ------------------------------------------------------------------------------
# convert
# ------------------------------------------------------------------------------

CONVERT_COLUMNS = ("bit", "p_rst", "supply", "island", "island_cm")
ISLAND_SAVES = ["v(xdut.in_p)", "v(xdut.in_n)", "v(xdut.vcmi)"]
ISLAND_WAVES = "v(xdut.in_p)-v(xdut.in_n) (v(xdut.in_p)+v(xdut.in_n))/2-v(xdut.vcmi)"


def island_error(waves, start_s, stop_s):
    """Largest |v(in_p) - v(in_n)| of integrator1's input island from start_s to
    stop_s, and the largest common-mode departure from vcmi, both in volts.
    The difference is the figure, because it alone changes the differential
    bridge current that integrator1 integrates. The bridge outputs carry equal
    common-mode currents, which the differential readout rejects."""
    time = np.asarray(waves["time"], dtype=float)
    inside = (time >= start_s) & (time <= stop_s)
    if not stop_s > start_s or np.count_nonzero(inside) < 10:
        raise BenchError(f"the island window {start_s:g} to {stop_s:g} s holds fewer than 10 points")
    worst = []
    for name in ("island", "island_cm"):
        values = np.asarray(waves[name], dtype=float)[inside]
        if not np.all(np.isfinite(values)):
            raise BenchError(f"{name} holds a value that is not finite")
        worst.append(float(np.max(np.abs(values))))
    return tuple(worst)


def conversion(corner, tbridge, code, devices, start=None, targets=None):
    """32 periods after the release. From a start file (.ic) the run starts from
    the settled power-down and also gives the settling time of each common mode
    against the targets."""
    settled = start is not None
    if settled and targets is None:
        raise BenchError("a run from the settled power-down needs its wake-up targets")
    folder = corner.folder / f"bridge_{tbridge:+d}"
    folder.mkdir(parents=True, exist_ok=True)
    stop_s = RELEASE_S + ENABLE_S + 4 * CLOCK_S + (PERIODS + 0.5) * measure.PERIOD_S
    saves = list(dict.fromkeys(["v(bit)", "v(p_rst)", "i(vsup)"] + ISLAND_SAVES + (WAKE_SAVES if settled else [])
                               + [f"{path}[{name}]" for path, *_ in devices for name in ("vds", "vdss")]))
    waves_line = f"wrdata waves.txt v(bit) v(p_rst) supply {ISLAND_WAVES}" + (f" {WAKE_WAVES}" if settled else "")
    after = "\n".join(["let supply = 0 - i(vsup)", waves_line, margin_script(corner, devices) if devices else ""])
    deck = folder / "convert.sp"
    origin = "from the settled power-down" if settled else "from the supply ramp"
    deck.write_text(converter_deck(corner, f"papwin conversion {origin}, bridge at {tbridge} C", tbridge, code, stop_s,
                                   saves, after, start=start))
    text = spice.run(deck, RUN_MINUTES)
    margins = parse_margins(text, devices) if devices else {}
    waves = read_table(folder / "waves.txt", CONVERT_COLUMNS + (WAKE_COLUMNS if settled else ()))
    release = measure.falling_edge(waves["time"], waves["p_rst"], corner.vdd / 2)
    bits = measure.bitstream(waves["time"], waves["bit"], release, PERIODS, corner.vdd)
    stop = release + PERIODS * measure.PERIOD_S
    supply = measure.window_average(waves["time"], waves["supply"], release, stop)
    island, island_cm = island_error(waves, release, stop)
    run = {"bits": bits, "mean": measure.sinc2_mean(bits), "idd_ua": supply * 1e6, "margins": margins,
           "release_us": release * 1e6, "island_mv": island * 1e3, "island_cm_mv": island_cm * 1e3}
    if settled:
        run["start_v"] = check_settled(waves, ENABLE_S, corner.vdd)
        run["wake_s"] = wake_times(waves, targets, ENABLE_S)
    return run


def trim(corner, header=None):
    """The trim code from the bridge phase at 27 C, as production sets it. A
    header path in place of the corner's runs it at that header's chip temperature."""
    folder = corner.folder / "trim"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "trim.sp"
    deck.write_text(trim_deck(corner, header))
    phases = parse_trim(spice.run(deck))
    code, means = measure.trim_code(phases)
    return code, phases, means


def convert(corner):
    code, phases, means = trim(corner)
    devices = margin_devices(corner)
    with ThreadPoolExecutor(len(BRIDGE_TEMPERATURES)) as pool:
        runs = dict(zip(BRIDGE_TEMPERATURES, pool.map(lambda t: conversion(corner, t, code, devices), BRIDGE_TEMPERATURES)))
    means_by_t = [runs[t]["mean"] for t in BRIDGE_TEMPERATURES]
    margins = [value for t in BRIDGE_TEMPERATURES for value in runs[t]["margins"].values()]
    report = corner.folder / "convert_report.txt"
    with report.open("w") as out:
        out.write(f"corner {corner.name}\n")
        out.write("trim phases " + " ".join(f"{p:.3f}" for p in phases) + "\n")
        out.write("trim means " + " ".join(f"{m:.4f}" for m in means) + f"\ntrim code {code}\n")
        for t in BRIDGE_TEMPERATURES:
            out.write(f"bridge {t:+d} C mean {runs[t]['mean']:.4f} idd {runs[t]['idd_ua']:.2f} uA "
                      f"release {runs[t]['release_us']:.3f} us island {runs[t]['island_mv']:.2f} mV "
                      f"common mode {runs[t]['island_cm_mv']:.2f} mV bits {''.join(map(str, runs[t]['bits']))}\n")
        for index, device in enumerate(devices):
            out.write(f"margin {min(runs[t]['margins'][index] for t in BRIDGE_TEMPERATURES) * 1e3:8.1f} mV {device[0]}\n")
    island = max(runs[t]["island_mv"] for t in BRIDGE_TEMPERATURES)
    return summary(means_by_t, runs[27]["idd_ua"], code, margins) | {"island_mv": island}


def mean_figures(means):
    """The means in rising bridge temperature, their extremes and the smallest rise."""
    if len(means) != len(BRIDGE_TEMPERATURES):
        raise BenchError("a summary needs a mean at each bridge temperature")
    figures = {f"mean_{'m' if t < 0 else ''}{abs(t)}c": mean for t, mean in zip(BRIDGE_TEMPERATURES, means)}
    return figures | {
        "mean_min": min(means),
        "mean_max": max(means),
        "rise_min": min(later - earlier for earlier, later in zip(means, means[1:])),
    }


def summary(means, idd_ua, code, margins_v):
    """Figures of a conversion: means in rising bridge temperature, margins in volts."""
    if not margins_v:
        raise BenchError("a summary needs a margin")
    return mean_figures(means) | {"idd_ua": idd_ua, "trim_code": code, "margin_mv": min(margins_v) * 1e3}


# ------------------------------------------------------------------------------
# wakeup
# ------------------------------------------------------------------------------

def reference_deck(corner):
    """The enabled operating point with both integrators held in reset: the wake-up targets.
    The blocks that set the common modes are wired as in the top level; the bridge is left
    out, since it carries no DC current into the input island."""
    vdd = corner.vdd
    return preamble(corner, "enabled operating point, integrators in reset") + f"""
.param tbridge={corner.tchip}
vsup    vdd 0 dc {vdd}
xbias   vdd ib1 ib2 0 vcmi vdd 0 bias
xint1   in_p in_n o1_p o1_n o1_p o1_n vdd 0 vdd ib1 vcmi vdd 0 integrator1
xint2   o1_p o1_n o2_p o2_n vdd vdd ib2 vdd 0 integrator2
.control
op
let in_cm = (v(in_p) + v(in_n)) / 2
let out1_cm = (v(o1_p) + v(o1_n)) / 2
let out2_cm = (v(o2_p) + v(o2_n)) / 2
echo "target $&in_cm $&out1_cm $&out2_cm"
.endc
.end
"""


WAKE_COLUMNS = ("in_cm", "out1_cm", "out2_cm")
WAKE_SAVES = ["v(xdut.in_p)", "v(xdut.in_n)", "v(xdut.o1_p)", "v(xdut.o1_n)", "v(xdut.o2_p)", "v(xdut.o2_n)"]
WAKE_WAVES = ("(v(xdut.in_p)+v(xdut.in_n))/2 (v(xdut.o1_p)+v(xdut.o1_n))/2 "
              "(v(xdut.o2_p)+v(xdut.o2_n))/2")


def parse_targets(text):
    lines = [line.split()[1:] for line in text.splitlines() if line.startswith("target ")]
    if len(lines) != 1 or len(lines[0]) != len(WAKE_COLUMNS):
        raise BenchError("the reference run gave no targets")
    try:
        return [float(value) for value in lines[0]]
    except ValueError:
        raise BenchError(f"unreadable targets: {lines[0]}") from None


def wake_targets(corner, folder):
    deck = folder / "reference.sp"
    deck.write_text(reference_deck(corner))
    return parse_targets(spice.run(deck))


def wake_times(waves, targets, start_s):
    """Settling time of each common mode from start_s, None where the end misses its target."""
    return [measure.settling_time(waves["time"], waves[name], target, WAKE_TOLERANCE_V, start_s)
            for name, target in zip(WAKE_COLUMNS, targets)]


def wake_figure(times):
    # A common mode that misses its target at the end gives no figure at all.
    if not times or None in times:
        return {}
    return {"wake_us": max(times) * 1e6}


def write_wake_report(path, targets, times):
    with path.open("w") as out:
        for name, target, settled in zip(WAKE_COLUMNS, targets, times):
            out.write(f"{name} target {target:.4f} V settled {settled}\n")


def wakeup(corner):
    folder = corner.folder / "wakeup"
    folder.mkdir(parents=True, exist_ok=True)
    targets = wake_targets(corner, folder)
    stop_s = ENABLE_S + 2 * WAKE_LIMIT_S
    deck = folder / "wakeup.sp"
    code, _phases, _means = trim(corner)
    deck.write_text(converter_deck(corner, "papwin wake-up from enable, bias at zero", corner.tchip, code, stop_s,
                                   WAKE_SAVES, "wrdata waves.txt " + WAKE_WAVES))
    spice.run(deck, RUN_MINUTES)
    waves = read_table(folder / "waves.txt", WAKE_COLUMNS)
    times = wake_times(waves, targets, ENABLE_S)
    write_wake_report(folder / "wakeup_report.txt", targets, times)
    return wake_figure(times)


# ------------------------------------------------------------------------------
# rewake
# ------------------------------------------------------------------------------

REWAKE_COLUMNS = WAKE_COLUMNS + ("p_rst",)


def check_off_cycle(waves, vdd, disable_s, reenable_s):
    """The reset must have been released before en fell, and be held again when en rises."""
    release = measure.falling_edge(waves["time"], waves["p_rst"], vdd / 2)
    if not ENABLE_S < release < disable_s:
        raise BenchError(f"the reset was released at {release * 1e6:.3f} us, not between the first enable "
                         f"and the fall of en at {disable_s * 1e6:.3f} us")
    held = measure.sample(waves["time"], waves["p_rst"], [reenable_s])[0]
    if held < 0.8 * vdd:
        raise BenchError(f"rst is at {held:.3f} V when en rises again, so the logic never saw en low")
    return release


def rewake(corner):
    folder = corner.folder / "rewake"
    folder.mkdir(parents=True, exist_ok=True)
    targets = wake_targets(corner, folder)
    disable_s = ENABLE_S + RELEASE_S + REWAKE_PERIODS * measure.PERIOD_S
    reenable_s = disable_s + OFF_S
    stop_s = reenable_s + 2 * WAKE_LIMIT_S
    deck = folder / "rewake.sp"
    code, _phases, _means = trim(corner)
    deck.write_text(converter_deck(corner, f"papwin wake-up after {OFF_S * 1e6:g} us with en low", corner.tchip, code,
                                   stop_s, WAKE_SAVES + ["v(p_rst)"], "wrdata waves.txt " + WAKE_WAVES + " v(p_rst)",
                                   disable_s, OFF_S))
    spice.run(deck, RUN_MINUTES)
    waves = read_table(folder / "waves.txt", REWAKE_COLUMNS)
    check_off_cycle(waves, corner.vdd, disable_s, reenable_s)
    times = wake_times(waves, targets, reenable_s)
    write_wake_report(folder / "rewake_report.txt", targets, times)
    return wake_figure(times)


# ------------------------------------------------------------------------------
# resume
# ------------------------------------------------------------------------------

# Before enable every node of the settled power-down stays put.
SETTLED_TOLERANCE_V = 1e-3


def check_settled(waves, enable_s, vdd):
    """The common modes hold still and rst is held in the second half of the time
    before enable, as in a settled power-down. Returns each common mode at enable,
    in volts. The co-simulated logic drives its outputs only from the first time
    step, so rst rises a few ns into the run, and the comparator's SR latch leaves
    its metastable operating point then too. The first half is not judged."""
    time = np.asarray(waves["time"], dtype=float)
    before = (time >= enable_s / 2) & (time < enable_s)
    if np.count_nonzero(before) < 10:
        raise BenchError(f"fewer than 10 points in the second half of the time before enable at {enable_s * 1e6:g} us")
    held = np.asarray(waves["p_rst"], dtype=float)[before]
    if held.min() < 0.8 * vdd:
        raise BenchError(f"rst falls to {held.min():.3f} V while en is low")
    start = []
    for name in WAKE_COLUMNS:
        values = np.asarray(waves[name], dtype=float)[before]
        if not np.all(np.isfinite(values)):
            raise BenchError(f"{name} holds a value that is not finite")
        if values.max() - values.min() > SETTLED_TOLERANCE_V:
            raise BenchError(f"{name} moves by {(values.max() - values.min()) * 1e3:.2f} mV before enable, "
                             "so the run did not start from a settled power-down")
        start.append(float(values[-1]))
    return start


def resume(corner):
    code, _phases, _means = trim(corner)
    targets = wake_targets(corner, corner.folder)
    start, shunt_ohm = settled_start(corner, code)
    with ThreadPoolExecutor(len(BRIDGE_TEMPERATURES)) as pool:
        runs = dict(zip(BRIDGE_TEMPERATURES,
                        pool.map(lambda t: conversion(corner, t, code, (), start, targets), BRIDGE_TEMPERATURES)))
    with (corner.folder / "resume_report.txt").open("w") as out:
        out.write(f"corner {corner.name}\ntrim code {code}\npower-down shunt {shunt_ohm:.0e} ohm\n")
        for t in BRIDGE_TEMPERATURES:
            run = runs[t]
            out.write(f"bridge {t:+d} C mean {run['mean']:.4f} release {run['release_us']:.3f} us "
                      f"bits {''.join(map(str, run['bits']))}\n")
            for name, target, level, settled in zip(WAKE_COLUMNS, targets, run["start_v"], run["wake_s"]):
                after = "never" if settled is None else f"{settled * 1e6:.2f} us"
                out.write(f"  {name} at enable {level:.4f} V target {target:.4f} V settled {after}\n")
    figures = mean_figures([runs[t]["mean"] for t in BRIDGE_TEMPERATURES])
    times = [settled for t in BRIDGE_TEMPERATURES for settled in runs[t]["wake_s"]]
    out2_start = min(runs[t]["start_v"][WAKE_COLUMNS.index("out2_cm")] for t in BRIDGE_TEMPERATURES)
    return figures | {"trim_code": code, "out2_start_v": out2_start} | wake_figure(times)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

BENCHES = {"convert": convert, "wakeup": wakeup, "rewake": rewake, "resume": resume}


def main(argv=None):
    parser = argparse.ArgumentParser(description="papwin whole-converter bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        corner = Corner()
        figures = BENCHES[args.bench](corner)
        spice.record_cpu(corner.folder)
    except (BenchError, spice.SimulationError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
