v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: cascoded NMOS and PMOS mirrors from iref (10 uA)} -560 -790 0 0 0.4 0.4 {}
T {sources ib1 and ibt and sinks ibr. RN and RP set the cascode gates off the mirror gates
ratios by finger count: ib1 = 4/9, ibr = 2/9 of iref, ibt = 0.22 ib1; at tt, 27 C the outputs measure ib1 4.46, ibr 2.24 and ibt 0.97 uA} -560 -720 0 0 0.25 0.25 {}
T {RN  res_high_po W=0.35 L=21 (~22 kOhm at tt, 27 C):
NMOS cascode gates 0.22 V above nb. A larger RN gives
margin to MN1..MN3 and takes it from MN2C, whose drain
(pa) is lowest at ss_cold and sf_cold, 1.62 V
MN1  nfet_01v8 W=27 L=2 nf=9: reference, 3 um fingers,
low density for a small Vdsat
MN1C  nfet_01v8_lvt W=27 L=0.5 nf=9: cascode, low Vt
for headroom, 3 um fingers like MN1} -160 20 0 0 0.25 0.25 {}
T {MN2, MN2C  W=12 nf=4: 4.4 uA into the PMOS reference
MN3, MN3C  W=6 nf=2: ibr sink, 2.2 uA
every NMOS finger is 3 um wide: the ratios hold over
the corners (W=2 against W=8 left ibr 10 to 23 % low)
and n1, n2, n3 sit at one level
RP  res_high_po W=0.35 L=13 (~14 kOhm at tt, 27 C):
PMOS cascode gates 0.06 V below pb} 470 20 0 0 0.25 0.25 {}
T {MP1, MPB1  pfet_01v8_lvt W=5 L=5 nf=5, MPBT W=1.1 L=5:
mirror, 1 um fingers, ibt = 0.22 ib1
MP1 is a plain diode into RP: a cascode under it would
take part of Vsg1 (Vsd1 + Vsd1c = Vsg1), and at
ff, 85 C, 1.62 V the lvt |Vt| of about 0.3 V cannot give
both devices 0.15 V of margin
MPB1C W=40 L=0.35 nf=5, MPBTC W=8.8 L=0.35:
output cascodes, 8 um fingers, low Vsg and Vdsat, which
keep pa high enough for MN2C and MN2 at ss_cold} 1100 -560 0 0 0.25 0.25 {}
T {estimated wire load} 1560 -110 0 0 0.2 0.2 {}
T {estimated wire load} 1560 50 0 0 0.2 0.2 {}
T {estimated wire load} 1560 210 0 0 0.2 0.2 {}
T {estimated wire load} 1560 370 0 0 0.2 0.2 {}
N 20 -330 20 -350 {lab=iref}
N 20 -270 20 -250 {lab=nb}
N 0 -300 -20 -300 {lab=vss}
N 20 -230 20 -250 {lab=nb}
N 20 -170 20 -150 {lab=n1}
N -20 -200 -40 -200 {lab=iref}
N 20 -200 120 -200 {lab=vss}
N 20 -130 20 -150 {lab=n1}
N 20 -70 20 -50 {lab=vss}
N -20 -100 -40 -100 {lab=nb}
N 20 -100 120 -100 {lab=vss}
N 120 -100 120 -50 {lab=vss}
N 120 -50 20 -50 {lab=vss}
N 320 -470 320 -350 {lab=pb}
N 320 -530 320 -550 {lab=vdd}
N 280 -500 260 -500 {lab=pb}
N 320 -500 420 -500 {lab=vdd}
N 420 -500 420 -550 {lab=vdd}
N 420 -550 320 -550 {lab=vdd}
N 320 -330 320 -350 {lab=pb}
N 320 -270 320 -250 {lab=pa}
N 300 -300 280 -300 {lab=vss}
N 320 -230 320 -250 {lab=pa}
N 320 -170 320 -150 {lab=n2}
N 280 -200 260 -200 {lab=iref}
N 320 -200 420 -200 {lab=vss}
N 320 -130 320 -150 {lab=n2}
N 320 -70 320 -50 {lab=vss}
N 280 -100 260 -100 {lab=nb}
N 320 -100 420 -100 {lab=vss}
N 420 -100 420 -50 {lab=vss}
N 420 -50 320 -50 {lab=vss}
N 620 -230 620 -250 {lab=ibr}
N 620 -170 620 -150 {lab=n3}
N 580 -200 560 -200 {lab=iref}
N 620 -200 720 -200 {lab=vss}
N 620 -130 620 -150 {lab=n3}
N 620 -70 620 -50 {lab=vss}
N 580 -100 560 -100 {lab=nb}
N 620 -100 720 -100 {lab=vss}
N 720 -100 720 -50 {lab=vss}
N 720 -50 620 -50 {lab=vss}
N 620 -470 620 -450 {lab=pb1}
N 620 -530 620 -550 {lab=vdd}
N 580 -500 560 -500 {lab=pb}
N 620 -500 720 -500 {lab=vdd}
N 720 -500 720 -550 {lab=vdd}
N 720 -550 620 -550 {lab=vdd}
N 620 -370 620 -350 {lab=ib1}
N 620 -430 620 -450 {lab=pb1}
N 580 -400 560 -400 {lab=pa}
N 620 -400 720 -400 {lab=vdd}
N 920 -470 920 -450 {lab=pbt}
N 920 -530 920 -550 {lab=vdd}
N 880 -500 860 -500 {lab=pb}
N 920 -500 1020 -500 {lab=vdd}
N 1020 -500 1020 -550 {lab=vdd}
N 1020 -550 920 -550 {lab=vdd}
N 920 -370 920 -350 {lab=ibt}
N 920 -430 920 -450 {lab=pbt}
N 880 -400 860 -400 {lab=pa}
N 920 -400 1020 -400 {lab=vdd}
N 1500 -130 1500 -150 {lab=iref}
N 1500 -70 1500 -50 {lab=vss}
N 1500 30 1500 10 {lab=nb}
N 1500 90 1500 110 {lab=vss}
N 1500 190 1500 170 {lab=pb}
N 1500 250 1500 270 {lab=vss}
N 1500 350 1500 330 {lab=pa}
N 1500 410 1500 430 {lab=vss}
C {devices/iopin.sym} -480 -620 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -480 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -480 -540 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -480 -500 0 0 {name=p4 lab=ib1}
C {devices/iopin.sym} -480 -460 0 0 {name=p5 lab=ibr}
C {devices/iopin.sym} -480 -420 0 0 {name=p6 lab=ibt}
C {sky130_fd_pr/res_high_po.sym} 20 -300 2 1 {name=RN
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MN1C
L=0.5
W=27
nf=9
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
C {devices/lab_pin.sym} 120 -200 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l4 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1
L=2
W=27
nf=9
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
C {devices/lab_pin.sym} -40 -100 0 0 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l7 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=n1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=MP1
L=5
W=5
nf=5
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
C {devices/lab_pin.sym} 260 -500 0 0 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 320 -300 2 1 {name=RP
W=0.35
L=13
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=MN2C
L=0.5
W=12
nf=4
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
C {devices/lab_pin.sym} 420 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l15 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN2
L=2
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
C {devices/lab_pin.sym} 260 -100 0 0 {name=l16 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l19 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l20 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l21 sig_type=std_logic lab=n2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MN3C
L=0.5
W=6
nf=2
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
C {devices/lab_pin.sym} 720 -200 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l23 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l24 sig_type=std_logic lab=ibr}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN3
L=2
W=6
nf=2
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
C {devices/lab_pin.sym} 560 -100 0 0 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l27 sig_type=std_logic lab=n3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=MPB1
L=5
W=5
nf=5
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
C {devices/lab_pin.sym} 560 -500 0 0 {name=l28 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MPB1C
L=0.35
W=40
nf=5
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
C {devices/lab_pin.sym} 720 -400 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l31 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l32 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l33 sig_type=std_logic lab=pb1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -500 0 0 {name=MPBT
L=5
W=1.1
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
C {devices/lab_pin.sym} 860 -500 0 0 {name=l34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=MPBTC
L=0.35
W=8.8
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
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l37 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l38 sig_type=std_logic lab=ibt}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l39 sig_type=std_logic lab=pbt}
C {devices/capa.sym} 1500 -100 0 0 {name=CW1
m=1
value=4f}
C {devices/lab_pin.sym} 1500 -150 0 0 {name=l40 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1500 -50 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 60 0 0 {name=CW2
m=1
value=4f}
C {devices/lab_pin.sym} 1500 10 0 0 {name=l42 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1500 110 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 220 0 0 {name=CW3
m=1
value=3f}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l44 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 380 0 0 {name=CW4
m=1
value=3f}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l46 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l47 sig_type=std_logic lab=vss}
