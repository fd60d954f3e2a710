#!/usr/bin/env python3
# ==============================================================================
# ctrl_flow.py  slack and routing violations of the routed controller
# ==============================================================================
"""Time the routed sram_ctrl at the slow and fast Liberty, and count its
routing violations.

    python3 flow/ctrl_flow.py [WORK]      (from the project's root, WORK = build/flow)
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

RESULTS = "results/sky130hd/sram_ctrl/base"
LOGS = "logs/sky130hd/sram_ctrl/base"
SDC = Path("flow/sram_ctrl.sdc")
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_n40C_1v44.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DERATE = {"early": 0.95, "late": 1.05}
TIMEOUT_S = 600

# One session for each corner, as sign-off times them
STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
read_spef {spef}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{path} is missing or empty; run make flow first")
    return path


def slacks(text):
    """Worst setup and hold slack from report_worst_slack."""
    found = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, flags=re.M):
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"cannot read the slack '{value}'") from None
    if set(found) != {"max", "min"}:
        raise FlowError("OpenSTA printed no worst slack for setup and hold")
    return found["max"], found["min"]


def time_corner(corner, work, pdk_root):
    script = STA_SCRIPT.format(liberty=need(pdk_root / KIT_LIB / LIBERTY[corner]), odb=need(work / RESULTS / "6_final.odb"),
                               sdc=need(SDC.resolve()), spef=need(work / RESULTS / "6_final.spef"), **DERATE)
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(script)
    try:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", handle.name],
                             capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"openroad did not run at the {corner} corner: {error}") from None
    finally:
        os.unlink(handle.name)
    output = run.stdout + run.stderr
    errors = re.findall(r"^.*\[ERROR .*$|^Error: .*$", output, flags=re.M)
    if run.returncode != 0 or errors:
        raise FlowError(f"openroad failed at the {corner} corner: " + " ".join(errors or [f"exit status {run.returncode}"]))
    return slacks(output)


def route_violations(work):
    """Detailed-route DRC count at the end of routing, and antenna violations."""
    text = need(work / LOGS / "5_2_route.log").read_text()
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not drc:
        raise FlowError("the routing log holds no violation count")
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not nets or not pins:
        raise FlowError("the routing log holds no antenna check")

    # The last antenna check is the one after the diodes were placed.
    return int(drc[-1]), int(nets[-1]) + int(pins[-1])


def main(arguments):
    if len(arguments) > 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    work = Path(arguments[0] if arguments else "build/flow").resolve()
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        figures = {}
        for corner in LIBERTY:
            figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = time_corner(corner, work, pdk_root)
        drc, antenna = route_violations(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {drc + antenna}")
    print(f"detailed-route DRC {drc}, antenna {antenna}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
