#!/usr/bin/env python3
# ==============================================================================
# run_ctrl_sim.py  controller bench and reset test in Icarus
# ==============================================================================
"""Print failures = N and reset_unknowns = N from the controller's benches.

    python3 tb/run_ctrl_sim.py [--rtl FILE] [--build DIR]
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT_S = 300

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

BENCH = {
    "top":     "sram_ctrl_tb",
    "source":  ROOT / "tb" / "sram_ctrl_tb.sv",
    "summary": re.compile(r"^sram_ctrl_tb: (\d+) cycles, (\d+) checks, (\d+) failures$"),
}

RESET_TEST = {
    "top":     "sram_ctrl_reset_tb",
    "source":  ROOT / "tb" / "sram_ctrl_reset_tb.sv",
    "summary": re.compile(r"^sram_ctrl_reset_tb: (\d+) samples, (\d+) unknown$"),
}


class RunError(Exception):
    pass


def run(command, cwd, log):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise RunError(f"{command[0]} is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{' '.join(command)} ran over {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    with log.open("a") as handle:
        handle.write(f"$ {' '.join(str(part) for part in command)}\n{output}\n")
    if result.returncode != 0:
        raise RunError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return output


def simulate(bench, rtl, build):
    """Compile and run one bench, and return the numbers of its summary line."""
    top = bench["top"]
    image = build / f"{top}.vvp"
    log = build / f"{top}.log"
    image.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    for source in (bench["source"], rtl):
        if not source.is_file():
            raise RunError(f"{source} is missing")

    compiled = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
                    str(bench["source"]), str(rtl)], build, log)

    # Icarus says "sorry" for a construct that it skips, and still builds.
    if re.search(r"\bsorry\b", compiled):
        raise RunError(f"iverilog left out part of {top}, see {log}")

    output = run(["vvp", "-n", str(image)], build, log)
    found = [bench["summary"].match(line.strip()) for line in output.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise RunError(f"{top} printed {len(found)} summary lines, see {log}")
    numbers = [int(value) for value in found[0].groups()]
    if min(numbers[:-1]) == 0:
        raise RunError(f"{top} checked nothing, see {log}")
    return numbers


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "sram_ctrl.sv",
                        help="controller source (default rtl/sram_ctrl.sv)")
    parser.add_argument("--build", type=Path, default=Path("build") / "ctrl_sim",
                        help="work folder, relative to the project root (default build/ctrl_sim)")
    arguments = parser.parse_args(argv)

    rtl = arguments.rtl.resolve()
    build = arguments.build if arguments.build.is_absolute() else ROOT / arguments.build
    build.mkdir(parents=True, exist_ok=True)

    try:
        *_, failures = simulate(BENCH, rtl, build)
        *_, unknowns = simulate(RESET_TEST, rtl, build)
    except RunError as error:
        print(f"run_ctrl_sim: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
