"""Tests of the flow bench's report parsing."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow  # noqa: E402

TIMING = """[INFO ODB-0227] LEF file: merged.lef
worst slack max 31248.5469
worst slack min 0.3189
"""

POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.415833e-08 3.175277e-09 9.204350e-10 4.825404e-08   3.5%
Clock                2.815433e-08 1.744306e-08 1.544828e-10 4.575186e-08   3.3%
------------------------------------------------------------------------
Total                5.895592e-07 7.867052e-07 3.895019e-09 1.380159e-06 100.0%
                            42.7%        57.0%         0.3%
Cell type report:                       Count       Area
  Fill cell                              1537    8807.20
  Tap cell                                220     275.26
  Sequential cell                          75    1890.56
  Multi-Input combinational cell          529    4370.44
  Total                                  2361   15343.46
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""

ROUTE = """[INFO DRT-0199]   Number of violations = 4.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
"""


# known answers
def test_slacks_known():
    assert flow.worst_slack(TIMING, "max") == pytest.approx(31248.5469)
    assert flow.worst_slack(TIMING, "min") == pytest.approx(0.3189)


def test_power_known():
    assert flow.total_power_w(POWER) == pytest.approx(1.380159e-06)


def test_cells_known():
    cells, area = flow.logic_cells(POWER)
    assert cells == 604
    assert area == pytest.approx(6261.0)


def test_violations_known():
    assert flow.antenna_violations(POWER) == 5
    assert flow.route_violations(ROUTE) == 0


# worse of two slacks
@pytest.mark.parametrize("first, second", [(0.3189, -0.0421), (-0.0421, 0.3189)])
def test_worse_slack_either_order(first, second):
    text = f"worst slack min {first}\nworst slack min {second}\n"
    assert flow.worst_slack(text, "min") == pytest.approx(-0.0421)


# garbled or missing reports
@pytest.mark.parametrize("text", ["", "worst slack max\n", "worst slack max 0.31x\n", "worst slack min 0.3\n",
                                  "worst slack max 0.3\nworst slack max INF\n"])
def test_slack_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")


@pytest.mark.parametrize("text", ["", POWER.replace("1.380159e-06", "nan"), POWER.replace("100.0%\n", "\n", 1)])
def test_power_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.total_power_w(text)


def test_cells_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.logic_cells(TIMING)


def test_antennas_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(POWER.replace("[INFO ANT-0001] Found 3 pin violations.\n", ""))


def test_route_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = many.\n")
