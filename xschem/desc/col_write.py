# ==============================================================================
# col_write.py  write driver, read switches and read restore
# ==============================================================================

TITLE = "col_write  full-rail write driver, read switches, restore, sense-node equalizer"

PORTS = [("d", "in"), ("we_en", "in"), ("we_en_b", "in"), ("pre", "in"), ("pre_b", "in"),
         ("rs", "in"), ("rs_b", "in"), ("set_b", "in"), ("rst_b", "in"),
         ("bl", "inout"), ("blb", "inout"), ("sa_bl", "inout"), ("sa_blb", "inout"),
         ("vbl", "inout"), ("vddp", "inout"), ("vss", "inout")]

DEVICES = [
    # name    model            w     l     nf  d         g          s         b       reason
    # write driver
    ("MDN1", "nfet_01v8",     1.00, 0.15, 1, "d_b",    "d",       "vss",    "vss",  "drives blb and the second stage"),
    ("MDP1", "pfet_01v8",     2.00, 0.15, 1, "d_b",    "d",       "vddp",   "vddp", "2x for pfet mobility"),
    ("MDN2", "nfet_01v8",     1.00, 0.15, 1, "d_t",    "d_b",     "vss",    "vss",  "drives bl"),
    ("MDP2", "pfet_01v8",     2.00, 0.15, 1, "d_t",    "d_b",     "vddp",   "vddp", "2x for pfet mobility"),

    # write switches
    ("MWN1", "nfet_01v8",     1.00, 0.15, 1, "bl",     "we_en",   "d_t",    "vss",  "pulls bl low against the cell"),
    ("MWP1", "pfet_01v8",     2.00, 0.15, 1, "bl",     "we_en_b", "d_t",    "vddp", "pulls bl to the full rail"),
    ("MWN2", "nfet_01v8",     1.00, 0.15, 1, "blb",    "we_en",   "d_b",    "vss",  "pulls blb low against the cell"),
    ("MWP2", "pfet_01v8",     2.00, 0.15, 1, "blb",    "we_en_b", "d_b",    "vddp", "pulls blb to the full rail"),

    # read switches, open only in writes
    ("MRN1", "nfet_01v8_lvt", 16.0, 0.15, 4, "bl",     "we_en_b", "sa_bl",  "vss",  "near threshold at ss_cold, wide"),
    ("MRP1", "pfet_01v8",     2.00, 0.15, 1, "sa_bl",  "we_en",   "bl",     "vddp", "adds conductance at tt and ff"),
    ("MRN2", "nfet_01v8_lvt", 16.0, 0.15, 4, "blb",    "we_en_b", "sa_blb", "vss",  "near threshold at ss_cold, wide"),
    ("MRP2", "pfet_01v8",     2.00, 0.15, 1, "sa_blb", "we_en",   "blb",    "vddp", "adds conductance at tt and ff"),

    # decision inverters, equal loads on set_b and rst_b
    ("MIN1", "nfet_01v8",     0.42, 0.15, 1, "s",      "set_b",   "vss",    "vss",  "minimum, light load on set_b"),
    ("MIP1", "pfet_01v8",     0.84, 0.15, 1, "s",      "set_b",   "vddp",   "vddp", "2x for pfet mobility"),
    ("MIN2", "nfet_01v8",     0.42, 0.15, 1, "r",      "rst_b",   "vss",    "vss",  "matches MIN1"),
    ("MIP2", "pfet_01v8",     0.84, 0.15, 1, "r",      "rst_b",   "vddp",   "vddp", "matches MIP1"),

    # restore drivers, idle until the StrongARM decides
    # Both StrongARM outputs stay high until it decides, so an unresolved
    # column drives neither bitline.
    ("MBP1", "pfet_01v8",     2.00, 0.15, 1, "bl_u",   "set_b",   "vddp",   "vddp", "bl high after a one"),
    ("MBP2", "pfet_01v8",     2.00, 0.15, 1, "bl",     "rs_b",    "bl_u",   "vddp", "restore enable"),
    ("MBN1", "nfet_01v8",     1.00, 0.15, 1, "bl",     "rs",      "bl_d",   "vss",  "restore enable"),
    ("MBN2", "nfet_01v8",     1.00, 0.15, 1, "bl_d",   "r",       "vss",    "vss",  "bl low after a zero"),
    ("MBP3", "pfet_01v8",     2.00, 0.15, 1, "blb_u",  "rst_b",   "vddp",   "vddp", "blb high after a zero"),
    ("MBP4", "pfet_01v8",     2.00, 0.15, 1, "blb",    "rs_b",    "blb_u",  "vddp", "restore enable"),
    ("MBN3", "nfet_01v8",     1.00, 0.15, 1, "blb",    "rs",      "blb_d",  "vss",  "restore enable"),
    ("MBN4", "nfet_01v8",     1.00, 0.15, 1, "blb_d",  "s",       "vss",    "vss",  "blb low after a one"),

    # sense-node equalizer and precharge to VBL
    ("MEN1", "nfet_01v8_lvt", 2.00, 0.50, 1, "sa_bl",  "pre",     "sa_blb", "vss",  "L = 0.5 conducts best at VDD/2"),
    ("MEN2", "nfet_01v8_lvt", 2.00, 0.50, 1, "sa_bl",  "pre",     "vbl",    "vss",  "pulls sa_bl to VBL"),
    ("MEN3", "nfet_01v8_lvt", 2.00, 0.50, 1, "sa_blb", "pre",     "vbl",    "vss",  "matches MEN2"),
]
