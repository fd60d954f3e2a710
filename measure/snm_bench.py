# ==============================================================================
# snm_bench.py  figures of the snm bench from its sweep files
# ==============================================================================

import os
import sys
from pathlib import Path

from measure.snm import SweepError, load_sweep, read_snm, write_trip

Q, QB, BL, BLB = "v(xcell.q)", "v(xcell.qb)", "v(bl)", "v(blb)"
SWEEP = "v-sweep"


def butterfly(folder, prefix, supply):
    forced_q = load_sweep(folder / f"{prefix}_q.dat", [Q, QB])
    forced_qb = load_sweep(folder / f"{prefix}_qb.dat", [QB, Q])
    snm, _ = read_snm((forced_q[Q], forced_q[QB]), (forced_qb[QB], forced_qb[Q]), supply)
    return snm


def trip(folder, name, bitline, written, other, supply):
    columns = load_sweep(folder / name, [SWEEP, bitline, written, other])
    return write_trip(columns[SWEEP], columns[bitline], columns[written], columns[other], supply)


def main():
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_VDD" not in os.environ:
        raise SweepError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # Read SNM, half-VDD and full-rail bitlines
    half = butterfly(folder, "half", supply)
    full = butterfly(folder, "full", supply)

    # Write trip, both halves
    trip_q = trip(folder, "write_q.dat", BL, Q, QB, supply)
    trip_qb = trip(folder, "write_qb.dat", BLB, QB, Q, supply)

    print(f"read_snm_mv = {1e3 * half:.2f}")
    print(f"full_rail_snm_mv = {1e3 * full:.2f}")
    print(f"write_trip_mv = {1e3 * min(trip_q, trip_qb):.2f}")

    # A full-rail cell with no margin leaves the ratio undefined, so the
    # stretch figure is left out rather than given a made-up value.
    if full > 0:
        print(f"snm_gain = {half / full:.3f}")
    else:
        print("snm_gain not printed: full-rail read SNM is zero", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SweepError, ValueError) as error:
        print(f"snm_bench: {error}", file=sys.stderr)
        sys.exit(1)
