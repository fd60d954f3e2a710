* sense_cycle  reads, a write and restore on one column
* ==============================================================================
* sense_cycle.sp  sense path and read restore on one column
* ==============================================================================

.include ../spice/column.sp

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------

xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+    pre pre_b d we_en we_en_b sae q vbl_col vdda vddp 0 column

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
* opens and cuts it. The precharge returns 3.1 ns after sae falls, as behind
* the controller's delayed sae, once the restore has let go of the pair.
vpre pre_src 0 pwl(0n {vdd} 5.2n {vdd} 5.3n 0 18n 0 18.1n {vdd} 25.2n {vdd} 25.3n 0 38n 0 38.1n
+ {vdd} 45.2n {vdd} 45.3n 0 58n 0 58.1n {vdd} 65.2n {vdd} 65.3n 0 78n 0 78.1n {vdd} 85.2n {vdd}
+ 85.3n 0 98n 0 98.1n {vdd} 105.2n {vdd} 105.3n 0 118n 0 118.1n {vdd} 125.2n {vdd} 125.3n 0 138n 0
+ 138.1n {vdd})
rpre pre_src pre 500
vpreb pre_b_src 0 pwl(0n 0 5.2n 0 5.3n {vdd} 18n {vdd} 18.1n 0 25.2n 0 25.3n {vdd} 38n {vdd} 38.1n 0
+ 45.2n 0 45.3n {vdd} 58n {vdd} 58.1n 0 65.2n 0 65.3n {vdd} 78n {vdd} 78.1n 0 85.2n 0 85.3n {vdd}
+ 98n {vdd} 98.1n 0 105.2n 0 105.3n {vdd} 118n {vdd} 118.1n 0 125.2n 0 125.3n {vdd} 138n {vdd}
+ 138.1n 0)
rpreb pre_b_src pre_b 500
vsae sae_src 0 pwl(0n 0 6.25n 0 6.35n {vdd} 15n {vdd} 15.1n 0 26.25n 0 26.35n {vdd} 35n {vdd} 35.1n
+ 0 46.25n 0 46.35n {vdd} 55n {vdd} 55.1n 0 66.25n 0 66.35n {vdd} 75n {vdd} 75.1n 0 86.25n 0 86.35n
+ {vdd} 95n {vdd} 95.1n 0 126.25n 0 126.35n {vdd} 135n {vdd} 135.1n 0)
rsae sae_src sae 500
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
save vddp sae q vbl xcol.bl xcol.blb xcol.set_b xcol.rst_b i(vprobe)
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

* Residue at the end of every restore phase, the pair against itself and VBL
let cycle = 0
let residue = 0
while cycle < 7
  let tend = 5n + 20n * cycle + 19.9n
  meas tran e_bl find v(xcol.bl) at=$&tend
  meas tran e_blb find v(xcol.blb) at=$&tend
  meas tran e_vbl find v(vbl) at=$&tend
  let spread = vector(3)
  let spread[0] = abs(e_bl - e_vbl)
  let spread[1] = abs(e_blb - e_vbl)
  let spread[2] = abs(e_bl - e_blb)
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

rusage all
.endc

.end
