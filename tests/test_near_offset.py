# ==============================================================================
# test_near_offset.py  restore-device search and reads of the near-offset bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import near_offset as bench  # noqa: E402
from access_bench import BenchError  # noqa: E402

COLUMN = """\
.subckt column bl blb vddp vss
X0 bl xwrite_s_b vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
X1 bl xwrite_r_h vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
X2 vddp xwrite_r_b blb vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
X3 blb xwrite_s_h vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
X4 xwrite_s_h xwrite_s_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cw0 bl xwrite_s_b 1f
.ends
.subckt other bl vss
X9 bl xwrite_s_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


# ------------------------------------------------------------------------------
# Restore devices
# ------------------------------------------------------------------------------

def test_restore_devices_are_the_four_bitline_drivers():
    found = bench.restore_devices(COLUMN)
    assert [name for name, _, _ in found] == ["x0", "x1", "x2", "x3"]
    assert found[0][1] == "sky130_fd_pr__pfet_01v8"


def test_continued_device_line_is_read_whole():
    text = COLUMN.replace("X1 bl xwrite_r_h vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15",
                          "X1 bl xwrite_r_h vss vss\n+ sky130_fd_pr__nfet_01v8 w=1.5 l=0.15")
    assert "x1" in [name for name, _, _ in bench.restore_devices(text)]


def test_missing_restore_gate_fails():
    with pytest.raises(BenchError, match="r_h"):
        bench.restore_devices(COLUMN.replace("X1 bl xwrite_r_h", "X1 bl xwrite_r"))


def test_netlist_without_column_fails():
    with pytest.raises(BenchError, match="no column"):
        bench.restore_devices(COLUMN.replace(".subckt column", ".subckt col"))


# ------------------------------------------------------------------------------
# Printed reads
# ------------------------------------------------------------------------------

def test_inputs_of_both_reads():
    output = ("near-offset read 1 input_mv -3.2 toward_old_mv 1 restore_before_ua 0 decide_ns 0.6 bit 0\n"
              "near-offset read 3 input_mv 2.9 toward_old_mv 0 restore_before_ua 0 decide_ns 0.6 bit 1\n")
    assert bench.inputs(output) == {1: -3.2, 3: 2.9}


def test_inputs_with_a_read_missing_fail():
    with pytest.raises(BenchError, match="not"):
        bench.inputs("near-offset read 1 input_mv -3.2 toward_old_mv 1\n")
