# ==============================================================================
# test_bench_figures.py  access, current and standby figures on made-up signals
# ==============================================================================

import numpy as np
import pytest

from measure import macro_check, pattern
from measure.waveform import WaveformError

VDD = 1.5
NS = 1e-9
SET_B = "v(xdut.xcore.xcol0.set_b)"
RST_B = "v(xdut.xcore.xcol0.rst_b)"


def access_table(delays_ns, resolution_ns=0.4, stuck_bit=None, enable_ns=0.2, address_ns=(0.5, 0.5, 0.5, 0.5)):
    """Reads whose output bit k lands delays_ns[k] after the clock edge."""
    cycles, start, _, _ = pattern.BENCHES["access"]
    time = np.arange(0.0, pattern.edge(start, len(cycles)) + 0.001, 0.001) * NS
    table = {"time": time, "v(clk)": VDD * ((time / NS % pattern.PERIOD_NS) < pattern.HIGH_NS),
             "v(xdut.xcore.sae)": np.zeros_like(time), SET_B: np.full_like(time, VDD), RST_B: np.full_like(time, VDD),
             "v(xdut.wl_en)": np.zeros_like(time)}
    address = np.zeros((len(time), 4))
    outputs = np.zeros((len(time), pattern.BITS))
    for index, cycle in enumerate(cycles):
        begin = pattern.edge(start, index)
        table["v(xdut.wl_en)"][(time >= (begin + enable_ns) * NS) & (time < (begin + pattern.HIGH_NS) * NS)] = VDD
        for bit in range(4):
            address[time >= (begin + address_ns[bit]) * NS, bit] = (cycle.address >> bit) & 1
        if cycle.write:
            continue
        begin = pattern.edge(start, index)
        fire = (time >= (begin + 3) * NS) & (time < (begin + 9) * NS)
        table["v(xdut.xcore.sae)"][fire] = VDD
        node = SET_B if cycle.data else RST_B
        table[node][(time >= (begin + 3 + resolution_ns) * NS) & (time < (begin + 9) * NS)] = 0
        for bit in range(pattern.BITS):
            if bit != stuck_bit:
                outputs[time >= (begin + delays_ns[bit]) * NS, bit] = (cycle.data >> bit) & 1
    for bit in range(pattern.BITS):
        table[f"v(dout{bit})"] = VDD * outputs[:, bit]
    for bit in range(4):
        table[f"v(xdut.a{bit})"] = VDD * address[:, bit]
    return table


def test_access_is_the_last_bit():
    delays = [3.0] * pattern.BITS
    delays[11] = 4.25
    figures = macro_check.access(access_table(delays), VDD)
    assert figures["access_ns"] == pytest.approx(4.25, abs=0.01)
    assert figures["sense_resolution_ns"] == pytest.approx(0.4, abs=0.01)


def test_access_does_not_halve_or_double():
    figures = macro_check.access(access_table([2.0] * pattern.BITS, resolution_ns=0.8), VDD)
    assert figures["access_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["sense_resolution_ns"] == pytest.approx(0.8, abs=0.01)


def test_controller_delays_take_the_latest_address_bit():
    figures = macro_check.access(access_table([3.0] * pattern.BITS, enable_ns=0.3, address_ns=(0.4, 0.9, 0.5, 0.45)), VDD)
    assert figures["clk_to_wl_en_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["address_lag_ns"] == pytest.approx(0.6, abs=0.01)
    figures = macro_check.access(access_table([3.0] * pattern.BITS, enable_ns=0.3, address_ns=(0.9, 0.4, 0.45, 0.5)), VDD)
    assert figures["address_lag_ns"] == pytest.approx(0.6, abs=0.01)


def test_an_address_ahead_of_wl_en_has_a_negative_lag():
    figures = macro_check.access(access_table([3.0] * pattern.BITS, enable_ns=0.6, address_ns=(0.2,) * 4), VDD)
    assert figures["address_lag_ns"] == pytest.approx(-0.4, abs=0.01)


def test_a_missing_wl_en_fails():
    table = access_table([3.0] * pattern.BITS)
    table["v(xdut.wl_en)"][:] = 0
    with pytest.raises(WaveformError):
        macro_check.access(table, VDD)


def test_a_bit_that_never_switches_fails():
    with pytest.raises(WaveformError):
        macro_check.access(access_table([3.0] * pattern.BITS, stuck_bit=5), VDD)


def current_table(bench, amps_a, amps_p):
    cycles, start, _, _ = pattern.BENCHES[bench]
    time = np.arange(0.0, pattern.edge(start, len(cycles)) + 0.01, 0.01) * NS
    return {"time": time, "v(clk)": VDD * ((time / NS % pattern.PERIOD_NS) < pattern.HIGH_NS),
            "i(vvdda)": np.full_like(time, -amps_a), "i(vvddp)": np.full_like(time, -amps_p)}


def test_read_current_adds_both_supplies():
    figures = macro_check.read_current(current_table("read_current", 40e-6, 160e-6), VDD)
    assert figures["supply_ua"] == pytest.approx(200.0)
    assert figures["vdda_ua"] == pytest.approx(40.0)
    assert figures["vddp_ua"] == pytest.approx(160.0)


def test_read_current_keeps_the_supplies_apart():
    figures = macro_check.read_current(current_table("read_current", 150e-6, 20e-6), VDD)
    assert figures["vdda_ua"] == pytest.approx(150.0)
    assert figures["vddp_ua"] == pytest.approx(20.0)


def test_standby_takes_the_array_supply_alone():
    figures = macro_check.standby(current_table("standby", 12e-6, 300e-6), VDD)
    assert figures["array_ua"] == pytest.approx(12.0)


def test_standby_window_ignores_the_writes():
    table = current_table("standby", 10e-6, 0)
    cycles, start, _, _ = pattern.BENCHES["standby"]
    table["i(vvdda)"][table["time"] < pattern.edge(start, 2) * NS] = -1e-3
    assert macro_check.standby(table, VDD)["array_ua"] == pytest.approx(10.0)
