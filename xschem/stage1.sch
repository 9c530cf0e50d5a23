v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage1: first gain stage, NMOS lvt pair with PMOS mirror load (inp to o1 inverts)} -560 -420 0 0 0.4 0.4 {}
T {tail current 1:1 from ib1; Cm of the loop is outside this cell} -560 -370 0 0 0.25 0.25 {}
T {M3, M4  pfet_01v8_lvt W=16 L=2: mirror load
low Vsg: o1 sits near vdd - 0.55 V
long L for gain and matching
diode on the inn side, so inp to o1 inverts} 500 -170 0 0 0.25 0.25 {}
T {M1, M2  nfet_01v8_lvt W=80 L=2: input pair
WL = 160 um2 a side: sigma(Vos) below 1 mV
deep weak inversion, gm/Id = 24:
gm1 = 55 uS at 2.3 uA a side
low Vgs: the tail keeps 0.15 V of margin at
vin = 0.7 V, ss_cold and fs -40 C 1.62 V (W=60
left 0.147 V there; a shorter L raised Vt)} 500 -40 0 0 0.25 0.25 {}
T {M5, M6  nfet_01v8 W=32 L=2: tail, 1:1 from ib1
low current density: the tail keeps
its Vds margin at vin = 0.7 V} 500 110 0 0 0.25 0.25 {}
T {estimated wire load} 1160 -110 0 0 0.2 0.2 {}
T {estimated wire load} 1160 50 0 0 0.2 0.2 {}
T {estimated wire load} 1160 210 0 0 0.2 0.2 {}
N -20 -70 -20 -50 {lab=d1}
N -20 -130 -20 -150 {lab=vdd}
N 20 -100 40 -100 {lab=d1}
N -20 -100 -120 -100 {lab=vdd}
N -120 -100 -120 -150 {lab=vdd}
N -120 -150 -20 -150 {lab=vdd}
N 40 -100 40 -50 {lab=d1}
N 40 -50 -20 -50 {lab=d1}
N 320 -70 320 -50 {lab=o1}
N 320 -130 320 -150 {lab=vdd}
N 280 -100 260 -100 {lab=d1}
N 320 -100 420 -100 {lab=vdd}
N 420 -100 420 -150 {lab=vdd}
N 420 -150 320 -150 {lab=vdd}
N 40 -100 260 -100 {lab=d1}
N -20 -30 -20 -50 {lab=d1}
N -20 30 -20 50 {lab=tail}
N 20 0 40 0 {lab=inn}
N -20 0 -120 0 {lab=vss}
N 320 -30 320 -50 {lab=o1}
N 320 30 320 50 {lab=tail}
N 280 0 260 0 {lab=inp}
N 320 0 420 0 {lab=vss}
N 170 120 170 100 {lab=tail}
N 170 180 170 200 {lab=vss}
N 130 150 110 150 {lab=ib1}
N 170 150 270 150 {lab=vss}
N 270 150 270 200 {lab=vss}
N 270 200 170 200 {lab=vss}
N -70 120 -70 100 {lab=ib1}
N -70 180 -70 200 {lab=vss}
N -30 150 -10 150 {lab=ib1}
N -70 150 -170 150 {lab=vss}
N -170 150 -170 200 {lab=vss}
N -170 200 -70 200 {lab=vss}
N -10 150 -10 100 {lab=ib1}
N -10 100 -70 100 {lab=ib1}
N -10 150 110 150 {lab=ib1}
N -20 50 170 50 {lab=tail}
N 170 50 320 50 {lab=tail}
N 170 50 170 100 {lab=tail}
N 1100 -130 1100 -150 {lab=o1}
N 1100 -70 1100 -50 {lab=vss}
N 1100 30 1100 10 {lab=d1}
N 1100 90 1100 110 {lab=vss}
N 1100 190 1100 170 {lab=tail}
N 1100 250 1100 270 {lab=vss}
C {devices/iopin.sym} -480 -280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -480 -240 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -480 -200 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -480 -160 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -480 -120 0 0 {name=p5 lab=o1}
C {devices/ipin.sym} -480 -80 0 0 {name=p6 lab=ib1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 1 {name=M3
L=2
W=16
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
C {devices/lab_pin.sym} -20 -150 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=M4
L=2
W=16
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
C {devices/lab_pin.sym} 320 -150 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 1 {name=M2
L=2
W=80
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
C {devices/lab_pin.sym} -120 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1
L=2
W=80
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
C {devices/lab_pin.sym} 420 0 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l7 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l8 sig_type=std_logic lab=o1}
C {sky130_fd_pr/nfet_01v8.sym} 150 150 0 0 {name=M5
L=2
W=32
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
C {devices/lab_pin.sym} 170 200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -50 150 0 1 {name=M6
L=2
W=32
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
C {devices/lab_pin.sym} -70 200 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -70 100 0 0 {name=l11 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 170 50 0 1 {name=l12 sig_type=std_logic lab=tail}
C {devices/capa.sym} 1100 -100 0 0 {name=CW1
m=1
value=5f}
C {devices/lab_pin.sym} 1100 -150 0 0 {name=l13 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1100 -50 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 60 0 0 {name=CW2
m=1
value=3f}
C {devices/lab_pin.sym} 1100 10 0 0 {name=l15 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1100 110 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 220 0 0 {name=CW3
m=1
value=3f}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l18 sig_type=std_logic lab=vss}
