ronask noise check: steady carrier with seeded noise currents
.include spice/core.spice
.include spice/ronask.spice
.param amp_mv=100

* supply ramp
vsupply vdd 0 pwl(0 0 10u {vdd})

* steady carrier behind the source resistance
vcarrier src 0 sin(0 {amp_mv*1e-3} 2e6)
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

* Seeded noise currents in nA from sources.txt in the run folder: time, common part, difference
* part and detector input. They are read by filesource because a PWL source of this length is
* about fifty times slower in ngspice.
asources %vd([ncommon 0 ndifference 0 ndetector 0]) noisefile
.model noisefile filesource (file="sources.txt" amploffset=[0 0 0] amplscale=[1 1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* inject into both S2D outputs and the detector input
bnoisep 0 xdut.outp i=1e-9*(v(ncommon)+v(ndifference))
bnoisen 0 xdut.outn i=1e-9*(v(ncommon)-v(ndifference))
bnoisedet 0 xdut.xcore.irect i=1e-9*v(ndetector)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.bp) v(xdut.env) v(data) v(vdd) v(ncommon) v(ndifference) v(ndetector)
tran 5n 520u 0 5n
wrdata wave.txt v(xdut.bp) v(xdut.env) v(data) v(vdd) v(ncommon) v(ndifference) v(ndetector)
.endc
.end
