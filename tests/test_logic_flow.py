import importlib.util
import os
from pathlib import Path

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
spec = importlib.util.spec_from_file_location("logic_flow", os.path.join(ROOT, "flow", "logic_flow.py"))
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)

ANNOTATED = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"


def case(name):
    return Path(CASES) / name


def test_route_violations_counts_report_and_last_iteration():
    assert logic_flow.route_violations(case("route_drc_two.rpt"), case("route_two.log")) == 2


def test_route_violations_takes_the_larger_count(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 3.\n")
    assert logic_flow.route_violations(case("route_drc_two.rpt"), log) == 3
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    assert logic_flow.route_violations(empty, case("route_two.log")) == 2


def test_route_violations_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SystemExit):
        logic_flow.route_violations(tmp_path / "none.rpt", case("route_two.log"))
    garbled = tmp_path / "route.log"
    garbled.write_text("detailed_route finished\n")
    with pytest.raises(SystemExit):
        logic_flow.route_violations(case("route_drc_two.rpt"), garbled)


def test_timing_figures_reads_both_signs():
    text = ANNOTATED + "setup_slack_slow_ns = -0.125\nhold_slack_slow_ns = 0.063\n"
    assert logic_flow.timing_figures(text, "slow") == {
        "setup_slack_slow_ns": -0.125, "hold_slack_slow_ns": 0.063}


def test_timing_figures_other_corner_missing_fails():
    text = ANNOTATED + "setup_slack_slow_ns = 1.0\nhold_slack_slow_ns = 0.5\n"
    with pytest.raises(SystemExit):
        logic_flow.timing_figures(text, "fast")


@pytest.mark.parametrize("bad", [
    "Found 2 unannotated drivers.\nFound 0 partially unannotated drivers.\n",
    ANNOTATED + "Warning: There is 1 unconstrained endpoint.\n  gclk\n",
    ANNOTATED.replace("Found 0 partially unannotated drivers.\n", ""),
])
def test_timing_figures_incomplete_timing_fails(bad):
    with pytest.raises(SystemExit):
        logic_flow.timing_figures(bad + "setup_slack_fast_ns = 1.0\nhold_slack_fast_ns = 0.5\n", "fast")


def test_timing_figures_unconstrained_slack_fails():
    text = ANNOTATED + "setup_slack_fast_ns = 1e+30\nhold_slack_fast_ns = 0.5\n"
    with pytest.raises(SystemExit):
        logic_flow.timing_figures(text, "fast")
