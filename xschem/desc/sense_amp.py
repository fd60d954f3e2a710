# ==============================================================================
# sense_amp.py  StrongARM sense amplifier with output latch
# ==============================================================================

TITLE = "sense_amp  StrongARM latch, matched inverters, kept output"

PORTS = [("sa_bl", "in"), ("sa_blb", "in"), ("sae", "in"), ("q", "out"),
         ("s", "out"), ("r", "out"), ("set_b", "out"), ("rst_b", "out"),
         ("vddp", "inout"), ("vss", "inout")]

# set_b and rst_b are ports only so that benches can probe them. They stay
# inside the block and drive equal inverters and equal pfet drivers only. The restore drivers in col_write take s and r from the
# inverters, because 10 to 11 fF of column wire on set_b and rst_b slowed the
# decision and raised the offset sigma at fs_cold (14.5 mV against 11.9 mV
# with that wire taken out of the extracted netlist). A NAND SR
# latch on these nodes loaded them by the state of its own stacks, which gave
# the amplifier a 7 mV hysteresis toward the previous read. The kept output
# pair q and qx holds the result while sae is low.
#
# xp and xn have no reset devices. They precharge through the latch nfets to
# a threshold below vddp, so the input pair need not pull them down from the
# rail before the latch turns on. Both are discharged in every decision, so
# the next reset starts them from the same level.
#
# MC1 and MC2 are gate capacitors from sae onto the inputs. As the tail turns
# on, the input channels take their charge from the sense nodes and pull them
# down by 80 to 100 mV at ss_cold, where the lvt pair is near threshold. The
# sae edge puts part of that charge back on both inputs alike, which took the
# resolution of a 60 mV input at 0.7 V from 0.44 to 0.31 ns at ss_cold. Less
# of that charge then flows through the read switches, whose mismatch would
# turn it into offset.
DEVICES = [
    # name    model            w     l     nf  d       g         s        b       reason
    # StrongARM
    ("MT",   "nfet_01v8",     4.00, 0.15, 2, "tail",  "sae",    "vss",   "vss",  "tail, keeps the pair's sources near ground"),
    ("M1",   "nfet_01v8_lvt", 10.0, 0.30, 2, "xp",    "sa_bl",  "tail",  "vss",  "3 um2 for offset, L 0.3 fastest of that area"),
    ("M2",   "nfet_01v8_lvt", 10.0, 0.30, 2, "xn",    "sa_blb", "tail",  "vss",  "3 um2 for offset, L 0.3 fastest of that area"),
    ("M3",   "nfet_01v8_lvt", 2.00, 0.25, 1, "set_b", "rst_b",  "xp",    "vss",  "latch, 0.5 um2, lvt turns on earlier"),
    ("M4",   "nfet_01v8_lvt", 2.00, 0.25, 1, "rst_b", "set_b",  "xn",    "vss",  "latch, 0.5 um2, lvt turns on earlier"),
    ("M5",   "pfet_01v8",     1.50, 0.34, 1, "set_b", "rst_b",  "vddp",  "vddp", "latch, 0.5 um2, narrow for less load"),
    ("M6",   "pfet_01v8",     1.50, 0.34, 1, "rst_b", "set_b",  "vddp",  "vddp", "latch, 0.5 um2, narrow for less load"),
    ("MR1",  "pfet_01v8",     0.42, 0.15, 1, "set_b", "sae",    "vddp",  "vddp", "reset, minimum to load outputs little"),
    ("MR2",  "pfet_01v8",     0.42, 0.15, 1, "rst_b", "sae",    "vddp",  "vddp", "reset, minimum to load outputs little"),

    # input charge return
    ("MC1",  "nfet_01v8_lvt", 2.00, 0.50, 1, "sa_bl", "sae",    "sa_bl", "vss",  "1 um2, returns part of the pair's channel charge"),
    ("MC2",  "nfet_01v8_lvt", 2.00, 0.50, 1, "sa_blb", "sae",   "sa_blb", "vss", "matches MC1"),

    # output inverters
    ("MSN",  "nfet_01v8",     0.42, 0.15, 1, "s",     "set_b",  "vss",   "vss",  "minimum, light load on set_b, drives s to col_write"),
    ("MSP",  "pfet_01v8",     0.84, 0.15, 1, "s",     "set_b",  "vddp",  "vddp", "2x for pfet mobility"),
    ("MRN",  "nfet_01v8",     0.42, 0.15, 1, "r",     "rst_b",  "vss",   "vss",  "matches MSN"),
    ("MRP",  "pfet_01v8",     0.84, 0.15, 1, "r",     "rst_b",  "vddp",  "vddp", "matches MSP"),

    # output drivers
    ("MQP",  "pfet_01v8",     1.50, 0.15, 1, "q",     "set_b",  "vddp",  "vddp", "one stage from set_b, 20 fF load"),
    ("MQN",  "nfet_01v8",     1.00, 0.15, 1, "q",     "r",      "vss",   "vss",  "pulls q low after rst_b falls"),
    ("MXP",  "pfet_01v8",     1.50, 0.15, 1, "qx",    "rst_b",  "vddp",  "vddp", "matches MQP on rst_b"),
    ("MXN",  "nfet_01v8",     1.00, 0.15, 1, "qx",    "s",      "vss",   "vss",  "matches MQN"),

    # keeper
    ("MKP1", "pfet_01v8",     0.42, 0.30, 1, "q",     "qx",     "vddp",  "vddp", "weak, loses to the drivers"),
    ("MKN1", "nfet_01v8",     0.42, 0.30, 1, "q",     "qx",     "vss",   "vss",  "weak, loses to the drivers"),
    ("MKP2", "pfet_01v8",     0.42, 0.30, 1, "qx",    "q",      "vddp",  "vddp", "weak, loses to the drivers"),
    ("MKN2", "nfet_01v8",     0.42, 0.30, 1, "qx",    "q",      "vss",   "vss",  "weak, loses to the drivers"),
]
