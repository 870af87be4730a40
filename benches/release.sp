Digrail release after a pulse on a powered rail
.include cells/digrail.spice
.param vrail=3.3
.include benches/idle.inc

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Powered rail through 1 ohm
Vsupply supply 0 3.3
Rsupply supply pad 1

* Two 100 ns pulses through 50 ohm, 10 us apart, sized so the clamp carries 1 A
* The generator rests at the rail, so it draws no current from the powered pad between pulses.
Vpulse source 0 pulse(3.3 75 1u 100p 100p 100n 10u)
Rsource source pad 50

.control
set wr_singlescale
set wr_vecnames
tran 1n 12u
wrdata release.txt v(pad) i(vrail) i(vmeter) v(xdut.vg1) v(xdut.a) v(xdut.trigl) v(xdut.rel) v(xdut.mid) v(xdut.x) v(xdut.vg2) v(xdut.al)
.endc
.end
