Digrail oxide stress at 3.47 V
.include cells/digrail.spice
.param vrail=3.47
.include benches/idle.inc

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Highest operating supply through 1 ohm
Vsupply supply 0 3.47
Rsupply supply pad 1

.control
set filetype=ascii
op
write oxide.raw all
.endc
.end
