ronask imbalance: half-cycle peaks at imon, 100 mV carrier, supply up
.include spice/core.spice
.param amp={amp_mv*1e-3}

vsupply vdd 0 {vdd}
vcarrier src 0 sin(0 {amp} 2meg)
rsource src rf_in 1k

xbias vdd 0 ib_s2d ib_rect ib_att ib_rel ib_bpf ib_comp ready acquire run bias
xs2d vdd 0 rf_in outp outn ib_s2d ready senz senc s2d
xcore vdd 0 outp outn crel env imon ib_rect ib_att ib_rel acquire senz senc core
* hold imon near the detector input level
vimon imon 0 0.5

* next stages
xbpf vdd 0 env bp ref ib_bpf run bpf
xcomp vdd 0 ref bp data ib_comp comp
cdata data 0 100f
ccrel crel 0 125p
cpad crel 0 2p
ileak crel 0 1n

* estimated wire loads
cw_rf rf_in 0 30f
cw_outp outp 0 20f
cw_outn outn 0 20f
cw_env env 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vimon) v(env)
tran 2n 24u 0 2n
wrdata wave.txt i(vimon) v(env)
.endc
.end
