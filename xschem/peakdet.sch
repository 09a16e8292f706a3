v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=in}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=crel}
C {opin.sym} -400 -440 0 0 {name=p5 lab=env}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=iatt}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=irel}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=acquire}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mlog L=1 W=240 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W/L 240 keeps 20 uA near weak inversion, area for 1/f} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Matt_in L=4 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=iatt}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=iatt}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {L=4 for mirror match} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Matt_cp L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=iatt}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {half of iatt into pfet bias} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=Mpb L=2 W=10 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {unit fingers for the tails} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mt1 L=2 W=240 nf=120 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=t1s}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
T {x24 of Mpb, 12 uA attack for noise} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=Ms1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l25 lab=t1}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=acq_b}
C {lab_pin.sym} 1940 -30 0 1 {name=l27 lab=t1s}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vdd}
T {attack off until acquire} 1880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=Mp1a L=1 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 30 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=in}
C {lab_pin.sym} 2260 -30 0 1 {name=l31 lab=t1}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=t1}
T {W/L 64, well at source for gm/Id} 2200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mp1b L=1 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=att}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=att}
C {lab_pin.sym} 20 270 0 1 {name=l35 lab=t1}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=t1}
T {follower side, well at source} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=Mn1a L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l37 lab=n1}
C {lab_pin.sym} 300 300 0 0 {name=l38 lab=n1}
C {lab_pin.sym} 340 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 340 300 0 1 {name=l40 lab=vss}
T {W/L 4/16, gm a fifth of the pair} 280 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=Mn1b L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l41 lab=att}
C {lab_pin.sym} 620 300 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 660 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 660 300 0 1 {name=l44 lab=vss}
T {matched to Mn1a} 600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 300 0 0 {name=Catt1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 270 0 1 {name=l45 lab=att}
C {lab_pin.sym} 960 330 0 1 {name=l46 lab=vss}
T {40 pF with 12 uA keeps 0.11 us} 920 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 300 0 0 {name=Catt2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l47 lab=att}
C {lab_pin.sym} 1280 330 0 1 {name=l48 lab=vss}
T {attack cap, second quarter} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=Catt3 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l49 lab=att}
C {lab_pin.sym} 1600 330 0 1 {name=l50 lab=vss}
T {attack cap, third quarter} 1560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 300 0 0 {name=Catt4 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l51 lab=att}
C {lab_pin.sym} 1920 330 0 1 {name=l52 lab=vss}
T {attack cap, fourth quarter} 1880 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 300 0 0 {name=Mclr_att L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 270 0 1 {name=l53 lab=att}
C {lab_pin.sym} 2220 300 0 0 {name=l54 lab=acq_b}
C {lab_pin.sym} 2260 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2260 300 0 1 {name=l56 lab=vss}
T {empties att} 2200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mt2 L=2 W=320 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l57 lab=t2s}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 20 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l60 lab=vdd}
T {x32 of Mpb, 16 uA hold tail for noise} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 600 0 0 {name=Ms2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l61 lab=t2}
C {lab_pin.sym} 300 600 0 0 {name=l62 lab=acq_b}
C {lab_pin.sym} 340 570 0 1 {name=l63 lab=t2s}
C {lab_pin.sym} 340 600 0 1 {name=l64 lab=vdd}
T {charge off until acquire} 280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 600 0 0 {name=Mp2h L=1 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l65 lab=n2}
C {lab_pin.sym} 620 600 0 0 {name=l66 lab=crel}
C {lab_pin.sym} 660 570 0 1 {name=l67 lab=t2}
C {lab_pin.sym} 660 600 0 1 {name=l68 lab=t2}
T {senses held peak, well at source} 600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=Mp2a L=1 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l69 lab=chg_p}
C {lab_pin.sym} 940 600 0 0 {name=l70 lab=att}
C {lab_pin.sym} 980 570 0 1 {name=l71 lab=t2}
C {lab_pin.sym} 980 600 0 1 {name=l72 lab=t2}
T {senses att, well at source} 920 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=Mn2d L=16 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l73 lab=n2}
C {lab_pin.sym} 1260 600 0 0 {name=l74 lab=n2}
C {lab_pin.sym} 1300 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1300 600 0 1 {name=l76 lab=vss}
T {W/L 8/16, gm a quarter of the pair} 1240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mn2m L=16 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l77 lab=chg_p}
C {lab_pin.sym} 1580 600 0 0 {name=l78 lab=n2}
C {lab_pin.sym} 1620 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l80 lab=vss}
T {sinks only while att above crel} 1560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 600 0 0 {name=Mp2d L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 630 0 1 {name=l81 lab=chg_p}
C {lab_pin.sym} 1900 600 0 0 {name=l82 lab=chg_p}
C {lab_pin.sym} 1940 570 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1940 600 0 1 {name=l84 lab=vdd}
T {one 1/4 unit, W/L 1/4 keeps chg_p low when on} 1880 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 600 0 0 {name=Mchg L=4 W=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 630 0 1 {name=l85 lab=crel}
C {lab_pin.sym} 2220 600 0 0 {name=l86 lab=chg_p}
C {lab_pin.sym} 2260 570 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2260 600 0 1 {name=l88 lab=vdd}
T {x8 of Mp2d, W/L 2 shuts off below t2 at ff} 2200 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mrel_in L=4 W=20 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l89 lab=irel}
C {lab_pin.sym} -20 900 0 0 {name=l90 lab=irel}
C {lab_pin.sym} 20 930 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l92 lab=vss}
T {10 fingers, L=4} -40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 900 0 0 {name=Mrel L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 870 0 1 {name=l93 lab=crel}
C {lab_pin.sym} 300 900 0 0 {name=l94 lab=irel}
C {lab_pin.sym} 340 930 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 340 900 0 1 {name=l96 lab=vss}
T {1 of 10, 100 nA release} 280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 900 0 0 {name=Mclr L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 870 0 1 {name=l97 lab=crel}
C {lab_pin.sym} 620 900 0 0 {name=l98 lab=acq_b}
C {lab_pin.sym} 660 930 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 660 900 0 1 {name=l100 lab=vss}
T {holds crel empty} 600 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 900 0 0 {name=Minv_p L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l101 lab=acq_b}
C {lab_pin.sym} 940 900 0 0 {name=l102 lab=acquire}
C {lab_pin.sym} 980 870 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 980 900 0 1 {name=l104 lab=vdd}
T {minimum inverter} 920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 900 0 0 {name=Minv_n L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 870 0 1 {name=l105 lab=acq_b}
C {lab_pin.sym} 1260 900 0 0 {name=l106 lab=acquire}
C {lab_pin.sym} 1300 930 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1300 900 0 1 {name=l108 lab=vss}
T {minimum inverter} 1240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=Mfol L=0.5 W=800 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l501 lab=vss}
C {lab_pin.sym} 1580 900 0 0 {name=l502 lab=crel}
C {lab_pin.sym} 1620 870 0 1 {name=l503 lab=env}
C {lab_pin.sym} 1620 900 0 1 {name=l504 lab=env}
T {W/L 1600 near weak inversion, 1/gm under 3 kOhm} 1560 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 900 0 0 {name=Msrc L=2 W=480 nf=120 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 930 0 1 {name=l505 lab=env}
C {lab_pin.sym} 1900 900 0 0 {name=l506 lab=pref}
C {lab_pin.sym} 1940 870 0 1 {name=l507 lab=vdd}
C {lab_pin.sym} 1940 900 0 1 {name=l508 lab=vdd}
T {copy of Mref, about 26 uA at tt} 1880 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 900 0 0 {name=Mref L=2 W=480 nf=120 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 930 0 1 {name=l509 lab=pref}
C {lab_pin.sym} 2220 900 0 0 {name=l510 lab=pref}
C {lab_pin.sym} 2260 870 0 1 {name=l511 lab=vdd}
C {lab_pin.sym} 2260 900 0 1 {name=l512 lab=vdd}
T {diode of the follower bias} 2200 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=Rref W=1 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l513 lab=pref}
C {lab_pin.sym} 0 1230 0 1 {name=l514 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l515 lab=vss}
T {own reference, since a copy of pbias brings the bias noise to env} -40 1250 0 0 0.2 0.2 {}
