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
C {iopin.sym} -400 -120 0 0 {name=p7 lab=imon}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=ibias}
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
C {lab_pin.sym} 240 30 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 200 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 240 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=l12 lab=vdd}
T {pfet bias diode} 180 50 0 0 0.2 0.2 {}
T {half-wave inp} -400 130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 260 0 0 {name=M4 L=10 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 230 0 1 {name=l13 lab=inp}
C {lab_pin.sym} -320 260 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -280 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -280 260 0 1 {name=l16 lab=vss}
T {W/L 4/10, 40 um2 to match M5} -340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 260 0 0 {name=M5 L=10 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 230 0 1 {name=l17 lab=sum}
C {lab_pin.sym} -60 260 0 0 {name=l18 lab=inp}
C {lab_pin.sym} -20 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 260 0 1 {name=l20 lab=vss}
T {copy of M4, gain 1} -80 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 260 0 0 {name=M6 L=0.6 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l21 lab=ga}
C {lab_pin.sym} 200 260 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 240 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 240 260 0 1 {name=l24 lab=vss}
T {W/L 12/0.6, matched clamp, holds inp at 0.3 uA in M4} 180 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 260 0 0 {name=M7 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=l25 lab=ga}
C {lab_pin.sym} 460 260 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 500 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 500 260 0 1 {name=l28 lab=vdd}
T {W/L 20/2 amp load 5 uA, matched clamp} 440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 260 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 720 260 0 0 {name=l30 lab=ga}
C {lab_pin.sym} 760 290 0 1 {name=l31 lab=inp}
C {lab_pin.sym} 760 260 0 1 {name=l32 lab=vss}
T {L min follower, fast at the crossing} 700 310 0 0 0.2 0.2 {}
T {half-wave inn} -400 390 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 520 0 0 {name=M10 L=10 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 490 0 1 {name=l33 lab=inn}
C {lab_pin.sym} -320 520 0 0 {name=l34 lab=inn}
C {lab_pin.sym} -280 550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -280 520 0 1 {name=l36 lab=vss}
T {W/L 4/10, 40 um2 to match M11} -340 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 520 0 0 {name=M11 L=10 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 490 0 1 {name=l37 lab=sum}
C {lab_pin.sym} -60 520 0 0 {name=l38 lab=inn}
C {lab_pin.sym} -20 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -20 520 0 1 {name=l40 lab=vss}
T {copy of M10, gain 1} -80 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 520 0 0 {name=M12 L=0.6 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 490 0 1 {name=l41 lab=gb}
C {lab_pin.sym} 200 520 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 240 550 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 240 520 0 1 {name=l44 lab=vss}
T {W/L 12/0.6, matched clamp, holds inn at 0.3 uA in M10} 180 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 520 0 0 {name=M13 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 550 0 1 {name=l45 lab=gb}
C {lab_pin.sym} 460 520 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 500 490 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 500 520 0 1 {name=l48 lab=vdd}
T {W/L 20/2 amp load 5 uA, matched clamp} 440 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 520 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 720 520 0 0 {name=l50 lab=gb}
C {lab_pin.sym} 760 550 0 1 {name=l51 lab=inn}
C {lab_pin.sym} 760 520 0 1 {name=l52 lab=vss}
T {L min follower, fast at the crossing} 700 570 0 0 0.2 0.2 {}
T {output mirror} -400 650 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 780 0 0 {name=M16 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 810 0 1 {name=l53 lab=sum}
C {lab_pin.sym} -320 780 0 0 {name=l54 lab=sum}
C {lab_pin.sym} -280 750 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} -280 780 0 1 {name=l56 lab=vdd}
T {W/L 8/0.5 shared by both halves, small C} -340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 780 0 0 {name=M17 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 810 0 1 {name=l57 lab=out}
C {lab_pin.sym} -60 780 0 0 {name=l58 lab=sum}
C {lab_pin.sym} -20 750 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -20 780 0 1 {name=l60 lab=vdd}
T {copy of M16, gain 1} -80 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 780 0 0 {name=M18 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 810 0 1 {name=l61 lab=imon}
C {lab_pin.sym} 200 780 0 0 {name=l62 lab=sum}
C {lab_pin.sym} 240 750 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 240 780 0 1 {name=l64 lab=vdd}
T {imon copy of M16, off with imon at vdd} 180 830 0 0 0.2 0.2 {}
