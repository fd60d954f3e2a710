# ==============================================================================
# test_macro_check.py  macro waveform measurements on made-up signals
# ==============================================================================

import numpy as np
import pytest

from measure import macro_check, pattern
from measure.waveform import WaveformError, average, crossing, read_table, rising_crossings

VDD = 1.8
NS = 1e-9


def synthetic(cycles, start_ns, flip_bit=None, flip_read=None, sae_extra=0, vbl_offset=0.0):
    """Ideal macro waveforms for a schedule: reads return the expected word after 5 ns."""
    stop = pattern.edge(start_ns, len(cycles))
    time = np.arange(0.0, stop + 0.01, 0.01) * NS
    table = {"time": time, "v(clk)": VDD * ((time / NS % pattern.PERIOD_NS) < pattern.HIGH_NS),
             "v(xdut.xcore.vbl)": np.full_like(time, VDD / 2 + vbl_offset), "v(xdut.xcore.sae)": np.zeros_like(time)}
    words = np.zeros((len(time), pattern.BITS))
    held, read_index = 0, 0
    for index, cycle in enumerate(cycles):
        begin = pattern.edge(start_ns, index)
        if not cycle.write and cycle.enable:
            value = cycle.data ^ ((1 << flip_bit) if read_index == flip_read else 0)
            read_index += 1
            words[time >= (begin + 5) * NS] = [(value >> bit) & 1 for bit in range(pattern.BITS)]
            for pulse in range(1 + sae_extra):
                on = (time >= (begin + 3 + 2 * pulse) * NS) & (time < (begin + 4 + 2 * pulse) * NS)
                table["v(xdut.xcore.sae)"][on] = VDD
    for bit in range(pattern.BITS):
        table[f"v(dout{bit})"] = VDD * words[:, bit]
        for node in macro_check.pair_nodes(bit):
            table[node] = np.full_like(time, VDD / 2 + vbl_offset)
    return table


def restore_ends(schedule):
    cycles, start = schedule
    return [(pattern.edge(start, index) - macro_check.VBL_SETTLE_NS) * NS for index in range(1, len(cycles) + 1)]


def offset_at(table, node, at, volts):
    """Move one node by volts over the last 0.2 ns before a time."""
    time = table["time"]
    table[node] = table[node] + volts * ((time > at - 0.2 * NS) & (time < at + 0.01 * NS))


@pytest.fixture
def schedule():
    cycles, start, _, _ = pattern.BENCHES["macro"]
    return cycles, start


def test_clean_pattern_has_no_errors(schedule, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    table = synthetic(*schedule)
    figures = macro_check.macro(table, macro_check.supply(table))
    assert figures["bit_errors"] == 0
    assert figures["sae_pulses_max"] == 1 and figures["sae_pulses_min"] == 1
    assert figures["vbl_restore_error_mv"] == pytest.approx(0, abs=1e-9)


def test_one_flipped_bit_is_one_error(schedule):
    table = synthetic(*schedule, flip_bit=7, flip_read=19)
    assert macro_check.macro(table, VDD)["bit_errors"] == 1


def test_double_sae_pulse_is_counted(schedule):
    table = synthetic(*schedule, sae_extra=1)
    assert macro_check.macro(table, VDD)["sae_pulses_max"] == 2


def test_vbl_error_sign_and_scale(schedule):
    for offset in (-0.025, 0.04):
        figures = macro_check.macro(synthetic(*schedule, vbl_offset=offset), VDD)
        assert figures["vbl_restore_error_mv"] == pytest.approx(1000 * abs(offset))
        assert figures["vbl_idle_error_mv"] == pytest.approx(1000 * abs(offset))


def test_output_between_levels_is_an_error(schedule):
    table = synthetic(*schedule)
    table["v(dout3)"] = np.full_like(table["time"], VDD / 2)
    reads = sum(1 for cycle in schedule[0] if not cycle.write)
    assert macro_check.macro(table, VDD)["bit_errors"] == reads


def test_short_run_fails(schedule):
    table = synthetic(*schedule)
    keep = table["time"] < 500 * NS
    with pytest.raises(WaveformError):
        macro_check.macro({name: values[keep] for name, values in table.items()}, VDD)


def test_clock_off_supply_fails(schedule, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    with pytest.raises(WaveformError):
        macro_check.supply(synthetic(*schedule))


def test_crossings_and_average():
    time = np.linspace(0, 10, 1001)
    value = np.where((time > 2) & (time < 4), 1.0, 0.0) + np.where(time > 7, 1.0, 0.0)
    assert rising_crossings(time, value, 0.5, 0, 10) == pytest.approx([2.005, 7.005], abs=0.01)
    assert crossing(time, value, 0.5, 3, 10, rising=False) == pytest.approx(4.0, abs=0.01)
    assert np.isnan(crossing(time, value, 0.5, 8, 10, rising=True))
    assert average(time, 2 * time, 0, 10) == pytest.approx(10.0)


def test_table_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(clk)\n0 0\n1e-9 1.8\n2e-9 0\n")
    assert read_table(good)["v(clk)"][1] == 1.8
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk)\n0 0\n1e-9 x\n2e-9 0\n")
    for path in (garbled, tmp_path / "missing.txt"):
        with pytest.raises(WaveformError):
            read_table(path)
    short = tmp_path / "short.txt"
    short.write_text("time v(clk)\n0 0 7\n1e-9 1.8 7\n")
    with pytest.raises(WaveformError):
        read_table(short)


def test_pair_residue_known_answer(schedule):
    table = synthetic(*schedule, vbl_offset=0.02)
    at = restore_ends(schedule)[20]
    bl, blb = macro_check.pair_nodes(5)
    offset_at(table, bl, at, 0.005)
    offset_at(table, blb, at, -0.005)
    assert macro_check.macro(table, VDD)["pair_residue_mv"] == pytest.approx(10.0, abs=1e-6)


def test_pair_residue_ignores_the_access_phase(schedule):
    table = synthetic(*schedule)
    time = table["time"]
    bl = macro_check.pair_nodes(3)[0]
    table[bl] = np.where((time / NS % pattern.PERIOD_NS) < pattern.HIGH_NS, 0.0, VDD / 2)
    assert macro_check.macro(table, VDD)["pair_residue_mv"] == pytest.approx(0, abs=1e-6)


def test_pair_residue_picks_the_worst_in_both_orders(schedule):
    ends = restore_ends(schedule)
    bl, blb = macro_check.pair_nodes(2)[0], macro_check.pair_nodes(9)[1]
    for first, second in ((0.004, -0.009), (-0.009, 0.004)):
        table = synthetic(*schedule)
        offset_at(table, bl, ends[3], first)
        offset_at(table, blb, ends[30], second)
        assert macro_check.macro(table, VDD)["pair_residue_mv"] == pytest.approx(9.0, abs=1e-6)


def test_pair_residue_common_offset_from_vbl(schedule):
    table = synthetic(*schedule)
    bl, blb = macro_check.pair_nodes(15)
    at = restore_ends(schedule)[-1]
    offset_at(table, bl, at, 0.006)
    offset_at(table, blb, at, 0.006)
    assert macro_check.macro(table, VDD)["pair_residue_mv"] == pytest.approx(6.0, abs=1e-6)


def test_pair_residue_missing_or_garbled_node_fails(schedule):
    node = macro_check.pair_nodes(11)[1]
    missing = synthetic(*schedule)
    del missing[node]
    garbled = synthetic(*schedule)
    garbled[node] = garbled[node].copy()
    garbled[node][len(garbled[node]) // 2] = np.nan
    truncated = synthetic(*schedule)
    truncated[node] = truncated[node][:100]
    for table in (missing, garbled, truncated):
        with pytest.raises(WaveformError):
            macro_check.macro(table, VDD)
