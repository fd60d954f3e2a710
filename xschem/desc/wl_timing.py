# ==============================================================================
# wl_timing.py  replica delay, sense chain and wordline cut device table
# ==============================================================================

TITLE = "wl_timing  predecoder replica, sae chain, wordline cut, restore pulse"

PORTS = [("wl_en", "in"), ("rd_en", "in"), ("wle", "out"), ("sae", "out"), ("rs", "out"), ("rs_b", "out"),
         ("vddp", "inout"), ("vss", "inout")]

N, P, L = 0.42, 0.84, 0.15
LD = 0.25
LR = 0.35

DEVICES = [
    # replica of the address inverter and its two NOR loads
    ("M1", "nfet_01v8", N, L, 1, "r1", "wl_en", "vss", "vss", "as the address inverter"),
    ("M2", "pfet_01v8", P, L, 1, "r1", "wl_en", "vddp", "vddp", "as the address inverter"),
    ("M3", "nfet_01v8", 0.84, L, 1, "vss", "r1", "vss", "vss", "second NOR input load"),
    ("M4", "pfet_01v8", 1.68, L, 1, "vddp", "r1", "vddp", "vddp", "second NOR input load"),

    # replica NOR2, pull-up stack of two like the predecoder
    ("M5", "pfet_01v8", 1.68, L, 1, "r2_s", "vss", "vddp", "vddp", "held on, stack as in the predecoder"),
    ("M6", "pfet_01v8", 1.68, L, 1, "r2", "r1", "r2_s", "vddp", "as the predecoder pull-up"),
    ("M7", "nfet_01v8", 0.84, L, 1, "r2", "r1", "vss", "vss", "as the predecoder pull-down"),
    ("M8", "nfet_01v8", 0.84, L, 1, "r2", "vss", "vss", "vss", "held off, junction as in the predecoder"),

    # predecoded line load, four NAND3 inputs and the row wire
    ("M9", "nfet_01v8", 8.0, L, 2, "vss", "r2", "vss", "vss", "four NAND3 gates and 8 fF of wire"),
    ("M10", "pfet_01v8", 3.36, L, 1, "vddp", "r2", "vddp", "vddp", "four NAND3 pull-up gates"),

    # address lag margin, two stages
    ("M11", "nfet_01v8", N, LD, 1, "g1", "r2", "vss", "vss", "longer channel, address lag margin"),
    ("M12", "pfet_01v8", P, LD, 1, "g1", "r2", "vddp", "vddp", "longer channel, address lag margin"),
    ("M13", "nfet_01v8", N, L, 1, "rep", "g1", "vss", "vss", "unit inverter"),
    ("M14", "pfet_01v8", P, L, 1, "rep", "g1", "vddp", "vddp", "unit inverter"),

    # replica row, NAND3 and wordline inverter into a dummy wordline
    ("M15", "nfet_01v8", 1.26, L, 1, "rsel_b", "rep", "rn1", "vss", "as the row NAND3"),
    ("M16", "nfet_01v8", 1.26, L, 1, "rn1", "vddp", "rn2", "vss", "held on, stack as in the row"),
    ("M17", "nfet_01v8", 1.26, L, 1, "rn2", "vddp", "vss", "vss", "held on, stack as in the row"),
    ("M18", "pfet_01v8", 2.52, L, 1, "rsel_b", "rep", "vddp", "vddp", "as three row pull-ups"),
    ("M19", "pfet_01v8", 3.0, L, 2, "rwl", "rsel_b", "vddp", "vddp", "as the wordline inverter"),
    ("M20", "nfet_01v8", 1.2, L, 1, "rwl", "rsel_b", "vss", "vss", "as the wordline inverter"),
    ("M21", "nfet_01v8", 16.0, 0.4, 4, "vss", "rwl", "vss", "vss", "32 access gates"),
    ("M22", "nfet_01v8", 8.0, L, 2, "vss", "rwl", "vss", "vss", "13 fF of wordline wire"),

    # bitline signal time, two stages after the replica wordline
    ("M23", "nfet_01v8", N, L, 1, "c1", "rwl", "vss", "vss", "unit inverter"),
    ("M24", "pfet_01v8", P, L, 1, "c1", "rwl", "vddp", "vddp", "unit inverter"),
    ("M25", "nfet_01v8", N, L, 1, "c6", "c1", "vss", "vss", "unit inverter"),
    ("M26", "pfet_01v8", P, L, 1, "c6", "c1", "vddp", "vddp", "unit inverter"),

    # read gate, sae_b = NAND(c6, rd_en)
    ("M27", "nfet_01v8", 0.84, L, 1, "sae_b", "c6", "sg", "vss", "2x for the stack"),
    ("M28", "nfet_01v8", 0.84, L, 1, "sg", "rd_en", "vss", "vss", "2x for the stack"),
    ("M29", "pfet_01v8", P, L, 1, "sae_b", "c6", "vddp", "vddp", "unit pull-up"),
    ("M30", "pfet_01v8", P, L, 1, "sae_b", "rd_en", "vddp", "vddp", "unit pull-up"),

    # sae buffer, 16 sense amplifiers and read switches
    ("M31", "nfet_01v8", 0.84, L, 1, "sae_i", "sae_b", "vss", "vss", "taper 1"),
    ("M32", "pfet_01v8", 1.68, L, 1, "sae_i", "sae_b", "vddp", "vddp", "taper 1"),
    ("M33", "nfet_01v8", 2.5, L, 1, "sae_1", "sae_i", "vss", "vss", "taper 2"),
    ("M34", "pfet_01v8", 5.0, L, 2, "sae_1", "sae_i", "vddp", "vddp", "taper 2"),
    ("M35", "nfet_01v8", 8.0, L, 4, "sae", "sae_1", "vss", "vss", "16 sense amplifiers, 0.12 ns edge at ss_cold"),
    ("M36", "pfet_01v8", 16.0, L, 8, "sae", "sae_1", "vddp", "vddp", "16 sense amplifiers, 0.12 ns edge at ss_cold"),

    # wordline cut in reads, wle = rep and not sae and not cut
    ("M37", "nfet_01v8", 2.52, L, 1, "wle_b", "rep", "wg", "vss", "6x for the stack of three"),
    ("M38", "nfet_01v8", 2.52, L, 1, "wg", "sae_b", "wg2", "vss", "6x for the stack of three"),
    ("M77", "nfet_01v8", 2.52, L, 1, "wg2", "cut_b", "vss", "vss", "6x for the stack of three"),
    ("M39", "pfet_01v8", 1.68, L, 1, "wle_b", "rep", "vddp", "vddp", "2x pull-up"),
    ("M40", "pfet_01v8", 1.68, L, 1, "wle_b", "sae_b", "vddp", "vddp", "2x pull-up"),
    ("M78", "pfet_01v8", 1.68, L, 1, "wle_b", "cut_b", "vddp", "vddp", "2x pull-up"),

    # cut held until rep falls
    # rd_en can fall before rep at the end of a read, and sae_b alone would
    # then reopen the row for a few hundred ps. cut = sae or (cut and rep).
    ("M79", "nfet_01v8", N, L, 1, "cut_b", "sae_i", "vss", "vss", "unit, sets the cut"),
    ("M80", "nfet_01v8", 0.84, L, 1, "cut_b", "cut", "hn", "vss", "2x for the stack"),
    ("M81", "nfet_01v8", 0.84, L, 1, "hn", "rep", "vss", "vss", "2x for the stack"),
    ("M82", "pfet_01v8", 1.68, L, 1, "hp", "cut", "vddp", "vddp", "2x for the stack"),
    ("M83", "pfet_01v8", 1.68, L, 1, "hp", "rep", "vddp", "vddp", "2x for the stack"),
    ("M84", "pfet_01v8", 1.68, L, 1, "cut_b", "sae_i", "hp", "vddp", "2x for the stack"),
    ("M85", "nfet_01v8", N, L, 1, "cut", "cut_b", "vss", "vss", "unit inverter"),
    ("M86", "pfet_01v8", P, L, 1, "cut", "cut_b", "vddp", "vddp", "unit inverter"),

    # wle driver, 16 NAND3 inputs
    ("M41", "nfet_01v8", 4.0, L, 2, "wle", "wle_b", "vss", "vss", "about 50 fF of wle line, fast edge"),
    ("M42", "pfet_01v8", 8.0, L, 4, "wle", "wle_b", "vddp", "vddp", "about 50 fF of wle line, fast edge"),

    # restore delay after sae, every stage cleared by sae or sae_n
    ("M43", "nfet_01v8", N, L, 1, "sd_1", "sae", "vss", "vss", "unit inverter"),
    ("M44", "pfet_01v8", P, L, 1, "sd_1", "sae", "vddp", "vddp", "unit inverter"),
    ("M45", "nfet_01v8", N, L, 1, "sd_2", "sd_1", "vss", "vss", "unit inverter"),
    ("M46", "pfet_01v8", P, L, 1, "sd_2", "sd_1", "vddp", "vddp", "unit inverter"),
    ("M47", "nfet_01v8", N, L, 1, "sd_3", "sd_2", "vss", "vss", "unit inverter"),
    ("M48", "pfet_01v8", P, L, 1, "sd_3", "sd_2", "vddp", "vddp", "unit inverter"),
    ("M49", "nfet_01v8", N, L, 1, "sd_4", "sd_3", "vss", "vss", "unit inverter"),
    ("M50", "pfet_01v8", P, L, 1, "sd_4", "sd_3", "vddp", "vddp", "unit inverter"),
    ("M51", "nfet_01v8", N, L, 1, "sae_n", "sae", "vss", "vss", "unit inverter"),
    ("M52", "pfet_01v8", P, L, 1, "sae_n", "sae", "vddp", "vddp", "unit inverter"),
    ("M53", "nfet_01v8", N, LR, 1, "rt_1", "sd_4", "rt_1n", "vss", "long L, rs 1.4 ns after sae at ss_cold"),
    ("M54", "nfet_01v8", 0.84, L, 1, "rt_1n", "sae", "vss", "vss", "stack"),
    ("M55", "pfet_01v8", P, LR, 1, "rt_1", "sd_4", "vddp", "vddp", "long L adds delay"),
    ("M56", "pfet_01v8", P, L, 1, "rt_1", "sae", "vddp", "vddp", "fast clear"),
    ("M57", "nfet_01v8", N, LR, 1, "rt_2", "rt_1", "vss", "vss", "long L adds delay"),
    ("M58", "nfet_01v8", N, L, 1, "rt_2", "sae_n", "vss", "vss", "fast clear"),
    ("M59", "pfet_01v8", 1.68, LR, 1, "rt_2p", "rt_1", "vddp", "vddp", "long L adds delay"),
    ("M60", "pfet_01v8", 1.68, L, 1, "rt_2", "sae_n", "rt_2p", "vddp", "stack"),
    ("M61", "nfet_01v8", N, LR, 1, "rt_3", "rt_2", "rt_3n", "vss", "long L adds delay"),
    ("M62", "nfet_01v8", 0.84, L, 1, "rt_3n", "sae", "vss", "vss", "stack"),
    ("M63", "pfet_01v8", P, LR, 1, "rt_3", "rt_2", "vddp", "vddp", "long L adds delay"),
    ("M64", "pfet_01v8", P, L, 1, "rt_3", "sae", "vddp", "vddp", "fast clear"),
    ("M65", "nfet_01v8", N, LR, 1, "rt_4", "rt_3", "vss", "vss", "long L adds delay"),
    ("M66", "nfet_01v8", N, L, 1, "rt_4", "sae_n", "vss", "vss", "fast clear"),
    ("M67", "pfet_01v8", 1.68, LR, 1, "rt_4p", "rt_3", "vddp", "vddp", "long L adds delay"),
    ("M68", "pfet_01v8", 1.68, L, 1, "rt_4", "sae_n", "rt_4p", "vddp", "stack"),

    # restore line drivers, 16 columns
    ("M69", "nfet_01v8", 0.84, L, 1, "rsi_b", "rt_4", "vss", "vss", "taper 1"),
    ("M70", "pfet_01v8", 1.68, L, 1, "rsi_b", "rt_4", "vddp", "vddp", "taper 1"),
    ("M71", "nfet_01v8", 4.0, L, 2, "rs", "rsi_b", "vss", "vss", "about 100 fF of rs line"),
    ("M72", "pfet_01v8", 8.0, L, 4, "rs", "rsi_b", "vddp", "vddp", "about 100 fF of rs line"),
    ("M73", "nfet_01v8", 0.84, L, 1, "rsi", "rsi_b", "vss", "vss", "taper 1"),
    ("M74", "pfet_01v8", 1.68, L, 1, "rsi", "rsi_b", "vddp", "vddp", "taper 1"),
    ("M75", "nfet_01v8", 4.0, L, 2, "rs_b", "rsi", "vss", "vss", "about 100 fF of rs_b line"),
    ("M76", "pfet_01v8", 8.0, L, 4, "rs_b", "rsi", "vddp", "vddp", "about 100 fF of rs_b line"),
]
