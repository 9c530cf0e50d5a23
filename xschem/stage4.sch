v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage4: class-AB output, MP and MN driven from o3 through the floating pair MFP, MFN; MF feeds forward from o1} -560 -570 0 0 0.4 0.4 {}
T {M4R..M4T mirror ib4; MPD1, MPD2 and MND1, MND2 bias the floating pair (translinear loops)} -560 -520 0 0 0.25 0.25 {}
T {M4R, M4S, M4T  pfet_01v8_lvt L=2:
PMOS mirror of ib4 (2 uA nominal) feeding the N stack
(M4S, 3.5 x ib4: 7 uA nominal, ~4.8 uA at tt, 27 C)
and the sink reference (M4T, 1 x ib4)} -160 0 0 0 0.25 0.25 {}
T {MND1 W=2.4, MPD1 W=4.8  L=0.5:
set the idle currents of MN and MP} 280 20 0 0 0.25 0.25 {}
T {MKD, MK1, MK2  nfet_01v8_lvt L=4: long-L sinks,
MK1 for the P stack (~6.8 uA at tt, 27 C), MK2 for the
floating pair (~12 uA at tt, 27 C); high output
resistance on the gate nodes} 700 0 0 0 0.25 0.25 {}
T {MFP W=2, MFN W=1  L=0.5: floating class-AB pair
between the gates; same sizes as the stack
devices MPD2 and MND2 (translinear loops)} 1180 20 0 0 0.25 0.25 {}
T {MP  pfet_01v8_lvt W=40 L=0.5: output source,
~55 uA idle, over 1.2 mA at full gate drive
MN  nfet_01v8_lvt W=24 L=0.5: output sink,
~65 uA idle (MP plus MF), over 1.2 mA peak} 1850 -120 0 0 0.25 0.25 {}
T {MF  pfet_01v8_lvt W=64 L=2: feedforward gmf from o1
four times the stage-1 load width at its density:
its current is a ratio of the load current,
no systematic offset} 2450 -360 0 0 0.25 0.25 {}
T {estimated wire load} 2560 -170 0 0 0.2 0.2 {}
T {estimated wire load} 2560 -10 0 0 0.2 0.2 {}
N -20 -270 -20 -250 {lab=ib4}
N -20 -330 -20 -350 {lab=vdd}
N 20 -300 40 -300 {lab=ib4}
N -20 -300 -120 -300 {lab=vdd}
N -120 -300 -120 -350 {lab=vdd}
N -120 -350 -20 -350 {lab=vdd}
N 40 -300 40 -250 {lab=ib4}
N 40 -250 -20 -250 {lab=ib4}
N 270 -270 270 -250 {lab=vbn2}
N 270 -330 270 -350 {lab=vdd}
N 230 -300 210 -300 {lab=ib4}
N 270 -300 370 -300 {lab=vdd}
N 370 -300 370 -350 {lab=vdd}
N 370 -350 270 -350 {lab=vdd}
N 40 -300 210 -300 {lab=ib4}
N 270 -230 270 -250 {lab=vbn2}
N 270 -170 270 -150 {lab=an}
N 230 -200 210 -200 {lab=vbn2}
N 270 -200 370 -200 {lab=vss}
N 210 -200 210 -250 {lab=vbn2}
N 210 -250 270 -250 {lab=vbn2}
N 270 -130 270 -150 {lab=an}
N 270 -70 270 -50 {lab=vss}
N 230 -100 210 -100 {lab=an}
N 270 -100 370 -100 {lab=vss}
N 370 -100 370 -50 {lab=vss}
N 370 -50 270 -50 {lab=vss}
N 210 -100 210 -150 {lab=an}
N 210 -150 270 -150 {lab=an}
N 620 -270 620 -250 {lab=kd}
N 620 -330 620 -350 {lab=vdd}
N 580 -300 560 -300 {lab=ib4}
N 620 -300 720 -300 {lab=vdd}
N 720 -300 720 -350 {lab=vdd}
N 720 -350 620 -350 {lab=vdd}
N 620 -230 620 -250 {lab=kd}
N 620 -170 620 -150 {lab=vss}
N 580 -200 560 -200 {lab=kd}
N 620 -200 720 -200 {lab=vss}
N 720 -200 720 -150 {lab=vss}
N 720 -150 620 -150 {lab=vss}
N 560 -200 560 -250 {lab=kd}
N 560 -250 620 -250 {lab=kd}
N 970 -270 970 -250 {lab=ap}
N 970 -330 970 -350 {lab=vdd}
N 930 -300 910 -300 {lab=ap}
N 970 -300 1070 -300 {lab=vdd}
N 1070 -300 1070 -350 {lab=vdd}
N 1070 -350 970 -350 {lab=vdd}
N 910 -300 910 -250 {lab=ap}
N 910 -250 970 -250 {lab=ap}
N 970 -170 970 -150 {lab=vbp2}
N 970 -230 970 -250 {lab=ap}
N 930 -200 910 -200 {lab=vbp2}
N 970 -200 1070 -200 {lab=vdd}
N 910 -200 910 -150 {lab=vbp2}
N 910 -150 970 -150 {lab=vbp2}
N 970 -130 970 -150 {lab=vbp2}
N 970 -70 970 -50 {lab=vss}
N 930 -100 910 -100 {lab=kd}
N 970 -100 1070 -100 {lab=vss}
N 1070 -100 1070 -50 {lab=vss}
N 1070 -50 970 -50 {lab=vss}
N 1330 -170 1330 -150 {lab=gn}
N 1330 -230 1330 -250 {lab=o3}
N 1370 -200 1390 -200 {lab=vbp2}
N 1330 -200 1230 -200 {lab=vdd}
N 1620 -230 1620 -250 {lab=o3}
N 1620 -170 1620 -150 {lab=gn}
N 1580 -200 1560 -200 {lab=vbn2}
N 1620 -200 1720 -200 {lab=vss}
N 1330 -130 1330 -150 {lab=gn}
N 1330 -70 1330 -50 {lab=vss}
N 1370 -100 1390 -100 {lab=kd}
N 1330 -100 1230 -100 {lab=vss}
N 1230 -100 1230 -50 {lab=vss}
N 1230 -50 1330 -50 {lab=vss}
N 1970 -270 1970 -250 {lab=out}
N 1970 -330 1970 -350 {lab=vdd}
N 1930 -300 1910 -300 {lab=o3}
N 1970 -300 2070 -300 {lab=vdd}
N 2070 -300 2070 -350 {lab=vdd}
N 2070 -350 1970 -350 {lab=vdd}
N 1970 -230 1970 -250 {lab=out}
N 1970 -170 1970 -150 {lab=vss}
N 1930 -200 1910 -200 {lab=gn}
N 1970 -200 2070 -200 {lab=vss}
N 2070 -200 2070 -150 {lab=vss}
N 2070 -150 1970 -150 {lab=vss}
N 2270 -270 2270 -250 {lab=out}
N 2270 -330 2270 -350 {lab=vdd}
N 2230 -300 2210 -300 {lab=o1}
N 2270 -300 2370 -300 {lab=vdd}
N 2370 -300 2370 -350 {lab=vdd}
N 2370 -350 2270 -350 {lab=vdd}
N 1330 -250 1620 -250 {lab=o3}
N 1620 -250 1820 -250 {lab=o3}
N 1820 -250 1820 -300 {lab=o3}
N 1820 -300 1910 -300 {lab=o3}
N 1330 -150 1620 -150 {lab=gn}
N 1620 -150 1850 -150 {lab=gn}
N 1850 -150 1850 -200 {lab=gn}
N 1850 -200 1910 -200 {lab=gn}
N 1970 -250 2270 -250 {lab=out}
N 2500 -190 2500 -210 {lab=gn}
N 2500 -130 2500 -110 {lab=vss}
N 2500 -30 2500 -50 {lab=out}
N 2500 30 2500 50 {lab=vss}
C {devices/iopin.sym} -480 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -480 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -480 -340 0 0 {name=p3 lab=o1}
C {devices/ipin.sym} -480 -300 0 0 {name=p4 lab=o3}
C {devices/opin.sym} -480 -260 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -480 -220 0 0 {name=p6 lab=ib4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 1 {name=M4R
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -300 0 0 {name=M4S
L=2
W=7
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
C {devices/lab_pin.sym} 270 -350 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 sig_type=std_logic lab=ib4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -200 0 0 {name=MND2
L=0.5
W=1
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
C {devices/lab_pin.sym} 370 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -100 0 0 {name=MND1
L=0.5
W=2.4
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
C {devices/lab_pin.sym} 270 -50 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -250 0 1 {name=l6 sig_type=std_logic lab=vbn2}
C {devices/lab_pin.sym} 270 -150 0 1 {name=l7 sig_type=std_logic lab=an}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M4T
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -300 0 0 {name=l8 sig_type=std_logic lab=ib4}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MKD
L=4
W=1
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
C {devices/lab_pin.sym} 620 -150 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l11 sig_type=std_logic lab=kd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 -300 0 0 {name=MPD1
L=0.5
W=4.8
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
C {devices/lab_pin.sym} 970 -350 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 -200 0 0 {name=MPD2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -200 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 -100 0 0 {name=MK1
L=4
W=3.5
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
C {devices/lab_pin.sym} 910 -100 0 0 {name=l14 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 970 -50 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 970 -250 0 1 {name=l16 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 970 -150 0 1 {name=l17 sig_type=std_logic lab=vbp2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 -200 0 1 {name=MFP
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1230 -200 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1390 -200 0 1 {name=l19 sig_type=std_logic lab=vbp2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=MFN
L=0.5
W=1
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
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 -200 0 0 {name=l21 sig_type=std_logic lab=vbn2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 -100 0 1 {name=MK2
L=4
W=6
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
C {devices/lab_pin.sym} 1390 -100 0 1 {name=l22 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 1330 -50 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 -300 0 0 {name=MP
L=0.5
W=40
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
C {devices/lab_pin.sym} 1970 -350 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 -200 0 0 {name=MN
L=0.5
W=24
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
C {devices/lab_pin.sym} 1970 -150 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 -300 0 0 {name=MF
L=2
W=64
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
C {devices/lab_pin.sym} 2210 -300 0 0 {name=l26 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2270 -350 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1330 -250 0 0 {name=l28 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1330 -150 0 0 {name=l29 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2270 -250 0 1 {name=l30 sig_type=std_logic lab=out}
C {devices/capa.sym} 2500 -160 0 0 {name=CW1
m=1
value=5f}
C {devices/lab_pin.sym} 2500 -210 0 0 {name=l31 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2500 -110 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2500 0 0 0 {name=CW2
m=1
value=10f}
C {devices/lab_pin.sym} 2500 -50 0 0 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2500 50 0 0 {name=l34 sig_type=std_logic lab=vss}
