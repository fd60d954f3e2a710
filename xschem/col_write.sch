v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {col_write} -560 -640 0 0 0.5 0.5 {}
T {Write driver, read switches and bitline restore} -560 -600 0 0 0.3 0.3 {}
C {ipin.sym} -440 -500 0 0 {name=p0 lab=d}
C {ipin.sym} -440 -470 0 0 {name=p1 lab=we_en}
C {ipin.sym} -440 -440 0 0 {name=p2 lab=we_en_b}
C {ipin.sym} -440 -410 0 0 {name=p3 lab=pre}
C {ipin.sym} -440 -380 0 0 {name=p4 lab=pre_b}
C {ipin.sym} -440 -350 0 0 {name=p5 lab=rs}
C {ipin.sym} -440 -320 0 0 {name=p6 lab=rs_b}
C {ipin.sym} -440 -290 0 0 {name=p7 lab=s}
C {ipin.sym} -440 -260 0 0 {name=p8 lab=r}
C {iopin.sym} -460 -230 0 0 {name=p9 lab=bl}
C {iopin.sym} -460 -200 0 0 {name=p10 lab=blb}
C {iopin.sym} -460 -170 0 0 {name=p11 lab=sa_bl}
C {iopin.sym} -460 -140 0 0 {name=p12 lab=sa_blb}
C {iopin.sym} -460 -110 0 0 {name=p13 lab=vbl}
C {iopin.sym} -460 -80 0 0 {name=p14 lab=vddp}
C {iopin.sym} -460 -50 0 0 {name=p15 lab=vss}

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

T {read switch enable} 2300 -80 0 0 0.3 0.3 {}
N 2300 0 2980 0 {lab=vddp}
C {lab_pin.sym} 2300 0 0 0 {name=l20 sig_type=std_logic lab=vddp}
N 2300 480 2980 480 {lab=vss}
C {lab_pin.sym} 2300 480 0 0 {name=l21 sig_type=std_logic lab=vss}
N 2200 60 2200 1500 {lab=we_en}
C {lab_pin.sym} 2200 60 0 0 {name=l22 sig_type=std_logic lab=we_en}
N 2200 100 2280 100 {lab=we_en}
N 2200 400 2280 400 {lab=we_en}
N 2320 130 2320 210 {lab=rd_p}
N 2320 170 2400 170 {lab=rd_p}
C {lab_pin.sym} 2400 170 0 1 {name=l97 sig_type=std_logic lab=rd_p}
N 2320 270 2320 370 {lab=rd_on}
N 2320 320 2840 320 {lab=rd_on}
N 2600 320 2600 370 {lab=rd_on}
C {lab_pin.sym} 2320 320 0 0 {name=l23 sig_type=std_logic lab=rd_on}
N 2840 100 2840 400 {lab=rd_on}
N 2880 130 2880 370 {lab=rd_off}
N 2880 250 2960 250 {lab=rd_off}
C {lab_pin.sym} 2960 250 0 1 {name=l24 sig_type=std_logic lab=rd_off}

C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MGP1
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
T {1.68 / 0.15
two in series, so twice the nfet} 2330 20 0 0 0.2 0.2 {}
N 2320 0 2320 70 {lab=vddp}
N 2320 100 2420 100 {lab=vddp}
C {lab_pin.sym} 2420 100 0 1 {name=l25 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/pfet_01v8.sym} 2300 240 0 0 {name=MGP2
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
T {1.68 / 0.15
two in series, so twice the nfet} 2330 268 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 240 0 0 {name=l26 sig_type=std_logic lab=rs}
N 2320 240 2420 240 {lab=vddp}
C {lab_pin.sym} 2420 240 0 1 {name=l27 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MGN1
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
T {0.84 / 0.15
sized for two switch gates} 2330 430 0 0 0.2 0.2 {}
N 2320 430 2320 480 {lab=vss}
N 2320 400 2420 400 {lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=l28 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2580 400 0 0 {name=MGN2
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
T {0.84 / 0.15
sized for two switch gates} 2610 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 400 0 0 {name=l29 sig_type=std_logic lab=rs}
N 2600 430 2600 480 {lab=vss}
N 2600 400 2700 400 {lab=vss}
C {lab_pin.sym} 2700 400 0 1 {name=l30 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2860 100 0 0 {name=MGP3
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
T {1.68 / 0.15
twice MGN3 for the slower pfet} 2890 20 0 0 0.2 0.2 {}
N 2880 0 2880 70 {lab=vddp}
N 2880 100 2980 100 {lab=vddp}
C {lab_pin.sym} 2980 100 0 1 {name=l31 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 2860 400 0 0 {name=MGN3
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
T {0.84 / 0.15
sized for two switch gates} 2890 430 0 0 0.2 0.2 {}
N 2880 430 2880 480 {lab=vss}
N 2880 400 2980 400 {lab=vss}
C {lab_pin.sym} 2980 400 0 1 {name=l32 sig_type=std_logic lab=vss}

T {rd_on is the NOR of we_en and rs. The read switches are kept closed
while the StrongARM integrates, because the bitlines must hold its
inputs. They open as rs rises, so that the restore leaves the sense
nodes at their own level.} 2300 520 0 0 0.2 0.2 {}

T {read switches} 160 680 0 0 0.3 0.3 {}
N 220 780 500 780 {lab=bl}
N 220 780 220 810 {lab=bl}
N 500 780 500 810 {lab=bl}
C {lab_pin.sym} 220 780 0 0 {name=l33 sig_type=std_logic lab=bl}
N 220 920 500 920 {lab=sa_bl}
N 220 870 220 920 {lab=sa_bl}
N 500 870 500 920 {lab=sa_bl}
C {lab_pin.sym} 220 920 0 0 {name=l34 sig_type=std_logic lab=sa_bl}
N 780 780 1060 780 {lab=blb}
N 780 780 780 810 {lab=blb}
N 1060 780 1060 810 {lab=blb}
C {lab_pin.sym} 780 780 0 0 {name=l35 sig_type=std_logic lab=blb}
N 780 920 1060 920 {lab=sa_blb}
N 780 870 780 920 {lab=sa_blb}
N 1060 870 1060 920 {lab=sa_blb}
C {lab_pin.sym} 780 920 0 0 {name=l36 sig_type=std_logic lab=sa_blb}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 840 0 0 {name=MRN1
L=0.15
W=6.0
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
T {6 / 0.15 lvt
wide enough for offset at ss_cold} 230 868 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 840 0 0 {name=l37 sig_type=std_logic lab=rd_on}
N 220 840 320 840 {lab=vss}
C {lab_pin.sym} 320 840 0 1 {name=l38 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 480 840 0 0 {name=MRP1
L=0.15
W=6.0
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
T {6 / 0.15, as wide as MRN1 so that
their gate charges cancel,
helps at tt and ff} 510 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 840 0 0 {name=l39 sig_type=std_logic lab=rd_off}
N 500 840 600 840 {lab=vddp}
C {lab_pin.sym} 600 840 0 1 {name=l40 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 840 0 0 {name=MRN2
L=0.15
W=6.0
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
T {6 / 0.15 lvt
wide enough for offset at ss_cold} 790 868 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 840 0 0 {name=l41 sig_type=std_logic lab=rd_on}
N 780 840 880 840 {lab=vss}
C {lab_pin.sym} 880 840 0 1 {name=l42 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1040 840 0 0 {name=MRP2
L=0.15
W=6.0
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
T {6 / 0.15, as wide as MRN2 so that
their gate charges cancel,
helps at tt and ff} 1070 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 840 0 0 {name=l43 sig_type=std_logic lab=rd_off}
N 1060 840 1160 840 {lab=vddp}
C {lab_pin.sym} 1160 840 0 1 {name=l44 sig_type=std_logic lab=vddp}

T {The n and p switches are equally wide, so an edge on their gates leaves
no net charge. At ss_cold the lvt nfet is near threshold at half supply,
and the mismatch of its resistance turns the StrongARM's input charge
into offset. Their gates switch twice in every read, so they are made
no wider than the offset needs.} 160 960 0 0 0.2 0.2 {}

T {sense-node equalizer} 1360 640 0 0 0.3 0.3 {}
N 1420 760 1420 810 {lab=sa_bl}
N 1420 760 1630 760 {lab=sa_bl}
C {lab_pin.sym} 1420 760 0 0 {name=l45 sig_type=std_logic lab=sa_bl}
N 1920 760 1920 810 {lab=sa_blb}
N 1690 760 1920 760 {lab=sa_blb}
C {lab_pin.sym} 1920 760 0 1 {name=l46 sig_type=std_logic lab=sa_blb}
N 1420 870 1420 960 {lab=vbl}
N 1920 870 1920 960 {lab=vbl}
N 1420 960 1920 960 {lab=vbl}
C {lab_pin.sym} 1420 960 0 0 {name=l47 sig_type=std_logic lab=vbl}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 740 3 1 {name=MEN1
L=0.5
W=0.84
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
T {0.84 / 0.5 lvt
L = 0.5 passes VDD/2 best} 1700 680 0 0 0.2 0.2 {}
N 1660 690 1660 720 {lab=pre}
C {lab_pin.sym} 1660 690 0 0 {name=l48 sig_type=std_logic lab=pre}
N 1660 760 1660 860 {lab=vss}
C {lab_pin.sym} 1660 860 0 0 {name=l49 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 840 0 0 {name=MEN2
L=0.5
W=0.84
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
T {0.84 / 0.5 lvt
takes sa_bl to VBL} 1430 868 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 840 0 0 {name=l50 sig_type=std_logic lab=pre}
N 1420 840 1520 840 {lab=vss}
C {lab_pin.sym} 1520 840 0 1 {name=l51 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 840 0 0 {name=MEN3
L=0.5
W=0.84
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
T {0.84 / 0.5 lvt
takes sa_blb to VBL} 1930 868 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 840 0 0 {name=l52 sig_type=std_logic lab=pre}
N 1920 840 2020 840 {lab=vss}
C {lab_pin.sym} 2020 840 0 1 {name=l53 sig_type=std_logic lab=vss}

T {A read ends with the sense nodes only the bitline
signal apart, and the read switches join them to the
bitlines again when rs falls. These devices are
narrow because they load pre, which switches in
every read.} 1360 990 0 0 0.2 0.2 {}

T {decision inverters} 160 1060 0 0 0.3 0.3 {}
N 160 1120 1240 1120 {lab=vddp}
C {lab_pin.sym} 160 1120 0 0 {name=l54 sig_type=std_logic lab=vddp}
N 160 1760 1240 1760 {lab=vss}
C {lab_pin.sym} 160 1760 0 0 {name=l55 sig_type=std_logic lab=vss}
N 100 1430 180 1430 {lab=s}
C {lab_pin.sym} 100 1430 0 0 {name=l56 sig_type=std_logic lab=s}
N 180 1220 180 1640 {lab=s}
N 220 1250 220 1610 {lab=s_b}
N 220 1430 300 1430 {lab=s_b}
C {lab_pin.sym} 300 1430 0 1 {name=l57 sig_type=std_logic lab=s_b}
N 400 1480 460 1480 {lab=r}
C {lab_pin.sym} 400 1480 0 0 {name=l58 sig_type=std_logic lab=r}
N 460 1220 460 1640 {lab=r}
N 500 1250 500 1610 {lab=r_b}
N 500 1430 580 1430 {lab=r_b}
C {lab_pin.sym} 580 1430 0 1 {name=l59 sig_type=std_logic lab=r_b}

C {sky130_fd_pr/pfet_01v8.sym} 200 1220 0 0 {name=MIP3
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
twice MIN3} 230 1140 0 0 0.2 0.2 {}
N 220 1120 220 1190 {lab=vddp}
N 220 1220 320 1220 {lab=vddp}
C {lab_pin.sym} 320 1220 0 1 {name=l60 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 200 1640 0 0 {name=MIN3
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
until the latch decides} 230 1670 0 0 0.2 0.2 {}
N 220 1670 220 1760 {lab=vss}
N 220 1640 320 1640 {lab=vss}
C {lab_pin.sym} 320 1640 0 1 {name=l61 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 480 1220 0 0 {name=MIP4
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
as MIP3} 510 1140 0 0 0.2 0.2 {}
N 500 1120 500 1190 {lab=vddp}
N 500 1220 600 1220 {lab=vddp}
C {lab_pin.sym} 600 1220 0 1 {name=l62 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 480 1640 0 0 {name=MIN4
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
as MIN3} 510 1670 0 0 0.2 0.2 {}
N 500 1670 500 1760 {lab=vss}
N 500 1640 600 1640 {lab=vss}
C {lab_pin.sym} 600 1640 0 1 {name=l63 sig_type=std_logic lab=vss}

T {restore drivers} 780 1060 0 0 0.3 0.3 {}
N 820 1120 820 1190 {lab=vddp}
N 820 1250 820 1330 {lab=bl_u}
N 820 1390 820 1470 {lab=bl}
N 820 1530 820 1610 {lab=bl_d}
N 820 1670 820 1760 {lab=vss}
N 820 1430 900 1430 {lab=bl}
N 820 1290 780 1290 {lab=bl_u}
C {lab_pin.sym} 780 1290 0 0 {name=l98 sig_type=std_logic lab=bl_u}
N 820 1570 780 1570 {lab=bl_d}
C {lab_pin.sym} 780 1570 0 0 {name=l99 sig_type=std_logic lab=bl_d}
C {lab_pin.sym} 900 1430 0 1 {name=l64 sig_type=std_logic lab=bl}

C {sky130_fd_pr/pfet_01v8.sym} 800 1220 0 0 {name=MBP2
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
T {2 / 0.15, restore switch on rs_b} 830 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1220 0 0 {name=l65 sig_type=std_logic lab=rs_b}
N 820 1220 920 1220 {lab=vddp}
C {lab_pin.sym} 920 1220 0 1 {name=l66 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/pfet_01v8.sym} 800 1360 0 0 {name=MBP1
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
raises bl after a one} 830 1282 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1360 0 0 {name=l67 sig_type=std_logic lab=s_b}
N 820 1360 920 1360 {lab=vddp}
C {lab_pin.sym} 920 1360 0 1 {name=l68 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MBN2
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
lowers bl after a zero} 830 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1500 0 0 {name=l69 sig_type=std_logic lab=r}
N 820 1500 920 1500 {lab=vss}
C {lab_pin.sym} 920 1500 0 1 {name=l70 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 800 1640 0 0 {name=MBN1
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
T {1 / 0.15, restore switch on rs} 830 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1640 0 0 {name=l71 sig_type=std_logic lab=rs}
N 820 1640 920 1640 {lab=vss}
C {lab_pin.sym} 920 1640 0 1 {name=l72 sig_type=std_logic lab=vss}

N 1100 1120 1100 1190 {lab=vddp}
N 1100 1250 1100 1330 {lab=blb_u}
N 1100 1390 1100 1470 {lab=blb}
N 1100 1530 1100 1610 {lab=blb_d}
N 1100 1670 1100 1760 {lab=vss}
N 1100 1430 1180 1430 {lab=blb}
N 1100 1290 1060 1290 {lab=blb_u}
C {lab_pin.sym} 1060 1290 0 0 {name=l100 sig_type=std_logic lab=blb_u}
N 1100 1570 1060 1570 {lab=blb_d}
C {lab_pin.sym} 1060 1570 0 0 {name=l101 sig_type=std_logic lab=blb_d}
C {lab_pin.sym} 1180 1430 0 1 {name=l73 sig_type=std_logic lab=blb}

C {sky130_fd_pr/pfet_01v8.sym} 1080 1220 0 0 {name=MBP4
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
T {2 / 0.15, restore switch on rs_b} 1110 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1220 0 0 {name=l74 sig_type=std_logic lab=rs_b}
N 1100 1220 1200 1220 {lab=vddp}
C {lab_pin.sym} 1200 1220 0 1 {name=l75 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/pfet_01v8.sym} 1080 1360 0 0 {name=MBP3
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
raises blb after a zero} 1110 1282 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1360 0 0 {name=l76 sig_type=std_logic lab=r_b}
N 1100 1360 1200 1360 {lab=vddp}
C {lab_pin.sym} 1200 1360 0 1 {name=l77 sig_type=std_logic lab=vddp}

C {sky130_fd_pr/nfet_01v8.sym} 1080 1500 0 0 {name=MBN4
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
lowers blb after a one} 1110 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1500 0 0 {name=l78 sig_type=std_logic lab=s}
N 1100 1500 1200 1500 {lab=vss}
C {lab_pin.sym} 1200 1500 0 1 {name=l79 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1080 1640 0 0 {name=MBN3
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
T {1 / 0.15, restore switch on rs} 1110 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1640 0 0 {name=l80 sig_type=std_logic lab=rs}
N 1100 1640 1200 1640 {lab=vss}
C {lab_pin.sym} 1200 1640 0 1 {name=l81 sig_type=std_logic lab=vss}

T {Both StrongARM outputs stay high until it decides, so s and r
stay low and an unresolved column drives neither bitline.
The rs devices are placed at the rails and the decision devices
on the pair. In the other order the inner nodes kept the levels
of the previous read, and rs shared them onto the pair before
the decision (85 mV toward the old data at ss_cold).} 1340 1200 0 0 0.2 0.2 {}

T {write charge buckets} 2300 780 0 0 0.3 0.3 {}
N 2200 1100 2280 1100 {lab=we_en}
N 2200 1500 2280 1500 {lab=we_en}
N 2320 850 2320 870 {lab=bl}
C {lab_pin.sym} 2320 850 0 0 {name=l82 sig_type=std_logic lab=bl}
N 2320 930 2320 1070 {lab=bl_wb}
N 2320 1000 2600 1000 {lab=bl_wb}
N 2600 1000 2600 1020 {lab=bl_wb}
C {lab_pin.sym} 2600 1000 0 1 {name=l102 sig_type=std_logic lab=bl_wb}
N 2600 1080 2600 1100 {lab=bl_wb}
N 2500 1100 2600 1100 {lab=bl_wb}
N 2500 1000 2500 1100 {lab=bl_wb}
N 2320 1130 2320 1160 {lab=vss}
C {lab_pin.sym} 2320 1160 0 0 {name=l83 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 900 0 0 {name=MWC1
L=0.5
W=0.84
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
T {0.84 / 0.5 lvt
joins bl in the restore phase} 2330 928 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 900 0 0 {name=l84 sig_type=std_logic lab=pre}
N 2320 900 2420 900 {lab=vss}
C {lab_pin.sym} 2420 900 0 1 {name=l85 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2300 1100 0 0 {name=MWR1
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
discharges the bucket while we_en is high} 2330 1130 0 0 0.2 0.2 {}
N 2320 1100 2420 1100 {lab=vss}
C {lab_pin.sym} 2420 1100 0 1 {name=l86 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 1050 0 0 {name=MWK1
L=0.8
W=1.28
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
T {1.28 / 0.8 lvt
roughly 9 fF of gate} 2610 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 1050 0 0 {name=l87 sig_type=std_logic lab=vddp}
N 2600 1050 2700 1050 {lab=vss}
C {lab_pin.sym} 2700 1050 0 1 {name=l88 sig_type=std_logic lab=vss}

N 2320 1250 2320 1270 {lab=blb}
C {lab_pin.sym} 2320 1250 0 0 {name=l89 sig_type=std_logic lab=blb}
N 2320 1330 2320 1470 {lab=blb_wb}
N 2320 1400 2600 1400 {lab=blb_wb}
N 2600 1400 2600 1420 {lab=blb_wb}
C {lab_pin.sym} 2600 1400 0 1 {name=l103 sig_type=std_logic lab=blb_wb}
N 2600 1480 2600 1500 {lab=blb_wb}
N 2500 1500 2600 1500 {lab=blb_wb}
N 2500 1400 2500 1500 {lab=blb_wb}
N 2320 1530 2320 1560 {lab=vss}
C {lab_pin.sym} 2320 1560 0 0 {name=l90 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1300 0 0 {name=MWC2
L=0.5
W=0.84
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
T {0.84 / 0.5 lvt, as MWC1} 2330 1328 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 1300 0 0 {name=l91 sig_type=std_logic lab=pre}
N 2320 1300 2420 1300 {lab=vss}
C {lab_pin.sym} 2420 1300 0 1 {name=l92 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2300 1500 0 0 {name=MWR2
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
T {0.42 / 0.15, as MWR1} 2330 1530 0 0 0.2 0.2 {}
N 2320 1500 2420 1500 {lab=vss}
C {lab_pin.sym} 2420 1500 0 1 {name=l93 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 1450 0 0 {name=MWK2
L=0.8
W=1.28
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
T {1.28 / 0.8 lvt, as MWK1} 2610 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 1450 0 0 {name=l94 sig_type=std_logic lab=vddp}
N 2600 1450 2700 1450 {lab=vss}
C {lab_pin.sym} 2700 1450 0 1 {name=l95 sig_type=std_logic lab=vss}

T {A write leaves more charge on the pair than a read. The buckets
in bl_precharge take the read share and these take the rest.
Each bucket is emptied while we_en is high and shares its charge
with the bitline once pre rises.} 2300 1600 0 0 0.2 0.2 {}
