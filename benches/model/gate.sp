Digrail stage 2 drive of the clamp gates
* Predriver loaded by the clamp stack, trigger node pulsed at three rails
.param rail=3.3
Xpredriver vdd 0 mid trigl vg1 vg2 x a al bl bh digrail_predriver
Xclamp vdd vssc 0 x vg1 vg2 digrail_clamp
* The bias holds the upper gate's lift, its MID tied to the bench's own
Xbias vdd 0 mid vg2 digrail_bias
Vsupply vdd 0 {rail}
Vmid mid 0 {rail / 2}
Vmeter vssc 0 0

* Trigger pulse with 100 ps edges through 50 ohm, long enough for the slowest fall
Vtrigger source 0 pulse(0 1.5 5n 100p 100p 400n 2u)
Rtrigger source trigl 50

* Stage 2 weakens on a low rail, since its cascodes have their gates at MID
.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach value 1.4 2.4 3.3
  alterparam rail = $value
  reset
  tran 50p 1.2u
  wrdata gate.txt v(trigl) v(vg1) v(vdd)
end
.endc
.end
