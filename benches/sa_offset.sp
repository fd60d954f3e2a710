* sa_offset  sense-amplifier input offset on one column
* ==============================================================================
* sa_offset.sp  sense-amplifier input offset by bisection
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

* wordlines held low
vwl   wl_off 0 0
rwl0  wl0  wl_off 1k
rwl1  wl1  wl_off 1k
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

* write path idle
vd     d_src     0 0
rd     d         d_src     1k
vwe    we_src    0 0
rwe    we_en     we_src    1k
vweb   we_b_src  0 {vdd}
rweb   we_en_b   we_b_src  1k

* VBL rail with its decoupling
vvbl   vbl_src   0 {vdd/2}
rvbl   vbl       vbl_src   1k
cvbl   vbl       0         3p

* output load, the next stage
cq     q         0         20f

* ------------------------------------------------------------------------------
* Read sequence
* ------------------------------------------------------------------------------

* Two reads. The search runs only the first, and the delay run sets q low with
* the first read and measures the second.
.param step=0

vpre   pre_src   0 pwl(0 {vdd} 0.9n {vdd} 1.0n 0 4.5n 0 4.6n {vdd} 5.8n {vdd} 5.9n 0)
rpre   pre       pre_src   500
vpreb  preb_src  0 pwl(0 0 0.9n 0 1.0n {vdd} 4.5n {vdd} 4.6n 0 5.8n 0 5.9n {vdd})
rpreb  pre_b     preb_src  500
vsae   sae_src   0 pwl(0 0 1.7n 0 1.8n {vdd} 4.3n {vdd} 4.4n 0 7.3n 0 7.4n {vdd})
rsae   sae       sae_src   500

* bitline differential through a real source
vcm    in_cm     0         {vdd/2}
vdp    in_p1     in_cm     dc 0
vsp    in_p      in_p1     pwl(0 0 5.0n 0 5.1n {step/2})
rinp   in_p      xcol.bl   2k
vdn    in_n1     in_cm     dc 0
vsn    in_n      in_n1     pwl(0 0 5.0n 0 5.1n {-step/2})
rinn   in_n      xcol.blb  2k

* ------------------------------------------------------------------------------
* Offset search and read delay
* ------------------------------------------------------------------------------

.control
set num_threads=1
save q vdda sae

* Each step halves the window, so 9 steps from +-60 mV leave 0.23 mV. q is
* read 2.4 ns after sae because a residue under 1 mV takes over 1.5 ns to
* resolve at ss_cold, and an unresolved read leaves q where it was.
let low       = -0.06
let high      = 0.06
let step      = 0
while step < 9
  let middle = (low + high) / 2
  let half   = middle / 2
  alter vdp dc = $&half
  alter vdn dc = -$&half
  tran 20p 4.2n 0 20p
  let last  = length(time) - 1
  let level = v(q)[last] / v(vdda)[last]
  set level = $&level
  setplot const
  if $level > 0.5
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end

* An offset at the edge of the window was never bracketed, so it is reported
* as a failing value.
let offset_mv = 1000 * (low + high) / 2
if abs(offset_mv) > 59
  let offset_mv = 1000
end
print offset_mv

* q delay on a clean 100 mV read
* q is timed only after 5 ns, because the kept output can start from its
* midpoint and cross half supply before the first read.
alterparam step = 0.2
reset
alter vdp dc = -0.05
alter vdn dc = 0.05
tran 20p 9n 0 20p
let vhalf = v(vdda)[0] / 2
meas tran q_delay trig v(sae) val=$&vhalf rise=2 targ v(q) val=$&vhalf rise=1 td=5n
let q_delay_ns = q_delay * 1e9
print q_delay_ns
rusage all
.endc

.end
