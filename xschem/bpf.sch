v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=in}
C {opin.sym} -400 -480 0 0 {name=p4 lab=out}
C {opin.sym} -400 -440 0 0 {name=p5 lab=ref}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=run}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mb_in L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {L=2, unit of 2.5 uA fingers} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=Mb_pt L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=pt}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {5 uA into fold bias} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=Mpt L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=pt}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=pt}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
T {fold mirror input} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mtail L=2 W=120 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {x12, 60 uA tail, input pair noise} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Mi_ref L=1 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=f1}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=vp}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {W/L 200, 200 um2 for 1/f and offset} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mi_vm L=1 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=f2}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=vm}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {matched to Mi_ref} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=Mf1 L=2 W=70 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l25 lab=f1}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=pt}
C {lab_pin.sym} 1940 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vdd}
T {x7, 35 uA, L=2 for low gm} 1880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=Mf2 L=2 W=70 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 30 0 1 {name=l29 lab=f2}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=pt}
C {lab_pin.sym} 2260 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vdd}
T {matched to Mf1} 2200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mc1 L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=m1}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 20 270 0 1 {name=l35 lab=f1}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vdd}
T {cascode, 5 uA} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 300 0 0 {name=Mc2 L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 330 0 1 {name=l37 lab=oa}
C {lab_pin.sym} 300 300 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 340 270 0 1 {name=l39 lab=f2}
C {lab_pin.sym} 340 300 0 1 {name=l40 lab=vdd}
T {cascode, 5 uA} 280 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=Mm1 L=4 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 620 300 0 0 {name=l42 lab=m1}
C {lab_pin.sym} 660 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 660 300 0 1 {name=l44 lab=vss}
T {low-voltage cascode mirror, L=4 for 1/f} 600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=Mm2 L=4 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 940 300 0 0 {name=l46 lab=m1}
C {lab_pin.sym} 980 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 980 300 0 1 {name=l48 lab=vss}
T {matched to Mm1} 920 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 300 0 0 {name=Mnc1 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l49 lab=m1}
C {lab_pin.sym} 1260 300 0 0 {name=l50 lab=vcn}
C {lab_pin.sym} 1300 330 0 1 {name=l51 lab=n1}
C {lab_pin.sym} 1300 300 0 1 {name=l52 lab=vss}
T {cascode} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Mnc2 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l53 lab=oa}
C {lab_pin.sym} 1580 300 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 1620 330 0 1 {name=l55 lab=n2}
C {lab_pin.sym} 1620 300 0 1 {name=l56 lab=vss}
T {cascode} 1560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 300 0 0 {name=Mb_vcn L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 330 0 1 {name=l57 lab=vcn}
C {lab_pin.sym} 1900 300 0 0 {name=l58 lab=pt}
C {lab_pin.sym} 1940 270 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1940 300 0 1 {name=l60 lab=vdd}
T {5 uA into vcn diode} 1880 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 300 0 0 {name=Mvcn L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 270 0 1 {name=l61 lab=vcn}
C {lab_pin.sym} 2220 300 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 2260 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2260 300 0 1 {name=l64 lab=vss}
T {narrow, sets mirror headroom} 2200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mb_vcp L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=vcp}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=vss}
T {5 uA from vcp diode} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 600 0 0 {name=Mvcp L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l69 lab=vcp}
C {lab_pin.sym} 300 600 0 0 {name=l70 lab=vcp}
C {lab_pin.sym} 340 570 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 340 600 0 1 {name=l72 lab=vdd}
T {narrow, sets fold headroom} 280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 600 0 0 {name=Cl model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l73 lab=oa}
C {lab_pin.sym} 640 630 0 1 {name=l74 lab=vss}
T {sets low-pass corner with Crip} 600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 600 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 570 0 1 {name=l75 lab=in}
C {lab_pin.sym} 960 630 0 1 {name=l76 lab=vm}
T {10 pF input} 920 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 600 0 0 {name=C2 model=cap_mim_m3_1 W=4.7 L=4.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l77 lab=oa}
C {lab_pin.sym} 1280 630 0 1 {name=l78 lab=vm}
T {C1/C2 = 200} 1240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=Mr1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l79 lab=oa}
C {lab_pin.sym} 1580 600 0 0 {name=l80 lab=vgr}
C {lab_pin.sym} 1620 570 0 1 {name=l81 lab=hp}
C {lab_pin.sym} 1620 600 0 1 {name=l82 lab=ref}
T {pseudo-resistor, body at ref} 1560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 600 0 0 {name=Mr2 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 630 0 1 {name=l83 lab=hp}
C {lab_pin.sym} 1900 600 0 0 {name=l84 lab=vgr}
C {lab_pin.sym} 1940 570 0 1 {name=l85 lab=vm}
C {lab_pin.sym} 1940 600 0 1 {name=l86 lab=ref}
T {pseudo-resistor, body at ref} 1880 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 600 0 0 {name=Mrep L=1 W=150 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 630 0 1 {name=l87 lab=vgr}
C {lab_pin.sym} 2220 600 0 0 {name=l88 lab=vgr}
C {lab_pin.sym} 2260 570 0 1 {name=l89 lab=ref}
C {lab_pin.sym} 2260 600 0 1 {name=l90 lab=ref}
T {replica, sets pseudo-resistor gate} 2200 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mrep_sink L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l91 lab=vgr}
C {lab_pin.sym} -20 900 0 0 {name=l92 lab=ibias}
C {lab_pin.sym} 20 930 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l94 lab=vss}
T {about 50 nA replica current} -40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 900 0 0 {name=Mrn1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 870 0 1 {name=l95 lab=oa}
C {lab_pin.sym} 300 900 0 0 {name=l96 lab=vgn}
C {lab_pin.sym} 340 930 0 1 {name=l97 lab=hn}
C {lab_pin.sym} 340 900 0 1 {name=l98 lab=vss}
T {nfet path, fast return below ref} 280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 900 0 0 {name=Mrn2 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 870 0 1 {name=l99 lab=hn}
C {lab_pin.sym} 620 900 0 0 {name=l100 lab=vgn}
C {lab_pin.sym} 660 930 0 1 {name=l101 lab=vm}
C {lab_pin.sym} 660 900 0 1 {name=l102 lab=vss}
T {nfet path, fast return below ref} 600 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=Mrepn L=1 W=25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=l103 lab=vgn}
C {lab_pin.sym} 940 900 0 0 {name=l104 lab=vgn}
C {lab_pin.sym} 980 930 0 1 {name=l105 lab=ref}
C {lab_pin.sym} 980 900 0 1 {name=l106 lab=vss}
T {nfet replica, source at ref} 920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 900 0 0 {name=Mrepn_src1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 930 0 1 {name=l107 lab=rs1}
C {lab_pin.sym} 1260 900 0 0 {name=l108 lab=pt}
C {lab_pin.sym} 1300 870 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1300 900 0 1 {name=l110 lab=vdd}
T {three in series, about 50 nA} 1240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=Mrepn_src2 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l111 lab=rs2}
C {lab_pin.sym} 1580 900 0 0 {name=l112 lab=pt}
C {lab_pin.sym} 1620 870 0 1 {name=l113 lab=rs1}
C {lab_pin.sym} 1620 900 0 1 {name=l114 lab=vdd}
T {series, balances replica sink} 1560 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 900 0 0 {name=Mrepn_src3 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 930 0 1 {name=l115 lab=vgn}
C {lab_pin.sym} 1900 900 0 0 {name=l116 lab=pt}
C {lab_pin.sym} 1940 870 0 1 {name=l117 lab=rs2}
C {lab_pin.sym} 1940 900 0 1 {name=l118 lab=vdd}
T {series, balances replica sink} 1880 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 900 0 0 {name=Cvgn model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 870 0 1 {name=l119 lab=vgn}
C {lab_pin.sym} 2240 930 0 1 {name=l120 lab=vss}
T {1 pF, quiets replica gate} 2200 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Msw_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l121 lab=oa}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=run_b}
C {lab_pin.sym} 20 1230 0 1 {name=l123 lab=vm}
C {lab_pin.sym} 20 1200 0 1 {name=l124 lab=vss}
T {minimum size for low injection} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1200 0 0 {name=Msw_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1230 0 1 {name=l125 lab=oa}
C {lab_pin.sym} 300 1200 0 0 {name=l126 lab=run}
C {lab_pin.sym} 340 1170 0 1 {name=l127 lab=vm}
C {lab_pin.sym} 340 1200 0 1 {name=l128 lab=vdd}
T {cancels nfet injection} 280 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1200 0 0 {name=Minv_p L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1230 0 1 {name=l129 lab=run_b}
C {lab_pin.sym} 620 1200 0 0 {name=l130 lab=run}
C {lab_pin.sym} 660 1170 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 660 1200 0 1 {name=l132 lab=vdd}
T {minimum inverter} 600 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=Minv_n L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l133 lab=run_b}
C {lab_pin.sym} 940 1200 0 0 {name=l134 lab=run}
C {lab_pin.sym} 980 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 980 1200 0 1 {name=l136 lab=vss}
T {minimum inverter} 920 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 1200 0 0 {name=Rref_top W=0.35 L=198 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1170 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1280 1230 0 1 {name=l138 lab=ref}
C {lab_pin.sym} 1260 1200 0 0 {name=l139 lab=vss}
T {200k, 4.5 uA divider} 1240 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=Rref_bot W=0.35 L=198 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 1 {name=l140 lab=ref}
C {lab_pin.sym} 1600 1230 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l142 lab=vss}
T {matched to Rref_top} 1560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1200 0 0 {name=Cref model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 1 {name=l143 lab=ref}
C {lab_pin.sym} 1920 1230 0 1 {name=l144 lab=vss}
T {quiets ref} 1880 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1200 0 0 {name=Mh1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1230 0 1 {name=l145 lab=h1}
C {lab_pin.sym} 2220 1200 0 0 {name=l146 lab=vgr}
C {lab_pin.sym} 2260 1170 0 1 {name=l147 lab=ref}
C {lab_pin.sym} 2260 1200 0 1 {name=l148 lab=ref}
T {L=8, five in series, slow vp filter} 2200 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Mh2 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l149 lab=h2}
C {lab_pin.sym} -20 1500 0 0 {name=l150 lab=vgr}
C {lab_pin.sym} 20 1470 0 1 {name=l151 lab=h1}
C {lab_pin.sym} 20 1500 0 1 {name=l152 lab=ref}
T {series, same gate} -40 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1500 0 0 {name=Mh3 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1530 0 1 {name=l153 lab=h3}
C {lab_pin.sym} 300 1500 0 0 {name=l154 lab=vgr}
C {lab_pin.sym} 340 1470 0 1 {name=l155 lab=h2}
C {lab_pin.sym} 340 1500 0 1 {name=l156 lab=ref}
T {series, same gate} 280 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1500 0 0 {name=Mh4 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1530 0 1 {name=l157 lab=h4}
C {lab_pin.sym} 620 1500 0 0 {name=l158 lab=vgr}
C {lab_pin.sym} 660 1470 0 1 {name=l159 lab=h3}
C {lab_pin.sym} 660 1500 0 1 {name=l160 lab=ref}
T {series, same gate} 600 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1500 0 0 {name=Mh5 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1530 0 1 {name=l161 lab=vp}
C {lab_pin.sym} 940 1500 0 0 {name=l162 lab=vgr}
C {lab_pin.sym} 980 1470 0 1 {name=l163 lab=h4}
C {lab_pin.sym} 980 1500 0 1 {name=l164 lab=ref}
T {series, same gate} 920 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1500 0 0 {name=Cp model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1470 0 1 {name=l165 lab=vp}
C {lab_pin.sym} 1280 1530 0 1 {name=l166 lab=vss}
T {5 pF, filters ref divider noise} 1240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=Msp_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l167 lab=vp}
C {lab_pin.sym} 1580 1500 0 0 {name=l168 lab=run_b}
C {lab_pin.sym} 1620 1530 0 1 {name=l169 lab=ref}
C {lab_pin.sym} 1620 1500 0 1 {name=l170 lab=vss}
T {presets vp while run low} 1560 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1500 0 0 {name=Msp_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1530 0 1 {name=l171 lab=vp}
C {lab_pin.sym} 1900 1500 0 0 {name=l172 lab=run}
C {lab_pin.sym} 1940 1470 0 1 {name=l173 lab=ref}
C {lab_pin.sym} 1940 1500 0 1 {name=l174 lab=ref}
T {body at ref keeps vp leakage low} 1880 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1500 0 0 {name=Cvgr model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 1470 0 1 {name=l175 lab=vgr}
C {lab_pin.sym} 2240 1530 0 1 {name=l176 lab=vss}
T {1 pF, quiets replica gate} 2200 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 1800 0 0 {name=Rrip W=0.35 L=990 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 1770 0 1 {name=l501 lab=oa}
C {lab_pin.sym} 2240 1830 0 1 {name=l502 lab=out}
C {lab_pin.sym} 2220 1800 0 0 {name=l503 lab=vss}
T {ripple pole with Crip, outside the loop} 2200 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=Crip model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 1 {name=l504 lab=out}
C {lab_pin.sym} 0 2130 0 1 {name=l505 lab=vss}
T {ripple pole, about 1 MHz} -40 2150 0 0 0.2 0.2 {}
