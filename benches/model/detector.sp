Digrail detector time constant on an idle rail
.include cells/digrail.spice
.param vrail=3.3
.include benches/idle.inc

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* 300 mV step with a 1 ns edge through 1 ohm, small enough to leave the clamp off
Vsupply supply 0 pwl(0 3.3 100n 3.3 101n 3.6)
Rsupply supply pad 1

.control
set wr_singlescale
set wr_vecnames
tran 20p 300n
wrdata detector.txt v(vdd) v(xdut.trigl) i(vmeter)
.endc
.end
