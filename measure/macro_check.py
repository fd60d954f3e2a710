# ==============================================================================
# macro_check.py  figures of the macro-level benches from their waveforms
# ==============================================================================
"""Print the figures of a macro-level bench as name = value lines.

    python3 -m measure.macro_check BENCH      (in a run folder, or with SIGNOFF_DIR set)
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import pattern
from measure.waveform import WaveformError, logic_level, rising_crossings, sample, read_table, crossing, average

NS = 1e-9
VBL_SETTLE_NS = 0.05      # VBL is read this long before a rising edge
CLOCK_TOLERANCE = 0.02    # clock amplitude may differ from vdd by this share


def supply(table):
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise WaveformError("SIGNOFF_VDD is not set")
    seen = max(table["v(clk)"])
    if abs(seen - vdd) > CLOCK_TOLERANCE * vdd:
        raise WaveformError(f"the clock swings to {seen:.3f} V, not to the supply {vdd:.3f} V")
    return vdd


def word_at(table, at, vdd):
    """The output word at a time, with None for a bit that is between levels."""
    bits = [logic_level(sample(table["time"], table[f"v(dout{bit})"], at), vdd) for bit in range(pattern.BITS)]
    return bits


def read_errors(table, cycles, start_ns, vdd):
    errors = 0
    for index, cycle in enumerate(cycles):
        if cycle.write or not cycle.enable:
            continue
        at = (pattern.edge(start_ns, index) + pattern.SAMPLE_NS) * NS
        for bit, level in enumerate(word_at(table, at, vdd)):
            errors += level != (cycle.data >> bit) & 1
    return errors


def sae_pulses(table, cycles, start_ns, vdd):
    counts = []
    for index, cycle in enumerate(cycles):
        if cycle.write or not cycle.enable:
            continue
        begin = pattern.edge(start_ns, index) * NS
        counts.append(len(rising_crossings(table["time"], table["v(xdut.xcore.sae)"], vdd / 2, begin, begin + pattern.PERIOD_NS * NS)))
    if not counts:
        raise WaveformError("the schedule holds no read")
    return min(counts), max(counts)


def vbl_errors(table, cycles, start_ns, vdd):
    """Worst distance of VBL from vdd/2 when idle before the first cycle, and after each restore phase."""
    time, vbl = table["time"], table["v(xdut.xcore.vbl)"]
    idle = abs(sample(time, vbl, (start_ns - VBL_SETTLE_NS) * NS) - vdd / 2)
    restore = [abs(sample(time, vbl, (pattern.edge(start_ns, index) - VBL_SETTLE_NS) * NS) - vdd / 2) for index in range(1, len(cycles) + 1)]
    return 1000 * idle, 1000 * max(restore)


def pair_nodes(bit):
    return [f"v(xdut.xcore.xcol{bit}.{node})" for node in ("bl", "blb")]


def pair_residue(table, cycles, start_ns):
    """Worst spread of each bitline pair, and of every bitline from VBL, at the end of each restore phase."""
    time, vbl = table["time"], table["v(xdut.xcore.vbl)"]
    nodes = [pair_nodes(bit) for bit in range(pattern.BITS)]
    for name in [node for column in nodes for node in column]:
        if name not in table:
            raise WaveformError(f"{name} was not saved")
        if len(table[name]) != len(time) or not np.all(np.isfinite(table[name])):
            raise WaveformError(f"{name} is not a whole waveform")
    worst = 0.0
    for index in range(1, len(cycles) + 1):
        at = (pattern.edge(start_ns, index) - VBL_SETTLE_NS) * NS
        rail = sample(time, vbl, at)
        for bl, blb in nodes:
            levels = [sample(time, table[node], at) for node in (bl, blb)]
            spreads = [levels[0] - levels[1]] + [level - rail for level in levels]
            worst = max(worst, max(abs(spread) for spread in spreads))
    return 1000 * worst


def macro(table, vdd):
    cycles, start_ns, _, _ = pattern.BENCHES["macro"]
    low, high = sae_pulses(table, cycles, start_ns, vdd)
    idle, restore = vbl_errors(table, cycles, start_ns, vdd)
    return {"bit_errors": read_errors(table, cycles, start_ns, vdd), "sae_pulses_max": high, "sae_pulses_min": low,
            "vbl_idle_error_mv": idle, "vbl_restore_error_mv": restore,
            "pair_residue_mv": pair_residue(table, cycles, start_ns)}


def controller_delays(table, begin, stop, clock, vdd):
    """Clock edge to wl_en, and the latest address bit that moves after wl_en, in one cycle."""
    time = table["time"]
    enable = crossing(time, table["v(xdut.wl_en)"], vdd / 2, clock, stop, rising=True)
    if not enable > clock:
        raise WaveformError(f"wl_en did not rise in the read at {begin / NS:.0f} ns")
    moves = []
    for bit in range(4):
        trace = table[f"v(xdut.a{bit})"]
        before, after = logic_level(sample(time, trace, begin), vdd), logic_level(sample(time, trace, stop), vdd)
        if before is None or after is None:
            raise WaveformError(f"address bit a{bit} is between levels in the read at {begin / NS:.0f} ns")
        if before != after:
            moves.append(crossing(time, trace, vdd / 2, begin, stop, rising=bool(after)))
    lag = max(moves) - enable if moves else -math.inf
    return enable - clock, lag


def access(table, vdd):
    """Clock edge to the last output bit at vdd/2, over reads that flip every bit of the previous read."""
    cycles, start_ns, _, _ = pattern.BENCHES["access"]
    time, worst, resolution, previous = table["time"], 0.0, 0.0, None
    enable_worst, lag_worst = 0.0, -math.inf
    for index, cycle in enumerate(cycles):
        if cycle.write:
            continue
        begin = pattern.edge(start_ns, index) * NS
        stop = begin + pattern.PERIOD_NS * NS
        clock = crossing(time, table["v(clk)"], vdd / 2, begin - 1 * NS, stop, rising=True)
        fire = crossing(time, table["v(xdut.xcore.sae)"], vdd / 2, begin, stop, rising=True)
        falls = [crossing(time, table[node], vdd / 2, fire, stop, rising=False)
                 for node in ("v(xdut.xcore.xcol0.set_b)", "v(xdut.xcore.xcol0.rst_b)")]
        decided = min((fall for fall in falls if fall == fall), default=math.nan)
        if not decided - fire >= 0:
            raise WaveformError(f"the sense amplifier of bit 0 did not resolve in the read at {begin / NS:.0f} ns")
        resolution = max(resolution, decided - fire)
        enable, lag = controller_delays(table, begin, stop, clock, vdd)
        enable_worst, lag_worst = max(enable_worst, enable), max(lag_worst, lag)
        if previous is not None:
            if previous != pattern.inverse(cycle.data):
                raise WaveformError("the schedule has a read that does not flip every bit")
            for bit in range(pattern.BITS):
                rising = bool((cycle.data >> bit) & 1)
                landed = crossing(time, table[f"v(dout{bit})"], vdd / 2, clock, stop, rising)
                if not landed > clock:
                    raise WaveformError(f"dout{bit} did not switch in the read at {begin / NS:.0f} ns")
                worst = max(worst, landed - clock)
        previous = cycle.data
    if lag_worst == -math.inf:
        raise WaveformError("no address bit moved in any read")
    return {"access_ns": worst / NS, "sense_resolution_ns": resolution / NS,
            "clk_to_wl_en_ns": enable_worst / NS, "address_lag_ns": lag_worst / NS}


def read_current(table, vdd):
    """Average supply current of the macro over the back-to-back reads."""
    cycles, start_ns, _, _ = pattern.BENCHES["read_current"]
    reads = [index for index, cycle in enumerate(cycles) if not cycle.write]
    begin, stop = pattern.edge(start_ns, reads[0]) * NS, pattern.edge(start_ns, reads[-1] + 1) * NS
    array = -1e6 * average(table["time"], table["i(vvdda)"], begin, stop)
    periphery = -1e6 * average(table["time"], table["i(vvddp)"], begin, stop)
    return {"supply_ua": array + periphery, "vdda_ua": array, "vddp_ua": periphery}


def standby(table, vdd):
    """Average array supply current over the last two idle cycles."""
    cycles, start_ns, _, _ = pattern.BENCHES["standby"]
    begin, stop = pattern.edge(start_ns, len(cycles) - 2) * NS, pattern.edge(start_ns, len(cycles)) * NS
    if any(cycle.enable for cycle in cycles[-2:]):
        raise WaveformError("the standby window holds an access")
    return {"array_ua": -1e6 * average(table["time"], table["i(vvdda)"], begin, stop)}


FIGURES = {"macro": macro, "access": access, "read_current": read_current, "standby": standby}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in FIGURES:
        print(f"usage: python3 -m measure.macro_check {{{'|'.join(FIGURES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / f"{bench}.txt")
        figures = FIGURES[bench](table, supply(table))
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
