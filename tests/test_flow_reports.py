"""Controller flow figures on reports of known answer."""

import pathlib

import pytest

from measure import flow_reports

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"

KNOWN = {
    "route_violations": 0,
    "setup_slack_slow_ns": -0.0512,
    "hold_slack_slow_ns": 0.4260,
    "setup_slack_fast_ns": 0.2362,
    "hold_slack_fast_ns": 0.1418,
    "clk_to_q_ns": 1.3614,
    "clk_to_q_fast_ns": 0.7130,
    "power_uw": 394.0,
    "power_fast_uw": 604.0,
}


def read(*names):
    return [(CASES / name).read_text() for name in names]


def measure(corners="corners.rpt", finish="finish.rpt", metrics="route_clean.json", drc="route_clean_drc.rpt"):
    print(f"measuring {corners}, {finish}, {metrics}, {drc}")
    return flow_reports.figures(*read(corners, finish, metrics, drc))


def test_known_answer():
    figures = measure()
    for name, value in KNOWN.items():
        print(f"  {name}: {figures[name]} against {value}")
        assert figures[name] == pytest.approx(value, abs=1e-6), name


def test_worst_group_in_either_order():
    found = flow_reports.sections(read("corners.rpt")[0])
    print("worst group last at slow setup, first at fast hold")
    assert flow_reports.worst_slack(found["setup slow"]) == pytest.approx(-0.0512)
    assert flow_reports.worst_slack(found["hold fast"]) == pytest.approx(0.1418)


def test_longest_output_in_either_order():
    found = flow_reports.sections(read("corners.rpt")[0])
    print("longest output first at slow, last at fast")
    assert flow_reports.clock_to_output(found["clock to output slow"]) == pytest.approx(1.3614)
    assert flow_reports.clock_to_output(found["clock to output fast"]) == pytest.approx(0.7130)


def test_route_violations_and_antennas_add():
    figures = measure(metrics="route_dirty.json", drc="route_dirty_drc.rpt")
    print(f"  route_violations: {figures['route_violations']} against 3")
    assert figures["route_violations"] == 3


@pytest.mark.parametrize("case", [
    {"corners": "corners_no_fast_hold.rpt"},
    {"corners": "corners_garbled_row.rpt"},
    {"corners": "corners_no_arrival.rpt"},
    {"corners": "corners_empty_table.rpt"},
    {"finish": "finish_no_total.rpt"},
    {"metrics": "route_dirty.json"},
    {"drc": "route_dirty_drc.rpt"},
])
def test_broken_report_fails(case):
    with pytest.raises(flow_reports.ReportError) as error:
        measure(**case)
    print(f"  refused: {error.value}")


def test_garbled_metrics_fail():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations('{"detailedroute__route__drc_errors": 0', "")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations('{"detailedroute__route__drc_errors": 0}', "")


READ_KNOWN = {
    "read_power_typ_uw": 189.89,
    "read_power_slow_uw": 149.06,
    "read_power_fast_uw": 233.84,
    "read_current_typ_ua": 158.2417,
}


def test_read_phase_known_answer():
    print("measuring read_power.rpt, its corners out of order")
    figures = flow_reports.read_figures(read("read_power.rpt")[0])
    for name, value in READ_KNOWN.items():
        print(f"  {name}: {figures[name]} against {value}")
        assert figures[name] == pytest.approx(value, abs=1e-3), name


@pytest.mark.parametrize("name", [
    "read_power_no_fast.rpt",
    "read_power_garbled_total.rpt",
    "read_power_unannotated.rpt",
])
def test_broken_read_report_fails(name):
    print(f"measuring {name}")
    with pytest.raises(flow_reports.ReportError) as error:
        flow_reports.read_figures(read(name)[0])
    print(f"  refused: {error.value}")


def test_read_report_without_activity_fails():
    text = read("read_power.rpt")[0]
    print("dropping the activity counts, then annotating no pin")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.read_figures(text.replace("vcd          1189\nunannotated     0\n", ""))
    with pytest.raises(flow_reports.ReportError):
        flow_reports.read_figures(text.replace("vcd          1189", "vcd             0"))
