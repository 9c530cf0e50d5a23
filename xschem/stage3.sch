v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage3: gm3 on o2, mirror to o3, pull-up a replica ratio of the stage-1 load current (o2 to o3 non-inverting)} -560 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -560 -220 0 0 {name=p3 lab=o2}
C {devices/opin.sym} -560 -180 0 0 {name=p4 lab=o3}
C {devices/iopin.sym} -560 -140 0 0 {name=p5 lab=ibr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=M3A
L=0.5
W=6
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
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l2 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l3 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M3B
L=1.5
W=2.25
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
C {devices/lab_pin.sym} 20 50 0 1 {name=l5 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 20 110 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 80 0 0 {name=l7 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 20 80 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 80 0 0 {name=M3C
L=1.5
W=2.25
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
C {devices/lab_pin.sym} 260 50 0 1 {name=l9 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 260 110 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 80 0 0 {name=l11 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 260 80 0 1 {name=l12 sig_type=std_logic lab=vss}
T {M3A pfet_01v8_lvt W=6 L=0.5: 1.5 x MO, to match M3P
M3B, M3C nfet_01v8 W=2.25 L=1.5: 1:1 mirror to o3;
L=1.5 for ro at o3, where L=1 lost 6 dB at ff_hot} -320 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -120 0 0 {name=MRP
L=4
W=2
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
C {devices/lab_pin.sym} 500 -150 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -90 0 1 {name=l14 sig_type=std_logic lab=ibr}
C {devices/lab_pin.sym} 460 -120 0 0 {name=l15 sig_type=std_logic lab=ibr}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -120 0 0 {name=M3P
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
C {devices/lab_pin.sym} 740 -150 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l18 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l19 sig_type=std_logic lab=ibr}
C {devices/lab_pin.sym} 740 -120 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {MRP pfet_01v8_lvt W=2 L=4: replica diode, fed by ibr
(half the stage-1 tail current, from the bias cell);
its gate is not d1, which carries the input signal
M3P pfet_01v8_lvt W=12 L=4: pull-up, 6 x the replica,
1.5 x gma's current when o1 = d1, as M3A; long L for ro} 540 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 80 0 0 {name=C3
model=cap_mim_m3_1
W=1
L=1
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 720 50 0 0 {name=l21 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 720 110 0 0 {name=l22 sig_type=std_logic lab=vss}
T {C3  1 um x 1 um MIM: with o3's drawn wiring
(about 10 fF) it places the o3 pole near 6 MHz.
More o3 capacitance buys local margin at 400 pF
and costs outer gain margin at 12 nF} 760 50 0 0 0.25 0.25 {}
C {devices/capa.sym} 1100 -120 0 0 {name=CW1
m=1
value=2f}
C {devices/lab_pin.sym} 1100 -150 0 0 {name=l23 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1100 -90 0 0 {name=l24 sig_type=std_logic lab=vss}
T {estimated wire load} 1120 -130 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 40 0 0 {name=CW2
m=1
value=10f}
C {devices/lab_pin.sym} 1100 10 0 0 {name=l25 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l26 sig_type=std_logic lab=vss}
T {estimated wire load} 1120 30 0 0 0.2 0.2 {}
