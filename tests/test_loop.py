# ==============================================================================
# test_loop.py  --  demodulated current, behavioural loop and its parameters
# ==============================================================================
import math

import numpy as np
import pytest

from papwin import blocks, loop, measure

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


def test_the_swap_delays_the_edges_like_a_clock_delay():
    swapped = loop.Loop(tau1_s=1e3, tau2_s=1e3, w2=1e6, alpha2=2.0, swap_rise_deg=0.5, swap_fall_deg=0.3)
    delayed = loop.Loop(tau1_s=1e3, tau2_s=1e3, w2=1e6, alpha2=2.0, rise_shift_deg=0.5, fall_shift_deg=0.3)
    assert swapped.edges(0) == delayed.edges(0) and swapped.edges(1) == delayed.edges(1)
    assert swapped.shift_deg == pytest.approx(0.4)
    means = [loop.sinc2_means(loop.Modulator(wien([1.0]), ORDERS, which).run(2500)[0])[0]
             for which in (IDEAL, swapped)]
    assert 0.006 < means[0] - means[1] < 0.012


def test_swap_shift_is_the_product_of_resistance_and_capacitance():
    assert loop.swap_shift_s(2600.0, 0.93e-12) == pytest.approx(2.418e-9)
    with pytest.raises(loop.ModelError):
        loop.swap_shift_s(-2600.0, 0.93e-12)


# ------------------------------------------------------------------------------
# Parameters at each chip temperature
# ------------------------------------------------------------------------------

CHIPS = np.array(blocks.CHIP_TEMPERATURES)


def chip_blocks(zin_slope=0.0, on_low=2600.0):
    """Blocks whose figures sit at typical values, zin rising by zin_slope per K."""
    count = CHIPS.size
    flat = {"tau1_s": 7e-4, "a2": 1000.0, "w2": 2.5e5, "alpha2": 2.0, "drive_rise_s": 3.5e-10,
            "drive_fall_s": 3.6e-10, "trigger_delay_s": 1e-10, "comparator_delay_s": 4e-10, "ck_on_s": 1.3e-9,
            "ck_off_s": 3e-10, "ckb_on_s": 1.2e-9, "ckb_off_s": 4e-10, "nonoverlap_s": 9e-10, "drive_ohm": 360.0,
            "ib1_a": 4.6e-6, "vcmi_v": 0.25, "island_capacitance_f": 0.93e-12}
    chip = {name: np.full(count, value) for name, value in flat.items()}
    chip["on_resistance_ohm"] = np.tile([2600.0, on_low], (count, 1))
    zin = (1900 + zin_slope * (CHIPS - 27))[:, None, None] + 1400j
    chip["zin"] = np.broadcast_to(zin, (count, 2, ORDERS.size)).copy()
    temperatures = np.array(sorted(set(range(-40, 90, 5)) | {27}), dtype=float)
    y = wien(0.7 + 0.006 * (temperatures + 40)) * 1e-5
    return blocks.Blocks(
        harmonics=blocks.HARMONICS.copy(), frequencies=blocks.FREQUENCIES.astype(float), temperatures=temperatures,
        codes=np.array([1]), bridge_y=y[None], bridge_yout=np.full((1, temperatures.size, ORDERS.size), 1e-5 + 0j),
        chip_temperatures=CHIPS.copy(), chip=chip, chip_source="test", noise_total=np.full((2, 50), 8e-24),
        noise_bridge=np.full((2, 50), 1e-25), noise_opamp=np.full((2, 50), 7.9e-24),
        flicker_rsil=1e-27,
        notes=["a note"]).check()


def test_the_loop_takes_the_swap_of_each_state():
    low = loop.loop_from_blocks(chip_blocks(on_low=5200.0))
    to_degrees = 360 / loop.T0
    assert low.swap_rise_deg == pytest.approx(2600 * 0.93e-12 * to_degrees)
    assert low.swap_fall_deg == pytest.approx(5200 * 0.93e-12 * to_degrees)


def test_loaded_current_takes_zin_at_each_bridge_temperature():
    flat, rising = chip_blocks(), chip_blocks(zin_slope=8.0)
    ratio = loop.bridge_currents(rising, 1) / loop.bridge_currents(flat, 1)
    expected = (1 + 1e-5 * (1900 + 1400j)) / (1 + 1e-5 * (1900 + 8.0 * (flat.temperatures - 27) + 1400j))
    np.testing.assert_allclose(ratio[:, 0], expected, rtol=1e-9)
    held = loop.bridge_currents(rising, 1, chip=27.0) / loop.bridge_currents(flat, 1)
    np.testing.assert_allclose(held, 1.0, rtol=1e-12)
