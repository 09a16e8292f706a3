* ronask ASK receiver
.subckt ronask vdd vss rf_in crel data
xbias vdd vss ib_s2d ib_rect ib_att ib_rel ib_bpf ib_comp ready acquire run bias
xs2d vdd vss rf_in outp outn ib_s2d ready senz senc s2d
* imon is a test output of the core, and its pfet copy carries nothing with its drain at vdd
xcore vdd vss outp outn crel env vdd ib_rect ib_att ib_rel acquire senz senc core
xbpf vdd vss env bp ref ib_bpf run bpf
* The band-pass inverts the envelope, so bp goes to the comparator's reference side
* and data is high for a full carrier
xcomp vdd vss ref bp data ib_comp comp
.ends ronask
