* ==============================================================================
* column.sp  one bit column, 16 cells with periphery
* ==============================================================================
* Typed out by spice/gen_netlists.py; edit the generator, not this file.

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre pre_b d we_en we_en_b sae q vbl vdda vddp vss

* precharge and equalizer
xpre pre pre_b bl blb vbl vdda vss bl_precharge

* array
xcell0 wl0 bl blb vdda vss sram_cell
xcell1 wl1 bl blb vdda vss sram_cell
xcell2 wl2 bl blb vdda vss sram_cell
xcell3 wl3 bl blb vdda vss sram_cell
xcell4 wl4 bl blb vdda vss sram_cell
xcell5 wl5 bl blb vdda vss sram_cell
xcell6 wl6 bl blb vdda vss sram_cell
xcell7 wl7 bl blb vdda vss sram_cell
xcell8 wl8 bl blb vdda vss sram_cell
xcell9 wl9 bl blb vdda vss sram_cell
xcell10 wl10 bl blb vdda vss sram_cell
xcell11 wl11 bl blb vdda vss sram_cell
xcell12 wl12 bl blb vdda vss sram_cell
xcell13 wl13 bl blb vdda vss sram_cell
xcell14 wl14 bl blb vdda vss sram_cell
xcell15 wl15 bl blb vdda vss sram_cell

* write driver and restore
xwrite d we_en we_en_b s r bl blb vddp vss col_write

* sense amplifier, its input pair on the bitlines
xsense bl blb sae q s r set_b rst_b vddp vss sense_amp

.ends column
