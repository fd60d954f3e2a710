#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py  datasheet curves from recorded runs
# ==============================================================================
"""Draw the datasheet's butterflies, read waveforms and model grid as small PNGs.

    python3 doc/plot_datasheet.py SNM_FOLDER ACCESS_TABLE GRID_RECORD YIELD_RECORD OUT_FOLDER

SNM_FOLDER holds a nominal snm run's sweeps, ACCESS_TABLE is the access
bench's transistor run (access.txt), and the records are runs/grid.txt and
runs/yield.txt as make grid and make yield write them.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.snm import load_sweep  # noqa: E402
from measure.waveform import read_table  # noqa: E402

DPI = 100
SIZE = (6.4, 4.0)
LINE = re.compile(r"^(\w+) (\S+): (.*)$")


def grid_record(path, bench):
    """{(vdd, temp): figures} from the lines that signoff sim printed for one bench."""
    points = {}
    for line in Path(path).read_text().splitlines():
        found = LINE.match(line)
        if not found or found[1] != bench:
            continue
        corner = re.fullmatch(r"tt_(\d)v(\d\d)_(m?)(\d+)c", found[2])
        if not corner:
            continue
        vdd = int(corner[1]) + int(corner[2]) / 100
        temp = -int(corner[4]) if corner[3] else int(corner[4])
        figures = dict(pair.split("=", 1) for pair in found[3].split(", ") if "=" in pair)
        points[(vdd, temp)] = {name: float(value) for name, value in figures.items()}
    if not points:
        raise SystemExit(f"{path} holds no {bench} lines")
    return points


def butterflies(folder, png):
    figure, axes = plt.subplots(figsize=(4.4, 4.0), dpi=DPI)
    for prefix, label, style in (("half", "bitlines at VDD/2", "-"), ("full", "bitlines at VDD", "--")):
        forced_q = load_sweep(Path(folder) / f"{prefix}_q.dat", ["v(xcell.q)", "v(xcell.qb)"])
        forced_qb = load_sweep(Path(folder) / f"{prefix}_qb.dat", ["v(xcell.qb)", "v(xcell.q)"])
        line, = axes.plot(forced_q["v(xcell.q)"], forced_q["v(xcell.qb)"], style, label=label)
        axes.plot(forced_qb["v(xcell.q)"], forced_qb["v(xcell.qb)"], style, color=line.get_color())
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title("Read butterflies, ss_cold, 1.5 V, schematic cell")
    axes.legend(loc="upper right")
    axes.set_aspect("equal")
    figure.tight_layout()
    figure.savefig(png)


def read_waveforms(table_path, png):
    table = read_table(table_path)
    time = table["time"] * 1e9
    window = (time >= 96) & (time <= 108)
    traces = (("v(clk)", "clk"), ("v(xdut.wl_en)", "wl_en"), ("v(xdut.xcore.sae)", "sae"),
              ("v(xdut.xcore.xcol0.set_b)", "set_b, bit 0"), ("v(xdut.xcore.xcol0.rst_b)", "rst_b, bit 0"),
              ("v(dout0)", "dout0"))
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for name, label in traces:
        axes.plot(time[window], table[name][window], label=label)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("Read of word 12 at tt, 1.5 V, extracted column")
    axes.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def model_grid(grid_path, yield_path, png):
    access = grid_record(grid_path, "access_model")
    failure = grid_record(yield_path, "read_yield")
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.8, 3.6), dpi=DPI)
    for temp in sorted({temp for _, temp in access}):
        supplies = sorted(vdd for vdd, at in access if at == temp)
        left.plot(supplies, [access[(vdd, temp)]["access_model_ns"] for vdd in supplies], "o-", label=f"{temp} C")
        known = [vdd for vdd in supplies if (vdd, temp) in failure]
        right.semilogy(known, [max(failure[(vdd, temp)]["read_fail_rate"], 1e-300) for vdd in known], "o-",
                       label=f"{temp} C")
    left.set_xlabel("VDD (V)")
    left.set_ylabel("access time (ns)")
    left.set_title("Model access time, tt")
    left.legend(fontsize=8)
    right.set_xlabel("VDD (V)")
    right.set_ylabel("failures per read")
    right.set_title("Model read failure rate, tt")
    right.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main(arguments):
    if len(arguments) != 5:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    snm, access, grid, yields, out = arguments
    out = Path(out)
    butterflies(snm, out / "butterfly.png")
    read_waveforms(access, out / "read_waveforms.png")
    model_grid(grid, yields, out / "model_grid.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
