ronask slicer: band-pass step for a 1% dip, and the trip centre against a triangle
.include spice/core.spice
.include spice/ronask.spice
.param ahi={amp_mv*1e-3} alo={amp_mv*1e-3*(1-index_pct*1e-2)}

* chain: supply up from the operating point, full carrier, 1% dip at 25 us
vsupply vdd 0 {vdd}
vcarrier on 0 1
venvelope envelope 0 pwl(0 {ahi} 25u {ahi} 25.5u {alo} 30.5u {alo})
bcarrier src 0 v=v(on) * v(envelope) * sin(2*pi*2e6*time)
rsource src rf_in 1k
xdut vdd 0 rf_in crel data ronask
ccrel crel 0 125p
cpad crel 0 2p
ileak crel 0 1n
cdata data 0 100f
.include benches/wires.inc

* The timer node floats at the operating point. Starting it at 0.37 V puts acquire at 0 to 2 us and
* run at 5 to 9 us, so the detector acquires while the band-pass is in reset, and the band-pass has
* 16 us to settle before the dip.
.ic v(xdut.xbias.ramp)=0.37

* bp sits inside the slicer's hysteresis at the operating point, where either state solves. Pull it
* 90 mV low for the first 0.5 us, so that the slicer holds a 1 as after a run of full carrier.
ihold xdut.bp 0 pwl(0 100n 0.5u 100n 1u 0)

* trip centre: bias, band-pass and comparator from their own 10 us supply ramp, swept by a 100 kHz
* triangle from 60 us
vrampt rampt 0 pwl(0 0 10u {vdd})
esupplyt vddt 0 rampt 0 1
vtriangle tri 0 pwl(0 1.33 60u 1.33 62.5u 1.3303 67.5u 1.3297 72.5u 1.3303 77.5u 1.3297 82.5u 1.3303 87.5u 1.3297 90u 1.33)
rtriangle tri envt 2.1k
xbiast vddt 0 ib_s2dt ib_rectt ib_attt ib_relt ib_bpft ib_compt readyt acquiret runt bias
xbpft vddt 0 envt bpt reft ib_bpft runt bpf
xcompt vddt 0 reft bpt datat ib_compt comp
cdatat datat 0 100f
cw_envt envt 0 20f
cw_bpt bpt 0 20f
cw_reft reft 0 30f

* unused bias outputs into diode loads like their blocks'
xlds2d ib_s2dt ib_s2dt 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldrect ib_rectt ib_rectt 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldatt ib_attt ib_attt 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldrel ib_relt ib_relt 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1

* The step comes within about 1 mV of a 1 ns run only at reltol=1e-4. At the default it reads up
* to 6 mV low, because the detector's peak charge and the slicer's kick on bp are not resolved.
.option reltol=1e-4 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the chain at 10 ns steps, with the copy unpowered
alter esupplyt gain=0
save v(xdut.bp)
tran 10n 30.5u 0 10n
wrdata step.txt v(xdut.bp)

* run the copy over its own 90 us, with the chain unpowered and no carrier
alter esupplyt gain=1
alter vsupply dc=0
alter vcarrier dc=0
save v(bpt) v(datat) v(vddt)
tran 200n 90u 0 200n
wrdata trip.txt v(bpt) v(datat) v(vddt)
.endc
.end
