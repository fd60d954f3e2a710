cosim_probe  sram_ctrl co-simulated through ctrl_cosim
* ==============================================================================
* cosim_probe.sp  reset, write, read and idle cycles on ctrl_cosim
* ==============================================================================
* Run from the project root after make rtl: ngspice -b tests/cases/cosim_probe.sp

.param vdd=1.8
.options noinit

.include ../../spice/ctrl_cosim.sp

.model sram_ctrl_rtl d_cosim simulation="build/rtl/sram_ctrl_cosim.so" delay=10p

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------

* 50 MHz, rising edges at 10, 30, 50, 70 and 90 ns. Reset is held over the
* first edge and asserted again inside the last access phase.
vclk   clk_s 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk   clk_s clk 500
cclk   clk 0 5f

vrst_n rst_n_s 0 pwl(0 0 15n 0 15.1n {vdd} 95n {vdd} 95.1n 0)
rrst_n rst_n_s rst_n 1k
crst_n rst_n 0 5f

* ------------------------------------------------------------------------------
* Command, address and data
* ------------------------------------------------------------------------------

* Inputs change 5 ns before each rising edge. Cycles from 30 ns: write A5C3
* to word A, read word 5, idle, read word 3.
vce     ce_s 0 pwl(0 0 25n 0 25.1n {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd})
rce     ce_s ce 1k
cce     ce 0 5f
vwe     we_s 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0)
rwe     we_s we 1k
cwe     we 0 5f
vaddr3  addr3_s 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
raddr3  addr3_s addr3 1k
caddr3  addr3 0 5f
vaddr2  addr2_s 0 pwl(0 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
raddr2  addr2_s addr2 1k
caddr2  addr2 0 5f
vaddr1  addr1_s 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
raddr1  addr1_s addr1 1k
caddr1  addr1 0 5f
vaddr0  addr0_s 0 pwl(0 0 45n 0 45.1n {vdd})
raddr0  addr0_s addr0 1k
caddr0  addr0 0 5f
vdin15  din15_s 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
rdin15  din15_s din15 1k
cdin15  din15 0 5f
vdin14  din14_s 0 pwl(0 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
rdin14  din14_s din14 1k
cdin14  din14 0 5f
vdin13  din13_s 0 pwl(0 0 25n 0 25.1n {vdd} 85n {vdd} 85.1n 0)
rdin13  din13_s din13 1k
cdin13  din13 0 5f
vdin12  din12_s 0 pwl(0 0 45n 0 45.1n {vdd})
rdin12  din12_s din12 1k
cdin12  din12 0 5f
vdin11  din11_s 0 pwl(0 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
rdin11  din11_s din11 1k
cdin11  din11 0 5f
vdin10  din10_s 0 pwl(0 0 25n 0 25.1n {vdd} 85n {vdd} 85.1n 0)
rdin10  din10_s din10 1k
cdin10  din10 0 5f
vdin9   din9_s 0 pwl(0 0 65n 0 65.1n {vdd})
rdin9   din9_s din9 1k
cdin9   din9 0 5f
vdin8   din8_s 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
rdin8   din8_s din8 1k
cdin8   din8 0 5f
vdin7   din7_s 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
rdin7   din7_s din7 1k
cdin7   din7 0 5f
vdin6   din6_s 0 pwl(0 0 25n 0 25.1n {vdd} 85n {vdd} 85.1n 0)
rdin6   din6_s din6 1k
cdin6   din6 0 5f
vdin5   din5_s 0 pwl(0 0 65n 0 65.1n {vdd})
rdin5   din5_s din5 1k
cdin5   din5 0 5f
vdin4   din4_s 0 pwl(0 0 45n 0 45.1n {vdd})
rdin4   din4_s din4 1k
cdin4   din4 0 5f
vdin3   din3_s 0 pwl(0 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
rdin3   din3_s din3 1k
cdin3   din3 0 5f
vdin2   din2_s 0 pwl(0 0 65n 0 65.1n {vdd})
rdin2   din2_s din2 1k
cdin2   din2 0 5f
vdin1   din1_s 0 pwl(0 0 25n 0 25.1n {vdd} 85n {vdd} 85.1n 0)
rdin1   din1_s din1 1k
cdin1   din1 0 5f
vdin0   din0_s 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
rdin0   din0_s din0 1k
cdin0   din0 0 5f

* ------------------------------------------------------------------------------
* Controller and its load
* ------------------------------------------------------------------------------

xctrl clk rst_n ce we addr3 addr2 addr1 addr0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ pre_b wl_en we_en rd_en
+ ctrl_cosim

* The dac_bridge outputs are ideal sources, so the input capacitance of a
* sky130_fd_sc_hd buffer stands in for the core.
cl_a3     a3     0 2f
cl_a2     a2     0 2f
cl_a1     a1     0 2f
cl_a0     a0     0 2f
cl_d15    d15    0 2f
cl_d14    d14    0 2f
cl_d13    d13    0 2f
cl_d12    d12    0 2f
cl_d11    d11    0 2f
cl_d10    d10    0 2f
cl_d9     d9     0 2f
cl_d8     d8     0 2f
cl_d7     d7     0 2f
cl_d6     d6     0 2f
cl_d5     d5     0 2f
cl_d4     d4     0 2f
cl_d3     d3     0 2f
cl_d2     d2     0 2f
cl_d1     d1     0 2f
cl_d0     d0     0 2f
cl_pre_b  pre_b  0 2f
cl_wl_en  wl_en  0 2f
cl_we_en  we_en  0 2f
cl_rd_en  rd_en  0 2f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save clk rst_n a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ pre_b wl_en we_en rd_en
tran 100p 110n 0 20p
let half = vecmax(v(clk)) / 2
let samples = length(time)

* Every crossing of vdd/2 is counted from the samples, then timed by meas, so
* a spurious edge shows as an extra count rather than going unseen.
foreach node clk rst_n pre_b wl_en we_en rd_en a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
  let high = v($node) gt half
  let step = high[1,samples-1] - high[0,samples-2]
  let rises = floor(mean(step gt 0) * length(step) + 0.5)
  let falls = floor(mean(step lt 0) * length(step) + 0.5)
  echo {$node}_rises = $&rises
  echo {$node}_falls = $&falls
  let count = 1
  while count le rises
    meas tran {$node}_rise$&count when v($node)=$&half rise=$&count
    let count = count + 1
  end
  let count = 1
  while count le falls
    meas tran {$node}_fall$&count when v($node)=$&half fall=$&count
    let count = count + 1
  end
end
rusage time
.endc

.end
