# ==============================================================================
# test_blocks.py  --  parsers and figures of the block runs
# ==============================================================================
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from papwin import blocks, converter
from papwin.converter import BenchError

CASES = Path(__file__).parent / "cases"
FREQUENCIES = blocks.FREQUENCIES


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Echo lines
# ------------------------------------------------------------------------------

def test_echo_rows_reads_keys_and_values():
    rows = blocks.echo_rows("x\nrow 1 -40 1.5 2.5\nrow 0 85 3 4\n", "row", 2, 2)
    assert rows[(1.0, -40.0)].tolist() == [1.5, 2.5]
    assert rows[(0.0, 85.0)].tolist() == [3.0, 4.0]


@pytest.mark.parametrize("text", ["row 1 2 3\n", "row 1 2 3 4 5\n", "row 1 a 3 4\n", "row 1 2 3 nan\n",
                                  "row 1 2 3 4\nrow 1 2 5 6\n"])
def test_echo_rows_refuses_garbled_lines(text):
    with pytest.raises(BenchError):
        blocks.echo_rows(text, "row", 2, 2)


def test_expect_rows_refuses_missing_and_extra_rows():
    rows = blocks.echo_rows("row 1 5\nrow 3 6\n", "row", 1, 1)
    with pytest.raises(BenchError, match="missing"):
        blocks.expect_rows(rows, "row", [(1.0,), (2.0,), (3.0,)])
    with pytest.raises(BenchError, match="unexpected"):
        blocks.expect_rows(rows, "row", [(1.0,)])


def test_a_refusal_fails_the_run():
    with pytest.raises(BenchError, match="common mode"):
        blocks.parse_leak(case("blocks_leak_refused.log"))


# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

def test_driver_resistance_from_the_currents():
    up, down = blocks.parse_driver("driver_current 2.5e-05 -2e-05\n")
    assert up == pytest.approx(400)
    assert down == pytest.approx(500)


@pytest.mark.parametrize("name", ["blocks_driver_reversed.log", "blocks_driver_missing.log"])
def test_driver_refuses_bad_output(name):
    with pytest.raises(BenchError):
        blocks.parse_driver(case(name))


# ------------------------------------------------------------------------------
# Bias block
# ------------------------------------------------------------------------------

def test_bias_parser_reads_both_currents_and_vcmi():
    ib1, ib2, vcmi = blocks.parse_bias(case("blocks_bias.log"))
    assert ib1 == pytest.approx(5.09e-6)
    assert ib2 == pytest.approx(2.03e-6)
    assert vcmi == pytest.approx(0.2552)


@pytest.mark.parametrize("name", ["blocks_bias_swapped.log", "blocks_bias_missing.log", "blocks_bias_garbled.log"])
def test_bias_parser_refuses_bad_output(name):
    with pytest.raises(BenchError):
        blocks.parse_bias(case(name))


@pytest.mark.parametrize("values", ["1.5e-06 0.6e-06 0.2552", "5.09e-06 2.03e-06 0.5", "-5.09e-06 -2.03e-06 0.2552"])
def test_bias_parser_refuses_values_out_of_range(values):
    with pytest.raises(BenchError):
        blocks.parse_bias(f"bias_op {values}\n")


def ideal_corner():
    return SimpleNamespace(header=CASES / "ideal_header.sp", netlist=CASES / "ideal_bridge.sp", vdd=1.08)


TEMPLATE_VALUES = {
    "driver": lambda corner, header: blocks.driver_values(corner, header, -40.0),
    "bias": lambda corner, header: blocks.bias_values(corner, header, 85.0),
    "bridge": lambda corner, header: blocks.bridge_values(corner, header, [(27.0, -40.0), (85.0, 85.0)], [1, 2],
                                                          [400.0, 420.0], [0.25, 0.26], 1, 400.0, 0.25),
    "island": lambda corner, header: blocks.island_values(corner, header, 27.0, 400.0, 1, True),
    "leak": lambda corner, header: blocks.leak_values(corner, header, 65.0, -1),
    "integrator2": lambda corner, header: blocks.integrator2_values(corner, header, -15.0),
    "edges": lambda corner, header: blocks.edges_values(corner, header, 27.0, 0.25),
    "chopper": lambda corner, header: blocks.chopper_values(corner, header, 27.0),
    "onres": lambda corner, header: blocks.onres_values(corner, header, 85.0),
}
INTEGRATOR_DECKS = ("island", "leak", "chopper", "integrator2", "onres")


def filled(tmp_path, name):
    corner = ideal_corner()
    path = blocks.fill(tmp_path, name, name, TEMPLATE_VALUES[name](corner, corner.header))
    return path.read_text()


def test_every_template_has_a_value_function():
    assert sorted(path.stem for path in blocks.TEMPLATES.glob("*.sp") if path.stem != "noise") == sorted(TEMPLATE_VALUES)


@pytest.mark.parametrize("name", sorted(TEMPLATE_VALUES))
def test_each_template_fills_completely(tmp_path, name):
    text = filled(tmp_path, name)
    assert "@" not in text
    assert text.startswith("* ") and text.rstrip().endswith(".end")
    assert f'.include "{CASES / "ideal_header.sp"}"' in text


def test_a_template_refuses_a_missing_value(tmp_path):
    corner = ideal_corner()
    values = blocks.leak_values(corner, corner.header, 27.0, 1)
    del values["charge"]
    with pytest.raises(blocks.spice.SimulationError, match="charge"):
        blocks.fill(tmp_path, "leak", "leak", values)


def test_the_leak_deck_takes_its_sign_and_window(tmp_path):
    text = filled(tmp_path, "leak")
    assert "pulse(0 -2e-06 2u" in text
    assert "let samples = vector(5)" in text and "tran 5n 1.995e-05 0 5n" in text
    assert ".param tbridge=65" in text


@pytest.mark.parametrize("name", INTEGRATOR_DECKS)
def test_integrator_decks_take_the_bias_block(tmp_path, name):
    lines = [line.split() for line in filled(tmp_path, name).lower().splitlines()]
    instances = [words for words in lines if words and words[-1] == "bias"]
    assert len(instances) == 1 and instances[0][:2] == ["xbias", "en"]
    assert any(words[:1] == ["xbuf_en"] and words[-1] == "sg13g2_buf_2" for words in lines)
    # no ideal source from a bias output to ground
    outputs = set(instances[0][2:6]) - {"0"}
    assert not [words for words in lines if words and words[0][0] in "iv" and "0" in words[1:3]
                and outputs & set(words[1:3])]


# ------------------------------------------------------------------------------
# Bridge deck on ideal arms
# ------------------------------------------------------------------------------

def ideal_arm(omega, drive_ohm=0.0):
    """Short-circuit current per volt of one ideal arm, and its output admittance."""
    series = 50e3 + 1 / (1j * omega * 6.4e-12)
    shunt = 1 / (1j * omega * 6.4e-12)
    node = shunt * 50e3 / (shunt + 50e3)
    source = series + drive_ohm
    current = node / (source + node) / 50e3
    output = 1 / (50e3 + source * shunt / (source + shunt))
    return current, output


def test_bridge_deck_gives_the_admittances_of_ideal_arms(tmp_path):
    corner = SimpleNamespace(header=CASES / "ideal_header.sp", netlist=CASES / "ideal_bridge.sp", vdd=1.2)
    pairs, codes = [(-40.0, -15.0), (-15.0, -40.0)], [1, 2]
    values = blocks.bridge_values(corner, corner.header, pairs, codes, [400.0, 800.0], [0.25, 0.3], 1, 400.0, 0.25)
    deck = blocks.fill(tmp_path, "bridge", "bridge", values)
    y, yout, reference, arm = blocks.parse_bridge(blocks.spice.run(deck), pairs, codes)
    assert y.shape == (2, 2, 50)
    # each pair takes its own driver resistance
    for column, drive_ohm in enumerate((400.0, 800.0)):
        current, output = ideal_arm(2 * math.pi * FREQUENCIES, drive_ohm)
        for code in range(2):
            np.testing.assert_allclose(y[code, column], current, rtol=1e-4)
            np.testing.assert_allclose(yout[code, column], output / 2, rtol=1e-4)
    current, output = ideal_arm(2 * math.pi * FREQUENCIES, 400.0)
    np.testing.assert_allclose(reference, output / 2, rtol=1e-4)
    assert abs(arm["out"] / 0.5 - current[0]) < 1e-4 * abs(current[0])


def test_bridge_values_refuse_a_drive_missing_for_a_pair():
    corner = ideal_corner()
    with pytest.raises(BenchError):
        blocks.bridge_values(corner, corner.header, [(27.0, 27.0), (85.0, 85.0)], [1], [400.0], [0.25], 1, 400.0, 0.25)


def test_bridge_parser_refuses_a_missing_temperature():
    rows = "\n".join(f"bridge_y_{part} 1 27 {t} " + " ".join(["1e-6"] * 50) for part in ("re", "im") for t in (25,))
    text = "frequencies " + " ".join(f"{f:g}" for f in FREQUENCIES) + "\n" + rows
    with pytest.raises(BenchError, match="missing"):
        blocks.parse_bridge(text, [(27.0, 25.0), (27.0, 30.0)], [1])


def test_bridge_parser_refuses_a_sweep_off_the_harmonics():
    text = "frequencies " + " ".join(f"{f + 1e3:g}" for f in FREQUENCIES) + "\n"
    with pytest.raises(BenchError, match="odd harmonics"):
        blocks.parse_bridge(text, [(25.0, 25.0)], [1])


# ------------------------------------------------------------------------------
# Flicker estimate
# ------------------------------------------------------------------------------

def test_modulation_share_is_one_for_a_resistance_fluctuation():
    assert blocks.modulation_share(2.0) == pytest.approx(1.0, rel=1e-6)
    # |cos| to the power 1/2: (4/pi) times the integral of cos^1.5, 0.874
    assert blocks.modulation_share(1.0) == pytest.approx(4 / math.pi * 0.8740191847, rel=1e-5)


def test_flicker_density_known_answer():
    kit = {"kfn": 1e-12, "afn": 2.0, "bfn": 1.0, "kappa": 1.85, "ps": 0.0, "dw": 0.01e-6}
    # one straight resistor of 0.99 x 999.99 um after weff = w + 0.01 um
    arm = {"drive": 0.5 / 50e3, "arm": 0.0 + 0j, "node": 0.5 + 0j, "out": 0.5 / 50e3 + 0j}
    density, series, out = blocks.flicker_density(kit, 0.98e-6, 999.99e-6, 0, 1.2, arm, 1 / 50e3)
    assert series == pytest.approx(50e3)
    assert out == pytest.approx(50e3)
    current = 4 / math.pi * 0.6 / 50e3
    norton = 1e-12 * (current / 0.99) ** 2 * 0.99 / 999.99 / 4 / 100
    # two resistors, each seen through 1/50k, both sides, divided by four
    assert density == pytest.approx(2 * (2 * norton * 50e3 ** 2 / 50e3 ** 2) / 4, rel=1e-9)


def test_flicker_refuses_a_reactive_resistor():
    kit = {"kfn": 1e-12, "afn": 2.0, "bfn": 1.0, "kappa": 1.85, "ps": 0.0, "dw": 0.01e-6}
    arm = {"drive": 0.5j / 50e3, "arm": 0.0 + 0j, "node": 0.5 + 0j, "out": 0.5 / 50e3 + 0j}
    with pytest.raises(BenchError, match="resistor"):
        blocks.flicker_density(kit, 0.5e-6, 100e-6, 0, 1.2, arm, 1 / 50e3)


def test_kit_flicker_parameters():
    text = (".subckt rsil 1 2 bn\n.param w=1 kappa=1.85\n+ps=0.18e-6\n+weff=w+0.01e-6\nNR1 1 bn 2 dt rmod\n"
            ".model rmod r3_cmc\n+kfn=2.812e-12\n+afn=1.607\n+bfn=1.267\n.ends rsil\n")
    assert blocks.kit_flicker(text) == {"kfn": 2.812e-12, "afn": 1.607, "bfn": 1.267, "kappa": 1.85,
                                        "ps": 0.18e-6, "dw": 0.01e-6}
    assert blocks.kit_flicker(text.replace("rsil", "rppd"), "rppd")["kfn"] == 2.812e-12
    with pytest.raises(BenchError, match="bfn"):
        blocks.kit_flicker(text.replace("+bfn=1.267\n", ""))
    with pytest.raises(BenchError, match="effective width"):
        blocks.kit_flicker(text.replace("+weff=w+0.01e-6\n", ""))
    with pytest.raises(BenchError, match="no rsil"):
        blocks.kit_flicker(text.replace("rsil", "rppd"))


def test_bridge_resistor_size():
    text = (Path(__file__).parent.parent / "spice/bridge.sp").read_text()
    device, width, length, bends = blocks.bridge_resistor(text)
    assert (device, width, length, bends) == ("rsil", pytest.approx(0.5e-6), pytest.approx(184.95e-6), 19)
    assert blocks.bridge_resistor(text.replace(" rsil ", " rppd "))[0] == "rppd"
    with pytest.raises(BenchError, match="sizes"):
        blocks.bridge_resistor(text.replace("l=184.95u b=19", "l=184u b=19", 1))
    with pytest.raises(BenchError, match="sizes"):
        blocks.bridge_resistor(text.replace(" rsil ", " rppd ", 1))


# ------------------------------------------------------------------------------
# Island: impedance and noise
# ------------------------------------------------------------------------------

def test_island_parser_reads_both_states():
    zin, total, bridge = blocks.parse_island(case("blocks_island.log"))
    assert zin.shape == (2, 50) and total.shape == (2, 50) and bridge.shape == (2, 50)
    assert zin[0, 0] == pytest.approx(1472.74 + 1393.1j)
    assert np.all(bridge < total)


def test_island_parser_without_noise_reads_zin_only():
    text = "\n".join(line for line in case("blocks_island.log").splitlines() if line.startswith("zin"))
    zin, total, bridge = blocks.parse_island(text, noise=False)
    assert zin[1, 0] == pytest.approx(1472.01 + 1392.44j) and total is None and bridge is None
    with pytest.raises(BenchError):
        blocks.parse_island(text)


@pytest.mark.parametrize("name", ["blocks_island_missing.log", "blocks_island_garbled.log"])
def test_island_parser_refuses_bad_output(name):
    with pytest.raises(BenchError):
        blocks.parse_island(case(name))


def test_island_parser_refuses_a_bridge_share_above_the_total():
    lines = case("blocks_island.log").splitlines()
    swapped = [line.replace("noise_bridge", "noise_total") if line.startswith("noise_bridge") else
               line.replace("noise_total", "noise_bridge") if line.startswith("noise_total") else line
               for line in lines]
    with pytest.raises(BenchError, match="bridge share"):
        blocks.parse_island("\n".join(swapped))


def test_nyquist_share_known_answer():
    kelvin = 300.15
    expected = 4 * 1.380649e-23 * kelvin * 1e-5
    assert blocks.nyquist_share([expected], [1e-5 + 3e-6j], kelvin) == pytest.approx([1.0])
    with pytest.raises(BenchError):
        blocks.nyquist_share([expected], [-1e-5], kelvin)


def leak_runs(tau_s, count=8, start=0.08, offset=0.002):
    times = np.arange(count) * blocks.PERIOD_S
    decay = start * np.exp(-times / tau_s)
    return offset + decay, offset - decay


def test_leak_time_constant_of_an_exponential_with_offset():
    positive, negative = leak_runs(700e-6)
    assert blocks.leak_time_constant(positive, negative, 0.005) == pytest.approx(700e-6, rel=1e-9)


def test_leak_refuses_bad_decays():
    positive, negative = leak_runs(700e-6)
    with pytest.raises(BenchError, match="starting"):
        blocks.leak_time_constant(*leak_runs(700e-6, start=0.01), 0.001)
    with pytest.raises(BenchError, match="monotonic"):
        blocks.leak_time_constant(positive[::-1], negative[::-1], 0.005)
    with pytest.raises(BenchError, match="ripple"):
        blocks.leak_time_constant(positive, negative, 0.05)
    with pytest.raises(BenchError, match="same samples"):
        blocks.leak_time_constant(positive, negative[:-1], 0.005)


def test_leak_parser():
    samples, ripple = blocks.parse_leak("leak_samples " + " ".join(["0.07"] * 5) + "\nleak_ripple 0.007\n")
    assert samples.size == 5 and ripple == 0.007
    samples, _ = blocks.parse_leak("leak_samples " + " ".join(["0.07"] * 8) + "\nleak_ripple 0.007\n", 8)
    assert samples.size == 8
    for name in ("blocks_leak_short.log", "blocks_leak_garbled.log"):
        with pytest.raises(BenchError):
            blocks.parse_leak(case(name))


# ------------------------------------------------------------------------------
# integrator2
# ------------------------------------------------------------------------------

def test_integrator2_figures_of_a_known_leaky_integrator():
    a0, w2, alpha2 = -1000.0, 2.5e5, 2.0
    hertz = np.logspace(3, 7, 81)
    s = 2j * math.pi * hertz
    gain = a0 * (1 + s * alpha2 / w2) / (1 + s * abs(a0) / w2)
    a2, w2_found, alpha2_found = blocks.integrator2_figures(a0, hertz, gain)
    assert a2 == pytest.approx(1000)
    assert w2_found == pytest.approx(w2, rel=1e-3)
    assert alpha2_found == pytest.approx(alpha2, rel=1e-3)


def test_integrator2_refuses_a_gain_without_an_integrator():
    hertz = np.logspace(3, 7, 81)
    with pytest.raises(BenchError):
        blocks.integrator2_figures(1000.0, hertz, np.full(hertz.size, 1000.0 + 0j))


def test_integrator2_parser_reads_the_sweep():
    dc, hertz, gain = blocks.parse_integrator2(case("blocks_integrator2.log"))
    assert dc == pytest.approx(1051.13)
    assert hertz.size == blocks.INTEGRATOR2_POINTS and gain.size == hertz.size
    with pytest.raises(BenchError):
        blocks.parse_integrator2(case("blocks_integrator2.log").replace("integrator2_im", "integrator2_imag"))


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def ramp(time, at_s, rising, vdd=1.2, edge_s=100e-12):
    """A logic edge crossing vdd/2 at at_s."""
    share = np.clip((time - at_s) / edge_s + 0.5, 0, 1)
    return vdd * (share if rising else 1 - share)


def test_crossing_known_times():
    time = np.linspace(0, 10e-9, 10001)
    wave = ramp(time, 3e-9, True) - ramp(time, 7e-9, True) + 0
    assert blocks.crossing(time, wave, 0.6, 1, 0) == pytest.approx(3e-9, abs=1e-15)
    assert blocks.crossing(time, 1.2 - wave, 0.6, -1, 0) == pytest.approx(3e-9, abs=1e-15)
    with pytest.raises(BenchError, match="no rising"):
        blocks.crossing(time, wave, 0.6, 1, 4e-9)


def chopper_waves(ck_on, ckb_off, ck_off, ckb_on):
    time = np.linspace(0, 2.5e-6, 250001)
    dem = ramp(time, 1e-6, True) * (time < 1.5e-6) + ramp(time, 2e-6, False) * (time >= 1.5e-6)
    ck = ramp(time, 1e-6 + ck_on, True) * (time < 1.5e-6) + ramp(time, 2e-6 + ck_off, False) * (time >= 1.5e-6)
    ckb = ramp(time, 1e-6 + ckb_off, False) * (time < 1.5e-6) + ramp(time, 2e-6 + ckb_on, True) * (time >= 1.5e-6)
    return {"time": time, "p_dem": dem, "ck": ck, "ckb": ckb}


@pytest.mark.parametrize("gaps", [(0.9e-9, 0.7e-9), (0.7e-9, 0.9e-9)])
def test_chopper_delays_and_the_least_gap(gaps):
    ckb_off, ck_off = 0.4e-9, 0.3e-9
    waves = chopper_waves(ckb_off + gaps[0], ckb_off, ck_off, ck_off + gaps[1])
    delays, gap = blocks.chopper_delays(waves, 1.2)
    assert delays["ckb_off"] == pytest.approx(ckb_off, abs=1e-13)
    assert delays["ck_on"] == pytest.approx(ckb_off + gaps[0], abs=1e-13)
    assert delays["ckb_on"] == pytest.approx(ck_off + gaps[1], abs=1e-13)
    assert gap == pytest.approx(0.7e-9, abs=1e-13)


def test_least_gap_refuses_bad_input():
    assert blocks.least_gap([2.0, -1.0]) == -1.0
    with pytest.raises(BenchError):
        blocks.least_gap([1.0])
    with pytest.raises(BenchError):
        blocks.least_gap([1.0, math.nan])


def edge_waves(comparator_s, trigger_s=0.1e-9, drive_s=(0.35e-9, 0.36e-9)):
    time = np.linspace(0, 7e-6, 700001)
    pulse = lambda start, rising_delay, falling_delay: sum(
        ramp(time, start + k * 2e-6 + rising_delay, True) - ramp(time, start + k * 2e-6 + 1e-6 + falling_delay, True)
        for k in range(4))
    waves = {"time": time,
             "p_drvp": pulse(0.5e-6, 0, 0), "bridge_p": pulse(0.5e-6, *drive_s),
             "p_drvn": pulse(1.5e-6, 0, 0), "bridge_n": pulse(1.5e-6, *drive_s),
             "p_trig": pulse(1.25e-6, 0, 0), "trig_b": pulse(1.25e-6, trigger_s, trigger_s)}
    # q falls after the second clock edge and rises after the third; qb follows 50 ps later
    clocks = [3.25e-6 + trigger_s, 5.25e-6 + trigger_s]
    q = 1.2 - ramp(time, clocks[0] + comparator_s[0], True) + ramp(time, clocks[1] + comparator_s[1], True)
    qb = ramp(time, clocks[0] + comparator_s[0] + 50e-12, True) - ramp(time, clocks[1] + comparator_s[1] + 50e-12, True)
    waves.update(q=q, qb=qb)
    return waves


@pytest.mark.parametrize("comparator_s", [(0.4e-9, 0.6e-9), (0.6e-9, 0.4e-9)])
def test_edge_delays_take_the_slower_evaluation(comparator_s):
    drive, trigger, comparator, *_ = blocks.edge_delays(edge_waves(comparator_s), 1.2)
    assert drive["rise"] == pytest.approx(0.35e-9, abs=1e-13)
    assert drive["fall"] == pytest.approx(0.36e-9, abs=1e-13)
    assert trigger == pytest.approx(0.1e-9, abs=1e-13)
    assert comparator == pytest.approx(0.6e-9, abs=1e-13)


def test_edge_delays_refuse_a_comparator_that_does_not_toggle():
    waves = edge_waves((0.4e-9, 0.6e-9))
    waves["q"] = np.full(waves["time"].size, 1.2)
    waves["qb"] = np.zeros(waves["time"].size)
    with pytest.raises(BenchError, match="toggle"):
        blocks.edge_delays(waves, 1.2)


def test_wave_table_refuses_garbled_files():
    with pytest.raises(BenchError):
        converter.read_table(CASES / "garbled_waves.txt", ("a", "b"))


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def sample_blocks():
    chips = np.array(blocks.CHIP_TEMPERATURES)
    flat = {"tau1_s": 7e-4, "a2": 1000.0, "w2": 2.5e5, "alpha2": 2.0, "drive_rise_s": 3.5e-10,
            "drive_fall_s": 3.6e-10, "trigger_delay_s": 1e-10, "comparator_delay_s": 4e-10, "ck_on_s": 1.3e-9,
            "ck_off_s": 3e-10, "ckb_on_s": 1.2e-9, "ckb_off_s": 4e-10, "nonoverlap_s": 9e-10, "drive_ohm": 360.0,
            "ib1_a": 4.6e-6, "vcmi_v": 0.25, "island_capacitance_f": 0.93e-12}
    chip = {name: value * (1 + 0.001 * (chips - 27)) for name, value in flat.items()}
    chip["on_resistance_ohm"] = np.outer(1 + 0.002 * (chips - 27), [2600.0, 2700.0])
    chip["zin"] = np.full((chips.size, 2, 50), 1500 + 1400j) * (1 + 0.003 * (chips - 27))[:, None, None]
    shape = (2, 3, 50)
    y = np.full(shape, 6e-6 - 2e-7j)
    return blocks.Blocks(
        harmonics=blocks.HARMONICS.copy(), frequencies=FREQUENCIES.astype(float),
        temperatures=np.array([-40.0, 27.0, 85.0]), codes=np.array([1, 2]), bridge_y=y, bridge_yout=y / 2,
        chip_temperatures=chips, chip=chip, chip_source="simulated", noise_total=np.full((2, 50), 8e-24),
        noise_bridge=np.full((2, 50), 1e-25), noise_opamp=np.full((2, 50), 7.9e-24),
        flicker_rsil=1e-27,
        bridge_y_held=y[0], notes=["a note"])


def test_blocks_round_trip_through_json(tmp_path):
    original = sample_blocks().check()
    original.to_json(tmp_path / "blocks.json")
    again = blocks.Blocks.from_json(tmp_path / "blocks.json")
    np.testing.assert_array_equal(again.bridge_y, original.bridge_y)
    np.testing.assert_array_equal(again.bridge_y_held, original.bridge_y_held)
    np.testing.assert_array_equal(again.chip["zin"], original.chip["zin"])
    np.testing.assert_array_equal(again.chip["on_resistance_ohm"], original.chip["on_resistance_ohm"])
    assert again.codes.tolist() == [1, 2]
    assert again.room("tau1_s") == pytest.approx(7e-4)


def change_chip(name, value):
    def apply(result):
        result.chip = dict(result.chip)
        result.chip[name] = value
    return apply


@pytest.mark.parametrize("change", [
    change_chip("tau1_s", np.full(5, math.nan)), change_chip("a2", -np.ones(5)), change_chip("w2", np.ones(4)),
    change_chip("nonoverlap_s", np.full(5, -1e-10)), change_chip("zin", np.zeros((5, 2, 49))),
    lambda result: result.chip.pop("ck_on_s"),
    lambda result: setattr(result, "bridge_y", np.zeros((2, 2, 50), complex)),
    lambda result: setattr(result, "noise_bridge", np.full((2, 50), math.nan)),
    lambda result: setattr(result, "codes", np.array([1, 4])),
    lambda result: setattr(result, "chip_temperatures", np.array([-40.0, -15.0, 25.0, 65.0, 85.0])),
    lambda result: setattr(result, "chip_source", ""),
    lambda result: setattr(result, "notes", []),
])
def test_check_refuses_bad_fields(change):
    result = sample_blocks()
    change(result)
    with pytest.raises(BenchError):
        result.check()


def test_from_json_refuses_a_missing_field(tmp_path):
    sample_blocks().to_json(tmp_path / "blocks.json")
    text = (tmp_path / "blocks.json").read_text().replace('"flicker_rsil"', '"flicker"')
    (tmp_path / "broken.json").write_text(text)
    with pytest.raises(BenchError, match="missing or unknown"):
        blocks.Blocks.from_json(tmp_path / "broken.json")


# ------------------------------------------------------------------------------
# Merged chopper on-resistance and island capacitance
# ------------------------------------------------------------------------------

def switch_case(ohm, farad, island=700 + 600j):
    switch_current = 1 - 2j * math.pi * blocks.DRIVE_HZ * farad * island
    return island, ohm * switch_current


def test_switch_figures_known_answer():
    assert blocks.switch_figures(*switch_case(2600.0, 0.93e-12)) == pytest.approx((2600.0, 0.93e-12), rel=1e-9)
    # a capacitance twice as large or a resistance half as large reads as such
    assert blocks.switch_figures(*switch_case(1300.0, 1.86e-12)) == pytest.approx((1300.0, 1.86e-12), rel=1e-9)


@pytest.mark.parametrize("ohm, farad", [(50.0, 1e-12), (2600.0, -1e-12), (2600.0, 20e-12)])
def test_switch_figures_refuse_unbelievable_values(ohm, farad):
    with pytest.raises(BenchError):
        blocks.switch_figures(*switch_case(ohm, farad))


def test_onres_parser():
    text = "onres_ac 1 726.565 685.609 2628.55 -5.57811\nonres_ac 0 726.206 685.285 2628.55 -5.56842\n"
    states = blocks.parse_onres(text)
    assert states[0] == (726.565 + 685.609j, 2628.55 - 5.57811j)
    ohm, farad = blocks.switch_figures(*states[1])
    assert ohm == pytest.approx(2623.3, abs=0.1) and farad == pytest.approx(0.930e-12, rel=1e-3)
    for broken in (text.splitlines()[0], text.replace("685.609", "x"), text + "no figure: input common mode\n"):
        with pytest.raises(BenchError):
            blocks.parse_onres(broken)


# ------------------------------------------------------------------------------
# Interpolation and the change with chip temperature
# ------------------------------------------------------------------------------

CHIPS = np.array(blocks.CHIP_TEMPERATURES)


def test_interpolation_reproduces_a_quartic():
    quartic = lambda t: 3 + 0.02 * t - 1e-4 * t ** 2 + 2e-6 * t ** 3 - 1e-8 * t ** 4
    at = np.array([-40.0, -33.0, 0.0, 27.0, 50.0, 85.0])
    assert blocks.interpolate(CHIPS, quartic(CHIPS), at) == pytest.approx(quartic(at), rel=1e-10)


def test_interpolation_of_complex_arrays_and_single_rows():
    values = (1568 + 7 * (CHIPS + 40))[:, None] * np.array([1.0, 1.0 + 1.0j])
    result = blocks.interpolate(CHIPS, values, [0.0, 85.0])
    assert result.shape == (2, 2)
    assert result[0, 1] == pytest.approx((1568 + 280) * (1 + 1j))
    assert result[1, 0] == pytest.approx(1568 + 875)
    assert blocks.interpolate([27.0], np.array([[5.0, 6.0]]), [-40.0, 85.0]).tolist() == [[5.0, 6.0], [5.0, 6.0]]


@pytest.mark.parametrize("temperatures, values", [
    (CHIPS, np.ones(4)), (np.array([-40.0, -40.0, 27.0, 65.0, 85.0]), np.ones(5)),
    (CHIPS, np.array([1.0, 2.0, math.nan, 4.0, 5.0])),
])
def test_interpolation_refuses_bad_input(temperatures, values):
    with pytest.raises(BenchError):
        blocks.interpolate(temperatures, values, [0.0])


def test_carry_change_relative_and_additive():
    nominal = np.array([1568.0, 1700.0, 1900.0, 2200.0, 2422.0])
    relative = blocks.carry_change(2000.0, nominal, CHIPS, "relative")
    assert relative.tolist() == pytest.approx([2000 * 1568 / 1900, 2000 * 1700 / 1900, 2000, 2000 * 2200 / 1900,
                                               2000 * 2422 / 1900])
    additive = blocks.carry_change(0.26, np.array([0.24, 0.245, 0.25, 0.255, 0.258]), CHIPS, "additive")
    assert additive.tolist() == pytest.approx([0.25, 0.255, 0.26, 0.265, 0.268])
    with pytest.raises(BenchError):
        blocks.carry_change(1.0, nominal, CHIPS, "squared")
    with pytest.raises(BenchError):
        blocks.carry_change(1.0, nominal, CHIPS + 1, "relative")


def test_every_figure_has_a_group_and_a_kind():
    assert all(kind in ("relative", "additive") for _, kind in blocks.FIGURES.values())
    assert set(blocks.GROUPS) >= {"input impedance", "on-resistance", "leak", "edges", "bias and driver"}


# ------------------------------------------------------------------------------
# Committed figures of the nominal die
# ------------------------------------------------------------------------------

def write_chip_file(tmp_path, result, corner="tt"):
    source = tmp_path / f"{corner}.json"
    source.write_text(blocks.json.dumps({"corner": corner, "sample": 0, "rc_scale": None,
                                         "record": blocks.chip_record(result)}))
    target = tmp_path / "chip_temperature.json"
    blocks.collect([source], target)
    return target


def test_the_committed_figures_pass_a_matching_run(tmp_path):
    result = sample_blocks()
    target = write_chip_file(tmp_path, result)
    assert blocks.chip_file_difference("tt", result, target) == 0.0
    temperatures, figures = blocks.read_chip_file("tt", target)
    assert temperatures.tolist() == list(blocks.CHIP_TEMPERATURES)
    np.testing.assert_array_equal(figures["zin"], result.chip["zin"])


@pytest.mark.parametrize("factor", [1.002, 0.998])
def test_a_moved_figure_shows_in_the_difference_either_way(tmp_path, factor):
    result = sample_blocks()
    target = write_chip_file(tmp_path, result)
    changed = sample_blocks()
    changed.chip["tau1_s"] = changed.chip["tau1_s"] * np.array([1, 1, 1, 1, factor])
    largest = np.max(np.abs(result.chip["tau1_s"]))
    expected = abs(factor - 1) * abs(result.chip["tau1_s"][-1]) / largest
    assert blocks.chip_file_difference("tt", changed, target) == pytest.approx(expected, rel=1e-9)
    changed.chip["tau1_s"] = changed.chip["tau1_s"][:3]
    with pytest.raises(BenchError, match="make chip-temperature"):
        blocks.chip_file_difference("tt", changed, target)


def test_a_missing_corner_or_file_fails(tmp_path):
    target = write_chip_file(tmp_path, sample_blocks())
    with pytest.raises(BenchError, match="ss_cold.*make chip-temperature"):
        blocks.read_chip_file("ss_cold", target)
    with pytest.raises(BenchError, match="make chip-temperature"):
        blocks.read_chip_file("tt", tmp_path / "none.json")
    target.write_text(target.read_text().replace('"tau1_s"', '"tau1"'))
    with pytest.raises(BenchError, match="do not match"):
        blocks.read_chip_file("tt", target)


def test_collect_refuses_a_sample_run(tmp_path):
    source = tmp_path / "sample.json"
    source.write_text(blocks.json.dumps({"corner": "tt", "sample": 3, "rc_scale": None,
                                         "record": blocks.chip_record(sample_blocks())}))
    with pytest.raises(BenchError, match="not a nominal run"):
        blocks.collect([source], tmp_path / "out.json")


def test_a_sample_takes_the_nominal_change():
    nominal = sample_blocks()
    room = {name: np.asarray(value)[2:3] * 1.1 for name, value in nominal.chip.items()}
    expanded = blocks.expand(room, CHIPS, nominal.chip)
    assert expanded["tau1_s"] == pytest.approx(nominal.chip["tau1_s"] * 1.1)
    assert expanded["vcmi_v"] == pytest.approx(nominal.chip["vcmi_v"] + 0.1 * nominal.room("vcmi_v"))


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_the_committed_file_holds_every_model_corner(corner):
    temperatures, figures = blocks.read_chip_file(corner)
    assert temperatures.tolist() == list(blocks.CHIP_TEMPERATURES)
    assert figures["zin"].shape == (5, 2, 50)
    # input impedance rises with chip temperature at every corner
    assert np.all(np.diff(figures["zin"][:, 0, 0].real) > 0)
