import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "flow"))
import logic_flow  # noqa: E402
from logic_flow import FlowError  # noqa: E402

SDC = "current_design margin_sequencer\ncreate_clock -name clock -period 2.5000 [get_ports {clock}]\n"


def sta(setup_slow=2.8e-10, hold_slow=1.2e-10, setup_fast=1.28e-9, hold_fast=6.5e-11):
    return (f"[INFO ODB-0227] LEF file read\nslack slow setup {setup_slow!r}\nslack slow hold {hold_slow!r}\n"
            f"slack fast setup {setup_fast!r}\nslack fast hold {hold_fast!r}\n")


def route(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 158,
                       "detailedroute__route__drc_errors": count})


def test_known_figures():
    values = logic_flow.figures(route(0), SDC, sta())
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(0.28)
    assert values["hold_slack_ns"] == pytest.approx(0.065)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.12)
    assert values["period_ns"] == pytest.approx(2.5)


def test_worst_corner_in_either_order():
    assert logic_flow.figures(route(0), SDC, sta(setup_slow=3e-10, setup_fast=-1e-10))["setup_slack_ns"] \
        == pytest.approx(-0.1)
    assert logic_flow.figures(route(0), SDC, sta(setup_slow=-1e-10, setup_fast=3e-10))["setup_slack_ns"] \
        == pytest.approx(-0.1)
    assert logic_flow.figures(route(0), SDC, sta(hold_slow=2e-11, hold_fast=5e-11))["hold_slack_ns"] \
        == pytest.approx(0.02)
    assert logic_flow.figures(route(0), SDC, sta(hold_slow=5e-11, hold_fast=2e-11))["hold_slack_ns"] \
        == pytest.approx(0.02)


def test_violations_counted():
    assert logic_flow.route_violations(route(7)) == 7


@pytest.mark.parametrize("text", ["", "not json", json.dumps({"detailedroute__route__drc_errors__iter:0": 3}),
                                  json.dumps({"detailedroute__route__drc_errors": "none"}),
                                  json.dumps({"detailedroute__route__drc_errors": True}), json.dumps([0])])
def test_route_metrics_missing_or_garbled(text):
    with pytest.raises(FlowError):
        logic_flow.route_violations(text)


@pytest.mark.parametrize("text", ["", "create_clock -name clock -period fast [get_ports clock]\n",
                                  SDC + "create_clock -name other -period 5.0 [get_ports other]\n"])
def test_period_missing_or_garbled(text):
    with pytest.raises(FlowError):
        logic_flow.clock_period(text)


@pytest.mark.parametrize("text", [
    sta().replace("slack fast hold 6.5e-11\n", ""),
    sta() + "slack fast hold 6.5e-11\n",
    sta().replace("6.5e-11", "NaN-ish"),
    sta().replace("slack slow setup", "slack typical setup"),
    sta(setup_fast=1e30),
    sta().replace("6.5e-11", "nan"),
    "",
])
def test_slacks_missing_or_garbled(text):
    with pytest.raises(FlowError):
        logic_flow.slacks(text)
