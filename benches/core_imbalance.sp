ronask core_imbalance: drawn core alone, driven by S2D output currents at a 100 mV carrier
.include spice/core.spice
.include build/xschem/bias.spice
.include build/xschem/bpf.spice
.include build/xschem/comp.spice

vsupply vdd 0 {vdd}
xbias vdd 0 ib_s2d ib_rect ib_att ib_rel ib_bpf ib_comp ready acquire run bias
xcore vdd 0 inp inn crel env imon ib_rect ib_att ib_rel acquire senz senc core
* hold imon near the detector input level
vimon imon 0 0.5

* senz and senc feed the S2D's capacitors at vx and vcm, which barely move. Each is held at its
* mean over 100 to 160 us of the 100 mV, 5% chain at tt with the schematic rectifier (1.364 V and
* 0.684 V, within 2 mV).
vsenz senz 0 1.364
vsenc senc 0 0.684

* S2D outputs as two complementary currents, 5 uA peak each at a 100 mV carrier, on the
* 0.079 uA that each output delivers in the same chain run (0.091 and 0.068 uA, mean into the core).
* They start at a zero crossing, so the operating point leaves the 100 pF returns below at the
* input voltage of the standing current. A cosine start charges them to the input voltages at the
* peak, which offsets the inputs by 0.3 to 0.5 uA for tens of microseconds.
iinp 0 inp dc 0.079u sin(0.079u 5u 2meg)
iinn 0 inn dc 0.079u sin(0.079u -5u 2meg)

* Output impedance of one s2d output at 2 MHz, 521 kOhm and 28 fF, from an ac run of the s2d
* schematic at tt with both outputs held through inductors at their mean level in that chain run
* (0.652 V) and senz and senc at the levels above. It moves by 7% for 0.1 V on the output. The
* resistor returns through 100 pF, so it draws nothing from the operating point.
rout_p inp ret_p 521k
cret_p ret_p 0 100p
cout_p inp 0 28f
rout_n inn ret_n 521k
cret_n ret_n 0 100p
cout_n inn 0 28f

* the s2d's bias input on the unused reference current
xs2d_in ib_s2d ib_s2d 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1

* next stages
xbpf vdd 0 env bp ref ib_bpf run bpf
xcomp vdd 0 ref bp data ib_comp comp
cdata data 0 100f
ccrel crel 0 125p
cpad crel 0 2p
ileak crel 0 1n

* estimated wire loads outside the core
cw_inp inp 0 20f
cw_inn inn 0 20f
cw_env env 0 20f

.control
set num_threads=1
* KLU solves this flat netlist faster than Sparse and gives the same figures
option klu
set wr_singlescale
set wr_vecnames
save i(vimon)

* The rectifier's sense nodes fpa and fpb take about 2 us to fall from the operating point to
* their mean, and imon moves with them. The post script reads from 1.5 us, and its first half
* cycle starts at the notch after 2 us.
tran 4n 3.25u 0 4n
wrdata wave.txt i(vimon)
.endc
.end
