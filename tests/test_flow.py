# ==============================================================================
# test_flow.py  --  reading the reports of the OpenROAD flow
# ==============================================================================
import json
import shutil
from pathlib import Path

import pytest

from papwin import flow
from papwin.flow import FlowError

CASES = Path(__file__).parent / "cases"


def corners_of(name):
    return flow.corner_figures((CASES / name).read_text(), name)


def lay_out_run(folder, corners="flow_corners.rpt", route_drc="", drc="flow_drc_clean.lyrdb"):
    """A finished run's reports in the flow's own layout, from the test cases."""
    reports = folder / "reports" / flow.DESIGN
    logs = folder / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / corners, reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    # A clean run leaves the router's list and the antenna log empty.
    (reports / "5_route_drc.rpt").write_text(route_drc)
    (reports / "drt_antennas.log").write_text("")
    shutil.copy(CASES / drc, reports / "6_drc.lyrdb")
    return reports, logs


def set_metric(path, key, value):
    table = json.loads(path.read_text())
    table[key] = value
    path.write_text(json.dumps(table))


# ------------------------------------------------------------------------------
# Corner report
# ------------------------------------------------------------------------------

def test_known_report_gives_known_slack():
    corners = corners_of("flow_corners.rpt")
    assert corners["slow"]["setup"] == pytest.approx(97.4411)
    assert corners["fast"]["hold"] == pytest.approx(0.1267)
    assert corners["typ"]["power_w"] == pytest.approx(4.9149e-05)
    assert flow.worst_slacks(corners) == pytest.approx((97.4411, 0.1267))


def test_leakage_of_each_corner():
    # Leakage is the fourth column of the Total line, and differs by corner.
    corners = corners_of("flow_corners.rpt")
    assert corners["typ"]["leakage_w"] == pytest.approx(1.6259e-07)
    assert corners["slow"]["leakage_w"] == pytest.approx(4.4290e-07)
    assert corners["fast"]["power_w"] == pytest.approx(6.0207e-05)


@pytest.mark.parametrize("name", ["flow_corners_leakage_garbled.rpt", "flow_corners_no_power.rpt"])
def test_garbled_or_missing_power_fails(name):
    with pytest.raises(FlowError):
        corners_of(name)


def test_leakage_above_total_fails():
    text = ("== typ power\nGroup Internal Switching Leakage Total\n"
            "Total 1.0e-06 1.0e-06 5.0e-06 2.0e-06 100.0%\n")
    with pytest.raises(FlowError, match="leakage"):
        flow.corner_figures(text)


def test_worst_slack_whichever_corner_holds_it():
    # The same report with slow and fast swapped: the worst figures stay.
    corners = corners_of("flow_corners_swapped.rpt")
    assert corners["fast"]["setup"] == pytest.approx(97.4411)
    assert corners["slow"]["hold"] == pytest.approx(0.1267)
    assert flow.worst_slacks(corners) == pytest.approx((97.4411, 0.1267))


@pytest.mark.parametrize("slow, fast", [((1.5, -0.2), (2.5, 0.3)), ((2.5, 0.3), (1.5, -0.2))])
def test_unequal_slacks_in_both_orders(slow, fast):
    corners = {"slow": {"setup": slow[0], "hold": slow[1]}, "fast": {"setup": fast[0], "hold": fast[1]}}
    assert flow.worst_slacks(corners) == (1.5, -0.2)


def test_typical_corner_is_not_timed():
    corners = {"slow": {"setup": 5.0, "hold": 1.0}, "fast": {"setup": 6.0, "hold": 2.0},
               "typ": {"setup": -1.0, "hold": -1.0}}
    assert flow.worst_slacks(corners) == (5.0, 1.0)


def test_missing_corner_fails():
    corners = corners_of("flow_corners.rpt")
    del corners["fast"]
    with pytest.raises(FlowError, match="no fast"):
        flow.worst_slacks(corners)


@pytest.mark.parametrize("name", ["flow_corners_cut.rpt", "flow_corners_no_paths.rpt"])
def test_garbled_report_fails(name):
    with pytest.raises(FlowError):
        corners_of(name)


@pytest.mark.parametrize("text", [
    "",
    "clk 1.0\n",
    "== slow setup\nGroup Slack\n---\nclk nan\n",
    "== slow setup\nGroup Slack\n---\nclk 1.0 (MET)\n",
    "== slow setup\nGroup Slack\n---\nclk 1.0\n== slow setup\nGroup Slack\n---\nclk 2.0\n",
])
def test_unread_lines_fail(text):
    with pytest.raises(FlowError):
        flow.worst_slacks(flow.corner_figures(text))


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def test_clean_run_reads_all_figures(tmp_path):
    lay_out_run(tmp_path)
    figures = flow.read_figures(tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(97.4411)
    assert figures["hold_slack_ns"] == pytest.approx(0.1267)
    assert figures["violations"] == 0
    assert figures["power_w"] == pytest.approx(4.9149e-05)
    assert figures["leakage_w"] == pytest.approx(1.6259e-07)


def test_bench_prints_power_at_typ(tmp_path, monkeypatch, capsys):
    lay_out_run(tmp_path / "flow")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda work: (1.0, 1.0))
    assert flow.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["power_uw"]) == pytest.approx(49.149, abs=1e-3)
    assert float(printed["leakage_uw"]) == pytest.approx(0.16259, abs=1e-4)
    assert float(printed["setup_slack_ns"]) == pytest.approx(97.4411)
    assert "power_uw = 49.15" in (tmp_path / "flow_power.txt").read_text()


def test_bench_prints_nothing_without_power(tmp_path, monkeypatch, capsys):
    lay_out_run(tmp_path / "flow", corners="flow_corners_no_power.rpt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda work: (1.0, 1.0))
    assert flow.main() == 1
    assert capsys.readouterr().out == ""
    assert not (tmp_path / "flow_power.txt").exists()


def test_violations_add_up(tmp_path):
    # A report of the rule deck with its global density rules on holds 15 markers.
    _reports, logs = lay_out_run(tmp_path, drc="flow_drc_density.lyrdb")
    set_metric(logs / "6_report.json", "finish__timing__drv__max_fanout", 1)
    set_metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets", 2)
    assert flow.read_figures(tmp_path)["violations"] == 18


@pytest.mark.parametrize("text", ["", "<report-database><items/></report-database>", "<report-database>"])
def test_rule_deck_report_that_is_not_one_fails(tmp_path, text):
    (tmp_path / "6_drc.lyrdb").write_text(text)
    with pytest.raises(FlowError):
        flow.klayout_drc_items(tmp_path / "6_drc.lyrdb")


def test_missing_run_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read_figures(tmp_path)


@pytest.mark.parametrize("missing", ["reports/6_corners.rpt", "reports/6_drc.lyrdb",
                                     "reports/5_route_drc.rpt", "logs/6_report.json"])
def test_each_missing_report_fails(tmp_path, missing):
    lay_out_run(tmp_path)
    folder, name = missing.split("/")
    (tmp_path / folder / flow.DESIGN / name).unlink()
    with pytest.raises(FlowError):
        flow.read_figures(tmp_path)


def test_router_list_must_agree_with_its_metric(tmp_path):
    lay_out_run(tmp_path, route_drc=(CASES / "flow_route_drc.rpt").read_text())
    with pytest.raises(FlowError, match="lists 2 violations"):
        flow.read_figures(tmp_path)


@pytest.mark.parametrize("value", [-1, None, "0", 1.5])
def test_count_that_is_not_a_count_fails(tmp_path, value):
    _reports, logs = lay_out_run(tmp_path)
    set_metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets", value)
    with pytest.raises(FlowError):
        flow.read_figures(tmp_path)


def test_bench_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err
