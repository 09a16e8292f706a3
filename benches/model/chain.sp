ronask model fit: the receiver from the supply ramp, one dip at 70 us
.include spice/core.spice
.include spice/ronask.spice
.param ahi={amp_mv*1e-3} alo={amp_mv*1e-3*(1-index_pct*1e-2)}

* supply ramp
vsupply vdd 0 pwl(0 0 10u {vdd})

* carrier behind the source resistance, full from t = 0, dip from 70 us to 90 us
venvelope envelope 0 pwl(0 {ahi} 70u {ahi} 70.5u {alo} 90u {alo} 90.5u {ahi} 110u {ahi})
bcarrier src 0 v=v(envelope) * sin(2*pi*2e6*time)
rsource src rf_in 1k

xdut vdd 0 rf_in crel data ronask

* release capacitor, pad and leakage
ccrel crel 0 125p
cpad crel 0 2p
ileak crel 0 1n

* data load
cdata data 0 100f

* estimated wire loads between blocks
.include benches/wires.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.bp) v(xdut.env) v(envelope)
tran 5n 110u 0 5n
wrdata wave.txt v(xdut.bp) v(xdut.env) v(envelope)
.endc
.end
