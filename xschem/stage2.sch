v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage2: gma from o1 into the active-zero node ib2, gmb into the diode load at o2} -560 -420 0 0 0.4 0.4 {}
T {ib2 carries the keep-alive current from the bias cell; MZ with RZ and CZ forms the left-half-plane zero} -560 -370 0 0 0.25 0.25 {}
T {MA  pfet_01v8_lvt W=32 L=2 nf=8: gma
twice the stage-1 load width at the same density
(no systematic offset); nf=8 halves its drain
capacitance on the zero node} -340 -330 0 0 0.25 0.25 {}
T {MZ  nfet_01v8 W=4 L=0.15: gmz diode, 30 uA for
gmz ~ 0.45 mS; small, so the zero node stays light;
short L keeps its ro near 40 kOhm, which sets the
plateau RZ || ro of the zero node (the lead's top)} -60 200 0 0 0.25 0.25 {}
T {RZ  res_high_po W=0.35 L=240 (~240 kOhm at tt, 27 C)
CZ  27.4 x 27.4 um (~1.5 pF)
left-half-plane zero 1/(2 pi RZ CZ) ~ 0.4 MHz,
lead up to where |Z| reaches RZ || ro(MZ); RZ trades
pm_12n against the local loop's margin at 400 pF} 330 200 0 0 0.25 0.25 {}
T {MO  pfet_01v8_lvt W=10 L=0.5: diode load
keeps o2 a low-impedance node,
so its pole is far out} 660 -180 0 0 0.25 0.25 {}
T {MB  nfet_01v8 W=3.2 L=0.15: gmb ~0.44 mS at tt, 27 C
same L as MZ at 0.8 of its width, so it mirrors
MZ (~24 uA); small gate on the zero node} 660 -50 0 0 0.25 0.25 {}
T {estimated wire load} 1260 -170 0 0 0.2 0.2 {}
T {estimated wire load} 1260 -10 0 0 0.2 0.2 {}
T {estimated wire load} 1260 150 0 0 0.2 0.2 {}
N 20 -90 20 -70 {lab=ib2}
N 20 -150 20 -170 {lab=vdd}
N -20 -120 -40 -120 {lab=o1}
N 20 -120 120 -120 {lab=vdd}
N 120 -120 120 -170 {lab=vdd}
N 120 -170 20 -170 {lab=vdd}
N 20 0 20 -20 {lab=ib2}
N 20 60 20 80 {lab=vss}
N 60 30 80 30 {lab=zg}
N 20 30 -80 30 {lab=vss}
N -80 30 -80 80 {lab=vss}
N -80 80 20 80 {lab=vss}
N 20 -70 20 -20 {lab=ib2}
N 200 -50 200 -70 {lab=ib2}
N 200 10 200 30 {lab=zg}
N 180 -20 160 -20 {lab=vss}
N 20 -70 200 -70 {lab=ib2}
N 80 30 200 30 {lab=zg}
N 200 70 200 50 {lab=zg}
N 200 130 200 150 {lab=vss}
N 200 30 200 50 {lab=zg}
N 480 -90 480 -70 {lab=o2}
N 480 -150 480 -170 {lab=vdd}
N 440 -120 420 -120 {lab=o2}
N 480 -120 580 -120 {lab=vdd}
N 580 -120 580 -170 {lab=vdd}
N 580 -170 480 -170 {lab=vdd}
N 420 -120 420 -70 {lab=o2}
N 420 -70 480 -70 {lab=o2}
N 480 -50 480 -70 {lab=o2}
N 480 10 480 30 {lab=vss}
N 440 -20 420 -20 {lab=ib2}
N 480 -20 580 -20 {lab=vss}
N 580 -20 580 30 {lab=vss}
N 580 30 480 30 {lab=vss}
N 1200 -190 1200 -210 {lab=ib2}
N 1200 -130 1200 -110 {lab=vss}
N 1200 -30 1200 -50 {lab=zg}
N 1200 30 1200 50 {lab=vss}
N 1200 130 1200 110 {lab=o2}
N 1200 190 1200 210 {lab=vss}
C {devices/iopin.sym} -480 -280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -480 -240 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -480 -200 0 0 {name=p3 lab=o1}
C {devices/opin.sym} -480 -160 0 0 {name=p4 lab=o2}
C {devices/ipin.sym} -480 -120 0 0 {name=p5 lab=ib2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MA
L=2
W=32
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
C {devices/lab_pin.sym} -40 -120 0 0 {name=l1 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 30 0 1 {name=MZ
L=0.15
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
C {devices/lab_pin.sym} 20 80 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -20 2 1 {name=RZ
W=0.35
L=240
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 -20 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l5 sig_type=std_logic lab=ib2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CZ
model=cap_mim_m3_1
W=27.4
L=27.4
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 200 150 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 30 0 1 {name=l7 sig_type=std_logic lab=zg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -120 0 0 {name=MO
L=0.5
W=10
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
C {devices/lab_pin.sym} 480 -170 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 -20 0 0 {name=MB
L=0.15
W=3.2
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
C {devices/lab_pin.sym} 420 -20 0 0 {name=l9 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 480 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l11 sig_type=std_logic lab=o2}
C {devices/capa.sym} 1200 -160 0 0 {name=CW1
m=1
value=3f}
C {devices/lab_pin.sym} 1200 -210 0 0 {name=l12 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1200 -110 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 0 0 0 {name=CW2
m=1
value=2f}
C {devices/lab_pin.sym} 1200 -50 0 0 {name=l14 sig_type=std_logic lab=zg}
C {devices/lab_pin.sym} 1200 50 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 160 0 0 {name=CW3
m=1
value=3f}
C {devices/lab_pin.sym} 1200 110 0 0 {name=l16 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1200 210 0 0 {name=l17 sig_type=std_logic lab=vss}
T {gma floor servo (anti-latch, slow, one-sided):
MS  pfet_01v8_lvt W=1 L=2: 1/32 of MA at its length and density;
copies MA's current (0.18 uA at nominal) onto node q
MQ  nfet_01v8 W=0.42 L=12: ~0.15 uA floor reference; gate on zg
(DC equal to the zero node) so its gate is not on the zero node
MR  pfet_01v8_lvt W=2 L=4: off (q at vdd) while MA carries more
than ~5 uA; below that it feeds o2, taking chain current off MO,
so no state with MA cut off can hold o3 down (without it 6 of 30
mismatch samples at tt latched with out at the rail)
CQ  4 x (25 um x 25 um) MIM, ~5 pF: servo crossover near 40 kHz,
far below the loop's crossover, so the AC path is unchanged} 680 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -120 0 0 {name=MS
L=2
W=1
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
C {devices/lab_pin.sym} 740 -150 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l102 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l103 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 740 -120 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 20 0 0 {name=MQ
L=12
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
C {devices/lab_pin.sym} 740 -10 0 1 {name=l105 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 700 20 0 0 {name=l106 sig_type=std_logic lab=zg}
C {devices/lab_pin.sym} 740 50 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 20 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -120 0 0 {name=MR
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
C {devices/lab_pin.sym} 940 -150 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -120 0 0 {name=l110 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 940 -90 0 1 {name=l111 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 940 -120 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 30 0 0 {name=CQ
model=cap_mim_m3_1
W=25
L=25
MF=4
spiceprefix=X}
C {devices/lab_pin.sym} 920 0 0 1 {name=l113 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 60 0 1 {name=l114 sig_type=std_logic lab=vdd}
