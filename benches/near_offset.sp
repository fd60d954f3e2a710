* near_offset  reads of a few millivolts after reads of the opposite data
* ==============================================================================
* near_offset.sp  near-offset reads on one column
* ==============================================================================

.include ../spice/column.sp

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------

xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+    pre pre_b d we_en we_en_b sae q vbl vdda vddp 0 column

* supplies
vdda vdda 0 {vdd}
vddp vddp 0 {vdd}

* VBL rail with its decoupling
vvbl   vbl_src   0 {vdd/2}
rvbl   vbl       vbl_src   1k
cvbl   vbl       0         3p

* output load, the next stage and its wire
vload  vload     0         {vdd}
xload  q 0 0 vload vload qo sky130_fd_sc_hd__inv_1
cq     q         0         5f

* write path idle
vd     d_src     0 0
rd     d         d_src     1k
vwe    we_src    0 0
rwe    we_en     we_src    1k
vweb   we_b_src  0 {vdd}
rweb   we_en_b   we_b_src  1k

* unused rows held low
vwl    wl_off    0         0
rwl2  wl2  wl_off 1k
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

* row 0 holds 0 and row 1 holds 1
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
+   v(q)=0 v(xcol.xsense.qx)={vdd}

* ------------------------------------------------------------------------------
* Cycles
* ------------------------------------------------------------------------------

* Four 20 ns cycles from 5 ns: a read of row 1, a read with no row open and
* the input pushed toward 0, a read of row 0, and a read with no row open and
* the input pushed toward 1. The input is a charge moved from one bitline to
* the other after the precharge has let go, so that it sits on the pair as a
* cell's signal would. benches/near_offset.py sets the two currents so that
* the pair stands 3 mV either side of zero as sae fires. The precharge
* returns 3.1 ns after sae falls, as behind the controller's delayed sae, once
* the restore has let go of the pair.
.param inject1=-150n inject3=150n

vpre pre_src 0 pwl(0n {vdd} 5.2n {vdd} 5.3n 0 18n 0 18.1n {vdd} 25.2n {vdd} 25.3n 0 38n 0 38.1n
+ {vdd} 45.2n {vdd} 45.3n 0 58n 0 58.1n {vdd} 65.2n {vdd} 65.3n 0 78n 0 78.1n {vdd})
rpre pre_src pre 500
vpreb pre_b_src 0 pwl(0n 0 5.2n 0 5.3n {vdd} 18n {vdd} 18.1n 0 25.2n 0 25.3n {vdd} 38n {vdd} 38.1n 0
+ 45.2n 0 45.3n {vdd} 58n {vdd} 58.1n 0 65.2n 0 65.3n {vdd} 78n {vdd} 78.1n 0)
rpreb pre_b_src pre_b 500
vsae sae_src 0 pwl(0n 0 6.25n 0 6.35n {vdd} 15n {vdd} 15.1n 0 26.25n 0 26.35n {vdd} 35n {vdd} 35.1n
+ 0 46.25n 0 46.35n {vdd} 55n {vdd} 55.1n 0 66.25n 0 66.35n {vdd} 75n {vdd} 75.1n 0)
rsae sae_src sae 500
vwl0 wl0_src 0 pwl(0n 0 46n 0 46.1n {vdd} 46.25n {vdd} 46.35n 0)
rwl0 wl0_src wl0 200
vwl1 wl1_src 0 pwl(0n 0 6n 0 6.1n {vdd} 6.25n {vdd} 6.35n 0)
rwl1 wl1_src wl1 200

* input charge, positive into bl and out of blb
iin xcol.blb xcol.bl pwl(0n 0 25.5n 0 25.55n {inject1} 26.0n {inject1} 26.05n 0 65.5n 0 65.55n {inject3}
+ 66.0n {inject3} 66.05n 0)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
save vddp sae q xcol.bl xcol.blb xcol.set_b xcol.rst_b
* restore device currents
tran 10p 85n 0 10p
let vh = v(vddp)[0] / 2
let pair = v(xcol.bl) - v(xcol.blb)
let restore = 0 * v(sae)
* restore current sum

* Each near-offset read follows a read of the opposite data. The pair must
* not move toward that data between sae and the decision, and the decision
* must follow the input. The decision is taken where the first StrongARM
* output falls through half supply.
let expect = vector(4)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 0
let expect[3] = 1
let errors = 0
let toward = 0
let restore_peak = 0
let input_low = 1000
let cycle = 0
while cycle < 4
  let start = 5n + 20n * cycle
  let stop = start + 20n
  meas tran tfire when v(sae)=$&vh rise=1 from=$&start to=$&stop
  let decided = stop
  meas tran set_low min v(xcol.set_b) from=$&tfire to=$&stop
  meas tran rst_low min v(xcol.rst_b) from=$&tfire to=$&stop
  if set_low < vh
    meas tran tset when v(xcol.set_b)=$&vh fall=1 from=$&tfire to=$&stop
    let decided = tset
  end
  if rst_low < vh
    meas tran trst when v(xcol.rst_b)=$&vh fall=1 from=$&tfire to=$&stop
    if trst < decided
      let decided = trst
    end
  end
  if decided >= stop
    let errors = errors + 1
  end
  let tread = start + 9.5n
  meas tran qlevel find v(q) at=$&tread
  meas tran pair_end find pair at=$&tread
  let bit = qlevel / (2 * vh)
  let pair_bit = 0
  if pair_end > 0
    let pair_bit = 1
  end
  let pair_error = abs(pair_bit - expect[cycle])
  if abs(bit - expect[cycle]) > 0.5 or pair_error > 0.5
    let errors = errors + 1
  end
  if cycle = 1 or cycle = 3
    let old = 2 * expect[cycle - 1] - 1
    let moved = old * pair
    meas tran pair_fire find pair at=$&tfire
    meas tran moved_fire find moved at=$&tfire
    meas tran moved_max max moved from=$&tfire to=$&decided
    meas tran restore_max max restore from=$&tfire to=$&decided
    let input_mv = 1000 * pair_fire
    let toward_mv = 1000 * (moved_max - moved_fire)
    let restore_ua = 1e6 * restore_max
    let decide_ns = (decided - tfire) * 1e9
    echo near-offset read $&cycle input_mv $&input_mv toward_old_mv $&toward_mv restore_before_ua $&restore_ua decide_ns $&decide_ns bit $&bit
    if toward_mv > toward
      let toward = toward_mv
    end
    if restore_ua > restore_peak
      let restore_peak = restore_ua
    end
    if abs(input_mv) < input_low
      let input_low = abs(input_mv)
    end
  end
  let cycle = cycle + 1
end
let toward_old_mv = toward
let restore_before_ua = restore_peak
let input_min_mv = input_low
print errors toward_old_mv restore_before_ua input_min_mv
rusage all
.endc

.end
