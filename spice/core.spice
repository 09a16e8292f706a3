* ronask core: rectifier and log-domain peak detector
.subckt core vdd vss inp inn crel env imon ib_rect ib_att ib_rel acquire senz senc
xrect vdd vss inp inn irect imon ib_rect senz senc rect
xpeakdet vdd vss irect crel env ib_att ib_rel acquire peakdet
.ends core
