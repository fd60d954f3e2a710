* sense_cycle  read, restore and unresolved read on one column
* ==============================================================================
* sense_cycle.sp  sense path and read restore on one column
* ==============================================================================

.include ../spice/column.sp

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------

xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+    pre pre_b d we_en we_en_b sae rs rs_b q vbl_col vdda vddp 0 column

* supplies
vdda vdda 0 {vdd}
vddp vddp 0 {vdd}

* VBL rail with its decoupling, and a probe of the column's own charge
vvbl   vbl_src   0 {vdd/2}
rvbl   vbl       vbl_src   1k
cvbl   vbl       0         3p
vprobe vbl       vbl_col   0

* output load, the next stage and its wire
vload  vload     0         {vdd}
xload  q 0 0 vload vload qo sky130_fd_sc_hd__inv_1
cq     q         0         5f

* unused rows held low
vwl    wl_off    0         0
rwl3  wl3  wl_off 1k
rwl4  wl4  wl_off 1k
rwl5  wl5  wl_off 1k
rwl6  wl6  wl_off 1k
rwl7  wl7  wl_off 1k
rwl8  wl8  wl_off 1k
rwl9  wl9  wl_off 1k
rwl10 wl10 wl_off 1k
rwl11 wl11 wl_off 1k
rwl12 wl12 wl_off 1k
rwl13 wl13 wl_off 1k
rwl14 wl14 wl_off 1k
rwl15 wl15 wl_off 1k

* rows 0 and 2 hold 0 and row 1 holds 1
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
+   v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(q)=0 v(xcol.xsense.qx)={vdd}

* ------------------------------------------------------------------------------
* Cycles
* ------------------------------------------------------------------------------

* Seven 20 ns cycles from 5 ns: reads of rows 0, 1, 0 and 1, a read with no row
* open, a write of 1 into row 2 and its read. sae fires 0.25 ns after the row
* opens and cuts it, and rs follows sae by 1.5 ns. In the read with no row
* open, rs rises 0.3 ns ahead of sae, so that it arrives before the decision at
* every corner.
vpre pre_src 0 pwl(0n {vdd} 5.2n {vdd} 5.3n 0 16n 0 16.1n {vdd} 25.2n {vdd} 25.3n 0 36n 0 36.1n
+ {vdd} 45.2n {vdd} 45.3n 0 56n 0 56.1n {vdd} 65.2n {vdd} 65.3n 0 76n 0 76.1n {vdd} 85.2n {vdd}
+ 85.3n 0 96n 0 96.1n {vdd} 105.2n {vdd} 105.3n 0 116n 0 116.1n {vdd} 125.2n {vdd} 125.3n 0 136n 0
+ 136.1n {vdd})
rpre pre_src pre 500
vpreb pre_b_src 0 pwl(0n 0 5.2n 0 5.3n {vdd} 16n {vdd} 16.1n 0 25.2n 0 25.3n {vdd} 36n {vdd} 36.1n 0
+ 45.2n 0 45.3n {vdd} 56n {vdd} 56.1n 0 65.2n 0 65.3n {vdd} 76n {vdd} 76.1n 0 85.2n 0 85.3n {vdd}
+ 96n {vdd} 96.1n 0 105.2n 0 105.3n {vdd} 116n {vdd} 116.1n 0 125.2n 0 125.3n {vdd} 136n {vdd}
+ 136.1n 0)
rpreb pre_b_src pre_b 500
vsae sae_src 0 pwl(0n 0 6.25n 0 6.35n {vdd} 15n {vdd} 15.1n 0 26.25n 0 26.35n {vdd} 35n {vdd} 35.1n
+ 0 46.25n 0 46.35n {vdd} 55n {vdd} 55.1n 0 66.25n 0 66.35n {vdd} 75n {vdd} 75.1n 0 86.25n 0 86.35n
+ {vdd} 95n {vdd} 95.1n 0 126.25n 0 126.35n {vdd} 135n {vdd} 135.1n 0)
rsae sae_src sae 500
vrs rs_src 0 pwl(0n 0 7.75n 0 7.85n {vdd} 15.2n {vdd} 15.3n 0 27.75n 0 27.85n {vdd} 35.2n {vdd}
+ 35.3n 0 47.75n 0 47.85n {vdd} 55.2n {vdd} 55.3n 0 67.75n 0 67.85n {vdd} 75.2n {vdd} 75.3n 0 85.95n
+ 0 86.05n {vdd} 95.2n {vdd} 95.3n 0 127.75n 0 127.85n {vdd} 135.2n {vdd} 135.3n 0)
rrs rs_src rs 500
vrsb rs_b_src 0 pwl(0n {vdd} 7.75n {vdd} 7.85n 0 15.2n 0 15.3n {vdd} 27.75n {vdd} 27.85n 0 35.2n 0
+ 35.3n {vdd} 47.75n {vdd} 47.85n 0 55.2n 0 55.3n {vdd} 67.75n {vdd} 67.85n 0 75.2n 0 75.3n {vdd}
+ 85.95n {vdd} 86.05n 0 95.2n 0 95.3n {vdd} 127.75n {vdd} 127.85n 0 135.2n 0 135.3n {vdd})
rrsb rs_b_src rs_b 500
vwe we_en_src 0 pwl(0n 0 105.5n 0 105.6n {vdd} 115n {vdd} 115.1n 0)
rwe we_en_src we_en 500
vweb we_en_b_src 0 pwl(0n {vdd} 105.5n {vdd} 105.6n 0 115n 0 115.1n {vdd})
rweb we_en_b_src we_en_b 500
vd d_src 0 pwl(0n 0 105.2n 0 105.3n {vdd} 115.2n {vdd} 115.3n 0)
rd d_src d 500
vwl0 wl0_src 0 pwl(0n 0 6n 0 6.1n {vdd} 6.25n {vdd} 6.35n 0 46n 0 46.1n {vdd} 46.25n {vdd} 46.35n 0)
rwl0 wl0_src wl0 200
vwl1 wl1_src 0 pwl(0n 0 26n 0 26.1n {vdd} 26.25n {vdd} 26.35n 0 66n 0 66.1n {vdd} 66.25n {vdd}
+ 66.35n 0)
rwl1 wl1_src wl1 200
vwl2 wl2_src 0 pwl(0n 0 106n 0 106.1n {vdd} 115n {vdd} 115.1n 0 126n 0 126.1n {vdd} 126.25n {vdd}
+ 126.35n 0)
rwl2 wl2_src wl2 200

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
save vddp sae rs q vbl xcol.bl xcol.blb xcol.sa_bl xcol.sa_blb xcol.set_b xcol.rst_b i(vprobe)
tran 10p 145n 0 10p
let vh = v(vddp)[0] / 2

* per read: sae to the first StrongARM output at half supply, q, and the data
let expect = 0 * vector(7)
let expect[1] = 1
let expect[3] = 1
let expect[6] = 1
let cycle = 0
let errors = 0
let worst = 0
while cycle < 7
  let start = 5n + 20n * cycle
  let stop = start + 20n
  if cycle = 4 or cycle = 5
    let cycle = cycle + 1
    continue
  end
  meas tran tfire when v(sae)=$&vh rise=1 from=$&start to=$&stop
  let tset = stop
  let trst = stop
  meas tran tset when v(xcol.set_b)=$&vh fall=1 from=$&tfire to=$&stop
  meas tran trst when v(xcol.rst_b)=$&vh fall=1 from=$&tfire to=$&stop
  let decided = tset
  if trst < tset
    let decided = trst
  end
  let resolution_ns = (decided - tfire) * 1e9
  let tread = start + 9.5n
  meas tran qlevel find v(q) at=$&tread
  let bit = qlevel / (2 * vh)
  if abs(bit - expect[cycle]) > 0.5
    let errors = errors + 1
  end
  if resolution_ns > worst
    let worst = resolution_ns
  end
  echo read $&cycle resolution_ns $&resolution_ns bit $&bit
  let cycle = cycle + 1
end
let resolution_max_ns = worst
print errors resolution_max_ns

* Residue at the end of every restore phase, pairs against each other and VBL
let cycle = 0
let residue = 0
while cycle < 7
  let tend = 5n + 20n * cycle + 19.9n
  meas tran e_bl find v(xcol.bl) at=$&tend
  meas tran e_blb find v(xcol.blb) at=$&tend
  meas tran e_sa find v(xcol.sa_bl) at=$&tend
  meas tran e_sab find v(xcol.sa_blb) at=$&tend
  meas tran e_vbl find v(vbl) at=$&tend
  let spread = vector(6)
  let spread[0] = abs(e_bl - e_vbl)
  let spread[1] = abs(e_blb - e_vbl)
  let spread[2] = abs(e_sa - e_vbl)
  let spread[3] = abs(e_sab - e_vbl)
  let spread[4] = abs(e_bl - e_blb)
  let spread[5] = abs(e_sa - e_sab)
  let here = 1000 * maximum(spread)
  if here > residue
    let residue = here
  end
  let cycle = cycle + 1
end
let residue_mv = residue
print residue_mv

* Charge that the column draws from VBL in each cycle
let cycle = 0
while cycle < 7
  let start = 5n + 20n * cycle
  let stop = start + 20n
  meas tran charge integ i(vprobe) from=$&start to=$&stop
  let vbl_fc = charge * 1e15
  echo cycle $&cycle vbl_fc $&vbl_fc
  let cycle = cycle + 1
end

* The read with no row open. The pair may move together as the read switches
* open, but its difference must not grow toward the previous q (1, from the
* read before) until the StrongARM decides, and the pair must then follow the
* decision.
let start = 85n
let stop = 105n
meas tran tfire when v(sae)=$&vh rise=1 from=$&start to=$&stop
meas tran trise when v(rs)=$&vh rise=1 from=$&start to=$&stop
let tset = stop
let trst = stop
meas tran tset when v(xcol.set_b)=$&vh fall=1 from=$&tfire to=$&stop
meas tran trst when v(xcol.rst_b)=$&vh fall=1 from=$&tfire to=$&stop
let decided = tset
if trst < tset
  let decided = trst
end
let undecided_ns = (decided - trise) * 1e9
let pair = v(xcol.bl) - v(xcol.blb)
let common = (v(xcol.bl) + v(xcol.blb)) / 2
meas tran pair_rs find pair at=$&trise
meas tran pair_hi max pair from=$&trise to=$&decided
meas tran common_rs find common at=$&trise
meas tran common_lo min common from=$&trise to=$&decided
let toward_old_mv = 1000 * (pair_hi - pair_rs)
let common_drop_mv = 1000 * (common_rs - common_lo)
meas tran pair_end find pair at=94.9n
meas tran q_end find v(q) at=94.9n
let pair_bit = 0
if pair_end > 0
  let pair_bit = 1
end
let q_bit = 0
if q_end > vh
  let q_bit = 1
end
let follows = 1 - abs(pair_bit - q_bit)
print undecided_ns toward_old_mv common_drop_mv follows
rusage all
.endc

.end
