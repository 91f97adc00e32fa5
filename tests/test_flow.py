import re
from pathlib import Path

import pytest

from discrim import flow
from discrim.decode import MeasureError

CASES = Path(__file__).parent / "cases" / "flow"
ROOT = Path(__file__).resolve().parent.parent


def test_corner_log_gives_slack_and_antennas():
    setup, hold, antenna = flow.parse_timing((CASES / "slow.log").read_text())
    assert setup == pytest.approx(7.068)
    assert hold == pytest.approx(0.4035)
    assert antenna == 2


def test_infinite_slack_is_refused():
    with pytest.raises(MeasureError, match="no constrained path"):
        flow.parse_timing((CASES / "unconstrained.log").read_text())


def test_session_cut_short_is_refused():
    text = (CASES / "slow.log").read_text().replace("timing done\n", "")
    with pytest.raises(MeasureError, match="did not reach its end"):
        flow.parse_timing(text)


def test_missing_hold_line_is_refused():
    text = "\n".join(line for line in (CASES / "slow.log").read_text().splitlines()
                     if not line.startswith("hold_slack")) + "\n"
    with pytest.raises(MeasureError, match="hold slack"):
        flow.parse_timing(text)


def test_router_count_is_the_last_iteration():
    text = "[INFO DRT-0199]   Number of violations = 14.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.parse_route(text) == 0
    with pytest.raises(MeasureError):
        flow.parse_route("[INFO DRT-0198] Complete detail routing.\n")


def test_unfinished_drc_report_is_refused():
    with pytest.raises(MeasureError, match="incomplete"):
        flow.parse_drc("<?xml version=\"1.0\"?>\n<report-database>\n <items>\n")
    assert flow.parse_drc("<report-database><items><item></item></items></report-database>") == 1


def unbudgeted_inputs(rtl, sdc):
    """Controller inputs besides the clock and reset that the SDC's data_inputs leave out."""
    inputs = set(re.findall(r"^\s*input\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", rtl, re.M)) - {"ef", "rst_n"}
    match = re.search(r"^set data_inputs \[get_ports \{([^}]*)\}\]", sdc, re.M)
    assert match, "no data_inputs line in the SDC"
    return inputs - {pattern.split("[")[0] for pattern in match.group(1).split()}


def test_every_controller_input_has_a_budget():
    rtl = (ROOT / "rtl" / "controller.sv").read_text()
    sdc = (ROOT / "flow" / "controller.sdc").read_text()
    assert unbudgeted_inputs(rtl, sdc) == set()
    assert unbudgeted_inputs(rtl, sdc.replace(" fl[*]", "")) == {"fl"}
