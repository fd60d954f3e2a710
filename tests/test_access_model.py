# ==============================================================================
# test_access_model.py  access and read-failure model
# ==============================================================================

import math

import pytest

from model import access

POINTS = ((20.0, 0.60), (80.0, 0.40), (320.0, 0.30))


def parameters(**changes):
    values = dict(clock_to_enable_ns=0.2, enable_to_row_ns=1.0, enable_to_sae_ns=2.0, cell_current_ua=20.0,
                  cell_conductance_us=0.0, bitline_ff=100.0, sense_points=POINTS, output_ns=0.5, offset_sigma_mv=10.0, current_spread=0.05)
    values.update(changes)
    return access.Parameters(**values)


# ------------------------------------------------------------------------------
# Equations, each against a hand-computed case
# ------------------------------------------------------------------------------

def test_bitline_signal_is_charge_over_capacitance():
    # 20 uA for 1 ns is 20 fC, on 100 fF that is 200 mV
    assert access.bitline_signal_mv(20.0, 1.0, 100.0) == pytest.approx(200.0)
    assert access.bitline_signal_mv(20.0, 1.0, 50.0) == pytest.approx(400.0)


def test_bitline_signal_with_a_falling_cell_current():
    # 20 uA falling by 40 uA per volt on 100 fF: the time constant is 2.5 ns and the signal
    # approaches 500 mV, so after 2.5 ns it stands at 500 * (1 - 1/e)
    assert access.bitline_signal_mv(20.0, 2.5, 100.0, 40.0) == pytest.approx(500 * (1 - math.exp(-1)))
    # early on it is the constant-current signal
    assert access.bitline_signal_mv(20.0, 0.01, 100.0, 40.0) == pytest.approx(2.0, rel=3e-3)


def test_sense_delay_follows_the_log_law_between_points():
    # Between 80 and 320 mV the delay falls 0.1 ns over ln 4, so at 160 mV it is 0.35 ns
    assert access.sense_delay_ns(POINTS, 160.0) == pytest.approx(0.35)
    # At 40 mV, halfway in ln between 20 and 80 mV
    assert access.sense_delay_ns(POINTS, 40.0) == pytest.approx(0.50)
    assert access.sense_delay_ns(POINTS, 80.0) == pytest.approx(0.40)


def test_sense_points_in_either_order():
    assert access.sense_delay_ns(tuple(reversed(POINTS)), 160.0) == pytest.approx(0.35)


def test_sense_delay_refuses_a_signal_outside_the_block_runs():
    with pytest.raises(access.ModelError):
        access.sense_delay_ns(POINTS, 10.0)
    with pytest.raises(access.ModelError):
        access.sense_delay_ns(POINTS, 400.0)


def test_access_time_sums_the_steps():
    # 1 ns of integration gives 200 mV; the sense delay there is 0.40 - 0.1 * ln(2.5) / ln(4)
    sense = 0.40 - 0.1 * math.log(200 / 80) / math.log(4)
    assert access.access_ns(parameters()) == pytest.approx(0.2 + 2.0 + sense + 0.5)


def test_a_slower_cell_reads_later():
    assert access.access_ns(parameters(cell_current_ua=10.0)) > access.access_ns(parameters())


def test_failure_rate_is_the_normal_tail():
    # No current spread: 30 mV against a 10 mV sigma is 3 sigma, 1.35e-3
    assert access.failure_rate(30.0, 0.0, 10.0) == pytest.approx(1.3499e-3, rel=1e-3)
    # 40 mV with 7.5% spread adds 3 mV in quadrature: 40 / sqrt(9 + 100) is 3.831 sigma
    assert access.failure_rate(40.0, 0.075, 10.0) == pytest.approx(6.38e-5, rel=1e-2)


def test_failure_rate_falls_as_the_signal_grows():
    assert access.failure_rate(60.0, 0.05, 10.0) < access.failure_rate(30.0, 0.05, 10.0)


def test_yield_of_independent_cells():
    assert access.macro_yield(1e-3) == pytest.approx(0.999 ** 256)
    assert access.macro_yield(0.0) == 1.0


def test_sae_ahead_of_the_row_leaves_no_signal():
    found, notes = access.figures(parameters(enable_to_sae_ns=0.8))
    assert found["signal_mv"] == 0.0 and found["signal_weak_mv"] == 0.0
    assert found["read_fail_rate"] == pytest.approx(0.5)
    assert "access_model_ns" not in found and notes


def test_row_that_never_opens_leaves_no_signal():
    found, _ = access.figures(parameters(enable_to_row_ns=math.inf))
    assert found["signal_mv"] == 0.0 and "access_model_ns" not in found


def test_figures_give_the_weak_cell_signal():
    found, notes = access.figures(parameters())
    assert not notes
    assert found["signal_mv"] == pytest.approx(200.0)
    assert found["signal_weak_mv"] == pytest.approx(200.0 * (1 - 4 * 0.05))
    assert found["read_fail_rate"] == pytest.approx(access.failure_rate(200.0, 0.05, 10.0))


def test_error_is_against_the_transistors():
    assert access.error_pct(2.3, 2.0) == pytest.approx(15.0)
    assert access.error_pct(1.7, 2.0) == pytest.approx(15.0)


# ------------------------------------------------------------------------------
# Missing or garbled block results
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    {"cell_current_ua": math.nan},
    {"cell_conductance_us": -5.0},
    {"bitline_ff": 0.0},
    {"enable_to_row_ns": -1.0},
    {"output_ns": None},
    {"sense_points": ((80.0, 0.4),)},
    {"sense_points": ((80.0, 0.4), (80.0, 0.3))},
    {"sense_points": ((80.0, math.nan), (160.0, 0.3))},
])
def test_a_garbled_parameter_fails(change):
    with pytest.raises(access.ModelError):
        access.access_ns(parameters(**change))


def test_a_missing_parameter_fails():
    with pytest.raises(TypeError):
        access.Parameters(clock_to_enable_ns=0.2, enable_to_row_ns=1.0)


def test_failure_rate_without_an_offset_fails():
    with pytest.raises(access.ModelError):
        access.failure_rate(30.0, 0.05, 0.0)


def test_no_transistor_figure_fails():
    with pytest.raises(access.ModelError):
        access.error_pct(2.0, math.nan)
