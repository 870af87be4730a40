Digrail release after a pulse on a powered rail
.include cells/digrail.spice
.param vrail=3.3
.param rsupply=1
.include benches/idle.inc

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Powered rail through the supply resistance and a bias tee
* The tee's 100 nH is open to the 100 ps edge, so the pad rises until the clamp conducts, as in
* power-on TLP. Its 100 ohm damps the tee with the rail capacitance and carries the inductor's
* current when the clamp lets go. With 1 ohm of supply its L/R is about 100 ns.
Vsupply supply 0 3.3
Rsupply supply tee {rsupply}
Ltee tee pad 100n
Rdamp tee pad 100

* Two 100 ns pulses through 50 ohm, 10 us apart
* The generator rests at the rail, so it draws no current from the powered pad between pulses.
* Its 56 V drives about 1.1 A into a clamp that holds the pad at 2.5 to 3 V.
Vpulse source 0 pulse(3.3 56 1u 100p 100p 100n 10u)
Rsource source pad 50

.control
set wr_singlescale
set wr_vecnames
tran 1n 12u
wrdata release.txt v(pad) i(vrail) i(vmeter) v(xdut.vg1) v(xdut.a) v(xdut.trigl) v(xdut.rel) v(xdut.mid) v(xdut.x) v(xdut.vg2) v(xdut.al)
.endc
.end
