Digrail idle capacitance
.include cells/digrail.spice
.param vrail=3.3
.include benches/idle.inc

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Idle 3.3 V rail through 1 ohm, with the small signal on it
Vsupply supply 0 dc 3.3 ac 1
Rsupply supply pad 1

* Small signal at 100 kHz and 1 MHz
* Read the capacitance at 100 kHz, above the corner near 6 kHz of the bias divider's 1.75 Mohm
* with the 16 pF at MID, so that the divider no longer shunts MID's capacitors, and below the
* corner near 4 MHz of the detector's 29 kohm with its 1.4 pF, so that TRIGL still sits at VSS.
* The 1 MHz run shows how far the figures move toward the detector's corner.
.control
set filetype=ascii
op
write capacitance_idle.raw all
set wr_singlescale
set wr_vecnames
ac dec 1 100k 1meg
wrdata capacitance.txt real(v(vdd)) imag(v(vdd)) real(i(vrail)) imag(i(vrail)) real(i(vmeter)) imag(i(vmeter))
.endc
.end
