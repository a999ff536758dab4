# ----------------------------------------------------------------------------
# test_power.py   Tests of the power bench's activity window
# ----------------------------------------------------------------------------
import pytest

from benches.power import vcd_window
from measure.linearity import MeasureError

HEADER = """$timescale
	1ps
$end
$scope module control $end
$var wire 1 ! clk $end
$var wire 3 & state [2:0] $end
$upscope $end
$enddefinitions $end
"""


def window(tmp_path, body, start, stop):
    source, target = tmp_path / "in.vcd", tmp_path / "out.vcd"
    source.write_text(HEADER + body)
    vcd_window(source, target, start, stop)
    return target.read_text().split("$enddefinitions $end\n")[1].split()


def test_window_opens_with_the_values_held(tmp_path):
    body = "#0\n$dumpvars\n0!\nb000 &\n$end\n#1000\n1!\n#2000\n0!\nb011 &\n#3000\n1!\n#4000\n0!\n"
    assert window(tmp_path, body, 1.5e-9, 3.5e-9) == ["#0", "$dumpvars", "1!", "b000", "&", "$end",
                                                      "#500", "0!", "b011", "&", "#1500", "1!", "#2000"]


def test_change_at_the_start_is_held(tmp_path):
    body = "#0\n$dumpvars\n0!\nb000 &\n$end\n#1000\n1!\n#2000\n0!\n"
    assert window(tmp_path, body, 1e-9, 2e-9) == ["#0", "$dumpvars", "1!", "b000", "&", "$end", "#1000", "0!",
                                                  "#1000"]


def test_unknown_time_scale_fails(tmp_path):
    source = tmp_path / "in.vcd"
    source.write_text(HEADER.replace("1ps", "10us") + "#0\n0!\n")
    with pytest.raises(MeasureError):
        vcd_window(source, tmp_path / "out.vcd", 0, 1e-9)


def test_no_definitions_fails(tmp_path):
    source = tmp_path / "in.vcd"
    source.write_text("#0\n0!\n")
    with pytest.raises(MeasureError):
        vcd_window(source, tmp_path / "out.vcd", 0, 1e-9)
