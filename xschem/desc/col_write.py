# ==============================================================================
# col_write.py  write driver, read switches and read restore
# ==============================================================================

TITLE = "col_write  full-rail write driver, read switches, restore, sense-node equalizer"

PORTS = [("d", "in"), ("we_en", "in"), ("we_en_b", "in"), ("pre", "in"), ("pre_b", "in"),
         ("rs", "in"), ("rs_b", "in"), ("s", "in"), ("r", "in"),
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

    # read switch enable, rd_on = not (we_en or rs)
    # The read switches stay closed while the StrongARM integrates, so that the
    # bitlines hold its inputs, and open as rs rises, so that the restore
    # leaves the sense nodes at their own level.
    ("MGP1", "pfet_01v8",     1.68, 0.15, 1, "rd_p",   "we_en",   "vddp",   "vddp", "NOR2 stack, 2x"),
    ("MGP2", "pfet_01v8",     1.68, 0.15, 1, "rd_on",  "rs",      "rd_p",   "vddp", "NOR2 stack, 2x"),
    ("MGN1", "nfet_01v8",     0.84, 0.15, 1, "rd_on",  "we_en",   "vss",    "vss",  "drives two switch gates"),
    ("MGN2", "nfet_01v8",     0.84, 0.15, 1, "rd_on",  "rs",      "vss",    "vss",  "drives two switch gates"),
    ("MGN3", "nfet_01v8",     0.84, 0.15, 1, "rd_off", "rd_on",   "vss",    "vss",  "drives two switch gates"),
    ("MGP3", "pfet_01v8",     1.68, 0.15, 1, "rd_off", "rd_on",   "vddp",   "vddp", "2x for pfet mobility"),

    # read switches, equal n and p widths so that an edge leaves no net charge
    # At ss_cold the lvt nfet is near threshold at half supply, and the
    # mismatch of its resistance turns the StrongARM's input charge into
    # offset. Their gates switch twice in every read, so they are no wider
    # than the offset needs.
    ("MRN1", "nfet_01v8_lvt", 6.00, 0.15, 1, "bl",     "rd_on",   "sa_bl",  "vss",  "6 um for offset at ss_cold"),
    ("MRP1", "pfet_01v8",     6.00, 0.15, 1, "sa_bl",  "rd_off",  "bl",     "vddp", "matches MRN1 charge, helps at tt and ff"),
    ("MRN2", "nfet_01v8_lvt", 6.00, 0.15, 1, "blb",    "rd_on",   "sa_blb", "vss",  "6 um for offset at ss_cold"),
    ("MRP2", "pfet_01v8",     6.00, 0.15, 1, "sa_blb", "rd_off",  "blb",    "vddp", "matches MRN2 charge, helps at tt and ff"),

    # decision inverters on s and r from sense_amp
    ("MIN3", "nfet_01v8",     0.42, 0.15, 1, "s_b",    "s",       "vss",    "vss",  "keeps the restore pfet off until a decision"),
    ("MIP3", "pfet_01v8",     0.84, 0.15, 1, "s_b",    "s",       "vddp",   "vddp", "2x for pfet mobility"),
    ("MIN4", "nfet_01v8",     0.42, 0.15, 1, "r_b",    "r",       "vss",    "vss",  "matches MIN3"),
    ("MIP4", "pfet_01v8",     0.84, 0.15, 1, "r_b",    "r",       "vddp",   "vddp", "matches MIP3"),

    # restore drivers, idle until the StrongARM decides
    # Both StrongARM outputs stay high until it decides, so s and r stay low
    # and an unresolved column drives neither bitline. The rs devices sit at the rails and the
    # decision devices on the pair. The other order left the inner nodes at
    # the previous read's levels, and rs shared them onto the pair before the
    # decision (85 mV toward the old data at ss_cold).
    ("MBP2", "pfet_01v8",     2.00, 0.15, 1, "bl_u",   "rs_b",    "vddp",   "vddp", "restore enable"),
    ("MBP1", "pfet_01v8",     1.50, 0.15, 1, "bl",     "s_b",     "bl_u",   "vddp", "bl high after a one, matches MBN2"),
    ("MBN2", "nfet_01v8",     1.50, 0.15, 1, "bl",     "r",       "bl_d",   "vss",  "bl low after a zero, matches MBP1"),
    ("MBN1", "nfet_01v8",     1.00, 0.15, 1, "bl_d",   "rs",      "vss",    "vss",  "restore enable"),
    ("MBP4", "pfet_01v8",     2.00, 0.15, 1, "blb_u",  "rs_b",    "vddp",   "vddp", "restore enable"),
    ("MBP3", "pfet_01v8",     1.50, 0.15, 1, "blb",    "r_b",     "blb_u",  "vddp", "blb high after a zero, matches MBN4"),
    ("MBN4", "nfet_01v8",     1.50, 0.15, 1, "blb",    "s",       "blb_d",  "vss",  "blb low after a one, matches MBP3"),
    ("MBN3", "nfet_01v8",     1.00, 0.15, 1, "blb_d",  "rs",      "vss",    "vss",  "restore enable"),

    # write charge buckets
    # A write leaves more charge on the pair than a read, so the bitline
    # buckets in bl_precharge take the read share and these the rest. Each is
    # emptied while we_en is high and shared with its bitline once pre rises.
    ("MWC1", "nfet_01v8_lvt", 0.84, 0.50, 1, "bl",     "pre",     "bl_wb",  "vss",  "connect in the restore phase"),
    ("MWR1", "nfet_01v8",     0.42, 0.15, 1, "bl_wb",  "we_en",   "vss",    "vss",  "empties the bucket in writes"),
    ("MWK1", "nfet_01v8_lvt", 1.28, 0.80, 1, "bl_wb",  "vddp",    "bl_wb",  "vss",  "about 9 fF of gate"),
    ("MWC2", "nfet_01v8_lvt", 0.84, 0.50, 1, "blb",    "pre",     "blb_wb", "vss",  "matches MWC1"),
    ("MWR2", "nfet_01v8",     0.42, 0.15, 1, "blb_wb", "we_en",   "vss",    "vss",  "matches MWR1"),
    ("MWK2", "nfet_01v8_lvt", 1.28, 0.80, 1, "blb_wb", "vddp",    "blb_wb", "vss",  "matches MWK1"),

    # sense-node equalizer and precharge to VBL
    # The sense nodes end a read only the bitline signal apart, and the read
    # switches join them to the bitlines again when rs falls, so these are
    # narrow: they load pre, which switches in every read.
    ("MEN1", "nfet_01v8_lvt", 0.84, 0.50, 1, "sa_bl",  "pre",     "sa_blb", "vss",  "L = 0.5 conducts best at VDD/2"),
    ("MEN2", "nfet_01v8_lvt", 0.84, 0.50, 1, "sa_bl",  "pre",     "vbl",    "vss",  "pulls sa_bl to VBL"),
    ("MEN3", "nfet_01v8_lvt", 0.84, 0.50, 1, "sa_blb", "pre",     "vbl",    "vss",  "matches MEN2"),
]
