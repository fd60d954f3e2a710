v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vbl_ref  half-supply bitline reference with follower pair} -400 -860 0 0 0.5 0.5 {}
C {iopin.sym} -400 -760 0 0 {name=p0 lab=vbl}
C {iopin.sym} -400 -720 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=vss}

T {NMOS diode chain} -60 -580 0 0 0.3 0.3 {}
T {follower and bleeder} 340 -580 0 0 0.3 0.3 {}
T {upper clamp} 700 -580 0 0 0.3 0.3 {}
T {PMOS clamp bias} 1140 -580 0 0 0.3 0.3 {}
T {rail decoupling, 12 pF} 1820 -580 0 0 0.3 0.3 {}

T {The NMOS diodes, the follower and the bleeder each sit in a p-well of their own with the bulk
tied to the source. All four then see the same body bias and run at the same current density,
which keeps the chain symmetric about mid at every corner.} -100 380 0 0 0.25 0.25 {}
T {An access can still leave about 7 fC per column on the rail at 1.5 V with the bitline buckets
in place. The follower current was doubled for this, to eight times the chain current,
which halves the output resistance of the rail.} -100 480 0 0 0.25 0.25 {}

N -100 -500 0 -500 {lab=vdda}
N 0 -500 400 -500 {lab=vdda}
N 400 -500 1200 -500 {lab=vdda}
C {lab_pin.sym} -100 -500 0 0 {name=l1 sig_type=std_logic lab=vdda}
N -100 300 0 300 {lab=vss}
N 0 300 400 300 {lab=vss}
N 400 300 780 300 {lab=vss}
N 780 300 1200 300 {lab=vss}
N 1200 300 1600 300 {lab=vss}
N 1600 300 1920 300 {lab=vss}
N 1920 300 2180 300 {lab=vss}
N 2180 300 2440 300 {lab=vss}
N 2440 300 2700 300 {lab=vss}
N 2700 300 2960 300 {lab=vss}
N 2960 300 3220 300 {lab=vss}
C {lab_pin.sym} -100 300 0 0 {name=l2 sig_type=std_logic lab=vss}

C {sky130_fd_pr/res_high_po.sym} 0 -420 0 0 {name=R1
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
N 0 -500 0 -450 {lab=vdda}
N -20 -420 -40 -420 {lab=vss}
C {lab_pin.sym} -40 -420 0 0 {name=l3 sig_type=std_logic lab=vss}
T {0.35 / 160, about 150 kohm
sets the chain current} 110 -432 0 0 0.2 0.2 {}
N 0 -390 0 -360 {lab=gn}
N 0 -360 0 -320 {lab=gn}
C {lab_pin.sym} 0 -360 0 1 {name=l4 sig_type=std_logic lab=gn}
N 0 -320 0 -290 {lab=gn}
N -40 -260 -60 -260 {lab=gn}
N -60 -260 -60 -320 {lab=gn}
N -60 -320 0 -320 {lab=gn}
N 0 -320 320 -320 {lab=gn}
N 320 -320 320 -250 {lab=gn}
N 320 -250 360 -250 {lab=gn}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -260 0 0 {name=M1
L=1
W=2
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
N 0 -260 70 -260 {lab=mid}
C {lab_pin.sym} 70 -260 0 1 {name=l5 sig_type=std_logic lab=mid}
T {2 / 1, lvt
upper diode, lvt for
headroom at 1.5 V} 130 -272 0 0 0.2 0.2 {}
N 0 -230 0 -210 {lab=mid}
N 0 -210 0 -190 {lab=mid}
C {lab_pin.sym} 0 -210 0 1 {name=l6 sig_type=std_logic lab=mid}
N 0 -190 0 -170 {lab=mid}
N -40 -140 -60 -140 {lab=mid}
N -60 -140 -60 -190 {lab=mid}
N -60 -190 0 -190 {lab=mid}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -140 0 0 {name=M2
L=1
W=2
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
N 0 -140 70 -140 {lab=xb}
C {lab_pin.sym} 70 -140 0 1 {name=l7 sig_type=std_logic lab=xb}
T {2 / 1, lvt
lower diode, matched
to M1} 130 -152 0 0 0.2 0.2 {}
N 0 -110 0 -90 {lab=xb}
N 0 -90 0 -70 {lab=xb}
C {lab_pin.sym} 0 -90 0 1 {name=l8 sig_type=std_logic lab=xb}

C {sky130_fd_pr/res_high_po.sym} 0 -40 0 0 {name=R2
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
N -20 -40 -40 -40 {lab=vss}
C {lab_pin.sym} -40 -40 0 0 {name=l9 sig_type=std_logic lab=vss}
T {0.35 / 160
matched to R1} 110 -52 0 0 0.2 0.2 {}
N 0 -10 0 300 {lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -250 0 0 {name=M3
L=1
W=16
nf=8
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
N 400 -500 400 -280 {lab=vdda}
N 400 -250 470 -250 {lab=vbl}
C {lab_pin.sym} 470 -250 0 1 {name=l10 sig_type=std_logic lab=vbl}
T {16 / 1 in 8 fingers, lvt
follower, eight times M1
at the same density} 510 -262 0 0 0.2 0.2 {}
N 400 -220 400 -160 {lab=vbl}
N 400 -160 400 -140 {lab=vbl}
N 360 -110 340 -110 {lab=vbl}
N 340 -110 340 -160 {lab=vbl}
N 340 -160 400 -160 {lab=vbl}
N 400 -160 780 -160 {lab=vbl}
N 780 -160 880 -160 {lab=vbl}
C {lab_pin.sym} 880 -160 0 1 {name=l11 sig_type=std_logic lab=vbl}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -110 0 0 {name=M4
L=1
W=16
nf=8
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
N 400 -110 470 -110 {lab=yb}
C {lab_pin.sym} 470 -110 0 1 {name=l12 sig_type=std_logic lab=yb}
T {16 / 1 in 8 fingers, lvt
bleeder diode, eight
times M2} 510 -122 0 0 0.2 0.2 {}
N 400 -80 400 -60 {lab=yb}
N 400 -60 400 -40 {lab=yb}
C {lab_pin.sym} 400 -60 0 1 {name=l13 sig_type=std_logic lab=yb}

C {sky130_fd_pr/res_high_po.sym} 400 -10 0 0 {name=R3
W=2.8
L=160
model=res_high_po
spiceprefix=X
mult=1}
N 380 -10 360 -10 {lab=vss}
C {lab_pin.sym} 360 -10 0 0 {name=l14 sig_type=std_logic lab=vss}
T {2.8 / 160
one eighth of R2} 510 -22 0 0 0.2 0.2 {}
N 400 20 400 300 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 760 -80 0 0 {name=M6
L=2
W=4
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
N 780 -160 780 -110 {lab=vbl}
N 740 -80 700 -80 {lab=gp}
C {lab_pin.sym} 700 -80 0 0 {name=l15 sig_type=std_logic lab=gp}
N 780 -80 850 -80 {lab=vbl}
C {lab_pin.sym} 850 -80 0 1 {name=l16 sig_type=std_logic lab=vbl}
T {4 / 2
pulls vbl down when it
rises, only nA at VDD/2} 890 -92 0 0 0.2 0.2 {}
N 780 -50 780 300 {lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 -420 0 0 {name=R4
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
N 1200 -500 1200 -450 {lab=vdda}
N 1180 -420 1160 -420 {lab=vss}
C {lab_pin.sym} 1160 -420 0 0 {name=l17 sig_type=std_logic lab=vss}
T {0.35 / 300
divider carrying 3.2 uA at 1.8 V} 1310 -432 0 0 0.2 0.2 {}
N 1200 -390 1200 -340 {lab=midp}
N 1200 -340 1200 -310 {lab=midp}
N 1200 -340 1600 -340 {lab=midp}
N 1600 -340 1600 -310 {lab=midp}
C {lab_pin.sym} 1600 -340 0 1 {name=l18 sig_type=std_logic lab=midp}

C {sky130_fd_pr/res_high_po.sym} 1600 -280 0 0 {name=R5
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
N 1580 -280 1560 -280 {lab=vss}
C {lab_pin.sym} 1560 -280 0 0 {name=l19 sig_type=std_logic lab=vss}
T {0.35 / 300
lower leg, matched to R4} 1710 -292 0 0 0.2 0.2 {}
N 1600 -250 1600 300 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1180 -280 0 0 {name=M5
L=2
W=2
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
N 1200 -280 1270 -280 {lab=midp}
C {lab_pin.sym} 1270 -280 0 1 {name=l20 sig_type=std_logic lab=midp}
T {2 / 2
diode, stays off below 1.8 V} 1350 -292 0 0 0.2 0.2 {}
N 1160 -280 1140 -280 {lab=gp}
N 1140 -280 1140 -230 {lab=gp}
N 1140 -230 1200 -230 {lab=gp}
N 1200 -250 1200 -230 {lab=gp}
N 1200 -230 1200 -210 {lab=gp}
N 1200 -210 1200 -190 {lab=gp}
C {lab_pin.sym} 1200 -210 0 1 {name=l21 sig_type=std_logic lab=gp}

C {sky130_fd_pr/res_high_po.sym} 1200 -160 0 0 {name=R6
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
N 1180 -160 1160 -160 {lab=vss}
C {lab_pin.sym} 1160 -160 0 0 {name=l22 sig_type=std_logic lab=vss}
N 1200 -130 1200 -110 {lab=rp1}
N 1200 -110 1200 -90 {lab=rp1}
C {lab_pin.sym} 1200 -110 0 1 {name=l23 sig_type=std_logic lab=rp1}
C {sky130_fd_pr/res_high_po.sym} 1200 -60 0 0 {name=R7
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
N 1180 -60 1160 -60 {lab=vss}
C {lab_pin.sym} 1160 -60 0 0 {name=l24 sig_type=std_logic lab=vss}
N 1200 -30 1200 -10 {lab=rp2}
N 1200 -10 1200 10 {lab=rp2}
C {lab_pin.sym} 1200 -10 0 1 {name=l25 sig_type=std_logic lab=rp2}
C {sky130_fd_pr/res_high_po.sym} 1200 40 0 0 {name=R8
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
N 1180 40 1160 40 {lab=vss}
C {lab_pin.sym} 1160 40 0 0 {name=l26 sig_type=std_logic lab=vss}
N 1200 70 1200 90 {lab=rp3}
N 1200 90 1200 110 {lab=rp3}
C {lab_pin.sym} 1200 90 0 1 {name=l27 sig_type=std_logic lab=rp3}
C {sky130_fd_pr/res_high_po.sym} 1200 140 0 0 {name=R9
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
N 1180 140 1160 140 {lab=vss}
C {lab_pin.sym} 1160 140 0 0 {name=l28 sig_type=std_logic lab=vss}
N 1200 170 1200 300 {lab=vss}
T {R6 to R9, 0.35 / 500 each
about 1.9 Mohm in all,
a weak load for the diode} 1320 -20 0 0 0.2 0.2 {}

T {M7 to M12, 60 / 4 in six fingers, lvt
about 2 pF of gate each} 1820 -40 0 0 0.2 0.2 {}
N 1820 40 1860 40 {lab=vbl}
C {lab_pin.sym} 1820 40 0 0 {name=l29 sig_type=std_logic lab=vbl}
N 1860 40 2120 40 {lab=vbl}
N 2120 40 2380 40 {lab=vbl}
N 2380 40 2640 40 {lab=vbl}
N 2640 40 2900 40 {lab=vbl}
N 2900 40 3160 40 {lab=vbl}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 150 0 0 {name=M7
L=4
W=60
nf=6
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
N 1880 150 1860 150 {lab=vbl}
N 1860 150 1860 40 {lab=vbl}
N 1920 120 1920 100 {lab=vss}
C {lab_pin.sym} 1920 100 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1920 150 1990 150 {lab=vss}
C {lab_pin.sym} 1990 150 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1920 180 1920 300 {lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 150 0 0 {name=M8
L=4
W=60
nf=6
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
N 2140 150 2120 150 {lab=vbl}
N 2120 150 2120 40 {lab=vbl}
N 2180 120 2180 100 {lab=vss}
C {lab_pin.sym} 2180 100 0 1 {name=l32 sig_type=std_logic lab=vss}
N 2180 150 2250 150 {lab=vss}
C {lab_pin.sym} 2250 150 0 1 {name=l33 sig_type=std_logic lab=vss}
N 2180 180 2180 300 {lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 150 0 0 {name=M9
L=4
W=60
nf=6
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
N 2400 150 2380 150 {lab=vbl}
N 2380 150 2380 40 {lab=vbl}
N 2440 120 2440 100 {lab=vss}
C {lab_pin.sym} 2440 100 0 1 {name=l34 sig_type=std_logic lab=vss}
N 2440 150 2510 150 {lab=vss}
C {lab_pin.sym} 2510 150 0 1 {name=l35 sig_type=std_logic lab=vss}
N 2440 180 2440 300 {lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 150 0 0 {name=M10
L=4
W=60
nf=6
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
N 2660 150 2640 150 {lab=vbl}
N 2640 150 2640 40 {lab=vbl}
N 2700 120 2700 100 {lab=vss}
C {lab_pin.sym} 2700 100 0 1 {name=l36 sig_type=std_logic lab=vss}
N 2700 150 2770 150 {lab=vss}
C {lab_pin.sym} 2770 150 0 1 {name=l37 sig_type=std_logic lab=vss}
N 2700 180 2700 300 {lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 150 0 0 {name=M11
L=4
W=60
nf=6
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
N 2920 150 2900 150 {lab=vbl}
N 2900 150 2900 40 {lab=vbl}
N 2960 120 2960 100 {lab=vss}
C {lab_pin.sym} 2960 100 0 1 {name=l38 sig_type=std_logic lab=vss}
N 2960 150 3030 150 {lab=vss}
C {lab_pin.sym} 3030 150 0 1 {name=l39 sig_type=std_logic lab=vss}
N 2960 180 2960 300 {lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 150 0 0 {name=M12
L=4
W=60
nf=6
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
N 3180 150 3160 150 {lab=vbl}
N 3160 150 3160 40 {lab=vbl}
N 3220 120 3220 100 {lab=vss}
C {lab_pin.sym} 3220 100 0 1 {name=l40 sig_type=std_logic lab=vss}
N 3220 150 3290 150 {lab=vss}
C {lab_pin.sym} 3290 150 0 1 {name=l41 sig_type=std_logic lab=vss}
N 3220 180 3220 300 {lab=vss}
