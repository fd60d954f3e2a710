v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wl_timing  wordline and sense enable timing from a replica delay} -400 -480 0 0 0.5 0.5 {}
C {ipin.sym} -400 -360 0 0 {name=p0 lab=wl_en}
C {ipin.sym} -400 -320 0 0 {name=p1 lab=rd_en}
C {opin.sym} -340 -360 0 0 {name=p2 lab=wle}
C {opin.sym} -340 -320 0 0 {name=p3 lab=sae}
C {iopin.sym} -240 -360 0 0 {name=p4 lab=vddp}
C {iopin.sym} -240 -320 0 0 {name=p5 lab=vss}

T {address inverter replica} -60 -60 0 0 0.3 0.3 {}
T {replica NOR2} 660 -60 0 0 0.3 0.3 {}
T {predecoded line load} 1180 -60 0 0 0.3 0.3 {}
T {address lag margin} 1540 -60 0 0 0.3 0.3 {}
T {replica row, dummy wordline} 2260 -60 0 0 0.3 0.3 {}
T {bitline signal time} 3640 -60 0 0 0.3 0.3 {}

N -140 0 20 0 {lab=vddp}
N 20 0 380 0 {lab=vddp}
N 380 0 740 0 {lab=vddp}
N 740 0 1260 0 {lab=vddp}
N 1260 0 1620 0 {lab=vddp}
N 1620 0 1980 0 {lab=vddp}
N 1980 0 2340 0 {lab=vddp}
N 2340 0 2740 0 {lab=vddp}
N 2740 0 3720 0 {lab=vddp}
N 3720 0 4080 0 {lab=vddp}
C {lab_pin.sym} -140 0 0 0 {name=l101 sig_type=std_logic lab=vddp}
N -140 600 20 600 {lab=vss}
N 20 600 380 600 {lab=vss}
N 380 600 740 600 {lab=vss}
N 740 600 1000 600 {lab=vss}
N 1000 600 1260 600 {lab=vss}
N 1260 600 1620 600 {lab=vss}
N 1620 600 1980 600 {lab=vss}
N 1980 600 2340 600 {lab=vss}
N 2340 600 2740 600 {lab=vss}
N 2740 600 3100 600 {lab=vss}
N 3100 600 3360 600 {lab=vss}
N 3360 600 3720 600 {lab=vss}
N 3720 600 4080 600 {lab=vss}
C {lab_pin.sym} -140 600 0 0 {name=l102 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M2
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
N 20 100 90 100 {lab=vddp}
C {lab_pin.sym} 90 100 0 1 {name=l103 sig_type=std_logic lab=vddp}
T {0.84 / 0.15
address inverter size} 150 88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M1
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
N 20 500 90 500 {lab=vss}
C {lab_pin.sym} 90 500 0 1 {name=l104 sig_type=std_logic lab=vss}
T {0.42 / 0.15
address inverter size} 150 488 0 0 0.2 0.2 {}
N 20 0 20 70 {lab=vddp}
N 20 130 20 200 {lab=r1}
N 20 200 20 300 {lab=r1}
C {lab_pin.sym} 20 200 0 1 {name=l105 sig_type=std_logic lab=r1}
N 20 300 20 470 {lab=r1}
N 20 530 20 600 {lab=vss}
N -20 100 -60 100 {lab=wl_en}
N -60 100 -60 300 {lab=wl_en}
N -60 300 -60 500 {lab=wl_en}
N -60 500 -20 500 {lab=wl_en}
N -100 300 -60 300 {lab=wl_en}
C {lab_pin.sym} -100 300 0 0 {name=l106 sig_type=std_logic lab=wl_en}
N 20 300 300 300 {lab=r1}

C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=M4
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
N 380 0 380 70 {lab=vddp}
N 380 130 380 150 {lab=vddp}
C {lab_pin.sym} 380 150 0 1 {name=l107 sig_type=std_logic lab=vddp}
N 380 100 450 100 {lab=vddp}
C {lab_pin.sym} 450 100 0 1 {name=l108 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
second NOR load} 510 88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 500 0 0 {name=M3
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
N 380 470 380 450 {lab=vss}
C {lab_pin.sym} 380 450 0 1 {name=l109 sig_type=std_logic lab=vss}
N 380 500 450 500 {lab=vss}
C {lab_pin.sym} 450 500 0 1 {name=l110 sig_type=std_logic lab=vss}
N 380 530 380 600 {lab=vss}
T {0.84 / 0.15
second NOR load} 390 535 0 0 0.2 0.2 {}
N 340 100 300 100 {lab=r1}
N 300 100 300 300 {lab=r1}
N 300 300 300 500 {lab=r1}
N 300 500 340 500 {lab=r1}
N 300 300 660 300 {lab=r1}

C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=M5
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
N 740 0 740 70 {lab=vddp}
N 700 100 660 100 {lab=vss}
C {lab_pin.sym} 660 100 0 0 {name=l111 sig_type=std_logic lab=vss}
N 740 100 810 100 {lab=vddp}
C {lab_pin.sym} 810 100 0 1 {name=l112 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
always on, keeps the predecoder stack} 870 88 0 0 0.2 0.2 {}
N 740 130 740 150 {lab=r2_s}
N 740 150 740 170 {lab=r2_s}
C {lab_pin.sym} 740 150 0 1 {name=l113 sig_type=std_logic lab=r2_s}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M6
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
N 740 200 810 200 {lab=vddp}
C {lab_pin.sym} 810 200 0 1 {name=l114 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
copy of a predecoder pull-up} 870 188 0 0 0.2 0.2 {}
N 740 230 740 260 {lab=r2}
N 740 260 740 300 {lab=r2}
C {lab_pin.sym} 740 260 0 1 {name=l115 sig_type=std_logic lab=r2}
N 740 300 740 470 {lab=r2}
N 740 300 1000 300 {lab=r2}
N 1000 300 1000 470 {lab=r2}
N 1000 300 1180 300 {lab=r2}
C {sky130_fd_pr/nfet_01v8.sym} 720 500 0 0 {name=M7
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
N 740 500 810 500 {lab=vss}
C {lab_pin.sym} 810 500 0 1 {name=l116 sig_type=std_logic lab=vss}
N 740 530 740 600 {lab=vss}
T {0.84 / 0.15
copy of a predecoder
pull-down} 750 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=M8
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
N 960 500 920 500 {lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l117 sig_type=std_logic lab=vss}
N 1000 500 1070 500 {lab=vss}
C {lab_pin.sym} 1070 500 0 1 {name=l118 sig_type=std_logic lab=vss}
N 1000 530 1000 600 {lab=vss}
T {0.84 / 0.15
held off, drain junction
as in the predecoder} 1010 535 0 0 0.2 0.2 {}
N 700 200 660 200 {lab=r1}
N 660 200 660 300 {lab=r1}
N 660 300 660 500 {lab=r1}
N 660 500 700 500 {lab=r1}

C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M10
L=0.15
W=3.36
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
N 1260 0 1260 70 {lab=vddp}
N 1260 130 1260 150 {lab=vddp}
C {lab_pin.sym} 1260 150 0 1 {name=l119 sig_type=std_logic lab=vddp}
N 1260 100 1330 100 {lab=vddp}
C {lab_pin.sym} 1330 100 0 1 {name=l120 sig_type=std_logic lab=vddp}
T {3.36 / 0.15
four NAND3 pull-ups} 1390 88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=M9
L=0.15
W=8.0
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
N 1260 470 1260 450 {lab=vss}
C {lab_pin.sym} 1260 450 0 1 {name=l121 sig_type=std_logic lab=vss}
N 1260 500 1330 500 {lab=vss}
C {lab_pin.sym} 1330 500 0 1 {name=l122 sig_type=std_logic lab=vss}
N 1260 530 1260 600 {lab=vss}
T {8.0 / 0.15 in two fingers
four NAND3 gates plus
8 fF of row wire} 1270 535 0 0 0.2 0.2 {}
N 1220 100 1180 100 {lab=r2}
N 1180 100 1180 300 {lab=r2}
N 1180 300 1180 500 {lab=r2}
N 1180 500 1220 500 {lab=r2}
N 1180 300 1540 300 {lab=r2}

C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=M12
L=0.25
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
N 1620 100 1690 100 {lab=vddp}
C {lab_pin.sym} 1690 100 0 1 {name=l123 sig_type=std_logic lab=vddp}
T {0.84 / 0.25
longer channel gives
margin for address lag} 1750 88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M11
L=0.25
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
N 1620 500 1690 500 {lab=vss}
C {lab_pin.sym} 1690 500 0 1 {name=l124 sig_type=std_logic lab=vss}
T {0.42 / 0.25
longer channel gives
margin for address lag} 1750 488 0 0 0.2 0.2 {}
N 1620 0 1620 70 {lab=vddp}
N 1620 130 1620 200 {lab=g1}
N 1620 200 1620 300 {lab=g1}
C {lab_pin.sym} 1620 200 0 1 {name=l125 sig_type=std_logic lab=g1}
N 1620 300 1620 470 {lab=g1}
N 1620 530 1620 600 {lab=vss}
N 1580 100 1540 100 {lab=r2}
N 1540 100 1540 300 {lab=r2}
N 1540 300 1540 500 {lab=r2}
N 1540 500 1580 500 {lab=r2}
N 1620 300 1900 300 {lab=g1}

C {sky130_fd_pr/pfet_01v8.sym} 1960 100 0 0 {name=M14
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
N 1980 100 2050 100 {lab=vddp}
C {lab_pin.sym} 2050 100 0 1 {name=l126 sig_type=std_logic lab=vddp}
T {0.84 / 0.15
unit-size stage} 2110 88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 500 0 0 {name=M13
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
N 1980 500 2050 500 {lab=vss}
C {lab_pin.sym} 2050 500 0 1 {name=l127 sig_type=std_logic lab=vss}
T {0.42 / 0.15
unit-size stage} 2110 488 0 0 0.2 0.2 {}
N 1980 0 1980 70 {lab=vddp}
N 1980 130 1980 200 {lab=rep}
N 1980 200 1980 300 {lab=rep}
C {lab_pin.sym} 1980 200 0 1 {name=l128 sig_type=std_logic lab=rep}
N 1980 300 1980 470 {lab=rep}
N 1980 530 1980 600 {lab=vss}
N 1940 100 1900 100 {lab=g1}
N 1900 100 1900 300 {lab=g1}
N 1900 300 1900 500 {lab=g1}
N 1900 500 1940 500 {lab=g1}
N 1980 300 2260 300 {lab=rep}

C {sky130_fd_pr/pfet_01v8.sym} 2320 100 0 0 {name=M18
L=0.15
W=2.52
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
N 2340 0 2340 70 {lab=vddp}
N 2340 100 2410 100 {lab=vddp}
C {lab_pin.sym} 2410 100 0 1 {name=l129 sig_type=std_logic lab=vddp}
T {2.52 / 0.15
the three row pull-ups in one} 2470 88 0 0 0.2 0.2 {}
N 2340 130 2340 200 {lab=rsel_b}
N 2340 200 2340 300 {lab=rsel_b}
C {lab_pin.sym} 2340 200 0 1 {name=l130 sig_type=std_logic lab=rsel_b}
N 2340 300 2340 310 {lab=rsel_b}
N 2340 300 2660 300 {lab=rsel_b}
N 2300 100 2260 100 {lab=rep}
N 2260 100 2260 300 {lab=rep}
N 2260 300 2260 340 {lab=rep}
N 2260 340 2300 340 {lab=rep}
C {sky130_fd_pr/nfet_01v8.sym} 2320 340 0 0 {name=M15
L=0.15
W=1.26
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
N 2340 340 2410 340 {lab=vss}
C {lab_pin.sym} 2410 340 0 1 {name=l131 sig_type=std_logic lab=vss}
T {1.26 / 0.15
copy of a row NAND3 input} 2470 328 0 0 0.2 0.2 {}
N 2340 370 2340 380 {lab=rn1}
N 2340 380 2340 390 {lab=rn1}
C {lab_pin.sym} 2340 380 0 1 {name=l132 sig_type=std_logic lab=rn1}
C {sky130_fd_pr/nfet_01v8.sym} 2320 420 0 0 {name=M16
L=0.15
W=1.26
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
N 2300 420 2280 420 {lab=vddp}
C {lab_pin.sym} 2280 420 0 0 {name=l133 sig_type=std_logic lab=vddp}
N 2340 420 2410 420 {lab=vss}
C {lab_pin.sym} 2410 420 0 1 {name=l134 sig_type=std_logic lab=vss}
T {1.26 / 0.15
always on, keeps the row stack} 2470 408 0 0 0.2 0.2 {}
N 2340 450 2340 460 {lab=rn2}
N 2340 460 2340 470 {lab=rn2}
C {lab_pin.sym} 2340 460 0 1 {name=l135 sig_type=std_logic lab=rn2}
C {sky130_fd_pr/nfet_01v8.sym} 2320 500 0 0 {name=M17
L=0.15
W=1.26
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
N 2300 500 2280 500 {lab=vddp}
C {lab_pin.sym} 2280 500 0 0 {name=l136 sig_type=std_logic lab=vddp}
N 2340 500 2410 500 {lab=vss}
C {lab_pin.sym} 2410 500 0 1 {name=l137 sig_type=std_logic lab=vss}
T {1.26 / 0.15
always on, keeps the row stack} 2470 488 0 0 0.2 0.2 {}
N 2340 530 2340 600 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2720 100 0 0 {name=M19
L=0.15
W=3.0
nf=2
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
N 2740 100 2810 100 {lab=vddp}
C {lab_pin.sym} 2810 100 0 1 {name=l138 sig_type=std_logic lab=vddp}
T {3.0 / 0.15 in two fingers
copy of the wordline inverter} 2870 88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 500 0 0 {name=M20
L=0.15
W=1.2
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
N 2740 500 2810 500 {lab=vss}
C {lab_pin.sym} 2810 500 0 1 {name=l139 sig_type=std_logic lab=vss}
T {1.2 / 0.15
copy of the wordline inverter} 2870 488 0 0 0.2 0.2 {}
N 2740 0 2740 70 {lab=vddp}
N 2740 130 2740 200 {lab=rwl}
N 2740 200 2740 300 {lab=rwl}
C {lab_pin.sym} 2740 200 0 1 {name=l140 sig_type=std_logic lab=rwl}
N 2740 300 2740 470 {lab=rwl}
N 2740 530 2740 600 {lab=vss}
N 2700 100 2660 100 {lab=rsel_b}
N 2660 100 2660 300 {lab=rsel_b}
N 2660 300 2660 500 {lab=rsel_b}
N 2660 500 2700 500 {lab=rsel_b}
N 2740 300 3020 300 {lab=rwl}

C {sky130_fd_pr/nfet_01v8.sym} 3080 500 0 0 {name=M21
L=0.4
W=16.0
nf=4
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
N 3100 470 3100 450 {lab=vss}
C {lab_pin.sym} 3100 450 0 1 {name=l141 sig_type=std_logic lab=vss}
N 3100 500 3170 500 {lab=vss}
C {lab_pin.sym} 3170 500 0 1 {name=l142 sig_type=std_logic lab=vss}
N 3100 530 3100 600 {lab=vss}
T {16.0 / 0.4 in four fingers
gates of 32 access
transistors} 3110 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3340 500 0 0 {name=M22
L=0.15
W=8.0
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
N 3360 470 3360 450 {lab=vss}
C {lab_pin.sym} 3360 450 0 1 {name=l143 sig_type=std_logic lab=vss}
N 3360 500 3430 500 {lab=vss}
C {lab_pin.sym} 3430 500 0 1 {name=l144 sig_type=std_logic lab=vss}
N 3360 530 3360 600 {lab=vss}
T {8.0 / 0.15 in two fingers
wordline wire, 13 fF} 3370 535 0 0 0.2 0.2 {}
N 3060 500 3020 500 {lab=rwl}
N 3020 300 3020 500 {lab=rwl}
N 3020 300 3280 300 {lab=rwl}
N 3280 300 3280 500 {lab=rwl}
N 3280 500 3320 500 {lab=rwl}
N 3280 300 3640 300 {lab=rwl}

C {sky130_fd_pr/pfet_01v8.sym} 3700 100 0 0 {name=M24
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
N 3720 100 3790 100 {lab=vddp}
C {lab_pin.sym} 3790 100 0 1 {name=l145 sig_type=std_logic lab=vddp}
T {0.84 / 0.15
unit-size stage} 3850 88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 500 0 0 {name=M23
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
N 3720 500 3790 500 {lab=vss}
C {lab_pin.sym} 3790 500 0 1 {name=l146 sig_type=std_logic lab=vss}
T {0.42 / 0.15
unit-size stage} 3850 488 0 0 0.2 0.2 {}
N 3720 0 3720 70 {lab=vddp}
N 3720 130 3720 200 {lab=c1}
N 3720 200 3720 300 {lab=c1}
C {lab_pin.sym} 3720 200 0 1 {name=l147 sig_type=std_logic lab=c1}
N 3720 300 3720 470 {lab=c1}
N 3720 530 3720 600 {lab=vss}
N 3680 100 3640 100 {lab=rwl}
N 3640 100 3640 300 {lab=rwl}
N 3640 300 3640 500 {lab=rwl}
N 3640 500 3680 500 {lab=rwl}
N 3720 300 4000 300 {lab=c1}

C {sky130_fd_pr/pfet_01v8.sym} 4060 100 0 0 {name=M26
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
N 4080 100 4150 100 {lab=vddp}
C {lab_pin.sym} 4150 100 0 1 {name=l148 sig_type=std_logic lab=vddp}
T {0.84 / 0.15
unit-size stage} 4210 88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4060 500 0 0 {name=M25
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
N 4080 500 4150 500 {lab=vss}
C {lab_pin.sym} 4150 500 0 1 {name=l149 sig_type=std_logic lab=vss}
T {0.42 / 0.15
unit-size stage} 4210 488 0 0 0.2 0.2 {}
N 4080 0 4080 70 {lab=vddp}
N 4080 130 4080 300 {lab=c6}
N 4080 300 4080 470 {lab=c6}
N 4080 530 4080 600 {lab=vss}
N 4040 100 4000 100 {lab=c1}
N 4000 100 4000 300 {lab=c1}
N 4000 300 4000 500 {lab=c1}
N 4000 500 4040 500 {lab=c1}
N 4080 300 4200 300 {lab=c6}
C {lab_pin.sym} 4200 300 0 1 {name=l150 sig_type=std_logic lab=c6}

T {read gate} -60 840 0 0 0.3 0.3 {}
T {sae buffer} 700 840 0 0 0.3 0.3 {}
T {wordline cut in reads} 1920 840 0 0 0.3 0.3 {}
T {wle driver} 3140 840 0 0 0.3 0.3 {}

N -140 900 20 900 {lab=vddp}
N 20 900 420 900 {lab=vddp}
N 420 900 780 900 {lab=vddp}
N 780 900 1140 900 {lab=vddp}
N 1140 900 1500 900 {lab=vddp}
N 1500 900 2000 900 {lab=vddp}
N 2000 900 2360 900 {lab=vddp}
N 2360 900 2720 900 {lab=vddp}
N 2720 900 3220 900 {lab=vddp}
C {lab_pin.sym} -140 900 0 0 {name=l201 sig_type=std_logic lab=vddp}
N -140 1500 20 1500 {lab=vss}
N 20 1500 780 1500 {lab=vss}
N 780 1500 1140 1500 {lab=vss}
N 1140 1500 1500 1500 {lab=vss}
N 1500 1500 2000 1500 {lab=vss}
N 2000 1500 3220 1500 {lab=vss}
C {lab_pin.sym} -140 1500 0 0 {name=l202 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M29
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
N 20 900 20 970 {lab=vddp}
N 20 1000 90 1000 {lab=vddp}
C {lab_pin.sym} 90 1000 0 1 {name=l203 sig_type=std_logic lab=vddp}
T {0.84 / 0.15
one unit pull-up} 150 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M30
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
N 420 900 420 970 {lab=vddp}
N 380 1000 340 1000 {lab=rd_en}
C {lab_pin.sym} 340 1000 0 0 {name=l204 sig_type=std_logic lab=rd_en}
N 420 1000 490 1000 {lab=vddp}
C {lab_pin.sym} 490 1000 0 1 {name=l205 sig_type=std_logic lab=vddp}
T {0.84 / 0.15
one unit pull-up} 550 988 0 0 0.2 0.2 {}
N 20 1030 20 1120 {lab=sae_b}
N 20 1120 20 1200 {lab=sae_b}
C {lab_pin.sym} 20 1120 0 1 {name=l206 sig_type=std_logic lab=sae_b}
N 420 1030 420 1200 {lab=sae_b}
N 20 1200 420 1200 {lab=sae_b}
N 20 1200 20 1270 {lab=sae_b}
N 420 1200 700 1200 {lab=sae_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M27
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
N 20 1300 90 1300 {lab=vss}
C {lab_pin.sym} 90 1300 0 1 {name=l207 sig_type=std_logic lab=vss}
T {0.84 / 0.15
doubled for the stack} 150 1288 0 0 0.2 0.2 {}
N 20 1330 20 1350 {lab=sg}
N 20 1350 20 1370 {lab=sg}
C {lab_pin.sym} 20 1350 0 1 {name=l208 sig_type=std_logic lab=sg}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M28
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
N -20 1400 -40 1400 {lab=rd_en}
C {lab_pin.sym} -40 1400 0 0 {name=l209 sig_type=std_logic lab=rd_en}
N 20 1400 90 1400 {lab=vss}
C {lab_pin.sym} 90 1400 0 1 {name=l210 sig_type=std_logic lab=vss}
T {0.84 / 0.15
doubled for the stack} 150 1388 0 0 0.2 0.2 {}
N 20 1430 20 1500 {lab=vss}
N -20 1000 -60 1000 {lab=c6}
N -60 1000 -60 1200 {lab=c6}
N -60 1200 -60 1300 {lab=c6}
N -60 1300 -20 1300 {lab=c6}
N -100 1200 -60 1200 {lab=c6}
C {lab_pin.sym} -100 1200 0 0 {name=l211 sig_type=std_logic lab=c6}

C {sky130_fd_pr/pfet_01v8.sym} 760 1000 0 0 {name=M32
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
N 780 1000 850 1000 {lab=vddp}
C {lab_pin.sym} 850 1000 0 1 {name=l212 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
first taper stage} 910 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1400 0 0 {name=M31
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
N 780 1400 850 1400 {lab=vss}
C {lab_pin.sym} 850 1400 0 1 {name=l213 sig_type=std_logic lab=vss}
T {0.84 / 0.15
first taper stage} 910 1388 0 0 0.2 0.2 {}
N 780 900 780 970 {lab=vddp}
N 780 1030 780 1100 {lab=sae_i}
N 780 1100 780 1200 {lab=sae_i}
C {lab_pin.sym} 780 1100 0 1 {name=l214 sig_type=std_logic lab=sae_i}
N 780 1200 780 1370 {lab=sae_i}
N 780 1430 780 1500 {lab=vss}
N 740 1000 700 1000 {lab=sae_b}
N 700 1000 700 1200 {lab=sae_b}
N 700 1200 700 1400 {lab=sae_b}
N 700 1400 740 1400 {lab=sae_b}
N 780 1200 1060 1200 {lab=sae_i}

C {sky130_fd_pr/pfet_01v8.sym} 1120 1000 0 0 {name=M34
L=0.15
W=5.0
nf=2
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
N 1140 1000 1210 1000 {lab=vddp}
C {lab_pin.sym} 1210 1000 0 1 {name=l215 sig_type=std_logic lab=vddp}
T {5.0 / 0.15 in two fingers
second taper stage} 1270 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1400 0 0 {name=M33
L=0.15
W=2.5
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
N 1140 1400 1210 1400 {lab=vss}
C {lab_pin.sym} 1210 1400 0 1 {name=l216 sig_type=std_logic lab=vss}
T {2.5 / 0.15
second taper stage} 1270 1388 0 0 0.2 0.2 {}
N 1140 900 1140 970 {lab=vddp}
N 1140 1030 1140 1100 {lab=sae_1}
N 1140 1100 1140 1200 {lab=sae_1}
C {lab_pin.sym} 1140 1100 0 1 {name=l217 sig_type=std_logic lab=sae_1}
N 1140 1200 1140 1370 {lab=sae_1}
N 1140 1430 1140 1500 {lab=vss}
N 1100 1000 1060 1000 {lab=sae_i}
N 1060 1000 1060 1200 {lab=sae_i}
N 1060 1200 1060 1400 {lab=sae_i}
N 1060 1400 1100 1400 {lab=sae_i}
N 1140 1200 1420 1200 {lab=sae_1}

C {sky130_fd_pr/pfet_01v8.sym} 1480 1000 0 0 {name=M36
L=0.15
W=16.0
nf=8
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
N 1500 1000 1570 1000 {lab=vddp}
C {lab_pin.sym} 1570 1000 0 1 {name=l218 sig_type=std_logic lab=vddp}
T {16.0 / 0.15 in eight fingers
drives 16 sense amplifiers
with a 0.12 ns edge at ss_cold} 1630 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1400 0 0 {name=M35
L=0.15
W=8.0
nf=4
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
N 1500 1400 1570 1400 {lab=vss}
C {lab_pin.sym} 1570 1400 0 1 {name=l219 sig_type=std_logic lab=vss}
T {8.0 / 0.15 in four fingers
drives 16 sense amplifiers
with a 0.12 ns edge at ss_cold} 1630 1388 0 0 0.2 0.2 {}
N 1500 900 1500 970 {lab=vddp}
N 1500 1030 1500 1200 {lab=sae}
N 1500 1200 1500 1370 {lab=sae}
N 1500 1430 1500 1500 {lab=vss}
N 1460 1000 1420 1000 {lab=sae_1}
N 1420 1000 1420 1200 {lab=sae_1}
N 1420 1200 1420 1400 {lab=sae_1}
N 1420 1400 1460 1400 {lab=sae_1}
N 1500 1200 1620 1200 {lab=sae}
C {lab_pin.sym} 1620 1200 0 1 {name=l220 sig_type=std_logic lab=sae}

C {sky130_fd_pr/pfet_01v8.sym} 1980 1000 0 0 {name=M39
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
N 2000 900 2000 970 {lab=vddp}
N 1960 1000 1920 1000 {lab=rep}
C {lab_pin.sym} 1920 1000 0 0 {name=l221 sig_type=std_logic lab=rep}
N 2000 1000 2070 1000 {lab=vddp}
C {lab_pin.sym} 2070 1000 0 1 {name=l222 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
doubled pull-up} 2130 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1000 0 0 {name=M40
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
N 2360 900 2360 970 {lab=vddp}
N 2320 1000 2280 1000 {lab=sae_b}
C {lab_pin.sym} 2280 1000 0 0 {name=l223 sig_type=std_logic lab=sae_b}
N 2360 1000 2430 1000 {lab=vddp}
C {lab_pin.sym} 2430 1000 0 1 {name=l224 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
doubled pull-up} 2490 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1000 0 0 {name=M78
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
N 2720 900 2720 970 {lab=vddp}
N 2680 1000 2640 1000 {lab=cut_b}
C {lab_pin.sym} 2640 1000 0 0 {name=l225 sig_type=std_logic lab=cut_b}
N 2720 1000 2790 1000 {lab=vddp}
C {lab_pin.sym} 2790 1000 0 1 {name=l226 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
doubled pull-up} 2850 988 0 0 0.2 0.2 {}
N 2000 1030 2000 1120 {lab=wle_b}
N 2000 1120 2000 1200 {lab=wle_b}
C {lab_pin.sym} 2000 1120 0 1 {name=l227 sig_type=std_logic lab=wle_b}
N 2360 1030 2360 1200 {lab=wle_b}
N 2720 1030 2720 1200 {lab=wle_b}
N 2000 1200 2360 1200 {lab=wle_b}
N 2360 1200 2720 1200 {lab=wle_b}
N 2000 1200 2000 1210 {lab=wle_b}
N 2720 1200 3140 1200 {lab=wle_b}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1240 0 0 {name=M37
L=0.15
W=2.52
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
N 1960 1240 1920 1240 {lab=rep}
C {lab_pin.sym} 1920 1240 0 0 {name=l228 sig_type=std_logic lab=rep}
N 2000 1240 2070 1240 {lab=vss}
C {lab_pin.sym} 2070 1240 0 1 {name=l229 sig_type=std_logic lab=vss}
T {2.52 / 0.15
six units for a stack of three} 2130 1228 0 0 0.2 0.2 {}
N 2000 1270 2000 1280 {lab=wg}
N 2000 1280 2000 1290 {lab=wg}
C {lab_pin.sym} 2000 1280 0 1 {name=l230 sig_type=std_logic lab=wg}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1320 0 0 {name=M38
L=0.15
W=2.52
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
N 1960 1320 1920 1320 {lab=sae_b}
C {lab_pin.sym} 1920 1320 0 0 {name=l231 sig_type=std_logic lab=sae_b}
N 2000 1320 2070 1320 {lab=vss}
C {lab_pin.sym} 2070 1320 0 1 {name=l232 sig_type=std_logic lab=vss}
T {2.52 / 0.15
six units for a stack of three} 2130 1308 0 0 0.2 0.2 {}
N 2000 1350 2000 1360 {lab=wg2}
N 2000 1360 2000 1370 {lab=wg2}
C {lab_pin.sym} 2000 1360 0 1 {name=l233 sig_type=std_logic lab=wg2}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1400 0 0 {name=M77
L=0.15
W=2.52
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
N 1960 1400 1920 1400 {lab=cut_b}
C {lab_pin.sym} 1920 1400 0 0 {name=l234 sig_type=std_logic lab=cut_b}
N 2000 1400 2070 1400 {lab=vss}
C {lab_pin.sym} 2070 1400 0 1 {name=l235 sig_type=std_logic lab=vss}
T {2.52 / 0.15
six units for a stack of three} 2130 1388 0 0 0.2 0.2 {}
N 2000 1430 2000 1500 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 3200 1000 0 0 {name=M42
L=0.15
W=8.0
nf=4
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
N 3220 1000 3290 1000 {lab=vddp}
C {lab_pin.sym} 3290 1000 0 1 {name=l236 sig_type=std_logic lab=vddp}
T {8.0 / 0.15 in four fingers
fast edge on about 50 fF of wle} 3350 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1400 0 0 {name=M41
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
N 3220 1400 3290 1400 {lab=vss}
C {lab_pin.sym} 3290 1400 0 1 {name=l237 sig_type=std_logic lab=vss}
T {4.0 / 0.15 in two fingers
fast edge on about 50 fF of wle} 3350 1388 0 0 0.2 0.2 {}
N 3220 900 3220 970 {lab=vddp}
N 3220 1030 3220 1200 {lab=wle}
N 3220 1200 3220 1370 {lab=wle}
N 3220 1430 3220 1500 {lab=vss}
N 3180 1000 3140 1000 {lab=wle_b}
N 3140 1000 3140 1200 {lab=wle_b}
N 3140 1200 3140 1400 {lab=wle_b}
N 3140 1400 3180 1400 {lab=wle_b}
N 3220 1200 3340 1200 {lab=wle}
C {lab_pin.sym} 3340 1200 0 1 {name=l238 sig_type=std_logic lab=wle}

T {cut held until rep falls} -60 1740 0 0 0.3 0.3 {}
T {At the end of a read rd_en can fall before rep, and sae_b alone would then reopen the row
for a few hundred ps. The cut is therefore held until rep falls, so cut = sae or (cut and rep).} -60 2440 0 0 0.25 0.25 {}

N -140 1800 20 1800 {lab=vddp}
N 20 1800 460 1800 {lab=vddp}
N 460 1800 820 1800 {lab=vddp}
C {lab_pin.sym} -140 1800 0 0 {name=l301 sig_type=std_logic lab=vddp}
N -140 2400 20 2400 {lab=vss}
N 20 2400 460 2400 {lab=vss}
N 460 2400 820 2400 {lab=vss}
C {lab_pin.sym} -140 2400 0 0 {name=l302 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=M82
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
N 20 1800 20 1870 {lab=vddp}
N -20 1900 -60 1900 {lab=cut}
C {lab_pin.sym} -60 1900 0 0 {name=l303 sig_type=std_logic lab=cut}
N 20 1900 90 1900 {lab=vddp}
C {lab_pin.sym} 90 1900 0 1 {name=l304 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
doubled for the stack} 150 1888 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1900 0 0 {name=M83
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
N 460 1800 460 1870 {lab=vddp}
N 420 1900 380 1900 {lab=rep}
C {lab_pin.sym} 380 1900 0 0 {name=l305 sig_type=std_logic lab=rep}
N 460 1900 530 1900 {lab=vddp}
C {lab_pin.sym} 530 1900 0 1 {name=l306 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
doubled for the stack} 590 1888 0 0 0.2 0.2 {}
N 20 1930 20 1960 {lab=hp}
N 460 1930 460 1960 {lab=hp}
N 20 1960 460 1960 {lab=hp}
C {lab_pin.sym} 460 1960 0 1 {name=l307 sig_type=std_logic lab=hp}
N 20 1960 20 1990 {lab=hp}
C {sky130_fd_pr/pfet_01v8.sym} 0 2020 0 0 {name=M84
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
N -20 2020 -60 2020 {lab=sae_i}
C {lab_pin.sym} -60 2020 0 0 {name=l308 sig_type=std_logic lab=sae_i}
N 20 2020 90 2020 {lab=vddp}
C {lab_pin.sym} 90 2020 0 1 {name=l309 sig_type=std_logic lab=vddp}
T {1.68 / 0.15
doubled for the stack} 150 2008 0 0 0.2 0.2 {}
N 20 2050 20 2080 {lab=cut_b}
N 20 2080 20 2100 {lab=cut_b}
C {lab_pin.sym} 20 2080 0 1 {name=l310 sig_type=std_logic lab=cut_b}
N 20 2100 460 2100 {lab=cut_b}
N 20 2100 20 2170 {lab=cut_b}
N 460 2100 460 2270 {lab=cut_b}
N 460 2100 740 2100 {lab=cut_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M80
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
N -20 2200 -60 2200 {lab=cut}
C {lab_pin.sym} -60 2200 0 0 {name=l311 sig_type=std_logic lab=cut}
N 20 2200 90 2200 {lab=vss}
C {lab_pin.sym} 90 2200 0 1 {name=l312 sig_type=std_logic lab=vss}
T {0.84 / 0.15
doubled for the stack} 150 2188 0 0 0.2 0.2 {}
N 20 2230 20 2250 {lab=hn}
N 20 2250 20 2270 {lab=hn}
C {lab_pin.sym} 20 2250 0 1 {name=l313 sig_type=std_logic lab=hn}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=M81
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
N -20 2300 -60 2300 {lab=rep}
C {lab_pin.sym} -60 2300 0 0 {name=l314 sig_type=std_logic lab=rep}
N 20 2300 90 2300 {lab=vss}
C {lab_pin.sym} 90 2300 0 1 {name=l315 sig_type=std_logic lab=vss}
T {0.84 / 0.15
doubled for the stack} 150 2288 0 0 0.2 0.2 {}
N 20 2330 20 2400 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 2300 0 0 {name=M79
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
N 420 2300 380 2300 {lab=sae_i}
C {lab_pin.sym} 380 2300 0 0 {name=l316 sig_type=std_logic lab=sae_i}
N 460 2300 530 2300 {lab=vss}
C {lab_pin.sym} 530 2300 0 1 {name=l317 sig_type=std_logic lab=vss}
T {0.42 / 0.15
unit size, sets the cut} 590 2288 0 0 0.2 0.2 {}
N 460 2330 460 2400 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 800 1900 0 0 {name=M86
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
N 820 1900 890 1900 {lab=vddp}
C {lab_pin.sym} 890 1900 0 1 {name=l318 sig_type=std_logic lab=vddp}
T {0.84 / 0.15
unit-size stage} 950 1888 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2300 0 0 {name=M85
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
N 820 2300 890 2300 {lab=vss}
C {lab_pin.sym} 890 2300 0 1 {name=l319 sig_type=std_logic lab=vss}
T {0.42 / 0.15
unit-size stage} 950 2288 0 0 0.2 0.2 {}
N 820 1800 820 1870 {lab=vddp}
N 820 1930 820 2100 {lab=cut}
N 820 2100 820 2270 {lab=cut}
N 820 2330 820 2400 {lab=vss}
N 780 1900 740 1900 {lab=cut_b}
N 740 1900 740 2100 {lab=cut_b}
N 740 2100 740 2300 {lab=cut_b}
N 740 2300 780 2300 {lab=cut_b}
N 820 2100 940 2100 {lab=cut}
C {lab_pin.sym} 940 2100 0 1 {name=l320 sig_type=std_logic lab=cut}
