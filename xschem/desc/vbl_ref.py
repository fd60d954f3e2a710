# ==============================================================================
# vbl_ref.py  half-supply bitline reference device table
# ==============================================================================

TITLE = "vbl_ref  VDD/2 bitline reference, diode chains and follower pair"

PORTS = [("vbl", "inout"), ("vdda", "inout"), ("vss", "inout")]

# The NMOS diodes, follower and bleeder sit in p-wells of their own (bulk at
# source), so that every one sees the same body bias and runs at the same
# current density. The chain is then symmetric about mid at every corner.

DEVICES = [
    # NMOS chain, mid at VDD/2 by symmetry
    ("R1", "res_high_po", 0.35, 160, 1, "vdda", None, "gn", "vss", "150 kohm, sets the chain current"),
    ("M1", "nfet_01v8_lvt", 2, 1, 1, "gn", "gn", "mid", "mid", "upper diode, lvt for 1.5 V headroom"),
    ("M2", "nfet_01v8_lvt", 2, 1, 1, "mid", "mid", "xb", "xb", "lower diode, matches M1"),
    ("R2", "res_high_po", 0.35, 160, 1, "xb", None, "vss", "vss", "matches R1"),

    # NMOS follower and its bleeder at eight times the chain current
    # With the bitline buckets in place an access can still leave about 7 fC
    # per column on the rail at 1.5 V, so the follower runs at twice its
    # earlier current, which halves the rail's output resistance.
    ("M3", "nfet_01v8_lvt", 16, 1, 8, "vdda", "gn", "vbl", "vbl", "8x M1, same density"),
    ("M4", "nfet_01v8_lvt", 16, 1, 8, "vbl", "vbl", "yb", "yb", "bleeder diode, 8x M2"),
    ("R3", "res_high_po", 2.80, 160, 1, "yb", None, "vss", "vss", "R2 over eight"),

    # PMOS clamp branch on a divider of its own
    ("R4", "res_high_po", 0.35, 300, 1, "vdda", None, "midp", "vss", "divider, 3.2 uA at 1.8 V"),
    ("R5", "res_high_po", 0.35, 300, 1, "midp", None, "vss", "vss", "divider, matches R4"),
    ("M5", "pfet_01v8", 2, 2, 1, "gp", "gp", "midp", "midp", "diode, off below 1.8 V"),
    ("R6", "res_high_po", 0.35, 500, 1, "gp", None, "rp1", "vss", "1.9 Mohm in four, weak branch"),
    ("R7", "res_high_po", 0.35, 500, 1, "rp1", None, "rp2", "vss", "diode load"),
    ("R8", "res_high_po", 0.35, 500, 1, "rp2", None, "rp3", "vss", "diode load"),
    ("R9", "res_high_po", 0.35, 500, 1, "rp3", None, "vss", "vss", "diode load"),
    ("M6", "pfet_01v8", 4, 2, 1, "vss", "gp", "vbl", "vbl", "upper clamp, nA at VDD/2"),

    # rail decoupling, 12 pF
    ("M7", "nfet_01v8_lvt", 60, 4, 6, "vss", "vbl", "vss", "vss", "decoupling, 2 pF"),
    ("M8", "nfet_01v8_lvt", 60, 4, 6, "vss", "vbl", "vss", "vss", "decoupling, 2 pF"),
    ("M9", "nfet_01v8_lvt", 60, 4, 6, "vss", "vbl", "vss", "vss", "decoupling, 2 pF"),
    ("M10", "nfet_01v8_lvt", 60, 4, 6, "vss", "vbl", "vss", "vss", "decoupling, 2 pF"),
    ("M11", "nfet_01v8_lvt", 60, 4, 6, "vss", "vbl", "vss", "vss", "decoupling, 2 pF"),
    ("M12", "nfet_01v8_lvt", 60, 4, 6, "vss", "vbl", "vss", "vss", "decoupling, 2 pF"),
]
