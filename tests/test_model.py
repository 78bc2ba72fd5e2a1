# ==============================================================================
# test_model.py  --  known answers of the error-and-noise model
# ==============================================================================
import json
import math

import numpy as np
import pytest

from papwin import loop, measure, model, noise, trim

ORDERS = np.arange(1, 100, 2)
IDEAL = loop.Loop(tau1_s=1e3, tau2_s=1e3, w2=1e6, alpha2=2.0)


def wien(x):
    return measure.wien_transfer(np.outer(np.atleast_1d(x), ORDERS))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_mean_sigma_of_a_white_current():
    # sinc2 over N periods: variance 2 S / (3 N T) for large N
    density, periods = 1e-24, 2500
    expected = math.sqrt(2 * density / (3 * periods * loop.T0))
    assert noise.mean_sigma(density, periods) == pytest.approx(expected, rel=1e-3)


def test_demodulated_white_noise_keeps_its_density():
    # a +-1 square wave leaves white noise as it is: the folding weights sum to one
    orders = np.arange(1, 20001, 2)
    assert np.sum(8 / (math.pi * orders) ** 2) == pytest.approx(1.0, abs=1e-4)


def test_quantization_of_an_ideal_loop_is_small():
    modulator = loop.Modulator(wien([1.0]), ORDERS, IDEAL)
    short = noise.quantization_sigma(modulator, 250, starts=16)
    long = noise.quantization_sigma(modulator, 2500, starts=16)
    assert 0 < long < short < 1e-3


# ------------------------------------------------------------------------------
# Polynomial and two-point trim
# ------------------------------------------------------------------------------

def synthetic(temperatures, gain=1.0, offset=0.0):
    """A bent transfer whose temperature is known exactly."""
    t = (np.asarray(temperatures) - 27) / 100
    return 0.5 + gain * (0.3 * t - 0.04 * t ** 2 + 0.01 * t ** 3) + offset


def test_polynomial_recovers_a_known_transfer():
    t = model.TEMPERATURES
    coefficients = trim.fit_polynomial(synthetic(t), t)
    assert trim.worst(trim.apply_polynomial(coefficients, synthetic(t)) - t) < 1e-3


def test_two_point_trim_removes_offset_and_gain():
    t = model.TEMPERATURES
    coefficients = trim.fit_polynomial(synthetic(t), t)
    means = synthetic(t, gain=1.001, offset=0.004)
    untrimmed, trimmed = trim.trimmed_errors(coefficients, means, t)
    assert trim.worst(untrimmed) > 1.0
    assert trim.worst(trimmed) < 0.05


def test_trim_reports_a_known_bow():
    # a bow of 0.1 C midway between the trim points and zero at them
    t = model.TEMPERATURES
    coefficients = trim.fit_polynomial(synthetic(t), t)
    bow = 0.1 * (t + 15) * (t - 65) / ((25 + 15) * (25 - 65))
    means = synthetic(t + bow)
    _, trimmed = trim.trimmed_errors(coefficients, means, t)
    assert trimmed[np.isclose(t, 25)][0] == pytest.approx(0.1, abs=0.01)
    assert trimmed[np.isclose(t, -15)][0] == pytest.approx(0.0, abs=1e-9)


def test_worst_picks_the_largest_either_way():
    assert trim.worst([0.1, -0.3]) == pytest.approx(0.3)
    assert trim.worst([-0.3, 0.1]) == pytest.approx(0.3)
    assert trim.worst([0.2, 0.05]) == pytest.approx(0.2)
    assert trim.worst([0.05, 0.2]) == pytest.approx(0.2)


@pytest.mark.parametrize("bad", [[], [0.1, float("nan")]])
def test_worst_refuses_nothing_or_nan(bad):
    with pytest.raises(loop.ModelError):
        trim.worst(bad)


def test_a_falling_transfer_cannot_be_fitted():
    t = model.TEMPERATURES
    with pytest.raises(loop.ModelError):
        trim.fit_polynomial(synthetic(-t), t)


def test_a_sweep_without_the_trim_points_fails():
    t = np.arange(-40, 90, 10.0)
    coefficients = trim.fit_polynomial(synthetic(t), t)
    with pytest.raises(loop.ModelError):
        trim.trimmed_errors(coefficients, synthetic(t), t)


@pytest.mark.parametrize("text", ["", "{}", '{"coefficients": [1, 2]}', '{"coefficients": "x"}'])
def test_a_garbled_polynomial_file_fails(tmp_path, text):
    path = tmp_path / "transfer.json"
    path.write_text(text)
    with pytest.raises(loop.ModelError):
        model.read_polynomial(path)


def test_a_missing_polynomial_file_fails(tmp_path):
    with pytest.raises(loop.ModelError):
        model.read_polynomial(tmp_path / "none.json")


def test_the_fit_takes_only_a_typical_run(tmp_path):
    t = model.TEMPERATURES
    source = tmp_path / "model.json"
    source.write_text(json.dumps({"corner": "ss_cold", "sample": 0, "temperatures_c": t.tolist(),
                                  "mean": synthetic(t).tolist()}))
    with pytest.raises(loop.ModelError):
        model.fit_bench(source, tmp_path / "transfer.json")


# ------------------------------------------------------------------------------
# Chip temperature
# ------------------------------------------------------------------------------

def fitted(result):
    """Polynomial fitted to the closed-form transfer of a die whose blocks do not
    move with chip temperature, as the committed one is fitted to a typical run."""
    _, ideal = model.transfer(result, 1, periods=16)
    return trim.fit_polynomial(ideal, result.temperatures)


def test_a_chip_temperature_that_moves_zin_moves_the_error():
    from test_loop import chip_blocks
    flat, moving = chip_blocks(), chip_blocks(zin_slope=6.8)
    coefficients = fitted(flat)
    _, flat_ideal = model.transfer(flat, 1, periods=16)
    _, moving_ideal = model.transfer(moving, 1, periods=16)
    _, flat_error = trim.trimmed_errors(coefficients, flat_ideal, flat.temperatures)
    _, moving_error = trim.trimmed_errors(coefficients, moving_ideal, moving.temperatures)
    # 6.8 ohm/K is the review's 1568 to 2422 ohm over 125 K; half of it gives half the error
    assert trim.worst(flat_error) < 1e-4
    assert 0.0025 < trim.worst(moving_error) < 0.005


def test_the_effect_table_names_the_group_that_moves():
    from test_loop import chip_blocks
    moving = chip_blocks(zin_slope=6.8)
    coefficients = fitted(chip_blocks())
    means, ideal = model.transfer(moving, 1, periods=64)
    moving.bridge_y_held = moving.bridge_y[0]
    effects = model.chip_temperature_effect(moving, 1, coefficients, means, ideal)
    assert 0.0025 < effects["input impedance"]["trimmed_closed_form"] < 0.005
    assert effects["input impedance"]["untrimmed_closed_form"] > effects["input impedance"]["trimmed_closed_form"]
    for group in ("leak", "edges", "on-resistance", "bias and driver"):
        assert effects[group]["trimmed_closed_form"] == 0.0


def test_held_group_keeps_the_27c_figures():
    from test_loop import chip_blocks
    held = model.held_group(chip_blocks(zin_slope=6.8), "input impedance")
    np.testing.assert_allclose(held.chip["zin"].real, 1900.0)


def test_room_means_by_code():
    from test_loop import chip_blocks
    result = chip_blocks()
    means = model.room_means(result, codes=(1,))
    row = model.room_row(result.temperatures)
    expected = loop.balance_mean(loop.bridge_currents(result, 1)[row:row + 1], ORDERS,
                                 loop.loop_from_blocks(result).shift_deg)[0]
    assert means == {1: pytest.approx(expected)}
    with pytest.raises(loop.ModelError):
        model.room_means(result, codes=(0,))
