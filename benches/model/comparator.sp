ronask model fit: comparator trip levels through the band-pass output
.param swing=0.3m

vsupply vdd 0 {vdd}

* bias wired here, not through the receiver netlist, its unused outputs into diode loads
xbias vdd 0 ib_s2d ib_rect ib_att ib_rel ib_bpf ib_comp ready acquire run bias
xlds2d ib_s2d ib_s2d 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldrect ib_rect ib_rect 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldatt ib_att ib_att 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldrel ib_rel ib_rel 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1

* env at its level in the detector run with a 100 kHz triangle of +-swing from 2 us, behind
* the follower's output resistance
vsource src 0 pwl(0 {env_v} 2u {env_v} 4.5u {env_v+swing} 9.5u {env_v-swing} 14.5u {env_v+swing}
+ 19.5u {env_v-swing} 24.5u {env_v+swing} 29.5u {env_v-swing} 32u {env_v})
rsource src env 2.1k

xbpf vdd 0 env bp ref ib_bpf run bpf
xcomp vdd 0 ref bp data ib_comp comp
cdata data 0 100f

* estimated wire loads
cw_env env 0 20f
cw_bp bp 0 20f
cw_ref ref 0 30f
cw_data data 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bp) v(data) v(vdd)
tran 5n 32u 0 5n
wrdata wave.txt v(bp) v(data) v(vdd)
.endc
.end
