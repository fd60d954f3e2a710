# ==============================================================================
# access.py  read access time and read failure rate
# ==============================================================================
"""Access time and read failure rate of the macro from its block parameters.

A read is the sum of four steps:

    t_access = t_ctrl + t_sae + t_sense(dV) + t_out

t_ctrl is the clock pin to wl_en, t_sae is wl_en to sae, and t_out is the
sense amplifier's decision to dout. The selected cell discharges its bitline
from the time its wordline crosses half supply until sae fires. Its current
falls as the bitline falls, I = I_cell - g * dV, so

    dV = (I_cell / g) * (1 - exp(-g * (t_sae - t_row) / C_bl))

which is I_cell * t / C_bl where g is zero.

The StrongARM regenerates exponentially, so its decision time against the
bitline signal follows

    t_sense(dV) = t_k + tau * ln(dV_k / dV)

with t_k and tau taken from the two block points that bracket dV. A read
fails when the signal, less the cell's current spread, does not overcome the
sense offset. With normal tails and independent cells:

    P_fail = Q(dV / sqrt((sigma_I * dV)^2 + sigma_os^2))
    yield  = (1 - P_fail)^(cells)
"""

import math
from dataclasses import dataclass

from scipy.stats import norm

CELLS = 256            # cells read through their own column's amplifier
WEAK_SIGMA = 4         # the weak cell of the signal budget


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    clock_to_enable_ns: float     # clk pin to wl_en, gate-level controller
    enable_to_row_ns: float       # wl_en to the selected wordline at half supply, infinite if it never rises
    enable_to_sae_ns: float       # wl_en to sae at half supply
    cell_current_ua: float        # cell read current, both bitlines at VBL
    cell_conductance_us: float    # fall of that current per volt of bitline swing
    bitline_ff: float             # bitline pair capacitance seen by the cell
    sense_points: tuple           # (bitline signal mV, sae to decision ns), column runs
    output_ns: float              # decision to dout at half supply
    offset_sigma_mv: float = math.nan
    current_spread: float = math.nan    # sigma of the cell current over its mean

    def check(self):
        for name in ("clock_to_enable_ns", "enable_to_row_ns", "enable_to_sae_ns", "cell_current_ua",
                     "bitline_ff", "output_ns"):
            value = getattr(self, name)
            endless = name == "enable_to_row_ns" and value == math.inf
            if not (isinstance(value, (int, float)) and (math.isfinite(value) or endless) and value > 0):
                raise ModelError(f"{name} is {value!r}, not a positive number")
        if not (math.isfinite(self.cell_conductance_us) and self.cell_conductance_us >= 0):
            raise ModelError(f"cell_conductance_us is {self.cell_conductance_us!r}")
        points = sorted(self.sense_points)
        if len(points) < 2:
            raise ModelError("the sense delay needs at least two block points")
        for signal, delay in points:
            if not (signal > 0 and delay > 0 and math.isfinite(signal) and math.isfinite(delay)):
                raise ModelError(f"sense point ({signal}, {delay}) is not a positive pair")
        if len({signal for signal, _ in points}) != len(points):
            raise ModelError("two sense points share one signal")


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def integration_ns(p):
    """Time the cell discharges its bitline before sae; none where sae fires first."""
    return max(0.0, p.enable_to_sae_ns - p.enable_to_row_ns)


def bitline_signal_mv(current_ua, time_ns, capacitance_ff, conductance_us=0.0):
    """Charge over capacitance, uA times ns over fF being volts, with the current falling as the bitline falls."""
    if conductance_us == 0:
        return 1000 * current_ua * time_ns / capacitance_ff
    return 1000 * current_ua / conductance_us * -math.expm1(-conductance_us * time_ns / capacitance_ff)


def sense_delay_ns(points, signal_mv):
    """Regeneration law through the two block points that bracket the signal."""
    points = sorted(points)
    if not points[0][0] <= signal_mv <= points[-1][0]:
        raise ModelError(f"a {signal_mv:.1f} mV signal lies outside the block runs "
                         f"({points[0][0]:.1f} to {points[-1][0]:.1f} mV)")
    for (low, slow), (high, fast) in zip(points, points[1:]):
        if low <= signal_mv <= high:
            tau = (slow - fast) / math.log(high / low)
            return fast + tau * math.log(high / signal_mv)
    raise ModelError("no bracketing pair of sense points")


def access_ns(p):
    p.check()
    signal = bitline_signal_mv(p.cell_current_ua, integration_ns(p), p.bitline_ff, p.cell_conductance_us)
    return p.clock_to_enable_ns + p.enable_to_sae_ns + sense_delay_ns(p.sense_points, signal) + p.output_ns


def failure_rate(signal_mv, current_spread, offset_sigma_mv):
    """Share of reads whose signal, spread by the cell current, loses to the offset."""
    if not (signal_mv >= 0 and current_spread >= 0 and offset_sigma_mv > 0):
        raise ModelError("the failure rate needs a signal, a spread and a positive offset sigma")
    sigma = math.hypot(current_spread * signal_mv, offset_sigma_mv)
    return float(norm.sf(signal_mv / sigma))


def macro_yield(rate, cells=CELLS):
    """Independent cells: every one must read right."""
    return float(math.exp(cells * math.log1p(-rate))) if rate < 1 else 0.0


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(p):
    """Every figure of the model at one set of block parameters.

    A signal outside the sense block runs has no access time, which is then left out and named in notes.
    """
    p.check()
    signal = bitline_signal_mv(p.cell_current_ua, integration_ns(p), p.bitline_ff, p.cell_conductance_us)
    result, notes = {"integration_ns": integration_ns(p), "signal_mv": signal}, []
    try:
        result["sense_model_ns"] = sense_delay_ns(p.sense_points, signal)
        result["access_model_ns"] = access_ns(p)
    except ModelError as error:
        notes.append(f"no access time: {error}")
    if math.isfinite(p.offset_sigma_mv) and math.isfinite(p.current_spread):
        weak = signal * (1 - WEAK_SIGMA * p.current_spread)
        rate = failure_rate(signal, p.current_spread, p.offset_sigma_mv)
        result.update({"signal_weak_mv": weak, "read_fail_rate": rate, "macro_yield": macro_yield(rate)})
    return result, notes


def error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0:
        raise ModelError(f"the transistor access time is {transistor_ns!r}")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns
