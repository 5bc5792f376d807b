"""Tests of tests/gate/toggles.py: known counts, the clock's own pins, missing and garbled input."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "gate"))
import toggles  # noqa: E402

NETLIST = """module goatrim_ctrl (clk, gclk);
 input clk;
 output gclk;
 sg13g2_and2_1 clock_gate (.A(run),
    .B(clk),
    .X(gclk));
 sg13g2_buf_4 clkbuf_0_gclk (.A(gclk),
    .X(clknet));
endmodule
"""


def vcd(clk_edges, gclk_edges, inner_edges=0):
    """A dump with the clock port, the gate's pins, a tree net and a vector."""
    lines = ["$timescale 1ps $end", "$scope module gate_tb $end", "$scope module dut $end",
             "$var wire 1 ! clk $end", "$var wire 1 # gclk $end", "$var wire 3 % cycle $end",
             "$scope module clock_gate $end", "$var wire 1 ! B $end", "$var wire 1 & A $end",
             "$var wire 1 ' X $end", "$upscope $end", "$upscope $end", "$upscope $end",
             "$enddefinitions $end", "$comment Show the parameter values. $end",
             "#0", "$dumpvars", "0!", "0#", "b000 %", "1&", "0'", "$end"]
    for k in range(max(clk_edges, gclk_edges, inner_edges)):
        lines.append(f"#{(k + 1) * 50}")
        bit = "1" if k % 2 == 0 else "0"
        if k < clk_edges:
            lines.append(bit + "!")
        if k < gclk_edges:
            lines.append(bit + "#")
            lines.append(bit + "'")
        if k < inner_edges:
            lines.append(f"b00{bit} %")
    return "\n".join(lines) + "\n"


def test_clock_pins_of_the_port():
    assert toggles.clock_pins(NETLIST) == [("clock_gate", "B")]


def test_only_the_clock_moves():
    pins, moved = toggles.count(vcd(20, 0), NETLIST)
    assert pins == [("clock_gate", "B")]
    assert moved == []


def test_gated_clock_and_vector_counted():
    _, moved = toggles.count(vcd(20, 6, 3), NETLIST)
    found = dict(moved)
    assert found == {"gate_tb.dut.gclk": 6, "gate_tb.dut.clock_gate.X": 6, "gate_tb.dut.cycle": 3}


def test_second_clock_sink_is_not_allowed():
    netlist = NETLIST.replace("endmodule", " sg13g2_buf_1 extra (.A(clk),\n    .X(n1));\nendmodule")
    pins, _ = toggles.count(vcd(4, 0), netlist)
    assert sorted(pins) == [("clock_gate", "B"), ("extra", "A")]


def test_garbled_vcd_fails():
    with pytest.raises(toggles.ToggleError):
        toggles.count(vcd(4, 0).replace("$enddefinitions", "$endd"), NETLIST)
    with pytest.raises(toggles.ToggleError):
        toggles.count(vcd(4, 0).replace("1!", "?!"), NETLIST)
    with pytest.raises(toggles.ToggleError):
        toggles.count(vcd(4, 0), "not a netlist")


def test_missing_file_fails(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "gate", "toggles.py")
    netlist = tmp_path / "n.v"
    netlist.write_text(NETLIST)
    result = subprocess.run([sys.executable, script, str(tmp_path / "none.vcd"), str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode != 0
