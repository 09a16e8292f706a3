v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=in}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -140 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=ready}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=senz}
C {ipin.sym} -400 20 0 0 {name=p9 lab=senc}
T {bias} -400 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M1 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=vss}
T {W/L 10/2 diode, 10 uA} -340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 0 0 0 {name=M2 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} -60 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} -20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 0 0 1 {name=l8 lab=vss}
T {1:1 feed of pb} -80 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=M3 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 200 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 240 30 0 1 {name=l11 lab=pb}
C {lab_pin.sym} 240 0 0 1 {name=l12 lab=vdd}
T {W/L 20/1, low Vov for 0.3 V headroom} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M4 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 500 30 0 1 {name=l15 lab=vb}
C {lab_pin.sym} 500 0 0 1 {name=l16 lab=vdd}
T {5 uA into the vb chain} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 740 0 0 0 {name=R1 W=0.35 L=101 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 740 -30 0 1 {name=l17 lab=vb}
C {lab_pin.sym} 740 30 0 1 {name=l18 lab=vcn}
C {lab_pin.sym} 720 0 0 0 {name=l19 lab=vss}
T {vb 0.55 V over vcn} 700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R2 W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l20 lab=vcn}
C {lab_pin.sym} 1000 30 0 1 {name=l21 lab=nbd}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=vss}
T {vcn 0.25 V over the diode} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M5 L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l23 lab=nbd}
C {lab_pin.sym} 1240 0 0 0 {name=l24 lab=nbd}
C {lab_pin.sym} 1280 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l26 lab=vss}
T {pair density, tracks its Vgs} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 0 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l27 lab=vb}
C {lab_pin.sym} 1520 30 0 1 {name=l28 lab=vss}
T {10 pF, vb pole under 0.1 MHz} 1480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 0 0 0 {name=R3 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1780 30 0 1 {name=l30 lab=pr}
C {lab_pin.sym} 1760 0 0 0 {name=l31 lab=vss}
T {0.3 V drop sets the fold node} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 0 0 0 {name=M6 L=0.5 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=l32 lab=pr}
C {lab_pin.sym} 2020 0 0 0 {name=l33 lab=vcp}
C {lab_pin.sym} 2060 30 0 1 {name=l34 lab=vcp}
C {lab_pin.sym} 2060 0 0 1 {name=l35 lab=vdd}
T {cascode density} 2000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M7 L=2 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l36 lab=vcp}
C {lab_pin.sym} 2280 0 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} 2320 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l39 lab=vss}
T {5 uA for vcp} 2260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2560 0 0 0 {name=R9 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 -30 0 1 {name=l40 lab=pb}
C {lab_pin.sym} 2560 30 0 1 {name=l41 lab=pbf}
C {lab_pin.sym} 2540 0 0 0 {name=l42 lab=vss}
T {200 k, source gate filter 40 kHz, settles by run} 2520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 0 0 0 {name=C7 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l43 lab=pbf}
C {lab_pin.sym} 2820 30 0 1 {name=l44 lab=vdd}
T {20 pF to vdd, source gate noise} 2780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 0 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 1 {name=l45 lab=pb}
C {lab_pin.sym} 3060 0 0 0 {name=l46 lab=readyb}
C {lab_pin.sym} 3100 30 0 1 {name=l47 lab=pbf}
C {lab_pin.sym} 3100 0 0 1 {name=l48 lab=vss}
T {bypasses R9 until ready, small for little injection} 3040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3340 0 0 0 {name=R10 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3340 -30 0 1 {name=l49 lab=ibias}
C {lab_pin.sym} 3340 30 0 1 {name=l50 lab=ibf}
C {lab_pin.sym} 3320 0 0 0 {name=l51 lab=vss}
T {200 k, sink gate filter 80 kHz} 3300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 0 0 0 {name=C8 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l52 lab=ibf}
C {lab_pin.sym} 3600 30 0 1 {name=l53 lab=vss}
T {10 pF, sink gate noise} 3560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3860 0 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -30 0 1 {name=l54 lab=ibias}
C {lab_pin.sym} 3840 0 0 0 {name=l55 lab=readyb}
C {lab_pin.sym} 3880 30 0 1 {name=l56 lab=ibf}
C {lab_pin.sym} 3880 0 0 1 {name=l57 lab=vss}
T {bypasses R10 until ready} 3820 50 0 0 0.2 0.2 {}
T {input} -400 130 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 260 0 0 {name=C2 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 230 0 1 {name=l58 lab=in}
C {lab_pin.sym} -300 290 0 1 {name=l59 lab=vg}
T {4 pF coupling, 97% at the gate} -340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -40 260 0 0 {name=R4 W=0.35 L=275 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -40 230 0 1 {name=l60 lab=vb}
C {lab_pin.sym} -40 290 0 1 {name=l61 lab=vg}
C {lab_pin.sym} -60 260 0 0 {name=l62 lab=vss}
T {300 k, corner 130 kHz} -80 310 0 0 0.2 0.2 {}
T {degenerated pair} -400 390 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 520 0 0 {name=M8 L=0.5 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 490 0 1 {name=l63 lab=fn}
C {lab_pin.sym} -320 520 0 0 {name=l64 lab=vg}
C {lab_pin.sym} -280 550 0 1 {name=l65 lab=sn}
C {lab_pin.sym} -280 520 0 1 {name=l66 lab=vss}
T {W/L 40/0.5, moderate inversion at 26 uA} -340 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 520 0 0 {name=M9 L=0.5 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 490 0 1 {name=l67 lab=fp}
C {lab_pin.sym} -60 520 0 0 {name=l68 lab=vx}
C {lab_pin.sym} -20 550 0 1 {name=l69 lab=sp}
C {lab_pin.sym} -20 520 0 1 {name=l70 lab=vss}
T {matches M8} -80 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 520 0 0 {name=R5 W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 490 0 1 {name=l71 lab=sn}
C {lab_pin.sym} 220 550 0 1 {name=l72 lab=sp}
C {lab_pin.sym} 200 520 0 0 {name=l73 lab=vss}
T {degeneration sets Gm 50 uS} 180 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 520 0 0 {name=M10 L=1 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 490 0 1 {name=l74 lab=tn}
C {lab_pin.sym} 460 520 0 0 {name=l75 lab=vtf}
C {lab_pin.sym} 500 550 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 500 520 0 1 {name=l77 lab=vss}
T {25 uA, 5x replica tail} 440 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 520 0 0 {name=M11 L=0.5 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 490 0 1 {name=l78 lab=sn}
C {lab_pin.sym} 720 520 0 0 {name=l79 lab=vcn}
C {lab_pin.sym} 760 550 0 1 {name=l80 lab=tn}
C {lab_pin.sym} 760 520 0 1 {name=l81 lab=vss}
T {cascode against the source swing} 700 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=M12 L=1 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l82 lab=tp}
C {lab_pin.sym} 980 520 0 0 {name=l83 lab=vtf}
C {lab_pin.sym} 1020 550 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1020 520 0 1 {name=l85 lab=vss}
T {25 uA, 5x replica tail} 960 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=M13 L=0.5 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l86 lab=sp}
C {lab_pin.sym} 1240 520 0 0 {name=l87 lab=vcn}
C {lab_pin.sym} 1280 550 0 1 {name=l88 lab=tp}
C {lab_pin.sym} 1280 520 0 1 {name=l89 lab=vss}
T {cascode} 1220 570 0 0 0.2 0.2 {}
T {fold and class A} -400 650 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 780 0 0 {name=M14 L=1 W=103.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 750 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} -320 780 0 0 {name=l91 lab=pbf}
C {lab_pin.sym} -280 810 0 1 {name=l92 lab=fn}
C {lab_pin.sym} -280 780 0 1 {name=l93 lab=vdd}
T {about 48 uA, pair plus class A} -340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 780 0 0 {name=M15 L=1 W=103.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 750 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} -60 780 0 0 {name=l95 lab=pbf}
C {lab_pin.sym} -20 810 0 1 {name=l96 lab=fp}
C {lab_pin.sym} -20 780 0 1 {name=l97 lab=vdd}
T {about 48 uA, pair plus class A} -80 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 780 0 0 {name=M16 L=0.5 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 750 0 1 {name=l98 lab=fn}
C {lab_pin.sym} 200 780 0 0 {name=l99 lab=vcp}
C {lab_pin.sym} 240 810 0 1 {name=l100 lab=outn}
C {lab_pin.sym} 240 780 0 1 {name=l101 lab=vdd}
T {folding cascode} 180 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 780 0 0 {name=M17 L=0.5 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 750 0 1 {name=l102 lab=fp}
C {lab_pin.sym} 460 780 0 0 {name=l103 lab=vcp}
C {lab_pin.sym} 500 810 0 1 {name=l104 lab=outp}
C {lab_pin.sym} 500 780 0 1 {name=l105 lab=vdd}
T {folding cascode} 440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 780 0 0 {name=M18 L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 750 0 1 {name=l106 lab=outn}
C {lab_pin.sym} 720 780 0 0 {name=l107 lab=ibf}
C {lab_pin.sym} 760 810 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 760 780 0 1 {name=l109 lab=vss}
T {16 uA class-A sink, the trim takes the rest} 700 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 780 0 0 {name=M19 L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 750 0 1 {name=l110 lab=outp}
C {lab_pin.sym} 980 780 0 0 {name=l111 lab=ibf}
C {lab_pin.sym} 1020 810 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1020 780 0 1 {name=l113 lab=vss}
T {16 uA class-A sink, the trim takes the rest} 960 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=M42 L=2 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l114 lab=outn}
C {lab_pin.sym} 1240 780 0 0 {name=l115 lab=vcm}
C {lab_pin.sym} 1280 810 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1280 780 0 1 {name=l117 lab=vss}
T {common-mode trim, about 6 uA} 1220 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 780 0 0 {name=M43 L=2 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 750 0 1 {name=l118 lab=outp}
C {lab_pin.sym} 1500 780 0 0 {name=l119 lab=vcm}
C {lab_pin.sym} 1540 810 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1540 780 0 1 {name=l121 lab=vss}
T {matches M42} 1480 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 780 0 0 {name=R12 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 750 0 1 {name=l200 lab=fn}
C {lab_pin.sym} 1780 810 0 1 {name=l201 lab=fk}
C {lab_pin.sym} 1760 780 0 0 {name=l202 lab=vss}
T {150 k on fn only, outn 1.4% below outp against the rectifier's C_z sense offset} 1740 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 780 0 0 {name=C11 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2040 750 0 1 {name=l203 lab=fk}
C {lab_pin.sym} 2040 810 0 1 {name=l204 lab=vdd}
T {5 pF, keeps the DC out of R12} 2000 830 0 0 0.2 0.2 {}
T {replica tail} -400 910 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1040 0 0 {name=M20 L=0.5 W=8.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1010 0 1 {name=l122 lab=rd}
C {lab_pin.sym} -320 1040 0 0 {name=l123 lab=vb}
C {lab_pin.sym} -280 1070 0 1 {name=l124 lab=rs}
C {lab_pin.sym} -280 1040 0 1 {name=l125 lab=vss}
T {1/5 of M8, same finger} -340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 1040 0 0 {name=M21 L=0.5 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1010 0 1 {name=l126 lab=rs}
C {lab_pin.sym} -60 1040 0 0 {name=l127 lab=vcn}
C {lab_pin.sym} -20 1070 0 1 {name=l128 lab=rt}
C {lab_pin.sym} -20 1040 0 1 {name=l129 lab=vss}
T {1/5 of M11} -80 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1040 0 0 {name=M22 L=1 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1010 0 1 {name=l130 lab=rt}
C {lab_pin.sym} 200 1040 0 0 {name=l131 lab=vtail}
C {lab_pin.sym} 240 1070 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 240 1040 0 1 {name=l133 lab=vss}
T {1/5 of M10} 180 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1040 0 0 {name=M23 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1010 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 460 1040 0 0 {name=l135 lab=pb}
C {lab_pin.sym} 500 1070 0 1 {name=l136 lab=rd}
C {lab_pin.sym} 500 1040 0 1 {name=l137 lab=vdd}
T {5 uA reference} 440 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1040 0 0 {name=M24 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1010 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 720 1040 0 0 {name=l139 lab=rd}
C {lab_pin.sym} 760 1070 0 1 {name=l140 lab=vtail}
C {lab_pin.sym} 760 1040 0 1 {name=l141 lab=vss}
T {follower drives the tail gates} 700 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1040 0 0 {name=M25 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 1 {name=l142 lab=vtail}
C {lab_pin.sym} 980 1040 0 0 {name=l143 lab=ibias}
C {lab_pin.sym} 1020 1070 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1020 1040 0 1 {name=l145 lab=vss}
T {2 uA follower bias} 960 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1040 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 1 {name=l146 lab=rd}
C {lab_pin.sym} 1260 1070 0 1 {name=l147 lab=vss}
T {dominant pole of the tail loop} 1220 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 1040 0 0 {name=R11 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1010 0 1 {name=l148 lab=vtail}
C {lab_pin.sym} 1520 1070 0 1 {name=l149 lab=vtf}
C {lab_pin.sym} 1500 1040 0 0 {name=l150 lab=vss}
T {200 k, tail gate filter 80 kHz} 1480 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1040 0 0 {name=C9 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 1010 0 1 {name=l151 lab=vtf}
C {lab_pin.sym} 1780 1070 0 1 {name=l152 lab=vss}
T {10 pF, keeps the replica noise out of the tails} 1740 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1040 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1010 0 1 {name=l153 lab=vtail}
C {lab_pin.sym} 2020 1040 0 0 {name=l154 lab=readyb}
C {lab_pin.sym} 2060 1070 0 1 {name=l155 lab=vtf}
C {lab_pin.sym} 2060 1040 0 1 {name=l156 lab=vss}
T {bypasses R11 until ready} 2000 1090 0 0 0.2 0.2 {}
T {C_z loop} -400 1170 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 1300 0 0 {name=C6 model=cap_mim_m3_1 W=95 L=95 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 1270 0 1 {name=l157 lab=vx}
C {lab_pin.sym} -300 1330 0 1 {name=l158 lab=vss}
T {C_z 18 pF, 9 pF left 45 deg at ss and 0 C with low C} -340 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 1300 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1270 0 1 {name=l159 lab=vb}
C {lab_pin.sym} -60 1300 0 0 {name=l160 lab=ready}
C {lab_pin.sym} -20 1330 0 1 {name=l161 lab=vx}
C {lab_pin.sym} -20 1300 0 1 {name=l162 lab=vdd}
T {holds vx at vb until ready} -80 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1300 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1270 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 200 1300 0 0 {name=l164 lab=ready}
C {lab_pin.sym} 240 1330 0 1 {name=l165 lab=readyb}
C {lab_pin.sym} 240 1300 0 1 {name=l166 lab=vdd}
T {ready inverter} 180 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1300 0 0 {name=M37 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1270 0 1 {name=l167 lab=readyb}
C {lab_pin.sym} 460 1300 0 0 {name=l168 lab=ready}
C {lab_pin.sym} 500 1330 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 500 1300 0 1 {name=l170 lab=vss}
T {ready inverter} 440 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1300 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1270 0 1 {name=l171 lab=senz}
C {lab_pin.sym} 720 1300 0 0 {name=l172 lab=readyb}
C {lab_pin.sym} 760 1330 0 1 {name=l173 lab=vx}
C {lab_pin.sym} 760 1300 0 1 {name=l174 lab=vdd}
T {joins senz to vx after ready} 700 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l175 lab=vx}
C {lab_pin.sym} 980 1300 0 0 {name=l176 lab=ready}
C {lab_pin.sym} 1020 1330 0 1 {name=l177 lab=senz}
C {lab_pin.sym} 1020 1300 0 1 {name=l178 lab=vss}
T {with M26} 960 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1300 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l179 lab=vx}
C {lab_pin.sym} 1240 1300 0 0 {name=l180 lab=readyb}
C {lab_pin.sym} 1280 1330 0 1 {name=l181 lab=vb}
C {lab_pin.sym} 1280 1300 0 1 {name=l182 lab=vss}
T {with M32, holds vx while vb is still low} 1220 1350 0 0 0.2 0.2 {}
T {common-mode loop} -400 1430 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 1560 0 0 {name=C10 model=cap_mim_m3_1 W=130 L=130 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 1530 0 1 {name=l183 lab=vcm}
C {lab_pin.sym} -300 1590 0 1 {name=l184 lab=vss}
T {integrates the common sense current} -340 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 1560 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1530 0 1 {name=l185 lab=vcm}
C {lab_pin.sym} -60 1560 0 0 {name=l186 lab=ready}
C {lab_pin.sym} -20 1590 0 1 {name=l187 lab=senc}
C {lab_pin.sym} -20 1560 0 1 {name=l188 lab=vss}
T {joins senc to vcm after ready} -80 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1560 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1530 0 1 {name=l189 lab=vcm}
C {lab_pin.sym} 200 1560 0 0 {name=l190 lab=readyb}
C {lab_pin.sym} 240 1590 0 1 {name=l191 lab=ibf}
C {lab_pin.sym} 240 1560 0 1 {name=l192 lab=vss}
T {holds vcm at the sink gate until ready} 180 1610 0 0 0.2 0.2 {}
