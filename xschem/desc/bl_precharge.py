# ==============================================================================
# bl_precharge.py  bitline equalizer and half-VDD precharge
# ==============================================================================

TITLE = "bl_precharge  equalizer and precharge to VBL"

PORTS = [("pre", "in"), ("pre_b", "in"), ("bl", "inout"), ("blb", "inout"),
         ("vbl", "inout"), ("vdda", "inout"), ("vss", "inout")]

DEVICES = [
    # name    model            w     l     nf  d      g        s      b       reason
    # At ss_cold the pfets are off at half supply and the lvt nfets, with their
    # sources at 0.75 V, are near threshold, so the switches here are wide.
    ("MEQN", "nfet_01v8_lvt", 4.00, 0.50, 2, "bl",  "pre",   "blb", "vss",  "equalizer, settles the pair first"),
    ("MEQP", "pfet_01v8",     2.00, 0.15, 1, "bl",  "pd_b",  "blb", "vdda", "equalizer, helps near a full rail"),

    # The pair must be equal before it meets the rail. A full-rail pair drives
    # the two sides' switches unequally and would move VBL after every access.
    ("MDN1", "nfet_01v8",     0.42, 0.50, 1, "pd_b", "pre",   "vss", "vss",  "long L, switches follow the equalizer"),
    ("MDP1", "pfet_01v8",     0.84, 0.50, 1, "pd_b", "pre",   "vdda", "vdda", "long L adds delay"),
    ("MDN2", "nfet_01v8",     0.84, 0.15, 1, "pd",   "pd_b",  "vss", "vss",  "drives two switch gates"),
    ("MDP2", "pfet_01v8",     1.68, 0.15, 1, "pd",   "pd_b",  "vdda", "vdda", "drives two switch gates"),

    ("MPN1", "nfet_01v8_lvt", 4.00, 0.50, 2, "bl",  "pd",    "vbl", "vss",  "wide, near threshold at ss_cold"),
    ("MPP1", "pfet_01v8",     0.50, 0.15, 1, "bl",  "pd_b",  "vbl", "vdda", "helps at 1.95 V"),
    ("MPN2", "nfet_01v8_lvt", 4.00, 0.50, 2, "blb", "pd",    "vbl", "vss",  "wide, near threshold at ss_cold"),
    ("MPP2", "pfet_01v8",     0.50, 0.15, 1, "blb", "pd_b",  "vbl", "vdda", "helps at 1.95 V"),

    ("MSA1", "nfet_01v8_lvt", 0.84, 0.50, 1, "bl",  "pre",   "sa1", "vss",  "bucket connect"),
    ("MSB1", "nfet_01v8_lvt", 0.84, 0.50, 1, "sa1", "pd",    "sk1", "vss",  "bucket connect, late"),
    ("MSC1", "nfet_01v8",     0.42, 0.15, 1, "sk1", "pre_b", "sr1", "vss",  "bucket reset"),
    ("MSD1", "nfet_01v8",     0.42, 0.15, 1, "sr1", "pd_b",  "vss", "vss",  "bucket reset, late"),
    ("MSK1", "nfet_01v8_lvt", 1.40, 0.80, 1, "sk1", "vdda",  "sk1", "vss",  "bucket"),
    ("MSA2", "nfet_01v8_lvt", 0.84, 0.50, 1, "blb", "pre",   "sa2", "vss",  "bucket connect"),
    ("MSB2", "nfet_01v8_lvt", 0.84, 0.50, 1, "sa2", "pd",    "sk2", "vss",  "bucket connect, late"),
    ("MSC2", "nfet_01v8",     0.42, 0.15, 1, "sk2", "pre_b", "sr2", "vss",  "bucket reset"),
    ("MSD2", "nfet_01v8",     0.42, 0.15, 1, "sr2", "pd_b",  "vss", "vss",  "bucket reset, late"),
    ("MSK2", "nfet_01v8_lvt", 1.40, 0.80, 1, "sk2", "vdda",  "sk2", "vss",  "bucket"),
]
