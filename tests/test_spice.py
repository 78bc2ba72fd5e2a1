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
