# ==============================================================================
# bl_precharge.py  bitline equalizer and half-VDD precharge
# ==============================================================================

TITLE = "bl_precharge  equalizer and precharge to VBL"

PORTS = [("pre", "in"), ("pre_b", "in"), ("bl", "inout"), ("blb", "inout"),
         ("vbl", "inout"), ("vdda", "inout"), ("vss", "inout")]

DEVICES = [
    # name    model            w     l     nf  d      g        s      b       reason
    ("MEQN", "nfet_01v8_lvt", 1.00, 0.15, 1, "bl",  "pre",   "blb", "vss",  "equalizer, lvt for 0.75 V at 1.5 V"),
    ("MEQP", "pfet_01v8",     1.00, 0.15, 1, "bl",  "pre_b", "blb", "vdda", "equalizer, helps near a full rail"),
    ("MPN1", "nfet_01v8_lvt", 0.60, 0.15, 1, "bl",  "pre",   "vbl", "vss",  "returns the residue to VBL"),
    ("MPP1", "pfet_01v8",     0.60, 0.15, 1, "bl",  "pre_b", "vbl", "vdda", "returns the residue to VBL"),
    ("MPN2", "nfet_01v8_lvt", 0.60, 0.15, 1, "blb", "pre",   "vbl", "vss",  "returns the residue to VBL"),
    ("MPP2", "pfet_01v8",     0.60, 0.15, 1, "blb", "pre_b", "vbl", "vdda", "returns the residue to VBL"),
]
