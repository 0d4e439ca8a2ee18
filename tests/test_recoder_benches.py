import subprocess
import sys

import pytest

from vigilladder import bench_flow, bench_recoder

SLACK_REPORT = """\
setup slow
Group                                    Slack
----------------------------------------------
asynchronous                           13.3258
update                                 11.2434

hold slow
Group                                    Slack
----------------------------------------------
asynchronous                            6.0494
update                                  6.6934

setup fast
Group                                    Slack
----------------------------------------------
asynchronous                           13.3415
update                                 -0.0250

hold fast
Group                                    Slack
----------------------------------------------
asynchronous                            6.5150
update                                  6.6518
"""

DRC_REPORT = """\
violation type: Short
	srcs: net12 net13
	bbox = ( 10.1, 4.2 ) - ( 10.3, 4.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net4 net13
	bbox = ( 20.1, 4.2 ) - ( 20.3, 4.4 ) on Layer met2
"""


def test_corner_slack_known_answer():
    assert bench_flow.corner_slack(SLACK_REPORT) == {
        "setup_slack_slow_ns": 11.2434,
        "hold_slack_slow_ns": 6.0494,
        "setup_slack_fast_ns": -0.025,
        "hold_slack_fast_ns": 6.515,
    }


def test_corner_slack_missing_corner_fails():
    with pytest.raises(ValueError, match="hold slack for corner fast"):
        bench_flow.corner_slack(SLACK_REPORT[: SLACK_REPORT.index("hold fast")])


def test_corner_slack_garbled_report_fails():
    garbled = SLACK_REPORT.replace("13.3258", "No paths found.").replace("11.2434", "-")
    with pytest.raises(ValueError, match="setup slack for corner slow"):
        bench_flow.corner_slack(garbled)


def test_route_violations_known_answer():
    assert bench_flow.route_violations(DRC_REPORT, {"detailedroute__route__drc_errors": 2}) == 2
    assert bench_flow.route_violations("", {"detailedroute__route__drc_errors": 0}) == 0


def test_route_violations_disagreeing_or_missing_fails():
    with pytest.raises(ValueError, match="counts 3"):
        bench_flow.route_violations(DRC_REPORT, {"detailedroute__route__drc_errors": 3})
    with pytest.raises(ValueError, match="missing"):
        bench_flow.route_violations("", {})


def test_flow_without_results_exits_nonzero(tmp_path):
    run = subprocess.run([sys.executable, "-m", "vigilladder.bench_flow", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "route_violations" not in run.stdout


def test_counts_known_answer():
    text = "RESET 10: 2 unknown outputs\nchecks = 8260\nfailures = 3\nreset_unknowns = 2\n"
    assert bench_recoder.counts_of(text) == {"checks": 8260, "failures": 3, "reset_unknowns": 2}


@pytest.mark.parametrize("text", [
    "checks = 10\nfailures = 0\n",
    "checks = 10\nfailures = 0\nfailures = 0\nreset_unknowns = 0\n",
    "checks = 0\nfailures = 0\nreset_unknowns = 0\n",
    "checks = 10\nfailures = x\nreset_unknowns = 0\n",
])
def test_counts_missing_repeated_or_empty_fails(text):
    with pytest.raises(ValueError):
        bench_recoder.counts_of(text)


def test_testbench_that_cannot_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"failures = 0\") end\n")
    with pytest.raises(RuntimeError, match="iverilog failed"):
        bench_recoder.simulate(tmp_path, "broken", [broken])


def test_testbench_that_stops_fails(tmp_path):
    stops = tmp_path / "stops.sv"
    stops.write_text("module stops; initial begin $display(\"checks = 1\"); $fatal(1, \"stop\"); end endmodule\n")
    with pytest.raises(RuntimeError, match="vvp stopped"):
        bench_recoder.simulate(tmp_path, "stops", [stops])
