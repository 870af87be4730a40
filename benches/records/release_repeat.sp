Digrail second pulse after a release on a powered rail
.include cells/digrail.spice
.param vrail=3.3
.param rsupply=1
.param second=11u
.include benches/idle.inc

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Powered rail through the supply resistance and a bias tee, as in the release bench
Vsupply supply 0 3.3
Rsupply supply tee {rsupply}
Ltee tee pad 100n
Rdamp tee pad 100

* Two 100 ns pulses of 56 V through 50 ohm, the second starting at the swept time
Vpulse source 0 pwl(0 3.3 1u 3.3 1.0001u 56 1.1001u 56 1.1002u 3.3
+ 'second' 3.3 'second + 100p' 56 'second + 100.1n' 56 'second + 100.2n' 3.3)
Rsource source pad 50

* Stop 500 ns after the second pulse
.csparam stop='second + 600n'

.control
set wr_singlescale
set wr_vecnames
tran 1n $&stop
wrdata release_repeat.txt v(pad) v(source) i(vrail) i(vmeter) v(xdut.vg1) v(xdut.rel) v(xdut.trigl)
.endc
.end
