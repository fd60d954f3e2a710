#!/usr/bin/env python3
# ==============================================================================
# near_offset.py  near-offset reads with the restore's current
# ==============================================================================
"""Run benches/near_offset.sp on the extracted column and print its figures.

    python3 benches/near_offset.py

signoff runs this once per corner with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_VDD set. The deck runs with the currents of the
column's restore devices added, which are found by their gates and drains in
the extracted netlist. It runs three times: with no input charge, which gives
the pair's own level as sae fires, with a known charge, which gives the pair's
gain, and with the charges that put each near-offset read TARGET_MV from zero.
Only the last run's figures are printed as figures.
"""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from access_bench import BenchError, Runner, flatten  # noqa: E402

DECK = HERE / "near_offset.sp"
PAIR = {"bl", "blb"}
# restore gates: s_b and r_b pull up, s_h and r_h pull down
RESTORE_GATE = re.compile(r"(^|_)(s_b|r_b|s_h|r_h)$")
FIGURES = ("errors", "toward_old_mv", "restore_before_ua", "input_min_mv")
TARGET_MV = 3.0
PROBE_NA = 150.0
# near-offset reads by cycle, and the sign of the input each one is given
READS = {1: -1, 3: 1}
READ_LINE = re.compile(r"^near-offset read (\d) input_mv (\S+)")


def column_body(text):
    found = re.search(r"^\.subckt column\b.*?$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not found:
        raise BenchError("the netlist holds no column subcircuit")
    return re.sub(r"\n\+", " ", found.group(1)).splitlines()


def restore_devices(text):
    """Instance and model of each transistor that drives bl or blb from a restore gate."""
    devices = []
    for line in column_body(text):
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or "fet" not in fields[5]:
            continue
        drain, gate, source = fields[1:4]
        if PAIR & {drain, source} and RESTORE_GATE.search(gate):
            devices.append((fields[0].lower(), fields[5].lower(), gate))
    gates = {RESTORE_GATE.search(gate).group(2) for _, _, gate in devices}
    if gates != {"s_b", "r_b", "s_h", "r_h"}:
        raise BenchError(f"restore devices found on gates {sorted(gates)}, not on s_b, r_b, s_h and r_h")
    return devices


def deck(runner, devices, currents_na):
    currents = [f"@m.xcol.{name}.m{model}[id]" for name, model, _ in devices]
    text = flatten(DECK)
    found = re.subn(r"^\.param inject1=.*$", f".param inject1={currents_na[1]:.4f}n inject3={currents_na[3]:.4f}n", text,
                    count=1, flags=re.M)
    if found[1] != 1:
        raise BenchError(f"{DECK.name} has no .param line of inject1 and inject3")
    text = found[0]
    # initial states name the cells' inner nodes as the netlist does
    text = re.sub(r"^(\.ic\b.*(?:\n\+.*)*)", lambda ic: re.sub(r"v\(xcol\.([\w.]+)\)",
                  lambda node: f"v({runner.node('xcol', node.group(1))})", ic.group(1)), text, flags=re.M)
    for marker, line in (("* restore device currents", "save " + " ".join(currents)),
                         ("* restore current sum", "let restore = " + " + ".join(f"abs({c})" for c in currents))):
        if text.count(marker) != 1:
            raise BenchError(f"{DECK.name} has no single line '{marker}'")
        text = text.replace(marker, line)
    return runner.includes() + text


def inputs(output):
    """The pair's level at sae, in mV, of each near-offset read of one run."""
    found = {int(match.group(1)): float(match.group(2)) for match in map(READ_LINE.match, output.splitlines()) if match}
    if set(found) != set(READS):
        raise BenchError(f"the run printed near-offset reads {sorted(found)}, not {sorted(READS)}")
    return found


def main():
    try:
        runner = Runner.from_signoff("near_offset")
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    try:
        devices = restore_devices(runner.netlist.read_text())
        free = inputs(runner.run("near_offset_free", deck(runner, devices, {1: 0.0, 3: 0.0})))
        probe = inputs(runner.run("near_offset_probe", deck(runner, devices, {k: sign * PROBE_NA for k, sign in READS.items()})))
        currents = {}
        for read, sign in READS.items():
            gain = (probe[read] - free[read]) / (sign * PROBE_NA)
            if not gain > 0:
                raise BenchError(f"the input charge of read {read} moved the pair by {probe[read] - free[read]:.3g} mV")
            currents[read] = (sign * TARGET_MV - free[read]) / gain
            print(f"read {read}: pair {free[read]:.3f} mV at sae with no input charge, {1000 * gain:.3f} mV/uA")
        output = runner.run("near_offset", deck(runner, devices, currents))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {}
    for line in output.splitlines():
        found = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if found and found.group(1) in FIGURES:
            figures[found.group(1)] = float(found.group(2))
        if line.startswith("near-offset read"):
            print(line)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        print(f"error: the run printed no {', '.join(missing)}; see {runner.folder}/near_offset.log", file=sys.stderr)
        return 1
    print(f"restore devices: {', '.join(f'{name} ({gate})' for name, _, gate in devices)}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
