import json
import sys

import pytest

from icarus import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import logic_flow  # noqa: E402

SYNTHESISED = """module inner(a, y);
  input a;
  output y;
endmodule

module sar_logic(clk, data, tsmp);
  input clk;
  output [1:0] data;
  output tsmp;
  wire clk_in;
  sky130_fd_sc_hd__buf_2 buffer_clk (
    .A(clk),
    .X(clk_in)
  );
  sky130_fd_sc_hd__buf_2 \\data_buffers[0].buffer  (
    .A(d0),
    .X(data[0])
  );
  sky130_fd_sc_hd__buf_2 \\data_buffers[1].buffer  (
    .A(d1),
    .X(data[1])
  );
  sky130_fd_sc_hd__buf_2 buffer_tsmp (
    .A(sample),
    .X(tsmp)
  );
  sky130_fd_sc_hd__and2_1 gate_smp (
    .A(tsmp),
    .B(track),
    .X(smp_on)
  );
endmodule
"""

ROUTED = """module sar_logic (clk,
    tsmp,
    data);
 input clk;
 output tsmp;
 output [1:0] data;

 wire clk_in;

 sky130_fd_sc_hd__buf_2 buffer_clk (.A(clk),
    .X(clk_in));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk_in (.A(clk_in),
    .X(clknet_0_clk_in));
 sky130_fd_sc_hd__buf_2 \\data_buffers[0].buffer  (.A(d0),
    .X(data[0]));
 sky130_fd_sc_hd__buf_2 \\data_buffers[1].buffer  (.A(d1),
    .X(data[1]));
 sky130_fd_sc_hd__buf_2 buffer_tsmp (.A(sample),
    .X(tsmp));
 sky130_fd_sc_hd__and2_1 gate_smp (.A(tsmp),
    .B(track),
    .X(smp_on));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
"""

SLACK_LOG = """OpenROAD v2.0
setup_slack_slow_ns = 5.3388
hold_slack_slow_ns = 0.7278
setup_slack_fast_ns = -6.0343
hold_slack_fast_ns = 0.2287
"""


def test_routed_netlist_keeps_every_port_buffer():
    assert logic_flow.port_buffers(SYNTHESISED, ROUTED) == []


def test_synthesised_netlist_has_a_buffer_on_all_90_ports():
    text = (ROOT / "build/logic/sar_logic.v").read_text()
    assert len(logic_flow.ports(logic_flow.top_module(text, "sar_logic"))) == 90
    assert logic_flow.port_buffers(text, text) == []


@pytest.mark.parametrize("old, new", [
    ("sky130_fd_sc_hd__buf_2 buffer_tsmp", "sky130_fd_sc_hd__buf_4 buffer_tsmp"),
    (".X(data[1]));", ".X(net7));\n sky130_fd_sc_hd__buf_4 output7 (.A(net7),\n    .X(data[1]));"),
    ("(.A(clk),", "(.A(net1),"),
    ("gate_smp (.A(tsmp),", "gate_smp (.A(net9),"),
    (" output tsmp;\n", " output tsmp;\n input extra;\n"),
])
def test_a_lost_or_changed_port_buffer_is_found(old, new):
    assert old in ROUTED
    assert logic_flow.port_buffers(SYNTHESISED, ROUTED.replace(old, new))


def test_missing_port_is_found():
    routed = ROUTED.replace(" output [1:0] data;\n", " output [0:0] data;\n")
    assert logic_flow.port_buffers(SYNTHESISED, routed) == ["data[1] is missing from the routed netlist"]


def test_missing_top_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.port_buffers(SYNTHESISED, ROUTED.replace("module sar_logic", "module other"))


def test_slacks_known_answer_with_sign():
    assert logic_flow.slacks(SLACK_LOG) == {"setup_slack_slow_ns": 5.3388, "setup_slack_fast_ns": -6.0343,
                                            "hold_slack_slow_ns": 0.7278, "hold_slack_fast_ns": 0.2287}


@pytest.mark.parametrize("old, new", [
    ("hold_slack_fast_ns = 0.2287\n", ""),
    ("hold_slack_fast_ns = 0.2287", "hold_slack_fast_ns = 0.2287x"),
    ("hold_slack_fast_ns = 0.2287", "hold_slack_fast_ns = inf"),
    ("hold_slack_fast_ns = 0.2287", "hold_slack_fast_ns = 1.0000e+30"),
    ("hold_slack_fast_ns = 0.2287\n", "hold_slack_fast_ns = 0.2287\nhold_slack_fast_ns = 0.3\n"),
])
def test_slacks_refuse_a_missing_or_garbled_report(old, new):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.slacks(SLACK_LOG.replace(old, new))


def write_route(tmp_path, count, listed):
    metrics = tmp_path / "5_2_route.json"
    report = tmp_path / "5_route_drc.rpt"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 91, "detailedroute__route__drc_errors": count}))
    report.write_text("".join(f"violation type: Short\n\tsrcs: net{index} net{index + 1}\n" for index in range(listed)))
    return metrics, report


def test_route_violations_known_answer(tmp_path):
    assert logic_flow.route_violations(*write_route(tmp_path, 0, 0)) == 0
    assert logic_flow.route_violations(*write_route(tmp_path, 2, 2)) == 2


def test_route_violations_refuse_a_disagreeing_missing_or_garbled_report(tmp_path):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(*write_route(tmp_path, 0, 3))
    metrics, report = write_route(tmp_path, 0, 0)
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(metrics, tmp_path / "absent.rpt")
    metrics.write_text("{\"detailedroute__route__drc_errors\": ")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(metrics, report)
    metrics.write_text("{\"detailedroute__route__drc_errors\": -1}")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(metrics, report)
