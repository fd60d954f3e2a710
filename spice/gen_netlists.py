#!/usr/bin/env python3
# ==============================================================================
# gen_netlists.py  types out the regular upper-level netlists
# ==============================================================================
"""Write spice/column.sp, spice/row_decoder.sp and spice/sram_core.sp.

    python3 spice/gen_netlists.py
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
ROWS, BITS = 16, 16
KIT = "sky130_fd_sc_hd__"

# Estimated wire loads outside the drawn column
PREDECODE_FF = 8.0       # a predecoded line along 16 rows
ROW_STUB_FF = 2.0        # driver to the first column


def banner(name, text):
    rule = "* " + "=" * 78
    return [rule, f"* {name}  {text}", rule, "* Typed out by spice/gen_netlists.py; edit the generator, not this file.", ""]


def bus(stem, count):
    return [f"{stem}{index}" for index in range(count)]


def column():
    wordlines = bus("wl", ROWS)
    lines = banner("column.sp", "one bit column, 16 cells with periphery")
    lines += [f".subckt column {' '.join(wordlines)} pre pre_b d we_en we_en_b sae q vbl vdda vddp vss", ""]
    lines += ["* precharge and equalizer", "xpre pre pre_b bl blb vbl vdda vss bl_precharge", ""]
    lines += ["* array"] + [f"xcell{row} wl{row} bl blb vdda vss sram_cell" for row in range(ROWS)] + [""]
    lines += ["* write driver and restore", "xwrite d we_en we_en_b s r bl blb vddp vss col_write", ""]
    lines += ["* sense amplifier, its input pair on the bitlines", "xsense bl blb sae q s r set_b rst_b vddp vss sense_amp"]
    return lines + ["", ".ends column"]


def row_decoder():
    address, wordlines = bus("a", 4), bus("wl", ROWS)
    lines = banner("row_decoder.sp", "two predecoders and sixteen wordline drivers")
    lines += [f".subckt row_decoder {' '.join(reversed(address))} wle {' '.join(wordlines)} vddp vss", ""]
    lines += ["* predecoders", "xpre_lo a0 a1 pa0 pa1 pa2 pa3 vddp vss predecoder", "xpre_hi a2 a3 pb0 pb1 pb2 pb3 vddp vss predecoder", ""]
    lines += ["* wordline drivers"] + [f"xrow{row} pa{row % 4} pb{row // 4} wle wl{row} vddp vss wl_driver" for row in range(ROWS)] + [""]
    lines += ["* predecoded lines along the rows"] + [f"cwire_{line} {line} vss {PREDECODE_FF}f" for line in bus("pa", 4) + bus("pb", 4)] + [""]
    lines += ["* driver to array stubs"] + [f"cwire_wl{row} wl{row} vss {ROW_STUB_FF}f" for row in range(ROWS)]
    return lines + ["", ".ends row_decoder"]


def kit(instance, cell, source, sink):
    return f"x{instance} {source} vss vss vddp vddp {sink} {KIT}{cell}"


def sram_core():
    address, data, outputs, wordlines = bus("a", 4), bus("d", BITS), bus("q", BITS), bus("wl", ROWS)
    lines = banner("sram_core.sp", "array, decoder, timing and reference of the macro")
    ports = [*reversed(address), *reversed(data), "pre_b", "wl_en", "we_en", "rd_en", *reversed(outputs), "vdda", "vddp", "vss"]
    lines += [f".subckt sram_core {' '.join(ports)}", ""]
    lines += ["* control line buffers"]
    lines += [kit(f"buf_a{bit}", "buf_2", f"a{bit}", f"ai{bit}") for bit in range(4)]
    lines += [kit(f"buf_d{bit}", "buf_2", f"d{bit}", f"di{bit}") for bit in range(BITS)]
    lines += [kit("buf_we_en", "buf_8", "we_en", "we_en_line"), kit("inv_we_en", "inv_8", "we_en", "we_en_b_line")]
    lines += ["", "* Precharge waits for the write drivers, the row and the read restore to turn", "* off, so it never fights a driven bitline or an open cell. The restore holds",
              "* the pair until the StrongARM has reset, up to 2.5 ns after sae falls at", "* ss_cold, so sae reaches the NOR through a delay cell."]
    lines += [kit("dly_sae", "dlygate4sd3_1", "sae", "sae_late")]
    lines += [f"xnor_pre pre_b we_en_line wle sae_late vss vss vddp vddp pre_n {KIT}nor4_2"]
    lines += [kit("buf_pre", "buf_8", "pre_n", "pre_line"), kit("inv_pre_b", "inv_8", "pre_n", "pre_b_line")]
    lines += [kit("buf_wl_en", "buf_2", "wl_en", "wl_en_i"), kit("buf_rd_en", "buf_2", "rd_en", "rd_en_i"), ""]
    lines += ["* timing, decoder and reference", "xtiming wl_en_i rd_en_i wle sae vddp vss wl_timing"]
    lines += [f"xrows {' '.join(f'ai{bit}' for bit in reversed(range(4)))} wle {' '.join(wordlines)} vddp vss row_decoder"]
    lines += ["xref vbl vdda vss vbl_ref", ""]
    lines += ["* columns, one per bit"]
    lines += [f"xcol{bit} {' '.join(wordlines)} pre_line pre_b_line di{bit} we_en_line we_en_b_line sae q{bit} vbl vdda vddp vss column" for bit in range(BITS)]
    return lines + ["", ".ends sram_core"]


def main():
    for name, lines in (("column", column()), ("row_decoder", row_decoder()), ("sram_core", sram_core())):
        (HERE / f"{name}.sp").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
