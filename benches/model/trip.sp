Digrail stage 1 trip point
* Predriver loaded by the clamp stack, trigger node swept
Xpredriver vdd 0 mid trigl vg1 vg2 x a al bl digrail_predriver
Xclamp vdd vssc 0 x vg1 vg2 digrail_clamp
Vsupply vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vmeter vssc 0 0
Vtrigger trigl 0 0

.control
set wr_singlescale
set wr_vecnames
dc vtrigger 0 1.5 2m
wrdata trip.txt v(trigl) v(a) v(vg1)
.endc
.end
