#!/usr/bin/env python3
# ==============================================================================
# gen_benches.py  types out the macro-level ngspice benches
# ==============================================================================
"""Write benches/macro.sp, access.sp, read_current.sp, standby.sp and path.sp.

    python3 benches/gen_benches.py
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from measure import pattern  # noqa: E402

EDGE_NS = 0.2          # input and clock edges
SOURCE_OHM = 200       # input driver impedance
PIN_FF = 5             # controller input pin and wire


def banner(name, text):
    rule = "* " + "=" * 78
    return [rule, f"* {name}  {text}", rule, ""]


def pwl(name, levels, start_ns):
    """A logic source, low until the first cycle, moving SETUP_NS ahead of each rising clock edge."""
    points, level = ["0 0"], 0
    for index, new in enumerate(levels):
        if new != level:
            at = pattern.edge(start_ns, index) - pattern.SETUP_NS
            points += [f"{at:.3f}n {{{level}*vdd}}", f"{at + EDGE_NS:.3f}n {{{new}*vdd}}"]
            level = new
    rows = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    source = [f"v{name} {name}_src 0 pwl({rows[0]}"] + [f"+ {row}" for row in rows[1:]]
    source[-1] += ")"
    return source + [f"r{name} {name}_src {name} {SOURCE_OHM}", f"c{name} {name} 0 {PIN_FF}f"]


def deck(title, name, max_step_ps, saves, gates=False):
    cycles, start_ns, ramp_ns, reset_ns = pattern.BENCHES[name]
    stop_ns = pattern.edge(start_ns, len(cycles))
    lines = [f"* {name}  {title}"] + banner(f"{name}.sp", title)
    lines += ["* Typed out by benches/gen_benches.py; edit the generator, not this file.", ""]
    if gates:
        lines += [".include ../spice/sram16x16_gates.sp", ""]
    else:
        lines += [".include ../spice/sram16x16.sp", '.model sram_ctrl_rtl d_cosim simulation="$ROOT/build/rtl/sram_ctrl_cosim.so" delay=10p', ""]

    lines += ["* supplies ramped from 0 V" if ramp_ns else "* supplies, settled at the operating point"]
    for supply in ("vdda", "vddp", "vddc") if gates else ("vdda", "vddp"):
        level = f"pwl(0 0 {ramp_ns}n {{vdd}})" if ramp_ns else "{vdd}"
        lines += [f"v{supply} {supply}_src 0 {level}", f"r{supply} {supply}_src {supply} 1"]
    lines += [""]

    lines += ["* clock and reset"]
    first_rise = start_ns - pattern.PERIOD_NS * int(start_ns // pattern.PERIOD_NS)
    lines += [f"vclk clk_src 0 pulse(0 {{vdd}} {first_rise}n {EDGE_NS}n {EDGE_NS}n {pattern.HIGH_NS - EDGE_NS}n {pattern.PERIOD_NS}n)",
              f"rclk clk_src clk {SOURCE_OHM}", f"cclk clk 0 {PIN_FF}f"]
    lines += [f"vrst_n rst_n_src 0 pwl(0 0 {reset_ns}n 0 {reset_ns + EDGE_NS}n {{vdd}})", f"rrst_n rst_n_src rst_n {SOURCE_OHM}", f"crst_n rst_n 0 {PIN_FF}f", ""]

    lines += ["* command, address and data"]
    lines += pwl("ce", [int(cycle.enable) for cycle in cycles], start_ns)
    lines += pwl("we", [int(cycle.write) for cycle in cycles], start_ns)
    for bit in reversed(range(4)):
        lines += pwl(f"addr{bit}", [(cycle.address >> bit) & 1 for cycle in cycles], start_ns)
    for bit in reversed(range(pattern.BITS)):
        lines += pwl(f"din{bit}", [(cycle.data >> bit) & 1 if cycle.write else 0 for cycle in cycles], start_ns)
    lines += [""]

    outputs = " ".join(f"dout{bit}" for bit in reversed(range(pattern.BITS)))
    inputs = " ".join(f"din{bit}" for bit in reversed(range(pattern.BITS)))
    supplies = "vdda vddp vddc" if gates else "vdda vddp"
    lines += ["* macro", f"xdut clk rst_n ce we addr3 addr2 addr1 addr0 {inputs}", f"+ {outputs} {supplies} 0 sram16x16", ""]
    lines += ["* output loads, one kit inverter each on a supply of their own"]
    lines += ["vload vload 0 {vdd}"]
    lines += [f"xload{bit} dout{bit} 0 0 vload vload load{bit} sky130_fd_sc_hd__inv_1" for bit in range(pattern.BITS)] + [""]

    lines += [".control", f"save {' '.join(saves)}", f"tran 1n {stop_ns}n 0 {max_step_ps}p", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"wrdata {name}.txt {' '.join(saves)}", "rusage all", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def main():
    douts = [f"v(dout{bit})" for bit in range(pattern.BITS)]
    clock = ["v(clk)"]
    core = ["v(xdut.xcore.vbl)", "v(xdut.xcore.sae)"]
    supplies = ["i(vvdda)", "i(vvddp)"]
    sense = ["v(xdut.xcore.xcol0.set_b)", "v(xdut.xcore.xcol0.rst_b)"]
    controller = ["v(xdut.wl_en)"] + [f"v(xdut.a{bit})" for bit in range(4)]
    phases = ["v(xdut.pre_b)", "v(xdut.we_en)", "v(xdut.rd_en)"]
    pairs = [f"v(xdut.xcore.xcol{bit}.{node})" for bit in range(pattern.BITS) for node in ("bl", "blb")]
    decks = {
        "macro": deck("power-up, checkerboard and inverse at 50 MHz", "macro", 150, clock + core + douts + pairs),
        "access": deck("clock to output over reads that flip every bit", "access", 40,
                       clock + core + sense + controller + phases + douts, gates=True),
        "read_current": deck("supply current in back-to-back reads", "read_current", 50, clock + supplies, gates=True),
        "standby": deck("array supply current when idle", "standby", 100, clock + ["i(vvdda)"]),
        "path": deck("controller and row path from clock to sae", "path", 40,
                     clock + ["v(xdut.wl_en)", "v(xdut.xcore.sae)", "v(xdut.xcore.wl3)", "v(xdut.xcore.wl12)"]
                     + [f"v(xdut.xcore.{line})" for line in ("pre_line", "pre_b_line")], gates=True),
    }
    for name, text in decks.items():
        (HERE / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
