Digrail unpowered HBM-shaped discharge
.include cells/digrail.spice

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Source voltage follows the current waveform, 1 A peak into a 4.5 V pad
Bsource source 0 V = 54.5 * min(max(time - 10n, 0) / 10n, 1) * exp(-max(time - 20n, 0) / 150n)
Rsource source pad 50

.control
set wr_singlescale
set wr_vecnames
tran 50p 1u
wrdata hbm.txt v(pad) v(vdd) v(source) i(vmeter) v(xdut.mid) v(xdut.vg1) v(xdut.vg2) v(xdut.trigl) v(xdut.x) v(xdut.rel)
.endc
.end
