Digrail standby current and rail capacitance
.include cells/digrail.spice
.param vrail={vdd}
.include benches/idle.inc

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Corner supply through 1 ohm, then 100 mV more over 100 ns for the rail capacitance
Vsupply supply 0 dc {vdd} pwl(0 {vdd} 200n {vdd} 300n {vdd + 0.1})
Rsupply supply pad 1

.control
set filetype=ascii
op
write standby_point.raw all
set wr_singlescale
set wr_vecnames
tran 1n 400n
wrdata standby.txt v(vdd) i(vrail) i(vmeter)
.endc
.end
