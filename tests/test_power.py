import json

import pytest

from loris import power

POWER_REPORT = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.465421e-06 3.554467e-07 1.096597e-10 2.820978e-06   9.4%
Combinational        1.148783e-05 1.332683e-05 3.618718e-10 2.481503e-05  82.6%
Clock                1.529753e-06 8.713470e-07 1.115424e-10 2.401211e-06   8.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.548301e-05 1.455363e-05 5.830736e-10 3.003722e-05 100.0%
                            51.5%        48.5%         0.0%
"""

CORNERS_REPORT = """\
setup_slack_slow_ns = 8.5453
hold_slack_slow_ns = 1.1461
setup_slack_fast_ns = 10.1379
hold_slack_fast_ns = 0.3672
"""

RUN_LOG = """\
Circuit: loris-delta power from the supply and the references

supply_current      =  -3.51100e-04 from=  3.90625e-06 to=  1.17188e-05
supply_mw = 0.632
reference_mw = 0.0595
analog_mw = 0.6915
"""


@pytest.fixture
def flow(tmp_path):
    reports = tmp_path / "flow" / "reports" / power.STAGES
    logs = tmp_path / "flow" / "logs" / power.STAGES
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_power_typical.rpt").write_text(POWER_REPORT)
    (reports / "6_power_typical_640khz.rpt").write_text(POWER_REPORT.replace("3.003722e-05", "7.509305e-06"))
    (reports / "6_corners.rpt").write_text(CORNERS_REPORT)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    return tmp_path / "flow"


@pytest.fixture
def run_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(RUN_LOG)
    return path


def run(capsys, *arguments):
    status = power.main(["power", *map(str, arguments)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_total_adds_the_logic_to_the_analog_power(capsys, flow, run_log):
    status, out, _ = run(capsys, "--run-log", run_log, "--flow-dir", flow)
    assert status == 0
    assert out.splitlines() == ["logic_mw = 0.030037", "total_mw = 0.721537"]


def test_slow_clock_takes_its_own_logic_power(capsys, flow, run_log, monkeypatch):
    # with lp high the 640 kHz report serves, a quarter of the 2.56 MHz one here
    monkeypatch.setenv("SIGNOFF_LP", "1")
    status, out, _ = run(capsys, "--run-log", run_log, "--flow-dir", flow)
    assert status == 0
    assert out.splitlines() == ["logic_mw = 0.007509", "total_mw = 0.699009"]

    (flow / "reports" / power.STAGES / "6_power_typical_640khz.rpt").unlink()
    status, out, err = run(capsys, "--run-log", run_log, "--flow-dir", flow)
    assert status == 1 and out == "" and "640khz" in err


def test_flow_figures_are_printed_one_per_line(capsys, flow):
    status, out, _ = run(capsys, "--flow", "--flow-dir", flow)
    assert status == 0
    assert out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 8.5453",
        "hold_slack_slow_ns = 1.1461",
        "setup_slack_fast_ns = 10.1379",
        "hold_slack_fast_ns = 0.3672",
        "logic_power_mw = 0.030037",
    ]


def test_both_read_the_same_logic_power(flow, run_log):
    assert power.total_figures(run_log, flow)["logic_mw"] == power.flow_figures(flow)["logic_power_mw"]


def test_missing_run_log_fails(capsys, flow, tmp_path):
    status, out, err = run(capsys, "--run-log", tmp_path / "absent.log", "--flow-dir", flow)
    assert status == 1
    assert out == ""
    assert "absent.log" in err


@pytest.mark.parametrize("name", ["6_power_typical.rpt", "6_corners.rpt"])
def test_missing_flow_report_fails(capsys, flow, name):
    (flow / "reports" / power.STAGES / name).unlink()
    status, out, err = run(capsys, "--flow", "--flow-dir", flow)
    assert status == 1
    assert out == ""
    assert name in err


def test_missing_route_metrics_fail(capsys, flow):
    (flow / "logs" / power.STAGES / "5_2_route.json").write_text("{}")
    status, _, err = run(capsys, "--flow", "--flow-dir", flow)
    assert status == 1
    assert "drc_errors" in err


@pytest.mark.parametrize("line", ["analog_mw = nan", "analog_mw = 0.69 mW", "analog_mw =", "analog_mw = 0.6.9"])
def test_garbled_analog_line_fails(capsys, flow, run_log, line):
    run_log.write_text(RUN_LOG.replace("analog_mw = 0.6915", line))
    status, out, err = run(capsys, "--run-log", run_log, "--flow-dir", flow)
    assert status == 1
    assert out == ""
    assert "analog_mw" in err


def test_repeated_analog_line_fails(flow, run_log):
    run_log.write_text(RUN_LOG + "analog_mw = 0.7\n")
    with pytest.raises(power.ReportError, match="2 lines"):
        power.total_figures(run_log, flow)


def test_garbled_power_total_fails(flow, run_log):
    report = flow / "reports" / power.STAGES / "6_power_typical.rpt"
    report.write_text(POWER_REPORT.replace("3.003722e-05", "-nan"))
    with pytest.raises(power.ReportError, match="Total"):
        power.total_figures(run_log, flow)


def test_garbled_slack_fails(flow):
    corners = flow / "reports" / power.STAGES / "6_corners.rpt"
    corners.write_text(CORNERS_REPORT.replace("0.3672", "INF"))
    with pytest.raises(power.ReportError, match="hold_slack_fast_ns"):
        power.flow_figures(flow)
