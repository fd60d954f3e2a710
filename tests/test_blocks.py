# ==============================================================================
# test_blocks.py  figures of the model's block runs
# ==============================================================================

import numpy as np
import pytest

from measure import blocks
from measure.waveform import WaveformError

VDD = 1.5
NS = 1e-9
TIME = np.linspace(0, 40 * NS, 40001)


def edge(at_ns, rising=True, width_ns=0.1):
    """A linear edge whose half-supply crossing is at at_ns."""
    share = np.clip((TIME / NS - at_ns) / width_ns + 0.5, 0, 1)
    return VDD * (share if rising else 1 - share)


# ------------------------------------------------------------------------------
# Path
# ------------------------------------------------------------------------------

def pulse(rise_ns, fall_ns):
    return np.minimum(edge(rise_ns), edge(fall_ns, rising=False))


def path_table(enable_ns, row_ns, sae_ns, sae_width_ns=0.5, cut_ns=0.4):
    sae = 10.0 + enable_ns + sae_ns
    return {"time": TIME, "v(clk)": edge(10.0), "v(wl_en)": edge(10.0 + enable_ns),
            "v(wl3)": pulse(10.0 + enable_ns + row_ns, sae + cut_ns), "v(sae)": edge(sae, width_ns=sae_width_ns)}


def test_path_delays_against_known_edges():
    found = blocks.path_delays(path_table(0.2, 1.0, 1.5), VDD, [(10 * NS, 30 * NS, 3)])
    assert found["clock_to_enable_ns"] == pytest.approx(0.2, abs=2e-3)
    assert found["enable_to_row_ns"] == pytest.approx(1.0, abs=2e-3)
    assert found["enable_to_sae_ns"] == pytest.approx(1.5, abs=2e-3)
    # a linear 0.5 ns edge spends 0.3 ns between 20 and 80%
    assert found["sae_rise_ns"] == pytest.approx(0.3, abs=2e-3)
    assert found["sae_to_cut_ns"] == pytest.approx(0.4, abs=2e-3)
    shape = dict(found["sae_shape"])
    assert shape[0.0] == pytest.approx(0.5, abs=2e-3)
    assert shape[-0.15] == pytest.approx(0.2, abs=2e-3) and shape[0.4] == 1.0


def test_path_takes_the_worst_read():
    table = path_table(0.2, 1.0, 1.5)
    late = path_table(0.3, 1.2, 1.4)
    reads = [(10 * NS, 30 * NS, 3), (10 * NS, 30 * NS, 12)]
    mixed = dict(table, **{"v(wl12)": late["v(wl3)"]})
    found = blocks.path_delays(mixed, VDD, reads)
    assert found["enable_to_row_ns"] == pytest.approx(1.3, abs=2e-3)
    reordered = blocks.path_delays(mixed, VDD, list(reversed(reads)))
    assert reordered["enable_to_row_ns"] == pytest.approx(1.3, abs=2e-3)


def test_row_that_never_opens_has_no_time():
    table = path_table(0.2, 1.0, 1.5)
    table["v(wl3)"] = np.zeros_like(TIME)
    found = blocks.path_delays(table, VDD, [(10 * NS, 30 * NS, 3)])
    assert found["enable_to_row_ns"] == float("inf")


def test_path_without_sae_fails():
    table = path_table(0.2, 1.0, 1.5)
    table["v(sae)"] = np.zeros_like(TIME)
    with pytest.raises(WaveformError):
        blocks.path_delays(table, VDD, [(10 * NS, 30 * NS, 3)])


def test_path_with_an_unsaved_node_fails():
    table = path_table(0.2, 1.0, 1.5)
    del table["v(sae)"]
    with pytest.raises(WaveformError):
        blocks.path_delays(table, VDD, [(10 * NS, 30 * NS, 3)])


def test_cycle_waveform_keeps_the_corners_of_a_pulse():
    table = {"time": TIME, "v(sae)": pulse(12.0, 18.0)}
    points = blocks.cycle_waveforms(table, ["v(sae)"], 10 * NS, 30 * NS)["v(sae)"]
    assert points[0] == pytest.approx((0.0, 0.0)) and points[-1] == pytest.approx((20.0, 0.0), abs=1e-9)
    assert len(points) < 12
    times = np.array([at for at, _ in points])
    levels = np.array([level for _, level in points])
    # The points trace the pulse: its level anywhere in the cycle within the tolerance
    probe = np.linspace(0.0, 20.0, 2001)
    assert np.max(np.abs(np.interp(probe, times, levels) - np.interp(10.0 + probe, TIME / NS, table["v(sae)"]))) < 2e-3


def test_cycle_waveform_outside_the_run_fails():
    table = {"time": TIME, "v(sae)": pulse(12.0, 18.0)}
    with pytest.raises(WaveformError):
        blocks.cycle_waveforms(table, ["v(sae)"], 30 * NS, 50 * NS)
    with pytest.raises(WaveformError):
        blocks.cycle_waveforms(table, ["v(pre)"], 10 * NS, 30 * NS)


# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------

def sense_table(signal_mv, decide_ns, output_ns, q_rises):
    half = VDD / 2
    bl = np.where(TIME < 11 * NS, half, half - signal_mv / 1000)
    return {"time": TIME, "v(sae)": edge(12.0), "v(bl)": bl, "v(blb)": np.full_like(TIME, half),
            "v(set_b)": edge(12.0 + decide_ns, rising=False), "v(rst_b)": np.full_like(TIME, VDD),
            "v(q)": edge(12.0 + decide_ns + output_ns, rising=q_rises)}


def test_sense_point_against_known_edges():
    points, outputs = blocks.sense_points(sense_table(120.0, 0.4, 0.3, True), VDD, [(5 * NS, 25 * NS, 1)])
    assert points[0][0] == pytest.approx(120.0, abs=0.1)
    assert points[0][1] == pytest.approx(0.4, abs=2e-3)
    assert outputs[0] == pytest.approx(0.3, abs=2e-3)


def test_sense_point_with_q_the_wrong_way_fails():
    with pytest.raises(WaveformError):
        blocks.sense_points(sense_table(120.0, 0.4, 0.3, True), VDD, [(5 * NS, 25 * NS, 0)])


def test_undecided_read_fails():
    table = sense_table(120.0, 0.4, 0.3, True)
    table["v(set_b)"] = np.full_like(TIME, VDD)
    with pytest.raises(WaveformError):
        blocks.sense_points(table, VDD, [(5 * NS, 25 * NS, 1)])


def test_bitline_capacitance_from_a_known_charge():
    half = VDD / 2
    bl = np.where(TIME < 5 * NS, half, half - 0.125)
    table = {"time": TIME, "v(bl)": bl, "v(blb)": np.full_like(TIME, half)}
    assert blocks.bitline_capacitance_ff(table, 4 * NS, 6 * NS, 10.0) == pytest.approx(80.0)


def test_bitline_that_does_not_move_fails():
    table = {"time": TIME, "v(bl)": np.full_like(TIME, 0.75), "v(blb)": np.full_like(TIME, 0.75)}
    with pytest.raises(WaveformError):
        blocks.bitline_capacitance_ff(table, 4 * NS, 6 * NS, 10.0)


def test_port_load_from_the_charge_of_its_source():
    # 30 uA drawn for 1 ns is 30 fC; over 1.5 V that is 20 fF
    current = np.where((TIME > 5 * NS) & (TIME < 6 * NS), -30e-6, 0.0)
    table = {"time": TIME, "i(vsae)": current}
    loads = blocks.port_loads_ff(table, VDD, {"sae": ("i(vsae)", 4 * NS, 7 * NS)})
    assert loads["sae"] == pytest.approx(20.0, rel=2e-3)


def test_port_that_returns_charge_fails():
    table = {"time": TIME, "i(vsae)": np.full_like(TIME, 1e-6)}
    with pytest.raises(WaveformError):
        blocks.port_loads_ff(table, VDD, {"sae": ("i(vsae)", 4 * NS, 7 * NS)})


def test_cell_currents_less_the_idle_level():
    # The source delivers 40 uA with the row on, over 1 uA of leakage
    current = np.where((TIME > 2 * NS) & (TIME < 3 * NS), -41e-6, -1e-6)
    table = {"time": TIME, "i(vx_bl)": current}
    found = blocks.cell_currents_ua(table, ["i(vx_bl)"], [(2 * NS, 2.9 * NS, 1.5 * NS)])
    assert found == [pytest.approx(40.0)]


def test_cell_that_draws_nothing_fails():
    table = {"time": TIME, "i(vx_bl)": np.full_like(TIME, -1e-6)}
    with pytest.raises(WaveformError):
        blocks.cell_currents_ua(table, ["i(vx_bl)"], [(2 * NS, 2.9 * NS, 1.5 * NS)])
