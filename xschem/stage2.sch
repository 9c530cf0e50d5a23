v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage2: gma on o1 into the active zero block, gmb into the diode load at o2 (o1 to o2 non-inverting)} -560 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -560 -220 0 0 {name=p3 lab=o1}
C {devices/opin.sym} -560 -180 0 0 {name=p4 lab=o2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MA
L=1
W=20
nf=8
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
C {devices/lab_pin.sym} 20 -90 0 1 {name=l2 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l3 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MA  pfet_01v8_lvt W=20 L=1 nf=8: gma, ~7 uA
gate on o1, which sits at d1 (the stage-1 load's gate):
its current is a ratio of the load current, and L=1 keeps
o1 - d1 within about 20 mV over the corners.
Eight fingers halve the drain on the zero node z,
whose capacitance sets the lead's upper pole (Rz Cpz)} 60 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MZ
L=0.5
W=4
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
C {devices/lab_pin.sym} 20 50 0 1 {name=l5 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 20 110 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 80 0 0 {name=l7 sig_type=std_logic lab=zg}
C {devices/lab_pin.sym} 20 80 0 1 {name=l8 sig_type=std_logic lab=vss}
T {MZ  nfet_01v8 W=4 L=0.5: gmz diode through RZ
L=0.5 so gds << gmz (about 1:100), the lead
of the block reaches its top} -300 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 180 80 0 0 {name=RZ
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 50 0 0 {name=l9 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 180 110 0 0 {name=l10 sig_type=std_logic lab=zg}
C {devices/lab_pin.sym} 160 80 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 80 0 0 {name=CZ
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 50 0 0 {name=l12 sig_type=std_logic lab=zg}
C {devices/lab_pin.sym} 300 110 0 0 {name=l13 sig_type=std_logic lab=vss}
T {RZ  res_high_po W=0.35 L=50 (~50 kOhm)
CZ  7 um x 7 um MIM (~0.1 pF)
zero 1/(2 pi RZ CZ) near 28 MHz, where the
local loop crosses at 400 pF. RZ with node z
makes the lead's upper pole: at L=70 it sat
close to that crossing and the drawn core kept
only 6.4 dB of local gain margin at ss_cold} 160 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -120 0 0 {name=MO
L=0.5
W=4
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
C {devices/lab_pin.sym} 520 -150 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l15 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l16 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MB
L=0.5
W=4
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
C {devices/lab_pin.sym} 520 50 0 1 {name=l18 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 520 110 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 80 0 0 {name=l20 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 520 80 0 1 {name=l21 sig_type=std_logic lab=vss}
T {MO  pfet_01v8_lvt W=4 L=0.5: diode load
keeps o2 a small, low-impedance node;
M3A in stage3 is its 1:1 copy} 560 -170 0 0 0.25 0.25 {}
T {MB  nfet_01v8 W=4 L=0.5: gmb
1:1 copy of MZ at its length} 560 50 0 0 0.25 0.25 {}
C {devices/capa.sym} 1000 -120 0 0 {name=CW1
m=1
value=3f}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l22 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1000 -90 0 0 {name=l23 sig_type=std_logic lab=vss}
T {estimated wire load} 1020 -130 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 40 0 0 {name=CW2
m=1
value=3f}
C {devices/lab_pin.sym} 1000 10 0 0 {name=l24 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l25 sig_type=std_logic lab=vss}
T {estimated wire load} 1020 30 0 0 0.2 0.2 {}
