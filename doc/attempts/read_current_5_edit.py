# ==============================================================================
# read_current_5_edit.py  second way: switches opened by the decision
# ==============================================================================
"""Write the way-2 cells.spice (and optionally run.sp) of one run folder.

    python3 doc/attempts/read_current_5_edit.py ORIGINAL_FOLDER COPY_FOLDER [--split] [--bucket-width W]

The read switches open on the column's own decision, NOR(we_en, s, r), and
close when s and r return low after sae falls. The restore enables take the
same local pair rd_on/rd_off in place of rs/rs_b, and the rs generation is
taken out of wl_timing.
"""

import argparse
import re
import shutil
import sys
from pathlib import Path

SWITCH_GATE_NETS = {"xwrite_rd_on", "xwrite_rd_off", "xwrite_rd_p", "xwrite_rd_q", "xwrite_rd_n"}
SENSE_NETS = {"set_b", "rst_b", "s", "r", "q", "xsense_qx", "xsense_xp", "xsense_xn", "xsense_tail"}
RESTORE_NETS = {"xwrite_bl_u", "xwrite_blb_u", "xwrite_s_b", "xwrite_r_b"}
PULLDOWN_NETS = {"xpre_pd", "xpre_pd_b"}
SAE_GATE_WIDTH = 1.0
RS_CHAIN = [f"XM{index}" for index in range(43, 77)]


class EditError(Exception):
    pass


# Netlist lines

def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_span(lines, name):
    begin = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", line, re.I)), None)
    if begin is None:
        raise EditError(f"subckt {name} not found")
    end = next(i for i in range(begin, len(lines)) if re.match(r"\.ends\b", lines[i], re.I))
    return begin, end


class Device:
    """One X line of a MOSFET: name, drain, gate, source, bulk, model and the rest."""

    def __init__(self, line):
        fields = line.split()
        self.name, self.drain, self.gate, self.source, self.bulk, self.model = fields[:6]
        self.rest = fields[6:]

    def size(self, key):
        for field in self.rest:
            if field.lower().startswith(key + "="):
                return float(field.split("=", 1)[1])
        return None

    def set_size(self, key, value):
        self.rest = [f"{key}={value:g}" if field.lower().startswith(key + "=") else field for field in self.rest]

    def channel(self):
        return {self.drain, self.source}

    def line(self):
        return " ".join([self.name, self.drain, self.gate, self.source, self.bulk, self.model] + self.rest)


def is_mos(line):
    return line[:1] in "Xx" and re.search(r"sky130_fd_pr__[np]fet", line) is not None


def find(devices, test, count, what):
    hits = [device for device in devices if test(device)]
    if len(hits) != count:
        raise EditError(f"{what}: expected {count} devices, found {len(hits)}")
    return hits


# Column edit

def edit_column(body, split, bucket_width, sae_gate=False):
    # Lines keep their order and new devices go last, so that the mismatch draws of the kept devices do not move
    entries = [Device(line) if is_mos(line) else line for line in body]
    devices = [entry for entry in entries if isinstance(entry, Device)]

    # Local switch gate: NOR(we_en, s, r) in place of NOR(we_en, rs)
    pfet_rs = find(devices, lambda d: d.gate == "rs" and "pfet" in d.model and d.channel() == {"xwrite_rd_on", "xwrite_rd_p"}, 1, "NOR pfet on rs")[0]
    nfet_rs = find(devices, lambda d: d.gate == "rs" and "nfet" in d.model and d.channel() == {"xwrite_rd_on", "vss"}, 1, "NOR nfet on rs")[0]
    pfet_r = Device(pfet_rs.line())
    pfet_r.name, pfet_r.gate = "XW2P_R", "r"
    pfet_r.drain, pfet_r.source = "xwrite_rd_on", "xwrite_rd_q"
    pfet_rs.gate, pfet_rs.drain, pfet_rs.source = "s", "xwrite_rd_q", "xwrite_rd_p"
    nfet_r = Device(nfet_rs.line())
    nfet_r.name, nfet_r.gate = "XW2N_R", "r"
    nfet_r.drain, nfet_r.source = "xwrite_rd_on", "vss"
    nfet_rs.gate = "s"
    added = [pfet_r, nfet_r]

    # Option: sae in the gate, so that the switches close and the restore ends on the falling sae and not on s and r
    if sae_gate:
        nfet_rs.source = nfet_r.source = "xwrite_rd_n"
        nfet_sae = Device(nfet_rs.line())
        nfet_sae.name, nfet_sae.drain, nfet_sae.gate, nfet_sae.source = "XW2N_SAE", "xwrite_rd_n", "sae", "vss"
        pfet_sae = Device(pfet_rs.line())
        pfet_sae.name, pfet_sae.drain, pfet_sae.gate, pfet_sae.source = "XW2P_SAE", "xwrite_rd_on", "sae", "xwrite_rd_p"
        for device in (nfet_sae, pfet_sae):
            device.set_size("w", SAE_GATE_WIDTH)
        added += [nfet_sae, pfet_sae]
    devices += added

    # Restore enables from the local pair
    for device in find(devices, lambda d: d.gate == "rs_b" and "pfet" in d.model, 2, "restore enable pfets on rs_b"):
        device.gate = "xwrite_rd_on"
    for device in find(devices, lambda d: d.gate == "rs" and "nfet" in d.model and d.channel() & {"xwrite_bl_d", "xwrite_blb_d"}, 2, "restore enable nfets on rs"):
        device.gate = "xwrite_rd_off"

    # Read-share buckets
    if bucket_width is not None:
        for device in find(devices, lambda d: d.drain == d.source and d.drain in {"xpre_bl_bucket", "xpre_blb_bucket"} and d.gate == "vdda", 2, "read-share bucket capacitors"):
            old = device.size("w")
            device.set_size("w", bucket_width)
            for key in ("ad", "as", "pd", "ps"):
                value = device.size(key)
                if value is not None and key in ("ad", "as"):
                    device.set_size(key, value * bucket_width / old)

    # The rs and rs_b lines no longer cross the column
    entries = [entry for entry in entries
               if isinstance(entry, Device) or not (entry[:1] in "Cc" and {"rs", "rs_b"} & set(entry.split()[1:3]))]
    for device in devices:
        if {"rs", "rs_b"} & {device.drain, device.gate, device.source}:
            raise EditError(f"{device.name} still touches rs or rs_b")

    # Supply branches for the current split
    sources = []
    if split:
        groups = [("vddp", "vddp_gate", SWITCH_GATE_NETS), ("vddp", "vddp_sense", SENSE_NETS),
                  ("vddp", "vddp_restore", RESTORE_NETS), ("vdda", "vdda_pulldown", PULLDOWN_NETS)]
        for rail, branch, nets in groups:
            for device in devices:
                if device.channel() & nets and rail in (device.drain, device.source, device.bulk):
                    device.drain, device.source, device.bulk = [branch if node == rail else node for node in (device.drain, device.source, device.bulk)]
            sources.append(f"Vsense_{branch.split('_', 1)[1]} {rail} {branch} 0")

    lines = [entry.line() if isinstance(entry, Device) else entry for entry in entries]
    return lines[:-1] + [device.line() for device in added] + sources + lines[-1:]


# Timing edit

def edit_timing(body, split):
    kept, removed = [], []
    for line in body:
        name = line.split()[0] if line.strip() else ""
        (removed if name in RS_CHAIN else kept).append(line)
    if len(removed) != len(RS_CHAIN):
        raise EditError(f"wl_timing: expected {len(RS_CHAIN)} devices of the rs chain, found {len(removed)}")
    leftover = [line for line in kept if re.search(r"\b(sae_n|sd_\d|rt_\d\w*|rsi\w*)\b", line)]
    if leftover:
        raise EditError(f"wl_timing: the rs chain still has loads: {leftover}")

    # Unused ports are tied so that the nets are not left without a DC path
    ties = ["Rtie_rs rs vss 1k", "Rtie_rs_b rs_b vddp 1k"]
    if split:
        kept = [re.sub(r"^(XM36 sae sae_1) vddp vddp", r"\1 vddp_sae vddp_sae", line) for line in kept]
        ties.append("Vsense_sae vddp vddp_sae 0")
    return kept[:-1] + ties + kept[-1:]


def edit_reference(body):
    edited = []
    for line in body[:-1]:
        fields = line.split()
        if fields and fields[0][:1] in "Xx":
            fields = [fields[0]] + ["vdda_ref" if node == "vdda" else node for node in fields[1:]]
            line = " ".join(fields)
        edited.append(line)
    return edited + ["Vsense_ref vdda vdda_ref 0", body[-1]]


def sense_baseline(text):
    """The present scheme with the same supply branches as the way-2 split, and the rs/rs_b drivers on their own."""
    lines = logical_lines(text)
    begin, end = subckt_span(lines, "column")
    body = lines[begin + 1:end + 1]
    entries = [Device(line) if is_mos(line) else line for line in body]
    devices = [entry for entry in entries if isinstance(entry, Device)]
    sources = []
    for rail, branch, nets in [("vddp", "vddp_gate", SWITCH_GATE_NETS), ("vddp", "vddp_sense", SENSE_NETS),
                               ("vddp", "vddp_restore", RESTORE_NETS), ("vdda", "vdda_pulldown", PULLDOWN_NETS)]:
        for device in devices:
            if device.channel() & nets and rail in (device.drain, device.source, device.bulk):
                device.drain, device.source, device.bulk = [branch if node == rail else node for node in (device.drain, device.source, device.bulk)]
        sources.append(f"Vsense_{branch.split('_', 1)[1]} {rail} {branch} 0")
    body = [entry.line() if isinstance(entry, Device) else entry for entry in entries]
    lines = lines[:begin + 1] + body[:-1] + sources + body[-1:] + lines[end + 1:]

    begin, end = subckt_span(lines, "wl_timing")
    body = lines[begin + 1:end + 1]
    body = [re.sub(r"^(XM36 sae sae_1) vddp vddp", r"\1 vddp_sae vddp_sae", line) for line in body]
    body = [re.sub(r"^(XM7[26] rs\w* rsi\w*) vddp vddp", r"\1 vddp_rs vddp_rs", line) for line in body]
    if sum("vddp_rs" in line for line in body) != 2:
        raise EditError("wl_timing: rs and rs_b drivers not found")
    lines = lines[:begin + 1] + body[:-1] + ["Vsense_sae vddp vddp_sae 0", "Vsense_rs vddp vddp_rs 0"] + body[-1:] + lines[end + 1:]

    begin, end = subckt_span(lines, "vbl_ref")
    lines = lines[:begin + 1] + edit_reference(lines[begin + 1:end + 1]) + lines[end + 1:]
    return "\n".join(lines)


def edit_cells(text, split, bucket_width, sae_gate=False):
    lines = logical_lines(text)
    for name, edit in (("column", lambda body: edit_column(body, split, bucket_width, sae_gate)),
                       ("wl_timing", lambda body: edit_timing(body, split)),
                       ("vbl_ref", edit_reference if split else None)):
        if edit is None or not re.search(rf"\.subckt\s+{name}\b", text, re.I):
            continue
        begin, end = subckt_span(lines, name)
        lines = lines[:begin + 1] + edit(lines[begin + 1:end + 1]) + lines[end + 1:]
    return "\n".join(lines)


# Deck edit for the split

def edit_deck(text):
    """Pre-line drivers on a sensed branch, and the branch currents written beside the bench's own table."""
    text = re.sub(r"^(xbuf_pre pre_n vss vss) vddp vddp", r"\1 vddp_pre vddp_pre", text, flags=re.M)
    text = re.sub(r"^(xinv_pre_b pre_n vss vss) vddp vddp", r"\1 vddp_pre vddp_pre", text, flags=re.M)
    text = re.sub(r"^(\.ends sram_core)", "vsense_pre vddp vddp_pre 0\n\\1", text, count=1, flags=re.M)
    core = "v.xdut.xcore"
    vectors = [f"i({core}.vsense_pre)", f"i({core}.xtiming.vsense_sae)", f"i({core}.xref.vsense_ref)"]
    for column in range(16):
        for branch in ("gate", "sense", "restore", "pulldown"):
            vectors.append(f"i({core}.xcol{column}.vsense_{branch})")
    listing = " ".join(vectors)
    text = re.sub(r"^save (.*)$", lambda m: f"save {m.group(1)} {listing}", text, count=1, flags=re.M)
    text = re.sub(r"^(wrdata read_current\.txt .*)$", lambda m: f"{m.group(1)}\nwrdata read_split.txt v(clk) {listing}", text, count=1, flags=re.M)
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("original")
    parser.add_argument("copy")
    parser.add_argument("--split", action="store_true")
    parser.add_argument("--bucket-width", type=float)
    parser.add_argument("--sae-gate", action="store_true", help="switch gate NOR(we_en, sae AND (s OR r))")
    parser.add_argument("--baseline", action="store_true", help="copy without edits")
    parser.add_argument("--probe", action="store_true", help="also write inner nodes of column 0 to probe.txt")
    arguments = parser.parse_args()
    original, copy = Path(arguments.original), Path(arguments.copy)
    copy.mkdir(parents=True, exist_ok=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(original / name, copy / name)
    # Same init as the sign-off runs: without ngbehavior=hsa the kit's scale and mismatch differ
    (copy / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    if arguments.baseline and not (arguments.probe or arguments.split):
        return 0

    deck = (copy / "run.sp").read_text()
    if arguments.baseline and arguments.split:
        (copy / "cells.spice").write_text(sense_baseline((copy / "cells.spice").read_text()))
        deck = edit_deck(deck).replace("xtiming.vsense_sae)", "xtiming.vsense_sae) i(v.xdut.xcore.xtiming.vsense_rs)")
    elif not arguments.baseline:
        cells = edit_cells((copy / "cells.spice").read_text(), arguments.split, arguments.bucket_width, arguments.sae_gate)
        (copy / "cells.spice").write_text(cells)
        if arguments.split:
            deck = edit_deck(deck)
    if arguments.probe:
        column = "xdut.xcore.xcol0"
        nodes = " ".join(f"v({column}.{node})" for node in ("xsense_xp", "xsense_xn", "s", "r", "xwrite_rd_on", "bl", "blb", "sa_bl", "sa_blb"))
        nodes += " v(xdut.xcore.sae) v(xdut.xcore.pre_line) v(xdut.xcore.we_en_line)"
        deck = re.sub(r"^save (.*)$", lambda m: f"save {m.group(1)} {nodes}", deck, count=1, flags=re.M)
        deck = re.sub(r"^(rusage all)$", f"wrdata probe.txt v(clk) {nodes}\n\\1", deck, count=1, flags=re.M)
    (copy / "run.sp").write_text(deck)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except EditError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
