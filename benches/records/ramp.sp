Digrail model power-up ramp of any length
* The run folder holds the model card and a .spiceinit that loads the compiled model.
.include digrail_model.inc
.param ramp=1u
.options method=gear

* Model on the clamp bus
Ndut vdd 0 vssc digrail_model
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Ramp from 0 to 3.47 V through 1 ohm
Vsupply supply 0 pwl(0 0 100n 0 '100n + ramp' 3.47)
Rsupply supply pad 1

* Stop 2 us after the ramp
.csparam stop='2.1u + ramp'

.control
set wr_singlescale
set wr_vecnames
tran 1n $&stop
wrdata ramp.txt v(pad) i(vrail) i(vmeter) v(ndut#trigger) v(ndut#gate) v(ndut#timing)
.endc
.end
