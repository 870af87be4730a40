Digrail stage 1 trip point
* Predriver loaded by the clamp stack, trigger node swept at three rails
.param rail=3.3
Xpredriver vdd 0 mid trigl vg1 vg2 x a al bl bh digrail_predriver
Xclamp vdd vssc 0 x vg1 vg2 digrail_clamp
Vsupply vdd 0 {rail}
Vmid mid 0 {rail / 2}
Vmeter vssc 0 0
Vtrigger trigl 0 0

* The trip point falls with the rail, since the stage 1 load has its gate at MID
.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach value 1.5 2.4 3.3
  alterparam rail = $value
  reset
  dc vtrigger 0 1.5 2m
  wrdata trip.txt v(trigl) v(a) v(vdd)
end
.endc
.end
