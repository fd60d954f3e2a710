v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bl_precharge} -700 -640 0 0 0.5 0.5 {}
T {Bitline equalizer, precharge to VBL and read buckets} -700 -600 0 0 0.3 0.3 {}
C {ipin.sym} -640 -520 0 0 {name=p0 lab=pre}
C {ipin.sym} -640 -490 0 0 {name=p1 lab=pre_b}
C {iopin.sym} -680 -460 0 0 {name=p2 lab=bl}
C {iopin.sym} -680 -430 0 0 {name=p3 lab=blb}
C {iopin.sym} -680 -400 0 0 {name=p4 lab=vbl}
C {iopin.sym} -680 -370 0 0 {name=p5 lab=vdda}
C {iopin.sym} -680 -340 0 0 {name=p6 lab=vss}

T {precharge delay} -560 -80 0 0 0.3 0.3 {}
N -560 0 -100 0 {lab=vdda}
C {lab_pin.sym} -560 0 0 0 {name=l1 sig_type=std_logic lab=vdda}
N -560 500 -100 500 {lab=vss}
C {lab_pin.sym} -560 500 0 0 {name=l2 sig_type=std_logic lab=vss}
N -480 0 -480 70 {lab=vdda}
N -220 0 -220 70 {lab=vdda}
N -480 430 -480 500 {lab=vss}
N -220 430 -220 500 {lab=vss}
N -600 250 -520 250 {lab=pre}
C {lab_pin.sym} -600 250 0 0 {name=l3 sig_type=std_logic lab=pre}
N -520 100 -520 400 {lab=pre}
N -480 130 -480 370 {lab=pd_b}
N -480 250 -260 250 {lab=pd_b}
N -480 320 -400 320 {lab=pd_b}
C {lab_pin.sym} -400 320 0 1 {name=l4 sig_type=std_logic lab=pd_b}
N -260 100 -260 400 {lab=pd_b}
N -220 130 -220 370 {lab=pd}
N -220 250 -140 250 {lab=pd}
C {lab_pin.sym} -140 250 0 1 {name=l5 sig_type=std_logic lab=pd}

C {sky130_fd_pr/pfet_01v8.sym} -500 100 0 0 {name=MDP1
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
T {1.68 / 0.15, strong, so the
precharge turns off at once} -470 20 0 0 0.2 0.2 {}
N -480 100 -380 100 {lab=vdda}
C {lab_pin.sym} -380 100 0 1 {name=l6 sig_type=std_logic lab=vdda}

C {sky130_fd_pr/nfet_01v8.sym} -500 400 0 0 {name=MDN1
L=0.5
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
T {0.42 / 0.5, long, holds the
precharge back behind the equalizer} -470 430 0 0 0.2 0.2 {}
N -480 400 -380 400 {lab=vss}
C {lab_pin.sym} -380 400 0 1 {name=l7 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} -240 100 0 0 {name=MDP2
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
inverter onto the precharge gates} -210 20 0 0 0.2 0.2 {}
N -220 100 -120 100 {lab=vdda}
C {lab_pin.sym} -120 100 0 1 {name=l8 sig_type=std_logic lab=vdda}

C {sky130_fd_pr/nfet_01v8.sym} -240 400 0 0 {name=MDN2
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
inverter onto the precharge gates} -210 430 0 0 0.2 0.2 {}
N -220 400 -120 400 {lab=vss}
C {lab_pin.sym} -120 400 0 1 {name=l9 sig_type=std_logic lab=vss}

T {Only the turn-on is delayed. A precharge
switch still on when the write drivers or
the row started pulled VBL down by 120 mV
at sf_hot, so pd_b rises through a strong
pfet.} -560 540 0 0 0.2 0.2 {}

N 600 40 600 880 {lab=bl}
C {lab_pin.sym} 600 40 0 0 {name=l10 sig_type=std_logic lab=bl}
N 1200 40 1200 880 {lab=blb}
C {lab_pin.sym} 1200 40 0 1 {name=l11 sig_type=std_logic lab=blb}

T {equalizer} 640 130 0 0 0.3 0.3 {}
N 600 220 870 220 {lab=bl}
N 930 220 1200 220 {lab=blb}
N 900 160 900 180 {lab=pre}
C {lab_pin.sym} 900 160 0 0 {name=l12 sig_type=std_logic lab=pre}
N 900 220 900 330 {lab=vss}
C {lab_pin.sym} 900 330 0 0 {name=l13 sig_type=std_logic lab=vss}
N 600 440 870 440 {lab=bl}
N 930 440 1200 440 {lab=blb}
N 900 380 900 400 {lab=pd_b}
C {lab_pin.sym} 900 380 0 0 {name=l14 sig_type=std_logic lab=pd_b}
N 900 440 900 540 {lab=vdda}
C {lab_pin.sym} 900 540 0 0 {name=l15 sig_type=std_logic lab=vdda}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 3 1 {name=MEQN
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
T {2 / 0.5 lvt
L = 0.5 passes VDD/2 best} 940 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 420 1 0 {name=MEQP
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
adds drive close to either rail} 940 370 0 0 0.2 0.2 {}

T {precharge to VBL} 640 530 0 0 0.3 0.3 {}
N 600 640 720 640 {lab=bl}
N 1080 640 1200 640 {lab=blb}
N 600 880 720 880 {lab=bl}
N 1080 880 1200 880 {lab=blb}
N 780 640 1020 640 {lab=vbl}
N 780 880 1020 880 {lab=vbl}
N 900 640 900 880 {lab=vbl}
N 900 880 900 960 {lab=vbl}
C {lab_pin.sym} 900 960 0 0 {name=l16 sig_type=std_logic lab=vbl}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 620 3 1 {name=MPN1
L=0.5
W=1.0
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
T {1 / 0.5 lvt
half as wide as
MEQN, sets the
pair to VBL} 770 564 0 0 0.2 0.2 {}
N 750 580 750 600 {lab=pd}
C {lab_pin.sym} 750 580 0 0 {name=l17 sig_type=std_logic lab=pd}
N 750 640 750 730 {lab=vss}
C {lab_pin.sym} 750 730 0 0 {name=l18 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 620 1 0 {name=MPN2
L=0.5
W=1.0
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
T {1 / 0.5 lvt
as MPN1} 1030 564 0 1 0.2 0.2 {}
N 1050 580 1050 600 {lab=pd}
C {lab_pin.sym} 1050 580 0 1 {name=l19 sig_type=std_logic lab=pd}
N 1050 640 1050 730 {lab=vss}
C {lab_pin.sym} 1050 730 0 1 {name=l20 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 750 860 1 0 {name=MPP1
L=0.15
W=0.5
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
T {0.5 / 0.15
adds drive at 1.95 V} 770 804 0 0 0.2 0.2 {}
N 750 820 750 840 {lab=pd_b}
C {lab_pin.sym} 750 820 0 0 {name=l21 sig_type=std_logic lab=pd_b}
N 750 880 750 970 {lab=vdda}
C {lab_pin.sym} 750 970 0 0 {name=l22 sig_type=std_logic lab=vdda}

C {sky130_fd_pr/pfet_01v8.sym} 1050 860 3 1 {name=MPP2
L=0.15
W=0.5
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
T {0.5 / 0.15
as MPP1} 1030 804 0 1 0.2 0.2 {}
N 1050 820 1050 840 {lab=pd_b}
C {lab_pin.sym} 1050 820 0 1 {name=l23 sig_type=std_logic lab=pd_b}
N 1050 880 1050 970 {lab=vdda}
C {lab_pin.sym} 1050 970 0 1 {name=l24 sig_type=std_logic lab=vdda}

T {At ss_cold an lvt nfet with 0.75 V of gate drive carries about four
times the current at L = 0.5 that it carries at L = 0.15, so the
switches that pass VDD/2 are long. pre and pd switch in every read, so
the switches are no wider than the pair residue at ss_cold needs. At
twice these widths, with the sense-node equalizer of col_write at
2 / 0.5, the residue was under 2 mV against its 10 mV limit, for about
20 uA more read current.} 600 1020 0 0 0.2 0.2 {}

T {read bucket} 80 40 0 0 0.3 0.3 {}
N 440 130 440 100 {lab=bl}
N 440 100 600 100 {lab=bl}
N 440 190 440 270 {lab=bl_link}
N 440 230 360 230 {lab=bl_link}
C {lab_pin.sym} 360 230 0 0 {name=l25 sig_type=std_logic lab=bl_link}
N 440 330 440 410 {lab=bl_bucket}
N 440 470 440 550 {lab=bl_reset}
N 440 510 360 510 {lab=bl_reset}
C {lab_pin.sym} 360 510 0 0 {name=l26 sig_type=std_logic lab=bl_reset}
N 440 610 440 640 {lab=vss}
C {lab_pin.sym} 440 640 0 0 {name=l27 sig_type=std_logic lab=vss}
N 80 370 440 370 {lab=bl_bucket}
C {lab_pin.sym} 80 370 0 0 {name=l28 sig_type=std_logic lab=bl_bucket}
N 180 370 180 390 {lab=bl_bucket}
N 180 450 180 470 {lab=bl_bucket}
N 80 470 180 470 {lab=bl_bucket}
N 80 370 80 470 {lab=bl_bucket}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 160 0 0 {name=MCA1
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
T {0.84 / 0.5 lvt, connect switch,
opens first as an access starts} 450 188 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 160 0 0 {name=l29 sig_type=std_logic lab=pre}
N 440 160 540 160 {lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l30 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 300 0 0 {name=MCB1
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
T {0.84 / 0.5 lvt, connect switch,
closes last in the restore} 450 328 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 300 0 0 {name=l31 sig_type=std_logic lab=pd}
N 440 300 540 300 {lab=vss}
C {lab_pin.sym} 540 300 0 1 {name=l32 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MRA1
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
T {0.42 / 0.15, reset switch,
opens first in the restore} 450 468 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 440 0 0 {name=l33 sig_type=std_logic lab=pre_b}
N 440 440 540 440 {lab=vss}
C {lab_pin.sym} 540 440 0 1 {name=l34 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 420 580 0 0 {name=MRB1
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
T {0.42 / 0.15, reset switch,
held off until the connect opens} 450 608 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 580 0 0 {name=l35 sig_type=std_logic lab=pd_b}
N 440 580 540 580 {lab=vss}
C {lab_pin.sym} 540 580 0 1 {name=l36 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 420 0 0 {name=MCAP1
L=0.8
W=0.5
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
T {0.5 / 0.8 lvt, roughly 3 fF of gate,
sized for the read charge of the
drawn column} 80 484 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 420 0 0 {name=l37 sig_type=std_logic lab=vdda}
N 180 420 280 420 {lab=vss}
C {lab_pin.sym} 280 420 0 1 {name=l38 sig_type=std_logic lab=vss}

T {read bucket} 1720 40 0 1 0.3 0.3 {}
N 1360 130 1360 100 {lab=blb}
N 1200 100 1360 100 {lab=blb}
N 1360 190 1360 270 {lab=blb_link}
N 1360 230 1440 230 {lab=blb_link}
C {lab_pin.sym} 1440 230 0 1 {name=l39 sig_type=std_logic lab=blb_link}
N 1360 330 1360 410 {lab=blb_bucket}
N 1360 470 1360 550 {lab=blb_reset}
N 1360 510 1440 510 {lab=blb_reset}
C {lab_pin.sym} 1440 510 0 1 {name=l40 sig_type=std_logic lab=blb_reset}
N 1360 610 1360 640 {lab=vss}
C {lab_pin.sym} 1360 640 0 1 {name=l41 sig_type=std_logic lab=vss}
N 1360 370 1720 370 {lab=blb_bucket}
C {lab_pin.sym} 1720 370 0 1 {name=l42 sig_type=std_logic lab=blb_bucket}
N 1620 370 1620 390 {lab=blb_bucket}
N 1620 450 1620 470 {lab=blb_bucket}
N 1620 470 1720 470 {lab=blb_bucket}
N 1720 370 1720 470 {lab=blb_bucket}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 160 0 1 {name=MCA2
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
T {0.84 / 0.5 lvt, as MCA1} 1350 188 0 1 0.2 0.2 {}
C {lab_pin.sym} 1400 160 0 1 {name=l43 sig_type=std_logic lab=pre}
N 1360 160 1260 160 {lab=vss}
C {lab_pin.sym} 1260 160 0 0 {name=l44 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 300 0 1 {name=MCB2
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
T {0.84 / 0.5 lvt, as MCB1} 1350 328 0 1 0.2 0.2 {}
C {lab_pin.sym} 1400 300 0 1 {name=l45 sig_type=std_logic lab=pd}
N 1360 300 1260 300 {lab=vss}
C {lab_pin.sym} 1260 300 0 0 {name=l46 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1380 440 0 1 {name=MRA2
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
T {0.42 / 0.15, as MRA1} 1350 468 0 1 0.2 0.2 {}
C {lab_pin.sym} 1400 440 0 1 {name=l47 sig_type=std_logic lab=pre_b}
N 1360 440 1260 440 {lab=vss}
C {lab_pin.sym} 1260 440 0 0 {name=l48 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1380 580 0 1 {name=MRB2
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
T {0.42 / 0.15, as MRB1} 1350 608 0 1 0.2 0.2 {}
C {lab_pin.sym} 1400 580 0 1 {name=l49 sig_type=std_logic lab=pd_b}
N 1360 580 1260 580 {lab=vss}
C {lab_pin.sym} 1260 580 0 0 {name=l50 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 420 0 1 {name=MCAP2
L=0.8
W=0.5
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
T {0.5 / 0.8 lvt, as MCAP1} 1720 484 0 1 0.2 0.2 {}
C {lab_pin.sym} 1660 420 0 1 {name=l51 sig_type=std_logic lab=vdda}
N 1620 420 1520 420 {lab=vss}
C {lab_pin.sym} 1520 420 0 0 {name=l52 sig_type=std_logic lab=vss}

T {Every access leaves charge on the pair once the pair is released: the
StrongARM reset does so in a read, and the write and read switches in a
write. The reference sinks little of it at 1.5 V. Each bucket is emptied
to ground in the access phase and shares charge with its bitline in the
restore phase, and the series pairs keep connect and reset from
overlapping. With 0.60 um buckets VBL ended 34.7 mV high after reads at
ff_hot on the extracted column, whose bitlines carry more wire than the
estimate. The narrower equalizer and precharge switches give less channel
charge back to the pair as they turn on, so the buckets shrank with them.
At 0.90 um VBL ended 31 mV low at ss_cold, and at 0.60 um 24 mV low at
ss_cold and 15 mV high at ff_hot.} 1300 700 0 0 0.2 0.2 {}
