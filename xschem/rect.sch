v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -140 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=imon}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=ibias}
C {opin.sym} -400 -20 0 0 {name=p8 lab=senz}
C {opin.sym} -400 20 0 0 {name=p9 lab=senc}
T {bias} -400 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M1 L=2 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=vss}
T {W/L 5/2 diode at 5 uA} -340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 0 0 0 {name=M2 L=2 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} -60 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} -20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 0 0 1 {name=l8 lab=vss}
T {1:1 feed of the pfet bias} -80 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=M3 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 200 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 240 30 0 1 {name=l11 lab=pb}
C {lab_pin.sym} 240 0 0 1 {name=l12 lab=vdd}
T {pfet bias diode} 180 50 0 0 0.2 0.2 {}
T {half-wave inp} -400 130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 260 0 0 {name=M4 L=10 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 230 0 1 {name=l13 lab=inp}
C {lab_pin.sym} -320 260 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -280 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -280 260 0 1 {name=l16 lab=vss}
T {W/L 4/10, 4 fingers} -340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 260 0 0 {name=M5 L=10 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 230 0 1 {name=l17 lab=sum}
C {lab_pin.sym} -60 260 0 0 {name=l18 lab=inp}
C {lab_pin.sym} -20 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 260 0 1 {name=l20 lab=vss}
T {copy of M4, gain 1, 4 fingers} -80 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 260 0 0 {name=M21 L=20 W=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l21 lab=fpa}
C {lab_pin.sym} 200 260 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 240 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 240 260 0 1 {name=l24 lab=vss}
T {sense copy of M4 at its W/L and 1 um fingers, 4x area for match} 180 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l33 lab=sum}
C {lab_pin.sym} 980 260 0 0 {name=l34 lab=gc}
C {lab_pin.sym} 1020 290 0 1 {name=l35 lab=inp}
C {lab_pin.sym} 1020 260 0 1 {name=l36 lab=vss}
T {class-AB clamp, same device as the replica M65} 960 310 0 0 0.2 0.2 {}
T {half-wave inn} -400 390 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 520 0 0 {name=M10 L=10 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 490 0 1 {name=l69 lab=inn}
C {lab_pin.sym} -320 520 0 0 {name=l70 lab=inn}
C {lab_pin.sym} -280 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} -280 520 0 1 {name=l72 lab=vss}
T {W/L 4/10, 4 fingers} -340 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 520 0 0 {name=M11 L=10 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 490 0 1 {name=l73 lab=sum}
C {lab_pin.sym} -60 520 0 0 {name=l74 lab=inn}
C {lab_pin.sym} -20 550 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -20 520 0 1 {name=l76 lab=vss}
T {copy of M10, gain 1, 4 fingers} -80 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 520 0 0 {name=M22 L=20 W=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 490 0 1 {name=l77 lab=fpb}
C {lab_pin.sym} 200 520 0 0 {name=l78 lab=inn}
C {lab_pin.sym} 240 550 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 240 520 0 1 {name=l80 lab=vss}
T {sense copy of M10 at its W/L and 1 um fingers, 4x area for match} 180 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l89 lab=sum}
C {lab_pin.sym} 980 520 0 0 {name=l90 lab=gc}
C {lab_pin.sym} 1020 550 0 1 {name=l91 lab=inn}
C {lab_pin.sym} 1020 520 0 1 {name=l92 lab=vss}
T {L min follower, drains into cl} 960 570 0 0 0.2 0.2 {}
T {DC sense} -400 650 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 780 0 0 {name=M27a L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 750 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} -320 780 0 0 {name=l126 lab=fpa}
C {lab_pin.sym} -280 810 0 1 {name=l127 lab=fpa}
C {lab_pin.sym} -280 780 0 1 {name=l128 lab=vdd}
T {flips the copy of half a, 8 units of four 4/10 fingers, 4x area, short for headroom at 400 mV, 4 um fingers hold the ratio over V_SD} -340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 780 0 0 {name=M27b L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 750 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -60 780 0 0 {name=l130 lab=fpa}
C {lab_pin.sym} -20 810 0 1 {name=l131 lab=fpa}
C {lab_pin.sym} -20 780 0 1 {name=l132 lab=vdd}
T {unit} -80 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 780 0 0 {name=M27c L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 750 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 200 780 0 0 {name=l134 lab=fpa}
C {lab_pin.sym} 240 810 0 1 {name=l135 lab=fpa}
C {lab_pin.sym} 240 780 0 1 {name=l136 lab=vdd}
T {unit} 180 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 780 0 0 {name=M27d L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 750 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 460 780 0 0 {name=l138 lab=fpa}
C {lab_pin.sym} 500 810 0 1 {name=l139 lab=fpa}
C {lab_pin.sym} 500 780 0 1 {name=l140 lab=vdd}
T {unit} 440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 780 0 0 {name=M27e L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 750 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 720 780 0 0 {name=l142 lab=fpa}
C {lab_pin.sym} 760 810 0 1 {name=l143 lab=fpa}
C {lab_pin.sym} 760 780 0 1 {name=l144 lab=vdd}
T {unit} 700 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 780 0 0 {name=M27f L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 750 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 980 780 0 0 {name=l146 lab=fpa}
C {lab_pin.sym} 1020 810 0 1 {name=l147 lab=fpa}
C {lab_pin.sym} 1020 780 0 1 {name=l148 lab=vdd}
T {unit} 960 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 780 0 0 {name=M27g L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1240 780 0 0 {name=l150 lab=fpa}
C {lab_pin.sym} 1280 810 0 1 {name=l151 lab=fpa}
C {lab_pin.sym} 1280 780 0 1 {name=l152 lab=vdd}
T {unit} 1220 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 780 0 0 {name=M27h L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 750 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1500 780 0 0 {name=l154 lab=fpa}
C {lab_pin.sym} 1540 810 0 1 {name=l155 lab=fpa}
C {lab_pin.sym} 1540 780 0 1 {name=l156 lab=vdd}
T {unit} 1480 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 780 0 0 {name=M28 L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 750 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1760 780 0 0 {name=l158 lab=fpa}
C {lab_pin.sym} 1800 810 0 1 {name=l159 lab=senz}
C {lab_pin.sym} 1800 780 0 1 {name=l160 lab=vdd}
T {one unit of M27 into senz, 4x area for match} 1740 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 780 0 0 {name=M29 L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 750 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 2020 780 0 0 {name=l162 lab=fpa}
C {lab_pin.sym} 2060 810 0 1 {name=l163 lab=senc}
C {lab_pin.sym} 2060 780 0 1 {name=l164 lab=vdd}
T {one unit of M27 into senc} 2000 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 780 0 0 {name=M30a L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 750 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2280 780 0 0 {name=l166 lab=fpb}
C {lab_pin.sym} 2320 810 0 1 {name=l167 lab=fpb}
C {lab_pin.sym} 2320 780 0 1 {name=l168 lab=vdd}
T {flips the copy of half b, 8 units of four 4/10 fingers, 4x area, short for headroom at 400 mV, 4 um fingers hold the ratio over V_SD} 2260 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 780 0 0 {name=M30b L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 750 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2540 780 0 0 {name=l170 lab=fpb}
C {lab_pin.sym} 2580 810 0 1 {name=l171 lab=fpb}
C {lab_pin.sym} 2580 780 0 1 {name=l172 lab=vdd}
T {unit} 2520 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 780 0 0 {name=M30c L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 750 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2800 780 0 0 {name=l174 lab=fpb}
C {lab_pin.sym} 2840 810 0 1 {name=l175 lab=fpb}
C {lab_pin.sym} 2840 780 0 1 {name=l176 lab=vdd}
T {unit} 2780 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 780 0 0 {name=M30d L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 750 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 3060 780 0 0 {name=l178 lab=fpb}
C {lab_pin.sym} 3100 810 0 1 {name=l179 lab=fpb}
C {lab_pin.sym} 3100 780 0 1 {name=l180 lab=vdd}
T {unit} 3040 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 780 0 0 {name=M30e L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3360 750 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 3320 780 0 0 {name=l182 lab=fpb}
C {lab_pin.sym} 3360 810 0 1 {name=l183 lab=fpb}
C {lab_pin.sym} 3360 780 0 1 {name=l184 lab=vdd}
T {unit} 3300 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 780 0 0 {name=M30f L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 750 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 3580 780 0 0 {name=l186 lab=fpb}
C {lab_pin.sym} 3620 810 0 1 {name=l187 lab=fpb}
C {lab_pin.sym} 3620 780 0 1 {name=l188 lab=vdd}
T {unit} 3560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3860 780 0 0 {name=M30g L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 750 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 3840 780 0 0 {name=l190 lab=fpb}
C {lab_pin.sym} 3880 810 0 1 {name=l191 lab=fpb}
C {lab_pin.sym} 3880 780 0 1 {name=l192 lab=vdd}
T {unit} 3820 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4120 780 0 0 {name=M30h L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 750 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 4100 780 0 0 {name=l194 lab=fpb}
C {lab_pin.sym} 4140 810 0 1 {name=l195 lab=fpb}
C {lab_pin.sym} 4140 780 0 1 {name=l196 lab=vdd}
T {unit} 4080 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4380 780 0 0 {name=M31 L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4400 750 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 4360 780 0 0 {name=l198 lab=fpb}
C {lab_pin.sym} 4400 810 0 1 {name=l199 lab=senc}
C {lab_pin.sym} 4400 780 0 1 {name=l200 lab=vdd}
T {one unit of M30 into senc} 4340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4640 780 0 0 {name=M44 L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 750 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 4620 780 0 0 {name=l202 lab=fpb}
C {lab_pin.sym} 4660 810 0 1 {name=l203 lab=fzb}
C {lab_pin.sym} 4660 780 0 1 {name=l204 lab=vdd}
T {one unit of M30 into the second flip} 4600 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1040 0 0 {name=M45 L=20 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1010 0 1 {name=l237 lab=fzb}
C {lab_pin.sym} 1760 1040 0 0 {name=l238 lab=fzb}
C {lab_pin.sym} 1800 1070 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1800 1040 0 1 {name=l240 lab=vss}
T {flips the copy of half b back, 4x area for match, 2 fingers for the common centroid} 1740 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1040 0 0 {name=M46 L=20 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1010 0 1 {name=l241 lab=zn}
C {lab_pin.sym} 2020 1040 0 0 {name=l242 lab=fzb}
C {lab_pin.sym} 2060 1070 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2060 1040 0 1 {name=l244 lab=vss}
T {1:1 of M45 out of senz, same device} 2000 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3340 1040 0 0 {name=M51 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3360 1010 0 1 {name=l261 lab=senz}
C {lab_pin.sym} 3320 1040 0 0 {name=l262 lab=nbc}
C {lab_pin.sym} 3360 1070 0 1 {name=l263 lab=zn}
C {lab_pin.sym} 3360 1040 0 1 {name=l264 lab=vss}
T {cascode, holds the sinks near their diode voltage} 3300 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1040 0 0 {name=M52 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1010 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 3580 1040 0 0 {name=l266 lab=pb}
C {lab_pin.sym} 3620 1070 0 1 {name=l267 lab=nbc}
C {lab_pin.sym} 3620 1040 0 1 {name=l268 lab=vdd}
T {cascode bias current} 3560 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3860 1040 0 0 {name=M53 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 1010 0 1 {name=l269 lab=nbc}
C {lab_pin.sym} 3840 1040 0 0 {name=l270 lab=nbc}
C {lab_pin.sym} 3880 1070 0 1 {name=l271 lab=nb1}
C {lab_pin.sym} 3880 1040 0 1 {name=l272 lab=vss}
T {matches M51} 3820 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4120 1040 0 0 {name=M54 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 1010 0 1 {name=l273 lab=nb1}
C {lab_pin.sym} 4100 1040 0 0 {name=l274 lab=nb1}
C {lab_pin.sym} 4140 1070 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 4140 1040 0 1 {name=l276 lab=vss}
T {matches the flip diodes} 4080 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4380 1040 0 0 {name=M37 L=20 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4400 1010 0 1 {name=l277 lab=senc}
C {lab_pin.sym} 4360 1040 0 0 {name=l278 lab=ibias}
C {lab_pin.sym} 4400 1070 0 1 {name=l279 lab=tt1}
C {lab_pin.sym} 4400 1040 0 1 {name=l280 lab=vss}
T {common-mode target, 8x the first 60 nA a side, so the 4x sense diodes stay fast without a carrier} 4340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4640 1040 0 0 {name=M38 L=20 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 1010 0 1 {name=l281 lab=tt1}
C {lab_pin.sym} 4620 1040 0 0 {name=l282 lab=ibias}
C {lab_pin.sym} 4660 1070 0 1 {name=l283 lab=tt2}
C {lab_pin.sym} 4660 1040 0 1 {name=l284 lab=vss}
T {target stack} 4600 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1300 0 0 {name=M39 L=20 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1270 0 1 {name=l285 lab=tt2}
C {lab_pin.sym} -320 1300 0 0 {name=l286 lab=ibias}
C {lab_pin.sym} -280 1330 0 1 {name=l287 lab=tt3}
C {lab_pin.sym} -280 1300 0 1 {name=l288 lab=vss}
T {target stack} -340 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 1300 0 0 {name=M40 L=20 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1270 0 1 {name=l289 lab=tt3}
C {lab_pin.sym} -60 1300 0 0 {name=l290 lab=ibias}
C {lab_pin.sym} -20 1330 0 1 {name=l291 lab=tt4}
C {lab_pin.sym} -20 1300 0 1 {name=l292 lab=vss}
T {target stack} -80 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1300 0 0 {name=M41 L=20 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1270 0 1 {name=l293 lab=tt4}
C {lab_pin.sym} 200 1300 0 0 {name=l294 lab=ibias}
C {lab_pin.sym} 240 1330 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 240 1300 0 1 {name=l296 lab=vss}
T {target stack} 180 1350 0 0 0.2 0.2 {}
T {output mirror} -400 1430 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1300 0 0 {name=M29b L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1270 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 460 1300 0 0 {name=l310 lab=fpa}
C {lab_pin.sym} 500 1330 0 1 {name=l311 lab=senc}
C {lab_pin.sym} 500 1300 0 1 {name=l312 lab=vdd}
T {second unit of M27 into senc} 440 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1300 0 0 {name=M31b L=10 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1270 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 720 1300 0 0 {name=l314 lab=fpb}
C {lab_pin.sym} 760 1330 0 1 {name=l315 lab=senc}
C {lab_pin.sym} 760 1300 0 1 {name=l316 lab=vdd}
T {second unit of M30 into senc} 700 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=M61 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 980 1300 0 0 {name=l318 lab=sum}
C {lab_pin.sym} 1020 1330 0 1 {name=l319 lab=fsc}
C {lab_pin.sym} 1020 1300 0 1 {name=l320 lab=vdd}
T {one unit of M16, 1/8 of sum} 960 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1300 0 0 {name=M62 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l321 lab=fsc}
C {lab_pin.sym} 1240 1300 0 0 {name=l322 lab=fsc}
C {lab_pin.sym} 1280 1330 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 1280 1300 0 1 {name=l324 lab=vss}
T {flips the sum copy, same unit as the flips} 1220 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1300 0 0 {name=M63 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1270 0 1 {name=l325 lab=senc}
C {lab_pin.sym} 1500 1300 0 0 {name=l326 lab=fsc}
C {lab_pin.sym} 1540 1330 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1540 1300 0 1 {name=l328 lab=vss}
T {1:1 of M62 out of senc} 1480 1350 0 0 0.2 0.2 {}
T {output mirror} -400 1430 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1560 0 0 {name=M16a L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1530 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} -320 1560 0 0 {name=l330 lab=sum}
C {lab_pin.sym} -280 1590 0 1 {name=l331 lab=sum}
C {lab_pin.sym} -280 1560 0 1 {name=l332 lab=vdd}
T {sum diode unit 2/0.5, 8 units, small C} -340 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 1560 0 0 {name=M16b L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1530 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} -60 1560 0 0 {name=l334 lab=sum}
C {lab_pin.sym} -20 1590 0 1 {name=l335 lab=sum}
C {lab_pin.sym} -20 1560 0 1 {name=l336 lab=vdd}
T {unit} -80 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1560 0 0 {name=M16c L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1530 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 200 1560 0 0 {name=l338 lab=sum}
C {lab_pin.sym} 240 1590 0 1 {name=l339 lab=sum}
C {lab_pin.sym} 240 1560 0 1 {name=l340 lab=vdd}
T {unit} 180 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1560 0 0 {name=M16d L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1530 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 460 1560 0 0 {name=l342 lab=sum}
C {lab_pin.sym} 500 1590 0 1 {name=l343 lab=sum}
C {lab_pin.sym} 500 1560 0 1 {name=l344 lab=vdd}
T {unit} 440 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1560 0 0 {name=M16e L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1530 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 720 1560 0 0 {name=l346 lab=sum}
C {lab_pin.sym} 760 1590 0 1 {name=l347 lab=sum}
C {lab_pin.sym} 760 1560 0 1 {name=l348 lab=vdd}
T {unit} 700 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1560 0 0 {name=M16f L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 980 1560 0 0 {name=l350 lab=sum}
C {lab_pin.sym} 1020 1590 0 1 {name=l351 lab=sum}
C {lab_pin.sym} 1020 1560 0 1 {name=l352 lab=vdd}
T {unit} 960 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1560 0 0 {name=M16g L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 1240 1560 0 0 {name=l354 lab=sum}
C {lab_pin.sym} 1280 1590 0 1 {name=l355 lab=sum}
C {lab_pin.sym} 1280 1560 0 1 {name=l356 lab=vdd}
T {unit} 1220 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1560 0 0 {name=M16h L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1530 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 1500 1560 0 0 {name=l358 lab=sum}
C {lab_pin.sym} 1540 1590 0 1 {name=l359 lab=sum}
C {lab_pin.sym} 1540 1560 0 1 {name=l360 lab=vdd}
T {unit} 1480 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1820 0 0 {name=M17a L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1790 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} -320 1820 0 0 {name=l362 lab=sum}
C {lab_pin.sym} -280 1850 0 1 {name=l363 lab=out}
C {lab_pin.sym} -280 1820 0 1 {name=l364 lab=vdd}
T {out, 4 units of 8, gain 1/2} -340 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 1820 0 0 {name=M17b L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1790 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} -60 1820 0 0 {name=l366 lab=sum}
C {lab_pin.sym} -20 1850 0 1 {name=l367 lab=out}
C {lab_pin.sym} -20 1820 0 1 {name=l368 lab=vdd}
T {unit} -80 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1820 0 0 {name=M17c L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1790 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} 200 1820 0 0 {name=l370 lab=sum}
C {lab_pin.sym} 240 1850 0 1 {name=l371 lab=out}
C {lab_pin.sym} 240 1820 0 1 {name=l372 lab=vdd}
T {unit} 180 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1820 0 0 {name=M17d L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1790 0 1 {name=l373 lab=vdd}
C {lab_pin.sym} 460 1820 0 0 {name=l374 lab=sum}
C {lab_pin.sym} 500 1850 0 1 {name=l375 lab=out}
C {lab_pin.sym} 500 1820 0 1 {name=l376 lab=vdd}
T {unit} 440 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1820 0 0 {name=M18a L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1790 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 720 1820 0 0 {name=l378 lab=sum}
C {lab_pin.sym} 760 1850 0 1 {name=l379 lab=imon}
C {lab_pin.sym} 760 1820 0 1 {name=l380 lab=vdd}
T {imon, 4 units, off with imon at vdd} 700 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1820 0 0 {name=M18b L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1790 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} 980 1820 0 0 {name=l382 lab=sum}
C {lab_pin.sym} 1020 1850 0 1 {name=l383 lab=imon}
C {lab_pin.sym} 1020 1820 0 1 {name=l384 lab=vdd}
T {unit} 960 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1820 0 0 {name=M18c L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=l385 lab=vdd}
C {lab_pin.sym} 1240 1820 0 0 {name=l386 lab=sum}
C {lab_pin.sym} 1280 1850 0 1 {name=l387 lab=imon}
C {lab_pin.sym} 1280 1820 0 1 {name=l388 lab=vdd}
T {unit} 1220 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1820 0 0 {name=M18d L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1790 0 1 {name=l389 lab=vdd}
C {lab_pin.sym} 1500 1820 0 0 {name=l390 lab=sum}
C {lab_pin.sym} 1540 1850 0 1 {name=l391 lab=imon}
C {lab_pin.sym} 1540 1820 0 1 {name=l392 lab=vdd}
T {unit} 1480 1870 0 0 0.2 0.2 {}
T {clamp gate replica} -400 2000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 2130 0 0 {name=M64 L=5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 2100 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} -320 2130 0 0 {name=l394 lab=pb}
C {lab_pin.sym} -280 2160 0 1 {name=l395 lab=gc}
C {lab_pin.sym} -280 2130 0 1 {name=l396 lab=vdd}
T {0.3 uA floor, 1/50 of M3} -340 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 2130 0 0 {name=M65 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2100 0 1 {name=l397 lab=gc}
C {lab_pin.sym} -60 2130 0 0 {name=l398 lab=gc}
C {lab_pin.sym} -20 2160 0 1 {name=l399 lab=rr}
C {lab_pin.sym} -20 2130 0 1 {name=l400 lab=vss}
T {replica of the clamp followers} -80 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 2130 0 0 {name=M66 L=10 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 2100 0 1 {name=l401 lab=rr}
C {lab_pin.sym} 200 2130 0 0 {name=l402 lab=rr}
C {lab_pin.sym} 240 2160 0 1 {name=l403 lab=vss}
C {lab_pin.sym} 240 2130 0 1 {name=l404 lab=vss}
T {replica of the input diodes} 180 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 2130 0 0 {name=CGC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 2100 0 1 {name=l405 lab=gc}
C {lab_pin.sym} 480 2160 0 1 {name=l406 lab=vss}
T {1 pF, holds gc against the followers' gate kick} 440 2180 0 0 0.2 0.2 {}
