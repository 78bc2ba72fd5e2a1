# ==============================================================================
# test_converter.py  --  known answers of the wake-up benches
# ==============================================================================
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from papwin import converter, measure
from papwin.converter import BenchError

CASES = Path(__file__).parent / "cases"

DISABLE_S = 22e-6
REENABLE_S = 23e-6
TARGETS = [0.25, 0.35, 0.80]


# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

def test_targets_from_the_reference_run():
    text = (CASES / "wake_reference.log").read_text()
    assert converter.parse_targets(text) == pytest.approx([0.2493107, 0.3516522, 0.8004410])


def test_targets_refused_when_garbled_or_missing():
    with pytest.raises(BenchError):
        converter.parse_targets((CASES / "wake_reference_garbled.log").read_text())
    with pytest.raises(BenchError):
        converter.parse_targets("Note: Simulation executed from .control section\n")
    with pytest.raises(BenchError):
        converter.parse_targets("target 0.25 0.35 0.80\ntarget 0.25 0.35 0.80\n")


# ------------------------------------------------------------------------------
# Wake-up after an off time
# ------------------------------------------------------------------------------

def off_cycle(taus, ends=TARGETS):
    """Common modes at their targets while converting, at zero with en low, then
    first-order steps to the end values after en rises again; rst as the logic drives it."""
    time = np.linspace(0, 70e-6, 70001)
    waves = {"time": time}
    for name, target, end, tau in zip(converter.WAKE_COLUMNS, TARGETS, ends, taus):
        after = (time - REENABLE_S).clip(0)
        value = np.where(time < DISABLE_S, target, end * (1 - np.exp(-after / tau)))
        waves[name] = value
    released = (time > 14e-6) & (time < DISABLE_S) | (time > REENABLE_S + 12e-6)
    waves["p_rst"] = np.where(released, 0.0, 1.2)
    return waves


def expected_us(tau, target):
    # within 20 mV once target exp(-t / tau) < 20 mV, counted from the second enable
    return tau * math.log(target / converter.WAKE_TOLERANCE_V) * 1e6


def test_wake_time_counts_from_the_second_enable():
    taus = [1e-6, 3e-6, 2e-6]
    times = converter.wake_times(off_cycle(taus), TARGETS, REENABLE_S)
    for settled, tau, target in zip(times, taus, TARGETS):
        assert settled * 1e6 == pytest.approx(expected_us(tau, target), abs=0.002)
    figure = converter.wake_figure(times)["wake_us"]
    assert figure == pytest.approx(expected_us(3e-6, 0.35), abs=0.002)


def test_wake_figure_is_the_slowest_in_either_order():
    assert converter.wake_figure([1e-6, 5e-6, 3e-6])["wake_us"] == pytest.approx(5.0)
    assert converter.wake_figure([5e-6, 3e-6, 1e-6])["wake_us"] == pytest.approx(5.0)
    assert converter.wake_figure([1e-6, 3e-6, 5e-6])["wake_us"] == pytest.approx(5.0)


def test_no_figure_when_a_common_mode_ends_off_target():
    waves = off_cycle([1e-6, 1e-6, 1e-6], ends=[0.25, 0.40, 0.80])
    times = converter.wake_times(waves, TARGETS, REENABLE_S)
    assert times[1] is None
    assert converter.wake_figure(times) == {}
    assert converter.wake_figure([]) == {}


def test_off_cycle_is_checked():
    waves = off_cycle([1e-6, 1e-6, 1e-6])
    assert converter.check_off_cycle(waves, 1.2, DISABLE_S, REENABLE_S) == pytest.approx(14e-6, abs=2e-9)

    never_released = dict(waves, p_rst=np.full_like(waves["time"], 1.2))
    with pytest.raises(measure.MeasureError):
        converter.check_off_cycle(never_released, 1.2, DISABLE_S, REENABLE_S)

    released_late = dict(waves, p_rst=np.where(waves["time"] > 30e-6, 0.0, 1.2))
    with pytest.raises(BenchError):
        converter.check_off_cycle(released_late, 1.2, DISABLE_S, REENABLE_S)

    rst_low_at_reenable = dict(waves, p_rst=np.where(waves["time"] > 14e-6, 0.0, 1.2))
    with pytest.raises(BenchError):
        converter.check_off_cycle(rst_low_at_reenable, 1.2, DISABLE_S, REENABLE_S)


# ------------------------------------------------------------------------------
# Start from the settled power-down
# ------------------------------------------------------------------------------

ENABLE_S = converter.ENABLE_S
STARTS = [0.001, 0.016, 1.199]


def from_power_down(starts=STARTS, taus=(1e-6, 2e-6, 4e-6)):
    """Common modes still at their power-down values until enable, then first-order
    steps to the targets; rst rises 5 ns into the run, as the logic drives it."""
    time = np.linspace(0, 60e-6, 60001)
    waves = {"time": time, "p_rst": np.where((time > 5e-9) & (time < ENABLE_S + 12e-6), 1.2, 0.0)}
    for name, start, target, tau in zip(converter.WAKE_COLUMNS, starts, TARGETS, taus):
        after = (time - ENABLE_S).clip(0)
        waves[name] = target + (start - target) * np.exp(-after / tau)
    return waves


def test_settled_start_gives_the_values_at_enable_and_the_wake_time():
    waves = from_power_down()
    assert converter.check_settled(waves, ENABLE_S, 1.2) == pytest.approx(STARTS, abs=1e-6)
    times = converter.wake_times(waves, TARGETS, ENABLE_S)
    assert times[2] * 1e6 == pytest.approx(4 * math.log((1.199 - 0.80) / converter.WAKE_TOLERANCE_V), abs=0.002)


def test_a_start_that_still_moves_or_has_no_reset_is_refused():
    waves = from_power_down()
    drifting = dict(waves, out2_cm=waves["out2_cm"] - 4e-3 * waves["time"] / ENABLE_S)
    with pytest.raises(BenchError):
        converter.check_settled(drifting, ENABLE_S, 1.2)

    rst_low = dict(waves, p_rst=np.where(waves["time"] < 1.5e-6, 0.0, 1.2))
    with pytest.raises(BenchError):
        converter.check_settled(rst_low, ENABLE_S, 1.2)

    half_reset = dict(waves, p_rst=np.full_like(waves["time"], 0.6))
    with pytest.raises(BenchError):
        converter.check_settled(half_reset, ENABLE_S, 1.2)

    garbled = dict(waves, in_cm=np.where(waves["time"] > 1.5e-6, np.nan, 0.001))
    with pytest.raises(BenchError):
        converter.check_settled(garbled, ENABLE_S, 1.2)

    with pytest.raises(BenchError):
        converter.check_settled({name: values[waves["time"] > 1.2e-6] for name, values in waves.items()}, 1.2e-6, 1.2)


# ------------------------------------------------------------------------------
# en waveform of the testbench
# ------------------------------------------------------------------------------

def deck_parameters(text):
    lines = [line for line in text.splitlines() if line.startswith(".param disable=")]
    assert len(lines) == 1
    return {word.split("=")[0]: float(word.split("=")[1]) for word in lines[0].split()[1:]}


def test_en_stays_high_unless_a_deck_drops_it():
    corner = SimpleNamespace(header=CASES / "ideal_header.sp", netlist=CASES / "ideal_bridge.sp", vdd=1.2)
    plain = deck_parameters(converter.converter_deck(corner, "t", 27, 0, 50e-6, ["v(bit)"]))
    assert plain["disable"] > 1e-3 and plain["reenable"] > plain["disable"]

    dropped = deck_parameters(converter.converter_deck(corner, "t", 27, 0, 70e-6, ["v(bit)"], "", DISABLE_S, 1e-6))
    assert dropped == pytest.approx({"disable": 22e-6, "reenable": 23e-6})

    for disable_s, off_s in ((1e-6, 1e-6), (DISABLE_S, 0.0), (DISABLE_S, -1e-6)):
        with pytest.raises(BenchError):
            converter.converter_deck(corner, "t", 27, 0, 70e-6, ["v(bit)"], "", disable_s, off_s)


def test_a_settled_start_begins_at_full_supply_from_its_node_voltages():
    corner = SimpleNamespace(header=CASES / "ideal_header.sp", netlist=CASES / "ideal_bridge.sp", vdd=1.08)

    def start(text):
        supply = [line for line in text.splitlines() if line.startswith(".param vstart=")]
        tran = [line for line in text.splitlines() if line.startswith("tran ")]
        initial = [line for line in text.splitlines() if line.startswith(".include") and line.endswith('.ic"')]
        assert len(supply) == 1 and len(tran) == 1 and tran[0].endswith(" uic")
        return float(supply[0].split()[1].split("=")[1]), len(initial)

    assert start(converter.converter_deck(corner, "t", 27, 0, 50e-6, ["v(bit)"])) == (0.0, 0)
    settled = converter.converter_deck(corner, "t", 27, 0, 50e-6, ["v(bit)"], start=Path("/run/powerdown.ic"))
    assert start(settled) == (1.08, 1)


# ------------------------------------------------------------------------------
# Power-down operating point
# ------------------------------------------------------------------------------

POWERDOWN = """bit = 5.9174225731e-01
vdd = 1.0800000000e+00
xdut.o2_p = 1.0799998215e+00
xdut.xint2.xcr1.1 = 7.1999970326e-01
vsup#branch = -3.434717386e-06
n.xdut.xbias.xm1.nsg13_lv_nmos#gp = 6.7641313583e-07
"""


def test_node_voltages_leave_out_branches_and_inner_model_nodes():
    nodes = converter.parse_node_voltages(POWERDOWN, 1.08)
    assert nodes == pytest.approx({"bit": 0.59174225731, "vdd": 1.08, "xdut.o2_p": 1.0799998215,
                                   "xdut.xint2.xcr1.1": 0.71999970326})


def test_node_voltages_refused_when_garbled_or_incomplete():
    for text in (POWERDOWN + "Note: Simulation executed from .control section\n",
                 POWERDOWN.replace("1.0799998215e+00", "nan"),
                 POWERDOWN.replace("1.0799998215e+00", "1.07x"),
                 POWERDOWN.replace("xdut.o2_p", "xdut.o2_q"),
                 POWERDOWN.replace("vdd = 1.08", "vdd = 1.2")):
        with pytest.raises(BenchError):
            converter.parse_node_voltages(text, 1.08)
    with pytest.raises(BenchError):
        converter.parse_node_voltages(POWERDOWN, 1.2)


# ------------------------------------------------------------------------------
# Island error of a conversion
# ------------------------------------------------------------------------------

RELEASE_S = 14e-6
STOP_S = RELEASE_S + 32 * measure.PERIOD_S


def island_waves(step_p, step_n, kick_v=0.3):
    """At every dem edge after the release each island side steps and relaxes in
    100 ns; before the release a reset kick that the figure must not see."""
    time = np.arange(0, STOP_S + 1e-6, 1e-9)
    edges = RELEASE_S + 0.5e-6 + np.arange(64) * measure.PERIOD_S / 2
    side_p = np.zeros_like(time)
    side_n = np.zeros_like(time)
    for index, edge in enumerate(edges):
        after = time - edge
        relax = np.where(after >= 0, np.exp(-np.clip(after, 0, None) / 100e-9), 0.0)
        sign = 1 if index % 2 else -1
        side_p += sign * step_p * relax
        side_n -= sign * step_n * relax
    side_p[time < RELEASE_S - 1e-6] += kick_v
    return {"time": time, "island": side_p - side_n, "island_cm": (side_p + side_n) / 2}


def test_island_error_is_the_peak_difference_after_the_release():
    island, common = converter.island_error(island_waves(0.02, 0.025), RELEASE_S, STOP_S)
    assert island == pytest.approx(0.045, rel=0.01)
    assert common == pytest.approx(0.0025, rel=0.01)


def test_island_error_takes_the_larger_side_in_either_order():
    first = converter.island_error(island_waves(0.03, 0.01), RELEASE_S, STOP_S)
    second = converter.island_error(island_waves(0.01, 0.03), RELEASE_S, STOP_S)
    assert first[0] == pytest.approx(0.04, rel=0.01) and second[0] == pytest.approx(0.04, rel=0.01)
    assert first[1] == pytest.approx(0.01, rel=0.01) and second[1] == pytest.approx(0.01, rel=0.01)


def test_island_error_refuses_a_short_window_or_a_garbled_wave():
    waves = island_waves(0.02, 0.02)
    with pytest.raises(BenchError):
        converter.island_error(waves, STOP_S, RELEASE_S)
    with pytest.raises(BenchError):
        converter.island_error(waves, STOP_S + 2e-6, STOP_S + 3e-6)
    garbled = dict(waves, island=np.where(waves["time"] > 30e-6, np.nan, waves["island"]))
    with pytest.raises(BenchError):
        converter.island_error(garbled, RELEASE_S, STOP_S)
    with pytest.raises(KeyError):
        converter.island_error({"time": waves["time"], "island": waves["island"]}, RELEASE_S, STOP_S)
