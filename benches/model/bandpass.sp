ronask model fit: band-pass driven by the detector's env, loaded by the comparator
vsupply vdd 0 {vdd}

* bias wired here, not through the receiver netlist, its unused outputs into diode loads
xbias vdd 0 ib_s2d ib_rect ib_att ib_rel ib_bpf ib_comp ready acquire run bias
xlds2d ib_s2d ib_s2d 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldrect ib_rect ib_rect 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldatt ib_att ib_att 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldrel ib_rel ib_rel 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1

* env of the detector run as vsource (src), behind the follower's output resistance
.include env.inc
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
op
ac dec 40 100 20meg
let gain = v(bp) / v(src)
let loop = v(xbpf.oa) / v(src)
wrdata ac.txt gain loop
tran 5n 45u 0 5n
wrdata wave.txt v(bp) v(src)
.endc
.end
