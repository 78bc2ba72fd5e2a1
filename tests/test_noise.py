# ==============================================================================
# test_noise.py  --  known answers of the folded noise and the resolution
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from papwin import loop, measure, noise

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
ORDERS = np.arange(1, 100, 2)
IDEAL = loop.Loop(tau1_s=1e3, tau2_s=1e3, w2=1e6, alpha2=2.0)
NO_GAPS = (1e-15, 1e-15)


def wien(x, scale=1.0):
    return measure.wien_transfer(np.outer(np.atleast_1d(x), ORDERS)) * scale


def signal_of(current):
    return abs(loop.demodulated(current, ORDERS, loop.LEAD_DEG)[0] - loop.demodulated(current, ORDERS, loop.LAG_DEG)[0])


# ------------------------------------------------------------------------------
# Mean of a noisy current
# ------------------------------------------------------------------------------

def test_mean_sigma_of_a_white_current():
    # sinc2 over N periods: variance 2 S / (3 N T) for large N
    density, periods = 1e-24, 2500
    expected = math.sqrt(2 * density / (3 * periods * loop.T0))
    assert noise.mean_sigma(density, periods) == pytest.approx(expected, rel=1e-3)


def test_quantization_of_an_ideal_loop_is_small():
    modulator = loop.Modulator(wien([1.0]), ORDERS, IDEAL)
    short = noise.quantization_sigma(modulator, 250, starts=16)
    long = noise.quantization_sigma(modulator, 2500, starts=16)
    assert 0 < long < short < 1e-3


# ------------------------------------------------------------------------------
# Demodulation weights
# ------------------------------------------------------------------------------

def test_a_square_wave_folds_with_8_over_pi_k_squared():
    odd = noise.demodulation_weights(ORDERS, IDEAL, NO_GAPS)
    assert odd == pytest.approx(8 / (math.pi * ORDERS) ** 2, rel=1e-6)
    even = noise.demodulation_weights(np.arange(2, 100, 2), IDEAL, NO_GAPS)
    assert np.max(even) < 1e-9


def test_demodulated_white_noise_keeps_its_density():
    # a +-1 square wave leaves white noise as it is: the folding weights sum to one
    orders = np.arange(1, 20001, 2)
    assert np.sum(noise.demodulation_weights(orders, IDEAL, NO_GAPS)) == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("gaps", [(20e-9, 60e-9), (60e-9, 20e-9)])
def test_unequal_gaps_move_weight_to_dc(gaps):
    # Parseval: the weights of all harmonics sum to the mean square of the +-1 waveform
    # less the square of its mean, 2 (g1 - g2) / T, which stays at DC
    orders = np.arange(1, 40001)
    total = np.sum(noise.demodulation_weights(orders, IDEAL, gaps))
    expected = 1 - (2 * (gaps[0] - gaps[1]) / loop.T0) ** 2
    assert total == pytest.approx(expected, abs=2e-5)
    assert expected == pytest.approx(0.9984)


def test_equal_gaps_only_move_the_square_wave():
    # the island holds the charge of a gap until the next switch closes, so the
    # waveform turns a gap early and stays a square wave
    weights = noise.demodulation_weights(ORDERS, IDEAL, (2e-9, 2e-9))
    assert weights == pytest.approx(8 / (math.pi * ORDERS) ** 2, rel=1e-6)
    pieces = noise.demodulation_pieces(IDEAL, (2e-9, 2e-9))
    rise, fall = IDEAL.edges(0)
    assert [piece[0] for piece in pieces] == pytest.approx([0.0, rise - 2e-9, fall - 2e-9])
    assert [piece[2] for piece in pieces] == [-1.0, 1.0, -1.0]


def test_overlapping_or_missing_chopper_clocks_fail():
    class Blocks:
        delays = {"ck_on": 1.0e-9, "ck_off": 0.5e-9, "ckb_on": 1.1e-9, "ckb_off": 0.4e-9}

        def room(self, name):
            return self.delays[name.removesuffix("_s")]

    blocks = Blocks()
    assert noise.chopper_gaps(blocks) == pytest.approx((0.6e-9, 0.6e-9))
    blocks.delays = {"ck_on": 0.3e-9, "ck_off": 0.5e-9, "ckb_on": 1.1e-9, "ckb_off": 0.4e-9}
    with pytest.raises(loop.ModelError):
        noise.chopper_gaps(blocks)
    blocks.delays = {"ck_on": 1.0e-9, "ck_off": 0.5e-9, "ckb_off": 0.4e-9}
    with pytest.raises(KeyError):
        noise.chopper_gaps(blocks)


# ------------------------------------------------------------------------------
# Time-domain check of the folding
# ------------------------------------------------------------------------------

def white_density(current, spread, periods=noise.CHECK_PERIODS):
    """A flat density that gives a sinc2 mean of the given rms over periods."""
    level = (spread * signal_of(current)) ** 2 / noise.mean_sigma(1.0, periods) ** 2
    return lambda hertz: np.full(np.shape(hertz), level)


@pytest.mark.parametrize("gaps", [NO_GAPS, (0.3e-6, 0.1e-6), (0.1e-6, 0.3e-6)])
def test_the_loop_with_white_noise_spreads_as_the_folded_density(gaps):
    # a +-1 waveform keeps a white density, and the weights on a grid of 64 points
    # a period reach the 31st harmonic, which leaves out about 1.3% of it
    current = wien([1.0], 1e-5)
    measured, predicted = noise.folding_check(current, ORDERS, IDEAL, gaps, white_density(current, 0.01),
                                              runs=400, points=64)
    assert predicted == pytest.approx(0.01 * math.sqrt(1 - 0.0127), rel=0.005)
    assert measured == pytest.approx(predicted, rel=0.1)


def test_the_loop_with_noise_of_the_island_spreads_as_the_folded_density():
    island = noise.parse_noise((CASES / "noise_island.log").read_text())
    shape = np.mean(island.bridge + island.ahead, axis=0)
    current = wien([1.0], 1e-5)
    density = noise.harmonic_density(island.harmonics, shape)
    _, unit = noise.folding_check(current, ORDERS, IDEAL, (1e-9, 1e-9), density, runs=1)
    scaled = noise.harmonic_density(island.harmonics, shape * (0.01 / unit) ** 2)
    measured, predicted = noise.folding_check(current, ORDERS, IDEAL, (1e-9, 1e-9), scaled, runs=200)
    assert predicted == pytest.approx(0.01, rel=1e-6)
    assert measured == pytest.approx(predicted, rel=0.1)


def test_a_check_without_noise_finds_no_spread():
    current = wien([1.0], 1e-5)
    measured, predicted = noise.folding_check(current, ORDERS, IDEAL, NO_GAPS, lambda hertz: np.zeros(np.shape(hertz)),
                                              runs=8, points=64)
    assert measured == 0 and predicted == 0


# ------------------------------------------------------------------------------
# Sources after the output chopper
# ------------------------------------------------------------------------------

def flat_island(output_v2, gain_ohm):
    count = noise.HARMONICS.size + noise.HIGH_HARMONICS.size
    ones = np.ones((2, count))
    orders = np.concatenate([noise.HARMONICS, noise.HIGH_HARMONICS])
    return noise.IslandNoise(orders, 3e-24 * ones, 1e-24 * ones, 1e-24 * ones, gain_ohm / orders * ones,
                             output_v2 * np.ones((2, noise.HARMONICS.size)))


def test_output_noise_enters_as_the_step_of_its_charge():
    # 1e-14 V^2/Hz over 50 odd harmonics, 1 MHz each: 0.5 mV^2; 1 / (6366 ohm 2 pi 500 kHz) is 50 pF
    island = flat_island(1e-14, 1 / (2 * math.pi * 500e3 * 50e-12))
    assert noise.output_charge_scale(island) == pytest.approx(50e-12)
    periods = 2500
    weights = measure.sinc2_weights(periods)
    expected = math.sqrt(0.5e-6) * 50e-12 / loop.T0 * math.sqrt(periods) / weights.sum()
    assert noise.after_sigma(island, 99, periods) == pytest.approx(expected, rel=1e-3)
    assert noise.after_sigma(island, 199, periods) == pytest.approx(expected * math.sqrt(2), rel=1e-3)


def test_shaped_noise_falls_faster_than_white_noise_with_length():
    island = flat_island(1e-14, 6366.0)
    shaped = noise.after_sigma(island, 199, 625) / noise.after_sigma(island, 199, 5000)
    white = noise.mean_sigma(1.0, 625) / noise.mean_sigma(1.0, 5000)
    assert shaped == pytest.approx(8 ** 1.5, rel=0.01)
    assert white == pytest.approx(8 ** 0.5, rel=0.01)


# ------------------------------------------------------------------------------
# Source groups and the noise deck's log
# ------------------------------------------------------------------------------

def test_groups_of_the_schematic():
    text = "".join((ROOT / f"spice/{name}.sp").read_text() for name in ("integrator1", "bridge"))
    bridge, after = noise.source_groups(text)
    assert sorted(bridge) == sorted(f"onoise_n.xbridge.{name}.nr1" for name in
                                    ("xrseriesp", "xroutp", "xrseriesn", "xroutn"))
    names = {vector.split(".")[2] for vector in after}
    assert names == {"xmsp", "xmsn", "xrzp", "xrzn", "xmfp", "xmfn", "xkop1", "xkon1", "xkop2", "xkon2", "xrgt",
                     "xrtp", "xrtn"}
    assert "onoise_n.xint1.xmfp.nsg13_lv_pmos" in after and "onoise_n.xint1.xrzp.nr1" in after


def test_groups_hold_on_renumbered_devices():
    text = (CASES / "noise_renumbered.sp").read_text()
    bridge, after = noise.source_groups(text)
    assert len(bridge) == 4
    assert sorted(after) == ["onoise_n.xint1.x2.nsg13_lv_pmos", "onoise_n.xint1.x4.nr1", "onoise_n.xint1.x7.nr1"]


def test_groups_need_both_cells():
    text = (ROOT / "spice/integrator1.sp").read_text()
    with pytest.raises(loop.ModelError):
        noise.source_groups(text)


def test_noise_log_is_read_by_state():
    island = noise.parse_noise((CASES / "noise_island.log").read_text())
    assert island.total.shape == (2, noise.HARMONICS.size + noise.HIGH_HARMONICS.size)
    assert island.after_output.shape == (2, noise.HARMONICS.size)
    assert np.all(island.ahead > 0)
    assert np.all(island.bridge[:, 0] > island.ahead[:, 0])
    # the charge gain is an integrator's at low harmonics and falls behind it at 100 MHz
    assert island.reach[0] == 1 and island.reach[1] == pytest.approx(1, abs=0.01)
    assert 0.05 < island.reach[noise.HARMONICS.size - 1] < 0.3


def test_the_harmonic_sum_interpolates_between_sparse_harmonics():
    island = flat_island(1e-14, 6366.0)
    weights = noise.demodulation_weights(island.harmonics, IDEAL, NO_GAPS)
    # a flat density that reaches C1 in full folds with the odd weights, 8 / pi^2 sum 1 / k^2
    for cut in (199, 599, 2185):
        orders = np.arange(1, cut + 1, 2)
        expected = 1e-24 * np.sum(8 / (math.pi * orders) ** 2)
        assert noise.harmonic_sum(island, weights, island.bridge, cut) == pytest.approx(expected, rel=2e-3)
    with pytest.raises(loop.ModelError):
        noise.harmonic_sum(island, weights, island.bridge, 2301)


@pytest.mark.parametrize("name", ["noise_island_garbled.log", "noise_island_missing.log", "noise_island_refused.log"])
def test_a_garbled_or_missing_noise_log_fails(name):
    with pytest.raises(loop.ModelError):
        noise.parse_noise((CASES / name).read_text())
