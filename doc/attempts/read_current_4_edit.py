# ==============================================================================
# read_current_4_edit.py  first way: StrongARM gates on the bitlines
# ==============================================================================
"""Write the way-1 cells.spice of a run folder from the original one.

    python3 doc/attempts/read_current_4_edit.py ORIGINAL_CELLS EDITED_CELLS [options]

The extracted column loses its read switches, its sense-node equalizer and the
rd_on/rd_off gate logic; the StrongARM inputs sit on bl/blb.  The restore drivers
lose their rs/rs_b series devices and see the decision through a slow falling
edge, so that they hold the pair until the StrongARM has reset.  The rs/rs_b
generation in wl_timing is removed.
"""

import argparse
import re
import sys

COLUMN_RENAMES = {
    "sa_bl": "bl",
    "sa_blb": "blb",
    "xwrite_bl_u": "vddp",
    "xwrite_blb_u": "vddp",
    "xwrite_bl_d": "vss",
    "xwrite_blb_d": "vss",
}
REMOVED_NETS = {"xwrite_rd_on", "xwrite_rd_off", "xwrite_rd_p", "rs", "rs_b"}
WRITE_BUCKET_NETS = {"xwrite_bl_wb", "xwrite_blb_wb"}
EQUALIZER_NETS = {"sa_bl", "sa_blb", "vbl"}
RS_CHAIN_OUTPUTS = {"sae_n", "sd_1", "sd_2", "sd_3", "sd_4", "rt_1", "rt_1n", "rt_2", "rt_2p",
                    "rt_3", "rt_3n", "rt_4", "rt_4p", "rsi_b", "rsi", "rs", "rs_b"}


def arguments():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("original")
    parser.add_argument("edited")
    parser.add_argument("--hold-width", type=float, default=0.42, help="width of the weak s_b/r_b pull-up, um")
    parser.add_argument("--hold-length", type=float, default=1.0, help="length of the weak s_b/r_b pull-up, um")
    parser.add_argument("--pair-width", type=float, default=None, help="StrongARM input pair width, um")
    parser.add_argument("--sae-cap-width", type=float, default=None, help="sae charge-return capacitor width, um")
    parser.add_argument("--bucket-width", type=float, default=None, help="read-share bucket capacitor width, um")
    parser.add_argument("--no-write-bucket", action="store_true", help="remove the write buckets and their switches")
    parser.add_argument("--inner-reset", type=float, default=0.0, help="width of reset pfets on xp/xn, um; 0 for none")
    return parser.parse_args()


def size(line, key):
    match = re.search(rf"\b{key}=([0-9.eE+-]+)", line)
    return float(match.group(1)) if match else None


def resize(line, width=None, length=None):
    """Set w and l; junction areas and perimeters follow the width in proportion."""
    if width is not None:
        ratio = width / size(line, "w")
        for key in ("ad", "as", "pd", "ps"):
            value = size(line, key)
            if value is not None:
                line = re.sub(rf"\b{key}=[0-9.eE+-]+", f"{key}={value * ratio:.4g}", line)
        line = re.sub(r"\bw=[0-9.eE+-]+", f"w={width:g}", line)
    if length is not None:
        line = re.sub(r"\bl=[0-9.eE+-]+", f"l={length:g}", line)
    return line


def edit_column(lines, options):
    """Return the edited body of subckt column, and a log of what changed."""
    edited, log = [], []
    removed = REMOVED_NETS | (WRITE_BUCKET_NETS if options.no_write_bucket else set())
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            edited.append(line)
            continue
        name = fields[0]

        # wiring capacitance
        if name.upper().startswith("C"):
            ends = [COLUMN_RENAMES.get(node, node) for node in fields[1:3]]
            if set(fields[1:3]) & removed:
                log.append(f"drop {name} on a removed net: {' '.join(fields[1:3])}")
                continue
            if ends[0] == ends[1]:
                log.append(f"drop {name} inside a merged net: {' '.join(fields[1:3])}")
                continue
            edited.append(" ".join([name] + ends + fields[3:]))
            continue

        if not name.upper().startswith("X"):
            edited.append(line)
            continue
        drain, gate, source, body = fields[1:5]
        model = fields[5]

        # read switches, rd_on/rd_off logic, rs/rs_b restore enables
        if gate in removed or {drain, source} & removed:
            log.append(f"remove {name} ({model} g={gate} d={drain} s={source} w={size(line, 'w')} l={size(line, 'l')})")
            continue

        # sense-node equalizer
        if gate == "pre" and {drain, source} <= EQUALIZER_NETS and {drain, source} & {"sa_bl", "sa_blb"}:
            log.append(f"remove {name} equalizer (d={drain} s={source} w={size(line, 'w')} l={size(line, 'l')})")
            continue

        # restore pull-downs see the held decision
        if "nfet" in model and gate == "s" and {drain, source} == {"blb", "xwrite_blb_d"}:
            gate = "xwrite_s_h"
            log.append(f"{name}: blb pull-down gate s -> xwrite_s_h")
        if "nfet" in model and gate == "r" and {drain, source} == {"bl", "xwrite_bl_d"}:
            gate = "xwrite_r_h"
            log.append(f"{name}: bl pull-down gate r -> xwrite_r_h")

        # weak pull-ups give s_b and r_b their slow rising edge
        if "pfet" in model and {drain, source} in ({"xwrite_s_b", "vddp"}, {"xwrite_r_b", "vddp"}) and gate in ("s", "r"):
            line = resize(line, options.hold_width, options.hold_length)
            log.append(f"{name}: {gate} inverter pull-up -> w={options.hold_width:g} l={options.hold_length:g}")

        # StrongARM input pair and sae capacitors
        if options.pair_width and gate in ("sa_bl", "sa_blb") and "xsense_tail" in (drain, source):
            line = resize(line, options.pair_width)
            log.append(f"{name}: input pair on {gate} -> w={options.pair_width:g}")
        if options.sae_cap_width and gate == "sae" and drain == source and drain in ("sa_bl", "sa_blb"):
            line = resize(line, options.sae_cap_width)
            log.append(f"{name}: sae capacitor on {drain} -> w={options.sae_cap_width:g}")
        if options.bucket_width and gate == "vdda" and drain == source and drain in ("xpre_bl_bucket", "xpre_blb_bucket"):
            line = resize(line, options.bucket_width)
            log.append(f"{name}: read-share bucket {drain} -> w={options.bucket_width:g}")

        nodes = [COLUMN_RENAMES.get(node, node) for node in (drain, gate, source, body)]
        rest = line.split()[5:]
        edited.append(" ".join([name] + nodes + rest))

    # held decision for the restore pull-downs
    additions = [
        "XHOLD1 xwrite_s_h xwrite_s_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
        "XHOLD2 xwrite_s_h xwrite_s_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "XHOLD3 xwrite_r_h xwrite_r_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
        "XHOLD4 xwrite_r_h xwrite_r_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "* estimated wiring of the new hold nets",
        "Cwhold1 xwrite_s_h vss 1f",
        "Cwhold2 xwrite_r_h vss 1f",
    ]
    if options.inner_reset > 0:
        additions += [
            f"XRESET1 xsense_xp sae vddp vddp sky130_fd_pr__pfet_01v8 w={options.inner_reset:g} l=0.15",
            f"XRESET2 xsense_xn sae vddp vddp sky130_fd_pr__pfet_01v8 w={options.inner_reset:g} l=0.15",
        ]
    # probes keep the former sense-node names for the benches that save them
    additions += ["Rprobe_sa_bl bl sa_bl 1", "Rprobe_sa_blb blb sa_blb 1"]
    log += [f"add {line}" for line in additions]
    return edited + additions, log


def edit_wl_timing(lines):
    edited, log = [], []
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and fields[1] in RS_CHAIN_OUTPUTS:
            log.append(f"wl_timing: remove {fields[0]} (output {fields[1]})")
            continue
        edited.append(line)
    ties = ["* rs/rs_b generation removed; lines tied off and unloaded",
            "Rtie_rs rs vss 1k", "Rtie_rs_b rs_b vddp 1k"]
    log += [f"wl_timing: add {line}" for line in ties[1:]]
    return edited + ties, log


def main():
    options = arguments()
    with open(options.original) as handle:
        lines = handle.read().splitlines()

    output, log, body, subckt = [], [], [], None
    for line in lines:
        header = line.split()[:2] if line.lower().startswith(".subckt") else None
        if header:
            subckt = header[1]
            output.append(line)
            body = []
            continue
        if subckt and line.lower().startswith(".ends"):
            if subckt == "column":
                body, changes = edit_column(body, options)
                log += changes
            elif subckt == "wl_timing":
                body, changes = edit_wl_timing(body)
                log += changes
            output += body + [line]
            subckt = None
            continue
        if subckt:
            body.append(line)
        else:
            output.append(line)

    with open(options.edited, "w") as handle:
        handle.write("\n".join(output) + "\n")
    print("\n".join(log))
    return 0


if __name__ == "__main__":
    sys.exit(main())
