# ==============================================================================
# col_write.py  write driver, write and read switches
# ==============================================================================

TITLE = "col_write  full-rail write driver, read switches, read restore"

PORTS = [("d", "in"), ("we_en", "in"), ("we_en_b", "in"), ("sae", "in"), ("q", "in"),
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

    # sae delay chain
    ("MSN1", "nfet_01v8",     0.42, 0.15, 1, "sae_1",  "sae",     "vss",    "vss",  "delay chain, minimum"),
    ("MSP1", "pfet_01v8",     0.84, 0.15, 1, "sae_1",  "sae",     "vddp",   "vddp", "delay chain, minimum"),
    ("MSN2", "nfet_01v8",     0.42, 0.80, 1, "sae_2",  "sae_1",   "vss",    "vss",  "long L adds delay"),
    ("MSP2", "pfet_01v8",     0.84, 0.80, 1, "sae_2",  "sae_1",   "vddp",   "vddp", "long L adds delay"),
    ("MSN3", "nfet_01v8",     0.42, 0.80, 1, "sae_3",  "sae_2",   "vss",    "vss",  "long L adds delay"),
    ("MSP3", "pfet_01v8",     0.84, 0.80, 1, "sae_3",  "sae_2",   "vddp",   "vddp", "long L adds delay"),
    ("MSN4", "nfet_01v8",     0.42, 0.15, 1, "sae_4",  "sae_3",   "vss",    "vss",  "restore timing tap"),
    ("MSP4", "pfet_01v8",     0.84, 0.15, 1, "sae_4",  "sae_3",   "vddp",   "vddp", "restore timing tap"),

    # read switches, open only in writes
    # Full-rail write swings stay off the sense nodes. In reads the switches
    # stay on, and the read restore drives both sides back to full rail.
    ("MRN1", "nfet_01v8_lvt", 16.0, 0.15, 4, "bl",     "we_en_b", "sa_bl",  "vss",  "near threshold at ss_cold, wide"),
    ("MRP1", "pfet_01v8",     2.00, 0.15, 1, "sa_bl",  "we_en",   "bl",     "vddp", "adds conductance at tt and ff"),
    ("MRN2", "nfet_01v8_lvt", 16.0, 0.15, 4, "blb",    "we_en_b", "sa_blb", "vss",  "near threshold at ss_cold, wide"),
    ("MRP2", "pfet_01v8",     2.00, 0.15, 1, "sa_blb", "we_en",   "blb",    "vddp", "adds conductance at tt and ff"),

    # read restore timing, well after the sense amplifier has decided
    # The pair and the sense nodes are driven to full rail from q before the
    # restore phase, so that equalization returns exactly VDD/2 and the VBL
    # rail supplies no read residue. Every stage of the delay takes sae or
    # sae_n on a short device, so the enable clears as soon as sae falls and
    # cannot glitch when the next read starts.
    ("MTI1", "nfet_01v8",     0.42, 0.15, 1, "sae_n",  "sae",     "vss",    "vss",  "unit inverter"),
    ("MTI2", "pfet_01v8",     0.84, 0.15, 1, "sae_n",  "sae",     "vddp",   "vddp", "unit inverter"),
    ("MTN1", "nfet_01v8",     0.42, 0.70, 1, "rt_1",   "sae_4",   "rt_1n",  "vss",  "long L, 3.7 ns after sae at ss_cold"),
    ("MTN2", "nfet_01v8",     0.84, 0.15, 1, "rt_1n",  "sae",     "vss",    "vss",  "stack"),
    ("MTP1", "pfet_01v8",     0.84, 0.70, 1, "rt_1",   "sae_4",   "vddp",   "vddp", "long L adds delay"),
    ("MTP2", "pfet_01v8",     0.84, 0.15, 1, "rt_1",   "sae",     "vddp",   "vddp", "fast clear"),
    ("MTN3", "nfet_01v8",     0.42, 0.70, 1, "rt_2",   "rt_1",    "vss",    "vss",  "long L adds delay"),
    ("MTN4", "nfet_01v8",     0.42, 0.15, 1, "rt_2",   "sae_n",   "vss",    "vss",  "fast clear"),
    ("MTP3", "pfet_01v8",     1.68, 0.70, 1, "rt_2p",  "rt_1",    "vddp",   "vddp", "long L adds delay"),
    ("MTP4", "pfet_01v8",     1.68, 0.15, 1, "rt_2",   "sae_n",   "rt_2p",  "vddp", "stack"),
    ("MTN5", "nfet_01v8",     0.42, 0.70, 1, "rt_3",   "rt_2",    "rt_3n",  "vss",  "long L adds delay"),
    ("MTN6", "nfet_01v8",     0.84, 0.15, 1, "rt_3n",  "sae",     "vss",    "vss",  "stack"),
    ("MTP5", "pfet_01v8",     0.84, 0.70, 1, "rt_3",   "rt_2",    "vddp",   "vddp", "long L adds delay"),
    ("MTP6", "pfet_01v8",     0.84, 0.15, 1, "rt_3",   "sae",     "vddp",   "vddp", "fast clear"),
    ("MTN7", "nfet_01v8",     0.42, 0.70, 1, "rt_4",   "rt_3",    "vss",    "vss",  "long L adds delay"),
    ("MTN8", "nfet_01v8",     0.42, 0.15, 1, "rt_4",   "sae_n",   "vss",    "vss",  "fast clear"),
    ("MTP7", "pfet_01v8",     1.68, 0.70, 1, "rt_4p",  "rt_3",    "vddp",   "vddp", "long L adds delay"),
    ("MTP8", "pfet_01v8",     1.68, 0.15, 1, "rt_4",   "sae_n",   "rt_4p",  "vddp", "stack"),

    # restore enable buffer
    ("MEN1", "nfet_01v8",     0.42, 0.15, 1, "rs_b",   "rt_4",    "vss",    "vss",  "unit inverter"),
    ("MEP1", "pfet_01v8",     0.84, 0.15, 1, "rs_b",   "rt_4",    "vddp",   "vddp", "unit inverter"),
    ("MEN3", "nfet_01v8",     0.84, 0.15, 1, "rs",     "rs_b",    "vss",    "vss",  "drives two switch gates"),
    ("MEP3", "pfet_01v8",     1.68, 0.15, 1, "rs",     "rs_b",    "vddp",   "vddp", "drives two switch gates"),

    # restore drivers from q
    ("MQN1", "nfet_01v8",     1.00, 0.15, 1, "rq_b",   "q",       "vss",    "vss",  "drives blb side"),
    ("MQP1", "pfet_01v8",     2.00, 0.15, 1, "rq_b",   "q",       "vddp",   "vddp", "2x for pfet mobility"),
    ("MQN2", "nfet_01v8",     1.00, 0.15, 1, "rq_t",   "rq_b",    "vss",    "vss",  "drives bl side"),
    ("MQP2", "pfet_01v8",     2.00, 0.15, 1, "rq_t",   "rq_b",    "vddp",   "vddp", "2x for pfet mobility"),

    # restore switches, the sense nodes follow through the read switches
    ("MBN1", "nfet_01v8",     1.00, 0.15, 1, "bl",     "rs",      "rq_t",   "vss",  "as the write switch"),
    ("MBP1", "pfet_01v8",     2.00, 0.15, 1, "bl",     "rs_b",    "rq_t",   "vddp", "as the write switch"),
    ("MBN2", "nfet_01v8",     1.00, 0.15, 1, "blb",    "rs",      "rq_b",   "vss",  "as the write switch"),
    ("MBP2", "pfet_01v8",     2.00, 0.15, 1, "blb",    "rs_b",    "rq_b",   "vddp", "as the write switch"),
]


