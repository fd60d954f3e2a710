# ==============================================================================
# blocks.py  figures of the access model's block runs
# ==============================================================================

import math

import numpy as np

from measure.waveform import WaveformError, crossing, sample

_integral = getattr(np, "trapezoid", None) or np.trapz


def _need(table, *names):
    for name in names:
        if name not in table:
            raise WaveformError(f"{name} was not saved")


def _after(time, trace, level, start, stop, rising, what):
    found = crossing(time, trace, level, start, stop, rising)
    if not found > start:
        raise WaveformError(f"{what} did not cross {level:.3f} V between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return found


def charge_fc(time, current, start, stop):
    """Charge that a source delivers between two times; ngspice counts current into its plus node."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise WaveformError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return -1e15 * float(_integral(current[inside], time[inside]))


# ------------------------------------------------------------------------------
# Controller and row path
# ------------------------------------------------------------------------------

SHAPE_NS = (-0.4, -0.3, -0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.2)


def edge_shape(table, name, vdd, at):
    """A rising edge as (time from its half-supply crossing in ns, share of the supply) pairs."""
    time = table["time"]
    return tuple((offset, min(1.0, max(0.0, sample(time, table[name], at + offset * 1e-9) / vdd)))
                 for offset in SHAPE_NS)


def path_delays(table, vdd, reads):
    """Clock to wl_en, wl_en to the selected row and wl_en to sae, the worst of each over the reads.

    reads holds (clock edge in s, end of the cycle in s, row).
    """
    _need(table, "time", "v(clk)", "v(wl_en)", "v(sae)")
    time, half = table["time"], vdd / 2
    enable, row, sense, slew, cut, shapes = [], [], [], [], [], []
    for edge, stop, line in reads:
        name = f"v(wl{line})"
        _need(table, name)
        clock = _after(time, table["v(clk)"], half, edge - 1e-9, stop, True, "clk")
        enabled = _after(time, table["v(wl_en)"], half, clock, stop, True, "wl_en")
        enable.append(enabled - clock)
        # A row that never opens leaves the cell no time to discharge its bitline
        opened = crossing(time, table[name], half, enabled, stop, rising=True)
        row.append(opened - enabled if opened > enabled else math.inf)
        fire = _after(time, table["v(sae)"], half, enabled, stop, True, "sae")
        sense.append(fire - enabled)
        low = _after(time, table["v(sae)"], 0.2 * vdd, enabled, fire + 1e-12, True, "sae")
        slew.append(_after(time, table["v(sae)"], 0.8 * vdd, fire - 1e-12, stop, True, "sae") - low)
        if opened > enabled:
            cut.append(_after(time, table[name], half, opened, stop, False, f"wl{line}") - fire)
        shapes.append(edge_shape(table, "v(sae)", vdd, fire))
    if not reads:
        raise WaveformError("the schedule holds no read")
    return {"clock_to_enable_ns": 1e9 * max(enable), "enable_to_row_ns": 1e9 * max(row),
            "enable_to_sae_ns": 1e9 * max(sense), "sae_rise_ns": 1e9 * max(slew),
            "sae_to_cut_ns": 1e9 * max(cut, default=0.0), "sae_shape": shapes[slew.index(max(slew))]}


def cycle_waveforms(table, names, begin, stop, step=10e-12, tolerance=1e-3):
    """Each named trace over one cycle as (ns from begin, volts) points, for a run that replays it.

    The trace is sampled every step, and points that lie within tolerance of the line through their
    neighbours are dropped, so flat stretches keep only their ends.
    """
    _need(table, "time", *names)
    time = table["time"]
    if not (time[0] <= begin < stop <= time[-1] + step / 2):
        raise WaveformError(f"the run does not cover {begin * 1e9:.2f} to {stop * 1e9:.2f} ns")
    grid = np.arange(begin, min(stop, time[-1]) + step / 2, step)
    found = {}
    for name in names:
        levels = np.interp(grid, time, table[name])
        keep = [0]
        for index in range(1, len(grid) - 1):
            last = keep[-1]
            share = (grid[index] - grid[last]) / (grid[index + 1] - grid[last])
            line = levels[last] + share * (levels[index + 1] - levels[last])
            if abs(levels[index] - line) > tolerance:
                keep.append(index)
        keep.append(len(grid) - 1)
        found[name] = tuple((1e9 * (grid[index] - begin), float(levels[index])) for index in keep)
    return found


# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------

def sense_points(table, vdd, reads):
    """Bitline signal at sae, sae to decision and decision to q for each read.

    reads holds (start in s, end in s, value that q must take).
    """
    _need(table, "time", "v(sae)", "v(bl)", "v(blb)", "v(set_b)", "v(rst_b)", "v(q)")
    time, half = table["time"], vdd / 2
    points, outputs = [], []
    for start, stop, value in reads:
        fire = _after(time, table["v(sae)"], half, start, stop, True, "sae")
        signal = abs(sample(time, table["v(bl)"], fire) - sample(time, table["v(blb)"], fire))
        falls = [crossing(time, table[node], half, fire, stop, rising=False) for node in ("v(set_b)", "v(rst_b)")]
        decided = min((fall for fall in falls if fall == fall), default=math.nan)
        if not decided > fire:
            raise WaveformError(f"the sense amplifier did not decide in the read at {start * 1e9:.1f} ns")
        landed = _after(time, table["v(q)"], half, decided, stop, bool(value), "q")
        points.append((1000 * signal, 1e9 * (decided - fire)))
        outputs.append(1e9 * (landed - decided))
    return points, outputs


def bitline_capacitance_ff(table, start, stop, charge_fc_taken):
    """Pair capacitance from the differential step that a known charge leaves on bl."""
    _need(table, "time", "v(bl)", "v(blb)")
    time = table["time"]
    before = sample(time, table["v(bl)"], start) - sample(time, table["v(blb)"], start)
    after = sample(time, table["v(bl)"], stop) - sample(time, table["v(blb)"], stop)
    step = before - after
    if not step > 0.005:
        raise WaveformError(f"the bitline moved {1000 * step:.2f} mV for {charge_fc_taken} fC")
    return charge_fc_taken / step


def port_loads_ff(table, vdd, edges):
    """Effective capacitance of each port from the charge its source delivers over one rising edge.

    edges maps a port to (source current column, start in s, end in s).
    """
    loads = {}
    for port, (column, start, stop) in edges.items():
        _need(table, "time", column)
        loads[port] = charge_fc(table["time"], table[column], start, stop) / vdd
        if not loads[port] > 0:
            raise WaveformError(f"port {port} drew {loads[port]:.3g} fF")
    return loads


def cell_currents_ua(table, sources, windows):
    """Read current of each cell: what its bitline sources deliver at the end of its row pulse, less the idle level.

    sources are current columns, windows (row on in s, sample in s, idle sample in s).
    """
    _need(table, "time", *sources)
    time, found = table["time"], []
    for source in sources:
        for _, at, idle in windows:
            current = -(sample(time, table[source], at) - sample(time, table[source], idle))
            found.append(1e6 * current)
    if not found or min(found) <= 0:
        raise WaveformError("a cell drew no read current")
    return found
