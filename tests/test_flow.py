import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import (  # noqa: E402
    FlowError,
    gated_below_running,
    parse_power_report,
    parse_route_violations,
    parse_sta_report,
    read,
    run,
    supply_ua,
    worst_over_corners,
)

# Route log and DRC report excerpts

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 235 violations.
[INFO DRT-0199]   Number of violations = 323.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 153.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {final}.
[INFO DRT-0267] cpu time = 00:00:12, elapsed time = 00:00:10, memory = 632.02 (MB)
Total wire length = 15010 um.
[INFO DRT-0198] Complete detail routing.
[INFO DRT-0180] Post processing.
"""

DRC_ENTRY = """\
violation type: Metal Spacing
\tsrcs: net:net1 net:VSS
\tbbox = (34.4600, 98.4250) - (34.6800, 98.6000) on Layer Metal2
"""


def test_route_clean():
    assert parse_route_violations(ROUTE_LOG.format(final=0), "") == 0


def test_route_final_count_not_first_or_largest():
    assert parse_route_violations(ROUTE_LOG.format(final=2), DRC_ENTRY * 2) == 2


def test_route_report_disagrees():
    with pytest.raises(FlowError):
        parse_route_violations(ROUTE_LOG.format(final=2), DRC_ENTRY)
    with pytest.raises(FlowError):
        parse_route_violations(ROUTE_LOG.format(final=0), DRC_ENTRY)


def test_route_unfinished():
    log = ROUTE_LOG.format(final=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError):
        parse_route_violations(log, "")


def test_route_rerun_unfinished():
    # antenna repair started a second run that never completed
    log = ROUTE_LOG.format(final=0) + "[INFO DRT-0199]   Number of violations = 7.\n"
    with pytest.raises(FlowError):
        parse_route_violations(log, DRC_ENTRY * 7)


def test_route_rerun_counts_last():
    log = ROUTE_LOG.format(final=5) + ROUTE_LOG.format(final=0)
    assert parse_route_violations(log, "") == 0


def test_route_garbled_or_empty():
    with pytest.raises(FlowError):
        parse_route_violations("", "")
    # the stale count of 153 must not stand in for a garbled final one
    garbled = ROUTE_LOG.format(final="none")
    with pytest.raises(FlowError):
        parse_route_violations(garbled, DRC_ENTRY * 153)


# Timing report excerpts

def sta_report(setup="47.5614", hold="0.1293", problems=""):
    return f"""\
[INFO ORD-0030] Using 1 thread(s).
== check_setup
{problems}== end check_setup
== setup
worst slack max {setup}
Startpoint: cmp_out (input port clocked by clk)
                                       48.7965   slack (MET)
== hold
worst slack min {hold}
Startpoint: rst_n (input port clocked by clk)
                                        0.1462   slack (MET)
== end
"""


def test_sta_known_values():
    assert parse_sta_report(sta_report()) == {"setup": 47.5614, "hold": 0.1293}


def test_sta_negative_values_keep_sign():
    result = parse_sta_report(sta_report(setup="-0.2500", hold="-1.5e-02"))
    assert result == {"setup": -0.25, "hold": -0.015}


def test_sta_setup_and_hold_not_swapped():
    result = parse_sta_report(sta_report(setup="3.0", hold="0.5"))
    assert result["setup"] == 3.0
    assert result["hold"] == 0.5


@pytest.mark.parametrize("value", ["INF", "-INF", "nan", "4.5.6", "", "0.1ns"])
def test_sta_garbled_slack(value):
    with pytest.raises(FlowError):
        parse_sta_report(sta_report(hold=value))
    with pytest.raises(FlowError):
        parse_sta_report(sta_report(setup=value))


def test_sta_check_setup_not_clean():
    problems = "Warning: There are 3 unconstrained endpoints.\n"
    with pytest.raises(FlowError):
        parse_sta_report(sta_report(problems=problems))


@pytest.mark.parametrize("marker", ["== check_setup\n", "== end check_setup\n", "== setup\n", "== hold\n", "== end\n"])
def test_sta_missing_section(marker):
    text = sta_report()
    assert marker in text
    with pytest.raises(FlowError):
        parse_sta_report(text.replace(marker, "", 1))


def test_sta_truncated():
    text = sta_report()
    with pytest.raises(FlowError):
        parse_sta_report(text[: text.index("worst slack min")])


def test_sta_repeated_line():
    text = sta_report().replace("worst slack min 0.1293\n", "worst slack min 0.1293\nworst slack min 0.2000\n")
    with pytest.raises(FlowError):
        parse_sta_report(text)


def test_sta_empty():
    with pytest.raises(FlowError):
        parse_sta_report("")


# Worst over corners

def test_worst_both_orders():
    slow = {"setup": 1.0, "hold": 0.3}
    fast = {"setup": 2.0, "hold": 0.1}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert worst_over_corners(corners) == {"setup": 1.0, "hold": 0.1}


def test_worst_negative_wins():
    slow = {"setup": -0.2, "hold": 0.4}
    fast = {"setup": 0.1, "hold": -0.05}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert worst_over_corners(corners) == {"setup": -0.2, "hold": -0.05}


def test_worst_no_corner():
    with pytest.raises(FlowError):
        worst_over_corners({})


# Power report excerpts

def power_report(mode="running", total="1.2e-05", leakage="3.6e-08", clock="4.8e-06"):
    return f"""\
[INFO ORD-0030] Using 1 thread(s).
== {mode}
total_w {total}
leakage_w {leakage}
clock_w {clock}
== end
Group                  Internal  Switching    Leakage      Total
"""


def test_power_known_values():
    assert parse_power_report(power_report(), "running") == {"total": 1.2e-05, "leakage": 3.6e-08, "clock": 4.8e-06}


def test_power_current_known_answer():
    # 12 uW at 1.2 V is 10 uA, and twice the power is caught
    assert supply_ua(12e-6, 1.2) == pytest.approx(10.0)
    assert supply_ua(24e-6, 1.2) != pytest.approx(10.0)


def test_power_no_supply():
    with pytest.raises(FlowError):
        supply_ua(12e-6, 0.0)


def test_power_wrong_mode():
    with pytest.raises(FlowError):
        parse_power_report(power_report(mode="gated"), "running")


@pytest.mark.parametrize("value", ["INF", "nan", "-1e-06", "", "1.2uW", "1.2.3"])
def test_power_garbled_total(value):
    with pytest.raises(FlowError):
        parse_power_report(power_report(total=value), "running")


def test_power_zero_total():
    with pytest.raises(FlowError):
        parse_power_report(power_report(total="0.0", leakage="0.0", clock="0.0"), "running")


def test_power_part_above_total():
    with pytest.raises(FlowError):
        parse_power_report(power_report(leakage="2e-05"), "running")


@pytest.mark.parametrize("name", ["total_w", "leakage_w", "clock_w", "== end"])
def test_power_missing_line(name):
    text = "\n".join(line for line in power_report().splitlines() if not line.startswith(name))
    with pytest.raises(FlowError):
        parse_power_report(text, "running")


def test_power_repeated_line():
    text = power_report().replace("total_w 1.2e-05\n", "total_w 1.2e-05\ntotal_w 2.4e-05\n")
    with pytest.raises(FlowError):
        parse_power_report(text, "running")


def test_power_gated_below_running():
    power = {"running": {"total": 12e-6}, "gated": {"total": 1.2e-7}}
    assert gated_below_running(power) == pytest.approx((10.0, 0.1))
    with pytest.raises(FlowError):
        gated_below_running({"running": {"total": 12e-6}, "gated": {"total": 12e-6}})


# Clock gate of the routed block, in Icarus with the kit's cell models

GATE_BENCH = """\
`timescale 1ns/1ps
module tb_gate;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [3:0] wait_sel = 4'd0;
  logic cmp_out = 1'b1;
  logic leg_en, locked, amp_low, det_rst, sample, strobe;
  logic [4:0] code;
  integer edges = 0;
  integer failures = 0;

  xo_logic dut (.*);

  always #31.25 clk = ~clk;
  always @(posedge dut.clk_gated) edges = edges + 1;

  task automatic search(input integer run);
    integer start;
    #500 rst_n = 1'b1;
    start = edges;
    wait (locked);
    // 2 cycles of reset release and 6 waits of 32 cycles
    if (edges - start < 194) begin
      $display("run %0d: %0d logic clock edges before the lock", run, edges - start);
      failures = failures + 1;
    end
    start = edges;
    #5000;
    if (edges != start) begin
      $display("run %0d: %0d logic clock edges once locked", run, edges - start);
      failures = failures + 1;
    end
  endtask

  initial begin
    search(1);
    rst_n = 1'b0;
    #100;
    if (locked) begin
      $display("reset left locked high");
      failures = failures + 1;
    end
    search(2);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
"""


def test_clock_gate_stops_and_restarts(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    bench = tmp_path / "tb_gate.sv"
    bench.write_text(GATE_BENCH)
    image = tmp_path / "tb_gate.vvp"
    sources = [ROOT / "rtl/xo_search.sv", ROOT / "rtl/xo_logic.sv", bench,
               kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_gate", "-o", str(image)] + [str(path) for path in sources],
                   check=True, capture_output=True, timeout=120)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0
    assert "failures = 0" in done.stdout.splitlines(), done.stdout


# Tool runs

def test_run_failure(tmp_path):
    with pytest.raises(FlowError):
        run(["false"], tmp_path / "false.log", None, 1)


def test_run_timeout(tmp_path):
    with pytest.raises(FlowError):
        run(["sleep", "5"], tmp_path / "sleep.log", None, 0.01)


def test_run_missing_tool(tmp_path):
    with pytest.raises(FlowError):
        run(["no_such_tool_nokit"], tmp_path / "missing.log", None, 1)


def test_run_success_keeps_log(tmp_path):
    log = tmp_path / "echo.log"
    run(["echo", "done"], log, None, 1)
    assert log.read_text() == "done\n"


def test_read_missing_file(tmp_path):
    with pytest.raises(FlowError):
        read(tmp_path / "5_route_drc.rpt")
