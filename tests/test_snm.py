# ==============================================================================
# test_snm.py  SNM extractor and write trip finder
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.snm import SweepError, load_sweep, read_snm, write_trip

SUPPLY = 1.5
POINTS = 301


# ------------------------------------------------------------------------------
# Analytic curves
# ------------------------------------------------------------------------------

def step_inverter(threshold, supply=SUPPLY, points=POINTS):
    """Ideal inverter switching at threshold, drawn with a vertical edge."""
    sweep = np.linspace(0.0, supply, points)
    below, above = sweep[sweep < threshold], sweep[sweep > threshold]
    inputs = np.concatenate([below, [threshold, threshold], above])
    outputs = np.concatenate([np.full(below.size, supply), [supply, 0.0], np.zeros(above.size)])
    return inputs, outputs


def linear_inverter(gain, threshold=SUPPLY / 2, supply=SUPPLY, points=POINTS):
    """Inverter of constant gain about threshold, clipped to the rails."""
    sweep = np.linspace(0.0, supply, points)
    corners = threshold + np.array([threshold - supply, threshold]) / gain
    sweep = np.union1d(sweep, corners[(corners > 0) & (corners < supply)])
    return sweep, np.clip(threshold - gain * (sweep - threshold), 0.0, supply)


def largest_squares(first, second, supply=SUPPLY, steps=301):
    """Brute-force side of the largest axis-aligned square in each lobe.

    The first curve gives qb = f(q) and the second q = g(qb). A square in the
    upper-left lobe needs its lower-left corner right of g and its upper-right
    corner under f. The lower-right lobe is the reverse.
    """
    def f(x):
        return np.interp(x, *first)

    def g(y):
        return np.interp(y, *second)

    grid = np.linspace(0.0, supply, steps)
    left, bottom = (axis.ravel() for axis in np.meshgrid(grid, grid))
    lobes = ((left >= g(bottom), lambda side: bottom + side <= f(left + side)),
             (bottom >= f(left), lambda side: left + side <= g(bottom + side)))

    sides = []
    for start, fits in lobes:
        low, high = np.zeros(left.size), np.full(left.size, supply)
        for _ in range(40):
            middle = (low + high) / 2
            ok = fits(middle) & (left + middle <= supply) & (bottom + middle <= supply)
            low, high = np.where(ok, middle, low), np.where(ok, high, middle)
        sides.append(float(np.max(np.where(start, low, 0.0))))
    return tuple(sides)


# ------------------------------------------------------------------------------
# Read SNM
# ------------------------------------------------------------------------------

def test_ideal_steps_give_half_supply():
    curve = step_inverter(SUPPLY / 2)
    snm, lobes = read_snm(curve, curve, SUPPLY)
    assert snm == pytest.approx(SUPPLY / 2, abs=1e-6)
    assert lobes == pytest.approx((SUPPLY / 2, SUPPLY / 2), abs=1e-6)


@pytest.mark.parametrize("gain", [2.0, 4.0, 10.0])
def test_linear_inverters_match_hand_result(gain):
    # The square touches the top rail and the slope of the other inverter:
    # side = VDD/2 * (1 - 1/gain).
    curve = linear_inverter(gain)
    snm, _ = read_snm(curve, curve, SUPPLY)
    assert snm == pytest.approx(SUPPLY / 2 * (1 - 1 / gain), abs=1e-6)


def test_unequal_lobes_both_orders():
    # Steps at 0.9 V (first) and 0.75 V (second): the upper-left lobe is the
    # box [0, 0.9] x [0.75, 1.5] and the lower-right lobe [0.9, 1.5] x [0, 0.75].
    first, second = step_inverter(0.9), step_inverter(0.75)

    snm, lobes = read_snm(first, second, SUPPLY)
    assert lobes == pytest.approx((0.75, 0.60), abs=1e-6)
    assert snm == pytest.approx(0.60, abs=1e-6)

    # Swapping the curves mirrors the butterfly about q = qb.
    snm, lobes = read_snm(second, first, SUPPLY)
    assert lobes == pytest.approx((0.60, 0.75), abs=1e-6)
    assert snm == pytest.approx(0.60, abs=1e-6)


def test_lower_lobe_reported_when_it_is_upper_left():
    first, second = step_inverter(0.6), step_inverter(0.75)
    snm, lobes = read_snm(first, second, SUPPLY)
    assert lobes == pytest.approx((0.60, 0.75), abs=1e-6)
    assert snm == pytest.approx(0.60, abs=1e-6)
    assert read_snm(second, first, SUPPLY)[0] == pytest.approx(0.60, abs=1e-6)


def test_monostable_cell_gives_zero():
    # Below unity gain the curves meet once, at a single stable point.
    first = linear_inverter(0.8)
    snm, _ = read_snm(first, first, SUPPLY)
    assert snm == 0.0


def test_descending_sweep_is_accepted():
    sweep, output = linear_inverter(4.0)
    forward = read_snm((sweep, output), (sweep, output), SUPPLY)[0]
    backward = read_snm((sweep[::-1], output[::-1]), (sweep, output), SUPPLY)[0]
    assert backward == pytest.approx(forward, abs=1e-9)


def test_truncated_sweep_fails():
    sweep, output = linear_inverter(4.0)
    keep = sweep <= 1.0
    with pytest.raises(SweepError, match="spans"):
        read_snm((sweep[keep], output[keep]), (sweep, output), SUPPLY)
    with pytest.raises(SweepError, match="spans"):
        read_snm((sweep, output), (sweep[keep], output[keep]), SUPPLY)


def test_curves_that_do_not_cross_fail():
    # A flat output above the rail against one below ground: the curves
    # overlap in the rotated frame but never meet.
    sweep = np.linspace(0.0, SUPPLY, POINTS)
    high, low = (sweep, np.full_like(sweep, SUPPLY + 0.2)), (sweep, np.full_like(sweep, -0.2))
    with pytest.raises(SweepError, match="do not cross"):
        read_snm(high, low, SUPPLY)
    with pytest.raises(SweepError, match="do not cross"):
        read_snm(high, high, SUPPLY)


def test_mismatched_lengths_fail():
    sweep, output = linear_inverter(4.0)
    with pytest.raises(SweepError):
        read_snm((sweep, output[:-1]), (sweep, output), SUPPLY)


# ------------------------------------------------------------------------------
# Write trip
# ------------------------------------------------------------------------------

def write_sweep(trip, supply=SUPPLY, points=POINTS):
    sweep = np.linspace(supply, 0.0, points)
    bitline = 0.9 * sweep
    written = np.where(bitline > trip, supply, 0.05)
    return sweep, bitline, written, supply - written


def test_write_trip_on_bitline_node():
    sweep, bitline, written, other = write_sweep(0.40)
    # The source sits 10% above the bitline node, so a trip read on the
    # source would land near 0.44 V.
    assert write_trip(sweep, bitline, written, other, SUPPLY) == pytest.approx(0.40, abs=0.005)


def test_write_trip_ignores_a_one_point_jump():
    sweep, bitline, written, other = write_sweep(0.40)
    written[1], other[1] = other[1], written[1]
    assert write_trip(sweep, bitline, written, other, SUPPLY) == pytest.approx(0.40, abs=0.005)


def test_write_trip_never_flips_gives_zero():
    sweep, bitline, written, other = write_sweep(-1.0)
    assert write_trip(sweep, bitline, written, other, SUPPLY) == 0.0


def test_write_trip_wrong_start_fails():
    sweep, bitline, written, other = write_sweep(0.40)
    with pytest.raises(SweepError, match="start"):
        write_trip(sweep, bitline, other, written, SUPPLY)


def test_write_trip_truncated_or_rising_fails():
    sweep, bitline, written, other = write_sweep(0.40)
    with pytest.raises(SweepError, match="spans"):
        write_trip(sweep[:150], bitline[:150], written[:150], other[:150], SUPPLY)
    with pytest.raises(SweepError, match="down"):
        write_trip(sweep[::-1], bitline[::-1], written[::-1], other[::-1], SUPPLY)


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def write_file(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row)
                                                        for row in rows) + "\n")


def test_load_sweep_reads_named_columns(tmp_path):
    sweep, output = linear_inverter(4.0)
    path = tmp_path / "half_q.dat"
    write_file(path, ["v-sweep", "v(xcell.q)", "v(xcell.qb)"], zip(sweep, sweep, output))
    columns = load_sweep(path, ["v(xcell.qb)", "v(xcell.q)"])
    assert np.allclose(columns["v(xcell.q)"], sweep)
    assert np.allclose(columns["v(xcell.qb)"], output)


def test_load_sweep_empty_garbled_missing(tmp_path):
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(SweepError, match="empty"):
        load_sweep(empty, ["v(xcell.q)"])

    sweep, output = linear_inverter(4.0)
    garbled = tmp_path / "garbled.dat"
    write_file(garbled, ["v-sweep", "v(xcell.q)", "v(xcell.qb)"], zip(sweep, sweep, output))
    text = garbled.read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    garbled.write_text("\n".join(text) + "\n")
    with pytest.raises(SweepError, match="unreadable"):
        load_sweep(garbled, ["v(xcell.q)"])

    short_row = tmp_path / "short_row.dat"
    short_row.write_text(garbled.read_text().replace(text[40], " ".join(text[40].split()[:2])))
    with pytest.raises(SweepError, match="header"):
        load_sweep(short_row, ["v(xcell.q)"])

    with pytest.raises(SweepError, match="no column"):
        write_file(garbled, ["v-sweep", "v(xcell.q)", "v(xcell.qb)"], zip(sweep, sweep, output))
        load_sweep(garbled, ["v(bl)"])

    with pytest.raises(SweepError):
        load_sweep(tmp_path / "absent.dat", ["v(xcell.q)"])


@pytest.mark.parametrize("order", ["forward", "swapped"])
def test_unequal_linear_lobes_match_brute_force(order):
    first, second = linear_inverter(3.0, 0.85), linear_inverter(5.0, 0.70)
    if order == "swapped":
        first, second = second, first
    snm, lobes = read_snm(first, second, SUPPLY)
    expected = largest_squares(first, second)
    assert lobes == pytest.approx(expected, abs=0.01)
    assert abs(lobes[0] - lobes[1]) > 0.05
    assert snm == pytest.approx(min(expected), abs=0.01)


# ------------------------------------------------------------------------------
# Bench script
# ------------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]
Q, QB, BL, BLB = "v(xcell.q)", "v(xcell.qb)", "v(bl)", "v(blb)"


def write_bench_files(folder, trip_q, trip_qb):
    half, full = linear_inverter(10.0), linear_inverter(4.0)
    for prefix, (sweep, output) in (("half", half), ("full", full)):
        write_file(folder / f"{prefix}_q.dat", ["v-sweep", Q, QB], zip(sweep, sweep, output))
        write_file(folder / f"{prefix}_qb.dat", ["v-sweep", QB, Q], zip(sweep, sweep, output))
    for name, bitline_name, trip in (("write_q.dat", BL, trip_q), ("write_qb.dat", BLB, trip_qb)):
        sweep, bitline, written, other = write_sweep(trip)
        columns = [sweep, bitline, written, other] if name == "write_q.dat" else [sweep, bitline, other, written]
        write_file(folder / name, ["v-sweep", bitline_name, Q, QB], zip(*columns))


def run_bench(folder):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(SUPPLY), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "measure.snm_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("trips", [(0.40, 0.30), (0.30, 0.40)])
def test_bench_prints_figures_and_lower_trip(tmp_path, trips):
    write_bench_files(tmp_path, *trips)
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["read_snm_mv"]) == pytest.approx(675.0, abs=0.1)
    assert float(figures["full_rail_snm_mv"]) == pytest.approx(562.5, abs=0.1)
    assert float(figures["snm_gain"]) == pytest.approx(1.2, abs=0.001)
    assert float(figures["write_trip_mv"]) == pytest.approx(300.0, abs=5.0)


def test_bench_fails_on_missing_file(tmp_path):
    write_bench_files(tmp_path, 0.40, 0.30)
    (tmp_path / "full_qb.dat").unlink()
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout
