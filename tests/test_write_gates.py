# ==============================================================================
# test_write_gates.py  routed netlist into kit-ordered SPICE instances
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))

import write_gates  # noqa: E402

CASE = ROOT / "tests/cases/routed_ctrl.v"


@pytest.fixture(scope="module")
def kit():
    return write_gates.kit_pins(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / write_gates.KIT_SPICE)


def test_routed_netlist(kit):
    lines, used = write_gates.cell_lines(CASE.read_text(), kit)

    # Physical cells dropped, clock buffer kept, pins in the kit's order
    assert lines == ["x3 clk vss vss vddp vddp clknet_0_clk sky130_fd_sc_hd__clkbuf_1",
                     "x4 clknet_0_clk rst_n rst_n vss vss vddp vddp a0 sky130_fd_sc_hd__dfrtp_1",
                     "x5 clknet_0_clk access_gate vss vss vddp vddp wl_en sky130_fd_sc_hd__and2_2"]
    assert {"clk", "a0", "wl_en"} <= used

    # A lost comma between two connections
    garbled = CASE.read_text().replace(".B(access_gate),", ".B(access_gate)")
    with pytest.raises(write_gates.NetlistError):
        write_gates.cell_lines(garbled, kit)
