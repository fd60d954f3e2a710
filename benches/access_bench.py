#!/usr/bin/env python3
# ==============================================================================
# access_bench.py  model block runs and transistor access run
# ==============================================================================
"""Print the access model's parameters and figures, and the transistor access time.

    python3 benches/access_bench.py [--model-only] [--offset-samples N] [--cell-columns N]

signoff runs this once per corner in the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST (the extracted column and the leaf cells) and
SIGNOFF_VDD set. Every block run is an ngspice deck written into
SIGNOFF_DIR/blocks and simulated at the same corner as the access run.
"""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import blocks, macro_check, pattern  # noqa: E402
from measure.waveform import WaveformError, crossing, read_table  # noqa: E402
from model import access  # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
ERRORS = re.compile(r"^\s*(Error|ERROR)\b|Simulation interrupted|doAnalyses: TRAN|timestep too small|"
                    r"singular matrix|Fatal", re.M)

# Column read schedule: one 20 ns cycle a read, from 5 ns
CYCLE_NS = 20.0
FIRST_NS = 5.0
PRE_OFF_NS = 0.2         # precharge off after the cycle starts
ROW_ON_NS = 1.0          # wordline edge starts
EDGE_NS = 0.1
SAE_OFF_NS = 10.0
WINDOWS_NS = (0.05, 0.15, 0.45, 1.35)    # wordline at half supply to sae at half supply
PROBE_CHARGE_FC = 10.0   # taken from bl in the capacitance cycle
PROBE_NS = 1.0
SOURCE_EDGE = ((-EDGE_NS / 2, 0.0), (EDGE_NS / 2, 1.0))
CELL_DROP_V = 0.3        # second bitline level of the cell current, below VBL
COLUMNS = 16             # columns of the macro, all sharing one vbl_ref
REPLAY_OHM = 10          # source of a line replayed from the path run, which already carries its load
# Column port: the path run's trace of the line that drives it
REPLAYED = {"pre": "v(pre_line)", "pre_b": "v(pre_b_line)", "sae": "v(sae)"}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def flatten(path, skip=("column.sp",)):
    """A deck's text with its .include lines written out, leaving out the column's schematic."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = (Path(path).parent / words[1]).resolve()
            if target.name in skip:
                continue
            if not target.is_file():
                raise BenchError(f"{path} includes {words[1]}, which is missing")
            lines += [f"* from {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}"]
            lines += flatten(target, skip).splitlines()
        elif line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines) + "\n"


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on and a seed of its own."""
    if "MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.M):
        raise BenchError("the header has no mismatch switch or seed to set")
    text = text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1", 1)
    return re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, count=1, flags=re.M)


class Runner:
    @classmethod
    def from_signoff(cls, subfolder):
        """A runner in SIGNOFF_DIR/subfolder on the corner that signoff's environment names."""
        missing = [name for name in ("DIR", "HEADER", "NETLIST", "VDD") if f"SIGNOFF_{name}" not in os.environ]
        if missing:
            raise KeyError(f"SIGNOFF_{missing[0]}")
        return cls(Path(os.environ["SIGNOFF_DIR"]) / subfolder, os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.vdd = Path(folder), vdd
        self.header_text = Path(header).read_text()
        self.netlist = Path(netlist)
        self.kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        for path in (self.netlist, self.kit_cells):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        text = self.netlist.read_text()
        if not re.search(r"^\.subckt column\b", text, re.M | re.I):
            raise BenchError(f"{self.netlist} holds no column")
        # An extracted column names inner nets by path with underscores
        self.inner = "_" if re.search(r"\bxcell0_q\b", text) else "."
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def node(self, column, path):
        return f"{column}.{path.replace('.', self.inner)}"

    def includes(self, seed=None, column=True, kit=True):
        """Header, cells and kit cells; without the column, only the leaf cells that stand beside it."""
        header = self.folder / (f"header_{seed}.spice" if seed else "header.spice")
        header.write_text(mismatch_header(self.header_text, seed) if seed else self.header_text)
        lines = [f".include {header}"]
        if column:
            lines.append(f".include {self.netlist}")
        else:
            leaves = self.folder / "leaf_cells.spice"
            text, count = re.subn(r"^\.subckt column\b.*?^\.ends\b[^\n]*\n", "", self.netlist.read_text(),
                                  count=1, flags=re.M | re.S | re.I)
            if count != 1:
                raise BenchError(f"the column's subcircuit in {self.netlist} has no end")
            leaves.write_text(text)
            lines.append(f".include {leaves}")
        if kit:
            lines.append(f".include {self.kit_cells}")
        return "\n".join(lines) + "\n"

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text if text.rstrip().endswith(".end") else text + "\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(output)
        found = ERRORS.search(output)
        if result.returncode != 0 or found:
            why = found.group(0).strip() if found else f"exit {result.returncode}"
            raise BenchError(f"block run {name} failed ({why}); see {self.folder / name}.log")
        return output


def printed(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise BenchError(f"the run printed {name} {len(found)} times")
    return float(found[0])


def pwl(points):
    text = " ".join(f"{at:.4f}n {level}" for at, level in points)
    return f"pwl(0 {points[0][1]} {text})" if points[0][0] > 0 else f"pwl({text})"


def pulses(windows, low="0", high="{vdd}"):
    """Levels of a line that is high inside each (rise, fall) window, with EDGE_NS edges."""
    points = [(0.0, low)]
    for rise, fall in windows:
        points += [(rise, low), (rise + EDGE_NS, high), (fall, high), (fall + EDGE_NS, low)]
    return pwl(points)


# ------------------------------------------------------------------------------
# Column: sense delay, bitline capacitance and port loads
# ------------------------------------------------------------------------------

def column_schedule(windows, probe, sae_ns=None, lead_ns=None):
    """Reads of rows 0 and 1 in turn, one window each, then a cycle for the bitline capacitance if asked.

    The row opens ROW_ON_NS into the cycle and sae follows it by the window, or, where sae_ns is given,
    sae fires sae_ns into the cycle and the row opens the window before it. Where lead_ns is given, each
    read follows a read of the other row with that window, so that the sense amplifier enters every
    measured read from the state a read of the opposite data at the path's own window leaves.
    """
    plan = []
    for index, window in enumerate(windows):
        if lead_ns is not None:
            plan.append(((index + 1) % 2, lead_ns, False))
        plan.append((index % 2, window, True))
    reads = []
    for index, (row, window, measured) in enumerate(plan):
        start = FIRST_NS + index * CYCLE_NS
        fire = start + sae_ns if sae_ns is not None else start + ROW_ON_NS + window
        reads.append({"start": start, "row": row, "row_on": fire - window, "sae": fire, "q": row,
                      "measured": measured})
    return reads, (FIRST_NS + len(plan) * CYCLE_NS if probe else None)


def replay(points, starts, stop):
    """A line that follows one cycle's (ns, volts) points from each start, and holds its first level before."""
    first = points[0][1]
    levels = [(0.0, f"{first:.5f}")]
    for start in starts:
        levels += [(start + at, f"{level:.5f}") for at, level in points if start + at < stop]
    return pwl(levels)


def column_deck(runner, name, windows, sae_shape, cut_ns, probe, cycle=None):
    """One column read through real source impedances, VBL from the reference.

    sae rises along sae_shape, (ns from its half-supply time, share of the supply) pairs, and the row falls
    cut_ns after it. Where cycle is given, it maps each of the ports pre, pre_b and sae to one
    clock cycle of its line in the path run, as (ns, volts) points, "sae_ns" to sae's half-supply time
    in it and "lead_ns" to the path's window from the row to sae; those lines then follow the
    controller's cycle, each read follows a read of the opposite data at the path's window, and the
    reference also carries the current that the other columns of the macro draw from it in the same read.
    """
    reads, probe_start = column_schedule(windows, probe, *((cycle["sae_ns"], cycle["lead_ns"]) if cycle else ()))
    cycles = [read["start"] for read in reads] + ([probe_start] if probe else [])
    fires = [read["sae"] for read in reads] + ([probe_start + ROW_ON_NS + 0.8] if probe else [])
    stop = cycles[-1] + CYCLE_NS
    pre = [(0.0, "{vdd}")]
    for start in cycles:
        pre += [(start + PRE_OFF_NS, "{vdd}"), (start + PRE_OFF_NS + EDGE_NS, "0"),
                (start + SAE_OFF_NS + 1.0, "0"), (start + SAE_OFF_NS + 1.0 + EDGE_NS, "{vdd}")]
    pre_b = [(at, "0" if level != "0" else "{vdd}") for at, level in pre]
    sae = [(0.0, "0")]
    for fire, start in zip(fires, cycles):
        sae += [(fire + offset, f"{{{share:.4f}*vdd}}") for offset, share in sae_shape]
        sae += [(start + SAE_OFF_NS, "{vdd}"), (start + SAE_OFF_NS + EDGE_NS, "0")]
    sources = {"pre": (pwl(pre), 500), "pre_b": (pwl(pre_b), 500), "sae": (pwl(sae), 500)}
    if cycle:
        sources = {port: (replay(cycle[port], cycles, stop), REPLAY_OHM) for port in sources}
    rows = {0: [], 1: []}
    for read in reads:
        rows[read["row"]].append((read["row_on"] - EDGE_NS / 2, read["sae"] + cut_ns))
    probe_on = probe_start + ROW_ON_NS - 0.5 if probe else None
    cell = lambda row, path: runner.node("xcol", f"xcell{row}.{path}")
    inner = [f"xcol.{net}" for net in ("bl", "blb", "set_b", "rst_b")]
    currents = "i(vwl0) i(vwl1) i(vsae) i(vpre) i(vpreb)"
    lines = [f"* {name}  one column read against its bitline signal",
             runner.includes(),
             "xcol wl0 wl1 " + " ".join(f"wl{row}" for row in range(2, 16)),
             f"+    pre pre_b d we_en we_en_b sae q {'vbl_col' if cycle else 'vbl'} vdda vddp 0 column",
             "vdda vdda 0 {vdd}", "vddp vddp 0 {vdd}", "xref vbl vdda 0 vbl_ref",
             "vload vload 0 {vdd}", "xload q 0 0 vload vload qo sky130_fd_sc_hd__inv_1",
             "vwl wl_off 0 0"]
    lines += [f"rwl{row} wl{row} wl_off 1k" for row in range(2, 16)]
    if cycle:
        # The other columns read in the same cycle and draw the same current from the shared reference
        lines += ["vvbl_col vbl vbl_col 0", f"fvbl_others vbl 0 vvbl_col {COLUMNS - 1}"]
    lines += ["vd d_src 0 0", "rd d d_src 500", "vwe we_src 0 0", "rwe we_en we_src 500",
              "vweb we_b_src 0 {vdd}", "rweb we_en_b we_b_src 500"]
    for port, (source, ohm) in sources.items():
        element = port.replace("_", "")
        lines += [f"v{element} {port}_src 0 {source}", f"r{element} {port}_src {port} {ohm}"]
    lines += [f"vwl0 wl0_src 0 {pulses(rows[0])}", "rwl0 wl0_src wl0 200",
              f"vwl1 wl1_src 0 {pulses(rows[1])}", "rwl1 wl1_src wl1 200"]
    if probe:
        level = f"{PROBE_CHARGE_FC / PROBE_NS}u"
        lines.append(f"ibl {runner.node('xcol', 'bl')} 0 {pulses([(probe_on, probe_on + PROBE_NS - EDGE_NS)], high=level)}")
    # Row 0 reads 0 and row 1 reads 1, and q starts at 1 so that every read moves it
    lines += [f".ic v({cell(0, 'q')})=0 v({cell(0, 'qb')})={{vdd}} v({cell(1, 'q')})={{vdd}} v({cell(1, 'qb')})=0",
              f"+   v(q)={{vdd}} v({runner.node('xcol', 'xsense.qx')})=0",
              ".control", f"save wl0 wl1 sae q {' '.join(inner)} {currents}", f"tran 10p {stop:.1f}n 0 10p",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {name}.txt v(wl0) v(wl1) v(sae) v(q) " + " ".join(f"v({node})" for node in inner) + f" {currents}",
              ".endc"]
    return "\n".join(lines) + "\n", reads, probe_on


def column_table(runner, name, text):
    runner.run(name, text)
    return {re.sub(r"^v\(xcol\.", "v(", column): trace for column, trace in read_table(runner.folder / f"{name}.txt").items()}


def column_loads(runner):
    """Port loads and bitline capacitance, from one long read and one cycle with a known charge taken from bl."""
    text, reads, probe_on = column_deck(runner, "column_loads", WINDOWS_NS[-1:], SOURCE_EDGE, 0.0, probe=True)
    table = column_table(runner, "column_loads", text)
    ns, read = 1e-9, reads[0]
    capacitance = blocks.bitline_capacitance_ff(table, (probe_on - 0.05) * ns, (probe_on + PROBE_NS + 0.15) * ns,
                                                PROBE_CHARGE_FC)
    cycle_end = read["start"] + SAE_OFF_NS
    edges = {"wl": ("i(vwl0)", (read["row_on"] - 0.1) * ns, (read["row_on"] + 0.8) * ns),
             "sae": ("i(vsae)", (read["sae"] - 0.1) * ns, (read["sae"] + 1.0) * ns),
             "pre": ("i(vpre)", (cycle_end + 0.95) * ns, (cycle_end + 2.5) * ns),
             "pre_b": ("i(vpreb)", (read["start"] + PRE_OFF_NS - 0.05) * ns, (read["start"] + PRE_OFF_NS + 1.5) * ns)}
    return capacitance, blocks.port_loads_ff(table, runner.vdd, edges)


def column_sense(runner, cycle, cut_ns):
    """Sense delay and output delay against the bitline signal, in the controller's cycle as the path run has it."""
    text, reads, _ = column_deck(runner, "column_sense", WINDOWS_NS, SOURCE_EDGE, cut_ns, probe=False, cycle=cycle)
    table = column_table(runner, "column_sense", text)
    ns = 1e-9
    windows = [(read["start"] * ns, (read["start"] + CYCLE_NS) * ns, read["q"]) for read in reads if read["measured"]]
    return blocks.sense_points(table, runner.vdd, windows)


# ------------------------------------------------------------------------------
# Cell read current
# ------------------------------------------------------------------------------

def cell_current_deck(runner, columns, seed=None, drop_v=0.0):
    """Every row of each column read in turn, both bitlines held at VBL, and rows 8 to 15 drop_v below it."""
    windows = [(1.0 + 2.0 * row, 1.0 + 2.0 * row + 1.0, 1.0 + 2.0 * row - 0.3) for row in range(16)]
    names = [f"xcol{index}" for index in range(columns)]
    lines = ["* cell_current  read current of each cell with its bitlines at VBL",
             runner.includes(seed=seed, kit=False),
             "vdda vdda 0 {vdd}", "vddp vddp 0 {vdd}", "vhalf half 0 {vdd/2}",
             "vlow low 0 0", "vhigh high 0 {vdd}"]
    for row, (on, _, _) in enumerate(windows):
        lines.append(f"vwl{row} wl{row} 0 {pulses([(on - EDGE_NS, on + 1.0)])}")
    ic = []
    for name in names:
        lines += [f"{name} " + " ".join(f"wl{row}" for row in range(16)),
                  f"+    low high low low high low q_{name} half vdda vddp 0 column",
                  f"v{name}_bl {runner.node(name, 'bl')} 0 pwl(0 {{vdd/2}} 16.5n {{vdd/2}} 16.6n {{vdd/2-{drop_v}}})",
                  f"v{name}_blb {runner.node(name, 'blb')} 0 {{vdd/2}}"]
        ic += [f"v({runner.node(name, f'xcell{row}.q')})=0 v({runner.node(name, f'xcell{row}.qb')})={{vdd}}"
               for row in range(16)]
    lines += [".ic " + ic[0]] + [f"+ {entry}" for entry in ic[1:]]
    sources = [f"i(v{name}_bl)" for name in names]
    lines += [".control", "save " + " ".join(sources), "tran 20p 34n 0 20p",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "wrdata cell_current.txt " + " ".join(sources), ".endc"]
    return "\n".join(lines) + "\n", sources, windows


def cell_currents(runner, columns, seed=None, drop_v=0.0):
    text, sources, windows = cell_current_deck(runner, columns, seed, drop_v)
    name = f"cell_current_{seed}" if seed else "cell_current"
    runner.run(name, text.replace("cell_current.txt", f"{name}.txt"))
    table = read_table(runner.folder / f"{name}.txt")
    ns = 1e-9
    return blocks.cell_currents_ua(table, sources, [(on * ns, (on + 0.9) * ns, idle * ns) for on, _, idle in windows])


# ------------------------------------------------------------------------------
# Controller and row path, with each column stood in for by its port loads
# ------------------------------------------------------------------------------

def column_standin(loads):
    wordlines = " ".join(f"wl{row}" for row in range(16))
    lines = ["* column stood in for by the port loads of the extracted column's run",
             f".subckt column {wordlines} pre pre_b d we_en we_en_b sae q vbl vdda vddp vss"]
    lines += [f"cwl{row} wl{row} vss {loads['wl']:.4g}f" for row in range(16)]
    lines += [f"c{port} {port} vss {loads[port]:.4g}f" for port in ("pre", "pre_b", "sae")]
    lines += ["rq q vss 1g", "rd d vss 1g", "rvbl vbl vss 1g", ".ends column"]
    return "\n".join(lines) + "\n"


def path_deck(runner, loads):
    title, rest = flatten(ROOT / "benches" / "path.sp").split("\n", 1)
    cycles, start_ns, _, _ = pattern.BENCHES["path"]
    reads = [(pattern.edge(start_ns, index) * 1e-9, (pattern.edge(start_ns, index) + pattern.PERIOD_NS) * 1e-9,
              cycle.address) for index, cycle in enumerate(cycles) if not cycle.write]
    return f"{title}\n{runner.includes(column=False)}{column_standin(loads)}{rest}", reads


def path_blocks(runner, loads):
    """Delays of the path, and the column's lines over the last read's clock cycle."""
    text, reads = path_deck(runner, loads)
    runner.run("path", text)
    table = read_table(runner.folder / "path.txt")
    renamed = {re.sub(r"^v\(xdut\.(?:xcore\.)?", "v(", name): trace for name, trace in table.items()}
    delays = blocks.path_delays(renamed, runner.vdd, reads)
    begin, stop, _ = reads[-1]
    traces = blocks.cycle_waveforms(renamed, list(REPLAYED.values()), begin, stop)
    cycle = {port: traces[name] for port, name in REPLAYED.items()}
    fire = crossing(renamed["time"], renamed["v(sae)"], runner.vdd / 2, begin, stop, rising=True)
    if not fire > begin:
        raise BenchError("sae did not fire in the path run's last read")
    cycle["sae_ns"] = 1e9 * (fire - begin)
    cycle["lead_ns"] = max(0.0, delays["enable_to_sae_ns"] - delays["enable_to_row_ns"])
    return delays, cycle


# ------------------------------------------------------------------------------
# Sense offset over fixed seeds
# ------------------------------------------------------------------------------

def offsets(runner, samples):
    """Offsets of fixed-seed samples from the offset bench's own search."""
    title, rest = flatten(ROOT / "benches" / "sa_offset.sp").split("\n", 1)
    found = []
    for seed in range(1, samples + 1):
        output = runner.run(f"offset_{seed}", f"{title}\n{runner.includes(seed=seed, kit=False)}{rest}")
        value = printed(output, "offset_mv")
        if abs(value) >= 1000:
            raise BenchError(f"the offset of seed {seed} was not bracketed")
        found.append(value)
    return found


# ------------------------------------------------------------------------------
# Transistor access run
# ------------------------------------------------------------------------------

def transistor_access(runner):
    deck = flatten(ROOT / "benches" / "access.sp")
    title, rest = deck.split("\n", 1)
    runner.run("access", f"{title}\n{runner.includes()}{rest}")
    table = read_table(runner.folder / "access.txt")
    return macro_check.access(table, runner.vdd)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model-only", action="store_true", help="block runs and model, no transistor access run")
    parser.add_argument("--offset-samples", type=int, default=8)
    parser.add_argument("--cell-columns", type=int, default=2, help="16 mismatch samples of the cell current each")
    options = parser.parse_args(arguments)
    try:
        runner = Runner.from_signoff("blocks")
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    try:
        capacitance, loads = column_loads(runner)
        delays, cycle = path_blocks(runner, loads)
        delays.pop("sae_shape")    # the column's sense run replays sae's whole cycle instead
        edges = {name: delays.pop(name) for name in ("sae_rise_ns", "sae_to_cut_ns")}
        points, outputs = column_sense(runner, cycle, edges["sae_to_cut_ns"])
        nominal = cell_currents(runner, 1, drop_v=CELL_DROP_V)
        full, dropped = statistics.fmean(nominal[:8]), statistics.fmean(nominal[8:])
        parameters = dict(delays, cell_current_ua=full, cell_conductance_us=(full - dropped) / CELL_DROP_V,
                          bitline_ff=capacitance,
                          sense_points=tuple(points), output_ns=max(outputs))
        if options.offset_samples:
            spread = cell_currents(runner, options.cell_columns, seed=1)
            parameters["current_spread"] = statistics.stdev(spread) / statistics.fmean(spread)
            parameters["offset_sigma_mv"] = statistics.stdev(offsets(runner, options.offset_samples))
        model = access.Parameters(**parameters)
        figures, notes = access.figures(model)
        if not options.model_only:
            measured = transistor_access(runner)
            figures.update(measured)
            if "access_model_ns" in figures:
                figures["access_error_pct"] = access.error_pct(figures["access_model_ns"], measured["access_ns"])
    except (BenchError, WaveformError, access.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("clock_to_enable_ns", "enable_to_row_ns", "enable_to_sae_ns", "cell_current_ua",
                 "cell_conductance_us", "bitline_ff",
                 "output_ns", "offset_sigma_mv", "current_spread"):
        value = getattr(model, name)
        if math.isfinite(value):
            print(f"model_{name} = {value:.6g}")
    for name, value in edges.items():
        print(f"path_{name} = {value:.6g}")
    for port, value in loads.items():
        print(f"load_{port}_ff = {value:.6g}")
    for signal, delay in model.sense_points:
        print(f"sense point: {signal:.2f} mV, {delay:.4f} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")
    if "read_fail_rate" in figures:
        print(f"note: read_fail_rate and macro_yield are the model's, from {options.offset_samples} offset "
              f"samples and {16 * options.cell_columns} cell-current samples, normal tails, independent cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
