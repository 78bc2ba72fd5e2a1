# ==============================================================================
# test_measure.py  --  known answers of the measurement code
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from papwin import converter, measure

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# sinc2 mean
# ------------------------------------------------------------------------------

def test_sinc2_weights_are_a_triangle():
    assert measure.sinc2_weights(8).tolist() == [1, 2, 3, 4, 4, 3, 2, 1]


def test_sinc2_mean_of_known_streams():
    assert measure.sinc2_mean([1] * 32) == 1.0
    assert measure.sinc2_mean([0] * 32) == 0.0
    assert measure.sinc2_mean([1, 0] * 16) == pytest.approx(0.5)
    # ones in the first eight periods: 36 of 272, where a plain mean gives 0.25
    assert measure.sinc2_mean([1] * 8 + [0] * 24) == pytest.approx(36 / 272)
    assert measure.sinc2_mean([0] * 24 + [1] * 8) == pytest.approx(36 / 272)
    single_edge = [0] * 32
    single_edge[0] = 1
    single_middle = [0] * 32
    single_middle[15] = 1
    assert measure.sinc2_mean(single_edge) == pytest.approx(1 / 272)
    assert measure.sinc2_mean(single_middle) == pytest.approx(16 / 272)


@pytest.mark.parametrize("garbled", [[], [1, 0, 2, 0], [1, float("nan")], [1, 0, 1], "1011", [[1, 0], [0, 1]]])
def test_sinc2_mean_refuses_garbled_streams(garbled):
    with pytest.raises(measure.MeasureError):
        measure.sinc2_mean(garbled)


# ------------------------------------------------------------------------------
# Bitstream, edges and averages
# ------------------------------------------------------------------------------

def square_levels(bits, release, vdd, step=10e-9):
    """A latch output holding each bit from 150 degrees of its period to 150 degrees of the next."""
    time = np.arange(0, release + (len(bits) + 1) * measure.PERIOD_S, step)
    level = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = release + (index + 150 / 360) * measure.PERIOD_S
        level[time >= start] = vdd * bit
    return time, level


def test_bitstream_reads_one_bit_a_period():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    time, level = square_levels(bits, 3e-6, 1.2)
    assert measure.bitstream(time, level, 3e-6, len(bits), 1.2).tolist() == bits


def test_bitstream_refuses_a_level_between_rails():
    time, level = square_levels([1, 0, 1, 0], 1e-6, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.bitstream(time, level * 0.5, 1e-6, 4, 1.2)


def test_bitstream_refuses_a_window_past_the_end():
    time, level = square_levels([1, 0, 1, 0], 1e-6, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.bitstream(time, level, 1e-6, 8, 1.2)


def test_falling_edge_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([1.2, 1.2, 0.0, 0.0])
    assert measure.falling_edge(time, value, 0.6) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.falling_edge(time, value[::-1].copy(), 0.6)


def test_window_average_of_a_ramp():
    time = np.linspace(0, 10, 101)
    assert measure.window_average(time, 2 * time, 2.0, 6.0) == pytest.approx(8.0)
    assert measure.window_average(time, np.full_like(time, 5.0), 0.0, 10.0) == pytest.approx(5.0)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, time, 5.0, 11.0)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settling_of_a_first_order_step():
    tau = 1e-6
    time = np.linspace(0, 20e-6, 200001)
    value = 0.25 * (1 - np.exp(-(time - 2e-6).clip(0) / tau))
    # within 5 mV of 0.25 V once exp(-t/tau) < 0.02, t = tau ln 50 after the step at 2 us
    settled = measure.settling_time(time, value, 0.25, 0.005, 0.0)
    assert settled == pytest.approx(2e-6 + tau * math.log(50), rel=1e-3)
    assert measure.settling_time(time, value, 0.25, 0.005, 2e-6) == pytest.approx(tau * math.log(50), rel=1e-3)


def test_settling_is_none_when_the_end_misses_the_target():
    time = np.linspace(0, 1, 101)
    assert measure.settling_time(time, time * 0, 0.25, 0.02) is None


def test_settling_counts_a_late_excursion():
    time = np.linspace(0, 10, 1001)
    value = np.full_like(time, 1.0)
    value[(time > 6) & (time < 7)] = 2.0
    assert measure.settling_time(time, value, 1.0, 0.1) == pytest.approx(7.0, abs=0.011)


def test_settling_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.settling_time([0, 1, 2], [0, 1], 1.0, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.settling_time([0, 1, 2], [0, 1, 1], 1.0, 0.0)


# ------------------------------------------------------------------------------
# Bridge
# ------------------------------------------------------------------------------

def bridge_current(x):
    """Nodal solution of one bridge side, R = 1, C = x / omega: drive 1 V through R and Cs
    to node X, Cp from X to ground, R from X into a virtual ground. Returns that current."""
    g, b = 1.0, 1j * x
    # unknowns: node m (between R and Cs), node X
    matrix = np.array([[g + b, -b], [-b, b + b + g]])
    m, node_x = np.linalg.solve(matrix, np.array([g * 1.0, 0.0]))
    return node_x * g


@pytest.mark.parametrize("x", [0.5, 0.8, 1.0, 1.2, 1.6])
def test_bridge_ac_response_follows_the_closed_form_phase(x):
    current = bridge_current(x)
    assert math.degrees(np.angle(current)) == pytest.approx(float(measure.wien_phase_deg(x)), abs=1e-9)
    assert abs(current) == pytest.approx(abs(measure.wien_transfer(x)), rel=1e-12)


def test_bridge_phase_signs_and_inverse():
    assert float(measure.wien_phase_deg(1.0)) == pytest.approx(0.0)
    assert float(measure.wien_phase_deg(0.5)) > 0 > float(measure.wien_phase_deg(2.0))
    for x in (0.6, 1.0, 1.5):
        assert measure.x_from_phase(measure.wien_phase_deg(x)) == pytest.approx(x)
    with pytest.raises(measure.MeasureError):
        measure.x_from_phase(95.0)


def test_balance_mean_against_the_closed_form_square_wave_balance():
    assert measure.balance_mean(0.8) == pytest.approx(0.25, abs=0.005)
    assert measure.balance_mean(1.2) == pytest.approx(0.63, abs=0.005)
    means = [measure.balance_mean(x) for x in np.linspace(0.7, 1.6, 10)]
    assert all(later > earlier for earlier, later in zip(means, means[1:]))


def test_balance_mean_by_direct_simulation_of_the_ideal_loop():
    """A phase-domain delta-sigma loop with an ideal integrator and comparator settles on the balance mean."""
    x = 1.1
    lead, lag = measure.demodulated(x, measure.LEAD_DEG), measure.demodulated(x, measure.LAG_DEG)
    state, ones, count = 0.0, 0, 20000
    for _ in range(count):
        bit = state > 0
        state += lag if bit else lead
        ones += bit
    assert ones / count == pytest.approx(measure.balance_mean(x), abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_trim_code_picks_the_mean_nearest_half_in_either_order(order):
    xs = [0.75, 0.95, 1.05, 1.3][::order]
    code, means = measure.trim_code([float(measure.wien_phase_deg(x)) for x in xs])
    assert xs[code] == 1.05
    assert len(means) == 4


# ------------------------------------------------------------------------------
# Bench summary and garbled files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("means", [[0.25, 0.47, 0.66], [0.25, 0.55, 0.66]])
def test_summary_picks_the_worst_rise_and_both_ends(means):
    figures = converter.summary(means, 80.0, 1, [0.12, 0.061, 0.09])
    assert figures["mean_min"] == 0.25 and figures["mean_max"] == 0.66
    assert figures["rise_min"] == pytest.approx(min(means[1] - means[0], means[2] - means[1]))
    assert figures["margin_mv"] == pytest.approx(61.0)
    assert [figures["mean_m40c"], figures["mean_27c"], figures["mean_85c"]] == means


def test_summary_refuses_a_missing_temperature():
    with pytest.raises(converter.BenchError):
        converter.summary([0.3, 0.5], 80.0, 1, [0.1])


def test_summary_reports_a_falling_mean_as_a_negative_rise():
    figures = converter.summary([0.6, 0.5, 0.4], 80.0, 1, [0.1])
    assert figures["rise_min"] == pytest.approx(-0.1)
    assert converter.summary([0.4, 0.5, 0.6], 80.0, 1, [0.1])["rise_min"] == pytest.approx(0.1)


def test_garbled_and_short_waveforms_fail():
    for name in ("garbled_waves.txt", "short_waves.txt", "no_such_file.txt"):
        with pytest.raises(converter.BenchError):
            converter.read_table(CASES / name, ("bit", "p_rst"))


def test_trim_log_with_a_missing_code_fails():
    with pytest.raises(converter.BenchError):
        converter.parse_trim((CASES / "trim_missing_code.log").read_text())


def test_margin_lines_must_cover_every_device():
    text = (CASES / "margin_lines.log").read_text()
    assert converter.parse_margins(text, [None] * 3) == {0: 0.183, 1: 0.074, 2: 0.101}
    with pytest.raises(converter.BenchError):
        converter.parse_margins(text, [None] * 4)


def test_bench_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TCHIP"):
        monkeypatch.delenv(name, raising=False)
    assert converter.main(["convert"]) == 1


# ------------------------------------------------------------------------------
# Devices left out of the saturation margin
# ------------------------------------------------------------------------------

BLOCKS = ("bias", "driver", "bridge", "integrator1", "chopclk", "integrator2", "comparator")
ROOT = Path(__file__).parent.parent


def corner_with(tmp_path, edit=lambda text: text):
    text = "".join((ROOT / f"spice/{block}.sp").read_text() for block in BLOCKS)
    path = tmp_path / "netlist.spice"
    path.write_text(edit(text))
    return type("Corner", (), {"netlist": path})()


def test_margin_leaves_out_switches_and_triode_devices(tmp_path):
    devices = converter.margin_devices(corner_with(tmp_path))
    assert devices
    assert all(not converter.left_out(device) for device in devices)
    assert not any(device[2][1] in {"ck", "ckb", "rst", "cmtp", "cmtn", "cmtr"} for device in devices)


def test_margin_refuses_a_renamed_triode_gate(tmp_path):
    renamed = corner_with(tmp_path, lambda text: text.replace(" cmtp ", " net12 "))
    with pytest.raises(converter.BenchError, match="integrator1"):
        converter.margin_devices(renamed)


def test_margin_takes_a_device_split_into_fingers(tmp_path):
    def split(text):
        line = next(line for line in text.splitlines() if line.startswith("XKOP1 "))
        half = line.replace("w=2u", "w=1u")
        return text.replace(line, half + "\n" + half.replace("XKOP1", "XKOP1B"))
    assert converter.margin_devices(corner_with(tmp_path, split))


def test_netlist_width_reads_units_and_refuses_garbage():
    from papwin import netlist
    assert netlist._width_um(["x1", "w=40u", "m=2"]) == pytest.approx(80)
    assert netlist._width_um(["x1", "w=500n"]) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        netlist._width_um(["x1", "w=wide"])
