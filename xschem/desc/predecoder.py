# ==============================================================================
# predecoder.py  2 to 4 static CMOS predecoder device table
# ==============================================================================

TITLE = "predecoder  2 to 4, address inverters and NOR2 outputs"

PORTS = [("a0", "in"), ("a1", "in"), ("y0", "out"), ("y1", "out"), ("y2", "out"), ("y3", "out"),
         ("vddp", "inout"), ("vss", "inout")]

N, P, L = 0.42, 0.84, 0.15

DEVICES = [
    # address inverters
    ("M1", "nfet_01v8", N, L, 1, "a0_b", "a0", "vss", "vss", "unit inverter"),
    ("M2", "pfet_01v8", P, L, 1, "a0_b", "a0", "vddp", "vddp", "unit inverter"),
    ("M3", "nfet_01v8", N, L, 1, "a1_b", "a1", "vss", "vss", "unit inverter"),
    ("M4", "pfet_01v8", P, L, 1, "a1_b", "a1", "vddp", "vddp", "unit inverter"),

    # y0 = NOR(a0, a1)
    ("M5", "pfet_01v8", 1.68, L, 1, "y0_s", "a0", "vddp", "vddp", "series pull-up, 2x for the stack"),
    ("M6", "pfet_01v8", 1.68, L, 1, "y0", "a1", "y0_s", "vddp", "series pull-up, 2x for the stack"),
    ("M7", "nfet_01v8", 0.84, L, 1, "y0", "a0", "vss", "vss", "drives four NAND3 and the row wire"),
    ("M8", "nfet_01v8", 0.84, L, 1, "y0", "a1", "vss", "vss", "drives four NAND3 and the row wire"),

    # y1 = NOR(a0_b, a1)
    ("M9", "pfet_01v8", 1.68, L, 1, "y1_s", "a0_b", "vddp", "vddp", "series pull-up, 2x for the stack"),
    ("M10", "pfet_01v8", 1.68, L, 1, "y1", "a1", "y1_s", "vddp", "series pull-up, 2x for the stack"),
    ("M11", "nfet_01v8", 0.84, L, 1, "y1", "a0_b", "vss", "vss", "drives four NAND3 and the row wire"),
    ("M12", "nfet_01v8", 0.84, L, 1, "y1", "a1", "vss", "vss", "drives four NAND3 and the row wire"),

    # y2 = NOR(a0, a1_b)
    ("M13", "pfet_01v8", 1.68, L, 1, "y2_s", "a0", "vddp", "vddp", "series pull-up, 2x for the stack"),
    ("M14", "pfet_01v8", 1.68, L, 1, "y2", "a1_b", "y2_s", "vddp", "series pull-up, 2x for the stack"),
    ("M15", "nfet_01v8", 0.84, L, 1, "y2", "a0", "vss", "vss", "drives four NAND3 and the row wire"),
    ("M16", "nfet_01v8", 0.84, L, 1, "y2", "a1_b", "vss", "vss", "drives four NAND3 and the row wire"),

    # y3 = NOR(a0_b, a1_b)
    ("M17", "pfet_01v8", 1.68, L, 1, "y3_s", "a0_b", "vddp", "vddp", "series pull-up, 2x for the stack"),
    ("M18", "pfet_01v8", 1.68, L, 1, "y3", "a1_b", "y3_s", "vddp", "series pull-up, 2x for the stack"),
    ("M19", "nfet_01v8", 0.84, L, 1, "y3", "a0_b", "vss", "vss", "drives four NAND3 and the row wire"),
    ("M20", "nfet_01v8", 0.84, L, 1, "y3", "a1_b", "vss", "vss", "drives four NAND3 and the row wire"),
]
