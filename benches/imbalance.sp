ronask imbalance: half-cycle peaks at imon, 100 mV carrier, supply up
.include spice/core.spice
.param amp={amp_mv*1e-3}

vsupply vdd 0 {vdd}

* carrier in cosine phase from the first step
* A V source would take its value at t = 0, the carrier peak, into the operating point and leave
* it on the S2D's input coupling, so a B source starts the cosine after the operating point.
bcarrier src 0 v = time > 0 ? {amp} * cos(2 * pi * 2e6 * time) : 0
rsource src rf_in 1k

* The blocks run released, as after the start-up sequence, so their holds are tied to vdd and the
* sequence's outputs load nothing: the operating point then does not have to pass the bias cell's
* start-up reset, through which ngspice's Newton steps fail on some mismatch samples
xbias vdd 0 ib_s2d ib_rect ib_att ib_rel ib_bpf ib_comp ready acquire run bias
xs2d vdd 0 rf_in outp outn ib_s2d vdd senz senc s2d
xcore vdd 0 outp outn crel env imon ib_rect ib_att ib_rel vdd senz senc core
* hold imon near the detector input level
vimon imon 0 0.5

* next stages
xbpf vdd 0 env bp ref ib_bpf vdd bpf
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

* sense-path saturation probes
* Each probe is a kit replica of one rectifier sense copy, held at that copy's own terminal
* voltages, so its vds less its vdsat is the copy's V_DS - V_DSsat (sense_margin_mv, the smallest).
* 1 TOhm holds a net that the core lacks at 0 V, which the post script refuses.
.subckt senseview out net
rhold net 0 1e12
eview out 0 net 0 1
.ends
xview_fpa v_fpa xcore.xrect.fpa senseview
xview_fpb v_fpb xcore.xrect.fpb senseview
xview_fzb v_fzb xcore.xrect.fzb senseview
xview_zn v_zn xcore.xrect.zn senseview
xview_nbc v_nbc xcore.xrect.nbc senseview
xview_fsc v_fsc xcore.xrect.fsc senseview
xview_sum v_sum xcore.xrect.sum senseview
esat_senz d_senz 0 senz 0 1
esat_senc d_senc 0 senc 0 1
esat_outp g_outp 0 outp 0 1
esat_outn g_outn 0 outn 0 1
xsat_m21 v_fpa g_outp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=20 nf=8
xsat_m22 v_fpb g_outn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=20 nf=8
xsat_m46 v_zn v_fzb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=20 nf=2
xsat_m51 d_senz v_nbc v_zn 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xsat_m63 d_senc v_fsc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1
xsat_m28 d_senz v_fpa vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=10 nf=4
xsat_m29 d_senc v_fpa vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=10 nf=4
xsat_m31 d_senc v_fpb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=10 nf=4
xsat_m44 v_fzb v_fpb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=10 nf=4
xsat_m61 v_fsc v_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1

* The run ends with the read window of the post script. A 3 ns step walks through three phases
* of the carrier every 1.5 us, so over the three half-cycle pairs read both halves are sampled at
* the same phases.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vimon) v(v_fpa) v(v_fpb) v(v_fzb) v(v_zn) v(v_nbc) v(v_fsc) v(v_sum)
save @m.xsat_m21.msky130_fd_pr__nfet_01v8[vds] @m.xsat_m21.msky130_fd_pr__nfet_01v8[vdsat] @m.xsat_m22.msky130_fd_pr__nfet_01v8[vds] @m.xsat_m22.msky130_fd_pr__nfet_01v8[vdsat] @m.xsat_m46.msky130_fd_pr__nfet_01v8[vds] @m.xsat_m46.msky130_fd_pr__nfet_01v8[vdsat] @m.xsat_m51.msky130_fd_pr__nfet_01v8[vds] @m.xsat_m51.msky130_fd_pr__nfet_01v8[vdsat] @m.xsat_m63.msky130_fd_pr__nfet_01v8[vds] @m.xsat_m63.msky130_fd_pr__nfet_01v8[vdsat] @m.xsat_m28.msky130_fd_pr__pfet_01v8[vds] @m.xsat_m28.msky130_fd_pr__pfet_01v8[vdsat] @m.xsat_m29.msky130_fd_pr__pfet_01v8[vds] @m.xsat_m29.msky130_fd_pr__pfet_01v8[vdsat] @m.xsat_m31.msky130_fd_pr__pfet_01v8[vds] @m.xsat_m31.msky130_fd_pr__pfet_01v8[vdsat] @m.xsat_m44.msky130_fd_pr__pfet_01v8[vds] @m.xsat_m44.msky130_fd_pr__pfet_01v8[vdsat] @m.xsat_m61.msky130_fd_pr__pfet_01v8[vds] @m.xsat_m61.msky130_fd_pr__pfet_01v8[vdsat]
tran 3n 19.625u 0 3n
wrdata wave.txt i(vimon)
wrdata sense.txt v(v_fpa) v(v_fpb) v(v_fzb) v(v_zn) v(v_nbc) v(v_fsc) v(v_sum) @m.xsat_m21.msky130_fd_pr__nfet_01v8[vds] @m.xsat_m21.msky130_fd_pr__nfet_01v8[vdsat] @m.xsat_m22.msky130_fd_pr__nfet_01v8[vds] @m.xsat_m22.msky130_fd_pr__nfet_01v8[vdsat] @m.xsat_m46.msky130_fd_pr__nfet_01v8[vds] @m.xsat_m46.msky130_fd_pr__nfet_01v8[vdsat] @m.xsat_m51.msky130_fd_pr__nfet_01v8[vds] @m.xsat_m51.msky130_fd_pr__nfet_01v8[vdsat] @m.xsat_m63.msky130_fd_pr__nfet_01v8[vds] @m.xsat_m63.msky130_fd_pr__nfet_01v8[vdsat] @m.xsat_m28.msky130_fd_pr__pfet_01v8[vds] @m.xsat_m28.msky130_fd_pr__pfet_01v8[vdsat] @m.xsat_m29.msky130_fd_pr__pfet_01v8[vds] @m.xsat_m29.msky130_fd_pr__pfet_01v8[vdsat] @m.xsat_m31.msky130_fd_pr__pfet_01v8[vds] @m.xsat_m31.msky130_fd_pr__pfet_01v8[vdsat] @m.xsat_m44.msky130_fd_pr__pfet_01v8[vds] @m.xsat_m44.msky130_fd_pr__pfet_01v8[vdsat] @m.xsat_m61.msky130_fd_pr__pfet_01v8[vds] @m.xsat_m61.msky130_fd_pr__pfet_01v8[vdsat]
.endc
.end
