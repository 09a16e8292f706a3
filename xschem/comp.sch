v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hysteresis comparator} 0 -500 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ref}
C {opin.sym} -300 -240 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=ibias}
T {Bias and tail} -60 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W/L 4/2 diode for ib_comp} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MT L=2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {twice MB, 10 uA tail for speed} 260 50 0 0 0.2 0.2 {}
T {Input pair} -60 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M1 L=1 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=left}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {W/L 100/1 for 0.5 mV Vth sigma, weak inversion} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 320 0 0 {name=M2 L=1 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 290 0 1 {name=l13 lab=right}
C {lab_pin.sym} 300 320 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 340 350 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 340 320 0 1 {name=l16 lab=vss}
T {same as M1} 260 370 0 0 0.2 0.2 {}
T {Positive feedback load} -60 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MP1 L=2 W=9.1 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=left}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=left}
C {lab_pin.sym} 20 610 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
T {7 fingers of 1.3/2, L=2 for matching} -60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 640 0 0 {name=MP2 L=2 W=9.1 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l21 lab=right}
C {lab_pin.sym} 300 640 0 0 {name=l22 lab=right}
C {lab_pin.sym} 340 610 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 340 640 0 1 {name=l24 lab=vdd}
T {same as MP1} 260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 640 0 0 {name=MP3 L=2 W=14.63 nf=11 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 670 0 1 {name=l25 lab=left}
C {lab_pin.sym} 620 640 0 0 {name=l26 lab=right}
C {lab_pin.sym} 660 610 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 660 640 0 1 {name=l28 lab=vdd}
T {11 fingers of 1.33/2, W ratio 1.61 to MP1 sets 32 mV hysteresis} 580 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 640 0 0 {name=MP4 L=2 W=14.63 nf=11 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 670 0 1 {name=l29 lab=right}
C {lab_pin.sym} 940 640 0 0 {name=l30 lab=left}
C {lab_pin.sym} 980 610 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 980 640 0 1 {name=l32 lab=vdd}
T {same as MP3} 900 690 0 0 0.2 0.2 {}
T {Second stage} -60 830 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP5 L=2 W=9.1 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} -20 960 0 0 {name=l34 lab=right}
C {lab_pin.sym} 20 930 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l36 lab=vdd}
T {copy of MP2} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 960 0 0 {name=MP6 L=2 W=9.1 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 990 0 1 {name=l37 lab=stage}
C {lab_pin.sym} 300 960 0 0 {name=l38 lab=left}
C {lab_pin.sym} 340 930 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 340 960 0 1 {name=l40 lab=vdd}
T {copy of MP1} 260 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 960 0 0 {name=MN5 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=l41 lab=mirror}
C {lab_pin.sym} 620 960 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 660 990 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 660 960 0 1 {name=l44 lab=vss}
T {W/L 2/1 mirror diode} 580 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 960 0 0 {name=MN6 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l45 lab=stage}
C {lab_pin.sym} 940 960 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 980 990 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 980 960 0 1 {name=l48 lab=vss}
T {same as MN5} 900 1010 0 0 0.2 0.2 {}
T {Output buffer} -60 1150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MP7 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l49 lab=drive}
C {lab_pin.sym} -20 1280 0 0 {name=l50 lab=stage}
C {lab_pin.sym} 20 1250 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l52 lab=vdd}
T {small first inverter} -60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1280 0 0 {name=MN7 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1250 0 1 {name=l53 lab=drive}
C {lab_pin.sym} 300 1280 0 0 {name=l54 lab=stage}
C {lab_pin.sym} 340 1310 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 340 1280 0 1 {name=l56 lab=vss}
T {small first inverter} 260 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1280 0 0 {name=MP8 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1310 0 1 {name=l57 lab=out}
C {lab_pin.sym} 620 1280 0 0 {name=l58 lab=drive}
C {lab_pin.sym} 660 1250 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 660 1280 0 1 {name=l60 lab=vdd}
T {W=4 for 100 fF edges} 580 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1280 0 0 {name=MN8 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1250 0 1 {name=l61 lab=out}
C {lab_pin.sym} 940 1280 0 0 {name=l62 lab=drive}
C {lab_pin.sym} 980 1310 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 980 1280 0 1 {name=l64 lab=vss}
T {W=2 for 100 fF edges} 900 1330 0 0 0.2 0.2 {}
