ronask loopstep: step response of each S2D loop with the 100 mV carrier present
.include spice/core.spice
.param amp=0.1 tstep=40u tback=70u
.param ireplica=50n icz=20n icm=20n

vsupply vdd 0 {vdd}
bcarrier src 0 v={amp} * sin(2*pi*2e6*time)

* replica tail-bias loop, stepped at rd
xbiasa vdd 0 ib_s2da ib_recta ib_atta ib_rela ib_bpfa ib_compa vdd vdd vdd bias
rsourcea src rf_ina 1k
xs2da vdd 0 rf_ina outpa outna ib_s2da vdd senza senca s2d
xcorea vdd 0 outpa outna crela enva vdd ib_recta ib_atta ib_rela vdd senza senca core
ccrela crela 0 127p
cenva enva 0 1p
xldbpfa ib_bpfa ib_bpfa 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldcompa ib_compa ib_compa 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
istep_replica 0 xs2da.rd pwl(0 0 {tstep} 0 {tstep+10n} {ireplica} {tback} {ireplica} {tback+10n} 0)

* C_z loop, stepped at vx
xbiasb vdd 0 ib_s2db ib_rectb ib_attb ib_relb ib_bpfb ib_compb vdd vdd vdd bias
rsourceb src rf_inb 1k
xs2db vdd 0 rf_inb outpb outnb ib_s2db vdd senzb sencb s2d
xcoreb vdd 0 outpb outnb crelb envb vdd ib_rectb ib_attb ib_relb vdd senzb sencb core
ccrelb crelb 0 127p
cenvb envb 0 1p
xldbpfb ib_bpfb ib_bpfb 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldcompb ib_compb ib_compb 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
istep_cz 0 xs2db.vx pwl(0 0 {tstep} 0 {tstep+10n} {icz} {tback} {icz} {tback+10n} 0)

* common-mode loop, stepped at vcm
xbiasd vdd 0 ib_s2dd ib_rectd ib_attd ib_reld ib_bpfd ib_compd vdd vdd vdd bias
rsourced src rf_ind 1k
xs2dd vdd 0 rf_ind outpd outnd ib_s2dd vdd senzd sencd s2d
xcored vdd 0 outpd outnd creld envd vdd ib_rectd ib_attd ib_reld vdd senzd sencd core
ccreld creld 0 127p
cenvd envd 0 1p
xldbpfd ib_bpfd ib_bpfd 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldcompd ib_compd ib_compd 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
istep_cm 0 xs2dd.vcm pwl(0 0 {tstep} 0 {tstep+10n} {icm} {tback} {icm} {tback+10n} 0)

* reference copy, never stepped, so each response is the stepped copy less this one and the
* carrier ripple cancels while a loop faster than the carrier stays resolved
xbiasr vdd 0 ib_s2dr ib_rectr ib_attr ib_relr ib_bpfr ib_compr vdd vdd vdd bias
rsourcer src rf_inr 1k
xs2dr vdd 0 rf_inr outpr outnr ib_s2dr vdd senzr sencr s2d
xcorer vdd 0 outpr outnr crelr envr vdd ib_rectr ib_attr ib_relr vdd senzr sencr core
ccrelr crelr 0 127p
cenvr envr 0 1p
xldbpfr ib_bpfr ib_bpfr 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
xldcompr ib_compr ib_compr 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xs2da.rd) v(xs2db.vx) v(xs2dd.vcm) v(xs2dr.rd) v(xs2dr.vx) v(xs2dr.vcm)
tran 5n 100u 0 5n
wrdata step.txt v(xs2da.rd) v(xs2db.vx) v(xs2dd.vcm) v(xs2dr.rd) v(xs2dr.vx) v(xs2dr.vcm)
.endc
.end
