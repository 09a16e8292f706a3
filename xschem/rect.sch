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
C {sky130_fd_pr/nfet_01v8.sym} 220 260 0 0 {name=M21 L=10 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l21 lab=fpa}
C {lab_pin.sym} 200 260 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 240 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 240 260 0 1 {name=l24 lab=vss}
T {DC sense copy of M4, same device} 180 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 260 0 0 {name=M6 L=0.6 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 230 0 1 {name=l25 lab=ga}
C {lab_pin.sym} 460 260 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 500 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 500 260 0 1 {name=l28 lab=vss}
T {clamp amp, wide for a low floor} 440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 260 0 0 {name=M7 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 720 260 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 760 290 0 1 {name=l31 lab=ga}
C {lab_pin.sym} 760 260 0 1 {name=l32 lab=vdd}
T {amp load about 2 uA} 700 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l33 lab=ca}
C {lab_pin.sym} 980 260 0 0 {name=l34 lab=ga}
C {lab_pin.sym} 1020 290 0 1 {name=l35 lab=inp}
C {lab_pin.sym} 1020 260 0 1 {name=l36 lab=vss}
T {L min follower, fast at the crossing} 960 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=M19a L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=ca}
C {lab_pin.sym} 1280 290 0 1 {name=l39 lab=ca}
C {lab_pin.sym} 1280 260 0 1 {name=l40 lab=vdd}
T {clamp current diode, 8 units, wide for the 400 mV peaks} 1220 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 260 0 0 {name=M19b L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1500 260 0 0 {name=l42 lab=ca}
C {lab_pin.sym} 1540 290 0 1 {name=l43 lab=ca}
C {lab_pin.sym} 1540 260 0 1 {name=l44 lab=vdd}
T {unit} 1480 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 260 0 0 {name=M19c L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1760 260 0 0 {name=l46 lab=ca}
C {lab_pin.sym} 1800 290 0 1 {name=l47 lab=ca}
C {lab_pin.sym} 1800 260 0 1 {name=l48 lab=vdd}
T {unit} 1740 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 260 0 0 {name=M19d L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2020 260 0 0 {name=l50 lab=ca}
C {lab_pin.sym} 2060 290 0 1 {name=l51 lab=ca}
C {lab_pin.sym} 2060 260 0 1 {name=l52 lab=vdd}
T {unit} 2000 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 260 0 0 {name=M19e L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 230 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2280 260 0 0 {name=l54 lab=ca}
C {lab_pin.sym} 2320 290 0 1 {name=l55 lab=ca}
C {lab_pin.sym} 2320 260 0 1 {name=l56 lab=vdd}
T {unit} 2260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 260 0 0 {name=M19f L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 230 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2540 260 0 0 {name=l58 lab=ca}
C {lab_pin.sym} 2580 290 0 1 {name=l59 lab=ca}
C {lab_pin.sym} 2580 260 0 1 {name=l60 lab=vdd}
T {unit} 2520 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 260 0 0 {name=M19g L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2800 260 0 0 {name=l62 lab=ca}
C {lab_pin.sym} 2840 290 0 1 {name=l63 lab=ca}
C {lab_pin.sym} 2840 260 0 1 {name=l64 lab=vdd}
T {unit} 2780 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 260 0 0 {name=M19h L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 230 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 3060 260 0 0 {name=l66 lab=ca}
C {lab_pin.sym} 3100 290 0 1 {name=l67 lab=ca}
C {lab_pin.sym} 3100 260 0 1 {name=l68 lab=vdd}
T {unit} 3040 310 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 220 520 0 0 {name=M22 L=10 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 490 0 1 {name=l77 lab=fpb}
C {lab_pin.sym} 200 520 0 0 {name=l78 lab=inn}
C {lab_pin.sym} 240 550 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 240 520 0 1 {name=l80 lab=vss}
T {DC sense copy of M10, same device} 180 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 520 0 0 {name=M12 L=0.6 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 490 0 1 {name=l81 lab=gb}
C {lab_pin.sym} 460 520 0 0 {name=l82 lab=inn}
C {lab_pin.sym} 500 550 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 500 520 0 1 {name=l84 lab=vss}
T {clamp amp, wide for a low floor} 440 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 520 0 0 {name=M13 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 490 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 720 520 0 0 {name=l86 lab=pb}
C {lab_pin.sym} 760 550 0 1 {name=l87 lab=gb}
C {lab_pin.sym} 760 520 0 1 {name=l88 lab=vdd}
T {amp load about 2 uA} 700 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l89 lab=cb}
C {lab_pin.sym} 980 520 0 0 {name=l90 lab=gb}
C {lab_pin.sym} 1020 550 0 1 {name=l91 lab=inn}
C {lab_pin.sym} 1020 520 0 1 {name=l92 lab=vss}
T {L min follower, fast at the crossing} 960 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=M20a L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1240 520 0 0 {name=l94 lab=cb}
C {lab_pin.sym} 1280 550 0 1 {name=l95 lab=cb}
C {lab_pin.sym} 1280 520 0 1 {name=l96 lab=vdd}
T {clamp current diode, 8 units, wide for the 400 mV peaks} 1220 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 520 0 0 {name=M20b L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 490 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1500 520 0 0 {name=l98 lab=cb}
C {lab_pin.sym} 1540 550 0 1 {name=l99 lab=cb}
C {lab_pin.sym} 1540 520 0 1 {name=l100 lab=vdd}
T {unit} 1480 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 520 0 0 {name=M20c L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 490 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1760 520 0 0 {name=l102 lab=cb}
C {lab_pin.sym} 1800 550 0 1 {name=l103 lab=cb}
C {lab_pin.sym} 1800 520 0 1 {name=l104 lab=vdd}
T {unit} 1740 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 520 0 0 {name=M20d L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 490 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2020 520 0 0 {name=l106 lab=cb}
C {lab_pin.sym} 2060 550 0 1 {name=l107 lab=cb}
C {lab_pin.sym} 2060 520 0 1 {name=l108 lab=vdd}
T {unit} 2000 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 520 0 0 {name=M20e L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 490 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2280 520 0 0 {name=l110 lab=cb}
C {lab_pin.sym} 2320 550 0 1 {name=l111 lab=cb}
C {lab_pin.sym} 2320 520 0 1 {name=l112 lab=vdd}
T {unit} 2260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 520 0 0 {name=M20f L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 490 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2540 520 0 0 {name=l114 lab=cb}
C {lab_pin.sym} 2580 550 0 1 {name=l115 lab=cb}
C {lab_pin.sym} 2580 520 0 1 {name=l116 lab=vdd}
T {unit} 2520 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 520 0 0 {name=M20g L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 490 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2800 520 0 0 {name=l118 lab=cb}
C {lab_pin.sym} 2840 550 0 1 {name=l119 lab=cb}
C {lab_pin.sym} 2840 520 0 1 {name=l120 lab=vdd}
T {unit} 2780 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 520 0 0 {name=M20h L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 490 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 3060 520 0 0 {name=l122 lab=cb}
C {lab_pin.sym} 3100 550 0 1 {name=l123 lab=cb}
C {lab_pin.sym} 3100 520 0 1 {name=l124 lab=vdd}
T {unit} 3040 570 0 0 0.2 0.2 {}
T {DC sense} -400 650 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 780 0 0 {name=M27a L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 750 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} -320 780 0 0 {name=l126 lab=fpa}
C {lab_pin.sym} -280 810 0 1 {name=l127 lab=fpa}
C {lab_pin.sym} -280 780 0 1 {name=l128 lab=vdd}
T {flips the diode copy of half a, 8 units} -340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 780 0 0 {name=M27b L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 750 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -60 780 0 0 {name=l130 lab=fpa}
C {lab_pin.sym} -20 810 0 1 {name=l131 lab=fpa}
C {lab_pin.sym} -20 780 0 1 {name=l132 lab=vdd}
T {unit} -80 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 780 0 0 {name=M27c L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 750 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 200 780 0 0 {name=l134 lab=fpa}
C {lab_pin.sym} 240 810 0 1 {name=l135 lab=fpa}
C {lab_pin.sym} 240 780 0 1 {name=l136 lab=vdd}
T {unit} 180 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 780 0 0 {name=M27d L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 750 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 460 780 0 0 {name=l138 lab=fpa}
C {lab_pin.sym} 500 810 0 1 {name=l139 lab=fpa}
C {lab_pin.sym} 500 780 0 1 {name=l140 lab=vdd}
T {unit} 440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 780 0 0 {name=M27e L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 750 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 720 780 0 0 {name=l142 lab=fpa}
C {lab_pin.sym} 760 810 0 1 {name=l143 lab=fpa}
C {lab_pin.sym} 760 780 0 1 {name=l144 lab=vdd}
T {unit} 700 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 780 0 0 {name=M27f L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 750 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 980 780 0 0 {name=l146 lab=fpa}
C {lab_pin.sym} 1020 810 0 1 {name=l147 lab=fpa}
C {lab_pin.sym} 1020 780 0 1 {name=l148 lab=vdd}
T {unit} 960 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 780 0 0 {name=M27g L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1240 780 0 0 {name=l150 lab=fpa}
C {lab_pin.sym} 1280 810 0 1 {name=l151 lab=fpa}
C {lab_pin.sym} 1280 780 0 1 {name=l152 lab=vdd}
T {unit} 1220 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 780 0 0 {name=M27h L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 750 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1500 780 0 0 {name=l154 lab=fpa}
C {lab_pin.sym} 1540 810 0 1 {name=l155 lab=fpa}
C {lab_pin.sym} 1540 780 0 1 {name=l156 lab=vdd}
T {unit} 1480 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 780 0 0 {name=M28 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 750 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1760 780 0 0 {name=l158 lab=fpa}
C {lab_pin.sym} 1800 810 0 1 {name=l159 lab=senz}
C {lab_pin.sym} 1800 780 0 1 {name=l160 lab=vdd}
T {one unit of M27 into senz} 1740 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 780 0 0 {name=M29 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 750 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 2020 780 0 0 {name=l162 lab=fpa}
C {lab_pin.sym} 2060 810 0 1 {name=l163 lab=senc}
C {lab_pin.sym} 2060 780 0 1 {name=l164 lab=vdd}
T {one unit of M27 into senc} 2000 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 780 0 0 {name=M30a L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 750 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2280 780 0 0 {name=l166 lab=fpb}
C {lab_pin.sym} 2320 810 0 1 {name=l167 lab=fpb}
C {lab_pin.sym} 2320 780 0 1 {name=l168 lab=vdd}
T {flips the diode copy of half b, 8 units} 2260 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 780 0 0 {name=M30b L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 750 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2540 780 0 0 {name=l170 lab=fpb}
C {lab_pin.sym} 2580 810 0 1 {name=l171 lab=fpb}
C {lab_pin.sym} 2580 780 0 1 {name=l172 lab=vdd}
T {unit} 2520 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 780 0 0 {name=M30c L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 750 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2800 780 0 0 {name=l174 lab=fpb}
C {lab_pin.sym} 2840 810 0 1 {name=l175 lab=fpb}
C {lab_pin.sym} 2840 780 0 1 {name=l176 lab=vdd}
T {unit} 2780 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 780 0 0 {name=M30d L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 750 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 3060 780 0 0 {name=l178 lab=fpb}
C {lab_pin.sym} 3100 810 0 1 {name=l179 lab=fpb}
C {lab_pin.sym} 3100 780 0 1 {name=l180 lab=vdd}
T {unit} 3040 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 780 0 0 {name=M30e L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3360 750 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 3320 780 0 0 {name=l182 lab=fpb}
C {lab_pin.sym} 3360 810 0 1 {name=l183 lab=fpb}
C {lab_pin.sym} 3360 780 0 1 {name=l184 lab=vdd}
T {unit} 3300 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 780 0 0 {name=M30f L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 750 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 3580 780 0 0 {name=l186 lab=fpb}
C {lab_pin.sym} 3620 810 0 1 {name=l187 lab=fpb}
C {lab_pin.sym} 3620 780 0 1 {name=l188 lab=vdd}
T {unit} 3560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3860 780 0 0 {name=M30g L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 750 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 3840 780 0 0 {name=l190 lab=fpb}
C {lab_pin.sym} 3880 810 0 1 {name=l191 lab=fpb}
C {lab_pin.sym} 3880 780 0 1 {name=l192 lab=vdd}
T {unit} 3820 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4120 780 0 0 {name=M30h L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 750 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 4100 780 0 0 {name=l194 lab=fpb}
C {lab_pin.sym} 4140 810 0 1 {name=l195 lab=fpb}
C {lab_pin.sym} 4140 780 0 1 {name=l196 lab=vdd}
T {unit} 4080 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4380 780 0 0 {name=M31 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4400 750 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 4360 780 0 0 {name=l198 lab=fpb}
C {lab_pin.sym} 4400 810 0 1 {name=l199 lab=senc}
C {lab_pin.sym} 4400 780 0 1 {name=l200 lab=vdd}
T {one unit of M30 into senc} 4340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4640 780 0 0 {name=M44 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 750 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 4620 780 0 0 {name=l202 lab=fpb}
C {lab_pin.sym} 4660 810 0 1 {name=l203 lab=fzb}
C {lab_pin.sym} 4660 780 0 1 {name=l204 lab=vdd}
T {one unit of M30 into the second flip} 4600 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1040 0 0 {name=M24 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1010 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} -320 1040 0 0 {name=l206 lab=ca}
C {lab_pin.sym} -280 1070 0 1 {name=l207 lab=fna}
C {lab_pin.sym} -280 1040 0 1 {name=l208 lab=vdd}
T {one unit of the clamp of half a} -340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 1040 0 0 {name=M25 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1010 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} -60 1040 0 0 {name=l210 lab=cb}
C {lab_pin.sym} -20 1070 0 1 {name=l211 lab=fnb}
C {lab_pin.sym} -20 1040 0 1 {name=l212 lab=vdd}
T {one unit of the clamp of half b} -80 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1040 0 0 {name=M26 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1010 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 200 1040 0 0 {name=l214 lab=cb}
C {lab_pin.sym} 240 1070 0 1 {name=l215 lab=fzc}
C {lab_pin.sym} 240 1040 0 1 {name=l216 lab=vdd}
T {one unit of the clamp of half b, toward senz} 180 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1040 0 0 {name=M32 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1010 0 1 {name=l217 lab=fna}
C {lab_pin.sym} 460 1040 0 0 {name=l218 lab=fna}
C {lab_pin.sym} 500 1070 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 500 1040 0 1 {name=l220 lab=vss}
T {flips the clamp copy of half a} 440 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1040 0 0 {name=M33 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1010 0 1 {name=l221 lab=zn}
C {lab_pin.sym} 720 1040 0 0 {name=l222 lab=fna}
C {lab_pin.sym} 760 1070 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 760 1040 0 1 {name=l224 lab=vss}
T {1:1 of M32 out of senz} 700 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1040 0 0 {name=M34 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 1 {name=l225 lab=senc}
C {lab_pin.sym} 980 1040 0 0 {name=l226 lab=fna}
C {lab_pin.sym} 1020 1070 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1020 1040 0 1 {name=l228 lab=vss}
T {1:1 of M32 out of senc} 960 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=M35 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l229 lab=fnb}
C {lab_pin.sym} 1240 1040 0 0 {name=l230 lab=fnb}
C {lab_pin.sym} 1280 1070 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1280 1040 0 1 {name=l232 lab=vss}
T {flips the clamp copy of half b} 1220 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1040 0 0 {name=M36 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1010 0 1 {name=l233 lab=senc}
C {lab_pin.sym} 1500 1040 0 0 {name=l234 lab=fnb}
C {lab_pin.sym} 1540 1070 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1540 1040 0 1 {name=l236 lab=vss}
T {1:1 of M35 out of senc} 1480 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1040 0 0 {name=M45 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1010 0 1 {name=l237 lab=fzb}
C {lab_pin.sym} 1760 1040 0 0 {name=l238 lab=fzb}
C {lab_pin.sym} 1800 1070 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1800 1040 0 1 {name=l240 lab=vss}
T {flips the diode copy of half b back} 1740 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1040 0 0 {name=M46 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1010 0 1 {name=l241 lab=zn}
C {lab_pin.sym} 2020 1040 0 0 {name=l242 lab=fzb}
C {lab_pin.sym} 2060 1070 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2060 1040 0 1 {name=l244 lab=vss}
T {1:1 of M45 out of senz} 2000 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1040 0 0 {name=M47 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1010 0 1 {name=l245 lab=fzc}
C {lab_pin.sym} 2280 1040 0 0 {name=l246 lab=fzc}
C {lab_pin.sym} 2320 1070 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2320 1040 0 1 {name=l248 lab=vss}
T {flips the clamp copy of half b} 2260 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1040 0 0 {name=M48 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1010 0 1 {name=l249 lab=fzd}
C {lab_pin.sym} 2540 1040 0 0 {name=l250 lab=fzc}
C {lab_pin.sym} 2580 1070 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2580 1040 0 1 {name=l252 lab=vss}
T {1:1 of M47} 2520 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 1040 0 0 {name=M49 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 1010 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 2800 1040 0 0 {name=l254 lab=fzd}
C {lab_pin.sym} 2840 1070 0 1 {name=l255 lab=fzd}
C {lab_pin.sym} 2840 1040 0 1 {name=l256 lab=vdd}
T {flips it back, same unit as M28} 2780 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 1040 0 0 {name=M50 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 1010 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 3060 1040 0 0 {name=l258 lab=fzd}
C {lab_pin.sym} 3100 1070 0 1 {name=l259 lab=senz}
C {lab_pin.sym} 3100 1040 0 1 {name=l260 lab=vdd}
T {1:1 of M49 into senz} 3040 1090 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 4380 1040 0 0 {name=M37 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4400 1010 0 1 {name=l277 lab=senc}
C {lab_pin.sym} 4360 1040 0 0 {name=l278 lab=ibias}
C {lab_pin.sym} 4400 1070 0 1 {name=l279 lab=tt1}
C {lab_pin.sym} 4400 1040 0 1 {name=l280 lab=vss}
T {common-mode target, about 60 nA a side at the inputs} 4340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4640 1040 0 0 {name=M38 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 1010 0 1 {name=l281 lab=tt1}
C {lab_pin.sym} 4620 1040 0 0 {name=l282 lab=ibias}
C {lab_pin.sym} 4660 1070 0 1 {name=l283 lab=tt2}
C {lab_pin.sym} 4660 1040 0 1 {name=l284 lab=vss}
T {target stack} 4600 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1300 0 0 {name=M39 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1270 0 1 {name=l285 lab=tt2}
C {lab_pin.sym} -320 1300 0 0 {name=l286 lab=ibias}
C {lab_pin.sym} -280 1330 0 1 {name=l287 lab=tt3}
C {lab_pin.sym} -280 1300 0 1 {name=l288 lab=vss}
T {target stack} -340 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 1300 0 0 {name=M40 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1270 0 1 {name=l289 lab=tt3}
C {lab_pin.sym} -60 1300 0 0 {name=l290 lab=ibias}
C {lab_pin.sym} -20 1330 0 1 {name=l291 lab=tt4}
C {lab_pin.sym} -20 1300 0 1 {name=l292 lab=vss}
T {target stack} -80 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1300 0 0 {name=M41 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1270 0 1 {name=l293 lab=tt4}
C {lab_pin.sym} 200 1300 0 0 {name=l294 lab=ibias}
C {lab_pin.sym} 240 1330 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 240 1300 0 1 {name=l296 lab=vss}
T {target stack} 180 1350 0 0 0.2 0.2 {}
T {output mirror} -400 1430 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1560 0 0 {name=M16 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1530 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} -320 1560 0 0 {name=l298 lab=sum}
C {lab_pin.sym} -280 1590 0 1 {name=l299 lab=sum}
C {lab_pin.sym} -280 1560 0 1 {name=l300 lab=vdd}
T {W/L 8/0.5 shared by both halves, small C} -340 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 1560 0 0 {name=M17 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1530 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} -60 1560 0 0 {name=l302 lab=sum}
C {lab_pin.sym} -20 1590 0 1 {name=l303 lab=out}
C {lab_pin.sym} -20 1560 0 1 {name=l304 lab=vdd}
T {copy of M16, gain 1} -80 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1560 0 0 {name=M18 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1530 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 200 1560 0 0 {name=l306 lab=sum}
C {lab_pin.sym} 240 1590 0 1 {name=l307 lab=imon}
C {lab_pin.sym} 240 1560 0 1 {name=l308 lab=vdd}
T {imon copy of M16, off with imon at vdd} 180 1610 0 0 0.2 0.2 {}
