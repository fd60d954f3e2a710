# ==============================================================================
# snm.py  read SNM and write trip of the 6T cell
# ==============================================================================
"""Static noise margin and write trip voltage from DC sweeps of the cell.

The read SNM is the side of the largest square that fits inside each lobe of
the butterfly, found in coordinates rotated by 45 degrees (Seevinck, List and
Lohstroh, "Static-Noise Margin Analysis of MOS SRAM Cells", IEEE JSSC 22(5),
1987). The same construction is described in "Analysis of Read Margin
Improvement for Low Voltage SRAM Composed of Nano-Scale MOSFETs with Ideal
Subthreshold Factor and Small Variability", section 3.
"""

import math

import numpy as np

MIN_POINTS = 20
SPAN_TOLERANCE = 0.02
SIGN_TOLERANCE = 1e-6


class SweepError(ValueError):
    """A sweep file or curve that cannot give a margin."""


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def load_sweep(path, names):
    """Return the named columns of an ngspice wrdata file as arrays.

    The file must hold one header row of vector names (wr_vecnames) and at
    least MIN_POINTS rows of finite numbers, all of the same length.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from error
    if not lines:
        raise SweepError(f"{path}: empty file")

    header, rows = lines[0], lines[1:]
    if len(rows) < MIN_POINTS:
        raise SweepError(f"{path}: {len(rows)} rows, at least {MIN_POINTS} expected")
    if any(len(row) != len(header) for row in rows):
        raise SweepError(f"{path}: rows do not match the {len(header)} header columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise SweepError(f"{path}: unreadable number ({error})") from error
    if not np.all(np.isfinite(table)):
        raise SweepError(f"{path}: non-finite value")

    columns = {}
    for name in names:
        if name not in header:
            raise SweepError(f"{path}: no column {name} in {' '.join(header)}")
        columns[name] = table[:, header.index(name)]
    return columns


def check_span(sweep, supply, what="sweep"):
    """Raise unless sweep runs monotonically from one rail to the other."""
    sweep = np.asarray(sweep, dtype=float)
    if sweep.size < MIN_POINTS:
        raise SweepError(f"{what}: {sweep.size} points, at least {MIN_POINTS} expected")
    tolerance = SPAN_TOLERANCE * supply
    if sweep.min() > tolerance or sweep.max() < supply - tolerance:
        raise SweepError(f"{what}: spans {sweep.min():.3f} to {sweep.max():.3f} V, "
                         f"not 0 to {supply:.3f} V")
    steps = np.diff(sweep)
    if not (np.all(steps >= 0) or np.all(steps <= 0)):
        raise SweepError(f"{what}: not monotonic")


# ------------------------------------------------------------------------------
# Read SNM
# ------------------------------------------------------------------------------

def _rotated(x, y):
    u = (x - y) / math.sqrt(2.0)
    v = (x + y) / math.sqrt(2.0)
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise SweepError("transfer curve folds back in the rotated frame")
    return u, v


def read_snm(first, second, supply):
    """Return (snm, (upper_left, lower_right)) of a butterfly, in volts.

    first and second are (input, output) pairs of the two half-cell transfer
    curves. first is drawn as (q, qb) = (input, output) and second as
    (q, qb) = (output, input). Each input must span 0 to supply. A lobe that
    has collapsed counts as zero, so a monostable cell gives zero.
    """
    curves = []
    for number, (sweep, response) in enumerate((first, second), start=1):
        sweep = np.asarray(sweep, dtype=float)
        response = np.asarray(response, dtype=float)
        if sweep.shape != response.shape or sweep.ndim != 1:
            raise SweepError(f"curve {number}: input and output differ in shape")
        if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(response))):
            raise SweepError(f"curve {number}: non-finite value")
        check_span(sweep, supply, f"curve {number} input")
        curves.append((sweep, response))

    (x_first, y_first), (y_second, x_second) = curves
    u_first, v_first = _rotated(x_first, y_first)
    u_second, v_second = _rotated(x_second, y_second)

    # Common grid: every vertex of either curve inside the overlap, so the
    # largest difference of the two piecewise-linear curves is on the grid.
    low, high = max(u_first[0], u_second[0]), min(u_first[-1], u_second[-1])
    if high <= low:
        raise SweepError("curves do not cross, nor overlap in the rotated frame")
    grid = np.union1d(u_first, u_second)
    grid = grid[(grid >= low) & (grid <= high)]
    difference = np.interp(grid, u_first, v_first) - np.interp(grid, u_second, v_second)

    # Classify samples by sign, ignoring numerical noise where curves meet.
    tolerance = SIGN_TOLERANCE * supply
    sign = np.where(difference > tolerance, 1, np.where(difference < -tolerance, -1, 0))
    signed = np.flatnonzero(sign)
    if signed.size == 0 or np.all(sign[signed] == sign[signed[0]]):
        raise SweepError("curves do not cross")

    # A metastable point is where the first curve passes from above the
    # second to below it, and stable points cross the other way. Low-gain
    # inverters can add a third stable point near the middle, so each state is
    # bounded by the metastable point nearest to it.
    falling = [k for k, m in zip(signed[:-1], signed[1:]) if sign[k] > 0 and sign[m] < 0]
    if not falling:
        return 0.0, (0.0, 0.0)
    first, last = falling[0], falling[-1]

    upper_left = max(float(difference[: first + 1].max()), 0.0) / math.sqrt(2.0)
    lower_right = max(float(-difference[last + 1:].min()), 0.0) / math.sqrt(2.0)
    return min(upper_left, lower_right), (upper_left, lower_right)


# ------------------------------------------------------------------------------
# Write trip
# ------------------------------------------------------------------------------

def write_trip(sweep, bitline, written, other, supply):
    """Return the bitline voltage at which the cell flips, in volts.

    The bitline source sweeps from supply down to 0 while the node written
    starts high. The trip is interpolated on the bitline node where the
    written node falls below the other node for the rest of the sweep. A cell
    that never flips gives 0.
    """
    sweep, bitline, written, other = (np.asarray(a, dtype=float)
                                      for a in (sweep, bitline, written, other))
    if not (sweep.shape == bitline.shape == written.shape == other.shape) or sweep.ndim != 1:
        raise SweepError("write sweep columns differ in length")
    check_span(sweep, supply, "write sweep")
    if sweep[0] < sweep[-1]:
        raise SweepError("write sweep must run from the supply down to 0")

    held = written - other
    if held[0] <= 0:
        raise SweepError("cell does not start with the written node high")
    # Newton can jump to the other stable state for one point and come back,
    # so the trip is taken after the last point at which the cell still holds.
    if held[-1] > 0:
        return 0.0
    before = int(np.flatnonzero(held > 0)[-1])
    after = before + 1
    fraction = held[before] / (held[before] - held[after])
    return float(bitline[before] + fraction * (bitline[after] - bitline[before]))
