ronask chain: supply ramp, preamble and pattern, or a restart after a supply outage
.include spice/core.spice
.include spice/ronask.spice
.include build/stim/envelope.inc

.param pattern=0
.param ahi={amp_mv*1e-3} alo={amp_mv*1e-3*(1-index_pct*1e-2)}

* supply ramp; the restart pattern adds an outage to 0 V and a second ramp (times from the
* generated stimulus), and the other patterns end before their outage
.param restart={abs(pattern - restart_key) < 0.5 ? 1 : 0}
.param t_down={restart > 0.5 ? t_outage : 1}
.param t_stop={restart > 0.5 ? t_restart_end : 160e-6}
.csparam t_stop={t_stop}
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd} {t_down} {vdd} {t_down + t_fall} 0 {t_down + t_return - t_outage} 0
+ {t_down + t_return - t_outage + t_ramp} {vdd})

* carrier behind the source resistance
bcarrier src 0 v=(pattern < 0.5 ? v(envelope0) : pattern < 1.5 ? v(envelope1) : v(envelope2)) * sin(2*pi*2e6*time)
rsource src rf_in 1k
bpattern patid 0 v={pattern}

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
save v(data) v(vdd) v(xdut.xbias.vr) i(vsupply) v(patid) v(xdut.env) v(xdut.bp) v(crel)
+ v(xdut.ready) v(xdut.acquire) v(xdut.run) v(xdut.xbias.ramp)
tran 5n $&t_stop 0 5n
wrdata wave.txt v(data) v(vdd) v(xdut.xbias.vr) i(vsupply) v(patid) v(xdut.env) v(xdut.bp) v(crel)
+ v(xdut.ready) v(xdut.acquire) v(xdut.run) v(xdut.xbias.ramp)
.endc
.end
