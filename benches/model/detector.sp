ronask model fit: S2D and core from the 1 kOhm source, one dip, supply up
.include spice/core.spice
.param ahi={amp_mv*1e-3} alo={amp_mv*1e-3*(1-index_pct*1e-2)}

vsupply vdd 0 {vdd}

* carrier from t = 0, dip from 15 us to 30 us
venvelope envelope 0 pwl(0 {ahi} 15u {ahi} 15.5u {alo} 30u {alo} 30.5u {ahi} 45u {ahi})
bcarrier src 0 v=v(envelope) * sin(2*pi*2e6*time)
rsource src rf_in 1k

* bias wired here, not through the receiver netlist
xbias vdd 0 ib_s2d ib_rect ib_att ib_rel ib_bpf ib_comp ready acquire run bias
xs2d vdd 0 rf_in outp outn ib_s2d ready senz senc s2d
xcore vdd 0 outp outn crel env imon ib_rect ib_att ib_rel acquire senz senc core
vimon imon 0 0.5

* release capacitor, pad and leakage
ccrel crel 0 125p
cpad crel 0 2p
ileak crel 0 1n

* next stage
xbpf vdd 0 env bp ref ib_bpf run bpf
xcomp vdd 0 ref bp data ib_comp comp
cdata data 0 100f

* estimated wire loads
cw_rf rf_in 0 30f
cw_outp outp 0 20f
cw_outn outn 0 20f
cw_env env 0 20f
cw_irect xcore.irect 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vimon) v(env) v(envelope)
tran 5n 45u 0 5n
wrdata wave.txt i(vimon) v(env) v(envelope)
.endc
.end
