# ============================================================================
# test_flow_report.py  figures read from a stock flow run
# ============================================================================
import json
import os

import pytest

from measure_cli import run_measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
STAGE = ("sky130hd", "tally", "base")

FIGURES = {"route_violations", "slack_slow_ns", "slack_fast_ns", "logic_power_uw",
           "cell_count", "core_area_um2", "isolation_cells"}

ROUTE = {"detailedroute__route__drc_errors": 3,
         "detailedroute__antenna__violating__nets": 1,
         "detailedroute__antenna_diodes_count": 0}
GLOBAL_ROUTE = {"globalroute__design__violations": 2,
                "globalroute__antenna__violating__nets": 0}
FINISH = {"finish__design__instance__count__stdcell": 809,
          "finish__design__instance__count__class:tap_cell": 184,
          "finish__design__instance__count__class:fill_cell": 1301,
          "finish__design__core__area": 14533.9}

CASE_SLACKS = "worst slack max 87.5926\nworst slack min 0.1961\n"

LATCH = "isolation.setting_latch\\[3\\].latch"
CASE_ENABLE = (f"isolation enable {LATCH} isolation.iso_inverter "
               "sky130_fd_sc_hd__inv_1 PLACED\n")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def timing(setup, hold, hold_first=False):
    """The case timing report with its worst slacks replaced."""
    lines = [f"worst slack max {setup}", f"worst slack min {hold}"]
    if hold_first:
        lines.reverse()
    text = case("flow_timing.rpt")
    assert CASE_SLACKS in text
    return text.replace(CASE_SLACKS, "\n".join(lines) + "\n")


def files():
    return {
        "drc":    (("reports", *STAGE, "5_route_drc.rpt"), case("flow_route_drc.rpt")),
        "route":  (("logs", *STAGE, "5_2_route.json"), json.dumps(ROUTE)),
        "global": (("logs", *STAGE, "5_1_grt.json"), json.dumps(GLOBAL_ROUTE)),
        "finish": (("logs", *STAGE, "6_report.json"), json.dumps(FINISH)),
        "slow":   (("timing_slow.rpt",), case("flow_timing.rpt")),
        "fast":   (("timing_fast.rpt",), timing(96.704, 0.1426)),
        "power":  (("power.rpt",), case("flow_power.rpt")),
        "isolation": (("isolation.rpt",), case("flow_isolation.rpt")),
    }


def run(tmp_path, **replaced):
    """Lay out a run folder; a replaced text of None leaves that file out."""
    for key, (parts, text) in files().items():
        text = replaced.get(key, text)
        if text is None:
            continue
        path = tmp_path.joinpath(*parts)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return run_measure("flow.report", tmp_path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_run(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    assert set(figures) == FIGURES
    assert figures["route_violations"] == 6
    assert figures["slack_slow_ns"] == pytest.approx(0.1961)
    assert figures["slack_fast_ns"] == pytest.approx(0.1426)
    assert figures["logic_power_uw"] == pytest.approx(0.075625, rel=1e-6)
    assert figures["cell_count"] == 625
    assert figures["core_area_um2"] == pytest.approx(14533.9)
    assert figures["isolation_cells"] == 13


def test_clean_route(tmp_path):
    route = json.dumps({**ROUTE, "detailedroute__route__drc_errors": 0,
                        "detailedroute__antenna__violating__nets": 0})
    global_route = json.dumps({**GLOBAL_ROUTE, "globalroute__design__violations": 0})
    code, figures = run(tmp_path, drc="", route=route, **{"global": global_route})
    assert code == 0
    assert figures["route_violations"] == 0


# ----------------------------------------------------------------------------
# Worst of setup and hold, at each corner on its own
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("hold_first", [False, True])
@pytest.mark.parametrize("setup, hold, worst", [(-0.35, 0.12, -0.35), (0.12, -0.35, -0.35),
                                                (2.5, 0.31, 0.31), (0.31, 2.5, 0.31)])
def test_worst_slack(tmp_path, setup, hold, worst, hold_first):
    code, figures = run(tmp_path, slow=timing(setup, hold, hold_first),
                        fast=timing(40.0, 1.75, hold_first))
    assert code == 0
    assert figures["slack_slow_ns"] == pytest.approx(worst)
    assert figures["slack_fast_ns"] == pytest.approx(1.75)


def test_corners_stay_apart(tmp_path):
    code, figures = run(tmp_path, slow=timing(3.0, 0.8), fast=timing(5.0, 0.05))
    assert code == 0
    assert figures["slack_slow_ns"] == pytest.approx(0.8)
    assert figures["slack_fast_ns"] == pytest.approx(0.05)


# ----------------------------------------------------------------------------
# Isolation cells and the inverter of their enables
# ----------------------------------------------------------------------------
def isolation(enable):
    """The case isolation report with the enable of one latch replaced."""
    text = case("flow_isolation.rpt")
    assert CASE_ENABLE in text
    return text.replace(CASE_ENABLE, enable)


@pytest.mark.parametrize("name, text, count", [
    ("clone",    isolation(f"isolation enable {LATCH} clone_3 sky130_fd_sc_hd__inv_1 PLACED\n"), 12),
    ("buffer",   isolation(f"isolation enable {LATCH} isolation.iso_inverter "
                           "sky130_fd_sc_hd__clkbuf_4 PLACED\n"), 12),
    ("loose",    isolation(f"isolation enable {LATCH} none none none\n"), 12),
    ("unplaced", case("flow_isolation.rpt").replace("lpflow_inputiso1p_1 PLACED",
                                                    "lpflow_inputiso1p_1 UNPLACED"), 12),
    ("none",     "isolation end\n", 0),
])
def test_isolation_count(tmp_path, name, text, count):
    code, figures = run(tmp_path, isolation=text)
    assert code == 0
    assert figures["isolation_cells"] == count


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("missing", list(files()))
def test_missing_report_fails(tmp_path, missing):
    code, figures = run(tmp_path, **{missing: None})
    assert code != 0
    assert figures == {}


GARBLED = {
    "drc_unknown_text":    ("drc", "detailed routing stopped before its first pass\n"),
    "drc_against_metric":  ("drc", "violation type: Short\n\tsrcs: net:a net:b\n"),
    "route_not_json":      ("route", '{"detailedroute__route__drc_errors": 3'),
    "route_no_antenna":    ("route", json.dumps({"detailedroute__route__drc_errors": 3})),
    "global_text_value":   ("global", json.dumps({"globalroute__design__violations": "0"})),
    "finish_no_taps":      ("finish", json.dumps({"finish__design__instance__count__stdcell": 809,
                                                  "finish__design__core__area": 14533.9})),
    "slow_empty":          ("slow", ""),
    "slow_infinite":       ("slow", timing("INF", 0.2)),
    "slow_bad_number":     ("slow", timing("87.59x6", 0.2)),
    "slow_no_hold":        ("slow", case("flow_timing.rpt").replace("worst slack min 0.1961\n", "")),
    "fast_two_setups":     ("fast", timing(96.7, 0.14) + "worst slack max 12.0\n"),
    "fast_unclocked":      ("fast", "Warning: There are 4 unclocked register/latch pins.\n"
                                    + timing(96.7, 0.14)),
    "power_no_total":      ("power", case("flow_power.rpt").replace("Total ", "Sum   ")),
    "power_bad_sum":       ("power", case("flow_power.rpt").replace("7.5625e-08 100.0%",
                                                                    "7.5625e-07 100.0%")),
    "power_no_unit":       ("power", case("flow_power.rpt").replace("Power (Watts)", "Power")),
    "isolation_no_end":    ("isolation", case("flow_isolation.rpt").replace("isolation end\n", "")),
    "isolation_after_end": ("isolation", case("flow_isolation.rpt") + CASE_ENABLE),
    "isolation_twice":     ("isolation", isolation(CASE_ENABLE * 2)),
    "isolation_no_cell":   ("isolation", CASE_ENABLE + "isolation end\n"),
    "isolation_short":     ("isolation", isolation(f"isolation enable {LATCH} PLACED\n")),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_report_fails(tmp_path, name):
    key, text = GARBLED[name]
    code, figures = run(tmp_path, **{key: text})
    assert code != 0
    assert figures == {}
