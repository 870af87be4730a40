Digrail power-up, 300 ns ramp
.include cells/digrail.spice
.param vrail=3.47
.include benches/idle.inc

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Ramp from 0 to 3.47 V through 1 ohm, with 3.47 V for the standby point
Vsupply supply 0 dc 3.47 pwl(0 0 100n 0 400n 3.47)
Rsupply supply pad 1

.control
set filetype=ascii
op
write powerup300_standby.raw all
tran 1n 2.6u
write powerup300.raw all
.endc
.end
