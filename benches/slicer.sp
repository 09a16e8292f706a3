ronask slicer: band-pass step for a 1% dip, and the trip centre against a triangle
.include spice/core.spice
.include spice/ronask.spice
.param ahi={amp_mv*1e-3} alo={amp_mv*1e-3*(1-index_pct*1e-2)}

vsupply vdd 0 pwl(0 0 10u {vdd})

* chain: full carrier from the ramp, 1% dip at 70 us
venvelope envelope 0 pwl(0 {ahi} 70u {ahi} 70.5u {alo} 90u {alo})
bcarrier src 0 v=v(envelope) * sin(2*pi*2e6*time)
rsource src rf_in 1k
xdut vdd 0 rf_in crel data ronask
ccrel crel 0 125p
cpad crel 0 2p
ileak crel 0 1n
cdata data 0 100f
.include benches/wires.inc

* trip centre: bias, band-pass and comparator swept by a 100 kHz triangle from 60 us
vtriangle tri 0 pwl(0 1.33 60u 1.33 62.5u 1.3303 67.5u 1.3297 72.5u 1.3303 77.5u 1.3297 82.5u 1.3303 87.5u 1.3297 90u 1.33)
rtriangle tri envt 2.1k
xbiast vdd 0 ib_s2dt ib_rectt ib_attt ib_relt ib_bpft ib_compt readyt acquiret runt bias
xbpft vdd 0 envt bpt reft ib_bpft runt bpf
xcompt vdd 0 reft bpt datat ib_compt comp
cdatat datat 0 100f
cw_envt envt 0 20f
cw_bpt bpt 0 20f
cw_reft reft 0 30f

* unused bias outputs into diode loads like their blocks'
xlds2d ib_s2dt ib_s2dt 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldrect ib_rectt ib_rectt 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldatt ib_attt ib_attt 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldrel ib_relt ib_relt 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.bp) v(bpt) v(datat) v(vdd)
tran 5n 90u 0 5n
wrdata wave.txt v(xdut.bp) v(bpt) v(datat) v(vdd)
.endc
.end
