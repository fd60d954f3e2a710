# ==============================================================================
# bl_precharge.py  bitline equalizer, half-VDD precharge and charge buckets
# ==============================================================================

TITLE = "bl_precharge  equalizer, precharge to VBL, read charge buckets"

PORTS = [("pre", "in"), ("pre_b", "in"), ("bl", "inout"), ("blb", "inout"),
         ("vbl", "inout"), ("vdda", "inout"), ("vss", "inout")]

DEVICES = [
    # name     model            w     l     nf  d              g        s              b       reason
    # equalizer
    # At ss_cold an lvt nfet with 0.75 V of gate drive carries about four times
    # the current at L = 0.5 that it carries at L = 0.15, so the switches that
    # pass VDD/2 are long. pre and pd switch in every read, so the switches are
    # no wider than the pair residue at ss_cold needs: at twice these widths,
    # with col_write's sense-node equalizer at 2/0.5, it was under 2 mV
    # against 10 mV, for about 20 uA more read current.
    ("MEQN",  "nfet_01v8_lvt", 2.00, 0.50, 1, "bl",          "pre",   "blb",         "vss",  "L = 0.5 conducts best at VDD/2"),
    ("MEQP",  "pfet_01v8",     2.00, 0.15, 1, "bl",          "pd_b",  "blb",         "vdda", "helps near a full rail"),

    # precharge delay
    # Only the turn-on is delayed. A precharge switch still on when the write
    # drivers or the row start pulled VBL down by 120 mV at sf_hot, so pd_b
    # rises through a strong pfet.
    ("MDN1",  "nfet_01v8",     0.42, 0.50, 1, "pd_b",        "pre",   "vss",         "vss",  "long L, precharge follows the equalizer"),
    ("MDP1",  "pfet_01v8",     1.68, 0.15, 1, "pd_b",        "pre",   "vdda",        "vdda", "fast, precharge off at once"),
    ("MDN2",  "nfet_01v8",     0.84, 0.15, 1, "pd",          "pd_b",  "vss",         "vss",  "drives the precharge gates"),
    ("MDP2",  "pfet_01v8",     1.68, 0.15, 1, "pd",          "pd_b",  "vdda",        "vdda", "drives the precharge gates"),

    # precharge to VBL
    ("MPN1",  "nfet_01v8_lvt", 1.00, 0.50, 1, "bl",          "pd",    "vbl",         "vss",  "half of MEQN, trims the equalized pair to VBL"),
    ("MPP1",  "pfet_01v8",     0.50, 0.15, 1, "bl",          "pd_b",  "vbl",         "vdda", "helps at 1.95 V"),
    ("MPN2",  "nfet_01v8_lvt", 1.00, 0.50, 1, "blb",         "pd",    "vbl",         "vss",  "matches MPN1"),
    ("MPP2",  "pfet_01v8",     0.50, 0.15, 1, "blb",         "pd_b",  "vbl",         "vdda", "matches MPP1"),

    # charge buckets
    # Every access leaves charge on the pair once it is released (the
    # StrongARM reset in reads, the write and read switches in writes), and
    # the reference sinks little of it at 1.5 V. Each bucket is emptied to
    # ground in the access phase and shares charge with its bitline in the
    # restore phase. The series pairs keep connect and reset from overlapping.
    # At 0.60 um the buckets left VBL 34.7 mV high after reads at ff_hot on
    # the extracted column, whose bitlines carry more wire than the estimate.
    # The narrower equalizer and precharge switches return less channel charge
    # to the pair when they turn on, so the buckets shrank with them: at 0.90
    # um VBL ended 31 mV low at ss_cold, and at 0.60 um 24 mV low at ss_cold
    # and 15 mV high at ff_hot.
    ("MCA1",  "nfet_01v8_lvt", 0.84, 0.50, 1, "bl",          "pre",   "bl_link",     "vss",  "connect, off first at the access"),
    ("MCB1",  "nfet_01v8_lvt", 0.84, 0.50, 1, "bl_link",     "pd",    "bl_bucket",   "vss",  "connect, on last at the restore"),
    ("MRA1",  "nfet_01v8",     0.42, 0.15, 1, "bl_bucket",   "pre_b", "bl_reset",    "vss",  "reset, off first at the restore"),
    ("MRB1",  "nfet_01v8",     0.42, 0.15, 1, "bl_reset",    "pd_b",  "vss",         "vss",  "reset, waits for the connect"),
    ("MCAP1", "nfet_01v8_lvt", 0.50, 0.80, 1, "bl_bucket",   "vdda",  "bl_bucket",   "vss",  "about 3 fF of gate, read share on the drawn column"),
    ("MCA2",  "nfet_01v8_lvt", 0.84, 0.50, 1, "blb",         "pre",   "blb_link",    "vss",  "matches MCA1"),
    ("MCB2",  "nfet_01v8_lvt", 0.84, 0.50, 1, "blb_link",    "pd",    "blb_bucket",  "vss",  "matches MCB1"),
    ("MRA2",  "nfet_01v8",     0.42, 0.15, 1, "blb_bucket",  "pre_b", "blb_reset",   "vss",  "matches MRA1"),
    ("MRB2",  "nfet_01v8",     0.42, 0.15, 1, "blb_reset",   "pd_b",  "vss",         "vss",  "matches MRB1"),
    ("MCAP2", "nfet_01v8_lvt", 0.50, 0.80, 1, "blb_bucket",  "vdda",  "blb_bucket",  "vss",  "matches MCAP1"),
]
