# ==============================================================================
# test_vcmi.py  --  ringing, damping and the vcmi bench figures
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from papwin import measure, vcmi

CASES = Path(__file__).parent / "cases"


def second_order_step(zeta, start_s=1e-6, stop_s=11e-6, natural_hz=2e6, size=5e-3, level=0.25):
    """Closed-loop step of a two-pole loop from level to level + size at start_s."""
    time = np.linspace(0, stop_s, 20001)
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - zeta * zeta)
    late = np.clip(time - start_s, 0, None)
    response = 1 - np.exp(-zeta * omega * late) * (np.cos(damped * late)
                                                   + zeta / math.sqrt(1 - zeta * zeta) * np.sin(damped * late))
    return time, level + size * response


# ------------------------------------------------------------------------------
# Damping and phase margin
# ------------------------------------------------------------------------------

def test_phase_margin_of_known_damping():
    assert measure.phase_margin_from_damping(0.5) == pytest.approx(51.83, abs=0.01)
    assert measure.phase_margin_from_damping(0.6) == pytest.approx(59.19, abs=0.01)
    assert measure.phase_margin_from_damping(1.0) == pytest.approx(76.35, abs=0.01)
    assert measure.phase_margin_from_damping(0.25) == pytest.approx(28.03, abs=0.05)


def test_damping_from_the_overshoot_of_a_known_loop():
    assert measure.damping_from_ring(math.exp(-math.pi * 0.5 / math.sqrt(0.75))) == pytest.approx(0.5)
    assert measure.damping_from_ring(0) == 1.0


@pytest.mark.parametrize("ratio", [1.0, 1.3, -0.1])
def test_a_ring_that_does_not_decay_fails(ratio):
    with pytest.raises(measure.MeasureError):
        measure.damping_from_ring(ratio)


@pytest.mark.parametrize("zeta", [0, -0.2, 1.5])
def test_damping_outside_its_range_fails(zeta):
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_from_damping(zeta)


# ------------------------------------------------------------------------------
# Ringing after a step
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_step_ring_recovers_the_damping_of_a_rising_step(zeta):
    time, value = second_order_step(zeta)
    peak, ratio = measure.step_ring(time, value, 1e-6, 11e-6, 1, 0.1e-3)
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
    assert peak == pytest.approx(5e-3 * overshoot, rel=0.02)
    assert measure.damping_from_ring(ratio) == pytest.approx(zeta, abs=0.02)


def test_step_ring_of_a_falling_step():
    time, value = second_order_step(0.4, size=-5e-3)
    falling = measure.step_ring(time, value, 1e-6, 11e-6, -1, 0.1e-3)
    assert falling[0] < 0
    assert measure.damping_from_ring(falling[1]) == pytest.approx(0.4, abs=0.02)
    # Taken from its starting level instead, a two-pole step decays by the same ratio.
    rising = measure.step_ring(time, value, 1e-6, 11e-6, 1, 0.1e-3)
    assert rising[0] == pytest.approx(5e-3, rel=0.01)
    assert measure.damping_from_ring(rising[1]) == pytest.approx(0.4, abs=0.02)


def test_the_transient_peak_is_taken_past_a_static_offset():
    # A load step that leaves 2 mV of static error, with a 1 mV overshoot past it
    # that rings down with a damping of 0.5.
    time = np.linspace(0, 11e-6, 20001)
    late = np.clip(time - 1e-6, 0, None)
    omega = 2 * math.pi * 2e6
    damped = omega * math.sqrt(0.75)
    ring = 1e-3 * np.exp(-0.5 * omega * late) * np.sin(damped * late) / math.exp(-0.5 * omega * math.pi / 2 / damped)
    value = 0.25 + 2e-3 * (1 - np.exp(-late / 20e-9)) + ring
    peak, ratio = measure.step_ring(time, value, 1e-6, 11e-6, 1, 0.1e-3)
    assert peak > 0.5e-3
    assert measure.damping_from_ring(ratio) == pytest.approx(0.5, abs=0.05)


def test_a_monotonic_step_does_not_ring():
    time = np.linspace(0, 11e-6, 5001)
    value = 0.25 + 3e-3 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.5e-6))
    assert measure.step_ring(time, value, 1e-6, 11e-6, 1, 0.1e-3)[1] == 0.0


def test_a_step_that_moves_nothing_fails():
    time = np.linspace(0, 11e-6, 5001)
    with pytest.raises(measure.MeasureError):
        measure.step_ring(time, np.full(time.size, 0.25), 1e-6, 11e-6, 1, 0.1e-3)


def test_step_window_outside_the_waveform_fails():
    time, value = second_order_step(0.5)
    with pytest.raises(measure.MeasureError):
        measure.step_ring(time, value, 5e-6, 20e-6, 1, 0.1e-3)
    with pytest.raises(measure.MeasureError):
        measure.step_ring(time, value, 1e-6, 11e-6, 0, 0.1e-3)


# ------------------------------------------------------------------------------
# vcmi bench files
# ------------------------------------------------------------------------------

def write_steps(path, zetas):
    """A vcmi waveform with the bench's four steps, each with its own damping."""
    time = np.linspace(0, 44e-6, 44001)
    value = np.full(time.size, 0.25)
    level = 0.25
    for (step_s, direction, _name), zeta in zip(vcmi.STEPS, zetas):
        size = direction * 2e-3
        part_time, part = second_order_step(zeta, start_s=step_s, stop_s=44e-6, size=size, level=0)
        value += np.interp(time, part_time, part)
        level += size
    np.savetxt(path, np.column_stack([time, value]), header="time v(vcmi)", comments="")


@pytest.mark.parametrize("order", [0, 1])
def test_bench_figure_is_the_worst_step_of_either_load(tmp_path, order):
    good, poor = [0.7, 0.7, 0.7, 0.7], [0.7, 0.7, 0.3, 0.7]
    write_steps(tmp_path / "vcmi_rest.txt", poor if order == 0 else good)
    write_steps(tmp_path / "vcmi_reset.txt", good if order == 0 else poor)
    rows = vcmi.margins(tmp_path)
    assert len(rows) == 8
    worst = min(row[4] for row in rows)
    assert worst == pytest.approx(measure.phase_margin_from_damping(0.3), abs=1.5)
    assert [row[0] for row in rows if row[4] == worst] == [vcmi.LOADS[order]]


def test_bench_refuses_garbled_and_missing_waves(tmp_path):
    with pytest.raises(measure.MeasureError):
        vcmi.margins(tmp_path)
    (tmp_path / "vcmi_rest.txt").write_text((CASES / "garbled_waves.txt").read_text())
    write_steps(tmp_path / "vcmi_reset.txt", [0.7] * 4)
    with pytest.raises(measure.MeasureError):
        vcmi.margins(tmp_path)
