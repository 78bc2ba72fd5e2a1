# ==============================================================================
# test_spice.py  --  kit path and ngspice run diagnostics
# ==============================================================================
import subprocess

import pytest

from papwin import spice


# ------------------------------------------------------------------------------
# Kit path
# ------------------------------------------------------------------------------

def test_kit_path_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.kit_path("libs.tech/ngspice/models")


def test_kit_path_refuses_a_root_without_the_kit(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="does not hold"):
        spice.kit_path("libs.tech/ngspice/models")


# ------------------------------------------------------------------------------
# Run diagnostics
# ------------------------------------------------------------------------------

def test_run_fails_when_the_logic_gets_ahead(tmp_path):
    deck = tmp_path / "ahead.sp"
    deck.write_text("co-simulation out of step\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
                    "echo \"Instance: alogic   Message: XSPICE time is behind vtime:\"\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="behind vtime"):
        spice.run(deck, 1)


def test_run_passes_a_clean_log(tmp_path):
    deck = tmp_path / "clean.sp"
    deck.write_text("clean run\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"figure = 1\"\n.endc\n.end\n")
    assert "figure = 1" in spice.run(deck, 1)


def test_record_cpu_counts_finished_children(tmp_path):
    before = spice.record_cpu(tmp_path)
    subprocess.run(["python3", "-c", "sum(range(3_000_000))"], check=True)
    after = spice.record_cpu(tmp_path)
    assert after > before
    assert float((tmp_path / "cpu_seconds.txt").read_text()) == pytest.approx(after, abs=0.06)


# ------------------------------------------------------------------------------
# Deck templates and corner headers
# ------------------------------------------------------------------------------

HEADER = """* ss_cold sample 3
.lib {models}/cornerMOSlv.lib mos_ss_mismatch
.lib {models}/cornerRES.lib res_wcs_mismatch
.lib {models}/cornerCAP.lib cap_wcs_mismatch
.option seed=3
.temp -40
.param vdd=1.08
.param tchip=-40
"""


def header_file(tmp_path, text=HEADER):
    models = spice.kit_path("libs.tech/ngspice/models")
    path = tmp_path / "header.spice"
    path.write_text(text.format(models=models))
    return path


def test_fill_deck_replaces_every_placeholder(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.param vdd=@vdd@ tbridge=@tbridge@\nforeach t @temperatures@\n.end\n")
    deck = spice.fill_deck(template, {"vdd": 1.08, "tbridge": -40, "temperatures": "-40 27 85"}, tmp_path / "run/deck.sp")
    assert deck.read_text() == "title\n.param vdd=1.08 tbridge=-40\nforeach t -40 27 85\n.end\n"


@pytest.mark.parametrize("values", [{"vdd": 1.2}, {"vdd": 1.2, "tbridge": 27, "spare": 1}])
def test_fill_deck_refuses_a_missing_or_unused_value(tmp_path, values):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.param vdd=@vdd@ tbridge=@tbridge@\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.fill_deck(template, values, tmp_path / "out.sp")


def test_chip_header_moves_temperature_and_scales_rc(tmp_path):
    text = spice.chip_header(header_file(tmp_path), 27, 1.21)
    assert ".temp 27\n" in text and ".param tchip=27\n" in text
    assert ".temp -40" not in text and "tchip=-40" not in text
    assert ".param rsh_rsil=8.778\n" in text
    assert ".param cap_carea=1.815e-15\n" in text
    assert ".param cap_cpara=1.21\n" in text
    assert text.index("cornerCAP.lib") < text.index(".param rsh_rsil")


def test_chip_header_without_scale_adds_no_parameter(tmp_path):
    text = spice.chip_header(header_file(tmp_path), 85)
    assert ".temp 85\n" in text and "rsh_rsil" not in text


@pytest.mark.parametrize("text", [HEADER.replace(".temp -40\n", ""), HEADER + ".param tchip=27\n",
                                  HEADER.replace("res_wcs_mismatch", "res_nokit")])
def test_chip_header_refuses_a_header_it_cannot_read(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        spice.chip_header(header_file(tmp_path, text), 27, 1.1)
