# ==============================================================================
# test_access_bench.py  deck handling of the access bench
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("access_bench", ROOT / "benches" / "access_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-3 klu\n.temp 27\n"


# ------------------------------------------------------------------------------
# Includes
# ------------------------------------------------------------------------------

def test_flatten_writes_out_includes_and_leaves_the_column(tmp_path):
    (tmp_path / "column.sp").write_text(".subckt column a b\n.ends\n")
    (tmp_path / "core.sp").write_text("* core\n.include column.sp\nxcol a b column\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include core.sp\nvdd a 0 1\n.end\n")
    text = bench.flatten(tmp_path / "deck.sp")
    assert "xcol a b column" in text and "vdd a 0 1" in text
    assert ".subckt column" not in text and ".include" not in text and ".end\n" not in text


def test_flatten_fails_on_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.include gone.sp\n")
    with pytest.raises(bench.BenchError):
        bench.flatten(tmp_path / "deck.sp")


# ------------------------------------------------------------------------------
# Mismatch header and printed figures
# ------------------------------------------------------------------------------

def test_mismatch_header_switches_mismatch_on_with_the_seed():
    text = bench.mismatch_header(HEADER, 7)
    assert "MC_MM_SWITCH=1" in text and ".option seed=7 reltol=1e-3 klu" in text
    assert "MC_MM_SWITCH=0" not in text


def test_mismatch_header_without_a_switch_fails():
    with pytest.raises(bench.BenchError):
        bench.mismatch_header("* tt\n.option seed=1\n", 3)


def test_printed_figure_is_read_once():
    assert bench.printed("offset_mv = -4.25\nq_delay_ns = 0.4\n", "offset_mv") == pytest.approx(-4.25)


@pytest.mark.parametrize("output", ["q_delay_ns = 0.4\n", "offset_mv = 1\noffset_mv = 2\n"])
def test_printed_figure_missing_or_twice_fails(output):
    with pytest.raises(bench.BenchError):
        bench.printed(output, "offset_mv")


def test_printed_figure_that_is_no_number_fails():
    with pytest.raises(ValueError):
        bench.printed("offset_mv = nan-ish\n", "offset_mv")


# ------------------------------------------------------------------------------
# Column stand-in
# ------------------------------------------------------------------------------

def test_column_standin_carries_each_load():
    loads = {"wl": 3.2, "pre": 30.0, "pre_b": 2.0, "sae": 20.0}
    text = bench.column_standin(loads)
    assert text.count("3.2f") == 16 and "csae sae vss 20f" in text and ".ends column" in text


# ------------------------------------------------------------------------------
# Column schedule
# ------------------------------------------------------------------------------

def test_schedule_leads_each_read_with_the_opposite_row():
    reads, probe = bench.column_schedule((0.1, 0.4), False, sae_ns=2.0, lead_ns=0.5)
    assert probe is None
    assert [(read["row"], read["measured"]) for read in reads] == [(1, False), (0, True), (0, False), (1, True)]
    for index, read in enumerate(reads):
        assert read["start"] == pytest.approx(bench.FIRST_NS + index * bench.CYCLE_NS)
        assert read["sae"] == pytest.approx(read["start"] + 2.0)
    assert [read["sae"] - read["row_on"] for read in reads] == pytest.approx([0.5, 0.1, 0.5, 0.4])


def test_schedule_without_a_cycle_fires_sae_the_window_after_the_row():
    reads, probe = bench.column_schedule((0.1, 0.4), True)
    assert all(read["measured"] for read in reads) and [read["row"] for read in reads] == [0, 1]
    assert [read["row_on"] - read["start"] for read in reads] == pytest.approx([bench.ROW_ON_NS] * 2)
    assert [read["sae"] - read["row_on"] for read in reads] == pytest.approx([0.1, 0.4])
    assert probe == pytest.approx(bench.FIRST_NS + 2 * bench.CYCLE_NS)


def test_replayed_line_repeats_its_cycle_from_each_start():
    text = bench.replay(((0.0, 0.0), (1.0, 1.5), (19.0, 1.5), (19.5, 0.0)), (5.0, 25.0), 45.0)
    assert text.startswith("pwl(0.0000n 0.00000 5.0000n 0.00000 6.0000n 1.50000")
    assert "25.0000n 0.00000 26.0000n 1.50000 44.0000n 1.50000 44.5000n 0.00000)" in text
