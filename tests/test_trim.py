# ==============================================================================
# test_trim.py  --  polynomial, trims, batch fit and moved TCs
# ==============================================================================
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from papwin import fit, measure, model, trim
from papwin.loop import ModelError

CASES = Path(__file__).parent / "cases"
TEMPERATURES = model.TEMPERATURES
RATIOS = np.array([(5.6 + 0.8 * code) / 6.4 for code in trim.CODES])
POLY = np.polynomial.polynomial
STEPS = [[-13.4, 0.0], [0.0, 0.0], [11.8, 0.0], [22.3, 0.0]]


def synthetic(temperatures, gain=1.0, offset=0.0):
    """A bent transfer whose temperature is known exactly."""
    t = (np.asarray(temperatures) - 27) / 100
    return 0.5 + gain * (0.3 * t - 0.04 * t ** 2 + 0.01 * t ** 3) + offset


def resistance(temperatures, tc1=trim.RSIL_TC1, tc2=trim.RSIL_TC2):
    delta = np.asarray(temperatures, dtype=float) - trim.RSIL_TNOM_C
    return 1 + tc1 * delta + tc2 * delta ** 2


def wien_die(rc, bridge=None, x_scale=0.96):
    """An ideal Wien die: closed-form means at its code, which is the one whose
    27 C mean lies nearest 0.5, and its 27 C means at every code."""
    x1 = x_scale * rc
    readings = [measure.balance_mean(x1 * ratio) for ratio in RATIOS]
    code = int(np.argmin(np.abs(np.array(readings) - 0.5)))
    bridge = TEMPERATURES if bridge is None else bridge
    means = np.array([measure.balance_mean(x1 * RATIOS[code] * r) for r in resistance(bridge)])
    return {"means": means, "temperatures": TEMPERATURES, "trim_code": code, "mean_27c_codes": readings}


@pytest.fixture(scope="module")
def batch():
    dies = [wien_die(rc) for rc in np.geomspace(0.75, 1.3, 15)]
    coefficients = trim.fit_two_point([(die["means"], die["temperatures"]) for die in dies])
    single, _ = trim.fit_single_point(coefficients, dies)
    return dies, coefficients, single


def single_worst(coefficients, single, die):
    return trim.worst(trim.single_point_errors(coefficients, single, die["means"], die["temperatures"],
                                               die["mean_27c_codes"][1], die["trim_code"]))


# ------------------------------------------------------------------------------
# Polynomial and two-point trim
# ------------------------------------------------------------------------------

def test_polynomial_recovers_a_known_transfer():
    t = TEMPERATURES
    coefficients = trim.fit_polynomial(synthetic(t), t)
    assert trim.worst(trim.apply_polynomial(coefficients, synthetic(t)) - t) < 1e-3


def test_two_point_trim_removes_offset_and_gain():
    t = TEMPERATURES
    coefficients = trim.fit_polynomial(synthetic(t), t)
    means = synthetic(t, gain=1.001, offset=0.004)
    untrimmed, trimmed = trim.trimmed_errors(coefficients, means, t)
    assert trim.worst(untrimmed) > 1.0
    assert trim.worst(trimmed) < 0.05


def test_trim_reports_a_known_bow():
    # a bow of 0.1 C midway between the trim points and zero at them
    t = TEMPERATURES
    coefficients = trim.fit_polynomial(synthetic(t), t)
    bow = 0.1 * (t + 15) * (t - 65) / ((25 + 15) * (25 - 65))
    _, trimmed = trim.trimmed_errors(coefficients, synthetic(t + bow), t)
    assert trimmed[np.isclose(t, 25)][0] == pytest.approx(0.1, abs=0.01)
    assert trimmed[np.isclose(t, -15)][0] == pytest.approx(0.0, abs=1e-9)


def test_worst_picks_the_largest_either_way():
    assert trim.worst([0.1, -0.3]) == pytest.approx(0.3)
    assert trim.worst([-0.3, 0.1]) == pytest.approx(0.3)
    assert trim.worst([0.2, 0.05]) == pytest.approx(0.2)
    assert trim.worst([0.05, 0.2]) == pytest.approx(0.2)


@pytest.mark.parametrize("bad", [[], [0.1, float("nan")]])
def test_worst_refuses_nothing_or_nan(bad):
    with pytest.raises(ModelError):
        trim.worst(bad)


def test_a_falling_transfer_cannot_be_fitted():
    with pytest.raises(ModelError):
        trim.fit_polynomial(synthetic(-TEMPERATURES), TEMPERATURES)


def test_a_sweep_without_the_trim_points_fails():
    t = np.arange(-40, 90, 10.0)
    coefficients = trim.fit_polynomial(synthetic(t), t)
    with pytest.raises(ModelError):
        trim.trimmed_errors(coefficients, synthetic(t), t)


# ------------------------------------------------------------------------------
# Fit on a batch
# ------------------------------------------------------------------------------

def test_the_batch_fit_cancels_a_shape_shared_by_every_die():
    # dies whose means follow one bent curve of a different line in temperature: the
    # two-point error vanishes
    t = TEMPERATURES
    runs = [(synthetic(offset + gain * t), t) for gain, offset in ((1.0, 0.0), (1.05, 3.0), (0.95, -5.0))]
    coefficients = trim.fit_two_point(runs)
    for means, temperatures in runs:
        assert trim.worst(trim.trimmed_errors(coefficients, means, temperatures)[1]) < 2e-3
    # the gain comes from the slope within each die, near the middle die's own
    assert trim.worst(trim.apply_polynomial(coefficients, runs[0][0]) - t) < 2.0


def test_the_batch_fit_is_judged_on_other_dies(batch):
    dies, coefficients, single = batch
    for rc in (0.774, 1.0, 1.254, 1.09):
        die = wien_die(rc)
        _, two_point = trim.trimmed_errors(coefficients, die["means"], die["temperatures"])
        assert trim.worst(two_point) < 0.03
        assert single_worst(coefficients, single, die) < 0.05


def test_a_batch_that_falls_cannot_be_fitted():
    t = TEMPERATURES
    with pytest.raises(ModelError):
        trim.fit_two_point([(synthetic(t), t), (synthetic(-t), t)])


# ------------------------------------------------------------------------------
# Single-point trim
# ------------------------------------------------------------------------------

def test_code_steps_are_the_capacitance_ratios_of_an_ideal_bridge(batch):
    _, _, single = batch
    steps = np.array(single.steps)
    assert steps[:, 0] == pytest.approx(100 * np.log(RATIOS / RATIOS[1]), abs=1e-3)
    assert steps[:, 1] == pytest.approx(0.0, abs=1e-4)


def test_dies_either_side_of_a_code_boundary_get_their_own_corrections(batch):
    # nearly the same raw reading, codes 0 and 1, positions 13 apart
    dies, coefficients, single = batch
    low, high = wien_die(1.155), wien_die(1.161)
    assert (low["trim_code"], high["trim_code"]) == (1, 0)
    assert abs(low["mean_27c_codes"][1] - high["mean_27c_codes"][1]) < 0.01
    positions = [trim.trimmed_position(die["mean_27c_codes"][1], die["trim_code"], single.steps) for die in (low, high)]
    assert positions[0] - positions[1] == pytest.approx(100 * np.log(RATIOS[1] / RATIOS[0]) - 100 * np.log(1.161 / 1.155), abs=0.01)

    # an offset-only trim leaves errors of opposite sign, the single-point trim takes them out
    offset_only = trim.SinglePoint(single.steps, single.offset, [1.0, 0.0, 0.0])
    errors = [trim.single_point_errors(coefficients, offset_only, die["means"], die["temperatures"],
                                       die["mean_27c_codes"][1], die["trim_code"]) for die in (low, high)]
    at_85 = np.isclose(TEMPERATURES, 85)
    assert errors[0][at_85][0] * errors[1][at_85][0] < 0
    assert min(trim.worst(e) for e in errors) > 0.5
    for die in (low, high):
        assert single_worst(coefficients, single, die) < 0.05


def test_a_known_offset_and_gain_come_back():
    # P(m) = 27 + 100 (m - 0.5); dies built so that P - 27 = offset(p) + (T - 27) / gain(p)
    coefficients = [27.0, 25.0]
    offset_true, gain_true = [0.3, 2.0, 0.05], [1.02, -0.01, 0.0]
    dies = []
    for rc in np.geomspace(0.8, 1.25, 9):
        die = wien_die(rc)
        p = trim.trimmed_position(die["mean_27c_codes"][1], die["trim_code"],
                                  [[step, 0.0] for step in 100 * np.log(RATIOS / RATIOS[1])])
        reading = 27 + POLY.polyval(p, offset_true) + (TEMPERATURES - 27) / POLY.polyval(p, gain_true)
        die["means"] = 0.5 + (reading - 27) / 100
        dies.append(die)
    single, _ = trim.fit_single_point(coefficients, dies)
    assert single.offset == pytest.approx(offset_true, abs=1e-6)
    assert single.gain == pytest.approx(gain_true, abs=1e-6)
    # the same line with its sign turned
    for die in dies:
        p = trim.trimmed_position(die["mean_27c_codes"][1], die["trim_code"], single.steps)
        die["means"] = 0.5 + (POLY.polyval(p, offset_true) + (TEMPERATURES - 27) / (2.04 - POLY.polyval(p, gain_true))) / 100
    single, _ = trim.fit_single_point(coefficients, dies)
    assert single.gain == pytest.approx([1.02, 0.01, 0.0], abs=1e-6)


def test_a_batch_of_one_code_cannot_fix_the_single_point_trim():
    dies = [wien_die(rc) for rc in (1.03, 1.05, 1.07, 1.09, 1.11)]
    assert {die["trim_code"] for die in dies} == {1}
    coefficients = trim.fit_two_point([(die["means"], die["temperatures"]) for die in dies])
    with pytest.raises(ModelError):
        trim.fit_single_point(coefficients, dies)


@pytest.mark.parametrize("reading", [0.0, 1.0, -0.2, 1.2, float("nan")])
def test_a_reading_outside_the_bridge_fails(reading):
    with pytest.raises(ModelError):
        trim.trimmed_position(reading, 1, STEPS)


def test_a_code_outside_the_trim_fails():
    with pytest.raises(ModelError):
        trim.trimmed_position(0.5, 4, STEPS)


# ------------------------------------------------------------------------------
# Moved TCs
# ------------------------------------------------------------------------------

def test_the_remap_gives_the_moved_resistance():
    t = np.array([-40.0, 27.0, 85.0, 127.0])
    moved = trim.remapped_temperatures(t, tc1_shift=100e-6)
    assert resistance(moved) == pytest.approx(resistance(t, tc1=trim.RSIL_TC1 + 100e-6), rel=1e-12)
    assert moved[3] == pytest.approx(130.16, abs=0.01)
    assert moved[1] == pytest.approx(27.0)
    assert moved[0] < -40 and moved[2] > 85
    moved = trim.remapped_temperatures(t, tc2_shift=0.1e-6)
    assert resistance(moved) == pytest.approx(resistance(t, tc2=trim.RSIL_TC2 + 0.1e-6), rel=1e-12)
    assert np.all(moved[[0, 2, 3]] > t[[0, 2, 3]])
    assert trim.remapped_temperatures(t) == pytest.approx(t)


def test_a_moved_tc1_costs_the_single_point_trim_its_gain(batch):
    # +100 ppm/K on 3100 reads 3.2% steep, 1.9 K at -40 C after a trim at 27 C
    _, coefficients, single = batch
    die = wien_die(1.02)

    def means_at(bridge):
        return wien_die(1.02, bridge)["means"]

    study = trim.tc_study(coefficients, single, TEMPERATURES, die["mean_27c_codes"][1], die["trim_code"], means_at,
                          {"tc1": (100e-6, 0.0), "tc2": (0.0, 0.1e-6), "none": (0.0, 0.0)})
    assert study["none"]["single_point_added_c"] == pytest.approx(0.0, abs=1e-9)
    assert 1.4 < study["tc1"]["single_point_added_c"] < 2.6
    assert study["tc1"]["two_point_added_c"] < 0.3
    assert 0.02 < study["tc2"]["two_point_added_c"] < 0.2


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_batch(folder, name="small", skip=None):
    template = json.loads((CASES / "fit_die.json").read_text())
    for corner, scale, sample in fit.expected_runs(fit.BATCHES[name]):
        if (corner, scale, sample) == skip:
            continue
        record = dict(template, corner=corner, rc_scale=scale, sample=sample)
        place = Path(folder, corner, f"{corner}_rcscale_{scale}_{sample}")
        place.mkdir(parents=True)
        (place / "model.json").write_text(json.dumps(record))


def test_a_whole_batch_is_collected(tmp_path):
    write_batch(tmp_path)
    assert len(fit.collect(tmp_path, "small")) == len(fit.expected_runs(fit.BATCHES["small"]))


def test_a_batch_with_a_run_missing_fails(tmp_path):
    write_batch(tmp_path, skip=("tt", 1.05, 70001))
    with pytest.raises(ModelError, match="missing"):
        fit.collect(tmp_path, "small")


def test_a_batch_with_a_stray_run_fails(tmp_path):
    write_batch(tmp_path)
    stray = tmp_path / "tt" / "signoff_run"
    stray.mkdir()
    record = dict(json.loads((CASES / "fit_die.json").read_text()), rc_scale=None)
    (stray / "model.json").write_text(json.dumps(record))
    with pytest.raises(ModelError, match="unexpected"):
        fit.collect(tmp_path, "small")


def test_a_batch_with_a_run_twice_fails(tmp_path):
    write_batch(tmp_path)
    again = tmp_path / "tt" / "again"
    again.mkdir()
    shutil.copy(CASES / "fit_die.json", again / "model.json")
    with pytest.raises(ModelError, match="twice"):
        fit.collect(tmp_path, "small")


def test_a_garbled_run_fails():
    with pytest.raises(ModelError):
        fit.read_die(CASES / "fit_die_garbled.json")


def test_samples_take_the_batch_seed():
    runs = fit.expected_runs(fit.BATCHES["full"])
    assert len(runs) == 45
    assert {sample for _, _, sample in runs} == {0, 70001, 70002}
    assert not {sample for _, _, sample in runs} & set(range(1, 9))


def test_the_batch_keeps_away_from_the_sign_off_rc():
    for scales in fit.BATCHES["full"]["corners"].values():
        assert min(abs(scale - 1) for scale in scales) > 0.02


@pytest.mark.parametrize("text", ["", "{}", '{"coefficients": [1, 2]}', '{"coefficients": "x"}',
                                  '{"coefficients": [1, 2, 3, 4, 5, 6, 7, 8]}'])
def test_a_garbled_transfer_file_fails(tmp_path, text):
    path = tmp_path / "transfer.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        trim.read_transfer(path)


def test_steps_that_do_not_rise_fail(tmp_path):
    path = tmp_path / "transfer.json"
    path.write_text(json.dumps({"coefficients": [1] * 8, "single_point": {
        "steps": [[11.8, 0], [0, 0], [-13.4, 0], [22.3, 0]], "offset": [0, 1, 0], "gain": [1, 0, 0]}}))
    with pytest.raises(ModelError):
        trim.read_transfer(path)


def test_a_missing_transfer_file_fails(tmp_path):
    with pytest.raises(ModelError):
        trim.read_transfer(tmp_path / "none.json")


def test_the_committed_transfer_file_reads():
    coefficients, single = trim.read_transfer()
    assert len(coefficients) == trim.POLYNOMIAL_ORDER + 1
    assert single.steps[1] == [0.0, 0.0]


def test_the_batch_figures_name_the_worst_die_either_way(batch):
    _, coefficients, single = batch
    near, far = dict(wien_die(1.0), corner="tt", rc_scale=1.0, sample=0), \
        dict(wien_die(1.0), corner="ss_cold", rc_scale=0.8, sample=70001)
    far["means"] = far["means"] + 0.002 * ((TEMPERATURES - 27) / 60) ** 2
    for dies in ([near, far], [far, near]):
        figures = fit.judge(coefficients, single, dies)
        assert figures["single_point_worst_run"] == "ss_cold rcscale 0.8 sample 70001"
        assert figures["two_point_worst_run"] == "ss_cold rcscale 0.8 sample 70001"
        assert figures["single_point_c"] > 0.3


def test_steps_that_move_with_the_position_come_back():
    # code 0's step grows 0.01 per unit of code 1 position, code 3's shrinks 0.02
    truth = [[-13.0, 0.01], [0.0, 0.0], [11.5, 0.0], [21.6, -0.02]]
    table, log_x = trim._wien_table()
    readings = []
    for h in np.linspace(-12, 8, 9):
        positions = [h + a + b * h for a, b in truth]
        readings.append(np.interp(np.array(positions) / 100, log_x, table))
    steps, residuals = trim.code_steps(readings)
    assert np.array(steps) == pytest.approx(np.array(truth), abs=2e-3)
    assert max(residuals) < 0.01
