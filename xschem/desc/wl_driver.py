# ==============================================================================
# wl_driver.py  row NAND3 and wordline inverter device table
# ==============================================================================

TITLE = "wl_driver  NAND3 row select and wordline inverter"

PORTS = [("pa", "in"), ("pb", "in"), ("wle", "in"), ("wl", "out"), ("vddp", "inout"), ("vss", "inout")]

L = 0.15

DEVICES = [
    # row select, wle last in the stack because it arrives last
    ("M1", "nfet_01v8", 1.26, L, 1, "sel_b", "wle", "n1", "vss", "3x for the series stack"),
    ("M2", "nfet_01v8", 1.26, L, 1, "n1", "pb", "n2", "vss", "3x for the series stack"),
    ("M3", "nfet_01v8", 1.26, L, 1, "n2", "pa", "vss", "vss", "3x for the series stack"),
    ("M4", "pfet_01v8", 0.84, L, 1, "sel_b", "wle", "vddp", "vddp", "unit pull-up"),
    ("M5", "pfet_01v8", 0.84, L, 1, "sel_b", "pb", "vddp", "vddp", "unit pull-up"),
    ("M6", "pfet_01v8", 0.84, L, 1, "sel_b", "pa", "vddp", "vddp", "unit pull-up"),

    # wordline inverter
    ("M7", "pfet_01v8", 3.0, L, 2, "wl", "sel_b", "vddp", "vddp", "drives a 40 fF wordline"),
    ("M8", "nfet_01v8", 1.2, L, 1, "wl", "sel_b", "vss", "vss", "wordline off fast"),
]
