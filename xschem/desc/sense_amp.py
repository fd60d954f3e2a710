# ==============================================================================
# sense_amp.py  StrongARM sense amplifier with output latch
# ==============================================================================

TITLE = "sense_amp  StrongARM latch, matched inverters, kept output"

PORTS = [("sa_bl", "in"), ("sa_blb", "in"), ("sae", "in"), ("q", "out"),
         ("set_b", "out"), ("rst_b", "out"), ("vddp", "inout"), ("vss", "inout")]

# set_b and rst_b drive equal inverters and equal pfet drivers only. A NAND SR
# latch on these nodes loaded them by the state of its own stacks, which gave
# the amplifier a 7 mV hysteresis toward the previous read. The kept output
# pair q and qx holds the result while sae is low.
DEVICES = [
    # name    model            w     l     nf  d       g         s       b       reason
    # StrongARM
    ("MT",   "nfet_01v8",     2.00, 0.25, 1, "tail",  "sae",    "vss",  "vss",  "tail, sized for resolution at ss_cold"),
    ("M1",   "nfet_01v8_lvt", 6.00, 0.50, 2, "xp",    "sa_bl",  "tail", "vss",  "3 um2 for offset, lvt for 0.75 V"),
    ("M2",   "nfet_01v8_lvt", 6.00, 0.50, 2, "xn",    "sa_blb", "tail", "vss",  "3 um2 for offset, lvt for 0.75 V"),
    ("M3",   "nfet_01v8",     2.00, 0.25, 1, "set_b", "rst_b",  "xp",   "vss",  "latch, 0.5 um2 for offset"),
    ("M4",   "nfet_01v8",     2.00, 0.25, 1, "rst_b", "set_b",  "xn",   "vss",  "latch, 0.5 um2 for offset"),
    ("M5",   "pfet_01v8",     2.00, 0.25, 1, "set_b", "rst_b",  "vddp", "vddp", "latch, 0.5 um2 for offset"),
    ("M6",   "pfet_01v8",     2.00, 0.25, 1, "rst_b", "set_b",  "vddp", "vddp", "latch, 0.5 um2 for offset"),
    ("MR1",  "pfet_01v8",     0.50, 0.15, 1, "set_b", "sae",    "vddp", "vddp", "reset, small to load outputs little"),
    ("MR2",  "pfet_01v8",     0.50, 0.15, 1, "rst_b", "sae",    "vddp", "vddp", "reset, small to load outputs little"),
    ("MR3",  "pfet_01v8",     0.50, 0.15, 1, "xp",    "sae",    "vddp", "vddp", "reset, clears the last decision"),
    ("MR4",  "pfet_01v8",     0.50, 0.15, 1, "xn",    "sae",    "vddp", "vddp", "reset, clears the last decision"),

    # output inverters
    ("MSN",  "nfet_01v8",     0.42, 0.15, 1, "s",     "set_b",  "vss",  "vss",  "minimum, light load on set_b"),
    ("MSP",  "pfet_01v8",     0.84, 0.15, 1, "s",     "set_b",  "vddp", "vddp", "2x for pfet mobility"),
    ("MRN",  "nfet_01v8",     0.42, 0.15, 1, "r",     "rst_b",  "vss",  "vss",  "matches MSN"),
    ("MRP",  "pfet_01v8",     0.84, 0.15, 1, "r",     "rst_b",  "vddp", "vddp", "matches MSP"),

    # output drivers
    ("MQP",  "pfet_01v8",     1.50, 0.15, 1, "q",     "set_b",  "vddp", "vddp", "one stage from set_b, 20 fF load"),
    ("MQN",  "nfet_01v8",     1.00, 0.15, 1, "q",     "r",      "vss",  "vss",  "pulls q low after rst_b falls"),
    ("MXP",  "pfet_01v8",     1.50, 0.15, 1, "qx",    "rst_b",  "vddp", "vddp", "matches MQP on rst_b"),
    ("MXN",  "nfet_01v8",     1.00, 0.15, 1, "qx",    "s",      "vss",  "vss",  "matches MQN"),

    # keeper
    ("MKP1", "pfet_01v8",     0.42, 0.30, 1, "q",     "qx",     "vddp", "vddp", "weak, loses to the drivers"),
    ("MKN1", "nfet_01v8",     0.42, 0.30, 1, "q",     "qx",     "vss",  "vss",  "weak, loses to the drivers"),
    ("MKP2", "pfet_01v8",     0.42, 0.30, 1, "qx",    "q",      "vddp", "vddp", "weak, loses to the drivers"),
    ("MKN2", "nfet_01v8",     0.42, 0.30, 1, "qx",    "q",      "vss",  "vss",  "weak, loses to the drivers"),
]
