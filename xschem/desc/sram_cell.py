# ==============================================================================
# sram_cell.py  6T bitcell device table
# ==============================================================================

TITLE = "sram_cell  6T bitcell, half-VDD bitlines"

PORTS = [("wl", "in"), ("bl", "inout"), ("blb", "inout"), ("vdda", "inout"), ("vss", "inout")]

# The access devices are long rather than the pull-downs wide. A 0.4 um access
# gate keeps the low node down in a read and lowers its own mismatch, while
# the minimum pull-up still loses to it in a write at ff_hot, the worst write
# corner for this sizing.
DEVICES = [
    # name  model        w     l     nf  drain  gate  source  bulk    reason
    ("M1", "nfet_01v8", 0.42, 0.15, 1, "q",   "qb", "vss",  "vss",  "pull-down, minimum"),
    ("M2", "nfet_01v8", 0.42, 0.15, 1, "qb",  "q",  "vss",  "vss",  "pull-down, minimum"),
    ("M3", "pfet_01v8", 0.42, 0.15, 1, "q",   "qb", "vdda", "vdda", "pull-up, minimum so writes win"),
    ("M4", "pfet_01v8", 0.42, 0.15, 1, "qb",  "q",  "vdda", "vdda", "pull-up, minimum so writes win"),
    ("M5", "nfet_01v8", 0.50, 0.40, 1, "bl",  "wl", "q",    "vss",  "access, long for read SNM"),
    ("M6", "nfet_01v8", 0.50, 0.40, 1, "blb", "wl", "qb",   "vss",  "access, long for read SNM"),
]
