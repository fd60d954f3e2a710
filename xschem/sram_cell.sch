v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sram_cell} -120 -460 0 0 0.5 0.5 {}
T {6T bitcell for half-VDD bitlines} -120 -420 0 0 0.3 0.3 {}
C {ipin.sym} -80 -360 0 0 {name=p0 lab=wl}
C {iopin.sym} -100 -330 0 0 {name=p1 lab=bl}
C {iopin.sym} -100 -300 0 0 {name=p2 lab=blb}
C {iopin.sym} -100 -270 0 0 {name=p3 lab=vdda}
C {iopin.sym} -100 -240 0 0 {name=p4 lab=vss}
T {storage latch} 400 -240 0 0 0.3 0.3 {}
T {access} 80 -240 0 0 0.3 0.3 {}
T {access} 780 -240 0 0 0.3 0.3 {}

N 150 -180 790 -180 {lab=vdda}
C {lab_pin.sym} 150 -180 0 0 {name=l1 sig_type=std_logic lab=vdda}
N 150 180 790 180 {lab=vss}
C {lab_pin.sym} 150 180 0 0 {name=l2 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 1 {name=M3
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
T {0.42 / 0.15 pull-up
minimum, so that
a write wins} 335 -170 0 0 0.2 0.2 {}
N 280 -180 280 -130 {lab=vdda}
N 280 -100 150 -100 {lab=vdda}
N 150 -100 150 -180 {lab=vdda}

C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 1 {name=M1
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
T {0.42 / 0.15 pull-down
minimum width} 335 125 0 0 0.2 0.2 {}
N 280 130 280 180 {lab=vss}
N 280 100 150 100 {lab=vss}
N 150 100 150 180 {lab=vss}

N 280 -70 280 70 {lab=q}
N 320 -100 320 100 {lab=qb}

C {sky130_fd_pr/pfet_01v8.sym} 640 -100 0 0 {name=M4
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
T {0.42 / 0.15 pull-up
minimum, so that
a write wins} 605 -170 0 1 0.2 0.2 {}
N 660 -180 660 -130 {lab=vdda}
N 660 -100 790 -100 {lab=vdda}
N 790 -100 790 -180 {lab=vdda}

C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=M2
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
T {0.42 / 0.15 pull-down
minimum width} 605 125 0 1 0.2 0.2 {}
N 660 130 660 180 {lab=vss}
N 660 100 790 100 {lab=vss}
N 790 100 790 180 {lab=vss}

N 660 -70 660 70 {lab=qb}
N 620 -100 620 100 {lab=q}

N 280 -20 620 -20 {lab=q}
N 660 20 320 20 {lab=qb}
C {lab_pin.sym} 280 -50 0 1 {name=l3 sig_type=std_logic lab=q}
C {lab_pin.sym} 660 -50 0 0 {name=l4 sig_type=std_logic lab=qb}

C {sky130_fd_pr/nfet_01v8.sym} 190 -20 3 1 {name=M5
L=0.4
W=0.5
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
T {0.5 / 0.4 access
long gate,
holds q down
in a read} 55 20 0 0 0.2 0.2 {}
N 190 -40 190 -60 {lab=wl}
C {lab_pin.sym} 190 -60 0 0 {name=l5 sig_type=std_logic lab=wl}
N 220 0 280 0 {lab=q}
N 40 0 160 0 {lab=bl}
N 190 0 190 100 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 750 -20 1 0 {name=M6
L=0.4
W=0.5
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
T {0.5 / 0.4 access
long gate,
holds qb down
in a read} 885 20 0 1 0.2 0.2 {}
N 750 -40 750 -60 {lab=wl}
C {lab_pin.sym} 750 -60 0 1 {name=l6 sig_type=std_logic lab=wl}
N 720 0 660 0 {lab=qb}
N 780 0 900 0 {lab=blb}
N 750 0 750 100 {lab=vss}

N 40 -140 40 140 {lab=bl}
C {lab_pin.sym} 40 -140 0 0 {name=l7 sig_type=std_logic lab=bl}
N 900 -140 900 140 {lab=blb}
C {lab_pin.sym} 900 -140 0 1 {name=l8 sig_type=std_logic lab=blb}

T {The access devices are made long rather than the pull-downs wide.
A 0.4 um access gate holds the low node down in a read and has less
mismatch of its own. The minimum pull-up still gives way to it in a
write at ff_hot, which is the worst write corner for these sizes.} 40 230 0 0 0.2 0.2 {}
