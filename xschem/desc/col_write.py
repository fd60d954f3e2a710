# ==============================================================================
# col_write.py  write driver, write and read switches
# ==============================================================================

TITLE = "col_write  full-rail write driver and read switches"

PORTS = [("d", "in"), ("we_en", "in"), ("we_en_b", "in"), ("sae", "in"),
         ("bl", "inout"), ("blb", "inout"), ("sa_bl", "inout"), ("sa_blb", "inout"),
         ("vddp", "inout"), ("vss", "inout")]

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

    # read switch timing
    ("MSN1", "nfet_01v8",     0.42, 0.15, 1, "sae_1",  "sae",     "vss",    "vss",  "delay chain, minimum"),
    ("MSP1", "pfet_01v8",     0.84, 0.15, 1, "sae_1",  "sae",     "vddp",   "vddp", "delay chain, minimum"),
    ("MSN2", "nfet_01v8",     0.42, 0.80, 1, "sae_2",  "sae_1",   "vss",    "vss",  "long L adds delay"),
    ("MSP2", "pfet_01v8",     0.84, 0.80, 1, "sae_2",  "sae_1",   "vddp",   "vddp", "long L adds delay"),
    ("MSN3", "nfet_01v8",     0.42, 0.80, 1, "sae_3",  "sae_2",   "vss",    "vss",  "long L adds delay"),
    ("MSP3", "pfet_01v8",     0.84, 0.80, 1, "sae_3",  "sae_2",   "vddp",   "vddp", "long L adds delay"),
    ("MSN4", "nfet_01v8",     0.42, 0.15, 1, "sae_4",  "sae_3",   "vss",    "vss",  "drives the pfet switch gates"),
    ("MSP4", "pfet_01v8",     0.84, 0.15, 1, "sae_4",  "sae_3",   "vddp",   "vddp", "drives the pfet switch gates"),
    ("MSN5", "nfet_01v8",     0.84, 0.15, 1, "sae_5",  "sae_4",   "vss",    "vss",  "drives the nfet switch gates"),
    ("MSP5", "pfet_01v8",     1.68, 0.15, 1, "sae_5",  "sae_4",   "vddp",   "vddp", "drives the nfet switch gates"),

    # read switches, open late in the sae pulse
    # They carry the StrongARM kickback while the pair integrates. At ss_cold
    # the nfet is near threshold at half supply and the pfet is off, so any
    # mismatch in their resistance turns the kickback into offset.
    ("MRN1", "nfet_01v8_lvt", 16.0, 0.15, 4, "bl",     "sae_5",   "sa_bl",  "vss",  "near threshold at ss_cold, wide"),
    ("MRP1", "pfet_01v8",     2.00, 0.15, 1, "sa_bl",  "sae_4",   "bl",     "vddp", "adds conductance at tt and ff"),
    ("MRN2", "nfet_01v8_lvt", 16.0, 0.15, 4, "blb",    "sae_5",   "sa_blb", "vss",  "near threshold at ss_cold, wide"),
    ("MRP2", "pfet_01v8",     2.00, 0.15, 1, "sa_blb", "sae_4",   "blb",    "vddp", "adds conductance at tt and ff"),
]
