Digrail power-up ramp of any length
.include cells/digrail.spice
.param vrail=3.47
.param ramp=1u
.include benches/idle.inc

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Ramp from 0 to 3.47 V through 1 ohm
Vsupply supply 0 pwl(0 0 100n 0 '100n + ramp' 3.47)
Rsupply supply pad 1

* Stop 2 us after the ramp
.csparam stop='2.1u + ramp'

.control
set wr_singlescale
set wr_vecnames
tran 1n $&stop
wrdata ramp.txt v(pad) i(vrail) i(vmeter) v(xdut.trigl) v(xdut.vg1)
.endc
.end
