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
