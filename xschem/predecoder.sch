v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {predecoder  2 to 4 row predecoder, NOR2 outputs} -400 -720 0 0 0.5 0.5 {}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=a0}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=a1}
C {opin.sym} -340 -600 0 0 {name=p2 lab=y0}
C {opin.sym} -340 -560 0 0 {name=p3 lab=y1}
C {opin.sym} -340 -520 0 0 {name=p4 lab=y2}
C {opin.sym} -340 -480 0 0 {name=p5 lab=y3}
C {iopin.sym} -240 -600 0 0 {name=p6 lab=vddp}
C {iopin.sym} -240 -560 0 0 {name=p7 lab=vss}

T {address inverters} 0 -380 0 0 0.3 0.3 {}
T {y0, NOR of a0 and a1} 800 -380 0 0 0.3 0.3 {}
T {y1, NOR of a0_b and a1} 1320 -380 0 0 0.3 0.3 {}
T {y2, NOR of a0 and a1_b} 1840 -380 0 0 0.3 0.3 {}
T {y3, NOR of a0_b and a1_b} 2360 -380 0 0 0.3 0.3 {}

N -200 -300 20 -300 {lab=vddp}
N 20 -300 420 -300 {lab=vddp}
N 420 -300 820 -300 {lab=vddp}
N 820 -300 1340 -300 {lab=vddp}
N 1340 -300 1860 -300 {lab=vddp}
N 1860 -300 2380 -300 {lab=vddp}
C {lab_pin.sym} -200 -300 0 0 {name=l1 sig_type=std_logic lab=vddp}
N -200 200 20 200 {lab=vss}
N 20 200 420 200 {lab=vss}
N 420 200 820 200 {lab=vss}
N 820 200 1080 200 {lab=vss}
N 1080 200 1340 200 {lab=vss}
N 1340 200 1600 200 {lab=vss}
N 1600 200 1860 200 {lab=vss}
N 1860 200 2120 200 {lab=vss}
N 2120 200 2380 200 {lab=vss}
N 2380 200 2640 200 {lab=vss}
C {lab_pin.sym} -200 200 0 0 {name=l2 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2
L=0.15
W=0.84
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
N 20 -300 20 -130 {lab=vddp}
N 20 -100 90 -100 {lab=vddp}
C {lab_pin.sym} 90 -100 0 1 {name=l3 sig_type=std_logic lab=vddp}
T {0.84 / 0.15
unit-size stage} 150 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1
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
model=nfet_01v8
spiceprefix=X
}
N 20 90 20 200 {lab=vss}
N 20 60 90 60 {lab=vss}
C {lab_pin.sym} 90 60 0 1 {name=l4 sig_type=std_logic lab=vss}
T {0.42 / 0.15
unit-size stage} 150 48 0 0 0.2 0.2 {}
N -20 -100 -60 -100 {lab=a0}
N -60 -100 -60 -20 {lab=a0}
N -60 -20 -60 60 {lab=a0}
N -60 60 -20 60 {lab=a0}
N -60 -20 -100 -20 {lab=a0}
C {lab_pin.sym} -100 -20 0 0 {name=l5 sig_type=std_logic lab=a0}
N 20 -70 20 -20 {lab=a0_b}
N 20 -20 20 30 {lab=a0_b}
N 20 -20 120 -20 {lab=a0_b}
C {lab_pin.sym} 120 -20 0 1 {name=l6 sig_type=std_logic lab=a0_b}

C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M4
L=0.15
W=0.84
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
N 420 -300 420 -130 {lab=vddp}
N 420 -100 490 -100 {lab=vddp}
C {lab_pin.sym} 490 -100 0 1 {name=l7 sig_type=std_logic lab=vddp}
T {0.84 / 0.15
unit-size stage} 550 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M3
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
model=nfet_01v8
spiceprefix=X
}
N 420 90 420 200 {lab=vss}
N 420 60 490 60 {lab=vss}
C {lab_pin.sym} 490 60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.42 / 0.15
unit-size stage} 550 48 0 0 0.2 0.2 {}
N 380 -100 340 -100 {lab=a1}
N 340 -100 340 -20 {lab=a1}
N 340 -20 340 60 {lab=a1}
N 340 60 380 60 {lab=a1}
N 340 -20 300 -20 {lab=a1}
C {lab_pin.sym} 300 -20 0 0 {name=l9 sig_type=std_logic lab=a1}
N 420 -70 420 -20 {lab=a1_b}
N 420 -20 420 30 {lab=a1_b}
N 420 -20 520 -20 {lab=a1_b}
C {lab_pin.sym} 520 -20 0 1 {name=l10 sig_type=std_logic lab=a1_b}

C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M5
L=0.15
W=1.68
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
N 820 -300 820 -230 {lab=vddp}
N 780 -200 740 -200 {lab=a0}
C {lab_pin.sym} 740 -200 0 0 {name=l11 sig_type=std_logic lab=a0}
N 820 -200 890 -200 {lab=vddp}
C {lab_pin.sym} 890 -200 0 1 {name=l12 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
series pair, doubled for the stack} 950 -212 0 0 0.2 0.2 {}
N 820 -170 820 -150 {lab=y0_s}
N 820 -150 820 -130 {lab=y0_s}
C {lab_pin.sym} 820 -150 0 1 {name=l13 sig_type=std_logic lab=y0_s}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M6
L=0.15
W=1.68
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
N 780 -100 740 -100 {lab=a1}
C {lab_pin.sym} 740 -100 0 0 {name=l14 sig_type=std_logic lab=a1}
N 820 -100 890 -100 {lab=vddp}
C {lab_pin.sym} 890 -100 0 1 {name=l15 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
series pair, doubled for the stack} 950 -112 0 0 0.2 0.2 {}
N 820 -70 820 -20 {lab=y0}
N 820 -20 820 50 {lab=y0}
N 820 -20 1080 -20 {lab=y0}
N 1080 -20 1080 50 {lab=y0}
N 1080 -20 1200 -20 {lab=y0}
C {lab_pin.sym} 1200 -20 0 1 {name=l16 sig_type=std_logic lab=y0}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=M7
L=0.15
W=0.84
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
N 780 80 740 80 {lab=a0}
C {lab_pin.sym} 740 80 0 0 {name=l17 sig_type=std_logic lab=a0}
N 820 80 890 80 {lab=vss}
C {lab_pin.sym} 890 80 0 1 {name=l18 sig_type=std_logic lab=vss}
N 820 110 820 200 {lab=vss}
T {0.84 / 0.15
load is four NAND3 inputs
and the row wire} 830 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 80 0 0 {name=M8
L=0.15
W=0.84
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
N 1040 80 1000 80 {lab=a1}
C {lab_pin.sym} 1000 80 0 0 {name=l19 sig_type=std_logic lab=a1}
N 1080 80 1150 80 {lab=vss}
C {lab_pin.sym} 1150 80 0 1 {name=l20 sig_type=std_logic lab=vss}
N 1080 110 1080 200 {lab=vss}
T {0.84 / 0.15
load is four NAND3 inputs
and the row wire} 1090 115 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1320 -200 0 0 {name=M9
L=0.15
W=1.68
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
N 1340 -300 1340 -230 {lab=vddp}
N 1300 -200 1260 -200 {lab=a0_b}
C {lab_pin.sym} 1260 -200 0 0 {name=l21 sig_type=std_logic lab=a0_b}
N 1340 -200 1410 -200 {lab=vddp}
C {lab_pin.sym} 1410 -200 0 1 {name=l22 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
series pair, doubled for the stack} 1470 -212 0 0 0.2 0.2 {}
N 1340 -170 1340 -150 {lab=y1_s}
N 1340 -150 1340 -130 {lab=y1_s}
C {lab_pin.sym} 1340 -150 0 1 {name=l23 sig_type=std_logic lab=y1_s}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -100 0 0 {name=M10
L=0.15
W=1.68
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
N 1300 -100 1260 -100 {lab=a1}
C {lab_pin.sym} 1260 -100 0 0 {name=l24 sig_type=std_logic lab=a1}
N 1340 -100 1410 -100 {lab=vddp}
C {lab_pin.sym} 1410 -100 0 1 {name=l25 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
series pair, doubled for the stack} 1470 -112 0 0 0.2 0.2 {}
N 1340 -70 1340 -20 {lab=y1}
N 1340 -20 1340 50 {lab=y1}
N 1340 -20 1600 -20 {lab=y1}
N 1600 -20 1600 50 {lab=y1}
N 1600 -20 1720 -20 {lab=y1}
C {lab_pin.sym} 1720 -20 0 1 {name=l26 sig_type=std_logic lab=y1}
C {sky130_fd_pr/nfet_01v8.sym} 1320 80 0 0 {name=M11
L=0.15
W=0.84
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
N 1300 80 1260 80 {lab=a0_b}
C {lab_pin.sym} 1260 80 0 0 {name=l27 sig_type=std_logic lab=a0_b}
N 1340 80 1410 80 {lab=vss}
C {lab_pin.sym} 1410 80 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1340 110 1340 200 {lab=vss}
T {0.84 / 0.15
load is four NAND3 inputs
and the row wire} 1350 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 80 0 0 {name=M12
L=0.15
W=0.84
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
N 1560 80 1520 80 {lab=a1}
C {lab_pin.sym} 1520 80 0 0 {name=l29 sig_type=std_logic lab=a1}
N 1600 80 1670 80 {lab=vss}
C {lab_pin.sym} 1670 80 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1600 110 1600 200 {lab=vss}
T {0.84 / 0.15
load is four NAND3 inputs
and the row wire} 1610 115 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1840 -200 0 0 {name=M13
L=0.15
W=1.68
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
N 1860 -300 1860 -230 {lab=vddp}
N 1820 -200 1780 -200 {lab=a0}
C {lab_pin.sym} 1780 -200 0 0 {name=l31 sig_type=std_logic lab=a0}
N 1860 -200 1930 -200 {lab=vddp}
C {lab_pin.sym} 1930 -200 0 1 {name=l32 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
series pair, doubled for the stack} 1990 -212 0 0 0.2 0.2 {}
N 1860 -170 1860 -150 {lab=y2_s}
N 1860 -150 1860 -130 {lab=y2_s}
C {lab_pin.sym} 1860 -150 0 1 {name=l33 sig_type=std_logic lab=y2_s}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -100 0 0 {name=M14
L=0.15
W=1.68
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
N 1820 -100 1780 -100 {lab=a1_b}
C {lab_pin.sym} 1780 -100 0 0 {name=l34 sig_type=std_logic lab=a1_b}
N 1860 -100 1930 -100 {lab=vddp}
C {lab_pin.sym} 1930 -100 0 1 {name=l35 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
series pair, doubled for the stack} 1990 -112 0 0 0.2 0.2 {}
N 1860 -70 1860 -20 {lab=y2}
N 1860 -20 1860 50 {lab=y2}
N 1860 -20 2120 -20 {lab=y2}
N 2120 -20 2120 50 {lab=y2}
N 2120 -20 2240 -20 {lab=y2}
C {lab_pin.sym} 2240 -20 0 1 {name=l36 sig_type=std_logic lab=y2}
C {sky130_fd_pr/nfet_01v8.sym} 1840 80 0 0 {name=M15
L=0.15
W=0.84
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
N 1820 80 1780 80 {lab=a0}
C {lab_pin.sym} 1780 80 0 0 {name=l37 sig_type=std_logic lab=a0}
N 1860 80 1930 80 {lab=vss}
C {lab_pin.sym} 1930 80 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1860 110 1860 200 {lab=vss}
T {0.84 / 0.15
load is four NAND3 inputs
and the row wire} 1870 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=M16
L=0.15
W=0.84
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
N 2080 80 2040 80 {lab=a1_b}
C {lab_pin.sym} 2040 80 0 0 {name=l39 sig_type=std_logic lab=a1_b}
N 2120 80 2190 80 {lab=vss}
C {lab_pin.sym} 2190 80 0 1 {name=l40 sig_type=std_logic lab=vss}
N 2120 110 2120 200 {lab=vss}
T {0.84 / 0.15
load is four NAND3 inputs
and the row wire} 2130 115 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2360 -200 0 0 {name=M17
L=0.15
W=1.68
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
N 2380 -300 2380 -230 {lab=vddp}
N 2340 -200 2300 -200 {lab=a0_b}
C {lab_pin.sym} 2300 -200 0 0 {name=l41 sig_type=std_logic lab=a0_b}
N 2380 -200 2450 -200 {lab=vddp}
C {lab_pin.sym} 2450 -200 0 1 {name=l42 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
series pair, doubled for the stack} 2510 -212 0 0 0.2 0.2 {}
N 2380 -170 2380 -150 {lab=y3_s}
N 2380 -150 2380 -130 {lab=y3_s}
C {lab_pin.sym} 2380 -150 0 1 {name=l43 sig_type=std_logic lab=y3_s}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -100 0 0 {name=M18
L=0.15
W=1.68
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
N 2340 -100 2300 -100 {lab=a1_b}
C {lab_pin.sym} 2300 -100 0 0 {name=l44 sig_type=std_logic lab=a1_b}
N 2380 -100 2450 -100 {lab=vddp}
C {lab_pin.sym} 2450 -100 0 1 {name=l45 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
series pair, doubled for the stack} 2510 -112 0 0 0.2 0.2 {}
N 2380 -70 2380 -20 {lab=y3}
N 2380 -20 2380 50 {lab=y3}
N 2380 -20 2640 -20 {lab=y3}
N 2640 -20 2640 50 {lab=y3}
N 2640 -20 2760 -20 {lab=y3}
C {lab_pin.sym} 2760 -20 0 1 {name=l46 sig_type=std_logic lab=y3}
C {sky130_fd_pr/nfet_01v8.sym} 2360 80 0 0 {name=M19
L=0.15
W=0.84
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
N 2340 80 2300 80 {lab=a0_b}
C {lab_pin.sym} 2300 80 0 0 {name=l47 sig_type=std_logic lab=a0_b}
N 2380 80 2450 80 {lab=vss}
C {lab_pin.sym} 2450 80 0 1 {name=l48 sig_type=std_logic lab=vss}
N 2380 110 2380 200 {lab=vss}
T {0.84 / 0.15
load is four NAND3 inputs
and the row wire} 2390 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 80 0 0 {name=M20
L=0.15
W=0.84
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
N 2600 80 2560 80 {lab=a1_b}
C {lab_pin.sym} 2560 80 0 0 {name=l49 sig_type=std_logic lab=a1_b}
N 2640 80 2710 80 {lab=vss}
C {lab_pin.sym} 2710 80 0 1 {name=l50 sig_type=std_logic lab=vss}
N 2640 110 2640 200 {lab=vss}
T {0.84 / 0.15
load is four NAND3 inputs
and the row wire} 2650 115 0 0 0.2 0.2 {}
