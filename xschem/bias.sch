v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT bias and start-up timers} 0 -500 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {opin.sym} -300 -320 0 0 {name=p3 lab=ib_s2d}
C {opin.sym} -300 -280 0 0 {name=p4 lab=ib_rect}
C {opin.sym} -300 -240 0 0 {name=p5 lab=ib_att}
C {opin.sym} -300 -200 0 0 {name=p6 lab=ib_rel}
C {opin.sym} -300 -160 0 0 {name=p7 lab=ib_bpf}
C {opin.sym} -300 -120 0 0 {name=p8 lab=ib_comp}
C {opin.sym} -300 -80 0 0 {name=p9 lab=ready}
C {opin.sym} -300 -40 0 0 {name=p10 lab=acquire}
C {opin.sym} -300 0 0 0 {name=p11 lab=run}
T {Beta multiplier} -60 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=1 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ngate}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ngate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W/L 20/1, weak inversion at 5 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN2 L=1 W=160 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=pgate}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ngate}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vr}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {eight copies of MN1 for ln 8} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=RREF W=1 L=44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=vr}
C {lab_pin.sym} 640 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=vss}
T {L=44 sets 5 uA} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP1 L=4 W=10 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l12 lab=pgate}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=pgate}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l15 lab=vdd}
T {five 1 uA units of 2/4, L=4 for ro} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MP2 L=4 W=10 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l16 lab=ngate}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} 1300 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l19 lab=vdd}
T {same as MP1} 1220 50 0 0 0.2 0.2 {}
T {Start-up} -60 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MS1 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l20 lab=start}
C {lab_pin.sym} -20 320 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 290 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l23 lab=vdd}
T {L=20 weak pull-up} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 320 0 0 {name=MS2 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 290 0 1 {name=l24 lab=start}
C {lab_pin.sym} 300 320 0 0 {name=l25 lab=ngate}
C {lab_pin.sym} 340 350 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 340 320 0 1 {name=l27 lab=vss}
T {W/L 10 overrides MS1 once ngate is up} 260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 320 0 0 {name=MS3 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l28 lab=pgate}
C {lab_pin.sym} 620 320 0 0 {name=l29 lab=start}
C {lab_pin.sym} 660 350 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 660 320 0 1 {name=l31 lab=vss}
T {pulls pgate low while the core is off} 580 370 0 0 0.2 0.2 {}
T {Reference outputs} -60 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MO1 L=4 W=20 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l32 lab=ib_s2d}
C {lab_pin.sym} -20 640 0 0 {name=l33 lab=pgate}
C {lab_pin.sym} 20 610 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l35 lab=vdd}
T {10 units for 10 uA} -60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 640 0 0 {name=MO2 L=4 W=10 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l36 lab=ib_rect}
C {lab_pin.sym} 300 640 0 0 {name=l37 lab=pgate}
C {lab_pin.sym} 340 610 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 340 640 0 1 {name=l39 lab=vdd}
T {5 units for 5 uA} 260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 640 0 0 {name=MO3 L=4 W=1.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 670 0 1 {name=l40 lab=ib_att}
C {lab_pin.sym} 620 640 0 0 {name=l41 lab=pgate}
C {lab_pin.sym} 660 610 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 660 640 0 1 {name=l43 lab=vdd}
T {W=1.8, a lone finger runs 10% above a unit} 580 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 640 0 0 {name=MO4 L=4 W=1.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 670 0 1 {name=l44 lab=ib_rel}
C {lab_pin.sym} 940 640 0 0 {name=l45 lab=pgate}
C {lab_pin.sym} 980 610 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 980 640 0 1 {name=l47 lab=vdd}
T {same as MO3} 900 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 640 0 0 {name=MO5 L=4 W=10 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 670 0 1 {name=l48 lab=ib_bpf}
C {lab_pin.sym} 1260 640 0 0 {name=l49 lab=pgate}
C {lab_pin.sym} 1300 610 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1300 640 0 1 {name=l51 lab=vdd}
T {5 units for 5 uA} 1220 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 640 0 0 {name=MO6 L=4 W=10 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l52 lab=ib_comp}
C {lab_pin.sym} 1580 640 0 0 {name=l53 lab=pgate}
C {lab_pin.sym} 1620 610 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1620 640 0 1 {name=l55 lab=vdd}
T {5 units for 5 uA} 1540 690 0 0 0.2 0.2 {}
T {Timer ramp and threshold ladder} -60 830 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MC1 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l56 lab=ramp}
C {lab_pin.sym} -20 960 0 0 {name=l57 lab=pgate}
C {lab_pin.sym} 20 930 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l59 lab=vdd}
T {W/L 1/20, a tenth of a unit into CRAMP} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 960 0 0 {name=CRAMP model=cap_mim_m3_1 W=68 L=68 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l60 lab=ramp}
C {lab_pin.sym} 320 990 0 1 {name=l61 lab=vss}
T {W=L=68 sets ready near 24 us} 260 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 960 0 0 {name=MC2 L=4 W=10 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 990 0 1 {name=l62 lab=ladder}
C {lab_pin.sym} 620 960 0 0 {name=l63 lab=pgate}
C {lab_pin.sym} 660 930 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 660 960 0 1 {name=l65 lab=vdd}
T {5 units for the ladder} 580 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 960 0 0 {name=RL3 W=1 L=67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 930 0 1 {name=l66 lab=ladder}
C {lab_pin.sym} 960 990 0 1 {name=l67 lab=tap2}
C {lab_pin.sym} 940 960 0 0 {name=l68 lab=vss}
T {L=67 sets the run delay} 900 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 960 0 0 {name=RL2 W=1 L=67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 930 0 1 {name=l69 lab=tap2}
C {lab_pin.sym} 1280 990 0 1 {name=l70 lab=tap1}
C {lab_pin.sym} 1260 960 0 0 {name=l71 lab=vss}
T {L=67 sets the acquire delay} 1220 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 960 0 0 {name=RL1 W=1 L=147 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 930 0 1 {name=l72 lab=tap1}
C {lab_pin.sym} 1600 990 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1580 960 0 0 {name=l74 lab=vss}
T {L=147, about 0.24 V for ready} 1540 1010 0 0 0.2 0.2 {}
T {Threshold for ready} -60 1150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MT1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l75 lab=tail1}
C {lab_pin.sym} -20 1280 0 0 {name=l76 lab=pgate}
C {lab_pin.sym} 20 1250 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l78 lab=vdd}
T {1 uA tail} -60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1280 0 0 {name=MA1 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1310 0 1 {name=l79 lab=high1}
C {lab_pin.sym} 300 1280 0 0 {name=l80 lab=ramp}
C {lab_pin.sym} 340 1250 0 1 {name=l81 lab=tail1}
C {lab_pin.sym} 340 1280 0 1 {name=l82 lab=vdd}
T {W/L 8/2 pfet pair, inputs near vss} 260 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1280 0 0 {name=MB1 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1310 0 1 {name=l83 lab=low1}
C {lab_pin.sym} 620 1280 0 0 {name=l84 lab=tap1}
C {lab_pin.sym} 660 1250 0 1 {name=l85 lab=tail1}
C {lab_pin.sym} 660 1280 0 1 {name=l86 lab=vdd}
T {same as MA} 580 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1280 0 0 {name=ML1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1250 0 1 {name=l87 lab=low1}
C {lab_pin.sym} 940 1280 0 0 {name=l88 lab=low1}
C {lab_pin.sym} 980 1310 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 980 1280 0 1 {name=l90 lab=vss}
T {W/L 2/4 load for offset} 900 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1280 0 0 {name=MK1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1250 0 1 {name=l91 lab=high1}
C {lab_pin.sym} 1260 1280 0 0 {name=l92 lab=low1}
C {lab_pin.sym} 1300 1310 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1300 1280 0 1 {name=l94 lab=vss}
T {same as ML} 1220 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1280 0 0 {name=MG1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1250 0 1 {name=l95 lab=gain1}
C {lab_pin.sym} 1580 1280 0 0 {name=l96 lab=high1}
C {lab_pin.sym} 1620 1310 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1620 1280 0 1 {name=l98 lab=vss}
T {W/L 1/1 second stage} 1540 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1280 0 0 {name=MH1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1310 0 1 {name=l99 lab=gain1}
C {lab_pin.sym} 1900 1280 0 0 {name=l100 lab=pgate}
C {lab_pin.sym} 1940 1250 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1940 1280 0 1 {name=l102 lab=vdd}
T {1 uA load} 1860 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MZ1 L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l103 lab=gain1}
C {lab_pin.sym} -20 1600 0 0 {name=l104 lab=rst}
C {lab_pin.sym} 20 1630 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l106 lab=vss}
T {holds the output low while rst is high} -60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1600 0 0 {name=MI1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1630 0 1 {name=l107 lab=inv1}
C {lab_pin.sym} 300 1600 0 0 {name=l108 lab=gain1}
C {lab_pin.sym} 340 1570 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 340 1600 0 1 {name=l110 lab=vdd}
T {strong pull-up keeps the output low at low supply} 260 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1600 0 0 {name=MJ1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1570 0 1 {name=l111 lab=inv1}
C {lab_pin.sym} 620 1600 0 0 {name=l112 lab=gain1}
C {lab_pin.sym} 660 1630 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 660 1600 0 1 {name=l114 lab=vss}
T {weak pull-down} 580 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1600 0 0 {name=CU1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 1570 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 960 1630 0 1 {name=l116 lab=inv1}
T {holds inv high during the supply ramp} 900 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1600 0 0 {name=MQ1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1630 0 1 {name=l117 lab=ready}
C {lab_pin.sym} 1260 1600 0 0 {name=l118 lab=inv1}
C {lab_pin.sym} 1300 1570 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1300 1600 0 1 {name=l120 lab=vdd}
T {drives 20 fF of switch gates} 1220 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l121 lab=ready}
C {lab_pin.sym} 1580 1600 0 0 {name=l122 lab=inv1}
C {lab_pin.sym} 1620 1630 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l124 lab=vss}
T {drives 20 fF of switch gates} 1540 1650 0 0 0.2 0.2 {}
T {Threshold for acquire} -60 1790 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MT2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l125 lab=tail2}
C {lab_pin.sym} -20 1920 0 0 {name=l126 lab=pgate}
C {lab_pin.sym} 20 1890 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 20 1920 0 1 {name=l128 lab=vdd}
T {1 uA tail} -60 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1920 0 0 {name=MA2 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1950 0 1 {name=l129 lab=high2}
C {lab_pin.sym} 300 1920 0 0 {name=l130 lab=ramp}
C {lab_pin.sym} 340 1890 0 1 {name=l131 lab=tail2}
C {lab_pin.sym} 340 1920 0 1 {name=l132 lab=vdd}
T {W/L 8/2 pfet pair, inputs near vss} 260 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1920 0 0 {name=MB2 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1950 0 1 {name=l133 lab=low2}
C {lab_pin.sym} 620 1920 0 0 {name=l134 lab=tap2}
C {lab_pin.sym} 660 1890 0 1 {name=l135 lab=tail2}
C {lab_pin.sym} 660 1920 0 1 {name=l136 lab=vdd}
T {same as MA} 580 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1920 0 0 {name=ML2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1890 0 1 {name=l137 lab=low2}
C {lab_pin.sym} 940 1920 0 0 {name=l138 lab=low2}
C {lab_pin.sym} 980 1950 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 980 1920 0 1 {name=l140 lab=vss}
T {W/L 2/4 load for offset} 900 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1920 0 0 {name=MK2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1890 0 1 {name=l141 lab=high2}
C {lab_pin.sym} 1260 1920 0 0 {name=l142 lab=low2}
C {lab_pin.sym} 1300 1950 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1300 1920 0 1 {name=l144 lab=vss}
T {same as ML} 1220 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1920 0 0 {name=MG2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1890 0 1 {name=l145 lab=gain2}
C {lab_pin.sym} 1580 1920 0 0 {name=l146 lab=high2}
C {lab_pin.sym} 1620 1950 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1620 1920 0 1 {name=l148 lab=vss}
T {W/L 1/1 second stage} 1540 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1920 0 0 {name=MH2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1950 0 1 {name=l149 lab=gain2}
C {lab_pin.sym} 1900 1920 0 0 {name=l150 lab=pgate}
C {lab_pin.sym} 1940 1890 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1940 1920 0 1 {name=l152 lab=vdd}
T {1 uA load} 1860 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MZ2 L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l153 lab=gain2}
C {lab_pin.sym} -20 2240 0 0 {name=l154 lab=rst}
C {lab_pin.sym} 20 2270 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 20 2240 0 1 {name=l156 lab=vss}
T {holds the output low while rst is high} -60 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2240 0 0 {name=MI2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2270 0 1 {name=l157 lab=inv2}
C {lab_pin.sym} 300 2240 0 0 {name=l158 lab=gain2}
C {lab_pin.sym} 340 2210 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 340 2240 0 1 {name=l160 lab=vdd}
T {strong pull-up keeps the output low at low supply} 260 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2240 0 0 {name=MJ2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2210 0 1 {name=l161 lab=inv2}
C {lab_pin.sym} 620 2240 0 0 {name=l162 lab=gain2}
C {lab_pin.sym} 660 2270 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 660 2240 0 1 {name=l164 lab=vss}
T {weak pull-down} 580 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 2240 0 0 {name=CU2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 2210 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 960 2270 0 1 {name=l166 lab=inv2}
T {holds inv high during the supply ramp} 900 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2240 0 0 {name=MQ2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2270 0 1 {name=l167 lab=acquire}
C {lab_pin.sym} 1260 2240 0 0 {name=l168 lab=inv2}
C {lab_pin.sym} 1300 2210 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1300 2240 0 1 {name=l170 lab=vdd}
T {drives 20 fF of switch gates} 1220 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2240 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2210 0 1 {name=l171 lab=acquire}
C {lab_pin.sym} 1580 2240 0 0 {name=l172 lab=inv2}
C {lab_pin.sym} 1620 2270 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1620 2240 0 1 {name=l174 lab=vss}
T {drives 20 fF of switch gates} 1540 2290 0 0 0.2 0.2 {}
T {Threshold for run} -60 2430 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=MT3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l175 lab=tail3}
C {lab_pin.sym} -20 2560 0 0 {name=l176 lab=pgate}
C {lab_pin.sym} 20 2530 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 20 2560 0 1 {name=l178 lab=vdd}
T {1 uA tail} -60 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2560 0 0 {name=MA3 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2590 0 1 {name=l179 lab=high3}
C {lab_pin.sym} 300 2560 0 0 {name=l180 lab=ramp}
C {lab_pin.sym} 340 2530 0 1 {name=l181 lab=tail3}
C {lab_pin.sym} 340 2560 0 1 {name=l182 lab=vdd}
T {W/L 8/2 pfet pair, inputs near vss} 260 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2560 0 0 {name=MB3 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2590 0 1 {name=l183 lab=low3}
C {lab_pin.sym} 620 2560 0 0 {name=l184 lab=ladder}
C {lab_pin.sym} 660 2530 0 1 {name=l185 lab=tail3}
C {lab_pin.sym} 660 2560 0 1 {name=l186 lab=vdd}
T {same as MA} 580 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2560 0 0 {name=ML3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2530 0 1 {name=l187 lab=low3}
C {lab_pin.sym} 940 2560 0 0 {name=l188 lab=low3}
C {lab_pin.sym} 980 2590 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 980 2560 0 1 {name=l190 lab=vss}
T {W/L 2/4 load for offset} 900 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2560 0 0 {name=MK3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2530 0 1 {name=l191 lab=high3}
C {lab_pin.sym} 1260 2560 0 0 {name=l192 lab=low3}
C {lab_pin.sym} 1300 2590 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1300 2560 0 1 {name=l194 lab=vss}
T {same as ML} 1220 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2560 0 0 {name=MG3 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2530 0 1 {name=l195 lab=gain3}
C {lab_pin.sym} 1580 2560 0 0 {name=l196 lab=high3}
C {lab_pin.sym} 1620 2590 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1620 2560 0 1 {name=l198 lab=vss}
T {W/L 1/1 second stage} 1540 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2560 0 0 {name=MH3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2590 0 1 {name=l199 lab=gain3}
C {lab_pin.sym} 1900 2560 0 0 {name=l200 lab=pgate}
C {lab_pin.sym} 1940 2530 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1940 2560 0 1 {name=l202 lab=vdd}
T {1 uA load} 1860 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MZ3 L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l203 lab=gain3}
C {lab_pin.sym} -20 2880 0 0 {name=l204 lab=rst}
C {lab_pin.sym} 20 2910 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 20 2880 0 1 {name=l206 lab=vss}
T {holds the output low while rst is high} -60 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2880 0 0 {name=MI3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2910 0 1 {name=l207 lab=inv3}
C {lab_pin.sym} 300 2880 0 0 {name=l208 lab=gain3}
C {lab_pin.sym} 340 2850 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 340 2880 0 1 {name=l210 lab=vdd}
T {strong pull-up keeps the output low at low supply} 260 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2880 0 0 {name=MJ3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2850 0 1 {name=l211 lab=inv3}
C {lab_pin.sym} 620 2880 0 0 {name=l212 lab=gain3}
C {lab_pin.sym} 660 2910 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 660 2880 0 1 {name=l214 lab=vss}
T {weak pull-down} 580 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 2880 0 0 {name=CU3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 2850 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 960 2910 0 1 {name=l216 lab=inv3}
T {holds inv high during the supply ramp} 900 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2880 0 0 {name=MQ3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2910 0 1 {name=l217 lab=run}
C {lab_pin.sym} 1260 2880 0 0 {name=l218 lab=inv3}
C {lab_pin.sym} 1300 2850 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1300 2880 0 1 {name=l220 lab=vdd}
T {drives 20 fF of switch gates} 1220 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2880 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2850 0 1 {name=l221 lab=run}
C {lab_pin.sym} 1580 2880 0 0 {name=l222 lab=inv3}
C {lab_pin.sym} 1620 2910 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1620 2880 0 1 {name=l224 lab=vss}
T {drives 20 fF of switch gates} 1540 2930 0 0 0.2 0.2 {}
T {Reset: every return of the supply restarts the sequence} -60 3070 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MBP L=4 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l302 lab=pgate}
C {lab_pin.sym} 20 3230 0 1 {name=l303 lab=good}
C {lab_pin.sym} 20 3200 0 1 {name=l304 lab=vdd}
T {four 1 uA units, good rises once the reference runs} -60 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 3200 0 0 {name=MBN1 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 3170 0 1 {name=l305 lab=good}
C {lab_pin.sym} 300 3200 0 0 {name=l306 lab=vdd}
C {lab_pin.sym} 340 3230 0 1 {name=l307 lab=sink}
C {lab_pin.sym} 340 3200 0 1 {name=l308 lab=vss}
T {with MBN2 1.4 to 1.8 uA at full supply, under half of MBP} 260 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3200 0 0 {name=MBN2 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 3170 0 1 {name=l309 lab=sink}
C {lab_pin.sym} 620 3200 0 0 {name=l310 lab=vdd}
C {lab_pin.sym} 660 3230 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 660 3200 0 1 {name=l312 lab=vss}
T {gates at vdd pull good low from 0.6 V} 580 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 3200 0 0 {name=MRP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 3170 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 940 3200 0 0 {name=l314 lab=good}
C {lab_pin.sym} 980 3230 0 1 {name=l315 lab=rst}
C {lab_pin.sym} 980 3200 0 1 {name=l316 lab=vdd}
T {low threshold, rst follows vdd from 0.5 V} 900 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 3200 0 0 {name=MRN L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 3170 0 1 {name=l317 lab=rst}
C {lab_pin.sym} 1260 3200 0 0 {name=l318 lab=good}
C {lab_pin.sym} 1300 3230 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1300 3200 0 1 {name=l320 lab=vss}
T {inverter, rst low while the reference runs} 1220 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3200 0 0 {name=MDR L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 1 {name=l321 lab=ramp}
C {lab_pin.sym} 1580 3200 0 0 {name=l322 lab=rst}
C {lab_pin.sym} 1620 3230 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 1620 3200 0 1 {name=l324 lab=vss}
T {W/L 4 empties CRAMP before the reference starts} 1540 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3520 0 0 {name=MX1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3490 0 1 {name=l325 lab=ready}
C {lab_pin.sym} -20 3520 0 0 {name=l326 lab=rst}
C {lab_pin.sym} 20 3550 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 20 3520 0 1 {name=l328 lab=vss}
T {holds ready low while rst is high} -60 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 3520 0 0 {name=MX2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 3490 0 1 {name=l329 lab=acquire}
C {lab_pin.sym} 300 3520 0 0 {name=l330 lab=rst}
C {lab_pin.sym} 340 3550 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 340 3520 0 1 {name=l332 lab=vss}
T {holds acquire low while rst is high} 260 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3520 0 0 {name=MX3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 3490 0 1 {name=l333 lab=run}
C {lab_pin.sym} 620 3520 0 0 {name=l334 lab=rst}
C {lab_pin.sym} 660 3550 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 660 3520 0 1 {name=l336 lab=vss}
T {holds run low while rst is high} 580 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 3520 0 0 {name=MKP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3490 0 1 {name=l340 lab=vdd}
C {lab_pin.sym} 940 3520 0 0 {name=l341 lab=inv3}
C {lab_pin.sym} 980 3550 0 1 {name=l342 lab=ramp}
C {lab_pin.sym} 980 3520 0 1 {name=l343 lab=vdd}
T {ties the ramp to vdd once run is up} 900 3570 0 0 0.2 0.2 {}
