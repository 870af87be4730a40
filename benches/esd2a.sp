Digrail unpowered 2 A pulse
.include cells/digrail.spice

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Unpowered rail, so the pulse sees 2 A at a 4.5 V pad
Vpulse source 0 pulse(0 104.5 10n 100p 100p 100n 1)
Rsource source pad 50

* Every terminal net of the 1.8 V devices is written, for the device scan.
.control
set wr_singlescale
set wr_vecnames
tran 20p 200n
wrdata esd2a.txt v(pad) v(vdd) v(source) i(vmeter) v(vssc) v(xdut.mid) v(xdut.vg1) v(xdut.vg2) v(xdut.trigl) v(xdut.x) v(xdut.rel) v(xdut.a) v(xdut.al) v(xdut.bl) v(xdut.bh)
.endc
.end
