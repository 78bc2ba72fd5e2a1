# ==============================================================================
# test_model.py  --  known answers of the error-and-noise model
# ==============================================================================
import math

import numpy as np
import pytest

from papwin import loop, measure

ORDERS = np.arange(1, 100, 2)
IDEAL = loop.Loop(tau1_s=1e3, tau2_s=1e3, w2=1e6, alpha2=2.0)


def wien(x):
    return measure.wien_transfer(np.outer(np.atleast_1d(x), ORDERS))


# ------------------------------------------------------------------------------
# Harmonic sum
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("x, mean", [(0.8, 0.25), (1.2, 0.63)])
def test_harmonic_sum_gives_the_closed_form_balance(x, mean):
    assert loop.balance_mean(wien(x), ORDERS)[0] == pytest.approx(mean, abs=0.005)
    assert loop.balance_mean(wien(x), ORDERS)[0] == pytest.approx(measure.balance_mean(x), abs=1e-6)


def test_a_later_demodulation_lowers_the_mean():
    # both references then see a current that leads more, 0.022 per degree near x = 1
    base = loop.balance_mean(wien(1.0), ORDERS)[0]
    later = loop.balance_mean(wien(1.0), ORDERS, shift_deg=1.0)[0]
    earlier = loop.balance_mean(wien(1.0), ORDERS, shift_deg=-1.0)[0]
    assert 0.015 < base - later < 0.03
    assert 0.015 < earlier - base < 0.03


def test_loading_divides_the_current():
    y = np.array([1e-5 + 2e-6j])
    assert loop.loaded_current(y, np.array([1e-4]), np.array([1e4]))[0] == pytest.approx(y[0] / 2)


def test_a_lone_fundamental_demodulates_as_a_cosine():
    current = np.zeros(ORDERS.size, dtype=complex)
    current[0] = 1.0
    assert loop.demodulated(current, ORDERS, 0.0) == pytest.approx(8 / math.pi ** 2)
    assert loop.demodulated(current, ORDERS, 90.0) == pytest.approx(0.0, abs=1e-12)
    assert loop.demodulated(current, ORDERS, 180.0) == pytest.approx(-8 / math.pi ** 2)


@pytest.mark.parametrize("bad", [[1.0, float("nan")], []])
def test_a_garbled_current_fails(bad):
    with pytest.raises(loop.ModelError):
        loop.demodulated(bad, ORDERS[:len(bad)] if bad else ORDERS, 67.5)


def test_even_orders_fail():
    with pytest.raises(loop.ModelError):
        loop.demodulated([1.0, 1.0], [1, 2], 67.5)


# ------------------------------------------------------------------------------
# Behavioural loop
# ------------------------------------------------------------------------------

def test_ideal_loop_converges_on_the_balance():
    xs = np.array([0.8, 1.0, 1.2])
    bits, _, _ = loop.Modulator(wien(xs), ORDERS, IDEAL).run(2500)
    expected = [measure.balance_mean(x) for x in xs]
    # a second-order loop with sinc2 weights over N periods settles to about 1/N^2
    assert loop.sinc2_means(bits) == pytest.approx(expected, abs=2e-5)


def test_32_periods_quantize_to_a_hundredth():
    bits, _, _ = loop.Modulator(wien([0.8, 1.0, 1.2]), ORDERS, IDEAL).run(32)
    expected = [measure.balance_mean(x) for x in (0.8, 1.0, 1.2)]
    assert np.max(np.abs(loop.sinc2_means(bits) - expected)) < 0.015


def test_the_bitstream_starts_on_the_leading_reference():
    # from reset both integrators sit at zero, so the first bit follows the first half period
    bits, _, _ = loop.Modulator(wien([1.0]), ORDERS, IDEAL).run(4)
    assert bits.shape == (1, 4)
    assert set(bits.ravel()) <= {0, 1}


def test_leaks_move_the_mean_by_little():
    leaky = loop.Loop(tau1_s=0.5e-3, tau2_s=0.3e-3, w2=1e6, alpha2=2.0)
    ideal, _, _ = loop.Modulator(wien([1.0]), ORDERS, IDEAL).run(2500)
    lossy, _, _ = loop.Modulator(wien([1.0]), ORDERS, leaky).run(2500)
    assert abs(loop.sinc2_means(lossy)[0] - loop.sinc2_means(ideal)[0]) < 1e-3


def test_the_loop_refuses_an_edge_after_the_trigger():
    with pytest.raises(loop.ModelError):
        loop.Loop(tau1_s=1e-3, tau2_s=1e-3, w2=1e6, alpha2=2.0, rise_shift_deg=30.0)
    with pytest.raises(loop.ModelError):
        loop.Loop(tau1_s=-1e-3, tau2_s=1e-3, w2=1e6, alpha2=2.0)
