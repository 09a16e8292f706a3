ronask loops: loop gains by Tian's method at the replica, C_z, common-mode and band-pass break nodes
.include spice/core.spice
.include build/loops/s2d_vtail.spice
.include build/loops/s2d_vx.spice
.include build/loops/s2d_vcm.spice
.include build/loops/bpf_vm.spice
.param vinj=1 iinj=0

vsupply vdd 0 {vdd}

* replica tail-bias loop, broken at vtail
xbiasa vdd 0 ib_s2da ib_recta ib_atta ib_rela ib_bpfa ib_compa vdd vdd vdd bias
rsourcea rf_ina 0 1k
xs2da vdd 0 rf_ina outpa outna ib_s2da vdd senza senca drv_replica rcv_replica s2d_break_vtail
xcorea vdd 0 outpa outna crela enva vdd ib_recta ib_atta ib_rela vdd senza senca core
ccrela crela 0 127p
xbpfa vdd 0 enva bpa refa ib_bpfa vdd bpf
xcompa vdd 0 refa bpa dataa ib_compa comp
vbreak_replica rcv_replica drv_replica dc 0 ac {vinj}
ibreak_replica 0 drv_replica dc 0 ac {iinj}

* C_z loop, broken at vx
xbiasb vdd 0 ib_s2db ib_rectb ib_attb ib_relb ib_bpfb ib_compb vdd vdd vdd bias
rsourceb rf_inb 0 1k
xs2db vdd 0 rf_inb outpb outnb ib_s2db vdd senzb sencb drv_cz rcv_cz s2d_break_vx
xcoreb vdd 0 outpb outnb crelb envb vdd ib_rectb ib_attb ib_relb vdd senzb sencb core
ccrelb crelb 0 127p
xbpfb vdd 0 envb bpb refb ib_bpfb vdd bpf
xcompb vdd 0 refb bpb datab ib_compb comp
vbreak_cz rcv_cz drv_cz dc 0 ac {vinj}
ibreak_cz 0 drv_cz dc 0 ac {iinj}

* common-mode loop, broken at vcm
xbiasd vdd 0 ib_s2dd ib_rectd ib_attd ib_reld ib_bpfd ib_compd vdd vdd vdd bias
rsourced rf_ind 0 1k
xs2dd vdd 0 rf_ind outpd outnd ib_s2dd vdd senzd sencd drv_cm rcv_cm s2d_break_vcm
xcored vdd 0 outpd outnd creld envd vdd ib_rectd ib_attd ib_reld vdd senzd sencd core
ccreld creld 0 127p
xbpfd vdd 0 envd bpd refd ib_bpfd vdd bpf
xcompd vdd 0 refd bpd datad ib_compd comp
vbreak_cm rcv_cm drv_cm dc 0 ac {vinj}
ibreak_cm 0 drv_cm dc 0 ac {iinj}

* band-pass loop, broken at vm, env from the follower's level and output resistance
xbiasc vdd 0 ib_s2dc ib_rectc ib_attc ib_relc ib_bpfc ib_compc vdd vdd vdd bias
venvc envsrc 0 1.33
renvc envsrc envc 2.1k
xbpfc vdd 0 envc bpc refc ib_bpfc vdd drv_bandpass rcv_bandpass bpf_break_vm
xcompc vdd 0 refc bpc datac ib_compc comp
cw_bpc bpc 0 20f
vbreak_bandpass rcv_bandpass drv_bandpass dc 0 ac {vinj}
ibreak_bandpass 0 drv_bandpass dc 0 ac {iinj}

* diode loads on unused bias outputs
xlds2dc ib_s2dc ib_s2dc 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldrectc ib_rectc ib_rectc 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldattc ib_attc ib_attc 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldrelc ib_relc ib_relc 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
wrdata loop_v.txt v(drv_replica) v(rcv_replica) v(drv_cz) v(rcv_cz) v(drv_cm) v(rcv_cm) v(drv_bandpass) v(rcv_bandpass)
alter vbreak_replica acmag=0
alter vbreak_cz acmag=0
alter vbreak_cm acmag=0
alter vbreak_bandpass acmag=0
alter ibreak_replica acmag=1
alter ibreak_cz acmag=1
alter ibreak_cm acmag=1
alter ibreak_bandpass acmag=1
ac dec 20 1 1g
wrdata loop_i.txt i(vbreak_replica) i(vbreak_cz) i(vbreak_cm) i(vbreak_bandpass)
.endc
.end
