Digrail clamp I-V, pulses of 0.25 to 2 A
.include cells/digrail.spice

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Unpowered rail, pulse height set for each point
.param height=14.6
Vpulse source 0 pulse(0 {height} 10n 100p 100p 1u 2u)
Rsource source pad 50

* Heights give 0.25 to 2 A in steps of 0.25 A. Each run ends at 40 ns, 25 ns into its pulse and
* before any falling edge, since a pulse above 2 A once stalled ngspice at its falling edge.
.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach value 14.6 27.2 39.9 52.5 65.2 77.8 90.5 103.2
  alterparam height = $value
  reset
  tran 20p 40n
  wrdata clamp_iv.txt v(vdd) i(vmeter) v(source)
end
.endc
.end
