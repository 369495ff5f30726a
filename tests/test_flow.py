import pytest

from nsadc import flow_bench
from nsadc.flow_bench import FlowError

TIMING = """\
Startpoint: ph3_on$_DFF_NN0_ (rising edge-triggered flip-flop clocked by clk')
                                  3.88   slack (MET)
worst slack max 3.886
worst slack min -0.052
cells = 289
core_area_um2 = 10001.0
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 141.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
Total wire length = 6862 um.
"""

DRC_REPORT = """\
  violation type: Short
    srcs: net12 net40
    bbox = ( 40.12, 52.5 ) - ( 40.3, 52.9 ) on Layer Metal2
  violation type: Metal2.Spacing
    srcs: net7 _301_
    bbox = ( 61.0, 20.1 ) - ( 61.2, 20.4 ) on Layer Metal2
"""


def test_slacks_keep_sign_and_kind():
    assert flow_bench.slacks(TIMING) == {"setup": 3.886, "hold": -0.052}


def test_missing_hold_slack_fails():
    with pytest.raises(FlowError):
        flow_bench.slacks(TIMING.replace("worst slack min -0.052\n", ""))


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        flow_bench.slacks(TIMING.replace("-0.052", "-0.0x2"))
    with pytest.raises(FlowError):
        flow_bench.slacks(TIMING.replace("-0.052", "INF"))


def test_repeated_slack_fails():
    with pytest.raises(FlowError):
        flow_bench.slacks(TIMING + "worst slack max 1.000\n")


def test_timing_warning_fails():
    with pytest.raises(FlowError, match="STA-0366"):
        flow_bench.slacks("[WARNING STA-0366] port 'pos' not found.\n" + TIMING)


def test_size():
    assert flow_bench.size(TIMING) == {"cells": 289, "core_area_um2": 10001.0}
    with pytest.raises(FlowError):
        flow_bench.size(TIMING.replace("cells = 289", "cells = 28.9"))
    with pytest.raises(FlowError):
        flow_bench.size(TIMING.replace("core_area_um2", "core_area"))


def test_route_violations_take_last_count():
    assert flow_bench.route_violations(ROUTE_LOG, DRC_REPORT) == 2


def test_clean_route_has_empty_report():
    log = ROUTE_LOG.replace("= 2.", "= 0.")
    assert flow_bench.route_violations(log, "") == 0


def test_route_log_and_report_must_agree():
    with pytest.raises(FlowError):
        flow_bench.route_violations(ROUTE_LOG, "")


def test_unfinished_route_fails():
    with pytest.raises(FlowError):
        flow_bench.route_violations(ROUTE_LOG.replace("Complete detail routing", "Start detail routing"),
                                    DRC_REPORT)
    with pytest.raises(FlowError):
        flow_bench.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_figures_from_a_run_folder(tmp_path):
    (tmp_path / "slack_slow.log").write_text(TIMING)
    (tmp_path / "slack_fast.log").write_text(TIMING.replace("3.886", "4.530").replace("-0.052", "0.184"))
    log = tmp_path / flow_bench.ROUTE_LOG
    log.parent.mkdir(parents=True)
    log.write_text(ROUTE_LOG)
    report = tmp_path / flow_bench.DRC_REPORT
    report.parent.mkdir(parents=True)
    report.write_text(DRC_REPORT)

    result = flow_bench.figures(tmp_path)
    assert result["slack_slow_ns"] == -0.052
    assert result["slack_fast_ns"] == 0.184
    assert result["setup_fast_ns"] == 4.530
    assert result["route_violations"] == 2

    (tmp_path / "slack_fast.log").unlink()
    with pytest.raises(FlowError, match="missing"):
        flow_bench.figures(tmp_path)


def test_bench_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(FlowError, match="SIGNOFF_DIR"):
        flow_bench.main()
