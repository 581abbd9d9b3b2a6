"""Tests of the flow bench's report parsing."""

import importlib.util
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# Routing violations

def test_clean_route():
    print("parsing a recorded clean routing log and its empty report")
    assert flow.route_violations(case("flow_route_clean.log"), "") == 0


def test_route_with_violations():
    print("parsing a routing log stopped after two iterations, with its report")
    assert flow.route_violations(case("flow_route_short.log"), case("flow_route_short_drc.rpt")) == 3


def test_last_iteration_counts():
    text = case("flow_route_short.log")
    assert flow.parse_route_log(text) == 3
    assert "Number of violations = 37." in text


def test_route_log_and_report_disagree():
    with pytest.raises(flow.FlowError, match="routing log counts 3 violations and its DRC report 0"):
        flow.route_violations(case("flow_route_short.log"), "")


def test_unfinished_route():
    text = case("flow_route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.parse_route_log(text)


def test_route_log_without_count():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.parse_route_log("[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_drc_report():
    with pytest.raises(flow.FlowError, match="no violation record"):
        flow.count_drc_report("Error: report truncated\n")


# Slack

def test_known_slacks():
    print("parsing recorded timing logs of both corners")
    assert flow.parse_timing(case("flow_timing_slow.log")) == (0.468, 0.420)
    assert flow.parse_timing(case("flow_timing_fast.log")) == (0.235, 0.176)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(order):
    slacks = {"slow": (-0.3, 0.5), "fast": (0.2, -0.1)}
    assert flow.worst_slacks({corner: slacks[corner] for corner in order}) == (-0.3, -0.1)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_recorded_corners(order):
    slacks = {corner: flow.parse_timing(case(f"flow_timing_{corner}.log")) for corner in order}
    assert flow.worst_slacks(slacks) == (0.235, 0.176)


def test_no_corner():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.worst_slacks({})


@pytest.mark.parametrize("old, new, message", [
    ("timing done", "", "did not finish"),
    ("worst slack max 0.235", "", "one 'worst slack max' line, found 0"),
    ("worst slack min 0.176", "worst slack min 0.176\nworst slack min 0.300", "found 2"),
    ("worst slack max 0.235", "worst slack max x.yz", "not a number"),
    ("worst slack min 0.176", "worst slack min INF", "no path is constrained"),
])
def test_garbled_timing(old, new, message):
    text = case("flow_timing_fast.log")
    assert old in text
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_timing(text.replace(old, new))


def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "timing_slow.log")


def test_electrical_violators():
    assert flow.electrical_violators(case("flow_timing_fast.log")) == [
        "reset_gate/Y                              8     29    -21 (VIOLATED)"]


# Netlist comparison

SYNTHESISED = """module top(a, y);
  sg13g2_inv_1 _1_ (
    .A(a),
    .Y(n)
  );
  sg13g2_nand2_1 \\bits[0].set_gate  (
    .A(n),
    .B(a),
    .Y(y)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(a)
  );
endmodule
"""

ROUTED = """module top (a, y);
 sg13g2_nand2_1 \\bits[0].set_gate  (.A(n),
    .B(a),
    .Y(y));
 sg13g2_dfrbpq_2 _2_ (.CLK(clknet_0_a));
 sg13g2_buf_4 clkbuf_0_a (.A(a),
    .X(clknet_0_a));
 sg13g2_inv_1 _1__3 (.A(a),
    .Y(n));
endmodule
"""


def test_compare_netlists():
    before, after = flow.read_instances(SYNTHESISED), flow.read_instances(ROUTED)
    assert before == {"_1_": "sg13g2_inv_1", "bits[0].set_gate": "sg13g2_nand2_1", "_2_": "sg13g2_dfrbpq_1"}
    added, removed, resized = flow.compare(before, after)
    assert added == Counter({"sg13g2_buf_4": 1, "sg13g2_inv_1": 1})
    assert removed == Counter({"sg13g2_inv_1": 1})
    assert resized == [("_2_", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2")]


def test_empty_netlist():
    with pytest.raises(flow.FlowError, match="no cell instance"):
        flow.read_instances("module top (a);\nendmodule\n")


def test_spice_cells():
    text = ".subckt top a y vdd vss\nX1 n a vdd vss sg13g2_inv_1\nX2 y n\n+ a vdd vss sg13g2_nand2_1\n.ends\n"
    assert flow.read_spice_cells(text) == Counter({"sg13g2_inv_1": 1, "sg13g2_nand2_1": 1})
