v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {col_write} -560 -640 0 0 0.5 0.5 {}
T {Write driver and bitline restore} -560 -600 0 0 0.3 0.3 {}
C {ipin.sym} -440 -500 0 0 {name=p0 lab=d}
C {ipin.sym} -440 -470 0 0 {name=p1 lab=we_en}
C {ipin.sym} -440 -440 0 0 {name=p2 lab=we_en_b}
C {ipin.sym} -440 -410 0 0 {name=p3 lab=s}
C {ipin.sym} -440 -380 0 0 {name=p4 lab=r}
C {iopin.sym} -460 -350 0 0 {name=p5 lab=bl}
C {iopin.sym} -460 -320 0 0 {name=p6 lab=blb}
C {iopin.sym} -460 -290 0 0 {name=p7 lab=vddp}
C {iopin.sym} -460 -260 0 0 {name=p8 lab=vss}

T {write driver} 160 -80 0 0 0.3 0.3 {}
N 160 0 620 0 {lab=vddp}
C {lab_pin.sym} 160 0 0 0 {name=l1 sig_type=std_logic lab=vddp}
N 160 480 620 480 {lab=vss}
C {lab_pin.sym} 160 480 0 0 {name=l2 sig_type=std_logic lab=vss}
N 100 240 180 240 {lab=d}
C {lab_pin.sym} 100 240 0 0 {name=l3 sig_type=std_logic lab=d}
N 180 100 180 380 {lab=d}
N 220 130 220 350 {lab=d_b}
N 220 240 440 240 {lab=d_b}
N 220 300 300 300 {lab=d_b}
C {lab_pin.sym} 300 300 0 1 {name=l4 sig_type=std_logic lab=d_b}
N 440 100 440 380 {lab=d_b}
N 480 130 480 350 {lab=d_t}

C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MDP1
L=0.15
W=2.0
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
T {2 / 0.15
twice MDN1 for the slower pfet} 230 20 0 0 0.2 0.2 {}
N 220 0 220 70 {lab=vddp}
N 220 100 320 100 {lab=vddp}
C {lab_pin.sym} 320 100 0 1 {name=l5 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=MDN1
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
feeds blb and the second inverter} 230 410 0 0 0.2 0.2 {}
N 220 410 220 480 {lab=vss}
N 220 380 320 380 {lab=vss}
C {lab_pin.sym} 320 380 0 1 {name=l6 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MDP2
L=0.15
W=2.0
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
T {2 / 0.15
twice MDN2 for the slower pfet} 490 20 0 0 0.2 0.2 {}
N 480 0 480 70 {lab=vddp}
N 480 100 580 100 {lab=vddp}
C {lab_pin.sym} 580 100 0 1 {name=l7 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 460 380 0 0 {name=MDN2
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
second stage, feeds bl} 490 410 0 0 0.2 0.2 {}
N 480 410 480 480 {lab=vss}
N 480 380 580 380 {lab=vss}
C {lab_pin.sym} 580 380 0 1 {name=l8 sig_type=std_logic lab=vss}

T {write switches} 780 -80 0 0 0.3 0.3 {}
N 480 180 1100 180 {lab=d_t}
N 820 180 820 200 {lab=d_t}
N 1100 180 1100 200 {lab=d_t}
C {lab_pin.sym} 1100 180 0 1 {name=l96 sig_type=std_logic lab=d_t}
N 820 260 820 300 {lab=bl}
N 1100 260 1100 300 {lab=bl}
N 820 300 1200 300 {lab=bl}
C {lab_pin.sym} 1200 300 0 1 {name=l9 sig_type=std_logic lab=bl}
N 1380 180 1660 180 {lab=d_b}
N 1380 180 1380 200 {lab=d_b}
N 1660 180 1660 200 {lab=d_b}
C {lab_pin.sym} 1380 180 0 0 {name=l10 sig_type=std_logic lab=d_b}
N 1380 260 1380 300 {lab=blb}
N 1660 260 1660 300 {lab=blb}
N 1380 300 1760 300 {lab=blb}
C {lab_pin.sym} 1760 300 0 1 {name=l11 sig_type=std_logic lab=blb}

C {sky130_fd_pr/nfet_01v8.sym} 800 230 2 1 {name=MWN1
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
overpowers the cell to take bl low} 830 258 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 230 0 0 {name=l12 sig_type=std_logic lab=we_en}
N 820 230 920 230 {lab=vss}
C {lab_pin.sym} 920 230 0 1 {name=l13 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1080 230 0 0 {name=MWP1
L=0.15
W=2.0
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
T {2 / 0.15
takes bl all the way to vddp} 1110 258 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 230 0 0 {name=l14 sig_type=std_logic lab=we_en_b}
N 1100 230 1200 230 {lab=vddp}
C {lab_pin.sym} 1200 230 0 1 {name=l15 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 1360 230 2 1 {name=MWN2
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
overpowers the cell to take blb low} 1390 258 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 230 0 0 {name=l16 sig_type=std_logic lab=we_en}
N 1380 230 1480 230 {lab=vss}
C {lab_pin.sym} 1480 230 0 1 {name=l17 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1640 230 0 0 {name=MWP2
L=0.15
W=2.0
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
T {2 / 0.15
takes blb all the way to vddp} 1670 258 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 230 0 0 {name=l18 sig_type=std_logic lab=we_en_b}
N 1660 230 1760 230 {lab=vddp}
C {lab_pin.sym} 1760 230 0 1 {name=l19 sig_type=std_logic lab=vddp}

T {decision inverters} 160 660 0 0 0.3 0.3 {}
N 160 720 1240 720 {lab=vddp}
C {lab_pin.sym} 160 720 0 0 {name=l20 sig_type=std_logic lab=vddp}
N 160 1360 1240 1360 {lab=vss}
C {lab_pin.sym} 160 1360 0 0 {name=l21 sig_type=std_logic lab=vss}
N 100 1030 180 1030 {lab=s}
C {lab_pin.sym} 100 1030 0 0 {name=l22 sig_type=std_logic lab=s}
N 180 820 180 1240 {lab=s}
N 220 850 220 1210 {lab=s_b}
N 220 1030 300 1030 {lab=s_b}
C {lab_pin.sym} 300 1030 0 1 {name=l23 sig_type=std_logic lab=s_b}

C {sky130_fd_pr/pfet_01v8.sym} 200 820 0 0 {name=MIP3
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
model=pfet_01v8
spiceprefix=X
}
T {0.42 / 0.35
weak and long, so s_b rises
slowly when s falls} 230 740 0 0 0.2 0.2 {}
N 220 720 220 790 {lab=vddp}
N 220 820 320 820 {lab=vddp}
C {lab_pin.sym} 320 820 0 1 {name=l24 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=MIN3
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
T {0.42 / 0.15
s_b stays high and
the restore pfet off
until the latch decides} 230 1270 0 0 0.2 0.2 {}
N 220 1270 220 1360 {lab=vss}
N 220 1240 320 1240 {lab=vss}
C {lab_pin.sym} 320 1240 0 1 {name=l25 sig_type=std_logic lab=vss}

N 380 1080 460 1080 {lab=r}
C {lab_pin.sym} 380 1080 0 0 {name=l26 sig_type=std_logic lab=r}
N 460 820 460 1240 {lab=r}
N 500 850 500 1210 {lab=r_b}
N 500 1030 580 1030 {lab=r_b}
C {lab_pin.sym} 580 1030 0 1 {name=l27 sig_type=std_logic lab=r_b}

C {sky130_fd_pr/pfet_01v8.sym} 480 820 0 0 {name=MIP4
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
model=pfet_01v8
spiceprefix=X
}
T {0.42 / 0.35, as MIP3} 510 740 0 0 0.2 0.2 {}
N 500 720 500 790 {lab=vddp}
N 500 820 600 820 {lab=vddp}
C {lab_pin.sym} 600 820 0 1 {name=l28 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 480 1240 0 0 {name=MIN4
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
T {0.42 / 0.15
as MIN3} 510 1270 0 0 0.2 0.2 {}
N 500 1270 500 1360 {lab=vss}
N 500 1240 600 1240 {lab=vss}
C {lab_pin.sym} 600 1240 0 1 {name=l29 sig_type=std_logic lab=vss}

T {hold inverters} 1400 660 0 0 0.3 0.3 {}
N 1400 720 1840 720 {lab=vddp}
C {lab_pin.sym} 1400 720 0 0 {name=l30 sig_type=std_logic lab=vddp}
N 1400 1360 1840 1360 {lab=vss}
C {lab_pin.sym} 1400 1360 0 0 {name=l31 sig_type=std_logic lab=vss}
N 1340 1030 1420 1030 {lab=s_b}
C {lab_pin.sym} 1340 1030 0 0 {name=l32 sig_type=std_logic lab=s_b}
N 1420 820 1420 1240 {lab=s_b}
N 1460 850 1460 1210 {lab=s_h}
N 1460 1030 1540 1030 {lab=s_h}
C {lab_pin.sym} 1540 1030 0 1 {name=l33 sig_type=std_logic lab=s_h}

C {sky130_fd_pr/pfet_01v8.sym} 1440 820 0 0 {name=MIP5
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
T {0.84 / 0.15
twice MIN5} 1470 740 0 0 0.2 0.2 {}
N 1460 720 1460 790 {lab=vddp}
N 1460 820 1560 820 {lab=vddp}
C {lab_pin.sym} 1560 820 0 1 {name=l34 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 1440 1240 0 0 {name=MIN5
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
T {0.42 / 0.15
one restore gate to drive} 1470 1270 0 0 0.2 0.2 {}
N 1460 1270 1460 1360 {lab=vss}
N 1460 1240 1560 1240 {lab=vss}
C {lab_pin.sym} 1560 1240 0 1 {name=l35 sig_type=std_logic lab=vss}

N 1620 1080 1700 1080 {lab=r_b}
C {lab_pin.sym} 1620 1080 0 0 {name=l36 sig_type=std_logic lab=r_b}
N 1700 820 1700 1240 {lab=r_b}
N 1740 850 1740 1210 {lab=r_h}
N 1740 1030 1820 1030 {lab=r_h}
C {lab_pin.sym} 1820 1030 0 1 {name=l37 sig_type=std_logic lab=r_h}

C {sky130_fd_pr/pfet_01v8.sym} 1720 820 0 0 {name=MIP6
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
T {0.84 / 0.15, as MIP5} 1750 740 0 0 0.2 0.2 {}
N 1740 720 1740 790 {lab=vddp}
N 1740 820 1840 820 {lab=vddp}
C {lab_pin.sym} 1840 820 0 1 {name=l38 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 1720 1240 0 0 {name=MIN6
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
T {0.42 / 0.15
as MIN5} 1750 1270 0 0 0.2 0.2 {}
N 1740 1270 1740 1360 {lab=vss}
N 1740 1240 1840 1240 {lab=vss}
C {lab_pin.sym} 1840 1240 0 1 {name=l39 sig_type=std_logic lab=vss}

T {restore drivers} 780 660 0 0 0.3 0.3 {}
N 820 720 820 790 {lab=vddp}
N 820 850 820 1210 {lab=bl}
N 820 1270 820 1360 {lab=vss}
N 820 1030 900 1030 {lab=bl}
C {lab_pin.sym} 900 1030 0 1 {name=l40 sig_type=std_logic lab=bl}

C {sky130_fd_pr/pfet_01v8.sym} 800 820 0 0 {name=MBP1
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
T {1.5 / 0.15, as strong as MBN2
raises bl after a one} 830 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 820 0 0 {name=l41 sig_type=std_logic lab=s_b}
N 820 820 920 820 {lab=vddp}
C {lab_pin.sym} 920 820 0 1 {name=l42 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 800 1240 0 0 {name=MBN2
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
model=nfet_01v8
spiceprefix=X
}
T {1.5 / 0.15, as strong as MBP1
lowers bl after a zero} 830 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1240 0 0 {name=l43 sig_type=std_logic lab=r_h}
N 820 1240 920 1240 {lab=vss}
C {lab_pin.sym} 920 1240 0 1 {name=l44 sig_type=std_logic lab=vss}

N 1100 720 1100 790 {lab=vddp}
N 1100 850 1100 1210 {lab=blb}
N 1100 1270 1100 1360 {lab=vss}
N 1100 1030 1180 1030 {lab=blb}
C {lab_pin.sym} 1180 1030 0 1 {name=l45 sig_type=std_logic lab=blb}

C {sky130_fd_pr/pfet_01v8.sym} 1080 820 0 0 {name=MBP3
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
T {1.5 / 0.15, as strong as MBN4
raises blb after a zero} 1110 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 820 0 0 {name=l46 sig_type=std_logic lab=r_b}
N 1100 820 1200 820 {lab=vddp}
C {lab_pin.sym} 1200 820 0 1 {name=l47 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 1080 1240 0 0 {name=MBN4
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
model=nfet_01v8
spiceprefix=X
}
T {1.5 / 0.15, as strong as MBP3
lowers blb after a one} 1110 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1240 0 0 {name=l48 sig_type=std_logic lab=s_h}
N 1100 1240 1200 1240 {lab=vss}
C {lab_pin.sym} 1200 1240 0 1 {name=l49 sig_type=std_logic lab=vss}

T {Both StrongARM outputs stay high until it decides, so s and r
stay low and an unresolved column drives neither bitline.
The StrongARM hangs on the bitlines, so the restore must last
until it has reset: s_b and r_b rise through weak, long pull-ups,
and the hold inverters keep the pull-downs on until then.} 160 1420 0 0 0.2 0.2 {}
