* snm  read SNM and write trip of sram_cell, half-VDD and full-rail bitlines
* ==============================================================================
* snm.sp  cell margin bench, butterfly and write sweeps
* ==============================================================================

* ------------------------------------------------------------------------------
* Analysis settings
* ------------------------------------------------------------------------------

* bitline_level is a fraction of vdd. The loop is broken by forcing q or qb
* through a resistor that is switched between 1 ohm and 1 Tohm, so that both
* halves of the butterfly come from the same instance and mismatch draw.
.param bitline_level = 0.5
.param force_q       = 1
.param force_qb      = 1e12
.param start_q       = 1
.param start_qb      = 0

* ------------------------------------------------------------------------------
* Cell
* ------------------------------------------------------------------------------

.include ../build/plain/sram_cell.spice
xcell     wl bl blb vdda 0 sram_cell

* ------------------------------------------------------------------------------
* Supply, wordline and bitlines
* ------------------------------------------------------------------------------

vdda      vdda   0 {vdd}
vwl       wl_in  0 {vdd}
rwl       wl_in  wl      1k
vbl       bl_in  0 {vdd*bitline_level}
rbl       bl_in  bl      200
vblb      blb_in 0 {vdd*bitline_level}
rblb      blb_in blb     200

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------

vq        q_in   0 0
rq        q_in   xcell.q  {force_q}
vqb       qb_in  0 0
rqb       qb_in  xcell.qb {force_qb}

* Starting state of the write sweeps
.nodeset v(xcell.q)={vdd*start_q} v(xcell.qb)={vdd*start_qb}

* Every alterparam is followed by reset, which keeps the sample's mismatch draw.
.control
set wr_singlescale
set wr_vecnames
save v(xcell.q) v(xcell.qb) v(bl) v(blb)
let supply = @vdda[dc]
let step = supply/300

* Butterfly, bitlines at VDD/2
dc vq 0 $&supply $&step
wrdata half_q.dat v(xcell.q) v(xcell.qb)
alterparam force_q = 1e12
alterparam force_qb = 1
reset
dc vqb 0 $&supply $&step
wrdata half_qb.dat v(xcell.qb) v(xcell.q)

* Butterfly, bitlines at VDD
alterparam bitline_level = 1
alterparam force_q = 1
alterparam force_qb = 1e12
reset
dc vq 0 $&supply $&step
wrdata full_q.dat v(xcell.q) v(xcell.qb)
alterparam force_q = 1e12
alterparam force_qb = 1
reset
dc vqb 0 $&supply $&step
wrdata full_qb.dat v(xcell.qb) v(xcell.q)

* Write 0 into q through bl, then into qb through blb
alterparam force_qb = 1e12
reset
dc vbl $&supply 0 -$&step
wrdata write_q.dat v(bl) v(xcell.q) v(xcell.qb)
alterparam start_q = 0
alterparam start_qb = 1
reset
dc vblb $&supply 0 -$&step
wrdata write_qb.dat v(blb) v(xcell.q) v(xcell.qb)
rusage all
.endc

.end
