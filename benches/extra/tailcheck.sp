ronask tailcheck: the chain with the S2D loop nodes and the sense diodes saved, vcm held on request
.include spice/core.spice
.include spice/ronask.spice
.include build/stim/envelope.inc

.param pattern=0 hold=0 vcm_hold=0.6930
.param ahi={amp_mv*1e-3} alo={amp_mv*1e-3*(1-index_pct*1e-2)}

* supply ramp
vsupply vdd 0 pwl(0 0 10u {vdd})

* carrier behind the source resistance
bcarrier src 0 v=(pattern < 0.5 ? v(envelope0) : v(envelope1)) * sin(2*pi*2e6*time)
rsource src rf_in 1k
bpattern patid 0 v={pattern}

xdut vdd 0 rf_in crel data ronask

* release capacitor, pad and leakage
ccrel crel 0 125p
cpad crel 0 2p
ileak crel 0 1n

* common-mode loop held at its settled level on request (the 400 mV, tt level of a free run)
vholdc holdc 0 dc {vcm_hold}
rholdc holdc xdut.xs2d.vcm {hold > 0.5 ? 1 : 1e15}

* data load
cdata data 0 100f

* estimated wire loads between blocks
.include benches/wires.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(vdd) v(xdut.xbias.vr) i(vsupply) v(patid) v(xdut.env) v(xdut.bp) v(crel) v(xdut.xs2d.vx) v(xdut.xs2d.vcm) v(xdut.xcore.xrect_fpa) v(xdut.xcore.xrect_fpb)
tran 5n 160u 0 5n
wrdata wave.txt v(data) v(vdd) v(xdut.xbias.vr) i(vsupply) v(patid) v(xdut.env) v(xdut.bp) v(crel) v(xdut.xs2d.vx) v(xdut.xs2d.vcm) v(xdut.xcore.xrect_fpa) v(xdut.xcore.xrect_fpb)
.endc
.end
