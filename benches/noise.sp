ronask noise: band-pass output noise with the detector at the carrier-peak current
vsupply vdd 0 {vdd} ac 1

* bias every block from the reference cell
xbias vdd 0 ib_s2d ib_rect ib_att ib_rel ib_bpf ib_comp ready acquire run bias
xlds2d ib_s2d ib_s2d 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldrect ib_rect ib_rect 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1

* hold the detector at the 100 mV carrier peak, out of reset
iin 0 in 5u
xpeakdet vdd 0 in crel env ib_att ib_rel vdd peakdet
ccrel crel 0 125p
cpad crel 0 2p
ileak crel 0 1n

* load the band-pass with the slicer and wires
xbpf vdd 0 env bp ref ib_bpf vdd bpf
xcomp vdd 0 ref bp data ib_comp comp
cw_env env 0 20f
cw_bp bp 0 20f
cdata data 0 100f

* raise the DC iteration limits, the hold loop's operating point can fail to converge with the defaults
.options itl1=1000 gminsteps=50

.control
set num_threads=1
op

* integrate the output noise from 1 kHz to 10 MHz
noise v(bp) vsupply dec 20 1k 10meg
setplot noise2
let bp_noise_mv = 1e3 * onoise_total
echo "bp_noise_mv = $&bp_noise_mv"
.endc
.end
