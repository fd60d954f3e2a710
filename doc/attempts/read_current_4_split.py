# ==============================================================================
# read_current_4_split.py  supply sensors for the first way's current split
# ==============================================================================
"""Put zero-volt sources in the supply branches of a way-1 read_current folder.

    python3 doc/attempts/read_current_4_split.py FOLDER

Rewrites FOLDER/cells.spice and FOLDER/run.sp in place, and writes the average of
each branch over the read window with `python3 doc/attempts/read_current_4_split.py FOLDER --report`.
"""

import sys
from pathlib import Path

COLUMN_GROUPS = {
    "sense": ("vddp", {"X6", "X15", "X28", "X40", "X63", "X104", "X141", "X143", "X181", "X193"}),
    "restore": ("vddp", {"X76", "X149", "X129", "X166", "XHOLD1", "XHOLD3"}),
    "write": ("vddp", {"X122", "X185"}),
    "pd": ("vdda", {"X37", "X39", "X45", "X108"}),
}
TIMING_GROUPS = {"sae": ("vddp", {"XM36"}), "sae_driver": ("vddp", {"XM32", "XM34"})}
COLUMNS = 16


def move_supply(lines, subckt, groups):
    """Move the supply pins of grouped devices in one subckt onto sensed nets."""
    wanted = {name for _, names in groups.values() for name in names}
    seen = set()
    output, inside = [], False
    for line in lines:
        fields = line.split()
        if line.lower().startswith(".subckt") and fields[1] == subckt:
            inside = True
        elif inside and line.lower().startswith(".ends"):
            for group, (rail, _) in groups.items():
                output.append(f"Vsense_{group} {rail} {rail}_{group} 0")
            inside = False
        elif inside and fields and fields[0] in {name for _, names in groups.values() for name in names}:
            rail = next(rail for rail, names in groups.values() if fields[0] in names)
            group = next(group for group, (_, names) in groups.items() if fields[0] in names)
            fields[1:5] = [f"{rail}_{group}" if node == rail else node for node in fields[1:5]]
            line = " ".join(fields)
            seen.add(fields[0])
        output.append(line)

    # device names are those of one extraction, so a missing one stops the edit
    if seen != wanted:
        sys.exit(f"{subckt}: devices not found: {' '.join(sorted(wanted - seen))}")
    return output


def sensor_names():
    names = []
    for group in COLUMN_GROUPS:
        names += [f"i(v.xdut.xcore.xcol{column}.vsense_{group})" for column in range(COLUMNS)]
    names += [f"i(v.xdut.xcore.xtiming.vsense_{group})" for group in TIMING_GROUPS]
    names += ["i(v.xdut.xcore.vsense_pre)", "i(v.xdut.xcore.vsense_ref)"]
    return names


def instrument(folder):
    cells = (folder / "cells.spice").read_text().splitlines()
    cells = move_supply(cells, "column", COLUMN_GROUPS)
    cells = move_supply(cells, "wl_timing", TIMING_GROUPS)
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")

    deck = (folder / "run.sp").read_text()
    probes = " ".join(sensor_names())
    edits = [
        ("xbuf_pre pre_n vss vss vddp vddp pre_line", "xbuf_pre pre_n vss vss vddp_pre vddp_pre pre_line"),
        ("xinv_pre_b pre_n vss vss vddp vddp pre_b_line", "xinv_pre_b pre_n vss vss vddp_pre vddp_pre pre_b_line"),
        ("xref vbl vdda vss vbl_ref", "xref vbl vdda_ref vss vbl_ref\nVsense_pre vddp vddp_pre 0\nVsense_ref vdda vdda_ref 0"),
        ("save v(clk) i(vvdda) i(vvddp)", f"save v(clk) i(vvdda) i(vvddp) {probes}"),
        ("wrdata read_current.txt v(clk) i(vvdda) i(vvddp)", f"wrdata read_current.txt v(clk) i(vvdda) i(vvddp) {probes}"),
    ]
    for old, new in edits:
        if deck.count(old) != 1:
            sys.exit(f"run.sp: expected one line holding '{old}'")
        deck = deck.replace(old, new)
    (folder / "run.sp").write_text(deck)


def report(folder):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from measure import pattern
    from measure.waveform import read_table, average
    cycles, start_ns, _, _ = pattern.BENCHES["read_current"]
    reads = [index for index, cycle in enumerate(cycles) if not cycle.write]
    begin, stop = pattern.edge(start_ns, reads[0]) * 1e-9, pattern.edge(start_ns, reads[-1] + 1) * 1e-9
    table = read_table(folder / "read_current.txt")

    def mean(name):
        return 1e6 * average(table["time"], table[name], begin, stop)

    print(f"supply_ua = {-mean('i(vvdda)') - mean('i(vvddp)'):.2f}")
    for group in COLUMN_GROUPS:
        print(f"columns_{group}_ua = {sum(mean(f'i(v.xdut.xcore.xcol{column}.vsense_{group})') for column in range(COLUMNS)):.2f}")
    for group in TIMING_GROUPS:
        print(f"wl_timing_{group}_ua = {mean(f'i(v.xdut.xcore.xtiming.vsense_{group})'):.2f}")
    print(f"pre_lines_ua = {mean('i(v.xdut.xcore.vsense_pre)'):.2f}")
    print(f"vbl_ref_ua = {mean('i(v.xdut.xcore.vsense_ref)'):.2f}")


if __name__ == "__main__":
    target = Path(sys.argv[1])
    if "--report" in sys.argv:
        report(target)
    else:
        instrument(target)
