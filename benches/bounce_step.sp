Digrail supply bounce step of any height
.include cells/digrail.spice
.param vrail=3.3
.param step=0.4
.include benches/idle.inc

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Step up and back on 3.3 V with 1 ns edges through 1 ohm
Vsupply supply 0 pwl(0 3.3 100n 3.3 101n '3.3 + step' 600n '3.3 + step' 601n 3.3)
Rsupply supply pad 1

.control
set wr_singlescale
set wr_vecnames
tran 20p 1.2u
wrdata bounce_step.txt v(pad) i(vsupply) i(vrail) i(vmeter) v(xdut.trigl) v(xdut.vg1)
.endc
.end
