Digrail unpowered pulse of any current
.include cells/digrail.spice
.param current=1
.param rvssc=0

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc vssc_return 0

* VSSC return resistance
* Take it as a source driven by the meter's current, which is exactly a short at rvssc=0, since
* ngspice raises a zero resistor to 1e-12 ohm with a warning.
Hvssc vssc_return 0 Vmeter {rvssc}

* Unpowered rail, so the pulse sees the swept current at a 4.5 V pad
Vpulse source 0 pulse(0 '4.5 + 50 * current' 10n 100p 100p 100n 1)
Rsource source pad 50

.control
set wr_singlescale
set wr_vecnames
tran 20p 150n
wrdata pulse.txt v(pad) v(vdd) v(source) i(vmeter) v(vssc) v(xdut.x) v(xdut.vg1) v(xdut.vg2)
.endc
.end
