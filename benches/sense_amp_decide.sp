* sense_amp_decide  decisions of the sense amplifier alone
* ==============================================================================
* sense_amp_decide.sp  decisions of the drawn sense amplifier alone
* ==============================================================================

.include ../build/plain/sense_amp.spice

* ------------------------------------------------------------------------------
* Sense amplifier under test
* ------------------------------------------------------------------------------

xdut bl blb sae q s r set_b rst_b vddp 0 sense_amp

* supply
vddp vddp 0 {vdd}

* Bitlines from 1 kohm sources with the column's bitline capacitance. In each
* read one side stays at VBL and the other sits 30 mV below it, as the cell
* leaves a one-sided swing.
vbl  bl_src  0 pwl(0n {vdd/2} 20n {vdd/2} 20.1n {vdd/2-0.03} 60n {vdd/2-0.03} 60.1n {vdd/2})
vblb blb_src 0 pwl(0n {vdd/2-0.03} 20n {vdd/2-0.03} 20.1n {vdd/2} 60n {vdd/2} 60.1n {vdd/2-0.03})
rbl  bl_src  bl  1k
rblb blb_src blb 1k
cbl  bl      0   25f
cblb blb     0   25f

* about the restore driver gates on s and r, and the next stage on q
cs   s  0 3f
cr   r  0 3f
cq   q  0 20f

* Four 20 ns cycles from 5 ns, reading 1, 0, 0 and 1, with sae high for 9 ns
vsae sae_src 0 pwl(0n 0 6n 0 6.1n {vdd} 15n {vdd} 15.1n 0 26n 0 26.1n {vdd} 35n {vdd} 35.1n 0
+ 46n 0 46.1n {vdd} 55n {vdd} 55.1n 0 66n 0 66.1n {vdd} 75n {vdd} 75.1n 0)
rsae sae_src sae 500

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
save vddp q
tran 10p 85n 0 10p
let vh = v(vddp)[0] / 2

* q before sae falls in each read
let expect = vector(4)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 0
let expect[3] = 1
let cycle = 0
let errors = 0
while cycle < 4
  let tread = 5n + 20n * cycle + 9.5n
  meas tran qlevel find v(q) at=$&tread
  let bit = qlevel / (2 * vh)
  if abs(bit - expect[cycle]) > 0.5
    let errors = errors + 1
  end
  echo read $&cycle bit $&bit
  let cycle = cycle + 1
end
print errors

rusage all
.endc

.end
