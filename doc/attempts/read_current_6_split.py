# ==============================================================================
# read_current_6_split.py  supply sensors for the drawn column's current split
# ==============================================================================
"""Put zero-volt sources in the supply branches of a read_current run folder.

    python3 doc/attempts/read_current_6_split.py FOLDER
    python3 doc/attempts/read_current_6_split.py FOLDER --report

The first form rewrites FOLDER/cells.spice and FOLDER/run.sp in place; run
ngspice on run.sp in FOLDER, then the second form prints the average of each
branch over the reads. The column's devices are grouped by the net that their
supply terminal feeds, so the grouping holds for any extraction of the drawn
column.
"""

import re
import sys
from pathlib import Path

COLUMNS = 16
SUPPLIES = ("vddp", "vdda")
SENSE_NETS = {"set_b", "rst_b", "s", "r", "q"}
TIMING_GROUPS = {"sae": ("vddp", {"XM36"}), "sae_driver": ("vddp", {"XM32", "XM34"})}


def column_group(node):
    """Consumer of a column device, from the net on its other channel terminal."""
    if node.startswith("xsense_") or node in SENSE_NETS:
        return "sense"
    if node in ("bl", "blb") or re.match(r"xwrite_[sr]_[bh]$", node):
        return "restore"
    if node.startswith("xwrite_d"):
        return "write"
    if node.startswith("xpre_"):
        return "pd"
    return None


def split_column(lines):
    """Move the supply terminal of each grouped column device onto a sensed net."""
    output, inside, groups = [], False, {}
    for line in lines:
        fields = line.split()
        if line.lower().startswith(".subckt") and fields[1] == "column":
            inside = True
        elif inside and line.lower().startswith(".ends"):
            for group, rail in sorted(groups.items()):
                output.append(f"Vsense_{group} {rail} {rail}_{group} 0")
            inside = False
        elif inside and fields and fields[0].upper().startswith("X") and len(fields) > 5 and "fet" in fields[5]:
            drain, _, source = fields[1:4]
            for rail in SUPPLIES:
                if rail in (drain, source) and drain != source:
                    other = source if drain == rail else drain
                    group = column_group(other)
                    if group:
                        if groups.setdefault(group, rail) != rail:
                            sys.exit(f"column: group {group} draws from both {groups[group]} and {rail}")
                        fields[1:4] = [f"{rail}_{group}" if node == rail else node for node in fields[1:4]]
                        line = " ".join(fields)
                    break
        output.append(line)
    if set(groups) != {"sense", "restore", "write", "pd"}:
        sys.exit(f"column: consumer groups found: {' '.join(sorted(groups))}")
    return output, sorted(groups)


def split_timing(lines):
    output, inside, seen = [], False, set()
    wanted = {name for _, names in TIMING_GROUPS.values() for name in names}
    for line in lines:
        fields = line.split()
        if line.lower().startswith(".subckt") and fields[1] == "wl_timing":
            inside = True
        elif inside and line.lower().startswith(".ends"):
            output += [f"Vsense_{group} {rail} {rail}_{group} 0" for group, (rail, _) in TIMING_GROUPS.items()]
            inside = False
        elif inside and fields and fields[0] in wanted:
            group, (rail, _) = next((g, v) for g, v in TIMING_GROUPS.items() if fields[0] in v[1])
            fields[1:5] = [f"{rail}_{group}" if node == rail else node for node in fields[1:5]]
            line = " ".join(fields)
            seen.add(fields[0])
        output.append(line)
    if seen != wanted:
        sys.exit(f"wl_timing: devices not found: {' '.join(sorted(wanted - seen))}")
    return output


def sensor_names(groups):
    names = [f"i(v.xdut.xcore.xcol{column}.vsense_{group})" for group in groups for column in range(COLUMNS)]
    names += [f"i(v.xdut.xcore.xtiming.vsense_{group})" for group in TIMING_GROUPS]
    return names + ["i(v.xdut.xcore.vsense_pre)", "i(v.xdut.xcore.vsense_ref)"]


def instrument(folder):
    cells = (folder / "cells.spice").read_text().splitlines()
    cells, groups = split_column(cells)
    cells = split_timing(cells)
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")

    deck = (folder / "run.sp").read_text()
    probes = " ".join(sensor_names(groups))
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
    from measure.waveform import average, read_table
    cycles, start_ns, _, _ = pattern.BENCHES["read_current"]
    reads = [index for index, cycle in enumerate(cycles) if not cycle.write]
    begin, stop = pattern.edge(start_ns, reads[0]) * 1e-9, pattern.edge(start_ns, reads[-1] + 1) * 1e-9
    table = read_table(folder / "read_current.txt")

    def mean(name):
        if name not in table:
            sys.exit(f"read_current.txt holds no {name}")
        return 1e6 * average(table["time"], table[name], begin, stop)

    print(f"supply_ua = {-mean('i(vvdda)') - mean('i(vvddp)'):.2f}")
    for group in ("sense", "restore", "write", "pd"):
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
