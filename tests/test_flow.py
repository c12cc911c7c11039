import shutil
from pathlib import Path

import pytest

from narrow_null.flow import FlowError, figures

CASES = Path(__file__).resolve().parent / "cases"
REPORTS = ["6_corner_slack.rpt", "6_report.json", "5_2_route.log", "6_drc_count.rpt"]


@pytest.fixture
def reports(tmp_path):
    folder = tmp_path / "reports"
    shutil.copytree(CASES / "flow_reports", folder)
    return folder


def test_known_answer(reports):
    # worst of both corners, and the last route and antenna counts
    expected = {"setup_slack_ns": 4.6442, "hold_slack_ns": 0.1083, "violations": 1 + 2 + 3}
    assert figures(reports, reports) == expected


@pytest.mark.parametrize("name", REPORTS)
def test_missing_report(reports, name):
    (reports / name).unlink()
    with pytest.raises(FlowError, match=f"missing report .*{name}"):
        figures(reports, reports)


@pytest.mark.parametrize("name", REPORTS)
def test_garbled_line(reports, name):
    shutil.copy(CASES / "flow_garbled" / name, reports / name)
    with pytest.raises(FlowError, match=name):
        figures(reports, reports)


def test_missing_corner(reports):
    shutil.copy(CASES / "flow_one_corner.rpt", reports / "6_corner_slack.rpt")
    with pytest.raises(FlowError, match="fast corner"):
        figures(reports, reports)
