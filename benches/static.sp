Digrail static trigger
.include cells/digrail.spice
.param vrail=3.47
.include benches/idle.inc

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Ramp from 3.47 to 4.0 V at 1 V/ms through 1 ohm
Vsupply supply 0 pwl(0 3.47 10u 3.47 540u 4.0 600u 4.0)
Rsupply supply pad 1

.control
set wr_singlescale
set wr_vecnames
tran 100n 600u
wrdata static.txt v(pad) i(vrail) i(vmeter) v(xdut.trigl) v(xdut.vg1)
.endc
.end
