* macro  power-up, checkerboard and inverse at 50 MHz
* ==============================================================================
* macro.sp  power-up, checkerboard and inverse at 50 MHz
* ==============================================================================

* Typed out by benches/gen_benches.py; edit the generator, not this file.

.include ../spice/sram16x16.sp
.model sram_ctrl_rtl d_cosim simulation="$ROOT/build/rtl/sram_ctrl_cosim.so" delay=10p

* supplies ramped from 0 V
vvdda vdda_src 0 pwl(0 0 50.0n {vdd})
rvdda vdda_src vdda 1
vvddp vddp_src 0 pwl(0 0 50.0n {vdd})
rvddp vddp_src vddp 1

* clock and reset
vclk clk_src 0 pulse(0 {vdd} 0.0n 0.2n 0.2n 9.8n 20.0n)
rclk clk_src clk 200
cclk clk 0 5f
vrst_n rst_n_src 0 pwl(0 0 150.0n 0 150.2n {vdd})
rrst_n rst_n_src rst_n 200
crst_n rst_n 0 5f

* command, address and data
vce ce_src 0 pwl(0 0 195.000n {0*vdd} 195.200n {1*vdd})
rce ce_src ce 200
cce ce 0 5f
vwe we_src 0 pwl(0 0 195.000n {0*vdd} 195.200n {1*vdd} 515.000n {1*vdd} 515.200n {0*vdd} 835.000n {0*vdd}
+ 835.200n {1*vdd} 915.000n {1*vdd} 915.200n {0*vdd})
rwe we_src we 200
cwe we 0 5f
vaddr3 addr3_src 0 pwl(0 0 355.000n {0*vdd} 355.200n {1*vdd} 515.000n {1*vdd} 515.200n {0*vdd} 675.000n {0*vdd}
+ 675.200n {1*vdd} 835.000n {1*vdd} 835.200n {0*vdd} 875.000n {0*vdd} 875.200n {1*vdd} 915.000n {1*vdd}
+ 915.200n {0*vdd} 955.000n {0*vdd} 955.200n {1*vdd})
raddr3 addr3_src addr3 200
caddr3 addr3 0 5f
vaddr2 addr2_src 0 pwl(0 0 275.000n {0*vdd} 275.200n {1*vdd} 355.000n {1*vdd} 355.200n {0*vdd} 435.000n {0*vdd}
+ 435.200n {1*vdd} 515.000n {1*vdd} 515.200n {0*vdd} 595.000n {0*vdd} 595.200n {1*vdd} 675.000n {1*vdd}
+ 675.200n {0*vdd} 755.000n {0*vdd} 755.200n {1*vdd} 835.000n {1*vdd} 835.200n {0*vdd} 855.000n {0*vdd}
+ 855.200n {1*vdd} 875.000n {1*vdd} 875.200n {0*vdd} 895.000n {0*vdd} 895.200n {1*vdd} 915.000n {1*vdd}
+ 915.200n {0*vdd} 935.000n {0*vdd} 935.200n {1*vdd} 955.000n {1*vdd} 955.200n {0*vdd} 975.000n {0*vdd}
+ 975.200n {1*vdd})
raddr2 addr2_src addr2 200
caddr2 addr2 0 5f
vaddr1 addr1_src 0 pwl(0 0 235.000n {0*vdd} 235.200n {1*vdd} 275.000n {1*vdd} 275.200n {0*vdd} 315.000n {0*vdd}
+ 315.200n {1*vdd} 355.000n {1*vdd} 355.200n {0*vdd} 395.000n {0*vdd} 395.200n {1*vdd} 435.000n {1*vdd}
+ 435.200n {0*vdd} 475.000n {0*vdd} 475.200n {1*vdd} 515.000n {1*vdd} 515.200n {0*vdd} 555.000n {0*vdd}
+ 555.200n {1*vdd} 595.000n {1*vdd} 595.200n {0*vdd} 635.000n {0*vdd} 635.200n {1*vdd} 675.000n {1*vdd}
+ 675.200n {0*vdd} 715.000n {0*vdd} 715.200n {1*vdd} 755.000n {1*vdd} 755.200n {0*vdd} 795.000n {0*vdd}
+ 795.200n {1*vdd} 835.000n {1*vdd} 835.200n {0*vdd} 875.000n {0*vdd} 875.200n {1*vdd} 915.000n {1*vdd}
+ 915.200n {0*vdd} 955.000n {0*vdd} 955.200n {1*vdd})
raddr1 addr1_src addr1 200
caddr1 addr1 0 5f
vaddr0 addr0_src 0 pwl(0 0 215.000n {0*vdd} 215.200n {1*vdd} 235.000n {1*vdd} 235.200n {0*vdd} 255.000n {0*vdd}
+ 255.200n {1*vdd} 275.000n {1*vdd} 275.200n {0*vdd} 295.000n {0*vdd} 295.200n {1*vdd} 315.000n {1*vdd}
+ 315.200n {0*vdd} 335.000n {0*vdd} 335.200n {1*vdd} 355.000n {1*vdd} 355.200n {0*vdd} 375.000n {0*vdd}
+ 375.200n {1*vdd} 395.000n {1*vdd} 395.200n {0*vdd} 415.000n {0*vdd} 415.200n {1*vdd} 435.000n {1*vdd}
+ 435.200n {0*vdd} 455.000n {0*vdd} 455.200n {1*vdd} 475.000n {1*vdd} 475.200n {0*vdd} 495.000n {0*vdd}
+ 495.200n {1*vdd} 515.000n {1*vdd} 515.200n {0*vdd} 535.000n {0*vdd} 535.200n {1*vdd} 555.000n {1*vdd}
+ 555.200n {0*vdd} 575.000n {0*vdd} 575.200n {1*vdd} 595.000n {1*vdd} 595.200n {0*vdd} 615.000n {0*vdd}
+ 615.200n {1*vdd} 635.000n {1*vdd} 635.200n {0*vdd} 655.000n {0*vdd} 655.200n {1*vdd} 675.000n {1*vdd}
+ 675.200n {0*vdd} 695.000n {0*vdd} 695.200n {1*vdd} 715.000n {1*vdd} 715.200n {0*vdd} 735.000n {0*vdd}
+ 735.200n {1*vdd} 755.000n {1*vdd} 755.200n {0*vdd} 775.000n {0*vdd} 775.200n {1*vdd} 795.000n {1*vdd}
+ 795.200n {0*vdd} 815.000n {0*vdd} 815.200n {1*vdd} 835.000n {1*vdd} 835.200n {0*vdd} 855.000n {0*vdd}
+ 855.200n {1*vdd} 875.000n {1*vdd} 875.200n {0*vdd} 895.000n {0*vdd} 895.200n {1*vdd} 915.000n {1*vdd}
+ 915.200n {0*vdd} 935.000n {0*vdd} 935.200n {1*vdd} 955.000n {1*vdd} 955.200n {0*vdd} 975.000n {0*vdd}
+ 975.200n {1*vdd})
raddr0 addr0_src addr0 200
caddr0 addr0 0 5f
vdin15 din15_src 0 pwl(0 0 195.000n {0*vdd} 195.200n {1*vdd} 215.000n {1*vdd} 215.200n {0*vdd} 235.000n {0*vdd}
+ 235.200n {1*vdd} 255.000n {1*vdd} 255.200n {0*vdd} 275.000n {0*vdd} 275.200n {1*vdd} 295.000n {1*vdd}
+ 295.200n {0*vdd} 315.000n {0*vdd} 315.200n {1*vdd} 335.000n {1*vdd} 335.200n {0*vdd} 355.000n {0*vdd}
+ 355.200n {1*vdd} 375.000n {1*vdd} 375.200n {0*vdd} 395.000n {0*vdd} 395.200n {1*vdd} 415.000n {1*vdd}
+ 415.200n {0*vdd} 435.000n {0*vdd} 435.200n {1*vdd} 455.000n {1*vdd} 455.200n {0*vdd} 475.000n {0*vdd}
+ 475.200n {1*vdd} 495.000n {1*vdd} 495.200n {0*vdd} 855.000n {0*vdd} 855.200n {1*vdd} 875.000n {1*vdd}
+ 875.200n {0*vdd} 895.000n {0*vdd} 895.200n {1*vdd} 915.000n {1*vdd} 915.200n {0*vdd})
rdin15 din15_src din15 200
cdin15 din15 0 5f
vdin14 din14_src 0 pwl(0 0 215.000n {0*vdd} 215.200n {1*vdd} 235.000n {1*vdd} 235.200n {0*vdd} 255.000n {0*vdd}
+ 255.200n {1*vdd} 275.000n {1*vdd} 275.200n {0*vdd} 295.000n {0*vdd} 295.200n {1*vdd} 315.000n {1*vdd}
+ 315.200n {0*vdd} 335.000n {0*vdd} 335.200n {1*vdd} 355.000n {1*vdd} 355.200n {0*vdd} 375.000n {0*vdd}
+ 375.200n {1*vdd} 395.000n {1*vdd} 395.200n {0*vdd} 415.000n {0*vdd} 415.200n {1*vdd} 435.000n {1*vdd}
+ 435.200n {0*vdd} 455.000n {0*vdd} 455.200n {1*vdd} 475.000n {1*vdd} 475.200n {0*vdd} 495.000n {0*vdd}
+ 495.200n {1*vdd} 515.000n {1*vdd} 515.200n {0*vdd} 835.000n {0*vdd} 835.200n {1*vdd} 855.000n {1*vdd}
+ 855.200n {0*vdd} 875.000n {0*vdd} 875.200n {1*vdd} 895.000n {1*vdd} 895.200n {0*vdd})
rdin14 din14_src din14 200
cdin14 din14 0 5f
vdin13 din13_src 0 pwl(0 0 195.000n {0*vdd} 195.200n {1*vdd} 215.000n {1*vdd} 215.200n {0*vdd} 235.000n {0*vdd}
+ 235.200n {1*vdd} 255.000n {1*vdd} 255.200n {0*vdd} 275.000n {0*vdd} 275.200n {1*vdd} 295.000n {1*vdd}
+ 295.200n {0*vdd} 315.000n {0*vdd} 315.200n {1*vdd} 335.000n {1*vdd} 335.200n {0*vdd} 355.000n {0*vdd}
+ 355.200n {1*vdd} 375.000n {1*vdd} 375.200n {0*vdd} 395.000n {0*vdd} 395.200n {1*vdd} 415.000n {1*vdd}
+ 415.200n {0*vdd} 435.000n {0*vdd} 435.200n {1*vdd} 455.000n {1*vdd} 455.200n {0*vdd} 475.000n {0*vdd}
+ 475.200n {1*vdd} 495.000n {1*vdd} 495.200n {0*vdd} 855.000n {0*vdd} 855.200n {1*vdd} 875.000n {1*vdd}
+ 875.200n {0*vdd} 895.000n {0*vdd} 895.200n {1*vdd} 915.000n {1*vdd} 915.200n {0*vdd})
rdin13 din13_src din13 200
cdin13 din13 0 5f
vdin12 din12_src 0 pwl(0 0 215.000n {0*vdd} 215.200n {1*vdd} 235.000n {1*vdd} 235.200n {0*vdd} 255.000n {0*vdd}
+ 255.200n {1*vdd} 275.000n {1*vdd} 275.200n {0*vdd} 295.000n {0*vdd} 295.200n {1*vdd} 315.000n {1*vdd}
+ 315.200n {0*vdd} 335.000n {0*vdd} 335.200n {1*vdd} 355.000n {1*vdd} 355.200n {0*vdd} 375.000n {0*vdd}
+ 375.200n {1*vdd} 395.000n {1*vdd} 395.200n {0*vdd} 415.000n {0*vdd} 415.200n {1*vdd} 435.000n {1*vdd}
+ 435.200n {0*vdd} 455.000n {0*vdd} 455.200n {1*vdd} 475.000n {1*vdd} 475.200n {0*vdd} 495.000n {0*vdd}
+ 495.200n {1*vdd} 515.000n {1*vdd} 515.200n {0*vdd} 835.000n {0*vdd} 835.200n {1*vdd} 855.000n {1*vdd}
+ 855.200n {0*vdd} 875.000n {0*vdd} 875.200n {1*vdd} 895.000n {1*vdd} 895.200n {0*vdd})
rdin12 din12_src din12 200
cdin12 din12 0 5f
vdin11 din11_src 0 pwl(0 0 195.000n {0*vdd} 195.200n {1*vdd} 215.000n {1*vdd} 215.200n {0*vdd} 235.000n {0*vdd}
+ 235.200n {1*vdd} 255.000n {1*vdd} 255.200n {0*vdd} 275.000n {0*vdd} 275.200n {1*vdd} 295.000n {1*vdd}
+ 295.200n {0*vdd} 315.000n {0*vdd} 315.200n {1*vdd} 335.000n {1*vdd} 335.200n {0*vdd} 355.000n {0*vdd}
+ 355.200n {1*vdd} 375.000n {1*vdd} 375.200n {0*vdd} 395.000n {0*vdd} 395.200n {1*vdd} 415.000n {1*vdd}
+ 415.200n {0*vdd} 435.000n {0*vdd} 435.200n {1*vdd} 455.000n {1*vdd} 455.200n {0*vdd} 475.000n {0*vdd}
+ 475.200n {1*vdd} 495.000n {1*vdd} 495.200n {0*vdd} 855.000n {0*vdd} 855.200n {1*vdd} 875.000n {1*vdd}
+ 875.200n {0*vdd} 895.000n {0*vdd} 895.200n {1*vdd} 915.000n {1*vdd} 915.200n {0*vdd})
rdin11 din11_src din11 200
cdin11 din11 0 5f
vdin10 din10_src 0 pwl(0 0 215.000n {0*vdd} 215.200n {1*vdd} 235.000n {1*vdd} 235.200n {0*vdd} 255.000n {0*vdd}
+ 255.200n {1*vdd} 275.000n {1*vdd} 275.200n {0*vdd} 295.000n {0*vdd} 295.200n {1*vdd} 315.000n {1*vdd}
+ 315.200n {0*vdd} 335.000n {0*vdd} 335.200n {1*vdd} 355.000n {1*vdd} 355.200n {0*vdd} 375.000n {0*vdd}
+ 375.200n {1*vdd} 395.000n {1*vdd} 395.200n {0*vdd} 415.000n {0*vdd} 415.200n {1*vdd} 435.000n {1*vdd}
+ 435.200n {0*vdd} 455.000n {0*vdd} 455.200n {1*vdd} 475.000n {1*vdd} 475.200n {0*vdd} 495.000n {0*vdd}
+ 495.200n {1*vdd} 515.000n {1*vdd} 515.200n {0*vdd} 835.000n {0*vdd} 835.200n {1*vdd} 855.000n {1*vdd}
+ 855.200n {0*vdd} 875.000n {0*vdd} 875.200n {1*vdd} 895.000n {1*vdd} 895.200n {0*vdd})
rdin10 din10_src din10 200
cdin10 din10 0 5f
vdin9 din9_src 0 pwl(0 0 195.000n {0*vdd} 195.200n {1*vdd} 215.000n {1*vdd} 215.200n {0*vdd} 235.000n {0*vdd}
+ 235.200n {1*vdd} 255.000n {1*vdd} 255.200n {0*vdd} 275.000n {0*vdd} 275.200n {1*vdd} 295.000n {1*vdd}
+ 295.200n {0*vdd} 315.000n {0*vdd} 315.200n {1*vdd} 335.000n {1*vdd} 335.200n {0*vdd} 355.000n {0*vdd}
+ 355.200n {1*vdd} 375.000n {1*vdd} 375.200n {0*vdd} 395.000n {0*vdd} 395.200n {1*vdd} 415.000n {1*vdd}
+ 415.200n {0*vdd} 435.000n {0*vdd} 435.200n {1*vdd} 455.000n {1*vdd} 455.200n {0*vdd} 475.000n {0*vdd}
+ 475.200n {1*vdd} 495.000n {1*vdd} 495.200n {0*vdd} 855.000n {0*vdd} 855.200n {1*vdd} 875.000n {1*vdd}
+ 875.200n {0*vdd} 895.000n {0*vdd} 895.200n {1*vdd} 915.000n {1*vdd} 915.200n {0*vdd})
rdin9 din9_src din9 200
cdin9 din9 0 5f
vdin8 din8_src 0 pwl(0 0 215.000n {0*vdd} 215.200n {1*vdd} 235.000n {1*vdd} 235.200n {0*vdd} 255.000n {0*vdd}
+ 255.200n {1*vdd} 275.000n {1*vdd} 275.200n {0*vdd} 295.000n {0*vdd} 295.200n {1*vdd} 315.000n {1*vdd}
+ 315.200n {0*vdd} 335.000n {0*vdd} 335.200n {1*vdd} 355.000n {1*vdd} 355.200n {0*vdd} 375.000n {0*vdd}
+ 375.200n {1*vdd} 395.000n {1*vdd} 395.200n {0*vdd} 415.000n {0*vdd} 415.200n {1*vdd} 435.000n {1*vdd}
+ 435.200n {0*vdd} 455.000n {0*vdd} 455.200n {1*vdd} 475.000n {1*vdd} 475.200n {0*vdd} 495.000n {0*vdd}
+ 495.200n {1*vdd} 515.000n {1*vdd} 515.200n {0*vdd} 835.000n {0*vdd} 835.200n {1*vdd} 855.000n {1*vdd}
+ 855.200n {0*vdd} 875.000n {0*vdd} 875.200n {1*vdd} 895.000n {1*vdd} 895.200n {0*vdd})
rdin8 din8_src din8 200
cdin8 din8 0 5f
vdin7 din7_src 0 pwl(0 0 195.000n {0*vdd} 195.200n {1*vdd} 215.000n {1*vdd} 215.200n {0*vdd} 235.000n {0*vdd}
+ 235.200n {1*vdd} 255.000n {1*vdd} 255.200n {0*vdd} 275.000n {0*vdd} 275.200n {1*vdd} 295.000n {1*vdd}
+ 295.200n {0*vdd} 315.000n {0*vdd} 315.200n {1*vdd} 335.000n {1*vdd} 335.200n {0*vdd} 355.000n {0*vdd}
+ 355.200n {1*vdd} 375.000n {1*vdd} 375.200n {0*vdd} 395.000n {0*vdd} 395.200n {1*vdd} 415.000n {1*vdd}
+ 415.200n {0*vdd} 435.000n {0*vdd} 435.200n {1*vdd} 455.000n {1*vdd} 455.200n {0*vdd} 475.000n {0*vdd}
+ 475.200n {1*vdd} 495.000n {1*vdd} 495.200n {0*vdd} 855.000n {0*vdd} 855.200n {1*vdd} 875.000n {1*vdd}
+ 875.200n {0*vdd} 895.000n {0*vdd} 895.200n {1*vdd} 915.000n {1*vdd} 915.200n {0*vdd})
rdin7 din7_src din7 200
cdin7 din7 0 5f
vdin6 din6_src 0 pwl(0 0 215.000n {0*vdd} 215.200n {1*vdd} 235.000n {1*vdd} 235.200n {0*vdd} 255.000n {0*vdd}
+ 255.200n {1*vdd} 275.000n {1*vdd} 275.200n {0*vdd} 295.000n {0*vdd} 295.200n {1*vdd} 315.000n {1*vdd}
+ 315.200n {0*vdd} 335.000n {0*vdd} 335.200n {1*vdd} 355.000n {1*vdd} 355.200n {0*vdd} 375.000n {0*vdd}
+ 375.200n {1*vdd} 395.000n {1*vdd} 395.200n {0*vdd} 415.000n {0*vdd} 415.200n {1*vdd} 435.000n {1*vdd}
+ 435.200n {0*vdd} 455.000n {0*vdd} 455.200n {1*vdd} 475.000n {1*vdd} 475.200n {0*vdd} 495.000n {0*vdd}
+ 495.200n {1*vdd} 515.000n {1*vdd} 515.200n {0*vdd} 835.000n {0*vdd} 835.200n {1*vdd} 855.000n {1*vdd}
+ 855.200n {0*vdd} 875.000n {0*vdd} 875.200n {1*vdd} 895.000n {1*vdd} 895.200n {0*vdd})
rdin6 din6_src din6 200
cdin6 din6 0 5f
vdin5 din5_src 0 pwl(0 0 195.000n {0*vdd} 195.200n {1*vdd} 215.000n {1*vdd} 215.200n {0*vdd} 235.000n {0*vdd}
+ 235.200n {1*vdd} 255.000n {1*vdd} 255.200n {0*vdd} 275.000n {0*vdd} 275.200n {1*vdd} 295.000n {1*vdd}
+ 295.200n {0*vdd} 315.000n {0*vdd} 315.200n {1*vdd} 335.000n {1*vdd} 335.200n {0*vdd} 355.000n {0*vdd}
+ 355.200n {1*vdd} 375.000n {1*vdd} 375.200n {0*vdd} 395.000n {0*vdd} 395.200n {1*vdd} 415.000n {1*vdd}
+ 415.200n {0*vdd} 435.000n {0*vdd} 435.200n {1*vdd} 455.000n {1*vdd} 455.200n {0*vdd} 475.000n {0*vdd}
+ 475.200n {1*vdd} 495.000n {1*vdd} 495.200n {0*vdd} 855.000n {0*vdd} 855.200n {1*vdd} 875.000n {1*vdd}
+ 875.200n {0*vdd} 895.000n {0*vdd} 895.200n {1*vdd} 915.000n {1*vdd} 915.200n {0*vdd})
rdin5 din5_src din5 200
cdin5 din5 0 5f
vdin4 din4_src 0 pwl(0 0 215.000n {0*vdd} 215.200n {1*vdd} 235.000n {1*vdd} 235.200n {0*vdd} 255.000n {0*vdd}
+ 255.200n {1*vdd} 275.000n {1*vdd} 275.200n {0*vdd} 295.000n {0*vdd} 295.200n {1*vdd} 315.000n {1*vdd}
+ 315.200n {0*vdd} 335.000n {0*vdd} 335.200n {1*vdd} 355.000n {1*vdd} 355.200n {0*vdd} 375.000n {0*vdd}
+ 375.200n {1*vdd} 395.000n {1*vdd} 395.200n {0*vdd} 415.000n {0*vdd} 415.200n {1*vdd} 435.000n {1*vdd}
+ 435.200n {0*vdd} 455.000n {0*vdd} 455.200n {1*vdd} 475.000n {1*vdd} 475.200n {0*vdd} 495.000n {0*vdd}
+ 495.200n {1*vdd} 515.000n {1*vdd} 515.200n {0*vdd} 835.000n {0*vdd} 835.200n {1*vdd} 855.000n {1*vdd}
+ 855.200n {0*vdd} 875.000n {0*vdd} 875.200n {1*vdd} 895.000n {1*vdd} 895.200n {0*vdd})
rdin4 din4_src din4 200
cdin4 din4 0 5f
vdin3 din3_src 0 pwl(0 0 195.000n {0*vdd} 195.200n {1*vdd} 215.000n {1*vdd} 215.200n {0*vdd} 235.000n {0*vdd}
+ 235.200n {1*vdd} 255.000n {1*vdd} 255.200n {0*vdd} 275.000n {0*vdd} 275.200n {1*vdd} 295.000n {1*vdd}
+ 295.200n {0*vdd} 315.000n {0*vdd} 315.200n {1*vdd} 335.000n {1*vdd} 335.200n {0*vdd} 355.000n {0*vdd}
+ 355.200n {1*vdd} 375.000n {1*vdd} 375.200n {0*vdd} 395.000n {0*vdd} 395.200n {1*vdd} 415.000n {1*vdd}
+ 415.200n {0*vdd} 435.000n {0*vdd} 435.200n {1*vdd} 455.000n {1*vdd} 455.200n {0*vdd} 475.000n {0*vdd}
+ 475.200n {1*vdd} 495.000n {1*vdd} 495.200n {0*vdd} 855.000n {0*vdd} 855.200n {1*vdd} 875.000n {1*vdd}
+ 875.200n {0*vdd} 895.000n {0*vdd} 895.200n {1*vdd} 915.000n {1*vdd} 915.200n {0*vdd})
rdin3 din3_src din3 200
cdin3 din3 0 5f
vdin2 din2_src 0 pwl(0 0 215.000n {0*vdd} 215.200n {1*vdd} 235.000n {1*vdd} 235.200n {0*vdd} 255.000n {0*vdd}
+ 255.200n {1*vdd} 275.000n {1*vdd} 275.200n {0*vdd} 295.000n {0*vdd} 295.200n {1*vdd} 315.000n {1*vdd}
+ 315.200n {0*vdd} 335.000n {0*vdd} 335.200n {1*vdd} 355.000n {1*vdd} 355.200n {0*vdd} 375.000n {0*vdd}
+ 375.200n {1*vdd} 395.000n {1*vdd} 395.200n {0*vdd} 415.000n {0*vdd} 415.200n {1*vdd} 435.000n {1*vdd}
+ 435.200n {0*vdd} 455.000n {0*vdd} 455.200n {1*vdd} 475.000n {1*vdd} 475.200n {0*vdd} 495.000n {0*vdd}
+ 495.200n {1*vdd} 515.000n {1*vdd} 515.200n {0*vdd} 835.000n {0*vdd} 835.200n {1*vdd} 855.000n {1*vdd}
+ 855.200n {0*vdd} 875.000n {0*vdd} 875.200n {1*vdd} 895.000n {1*vdd} 895.200n {0*vdd})
rdin2 din2_src din2 200
cdin2 din2 0 5f
vdin1 din1_src 0 pwl(0 0 195.000n {0*vdd} 195.200n {1*vdd} 215.000n {1*vdd} 215.200n {0*vdd} 235.000n {0*vdd}
+ 235.200n {1*vdd} 255.000n {1*vdd} 255.200n {0*vdd} 275.000n {0*vdd} 275.200n {1*vdd} 295.000n {1*vdd}
+ 295.200n {0*vdd} 315.000n {0*vdd} 315.200n {1*vdd} 335.000n {1*vdd} 335.200n {0*vdd} 355.000n {0*vdd}
+ 355.200n {1*vdd} 375.000n {1*vdd} 375.200n {0*vdd} 395.000n {0*vdd} 395.200n {1*vdd} 415.000n {1*vdd}
+ 415.200n {0*vdd} 435.000n {0*vdd} 435.200n {1*vdd} 455.000n {1*vdd} 455.200n {0*vdd} 475.000n {0*vdd}
+ 475.200n {1*vdd} 495.000n {1*vdd} 495.200n {0*vdd} 855.000n {0*vdd} 855.200n {1*vdd} 875.000n {1*vdd}
+ 875.200n {0*vdd} 895.000n {0*vdd} 895.200n {1*vdd} 915.000n {1*vdd} 915.200n {0*vdd})
rdin1 din1_src din1 200
cdin1 din1 0 5f
vdin0 din0_src 0 pwl(0 0 215.000n {0*vdd} 215.200n {1*vdd} 235.000n {1*vdd} 235.200n {0*vdd} 255.000n {0*vdd}
+ 255.200n {1*vdd} 275.000n {1*vdd} 275.200n {0*vdd} 295.000n {0*vdd} 295.200n {1*vdd} 315.000n {1*vdd}
+ 315.200n {0*vdd} 335.000n {0*vdd} 335.200n {1*vdd} 355.000n {1*vdd} 355.200n {0*vdd} 375.000n {0*vdd}
+ 375.200n {1*vdd} 395.000n {1*vdd} 395.200n {0*vdd} 415.000n {0*vdd} 415.200n {1*vdd} 435.000n {1*vdd}
+ 435.200n {0*vdd} 455.000n {0*vdd} 455.200n {1*vdd} 475.000n {1*vdd} 475.200n {0*vdd} 495.000n {0*vdd}
+ 495.200n {1*vdd} 515.000n {1*vdd} 515.200n {0*vdd} 835.000n {0*vdd} 835.200n {1*vdd} 855.000n {1*vdd}
+ 855.200n {0*vdd} 875.000n {0*vdd} 875.200n {1*vdd} 895.000n {1*vdd} 895.200n {0*vdd})
rdin0 din0_src din0 200
cdin0 din0 0 5f

* macro
xdut clk rst_n ce we addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdda vddp 0 sram16x16

* output loads, one kit inverter each on a supply of their own
vload vload 0 {vdd}
xload0 dout0 0 0 vload vload load0 sky130_fd_sc_hd__inv_1
xload1 dout1 0 0 vload vload load1 sky130_fd_sc_hd__inv_1
xload2 dout2 0 0 vload vload load2 sky130_fd_sc_hd__inv_1
xload3 dout3 0 0 vload vload load3 sky130_fd_sc_hd__inv_1
xload4 dout4 0 0 vload vload load4 sky130_fd_sc_hd__inv_1
xload5 dout5 0 0 vload vload load5 sky130_fd_sc_hd__inv_1
xload6 dout6 0 0 vload vload load6 sky130_fd_sc_hd__inv_1
xload7 dout7 0 0 vload vload load7 sky130_fd_sc_hd__inv_1
xload8 dout8 0 0 vload vload load8 sky130_fd_sc_hd__inv_1
xload9 dout9 0 0 vload vload load9 sky130_fd_sc_hd__inv_1
xload10 dout10 0 0 vload vload load10 sky130_fd_sc_hd__inv_1
xload11 dout11 0 0 vload vload load11 sky130_fd_sc_hd__inv_1
xload12 dout12 0 0 vload vload load12 sky130_fd_sc_hd__inv_1
xload13 dout13 0 0 vload vload load13 sky130_fd_sc_hd__inv_1
xload14 dout14 0 0 vload vload load14 sky130_fd_sc_hd__inv_1
xload15 dout15 0 0 vload vload load15 sky130_fd_sc_hd__inv_1

.control
save v(clk) v(xdut.xcore.vbl) v(xdut.xcore.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.xcore.xcol0.bl) v(xdut.xcore.xcol0.blb) v(xdut.xcore.xcol1.bl) v(xdut.xcore.xcol1.blb) v(xdut.xcore.xcol2.bl) v(xdut.xcore.xcol2.blb) v(xdut.xcore.xcol3.bl) v(xdut.xcore.xcol3.blb) v(xdut.xcore.xcol4.bl) v(xdut.xcore.xcol4.blb) v(xdut.xcore.xcol5.bl) v(xdut.xcore.xcol5.blb) v(xdut.xcore.xcol6.bl) v(xdut.xcore.xcol6.blb) v(xdut.xcore.xcol7.bl) v(xdut.xcore.xcol7.blb) v(xdut.xcore.xcol8.bl) v(xdut.xcore.xcol8.blb) v(xdut.xcore.xcol9.bl) v(xdut.xcore.xcol9.blb) v(xdut.xcore.xcol10.bl) v(xdut.xcore.xcol10.blb) v(xdut.xcore.xcol11.bl) v(xdut.xcore.xcol11.blb) v(xdut.xcore.xcol12.bl) v(xdut.xcore.xcol12.blb) v(xdut.xcore.xcol13.bl) v(xdut.xcore.xcol13.blb) v(xdut.xcore.xcol14.bl) v(xdut.xcore.xcol14.blb) v(xdut.xcore.xcol15.bl) v(xdut.xcore.xcol15.blb)
tran 1n 1000.0n 0 150p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata macro.txt v(clk) v(xdut.xcore.vbl) v(xdut.xcore.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.xcore.xcol0.bl) v(xdut.xcore.xcol0.blb) v(xdut.xcore.xcol1.bl) v(xdut.xcore.xcol1.blb) v(xdut.xcore.xcol2.bl) v(xdut.xcore.xcol2.blb) v(xdut.xcore.xcol3.bl) v(xdut.xcore.xcol3.blb) v(xdut.xcore.xcol4.bl) v(xdut.xcore.xcol4.blb) v(xdut.xcore.xcol5.bl) v(xdut.xcore.xcol5.blb) v(xdut.xcore.xcol6.bl) v(xdut.xcore.xcol6.blb) v(xdut.xcore.xcol7.bl) v(xdut.xcore.xcol7.blb) v(xdut.xcore.xcol8.bl) v(xdut.xcore.xcol8.blb) v(xdut.xcore.xcol9.bl) v(xdut.xcore.xcol9.blb) v(xdut.xcore.xcol10.bl) v(xdut.xcore.xcol10.blb) v(xdut.xcore.xcol11.bl) v(xdut.xcore.xcol11.blb) v(xdut.xcore.xcol12.bl) v(xdut.xcore.xcol12.blb) v(xdut.xcore.xcol13.bl) v(xdut.xcore.xcol13.blb) v(xdut.xcore.xcol14.bl) v(xdut.xcore.xcol14.blb) v(xdut.xcore.xcol15.bl) v(xdut.xcore.xcol15.blb)
rusage all
.endc

.end
