Digrail supply bounce
.include cells/digrail.spice
.param vrail=3.3
.include benches/idle.inc

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* 400 mV step up and back with 1 ns edges through 1 ohm
Vsupply supply 0 pwl(0 3.3 100n 3.3 101n 3.7 600n 3.7 601n 3.3)
Rsupply supply pad 1

.control
set wr_singlescale
set wr_vecnames
tran 20p 1.2u
wrdata bounce.txt v(pad) i(vsupply) i(vrail) i(vmeter) v(xdut.trigl) v(xdut.a) v(xdut.vg1)
.endc
.end
