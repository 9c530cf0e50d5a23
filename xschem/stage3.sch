v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage3: gm3 from o2, NMOS mirror to o3 against a cascoded PMOS source} -560 -470 0 0 0.4 0.4 {}
T {the PMOS reference takes its current from the ib3 sink; R3 sets the cascode gate below the mirror gate} -560 -420 0 0 0.25 0.25 {}
T {M3A  pfet_01v8_lvt W=5 L=0.5: gm3
half of MO width (mirror ratio 0.5)

M3B, M3C  nfet_01v8 W=2 L=2: mirror to o3
L=2 for output resistance at o3,
with its pole still near 100 MHz} -120 90 0 0 0.25 0.25 {}
T {R3  res_high_po W=0.35 L=65 (~66 kOhm at tt, 27 C):
cascode offset for the PMOS source at 3.5 uA

M3E, M3EC  W=12 L=4 / 0.5:
PMOS reference, current from ib3} 250 160 0 0 0.25 0.25 {}
T {M3D, M3DC  pfet_01v8_lvt W=97.7 L=4 / 0.5:
cascoded source of o3, about 29 uA at tt, 27 C
(stage-3 mirror current ~17 uA plus the class-AB
floating current ~12 uA); wide for a low Vdsat
under the Vsg of MP; cascoded so that o3
integrates (~2 MOhm at o3); W sets the o3 balance so
that gma runs at the load density (o1 = d1 at tt)} 880 -220 0 0 0.25 0.25 {}
T {estimated wire load} 1360 -30 0 0 0.2 0.2 {}
T {estimated wire load} 1360 130 0 0 0.2 0.2 {}
N 20 -170 20 -150 {lab=n3}
N 20 -230 20 -250 {lab=vdd}
N -20 -200 -40 -200 {lab=o2}
N 20 -200 120 -200 {lab=vdd}
N 120 -200 120 -250 {lab=vdd}
N 120 -250 20 -250 {lab=vdd}
N 20 -130 20 -150 {lab=n3}
N 20 -70 20 -50 {lab=vss}
N -20 -100 -40 -100 {lab=n3}
N 20 -100 120 -100 {lab=vss}
N 120 -100 120 -50 {lab=vss}
N 120 -50 20 -50 {lab=vss}
N -40 -100 -40 -150 {lab=n3}
N -40 -150 20 -150 {lab=n3}
N 320 -170 320 -150 {lab=p3}
N 320 -230 320 -250 {lab=vdd}
N 280 -200 260 -200 {lab=g3}
N 320 -200 420 -200 {lab=vdd}
N 420 -200 420 -250 {lab=vdd}
N 420 -250 320 -250 {lab=vdd}
N 320 -70 320 -50 {lab=g3}
N 320 -130 320 -150 {lab=p3}
N 280 -100 260 -100 {lab=ib3}
N 320 -100 420 -100 {lab=vdd}
N 320 -30 320 -50 {lab=g3}
N 320 30 320 50 {lab=ib3}
N 300 0 280 0 {lab=vss}
N 640 -170 640 -150 {lab=p3d}
N 640 -230 640 -250 {lab=vdd}
N 600 -200 580 -200 {lab=g3}
N 640 -200 740 -200 {lab=vdd}
N 740 -200 740 -250 {lab=vdd}
N 740 -250 640 -250 {lab=vdd}
N 640 -70 640 -50 {lab=o3}
N 640 -130 640 -150 {lab=p3d}
N 600 -100 580 -100 {lab=ib3}
N 640 -100 740 -100 {lab=vdd}
N 640 -30 640 -50 {lab=o3}
N 640 30 640 50 {lab=vss}
N 600 0 580 0 {lab=n3}
N 640 0 740 0 {lab=vss}
N 740 0 740 50 {lab=vss}
N 740 50 640 50 {lab=vss}
N 1300 -50 1300 -70 {lab=n3}
N 1300 10 1300 30 {lab=vss}
N 1300 110 1300 90 {lab=o3}
N 1300 170 1300 190 {lab=vss}
C {devices/iopin.sym} -480 -330 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -480 -290 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -480 -250 0 0 {name=p3 lab=o2}
C {devices/opin.sym} -480 -210 0 0 {name=p4 lab=o3}
C {devices/ipin.sym} -480 -170 0 0 {name=p5 lab=ib3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3A
L=0.5
W=5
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
C {devices/lab_pin.sym} -40 -200 0 0 {name=l1 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3B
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 sig_type=std_logic lab=n3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M3E
L=4
W=12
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
C {devices/lab_pin.sym} 260 -200 0 0 {name=l5 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=M3EC
L=0.5
W=12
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
C {devices/lab_pin.sym} 420 -100 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l8 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l9 sig_type=std_logic lab=p3}
C {sky130_fd_pr/res_high_po.sym} 320 0 2 1 {name=R3
W=0.35
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 50 0 1 {name=l10 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l12 sig_type=std_logic lab=g3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -200 0 0 {name=M3D
L=4
W=97.7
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
C {devices/lab_pin.sym} 580 -200 0 0 {name=l13 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 640 -250 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -100 0 0 {name=M3DC
L=0.5
W=97.7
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
C {devices/lab_pin.sym} 740 -100 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l16 sig_type=std_logic lab=ib3}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M3C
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 640 50 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -150 0 1 {name=l19 sig_type=std_logic lab=p3d}
C {devices/lab_pin.sym} 640 -50 0 1 {name=l20 sig_type=std_logic lab=o3}
C {devices/capa.sym} 1300 -20 0 0 {name=CW1
m=1
value=2f}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l21 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 140 0 0 {name=CW2
m=1
value=5f}
C {devices/lab_pin.sym} 1300 90 0 0 {name=l23 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l24 sig_type=std_logic lab=vss}
