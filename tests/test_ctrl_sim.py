# ==============================================================================
# test_ctrl_sim.py  controller bench, reset test and their runner
# ==============================================================================

import hashlib
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tb" / "run_ctrl_sim.py"
RTL = ROOT / "rtl" / "sram_ctrl.sv"
FIGURE = re.compile(r"^(\w+) = (\d+)$")


def run_benches(tmp_path, rtl=None):
    command = [sys.executable, str(RUNNER), "--build", str(tmp_path / "build")]
    if rtl is not None:
        command += ["--rtl", str(rtl)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    lines = stdout.splitlines()
    matches = [FIGURE.match(line) for line in lines]
    assert all(matches), f"unexpected output:\n{stdout}"
    return {match[1]: int(match[2]) for match in matches}


def planted_copy(tmp_path, old, new, what):
    """The product RTL with one slip, in a file of its own."""
    source = RTL.read_text()
    assert source.count(old) == 1, f"'{old}' is not in {RTL.name} exactly once"
    copy = tmp_path / "sram_ctrl.sv"
    copy.write_text(f"// Deliberate test bug: {what}.\n" + source.replace(old, new))
    return copy


@pytest.fixture(autouse=True)
def untouched_rtl():
    before = hashlib.sha256(RTL.read_bytes()).hexdigest()
    yield
    assert hashlib.sha256(RTL.read_bytes()).hexdigest() == before, f"{RTL.name} changed"


# ------------------------------------------------------------------------------
# Product controller
# ------------------------------------------------------------------------------

def test_controller_passes_both_benches(tmp_path):
    code, stdout, stderr = run_benches(tmp_path)
    assert code == 0, stderr
    assert list(figures(stdout).items()) == [("failures", 0), ("reset_unknowns", 0)]


# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------

def test_write_enable_on_every_access_is_caught(tmp_path):
    rtl = planted_copy(tmp_path, "write_rise  ^ (ce & we)", "write_rise  ^ ce",
                       "we_en follows ce instead of ce & we")
    code, stdout, stderr = run_benches(tmp_path, rtl)
    assert code == 0, stderr
    assert figures(stdout)["failures"] > 0


def test_read_enable_from_an_idle_we_is_caught(tmp_path):
    rtl = planted_copy(tmp_path, "read_rise   ^ (ce & ~we)", "read_rise   ^ ~we",
                       "rd_en follows ~we without ce")
    code, stdout, stderr = run_benches(tmp_path, rtl)
    assert code == 0, stderr
    found = figures(stdout)
    assert found["failures"] > 0
    assert found["reset_unknowns"] > 0


def test_address_register_without_reset_is_caught(tmp_path):
    rtl = planted_copy(tmp_path, "            a           <= '0;\n", "",
                       "the address register has no reset")
    code, stdout, stderr = run_benches(tmp_path, rtl)
    assert code == 0, stderr
    found = figures(stdout)
    assert found["failures"] > 0
    assert found["reset_unknowns"] > 0


# ------------------------------------------------------------------------------
# Runs that cannot finish
# ------------------------------------------------------------------------------

def test_missing_controller_fails(tmp_path):
    code, stdout, stderr = run_benches(tmp_path, tmp_path / "absent.sv")
    assert code != 0
    assert stdout == ""
    assert "missing" in stderr


def test_garbled_controller_fails(tmp_path):
    rtl = planted_copy(tmp_path, "endmodule", "", "the module is never closed")
    code, stdout, stderr = run_benches(tmp_path, rtl)
    assert code != 0
    assert stdout == ""


def test_bench_stopped_before_its_summary_fails(tmp_path):
    rtl = planted_copy(tmp_path, "endmodule", "    initial #100 $finish;\n\nendmodule",
                       "the simulation stops before the benches finish")
    code, stdout, stderr = run_benches(tmp_path, rtl)
    assert code != 0
    assert stdout == ""
    assert "summary" in stderr
