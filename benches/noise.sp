ronask noise: whole-chain band-pass output noise, .noise estimate
.include spice/core.spice
.param ipeak=5u

* The figure is a .noise estimate, since devices are silent in transient. ronask.noise folds the
* S2D output currents near 2 and 6 MHz to baseband, adds their common part at the rectifier's
* measured rejection, and brings both to bp through the detector-to-bp transfer at the
* carrier-peak current.

vsupply vdd 0 {vdd} ac 1

* back end: detector held at the 100 mV carrier-peak current, band-pass and slicer
xbias vdd 0 ib_s2d ib_rect ib_att ib_rel ib_bpf ib_comp ready acquire run bias
xlds2d ib_s2d ib_s2d 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldrect ib_rect ib_rect 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
iin 0 in dc {ipeak} ac 0
xpeakdet vdd 0 in crel env ib_att ib_rel vdd peakdet
ccrel crel 0 125p
cpad crel 0 2p
ileak crel 0 1n
xbpf vdd 0 env bp ref ib_bpf vdd bpf
xcomp vdd 0 ref bp data ib_comp comp
cw_env env 0 20f
cw_bp bp 0 20f
cdata data 0 100f

* front end: S2D into the core, each output current sensed on its way to the rectifier. Its holds
* are tied released to vdd like the back end's, so the operating point does not have to pass the
* bias cell's start-up reset, through which ngspice's Newton steps fail
xbiasf vdd 0 ib_s2df ib_rectf ib_attf ib_relf ib_bpff ib_compf readyf acquiref runf bias
rsource rf_in 0 1k
cw_rf rf_in 0 30f
xs2d vdd 0 rf_in outp outn ib_s2df vdd senz senc s2d
vsensep outp rectp 0
vsensen outn rectn 0
xcore vdd 0 rectp rectn crelf envf vdd ib_rectf ib_attf ib_relf vdd senz senc core
ccrelf crelf 0 125p
xbpff vdd 0 envf bpf reff ib_bpff vdd bpf
xcompf vdd 0 reff bpf dataf ib_compf comp
cdataf dataf 0 100f
cw_outp outp 0 20f
cw_outn outn 0 20f

* sense currents as voltages, 1 V per ampere, for .noise outputs
hcurrentp currentp 0 vsensep 1
hcurrentn currentn 0 vsensen 1
hcurrentsum currentsum 0 poly(2) vsensep vsensen 0 1 1

* raise the DC iteration limits, the hold loop's operating point can fail to converge with the defaults
.options itl1=1000 gminsteps=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* back end, density at bp and each device's integrated share
noise v(bp) vsupply dec 50 1k 10meg 1
setplot noise1
wrdata back_density.txt onoise_spectrum
setplot noise2
print all > back_devices.txt

* detector input current to bp, the detector's slope times the band-pass
alter vsupply acmag=0
alter iin acmag=1
ac dec 50 1k 10meg
let transfer = mag(v(bp))
wrdata back_transfer.txt transfer
alter iin acmag=0
alter vsupply acmag=1

* S2D output current densities, each output and their sum
noise v(currentp) vsupply dec 200 1k 20meg
setplot noise3
wrdata s2d_outp.txt onoise_spectrum
noise v(currentn) vsupply dec 200 1k 20meg
setplot noise5
wrdata s2d_outn.txt onoise_spectrum
noise v(currentsum) vsupply dec 200 1k 20meg
setplot noise7
wrdata s2d_sum.txt onoise_spectrum
.endc
.end
