# ==============================================================================
# test_cosim.py  phases and registers of the co-simulated controller
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_probe.sp"
LIBRARY = ROOT / "build" / "rtl" / "sram_ctrl_cosim.so"
SOURCES = [ROOT / "rtl" / "sram_ctrl.sv", ROOT / "rtl" / "sram_ctrl_cosim.sv"]

# Bridge delays of spice/ctrl_cosim.sp, each from its launching clock edge
GATE_RISE = 0.54e-9
GATE_FALL = 0.27e-9
ADDRESS = 0.43e-9
WRITE_RISE, WRITE_FALL = 1.09e-9, 0.27e-9
READ_RISE, READ_FALL = 0.81e-9, 0.86e-9

# Input bridge, d_cosim and half of the 100 ps output edge add to each delay.
BRIDGES = 10e-12 + 10e-12 + 50e-12
TOLERANCE = 30e-12

# ------------------------------------------------------------------------------
# Stimulus of cosim_probe.sp
# ------------------------------------------------------------------------------

# Inputs seen at each rising clock edge, in order. rst_n is taken from the
# measured edges.
CYCLES = [
    {"ce": 0, "we": 0, "addr": 0x0, "din": 0x0000},
    {"ce": 1, "we": 1, "addr": 0xA, "din": 0xA5C3},
    {"ce": 1, "we": 0, "addr": 0x5, "din": 0x3C5A},
    {"ce": 0, "we": 0, "addr": 0xF, "din": 0xFFFF},
    {"ce": 1, "we": 0, "addr": 0x3, "din": 0x1234},
]

PHASE_OUTPUTS = ["pre_b", "wl_en", "we_en", "rd_en"]


# ------------------------------------------------------------------------------
# Probe run
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def figures():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert LIBRARY.is_file(), f"{LIBRARY.relative_to(ROOT)} is missing; run make rtl"
    built = LIBRARY.stat().st_mtime
    stale = [source.name for source in SOURCES if source.stat().st_mtime > built]
    assert not stale, f"{LIBRARY.name} is older than {', '.join(stale)}; run make rtl"

    # The deck names the library relative to the project root.
    run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    for problem in ("Cannot open", "failed to load", "Error", "failed"):
        assert problem not in log, f"ngspice reported '{problem}':\n{log}"

    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match[1]] = float(match[2])
    assert "clk_rises" in values, f"no figures in the probe output:\n{log}"
    return values


def edges(figures, node):
    rises = [figures[f"{node}_rise{k}"] for k in range(1, round(figures[f"{node}_rises"]) + 1)]
    falls = [figures[f"{node}_fall{k}"] for k in range(1, round(figures[f"{node}_falls"]) + 1)]
    return rises, falls


# ------------------------------------------------------------------------------
# Reference model
# ------------------------------------------------------------------------------

def expected(figures):
    """Edge times of every output from the clock and reset edges and CYCLES."""
    clock_rises, clock_falls = edges(figures, "clk")
    reset_rises, reset_falls = edges(figures, "rst_n")
    assert len(clock_rises) == len(CYCLES) and len(clock_falls) == len(CYCLES)
    assert len(reset_rises) == 1 and len(reset_falls) == 1
    release, assertion = reset_rises[0], reset_falls[0]

    phases = {node: ([], []) for node in PHASE_OUTPUTS}
    registers = {"a": 0, "d": 0}
    changes = {"a": [], "d": []}

    for cycle, rise, fall in zip(CYCLES, clock_rises, clock_falls):
        if rise < release or rise > assertion:
            continue
        if cycle["ce"]:
            active = ["pre_b", "wl_en", "we_en" if cycle["we"] else "rd_en"]
            for node in active:
                phases[node][0].append(rise)
                phases[node][1].append(min(fall, assertion))
            for name, field in (("a", "addr"), ("d", "din")):
                if cycle[field] != registers[name]:
                    changes[name].append((rise, cycle[field]))
                    registers[name] = cycle[field]

    for name in registers:
        if registers[name]:
            changes[name].append((assertion, 0))

    delays = {"pre_b": (GATE_RISE, GATE_FALL), "wl_en": (GATE_RISE, GATE_FALL),
              "we_en": (WRITE_RISE, WRITE_FALL), "rd_en": (READ_RISE, READ_FALL)}
    result = {node: ([t + BRIDGES + delays[node][0] for t in up], [t + BRIDGES + delays[node][1] for t in down])
              for node, (up, down) in phases.items()}
    for name, width in (("a", 4), ("d", 16)):
        for bit in range(width):
            up, down, level = [], [], 0
            for time, value in changes[name]:
                new = (value >> bit) & 1
                if new != level:
                    (up if new else down).append(time + BRIDGES + ADDRESS)
                    level = new
            result[f"{name}{bit}"] = (up, down)
    return result


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def compare(figures, node, reference):
    measured_rises, measured_falls = edges(figures, node)
    expected_rises, expected_falls = reference[node]
    assert len(measured_rises) == len(expected_rises), \
        f"{node}: {len(measured_rises)} rising edges, expected {len(expected_rises)}"
    assert len(measured_falls) == len(expected_falls), \
        f"{node}: {len(measured_falls)} falling edges, expected {len(expected_falls)}"
    for kind, measured, wanted in (("rise", measured_rises, expected_rises),
                                   ("fall", measured_falls, expected_falls)):
        for k, (got, want) in enumerate(zip(measured, wanted), 1):
            assert abs(got - want) <= TOLERANCE, \
                f"{node} {kind} {k} at {got * 1e9:.3f} ns, expected {want * 1e9:.3f} ns"


@pytest.mark.parametrize("node", PHASE_OUTPUTS)
def test_phase_outputs(figures, node):
    compare(figures, node, expected(figures))


@pytest.mark.parametrize("node", [f"a{bit}" for bit in range(4)])
def test_address_register(figures, node):
    compare(figures, node, expected(figures))


@pytest.mark.parametrize("node", [f"d{bit}" for bit in range(16)])
def test_data_register(figures, node):
    compare(figures, node, expected(figures))


def test_access_pulses_fit_the_high_phase(figures):
    clock_rises, clock_falls = edges(figures, "clk")
    rises, falls = edges(figures, "wl_en")
    assert rises, "wl_en never rose"
    for up, down in zip(rises, falls):
        cycle = max(k for k, t in enumerate(clock_rises) if t < up)
        assert clock_rises[cycle] + GATE_RISE < up < clock_falls[cycle]
        assert down <= clock_falls[cycle] + GATE_FALL + BRIDGES + TOLERANCE


def test_address_against_wordline_enable(figures):
    address = sorted(t for bit in range(4) for t in sum(edges(figures, f"a{bit}"), []))
    wordline = edges(figures, "wl_en")[0]
    first_write = wordline[0]
    lag = min(t for t in address if t > first_write - 1e-9) - first_write
    assert abs(lag - (ADDRESS - GATE_RISE)) <= TOLERANCE
