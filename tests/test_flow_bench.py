# ==============================================================================
# test_flow_bench.py  report parsing of the flow bench
# ==============================================================================

import pytest

from benches import flow_bench
from benches.flow_bench import FlowError

MEASURED = """\
read_db /tmp/orfs/results/sky130hd/mobilitysense_ctrl/base/6_final.odb
[WARNING STA-1010] No common period was found between clocks clk and osc_p.
constraints_clean = 1
setup_slack_ns = 1995.1790
hold_slack_ns = 0.4255
         1999.701   data required time
cells = 534
core_area_um2 = 12211.71
"""

REPORT = """\
violation type: Short
\tsrcs: net:_133_ net:counter_v.count_next\\[4\\]
\tbbox = (26.3800, 88.8400) - (26.5200, 88.9800) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_134_ net:counter_v.gate_sync\\[1\\]
\tbbox = (25.0000, 85.4900) - (25.1400, 85.6250) on Layer met1
"""


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def corner(setup, hold):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold}


# ------------------------------------------------------------------------------
# Measurement of one corner
# ------------------------------------------------------------------------------

def test_corner_figures_known_answer():
    values = flow_bench.corner_figures(MEASURED, "slow")
    assert values == {"constraints_clean": 1, "setup_slack_ns": 1995.179, "hold_slack_ns": 0.4255,
                      "cells": 534, "core_area_um2": 12211.71}


@pytest.mark.parametrize("broken", [
    MEASURED.replace("hold_slack_ns = 0.4255\n", ""),
    MEASURED.replace("0.4255", "nan"),
    MEASURED.replace("0.4255", "0.42.55"),
    MEASURED + "cells = 534\n",
    MEASURED.replace("constraints_clean = 1", "constraints_clean = 0"),
    MEASURED.replace("0.4255", "1e+30"),
    "",
])
def test_corner_figures_refuse_garbled_output(broken):
    with pytest.raises(FlowError):
        flow_bench.corner_figures(broken, "slow")


# ------------------------------------------------------------------------------
# Router report
# ------------------------------------------------------------------------------

def test_route_violations_known_answer():
    assert flow_bench.route_violations(REPORT, route_log(166, 60, 2)) == 2


def test_route_violations_clean_report():
    assert flow_bench.route_violations("", route_log(38, 0)) == 0


@pytest.mark.parametrize("report, log", [
    (REPORT, route_log(60, 0)),
    (REPORT, ""),
    ("", ""),
    ("\tsrcs: net:_133_\n" + REPORT, route_log(2)),
    (REPORT + "Segmentation fault\n", route_log(2)),
])
def test_route_violations_refuse_garbled_reports(report, log):
    with pytest.raises(FlowError):
        flow_bench.route_violations(report, log)


def test_missing_report_raises(tmp_path):
    with pytest.raises(FlowError):
        flow_bench.read(tmp_path / "5_route_drc.rpt")


# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast, expected", [
    (corner(1995.2, 0.43), corner(1998.4, 0.16), (0.16, "fast hold")),
    (corner(1995.2, 0.16), corner(1998.4, 0.43), (0.16, "slow hold")),
    (corner(-0.5, 0.16), corner(1998.4, 0.43), (-0.5, "slow setup")),
    (corner(1998.4, 0.43), corner(-0.5, 0.16), (-0.5, "fast setup")),
])
def test_worst_slack_takes_the_least(slow, fast, expected):
    assert flow_bench.worst_slack({"slow": slow, "fast": fast}) == expected
