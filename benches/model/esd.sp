Digrail model, unpowered 1 A pulse
.include digrail_model.inc

* Model on the clamp bus
Ndut vdd 0 vssc digrail_model
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Same pulse as the transistor bench
Vpulse source 0 pulse(0 54.5 10n 100p 100p 100n 1)
Rsource source pad 50

.control
set wr_singlescale
set wr_vecnames
tran 20p 300n
wrdata esd_model.txt v(pad) v(vdd) v(source) i(vmeter)
.endc
.end
