# ==============================================================================
# test_model.py  --  known answers of the error-and-noise model
# ==============================================================================
import numpy as np
import pytest

from papwin import loop, measure, model, trim

ORDERS = np.arange(1, 100, 2)
IDEAL = loop.Loop(tau1_s=1e3, tau2_s=1e3, w2=1e6, alpha2=2.0)


def wien(x):
    return measure.wien_transfer(np.outer(np.atleast_1d(x), ORDERS))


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
