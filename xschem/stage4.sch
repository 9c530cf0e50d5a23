v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage4: push-pull, Mf on o1 (feedforward) and MN on o3, both inverting to out} -560 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -560 -220 0 0 {name=p3 lab=o1}
C {devices/ipin.sym} -560 -180 0 0 {name=p4 lab=o3}
C {devices/opin.sym} -560 -140 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -560 -100 0 0 {name=p6 lab=ibr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MF
L=0.5
W=80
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
C {devices/lab_pin.sym} 20 -150 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l28 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l29 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {MF  pfet_01v8_lvt W=80 L=0.5 nf=8: the feedforward source
gate on o1, where Cm dominates the node, so its gate
capacitance costs no bandwidth; idle ~90 uA at o1 = d1;
sources the rising edge when the chain throttles MN} 60 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN
L=0.15
W=12
nf=4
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
C {devices/lab_pin.sym} 20 50 0 1 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 110 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 80 0 0 {name=l33 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 20 80 0 1 {name=l34 sig_type=std_logic lab=vss}
T {MN  nfet_01v8 W=12 L=0.15 nf=4: sink, up to ~1 mA
short and dense so o3 stays a small node;
it carries Mf's idle current at rest; regular Vt, so o3
rests higher and M3C keeps its headroom at ff_hot} 60 130 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 -40 0 0 {name=CW1
m=1
value=10f}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l35 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 -10 0 0 {name=l36 sig_type=std_logic lab=vss}
T {estimated wire load} 620 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 280 0 0 {name=MNS
L=0.15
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
C {devices/lab_pin.sym} 920 250 0 1 {name=l40 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 920 310 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 280 0 0 {name=l42 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 920 280 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 80 0 0 {name=MNC
L=0.5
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
C {devices/lab_pin.sym} 920 50 0 1 {name=l44 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 920 110 0 1 {name=l45 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 880 80 0 0 {name=l46 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 80 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -120 0 0 {name=MPF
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
C {devices/lab_pin.sym} 920 -150 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l49 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l50 sig_type=std_logic lab=ibr}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 80 0 0 {name=MCF
L=0.15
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
C {devices/lab_pin.sym} 1320 50 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 110 0 1 {name=l53 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1280 80 0 0 {name=l54 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l55 sig_type=std_logic lab=vss}
T {floor on MN: MNS reads a slice of MN, MNC holds its drain
at out less one Vgs, so MN / MNS keeps nearly one ratio at both
levels; MPF sets the floor, MCF lifts o3 when MNS falls below it} 760 -330 0 0 0.25 0.25 {}
T {MNS nfet_01v8 W=2 L=0.15: MN's finger length, k = 6;
wider loads o3, where gm_range at ff_cold is tight
MNC nfet_01v8_lvt W=2 L=0.5: low Vgs keeps MNS saturated
at out = 0.7 V
MPF pfet_01v8_lvt W=2 L=4: a copy of MRP on ibr (~2.1 uA);
more parks the clamp node so high that MCF conducts at ff_hot
MCF nfet_01v8 W=2 L=0.15: sources M3C's excess on a rising
edge; at rest its gate sits about 0.25 V over o3, under its
threshold (3 nA at ff_hot), so the clamp starts closer
MDL nfet_01v8 W=0.5 L=4: that level shift, MCF's own type
CF 1.2 x 1.2 um MIM (~3 fF): dominant pole of the clamp
loop; without it the loop rings at ~600 MHz while clamped} 1000 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=MDL
L=4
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
C {devices/lab_pin.sym} 1120 50 0 1 {name=l56 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l57 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l58 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -120 0 0 {name=CF
model=cap_mim_m3_1
W=1.2
L=1.2
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -150 0 0 {name=l60 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 1300 -90 0 0 {name=l61 sig_type=std_logic lab=vss}
