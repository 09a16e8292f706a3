* Estimated wire loads of the schematic between the blocks of xdut
* rf_in and data are ports of xdut, so their loads sit on the outer nets
cw_rf rf_in 0 30f
cw_outp xdut.outp 0 20f
cw_outn xdut.outn 0 20f
cw_env xdut.env 0 20f
cw_bp xdut.bp 0 20f
cw_ref xdut.ref 0 30f
cw_data data 0 10f
cw_s2d xdut.ib_s2d 0 15f
cw_rect xdut.ib_rect 0 15f
cw_att xdut.ib_att 0 15f
cw_rel xdut.ib_rel 0 15f
cw_bpf xdut.ib_bpf 0 15f
cw_comp xdut.ib_comp 0 15f
cw_ready xdut.ready 0 20f
cw_acquire xdut.acquire 0 20f
cw_run xdut.run 0 20f
