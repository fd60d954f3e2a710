v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sense_amp} -320 -640 0 0 0.5 0.5 {}
T {StrongARM sense amplifier with kept output} -320 -600 0 0 0.3 0.3 {}
C {ipin.sym} -260 -520 0 0 {name=p0 lab=bl}
C {ipin.sym} -260 -490 0 0 {name=p1 lab=blb}
C {ipin.sym} -260 -460 0 0 {name=p2 lab=sae}
C {opin.sym} -300 -430 0 0 {name=p3 lab=q}
C {opin.sym} -300 -400 0 0 {name=p4 lab=s}
C {opin.sym} -300 -370 0 0 {name=p5 lab=r}
C {opin.sym} -300 -340 0 0 {name=p6 lab=set_b}
C {opin.sym} -300 -310 0 0 {name=p7 lab=rst_b}
C {iopin.sym} -300 -280 0 0 {name=p8 lab=vddp}
C {iopin.sym} -300 -250 0 0 {name=p9 lab=vss}

N 160 0 2960 0 {lab=vddp}
C {lab_pin.sym} 160 0 0 0 {name=l1 sig_type=std_logic lab=vddp}
N 160 720 2960 720 {lab=vss}
C {lab_pin.sym} 160 720 0 0 {name=l2 sig_type=std_logic lab=vss}

T {StrongARM latch and reset} 200 -80 0 0 0.3 0.3 {}
N 240 0 240 70 {lab=vddp}
N 440 0 440 70 {lab=vddp}
N 860 0 860 70 {lab=vddp}
N 1060 0 1060 70 {lab=vddp}
N 440 130 440 290 {lab=set_b}
N 860 130 860 290 {lab=rst_b}
N 400 100 400 320 {lab=rst_b}
N 900 100 900 320 {lab=set_b}
N 440 190 900 190 {lab=set_b}
N 860 230 400 230 {lab=rst_b}
N 240 130 240 160 {lab=set_b}
N 240 160 440 160 {lab=set_b}
C {lab_pin.sym} 240 160 0 0 {name=l3 sig_type=std_logic lab=set_b}
N 1060 130 1060 160 {lab=rst_b}
N 1060 160 860 160 {lab=rst_b}
C {lab_pin.sym} 1060 160 0 1 {name=l4 sig_type=std_logic lab=rst_b}
N 440 350 440 410 {lab=xp}
N 440 380 360 380 {lab=xp}
C {lab_pin.sym} 360 380 0 0 {name=l5 sig_type=std_logic lab=xp}
N 860 350 860 410 {lab=xn}
N 860 380 940 380 {lab=xn}
C {lab_pin.sym} 940 380 0 1 {name=l6 sig_type=std_logic lab=xn}
N 440 470 440 540 {lab=tail}
N 860 470 860 540 {lab=tail}
N 440 540 860 540 {lab=tail}
N 650 540 650 590 {lab=tail}
N 520 540 520 570 {lab=tail}
C {lab_pin.sym} 520 570 0 0 {name=l7 sig_type=std_logic lab=tail}
N 650 650 650 720 {lab=vss}
N 100 440 400 440 {lab=bl}
C {lab_pin.sym} 100 440 0 0 {name=l8 sig_type=std_logic lab=bl}
N 900 440 1200 440 {lab=blb}
C {lab_pin.sym} 1200 440 0 1 {name=l9 sig_type=std_logic lab=blb}

C {sky130_fd_pr/pfet_01v8.sym} 220 100 0 0 {name=MR1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {0.42 / 0.15 reset
minimum, light load} 250 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 100 0 0 {name=l10 sig_type=std_logic lab=sae}
N 240 100 340 100 {lab=vddp}
C {lab_pin.sym} 340 100 0 1 {name=l11 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=M5
L=0.34
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {1.5 / 0.34, 0.5 um2
narrow to load set_b little} 450 20 0 0 0.2 0.2 {}
N 440 100 540 100 {lab=vddp}
C {lab_pin.sym} 540 100 0 1 {name=l12 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 1 {name=M6
L=0.34
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {1.5 / 0.34, 0.5 um2
narrow to load rst_b little} 850 20 0 1 0.2 0.2 {}
N 860 100 760 100 {lab=vddp}
C {lab_pin.sym} 760 100 0 0 {name=l13 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/pfet_01v8.sym} 1080 100 0 1 {name=MR2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {0.42 / 0.15 reset
minimum, light load} 1050 20 0 1 0.2 0.2 {}
C {lab_pin.sym} 1100 100 0 1 {name=l14 sig_type=std_logic lab=sae}
N 1060 100 960 100 {lab=vddp}
C {lab_pin.sym} 960 100 0 0 {name=l15 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 320 0 0 {name=M3
L=0.25
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {2 / 0.25 lvt, 0.5 um2
lvt so it conducts sooner} 450 346 0 0 0.2 0.2 {}
N 440 320 540 320 {lab=vss}
C {lab_pin.sym} 540 320 0 1 {name=l16 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 320 0 1 {name=M4
L=0.25
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {2 / 0.25 lvt, 0.5 um2
lvt so it conducts sooner} 850 346 0 1 0.2 0.2 {}
N 860 320 760 320 {lab=vss}
C {lab_pin.sym} 760 320 0 0 {name=l17 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 440 0 0 {name=M1
L=0.3
W=5.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {5 / 0.3 lvt, nf = 2
on the bitlines 1.5 um2
holds 5.9 mV offset sigma,
L = 0.3 is the quickest shape} 450 466 0 0 0.2 0.2 {}
N 440 440 540 440 {lab=vss}
C {lab_pin.sym} 540 440 0 1 {name=l18 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 440 0 1 {name=M2
L=0.3
W=5.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {5 / 0.3 lvt, nf = 2
on the bitlines 1.5 um2
holds 5.9 mV offset sigma,
L = 0.3 is the quickest shape} 850 466 0 1 0.2 0.2 {}
N 860 440 760 440 {lab=vss}
C {lab_pin.sym} 760 440 0 0 {name=l19 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 630 620 0 0 {name=MT
L=0.15
W=4.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {4 / 0.15 tail, nf = 2
the pair's sources stay close to ground} 660 654 0 0 0.2 0.2 {}
C {lab_pin.sym} 610 620 0 0 {name=l20 sig_type=std_logic lab=sae}
N 650 620 750 620 {lab=vss}
C {lab_pin.sym} 750 620 0 1 {name=l21 sig_type=std_logic lab=vss}

T {charge return} 110 380 0 0 0.3 0.3 {}
N 260 440 260 510 {lab=bl}
N 260 570 260 590 {lab=bl}
N 160 590 260 590 {lab=bl}
N 160 440 160 590 {lab=bl}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 540 0 0 {name=MC1
L=0.5
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {2 / 0.5 lvt, 1 um2 of gate
puts channel charge of the
pair back on bl} 170 604 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 540 0 0 {name=l22 sig_type=std_logic lab=sae}
N 260 540 380 540 {lab=vss}
C {lab_pin.sym} 380 540 0 1 {name=l23 sig_type=std_logic lab=vss}

T {charge return} 1190 380 0 1 0.3 0.3 {}
N 1040 440 1040 510 {lab=blb}
N 1040 570 1040 590 {lab=blb}
N 1040 590 1140 590 {lab=blb}
N 1140 440 1140 590 {lab=blb}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 540 0 1 {name=MC2
L=0.5
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {2 / 0.5 lvt, as MC1} 1140 604 0 1 0.2 0.2 {}
C {lab_pin.sym} 1080 540 0 1 {name=l24 sig_type=std_logic lab=sae}
N 1040 540 920 540 {lab=vss}
C {lab_pin.sym} 920 540 0 0 {name=l25 sig_type=std_logic lab=vss}

T {output inverters} 1260 -80 0 0 0.3 0.3 {}
N 1320 0 1320 70 {lab=vddp}
N 1320 650 1320 720 {lab=vss}
N 1320 130 1320 590 {lab=s}
N 1280 100 1280 620 {lab=set_b}
N 1200 280 1280 280 {lab=set_b}
C {lab_pin.sym} 1200 280 0 0 {name=l26 sig_type=std_logic lab=set_b}
N 1320 360 1400 360 {lab=s}
C {lab_pin.sym} 1400 360 0 1 {name=l27 sig_type=std_logic lab=s}
N 1620 0 1620 70 {lab=vddp}
N 1620 650 1620 720 {lab=vss}
N 1620 130 1620 590 {lab=r}
N 1580 100 1580 620 {lab=rst_b}
N 1500 280 1580 280 {lab=rst_b}
C {lab_pin.sym} 1500 280 0 0 {name=l28 sig_type=std_logic lab=rst_b}
N 1620 360 1700 360 {lab=r}
C {lab_pin.sym} 1700 360 0 1 {name=l29 sig_type=std_logic lab=r}

C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MSP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {0.42 / 0.15, against a 1 um nfet
low threshold: switches only
on a clear decision} 1330 8 0 0 0.2 0.2 {}
N 1320 100 1420 100 {lab=vddp}
C {lab_pin.sym} 1420 100 0 1 {name=l30 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 1300 620 0 0 {name=MSN
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {1 / 0.15, holds s low
while set_b and rst_b
sag together} 1330 654 0 0 0.2 0.2 {}
N 1320 620 1420 620 {lab=vss}
C {lab_pin.sym} 1420 620 0 1 {name=l31 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MRP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {0.42 / 0.15, as MSP} 1630 20 0 0 0.2 0.2 {}
N 1620 100 1720 100 {lab=vddp}
C {lab_pin.sym} 1720 100 0 1 {name=l32 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 1600 620 0 0 {name=MRN
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {1 / 0.15, as MSN} 1630 654 0 0 0.2 0.2 {}
N 1620 620 1720 620 {lab=vss}
C {lab_pin.sym} 1720 620 0 1 {name=l33 sig_type=std_logic lab=vss}

T {output drivers} 1860 -80 0 0 0.3 0.3 {}
N 1920 0 1920 70 {lab=vddp}
N 1920 650 1920 720 {lab=vss}
N 1920 130 1920 590 {lab=q}
N 1920 260 2000 260 {lab=q}
C {lab_pin.sym} 2000 260 0 1 {name=l34 sig_type=std_logic lab=q}
N 2220 0 2220 70 {lab=vddp}
N 2220 650 2220 720 {lab=vss}
N 2220 130 2220 590 {lab=qx}
N 2220 260 2300 260 {lab=qx}
C {lab_pin.sym} 2300 260 0 1 {name=l35 sig_type=std_logic lab=qx}

C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MQP
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {1.5 / 0.15
single stage after set_b,
drives 20 fF} 1930 8 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 100 0 0 {name=l36 sig_type=std_logic lab=set_b}
N 1920 100 2020 100 {lab=vddp}
C {lab_pin.sym} 2020 100 0 1 {name=l37 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 1900 620 0 0 {name=MQN
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {1 / 0.15
discharges q when
rst_b drops} 1930 654 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 620 0 0 {name=l38 sig_type=std_logic lab=r}
N 1920 620 2020 620 {lab=vss}
C {lab_pin.sym} 2020 620 0 1 {name=l39 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MXP
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {1.5 / 0.15
as MQP, on rst_b} 2230 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 100 0 0 {name=l40 sig_type=std_logic lab=rst_b}
N 2220 100 2320 100 {lab=vddp}
C {lab_pin.sym} 2320 100 0 1 {name=l41 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 2200 620 0 0 {name=MXN
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {1 / 0.15, as MQN} 2230 654 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 620 0 0 {name=l42 sig_type=std_logic lab=s}
N 2220 620 2320 620 {lab=vss}
C {lab_pin.sym} 2320 620 0 1 {name=l43 sig_type=std_logic lab=vss}

T {keeper} 2460 -80 0 0 0.3 0.3 {}
N 2520 0 2520 70 {lab=vddp}
N 2520 650 2520 720 {lab=vss}
N 2520 130 2520 590 {lab=q}
N 2480 100 2480 620 {lab=qx}
N 2820 0 2820 70 {lab=vddp}
N 2820 650 2820 720 {lab=vss}
N 2820 130 2820 590 {lab=qx}
N 2780 100 2780 620 {lab=q}
N 1920 340 2520 340 {lab=q}
N 2520 340 2780 340 {lab=q}
N 2220 400 2480 400 {lab=qx}
N 2480 400 2820 400 {lab=qx}

C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=MKP1
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {0.42 / 0.3, weak
the drivers overpower it} 2530 20 0 0 0.2 0.2 {}
N 2520 100 2620 100 {lab=vddp}
C {lab_pin.sym} 2620 100 0 1 {name=l44 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 2500 620 0 0 {name=MKN1
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {0.42 / 0.3, weak
the drivers overpower it} 2530 654 0 0 0.2 0.2 {}
N 2520 620 2620 620 {lab=vss}
C {lab_pin.sym} 2620 620 0 1 {name=l45 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=MKP2
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {0.42 / 0.3, weak
the drivers overpower it} 2830 20 0 0 0.2 0.2 {}
N 2820 100 2920 100 {lab=vddp}
C {lab_pin.sym} 2920 100 0 1 {name=l46 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 2800 620 0 0 {name=MKN2
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {0.42 / 0.3, weak
the drivers overpower it} 2830 654 0 0 0.2 0.2 {}
N 2820 620 2920 620 {lab=vss}
C {lab_pin.sym} 2920 620 0 1 {name=l47 sig_type=std_logic lab=vss}

T {inner node equalizer} 3060 -80 0 0 0.3 0.3 {}
N 3140 300 3140 330 {lab=xn}
C {lab_pin.sym} 3140 300 0 1 {name=l48 sig_type=std_logic lab=xn}
N 3140 390 3140 420 {lab=xp}
C {lab_pin.sym} 3140 420 0 1 {name=l49 sig_type=std_logic lab=xp}
C {lab_pin.sym} 3100 360 0 0 {name=l50 sig_type=std_logic lab=sae}
N 3140 360 3240 360 {lab=vddp}
C {lab_pin.sym} 3240 360 0 1 {name=l51 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 360 0 0 {name=MEQ
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {0.42 / 0.35 lvt, on while sae is low
equalizes xp and xn between reads,
so no decision leaves its mark
on the next; lvt because xp and xn
sit near 0.9 V, where a standard
pfet is barely on at ss -40 C} 3150 440 0 0 0.2 0.2 {}

T {xp and xn have no reset to vddp. They precharge through the latch
nfets to a threshold below vddp, so the input pair need not pull them
down from the rail before the latch turns on. That precharge stalls
with up to 80 mV between them left from the previous decision, which
kicked the pair by several mV toward the previous data, so MEQ joins
them while sae is low.} 160 780 0 0 0.2 0.2 {}

T {MC1 and MC2 are gate capacitors from sae onto the inputs. As the tail
turns on, the input channels draw their charge from the bitlines and pull
them down, and the sae edge gives part of that charge back to both inputs
alike. Halved to 1 / 0.5 they slowed access at ss_cold from 4.44 to
5.19 ns with the 5 / 0.3 pair, so they stay at 2 / 0.5.} 160 910 0 0 0.2 0.2 {}

T {set_b and rst_b are ports only so that benches can probe them. Inside
the block they drive equal inverters and equal pfet drivers and nothing
else. The restore drivers in col_write take s and r from the inverters,
because 10 to 11 fF of column wire on set_b and rst_b slowed the decision
and raised the offset sigma at fs_cold (14.5 mV against 11.9 mV with that
wire taken out of the extracted netlist). A NAND SR latch on these nodes
loaded them by the state of its own stacks, which gave the amplifier a
7 mV hysteresis toward the previous read. The kept pair q and qx holds
the result while sae is low. In a slow decision set_b and rst_b fall
together part way, and inverters switching near mid-supply raised s and
r both and opened the restore on both bitlines, so their threshold sits
low.} 1260 780 0 0 0.2 0.2 {}
