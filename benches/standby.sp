Digrail standby current
.include cells/digrail.spice
.param vrail={vdd}
.include benches/idle.inc

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Corner supply through 1 ohm
Vsupply supply 0 {vdd}
Rsupply supply pad 1

.control
set filetype=ascii
op
write standby.raw all
.endc
.end
