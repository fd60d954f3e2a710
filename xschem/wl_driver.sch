v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wl_driver  NAND3 row select and wordline inverter} -400 -660 0 0 0.5 0.5 {}
C {ipin.sym} -360 -560 0 0 {name=p0 lab=pa}
C {ipin.sym} -360 -520 0 0 {name=p1 lab=pb}
C {ipin.sym} -360 -480 0 0 {name=p2 lab=wle}
C {opin.sym} -300 -560 0 0 {name=p3 lab=wl}
C {iopin.sym} -300 -520 0 0 {name=p4 lab=vddp}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=vss}

T {row select NAND3} 0 -360 0 0 0.3 0.3 {}
T {wordline inverter} 1140 -360 0 0 0.3 0.3 {}
T {wle arrives last, so it drives the top of the stack
next to sel_b, and the lower nodes are already discharged.} 0 290 0 0 0.25 0.25 {}

N -100 -280 20 -280 {lab=vddp}
N 20 -280 380 -280 {lab=vddp}
N 380 -280 740 -280 {lab=vddp}
N 740 -280 1160 -280 {lab=vddp}
C {lab_pin.sym} -100 -280 0 0 {name=l1 sig_type=std_logic lab=vddp}
N -100 240 740 240 {lab=vss}
N 740 240 1160 240 {lab=vss}
C {lab_pin.sym} -100 240 0 0 {name=l2 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M6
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
N 20 -280 20 -230 {lab=vddp}
N -20 -200 -60 -200 {lab=pa}
C {lab_pin.sym} -60 -200 0 0 {name=l3 sig_type=std_logic lab=pa}
N 20 -200 90 -200 {lab=vddp}
C {lab_pin.sym} 90 -200 0 1 {name=l4 sig_type=std_logic lab=vddp}
T {0.84 / 0.15
one unit pull-up} 160 -212 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 0 {name=M5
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
N 380 -280 380 -230 {lab=vddp}
N 340 -200 300 -200 {lab=pb}
C {lab_pin.sym} 300 -200 0 0 {name=l5 sig_type=std_logic lab=pb}
N 380 -200 450 -200 {lab=vddp}
C {lab_pin.sym} 450 -200 0 1 {name=l6 sig_type=std_logic lab=vddp}
T {0.84 / 0.15
one unit pull-up} 520 -212 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=M4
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
N 740 -280 740 -230 {lab=vddp}
N 700 -200 660 -200 {lab=wle}
C {lab_pin.sym} 660 -200 0 0 {name=l7 sig_type=std_logic lab=wle}
N 740 -200 810 -200 {lab=vddp}
C {lab_pin.sym} 810 -200 0 1 {name=l8 sig_type=std_logic lab=vddp}
T {0.84 / 0.15
one unit pull-up} 880 -212 0 0 0.2 0.2 {}

N 20 -170 20 -120 {lab=sel_b}
N 380 -170 380 -120 {lab=sel_b}
N 740 -170 740 -120 {lab=sel_b}
N 20 -120 380 -120 {lab=sel_b}
N 380 -120 740 -120 {lab=sel_b}
N 740 -120 1080 -120 {lab=sel_b}
N 740 -120 740 -70 {lab=sel_b}
C {lab_pin.sym} 1080 -120 0 1 {name=l20 sig_type=std_logic lab=sel_b}

C {sky130_fd_pr/nfet_01v8.sym} 720 -40 0 0 {name=M1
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
N 700 -40 660 -40 {lab=wle}
C {lab_pin.sym} 660 -40 0 0 {name=l9 sig_type=std_logic lab=wle}
N 740 -40 810 -40 {lab=vss}
C {lab_pin.sym} 810 -40 0 1 {name=l10 sig_type=std_logic lab=vss}
T {1.26 / 0.15
3 units, stack of three} 880 -52 0 0 0.2 0.2 {}
N 740 -10 740 10 {lab=n1}
N 740 10 740 30 {lab=n1}
C {lab_pin.sym} 740 10 0 1 {name=l18 sig_type=std_logic lab=n1}

C {sky130_fd_pr/nfet_01v8.sym} 720 60 0 0 {name=M2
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
N 700 60 660 60 {lab=pb}
C {lab_pin.sym} 660 60 0 0 {name=l11 sig_type=std_logic lab=pb}
N 740 60 810 60 {lab=vss}
C {lab_pin.sym} 810 60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1.26 / 0.15
3 units, stack of three} 880 48 0 0 0.2 0.2 {}
N 740 90 740 110 {lab=n2}
N 740 110 740 130 {lab=n2}
C {lab_pin.sym} 740 110 0 1 {name=l19 sig_type=std_logic lab=n2}

C {sky130_fd_pr/nfet_01v8.sym} 720 160 0 0 {name=M3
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
N 700 160 660 160 {lab=pa}
C {lab_pin.sym} 660 160 0 0 {name=l13 sig_type=std_logic lab=pa}
N 740 160 810 160 {lab=vss}
C {lab_pin.sym} 810 160 0 1 {name=l14 sig_type=std_logic lab=vss}
T {1.26 / 0.15
3 units, stack of three} 880 148 0 0 0.2 0.2 {}
N 740 190 740 240 {lab=vss}

N 1120 -200 1080 -200 {lab=sel_b}
N 1080 -200 1080 -120 {lab=sel_b}
N 1080 -120 1080 160 {lab=sel_b}
N 1080 160 1120 160 {lab=sel_b}

C {sky130_fd_pr/pfet_01v8.sym} 1140 -200 0 0 {name=M7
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
N 1160 -280 1160 -230 {lab=vddp}
N 1160 -200 1230 -200 {lab=vddp}
C {lab_pin.sym} 1230 -200 0 1 {name=l15 sig_type=std_logic lab=vddp}
T {3.0 / 0.15 in two fingers
charges a 40 fF wordline} 1300 -212 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1140 160 0 0 {name=M8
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
N 1160 190 1160 240 {lab=vss}
N 1160 160 1230 160 {lab=vss}
C {lab_pin.sym} 1230 160 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1.2 / 0.15
turns the wordline off quickly} 1300 148 0 0 0.2 0.2 {}

N 1160 -170 1160 -20 {lab=wl}
N 1160 -20 1160 130 {lab=wl}
N 1160 -20 1300 -20 {lab=wl}
C {lab_pin.sym} 1300 -20 0 1 {name=l17 sig_type=std_logic lab=wl}
